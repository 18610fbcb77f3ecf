# Figures not yet met

The one list. A row names the gate exactly as `build/report.md` and `build/gates.json`
name it, the figure the issue asks for, the value measured here, an interim bound (at most
twice the issue's figure, for a class of arcs, with a measured reason; `-` for none) and
the reason. `tests/test_signoff.py` checks that every listed gate still fails at the
issue's figure (a met figure must leave the list), stays within its interim bound, and that
every other gate passes. No release is cut while this list holds a row.

Measured on sky130A with the combined models, extracted dfxtp_1, 2026-12-16.

| gate | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted rise_transition` | median \|err\| <= 10 % vs kit | +14.6 % | 20 % | Model files. The combined (continuous) pfet_01v8_hvt drives the 1 um output pull-up about 13 % weaker than the binned model of libs.tech/ngspice: the same extracted netlist on the binned models gives rise_transition +1.1 % but fall_transition -13.5 % and cell_fall -4.3 % (measured here on the 3x3 grid). The shipped tables match neither installed model set on both edges; not fixable by a netlist or threshold change (thresholds 20/80 and derate 1.0 are the header's; load is total_output_net_capacitance). |
| `G3 extracted setup_rising rise_constraint` | median \|err\| <= 10 % vs kit | +22.9 % | - | Setup is 7 to 36 ps longer than shipped at every point (master latch slower with the extracted parasitics; the plain netlist gives -8 % median); relative error against near-zero references (-18 ps, -45 ps at CLK 0.5/1.5 ns, D 0.01 ns) is -99 % to +103 % at single points. Loading Q with 9 fF instead of 0.5 fF moves setup from 73.3 to 64.9 ps at (0.01, 0.01) ns: the shipped tables do not state their constraint load. |
| `G3 extracted setup_rising fall_constraint` | median \|err\| <= 10 % vs kit | +12.7 % | 20 % | As above: setup 4 to 73 ps longer than shipped; +174 % at the near-zero reference (-10.8 ps at CLK 0.5, D 0.01 ns). |
| `G3 extracted hold_rising rise_constraint` | median \|err\| <= 10 % vs kit | 11.4 % | 20 % | Near-zero references (hold 26 ps against 58 ps shipped at CLK 1.5, D 0.01 ns) dominate the median; absolute differences -32 to +25 ps. |
| `G3 plain cell_rise` | median \|err\| <= 25 % vs kit | -28.4 % | 50 % | The kit's spice/ netlist has no junction areas (AD/AS/PD/PS = 0) and no wiring. With the standard single-finger diffusion geometry added (ad = as = 0.29 um x W) cell_rise moves to -19.1 % and cell_fall to -30.3 % (report: plain+junctions); the extracted netlist's 90 parasitic capacitors bring them to +2.6 % and +0.3 %. The Liberty is written from the extracted netlist. |
| `G3 plain cell_fall` | median \|err\| <= 25 % vs kit | -38.5 % | 50 % | As for cell_rise. |
| `G3 plain setup_rising rise_constraint` | median \|err\| <= 25 % vs kit | 39.9 % | 50 % | No parasitics plus near-zero references (single points -99 % to +196 %); signed median -8 %. |
| `G3 plain hold_rising rise_constraint` | median \|err\| <= 25 % vs kit | 42.3 % | 50 % | No parasitics plus near-zero references (single points to -184 %); signed median -6 %. |
| `G4 tt_025C_1v80 cell_rise` | worst <= max(5 %, 2 ps) vs direct | 9.2 % | 10 % | Bilinear interpolation on the 3x3 subset: the slew axis jumps from 0.122 to 1.5 ns and clk-to-q is convex in slew, so at 0.6 ns slew the table reads 40 ps (9.2 %) under the direct run, while on the grid the written values agree with the independent deck within 0.1 % (G7). Met when the index rule gives back the 7-point slew axis. |
| `G4 tt_025C_1v80 cell_fall` | worst <= max(5 %, 2 ps) vs direct | 9.4 % | 10 % | As for cell_rise (41 ps at 0.6 ns slew, 3 fF). |
| `G4 tt_025C_1v80 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 9.7 ps | - | Interpolation on the 0.01/0.5/1.5 ns constraint index at (0.25, 0.1) ns; on the grid the independent search agrees within 0.4 ps (G7). |
| `G4 tt_025C_1v80 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 15.8 ps | - | As above (102.5 ps in the table vs 86.8 ps direct at (0.25, 0.1) ns). |
| `G4 tt_025C_1v80 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 10.0 ps | - | As above (at (0.25, 0.1) ns). |
| `G4 tt_025C_0v90 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 8.8 ps | - | At 0.9 V setup and hold depend on how long D held its previous value: the same bisection gives setup_rising fall_constraint 6448, 6456, 6462, 6468 and 6474 ps at (1.5, 1.5) ns as the clock's half period before the measured edge grows 30, 53, 98, 189 and 370 ns, about +6 ps per doubling with no sign of converging (the report's history finding repeats three of these live). The pushout point lies on the metastable slope, where clk-to-q moves about 12 ps per ps of D offset. The independent deck runs its own clock schedule; off the grid the 3-point constraint index adds the interpolation error seen at P1. |
| `G4 tt_025C_0v90 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 16.1 ps | - | As above. |
| `G4 tt_025C_0v90 hold_rising rise_constraint` | worst <= 5 ps vs independent search | 10.1 ps | - | As above. |
| `G4 tt_025C_0v90 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 15.8 ps | - | As above. |
| `G7 tt_025C_0v90 setup_rising rise_constraint` | worst <= 5 ps vs independent search | 11.8 ps | - | On the whole 0.9 V grid: the clock-history dependence above; the two decks differ by 0.1 % to 0.6 % of values of 0.9 to 2.9 ns (the whole 1.80 V grid agrees within 2.3 ps). Before its tmax was tied to tstop/1600, the independent deck (tstop/400, 250 ps) put setup_rising fall_constraint 45 ps early; at tstop/1600 and tstop/6400 it agrees with this bisection within 5 ps there. |
| `G7 tt_025C_0v90 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 7.9 ps | - | As above (7 of 9 grid points within 5 ps; 0.1 % of 5.5 to 7.4 ns). |
| `G7 tt_025C_0v90 hold_rising fall_constraint` | worst <= 5 ps vs independent search | 19.6 ps | - | As above (6 of 9 grid points within 5 ps; the worst 2 % of -0.9 ns). |
