"""The spine's sign-off gates G1-G5 and G7, live: ngspice, Magic, Netgen, OpenSTA and Yosys.

The flow runs once per session (its run folders under build/ are reused when unchanged).
A gate either passes, or it is a row of UNMET.md (the one list of figures not yet met) and
then it must still fail: a row whose figure is met must leave the list.
"""
import re
from pathlib import Path

import pytest

from cellar_watch import report, signoff, unmet

ROOT = Path(__file__).resolve().parents[1]


def unmet_gates() -> dict[str, float | None]:
    return unmet.rows()


@pytest.fixture(scope="session")
def so():
    build = ROOT / "build"
    result = signoff.run(build)
    report.write(result, build / "report.md")
    return result


def check(so, prefix: str):
    gs = [g for g in so.gates if g.name.startswith(prefix)]
    assert gs, f"no gate {prefix}"
    wrong = unmet.judge(gs, unmet_gates())["wrong"]
    assert not wrong, "\n".join(f"{g.name}: {why}" for g, why in wrong)


def test_lvs_clean(so):
    assert so.data["lvs"]["ok"], so.data["lvs"]["summary"]


def test_g1_opensta_reads_and_times(so):
    check(so, "G1 ")


def test_g2_yosys_maps(so):
    check(so, "G2 ")


def test_g3_against_the_kit(so):
    check(so, "G3 extracted ")
    check(so, "G3 plain ")


def test_g4_direct_runs_against_opensta(so):
    check(so, "G4 ")


def test_g5_planted_faults_caught(so):
    check(so, "G5 ")
    # each Liberty fault at each point, and the netlist fault at P1 where its effect is clear
    assert len([g for g in so.gates if g.name.startswith("G5 ")]) == 2 * 4 + 1


def test_g7_each_entry_type_against_an_independent_deck(so):
    check(so, "G7 ")
    kinds = {g.name.split(" ", 2)[2] for g in so.gates if g.name.startswith("G7 ")}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_type", "timing_sense",
              "setup_rising rise_constraint", "setup_rising fall_constraint",
              "hold_rising rise_constraint", "hold_rising fall_constraint",
              "CLK rise_capacitance", "CLK fall_capacitance", "D rise_capacitance", "D fall_capacitance"):
        assert k in kinds


def test_every_unmet_row_names_a_gate(so):
    names = {g.name for g in so.gates}
    stray = [n for n in unmet_gates() if n not in names]
    assert not stray, f"UNMET.md rows naming no gate: {stray}"


def test_report_written(so):
    text = (ROOT / "build" / "report.md").read_text()
    assert "## Findings" in text and "clk-to-q" in text


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


@pytest.mark.parametrize("name", ["cells/dfxtp_1__tt_025C_1v80.lib", "cells/dfxtp_1__tt_025C_0v90.lib",
                                  "cellar_watch__tt_025C_1v80.lib", "cellar_watch__tt_025C_0v90.lib"])
def test_written_liberty_matches_golden_text(so, name):
    """Golden text: the same text with numbers masked, and every number within 0.5 %, or within
    2 ps where a time sits near zero (a bisection decision may flip on another CPU's libm:
    constraints sit on a 1 ps grid).  Pin capacitances get no absolute floor."""
    golden = (ROOT / "tests" / "cases" / "liberty" / "written" / Path(name).name).read_text().splitlines()
    text = (ROOT / "build" / "lib" / name).read_text().splitlines()
    assert [_NUM.sub("#", ln) for ln in text] == [_NUM.sub("#", ln) for ln in golden]
    for ln, gl in zip(text, golden):
        floor = 0.0 if "capacitance :" in ln else 2e-3          # ns
        for a, b in zip(_NUM.findall(ln), _NUM.findall(gl)):
            x, y = float(a), float(b)
            assert abs(x - y) <= max(5e-3 * abs(y), floor), (name, ln.strip(), a, b)
