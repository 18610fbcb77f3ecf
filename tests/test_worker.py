"""The worker's run loop: 'Timestep too small' retries, failed runs never become values,
and the ngspice session's measurements (a failed one is None)."""
import json
import subprocess
import sys
import textwrap

import pytest

from cellar_watch.sim import ngspice

from cellar_watch.sim import worker
from cellar_watch.measure import common
from cellar_watch.decks.stimulus import Edge

TH = dict(input_rise=.5, input_fall=.5, output_rise=.5, output_fall=.5, slew_lower_rise=.2,
          slew_upper_rise=.8, slew_lower_fall=.2, slew_upper_fall=.8, slew_derate=1.0)


class FakeSession:
    def __init__(self, fail_times):
        self.fail_times = fail_times
        self.commands = []
        self.trans = 0

    def command(self, cmd):
        self.commands.append(cmd)
        return []

    def tran(self, tstep, tstop, tmax):
        self.trans += 1
        if self.trans <= self.fail_times:
            raise ngspice.SimulationFailed("doAnalyses: TRAN:  Timestep too small")
        return []

    def measure(self, statements):
        return {k: 1e-10 for k in statements}


def bench(monkeypatch, fail_times):
    fake = FakeSession(fail_times)
    monkeypatch.setattr(ngspice, "session", lambda: fake)
    job = {"thresholds": TH, "point": {"vdd": 1.8}, "cell": {}}
    return worker.Bench(job), fake


def waves():
    return {"CLK": worker.Wave(0.0, [Edge(1e-9, "rise", 1e-11)]), "D": worker.Wave(0.0, [Edge(0.5e-9, "rise", 1e-11)])}


def test_timestep_too_small_is_retried_with_the_d_corners_shifted(monkeypatch):
    b, fake = bench(monkeypatch, fail_times=2)
    r = b.run(waves(), 3e-9, 1e-12, {"x": "..."}, moving="D")
    assert r.shift == pytest.approx(2 * worker.RETRY_SHIFT_S)
    d_alters = [c for c in fake.commands if c.startswith("alter @vd[")]
    assert len(d_alters) == 3 and len(set(d_alters)) == 3      # each retry moved the corners
    assert len([c for c in fake.commands if c.startswith("alter @vclk[")]) == 1
    assert b.transients == 3


def test_a_run_that_keeps_failing_is_an_error_never_a_value(monkeypatch):
    b, _ = bench(monkeypatch, fail_times=99)
    with pytest.raises(ngspice.SimulationFailed, match="retries"):
        b.run(waves(), 3e-9, 1e-12, {"x": "..."}, moving="D")
    assert b.transients == worker.TIMESTEP_RETRIES + 1


RC_DECK = """* rc
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.end
"""


def test_session_measures_and_a_failed_measurement_is_none(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    code = textwrap.dedent(f"""
        import json
        from pathlib import Path
        from cellar_watch.sim import ngspice
        s = ngspice.session()
        s.load(Path({str(tmp_path / 'rc.sp')!r}))
        s.tran(1e-11, 10e-9, 1e-11)
        print(json.dumps(s.measure({{"t50": "trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
                                     "never": "trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"}})))
    """)
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    v = json.loads(out.strip().splitlines()[-1])
    assert v["t50"] == pytest.approx(0.693e-9, rel=0.02)   # RC ln 2 (a short ramp shifts in and out alike)
    assert v["never"] is None


def test_half_period_keeps_ramps_apart():
    # the hold probe's two D edges are at least half a period apart at the fail end of the bracket
    for clk_full, d_full in ((1e-11, 2.5e-9), (2.5e-9, 1e-11), (2.5e-9, 2.5e-9)):
        s = common.half_period(1e-9, clk_full, d_full)
        assert s / 2 >= d_full and s >= clk_full
