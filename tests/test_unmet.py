"""The one unmet-figures list: parsing, refusals just past each limit, and how a gate is
judged against it."""
import pytest

from cellar_watch.signoff import unmet
from cellar_watch.signoff.gates import Gate

TABLE = """# Figures not yet met

| gate or item | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted rise_transition` | median \\|err\\| <= 10 % vs kit | +14.6 % | 20 % | model files |
| `G4 tt_025C_0v90 setup_rising fall_constraint` | worst <= 5 ps vs independent search | 16 ps | 10 ps | history |
| `not built: cell dfrtp_4` | median \\|err\\| <= 10 % vs kit | not built | 10 % | issue 6 |
"""
GATE_LINE = 5          # the line of `G3 extracted rise_transition` in TABLE
ITEM = "| `not built: cell dfrtp_4` | median \\|err\\| <= 10 % vs kit | not built | 10 % | issue 6 |"


def write(tmp_path, text):
    p = tmp_path / "UNMET.md"
    p.write_text(text)
    return p


def one_row(tmp_path, name="`G3 x`", figure="median \\|err\\| <= 10 % vs kit", measured="+14.6 %",
            bound="20 %", reason="why"):
    """A list with one row of the given cells."""
    return write(tmp_path, "| gate or item | figure asked | measured | interim bound | reason |\n"
                           "|---|---|---|---|---|\n"
                           f"| {name} | {figure} | {measured} | {bound} | {reason} |\n")


def refused(tmp_path, match, **cells):
    p = one_row(tmp_path, **cells)
    with pytest.raises(unmet.UnmetError, match=match) as e:
        unmet.all_rows(p)
    assert f"{p}:3:" in str(e.value)              # names the file and the line
    return str(e.value)


def test_rows_and_bounds(tmp_path):
    p = write(tmp_path, TABLE)
    assert unmet.rows(p) == {"G3 extracted rise_transition": pytest.approx(0.2),
                             "G4 tt_025C_0v90 setup_rising fall_constraint": pytest.approx(10e-12)}
    assert [r.name for r in unmet.items(p)] == ["cell dfrtp_4"]
    assert [r.name for r in unmet.gate_rows(p)] == list(unmet.rows(p))
    assert len(unmet.all_rows(p)) == 3
    g3, g4, item = unmet.all_rows(p)
    assert (g3.op, g3.unit, g3.line, g3.built) == ("<=", "%", GATE_LINE, True)
    assert g3.figure_value == pytest.approx(0.10) and g3.measured == pytest.approx(0.146)
    assert g4.figure_value == pytest.approx(5e-12) and g4.measured == pytest.approx(16e-12)
    assert (item.kind, item.measured, item.bound) == ("item", None, pytest.approx(0.10))


def test_bad_bound_names_the_file_and_line(tmp_path):
    p = write(tmp_path, TABLE.replace("| 20 % |", "| twenty |"))
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:5: interim bound 'twenty'"):
        unmet.rows(p)


def test_figure_parses_to_si():
    assert unmet.figure_si("median |err| <= 10 % vs kit") == ("<=", pytest.approx(0.10))
    assert unmet.figure_si("worst <= 5 % (floor 2 ps) vs direct") == ("<=", pytest.approx(0.05))
    assert unmet.figure_si("worst <= 5 ps vs independent search") == ("<=", pytest.approx(5e-12))
    assert unmet.figure_si("CLK->Q input cap >= 1.5 fF") == (">=", pytest.approx(1.5e-15))


# ---- each refusal just past its limit ---------------------------------------------------

def test_bound_exactly_twice_the_figure_accepted(tmp_path):
    assert unmet.rows(one_row(tmp_path, bound="20 %")) == {"G3 x": pytest.approx(0.20)}
    assert unmet.rows(one_row(tmp_path, figure="worst <= 5 ps", measured="9.7 ps", bound="10 ps")) == \
        {"G3 x": pytest.approx(10e-12)}
    assert unmet.rows(one_row(tmp_path, bound="10 %")) == {"G3 x": pytest.approx(0.10)}   # the figure itself


def test_bound_past_twice_the_figure_refused(tmp_path):
    refused(tmp_path, r"interim bound '20.000001 %' outside", bound="20.000001 %")
    refused(tmp_path, r"interim bound '10.001 ps' outside", figure="worst <= 5 ps", measured="9 ps",
            bound="10.001 ps")


def test_bound_below_a_le_figure_refused(tmp_path):
    refused(tmp_path, r"interim bound '9.99 %' outside", bound="9.99 %")


def test_ge_figure_bound_between_half_and_the_figure(tmp_path):
    ok = one_row(tmp_path, figure="margin >= 4 ps", measured="3 ps", bound="2 ps")       # exactly half
    assert unmet.rows(ok) == {"G3 x": pytest.approx(2e-12)}
    refused(tmp_path, r"interim bound '1.99 ps' outside", figure="margin >= 4 ps", measured="3 ps",
            bound="1.99 ps")
    refused(tmp_path, r"interim bound '4.01 ps' outside", figure="margin >= 4 ps", measured="3 ps",
            bound="4.01 ps")


def test_dash_or_missing_bound_refused(tmp_path):
    refused(tmp_path, r"interim bound '-'", bound="-")
    refused(tmp_path, r"interim bound ''", bound="")


@pytest.mark.parametrize("measured", ["", "-", "n/a", "14.6", "about 14 %"])
def test_measured_not_a_number_refused(tmp_path, measured):
    refused(tmp_path, r"measured", measured=measured)


def test_gate_row_saying_not_built_refused(tmp_path):
    refused(tmp_path, r"gate row 'G3 x' says 'not built'", measured="not built")


def test_item_row_must_say_not_built(tmp_path):
    refused(tmp_path, r"item row 'cell x' must say 'not built'", name="`not built: cell x`", measured="+3 %")
    refused(tmp_path, r"interim bound '-'", name="`not built: cell x`", measured="not built", bound="-")
    refused(tmp_path, r"names no item", name="`not built: `", measured="not built", bound="10 %")


def test_unit_mismatch_refused(tmp_path):
    refused(tmp_path, r"measured '9.7 ps' is in ps, the figure in %", measured="9.7 ps")
    refused(tmp_path, r"interim bound '10 ps' is in ps, the figure in %", bound="10 ps")


@pytest.mark.parametrize("figure, why", [
    ("max(5 %, 2 ps)", "no comparison"),
    ("median \\|err\\| within 10 %", "no comparison"),
    ("caught rows >= 1 rows", "unit 'rows'"),
    ("worst < 5 ps", "comparison '<'"),
    ("<= 5 ps and >= 1 ps", "2 comparisons"),
    ("<= 0 %", "positive"),
])
def test_figure_without_one_comparison_refused(tmp_path, figure, why):
    refused(tmp_path, why, figure=figure, measured="3 ps", bound="5 ps")


def test_empty_reason_refused(tmp_path):
    refused(tmp_path, r"reason is empty", reason="")


def test_row_without_backticks_or_with_missing_cells_refused(tmp_path):
    refused(tmp_path, r"not a `gate name`", name="G3 x")
    p = write(tmp_path, TABLE.replace("| +14.6 % | 20 % |", "| 20 % |"))
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:5: 4 cells, a row has 5"):
        unmet.rows(p)


def test_listed_twice_refused(tmp_path):
    p = write(tmp_path, TABLE + ITEM + "\n")
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:8: 'cell dfrtp_4' listed twice"):
        unmet.all_rows(p)
    p = write(tmp_path, TABLE + ITEM.replace("not built: cell dfrtp_4", "not built: G3 extracted rise_transition")
              + "\n")
    with pytest.raises(unmet.UnmetError, match=r"listed twice"):
        unmet.all_rows(p)


# ---- judge ------------------------------------------------------------------------------

def test_judge_each_case():
    listed = {"a": 0.2, "b": 10e-12, "c": 0.2, "n": 0.2, "s": 0.2, "z": None}
    gs = [Gate("a", False, 0.15, 0.1), Gate("b", False, 9e-12, 5e-12), Gate("c", False, 0.25, 0.1),
          Gate("d", False, 0.11, 0.1), Gate("e", True, 0.01, 0.1), Gate("n", False, None, 0.1),
          Gate("s", False, "missing values", 0.1), Gate("z", False, 0.15, 0.1),
          Gate("edge", False, 0.2, 0.1)]
    j = unmet.judge(gs + [Gate("a2", True, 0.0, 0.1)], dict(listed, a2=0.2, edge=0.2))
    assert [g.name for g in j["listed"]] == ["a", "b", "edge"]   # failing, listed, within the bound
    assert [g.name for g in j["passed"]] == ["e"]
    wrong = {g.name: why for g, why in j["wrong"]}
    assert set(wrong) == {"c", "d", "n", "s", "z", "a2"}
    assert "interim bound" in wrong["c"]                       # past even the interim bound
    assert "limit" in wrong["d"]                               # failing and not listed
    assert "not a number" in wrong["n"]                        # measured None
    assert "not a number" in wrong["s"]                        # measured not numeric
    assert "interim bound" in wrong["z"]                       # no numeric bound
    assert "now passes" in wrong["a2"]                         # a met figure must leave the list


def test_judge_on_the_ci_sample():
    """On the CI sample a listed gate may pass (its points are a part of make's): it is 'sampled',
    not wrong; a failing gate is judged exactly as by make (listed within its bound, else wrong)."""
    listed = {"a": 0.2, "b": 0.2}
    gs = [Gate("a", True, 0.05, 0.1), Gate("b", False, 0.25, 0.1), Gate("c", False, 0.11, 0.1),
          Gate("d", False, 0.15, 0.1)]
    j = unmet.judge(gs, dict(listed, d=0.2), sample=True)
    assert [g.name for g in j["sampled"]] == ["a"] and [g.name for g in j["listed"]] == ["d"]
    assert {g.name for g, _ in j["wrong"]} == {"b", "c"}
    assert "now passes" in unmet.judge(gs, listed)["wrong"][0][1]          # make: strict


def test_judge_against_a_parsed_list(tmp_path):
    listed = unmet.rows(write(tmp_path, TABLE))
    within = Gate("G3 extracted rise_transition", False, 0.146, 0.1)
    j = unmet.judge([within], listed)
    assert j["listed"] == [within] and not j["wrong"]
    just_past = Gate("G3 extracted rise_transition", False, 0.2000001, 0.1)
    assert unmet.judge([just_past], listed)["wrong"][0][0] is just_past
    at = Gate("G3 extracted rise_transition", False, 0.2, 0.1)
    assert unmet.judge([at], listed)["listed"] == [at]
    now_passing = Gate("G4 tt_025C_0v90 setup_rising fall_constraint", True, 4e-12, 5e-12)
    assert "now passes" in unmet.judge([now_passing], listed)["wrong"][0][1]


def test_not_built_rows_never_judged_as_gates(tmp_path):
    p = write(tmp_path, TABLE)
    listed = unmet.rows(p)
    assert "cell dfrtp_4" not in listed and "not built: cell dfrtp_4" not in listed
    assert listed.not_built == {"cell dfrtp_4"}
    # a failing gate is not excused by an item row ...
    j = unmet.judge([Gate("G3 x", False, 0.11, 0.1)], listed)
    assert [g.name for g, _ in j["wrong"]] == ["G3 x"]
    # ... and a gate named as a not-built item is an error, passing or not
    for name in ("cell dfrtp_4", "not built: cell dfrtp_4"):
        for passed in (True, False):
            j = unmet.judge([Gate(name, passed, 0.05, 0.1)], listed)
            assert not j["passed"] and not j["listed"]
            assert "not built" in j["wrong"][0][1]
    # the item names can be given explicitly too
    j = unmet.judge([Gate("cell x", True, 0.0, 0.1)], {}, not_built=["cell x"])
    assert j["wrong"]


# ---- the repository's list --------------------------------------------------------------

# what issue 6 built (gated in tests/test_signoff.py and by `make`): no longer an item
BUILT = {"cell ": ["dfrtp_4", "dfbbp_1"],
         "arc type ": ["clear", "preset", "recovery_rising", "removal_rising", "non_seq_setup_rising",
                       "non_seq_hold_rising", "min_pulse_width"]}

BRIEF = {
    "cell ": ["sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlrtn_1", "dlclkp_4", "sdlclkp_2"],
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


# items our own sign-off found missing (not rows of the brief): each with its measured reason
FOUND = ["constraints judged on a settled outcome"]


def test_repository_list_parses():
    rs = unmet.all_rows()                                # every row well formed
    gates = unmet.rows()
    assert isinstance(gates, dict) and len(gates) == len([r for r in rs if r.built])
    assert all(isinstance(b, float) for b in gates.values())
    for r in rs:                                         # bounded: at most twice the figure
        assert r.figure_value <= r.bound <= 2 * r.figure_value * (1 + 1e-12)


def test_repository_list_holds_every_item_of_the_brief():
    names = [r.name for r in unmet.items()]
    for prefix, wanted in BRIEF.items():
        group = [n for n in names if n.startswith(prefix)]
        assert len(group) == len(wanted), (prefix, group)
        for w in wanted:
            hits = [n for n in group if (n == prefix + w if prefix in ("cell ", "arc type ") else w in n)]
            assert len(hits) == 1, (prefix, w, hits)
    found = [n for n in names if any(n.startswith(f) for f in FOUND)]
    assert len(found) == len(FOUND), found
    assert len(names) - len(found) == sum(len(w) for w in BRIEF.values()) == 37
    for prefix, built in BUILT.items():
        assert not {prefix + b for b in built} & set(names), prefix
    for r in unmet.items():
        assert r.measured is None and r.bound == pytest.approx(r.figure_value)   # gated at its figure
    assert set(unmet.rows()).isdisjoint(names)


def test_judge_an_earlier_signoff_again(tmp_path, capsys):
    """`cellar-watch judge` reads build/gates.json and judges it against UNMET.md as it is now:
    a listed gate within its bound and a passing gate are fine, an unlisted failing one is not;
    no gates.json is an error naming the file."""
    import json
    from cellar_watch import cli
    listed = next(n for n, b in unmet.rows().items() if b is not None and n.startswith("G3 extracted"))
    bound = unmet.rows()[listed]

    def write(gates):
        (tmp_path / "gates.json").write_text(json.dumps({"passed": False, "gates": gates, "data": {"sample": False}}))
    ok = [{"name": listed, "passed": False, "measured": bound * 0.99, "limit": 0.1},
          {"name": "G1 OpenSTA reads x.lib", "passed": True, "measured": "clean", "limit": "no Warning/Error"}]
    write(ok)
    assert cli.main(["judge", "--build", str(tmp_path)]) == 0
    write(ok + [{"name": "G7 tt_025C_1v80 x D setup_rising from CLK rise_constraint", "passed": False,
                 "measured": 9e-12, "limit": 5e-12}])
    assert cli.main(["judge", "--build", str(tmp_path)]) == 1
    write([dict(ok[0], measured=bound * 1.01)])           # past the interim bound
    assert cli.main(["judge", "--build", str(tmp_path)]) == 1
    assert cli.main(["judge", "--build", str(tmp_path / "none")]) == 2
    assert "none/gates.json" in capsys.readouterr().err
