"""The one unmet-figures list: parsing, refusals just past each limit, and how a gate is
judged against it."""
import pytest

from cellar_watch.signoff import unmet
from cellar_watch.signoff.gates import Gate

TABLE = """# Figures not yet met

| model or item | figure asked | measured | bound or gate | reason |
|---|---|---|---|---|
| `withheld (make): tt_025C_1v80 dfbbp_1 SET_B recovery_rising from CLK` | median \\|err\\| <= 20 % vs kit | +43.4 % | `G3 extracted dfbbp_1 SET_B recovery_rising from CLK rise_constraint` | kit pushout |
| `withheld (CI block): tt_025C_0v90 dfbbp_1 D setup_rising from CLK` | worst <= 5 ps vs independent | 5.9 ps | `G4 tt_025C_0v90 dfbbp_1 D setup_rising from CLK rise_constraint` | curved |
| `not built: cell dfrtp_4` | median \\|err\\| <= 10 % vs kit | not built | 10 % | issue 6 |
"""
WITHHELD_LINE = 5          # the line of the first withheld row in TABLE
ITEM = "| `not built: cell dfrtp_4` | median \\|err\\| <= 10 % vs kit | not built | 10 % | issue 6 |"
MODEL = "tt_025C_1v80 x D setup_rising from CLK"
GATE = "G4 tt_025C_1v80 x D setup_rising from CLK rise_constraint"


def write(tmp_path, text):
    p = tmp_path / "UNMET.md"
    p.write_text(text)
    return p


def one_row(tmp_path, name=f"`withheld (make): {MODEL}`", figure="worst <= 5 ps vs independent", measured="9.7 ps",
            fourth=f"`{GATE}`", reason="why"):
    """A list with one row of the given cells."""
    return write(tmp_path, "| model or item | figure asked | measured | bound or gate | reason |\n"
                           "|---|---|---|---|---|\n"
                           f"| {name} | {figure} | {measured} | {fourth} | {reason} |\n")


def refused(tmp_path, match, **cells):
    p = one_row(tmp_path, **cells)
    with pytest.raises(unmet.UnmetError, match=match) as e:
        unmet.all_rows(p)
    assert f"{p}:3:" in str(e.value)              # names the file and the line
    return str(e.value)


def item(**kw):
    return dict(dict(name="`not built: cell x`", figure="median \\|err\\| <= 10 % vs kit", measured="not built",
                     fourth="10 %"), **kw)


def test_rows_of_each_kind(tmp_path):
    p = write(tmp_path, TABLE)
    rs = unmet.all_rows(p)
    assert [r.kind for r in rs] == ["withheld", "withheld", "item"]
    w, w2, it = rs
    assert (w.scope, w.name, w.line, w.op, w.unit) == ("make", "tt_025C_1v80 dfbbp_1 SET_B recovery_rising from CLK",
                                                       WITHHELD_LINE, "<=", "%")
    assert w.gate == "G3 extracted dfbbp_1 SET_B recovery_rising from CLK rise_constraint"
    assert w.figure_value == pytest.approx(0.20) and w.measured == pytest.approx(0.434) and w.bound is None
    assert (w2.scope, w2.measured) == ("CI block", pytest.approx(5.9e-12))
    assert (it.name, it.measured, it.bound) == ("cell dfrtp_4", None, pytest.approx(0.10))
    assert [r.name for r in unmet.items(p)] == ["cell dfrtp_4"]
    assert [r.name for r in unmet.withheld(p, "make")] == [w.name]
    assert [r.name for r in unmet.withheld(p, "CI block")] == [w2.name]


def test_figure_parses_to_si():
    assert unmet.figure_si("median |err| <= 10 % vs kit") == ("<=", pytest.approx(0.10))
    assert unmet.figure_si("worst <= 5 % (floor 2 ps) vs direct") == ("<=", pytest.approx(0.05))
    assert unmet.figure_si("worst <= 5 ps vs independent search") == ("<=", pytest.approx(5e-12))
    assert unmet.figure_si("CLK->Q input cap >= 1.5 fF") == (">=", pytest.approx(1.5e-15))


# ---- each refusal just past its limit ---------------------------------------------------

def test_a_gate_row_is_refused(tmp_path):
    """An accuracy gate never stands on the list: a model that misses is withheld and listed."""
    refused(tmp_path, r"is a gate row", name="`G3 extracted dfxtp_1 Q rising_edge from CLK rise_transition`",
            figure="median \\|err\\| <= 10 % vs kit", measured="+14.6 %", fourth="20 %")
    refused(tmp_path, r"a withheld row is", name=f"`withheld: {MODEL}`")
    refused(tmp_path, r"a withheld row is", name=f"`withheld (nightly): {MODEL}`")
    refused(tmp_path, r"names no model", name="`withheld (make): `")


def test_a_withheld_measured_value_must_be_past_its_figure(tmp_path):
    """Just past the figure is a miss and may be listed; at the figure it passes and is refused
    (on each side of a '<=' figure, by magnitude, and of a '>=' one)."""
    assert unmet.all_rows(one_row(tmp_path, measured="5.01 ps"))[0].measured == pytest.approx(5.01e-12)
    refused(tmp_path, r"meets the figure", measured="5 ps")
    refused(tmp_path, r"meets the figure", measured="4.99 ps")
    assert unmet.all_rows(one_row(tmp_path, figure="median \\|err\\| <= 10 % vs kit", measured="-10.1 %"))
    refused(tmp_path, r"meets the figure", figure="median \\|err\\| <= 10 % vs kit", measured="-10 %")
    assert unmet.all_rows(one_row(tmp_path, figure="margin >= 4 ps", measured="3.99 ps"))
    refused(tmp_path, r"meets the figure", figure="margin >= 4 ps", measured="4 ps")


def test_a_withheld_row_names_its_gate(tmp_path):
    refused(tmp_path, r"not the missed gate in backticks", fourth=GATE)
    refused(tmp_path, r"not the missed gate in backticks", fourth="20 %")


@pytest.mark.parametrize("measured", ["", "-", "n/a", "14.6", "about 14 %", "not built"])
def test_measured_not_a_number_refused(tmp_path, measured):
    refused(tmp_path, r"measured", measured=measured)


def test_item_row_must_say_not_built_and_be_bound_at_its_figure(tmp_path):
    assert unmet.all_rows(one_row(tmp_path, **item()))[0].kind == "item"
    refused(tmp_path, r"item row 'cell x' must say 'not built'", **item(measured="+3 %"))
    refused(tmp_path, r"bound '-'", **item(fourth="-"))
    refused(tmp_path, r"is not the figure", **item(fourth="20 %"))
    refused(tmp_path, r"is not the figure", **item(fourth="10.01 %"))
    refused(tmp_path, r"names no item", **item(name="`not built: `"))


def test_unit_mismatch_refused(tmp_path):
    refused(tmp_path, r"measured '9.7 %' is in %, the figure in ps", measured="9.7 %")
    refused(tmp_path, r"bound '10 ps' is in ps, the figure in %", **item(fourth="10 ps"))


@pytest.mark.parametrize("figure, why", [
    ("max(5 %, 2 ps)", "no comparison"),
    ("median \\|err\\| within 10 %", "no comparison"),
    ("caught rows >= 1 rows", "unit 'rows'"),
    ("worst < 5 ps", "comparison '<'"),
    ("<= 5 ps and >= 1 ps", "2 comparisons"),
    ("<= 0 %", "positive"),
])
def test_figure_without_one_comparison_refused(tmp_path, figure, why):
    refused(tmp_path, why, figure=figure, measured="9 ps")


def test_empty_reason_refused(tmp_path):
    refused(tmp_path, r"reason is empty", reason="")


def test_row_without_backticks_or_with_missing_cells_refused(tmp_path):
    refused(tmp_path, r"not a `not built: item`", name=f"withheld (make): {MODEL}")
    p = write(tmp_path, TABLE.replace("| +43.4 % |", "|"))
    with pytest.raises(unmet.UnmetError, match=rf"UNMET.md:{WITHHELD_LINE}: 4 cells, a row has 5"):
        unmet.all_rows(p)


def test_listed_twice_refused(tmp_path):
    p = write(tmp_path, TABLE + ITEM + "\n")
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:8: 'cell dfrtp_4' listed twice"):
        unmet.all_rows(p)
    first = TABLE.splitlines()[WITHHELD_LINE - 1]
    with pytest.raises(unmet.UnmetError, match=r"listed twice"):
        unmet.all_rows(write(tmp_path, TABLE + first + "\n"))
    # the same model in the other scope is another row
    other = first.replace("withheld (make)", "withheld (CI block)")
    assert len(unmet.all_rows(write(tmp_path, TABLE + other + "\n"))) == 4


def test_row_text_parses_back(tmp_path):
    """`cellar-watch withheld` prints rows the parser takes, with the gate's measured value."""
    from cellar_watch.signoff.gates import Gate
    for g in [Gate("G3 extracted x Q rising_edge from CLK rise_transition", False, 0.2345, 0.2),
              Gate(GATE, False, 5.53e-12, "5 ps"), Gate("G4 p x Q rising_edge from CLK cell_rise", False, 0.0612,
                                                       "5 % (floor 2 ps)"),
              Gate("G7 p x D rise_capacitance", False, 0.0123, "1%")]:
        r = unmet.all_rows(write(tmp_path, "| a | b | c | d | e |\n|---|---|---|---|---|\n"
                                 + unmet.row_text("make", MODEL, g, "why") + "\n"))[0]
        assert r.gate == g.name and unmet._same_measure(r, g.measured), (g.name, r)
    with pytest.raises(unmet.UnmetError, match="no figure"):
        unmet.row_text("make", MODEL, Gate("G7 p x Q rising_edge from CLK timing_sense", False, "negative_unate",
                                           "non_unate"), "why")


# ---- judge ------------------------------------------------------------------------------
# (the verdict's cases, one arc of one cell at one point among passing ones: tests/test_verdict.py)

def test_same_measure_is_the_row_to_its_last_digit(tmp_path):
    r = unmet.all_rows(one_row(tmp_path, measured="5.53 ps"))[0]
    assert unmet._same_measure(r, 5.535e-12) and unmet._same_measure(r, 5.54e-12)
    assert not unmet._same_measure(r, 5.5401e-12) and not unmet._same_measure(r, 5.5199e-12)
    assert not unmet._same_measure(r, None) and not unmet._same_measure(r, "5.53")
    r = unmet.all_rows(one_row(tmp_path, figure="median \\|err\\| <= 10 % vs kit", measured="+43.4 %"))[0]
    assert unmet._same_measure(r, 0.434) and unmet._same_measure(r, -0.4345) and not unmet._same_measure(r, 0.4352)


def test_a_gate_named_as_a_not_built_item_is_wrong(tmp_path):
    from cellar_watch.signoff.gates import Gate
    from cellar_watch.signoff.verdict import Verdict
    p = write(tmp_path, TABLE)
    for name in ("cell dfrtp_4", "not built: cell dfrtp_4"):
        for passed in (True, False):
            j = unmet.judge([Gate(name, passed, 0.05, 0.1)], Verdict("make", {}), p)
            assert not j["passed"] and "not built" in j["wrong"][0][1]


# ---- the repository's list --------------------------------------------------------------

# what issues 6 and 7 built (judged in tests/test_signoff.py and by `make`): no longer an item
BUILT = {"cell ": ["dfrtp_4", "dfbbp_1", "sdfxtp_1"],
         "arc type ": ["clear", "preset", "recovery_rising", "removal_rising", "non_seq_setup_rising",
                       "non_seq_hold_rising", "min_pulse_width"]}

MISSION = {
    "cell ": ["edfxtp_1", "dlxtp_1", "dlrtn_1", "dlclkp_4", "sdlclkp_2"],
    "arc type ": ["falling_edge", "combinational", "setup_falling", "hold_falling"],
    "low-voltage audit: ": ["capture and retention limit", "min_pulse_width at each step",
                            "clock-gate enable setup/hold at each step", "one Liberty per cell and voltage"],
    "Monte Carlo: ": ["100 samples", "histograms", "200-sample rerun", "derates from the characterisation points",
                      "derates from the statistical runs", "one derate per supply"],
    "hold at the macro boundary: ": ["Yosys maps", "two-pass", "replayed in ngspice", "SPEF and SDF",
                                     "corner-RC pairs"],
    "peer check with CharLib on ": ["dfxtp_1", "dlxtp_1"],
    "next release: ": ["twin dfrtp_4", "twin sdfxtp_1", "twin dlrtn_1", "twin sdlclkp_2", "0 to 125 C",
                       "Idyn/Istatic"],
    "planted faults on the latch and clock-gate arc kinds: ": ["rise/fall swap", "unit off by 1000",
                                                               "timing sense on a combinational arc", "length doubled"],
}


# items our own sign-off found missing (not rows of the mission): each with its measured reason
FOUND = ["constraints judged on a settled outcome", "a recorded run for ",
         "make's sign-off on issue 14's gates"]


def test_every_point_the_netlist_fault_is_not_gated_at_is_listed():
    """make computes the netlist fault at every point and gates it at signoff.G5_NFET_POINTS (both
    points since issue 14): a point it is not gated at would be a `not built` item naming it."""
    from cellar_watch.kit.points import P1, P2
    from cellar_watch.signoff import G5_NFET_POINTS
    names = {r.name: r for r in unmet.items()}
    for p in (P1.name, P2.name):
        listed = [n for n in names if n.startswith(f"G5 netlist fault at {p}")]
        assert len(listed) == (0 if p in G5_NFET_POINTS else 1), (p, listed)
    assert set(G5_NFET_POINTS) == {P1.name, P2.name}


def test_repository_list_parses():
    rs = unmet.all_rows()                                # every row well formed
    assert rs
    assert all(r.kind in ("item", "withheld") for r in rs)
    for r in unmet.items():                              # an item is gated at its figure
        assert r.bound == pytest.approx(r.figure_value)


def test_repository_withheld_rows_name_models_of_the_cells_and_points_in_scope():
    """Each withheld row names a point, a cell or an arc of make's cells and points (the CI
    block's: of the CI sample's cells), by the verdict's own naming."""
    from cellar_watch.kit.points import CELLS, CI_SAMPLE_CELLS, P1, P2
    for r in unmet.withheld():
        parts = r.name.split(" ")
        cells = CI_SAMPLE_CELLS if r.scope == "CI block" else CELLS
        assert parts[0] in (P1.name, P2.name), r
        assert len(parts) == 1 or parts[1] in cells, r
        assert len(parts) in (1, 2, 6) and (len(parts) != 6 or parts[4] == "from"), r
        assert r.gate.startswith(("G3 ", "G4 ", "G7 ")), r
        assert r.gate.split(" ")[1 if r.gate.startswith(("G4", "G7")) else 2] in (parts[0], parts[1] if len(parts) > 1 else ""), r


def test_repository_list_holds_every_item_of_the_mission():
    names = [r.name for r in unmet.items()]
    for prefix, wanted in MISSION.items():
        group = [n for n in names if n.startswith(prefix)]
        assert len(group) == len(wanted), (prefix, group)
        for w in wanted:
            hits = [n for n in group if (n == prefix + w if prefix in ("cell ", "arc type ") else w in n)]
            assert len(hits) == 1, (prefix, w, hits)
    found = [n for n in names if any(n.startswith(f) for f in FOUND)]
    assert len(found) == len(FOUND), found
    assert len(names) - len(found) == sum(len(w) for w in MISSION.values()) == 36
    for prefix, built in BUILT.items():
        assert not {prefix + b for b in built} & set(names), prefix
    for r in unmet.items():
        assert r.measured is None and r.bound == pytest.approx(r.figure_value)   # gated at its figure


def test_judge_an_earlier_signoff_again(tmp_path, capsys, monkeypatch):
    """`cellar-watch judge` reads build/gates.json and judges it against UNMET.md as it is now: a
    withheld model with its row and a passing gate are fine, a withheld model without a row, a
    listed model that now passes or a failing gate that is not an accuracy gate is not; no
    gates.json, one with no gates or a garbled one is an error naming the file."""
    import json
    from cellar_watch import cli
    monkeypatch.setattr(unmet, "UNMET", one_row(tmp_path, measured="5.53 ps"))
    cell, point, arc = "x", "tt_025C_1v80", "D setup_rising from CLK"
    other, clock = "D hold_rising from CLK", "Q rising_edge from CLK"
    miss = {"name": GATE, "passed": False, "measured": 5.53e-12, "limit": "5 ps", "accuracy": True,
            "model": [cell, point, arc]}
    ok = {"name": "G1 OpenSTA reads x.lib", "passed": True, "measured": "clean", "limit": "no Warning/Error"}

    def write(gates):
        (tmp_path / "gates.json").write_text(json.dumps({"passed": False, "gates": gates, "data": {
            "sample": False, "candidate_arcs": {f"{cell} {point}": [[arc, other, clock], [clock]]}}}))
    write([miss, ok])
    assert cli.main(["judge", "--build", str(tmp_path)]) == 0, capsys.readouterr()
    assert "2 of 3 candidate arcs released" in capsys.readouterr().out
    write([miss, ok, {"name": "G1 OpenSTA reads y.lib", "passed": False, "measured": "Warning", "limit": "clean"}])
    assert cli.main(["judge", "--build", str(tmp_path)]) == 1
    write([dict(miss, name=GATE.replace(arc, other), model=[cell, point, other]), ok])   # other withheld, row's released
    assert cli.main(["judge", "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "without a row" in out and "release it and drop the row" in out
    write([dict(miss, measured=5.55e-12), ok])                       # the row is not the run's measurement
    assert cli.main(["judge", "--build", str(tmp_path)]) == 1
    capsys.readouterr()
    write([])
    assert cli.main(["judge", "--build", str(tmp_path)]) == 2
    assert "gates.json" in capsys.readouterr().err
    (tmp_path / "gates.json").write_text("{garbled")
    assert cli.main(["judge", "--build", str(tmp_path)]) == 2
    assert "gates.json" in capsys.readouterr().err
    assert cli.main(["judge", "--build", str(tmp_path / "none")]) == 2
    assert "none/gates.json" in capsys.readouterr().err


@pytest.mark.parametrize("op", ["<=", ">="])
def test_judge_takes_a_rows_direction(tmp_path, op):
    """An accuracy gate bounds its error from above.  A withheld row of a gate that measured
    7.00 ps against its 5 ps, stating '<= 5 ps' and 7.00 ps, is accepted.  As '>= 5 ps' the row
    can only parse with a value below 5 ps: '-7.00 ps' (7.00 ps by magnitude, the gate's) parses
    as a miss of a lower bound, and judge must refuse it; '7.00 ps' is refused by the parse."""
    from cellar_watch.signoff.verdict import verdicts
    cell, point, arc = "x", "tt_025C_1v80", "D setup_rising from CLK"
    g = Gate(GATE, False, 7.0e-12, "5 ps", accuracy=True, model=(cell, point, arc))
    v = verdicts([g], {(cell, point): ([arc, "Q rising_edge from CLK"], ("Q rising_edge from CLK",))})
    figure = f"worst {op} 5 ps vs independent"
    if op == ">=":
        with pytest.raises(unmet.UnmetError, match="meets the figure"):
            unmet.all_rows(one_row(tmp_path, figure=figure, measured="7.00 ps"))
        j = unmet.judge([g], v, one_row(tmp_path, figure=figure, measured="-7.00 ps"))
        assert [why for _, why in j["wrong"]] and "lower bound" in j["wrong"][0][1], j["wrong"]
    else:
        j = unmet.judge([g], v, one_row(tmp_path, figure=figure, measured="7.00 ps"))
        assert not j["wrong"] and j["withheld"] == [g]
