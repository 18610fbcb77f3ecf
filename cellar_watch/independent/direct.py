"""Independent ("direct") check of the flip-flop characterisation.

This module shares no code path with the main characterisation: its own decks
(templates/direct_*.sp), its own stimulus schedule (PWL sources whose 50 %
crossings land on the wanted instants), its own measurements and its own search
for setup/hold.  It is meant to catch errors in the main flow, so it is written
from the conventions alone:

* slew S (20 %..80 %, derate 1.0) -> full linear ramp S/0.6; an event's time is
  its 50 % crossing;
* cell_rise/cell_fall: CLK rising 50 % -> Q 50 %; transitions: Q 20-80 % time;
* setup (D before CLK) and hold (D after CLK, may be negative): the smallest offset
  whose capture is still correct, with clk-to-q at most 10 % above the relaxed
  value (D far from the edge) and Q at the correct rail at the end of the run.

All points of one call run in ONE ngspice process (the models load once):
clk-to-q as a batch deck whose .control section alters the sources per point;
setup/hold through ngspice's pipe mode, so the search can choose its next trial
from the last result.  Each call gets its own run folder that keeps the deck,
the commands, the parameters, ngspice's output and the results.

A measurement that fails is None, never a number.  A simulation that fails
("Timestep too small", no convergence, stopped early) is detected from the
output and never turned into a value.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import time
from pathlib import Path

TEMPLATES = Path(__file__).parent / "templates"

SETUP, HOLD = "setup_rising", "hold_rising"
RISE, FALL = "rise_constraint", "fall_constraint"

#: clk-to-q: Q counts as settled within this fraction of vdd of its rail
SETTLED = 0.01
#: D slew used in the clk-to-q runs (D changes far from the clock edges there)
CLK_TO_Q_D_SLEW_S = 50e-12
#: the smallest tmax; a run's tmax grows with its time scale (checked: halving it
#: changes the transitions by < 1 %)
TMAX_MIN_S = 20e-12
TIMESTEP_RETRIES = 3          # failed trials retried with D's corners moved ...
RETRY_SHIFT_S = 0.17e-12      # ... by this much more each time (a fraction of a ps)
RETRY_TMAX_CUT = 0.03         # ... and the constraint trials' tmax shortened by 3 % more each time
#: setup/hold trials: tmax = pushout window / this (measured on dfxtp_1 at 0.9 V, hold fall at
#: CLK 1.5 ns, D 0.5 ns: 59 ps gave -72.2 ps, 15 ps -75.1 ps)
PUSHOUT_STEPS = 20
#: setup/hold coarse grid: W/2 .. W/2**COARSE_LEVELS on each side of the edge
COARSE_LEVELS = 6

_FAILED_RUN = re.compile(
    r"timestep too small|simulation\(s\) aborted|no convergence|"
    r"iteration limit reached|transient op failed|"
    r"no circuit loaded|there is no circuit",
    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\s|$)")
_TOKEN = re.compile(r"\{\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}\}")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class DirectError(RuntimeError):
    """The direct check cannot give a value (bad input, cell does not latch, ngspice failed)."""


# ----------------------------------------------------------------------------- decks

def _fmt(value) -> str:
    if isinstance(value, bool):
        raise DirectError(f"boolean is not a deck parameter: {value!r}")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise DirectError(f"non-finite deck parameter: {value!r}")
        return f"{value:.12g}"
    return str(value)


def render(template: str, **params) -> str:
    """Fill templates/<template> with exactly the parameters it names.

    A placeholder without a parameter, or a parameter the template does not use,
    is an error (DirectError)."""
    path = TEMPLATES / template
    if not template.startswith("direct_") or not path.is_file():
        raise DirectError(f"no direct template {path}")
    text = path.read_text()
    names = set(_TOKEN.findall(text))
    missing = names - params.keys()
    unused = params.keys() - names
    if missing or unused:
        raise DirectError(f"{template}: undefined parameters {sorted(missing)}, "
                          f"unused parameters {sorted(unused)}")
    return _TOKEN.sub(lambda m: _fmt(params[m.group(1)]), text)


def _pwl(points: list[tuple[float, float]]) -> str:
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise DirectError(f"PWL times not increasing: {points}")
    return " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points)


def _ramps(v_start: float, events: list[tuple[float, float, float]], t_end: float) -> str:
    """PWL text: start at v_start; each event (t50, ramp, v_new) is a linear ramp
    centred on t50; hold the last value to t_end."""
    pts = [(0.0, v_start)]
    v = v_start
    for t50, ramp, v_new in events:
        pts += [(t50 - ramp / 2, v), (t50 + ramp / 2, v_new)]
        v = v_new
    pts.append((max(t_end, pts[-1][0] + 1e-9), v))
    return _pwl(pts)


# ----------------------------------------------------------------------------- inputs

_SUPPLY_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
_SIGNAL_NODES = {"CLK": "clk", "D": "d", "Q": "q"}


def _dut_nodes(ports: list[str]) -> str:
    """Nodes of the DUT instance in the order of the subckt's ports (mapped by name)."""
    nodes, seen = [], set()
    for port in ports:
        key = port.upper()
        node = _SUPPLY_NODES.get(key) or _SIGNAL_NODES.get(key)
        if node is None:
            raise DirectError(f"unknown port {port!r} (known: {sorted(_SUPPLY_NODES) + sorted(_SIGNAL_NODES)})")
        if key in seen:
            raise DirectError(f"port {port!r} given twice")
        seen.add(key)
        nodes.append(node)
    for need in list(_SIGNAL_NODES) + list(_SUPPLY_NODES):
        if need not in seen:
            raise DirectError(f"port {need} missing from {ports}")
    return " ".join(nodes)


def _check_inputs(netlist: Path, subckt: str, models: Path | None, vdd: float) -> Path:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DirectError(f"netlist not found: {netlist}")
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(subckt) + r"(\s|$)", re.IGNORECASE | re.MULTILINE)
    if not pat.search(netlist.read_text(errors="replace")):
        raise DirectError(f"subckt {subckt} not in {netlist}")
    if models is None:
        from cellar_watch.kit import find_kit
        models = find_kit().models
    models = Path(models)
    if not models.is_file():
        raise DirectError(f"model library not found: {models}")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise DirectError(f"vdd must be positive, got {vdd!r}")
    return models


def _slow_factor(vdd: float) -> float:
    """How much longer than at 1.8 V the cell may need (schedule only; the runs check
    that Q settled, so a too short schedule gives None, never a wrong number)."""
    # near threshold the cell slows steeply (hvt pull-ups): ~25x at 0.9 V
    return min(64.0, max(1.0, (1.8 / vdd) ** 5))


def _prepare(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir


# ----------------------------------------------------------------------------- output

def _sections(text: str) -> dict[int, str]:
    out = {}
    for m in re.finditer(r"^@@BEGIN (\d+)\s*$(.*?)^@@END \1\s*$", text, re.MULTILINE | re.DOTALL):
        out[int(m.group(1))] = m.group(2)
    return out


def _values(section: str) -> dict[str, float]:
    vals = {}
    for line in section.splitlines():
        m = _VALUE.match(line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def _run_failure(section: str, vals: dict[str, float], tstop: float) -> str | None:
    """Why the simulation of a section failed, or None if it ran to tstop."""
    m = _FAILED_RUN.search(section)
    if m:
        line = next((l for l in section.splitlines() if m.group(0).lower() in l.lower()), m.group(0))
        return line.strip()
    tend = vals.get("tend")
    if tend is None:
        return "no transient result"
    if tend < tstop * (1 - 1e-6):
        return f"transient stopped at {tend:g} s of {tstop:g} s"
    return None


def _load_errors(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines()
            if re.search(r"\berror\b", l, re.IGNORECASE) and "measure" not in l.lower()]


# ----------------------------------------------------------------------------- clk-to-q

def _clk_to_q_schedule(slew: float, load: float, vdd: float, period_scale: float = 1.0) -> dict:
    ramp = slew / 0.6
    d_ramp = CLK_TO_Q_D_SLEW_S / 0.6
    f = _slow_factor(vdd) * period_scale
    half = f * (1e-9 + 3.3e4 * load) + 1.5 * ramp + 2 * d_ramp   # CLK high (and low) time
    te1 = 0.2e-9 + ramp / 2                  # precondition edge: captures D = 0
    te2, te3 = te1 + 2 * half, te1 + 4 * half   # measured edges: Q rises, Q falls
    tstop = te3 + half
    clk = _ramps(0.0, [(te1, ramp, vdd), (te1 + half, ramp, 0.0), (te2, ramp, vdd),
                       (te2 + half, ramp, 0.0), (te3, ramp, vdd)], tstop + 1e-9)
    d = _ramps(0.0, [(te1 + 1.5 * half, d_ramp, vdd), (te1 + 3.5 * half, d_ramp, 0.0)], tstop + 1e-9)
    tmax = max(TMAX_MIN_S, half / 200)
    return dict(clk_pwl=clk, d_pwl=d, tstop=tstop, t_end=tstop - 1e-12, tmax=tmax, tstep=tmax / 10,
                t_before_rise=te2 - ramp / 2 - 1e-12, t_before_fall=te3 - ramp / 2 - 1e-12)


def direct_clk_to_q(netlist: Path, subckt: str, ports: list[str], vdd: float, temp_c: float,
                    points: list[tuple[float, float]], run_dir: Path,
                    models: Path | None = None, *, tmax_scale: float = 1.0,
                    period_scale: float = 1.0) -> list[dict]:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) per (clk_slew_s, load_f).

    All points run in one ngspice process.  A value is None when its measurement
    failed, when Q was not settled at the known state before the measured edge, or
    when the simulation failed.  ``tmax_scale`` and ``period_scale`` only serve the
    convergence checks (halved time step, longer settling)."""
    models = _check_inputs(netlist, subckt, models, vdd)
    run_dir = _prepare(run_dir)
    points = [(float(s), float(c)) for s, c in points]
    if not points:
        return []
    for s, c in points:
        if not (s > 0 and c >= 0):
            raise DirectError(f"bad point (clk_slew={s}, load={c})")
    levels = dict(v50=0.5 * vdd, v20=0.2 * vdd, v80=0.8 * vdd)
    schedules, blocks = [], []
    for i, (s, c) in enumerate(points):
        sch = _clk_to_q_schedule(s, c, vdd, period_scale)
        sch["tmax"] *= tmax_scale
        sch["tstep"] *= tmax_scale
        schedules.append(sch)
        blocks.append(render("direct_clk_to_q_point.sp", index=i, load=c, **sch, **levels).rstrip())
    deck = render("direct_clk_to_q.sp", subckt=subckt, n_points=len(points), vdd=vdd, temp_c=temp_c,
                  models=models, netlist=Path(netlist).resolve(), clk_pwl=schedules[0]["clk_pwl"],
                  d_pwl=schedules[0]["d_pwl"], dut_nodes=_dut_nodes(ports), load=points[0][1],
                  point_blocks="\n".join(blocks))
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / "params.json").write_text(json.dumps(dict(
        kind="clk_to_q", netlist=str(netlist), subckt=subckt, ports=list(ports), vdd=vdd,
        temp_c=temp_c, models=str(models), points=points, tmax_scale=tmax_scale, period_scale=period_scale,
        schedules=[{k: v for k, v in sch.items() if not k.endswith("pwl")} for sch in schedules]),
        indent=1))

    t0 = time.monotonic()
    stamps: dict[int, float] = {}
    lines = []
    with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace") as proc:
        for line in proc.stdout:
            lines.append(line)
            m = re.match(r"@@(BEGIN|END) (\d+)\s*$", line)
            if m:
                stamps[(m.group(1), int(m.group(2)))] = time.monotonic() - t0
        rc = proc.wait()
    text = "".join(lines)
    (run_dir / "ngspice.log").write_text(text)
    sections = _sections(text)
    if not sections:
        raise DirectError(f"ngspice (rc {rc}) ran no point; see {run_dir / 'ngspice.log'}: "
                          + "; ".join(_load_errors(text)[:5]))

    results, report = [], []
    for i, sch in enumerate(schedules):
        out = dict(cell_rise=None, cell_fall=None, rise_transition=None, fall_transition=None)
        sec = sections.get(i)
        vals = _values(sec) if sec is not None else {}
        why = "no output" if sec is None else _run_failure(sec, vals, sch["tstop"])
        if why is None:
            # Q must sit at the known rail before each measured edge (and at the end)
            tol = SETTLED * vdd
            ok_rise = vals.get("q_before_rise") is not None and abs(vals["q_before_rise"]) <= tol \
                and vals.get("q_before_fall") is not None and abs(vals["q_before_fall"] - vdd) <= tol
            ok_fall = ok_rise and vals.get("q_end") is not None and abs(vals["q_end"]) <= tol
            for key, ok in (("cell_rise", ok_rise), ("rise_transition", ok_rise),
                            ("cell_fall", ok_fall), ("fall_transition", ok_fall)):
                v = vals.get(key)
                out[key] = v if (ok and v is not None and v > 0) else None
        results.append(out)
        wall = None
        if ("BEGIN", i) in stamps and ("END", i) in stamps:
            wall = stamps[("END", i)] - stamps[("BEGIN", i)]
        report.append(dict(point=points[i], result=out, failure=why,
                           checks={k: vals.get(k) for k in ("q_before_rise", "q_before_fall", "q_end", "tend")},
                           wall_s=wall))
    (run_dir / "results.json").write_text(json.dumps(dict(
        points=report, wall_s=time.monotonic() - t0,
        load_s=stamps.get(("BEGIN", 0))), indent=1))
    return results


# ----------------------------------------------------------------------------- ngspice pipe

class _Pipe:
    """One interactive ngspice (pipe mode) holding the loaded deck.

    Commands are sent, then an echo marker; the answer is everything up to the
    marker.  No time limits: if ngspice dies, its output ends and that is an error."""

    def __init__(self, run_dir: Path, deck: str):
        self.run_dir = run_dir
        self.log = open(run_dir / "ngspice.log", "w")
        self.cmds = open(run_dir / "commands.sp", "w")
        self.n = 0
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=run_dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1, errors="replace")

    def send(self, commands: str) -> str:
        self.n += 1
        marker = f"@@READY {self.n}"
        self.cmds.write(commands.rstrip() + "\n")
        self.cmds.flush()
        try:
            self.proc.stdin.write(commands.rstrip() + f"\necho {marker}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as e:
            raise DirectError(f"ngspice ended; see {self.run_dir / 'ngspice.log'}") from e
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return "".join(out)
            out.append(line)
        self.log.flush()
        raise DirectError(f"ngspice ended (rc {self.proc.wait()}); see {self.run_dir / 'ngspice.log'}")

    def close(self):
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
        except BrokenPipeError:
            pass
        self.proc.wait()
        self.log.close()
        self.cmds.close()


# ----------------------------------------------------------------------------- setup / hold

def off_rail(v: float, rail_v: float, vdd: float) -> float:
    """How far ``v`` sits from the rail ``rail_v`` (0 or vdd) towards the other rail; a value
    beyond the rail (a coupled dip or overshoot) is at it (docs/criteria.md (a), (b))."""
    return v - rail_v if rail_v < vdd / 2 else rail_v - v


class _ConstraintCase:
    """Stimulus and pass/fail judgement of one (point, kind, direction), on the clock schedule
    the record under test states (read back from the Liberty file), built here with this
    module's own ramps and times.

    Offsets: setup = CLK50 - D50 (D before the edge), hold = D50 - CLK50 (D after
    the edge).  Large offsets are safe, so the constraint is the smallest passing
    offset, scanning down from the safe side."""

    def __init__(self, pipe: _Pipe, counter: list[int], record, clk_slew: float, d_slew: float,
                 kind: str, direction: str, log: list, tmax_scale: float = 1.0, inverting: bool = False):
        vdd = record.vdd
        self.pipe, self.counter, self.vdd, self.kind, self.direction, self.log = \
            pipe, counter, vdd, kind, direction, log
        self.degrade = 1.0 + record.pushout
        self.rail = record.rail_fraction * vdd
        self.ramp, self.d_ramp = clk_slew / 0.6, d_slew / 0.6
        window = record.window
        # the stated schedule: half period H = window + CLK ramp + 2 D ramps; precondition edge
        # at H/4 + both ramps, CLK low from te1 + H, measured edge 2H after te1, run ends H later
        self.half = window + self.ramp + 2 * self.d_ramp
        self.te1 = self.half / 4 + self.ramp + self.d_ramp
        self.t_low = self.te1 + self.half
        self.te2 = self.te1 + 2 * self.half
        self.tstop = self.te2 + self.half
        # relaxed reference (stated): setup D a half period before the edge, hold D H/2 after
        # it; the wrong side H/2 across the edge
        self.safe = self.half if kind == SETUP else self.half / 2
        self.wrong = -self.half / 2
        # own numerics: the safe trial's step (re-tied to the pushout after it, see search).
        # window/1531, not a round number: a step of window/1500 at 1.80 V landed ~1e-24 s
        # short of a CLK corner ('Timestep too small' at CLK 1.0 ns, D 0.75 ns); retries also
        # shorten the step by 3 % each
        self.tmax_scale = tmax_scale
        self.tmax = max(TMAX_MIN_S / 20, window / 1531) * tmax_scale
        self.clk_pwl = _ramps(0.0, [(self.te1, self.ramp, vdd), (self.t_low, self.ramp, 0.0),
                                    (self.te2, self.ramp, vdd)], self.tstop + 1e-9)
        # captured value: setup rise/fall -> the new D 1/0; hold rise (D rising after the
        # edge, captures 0) -> 0; hold fall -> 1.  Q starts at the opposite value.
        rising_d = direction == RISE
        self.captured = vdd if (rising_d == (kind == SETUP)) else 0.0
        self.before = vdd - self.captured
        # Q's old and new values: D's, or their complements where the wrapper's side levels
        # load D inverted (``inverting``: a scan flop's SCE with D=1, SCD=0)
        self.q_new = vdd - self.captured if inverting else self.captured
        self.q_old = vdd - self.q_new
        self.relaxed = None

    def d_pwl(self, offset: float, shift: float = 0.0) -> str:
        """D's waveform; ``shift`` moves every D corner (retries after 'Timestep too small')."""
        end = self.tstop + 1e-9
        if self.kind == SETUP:
            # D holds its old value from the DC point, moves to the new one `offset` before the edge
            return _ramps(self.before, [(self.te2 - offset + shift, self.d_ramp, self.captured)], end)
        # hold: D takes the value to capture at the falling edge before the measured edge,
        # and leaves it `offset` after the measured edge
        return _ramps(self.before, [(self.t_low + shift, self.d_ramp, self.captured),
                                    (self.te2 + offset + shift, self.d_ramp, self.before)], end)

    def trial(self, offset: float) -> dict:
        # 'Timestep too small': retried with D's corners moved by a fraction of a ps (by count)
        for attempt in range(TIMESTEP_RETRIES + 1):
            shift = attempt * RETRY_SHIFT_S
            tmax = self.tmax * (1 - RETRY_TMAX_CUT * attempt)
            i = self.counter[0]
            self.counter[0] += 1
            cmds = render("direct_constraint_trial.sp", index=i, clk_pwl=self.clk_pwl,
                          d_pwl=self.d_pwl(offset, shift),
                          tstep=tmax / 10, tstop=self.tstop, t_end=self.tstop - 1e-12, tmax=tmax,
                          t_before=self.te2 - self.ramp / 2 - 1e-12, v50=0.5 * self.vdd,
                          q_edge="RISE" if self.q_new > 0 else "FALL")
            t0 = time.monotonic()
            text = self.pipe.send(cmds)
            wall = time.monotonic() - t0
            sec = _sections(text).get(i)
            vals = _values(sec) if sec is not None else {}
            failure = "no output" if sec is None else _run_failure(sec, vals, self.tstop)
            rec = dict(trial=i, kind=self.kind, direction=self.direction, offset=offset, shift=shift,
                       clk_to_q=vals.get("clk_to_q"), q_before=vals.get("q_before"),
                       q_end=vals.get("q_end"), failure=failure, wall_s=wall)
            if failure is None:
                break
            rec["pass"] = None
            self.log.append(rec)
        if failure is not None:
            raise _TrialFailed(f"{self.kind}/{self.direction} at offset {offset:g} s: {failure} "
                               f"(after {TIMESTEP_RETRIES} shifted retries)")
        q0, q1, d = rec["q_before"], rec["q_end"], rec["clk_to_q"]

        ok = (q0 is not None and off_rail(q0, self.q_old, self.vdd) <= self.rail
              and q1 is not None and off_rail(q1, self.q_new, self.vdd) <= self.rail
              and d is not None and d > 0
              and (self.relaxed is None or d <= self.degrade * self.relaxed))
        rec["pass"] = ok
        self.log.append(rec)
        return rec

    def reference(self) -> None:
        """The safe-side run, at the pushout step; sets ``relaxed`` or raises 'does not latch'."""
        safe = self.trial(self.safe)
        if not safe["pass"]:
            raise DirectError(f"does not latch: {self.kind}/{self.direction} fails with D {self.safe:g} s "
                              f"on the safe side (q_before={safe['q_before']}, q_end={safe['q_end']}, "
                              f"clk_to_q={safe['clk_to_q']})")
        # own numerics: the step resolves the pushout (degrade - 1) x relaxed clk-to-q in
        # PUSHOUT_STEPS steps; the safe trial is run again at that step if it moved by > 25 %
        need = max(TMAX_MIN_S / 200, (self.degrade - 1) * safe["clk_to_q"] / PUSHOUT_STEPS) * self.tmax_scale
        if abs(need - self.tmax) > 0.25 * need:
            self.tmax = need
            safe = self.trial(self.safe)
            if not safe["pass"]:
                raise DirectError(f"does not latch: {self.kind}/{self.direction} fails with D {self.safe:g} s "
                                  f"on the safe side at tmax {self.tmax:g} s")
        self.relaxed = safe["clk_to_q"]

    def search(self, resolution: float) -> float:
        self.reference()
        wrong = self.trial(self.wrong)
        if wrong["pass"]:
            raise DirectError(f"does not latch: {self.kind}/{self.direction} still 'captures' with D "
                              f"{-self.wrong:g} s on the wrong side of the edge")
        # coarse scan from the safe side down, stop at the first failure.  The grid is
        # geometric (S/2, S/4, .. S/2^K, 0, -W/2^K, .. -W/2): coarse far from the edge,
        # dense near it, where constraints live.
        tail = [self.safe / 2 ** k for k in range(1, COARSE_LEVELS + 1)]
        grid = tail + [0.0] + [self.wrong / 2 ** k for k in range(COARSE_LEVELS, 0, -1)]
        good, bad = self.safe, self.wrong
        for off in grid:
            if self.trial(off)["pass"]:
                good = off
            else:
                bad = off
                break
        # fine: halve the bracket [bad, good] a fixed number of times
        n_fine = max(0, math.ceil(math.log2((good - bad) / resolution)))
        for _ in range(n_fine):
            mid = 0.5 * (good + bad)
            if self.trial(mid)["pass"]:
                good = mid
            else:
                bad = mid
        return good


class _TrialFailed(Exception):
    pass


def direct_constraints(netlist: Path, subckt: str, ports: list[str], record,
                       points: list[tuple[float, float]], run_dir: Path,
                       models: Path | None = None, *, tmax_scale: float = 1.0, n_jobs: int = 1,
                       cases=None, inverting: bool = False) -> list[dict]:
    """Setup and hold (s) per (clk_slew_s, d_slew_s): keys (SETUP|HOLD, RISE|FALL) (``cases``: only
    those (kind, direction) pairs; default all four), under the
    stated conditions ``record`` (cellar_watch.conditions.Conditions, read back from the Liberty
    under test): supply, temperature, Q load, window, pushout, rail fraction, resolution.

    The points are shared among ``n_jobs`` ngspice processes (pipe mode, one model load each);
    each keeps its own run folder.  Before searching, each case checks that the flop captures
    with D far on the safe side and fails with D far on the wrong side, else
    DirectError('does not latch ...').  A case whose search met a failed simulation is None.
    ``tmax_scale`` only serves the time-step check.  ``inverting``: the netlist's Q is the
    complement of what its D loads (a wrapper whose side levels pass D inverted)."""
    vdd, temp_c = record.vdd, record.temp_c
    models = _check_inputs(netlist, subckt, models, vdd)
    run_dir = _prepare(run_dir)
    points = [(float(a), float(b)) for a, b in points]
    for a, b in points:
        if not (a > 0 and b > 0):
            raise DirectError(f"bad point (clk_slew={a}, d_slew={b})")
    if not points:
        return []
    every = [(k, d) for k in (SETUP, HOLD) for d in (RISE, FALL)]
    cases = every if cases is None else [tuple(c) for c in cases]
    bad = [c for c in cases if c not in every]
    if bad or not cases:
        raise DirectError(f"cases {bad or cases} are not (SETUP|HOLD, RISE|FALL) pairs")
    n = max(1, min(int(n_jobs), len(points)))
    chunks = [list(range(k, len(points), n)) for k in range(n)]

    def one(k: int) -> dict[int, dict]:
        sub = _prepare(run_dir / f"part{k}") if n > 1 else run_dir
        got = _constraints_in_one_process(netlist, subckt, ports, record, models,
                                          [points[i] for i in chunks[k]], sub, tmax_scale, cases, inverting)
        return dict(zip(chunks[k], got))

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=n) as pool:
        parts = list(pool.map(one, range(n)))
    merged = {i: r for part in parts for i, r in part.items()}
    return [merged[i] for i in range(len(points))]


def direct_setup_pushout(netlist: Path, subckt: str, ports: list[str], record, direction: str,
                         points: list[tuple[float, float, float]], run_dir: Path,
                         models: Path | None = None) -> list[dict]:
    """The pushout a given setup value leaves: per (clk_slew_s, d_slew_s, x_s), D moved x before
    the edge as the search's trials place it: {'pushout': clk-to-q / the relaxed run's - 1,
    'captured': Q at the new value at the end}.  It tells at which pushout another library's
    setup (the kit's) sits under these stated conditions."""
    models = _check_inputs(netlist, subckt, models, record.vdd)
    if direction not in (RISE, FALL):
        raise DirectError(f"direction {direction!r} is not {RISE} or {FALL}")
    run_dir = _prepare(run_dir)
    _write_constraint_deck(netlist, subckt, ports, record, models, run_dir,
                           dict(kind="setup pushout at given values", direction=direction, points=points))
    log, out = [], []
    pipe = _Pipe(run_dir, "deck.sp")
    try:
        errors = _load_errors(pipe.send("echo loaded"))
        if errors:
            raise DirectError(f"ngspice could not load the deck: {'; '.join(errors[:5])}")
        counter = [0]
        for clk_slew, d_slew, x in points:
            case = _ConstraintCase(pipe, counter, record, float(clk_slew), float(d_slew), SETUP, direction, log)
            try:
                case.reference()
                at = case.trial(float(x))
            except _TrialFailed as e:
                out.append(dict(point=[clk_slew, d_slew], x=x, pushout=None, captured=False, reason=str(e)))
                continue
            q1, d = at["q_end"], at["clk_to_q"]
            captured = q1 is not None and off_rail(q1, case.q_new, case.vdd) <= case.rail
            out.append(dict(point=[clk_slew, d_slew], x=x, relaxed_delay=case.relaxed, delay=d, captured=captured,
                            reason="" if captured else "Q does not reach the new value",
                            pushout=(d / case.relaxed - 1) if captured and d else None))
    finally:
        pipe.close()
        (run_dir / "trials.json").write_text(json.dumps(log, indent=1))
        (run_dir / "results.json").write_text(json.dumps(out, indent=1))
    return out


def _write_constraint_deck(netlist, subckt, ports, record, models, run_dir: Path, params: dict) -> None:
    deck = render("direct_constraint.sp", subckt=subckt, vdd=record.vdd, temp_c=record.temp_c, load=record.load("Q"),
                  models=models, netlist=Path(netlist).resolve(), dut_nodes=_dut_nodes(ports))
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / "params.json").write_text(json.dumps(dict(
        netlist=str(netlist), subckt=subckt, ports=list(ports), record=record.as_dict(), models=str(models),
        **params), indent=1))


def _constraints_in_one_process(netlist, subckt, ports, record, models, points, run_dir: Path,
                                tmax_scale: float, cases, inverting: bool = False) -> list[dict]:
    resolution_s = record.bisection_tolerance
    _write_constraint_deck(netlist, subckt, ports, record, models, run_dir, dict(
        kind="constraints", points=points, tmax_scale=tmax_scale, coarse_levels=COARSE_LEVELS,
        cases=[list(c) for c in cases], inverting=inverting))

    log: list[dict] = []
    summary = []
    t_start = time.monotonic()
    load_s = None
    pipe = _Pipe(run_dir, "deck.sp")
    try:
        head = pipe.send("echo loaded")
        errors = _load_errors(head)
        if errors:
            raise DirectError(f"ngspice could not load the deck: {'; '.join(errors[:5])}")
        load_s = time.monotonic() - t_start
        counter = [0]
        results = []
        for clk_slew, d_slew in points:
            t0 = time.monotonic()
            res = {}
            for kind, direction in cases:
                case = _ConstraintCase(pipe, counter, record, clk_slew, d_slew, kind, direction, log,
                                       tmax_scale, inverting)
                try:
                    res[(kind, direction)] = case.search(resolution_s)
                except _TrialFailed as e:
                    if case.relaxed is None:
                        raise DirectError(f"does not latch: simulation failed: {e}") from None
                    res[(kind, direction)] = None
            results.append(res)
            summary.append(dict(point=[clk_slew, d_slew], wall_s=time.monotonic() - t0,
                                result={f"{k}/{d}": v for (k, d), v in res.items()}))
    finally:
        pipe.close()
        (run_dir / "trials.json").write_text(json.dumps(log, indent=1))
        (run_dir / "results.json").write_text(json.dumps(dict(
            points=summary, wall_s=time.monotonic() - t_start, load_s=load_s), indent=1))
    return results
