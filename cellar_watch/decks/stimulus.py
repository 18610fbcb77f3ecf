"""Input waveforms that follow the Liberty header.

A slew S is the time between the slew thresholds, so the full linear ramp lasts
S / (upper - lower); an event's time is the instant the ramp crosses the input
threshold.  All times in seconds, voltages in volts.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    """The header's thresholds as fractions (percent / 100, scaled once)."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    @classmethod
    def from_header(cls, header) -> "Thresholds":
        f = header.frac
        return cls(
            input_rise=f("input_threshold_pct_rise"), input_fall=f("input_threshold_pct_fall"),
            output_rise=f("output_threshold_pct_rise"), output_fall=f("output_threshold_pct_fall"),
            slew_lower_rise=f("slew_lower_threshold_pct_rise"), slew_upper_rise=f("slew_upper_threshold_pct_rise"),
            slew_lower_fall=f("slew_lower_threshold_pct_fall"), slew_upper_fall=f("slew_upper_threshold_pct_fall"),
            slew_derate=float(header.slew_derate_from_library),
        )

    def full_ramp(self, slew: float, rf: str) -> float:
        if slew <= 0:
            raise ValueError(f"slew must be positive, got {slew}")
        span = (self.slew_upper_rise - self.slew_lower_rise) if rf == "rise" else (self.slew_upper_fall - self.slew_lower_fall)
        # slew_derate_from_library: library slew x derate = threshold-to-threshold time
        return slew * self.slew_derate / span

    def input(self, rf: str) -> float:
        return self.input_rise if rf == "rise" else self.input_fall

    def output(self, rf: str) -> float:
        return self.output_rise if rf == "rise" else self.output_fall


@dataclass(frozen=True)
class Edge:
    t: float      # threshold crossing time
    rf: str       # 'rise' or 'fall'
    slew: float   # Liberty slew (between the slew thresholds)


def pwl(edges: list[Edge], vdd: float, initial: float, th: Thresholds, shift: float = 0.0,
        narrow_pulses: bool = False) -> list[tuple[float, float]]:
    """Piecewise-linear points for a waveform starting at ``initial`` volts.

    ``shift`` moves every corner by the same amount (used to step past a
    'Timestep too small' without changing any offset between inputs).  With
    ``narrow_pulses``, an edge that starts before the previous ramp has ended meets it
    in a triangle (a pulse shorter than the full ramp keeps its threshold crossings
    where the edges put them); otherwise overlapping ramps are an error."""
    points = [(0.0, initial)]
    level = initial
    for e in sorted(edges, key=lambda e: e.t):
        full = th.full_ramp(e.slew, e.rf)
        target = vdd if e.rf == "rise" else 0.0
        if abs(level - target) < 1e-12:
            raise ValueError(f"edge {e} does not change the level {level}")
        frac_before = th.input(e.rf) if e.rf == "rise" else 1.0 - th.input(e.rf)
        t0 = e.t - frac_before * full + shift
        if t0 <= points[-1][0]:
            (ta, va), (tb, vb) = (points[-2], points[-1]) if len(points) >= 2 else (points[-1], points[-1])
            if not narrow_pulses or len(points) < 3 or t0 <= ta:
                raise ValueError(f"edge at {e.t:.4e} s starts ({t0:.4e} s) before the previous corner {points[-1][0]:.4e} s")
            # the previous ramp (ta, va) -> (tb, vb) and this one (t0, level) -> (t0 + full, target) meet
            s1 = (vb - va) / (tb - ta)
            s2 = (target - level) / full
            tx = (level - va + s1 * ta - s2 * t0) / (s1 - s2)
            vx = va + s1 * (tx - ta)
            points[-1] = (tx, vx)
            points.append((tx + (target - vx) / s2, target))
        else:
            points += [(t0, level), (t0 + full, target)]
        level = target
    return points


def pwl_text(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
