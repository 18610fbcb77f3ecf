"""Independent ("direct") checks of flip-flops with asynchronous pins: clear / preset arcs,
clock-edge arcs of any output (Q_N too) and the capacitance of every input pin.

Like direct.py and direct_arc.py this module shares no code path with the characterisation:
its own decks (templates/direct_async*.sp), its own reading of the cell's description, its
own logic, stimulus, measurements and judgement, written from docs/criteria.md alone
("Roles", "Common schedule", "Edge delay", "Async delay", "Pin capacitance"):

* the cell is described by a plain dict of strings (ports, inputs, outputs -> Liberty
  function, the ff group, the power pins); its Liberty Boolean expressions are parsed here
  (see `parse_expression`) and the flop is modelled by this module's own logic;
* slew S (20-80 %, derate 1.0) -> a full linear ramp S/0.6; an event's time is its 50 %
  crossing; delays 50 % -> 50 %, transitions 20-80 %;
* every pin not driven by a measurement sits at its quiescent level from the DC point
  (asynchronous pins inactive, the clock at the level where clocked_on is false, data low);
  outputs that are not measured carry their constraint_load;
* schedule: H = W + full(related ramp) + 2 x full(other ramp); E0 = full(related) +
  full(other) + H/4 (a clock edge), E0f = E0 + H (the clock returns), E1 = E0 + 2H (the
  measured instant); edges other than the measured pin's use clk2q_d_slew; the window W
  doubles (by count, at most MAX_DOUBLINGS times) until the output settles, else None.

Every call runs ONE ngspice process (pipe mode for the delay and sense runs, so that an
unsettled run can be repeated with a doubled window on the loaded models; batch mode for
the pin charge) in its own run folder that keeps the deck, the commands, the parameters,
ngspice's output and results.json.  A value whose measurement or simulation failed, or
whose output did not settle, is None, never a number.
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from pathlib import Path

from cellar_watch.independent.direct import (DirectError, _Pipe, _check_inputs, _fmt, _load_errors, _prepare,
                                             _ramps, _run_failure, _sections, _values, render)
from cellar_watch.independent.direct_arc import QUIET_FRACTION, STEPS_PER_RAMP, _run_batch

POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"
CLEAR, PRESET = "clear", "preset"
RISE, FALL = "rise", "fall"
TABLES = {"cell_rise": RISE, "rise_transition": RISE, "cell_fall": FALL, "fall_transition": FALL}
EDGE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

#: the window doubles at most this many times (W, 2W, 4W, 8W) until the output settles
MAX_DOUBLINGS = 3
#: time step: at most H / TMAX_DIVISOR (every PWL corner is a breakpoint as well)
TMAX_DIVISOR = 400
#: the flop's state variables when the cell description does not name them
DEFAULT_VARIABLES = ("IQ", "IQ_N")
_POWER_NODES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
_PIN_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


# ============================================================================ Boolean expressions

class _Expr:
    """A parsed Liberty Boolean expression.

    Grammar (Liberty): operands are names and the constants 0 / 1; `!x` and `x'` invert;
    `^` is XOR; `&`, `*` and juxtaposition (`A B`, `A(B)`) are AND; `|` and `+` are OR;
    parentheses group.  Precedence: inversion, then XOR, then AND, then OR; left to right."""

    def __init__(self, text: str, tree):
        self.text, self.tree = text, tree
        self.names = frozenset(_names(tree))

    def __call__(self, env: dict) -> int:
        return _eval(self.tree, env, self.text)

    def __repr__(self):
        return f"_Expr({self.text!r})"


_TOKEN_RE = re.compile(r"\s*(?:(?P<const>[01](?![A-Za-z0-9_]))|(?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)|"
                       r"(?P<op>[!'&*|+^()]))")


def _tokens(text: str) -> list[tuple[str, str]]:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN_RE.match(text, pos)
        if not m or m.end() == pos:
            raise DirectError(f"Boolean expression {text!r}: cannot read {text[pos:].strip()!r}")
        kind = m.lastgroup
        out.append((kind, m.group(kind)))
        pos = m.end()
    return out


def parse_expression(text: str) -> _Expr:
    """Parse a Liberty Boolean expression (see _Expr); an error names the expression."""
    if not isinstance(text, str) or not text.strip():
        raise DirectError(f"Boolean expression must be a non-empty string, got {text!r}")
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def starts_term(tok) -> bool:
        kind, val = tok
        return kind in ("name", "const") or (kind == "op" and val in "(!")

    def p_or():
        left = p_and()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            left = ("or", left, p_and())
        return left

    def p_and():
        left = p_xor()
        while True:
            tok = peek()
            if tok[0] == "op" and tok[1] in "&*":
                take()
                left = ("and", left, p_xor())
            elif tok[0] is not None and starts_term(tok):
                left = ("and", left, p_xor())          # juxtaposition
            else:
                return left

    def p_xor():
        left = p_unary()
        while peek() == ("op", "^"):
            take()
            left = ("xor", left, p_unary())
        return left

    def p_unary():
        if peek() == ("op", "!"):
            take()
            return ("not", p_unary())
        node = p_primary()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def p_primary():
        kind, val = peek()
        if kind == "name":
            take()
            return ("var", val)
        if kind == "const":
            take()
            return ("const", int(val))
        if (kind, val) == ("op", "("):
            take()
            node = p_or()
            if peek() != ("op", ")"):
                raise DirectError(f"Boolean expression {text!r}: missing ')'")
            take()
            return node
        raise DirectError(f"Boolean expression {text!r}: unexpected {val!r}" if val else
                          f"Boolean expression {text!r}: ends too early")

    tree = p_or()
    if pos != len(toks):
        raise DirectError(f"Boolean expression {text!r}: unexpected {toks[pos][1]!r}")
    return _Expr(text, tree)


def _names(tree):
    if tree[0] == "var":
        yield tree[1]
    elif tree[0] != "const":
        for sub in tree[1:]:
            yield from _names(sub)


def _eval(tree, env: dict, text: str) -> int:
    op = tree[0]
    if op == "const":
        return tree[1]
    if op == "var":
        if tree[1] not in env:
            raise DirectError(f"Boolean expression {text!r}: no value for {tree[1]!r}")
        return 1 if env[tree[1]] else 0
    if op == "not":
        return 1 - _eval(tree[1], env, text)
    a, b = _eval(tree[1], env, text), _eval(tree[2], env, text)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


# ============================================================================ the cell's roles

def _subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """The port list of .subckt ``subckt`` in ``netlist`` (continuation lines joined)."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == subckt:
            words = f[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            return [w for w in words if "=" not in w]
    raise DirectError(f"subckt {subckt} not in {netlist}")


class _Cell:
    """The roles of a flop read from its description (criteria: "Roles"), and its logic."""

    def __init__(self, cell: dict, netlist: Path, subckt: str):
        where = f"cell description of {subckt}"
        if not isinstance(cell, dict):
            raise DirectError(f"{where}: must be a dict, got {type(cell).__name__}")
        for key in ("ports", "inputs", "outputs", "ff", "power"):
            if key not in cell:
                raise DirectError(f"{where}: no {key!r}")
        ports = [str(p) for p in cell["ports"]]
        if len(set(ports)) != len(ports):
            raise DirectError(f"{where}: a port is given twice in {ports}")
        for p in ports:
            if not _PIN_NAME.match(p):
                raise DirectError(f"{where}: port name {p!r} is not a plain pin name")
        net_ports = _subckt_ports(netlist, subckt)
        if sorted(net_ports) != sorted(ports):
            raise DirectError(f"{where}: ports {ports} differ from the ports of .subckt {subckt} in {netlist}: "
                              f"{net_ports} (only in the description: {sorted(set(ports) - set(net_ports))}, "
                              f"only in the netlist: {sorted(set(net_ports) - set(ports))})")
        self.ports = net_ports                       # instance node order: the netlist's
        self.inputs = [str(p) for p in cell["inputs"]]
        outputs = cell["outputs"]
        if not isinstance(outputs, dict) or not outputs:
            raise DirectError(f"{where}: 'outputs' must map each output pin to its function")
        self.power = {str(k): str(v) for k, v in cell["power"].items()}
        for group, pins in (("inputs", self.inputs), ("outputs", list(outputs)), ("power", list(self.power))):
            for p in pins:
                if p not in ports:
                    raise DirectError(f"{where}: unknown pin {p!r} in {group!r} (ports: {ports})")
        for p, kind in self.power.items():
            if kind not in _POWER_NODES:
                raise DirectError(f"{where}: power pin {p!r} has unknown pg_type {kind!r} "
                                  f"(known: {sorted(_POWER_NODES)})")
        roles = [(p, g) for g, pins in (("inputs", self.inputs), ("outputs", list(outputs)),
                                        ("power", list(self.power))) for p in pins]
        for p in ports:
            got = [g for q, g in roles if q == p]
            if len(got) != 1:
                raise DirectError(f"{where}: port {p!r} must be exactly one of inputs / outputs / power, "
                                  f"is {got or 'none'}")
        ff = cell["ff"]
        if not isinstance(ff, dict):
            raise DirectError(f"{where}: 'ff' must be a dict")
        variables = tuple(ff.get("variables", DEFAULT_VARIABLES))
        if len(variables) != 2:
            raise DirectError(f"{where}: ff variables must be two names, got {variables}")
        self.iq, self.iqn = variables
        self.outputs = {}
        for o, fn in outputs.items():
            expr = parse_expression(fn)
            bad = expr.names - set(variables) - set(self.inputs)
            if bad:
                raise DirectError(f"{where}: function {fn!r} of output {o!r} names unknown {sorted(bad)}")
            self.outputs[str(o)] = expr
        for key in ("clocked_on", "next_state"):
            if key not in ff:
                raise DirectError(f"{where}: ff has no {key!r}")
        # the clock: clocked_on of one input pin; its quiescent level makes clocked_on false
        clocked_on = self._expr(ff["clocked_on"], "clocked_on", where)
        if len(clocked_on.names) != 1:
            raise DirectError(f"{where}: clocked_on {clocked_on.text!r} must name exactly one pin")
        self.clock = next(iter(clocked_on.names))
        on = [clocked_on({self.clock: v}) for v in (0, 1)]
        if on[0] == on[1]:
            raise DirectError(f"{where}: clocked_on {clocked_on.text!r} does not depend on {self.clock}")
        self.clock_idle = 0 if on[0] == 0 else 1
        # asynchronous pins: one pin each, with the level that asserts them
        self.asyncs: dict[str, tuple[str, int]] = {}
        for kind in (CLEAR, PRESET):
            if kind not in ff:
                continue
            e = self._expr(ff[kind], kind, where)
            if len(e.names) != 1:
                raise DirectError(f"{where}: {kind} {e.text!r} must name exactly one pin")
            pin = next(iter(e.names))
            act = [e({pin: v}) for v in (0, 1)]
            if act[0] == act[1]:
                raise DirectError(f"{where}: {kind} {e.text!r} does not depend on {pin}")
            if pin == self.clock or pin in self.asyncs:
                raise DirectError(f"{where}: {kind} pin {pin} has another role already")
            self.asyncs[pin] = (kind, 1 if act[1] else 0)
        self.var = {}
        for key in ("clear_preset_var1", "clear_preset_var2"):
            v = str(ff.get(key, "")).strip().strip('"').upper()
            self.var[key] = {"H": 1, "L": 0}.get(v)      # N / T / X / absent: unknown
        self.next_state = self._expr(ff["next_state"], "next_state", where)
        self.data = [p for p in self.inputs if p != self.clock and p not in self.asyncs]
        bad = self.next_state.names - set(self.data)
        if bad:
            raise DirectError(f"{where}: next_state {self.next_state.text!r} names {sorted(bad)}, "
                              f"which are not data inputs ({self.data})")

    def _expr(self, text, key: str, where: str) -> _Expr:
        e = parse_expression(str(text))
        bad = e.names - set(self.inputs)
        if bad:
            raise DirectError(f"{where}: {key} {e.text!r} names {sorted(bad)}, which are not inputs "
                              f"({self.inputs})")
        return e

    # ---- levels and logic ----------------------------------------------------------------
    def inactive(self, pin: str) -> int:
        return 1 - self.asyncs[pin][1]

    def quiescent(self) -> dict[str, int]:
        """Asynchronous pins inactive, the clock idle, data low."""
        lv = {p: 0 for p in self.data}
        lv[self.clock] = self.clock_idle
        for p in self.asyncs:
            lv[p] = self.inactive(p)
        return lv

    def forced(self, levels: dict) -> tuple[int | None, int | None] | None:
        """(IQ, IQ_N) forced by the asynchronous pins at ``levels``, or None when none is active.
        Both active: clear_preset_var1 / var2 (None where the description does not say H or L)."""
        active = {self.asyncs[p][0] for p in self.asyncs if levels[p] == self.asyncs[p][1]}
        if active == {CLEAR, PRESET}:
            return self.var["clear_preset_var1"], self.var["clear_preset_var2"]
        if active == {CLEAR}:
            return 0, 1
        if active == {PRESET}:
            return 1, 0
        return None

    def output(self, out: str, levels: dict, state: tuple) -> int | None:
        if None in state:
            return None
        env = dict(levels)
        env[self.iq], env[self.iqn] = state
        return self.outputs[out](env)

    def data_for(self, value: int) -> dict[str, int]:
        """Data pin levels that make next_state equal ``value`` (fewest high pins first)."""
        for combo in sorted(itertools.product((0, 1), repeat=len(self.data)), key=lambda c: (sum(c), c[::-1])):
            lv = dict(zip(self.data, combo))
            if self.next_state(lv) == value:
                return lv
        raise DirectError(f"next_state {self.next_state.text!r} can never be {value}")

    def measured_data(self) -> tuple[str, dict[str, int]]:
        """The data pin M and side levels of the other data pins with next_state == M."""
        for m in self.data:
            rest = [p for p in self.data if p != m]
            for combo in sorted(itertools.product((0, 1), repeat=len(rest)), key=lambda c: (sum(c), c[::-1])):
                side = dict(zip(rest, combo))
                if all(self.next_state({**side, m: v}) == v for v in (0, 1)):
                    return m, side
        raise DirectError(f"no data pin of {self.data} passes straight to next_state {self.next_state.text!r}")

    def check_output(self, out: str):
        if out not in self.outputs:
            raise DirectError(f"unknown output {out!r} (outputs: {sorted(self.outputs)})")


# ============================================================================ deck and runs

def _node(pin: str) -> str:
    return f"p_{pin.lower()}"


def _deck(cell: _Cell, purpose: str, subckt: str, record, models: Path, netlist: Path) -> str:
    vdd = record.vdd
    nodes = []
    for p in cell.ports:
        nodes.append(_POWER_NODES[cell.power[p]] if p in cell.power else _node(p))
    sources = "\n".join(f"V_{p.lower()} {_node(p)} 0 PWL(0 0 1n 0)" for p in cell.inputs)
    loads = "\n".join(f"C_{o.lower()} {_node(o)} 0 1e-15" for o in cell.outputs)
    return render("direct_async.sp", purpose=purpose, subckt=subckt, vdd=vdd, temp_c=record.temp_c,
                  models=models, netlist=Path(netlist).resolve(), sources=sources,
                  dut_nodes=" ".join(nodes), loads=loads)


class _Session:
    """One ngspice (pipe mode) holding the call's deck; runs one transient per request."""

    def __init__(self, run_dir: Path, deck: str):
        self.run_dir = run_dir
        (run_dir / "deck.sp").write_text(deck)
        self.t0 = time.monotonic()
        self.pipe = _Pipe(run_dir, "deck.sp")
        self.n = 0
        head = self.pipe.send("echo loaded")
        self.load_s = time.monotonic() - self.t0
        errors = _load_errors(head)
        if errors:
            self.close()
            raise DirectError(f"ngspice could not load {run_dir / 'deck.sp'}: {'; '.join(errors[:5])}")

    def run(self, pwl: dict[str, str], loads: dict[str, float], tstop: float, tmax: float,
            meas: list[str]) -> tuple[dict, str | None, float]:
        i = self.n
        self.n += 1
        alters = [f"alter @v_{p.lower()}[pwl] = [ {w} ]" for p, w in pwl.items()]
        alters += [f"alter c_{o.lower()} = {_fmt(c)}" for o, c in loads.items()]
        cmds = render("direct_async_run.sp", index=i, alters="\n".join(alters), tstep=tmax / 10,
                      tstop=tstop, tmax=tmax, measurements="\n".join(meas))
        t0 = time.monotonic()
        text = self.pipe.send(cmds)
        wall = time.monotonic() - t0
        sec = _sections(text).get(i)
        vals = _values(sec) if sec is not None else {}
        failure = "no output" if sec is None else _run_failure(sec, vals, tstop)
        return vals, failure, wall

    def close(self):
        self.pipe.close()


def _near(v, rail: float, tol: float) -> bool:
    return v is not None and abs(v - rail) <= tol


def _level_of(v, vdd: float, tol: float):
    if _near(v, 0.0, tol):
        return 0
    if _near(v, vdd, tol):
        return 1
    return None


def _schedule(window: float, related_full: float, other_full: float) -> dict:
    """The common schedule (criteria): H, E0, E0f, E1."""
    h = window + related_full + 2 * other_full
    e0 = related_full + other_full + h / 4
    return dict(H=h, E0=e0, E0f=e0 + h, E1=e0 + 2 * h)


def _tmax(h: float, scale: float) -> float:
    return h / TMAX_DIVISOR * scale


def _constant(v: float, t_end: float) -> str:
    return _ramps(v, [], t_end)


def _delay_meas(prefix: str, trig: str, trig_dir: str, targ: str, targ_dir: str, t_from: float,
                vdd: float) -> list[str]:
    """50 % -> 50 % delay and the 20-80 % transition of ``targ``, both after ``t_from``."""
    v20, v50, v80 = (_fmt(f * vdd) for f in (0.2, 0.5, 0.8))
    td = _fmt(t_from)
    lo, hi = (v20, v80) if targ_dir == RISE else (v80, v20)
    d = targ_dir.upper()
    return [f"meas tran {prefix}_delay TRIG v({trig}) VAL={v50} {trig_dir.upper()}=1 TD={td} "
            f"TARG v({targ}) VAL={v50} {d}=1 TD={td}",
            f"meas tran {prefix}_slew TRIG v({targ}) VAL={lo} {d}=1 TD={td} TARG v({targ}) VAL={hi} {d}=1 TD={td}"]


def _finite(v):
    return v if v is not None and math.isfinite(v) else None


def _positive_or_none(v):
    return v if v is not None and math.isfinite(v) and v > 0 else None


def _check_record(record):
    for key in ("vdd", "temp_c", "window", "rail_fraction", "clk2q_d_slew", "pincap_slew", "constraint_load"):
        if not hasattr(record, key):
            raise DirectError(f"conditions record has no {key!r}: {record!r}")


def _loads(cell: _Cell, record, measured: str | None = None, load: float | None = None) -> dict[str, float]:
    out = {}
    for o in cell.outputs:
        if o == measured:
            out[o] = load
            continue
        found = [c for p, c in record.constraint_load if p == o]
        if not found:
            raise DirectError(f"conditions at {getattr(record, 'point', '?')}: no constraint_load for output {o}")
        out[o] = found[0]
    return out


def _check_points(points) -> list[tuple[float, float]]:
    out = []
    for pt in points:
        try:
            s, c = (float(x) for x in pt)
        except (TypeError, ValueError):
            raise DirectError(f"bad point {pt!r}: expected (slew_s, load_f)") from None
        if not (math.isfinite(s) and s > 0 and math.isfinite(c) and c >= 0):
            raise DirectError(f"bad point (slew={s}, load={c})")
        out.append((s, c))
    return out


def _write_json(path: Path, data):
    path.write_text(json.dumps(data, indent=1, default=str))


# ============================================================================ async delay

def async_scenario(cell: _Cell, output: str, related: str, rf: str, sense: str) -> dict | None:
    """The scenario of one async table (criteria "Async delay"), or None when none is reachable.

    R moves in dR (positive_unate: dR = rf, negative_unate: the other, non_unate: rf first,
    then the other); the other asynchronous pins hold constant levels from the DC point
    (inactive preferred: fewest active first); the stored state IQ0 (loaded at E0 with data
    making next_state = IQ0, 0 preferred); the first combination where O is not-rf before
    and rf after R's move is taken."""
    if sense == POSITIVE:
        dirs = [rf]
    elif sense == NEGATIVE:
        dirs = [FALL if rf == RISE else RISE]
    elif sense == NON_UNATE:
        dirs = [rf, FALL if rf == RISE else RISE]
    else:
        raise DirectError(f"unknown timing_sense {sense!r}")
    want_before, want_after = (0, 1) if rf == RISE else (1, 0)
    others = [p for p in cell.asyncs if p != related]
    combos = sorted(itertools.product((False, True), repeat=len(others)), key=lambda c: (sum(c), c[::-1]))
    for d_r in dirs:
        pre = 0 if d_r == RISE else 1
        for combo in combos:
            fixed = {p: (cell.asyncs[p][1] if act else cell.inactive(p)) for p, act in zip(others, combo)}
            for iq0 in (0, 1):
                data = cell.data_for(iq0)
                base = {**data, **fixed, cell.clock: cell.clock_idle}
                before_lv = {**base, related: pre}
                after_lv = {**base, related: 1 - pre}
                f0 = cell.forced(before_lv)
                state0 = f0 if f0 is not None else (iq0, 1 - iq0)
                f1 = cell.forced(after_lv)
                state1 = f1 if f1 is not None else state0
                o0, o1 = cell.output(output, before_lv, state0), cell.output(output, after_lv, state1)
                if (o0, o1) == (want_before, want_after):
                    return dict(related=related, related_dir=d_r, related_before=pre, fixed=fixed,
                                iq0=iq0, data=data, output_before=o0, output_after=o1,
                                state_before=list(state0), state_after=list(state1))
    return None


def _async_run(session: _Session, cell: _Cell, record, output: str, sc: dict, slew: float, load: float,
               tmax_scale: float) -> dict:
    """One table-direction run (with doubled windows until settled)."""
    vdd = record.vdd
    r = record.rail_fraction * vdd
    full_r, full_o = slew / 0.6, record.clk2q_d_slew / 0.6
    related, d_r = sc["related"], sc["related_dir"]
    rf = RISE if sc["output_after"] == 1 else FALL
    tries = []
    for k in range(MAX_DOUBLINGS + 1):
        w = record.window * 2 ** k
        s = _schedule(w, full_r, full_o)
        tstop = s["E1"] + s["H"]
        end = tstop + 1e-9
        clk_on = vdd * (1 - cell.clock_idle)
        clk_off = vdd * cell.clock_idle
        pwl = {cell.clock: _ramps(clk_off, [(s["E0"], full_o, clk_on), (s["E0f"], full_o, clk_off)], end)}
        for p, v in {**sc["data"], **sc["fixed"]}.items():
            pwl[p] = _constant(vdd * v, end)
        pwl[related] = _ramps(vdd * sc["related_before"], [(s["E1"], full_r, vdd * (1 - sc["related_before"]))],
                              end)
        t_before, t_end = s["E1"] - full_r, tstop - 1e-12
        o = _node(output)
        meas = [f"meas tran o_before FIND v({o}) AT={_fmt(t_before)}",
                f"meas tran o_end FIND v({o}) AT={_fmt(t_end)}"]
        meas += _delay_meas("m", _node(related), d_r, o, rf, t_before, vdd)
        vals, failure, wall = session.run(pwl, _loads(cell, record, output, load), tstop,
                                          _tmax(s["H"], tmax_scale), meas)
        before, after = vdd * sc["output_before"], vdd * sc["output_after"]
        settled = (failure is None and _near(vals.get("o_before"), before, r)
                   and _near(vals.get("o_end"), after, r / 10))
        tries.append(dict(run=session.n - 1, window=w, schedule=s, tstop=tstop, failure=failure, settled=settled,
                          o_before=vals.get("o_before"), o_end=vals.get("o_end"),
                          delay=vals.get("m_delay"), transition=vals.get("m_slew"), wall_s=wall))
        if failure is not None or settled:
            break
    last = tries[-1]
    ok = last["failure"] is None and last["settled"]
    return dict(delay=_finite(last["delay"]) if ok else None,
                transition=_positive_or_none(last["transition"]) if ok else None, tries=tries)


def direct_async_delay(netlist: Path, subckt: str, cell: dict, record, arc: dict,
                       points: list[tuple[float, float]], run_dir: Path, models: Path | None = None,
                       *, tmax_scale: float = 1.0) -> list[dict]:
    """The tables of a clear / preset arc, one dict {table: seconds or None} per (slew_s, load_f).

    ``arc``: {"pin": O, "related_pin": R, "timing_sense": ..., "tables": [...]} (timing_type is
    recorded, not used: the scenario follows from the roles and the sense, see async_scenario).
    One run per point and table direction: R moves at E1 at the index slew, O carries the index
    load; cell_rf = R 50 % -> O 50 % (kept when negative: a measured value), rf_transition = O
    20-80 %.  Settled: O within rail_fraction of its start rail at E1 - full(R) and within a
    tenth of it of its final rail at the run's end (E1 + H); else the window doubles (at most
    MAX_DOUBLINGS times) and then the values are None.  A table without a reachable scenario
    is an error (DirectError)."""
    _check_record(record)
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = _Cell(cell, netlist, subckt)
    if not isinstance(arc, dict):
        raise DirectError(f"arc must be a dict, got {arc!r}")
    output, related = arc.get("pin"), arc.get("related_pin")
    roles.check_output(output)
    if related not in roles.asyncs:
        raise DirectError(f"related_pin {related!r} is not an asynchronous pin of {subckt} "
                          f"(clear / preset pins: {sorted(roles.asyncs)})")
    tables = list(arc.get("tables") or [])
    for t in tables:
        if t not in TABLES:
            raise DirectError(f"unknown table {t!r} (known: {sorted(TABLES)})")
    sense = arc.get("timing_sense")
    scenarios = {}
    for rf in sorted({TABLES[t] for t in tables}):
        sc = async_scenario(roles, output, related, rf, sense)
        if sc is None:
            raise DirectError(f"{subckt}: no reachable state makes {output} {rf} at a move of {related} "
                              f"({sense}); table(s) {[t for t in tables if TABLES[t] == rf]}")
        scenarios[rf] = sc
    _loads(roles, record, output, 0.0)          # every other output has its constraint_load
    points = _check_points(points)
    run_dir = _prepare(run_dir)
    _write_json(run_dir / "params.json", dict(
        kind="async_delay", netlist=str(netlist), subckt=subckt, cell=cell, record=record.as_dict()
        if hasattr(record, "as_dict") else repr(record), arc=arc, points=points, models=str(models),
        scenarios=scenarios, tmax_scale=tmax_scale, max_doublings=MAX_DOUBLINGS))
    if not points or not tables:
        _write_json(run_dir / "results.json", dict(points=[]))
        return [{} for _ in points]
    t_start = time.monotonic()
    session = _Session(run_dir, _deck(roles, f"{related} -> {output} async arc", subckt, record, models, netlist))
    results, report = [], []
    try:
        for slew, load in points:
            t0 = time.monotonic()
            runs = {rf: _async_run(session, roles, record, output, sc, slew, load, tmax_scale)
                    for rf, sc in scenarios.items()}
            res = {}
            for t in tables:
                run = runs[TABLES[t]]
                res[t] = run["delay"] if t.startswith("cell_") else run["transition"]
            results.append(res)
            report.append(dict(point=[slew, load], result=res, runs=runs, wall_s=time.monotonic() - t0))
    finally:
        session.close()
        _write_json(run_dir / "results.json", dict(points=report, load_s=session.load_s,
                                                   wall_s=time.monotonic() - t_start))
    return results


# ============================================================================ edge delay

def direct_edge_delay(netlist: Path, subckt: str, cell: dict, record, output: str,
                      points: list[tuple[float, float]], run_dir: Path, models: Path | None = None,
                      *, tmax_scale: float = 1.0) -> list[dict]:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) of CLK -> ``output`` per
    (clk_slew_s, load_f) (criteria "Edge delay").

    The measured data pin (next_state passes it straight, side data pins set so) is low from
    the DC point, rises H/2 after E0 and falls H/2 after E1 (at clk2q_d_slew); the clock's
    active edges are at E0, E1, E2 = E0 + 4H (index slew), each returning H later; the run
    ends at E2 + H.  E1 captures 1, E2 captures 0; each table is read at the edge where the
    output moves that way.  Asynchronous pins inactive; the other outputs at their
    constraint_load.  Settled: output within rail_fraction of its rail before E1 and within a
    tenth of it just before E2 (at E2 - full ramp) and at the end; else the window doubles."""
    _check_record(record)
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = _Cell(cell, netlist, subckt)
    roles.check_output(output)
    measured, side = roles.measured_data()
    lv0 = {**roles.quiescent(), **side, measured: 0}
    lv1 = {**lv0, measured: 1}
    o_of = {v: roles.output(output, lv, (v, 1 - v)) for v, lv in ((0, lv0), (1, lv1))}
    if o_of[0] is None or o_of[0] == o_of[1]:
        raise DirectError(f"{output} ({roles.outputs[output].text}) does not follow the captured state")
    _loads(roles, record, output, 0.0)          # every other output has its constraint_load
    points = _check_points(points)
    run_dir = _prepare(run_dir)
    _write_json(run_dir / "params.json", dict(
        kind="edge_delay", netlist=str(netlist), subckt=subckt, cell=cell, output=output,
        record=record.as_dict() if hasattr(record, "as_dict") else repr(record), points=points,
        models=str(models), measured_data=measured, side_data=side, output_after_capture=o_of,
        tmax_scale=tmax_scale, max_doublings=MAX_DOUBLINGS))
    if not points:
        _write_json(run_dir / "results.json", dict(points=[]))
        return []
    vdd, r = record.vdd, record.rail_fraction * record.vdd
    edge1 = RISE if o_of[1] > o_of[0] else FALL          # the output's move at E1 (captures 1)
    edge2 = FALL if edge1 == RISE else RISE
    clk_dir = RISE if roles.clock_idle == 0 else FALL
    t_start = time.monotonic()
    session = _Session(run_dir, _deck(roles, f"{roles.clock} -> {output} edge arc", subckt, record, models,
                                      netlist))
    results, report = [], []
    try:
        for slew, load in points:
            t0 = time.monotonic()
            full_c, full_d = slew / 0.6, record.clk2q_d_slew / 0.6
            tries = []
            for k in range(MAX_DOUBLINGS + 1):
                w = record.window * 2 ** k
                s = _schedule(w, full_c, full_d)
                h = s["H"]
                e2 = s["E0"] + 4 * h
                tstop = e2 + h
                end = tstop + 1e-9
                on, off = vdd * (1 - roles.clock_idle), vdd * roles.clock_idle
                pwl = {roles.clock: _ramps(off, [(s["E0"], full_c, on), (s["E0f"], full_c, off),
                                                 (s["E1"], full_c, on), (s["E1"] + h, full_c, off),
                                                 (e2, full_c, on)], end),
                       measured: _ramps(0.0, [(s["E0"] + h / 2, full_d, vdd), (s["E1"] + h / 2, full_d, 0.0)], end)}
                for p, v in {**side, **{a: roles.inactive(a) for a in roles.asyncs}}.items():
                    pwl[p] = _constant(vdd * v, end)
                o, c = _node(output), _node(roles.clock)
                t1, t2 = s["E1"] - full_c, e2 - full_c
                meas = [f"meas tran o_before FIND v({o}) AT={_fmt(t1)}",
                        f"meas tran o_mid FIND v({o}) AT={_fmt(t2)}",
                        f"meas tran o_end FIND v({o}) AT={_fmt(tstop - 1e-12)}"]
                meas += _delay_meas("e1", c, clk_dir, o, edge1, t1, vdd)
                meas += _delay_meas("e2", c, clk_dir, o, edge2, t2, vdd)
                vals, failure, wall = session.run(pwl, _loads(roles, record, output, load), tstop,
                                                  _tmax(h, tmax_scale), meas)
                ok1 = failure is None and _near(vals.get("o_before"), vdd * o_of[0], r) \
                    and _near(vals.get("o_mid"), vdd * o_of[1], r / 10)
                ok2 = ok1 and _near(vals.get("o_end"), vdd * o_of[0], r / 10)
                tries.append(dict(run=session.n - 1, window=w, schedule=dict(s, E2=e2), tstop=tstop,
                                  failure=failure, settled=ok2, wall_s=wall,
                                  **{key: vals.get(key) for key in ("o_before", "o_mid", "o_end", "e1_delay",
                                                                    "e1_slew", "e2_delay", "e2_slew")}))
                if failure is not None or ok2:
                    break
            last = tries[-1]
            ok = last["failure"] is None and last["settled"]
            res = dict.fromkeys(EDGE_TABLES)
            if ok:
                res[f"cell_{edge1}"] = _finite(last["e1_delay"])
                res[f"{edge1}_transition"] = _positive_or_none(last["e1_slew"])
                res[f"cell_{edge2}"] = _finite(last["e2_delay"])
                res[f"{edge2}_transition"] = _positive_or_none(last["e2_slew"])
            results.append(res)
            report.append(dict(point=[slew, load], result=res, tries=tries, wall_s=time.monotonic() - t0))
    finally:
        session.close()
        _write_json(run_dir / "results.json", dict(points=report, load_s=session.load_s,
                                                   wall_s=time.monotonic() - t_start))
    return results


# ============================================================================ async sense

def sense_from_events(events) -> dict:
    """timing_type and timing_sense from observations (related_edge, output_change, others_inactive).

    related_edge: "rise" | "fall"; output_change: "rise" | "fall" | None (no move) |
    "unsettled"; others_inactive: the other asynchronous pins were inactive in that run.
    * sense: over every observed move, related edge and output move the same way ->
      positive_unate, the opposite way -> negative_unate, both -> non_unate;
    * type (the definition used here): with the other asynchronous pins inactive only the
      pin's asserting edge can move the output (a release keeps the state).  If every such
      move drives the output low, the arc is a "clear"; high, a "preset" (so RESET_B of a
      flop is a clear on Q = IQ and a preset on Q_N = IQ_N, as in Liberty).
    Any unsettled observation, or no move at all, gives None for both."""
    moves = []
    for ev in events:
        edge, change, others_inactive = ev
        if edge not in (RISE, FALL) or change not in (RISE, FALL, None, "unsettled"):
            raise DirectError(f"bad observation {ev!r}")
        if change == "unsettled":
            return dict(timing_type=None, timing_sense=None)
        if change is not None:
            moves.append((edge, change, bool(others_inactive)))
    if not moves:
        return dict(timing_type=None, timing_sense=None)
    same = {edge == change for edge, change, _ in moves}
    sense = POSITIVE if same == {True} else NEGATIVE if same == {False} else NON_UNATE
    reached = {change for _, change, alone in moves if alone}
    ttype = CLEAR if reached == {FALL} else PRESET if reached == {RISE} else None
    return dict(timing_type=ttype, timing_sense=sense)


def direct_async_sense(netlist: Path, subckt: str, cell: dict, record, arc: dict, run_dir: Path,
                       models: Path | None = None, *, tmax_scale: float = 1.0) -> dict:
    """{"timing_type", "timing_sense"} of related_pin -> pin, observed (see sense_from_events).

    One run per reachable starting state: each other asynchronous pin inactive or active,
    stored state IQ0 = 0 or 1 (loaded at E0, data making next_state = IQ0), the related pin
    starting low or high from the DC point; it moves at E1 and back at E1 + H, the run ends H
    later (all edges at clk2q_d_slew; the outputs at their constraint_load).  The output is
    read at E1 - full ramp, at E1 + H - full ramp and at the end: within rail_fraction of a
    rail, else the window doubles (by count) and then the observation is "unsettled"."""
    _check_record(record)
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = _Cell(cell, netlist, subckt)
    if not isinstance(arc, dict):
        raise DirectError(f"arc must be a dict, got {arc!r}")
    output, related = arc.get("pin"), arc.get("related_pin")
    roles.check_output(output)
    if related not in roles.asyncs:
        raise DirectError(f"related_pin {related!r} is not an asynchronous pin of {subckt} "
                          f"(clear / preset pins: {sorted(roles.asyncs)})")
    _loads(roles, record)
    run_dir = _prepare(run_dir)
    others = [p for p in roles.asyncs if p != related]
    cases = []
    for combo in itertools.product((False, True), repeat=len(others)):
        fixed = {p: (roles.asyncs[p][1] if act else roles.inactive(p)) for p, act in zip(others, combo)}
        for iq0 in (0, 1):
            for start in (0, 1):
                cases.append(dict(fixed=fixed, others_inactive=not any(combo), iq0=iq0,
                                  data=roles.data_for(iq0), related_start=start))
    _write_json(run_dir / "params.json", dict(
        kind="async_sense", netlist=str(netlist), subckt=subckt, cell=cell, arc=arc,
        record=record.as_dict() if hasattr(record, "as_dict") else repr(record), models=str(models),
        cases=cases, tmax_scale=tmax_scale, max_doublings=MAX_DOUBLINGS))
    vdd, r = record.vdd, record.rail_fraction * record.vdd
    full = record.clk2q_d_slew / 0.6
    t_start = time.monotonic()
    session = _Session(run_dir, _deck(roles, f"{related} -> {output} async sense", subckt, record, models,
                                      netlist))
    events, rows = [], []
    try:
        for case in cases:
            start = case["related_start"]
            for k in range(MAX_DOUBLINGS + 1):
                w = record.window * 2 ** k
                s = _schedule(w, full, full)
                e1b = s["E1"] + s["H"]
                tstop = e1b + s["H"]
                end = tstop + 1e-9
                on, off = vdd * (1 - roles.clock_idle), vdd * roles.clock_idle
                pwl = {roles.clock: _ramps(off, [(s["E0"], full, on), (s["E0f"], full, off)], end),
                       related: _ramps(vdd * start, [(s["E1"], full, vdd * (1 - start)), (e1b, full, vdd * start)],
                                       end)}
                for p, v in {**case["data"], **case["fixed"]}.items():
                    pwl[p] = _constant(vdd * v, end)
                o = _node(output)
                probes = dict(o_0=s["E1"] - full, o_1=e1b - full, o_2=tstop - 1e-12)
                meas = [f"meas tran {n} FIND v({o}) AT={_fmt(t)}" for n, t in probes.items()]
                vals, failure, wall = session.run(pwl, _loads(roles, record), tstop, _tmax(s["H"], tmax_scale),
                                                  meas)
                levels = [None if failure else _level_of(vals.get(n), vdd, r) for n in probes]
                if failure is not None or None not in levels:
                    break
            edges = [RISE if start == 0 else FALL, FALL if start == 0 else RISE]
            obs = []
            for j, edge in enumerate(edges):
                a, b = levels[j], levels[j + 1]
                change = "unsettled" if a is None or b is None else None if a == b else (RISE if b > a else FALL)
                obs.append((edge, change, case["others_inactive"]))
            events += obs
            rows.append(dict(case=case, window=w, failure=failure, readings={n: vals.get(n) for n in probes},
                             levels=levels, observations=obs, wall_s=wall))
    finally:
        session.close()
        result = sense_from_events(events) if events else dict(timing_type=None, timing_sense=None)
        _write_json(run_dir / "results.json", dict(result=result, runs=rows, load_s=session.load_s,
                                                   wall_s=time.monotonic() - t_start))
    return result


# ============================================================================ pin capacitance

def _fine_ramps(v0: float, ramps: list[tuple[float, float, float]], n: int, t_end: float) -> str:
    """PWL text from v0: each (t_start, duration, v_to) a linear ramp written as n collinear
    segments (every corner a breakpoint); the level is held between ramps and to t_end."""
    pts = [(0.0, v0)]
    v = v0
    for t0, dur, v1 in ramps:
        if not t0 > pts[-1][0]:
            raise DirectError(f"ramps overlap or start at 0: {ramps}")
        pts += [(t0 + dur * k / n, v + (v1 - v) * k / n) for k in range(n + 1)]
        v = v1
    pts.append((max(t_end, pts[-1][0] + 1e-9), v))
    return " ".join(f"{t:.15g} {x:.15g}" for t, x in pts)


def direct_pin_caps(netlist: Path, subckt: str, cell: dict, record, run_dir: Path,
                    models: Path | None = None, *, steps_per_ramp: int = STEPS_PER_RAMP) -> dict:
    """{(pin, "rise_capacitance"|"fall_capacitance"): F} for every input (criteria "Pin capacitance").

    Each input drives its own DUT instance through a 0 V ammeter with a linear 0-100 % ramp
    at pincap_slew (lasting pincap_slew / 0.6): from its quiescent level away (the first
    ramp), then, after a settling time (window + 10 ramps), back (the second ramp); the
    other inputs sit at their quiescent levels, every output carries its constraint_load.
    C = charge through the ammeter over the ramp / vdd (the fall value with the sign
    turned).  Settled: over the last quarter of each settling phase less than QUIET_FRACTION
    of the ramp's charge still flows; a value that failed or did not settle is None."""
    _check_record(record)
    vdd = record.vdd
    models = _check_inputs(netlist, subckt, models, vdd)
    roles = _Cell(cell, netlist, subckt)
    if isinstance(steps_per_ramp, bool) or not isinstance(steps_per_ramp, int) or steps_per_ramp < 200:
        raise DirectError(f"steps_per_ramp must be an integer >= 200, got {steps_per_ramp!r}")
    slew = float(record.pincap_slew)
    if not (math.isfinite(slew) and slew > 0):
        raise DirectError(f"pincap_slew must be positive, got {record.pincap_slew!r}")
    loads = _loads(roles, record)
    run_dir = _prepare(run_dir)
    ramp = slew / 0.6
    settle = record.window + 10 * ramp
    t_a0 = 0.2e-9
    t_a1 = t_a0 + ramp
    t_b0 = t_a1 + settle
    t_b1 = t_b0 + ramp
    t_end = t_b1 + settle
    tstop = t_end + 1e-12
    seg = ramp / steps_per_ramp
    quiet = roles.quiescent()
    lines, meas = [], []
    for pin in roles.inputs:
        p = pin.lower()
        nodes = []
        for port in roles.ports:
            if port in roles.power:
                nodes.append(_POWER_NODES[roles.power[port]])
            elif port == pin:
                nodes.append(f"x_{p}")
            elif port in roles.outputs:
                nodes.append(f"o_{p}_{port.lower()}")
            else:
                nodes.append("vdd" if quiet[port] else "0")
        v0 = vdd * quiet[pin]
        pwl = _fine_ramps(v0, [(t_a0, ramp, vdd - v0), (t_b0, ramp, v0)], steps_per_ramp, tstop + 1e-9)
        lines += [f"* {pin}: quiescent {quiet[pin]}, first ramp {'falls' if quiet[pin] else 'rises'}",
                  f"Vsrc_{p} s_{p} 0 PWL({pwl})",
                  f"Vam_{p} s_{p} x_{p} 0",
                  f"X_{p} {' '.join(nodes)} {subckt}"]
        lines += [f"Cl_{p}_{o.lower()} o_{p}_{o.lower()} 0 {_fmt(c)}" for o, c in loads.items()]
        meas += [f"meas tran q_{p}_a INTEG i(vam_{p}) FROM={_fmt(t_a0)} TO={_fmt(t_a1)}",
                 f"meas tran q_{p}_b INTEG i(vam_{p}) FROM={_fmt(t_b0)} TO={_fmt(t_b1)}",
                 f"meas tran q_{p}_aq INTEG i(vam_{p}) FROM={_fmt(t_b0 - settle / 4)} TO={_fmt(t_b0)}",
                 f"meas tran q_{p}_bq INTEG i(vam_{p}) FROM={_fmt(t_end - settle / 4)} TO={_fmt(t_end)}"]
        for o in loads:
            for tag, t in (("s", t_a0), ("m", t_b0), ("e", t_end)):
                meas.append(f"meas tran v_{p}_{o.lower()}_{tag} FIND v(o_{p}_{o.lower()}) AT={_fmt(t)}")
    deck = render("direct_async_pincap.sp", subckt=subckt, vdd=vdd, temp_c=record.temp_c, models=models,
                  netlist=Path(netlist).resolve(), reltol=1e-5, chgtol=1e-18, instances="\n".join(lines),
                  tstep=seg, tstop=tstop, tmax=20 * seg, t_a0=t_a0, t_a1=t_a1, t_b0=t_b0, t_b1=t_b1,
                  t_end=t_end, measurements="\n".join(meas))
    (run_dir / "deck.sp").write_text(deck)
    _write_json(run_dir / "params.json", dict(
        kind="pin_caps", netlist=str(netlist), subckt=subckt, cell=cell, models=str(models),
        record=record.as_dict() if hasattr(record, "as_dict") else repr(record), quiescent=quiet, loads=loads,
        slew=slew, ramp=ramp, settle=settle, steps_per_ramp=steps_per_ramp, t_first=[t_a0, t_a1],
        t_second=[t_b0, t_b1], t_end=t_end))
    text, rc, wall = _run_batch(run_dir)
    sec = _sections(text).get(0)
    if sec is None:
        raise DirectError(f"ngspice (rc {rc}) gave no pin charge; see {run_dir / 'ngspice.log'}: "
                          + "; ".join(_load_errors(text)[:5]))
    vals = _values(sec)
    failure = _run_failure(sec, vals, tstop)
    out, detail = {}, {}
    for pin in roles.inputs:
        p = pin.lower()
        qa, qb = vals.get(f"q_{p}_a"), vals.get(f"q_{p}_b")
        settled = {}
        for tag, q in (("a", qa), ("b", qb)):
            qq = vals.get(f"q_{p}_{tag}q")
            settled[tag] = q is not None and qq is not None and abs(qq) <= QUIET_FRACTION * abs(q)
        phases = (("fall", "a", qa, -1.0), ("rise", "b", qb, 1.0)) if quiet[pin] else \
            (("rise", "a", qa, 1.0), ("fall", "b", qb, -1.0))
        for phase, tag, q, sign in phases:
            ok = failure is None and q is not None and settled[tag] and (tag == "a" or settled["a"])
            c = sign * q / vdd if ok else None
            out[(pin, f"{phase}_capacitance")] = c if c is not None and math.isfinite(c) and c > 0 else None
            detail[f"{pin} {phase}"] = dict(capacitance=out[(pin, f"{phase}_capacitance")], charge=q,
                                            quiet_charge=vals.get(f"q_{p}_{tag}q"), settled=settled[tag],
                                            ramp="first" if tag == "a" else "second")
        detail[f"{pin} outputs"] = {o: [vals.get(f"v_{p}_{o.lower()}_{t}") for t in "sme"] for o in loads}
    _write_json(run_dir / "results.json", dict(
        result={f"{k[0]} {k[1]}": v for k, v in out.items()}, detail=detail, failure=failure,
        points_in_ramp=dict(first=vals.get("npts_a"), second=vals.get("npts_b")), tend=vals.get("tend"),
        wall_s=wall))
    return out
