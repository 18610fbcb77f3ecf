"""A flip-flop with asynchronous pins seen as a plain D flip-flop, for the independent decks
of direct.py (whose bench knows CLK, D, Q and the supplies only).

The wrapper ties every asynchronous pin (read from the ff group's ``clear``/``preset`` text,
``!PIN`` active low, ``PIN`` active high) to its inactive rail inside a new subckt and loads
every other output with its stated constraint load.  Written from the Liberty strings alone:
nothing here comes from the characterisation path.
"""
from __future__ import annotations

import re
from pathlib import Path

_ASYNC = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$")


class WrapError(ValueError):
    pass


def inactive_ties(ff: dict) -> dict[str, str]:
    """{async pin: 'high'|'low'} — the inactive level of each clear/preset pin."""
    out = {}
    for role in ("clear", "preset"):
        text = ff.get(role)
        if text is None:
            continue
        m = _ASYNC.match(text)
        if not m:
            raise WrapError(f"{role} {text!r}: only a single (possibly inverted) pin is supported")
        out[m.group(2)] = "high" if m.group(1) == "!" else "low"
    return out


def plain_flop(netlist: Path, subckt: str, cell: dict, record, out_dir: Path,
               keep=("CLK", "D", "Q")) -> tuple[Path, str, list[str]]:
    """(path, subckt, ports) of a wrapper whose ports are ``keep`` plus the supplies."""
    ports = list(cell["ports"])
    power = cell["power"]
    ties = inactive_ties(cell["ff"])
    supply = next(p for p, t in power.items() if t == "primary_power")
    ground = next(p for p, t in power.items() if t == "primary_ground")
    inner = []
    loads = []
    for p in ports:
        if p in keep or p in power:
            inner.append(p)
        elif p in ties:
            inner.append(supply if ties[p] == "high" else ground)
        elif p in cell["outputs"]:
            inner.append(f"{p}_w")
            loads.append(f"C{p}_w {p}_w {ground} {record.load(p):.6e}")
        else:
            raise WrapError(f"{netlist}: port {p} of {subckt} is neither kept, asynchronous nor an output")
    outer = [p for p in ports if p in keep or p in power]
    name = f"{subckt}__as_plain_flop"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.spice"
    text = (f"* {subckt} with {', '.join(f'{p} tied {v}' for p, v in ties.items())}; other outputs at their "
            f"constraint load\n.include \"{Path(netlist).resolve()}\"\n"
            f".subckt {name} {' '.join(outer)}\nXw {' '.join(inner)} {subckt}\n" + "\n".join(loads)
            + f"\n.ends {name}\n")
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path, name, outer
