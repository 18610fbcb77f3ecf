"""Sign-off: G1-G7 on the written Liberty, each gate live on ngspice, OpenSTA and Yosys.

Every figure a gate compares comes from the project's own runs: the written
Liberty is read back from its file (not taken from memory), OpenSTA computes
the delay or constraint from it, and an independent deck (cellar_watch.independent.direct and
cellar_watch.direct_arc: their own templates, stimulus, measurements and search) gives
the reference, under the conditions record the file itself states (cellar_watch.conditions).
"""
from __future__ import annotations

import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from joblib import Parallel, delayed

from cellar_watch import conditions

from cellar_watch.independent import direct

from cellar_watch.independent import direct_arc

from cellar_watch.signoff import gates

from cellar_watch import limits
from cellar_watch import liberty as lib
from cellar_watch.runs.jobs import Netlist
from cellar_watch.runs.jobs import n_jobs as ch_n_jobs
from cellar_watch.flow import Characterisation, Context, characterise, cell_library
from cellar_watch.kit.points import P1, P2, SHIPPED_REFERENCE, Point
from cellar_watch.signoff.sta import StaError, sta_clk_to_q, sta_constraints, sta_flop_pair, sta_read
from cellar_watch.signoff.synth import yosys_map

NS, FF, PS = 1e-9, 1e-15, 1e-12

# off-grid points (never on the index) for G4, per point
G4_CLK2Q_POINTS = [(0.05 * NS, 3 * FF), (0.05 * NS, 60 * FF), (0.6 * NS, 3 * FF), (0.6 * NS, 60 * FF)]
G4_CONSTRAINT_POINTS = [(0.25 * NS, 0.1 * NS), (1.0 * NS, 0.75 * NS)]

CLK2Q_KINDS = tuple(f"{k}_{rf}" if k == "cell" else f"{rf}_{k}" for rf in ("rise", "fall") for k in ("cell", "transition"))
CONSTRAINT_KEYS = tuple((t, f"{rf}_constraint") for t in ("setup_rising", "hold_rising") for rf in ("rise", "fall"))
PIN_CAP_KINDS = ("rise_capacitance", "fall_capacitance", "capacitance")
ARC_KEYS = ("timing_type", "timing_sense")


def lib_path(build: Path, cell: str, point: Point) -> Path:
    return build / "lib" / "cells" / f"{cell}__{point.name}.lib"


def merged_path(build: Path, point: Point) -> Path:
    return build / "lib" / f"cellar_watch__{point.name}.lib"


def g7_clk2q_points(g) -> list[tuple[float, float]]:
    """On-grid CLK->Q points: the four corners, the middle and four inner points of the index."""
    n, m = len(g.slews), len(g.loads)
    ij = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1), (n // 2, m // 2)]
    if n > 3 and m > 3:
        ij += [(1, 1), (1, m - 2), (n - 2, 1), (n - 2, m - 2)]
    return [(g.slews[i], g.loads[j]) for i, j in ij]


def g7_constraint_points(g) -> list[tuple[float, float]]:
    """On-grid constraint points of the independent search: the four corners, the shipped
    middle (0.5, 0.5) ns and the added 0.1224745 ns on both axes (each search costs ~25
    transients per arc; the whole 4x4 grid took 45 CPU minutes at the two points)."""
    n, m = len(g.clk_slews), len(g.d_slews)
    ij = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1)] + sorted({(1, 1), (n // 2, m // 2)})
    return [(g.clk_slews[i], g.d_slews[j]) for i, j in ij]


# ---- G3 ------------------------------------------------------------------------------

def _reference(ctx: Context, cell: str) -> dict:
    return lib.read_reference_tables(ctx.kit.liberty(SHIPPED_REFERENCE), ctx.kit.cell_name(cell), cache_dir=ctx.cache)


def _on_kit(ours, kit_index) -> list[int]:
    """Positions of our index entries that are entries of the kit's index."""
    return [i for i, x in enumerate(ours) if any(abs(x - k) <= 1e-6 * abs(k) for k in kit_index)]


def _kit_value(t, a: float, b: float) -> float:
    i = min(range(len(t.index_1)), key=lambda k: abs(t.index_1[k] - a))
    j = min(range(len(t.index_2)), key=lambda k: abs(t.index_2[k] - b))
    return t.values[i][j]


def g3_clk2q(ctx: Context, c: Characterisation, label: str, limit: float = limits.G3_MEDIAN_REL_PLAIN) -> list[gates.Gate]:
    ref = _reference(ctx, c.cell)
    out = []
    for kind in CLK2Q_KINDS:
        t = ref[("Q", "CLK", lib.TimingType("rising_edge"), lib.TableKind(kind))]
        si, li = _on_kit(c.grid.slews, t.index_1), _on_kit(c.grid.loads, t.index_2)
        ours = [[c.clk2q["tables"][kind][i][j] for j in li] for i in si]
        refv = [[_kit_value(t, c.grid.slews[i], c.grid.loads[j]) for j in li] for i in si]
        errs = gates.table_errors(ours, refv)
        out.append(gates.g3_table(f"G3 {label} {kind}", errs, limit))
    return out


def g3(ctx: Context, c: Characterisation, limit: float, label: str) -> list[gates.Gate]:
    """Median relative error of each table type against the kit's table at the kit's index points."""
    ref = _reference(ctx, c.cell)
    out = g3_clk2q(ctx, c, label, limit)
    for tt, ck in CONSTRAINT_KEYS:
        t = ref[("D", "CLK", lib.TimingType(tt), lib.TableKind(ck))]
        ai, bi = _on_kit(c.grid.clk_slews, t.index_1), _on_kit(c.grid.d_slews, t.index_2)
        ours = [[c.constraints["tables"][(tt, ck)][i][j] for j in bi] for i in ai]
        refv = [[_kit_value(t, c.grid.clk_slews[i], c.grid.d_slews[j]) for j in bi] for i in ai]
        errs = gates.table_errors(ours, refv, limits.G3_CONSTRAINT_FLOOR_S)
        out.append(gates.g3_table(f"G3 {label} {tt} {ck}", errs, limit))
    return out


# ---- direct runs (independent decks, under the record the file under test states) --------

def _direct_dir(ctx: Context, net: Netlist, point: str, tag: str) -> Path:
    return ctx.build / "direct" / net.kind.replace(":", "_").replace("+", "_") / point / tag


def direct_clk2q(ctx: Context, net: Netlist, record: conditions.Conditions, pts, tag: str) -> list[dict]:
    return direct.direct_clk_to_q(net.path, net.subckt, list(net.ports), record.vdd, record.temp_c, pts,
                                  _direct_dir(ctx, net, record.point, tag), models=ctx.kit.models)


def direct_cons(ctx: Context, net: Netlist, record: conditions.Conditions, pts, tag: str) -> list[dict]:
    return direct.direct_constraints(net.path, net.subckt, list(net.ports), record, pts,
                                     _direct_dir(ctx, net, record.point, tag), models=ctx.kit.models,
                                     n_jobs=max(1, min(ch_n_jobs(), len(pts))))


def direct_pin_caps(ctx: Context, net: Netlist, record: conditions.Conditions) -> dict:
    """{(pin, kind): F} from the independent charge deck; capacitance is the mean of rise and fall."""
    d = direct_arc.direct_pin_charge(net.path, net.subckt, list(net.ports), record.vdd, record.temp_c,
                                     _direct_dir(ctx, net, record.point, "pin_charge"), models=ctx.kit.models,
                                     slew=record.pincap_slew, load_f=record.load("Q"))
    out = dict(d)
    for pin in sorted({p for p, _ in d}):
        r, f = d.get((pin, "rise_capacitance")), d.get((pin, "fall_capacitance"))
        out[(pin, "capacitance")] = None if r is None or f is None else 0.5 * (r + f)
    return out


def direct_arc_of(ctx: Context, net: Netlist, record: conditions.Conditions, g) -> dict:
    """The CLK->Q arc's timing_type and timing_sense from the independent deck."""
    return direct_arc.direct_arc_kind(net.path, net.subckt, list(net.ports), record.vdd, record.temp_c,
                                      _direct_dir(ctx, net, record.point, "arc"), models=ctx.kit.models,
                                      clk_slew=g.slews[0], d_slew=g.slews[0], load_f=g.loads[0])


# ---- rows: one comparison each, judged by its own tolerance ------------------------------------

def _row(rid: str, kind: str, value, ref, agrees, **extra) -> dict:
    return dict(extra, row=rid, kind=kind, value=value, direct=ref, ok=bool(agrees(value, ref)))


def _same(a, b) -> bool:
    return a is not None and b is not None and a == b


def _sta(fn, *args, **kw):
    """An OpenSTA value, or None where OpenSTA fails (a row without a value never agrees)."""
    try:
        return fn(*args, **kw)
    except StaError:
        return None


def sta_clk2q_rows(ctx: Context, liberty: Path, cell: str, point: str, pts, directs, tag: str) -> list[dict]:
    rows = []
    for k, ((s, c), d) in enumerate(zip(pts, directs)):
        sta = _sta(sta_clk_to_q, liberty, ctx.kit.cell_name(cell), s, c, ctx.build / "sta" / tag / f"p{k}") or {}
        for kind in CLK2Q_KINDS:
            rows.append(_row(f"{kind} at {s / NS:g} ns, {c / FF:g} fF", kind, sta.get(kind), d[kind],
                             gates.delay_agrees, point=point, slew=s, load=c))
    return rows


def sta_constraint_rows(ctx: Context, liberty: Path, cell: str, point: str, pts, directs, tag: str) -> list[dict]:
    rows = []
    for k, ((a, b), d) in enumerate(zip(pts, directs)):
        sta = _sta(sta_constraints, liberty, ctx.kit.cell_name(cell), a, b, ctx.build / "sta" / tag / f"p{k}") or {}
        for key in CONSTRAINT_KEYS:
            kind = f"{key[0]} {key[1]}"
            rows.append(_row(f"{kind} at CLK {a / NS:g} ns, D {b / NS:g} ns", kind, sta.get(key), d[key],
                             gates.constraint_agrees, point=point, clk_slew=a, d_slew=b))
    return rows


def pin_cap_rows(cell: lib.Cell, point: str, ref: dict) -> list[dict]:
    rows = []
    for (pin, kind), r in sorted(ref.items()):
        rows.append(_row(f"{pin} {kind}", f"{pin} {kind}", getattr(cell.pin(pin), kind), r,
                         gates.pin_cap_agrees, point=point, pin_cap=True))
    return rows


def arc_rows(timing: lib.Timing, point: str, simulated: dict) -> list[dict]:
    written = {"timing_type": timing.timing_type.value,
               "timing_sense": timing.timing_sense.value if timing.timing_sense else None}
    return [_row(f"CLK->Q {k}", k, written[k], simulated.get(k), _same, point=point, arc=True) for k in ARC_KEYS]


def g4_gates(rows_delay: list[dict], rows_cons: list[dict], label: str) -> list[gates.Gate]:
    out = []
    for kind in CLK2Q_KINDS:
        rows = [r for r in rows_delay if r["kind"] == kind]
        if rows:
            out.append(gates.worst_gate(f"{label} {kind}", rows, gates.delay_agrees, "5 % (floor 2 ps)", relative=True))
    for kind in sorted({r["kind"] for r in rows_cons}):
        rows = [r for r in rows_cons if r["kind"] == kind]
        out.append(gates.worst_gate(f"{label} {kind}", rows, gates.constraint_agrees, "5 ps"))
    return out


# ---- G7: each Liberty entry type against an independent simulation --------------------------

def written_tables(path: Path, cell_name: str) -> dict:
    """The timing groups of the written file, read back through liberty-parser."""
    library = lib.read_liberty_file(path)
    cell = library.cell(cell_name)
    return {(pin.name, t.timing_type.value): t for pin in cell.pins for t in pin.timings}


def _table_at(t: lib.Table, a: float, b: float) -> float:
    return t.values[t.index_1.index(a)][t.index_2.index(b)]


@dataclass
class Direct:
    """The independent runs of one point, on the grid of the written file."""
    record: conditions.Conditions
    clk2q_points: list
    clk2q: list
    constraint_points: list
    constraints: list
    pin_caps: dict
    arc: dict


def direct_runs(ctx: Context, path: Path, c: Characterisation, net: Netlist) -> Direct:
    record = conditions.read_from_liberty(path)          # the conditions the file states
    g = c.grid
    cpts = g7_clk2q_points(g)
    kpts = g7_constraint_points(g)
    return Direct(record, cpts, direct_clk2q(ctx, net, record, cpts, "g7_clk2q"),
                  kpts, direct_cons(ctx, net, record, kpts, "g7_constraints"),
                  direct_pin_caps(ctx, net, record), direct_arc_of(ctx, net, record, g))


def g7_rows(ctx: Context, path: Path, c: Characterisation, d: Direct) -> dict:
    """The written file's own values against the independent runs, on the grid."""
    cell_name = ctx.kit.cell_name(c.cell)
    tabs = written_tables(path, cell_name)
    q = tabs[("Q", "rising_edge")]
    rows = []
    for (s, l), dv in zip(d.clk2q_points, d.clk2q):
        for kind in CLK2Q_KINDS:
            rows.append(_row(f"{kind} at {s / NS:g} ns, {l / FF:g} fF", kind, _table_at(q.table(kind), s, l), dv[kind],
                             gates.delay_agrees, point=c.point.name, slew=s, load=l))
    crow = []
    for (a, b), dv in zip(d.constraint_points, d.constraints):
        for tt, ck in CONSTRAINT_KEYS:
            crow.append(_row(f"{tt} {ck} at CLK {a / NS:g} ns, D {b / NS:g} ns", f"{tt} {ck}",
                             _table_at(tabs[("D", tt)].table(ck), a, b), dv[(tt, ck)], gates.constraint_agrees,
                             point=c.point.name, clk_slew=a, d_slew=b))
    cell = lib.read_liberty_file(path).cell(cell_name)
    return {"clk2q": rows, "constraints": crow, "pin_caps": pin_cap_rows(cell, c.point.name, d.pin_caps),
            "arc": arc_rows(q, c.point.name, d.arc), "simulated_arc": d.arc}


def g7_gates(r7: dict, label: str) -> list[gates.Gate]:
    out = g4_gates(r7["clk2q"], r7["constraints"], label)
    caps = r7["pin_caps"]
    for kind in sorted({r["kind"] for r in caps}):
        out.append(gates.worst_gate(f"{label} {kind}", [r for r in caps if r["kind"] == kind],
                                    gates.pin_cap_agrees, f"{limits.G7_PIN_CAP_REL:.0%}", relative=True))
    for r in r7["arc"]:
        out.append(gates.Gate(f"{label} {r['kind']}", r["ok"], r["value"], r["direct"],
                              "written vs the independent deck's observation", [r]))
    return out


# ---- G5 planted faults, each judged against the good library on the same rows ------------------

def _map_timings(library: lib.Library, fn) -> lib.Library:
    cells = []
    for cell in library.cells:
        pins = [replace(p, timings=tuple(fn(t) for t in p.timings)) for p in cell.pins]
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


def _swap_rise_fall(library: lib.Library) -> lib.Library:
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    return _map_timings(library, lambda t: replace(t, tables=tuple(
        replace(tb, kind=lib.TableKind(swap.get(tb.kind.value, tb.kind.value))) for tb in t.tables))
        if t.timing_type == "rising_edge" else t)


def _arc_attr(library: lib.Library, **changes) -> lib.Library:
    return _map_timings(library, lambda t: replace(t, **changes) if t.timing_type == "rising_edge" else t)


def _swap_pin_caps(library: lib.Library) -> lib.Library:
    cells = []
    for cell in library.cells:
        pins = [replace(p, rise_capacitance=p.fall_capacitance, fall_capacitance=p.rise_capacitance)
                if p.rise_capacitance is not None else p for p in cell.pins]
        cells.append(replace(cell, pins=tuple(pins)))
    return replace(library, cells=tuple(cells))


NULL_FAULT = "null fault (an unchanged copy)"


def liberty_faults(library: lib.Library) -> dict[str, str]:
    """Planted faults as Liberty text, each written by the project's writer; the null fault is
    an unchanged copy and must not be caught."""
    good = lib.write_liberty(library)
    unit_line = 'time_unit : "1ns";'
    if unit_line not in good:
        raise RuntimeError("writer no longer writes time_unit as expected")
    return {
        NULL_FAULT: good,
        "rise/fall tables swapped on CLK->Q": lib.write_liberty(_swap_rise_fall(library)),
        "time unit off by 1000 (1ps for ns values)": good.replace(unit_line, 'time_unit : "1ps";'),
        "timing_type falling_edge on CLK->Q": lib.write_liberty(_arc_attr(library, timing_type=lib.TimingType("falling_edge"))),
        "timing_sense positive_unate on CLK->Q": lib.write_liberty(_arc_attr(library, timing_sense=lib.TimingSense("positive_unate"))),
        "rise_capacitance and fall_capacitance swapped": lib.write_liberty(_swap_pin_caps(library)),
    }


def g5_rows(ctx: Context, path: Path, cell: str, point: str, d: Direct, tag: str, clk2q_points=None) -> list[dict]:
    """Every G5 row of one library: OpenSTA's CLK->Q and setup/hold at on-grid points, the pin
    capacitances and the arc's kind and sense, each against the independent runs."""
    pts = d.clk2q_points if clk2q_points is None else clk2q_points
    dq = [d.clk2q[d.clk2q_points.index(p)] for p in pts]
    kpts = g5_constraint_points_of(d)
    dk = [d.constraints[d.constraint_points.index(p)] for p in kpts]
    rows = sta_clk2q_rows(ctx, path, cell, point, pts, dq, f"{tag}_clk2q")
    rows += sta_constraint_rows(ctx, path, cell, point, kpts, dk, f"{tag}_cons")
    try:
        library = lib.read_liberty_file(path)
        c = library.cell(ctx.kit.cell_name(cell))
        rows += pin_cap_rows(c, point, d.pin_caps)
        rows += arc_rows(c.pin("Q").timings[0], point, d.arc)
    except lib.LibertyError:
        pass          # a file that does not read gives no rows: never caught by a value
    return rows


def g5_constraint_points_of(d: Direct) -> list:
    a = sorted({p[0] for p in d.constraint_points})
    b = sorted({p[1] for p in d.constraint_points})
    return [(x, y) for x in (a[0], a[-1]) for y in (b[0], b[-1])]


def judge_fault(control: list[dict], faulted: list[dict]) -> dict:
    """A fault is caught only by a row that passes on the good library (the control) and fails by
    a value on the faulted one (both the value and its reference are there).  Pure function."""
    good = {r["row"]: r for r in control if r["ok"]}
    caught = [r for r in faulted if r["row"] in good and not r["ok"]
              and r["value"] is not None and r["direct"] is not None]
    lost = [r for r in faulted if r["row"] in good and not r["ok"] and (r["value"] is None or r["direct"] is None)]
    return {"caught": caught, "lost": lost, "control_rows": len(good), "rows": len(faulted)}


def _describe(rows: list[dict], n: int = 4) -> str:
    parts = []
    for r in rows[:n]:
        if r.get("pin_cap"):
            parts.append(f"{r['row']} {r['value'] / FF:.4g} fF vs {r['direct'] / FF:.4g} fF")
        elif isinstance(r["value"], float):
            parts.append(f"{r['row']}: {r['value'] / PS:.4g} ps vs {r['direct'] / PS:.4g} ps")
        else:
            parts.append(f"{r['row']}: {r['value']} vs {r['direct']}")
    more = f" (+{len(rows) - n} more)" if len(rows) > n else ""
    return "; ".join(parts) + more


# the nfet fault is gated where its effect is clear: at P1 (at 0.9 V the slow internal stages
# dominate Q-fall and the effect stays under 5 %: reported, not gated)
G5_NFET_POINTS = (P1.name,)


def g5(ctx: Context, cell: str, c: Characterisation, path: Path, d: Direct) -> tuple[list[gates.Gate], dict]:
    """Planted faults at one point: each Liberty fault and the netlist fault run through the same
    rows as the good library; the good library's rows are the control gate."""
    point = c.point.name
    root = ctx.build / "faults" / point
    root.mkdir(parents=True, exist_ok=True)
    control = g5_rows(ctx, path, cell, point, d, f"g5_{point}_good")
    bad_control = [r for r in control if not r["ok"]]
    out = [gates.Gate(f"G5 {point} control: the good library passes every G5 row", not bad_control,
                      float(len(bad_control)), 0.0,
                      f"{len(control) - len(bad_control)}/{len(control)} rows pass"
                      + (f"; failing: {_describe(bad_control)}" if bad_control else ""), control)]
    data = {"control": control, "faults": {}}
    good = lib.read_liberty_file(path)
    for k, (fault, text) in enumerate(liberty_faults(good).items()):
        fp = root / f"fault{k}.lib"
        fp.write_text(text)
        rows = g5_rows(ctx, fp, cell, point, d, f"g5_{point}_f{k}")
        j = judge_fault(control, rows)
        data["faults"][fault] = {"rows": rows, **j}
        n = len(j["caught"])
        if fault == NULL_FAULT:
            out.append(gates.Gate(f"G5 {point} {fault} is not caught", n == 0, float(n), 0.0,
                                  f"{n} of {j['control_rows']} control rows fail", j["caught"]))
        else:
            out.append(gates.Gate(f"G5 {point} caught: {fault}", n >= 1, float(n), 1.0,
                                  f"{n} of {j['control_rows']} control rows fail by a value: {_describe(j['caught'])}",
                                  j["caught"]))
    # netlist fault: the output nfet's length doubled.  CLK->Q characterised on the mutant (3x3
    # subset of the index, whose points are G5 rows), written into the good file in place of its
    # CLK->Q tables, timed by OpenSTA at those points against the true netlist's direct runs.
    sub = ctx.grid(cell, "subset3", "shipped")
    mut = characterise(ctx, cell, c.point, "fault:nfet_q_l2x", what=("clk2q",), grid=sub)
    mp = root / "nfet_q_l2x.lib"
    mp.write_text(lib.write_liberty(_clk2q_replaced(good, mut)))
    pts = [p for p in d.clk2q_points if p[0] in sub.slews and p[1] in sub.loads]
    ctl = [r for r in control if (r.get("slew"), r.get("load")) in pts]
    rows = g5_rows(ctx, mp, cell, point, d, f"g5_{point}_nfet", clk2q_points=pts)
    rows = [r for r in rows if (r.get("slew"), r.get("load")) in pts]
    j = judge_fault(ctl, rows)
    key = "output nfet length x2"
    data["faults"][key] = {"rows": rows, **j}
    base_fall = c.clk2q["tables"]["cell_fall"]
    effect = max(mut.clk2q["tables"]["cell_fall"][a][b] / base_fall[c.grid.slews.index(s)][c.grid.loads.index(l)] - 1
                 for a, s in enumerate(sub.slews) for b, l in enumerate(sub.loads))
    data["nfet_effect"] = {"max_cell_fall_on_grid": effect}
    if point in G5_NFET_POINTS:
        n = len(j["caught"])
        out.append(gates.Gate(f"G5 {point} caught: {key}", n >= 1, float(n), 1.0,
                              f"{n} of {j['control_rows']} control rows fail by a value: {_describe(j['caught'])}",
                              j["caught"]))
    return out, data


def _clk2q_replaced(good: lib.Library, mut: Characterisation) -> lib.Library:
    """The good Liberty with its CLK->Q tables replaced by the mutant's (on the mutant's grid)."""
    g = mut.grid
    t_del = lib.template_for(("input_net_transition", "total_output_net_capacitance"), g.slews, g.loads)
    new = _map_timings(good, lambda t: replace(t, tables=tuple(
        lib.Table(tb.kind, t_del.name, g.slews, g.loads, mut.clk2q["tables"][tb.kind.value]) for tb in t.tables))
        if t.timing_type == "rising_edge" else t)
    templates = tuple(x for x in good.templates if x.name != t_del.name) + (t_del,)
    return replace(new, templates=templates)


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
    from cellar_watch.kit.layout import mag_area_um2
    area = mag_area_um2(ctx.kit.mag(cell), ctx.kit.root / "libs.tech" / "magic" / f"{ctx.kit.name}.tech")
    # every characterisation the sign-off needs, side by side (each is a pool of ngspice workers):
    # the points on the extracted netlist, and at P1 the plain netlist (G3 plain, on the shipped
    # constraint index) and the junction study (CLK->Q on the 3x3 subset)
    runs = [("extracted", p, dict()) for p in points]
    if any(p.name == P1.name for p in points):
        runs += [("kit", P1, dict(grid=ctx.grid(cell, "full", "shipped"))),
                 ("kit+junctions", P1, dict(what=("clk2q",), grid=ctx.grid(cell, "subset3", "shipped")))]
    done = Parallel(n_jobs=len(runs), prefer="threads")(
        delayed(characterise)(ctx, cell, p, kind, **kw) for kind, p, kw in runs)
    by = {(kind, p.name): c for (kind, p, _), c in zip(runs, done)}
    chars = {p.name: by[("extracted", p.name)] for p in points}
    paths = write_libraries(ctx, cell, chars, area)
    merged = {p.name: merge_point(ctx, p, [paths[p.name]]) for p in points}
    so.data["liberty"] = {k: str(v) for k, v in paths.items()}
    so.data["merged"] = {k: str(v) for k, v in merged.items()}
    so.data["conditions"] = {k: conditions.read_from_liberty(v).lines() for k, v in paths.items()}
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

    # G3: against the kit's shipped table at P1 (the kit's index points), extracted and plain
    p1 = chars.get(P1.name)
    if p1 is not None:
        so.add(g3(ctx, p1, limits.G3_MEDIAN_REL_EXTRACTED, "extracted"))
        plain = by[("kit", P1.name)]
        so.add(g3(ctx, plain, limits.G3_MEDIAN_REL_PLAIN, "plain"))
        so.data["plain"] = {"clk2q": plain.clk2q["tables"], "findings": plain.constraints["findings"]}
        # the cause of the plain netlist's speed: its devices carry no junction areas.  With the
        # standard single-finger diffusion geometry added (CLK->Q only, on the 3x3 subset of the
        # index), part of the gap closes; the rest is the wiring the extracted netlist carries.
        junc = by[("kit+junctions", P1.name)]
        so.data["plain_junctions"] = {g.name: g.detail for g in g3_clk2q(ctx, junc, "plain+junctions")}

    # history: at a low supply, does a constraint depend on how long D held its previous value?
    if P2.name in chars:
        so.data["history"] = history_study(ctx, cell, chars[P2.name])

    # G4, G7 and G5 per point; the points run side by side (each step is an external process)
    def point_checks(p: Point) -> tuple[list[gates.Gate], dict]:
        c = chars[p.name]
        path = paths[p.name]
        record = conditions.read_from_liberty(path)
        d4 = direct_clk2q(ctx, net, record, G4_CLK2Q_POINTS, "g4_clk2q")
        rows = sta_clk2q_rows(ctx, path, cell, p.name, G4_CLK2Q_POINTS, d4, f"g4_{p.name}")
        dc = direct_cons(ctx, net, record, G4_CONSTRAINT_POINTS, "g4_constraints")
        crow = sta_constraint_rows(ctx, path, cell, p.name, G4_CONSTRAINT_POINTS, dc, f"g4c_{p.name}")
        gs = g4_gates(rows, crow, f"G4 {p.name}")
        d = direct_runs(ctx, path, c, net)
        r7 = g7_rows(ctx, path, c, d)
        gs += g7_gates(r7, f"G7 {p.name}")
        g5s, f5 = g5(ctx, cell, c, path, d)
        return gs + g5s, {"g4": {"clk2q": rows, "constraints": crow}, "g7": r7, "g5": f5}

    outs = Parallel(n_jobs=min(ch_n_jobs(), len(points)), prefer="threads")(delayed(point_checks)(p) for p in points)
    so.data["g4"], so.data["g7"], so.data["g5"] = {}, {}, {}
    g5_gates = []
    for p, (gs, dd) in zip(points, outs):
        so.add([g for g in gs if not g.name.startswith("G5 ")])
        g5_gates += [g for g in gs if g.name.startswith("G5 ")]
        so.data["g4"][p.name], so.data["g7"][p.name], so.data["g5"][p.name] = dd["g4"], dd["g7"], dd["g5"]
    so.add(g5_gates)

    so.data["characterisation"] = {n: summary_of(c) for n, c in chars.items()}
    so.findings = findings(chars, so)
    so.data["wall_seconds"] = time.time() - t0
    return so


HISTORY_FACTORS = (1, 2)          # the stated window x this: the time D holds its old value grows alike
HISTORY_ITEM = ("setup_rising", "fall", -1, -1)   # kind, edge, clk slew index, d slew index


def history_study(ctx: Context, cell: str, c: Characterisation) -> list[dict]:
    """The same bisection with the stated window (and so the half period) multiplied."""
    from cellar_watch.runs import jobs as chz
    kind, rf, i, j = HISTORY_ITEM
    item = {"timing_type": kind, "rf": rf, "clk_slew": c.grid.clk_slews[i], "d_slew": c.grid.d_slews[j]}
    jobs = {}
    for f in HISTORY_FACTORS:
        cond = replace(c.conditions, window=c.conditions.window * f)
        base = chz.base_job(ctx.kit, c.netlist, c.point, ctx.thresholds(), cond)
        jobs[f"x{f}"] = dict(base, kind="constraint", constraint_load=cond.load("Q"), items=[item])
    res = chz.run_jobs(jobs, ctx.run_root(cell, c.point, "history"))
    return [{"factor": f, "half_period": res[f"x{f}"]["results"][0]["settle"],
             "value": res[f"x{f}"]["results"][0]["value"], "kind": f"{kind} {rf}_constraint",
             "clk_slew": item["clk_slew"], "d_slew": item["d_slew"]} for f in HISTORY_FACTORS]


def summary_of(c: Characterisation) -> dict:
    return {"clk2q": c.clk2q, "constraints": {f"{k[0]} {k[1]}": v for k, v in c.constraints["tables"].items()},
            "constraint_transients": {f"{k[0]} {k[1]}": v for k, v in c.constraints["transients"].items()},
            "constraint_wall": {f"{k[0]} {k[1]}": v for k, v in c.constraints.get("wall", {}).items()},
            "constraint_findings": c.constraints["findings"], "wall": c.wall,
            "grid": asdict(c.grid), "conditions": c.conditions.as_dict()}


def findings(chars: dict[str, Characterisation], so: Signoff) -> list[str]:
    out = []
    for c in chars.values():
        t = c.clk2q["tables"]
        g = c.grid
        i, j = len(g.slews) // 2, len(g.loads) // 2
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
    for pname, f5 in so.data.get("g5", {}).items():
        e = f5.get("nfet_effect")
        if e and pname not in G5_NFET_POINTS:
            caught = f5["faults"].get("output nfet length x2", {}).get("caught", [])
            rows = "; ".join(f"{r['row']} {r['value'] / PS:.4g} ps against {r['direct'] / PS:.4g} ps" for r in caught[:3])
            out.append(f"dfxtp_1 at {pname}: the output nfet with its length doubled moves Q-fall clk-to-q by at most "
                       f"{e['max_cell_fall_on_grid']:+.1%} on the 3x3 subset of the index (not gated at this supply: "
                       f"the slow internal stages dominate Q-fall); {len(caught)} of its rows still differ by more than "
                       f"max(5 %, 2 ps)" + (f": {rows}." if rows else "."))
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
        i, j = len(p1.grid.slews) // 2, len(p1.grid.loads) // 2
        r = p2.clk2q["tables"]["cell_rise"][i][j] / p1.clk2q["tables"]["cell_rise"][i][j]
        f = p2.clk2q["tables"]["cell_fall"][i][j] / p1.clk2q["tables"]["cell_fall"][i][j]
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
