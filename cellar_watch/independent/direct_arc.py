"""Independent ("direct") checks of the CLK->Q arc kind and of the input pin capacitance.

Like direct.py, this module shares no code path with the characterisation (worker,
stimulus, characterise, bisect): its own decks (templates/direct_arc.sp,
templates/direct_pin_charge.sp), its own stimulus and its own measurements, written from
the conventions alone:

* slew S (20-80 %, derate 1.0) -> a linear 0-100 % ramp lasting S/0.6; an event's time is
  its 50 % crossing;
* timing_type / timing_sense of the CLK->Q arc: observed, not assumed.  CLK cycles with D
  changed while CLK is high, so that at every clock edge after the first D differs from Q;
  Q is read just before and at the end of a window after every edge (settled = within
  10 % of a rail).  A cell whose Q moves after rising edges only is "rising_edge", after
  falling edges only "falling_edge"; the sense follows from the directions of the clock
  edges and of the Q edges they caused (same -> positive_unate, opposite ->
  negative_unate, both -> non_unate);
* rise_capacitance / fall_capacitance of an input: the charge its source delivers over its
  own ramp (0 to 100 %), divided by the supply, the other input held low, Q loaded; for
  the fall value the pin has first risen and settled.  The charge is the integral of the
  current through a 0 V source (an ammeter) between the driver and the pin, taken exactly
  from the ramp's first corner to its last.

Each call runs one ngspice process (batch deck with a .control section) in its own run
folder, which keeps the deck, the parameters, ngspice's output and the results.
A measurement that fails is None, never a number.
"""
from __future__ import annotations

import json
import math
import subprocess
import time
from pathlib import Path

from cellar_watch.independent.direct import (DirectError, _check_inputs, _dut_nodes, _prepare, _ramps, _run_failure,
                     _sections, _slow_factor, _values, render)

RISING, FALLING = "rising_edge", "falling_edge"
POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"
UNSETTLED = "unsettled"
#: Q counts as settled within this fraction of vdd of a rail
SETTLED_FRACTION = 0.10

# ----------------------------------------------------------------------------- common


def _positive(name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise DirectError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(v) and v > 0):
        raise DirectError(f"{name} must be positive and finite, got {value!r}")
    return v


def _non_negative(name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise DirectError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(v) and v >= 0):
        raise DirectError(f"{name} must be non-negative and finite, got {value!r}")
    return v


def _run_batch(run_dir: Path) -> tuple[str, int, float]:
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    wall = time.monotonic() - t0
    (run_dir / "ngspice.log").write_text(proc.stdout)
    return proc.stdout, proc.returncode, wall


def _pin_nodes(ports: list[str], driven: str, suffix: str) -> str:
    """Nodes of one DUT instance: ``driven`` on node <pin>_<suffix>, the other input at 0,
    Q on q_<suffix>, supplies on vdd / 0.  Ports are mapped by name."""
    supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    nodes = []
    _dut_nodes(ports)          # the same port checks as every direct deck
    for port in ports:
        key = port.upper()
        if key in supplies:
            nodes.append(supplies[key])
        elif key == driven:
            nodes.append(f"{key.lower()}_{suffix}")
        elif key == "Q":
            nodes.append(f"q_{suffix}")
        else:
            nodes.append("0")
    return " ".join(nodes)


# ----------------------------------------------------------------------------- arc kind


def arc_from_events(events) -> dict:
    """timing_type and timing_sense from observed (clk_edge, q_change) pairs.

    clk_edge: "rise" | "fall" (a clock edge), or "level" (Q watched while the clock held
    still); q_change: "rise" | "fall" | None (Q did not move) | "unsettled" (Q was not
    within 10 % of a rail before or after).  Any unsettled observation, a Q change while
    the clock held still, or no Q change at all gives None for both; Q changing after
    rising and after falling edges gives timing_type None (and the sense of all moves)."""
    events = [tuple(e) for e in events]
    moved: list[tuple[str, str]] = []
    for e in events:
        if len(e) != 2:
            raise DirectError(f"event must be (clk_edge, q_change), got {e!r}")
        edge, change = e
        if edge not in ("rise", "fall", "level"):
            raise DirectError(f"unknown clock edge {edge!r} in {e!r}")
        if change not in ("rise", "fall", None, UNSETTLED):
            raise DirectError(f"unknown Q change {change!r} in {e!r}")
        if change == UNSETTLED:
            return dict(timing_type=None, timing_sense=None)
        if change is not None:
            moved.append((edge, change))
    if not moved or any(edge == "level" for edge, _ in moved):
        return dict(timing_type=None, timing_sense=None)
    edges = {edge for edge, _ in moved}
    timing_type = RISING if edges == {"rise"} else FALLING if edges == {"fall"} else None
    same = {edge == change for edge, change in moved}
    timing_sense = POSITIVE if same == {True} else NEGATIVE if same == {False} else NON_UNATE
    return dict(timing_type=timing_type, timing_sense=timing_sense)


def events_from_readings(edges, vals: dict, vdd: float) -> tuple[list, list]:
    """(events, rows) from Q's readings around each clock edge (q_pre<k>, q_post<k>, q_final).

    The first edge is the precondition (R1, D = 0: it loads the state the run starts from): it is
    no observation, since Q before it is the DC operating point, which a bistable may leave
    between the rails (measured: dfrtp_4 at 0.90 V, Q at 0.30 V before R1); Q after it must sit at
    a rail, else the run is unsettled.  Every later edge is observed: its change from before to
    after, and any change while the clock held still."""
    events, rows = [], []
    prev_post = None
    for k, (kind, te) in enumerate(edges):
        pre_v, post_v = vals.get(f"q_pre{k}"), vals.get(f"q_post{k}")
        pre, post = _level(pre_v, vdd), _level(post_v, vdd)
        if k == 0:
            if post is None:
                events.append((kind, UNSETTLED))
            rows.append(dict(edge=kind, t50=te, d_at_edge=vals.get(f"d_at{k}"), q_before=pre_v, q_after=post_v,
                             q_change="precondition" if post is not None else UNSETTLED, clk_to_q=None))
            prev_post = post
            continue
        # Q while the clock held still: end of the last window -> just before this edge
        level = _change(prev_post, pre)
        if level is not None:
            events.append(("level", level))
            rows.append(dict(edge="level", before_edge=k, q_change=level))
        change = _change(pre, post)
        events.append((kind, change))
        rows.append(dict(edge=kind, t50=te, d_at_edge=vals.get(f"d_at{k}"), q_before=pre_v,
                         q_after=post_v, q_change=change,
                         clk_to_q=vals.get(f"delay{k}") if change in ("rise", "fall") else None))
        prev_post = post
    final = _change(prev_post, _level(vals.get("q_final"), vdd))
    if final is not None:
        events.append(("level", final))
        rows.append(dict(edge="level", before_edge=len(edges), q_change=final))
    return events, rows


def _arc_schedule(vdd: float, clk_slew: float, d_slew: float, load_f: float) -> dict:
    """CLK and D waveforms and the instants at which Q is read.

    CLK: rising edges R1 (precondition, D = 0) R2 R3, falling edges F1 F2 F3.  D moves only
    while CLK is high, a settling window after the rising edge and a settling window before
    the falling edge: D -> 1 after R1, -> 0 after R2, -> 1 after R3, so D differs from the
    expected Q of a rising-edge flop at F1, R2, F2, R3, F3 (and from the expected Q of a
    falling-edge flop at every edge after F1)."""
    c_ramp, d_ramp = clk_slew / 0.6, d_slew / 0.6
    # a window in which Q must settle after an edge (checked: Q within 10 % of a rail)
    window = _slow_factor(vdd) * (1.0e-9 + 4e4 * load_f) + 2 * c_ramp
    high = 2 * window + 2 * d_ramp + c_ramp      # rising 50 % -> falling 50 %
    low = window + c_ramp                        # falling 50 % -> rising 50 %
    t = 0.2e-9 + c_ramp / 2
    clk_events, edges, d_events = [], [], []
    for cycle in range(3):
        clk_events.append((t, c_ramp, vdd))
        edges.append(("rise", t))
        d_events.append((t + window + d_ramp, d_ramp, 0.0 if cycle == 1 else vdd))
        t += high
        clk_events.append((t, c_ramp, 0.0))
        edges.append(("fall", t))
        t += low
    tstop = t
    probes = []           # (name, time): Q read there
    for k, (kind, te) in enumerate(edges):
        probes.append((f"q_pre{k}", te - c_ramp / 2 - 1e-12))
        probes.append((f"q_post{k}", te + window))
    probes.append(("q_final", tstop - 1e-12))
    return dict(clk_pwl=_ramps(0.0, clk_events, tstop + 1e-9),
                d_pwl=_ramps(0.0, d_events, tstop + 1e-9),
                edges=edges, probes=probes, window=window, tstop=tstop,
                tmax=max(2e-12, min(window / 400, c_ramp / 20)),
                d_times=[e[0] for e in d_events])


def _level(v, vdd: float):
    if v is None:
        return None
    if abs(v) <= SETTLED_FRACTION * vdd:
        return 0
    if abs(v - vdd) <= SETTLED_FRACTION * vdd:
        return 1
    return None


def _change(before, after) -> str | None:
    if before is None or after is None:
        return UNSETTLED
    if before == after:
        return None
    return "rise" if after > before else "fall"


def direct_arc_kind(netlist: Path, subckt: str, ports: list[str], vdd: float, temp_c: float,
                    run_dir: Path, models: Path | None = None, *, clk_slew: float, d_slew: float,
                    load_f: float) -> dict:
    """{"timing_type", "timing_sense", "events"} of the CLK->Q arc, observed in one ngspice
    run (see arc_from_events).  events: (clk_edge, q_change) per clock edge, and a
    ("level", q_change) entry wherever Q moved while the clock held still.  The run folder
    keeps deck.sp, params.json, ngspice.log and results.json (every Q reading)."""
    models = _check_inputs(netlist, subckt, models, vdd)
    clk_slew = _positive("clk_slew", clk_slew)
    d_slew = _positive("d_slew", d_slew)
    load_f = _non_negative("load_f", load_f)
    temp_c = float(temp_c)
    run_dir = _prepare(run_dir)
    sch = _arc_schedule(vdd, clk_slew, d_slew, load_f)
    v50 = 0.5 * vdd
    meas = [f"meas tran {name} FIND v(q) AT={t:.12g}" for name, t in sch["probes"]]
    # D at each clock edge's 50 % crossing (the report shows that D differed from Q there)
    meas += [f"meas tran d_at{k} FIND v(d) AT={te:.12g}" for k, (_, te) in enumerate(sch["edges"])]
    # clk-to-q (50 % -> 50 %) of every edge that moved Q: for the report only
    for k, (kind, te) in enumerate(sch["edges"]):
        td = te - sch["window"] / 4  # after the previous edge's window, before this edge's ramp
        nth = sum(1 for kk, _ in sch["edges"][:k + 1] if kk == kind)
        meas.append(f"meas tran delay{k} TRIG v(clk) VAL={v50:.12g} {kind.upper()}={nth} "
                    f"TARG v(q) VAL={v50:.12g} CROSS=1 TD={max(0.0, td):.12g}")
    deck = render("direct_arc.sp", subckt=subckt, vdd=vdd, temp_c=temp_c, models=models,
                  netlist=Path(netlist).resolve(), dut_nodes=_dut_nodes(ports), load=load_f,
                  clk_pwl=sch["clk_pwl"], d_pwl=sch["d_pwl"], tstep=sch["tmax"] / 10,
                  tstop=sch["tstop"], tmax=sch["tmax"], measurements="\n".join(meas))
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / "params.json").write_text(json.dumps(dict(
        kind="arc_kind", netlist=str(netlist), subckt=subckt, ports=list(ports), vdd=vdd,
        temp_c=temp_c, models=str(models), clk_slew=clk_slew, d_slew=d_slew, load_f=load_f,
        settled_fraction=SETTLED_FRACTION,
        schedule={k: v for k, v in sch.items() if not k.endswith("pwl")}), indent=1))
    text, rc, wall = _run_batch(run_dir)
    sec = _sections(text).get(0)
    if sec is None:
        raise DirectError(f"ngspice (rc {rc}) gave no result; see {run_dir / 'ngspice.log'}")
    vals = _values(sec)
    failure = _run_failure(sec, vals, sch["tstop"])
    if failure is None:
        events, rows = events_from_readings(sch["edges"], vals, vdd)
        arc = arc_from_events(events)
    else:
        events, rows = [], []
        arc = dict(timing_type=None, timing_sense=None)
    result = dict(timing_type=arc["timing_type"], timing_sense=arc["timing_sense"], events=events)
    (run_dir / "results.json").write_text(json.dumps(dict(
        result=result, failure=failure, observations=rows, q_final=vals.get("q_final"),
        tend=vals.get("tend"), wall_s=wall), indent=1))
    return result


# ----------------------------------------------------------------------------- pin charge

#: each input ramp is written as this many collinear PWL segments (every corner a time
#: point; ngspice takes ~4 steps per segment); tmax elsewhere is 20 segments
STEPS_PER_RAMP = 400
#: settled: the last quarter of a settling phase carries less than this fraction of the ramp's charge
QUIET_FRACTION = 1e-3


def _fine_pwl(ramps: list[tuple[float, float, float, float]], n: int, t_end: float) -> str:
    """PWL text from 0 V: each (t_start, duration, v_from, v_to) a linear ramp written as n
    collinear segments; the level is held between ramps and to t_end."""
    pts = [(0.0, 0.0)]
    for t0, dur, v0, v1 in ramps:
        if not t0 > pts[-1][0]:
            raise DirectError(f"ramps overlap or start at 0: {ramps}")
        pts += [(t0 + dur * k / n, v0 + (v1 - v0) * k / n) for k in range(n + 1)]
    pts.append((max(t_end, pts[-1][0] + 1e-9), pts[-1][1]))
    return " ".join(f"{t:.15g} {v:.15g}" for t, v in pts)


def direct_pin_charge(netlist: Path, subckt: str, ports: list[str], vdd: float, temp_c: float,
                      run_dir: Path, models: Path | None = None, *, slew: float, load_f: float,
                      steps_per_ramp: int = STEPS_PER_RAMP) -> dict:
    """{(pin, "rise_capacitance"|"fall_capacitance"): F} for CLK and D.

    Each pin (in its own DUT instance, the other input at 0, Q loaded with ``load_f``) is
    driven by a linear 0-100 % ramp of slew ``slew`` (20-80 %, so the ramp lasts slew/0.6)
    through a 0 V ammeter; the charge through the ammeter from the ramp's start to its end,
    divided by vdd, is the capacitance.  The fall ramp starts after the pin has risen and
    the cell settled (checked: over the last quarter of each settling phase less than
    0.1 % of the ramp's charge still flows).  Each ramp is written as ``steps_per_ramp``
    collinear PWL segments, so ngspice resolves it with at least that many time points
    (the count is in results.json); ``steps_per_ramp`` (>= 200) serves the time-step check.
    A value whose run failed or did not settle is None."""
    models = _check_inputs(netlist, subckt, models, vdd)
    slew = _positive("slew", slew)
    load_f = _non_negative("load_f", load_f)
    if isinstance(steps_per_ramp, bool) or not isinstance(steps_per_ramp, int) or steps_per_ramp < 200:
        raise DirectError(f"steps_per_ramp must be an integer >= 200, got {steps_per_ramp!r}")
    temp_c = float(temp_c)
    run_dir = _prepare(run_dir)
    ramp = slew / 0.6
    settle = _slow_factor(vdd) * 1.5e-9 + 10 * ramp
    t_rise0 = 0.2e-9
    t_rise1 = t_rise0 + ramp
    t_fall0 = t_rise1 + settle
    t_fall1 = t_fall0 + ramp
    t_end = t_fall1 + settle
    tstop = t_end + 1e-12
    # Each ramp is written as steps_per_ramp collinear PWL segments: every corner is a
    # breakpoint, so ngspice puts at least steps_per_ramp + 1 time points on the ramp
    # (in practice ~4 per segment) while tmax, 20 segments, keeps the settling phases cheap.
    seg = ramp / steps_per_ramp
    tmax = 20 * seg
    pwl = _fine_pwl([(t_rise0, ramp, 0.0, vdd), (t_fall0, ramp, vdd, 0.0)], steps_per_ramp,
                    tstop + 1e-9)
    deck = render("direct_pin_charge.sp", subckt=subckt, vdd=vdd, temp_c=temp_c, models=models,
                  netlist=Path(netlist).resolve(), load=load_f, clk_pwl=pwl, d_pwl=pwl,
                  dut_a=_pin_nodes(ports, "CLK", "a"), dut_b=_pin_nodes(ports, "D", "b"),
                  reltol=1e-5, chgtol=1e-18,
                  tstep=seg, tstop=tstop, tmax=tmax, t_rise0=t_rise0, t_rise1=t_rise1,
                  t_fall0=t_fall0, t_fall1=t_fall1, t_end=t_end,
                  t_quiet_rise=t_fall0 - settle / 4, t_quiet_fall=t_end - settle / 4)
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / "params.json").write_text(json.dumps(dict(
        kind="pin_charge", netlist=str(netlist), subckt=subckt, ports=list(ports), vdd=vdd,
        temp_c=temp_c, models=str(models), slew=slew, load_f=load_f, ramp=ramp,
        steps_per_ramp=steps_per_ramp, tmax=tmax, t_rise=[t_rise0, t_rise1],
        t_fall=[t_fall0, t_fall1], t_end=t_end), indent=1))
    text, rc, wall = _run_batch(run_dir)
    sec = _sections(text).get(0)
    if sec is None:
        raise DirectError(f"ngspice (rc {rc}) gave no pin charge; see {run_dir / 'ngspice.log'}")
    vals = _values(sec)
    failure = _run_failure(sec, vals, tstop)
    out, detail = {}, {}
    for pin in ("CLK", "D"):
        p = pin.lower()
        q_rise, q_fall = vals.get(f"q_{p}_rise"), vals.get(f"q_{p}_fall")
        # settled: over the last quarter of the settling phase after a ramp, less than
        # 0.1 % of that ramp's charge still flows through the pin
        settled = {}
        for phase, q in (("rise", q_rise), ("fall", q_fall)):
            quiet = vals.get(f"q_{p}_{phase}_quiet")
            settled[phase] = (q is not None and quiet is not None and abs(quiet) <= QUIET_FRACTION * abs(q))
        for phase, q, sign in (("rise", q_rise, 1.0), ("fall", q_fall, -1.0)):
            ok = failure is None and q is not None and settled[phase] and (phase == "rise" or settled["rise"])
            c = sign * q / vdd if ok else None
            out[(pin, f"{phase}_capacitance")] = c if c is not None and c > 0 else None
            i0, i1 = vals.get(f"qi_{p}_{phase[0]}0"), vals.get(f"qi_{p}_{phase[0]}1")
            detail[f"{pin} {phase}"] = dict(
                capacitance=out[(pin, f"{phase}_capacitance")], charge=q,
                charge_integrator=None if i0 is None or i1 is None else (i1 - i0) * 1e-15,
                tail_charge=vals.get(f"q_{p}_{phase}_tail"),
                quiet_charge=vals.get(f"q_{p}_{phase}_quiet"), settled=settled[phase])
    (run_dir / "results.json").write_text(json.dumps(dict(
        result={f"{k[0]} {k[1]}": v for k, v in out.items()}, detail=detail, failure=failure,
        points_in_ramp=dict(rise=vals.get("npts_rise"), fall=vals.get("npts_fall")),
        states={k: vals.get(k) for k in ("qa_start", "qa_before_fall", "qa_end",
                                         "qb_start", "qb_before_fall", "qb_end")},
        tend=vals.get("tend"), wall_s=wall), indent=1))
    return out
