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
met figure must leave the list), stays within its interim bound (a gate past it, or with no
numeric measured value, fails), and that every other gate passes. Item rows are never
judged as gates; a gate named as a not-built item fails (its row must become a gate row or
go). Some measured values below exceed the bound of twice the figure that replaced `-`:
those gates fail until re-measured or fixed. No release is cut while this list holds a row.

Gate rows measured on sky130A with the combined models, extracted dfxtp_1, 2026-12-16.

## Gates

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted rise_transition` | median \|err\| <= 10 % vs kit | +14.6 % | 20 % | Model files. The combined (continuous) pfet_01v8_hvt drives the 1 um output pull-up about 13 % weaker than the binned model of libs.tech/ngspice: the same extracted netlist on the binned models gives rise_transition +1.1 % but fall_transition -13.5 % and cell_fall -4.3 % (measured here on the 3x3 grid). The shipped tables match neither installed model set on both edges; not fixable by a netlist or threshold change (thresholds 20/80 and derate 1.0 are the header's; load is total_output_net_capacitance). |
| `G3 extracted setup_rising rise_constraint` | median \|err\| <= 10 % vs kit | +22.9 % | 20 % | Setup is 7 to 36 ps longer than shipped at every point (master latch slower with the extracted parasitics; the plain netlist gives -8 % median); relative error against near-zero references (-18 ps, -45 ps at CLK 0.5/1.5 ns, D 0.01 ns) is -99 % to +103 % at single points. Loading Q with 9 fF instead of 0.5 fF moves setup from 73.3 to 64.9 ps at (0.01, 0.01) ns: the shipped tables do not state their constraint load. |
| `G3 extracted setup_rising fall_constraint` | median \|err\| <= 10 % vs kit | +12.7 % | 20 % | As above: setup 4 to 73 ps longer than shipped; +174 % at the near-zero reference (-10.8 ps at CLK 0.5, D 0.01 ns). |
| `G3 extracted hold_rising rise_constraint` | median \|err\| <= 10 % vs kit | 11.4 % | 20 % | Near-zero references (hold 26 ps against 58 ps shipped at CLK 1.5, D 0.01 ns) dominate the median; absolute differences -32 to +25 ps. |
| `G3 plain cell_rise` | median \|err\| <= 25 % vs kit | -28.4 % | 50 % | The kit's spice/ netlist has no junction areas (AD/AS/PD/PS = 0) and no wiring. With the standard single-finger diffusion geometry added (ad = as = 0.29 um x W) cell_rise moves to -19.1 % and cell_fall to -30.3 % (report: plain+junctions); the extracted netlist's 90 parasitic capacitors bring them to +2.6 % and +0.3 %. The Liberty is written from the extracted netlist. |
| `G3 plain cell_fall` | median \|err\| <= 25 % vs kit | -38.5 % | 50 % | As for cell_rise. |
| `G3 plain setup_rising rise_constraint` | median \|err\| <= 25 % vs kit | 39.9 % | 50 % | No parasitics plus near-zero references (single points -99 % to +196 %); signed median -8 %. |
| `G3 plain hold_rising rise_constraint` | median \|err\| <= 25 % vs kit | 42.3 % | 50 % | No parasitics plus near-zero references (single points to -184 %); signed median -6 %. |
| `G4 tt_025C_1v80 cell_rise` | worst <= 5 % (floor 2 ps) vs direct | 9.2 % | 10 % | Bilinear interpolation on the 3x3 subset: the slew axis jumps from 0.122 to 1.5 ns and clk-to-q is convex in slew, so at 0.6 ns slew the table reads 40 ps (9.2 %) under the direct run, while on the grid the written values agree with the independent deck within 0.1 % (G7). Met when the index rule gives back the 7-point slew axis. |
| `G4 tt_025C_1v80 cell_fall` | worst <= 5 % (floor 2 ps) vs direct | 9.4 % | 10 % | As for cell_rise (41 ps at 0.6 ns slew, 3 fF). |
| `G4 tt_025C_1v80 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 9.7 ps | 10 ps | Interpolation on the 0.01/0.5/1.5 ns constraint index at (0.25, 0.1) ns; on the grid the independent search agrees within 0.4 ps (G7). |
| `G4 tt_025C_1v80 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 15.8 ps | 10 ps | As above (102.5 ps in the table vs 86.8 ps direct at (0.25, 0.1) ns). |
| `G4 tt_025C_1v80 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 10.0 ps | 10 ps | As above (at (0.25, 0.1) ns). |
| `G4 tt_025C_0v90 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 8.8 ps | 10 ps | At 0.9 V setup and hold depend on how long D held its previous value: the same bisection gives setup_rising fall_constraint 6448, 6456, 6462, 6468 and 6474 ps at (1.5, 1.5) ns as the clock's half period before the measured edge grows 30, 53, 98, 189 and 370 ns, about +6 ps per doubling with no sign of converging (the report's history finding repeats three of these live). The pushout point lies on the metastable slope, where clk-to-q moves about 12 ps per ps of D offset. The independent deck runs its own clock schedule; off the grid the 3-point constraint index adds the interpolation error seen at P1. |
| `G4 tt_025C_0v90 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 16.1 ps | 10 ps | As above. |
| `G4 tt_025C_0v90 hold_rising rise_constraint` | worst <= 5 ps vs independent search | 10.1 ps | 10 ps | As above. |
| `G4 tt_025C_0v90 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 15.8 ps | 10 ps | As above. |
| `G7 tt_025C_0v90 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 11.8 ps | 10 ps | On the whole 0.9 V grid: the clock-history dependence above; the two decks differ by 0.1 % to 0.6 % of values of 0.9 to 2.9 ns (the whole 1.80 V grid agrees within 2.3 ps). Before its tmax was tied to tstop/1600, the independent deck (tstop/400, 250 ps) put setup_rising fall_constraint 45 ps early; at tstop/1600 and tstop/6400 it agrees with this bisection within 5 ps there. |
| `G7 tt_025C_0v90 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 7.9 ps | 10 ps | As above (7 of 9 grid points within 5 ps; 0.1 % of 5.5 to 7.4 ns). |
| `G7 tt_025C_0v90 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 19.6 ps | 10 ps | As above (6 of 9 grid points within 5 ps; the worst 2 % of -0.9 ns). |

## Items of the brief not built yet

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `not built: cell dfrtp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised: only dfxtp_1 is; issue 6 adds dfrtp_4 and its async arcs. |
| `not built: cell dfbbp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised: only dfxtp_1 is; issue 6 adds dfbbp_1 and its async arcs. |
| `not built: cell sdfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (scan/enable flop); issue 7 builds it. |
| `not built: cell edfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (scan/enable flop); issue 7 builds it. |
| `not built: cell dlxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlrtn_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlclkp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: cell sdlclkp_2` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: arc type falling_edge` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no falling-edge deck (latches, dlrtn_1); issue 7 builds it. |
| `not built: arc type combinational` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no combinational deck (latch D->Q, clock-gate paths); issue 7 builds it. |
| `not built: arc type clear` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no async reset deck; issue 6 builds it. |
| `not built: arc type preset` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no async set deck; issue 6 builds it. |
| `not built: arc type setup_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
| `not built: arc type hold_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
| `not built: arc type recovery_rising` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no recovery search for async pins; issue 6 builds it. |
| `not built: arc type removal_rising` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no removal search for async pins; issue 6 builds it. |
| `not built: arc type non_seq_setup_rising` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no non-sequential setup search (clock-gate enable); issue 8 builds it. |
| `not built: arc type non_seq_hold_rising` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no non-sequential hold search (clock-gate enable); issue 8 builds it. |
| `not built: arc type min_pulse_width` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no pulse-width search; issue 6 builds it. |
| `not built: low-voltage audit: step down from the lowest shipped supply to each cell's capture and retention limit` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | Only 1.80 V and 0.90 V are run; no step-down search; a later issue builds it. |
| `not built: low-voltage audit: min_pulse_width at each step` | worst <= 5 ps vs independent search | not built | 5 ps | No pulse-width search yet (issue 6), hence none per step; a later issue builds it. |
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
| `not built: planted faults on each new arc kind: rise/fall swap` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | G5 plants faults on dfxtp_1's arcs only; a later issue builds it. |
| `not built: planted faults on each new arc kind: unit off by 1000` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | As above; a later issue builds it. |
| `not built: planted faults on each new arc kind: wrong timing sense on a clear arc` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | OpenSTA ignores timing_sense on rising_edge arcs, so on dfxtp_1 no STA value catches it; needs a clear arc (issue 6). |
| `not built: planted faults on each new arc kind: one transistor's length doubled` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | G5's netlist fault runs on dfxtp_1 only; a later issue builds it. |
