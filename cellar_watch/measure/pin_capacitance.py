"""Input pin capacitance: {rf}_capacitance of one input, the charge its source delivers over its
own 0-100 % ramp at the stated slew divided by the supply; the other inputs at their quiescent
levels (asynchronous pins inactive, clock and data low), the outputs at their constraint load."""
from __future__ import annotations

from cellar_watch.runs.worker import Bench, Wave
from cellar_watch.measure.common import TMAX_FLOOR_S
from cellar_watch.decks.stimulus import Edge


def item(b: Bench, item: dict, state: dict) -> dict:
    pin, rf = item["pin"], item["rf"]
    slew = float(b.job["conditions"]["pincap_slew"])
    full = b.th.full_ramp(slew, rf)
    response = float(b.job["settle"])
    t1 = full + response                       # precondition rise (for a falling measurement)
    t2 = t1 + full + response                  # the measured edge
    tstop = t2 + full / 2 + response
    edges = [Edge(t2, "rise", slew)] if rf == "rise" else [Edge(t1, "rise", slew), Edge(t2, "fall", slew)]
    waves = {p: Wave(b.level(v), []) for p, v in b.job["quiescent"].items() if p != pin}
    waves[pin] = Wave(0.0, edges)
    tmax = max(min(full / 20, float(b.job["tmax"])), TMAX_FLOOR_S)
    # the charge over the input ramp itself (its threshold crossing at t2, as the stimulus places it)
    frac = b.th.input(rf) if rf == "rise" else 1.0 - b.th.input(rf)
    start, end = t2 - frac * full, t2 + (1.0 - frac) * full
    r = b.run(waves, tstop, tmax, {"charge": f"integ i(v{b.node(pin)}) from={start:.6e} to={end:.6e}"})
    q = r.values["charge"]
    value = None if q is None else abs(q) / b.vdd
    return {"pin": pin, "rf": rf, "slew": slew, "value": value, "transients": 1, "tmax": tmax,
            "finding": None if value is not None else "charge measurement failed"}
