"""Study: one flop's clock-to-output arc on the kit's two model libraries, against the kit's tables.

The project simulates with the kit's combined model library (libs.tech/combined/sky130.lib.spice,
``Kit.models``: the continuous models).  The kit also installs the binned models
(libs.tech/ngspice/sky130.lib.spice).  This study characterises the cell's ``<output>
rising_edge from <clock>`` arcs (only those) at tt_025C_1v80 (points.P1) on the extracted
netlist once per model library, and gives, per table (cell_rise, cell_fall, rise_transition,
fall_transition), the relative error against the kit's tt_025C_1v80 tables at the kit's index
points the way the sign-off's G3 does (signoff.gates.table_errors and g3_table; each figure is
checked against signoff.g3 on the same characterisation): the signed median, the median
|relative error| and the worst.  Optionally (``--drive``, the default) it also measures the
mechanism: the on-current of the output's pull-up and pull-down devices (as extracted) under
each library.

Both libraries are loaded the way every deck loads the models (decks/templates/delay.sp:
``.lib "<file>" <corner>``, the corner being the point's, ``tt``); both files define a ``tt``
section (checked before anything runs).  The model file is changed without touching kit/: the
context gets a Kit whose ``models`` is the other file (ModelKit), so the jobs carry it
(sim/jobs.py base_job) and their reuse keys name it.  Each library has its own build folder
(BUILD/model_files/<set>/): its netlists, cache and run folders; the main build is not touched.

    python -m cellar_watch.studies.model_files --build BUILD [--cell dfxtp_1] [--grid full|subset3]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cellar_watch.kit import Kit, NoKitError, find_kit
from cellar_watch.kit.points import P1, Point, PointError

#: the kit's model libraries, relative to the kit's root
MODEL_FILES = {
    "combined": Path("libs.tech/combined/sky130.lib.spice"),    # Kit.models: the project's default
    "binned": Path("libs.tech/ngspice/sky130.lib.spice"),
}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STUDY = "model_files"


class ModelFileError(NoKitError):
    """A model library that is missing or has no section for the point's corner."""


def lib_sections(path: Path) -> tuple[str, ...]:
    """The sections a model library defines (``.lib NAME`` ... ``.endl``), in file order."""
    out = []
    for line in Path(path).read_text(errors="replace").splitlines():
        m = re.match(r"^\s*\.lib\s+(\S+)\s*$", line, re.I)
        if m:
            out.append(m.group(1))
    return tuple(out)


@dataclass(frozen=True)
class ModelKit(Kit):
    """The kit with another model library: everything else (Liberty, netlists, layout) is the kit's."""
    model_file: Path
    model_set: str

    @property
    def models(self) -> Path:
        if not Path(self.model_file).is_file():
            raise ModelFileError(f"{self.model_set} model library", self.model_file)
        return Path(self.model_file)


def kit_with_models(kit: Kit, model_set: str, corner: str = P1.corner) -> ModelKit:
    """The kit whose ``models`` is the library ``model_set`` (see MODEL_FILES); a missing file or
    one without a section ``corner`` is a ModelFileError naming the file."""
    if model_set not in MODEL_FILES:
        raise ValueError(f"unknown model set {model_set!r} (known: {', '.join(MODEL_FILES)})")
    path = Path(kit.root) / MODEL_FILES[model_set]
    if not path.is_file():
        raise ModelFileError(f"{model_set} model library", path)
    sections = lib_sections(path)
    if corner not in sections:
        raise ModelFileError(f"{model_set} model library has no section {corner!r} "
                             f"(sections: {', '.join(sections) or 'none'})", path)
    return ModelKit(Path(kit.root), kit.name, path, model_set)


# ---- figures (pure) ----------------------------------------------------------------------------

def _on_index(ours, kit_index) -> list[int]:
    """Positions of our index that are points of the kit's index (to 1e-6 relative)."""
    return [i for i, x in enumerate(ours) if any(abs(x - k) <= 1e-6 * abs(k) for k in kit_index)]


def _nearest(index, x) -> int:
    return min(range(len(index)), key=lambda k: abs(index[k] - x))


def kit_point_errors(values, index_1, index_2, ref_values, ref_index_1, ref_index_2) -> list[float | None]:
    """Relative errors (ours - kit) / |kit| of a 2-D table at the points it shares with the kit's
    index (the G3 selection), flattened row by row (signoff.gates.table_errors)."""
    from cellar_watch.signoff import gates
    ii, jj = _on_index(index_1, ref_index_1), _on_index(index_2, ref_index_2)
    if not ii or not jj:
        raise ValueError("no point of the table is on the kit's index")
    ours = [[values[i][j] for j in jj] for i in ii]
    ref = [[ref_values[_nearest(ref_index_1, index_1[i])][_nearest(ref_index_2, index_2[j])] for j in jj]
           for i in ii]
    return gates.table_errors(ours, ref)


def figures(errors: list[float | None], limit: float) -> dict:
    """Signed median, median |relative error| (G3's figure, signoff.gates.g3_table) and the worst
    (largest |error|, signed) of one table; None figures where a value is missing."""
    from cellar_watch.signoff import gates
    g = gates.g3_table("", errors, limit)
    if g.measured is None:
        return {"n": len(errors), "signed_median": None, "abs_median": None, "worst": None,
                "within_limit": False, "limit": limit, "missing": sum(e is None for e in errors)}
    return {"n": len(errors), "signed_median": statistics.median(errors), "abs_median": g.measured,
            "worst": max(errors, key=abs), "within_limit": g.passed, "limit": limit, "missing": 0}


def format_table(result: dict) -> str:
    """The study's figures as a text table: one row per model set, arc and table."""
    rows = [("model set", "arc", "table", "n", "signed median", "|median|", "worst", "within issue")]
    for s, r in result["sets"].items():
        for arc, tables in r["tables"].items():
            for kind, f in tables.items():
                pct = (lambda v: "-" if v is None else f"{v * 100:+.1f} %")
                rows.append((s, arc, kind, str(f["n"]), pct(f["signed_median"]),
                             "-" if f["abs_median"] is None else f"{f['abs_median'] * 100:.1f} %", pct(f["worst"]),
                             f"{'yes' if f['within_limit'] else 'no'} ({f['limit']:.0%})"))
    widths = [max(len(r[k]) for r in rows) for k in range(len(rows[0]))]
    lines = ["  ".join(c.ljust(w) if k < 3 else c.rjust(w) for k, (c, w) in enumerate(zip(r, widths))) for r in rows]
    lines.insert(1, "  ".join("-" * w for w in widths))
    return "\n".join(lines)


# ---- the characterisation ----------------------------------------------------------------------

def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _g3(ctx, c, limit: float) -> list:
    """signoff.g3's gates of the characterisation, netlist label 'extracted' (g3 takes the figure
    itself, or, since limits.g3_figure, finds each table's figure from the label)."""
    import inspect
    from cellar_watch import signoff
    if "limit" in inspect.signature(signoff.g3).parameters:
        gates, _ = signoff.g3(ctx, c, limit, "extracted")
    else:
        gates, _ = signoff.g3(ctx, c, "extracted")
    return gates


def characterise_set(build: Path, kit: Kit, model_set: str, cell: str, point: Point, grid: str, limit: float) -> dict:
    """Characterise the cell's rising_edge arcs with one model library and compare with the kit."""
    from cellar_watch import flow
    from cellar_watch import liberty as lib
    from cellar_watch.kit.points import SHIPPED_REFERENCE
    from cellar_watch.signoff.arcs import arc_name
    mk = kit_with_models(kit, model_set, point.corner)
    ctx = flow.Context(Path(build) / STUDY / model_set, kit=mk)
    g = ctx.grid(cell) if grid == "full" else ctx.grid(cell, "subset3", "shipped")
    t0 = time.time()
    c = flow.characterise(ctx, cell, point, "extracted", timing_types=("rising_edge",), pincap=False, grid=g)
    elapsed = time.time() - t0
    # the kit's tables G3 compares with (signoff's reference: the shipped tt_025C_1v80 Liberty)
    ref = lib.read_reference_tables(mk.liberty(SHIPPED_REFERENCE), mk.cell_name(cell), cache_dir=ctx.cache)
    gi = iter(_g3(ctx, c, limit))
    tables, values = {}, {}
    for r in c.arcs.values():
        a = r.arc
        name = arc_name(a)
        tables[name], values[name] = {}, {}
        for kind in a.table_kinds:
            t = ref[(a.pin, a.related_pin, a.timing_type, kind)]
            errs = kit_point_errors(r.tables[kind.value], r.index_1, r.index_2, t.values, t.index_1, t.index_2)
            gate = next(gi)
            f = figures(errs, limit)           # against the figure
            f["signoff_figure"] = gate.limit   # the sign-off's figure of this table (the or its class's)
            if not gate.name.endswith(f"{name} {kind.value}") or \
                    (gate.measured is None) != (f["abs_median"] is None) or \
                    (gate.measured is not None and abs(gate.measured - f["abs_median"]) > 1e-12):
                raise RuntimeError(f"{model_set}: {name} {kind.value}: the study's median {f['abs_median']} is not "
                                   f"G3's ({gate.name}: {gate.measured})")
            f["g3"] = {"name": gate.name, "measured": gate.measured, "detail": gate.detail}
            tables[name][kind.value] = f
            values[name][kind.value] = r.tables[kind.value]
        values[name]["index_1"], values[name]["index_2"] = list(r.index_1), list(r.index_2)
    findings = [x for r in c.arcs.values() for x in r.findings]
    return {"model_file": str(mk.models), "section": point.corner,
            "netlist": {"path": str(c.netlist.path), "sha256": _sha256(c.netlist.path)},
            "grid": {"delay": g.delay}, "elapsed_s": elapsed, "worker_s": c.wall.get("edge_delay"),
            "transients": sum(r.transients for r in c.arcs.values()), "findings": findings,
            "tables": {k: dict(sorted(v.items(), key=lambda kv: TABLES.index(kv[0]))) for k, v in tables.items()},
            "values": values, "runs": str(ctx.run_root(cell, point, "extracted"))}


# ---- the mechanism: the output devices' drive --------------------------------------------------

def output_devices(netlist: Path, output: str, rail: str, kind: str) -> list[list[str]]:
    """The extracted netlist's device lines (fields) of ``kind`` ('pfet'/'nfet') between the output
    and the rail (every finger)."""
    out = []
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "X" and len(f) >= 6 and kind in f[5] and {f[1], f[3]} == {output, rail}:
            out.append(f)
    if not out:
        raise ValueError(f"{netlist}: no {kind} between {output} and {rail}")
    return out


def drive_deck(models: Path, corner: str, temp_c: float, vdd: float, pullup: list, pulldown: list) -> str:
    """A deck of the output's pull-up (gate at 0) and pull-down (gate at VDD) devices on their own,
    each at |Vds| = VDD and VDD/2 (drain through a 0-V-drop source whose current is read)."""
    lines = [f"* output drive: pull-up {pullup[0][5]}, pull-down {pulldown[0][5]}",
             f'.lib "{models}" {corner}', f".temp {temp_c}", f"vpwr pwr 0 dc {vdd}", "vgp gp 0 dc 0",
             f"vgn gn 0 dc {vdd}"]
    for tag, drain in (("full", 0.0), ("half", vdd / 2)):
        lines.append(f"vdp_{tag} dp_{tag} 0 dc {drain}")
        lines += [f"xp_{tag}_{k} dp_{tag} gp pwr pwr {f[5]} {' '.join(f[6:])}" for k, f in enumerate(pullup)]
        ndrain = vdd if tag == "full" else vdd / 2
        lines.append(f"vdn_{tag} dn_{tag} 0 dc {ndrain}")
        lines += [f"xn_{tag}_{k} dn_{tag} gn 0 0 {f[5]} {' '.join(f[6:])}" for k, f in enumerate(pulldown)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _drive_worker(deck: Path, out: Path) -> None:
    """Run in its own process (one deck per ngspice session): op, the four drain currents."""
    from cellar_watch.sim import ngspice
    s = ngspice.session()
    t0 = time.time()
    s.load(deck)
    load_s = time.time() - t0
    s.command("op")
    names = [f"{d}_{t}" for d in ("vdp", "vdn") for t in ("full", "half")]
    printed = s.command("print " + " ".join(f"i({n})" for n in names))
    vals = {}
    for line in printed:
        m = re.match(r"^\s*i\((\S+)\)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            vals[m.group(1).lower()] = abs(float(m.group(2)))
    missing = [n for n in names if n not in vals]
    if missing:
        raise RuntimeError(f"{deck}: no current printed for {missing}: {' | '.join(printed[-5:])}")
    out.write_text(json.dumps({"pullup_full_A": vals["vdp_full"], "pullup_half_A": vals["vdp_half"],
                               "pulldown_full_A": vals["vdn_full"], "pulldown_half_A": vals["vdn_half"],
                               "load_s": load_s}, indent=1))


def measure_drive(build: Path, kit: Kit, sets, cell: str, point: Point, netlist: Path) -> dict:
    """The output's pull-up and pull-down on-currents under each model library."""
    from cellar_watch import flow
    m = flow.Context(Path(build) / STUDY / sets[0], kit=kit_with_models(kit, sets[0], point.corner)).model(cell)
    power = next(p for p, t in m.power.items() if t == "primary_power")
    ground = next(p for p, t in m.power.items() if t == "primary_ground")
    out = {}
    for o in m.outputs:
        up, down = output_devices(netlist, o, power, "pfet"), output_devices(netlist, o, ground, "nfet")
        out[o] = {"pullup": [" ".join(f) for f in up], "pulldown": [" ".join(f) for f in down], "sets": {}}
        for s in sets:
            mk = kit_with_models(kit, s, point.corner)
            d = Path(build) / STUDY / s / "drive" / cell / point.name / o
            d.mkdir(parents=True, exist_ok=True)
            deck = d / "drive.sp"
            deck.write_text(drive_deck(mk.models, point.corner, point.temp_c, point.vdd, up, down))
            res = d / "drive.json"
            res.unlink(missing_ok=True)
            log = d / "drive.out"
            with open(log, "w") as f:
                p = subprocess.run([sys.executable, "-m", "cellar_watch.studies.model_files", "--drive-deck",
                                    str(deck), str(res)], stdout=f, stderr=subprocess.STDOUT)
            if p.returncode != 0 or not res.exists():
                raise RuntimeError(f"{deck}: drive run failed (exit {p.returncode}): "
                                   f"{' | '.join(log.read_text().strip().splitlines()[-3:])}")
            out[o]["sets"][s] = json.loads(res.read_text())
    return out


# ---- the study -----------------------------------------------------------------------------------

def run(build: Path, cell: str = "dfxtp_1", point: Point = P1, grid: str = "full", sets=tuple(MODEL_FILES),
        drive: bool = True, kit: Kit | None = None) -> dict:
    from cellar_watch import limits
    kit = kit or find_kit()
    limit = limits.G3_MEDIAN_REL_EXTRACTED
    for s in sets:                      # every library checked before anything runs
        kit_with_models(kit, s, point.corner)
    t0 = time.time()
    result = {"cell": cell, "point": point.name, "grid": grid, "limit": limit, "sets": {}}
    for s in sets:
        result["sets"][s] = characterise_set(build, kit, s, cell, point, grid, limit)
    shas = {r["netlist"]["sha256"] for r in result["sets"].values()}
    result["same_netlist"] = len(shas) == 1
    if drive:
        net = Path(next(iter(result["sets"].values()))["netlist"]["path"])
        result["drive"] = measure_drive(build, kit, list(sets), cell, point, net)
    result["elapsed_s"] = time.time() - t0
    out = Path(build) / STUDY / f"{cell}__{point.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    result["json"] = str(out)
    return result


def format_drive(result: dict) -> str:
    lines = []
    for o, d in result.get("drive", {}).items():
        sets = list(d["sets"])
        lines.append(f"{o} output devices (extracted): pull-up {len(d['pullup'])} finger(s), "
                     f"pull-down {len(d['pulldown'])} finger(s); on-current (uA)")
        lines.append("  " + "  ".join(f"{h:>22}" for h in ["device at |Vds|"] + sets +
                                      ([f"{sets[1]}/{sets[0]}"] if len(sets) == 2 else [])))
        for dev in ("pullup", "pulldown"):
            for b, tag in (("full", "VDD"), ("half", "VDD/2")):
                v = [d["sets"][s][f"{dev}_{b}_A"] for s in sets]
                row = [f"{dev} {tag}"] + [f"{x * 1e6:.1f}" for x in v] + ([f"{v[1] / v[0]:.3f}"] if len(v) == 2 else [])
                lines.append("  " + "  ".join(f"{c:>22}" for c in row))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellar_watch.studies.model_files", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", help="build folder; the study writes under BUILD/model_files/")
    ap.add_argument("--cell", default="dfxtp_1")
    ap.add_argument("--point", default=P1.name)
    ap.add_argument("--grid", choices=("full", "subset3"), default="full",
                    help="the shipped 7x7 delay index (default) or its 3x3 subset")
    ap.add_argument("--set", action="append", choices=tuple(MODEL_FILES), dest="sets",
                    help="a model library (repeatable; default: all)")
    ap.add_argument("--no-drive", action="store_true", help="skip the output devices' drive")
    ap.add_argument("--drive-deck", nargs=2, metavar=("DECK", "OUT"), help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    if args.drive_deck:
        _drive_worker(Path(args.drive_deck[0]), Path(args.drive_deck[1]))
        return 0
    if not args.build:
        ap.error("--build is required")
    try:
        r = run(Path(args.build).resolve(), args.cell, Point.parse(args.point), args.grid,
                tuple(args.sets or MODEL_FILES), not args.no_drive)
    except (NoKitError, PointError) as e:
        print(f"model_files: {e}", file=sys.stderr)
        return 2
    print(f"{r['cell']} at {r['point']}, extracted netlist, {r['grid']} delay index; relative error against "
          f"the kit's {r['point']} tables at its index points, as G3 takes it (the issue's figure "
          f"{r['limit']:.0%}; each table's sign-off figure is in the JSON)")
    for s, x in r["sets"].items():
        print(f"  {s}: {x['model_file']} (section {x['section']}), {x['elapsed_s']:.0f} s, "
              f"{x['transients']} transients, findings: {len(x['findings'])}")
    print(f"  the same extracted netlist for every set: {r['same_netlist']}")
    print(format_table(r))
    if "drive" in r:
        print(format_drive(r))
    print(f"wall {r['elapsed_s']:.0f} s; {r['json']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
