"""OpenSTA and Yosys on asynchronous flops: synthetic Liberty (tests/cases/sta/, ns and pF),
synth_dfrtp.lib (clear only) and synth_dfbbp.lib (clear and preset).

The tables below are those written in those files.  Each expected value is this file's own
``bilinear`` (2-D tables: index_1 the template's variable_1, the input or related pin's
transition; index_2 its variable_2, the load or the constrained pin's transition) or ``linear``
(1-D pulse width tables) interpolation of them at the point the test gives OpenSTA.  The points
are off the grid on both axes, in the first and in the last interval of each axis, and
test_tables_and_points_tell_intervals_and_axes_apart checks that there a wrong interval or
swapped axes would give another value.  Each fault case is one file of tests/cases/sta/ (see its
README.md).
"""
from pathlib import Path

import pytest
from lookup import (APART, _in_cell, _in_segment, _interval, assert_bilinear_reference,  # noqa: F401
                    assert_tables_tell_apart, bilinear, linear)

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

# (slew ns, load pF) and (related ns, constrained ns): first/last interval of each axis, all pairs
DELAY_POINTS = [(0.3, 0.004), (0.75, 0.055), (0.3, 0.055), (0.75, 0.004)]
CONSTRAINT_POINTS = [(0.2, 0.4), (0.9, 0.6), (0.2, 0.6), (0.9, 0.4)]
WIDTH_SLEWS = [0.2, 0.75]         # ns: the first and the last interval of SLEW
IDS = ["first_first", "last_last", "first_last", "last_first"]
LAST = DELAY_POINTS[1]            # the last interval of both delay axes
C_LAST = CONSTRAINT_POINTS[1]     # ... and of both constraint axes

# delay arcs: (cell, related pin, pin) -> {table kind: table}
ARCS = {
    (DFRTP, "RESET_B", "Q"): {
        "cell_fall": ((0.22, 0.331, 0.931), (0.333, 0.557, 1.087), (0.475, 0.703, 1.364)),
        "fall_transition": ((0.04, 0.081, 0.531), (0.083, 0.207, 0.637), (0.125, 0.283, 0.764))},
    (DFBBP, "RESET_B", "Q"): {
        "cell_fall": ((0.24, 0.351, 0.951), (0.353, 0.577, 1.107), (0.495, 0.723, 1.384)),
        "fall_transition": ((0.05, 0.091, 0.541), (0.093, 0.217, 0.647), (0.135, 0.293, 0.774))},
    (DFBBP, "SET_B", "Q"): {
        "cell_rise": ((0.27, 0.381, 0.981), (0.383, 0.607, 1.137), (0.525, 0.753, 1.414)),
        "rise_transition": ((0.06, 0.101, 0.571), (0.103, 0.237, 0.677), (0.155, 0.323, 0.804))},
    (DFBBP, "RESET_B", "Q_N"): {
        "cell_rise": ((0.29, 0.401, 1.001), (0.403, 0.627, 1.157), (0.545, 0.773, 1.434)),
        "rise_transition": ((0.07, 0.111, 0.581), (0.113, 0.247, 0.687), (0.165, 0.333, 0.814))},
    (DFBBP, "SET_B", "Q_N"): {
        "cell_fall": ((0.26, 0.371, 0.971), (0.373, 0.597, 1.127), (0.515, 0.743, 1.404)),
        "fall_transition": ((0.055, 0.096, 0.546), (0.098, 0.222, 0.652), (0.14, 0.298, 0.779))},
}
# CLK->Q fall_transition of both cells: 0.90 ns and more, far above every clear/preset transition
CLK_Q_FALL_TRANSITION_MIN = 0.90
DFRTP_CLK_Q = {
    "cell_rise": ((0.31, 0.421, 1.021), (0.423, 0.597, 1.227), (0.515, 0.793, 1.554)),
    "cell_fall": ((0.36, 0.471, 1.121), (0.473, 0.697, 1.327), (0.615, 0.893, 1.754)),
    "rise_transition": ((0.06, 0.121, 0.821), (0.123, 0.297, 0.927), (0.215, 0.393, 1.054)),
    "fall_transition": ((0.90, 0.931, 0.951), (0.923, 1.017, 0.967), (0.925, 1.023, 1.004)),
}
# synth_dfrtp_slow_clear.lib: the clear arc's fall_transition, 1.5 ns more than synth_dfrtp.lib's
SLOW_CLEAR_FALL_TRANSITION = ((1.54, 1.581, 2.031), (1.583, 1.707, 2.137), (1.625, 1.783, 2.264))

# recovery_rising / removal_rising (related CLK, rise_constraint)
RECOVERY = {
    (DFRTP, "RESET_B"): ((0.16, 0.271, 0.471), (0.133, 0.307, 0.437), (0.065, 0.243, 0.404)),
    (DFBBP, "RESET_B"): ((0.17, 0.281, 0.481), (0.143, 0.317, 0.447), (0.075, 0.253, 0.414)),
    (DFBBP, "SET_B"): ((0.18, 0.291, 0.491), (0.153, 0.327, 0.457), (0.085, 0.263, 0.424)),
}
REMOVAL = {
    (DFRTP, "RESET_B"): ((0.14, 0.051, -0.149), (0.253, 0.227, -0.043), (0.345, 0.323, 0.084)),
    (DFBBP, "RESET_B"): ((0.15, 0.061, -0.139), (0.263, 0.237, -0.033), (0.355, 0.333, 0.094)),
    (DFBBP, "SET_B"): ((0.16, 0.071, -0.129), (0.273, 0.247, -0.023), (0.365, 0.343, 0.104)),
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
    ("RESET_B", "SET_B"): ((0.11, 0.221, 0.421), (0.103, 0.277, 0.407), (0.055, 0.233, 0.394)),
    ("SET_B", "RESET_B"): ((0.12, 0.231, 0.431), (0.113, 0.287, 0.417), (0.065, 0.243, 0.404)),
}
NON_SEQ_HOLD = {
    ("RESET_B", "SET_B"): ((0.13, 0.091, 0.041), (0.193, 0.217, 0.097), (0.235, 0.263, 0.174)),
    ("SET_B", "RESET_B"): ((0.14, 0.101, 0.051), (0.203, 0.227, 0.107), (0.245, 0.273, 0.184)),
}







def _tables_2d():
    """(x axis, y axis, table, points) of every 2-D table a test below queries."""
    out = [(SLEW, CAP, t, DELAY_POINTS) for tables in ARCS.values() for t in tables.values()]
    out += [(SLEW, CAP, t, DELAY_POINTS) for t in DFRTP_CLK_Q.values()]
    out += [(SLEW, CAP, SLOW_CLEAR_FALL_TRANSITION, DELAY_POINTS)]
    out += [(SLEW, PSLEW, t, CONSTRAINT_POINTS) for group in (RECOVERY, REMOVAL, NON_SEQ_SETUP, NON_SEQ_HOLD)
            for t in group.values()]
    return out


# --------------------------------------------------------------------------- the reference itself

@pytest.mark.parametrize("x_axis, y_axis, table, points", _tables_2d())
def test_bilinear_reference(x_axis, y_axis, table, points):
    assert_bilinear_reference(x_axis, y_axis, table)


@pytest.mark.parametrize("values", [t for pair in WIDTH.values() for t in pair if t is not None])
def test_linear_reference(values):
    for i, x in enumerate(SLEW):
        assert linear(SLEW, values, x) == pytest.approx(values[i], abs=1e-12)
    for i in range(len(SLEW) - 1):
        xm = (SLEW[i] + SLEW[i + 1]) / 2
        assert linear(SLEW, values, xm) == pytest.approx((values[i] + values[i + 1]) / 2, abs=1e-12)


@pytest.mark.parametrize("x_axis, y_axis, table, points", _tables_2d())
def test_tables_and_points_tell_intervals_and_axes_apart(x_axis, y_axis, table, points):
    assert_tables_tell_apart(x_axis, y_axis, table, points, APART)


@pytest.mark.parametrize("values", [t for pair in WIDTH.values() for t in pair if t is not None])
def test_width_tables_and_slews_tell_intervals_apart(values):
    assert all(x not in SLEW for x in WIDTH_SLEWS)
    assert {_interval(SLEW, x) for x in WIDTH_SLEWS} == {0, len(SLEW) - 2}
    for x in WIDTH_SLEWS:
        other = [_in_segment(SLEW, values, x, i) for i in range(len(SLEW) - 1) if i != _interval(SLEW, x)]
        assert all(abs(o - linear(SLEW, values, x)) >= APART for o in other), (x, values)


# --------------------------------------------------------------------------- clear/preset delay

@pytest.mark.parametrize("slew_ns, load_pf", [(0.5, 0.01)] + DELAY_POINTS, ids=["on_grid"] + IDS)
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


@pytest.mark.parametrize("slew_ns, load_pf", DELAY_POINTS, ids=IDS)
def test_async_delay_transition_is_the_clear_arcs_own(tmp_path, slew_ns, load_pf):
    # the clear arc's own transition, not Q's worst slew (CLK->Q's fall_transition is 0.90 ns
    # and more)
    tables = ARCS[(DFRTP, "RESET_B", "Q")]
    got = sta_async_delay(DFRTP_LIB, DFRTP, "RESET_B", "Q", slew_ns * NS, load_pf * PF, tmp_path)
    want = bilinear(SLEW, CAP, tables["fall_transition"], slew_ns, load_pf)
    assert want < CLK_Q_FALL_TRANSITION_MIN <= min(v for row in DFRTP_CLK_Q["fall_transition"] for v in row)
    assert got["fall_transition"] == pytest.approx(want * NS, abs=TOL)
    assert got["fall_transition"] < CLK_Q_FALL_TRANSITION_MIN * NS


def test_async_delay_wrong_sense_is_not_timed_from_fall(tmp_path):
    # fault: the clear arc says negative_unate; OpenSTA then times RESET_B RISE -> Q fall and
    # no path from RESET_B fall: reported as such, not as an OpenSTA failure
    got = sta_async_delay(CASES / "synth_dfrtp_clear_negative.lib", DFRTP, "RESET_B", "Q", LAST[0] * NS,
                          LAST[1] * PF, tmp_path)
    assert got["timed"][("fall", "fall")] is False
    assert got["timed"][("rise", "fall")] is True
    assert got["paths"][("fall", "fall")] is None
    want = bilinear(SLEW, CAP, ARCS[(DFRTP, "RESET_B", "Q")]["cell_fall"], *LAST)
    assert got["paths"][("rise", "fall")]["delay"] == pytest.approx(want * NS, abs=TOL)
    assert got["cell_rise"] is None


def test_async_delay_unknown_pin_is_an_error(tmp_path):
    with pytest.raises(StaError, match="OpenSTA warned or failed") as err:
        sta_async_delay(DFRTP_LIB, DFRTP, "SET_B", "Q", 0.3 * NS, 0.05 * PF, tmp_path)
    assert any("SET_B" in line for line in err.value.lines)


@pytest.mark.parametrize("slew_ns, load_pf", [DELAY_POINTS[0], LAST], ids=IDS[:2])
@pytest.mark.parametrize("lib", ["synth_dfrtp.lib", "synth_dfrtp_slow_clear.lib"], ids=["fast_clear", "slow_clear"])
def test_clk_to_q_of_async_flop_is_the_clock_arc(tmp_path, lib, slew_ns, load_pf):
    # Q's worst fall slew is the clear arc's in slow_clear (RESET_B open, slew 0: 1.54 ns and
    # more); sta_clk_to_q must give CLK->Q's own transition all the same
    got = sta_clk_to_q(CASES / lib, DFRTP, slew_ns * NS, load_pf * PF, tmp_path, clk_pin="CLK", q_pin="Q")
    for key, table in DFRTP_CLK_Q.items():
        assert got[key] == pytest.approx(bilinear(SLEW, CAP, table, slew_ns, load_pf) * NS, abs=TOL), key


@pytest.mark.parametrize("slew_ns, load_pf", [DELAY_POINTS[0], LAST], ids=IDS[:2])
def test_async_delay_slow_clear_transition(tmp_path, slew_ns, load_pf):
    # and the other way round: the clear arc's transition, above CLK->Q's
    got = sta_async_delay(CASES / "synth_dfrtp_slow_clear.lib", DFRTP, "RESET_B", "Q", slew_ns * NS,
                          load_pf * PF, tmp_path)
    want = bilinear(SLEW, CAP, SLOW_CLEAR_FALL_TRANSITION, slew_ns, load_pf)
    assert want > max(v for row in DFRTP_CLK_Q["fall_transition"] for v in row)
    assert got["fall_transition"] == pytest.approx(want * NS, abs=TOL)


# --------------------------------------------------------------------------- recovery / removal

@pytest.mark.parametrize("clk_ns, pin_ns", CONSTRAINT_POINTS, ids=IDS)
@pytest.mark.parametrize("cell, pin", list(RECOVERY), ids=lambda v: v if isinstance(v, str) else None)
def test_recovery_removal_interpolate(tmp_path, cell, pin, clk_ns, pin_ns):
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_recovery_removal(lib, cell, pin, clk_ns * NS, pin_ns * NS, tmp_path, clk_pin="CLK")
    assert set(got) == {"recovery_rising", "removal_rising"}
    assert got["recovery_rising"] == pytest.approx(
        bilinear(SLEW, PSLEW, RECOVERY[(cell, pin)], clk_ns, pin_ns) * NS, abs=TOL)
    assert got["removal_rising"] == pytest.approx(
        bilinear(SLEW, PSLEW, REMOVAL[(cell, pin)], clk_ns, pin_ns) * NS, abs=TOL)


def test_recovery_removal_on_falling_pin_edge_is_none(tmp_path):
    # the tables are rise_constraint only: RESET_B falling (assertion) has no such check
    got = sta_recovery_removal(DFRTP_LIB, DFRTP, "RESET_B", C_LAST[0] * NS, C_LAST[1] * NS, tmp_path,
                               clk_pin="CLK", pin_edge="fall")
    assert got == {"recovery_rising": None, "removal_rising": None}


def test_recovery_against_falling_clock_is_none(tmp_path):
    got = sta_recovery_removal(CASES / "synth_dfrtp_recovery_falling.lib", DFRTP, "RESET_B", C_LAST[0] * NS,
                               C_LAST[1] * NS, tmp_path, clk_pin="CLK")
    assert got["recovery_rising"] is None
    want = bilinear(SLEW, PSLEW, REMOVAL[(DFRTP, "RESET_B")], *C_LAST)
    assert got["removal_rising"] == pytest.approx(want * NS, abs=TOL)


# --------------------------------------------------------------------------- min pulse width

@pytest.mark.parametrize("slew_ns", WIDTH_SLEWS)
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


def test_min_pulse_width_missing_table_is_none(tmp_path):
    got = sta_min_pulse_width(CASES / "synth_dfrtp_no_width.lib", DFRTP, "RESET_B", WIDTH_SLEWS[1] * NS, tmp_path)
    assert got == {"rise_constraint": None, "fall_constraint": None}


# --------------------------------------------------------------------------- non_seq

@pytest.mark.parametrize("rel_ns, pin_ns", CONSTRAINT_POINTS, ids=IDS)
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


def test_non_seq_against_falling_edge_is_none(tmp_path):
    got = sta_non_seq(CASES / "synth_dfbbp_non_seq_falling.lib", DFBBP, "RESET_B", "SET_B", C_LAST[0] * NS,
                      C_LAST[1] * NS, tmp_path)
    assert got[("non_seq_setup_rising", "rise_constraint")] is None
    want = bilinear(SLEW, PSLEW, NON_SEQ_HOLD[("RESET_B", "SET_B")], *C_LAST)
    assert got[("non_seq_hold_rising", "rise_constraint")] == pytest.approx(want * NS, abs=TOL)


# --------------------------------------------------------------------------- G1 helper

# (clock slew ns, RESET_B's and D's slew ns, Q's load pF): the recovery/removal point is
# (clock, RESET_B) on the constraint axes, the clear arc's (RESET_B, load) on the delay axes
G1_POINTS = [(0.2, 0.4, 0.004), (0.9, 0.6, 0.055)]


@pytest.mark.parametrize("clk, arst, load", G1_POINTS, ids=IDS[:2])
@pytest.mark.parametrize("cell", [DFRTP, DFBBP], ids=["dfrtp", "dfbbp"])
def test_async_checks_report_delay_recovery_removal_width(tmp_path, cell, clk, arst, load):
    lib = DFRTP_LIB if cell == DFRTP else DFBBP_LIB
    got = sta_async_checks([lib], cell, tmp_path, clk_pin="CLK", d_pin="D", async_pin="RESET_B", q_pin="Q",
                           clk_slew_s=clk * NS, in_slew_s=arst * NS, out_load_f=load * PF)
    delay = bilinear(SLEW, CAP, ARCS[(cell, "RESET_B", "Q")]["cell_fall"], arst, load) * NS
    assert got["async_delay"] == {("rise", "rise"): None, ("rise", "fall"): None,
                                  ("fall", "rise"): None, ("fall", "fall"): pytest.approx(delay, abs=TOL)}
    rec, rem = got["recovery"], got["removal"]
    assert rec["check"] == "recovery" and rec["data_edge"] == "rise" and rec["endpoint"] == "ff/RESET_B"
    assert rec["library_time"] == pytest.approx(bilinear(SLEW, PSLEW, RECOVERY[(cell, "RESET_B")], clk, arst) * NS,
                                                abs=TOL)
    assert rem["check"] == "removal" and rem["data_edge"] == "rise"
    assert rem["library_time"] == pytest.approx(bilinear(SLEW, PSLEW, REMOVAL[(cell, "RESET_B")], clk, arst) * NS,
                                                abs=TOL)
    high, low = WIDTH[(cell, "CLK")]
    assert got["min_pulse_width"]["CLK"] == {"rise_constraint": pytest.approx(linear(SLEW, high, clk) * NS, abs=TOL),
                                             "fall_constraint": pytest.approx(linear(SLEW, low, clk) * NS, abs=TOL)}
    # OpenSTA checks pulse widths only where a clock arrives: none on the reset pin in a design
    assert got["min_pulse_width"]["RESET_B"] == {"rise_constraint": None, "fall_constraint": None}


def test_async_checks_faults(tmp_path):
    clk, arst, load = G1_POINTS[1]
    kw = dict(clk_pin="CLK", d_pin="D", async_pin="RESET_B", q_pin="Q",
              clk_slew_s=clk * NS, in_slew_s=arst * NS, out_load_f=load * PF)
    neg = sta_async_checks([CASES / "synth_dfrtp_clear_negative.lib"], DFRTP, tmp_path / "neg", **kw)
    assert neg["async_delay"][("fall", "fall")] is None
    want = bilinear(SLEW, CAP, ARCS[(DFRTP, "RESET_B", "Q")]["cell_fall"], arst, load)
    assert neg["async_delay"][("rise", "fall")] == pytest.approx(want * NS, abs=TOL)
    rec = sta_async_checks([CASES / "synth_dfrtp_recovery_falling.lib"], DFRTP, tmp_path / "rec", **kw)
    assert rec["recovery"] is None
    want = bilinear(SLEW, PSLEW, REMOVAL[(DFRTP, "RESET_B")], clk, arst)
    assert rec["removal"]["library_time"] == pytest.approx(want * NS, abs=TOL)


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
