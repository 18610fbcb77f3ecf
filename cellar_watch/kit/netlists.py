"""The netlists a cell is characterised on.

- extracted: Magic ``extract all`` + ``ext2spice cthresh 0`` of the kit's layout, LVS-clean
  against the kit's spice/ netlist (Netgen's verdict read from its output);
- kit: the kit's spice/ subcircuit as shipped (no parasitics, no junction areas);
- kit+junctions: the same with each device's drain/source junction areas and
  perimeters from the standard single-finger sky130 diffusion geometry, the cause
  of most of the plain netlist's speed error;
- planted faults (G5): a copy of the extracted netlist with one device changed.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import re
from pathlib import Path

from cellar_watch.sim.jobs import Netlist
from cellar_watch.kit import Kit
from cellar_watch.kit.layout import Extracted, LayoutError, extract, lvs

# sky130 single-finger diffusion: 0.29 um from the gate edge to the diffusion end
# (the default the kit's xschem symbols use for ad/as/pd/ps)
DIFF_EXTENSION_UM = 0.29


class NetlistError(RuntimeError):
    pass


def _ports(text: str, subckt: str, source: Path) -> tuple[str, ...]:
    for line in text.splitlines():
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == subckt:
            return tuple(p for p in f[2:] if "=" not in p)
    raise NetlistError(f"{source}: no .subckt {subckt}")


def subckt_ports(kit: Kit, cell: str) -> tuple[str, ...]:
    """The port order of the kit's subckt of one cell."""
    return _ports(kit.cell_subckt(cell), kit.cell_name(cell), kit.spice_netlist)


def _extraction_key(kit: Kit, cell: str) -> str:
    """What the extracted netlist depends on: the cell's layout, the tech and rc files, and the
    extraction code and script."""
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    for path in (kit.mag(cell), kit.magicrc, kit.magicrc.parent / f"{kit.name}.tech",
                 here / "layout.py", here / "templates" / "layout_extract.tcl"):
        h.update(str(path).encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return h.hexdigest()


def extracted(kit: Kit, cell: str, outdir: Path) -> tuple[Netlist, object]:
    """Extract the layout and LVS it; an LVS failure is an error, never a netlist.

    Processes that need the same netlist (make -j writes several points at once) take turns
    on a lock in ``outdir``; one whose extraction inputs are unchanged reuses the netlist
    instead of rewriting it under another process's simulations.  LVS runs every time."""
    outdir.mkdir(parents=True, exist_ok=True)
    stamp = outdir / "extracted.json"
    with open(outdir / "extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        key = _extraction_key(kit, cell)
        ex = None
        if stamp.exists():
            st = json.loads(stamp.read_text())
            if st.get("key") == key and Path(st["netlist"]).exists():
                ex = Extracted(netlist=Path(st["netlist"]), subckt=st["subckt"], ports=st["ports"],
                               n_devices=st["n_devices"], n_caps=st["n_caps"], area_um2=st["area_um2"],
                               log=Path(st["log"]))
        if ex is None:
            stamp.unlink(missing_ok=True)
            ex = extract(kit, cell, outdir)
            stamp.write_text(json.dumps(dict(key=key, netlist=str(ex.netlist), subckt=ex.subckt, ports=list(ex.ports),
                                             n_devices=ex.n_devices, n_caps=ex.n_caps, area_um2=ex.area_um2,
                                             log=str(ex.log)), indent=1))
        result = lvs(kit, cell, ex.netlist, None, outdir)
    if not result.ok:
        raise LayoutError(f"{ex.netlist}: LVS against {kit.spice_netlist} failed: {result.summary}")
    return Netlist("extracted", ex.netlist, ex.subckt, tuple(ex.ports)), (ex, result)


def kit_plain(kit: Kit, cell: str, outdir: Path) -> Netlist:
    outdir.mkdir(parents=True, exist_ok=True)
    name = kit.cell_name(cell)
    text = kit.cell_subckt(cell)
    path = outdir / f"{name}.kit.spice"
    path.write_text(f"* {name} from {kit.spice_netlist} (as shipped)\n{text}")
    return Netlist("kit", path, name, _ports(text, name, path))


_W = re.compile(r"\bw=([0-9.eE+-]+)(u?)", re.I)


def _um(value: str, unit: str) -> float:
    # the kit writes w=420000u: 420000e-6 in units of the models' scale (1 um)
    return float(value) * (1e-6 if unit.lower() == "u" else 1.0)


def kit_with_junctions(kit: Kit, cell: str, outdir: Path) -> Netlist:
    """The kit's netlist with ad/as/pd/ps from the single-finger diffusion geometry."""
    outdir.mkdir(parents=True, exist_ok=True)
    name = kit.cell_name(cell)
    lines = []
    for line in kit.cell_subckt(cell).splitlines():
        if line[:1].upper() == "X" and "fet" in line:
            m = _W.search(line)
            if not m:
                raise NetlistError(f"{kit.spice_netlist}: device without w= in {name}: {line}")
            w = _um(m.group(1), m.group(2))
            a, p = w * DIFF_EXTENSION_UM, 2 * (w + DIFF_EXTENSION_UM)
            line += f" ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g}"
        lines.append(line)
    path = outdir / f"{name}.kit_junctions.spice"
    path.write_text(f"* {name} from {kit.spice_netlist} with ad=as=w*{DIFF_EXTENSION_UM}, "
                    f"pd=ps=2(w+{DIFF_EXTENSION_UM}) (um, um^2 under the models' scale)\n" + "\n".join(lines) + "\n")
    return Netlist("kit+junctions", path, name, _ports(path.read_text(), name, path))


def output_nfet_long(base: Netlist, outdir: Path, output: str, ground: str, factor: float = 2.0) -> Netlist:
    """G5 fault: the output's pull-down nfets (drain or source on the output, the other on the
    ground pin; every finger) with their length x factor."""
    outdir.mkdir(parents=True, exist_ok=True)
    text = base.path.read_text()
    out, hits = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "X" and len(f) >= 6 and "nfet" in f[5] and {f[1], f[3]} == {output, ground}:
            new = re.sub(r"\bl=([0-9.eE+-]+)", lambda m: f"l={float(m.group(1)) * factor:.6g}", line)
            if new == line:
                raise NetlistError(f"{base.path}: output nfet has no l=: {line}")
            line, hits = new, hits + 1
        out.append(line)
    if hits < 1:
        raise NetlistError(f"{base.path}: no nfet from {output} to {ground}")
    tag = f"nfet_{output.lower()}_l{factor:g}x"
    path = outdir / f"{base.subckt}.{tag}.spice"
    path.write_text(f"* planted fault: the {hits} pull-down nfet(s) of {output} ({output}-{ground}) with length "
                    f"x{factor:g} in {base.path}\n" + "\n".join(out) + "\n")
    return Netlist(f"fault:{tag}", path, base.subckt, base.ports)
