"""Liberty vocabulary, numbers and units, and the library header (part of :mod:`cellar_watch.liberty`).

Errors, the timing/table vocabulary as enums, the writer's one number format, units with their SI scale,
and :class:`Header` (the library-level conventions).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from decimal import Decimal
from enum import StrEnum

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
