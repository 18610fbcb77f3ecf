"""OpenSTA and Yosys on asynchronous flops: hand-written synthetic Liberty (tests/cases/sta/,
ns and pF), synth_dfrtp.lib (clear only) and synth_dfbbp.lib (clear and preset).

Expected values are bilinear (2-D tables) or linear (1-D pulse width tables) interpolations of
the tables below, which repeat by hand the made-up numbers of those files; a few are also
spelled out as literals.  Each fault case is one file of tests/cases/sta/ (see its README.md).
"""
from pathlib import Path

import pytest

from cellar_watch.signoff.sta import (StaError, sta_async_checks, sta_async_delay, sta_clk_to_q,
                                      sta_min_pulse_width, sta_non_seq, sta_recovery_removal)
from cellar_watch.signoff.synth import YosysError, yosys_map_async

CASES = Path(__file__).parent / "cases" / "sta"
DFRTP_LIB = CASES / "synth_dfrtp.lib"
DFBBP_LIB = CASES / "synth_dfbbp.lib"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
NS, PF = 1e-9, 1e-12
TOL = 2e-15  # s: OpenSTA prints 6 decimals of ns (1e-15 s)

SLEW = (0.1, 0.5, 1.0)            # ns: input_net_transition, related_pin_transition, width index
CAP = (0.001, 0.01, 0.1)          # pF: total_output_net_capacitance
PSLEW = (0.05, 0.5, 1.0)          # ns: constrained_pin_transition

# delay arcs: (cell, related pin, pin) -> {table kind: table}
ARCS = {
    (DFRTP, "RESET_B", "Q"): {
        "cell_fall": ((0.22, 0.32, 0.92), (0.32, 0.47, 1.07), (0.47, 0.62, 1.32)),
        "fall_transition": ((0.04, 0.07, 0.52), (0.07, 0.12, 0.62), (0.12, 0.20, 0.72))},
    (DFBBP, "RESET_B", "Q"): {
        "cell_fall": ((0.24, 0.34, 0.94), (0.34, 0.49, 1.09), (0.49, 0.64, 1.34)),
        "fall_transition": ((0.05, 0.08, 0.53), (0.08, 0.13, 0.63), (0.13, 0.21, 0.73))},
    (DFBBP, "SET_B", "Q"): {
        "cell_rise": ((0.27, 0.37, 0.97), (0.37, 0.52, 1.12), (0.52, 0.67, 1.37)),
        "rise_transition": ((0.06, 0.09, 0.56), (0.09, 0.15, 0.66), (0.15, 0.24, 0.76))},
    (DFBBP, "RESET_B", "Q_N"): {
        "cell_rise": ((0.29, 0.39, 0.99), (0.39, 0.54, 1.14), (0.54, 0.69, 1.39)),
        "rise_transition": ((0.07, 0.10, 0.57), (0.10, 0.16, 0.67), (0.16, 0.25, 0.77))},
    (DFBBP, "SET_B", "Q_N"): {
        "cell_fall": ((0.26, 0.36, 0.96), (0.36, 0.51, 1.11), (0.51, 0.66, 1.36)),
        "fall_transition": ((0.055, 0.085, 0.535), (0.085, 0.135, 0.635), (0.135, 0.215, 0.735))},
}
# CLK->Q fall_transition of both cells: 0.90 ns and more, far above every clear/preset transition
CLK_Q_FALL_TRANSITION_MIN = 0.90
DFRTP_CLK_Q = {
    "cell_rise": ((0.31, 0.41, 1.01), (0.41, 0.51, 1.21), (0.51, 0.71, 1.51)),
    "cell_fall": ((0.36, 0.46, 1.11), (0.46, 0.61, 1.31), (0.61, 0.81, 1.71)),
    "rise_transition": ((0.06, 0.11, 0.81), (0.11, 0.21, 0.91), (0.21, 0.31, 1.01)),
    "fall_transition": ((0.90, 0.92, 0.94), (0.91, 0.93, 0.95), (0.92, 0.94, 0.96)),
}
# synth_dfrtp_slow_clear.lib: the clear arc's fall_transition, 1.5 ns more than synth_dfrtp.lib's
SLOW_CLEAR_FALL_TRANSITION = tuple(tuple(v + 1.5 for v in row)
                                   for row in ARCS[(DFRTP, "RESET_B", "Q")]["fall_transition"])

# recovery_rising / removal_rising (related CLK, rise_constraint)
RECOVERY = {
    (DFRTP, "RESET_B"): ((0.16, 0.26, 0.46), (0.12, 0.22, 0.42), (0.06, 0.16, 0.36)),
    (DFBBP, "RESET_B"): ((0.17, 0.27, 0.47), (0.13, 0.23, 0.43), (0.07, 0.17, 0.37)),
    (DFBBP, "SET_B"): ((0.18, 0.28, 0.48), (0.14, 0.24, 0.44), (0.08, 0.18, 0.38)),
}
REMOVAL = {
    (DFRTP, "RESET_B"): ((0.14, 0.04, -0.16), (0.24, 0.14, -0.06), (0.34, 0.24, 0.04)),
    (DFBBP, "RESET_B"): ((0.15, 0.05, -0.15), (0.25, 0.15, -0.05), (0.35, 0.25, 0.05)),
    (DFBBP, "SET_B"): ((0.16, 0.06, -0.14), (0.26, 0.16, -0.04), (0.36, 0.26, 0.06)),
}
# min_pulse_width: (cell, pin) -> (rise_constraint = high, fall_constraint = low); None: no table
WIDTH = {
    (DFRTP, "CLK"): ((0.21, 0.31, 0.51), (0.23, 0.33, 0.53)),
    (DFRTP, "RESET_B"): (None, (0.32, 0.42, 0.62)),
    (DFBBP, "CLK"): ((0.22, 0.32, 0.52), (0.24, 0.34, 0.54)),
    (DFBBP, "RESET_B"): (None, (0.33, 0.43, 0.63)),
    (DFBBP, "SET_B"): (None, (0.34, 0.44, 0.64)),
}
# non_seq_*_rising of dfbbp (rise_constraint only): (pin, related pin) -> table
NON_SEQ_SETUP = {
    ("RESET_B", "SET_B"): ((0.11, 0.21, 0.41), (0.09, 0.19, 0.39), (0.05, 0.15, 0.35)),
    ("SET_B", "RESET_B"): ((0.12, 0.22, 0.42), (0.10, 0.20, 0.40), (0.06, 0.16, 0.36)),
}
NON_SEQ_HOLD = {
    ("RESET_B", "SET_B"): ((0.13, 0.08, 0.03), (0.18, 0.13, 0.08), (0.23, 0.18, 0.13)),
    ("SET_B", "RESET_B"): ((0.14, 0.09, 0.04), (0.19, 0.14, 0.09), (0.24, 0.19, 0.14)),
}


def _segment(axis, x):
    i = max(k for k in range(len(axis) - 1) if axis[k] <= x)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def linear(x_axis, values, x):
    """1-D table value at x inside the grid."""
    i, t = _segment(x_axis, x)
    return (1 - t) * values[i] + t * values[i + 1]


def bilinear(x_axis, y_axis, table, x, y):
    """Table value at (x, y), both inside the grid (as OpenSTA interpolates)."""
    i, tx = _segment(x_axis, x)
    j, ty = _segment(y_axis, y)
    return ((1 - tx) * (1 - ty) * table[i][j] + tx * (1 - ty) * table[i + 1][j]
            + (1 - tx) * ty * table[i][j + 1] + tx * ty * table[i + 1][j + 1])


# --------------------------------------------------------------------------- clear/preset delay

@pytest.mark.parametrize("slew_ns, load_pf", [(0.5, 0.01), (0.3, 0.05), (0.75, 0.004)],
                         ids=["on_grid", "off_grid", "off_grid_2"])
@pytest.mark.parametrize("arc", list(ARCS), ids=lambda a: f"{a[0].split('__')[1]}_{a[1]}_{a[2]}")
def test_async_delay_interpolates(tmp_path, arc, slew_ns, load_pf):
    cell, related, pin = arc
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_async_delay(lib, cell, related, pin, slew_ns * NS, load_pf * PF, tmp_path)
    tables = ARCS[arc]
    out_rf = "fall" if "cell_fall" in tables else "rise"
    other = "rise" if out_rf == "fall" else "fall"
    # a clear arc moves its pin the way the (active-low) related pin moves, a preset arc the
    # other way; the related pin's FALLING edge (assertion) is the one timed
    assert got["timed"] == {(r, o): (r, o) == ("fall", out_rf) for r in ("rise", "fall") for o in ("rise", "fall")}
    for kind, table in tables.items():
        assert got[kind] == pytest.approx(bilinear(SLEW, CAP, table, slew_ns, load_pf) * NS, abs=TOL), kind
    assert got[f"cell_{other}"] is None and got[f"{other}_transition"] is None
    assert got["paths"][("fall", out_rf)] == {"delay": got[f"cell_{out_rf}"],
                                              "transition": got[f"{out_rf}_transition"]}


def test_async_delay_hand_values(tmp_path):
    got = sta_async_delay(DFRTP_LIB, DFRTP, "RESET_B", "Q", 0.3 * NS, 0.05 * PF, tmp_path)
    # slew halfway 0.1..0.5 -> (0.27, 0.395, 0.995); load 4/9 of 0.01..0.1: 0.395 + 4/9 * 0.6 ns
    assert got["cell_fall"] == pytest.approx((0.395 + 4 / 9 * 0.6) * NS, abs=TOL)
    # (0.095, 0.57): 0.095 + 4/9 * 0.475 = 0.306111 ns -- the clear arc's own transition, not
    # Q's worst slew (CLK->Q's fall_transition is 0.90 ns and more)
    assert got["fall_transition"] == pytest.approx((0.095 + 4 / 9 * 0.475) * NS, abs=TOL)
    assert got["fall_transition"] < CLK_Q_FALL_TRANSITION_MIN * NS


def test_async_delay_wrong_sense_is_not_timed_from_fall(tmp_path):
    # fault: the clear arc says negative_unate; OpenSTA then times RESET_B RISE -> Q fall and
    # no path from RESET_B fall: reported as such, not as an OpenSTA failure
    got = sta_async_delay(CASES / "synth_dfrtp_clear_negative.lib", DFRTP, "RESET_B", "Q", 0.3 * NS,
                          0.05 * PF, tmp_path)
    assert got["timed"][("fall", "fall")] is False
    assert got["timed"][("rise", "fall")] is True
    assert got["paths"][("fall", "fall")] is None
    assert got["paths"][("rise", "fall")]["delay"] == pytest.approx((0.395 + 4 / 9 * 0.6) * NS, abs=TOL)
    assert got["cell_rise"] is None


def test_async_delay_unknown_pin_is_an_error(tmp_path):
    with pytest.raises(StaError, match="OpenSTA warned or failed") as err:
        sta_async_delay(DFRTP_LIB, DFRTP, "SET_B", "Q", 0.3 * NS, 0.05 * PF, tmp_path)
    assert any("SET_B" in line for line in err.value.lines)


@pytest.mark.parametrize("lib", ["synth_dfrtp.lib", "synth_dfrtp_slow_clear.lib"], ids=["fast_clear", "slow_clear"])
def test_clk_to_q_of_async_flop_is_the_clock_arc(tmp_path, lib):
    # Q's worst fall slew is the clear arc's in slow_clear (RESET_B open, slew 0: 1.54 ns and
    # more); sta_clk_to_q must give CLK->Q's own transition all the same
    got = sta_clk_to_q(CASES / lib, DFRTP, 0.3 * NS, 0.05 * PF, tmp_path, clk_pin="CLK", q_pin="Q")
    for key, table in DFRTP_CLK_Q.items():
        assert got[key] == pytest.approx(bilinear(SLEW, CAP, table, 0.3, 0.05) * NS, abs=TOL), key


def test_async_delay_slow_clear_transition(tmp_path):
    # and the other way round: the clear arc's transition, above CLK->Q's
    got = sta_async_delay(CASES / "synth_dfrtp_slow_clear.lib", DFRTP, "RESET_B", "Q", 0.3 * NS, 0.05 * PF,
                          tmp_path)
    assert got["fall_transition"] == pytest.approx(
        bilinear(SLEW, CAP, SLOW_CLEAR_FALL_TRANSITION, 0.3, 0.05) * NS, abs=TOL)


# --------------------------------------------------------------------------- recovery / removal

@pytest.mark.parametrize("clk_ns, pin_ns", [(0.3, 0.2), (0.75, 0.8)], ids=["p1", "p2"])
@pytest.mark.parametrize("cell, pin", list(RECOVERY), ids=lambda v: v if isinstance(v, str) else None)
def test_recovery_removal_interpolate(tmp_path, cell, pin, clk_ns, pin_ns):
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_recovery_removal(lib, cell, pin, clk_ns * NS, pin_ns * NS, tmp_path, clk_pin="CLK")
    assert set(got) == {"recovery_rising", "removal_rising"}
    assert got["recovery_rising"] == pytest.approx(
        bilinear(SLEW, PSLEW, RECOVERY[(cell, pin)], clk_ns, pin_ns) * NS, abs=TOL)
    assert got["removal_rising"] == pytest.approx(
        bilinear(SLEW, PSLEW, REMOVAL[(cell, pin)], clk_ns, pin_ns) * NS, abs=TOL)


def test_recovery_removal_hand_values(tmp_path):
    got = sta_recovery_removal(DFRTP_LIB, DFRTP, "RESET_B", 0.3 * NS, 0.2 * NS, tmp_path, clk_pin="CLK")
    # CLK halfway 0.1..0.5, RESET_B 1/3 along 0.05..0.5: 0.14 + 0.1/3 and 0.19 - 0.1/3 ns
    assert got["recovery_rising"] == pytest.approx((0.14 + 0.1 / 3) * NS, abs=TOL)
    assert got["removal_rising"] == pytest.approx((0.19 - 0.1 / 3) * NS, abs=TOL)


def test_recovery_removal_on_falling_pin_edge_is_none(tmp_path):
    # the tables are rise_constraint only: RESET_B falling (assertion) has no such check
    got = sta_recovery_removal(DFRTP_LIB, DFRTP, "RESET_B", 0.3 * NS, 0.2 * NS, tmp_path, clk_pin="CLK",
                               pin_edge="fall")
    assert got == {"recovery_rising": None, "removal_rising": None}


def test_recovery_against_falling_clock_is_none(tmp_path):
    got = sta_recovery_removal(CASES / "synth_dfrtp_recovery_falling.lib", DFRTP, "RESET_B", 0.3 * NS,
                               0.2 * NS, tmp_path, clk_pin="CLK")
    assert got["recovery_rising"] is None
    assert got["removal_rising"] == pytest.approx((0.19 - 0.1 / 3) * NS, abs=TOL)


# --------------------------------------------------------------------------- min pulse width

@pytest.mark.parametrize("slew_ns", [0.2, 0.75])
@pytest.mark.parametrize("cell, pin", list(WIDTH), ids=lambda v: v if isinstance(v, str) else None)
def test_min_pulse_width_interpolates(tmp_path, cell, pin, slew_ns):
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_min_pulse_width(lib, cell, pin, slew_ns * NS, tmp_path)
    high, low = WIDTH[(cell, pin)]
    for key, table in (("rise_constraint", high), ("fall_constraint", low)):
        if table is None:
            assert got[key] is None, key
        else:
            assert got[key] == pytest.approx(linear(SLEW, table, slew_ns) * NS, abs=TOL), key


def test_min_pulse_width_hand_values(tmp_path):
    got = sta_min_pulse_width(DFRTP_LIB, DFRTP, "RESET_B", 0.2 * NS, tmp_path)
    # 1/4 along 0.1..0.5: 0.32 + 0.025 ns low pulse; no high pulse table
    assert got == {"rise_constraint": None, "fall_constraint": pytest.approx(0.345 * NS, abs=TOL)}


def test_min_pulse_width_missing_table_is_none(tmp_path):
    got = sta_min_pulse_width(CASES / "synth_dfrtp_no_width.lib", DFRTP, "RESET_B", 0.2 * NS, tmp_path)
    assert got == {"rise_constraint": None, "fall_constraint": None}


# --------------------------------------------------------------------------- non_seq

@pytest.mark.parametrize("rel_ns, pin_ns", [(0.3, 0.2), (0.75, 0.8)], ids=["p1", "p2"])
@pytest.mark.parametrize("pin, related", list(NON_SEQ_SETUP), ids=lambda v: v if isinstance(v, str) else None)
def test_non_seq_interpolates(tmp_path, pin, related, rel_ns, pin_ns):
    got = sta_non_seq(DFBBP_LIB, DFBBP, pin, related, rel_ns * NS, pin_ns * NS, tmp_path)
    setup = bilinear(SLEW, PSLEW, NON_SEQ_SETUP[(pin, related)], rel_ns, pin_ns) * NS
    hold = bilinear(SLEW, PSLEW, NON_SEQ_HOLD[(pin, related)], rel_ns, pin_ns) * NS
    assert got[("non_seq_setup_rising", "rise_constraint")] == pytest.approx(setup, abs=TOL)
    assert got[("non_seq_hold_rising", "rise_constraint")] == pytest.approx(hold, abs=TOL)
    # rise_constraint tables only
    assert got[("non_seq_setup_rising", "fall_constraint")] is None
    assert got[("non_seq_hold_rising", "fall_constraint")] is None


def test_non_seq_hand_values(tmp_path):
    got = sta_non_seq(DFBBP_LIB, DFBBP, "RESET_B", "SET_B", 0.3 * NS, 0.2 * NS, tmp_path)
    # SET_B halfway: (0.10, 0.20, 0.40) and (0.155, 0.105, 0.055); RESET_B 1/3 along 0.05..0.5
    assert got[("non_seq_setup_rising", "rise_constraint")] == pytest.approx((0.10 + 0.1 / 3) * NS, abs=TOL)
    assert got[("non_seq_hold_rising", "rise_constraint")] == pytest.approx((0.155 - 0.05 / 3) * NS, abs=TOL)


def test_non_seq_against_falling_edge_is_none(tmp_path):
    got = sta_non_seq(CASES / "synth_dfbbp_non_seq_falling.lib", DFBBP, "RESET_B", "SET_B", 0.3 * NS,
                      0.2 * NS, tmp_path)
    assert got[("non_seq_setup_rising", "rise_constraint")] is None
    assert got[("non_seq_hold_rising", "rise_constraint")] == pytest.approx((0.155 - 0.05 / 3) * NS, abs=TOL)


# --------------------------------------------------------------------------- G1 helper

@pytest.mark.parametrize("cell", [DFRTP, DFBBP], ids=["dfrtp", "dfbbp"])
def test_async_checks_report_delay_recovery_removal_width(tmp_path, cell):
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_async_checks([lib], cell, tmp_path, clk_pin="CLK", d_pin="D", async_pin="RESET_B", q_pin="Q",
                           clk_slew_s=0.3 * NS, in_slew_s=0.2 * NS, out_load_f=0.05 * PF)
    delay = bilinear(SLEW, CAP, ARCS[(cell, "RESET_B", "Q")]["cell_fall"], 0.2, 0.05) * NS
    assert got["async_delay"] == {("rise", "rise"): None, ("rise", "fall"): None,
                                  ("fall", "rise"): None, ("fall", "fall"): pytest.approx(delay, abs=TOL)}
    rec, rem = got["recovery"], got["removal"]
    assert rec["check"] == "recovery" and rec["data_edge"] == "rise" and rec["endpoint"] == "ff/RESET_B"
    assert rec["library_time"] == pytest.approx(bilinear(SLEW, PSLEW, RECOVERY[(cell, "RESET_B")], 0.3, 0.2) * NS,
                                                abs=TOL)
    assert rem["check"] == "removal" and rem["data_edge"] == "rise"
    assert rem["library_time"] == pytest.approx(bilinear(SLEW, PSLEW, REMOVAL[(cell, "RESET_B")], 0.3, 0.2) * NS,
                                                abs=TOL)
    high, low = WIDTH[(cell, "CLK")]
    assert got["min_pulse_width"]["CLK"] == {"rise_constraint": pytest.approx(linear(SLEW, high, 0.3) * NS, abs=TOL),
                                             "fall_constraint": pytest.approx(linear(SLEW, low, 0.3) * NS, abs=TOL)}
    # OpenSTA checks pulse widths only where a clock arrives: none on the reset pin in a design
    assert got["min_pulse_width"]["RESET_B"] == {"rise_constraint": None, "fall_constraint": None}


def test_async_checks_faults(tmp_path):
    kw = dict(clk_pin="CLK", d_pin="D", async_pin="RESET_B", q_pin="Q")
    neg = sta_async_checks([CASES / "synth_dfrtp_clear_negative.lib"], DFRTP, tmp_path / "neg", **kw)
    assert neg["async_delay"][("fall", "fall")] is None
    # defaults: 0.1 ns, 0.001 pF, the table's corner
    assert neg["async_delay"][("rise", "fall")] == pytest.approx(0.22 * NS, abs=TOL)
    rec = sta_async_checks([CASES / "synth_dfrtp_recovery_falling.lib"], DFRTP, tmp_path / "rec", **kw)
    assert rec["recovery"] is None
    # CLK 0.1 ns on the grid, RESET_B 0.1 ns 1/9 along 0.05..0.5: 0.14 - 0.1/9 ns
    assert rec["removal"]["library_time"] == pytest.approx((0.14 - 0.1 / 9) * NS, abs=TOL)


# --------------------------------------------------------------------------- G2 Yosys

def test_yosys_maps_async_reset_register(tmp_path):
    res = yosys_map_async(DFRTP_LIB, tmp_path, "reset", expect_cell=DFRTP, width=4)
    assert res["count"] == 4
    assert res["cells"] == {DFRTP: 4} and res["logic"] == {}
    assert "negedge rst_n" in (tmp_path / "reg.v").read_text()
    assert (tmp_path / "yosys_map_async.ys").is_file() and res["netlist"].is_file()


@pytest.mark.parametrize("width", [4, 8])
def test_yosys_maps_set_reset_register(tmp_path, width):
    res = yosys_map_async(DFBBP_LIB, tmp_path, "set_reset", expect_cell=DFBBP, width=width)
    assert res["count"] == width
    # the reset-first priority gate on SET_B stays generic (a Liberty of flops has no gate), the
    # same few cells for any width
    assert res["logic"] == {"$_MUX_": 1, "$_NOT_": 2}
    assert any("Complex async reset" in w for w in res["warnings"])


@pytest.mark.parametrize("lib, kind", [("synth_dfrtp.lib", "set_reset"), ("synth_dfxtp.lib", "reset")],
                         ids=["no_set_reset_flop", "no_async_flop"])
def test_yosys_async_without_such_flop_fails(tmp_path, lib, kind):
    with pytest.raises(YosysError, match="Yosys exited with 1") as err:
        yosys_map_async(CASES / lib, tmp_path, kind, expect_cell=DFRTP)
    assert any("cannot be legalized" in line for line in err.value.lines)


# --------------------------------------------------------------------------- the kit's Liberty

def test_kit_liberty_smoke(tmp_path, kit):
    # smoke only: OpenSTA reads the shipped Liberty and times the clear arc from RESET_B falling
    got = sta_async_delay(kit.liberty("tt_025C_1v80"), DFRTP, "RESET_B", "Q", 0.1 * NS, 0.01 * PF, tmp_path)
    assert got["timed"][("fall", "fall")] and got["cell_fall"] > 0 and got["fall_transition"] > 0
