"""Characterise one cell at one point: jobs for the workers, tables from their results.

Job control is thin: each job is a run folder with job.json; joblib runs one
``python -m cellar_watch.sim.worker RUN_DIR`` per job (one ngspice process each,
one thread each), and a job whose job.json is unchanged and whose results.json
exists is not run again.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel, delayed

from cellar_watch import limits
from cellar_watch.conditions import Conditions
from cellar_watch.kit import Kit
from cellar_watch.kit.points import Point
from cellar_watch.decks.stimulus import Thresholds
from cellar_watch.liberty import TimingType as TT

PS = 1e-12


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    kind: str            # 'extracted' | 'kit' | 'kit+junctions' | a fault name
    path: Path
    subckt: str
    ports: tuple[str, ...]


@dataclass(frozen=True)
class Grid:
    """The index policy of one characterisation: which points of each shipped arc's index are run.

    delay: 'full' is the shipped 7x7 index (slews x loads up to the pin's max_capacitance),
    'subset3' its first, middle and last points (studies that only report), 'block' the CI
    sample's contiguous 3x3 block of it: slews 2-4 and loads 2-4 (0.023-0.12 ns, 1.3-9.2 fF
    on dfbbp_1's Q), where the spacing, and so OpenSTA's interpolation, is the full index's.
    constraint: 'shipped' is the shipped 3x3 index; 'dense' adds to both axes the delay
    index's middle slew (0.1224745 ns) and the geometric middle of the shipped 0.5-1.5 ns
    interval (0.8660254 ns): on the shipped axes OpenSTA's interpolation missed the
    independent search by 16 ps at (0.25, 0.1) ns at 1.80 V, and with only the first added,
    by 18 ps at (1.0, 0.75) ns at 0.90 V.  min_pulse_width's 1-D index always gets the two
    added points (five searches a table).  'block' (the CI sample) is the dense index's first
    three points on every axis (0.01, 0.1224745, 0.5 ns), min_pulse_width's too."""
    delay: str = "full"
    constraint: str = "dense"
    mid_slew: float = 0.0            # the middle of the cell's delay slew index (s)

    def __post_init__(self):
        if self.delay not in ("full", "subset3", "block"):
            raise ValueError(f"delay grid {self.delay!r}")
        if self.constraint not in ("dense", "shipped", "block"):
            raise ValueError(f"constraint grid {self.constraint!r}")

    def index(self, arc) -> tuple[tuple[float, ...], tuple[float, ...] | None]:
        """(index_1, index_2) of one arc (SI)."""
        i1, i2 = tuple(arc.index_1), (None if arc.index_2 is None else tuple(arc.index_2))
        if not arc.timing_type.is_constraint:
            if self.delay == "block":
                return block(i1, 1), (None if i2 is None else block(i2, 1))
            return (i1, i2) if self.delay == "full" else (subset3(i1), subset3(i2))

        def dense(ix):
            upper = round(math.sqrt(ix[-2] * ix[-1]) * 1e9, 7) * 1e-9    # geometric middle, 7 digits in ns
            ix = _axis(ix, (self.mid_slew, upper))
            return block(ix, 0) if self.constraint == "block" else ix
        if i2 is None:       # min_pulse_width: one search per point; interpolation on the shipped three
            return dense(i1), None       # missed the independent search by 18 ps at 0.25 ns (dfbbp_1 RESET_B, 1.80 V)
        if self.constraint == "shipped":
            return i1, i2
        return dense(i1), dense(i2)


def subset3(index) -> tuple[float, ...]:
    """First, middle and last entries of a shipped index."""
    index = tuple(index)
    return (index[0], index[len(index) // 2], index[-1])


def block(index, start: int, n: int = 3) -> tuple[float, ...]:
    """``n`` consecutive entries of an index from ``start`` (the CI sample's block)."""
    index = tuple(index)
    if start + n > len(index):
        raise ValueError(f"index of {len(index)} entries has no block of {n} from entry {start}")
    return index[start:start + n]


def _axis(*indices) -> tuple[float, ...]:
    return tuple(sorted({float(x) for ix in indices for x in ix}))


def grid_for(model, delay: str = "full", constraint: str = "dense") -> Grid:
    first = next((a for a in model.arcs() if not a.timing_type.is_constraint), None)
    mid = first.index_1[len(first.index_1) // 2] if first is not None else 0.0
    return Grid(delay, constraint, mid)


def n_jobs() -> int:
    """Workers at once: $CELLAR_WATCH_JOBS, else the cores this process may use."""
    if "CELLAR_WATCH_JOBS" in os.environ:
        return max(1, int(os.environ["CELLAR_WATCH_JOBS"]))
    return len(os.sched_getaffinity(0)) or 1


def base_job(kit: Kit, netlist: Netlist, point: Point, th: Thresholds, cond: Conditions, model) -> dict:
    """What every job of one netlist and point shares: the cell's description, the stated
    conditions, the first response window (delays double it by count until the output settles;
    constraints keep it) and the first tmax (re-tied by the worker to the measured transition)."""
    return {
        "subckt": netlist.subckt, "netlist": str(netlist.path), "netlist_kind": netlist.kind,
        "ports": list(netlist.ports), "point": point.as_dict(), "models": str(kit.models),
        "thresholds": th.__dict__, "conditions": cond.as_dict(), "cell": model.as_plain(),
        "loads": [list(x) for x in cond.constraint_load], "quiescent": model.quiescent(),
        "settle": cond.window, "tmax": cond.window / 200,
        # constraint probes measure a 50 % crossing: tmax = Q transition / 5 gave the same
        # setup to 0.01 ps as / 20 (tests/test_worker.py keeps that check)
        "constraint_points_per_transition": 5,
    }


def arc_key(arc) -> str:
    """A run-folder name for one arc: <pin>_<related_pin>_<timing_type>."""
    return f"{arc.pin}_{arc.related_pin}_{arc.timing_type.value}"


def arc_jobs(base: dict, model, arc, grid: Grid) -> dict[str, dict]:
    """The jobs of one arc (one per slew for delays, one per table for constraints and pulses)."""
    from cellar_watch.measure import scenario
    i1, i2 = grid.index(arc)
    tt = arc.timing_type.value
    key = arc_key(arc)
    jobs = {}
    if tt in (TT.RISING_EDGE,):
        sc = scenario.edge_delay(model, arc)
        for i, s in enumerate(i1):
            jobs[f"{key}_{i}"] = dict(base, kind="edge_delay", arc=key, scenario=sc,
                                      items=[{"slew": s, "load": c} for c in sorted(i2)])
    elif tt in (TT.CLEAR, TT.PRESET):
        for kind in arc.table_kinds:
            if not kind.value.startswith("cell_"):
                continue
            rf = kind.rf
            sc = scenario.async_delay(model, arc, rf)
            for i, s in enumerate(i1):
                jobs[f"{key}_{rf}_{i}"] = dict(base, kind="async_delay", arc=key,
                                               items=[{"slew": s, "load": c, "scenario": sc} for c in sorted(i2)])
    elif tt in scenario.CONSTRAINT_TYPES:
        # one job per scenario of the table (the worst is the value: arc_result); the first keeps
        # the job name a single-scenario table has
        for kind in arc.table_kinds:
            for n, sc in enumerate(scenario.constraint_cases(model, arc, kind.rf)):
                jobs[f"{key}_{kind.value}" + (f"_case{n}" if n else "")] = dict(
                    base, kind="constraint", arc=key,
                    items=[{"timing_type": tt, "rf": kind.rf, "clk_slew": a, "d_slew": b, "scenario": sc}
                           for a in i1 for b in i2])
    elif tt == TT.MIN_PULSE_WIDTH:
        for kind in arc.table_kinds:
            sc = scenario.pulse_width(model, arc, kind.rf)
            jobs[f"{key}_{kind.value}"] = dict(base, kind="pulse_width", arc=key,
                                               items=[{"slew": s, "table": kind.value, "scenario": sc} for s in i1])
    else:
        raise CharacterisationError(f"{model.cell}: no measurement for timing_type {tt}")
    return jobs


def pincap_jobs(base: dict, model) -> dict[str, dict]:
    """Input pin capacitance of every input at the stated slew."""
    items = [{"pin": pin, "rf": rf} for pin in model.inputs for rf in ("rise", "fall")]
    return {"pin_capacitance": dict(base, kind="pin_capacitance", items=items)}


def pincap_values(results: dict[str, dict]) -> dict:
    """{(pin, 'rise_capacitance'|'fall_capacitance'): F}; None where the measurement failed."""
    out = {}
    for res in results.values():
        if res["job"]["kind"] == "pin_capacitance":
            for r in res["results"]:
                out[(r["pin"], f"{r['rf']}_capacitance")] = r["value"]
    return out


_SLOTS: list = []
_SLOTS_LOCK = threading.Lock()


def _slots() -> threading.BoundedSemaphore:
    """One slot per core for the whole process: characterisations that run side by side (threads)
    share them, so at most n_jobs() workers run at once."""
    with _SLOTS_LOCK:
        if not _SLOTS:
            _SLOTS.append(threading.BoundedSemaphore(n_jobs()))
        return _SLOTS[0]


def _run_one(run_dir: Path) -> dict:
    res = run_dir / "results.json"
    log = run_dir / "worker.out"
    with _slots(), open(log, "w") as f:
        proc = subprocess.run([sys.executable, "-m", "cellar_watch.sim.worker", str(run_dir)],
                              stdout=f, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not res.exists():
        tail = log.read_text().strip().splitlines()[-3:]
        raise CharacterisationError(f"{run_dir}: worker failed (exit {proc.returncode}): {' | '.join(tail)}")
    return json.loads(res.read_text())


# What a worker's result depends on besides its job: its code, its deck templates, the netlist's
# content and the model file.  A run folder is reused only when all of them are unchanged.
PACKAGE_DIR = Path(__file__).resolve().parent.parent
WORKER_CODE = ("sim/worker.py", "sim/bisect.py", "decks/stimulus.py", "sim/ngspice.py", "decks/render.py",
               "measure/__init__.py", "measure/common.py")
MEASURE_CODE = {"edge_delay": "measure/edge_delay.py", "async_delay": "measure/async_delay.py",
                "constraint": "measure/constraint.py", "pulse_width": "measure/pulse_width.py",
                "pin_capacitance": "measure/pin_capacitance.py"}
TEMPLATE_DIR = "decks/templates"
WORKER_TEMPLATES = {"edge_delay": ("delay.sp",), "async_delay": ("delay.sp",), "constraint": ("constraint.sp",),
                    "pulse_width": ("constraint.sp",), "pin_capacitance": ("constraint.sp",)}


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def inputs_key(job: dict) -> dict:
    """{'key': sha256 over every part, 'parts': {name: sha256}} for one job."""
    parts = {"job": _sha(json.dumps(job, sort_keys=True).encode())}
    for name in WORKER_CODE:
        parts[f"code/{name}"] = _sha((PACKAGE_DIR / name).read_bytes())
    parts[f"code/{MEASURE_CODE[job['kind']]}"] = _sha((PACKAGE_DIR / MEASURE_CODE[job["kind"]]).read_bytes())
    for name in WORKER_TEMPLATES[job["kind"]]:
        parts[f"templates/{name}"] = _sha((PACKAGE_DIR / TEMPLATE_DIR / name).read_bytes())
    net = Path(job["netlist"])
    try:
        parts["netlist"] = _sha(net.read_bytes())
    except OSError as exc:
        raise CharacterisationError(f"{net}: cannot read the netlist of a job: {exc}") from None
    models = Path(job["models"])
    st = models.stat()
    parts["models"] = _sha(f"{models.resolve()}|{st.st_size}|{st.st_mtime_ns}|".encode() + models.read_bytes())
    return {"key": _sha(json.dumps(parts, sort_keys=True).encode()), "parts": parts}


def run_jobs(jobs: dict[str, dict], root: Path) -> dict[str, dict]:
    """Run every job in its own folder under root.  A finished folder is reused only when its
    inputs key (job, worker code, templates, netlist content, models) is unchanged."""
    todo, done = [], {}
    for name, job in jobs.items():
        run_dir = root / name
        run_dir.mkdir(parents=True, exist_ok=True)
        jpath, rpath, kpath = run_dir / "job.json", run_dir / "results.json", run_dir / "inputs.json"
        key = inputs_key(job)
        if kpath.exists() and rpath.exists() and json.loads(kpath.read_text())["key"] == key["key"]:
            done[name] = json.loads(rpath.read_text())
            continue
        for stale in (rpath, kpath):
            if stale.exists():
                stale.unlink()
        jpath.write_text(json.dumps(job, indent=1, sort_keys=True))
        todo.append((name, key))
    # longest first: searches (constraints, pulses) before delays
    todo.sort(key=lambda nk: (jobs[nk[0]]["kind"] not in ("constraint", "pulse_width"), nk[0]))
    outs = Parallel(n_jobs=min(n_jobs(), max(1, len(todo))), prefer="threads")(
        delayed(_run_one)(root / name) for name, _ in todo)
    for (name, key), out in zip(todo, outs):
        (root / name / "inputs.json").write_text(json.dumps(key, indent=1, sort_keys=True))
        done[name] = out
    return done


# ---- tables from results -------------------------------------------------------------

@dataclass
class ArcResult:
    """One arc's tables on its index (SI; None where a point became a finding)."""
    arc: object                      # liberty.Arc (the shipped arc: pin, related_pin, timing_type, ...)
    index_1: tuple
    index_2: tuple | None
    tables: dict                     # table kind (Liberty name) -> rows (2-D) or values (1-D)
    findings: list
    transients: int
    wall: float                      # worker seconds


def arc_result(results: dict[str, dict], model, arc, grid: Grid) -> ArcResult:
    key = arc_key(arc)
    i1, i2 = grid.index(arc)
    mine = [o for o in results.values() if o["job"].get("arc") == key]
    if not mine:
        raise CharacterisationError(f"{model.cell}: no results for arc {key}")
    by, findings, transients = {}, [], 0
    for o in mine:
        for r in o["results"]:
            transients += r.get("transients", 0)
            kind = o["job"]["kind"]
            if kind == "edge_delay":
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    by[(k, r["slew"], r["load"])] = None if r["values"] is None else r["values"][k]
                where = f"at {r['slew'] / 1e-9:.4g} ns, {r['load'] / 1e-15:.4g} fF"
            elif kind == "async_delay":
                for k in (f"cell_{r['rf']}", f"{r['rf']}_transition"):
                    by[(k, r["slew"], r["load"])] = None if r["values"] is None else r["values"][k]
                where = f"{r['rf']} at {r['slew'] / 1e-9:.4g} ns, {r['load'] / 1e-15:.4g} fF"
            elif kind == "constraint":
                # several scenarios of one table: the worst (largest) value; a scenario without a
                # value (a finding) leaves the point without one
                k3 = (f"{r['rf']}_constraint", r["clk_slew"], r["d_slew"])
                if k3 in by:
                    by[k3] = None if by[k3] is None or r["value"] is None else max(by[k3], r["value"])
                else:
                    by[k3] = r["value"]
                where = f"{r['rf']}_constraint at {r['clk_slew'] / 1e-9:.4g} ns, {r['d_slew'] / 1e-9:.4g} ns"
            else:
                by[(r["table"], r["slew"], None)] = r["value"]
                where = f"{r['table']} at {r['slew'] / 1e-9:.4g} ns"
            if r.get("finding"):
                findings.append(f"{key} {where}: {r['finding']}")
    tables = {}
    for kind in arc.table_kinds:
        k = kind.value
        if i2 is None:
            vals = [by.get((k, a, None), "missing") for a in i1]
        else:
            vals = [[by.get((k, a, b), "missing") for b in i2] for a in i1]
        flat = vals if i2 is None else [x for row in vals for x in row]
        if "missing" in flat:
            raise CharacterisationError(f"{model.cell}: arc {key} {k}: points without a result")
        tables[k] = vals
    return ArcResult(arc, i1, i2, tables, findings, transients, sum(o["wall_seconds"] for o in mine))


def wall_seconds(results: dict[str, dict], kind: str) -> float:
    return sum(o["wall_seconds"] for o in results.values() if o["job"]["kind"] == kind)
