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
RUN_TABLE

Run: RUN_LINE
