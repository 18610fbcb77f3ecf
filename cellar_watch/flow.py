"""The spine: layout -> LVS -> characterisation -> Liberty, for each cell and point."""
from __future__ import annotations

import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from cellar_watch.runs import jobs as ch
from cellar_watch.kit import netlists
from cellar_watch import liberty as lib
from cellar_watch.kit import Kit, find_kit
from cellar_watch.conditions import Conditions, window_for
from cellar_watch.limits import BISECTION_TOLERANCE_S, RAIL_FRACTION
from cellar_watch.kit.points import SHIPPED_REFERENCE, Point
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

    def grid(self, cell: str, delay: str = "full", constraint: str = "dense") -> ch.Grid:
        return ch.grid_from_conventions(self.conventions(cell), delay, constraint)

    def conditions(self, cell: str, point: Point) -> Conditions:
        """The stated characterisation conditions of one cell at one point (see conditions.py):
        outputs loaded with the smallest load of the delay index while constraints are searched,
        the pushout criterion from the header, pin capacitance at the middle slew of the index."""
        g = self.grid(cell)
        header = self.header()
        if header.violation_delay_degrade_pct is None:
            raise lib.LibertyError(f"{self.kit.liberty(SHIPPED_REFERENCE)}: no violation_delay_degrade_pct")
        outputs = [p.name for p in self.conventions(cell).pins if p.direction == "output"]
        return Conditions(point=point.name, vdd=point.vdd, temp_c=point.temp_c,
                          constraint_load=tuple((o, g.loads[0]) for o in outputs),
                          window=window_for(point.vdd), pushout=header.violation_delay_degrade_pct / 100,
                          rail_fraction=RAIL_FRACTION, bisection_tolerance=BISECTION_TOLERANCE_S,
                          pincap_slew=g.slews[len(g.slews) // 2], clk2q_d_slew=g.slews[0])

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
        if kind == "fault:nfet_q_l2x":
            return netlists.output_nfet_long(self.netlist(cell, "extracted"), d, 2.0)
        raise ValueError(f"unknown netlist kind {kind!r}")

    def run_root(self, cell: str, point: Point, kind: str) -> Path:
        return self.build / "runs" / cell / point.name / kind.replace(":", "_").replace("+", "_")


@dataclass
class Characterisation:
    cell: str
    point: Point
    netlist: ch.Netlist
    grid: ch.Grid
    clk2q: dict
    constraints: dict
    wall: dict
    conditions: Conditions
    pincap: dict = field(default_factory=dict)

    @property
    def constraint_load(self) -> float:
        return self.conditions.load("Q")


def characterise(ctx: Context, cell: str, point: Point, kind: str = "extracted",
                 what=("clk2q", "constraint", "pincap"), grid: ch.Grid | None = None) -> Characterisation:
    """``grid`` defaults to the full shipped delay index and the dense constraint index."""
    grid = ctx.grid(cell) if grid is None else grid
    net = ctx.netlist(cell, kind)
    cond = ctx.conditions(cell, point)
    base = ch.base_job(ctx.kit, net, point, ctx.thresholds(), cond)
    jobs = {}
    if "clk2q" in what:
        jobs.update(ch.clk2q_jobs(base, grid))
    if "constraint" in what:
        jobs.update(ch.constraint_jobs(base, grid))
    if "pincap" in what:
        jobs.update(ch.pincap_jobs(base))
    t0 = time.time()
    results = ch.run_jobs(jobs, ctx.run_root(cell, point, kind))
    wall = {"clk2q": ch.wall_seconds(results, "clk2q"), "constraint": ch.wall_seconds(results, "constraint"),
            "elapsed": time.time() - t0}
    return Characterisation(cell, point, net, grid,
                            ch.clk2q_tables(results, grid) if "clk2q" in what else {},
                            ch.constraint_tables(results, grid) if "constraint" in what else {},
                            wall, cond, ch.pincap_values(results))


# ---- Liberty -------------------------------------------------------------------------

CLK2Q_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")


class FindingError(RuntimeError):
    """A table has a hole where the cell did not latch: it is a finding, not a Liberty."""


def _complete(rows, what: str):
    if any(v is None for row in rows for v in row):
        raise FindingError(f"{what}: table has points without a value (see findings)")
    return rows


def cell_library(ctx: Context, c: Characterisation, area_um2: float) -> lib.Library:
    """One Liberty per cell and point, from the characterisation only (plus the header's conventions)."""
    header = ctx.header()
    conv = ctx.conventions(c.cell)
    g = c.grid
    t_del = lib.template_for(CLK2Q_VARIABLES, g.slews, g.loads)
    t_vio = lib.template_for(CONSTRAINT_VARIABLES, g.clk_slews, g.d_slews)
    pct = header.violation_delay_degrade_pct
    q_tables = tuple(
        lib.Table(lib.TableKind(kind), t_del.name, g.slews, g.loads, _complete(c.clk2q["tables"][kind], kind))
        for rf in ("rise", "fall") for kind in (f"cell_{rf}", f"{rf}_transition"))
    timings_d = []
    for kind in ("setup_rising", "hold_rising"):
        tables = tuple(lib.Table(lib.TableKind(f"{rf}_constraint"), t_vio.name, g.clk_slews, g.d_slews,
                                 _complete(c.constraints["tables"][(kind, f"{rf}_constraint")], f"{kind} {rf}"))
                       for rf in ("rise", "fall"))
        timings_d.append(lib.Timing("CLK", lib.TimingType(kind), None, tables, pct))
    pins = []
    caps = {}
    for name in ("CLK", "D"):
        rise, fall = c.pincap.get((name, "rise_capacitance")), c.pincap.get((name, "fall_capacitance"))
        if rise is None or fall is None:
            raise FindingError(f"{c.cell} at {c.point.name}: {name} pin capacitance not measured")
        # capacitance is the mean of the two edges, as in the kit's convention
        caps[name] = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall}
    for p in conv.pins:
        if p.name == "Q":
            pins.append(p.to_pin(None, [lib.Timing("CLK", lib.TimingType("rising_edge"),
                                                   lib.TimingSense("non_unate"), q_tables)]))
        elif p.name == "D":
            pins.append(replace(p.to_pin(None, timings_d), **caps["D"]))
        else:
            pins.append(replace(p.to_pin(None, []), **caps.get(p.name, {})))
    cell = lib.Cell(ctx.kit.cell_name(c.cell), area_um2, conv.footprint, conv.sequential, conv.pg_pins, pins)
    vdd = c.point.vdd
    vmap = {}
    for pg in conv.pg_pins:
        vmap[pg.voltage_name] = vdd if pg.pg_type in ("primary_power", "nwell") else 0.0
    hdr = _header_at(header, c.point)
    oc = lib.OperatingConditions(c.point.name, 1.0, vdd, c.point.temp_c)
    return lib.Library(f"cellar_watch__{c.cell}__{c.point.name}", hdr, oc, tuple(sorted(vmap.items())),
                       (t_del, t_vio), (cell,), (tuple(c.conditions.lines()),))


def _header_at(header: lib.Header, point: Point) -> lib.Header:
    from dataclasses import replace
    return replace(header, name=f"cellar_watch__{point.name}", nom_voltage=point.vdd,
                   nom_temperature=point.temp_c, nom_process=1.0)


def write_cell_liberty(ctx: Context, c: Characterisation, area_um2: float, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib.write_liberty(cell_library(ctx, c, area_um2)))
    return out

