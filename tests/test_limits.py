"""The limits the code uses are the values issue #2 states (G6)."""
from cellar_watch import limits


def test_limits_are_the_issue_values():
    assert limits.PUSHOUT == 0.10                      # violation_delay_degrade_pct 10
    assert limits.BISECTION_TOLERANCE_S == 1e-12        # bisect to 1 ps
    assert limits.G3_MEDIAN_REL_EXTRACTED == 0.10       # 10 % with the extracted netlist
    assert limits.G3_MEDIAN_REL_PLAIN == 0.25           # 25 % with the kit's plain netlist
    assert limits.G3_CONSTRAINT_FLOOR_S == 100e-12       # the brief's kit-vs-ngspice setup gap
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
