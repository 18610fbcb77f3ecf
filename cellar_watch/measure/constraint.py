"""Constraints by bisection: setup/hold of data pins, recovery/removal of asynchronous pins
against the clock, non_seq_setup/non_seq_hold between asynchronous pins (docs/criteria.md,
"Constraints"), at one (related_pin_transition, constrained_pin_transition) point under the
stated conditions: the window is fixed, never grown, so the schedule is the one the Liberty
states."""
from __future__ import annotations

from dataclasses import asdict

from cellar_watch.sim.bisect import ProbeResult, bisect
from cellar_watch.sim.worker import Bench, Wave
from cellar_watch.measure.common import (END_MARGIN_S, GUESS_SPREAD_REL, GUESS_SPREAD_TOLERANCES,
                                         POINTS_PER_TRANSITION, PUSHOUT_STEPS, edges, half_period, timeline, tmax_for)


def item(b: Bench, item: dict, state: dict) -> dict:
    sc = item["scenario"]
    kind, rf = sc["timing_type"], sc["c_rf"]
    r_slew, c_slew = float(item["clk_slew"]), float(item["d_slew"])
    cond = b.job["conditions"]
    pushout, rail = float(cond["pushout"]), float(cond["rail_fraction"]) * b.vdd
    c, r, out = sc["constrained"], sc["related"], sc["output"]
    r_full, c_full = b.th.full_ramp(r_slew, "rise"), b.th.full_ramp(c_slew, rf)
    other = "fall" if rf == "rise" else "rise"
    outcome, moves = int(sc["outcome"]), bool(sc["moves"])
    n0 = b.transients
    window = float(cond["window"])
    tmax = state.get("tmax", float(b.job["tmax"]))
    trail_all = []
    h = half_period(window, r_full, c_full)
    tl = timeline(h, r_full, c_full)
    tstop = tl["E1"] + h
    # side pins that load the precondition state (an enable flop's D opposite to Q): at their
    # E0 level from the DC point, at the measured edge's level from E0f (at clk2q_d_slew)
    side_slew = float(cond["clk2q_d_slew"])
    e0 = sc.get("e0_static", {})
    waves = {p: Wave(b.level(e0.get(p, v)), edges([(tl["E0f"], "rise" if v else "fall")], side_slew) if p in e0 else [])
             for p, v in sc["static"].items()}
    if sc["related_is_clock"]:
        waves[r] = Wave(0.0, edges([(tl["E0"], "rise"), (tl["E0f"], "fall"), (tl["E1"], "rise")], r_slew))
    else:
        waves[r] = Wave(b.level(sc["related_initial"]), edges([(tl["E1"], "rise")], r_slew))
    # the output's move: towards the outcome where the relaxed run moves it at the related edge,
    # else away from it (the wrong side's move, which sets the step: see below)
    o_rf = ("rise" if outcome else "fall") if moves else ("fall" if outcome else "rise")
    m = b.delay_meas(r, "rise", tl["E1"] - r_full, out, o_rf)
    meas = {"delay": m["delay"], "o_slew": m["slew"], "o_pre": b.find(out, tl["E1"] - r_full),
            "o_end": b.find(out, tstop - END_MARGIN_S),
            "o_max": b.extreme(out, "max", tl["E1"] - r_full, tstop - END_MARGIN_S),
            "o_min": b.extreme(out, "min", tl["E1"] - r_full, tstop - END_MARGIN_S)}
    relaxed: dict = {}

    def c_wave(x: float) -> Wave:
        t = tl["E1"] + x if sc["hold_like"] else tl["E1"] - x
        ev = ([(tl["E0f"], other)] if sc["c_pre"] else []) + [(t, rf)]
        return Wave(b.level(sc["c_initial"]), edges(ev, c_slew))

    memo: dict = {}

    def towards_other(v: float, level: int) -> float:
        """How far ``v`` sits from ``level``'s rail towards the other rail (a value beyond the rail,
        a coupled dip or overshoot, is at it: docs/criteria.md (a), (b))."""
        return v if level == 0 else b.vdd - v

    def probe(x: float) -> ProbeResult:
        # the bracket's relaxed end is the reference run itself: its values are reused,
        # the verdict is made again against the reference
        key = (x, tmax)
        if key not in memo:
            memo[key] = b.run(dict(waves, **{c: c_wave(x)}), tstop, tmax, meas, moving=c).values
        v = memo[key]
        target = b.level(outcome)
        end_ok = v["o_end"] is not None and towards_other(v["o_end"], outcome) < rail
        d = v["delay"]
        if moves:
            if v["o_pre"] is None or towards_other(v["o_pre"], 1 - outcome) >= rail:
                return ProbeResult(False, x, d, v["o_end"], f"precondition: {out} not at the opposite rail before the edge")
            if d is None or not end_ok:
                return ProbeResult(False, x, d, v["o_end"], f"{out} did not reach the expected value")
            if "delay" in relaxed and d > (1 + pushout) * relaxed["delay"]:
                return ProbeResult(False, x, d, v["o_end"], f"pushout {d / relaxed['delay'] - 1:.1%}")
            return ProbeResult(True, x, d, v["o_end"], "")
        if sc.get("moves_at_c"):          # criterion (a) alone: the order shows in the final state
            return ProbeResult(end_ok, x, None, v["o_end"], "" if end_ok else f"{out} did not end at the outcome")
        worst = v["o_min"] if outcome else v["o_max"]
        if worst is None or abs(worst - target) >= rail or not end_ok:
            return ProbeResult(False, x, None, v["o_end"], f"{out} left its rail after the edge ({worst})")
        return ProbeResult(True, x, None, v["o_end"], "")

    # relaxed reference (stated): setup-like x = H, hold-like x = H/2; wrong side x = -H/2; a
    # setup whose constrained pin also moves at E0f (it loads the precondition state): H/2
    x_pass = h / 2 if sc["hold_like"] or sc["c_pre"] else h
    x_fail = -h / 2
    ref = probe(x_pass)
    trail_all.append(ref)
    # tie tmax to the relaxed run: the step resolves the output's transition and the pushout
    # itself (PUSHOUT_STEPS steps over pushout x relaxed delay).  Measured on dfxtp_1 at 0.90 V,
    # hold_rising fall_constraint at CLK 1.5 ns, D 0.5 ns: Q transition / 5 (148 ps) gave
    # -59 ps, 74 ps -69 ps, 37 ps -74 ps, 9 ps -75.1 ps, as the independent deck at 15 ps
    if ref.ok and moves:
        tr = b.sess.measure({"os": meas["o_slew"]}).get("os")
        if tr and ref.clk_to_q:
            need = min(tmax_for([tr], float("inf"), int(b.job.get("constraint_points_per_transition", POINTS_PER_TRANSITION))),
                       pushout * ref.clk_to_q / PUSHOUT_STEPS)
            if abs(need - tmax) > 0.25 * need:
                tmax = need
                ref = probe(x_pass)
                trail_all.append(ref)
    elif ref.ok:
        # the output holds in the relaxed run: the wrong side moves it, and its transition and
        # delay (from the related edge) set the step as above
        key = (x_fail, tmax)
        memo[key] = b.run(dict(waves, **{c: c_wave(x_fail)}), tstop, tmax, meas, moving=c).values
        w = memo[key]
        if w["o_slew"] and w["delay"] and w["delay"] > 0:
            need = min(tmax_for([w["o_slew"]], float("inf"), int(b.job.get("constraint_points_per_transition", POINTS_PER_TRANSITION))),
                       pushout * w["delay"] / PUSHOUT_STEPS)
            if abs(need - tmax) > 0.25 * need:
                tmax = need
                ref = probe(x_pass)
                trail_all.append(ref)
    out_d = {"timing_type": kind, "rf": rf, "clk_slew": r_slew, "d_slew": c_slew, "settle": h, "tmax": tmax}
    relaxed_ok = ref.ok and (not moves or (ref.clk_to_q is not None and ref.clk_to_q < window / 2))
    if relaxed_ok:
        if moves:
            relaxed["delay"] = ref.clk_to_q
        tol = float(cond["bisection_tolerance"])
        guess = state.get("last")
        res = bisect(probe, x_pass, x_fail, tol, guess=guess,
                     spread=None if guess is None else max(GUESS_SPREAD_TOLERANCES * tol, GUESS_SPREAD_REL * abs(guess)))
        state["tmax"] = tmax
        if res.value is not None:
            state["last"] = res.value
        return dict(out_d, value=res.value, finding=res.finding, relaxed_clk_to_q=ref.clk_to_q,
                    transients=b.transients - n0, trail=[asdict(t) for t in trail_all + res.trail])
    why = ref.why if not ref.ok else f"relaxed delay {ref.clk_to_q:.4g} s is not under window/2"
    return dict(out_d, value=None, transients=b.transients - n0, trail=[asdict(t) for t in trail_all],
                finding=f"does not latch within the stated window {window:.4g} s: {why}")
