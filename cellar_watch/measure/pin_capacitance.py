"""Input pin capacitance: {rf}_capacitance of one input, the charge its source delivers over its
own 0-100 % ramp at the stated slew divided by the supply.  The pin ramps away from its quiescent
level and then back; the other inputs at their quiescent levels (asynchronous pins inactive,
clock and data low), the outputs at their constraint load."""
from __future__ import annotations

from cellar_watch.sim.worker import Bench, Wave
from cellar_watch.measure.common import TMAX_FLOOR_S
from cellar_watch.decks.stimulus import Edge


def item(b: Bench, item: dict, state: dict) -> dict:
    pin, rf = item["pin"], item["rf"]
    slew = float(b.job["conditions"]["pincap_slew"])
    full = b.th.full_ramp(slew, rf)
    response = float(b.job["settle"])
    quiet = int(b.job["quiescent"][pin])
    # the pin ramps away from its quiescent level at t1 and back at t2; the edge of direction rf is measured
    t1 = full + response
    t2 = t1 + full + response
    tstop = t2 + full / 2 + response
    away = "fall" if quiet else "rise"
    back = "rise" if quiet else "fall"
    t_meas = t1 if rf == away else t2
    waves = {p: Wave(b.level(v), []) for p, v in b.job["quiescent"].items() if p != pin}
    waves[pin] = Wave(b.level(quiet), [Edge(t1, away, slew), Edge(t2, back, slew)])
    tmax = max(min(full / 20, float(b.job["tmax"])), TMAX_FLOOR_S)
    # the charge over the input ramp itself (its threshold crossing at t2, as the stimulus places it)
    frac = b.th.input(rf) if rf == "rise" else 1.0 - b.th.input(rf)
    start, end = t_meas - frac * full, t_meas + (1.0 - frac) * full
    r = b.run(waves, tstop, tmax, {"charge": f"integ i(v{b.node(pin)}) from={start:.6e} to={end:.6e}"})
    q = r.values["charge"]
    value = None if q is None else abs(q) / b.vdd
    return {"pin": pin, "rf": rf, "slew": slew, "value": value, "transients": 1, "tmax": tmax,
            "finding": None if value is not None else "charge measurement failed"}
