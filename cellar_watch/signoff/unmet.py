"""The one list of figures not yet met (UNMET.md at the repository root).

Every table line of UNMET.md is a row of five cells:

    | gate or item | figure asked | measured | interim bound | reason |

- **gate or item**: in backticks.  A *gate row* names a gate exactly as build/report.md
  and build/gates.json name it (`` `G3 extracted rise_transition` ``).  An *item row* names
  an item of the brief not built yet: `` `not built: <item>` ``.
- **figure asked**: free text holding exactly one comparison ``<= N unit`` or
  ``>= N unit``, unit one of ``%``, ``ps``, ``fF`` (e.g. ``median \\|err\\| <= 10 % vs kit``,
  ``worst <= 5 % (floor 2 ps) vs direct``, ``worst <= 5 ps vs independent search``).
  It parses to (op, value in SI: % -> 0.01, ps -> 1e-12, fF -> 1e-15).
- **measured**: a signed number with the figure's unit (``+14.6 %``, ``9.7 ps``,
  ``1.92 fF``) on a gate row; exactly ``not built`` on an item row (and only there).
  Empty, ``-``, ``n/a`` or anything else is refused.
- **interim bound**: ``N unit`` in the figure's unit.  For a ``<=`` figure
  figure <= bound <= 2 x figure; for a ``>=`` figure figure / 2 <= bound <= figure.
  ``-`` or no bound is refused.  An item row's bound is the figure it will be gated at.
- **reason**: non-empty text.

A malformed row raises UnmetError naming the file, the line and the fault.

``rows()`` gives {gate name: interim bound in SI} for the gate rows only (what ``judge()``
takes); ``items()`` the item rows, ``gate_rows()`` the gate rows and ``all_rows()`` every row,
as ``Row`` objects.  ``judge()`` never judges an item row as a gate, and a gate whose name
is a not-built item's is wrong (the item is built: its row must become a gate row or go).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "UNMET.md"

UNITS = {"%": 0.01, "ps": 1e-12, "fF": 1e-15}
OPS = ("<=", ">=")
NOT_BUILT = "not built"
ITEM_PREFIX = "not built:"

_NUM = r"[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?"
_UNIT = r"(?:%|ps|fF)"
# any comparison operator followed by a number (strict < and > included, to refuse them);
# "CLK->Q" has no number after its '>' and is not a comparison
_ANY_CMP = re.compile(r"(<=|>=|=<|=>|≤|≥|<|>)\s*([+-]?" + _NUM + r")\s*([^\s,;:.)]*)")
_MEASURED = re.compile(r"([+-]?" + _NUM + r")\s*(" + _UNIT + r")")
_BOUND = re.compile(r"(" + _NUM + r")\s*(" + _UNIT + r")")


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """One row of UNMET.md."""
    name: str                   # the gate's name, or the item (without 'not built: ')
    built: bool                 # False for a `not built: <item>` row
    figure: str                 # the figure asked, as written
    op: str                     # "<=" or ">="
    figure_value: float         # the figure in SI
    unit: str                   # "%", "ps" or "fF"
    measured: float | None      # SI; None for a not-built item
    bound: float                # interim bound in SI
    reason: str
    line: int

    @property
    def kind(self) -> str:
        return "gate" if self.built else "item"


def parse_figure(text: str, where: str = "figure") -> tuple[str, Decimal, str]:
    """(op, number as written, unit) of the one comparison in a figure's text."""
    found = _ANY_CMP.findall(text.replace("\\|", "|"))
    if not found:
        raise UnmetError(f"{where}: figure asked {text!r} holds no comparison '<= N unit' or '>= N unit'")
    if len(found) > 1:
        raise UnmetError(f"{where}: figure asked {text!r} holds {len(found)} comparisons, not exactly one")
    op, num, unit = found[0]
    if op not in OPS:
        raise UnmetError(f"{where}: figure asked {text!r}: comparison {op!r} is not '<=' or '>='")
    if unit not in UNITS:
        raise UnmetError(f"{where}: figure asked {text!r}: unit {unit!r} is not one of %, ps, fF")
    value = Decimal(num)
    if value <= 0:
        raise UnmetError(f"{where}: figure asked {text!r}: the figure must be positive")
    return op, value, unit


def figure_si(text: str) -> tuple[str, float]:
    """(op, value in SI) of a figure's text, e.g. 'median |err| <= 10 % vs kit' -> ('<=', 0.1)."""
    op, value, unit = parse_figure(text)
    return op, float(value) * UNITS[unit]


def _si(value: Decimal, unit: str) -> float:
    return float(value) * UNITS[unit]


def _row(cells: list[str], where: str, n: int) -> Row:
    first, figure, measured, bound, reason = cells
    if not (len(first) > 2 and first.startswith("`") and first.endswith("`")):
        raise UnmetError(f"{where}: first cell {first!r} is not a `gate name` or `not built: item` in backticks")
    name = first[1:-1].strip()
    built = not name.startswith(ITEM_PREFIX)
    if not built:
        name = name[len(ITEM_PREFIX):].strip()
        if not name:
            raise UnmetError(f"{where}: 'not built:' row names no item")
    op, fig, unit = parse_figure(figure, where)

    if measured == NOT_BUILT:
        if built:
            raise UnmetError(f"{where}: gate row {name!r} says 'not built': a gate row needs a measured value "
                             f"(an item not built is written `not built: <item>`)")
        meas = None
    elif not built:
        raise UnmetError(f"{where}: item row {name!r} must say 'not built' as its measured value, not {measured!r}")
    else:
        if measured == "":
            raise UnmetError(f"{where}: measured value is empty")
        m = _MEASURED.fullmatch(measured)
        if not m:
            raise UnmetError(f"{where}: measured {measured!r} is not a signed number with a unit (%, ps, fF)")
        if m.group(2) != unit:
            raise UnmetError(f"{where}: measured {measured!r} is in {m.group(2)}, the figure in {unit}")
        meas = _si(Decimal(m.group(1)), unit)

    if bound in ("", "-"):
        raise UnmetError(f"{where}: interim bound {bound!r}: every row needs a numeric bound 'N unit'")
    b = _BOUND.fullmatch(bound)
    if not b:
        raise UnmetError(f"{where}: interim bound {bound!r} is not 'N unit' (unit %, ps or fF)")
    if b.group(2) != unit:
        raise UnmetError(f"{where}: interim bound {bound!r} is in {b.group(2)}, the figure in {unit}")
    bv = Decimal(b.group(1))
    if op == "<=" and not (fig <= bv <= 2 * fig):
        raise UnmetError(f"{where}: interim bound {bound!r} outside [figure, 2 x figure] = "
                         f"[{fig} {unit}, {2 * fig} {unit}]")
    if op == ">=" and not (fig / 2 <= bv <= fig):
        raise UnmetError(f"{where}: interim bound {bound!r} outside [figure / 2, figure] = "
                         f"[{fig / 2} {unit}, {fig} {unit}]")

    if not reason:
        raise UnmetError(f"{where}: reason is empty")
    return Row(name, built, figure, op, _si(fig, unit), unit, meas, _si(bv, unit), reason, n)


def _split(line: str) -> list[str]:
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())]


def _is_separator(cells: list[str]) -> bool:
    inner = cells[1:-1]
    return bool(inner) and all(re.fullmatch(r":?-{3,}:?", c) for c in inner)


def all_rows(path: Path = UNMET) -> list[Row]:
    """Every row of the list, gate and item rows, in file order ([] if there is no file)."""
    path = Path(path)
    if not path.exists():
        return []
    lines = path.read_text().splitlines()
    out: list[Row] = []
    seen: dict[str, int] = {}
    fence = False
    for i, line in enumerate(lines):
        n = i + 1
        if line.lstrip().startswith("```"):
            fence = not fence
            continue
        if fence or not line.lstrip().startswith("|"):
            continue
        where = f"{path}:{n}"
        cells = _split(line)
        if _is_separator(cells):
            continue
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("|") and _is_separator(_split(lines[i + 1])):
            continue                                    # a table's header line
        if len(cells) < 2 or cells[0] != "" or cells[-1] != "":
            raise UnmetError(f"{where}: table line does not start and end with '|'")
        if len(cells) != 7:
            raise UnmetError(f"{where}: {len(cells) - 2} cells, a row has 5 "
                             f"(gate or item | figure asked | measured | interim bound | reason)")
        row = _row(cells[1:-1], where, n)
        if row.name in seen:
            raise UnmetError(f"{where}: {row.name!r} listed twice (first at line {seen[row.name]})")
        seen[row.name] = n
        out.append(row)
    return out


def gate_rows(path: Path = UNMET) -> list[Row]:
    """The gate rows (figures of built gates not yet met)."""
    return [r for r in all_rows(path) if r.built]


def items(path: Path = UNMET) -> list[Row]:
    """The `not built: <item>` rows: items of the brief not built yet."""
    return [r for r in all_rows(path) if not r.built]


class Listed(dict):
    """{gate name: interim bound in SI}, carrying the names of the not-built items."""

    def __init__(self, *a, not_built=(), **kw):
        super().__init__(*a, **kw)
        self.not_built = frozenset(not_built)


def rows(path: Path = UNMET) -> Listed:
    """gate name -> interim bound in SI, for the gate rows only (item rows are not gates)."""
    rs = all_rows(path)
    return Listed({r.name: r.bound for r in rs if r.built}, not_built=[r.name for r in rs if not r.built])


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def judge(gates, listed: dict[str, float | None], not_built=None, sample: bool = False) -> dict[str, list]:
    """Split gates: passed, listed (failing and in the list, within its interim bound),
    wrong (failing and not listed, past its interim bound, listed without a numeric measured
    value or bound, listed but now passing, or named as a not-built item).

    ``sample``: the gates ran on the CI sample (a block of each index, flow.sample_arcs), whose
    points are a part of `make`'s: a listed gate that passes there is 'sampled' (its row stands
    for the full index, which `make`'s sign-off judges strictly); everything else is judged as
    above.  ``not_built``: the item names; by default those ``rows()`` attached to ``listed``."""
    if not_built is None:
        not_built = getattr(listed, "not_built", ())
    item_names = set(not_built) | {f"{ITEM_PREFIX} {n}" for n in not_built}
    out = {"passed": [], "listed": [], "sampled": [], "wrong": []}
    for g in gates:
        if g.name in item_names:
            out["wrong"].append((g, "is a gate, yet UNMET.md lists it as 'not built': "
                                    "turn its item row into a gate row or remove it"))
        elif g.name in listed:
            bound = listed[g.name]
            if g.passed and sample:
                out["sampled"].append(g)
            elif g.passed:
                out["wrong"].append((g, "now passes: remove its row from UNMET.md"))
            elif not _number(bound):
                out["wrong"].append((g, f"listed without a numeric interim bound ({bound!r})"))
            elif not _number(g.measured):
                out["wrong"].append((g, f"listed, but measured {g.measured!r} is not a number"))
            elif g.measured > bound:
                out["wrong"].append((g, f"measured {g.measured:g} past even the interim bound {bound:g}"))
            else:
                out["listed"].append(g)
        elif g.passed:
            out["passed"].append(g)
        else:
            out["wrong"].append((g, f"measured {g.measured}, limit {g.limit} {g.detail}"))
    return out
