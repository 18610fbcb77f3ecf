"""Deliberate test bugs: each patch in tests/mutants/ plants one fault in a copy of the project and
names the tests that must catch it.  The copy with no patch must pass those same tests (a fault
counts only where the good code passes the same row), the patched copy must fail them.

A patch file is a unified diff (``git diff`` form, paths ``a/...`` and ``b/...`` from the
repository root) whose first lines are comments::

    # DELIBERATE TEST BUG: <what it changes>.  Applied only to a copy by tests/test_mutants.py.
    # kills: tests/test_x.py::test_y tests/test_z.py

The product never carries a switch for these: the patch is applied to a copy, in a temporary
folder, and the tests run there on that copy (PYTHONPATH first).  A patch that no longer applies
fails (its fault would otherwise vanish unseen); a kill list that names no test fails.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "mutants"
HEADER = "# DELIBERATE TEST BUG:"


def patches() -> list[Path]:
    return sorted(MUTANTS.glob("*.patch"))


def kills_of(patch: Path) -> list[str]:
    """The tests a patch names on its '# kills:' lines (several lines add up)."""
    out = []
    for line in patch.read_text().splitlines():
        if not line.startswith("#"):
            break
        if line.startswith("# kills:"):
            out += line[len("# kills:"):].split()
    return out


def _copy(dst: Path) -> Path:
    """The project's files (tracked, and new ones not ignored; the working tree's content) in ``dst``."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, check=True).stdout
    for rel in files.decode().split("\0"):
        if not rel:
            continue
        src = ROOT / rel
        if not src.is_file():
            continue
        out = dst / rel
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, out)
    (dst / "tests" / "test_mutants.py").unlink(missing_ok=True)      # never recurse
    return dst


def _pytest(copy: Path, tests: list[str]) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(copy) + os.pathsep + os.environ.get("PYTHONPATH", ""),
               CELLAR_WATCH_CACHE=os.environ.get("CELLAR_WATCH_CACHE", str(ROOT / "build" / "cache")))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           "-o", "addopts=", *tests], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=1800)


def _runs_the_copy(copy: Path) -> bool:
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = subprocess.run([sys.executable, "-c", "import cellar_watch; print(cellar_watch.__file__)"],
                       cwd=copy, env=env, capture_output=True, text=True)
    return r.returncode == 0 and Path(r.stdout.strip()).resolve().is_relative_to(copy.resolve())


def test_every_patch_is_a_marked_test_bug_with_kills():
    ps = patches()
    assert ps, "tests/mutants/ holds no patch"
    for p in ps:
        first = p.read_text().splitlines()[0]
        assert first.startswith(HEADER), f"{p.name}: first line must be '{HEADER} ...', not {first!r}"
        ks = kills_of(p)
        assert ks, f"{p.name}: names no test on a '# kills:' line"
        for k in ks:
            path = k.split("::")[0]
            assert (ROOT / path).is_file(), f"{p.name}: kills {k!r}: no file {path}"
            assert path != "tests/test_mutants.py", f"{p.name}: a patch is never killed by this file"


@pytest.fixture(scope="module")
def good_copy(tmp_path_factory):
    copy = _copy(tmp_path_factory.mktemp("good"))
    assert _runs_the_copy(copy), "the copy's cellar_watch is not the one imported (PYTHONPATH order)"
    tests = sorted({k for p in patches() for k in kills_of(p)})
    r = _pytest(copy, tests)
    assert r.returncode == 0, f"the unpatched copy fails the kill tests:\n{r.stdout[-3000:]}\n{r.stderr[-2000:]}"
    return copy


@pytest.mark.parametrize("patch", patches(), ids=lambda p: p.stem)
def test_patch_is_caught(patch, good_copy, tmp_path):
    copy = _copy(tmp_path / "copy")
    a = subprocess.run(["git", "apply", "--unidiff-zero", str(patch)], cwd=copy, capture_output=True, text=True)
    assert a.returncode == 0, f"{patch.name} no longer applies: {a.stderr.strip()}"
    diff = subprocess.run(["diff", "-rq", str(good_copy / "cellar_watch"), str(copy / "cellar_watch")],
                          capture_output=True, text=True)
    assert diff.stdout.strip() or patch.name.startswith("tests-"), f"{patch.name} changes nothing in cellar_watch"
    r = _pytest(copy, kills_of(patch))
    tail = (r.stdout[-1500:] + r.stderr[-800:]).strip()
    # 1: tests ran and failed.  2-5 (interrupted, internal error, usage, nothing collected): the
    # patch broke the run, not a test's verdict: that is no kill
    assert r.returncode == 1, f"{patch.name}: survived (pytest exit {r.returncode}) {kills_of(patch)}:\n{tail}"
