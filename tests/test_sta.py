"""OpenSTA and Yosys on synthetic Liberty (tests/cases/sta/, ns and pF).

The tables below are those written in synth_dfxtp.lib (and synth_sdfxtp.lib's SCD pin).  Each
expected value is this file's own ``bilinear`` interpolation of them at the point the test gives
OpenSTA (index_1 is the template's variable_1: input_net_transition or related_pin_transition;
index_2 its variable_2: total_output_net_capacitance or constrained_pin_transition).  The points
are off the grid on both axes, in the first and in the last interval of each axis, and
test_tables_and_points_tell_intervals_and_axes_apart checks that there a wrong interval or
swapped axes would give another value.
"""
from pathlib import Path

import pytest
from lookup import (APART, _in_cell, _in_segment, _interval, assert_bilinear_reference,  # noqa: F401
                    assert_tables_tell_apart, bilinear, linear)

from cellar_watch.signoff.sta import StaError, sta_clk_to_q, sta_constraints, sta_flop_pair, sta_read
from cellar_watch.signoff.synth import YosysError, yosys_map

CASES = Path(__file__).parent / "cases" / "sta"
LIB = CASES / "synth_dfxtp.lib"
SWAPPED_LIB = Path(__file__).parent / "cases" / "interp" / "synth_dfxtp_variables_swapped.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
NS, PF = 1e-9, 1e-12
TOL = 2e-15  # s: OpenSTA prints 6 decimals of ns (1e-15 s)
TOL_LATE = 1e-14  # s: near 50 ns, OpenSTA's single-precision times step by 3.8e-15 s

SLEW = (0.1, 0.5, 1.0)            # ns: input_net_transition / related_pin_transition
CAP = (0.001, 0.01, 0.1)          # pF: total_output_net_capacitance
DSLEW = (0.05, 0.5, 1.0)          # ns: constrained_pin_transition
D_CAP = 0.055                     # pF: D's (and SCD's) capacitance, ff1's CLK->Q load in a flop pair
CLK_Q = {
    "cell_rise": ((0.30, 0.411, 1.011), (0.413, 0.587, 1.217), (0.505, 0.783, 1.544)),
    "cell_fall": ((0.35, 0.461, 1.111), (0.463, 0.687, 1.317), (0.605, 0.883, 1.744)),
    "rise_transition": ((0.05, 0.111, 0.811), (0.113, 0.287, 0.917), (0.205, 0.383, 1.044)),
    "fall_transition": ((0.05, 0.091, 0.611), (0.093, 0.237, 0.717), (0.155, 0.333, 0.844)),
}
CHECKS = {
    ("setup_rising", "rise_constraint"): ((0.10, 0.211, 0.311), (0.163, 0.337, 0.417), (0.205, 0.383, 0.544)),
    ("setup_rising", "fall_constraint"): ((0.20, 0.311, 0.411), (0.263, 0.487, 0.517), (0.305, 0.583, 0.744)),
    ("hold_rising", "rise_constraint"): ((-0.05, -0.089, -0.189), (0.013, 0.037, -0.083), (0.055, 0.083, -0.006)),
    ("hold_rising", "fall_constraint"): ((-0.10, -0.189, -0.289), (-0.037, -0.013, -0.183), (0.005, 0.033, -0.056)),
}
# synth_sdfxtp.lib: D's tables are CHECKS; SCD's setup tables are 0.30 ns above them
SCD_SETUP = {
    "rise_constraint": ((0.40, 0.511, 0.611), (0.463, 0.637, 0.717), (0.505, 0.683, 0.844)),
    "fall_constraint": ((0.50, 0.611, 0.711), (0.563, 0.787, 0.817), (0.605, 0.883, 1.044)),
}

# (slew ns, load pF) and (related ns, constrained ns): first/last interval of each axis, all pairs
DELAY_POINTS = [(0.3, 0.004), (0.75, 0.055), (0.3, 0.055), (0.75, 0.004)]
CONSTRAINT_POINTS = [(0.2, 0.4), (0.9, 0.6), (0.2, 0.6), (0.9, 0.4)]
IDS = ["first_first", "last_last", "first_last", "last_first"]
LAST = DELAY_POINTS[1]            # the last interval of both delay axes





# --------------------------------------------------------------------------- the reference itself

@pytest.mark.parametrize("x_axis, y_axis, table", [(SLEW, CAP, t) for t in CLK_Q.values()]
                         + [(SLEW, DSLEW, t) for t in CHECKS.values()])
def test_bilinear_reference(x_axis, y_axis, table):
    assert_bilinear_reference(x_axis, y_axis, table)


@pytest.mark.parametrize("x_axis, y_axis, table, points",
                         [(SLEW, CAP, t, DELAY_POINTS) for t in CLK_Q.values()]
                         + [(SLEW, DSLEW, t, CONSTRAINT_POINTS) for t in CHECKS.values()]
                         + [(SLEW, DSLEW, t, CONSTRAINT_POINTS) for t in SCD_SETUP.values()])
def test_tables_and_points_tell_intervals_and_axes_apart(x_axis, y_axis, table, points):
    assert_tables_tell_apart(x_axis, y_axis, table, points, APART)


# --------------------------------------------------------------------------- OpenSTA

def test_sta_read_clean_keeps_script_and_log(tmp_path):
    sta_read([LIB], tmp_path)
    assert (tmp_path / "sta_read.tcl").is_file()
    assert "CW-OK" in (tmp_path / "sta_read.log").read_text()


def test_sta_read_warning_raises(tmp_path):
    with pytest.raises(StaError) as err:
        sta_read([LIB, CASES / "synth_dfxtp_bad_template.lib"], tmp_path)
    assert any(line.startswith("Warning 1253:") for line in err.value.lines)
    assert err.value.script == tmp_path / "sta_read.tcl"


def test_sta_segfault_raises(tmp_path):
    # a function naming an unknown pin: OpenSTA warns, then segfaults
    with pytest.raises(StaError, match="signal 11"):
        sta_read(CASES / "synth_dfxtp_bad_function.lib", tmp_path)


def _pair_expectation(clk_ns, setup_tables):
    """ff1 -> ff2 at clock slew clk_ns: per D edge, Q's arrival (CLK->Q at ff2/D's capacitance),
    its slew at ff2/D and the setup and hold times at (clk_ns, that slew)."""
    out = {}
    for rf in ("rise", "fall"):
        q_slew = bilinear(SLEW, CAP, CLK_Q[f"{rf}_transition"], clk_ns, D_CAP)
        out[rf] = {"arrival": bilinear(SLEW, CAP, CLK_Q[f"cell_{rf}"], clk_ns, D_CAP), "q_slew": q_slew,
                   "setup": bilinear(SLEW, DSLEW, setup_tables[f"{rf}_constraint"], clk_ns, q_slew),
                   "hold": bilinear(SLEW, DSLEW, CHECKS[("hold_rising", f"{rf}_constraint")], clk_ns, q_slew)}
    return out


D_SETUP = {k[1]: t for k, t in CHECKS.items() if k[0] == "setup_rising"}


def test_flop_pair_setup_and_hold(tmp_path):
    # clock slew 0.75 ns and ff2/D's 0.055 pF: CLK->Q in the last interval of both axes; Q's
    # slews at ff2/D fall in the last interval of constrained_pin_transition, off its grid
    clk, period = 0.75, 10.0
    want = _pair_expectation(clk, D_SETUP)
    for rf in ("rise", "fall"):
        assert DSLEW[-2] < want[rf]["q_slew"] < DSLEW[-1], rf
    # the worst setup is D falling, the worst hold D rising
    assert want["fall"]["arrival"] + want["fall"]["setup"] > want["rise"]["arrival"] + want["rise"]["setup"]
    assert want["rise"]["arrival"] - want["rise"]["hold"] < want["fall"]["arrival"] - want["fall"]["hold"]
    res = sta_flop_pair([LIB], CELL, tmp_path, period_s=period * NS, clk_slew_s=clk * NS)
    setup, hold = res["setup"], res["hold"]
    s, h = want["fall"], want["rise"]
    assert setup["check"] == "setup" and setup["data_edge"] == "fall"
    assert setup["arrival"] == pytest.approx(s["arrival"] * NS, abs=TOL)
    assert setup["library_time"] == pytest.approx(s["setup"] * NS, abs=TOL)
    assert setup["required"] == pytest.approx((period - s["setup"]) * NS, abs=TOL)
    assert setup["slack"] == pytest.approx((period - s["setup"] - s["arrival"]) * NS, abs=2 * TOL)
    assert hold["check"] == "hold" and hold["data_edge"] == "rise"
    assert hold["arrival"] == pytest.approx(h["arrival"] * NS, abs=TOL)
    assert hold["library_time"] == pytest.approx(h["hold"] * NS, abs=TOL)
    assert hold["required"] == pytest.approx(h["hold"] * NS, abs=TOL)
    assert hold["slack"] == pytest.approx((h["arrival"] - h["hold"]) * NS, abs=2 * TOL)


@pytest.mark.parametrize("slew_ns, load_pf", [(0.5, 0.01)] + DELAY_POINTS, ids=["on_grid"] + IDS)
def test_clk_to_q_interpolates(tmp_path, slew_ns, load_pf):
    got = sta_clk_to_q(LIB, CELL, slew_ns * NS, load_pf * PF, tmp_path)
    for key, table in CLK_Q.items():
        want = bilinear(SLEW, CAP, table, slew_ns, load_pf) * NS
        assert got[key] == pytest.approx(want, abs=TOL), key


@pytest.mark.parametrize("delay_pt, constraint_pt", [(DELAY_POINTS[0], CONSTRAINT_POINTS[0]),
                                                     (DELAY_POINTS[1], CONSTRAINT_POINTS[1])],
                         ids=["first_first", "last_last"])
def test_template_variables_name_the_axes(tmp_path, delay_pt, constraint_pt):
    """synth_dfxtp_variables_swapped.lib writes the same tables with each template's variables
    the other way round (variable_1 the load or the constrained pin's transition) and its
    values transposed: OpenSTA reads the axes by the variables' names, so the values are
    CLK_Q's and CHECKS' at the same points."""
    slew_ns, load_pf = delay_pt
    got = sta_clk_to_q(SWAPPED_LIB, CELL, slew_ns * NS, load_pf * PF, tmp_path / "q")
    for key, table in CLK_Q.items():
        assert got[key] == pytest.approx(bilinear(SLEW, CAP, table, slew_ns, load_pf) * NS, abs=TOL), key
    x, y = constraint_pt
    got = sta_constraints(SWAPPED_LIB, CELL, x * NS, y * NS, tmp_path / "c")
    for key, table in CHECKS.items():
        assert got[key] == pytest.approx(bilinear(SLEW, DSLEW, table, x, y) * NS, abs=TOL), key


def test_clk_to_q_falling_edge_is_half_a_period_late(tmp_path):
    good = sta_clk_to_q(LIB, CELL, LAST[0] * NS, LAST[1] * PF, tmp_path / "good", period_s=100e-9)
    bad = sta_clk_to_q(CASES / "synth_dfxtp_falling_edge.lib", CELL, LAST[0] * NS, LAST[1] * PF,
                       tmp_path / "bad", period_s=100e-9)
    for key in ("cell_rise", "cell_fall"):
        assert bad[key] - good[key] == pytest.approx(50e-9, abs=TOL_LATE)
    for key in ("rise_transition", "fall_transition"):
        assert bad[key] == pytest.approx(good[key], abs=TOL)


def test_clk_to_q_missing_edge_is_none(tmp_path):
    got = sta_clk_to_q(CASES / "synth_dfxtp_no_fall.lib", CELL, LAST[0] * NS, LAST[1] * PF, tmp_path)
    assert got["cell_fall"] is None and got["fall_transition"] is None
    assert got["cell_rise"] == pytest.approx(bilinear(SLEW, CAP, CLK_Q["cell_rise"], *LAST) * NS, abs=TOL)
    assert got["rise_transition"] == pytest.approx(bilinear(SLEW, CAP, CLK_Q["rise_transition"], *LAST) * NS,
                                                   abs=TOL)


@pytest.mark.parametrize("clk_ns, d_ns", CONSTRAINT_POINTS, ids=IDS)
def test_constraints_interpolate(tmp_path, clk_ns, d_ns):
    got = sta_constraints(LIB, CELL, clk_ns * NS, d_ns * NS, tmp_path)
    assert set(got) == set(CHECKS)
    for key, table in CHECKS.items():
        want = bilinear(SLEW, DSLEW, table, clk_ns, d_ns) * NS
        assert got[key] == pytest.approx(want, abs=TOL), key


def test_constraints_against_falling_edge_are_none(tmp_path):
    clk, d = CONSTRAINT_POINTS[1]
    got = sta_constraints(CASES / "synth_dfxtp_setup_falling.lib", CELL, clk * NS, d * NS, tmp_path)
    assert got[("setup_rising", "rise_constraint")] is None
    assert got[("setup_rising", "fall_constraint")] is None
    for key in (("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")):
        assert got[key] == pytest.approx(bilinear(SLEW, DSLEW, CHECKS[key], clk, d) * NS, abs=TOL), key


def test_yosys_maps_four_flops(tmp_path):
    res = yosys_map(LIB, tmp_path, width=4, expect_cell=CELL)
    assert res["count"] == 4
    assert res["cells"] == {CELL: 4}
    assert (tmp_path / "yosys_map.ys").is_file() and res["netlist"].is_file()


def test_yosys_without_flop_fails(tmp_path):
    with pytest.raises(YosysError):
        yosys_map(CASES / "synth_noflop.lib", tmp_path, width=4, expect_cell=CELL)


SCAN_LIB = CASES / "synth_sdfxtp.lib"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"


@pytest.mark.parametrize("d_pin, case, setup_tables", [("D", {"SCE": 0, "SCD": 0}, D_SETUP),
                                                        ("SCD", {"SCE": 1, "D": 0}, SCD_SETUP)], ids=["D", "SCD"])
def test_scan_flop_pair_with_sce_constant(tmp_path, d_pin, case, setup_tables):
    """The scan flop's checks with SCE held by set_case_analysis: the functional path is checked
    at D with D's tables, the scan path at SCD with SCD's (0.30 ns more setup in the synthetic
    file), each at the clock slew and the slew of ff1's Q at ff2's pin."""
    clk, period = 0.75, 10.0
    want = _pair_expectation(clk, setup_tables)
    worst = max(("rise", "fall"), key=lambda rf: want[rf]["arrival"] + want[rf]["setup"])
    res = sta_flop_pair([SCAN_LIB], SCAN, tmp_path, period_s=period * NS, clk_slew_s=clk * NS, d_pin=d_pin, case=case)
    setup, hold = res["setup"], res["hold"]
    assert setup["data_edge"] == worst
    assert setup["library_time"] == pytest.approx(want[worst]["setup"] * NS, abs=TOL)
    assert setup["required"] == pytest.approx((period - want[worst]["setup"]) * NS, abs=TOL)
    assert hold["check"] == "hold"
    text = (tmp_path / "sta_flop_pair.tcl").read_text()
    assert all(f"set_case_analysis {v} [get_ports c_{p.lower()}]" in text for p, v in case.items())


def test_scan_flop_pair_refuses_a_case_on_the_measured_pin(tmp_path):
    with pytest.raises(StaError, match="case analysis"):
        sta_flop_pair([SCAN_LIB], SCAN, tmp_path, d_pin="D", case={"D": 0})


def test_yosys_reads_and_opensta_links_a_scan_flop_netlist(tmp_path):
    """G2 for a cell dfflibmap does not target: Yosys reads 4 instances with check -assert, and
    OpenSTA links the netlist Yosys wrote; a cell the library lacks fails in Yosys."""
    from cellar_watch.signoff.sta import sta_link
    from cellar_watch.signoff.synth import yosys_instantiate
    pins = {"CLK": "input", "D": "input", "SCD": "input", "SCE": "input", "Q": "output"}
    y = yosys_instantiate(SCAN_LIB, tmp_path / "y", SCAN, pins, "CLK")
    assert y["count"] == 4
    assert sta_link([SCAN_LIB], y["netlist"], y["top"], SCAN, tmp_path / "s") == 4
    with pytest.raises(YosysError):
        yosys_instantiate(LIB, tmp_path / "y2", SCAN, pins, "CLK")
