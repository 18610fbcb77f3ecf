"""Liberty in and out: the shipped library's conventions, its tables as a reference, and our own files.

Reading
    ``read_header(path)``               library-level conventions (units, thresholds, derate, ...)
    ``read_cell_conventions(path, c)``  the groups and pin conventions of one cell, and its timing arcs
    ``read_reference_tables(path, c)``  the timing tables of one cell in SI (for the comparison gate)
    ``read_liberty_file(path)``         a file written by :func:`write_liberty`, back into the object model

The shipped Liberty is large (liberty-parser needs ~8 s for it): what is read from a file is cached as
JSON in a cache folder (argument ``cache_dir``, else ``$CELLAR_WATCH_CACHE``, else ``build/cache``) keyed
by the file's resolved path, mtime and size. One parse fills the cache for the header and every cell.

Writing
    ``write_liberty(lib)``  deterministic text: fixed group/attribute order, 10 significant digits,
    SI converted to the header's units. ``merge(libs_or_paths, name)`` joins per-cell files of one point
    group by group, refusing fragments whose conventions differ.

Inside the object model everything is SI (s, F, V, A, W, ohm); units only appear when writing.
Table values follow the index grid: a 1-D table has one value per index_1 entry, a 2-D table has one
row per index_1 entry and one column per index_2 entry.
"""
from __future__ import annotations

import dataclasses
import difflib
import hashlib
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from enum import StrEnum
from pathlib import Path
from typing import Any, Iterable, Mapping, Sequence

__all__ = [
    "LibertyError", "LibertyMergeError",
    "TimingType", "TimingSense", "TableKind", "RISE_FALL",
    "Unit", "Define", "Header", "Table", "Template", "Timing", "Pin", "PgPin", "Sequential", "Cell",
    "OperatingConditions", "Library", "PinConvention", "Arc", "CellConventions",
    "template_for", "read_header", "read_cell_conventions", "read_reference_tables",
    "read_liberty_file", "write_liberty", "merge", "format_number", "CACHE_ENV",
]

CACHE_ENV = "CELLAR_WATCH_CACHE"
DEFAULT_CACHE = Path("build") / "cache"
_CACHE_VERSION = 1
RISE_FALL = ("rise", "fall")


class LibertyError(ValueError):
    """A Liberty file or object is unusable; the message names the file (or object) and the fault."""


class LibertyMergeError(LibertyError):
    """Fragments that cannot be merged into one library."""


# --------------------------------------------------------------------------------------------
# Liberty vocabulary


class TimingType(StrEnum):
    COMBINATIONAL = "combinational"
    COMBINATIONAL_RISE = "combinational_rise"
    COMBINATIONAL_FALL = "combinational_fall"
    THREE_STATE_ENABLE = "three_state_enable"
    THREE_STATE_DISABLE = "three_state_disable"
    THREE_STATE_ENABLE_RISE = "three_state_enable_rise"
    THREE_STATE_ENABLE_FALL = "three_state_enable_fall"
    THREE_STATE_DISABLE_RISE = "three_state_disable_rise"
    THREE_STATE_DISABLE_FALL = "three_state_disable_fall"
    RISING_EDGE = "rising_edge"
    FALLING_EDGE = "falling_edge"
    PRESET = "preset"
    CLEAR = "clear"
    SETUP_RISING = "setup_rising"
    SETUP_FALLING = "setup_falling"
    HOLD_RISING = "hold_rising"
    HOLD_FALLING = "hold_falling"
    RECOVERY_RISING = "recovery_rising"
    RECOVERY_FALLING = "recovery_falling"
    REMOVAL_RISING = "removal_rising"
    REMOVAL_FALLING = "removal_falling"
    SKEW_RISING = "skew_rising"
    SKEW_FALLING = "skew_falling"
    NON_SEQ_SETUP_RISING = "non_seq_setup_rising"
    NON_SEQ_SETUP_FALLING = "non_seq_setup_falling"
    NON_SEQ_HOLD_RISING = "non_seq_hold_rising"
    NON_SEQ_HOLD_FALLING = "non_seq_hold_falling"
    NOCHANGE_HIGH_HIGH = "nochange_high_high"
    NOCHANGE_HIGH_LOW = "nochange_high_low"
    NOCHANGE_LOW_HIGH = "nochange_low_high"
    NOCHANGE_LOW_LOW = "nochange_low_low"
    MIN_PULSE_WIDTH = "min_pulse_width"
    MINIMUM_PERIOD = "minimum_period"
    MAX_CLOCK_TREE_PATH = "max_clock_tree_path"
    MIN_CLOCK_TREE_PATH = "min_clock_tree_path"

    @property
    def is_constraint(self) -> bool:
        return self.value.startswith(("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_",
                                      "nochange_")) or self in (TimingType.MIN_PULSE_WIDTH,
                                                               TimingType.MINIMUM_PERIOD)


class TimingSense(StrEnum):
    POSITIVE_UNATE = "positive_unate"
    NEGATIVE_UNATE = "negative_unate"
    NON_UNATE = "non_unate"


def _rf(rf: str) -> str:
    if rf not in RISE_FALL:
        raise ValueError(f"rise/fall must be 'rise' or 'fall', not {rf!r}")
    return rf


class TableKind(StrEnum):
    CELL_RISE = "cell_rise"
    CELL_FALL = "cell_fall"
    RISE_TRANSITION = "rise_transition"
    FALL_TRANSITION = "fall_transition"
    RISE_CONSTRAINT = "rise_constraint"
    FALL_CONSTRAINT = "fall_constraint"

    @classmethod
    def cell(cls, rf: str) -> "TableKind":
        return cls(f"cell_{_rf(rf)}")

    @classmethod
    def transition(cls, rf: str) -> "TableKind":
        return cls(f"{_rf(rf)}_transition")

    @classmethod
    def constraint(cls, rf: str) -> "TableKind":
        return cls(f"{_rf(rf)}_constraint")

    @property
    def is_constraint(self) -> bool:
        return self.value.endswith("_constraint")

    @property
    def rf(self) -> str:
        return "rise" if "rise" in self.value else "fall"


_TABLE_ORDER = {k: i for i, k in enumerate((TableKind.CELL_RISE, TableKind.RISE_TRANSITION,
                                             TableKind.CELL_FALL, TableKind.FALL_TRANSITION,
                                             TableKind.RISE_CONSTRAINT, TableKind.FALL_CONSTRAINT))}

# What each table variable measures (its SI quantity), for unit conversion.
VARIABLE_QUANTITY = {
    "input_net_transition": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "output_net_transition": "time",
    "total_output_net_capacitance": "capacitance",
    "normalized_voltage": None,
    "related_out_total_output_net_capacitance": "capacitance",
}

# Sequential attributes written in this order (the rest follow sorted by name).
_SEQ_ORDER = ("clocked_on", "clocked_on_also", "enable", "enable_also", "data_in", "next_state",
              "clear", "preset", "clear_preset_var1", "clear_preset_var2")
_SEQ_EXPRESSIONS = ("clocked_on", "clocked_on_also", "enable", "enable_also", "data_in",
                    "next_state", "clear", "preset")


# --------------------------------------------------------------------------------------------
# numbers and units

def format_number(x: float) -> str:
    """The one float format of the writer: 10 significant digits, no locale, no '-0'."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise LibertyError(f"not a finite number: {x!r}")
    s = format(float(x), ".10g")
    return "0" if s in ("-0", "0") else s


_PREFIX_EXP = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}
_UNIT_SUFFIX = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
                "leakage_power_unit": "W", "pulling_resistance_unit": "ohm",
                "capacitive_load_unit": "f"}
_UNIT_RE = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([fpnumkM]?)(s|V|A|W|ohm|f)\s*$")


@dataclass(frozen=True)
class Unit:
    """A Liberty unit: its text as in the header (``1ns``; the load unit as ``1pf``) and its SI scale."""
    text: str
    scale: float

    @classmethod
    def parse(cls, attr: str, text: str) -> "Unit":
        m = _UNIT_RE.match(text)
        want = _UNIT_SUFFIX[attr]
        if not m or m.group(3) != want:
            example = "1pf" if want == "f" else f"1n{want}"
            raise ValueError(f"{attr} {text!r} is not a unit of the form {example}")
        mult, prefix = m.group(1), m.group(2)
        if float(mult) <= 0:
            raise ValueError(f"{attr} {text!r} has a non-positive multiplier")
        mult = format_number(float(mult))
        return cls(f"{mult}{prefix}{want}", float(f"{mult}e{_PREFIX_EXP[prefix]}"))

    def to_si(self, x: float) -> float:
        """Decimal arithmetic so that 0.01 ns becomes 1e-11 s, not 1.0000000000000001e-11."""
        return float(Decimal(repr(float(x))) * Decimal(repr(self.scale)))

    def from_si(self, x: float) -> float:
        return float(Decimal(repr(float(x))) / Decimal(repr(self.scale)))


@dataclass(frozen=True)
class Define:
    attribute: str
    group: str
    type: str


_THRESHOLDS = tuple(f"{what}_pct_{rf}" for what in ("input_threshold", "output_threshold",
                                                    "slew_lower_threshold", "slew_upper_threshold")
                    for rf in RISE_FALL)
_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
          "leakage_power_unit", "capacitive_load_unit")


@dataclass(frozen=True)
class Header:
    """Library-level conventions. Threshold attributes are the header's percents; ``frac`` scales them."""
    name: str
    delay_model: str
    time_unit: Unit
    voltage_unit: Unit
    current_unit: Unit
    pulling_resistance_unit: Unit
    leakage_power_unit: Unit
    capacitive_load_unit: Unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    violation_delay_degrade_pct: float | None = None
    defines: tuple[Define, ...] = ()
    voltage_map_names: tuple[str, ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "defines", tuple(Define(*d) if not isinstance(d, Define) else d
                                                  for d in self.defines))
        object.__setattr__(self, "voltage_map_names", tuple(self.voltage_map_names))

    def frac(self, name: str) -> float:
        """A percent attribute as a fraction: ``frac('slew_lower_threshold_pct_rise') -> 0.2``."""
        if name not in _THRESHOLDS and name != "violation_delay_degrade_pct":
            raise KeyError(f"{name!r} is not a percent attribute of the header "
                           f"(known: {', '.join(_THRESHOLDS)}, violation_delay_degrade_pct)")
        value = getattr(self, name)
        if value is None:
            raise LibertyError(f"library {self.name}: header has no {name}")
        return value / 100.0

    def slew_fracs(self, rf: str) -> tuple[float, float]:
        """(lower, upper) slew thresholds of a rising or falling edge as fractions of the swing."""
        return (self.frac(f"slew_lower_threshold_pct_{_rf(rf)}"),
                self.frac(f"slew_upper_threshold_pct_{rf}"))

    def unit_for(self, quantity: str | None) -> Unit:
        if quantity is None:
            return Unit("1", 1.0)
        return {"time": self.time_unit, "capacitance": self.capacitive_load_unit,
                "voltage": self.voltage_unit, "current": self.current_unit,
                "power": self.leakage_power_unit, "resistance": self.pulling_resistance_unit}[quantity]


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
    """An ff or latch group: its two state names and its attributes (Liberty strings)."""
    kind: str                                  # 'ff' | 'latch'
    names: tuple[str, str]
    attrs: tuple[tuple[str, str], ...] = ()

    def __post_init__(self):
        if self.kind not in ("ff", "latch"):
            raise LibertyError(f"sequential kind must be 'ff' or 'latch', not {self.kind!r}")
        object.__setattr__(self, "names", tuple(self.names))
        items = dict(self.attrs.items() if isinstance(self.attrs, Mapping) else self.attrs)
        order = sorted(items, key=lambda k: (_SEQ_ORDER.index(k) if k in _SEQ_ORDER else len(_SEQ_ORDER), k))
        object.__setattr__(self, "attrs", tuple((k, str(items[k])) for k in order))

    def get(self, key: str, default: str | None = None) -> str | None:
        return dict(self.attrs).get(key, default)


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    footprint: str | None
    sequential: Sequential | None
    pg_pins: tuple[PgPin, ...]
    pins: tuple[Pin, ...]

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

    def to_pin(self, capacitance: float | None = None, timings: Iterable[Timing] = ()) -> Pin:
        return Pin(self.name, self.direction, self.clock, self.function, capacitance,
                   self.related_power_pin, self.related_ground_pin, tuple(timings))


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

    def pin(self, name: str) -> PinConvention:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"cell {self.name} has no pin {name}")


# --------------------------------------------------------------------------------------------
# a plain, JSON-able form of liberty-parser groups: [name, args, attrs, groups, defines]

_SKIP_GROUPS = {"internal_power", "leakage_power", "wire_load", "normalized_driver_waveform",
                "power_lut_template", "ccsn_first_stage", "ccsn_last_stage", "receiver_capacitance",
                "output_current_rise", "output_current_fall"}


def _plain_value(v: Any) -> Any:
    from liberty.types import EscapedString, WithUnit
    if isinstance(v, EscapedString):
        return str(v.value)
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, WithUnit):
        return f"{format_number(float(v.value))}{v.unit}"
    if isinstance(v, list):
        return [_plain_value(x) for x in v]
    if hasattr(v, "value") and isinstance(getattr(v, "value"), str):
        return v.value
    return str(v)


def _plain(group) -> list:
    return [group.group_name, [_plain_value(a) for a in group.args],
            [[a.name, _plain_value(a.value)] for a in group.attributes],
            [_plain(g) for g in group.groups if g.group_name not in _SKIP_GROUPS],
            [[d.attribute_name, d.group_name, d.attribute_type] for d in group.defines]]


class _Node:
    """Read-only view of a plain group with the file it came from (for error messages)."""
    __slots__ = ("name", "args", "attrs", "groups", "defines", "where")

    def __init__(self, plain: list, where: str):
        self.name, self.args, self.attrs = plain[0], plain[1], plain[2]
        self.groups = [_Node(g, where) for g in plain[3]]
        self.defines = plain[4]
        self.where = where

    @property
    def arg(self) -> str | None:
        return str(self.args[0]) if self.args else None

    def all(self, key: str) -> list:
        return [v for k, v in self.attrs if k == key]

    def get(self, key: str, default: Any = None, what: str = "") -> Any:
        vals = self.all(key)
        if len(vals) > 1:
            raise LibertyError(f"{self.where}: {what or self.label()}: {key} given {len(vals)} times")
        return vals[0] if vals else default

    def need(self, key: str, what: str = "") -> Any:
        v = self.get(key, what=what)
        if v is None:
            raise LibertyError(f"{self.where}: {what or self.label()} has no {key}")
        return v

    def sub(self, name: str) -> list["_Node"]:
        return [g for g in self.groups if g.name == name]

    def label(self) -> str:
        return f"{self.name} ({', '.join(map(str, self.args))})"


def _num(v: Any, where: str, what: str) -> float:
    try:
        x = float(v[0] if isinstance(v, list) and len(v) == 1 else v)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {what} is not a number: {v!r}") from None
    if not math.isfinite(x):
        raise LibertyError(f"{where}: {what} is not finite: {v!r}")
    return x


def _str(v: Any, where: str, what: str) -> str:
    if isinstance(v, list) or v is None:
        raise LibertyError(f"{where}: {what} is not a string: {v!r}")
    return format_number(v) if isinstance(v, float) else str(v)


def _bool(v: Any, where: str, what: str) -> bool | None:
    if v is None:
        return None
    s = str(v).lower()
    if s not in ("true", "false"):
        raise LibertyError(f"{where}: {what} must be true or false, not {v!r}")
    return s == "true"


def _number_list(v: Any, where: str, what: str) -> list[float]:
    """index_1("a, b, c") or values("a, b", "c, d") rows -> list of floats of one string."""
    if isinstance(v, float):
        return [v]
    parts = [p.strip() for p in str(v).replace("\\", " ").split(",")]
    try:
        out = [float(p) for p in parts if p]
    except ValueError:
        raise LibertyError(f"{where}: {what}: not a list of numbers: {v!r}") from None
    if not all(math.isfinite(x) for x in out):
        raise LibertyError(f"{where}: {what}: not finite: {v!r}")
    return out


# --------------------------------------------------------------------------------------------
# parsing and the cache

def _parse_file(path: Path) -> list:
    """Parse a Liberty file into its plain form (one library group)."""
    from liberty.parser import parse_liberty
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read: {e}") from None
    try:
        group = parse_liberty(text)
    except Exception as e:   # liberty-parser raises assorted types on bad syntax
        raise LibertyError(f"{path}: not valid Liberty: {e}") from None
    if group.group_name != "library":
        raise LibertyError(f"{path}: top group is {group.group_name!r}, not library")
    return _plain(group)


def _cache_root(cache_dir: str | Path | None) -> Path:
    return Path(cache_dir or os.environ.get(CACHE_ENV) or DEFAULT_CACHE)


def _file_key(path: Path) -> str:
    try:
        st = path.stat()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    ident = f"{_CACHE_VERSION}|{path.resolve()}|{st.st_mtime_ns}|{st.st_size}"
    return f"{path.name}.{hashlib.sha256(ident.encode()).hexdigest()[:16]}"


_MEMO: dict[tuple[str, str], Any] = {}


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", name)


def _fill_cache(path: Path, folder: Path) -> dict:
    """Parse once; store the library group without cells, and each cell, as JSON."""
    plain = _parse_file(path)
    cells = [g for g in plain[3] if g[0] == "cell"]
    head = [plain[0], plain[1], plain[2], [g for g in plain[3] if g[0] != "cell"], plain[4]]
    # violation_delay_degrade_pct is given on timing groups: record every value with one place.
    vddp: dict[str, str] = {}
    for c in cells:
        for p in c[3]:
            for t in p[3]:
                if t[0] != "timing":
                    continue
                for k, v in t[2]:
                    if k == "violation_delay_degrade_pct":
                        vddp.setdefault(json.dumps(v), f"cell {c[1][0] if c[1] else '?'} pin "
                                                      f"{p[1][0] if p[1] else '?'}")
    data = {"header": head, "vddp": vddp, "cells": sorted(str(c[1][0]) for c in cells if c[1])}
    try:
        folder.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=folder.name + ".", dir=folder.parent))
        (tmp / "cells").mkdir()
        for c in cells:
            if c[1]:
                (tmp / "cells" / f"{_safe(str(c[1][0]))}.json").write_text(json.dumps(c))
        (tmp / "library.json").write_text(json.dumps(data))
        try:
            os.rename(tmp, folder)
        except OSError:          # another process filled it first
            import shutil
            shutil.rmtree(tmp, ignore_errors=True)
    except OSError:
        pass                     # an unwritable cache only costs time
    by_name = {str(c[1][0]): c for c in cells if c[1]}
    data["_cells"] = by_name
    return data


def _cached(path: str | Path, cache_dir: str | Path | None) -> tuple[Path, Path, dict]:
    path = Path(path)
    key = _file_key(path)
    folder = _cache_root(cache_dir) / key
    memo = _MEMO.get((str(folder), "library"))
    if memo is None:
        try:
            memo = json.loads((folder / "library.json").read_text())
        except (OSError, ValueError):
            memo = _fill_cache(path, folder)
        _MEMO[(str(folder), "library")] = memo
    return path, folder, memo


def _cell_plain(path: str | Path, cell_name: str, cache_dir) -> tuple[Path, _Node, dict]:
    path, folder, data = _cached(path, cache_dir)
    if cell_name not in data["cells"]:
        near = difflib.get_close_matches(cell_name, data["cells"], n=5, cutoff=0.8)
        raise LibertyError(f"{path}: no cell {cell_name!r}"
                           + (f" (similar: {', '.join(near)})" if near else ""))
    plain = data.get("_cells", {}).get(cell_name)
    if plain is None:
        memo_key = (str(folder), "cell:" + cell_name)
        plain = _MEMO.get(memo_key)
        if plain is None:
            try:
                plain = json.loads((folder / "cells" / f"{_safe(cell_name)}.json").read_text())
            except (OSError, ValueError):
                _MEMO.pop((str(folder), "library"), None)
                plain = _fill_cache(path, folder)["_cells"][cell_name]
            _MEMO[memo_key] = plain
    return path, _Node(plain, str(path)), data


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
    groups = cell.sub("ff") + cell.sub("latch")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{where}: cell {cell.arg}: {len(groups)} ff/latch groups (one is supported)")
    g = groups[0]
    if len(g.args) != 2:
        raise LibertyError(f"{where}: cell {cell.arg}: {g.name} group needs two names, has {g.args}")
    attrs = {k: _str(v, where, f"cell {cell.arg} {g.name} {k}") for k, v in g.attrs}
    return Sequential(g.name, (str(g.args[0]), str(g.args[1])), attrs)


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
                related_ground_pin=_opt_str(g, "related_ground_pin", where, w))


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
                             violation_delay_degrade_pct=vddp)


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
                _sequential_from(cell, where), _pg_pins_from(cell, where), tuple(pins))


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
            ro = t.get("related_output_pin", what=w)
            arcs.append(Arc(str(g.arg), tb["related_pin"], tb["timing_type"], tb["timing_sense"],
                            tuple(sorted((x.kind for x in tables), key=_TABLE_ORDER.__getitem__)),
                            first.template, templates[first.template].variables,
                            first.index_1, first.index_2, tb["violation_delay_degrade_pct"],
                            None if ro is None else str(ro)))
    return CellConventions(str(cell.arg), _opt_str(cell, "cell_footprint", where, f"cell {cell.arg}"),
                           _sequential_from(cell, where), _pg_pins_from(cell, where),
                           tuple(pins), tuple(arcs))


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


# --------------------------------------------------------------------------------------------
# writer

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*(?:\[\d+\])?")
_EXPR_OK = re.compile(r"^[\sA-Za-z0-9_.\[\]!'&|^+*()]*$")


def _names_in(expr: str, where: str) -> list[str]:
    if not _EXPR_OK.match(expr):
        raise LibertyError(f"{where}: {expr!r} is not a Boolean expression of pin names")
    return _IDENT.findall(expr)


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
            known |= set(seq.names)
            for k, v in seq.attrs:
                if k in _SEQ_EXPRESSIONS:
                    for n in _names_in(v, f"{wc} {seq.kind} {k}"):
                        if n not in known:
                            raise LibertyError(f"{wc}: {seq.kind} {k} {v!r} names {n}, which is "
                                               f"neither a pin nor a state of the cell")
            need = ("clocked_on", "next_state") if seq.kind == "ff" else ("enable", "data_in")
            for k in need:
                if seq.get(k) is None:
                    raise LibertyError(f"{wc}: {seq.kind} group has no {k}")
        for p in cell.pins:
            wp = f"{wc} pin {p.name}"
            if p.direction not in ("input", "output", "inout", "internal"):
                raise LibertyError(f"{wp}: direction {p.direction!r}")
            if p.function is not None:
                for n in _names_in(p.function, f"{wp} function"):
                    if n not in known:
                        raise LibertyError(f"{wp}: function {p.function!r} names {n}, which is "
                                           f"neither a pin nor a state of the cell")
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
            s = cell.sequential
            o.open(f"{s.kind} ({_q(s.names[0])}, {_q(s.names[1])})")
            for k, v in s.attrs:
                o.attr(k, _q(v))
            o.close()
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
            if p.function is not None:
                o.attr("function", _q(p.function))
            if p.related_power_pin is not None:
                o.attr("related_power_pin", _q(p.related_power_pin))
            if p.related_ground_pin is not None:
                o.attr("related_ground_pin", _q(p.related_ground_pin))
            for t in sorted(p.timings, key=lambda t: (t.related_pin, t.timing_type.value)):
                o.open("timing ()")
                o.attr("related_pin", _q(t.related_pin))
                o.attr("timing_type", _q(t.timing_type.value))
                if t.timing_sense is not None:
                    o.attr("timing_sense", _q(t.timing_sense.value))
                if t.violation_delay_degrade_pct is not None:
                    o.attr("violation_delay_degrade_pct", format_number(t.violation_delay_degrade_pct))
                for x in sorted(t.tables, key=lambda x: _TABLE_ORDER[x.kind]):
                    _write_table(o, x, templates[x.template], h)
                o.close()
            o.close()
        o.close()
    o.close()
    return "\n".join(o.lines) + "\n"


# --------------------------------------------------------------------------------------------
# merge

def _header_faults(a: Header, b: Header) -> list[str]:
    out = []
    for f in dataclasses.fields(Header):
        if f.name == "name":
            continue
        va, vb = getattr(a, f.name), getattr(b, f.name)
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
    header = dataclasses.replace(first.header, name=name)
    notes = []
    for _, lib in items:
        notes += [n for n in lib.notes if n not in notes]
    return Library(name, header, first.operating_conditions, first.voltage_map,
                   tuple(t for _, t in templates.values()), tuple(out_cells), tuple(notes))
