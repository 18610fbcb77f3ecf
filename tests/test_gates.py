"""G6 for the limits of cellar_watch.signoff.gates, each with a case just inside (passes) and just
past (fails), on each side: G3's median against the issue's 10 % (extracted netlist) and 25 %
(plain netlist) and, for a near-zero constraint reference, against the 100 ps floor; G4's delay
term (5 %, and the 2 ps floor where 5 % is smaller) and constraint term (5 ps), which G7 also
applies to the written values on the grid; G7's pin capacitance (1 %). Also here: a missing value
fails G3 and never agrees in G4, and G4 takes the worst point, not the median.

The other limits are covered in other files: the G3 class figures (20 %, 50 %) in
tests/test_limits.py (test_g3_figure_by_class_just_inside_and_just_past); one item just past its
term among many just inside (G4/G7 rows, pin capacitances, G3 tables, an observed timing_sense)
in tests/test_one_among_many.py; G5's catch terms and its control in tests/test_g5.py; a withheld
row's measured error against its figure in tests/test_unmet.py; a miss just inside is released in
tests/test_verdict.py. G1 and G2 have no numeric limit (OpenSTA's and Yosys's results must be what
the released file states): tests/test_sta.py, tests/test_sta_async.py and tests/test_signoff.py."""
import pytest

from cellar_watch.signoff import gates

from cellar_watch import limits

PS = 1e-12


@pytest.mark.parametrize("limit", [limits.G3_MEDIAN_REL_EXTRACTED, limits.G3_MEDIAN_REL_PLAIN])
@pytest.mark.parametrize("sign", [+1, -1])
def test_g3_median_inside_passes_past_fails(limit, sign):
    inside = [sign * (limit - 1e-4)] * 5 + [sign * 0.9] * 2 + [0.0] * 2   # median just inside
    past = [sign * (limit + 1e-4)] * 5 + [0.0] * 4                         # median just past
    assert gates.g3_table("t", inside, limit).passed
    assert not gates.g3_table("t", past, limit).passed


def test_g3_missing_value_fails():
    assert not gates.g3_table("t", [0.0, None, 0.0], 0.10).passed


@pytest.mark.parametrize("sign", [+1, -1])
def test_g4_delay_relative_side(sign):
    d = 400 * PS                                   # 5 % = 20 ps > 2 ps: the relative limit rules
    assert gates.delay_agrees(d * (1 + sign * 0.0499), d)
    assert not gates.delay_agrees(d * (1 + sign * 0.0501), d)


@pytest.mark.parametrize("sign", [+1, -1])
def test_g4_delay_absolute_side(sign):
    d = 20 * PS                                    # 5 % = 1 ps < 2 ps: the 2 ps floor rules
    assert gates.delay_agrees(d + sign * 1.99 * PS, d)
    assert not gates.delay_agrees(d + sign * 2.01 * PS, d)


@pytest.mark.parametrize("sign", [+1, -1])
def test_g4_constraint_side(sign):
    d = -40 * PS
    assert gates.constraint_agrees(d + sign * 4.99 * PS, d)
    assert not gates.constraint_agrees(d + sign * 5.01 * PS, d)


def test_missing_values_never_agree():
    assert not gates.delay_agrees(None, 1e-10)
    assert not gates.delay_agrees(1e-10, None)
    assert not gates.constraint_agrees(None, 1e-10)


def test_worst_point_not_median():
    rows = [{"value": 100 * PS, "direct": 100 * PS}] * 9 + [{"value": 130 * PS, "direct": 100 * PS}]
    g = gates.worst_gate("g", rows, gates.delay_agrees, "max(5 %, 2 ps)")
    assert not g.passed and g.measured == pytest.approx(30 * PS)


@pytest.mark.parametrize("sign", [+1, -1])
def test_g7_pin_capacitance_side(sign):
    d = 1.7e-15
    lim = limits.G7_PIN_CAP_REL
    assert gates.pin_cap_agrees(d * (1 + sign * lim * 0.999), d)
    assert not gates.pin_cap_agrees(d * (1 + sign * lim * 1.001), d)
    assert not gates.pin_cap_agrees(2 * d, d) and not gates.pin_cap_agrees(d / 2, d)


@pytest.mark.parametrize("sign", [+1, -1])
def test_g3_constraint_floor_each_side(sign):
    """Below the floor a constraint's error is taken against the floor, above it against itself."""
    f = limits.G3_CONSTRAINT_FLOOR_S
    assert gates.rel_error(sign * 10 * PS, 0.0, f) == pytest.approx(sign * 10 * PS / f)
    assert gates.rel_error(20 * PS + sign * 9.99 * PS, 20 * PS, f) == pytest.approx(sign * 0.0999)
    big = 2 * f
    assert gates.rel_error(big * (1 + sign * 0.1), big, f) == pytest.approx(sign * 0.1)
    # just inside and just past the G3 figure, for a near-zero reference
    lim = limits.G3_MEDIAN_REL_EXTRACTED
    inside = gates.table_errors([[sign * (lim * f - 0.01 * PS)]], [[0.0]], f)
    past = gates.table_errors([[sign * (lim * f + 0.01 * PS)]], [[0.0]], f)
    assert gates.g3_table("t", inside * 3, lim).passed and not gates.g3_table("t", past * 3, lim).passed
    with pytest.raises(ZeroDivisionError):
        gates.rel_error(1 * PS, 0.0)


def test_g7_pin_capacitance_tells_rise_from_fall():
    """Rise and fall differ by 1.7-2.0 % at 0.90 V and 12-14 % at 1.80 V (measured on dfxtp_1):
    the tolerance must reject them swapped, and still accept the two methods' 0.27 % gap."""
    for rise, fall in ((1.3558e-15, 1.3351e-15), (1.3497e-15, 1.3238e-15), (1.9232e-15, 1.6943e-15)):
        assert gates.pin_cap_agrees(rise * 1.0027, rise) and gates.pin_cap_agrees(fall * 0.9973, fall)
        assert not gates.pin_cap_agrees(fall, rise) and not gates.pin_cap_agrees(rise, fall)


def test_the_pool_keeps_going_past_a_failed_run():
    """One independent run that raises does not stop the others (nothing computed is lost); its
    exception is its result, for the gate that needs it to fail with."""
    from cellar_watch.signoff import run_pool
    done = []

    def bad():
        raise RuntimeError("simulation failed")
    out = run_pool([(1, lambda: done.append(1) or 1), (0, bad), (1, lambda: 3)], 2)
    assert out[0] == 1 and out[2] == 3 and done == [1]
    assert isinstance(out[1], RuntimeError) and "simulation failed" in str(out[1])
