"""Characterisation points (process corner, temperature, supply) and the cells in scope."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

#: the form of a point's name: the kit's own Liberty corner names (sky130_fd_sc_hd__<point>.lib)
POINT_FORM = "<corner>_<temperature>C_<volts>v<hundredths>, e.g. tt_025C_1v80 or ss_n40C_1v28"
_NAME = re.compile(r"([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)")

# The range of a point, read from the kit on this machine ($PDK_ROOT/sky130A, paths below from there).
# The models the decks load (libs.tech/combined/sky130.lib.spice, which includes
# continuous/models_fet.spice) state no voltage and no temperature range: their 1.8 V devices'
# cards carry only the nominal temperature (continuous/models_fet.spice:10125 "+ tnom = 30",
# sky130_fd_pr__nfet_01v8; :21901 the same for pfet_01v8_hvt) and no vmax/tmin/tmax parameter.
# The kit's circuit checker states the devices' nominal Vgs and Vds, not a rated maximum above it
# (libs.tech/openlane/cvc/models:32 "MN sky130_fd_pr__nfet_01v8 Vth=0.2 Vgs=1.8 Vds=1.8", :43 the
# same for pfet_01v8_hvt).  The highest supply the kit characterises the 1.8 V devices at is its
# shipped Liberty's ff corners, so that is the limit here:
#: the highest supply of a point, V: libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib:175
#: "nom_voltage : 1.9500000000" (and sky130_fd_sc_hd__ff_100C_1v95.lib:152), the highest nom_voltage
#: of the kit's shipped sky130_fd_sc_hd Liberty files (16 corners)
VDD_MAX_V = 1.95
VDD_MAX_SOURCE = ("the highest supply the kit characterises its 1.8 V devices at (sky130_fd_sc_hd__ff_n40C_1v95.lib "
                  "nom_voltage; its models state no rated maximum)")
#: the temperature range of a point, degrees C: the kit's models state none (above), so the range of
#: its shipped sky130_fd_sc_hd Liberty corners: sky130_fd_sc_hd__ff_n40C_1v95.lib:174
#: "nom_temperature : -40.000000000" and sky130_fd_sc_hd__ff_100C_1v95.lib:151 "nom_temperature : 100.00000000"
TEMP_MIN_C = -40.0
TEMP_MAX_C = 100.0
TEMP_SOURCE = "the temperatures of the kit's shipped sky130_fd_sc_hd Liberty corners (its models state no range)"


class PointError(ValueError):
    """A point name that does not parse, or a point outside the kit's supply or temperature range or
    its model library's corners: refused before anything runs (one line naming the point)."""


def range_fault(temp_c: float, vdd: float) -> str | None:
    """Why a point at ``temp_c`` (C) and ``vdd`` (V) is outside the kit's range, or None."""
    if not vdd > 0:                          # nan too
        return f"supply {vdd:g} V is not above 0 V (form {POINT_FORM})"
    if vdd > VDD_MAX_V:
        return f"supply {vdd:g} V is above {VDD_MAX_V:g} V, {VDD_MAX_SOURCE}"
    if not TEMP_MIN_C <= temp_c:             # nan too
        return f"temperature {temp_c:g} C is below {TEMP_MIN_C:g} C, {TEMP_SOURCE}"
    if temp_c > TEMP_MAX_C:
        return f"temperature {temp_c:g} C is above {TEMP_MAX_C:g} C, {TEMP_SOURCE}"
    return None


@dataclass(frozen=True)
class Point:
    corner: str        # model section of the kit's combined library: tt, ss, ff, ...
    temp_c: float
    vdd: float

    def __post_init__(self):
        fault = range_fault(self.temp_c, self.vdd)
        if fault:
            raise PointError(f"point {self.corner} at {self.temp_c:g} C and {self.vdd:g} V: {fault}")

    @property
    def name(self) -> str:
        """The kit's naming: tt_025C_1v80, ss_n40C_1v28, tt_025C_0v90."""
        t = f"n{abs(round(self.temp_c)):02d}" if self.temp_c < 0 else f"{round(self.temp_c):03d}"
        whole, frac = f"{self.vdd:.2f}".split(".")
        return f"{self.corner}_{t}C_{whole}v{frac}"

    def as_dict(self) -> dict:
        return {"name": self.name, "corner": self.corner, "temp_c": self.temp_c, "vdd": self.vdd}

    @classmethod
    def parse(cls, name: str) -> "Point":
        """The point of a name in the kit's form, one name a point (tt_25C_1v8 is refused: its
        name is tt_025C_1v80); PointError if it does not parse or lies outside the kit's range."""
        m = _NAME.fullmatch(name)
        if m is None:
            raise PointError(f"point {name!r} is not of the form {POINT_FORM}")
        corner, minus, temp, whole, frac = m.groups()
        temp_c, vdd = -float(temp) if minus else float(temp), float(f"{whole}.{frac}")
        fault = range_fault(temp_c, vdd)
        if fault:
            raise PointError(f"point {name!r}: {fault}")
        point = cls(corner, temp_c, vdd)
        if point.name != name:
            raise PointError(f"point {name!r} is not of the form {POINT_FORM} (this one is {point.name})")
        return point

    def check_corner(self, models: Path) -> "Point":
        """This point if its corner is a section (``.lib NAME``) of the kit's model library; else
        PointError naming the library and its corners."""
        sections = []
        for line in Path(models).read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".lib":
                sections.append(words[1])
        if self.corner not in sections:
            named = ", ".join(s for s in sections if "_" not in s)
            raise PointError(f"point {self.name!r}: corner {self.corner!r} is no section of the kit's "
                             f"model library {models} (its corners: {named})")
        return self


# the shipped corner the spine compares with, and the first point below every shipped corner
P1 = Point("tt", 25.0, 1.80)
P2 = Point("tt", 25.0, 0.90)
SHIPPED_REFERENCE = "tt_025C_1v80"   # the kit's Liberty read for the header and the comparison

#: edfxtp_1 is characterised (``cellar-watch liberty --cell edfxtp_1``) but not in make's cells yet:
#: the independent decks of its CLK->Q, min_pulse_width and pin capacitance do not evaluate a
#: next_state that reads the state (make's sign-off of 2026-12-17 failed its pairs there)
CELLS = ("dfxtp_1", "dfrtp_4", "dfbbp_1", "sdfxtp_1")

#: the constraint index of each cell: the shipped 0.01/0.5/1.5 ns plus 0.1224745 and 0.8660254 ns
#: on both axes (5x5).  On the shipped 3x3, OpenSTA's interpolation missed the independent search
#: by 16-18 ps on dfxtp_1 (issue 5) and by up to 19 ps on dfbbp_1 at 0.90 V (hold at (0.25, 0.1) ns)
CONSTRAINT_GRID: dict[str, str] = {}
DEFAULT_CONSTRAINT_GRID = "dense"

#: the fixed sample CI runs (make runs every cell and arc): dfbbp_1 carries every arc kind of the
#: three flops (rising_edge, clear, preset, setup/hold, recovery/removal, non_seq, min_pulse_width
#: of the clock and of an asynchronous pin); flow.sample_arcs picks one arc per kind and role
CI_SAMPLE_CELLS = ("dfbbp_1",)
