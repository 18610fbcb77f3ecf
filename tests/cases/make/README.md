# make's sign-off, as CI reads it

`gates.json`: the digest (`cellar-watch digest --build build -o tests/cases/make/gates.json`: every
gate's name, verdict and model, a failing gate's measured value and limit, the candidates' arcs
and the run) of make's sign-off of dfxtp_1 and dfrtp_4: `cellar-watch signoff --build build --cell
dfxtp_1 --cell dfrtp_4` on make's candidates (a fresh clone of 81f7716, whose characterisation
code is that of d58094d), run on commit d58094d, date 2026-12-18 05:35 UTC (1866 s on 6 cores).
Its released files are samples/dfxtp_1__*.lib and samples/dfrtp_4__*.lib.
`tests/test_make_run.py` judges UNMET.md's `make` rows of these two cells against it and checks
that none of its gates vanished. The code of d58094d gated the netlist fault at tt_025C_1v80 only
(signoff.G5_NFET_POINTS was (P1,)); this run's figures at 0.90 V moved it to both points.
