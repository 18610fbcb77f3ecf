"""Liberty reader/writer: golden text, round trip, OpenSTA and Yosys acceptance, merge refusals,
and the conventions of the shipped tt_025C_1v80 library (one parse, cached, for the module).

Regenerate the golden file (after checking the change by eye):
    .venv/bin/python tests/test_liberty.py > tests/cases/liberty/golden_small.lib
"""
from __future__ import annotations

import dataclasses
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from cellar_watch.kit import find_kit
from cellar_watch.liberty import (
    CACHE_ENV, Cell, Header, Library, LibertyError, LibertyMergeError, OperatingConditions, PgPin, Pin,
    Sequential, Table, TableKind, Timing, TimingSense, TimingType, Unit, merge, read_cell_conventions,
    read_header, read_liberty_file, read_reference_tables, template_for, write_liberty,
)

CASES = Path(__file__).parent / "cases" / "liberty"
GOLDEN = CASES / "golden_small.lib"
NS, PF = 1e-9, 1e-12
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


# ------------------------------------------------------------------------------------------
# a small synthetic library (made-up numbers: 0.1 ns steps, 0.001 pF loads)

def small_header(time_unit: str = "1ns") -> Header:
    return Header(
        name="cw_small", delay_model="table_lookup",
        time_unit=Unit.parse("time_unit", time_unit), voltage_unit=Unit.parse("voltage_unit", "1V"),
        current_unit=Unit.parse("current_unit", "1mA"),
        pulling_resistance_unit=Unit.parse("pulling_resistance_unit", "1kohm"),
        leakage_power_unit=Unit.parse("leakage_power_unit", "1nW"),
        capacitive_load_unit=Unit.parse("capacitive_load_unit", "1pf"),
        input_threshold_pct_rise=50, input_threshold_pct_fall=50,
        output_threshold_pct_rise=50, output_threshold_pct_fall=50,
        slew_lower_threshold_pct_rise=20, slew_lower_threshold_pct_fall=20,
        slew_upper_threshold_pct_rise=80, slew_upper_threshold_pct_fall=80,
        slew_derate_from_library=1.0, nom_process=1, nom_temperature=25, nom_voltage=1.8,
        violation_delay_degrade_pct=10)


def _table(kind, tmpl, rows_ns):
    return Table(kind, tmpl.name, tmpl.index_1, tmpl.index_2,
                 tuple(tuple(v * NS for v in row) for row in rows_ns))


def small_library(cell: str = "cw_dfxtp_1", function: str = "IQ", time_unit: str = "1ns",
                  loads_pf=(0.001, 0.002)) -> Library:
    slews = (0.1 * NS, 0.2 * NS)
    dt = template_for(("input_net_transition", "total_output_net_capacitance"), slews,
                      tuple(c * PF for c in loads_pf))
    vt = template_for(("related_pin_transition", "constrained_pin_transition"), slews, slews)
    q = Timing("CLK", TimingType.RISING_EDGE, TimingSense.NON_UNATE, (
        _table(TableKind.cell("rise"), dt, ((0.1, 0.2), (0.3, 0.4))),
        _table(TableKind.transition("rise"), dt, ((0.01, 0.02), (0.03, 0.04))),
        _table(TableKind.cell("fall"), dt, ((0.2, 0.3), (0.4, 0.5))),
        _table(TableKind.transition("fall"), dt, ((0.02, 0.03), (0.04, 0.05)))))
    setup = Timing("CLK", TimingType.SETUP_RISING, None, (
        _table(TableKind.constraint("rise"), vt, ((0.1, 0.2), (0.3, 0.4))),
        _table(TableKind.constraint("fall"), vt, ((0.2, 0.3), (0.4, 0.5)))), 10)
    hold = Timing("CLK", TimingType.HOLD_RISING, None, (
        _table(TableKind.constraint("rise"), vt, ((-0.1, -0.2), (-0.3, -0.4))),
        _table(TableKind.constraint("fall"), vt, ((-0.2, -0.3), (-0.4, -0.5)))), 10)
    pg = (PgPin("VGND", "primary_ground", "VGND", "VNB"),
          PgPin("VNB", "pwell", "VNB", None, "device_layer"),
          PgPin("VPB", "nwell", "VPB", None, "device_layer"),
          PgPin("VPWR", "primary_power", "VPWR", "VPB"))
    pins = (Pin("CLK", "input", True, None, 0.001 * PF, "VPWR", "VGND"),
            Pin("D", "input", False, None, 0.002 * PF, "VPWR", "VGND", (setup, hold)),
            Pin("Q", "output", None, function, None, "VPWR", "VGND", (q,)))
    c = Cell(cell, 1.0, "cw_dfxtp", Sequential("ff", ("IQ", "IQ_N"),
                                               {"clocked_on": "CLK", "next_state": "D"}), pg, pins)
    return Library("cw_small", small_header(time_unit), OperatingConditions("tt_025C_1v80", 1, 1.8, 25),
                   {"VGND": 0, "VNB": 0, "VPB": 1.8, "VPWR": 1.8}, (dt, vt), (c,))


def _write(path: Path, lib: Library) -> Path:
    path.write_text(write_liberty(lib))
    return path


# ------------------------------------------------------------------------------------------
# writer

def test_write_matches_golden():
    assert write_liberty(small_library()) == GOLDEN.read_text()


def test_round_trip_gives_identical_text(tmp_path):
    text = write_liberty(read_liberty_file(GOLDEN))
    assert text == GOLDEN.read_text()


def test_read_back_is_si():
    lib = read_liberty_file(GOLDEN)
    q = lib.cell("cw_dfxtp_1").pin("Q").timings[0]
    assert q.table("cell_rise").values == ((1e-10, 2e-10), (3e-10, 4e-10))
    assert q.table("cell_rise").index_2 == (1e-15, 2e-15)
    assert lib.cell("cw_dfxtp_1").pin("D").capacitance == 2e-15
    assert lib.header.violation_delay_degrade_pct == 10


def test_one_dimensional_table_round_trips(tmp_path):
    lib = small_library()
    mpw_t = template_for(("related_pin_transition",), (0.1 * NS, 0.2 * NS))
    rise = Table(TableKind.constraint("rise"), mpw_t.name, mpw_t.index_1, None, (0.3 * NS, 0.4 * NS))
    mpw = Timing("CLK", TimingType.MIN_PULSE_WIDTH, None, (rise,), 10)
    cell = lib.cells[0]
    clk = dataclasses.replace(cell.pin("CLK"), timings=(mpw,))
    cell = dataclasses.replace(cell, pins=(clk,) + cell.pins[1:])
    lib = dataclasses.replace(lib, templates=lib.templates + (mpw_t,), cells=(cell,))
    text = write_liberty(lib)
    assert 'rise_constraint ("constraint_2_0_1") {\n' in text and 'values ("0.3, 0.4");' in text
    back = read_liberty_file(_write(tmp_path / "mpw.lib", lib))
    assert back.cells[0].pin("CLK").timings[0].tables[0].values == (3e-10, 4e-10)
    assert write_liberty(back) == text


def test_function_naming_unknown_pin_is_refused():
    with pytest.raises(LibertyError, match=r"cw_dfxtp_1 pin Q: function 'IQX' names IQX"):
        write_liberty(small_library(function="IQX"))


def test_operating_conditions_must_match_nominal():
    lib = small_library()
    lib = dataclasses.replace(lib, operating_conditions=OperatingConditions("tt_025C_0v90", 1, 0.9, 25))
    with pytest.raises(LibertyError, match="operating_conditions tt_025C_0v90 voltage 0.9 differs from "
                                           "the header's nom_voltage 1.8"):
        write_liberty(lib)


def test_template_names_follow_the_kit():
    t = (1e-11, 5e-10, 1.5e-9)
    c = (5e-16, 1e-15, 2e-15)
    assert template_for(("input_net_transition", "total_output_net_capacitance"), t, c).name == "del_1_3_3"
    assert template_for(("related_pin_transition", "constrained_pin_transition"), t, t).name == "vio_3_3_1"
    assert template_for(("related_pin_transition",), t).name == "constraint_3_0_1"


def test_units_and_fractions():
    assert Unit.parse("time_unit", "10ps") == Unit("10ps", 1e-11)
    assert Unit.parse("capacitive_load_unit", "1ff").scale == 1e-15
    with pytest.raises(ValueError, match="time_unit '1nV'"):
        Unit.parse("time_unit", "1nV")
    h = small_header()
    assert h.frac("slew_lower_threshold_pct_rise") == 0.2
    assert h.slew_fracs("fall") == (0.2, 0.8)


# ------------------------------------------------------------------------------------------
# the tools downstream read the file without complaint

def test_opensta_reads_golden_without_warnings(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {GOLDEN}\nreport_lib_cell cw_small/cw_dfxtp_1\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"^\s*(Warning|Error)\b", out, re.M), out
    assert "Reg Clk to Q" in out and "setup" in out and "hold" in out


def test_yosys_reads_golden():
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {GOLDEN}"],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "ERROR" not in out and "Warning" not in out, out


# ------------------------------------------------------------------------------------------
# merge

def test_merge_joins_cells_and_shares_templates(tmp_path):
    a = _write(tmp_path / "a.lib", small_library(cell="cw_dfxtp_1"))
    b = _write(tmp_path / "b.lib", small_library(cell="cw_dfxtp_2"))
    m = merge([a, b], "cw_point")
    assert [c.name for c in m.cells] == ["cw_dfxtp_1", "cw_dfxtp_2"]
    assert [t.name for t in m.templates] == ["del_1_2_2", "vio_2_2_1"]
    text = write_liberty(m)
    assert text.startswith('library ("cw_point") {\n')
    assert write_liberty(read_liberty_file(_write(tmp_path / "m.lib", m))) == text


def test_merge_refuses_different_time_unit(tmp_path):
    a = _write(tmp_path / "a.lib", small_library(cell="cw_dfxtp_1"))
    b = _write(tmp_path / "b.lib", small_library(cell="cw_dfxtp_2", time_unit="1ps"))
    with pytest.raises(LibertyMergeError,
                       match=rf"^{re.escape(str(b))}: .*time_unit '1ps' differs from '1ns'"):
        merge([a, b], "cw_point")


def test_merge_refuses_different_same_named_template(tmp_path):
    a = _write(tmp_path / "a.lib", small_library(cell="cw_dfxtp_1"))
    b = _write(tmp_path / "b.lib", small_library(cell="cw_dfxtp_2", loads_pf=(0.001, 0.003)))
    with pytest.raises(LibertyMergeError, match=rf"^{re.escape(str(b))}: template del_1_2_2 differs "
                                                r".*index_2 '0.001, 0.003' vs '0.001, 0.002'"):
        merge([a, b], "cw_point")


def test_merge_refuses_duplicate_cell(tmp_path):
    a = _write(tmp_path / "a.lib", small_library())
    b = _write(tmp_path / "b.lib", small_library())
    with pytest.raises(LibertyMergeError, match=rf"^{re.escape(str(b))}: cell cw_dfxtp_1 is also in"):
        merge([a, b], "cw_point")


# ------------------------------------------------------------------------------------------
# bad input names the file and the fault

def test_bad_syntax_names_the_file(tmp_path):
    f = CASES / "bad_syntax.lib"
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(f))}: not valid Liberty"):
        read_header(f, cache_dir=tmp_path)


def test_missing_time_unit_names_the_file(tmp_path):
    f = CASES / "no_time_unit.lib"
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(f))}: library header has no time_unit"):
        read_header(f, cache_dir=tmp_path)


def test_mixed_violation_delay_degrade_pct_is_refused(tmp_path):
    f = CASES / "vddp_mixed.lib"
    with pytest.raises(LibertyError, match=r"violation_delay_degrade_pct is not uniform.*10 at cell cw_a.*"
                                           r"20 at cell cw_b"):
        read_header(f, cache_dir=tmp_path)


def test_cache_follows_the_file(tmp_path):
    f = tmp_path / "x.lib"
    f.write_text(GOLDEN.read_text())
    assert read_header(f, cache_dir=tmp_path / "cache").nom_voltage == 1.8
    f.write_text(GOLDEN.read_text().replace("nom_voltage : 1.8;", "nom_voltage : 0.95;"))
    assert read_header(f, cache_dir=tmp_path / "cache").nom_voltage == 0.95


# ------------------------------------------------------------------------------------------
# the shipped library: one parse for the module, then the cache

@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    path = find_kit().liberty("tt_025C_1v80")
    cache = os.environ.get(CACHE_ENV) or tmp_path_factory.mktemp("liberty-cache")
    read_header(path, cache_dir=cache)          # the one parse (or a hit of $CELLAR_WATCH_CACHE)
    return path, cache


def test_shipped_header(shipped):
    path, cache = shipped
    h = read_header(path, cache_dir=cache)
    assert (h.time_unit.scale, h.capacitive_load_unit.scale) == (1e-9, 1e-12)
    assert (h.time_unit.text, h.capacitive_load_unit.text) == ("1ns", "1pf")
    assert [getattr(h, a) for a in ("input_threshold_pct_rise", "output_threshold_pct_fall",
                                    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall")] \
        == [50, 50, 20, 80]
    assert h.slew_derate_from_library == 1.0
    assert h.violation_delay_degrade_pct == 10
    assert h.delay_model == "table_lookup"
    assert ("VPWR" in h.voltage_map_names) and ("VGND" in h.voltage_map_names)


def test_shipped_dfxtp_1_conventions(shipped):
    path, cache = shipped
    c = read_cell_conventions(path, DFXTP, cache_dir=cache)
    assert c.footprint == "sky130_fd_sc_hd__dfxtp"
    assert c.sequential == Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"})
    assert c.pg_pins == (PgPin("VGND", "primary_ground", "VGND", "VNB", None),
                         PgPin("VNB", "pwell", "VNB", None, "device_layer"),
                         PgPin("VPB", "nwell", "VPB", None, "device_layer"),
                         PgPin("VPWR", "primary_power", "VPWR", "VPB", None))
    assert [(p.name, p.direction, p.clock, p.function, p.related_power_pin, p.related_ground_pin)
            for p in c.pins] == [("CLK", "input", True, None, "VPWR", "VGND"),
                                 ("D", "input", False, None, "VPWR", "VGND"),
                                 ("Q", "output", None, "IQ", "VPWR", "VGND")]
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in c.arcs}
    assert sorted(arcs) == [("CLK", "CLK", "min_pulse_width"), ("D", "CLK", "hold_rising"),
                            ("D", "CLK", "setup_rising"), ("Q", "CLK", "rising_edge")]
    q = arcs["Q", "CLK", "rising_edge"]
    assert (q.timing_sense, q.template, q.table_kinds) == (
        "non_unate", "del_1_7_7", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    assert (q.index_1[0], q.index_1[-1], q.index_2[0], q.index_2[-1]) == (1e-11, 1.5e-9, 5e-16, 1.62058e-13)
    setup = arcs["D", "CLK", "setup_rising"]
    assert (setup.template, setup.variables, setup.table_kinds, setup.index_2) == (
        "vio_3_3_1", ("related_pin_transition", "constrained_pin_transition"),
        ("rise_constraint", "fall_constraint"), (1e-11, 5e-10, 1.5e-9))
    mpw = arcs["CLK", "CLK", "min_pulse_width"]
    assert (mpw.template, mpw.index_2, mpw.related_output_pin, mpw.violation_delay_degrade_pct) == (
        "constraint_3_0_1", None, "Q", 10)


def test_shipped_dfxtp_1_reference_tables(shipped):
    path, cache = shipped
    t0 = time.monotonic()
    tables = read_reference_tables(path, DFXTP, cache_dir=cache)
    assert time.monotonic() - t0 < 1.0           # served from the cache the fixture filled
    assert len(tables) == 10
    cr = tables["Q", "CLK", TimingType.RISING_EDGE, TableKind.CELL_RISE]
    assert (len(cr.values), len(cr.values[0]), cr.values[0][0]) == (7, 7, 2.692208e-10)
    assert tables["D", "CLK", "hold_rising", "fall_constraint"].values[0][0] == -4.68281e-11
    mpw = tables["CLK", "CLK", "min_pulse_width", "rise_constraint"]
    assert mpw.values == (1.686861e-10, 8.333333e-10, 2.5e-9)


def test_shipped_unknown_cell_is_named(shipped):
    path, cache = shipped
    with pytest.raises(LibertyError, match=r"no cell 'sky130_fd_sc_hd__dfxtp_9'.*similar: .*dfxtp_1"):
        read_cell_conventions(path, "sky130_fd_sc_hd__dfxtp_9", cache_dir=cache)


if __name__ == "__main__":
    print(write_liberty(small_library()), end="")


# ------------------------------------------------------------------------------------------
# test_cell (scan flops): read from the kit, written from the object model

def _scan_library():
    """The small library's flop with a scan mux: D, SCD, SCE, and the kit's test_cell shape."""
    from cellar_watch.liberty import TestCell, TestPin
    base = small_library()
    c = base.cells[0]
    pins = c.pins[:2] + (Pin("SCD", "input", False, None, 0.002 * PF, "VPWR", "VGND"),
                         Pin("SCE", "input", False, None, 0.002 * PF, "VPWR", "VGND")) + c.pins[2:]
    tc = TestCell(Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}),
                  (TestPin("CLK", "input"), TestPin("D", "input"),
                   TestPin("Q", "output", "IQ", "test_scan_out"), TestPin("SCD", "input", None, "test_scan_in"),
                   TestPin("SCE", "input", None, "test_scan_enable")))
    seq = Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"})
    cell = dataclasses.replace(c, name="cw_sdfxtp_1", sequential=seq, pins=pins, test_cell=tc)
    return dataclasses.replace(base, cells=(cell,))


def test_test_cell_round_trips_and_tools_read_it(tmp_path):
    text = write_liberty(_scan_library())
    assert 'test_cell ()' in text and 'signal_type : "test_scan_enable";' in text
    p = _write(tmp_path / "scan.lib", _scan_library())
    back = read_liberty_file(p)
    assert back.cells[0].test_cell == _scan_library().cells[0].test_cell
    assert write_liberty(back) == text
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {p}\nreport_lib_cell cw_small/cw_sdfxtp_1\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0 and not re.search(r"^\s*(Warning|Error)\b", r.stdout + r.stderr, re.M), r.stdout
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {p}"], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and "ERROR" not in r.stdout + r.stderr, r.stdout + r.stderr


def test_test_cell_faults_are_refused():
    from cellar_watch.liberty import TestPin
    lib = _scan_library()
    c = lib.cells[0]
    bad_pin = dataclasses.replace(c.test_cell, pins=c.test_cell.pins + (TestPin("SE", "input", None, "test_scan_enable"),))
    with pytest.raises(LibertyError, match="test_cell: pin SE is no pin of the cell"):
        write_liberty(dataclasses.replace(lib, cells=(dataclasses.replace(c, test_cell=bad_pin),)))
    bad_fn = dataclasses.replace(c.test_cell, pins=tuple(
        dataclasses.replace(p, function="IQX") if p.name == "Q" else p for p in c.test_cell.pins))
    with pytest.raises(LibertyError, match="function 'IQX' names IQX"):
        write_liberty(dataclasses.replace(lib, cells=(dataclasses.replace(c, test_cell=bad_fn),)))
    bad_dir = dataclasses.replace(c.test_cell, pins=tuple(
        dataclasses.replace(p, direction="output") if p.name == "SCE" else p for p in c.test_cell.pins))
    with pytest.raises(LibertyError, match="pin SCE: direction 'output'"):
        write_liberty(dataclasses.replace(lib, cells=(dataclasses.replace(c, test_cell=bad_dir),)))


def test_shipped_sdfxtp_1_test_cell(shipped):
    """The kit's scan flop: a test_cell whose ff loads D, SCD/SCE/Q marked by signal_type (the
    conventions are read, no value)."""
    path, cache = shipped
    conv = read_cell_conventions(path, "sky130_fd_sc_hd__sdfxtp_1", cache_dir=cache)
    tc = conv.test_cell
    assert tc.sequential.kind == "ff" and tc.sequential.get("next_state") == "D"
    assert {p.name: p.signal_type for p in tc.pins} == {"CLK": None, "D": None, "Q": "test_scan_out",
                                                         "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    assert read_cell_conventions(path, DFXTP, cache_dir=cache).test_cell is None
