"""The cell model read from the kit and the scenarios derived from its logic (docs/criteria.md):
what each measurement drives and expects, checked against the criteria's own examples."""
import pytest

from cellar_watch.kit.cellmodel import CellModelError, Expr
from cellar_watch.measure import scenario as S


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    from cellar_watch.flow import Context
    return Context(tmp_path_factory.mktemp("build"))


def arc(m, pin, related, tt):
    return next(a for a in m.arcs(tt) if a.pin == pin and a.related_pin == related)


@pytest.mark.parametrize("text,env,want", [
    ("!RESET_B", {"RESET_B": 0}, 1), ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}, 1), ("A B", {"A": 1, "B": 0}, 0), ("A'", {"A": 1}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0), ("A + B*C", {"A": 0, "B": 1, "C": 1}, 1)])
def test_liberty_expressions(text, env, want):
    assert Expr(text)(env) == want


def test_a_bad_expression_is_an_error_naming_it():
    with pytest.raises(CellModelError, match="unbalanced"):
        Expr("(A & B", "file.lib next_state")
    with pytest.raises(CellModelError, match="no value"):
        Expr("A & B")({"A": 1})


def test_roles_come_from_the_ff_group(ctx):
    m = ctx.model("dfbbp_1")
    assert m.clock == "CLK" and m.clock_active == 1 and m.data_pins == ("D",)
    assert {p: (a.role, a.active) for p, a in m.async_pins.items()} == {"RESET_B": ("clear", 0), "SET_B": ("preset", 0)}
    assert m.quiescent() == {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1}
    assert m.forced({"RESET_B": 0, "SET_B": 0, "CLK": 0, "D": 0}) == (1, 0)      # var1 H, var2 L
    assert m.outputs == ("Q", "Q_N") and m.output("Q_N", (1, 0)) == 0


def test_side_inputs_let_the_measured_pin_through(ctx):
    # edfxtp_1: next_state (D&DE) | (IQ&!DE): D passes only with DE = 1
    from cellar_watch.kit.cellmodel import cell_model
    from cellar_watch.kit.netlists import subckt_ports
    m = cell_model(ctx.conventions("edfxtp_1"), subckt_ports(ctx.kit, "edfxtp_1"))
    assert m.capture_levels(1, "D")["DE"] == 1
    m = cell_model(ctx.conventions("sdfxtp_1"), subckt_ports(ctx.kit, "sdfxtp_1"))
    assert m.capture_levels(1, "D")["SCE"] == 0 and m.capture_levels(1, "SCD")["SCE"] == 1


def test_async_delay_scenarios_follow_the_sense(ctx):
    m = ctx.model("dfbbp_1")
    # the criteria's example: Q from SET_B preset cell_fall needs RESET_B active (both low), SET_B rises
    sc = S.async_delay(m, arc(m, "Q", "SET_B", "preset"), "fall")
    assert (sc["related_rf"], sc["static"]["RESET_B"], sc["output_rf"]) == ("rise", 0, "fall")
    sc = S.async_delay(m, arc(m, "Q", "SET_B", "preset"), "rise")
    assert (sc["related_rf"], sc["static"]["RESET_B"]) == ("fall", 1)
    sc = S.async_delay(m, arc(m, "Q", "RESET_B", "clear"), "fall")
    assert (sc["related_rf"], sc["static"]) == ("fall", {"D": 1, "SET_B": 1})
    sc = S.async_delay(m, arc(m, "Q_N", "SET_B", "clear"), "rise")
    assert (sc["related_rf"], sc["static"]["RESET_B"]) == ("rise", 0)
    with pytest.raises(S.ScenarioError):          # Q never rises from RESET_B
        S.async_delay(m, arc(m, "Q", "RESET_B", "clear"), "rise")


@pytest.mark.parametrize("pin,related,tt,output,outcome,moves,moves_at_c", [
    ("D", "CLK", "setup_rising", "Q", 1, True, False),
    ("RESET_B", "CLK", "recovery_rising", "Q", 1, True, False),
    ("RESET_B", "CLK", "removal_rising", "Q", 0, False, False),
    ("RESET_B", "SET_B", "non_seq_setup_rising", "Q", 1, False, False),
    ("RESET_B", "SET_B", "non_seq_hold_rising", "Q", 0, True, False),
    ("SET_B", "RESET_B", "non_seq_setup_rising", "Q", 0, False, True),
    ("SET_B", "RESET_B", "non_seq_hold_rising", "Q", 1, False, False),
    ("SET_B", "CLK", "recovery_rising", "Q", 0, True, False)])
def test_constraint_scenarios(ctx, pin, related, tt, output, outcome, moves, moves_at_c):
    m = ctx.model("dfbbp_1")
    a = arc(m, pin, related, tt)
    sc = S.constraint(m, a, a.table_kinds[0].rf)
    assert (sc["output"], sc["outcome"], sc["moves"], sc["moves_at_c"]) == (output, outcome, moves, moves_at_c)
    assert sc["hold_like"] == (tt in S.HOLD_LIKE)


def test_hold_keeps_the_issue_5_schedule(ctx):
    m = ctx.model("dfxtp_1")
    a = arc(m, "D", "CLK", "hold_rising")
    rise = S.constraint(m, a, "rise")
    # D starts at its final value, takes the value to capture at E0f and leaves it after the edge
    assert (rise["c_initial"], rise["c_pre"], rise["outcome"]) == (1, True, 0)


def test_pulse_scenarios(ctx):
    m = ctx.model("dfbbp_1")
    clk = arc(m, "CLK", "CLK", "min_pulse_width")
    assert S.pulse_width(m, clk, "rise")["high"] and not S.pulse_width(m, clk, "fall")["high"]
    sc = S.pulse_width(m, arc(m, "SET_B", "SET_B", "min_pulse_width"), "fall")
    assert (sc["kind"], sc["output"], sc["cases"]) == ("async", "Q", [{"iq0": 0, "output_before": 0}])
    # a clock pulse is searched for both values it loads; the larger width is the value
    assert [c["output_before"] for c in S.pulse_width(m, clk, "rise")["cases"]] == [0, 1]
    with pytest.raises(S.ScenarioError, match="does not assert"):
        S.pulse_width(m, arc(m, "SET_B", "SET_B", "min_pulse_width"), "rise")


def test_a_scan_select_is_measured_both_ways_and_the_worst_kept(ctx):
    """sdfxtp_1's SCE loads SCD's level or D's: with D=0, SCD=1 next_state is SCE, with D=1,
    SCD=0 its complement; both are a scenario of each table (the worst is the value), while D
    and SCD pass only straight (one scenario: the job keeps its single-scenario name)."""
    from cellar_watch.sim import jobs as ch
    m = ctx.model("sdfxtp_1")
    sce = arc(m, "SCE", "CLK", "setup_rising")
    cases = S.constraint_cases(m, sce, "rise")
    assert [(c["static"], c["outcome"]) for c in cases] == [({"D": 0, "SCD": 1}, 1), ({"D": 1, "SCD": 0}, 0)]
    assert len(S.constraint_cases(m, arc(m, "D", "CLK", "hold_rising"), "fall")) == 1
    assert len(S.constraint_cases(m, arc(m, "SCD", "CLK", "setup_rising"), "rise")) == 1
    grid = ch.Grid("full", "shipped")
    jobs = ch.arc_jobs({"kind": None}, m, sce, grid)
    assert sorted(jobs) == ["SCE_CLK_setup_rising_fall_constraint", "SCE_CLK_setup_rising_fall_constraint_case1",
                            "SCE_CLK_setup_rising_rise_constraint", "SCE_CLK_setup_rising_rise_constraint_case1"]
    # arc_result keeps the largest of the two scenarios' values; a point without a value in
    # either stays without one
    def res(name, vals):
        j = jobs[name]
        return {"job": j, "wall_seconds": 1.0,
                "results": [dict(it, value=v, transients=1) for it, v in zip(j["items"], vals)]}
    n = len(jobs["SCE_CLK_setup_rising_rise_constraint"]["items"])
    a = [100e-12] * n
    b = [200e-12] * (n - 1) + [None]
    results = {k: res(k, a if "case1" in k else b) for k in jobs}
    r = ch.arc_result(results, m, sce, grid)
    flat = [x for row in r.tables["rise_constraint"] for x in row]
    assert flat[:-1] == [200e-12] * (n - 1) and flat[-1] is None


def test_dfbbp_1_constraints_keep_one_scenario(ctx):
    m = ctx.model("dfbbp_1")
    for a in m.arcs(*S.CONSTRAINT_TYPES):
        for k in a.table_kinds:
            assert len(S.constraint_cases(m, a, k.rf)) == 1, (a.pin, a.timing_type, k)


def test_an_enable_is_measured_with_d_opposite_to_q(ctx):
    """edfxtp_1's DE: next_state (D&DE) | (IQ&!DE) passes DE only with D opposite to Q.  The
    precondition edge loads the state (DE 1 at E0), D takes the other level at E0f, and the two
    polarities (Q ends 1 or 0) are both scenarios of each table, the worst kept."""
    m = ctx.model("edfxtp_1")
    de = arc(m, "DE", "CLK", "setup_rising")
    rise = S.constraint_cases(m, de, "rise")
    assert [(c["outcome"], c["e0_static"], c["static"], c["c_initial"], c["c_pre"], c["moves"]) for c in rise] == [
        (1, {"D": 0}, {"D": 1}, 1, True, True), (0, {"D": 1}, {"D": 0}, 1, True, True)]
    fall = S.constraint_cases(m, de, "fall")          # DE falls before the edge: Q holds
    assert [(c["outcome"], c["e0_static"], c["static"], c["c_pre"], c["moves"]) for c in fall] == [
        (1, {"D": 1}, {"D": 0}, False, False), (0, {"D": 0}, {"D": 1}, False, False)]
    hold = S.constraint_cases(m, arc(m, "DE", "CLK", "hold_rising"), "fall")
    assert {c["outcome"] for c in hold} == {0, 1} and all(c["moves"] for c in hold)
    # D itself passes straight with DE = 1: one scenario, no E0f move
    d = S.constraint_cases(m, arc(m, "D", "CLK", "setup_rising"), "rise")
    assert len(d) == 1 and "e0_static" not in d[0] and d[0]["static"] == {"DE": 1}
