"""Locate the process kit (sky130A under $PDK_ROOT) and the files of one cell.

Anything missing is a NoKitError whose message carries the word ``nokit`` and the
path that was looked at, so a user knows what to fix.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KNOWN_KITS = ("sky130A",)


class NoKitError(RuntimeError):
    """The kit, a cell or a model file is missing."""

    def __init__(self, what: str, path: Path | str):
        super().__init__(f"nokit: {what}: {path}")
        self.path = Path(path)


def _need(path: Path, what: str) -> Path:
    if not path.exists():
        raise NoKitError(what, path)
    return path


@dataclass(frozen=True)
class Kit:
    root: Path          # e.g. /opt/pdk/sky130A
    name: str           # e.g. sky130A

    @property
    def ref(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def models(self) -> Path:
        """The combined model library (loads several times faster than libs.tech/ngspice's)."""
        return _need(self.root / "libs.tech" / "combined" / "sky130.lib.spice", "model library")

    @property
    def spice_netlist(self) -> Path:
        return _need(self.ref / "spice" / f"{LIBRARY}.spice", "cell spice netlist")

    @property
    def magicrc(self) -> Path:
        return _need(self.root / "libs.tech" / "magic" / f"{self.name}.magicrc", "magic rc file")

    @property
    def netgen_setup(self) -> Path:
        return _need(self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl", "netgen setup file")

    def liberty(self, corner: str) -> Path:
        return _need(self.ref / "lib" / f"{LIBRARY}__{corner}.lib", "shipped Liberty")

    def cell_name(self, cell: str) -> str:
        return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"

    def mag(self, cell: str) -> Path:
        return _need(self.ref / "mag" / f"{self.cell_name(cell)}.mag", f"layout of {cell}")

    def cell_subckt(self, cell: str) -> str:
        """The kit's spice/ subcircuit text of one cell (no parasitics)."""
        name = self.cell_name(cell)
        lines, inside = [], False
        with open(self.spice_netlist) as f:
            for line in f:
                low = line.lower()
                if low.startswith(".subckt ") and low.split()[1] == name.lower():
                    inside = True
                if inside:
                    lines.append(line)
                    if low.startswith(".ends"):
                        return "".join(lines)
        raise NoKitError(f"cell {cell} not in the kit's spice netlist", self.spice_netlist)


def find_kit(pdk_root: str | Path | None = None, name: str | None = None) -> Kit:
    """Find the kit; $PDK_ROOT and $PDK are the defaults (sky130A)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KNOWN_KITS:
        raise NoKitError(f"unknown kit {name!r} (known: {', '.join(KNOWN_KITS)})", root / name)
    kit_root = root / name
    if not kit_root.is_dir():
        raise NoKitError(f"kit {name} not found", kit_root)
    kit = Kit(kit_root, name)
    _need(kit.ref, f"library {LIBRARY}")
    return kit
