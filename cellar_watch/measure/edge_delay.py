"""Edge delay: cell_rise, cell_fall, rise_transition and fall_transition of an output after the
clock's active edge (rising_edge arcs), at one (input_net_transition, load) point."""
from __future__ import annotations

from cellar_watch.sim.worker import Bench, Wave
from cellar_watch.measure.common import (END_MARGIN_S, SETTLE_DOUBLINGS, TMAX_PASSES, edges, half_period,
                                         timeline, tmax_for)


def item(b: Bench, item: dict, state: dict) -> dict:
    sc = b.job["scenario"]
    slew, load = float(item["slew"]), float(item["load"])
    d_slew = float(b.job["conditions"]["clk2q_d_slew"])
    clk, data, out = sc["clock"], sc["data"], sc["output"]
    clk_full, d_full = b.th.full_ramp(slew, "rise"), b.th.full_ramp(d_slew, "rise")
    # the response window needed depends mostly on the load: start from what the same load needed
    response = state.setdefault("response_by_load", {}).get(load, float(b.job["settle"]))
    tmax = state.setdefault("tmax_by_load", {}).get(load, float(b.job["tmax"]))
    e1 = sc["e1"]                                  # the output's move at E1; E2 moves it back
    e2 = "fall" if e1 == "rise" else "rise"
    lo1 = 0 if e1 == "rise" else 1                 # its level before E1
    runs, tries = [], []
    static = {p: Wave(b.level(v), []) for p, v in sc["static"].items()}
    for _ in range(SETTLE_DOUBLINGS + 1):
        h = half_period(response, clk_full, d_full)
        tl = timeline(h, clk_full, d_full)
        waves = dict(static)
        waves[clk] = Wave(0.0, edges([(tl["E0"], "rise"), (tl["E0f"], "fall"), (tl["E1"], "rise"),
                                      (tl["E1f"], "fall"), (tl["E2"], "rise")], slew))
        waves[data] = Wave(0.0, edges([(tl["E0"] + h / 2, "rise"), (tl["E1"] + h / 2, "fall")], d_slew))
        tstop = tl["E2"] + h
        meas = {}
        for edge, rf in ((tl["E1"], e1), (tl["E2"], e2)):
            m = b.delay_meas(clk, "rise", edge - clk_full, out, rf)
            meas[f"cell_{rf}"] = m["delay"]
            meas[f"{rf}_transition"] = m["slew"]
        meas["o_pre"] = b.find(out, tl["E1"] - clk_full)
        meas["o_mid"] = b.find(out, tl["E2"] - clk_full)
        meas["o_end"] = b.find(out, tstop - END_MARGIN_S)
        loads = {out: load}
        for _pass in range(TMAX_PASSES):
            r = b.run(waves, tstop, tmax, meas, loads=loads)
            runs.append(r)
            v = r.values
            trs = [v[k] for k in ("rise_transition", "fall_transition") if v.get(k)]
            # the clock ramp is a PWL breakpoint; the step has to resolve the output's transitions
            # and the cell's internal edges, whose speed the lightest load's transition stands for
            need = tmax_for(trs + state.get("intrinsic", []), float("inf")) if trs else tmax
            if abs(tmax - need) <= 0.25 * need:
                break
            tmax = need
        v = runs[-1].values
        rail = float(b.job["conditions"]["rail_fraction"]) * b.vdd

        def near(x, level, tol):
            return x is not None and abs(x - b.level(level)) < tol
        settled = (near(v["o_pre"], lo1, rail) and near(v["o_mid"], 1 - lo1, rail / 10)
                   and near(v["o_end"], lo1, rail / 10)
                   and all(v[k] is not None for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
        tries.append({"settle": h, "tmax": tmax, "values": v, "settled": settled})
        if settled:
            state["response_by_load"][load], state["tmax_by_load"][load] = response, tmax
            if "intrinsic" not in state:     # items run lightest load first
                state["intrinsic"] = [v["rise_transition"], v["fall_transition"]]
            values = {k: v[k] for k in ("cell_rise", "cell_fall")}
            for rf in ("rise", "fall"):
                values[f"{rf}_transition"] = v[f"{rf}_transition"] / b.th.slew_derate
            return {"slew": slew, "load": load, "values": values, "transients": len(runs), "settle": h,
                    "tmax": tmax, "tries": tries}
        response *= 2
    return {"slew": slew, "load": load, "values": None, "transients": len(runs), "tries": tries,
            "finding": f"{out} did not settle within {SETTLE_DOUBLINGS} doublings of the window"}
