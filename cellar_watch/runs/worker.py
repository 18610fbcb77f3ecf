"""One worker: one run folder, one deck, one ngspice process, many probes.

Run as ``python -m cellar_watch.runs.worker RUN_DIR``; RUN_DIR/job.json holds the
job, the deck and its parameters are written beside it, and the results (with
the trail of every transient) go to RUN_DIR/results.json.
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from cellar_watch.runs import ngspice
from cellar_watch.runs.bisect import ProbeResult, bisect
from cellar_watch.decks.render import write_run
from cellar_watch.decks.stimulus import Edge, Thresholds, pwl, pwl_text

# limits by count, never by seconds
SETTLE_DOUBLINGS = 6        # times the settle window may double before a probe is a failure
TIMESTEP_RETRIES = 3        # 'Timestep too small': retries with the PWL corners shifted
RETRY_SHIFT_S = 0.13e-12    # shift per retry (a fraction of a ps)
TMAX_PASSES = 3             # re-runs to tie tmax to the measured output transition
POINTS_PER_TRANSITION = 20  # tmax <= transition / this
TMAX_FLOOR_S = 0.1e-12
PUSHOUT_STEPS = 15          # constraint probes: tmax <= pushout x relaxed clk-to-q / this
# 'at the run's end' is read this much before tstop: a FIND exactly at tstop can miss the last
# time point by rounding and then reads as no value (measured at 1.80 V, CLK 0.5 ns, D 1.5 ns)
END_MARGIN_S = 1e-12


@dataclass
class Run:
    """What one transient measured; None where a measurement failed."""
    values: dict
    tstop: float
    tmax: float
    shift: float


class Bench:
    def __init__(self, job: dict):
        self.job = job
        self.th = Thresholds(**job["thresholds"])
        self.vdd = float(job["point"]["vdd"])
        self.sess = ngspice.session()
        self.transients = 0

    def dut_nets(self) -> str:
        nets = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        missing = [p for p in self.job["ports"] if p not in nets]
        if missing:
            raise ValueError(f"{self.job['netlist']}: ports {missing} of {self.job['subckt']} have no net in the bench")
        return " ".join(nets[p] for p in self.job["ports"])

    def load(self, run_dir: Path, template: str, deck: str) -> None:
        p = self.job["point"]
        params = {
            "subckt": self.job["subckt"], "point": p["name"], "netlist_kind": self.job["netlist_kind"],
            "models": self.job["models"], "corner": p["corner"], "netlist": self.job["netlist"],
            "temp_c": p["temp_c"], "vdd": self.vdd, "clk_pwl": "0 0 1e-9 0", "d_pwl": "0 0 1e-9 0",
            "dut_nets": self.dut_nets(),
        }
        if template == "clk2q.sp":
            params["load_f"] = self.job["items"][0]["load"] if self.job["items"] else 1e-15
        else:
            params["constraint_load_f"] = self.job["constraint_load"]
        path = write_run(run_dir, deck, template, params)
        self.sess.load(path)

    def run(self, clk: tuple[float, list[Edge]], d: tuple[float, list[Edge]], load: float | None,
            tstop: float, tmax: float, meas: dict) -> Run:
        """One transient with retries on 'Timestep too small'."""
        if load is not None:
            self.sess.command(f"alter cload {load:.6e}")
        last = None
        clk_pwl = pwl_text(pwl(clk[1], self.vdd, clk[0], self.th))
        self.sess.command(f"alter @vclk[pwl] = [ {clk_pwl} ]")
        for attempt in range(TIMESTEP_RETRIES + 1):
            # only the constrained pin's corners move, so a near-coincidence with a clock corner is broken
            shift = attempt * RETRY_SHIFT_S
            d_pwl = pwl_text(pwl(d[1], self.vdd, d[0], self.th, shift))
            self.sess.command(f"alter @vd[pwl] = [ {d_pwl} ]")
            try:
                self.sess.tran(tmax, tstop, tmax)
            except ngspice.SimulationFailed as exc:
                last = exc
                self.transients += 1
                continue
            self.transients += 1
            return Run(self.sess.measure(meas), tstop, tmax, shift)
        raise ngspice.SimulationFailed(f"after {TIMESTEP_RETRIES} retries with the d corners shifted: {last}; "
                                       f"clk pwl [{clk_pwl}] d pwl [{d_pwl}] tmax {tmax:.3e} tstop {tstop:.3e}")

    # ---- measurement text -------------------------------------------------
    def _v(self, frac: float) -> str:
        return f"{frac * self.vdd:.6g}"

    def delay_meas(self, t_edge: float, clk_full: float, q_rf: str) -> dict:
        """cell_{rf} and {rf}_transition of Q after the clock edge crossing near t_edge."""
        th = self.th
        td = f"{t_edge - clk_full:.6e}"  # search from the start of the clock ramp
        cross = "rise" if q_rf == "rise" else "fall"
        lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if q_rf == "rise" else (th.slew_upper_fall, th.slew_lower_fall)
        return {
            "delay": f"trig v(clk) val={self._v(th.input_rise)} td={td} rise=1 "
                     f"targ v(q) val={self._v(th.output(q_rf))} td={td} {cross}=1",
            "slew": f"trig v(q) val={self._v(lo)} td={td} {cross}=1 targ v(q) val={self._v(hi)} td={td} {cross}=1",
        }


def _tmax_for(transitions: list[float], input_full_ramp: float, per: int = POINTS_PER_TRANSITION) -> float:
    """tmax tied to the fastest edge: the output transitions and the input ramp."""
    return max(min(min(transitions) / per, input_full_ramp / 10), TMAX_FLOOR_S)


def _edges(times_rf: list[tuple[float, str]], slew: float) -> list[Edge]:
    return [Edge(t, rf, slew) for t, rf in times_rf]


def _half_period(response: float, clk_full: float, d_full: float) -> float:
    """Half clock period: the response window plus the ramps, long enough that no two
    ramps overlap for any offset the probes use (see _timeline and the probes)."""
    return response + clk_full + 2 * d_full


def _timeline(settle: float, clk_full: float, d_full: float) -> dict:
    """Clock edges: E0 (precondition), E1 (measured); half period = settle."""
    t0 = clk_full + d_full + settle / 4
    return {"E0": t0, "E0f": t0 + settle, "E1": t0 + 2 * settle, "E1f": t0 + 3 * settle, "E2": t0 + 4 * settle}


# ---- CLK -> Q -------------------------------------------------------------------

def clk_to_q_item(b: Bench, item: dict, state: dict) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition at one (slew, load)."""
    slew, load = float(item["slew"]), float(item["load"])
    d_slew = float(b.job["d_slew"])
    clk_full, d_full = b.th.full_ramp(slew, "rise"), b.th.full_ramp(d_slew, "rise")
    # the response window needed depends mostly on the load: start from what the same load needed
    response = state.setdefault("response_by_load", {}).get(load, float(b.job["settle"]))
    tmax = state.setdefault("tmax_by_load", {}).get(load, float(b.job["tmax"]))
    runs, tries = [], []
    for _ in range(SETTLE_DOUBLINGS + 1):
        settle = _half_period(response, clk_full, d_full)
        tl = _timeline(settle, clk_full, d_full)
        clk = (0.0, _edges([(tl["E0"], "rise"), (tl["E0f"], "fall"), (tl["E1"], "rise"), (tl["E1f"], "fall"), (tl["E2"], "rise")], slew))
        d = (0.0, _edges([(tl["E0"] + settle / 2, "rise"), (tl["E1"] + settle / 2, "fall")], d_slew))
        tstop = tl["E2"] + settle
        meas = {}
        for edge, rf in ((tl["E1"], "rise"), (tl["E2"], "fall")):
            m = b.delay_meas(edge, clk_full, rf)
            meas[f"cell_{rf}"] = m["delay"]
            meas[f"{rf}_transition"] = m["slew"]
        meas["q_pre_rise"] = f"find v(q) at={tl['E1'] - clk_full:.6e}"
        meas["q_end_rise"] = f"find v(q) at={tl['E2'] - clk_full:.6e}"
        meas["q_end_fall"] = f"find v(q) at={tstop - END_MARGIN_S:.6e}"
        for _pass in range(TMAX_PASSES):
            r = b.run(clk, d, load, tstop, tmax, meas)
            runs.append(r)
            v = r.values
            trs = [v[k] for k in ("rise_transition", "fall_transition") if v.get(k)]
            # the clock ramp is a PWL breakpoint; the step has to resolve Q's transitions and the
            # cell's internal edges, whose speed the lightest load's Q transition stands for
            need = _tmax_for(trs + state.get("intrinsic", []), float("inf")) if trs else tmax
            if abs(tmax - need) <= 0.25 * need:
                break
            tmax = need
        v = runs[-1].values
        rail = float(b.job["conditions"]["rail_fraction"])
        settled = (v["q_pre_rise"] is not None and v["q_pre_rise"] < rail * b.vdd
                   and v["q_end_rise"] is not None and v["q_end_rise"] > (1 - rail / 10) * b.vdd
                   and v["q_end_fall"] is not None and v["q_end_fall"] < rail / 10 * b.vdd
                   and all(v[k] is not None for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
        tries.append({"settle": settle, "tmax": tmax, "values": v, "settled": settled})
        if settled:
            state["response_by_load"][load], state["tmax_by_load"][load] = response, tmax
            if "intrinsic" not in state:     # items run lightest load first
                state["intrinsic"] = [v["rise_transition"], v["fall_transition"]]
            out = {k: v[k] for k in ("cell_rise", "cell_fall")}
            for rf in ("rise", "fall"):
                out[f"{rf}_transition"] = v[f"{rf}_transition"] / b.th.slew_derate
            return {"slew": slew, "load": load, "values": out, "transients": len(runs), "settle": settle,
                    "tmax": tmax, "tries": tries}
        response *= 2
    return {"slew": slew, "load": load, "values": None, "transients": len(runs), "tries": tries,
            "finding": f"Q did not settle within {SETTLE_DOUBLINGS} doublings of the window"}


# ---- setup / hold ---------------------------------------------------------------

def constraint_item(b: Bench, item: dict, state: dict) -> dict:
    """setup_rising or hold_rising, rise_ or fall_constraint, at one (clk slew, d slew), under the
    stated conditions (cellar_watch.conditions): the window is fixed, never grown, so the clock
    schedule and D's history are the ones the Liberty states."""
    kind, rf = item["timing_type"], item["rf"]           # rf: the constrained pin's transition
    clk_slew, d_slew = float(item["clk_slew"]), float(item["d_slew"])
    cond = b.job["conditions"]
    pushout, rail = float(cond["pushout"]), float(cond["rail_fraction"])
    clk_full, d_full = b.th.full_ramp(clk_slew, "rise"), b.th.full_ramp(d_slew, rf)
    other = "fall" if rf == "rise" else "rise"
    if kind == "setup_rising":
        captured = 1 if rf == "rise" else 0      # D moves to the value to capture
    elif kind == "hold_rising":
        captured = 0 if rf == "rise" else 1      # D moves away from the captured value after the edge
    else:
        raise ValueError(f"unknown timing_type {kind!r}")
    q_rf = "rise" if captured else "fall"
    n0 = b.transients
    window = float(cond["window"])
    tmax = state.get("tmax", float(b.job["tmax"]))
    trail_all = []

    settle = _half_period(window, clk_full, d_full)
    tl = _timeline(settle, clk_full, d_full)
    tstop = tl["E1"] + settle
    clk = (0.0, _edges([(tl["E0"], "rise"), (tl["E0f"], "fall"), (tl["E1"], "rise")], clk_slew))
    meas = b.delay_meas(tl["E1"], clk_full, q_rf)
    meas = {"clk_to_q": meas["delay"], "q_slew": meas["slew"],
            "q_pre": f"find v(q) at={tl['E1'] - clk_full:.6e}", "q_end": f"find v(q) at={tstop - END_MARGIN_S:.6e}"}
    relaxed: dict = {}

    def d_wave(x: float):
        if kind == "setup_rising":   # D: !captured from the DC point, moves (rf) to captured at E1 - x
            return (0.0 if captured else b.vdd, _edges([(tl["E1"] - x, rf)], d_slew))
        # hold: D starts at !captured, takes captured at E0f, moves back (rf) at E1 + x
        return (b.vdd if not captured else 0.0, _edges([(tl["E0f"], other), (tl["E1"] + x, rf)], d_slew))

    memo: dict = {}

    def probe(x: float) -> ProbeResult:
        # the bracket's relaxed end is the reference run itself: its values are reused,
        # the verdict is made again against the reference
        key = (x, tmax)
        if key not in memo:
            memo[key] = b.run(clk, d_wave(x), None, tstop, tmax, meas).values
        v = memo[key]
        target = b.vdd if captured else 0.0
        pre_ok = v["q_pre"] is not None and abs(v["q_pre"] - (b.vdd - target)) < rail * b.vdd
        end_ok = v["q_end"] is not None and abs(v["q_end"] - target) < rail * b.vdd
        c2q = v["clk_to_q"]
        if not pre_ok:
            return ProbeResult(False, x, c2q, v["q_end"], "precondition: Q not at the opposite rail before the edge")
        if c2q is None or not end_ok:
            return ProbeResult(False, x, c2q, v["q_end"], "Q did not reach the captured value")
        if "clk_to_q" in relaxed and c2q > (1 + pushout) * relaxed["clk_to_q"]:
            return ProbeResult(False, x, c2q, v["q_end"], f"pushout {c2q / relaxed['clk_to_q'] - 1:.1%}")
        return ProbeResult(True, x, c2q, v["q_end"], "")

    # relaxed reference (stated): setup D a half period before the edge, hold D H/2 after it
    x_pass = settle if kind == "setup_rising" else settle / 2
    x_fail = -settle / 2
    ref = probe(x_pass)
    trail_all.append(ref)
    # tie tmax to the relaxed run: the step resolves Q's transition and the pushout itself
    # (PUSHOUT_STEPS steps over pushout x relaxed clk-to-q).  Measured on dfxtp_1 at 0.90 V,
    # hold_rising fall_constraint at CLK 1.5 ns, D 0.5 ns: Q transition / 5 (148 ps) gave
    # -59 ps, 74 ps -69 ps, 37 ps -74 ps, 9 ps -75.1 ps, as the independent deck at 15 ps
    if ref.ok:
        tr = b.sess.measure({"qs": meas["q_slew"]}).get("qs")
        if tr and ref.clk_to_q:
            # input ramps are PWL breakpoints; the step only has to resolve Q
            need = min(_tmax_for([tr], float("inf"), int(b.job.get("constraint_points_per_transition", POINTS_PER_TRANSITION))),
                       pushout * ref.clk_to_q / PUSHOUT_STEPS)
            if abs(need - tmax) > 0.25 * need:
                tmax = need
                ref = probe(x_pass)
                trail_all.append(ref)
    out = {"timing_type": kind, "rf": rf, "clk_slew": clk_slew, "d_slew": d_slew, "settle": settle, "tmax": tmax}
    if ref.ok and ref.clk_to_q is not None and ref.clk_to_q < window / 2:
        relaxed["clk_to_q"] = ref.clk_to_q
        res = bisect(probe, x_pass, x_fail, float(cond["bisection_tolerance"]))
        state["tmax"] = tmax
        return dict(out, value=res.value, finding=res.finding, relaxed_clk_to_q=ref.clk_to_q,
                    transients=b.transients - n0, trail=[asdict(t) for t in trail_all + res.trail])
    why = ref.why if not ref.ok else f"relaxed clk-to-q {ref.clk_to_q:.4g} s is not under window/2"
    return dict(out, value=None, transients=b.transients - n0, trail=[asdict(t) for t in trail_all],
                finding=f"does not latch within the stated window {window:.4g} s: {why}")


# ---- input pin capacitance ------------------------------------------------------------

def pincap_item(b: Bench, item: dict, state: dict) -> dict:
    """{rf}_capacitance of CLK or D: the charge the pin's source delivers over its ramp (0 to 100 %),
    divided by the supply; the other input held low."""
    pin, rf = item["pin"], item["rf"]
    slew = float(b.job["pincap_slew"])
    full = b.th.full_ramp(slew, rf)
    response = float(b.job["settle"])
    t1 = full + response                       # precondition rise (for a falling measurement)
    t2 = t1 + full + response                  # the measured edge
    tstop = t2 + full / 2 + response
    edges = [Edge(t2, "rise", slew)] if rf == "rise" else [Edge(t1, "rise", slew), Edge(t2, "fall", slew)]
    held = (0.0, [])
    driven = (0.0, edges)
    clk, d = (driven, held) if pin == "CLK" else (held, driven)
    src = "vclk" if pin == "CLK" else "vd"
    tmax = max(min(full / 20, float(b.job["tmax"])), TMAX_FLOOR_S)
    # the charge over the input ramp itself (its threshold crossing at t2, as the stimulus places it)
    frac = b.th.input(rf) if rf == "rise" else 1.0 - b.th.input(rf)
    start, end = t2 - frac * full, t2 + (1.0 - frac) * full
    r = b.run(clk, d, None, tstop, tmax, {"charge": f"integ i({src}) from={start:.6e} to={end:.6e}"})
    q = r.values["charge"]
    value = None if q is None else abs(q) / b.vdd
    return {"pin": pin, "rf": rf, "slew": slew, "value": value, "transients": 1, "tmax": tmax,
            "finding": None if value is not None else "charge measurement failed"}


def run_job(run_dir: Path) -> dict:
    job = json.loads((run_dir / "job.json").read_text())
    b = Bench(job)
    t0 = time.time()
    template = {"clk2q": "clk2q.sp", "constraint": "constraint.sp", "pincap": "constraint.sp"}[job["kind"]]
    b.load(run_dir, template, "deck.sp")
    load_s = time.time() - t0
    state: dict = {}
    results = []
    for item in job["items"]:
        fn = {"clk2q": clk_to_q_item, "constraint": constraint_item, "pincap": pincap_item}[job["kind"]]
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
        print("usage: python -m cellar_watch.runs.worker RUN_DIR", file=sys.stderr)
        return 2
    run_job(Path(argv[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
