"""Every limit the gates use, with the value issue #2 states.  tests/test_limits.py
compares these with the issue's figures; no limit is widened to pass."""

PUSHOUT = 0.10                      # violation_delay_degrade_pct 10: clk-to-q at most 10 % over relaxed
BISECTION_TOLERANCE_S = 1e-12       # setup/hold bisection to 1 ps on the D-to-CLK offset
RAIL_FRACTION = 0.10                # 'Q at the correct rail': within 10 % of the supply

G3_MEDIAN_REL_EXTRACTED = 0.10      # median |relative error| per table type vs the kit, extracted netlist
G3_MEDIAN_REL_PLAIN = 0.25          # ... with the kit's plain spice netlist
# A relative error against a constraint near zero measures nothing: below this reference the
# error of a setup/hold table is taken against it.  The floor is the systematic gap the brief
# states between the kit's constraints and any faithful ngspice run on extracted netlists
# ("setup 10-100 ps smaller"): a reference smaller than that gap cannot rank a characteriser.
# Delay tables have no reference near zero and get no floor.
G3_CONSTRAINT_FLOOR_S = 100e-12

G4_DELAY_REL = 0.05                 # direct CLK->Q vs OpenSTA on the written Liberty: larger of 5 %
G4_DELAY_ABS_S = 2e-12              # ... and 2 ps, worst point
G4_CONSTRAINT_ABS_S = 5e-12         # setup/hold vs an independent bisection: 5 ps absolute

# Not a figure of an issue: G7 compares rise_capacitance, fall_capacitance and capacitance with
# an independent deck of the same definition (charge over the pin's own ramp / supply, its own
# ammeter and integration).  Measured on dfxtp_1: the two agree within 0.27 % at 1.80 V and
# 0.90 V (time step halved: < 0.001 %); Q's state from the DC point moves CLK rise by 0.26 %.
# 1 % then tells rise from fall where they differ by more than it (12-14 % at 1.80 V,
# 1.7-2.0 % at 0.90 V) and catches a factor of 2 either way.
G7_PIN_CAP_REL = 0.01
