"""The one list of figures not yet met (UNMET.md at the repository root).

Every table line of UNMET.md is a row of five cells.  Two kinds of row, told by the first cell:

*Items not built yet* (an item of the mission or an issue: a cell, an arc kind, a flow step, a
fault), written ``| `not built: <item>` | figure asked | not built | bound | reason |``:

- **figure asked**: free text holding exactly one comparison ``<= N unit`` or ``>= N unit``,
  unit one of ``%``, ``ps``, ``fF``; it parses to (op, value in SI: % -> 0.01, ps -> 1e-12,
  fF -> 1e-15);
- **measured**: exactly ``not built`` (an item carries no measured accuracy);
- **bound**: ``N unit``, the figure it will be gated at (equal to the figure);
- **reason**: non-empty text.

*Withheld models* (a point, a cell or an arc whose model misses an accuracy gate: left out of the
released Liberty, signoff.verdict), written
``| `withheld (<scope>): <model>` | figure asked | measured | `<gate>` | reason |``:

- **scope**: ``make`` (judged by `make`'s sign-off on the full index) or ``CI block`` (judged
  by the CI sample on a block of each index: another model, named apart); each sign-off judges
  the rows of its own scope and fails when one is wrong;
- **model**: ``<point>``, ``<point> <cell>`` or ``<point> <cell> <pin> <timing_type> from
  <related_pin>`` (signoff.verdict.model_name);
- **figure asked**: the missed gate's figure, one comparison as above;
- **measured**: the gate's measured error, a signed number in the figure's unit, past the figure
  (a measured value that meets the figure is refused: the model would be released);
- **gate**: the gate that misses, in backticks, exactly as build/report.md names it;
- **reason**: the measured reason, non-empty.

Any other row is refused: an accuracy gate (G3, G4, G7) never stands on the list (a miss withholds
its model; a model that misses stands here by name), and every other gate that fails fails the
sign-off.  A malformed row raises UnmetError naming the file, the line and the fault.

``judge()`` splits a sign-off's gates against its verdict and the list: it refuses a withheld
model without a row, a row whose model is released, a row naming a gate that does not miss for
that model or a measured value other than the gate's, and any failing gate that withholds
nothing.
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
#: every accuracy gate bounds an error from above (G3's median |error|, G4's and G7's worst)
ACCURACY_OP = "<="
NOT_BUILT = "not built"
ITEM_PREFIX = "not built:"
SCOPES = ("make", "CI block")
_WITHHELD = re.compile(r"withheld \((make|CI block)\):\s*(.*)")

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
    name: str                   # the item (without 'not built: ') or the model (without 'withheld (...): ')
    kind: str                   # "item" or "withheld"
    figure: str                 # the figure asked, as written
    op: str                     # "<=" or ">="
    figure_value: float         # the figure in SI
    unit: str                   # "%", "ps" or "fF"
    measured: float | None      # SI; None for an item
    bound: float | None         # an item's figure in SI; None for a withheld model
    reason: str
    line: int
    scope: str | None = None    # a withheld model's: "make" or "CI block"
    gate: str | None = None     # a withheld model's missed gate
    measured_text: str = ""     # as written (its last digit sets how closely it must match)

    @property
    def built(self) -> bool:
        return self.kind != "item"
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


def _quantity(text: str, unit: str, where: str, what: str, pattern) -> Decimal:
    """The number of ``text`` ('<number> <unit>') in the figure's unit; anything else refused."""
    if text in ("", "-"):
        raise UnmetError(f"{where}: {what} {text!r} is empty")
    m = pattern.fullmatch(text)
    if not m:
        raise UnmetError(f"{where}: {what} {text!r} is not a {'signed ' if pattern is _MEASURED else ''}number "
                         f"with a unit (%, ps, fF)")
    if m.group(2) != unit:
        raise UnmetError(f"{where}: {what} {text!r} is in {m.group(2)}, the figure in {unit}")
    return Decimal(m.group(1))


def _row(cells: list[str], where: str, n: int) -> Row:
    first, figure, measured, fourth, reason = cells
    if not (len(first) > 2 and first.startswith("`") and first.endswith("`")):
        raise UnmetError(f"{where}: first cell {first!r} is not a `not built: item` or `withheld (scope): model` "
                         f"in backticks")
    name = first[1:-1].strip()
    wm = _WITHHELD.fullmatch(name)
    if name.startswith(ITEM_PREFIX):
        kind, name = "item", name[len(ITEM_PREFIX):].strip()
        if not name:
            raise UnmetError(f"{where}: 'not built:' row names no item")
    elif wm:
        kind, scope, name = "withheld", wm.group(1), wm.group(2).strip()
        if not name:
            raise UnmetError(f"{where}: 'withheld ({scope}):' row names no model")
    elif name.startswith("withheld"):
        raise UnmetError(f"{where}: {name!r}: a withheld row is `withheld (make): <model>` or "
                         f"`withheld (CI block): <model>`")
    else:
        raise UnmetError(f"{where}: {name!r} is a gate row: an accuracy gate never stands on the list (a model that "
                         f"misses is withheld and listed as `withheld (<scope>): <model>`), and any other gate that "
                         f"fails fails the sign-off")
    op, fig, unit = parse_figure(figure, where)
    if not reason:
        raise UnmetError(f"{where}: reason is empty")

    if kind == "item":
        if measured != NOT_BUILT:
            raise UnmetError(f"{where}: item row {name!r} must say 'not built' as its measured value, not {measured!r}")
        bound = _quantity(fourth, unit, where, "bound", _BOUND)
        if bound != fig:
            raise UnmetError(f"{where}: bound {fourth!r} is not the figure {fig} {unit}: an item is gated at its figure")
        return Row(name, kind, figure, op, _si(fig, unit), unit, None, _si(fig, unit), reason, n)

    if measured == NOT_BUILT:
        raise UnmetError(f"{where}: withheld model {name!r} says 'not built': a withheld model carries its measured error")
    meas = _si(_quantity(measured, unit, where, "measured", _MEASURED), unit)
    figv = _si(fig, unit)
    if (op == "<=" and not abs(meas) > figv) or (op == ">=" and not meas < figv):
        raise UnmetError(f"{where}: withheld model {name!r}: measured {measured!r} meets the figure {op} {fig} {unit}: "
                         f"a model that passes is released, not listed")
    if not (len(fourth) > 2 and fourth.startswith("`") and fourth.endswith("`")):
        raise UnmetError(f"{where}: withheld model {name!r}: the fourth cell {fourth!r} is not the missed gate in backticks")
    return Row(name, kind, figure, op, figv, unit, meas, None, reason, n, scope, fourth[1:-1].strip(), measured)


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
                             f"(model or item | figure asked | measured | bound or gate | reason)")
        row = _row(cells[1:-1], where, n)
        key = row.name if row.kind == "item" else f"withheld ({row.scope}): {row.name}"
        if key in seen:
            raise UnmetError(f"{where}: {key!r} listed twice (first at line {seen[key]})")
        seen[key] = n
        out.append(row)
    return out


def items(path: Path = UNMET) -> list[Row]:
    """The `not built: <item>` rows: items not built yet."""
    return [r for r in all_rows(path) if r.kind == "item"]


def withheld(path: Path = UNMET, scope: str | None = None) -> list[Row]:
    """The withheld models' rows (of one scope, "make" or "CI block", where given)."""
    return [r for r in all_rows(path) if r.kind == "withheld" and (scope is None or r.scope == scope)]


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _same_measure(row: Row, measured) -> bool:
    """The row states the gate's measured error: equal to within one unit of the row's last
    written digit (a row is the run's figure, rounded as written)."""
    if not _number(measured):
        return False
    text = _MEASURED.fullmatch(row.measured_text).group(1)
    mant = text.lstrip("+-").split("e")[0].split("E")[0]
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    exp = int(re.split("[eE]", text)[1]) if re.search("[eE]", text) else 0
    step = 10.0 ** (exp - decimals) * UNITS[row.unit]
    return abs(abs(row.measured) - abs(measured)) <= step * (1 + 1e-9)


_LIMIT = re.compile(r"(" + _NUM + r")\s*(" + _UNIT + r")")


def gate_figure(gate) -> tuple[float, str] | None:
    """(figure in SI, unit) of an accuracy gate's limit: a G3 gate's relative figure (a number,
    in %), or the first '<number> <unit>' of a G4/G7 limit's text ('5 ps', '5 % (floor 2 ps)',
    '1%'); None where the limit holds no such figure (an observed arc kind)."""
    lim = gate.limit
    if _number(lim):
        return float(lim), "%"
    m = _LIMIT.search(lim) if isinstance(lim, str) else None
    return (_si(Decimal(m.group(1)), m.group(2)), m.group(2)) if m else None


def excess(gate) -> float:
    """How far a gate misses: |measured| / figure (0 where either is not a number)."""
    f = gate_figure(gate)
    return abs(gate.measured) / f[0] if f and f[0] and _number(gate.measured) else 0.0


def judge(gates, verdict, path: Path | None = None, rows: list[Row] | None = None) -> dict[str, list]:
    """Judge a sign-off's gates against its verdict (signoff.verdict.Verdict) and the list.

    Returns {'passed': gates that pass, 'withheld': failing accuracy gates whose model is withheld
    and listed, 'wrong': [(gate or row name, why)]}.  Wrong: a failing gate that is not an
    accuracy gate; a failing accuracy gate whose model is not withheld; a withheld model of this
    sign-off's scope without a row; a row of this scope whose model is released; a row whose gate
    does not miss for its model, whose figure is not the gate's (its value, unit or direction), or
    whose measured value is not the gate's; a gate named as a
    not-built item.  Rows of the other scope, and rows naming a (cell, point) this sign-off did not
    run, are not judged here (the other sign-off judges them)."""
    from cellar_watch.signoff.gates import Gate
    from cellar_watch.signoff.verdict import model_name
    rs = all_rows(UNMET if path is None else path) if rows is None else rows
    item_names = {r.name for r in rs if r.kind == "item"}
    item_names |= {f"{ITEM_PREFIX} {n}" for n in item_names}
    out = {"passed": [], "withheld": [], "wrong": []}
    withheld_models = verdict.withheld_models()
    failing = {}                                       # model name -> failing accuracy gates
    for g in gates:
        if g.name in item_names:
            out["wrong"].append((g, "is a gate, yet UNMET.md lists it as 'not built': remove its item row"))
        elif g.passed:
            out["passed"].append(g)
        elif not getattr(g, "accuracy", False):
            out["wrong"].append((g, f"measured {g.measured}, limit {g.limit} {g.detail}"))
        else:
            cell, point, arc = g.model
            failing.setdefault(model_name(point, cell, arc), []).append(g)
            withheld_by = [m for m in (model_name(point, cell, arc), model_name(point, cell)) if m in withheld_models]
            if withheld_by:
                out["withheld"].append(g)
            else:
                out["wrong"].append((g, "misses, yet its model is not withheld"))
    mine = {r.name: r for r in rs if r.kind == "withheld" and r.scope == verdict.scope}
    for model, gs in withheld_models.items():
        if model not in mine:
            out["wrong"].append((Gate(f"withheld ({verdict.scope}): {model}", False, None, None),
                                 "withheld, without a row in UNMET.md (model, figure, measured error, gate, reason): "
                                 + "; ".join(f"{g.name} measured {g.measured}" for g in gs[:3])))
    released = verdict.released_models()
    judged_pairs = {(c, p) for (c, p) in verdict.cells}
    judged_points = set(verdict.points())
    for model, r in mine.items():
        if model in released:
            out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", True, None, None),
                                 f"UNMET.md:{r.line}: passes: release it and drop the row"))
            continue
        if model not in withheld_models:
            parts = model.split(" ")
            if len(parts) > 2 and model_name(parts[0], parts[1]) in withheld_models:
                out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, None, None),
                                     f"UNMET.md:{r.line}: its cell is withheld whole: the cell's row covers its arcs"))
            elif parts[0] in judged_points and (len(parts) == 1 or (parts[1], parts[0]) in judged_pairs):
                out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, None, None),
                                     f"UNMET.md:{r.line}: names a model this sign-off has no candidate for"))
            continue                                      # another run's cells or points
        gs = [g for g in withheld_models[model] if g.name == r.gate]
        if not gs:
            out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, None, None),
                                 f"UNMET.md:{r.line}: gate {r.gate!r} does not miss for this model (it misses: "
                                 + "; ".join(g.name for g in withheld_models[model][:3]) + ")"))
        elif r.op != ACCURACY_OP:
            out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, gs[0].measured, None),
                                 f"UNMET.md:{r.line}: figure {r.figure!r} is a lower bound ('{r.op}'): an accuracy "
                                 f"gate's figure is an upper bound on its error ('{ACCURACY_OP}', {gs[0].limit!r})"))
        elif gate_figure(gs[0]) is None or gate_figure(gs[0])[1] != r.unit \
                or abs(gate_figure(gs[0])[0] - r.figure_value) > 1e-9 * r.figure_value:
            out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, gs[0].measured, None),
                                 f"UNMET.md:{r.line}: figure {r.figure!r} is not the gate's ({gs[0].limit!r})"))
        elif not _same_measure(r, gs[0].measured):
            out["wrong"].append((Gate(f"withheld ({r.scope}): {model}", False, gs[0].measured, None),
                                 f"UNMET.md:{r.line}: measured {r.measured_text!r}, the run measured {gs[0].measured!r}"))
    return out


def row_text(scope: str, model: str, gate, reason: str) -> str:
    """A withheld model's row from its missed gate (``cellar-watch withheld`` prints these for a
    sign-off's gates.json; the reason is the engineer's measured one)."""
    lim, m = gate.limit, gate.measured
    if gate.name.startswith("G3 "):
        fig, meas = f"median \\|err\\| <= {lim * 100:g} % vs kit", f"{m * 100:.1f} %"     # |median|: no sign
    elif isinstance(lim, str) and lim.endswith("ps"):
        fig, meas = f"worst <= {lim} vs independent", f"{m / 1e-12:.2f} ps"
    elif isinstance(lim, str) and "%" in lim:
        fig, meas = f"worst <= {lim} vs independent", f"{m * 100:.2f} %"
    else:
        raise UnmetError(f"{gate.name}: no figure in %, ps or fF to list it by (limit {lim!r}, measured {m!r})")
    reason = re.sub(r"(?<!\\)\|", r"\\|", reason)          # a pipe in the text is not a cell border
    return f"| `withheld ({scope}): {model}` | {fig} | {meas} | `{gate.name}` | {reason} |"
