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

CELLS = ("dfxtp_1",)
