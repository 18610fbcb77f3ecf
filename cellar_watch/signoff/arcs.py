"""Per-arc values for the gates: OpenSTA on a written file, the written tables themselves, and
the independent decks (cellar_watch.independent) under the record the file states.

An arc is named ``<pin> <timing_type> from <related_pin>`` as Liberty's timing group has it; a
value is looked up by (arc, table kind, point), the point being (index_1, index_2) or (index_1,)
in SI.  Nothing here names a cell, a pin or a timing type: they come from the arcs.
"""
from __future__ import annotations

import threading
from dataclasses import dataclass, field
from pathlib import Path

from cellar_watch import conditions
from cellar_watch import liberty as lib
from cellar_watch.independent import direct, direct_arc, direct_async, direct_checks, wrap
from cellar_watch.liberty import TimingType as TT
from cellar_watch.signoff.sta import (StaError, sta_async_delay, sta_clk_to_q, sta_constraints, sta_min_pulse_width,
                                      sta_non_seq, sta_recovery_removal)

NS, FF, PS = 1e-9, 1e-15, 1e-12

DELAY_TYPES = (TT.RISING_EDGE, TT.FALLING_EDGE, TT.CLEAR, TT.PRESET)
SETUP_HOLD = (TT.SETUP_RISING, TT.HOLD_RISING)
ASYNC_CONSTRAINTS = (TT.RECOVERY_RISING, TT.REMOVAL_RISING, TT.NON_SEQ_SETUP_RISING, TT.NON_SEQ_HOLD_RISING)
PULSE = (TT.MIN_PULSE_WIDTH,)

#: off-grid points of G4 (never on an index), per arc family; G4 also takes a point of its own in
#: the last interval of every axis of the arc's index (g4_last_point)
G4_DELAY_POINTS = [(0.05 * NS, 3 * FF), (0.05 * NS, 60 * FF), (0.6 * NS, 3 * FF), (0.6 * NS, 60 * FF)]
G4_SETUP_HOLD_POINTS = [(0.25 * NS, 0.1 * NS), (1.0 * NS, 0.75 * NS)]
G4_ASYNC_POINTS = [(0.25 * NS, 0.1 * NS)]
G4_PULSE_SLEWS = [(0.25 * NS,)]
#: where g4_last_point sits in the last interval of index_1 and of index_2: this fraction of the way
#: from index[-2] to index[-1] (two fractions: on an index whose two axes are equal the point is off
#: the diagonal, so swapped axes would move it)
G4_LAST_INTERVAL_FRACTIONS = (0.4, 0.6)


def arc_name(arc) -> str:
    return f"{arc.pin} {arc.timing_type.value} from {arc.related_pin}"


def family(arc) -> str:
    tt = arc.timing_type.value
    for name, types in (("delay", DELAY_TYPES), ("setup_hold", SETUP_HOLD),
                        ("async_constraint", ASYNC_CONSTRAINTS), ("pulse", PULSE)):
        if tt in types:
            return name
    raise ValueError(f"no gate family for timing_type {tt}")


def sta_tables(arc) -> tuple:
    """The tables of an arc OpenSTA uses.  OpenSTA 3.1 builds only the asserting edge of a clear or
    preset arc (report_dcalc on dfbbp_1 shows 'SET_B v -> Q ^' for the preset arc, no 'SET_B ^ ->
    Q v'): a clear drives its output to 0, a preset to 1, and the tables of the other edge (the
    release from clear and preset both active) are never read.  G7 and G3 check those; G4 and
    G5's OpenSTA rows cannot."""
    tt = arc.timing_type.value
    if tt in (TT.CLEAR, TT.PRESET):
        rf = "fall" if tt == TT.CLEAR else "rise"
        return tuple(k for k in arc.table_kinds if k.rf == rf)
    return tuple(arc.table_kinds)


def is_delay_table(kind: str) -> bool:
    return kind.startswith("cell_") or kind.endswith("_transition")


# ---- sample points -------------------------------------------------------------------------

def g7_points(index_1, index_2) -> list[tuple]:
    """On-grid points of the independent runs.  Delay tables (7x7): the four corners, the middle
    and the four inner points; a 5x5 constraint index: its four corners and its middle (each
    search costs ~15 transients; the other inner points are G4's neighbours); a 3x3 index (the CI
    sample's block, whose last corner is the 5x5's middle): its first and last corners; a 1-D
    index: every point."""
    if index_2 is None:
        return [(a,) for a in index_1]
    n, m = len(index_1), len(index_2)
    if n >= 7 and m >= 7:
        ij = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1), (n // 2, m // 2), (1, 1), (1, m - 2), (n - 2, 1), (n - 2, m - 2)]
    elif n >= 5 and m >= 5:
        ij = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1), (n // 2, m // 2)]
    else:
        ij = [(0, 0), (n - 1, m - 1)]
    return [(index_1[i], index_2[j]) for i, j in ij]


def g4_points(arc) -> list[tuple]:
    """The fixed off-grid points of the arc's family (SI)."""
    return {"delay": G4_DELAY_POINTS, "setup_hold": G4_SETUP_HOLD_POINTS, "async_constraint": G4_ASYNC_POINTS,
            "pulse": G4_PULSE_SLEWS}[family(arc)]


def on_index(x: float, ix) -> bool:
    """Whether x is an entry of the index (to a part in 1e9)."""
    return any(abs(x - v) <= 1e-9 * abs(v) for v in ix)


def in_last_interval(pt: tuple, axes) -> bool:
    """Whether the point lies strictly inside the last interval of every axis."""
    return all(ix[-2] < x < ix[-1] for x, ix in zip(pt, axes))


def _last_interval_value(ix, fraction: float) -> float:
    """``fraction`` of the way along the last interval of ``ix``; rounded to three digits (as
    the gates' names print it) when that stays at least a quarter of the interval from both ends."""
    lo, hi = ix[-2], ix[-1]
    exact = lo + fraction * (hi - lo)
    nice = float(f"{exact:.3g}")
    quarter = (hi - lo) / 4
    return nice if lo + quarter <= nice <= hi - quarter else exact


def g4_last_point(index_1, index_2=None) -> tuple | None:
    """G4's point inside the last interval of every axis of the index ((x,) for a 1-D index, in
    the index's SI units), a quarter of the interval or more from its ends: never on the grid, and
    where OpenSTA's interpolation spans the widest step of the kit's indices.  None when an axis
    has no interval."""
    axes = (index_1,) if index_2 is None else (index_1, index_2)
    if any(len(ix) < 2 or not ix[-2] < ix[-1] for ix in axes):
        return None
    return tuple(_last_interval_value(ix, f) for ix, f in zip(axes, G4_LAST_INTERVAL_FRACTIONS))


def g5_points(index_1, index_2) -> list[tuple]:
    """G5's on-grid points: the G7 points of delay tables, the corners of constraint tables."""
    pts = g7_points(index_1, index_2)
    if index_2 is None or len(index_1) >= 7:
        return pts
    return [p for p in pts if p[0] in (index_1[0], index_1[-1]) and p[1] in (index_2[0], index_2[-1])]


# ---- the written file ----------------------------------------------------------------------

def written_value(timing: lib.Timing, kind: str, pt: tuple) -> float:
    t = timing.table(kind)
    if t.index_2 is None:
        return t.values[t.index_1.index(pt[0])]
    return t.values[t.index_1.index(pt[0])][t.index_2.index(pt[1])]


def cell_description(cell: lib.Cell, ports) -> dict:
    """The plain description the independent decks read: ports, pins, ff group, power pins."""
    return {"ports": list(ports), "inputs": [p.name for p in cell.pins if p.direction == "input"],
            "outputs": {p.name: p.function for p in cell.pins if p.direction == "output"},
            "ff": dict(cell.sequential.attrs) if cell.sequential is not None else {},
            "power": {pg.name: pg.pg_type for pg in cell.pg_pins}}


# ---- OpenSTA on a written file -------------------------------------------------------------------

def sta_value(path: Path, cell_name: str, arc, pt: tuple, run_dir: Path) -> dict:
    """{table kind: seconds or None} of one arc at one point from OpenSTA reading ``path``; for
    clear/preset arcs also {'timed': {(related edge, pin edge): bool}}.  An OpenSTA failure is
    {} (a row without a value never agrees)."""
    tt = arc.timing_type.value
    try:
        if tt in (TT.RISING_EDGE, TT.FALLING_EDGE):
            return sta_clk_to_q(path, cell_name, pt[0], pt[1], run_dir, clk_pin=arc.related_pin, q_pin=arc.pin)
        if tt in (TT.CLEAR, TT.PRESET):
            r = sta_async_delay(path, cell_name, arc.related_pin, arc.pin, pt[0], pt[1], run_dir)
            return {k: r.get(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} | {"timed": r["timed"]}
        if tt in SETUP_HOLD:
            r = sta_constraints(path, cell_name, pt[0], pt[1], run_dir, d_pin=arc.pin, clk_pin=arc.related_pin)
            return {k: r.get((tt, k)) for k in ("rise_constraint", "fall_constraint")}
        if tt in (TT.RECOVERY_RISING, TT.REMOVAL_RISING):
            out = {}
            for k in arc.table_kinds:
                r = sta_recovery_removal(path, cell_name, arc.pin, pt[0], pt[1], run_dir / k.value,
                                         clk_pin=arc.related_pin, pin_edge=k.rf)
                out[k.value] = r.get(tt)
            return out
        if tt.startswith("non_seq_"):
            r = sta_non_seq(path, cell_name, arc.pin, arc.related_pin, pt[0], pt[1], run_dir)
            return {k: r.get((tt, k)) for k in ("rise_constraint", "fall_constraint")}
        if tt == TT.MIN_PULSE_WIDTH:
            return sta_min_pulse_width(path, cell_name, arc.pin, pt[0], run_dir)
    except StaError:
        return {}
    raise ValueError(f"no OpenSTA reading for timing_type {tt}")


# ---- the independent decks -----------------------------------------------------------------

@dataclass
class Independent:
    """The independent runs of one netlist at one point, memoised (G7 and G5 share them)."""
    build: Path
    models: Path
    net: object                     # sim.jobs.Netlist
    record: conditions.Conditions
    cell: dict                      # cell_description of the written file
    n_jobs: int = 1
    _memo: dict = field(default_factory=dict)
    _lock: threading.Lock = field(default_factory=threading.Lock)

    def _dir(self, *parts) -> Path:
        return (self.build / "direct" / self.net.kind.replace(":", "_").replace("+", "_") / self.record.point
                / self.net.subckt.split("__")[-1]).joinpath(*parts)

    def _once(self, key, fn):
        with self._lock:
            if key in self._memo:
                return self._memo[key]
        v = fn()
        with self._lock:
            self._memo[key] = v
        return v

    def values(self, arc, pts: list[tuple], tag: str) -> list[dict]:
        """[{table kind: seconds or None}] per point.  Delay arcs run their points in one ngspice
        process; the searches (constraints, pulse widths) one point a call, each in a folder of its
        own, so that one pool can spread them (tasks())."""
        pts = [tuple(p) for p in pts]
        if family(arc) == "delay":
            return self._once((arc_name(arc), tuple(pts)), lambda: self._values(arc, pts, tag))
        return [self._once((arc_name(arc), p), lambda p=p: self._values(arc, [p], tag, _point_dir(p))[0]) for p in pts]

    def tasks(self, arc, pts: list[tuple], tag: str) -> list:
        """The calls that fill values(arc, pts, tag), one per independent search (or one for a
        delay arc's points)."""
        pts = [tuple(p) for p in pts]
        if family(arc) == "delay":
            return [lambda: self.values(arc, pts, tag)]
        return [lambda p=p: self.values(arc, [p], tag) for p in pts]

    def _arc_dict(self, arc) -> dict:
        return {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type.value,
                "timing_sense": arc.timing_sense.value if arc.timing_sense else None,
                "tables": [k.value for k in arc.table_kinds]}

    def _values(self, arc, pts, tag, sub: str | None = None) -> list[dict]:
        tt = arc.timing_type.value
        d = self._dir(tag, arc_name(arc).replace(" ", "_"), *((sub,) if sub else ()))
        net, rec = self.net, self.record
        if tt in (TT.RISING_EDGE,):
            return direct_async.direct_edge_delay(net.path, net.subckt, self.cell, rec, arc.pin, pts, d, self.models)
        if tt in (TT.CLEAR, TT.PRESET):
            return direct_async.direct_async_delay(net.path, net.subckt, self.cell, rec, self._arc_dict(arc), pts, d,
                                                   self.models)
        if tt in SETUP_HOLD:
            keep = (arc.related_pin, arc.pin, self._first_output())
            key = {TT.SETUP_RISING: direct.SETUP, TT.HOLD_RISING: direct.HOLD}[tt]
            # only the tables the arc carries (each is a search of its own)
            cases = [(key, {"rise": direct.RISE, "fall": direct.FALL}[k.rf]) for k in arc.table_kinds]
            # every way the side pins pass the constrained pin (straight, and inverted where they
            # can: a scan flop's select); the worst (largest) is the value, a None stays None
            try:
                ways = wrap.polarities(self.cell["ff"], self.cell["inputs"], keep)
            except wrap.WrapError:
                # next_state passes the pin only with some state (an enable flop's DE): the
                # engine of direct_checks, both outcomes, the worst kept
                return self._state_dependent(arc, pts, d)
            out = None
            for inv in ways:
                sub = d / "inverted" if inv else d
                path, name, ports = wrap.plain_flop(net.path, net.subckt, self.cell, rec, sub / "wrapper", keep=keep,
                                                    inverting=inv)
                res = direct.direct_constraints(path, name, _as_plain_ports(ports, arc, self._first_output()), rec,
                                                pts, sub, models=self.models, n_jobs=max(1, min(self.n_jobs, len(pts))),
                                                cases=cases, inverting=inv)
                vals = [{k.value: (r or {}).get((key, {"rise": direct.RISE, "fall": direct.FALL}[k.rf]))
                         for k in arc.table_kinds} for r in res]
                out = vals if out is None else [{k: _worst(a[k], b[k]) for k in a} for a, b in zip(out, vals)]
            return out
        if tt in ASYNC_CONSTRAINTS:
            out = [dict() for _ in pts]
            for k in arc.table_kinds:
                vals = direct_checks.direct_async_constraints(net.path, net.subckt, self.cell, rec,
                                                              dict(self._arc_dict(arc), table=k.value), pts,
                                                              d / k.value, self.models,
                                                              n_jobs=max(1, min(self.n_jobs, len(pts))))
                for o, v in zip(out, vals):
                    o[k.value] = v
            return out
        if tt == TT.MIN_PULSE_WIDTH:
            out = [dict() for _ in pts]
            for k in arc.table_kinds:
                vals = direct_checks.direct_min_pulse_width(net.path, net.subckt, self.cell, rec, arc.pin, k.value,
                                                            arc.related_output_pin or self._first_output(),
                                                            [p[0] for p in pts], d / k.value, self.models)
                for o, v in zip(out, vals):
                    o[k.value] = v
            return out
        raise ValueError(f"no independent deck for timing_type {tt}")

    def _state_dependent(self, arc, pts, d) -> list[dict]:
        out = [dict() for _ in pts]
        for k in arc.table_kinds:
            worst = None
            for outcome in (1, 0):
                vals = direct_checks.direct_async_constraints(
                    self.net.path, self.net.subckt, self.cell, self.record,
                    dict(self._arc_dict(arc), table=k.value, outcome=outcome), pts, d / k.value / f"outcome{outcome}",
                    self.models, n_jobs=max(1, min(self.n_jobs, len(pts))))
                worst = vals if worst is None else [_worst(a, b) for a, b in zip(worst, vals)]
            for o, v in zip(out, worst):
                o[k.value] = v
        return out

    def _first_output(self) -> str:
        return next(iter(self.cell["outputs"]))

    def pin_caps(self) -> dict:
        def run():
            d = direct_async.direct_pin_caps(self.net.path, self.net.subckt, self.cell, self.record,
                                             self._dir("pin_charge"), self.models)
            out = dict(d)
            for pin in sorted({p for p, _ in d}):
                r, f = d.get((pin, "rise_capacitance")), d.get((pin, "fall_capacitance"))
                out[(pin, "capacitance")] = None if r is None or f is None else 0.5 * (r + f)
            return out
        return self._once("pin_caps", run)

    def arc_edges(self, arc) -> dict:
        """{output edge: the related pin's edge that causes it}, from the observed sense of a
        clear/preset arc."""
        sense = self.arc_kind(arc).get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            return {}
        return {rf: (rf if sense == "positive_unate" else ("fall" if rf == "rise" else "rise")) for rf in ("rise", "fall")}

    def arc_kind(self, arc, slew: float | None = None, load: float | None = None) -> dict:
        """The arc's timing_type and timing_sense as the independent decks observe them."""
        def run():
            tt = arc.timing_type.value
            d = self._dir("arc", arc_name(arc).replace(" ", "_"))
            if tt in (TT.CLEAR, TT.PRESET):
                r = direct_async.direct_async_sense(self.net.path, self.net.subckt, self.cell, self.record,
                                                    self._arc_dict(arc), d, self.models)
                return {"timing_type": r.get("timing_type"), "timing_sense": r.get("timing_sense")}
            path, name, ports = wrap.plain_flop(self.net.path, self.net.subckt, self.cell, self.record, d / "wrapper",
                                                keep=(arc.related_pin, self._data_pin(), arc.pin))
            r = direct_arc.direct_arc_kind(path, name, _as_plain_ports(ports, arc, arc.pin, data=self._data_pin()),
                                           self.record.vdd, self.record.temp_c, d, models=self.models,
                                           clk_slew=slew, d_slew=slew, load_f=load)
            return {"timing_type": r.get("timing_type"), "timing_sense": r.get("timing_sense")}
        return self._once(("arc", arc_name(arc)), run)

    def _data_pin(self) -> str:
        nxt = self.cell["ff"].get("next_state", "")
        ins = [p for p in self.cell["inputs"] if p in nxt.replace("(", " ").replace(")", " ").replace("!", " ").split()]
        return ins[0]


def _worst(a, b):
    """The worst of two constraint values (the larger); None (no value) if either has none."""
    return None if a is None or b is None else max(a, b)


def _point_dir(pt: tuple) -> str:
    """A search point's run folder name: its slews in ps."""
    return "pt_" + "_".join(f"{x / PS:.6g}ps" for x in pt)


def _as_plain_ports(ports, arc, output, data=None) -> list[str]:
    """direct.py's bench names the clock, data and output ports CLK, D and Q: the wrapper's ports
    are given to it under those roles (related pin -> CLK, constrained pin -> D, output -> Q)."""
    data = data or arc.pin
    role = {arc.related_pin: "CLK", data: "D", output: "Q"}
    return [role.get(p, p) for p in ports]
