"""G1 and G2 as functions (signoff/g12.py) on small released libraries written from the synthetic
cells of tests/cases/sta (the release's own code: verdict.released_library, liberty.merge), with
a small stand-in for the flow's Context: the cells' models from the same files, the kit's shipped
Liberty for the read-order gate.  Real OpenSTA and Yosys runs (seconds); a tool's output is
garbled by a stand-in executable on PATH or a monkeypatched helper.

Each check over several items gets one planted item just past its limit while the others pass:
only that item's gate fails.
"""
import dataclasses
import os
import re
import shutil
import stat
from pathlib import Path
from types import SimpleNamespace

import pytest

from cellar_watch import liberty as lib
from cellar_watch.kit import NoKitError
from cellar_watch.kit.cellmodel import AsyncPin, cell_model
from cellar_watch.kit.points import Point
from cellar_watch.signoff import g12
from cellar_watch.signoff import verdict as V
from cellar_watch.signoff.sta import StaError, sta_library_binding

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
PREFIX = "sky130_fd_sc_hd__"
SOURCES = {"dfxtp_1": "synth_dfxtp.lib", "dfrtp_4": "synth_dfrtp.lib", "dfbbp_1": "synth_dfbbp.lib",
           "sdfxtp_1": "synth_sdfxtp.lib"}
P1 = Point("tt", 25.0, 1.80)
P2 = Point("tt", 25.0, 0.90)
CELLS = tuple(SOURCES)


def model_of(cell: str, source: str | None = None):
    path = CASES / (source or SOURCES[cell])
    conv = lib.read_cell_conventions(path, PREFIX + (cell if source is None else source_cell(source)))
    return cell_model(conv, [p.name for p in conv.pins] + [g.name for g in conv.pg_pins])


def source_cell(source: str) -> str:
    return next(c for c, s in SOURCES.items() if s == source)


class Kit:
    """The kit's naming and its shipped Liberty (only at the points given: NoKitError elsewhere)."""

    def __init__(self, shipped: dict):
        self.shipped = shipped

    def cell_name(self, cell: str) -> str:
        return PREFIX + cell

    def liberty(self, corner: str) -> Path:
        if corner not in self.shipped:
            raise NoKitError("shipped Liberty", corner)
        return self.shipped[corner]


@pytest.fixture
def ctx(tmp_path, kit):
    models = {c: model_of(c) for c in CELLS}
    return SimpleNamespace(build=tmp_path / "build", kit=Kit({"tt_025C_1v80": kit.liberty("tt_025C_1v80")}),
                           model=lambda cell: models[cell], models=models)


def so():
    return SimpleNamespace(data={})


def release(tmp_path, cells=CELLS, points=(P1,), drop=None, edit=None, sources=None):
    """The released per-cell files, the merged file of each point and the released arcs, as
    verdict.release writes them.  ``drop``: {cell: arcs left out of the file};
    ``edit``: {cell: fn(Cell) -> Cell} applied before writing; ``sources``: {cell: file}."""
    drop, edit, sources = drop or {}, edit or {}, dict(SOURCES, **(sources or {}))
    paths, merged, released = {}, {}, {}
    for p in points:
        files = []
        for cell in cells:
            src = sources[cell]
            cand = lib.read_liberty_file(CASES / src)
            cand = dataclasses.replace(cand, cells=tuple(dataclasses.replace(c, name=PREFIX + cell)
                                                         for c in cand.cells if c.name == PREFIX + source_cell(src)))
            arcs, _ = V.candidate_arcs(cand, PREFIX + cell, "CLK")
            keep = [a for a in arcs if a not in drop.get(cell, ())]
            rel = V.released_library(cand, PREFIX + cell, keep)
            if cell in edit:
                rel = dataclasses.replace(rel, cells=(edit[cell](rel.cells[0]),))
            out = tmp_path / "lib" / "cells" / f"{cell}__{p.name}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(lib.write_liberty(rel))
            paths[(cell, p.name)] = out
            released[(cell, p.name)] = list(keep)
            files.append(out)
        m = tmp_path / "lib" / f"cellar_watch__{p.name}.lib"
        m.write_text(lib.write_liberty(lib.merge(files, m.stem)))
        merged[p.name] = m
    return paths, merged, released


def planted(tmp_path, cells, cell, arc, in_file: bool, claimed: bool):
    """release() of ``cells`` with ``arc`` of ``cell`` written in its file or not (``in_file``) and
    counted as released or not (``claimed``): the two may disagree."""
    paths, merged, released = release(tmp_path, cells=cells, drop={} if in_file else {cell: {arc}})
    rel = set(released[(cell, P1.name)])
    released[(cell, P1.name)] = sorted(rel | {arc} if claimed else rel - {arc})
    return paths, merged, released


def by_name(gs):
    names = [g.name for g in gs]
    assert len(names) == len(set(names)), "a gate name is given twice"
    return {g.name: g for g in gs}


def failing(gs):
    return sorted(g.name for g in gs if not g.passed)


def expected_g1(cell: str, p: Point = P1) -> set:
    """The G1 gates of one released synthetic cell: as test_signoff's expected set, plus the
    read-order gate."""
    m = model_of(cell)
    out = {f"G1 OpenSTA reads {cell}__{p.name}.lib", f"G1 setup and hold checks on two {cell} at {p.name}",
           f"G1 OpenSTA times two {cell} with the written library read after the kit's at {p.name}"}
    if m.conventions.test_cell is not None:
        out |= {f"G1 setup and hold checks at D of two {cell} with SCE 0 at {p.name}",
                f"G1 setup and hold checks at SCD of two {cell} with SCE 1 at {p.name}"}
    for i, ap in enumerate(m.async_pins):
        out |= {f"G1 OpenSTA reports a {ap} -> Q path on {cell} at {p.name}",
                f"G1 OpenSTA reports a {ap} recovery check on {cell} at {p.name}",
                f"G1 OpenSTA reports a {ap} removal check on {cell} at {p.name}"}
        if i == 0:
            out.add(f"G1 OpenSTA reports a CLK min_pulse_width check on {cell} at {p.name}")
    return out


def run_g1(ctx, paths, merged, released, cells=CELLS, points=(P1,)):
    return g12.g1(ctx, cells, points, paths, merged, released, so())


def tool_dir(tmp_path, name: str, script: str | None = None, keep=()) -> str:
    """A folder for PATH holding ``keep`` (the real tools, linked) and, with ``script``, a stand-in
    executable ``name`` (a shell script)."""
    d = tmp_path / f"bin_{name}"
    d.mkdir()
    for t in keep:
        os.symlink(shutil.which(t), d / t)
    if script is not None:
        exe = d / name
        exe.write_text("#!/bin/sh\n" + script)
        exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return str(d)


# --------------------------------------------------------------------------- G1

def test_g1_every_gate_of_every_released_cell_passes(ctx, tmp_path):
    paths, merged, released = release(tmp_path)
    gs = by_name(run_g1(ctx, paths, merged, released))
    want = set().union(*(expected_g1(c) for c in CELLS)) | {f"G1 OpenSTA reads cellar_watch__{P1.name}.lib"}
    assert set(gs) == want
    assert not failing(gs.values()), [(n, gs[n].measured) for n in failing(gs.values())]


def test_g1_one_warning_line_fails_only_that_file(ctx, tmp_path):
    """Zero Warning lines pass (every other file), one fails (the planted file)."""
    paths, merged, released = release(tmp_path)
    f = paths[("dfrtp_4", P1.name)]
    text = f.read_text()
    m = re.search(r'default_operating_conditions : "?(\w+)"?;', text)
    f.write_text(text.replace(m.group(0), 'default_operating_conditions : "cw_no_such_conditions";', 1))
    gs = run_g1(ctx, paths, merged, released)
    assert failing(gs) == [f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"]
    g = by_name(gs)[f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"]
    assert "Warning 1144" in g.measured and "cw_no_such_conditions" in g.measured


def test_g1_a_missing_liberty_fails_its_gates_naming_it(ctx, tmp_path):
    paths, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4"))
    paths[("dfxtp_1", P1.name)].unlink()
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4")))
    assert failing(gs.values()) == [f"G1 OpenSTA reads dfxtp_1__{P1.name}.lib"]
    assert "Liberty not found" in gs[f"G1 OpenSTA reads dfxtp_1__{P1.name}.lib"].measured
    merged[P1.name].unlink()              # every check on the merged file now fails, none is skipped
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4")))
    assert set(gs) == expected_g1("dfxtp_1") | expected_g1("dfrtp_4") | {f"G1 OpenSTA reads cellar_watch__{P1.name}.lib"}
    assert failing(gs.values()) == sorted(set(gs) - {f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"})
    for name in set(gs) - {f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"}:
        assert "not found" in gs[name].measured, (name, gs[name].measured)


def test_g1_no_merged_library_fails_every_check_of_the_point(ctx, tmp_path):
    paths, merged, released = release(tmp_path, cells=("dfrtp_4",))
    gs = by_name(run_g1(ctx, paths, {}, released, cells=("dfrtp_4",)))
    assert f"G1 OpenSTA reads the merged library at {P1.name}" in gs
    assert failing(gs.values()) == sorted(set(gs) - {f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"})
    assert all(f"no merged library written at {P1.name}" in gs[n].measured
               for n in expected_g1("dfrtp_4") - {f"G1 OpenSTA reads dfrtp_4__{P1.name}.lib"})


def test_g1_sta_off_path_fails_every_gate_naming_opensta(ctx, tmp_path, monkeypatch):
    paths, merged, released = release(tmp_path, cells=("dfrtp_4", "sdfxtp_1"))
    monkeypatch.setenv("PATH", tool_dir(tmp_path, "none"))
    gs = run_g1(ctx, paths, merged, released, cells=("dfrtp_4", "sdfxtp_1"))
    assert {g.name for g in gs} == expected_g1("dfrtp_4") | expected_g1("sdfxtp_1") | {
        f"G1 OpenSTA reads cellar_watch__{P1.name}.lib"}
    for g in gs:
        assert not g.passed and "OpenSTA ('sta') is not on PATH" in g.measured, (g.name, g.measured)


def test_g1_sta_stopping_before_cw_ok_fails(ctx, tmp_path, monkeypatch):
    """An OpenSTA that exits 0 having printed nothing (no CW-OK): every gate fails naming it."""
    paths, merged, released = release(tmp_path, cells=("dfxtp_1",))
    monkeypatch.setenv("PATH", tool_dir(tmp_path, "sta", "exit 0\n"))
    gs = run_g1(ctx, paths, merged, released, cells=("dfxtp_1",))
    assert len(gs) == 4
    for g in gs:
        assert not g.passed and "stopped before the end of the script" in g.measured, (g.name, g.measured)


def test_g1_an_unparsed_path_line_fails_the_pair(ctx, tmp_path, monkeypatch):
    """An OpenSTA whose setup report is a path without the lines the parser reads: the pair's
    gate fails naming the line it could not find (never a check read as missing)."""
    paths, merged, released = release(tmp_path, cells=("dfxtp_1",))
    garbled = ("echo 'CW-BEGIN setup'\necho 'Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)'\n"
               "echo '  0.5 0.5 garbled line'\necho 'CW-END'\necho 'CW-OK'\n")
    monkeypatch.setenv("PATH", tool_dir(tmp_path, "sta", garbled))
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1",)))
    assert gs[f"G1 OpenSTA reads dfxtp_1__{P1.name}.lib"].passed          # CW-OK, no Warning: clean
    pair = gs[f"G1 setup and hold checks on two dfxtp_1 at {P1.name}"]
    assert not pair.passed and "cannot find" in pair.measured and "data arrival time" in pair.measured


def test_g1_a_sta_error_or_a_missing_check_fails_only_that_cell(ctx, tmp_path, monkeypatch):
    paths, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4", "dfbbp_1"))
    real = g12.sta_flop_pair

    def planted(libs, cell, run_dir, **kw):
        if cell == PREFIX + "dfrtp_4":
            raise StaError("OpenSTA warned or failed", ["Warning 9999: planted"])
        got = real(libs, cell, run_dir, **kw)
        return dict(got, hold=None) if cell == PREFIX + "dfbbp_1" else got
    monkeypatch.setattr(g12, "sta_flop_pair", planted)
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4", "dfbbp_1")))
    assert failing(gs.values()) == [f"G1 setup and hold checks on two dfbbp_1 at {P1.name}",
                                    f"G1 setup and hold checks on two dfrtp_4 at {P1.name}"]
    assert "Warning 9999: planted" in gs[f"G1 setup and hold checks on two dfrtp_4 at {P1.name}"].measured
    assert gs[f"G1 setup and hold checks on two dfbbp_1 at {P1.name}"].measured == "setup reported, hold missing"


@pytest.mark.parametrize("in_file, claimed, fails", [(False, True, True), (True, False, True), (False, False, False)],
                         ids=["claimed_not_written", "written_not_claimed", "neither"])
def test_g1_setup_expected_exactly_where_released(ctx, tmp_path, in_file, claimed, fails):
    """Both directions: a check released but not reported fails, one reported without its arc
    released fails; neither passes (the check is expected missing)."""
    paths, merged, released = planted(tmp_path, ("dfxtp_1", "dfrtp_4"), "dfxtp_1", "D setup_rising from CLK",
                                      in_file, claimed)
    gs = run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4"))
    assert failing(gs) == ([f"G1 setup and hold checks on two dfxtp_1 at {P1.name}"] if fails else [])


def test_g1_an_async_pin_without_recovery_written_is_still_checked(ctx, tmp_path):
    """(Already so before issue 14's change:) RESET_B's recovery arc withheld from the file and the
    release: its pin is still timed and every check expected exactly where released (recovery
    expected missing, and missing)."""
    arc = "RESET_B recovery_rising from CLK"
    paths, merged, released = release(tmp_path, cells=("dfrtp_4",), drop={"dfrtp_4": {arc}})
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfrtp_4",)))
    assert set(gs) == expected_g1("dfrtp_4") | {f"G1 OpenSTA reads cellar_watch__{P1.name}.lib"}
    g = gs[f"G1 OpenSTA reports a RESET_B recovery check on dfrtp_4 at {P1.name}"]
    assert g.passed and g.measured == "missing" and g.limit == "missing (its arc not released)"
    assert gs[f"G1 OpenSTA reports a RESET_B removal check on dfrtp_4 at {P1.name}"].measured == "reported"


@pytest.mark.parametrize("in_file, claimed", [(False, True), (True, False)], ids=["claimed_not_written", "written_not_claimed"])
def test_g1_one_async_check_of_several_cells_misses(ctx, tmp_path, in_file, claimed):
    """dfrtp_4 and dfbbp_1 (three asynchronous pins): SET_B's recovery of dfbbp_1 planted on one
    side only fails that one gate."""
    paths, merged, released = planted(tmp_path, ("dfrtp_4", "dfbbp_1"), "dfbbp_1", "SET_B recovery_rising from CLK",
                                      in_file, claimed)
    gs = run_g1(ctx, paths, merged, released, cells=("dfrtp_4", "dfbbp_1"))
    assert failing(gs) == [f"G1 OpenSTA reports a SET_B recovery check on dfbbp_1 at {P1.name}"]


def test_g1_scan_flop_whose_released_file_has_no_test_cell_fails(ctx, tmp_path):
    """The kit's sdfxtp_1 has a test_cell; its released file without one fails both scan gates
    (named from the kit's test_cell), never an empty list."""
    paths, merged, released = release(tmp_path, cells=("dfxtp_1", "sdfxtp_1"),
                                      edit={"sdfxtp_1": lambda c: dataclasses.replace(c, test_cell=None)})
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "sdfxtp_1")))
    scan = [f"G1 setup and hold checks at D of two sdfxtp_1 with SCE 0 at {P1.name}",
            f"G1 setup and hold checks at SCD of two sdfxtp_1 with SCE 1 at {P1.name}"]
    assert failing(gs.values()) == scan
    assert all("has no test_cell" in gs[n].measured for n in scan)


def test_g1_scan_flop_whose_test_cell_gives_other_modes_fails(ctx, tmp_path):
    def swap(c):                 # the released test_cell names SCD the scan enable and SCE the scan in
        kinds = {"test_scan_enable": "test_scan_in", "test_scan_in": "test_scan_enable"}
        pins = tuple(dataclasses.replace(tp, signal_type=kinds.get(tp.signal_type, tp.signal_type))
                     for tp in c.test_cell.pins)
        return dataclasses.replace(c, test_cell=dataclasses.replace(c.test_cell, pins=pins))
    paths, merged, released = release(tmp_path, cells=("sdfxtp_1",), edit={"sdfxtp_1": swap})
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("sdfxtp_1",)))
    assert failing(gs.values()) == [f"G1 setup and hold checks at D of two sdfxtp_1 with SCE 0 at {P1.name}",
                                    f"G1 setup and hold checks at SCD of two sdfxtp_1 with SCE 1 at {P1.name}"]
    assert "scan modes" in gs[f"G1 setup and hold checks at D of two sdfxtp_1 with SCE 0 at {P1.name}"].measured


# --------------------------------------------------------------------------- G1: the read order

def test_opensta_links_the_first_library_and_times_with_the_last(tmp_path, kit):
    """OpenSTA 3.1 on the synthetic dfxtp_1 and the kit's: the instances are linked to the cell of
    the library read first and timed with the tables of the one read last."""
    synth, shipped = (CASES / SOURCES["dfxtp_1"]).resolve(), kit.liberty("tt_025C_1v80")
    pair = {"ff": {"cell": PREFIX + "dfxtp_1", "clk_pin": "CLK", "d_pin": "D", "q_pin": "Q"}}
    runs = {k: sta_library_binding(libs, pair, tmp_path / k)["ff"] for k, libs in
            {"synth": [synth], "kit": [shipped], "synth_kit": [synth, shipped], "kit_synth": [shipped, synth]}.items()}
    vals = {k: g12._values(r) for k, r in runs.items()}
    assert vals["synth"]["CLK->Q rise"] != vals["kit"]["CLK->Q rise"]
    assert vals["synth"]["setup D rise"] != vals["kit"]["setup D rise"]
    assert vals["synth"]["hold D fall"] != vals["kit"]["hold D fall"]
    # each data edge its own check (the synthetic tables give each edge another value)
    assert vals["synth"]["setup D rise"] != vals["synth"]["setup D fall"]
    assert vals["synth"]["hold D rise"] != vals["synth"]["hold D fall"]
    assert set(runs["synth_kit"]["library"].values()) == {str(synth)}
    assert vals["synth_kit"] == vals["kit"]
    assert set(runs["kit_synth"]["library"].values()) == {str(shipped)}
    assert vals["kit_synth"] == vals["synth"]


def test_read_order_gate_fails_when_the_written_library_is_read_first(ctx, tmp_path, monkeypatch):
    paths, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4"))
    names = [f"G1 OpenSTA times two {c} with the written library read after the kit's at {P1.name}"
             for c in ("dfrtp_4", "dfxtp_1")]
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4")))
    assert all(gs[n].passed for n in names), [gs[n].measured for n in names]
    real = g12.sta_library_binding
    monkeypatch.setattr(g12, "sta_library_binding", lambda libs, *a, **kw: real(list(reversed(libs)), *a, **kw))
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4")))
    assert failing(gs.values()) == names
    assert all("CLK->Q rise" in gs[n].measured and "written" in gs[n].measured for n in names)


def test_read_order_gate_fails_for_the_one_cell_timed_with_other_values(ctx, tmp_path, monkeypatch):
    """One cell of three whose values with the kit read first differ by 2 fs from the written
    library's alone fails; the others pass."""
    paths, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4", "dfbbp_1"))
    real = g12.sta_library_binding

    def planted(libs, pairs, run_dir, **kw):
        got = real(libs, pairs, run_dir, **kw)
        if len(libs) == 2:
            r = got["dfrtp_4"]
            got["dfrtp_4"] = dict(r, clk_to_q=dict(r["clk_to_q"], fall=r["clk_to_q"]["fall"] + 2e-15))
        return got
    monkeypatch.setattr(g12, "sta_library_binding", planted)
    gs = run_g1(ctx, paths, merged, released, cells=("dfxtp_1", "dfrtp_4", "dfbbp_1"))
    assert failing(gs) == [f"G1 OpenSTA times two dfrtp_4 with the written library read after the kit's at {P1.name}"]


def test_read_order_gate_at_a_point_the_kit_ships_no_liberty_for(ctx, tmp_path):
    """At 0.90 V the kit ships no Liberty: the reference one is read before the written file."""
    paths, merged, released = release(tmp_path, cells=("dfxtp_1",), points=(P2,))
    gs = by_name(run_g1(ctx, paths, merged, released, cells=("dfxtp_1",), points=(P2,)))
    g = gs[f"G1 OpenSTA times two dfxtp_1 with the written library read after the kit's at {P2.name}"]
    assert g.passed and "sky130_fd_sc_hd__tt_025C_1v80.lib" in g.detail


# --------------------------------------------------------------------------- G2

G2_NAMES = {"dfxtp_1": "G2 Yosys maps 4 plainflops to dfxtp_1 at {p}",     # the name make has always used
            "dfrtp_4": "G2 Yosys maps 4 reset flops to dfrtp_4 at {p}",
            "dfbbp_1": "G2 Yosys maps 4 set and reset flops to dfbbp_1 at {p}"}
SCAN_NAMES = ("G2 Yosys reads a netlist of 4 sdfxtp_1 at {p}", "G2 OpenSTA links the netlist of 4 sdfxtp_1 Yosys wrote at {p}")


def all_g2(p=P1):
    return {n.format(p=p.name) for n in list(G2_NAMES.values()) + list(SCAN_NAMES)}


def test_g2_every_released_cell_mapped_or_read(ctx, tmp_path):
    """Four cells, four roles (plain, reset, set and reset, scan): four Yosys gates and the link,
    all passing; the set-and-reset register's own warning (Complex async reset) is the only one
    allowed."""
    _, merged, released = release(tmp_path)
    gs = by_name(g12.g2(ctx, CELLS, merged, released))
    assert set(gs) == all_g2()
    assert not failing(gs.values()), [(n, gs[n].measured) for n in failing(gs.values())]


@pytest.mark.parametrize("count, passes", [(4, True), (3, False), (5, False)])
def test_g2_count_of_one_role_just_inside_and_past(ctx, tmp_path, monkeypatch, count, passes):
    """One role of four mapped to ``count`` flops of its cell, the others to 4: only its gate
    fails (3 or 5), 4 passes."""
    _, merged, released = release(tmp_path)
    real = g12.yosys_map_async

    def planted(lib_path, run_dir, kind, **kw):
        y = real(lib_path, run_dir, kind, **kw)
        return dict(y, count=count) if kind == "reset" else y
    monkeypatch.setattr(g12, "yosys_map_async", planted)
    gs = g12.g2(ctx, CELLS, merged, released)
    assert {g.name for g in gs} == all_g2()
    assert failing(gs) == ([] if passes else [G2_NAMES["dfrtp_4"].format(p=P1.name)])


def test_g2_a_yosys_warning_fails_only_that_gate(ctx, tmp_path, monkeypatch):
    """One Yosys warning on the plain register fails its gate; a second warning beside the
    set-and-reset register's own fails that gate too; the rest pass."""
    _, merged, released = release(tmp_path)
    real_map, real_async = g12.yosys_map, g12.yosys_map_async
    monkeypatch.setattr(g12, "yosys_map", lambda *a, **kw: dict(
        real_map(*a, **kw), warnings=["Warning: planted warning on the plain register."]))
    gs = by_name(g12.g2(ctx, CELLS, merged, released))
    assert failing(gs.values()) == [G2_NAMES["dfxtp_1"].format(p=P1.name)]
    assert "planted warning" in gs[G2_NAMES["dfxtp_1"].format(p=P1.name)].measured
    monkeypatch.setattr(g12, "yosys_map", real_map)

    def more(lib_path, run_dir, kind, **kw):
        y = real_async(lib_path, run_dir, kind, **kw)
        return dict(y, warnings=y["warnings"] + ["Warning: Replacing memory \\q with list of registers."])
    monkeypatch.setattr(g12, "yosys_map_async", more)
    gs = g12.g2(ctx, CELLS, merged, released)
    assert failing(gs) == sorted([G2_NAMES["dfrtp_4"].format(p=P1.name), G2_NAMES["dfbbp_1"].format(p=P1.name)])


def test_g2_a_cell_of_no_role_fails_naming_it(ctx, tmp_path):
    """A preset-only flop (no register of G2 is its): a failing gate naming the cell, beside the
    others' passing gates."""
    _, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4"))
    m = ctx.models["dfrtp_4"]
    ctx.models["dfstp_1"] = SimpleNamespace(conventions=SimpleNamespace(test_cell=None),
                                            async_pins={"SET_B": AsyncPin("SET_B", "preset", 0)},
                                            next_state=m.next_state, state_names=m.state_names)
    released[("dfstp_1", P1.name)] = ["Q rising_edge from CLK"]
    gs = by_name(g12.g2(ctx, ("dfxtp_1", "dfrtp_4", "dfstp_1"), merged, released))
    assert failing(gs.values()) == [f"G2 Yosys maps a register onto dfstp_1 at {P1.name}"]
    assert "dfstp_1" in gs[f"G2 Yosys maps a register onto dfstp_1 at {P1.name}"].measured
    assert {G2_NAMES["dfxtp_1"].format(p=P1.name), G2_NAMES["dfrtp_4"].format(p=P1.name)} <= set(gs)


def test_g2_two_cells_of_one_role_are_both_mapped(ctx, tmp_path):
    """dfxtp_1 and a second plain flop dfxtp_2 (the same cell renamed) in one library: each is
    mapped in turn (the other dont_use), both gates pass; neither is dropped."""
    ctx.models["dfxtp_2"] = ctx.models["dfxtp_1"]
    _, merged, released = release(tmp_path, cells=("dfxtp_1", "dfxtp_2", "dfrtp_4"),
                                  sources={"dfxtp_2": SOURCES["dfxtp_1"]})
    gs = by_name(g12.g2(ctx, ("dfxtp_1", "dfxtp_2", "dfrtp_4"), merged, released))
    assert set(gs) == {f"G2 Yosys maps 4 plainflops to dfxtp_1 at {P1.name}",
                       f"G2 Yosys maps 4 plainflops to dfxtp_2 at {P1.name}", G2_NAMES["dfrtp_4"].format(p=P1.name)}
    assert not failing(gs.values()), [(n, gs[n].measured) for n in failing(gs.values())]


def test_g2_yosys_off_path_fails_every_gate_naming_yosys(ctx, tmp_path, monkeypatch):
    _, merged, released = release(tmp_path)
    monkeypatch.setenv("PATH", tool_dir(tmp_path, "none", keep=("sta",)))
    gs = g12.g2(ctx, CELLS, merged, released)
    assert {g.name for g in gs} == all_g2() - {SCAN_NAMES[1].format(p=P1.name)}     # nothing to link
    for g in gs:
        assert not g.passed and "Yosys ('yosys') is not on PATH" in g.measured, (g.name, g.measured)


@pytest.mark.parametrize("script", ["exit 0\n", "printf '{\"modules\": ' > mapped.json\n",
                                    "printf '{\"modules\": {}}' > mapped.json\n"],
                         ids=["missing", "garbled", "no_module"])
def test_g2_mapped_json_missing_or_garbled_fails_naming_it(ctx, tmp_path, monkeypatch, script):
    _, merged, released = release(tmp_path, cells=("dfxtp_1", "dfrtp_4"))
    monkeypatch.setenv("PATH", tool_dir(tmp_path, "yosys", script, keep=("sta",)))
    gs = g12.g2(ctx, ("dfxtp_1", "dfrtp_4"), merged, released)
    assert len(gs) == 2
    for g in gs:
        assert not g.passed and "mapped.json" in g.measured, (g.name, g.measured)


def test_g2_a_missing_liberty_fails_naming_it(ctx, tmp_path):
    _, merged, released = release(tmp_path)
    merged[P1.name].unlink()
    gs = g12.g2(ctx, CELLS, merged, released)
    assert {g.name for g in gs} == all_g2() - {SCAN_NAMES[1].format(p=P1.name)}
    for g in gs:
        assert not g.passed and "Liberty not found" in g.measured, (g.name, g.measured)


def test_read_order_gate_judges_whole_groups_only(ctx, tmp_path):
    """A written hold group with its rise_constraint only (the CI sample characterises a
    constraint arc's first table): with the kit's Liberty read first OpenSTA times its D-rise hold
    -110.442 ps where the written table gives -85.620 ps and the kit's -21.509 ps (measured here
    on the synthetic dfxtp_1), so the gate names the group and does not judge it; CLK->Q and the
    whole setup group are the written ones and the gate passes.  The same file with the hold
    group whole fails where one written hold value is not applied (the other tests)."""
    def rise_only(c):
        pins = []
        for p in c.pins:
            ts = tuple(dataclasses.replace(t, tables=tuple(tb for tb in t.tables if tb.kind.value != "fall_constraint"))
                       if t.timing_type.value == "hold_rising" else t for t in p.timings)
            pins.append(dataclasses.replace(p, timings=ts))
        return dataclasses.replace(c, pins=tuple(pins))
    paths, merged, released = release(tmp_path, cells=("dfxtp_1",), edit={"dfxtp_1": rise_only})
    data = so()
    gs = by_name(g12.g1(ctx, ("dfxtp_1",), (P1,), paths, merged, released, data))
    g = gs[f"G1 OpenSTA times two dfxtp_1 with the written library read after the kit's at {P1.name}"]
    assert g.passed, (g.measured, g.detail)
    assert "hold not judged: its written timing group has ['rise_constraint'] only" in g.detail
    assert "'setup D fall', 'setup D rise'" in g.detail
    v = data.data["read_order"][f"dfxtp_1 {P1.name}"]
    assert round(v["written"]["hold D rise"] * 1e12, 3) == -85.620
    assert round(v["kit_then_written"]["hold D rise"] * 1e12, 3) == -110.442
