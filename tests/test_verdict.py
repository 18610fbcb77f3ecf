"""Judge, then write: a verdict per arc from the accuracy gates, the released Liberty from the
arcs that pass, and the one list (UNMET.md) holding every withheld model by name.

The candidates are the CI sample's golden dfbbp_1 files at both points (tests/cases/liberty/
written/sample/, written by the project) and a second cell made from them by renaming the cell
(dfbbp_2: a cell of its own to the verdict, the merge and OpenSTA), so that one arc of one cell at
one point can miss while the rest pass.
"""
import shutil
from pathlib import Path

import pytest

from cellar_watch import liberty as lib
from cellar_watch.signoff import unmet
from cellar_watch.signoff import verdict as V
from cellar_watch.signoff.gates import Gate

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "liberty" / "written" / "sample"
POINTS = ("tt_025C_1v80", "tt_025C_0v90")
CELLS = {"dfbbp_1": "sky130_fd_sc_hd__dfbbp_1", "dfbbp_2": "sky130_fd_sc_hd__dfbbp_2"}
MISS = ("dfbbp_2", "tt_025C_0v90", "D setup_rising from CLK")           # the planted miss
CLOCK_ARC = "Q rising_edge from CLK"

HEADER = ("| model or item | figure asked | measured | bound or gate | reason |\n"
          "|---|---|---|---|---|\n")


@pytest.fixture
def candidates(tmp_path):
    out = {}
    for p in POINTS:
        src = SAMPLE / f"dfbbp_1__{p}.lib"
        for cell, name in CELLS.items():
            dst = tmp_path / "candidates" / f"{cell}__{p}.lib"
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.write_text(src.read_text().replace(CELLS["dfbbp_1"], name))
            out[(cell, p)] = dst
    return out


def cand_arcs(candidates):
    return {k: V.candidate_arcs(V.read_candidate(path), CELLS[k[0]], "CLK") for k, path in candidates.items()}


def gates_for(candidates, miss=MISS, measured=5.01e-12, cap_miss=None):
    """One G4 gate per candidate arc and one G7 pin-capacitance gate per cell and point: all pass
    but ``miss`` (an arc, measured just past 5 ps) and ``cap_miss`` (a cell, (cell, point))."""
    out = []
    for (cell, p), (arcs, _) in cand_arcs(candidates).items():
        for a in arcs:
            bad = (cell, p, a) == miss
            g = Gate(f"G4 {p} {cell} {a} rise_constraint", not bad, measured if bad else 4.99e-12, "5 ps",
                     model=(cell, p, a), accuracy=True)
            out.append(g)
        bad = (cell, p) == cap_miss
        out.append(Gate(f"G7 {p} {cell} D rise_capacitance", not bad, 0.0101 if bad else 0.0099, "1%",
                        model=(cell, p, None), accuracy=True))
    out.append(Gate("G1 OpenSTA reads x.lib", True, "clean", "no Warning/Error"))
    return out


def release(candidates, tmp_path, gates):
    v = V.verdicts(gates, cand_arcs(candidates))
    rel = V.release(v, candidates, CELLS, tmp_path / "lib" / "cells", lambda p: tmp_path / "lib" / f"cellar_watch__{p}.lib")
    return v, rel


def arcs_of(path: Path, cell: str) -> set[str]:
    c = lib.read_liberty_file(path).cell(CELLS[cell])
    return {f"{p.name} {t.timing_type.value} from {t.related_pin}" for p in c.pins for t in p.timings}


def row(model, gate, measured="5.01 ps", scope="make", figure="worst <= 5 ps vs independent"):
    return f"| `withheld ({scope}): {model}` | {figure} | {measured} | `{gate}` | planted |\n"


def judged(tmp_path, gates, v, text):
    p = tmp_path / "UNMET.md"
    p.write_text(HEADER + text)
    return unmet.judge(gates, v, p)


def test_one_arc_of_one_cell_at_one_point_misses(candidates, tmp_path):
    gs = gates_for(candidates)
    v, rel = release(candidates, tmp_path, gs)
    cell, point, arc = MISS
    # withheld from the released per-cell file and the merged file; still among the candidates
    assert arc in arcs_of(candidates[(cell, point)], cell)
    assert arc not in arcs_of(rel["cells"][(cell, point)], cell)
    merged = rel["merged"][point]
    assert arc not in arcs_of(merged, cell)
    # the rest released: the same arc of the other cell at that point, of the same cell at the other
    for other in [("dfbbp_1", point), (cell, "tt_025C_1v80")]:
        assert arcs_of(rel["cells"][other], other[0]) == arcs_of(candidates[other], other[0])
    assert arcs_of(merged, "dfbbp_1") == arcs_of(candidates[("dfbbp_1", point)], "dfbbp_1")
    assert set(v.withheld_models()) == {f"{point} {cell} {arc}"}
    # the conditions record travels with the released file
    assert lib.read_liberty_file(rel["cells"][(cell, point)]).notes == lib.read_liberty_file(candidates[(cell, point)]).notes

    # the list must hold its row: without it the sign-off fails, with it it passes
    gate = next(g for g in gs if not g.passed)
    j = judged(tmp_path, gs, v, "")
    assert [g.name for g, _ in j["wrong"]] == [f"withheld (make): {point} {cell} {arc}"]
    assert "without a row" in j["wrong"][0][1]
    j = judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", gate.name))
    assert not j["wrong"] and j["withheld"] == [gate]
    # a row of the other scope does not serve (the CI sample's models are others)
    assert judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", gate.name, scope="CI block"))["wrong"]
    # the row must state the run's measured error and the gate that misses
    j = judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", gate.name, measured="5.03 ps"))
    assert "the run measured" in j["wrong"][0][1]
    j = judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", gate.name.replace("G4", "G7")))
    assert "does not miss" in j["wrong"][0][1]
    # ... and the gate's own figure and unit
    for figure in ("worst <= 1 ps vs independent", "worst <= 5 % vs independent", "worst <= 5 fF"):
        j = judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", gate.name, measured="5.01 " + figure.split()[3],
                                        figure=figure))
        assert "is not the gate's" in j["wrong"][0][1], figure


def test_the_merged_release_reads_in_opensta(candidates, tmp_path):
    from cellar_watch.signoff.sta import sta_read
    _, rel = release(candidates, tmp_path, gates_for(candidates))
    for point, path in rel["merged"].items():
        sta_read([path], tmp_path / "sta" / point)                # raises on any Warning or Error


def test_a_passing_arc_listed_as_withheld_is_refused(candidates, tmp_path):
    gs = gates_for(candidates, miss=None)
    v, rel = release(candidates, tmp_path, gs)
    cell, point, arc = MISS
    assert arc in arcs_of(rel["cells"][(cell, point)], cell) and not v.withheld_models()
    j = judged(tmp_path, gs, v, row(f"{point} {cell} {arc}", f"G4 {point} {cell} {arc} rise_constraint"))
    assert len(j["wrong"]) == 1 and "release it and drop the row" in j["wrong"][0][1]
    # a cell or a point that is released, listed, is refused alike
    for model in (f"{point} {cell}", point):
        j = judged(tmp_path, gs, v, row(model, "G7 x"))
        assert "release it and drop the row" in j["wrong"][0][1], model
    # a row naming an arc this sign-off has no candidate for
    j = judged(tmp_path, gs, v, row(f"{point} {cell} Q clear from NOPE", "G4 x"))
    assert "no candidate" in j["wrong"][0][1]


def test_a_miss_just_inside_is_released(candidates, tmp_path):
    gs = gates_for(candidates, miss=None)
    assert all(g.passed for g in gs)
    v, _ = release(candidates, tmp_path, gs)
    assert not v.withheld_models() and not judged(tmp_path, gs, v, "")["wrong"]


def test_a_withheld_clock_to_output_arc_withholds_the_cell(candidates, tmp_path):
    cell, point = "dfbbp_1", "tt_025C_1v80"
    gs = gates_for(candidates, miss=(cell, point, CLOCK_ARC))
    v, rel = release(candidates, tmp_path, gs)
    assert (cell, point) not in rel["cells"] and not (tmp_path / "lib" / "cells" / f"{cell}__{point}.lib").exists()
    assert set(v.withheld_models()) == {f"{point} {cell}"}          # the cell's row covers its arcs
    merged = lib.read_liberty_file(rel["merged"][point])
    assert [c.name for c in merged.cells] == [CELLS["dfbbp_2"]]
    gate = next(g for g in gs if not g.passed)
    assert not judged(tmp_path, gs, v, row(f"{point} {cell}", gate.name))["wrong"]
    assert judged(tmp_path, gs, v, row(f"{point} {cell} {CLOCK_ARC}", gate.name))["wrong"]


def test_a_cell_level_miss_withholds_the_cell(candidates, tmp_path):
    gs = gates_for(candidates, miss=None, cap_miss=("dfbbp_2", "tt_025C_0v90"))
    v, rel = release(candidates, tmp_path, gs)
    assert ("dfbbp_2", "tt_025C_0v90") not in rel["cells"]
    assert set(v.withheld_models()) == {"tt_025C_0v90 dfbbp_2"}


def test_a_point_with_no_released_cell_is_withheld(candidates, tmp_path):
    point = "tt_025C_0v90"
    gs = gates_for(candidates, miss=None)
    for g in gs:
        if g.model and g.model[1] == point and g.model[2] == CLOCK_ARC:
            g.passed, g.measured = False, 5.01e-12
    stale = tmp_path / "lib" / f"cellar_watch__{point}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("an old merged file")
    v, rel = release(candidates, tmp_path, gs)
    assert point not in rel["merged"] and not stale.exists()
    assert set(v.withheld_models()) == {f"{point} dfbbp_1", f"{point} dfbbp_2", point}
    assert "tt_025C_1v80" in rel["merged"]
    j = judged(tmp_path, gs, v, row(f"{point} dfbbp_1", f"G4 {point} dfbbp_1 {CLOCK_ARC} rise_constraint")
               + row(f"{point} dfbbp_2", f"G4 {point} dfbbp_2 {CLOCK_ARC} rise_constraint"))
    assert [g.name for g, _ in j["wrong"]] == [f"withheld (make): {point}"]


def test_a_garbled_candidate_stops_the_release_with_its_name(candidates, tmp_path):
    path = candidates[("dfbbp_2", "tt_025C_0v90")]
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(V.ReleaseError, match=str(path)):
        release(candidates, tmp_path, gates_for(candidates))
    path.unlink()
    with pytest.raises(V.ReleaseError, match=str(path)):
        V.read_candidate(path)
    # garbled after the verdict: the release itself stops with the name
    gs = gates_for({k: SAMPLE / f"dfbbp_1__{k[1]}.lib" for k in candidates if k[0] == "dfbbp_1"})
    v = V.verdicts(gs, {k: V.candidate_arcs(V.read_candidate(SAMPLE / f"dfbbp_1__{k[1]}.lib"), CELLS["dfbbp_1"], "CLK")
                        for k in candidates if k[0] == "dfbbp_1"})
    bad = tmp_path / "bad.lib"
    bad.write_text((SAMPLE / "dfbbp_1__tt_025C_1v80.lib").read_text().replace("timing_type", "timing_tpye", 1))
    with pytest.raises(V.ReleaseError, match=str(bad)):
        V.release(v, {("dfbbp_1", "tt_025C_1v80"): bad, ("dfbbp_1", "tt_025C_0v90"): SAMPLE / "dfbbp_1__tt_025C_0v90.lib"},
                  CELLS, tmp_path / "out", lambda p: tmp_path / "out" / f"{p}.lib")


def test_a_failing_gate_that_is_not_an_accuracy_gate_fails(candidates, tmp_path):
    gs = gates_for(candidates, miss=None) + [Gate("G1 OpenSTA reads y.lib", False, "Warning: x", "no Warning/Error")]
    v, _ = release(candidates, tmp_path, gs)
    assert [g.name for g, _ in judged(tmp_path, gs, v, "")["wrong"]] == ["G1 OpenSTA reads y.lib"]


def test_an_accuracy_gate_on_no_candidate_is_an_error(candidates):
    gs = gates_for(candidates, miss=None) + [Gate("G4 x", False, 9e-12, "5 ps", model=("dfbbp_9", "tt_025C_1v80", "a"),
                                                  accuracy=True)]
    with pytest.raises(ValueError, match="no candidate"):
        V.verdicts(gs, cand_arcs(candidates))
    gs[-1].model = ("dfbbp_1", "tt_025C_1v80", "Q nope from CLK")
    with pytest.raises(ValueError, match="not a candidate arc"):
        V.verdicts(gs, cand_arcs(candidates))


def test_the_signoff_stops_on_a_garbled_candidate_with_its_name(candidates, tmp_path, monkeypatch, capsys):
    """The sign-off reads every candidate back before it judges (signoff.read_candidates): a
    garbled one stops it with the file's name, and the command line says so in one line, exit 2."""
    from cellar_watch import cli, signoff
    from cellar_watch.flow import Context
    ctx = Context(tmp_path / "build")
    good = {k: v for k, v in candidates.items() if k[0] == "dfbbp_1"}
    assert set(signoff.read_candidates(ctx, good)) == set(good)
    path = good[("dfbbp_1", "tt_025C_0v90")]
    path.write_text(path.read_text().replace("library (", "library ((", 1))
    with pytest.raises(V.ReleaseError, match=str(path)):
        signoff.read_candidates(ctx, good)
    path.write_text((SAMPLE / "dfbbp_1__tt_025C_0v90.lib").read_text().replace("conditions", "cond1tions"))
    with pytest.raises(V.ReleaseError, match=str(path)):
        signoff.read_candidates(ctx, good)                    # no conditions record: not released as judged

    def run(build, cells, sample=False, argv=None):
        signoff.read_candidates(ctx, good)
    monkeypatch.setattr(signoff, "run", run)
    assert cli.main(["signoff", "--build", str(tmp_path / "build")]) == 2
    err = capsys.readouterr().err
    assert str(path) in err and "Traceback" not in err and len(err.strip().splitlines()) == 1


def test_a_pair_whose_runs_failed_withholds_its_cell_and_fails(candidates, tmp_path):
    """A gate whose runs could not complete names its cell: the cell is withheld (never released
    unjudged) and the sign-off fails on it, listed or not."""
    gs = gates_for(candidates, miss=None) + [Gate("G4/G7 tt_025C_0v90 dfbbp_2: the independent runs and OpenSTA rows "
                                                  "completed", False, "DirectError: x", "no error",
                                                  model=("dfbbp_2", "tt_025C_0v90", None))]
    v, rel = release(candidates, tmp_path, gs)
    assert ("dfbbp_2", "tt_025C_0v90") not in rel["cells"]
    j = judged(tmp_path, gs, v, row("tt_025C_0v90 dfbbp_2", gs[-1].name))
    assert [g.name for g, _ in j["wrong"]][0] == gs[-1].name


@pytest.mark.parametrize("bare", ["dfbbp_1", "dfbbp_2"])
def test_a_released_cell_without_constraint_arcs_merges_with_one_that_has_them(candidates, tmp_path, bare):
    """violation_delay_degrade_pct is read from the constraint timing groups: a released cell whose
    constraint arcs are all withheld states none, and merges (first or second) with a cell that
    states 10; the merged file keeps 10 on the constraints and reads in OpenSTA."""
    from cellar_watch.signoff.sta import sta_read
    point = "tt_025C_1v80"
    gs = gates_for(candidates, miss=None)
    for g in gs:
        if g.model and g.model[:2] == (bare, point) and g.model[2] and not g.model[2].startswith(("Q ", "Q_N ")):
            g.passed, g.measured = False, 5.01e-12
    v, rel = release(candidates, tmp_path, gs)
    assert lib.read_liberty_file(rel["cells"][(bare, point)]).header.violation_delay_degrade_pct is None
    merged = lib.read_liberty_file(rel["merged"][point])
    assert merged.header.violation_delay_degrade_pct == 10
    sta_read([rel["merged"][point]], tmp_path / "sta")


def test_merge_still_refuses_two_different_pushouts(candidates, tmp_path):
    from cellar_watch.liberty import LibertyMergeError
    a, b = candidates[("dfbbp_1", "tt_025C_1v80")], candidates[("dfbbp_2", "tt_025C_1v80")]
    b.write_text(b.read_text().replace("violation_delay_degrade_pct : 10;", "violation_delay_degrade_pct : 20;"))
    with pytest.raises(LibertyMergeError, match="violation_delay_degrade_pct"):
        lib.merge([a, b], "m")


@pytest.mark.parametrize("withheld, mpw_released", [
    (("RESET_B recovery_rising from CLK", "RESET_B removal_rising from CLK"), False),
    (("RESET_B recovery_rising from CLK",), True), (("RESET_B removal_rising from CLK",), True), ((), True)])
def test_an_asynchronous_pulse_width_goes_with_the_pins_last_check(candidates, tmp_path, withheld, mpw_released):
    """OpenSTA reads RESET_B's min_pulse_width only while RESET_B keeps a timing check: with its
    recovery and removal both withheld (and no other check on the pin) the width is withheld by
    their gates; with one of them released it stays, and OpenSTA requires it."""
    from cellar_watch.signoff.sta import sta_min_pulse_width
    cell, point, mpw = "dfbbp_2", "tt_025C_1v80", "RESET_B min_pulse_width from RESET_B"
    gs = gates_for(candidates, miss=None)
    rb_checks = [a for a in cand_arcs(candidates)[(cell, point)][0]
                 if a.startswith("RESET_B ") and not a.startswith("RESET_B min_pulse_width")]
    assert set(withheld) <= set(rb_checks)
    drop = set(withheld) | ({a for a in rb_checks if a not in withheld and not a.startswith(("RESET_B recovery",
                                                                                                "RESET_B removal"))}
                            if not mpw_released else set())
    for g in gs:
        if g.model and g.model[:2] == (cell, point) and g.model[2] in drop:
            g.passed, g.measured = False, 5.01e-12
    v, rel = release(candidates, tmp_path, gs)
    assert (mpw in arcs_of(rel["cells"][(cell, point)], cell)) == mpw_released
    if not mpw_released:
        assert {g.model[2] for g in v.withheld_models()[f"{point} {cell} {mpw}"]} == drop
    r = sta_min_pulse_width(rel["cells"][(cell, point)], CELLS[cell], "RESET_B", 0.01e-9, tmp_path / "sta")
    width = r.get("fall_constraint")
    assert (width is not None and width > 0) == mpw_released, r
