"""make's sign-off of dfxtp_1 and dfrtp_4, as CI can check it without running it:
tests/cases/make/gates.json is its digest (`cellar-watch digest`; the run named there and in
tests/cases/make/README.md).  CI judges UNMET.md's `make` rows of those cells against it, checks
that none of its gates vanished (every gate its cells, points, released arcs and planted faults
call for, no other) and that samples/ holds its released files."""
import json
from pathlib import Path

import pytest

from cellar_watch import cli
from cellar_watch import liberty as lib
from cellar_watch.kit.points import P1, P2
from cellar_watch.signoff import faults as F
from cellar_watch.signoff import unmet

ROOT = Path(__file__).resolve().parents[1]
MAKE = ROOT / "tests" / "cases" / "make"
SAMPLES = ROOT / "samples"
POINTS = (P1.name, P2.name)
#: the code of the digest's run gated the netlist fault at P1 only (tests/cases/make/README.md)
RUN_NFET_POINTS = (P1.name,)


@pytest.fixture(scope="module")
def make_run():
    gates, verdict = cli.read_gates(MAKE)
    return gates, verdict, json.loads((MAKE / "gates.json").read_text())


def cells_of(verdict):
    return sorted({c for c, _ in verdict.cells})


def test_the_digest_names_its_run(make_run):
    run = make_run[2]["data"]["run"]
    assert run["command"] and run["commit"] and run["date"], run
    assert "local changes" not in run["commit"], run
    text = (MAKE / "README.md").read_text()
    assert run["commit"] in text and run["date"].split(" ")[0] in text


def test_the_run_covers_its_cells_at_both_points(make_run):
    _, verdict, _ = make_run
    assert verdict.scope == "make"
    assert cells_of(verdict) == ["dfrtp_4", "dfxtp_1"]
    assert set(verdict.cells) == {(c, p) for c in cells_of(verdict) for p in POINTS}


def test_unmet_make_rows_of_its_cells_are_the_runs(make_run):
    """Every withheld model of the run has its row with the run's gate, figure and measured error,
    no `make` row of its cells names a released model, and every other gate of it passes."""
    gates, verdict, _ = make_run
    j = unmet.judge(gates, verdict)
    assert not j["wrong"], "\n".join(f"{g.name}: {why}" for g, why in j["wrong"][:20])
    mine = {r.name for r in unmet.withheld(scope="make") if r.name.split(" ")[1:2] and r.name.split(" ")[1] in cells_of(verdict)}
    assert mine == set(verdict.withheld_models())


def test_no_gate_of_the_run_vanished(make_run, kit):
    from test_signoff import expected_run
    gates, verdict, _ = make_run
    ran = [g.name for g in gates]
    assert len(ran) == len(set(ran)), "a gate name is given twice"

    def faults_of(cell, p):
        return list(F.liberty_faults(lib.read_liberty_file(SAMPLES / f"{cell}__{p}.lib")))
    want = expected_run(kit, cells_of(verdict), POINTS, verdict, faults_of, False, RUN_NFET_POINTS)
    missing, extra = want - set(ran), set(ran) - want
    assert not missing, f"gates of the run that did not run: {sorted(missing)[:20]}"
    assert not extra, f"gates the expected set does not name: {sorted(extra)[:20]}"


def test_samples_are_the_runs_released_files(make_run, kit):
    _, verdict, _ = make_run
    for (cell, p), v in verdict.cells.items():
        f = SAMPLES / f"{cell}__{p}.lib"
        assert not v.withheld and f.is_file(), f
        c = lib.read_liberty_file(f).cell(kit.cell_name(cell))
        arcs = {f"{pin.name} {t.timing_type.value} from {t.related_pin}" for pin in c.pins for t in pin.timings}
        assert arcs == set(v.released_arcs), f.name
