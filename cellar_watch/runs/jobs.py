"""Characterise one cell at one point: jobs for the workers, tables from their results.

Job control is thin: each job is a run folder with job.json; joblib runs one
``python -m cellar_watch.runs.worker RUN_DIR`` per job (one ngspice process each,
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
from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel, delayed

from cellar_watch import limits
from cellar_watch.conditions import Conditions
from cellar_watch.kit import Kit
from cellar_watch.kit.points import Point
from cellar_watch.decks.stimulus import Thresholds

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
    slews: tuple[float, ...]          # CLK->Q index_1 (s)
    loads: tuple[float, ...]          # CLK->Q index_2 (F)
    clk_slews: tuple[float, ...]      # constraint index_1 (s)
    d_slews: tuple[float, ...]        # constraint index_2 (s)


def subset3(index) -> tuple[float, ...]:
    """First, middle and last entries of a shipped index."""
    index = tuple(index)
    return (index[0], index[len(index) // 2], index[-1])


def _axis(*indices) -> tuple[float, ...]:
    return tuple(sorted({float(x) for ix in indices for x in ix}))


def grid_from_conventions(conv, delay: str = "full", constraint: str = "dense") -> Grid:
    """The characterisation grid from the shipped arcs.

    delay: 'full' is the shipped 7x7 index (slews x loads up to the pin's max_capacitance),
    'subset3' its first, middle and last points (studies that only report).
    constraint: 'shipped' is the shipped 3x3 index; 'dense' adds to both axes the delay
    index's middle slew (0.1224745 ns) and the geometric middle of the shipped 0.5-1.5 ns
    interval (0.8660254 ns): on the shipped axes OpenSTA's interpolation missed the
    independent search by 16 ps at (0.25, 0.1) ns at 1.80 V, and with only the first added,
    by 18 ps at (1.0, 0.75) ns at 0.90 V."""
    clk_q = next(a for a in conv.arcs if a.pin == "Q" and a.timing_type == "rising_edge")
    setup = next(a for a in conv.arcs if a.pin == "D" and a.timing_type == "setup_rising")
    if delay == "full":
        slews, loads = tuple(clk_q.index_1), tuple(clk_q.index_2)
    elif delay == "subset3":
        slews, loads = subset3(clk_q.index_1), subset3(clk_q.index_2)
    else:
        raise ValueError(f"delay grid {delay!r}")
    if constraint == "shipped":
        cs, ds = tuple(setup.index_1), tuple(setup.index_2)
    elif constraint == "dense":
        def dense(ix):
            mid = clk_q.index_1[len(clk_q.index_1) // 2]
            upper = round(math.sqrt(ix[-2] * ix[-1]) * 1e9, 7) * 1e-9    # geometric middle, 7 digits in ns
            return _axis(ix, (mid, upper))
        cs, ds = dense(setup.index_1), dense(setup.index_2)
    else:
        raise ValueError(f"constraint grid {constraint!r}")
    return Grid(slews, loads, cs, ds)


def n_jobs() -> int:
    """Workers at once: $CELLAR_WATCH_JOBS, else the cores this process may use."""
    if "CELLAR_WATCH_JOBS" in os.environ:
        return max(1, int(os.environ["CELLAR_WATCH_JOBS"]))
    return len(os.sched_getaffinity(0)) or 1


def base_job(kit: Kit, netlist: Netlist, point: Point, th: Thresholds, cond: Conditions) -> dict:
    """What every job of one netlist and point shares: the stated conditions, the first response
    window (CLK->Q doubles it by count until Q settles; constraints keep it) and the first tmax
    (re-tied by the worker to the measured Q transition)."""
    return {
        "subckt": netlist.subckt, "netlist": str(netlist.path), "netlist_kind": netlist.kind,
        "ports": list(netlist.ports), "point": point.as_dict(), "models": str(kit.models),
        "thresholds": th.__dict__, "conditions": cond.as_dict(),
        "settle": cond.window, "tmax": cond.window / 200,
        # constraint probes measure a 50 % crossing: tmax = Q transition / 5 gave the same
        # setup to 0.01 ps as / 20 (tests/test_worker.py keeps that check)
        "constraint_points_per_transition": 5,
    }


def clk2q_jobs(base: dict, grid: Grid, slews=None, loads=None) -> dict[str, dict]:
    slews = grid.slews if slews is None else slews
    loads = grid.loads if loads is None else loads
    jobs = {}
    for i, s in enumerate(slews):
        job = dict(base, kind="clk2q", d_slew=base["conditions"]["clk2q_d_slew"],
                   items=[{"slew": s, "load": c} for c in sorted(loads)])
        jobs[f"clk2q_{i}"] = job
    return jobs


def constraint_jobs(base: dict, grid: Grid) -> dict[str, dict]:
    jobs = {}
    for kind in ("setup_rising", "hold_rising"):
        for rf in ("rise", "fall"):
            items = [{"timing_type": kind, "rf": rf, "clk_slew": c, "d_slew": d}
                     for c in grid.clk_slews for d in grid.d_slews]
            jobs[f"{kind}_{rf}_constraint"] = dict(base, kind="constraint",
                                                   constraint_load=_q_load(base), items=items)
    return jobs


def _q_load(base: dict) -> float:
    return dict(base["conditions"]["constraint_load"])["Q"]


def pincap_jobs(base: dict) -> dict[str, dict]:
    """Input pin capacitance of CLK and D at the stated slew (the middle of the CLK->Q index)."""
    items = [{"pin": pin, "rf": rf} for pin in ("CLK", "D") for rf in ("rise", "fall")]
    return {"pin_capacitance": dict(base, kind="pincap", constraint_load=_q_load(base), items=items,
                                    pincap_slew=base["conditions"]["pincap_slew"])}


def pincap_values(results: dict[str, dict]) -> dict:
    """{(pin, 'rise_capacitance'|'fall_capacitance'): F}; None where the measurement failed."""
    out = {}
    for res in results.values():
        if res["job"]["kind"] == "pincap":
            for r in res["results"]:
                out[(r["pin"], f"{r['rf']}_capacitance")] = r["value"]
    return out


def _run_one(run_dir: Path) -> dict:
    res = run_dir / "results.json"
    log = run_dir / "worker.out"
    with open(log, "w") as f:
        proc = subprocess.run([sys.executable, "-m", "cellar_watch.runs.worker", str(run_dir)],
                              stdout=f, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not res.exists():
        tail = log.read_text().strip().splitlines()[-3:]
        raise CharacterisationError(f"{run_dir}: worker failed (exit {proc.returncode}): {' | '.join(tail)}")
    return json.loads(res.read_text())


# What a worker's result depends on besides its job: its code, its deck templates, the netlist's
# content and the model file.  A run folder is reused only when all of them are unchanged.
PACKAGE_DIR = Path(__file__).resolve().parent.parent
WORKER_CODE = ("runs/worker.py", "runs/bisect.py", "decks/stimulus.py", "runs/ngspice.py", "decks/render.py")
TEMPLATE_DIR = "decks/templates"
WORKER_TEMPLATES = {"clk2q": ("clk2q.sp",), "constraint": ("constraint.sp",), "pincap": ("constraint.sp",)}


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def inputs_key(job: dict) -> dict:
    """{'key': sha256 over every part, 'parts': {name: sha256}} for one job."""
    parts = {"job": _sha(json.dumps(job, sort_keys=True).encode())}
    for name in WORKER_CODE:
        parts[f"code/{name}"] = _sha((PACKAGE_DIR / name).read_bytes())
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
    # longest first: constraint jobs before clk2q jobs
    todo.sort(key=lambda nk: (jobs[nk[0]]["kind"] != "constraint", nk[0]))
    outs = Parallel(n_jobs=min(n_jobs(), max(1, len(todo))), prefer="threads")(
        delayed(_run_one)(root / name) for name, _ in todo)
    for (name, key), out in zip(todo, outs):
        (root / name / "inputs.json").write_text(json.dumps(key, indent=1, sort_keys=True))
        done[name] = out
    return done


# ---- tables from results -------------------------------------------------------------

def clk2q_tables(results: dict[str, dict], grid: Grid) -> dict:
    """{'cell_rise': 2-D list [slew][load], ...}, None entries where a point failed, plus the trail."""
    by = {}
    for out in results.values():
        if out["job"]["kind"] != "clk2q":
            continue
        for r in out["results"]:
            by[(r["slew"], r["load"])] = r
    tables, findings, transients = {}, [], 0
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = []
        for s in grid.slews:
            row = []
            for c in grid.loads:
                r = by.get((s, c))
                if r is None:
                    raise CharacterisationError(f"no CLK->Q result at slew {s} load {c}")
                row.append(None if r["values"] is None else r["values"][kind])
            rows.append(row)
        tables[kind] = rows
    for r in by.values():
        transients += r["transients"]
        if r["values"] is None:
            findings.append(f"CLK->Q at {r['slew'] / 1e-9:.4g} ns, {r['load'] / 1e-15:.4g} fF: {r['finding']}")
    return {"tables": tables, "findings": findings, "transients": transients}


def constraint_tables(results: dict[str, dict], grid: Grid) -> dict:
    """{('setup_rising','rise_constraint'): [clk][d], ...}; None where a finding replaced a value."""
    by, wall = {}, {}
    for out in results.values():
        if out["job"]["kind"] != "constraint":
            continue
        for r in out["results"]:
            by[(r["timing_type"], r["rf"], r["clk_slew"], r["d_slew"])] = r
            key = (r["timing_type"], f"{r['rf']}_constraint")
        wall[key] = wall.get(key, 0.0) + out["wall_seconds"]     # one job per arc and edge
    tables, findings, transients = {}, [], {}
    for kind in ("setup_rising", "hold_rising"):
        for rf in ("rise", "fall"):
            rows = []
            n = 0
            for c in grid.clk_slews:
                row = []
                for d in grid.d_slews:
                    r = by.get((kind, rf, c, d))
                    if r is None:
                        raise CharacterisationError(f"no {kind} {rf}_constraint result at {c}, {d}")
                    row.append(r["value"])
                    n += r["transients"]
                    if r["value"] is None:
                        findings.append(f"{kind} {rf}_constraint at CLK {c / 1e-9:.4g} ns, D {d / 1e-9:.4g} ns: "
                                        f"{r['finding']}")
                rows.append(row)
            tables[(kind, f"{rf}_constraint")] = rows
            transients[(kind, f"{rf}_constraint")] = n
    return {"tables": tables, "findings": findings, "transients": transients, "wall": wall}


def wall_seconds(results: dict[str, dict], kind: str) -> float:
    return sum(o["wall_seconds"] for o in results.values() if o["job"]["kind"] == kind)
