"""The stated characterisation conditions: one record per point, written at the top of each
Liberty file, read back by the independent decks (issue 5, item 7)."""
from dataclasses import replace

import pytest

from cellar_watch import conditions as C
from cellar_watch import liberty as lib

REC = C.Conditions(point="tt_025C_0v90", vdd=0.9, temp_c=25.0, constraint_load=(("Q", 0.5e-15),),
                   window=C.window_for(0.9), pushout=0.10, rail_fraction=0.10, bisection_tolerance=1e-12,
                   pincap_slew=0.1224745e-9, clk2q_d_slew=0.01e-9)


def test_the_text_reads_back_to_the_same_record():
    assert C.parse(REC.comment()) == REC
    assert f"window = {REC.window / 1e-9:.10g} ns" in REC.comment()
    assert "constraint_load = Q 0.0005 pF" in REC.comment()


@pytest.mark.parametrize("field, value", [("window", 22.6e-9), ("pushout", 0.2), ("rail_fraction", 0.05),
                                          ("constraint_load", (("Q", 3.4e-15),)), ("vdd", 1.8),
                                          ("pincap_slew", 0.5e-9), ("bisection_tolerance", 2e-12)])
def test_every_stated_number_is_in_the_text(field, value):
    other = replace(REC, **{field: value})
    assert other != REC and C.parse(other.comment()) == other and other.comment() != REC.comment()


def test_a_tampered_block_is_refused_naming_the_file():
    w = f"window = {REC.window / 1e-9:.10g} ns"
    text = REC.comment().replace(w, "window = 90.5 ns")
    assert C.parse(text).window == pytest.approx(90.5e-9)        # a number edited stays consistent
    bad = REC.comment().replace("setup : D holds", "setup : D keeps")
    with pytest.raises(C.ConditionsError, match="x.lib: the conditions block does not read back"):
        C.parse(bad, "x.lib")
    with pytest.raises(C.ConditionsError, match="y.lib: no 'cellar-watch characterisation conditions' block"):
        C.parse("library (x) { }", "y.lib")
    with pytest.raises(C.ConditionsError, match="z.lib: conditions line 'window'"):
        C.parse(REC.comment().replace(w, "window = 90.5 us"), "z.lib")


def test_non_positive_values_are_refused():
    with pytest.raises(C.ConditionsError, match="window"):
        replace(REC, window=0.0)


def test_window_scales_with_the_supply():
    assert C.window_for(1.8) == pytest.approx(C.WINDOW_AT_1V80_S)
    assert C.window_for(0.9) == pytest.approx(C.WINDOW_AT_1V80_S * 2 ** C.WINDOW_EXPONENT)


def test_the_writer_puts_the_block_at_the_top_of_the_library_group_and_reads_it_back(tmp_path):
    golden = tmp_path / "g.lib"
    from pathlib import Path
    src = Path(__file__).parent / "cases" / "liberty" / "written" / "dfxtp_1__tt_025C_0v90.lib"
    library = lib.read_liberty_file(src)
    text = lib.write_liberty(replace(library, notes=(tuple(REC.lines()),)))
    lines = text.splitlines()
    assert lines[0].startswith("library (") and lines[1] == f"    /* {C.BEGIN} at tt_025C_0v90"
    golden.write_text(text)
    back = lib.read_liberty_file(golden)
    assert back.notes == (tuple(REC.lines()),)
    assert C.read_from_liberty(golden) == REC
    assert lib.write_liberty(back) == text                           # deterministic round trip
    merged = lib.merge([golden], "m")
    assert merged.notes == back.notes
