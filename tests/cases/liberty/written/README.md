# Golden text of the written Liberty

Written by this project from its own ngspice runs on the extracted, LVS-clean netlists.

- `sample/`: the CI sample (`tests/test_signoff.py`: dfbbp_1 with one arc of each timing type per
  pin role, of each constraint arc its first table, at tt_025C_1v80 and tt_025C_0v90, and the
  merge per point). `tests/test_signoff.py` compares the files the sign-off writes with these: the
  same text with numbers masked, and every number within 0.5 %, or 2 ps where a time sits near zero.
  Regenerate after a change that moves a figure on purpose (the test session writes them):

      make test; cp build/candidates/cells/dfbbp_1__*.lib build/lib/cellar_watch__*.lib tests/cases/liberty/written/sample/

- `dfxtp_1__tt_025C_0v90.lib` and the other per-cell files here: written by `make` (every arc of
  dfxtp_1, dfrtp_4 and dfbbp_1); `tests/test_conditions.py` reads one as a well-formed input.
