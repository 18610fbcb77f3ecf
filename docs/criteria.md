# Stated criteria of every measurement kind (issue 6)

Both the characterisation (cellar_watch/measure) and the independent decks
(cellar_watch/independent) implement this text with their own code.  Times SI; a slew S is the
20-80 % time, the full linear ramp is S / (upper - lower) x slew_derate (S / 0.6 on hd); an
event's time is its 50 % crossing.  W = the stated window of the point (conditions record),
p = pushout (10 %), r = rail_fraction (10 %) of the supply.

## Roles read from the cell's description (Liberty ff group and pin functions)
- clock pin: the pin of `clocked_on` ("CLK": rising edge).
- asynchronous pins: the pins of `clear` and `preset` with their active level
  ("!RESET_B": RESET_B active low).  Both active: IQ = clear_preset_var1, IQ_N = clear_preset_var2
  (H = 1, L = 0).  Clear alone: IQ = 0; preset alone: IQ = 1; else a clock edge loads next_state.
- outputs: their `function` of IQ / IQ_N.  Side inputs: asynchronous pins inactive; other data
  pins at values that make next_state equal to the measured data pin.
- Every pin that is not driven by a measurement sits at its quiescent level from the DC point:
  asynchronous pins inactive, the clock low, data low.  Outputs that are not the measured one
  carry their constraint_load.

## Common schedule
H = W + full(related-pin ramp) + 2 x full(constrained/other ramp); t0 = full(related) + full(other)
+ H/4; E0 = t0 (precondition rising clock edge), E0f = E0 + H (clock falls), E1 = E0 + 2H (the
measured instant).  Edges other than the measured pin's use clk2q_d_slew.

## Edge delay (rising_edge, any output O)  [unchanged from dfxtp_1]
D rises H/2 after E0 and falls H/2 after E1; CLK rises at E0, E1, E2 (= E0 + 4H), falls H after
each.  E1 captures 1, E2 captures 0; O's cell_rise/cell_fall/transitions are read at the edge where
O moves that way.  O carries the index load.  The window doubles (by count) until O settles.

## Async delay (clear / preset on output O from pin R; one run per table rf)
The scenario is found from the roles: R moves in direction dR (positive_unate: dR = rf;
negative_unate: the other) and the other asynchronous pin sits at a constant level L from the DC
point (inactive preferred), the state before is IQ0 (loaded by the clock edge at E0 with D = IQ0
from the DC point; CLK falls at E0f), such that O is at not-rf before and at rf after R's move.
R sits at its pre-move level from the DC point and moves at E1 at the index slew.  O carries the
index load.  cell_rf: R 50 % -> O 50 %; rf_transition: O 20-80 %.  Settled: O within r of the
opposite rail just before E1 - full(R) and within r/10 of its rail at the run's end (the window
doubles, by count, until it settles).
Example, dfbbp_1 Q from SET_B preset cell_fall: RESET_B and SET_B low from the DC point (both
active: Q = H), SET_B rises at E1, Q falls.

## Constraints (setup/hold/recovery/removal/non_seq_setup/non_seq_hold, *_rising)
Constrained pin C (the pin of the timing group), related pin R (related_pin) whose rising edge is
at E1; C moves in the table's direction (rise_constraint: C rises).  Setup-like kinds (setup,
recovery, non_seq_setup): C moves at E1 - x.  Hold-like kinds (hold, removal, non_seq_hold): C
moves at E1 + x.  Relaxed: x = H (setup-like), x = H/2 (hold-like); wrong side: x = -H/2.
- setup (C data): C holds its previous value from the DC point.  hold (C data): C starts at its
  final value, takes the value to capture at E0f and leaves it at E1 + x.  CLK rises at E0, E1.
- recovery / removal (C asynchronous, its move is the release): C active from the DC point; D at
  the value opposite to C's forced state; CLK rises at E0 (ignored: C active) and E1.
- non_seq (C and R both asynchronous): both active from the DC point; R released at E1; no clock
  edge (CLK low), D low.
- Side data pins (setup/hold of a data pin C): the other data pins at the first levels under which
  next_state is C whatever the state; where other levels make next_state C's complement (a scan
  flop's select: sdfxtp_1's SCE with D=0, SCD=1 loads SCE, with D=1, SCD=0 loads !SCE), both are
  run and the table takes the worst (larger) value at each point, a point without a value in
  either stays without one (the header's default_constraint_arc_mode "worst"; the kit does not
  state its levels).  Measured on sdfxtp_1 at 1.80 V, (0.01, 0.01) ns: SCE setup rise_constraint
  148 ps loading 1 and 276 ps loading 0 (the kit: 260 ps); fall_constraint 219 and 213 ps (the
  kit: 224 ps); the run is not recorded, these figures first appear in commit c47d5b1,
  2026-12-17.  Both implementations run both (the independent one through its own wrapper's
  side ties, cellar_watch/independent/wrap.py).
- State-dependent data pin (next_state passes C only with some state: edfxtp_1's DE, with D
  opposite to Q): every data pin sits from the DC point at a level the precondition edge E0 loads
  into a known state (whatever the state before it); at E0f the other data pins take their levels
  for E1 (at clk2q_d_slew) and C, where E0 needed its other level, its pre-move level (at C's
  slew); C moves at E1 -/+ x.  The first levels, fewest E0f moves first, under which the relaxed
  and the wrong order end O differently; both outcomes (O ends 1, O ends 0) are run and the worst
  kept, as for a select.  A setup whose C moves at E0f is relaxed at x = H/2 (its E0f move would
  meet the relaxed one at H).  Measured on edfxtp_1 at 1.80 V, (0.01, 0.01) ns: DE setup
  rise_constraint 120 ps (Q ends 1) and 350 ps (Q ends 0; the kit: 282 ps), fall_constraint 182
  and 229 ps (the kit: 229 ps); DE hold rise -275 and -116 ps (the kit: -114 ps), fall -218 and
  -176 ps (the kit: -163 ps); the independent engine (direct_checks, its own levels) gives the same
  worst values (the run is not recorded: these figures first appear in commit 96d4bea, 2026-12-17).
- Observed output O: the first output (in Liberty order) whose value after the run differs between
  the relaxed and the wrong-side order of the two events, by the roles.
- Pass: (a) O within r of the relaxed outcome's rail at the run's end (E1 + H - 1 ps), towards the
  other rail only (a value beyond the rail is at it: measured on dfbbp_1 at 0.90 V, RESET_B
  removal at (0.5, 0.5) ns, Q dips by coupling to -0.0925 V at the run's end as it starts a late
  flip; with a two-sided (a) the two implementations took the dip and the rise 13 ps apart; the
  run is not recorded, these figures first appear in commit 102f967, 2026-12-17);
  (b) if in the relaxed case O changes at R's edge: O within r of the opposite rail before
  E1 - full(R) (one-sided, as in (a)), and the delay R 50 % -> O 50 % at most (1 + p) x the relaxed run's;
  (c) otherwise, if O moved at C's own edge before R's (a setup-like order that already moved it,
  e.g. dfbbp_1 SET_B released while RESET_B holds the cell): (a) alone, since the order of the two
  events shows only in the final state (measured: requiring O at its rail by E1 - full(R) instead
  gave 232.5 ps for SET_B non_seq_setup against RESET_B, where the same event pair read as
  RESET_B non_seq_hold against SET_B gives 131.1 ps; the kit states 137.5 ps for both; the run is
  not recorded, these figures first appear in commit 4d2f996, 2026-12-17);
  (d) otherwise O moves no more than r from the outcome rail towards the other rail, from
  E1 - full(R) to the end (no glitch; a coupled overshoot beyond the rail is none: measured on
  dfbbp_1 at 0.90 V, Q rises to 0.99 V near the non_seq_setup boundary; the run is not recorded,
  the figure first appears in commit bb09a94, 2026-12-17).
  The relaxed run must pass with a delay under W/2, the wrong side must fail; bisection to the
  stated tolerance (1 ps) reports the smallest passing x.

Known limit (not built: a settled-outcome check, UNMET.md): the outcome is judged at the run's
end, E1 + H - 1 ps.  Near a removal boundary at 0.90 V the flop can resolve later than that:
measured on dfbbp_1, RESET_B removal_rising at (0.5, 0.5) ns, W = 34.3 ns (H = 36.8 ns): Q holds
0 V for about 35 ns, then flips to 0.90 V, 37.2 ns after the clock edge at x = -1289 ps, 60.9 ns at
-972 ps, 90.4 ns at -850 ps; it holds 0 to 110 ns from -700 ps on.  A fit t = c - tau ln(x* - x)
gives tau = 22.7 ns and x* = -804 ps: the settled removal there is about -0.80 ns, where the
stated window gives -1.29 ns (0.49 ns optimistic).  Both implementations judge the same instant,
so they agree with each other and share this limit.  (The run of these figures is not recorded:
they first appear in commit 102f967, 2026-12-17.  W and H are the stated window's formula at
0.90 V, not measured.)

## min_pulse_width (pin P, rise_constraint = high pulse, fall_constraint = low pulse)
The pulse's 50 % crossings are w apart; its edges have the index slew; where w is shorter than the
full ramp the two ramps meet in a triangle whose 50 % crossings are still w apart.  O =
related_output_pin.
- clock high pulse: D = IQ0 from the DC point, CLK rises at E0 (loads IQ0), falls at E0f, D moves
  to not-IQ0 at E0 + H/2; the pulse rises at E1 and falls at E1 + w.  Active edge: E1.
- clock low pulse: as above, but CLK stays high from E0 and the pulse falls at E1 - w and rises at
  E1.  Active edge: E1 (the rising one).
- asynchronous low pulse: D = not-forced from the DC point, CLK rises at E0 (loads it), falls at
  E0f; the pin falls at E1 and rises at E1 + w.  Active edge: E1.
- A clock pulse is searched twice, for each value it loads (IQ0 = 0 and 1, the data pin at IQ0 from
  the DC point, moving to the other value at E0 + H/2): the value is the larger width (the
  header's default_constraint_arc_mode "worst").  Measured on dfbbp_1 at 1.80 V, 0.01 ns: the high
  pulse needs 143.6 ps to load a 1 and 203.1 ps to load a 0 (the kit states 209.3 ps; the run is
  not recorded, these figures first appear in commit bb09a94, 2026-12-17).
- The run ends at E1 + max(w, 0) + H.  Pass: O within r of the opposite rail before the active
  edge, within r of the acted value at the end (the cell completed and retained its action), and
  delay active edge 50 % -> O 50 % at most (1 + p) x the wide pulse's (w = H).  Fail side: w =
  1 ps; bisection to the stated tolerance reports the smallest passing w.

## Pin capacitance (every input pin)
Charge of the pin's source over its own 0-100 % ramp at pincap_slew, divided by the supply.  The
pin ramps away from its quiescent level (window + ramps after the DC point) and back (as long again
later); the edge of the wanted direction is measured.  The other inputs at their quiescent levels;
outputs at constraint_load.  The state the DC point gives is part of the definition: on dfbbp_1,
SET_B's falling ramp also sets Q (its switching charge is in SET_B's fall_capacitance).
