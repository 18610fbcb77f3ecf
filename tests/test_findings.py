"""Findings in sentences: the scan flop's (issue 7) from made-up tables (no simulation)."""
from types import SimpleNamespace

import pytest

from cellar_watch.kit.points import P1, P2
from cellar_watch.report.findings import scan_findings

PS, NS = 1e-12, 1e-9


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    from cellar_watch.flow import Context
    return Context(tmp_path_factory.mktemp("build"))


def _char(values: dict):
    """{(pin, timing_type): (rise, fall) at the first index point} -> a characterisation-like object."""
    arcs = {}
    for (pin, tt), (r, f) in values.items():
        arc = SimpleNamespace(pin=pin, timing_type=SimpleNamespace(value=tt))
        arcs[f"{pin}_{tt}"] = SimpleNamespace(arc=arc, index_1=(0.01 * NS, 0.5 * NS), index_2=(0.01 * NS, 0.5 * NS),
                                              tables={"rise_constraint": [[r, 0.0], [0.0, 0.0]],
                                                      "fall_constraint": [[f, 0.0], [0.0, 0.0]]})
    return SimpleNamespace(arcs=arcs)


def test_scan_findings_compare_the_select_and_the_scan_path_with_d(ctx):
    v = {("D", "setup_rising"): (100 * PS, 150 * PS), ("D", "hold_rising"): (-50 * PS, -20 * PS),
         ("SCE", "setup_rising"): (260 * PS, 220 * PS), ("SCE", "hold_rising"): (-10 * PS, 5 * PS),
         ("SCD", "setup_rising"): (120 * PS, 160 * PS), ("SCD", "hold_rising"): (-40 * PS, -30 * PS)}
    low = {**v, ("SCD", "hold_rising"): (10 * PS, -5 * PS)}
    out = scan_findings(ctx, {("sdfxtp_1", P1.name): _char(v), ("sdfxtp_1", P2.name): _char(low)}, (P1, P2))
    assert out[0] == ("sdfxtp_1 at 1.80 V, 0.01 ns CLK, 0.01 ns pin slew, worst of rise and fall: SCE must settle "
                      "before CLK +110 ps against D (SCE 260 ps, D 150 ps, setup_rising); and hold after CLK +25 ps "
                      "against D (SCE 5 ps, D -20 ps, hold_rising).")
    assert out[-1] == ("sdfxtp_1 at 0.90 V: the scan path's hold (SCD 10 ps) is tighter than D's (-20 ps) by 30 ps "
                       "at 0.01 ns, 0.01 ns (worst of rise and fall).")
    assert scan_findings(ctx, {("dfxtp_1", P1.name): _char(v)}, (P1,)) == []
