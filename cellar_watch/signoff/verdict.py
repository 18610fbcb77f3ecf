"""Judge, then write: a verdict per arc from the accuracy gates, and the released Liberty.

The sign-off is a pipeline: the characterisation writes *candidates* (build/candidates/cells/,
one Liberty per cell and point, every characterised arc); the accuracy gates (G3 against the
kit, G4 and G7 against the independent decks) give *rows* and gates, each gate naming the model
it judges (``Gate.model``); :func:`verdicts` turns them into a *verdict per arc*; :func:`release`
reads each candidate file back and writes the *released* per-cell Liberty (build/lib/cells/) from
the arcs that pass, and the merged file per point (build/lib/) from the released cells; the
report states both.

Rules (the issue's):
- an arc with one accuracy gate that misses (any table, any gate kind) is withheld whole;
- a cell whose clock-to-output arc is withheld, or one of whose cell-level accuracy gates misses
  (the input pin capacitances), is withheld whole;
- a point with no released cell is withheld (no merged file is written for it).

A model is named ``<point> <cell>`` (a cell), ``<point> <cell> <pin> <timing_type> from
<related_pin>`` (an arc) or ``<point>`` (a point); the CI sample's models, judged on a block of
each index, are another model and are named apart (:func:`scope`).
"""
from __future__ import annotations

from cellar_watch.errors import ReleaseError  # noqa: F401  (raised here, caught by cli)

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from cellar_watch import liberty as lib

MAKE, CI_BLOCK = "make", "CI block"


def scope(sample: bool) -> str:
    """Which sign-off judges a model: `make` (every arc on its full index) or the CI sample."""
    return CI_BLOCK if sample else MAKE


def model_name(point: str, cell: str | None = None, arc: str | None = None) -> str:
    return " ".join(x for x in (point, cell, arc) if x)


def timing_name(pin: str, t: lib.Timing) -> str:
    """A written timing group's arc name, as signoff.arcs.arc_name names a characterised arc."""
    return f"{pin} {t.timing_type.value} from {t.related_pin}"




@dataclass
class CellVerdict:
    cell: str
    point: str
    arcs: list[str]                                   # every candidate arc (arc names)
    withheld_arcs: dict[str, list] = field(default_factory=dict)   # arc -> the gates that miss
    cell_misses: list = field(default_factory=list)  # cell-level accuracy gates that miss
    clock_arcs: tuple[str, ...] = ()                  # the clock-to-output arcs

    @property
    def withheld(self) -> bool:
        return bool(self.cell_misses) or any(a in self.withheld_arcs for a in self.clock_arcs)

    @property
    def released_arcs(self) -> list[str]:
        return [] if self.withheld else [a for a in self.arcs if a not in self.withheld_arcs]

    def why(self) -> list:
        """The gates that withhold the cell whole (empty where it is released)."""
        if not self.withheld:
            return []
        return list(self.cell_misses) + [g for a in self.clock_arcs for g in self.withheld_arcs.get(a, [])]


@dataclass
class Verdict:
    scope: str
    cells: dict[tuple[str, str], CellVerdict]         # (cell, point) -> verdict

    def points(self) -> list[str]:
        return list(dict.fromkeys(p for _, p in self.cells))

    def released_cells(self, point: str) -> list[str]:
        return [c for (c, p), v in self.cells.items() if p == point and not v.withheld]

    def point_withheld(self, point: str) -> bool:
        return not self.released_cells(point)

    def withheld_models(self) -> dict[str, list]:
        """{model name: the gates that miss} for every withheld point, cell and arc (an arc of a
        withheld cell is named by the cell's row only)."""
        out = {}
        for (cell, point), v in self.cells.items():
            if v.withheld:
                out[model_name(point, cell)] = v.why()
                continue
            for a, gs in v.withheld_arcs.items():
                out[model_name(point, cell, a)] = gs
        for p in self.points():
            if self.point_withheld(p):
                out[model_name(p)] = [g for (c, pp), v in self.cells.items() if pp == p for g in v.why()]
        return out

    def released_models(self) -> set[str]:
        out = set()
        for (cell, point), v in self.cells.items():
            if not v.withheld:
                out.add(model_name(point, cell))
                out |= {model_name(point, cell, a) for a in v.released_arcs}
        out |= {model_name(p) for p in self.points() if not self.point_withheld(p)}
        return out

    def summary(self) -> list[dict]:
        return [{"cell": c, "point": p, "released": len(v.released_arcs), "withheld": len(v.arcs) - len(v.released_arcs),
                 "cell_withheld": v.withheld, "withheld_arcs": sorted(v.withheld_arcs) if not v.withheld else v.arcs}
                for (c, p), v in self.cells.items()]


def verdicts(gates, candidates: dict[tuple[str, str], tuple[list[str], tuple[str, ...]]], sample: bool = False) -> Verdict:
    """The verdict per arc from the accuracy gates.

    ``candidates``: (cell, point) -> (every candidate arc's name, the clock-to-output arcs' names).
    A gate judges a model where it carries ``model`` = (cell, point, arc or None); a gate that fails
    withholds it: an accuracy gate (``accuracy``: the model misses, and UNMET.md lists it), or a
    gate whose runs could not complete for that model (which also fails the sign-off).  A failing accuracy gate naming an arc or cell that is
    not among the candidates is an error: a verdict is never silently dropped."""
    cells = {k: CellVerdict(k[0], k[1], list(arcs), clock_arcs=tuple(clock)) for k, (arcs, clock) in candidates.items()}
    for g in gates:
        if g.model is None:
            if getattr(g, "accuracy", False):
                raise ValueError(f"accuracy gate {g.name!r} names no model")
            continue
        cell, point, arc = g.model
        v = cells.get((cell, point))
        if v is None:
            raise ValueError(f"gate {g.name!r} judges {cell} at {point}, which has no candidate")
        if arc is not None and arc not in v.arcs:
            raise ValueError(f"gate {g.name!r} judges arc {arc!r} of {cell} at {point}, not a candidate arc")
        if g.passed:
            continue
        if arc is None:
            v.cell_misses.append(g)
        else:
            v.withheld_arcs.setdefault(arc, []).append(g)
    for v in cells.values():
        _withhold_unread_pulse_widths(v)
    return Verdict(scope(sample), cells)


#: timing checks between two pins (a pin with one of these, released, is a checked pin to OpenSTA)
CHECK_TYPES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_", "skew_", "nochange_")


def _withhold_unread_pulse_widths(v: CellVerdict) -> None:
    """A non-clock pin's min_pulse_width is withheld with the pin's last timing check: OpenSTA
    reads a pin's min_pulse_width only where the pin has a timing check (measured on dfrtp_4 at
    1.80 V, make's sign-off of 2026-12-18: RESET_B's width 0.3447 ns required with its recovery or
    its removal arc in the file, 0 with neither), so released alone it would be silently unchecked.
    It is withheld by the gates that withheld those checks."""
    clocks = {a.split(" from ")[1] for a in v.clock_arcs}
    for a in v.arcs:
        pin, tt, _, related = a.split(" ")
        if tt != "min_pulse_width" or pin in clocks or a in v.withheld_arcs:
            continue
        checks = [x for x in v.arcs if x.split(" ")[0] == pin and x.split(" ")[1].startswith(CHECK_TYPES)]
        if checks and all(x in v.withheld_arcs for x in checks):
            v.withheld_arcs[a] = [g for x in checks for g in v.withheld_arcs[x]]


def candidate_arcs(library: lib.Library, cell_name: str, clock: str) -> tuple[list[str], tuple[str, ...]]:
    """(every arc's name, the clock-to-output arcs' names) of one cell of a candidate library."""
    cell = library.cell(cell_name)
    arcs, clock_arcs = [], []
    for p in cell.pins:
        for t in p.timings:
            name = timing_name(p.name, t)
            arcs.append(name)
            if t.related_pin == clock and not t.timing_type.is_constraint and p.direction == "output":
                clock_arcs.append(name)
    return arcs, tuple(clock_arcs)


def read_candidate(path: Path) -> lib.Library:
    """A candidate file back into the object model; unreadable is an error naming the file."""
    try:
        return lib.read_liberty_file(path)
    except lib.LibertyError as exc:
        msg = str(exc)
        raise ReleaseError(msg if str(path) in msg else f"{path}: {msg}") from None
    except OSError as exc:
        raise ReleaseError(f"{path}: cannot read the candidate Liberty: {exc}") from None


def released_library(candidate: lib.Library, cell_name: str, released_arcs: list[str], where: str = "") -> lib.Library:
    """The candidate library with only the released arcs of its cell (templates no table uses
    any more dropped).  Every released arc must be in the candidate."""
    cell = candidate.cell(cell_name)
    keep = set(released_arcs)
    found = set()
    pins = []
    for p in cell.pins:
        ts = []
        for t in p.timings:
            name = timing_name(p.name, t)
            if name in keep:
                ts.append(t)
                found.add(name)
        pins.append(dataclasses.replace(p, timings=tuple(ts)))
    missing = keep - found
    if missing:
        raise ReleaseError(f"{where or candidate.name}: released arcs not in the candidate: {sorted(missing)}")
    new_cell = dataclasses.replace(cell, pins=tuple(pins))
    used = {tb.template for p in new_cell.pins for t in p.timings for tb in t.tables}
    templates = tuple(t for t in candidate.templates if t.name in used)
    return dataclasses.replace(candidate, cells=(new_cell,), templates=templates)


def release(verdict: Verdict, candidates: dict[tuple[str, str], Path], cell_names: dict[str, str],
            cells_dir: Path, merged_of) -> dict:
    """Write the released per-cell files into ``cells_dir`` and the merged file of every point
    with a released cell (``merged_of(point) -> Path``); a withheld cell's or point's old file is
    removed.  Returns {'cells': {(cell, point): path}, 'merged': {point: path}}."""
    out_cells, merged = {}, {}
    for (cell, point), v in verdict.cells.items():
        path = candidates[(cell, point)]
        target = cells_dir / f"{cell}__{point}.lib"
        candidate = read_candidate(path)
        if v.withheld:
            if target.exists():
                target.unlink()
            continue
        try:
            text = lib.write_liberty(released_library(candidate, cell_names[cell], v.released_arcs, str(path)))
        except lib.LibertyError as exc:
            raise ReleaseError(f"{path}: {exc}") from None
        _write_if_changed(target, text)
        out_cells[(cell, point)] = target
    for point in verdict.points():
        target = merged_of(point)
        paths = [out_cells[(c, point)] for c in verdict.released_cells(point)]
        if not paths:
            if target.exists():
                target.unlink()
            continue
        _write_if_changed(target, lib.write_liberty(lib.merge(paths, target.stem)))
        merged[point] = target
    return {"cells": out_cells, "merged": merged}


def _write_if_changed(path: Path, text: str) -> None:
    if not path.exists() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
