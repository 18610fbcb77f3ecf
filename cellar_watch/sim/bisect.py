"""Bisection of a constraint, as a pure function of a probe.

``probe(x)`` runs one transient with the constrained pin's event at offset ``x``
(seconds; larger is more relaxed) and returns a ProbeResult.  The search first
checks the bracket (the cell must pass with the event far from the edge and
fail with it on the wrong side), then halves the interval down to an absolute
tolerance in seconds.  The answer is the passing side of the final interval,
so the reported constraint is never optimistic by more than nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable


@dataclass
class ProbeResult:
    ok: bool
    x: float
    clk_to_q: float | None = None
    q_end: float | None = None
    why: str = ""


@dataclass
class Bisection:
    value: float | None              # the smallest passing offset found, None for a finding
    finding: str | None              # e.g. "does not latch", None when value is set
    trail: list[ProbeResult] = field(default_factory=list)

    @property
    def transients(self) -> int:
        return len(self.trail)


class BracketError(ValueError):
    pass


def bisect(probe: Callable[[float], ProbeResult], x_pass: float, x_fail: float, tolerance: float,
           max_steps: int = 64, guess: float | None = None, spread: float | None = None) -> Bisection:
    """Smallest passing offset between x_fail (must fail) and x_pass (must pass).

    With a ``guess`` (e.g. the neighbouring index point's value), the bracket is first narrowed
    to guess +- spread, each side checked by a probe and widened fourfold (by count) until it
    holds, then halved down to the tolerance: the same answer to within the tolerance, in fewer
    probes when the guess is near."""
    if tolerance <= 0:
        raise BracketError(f"tolerance must be positive, got {tolerance}")
    if not x_fail < x_pass:
        raise BracketError(f"bracket must have x_fail < x_pass, got {x_fail} and {x_pass}")
    trail: list[ProbeResult] = []
    hi = probe(x_pass)
    trail.append(hi)
    if not hi.ok:
        return Bisection(None, f"does not latch: fails with the event relaxed ({hi.why})", trail)
    lo = probe(x_fail)
    trail.append(lo)
    if lo.ok:
        return Bisection(None, "does not latch: passes with the event on the wrong side of the edge", trail)
    a, b = x_fail, x_pass
    steps = 0
    if guess is not None and a < guess < b and spread and spread > 0:
        s = spread
        while steps < max_steps:                    # the upper side: a passing point above the guess
            x = guess + s
            if x >= b:
                break
            r = probe(x)
            trail.append(r)
            steps += 1
            if r.ok:
                b = x
                break
            a = x
            s *= 4
        s = spread
        while steps < max_steps:                    # the lower side: a failing point below the guess
            x = guess - s
            if x <= a:
                break
            r = probe(x)
            trail.append(r)
            steps += 1
            if not r.ok:
                a = x
                break
            b = x
            s *= 4
    for _ in range(max_steps):
        if b - a <= tolerance:
            return Bisection(b, None, trail)
        mid = 0.5 * (a + b)
        r = probe(mid)
        trail.append(r)
        if r.ok:
            b = mid
        else:
            a = mid
    raise BracketError(f"bisection did not reach {tolerance} s in {max_steps} steps")
