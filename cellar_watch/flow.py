"""The spine: layout -> LVS -> characterisation -> Liberty, for each cell and point."""
from __future__ import annotations

import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from cellar_watch.sim import jobs as ch
from cellar_watch.kit import netlists
from cellar_watch import liberty as lib
from cellar_watch.kit import Kit, find_kit
from cellar_watch.conditions import Conditions, window_for
from cellar_watch.limits import BISECTION_TOLERANCE_S, RAIL_FRACTION
from cellar_watch.kit.points import CONSTRAINT_GRID, DEFAULT_CONSTRAINT_GRID, SHIPPED_REFERENCE, Point
from cellar_watch.kit.cellmodel import CellModel, cell_model
from cellar_watch.decks.stimulus import Thresholds


@dataclass
class Context:
    build: Path
    kit: Kit = field(default_factory=find_kit)
    _netlists: dict = field(default_factory=dict, repr=False)
    _lvs: dict = field(default_factory=dict, repr=False)
    _lock: threading.RLock = field(default_factory=threading.RLock, repr=False)

    @property
    def cache(self) -> Path:
        return self.build / "cache"

    def header(self) -> lib.Header:
        return lib.read_header(self.kit.liberty(SHIPPED_REFERENCE), cache_dir=self.cache)

    def conventions(self, cell: str) -> lib.CellConventions:
        return lib.read_cell_conventions(self.kit.liberty(SHIPPED_REFERENCE), self.kit.cell_name(cell),
                                         cache_dir=self.cache)

    def thresholds(self) -> Thresholds:
        return Thresholds.from_header(self.header())

    def model(self, cell: str) -> CellModel:
        """The cell as the kit describes it (pins, ff group, functions, arcs) on its subckt's ports."""
        with self._lock:
            if ("model", cell) not in self._netlists:
                ports = netlists.subckt_ports(self.kit, cell)
                self._netlists[("model", cell)] = cell_model(self.conventions(cell), ports,
                                                             str(self.kit.liberty(SHIPPED_REFERENCE)))
            return self._netlists[("model", cell)]

    def grid(self, cell: str, delay: str = "full", constraint: str | None = None) -> ch.Grid:
        """The cell's index policy; the constraint index is the cell's stated one (points.CONSTRAINT_GRID)
        unless given."""
        return ch.grid_for(self.model(cell), delay, constraint or CONSTRAINT_GRID.get(cell, DEFAULT_CONSTRAINT_GRID))

    def conditions(self, cell: str, point: Point) -> Conditions:
        """The stated characterisation conditions of one cell at one point (see conditions.py):
        each output loaded with the smallest load of its delay index while constraints are
        searched, the pushout criterion from the header, pin capacitance at the middle slew of
        the delay index, the other inputs' edges at its first slew."""
        m = self.model(cell)
        header = self.header()
        if header.violation_delay_degrade_pct is None:
            raise lib.LibertyError(f"{self.kit.liberty(SHIPPED_REFERENCE)}: no violation_delay_degrade_pct")
        delays = [a for a in m.arcs() if not a.timing_type.is_constraint]
        loads = []
        for o in m.outputs:
            arc = next((a for a in delays if a.pin == o and a.index_2), None)
            if arc is None:
                raise lib.LibertyError(f"{self.kit.liberty(SHIPPED_REFERENCE)}: output {o} of {cell} has no delay arc")
            loads.append((o, arc.index_2[0]))
        first = delays[0]
        return Conditions(point=point.name, vdd=point.vdd, temp_c=point.temp_c,
                          constraint_load=tuple(loads),
                          window=window_for(point.vdd), pushout=header.violation_delay_degrade_pct / 100,
                          rail_fraction=RAIL_FRACTION, bisection_tolerance=BISECTION_TOLERANCE_S,
                          pincap_slew=first.index_1[len(first.index_1) // 2], clk2q_d_slew=first.index_1[0])

    def netlist(self, cell: str, kind: str) -> ch.Netlist:
        """The netlist of one kind, made once per context (extraction and LVS run once)."""
        key = (cell, kind)
        with self._lock:                 # the sign-off's points run in threads
            if key not in self._netlists:
                self._netlists[key] = self._make_netlist(cell, kind)
            return self._netlists[key]

    def lvs(self, cell: str):
        """The LVS result of the extracted netlist (an LVS failure never gets this far)."""
        self.netlist(cell, "extracted")
        return self._lvs[cell]

    def _make_netlist(self, cell: str, kind: str) -> ch.Netlist:
        d = self.build / "netlists" / cell
        if kind == "extracted":
            net, (_, self._lvs[cell]) = netlists.extracted(self.kit, cell, d / "extracted")
            return net
        if kind == "kit":
            return netlists.kit_plain(self.kit, cell, d)
        if kind == "kit+junctions":
            return netlists.kit_with_junctions(self.kit, cell, d)
        if kind.startswith("fault:nfet_") and kind.endswith("_l2x"):
            out = next(o for o in self.model(cell).outputs if o.lower() == kind[len("fault:nfet_"):-len("_l2x")])
            ground = next(g for g, t in self.model(cell).power.items() if t == "primary_ground")
            return netlists.output_nfet_long(self.netlist(cell, "extracted"), d, out, ground, 2.0)
        raise ValueError(f"unknown netlist kind {kind!r}")

    def run_root(self, cell: str, point: Point, kind: str) -> Path:
        return self.build / "runs" / cell / point.name / kind.replace(":", "_").replace("+", "_")


@dataclass
class Characterisation:
    cell: str
    point: Point
    netlist: ch.Netlist
    grid: ch.Grid
    arcs: dict                  # arc key (<pin>_<related_pin>_<timing_type>) -> sim.jobs.ArcResult
    wall: dict
    conditions: Conditions
    pincap: dict = field(default_factory=dict)
    sample: bool = False

    def arc(self, pin: str, related_pin: str, timing_type: str) -> ch.ArcResult:
        return self.arcs[f"{pin}_{related_pin}_{timing_type}"]

    def of_type(self, *timing_types: str) -> list:
        return [a for a in self.arcs.values() if a.arc.timing_type.value in timing_types]


def sample_arcs(m: CellModel) -> list:
    """The fixed sample CI runs: the first arc of each timing_type for each role of its pin (clock,
    asynchronous, data, output) of one cell; of a constraint arc only its first table, of a delay
    arc every table.  On dfbbp_1 (kit.points.CI_SAMPLE_CELLS) that is every timing_type of the
    three plain flops; the scan flop's G1 checks with the scan enable held run only in `make`."""
    def role(pin):
        return "clock" if pin == m.clock else "async" if pin in m.async_pins else \
            "output" if pin in m.outputs else "data"
    seen, out = set(), []
    for a in m.arcs():
        key = (a.timing_type.value, role(a.pin))
        if key in seen:
            continue
        seen.add(key)
        if a.timing_type.is_constraint:
            a = replace(a, table_kinds=a.table_kinds[:1])
        out.append(a)
    return out


def characterise(ctx: Context, cell: str, point: Point, kind: str = "extracted", timing_types=None,
                 grid: ch.Grid | None = None, pincap: bool = True, sample: bool = False) -> Characterisation:
    """Every shipped arc of the cell (or those of ``timing_types``; with ``sample`` the CI sample,
    see sample_arcs) on ``grid`` (default: the full delay index and the cell's constraint index;
    with ``sample`` the 'block' policies of sim.jobs.Grid), and the input pin capacitances."""
    if grid is None:
        grid = ctx.grid(cell, "block", "block") if sample else ctx.grid(cell)
    m = ctx.model(cell)
    net = ctx.netlist(cell, kind)
    cond = ctx.conditions(cell, point)
    base = ch.base_job(ctx.kit, net, point, ctx.thresholds(), cond, m)
    arcs = [a for a in (sample_arcs(m) if sample else m.arcs())
            if timing_types is None or a.timing_type.value in timing_types]
    jobs = {}
    for a in arcs:
        jobs.update(ch.arc_jobs(base, m, a, grid))
    if pincap:
        jobs.update(ch.pincap_jobs(base, m))
    t0 = time.time()
    results = ch.run_jobs(jobs, ctx.run_root(cell, point, kind))
    by = {ch.arc_key(a): ch.arc_result(results, m, a, grid) for a in arcs}
    wall = {k: ch.wall_seconds(results, k) for k in ("edge_delay", "async_delay", "constraint", "pulse_width")}
    wall["elapsed"] = time.time() - t0
    return Characterisation(cell, point, net, grid, by, wall, cond, ch.pincap_values(results), sample)


# ---- Liberty ----------------------------------------------------------------------------


class FindingError(RuntimeError):
    """A table has a hole where the cell did not latch: it is a finding, not a Liberty."""


def _complete(rows, what: str):
    flat = [v for row in rows for v in (row if isinstance(row, (list, tuple)) else [row])]
    if any(v is None for v in flat):
        raise FindingError(f"{what}: table has points without a value (see findings)")
    return rows


def cell_library(ctx: Context, c: Characterisation, area_um2: float) -> lib.Library:
    """One Liberty per cell and point, from the characterisation only (plus the header's
    conventions): every characterised arc in the kit's order, on its own index."""
    header = ctx.header()
    conv = ctx.conventions(c.cell)
    pct = header.violation_delay_degrade_pct
    templates: dict[str, lib.Template] = {}
    timings: dict[str, list] = {}
    for key, r in c.arcs.items():
        a = r.arc
        t = placeholder_template(header, a.variables, len(r.index_1), None if r.index_2 is None else len(r.index_2))
        templates.setdefault(t.name, t)
        tables = tuple(lib.Table(kind, t.name, r.index_1, r.index_2,
                                 _complete(r.tables[kind.value], f"{c.cell} {key} {kind.value}"))
                       for kind in a.table_kinds)
        timings.setdefault(a.pin, []).append(lib.Timing(
            a.related_pin, a.timing_type, a.timing_sense, tables,
            pct if a.timing_type.is_constraint else None, related_output_pin=a.related_output_pin))
    pins = []
    for p in conv.pins:
        caps = {}
        if p.direction == "input":
            rise, fall = c.pincap.get((p.name, "rise_capacitance")), c.pincap.get((p.name, "fall_capacitance"))
            if rise is None or fall is None:
                raise FindingError(f"{c.cell} at {c.point.name}: {p.name} pin capacitance not measured")
            # capacitance is the mean of the two edges, as in the kit's convention
            caps = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall}
        pins.append(replace(p.to_pin(None, timings.get(p.name, [])), **caps))
    cell = lib.Cell(ctx.kit.cell_name(c.cell), area_um2, conv.footprint, conv.sequential, conv.pg_pins, pins,
                    conv.test_cell)
    vdd = c.point.vdd
    vmap = {}
    for pg in conv.pg_pins:
        vmap[pg.voltage_name] = vdd if pg.pg_type in ("primary_power", "nwell") else 0.0
    hdr = _header_at(header, c.point)
    oc = lib.OperatingConditions(c.point.name, 1.0, vdd, c.point.temp_c)
    return lib.Library(f"cellar_watch__{c.cell}__{c.point.name}", hdr, oc, tuple(sorted(vmap.items())),
                       tuple(sorted(templates.values(), key=lambda x: x.name)), (cell,), (tuple(c.conditions.lines()),))


def placeholder_template(header: lib.Header, variables, n1: int, n2: int | None) -> lib.Template:
    """A template in the kit's style: named by its size, its index the placeholders 1, 2, ... n in
    the library's units (every table carries its own index).  Arcs of different loads (Q and Q_N
    of dfbbp_1; the cells of a merged library) then share one template per size."""
    def idx(n, var):
        unit = header.unit_for(lib.VARIABLE_QUANTITY[var])
        return tuple(unit.to_si(k) for k in range(1, n + 1))
    variables = tuple(variables)
    return lib.template_for(variables, idx(n1, variables[0]), None if n2 is None else idx(n2, variables[1]))


def _header_at(header: lib.Header, point: Point) -> lib.Header:
    from dataclasses import replace
    return replace(header, name=f"cellar_watch__{point.name}", nom_voltage=point.vdd,
                   nom_temperature=point.temp_c, nom_process=1.0)


def write_cell_liberty(ctx: Context, c: Characterisation, area_um2: float, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib.write_liberty(cell_library(ctx, c, area_um2)))
    return out

