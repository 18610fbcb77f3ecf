"""The Liberty object model (part of :mod:`cellar_watch.liberty`).

Templates, tables, timing groups, pins, the sequential group (ff, latch or statetable), cells,
libraries, and the conventions of one shipped cell. Everything is SI (s, F, V, A, W, ohm).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, Mapping, Sequence

from .vocab import Header, LibertyError, TableKind, TimingSense, TimingType

# Sequential attributes written in this order (the rest follow sorted by name).
_SEQ_ORDER = ("clocked_on", "clocked_on_also", "enable", "enable_also", "data_in", "next_state",
              "clear", "preset", "clear_preset_var1", "clear_preset_var2")
_SEQ_EXPRESSIONS = ("clocked_on", "clocked_on_also", "enable", "enable_also", "data_in",
                    "next_state", "clear", "preset")
SEQUENTIAL_KINDS = ("ff", "latch", "statetable")


# --------------------------------------------------------------------------------------------
# object model


def _floats(xs: Iterable[float] | None) -> tuple[float, ...] | None:
    return None if xs is None else tuple(float(x) for x in xs)


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None = None

    def __post_init__(self):
        object.__setattr__(self, "variables", tuple(self.variables))
        object.__setattr__(self, "index_1", _floats(self.index_1))
        object.__setattr__(self, "index_2", _floats(self.index_2))


_TEMPLATE_STYLE = {
    ("input_net_transition", "total_output_net_capacitance"): lambda n1, n2: f"del_1_{n1}_{n2}",
    ("related_pin_transition", "constrained_pin_transition"): lambda n1, n2: f"vio_{n1}_{n2}_1",
    ("related_pin_transition",): lambda n1, n2: f"constraint_{n1}_0_1",
}


def template_for(variables: Sequence[str], index_1: Sequence[float],
                 index_2: Sequence[float] | None = None) -> Template:
    """A template named in the kit's style for these variables and index sizes (indices in SI).

    input_net_transition x total_output_net_capacitance 7x7 -> del_1_7_7;
    related_pin_transition x constrained_pin_transition 3x3 -> vio_3_3_1;
    related_pin_transition (1-D, e.g. min_pulse_width) 3 -> constraint_3_0_1.
    """
    variables = tuple(variables)
    style = _TEMPLATE_STYLE.get(variables)
    if style is None:
        raise LibertyError(f"no template naming for variables {variables} "
                           f"(known: {', '.join(' x '.join(v) for v in _TEMPLATE_STYLE)})")
    if (index_2 is None) != (len(variables) == 1):
        raise LibertyError(f"template for {variables}: {len(variables)} variable(s) but "
                           f"{'no' if index_2 is None else 'an'} index_2")
    if not index_1 or (index_2 is not None and not index_2):
        raise LibertyError(f"template for {variables}: empty index")
    return Template(style(len(index_1), len(index_2) if index_2 is not None else 0),
                    variables, index_1, index_2)


@dataclass(frozen=True)
class Table:
    """One timing table in SI. ``values`` follows the grid: 1-D a value per index_1 entry, 2-D a row per
    index_1 entry with a column per index_2 entry."""
    kind: TableKind
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    values: tuple

    def __post_init__(self):
        object.__setattr__(self, "kind", TableKind(self.kind))
        object.__setattr__(self, "index_1", _floats(self.index_1))
        object.__setattr__(self, "index_2", _floats(self.index_2))
        if self.index_2 is None:
            object.__setattr__(self, "values", _floats(self.values))
        else:
            object.__setattr__(self, "values", tuple(_floats(r) for r in self.values))

    def shape_fault(self) -> str | None:
        n1 = len(self.index_1)
        if n1 == 0:
            return "empty index_1"
        if len(self.values) != n1:
            return f"{len(self.values)} value rows for {n1} index_1 entries"
        if self.index_2 is not None:
            n2 = len(self.index_2)
            if n2 == 0:
                return "empty index_2"
            bad = [len(r) for r in self.values if len(r) != n2]
            if bad:
                return f"a row of {bad[0]} values for {n2} index_2 entries"
        return None


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_type: TimingType
    timing_sense: TimingSense | None = None
    tables: tuple[Table, ...] = ()
    violation_delay_degrade_pct: float | None = None
    related_output_pin: str | None = None     # e.g. the kit's min_pulse_width groups: "Q"

    def __post_init__(self):
        object.__setattr__(self, "timing_type", TimingType(self.timing_type))
        if self.timing_sense is not None:
            object.__setattr__(self, "timing_sense", TimingSense(self.timing_sense))
        object.__setattr__(self, "tables", tuple(self.tables))
        if self.violation_delay_degrade_pct is not None:
            object.__setattr__(self, "violation_delay_degrade_pct",
                               float(self.violation_delay_degrade_pct))

    def table(self, kind: str) -> Table:
        for t in self.tables:
            if t.kind == kind:
                return t
        raise KeyError(f"timing {self.timing_type} from {self.related_pin} has no {kind} table")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool | None = None
    function: str | None = None
    capacitance: float | None = None          # F
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    timings: tuple[Timing, ...] = ()
    rise_capacitance: float | None = None     # F
    fall_capacitance: float | None = None     # F
    state_function: str | None = None         # e.g. a clock gate's output: "(CLK*M0)"
    internal_node: str | None = None          # an internal pin's statetable node: "M0"

    def __post_init__(self):
        object.__setattr__(self, "timings", tuple(self.timings))
        for k in PIN_CAPACITANCES:
            if getattr(self, k) is not None:
                object.__setattr__(self, k, float(getattr(self, k)))


PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass(frozen=True)
class Sequential:
    """The one state-holding group of a cell: an ff, a latch or a statetable.

    ff / latch: ``names`` are the group's two state names (``("IQ", "IQ_N")``), ``attrs`` its
    attributes (Liberty strings: clocked_on, next_state, enable, data_in, clear, ...); no ``table``.

    statetable (the clock gates dlclkp, sdlclkp): ``names`` are the group's two argument strings as
    in the file, the space-separated input node names and the space-separated internal node names
    (``("CLK GATE", "M0")``, see :attr:`input_nodes`, :attr:`internal_nodes`); ``table`` is the text
    of its ``table`` attribute, comma-separated rows ``inputs : current state : next state``
    (``"L L : - : L,L H : - : H,H - : - : N"``); ``attrs`` holds any other attribute of the group
    (none in the kit). Each internal node is a pin of the cell with direction "internal" and
    ``internal_node`` naming the node; an output follows it through its ``state_function``.
    """
    kind: str                                  # 'ff' | 'latch' | 'statetable'
    names: tuple[str, str]
    attrs: tuple[tuple[str, str], ...] = ()
    table: str | None = None                   # statetable only

    def __post_init__(self):
        if self.kind not in SEQUENTIAL_KINDS:
            raise LibertyError(f"sequential kind must be 'ff', 'latch' or 'statetable', not {self.kind!r}")
        if (self.kind == "statetable") != (self.table is not None):
            raise LibertyError("a statetable group needs a table" if self.kind == "statetable"
                               else f"an {self.kind} group cannot have a table" if self.kind == "ff"
                               else f"a {self.kind} group cannot have a table")
        if self.table is not None:
            if not isinstance(self.table, str) or not self.table.strip():
                raise LibertyError(f"statetable {tuple(self.names)}: table must be non-empty text, "
                                   f"not {self.table!r}")
        object.__setattr__(self, "names", tuple(self.names))
        items = dict(self.attrs.items() if isinstance(self.attrs, Mapping) else self.attrs)
        order = sorted(items, key=lambda k: (_SEQ_ORDER.index(k) if k in _SEQ_ORDER else len(_SEQ_ORDER), k))
        object.__setattr__(self, "attrs", tuple((k, str(items[k])) for k in order))

    def get(self, key: str, default: str | None = None) -> str | None:
        return dict(self.attrs).get(key, default)

    @property
    def input_nodes(self) -> tuple[str, ...]:
        """A statetable's input node names (``("CLK", "GATE")``)."""
        return tuple(self.names[0].split()) if self.kind == "statetable" else ()

    @property
    def internal_nodes(self) -> tuple[str, ...]:
        """A statetable's internal node names (``("M0",)``)."""
        return tuple(self.names[1].split()) if self.kind == "statetable" else ()


@dataclass(frozen=True)
class TestPin:
    """A pin of a ``test_cell`` group: direction, the non-scan function of an output and the
    pin's ``signal_type`` (test_scan_in, test_scan_enable, test_scan_out, ...)."""
    name: str
    direction: str
    function: str | None = None
    signal_type: str | None = None


@dataclass(frozen=True)
class TestCell:
    """A cell's ``test_cell`` group (scan flops): the cell's behaviour with its scan pins
    inactive (an ff whose next_state is the functional data) and the scan pins by signal_type."""
    sequential: Sequential | None
    pins: tuple[TestPin, ...]

    def __post_init__(self):
        object.__setattr__(self, "pins", tuple(self.pins))

    def pin(self, name: str) -> TestPin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"test_cell has no pin {name}")


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    footprint: str | None
    sequential: Sequential | None
    pg_pins: tuple[PgPin, ...]
    pins: tuple[Pin, ...]
    test_cell: TestCell | None = None

    def __post_init__(self):
        object.__setattr__(self, "pg_pins", tuple(self.pg_pins))
        object.__setattr__(self, "pins", tuple(self.pins))
        object.__setattr__(self, "area", float(self.area))

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"cell {self.name} has no pin {name}")


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float          # V
    temperature: float      # degC


@dataclass(frozen=True)
class Library:
    name: str
    header: Header
    operating_conditions: OperatingConditions
    voltage_map: tuple[tuple[str, float], ...]
    templates: tuple[Template, ...]
    cells: tuple[Cell, ...]
    notes: tuple[tuple[str, ...], ...] = ()     # comment blocks at the top of the library group

    def __post_init__(self):
        notes = tuple(tuple(str(x) for x in n) for n in self.notes)
        for n in notes:
            if not n or any("*/" in x or "/*" in x or "\n" in x for x in n):
                raise LibertyError(f"library {self.name}: a note must be non-empty lines without comment markers")
        object.__setattr__(self, "notes", notes)
        vm = self.voltage_map.items() if isinstance(self.voltage_map, Mapping) else self.voltage_map
        object.__setattr__(self, "voltage_map", tuple((str(n), float(v)) for n, v in vm))
        object.__setattr__(self, "templates", tuple(self.templates))
        object.__setattr__(self, "cells", tuple(self.cells))

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(f"library {self.name} has no cell {name}")

    def template(self, name: str) -> Template:
        for t in self.templates:
            if t.name == name:
                return t
        raise KeyError(f"library {self.name} has no template {name}")


# conventions of one shipped cell ------------------------------------------------------------

@dataclass(frozen=True)
class PinConvention:
    name: str
    direction: str
    clock: bool | None
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    state_function: str | None = None
    internal_node: str | None = None

    def to_pin(self, capacitance: float | None = None, timings: Iterable[Timing] = ()) -> Pin:
        return Pin(self.name, self.direction, self.clock, self.function, capacitance,
                   self.related_power_pin, self.related_ground_pin, tuple(timings),
                   state_function=self.state_function, internal_node=self.internal_node)


@dataclass(frozen=True)
class Arc:
    """One timing group of a cell: which tables it carries and on which grid (SI)."""
    pin: str
    related_pin: str
    timing_type: TimingType
    timing_sense: TimingSense | None
    table_kinds: tuple[TableKind, ...]
    template: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    violation_delay_degrade_pct: float | None = None
    related_output_pin: str | None = None


@dataclass(frozen=True)
class CellConventions:
    name: str
    footprint: str | None
    sequential: Sequential | None
    pg_pins: tuple[PgPin, ...]
    pins: tuple[PinConvention, ...]
    arcs: tuple[Arc, ...]
    test_cell: TestCell | None = None

    def pin(self, name: str) -> PinConvention:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"cell {self.name} has no pin {name}")
