"""Sign-off: G1-G7 on the written Liberty, each gate live on ngspice, OpenSTA and Yosys.

Every figure a gate compares comes from the project's own runs: the written
Liberty is read back from its file (not taken from memory), OpenSTA computes
the delay or constraint from it, and an independent deck (cellar_watch.direct:
its own templates, stimulus, measurements and search) gives the reference.
"""
from __future__ import annotations

import json
import statistics
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import direct, gates, limits
from . import liberty as lib
from .characterise import Netlist
from .flow import Characterisation, Context, characterise, cell_library
from .points import P1, P2, SHIPPED_REFERENCE, Point
from .sta import sta_clk_to_q, sta_constraints, sta_flop_pair, sta_read
from .synth import yosys_map

NS, FF, PS = 1e-9, 1e-15, 1e-12

# off-grid points (never on the 3x3 index) for G4, per point
G4_CLK2Q_POINTS = [(0.05 * NS, 3 * FF), (0.05 * NS, 60 * FF), (0.6 * NS, 3 * FF), (0.6 * NS, 60 * FF)]
G4_CONSTRAINT_POINTS = [(0.25 * NS, 0.1 * NS), (1.0 * NS, 0.75 * NS)]
# on-grid points for G7 (corners of the CLK->Q subset; corners of the constraint index)
G7_CONSTRAINT_POINTS = "corners"

CLK2Q_KINDS = tuple(f"{k}_{rf}" if k == "cell" else f"{rf}_{k}" for rf in ("rise", "fall") for k in ("cell", "transition"))
CONSTRAINT_KEYS = tuple((t, f"{rf}_constraint") for t in ("setup_rising", "hold_rising") for rf in ("rise", "fall"))


def lib_path(build: Path, cell: str, point: Point) -> Path:
    return build / "lib" / f"{cell}__{point.name}.lib"


def merged_path(build: Path, point: Point) -> Path:
    return build / "lib" / f"cellar_watch__{point.name}.lib"


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Liberty table lookup (bilinear inside the grid), used only for reporting."""
    def seg(index, v):
        for i in range(len(index) - 1):
            if v <= index[i + 1] or i == len(index) - 2:
                return i
        return 0
    i, j = seg(index_1, x), seg(index_2, y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    v = values
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


# ---- G3 ------------------------------------------------------------------------------

def g3(ctx: Context, c: Characterisation, limit: float, label: str) -> list[gates.Gate]:
    """Median relative error of each table type against the kit's table at the same index points."""
    ref = lib.read_reference_tables(ctx.kit.liberty(SHIPPED_REFERENCE), ctx.kit.cell_name(c.cell),
                                    cache_dir=ctx.cache)
    out = []
    for kind in CLK2Q_KINDS:
        t = ref[("Q", "CLK", lib.TimingType("rising_edge"), lib.TableKind(kind))]
        refv = [[t.values[t.index_1.index(s)][t.index_2.index(l)] for l in c.grid.loads] for s in c.grid.slews]
        errs = gates.table_errors(c.clk2q["tables"][kind], refv)
        out.append(gates.g3_table(f"G3 {label} {kind}", errs, limit))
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
            out.append(gates.worst_gate(f"{label} {kind}", rows, gates.delay_agrees, "max(5 %, 2 ps)"))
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
    cpts = [(g.clk_slews[0], g.d_slews[0]), (g.clk_slews[-1], g.d_slews[-1])]
    dc = direct_cons(ctx, net, c.point, cpts, "g7_constraints", c.constraint_load)
    crow = []
    for (a, b), dv in zip(cpts, dc):
        for tt, ck in CONSTRAINT_KEYS:
            t = tabs[("D", tt)].table(ck)
            v = t.values[t.index_1.index(a)][t.index_2.index(b)]
            crow.append({"point": c.point.name, "clk_slew": a, "d_slew": b, "kind": f"{tt} {ck}",
                         "value": v, "direct": dv[(tt, ck)]})
    # the arc's kind and sense from the simulation: Q moved both ways after CLK rising edges
    # (the direct deck checks Q held its rail across the falling edges before each measured edge)
    both = all(dv["cell_rise"] is not None and dv["cell_fall"] is not None for dv in d)
    sim = {"timing_type": "rising_edge" if both else None, "timing_sense": "non_unate" if both else None}
    written = {"timing_type": q.timing_type.value, "timing_sense": q.timing_sense.value if q.timing_sense else None}
    return rows, crow, {"simulated": sim, "written": written}


def g7_gates(rows, crow, arc, label: str) -> list[gates.Gate]:
    out = g4_gates(rows, crow, label)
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
