"""One worker: one run folder, one deck, one ngspice process, many probes.

Run as ``python -m cellar_watch.sim.worker RUN_DIR``; RUN_DIR/job.json holds the job, the
deck and its parameters are written beside it, and the results (with the trail of every
transient) go to RUN_DIR/results.json.  The bench is built from the cell's description in
the job (ports, inputs, outputs, power pins): every input pin has a PWL source, every output a
load; the measurement modules (cellar_watch.measure) say what to drive and what to read.
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cellar_watch.sim import ngspice
from cellar_watch.decks.render import write_run
from cellar_watch.decks.stimulus import Edge, Thresholds, pwl, pwl_text

# limits by count, never by seconds
TIMESTEP_RETRIES = 3        # 'Timestep too small': retries with the moving pin's corners shifted
RETRY_SHIFT_S = 0.13e-12    # shift per retry (a fraction of a ps)

TEMPLATES = {"edge_delay": "delay.sp", "async_delay": "delay.sp", "constraint": "constraint.sp",
             "pulse_width": "constraint.sp", "pin_capacitance": "constraint.sp"}


@dataclass
class Run:
    """What one transient measured; None where a measurement failed."""
    values: dict
    tstop: float
    tmax: float
    shift: float


@dataclass
class Wave:
    """One input's waveform: its level at the DC point (V) and its edges."""
    initial: float
    edges: list
    narrow: bool = False        # a pulse may be shorter than its ramps (see stimulus.pwl)


class Bench:
    def __init__(self, job: dict):
        self.job = job
        self.cell = job["cell"]
        self.th = Thresholds(**job["thresholds"])
        self.vdd = float(job["point"]["vdd"])
        self.sess = ngspice.session()
        self.transients = 0

    @staticmethod
    def node(pin: str) -> str:
        return pin.lower()

    def level(self, logic: int) -> float:
        return self.vdd if logic else 0.0

    def load(self, run_dir: Path, template: str, deck: str) -> None:
        p, cell = self.job["point"], self.cell
        known = set(cell["inputs"]) | set(cell["outputs"]) | set(cell["power"])
        missing = [q for q in self.job["ports"] if q not in known]
        if missing:
            raise ValueError(f"{self.job['netlist']}: ports {missing} of {self.job['subckt']} are neither pins "
                             f"nor power pins of the cell")
        supplies = "\n".join(f"V{self.node(g)} {self.node(g)} 0 dc {self.vdd if t in ('primary_power', 'nwell') else 0}"
                             for g, t in sorted(cell["power"].items()))
        sources = "\n".join(f"V{self.node(q)} {self.node(q)} 0 pwl(0 0 1e-9 0)" for q in cell["inputs"])
        loads = "\n".join(f"C{self.node(o)} {self.node(o)} 0 {float(c):.6e}" for o, c in self.job["loads"])
        params = {
            "subckt": self.job["subckt"], "point": p["name"], "netlist_kind": self.job["netlist_kind"],
            "models": self.job["models"], "corner": p["corner"], "netlist": self.job["netlist"],
            "temp_c": p["temp_c"], "supplies": supplies, "sources": sources, "loads": loads,
            "dut_nets": " ".join(self.node(q) for q in self.job["ports"]),
        }
        path = write_run(run_dir, deck, template, params)
        self.sess.load(path)

    def set_loads(self, loads: dict[str, float]) -> None:
        for out, c in loads.items():
            self.sess.command(f"alter c{self.node(out)} {c:.6e}")

    def run(self, waves: dict[str, Wave], tstop: float, tmax: float, meas: dict, moving: str | None = None,
            loads: dict[str, float] | None = None) -> Run:
        """One transient with retries on 'Timestep too small' (the moving pin's corners shift)."""
        if loads:
            self.set_loads(loads)
        texts = {}
        for pin, w in waves.items():
            if pin != moving:
                texts[pin] = pwl_text(pwl(w.edges, self.vdd, w.initial, self.th, 0.0, w.narrow))
                self.sess.command(f"alter @v{self.node(pin)}[pwl] = [ {texts[pin]} ]")
        last = None
        for attempt in range(TIMESTEP_RETRIES + 1):
            shift = attempt * RETRY_SHIFT_S
            if moving is not None:
                w = waves[moving]
                texts[moving] = pwl_text(pwl(w.edges, self.vdd, w.initial, self.th, shift, w.narrow))
                self.sess.command(f"alter @v{self.node(moving)}[pwl] = [ {texts[moving]} ]")
            try:
                self.sess.tran(tmax, tstop, tmax)
            except ngspice.SimulationFailed as exc:
                last = exc
                self.transients += 1
                if moving is None:
                    break
                continue
            self.transients += 1
            return Run(self.sess.measure(meas), tstop, tmax, shift)
        raise ngspice.SimulationFailed(f"after {TIMESTEP_RETRIES} retries with the corners of {moving} shifted: "
                                       f"{last}; " + "; ".join(f"{p} [{t}]" for p, t in texts.items())
                                       + f"; tmax {tmax:.3e} tstop {tstop:.3e}")

    # ---- measurement text -------------------------------------------------
    def _v(self, frac: float) -> str:
        return f"{frac * self.vdd:.6g}"

    def delay_meas(self, src: str, src_rf: str, t_from: float, out: str, out_rf: str) -> dict:
        """The delay src 50 % -> out 50 % and out's transition, searching from t_from."""
        th, td = self.th, f"{t_from:.6e}"
        lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if out_rf == "rise" else (th.slew_upper_fall, th.slew_lower_fall)
        n_src, n_out = self.node(src), self.node(out)
        return {
            "delay": f"trig v({n_src}) val={self._v(th.input(src_rf))} td={td} {src_rf}=1 "
                     f"targ v({n_out}) val={self._v(th.output(out_rf))} td={td} {out_rf}=1",
            "slew": f"trig v({n_out}) val={self._v(lo)} td={td} {out_rf}=1 "
                    f"targ v({n_out}) val={self._v(hi)} td={td} {out_rf}=1",
        }

    def find(self, pin: str, t: float) -> str:
        return f"find v({self.node(pin)}) at={t:.6e}"

    def extreme(self, pin: str, which: str, t0: float, t1: float) -> str:
        return f"{which} v({self.node(pin)}) from={t0:.6e} to={t1:.6e}"


def run_job(run_dir: Path) -> dict:
    from cellar_watch.measure import ITEMS
    job = json.loads((run_dir / "job.json").read_text())
    b = Bench(job)
    t0 = time.time()
    b.load(run_dir, TEMPLATES[job["kind"]], "deck.sp")
    load_s = time.time() - t0
    state: dict = {}
    results = []
    fn = ITEMS[job["kind"]]
    for item in job["items"]:
        t1, n1 = time.time(), b.transients
        try:
            results.append(fn(b, item, state))
        except ngspice.SimulationFailed as exc:
            # a failed run is never a value: the item becomes a finding with the reason
            results.append(dict(item, value=None, values=None, transients=b.transients - n1,
                                finding=f"simulation failed: {exc}", trail=[], tries=[]))
        print(f"{item} -> {b.transients - n1} transients, {time.time() - t1:.1f} s", flush=True)
    out = {"job": job, "results": results, "transients": b.transients,
           "load_seconds": load_s, "wall_seconds": time.time() - t0}
    (run_dir / "results.json").write_text(json.dumps(out, indent=1))
    return out


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 1:
        print("usage: python -m cellar_watch.sim.worker RUN_DIR", file=sys.stderr)
        return 2
    run_job(Path(argv[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
