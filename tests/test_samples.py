"""The released Liberty of `make`'s sign-off, committed as small samples (samples/, one file per
cell and point, with a README naming the run): each still reads in OpenSTA with no Warning or
Error and carries its stated conditions record; together with UNMET.md's `make` rows they
account for every cell and point of `make` (released: a sample; withheld: a row)."""
import re
from pathlib import Path

from cellar_watch import conditions
from cellar_watch import liberty as lib
from cellar_watch.kit.points import CELLS, P1, P2, Point
from cellar_watch.signoff import unmet

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples"
FILES = sorted(SAMPLES.glob("*.lib"))
NAME = re.compile(r"([a-z0-9_]+?)__([a-z]+_n?[0-9]+C_[0-9]+v[0-9]+)\.lib")


def test_there_are_samples_and_a_readme_naming_the_run():
    assert FILES, f"no sample Liberty in {SAMPLES}"
    text = (SAMPLES / "README.md").read_text()
    for key in ("command", "commit", "date"):
        assert re.search(key, text, re.I), key
    for f in FILES:
        assert f.name in text, f"{f.name} is not named in samples/README.md"


def test_each_sample_reads_in_opensta_and_states_its_conditions(tmp_path):
    from cellar_watch.signoff.sta import sta_read
    assert FILES, f"no sample Liberty in {SAMPLES}"           # nothing to read is a failure, never a skip
    for path in FILES:
        m = NAME.fullmatch(path.name)
        assert m, f"{path.name}: not <cell>__<point>.lib"
        cell, point = m.groups()
        assert cell in CELLS, path.name
        sta_read([path], tmp_path / path.stem)            # raises on any Warning or Error line
        rec = conditions.read_from_liberty(path)
        assert rec.point == point and rec.vdd == Point.parse(point).vdd, path.name
        library = lib.read_liberty_file(path)
        assert [c.name for c in library.cells] == [f"sky130_fd_sc_hd__{cell}"], path.name


def test_samples_and_the_make_rows_account_for_every_cell_and_point():
    """A cell at a point is a sample (released) or withheld by a `make` row of UNMET.md (the cell,
    or its point), never both and never neither."""
    have = {NAME.fullmatch(f.name).groups() for f in FILES}
    rows = {r.name for r in unmet.withheld(scope="make")}
    for cell in CELLS:
        for p in (P1.name, P2.name):
            withheld = f"{p} {cell}" in rows or p in rows
            assert withheld != ((cell, p) in have), (cell, p, withheld)
