"""Planted faults are judged against a control: a fault counts as caught only by a row that
passes on the good library and fails by a value on the faulted one (issue 5, item 1)."""
from cellar_watch.signoff import gates
from cellar_watch.signoff import _row, judge_fault

PS = 1e-12


def rows(values, ref=100 * PS):
    return [_row(f"r{i}", "cell_rise", v, ref, gates.delay_agrees) for i, v in enumerate(values)]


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
    good = [_row("sense", "timing_sense", "non_unate", "non_unate", _same)]
    bad = [_row("sense", "timing_sense", "positive_unate", "non_unate", _same)]
    assert len(judge_fault(good, bad)["caught"]) == 1
    assert judge_fault(good, good)["caught"] == []


def test_arc_kind_rows_compare_the_written_arc_with_the_observed_one():
    from cellar_watch import liberty as lib
    from cellar_watch.signoff import arc_kind_rows

    class Arc:
        pin, related_pin, timing_type = "Q", "CLK", lib.TimingType("rising_edge")

    class R:
        arc, index_1, index_2 = Arc, (1e-11,), (5e-16,)

    class C:
        cell, arcs = "x", {"Q_CLK_rising_edge": R}

        class point:
            name = "p"

    class Ind:
        def __init__(self, seen):
            self.seen = seen

        def arc_kind(self, arc, slew=None, load=None):
            return self.seen

    t = lib.Timing("CLK", lib.TimingType("rising_edge"), lib.TimingSense("non_unate"), ())
    cell = lib.Cell("x", 1.0, None, None, (), (lib.Pin("Q", "output", timings=(t,)),))
    seen = {"timing_type": "rising_edge", "timing_sense": "non_unate"}
    assert all(r["ok"] for r in arc_kind_rows(None, cell, C, Ind(seen)))
    for key, other in (("timing_type", "falling_edge"), ("timing_sense", "positive_unate")):
        rows = {r["kind"].split()[-1]: r for r in arc_kind_rows(None, cell, C, Ind(dict(seen, **{key: other})))}
        assert not rows[key]["ok"] and rows[key]["direct"] == other
    # nothing observed (an unsettled run) never agrees
    assert not any(r["ok"] for r in arc_kind_rows(None, cell, C, Ind({"timing_type": None, "timing_sense": None})))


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
