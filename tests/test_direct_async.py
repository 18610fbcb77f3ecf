"""The independent (direct) decks for the asynchronous arcs, the clock arcs of any output and
the pin capacitance of every input (cellar_watch/independent/direct_async.py).

The parser, the logic and the scenario search are tested without ngspice; each live test
starts one ngspice process (~5-10 s to load the models) on the extracted, LVS-clean
netlists (build/netlists/... after `make`, else extracted here with Magic) at tt, 25 C,
1.80 V, and compares with the kit's shipped Liberty, read by a small text scan of its own."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from cellar_watch.conditions import Conditions, window_for
from cellar_watch.independent.direct import DirectError
from cellar_watch.independent.direct_async import (CLEAR, NEGATIVE, NON_UNATE, POSITIVE, PRESET, _Cell,
                                                   async_scenario, direct_async_delay, direct_async_sense,
                                                   direct_edge_delay, direct_pin_caps, parse_expression,
                                                   sense_from_events)

ROOT = Path(__file__).resolve().parents[1]
POWER = {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
DFRTP_4 = {"ports": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
           "inputs": ["CLK", "D", "RESET_B"], "outputs": {"Q": "IQ"},
           "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, "power": POWER}
DFBBP_1 = {"ports": ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"],
           "inputs": ["CLK", "D", "RESET_B", "SET_B"], "outputs": {"Q": "IQ", "Q_N": "IQ_N"},
           "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
                  "clear_preset_var1": "H", "clear_preset_var2": "L"}, "power": POWER}
SLEW_MIN, SLEW_MID = 0.01e-9, 0.1224745e-9
ALL4 = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def _record(loads) -> Conditions:
    return Conditions(point="tt_025C_1v80", vdd=1.8, temp_c=25.0, constraint_load=loads,
                      window=window_for(1.8), pushout=0.1, rail_fraction=0.1, bisection_tolerance=1e-12,
                      pincap_slew=0.1224745e-9, clk2q_d_slew=0.01e-9)


REC_Q = _record((("Q", 0.5e-15),))
REC_QQN = _record((("Q", 0.5e-15), ("Q_N", 0.5e-15)))


# ---------------------------------------------------------------- the kit's Liberty, scanned here

def _groups(text: str, head: str) -> list[str]:
    """Bodies of the groups whose header matches regex ``head`` (which ends before '{')."""
    out = []
    for m in re.finditer(head + r"\s*\{", text):
        depth, i = 1, m.end()
        while depth:
            c = text[i]
            depth += (c == "{") - (c == "}")
            i += 1
        out.append(text[m.end():i - 1])
    return out


def _attr(body: str, name: str) -> str | None:
    m = re.search(r"(?<![A-Za-z_])" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return m.group(1).strip() if m else None


def _own(body: str) -> str:
    """The group's own attributes (nested groups removed)."""
    out, depth = [], 0
    for c in body:
        depth += c == "{"
        if depth == 0:
            out.append(c)
        depth -= c == "}"
    return "".join(out)


def _numbers(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", s)]


class _KitCell:
    def __init__(self, lib_text: str, cell: str):
        got = _groups(lib_text, r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)")
        assert got, f"no cell {cell} in the kit's Liberty"
        self.body = got[0]

    def pin(self, pin: str) -> str:
        got = _groups(self.body, r"(?<![A-Za-z_])pin\s*\(\s*\"?" + re.escape(pin) + r"\"?\s*\)")
        assert got, pin
        return got[0]

    def capacitance(self, pin: str) -> dict[str, float]:
        own = _own(self.pin(pin))
        return {k: float(_attr(own, k)) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}

    def arc(self, pin: str, related: str) -> dict:
        """{'timing_type', 'timing_sense', tables: {name: (index_1, index_2, rows)}} of the timing
        group of ``pin`` related to ``related``."""
        for t in _groups(self.pin(pin), r"(?<![A-Za-z_])timing\s*\(\s*\)"):
            own = _own(t)
            if _attr(own, "related_pin") != related:
                continue
            tables = {}
            for name in ALL4:
                g = _groups(t, r"(?<![A-Za-z_])" + name + r"\s*\([^)]*\)")
                if g:
                    i1 = _numbers(re.search(r"index_1\s*\(([^)]*)\)", g[0]).group(1))
                    i2 = _numbers(re.search(r"index_2\s*\(([^)]*)\)", g[0]).group(1))
                    vals = _numbers(re.search(r"values\s*\((.*?)\)\s*;", g[0], re.S).group(1))
                    rows = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
                    tables[name] = (i1, i2, rows)
            return dict(timing_type=_attr(own, "timing_type"), timing_sense=_attr(own, "timing_sense"),
                        tables=tables)
        raise AssertionError(f"no timing group {related} -> {pin}")

    def value(self, pin: str, related: str, table: str, slew_s: float, load_f: float) -> float:
        i1, i2, rows = self.arc(pin, related)["tables"][table]
        a = min(range(len(i1)), key=lambda k: abs(i1[k] - slew_s * 1e9))
        b = min(range(len(i2)), key=lambda k: abs(i2[k] - load_f * 1e12))
        assert abs(i1[a] - slew_s * 1e9) <= 1e-5 * i1[a] + 1e-9 and abs(i2[b] - load_f * 1e12) <= 1e-5 * i2[b], \
            (i1, i2, slew_s, load_f)
        return rows[a][b] * 1e-9


@pytest.fixture(scope="module")
def kit_lib(kit):
    return Path(kit.liberty("tt_025C_1v80")).read_text()


def _extracted(kit, cell: str, work: Path) -> Path:
    name = f"sky130_fd_sc_hd__{cell}"
    built = ROOT / "build" / "netlists" / cell / "extracted" / f"{name}.spice"
    if built.is_file() and re.search(r"^\.ends", built.read_text(), re.M):
        path = work / built.name
        shutil.copyfile(built, path)
        return path
    from cellar_watch.kit.layout import extract
    return Path(extract(kit, cell, work).netlist)


@pytest.fixture(scope="module")
def dfrtp_4(kit, tmp_path_factory):
    return _extracted(kit, "dfrtp_4", tmp_path_factory.mktemp("dfrtp_4"))


@pytest.fixture(scope="module")
def dfbbp_1(kit, tmp_path_factory):
    return _extracted(kit, "dfbbp_1", tmp_path_factory.mktemp("dfbbp_1"))


def _run_folder_ok(d: Path, pipe: bool = True):
    names = ["deck.sp", "params.json", "ngspice.log", "results.json"] + (["commands.sp"] if pipe else [])
    for name in names:
        assert (d / name).is_file(), name


# ---------------------------------------------------------------- expressions and logic (no ngspice)

def test_expression_parser():
    e = parse_expression
    assert [e("!RESET_B")({"RESET_B": v}) for v in (0, 1)] == [1, 0]
    assert [e("RESET_B'")({"RESET_B": v}) for v in (0, 1)] == [1, 0]
    # juxtaposition is AND; AND binds tighter than OR; XOR tighter than AND
    f = e("A B | C")
    assert f({"A": 1, "B": 0, "C": 0}) == 0 and f({"A": 1, "B": 1, "C": 0}) == 1 and f({"A": 0, "B": 0, "C": 1}) == 1
    g = e("A & B ^ C")          # A & (B ^ C)
    assert g({"A": 1, "B": 1, "C": 1}) == 0 and g({"A": 1, "B": 0, "C": 1}) == 1
    h = e("(D&!SCE) | (SCD&SCE)")
    assert h({"D": 1, "SCE": 0, "SCD": 0}) == 1 and h({"D": 1, "SCE": 1, "SCD": 0}) == 0
    assert e("A(B+C)'")({"A": 1, "B": 0, "C": 0}) == 1
    assert e("A * 1")({"A": 1}) == 1 and e("0 + A")({"A": 0}) == 0
    assert e("!(A|B)").names == {"A", "B"}
    for bad in ("A &", "(A", "A )", "", "A % B"):
        with pytest.raises(DirectError, match="Boolean expression"):
            e(bad)
    with pytest.raises(DirectError, match="no value for 'B'"):
        e("A&B")({"A": 1})


def _cell(desc: dict, tmp_path: Path) -> _Cell:
    net = tmp_path / "x.spice"
    net.write_text(f".subckt sky130_fd_sc_hd__x {' '.join(desc['ports'])}\n.ends\n")
    return _Cell(desc, net, "sky130_fd_sc_hd__x")


def test_scenarios_from_the_roles(tmp_path):
    c = _cell(DFBBP_1, tmp_path)
    assert c.clock == "CLK" and c.clock_idle == 0 and c.data == ["D"]
    assert c.asyncs == {"RESET_B": (CLEAR, 0), "SET_B": (PRESET, 0)}
    assert c.quiescent() == {"D": 0, "CLK": 0, "RESET_B": 1, "SET_B": 1}
    # SET_B -> Q preset (negative_unate)
    fall = async_scenario(c, "Q", "SET_B", "fall", NEGATIVE)      # the criteria's example
    assert (fall["related_dir"], fall["related_before"], fall["fixed"]) == ("rise", 0, {"RESET_B": 0})
    assert (fall["output_before"], fall["output_after"]) == (1, 0)
    rise = async_scenario(c, "Q", "SET_B", "rise", NEGATIVE)
    assert (rise["related_dir"], rise["fixed"], rise["iq0"]) == ("fall", {"RESET_B": 1}, 0)
    # RESET_B -> Q_N (a preset of Q_N): only its rise is reachable, as in the kit
    qn = async_scenario(c, "Q_N", "RESET_B", "rise", NEGATIVE)
    assert (qn["related_dir"], qn["fixed"], qn["iq0"], qn["data"]) == ("fall", {"SET_B": 1}, 1, {"D": 1})
    assert async_scenario(c, "Q_N", "RESET_B", "fall", NEGATIVE) is None
    assert async_scenario(c, "Q", "RESET_B", "rise", POSITIVE) is None
    # SET_B -> Q_N (a clear of Q_N, positive_unate): rise needs RESET_B active too
    assert async_scenario(c, "Q_N", "SET_B", "rise", POSITIVE)["fixed"] == {"RESET_B": 0}
    r = _cell(DFRTP_4, tmp_path)
    s = async_scenario(r, "Q", "RESET_B", "fall", POSITIVE)
    assert (s["related_dir"], s["fixed"], s["iq0"], s["data"]) == ("fall", {}, 1, {"D": 1})
    assert async_scenario(r, "Q", "RESET_B", "rise", POSITIVE) is None
    assert async_scenario(r, "Q", "RESET_B", "rise", NON_UNATE) is None
    # a scan flop: the side inputs make next_state follow D
    scan = dict(DFRTP_4, ports=["CLK", "D", "SCD", "SCE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                inputs=["CLK", "D", "SCD", "SCE", "RESET_B"],
                ff=dict(DFRTP_4["ff"], next_state="(D&!SCE) | (SCD&SCE)"))
    sc = _cell(scan, tmp_path)
    assert sc.measured_data() == ("D", {"SCD": 0, "SCE": 0})
    assert sc.data_for(1) == {"D": 1, "SCD": 0, "SCE": 0}
    # a falling-edge clock: idle high
    neg = _cell(dict(DFRTP_4, ff=dict(DFRTP_4["ff"], clocked_on="!CLK")), tmp_path)
    assert neg.clock == "CLK" and neg.clock_idle == 1


def test_sense_from_events():
    # dfbbp_1 SET_B -> Q as observed: fall -> Q rises alone; with RESET_B active rise -> Q falls
    ev = [("fall", "rise", True), ("rise", None, True), ("rise", "fall", False), ("fall", "rise", False)]
    assert sense_from_events(ev) == dict(timing_type=PRESET, timing_sense=NEGATIVE)
    assert sense_from_events([("fall", "fall", True), ("rise", None, True)]) == \
        dict(timing_type=CLEAR, timing_sense=POSITIVE)
    assert sense_from_events([("fall", "fall", True), ("rise", "fall", False)])["timing_sense"] == NON_UNATE
    assert sense_from_events([("fall", None, True)]) == dict(timing_type=None, timing_sense=None)
    assert sense_from_events([("fall", "fall", True), ("rise", "unsettled", True)]) == \
        dict(timing_type=None, timing_sense=None)


def test_bad_inputs_name_the_file_or_fault(kit, dfbbp_1, tmp_path):
    arc = {"pin": "Q", "related_pin": "SET_B", "timing_type": "preset", "timing_sense": NEGATIVE,
           "tables": ["cell_fall"]}
    sub = "sky130_fd_sc_hd__dfbbp_1"
    pts = [(SLEW_MIN, 0.5e-15)]
    missing = tmp_path / "nope.spice"
    with pytest.raises(DirectError, match=re.escape(str(missing))):
        direct_async_delay(missing, sub, DFBBP_1, REC_QQN, arc, pts, tmp_path / "a", kit.models)
    with pytest.raises(DirectError, match=re.escape(str(missing))):
        direct_pin_caps(missing, sub, DFBBP_1, REC_QQN, tmp_path / "a", kit.models)
    with pytest.raises(DirectError, match="subckt no_such_cell"):
        direct_edge_delay(dfbbp_1, "no_such_cell", DFBBP_1, REC_QQN, "Q", pts, tmp_path / "b", kit.models)
    with pytest.raises(DirectError, match=re.escape(str(tmp_path / "none.lib"))):
        direct_async_sense(dfbbp_1, sub, DFBBP_1, REC_QQN, arc, tmp_path / "c", tmp_path / "none.lib")
    bad = dict(DFBBP_1, inputs=["CLK", "D", "RESET_B", "SET_B", "XYZ"])
    with pytest.raises(DirectError, match="unknown pin 'XYZ'"):
        direct_async_delay(dfbbp_1, sub, bad, REC_QQN, arc, pts, tmp_path / "d", kit.models)
    bad = dict(DFBBP_1, ports=DFBBP_1["ports"] + ["XYZ"], inputs=DFBBP_1["inputs"] + ["XYZ"])
    with pytest.raises(DirectError, match=re.escape(str(dfbbp_1)) + r".*only in the description: \['XYZ'\]"):
        direct_pin_caps(dfbbp_1, sub, bad, REC_QQN, tmp_path / "e", kit.models)
    bad = dict(DFBBP_1, ff=dict(DFBBP_1["ff"], preset="!SETB"))
    with pytest.raises(DirectError, match="SETB"):
        direct_async_sense(dfbbp_1, sub, bad, REC_QQN, arc, tmp_path / "f", kit.models)
    with pytest.raises(DirectError, match="related_pin 'D' is not an asynchronous pin"):
        direct_async_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, dict(arc, related_pin="D"), pts, tmp_path / "g",
                           kit.models)
    with pytest.raises(DirectError, match="unknown output 'QQ'"):
        direct_edge_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, "QQ", pts, tmp_path / "h", kit.models)
    with pytest.raises(DirectError, match="unknown table 'cell_up'"):
        direct_async_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, dict(arc, tables=["cell_up"]), pts, tmp_path / "i",
                           kit.models)
    # a table whose scenario the roles cannot reach (Q rising at a RESET_B move)
    with pytest.raises(DirectError, match="no reachable state makes Q rise"):
        direct_async_delay(dfbbp_1, sub, DFBBP_1, REC_QQN,
                           dict(arc, related_pin="RESET_B", timing_sense=POSITIVE, tables=["cell_rise"]), pts,
                           tmp_path / "j", kit.models)
    with pytest.raises(DirectError, match="no constraint_load for output Q_N"):
        direct_edge_delay(dfbbp_1, sub, DFBBP_1, REC_Q, "Q", pts, tmp_path / "k", kit.models)
    with pytest.raises(DirectError, match="bad point"):
        direct_edge_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, "Q", [(-1e-12, 0.0)], tmp_path / "l", kit.models)


# ---------------------------------------------------------------- live (one ngspice each)

def test_dfrtp_4_clear_against_the_kit(kit, kit_lib, dfrtp_4, tmp_path):
    sub = "sky130_fd_sc_hd__dfrtp_4"
    arc = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": POSITIVE,
           "tables": ["cell_fall", "fall_transition"]}
    points = [(SLEW_MIN, 0.0005e-12), (SLEW_MID, 0.0166006e-12)]
    res = direct_async_delay(dfrtp_4, sub, DFRTP_4, REC_Q, arc, points, tmp_path, kit.models)
    ref = _KitCell(kit_lib, sub)
    assert ref.arc("Q", "RESET_B")["timing_type"] == "clear"
    for (slew, load), got in zip(points, res):
        for table in ("cell_fall", "fall_transition"):
            v, k = got[table], ref.value("Q", "RESET_B", table, slew, load)
            assert v is not None and 0 < v < 1e-9, (table, slew, load, got)
            assert abs(v - k) <= 0.15 * k, (table, slew, load, v, k)
    _run_folder_ok(tmp_path)
    out = json.loads((tmp_path / "results.json").read_text())
    for p in out["points"]:
        assert all(t["settled"] and t["failure"] is None for r in p["runs"].values() for t in r["tries"]), p


def test_dfbbp_1_async_and_edge_arcs_follow_the_kit(kit, kit_lib, dfbbp_1, tmp_path):
    sub = "sky130_fd_sc_hd__dfbbp_1"
    ref = _KitCell(kit_lib, sub)
    # the middle slew and the fourth load of each output's own index (Q and Q_N differ)
    points = {"Q": [(SLEW_MID, 0.0091778810e-12)], "Q_N": [(SLEW_MID, 0.0087697930e-12)]}
    cases = [("Q", "SET_B", ALL4), ("Q_N", "RESET_B", ["cell_rise", "rise_transition"])]
    for out, rel, tables in cases:
        point = points[out]
        k = ref.arc(out, rel)
        # every table asked for is one the kit has for this arc (same direction)
        assert set(tables) <= set(k["tables"]), (out, rel, k["tables"].keys())
        arc = {"pin": out, "related_pin": rel, "timing_type": k["timing_type"], "timing_sense": k["timing_sense"],
               "tables": tables}
        d = tmp_path / f"{rel}_{out}"
        got = direct_async_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, arc, point, d, kit.models)[0]
        _run_folder_ok(d)
        for t in tables:
            kv = ref.value(out, rel, t, *point[0])
            assert got[t] is not None and got[t] > 0, (out, rel, t, got)
            # a sanity bound only (the kit is a few % faster, its transitions ~15 % lower)
            assert 0.7 * kv < got[t] < 1.3 * kv, (out, rel, t, got[t], kv)
    k = ref.arc("Q_N", "CLK")
    assert (k["timing_type"], k["timing_sense"]) == ("rising_edge", "non_unate")
    d = tmp_path / "CLK_Q_N"
    point = points["Q_N"]
    got = direct_edge_delay(dfbbp_1, sub, DFBBP_1, REC_QQN, "Q_N", point, d, kit.models)[0]
    _run_folder_ok(d)
    for t in ALL4:
        kv = ref.value("Q_N", "CLK", t, *point[0])
        assert got[t] is not None and got[t] > 0, (t, got)
        assert 0.7 * kv < got[t] < 1.3 * kv, (t, got[t], kv)
    params = json.loads((d / "params.json").read_text())
    assert params["measured_data"] == "D" and params["output_after_capture"] == {"0": 1, "1": 0}


def test_observed_sense(kit, kit_lib, dfrtp_4, dfbbp_1, tmp_path):
    got = direct_async_sense(dfrtp_4, "sky130_fd_sc_hd__dfrtp_4", DFRTP_4, REC_Q,
                             {"pin": "Q", "related_pin": "RESET_B"}, tmp_path / "rtp", kit.models)
    assert got == dict(timing_type=CLEAR, timing_sense=POSITIVE)
    got = direct_async_sense(dfbbp_1, "sky130_fd_sc_hd__dfbbp_1", DFBBP_1, REC_QQN,
                             {"pin": "Q", "related_pin": "SET_B"}, tmp_path / "bbp", kit.models)
    assert got == dict(timing_type=PRESET, timing_sense=NEGATIVE)
    k = _KitCell(kit_lib, "sky130_fd_sc_hd__dfbbp_1").arc("Q", "SET_B")
    assert (k["timing_type"], k["timing_sense"]) == (got["timing_type"], got["timing_sense"])
    _run_folder_ok(tmp_path / "bbp")
    runs = json.loads((tmp_path / "bbp" / "results.json").read_text())["runs"]
    assert len(runs) == 8 and all(r["failure"] is None and None not in r["levels"] for r in runs)


def test_pin_caps_against_the_kit(kit, kit_lib, dfrtp_4, dfbbp_1, tmp_path):
    for cell, net, desc, rec, pins in (("dfbbp_1", dfbbp_1, DFBBP_1, REC_QQN, ("RESET_B", "SET_B")),
                                       ("dfrtp_4", dfrtp_4, DFRTP_4, REC_Q, ("RESET_B",))):
        sub = f"sky130_fd_sc_hd__{cell}"
        d = tmp_path / cell
        got = direct_pin_caps(net, sub, desc, rec, d, kit.models)
        assert set(got) == {(p, f"{rf}_capacitance") for p in desc["inputs"] for rf in ("rise", "fall")}
        assert all(v is not None and v > 0 for v in got.values()), got
        ref = _KitCell(kit_lib, sub)
        for pin in pins:
            kc = ref.capacitance(pin)["capacitance"] * 1e-12
            for rf in ("rise", "fall"):
                v = got[(pin, f"{rf}_capacitance")]
                assert abs(v - kc) <= 0.15 * kc, (cell, pin, rf, v, kc)
        _run_folder_ok(d, pipe=False)
        out = json.loads((d / "results.json").read_text())
        assert out["points_in_ramp"]["first"] >= 200 and out["points_in_ramp"]["second"] >= 200, out
