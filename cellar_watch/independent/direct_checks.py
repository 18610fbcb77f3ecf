"""Independent ("direct") checks of the asynchronous constraints and of min_pulse_width.

recovery_rising, removal_rising, non_seq_setup_rising, non_seq_hold_rising,
min_pulse_width (clock high / low pulses, asynchronous pulses), and setup_rising /
hold_rising of a data pin that next_state passes only for some state (an enable flop's DE:
direct.py's plain-flop bench covers the others), written from the stated
criteria (docs/criteria.md) alone.  Like direct.py this module shares no code path with the
characterisation: its own decks (templates/direct_checks*.sp), its own reading of the
cell's roles (a small Liberty Boolean parser and a three-state model of the flop), its own
stimulus, measurements and search.  From direct.py it takes only the deck renderer, the
input checks, the ramp writer, the ngspice pipe and the failure detection.

* Roles (criteria "Roles"): the clock is the pin of ``clocked_on``; the asynchronous pins
  and their active levels come from ``clear`` / ``preset``; both active give
  clear_preset_var1 / var2; a clock edge with no asynchronous pin active loads
  ``next_state``.  The scenario of every arc (start levels, edges, observed output, relaxed
  outcome, whether the output moves at the related edge) is found by playing the relaxed
  and the wrong-side order of the events through that model.
* Schedule (criteria "Common schedule"): H = W + full(related) + 2 x full(constrained or
  other); E0 = full(related) + full(other) + H/4, E0f = E0 + H, E1 = E0 + 2H.
* Search: bracket first (the relaxed trial must pass, the wrong side / the 1 ps pulse must
  fail), then bisection by count to the record's bisection_tolerance; the smallest passing
  offset / width is the value.  A failed bracket is None with its reason in results.json
  ("relaxed fails", "does not latch", "wrong side passes"); a failed simulation is None,
  never a number.

One ngspice process (pipe mode, the models load once) serves a whole call, or each of the
``n_jobs`` shares of the points; each keeps a run folder with the deck, the commands, the
parameters, ngspice's output, every trial (trials.json) and the results (results.json).
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cellar_watch.independent.direct import (PUSHOUT_STEPS, RETRY_SHIFT_S, RETRY_TMAX_CUT, TIMESTEP_RETRIES,
                                             TMAX_MIN_S, DirectError, _check_inputs, _load_errors, _Pipe, off_rail,
                                             _prepare, _pwl, _run_failure, _sections, _values, render)

RECOVERY, REMOVAL = "recovery_rising", "removal_rising"
NON_SEQ_SETUP, NON_SEQ_HOLD = "non_seq_setup_rising", "non_seq_hold_rising"
SETUP, HOLD = "setup_rising", "hold_rising"
KINDS = (RECOVERY, REMOVAL, NON_SEQ_SETUP, NON_SEQ_HOLD, SETUP, HOLD)
SETUP_LIKE = (RECOVERY, NON_SEQ_SETUP, SETUP)
RISE, FALL = "rise_constraint", "fall_constraint"
#: the fail side of a min_pulse_width search (criteria: w = 1 ps)
MPW_FAIL_W = 1e-12
#: the step of the relaxed trial (re-tied to the pushout once the relaxed delay is known);
#: window/1531 as in direct.py (a round fraction landed a step ~1e-24 s short of a corner)
TMAX_WINDOW_DIV = 1531
#: a relaxed run "latches" only with its delay under W / 2 (criteria)
LATCH_FRACTION = 0.5
#: "before" is measured this long before the related / active edge's window
EPS_S = 1e-12

_POWER_NODES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}


# ----------------------------------------------------------------------------- Liberty Boolean

_BOOL_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def parse_bool(text: str):
    """A Liberty Boolean expression as a tree: ('var', name) | ('const', 0/1) | ('not', a) |
    ('and'|'or'|'xor', a, b).  Operators: ! and postfix ' (not), ^ (xor), & * and a space
    (and), | + (or); precedence in that order, left to right."""
    if not isinstance(text, str) or not text.strip():
        raise DirectError(f"empty Boolean expression {text!r}")
    toks, pos = [], 0
    s = text.strip()
    while pos < len(s):
        m = _BOOL_TOKEN.match(s, pos)
        if not m or m.end() == pos:
            raise DirectError(f"cannot read Boolean expression {text!r} at {s[pos:]!r}")
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        else:
            toks.append(("op", m.group(3)))
        pos = m.end()
        while pos < len(s) and s[pos].isspace():
            pos += 1
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        a = p_and()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            a = ("or", a, p_and())
        return a

    def p_and():
        a = p_xor()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                a = ("and", a, p_xor())
            elif t[0] in ("id", "const") or t in (("op", "!"), ("op", "(")):
                a = ("and", a, p_xor())          # juxtaposition (a space) is AND
            else:
                return a

    def p_xor():
        a = p_not()
        while peek() == ("op", "^"):
            take()
            a = ("xor", a, p_not())
        return a

    def p_not():
        if peek() == ("op", "!"):
            take()
            return ("not", p_not())
        a = p_atom()
        while peek() == ("op", "'"):
            take()
            a = ("not", a)
        return a

    def p_atom():
        t = take() if i < len(toks) else (None, None)
        if t[0] == "id":
            return ("var", t[1])
        if t[0] == "const":
            return ("const", t[1])
        if t == ("op", "("):
            a = p_or()
            if peek() != ("op", ")"):
                raise DirectError(f"unbalanced parentheses in {text!r}")
            take()
            return a
        raise DirectError(f"cannot read Boolean expression {text!r}: unexpected {t[1]!r}")

    tree = p_or()
    if i != len(toks):
        raise DirectError(f"cannot read Boolean expression {text!r}: trailing {toks[i][1]!r}")
    return tree


def bool_vars(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(bool_vars(a) for a in tree[1:]))


def bool_eval(tree, env: dict):
    """0 / 1, or None when a variable it reads is unknown (None)."""
    op = tree[0]
    if op == "var":
        if tree[1] not in env:
            raise DirectError(f"Boolean variable {tree[1]} has no value")
        return env[tree[1]]
    if op == "const":
        return tree[1]
    vals = [bool_eval(a, env) for a in tree[1:]]
    if op == "not":
        return None if vals[0] is None else 1 - vals[0]
    a, b = vals
    if op == "and":
        return 0 if 0 in (a, b) else (None if None in (a, b) else 1)
    if op == "or":
        return 1 if 1 in (a, b) else (None if None in (a, b) else 0)
    return None if None in (a, b) else a ^ b


# ----------------------------------------------------------------------------- roles

class Roles:
    """The roles of a flip-flop's pins, read from its description (criteria "Roles"), and a
    three-state model of its behaviour (IQ / IQ_N = 0, 1 or None = unknown)."""

    def __init__(self, cell: dict):
        try:
            self.ports = [str(p) for p in cell["ports"]]
            self.inputs = [str(p) for p in cell["inputs"]]
            outputs = dict(cell["outputs"])
            ff = dict(cell["ff"])
            power = dict(cell["power"])
        except (KeyError, TypeError, ValueError) as e:
            raise DirectError(f"cell description lacks or mangles {e}: need ports, inputs, outputs, ff, power") \
                from None
        self.outputs = list(outputs)
        self.state_vars = tuple(ff.get("state_vars", ("IQ", "IQ_N")))
        self.functions = {o: parse_bool(f) for o, f in outputs.items()}
        for o, f in self.functions.items():
            unknown = bool_vars(f) - set(self.inputs) - set(self.state_vars)
            if unknown:
                raise DirectError(f"output {o} function {outputs[o]!r} reads unknown {sorted(unknown)}")
        # the clock
        if "clocked_on" not in ff:
            raise DirectError("cell has no clocked_on: not a flip-flop")
        ck = parse_bool(ff["clocked_on"])
        pins = bool_vars(ck)
        if len(pins) != 1 or not pins <= set(self.inputs):
            raise DirectError(f"clocked_on {ff['clocked_on']!r} is not one input pin")
        self.clock = pins.pop()
        self.clock_active = 1 if bool_eval(ck, {self.clock: 1}) == 1 else 0     # 1: rising edge
        # asynchronous pins: pin -> (role, active level)
        self.asyncs: dict[str, tuple[str, int]] = {}
        for role in ("clear", "preset"):
            if role not in ff or ff[role] in (None, ""):
                continue
            e = parse_bool(ff[role])
            pins = bool_vars(e)
            if len(pins) != 1 or not pins <= set(self.inputs):
                raise DirectError(f"{role} {ff[role]!r} is not one input pin")
            pin = pins.pop()
            levels = [v for v in (0, 1) if bool_eval(e, {pin: v}) == 1]
            if len(levels) != 1:
                raise DirectError(f"{role} {ff[role]!r} is constant")
            if pin in self.asyncs or pin == self.clock:
                raise DirectError(f"pin {pin} has two roles")
            self.asyncs[pin] = (role, levels[0])
        self.both = None
        if len(self.asyncs) == 2:
            vals = {"H": 1, "L": 0}
            v1, v2 = ff.get("clear_preset_var1"), ff.get("clear_preset_var2")
            if v1 not in vals or v2 not in vals:
                raise DirectError(f"clear and preset both active: clear_preset_var1/var2 = {v1!r}/{v2!r}; "
                                  "only H and L are modelled")
            self.both = (vals[v1], vals[v2])
        self.next_state = parse_bool(ff.get("next_state") or "")
        self.data = [p for p in self.inputs if p != self.clock and p not in self.asyncs]
        bad = bool_vars(self.next_state) - set(self.data) - set(self.state_vars)
        if bad:
            raise DirectError(f"next_state {ff.get('next_state')!r} reads {sorted(bad)}, not data pins or the state")
        # nodes of the DUT instance, by port name
        self.nodes = {}
        for port in self.ports:
            if port in power:
                node = _POWER_NODES.get(power[port])
                if node is None:
                    raise DirectError(f"power pin {port}: unknown pg_type {power[port]!r}")
            elif port in self.inputs or port in self.outputs:
                node = re.sub(r"[^a-z0-9_]", "_", port.lower())
                if node in ("vdd", "0") or node in self.nodes.values():
                    raise DirectError(f"port {port} would share node {node}")
            else:
                raise DirectError(f"port {port} is neither an input, an output nor a power pin")
            self.nodes[port] = node
        missing = [p for p in self.inputs + self.outputs + list(power) if p not in self.ports]
        if missing:
            raise DirectError(f"pins {missing} are not ports of the subckt ({self.ports})")

    # --- the model
    def inactive(self, pin: str) -> int:
        return 1 - self.asyncs[pin][1]

    def forced(self, levels: dict):
        active = {role for pin, (role, a) in self.asyncs.items() if levels[pin] == a}
        if active == {"clear", "preset"}:
            return self.both
        if "clear" in active:
            return (0, 1)
        if "preset" in active:
            return (1, 0)
        return None

    def outs(self, levels: dict, state) -> dict:
        env = dict(levels)
        env.update(zip(self.state_vars, state))
        return {o: bool_eval(f, env) for o, f in self.functions.items()}

    def play(self, start: dict, events: list[tuple[float, str, int]]) -> list[tuple]:
        """[(time, pin, outputs after)], starting with (None, None, outputs at the DC point).
        Events at one time are taken in the order given."""
        levels = dict(start)
        state = self.forced(levels) or (None, None)
        hist = [(None, None, self.outs(levels, state))]
        for t, pin, lvl in sorted(events, key=lambda e: e[0]):
            old = levels[pin]
            levels[pin] = lvl
            f = self.forced(levels)
            if f is not None:
                state = f
            elif pin == self.clock and old != lvl and lvl == self.clock_active:
                ns = bool_eval(self.next_state, {**levels, **dict(zip(self.state_vars, state))})
                state = (ns, None if ns is None else 1 - ns)
            hist.append((t, pin, self.outs(levels, state)))
        return hist

    def data_for(self, want: int) -> dict:
        """Data pin levels that make next_state = want (fewest pins high)."""
        combos = sorted(itertools.product((0, 1), repeat=len(self.data)), key=lambda c: (sum(c), c[::-1]))
        for combo in combos:
            env = dict(zip(self.data, combo))
            if bool_eval(self.next_state, env) == want:
                return env
        raise DirectError(f"no data levels give next_state = {want}")

    def quiescent(self) -> dict:
        """Criteria: asynchronous pins inactive, the clock low, data low."""
        lv = {p: 0 for p in self.inputs}
        for p in self.asyncs:
            lv[p] = self.inactive(p)
        return lv


# ----------------------------------------------------------------------------- schedule / waves

def _full(slew: float) -> float:
    return slew / 0.6


class _Schedule:
    """Criteria "Common schedule"."""

    def __init__(self, window: float, related_ramp: float, other_ramp: float):
        self.H = window + related_ramp + 2 * other_ramp
        self.E0 = related_ramp + other_ramp + self.H / 4
        self.E0f = self.E0 + self.H
        self.E1 = self.E0 + 2 * self.H

    def as_dict(self) -> dict:
        return dict(H=self.H, E0=self.E0, E0f=self.E0f, E1=self.E1)


def _wave(v0: float, edges: list[tuple[float, float, float]], t_end: float) -> str:
    """PWL text of a pin: start at v0 (V); each edge (t50, full ramp, new V) is a linear ramp
    centred on t50.  Two opposite edges closer than their (equal) ramp meet in a triangle
    whose 50 % crossings keep their times (criteria, min_pulse_width)."""
    pts = [(0.0, v0)]
    v = v0
    edges = sorted(edges)
    k = 0
    while k < len(edges):
        t, ramp, vn = edges[k]
        nxt = edges[k + 1] if k + 1 < len(edges) else None
        if nxt is not None and nxt[0] - nxt[1] / 2 <= t + ramp / 2:
            t2, ramp2, v2 = nxt
            if not (abs(ramp2 - ramp) <= 1e-6 * ramp and v2 == v and t2 > t):
                raise DirectError(f"overlapping edges that are not a pulse: {edges[k]} {nxt}")
            w = t2 - t
            peak = v + (vn - v) * (0.5 + w / (2 * ramp))
            pts += [(t - ramp / 2, v), (t + w / 2, peak), (t2 + ramp / 2, v)]
            k += 2
            continue
        pts += [(t - ramp / 2, v), (t + ramp / 2, vn)]
        v = vn
        k += 1
    pts.append((max(t_end, pts[-1][0] + 1e-9), v))
    return _pwl(pts)


def _edges_of(events: list[tuple[float, str, int]]) -> dict[str, list[tuple[float, int]]]:
    out: dict[str, list] = {}
    for t, pin, lvl in events:
        out.setdefault(pin, []).append((t, lvl))
    return out


# ----------------------------------------------------------------------------- scenarios

def _lvl_text(levels: dict) -> dict:
    return {p: int(v) for p, v in levels.items()}


def constraint_scenario(roles: Roles, arc: dict) -> dict:
    """The scenario of one asynchronous constraint arc, derived from the roles (criteria
    "Constraints"): start levels, the related pin's edges, the constrained pin's move, the
    observed output O, the relaxed outcome and the pass branch ('a': O moved at C's own edge before
    R's, only the final state counts; 'b': O moves at R's edge in
    the relaxed run, 'c': it does not)."""
    try:
        kind, c, r, table = arc["timing_type"], arc["pin"], arc["related_pin"], arc["table"]
    except (KeyError, TypeError) as e:
        raise DirectError(f"arc lacks {e}: need pin, related_pin, timing_type, table") from None
    if kind not in KINDS:
        raise DirectError(f"timing_type {kind!r} is not one of {KINDS} (setup/hold: direct.direct_constraints)")
    if table not in (RISE, FALL):
        raise DirectError(f"table {table!r} is not {RISE} or {FALL}")
    for p in (c, r):
        if p not in roles.inputs:
            raise DirectError(f"{kind}: {p!r} is not an input pin of the cell ({roles.inputs})")
    d_c = 1 if table == RISE else 0
    if kind in (SETUP, HOLD):
        return _data_scenario(roles, kind, c, r, table, arc.get("outcome"))
    if c not in roles.asyncs:
        raise DirectError(f"{kind}: constrained pin {c} is not asynchronous "
                          f"(the cell's clear/preset pins are {sorted(roles.asyncs) or 'none'})")
    role_c, act_c = roles.asyncs[c]
    if d_c != 1 - act_c:
        raise DirectError(f"{kind} {table}: {c} {'rises' if d_c else 'falls'}, but its release (the move the "
                          f"criteria constrain) is a {'rise' if act_c == 0 else 'fall'} ({role_c} active "
                          f"{'high' if act_c else 'low'})")
    start = roles.quiescent()
    start[c] = act_c
    if kind in (RECOVERY, REMOVAL):
        if r != roles.clock:
            raise DirectError(f"{kind}: related pin {r} is not the clock ({roles.clock})")
        if roles.clock_active != 1:
            raise DirectError(f"{kind}: the clock {r} is active on its falling edge, the arc is *_rising")
        forced_iq = 0 if role_c == "clear" else 1
        start.update(roles.data_for(1 - forced_iq))
        r_events = [("E0", r, 1), ("E0f", r, 0), ("E1", r, 1)]
    else:
        if r not in roles.asyncs or r == c:
            raise DirectError(f"{kind}: related pin {r} is not another asynchronous pin "
                              f"(the cell's are {sorted(roles.asyncs)})")
        role_r, act_r = roles.asyncs[r]
        if act_r != 0:
            raise DirectError(f"{kind}: the release of {r} ({role_r} active high) is a fall, the arc is *_rising")
        start[r] = act_r
        r_events = [("E1", r, 1)]
    setup_like = kind in SETUP_LIKE
    return dict(kind=kind, constrained=c, related=r, table=table, c_level=(1 - d_c, d_c),
                start=_lvl_text(start), r_events=r_events, setup_like=setup_like)


def _data_scenario(roles: Roles, kind: str, c: str, r: str, table: str, outcome) -> dict:
    """setup / hold of a data pin C that next_state passes only with some state (criteria
    "Constraints", state-dependent data pin): every data pin at a level from the DC point that
    the precondition edge E0 loads into a known state; at E0f the other data pins (and C, where
    it needs its other level at E0) take their levels for E1; C moves at E1 -/+ x.  The first
    levels, fewest E0f moves first, under which the relaxed and the wrong order end O at
    ``outcome`` (0 or 1) and at the other value."""
    if r != roles.clock or roles.clock_active != 1:
        raise DirectError(f"{kind} of {c}: related pin {r} is not the rising clock {roles.clock}")
    if c not in roles.data:
        raise DirectError(f"{kind}: {c} is not a data pin ({roles.data})")
    if outcome not in (0, 1):
        raise DirectError(f"{kind} of {c}: the arc must name the outcome (0 or 1) of the state-dependent case")
    d_c = 1 if table == RISE else 0
    others = [p for p in roles.data if p != c]
    tries = []
    for after in itertools.product((0, 1), repeat=len(others)):
        final = dict(zip(others, after), **{c: 1 - d_c})
        for at_e0 in itertools.product((0, 1), repeat=len(roles.data)):
            e0 = dict(zip(roles.data, at_e0))
            moved = [p for p in roles.data if e0[p] != final[p]]
            tries.append((len(moved), at_e0, after, e0, final, moved))
    setup_like = kind == SETUP
    for _, _, _, e0, final, moved in sorted(tries, key=lambda t: t[:3]):
        start = roles.quiescent()
        start.update(e0)
        pre = [("E0f", p, final[p]) for p in moved]
        sc = dict(kind=kind, constrained=c, related=r, table=table, c_level=(1 - d_c, d_c), start=_lvl_text(start),
                  r_events=[("E0", r, 1), ("E0f", r, 0), ("E1", r, 1)] + pre, setup_like=setup_like,
                  c_pre=c in moved)
        sch = _Schedule(1.0, 0.0, 0.0)          # only the order of the events matters here
        x_rel = sch.H / 2 if (not setup_like or sc["c_pre"]) else sch.H
        try:
            obs = _observe(roles, sc, sch, x_rel, -sch.H / 2)
        except DirectError:
            continue
        if obs["outcome"] == outcome and None not in obs["model"]["relaxed"][-1][2].values():
            return sc
    raise DirectError(f"{kind} {table} of {c}: no data levels load a known state and make the order of {c} and {r} "
                      f"end O at {outcome}")


def _place(sc: dict, sch: _Schedule, x: float) -> list[tuple[float, str, int]]:
    """Events (t50, pin, level) of a constraint trial at offset x."""
    ev = [(getattr(sch, name), pin, lvl) for name, pin, lvl in sc["r_events"]]
    tc = sch.E1 - x if sc["setup_like"] else sch.E1 + x
    ev.append((tc, sc["constrained"], sc["c_level"][1]))
    return ev


def _observe(roles: Roles, sc: dict, sch: _Schedule, relaxed_x: float, wrong_x: float) -> dict:
    """O, the relaxed outcome and the branch, by playing both orders through the model."""
    runs = {}
    for name, x in (("relaxed", relaxed_x), ("wrong", wrong_x)):
        runs[name] = roles.play(sc["start"], _place(sc, sch, x))
    end_relaxed, end_wrong = runs["relaxed"][-1][2], runs["wrong"][-1][2]
    o = next((o for o in roles.outputs if end_relaxed[o] is not None and end_wrong[o] is not None
              and end_relaxed[o] != end_wrong[o]), None)
    if o is None:
        raise DirectError(f"{sc['kind']} {sc['constrained']} vs {sc['related']}: no output differs between the "
                          f"relaxed and the wrong-side order (relaxed {end_relaxed}, wrong {end_wrong})")
    outcome = end_relaxed[o]
    # does O move at R's edge (the one at E1) in the relaxed run?
    hist = runs["relaxed"]
    k = next(k for k, (t, pin, _) in enumerate(hist)
             if pin == sc["related"] and t is not None and abs(t - sch.E1) < 1e-18)
    before, after = hist[k - 1][2][o], hist[k][2][o]
    branch = "b" if before != after else "c"
    # did O move at the constrained pin's own edge (before R's, in a setup-like order)?  Then the
    # order of the two releases shows only in the final state: criterion (a) alone
    kc = max(j for j, (t, pin, _) in enumerate(hist) if j > 0 and pin == sc["constrained"])
    if branch == "c" and kc < k and hist[kc - 1][2][o] != hist[kc][2][o]:
        branch = "a"
    if branch == "b" and (before is None or before != 1 - outcome or after != outcome):
        raise DirectError(f"{sc['kind']}: {o} moves {before}->{after} at {sc['related']}'s edge but the relaxed "
                          f"outcome is {outcome}; the criteria's branch (b) does not apply")
    if branch in ("a", "c") and before != outcome:
        raise DirectError(f"{sc['kind']}: {o} is {before} before {sc['related']}'s edge, not the outcome {outcome}")
    return dict(observed=o, outcome=outcome, branch=branch,
                model={k: [(t, p, dict(v)) for t, p, v in h] for k, h in runs.items()})


# ----------------------------------------------------------------------------- trials

class _TrialFailed(Exception):
    pass


class _Runner:
    """Trials of one search in an ngspice pipe: a trial renders every input's PWL, runs the
    transient and reads O before / at the end / its extremes and the R -> O delay."""

    def __init__(self, pipe: _Pipe, counter: list[int], log: list, roles: Roles, vdd: float, window: float):
        self.pipe, self.counter, self.log, self.roles, self.vdd = pipe, counter, log, roles, vdd
        self.tmax = max(TMAX_MIN_S / 20, window / TMAX_WINDOW_DIV)

    def run(self, build, meta: dict) -> dict:
        """build(shift) -> (waves {pin: pwl}, timing dict with tstop, t_before, t_end, r, r_edge,
        o, o_edge).  'Timestep too small' etc.: retried with the moving edges shifted by a
        fraction of a ps and a 3 % shorter step, by count."""
        for attempt in range(TIMESTEP_RETRIES + 1):
            shift = attempt * RETRY_SHIFT_S
            tmax = self.tmax * (1 - RETRY_TMAX_CUT * attempt)
            waves, tm = build(shift)
            i = self.counter[0]
            self.counter[0] += 1
            alters = "\n".join(f"alter @vin_{self.roles.nodes[p]}[pwl] = [ {w} ]" for p, w in waves.items())
            cmds = render("direct_checks_trial.sp", index=i, alters=alters, tstep=tmax / 10, tstop=tm["tstop"],
                          tmax=tmax, o=self.roles.nodes[tm["o"]], r=self.roles.nodes[tm["r"]],
                          r_edge=tm["r_edge"], o_edge=tm["o_edge"], v50=0.5 * self.vdd,
                          t_before=tm["t_before"], t_end=tm["t_end"])
            t0 = time.monotonic()
            text = self.pipe.send(cmds)
            wall = time.monotonic() - t0
            sec = _sections(text).get(i)
            vals = _values(sec) if sec is not None else {}
            failure = "no output" if sec is None else _run_failure(sec, vals, tm["tstop"])
            rec = dict(trial=i, **meta, shift=shift, tmax=tmax, failure=failure, wall_s=wall,
                       **{k: vals.get(k) for k in ("o_before", "o_end", "o_max", "o_min", "o_delay")})
            if failure is None:
                return rec
            rec["pass"] = None
            self.log.append(rec)
        raise _TrialFailed(f"{meta}: {failure} (after {TIMESTEP_RETRIES} shifted retries)")


def _bisect(judge, good: float, bad: float, tol: float) -> float:
    """Bisection by count between a passing and a failing parameter; the smallest (nearest
    to bad) passing one."""
    n = max(0, math.ceil(math.log2(abs(good - bad) / tol)))
    for _ in range(n):
        mid = 0.5 * (good + bad)
        if judge(mid):
            good = mid
        else:
            bad = mid
    return good


def _open_pipe(run_dir: Path, roles: Roles, subckt: str, record, models: Path, netlist: Path, what: str) -> _Pipe:
    sources = "\n".join(f"Vin_{roles.nodes[p]} {roles.nodes[p]} 0 PWL(0 0 1n 0)" for p in roles.inputs)
    loads, load_list = [], []
    for o in roles.outputs:
        try:
            c = record.load(o)
        except Exception as e:                       # ConditionsError: no load for this output
            raise DirectError(f"{e}") from None
        loads.append(f"Cload_{roles.nodes[o]} {roles.nodes[o]} 0 {c:.12g}")
        load_list.append(f"{o} {c:.4g} F")
    dut = " ".join(roles.nodes[p] for p in roles.ports)
    deck = render("direct_checks.sp", what=what, subckt=subckt, vdd=record.vdd, temp_c=record.temp_c,
                  load_list=", ".join(load_list), models=models, netlist=Path(netlist).resolve(),
                  sources=sources, dut_nodes=dut, loads="\n".join(loads))
    (run_dir / "deck.sp").write_text(deck)
    pipe = _Pipe(run_dir, "deck.sp")
    head = pipe.send("echo loaded")
    errors = _load_errors(head)
    if errors:
        pipe.close()
        raise DirectError(f"ngspice could not load {run_dir / 'deck.sp'}: {'; '.join(errors[:5])}")
    return pipe


def _split(n_points: int, n_jobs: int, one) -> list:
    n = max(1, min(int(n_jobs), n_points))
    chunks = [list(range(k, n_points, n)) for k in range(n)]
    with ThreadPoolExecutor(max_workers=n) as pool:
        parts = list(pool.map(lambda k: dict(zip(chunks[k], one(k, chunks[k], n > 1))), range(n)))
    merged = {i: r for part in parts for i, r in part.items()}
    return [merged[i] for i in range(n_points)]


# ----------------------------------------------------------------------------- constraints

class _ConstraintSearch:
    def __init__(self, runner: _Runner, roles: Roles, sc: dict, record, related_slew: float,
                 constrained_slew: float):
        self.runner, self.roles, self.sc, self.record = runner, roles, sc, record
        self.vdd = record.vdd
        self.rail = record.rail_fraction * record.vdd
        self.degrade = 1.0 + record.pushout
        self.r_ramp, self.c_ramp = _full(related_slew), _full(constrained_slew)
        self.o_ramp = _full(record.clk2q_d_slew)
        self.sch = _Schedule(record.window, self.r_ramp, self.c_ramp)
        H = self.sch.H
        # a setup whose constrained pin also moves at E0f is relaxed at H/2 (criteria)
        self.relaxed_x = H if sc["setup_like"] and not sc.get("c_pre") else H / 2
        self.wrong_x = -H / 2
        self.obs = _observe(roles, sc, self.sch, self.relaxed_x, self.wrong_x)
        self.relaxed_delay = None
        self.tstop = self.sch.E1 + H
        self.slews = (related_slew, constrained_slew)

    def build(self, x: float):
        sc, sch, vdd = self.sc, self.sch, self.vdd
        edges = _edges_of(_place(sc, sch, x))

        def b(shift):
            waves = {}
            for p in self.roles.inputs:
                es = []
                for t, lvl in edges.get(p, []):
                    if p == sc["constrained"]:
                        es.append((t + shift, self.c_ramp, lvl * vdd))
                    elif p == sc["related"]:
                        es.append((t, self.r_ramp, lvl * vdd))
                    else:                                  # criteria: other edges at clk2q_d_slew
                        es.append((t, self.o_ramp, lvl * vdd))
                waves[p] = _wave(sc["start"][p] * vdd, es, self.tstop + 1e-9)
            o = self.obs["observed"]
            return waves, dict(tstop=self.tstop, t_before=sch.E1 - self.r_ramp, t_end=self.tstop - EPS_S,
                               r=sc["related"], r_edge="RISE", o=o,
                               o_edge="RISE" if self.obs["outcome"] == 1 else "FALL")
        return b

    def judge(self, rec: dict) -> tuple[bool, str]:
        out_v = self.obs["outcome"] * self.vdd
        end = rec["o_end"]
        if end is None or off_rail(end, out_v, self.vdd) > self.rail:
            return False, f"(a) O at the end {end} not within r of {out_v}"
        if self.obs["branch"] == "b":
            before = rec["o_before"]
            if before is None or off_rail(before, self.vdd - out_v, self.vdd) > self.rail:
                return False, f"(b) O before E1 - full(R) {before} not within r of {self.vdd - out_v}"
            d = rec["o_delay"]
            if d is None or not d > 0:
                return False, f"(b) no delay ({d})"
            if self.relaxed_delay is not None and d > self.degrade * self.relaxed_delay:
                return False, f"(b) delay {d:.4g} > (1 + p) x relaxed {self.relaxed_delay:.4g}"
            return True, ""
        if self.obs["branch"] == "a":
            return True, ""
        lo, hi = rec["o_min"], rec["o_max"]
        # towards the other state only: a coupled overshoot beyond the rail is no glitch
        if lo is None or hi is None or ((out_v - lo) if self.obs["outcome"] == 1 else (hi - out_v)) > self.rail:
            return False, f"(c) O moved more than r from {out_v} towards the other rail after E1 - full(R): min {lo}, max {hi}"
        return True, ""

    def trial(self, x: float, role: str = "search") -> dict:
        rec = self.runner.run(self.build(x), dict(kind=self.sc["kind"], point=list(self.slews), role=role, x=x))
        ok, why = self.judge(rec)
        rec["pass"], rec["why"] = ok, why
        self.runner.log.append(rec)
        return rec

    def reference(self) -> str | None:
        """The relaxed run (and, where O moves at R's edge, its delay at the pushout step);
        the reason it fails, else None."""
        rel = self.trial(self.relaxed_x, "relaxed")
        if not rel["pass"]:
            return f"relaxed fails: x = {self.relaxed_x:.4g} s: {rel['why']}"
        if self.obs["branch"] == "b":
            d = rel["o_delay"]
            if not d < LATCH_FRACTION * self.record.window:
                return f"does not latch: relaxed delay {d:.4g} s >= W/2"
            need = max(TMAX_MIN_S / 200, (self.degrade - 1) * d / PUSHOUT_STEPS)
            if abs(need - self.runner.tmax) > 0.25 * need:
                self.runner.tmax = need
                rel = self.trial(self.relaxed_x, "relaxed at the pushout step")
                if not rel["pass"]:
                    return f"relaxed fails at tmax {need:.3g} s: {rel['why']}"
            self.relaxed_delay = rel["o_delay"]
        return None

    def search(self) -> tuple[float | None, str | None]:
        why = self.reference()
        if why is not None:
            return None, why
        wrong = self.trial(self.wrong_x, "wrong side")
        if wrong["pass"]:
            return None, f"wrong side passes: x = {self.wrong_x:.4g} s"
        value = _bisect(lambda x: self.trial(x)["pass"], self.relaxed_x, self.wrong_x,
                        self.record.bisection_tolerance)
        return value, None


def direct_async_constraints(netlist: Path, subckt: str, cell: dict, record, arc: dict,
                             points: list[tuple[float, float]], run_dir: Path, models: Path | None = None,
                             n_jobs: int = 1) -> list[float | None]:
    """recovery / removal / non_seq_setup / non_seq_hold (rising) of arc["pin"] against
    arc["related_pin"] (s) per (related_slew_s, constrained_slew_s), under the stated
    conditions ``record``.  None (reason in results.json) when the bracket fails or a
    simulation failed.  Bad inputs raise DirectError before any simulation."""
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = Roles(cell)
    sc = constraint_scenario(roles, arc)
    points = [(float(a), float(b)) for a, b in points]
    for a, b in points:
        if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
            raise DirectError(f"bad point (related_slew={a}, constrained_slew={b})")
    run_dir = _prepare(run_dir)
    if not points:
        return []

    def one(k: int, idx: list[int], split: bool) -> list:
        sub = _prepare(run_dir / f"part{k}") if split else run_dir
        return _constraints_in_one_process(netlist, subckt, roles, sc, record, arc, models,
                                           [points[i] for i in idx], sub)

    return _split(len(points), n_jobs, one)


def _constraints_in_one_process(netlist, subckt, roles, sc, record, arc, models, points, run_dir: Path) -> list:
    t_start = time.monotonic()
    log, summary, results = [], [], []
    (run_dir / "params.json").write_text(json.dumps(dict(
        kind="async_constraint", netlist=str(netlist), subckt=subckt, arc=arc, record=record.as_dict(),
        models=str(models), points=points, scenario=sc), indent=1))
    pipe = _open_pipe(run_dir, roles, subckt, record, models, netlist,
                      f"{arc['timing_type']} {arc['table']} of {arc['pin']} vs {arc['related_pin']}")
    load_s = time.monotonic() - t_start
    try:
        counter = [0]
        for rel_slew, con_slew in points:
            t0, n0 = time.monotonic(), counter[0]
            runner = _Runner(pipe, counter, log, roles, record.vdd, record.window)
            search = _ConstraintSearch(runner, roles, sc, record, rel_slew, con_slew)
            try:
                value, reason = search.search()
            except _TrialFailed as e:
                value, reason = None, f"simulation failed: {e}"
            results.append(value)
            summary.append(dict(point=[rel_slew, con_slew], value=value, reason=reason,
                                observed=search.obs["observed"], outcome=search.obs["outcome"],
                                branch=search.obs["branch"], schedule=search.sch.as_dict(),
                                relaxed_x=search.relaxed_x, wrong_x=search.wrong_x,
                                relaxed_delay=search.relaxed_delay, trials=counter[0] - n0,
                                wall_s=time.monotonic() - t0, model=search.obs["model"]))
    finally:
        pipe.close()
        (run_dir / "trials.json").write_text(json.dumps(log, indent=1))
        (run_dir / "results.json").write_text(json.dumps(dict(
            arc=arc, scenario=sc, points=summary, wall_s=time.monotonic() - t_start, load_s=load_s), indent=1))
    return results


def direct_implied_pushout(netlist: Path, subckt: str, cell: dict, record, arc: dict,
                           points: list[tuple[float, float, float]], run_dir: Path,
                           models: Path | None = None) -> list[dict]:
    """The pushout a given constraint value leaves: per (related_slew_s, constrained_slew_s, x_s),
    the constrained pin moved at x (as the search's trials place it), {'pushout': R -> O delay /
    the relaxed run's - 1, 'captured': O at its outcome at the end, 'reason'}.  Only where O moves
    at R's edge (branch 'b': recovery, non_seq_setup ...); it tells at which pushout another
    library's value (the kit's) sits under these stated conditions."""
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = Roles(cell)
    sc = constraint_scenario(roles, arc)
    run_dir = _prepare(run_dir)
    out, log = [], []
    pipe = _open_pipe(run_dir, roles, subckt, record, models, netlist,
                      f"pushout at given {arc['timing_type']} {arc['table']} of {arc['pin']} vs {arc['related_pin']}")
    try:
        counter = [0]
        for rel_slew, con_slew, x in points:
            search = _ConstraintSearch(_Runner(pipe, counter, log, roles, record.vdd, record.window), roles, sc,
                                       record, float(rel_slew), float(con_slew))
            if search.obs["branch"] != "b":
                raise DirectError(f"{arc['timing_type']} of {arc['pin']}: {search.obs['observed']} does not move at "
                                  f"{arc['related_pin']}'s edge (branch {search.obs['branch']}): no delay to push out")
            try:
                why = search.reference()
                at = None if why else search.trial(float(x), "at the given value")
            except _TrialFailed as e:
                why, at = f"simulation failed: {e}", None
            end = None if at is None else at["o_end"]
            captured = end is not None and off_rail(end, search.obs["outcome"] * record.vdd, record.vdd) <= search.rail
            d = None if at is None else at["o_delay"]
            out.append(dict(point=[rel_slew, con_slew], x=x, relaxed_delay=search.relaxed_delay, delay=d,
                            captured=captured, reason=why or ("" if captured else "O does not reach the outcome"),
                            pushout=(d / search.relaxed_delay - 1) if captured and d and search.relaxed_delay else None))
    finally:
        pipe.close()
        (run_dir / "trials.json").write_text(json.dumps(log, indent=1))
        (run_dir / "results.json").write_text(json.dumps(out, indent=1))
    return out


# ----------------------------------------------------------------------------- min_pulse_width

def pulse_scenario(roles: Roles, pin: str, table: str, output: str, iq0: int | None = None) -> dict:
    """The scenario of a min_pulse_width table (criteria "min_pulse_width"); a clock pulse loads
    ``iq0`` at E0 (default: what the quiescent data give) and the other value at the pulse."""
    if pin not in roles.inputs:
        raise DirectError(f"min_pulse_width: {pin!r} is not an input pin of the cell ({roles.inputs})")
    if output not in roles.outputs:
        raise DirectError(f"min_pulse_width: related_output_pin {output!r} is not an output ({roles.outputs})")
    if table not in (RISE, FALL):
        raise DirectError(f"table {table!r} is not {RISE} (high pulse) or {FALL} (low pulse)")
    high = table == RISE
    start = roles.quiescent()
    other_events = []            # (time name or offset, pin, level), not the pulse pin's
    pin_events = []              # the pulse pin's precondition edges
    if pin == roles.clock:
        if roles.clock_active != 1:
            raise DirectError(f"min_pulse_width of {pin}: only a rising-edge clock is modelled")
        if iq0 is None:
            iq0 = bool_eval(roles.next_state, start)       # D = IQ0 from the DC point (data low)
        start.update(roles.data_for(iq0))
        flip = roles.data_for(1 - iq0)
        for p in roles.data:
            if flip[p] != start[p]:
                other_events.append(("E0+H/2", p, flip[p]))
        if high:
            kind = "clock high pulse"
            pin_events = [("E0", pin, 1), ("E0f", pin, 0)]
            pulse = dict(first="E1", level=1, base=0, active="first")     # rises E1, falls E1 + w
        else:
            kind = "clock low pulse"
            pin_events = [("E0", pin, 1)]
            pulse = dict(first="E1-w", level=0, base=1, active="second")  # falls E1 - w, rises E1
    elif pin in roles.asyncs:
        role, act = roles.asyncs[pin]
        if act != (1 if high else 0):
            raise DirectError(f"min_pulse_width {table} of {pin}: a {'high' if high else 'low'} pulse is the "
                              f"inactive level of {pin} ({role} active {'high' if act else 'low'})")
        kind = f"asynchronous {'high' if high else 'low'} pulse"
        forced_iq = 0 if role == "clear" else 1
        start.update(roles.data_for(1 - forced_iq))
        other_events = [("E0", roles.clock, 1), ("E0f", roles.clock, 0)]
        pulse = dict(first="E1", level=act, base=1 - act, active="first")
    else:
        raise DirectError(f"min_pulse_width of {pin}: neither the clock nor an asynchronous pin")
    return dict(kind=kind, pin=pin, table=table, output=output, start=_lvl_text(start),
                other_events=other_events, pin_events=pin_events, pulse=pulse)


def _pulse_events(sc: dict, sch: _Schedule, w: float) -> tuple[list, list, float, float]:
    """(other events, the pulse pin's events, active edge time, tstop) at width w."""
    at = {"E0": sch.E0, "E0f": sch.E0f, "E1": sch.E1, "E0+H/2": sch.E0 + sch.H / 2}
    others = [(at[n], p, lvl) for n, p, lvl in sc["other_events"]]
    pins = [(at[n], p, lvl) for n, p, lvl in sc["pin_events"]]
    pu, pin = sc["pulse"], sc["pin"]
    if pu["first"] == "E1":
        pins += [(sch.E1, pin, pu["level"]), (sch.E1 + w, pin, pu["base"])]
    else:
        pins += [(sch.E1 - w, pin, pu["level"]), (sch.E1, pin, pu["base"])]
    tstop = sch.E1 + max(w, 0.0) + sch.H
    return others, pins, sch.E1, tstop


def _pulse_observe(roles: Roles, sc: dict, sch: _Schedule) -> dict:
    """The model's before / acted values of O, and a check that a wide pulse acts while no
    pulse at all does not."""
    o = sc["output"]
    others, pins, te, _ = _pulse_events(sc, sch, sch.H)
    hist = roles.play(sc["start"], others + pins)
    before = hist[0][2][o]
    for t, _, outs in hist[1:]:
        if t < te - 1e-18:
            before = outs[o]
    acted = hist[-1][2][o]
    none_hist = roles.play(sc["start"], others + pins[:len(sc["pin_events"])])
    if before is None or acted is None or before == acted or none_hist[-1][2][o] == acted:
        raise DirectError(f"min_pulse_width {sc['kind']} of {sc['pin']}: the model gives {o} {before} before "
                          f"and {acted} after a wide pulse (no pulse: {none_hist[-1][2][o]}); nothing to observe")
    return dict(before=before, acted=acted, model=[(t, p, dict(v)) for t, p, v in hist])


class _PulseSearch:
    def __init__(self, runner: _Runner, roles: Roles, sc: dict, record, slew: float):
        self.runner, self.roles, self.sc, self.record = runner, roles, sc, record
        self.vdd = record.vdd
        self.rail = record.rail_fraction * record.vdd
        self.degrade = 1.0 + record.pushout
        self.ramp = _full(slew)
        self.other_ramp = _full(record.clk2q_d_slew)
        self.sch = _Schedule(record.window, self.ramp, self.other_ramp)
        self.obs = _pulse_observe(roles, sc, self.sch)
        self.wide_delay = None
        self.slew = slew

    def build(self, w: float):
        sc, vdd = self.sc, self.vdd
        others, pins, te, tstop = _pulse_events(sc, self.sch, w)
        n_pre = len(sc["pin_events"])

        def b(shift):
            edges: dict[str, list] = {}
            for t, p, lvl in others:
                edges.setdefault(p, []).append((t, self.other_ramp, lvl * vdd))
            for k, (t, p, lvl) in enumerate(pins):
                edges.setdefault(p, []).append((t + (shift if k >= n_pre else 0.0), self.ramp, lvl * vdd))
            waves = {p: _wave(sc["start"][p] * vdd, edges.get(p, []), tstop + 1e-9) for p in self.roles.inputs}
            active_rises = (sc["pulse"]["level"] if sc["pulse"]["active"] == "first" else sc["pulse"]["base"]) == 1
            return waves, dict(tstop=tstop, t_before=te + shift - self.ramp / 2 - EPS_S, t_end=tstop - EPS_S,
                               r=sc["pin"], r_edge="RISE" if active_rises else "FALL", o=sc["output"],
                               o_edge="RISE" if self.obs["acted"] == 1 else "FALL")
        return b

    def judge(self, rec: dict) -> tuple[bool, str]:
        acted_v, before_v = self.obs["acted"] * self.vdd, self.obs["before"] * self.vdd
        b, e, d = rec["o_before"], rec["o_end"], rec["o_delay"]
        if b is None or abs(b - before_v) > self.rail:
            return False, f"O before the active edge {b} not within r of {before_v}"
        if e is None or abs(e - acted_v) > self.rail:
            return False, f"O at the end {e} not within r of {acted_v}"
        if d is None or not d > 0:
            return False, f"no delay ({d})"
        if self.wide_delay is not None and d > self.degrade * self.wide_delay:
            return False, f"delay {d:.4g} > (1 + p) x wide pulse's {self.wide_delay:.4g}"
        return True, ""

    def trial(self, w: float, role: str = "search") -> dict:
        rec = self.runner.run(self.build(w), dict(kind=self.sc["kind"], slew=self.slew, role=role, w=w))
        ok, why = self.judge(rec)
        rec["pass"], rec["why"] = ok, why
        self.runner.log.append(rec)
        return rec

    def search(self) -> tuple[float | None, str | None]:
        H = self.sch.H
        wide = self.trial(H, "wide pulse")
        if not wide["pass"]:
            return None, f"relaxed fails: w = H = {H:.4g} s: {wide['why']}"
        d = wide["o_delay"]
        if not d < LATCH_FRACTION * self.record.window:
            return None, f"does not latch: wide-pulse delay {d:.4g} s >= W/2"
        need = max(TMAX_MIN_S / 200, (self.degrade - 1) * d / PUSHOUT_STEPS)
        if abs(need - self.runner.tmax) > 0.25 * need:
            self.runner.tmax = need
            wide = self.trial(H, "wide pulse at the pushout step")
            if not wide["pass"]:
                return None, f"relaxed fails at tmax {need:.3g} s: {wide['why']}"
        self.wide_delay = wide["o_delay"]
        short = self.trial(MPW_FAIL_W, "1 ps pulse")
        if short["pass"]:
            return None, f"wrong side passes: a {MPW_FAIL_W:g} s pulse acts"
        value = _bisect(lambda w: self.trial(w)["pass"], H, MPW_FAIL_W, self.record.bisection_tolerance)
        return value, None


def direct_min_pulse_width(netlist: Path, subckt: str, cell: dict, record, pin: str, table: str, output: str,
                           slews: list[float], run_dir: Path, models: Path | None = None) -> list[float | None]:
    """min_pulse_width (s) of ``pin`` per slew: table rise_constraint = high pulse,
    fall_constraint = low pulse; ``output`` = related_output_pin.  None (reason in
    results.json) when the bracket fails or a simulation failed."""
    models = _check_inputs(netlist, subckt, models, record.vdd)
    roles = Roles(cell)
    # a clock pulse is searched for both values it loads (output rising and falling); the value
    # is the larger width (the header's default_constraint_arc_mode "worst")
    scs = ([pulse_scenario(roles, pin, table, output, v) for v in (0, 1)] if pin == roles.clock
           else [pulse_scenario(roles, pin, table, output)])
    sc = scs[0]
    slews = [float(s) for s in slews]
    for s in slews:
        if not (s > 0 and math.isfinite(s)):
            raise DirectError(f"bad slew {s}")
    run_dir = _prepare(run_dir)
    if not slews:
        return []
    t_start = time.monotonic()
    log, summary, results = [], [], []
    (run_dir / "params.json").write_text(json.dumps(dict(
        kind="min_pulse_width", netlist=str(netlist), subckt=subckt, pin=pin, table=table, output=output,
        record=record.as_dict(), models=str(models), slews=slews, scenario=sc), indent=1))
    pipe = _open_pipe(run_dir, roles, subckt, record, models, netlist, f"min_pulse_width {table} of {pin}")
    load_s = time.monotonic() - t_start
    try:
        counter = [0]
        for slew in slews:
            t0, n0 = time.monotonic(), counter[0]
            found = []
            for one in scs:
                runner = _Runner(pipe, counter, log, roles, record.vdd, record.window)
                search = _PulseSearch(runner, roles, one, record, slew)
                try:
                    value, reason = search.search()
                except _TrialFailed as e:
                    value, reason = None, f"simulation failed: {e}"
                found.append(value)
                summary.append(dict(slew=slew, value=value, reason=reason, before=search.obs["before"],
                                    acted=search.obs["acted"], schedule=search.sch.as_dict(),
                                    wide_delay=search.wide_delay, trials=counter[0] - n0,
                                    wall_s=time.monotonic() - t0, model=search.obs["model"]))
            results.append(None if any(v is None for v in found) else max(found))
    finally:
        pipe.close()
        (run_dir / "trials.json").write_text(json.dumps(log, indent=1))
        (run_dir / "results.json").write_text(json.dumps(dict(
            scenario=scs, points=summary, wall_s=time.monotonic() - t_start, load_s=load_s), indent=1))
    return results
