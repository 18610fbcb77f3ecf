# cellar-watch

A QA tool for library and timing engineers: it characterises sky130_fd_sc_hd sequential
cells with ngspice 45 at supplies below every shipped corner, writes Liberty that OpenSTA
and Yosys read, and states findings a designer can act on.

Today it carries `sky130_fd_sc_hd__dfxtp_1`, `dfrtp_4`, `dfbbp_1` and the scan flop `sdfxtp_1`
from the kit's layout to judged Liberty at P1 = tt, 25 C, 1.80 V
(the shipped `tt_025C_1v80`) and P2 = tt, 25 C, 0.90 V (below every shipped corner), with every
shipped arc: rising_edge (Q and Q_N), clear and preset, setup/hold (of data, scan and enable
pins), recovery/removal, non_seq_setup/non_seq_hold and min_pulse_width, under conditions each
Liberty states; the scan flop's `test_cell` is written as the kit has it. Judge, then write:
every characterised arc is a *candidate*; the released Liberty holds only the arcs whose
accuracy gates pass, and every model withheld is a row of `UNMET.md` by name with its measured
error. The released files of `make` on 3225064 (2026-12-18, "Status" below) are committed under
`samples/`. The enable flop `edfxtp_1` is characterised (`cellar-watch liberty --cell edfxtp_1
--point ...`) but not yet in make's cells: its independent decks are incomplete (`UNMET.md`).
Everything of the mission and the issues not built yet is a row of `UNMET.md`.

**Using the written library beside the kit's in OpenSTA: read the kit's Liberty first and the
written library after it.** OpenSTA 3.1 (the `sta` on this machine) links each instance to the
first library read that defines its cell but times it with the tables of the last one read
(run of 2026-12-18 on 792d1ea, `tests/cases/read_order/README.md`: a pair of make's released
dfxtp_1 at 0.90 V from `samples/`, read after the kit's tt_025C_1v80 Liberty, gives the written
CLK->Q, 6.900 ns; read before it, the kit's 0.269 ns; Warning 1111 names the checks the written
cell lacks in both orders).
A check the written cell lacks (an arc withheld) is timed from the kit's table whichever order is
used; a written setup or hold group with fewer tables than the kit's (the CI sample writes a
constraint arc's first table only; `make` releases or withholds a group whole) is timed with
neither library's values (`signoff.g12.partial_groups`; G1 names it and does not judge it). The
issue that asked for this note stated the reverse order (the written library first),
from an ORFS gcd run; on this machine that order times the written cells with the kit's tables.
G1's gate `G1 OpenSTA times two <cell> with the written library read after the kit's at <point>`
checks it on every released cell and point.

## Set-up (two commands on a fresh machine)

<!-- main-command -->
    make

characterises the embedded default (dfxtp_1, dfrtp_4, dfbbp_1 and sdfxtp_1 at P1 and P2, every
shipped arc) into one candidate Liberty per cell and point
(`build/candidates/cells/dfrtp_4__tt_025C_0v90.lib`, ...), judges every arc (G3 against the kit,
G4 and G7 against the independent decks), writes the released Liberty from the arcs that pass
(`build/lib/cells/dfrtp_4__tt_025C_0v90.lib`, ...) and merges the released cells per point by
group (`build/lib/cellar_watch__tt_025C_1v80.lib`, ...), runs G1, G2 and G5 on them and writes
`build/report.md`, which opens with the arcs released and withheld per cell and point. It exits 1
where a gate other than an accuracy gate fails, or a withheld model has no row in `UNMET.md`, or
a row of `UNMET.md` is not what the run measured. `cellar-watch withheld` prints the rows of the
last sign-off's withheld models; `cellar-watch judge` judges its gates again against `UNMET.md`
without rerunning anything. `make -j2` writes the candidates side by side (they share one
extraction per cell).
Measured 2026-12-17/18 with the four cells: the candidates about 70 minutes on 6 cores (the
characterisation begun 2026-12-17 22:50 UTC on the measurement code of 9712f66, whose run folders
the run in "Status" reused; its command line was not recorded), the sign-off about 50 minutes on 6
(plain netlist, the independent decks of every cell and point on one pool, faults; 3104 s in
`CELLAR_WATCH_JOBS=6 taskset -c 2-7 make` on a fresh clone of 3225064, 2026-12-18: "Status" below).
`make test` (the CI sample) took 30-34 minutes on 2 cores (`.ci/run` on clean clones of fc9b2f0 and
3225064, 2026-12-18, under `taskset -c 0,1`, pytest 30:16 and 33:48, with `make` running on the
other six cores); the sample's sign-off fixture is 26 minutes of it (in those two runs).

<!-- test-command -->
    make test

runs the tests (pytest), including the gates live on ngspice, Magic, Netgen, OpenSTA and Yosys on
the fixed CI sample: dfbbp_1 alone (`kit.points.CI_SAMPLE_CELLS`), which carries every timing_type
of dfxtp_1, dfrtp_4 and dfbbp_1, with the first arc of each timing_type per pin role and of each
constraint arc its first table (`flow.sample_arcs`), at both points, each on a contiguous 3x3
block of its index (delay: slews 0.023-0.12 ns by loads 1.3-9.2 fF; constraints and
min_pulse_width: 0.01, 0.12 and 0.5 ns; `sim.jobs.Grid` 'block'), where OpenSTA interpolates with
the full index's spacing; the plain-netlist comparison on its delay arcs. The scan flop sdfxtp_1
is not in the CI sample, so these checks run only in `make`: G1's setup and hold with SCE held 0
and held 1 on a characterised scan flop (`make test` runs them only on the synthetic library of
`tests/test_sta.py`), G2's read and link of a netlist of characterised scan flops (likewise), and
the characterisation of sdfxtp_1 itself (its SCE measured both ways, its test_cell written); so do
G2's maps onto a characterised dfxtp_1 and dfrtp_4 (only dfbbp_1 is released in the sample), every
arc beyond the first of its timing_type and pin role, and every constraint table beyond the first.
The sample is judged, then written, as `make` is: its withheld arcs are `UNMET.md`'s
`withheld (CI block)` rows, which CI judges (a missing, stale or released row fails it); `make`
runs every cell and arc on the full index and judges the `withheld (make)` rows. `tests/test_samples.py` reads
each file under `samples/` in OpenSTA. `.ci/run` installs what it needs, runs exactly this command
and prints the one list of figures not yet met, `UNMET.md`.

Needs: the `chip` machine's tools on PATH (ngspice 45 with libngspice, sta, yosys, magic,
netgen), sky130A under `$PDK_ROOT` (default /opt/pdk; `$PDK` selects the kit, only sky130A
is known: any other is a `nokit` error), Python 3.11. Python packages: numpy, scipy,
pandas, liberty-parser, joblib, pytest (installed into `.venv` by `make`).
spicelib is not used: ngspice runs through its own shared library (libngspice, by ctypes)
so that one process loads the models once and reruns many points.

## How it works

The folders follow the path a number takes:

| folder | what |
|---|---|
| `cellar_watch/kit/` | the kit (`__init__`), layout extraction and LVS (`layout.py`), netlists (`netlists.py`), points and cells in scope (`points.py`), the cell model read from the kit's Liberty (`cellmodel.py`) |
| `cellar_watch/decks/` | deck templates (`templates/delay.sp`, `templates/constraint.sp`), the stimulus (`stimulus.py`), rendering (`render.py`) |
| `cellar_watch/sim/` | jobs and run folders (`jobs.py`), the worker (`worker.py`: one ngspice per process), `ngspice.py`, `bisect.py` |
| `cellar_watch/measure/` | one module per measurement kind: `edge_delay`, `async_delay`, `constraint`, `pulse_width`, `pin_capacitance`; `scenario.py` derives what each drives from the cell's logic |
| `cellar_watch/liberty/` | the Liberty object model (`model.py`, `vocab.py`), reader (`plain.py`, `reader.py`), writer (`writer.py`), merge (`merge.py`) |
| `cellar_watch/flow.py` | the spine: characterise a cell at a point, its Liberty from the characterisation |
| `cellar_watch/signoff/` | the pipeline and gates G1-G7 (`__init__.py`, `arcs.py`, `faults.py`, `gates.py`), the verdict per arc and the released Liberty (`verdict.py`), OpenSTA (`sta.py`), Yosys (`synth.py`), the unmet list (`unmet.py`) |
| `cellar_watch/studies/` | studies behind a stated figure: the kit's two model libraries against its tables (`model_files.py`, docs/studies/model_files.md) |
| `cellar_watch/report/` | `build/report.md` and the findings |
| `cellar_watch/independent/` | the independent decks: their own templates, stimulus, logic, measurements and searches; they import nothing from the characterisation path |

- **Cells from the kit's description** (`kit/cellmodel.py`): each cell is read from the kit's
  tt_025C_1v80 Liberty: pins, the ff group (clocked_on, next_state, clear, preset,
  clear_preset_var1/2), output functions and every timing group (pin, related_pin,
  timing_type, timing_sense, tables, template and index). The arcs characterised are exactly
  those groups; the bench is built from the subckt's ports. The logic (Liberty's: both
  asynchronous pins active give clear_preset_var1/2, clear alone 0, preset alone 1, else a
  clock edge loads next_state) decides, per measurement, the levels of the pins it does not
  move, the state it starts from and the output that shows the result (`measure/scenario.py`).
  Where several levels serve, the table takes the worst (the header's
  default_constraint_arc_mode "worst"): a scan flop's SCE is run with D=0, SCD=1 and with D=1,
  SCD=0 (measured at 1.80 V, (0.01, 0.01) ns: setup rise 148 and 276 ps, the kit 260 ps; the run
  is not recorded, the figures first appear in c47d5b1, 2026-12-17); an
  enable flop's DE with D opposite to Q, both ways (the precondition edge loads the state, D
  moves at the falling edge before the measured one; setup rise 120 and 350 ps, the kit 282 ps; the
  run is not recorded, the figures first appear in 96d4bea, 2026-12-17).
  No cell, pin or timing-type name is written in the characterisation, measurement or gate
  code. `tests/test_kit_cells.py` checks the reader on all nine cells against an independent
  scan of the kit file.
- **Stated criteria** (`docs/criteria.md`): the schedule and the pass criterion of every
  measurement kind: edge delay, asynchronous delay (one run per table edge; e.g. dfbbp_1 Q from
  SET_B cell_fall is measured with RESET_B active, SET_B released), constraints (setup-like:
  the constrained pin moves before the related edge, hold-like after; pass: the output ends at
  the relaxed order's outcome, and where it moves at the related edge its delay is within the
  pushout, else it stays at its rail; non_seq arcs state which output state must result),
  min_pulse_width (the narrowest pulse, 50 % to 50 %, after which the output still completes
  and keeps its action within the pushout of the wide pulse's delay; a pulse narrower than its
  ramps is a triangle with the same crossings) and pin capacitance. The characterisation and
  the independent decks implement that text with their own code.
- **Layout and LVS** (`kit/layout.py`): Magic `extract all` and `ext2spice cthresh 0`, run in
  the output folder; Netgen LVS against the kit's spice/ netlist, the verdict read from
  Netgen's output, never its exit code.
- **Decks and workers**: dumb templates with `@name@` parameters (undefined or unused is an
  error); every input pin has its own PWL source and every output its load, altered per
  probe. One run folder per job (job.json, the deck and its parameters, results.json with the
  trail of every transient); joblib runs one worker process per job, each loading the models
  once; `num_threads=1`. "Timestep too small" is retried with the moving pin's corners shifted
  by 0.13 ps, up to 3 times; a run that still fails is a finding, never a value.
- **Searches** (`runs/bisect.py`): the bracket is checked first (the relaxed order passes, the
  wrong side fails: else "does not latch"), then bisection to 1 ps. A search starts from the
  previous index point's value: the bracket is narrowed to it +- max(32 ps, 10 %), each side
  checked by a probe and widened fourfold until it holds (the same answer within 1 ps:
  `tests/test_bisect.py`; about a third fewer transients: the run is not recorded, the figure first
  appears in ce16c60, 2026-12-17).
- **Reuse** (`runs/jobs.py`): a run folder is reused only when its inputs key (sha256 of the
  job, the worker's and the measurement's code, its deck template, the netlist's content and
  the model file) is unchanged.
- **Stated conditions** (`conditions.py`): one record per point, written as a comment block at
  the top of each Liberty (and in the report): the load on each output while constraints are
  searched (the smallest of its index), the response window W (2 ns x (1.80 V / V)^4.1: 2 ns at 1.80 V, 34.3 ns at 0.90 V), the
  schedule, the pushout and rail criteria, the bisection tolerance and the pin-capacitance
  slew. The independent decks read the record back from the file under test.
- **Grids**: delay arcs on the shipped 7x7 index (loads up to the pin's max_capacitance);
  every 2-D constraint arc on the shipped 0.01/0.5/1.5 ns axes plus 0.1224745 and 0.8660254 ns
  (5x5): on the shipped 3x3, OpenSTA's interpolation missed the independent search by 16-18 ps
  on dfxtp_1 (issue 5) and by up to 19 ps on dfbbp_1 at 0.90 V; min_pulse_width on its shipped
  1-D index plus the same two points (on three points it missed by 18 ps at 0.25 ns). The runs of
  these three figures are not recorded: they first appear in 01ae24b and 7b22881 (dfxtp_1's 16 and
  18 ps), bb09a94 (dfbbp_1's 19 ps) and 906fe4a (min_pulse_width's 18 ps), all 2026-12-17. The
  plain netlist's G3 run uses the shipped 3x3 (G3 compares only the kit's points); the junction study
  and the planted nfet fault use the 3x3 subset of the delay index.
- **Input pin capacitance**: every input's charge over its own 0-100 % ramp at the middle delay
  slew, the pin ramping away from its quiescent level and back, the others quiescent, divided
  by the supply: `rise_capacitance`, `fall_capacitance`, `capacitance` their mean.
- **Liberty** (`liberty/`): an object model and a deterministic writer (related_output_pin,
  statetable and internal pins included); merge by group, refusing fragments whose units,
  thresholds, operating conditions or templates differ.
- **Judge, then write** (`signoff/__init__.py` `run`, `signoff/verdict.py`): a pipeline. The
  characterisation writes *candidates* (`build/candidates/cells/`, every arc; never called the
  library) and the independent decks read each back; the accuracy gates give rows and one gate
  per arc and table (G3 at tt_025C_1v80, G4 and G7 at every point, each naming the arc it
  judges); a *verdict per arc*: an arc with one table that misses is withheld whole, a cell whose
  clock-to-output arc or an input pin capacitance misses is withheld whole, a point with no
  released cell is withheld (no merged file); the *released* per-cell Liberty is the candidate
  file read back with the withheld arcs left out (`build/lib/cells/`), merged per point from the
  released cells (`build/lib/`); G1, G2 and G5 run on the released files and expect each check
  exactly where its arc is released; `build/report.md` opens with the arcs released and withheld
  per cell and point, the worst error per gate kind, and the run's command, date and commit.
  `tests/test_verdict.py` plants one miss on one arc of one cell at one point among passing ones.
- **G3 figures** (`limits.py`): the issues' (median |error| against the kit <= 10 % on the
  extracted netlist, <= 25 % on the kit's plain netlist), and one wider figure for a class of
  tables where the project measured why the class cannot meet it, at most twice the issue's, with
  the reason and the run (`limits.G3_CLASS_FIGURES`, listed in the report's "G3 figures"
  section): rise_transition of the flop outputs 20 % (the kit's tables are not of one installed
  model set: docs/studies/model_files.md), setup-like constraints 20 % (at the kit's values the
  independent decks measure the output pushed out past the header's 10 %: the report's "Kit
  pushout" section), every table on the plain netlist 50 % (no parasitics: the report's "Plain
  against extracted" section). Constraint references under 100 ps count as 100 ps
  (`limits.G3_CONSTRAINT_FLOOR_S`, its reason `limits.G3_FLOOR_REASON`: the report's "G3
  constraint gaps" section). The report sections these reasons cite are those of `make` on
  3225064, 2026-12-18 (`limits.G3_FLOOR_RUN` and each class figure's `run`; the rise_transition
  class: docs/studies/model_files.md). G4 and G7 have no wider figure.
- **Gates** (`signoff/`): G1 OpenSTA reads every released file (preset/clear arcs enabled), times two
  flops of each cell and, on a cell with asynchronous pins, reports the asynchronous path, a
  recovery, a removal and a min_pulse_width check; on the scan flop, setup and hold at D with
  SCE held 0 and at SCD with SCE held 1 (set_case_analysis; the pins by the test_cell's
  signal_type); G2 Yosys maps a plain register, one with a clock enable, one with an
  asynchronous reset and one with set and reset onto dfxtp_1, edfxtp_1, dfrtp_4 and dfbbp_1,
  and reads a netlist of four scan flops (not a dfflibmap target) that OpenSTA then links; G3 each table type of
  each arc against the kit (median, extracted and plain netlist; min_pulse_width only where the
  kit measured: its 0.5 and 1.5 ns values are exactly slew/0.6, a floor, reported as findings);
  G4 OpenSTA on the written file off the grid against the independent decks; G7 the written
  values on the grid against them (pin capacitances to 1 %, and the delay arcs' timing_type and
  sense as observed); G5 planted faults. `tests/test_signoff.py` names every gate the arcs and
  gate kinds call for; a gate that did not run fails the suite.
- **Planted faults (G5)**, per cell and point, each through the same rows as the good file
  (OpenSTA at on-grid points of every arc, whether OpenSTA times each asynchronous edge pair
  the independent decks observe, pin capacitances, observed arc kinds), caught only by a row on
  what it faulted (its arc; the pin capacitances; every timing row for the unit) that passes on
  the good file and fails by a value on the faulted one; the null fault must give the control's
  rows value for value, and the control must have rows: rise/fall tables swapped on CLK->Q and on SET_B->Q preset, time unit off by 1000,
  falling_edge and positive_unate on CLK->Q, negative_unate on RESET_B->Q clear (OpenSTA then
  no longer times RESET_B fall -> Q fall), rise/fall capacitance swapped, and the first output's
  pull-down nfets with their length doubled (gated at both points: at 0.90 V make's sign-off of
  dfxtp_1 and dfrtp_4 on d58094d caught it by 2 and 13 rows, largest row errors 10.8 % and 10.3 %).
- **Deliberate test bugs** (`tests/mutants/*.patch`, run by `tests/test_mutants.py`): each plants
  one fault in a copy of the project (a swapped min and max, a dropped check, a limit's term
  changed, a survivor of issue 14's draw) and names the fast tests that must catch it; the
  unpatched copy must pass those tests and the patched one fail them. A patch that no longer
  applies fails.

Outputs: `build/candidates/cells/` (every characterised arc), `build/lib/` (the released
Liberty: per cell in `cells/`, merged per point), `build/report.md`, `build/gates.json`,
`build/runs/<cell>/<point>/<netlist>/<job>/`, `build/direct/` (the independent decks' runs),
`build/sta/`, `build/yosys/`, `build/faults/`.

## Status: what `make` releases and withholds

`make` has not been run whole on issue 14's gates (G4's point in the last interval of both
axes, G1's read order, G5 judged on each fault's target and its netlist fault at 0.90 V): its
characterisation did not finish in the session. make's sign-off of dfxtp_1 and dfrtp_4 ran on
d58094d (2026-12-18, `samples/README.md`): every gate passes but the accuracy gates whose models
are withheld, each listed; dfrtp_4 at 0.90 V releases 2 arcs and withholds 6 (the new G4 point
withholds D setup_rising and RESET_B removal_rising). The rest of this section is make on 3225064;
for dfbbp_1 and sdfxtp_1 make may withhold more and exit 1 until each has its row (`UNMET.md`).
G1 and G2 on make's released files of all four run in CI (`tests/test_make_cells.py`).

`make` on a fresh clone of 3225064 (2026-12-18; the run folders of the characterisation
begun 2026-12-17 22:50 UTC kept by moving `build/` aside and back: every candidate was reused) exits
0 (645 gates pass, 69 accuracy gates miss and withhold their 44 models, each listed; 0 fail). Its sign-off took 52 minutes (3104 s) on 6 cores (`CELLAR_WATCH_JOBS=6 taskset -c 2-7 make`); the
candidates had taken about 70 minutes on 6 cores (two cells side by side, four workers each).
Released per cell and point (arcs released / withheld; `samples/` holds the released files,
`UNMET.md` one `withheld (make)` row per withheld arc with its gate, measured error and reason):

| cell | tt_025C_1v80 | tt_025C_0v90 |
|---|---|---|
| dfxtp_1 | 1 / 3 | 2 / 2 |
| dfrtp_4 | 2 / 6 | 2 / 6 (d58094d; 4 / 4 on 3225064) |
| dfbbp_1 | 10 / 9 | 11 / 8 |
| sdfxtp_1 | 2 / 6 | 2 / 6 |

Every clock-to-output arc is released at both points, with its pin capacitances; no cell or point
is withheld whole. Most withheld arcs are constraints and pulse widths that miss G4 (OpenSTA's
interpolation at an off-grid point against the independent search, 5.1-25.3 ps against 5 ps, while
on the grid the two agree): the constraint tables bend between the index points 0.1224745 and
0.5 ns (and 0.5-0.866 ns) more than a bilinear lookup follows, and the issue's answer is a denser
index, not a wider figure. The rest miss G3 against the kit: hold-like tables 10.8-19.3 %
(no measured reason yet), min_pulse_width at the kit's one measured point 11.5-19.6 %, setup-like
beyond the 20 % class figure (dfbbp_1 SET_B recovery 43.4 %, D setup fall 20.5 %; sdfxtp_1 D setup
26.2 %), Q_N clear from SET_B fall_transition 11.3 %, and on the plain netlist recovery/removal near
zero (65.6-80.6 %); two miss G7 on the grid at 0.90 V (8.65 and 5.57 ps). One follows a rule: an
asynchronous pin's min_pulse_width goes with the pin's last timing check, since OpenSTA reads it
only while the pin has one (measured on dfrtp_4 at 1.80 V). `make`'s G1 then expects every check
exactly where its arc is released (a flop pair with no setup arc released reports none).
The figures and counts of this section are that run's (its `build/report.md` and
`build/gates.json`); `UNMET.md`'s `withheld (make)` rows name `make` on fc9b2f0, 2026-12-18, and
this run, which exits 1 on a row that is not what it measured, gave each of them again.

## Unmet figures

`UNMET.md` is the one list: every model the sign-off withholds (`withheld (make): <model>` for
`make`'s, `withheld (CI block): <model>` for the CI sample's, each with the missed gate, its
figure, the measured error and the measured reason) and a `not built: <item>` row for each cell,
arc kind, flow step and planted fault of the mission and the issues not built yet. An accuracy
gate never stands on it: a model that misses is withheld and listed, and every other gate that
fails fails the sign-off. `cellar_watch/signoff/unmet.py` refuses a gate row, a withheld row
whose measured error meets its figure, a withheld model without a row, a row whose model is
released, and a row whose gate or measured error is not the run's. `.ci/run` prints the list;
no test is skipped anywhere else, and no release is cut while it holds a row.
