# Samples: the released Liberty of `make`

One file per cell and point, exactly as `make` releases it into `build/lib/cells/`: the arcs whose
accuracy gates (G3 against the kit at tt_025C_1v80, G4 and G7 against the independent decks) all
pass, with the stated conditions record at the top of each file. Every arc left out is a
`withheld (make)` row of `UNMET.md` with its measured error and reason; `build/report.md` of the
run opens with the counts per cell and point. `tests/test_samples.py` reads each file in OpenSTA
(no Warning or Error), checks its conditions record, and checks that samples and `UNMET.md`'s
`make` rows account for every cell and point.

| file | arcs released | arcs withheld |
|---|---|---|
| dfbbp_1__tt_025C_0v90.lib | 11 | 8 |
| dfbbp_1__tt_025C_1v80.lib | 10 | 9 |
| dfrtp_4__tt_025C_0v90.lib | 4 | 4 |
| dfrtp_4__tt_025C_1v80.lib | 2 | 6 |
| dfxtp_1__tt_025C_0v90.lib | 2 | 2 |
| dfxtp_1__tt_025C_1v80.lib | 1 | 3 |
| sdfxtp_1__tt_025C_0v90.lib | 2 | 6 |
| sdfxtp_1__tt_025C_1v80.lib | 2 | 6 |

Run: command `make` (its sign-off `cellar-watch signoff --build build --cell dfxtp_1 --cell dfrtp_4
--cell dfbbp_1 --cell sdfxtp_1`), commit 5435415, date 2026-12-18 (sign-off ended 00:54 UTC; the
candidates characterised from 2026-12-17 22:50 UTC on 9712f66's measurement code, unchanged since).
That run's release step stopped at the merge (a released cell with no constraint arc states no
violation_delay_degrade_pct; fixed in 820f0fe), and its independent arc-kind observation of
dfrtp_4 at 0.90 V judged the precondition edge (fixed in 6d6d9af): these files are that run's
candidates released by `signoff.verdict.release` under its verdict with the arc-kind gates as the
fixed observation gives them (checked live: rising_edge, non_unate).
