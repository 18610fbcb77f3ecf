"""The spine's sign-off, live: ngspice, Magic, Netgen, OpenSTA and Yosys on the CI sample.

The flow runs once per session (its run folders under build/ are reused when unchanged). Judge,
then write: the accuracy gates (G3, G4, G7) judge every candidate arc; an arc that misses is
withheld from the released Liberty and is a row of UNMET.md (scope `CI block`), every other gate
(G1, G2, G5 on the released files) must pass.
"""
import re
from pathlib import Path

import pytest

from cellar_watch import report

from cellar_watch import signoff

from cellar_watch.signoff import unmet

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def so():
    """The fixed CI sample (kit.points.CI_SAMPLE_CELLS, flow.sample_arcs): dfbbp_1's first arc of
    each timing_type and pin role at both points (every timing_type of dfxtp_1, dfrtp_4 and
    dfbbp_1); `make` signs off every cell and arc, and alone runs the scan flop's G1 checks with
    the scan enable held 0 and 1 and G2's maps onto dfxtp_1 and dfrtp_4."""
    from cellar_watch.kit.points import CI_SAMPLE_CELLS
    build = ROOT / "build"
    result = signoff.run(build, CI_SAMPLE_CELLS, sample=True, argv=["make", "test"])
    signoff.write_gates(result, build / "gates.json")           # `cellar-watch withheld` / `judge` read it
    report.write(result, build / "report.md")
    return result


def check(so, prefix: str):
    """The gates named ``prefix...`` pass, or miss as accuracy gates whose model is withheld and
    listed (the list's own checks: test_the_verdict_and_the_list_agree)."""
    gs = [g for g in so.gates if g.name.startswith(prefix)]
    assert gs, f"no gate {prefix}"
    wrong = [(g, why) for g, why in unmet.judge(so.gates, so.verdict)["wrong"] if g.name.startswith(prefix)]
    assert not wrong, "\n".join(f"{g.name}: {why}" for g, why in wrong)


def test_the_verdict_and_the_list_agree(so):
    """Every withheld model of the CI sample has its row (scope `CI block`) with the run's gate
    and measured error, no row names a released model, and every gate that is not an accuracy
    gate passes."""
    j = unmet.judge(so.gates, so.verdict)
    assert so.verdict.scope == "CI block"
    assert not j["wrong"], "\n".join(f"{g.name}: {why}" for g, why in j["wrong"])


def test_withheld_arcs_are_candidates_and_not_released(so):
    """Each withheld arc is in its candidate file and absent from the released per-cell and
    merged files; each released arc is in both."""
    from cellar_watch import liberty as lib
    from cellar_watch.kit import find_kit
    kit = find_kit()
    for (cell, point), v in so.verdict.cells.items():
        name = kit.cell_name(cell)

        def arcs(path):
            c = lib.read_liberty_file(path).cell(name)
            return {f"{p.name} {t.timing_type.value} from {t.related_pin}" for p in c.pins for t in p.timings}
        cand = arcs(so.data["candidates"][f"{cell} {point}"])
        assert set(v.arcs) == cand
        if v.withheld:
            assert f"{cell} {point}" not in so.data["liberty"]
            continue
        rel = arcs(so.data["liberty"][f"{cell} {point}"])
        assert rel == set(v.released_arcs) and not rel & set(v.withheld_arcs)
        assert arcs(so.data["merged"][point]) == rel


def test_lvs_clean(so):
    for cell, v in so.data["lvs"].items():
        assert v["ok"], (cell, v["summary"])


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
    one by a value (an STA delay or constraint, a path OpenSTA no longer times, a capacitance, an
    observed arc attribute); the null fault (an unchanged copy) is caught by none."""
    for key, f5 in so.data["g5"].items():
        cell, point = key.split(" ")
        control = {r["row"]: r for r in f5["control"]}
        assert control and all(r["ok"] for r in control.values()), key
        for fault, v in f5["faults"].items():
            gated = any(g.name == f"G5 {point} {cell} caught: {fault}" for g in so.gates)
            if fault == signoff.NULL_FAULT:
                assert v["caught"] == [], (key, fault)
                continue
            if not gated:
                continue
            assert v["caught"], (key, fault)
            for r in v["caught"]:
                assert control[r["row"]]["ok"] and not r["ok"], (key, fault, r)
                assert r["value"] is not None and r["direct"] is not None, (key, fault, r)
        faults = f5["faults"]
        # OpenSTA must see these by a delay or constraint value (not only by the arc rows)
        for fault in faults:
            if fault.startswith(("rise/fall tables swapped", "time unit", "timing_type falling_edge")):
                assert any(isinstance(r["value"], float) and "capacitance" not in r["kind"]
                           for r in faults[fault]["caught"]), (key, fault)
        # a clear arc with the wrong sense: OpenSTA no longer times the observed edge pair
        for fault in faults:
            if fault.startswith("timing_sense") and " clear from " in fault:
                assert any(r["value"] == "not timed" for r in faults[fault]["caught"]), (key, fault)


def not_built_items() -> set[str]:
    return {r.name for r in unmet.items()}


def test_every_shipped_arc_kind_is_gated_or_listed_as_not_built(kit):
    from cellar_watch import liberty as lib
    from cellar_watch.kit.points import CELLS
    for cell in CELLS:
        conv = lib.read_cell_conventions(kit.liberty("tt_025C_1v80"), kit.cell_name(cell))
        for k in {a.timing_type.value for a in conv.arcs}:
            assert f"arc type {k}" not in not_built_items(), (cell, k)


def sample_of(conv):
    """The CI sample by its stated rule, written here from the kit's conventions: the first arc of
    each timing_type per role of its pin; a constraint arc keeps its first table."""
    seq = dict(conv.sequential.attrs)
    clock = seq["clocked_on"].strip("!")
    asyncs = {seq[k].strip().lstrip("!") for k in ("clear", "preset") if k in seq}
    outputs = {p.name for p in conv.pins if p.direction == "output"}
    seen, out = set(), []
    for a in conv.arcs:
        role = "clock" if a.pin == clock else "async" if a.pin in asyncs else "output" if a.pin in outputs else "data"
        if (a.timing_type.value, role) in seen:
            continue
        seen.add((a.timing_type.value, role))
        kinds = a.table_kinds[:1] if a.timing_type.is_constraint else a.table_kinds
        out.append((a, [k.value for k in kinds]))
    return out


def expected_gates(kit, cell: str, points, faults: dict, sample: bool, released: dict | None = None,
                   nfet_points=None) -> set[str]:
    """Every gate the sign-off must run, from the cell's shipped arcs and the gate kinds: the
    accuracy gates on every candidate arc, G1 and G5 where the cell is released at the point
    (``released``: point -> its released arcs, None where it is withheld; by default every arc)."""
    from cellar_watch import liberty as lib
    conv = lib.read_cell_conventions(kit.liberty("tt_025C_1v80"), kit.cell_name(cell))
    arcs = sample_of(conv) if sample else [(a, [k.value for k in a.table_kinds]) for a in conv.arcs]
    names_of = [(f"{a.pin} {a.timing_type.value} from {a.related_pin}", k, a) for a, ks in arcs for k in ks]
    inputs = [p.name for p in conv.pins if p.direction == "input"]
    seq = dict(conv.sequential.attrs)
    asyncs = [seq[k].strip().lstrip("!") for k in ("clear", "preset") if k in seq]
    names = set()
    g3 = signoff.SAMPLE_G3_SUFFIX if sample else ""          # the sample's medians are over its block
    names |= {f"G3 extracted {cell} {n} {k}{g3}" for n, k, _ in names_of}
    # the CI sample runs the plain netlist's delay arcs only
    names |= {f"G3 plain {cell} {n} {k}{g3}" for n, k, a in names_of if not (sample and a.timing_type.is_constraint)}
    outputs = [p.name for p in conv.pins if p.direction == "output"]
    for p in points:
        rel = set(n for n, _, _ in names_of) if released is None else released.get(p)
        if rel is not None:
            names |= {f"G1 OpenSTA reads {cell}__{p}.lib", f"G1 setup and hold checks on two {cell} at {p}",
                      f"G1 OpenSTA times two {cell} with the written library read after the kit's at {p}"}
        if rel is not None and conv.test_cell is not None:
            # scan flop: the functional pin with the scan enable 0, the scan input with it 1
            st = {tp.signal_type: tp.name for tp in conv.test_cell.pins}
            func = conv.test_cell.sequential.get("next_state")
            names |= {f"G1 setup and hold checks at {func} of two {cell} with {st['test_scan_enable']} 0 at {p}",
                      f"G1 setup and hold checks at {st['test_scan_in']} of two {cell} with "
                      f"{st['test_scan_enable']} 1 at {p}"}
        for ap in (asyncs if rel is not None else []):           # every asynchronous pin of a released cell
            names |= {f"G1 OpenSTA reports a {ap} -> {outputs[0]} path on {cell} at {p}",
                      f"G1 OpenSTA reports a {ap} recovery check on {cell} at {p}",
                      f"G1 OpenSTA reports a {ap} removal check on {cell} at {p}",
                      f"G1 OpenSTA reports a {seq['clocked_on']} min_pulse_width check on {cell} at {p}"}
        names |= {f"G7 {p} {cell} {n} {k}" for n, k, _ in names_of}
        # OpenSTA reads only the asserting edge of a clear (to 0) or preset (to 1) arc
        def timed_by_sta(a, k):
            tt = a.timing_type.value
            return tt not in ("clear", "preset") or k.startswith(("cell_fall", "fall_") if tt == "clear"
                                                                 else ("cell_rise", "rise_"))
        names |= {f"G4 {p} {cell} {n} {k}" for n, k, a in names_of if timed_by_sta(a, k)}
        names |= {f"G4 {p} {cell} {n} timed" for n, k, a in names_of if a.timing_type.value in ("clear", "preset")
                  and k.startswith("cell_") and timed_by_sta(a, k)}
        names |= {f"G7 {p} {cell} {pin} {k}" for pin in inputs for k in ("rise_capacitance", "fall_capacitance", "capacitance")}
        names |= {f"G7 {p} {cell} {n} {k}" for n, _, a in names_of if not a.timing_type.is_constraint
                  for k in ("timing_type", "timing_sense")}
        if rel is not None:
            names |= {f"G5 {p} {cell} control: the good library passes every G5 row",
                      f"G5 {p} {cell} {signoff.NULL_FAULT} is not caught"}
            names |= {f"G5 {p} {cell} caught: {f}" for f in faults[p] if f != signoff.NULL_FAULT}
    for p in (signoff.G5_NFET_POINTS if nfet_points is None else nfet_points):
        if p in points and (released is None or released.get(p) is not None):
            names.add(f"G5 {p} {cell} caught: {outputs[0]} pull-down nfet length x2")
    return names


def test_no_gate_can_vanish(so, kit):
    from cellar_watch import liberty as lib
    from cellar_watch.signoff import faults as F
    ran = [g.name for g in so.gates]
    assert len(ran) == len(set(ran)), "a gate name is given twice"
    want = expected_run(kit, list(so.data["lvs"]), ("tt_025C_1v80", "tt_025C_0v90"), so.verdict,
                        lambda cell, p: list(F.liberty_faults(lib.read_liberty_file(
                            ROOT / "build" / "lib" / "cells" / f"{cell}__{p}.lib"))), so.data["sample"])
    missing, extra = want - set(ran), set(ran) - want
    assert not missing, f"gates that did not run: {sorted(missing)}"
    assert not extra, f"gates the expected set does not name: {sorted(extra)}"


def expected_run(kit, cells, points, verdict, faults_of, sample: bool, nfet_points=None) -> set[str]:
    """Every gate a sign-off of ``cells`` at ``points`` must run, from the kit's arcs, the verdict
    (what is released) and ``faults_of(cell, point)`` (the planted faults' names on a released
    file); ``nfet_points``: where the netlist fault is gated (default signoff.G5_NFET_POINTS)."""
    from cellar_watch import liberty as lib
    want = set()
    merged_points = {p for p in points if not verdict.point_withheld(p)}
    for p in merged_points:
        want.add(f"G1 OpenSTA reads cellar_watch__{p}.lib")
    for cell in cells:
        released = {p: (None if verdict.cells[(cell, p)].withheld else verdict.cells[(cell, p)].released_arcs)
                    for p in points}
        faults = {p: faults_of(cell, p) if released[p] is not None else [] for p in points}
        want |= expected_gates(kit, cell, points, faults, sample, released, nfet_points)
    for p in merged_points:
        for cell in cells:
            if verdict.cells[(cell, p)].withheld:
                continue
            conv = lib.read_cell_conventions(kit.liberty("tt_025C_1v80"), kit.cell_name(cell))
            seq = dict(conv.sequential.attrs)
            kind = "set_reset" if "preset" in seq else "reset" if "clear" in seq else "plain"
            if "IQ" in seq["next_state"]:            # next_state holds the state: a clock enable
                kind = "enable"
            if conv.test_cell is not None:         # a scan flop: no dfflibmap target, read and linked
                want |= {f"G2 Yosys reads a netlist of 4 {cell} at {p}",
                         f"G2 OpenSTA links the netlist of 4 {cell} Yosys wrote at {p}"}
                continue
            want.add(f"G2 Yosys maps 4 {'plain' if kind == 'plain' else kind.replace('_', ' and ') + ' '}flops to {cell} at {p}")
    return want


def test_g7_each_entry_type_against_an_independent_deck(so):
    check(so, "G7 ")


def test_arc_kind_and_sense_are_observed_not_assumed(so):
    """The written timing_type and timing_sense of every delay arc agree with what the independent
    decks observe, and the observation is a value (an unsettled run never agrees)."""
    rows = [r for rows in so.data["g7"].values() for r in rows if r.get("arc_kind")]
    assert rows
    for r in rows:
        assert r["direct"] is not None and r["value"] == r["direct"], r


def test_every_liberty_states_its_conditions_and_the_independent_decks_used_them(so):
    from cellar_watch import conditions
    for key, path in so.data["candidates"].items():
        cell, point = key.split(" ")
        rec = conditions.read_from_liberty(path)
        assert rec.point == point
        assert so.data["conditions"][key] == rec.lines()
        assert so.data["characterisation"][key]["conditions"] == rec.as_dict()
        if key in so.data["liberty"]:                     # the released file carries the same record
            assert conditions.read_from_liberty(so.data["liberty"][key]).lines() == rec.lines()
    for point, path in so.data["merged"].items():
        assert conditions.read_from_liberty(path).point == point
    text = (ROOT / "build" / "report.md").read_text()
    assert text.count(conditions.BEGIN) == len(so.data["candidates"])


def test_every_withheld_row_names_a_gate_of_the_signoff(so, kit):
    """Every withheld row of UNMET.md names, as its missed gate, a gate that ran here (scope `CI
    block`) or one of `make`'s full sign-off (scope `make`: the full set is derived from the kit's
    arcs of every cell)."""
    from cellar_watch.kit.points import CELLS
    names = {g.name for g in so.gates}
    points = ("tt_025C_1v80", "tt_025C_0v90")
    full = set()
    for cell in CELLS:
        full |= expected_gates(kit, cell, points, {p: [] for p in points}, False)
    for r in unmet.withheld():
        assert r.gate in (names if r.scope == "CI block" else full), (r.line, r.gate)
    built = [r.name for r in unmet.items() if r.name in names]
    assert not built, f"UNMET.md says 'not built' for gates that ran: {built}"


def test_report_written(so):
    text = (ROOT / "build" / "report.md").read_text()
    assert "## Findings" in text and "slew/0.6" in text and "from 1.80 V to 0.90 V" in text


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


@pytest.mark.parametrize("name", ["candidates/cells/dfbbp_1__tt_025C_1v80.lib", "candidates/cells/dfbbp_1__tt_025C_0v90.lib",
                                  "lib/cellar_watch__tt_025C_1v80.lib", "lib/cellar_watch__tt_025C_0v90.lib"])
def test_written_liberty_matches_golden_text(so, name):
    """Golden text of the candidates and of the released merged files: the same text with numbers
    masked, and every number within 0.5 %, or within 2 ps where a time sits near zero (a bisection
    decision may flip on another CPU's libm: constraints sit on a 1 ps grid).  Pin capacitances get
    no absolute floor."""
    golden = (ROOT / "tests" / "cases" / "liberty" / "written" / "sample" / Path(name).name).read_text().splitlines()
    text = (ROOT / "build" / name).read_text().splitlines()
    assert [_NUM.sub("#", ln) for ln in text] == [_NUM.sub("#", ln) for ln in golden]
    for ln, gl in zip(text, golden):
        floor = 0.0 if "capacitance :" in ln else 2e-3          # ns
        for a, b in zip(_NUM.findall(ln), _NUM.findall(gl)):
            x, y = float(a), float(b)
            assert abs(x - y) <= max(5e-3 * abs(y), floor), (name, ln.strip(), a, b)
