# cellar-watch

A QA tool for library and timing engineers: it characterises sky130_fd_sc_hd sequential
cells with ngspice 45 at supplies below every shipped corner, writes Liberty that OpenSTA
and Yosys read, and states findings a designer can act on.

This is the spine (issue #2): `sky130_fd_sc_hd__dfxtp_1` from the kit's layout to a
signed-off Liberty at P1 = tt, 25 C, 1.80 V (the shipped `tt_025C_1v80`) and
P2 = tt, 25 C, 0.90 V (below every shipped corner).

## Set-up (two commands on a fresh machine)

<!-- main-command -->
    make

characterises the embedded default (dfxtp_1 at P1 and P2), writes one Liberty per cell and
point (`build/lib/cells/dfxtp_1__tt_025C_1v80.lib`, `..._0v90.lib`), merges them per point
by group (`build/lib/cellar_watch__tt_025C_1v80.lib`, ...), runs every sign-off gate and
writes `build/report.md` (exit 1 if a gate fails).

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
  that still fails is a finding, never a value. Windows grow by doubling, by count.
- **Setup and hold** (`bisect.py`): the bracket is checked first (the cell captures and
  retains with D a half period from the edge and fails with D on the wrong side, else
  the point is a "does not latch" finding), then bisection to 1 ps on the D-to-CLK
  offset; a point passes when clk-to-q is at most 10 % over the relaxed run's and Q
  ends at the correct rail (within 10 % of the supply). The constraint probes load Q with
  the smallest load of the index (0.5 fF).
- **Input pin capacitance**: the charge CLK's or D's source delivers over its own ramp
  (0 to 100 %, at the middle CLK->Q slew, the other input low), divided by the supply:
  `rise_capacitance`, `fall_capacitance`, and `capacitance` as their mean.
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
  entry type against an independent deck (`direct.py` and `templates/direct_*.sp`: its own
  stimulus, measurements and search, no shared code path).

## Unmet figures

Every figure of the issues not yet met is a row of `UNMET.md`, with its measured value
and reason. `.ci/run` prints it; no test is skipped anywhere else, and no release is cut
while it holds a row.
