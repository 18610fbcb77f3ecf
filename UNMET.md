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
go). No release is cut while this list holds a row.

Gate rows measured on sky130A with the combined models, extracted dfxtp_1, 2026-12-17, under
the conditions record each Liberty states (build/report.md).

## Gates

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted rise_transition` | median \|err\| <= 10 % vs kit | +14.6 % | 20 % | Model files. The combined (continuous) pfet_01v8_hvt drives the 1 um output pull-up about 13 % weaker than the binned model of libs.tech/ngspice: the same extracted netlist on the binned models gives rise_transition +1.1 % but fall_transition -13.5 % and cell_fall -4.3 % (measured here on the 3x3 grid). The shipped tables match neither installed model set on both edges; not fixable by a netlist or threshold change (thresholds 20/80 and derate 1.0 are the header's; load is total_output_net_capacitance). |
| `G3 extracted setup_rising rise_constraint` | median \|err\| <= 10 % vs kit | +18.8 % | 20 % | Setup is 7 to 39 ps longer than shipped at all 9 kit points (73.7 ps against 50.8 ps at CLK 0.01, D 0.01 ns; 86.5 against 50.4 ps at CLK 1.5, D 0.5 ns): the master latch is slower with the extracted parasitics (the plain netlist's signed median is -6.9 %). The brief states this gap (the kit's setup 10-100 ps smaller than a faithful ngspice run on an extracted netlist). References under 100 ps count as 100 ps (limits.G3_CONSTRAINT_FLOOR_S, that gap); without the floor the median is 22.9 %. The kit does not state its constraint load: 9 fF on Q instead of 0.5 fF moves setup from 73.3 to 64.9 ps at (0.01, 0.01) ns. |
| `G3 extracted setup_rising fall_constraint` | median \|err\| <= 10 % vs kit | +12.7 % | 20 % | As above: setup 11 to 73 ps longer than shipped at every kit point (the largest 476 against 404 ps at CLK 1.5, D 1.5 ns). |
| `G3 extracted hold_rising rise_constraint` | median \|err\| <= 10 % vs kit | -11.1 % | 20 % | Differences of -32 to +25 ps against references of -186 to +58 ps (signed median -4.0 %): hold 25.5 ps against 57.9 ps shipped at CLK 1.5, D 0.01 ns, 100 ps floor as above. |
| `G3 plain cell_rise` | median \|err\| <= 25 % vs kit | -28.4 % | 50 % | The kit's spice/ netlist has no junction areas (AD/AS/PD/PS = 0) and no wiring. With the standard single-finger diffusion geometry added (ad = as = 0.29 um x W) cell_rise moves to -19.0 % and cell_fall to -30.3 % (report: plain+junctions, 3x3 subset); the extracted netlist's parasitic capacitors bring them to +1.8 % and +3.8 % on the 7x7 index. The Liberty is written from the extracted netlist. |
| `G3 plain cell_fall` | median \|err\| <= 25 % vs kit | -37.9 % | 50 % | As for cell_rise. |
| `G3 plain setup_rising rise_constraint` | median \|err\| <= 25 % vs kit | -27.8 % | 50 % | No parasitics: single points -70 % to +89 % of the 100 ps floor or the reference; signed median -6.9 %. |
| `G3 plain hold_rising rise_constraint` | median \|err\| <= 25 % vs kit | -38.4 % | 50 % | No parasitics: single points to -101 %; signed median -3.5 %. |
| `G4 tt_025C_1v80 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 5.8 ps | 10 ps | Interpolation at (0.25, 0.1) ns, between the 0.1224745 and 0.5 ns CLK points and the 0.01 and 0.1224745 ns D points of the 5x5 index: setup is curved there (53.5 ps in the table against 47.7 ps searched). On the grid the independent search agrees within 0.7 ps (G7), and at (1.0, 0.75) ns within 0.4 ps. Met with a denser index below 0.5 ns (each added slew costs 9 more bisections per arc and point). |
| `G4 tt_025C_1v80 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 7.9 ps | 10 ps | As above (94.5 ps in the table against 86.6 ps searched at (0.25, 0.1) ns). |
| `G4 tt_025C_1v80 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 6.0 ps | 10 ps | As above (-17.4 ps against -11.4 ps at (0.25, 0.1) ns). |

## Items of the brief not built yet

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `not built: cell sdfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (scan/enable flop); issue 7 builds it. |
| `not built: cell edfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (scan/enable flop); issue 7 builds it. |
| `not built: cell dlxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlrtn_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 7 builds it. |
| `not built: cell dlclkp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: cell sdlclkp_2` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 8 builds it. |
| `not built: arc type falling_edge` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no falling-edge deck (latches, dlrtn_1); issue 7 builds it. |
| `not built: arc type combinational` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no combinational deck (latch D->Q, clock-gate paths); issue 7 builds it. |
| `not built: arc type setup_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
| `not built: arc type hold_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 7 builds it. |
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
