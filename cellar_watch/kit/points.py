"""Characterisation points (process corner, temperature, supply) and the cells in scope."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Point:
    corner: str        # model section of the kit's combined library: tt, ss, ff, ...
    temp_c: float
    vdd: float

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
        try:
            corner, temp, volt = name.split("_")
            t = -float(temp[1:-1]) if temp.startswith("n") else float(temp[:-1])
            whole, frac = volt.split("v")
            return cls(corner, t, float(f"{whole}.{frac}"))
        except ValueError as exc:
            raise ValueError(f"point {name!r} is not of the form tt_025C_1v80") from exc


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
