# Golden text of the written Liberty

Written by this project (`make`, i.e. `cellar-watch liberty` per cell and point and
`cellar-watch merge` per point) from its own ngspice runs on the extracted dfxtp_1.
`tests/test_signoff.py` compares the files the flow writes with these: the same text with
numbers masked, and every number within 0.5 % (or 1e-4 in the file's units).

Regenerate after a change that moves a figure on purpose:

    make && cp build/lib/cells/*.lib build/lib/cellar_watch__*.lib tests/cases/liberty/written/
