"""The one list of figures not yet met (UNMET.md at the repository root).

A row: | `gate name` | figure asked | measured | interim bound | reason |.  The interim
bound is 'N %', 'N ps' or '-' (none).
"""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"


class UnmetError(ValueError):
    pass


def _bound(text: str, where: str) -> float | None:
    text = text.strip()
    if text in ("", "-"):
        return None
    m = re.fullmatch(r"([0-9.]+)\s*(%|ps)", text)
    if not m:
        raise UnmetError(f"{where}: interim bound {text!r} is neither 'N %', 'N ps' nor '-'")
    return float(m.group(1)) * (0.01 if m.group(2) == "%" else 1e-12)


def rows(path: Path = UNMET) -> dict[str, float | None]:
    """gate name -> interim bound (None: no interim bound)."""
    out = {}
    if not path.exists():
        return out
    for n, line in enumerate(path.read_text().splitlines(), 1):
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())]
        if len(cells) == 7 and cells[1].startswith("`"):
            name = cells[1].strip("`")
            if name in out:
                raise UnmetError(f"{path}:{n}: gate {name!r} listed twice")
            out[name] = _bound(cells[4], f"{path}:{n}")
    return out


def judge(gates, listed: dict[str, float | None]) -> dict[str, list]:
    """Split gates: passed, listed (failing and in the list, within any interim bound),
    wrong (failing and not listed, past an interim bound, or listed but now passing)."""
    out = {"passed": [], "listed": [], "wrong": []}
    for g in gates:
        if g.name in listed:
            bound = listed[g.name]
            if g.passed:
                out["wrong"].append((g, "now passes: remove its row from UNMET.md"))
            elif bound is not None and not (isinstance(g.measured, float) and g.measured <= bound):
                out["wrong"].append((g, f"past even the interim bound {bound:g}"))
            else:
                out["listed"].append(g)
        elif g.passed:
            out["passed"].append(g)
        else:
            out["wrong"].append((g, f"measured {g.measured}, limit {g.limit} {g.detail}"))
    return out
