"""The spine's sign-off gates G1-G5 and G7, live: ngspice, Magic, Netgen, OpenSTA and Yosys.

The flow runs once per session (its run folders under build/ are reused when unchanged).
A gate either passes, or it is a row of UNMET.md (the one list of figures not yet met) and
then it must still fail: a row whose figure is met must leave the list.
"""
import re
from pathlib import Path

import pytest

from cellar_watch import report

from cellar_watch import signoff

from cellar_watch.signoff import unmet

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


def test_g5_each_fault_is_caught_by_a_value_against_a_passing_control(so):
    """Every real fault is caught by rows that pass on the good library and fail on the faulted
    one by a value (an STA delay or constraint, a capacitance, an observed arc attribute); the
    null fault (an unchanged copy) is caught by none."""
    for point, f5 in so.data["g5"].items():
        control = {r["row"]: r for r in f5["control"]}
        assert control and all(r["ok"] for r in control.values()), point
        for fault, v in f5["faults"].items():
            gated = any(g.name == f"G5 {point} caught: {fault}" for g in so.gates)
            if fault == signoff.NULL_FAULT:
                assert v["caught"] == [], (point, fault)
                continue
            if not gated:
                continue
            assert v["caught"], (point, fault)
            for r in v["caught"]:
                assert control[r["row"]]["ok"] and not r["ok"], (point, fault, r)
                assert r["value"] is not None and r["direct"] is not None, (point, fault, r)
    # the faults OpenSTA must see by a delay or constraint value (not only by the arc rows)
    for point in so.data["g5"]:
        for fault in ("rise/fall tables swapped on CLK->Q", "time unit off by 1000 (1ps for ns values)",
                      "timing_type falling_edge on CLK->Q"):
            caught = so.data["g5"][point]["faults"][fault]["caught"]
            assert any(isinstance(r["value"], float) and "capacitance" not in r["kind"] for r in caught), (point, fault)


def not_built_items() -> set[str]:
    return {r.name for r in unmet.items()}


def test_every_shipped_arc_kind_is_gated_or_listed_as_not_built(kit):
    from cellar_watch import liberty as lib
    conv = lib.read_cell_conventions(kit.liberty("tt_025C_1v80"), kit.cell_name("dfxtp_1"))
    kinds = {a.timing_type.value for a in conv.arcs}
    assert kinds == {"rising_edge", "setup_rising", "hold_rising", "min_pulse_width"}
    assert "arc type min_pulse_width" in not_built_items()
    assert not {f"arc type {k}" for k in ("rising_edge", "setup_rising", "hold_rising")} & not_built_items()


def expected_gates(kit, cell: str, points, faults) -> set[str]:
    """Every gate the sign-off must run, from the cell's shipped arcs and the gate kinds."""
    from cellar_watch import liberty as lib
    conv = lib.read_cell_conventions(kit.liberty("tt_025C_1v80"), kit.cell_name(cell))
    # an arc kind the unmet list names as not built is not gated yet; every other one is
    arcs = [a for a in conv.arcs if f"arc type {a.timing_type.value}" not in not_built_items()]
    delay = [(a, k.value) for a in arcs if not a.timing_type.is_constraint for k in a.table_kinds]
    cons = [(a, k.value) for a in arcs if a.timing_type.is_constraint for k in a.table_kinds]
    inputs = [p.name for p in conv.pins if p.direction == "input"]
    names = set()
    for label in ("extracted", "plain"):
        names |= {f"G3 {label} {k}" for _, k in delay}
        names |= {f"G3 {label} {a.timing_type.value} {k}" for a, k in cons}
    for p in points:
        names |= {f"G1 OpenSTA reads {cell}__{p}.lib", f"G1 OpenSTA reads cellar_watch__{p}.lib",
                  f"G1 setup and hold checks on two {cell} at {p}", f"G2 Yosys maps 4 flops at {p}"}
        for g in ("G4", "G7"):
            names |= {f"{g} {p} {k}" for _, k in delay}
            names |= {f"{g} {p} {a.timing_type.value} {k}" for a, k in cons}
        names |= {f"G7 {p} {pin} {k}" for pin in inputs for k in ("rise_capacitance", "fall_capacitance", "capacitance")}
        names |= {f"G7 {p} timing_type", f"G7 {p} timing_sense"}
        names |= {f"G5 {p} control: the good library passes every G5 row",
                  f"G5 {p} {signoff.NULL_FAULT} is not caught"}
        names |= {f"G5 {p} caught: {f}" for f in faults if f != signoff.NULL_FAULT}
    names.add(f"G5 {signoff.P1.name} caught: output nfet length x2")
    return names


def test_no_gate_can_vanish(so, kit):
    from cellar_watch import liberty as lib
    good = lib.read_liberty_file(ROOT / "build" / "lib" / "cells" / "dfxtp_1__tt_025C_1v80.lib")
    faults = list(signoff.liberty_faults(good))
    want = expected_gates(kit, "dfxtp_1", ("tt_025C_1v80", "tt_025C_0v90"), faults)
    ran = [g.name for g in so.gates]
    assert len(ran) == len(set(ran)), "a gate name is given twice"
    missing, extra = want - set(ran), set(ran) - want
    assert not missing, f"gates that did not run: {sorted(missing)}"
    assert not extra, f"gates the expected set does not name: {sorted(extra)}"


def test_g7_each_entry_type_against_an_independent_deck(so):
    check(so, "G7 ")


def test_arc_kind_and_sense_are_observed_not_assumed(so):
    for point, r7 in so.data["g7"].items():
        sim = r7["simulated_arc"]
        assert sim["timing_type"] == "rising_edge" and sim["timing_sense"] == "non_unate", (point, sim)
        # Q stayed at every falling clock edge and moved both ways at rising ones
        ev = [tuple(e) for e in sim["events"]]
        assert ("fall", None) in ev and ("rise", "rise") in ev and ("rise", "fall") in ev, ev
        assert not any(e[0] == "fall" and e[1] is not None for e in ev), ev


def test_every_liberty_states_its_conditions_and_the_independent_decks_used_them(so):
    from cellar_watch import conditions
    for point, path in so.data["liberty"].items():
        rec = conditions.read_from_liberty(path)
        assert rec.point == point
        assert so.data["conditions"][point] == rec.lines()
        assert conditions.read_from_liberty(ROOT / "build" / "lib" / f"cellar_watch__{point}.lib") == rec
        assert so.data["characterisation"][point]["conditions"] == rec.as_dict()
    text = (ROOT / "build" / "report.md").read_text()
    assert text.count(conditions.BEGIN) == len(so.data["liberty"])


def test_every_unmet_row_names_a_gate(so):
    names = {g.name for g in so.gates}
    stray = [n for n in unmet_gates() if n not in names]
    assert not stray, f"UNMET.md rows naming no gate: {stray}"
    built = [r.name for r in unmet.items() if r.name in names]
    assert not built, f"UNMET.md says 'not built' for gates that ran: {built}"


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
