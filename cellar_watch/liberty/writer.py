"""Validation and the deterministic writer (part of :mod:`cellar_watch.liberty`).

Fixed group/attribute order, 10 significant digits, SI converted to the header's units.
"""
from __future__ import annotations

import re
from typing import Iterable

from .model import Cell, Library, PIN_CAPACITANCES, Table, Template, _SEQ_EXPRESSIONS
from .vocab import (Define, Header, LibertyError, Unit, VARIABLE_QUANTITY, _TABLE_ORDER, _THRESHOLDS,
                    _UNIT_RE, _UNITS, format_number)


# --------------------------------------------------------------------------------------------
# writer

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*(?:\[\d+\])?")
_EXPR_OK = re.compile(r"^[\sA-Za-z0-9_.\[\]!'&|^+*()]*$")


def _names_in(expr: str, where: str) -> list[str]:
    if not _EXPR_OK.match(expr):
        raise LibertyError(f"{where}: {expr!r} is not a Boolean expression of pin names")
    return _IDENT.findall(expr)


_SEQ_NEEDS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in"), "statetable": ()}
_STATETABLE_VALUE = re.compile(r"^(?:L|H|-|L/H|H/L|R|F|~R|~F|X|N)$")


def _validate_statetable(cell: Cell, wc: str) -> None:
    """Node names against the pins, and every row of the table: inputs : current state : next state."""
    seq = cell.sequential
    w = f"{wc}: statetable {seq.names}"
    ins, nodes = seq.input_nodes, seq.internal_nodes
    if not ins or not nodes:
        raise LibertyError(f"{w}: needs input and internal node names")
    if len(set(nodes)) != len(nodes) or len(set(ins)) != len(ins):
        raise LibertyError(f"{w}: a node is named twice")
    pins = {p.name: p for p in cell.pins}
    for n in ins:
        if n not in pins:
            raise LibertyError(f"{w}: input node {n} is not a pin of the cell")
    for n in nodes:
        if not any(p.direction == "internal" and (p.internal_node or p.name) == n for p in cell.pins):
            raise LibertyError(f"{w}: internal node {n} is no internal pin of the cell")
    for row in seq.table.split(","):
        parts = [x.split() for x in row.split(":")]
        if len(parts) != 3 or [len(x) for x in parts] != [len(ins), len(nodes), len(nodes)] \
                or not all(_STATETABLE_VALUE.match(v) for x in parts for v in x):
            raise LibertyError(f"{w}: table row {row.strip()!r} is not {len(ins)} input value(s) : "
                               f"{len(nodes)} state value(s) : {len(nodes)} next state value(s)")
    _q(seq.table)


def _validate(lib: Library) -> None:
    w = f"library {lib.name}"
    if lib.header.delay_model != "table_lookup":
        raise LibertyError(f"{w}: delay_model {lib.header.delay_model!r} (only table_lookup is written)")
    oc, h = lib.operating_conditions, lib.header
    for attr in ("process", "temperature", "voltage"):
        if format_number(getattr(oc, attr)) != format_number(getattr(h, f"nom_{attr}")):
            raise LibertyError(f"{w}: operating_conditions {oc.name} {attr} "
                               f"{format_number(getattr(oc, attr))} differs from the header's "
                               f"nom_{attr} {format_number(getattr(h, f'nom_{attr}'))}")
    vnames = [n for n, _ in lib.voltage_map]
    if len(set(vnames)) != len(vnames):
        raise LibertyError(f"{w}: a voltage_map name is given twice")
    tnames = [t.name for t in lib.templates]
    if len(set(tnames)) != len(tnames):
        raise LibertyError(f"{w}: a template name is given twice")
    templates = {t.name: t for t in lib.templates}
    for t in lib.templates:
        if not t.variables or len(t.variables) > 2 or any(v not in VARIABLE_QUANTITY for v in t.variables):
            raise LibertyError(f"{w}: template {t.name}: variables {t.variables} not supported")
        if (t.index_2 is None) != (len(t.variables) == 1) or not t.index_1 or t.index_2 == ():
            raise LibertyError(f"{w}: template {t.name}: indices do not match its variables")
    cnames = [c.name for c in lib.cells]
    if len(set(cnames)) != len(cnames):
        raise LibertyError(f"{w}: a cell is given twice")
    vddp = lib.header.violation_delay_degrade_pct
    for cell in lib.cells:
        wc = f"{w} cell {cell.name}"
        pins = {p.name for p in cell.pins}
        pg = {p.name for p in cell.pg_pins}
        if len(pins) != len(cell.pins) or len(pg) != len(cell.pg_pins):
            raise LibertyError(f"{wc}: a pin is given twice")
        if pins & pg:
            raise LibertyError(f"{wc}: {sorted(pins & pg)[0]} is both a pin and a pg_pin")
        for p in cell.pg_pins:
            if p.voltage_name not in vnames:
                raise LibertyError(f"{wc} pg_pin {p.name}: voltage_name {p.voltage_name} not in voltage_map")
            if p.related_bias_pin is not None and p.related_bias_pin not in pg:
                raise LibertyError(f"{wc} pg_pin {p.name}: related_bias_pin {p.related_bias_pin} "
                                   f"is no pg_pin of the cell")
        known = set(pins)
        seq = cell.sequential
        if seq is not None:
            if len(seq.names) != 2 or seq.names[0] == seq.names[1]:
                raise LibertyError(f"{wc}: {seq.kind} group needs two distinct names, has {seq.names}")
            if seq.kind == "statetable":
                _validate_statetable(cell, wc)
                known |= set(seq.input_nodes) | set(seq.internal_nodes)
            else:
                known |= set(seq.names)
            for k, v in seq.attrs:
                if k in _SEQ_EXPRESSIONS:
                    for n in _names_in(v, f"{wc} {seq.kind} {k}"):
                        if n not in known:
                            raise LibertyError(f"{wc}: {seq.kind} {k} {v!r} names {n}, which is "
                                               f"neither a pin nor a state of the cell")
            for k in _SEQ_NEEDS[seq.kind]:
                if seq.get(k) is None:
                    raise LibertyError(f"{wc}: {seq.kind} group has no {k}")
        tc = cell.test_cell
        if tc is not None:
            wt = f"{wc} test_cell"
            names = [p.name for p in tc.pins]
            if len(set(names)) != len(names):
                raise LibertyError(f"{wt}: a pin is given twice")
            for p in tc.pins:
                if p.name not in pins:
                    raise LibertyError(f"{wt}: pin {p.name} is no pin of the cell")
                if p.direction != cell.pin(p.name).direction:
                    raise LibertyError(f"{wt} pin {p.name}: direction {p.direction!r}, the cell's is "
                                       f"{cell.pin(p.name).direction!r}")
            tknown = set(names) | (set(tc.sequential.names) if tc.sequential is not None else set())
            for p in tc.pins:
                for n in (_names_in(p.function, f"{wt} pin {p.name} function") if p.function else ()):
                    if n not in tknown:          # OpenSTA crashes on a function naming an unknown pin
                        raise LibertyError(f"{wt} pin {p.name}: function {p.function!r} names {n}, which is "
                                           f"neither a test_cell pin nor its state")
            if tc.sequential is not None:
                for k, v in tc.sequential.attrs:
                    if k in _SEQ_EXPRESSIONS:
                        for n in _names_in(v, f"{wt} {tc.sequential.kind} {k}"):
                            if n not in tknown:
                                raise LibertyError(f"{wt}: {tc.sequential.kind} {k} {v!r} names {n}, which is "
                                                   f"neither a test_cell pin nor its state")
        for p in cell.pins:
            wp = f"{wc} pin {p.name}"
            if p.direction not in ("input", "output", "inout", "internal"):
                raise LibertyError(f"{wp}: direction {p.direction!r}")
            for attr in ("function", "state_function"):
                expr = getattr(p, attr)
                if expr is None:
                    continue
                for n in _names_in(expr, f"{wp} {attr}"):
                    if n not in known:
                        raise LibertyError(f"{wp}: {attr} {expr!r} names {n}, which is "
                                           f"neither a pin nor a state of the cell")
            if p.internal_node is not None and (seq is None or p.internal_node not in seq.internal_nodes):
                raise LibertyError(f"{wp}: internal_node {p.internal_node} is no internal node of a "
                                   f"statetable of the cell")
            for attr in ("related_power_pin", "related_ground_pin"):
                v = getattr(p, attr)
                if v is not None and v not in pg:
                    raise LibertyError(f"{wp}: {attr} {v} is no pg_pin of the cell")
            for k in PIN_CAPACITANCES:
                if getattr(p, k) is not None and getattr(p, k) < 0:
                    raise LibertyError(f"{wp}: negative {k}")
            for t in p.timings:
                wt = f"{wp} timing {t.timing_type} from {t.related_pin}"
                if t.related_pin not in pins:
                    raise LibertyError(f"{wt}: related_pin {t.related_pin} is not a pin of the cell")
                if t.related_output_pin is not None and t.related_output_pin not in pins:
                    raise LibertyError(f"{wt}: related_output_pin {t.related_output_pin} is not a pin "
                                       f"of the cell")
                if not t.tables:
                    raise LibertyError(f"{wt}: no tables")
                if t.violation_delay_degrade_pct is not None and vddp is not None \
                        and format_number(t.violation_delay_degrade_pct) != format_number(vddp):
                    raise LibertyError(f"{wt}: violation_delay_degrade_pct "
                                       f"{format_number(t.violation_delay_degrade_pct)} differs from "
                                       f"the header's {format_number(vddp)}")
                kinds = [x.kind for x in t.tables]
                if len(set(kinds)) != len(kinds):
                    raise LibertyError(f"{wt}: a table kind is given twice")
                for x in t.tables:
                    if x.kind.is_constraint != t.timing_type.is_constraint:
                        raise LibertyError(f"{wt}: a {x.kind} table does not belong to a "
                                           f"{t.timing_type} timing group")
                    tmpl = templates.get(x.template)
                    if tmpl is None:
                        raise LibertyError(f"{wt} {x.kind}: template {x.template} is not in the library")
                    if (x.index_2 is None) != (tmpl.index_2 is None):
                        raise LibertyError(f"{wt} {x.kind}: dimensions differ from template {x.template}")
                    fault = x.shape_fault()
                    if fault:
                        raise LibertyError(f"{wt} {x.kind}: {fault}")


def _q(s: str) -> str:
    if '"' in s or "\n" in s or "\\" in s:
        raise LibertyError(f"cannot write {s!r} as a Liberty string")
    return f'"{s}"'


def _nums(xs: Iterable[float], unit: Unit) -> str:
    return ", ".join(format_number(unit.from_si(x)) for x in xs)


class _Out:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, s: str) -> None:
        self.lines.append("    " * self.depth + s)

    def attr(self, k: str, v: str) -> None:
        self.line(f"{k} : {v};")

    def open(self, head: str) -> None:
        self.line(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")


def _write_table(o: _Out, x: Table, tmpl: Template, header: Header) -> None:
    units = [header.unit_for(VARIABLE_QUANTITY[v]) for v in tmpl.variables]
    t = header.time_unit
    o.open(f"{x.kind.value} ({_q(x.template)})")
    o.line(f'index_1 ("{_nums(x.index_1, units[0])}");')
    if x.index_2 is None:
        o.line(f'values ("{_nums(x.values, t)}");')
    else:
        o.line(f'index_2 ("{_nums(x.index_2, units[1])}");')
        rows = [f'"{_nums(r, t)}"' for r in x.values]
        if len(rows) == 1:
            o.line(f"values ({rows[0]});")
        else:
            o.line(f"values ({rows[0]}, \\")
            for r in rows[1:-1]:
                o.line(f"        {r}, \\")
            o.line(f"        {rows[-1]});")
    o.close()


_VDDP_DEFINE = Define("violation_delay_degrade_pct", "timing", "string")


def _write_sequential(o: _Out, s) -> None:
    o.open(f"{s.kind} ({_q(s.names[0])}, {_q(s.names[1])})")
    if s.table is not None:
        o.attr("table", _q(s.table))
    for k, v in s.attrs:
        o.attr(k, _q(v))
    o.close()


def write_liberty(lib: Library) -> str:
    """The library as Liberty text (deterministic; SI converted to the header's units)."""
    _validate(lib)
    h = lib.header
    templates = {t.name: t for t in lib.templates}
    o = _Out()
    o.open(f"library ({_q(lib.name)})")
    for note in lib.notes:
        body = [f"/* {note[0]}"] + [f" * {x}" for x in note[1:]]
        body[-1] += " */"
        for x in body:
            o.line(x)
    defines = list(h.defines)
    uses_vddp = any(t.violation_delay_degrade_pct is not None
                    for c in lib.cells for p in c.pins for t in p.timings)
    if uses_vddp and not any(d.attribute == _VDDP_DEFINE.attribute for d in defines):
        defines.append(_VDDP_DEFINE)
    for d in defines:
        o.line(f"define ({d.attribute}, {d.group}, {d.type});")
    o.attr("delay_model", _q(h.delay_model))
    for attr in _UNITS[:-1]:
        o.attr(attr, _q(getattr(h, attr).text))
    m = _UNIT_RE.match(h.capacitive_load_unit.text)
    o.line(f"capacitive_load_unit ({m.group(1)}, {_q(m.group(2) + m.group(3))});")
    for attr in _THRESHOLDS:
        o.attr(attr, format_number(getattr(h, attr)))
    o.attr("slew_derate_from_library", format_number(h.slew_derate_from_library))
    o.attr("nom_process", format_number(h.nom_process))
    o.attr("nom_temperature", format_number(h.nom_temperature))
    o.attr("nom_voltage", format_number(h.nom_voltage))
    oc = lib.operating_conditions
    o.open(f"operating_conditions ({_q(oc.name)})")
    o.attr("process", format_number(oc.process))
    o.attr("temperature", format_number(oc.temperature))
    o.attr("voltage", format_number(oc.voltage))
    o.close()
    o.attr("default_operating_conditions", _q(oc.name))
    for n, v in sorted(lib.voltage_map):
        o.line(f"voltage_map ({_q(n)}, {format_number(h.voltage_unit.from_si(v))});")
    for t in sorted(lib.templates, key=lambda t: t.name):
        o.open(f"lu_table_template ({_q(t.name)})")
        for i, var in enumerate(t.variables, 1):
            o.attr(f"variable_{i}", _q(var))
        for i, var in enumerate(t.variables, 1):
            o.line(f'index_{i} ("{_nums(getattr(t, f"index_{i}"), h.unit_for(VARIABLE_QUANTITY[var]))}");')
        o.close()
    for cell in sorted(lib.cells, key=lambda c: c.name):
        o.open(f"cell ({_q(cell.name)})")
        o.attr("area", format_number(cell.area))
        if cell.footprint is not None:
            o.attr("cell_footprint", _q(cell.footprint))
        if cell.sequential is not None:
            _write_sequential(o, cell.sequential)
        for p in sorted(cell.pg_pins, key=lambda p: p.name):
            o.open(f"pg_pin ({_q(p.name)})")
            o.attr("pg_type", _q(p.pg_type))
            o.attr("voltage_name", _q(p.voltage_name))
            if p.related_bias_pin is not None:
                o.attr("related_bias_pin", _q(p.related_bias_pin))
            if p.physical_connection is not None:
                o.attr("physical_connection", _q(p.physical_connection))
            o.close()
        for p in sorted(cell.pins, key=lambda p: p.name):
            o.open(f"pin ({_q(p.name)})")
            o.attr("direction", _q(p.direction))
            if p.clock is not None:
                o.attr("clock", _q("true" if p.clock else "false"))
            for k in PIN_CAPACITANCES:
                if getattr(p, k) is not None:
                    o.attr(k, format_number(h.capacitive_load_unit.from_si(getattr(p, k))))
            for k in ("function", "state_function", "internal_node"):
                if getattr(p, k) is not None:
                    o.attr(k, _q(getattr(p, k)))
            if p.related_power_pin is not None:
                o.attr("related_power_pin", _q(p.related_power_pin))
            if p.related_ground_pin is not None:
                o.attr("related_ground_pin", _q(p.related_ground_pin))
            for t in sorted(p.timings, key=lambda t: (t.related_pin, t.timing_type.value)):
                o.open("timing ()")
                o.attr("related_pin", _q(t.related_pin))
                if t.related_output_pin is not None:
                    o.attr("related_output_pin", _q(t.related_output_pin))
                o.attr("timing_type", _q(t.timing_type.value))
                if t.timing_sense is not None:
                    o.attr("timing_sense", _q(t.timing_sense.value))
                if t.violation_delay_degrade_pct is not None:
                    o.attr("violation_delay_degrade_pct", format_number(t.violation_delay_degrade_pct))
                for x in sorted(t.tables, key=lambda x: _TABLE_ORDER[x.kind]):
                    _write_table(o, x, templates[x.template], h)
                o.close()
            o.close()
        if cell.test_cell is not None:
            o.open("test_cell ()")
            if cell.test_cell.sequential is not None:
                _write_sequential(o, cell.test_cell.sequential)
            for p in sorted(cell.test_cell.pins, key=lambda p: p.name):
                o.open(f"pin ({_q(p.name)})")
                o.attr("direction", _q(p.direction))
                for k in ("function", "signal_type"):
                    if getattr(p, k) is not None:
                        o.attr(k, _q(getattr(p, k)))
                o.close()
            o.close()
        o.close()
    o.close()
    return "\n".join(o.lines) + "\n"
