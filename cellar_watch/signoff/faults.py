"""G5: planted faults, each a copy of a written Liberty (or of a netlist) with one thing wrong.

A fault counts as caught only by a row on what it faulted (its target: the arc it was planted
on, the pin capacitances, or every timing row for the time unit) that passes on the good file (the
control) and fails by a value on the faulted one; a null fault (an unchanged copy) must give the
control's rows, value for value.  The faults are defined on arc kinds, never on names: each
applies to the first arc of its kind in a cell, and a cell without such an arc gets no such
fault.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from cellar_watch import liberty as lib
from cellar_watch.flow import placeholder_template
from cellar_watch.liberty import TimingType as TT
from cellar_watch.signoff.verdict import timing_name as _name

NULL_FAULT = "null fault (an unchanged copy)"
SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
        "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
#: a fault's target: every row with an arc (the time unit scales every timing table), or every pin
#: capacitance row; any other target is a tuple of the faulted arcs' names
EVERY_ARC = "every arc"
PIN_CAPS = "pin capacitances"


@dataclass(frozen=True)
class Fault:
    text: str                     # the faulted Liberty
    target: str | tuple           # EVERY_ARC, PIN_CAPS or the names of the arcs it was planted on


def on_target(row: dict, target) -> bool:
    """A G5 row on what a fault changed (signoff.library_rows' rows: 'arc' names the arc, 'pin_cap'
    marks a pin capacitance)."""
    if target == EVERY_ARC:
        return bool(row.get("arc"))
    if target == PIN_CAPS:
        return bool(row.get("pin_cap"))
    return row.get("arc") in tuple(target)


def _first(cell: lib.Cell, pred) -> tuple[str, lib.Timing] | None:
    for p in cell.pins:
        for t in p.timings:
            if pred(t):
                return p.name, t
    return None


def _replace_timing(library: lib.Library, pin: str, old: lib.Timing, new: lib.Timing) -> lib.Library:
    cells = []
    for cell in library.cells:
        pins = [replace(p, timings=tuple(new if (p.name == pin and t is old) else t for t in p.timings))
                for p in cell.pins]
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


def _swap_tables(t: lib.Timing) -> lib.Timing:
    return replace(t, tables=tuple(replace(tb, kind=lib.TableKind(SWAP.get(tb.kind.value, tb.kind.value)))
                                   for tb in t.tables))


def _swap_pin_caps(library: lib.Library) -> lib.Library:
    cells = []
    for cell in library.cells:
        pins = [replace(p, rise_capacitance=p.fall_capacitance, fall_capacitance=p.rise_capacitance)
                if p.rise_capacitance is not None else p for p in cell.pins]
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


def liberty_faults(library: lib.Library) -> dict[str, Fault]:
    """{fault name: Fault} for the one cell of a per-cell library."""
    good = lib.write_liberty(library)
    unit_line = 'time_unit : "1ns";'
    if unit_line not in good:
        raise RuntimeError("the writer no longer writes time_unit as expected")
    cell = library.cells[0]
    out = {NULL_FAULT: Fault(good, EVERY_ARC),
           "time unit off by 1000 (1ps for ns values)": Fault(good.replace(unit_line, 'time_unit : "1ps";'), EVERY_ARC)}
    edge = _first(cell, lambda t: t.timing_type.value == TT.RISING_EDGE)
    if edge:
        pin, t = edge
        out[f"rise/fall tables swapped on {_name(pin, t)}"] = Fault(lib.write_liberty(
            _replace_timing(library, pin, t, _swap_tables(t))), (_name(pin, t),))
        out[f"timing_type falling_edge on {_name(pin, t)}"] = Fault(lib.write_liberty(
            _replace_timing(library, pin, t, replace(t, timing_type=lib.TimingType(TT.FALLING_EDGE)))), (_name(pin, t),))
        out[f"timing_sense positive_unate on {_name(pin, t)}"] = Fault(lib.write_liberty(
            _replace_timing(library, pin, t, replace(t, timing_sense=lib.TimingSense("positive_unate")))), (_name(pin, t),))
    # an asynchronous arc with both edges' tables: rise and fall swapped
    both = _first(cell, lambda t: t.timing_type.value == TT.PRESET
                  and {tb.kind.value for tb in t.tables} >= {"cell_rise", "cell_fall"})
    if both:
        pin, t = both
        out[f"rise/fall tables swapped on {_name(pin, t)}"] = Fault(lib.write_liberty(
            _replace_timing(library, pin, t, _swap_tables(t))), (_name(pin, t),))
    clear = _first(cell, lambda t: t.timing_type.value == TT.CLEAR and t.timing_sense is not None
                   and t.timing_sense.value in FLIP)
    if clear:
        pin, t = clear
        flipped = FLIP[t.timing_sense.value]
        out[f"timing_sense {flipped} on {_name(pin, t)}"] = Fault(lib.write_liberty(
            _replace_timing(library, pin, t, replace(t, timing_sense=lib.TimingSense(flipped)))), (_name(pin, t),))
    if any(p.rise_capacitance is not None for p in cell.pins):
        out["rise_capacitance and fall_capacitance swapped"] = Fault(lib.write_liberty(_swap_pin_caps(library)), PIN_CAPS)
    return out


def judge_fault(control: list[dict], faulted: list[dict], target=EVERY_ARC) -> dict:
    """A fault is caught only by a row on its target (on_target) that passes on the good library
    (the control) and fails by a value on the faulted one (both the value and its reference are
    there); a failing row elsewhere is 'elsewhere', never a catch.  Pure function."""
    good = {r["row"]: r for r in control if r["ok"]}
    failing = [r for r in faulted if r["row"] in good and not r["ok"]]
    by_value = [r for r in failing if r["value"] is not None and r["direct"] is not None]
    caught = [r for r in by_value if on_target(r, target)]
    lost = [r for r in failing if r["value"] is None or r["direct"] is None]
    elsewhere = [r for r in by_value if not on_target(r, target)]
    return {"caught": caught, "lost": lost, "elsewhere": elsewhere, "control_rows": len(good),
            "target_rows": sum(1 for r in good.values() if on_target(r, target)), "rows": len(faulted)}


def null_differences(control: list[dict], null: list[dict]) -> list[str]:
    """How the rows of an unchanged copy differ from the control's (each row by id: its value, its
    reference and its verdict); [] where they are the same rows.  A copy whose rows were lost (the
    tool failed on it) or changed is no null fault.  Pure function."""
    if not control:
        return ["the control has no rows"]
    a = {r["row"]: r for r in control}
    b = {r["row"]: r for r in null}
    out = [f"{k}: missing on the copy" for k in a if k not in b]
    out += [f"{k}: not a control row" for k in b if k not in a]
    out += [f"{k}: {a[k]['value']!r}/{a[k]['direct']!r}/{a[k]['ok']} vs {b[k]['value']!r}/{b[k]['direct']!r}/{b[k]['ok']}"
            for k in a if k in b and (a[k]["value"], a[k]["direct"], a[k]["ok"]) != (b[k]["value"], b[k]["direct"], b[k]["ok"])]
    return out


def tables_replaced(good: lib.Library, mutant_arcs: dict) -> lib.Library:
    """The good library with the tables of ``mutant_arcs`` ({(pin, related_pin, timing_type):
    ArcResult}) replaced by the mutant's, on the mutant's index."""
    templates = {t.name: t for t in good.templates}
    lib_ = good
    cell = good.cells[0]
    for p in cell.pins:
        for t in p.timings:
            r = mutant_arcs.get((p.name, t.related_pin, t.timing_type.value))
            if r is None:
                continue
            tmpl = placeholder_template(good.header, r.arc.variables, len(r.index_1),
                                        None if r.index_2 is None else len(r.index_2))
            templates.setdefault(tmpl.name, tmpl)
            new = replace(t, tables=tuple(lib.Table(tb.kind, tmpl.name, r.index_1, r.index_2, r.tables[tb.kind.value])
                                          for tb in t.tables))
            lib_ = _replace_timing(lib_, p.name, t, new)
    return replace(lib_, templates=tuple(sorted(templates.values(), key=lambda x: x.name)))
