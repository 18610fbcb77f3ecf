"""The stated schedule (docs/criteria.md) and the step-size rules every measurement shares."""
from __future__ import annotations

from cellar_watch.decks.stimulus import Edge

SETTLE_DOUBLINGS = 6        # times a delay's window may double before a point is a finding
TMAX_PASSES = 3             # re-runs to tie tmax to the measured output transition
POINTS_PER_TRANSITION = 20  # tmax <= transition / this
TMAX_FLOOR_S = 0.1e-12
PUSHOUT_STEPS = 15          # constraint probes: tmax <= pushout x relaxed delay / this
# a search starts from the previous index point's value: bracket guess +- max(32 x tolerance,
# 10 % of it), checked by probes and widened fourfold until it holds (sim.bisect)
GUESS_SPREAD_TOLERANCES = 32
GUESS_SPREAD_REL = 0.10
# 'at the run's end' is read this much before tstop: a FIND exactly at tstop can miss the last
# time point by rounding and then reads as no value (measured at 1.80 V, CLK 0.5 ns, D 1.5 ns)
END_MARGIN_S = 1e-12


def tmax_for(transitions: list[float], input_full_ramp: float, per: int = POINTS_PER_TRANSITION) -> float:
    """tmax tied to the fastest edge: the output transitions and the input ramp."""
    return max(min(min(transitions) / per, input_full_ramp / 10), TMAX_FLOOR_S)


def edges(times_rf: list[tuple[float, str]], slew: float) -> list[Edge]:
    return [Edge(t, rf, slew) for t, rf in times_rf]


def half_period(response: float, related_full: float, other_full: float) -> float:
    """H = the response window plus the related pin's ramp and two of the other pins' ramps."""
    return response + related_full + 2 * other_full


def timeline(h: float, related_full: float, other_full: float) -> dict:
    """E0 (precondition clock edge), E0f (clock falls), E1 (the measured instant), E1f, E2."""
    t0 = related_full + other_full + h / 4
    return {"E0": t0, "E0f": t0 + h, "E1": t0 + 2 * h, "E1f": t0 + 3 * h, "E2": t0 + 4 * h}


def rf_of(level: int) -> str:
    return "rise" if level else "fall"
