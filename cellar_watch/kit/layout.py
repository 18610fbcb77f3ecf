"""Layout extraction (Magic) and LVS (Netgen) of one sky130_fd_sc_hd cell.

``extract`` turns the kit's .mag of a cell into a SPICE ``.subckt`` with the
devices and every parasitic capacitance (``ext2spice cthresh 0``).  The result
is meant for ngspice with the kit's combined models::

    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include <outdir>/sky130_fd_sc_hd__dfxtp_1.spice
    Xdut CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1

Units: no ``.option scale`` is written (``ext2spice scale off``); W, L, PD, PS
are in microns and AD, AS in square microns, i.e. the same convention as the
kit's spice/ netlist (``w=420000u`` = 0.42), made SI by the models'
``.option scale=1.0u``.  Capacitances carry the ``f`` suffix (farads x 1e-15)
and are not affected by scale.  Magic marks some substrate capacitances with a
trailing ``**FLOATING`` which ngspice refuses as an unknown parameter; those
tags are removed from the written netlist (their number is noted in a comment).

``lvs`` compares a layout netlist with a schematic (the kit's spice/ netlist by
default) using Netgen and the kit's setup file; the verdict is read from
Netgen's report text, never from its exit code (Magic and Netgen exit 0 on
failure).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from cellar_watch.kit import Kit, NoKitError
from cellar_watch.decks.render import write_run

EXTRACT_TEMPLATE = Path(__file__).resolve().parent / "templates" / "layout_extract.tcl"
LVS_TEMPLATE = Path(__file__).resolve().parent / "templates" / "layout_lvs.tcl"

# Magic log lines that mean the layout was not read or not extracted.
_MAGIC_FAULTS = re.compile(
    r"^(?:.*\berror\b.*|.*couldn't be (?:read|found).*|Creating new cell.*|"
    r".*nothing here to extract.*|.*First line in file must be.*|CW-ERROR.*)$",
    re.IGNORECASE | re.MULTILINE,
)
_FLOATING = re.compile(r"[ \t]+\*\*FLOATING[ \t]*$", re.MULTILINE)


class LayoutError(RuntimeError):
    """Magic or Netgen did not produce a usable result."""


@dataclass(frozen=True)
class Extracted:
    netlist: Path          # SPICE file holding the .subckt
    subckt: str            # e.g. sky130_fd_sc_hd__dfxtp_1
    ports: list[str]       # in the order of the .subckt line
    n_devices: int         # X/M elements (transistors)
    n_caps: int            # C elements (parasitic capacitances, zero-valued ones included)
    area_um2: float        # cell area from FIXED_BBOX (or boundary) of the .mag
    log: Path              # Magic's console output


@dataclass(frozen=True)
class LvsResult:
    match: bool                     # netgen: "Circuits match uniquely."
    property_errors: list[str]      # netgen's property-mismatch lines; empty = none
    report: Path                    # netgen's comparison output
    summary: str                    # the verdict lines of the report
    log: Path | None = field(default=None)   # netgen's console output

    @property
    def ok(self) -> bool:
        return self.match and not self.property_errors


# --------------------------------------------------------------------------- helpers


def _run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> str:
    exe = shutil.which(cmd[0])
    if exe is None:
        raise LayoutError(f"{cmd[0]} not found on PATH")
    proc = subprocess.run(
        [exe, *cmd[1:]], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log.write_text(proc.stdout)
    return proc.stdout


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def _subckt_body(text: str, name: str) -> tuple[list[str], list[str]] | None:
    """(ports, element lines) of subckt ``name`` in SPICE text, or None."""
    ports: list[str] | None = None
    body: list[str] = []
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if ports is None:
            if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [w for w in words[2:] if "=" not in w]
        elif key == ".ends":
            return ports, body
        elif not key.startswith("*"):
            body.append(line)
    return None


def canonical_elements(text: str, name: str) -> str:
    """The subckt's device and capacitor lines in one order whatever order Magic wrote them in
    (ext2spice's capacitor order changes from run to run: the netlist's hash in the reuse key
    would change with it).  Devices sort by their text after the name, capacitors by their
    unordered node pair and value; both are renumbered X0.., C0.. in that order.  Lines other
    than single-line X and C elements, and everything outside the subckt, are kept in place."""
    lines = text.split("\n")
    start = next((i for i, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
                  and len(ln.split()) > 1 and ln.split()[1].lower() == name.lower()), None)
    if start is None:
        return text
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"),
               None)
    if end is None or any(ln.startswith("+") for ln in lines[start + 1:end]):
        return text                      # continuation lines: left as written
    devs, caps, other = [], [], []
    for ln in lines[start + 1:end]:
        f = ln.split()
        if f and f[0][:1].upper() == "X":
            devs.append(f[1:])
        elif f and f[0][:1].upper() == "C" and len(f) == 4:
            a, b = sorted(f[1:3])
            caps.append([a, b, f[3]])
        else:
            other.append(ln)
    devs.sort()
    caps.sort()
    body = ([f"X{k} " + " ".join(f) for k, f in enumerate(devs)] + [f"C{k} " + " ".join(f) for k, f in enumerate(caps)]
            + other)
    return "\n".join(lines[:start + 1] + body + lines[end:])


def mag_area_um2(mag: Path, tech: Path) -> float:
    """Cell area from the .mag's FIXED_BBOX property, else its boundary rectangles.

    Database units are converted with the .mag's ``magscale`` and the tech
    file's CIF output ``scalefactor`` (sky130A: 10 nm per lambda, magscale 1 2
    so 5 nm per unit).
    """
    text = mag.read_text()
    m = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.MULTILINE)
    num, den = (int(m.group(1)), int(m.group(2))) if m else (1, 1)
    um_per_unit = _lambda_um(tech) * num / den
    m = re.search(r"^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text, re.MULTILINE)
    if m:
        x1, y1, x2, y2 = map(int, m.groups())
    else:
        rects, layer = [], None
        for line in text.splitlines():
            if line.startswith("<< "):
                layer = line.strip("<> \n").lower()
            elif layer in ("boundary", "prboundary", "prbndry") and line.startswith("rect "):
                rects.append(tuple(map(int, line.split()[1:5])))
        if not rects:
            raise LayoutError(f"{mag}: no FIXED_BBOX property and no boundary layer: cell area unknown")
        x1, y1 = min(r[0] for r in rects), min(r[1] for r in rects)
        x2, y2 = max(r[2] for r in rects), max(r[3] for r in rects)
    return abs(x2 - x1) * um_per_unit * abs(y2 - y1) * um_per_unit


def _lambda_um(tech: Path) -> float:
    """Microns per lambda: first ``scalefactor`` of the tech file's cifoutput section."""
    section = None
    for line in tech.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) == 1 and words[0] in ("cifoutput", "cifinput", "end"):
            section = words[0] if words[0] != "end" else None
            continue
        if section == "cifoutput" and words[0] == "scalefactor":
            value = float(words[1])
            nm = len(words) > 2 and words[2].startswith("nanometer")
            return value * (1e-3 if nm else 1e-2)   # else centimicrons
    raise LayoutError(f"{tech}: no cifoutput scalefactor: cannot convert layout units")


# --------------------------------------------------------------------------- extract


def extract(kit: Kit, cell: str, outdir: Path) -> Extracted:
    """Extract ``cell`` from the kit's .mag with Magic into ``outdir``.

    Default ``extract all`` options, then ``ext2spice cthresh 0`` (every
    coupling and substrate capacitance), ``ext2spice subcircuit top on`` (the
    kit rc's default "auto" writes no .subckt line for a standard cell) and
    ``ext2spice scale off`` (as the kit rc sets).  Magic runs in ``outdir`` and
    ``extract path`` sends the .ext there too, so nothing is written in the kit.
    """
    mag = kit.mag(cell)                    # NoKitError if the cell is missing
    magicrc = kit.magicrc
    name = kit.cell_name(cell)
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    spice = outdir / f"{name}.spice"
    ext = outdir / f"{name}.ext"
    for stale in (spice, ext):
        stale.unlink(missing_ok=True)

    script = write_run(outdir, f"extract_{name}.tcl", EXTRACT_TEMPLATE,
                       {"cell": name, "mag": mag, "outdir": outdir})
    log = outdir / f"extract_{name}.log"
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, MAGTYPE="mag")
    out = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
               cwd=outdir, log=log, env=env)

    faults = [m.group(0).strip() for m in _MAGIC_FAULTS.finditer(out)]
    fb = re.search(r"^CW-FEEDBACK (\d+)", out, re.MULTILINE)
    if fb and int(fb.group(1)) > 0:
        faults.append(f"extraction left {fb.group(1)} feedback (error) entries")
    if "CW-DONE" not in out:
        faults.append("the Magic script did not run to its end")
    if not ext.exists():
        faults.append(f"no {ext.name} written in {outdir}")
    if not spice.exists():
        faults.append(f"no {spice.name} written in {outdir}")
    if faults:
        raise LayoutError(f"magic failed on {mag}: " + "; ".join(dict.fromkeys(faults)) + f" (log: {log})")

    text = spice.read_text()
    text, n_floating = _FLOATING.subn("", text)
    if n_floating:
        text = text.replace(
            "\n", f"\n* cellar-watch: removed {n_floating} '**FLOATING' tags (ngspice rejects them)\n", 1)
        spice.write_text(text)
    canonical = canonical_elements(text, name)
    if canonical != text:
        text = canonical
        spice.write_text(text)
    if re.search(r"^\s*\.options?\b.*\bscale\b", text, re.MULTILINE | re.IGNORECASE):
        raise LayoutError(f"{spice}: ext2spice wrote a .option scale card, which would fight "
                          f"the models' .option scale=1.0u (log: {log})")
    parsed = _subckt_body(text, name)
    if parsed is None:
        raise LayoutError(f"magic wrote no .subckt {name} in {spice} (log: {log})")
    ports, body = parsed
    n_devices = sum(1 for line in body if line[:1].upper() in ("X", "M"))
    n_caps = sum(1 for line in body if line[:1].upper() == "C")
    if n_devices == 0:
        raise LayoutError(f"{spice}: .subckt {name} holds no devices (log: {log})")
    tech = magicrc.parent / f"{kit.name}.tech"
    return Extracted(
        netlist=spice, subckt=name, ports=ports, n_devices=n_devices, n_caps=n_caps,
        area_um2=mag_area_um2(mag, tech), log=log,
    )


# --------------------------------------------------------------------------- LVS


def _verdict(report_text: str) -> tuple[bool, list[str], str]:
    """(match, property error lines, summary) from Netgen's comparison output."""
    idx = report_text.rfind("Final result:")
    if idx < 0:
        raise ValueError("no 'Final result:' in the report")
    final = [ln.strip() for ln in report_text[idx + len("Final result:"):].splitlines()]
    final = [ln for ln in final if ln and ln != "."]
    verdict = final[0] if final else ""
    match = verdict == "Circuits match uniquely."
    props: list[str] = []
    lines = report_text.splitlines()
    for i, line in enumerate(lines):
        if line.strip().startswith("Netlists match uniquely with property errors"):
            j = i + 1
            while j < len(lines) and lines[j].strip():
                text = " ".join(lines[j].split())
                if lines[j][:1].isspace() and props:    # a property of the device above
                    props[-1] += " " + text
                else:                                   # "<class>:<n> vs. <class>:<m>:"
                    props.append(text)
                j += 1
    if not props and any(ln.startswith("Property errors were found") for ln in final):
        props = ["Property errors were found."]
    counts = {}
    for line in lines:    # the last table is the top cell's: "Number of devices: 24  |Number of devices: 24"
        m = re.match(r"\s*Number of (devices|nets):\s*(\d+)\s*\|\s*Number of \1:\s*(\d+)", line)
        if m:
            counts[m.group(1)] = f"{m.group(1)} {m.group(2)} vs {m.group(3)}"
    summary = " ".join(final[:4])
    if counts:
        summary += " (" + ", ".join(counts.values()) + ")"
    return match, props, summary


def lvs(kit: Kit, cell: str, layout_netlist: Path, schematic_netlist: Path | None = None,
        outdir: Path | None = None) -> LvsResult:
    """Netgen LVS of ``cell`` between a layout netlist and a schematic netlist.

    ``schematic_netlist`` defaults to the kit's spice/sky130_fd_sc_hd.spice; any
    file holding ``.subckt <cell>`` will do.  Plain C elements (parasitics) are
    ignored on both sides.  ``outdir`` defaults to the layout netlist's folder.
    """
    name = kit.cell_name(cell)
    setup = kit.netgen_setup
    layout_netlist = Path(layout_netlist).resolve()
    if schematic_netlist is None:
        kit.cell_subckt(cell)              # NoKitError if the kit has no such cell
        schematic_netlist = kit.spice_netlist
    schematic_netlist = Path(schematic_netlist).resolve()
    for role, path in (("layout", layout_netlist), ("schematic", schematic_netlist)):
        if not path.exists():
            raise LayoutError(f"{role} netlist {path} does not exist")
        if _subckt_body(path.read_text(errors="replace"), name) is None:
            raise LayoutError(f"{role} netlist {path} has no .subckt {name}")
    outdir = Path(outdir).resolve() if outdir is not None else layout_netlist.parent
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"lvs_{name}.out"
    report.unlink(missing_ok=True)
    script = write_run(outdir, f"lvs_{name}.tcl", LVS_TEMPLATE, {
        "cell": name, "layout": layout_netlist, "schematic": schematic_netlist,
        "setup": setup, "report": report,
    })
    log = outdir / f"lvs_{name}.log"
    out = _run(["netgen", "-batch", "source", str(script)], cwd=outdir, log=log)
    if not report.exists():
        raise LayoutError(f"netgen wrote no report {report} for {name} "
                          f"({layout_netlist} vs {schematic_netlist}); see {log}")
    try:
        match, props, summary = _verdict(report.read_text(errors="replace"))
    except ValueError:
        raise LayoutError(f"netgen gave no verdict in {report} (log: {log})") from None
    if "CW-DONE" not in out:
        raise LayoutError(f"netgen stopped before the end of {script} (log: {log})")
    return LvsResult(match=match, property_errors=props, report=report, summary=summary, log=log)
