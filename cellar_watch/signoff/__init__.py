"""Sign-off: G1-G7 on the written Liberty of every cell, each gate live on ngspice, OpenSTA and Yosys.

Every figure a gate compares comes from the project's own runs: the written Liberty is read back
from its file, OpenSTA computes the delay or constraint from it, and an independent deck
(cellar_watch.independent: its own templates, stimulus, logic, measurements and search) gives the
reference under the conditions record the file itself states (cellar_watch.conditions).  Gates
are generic over the cells' arcs: a gate is named ``G<n> <point> <cell> <pin> <timing_type> from
<related_pin> <table>``.
"""
from __future__ import annotations

import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from joblib import Parallel, delayed

from cellar_watch import conditions, limits
from cellar_watch import liberty as lib
from cellar_watch.flow import Characterisation, Context, cell_library, characterise
from cellar_watch.kit.points import CELLS, P1, P2, SHIPPED_REFERENCE, Point
from cellar_watch.sim.jobs import n_jobs as ch_n_jobs
from cellar_watch.signoff import arcs as A
from cellar_watch.signoff import faults as F
from cellar_watch.signoff import gates
from cellar_watch.signoff.sta import StaError
from cellar_watch.signoff.g12 import g1, g2, scan_modes  # noqa: F401  (G1 and G2 live there)
from cellar_watch.liberty import TimingType as TT

NS, FF, PS = 1e-9, 1e-15, 1e-12
ARC_KEYS = ("timing_type", "timing_sense")
NULL_FAULT = F.NULL_FAULT
judge_fault = F.judge_fault

# the nfet fault is gated at both points.  Until issue 14 it was gated at P1 only, on the reason
# that at 0.9 V its effect stayed under G5's 5 %; make's sign-off of dfxtp_1 and dfrtp_4 on
# d58094d (2026-12-18) found it caught there by 2 and 13 rows (largest row errors 10.8 % and
# 10.3 %; on dfxtp_1 the faulted fall_transition is 10 % shorter than the good one, the cell_fall
# 4.4 % longer)
G5_NFET_POINTS = (P1.name, P2.name)


def lib_path(build: Path, cell: str, point: Point) -> Path:
    """The released Liberty of one cell and point (written only where the cell is released)."""
    return build / "lib" / "cells" / f"{cell}__{point.name}.lib"


def merged_path(build: Path, point: Point) -> Path:
    return build / "lib" / f"cellar_watch__{point.name}.lib"


@dataclass
class Signoff:
    gates: list[gates.Gate] = field(default_factory=list)
    data: dict = field(default_factory=dict)
    findings: list[str] = field(default_factory=list)
    verdict: object = None            # signoff.verdict.Verdict: the verdict per arc

    def add(self, gs):
        self.gates.extend(gs if isinstance(gs, list) else [gs])

    @property
    def passed(self) -> bool:
        return all(g.passed for g in self.gates)


def _row(rid: str, kind: str, value, ref, agrees, **extra) -> dict:
    return dict(extra, row=rid, kind=kind, value=value, direct=ref, ok=bool(agrees(value, ref)))


def _same(a, b) -> bool:
    return a is not None and b is not None and a == b


def _agrees(kind: str):
    return gates.delay_agrees if A.is_delay_table(kind) else gates.constraint_agrees


def _pt_text(pt: tuple, delay: bool) -> str:
    if len(pt) == 1:
        return f"at {pt[0] / NS:g} ns"
    return f"at {pt[0] / NS:g} ns, {pt[1] / FF:g} fF" if delay else f"at {pt[0] / NS:g} ns, {pt[1] / NS:g} ns"


# ---- G3: against the kit's shipped tables ------------------------------------------------------

def _reference(ctx: Context, cell: str) -> dict:
    return lib.read_reference_tables(ctx.kit.liberty(SHIPPED_REFERENCE), ctx.kit.cell_name(cell), cache_dir=ctx.cache)


def _on_kit(ours, kit_index) -> list[int]:
    return [i for i, x in enumerate(ours) if any(abs(x - k) <= 1e-6 * abs(k) for k in kit_index)]


def _kit_index(t, x, axis) -> int:
    ix = t.index_1 if axis == 1 else t.index_2
    return min(range(len(ix)), key=lambda k: abs(ix[k] - x))


def kit_floor_points(ctx: Context, arc, t) -> list[int]:
    """min_pulse_width entries of the kit that are exactly the full ramp of their slew (slew / 0.6 on
    hd): the library's own ramp, a floor rather than a measurement."""
    th = ctx.thresholds()
    return [i for i, (s, v) in enumerate(zip(t.index_1, t.values))
            if abs(v - th.full_ramp(s, t.kind.rf)) <= 1e-6 * v]


#: the CI sample's G3 gates take the kit points of its block only: a median over other points is
#: another figure, named apart from make's (an UNMET.md row names the one it means)
SAMPLE_G3_SUFFIX = " on the CI block"


def g3(ctx: Context, c: Characterisation, label: str) -> tuple[list[gates.Gate], list[dict]]:
    """Median relative error of each table type of each arc against the kit at the kit's index
    points (min_pulse_width: only where the kit measured, see kit_floor_points), each against its
    figure (limits.g3_figure: the issue's, or its class's).  Each gate judges its arc at the point
    (an accuracy gate: a miss withholds the arc)."""
    ref = _reference(ctx, c.cell)
    out, floors = [], []
    for r in c.arcs.values():
        a = r.arc
        for kind in a.table_kinds:
            t = ref[(a.pin, a.related_pin, a.timing_type, kind)]
            name = f"G3 {label} {c.cell} {A.arc_name(a)} {kind.value}" + (SAMPLE_G3_SUFFIX if c.sample else "")
            floor = limits.G3_CONSTRAINT_FLOOR_S if a.timing_type.is_constraint else 0.0
            limit, klass = limits.g3_figure(label, a.timing_type.value, kind.value)
            ours, refv = g3_points(ctx, c.cell, r, kind, t, floors)
            g = gates.g3_table(name, gates.table_errors(ours, refv, floor), limit)
            g.model, g.accuracy = (c.cell, c.point.name, A.arc_name(a)), True
            if klass is not None:
                g.detail += f"; figure {limit:.0%} of the class '{klass.name}' (limits.G3_CLASS_FIGURES)"
            out.append(g)
    return out, floors


def g3_points(ctx: Context, cell: str, r, kind, t, floors: list | None = None) -> tuple[list, list]:
    """(ours, the kit's) at the kit's index points of one table (rows x columns)."""
    a = r.arc
    if r.index_2 is None:
        skip = kit_floor_points(ctx, a, t)
        if floors is not None:
            floors += [{"cell": cell, "arc": A.arc_name(a), "table": kind.value, "slew": t.index_1[i],
                        "kit": t.values[i], "ours": r.tables[kind.value][r.index_1.index(t.index_1[i])]
                        if t.index_1[i] in r.index_1 else None} for i in skip]
        ii = [i for i in _on_kit(r.index_1, t.index_1) if _kit_index(t, r.index_1[i], 1) not in skip]
        return [[r.tables[kind.value][i] for i in ii]], [[t.values[_kit_index(t, r.index_1[i], 1)] for i in ii]]
    ii, jj = _on_kit(r.index_1, t.index_1), _on_kit(r.index_2, t.index_2)
    ours = [[r.tables[kind.value][i][j] for j in jj] for i in ii]
    refv = [[t.values[_kit_index(t, r.index_1[i], 1)][_kit_index(t, r.index_2[j], 2)] for j in jj] for i in ii]
    return ours, refv


def g3_constraint_gaps(ctx: Context, c: Characterisation) -> dict:
    """{'<arc> <table>': (median, largest) of ours - kit in seconds at the kit's points} for every
    setup-like table (the measured part of limits.G3_FLOOR_REASON; report section 'G3 constraint
    gaps')."""
    ref = _reference(ctx, c.cell)
    out = {}
    for r in c.arcs.values():
        a = r.arc
        if a.timing_type.value not in limits.SETUP_LIKE:
            continue
        for kind in a.table_kinds:
            ours, refv = g3_points(ctx, c.cell, r, kind, ref[(a.pin, a.related_pin, a.timing_type, kind)])
            d = [o - k for ro, rk in zip(ours, refv) for o, k in zip(ro, rk) if o is not None]
            if d:
                out[f"{A.arc_name(a)} {kind.value}"] = (sorted(d)[len(d) // 2], max(d, key=abs), len(d))
    return out


def plain_against_extracted(plain: Characterisation, extracted: Characterisation) -> dict:
    """{'<arc> <table>': (median, largest) of plain / extracted - 1} at the points both indices
    share (the measured part of the plain-netlist class figure; report section 'Plain against
    extracted')."""
    out = {}
    for key, rp in plain.arcs.items():
        re_ = extracted.arcs.get(key)
        if re_ is None:
            continue
        for kind in rp.arc.table_kinds:
            kv = kind.value
            if kv not in rp.tables or kv not in re_.tables:
                continue
            ratios = []
            if rp.index_2 is None:
                for i, x in enumerate(rp.index_1):
                    if x in re_.index_1:
                        v, e = rp.tables[kv][i], re_.tables[kv][re_.index_1.index(x)]
                        if v is not None and e:
                            ratios.append(v / e - 1)
            else:
                for i, x in enumerate(rp.index_1):
                    for j, y in enumerate(rp.index_2):
                        if x in re_.index_1 and y in re_.index_2:
                            v, e = rp.tables[kv][i][j], re_.tables[kv][re_.index_1.index(x)][re_.index_2.index(y)]
                            if v is not None and e:
                                ratios.append(v / e - 1)
            if ratios:
                out[f"{A.arc_name(rp.arc)} {kv}"] = (sorted(ratios)[len(ratios) // 2], max(ratios, key=abs), len(ratios))
    return out


def kit_pushout_study(ctx: Context, c: Characterisation, ind: A.Independent) -> dict:
    """Where the kit's setup-like constraints sit under our stated conditions: for each setup,
    recovery and non_seq_setup table whose output moves at the related edge, the pushout of that
    delay with the constrained pin moved at the kit's value, at the kit's index points
    (independent decks; a study for the report, not a gate)."""
    return {name: fn() for name, fn in kit_pushout_tasks(ctx, c, ind).items()}


def kit_pushout_tasks(ctx: Context, c: Characterisation, ind: A.Independent) -> dict:
    """{'<arc> <table>': a call giving that table's study (or the reason it has none)}."""
    from cellar_watch.independent import direct, direct_checks, wrap
    ref = _reference(ctx, c.cell)
    out = {}
    for r in c.arcs.values():
        a = r.arc
        if a.timing_type.value not in (TT.SETUP_RISING, TT.RECOVERY_RISING, TT.NON_SEQ_SETUP_RISING):
            continue
        for kind in a.table_kinds:
            t = ref[(a.pin, a.related_pin, a.timing_type, kind)]
            pts = [(t.index_1[i], t.index_2[j], t.values[i][j]) for i in range(len(t.index_1))
                   for j in range(len(t.index_2))]
            d = ctx.build / "kit_pushout" / c.cell / f"{A.arc_name(a).replace(' ', '_')}_{kind.value}"

            def one(a=a, kind=kind, pts=pts, d=d):
                try:
                    if a.timing_type.value == TT.SETUP_RISING:
                        path, name, ports = wrap.plain_flop(ind.net.path, ind.net.subckt, ind.cell, ind.record,
                                                            d / "wrapper",
                                                            keep=(a.related_pin, a.pin, ind._first_output()))
                        return direct.direct_setup_pushout(path, name, A._as_plain_ports(ports, a, ind._first_output()),
                                                           ind.record, {"rise": direct.RISE, "fall": direct.FALL}[kind.rf],
                                                           pts, d, ind.models)
                    return direct_checks.direct_implied_pushout(
                        ind.net.path, ind.net.subckt, ind.cell, ind.record, dict(ind._arc_dict(a), table=kind.value),
                        pts, d, ind.models)
                except (direct.DirectError, wrap.WrapError) as e:
                    return str(e)      # no delay to push out, the cell does not latch, or no plain-flop bench
            out[f"{A.arc_name(a)} {kind.value}"] = one
    return out


# ---- rows ------------------------------------------------------------------------------------

def sta_rows(ctx: Context, path: Path, c: Characterisation, ind: A.Independent, which: str, tag: str) -> list[dict]:
    """OpenSTA on ``path`` against the independent runs: which = 'g4' (off-grid points) or 'g5'
    (on-grid points); clear/preset arcs also give a row per observed edge pair 'timed by OpenSTA'."""
    cell_name = ctx.kit.cell_name(c.cell)
    rows = []
    for r in c.arcs.values():
        a = r.arc
        if which == "g4":
            pts = g4_points_of(r)
            refs = ind.values(a, pts, "g4")
        else:                      # the G5 points are G7 points: their independent runs are G7's
            g7 = A.g7_points(r.index_1, r.index_2)
            by = dict(zip(g7, ind.values(a, g7, "g7")))
            pts = A.g5_points(r.index_1, r.index_2)
            refs = [by[p] for p in pts]
        for k, (pt, dv) in enumerate(zip(pts, refs)):
            sta = A.sta_value(path, cell_name, a, pt, ctx.build / "sta" / tag / A.arc_name(a).replace(" ", "_") / f"p{k}")
            for kind in A.sta_tables(a):
                kv = kind.value
                rows.append(_row(f"{c.cell} {A.arc_name(a)} {kv} {_pt_text(pt, A.family(a) == 'delay')}",
                                 f"{c.cell} {A.arc_name(a)} {kv}", sta.get(kv), dv.get(kv), _agrees(kv),
                                 point=c.point.name, pt=pt, arc=A.arc_name(a), cell=c.cell))
            if a.timing_type.value in (TT.CLEAR, TT.PRESET):
                timed = sta.get("timed")
                for kind in A.sta_tables(a):
                    if not kind.value.startswith("cell_"):
                        continue
                    edge = ind.arc_edges(a).get(kind.rf)
                    value = None if timed is None or edge is None else ("timed" if timed.get((edge, kind.rf)) else "not timed")
                    rows.append(_row(f"{c.cell} {A.arc_name(a)}: OpenSTA times {a.related_pin} {edge} -> {a.pin} {kind.rf} "
                                     f"{_pt_text(pt, True)}", f"{c.cell} {A.arc_name(a)} timed", value,
                                     None if edge is None else "timed", _same, point=c.point.name, pt=pt, timed=True,
                                     arc=A.arc_name(a), cell=c.cell))
    return rows


def g4_points_of(r) -> list[tuple]:
    """The G4 points of the arc: its family's fixed points that lie inside the written index
    (between its first and last entry on each axis: OpenSTA interpolates there, never
    extrapolates) and on no index entry, then, unless one of them already lies inside the last
    interval of every axis, A.g4_last_point of the index.  They depend on the arc's family and
    its index alone; none is an error."""
    axes = (r.index_1,) if r.index_2 is None else (r.index_1, r.index_2)
    pts = [p for p in A.g4_points(r.arc)
           if all(ix[0] < x < ix[-1] and not A.on_index(x, ix) for x, ix in zip(p, axes))]
    last = A.g4_last_point(*axes)
    if last is not None and not any(A.in_last_interval(p, axes) for p in pts):
        pts.append(last)
    if not pts:
        raise ValueError(f"{r.arc.pin} {r.arc.timing_type.value}: no G4 point inside the index {axes}")
    return pts


def prefetch_tasks(c: Characterisation, ind: A.Independent) -> list[tuple[int, object]]:
    """(rank, call) for every independent run the gates of one cell and point need: each search
    point and each delay arc's points a call of its own (an ngspice process each), the searches
    ranked first (they take longest)."""
    tasks = []
    for r in c.arcs.values():
        slow = 0 if A.family(r.arc) != "delay" else 1
        tasks += [(slow, f) for f in ind.tasks(r.arc, g4_points_of(r), "g4")]
        tasks += [(slow, f) for f in ind.tasks(r.arc, A.g7_points(r.index_1, r.index_2), "g7")]
        if A.family(r.arc) == "delay":
            tasks.append((1, lambda r=r: ind.arc_kind(r.arc, r.index_1[0], r.index_2[0])))
    tasks.append((1, ind.pin_caps))
    return tasks


def run_pool(tasks: list[tuple[int, object]], n: int) -> list:
    """Run the calls on one pool of ``n`` threads, lowest rank first (the points of every cell and
    supply share it: no pair waits on its own slowest search while cores idle).  A call that
    raises gives its exception as its result: the others go on (nothing computed is lost), and
    the gate that needs it raises it again and fails with it (``checks``)."""
    from concurrent.futures import ThreadPoolExecutor

    def safe(fn):
        try:
            return fn()
        except Exception as exc:          # reported by the gate that needs it, never a value
            return exc
    order = sorted(range(len(tasks)), key=lambda k: tasks[k][0])
    with ThreadPoolExecutor(max_workers=max(1, n)) as pool:
        futs = {k: pool.submit(safe, tasks[k][1]) for k in order}
        return [futs[k].result() for k in range(len(tasks))]


def written_rows(ctx: Context, path: Path, c: Characterisation, ind: A.Independent) -> list[dict]:
    """G7: the written file's own values at on-grid points against the independent runs."""
    cell = lib.read_liberty_file(path).cell(ctx.kit.cell_name(c.cell))
    timings = {(p.name, t.related_pin, t.timing_type.value): t for p in cell.pins for t in p.timings}
    rows = []
    for r in c.arcs.values():
        a = r.arc
        t = timings[(a.pin, a.related_pin, a.timing_type.value)]
        pts = A.g7_points(r.index_1, r.index_2)
        for pt, dv in zip(pts, ind.values(a, pts, "g7")):
            for kind in a.table_kinds:
                kv = kind.value
                rows.append(_row(f"{c.cell} {A.arc_name(a)} {kv} {_pt_text(pt, A.family(a) == 'delay')}",
                                 f"{c.cell} {A.arc_name(a)} {kv}", A.written_value(t, kv, pt), dv.get(kv), _agrees(kv),
                                 point=c.point.name, pt=pt, arc=A.arc_name(a), cell=c.cell))
    return rows


def pin_cap_rows(cell: lib.Cell, cell_short: str, point: str, ref: dict) -> list[dict]:
    rows = []
    for (pin, kind), r in sorted(ref.items()):
        rows.append(_row(f"{cell_short} {pin} {kind}", f"{cell_short} {pin} {kind}", getattr(cell.pin(pin), kind), r,
                         gates.pin_cap_agrees, point=point, pin_cap=True, cell=cell_short))
    return rows


def arc_kind_rows(ctx: Context, cell: lib.Cell, c: Characterisation, ind: A.Independent) -> list[dict]:
    """The written timing_type and timing_sense of every characterised delay arc against the
    independent decks' observation.  The written arc is the timing group on the same pin and
    related pin with the same timing_type, else the one delay group there (its timing_type is then
    the row that fails); a characterised arc with no written delay group gives rows with no value,
    and a written delay group with no characterised arc a row of its own: each fails."""
    rows = []
    written = {}
    for p in cell.pins:
        for t in p.timings:
            if t.timing_type.value in A.DELAY_TYPES:
                written.setdefault((p.name, t.related_pin), []).append(t)
    used = set()
    for r in c.arcs.values():
        a = r.arc
        if A.family(a) != "delay":
            continue
        there = written.get((a.pin, a.related_pin), [])
        t = next((t for t in there if t.timing_type.value == a.timing_type.value), None)
        if t is None and len(there) == 1 and id(there[0]) not in used:
            t = there[0]
        if t is not None:
            used.add(id(t))
        seen = ind.arc_kind(a, r.index_1[0], r.index_2[0])
        got = {"timing_type": t.timing_type.value if t else None,
               "timing_sense": (t.timing_sense.value if t.timing_sense else None) if t else None}
        for k in ARC_KEYS:
            rows.append(_row(f"{c.cell} {A.arc_name(a)} {k}", f"{c.cell} {A.arc_name(a)} {k}",
                             got[k], seen.get(k), _same, point=c.point.name, arc_kind=True,
                             arc=A.arc_name(a), cell=c.cell))
    for (pin, rel), ts in written.items():
        for t in ts:
            if id(t) not in used:
                name = f"{pin} {t.timing_type.value} from {rel}"
                rows.append(_row(f"{c.cell} {name} timing_type (written, not characterised)",
                                 f"{c.cell} {name} timing_type", t.timing_type.value, None, _same,
                                 point=c.point.name, arc_kind=True, arc=name, cell=c.cell))
    return rows


def library_rows(ctx: Context, path: Path, c: Characterisation, ind: A.Independent, tag: str) -> list[dict]:
    """Every G5 row of one file: OpenSTA at on-grid points, pin capacitances, arc kinds and senses.
    A file that does not read raises (LibertyError naming it): never a file with fewer rows."""
    rows = sta_rows(ctx, path, c, ind, "g5", tag)
    cell = lib.read_liberty_file(path).cell(ctx.kit.cell_name(c.cell))
    rows += pin_cap_rows(cell, c.cell, c.point.name, ind.pin_caps())
    rows += arc_kind_rows(ctx, cell, c, ind)
    return rows


def worst_gates(rows: list[dict], label: str) -> list[gates.Gate]:
    """One accuracy gate per row kind (an arc's table, its kind or sense, a pin's capacitance),
    each judging its model: the arc at the point, or the cell for a pin capacitance."""
    out = []
    for kind in dict.fromkeys(r["kind"] for r in rows):
        rs = [r for r in rows if r["kind"] == kind]
        if rs[0].get("pin_cap"):
            g = gates.worst_gate(f"{label} {kind}", rs, gates.pin_cap_agrees, f"{limits.G7_PIN_CAP_REL:.0%}",
                                 relative=True)
        elif rs[0].get("arc_kind") or rs[0].get("timed"):
            bad = [r for r in rs if not r["ok"]]
            g = gates.Gate(f"{label} {kind}", not bad, rs[0]["value"] if not bad else bad[0]["value"],
                           rs[0]["direct"], "written/OpenSTA vs the independent deck's observation", rs)
        elif A.is_delay_table(kind.split()[-1]):
            g = gates.worst_gate(f"{label} {kind}", rs, gates.delay_agrees, "5 % (floor 2 ps)", relative=True)
        else:
            g = gates.worst_gate(f"{label} {kind}", rs, gates.constraint_agrees, "5 ps")
        g.model, g.accuracy = (rs[0]["cell"], rs[0]["point"], None if rs[0].get("pin_cap") else rs[0]["arc"]), True
        out.append(g)
    return out


# ---- G5 ---------------------------------------------------------------------------------------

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


def g5(ctx: Context, c: Characterisation, path: Path, ind: A.Independent) -> tuple[list[gates.Gate], dict]:
    point = c.point.name
    root = ctx.build / "faults" / point / c.cell
    root.mkdir(parents=True, exist_ok=True)
    control = library_rows(ctx, path, c, ind, f"g5_{point}_{c.cell}_good")
    label = f"G5 {point} {c.cell}"
    out = [control_gate(label, control)]
    data = {"control": control, "faults": {}}
    good = lib.read_liberty_file(path)
    for k, (fault, f) in enumerate(F.liberty_faults(good).items()):
        fp = root / f"fault{k}.lib"
        fp.write_text(f.text)
        rows = library_rows(ctx, fp, c, ind, f"g5_{point}_{c.cell}_f{k}")
        j = F.judge_fault(control, rows, f.target)
        data["faults"][fault] = {"rows": rows, "target": f.target, **j}
        out.append(null_gate(label, fault, control, rows) if fault == NULL_FAULT else caught_gate(label, fault, j))
    # netlist fault: the first output's pull-down nfets with their length doubled.  Its delay arcs
    # are characterised on the mutant (3x3 subset of the index, whose points are G5 rows), written
    # into the good file in place of their tables, timed by OpenSTA at those points against the
    # true netlist's independent runs.
    if c.sample and point not in G5_NFET_POINTS:
        return out, data       # the CI sample runs the netlist fault only where it is gated
    m = ctx.model(c.cell)
    out_pin = m.outputs[0]
    kind = f"fault:nfet_{out_pin.lower()}_l2x"
    sub = c.grid if c.sample else ctx.grid(c.cell, "subset3", "shipped")
    types = tuple(dict.fromkeys(r.arc.timing_type.value for r in c.arcs.values()
                                if r.arc.pin == out_pin and A.family(r.arc) == "delay"))
    mut = characterise(ctx, c.cell, c.point, kind, timing_types=types, grid=sub, pincap=False, sample=c.sample)
    mut_arcs = {(r.arc.pin, r.arc.related_pin, r.arc.timing_type.value): r for r in mut.arcs.values()
                if r.arc.pin == out_pin}
    mp = root / f"nfet_{out_pin.lower()}_l2x.lib"
    mp.write_text(lib.write_liberty(F.tables_replaced(good, mut_arcs)))
    rows = [r for r in library_rows(ctx, mp, c, ind, f"g5_{point}_{c.cell}_nfet")
            if r.get("pt") is not None and r.get("arc") and r["arc"].startswith(out_pin + " ")
            and len(r["pt"]) == 2 and r["pt"][0] in sub.index(next(iter(mut_arcs.values())).arc)[0]]
    ctl = [r for r in control if r["row"] in {x["row"] for x in rows}]
    target = tuple(sorted({r["arc"] for r in rows}))
    j = F.judge_fault(ctl, rows, target)
    fname = f"{out_pin} pull-down nfet length x2"
    data["faults"][fname] = {"rows": rows, "target": target, **j}
    effect = {}
    for key, r in mut_arcs.items():
        good_r = c.arcs[f"{key[0]}_{key[1]}_{key[2]}"]
        if "cell_fall" in r.tables:
            effect[" ".join(key)] = max(r.tables["cell_fall"][a][b] / good_r.tables["cell_fall"][good_r.index_1.index(s)][
                good_r.index_2.index(l)] - 1 for a, s in enumerate(r.index_1) for b, l in enumerate(r.index_2))
    data["nfet_effect"] = {"output": out_pin, "max_cell_fall_on_grid": effect,
                           "largest_row_error": max((abs(r["value"] - r["direct"]) / abs(r["direct"]) for r in rows
                                                     if isinstance(r["value"], float) and isinstance(r["direct"], float)
                                                     and r["direct"]), default=None)}
    if point in G5_NFET_POINTS:
        out.append(caught_gate(label, fname, j))
    # elsewhere the fault is a study: listed in UNMET.md (test_unmet: every point of make's it is not gated at)
    return out, data


def control_gate(label: str, control: list[dict]) -> gates.Gate:
    """The good library passes every G5 row, and has rows (a control of none controls nothing)."""
    bad = [r for r in control if not r["ok"]]
    return gates.Gate(f"{label} control: the good library passes every G5 row", bool(control) and not bad,
                      float(len(bad)), 0.0, f"{len(control) - len(bad)}/{len(control)} rows pass"
                      + (f"; failing: {_describe(bad)}" if bad else "") + ("" if control else "; no row at all"), control)


def null_gate(label: str, fault: str, control: list[dict], rows: list[dict]) -> gates.Gate:
    """An unchanged copy gives the control's rows, value for value (rows lost to a tool that
    failed on the copy, or changed, fail it)."""
    diff = F.null_differences(control, rows)
    return gates.Gate(f"{label} {fault} is not caught", not diff, float(len(diff)), 0.0,
                      f"{len(rows)} rows on the copy, {len(control)} on the control"
                      + (f"; differing: {'; '.join(diff[:4])}" + (f" (+{len(diff) - 4} more)" if len(diff) > 4 else "")
                         if diff else ", the same"), rows)


def caught_gate(label: str, fault: str, j: dict) -> gates.Gate:
    """A fault is caught by at least one row on its target (faults.judge_fault)."""
    n = len(j["caught"])
    return gates.Gate(f"{label} caught: {fault}", n >= 1, float(n), 1.0,
                      f"{n} of the target's {j['target_rows']} control rows fail by a value: {_describe(j['caught'])}"
                      + (f"; failing elsewhere (not a catch): {_describe(j['elsewhere'], 2)}" if j["elsewhere"] else ""),
                      j["caught"])


# ---- the whole spine: candidates, rows, a verdict per arc, the released library, its report ----

def candidate_path(build: Path, cell: str, point: Point) -> Path:
    """The characterisation's Liberty of one cell and point: every arc, before any gate (never
    called the library)."""
    return build / "candidates" / "cells" / f"{cell}__{point.name}.lib"


def write_candidates(ctx: Context, chars: dict, areas: dict) -> dict:
    paths = {}
    for (cell, pname), c in chars.items():
        p = candidate_path(ctx.build, cell, c.point)
        text = lib.write_liberty(cell_library(ctx, c, areas[cell]))
        if not p.exists() or p.read_text() != text:
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(text)
        paths[(cell, pname)] = p
    return paths


def read_candidates(ctx: Context, paths: dict) -> dict:
    """Each candidate file read back (the independent decks and the verdict take what the file
    states); an unreadable one stops the sign-off with the file's name (verdict.ReleaseError)."""
    from cellar_watch.signoff.verdict import ReleaseError, read_candidate
    out = {}
    for (cell, pname), path in paths.items():
        library = read_candidate(path)
        try:
            library.cell(ctx.kit.cell_name(cell))
            conditions.read_from_liberty(path)
        except (KeyError, lib.LibertyError, ValueError) as exc:
            raise ReleaseError(f"{path}: {exc}") from None
        out[(cell, pname)] = library
    return out


def _threads(n: int) -> int:
    return max(1, min(n, ch_n_jobs()))


def released_char(c: Characterisation, arcs: list[str]) -> Characterisation:
    """The characterisation restricted to the released arcs (G5 plants its faults on what is
    released)."""
    from dataclasses import replace as _replace
    keep = set(arcs)
    return _replace(c, arcs={k: r for k, r in c.arcs.items() if A.arc_name(r.arc) in keep})


def write_gates(so: "Signoff", path: Path) -> None:
    """build/gates.json: every gate (with the model it judges), the candidates' arcs (the verdict is
    rebuilt from these by `cellar-watch judge`) and the data of the report."""
    import json
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(
        {"passed": so.passed, "gates": [{"name": g.name, "passed": g.passed, "measured": g.measured,
                                          "limit": g.limit, "detail": g.detail, "accuracy": g.accuracy,
                                          "model": list(g.model) if g.model else None} for g in so.gates],
         "data": so.data, "findings": so.findings}, indent=1, default=str))


def run_info(argv=None) -> dict:
    """The command, date and commit of this run (the report's opening table names them)."""
    import subprocess
    import sys
    from datetime import datetime, timezone
    root = Path(__file__).resolve().parents[2]

    def git(*a):
        try:
            return subprocess.run(["git", *a], cwd=root, capture_output=True, text=True, timeout=30).stdout.strip()
        except (OSError, subprocess.SubprocessError):
            return ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown (no git)"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    return {"command": " ".join(argv if argv is not None else sys.argv), "commit": commit + (" (+ local changes)" if dirty else ""),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def run(build: Path, cells=CELLS, points=(P1, P2), sample: bool = False, argv=None) -> Signoff:
    """Characterise the cells at the points (with ``sample``, only the CI sample of each cell's
    arcs: flow.sample_arcs) into candidates, judge every arc (G3, G4, G7), write the released
    per-cell and merged Liberty from the arcs that pass, then G1, G2 and G5 on what is released."""
    from cellar_watch.kit.layout import mag_area_um2
    from cellar_watch.signoff import verdict as V
    ctx = Context(build)
    so = Signoff()
    t0 = time.time()
    so.data["run"] = run_info(argv)
    cells = tuple(cells)
    areas, nets = {}, {}
    so.data["lvs"] = {}
    for cell in cells:
        nets[cell] = ctx.netlist(cell, "extracted")
        lv = ctx.lvs(cell)
        so.data["lvs"][cell] = {"ok": lv.ok, "summary": lv.summary}
        areas[cell] = mag_area_um2(ctx.kit.mag(cell), ctx.kit.root / "libs.tech" / "magic" / f"{ctx.kit.name}.tech")
    # every characterisation the sign-off needs, side by side (each is a pool of ngspice workers):
    # every cell at every point on the extracted netlist, and at P1 the plain netlist (G3 plain, on
    # the shipped constraint index) and the junction study (delay arcs on the 3x3 subset)
    runs = [(cell, "extracted", p, dict(sample=sample)) for cell in cells for p in points]
    if any(p.name == P1.name for p in points):
        for cell in cells:
            # the CI sample runs the plain netlist's delay arcs only (its constraint searches cost as
            # much as the extracted netlist's; make runs them all)
            plain_types = tuple(A.DELAY_TYPES) if sample else None
            runs += [(cell, "kit", P1, dict(grid=ctx.grid(cell, "block", "block") if sample
                                            else ctx.grid(cell, "full", "shipped"), sample=sample,
                                            timing_types=plain_types)),
                     (cell, "kit+junctions", P1, dict(timing_types=(TT.RISING_EDGE,), pincap=False, sample=sample,
                                                      grid=ctx.grid(cell, "subset3", "shipped")))]
    done = Parallel(n_jobs=_threads(len(runs)), prefer="threads")(
        delayed(characterise)(ctx, cell, p, kind, **kw) for cell, kind, p, kw in runs)
    by = {(cell, kind, p.name): c for (cell, kind, p, _), c in zip(runs, done)}
    chars = {(cell, p.name): by[(cell, "extracted", p.name)] for cell in cells for p in points}

    # 1. candidates: every characterised arc, read back from its file
    cand_paths = write_candidates(ctx, chars, areas)
    cands = read_candidates(ctx, cand_paths)
    so.data["candidates"] = {f"{c} {p}": str(v) for (c, p), v in cand_paths.items()}
    so.data["conditions"] = {f"{c} {p}": conditions.read_from_liberty(v).lines() for (c, p), v in cand_paths.items()}

    # 2. rows and accuracy gates: G3 against the kit (P1), G4 and G7 against the independent decks
    acc = []
    if any(p.name == P1.name for p in points):
        so.data["g3_floors"] = []
        for cell in cells:
            gs, floors = g3(ctx, chars[(cell, P1.name)], "extracted")
            acc += gs
            so.data["g3_floors"] += floors
            gs, _ = g3(ctx, by[(cell, "kit", P1.name)], "plain")
            acc += gs
            junc = by[(cell, "kit+junctions", P1.name)]
            so.data.setdefault("plain_junctions", {})[cell] = {g.name: g.detail for g in g3(ctx, junc, "plain+junctions")[0]}
            so.data.setdefault("plain_vs_extracted", {})[cell] = plain_against_extracted(by[(cell, "kit", P1.name)],
                                                                                        chars[(cell, P1.name)])
            so.data.setdefault("g3_constraint_gaps", {})[cell] = g3_constraint_gaps(ctx, chars[(cell, P1.name)])

    if any(p.name == P2.name for p in points) and not sample:     # a study (findings), not a gate
        hist = Parallel(n_jobs=_threads(len(cells)), prefer="threads")(
            delayed(history_study)(ctx, chars[(cell, P2.name)]) for cell in cells)
        so.data["history"] = dict(zip(cells, hist))

    pairs = [(cell, p) for cell in cells for p in points]
    inds = {}
    for cell, p in pairs:
        path = cand_paths[(cell, p.name)]
        record = conditions.read_from_liberty(path)       # the conditions the file states
        cell_lib = cands[(cell, p.name)].cell(ctx.kit.cell_name(cell))
        inds[(cell, p.name)] = A.Independent(ctx.build, ctx.kit.models, nets[cell], record,
                                             A.cell_description(cell_lib, nets[cell].ports), n_jobs=1)
    # every independent run of every cell and point on one pool (P2's searches first: slowest)
    tasks, study = [], {}
    for cell, p in sorted(pairs, key=lambda cp: cp[1].name == P1.name):
        tasks += prefetch_tasks(chars[(cell, p.name)], inds[(cell, p.name)])
        if p.name == P1.name and not sample:
            for name, fn in kit_pushout_tasks(ctx, chars[(cell, p.name)], inds[(cell, p.name)]).items():
                study[(cell, name)] = len(tasks)
                tasks.append((0, fn))
    done_tasks = run_pool(tasks, ch_n_jobs())
    for (cell, name), k in study.items():
        r = done_tasks[k]            # a study that failed is its error's text (a study, not a gate)
        so.data.setdefault("kit_pushout", {}).setdefault(cell, {})[name] = (
            f"error: {type(r).__name__}: {r}" if isinstance(r, Exception) else r)

    def checks(cell: str, p: Point):
        c = chars[(cell, p.name)]
        path = cand_paths[(cell, p.name)]
        cell_lib = cands[(cell, p.name)].cell(ctx.kit.cell_name(cell))
        ind = inds[(cell, p.name)]
        r4 = sta_rows(ctx, path, c, ind, "g4", f"g4_{p.name}_{cell}")
        r7 = written_rows(ctx, path, c, ind)
        caps = pin_cap_rows(cell_lib, cell, p.name, ind.pin_caps())
        kinds = arc_kind_rows(ctx, cell_lib, c, ind)
        gs = worst_gates(r4, f"G4 {p.name}") + worst_gates(r7 + caps + kinds, f"G7 {p.name}")
        return gs, {"g4": r4, "g7": r7 + caps + kinds}

    def checks_or_error(cell: str, p: Point):
        """checks(), or one failing gate naming the error where a run it needs failed (the other
        pairs' gates and the report are kept)."""
        try:
            return checks(cell, p)
        except Exception as exc:
            why = f"{type(exc).__name__}: {exc}"
            g = gates.Gate(f"G4/G7 {p.name} {cell}: the independent runs and OpenSTA rows completed", False,
                           why[:300], "no error", "\n".join(traceback.format_exc().splitlines()[-12:]),
                           model=(cell, p.name, None))     # not an accuracy gate: it withholds the cell and fails
            return [g], {"g4": [], "g7": [], "error": why}

    outs = Parallel(n_jobs=_threads(len(pairs)), prefer="threads")(delayed(checks_or_error)(cell, p)
                                                                   for cell, p in pairs)
    so.data["g4"], so.data["g7"] = {}, {}
    for (cell, p), (gs, dd) in zip(pairs, outs):
        acc += gs
        for k in ("g4", "g7"):
            so.data[k][f"{cell} {p.name}"] = dd[k]
    so.add(acc)

    # 3. a verdict per arc: the candidates whose gates all ran, judged by their accuracy gates
    # (a pair whose rows could not run is not released: its one failing gate fails the sign-off)
    cand_arcs = {(cell, pn): V.candidate_arcs(cands[(cell, pn)], ctx.kit.cell_name(cell), ctx.model(cell).clock)
                 for (cell, pn) in cand_paths}
    verdict = V.verdicts(acc, cand_arcs, sample)
    so.verdict = verdict
    so.data["candidate_arcs"] = {f"{c} {p}": [list(a), list(k)] for (c, p), (a, k) in cand_arcs.items()}
    so.data["verdict"] = verdict.summary()

    # 4. the released library: per cell from the arcs that pass, merged per point from the cells
    # (the gates so far are written first: a release that stops loses none of them)
    write_gates(so, ctx.build / "gates.json")
    rel = V.release(verdict, cand_paths, {c: ctx.kit.cell_name(c) for c in cells}, ctx.build / "lib" / "cells",
                    lambda pn: ctx.build / "lib" / f"cellar_watch__{pn}.lib")
    paths, merged = rel["cells"], rel["merged"]
    so.data["liberty"] = {f"{c} {p}": str(v) for (c, p), v in paths.items()}
    so.data["merged"] = {k: str(v) for k, v in merged.items()}

    # 5. G1 and G2 on the released files; G5 plants its faults in each released file
    released = {k: v.released_arcs for k, v in verdict.cells.items() if not v.withheld}
    so.add(g1(ctx, cells, points, paths, merged, released, so))
    so.add(g2(ctx, cells, merged, released))

    def g5_or_error(cell: str, p: Point):
        try:
            return g5(ctx, released_char(chars[(cell, p.name)], released[(cell, p.name)]), paths[(cell, p.name)],
                      inds[(cell, p.name)])
        except Exception as exc:
            why = f"{type(exc).__name__}: {exc}"
            return [gates.Gate(f"G5 {p.name} {cell}: the planted faults' rows completed", False, why[:300], "no error",
                               "\n".join(traceback.format_exc().splitlines()[-12:]))], {"error": why}
    g5_pairs = [(cell, p) for cell, p in pairs if (cell, p.name) in released]
    outs5 = Parallel(n_jobs=_threads(len(g5_pairs)), prefer="threads")(delayed(g5_or_error)(cell, p)
                                                                      for cell, p in g5_pairs)
    so.data["g5"] = {}
    for (cell, p), (gs, f5) in zip(g5_pairs, outs5):
        so.add(gs)
        so.data["g5"][f"{cell} {p.name}"] = f5

    so.data["characterisation"] = {f"{c} {p}": summary_of(ch) for (c, p), ch in chars.items()}
    from cellar_watch.report.findings import findings
    so.findings = findings(ctx, chars, so, points)
    so.data["wall_seconds"] = time.time() - t0
    so.data["sample"] = sample
    return so


HISTORY_FACTORS = (1, 2)          # the stated window x this: the time the data pin holds its old value grows alike


def history_study(ctx: Context, c: Characterisation) -> list[dict]:
    """The same bisection (the first setup arc's last table at the last index point) with the
    stated window (and so the half period) multiplied."""
    from dataclasses import replace as _replace
    from cellar_watch.sim import jobs as chz
    r = next((r for r in c.arcs.values() if r.arc.timing_type.value == TT.SETUP_RISING), None)
    if r is None:
        return []
    m = ctx.model(c.cell)
    kind = r.arc.table_kinds[-1]
    jobs = {}
    for f in HISTORY_FACTORS:
        cond = _replace(c.conditions, window=c.conditions.window * f)
        base = chz.base_job(ctx.kit, c.netlist, c.point, ctx.thresholds(), cond, m)
        j = chz.arc_jobs(base, m, r.arc, c.grid)[f"{chz.arc_key(r.arc)}_{kind.value}"]
        item = next(it for it in j["items"] if it["clk_slew"] == r.index_1[-1] and it["d_slew"] == r.index_2[-1])
        jobs[f"x{f}"] = dict(j, items=[item])
    res = chz.run_jobs(jobs, ctx.run_root(c.cell, c.point, "history"))
    return [{"factor": f, "half_period": res[f"x{f}"]["results"][0]["settle"],
             "value": res[f"x{f}"]["results"][0]["value"], "kind": f"{A.arc_name(r.arc)} {kind.value}",
             "clk_slew": r.index_1[-1], "d_slew": r.index_2[-1]} for f in HISTORY_FACTORS]


def summary_of(c: Characterisation) -> dict:
    return {"arcs": {k: {"tables": r.tables, "index_1": r.index_1, "index_2": r.index_2, "findings": r.findings,
                         "transients": r.transients, "wall": r.wall} for k, r in c.arcs.items()},
            "wall": c.wall, "conditions": c.conditions.as_dict(),
            "pincap": {f"{p} {k}": v for (p, k), v in c.pincap.items()}}
