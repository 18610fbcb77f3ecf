# Samples: the released Liberty of `make`

One file per cell and point, exactly as `make` releases it into `build/lib/cells/`: the arcs whose
accuracy gates (G3 against the kit at tt_025C_1v80, G4 and G7 against the independent decks) all
pass, with the stated conditions record at the top of each file. Every arc left out is a
`withheld (make)` row of `UNMET.md` with its measured error and reason; `build/report.md` of the
run opens with the counts per cell and point. `tests/test_samples.py` reads each file in OpenSTA
(no Warning or Error), checks its conditions record, and checks that samples and `UNMET.md`'s
`make` rows account for every cell and point. The counts below are those of the runs named under
the table: dfxtp_1 and dfrtp_4 by make's sign-off of those two cells on d58094d, dfbbp_1 and
sdfxtp_1 by `make` on 3225064 (make has not run on issue 14's gates for these two: `UNMET.md`).

| file | arcs released | arcs withheld |
|---|---|---|
| dfbbp_1__tt_025C_0v90.lib | 11 | 8 |
| dfbbp_1__tt_025C_1v80.lib | 10 | 9 |
| dfrtp_4__tt_025C_0v90.lib | 2 | 6 |
| dfrtp_4__tt_025C_1v80.lib | 2 | 6 |
| dfxtp_1__tt_025C_0v90.lib | 2 | 2 |
| dfxtp_1__tt_025C_1v80.lib | 1 | 3 |
| sdfxtp_1__tt_025C_0v90.lib | 2 | 6 |
| sdfxtp_1__tt_025C_1v80.lib | 2 | 6 |

Run: command `make` on a fresh clone of commit 3225064, date 2026-12-18 (its sign-off
`cellar-watch signoff --build build --cell dfxtp_1 --cell dfrtp_4 --cell dfbbp_1 --cell sdfxtp_1`
ran 01:50-02:47 UTC on cores 2-7, exit 0: 645 gates pass, 69 accuracy gates miss and withhold their
44 models, each a row of `UNMET.md`, 0 fail). The run folders of the characterisation begun
2026-12-17 22:50 UTC (measurement code of 9712f66, unchanged since) were kept by moving `build/`
aside and back, so every candidate was reused. These files are byte for byte that run's
`build/lib/cells/`.

dfxtp_1 and dfrtp_4 (both points): `cellar-watch signoff --build build --cell dfxtp_1 --cell dfrtp_4`
on make's candidates of a fresh clone of 81f7716 (the characterisation code unchanged since),
run on d58094d, 2026-12-18 05:35-06:06 UTC on cores 2-7 (1866 s): every gate passes but the
accuracy gates whose models are withheld, each a row of `UNMET.md` (`cellar-watch judge`: 224
pass, 28 miss and withhold their model, 0 fail). Its released files are byte for byte those of
3225064 but dfrtp_4 at 0.90 V, where the G4 point issue 14 adds withholds D setup_rising and
RESET_B removal_rising.
