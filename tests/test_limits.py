"""The limits the code uses are the values the issues state (G6), and each wider class figure is
at most twice the issue's, with its measured reason and run."""
from cellar_watch import limits


def test_limits_are_the_issue_values():
    assert limits.PUSHOUT == 0.10                      # violation_delay_degrade_pct 10
    assert limits.BISECTION_TOLERANCE_S == 1e-12        # bisect to 1 ps
    assert limits.G3_MEDIAN_REL_EXTRACTED == 0.10       # 10 % with the extracted netlist
    assert limits.G3_MEDIAN_REL_PLAIN == 0.25           # 25 % with the kit's plain netlist
    assert limits.G3_CONSTRAINT_FLOOR_S == 100e-12       # with its measured reason (below)
    assert limits.G4_DELAY_REL == 0.05                  # larger of 5 % ...
    assert limits.G4_DELAY_ABS_S == 2e-12               # ... and 2 ps
    assert limits.G4_CONSTRAINT_ABS_S == 5e-12          # setup/hold within 5 ps
    assert limits.RAIL_FRACTION == 0.10                 # Q at the correct rail: within 10 % of the supply
    # our own (not the issue's): the pin-capacitance cross-check, 1 % against a same-definition
    # deck measured within 0.27 %, still catches a factor of 2
    assert limits.G7_PIN_CAP_REL == 0.01 and 2 * (1 - limits.G7_PIN_CAP_REL) > 1


def test_pushout_matches_the_kit_header(shipped_header):
    assert shipped_header.violation_delay_degrade_pct / 100 == limits.PUSHOUT


def test_stated_conditions_carry_the_limits_and_the_header(tmp_path):
    """The record each point states (and the independent decks read back) holds the limits
    above, the kit header's pushout and the shipped index's conventions."""
    from cellar_watch.flow import Context
    from cellar_watch.kit.points import P1, P2
    ctx = Context(tmp_path)
    arc = next(a for a in ctx.model("dfxtp_1").arcs("rising_edge"))
    for p in (P1, P2):
        c = ctx.conditions("dfxtp_1", p)
        assert (c.vdd, c.temp_c, c.point) == (p.vdd, p.temp_c, p.name)
        assert c.pushout == limits.PUSHOUT
        assert c.rail_fraction == limits.RAIL_FRACTION
        assert abs(c.bisection_tolerance - limits.BISECTION_TOLERANCE_S) < 1e-20
        assert c.constraint_load == (("Q", arc.index_2[0]),) and abs(arc.index_2[0] - 0.5e-15) < 1e-21
        assert abs(c.pincap_slew - arc.index_1[len(arc.index_1) // 2]) < 1e-20
        assert abs(c.clk2q_d_slew - arc.index_1[0]) < 1e-20


def test_the_independent_decks_take_the_record_not_constants():
    """The direct constraint search derives its degrade (1 + pushout) and rail tolerance from the
    record; its one own constant is Q's settling band for CLK->Q (1 % of the supply)."""
    from dataclasses import replace
    from cellar_watch.independent import direct
    from cellar_watch.conditions import Conditions
    rec = Conditions(point="x", vdd=1.8, temp_c=25.0, constraint_load=(("Q", 0.5e-15),), window=4e-9,
                     pushout=limits.PUSHOUT, rail_fraction=limits.RAIL_FRACTION, bisection_tolerance=1e-12,
                     pincap_slew=0.12e-9, clk2q_d_slew=0.01e-9)
    case = direct._ConstraintCase(None, [0], rec, 0.1e-9, 0.1e-9, direct.SETUP, direct.RISE, [])
    assert case.degrade == 1 + limits.PUSHOUT == 1.10
    assert case.rail == limits.RAIL_FRACTION * 1.8
    other = direct._ConstraintCase(None, [0], replace(rec, pushout=0.2, rail_fraction=0.05), 0.1e-9, 0.1e-9,
                                   direct.SETUP, direct.RISE, [])
    assert other.degrade == 1.2 and other.rail == 0.05 * 1.8
    assert direct.SETTLED == 0.01


def test_each_class_figure_is_at_most_twice_the_issue_and_has_its_reason_and_run():
    issue = {"extracted": limits.G3_MEDIAN_REL_EXTRACTED, "plain": limits.G3_MEDIAN_REL_PLAIN}
    assert limits.G3_CLASS_FIGURES
    for c in limits.G3_CLASS_FIGURES:
        assert c.issue_figure == issue[c.label], c.name
        assert c.issue_figure < c.figure <= 2 * c.issue_figure, c.name
        assert len(c.reason) > 80, c.name
        assert "build/report.md" in c.reason or "docs/" in c.reason, c.name       # where its measurement stands
        assert c.run.startswith(("make", "python -m cellar_watch", "cellar-watch")), c.name   # a command of the project
    # the floor too: a reason that names the sections of the run that measured it
    assert "report.md" in limits.G3_FLOOR_REASON and limits.G3_FLOOR_RUN.startswith("make")


def test_a_table_is_in_at_most_one_class_and_never_per_cell_or_point():
    from dataclasses import fields
    assert {f.name for f in fields(limits.ClassFigure)} == {"name", "label", "timing_types", "tables", "figure",
                                                            "issue_figure", "reason", "run"}
    from cellar_watch.liberty import TableKind, TimingType
    for label in ("extracted", "plain"):
        for tt in TimingType:
            for kind in TableKind:
                limits.g3_figure(label, tt.value, kind.value)         # raises where two classes cover it


def test_g3_figure_by_class_just_inside_and_just_past():
    from cellar_watch.signoff import gates
    cases = [("extracted", "rising_edge", "rise_transition", 0.20), ("extracted", "rising_edge", "cell_rise", 0.10),
             ("extracted", "rising_edge", "fall_transition", 0.10), ("extracted", "setup_rising", "rise_constraint", 0.20),
             ("extracted", "recovery_rising", "rise_constraint", 0.20), ("extracted", "hold_rising", "rise_constraint", 0.10),
             ("extracted", "removal_rising", "rise_constraint", 0.10), ("extracted", "min_pulse_width", "rise_constraint", 0.10),
             ("plain", "rising_edge", "cell_rise", 0.50), ("plain", "hold_rising", "rise_constraint", 0.50)]
    for label, tt, kind, want in cases:
        fig, _ = limits.g3_figure(label, tt, kind)
        assert fig == want, (label, tt, kind)
        assert gates.g3_table("t", [want * 0.999] * 3, fig).passed
        assert not gates.g3_table("t", [want * 1.001] * 3, fig).passed
        assert not gates.g3_table("t", [-want * 1.001] * 3, fig).passed
