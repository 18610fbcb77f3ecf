# Figures not yet met

The one list. Each row is bounded: it names a gate or an item of the brief, the figure the
issue asks for, the value measured here, an interim bound and the reason.
`cellar_watch/unmet.py` parses it and refuses a malformed row with the file, line and fault.

Row format: `| gate or item | figure asked | measured | interim bound | reason |`

- **gate or item**: in backticks. A gate row names the gate exactly as `build/report.md`
  and `build/gates.json` name it. An item row names an item of the brief not built yet,
  written `` `not built: <item>` ``.
- **figure asked**: free text holding exactly one comparison `<= N unit` or `>= N unit`,
  unit `%`, `ps` or `fF` (e.g. "median \|err\| <= 10 % vs kit", "worst <= 5 % (floor 2 ps)
  vs direct", "worst <= 5 ps vs independent search").
- **measured**: a signed number in the figure's unit ("+14.6 %", "9.7 ps", "1.92 fF") on
  a gate row; exactly `not built` on an item row, and only there. Empty, `-` or "n/a" is
  refused.
- **interim bound**: `N unit` in the figure's unit; for a `<=` figure between the figure
  and twice it, for a `>=` figure between half the figure and the figure. `-` or no bound
  is refused. An item row's bound is the figure it will be gated at.
- **reason**: one line, never empty. Items say what is missing and which issue builds them.

`tests/test_signoff.py` checks that every listed gate still fails at the issue's figure (a
met figure must leave the list; on the CI sample, whose points are a block of `make`'s index, a
listed gate may pass there and `make` judges its row; the sample's G3 medians are over the kit
points of its block, another figure: their gates end in "on the CI block"), stays within its interim bound (a gate past it, or with no
numeric measured value, fails), and that every other gate passes. Item rows are never
judged as gates; a gate named as a not-built item fails (its row must become a gate row or
go). No release is cut while this list holds a row.

Gate rows measured on sky130A with the combined models, extracted dfxtp_1, dfrtp_4 and dfbbp_1,
2026-12-17, under the conditions record each Liberty states (build/report.md).

## Gates

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted dfxtp_1 Q rising_edge from CLK rise_transition` | median \|err\| <= 10 % vs kit | +14.6 % | 20 % | Model files: the combined (continuous) pfet_01v8_hvt drives the output pull-up about 13 % weaker than the binned model of libs.tech/ngspice (on the binned models dfxtp_1's rise_transition is +1.1 % but fall_transition -13.5 %): no installed model set matches the shipped tables on both edges (issue 5). |
| `G3 extracted dfxtp_1 D setup_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +18.7 % | 20 % | The kit's setup-like constraints are 10-100 ps smaller than a faithful ngspice run on the extracted netlist (the brief's own measurement); references under 100 ps count as 100 ps (limits.G3_CONSTRAINT_FLOOR_S). Setup is 7-39 ps longer than shipped at the 9 kit points. |
| `G3 extracted dfxtp_1 D setup_rising from CLK fall_constraint` | median \|err\| <= 10 % vs kit | +12.7 % | 20 % | The kit's setup-like constraints are 10-100 ps smaller than a faithful ngspice run on the extracted netlist (the brief's own measurement); references under 100 ps count as 100 ps (limits.G3_CONSTRAINT_FLOOR_S). |
| `G3 extracted dfxtp_1 D hold_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +10.8 % | 20 % | Differences of -32 to +25 ps against references of -186 to +58 ps (signed median -3.8 %), 100 ps floor as above. |
| `G3 extracted dfxtp_1 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 10 % vs kit | +12.7 % | 20 % | One measured kit point (0.01 ns; 0.5 and 1.5 ns are the slew/0.6 floor). Ours is the worst of the two values a low pulse can load (docs/criteria.md); the kit does not state its criterion. |
| `G3 extracted dfrtp_4 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 10 % vs kit | +11.5 % | 20 % | As for dfxtp_1's low pulse. |
| `G3 extracted dfrtp_4 D setup_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +14.4 % | 20 % | The kit's setup-like constraints are 10-100 ps smaller than a faithful ngspice run on the extracted netlist (the brief's own measurement); references under 100 ps count as 100 ps (limits.G3_CONSTRAINT_FLOOR_S). |
| `G3 extracted dfrtp_4 D hold_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +12.1 % | 20 % | Hold near zero against references of both signs; 100 ps floor as above. |
| `G3 extracted dfrtp_4 RESET_B recovery_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +10.8 % | 20 % | Recovery is setup-like: The kit's setup-like constraints are 10-100 ps smaller than a faithful ngspice run on the extracted netlist (the brief's own measurement); references under 100 ps count as 100 ps (limits.G3_CONSTRAINT_FLOOR_S). |
| `G3 extracted dfrtp_4 RESET_B removal_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +19.3 % | 20 % | Removal is hold-like, near zero with both signs; 100 ps floor as above. The kit's window between recovery and removal is wider than ours (83 ps against 36 ps at 0.01 ns). |
| `G3 extracted dfbbp_1 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 10 % vs kit | +19.6 % | 20 % | As for dfxtp_1's low pulse; the kit's value at 0.01 ns, 0.2697491 ns, is to 7 digits edfxtp_1's too (a shared, not a measured, value). |
| `G3 extracted dfbbp_1 D hold_rising from CLK fall_constraint` | median \|err\| <= 10 % vs kit | +15.5 % | 20 % | Hold near zero with both signs; 100 ps floor as above. |
| `G3 extracted dfbbp_1 Q rising_edge from CLK rise_transition` | median \|err\| <= 10 % vs kit | +18.7 % | 20 % | Model files: the combined (continuous) pfet_01v8_hvt drives the output pull-up about 13 % weaker than the binned model of libs.tech/ngspice (on the binned models dfxtp_1's rise_transition is +1.1 % but fall_transition -13.5 %): no installed model set matches the shipped tables on both edges (issue 5). |
| `G3 extracted dfbbp_1 Q preset from SET_B rise_transition` | median \|err\| <= 10 % vs kit | +18.6 % | 20 % | Model files: the combined (continuous) pfet_01v8_hvt drives the output pull-up about 13 % weaker than the binned model of libs.tech/ngspice (on the binned models dfxtp_1's rise_transition is +1.1 % but fall_transition -13.5 %): no installed model set matches the shipped tables on both edges (issue 5). |
| `G3 extracted dfbbp_1 Q_N clear from SET_B fall_transition` | median \|err\| <= 10 % vs kit | +11.3 % | 20 % | Q_N falls faster than shipped from SET_B (the only arc where the kit is slower): a scenario with RESET_B inactive is measured (docs/criteria.md); the kit does not state its own. |
| `G3 extracted dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | median \|err\| <= 10 % vs kit | +11.8 % | 20 % | Removal near zero with both signs (signed median -1.8 %); 100 ps floor as above. |
| `G3 extracted dfbbp_1 RESET_B non_seq_setup_rising from SET_B rise_constraint` | median \|err\| <= 10 % vs kit | +19.2 % | 20 % | Values near zero (-98.6 against -104.2 ps at 0.01 ns); the 100 ps floor as above, and the kit does not state which output state it requires (ours: docs/criteria.md). |
| `G3 extracted dfbbp_1 SET_B non_seq_hold_rising from RESET_B rise_constraint` | median \|err\| <= 10 % vs kit | +19.2 % | 20 % | As for RESET_B non_seq_setup (the same pair of releases). |
| `G3 plain dfbbp_1 Q rising_edge from CLK cell_rise on the CI block` | median \|err\| <= 25 % vs kit | -33.6 % | 50 % | CI sample (9 points of the kit's index in its block): The kit's spice/ netlist has no parasitics: Q's delays from it are 27-34 % shorter than the kit's tables (the extracted netlist's are 1-8 % longer); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q rising_edge from CLK cell_fall on the CI block` | median \|err\| <= 25 % vs kit | -32.7 % | 50 % | CI sample (9 points of the kit's index in its block): The kit's spice/ netlist has no parasitics: Q's delays from it are 27-34 % shorter than the kit's tables (the extracted netlist's are 1-8 % longer); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q clear from RESET_B cell_fall on the CI block` | median \|err\| <= 25 % vs kit | -26.8 % | 50 % | CI sample (9 points of the kit's index in its block): The kit's spice/ netlist has no parasitics: Q's delays from it are 27-34 % shorter than the kit's tables (the extracted netlist's are 1-8 % longer); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q preset from SET_B cell_rise on the CI block` | median \|err\| <= 25 % vs kit | -30.7 % | 50 % | CI sample (9 points of the kit's index in its block): The kit's spice/ netlist has no parasitics: Q's delays from it are 27-34 % shorter than the kit's tables (the extracted netlist's are 1-8 % longer); the gate's 25 % allows for part of that only. |
| `G4 tt_025C_1v80 dfbbp_1 D setup_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 5.5 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 0.25 ps), between grid points the table is curved. |
| `G4 tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 8.0 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 0.26 ps), between grid points the table is curved. |
| `G4 tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 7.4 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 0.41 ps), between grid points the table is curved. |
| `G4 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 5.9 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 2.1 ps), between grid points the table is curved. At 0.90 V the setup is 2.8 ns: 5.9 ps is 0.2 %. |
| `G4 tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 6.1 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 1.9 ps), between grid points the table is curved. At 0.90 V the recovery is 2.9 ns: 6.1 ps is 0.2 %. |
| `G4 tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | worst <= 5 ps vs independent search | 9.6 ps | 10 ps | OpenSTA's bilinear interpolation inside the index cell (0.12-0.5 ns) x (0.01-0.12 ns) around the G4 point (0.25, 0.1) ns: on the grid the two implementations agree (G7 worst 4.7 ps), between grid points the table is curved. At 0.90 V the removal is -1.3 ns and window-bound (items: settled outcome). |
| `G4 tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint` | worst <= 5 ps vs independent search | 8.4 ps | 10 ps | OpenSTA's linear interpolation of the 1-D index between 0.12 and 0.5 ns at the G4 slew 0.25 ns; on the grid the two implementations agree within 1.3 ps (G7); the width is 5.1 ns at 0.90 V: 8.4 ps is 0.2 %. |
| `G3 extracted dfbbp_1 Q rising_edge from CLK rise_transition on the CI block` | median \|err\| <= 10 % vs kit | +18.0 % | 20 % | CI sample (9 kit points): as for the full index's row (model files: the combined pfet_01v8_hvt pull-up). |
| `G3 extracted dfbbp_1 Q preset from SET_B rise_transition on the CI block` | median \|err\| <= 10 % vs kit | +13.8 % | 20 % | CI sample (9 kit points): as for the full index's row (model files: the combined pfet_01v8_hvt pull-up). |
| `G3 extracted dfbbp_1 RESET_B non_seq_setup_rising from SET_B rise_constraint on the CI block` | median \|err\| <= 10 % vs kit | +12.3 % | 20 % | CI sample (4 kit points, signed median -11.0 %): as for the full index's row (values near zero, 100 ps floor; the kit states no criterion). |
| `G3 plain dfxtp_1 CLK min_pulse_width from CLK rise_constraint` | median \|err\| <= 25 % vs kit | -42.8 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfxtp_1 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 25 % vs kit | -38.5 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfxtp_1 D setup_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +27.7 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -7.0 %. |
| `G3 plain dfxtp_1 D hold_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +38.3 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -3.0 %. |
| `G3 plain dfxtp_1 Q rising_edge from CLK cell_rise` | median \|err\| <= 25 % vs kit | -28.4 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfxtp_1 Q rising_edge from CLK cell_fall` | median \|err\| <= 25 % vs kit | -37.9 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfrtp_4 CLK min_pulse_width from CLK rise_constraint` | median \|err\| <= 25 % vs kit | -39.4 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfrtp_4 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 25 % vs kit | -40.3 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfrtp_4 D setup_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +29.5 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -11.4 %. |
| `G3 plain dfrtp_4 D hold_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +36.1 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -4.6 %. |
| `G3 plain dfrtp_4 D hold_rising from CLK fall_constraint` | median \|err\| <= 25 % vs kit | -33.1 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. |
| `G3 plain dfrtp_4 Q rising_edge from CLK cell_rise` | median \|err\| <= 25 % vs kit | -33.3 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfrtp_4 Q rising_edge from CLK cell_fall` | median \|err\| <= 25 % vs kit | -30.1 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfrtp_4 RESET_B removal_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | -40.8 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. |
| `G3 plain dfbbp_1 CLK min_pulse_width from CLK rise_constraint` | median \|err\| <= 25 % vs kit | -39.8 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfbbp_1 CLK min_pulse_width from CLK fall_constraint` | median \|err\| <= 25 % vs kit | -34.4 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfbbp_1 D setup_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +26.8 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -8.0 %. |
| `G3 plain dfbbp_1 D hold_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +30.9 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median +9.4 %. |
| `G3 plain dfbbp_1 Q rising_edge from CLK cell_rise` | median \|err\| <= 25 % vs kit | -30.8 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q rising_edge from CLK cell_fall` | median \|err\| <= 25 % vs kit | -32.3 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q_N rising_edge from CLK cell_rise` | median \|err\| <= 25 % vs kit | -30.5 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q_N rising_edge from CLK cell_fall` | median \|err\| <= 25 % vs kit | -35.1 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q_N clear from SET_B cell_fall` | median \|err\| <= 25 % vs kit | -26.1 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 Q_N clear from SET_B fall_transition` | median \|err\| <= 25 % vs kit | -31.0 % | 50 % | The kit's spice/ netlist has no parasitics: its delays are 26-38 % shorter than the kit's tables (the extracted netlist's within 1-19 %); the gate's 25 % allows for part of that only. |
| `G3 plain dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +31.8 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median +16.9 %. |
| `G3 plain dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | median \|err\| <= 25 % vs kit | +33.9 % | 50 % | The kit's spice/ netlist has no parasitics and these constraints sit near zero with both signs (references under 100 ps count as 100 ps); the extracted netlist's are within 20 %. Signed median -24.6 %. |
| `G3 plain dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint` | median \|err\| <= 25 % vs kit | -31.4 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |
| `G3 plain dfbbp_1 SET_B min_pulse_width from SET_B fall_constraint` | median \|err\| <= 25 % vs kit | -31.4 % | 50 % | The kit's spice/ netlist has no parasitics: its pulses are 31-43 % narrower than the kit's one measured point (0.01 ns; the extracted netlist's are within 20 %). |

## Items of the brief not built yet

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `not built: cell sdfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Characterised and written with its test_cell, G1 (SCE held 0 and 1) and G2 (Yosys reads, OpenSTA links) pass at both points; make's sign-off of 2026-12-17 crashed writing its report (fixed), so its G3-G7 are not judged yet; issue 7. |
| `not built: cell edfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Characterised (DE with D opposite to Q, both ways; G2 maps an enable register onto it), not in make's cells: the independent decks of its CLK->Q, min_pulse_width and pin capacitance do not evaluate a next_state that reads the state; issue 7. |
| `not built: cell dlxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlrtn_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlclkp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: cell sdlclkp_2` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: arc type falling_edge` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no falling-edge deck (latches, dlrtn_1); issue 7 builds it. |
| `not built: arc type combinational` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no combinational deck (latch D->Q, clock-gate paths); issue 7 builds it. |
| `not built: arc type setup_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
| `not built: arc type hold_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
| `not built: constraints judged on a settled outcome (a flop that resolves after the run's end)` | worst <= 5 ps vs independent search | not built | 5 ps | Both implementations judge the outcome at E1 + H - 1 ps (docs/criteria.md, Known limit): on dfbbp_1 at 0.90 V, RESET_B removal at (0.5, 0.5) ns, Q flips 37-90 ns after the clock edge for x from -1289 to -850 ps (tau 22.7 ns), so the written -1.29 ns is about 0.49 ns optimistic against a settled -0.80 ns; a later issue builds a settle check. |
| `not built: low-voltage audit: step down from the lowest shipped supply to each cell's capture and retention limit` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | Only 1.80 V and 0.90 V are run; no step-down search; a later issue builds it. |
| `not built: low-voltage audit: min_pulse_width at each step` | worst <= 5 ps vs independent search | not built | 5 ps | The pulse-width search runs at P1 and P2 only (issue 6); no step-down search yet; a later issue builds it. |
| `not built: low-voltage audit: clock-gate enable setup/hold at each step` | worst <= 5 ps vs independent search | not built | 5 ps | No clock gate yet (issue 8), hence none per step; a later issue builds it. |
| `not built: low-voltage audit: one Liberty per cell and voltage merged by make` | worst <= 5 % (floor 2 ps) vs direct | not built | 5 % | make writes and merges P1 and P2 only; a later issue builds the steps. |
| `not built: Monte Carlo: 100 samples with the kit's mismatch models and a fixed seed, one deck per sample covering every arc` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No mismatch runs at all; a later issue builds them. |
| `not built: Monte Carlo: clk-to-q and hold histograms with sigma/mean and a lognormal fit` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | Needs the samples; a later issue builds it. |
| `not built: Monte Carlo: sigma within 20 % of a 200-sample rerun with another seed` | sigma <= 20 % from a 200-sample rerun with another seed | not built | 20 % | Needs the samples; a later issue builds it. |
| `not built: Monte Carlo: homothetic-factor derates from the characterisation points` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No derate is computed; a later issue builds it. |
| `not built: Monte Carlo: homothetic-factor derates from the statistical runs` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | Needs the samples; a later issue builds it. |
| `not built: Monte Carlo: one derate per supply for OpenSTA` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No derate is written for OpenSTA; a later issue builds it. |
| `not built: hold at the macro boundary: Yosys maps a small input-register bank (clock gate, clock buffers, flops, short data paths) to the written library` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | G2 maps one flop only; no bank, no clock gate (issue 8); a later issue builds it. |
| `not built: hold at the macro boundary: OpenSTA two-pass check with a derate per voltage listing the holds a single derate passes wrongly` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No derates, no bank; a later issue builds it. |
| `not built: hold at the macro boundary: worst paths replayed in ngspice within 10 %` | replay <= 10 % from OpenSTA on the worst paths | not built | 10 % | No bank to replay; a later issue builds it. |
| `not built: hold at the macro boundary: SPEF and SDF read by OpenSTA with no warning` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No SPEF or SDF is written; a later issue builds it. |
| `not built: hold at the macro boundary: a test comparing SDC, derates, limits and corner-RC pairs with the spec, failing when the nominal and low-voltage derates are exchanged` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No SDC or derates to compare; a later issue builds it. |
| `not built: peer check with CharLib on dfxtp_1` | clk-to-q difference reported, <= 10 % (not gated) | not built | 10 % | CharLib is not run; a later issue builds it. |
| `not built: peer check with CharLib on dlxtp_1` | clk-to-q difference reported, <= 10 % (not gated) | not built | 10 % | CharLib is not run and dlxtp_1 is not built (issue 7); a later issue builds it. |
| `not built: next release: sky130_fd_sc_hdll twin dfrtp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Only sky130_fd_sc_hd is known; a later issue (next release) builds it. |
| `not built: next release: sky130_fd_sc_hdll twin sdfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Only sky130_fd_sc_hd is known; a later issue (next release) builds it. |
| `not built: next release: sky130_fd_sc_hdll twin dlrtn_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Only sky130_fd_sc_hd is known; a later issue (next release) builds it. |
| `not built: next release: sky130_fd_sc_hdll twin sdlclkp_2` | median \|err\| <= 10 % vs kit | not built | 10 % | Only sky130_fd_sc_hd is known; a later issue (next release) builds it. |
| `not built: next release: a 0 to 125 C sweep` | median \|err\| <= 10 % vs kit | not built | 10 % | Only 25 C is run; a later issue (next release) builds it. |
| `not built: next release: per-Vt Idyn/Istatic ratios from sky130_fd_pr devices` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | No power is characterised; a later issue (next release) builds it. |
| `not built: planted faults on the latch and clock-gate arc kinds: rise/fall swap` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | G5 plants faults on the flops' arcs (issue 6); the latch and clock-gate arcs (falling_edge, combinational, setup/hold_falling) come with issues 7 and 8. |
| `not built: planted faults on the latch and clock-gate arc kinds: unit off by 1000` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | As above; issues 7 and 8 build it. |
| `not built: planted faults on the latch and clock-gate arc kinds: wrong timing sense on a combinational arc` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | The latch's D->Q combinational arc comes with issue 7. |
| `not built: planted faults on the latch and clock-gate arc kinds: one transistor's length doubled` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | G5's netlist fault runs on each flop's first output (issue 6); the latches and clock gates come with issues 7 and 8. |
