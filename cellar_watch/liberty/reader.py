"""Building the object model from plain groups, and the public readers
(part of :mod:`cellar_watch.liberty`).
"""
from __future__ import annotations

import json
import re
from pathlib import Path
from typing import Mapping

from .model import (Arc, Cell, CellConventions, Library, OperatingConditions, PIN_CAPACITANCES, PgPin,
                    Pin, PinConvention, Sequential, Table, Template, TestCell, TestPin, Timing)
from .plain import _Node, _bool, _cached, _cell_plain, _num, _number_list, _parse_file, _str
from .vocab import (Define, Header, LibertyError, TableKind, TimingSense, TimingType, Unit,
                    VARIABLE_QUANTITY, _TABLE_ORDER, _THRESHOLDS, _UNITS, format_number)


# --------------------------------------------------------------------------------------------
# building the model from plain groups

def _header_from(lib: _Node, vddp: Mapping[str, str], where: str) -> Header:
    what = f"library {lib.arg}"
    units = {}
    for attr in _UNITS:
        v = lib.get(attr, what=what)
        if v is None:
            raise LibertyError(f"{where}: library header has no {attr}")
        if attr == "capacitive_load_unit":
            if not (isinstance(v, list) and len(v) == 2):
                raise LibertyError(f"{where}: capacitive_load_unit must be (number, unit), not {v!r}")
            text = f"{_str(v[0], where, attr)}{str(v[1]).lower()}"
        else:
            text = _str(v, where, attr)
        try:
            units[attr] = Unit.parse(attr, text)
        except ValueError as e:
            raise LibertyError(f"{where}: {e}") from None
    nums = {}
    for attr in _THRESHOLDS + ("nom_process", "nom_temperature", "nom_voltage"):
        nums[attr] = _num(lib.need(attr, what), where, attr)
    for attr in _THRESHOLDS:
        if not 0.0 <= nums[attr] <= 100.0:
            raise LibertyError(f"{where}: {attr} {nums[attr]} is not a percent in 0..100")
    derate = _num(lib.get("slew_derate_from_library", 1.0, what), where, "slew_derate_from_library")
    if derate <= 0:
        raise LibertyError(f"{where}: slew_derate_from_library {derate} is not positive")
    values = {}
    for text, place in vddp.items():
        x = _num(json.loads(text), where, f"violation_delay_degrade_pct ({place})")
        values.setdefault(x, place)
    if len(values) > 1:
        raise LibertyError(f"{where}: violation_delay_degrade_pct is not uniform across timing groups: "
                           + "; ".join(f"{format_number(x)} at {p}" for x, p in values.items()))
    names = []
    for v in lib.all("voltage_map"):
        if not (isinstance(v, list) and len(v) == 2):
            raise LibertyError(f"{where}: voltage_map must be (name, voltage), not {v!r}")
        names.append(str(v[0]))
    return Header(
        name=str(lib.arg), delay_model=_str(lib.need("delay_model", what), where, "delay_model"),
        **units, **nums, slew_derate_from_library=derate,
        violation_delay_degrade_pct=next(iter(values), None),
        defines=tuple(Define(*map(str, d)) for d in lib.defines),
        voltage_map_names=tuple(names))


def _templates_from(lib: _Node, header: Header, where: str,
                    skipped: dict[str, str] | None = None) -> dict[str, Template]:
    """The lu_table_templates; those over variables we do not know go into ``skipped``."""
    out: dict[str, Template] = {}
    skipped = {} if skipped is None else skipped
    for g in lib.sub("lu_table_template"):
        name = g.arg
        if name is None:
            raise LibertyError(f"{where}: lu_table_template without a name")
        variables = []
        for i in (1, 2, 3):
            v = g.get(f"variable_{i}", what=f"template {name}")
            if v is not None:
                variables.append(_str(v, where, f"template {name} variable_{i}"))
        idx = []
        unknown = [v for v in variables if v not in VARIABLE_QUANTITY]
        if unknown:
            # not a timing template (e.g. a driver waveform's): unusable, but no fault of the file
            skipped[name] = f"template {name}: unknown variable {unknown[0]!r}"
            continue
        for i, var in enumerate(variables, 1):
            unit = header.unit_for(VARIABLE_QUANTITY[var])
            raw = g.get(f"index_{i}", what=f"template {name}")
            idx.append(None if raw is None else tuple(
                unit.to_si(x) for x in _number_list(raw[0] if isinstance(raw, list) else raw,
                                                     where, f"template {name} index_{i}")))
        if name in out:
            raise LibertyError(f"{where}: template {name} defined twice")
        if len(variables) > 2:
            raise LibertyError(f"{where}: template {name}: 3-D templates are not supported")
        if not variables or idx[0] is None:
            raise LibertyError(f"{where}: template {name} has no variable_1/index_1")
        out[name] = Template(name, tuple(variables), idx[0], idx[1] if len(idx) > 1 else None)
    return out


def _table_from(g: _Node, templates: Mapping[str, Template], header: Header, where: str,
                what: str) -> Table:
    kind = TableKind(g.name)
    tname = g.arg
    what = f"{what} {kind}"
    if tname is None or tname == "scalar":
        raise LibertyError(f"{where}: {what}: scalar tables are not supported")
    tmpl = templates.get(tname)
    if tmpl is None:
        raise LibertyError(f"{where}: {what}: unknown template {tname!r}")
    units = [header.unit_for(VARIABLE_QUANTITY[v]) for v in tmpl.variables]
    idx = []
    for i in range(len(tmpl.variables)):
        raw = g.get(f"index_{i + 1}", what=what)
        if raw is None:
            idx.append(getattr(tmpl, f"index_{i + 1}"))
        else:
            idx.append(tuple(units[i].to_si(x) for x in
                             _number_list(raw[0] if isinstance(raw, list) else raw, where,
                                          f"{what} index_{i + 1}")))
        if idx[-1] is None:
            raise LibertyError(f"{where}: {what}: no index_{i + 1}")
    raw = g.need("values", what)
    rows = [_number_list(r, where, f"{what} values") for r in (raw if isinstance(raw, list) else [raw])]
    t = header.time_unit
    if len(idx) == 1:
        flat = [x for r in rows for x in r]
        table = Table(kind, tname, idx[0], None, tuple(t.to_si(x) for x in flat))
    else:
        table = Table(kind, tname, idx[0], idx[1], tuple(tuple(t.to_si(x) for x in r) for r in rows))
    fault = table.shape_fault()
    if fault:
        raise LibertyError(f"{where}: {what}: {fault}")
    return table


def _sequential_from(cell: _Node, where: str) -> Sequential | None:
    groups = cell.sub("ff") + cell.sub("latch") + cell.sub("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{where}: cell {cell.arg}: {len(groups)} ff/latch/statetable groups "
                           f"(one is supported)")
    g = groups[0]
    if len(g.args) != 2:
        raise LibertyError(f"{where}: cell {cell.arg}: {g.name} group needs two names, has {g.args}")
    w = f"cell {cell.arg} {g.name}"
    attrs = {k: _str(v, where, f"{w} {k}") for k, v in g.attrs}
    table = None
    if g.name == "statetable":
        table = _str(g.need("table", w), where, f"{w} table")
        del attrs["table"]
        # a long table may be written over several lines with '\' continuations: one line here
        table = " ".join(table.replace("\\\n", " ").split())
    return Sequential(g.name, (str(g.args[0]), str(g.args[1])), attrs, table)


def _test_cell_from(cell: _Node, where: str) -> TestCell | None:
    groups = cell.sub("test_cell")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{where}: cell {cell.arg}: {len(groups)} test_cell groups (one is allowed)")
    g = groups[0]
    w = f"cell {cell.arg} test_cell"
    pins = []
    for p in g.sub("pin"):
        if p.arg is None:
            raise LibertyError(f"{where}: {w}: pin without a name")
        wp = f"{w} pin {p.arg}"
        pins.append(TestPin(str(p.arg), _str(p.need("direction", wp), where, wp), _opt_str(p, "function", where, wp),
                            _opt_str(p, "signal_type", where, wp)))
    return TestCell(_sequential_from(g, where), tuple(pins))


def _pg_pins_from(cell: _Node, where: str) -> tuple[PgPin, ...]:
    out = []
    for g in cell.sub("pg_pin"):
        w = f"cell {cell.arg} pg_pin {g.arg}"
        out.append(PgPin(str(g.arg), _str(g.need("pg_type", w), where, w),
                         _str(g.need("voltage_name", w), where, w),
                         g.get("related_bias_pin", what=w), g.get("physical_connection", what=w)))
    return tuple(out)


def _opt_str(g: _Node, key: str, where: str, what: str) -> str | None:
    v = g.get(key, what=what)
    return None if v is None else _str(v, where, f"{what} {key}")


def _pin_basics(cell: _Node, g: _Node, where: str) -> dict:
    w = f"cell {cell.arg} pin {g.arg}"
    if g.arg is None:
        raise LibertyError(f"{where}: cell {cell.arg}: pin without a name")
    return dict(name=str(g.arg), direction=_str(g.need("direction", w), where, w),
                clock=_bool(g.get("clock", what=w), where, f"{w} clock"),
                function=_opt_str(g, "function", where, w),
                related_power_pin=_opt_str(g, "related_power_pin", where, w),
                related_ground_pin=_opt_str(g, "related_ground_pin", where, w),
                state_function=_opt_str(g, "state_function", where, w),
                internal_node=_opt_str(g, "internal_node", where, w))


def _timing_basics(cell: _Node, pin: _Node, t: _Node, where: str) -> tuple[str, dict]:
    w = f"cell {cell.arg} pin {pin.arg} timing"
    related = _str(t.need("related_pin", w), where, f"{w} related_pin")
    w = f"{w} from {related}"
    tt = _str(t.get("timing_type", "combinational", w), where, f"{w} timing_type")
    try:
        tt = TimingType(tt)
    except ValueError:
        raise LibertyError(f"{where}: {w}: unknown timing_type {tt!r}") from None
    sense = t.get("timing_sense", what=w)
    if sense is not None:
        try:
            sense = TimingSense(_str(sense, where, w))
        except ValueError:
            raise LibertyError(f"{where}: {w}: unknown timing_sense {sense!r}") from None
    vddp = t.get("violation_delay_degrade_pct", what=w)
    if vddp is not None:
        vddp = _num(vddp, where, f"{w} violation_delay_degrade_pct")
    return f"{w} {tt}", dict(related_pin=related, timing_type=tt, timing_sense=sense,
                             violation_delay_degrade_pct=vddp,
                             related_output_pin=_opt_str(t, "related_output_pin", where, w))


def _table_groups(t: _Node) -> list[_Node]:
    return [g for g in t.groups if g.name in TableKind._value2member_map_]


def _cell_from(cell: _Node, templates: Mapping[str, Template], header: Header, where: str) -> Cell:
    pins = []
    for g in cell.sub("pin"):
        basics = _pin_basics(cell, g, where)
        caps = {}
        for k in PIN_CAPACITANCES:
            v = g.get(k, what=f"cell {cell.arg} pin {g.arg}")
            caps[k] = None if v is None else header.capacitive_load_unit.to_si(
                _num(v, where, f"cell {cell.arg} pin {g.arg} {k}"))
        timings = []
        for t in g.sub("timing"):
            w, tb = _timing_basics(cell, g, t, where)
            tables = tuple(_table_from(x, templates, header, where, w) for x in _table_groups(t))
            timings.append(Timing(**tb, tables=tables))
        pins.append(Pin(**basics, timings=tuple(timings), **caps))
    area = _num(cell.need("area", f"cell {cell.arg}"), where, f"cell {cell.arg} area")
    return Cell(str(cell.arg), area, _opt_str(cell, "cell_footprint", where, f"cell {cell.arg}"),
                _sequential_from(cell, where), _pg_pins_from(cell, where), tuple(pins), _test_cell_from(cell, where))


# --------------------------------------------------------------------------------------------
# public readers

def read_header(path: str | Path, cache_dir: str | Path | None = None) -> Header:
    """The library-level conventions of a Liberty file (cached; see module doc)."""
    path, _, data = _cached(path, cache_dir)
    lib = _Node(data["header"], str(path))
    return _header_from(lib, data["vddp"], str(path))


def read_cell_conventions(path: str | Path, cell_name: str,
                          cache_dir: str | Path | None = None) -> CellConventions:
    """Groups and pin conventions of one cell and its timing arcs (no capacitances, areas or values)."""
    path, cell, data = _cell_plain(path, cell_name, cache_dir)
    where = str(path)
    header = _header_from(_Node(data["header"], where), data["vddp"], where)
    templates = _templates_from(_Node(data["header"], where), header, where)
    pins, arcs = [], []
    for g in cell.sub("pin"):
        pins.append(PinConvention(**_pin_basics(cell, g, where)))
        for t in g.sub("timing"):
            w, tb = _timing_basics(cell, g, t, where)
            tables = [_table_from(x, templates, header, where, w) for x in _table_groups(t)]
            if not tables:
                raise LibertyError(f"{where}: {w}: no timing tables")
            first = tables[0]
            for other in tables[1:]:
                if (other.template, other.index_1, other.index_2) != (first.template, first.index_1,
                                                                      first.index_2):
                    raise LibertyError(f"{where}: {w}: tables {first.kind} and {other.kind} differ "
                                       f"in template or index")
            arcs.append(Arc(str(g.arg), tb["related_pin"], tb["timing_type"], tb["timing_sense"],
                            tuple(sorted((x.kind for x in tables), key=_TABLE_ORDER.__getitem__)),
                            first.template, templates[first.template].variables,
                            first.index_1, first.index_2, tb["violation_delay_degrade_pct"],
                            tb["related_output_pin"]))
    return CellConventions(str(cell.arg), _opt_str(cell, "cell_footprint", where, f"cell {cell.arg}"),
                           _sequential_from(cell, where), _pg_pins_from(cell, where),
                           tuple(pins), tuple(arcs), _test_cell_from(cell, where))


def read_reference_tables(path: str | Path, cell_name: str, cache_dir: str | Path | None = None
                          ) -> dict[tuple[str, str, TimingType, TableKind], Table]:
    """Every timing table of one cell in SI, keyed by (pin, related_pin, timing_type, table_kind)."""
    path, cell, data = _cell_plain(path, cell_name, cache_dir)
    where = str(path)
    header = _header_from(_Node(data["header"], where), data["vddp"], where)
    templates = _templates_from(_Node(data["header"], where), header, where)
    out: dict = {}
    for g in cell.sub("pin"):
        for t in g.sub("timing"):
            w, tb = _timing_basics(cell, g, t, where)
            for x in _table_groups(t):
                key = (str(g.arg), tb["related_pin"], tb["timing_type"], TableKind(x.name))
                if key in out:
                    raise LibertyError(f"{where}: {w}: a second {x.name} table for pin {key[0]} "
                                       f"from {key[1]} {key[2]} (timing groups that differ only in "
                                       f"timing_sense or when cannot be told apart by the key)")
                out[key] = _table_from(x, templates, header, where, w)
    return out


def read_liberty_file(path: str | Path) -> Library:
    """Read a file written by :func:`write_liberty` back into the object model (not cached)."""
    path = Path(path)
    where = str(path)
    plain = _parse_file(path)
    lib = _Node(plain, where)
    vddp: dict[str, str] = {}
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                v = t.get("violation_delay_degrade_pct")
                if v is not None:
                    vddp.setdefault(json.dumps(v), f"cell {c.arg} pin {p.arg}")
    header = _header_from(lib, vddp, where)
    templates = _templates_from(lib, header, where)
    oc_name = lib.get("default_operating_conditions")
    ocs = {g.arg: g for g in lib.sub("operating_conditions")}
    if oc_name is None:
        if len(ocs) != 1:
            raise LibertyError(f"{where}: no default_operating_conditions and {len(ocs)} "
                               f"operating_conditions groups")
        oc_name = next(iter(ocs))
    if str(oc_name) not in ocs:
        raise LibertyError(f"{where}: default_operating_conditions {oc_name!r} names no "
                           f"operating_conditions group")
    g = ocs[str(oc_name)]
    w = f"operating_conditions {oc_name}"
    oc = OperatingConditions(str(oc_name), _num(g.need("process", w), where, f"{w} process"),
                             _num(g.need("voltage", w), where, f"{w} voltage"),
                             _num(g.need("temperature", w), where, f"{w} temperature"))
    vmap = tuple((str(v[0]), header.voltage_unit.to_si(_num(v[1], where, f"voltage_map {v[0]}")))
                 for v in lib.all("voltage_map"))
    cells = tuple(_cell_from(c, templates, header, where) for c in lib.sub("cell"))
    names = [c.name for c in cells]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LibertyError(f"{where}: cell {dup[0]} given twice")
    return Library(header.name, header, oc, vmap, tuple(templates.values()), cells, _notes_in(path.read_text()))


_NOTE = re.compile(r"^ {4}/\* (.*?) \*/$", re.MULTILINE | re.DOTALL)


def _notes_in(text: str) -> tuple[tuple[str, ...], ...]:
    """The comment blocks the writer puts at the top of the library group."""
    out = []
    for m in _NOTE.finditer(text):
        lines = m.group(1).split("\n")
        out.append(tuple([lines[0]] + [re.sub(r"^ {4} \* ", "", x) for x in lines[1:]]))
    return tuple(out)
