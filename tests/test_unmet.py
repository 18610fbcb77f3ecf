"""The one unmet-figures list: parsing, and how a gate is judged against it."""
import pytest

from cellar_watch import unmet
from cellar_watch.gates import Gate

TABLE = """# Figures not yet met

| gate | figure asked | measured | interim bound | reason |
|---|---|---|---|---|
| `G3 extracted rise_transition` | median \\|err\\| <= 10 % | +14.6 % | 20 % | model files |
| `G4 tt_025C_0v90 setup_rising fall_constraint` | <= 5 ps | 16 ps | - | history |
"""


def test_rows_and_bounds(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(TABLE)
    assert unmet.rows(p) == {"G3 extracted rise_transition": pytest.approx(0.2),
                             "G4 tt_025C_0v90 setup_rising fall_constraint": None}


def test_bad_bound_names_the_file_and_line(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(TABLE.replace("| 20 % |", "| twenty |"))
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:5: interim bound 'twenty'"):
        unmet.rows(p)


def test_judge_each_case():
    listed = {"a": 0.2, "b": None, "c": 0.2}
    gs = [Gate("a", False, 0.15, 0.1), Gate("b", False, 9e-12, 5e-12), Gate("c", False, 0.25, 0.1),
          Gate("d", False, 0.11, 0.1), Gate("e", True, 0.01, 0.1)]
    j = unmet.judge(gs + [Gate("a2", True, 0.0, 0.1)], dict(listed, a2=None))
    assert [g.name for g in j["listed"]] == ["a", "b"]          # failing, listed, within the bound
    assert [g.name for g in j["passed"]] == ["e"]
    wrong = {g.name: why for g, why in j["wrong"]}
    assert "interim bound" in wrong["c"]                       # past even the interim bound
    assert "limit" in wrong["d"]                               # failing and not listed
    assert "now passes" in wrong["a2"]                         # a met figure must leave the list


def test_repository_list_parses():
    assert isinstance(unmet.rows(), dict)          # every row well formed (an empty list is fine)
