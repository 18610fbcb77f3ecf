"""Sign-off: G1-G7 on the written Liberty, each gate live on ngspice, OpenSTA and Yosys.

Every figure a gate compares comes from the project's own runs: the written
Liberty is read back from its file (not taken from memory), OpenSTA computes
the delay or constraint from it, and an independent deck (cellar_watch.direct:
its own templates, stimulus, measurements and search) gives the reference.
"""
from __future__ import annotations

import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import direct, gates, limits
from . import liberty as lib
from .characterise import Netlist
from joblib import Parallel, delayed

from .characterise import n_jobs as ch_n_jobs
from .flow import Characterisation, Context, characterise, cell_library
from .points import P1, P2, SHIPPED_REFERENCE, Point
from .sta import sta_clk_to_q, sta_constraints, sta_flop_pair, sta_read
from .synth import yosys_map

NS, FF, PS = 1e-9, 1e-15, 1e-12

# off-grid points (never on the 3x3 index) for G4, per point
G4_CLK2Q_POINTS = [(0.05 * NS, 3 * FF), (0.05 * NS, 60 * FF), (0.6 * NS, 3 * FF), (0.6 * NS, 60 * FF)]
G4_CONSTRAINT_POINTS = [(0.25 * NS, 0.1 * NS), (1.0 * NS, 0.75 * NS)]
# on-grid points for G7: the corners and the middle of the CLK->Q subset; the whole constraint index

CLK2Q_KINDS = tuple(f"{k}_{rf}" if k == "cell" else f"{rf}_{k}" for rf in ("rise", "fall") for k in ("cell", "transition"))
CONSTRAINT_KEYS = tuple((t, f"{rf}_constraint") for t in ("setup_rising", "hold_rising") for rf in ("rise", "fall"))


def lib_path(build: Path, cell: str, point: Point) -> Path:
    return build / "lib" / "cells" / f"{cell}__{point.name}.lib"


def merged_path(build: Path, point: Point) -> Path:
    return build / "lib" / f"cellar_watch__{point.name}.lib"


# ---- G3 ------------------------------------------------------------------------------

def _reference(ctx: Context, cell: str) -> dict:
    return lib.read_reference_tables(ctx.kit.liberty(SHIPPED_REFERENCE), ctx.kit.cell_name(cell), cache_dir=ctx.cache)


def g3_clk2q(ctx: Context, c: Characterisation, label: str, limit: float = limits.G3_MEDIAN_REL_PLAIN) -> list[gates.Gate]:
    ref = _reference(ctx, c.cell)
    out = []
    for kind in CLK2Q_KINDS:
        t = ref[("Q", "CLK", lib.TimingType("rising_edge"), lib.TableKind(kind))]
        refv = [[t.values[t.index_1.index(s)][t.index_2.index(l)] for l in c.grid.loads] for s in c.grid.slews]
        errs = gates.table_errors(c.clk2q["tables"][kind], refv)
        out.append(gates.g3_table(f"G3 {label} {kind}", errs, limit))
    return out


def g3(ctx: Context, c: Characterisation, limit: float, label: str) -> list[gates.Gate]:
    """Median relative error of each table type against the kit's table at the same index points."""
    ref = _reference(ctx, c.cell)
    out = g3_clk2q(ctx, c, label, limit)
    for tt, ck in CONSTRAINT_KEYS:
        t = ref[("D", "CLK", lib.TimingType(tt), lib.TableKind(ck))]
        refv = [[t.values[t.index_1.index(a)][t.index_2.index(b)] for b in c.grid.d_slews] for a in c.grid.clk_slews]
        errs = gates.table_errors(c.constraints["tables"][(tt, ck)], refv)
        out.append(gates.g3_table(f"G3 {label} {tt} {ck}", errs, limit))
    return out


# ---- direct runs ---------------------------------------------------------------------

def direct_clk2q(ctx: Context, net: Netlist, point: Point, pts, tag: str) -> list[dict]:
    run = ctx.build / "direct" / net.kind.replace(":", "_").replace("+", "_") / point.name / tag
    return direct.direct_clk_to_q(net.path, net.subckt, list(net.ports), point.vdd, point.temp_c, pts, run,
                                  models=ctx.kit.models)


def direct_cons(ctx: Context, net: Netlist, point: Point, pts, tag: str, load: float) -> list[dict]:
    run = ctx.build / "direct" / net.kind.replace(":", "_").replace("+", "_") / point.name / tag
    return direct.direct_constraints(net.path, net.subckt, list(net.ports), point.vdd, point.temp_c, pts, run,
                                     models=ctx.kit.models, load_f=load)


def sta_clk2q_rows(ctx: Context, liberty: Path, cell: str, point: Point, pts, directs, tag: str) -> list[dict]:
    rows = []
    for k, ((s, c), d) in enumerate(zip(pts, directs)):
        sta = sta_clk_to_q(liberty, ctx.kit.cell_name(cell), s, c, ctx.build / "sta" / tag / f"p{k}")
        for kind in CLK2Q_KINDS:
            rows.append({"point": point.name, "slew": s, "load": c, "kind": kind,
                         "value": sta[kind], "direct": d[kind]})
    return rows


def sta_constraint_rows(ctx: Context, liberty: Path, cell: str, point: Point, pts, directs, tag: str) -> list[dict]:
    rows = []
    for k, ((a, b), d) in enumerate(zip(pts, directs)):
        sta = sta_constraints(liberty, ctx.kit.cell_name(cell), a, b, ctx.build / "sta" / tag / f"p{k}")
        for key in CONSTRAINT_KEYS:
            rows.append({"point": point.name, "clk_slew": a, "d_slew": b, "kind": f"{key[0]} {key[1]}",
                         "value": sta[key], "direct": d[key]})
    return rows


def g4_gates(rows_delay: list[dict], rows_cons: list[dict], label: str) -> list[gates.Gate]:
    out = []
    for kind in CLK2Q_KINDS:
        rows = [r for r in rows_delay if r["kind"] == kind]
        if rows:
            out.append(gates.worst_gate(f"{label} {kind}", rows, gates.delay_agrees, "max(5 %, 2 ps)", relative=True))
    kinds = sorted({r["kind"] for r in rows_cons})
    for kind in kinds:
        rows = [r for r in rows_cons if r["kind"] == kind]
        out.append(gates.worst_gate(f"{label} {kind}", rows, gates.constraint_agrees, "5 ps"))
    return out


# ---- G7: each Liberty entry type against an independent simulation --------------------------

def written_tables(path: Path, cell_name: str) -> dict:
    """The tables of the written file, read back through liberty-parser."""
    library = lib.read_liberty_file(path)
    cell = library.cell(cell_name)
    out = {}
    for pin in cell.pins:
        for t in pin.timings:
            out[(pin.name, t.timing_type.value)] = t
    return out


def g7_rows(ctx: Context, path: Path, c: Characterisation, net: Netlist) -> tuple[list[dict], list[dict], dict]:
    cell_name = ctx.kit.cell_name(c.cell)
    tabs = written_tables(path, cell_name)
    g = c.grid
    q = tabs[("Q", "rising_edge")]
    corners = [(g.slews[i], g.loads[j]) for i in (0, -1) for j in (0, -1)] + [(g.slews[1], g.loads[1])]
    d = direct_clk2q(ctx, net, c.point, corners, "g7_clk2q")
    rows = []
    for (s, l), dv in zip(corners, d):
        for kind in CLK2Q_KINDS:
            t = q.table(kind)
            v = t.values[t.index_1.index(s)][t.index_2.index(l)]
            rows.append({"point": c.point.name, "slew": s, "load": l, "kind": kind, "value": v, "direct": dv[kind]})
    cpts = [(a, b) for a in g.clk_slews for b in g.d_slews]     # every grid point the report quotes
    dc = direct_cons(ctx, net, c.point, cpts, "g7_constraints", c.constraint_load)
    crow = []
    for (a, b), dv in zip(cpts, dc):
        for tt, ck in CONSTRAINT_KEYS:
            t = tabs[("D", tt)].table(ck)
            v = t.values[t.index_1.index(a)][t.index_2.index(b)]
            crow.append({"point": c.point.name, "clk_slew": a, "d_slew": b, "kind": f"{tt} {ck}",
                         "value": v, "direct": dv[(tt, ck)]})
    # input pin capacitance, by the RC-delay method of the independent deck
    run = ctx.build / "direct" / net.kind.replace(":", "_").replace("+", "_") / c.point.name / "g7_pin_cap"
    dp = direct.direct_pin_capacitance(net.path, net.subckt, list(net.ports), c.point.vdd, c.point.temp_c, run,
                                       models=ctx.kit.models)
    cell = lib.read_liberty_file(path).cell(cell_name)
    prow = [{"point": c.point.name, "kind": f"{pin} {k}", "value": getattr(cell.pin(pin), k), "direct": dp[(pin, k)]}
            for pin in ("CLK", "D") for k in ("rise_capacitance", "fall_capacitance")]
    crow += [dict(r, pin_cap=True) for r in prow]
    # the arc's kind and sense from the simulation: Q moved both ways after CLK rising edges
    # (the direct deck checks Q held its rail across the falling edges before each measured edge)
    both = all(dv["cell_rise"] is not None and dv["cell_fall"] is not None for dv in d)
    sim = {"timing_type": "rising_edge" if both else None, "timing_sense": "non_unate" if both else None}
    written = {"timing_type": q.timing_type.value, "timing_sense": q.timing_sense.value if q.timing_sense else None}
    return rows, crow, {"simulated": sim, "written": written}


def g7_gates(rows, crow, arc, label: str) -> list[gates.Gate]:
    caps = [r for r in crow if r.get("pin_cap")]
    out = g4_gates(rows, [r for r in crow if not r.get("pin_cap")], label)
    for kind in sorted({r["kind"] for r in caps}):
        out.append(gates.worst_gate(f"{label} {kind}", [r for r in caps if r["kind"] == kind],
                                    gates.pin_cap_agrees, "25 %", relative=True))
    for key in ("timing_type", "timing_sense"):
        ok = arc["simulated"][key] is not None and arc["simulated"][key] == arc["written"][key]
        out.append(gates.Gate(f"{label} {key}", ok, arc["written"][key], arc["simulated"][key]))
    return out


# ---- G5 planted faults -------------------------------------------------------------------

def _swap_rise_fall(library: lib.Library) -> lib.Library:
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    cells = []
    for cell in library.cells:
        pins = []
        for p in cell.pins:
            timings = [replace(t, tables=tuple(replace(tb, kind=lib.TableKind(swap.get(tb.kind.value, tb.kind.value)))
                                               for tb in t.tables)) if t.timing_type == "rising_edge" else t
                       for t in p.timings]
            pins.append(replace(p, timings=tuple(timings)))
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


def _arc_attr(library: lib.Library, **changes) -> lib.Library:
    cells = []
    for cell in library.cells:
        pins = [replace(p, timings=tuple(replace(t, **changes) if t.timing_type == "rising_edge" else t
                                         for t in p.timings)) for p in cell.pins]
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


def liberty_faults(library: lib.Library) -> dict[str, str]:
    """Planted faults as Liberty text, each written by the project's writer."""
    good = lib.write_liberty(library)
    unit_line = 'time_unit : "1ns";'
    if unit_line not in good:
        raise RuntimeError("writer no longer writes time_unit as expected")
    return {
        "rise/fall tables swapped on CLK->Q": lib.write_liberty(_swap_rise_fall(library)),
        "time unit off by 1000 (1ps for ns values)": good.replace(unit_line, 'time_unit : "1ps";'),
        "timing_type falling_edge on CLK->Q": lib.write_liberty(_arc_attr(library, timing_type=lib.TimingType("falling_edge"))),
        "timing_sense positive_unate on CLK->Q": lib.write_liberty(_arc_attr(library, timing_sense=lib.TimingSense("positive_unate"))),
    }


@dataclass
class Signoff:
    gates: list[gates.Gate] = field(default_factory=list)
    data: dict = field(default_factory=dict)
    findings: list[str] = field(default_factory=list)

    def add(self, gs):
        self.gates.extend(gs if isinstance(gs, list) else [gs])

    @property
    def passed(self) -> bool:
        return all(g.passed for g in self.gates)


# ---- the whole spine ----------------------------------------------------------------------

def write_libraries(ctx: Context, cell: str, chars: dict[str, Characterisation], area: float) -> dict[str, Path]:
    """The per-cell files (make writes them first; the writer is deterministic, so a file
    written here is the same text)."""
    paths = {}
    for name, c in chars.items():
        p = lib_path(ctx.build, cell, c.point)
        text = lib.write_liberty(cell_library(ctx, c, area))
        if not p.exists() or p.read_text() != text:
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(text)
        paths[name] = p
    return paths


def merge_point(ctx: Context, point: Point, cell_libs: list[Path]) -> Path:
    out = merged_path(ctx.build, point)
    text = lib.write_liberty(lib.merge(cell_libs, f"cellar_watch__{point.name}"))
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def run(build: Path, cell: str = "dfxtp_1", points=(P1, P2)) -> Signoff:
    """Characterise, write, merge and sign off one cell at the spine's points."""
    ctx = Context(build)
    so = Signoff()
    t0 = time.time()
    net = ctx.netlist(cell, "extracted")
    lvs_result = ctx.lvs(cell)
    so.data["lvs"] = {"ok": lvs_result.ok, "summary": lvs_result.summary}
    from .layout import mag_area_um2
    area = mag_area_um2(ctx.kit.mag(cell), ctx.kit.root / "libs.tech" / "magic" / f"{ctx.kit.name}.tech")
    chars = {p.name: characterise(ctx, cell, p, "extracted") for p in points}
    paths = write_libraries(ctx, cell, chars, area)
    merged = {p.name: merge_point(ctx, p, [paths[p.name]]) for p in points}
    so.data["liberty"] = {k: str(v) for k, v in paths.items()}
    so.data["merged"] = {k: str(v) for k, v in merged.items()}
    cell_name = ctx.kit.cell_name(cell)

    # G1: OpenSTA reads every Liberty written and times a two-flop netlist
    g1 = []
    for name in paths:
        for what, p in (("cell", paths[name]), ("merged", merged[name])):
            try:
                sta_read([p], ctx.build / "sta" / "g1_read" / f"{what}_{name}")
                g1.append(gates.Gate(f"G1 OpenSTA reads {p.name}", True, "clean", "no Warning/Error"))
            except Exception as exc:  # StaError carries the lines
                g1.append(gates.Gate(f"G1 OpenSTA reads {p.name}", False, str(exc)[:300], "no Warning/Error"))
        pair = sta_flop_pair([merged[name]], cell_name, ctx.build / "sta" / "g1_pair" / name)
        ok = pair["setup"] is not None and pair["hold"] is not None
        so.data.setdefault("flop_pair", {})[name] = {k: pair[k] for k in ("setup", "hold")}
        g1.append(gates.Gate(f"G1 setup and hold checks on two {cell} at {name}", ok,
                             "reported" if ok else "missing", "setup and hold reported"))
    so.add(g1)

    # G2: Yosys maps a 4-bit register onto the merged library
    for name, p in merged.items():
        try:
            y = yosys_map(p, ctx.build / "yosys" / name, width=4, expect_cell=cell_name)
            so.add(gates.Gate(f"G2 Yosys maps 4 flops at {name}", y["count"] == 4, y["count"], 4))
        except Exception as exc:
            so.add(gates.Gate(f"G2 Yosys maps 4 flops at {name}", False, str(exc)[:300], 4))

    # G3: against the kit's shipped table at P1, extracted and plain netlists
    p1 = chars.get(P1.name)
    if p1 is not None:
        so.add(g3(ctx, p1, limits.G3_MEDIAN_REL_EXTRACTED, "extracted"))
        plain = characterise(ctx, cell, P1, "kit")
        so.add(g3(ctx, plain, limits.G3_MEDIAN_REL_PLAIN, "plain"))
        so.data["plain"] = {"clk2q": plain.clk2q["tables"], "findings": plain.constraints["findings"]}
        # the cause of the plain netlist's speed: its devices carry no junction areas.  With the
        # standard single-finger diffusion geometry added (CLK->Q only), part of the gap closes;
        # the rest is the wiring the extracted netlist carries.
        junc = characterise(ctx, cell, P1, "kit+junctions", what=("clk2q",))
        so.data["plain_junctions"] = {g.name: g.detail for g in g3_clk2q(ctx, junc, "plain+junctions")}

    # G4 and G7: independent direct runs against the written Liberty, at every point
    # history: at a low supply, does a constraint depend on how long D held its previous value?
    if P2.name in chars:
        so.data["history"] = history_study(ctx, cell, chars[P2.name])

    # G4, G7 and G5 per point; the points run side by side (each step is an external process)
    def point_checks(p: Point) -> tuple[list[gates.Gate], dict]:
        c = chars[p.name]
        d = direct_clk2q(ctx, net, p, G4_CLK2Q_POINTS, "g4_clk2q")
        rows = sta_clk2q_rows(ctx, paths[p.name], cell, p, G4_CLK2Q_POINTS, d, f"g4_{p.name}")
        dc = direct_cons(ctx, net, p, G4_CONSTRAINT_POINTS, "g4_constraints", c.constraint_load)
        crow = sta_constraint_rows(ctx, paths[p.name], cell, p, G4_CONSTRAINT_POINTS, dc, f"g4c_{p.name}")
        gs = g4_gates(rows, crow, f"G4 {p.name}")
        r7, c7, arc = g7_rows(ctx, paths[p.name], c, net)
        gs += g7_gates(r7, c7, arc, f"G7 {p.name}")
        # G5: planted faults must each be caught by a value outside its tolerance on that arc
        f5 = g5(ctx, cell, c, paths[p.name], net, d, arc["simulated"])
        gs += [gates.Gate(f"G5 planted fault caught: {k}", v["caught"], v["by"], "outside tolerance")
               for k, v in f5["caught"].items()]
        return gs, {"g4": {"clk2q": rows, "constraints": crow}, "g7": {"clk2q": r7, "constraints": c7, "arc": arc},
                    "g5": f5}

    outs = Parallel(n_jobs=min(ch_n_jobs(), len(points)), prefer="threads")(delayed(point_checks)(p) for p in points)
    so.data["g4"], so.data["g7"], so.data["g5"] = {}, {}, {"caught": {}, "rows": {}, "nfet_effect": {}}
    g5_gates = []
    for p, (gs, dd) in zip(points, outs):
        so.add([g for g in gs if not g.name.startswith("G5 ")])
        g5_gates += [g for g in gs if g.name.startswith("G5 ")]
        so.data["g4"][p.name], so.data["g7"][p.name] = dd["g4"], dd["g7"]
        for k in ("caught", "rows", "nfet_effect"):
            so.data["g5"][k].update(dd["g5"].get(k, {}))
    so.add(g5_gates)

    so.data["characterisation"] = {n: summary_of(c) for n, c in chars.items()}
    so.findings = findings(chars, so)
    so.data["wall_seconds"] = time.time() - t0
    return so


HISTORY_FACTORS = (1, 4, 16)          # response window x this: the time D holds its old value grows alike
HISTORY_ITEM = ("setup_rising", "fall", -1, -1)   # kind, edge, clk slew index, d slew index


def history_study(ctx: Context, cell: str, c: Characterisation) -> list[dict]:
    """The same bisection with longer clock half periods before the measured edge."""
    from . import characterise as chz
    kind, rf, i, j = HISTORY_ITEM
    base = chz.base_job(ctx.kit, c.netlist, c.point, ctx.thresholds())
    item = {"timing_type": kind, "rf": rf, "clk_slew": c.grid.clk_slews[i], "d_slew": c.grid.d_slews[j]}
    jobs = {f"x{f}": dict(base, kind="constraint", constraint_load=c.constraint_load, items=[item],
                          settle=base["settle"] * f, worker_version=base["worker_version"]["constraint"])
            for f in HISTORY_FACTORS}
    res = chz.run_jobs(jobs, ctx.run_root(cell, c.point, "history"))
    return [{"factor": f, "half_period": res[f"x{f}"]["results"][0]["settle"],
             "value": res[f"x{f}"]["results"][0]["value"], "kind": f"{kind} {rf}_constraint",
             "clk_slew": item["clk_slew"], "d_slew": item["d_slew"]} for f in HISTORY_FACTORS]


def summary_of(c: Characterisation) -> dict:
    return {"clk2q": c.clk2q, "constraints": {f"{k[0]} {k[1]}": v for k, v in c.constraints["tables"].items()},
            "constraint_transients": {f"{k[0]} {k[1]}": v for k, v in c.constraints["transients"].items()},
            "constraint_wall": {f"{k[0]} {k[1]}": v for k, v in c.constraints.get("wall", {}).items()},
            "constraint_findings": c.constraints["findings"], "wall": c.wall,
            "grid": asdict(c.grid), "constraint_load": c.constraint_load}


def g5(ctx: Context, cell: str, p: Characterisation, path: Path, net: Netlist, d: list[dict],
       simulated_arc: dict) -> dict:
    """Planted faults at one point: four in the Liberty, one in the netlist (output nfet length x2).
    ``d`` are the true netlist's direct CLK->Q runs at the G4 points, ``simulated_arc`` the arc's
    timing_type and timing_sense from the independent deck (G7)."""
    out = {"caught": {}, "rows": {}}
    point = p.point
    good = lib.read_liberty_file(path)
    for fault, text in liberty_faults(good).items():
        fp = ctx.build / "faults" / point.name / (fault.split(" ")[0].replace("/", "_") + ".lib")
        fp.parent.mkdir(parents=True, exist_ok=True)
        fp.write_text(text)
        key = f"{fault} at {point.name}"
        if "timing_sense" in fault:
            # OpenSTA ignores the sense of an edge arc: the written sense meets the simulated one
            q = written_tables(fp, ctx.kit.cell_name(cell))[("Q", "rising_edge")]
            written = q.timing_sense.value if q.timing_sense else None
            caught = written != simulated_arc["timing_sense"]
            out["caught"][key] = {"caught": caught,
                                  "by": f"timing_sense {written} vs simulated {simulated_arc['timing_sense']}"}
            continue
        rows = sta_clk2q_rows(ctx, fp, cell, point, G4_CLK2Q_POINTS, d, f"g5_{point.name}_{fp.stem}")
        bad = [r for r in rows if not gates.delay_agrees(r["value"], r["direct"])]
        out["rows"][key] = rows
        out["caught"][key] = {"caught": bool(bad),
                              "by": f"{len(bad)}/{len(rows)} CLK->Q values outside max(5 %, 2 ps)"}
    # netlist fault: characterise CLK->Q on the mutant, write, compare with the true netlist's direct runs.
    # Compared where its effect is clear: P1 at the 60 fF points (at 0.9 V the slow internal
    # stages dominate Q-fall and the effect stays under 5 %: reported, not gated)
    mut = characterise(ctx, cell, point, "fault:nfet_q_l2x", what=("clk2q",))
    mp = ctx.build / "faults" / point.name / "nfet_q_l2x.lib"
    lib_mut = _clk2q_only_library(ctx, mut, path)
    mp.write_text(lib.write_liberty(lib_mut))
    rows = sta_clk2q_rows(ctx, mp, cell, point, G4_CLK2Q_POINTS, d, f"g5_{point.name}_nfet")
    fall = [r for r in rows if r["kind"] == "cell_fall"]
    stated = [r for r in fall if r["load"] >= G5_NFET_MIN_LOAD]
    text = ", ".join(f"{r['slew'] / NS:g} ns/{r['load'] / FF:g} fF ({(r['value'] - r['direct']) / r['direct']:+.1%})"
                     for r in stated)
    key = f"output nfet length x2 at {point.name}"
    out["rows"][key] = rows
    grid_effect = max(m / g - 1 for mr, gr in zip(mut.clk2q["tables"]["cell_fall"], p.clk2q["tables"]["cell_fall"])
                      for m, g in zip(mr, gr))
    out.setdefault("nfet_effect", {})[point.name] = {"stated": text, "max_cell_fall_on_grid": grid_effect}
    if point.name in G5_NFET_POINTS:
        caught = bool(stated) and all(not gates.delay_agrees(r["value"], r["direct"]) for r in stated)
        out["caught"][key] = {"caught": caught, "by": "cell_fall outside max(5 %, 2 ps) at " + text}
    return out


# the nfet fault is compared where its effect is clear: at P1, the loads where the output stage dominates
G5_NFET_MIN_LOAD = 60 * FF
G5_NFET_POINTS = (P1.name,)


def _clk2q_only_library(ctx: Context, mut: Characterisation, good_path: Path) -> lib.Library:
    """The good Liberty with the CLK->Q tables replaced by the mutant's."""
    good = lib.read_liberty_file(good_path)
    g = mut.grid
    cells = []
    for cell in good.cells:
        pins = []
        for pin in cell.pins:
            ts = []
            for t in pin.timings:
                if t.timing_type == "rising_edge":
                    t = replace(t, tables=tuple(replace(tb, values=tuple(tuple(r) for r in mut.clk2q["tables"][tb.kind.value]))
                                                for tb in t.tables))
                ts.append(t)
            pins.append(replace(pin, timings=tuple(ts)))
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(good, cells=tuple(cells))


def findings(chars: dict[str, Characterisation], so: Signoff) -> list[str]:
    out = []
    for c in chars.values():
        t = c.clk2q["tables"]
        g = c.grid
        i, j = 1, 1
        out.append(f"{c.cell} at {c.point.vdd:.2f} V: Q-rise clk-to-q {t['cell_rise'][i][j] / NS:.3g} ns and Q-fall "
                   f"{t['cell_fall'][i][j] / NS:.3g} ns at {g.slews[i] / NS:.3g} ns slew, {g.loads[j] / FF:.3g} fF; "
                   f"rise_transition {t['rise_transition'][i][j] / NS:.3g} ns.")
        worst = max(((k, t[k][-1][-1]) for k in ("cell_rise", "cell_fall")), key=lambda kv: kv[1])
        out.append(f"{c.cell} at {c.point.vdd:.2f} V: slowest CLK->Q is {worst[0]} {worst[1] / NS:.3g} ns at "
                   f"{g.slews[-1] / NS:.3g} ns slew, {g.loads[-1] / FF:.3g} fF.")
        for (tt, ck), rows in c.constraints["tables"].items():
            vals = [v for r in rows for v in r if v is not None]
            if vals:
                out.append(f"{c.cell} at {c.point.vdd:.2f} V: {tt} {ck} spans {min(vals) / PS:.0f} to {max(vals) / PS:.0f} ps "
                           f"over CLK x D slews {g.clk_slews[0] / NS:g}-{g.clk_slews[-1] / NS:g} ns.")
        out.extend(f"{c.cell} at {c.point.vdd:.2f} V: {f}" for f in c.constraints["findings"] + c.clk2q["findings"])
    for pname, e in so.data.get("g5", {}).get("nfet_effect", {}).items():
        if pname not in G5_NFET_POINTS:
            out.append(f"dfxtp_1 at {pname}: the output nfet with its length doubled moves Q-fall clk-to-q by at most "
                       f"{e['max_cell_fall_on_grid']:+.1%} on the grid ({e['stated']} against the true netlist): "
                       f"at this supply a 5 % delay check cannot see a weak output pull-down.")
    hist = so.data.get("history")
    if hist and all(h["value"] is not None for h in hist):
        h0, h1 = hist[0], hist[-1]
        out.append(f"dfxtp_1 at {P2.vdd:.2f} V: {h0['kind']} at CLK {h0['clk_slew'] / NS:g} ns, D {h0['d_slew'] / NS:g} ns "
                   f"depends on how long D held its previous value: " + ", ".join(
                       f"{h['value'] / PS:.0f} ps after {h['half_period'] / NS:.0f} ns" for h in hist) +
                   f" ({(h1['value'] - h0['value']) / PS:+.0f} ps): a {P2.vdd:.2f} V constraint is only defined with "
                   f"its clock period, and a slow clock needs the longer value.")
    p1, p2 = chars.get(P1.name), chars.get(P2.name)
    if p1 and p2:
        r = p2.clk2q["tables"]["cell_rise"][1][1] / p1.clk2q["tables"]["cell_rise"][1][1]
        f = p2.clk2q["tables"]["cell_fall"][1][1] / p1.clk2q["tables"]["cell_fall"][1][1]
        out.append(f"{p1.cell}: going from {P1.vdd:.2f} V to {P2.vdd:.2f} V slows Q-rise clk-to-q {r:.1f}x and Q-fall "
                   f"{f:.1f}x at the middle of the grid: a flat derate would misstate one of them.")
        g = p1.grid
        for (tt, ck), t1 in p1.constraints["tables"].items():
            t2 = p2.constraints["tables"][(tt, ck)]
            # worst growth of the constraint against the clk-to-q derate at the same point
            pos = [(a, b) for a in range(len(g.clk_slews)) for b in range(len(g.d_slews)) if t1[a][b] > 0]
            if not pos:
                continue
            i, j = max(pos, key=lambda ab: t2[ab[0]][ab[1]] - t1[ab[0]][ab[1]] * r)
            derated = t1[i][j] * r
            miss = t2[i][j] - derated
            if miss > 0:
                out.append(f"{p1.cell}: {tt} {ck} at CLK {g.clk_slews[i] / NS:g} ns, D {g.d_slews[j] / NS:g} ns is "
                           f"{t1[i][j] / PS:.3g} ps at {P1.vdd:.2f} V and {t2[i][j] / PS:.0f} ps at {P2.vdd:.2f} V: "
                           f"derating the {P1.vdd:.2f} V value by the clk-to-q ratio ({r:.1f}x) gives {derated / PS:.0f} ps, "
                           f"{miss / PS:.0f} ps short.")
    return out
