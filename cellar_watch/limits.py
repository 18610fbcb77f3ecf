"""Every limit the gates use, with the value issue #2 states.  tests/test_limits.py
compares these with the issue's figures; no limit is widened to pass."""

PUSHOUT = 0.10                      # violation_delay_degrade_pct 10: clk-to-q at most 10 % over relaxed
BISECTION_TOLERANCE_S = 1e-12       # setup/hold bisection to 1 ps on the D-to-CLK offset

G3_MEDIAN_REL_EXTRACTED = 0.10      # median |relative error| per table type vs the kit, extracted netlist
G3_MEDIAN_REL_PLAIN = 0.25          # ... with the kit's plain spice netlist

G4_DELAY_REL = 0.05                 # direct CLK->Q vs OpenSTA on the written Liberty: larger of 5 %
G4_DELAY_ABS_S = 2e-12              # ... and 2 ps, worst point
G4_CONSTRAINT_ABS_S = 5e-12         # setup/hold vs an independent bisection: 5 ps absolute

# Not a figure of issue #2: G7's pin-capacitance check compares the charge method of the
# characterisation with an RC-delay method (its own deck), which weights C(V) differently
# (measured -11 % to +0 % on dfxtp_1).  25 % still catches a factor of 2 either way.
G7_PIN_CAP_REL = 0.25
