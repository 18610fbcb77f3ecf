"""OpenSTA and Yosys on hand-written synthetic Liberty (tests/cases/sta/, ns and pF).

Expected values are bilinear interpolations of the tables below, which repeat by hand the
made-up numbers of synth_dfxtp.lib; a few are also spelled out as literals.
"""
from pathlib import Path

import pytest

from cellar_watch.signoff.sta import StaError, sta_clk_to_q, sta_constraints, sta_flop_pair, sta_read
from cellar_watch.signoff.synth import YosysError, yosys_map

CASES = Path(__file__).parent / "cases" / "sta"
LIB = CASES / "synth_dfxtp.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
TOL = 1e-12  # s

SLEW = (0.1, 0.5, 1.0)            # ns: input_net_transition / related_pin_transition
CAP = (0.001, 0.01, 0.1)          # pF: total_output_net_capacitance
DSLEW = (0.05, 0.5, 1.0)          # ns: constrained_pin_transition
CLK_Q = {
    "cell_rise": ((0.30, 0.40, 1.00), (0.40, 0.50, 1.20), (0.50, 0.70, 1.50)),
    "cell_fall": ((0.35, 0.45, 1.10), (0.45, 0.60, 1.30), (0.60, 0.80, 1.70)),
    "rise_transition": ((0.05, 0.10, 0.80), (0.10, 0.20, 0.90), (0.20, 0.30, 1.00)),
    "fall_transition": ((0.05, 0.08, 0.60), (0.08, 0.15, 0.70), (0.15, 0.25, 0.80)),
}
CHECKS = {
    ("setup_rising", "rise_constraint"): ((0.10, 0.20, 0.30), (0.15, 0.25, 0.40), (0.20, 0.30, 0.50)),
    ("setup_rising", "fall_constraint"): ((0.20, 0.30, 0.40), (0.25, 0.40, 0.50), (0.30, 0.50, 0.70)),
    ("hold_rising", "rise_constraint"): ((-0.05, -0.10, -0.20), (0.00, -0.05, -0.10), (0.05, 0.00, -0.05)),
    ("hold_rising", "fall_constraint"): ((-0.10, -0.20, -0.30), (-0.05, -0.10, -0.20), (0.00, -0.05, -0.10)),
}


def bilinear(x_axis, y_axis, table, x, y):
    """Table value at (x, y), both inside the grid (as OpenSTA interpolates)."""
    i = max(k for k in range(len(x_axis) - 1) if x_axis[k] <= x)
    j = max(k for k in range(len(y_axis) - 1) if y_axis[k] <= y)
    tx = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    ty = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return ((1 - tx) * (1 - ty) * table[i][j] + tx * (1 - ty) * table[i + 1][j]
            + (1 - tx) * ty * table[i][j + 1] + tx * ty * table[i + 1][j + 1])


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


def test_flop_pair_setup_and_hold(tmp_path):
    # clk slew 0.1 ns and ff2/D's 0.001 pF are on the grid; Q slews (0.05 ns) too.
    res = sta_flop_pair([LIB], CELL, tmp_path, period_s=10e-9, clk_slew_s=0.1e-9)
    setup, hold = res["setup"], res["hold"]
    # worst setup: Q falls at 0.35 ns; setup fall 0.20 ns -> required 9.80, slack 9.45
    assert setup["check"] == "setup" and setup["data_edge"] == "fall"
    assert setup["arrival"] == pytest.approx(0.35e-9, abs=TOL)
    assert setup["library_time"] == pytest.approx(0.20e-9, abs=TOL)
    assert setup["required"] == pytest.approx(9.80e-9, abs=TOL)
    assert setup["slack"] == pytest.approx(9.45e-9, abs=TOL)
    # worst hold: Q rises at 0.30 ns; hold rise -0.05 ns -> slack 0.35
    assert hold["check"] == "hold" and hold["data_edge"] == "rise"
    assert hold["arrival"] == pytest.approx(0.30e-9, abs=TOL)
    assert hold["library_time"] == pytest.approx(-0.05e-9, abs=TOL)
    assert hold["required"] == pytest.approx(-0.05e-9, abs=TOL)
    assert hold["slack"] == pytest.approx(0.35e-9, abs=TOL)


@pytest.mark.parametrize("slew_ns, load_pf", [(0.5, 0.01), (0.3, 0.05)], ids=["on_grid", "off_grid"])
def test_clk_to_q_interpolates(tmp_path, slew_ns, load_pf):
    got = sta_clk_to_q(LIB, CELL, slew_ns * 1e-9, load_pf * 1e-12, tmp_path)
    for key, table in CLK_Q.items():
        want = bilinear(SLEW, CAP, table, slew_ns, load_pf) * 1e-9
        assert got[key] == pytest.approx(want, abs=TOL), key


def test_clk_to_q_hand_values(tmp_path):
    got = sta_clk_to_q(LIB, CELL, 0.3e-9, 0.05e-12, tmp_path)
    # t = 1/2 along slew, u = 4/9 along load: 0.525 + 4/9 * 0.675 = 0.825 ns
    assert got["cell_fall"] == pytest.approx(0.825e-9, abs=TOL)
    # 0.45 + 4/9 * 0.65 = 0.738889 ns
    assert got["cell_rise"] == pytest.approx((0.45 + 4 / 9 * 0.65) * 1e-9, abs=TOL)


def test_clk_to_q_falling_edge_is_half_a_period_late(tmp_path):
    good = sta_clk_to_q(LIB, CELL, 0.3e-9, 0.05e-12, tmp_path / "good", period_s=100e-9)
    bad = sta_clk_to_q(CASES / "synth_dfxtp_falling_edge.lib", CELL, 0.3e-9, 0.05e-12,
                       tmp_path / "bad", period_s=100e-9)
    for key in ("cell_rise", "cell_fall"):
        assert bad[key] - good[key] == pytest.approx(50e-9, abs=TOL)
    for key in ("rise_transition", "fall_transition"):
        assert bad[key] == pytest.approx(good[key], abs=TOL)


def test_clk_to_q_missing_edge_is_none(tmp_path):
    got = sta_clk_to_q(CASES / "synth_dfxtp_no_fall.lib", CELL, 0.5e-9, 0.01e-12, tmp_path)
    assert got["cell_fall"] is None and got["fall_transition"] is None
    assert got["cell_rise"] == pytest.approx(0.50e-9, abs=TOL)


def test_constraints_interpolate(tmp_path):
    got = sta_constraints(LIB, CELL, 0.3e-9, 0.2e-9, tmp_path)
    assert set(got) == set(CHECKS)
    for key, table in CHECKS.items():
        want = bilinear(SLEW, DSLEW, table, 0.3, 0.2) * 1e-9
        assert got[key] == pytest.approx(want, abs=TOL), key
    # by hand: 0.125 + 1/3 * 0.1 ns and -0.075 - 1/3 * 0.075 ns
    assert got[("setup_rising", "rise_constraint")] == pytest.approx((0.125 + 0.1 / 3) * 1e-9, abs=TOL)
    assert got[("hold_rising", "fall_constraint")] == pytest.approx(-0.10e-9, abs=TOL)


def test_constraints_against_falling_edge_are_none(tmp_path):
    got = sta_constraints(CASES / "synth_dfxtp_setup_falling.lib", CELL, 0.3e-9, 0.2e-9, tmp_path)
    assert got[("setup_rising", "rise_constraint")] is None
    assert got[("setup_rising", "fall_constraint")] is None
    assert got[("hold_rising", "fall_constraint")] == pytest.approx(-0.10e-9, abs=TOL)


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


@pytest.mark.parametrize("d_pin, case, setup_add", [("D", {"SCE": 0, "SCD": 0}, 0.0),
                                                     ("SCD", {"SCE": 1, "D": 0}, 0.30)])
def test_scan_flop_pair_with_sce_constant(tmp_path, d_pin, case, setup_add):
    """The scan flop's checks with SCE held by set_case_analysis: the functional path is checked
    at D with D's tables, the scan path at SCD with SCD's (0.30 ns more setup in the synthetic file)."""
    res = sta_flop_pair([SCAN_LIB], SCAN, tmp_path, period_s=10e-9, clk_slew_s=0.1e-9, d_pin=d_pin, case=case)
    setup, hold = res["setup"], res["hold"]
    assert setup["library_time"] == pytest.approx((0.20 + setup_add) * 1e-9, abs=TOL)
    assert setup["required"] == pytest.approx((10.0 - 0.20 - setup_add) * 1e-9, abs=TOL)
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
