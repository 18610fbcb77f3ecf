"""Joining per-cell libraries of one point into one library (part of :mod:`cellar_watch.liberty`)."""
from __future__ import annotations

import dataclasses
import os
from typing import Iterable

from .model import Cell, Library, Template
from .reader import read_liberty_file
from .vocab import Header, LibertyError, LibertyMergeError, Unit, VARIABLE_QUANTITY, format_number
from .writer import _nums


# --------------------------------------------------------------------------------------------
# merge

def _header_faults(a: Header, b: Header) -> list[str]:
    out = []
    for f in dataclasses.fields(Header):
        if f.name == "name":
            continue
        va, vb = getattr(a, f.name), getattr(b, f.name)
        if f.name == "violation_delay_degrade_pct" and (va is None or vb is None):
            continue            # read from timing groups: a file with no constraint arc states none
        if isinstance(va, Unit):
            va, vb = va.text, vb.text
        elif isinstance(va, float) and isinstance(vb, float):
            va, vb = format_number(va), format_number(vb)
        if va != vb:
            out.append(f"{f.name} {vb!r} differs from {va!r}")
    return out


def _template_text(t: Template, h: Header) -> tuple:
    units = [h.unit_for(VARIABLE_QUANTITY.get(v)) for v in t.variables]
    return (t.variables, _nums(t.index_1, units[0]),
            None if t.index_2 is None else _nums(t.index_2, units[1] if len(units) > 1 else units[0]))


def merge(libraries_or_paths: Iterable[Library | str | os.PathLike], name: str) -> Library:
    """Join per-cell libraries of one point into one library named ``name``, group by group.

    Refuses (LibertyMergeError naming the file and the fault) fragments whose units, thresholds,
    other header conventions, operating conditions, voltage_map or same-named templates differ,
    and cells given twice."""
    items: list[tuple[str, Library]] = []
    for x in libraries_or_paths:
        if isinstance(x, Library):
            items.append((f"<library {x.name}>", x))
        else:
            try:
                items.append((str(x), read_liberty_file(x)))
            except LibertyMergeError:
                raise
            except LibertyError as e:
                raise LibertyMergeError(str(e)) from None
    if not items:
        raise LibertyMergeError(f"merge into {name}: no libraries given")
    first_where, first = items[0]
    templates: dict[str, tuple[str, Template]] = {}
    cells: dict[str, str] = {}
    out_cells: list[Cell] = []
    for where, lib in items:
        faults = _header_faults(first.header, lib.header)
        if lib.operating_conditions != first.operating_conditions:
            fa, fb = (tuple(format_number(getattr(oc, a)) if a != "name" else oc.name
                            for a in ("name", "process", "voltage", "temperature"))
                      for oc in (first.operating_conditions, lib.operating_conditions))
            if fa != fb:
                faults.append(f"operating_conditions {fb} differ from {fa}")
        va = sorted((n, format_number(v)) for n, v in first.voltage_map)
        vb = sorted((n, format_number(v)) for n, v in lib.voltage_map)
        if va != vb:
            faults.append(f"voltage_map {vb} differs from {va}")
        if faults:
            raise LibertyMergeError(f"{where}: cannot merge with {first_where}: " + "; ".join(faults))
        for t in lib.templates:
            seen = templates.get(t.name)
            if seen is None:
                templates[t.name] = (where, t)
            else:
                ta, tb = _template_text(seen[1], first.header), _template_text(t, first.header)
                diff = [f"{k} {b!r} vs {a!r}" for k, a, b in zip(("variables", "index_1", "index_2"), ta, tb)
                        if a != b]
                if diff:
                    raise LibertyMergeError(f"{where}: template {t.name} differs from the same-named "
                                            f"template in {seen[0]}: {'; '.join(diff)}")
        for c in lib.cells:
            if c.name in cells:
                raise LibertyMergeError(f"{where}: cell {c.name} is also in {cells[c.name]}")
            cells[c.name] = where
            out_cells.append(c)
    vddp = next((lib.header.violation_delay_degrade_pct for _, lib in items
                 if lib.header.violation_delay_degrade_pct is not None), None)
    header = dataclasses.replace(first.header, name=name, violation_delay_degrade_pct=vddp)
    notes = []
    for _, lib in items:
        notes += [n for n in lib.notes if n not in notes]
    return Library(name, header, first.operating_conditions, first.voltage_map,
                   tuple(t for _, t in templates.values()), tuple(out_cells), tuple(notes))
