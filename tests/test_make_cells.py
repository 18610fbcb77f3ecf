"""G1 and G2 on make's cells, in CI: make's released per-cell Liberty (samples/, the run named in
samples/README.md) read, timed and mapped by the sign-off's own G1 and G2, every gate the
released arcs call for by the rule of tests/test_signoff.py (expected_run), no other, and each
passing.  The CI sample is dfbbp_1 alone: this is where the scan flop's G1 checks with its scan
enable held 0 and 1, G2's maps onto dfxtp_1 and dfrtp_4, and the asynchronous checks of dfrtp_4
run in CI (OpenSTA and Yosys only; make's accuracy gates need its ngspice runs and are judged by
make)."""
from pathlib import Path

import pytest

from cellar_watch import liberty as lib
from cellar_watch.kit.points import CELLS, P1, P2
from cellar_watch.signoff import g12
from cellar_watch.signoff import verdict as V

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples"
POINTS = (P1, P2)


class _Data:
    def __init__(self):
        self.data = {}


@pytest.fixture(scope="module")
def make_g12(tmp_path_factory, kit):
    from cellar_watch.flow import Context
    build = tmp_path_factory.mktemp("make_cells")
    ctx = Context(build, kit=kit)
    paths, merged, cands = {}, {}, {}
    for p in POINTS:
        files = []
        for cell in CELLS:
            f = SAMPLES / f"{cell}__{p.name}.lib"
            assert f.is_file(), f"{f}: make's released file is missing (samples/README.md)"
            paths[(cell, p.name)] = f
            files.append(f)
            cands[(cell, p.name)] = V.candidate_arcs(lib.read_liberty_file(f), kit.cell_name(cell),
                                                     ctx.model(cell).clock)
        m = build / "lib" / f"cellar_watch__{p.name}.lib"
        m.parent.mkdir(parents=True, exist_ok=True)
        m.write_text(lib.write_liberty(lib.merge(files, m.stem)))
        merged[p.name] = m
    verdict = V.verdicts([], cands)                  # every arc of a released file is released
    released = {k: v.released_arcs for k, v in verdict.cells.items()}
    so = _Data()
    gs = g12.g1(ctx, CELLS, POINTS, paths, merged, released, so) + g12.g2(ctx, CELLS, merged, released)
    return gs, verdict, so


def test_every_g1_and_g2_gate_of_makes_cells_runs(make_g12, kit):
    from test_signoff import expected_run
    gs, verdict, _ = make_g12
    names = [g.name for g in gs]
    assert len(names) == len(set(names)), "a gate name is given twice"
    want = {n for n in expected_run(kit, CELLS, tuple(p.name for p in POINTS), verdict, lambda c, p: [], False)
            if n.startswith(("G1 ", "G2 "))}
    missing, extra = want - set(names), set(names) - want
    assert not missing, f"G1/G2 gates of make's cells that did not run: {sorted(missing)}"
    assert not extra, f"G1/G2 gates the expected set does not name: {sorted(extra)}"


def test_every_g1_and_g2_gate_of_makes_cells_passes(make_g12):
    gs, _, _ = make_g12
    bad = [(g.name, g.measured, g.detail[:200]) for g in gs if not g.passed]
    assert not bad, bad


def test_the_scan_flops_modes_are_timed(make_g12):
    """sdfxtp_1's setup and hold at D with SCE held 0 and at SCD with SCE held 1, at both points:
    each timed exactly where make released its arc (at 1.80 V make withheld D's setup and hold:
    UNMET.md; SCD's setup at both points), and each mode timed by at least one check."""
    _, verdict, so = make_g12
    timed = set()
    for p in POINTS:
        arcs = set(verdict.cells[("sdfxtp_1", p.name)].released_arcs)
        for pin in ("D", "SCD"):
            got = so.data["scan_pair"][f"sdfxtp_1 {pin} {p.name}"]
            for check in ("setup", "hold"):
                assert (got[check] is not None) == (f"{pin} {check}_rising from CLK" in arcs), (pin, p.name, check)
                if got[check] is not None:
                    timed.add((pin, check))
    assert {pin for pin, _ in timed} == {"D", "SCD"}, timed
