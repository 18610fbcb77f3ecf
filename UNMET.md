# Figures not yet met

The one list: every model the sign-off withholds, by name with its measured error, and every item
not built yet. `cellar_watch/signoff/unmet.py` parses it and refuses a malformed row with the
file, line and fault. No release is cut while it holds a row.

Two kinds of row, told by the first cell:

- `` `withheld (<scope>): <model>` ``: a point, cell or arc whose model misses an accuracy gate
  (G3 against the kit, G4 and G7 against the independent decks) and is left out of the released
  Liberty (`build/lib/`; the characterised candidates stay in `build/candidates/`). Its cells: the
  model, the missed gate's figure, the measured error (past the figure, as the run measured it, to
  its last written digit), the gate that misses (in backticks, as `build/report.md` names it), and
  the measured reason. The scope says which sign-off judges the row: `make` (every arc of the cells
  in scope on its full index; `make` fails when one of its rows is wrong) or `CI block` (the CI
  sample, `make test`, on a block of each index: another model, named apart; CI fails when one of
  its rows is wrong). A model is `<point>`, `<point> <cell>` (the cell withheld whole: its
  clock-to-output arc or a pin capacitance misses) or `<point> <cell> <pin> <timing_type> from
  <related_pin>`. `cellar-watch withheld` prints the rows of a sign-off's withheld models.
- `` `not built: <item>` ``: an item of the mission or an issue not built yet, with the figure it
  will be gated at (bound = figure) and which issue builds it.

An accuracy gate never stands on the list: a model that misses is withheld and listed; every
other gate that fails fails the sign-off. The sign-off refuses a withheld model without a row, a
row whose model is released, and a row whose gate or measured error is not the run's
(`tests/test_verdict.py`, `tests/test_unmet.py`).

The runs behind the measured values: each `withheld (make)` row names its run in its reason (make
on fc9b2f0 and again on 3225064, 2026-12-18; dfxtp_1 and dfrtp_4 again by make's sign-off of those
two cells on d58094d, whose digest `tests/cases/make/gates.json` CI judges these rows against). The
`withheld (CI block)` rows are the CI sample's (`make test`, `tests/test_signoff.py`): measured on
2026-12-18 by the sample run on 58f63eb (the three RESET_B non_seq rows) and by the runs of issue
13 (the others), and measured again, to the last digit, by every CI run.

## Withheld models

| model or item | figure asked | measured | bound or gate | reason |
|---|---|---|---|---|
| `withheld (make): tt_025C_1v80 dfxtp_1 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 8.75 ps | `G4 tt_025C_1v80 dfxtp_1 CLK min_pulse_width from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 230.8 ps, the independent search 239.6 ps; on the grid the two agree within 0.39 ps (G7 tt_025C_1v80 dfxtp_1 CLK min_pulse_width from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfxtp_1 D hold_rising from CLK` | worst <= 5 ps vs independent | 5.97 ps | `G4 tt_025C_1v80 dfxtp_1 D hold_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -17.4 ps, the independent search -11.4 ps; on the grid the two agree within 0.50 ps (G7 tt_025C_1v80 dfxtp_1 D hold_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfxtp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 7.63 ps | `G4 tt_025C_1v80 dfxtp_1 D setup_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 94.2 ps, the independent search 86.6 ps; on the grid the two agree within 0.50 ps (G7 tt_025C_1v80 dfxtp_1 D setup_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfxtp_1 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 25.19 ps | `G4 tt_025C_0v90 dfxtp_1 CLK min_pulse_width from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 4494.5 ps, the independent search 4469.3 ps; on the grid the two agree within 0.53 ps (G7 tt_025C_0v90 dfxtp_1 CLK min_pulse_width from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfxtp_1 D hold_rising from CLK` | worst <= 5 ps vs independent | 6.14 ps | `G4 tt_025C_0v90 dfxtp_1 D hold_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (1.12, 1.25) ns (in the last interval of both axes, the point issue 14 adds) gives -766.8 ps, the independent search -760.6 ps, and at (1, 0.75) ns -493.5 ps against -488.3 ps; on the grid the two agree within 0.17 ps (G7 tt_025C_0v90 dfxtp_1 D hold_rising from CLK fall_constraint): the table bends between the index points around them. A denser index answers it. Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 7.69 ps | `G4 tt_025C_1v80 dfrtp_4 CLK min_pulse_width from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 350.9 ps, the independent search 358.5 ps; on the grid the two agree within 0.52 ps (G7 tt_025C_1v80 dfrtp_4 CLK min_pulse_width from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 D hold_rising from CLK` | worst <= 5 ps vs independent | 6.62 ps | `G4 tt_025C_1v80 dfrtp_4 D hold_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -11.3 ps, the independent search -4.7 ps; on the grid the two agree within 0.30 ps (G7 tt_025C_1v80 dfrtp_4 D hold_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 RESET_B removal_rising from CLK` | median \|err\| <= 10 % vs kit | 19.3 % | `G3 extracted dfrtp_4 RESET_B removal_rising from CLK rise_constraint` | median -19.3% (\|median\| 19.3%), worst -29.5% against the kit; hold-like values sit near zero with both signs (references under 100 ps count as 100 ps); the kit's hold-like tables have not been studied under our criterion (the kit-pushout study covers setup-like ones): no measured reason yet. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 10.01 ps | `G4 tt_025C_1v80 dfrtp_4 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -244.6 ps, the independent search -254.6 ps; on the grid the two agree within 0.51 ps (G7 tt_025C_1v80 dfrtp_4 RESET_B recovery_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 D setup_rising from CLK` | worst <= 5 ps vs independent | 7.30 ps | `G4 tt_025C_1v80 dfrtp_4 D setup_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 91.9 ps, the independent search 84.6 ps; on the grid the two agree within 0.25 ps (G7 tt_025C_1v80 dfrtp_4 D setup_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfrtp_4 RESET_B min_pulse_width from RESET_B` | worst <= 5 ps vs independent | 8.74 ps | `G4 tt_025C_1v80 dfrtp_4 RESET_B min_pulse_width from RESET_B fall_constraint` | OpenSTA's interpolation of the written table at the G4 slew 1.12 ns (in its last interval, the point issue 14 adds) gives 1187.8 ps, the independent search 1196.6 ps; on the grid the two agree within 0.78 ps (G7 tt_025C_1v80 dfrtp_4 RESET_B min_pulse_width from RESET_B fall_constraint): the table bends between 0.866 and 1.5 ns. A denser index answers it. (Every check of RESET_B is withheld too, which would withhold the width with them: OpenSTA reads it only while the pin keeps a timing check.) Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 18.29 ps | `G4 tt_025C_0v90 dfrtp_4 CLK min_pulse_width from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 slew 1.12 ns (in its last interval, the point issue 14 adds) gives 5265.6 ps, the independent search 5247.3 ps, and at 0.25 ns 5149.0 ps against 5133.1 ps; on the grid the two agree within 1.25 ps (G7 tt_025C_0v90 dfrtp_4 CLK min_pulse_width from CLK rise_constraint): the table bends between the index points around them. A denser index answers it. Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 D hold_rising from CLK` | worst <= 5 ps vs independent | 6.78 ps | `G4 tt_025C_0v90 dfrtp_4 D hold_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -416.4 ps, the independent search -409.6 ps; on the grid the two agree within 0.85 ps (G7 tt_025C_0v90 dfrtp_4 D hold_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 9.84 ps | `G4 tt_025C_0v90 dfrtp_4 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (1.12, 1.25) ns (the point issue 14 adds) gives -3354.5 ps, the independent search -3344.6 ps, and at (0.25, 0.1) ns -2478.2 ps against -2468.5 ps; on the grid they disagree too, by up to 8.65 ps (G7 tt_025C_0v90 dfrtp_4 RESET_B recovery_rising from CLK rise_constraint misses as well): the search itself differs between the two implementations there, not only the table's bend. Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 RESET_B min_pulse_width from RESET_B` | worst <= 5 ps vs independent | 18.37 ps | `G4 tt_025C_0v90 dfrtp_4 RESET_B min_pulse_width from RESET_B fall_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 10260.3 ps, the independent search 10241.9 ps; on the grid the two agree within 2.59 ps (G7 tt_025C_0v90 dfrtp_4 RESET_B min_pulse_width from RESET_B fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. The same figure again by make's sign-off of dfxtp_1 and dfrtp_4 on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 D setup_rising from CLK` | worst <= 5 ps vs independent | 6.48 ps | `G4 tt_025C_0v90 dfrtp_4 D setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (1.12, 1.25) ns (in the last interval of both axes, the point issue 14 adds) gives 2261.3 ps, the independent search 2254.8 ps; on the grid the two agree within 0.54 ps (G7 tt_025C_0v90 dfrtp_4 D setup_rising from CLK rise_constraint): the table bends between 0.866 and 1.5 ns. A denser index answers it. Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfrtp_4 RESET_B removal_rising from CLK` | worst <= 5 ps vs independent | 9.49 ps | `G4 tt_025C_0v90 dfrtp_4 RESET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (1.12, 1.25) ns (in the last interval of both axes, the point issue 14 adds) gives 6529.5 ps, the independent search 6520.0 ps; on the grid the two agree within 3.21 ps (G7 tt_025C_0v90 dfrtp_4 RESET_B removal_rising from CLK rise_constraint): the table bends between 0.866 and 1.5 ns. A denser index answers it. Measured by make's sign-off of dfxtp_1 and dfrtp_4 (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on make's candidates) on d58094d, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 9.97 ps | `G4 tt_025C_1v80 dfbbp_1 CLK min_pulse_width from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 388.2 ps, the independent search 378.3 ps; on the grid the two agree within 0.65 ps (G7 tt_025C_1v80 dfbbp_1 CLK min_pulse_width from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 11.54 ps | `G4 tt_025C_1v80 dfbbp_1 D setup_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 172.0 ps, the independent search 160.5 ps; on the grid the two agree within 0.68 ps (G7 tt_025C_1v80 dfbbp_1 D setup_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 D hold_rising from CLK` | median \|err\| <= 10 % vs kit | 15.5 % | `G3 extracted dfbbp_1 D hold_rising from CLK fall_constraint` | median -15.5% (\|median\| 15.5%), worst -47.2% against the kit; hold-like values sit near zero with both signs (references under 100 ps count as 100 ps); the kit's hold-like tables have not been studied under our criterion (the kit-pushout study covers setup-like ones): no measured reason yet. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 Q_N clear from SET_B` | median \|err\| <= 10 % vs kit | 11.3 % | `G3 extracted dfbbp_1 Q_N clear from SET_B fall_transition` | median -11.3% (\|median\| 11.3%), worst -17.0% against the kit, measured with the other asynchronous pin inactive (docs/criteria.md); the kit states no scenario; no measured reason for the gap yet. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK` | worst <= 5 ps vs independent | 7.38 ps | `G4 tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -10.7 ps, the independent search -3.4 ps; on the grid the two agree within 0.54 ps (G7 tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 SET_B recovery_rising from CLK` | median \|err\| <= 20 % vs kit | 43.4 % | `G3 extracted dfbbp_1 SET_B recovery_rising from CLK rise_constraint` | median +43.4% (\|median\| 43.4%), worst +94.9% against the kit, past the class figure 20 %: at the kit's values the independent decks measure Q pushed out 15% to 25% (median 21%) against the header's 10 %, and the flop does not capture at 0 of 9 points (report, 'Kit pushout'). Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 SET_B non_seq_hold_rising from RESET_B` | median \|err\| <= 10 % vs kit | 19.2 % | `G3 extracted dfbbp_1 SET_B non_seq_hold_rising from RESET_B rise_constraint` | median -19.2% (\|median\| 19.2%), worst -63.8% against the kit; hold-like values sit near zero with both signs (references under 100 ps count as 100 ps); the kit's hold-like tables have not been studied under our criterion (the kit-pushout study covers setup-like ones): no measured reason yet. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 SET_B removal_rising from CLK` | worst <= 5 ps vs independent | 6.76 ps | `G4 tt_025C_1v80 dfbbp_1 SET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 160.4 ps, the independent search 167.2 ps; on the grid the two agree within 0.44 ps (G7 tt_025C_1v80 dfbbp_1 SET_B removal_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 8.18 ps | `G4 tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 29.5 ps, the independent search 21.3 ps; on the grid the two agree within 0.59 ps (G7 tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 5.54 ps | `G4 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 2689.6 ps, the independent search 2684.0 ps; on the grid the two agree within 2.36 ps (G7 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 D hold_rising from CLK` | worst <= 5 ps vs independent | 7.21 ps | `G4 tt_025C_0v90 dfbbp_1 D hold_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (1, 0.75) ns gives -4580.0 ps, the independent search -4587.3 ps; on the grid the two agree within 1.80 ps (G7 tt_025C_0v90 dfbbp_1 D hold_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 6.02 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 2786.8 ps, the independent search 2780.8 ps; on the grid the two agree within 3.64 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK` | worst <= 5 ps vs independent | 9.31 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -1226.5 ps, the independent search -1217.1 ps; on the grid the two agree within 4.72 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B` | worst <= 5 ps vs independent | 8.36 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 5083.2 ps, the independent search 5074.8 ps; on the grid the two agree within 1.33 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 SET_B non_seq_setup_rising from RESET_B` | worst <= 5 ps vs independent | 7.77 ps | `G4 tt_025C_0v90 dfbbp_1 SET_B non_seq_setup_rising from RESET_B rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 2194.2 ps, the independent search 2186.4 ps; on the grid they disagree too (G7): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 SET_B min_pulse_width from SET_B` | worst <= 5 ps vs independent | 18.48 ps | `G4 tt_025C_0v90 dfbbp_1 SET_B min_pulse_width from SET_B fall_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 7681.1 ps, the independent search 7662.6 ps; on the grid the two agree within 1.62 ps (G7 tt_025C_0v90 dfbbp_1 SET_B min_pulse_width from SET_B fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 dfbbp_1 SET_B non_seq_hold_rising from RESET_B` | worst <= 5 ps vs independent | 23.61 ps | `G4 tt_025C_0v90 dfbbp_1 SET_B non_seq_hold_rising from RESET_B rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -1522.6 ps, the independent search -1499.0 ps; on the grid the two agree within 2.72 ps (G7 tt_025C_0v90 dfbbp_1 SET_B non_seq_hold_rising from RESET_B rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 8.57 ps | `G4 tt_025C_1v80 sdfxtp_1 D setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 112.0 ps, the independent search 103.4 ps; on the grid the two agree within 0.27 ps (G7 tt_025C_1v80 sdfxtp_1 D setup_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 D hold_rising from CLK` | median \|err\| <= 10 % vs kit | 16.0 % | `G3 extracted sdfxtp_1 D hold_rising from CLK rise_constraint` | median -16.0% (\|median\| 16.0%), worst -41.5% against the kit; hold-like values sit near zero with both signs (references under 100 ps count as 100 ps); the kit's hold-like tables have not been studied under our criterion (the kit-pushout study covers setup-like ones): no measured reason yet. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 SCE hold_rising from CLK` | median \|err\| <= 10 % vs kit | 15.6 % | `G3 extracted sdfxtp_1 SCE hold_rising from CLK fall_constraint` | median +15.6% (\|median\| 15.6%), worst +30.7% against the kit; hold-like values sit near zero with both signs (references under 100 ps count as 100 ps); the kit's hold-like tables have not been studied under our criterion (the kit-pushout study covers setup-like ones): no measured reason yet. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 9.60 ps | `G4 tt_025C_1v80 sdfxtp_1 CLK min_pulse_width from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 227.6 ps, the independent search 237.2 ps; on the grid the two agree within 0.49 ps (G7 tt_025C_1v80 sdfxtp_1 CLK min_pulse_width from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 SCD setup_rising from CLK` | worst <= 5 ps vs independent | 8.78 ps | `G4 tt_025C_1v80 sdfxtp_1 SCD setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 135.0 ps, the independent search 126.2 ps; on the grid the two agree within 0.64 ps (G7 tt_025C_1v80 sdfxtp_1 SCD setup_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_1v80 sdfxtp_1 SCE setup_rising from CLK` | worst <= 5 ps vs independent | 12.26 ps | `G4 tt_025C_1v80 sdfxtp_1 SCE setup_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 199.6 ps, the independent search 187.3 ps; on the grid the two agree within 0.82 ps (G7 tt_025C_1v80 sdfxtp_1 SCE setup_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 CLK min_pulse_width from CLK` | worst <= 5 ps vs independent | 25.30 ps | `G4 tt_025C_0v90 sdfxtp_1 CLK min_pulse_width from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point 0.25 ns gives 4592.2 ps, the independent search 4566.9 ps; on the grid the two agree within 0.70 ps (G7 tt_025C_0v90 sdfxtp_1 CLK min_pulse_width from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 D hold_rising from CLK` | worst <= 5 ps vs independent | 5.57 ps | `G4 tt_025C_0v90 sdfxtp_1 D hold_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -771.4 ps, the independent search -765.8 ps; on the grid the two agree within 0.70 ps (G7 tt_025C_0v90 sdfxtp_1 D hold_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 SCD setup_rising from CLK` | worst <= 5 ps vs independent | 5.99 ps | `G4 tt_025C_0v90 sdfxtp_1 SCD setup_rising from CLK fall_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives 11281.6 ps, the independent search 11275.6 ps; on the grid the two agree within 0.79 ps (G7 tt_025C_0v90 sdfxtp_1 SCD setup_rising from CLK fall_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 SCD hold_rising from CLK` | worst <= 5 ps vs independent | 5.93 ps | `G4 tt_025C_0v90 sdfxtp_1 SCD hold_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -931.6 ps, the independent search -925.7 ps; on the grid the two agree within 0.56 ps (G7 tt_025C_0v90 sdfxtp_1 SCD hold_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 SCE setup_rising from CLK` | worst <= 5 ps vs independent | 5.09 ps | `G4 tt_025C_0v90 sdfxtp_1 SCE setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (1, 0.75) ns gives 10847.4 ps, the independent search 10852.5 ps; on the grid the two agree within 1.65 ps (G7 tt_025C_0v90 sdfxtp_1 SCE setup_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (make): tt_025C_0v90 sdfxtp_1 SCE hold_rising from CLK` | worst <= 5 ps vs independent | 5.35 ps | `G4 tt_025C_0v90 sdfxtp_1 SCE hold_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns gives -812.3 ps, the independent search -817.7 ps; on the grid the two agree within 1.05 ps (G7 tt_025C_0v90 sdfxtp_1 SCE hold_rising from CLK rise_constraint): the table bends between the index points around it. A denser index answers it. Measured by make on fc9b2f0, 2026-12-18. |
| `withheld (CI block): tt_025C_1v80 dfbbp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 5.53 ps | `G4 tt_025C_1v80 dfbbp_1 D setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives 54.5 ps, the independent search 49.0 ps; on the grid the two agree within 0.25 ps (G7 tt_025C_1v80 dfbbp_1 D setup_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 8.05 ps | `G4 tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives 29.4 ps, the independent search 21.3 ps; on the grid the two agree within 0.26 ps (G7 tt_025C_1v80 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK` | worst <= 5 ps vs independent | 7.40 ps | `G4 tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives -10.8 ps, the independent search -3.4 ps; on the grid the two agree within 0.41 ps (G7 tt_025C_1v80 dfbbp_1 RESET_B removal_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 5.93 ps | `G4 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives 2689.9 ps, the independent search 2684.0 ps; on the grid the two agree within 2.10 ps (G7 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK` | worst <= 5 ps vs independent | 6.08 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives 2786.9 ps, the independent search 2780.8 ps; on the grid the two agree within 1.92 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B recovery_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK` | worst <= 5 ps vs independent | 9.58 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.25, 0.1) ns, inside the index cell 0.12-0.5 ns x 0.01-0.12 ns, gives -1226.7 ps, the independent search -1217.1 ps; on the grid the two agree within 4.72 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B removal_rising from CLK rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there); at 0.90 V the removal is also window-bound (item: constraints judged on a settled outcome). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B` | worst <= 5 ps vs independent | 8.36 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint` | OpenSTA's interpolation of the written table at the G4 slew 0.25 ns, between the index points 0.12 and 0.5 ns, gives 5083.2 ps, the independent search 5074.8 ps; on the grid the two agree within 1.33 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B min_pulse_width from RESET_B fall_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it (make's full index has the same interval there). Measured by make test on 46bda7c, 2026-12-17. |
| `withheld (CI block): tt_025C_1v80 dfbbp_1 RESET_B non_seq_hold_rising from SET_B` | worst <= 5 ps vs independent | 5.50 ps | `G4 tt_025C_1v80 dfbbp_1 RESET_B non_seq_hold_rising from SET_B rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.273, 0.349) ns (in the last interval of both axes of the block, the point issue 14 adds), inside the index cell 0.12-0.5 ns x 0.12-0.5 ns, gives 186.6 ps, the independent search 181.1 ps; on the grid the two agree within 0.09 ps (G7 tt_025C_1v80 dfbbp_1 RESET_B non_seq_hold_rising from SET_B rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 RESET_B non_seq_setup_rising from SET_B` | worst <= 5 ps vs independent | 23.05 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B non_seq_setup_rising from SET_B rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.273, 0.349) ns (in the last interval of both axes of the block, the point issue 14 adds), inside the index cell 0.12-0.5 ns x 0.12-0.5 ns, gives -1601.6 ps, the independent search -1578.6 ps; on the grid the two agree within 0.24 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B non_seq_setup_rising from SET_B rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it. |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 RESET_B non_seq_hold_rising from SET_B` | worst <= 5 ps vs independent | 5.68 ps | `G4 tt_025C_0v90 dfbbp_1 RESET_B non_seq_hold_rising from SET_B rise_constraint` | OpenSTA's interpolation of the written table at the G4 point (0.273, 0.349) ns (in the last interval of both axes of the block, the point issue 14 adds), inside the index cell 0.12-0.5 ns x 0.12-0.5 ns, gives 2245.4 ps, the independent search 2239.8 ps; on the grid the two agree within 0.52 ps (G7 tt_025C_0v90 dfbbp_1 RESET_B non_seq_hold_rising from SET_B rise_constraint): the table bends between the block's points 0.12 and 0.5 ns. A denser index answers it. |

## Items not built yet

| model or item | figure asked | measured | bound or gate | reason |
|---|---|---|---|---|
| `not built: cell edfxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Characterised (DE with D opposite to Q, both ways; G2 maps an enable register onto it), not in make's cells: the independent decks of its CLK->Q, min_pulse_width and pin capacitance do not evaluate a next_state that reads the state; issue 7. |
| `not built: cell dlxtp_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 19 or 20 builds it. |
| `not built: cell dlrtn_1` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (latch); issue 19 or 20 builds it. |
| `not built: cell dlclkp_4` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 21 or 22 builds it. |
| `not built: cell sdlclkp_2` | median \|err\| <= 10 % vs kit | not built | 10 % | Not characterised (clock gate); issue 21 or 22 builds it. |
| `not built: arc type falling_edge` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no falling-edge deck (latches, dlrtn_1); issue 19 or 20 builds it. |
| `not built: arc type combinational` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no combinational deck (latch D->Q, clock-gate paths); issue 19 or 20 builds it. |
| `not built: arc type setup_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 19 or 20 builds it. |
| `not built: arc type hold_falling` | median \|err\| <= 10 % vs kit | not built | 10 % | Not written: no constraint deck on a falling edge (latches); issue 19 or 20 builds it. |
| `not built: make's sign-off on issue 14's gates for dfbbp_1 and sdfxtp_1 (G4's point in the last interval of both axes, G1's read order, G5 judged on each fault's target and the netlist fault at 0.90 V)` | worst <= 5 ps vs independent | not built | 5 ps | make's characterisation takes about 7 core-hours; in the session of 2026-12-18 4 of its 8 candidates finished (dfxtp_1 and dfrtp_4 at both points), and make's sign-off of those two (`cellar-watch signoff --cell dfxtp_1 --cell dfrtp_4` on d58094d) passed every gate but the accuracy gates whose models are withheld, each with its row above (two more withheld and four rows changed by the new G4 point). The `withheld (make)` rows of dfbbp_1 and sdfxtp_1 are make's on 3225064: on the CI block the new G4 point withheld three more dfbbp_1 arcs, so make may withhold more of them and exit 1 until each has its row. G1 and G2 on make's released files of all four run in CI (tests/test_make_cells.py). |
| `not built: a recorded run for each figure README.md and docs/criteria.md mark 'the run is not recorded'` | <= 10 % (G3 sign-off figure; the issue gives none) | not built | 10 % | Issue 14 asks that every figure name the run that made it; 42 figures (README: 8, docs/criteria.md: 29, limits.py comments: 5) first appear in commits of 2026-12-17 whose runs were not kept. Each says so in place with the commit it first appears in; each is to be measured again by a named run (or dropped). |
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
