"""The limits the code uses are the values issue #2 states (G6)."""
from cellar_watch import limits


def test_limits_are_the_issue_values():
    assert limits.PUSHOUT == 0.10                      # violation_delay_degrade_pct 10
    assert limits.BISECTION_TOLERANCE_S == 1e-12        # bisect to 1 ps
    assert limits.G3_MEDIAN_REL_EXTRACTED == 0.10       # 10 % with the extracted netlist
    assert limits.G3_MEDIAN_REL_PLAIN == 0.25           # 25 % with the kit's plain netlist
    assert limits.G4_DELAY_REL == 0.05                  # larger of 5 % ...
    assert limits.G4_DELAY_ABS_S == 2e-12               # ... and 2 ps
    assert limits.G4_CONSTRAINT_ABS_S == 5e-12          # setup/hold within 5 ps
    # our own (not the issue's): the pin-capacitance cross-check must still catch a factor of 2
    assert limits.G7_PIN_CAP_REL == 0.25 and 2 * (1 - limits.G7_PIN_CAP_REL) > 1


def test_pushout_matches_the_kit_header(shipped_header):
    assert shipped_header.violation_delay_degrade_pct / 100 == limits.PUSHOUT
