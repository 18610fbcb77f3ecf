# tests/cases/minmax — inputs of tests/test_minmax.py

Synthetic Liberty (made-up round numbers, ns and pF; nothing from the kit), each made from the
tests/cases/sta/synth_dfxtp.lib or synth_dfrtp.lib as committed at 81f7716 (before their tables were
given all-different corners) with one timing group doubled; they are copies, not kept in step.
Each pair `_a` / `_b` holds the same two groups with their tables exchanged, so that the larger
value of each pair of arcs comes first in OpenSTA's output in one file and second in the other.
In every pair the larger delay and the larger transition belong to different arcs.

At input transition 0.5 ns and load 0.01 pF (on the grid), the two arcs give:

| file | arcs | delay | transition |
| --- | --- | --- | --- |
| dfxtp_when_a.lib, dfxtp_when_b.lib | CLK->Q rising_edge twice, `when : "D"` and `when : "!D"` | Q rise 0.50 / 0.45, Q fall 0.60 / 0.65 | Q rise 0.20 / 0.24, Q fall 0.15 / 0.12 |
| dfxtp_edges_a.lib, dfxtp_edges_b.lib | CLK->Q rising_edge and falling_edge | as above | as above |
| dfrtp_two_clear_a.lib, dfrtp_two_clear_b.lib | RESET_B->Q clear twice, positive_unate (RESET_B fall -> Q fall) and negative_unate (RESET_B rise -> Q fall) | 0.47 / 0.50 | 0.12 / 0.10 |

`_a` puts the first figure of each pair on the first group of the file, `_b` on the second.

dcalc_when_a.txt and dcalc_when_b.txt: the `report_dcalc -from ff/CLK -to ff/Q -max -digits 6`
text OpenSTA 3.1.0 printed for dfxtp_when_a.lib and dfxtp_when_b.lib at that point (the
`dcalc` block of sta_clk_to_q's log): two arcs for each edge pair of CLK ^ -> Q, in both orders.
