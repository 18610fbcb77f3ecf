"""Sign-off gates as pure functions of measured values and limits.

Each returns a Gate with the measured figure, the limit and the verdict; the flow feeds them.
Cases just inside and just past each limit: tests/test_gates.py (each term on its own),
tests/test_one_among_many.py (one row, pin or table of several), tests/test_g5.py (G5's rows).
"""
from __future__ import annotations

import statistics
from dataclasses import dataclass, field

from cellar_watch import limits


@dataclass
class Gate:
    name: str
    passed: bool
    measured: float | str | None
    limit: float | str | None
    detail: str = ""
    rows: list = field(default_factory=list)
    #: the model an accuracy gate judges: (cell, point, arc name or None for the cell); the
    #: verdict per arc (signoff.verdict) withholds it where the gate fails
    model: tuple | None = None
    #: an accuracy gate (G3 against the kit, G4 and G7 against the independent decks): a miss
    #: withholds its model from the released Liberty; any other gate that fails fails the sign-off
    accuracy: bool = False


def rel_error(value: float | None, reference: float, floor: float = 0.0) -> float | None:
    """(value - reference) / max(|reference|, floor); None for a missing value."""
    if value is None:
        return None
    scale = max(abs(reference), floor)
    if scale == 0:
        raise ZeroDivisionError("relative error against a zero reference")
    return (value - reference) / scale


def table_errors(values, reference, floor: float = 0.0) -> list[float | None]:
    """Relative errors of two equally shaped tables (rows x columns), flattened; references
    smaller than ``floor`` count as ``floor``."""
    out = []
    for vr, rr in zip(values, reference, strict=True):
        for v, r in zip(vr, rr, strict=True):
            out.append(rel_error(v, r, floor))
    return out


def g3_table(name: str, errors: list[float | None], limit: float) -> Gate:
    """Median |relative error| of one table type against the kit within ``limit``.
    A missing value (a finding) fails the gate: it is never dropped from the median."""
    if not errors or any(e is None for e in errors):
        return Gate(name, False, None, limit, "missing values")
    med = statistics.median(abs(e) for e in errors)
    worst = max(errors, key=abs)
    signed = statistics.median(errors)
    return Gate(name, med <= limit, med, limit, f"median {signed:+.1%} (|median| {med:.1%}), worst {worst:+.1%}")


def delay_tolerance(direct: float) -> float:
    return max(limits.G4_DELAY_REL * abs(direct), limits.G4_DELAY_ABS_S)


def delay_agrees(value: float | None, direct: float | None) -> bool:
    """G4: the larger of 5 % and 2 ps; a missing value never agrees."""
    if value is None or direct is None:
        return False
    return abs(value - direct) <= delay_tolerance(direct)


def constraint_agrees(value: float | None, direct: float | None) -> bool:
    if value is None or direct is None:
        return False
    return abs(value - direct) <= limits.G4_CONSTRAINT_ABS_S


def worst_gate(name: str, rows: list[dict], agrees, limit_text: str, relative: bool = False) -> Gate:
    """Worst point, not median: every row must agree.  rows: {'value','direct',...}.
    The measured figure is the worst |difference| (seconds), or with ``relative`` the worst
    |difference| / |direct|."""
    bad = [r for r in rows if not agrees(r["value"], r["direct"])]
    pairs = [(r["value"], r["direct"]) for r in rows if r["value"] is not None and r["direct"] is not None]
    diffs = [abs(v - d) / abs(d) if relative else abs(v - d) for v, d in pairs]
    worst = max(diffs) if len(pairs) == len(rows) and diffs else None
    return Gate(name, not bad and bool(rows), worst, limit_text,
                f"{len(rows) - len(bad)}/{len(rows)} points agree", rows)


def pin_cap_agrees(value: float | None, direct: float | None) -> bool:
    if value is None or direct is None:
        return False
    return abs(value - direct) <= limits.G7_PIN_CAP_REL * abs(direct)
