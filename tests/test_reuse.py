"""A run folder is reused only when nothing that made its result changed: the job, the
worker's code, its deck templates, the netlist's content and the model file (issue 5)."""
import json
import shutil

import pytest

from cellar_watch.sim import jobs as ch


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A package copy (code and templates) the key is computed from, a netlist, a model file,
    and a worker that only counts its runs."""
    pkg = tmp_path / "pkg"
    (pkg / ch.TEMPLATE_DIR).mkdir(parents=True)
    for name in ch.WORKER_CODE + tuple(ch.MEASURE_CODE.values()):
        (pkg / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ch.PACKAGE_DIR / name, pkg / name)
    for names in ch.WORKER_TEMPLATES.values():
        for name in names:
            shutil.copy(ch.PACKAGE_DIR / ch.TEMPLATE_DIR / name, pkg / ch.TEMPLATE_DIR / name)
    monkeypatch.setattr(ch, "PACKAGE_DIR", pkg)
    runs = []

    def run_one(run_dir):
        runs.append(run_dir.name)
        out = {"job": json.loads((run_dir / "job.json").read_text()), "results": [], "wall_seconds": 0.0}
        (run_dir / "results.json").write_text(json.dumps(out))
        return out

    monkeypatch.setattr(ch, "_run_one", run_one)
    net = tmp_path / "cell.spice"
    net.write_text(".subckt cell a b\n.ends\n")
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    job = {"kind": "constraint", "netlist": str(net), "models": str(models), "items": [1]}
    return {"pkg": pkg, "runs": runs, "job": job, "net": net, "models": models, "root": tmp_path / "runs"}


def test_unchanged_inputs_reuse_the_run(fake):
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    assert fake["runs"] == ["a"]
    assert json.loads((fake["root"] / "a" / "inputs.json").read_text())["parts"]["templates/constraint.sp"]


@pytest.mark.parametrize("what", ["template", "worker code", "measurement code", "bisection code", "stimulus code",
                                  "netlist", "models", "job"])
def test_a_changed_input_reruns_the_job(fake, what):
    job = fake["job"]
    ch.run_jobs({"a": job}, fake["root"])
    if what == "template":
        (fake["pkg"] / ch.TEMPLATE_DIR / "constraint.sp").write_text("* changed\n")
    elif what == "worker code":
        (fake["pkg"] / "sim" / "worker.py").write_text("# changed\n")
    elif what == "measurement code":
        (fake["pkg"] / "measure" / "constraint.py").write_text("# changed\n")
    elif what == "bisection code":
        (fake["pkg"] / "sim" / "bisect.py").write_text("# changed\n")
    elif what == "stimulus code":
        (fake["pkg"] / "decks" / "stimulus.py").write_text("# changed\n")
    elif what == "netlist":
        fake["net"].write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    elif what == "models":
        fake["models"].write_text("* other models\n")
    else:
        job = dict(job, items=[2])
    ch.run_jobs({"a": job}, fake["root"])
    assert fake["runs"] == ["a", "a"]


def test_an_unused_template_does_not_rerun(fake):
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    (fake["pkg"] / ch.TEMPLATE_DIR / "delay.sp").write_text("* changed\n")     # a delay template
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    assert fake["runs"] == ["a"]


def test_a_folder_without_its_key_reruns(fake):
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    (fake["root"] / "a" / "inputs.json").unlink()                      # e.g. written by an older version
    ch.run_jobs({"a": fake["job"]}, fake["root"])
    assert fake["runs"] == ["a", "a"]
