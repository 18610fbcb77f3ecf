"""min_pulse_width: the narrowest pulse, 50 % crossing to 50 % crossing, after which the cell
still completes and keeps its action with the output delay within the pushout of the wide
pulse's (docs/criteria.md, "min_pulse_width"); bisection by count, at one related_pin_transition."""
from __future__ import annotations

from dataclasses import asdict

from cellar_watch.sim.bisect import ProbeResult, bisect
from cellar_watch.sim.worker import Bench, Wave
from cellar_watch.measure.common import (END_MARGIN_S, GUESS_SPREAD_REL, GUESS_SPREAD_TOLERANCES,
                                         POINTS_PER_TRANSITION, PUSHOUT_STEPS, edges, half_period, timeline, tmax_for)

#: the fail side of the bracket: a pulse this narrow must not act
NARROWEST_S = 1e-12


def item(b: Bench, item: dict, state: dict) -> dict:
    """Each case of the scenario (a clock pulse: both values it loads) is searched; the value is
    the larger width (the header's default_constraint_arc_mode "worst")."""
    sc = item["scenario"]
    found = [_search(b, item, dict(sc, **case), state, k) for k, case in enumerate(sc["cases"])]
    values = [f["value"] for f in found]
    worst = None if any(v is None for v in values) else max(values)
    finding = "; ".join(f"case {k}: {f['finding']}" for k, f in enumerate(found) if f.get("finding")) or None
    return dict(found[0], value=worst, finding=None if worst is not None else finding, cases=found,
                transients=sum(f["transients"] for f in found))


def _search(b: Bench, item: dict, sc: dict, state: dict, case: int) -> dict:
    state = state.setdefault(f"case{case}", {})
    slew = float(item["slew"])
    cond = b.job["conditions"]
    pushout, rail = float(cond["pushout"]), float(cond["rail_fraction"]) * b.vdd
    p, out, clk = sc["pin"], sc["output"], sc["clock"]
    o_slew = float(cond["clk2q_d_slew"])
    full, o_full = b.th.full_ramp(slew, "rise"), b.th.full_ramp(o_slew, "rise")
    window = float(cond["window"])
    h = half_period(window, full, o_full)
    tl = timeline(h, full, o_full)
    n0 = b.transients
    tmax = state.get("tmax", float(b.job["tmax"]))
    static = {q: Wave(b.level(v), []) for q, v in sc["static"].items()}
    high = sc["high"]
    if sc["kind"] == "clock":
        data = sc["data"]
        # the data pin holds the state E0 loads (IQ0) and moves to the other value H/2 later
        iq0 = int(sc["iq0"])
        static[data] = Wave(b.level(iq0), edges([(tl["E0"] + h / 2, "fall" if iq0 else "rise")], o_slew))
        act_rf = "rise"
    else:
        # asynchronous: asserted by the pulse's leading edge, the clock loads the other value at E0
        static[clk] = Wave(0.0, edges([(tl["E0"], "rise"), (tl["E0f"], "fall")], o_slew))
        act_rf = "rise" if high else "fall"
    o_from = int(sc["output_before"])
    o_rf = "fall" if o_from else "rise"

    def pulse(w: float) -> tuple[Wave, float]:
        """The pulse's waveform and its active edge's time."""
        lead, trail = ("rise", "fall") if high else ("fall", "rise")
        if sc["kind"] == "clock" and not high:      # low pulse: the rising edge ends it
            return Wave(0.0, edges([(tl["E0"], "rise"), (tl["E1"] - w, "fall"), (tl["E1"], "rise")], slew),
                        narrow=True), tl["E1"]
        if sc["kind"] == "clock":
            return Wave(0.0, edges([(tl["E0"], "rise"), (tl["E0f"], "fall"), (tl["E1"], "rise"),
                                    (tl["E1"] + w, "fall")], slew), narrow=True), tl["E1"]
        return Wave(0.0 if high else b.vdd, edges([(tl["E1"], lead), (tl["E1"] + w, trail)], slew),
                    narrow=True), tl["E1"]

    memo: dict = {}
    relaxed: dict = {}

    def probe(w: float) -> ProbeResult:
        key = (w, tmax)
        if key not in memo:
            wave, t_act = pulse(w)
            tstop = t_act + max(w, 0.0) + h
            m = b.delay_meas(p, act_rf, t_act - full, out, o_rf)
            meas = {"delay": m["delay"], "o_slew": m["slew"], "o_pre": b.find(out, t_act - full),
                    "o_end": b.find(out, tstop - END_MARGIN_S)}
            memo[key] = b.run(dict(static, **{p: wave}), tstop, tmax, meas, moving=p).values
        v = memo[key]
        d = v["delay"]
        if v["o_pre"] is None or abs(v["o_pre"] - b.level(o_from)) >= rail:
            return ProbeResult(False, w, d, v["o_end"], f"precondition: {out} not at its level before the pulse")
        if d is None or v["o_end"] is None or abs(v["o_end"] - b.level(1 - o_from)) >= rail:
            return ProbeResult(False, w, d, v["o_end"], f"{out} did not complete or keep the action")
        if "delay" in relaxed and d > (1 + pushout) * relaxed["delay"]:
            return ProbeResult(False, w, d, v["o_end"], f"pushout {d / relaxed['delay'] - 1:.1%}")
        return ProbeResult(True, w, d, v["o_end"], "")

    w_wide = h
    ref = probe(w_wide)
    trail = [ref]
    if ref.ok and ref.clk_to_q:
        # tie tmax to the wide pulse's run, as the constraints do
        slew_o = memo[(w_wide, tmax)]["o_slew"]
        need = pushout * ref.clk_to_q / PUSHOUT_STEPS
        if slew_o:
            need = min(need, tmax_for([slew_o], float("inf"),
                                      int(b.job.get("constraint_points_per_transition", POINTS_PER_TRANSITION))))
        if abs(need - tmax) > 0.25 * need:
            tmax = need
            ref = probe(w_wide)
            trail.append(ref)
    out_d = {"pin": p, "table": item["table"], "slew": slew, "settle": h, "tmax": tmax}
    if ref.ok and ref.clk_to_q is not None and ref.clk_to_q < window / 2:
        relaxed["delay"] = ref.clk_to_q
        tol = float(cond["bisection_tolerance"])
        guess = state.get("last")
        res = bisect(probe, w_wide, NARROWEST_S, tol, guess=guess,
                     spread=None if guess is None else max(GUESS_SPREAD_TOLERANCES * tol, GUESS_SPREAD_REL * abs(guess)))
        state["tmax"] = tmax
        if res.value is not None:
            state["last"] = res.value
        return dict(out_d, value=res.value, finding=res.finding, relaxed_delay=ref.clk_to_q,
                    transients=b.transients - n0, trail=[asdict(t) for t in trail + res.trail])
    why = ref.why if not ref.ok else f"wide-pulse delay {ref.clk_to_q:.4g} s is not under window/2"
    return dict(out_d, value=None, transients=b.transients - n0, trail=[asdict(t) for t in trail],
                finding=f"the wide pulse does not act within the stated window {window:.4g} s: {why}")
