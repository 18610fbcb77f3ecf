"""Planted faults are judged against a control: a fault counts as caught only by a row that
passes on the good library and fails by a value on the faulted one (issue 5, item 1)."""
from cellar_watch.signoff import gates
from cellar_watch.signoff import _row, judge_fault

PS = 1e-12


ARC = "Q rising_edge from CLK"


def rows(values, ref=100 * PS, arc=ARC):
    return [_row(f"r{i}", "cell_rise", v, ref, gates.delay_agrees, arc=arc) for i, v in enumerate(values)]


def test_an_unchanged_copy_is_not_caught():
    good = rows([100 * PS, 101 * PS, 99 * PS])
    j = judge_fault(good, rows([100 * PS, 101 * PS, 99 * PS]))
    assert j["caught"] == [] and j["control_rows"] == 3


def test_a_row_that_fails_on_the_good_library_catches_nothing():
    good = rows([100 * PS, 130 * PS])                 # r1 already fails: no control for it
    j = judge_fault(good, rows([100 * PS, 200 * PS]))
    assert j["caught"] == [] and j["control_rows"] == 1


def test_caught_by_a_value_outside_its_tolerance():
    good = rows([100 * PS, 100 * PS])
    j = judge_fault(good, rows([100 * PS, 0.1 * PS]))
    assert [r["row"] for r in j["caught"]] == ["r1"]
    assert j["caught"][0]["value"] == 0.1 * PS


def test_a_lost_value_is_not_a_catch():
    # OpenSTA failing on the faulted file (no value) is a parse or tool error, not a caught fault
    good = rows([100 * PS, 100 * PS])
    j = judge_fault(good, rows([100 * PS, None]))
    assert j["caught"] == [] and [r["row"] for r in j["lost"]] == ["r1"]


def test_just_inside_the_tolerance_is_not_caught_just_past_is():
    good = rows([100 * PS])
    assert judge_fault(good, rows([104.99 * PS]))["caught"] == []
    assert len(judge_fault(good, rows([105.01 * PS]))["caught"]) == 1


def test_string_rows_timing_sense():
    from cellar_watch.signoff import _same
    good = [_row("sense", "timing_sense", "non_unate", "non_unate", _same, arc=ARC)]
    bad = [_row("sense", "timing_sense", "positive_unate", "non_unate", _same, arc=ARC)]
    assert len(judge_fault(good, bad)["caught"]) == 1
    assert judge_fault(good, good)["caught"] == []


def test_arc_kind_rows_compare_the_written_arc_with_the_observed_one():
    from cellar_watch import liberty as lib
    t = lib.Timing("CLK", lib.TimingType("rising_edge"), lib.TimingSense("non_unate"), ())
    seen = {"timing_type": "rising_edge", "timing_sense": "non_unate"}
    assert all(r["ok"] for r in _arc_kind_case([t], seen))
    for key, other in (("timing_type", "falling_edge"), ("timing_sense", "positive_unate")):
        rows = {r["kind"].split()[-1]: r for r in _arc_kind_case([t], dict(seen, **{key: other}))}
        assert not rows[key]["ok"] and rows[key]["direct"] == other
    # nothing observed (an unsettled run) never agrees
    assert not any(r["ok"] for r in _arc_kind_case([t], {"timing_type": None, "timing_sense": None}))


def test_the_netlist_fault_is_the_length_it_states(tmp_path, monkeypatch):
    """The sign-off's netlist fault 'fault:nfet_<out>_l2x' doubles the length of the output's
    pull-down nfets, no more (a fault four times its stated size would be caught for the wrong
    reason): the mutant netlist's l= of those nfets over the good netlist's is exactly 2."""
    import re
    from types import SimpleNamespace
    from cellar_watch.flow import Context
    from cellar_watch.kit.netlists import Netlist
    good = tmp_path / "cell.spice"
    good.write_text(".subckt cell CLK D Q VGND VNB VPB VPWR\n"
                    "X0 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                    "X2 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    ctx = Context(tmp_path, kit=SimpleNamespace())
    model = SimpleNamespace(outputs=["Q"], power={"VGND": "primary_ground", "VPWR": "primary_power"})
    monkeypatch.setattr(Context, "model", lambda self, cell: model)
    ctx._netlists[("c", "extracted")] = Netlist("extracted", good, "cell", ("CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"))
    net = ctx.netlist("c", "fault:nfet_q_l2x")
    lens = {ln.split()[0]: float(re.search(r"\bl=([0-9.]+)", ln).group(1))
            for ln in net.path.read_text().splitlines() if ln.startswith("X")}
    assert lens == {"X0": 0.3, "X1": 0.15, "X2": 0.15}


# ---- a fault is caught only on its target; the null fault gives the control's rows ----------------

def test_a_fault_is_caught_only_by_a_row_on_the_arc_it_faulted():
    from cellar_watch.signoff import faults as F
    good = rows([100 * PS]) + rows([100 * PS], arc="Q_N rising_edge from CLK")
    good[1] = dict(good[1], row="qn")
    only_qn = [good[0], dict(good[1], value=200 * PS, ok=False)]
    j = F.judge_fault(good, only_qn, (ARC,))
    assert j["caught"] == [] and [r["row"] for r in j["elsewhere"]] == ["qn"]
    only_q = [dict(good[0], value=200 * PS, ok=False), good[1]]
    j = F.judge_fault(good, only_q, (ARC,))
    assert [r["row"] for r in j["caught"]] == ["r0"] and j["elsewhere"] == [] and j["target_rows"] == 1
    # the gate on it: caught by the Q row, not by the Q_N row
    from cellar_watch.signoff import caught_gate
    assert caught_gate("G5 p c", "f", F.judge_fault(good, only_q, (ARC,))).passed
    assert not caught_gate("G5 p c", "f", F.judge_fault(good, only_qn, (ARC,))).passed


def test_pin_capacitance_and_unit_targets():
    from cellar_watch.signoff import faults as F
    cap = _row("c A rise_capacitance", "c A rise_capacitance", 1.0e-15, 1.0e-15, gates.pin_cap_agrees, pin_cap=True)
    arc = rows([100 * PS])[0]
    bad_cap, bad_arc = dict(cap, value=2e-15, ok=False), dict(arc, value=200 * PS, ok=False)
    assert F.judge_fault([cap, arc], [bad_cap, arc], F.PIN_CAPS)["caught"] == [bad_cap]
    assert F.judge_fault([cap, arc], [cap, bad_arc], F.PIN_CAPS)["caught"] == []
    assert F.judge_fault([cap, arc], [cap, bad_arc], F.EVERY_ARC)["caught"] == [bad_arc]
    assert F.judge_fault([cap, arc], [bad_cap, arc], F.EVERY_ARC)["caught"] == []


def test_every_liberty_fault_names_a_target_the_file_has():
    from pathlib import Path
    from cellar_watch import liberty as lib
    from cellar_watch.signoff import faults as F
    from cellar_watch.signoff.verdict import timing_name
    for path in sorted((Path(__file__).resolve().parents[1] / "samples").glob("*.lib")):
        library = lib.read_liberty_file(path)
        names = {timing_name(p.name, t) for p in library.cells[0].pins for t in p.timings}
        for fault, f in F.liberty_faults(library).items():
            assert f.target in (F.EVERY_ARC, F.PIN_CAPS) or (f.target and set(f.target) <= names), (path.name, fault)
            if " on " in fault:
                assert f.target == (fault.split(" on ", 1)[1],), (path.name, fault)


def test_the_null_fault_must_give_the_controls_rows():
    from cellar_watch.signoff import null_gate
    good = rows([100 * PS, 101 * PS, 99 * PS])
    assert null_gate("G5 p c", "null", good, [dict(r) for r in good]).passed
    lost = [dict(r, value=None, ok=False) for r in good]          # OpenSTA failed on the copy
    assert not null_gate("G5 p c", "null", good, lost).passed
    assert not null_gate("G5 p c", "null", good, good[:2]).passed                   # a row missing
    moved = [good[0], dict(good[1], value=101.5 * PS), good[2]]                      # within tolerance, yet moved
    g = null_gate("G5 p c", "null", good, moved)
    assert not g.passed and g.measured == 1.0
    assert not null_gate("G5 p c", "null", [], []).passed                           # nothing compared


def _mixed_rows():
    """A control of several kinds, every row just inside its term."""
    from cellar_watch.signoff import _same
    return [
        _row("d400", "c Q rising_edge from CLK cell_rise", 400 * PS * 1.0499, 400 * PS, gates.delay_agrees, arc=ARC),
        _row("d20", "c Q rising_edge from CLK cell_fall", 20 * PS + 1.99 * PS, 20 * PS, gates.delay_agrees, arc=ARC),
        _row("s", "c D setup_rising from CLK rise_constraint", 50 * PS - 4.99 * PS, 50 * PS, gates.constraint_agrees,
             arc="D setup_rising from CLK"),
        _row("cap", "c D rise_capacitance", 1.7e-15 * 1.0099, 1.7e-15, gates.pin_cap_agrees, pin_cap=True),
        _row("sense", "c Q rising_edge from CLK timing_sense", "non_unate", "non_unate", _same, arc=ARC, arc_kind=True),
    ]


PAST = {"d400": 400 * PS * 1.0501, "d20": 20 * PS + 2.01 * PS, "s": 50 * PS - 5.01 * PS, "cap": 1.7e-15 * 1.0101,
        "sense": "positive_unate"}
PAST_OTHER_SIDE = {"d400": 400 * PS * 0.9499, "d20": 20 * PS - 2.01 * PS, "s": 50 * PS + 5.01 * PS,
                   "cap": 1.7e-15 * 0.9899, "sense": "negative_unate"}


import pytest  # noqa: E402


@pytest.mark.parametrize("past", [PAST, PAST_OTHER_SIDE], ids=["above", "below"])
@pytest.mark.parametrize("rid", ["d400", "d20", "s", "cap", "sense"])
def test_the_control_fails_on_one_row_of_many_just_past_its_term(rid, past):
    """G5's control: every row just inside its term passes; one row (of each kind and side) just
    past its own term fails it, the rest passing."""
    from cellar_watch.signoff import control_gate
    ctl = _mixed_rows()
    assert all(r["ok"] for r in ctl) and control_gate("G5 p c", ctl).passed
    agrees = {"d400": gates.delay_agrees, "d20": gates.delay_agrees, "s": gates.constraint_agrees,
              "cap": gates.pin_cap_agrees, "sense": lambda a, b: a == b}[rid]
    one = [dict(r, value=past[rid], ok=bool(agrees(past[rid], r["direct"]))) if r["row"] == rid else r for r in ctl]
    g = control_gate("G5 p c", one)
    assert not g.passed and g.measured == 1.0, g.detail


def test_the_control_fails_with_no_rows():
    from cellar_watch.signoff import control_gate
    g = control_gate("G5 p c", [])
    assert not g.passed and "no row" in g.detail


# ---- arc kinds: every characterised delay arc and every written one --------------------------------

def _arc_kind_case(written, seen=None):
    """arc_kind_rows of a cell whose Q pin carries the ``written`` timing groups, against one
    characterised arc Q rising_edge from CLK observed as ``seen``."""
    from cellar_watch import liberty as lib

    class Arc:
        pin, related_pin, timing_type = "Q", "CLK", lib.TimingType("rising_edge")

    class R:
        arc, index_1, index_2 = Arc, (1e-11,), (5e-16,)

    class C:
        cell, arcs = "x", {"Q_CLK_rising_edge": R}

        class point:
            name = "p"

    class Ind:
        def arc_kind(self, arc, slew=None, load=None):
            return seen or {"timing_type": "rising_edge", "timing_sense": "non_unate"}

    cell = lib.Cell("x", 1.0, None, None, (), (lib.Pin("Q", "output", timings=tuple(written)),))
    from cellar_watch.signoff import arc_kind_rows
    return arc_kind_rows(None, cell, C, Ind())


def test_arc_kind_rows_fail_where_the_written_arc_is_another_or_none():
    from cellar_watch import liberty as lib
    ok = lib.Timing("CLK", lib.TimingType("rising_edge"), lib.TimingSense("non_unate"), ())
    assert [r["ok"] for r in _arc_kind_case([ok])] == [True, True]
    fe = lib.Timing("CLK", lib.TimingType("falling_edge"), lib.TimingSense("non_unate"), ())
    rs = {r["kind"].split()[-1]: r for r in _arc_kind_case([fe])}
    assert not rs["timing_type"]["ok"] and rs["timing_type"]["value"] == "falling_edge"
    assert rs["timing_type"]["arc"] == "Q rising_edge from CLK"            # on the faulted arc
    none = _arc_kind_case([])
    assert len(none) == 2 and not any(r["ok"] for r in none)
    extra = lib.Timing("D", lib.TimingType("rising_edge"), lib.TimingSense("non_unate"), ())
    rs = _arc_kind_case([ok, extra])
    assert [r["ok"] for r in rs] == [True, True, False] and rs[2]["arc"] == "Q rising_edge from D"


def test_library_rows_of_an_unreadable_file_raise(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from cellar_watch import liberty as lib
    from cellar_watch import signoff
    monkeypatch.setattr(signoff, "sta_rows", lambda *a, **k: [])
    bad = tmp_path / "garbled.lib"
    bad.write_text("library (x) { cell (y) { pin (Q) { direction : output; \n")
    ctx = SimpleNamespace(kit=SimpleNamespace(cell_name=lambda c: "y"))
    c = SimpleNamespace(cell="y", point=SimpleNamespace(name="p"), arcs={})
    with pytest.raises(lib.LibertyError):
        signoff.library_rows(ctx, bad, c, SimpleNamespace(pin_caps=lambda: {}), "t")


TERMS = {   # kind: (reference, agrees, just inside, just past) as offsets from the reference
    "delay 5 %": (400 * PS, gates.delay_agrees, 400 * PS * 0.0499, 400 * PS * 0.0501),
    "delay 2 ps floor": (20 * PS, gates.delay_agrees, 1.99 * PS, 2.01 * PS),
    "constraint 5 ps": (-40 * PS, gates.constraint_agrees, 4.99 * PS, 5.01 * PS),
    "capacitance 1 %": (1.7e-15, gates.pin_cap_agrees, 1.7e-15 * 0.0099, 1.7e-15 * 0.0101),
}


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("term", list(TERMS))
def test_a_fault_just_inside_is_not_caught_just_past_is(term, sign):
    """For each term of G5's rows and each sign: a faulted value just inside the term is no catch,
    just past it is (the control row sits on its reference)."""
    from cellar_watch.signoff import faults as F
    ref, agrees, inside, past = TERMS[term]
    cap = term.startswith("capacitance")
    extra = {"pin_cap": True} if cap else {"arc": ARC}
    target = F.PIN_CAPS if cap else (ARC,)
    ctl = [_row("r", "k", ref, ref, agrees, **extra)]
    near = [_row("r", "k", ref + sign * inside, ref, agrees, **extra)]
    far = [_row("r", "k", ref + sign * past, ref, agrees, **extra)]
    assert F.judge_fault(ctl, near, target)["caught"] == []
    assert len(F.judge_fault(ctl, far, target)["caught"]) == 1
