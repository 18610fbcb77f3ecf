"""Silent changes no fast test caught (the issue's section 3): each test here fails when its
change is planted (tests/mutants/survivor-*.patch).  No ngspice: the bench's transient is a
function of the run's step."""
from __future__ import annotations

from types import SimpleNamespace

import pytest

PS, NS, FF = 1e-12, 1e-9, 1e-15

TH = dict(input_rise=.5, input_fall=.5, output_rise=.5, output_fall=.5, slew_lower_rise=.2,
          slew_upper_rise=.8, slew_lower_fall=.2, slew_upper_fall=.8, slew_derate=1.0)


# ---- measure/edge_delay.py: the values of the last (finest-step) pass are written ---------------

def test_edge_delay_writes_the_last_pass_values(monkeypatch):
    """The first pass runs at the job's tmax (10 ps) and reads 20 ps transitions: the step is cut
    to 1 ps and the point run again, which reads other values (a coarse step moves the
    crossings); 21 ps transitions then ask for 1.05 ps, within 25 % of 1 ps, so the second pass
    is the last.  Its values, not the first pass's, are the point's."""
    from cellar_watch.measure import edge_delay
    from cellar_watch.sim import ngspice, worker
    monkeypatch.setattr(ngspice, "session", lambda: SimpleNamespace())
    vdd = 1.8
    coarse = {"cell_rise": 100 * PS, "cell_fall": 110 * PS, "rise_transition": 20 * PS, "fall_transition": 22 * PS}
    fine = {"cell_rise": 105 * PS, "cell_fall": 112 * PS, "rise_transition": 21 * PS, "fall_transition": 23 * PS}
    steps = []
    b = worker.Bench({"thresholds": TH, "point": {"vdd": vdd}, "cell": {},
                      "scenario": {"clock": "CLK", "data": "D", "output": "Q", "e1": "rise", "static": {}},
                      "conditions": {"clk2q_d_slew": 0.01 * NS, "rail_fraction": 0.1},
                      "settle": 2 * NS, "tmax": 10 * PS})

    def run(waves, tstop, tmax, meas, moving=None, loads=None):
        steps.append(tmax)
        b.transients += 1
        v = dict(coarse if tmax > 2 * PS else fine, o_pre=0.0, o_mid=vdd, o_end=0.0)
        assert set(meas) == set(v)
        return worker.Run(v, tstop, tmax, 0.0)
    b.run = run
    out = edge_delay.item(b, {"slew": 0.1 * NS, "load": 1 * FF}, {})
    assert steps == [10 * PS, 1 * PS]
    assert out["values"] == pytest.approx(fine, rel=1e-9, abs=1e-18) and out["tmax"] == 1 * PS and out["transients"] == 2


# ---- signoff/arcs.py: the grid points of G7 and G5 on a 5x5 constraint index --------------------

def test_g7_takes_corners_and_middle_of_a_5x5_index_and_g5_its_corners():
    from cellar_watch.signoff.arcs import g5_points, g7_points
    i1 = tuple(k * 0.1 * NS for k in range(1, 6))
    i2 = tuple(k * 0.2 * NS for k in range(1, 6))
    corners = {(i1[0], i2[0]), (i1[0], i2[-1]), (i1[-1], i2[0]), (i1[-1], i2[-1])}
    pts = g7_points(i1, i2)
    assert len(pts) == 5 and set(pts) == corners | {(i1[2], i2[2])}
    assert len(g5_points(i1, i2)) == 4 and set(g5_points(i1, i2)) == corners
    # 5 x 7 and 7 x 5 are the 5x5 case too; 3x3 its first and last corners; 7x7 nine points
    seven = tuple(k * 0.1 * NS for k in range(1, 8))
    assert len(g7_points(i1, seven)) == 5 and len(g7_points(seven, i2)) == 5
    assert g7_points(i1[:3], i2[:3]) == [(i1[0], i2[0]), (i1[2], i2[2])]
    assert len(g7_points(seven, seven)) == 9 and len(g5_points(seven, seven)) == 9
