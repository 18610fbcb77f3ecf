# cellar-watch

A QA tool for library and timing engineers: it characterises sky130_fd_sc_hd sequential
cells with ngspice 45 at supplies below every shipped corner, writes Liberty that OpenSTA
and Yosys read, and states findings a designer can act on.

Today it carries `sky130_fd_sc_hd__dfxtp_1` from the kit's layout to a signed-off Liberty at
P1 = tt, 25 C, 1.80 V (the shipped `tt_025C_1v80`) and P2 = tt, 25 C, 0.90 V (below every
shipped corner), on the shipped 7x7 delay index, under conditions each Liberty states.
Everything of the brief not built yet is a row of `UNMET.md`.

## Set-up (two commands on a fresh machine)

<!-- main-command -->
    make

characterises the embedded default (dfxtp_1 at P1 and P2), writes one Liberty per cell and
point (`build/lib/cells/dfxtp_1__tt_025C_1v80.lib`, `..._0v90.lib`), merges them per point
by group (`build/lib/cellar_watch__tt_025C_1v80.lib`, ...), runs every sign-off gate and
writes `build/report.md` (exit 1 if a gate fails that `UNMET.md` does not list).
`make -j2` writes the two points' Liberty side by side (they share one extraction).

<!-- test-command -->
    make test

runs the tests (pytest), including every gate live on ngspice, Magic, Netgen, OpenSTA and
Yosys. `.ci/run` installs what it needs, runs exactly this command and prints the one
list of figures not yet met, `UNMET.md`.

Needs: the `chip` machine's tools on PATH (ngspice 45 with libngspice, sta, yosys, magic,
netgen), sky130A under `$PDK_ROOT` (default /opt/pdk; `$PDK` selects the kit, only sky130A
is known: any other is a `nokit` error), Python 3.11. Python packages: numpy, scipy,
pandas, liberty-parser, joblib, pytest (installed into `.venv` by `make`).
spicelib is not used: ngspice runs through its own shared library (libngspice, by ctypes)
so that one process loads the models once and reruns many points.

## How it works

- **Kit** (`cellar_watch/kit.py`): sky130A under `$PDK_ROOT`; models from
  `libs.tech/combined/sky130.lib.spice`.
- **Layout and LVS** (`layout.py`): Magic `extract all` (default options) and
  `ext2spice cthresh 0`, run in the output folder; Netgen LVS against the kit's spice/
  netlist, the verdict read from Netgen's output ("Circuits match uniquely", no
  property errors), never its exit code.
- **Header** (`liberty.py`): the shipped `tt_025C_1v80` Liberty is read with liberty-parser
  for units, thresholds, slew derate, the pushout criterion
  (`violation_delay_degrade_pct` 10) and the cell's groups and pins; its tables are read
  only by the comparison gate (G3).
- **Decks** (`templates/clk2q.sp`, `templates/constraint.sp`): dumb files with `@name@`
  parameters (undefined or unused is an error). The stimulus follows the header: the full
  ramp is slew / (upper - lower threshold) and an event is placed at its threshold crossing.
- **Workers** (`worker.py`, `characterise.py`): one run folder per job (job.json, the deck
  and its parameters, results.json with the trail of every transient); joblib runs one
  worker process per job, each loading the models once and altering sources and load
  between points; `num_threads=1`. tmax is tied to the measured Q transition (20 points
  per transition for the CLK->Q tables, 5 for constraint probes). "Timestep too small" is
  retried with the constrained pin's PWL corners shifted by 0.13 ps, up to 3 times; a run
  that still fails is a finding, never a value. The CLK->Q window grows by doubling, by
  count; the constraint window is a stated condition and never grows.
- **Reuse** (`characterise.run_jobs`): a run folder is reused only when its inputs key
  (`inputs.json`: sha256 of the job, the worker's code `worker.py bisect.py stimulus.py
  ngspice.py render.py`, its deck templates, the netlist's content and the model file) is
  unchanged. The extracted netlist is reused when the layout, tech files and extraction
  code are unchanged (a lock lets `make -j` share it); LVS runs every time.
- **Stated conditions** (`conditions.py`): one record per point, written as a comment
  block at the top of each Liberty (and in the report): the load on Q while constraints
  are searched (0.5 fF, the smallest of the index), the response window W (2 ns x
  (1.80 V / V)^4.5: 2 ns at 1.80 V, 45.25 ns at 0.90 V; more than twice the slowest relaxed
  clk-to-q, 0.45 ns and 7.7 ns), the clock schedule (50 % duty,
  half period W + CLK ramp + 2 D ramps, a precondition edge, the measured edge 2 half
  periods later), D's history (setup: D holds its previous value from the DC point; hold:
  D takes the captured value at the falling edge before the measured edge), the relaxed
  and wrong-side offsets, the pushout and rail criteria, the bisection tolerance and the
  pin-capacitance slew. At 0.90 V a constraint depends on these (65 ps between 0.5 and
  3.4 fF on Q; +6 ps per doubling of the half period), so the independent decks read the
  record back from the file under test and build the same schedule with their own code.
- **Grids**: CLK->Q on the shipped 7x7 index (slews 0.01-1.5 ns, loads 0.0005 pF to the
  pin's max_capacitance); constraints on the shipped 0.01/0.5/1.5 ns axes plus, on both,
  the delay index's middle slew 0.1224745 ns and the geometric middle of 0.5-1.5 ns,
  0.8660254 ns (5x5): on the shipped 3-point axes OpenSTA's interpolation missed the
  independent search by 16 ps at (0.25, 0.1) ns at 1.80 V, and with only 0.1224745 added,
  by 18 ps at (1.0, 0.75) ns at 0.90 V. The plain
  netlist's G3 run uses the shipped 3x3 constraint index (G3 compares only the kit's
  points); the junction study and the planted nfet fault use the 3x3 subset of the delay
  index.
- **Setup and hold** (`bisect.py`): the bracket is checked first (the cell captures and
  retains with D a half period from the edge and fails with D on the wrong side, else
  the point is a "does not latch" finding), then bisection to 1 ps on the D-to-CLK
  offset; a point passes when clk-to-q is at most 10 % over the relaxed run's and Q
  ends at the correct rail (within 10 % of the supply). The constraint probes load Q with
  the smallest load of the index (0.5 fF).
- **Input pin capacitance**: the charge CLK's or D's source delivers over its own ramp
  (0 to 100 %, at the middle CLK->Q slew, the other input low), divided by the supply:
  `rise_capacitance`, `fall_capacitance`, and `capacitance` as their mean. The
  independent deck (`direct_arc.direct_pin_charge`) measures the same definition with its
  own ammeter and integration; the two agree within 0.27 %, so G7 holds them to 1 %,
  which tells rise from fall (they differ by 12-14 % at 1.80 V and 1.7-2.0 % at 0.90 V).
- **Liberty** (`liberty.py`): a small object model and a deterministic writer; merge by
  group refusing fragments whose units, thresholds, operating conditions or templates
  differ.
- **Findings** (`build/report.md`): sentences with numbers, e.g. how far a clk-to-q derate
  from 1.80 V to 0.90 V falls short of each constraint, and how a 0.90 V constraint grows
  with the time D held its previous value.

Outputs: `build/lib/` (Liberty), `build/report.md`, `build/gates.json` (every gate with
its measured value, limit and rows), `build/runs/<cell>/<point>/<netlist>/<job>/` (deck,
parameters, results with the trail of every transient), `build/direct/` (the independent
decks' runs), `build/sta/`, `build/yosys/`.
- **Gates** (`signoff.py`, `gates.py`, `limits.py`): G1 OpenSTA, G2 Yosys, G3 kit
  comparison, G4 direct runs against OpenSTA at unseen points, G5 planted faults, G7 each
  entry type against an independent deck (`direct.py`, `direct_arc.py` and
  `templates/direct_*.sp`: their own stimulus, measurements and search, no shared code
  path). G7's timing_type and timing_sense are observed, not assumed: the arc deck puts
  D opposite Q at every clock edge, rising and falling, and reads which edges move Q and
  which way. `tests/test_signoff.py` names every gate the cell's arcs and the gate kinds
  call for; a gate that did not run fails the suite.
- **Planted faults (G5)**: each fault (rise/fall tables swapped, time unit off by 1000,
  falling_edge, a wrong timing_sense, rise/fall capacitance swapped, the output nfet's
  length doubled) and a null fault (an unchanged copy) run through the same rows as the
  good library: OpenSTA's CLK->Q and setup/hold at on-grid points, the pin capacitances
  and the observed arc attributes, each against the independent runs. A fault is caught
  only by a row that passes on the good library and fails by a value on the faulted one;
  the good library's rows are a gate of their own (the control) and the null fault must
  not be caught. OpenSTA ignores timing_sense on rising_edge arcs, so the wrong sense is
  caught by the observed sense, not by an STA value (`UNMET.md` keeps that row for a
  clear arc).

## Unmet figures

Every figure of the issues not yet met is a row of `UNMET.md`: a gate row with its measured
value, an interim bound of at most twice the figure and the measured reason, or a
`not built: <item>` row for each cell, arc kind, flow step and planted fault of the brief
not built yet (46 today). `cellar_watch/unmet.py` refuses a row without a numeric measured
value or bound, or with a bound over twice its figure; a listed gate past its bound, or now
passing, fails. `.ci/run` prints the list; no test is skipped anywhere else, and no release
is cut while it holds a row.
