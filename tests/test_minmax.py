"""Each worst, least or greatest value the project judges, reports or writes, on unequal inputs in
both orders: a test here fails when min and max change places, or when the value depends on
which input comes first (the issue's section 2).  Each runs the real function on constructed
inputs (fake searches and readings, small Liberty files under tests/cases/minmax/, OpenSTA
report text captured from them); none runs ngspice.  tests/mutants/minmax-*.patch plant each
swap in a copy and name the test here that catches it."""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import pytest

from cellar_watch.liberty import Arc, TableKind, TimingType

CASES = Path(__file__).parent / "cases" / "minmax"
PS, NS, FF, PF = 1e-12, 1e-9, 1e-15, 1e-12
STA_TOL = 2e-15          # s: OpenSTA prints 6 decimals of ns


def both_orders(a, b):
    return [(a, b), (b, a)]


# ---- measure/pulse_width.py: the larger width of a clock pulse's two cases is written ----------

@pytest.mark.parametrize("widths", both_orders(180 * PS, 240 * PS), ids=["larger_second", "larger_first"])
def test_pulse_width_writes_the_larger_case(monkeypatch, widths):
    from cellar_watch.measure import pulse_width as pw

    def search(b, item, sc, state, case):
        return {"pin": sc["pin"], "value": widths[case], "finding": None, "transients": 3}
    monkeypatch.setattr(pw, "_search", search)
    item = {"scenario": {"pin": "CLK", "cases": [{"iq0": 0}, {"iq0": 1}]}, "slew": 0.1 * NS, "table": "rise_constraint"}
    out = pw.item(None, item, {})
    assert out["value"] == 240 * PS
    assert [c["value"] for c in out["cases"]] == list(widths) and out["transients"] == 6


def test_pulse_width_case_without_value_leaves_none(monkeypatch):
    from cellar_watch.measure import pulse_width as pw
    vals = iter([None, 200 * PS])
    monkeypatch.setattr(pw, "_search", lambda b, item, sc, state, case: {
        "value": next(vals), "finding": "did not act" if case == 0 else None, "transients": 1})
    out = pw.item(None, {"scenario": {"cases": [{}, {}]}}, {})
    assert out["value"] is None and "case 0: did not act" in out["finding"]


# ---- sim/jobs.py: the worst (largest) of a table's scenarios, whichever comes first -------------

def _setup_arc(i1, i2):
    return Arc(pin="D", related_pin="CLK", timing_type=TimingType.SETUP_RISING, timing_sense=None,
               table_kinds=(TableKind.RISE_CONSTRAINT,), template="constraint", variables=(), index_1=i1,
               index_2=i2)


@pytest.mark.parametrize("first", ["a", "b"])
def test_arc_result_keeps_the_largest_scenario_whichever_comes_first(first):
    """Two scenarios of one rise_constraint table on a 1x2 grid: the larger value is scenario b's
    at the first point and scenario a's at the second, and the results come in either order."""
    from cellar_watch.sim import jobs as ch
    arc = _setup_arc((0.1 * NS,), (0.05 * NS, 0.5 * NS))
    key = ch.arc_key(arc)
    values = {"a": [100 * PS, 300 * PS], "b": [200 * PS, 250 * PS]}

    def res(vals):
        return {"job": {"arc": key, "kind": "constraint"}, "wall_seconds": 1.0,
                "results": [{"rf": "rise", "clk_slew": 0.1 * NS, "d_slew": d, "value": v, "transients": 1}
                            for d, v in zip(arc.index_2, vals)]}
    order = ["a", "b"] if first == "a" else ["b", "a"]
    results = {name: res(values[name]) for name in order}
    r = ch.arc_result(results, SimpleNamespace(cell="c"), arc, ch.Grid("full", "shipped"))
    assert r.tables["rise_constraint"] == [[200 * PS, 300 * PS]]


# ---- signoff/arcs.py: _worst, the independent reference's worst of two ------------------------

@pytest.mark.parametrize("a, b", both_orders(-20 * PS, 35 * PS) + both_orders(40 * PS, 60 * PS))
def test_independent_worst_is_the_larger(a, b):
    from cellar_watch.signoff.arcs import _worst
    assert _worst(a, b) == max(a, b)
    assert _worst(a, None) is None and _worst(None, b) is None


# ---- independent/direct_checks.py: the larger width of a clock pulse's two searches -------------

def _dfxtp_cell():
    power = {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
    return {"ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], "inputs": ["CLK", "D"],
            "outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"}, "power": power}


def test_independent_pulse_width_is_the_larger_of_both_searches(monkeypatch, tmp_path):
    """direct_min_pulse_width searches a clock pulse once per value it loads; the searches (fake
    here: no ngspice) give the larger width second at the first slew and first at the second."""
    from cellar_watch.conditions import Conditions, window_for
    from cellar_watch.independent import direct_checks as dc

    found = iter([180 * PS, 240 * PS, 260 * PS, 190 * PS])
    scenarios = []

    class Search:
        def __init__(self, runner, roles, sc, record, slew):
            scenarios.append(sc["start"]["D"])
            self.obs = {"before": 0, "acted": 1, "model": []}
            self.sch = SimpleNamespace(as_dict=dict)
            self.wide_delay = 300 * PS

        def search(self):
            return next(found), None
    monkeypatch.setattr(dc, "_PulseSearch", Search)
    monkeypatch.setattr(dc, "_open_pipe", lambda *a, **k: SimpleNamespace(close=lambda: None))
    net = tmp_path / "cell.spice"
    net.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    models = tmp_path / "models.spice"
    models.write_text("* models\n")
    rec = Conditions(point="tt_025C_1v80", vdd=1.8, temp_c=25.0, constraint_load=(("Q", 0.5e-15),),
                     window=window_for(1.8), pushout=0.1, rail_fraction=0.1, bisection_tolerance=1e-12,
                     pincap_slew=0.1224745e-9, clk2q_d_slew=0.01e-9)
    got = dc.direct_min_pulse_width(net, "sky130_fd_sc_hd__dfxtp_1", _dfxtp_cell(), rec, "CLK", dc.RISE, "Q",
                                    [0.1 * NS, 0.5 * NS], tmp_path / "run", models)
    assert got == [240 * PS, 260 * PS]
    assert scenarios == [0, 1, 0, 1]          # both values loaded at each slew


# ---- signoff/sta.py: parse_dcalc keeps the largest of several arcs of one edge pair -------------

@pytest.mark.parametrize("name", ["dcalc_when_a.txt", "dcalc_when_b.txt"])
def test_parse_dcalc_keeps_the_largest_of_conditional_arcs(name):
    """report_dcalc text OpenSTA printed for two `when` arcs of CLK->Q (tests/cases/minmax/): the
    larger delay and the larger slew belong to different arcs, first in one file, second in the
    other."""
    from cellar_watch.signoff.sta import parse_dcalc
    lines = (CASES / name).read_text().splitlines()
    assert sum(ln.startswith("CLK ^ -> Q ^") for ln in lines) == 2
    got = parse_dcalc(lines)
    assert set(got) == {("rise", "rise"), ("rise", "fall")}
    assert got[("rise", "rise")] == pytest.approx({"delay": 0.50 * NS, "transition": 0.24 * NS}, abs=STA_TOL)
    assert got[("rise", "fall")] == pytest.approx({"delay": 0.65 * NS, "transition": 0.15 * NS}, abs=STA_TOL)


# ---- signoff/sta.py (OpenSTA): the largest transition over CLK->Q arcs, over timed edges ---------

@pytest.mark.parametrize("name", ["dfxtp_edges_a", "dfxtp_edges_b", "dfxtp_when_a", "dfxtp_when_b"])
def test_clk_to_q_transition_is_the_largest_of_its_arcs(tmp_path, name):
    """Two CLK->Q arcs into each Q edge (rising_edge and falling_edge, or two `when` arcs), the
    slower transition on the first arc in one file and on the second in the other: the
    transition is the larger, whichever arc OpenSTA prints first."""
    from cellar_watch.signoff.sta import sta_clk_to_q
    got = sta_clk_to_q(CASES / f"{name}.lib", "sky130_fd_sc_hd__dfxtp_1", 0.5 * NS, 0.01 * PF, tmp_path)
    assert got["rise_transition"] == pytest.approx(0.24 * NS, abs=STA_TOL)
    assert got["fall_transition"] == pytest.approx(0.15 * NS, abs=STA_TOL)
    if name.startswith("dfxtp_when"):        # one clock edge: the arrival is the larger delay
        assert got["cell_rise"] == pytest.approx(0.50 * NS, abs=STA_TOL)
        assert got["cell_fall"] == pytest.approx(0.65 * NS, abs=STA_TOL)


@pytest.mark.parametrize("name", ["dfrtp_two_clear_a", "dfrtp_two_clear_b"])
def test_async_delay_is_the_largest_over_timed_edges(tmp_path, name):
    """Two clear arcs RESET_B->Q, one timed RESET_B fall -> Q fall, the other RESET_B rise -> Q
    fall; the larger delay (0.50 ns) and the larger transition (0.12 ns) on different edges, each
    on the first edge in one file and the second in the other."""
    from cellar_watch.signoff.sta import sta_async_delay
    got = sta_async_delay(CASES / f"{name}.lib", "sky130_fd_sc_hd__dfrtp_4", "RESET_B", "Q", 0.5 * NS, 0.01 * PF,
                          tmp_path)
    assert got["timed"][("rise", "fall")] and got["timed"][("fall", "fall")]
    slow, fast = {"delay": 0.50 * NS, "transition": 0.10 * NS}, {"delay": 0.47 * NS, "transition": 0.12 * NS}
    rise_edge, fall_edge = (slow, fast) if name.endswith("_a") else (fast, slow)
    assert got["paths"][("rise", "fall")] == pytest.approx(rise_edge, abs=STA_TOL)
    assert got["paths"][("fall", "fall")] == pytest.approx(fall_edge, abs=STA_TOL)
    assert got["cell_fall"] == pytest.approx(0.50 * NS, abs=STA_TOL)
    assert got["fall_transition"] == pytest.approx(0.12 * NS, abs=STA_TOL)
    assert got["cell_rise"] is None and got["rise_transition"] is None


# ---- signoff/__init__.py: the nearest kit point, and the reported largest differences -----------

def test_kit_index_is_the_nearest_point_at_either_end():
    from cellar_watch.signoff import _kit_index
    t = SimpleNamespace(index_1=(0.01 * NS, 0.5 * NS, 1.5 * NS), index_2=(1.5 * NS, 0.5 * NS, 0.01 * NS))
    for axis, ix in ((1, t.index_1), (2, t.index_2)):
        for k, x in enumerate(ix):
            assert _kit_index(t, x, axis) == k
            assert _kit_index(t, x * (1 + 1e-9), axis) == k


def test_g3_points_reads_the_kit_value_at_each_matching_point():
    """Ours on a 2x3 index whose points are the kit's first and last slews and three of its loads,
    in the kit's order: each of our values beside the kit's value at the same point."""
    from cellar_watch.signoff import g3_points
    kit = SimpleNamespace(index_1=(0.01 * NS, 0.5 * NS, 1.5 * NS), index_2=(1 * FF, 10 * FF, 100 * FF),
                          values=[[1, 2, 3], [4, 5, 6], [7, 8, 9]])
    r = SimpleNamespace(arc=None, index_1=(0.01 * NS, 1.5 * NS), index_2=(1 * FF, 10 * FF, 100 * FF),
                        tables={"cell_rise": [[11, 12, 13], [17, 18, 19]]})
    ours, refv = g3_points(None, "c", r, TableKind.CELL_RISE, kit)
    assert ours == [[11, 12, 13], [17, 18, 19]]
    assert refv == [[1, 2, 3], [7, 8, 9]]


def _arc_results(values):
    """{key: ArcResult-like} of one setup_rising rise_constraint table on a 1 x len(values) grid."""
    i2 = tuple((k + 1) * 0.1 * NS for k in range(len(values)))
    arc = _setup_arc((0.1 * NS,), i2)
    return {"D_CLK_setup_rising": SimpleNamespace(arc=arc, index_1=arc.index_1, index_2=i2,
                                                  tables={"rise_constraint": [list(values)]})}, arc


@pytest.mark.parametrize("diffs", [(-50 * PS, 30 * PS, 10 * PS), (10 * PS, 30 * PS, -50 * PS)])
def test_g3_constraint_gaps_largest_by_magnitude(monkeypatch, diffs):
    """ours - kit of -50, +30 and +10 ps, the largest first or last: median +10 ps, largest -50 ps."""
    import cellar_watch.signoff as so
    kit_vals = [200 * PS, 300 * PS, 400 * PS]
    arcs, arc = _arc_results([k + d for k, d in zip(kit_vals, diffs)])
    t = SimpleNamespace(index_1=arc.index_1, index_2=arc.index_2, values=[kit_vals])
    monkeypatch.setattr(so, "_reference", lambda ctx, cell: {("D", "CLK", arc.timing_type, TableKind.RISE_CONSTRAINT): t})
    got = so.g3_constraint_gaps(None, SimpleNamespace(cell="c", arcs=arcs))
    med, largest, n = got["D setup_rising from CLK rise_constraint"]
    assert (n, med, largest) == (3, pytest.approx(10 * PS, abs=1e-18), pytest.approx(-50 * PS, abs=1e-18))


@pytest.mark.parametrize("ratios", [(-0.30, 0.20, 0.10), (0.10, 0.20, -0.30)])
def test_plain_against_extracted_largest_by_magnitude(ratios):
    import cellar_watch.signoff as so
    ext = [100 * PS, 200 * PS, 300 * PS]
    plain, _ = _arc_results([e * (1 + q) for e, q in zip(ext, ratios)])
    extracted, _ = _arc_results(ext)
    got = so.plain_against_extracted(SimpleNamespace(arcs=plain), SimpleNamespace(arcs=extracted))
    med, largest, n = got["D setup_rising from CLK rise_constraint"]
    assert (n, med, largest) == (3, pytest.approx(0.10), pytest.approx(-0.30))


# ---- signoff/gates.py: G3's worst error ------------------------------------------------------

@pytest.mark.parametrize("errors", [(-0.30, 0.02, 0.05), (0.05, 0.02, -0.30)])
def test_g3_detail_names_the_worst_error(errors):
    from cellar_watch.signoff import gates
    g = gates.g3_table("t", list(errors), 0.10)
    assert g.measured == pytest.approx(0.05) and g.passed
    assert "worst -30.0%" in g.detail


# ---- report/__init__.py: the worst in each table of the report ---------------------------------

@pytest.mark.parametrize("first", [True, False])
def test_report_diff_stats_worst_difference_and_worst_ratio(first):
    """+3 ps (+3.0 %) and -5 ps (-2.5 %): the worst difference is -5 ps, the worst ratio +3.0 %,
    from different rows, in either order."""
    from cellar_watch.report import _diff_stats
    rows = [{"value": 103 * PS, "direct": 100 * PS}, {"value": 195 * PS, "direct": 200 * PS}]
    assert _diff_stats(rows if first else rows[::-1]) == "worst -5.00 ps (+3.0%)"


@pytest.mark.parametrize("first", [True, False])
def test_report_worst_per_gate_kind_is_the_largest(first):
    from cellar_watch.report import _worst
    from cellar_watch.signoff.gates import Gate
    gs = [Gate("a", True, 0.031, 0.1), Gate("b", True, 0.047, 0.1)]
    assert _worst(gs if first else gs[::-1], "%") == "4.7 %"
    gs = [Gate("a", True, 12 * PS, "x"), Gate("b", True, 5 * PS, "x")]
    assert _worst(gs if first else gs[::-1], "ps") == "12.00 ps"


@pytest.mark.parametrize("pushouts", [(0.05, 0.20, 0.10), (0.10, 0.20, 0.05)])
def test_report_kit_pushout_min_median_max(pushouts):
    from cellar_watch.report import g3_reason_sections
    rows = [{"pushout": p, "captured": True} for p in pushouts]
    so = SimpleNamespace(data={"kit_pushout": {"dfxtp_1": {"setup_rising rise_constraint": rows}}})
    text = "\n".join(g3_reason_sections(so))
    assert "| dfxtp_1 | setup_rising rise_constraint | 3 | 5.0% | 10.0% | 20.0% | 0 |" in text


# ---- measure/constraint.py: criterion (d), the output's excursion towards the other rail --------

TH = dict(input_rise=.5, input_fall=.5, output_rise=.5, output_fall=.5, slew_lower_rise=.2,
          slew_upper_rise=.8, slew_lower_fall=.2, slew_upper_fall=.8, slew_derate=1.0)


def _bench(monkeypatch, job, run):
    """A real worker.Bench (its measurement text) whose transient is ``run`` (no ngspice)."""
    from cellar_watch.sim import ngspice, worker
    monkeypatch.setattr(ngspice, "session", lambda: SimpleNamespace())
    b = worker.Bench(dict({"thresholds": TH, "point": {"vdd": 1.8}, "cell": {}}, **job))

    def fake_run(waves, tstop, tmax, meas, moving=None, loads=None):
        b.transients += 1
        return worker.Run(run(waves, tmax, meas, moving), tstop, tmax, 0.0)
    b.run = fake_run
    return b


@pytest.mark.parametrize("outcome", [1, 0])
def test_constraint_criterion_d_reads_the_excursion_towards_the_other_rail(monkeypatch, outcome):
    """A hold-like check whose output holds (no move): with the constrained edge closer than 50 ps
    to the clock the output dips 0.6 V towards the other rail and comes back.  The dip shows in
    the output's minimum when it holds 1 and in its maximum when it holds 0; the other extreme
    stays at the rail.  The bisection must end at 50 ps."""
    from cellar_watch.measure import constraint
    vdd, x0 = 1.8, 50 * PS
    held = vdd * outcome
    dipped = held - 0.6 if outcome else held + 0.6

    def run(waves, tmax, meas, moving):
        x = waves[moving].edges[-1].t - waves["CLK"].edges[-1].t
        lo, hi = (dipped, held) if outcome else (held, dipped)
        if x >= x0:
            lo = hi = held
        out = {}
        for k, text in meas.items():
            word = text.split()[0]
            out[k] = {"max": hi, "min": lo, "find": held}.get(word)     # trig (delay, slew): no move
        return out
    job = {"conditions": {"pushout": 0.1, "rail_fraction": 0.1, "window": 2 * NS, "clk2q_d_slew": 0.01 * NS,
                          "bisection_tolerance": 1 * PS}, "tmax": 1 * PS}
    b = _bench(monkeypatch, job, run)
    sc = {"timing_type": "hold_rising", "c_rf": "rise", "constrained": "D", "related": "CLK", "output": "Q",
          "outcome": outcome, "moves": False, "static": {}, "related_is_clock": True, "hold_like": True,
          "c_pre": False, "c_initial": 0}
    out = constraint.item(b, {"scenario": sc, "clk_slew": 0.1 * NS, "d_slew": 0.1 * NS}, {})
    assert out["value"] is not None, out["finding"]
    assert x0 - 1e-18 <= out["value"] <= x0 + 1 * PS
