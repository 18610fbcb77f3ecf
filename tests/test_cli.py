"""Bad input from the command line (issue 14, section 5): refused in one line naming the input and
the fault, exit 2, no traceback, before anything runs.

- `cellar-watch liberty --point`: a name that does not parse, a supply not above 0 V or above the
  kit's limit, a temperature outside the kit's range, a corner that is no section of the kit's model
  library.  The refusals are proved to come first: flow.characterise is a tripwire here (a point
  that gets through raises Reached instead of characterising for minutes) and the build folder
  given is never created.
- `cellar-watch merge`: a missing, garbled or truncated Liberty, an output that cannot be written.
- `cellar-watch judge` / `withheld`: a gates.json that is missing, not JSON, without a "gates" list
  or with an empty one.

Each case runs in seconds; no ngspice run."""
from __future__ import annotations

import itertools
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from cellar_watch import cli
from cellar_watch.kit import points
from cellar_watch.kit.points import Point, PointError

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples"
FORM = "tt_025C_1v80"                 # the example of the expected form every form refusal names
SECONDS = 30                          # a refusal's whole process, import included


class Reached(Exception):
    """flow.characterise was called: the point was not refused."""


@pytest.fixture
def tripwire(monkeypatch):
    """flow.characterise replaced: the points that reach it, in order; each raises Reached."""
    from cellar_watch import flow
    reached = []

    def characterise(ctx, cell, point, *args, **kw):
        reached.append(point)
        raise Reached(point.name)
    monkeypatch.setattr(flow, "characterise", characterise)
    return reached


def run_cli(*argv, cwd: Path) -> tuple[int, str, str, float]:
    """`python -m cellar_watch.cli ARGV` in its own process (this tree's cellar_watch first):
    exit code, stdout, stderr, seconds."""
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    t0 = time.monotonic()
    r = subprocess.run([sys.executable, "-m", "cellar_watch.cli", *argv], cwd=cwd, env=env,
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout, r.stderr, time.monotonic() - t0


def assert_refused(rc: int, err: str, *named: str) -> str:
    """Exit 2, one line on stderr, no traceback, every string of ``named`` in it; the line."""
    assert "Traceback" not in err, err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert rc == 2, err
    for n in named:
        assert n in lines[0], (n, lines[0])
    return lines[0]


def liberty(tmp_path, point: str, capsys) -> str:
    """`cellar-watch liberty --point POINT` in this process, refused: its line (the build folder
    given and the output are never made)."""
    build, out = tmp_path / "build", tmp_path / "out" / "x.lib"
    rc = cli.main(["liberty", "--cell", "dfxtp_1", "--point", point, "-o", str(out), "--build", str(build)])
    c = capsys.readouterr()
    line = assert_refused(rc, c.err, repr(point) if "'" not in point else point)
    assert not build.exists() and not out.parent.exists(), point
    assert c.out == ""
    return line


# ---- the point ------------------------------------------------------------------------------


def test_a_point_that_does_not_parse_is_refused_with_the_form(tmp_path, tripwire, capsys):
    build = tmp_path / "build"
    rc, out, err, seconds = run_cli("liberty", "--point", "garbage", "-o", str(tmp_path / "x.lib"),
                                    "--build", str(build), cwd=tmp_path)
    assert_refused(rc, err, "'garbage'", FORM)
    assert not build.exists() and seconds < SECONDS and out == ""
    for name in ("garbage", "tt_025C", "tt_025C_1v80_x", "tt_25C_1v8", "tt_025C_1v8", "tt_025C_01v80",
                 "tt_n00C_1v80", "tt_025X_1v80", "tt_025_1v80", "TT_025C_1v80", "tt_nanC_1v80",
                 "tt_025C_infv00", "tt_+25C_1v80", ""):
        assert FORM in liberty(tmp_path, name, capsys), name
    assert tripwire == []


def test_a_supply_above_the_kits_limit_is_refused_naming_the_limit_and_its_source(tmp_path, tripwire, capsys):
    for name in ("tt_025C_9v99", "ff_n40C_1v96", "tt_025C_2v00", "ss_100C_3v30"):
        line = liberty(tmp_path, name, capsys)
        assert "1.95 V" in line and "sky130_fd_sc_hd__ff_n40C_1v95.lib" in line, line
    assert tripwire == []


def test_a_supply_not_above_zero_is_refused_with_the_form(tmp_path, tripwire, capsys):
    line = liberty(tmp_path, "tt_025C_0v00", capsys)
    assert "not above 0 V" in line and FORM in line
    for name in ("tt_025C_-0v90", "tt_025C_-1v80"):      # the form has no sign: refused as a form
        assert FORM in liberty(tmp_path, name, capsys)
    for vdd in (0.0, -0.9, -1.8, float("nan")):
        with pytest.raises(PointError, match="not above 0 V"):
            Point("tt", 25.0, vdd)
    assert tripwire == []


def test_a_temperature_outside_the_kits_range_is_refused(tmp_path, tripwire, capsys):
    for name, side in (("tt_101C_1v80", "above 100 C"), ("tt_150C_1v80", "above 100 C"),
                       ("tt_n41C_1v80", "below -40 C"), ("ss_n55C_1v60", "below -40 C")):
        line = liberty(tmp_path, name, capsys)
        assert side in line and "Liberty corners" in line, line
    for t in (100.5, -40.5, float("nan"), float("inf"), float("-inf")):
        with pytest.raises(PointError, match="temperature"):
            Point("tt", t, 1.8)
    assert tripwire == []


def test_a_corner_that_is_no_section_of_the_model_library_is_refused(kit, tmp_path, tripwire, capsys):
    for name in ("zz_025C_1v80", "typical_025C_1v80"):
        line = liberty(tmp_path, name, capsys)
        assert str(kit.models) in line and "tt, " in line, line
    assert tripwire == []


def test_points_inside_the_kits_range_reach_the_characterisation(kit, tmp_path, tripwire, capsys):
    """The edges of the range are inside (1.95 V, -40 C, 100 C, the smallest supply the form
    states), in both orders of temperature; nothing is refused there."""
    names = ["ff_n40C_1v95", "ff_100C_1v95", "ss_n40C_1v28", "tt_100C_1v80", "tt_025C_0v01",
             "sf_000C_1v00", "tt_025C_1v94", "fs_n39C_0v90", "ff_099C_1v95"]
    for name in names:
        build = tmp_path / name
        with pytest.raises(Reached, match=name):
            cli.main(["liberty", "--point", name, "-o", str(tmp_path / "x.lib"), "--build", str(build)])
        assert not (build / "runs").exists()
    assert [p.name for p in tripwire] == names
    assert capsys.readouterr().err == ""


def test_the_range_is_the_kits(kit):
    """The limits are the kit's: the highest supply and the extreme temperatures of its shipped
    sky130_fd_sc_hd Liberty corners, every one of which is a point inside the range, at the lines
    points.py quotes; the models the decks load state no voltage or temperature range."""
    lib = kit.ref / "lib"
    names = sorted({re.sub(r"_ccsnoise$", "", p.name[len("sky130_fd_sc_hd__"):-len(".lib")])
                    for p in lib.glob("sky130_fd_sc_hd__*.lib")})
    assert len(names) == 16, names
    shipped = [Point.parse(n) for n in names]                   # none refused
    assert max(p.vdd for p in shipped) == points.VDD_MAX_V
    assert min(p.temp_c for p in shipped) == points.TEMP_MIN_C
    assert max(p.temp_c for p in shipped) == points.TEMP_MAX_C

    def line(name, n):
        with open(lib / f"sky130_fd_sc_hd__{name}.lib") as f:
            return next(itertools.islice(f, n - 1, None)).split()
    assert line("ff_n40C_1v95", 175) == ["nom_voltage", ":", "1.9500000000;"]
    assert line("ff_n40C_1v95", 174) == ["nom_temperature", ":", "-40.000000000;"]
    assert line("ff_100C_1v95", 151) == ["nom_temperature", ":", "100.00000000;"]
    fets = (kit.models.parent / "continuous" / "models_fet.spice").read_text()
    assert not re.search(r"\b(tmin|tmax|vmax|vdsmax|vgsmax|bvds|bvgs)\s*=", fets, re.I)
    assert fets.splitlines()[10124].split()[:4] == ["+", "tnom", "=", "30"]


# ---- merge ----------------------------------------------------------------------------------


def test_merge_refuses_a_missing_or_garbled_liberty_in_one_line(tmp_path):
    good = SAMPLES / "dfxtp_1__tt_025C_1v80.lib"
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { garbled")
    truncated = tmp_path / "truncated.lib"
    text = (SAMPLES / "dfrtp_4__tt_025C_1v80.lib").read_text()
    truncated.write_text(text[: len(text) // 2])
    out = tmp_path / "out.lib"
    for bad, fault in ((tmp_path / "missing.lib", "no such Liberty file"), (garbled, "not valid Liberty"),
                       (truncated, str(truncated)), (tmp_path, "cannot read")):
        rc, stdout, err, seconds = run_cli("merge", "--name", "m", "-o", str(out), str(good), str(bad), cwd=tmp_path)
        assert_refused(rc, err, str(bad), fault)
        assert not out.exists() and seconds < SECONDS and stdout == ""


def test_merge_refuses_an_output_it_cannot_write_in_one_line(tmp_path):
    out = tmp_path / "no" / "such" / "out.lib"
    rc, stdout, err, _ = run_cli("merge", "--name", "m", "-o", str(out), str(SAMPLES / "dfxtp_1__tt_025C_1v80.lib"),
                                 cwd=tmp_path)
    assert_refused(rc, err, str(out), "cannot write")
    ok = tmp_path / "ok.lib"                   # the same input merges where the output can be written
    rc, stdout, err, _ = run_cli("merge", "--name", "m", "-o", str(ok), str(SAMPLES / "dfxtp_1__tt_025C_1v80.lib"),
                                 cwd=tmp_path)
    assert (rc, err) == (0, "") and ok.is_file() and 'library ("m")' in ok.read_text()


# ---- judge ----------------------------------------------------------------------------------

OK = {"name": "G1 OpenSTA reads x.lib", "passed": True, "measured": "clean", "limit": "no Warning/Error"}
ARC = "Q rising_edge from CLK"
DATA = {"sample": False, "candidate_arcs": {f"x {FORM}": [[ARC], [ARC]]}}


def test_judge_refuses_a_gates_json_with_no_gates_in_one_line(tmp_path):
    """The issue's case: a gates.json whose "gates" list is empty is no sign-off (exit 2, not 0)."""
    (tmp_path / "gates.json").write_text(json.dumps({"passed": True, "gates": [], "data": DATA}))
    for cmd in ("judge", "withheld"):
        rc, out, err, seconds = run_cli(cmd, "--build", str(tmp_path), cwd=tmp_path)
        assert_refused(rc, err, str(tmp_path / "gates.json"), '"gates" list is empty')
        assert out == "" and seconds < SECONDS


@pytest.mark.parametrize("content, fault", [
    (None, "no such file"),
    ("{garbled", "not JSON"),
    ("", "not JSON"),
    (b"\xff\xfe\x00", "cannot read"),
    (json.dumps({"passed": True, "data": DATA}), 'no "gates" list'),
    (json.dumps({"passed": True, "gates": {}, "data": DATA}), 'no "gates" list'),
    (json.dumps({"passed": True, "gates": "G1", "data": DATA}), 'no "gates" list'),
    (json.dumps([OK]), 'no "gates" list'),
    (json.dumps({"passed": True, "gates": [], "data": DATA}), '"gates" list is empty'),
    (json.dumps({"passed": True, "gates": [OK]}), "not a sign-off's gates"),
    (json.dumps({"passed": True, "gates": [{"name": "G1"}], "data": DATA}), "not a sign-off's gates"),
], ids=["missing", "garbled", "blank", "binary", "no-gates", "gates-object", "gates-string", "a-list",
        "empty", "no-data", "gate-without-verdict"])
def test_judge_refuses_a_gates_json_it_cannot_judge(tmp_path, capsys, content, fault):
    path = tmp_path / "gates.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    assert_refused(cli.main(["judge", "--build", str(tmp_path)]), capsys.readouterr().err, str(path), fault)


def test_judge_still_judges_a_gates_json_with_gates(tmp_path, capsys, monkeypatch):
    """The control of the refusals above: the same file with one passing gate is judged (exit 0)."""
    from cellar_watch.signoff import unmet
    table = tmp_path / "UNMET.md"
    table.write_text("| model or item | figure asked | measured | bound or gate | reason |\n|---|---|---|---|---|\n")
    monkeypatch.setattr(unmet, "UNMET", table)
    (tmp_path / "gates.json").write_text(json.dumps({"passed": True, "gates": [OK], "data": DATA}))
    assert cli.main(["judge", "--build", str(tmp_path)]) == 0
    c = capsys.readouterr()
    assert c.err == "" and "1 gates pass" in c.out and "1 of 1 candidate arcs released" in c.out


def test_a_refusal_of_several_lines_is_printed_as_one(tmp_path, capsys, monkeypatch):
    def read_gates(build):
        raise cli.CliError(f"{build / 'gates.json'}: first\n  second\n")
    monkeypatch.setattr(cli, "read_gates", read_gates)
    line = assert_refused(cli.main(["judge", "--build", str(tmp_path)]), capsys.readouterr().err)
    assert line == f"cellar-watch: {tmp_path / 'gates.json'}: first second"


def test_merge_and_point_refusals_need_no_signoff_package(tmp_path):
    """`merge` and `liberty --point` refuse bad input in one line even where the sign-off package
    does not import (its import is never on their way)."""
    import subprocess
    import sys
    code = ("import sys, builtins\n"
            "real = builtins.__import__\n"
            "def imp(name, *a, **k):\n"
            "    if name.startswith('cellar_watch.signoff'):\n"
            "        raise ImportError('sign-off package broken for this test')\n"
            "    return real(name, *a, **k)\n"
            "builtins.__import__ = imp\n"
            "from cellar_watch import cli\n"
            "sys.exit(cli.main(sys.argv[1:]))\n")
    for argv in (["merge", "--name", "n", "-o", str(tmp_path / "o.lib"), str(tmp_path / "missing.lib")],
                 ["liberty", "--point", "garbage", "-o", str(tmp_path / "x.lib"), "--build", str(tmp_path / "b")]):
        r = subprocess.run([sys.executable, "-c", code, *argv], capture_output=True, text=True)
        assert r.returncode == 2 and "Traceback" not in r.stderr and r.stderr.count("\n") == 1, (argv, r.stderr)
