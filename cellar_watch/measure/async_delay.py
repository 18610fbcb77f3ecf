"""Asynchronous delay: cell_{rf} and {rf}_transition of an output after a clear or preset pin
moves (docs/criteria.md, "Async delay"), at one (input_net_transition, load) point.  One run per
table edge: the scenario (levels of the other pins, the state before) comes with the item."""
from __future__ import annotations

from cellar_watch.sim.worker import Bench, Wave
from cellar_watch.measure.common import (END_MARGIN_S, SETTLE_DOUBLINGS, TMAX_PASSES, edges, half_period,
                                         timeline, tmax_for)


def item(b: Bench, item: dict, state: dict) -> dict:
    sc = item["scenario"]
    slew, load = float(item["slew"]), float(item["load"])
    o_slew = float(b.job["conditions"]["clk2q_d_slew"])
    clk, r, out = sc["clock"], sc["related"], sc["output"]
    r_rf, o_rf = sc["related_rf"], sc["output_rf"]
    r_full, o_full = b.th.full_ramp(slew, r_rf), b.th.full_ramp(o_slew, "rise")
    key = (o_rf, load)
    response = state.setdefault("response", {}).get(key, float(b.job["settle"]))
    tmax = state.setdefault("tmax", {}).get(key, float(b.job["tmax"]))
    o_before = 0 if o_rf == "rise" else 1
    runs, tries = [], []
    static = {p: Wave(b.level(v), []) for p, v in sc["static"].items()}
    for _ in range(SETTLE_DOUBLINGS + 1):
        h = half_period(response, r_full, o_full)
        tl = timeline(h, r_full, o_full)
        waves = dict(static)
        waves[clk] = Wave(0.0, edges([(tl["E0"], "rise"), (tl["E0f"], "fall")], o_slew))
        waves[r] = Wave(0.0 if r_rf == "rise" else b.vdd, edges([(tl["E1"], r_rf)], slew))
        tstop = tl["E1"] + h
        m = b.delay_meas(r, r_rf, tl["E1"] - r_full, out, o_rf)
        meas = {"delay": m["delay"], "slew": m["slew"], "o_pre": b.find(out, tl["E1"] - r_full),
                "o_end": b.find(out, tstop - END_MARGIN_S)}
        for _pass in range(TMAX_PASSES):
            run = b.run(waves, tstop, tmax, meas, loads={out: load})
            runs.append(run)
            v = run.values
            need = tmax_for([v["slew"]] + state.get("intrinsic", []), float("inf")) if v.get("slew") else tmax
            if abs(tmax - need) <= 0.25 * need:
                break
            tmax = need
        v = runs[-1].values
        rail = float(b.job["conditions"]["rail_fraction"]) * b.vdd
        settled = (v["o_pre"] is not None and abs(v["o_pre"] - b.level(o_before)) < rail
                   and v["o_end"] is not None and abs(v["o_end"] - b.level(1 - o_before)) < rail / 10
                   and v["delay"] is not None and v["slew"] is not None)
        tries.append({"settle": h, "tmax": tmax, "values": v, "settled": settled})
        if settled:
            state["response"][key], state["tmax"][key] = response, tmax
            state.setdefault("intrinsic", [v["slew"]])
            values = {f"cell_{o_rf}": v["delay"], f"{o_rf}_transition": v["slew"] / b.th.slew_derate}
            return {"slew": slew, "load": load, "rf": o_rf, "values": values, "transients": len(runs),
                    "settle": h, "tmax": tmax, "tries": tries}
        response *= 2
    return {"slew": slew, "load": load, "rf": o_rf, "values": None, "transients": len(runs), "tries": tries,
            "finding": f"{out} did not settle within {SETTLE_DOUBLINGS} doublings of the window"}
