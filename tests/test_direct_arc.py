"""The independent (direct) decks for the CLK->Q arc kind and the input pin charge.

arc_from_events is tested without ngspice; each live test starts one ngspice process
(~5 s to load the models) on the extracted dfxtp_1 (build/netlists/... after `make`,
else extracted here with Magic)."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from cellar_watch.independent.direct import DirectError
from cellar_watch.independent.direct_arc import (NEGATIVE, NON_UNATE, POSITIVE, RISING, FALLING,
                                     arc_from_events, direct_arc_kind, direct_pin_charge)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
MID_SLEW_S = 0.1224745e-9          # middle slew of the CLK->Q index
LOAD_F = 0.5e-15
#: the characterisation's written values at tt, 25 C, 1.80 V (pF -> F), for the regression check
WRITTEN_1V80 = {("CLK", "rise_capacitance"): 0.001923227778e-12,
                ("CLK", "fall_capacitance"): 0.001694258889e-12,
                ("D", "rise_capacitance"): 0.001771755556e-12,
                ("D", "fall_capacitance"): 0.00158851e-12}


def _ports(netlist: Path) -> list[str]:
    for line in netlist.read_text().splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == CELL:
            return [p for p in f[2:] if "=" not in p]
    raise AssertionError(f"no .subckt {CELL} in {netlist}")


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    """(netlist, ports) of the extracted dfxtp_1: a copy of the flow's, else a fresh extraction."""
    built = ROOT / "build" / "netlists" / "dfxtp_1" / "extracted" / f"{CELL}.spice"
    work = tmp_path_factory.mktemp("extracted")
    if built.is_file() and re.search(r"^\.ends", built.read_text(), re.M):
        path = work / built.name
        shutil.copyfile(built, path)
    else:
        from cellar_watch.kit.layout import extract
        path = Path(extract(kit, "dfxtp_1", work).netlist)
    return path, _ports(path)


# ---------------------------------------------------------------- arc_from_events (no ngspice)

def test_rising_edge_non_unate():
    ev = [("rise", None), ("fall", None), ("rise", "rise"), ("fall", None), ("rise", "fall"), ("fall", None)]
    assert arc_from_events(ev) == dict(timing_type=RISING, timing_sense=NON_UNATE)


def test_rising_edge_positive_and_negative_unate():
    assert arc_from_events([("rise", "rise"), ("fall", None), ("rise", None)]) == \
        dict(timing_type=RISING, timing_sense=POSITIVE)
    assert arc_from_events([("rise", "fall"), ("fall", None), ("rise", "fall")]) == \
        dict(timing_type=RISING, timing_sense=NEGATIVE)


def test_falling_edge_patterns():
    # a negative-edge flop: Q moves only after falling clock edges
    assert arc_from_events([("rise", None), ("fall", "rise"), ("rise", None), ("fall", "fall")]) == \
        dict(timing_type=FALLING, timing_sense=NON_UNATE)
    assert arc_from_events([("rise", None), ("fall", "rise")]) == \
        dict(timing_type=FALLING, timing_sense=NEGATIVE)
    assert arc_from_events([("fall", "fall"), ("rise", None)]) == \
        dict(timing_type=FALLING, timing_sense=POSITIVE)


def test_both_edges_is_no_edge_type():
    # Q moved after rising and after falling edges: neither rising_edge nor falling_edge
    assert arc_from_events([("rise", "rise"), ("fall", "fall")]) == \
        dict(timing_type=None, timing_sense=POSITIVE)
    assert arc_from_events([("rise", "rise"), ("fall", "rise"), ("rise", "fall")])["timing_type"] is None


def test_unsettled_gives_none():
    ev = [("rise", "rise"), ("fall", None), ("rise", "unsettled")]
    assert arc_from_events(ev) == dict(timing_type=None, timing_sense=None)


def test_no_change_or_level_change_gives_none():
    assert arc_from_events([("rise", None), ("fall", None)]) == dict(timing_type=None, timing_sense=None)
    assert arc_from_events([]) == dict(timing_type=None, timing_sense=None)
    # Q moved while the clock held still (a transparent latch): not an edge-triggered arc
    assert arc_from_events([("rise", "rise"), ("level", "fall"), ("rise", "rise")]) == \
        dict(timing_type=None, timing_sense=None)


def test_bad_events_raise():
    with pytest.raises(DirectError, match="clock edge"):
        arc_from_events([("up", "rise")])
    with pytest.raises(DirectError, match="Q change"):
        arc_from_events([("rise", "up")])
    with pytest.raises(DirectError, match="clk_edge, q_change"):
        arc_from_events([("rise",)])


# ---------------------------------------------------------------- bad inputs (no ngspice)

def test_bad_inputs_name_the_file_or_parameter(kit, tmp_path):
    net = kit.spice_netlist
    kw = dict(slew=MID_SLEW_S, load_f=LOAD_F)
    akw = dict(clk_slew=MID_SLEW_S, d_slew=MID_SLEW_S, load_f=LOAD_F)
    missing = tmp_path / "nope.spice"
    with pytest.raises(DirectError, match=re.escape(str(missing))):
        direct_pin_charge(missing, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "a", **kw)
    with pytest.raises(DirectError, match=re.escape(str(missing))):
        direct_arc_kind(missing, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "a", **akw)
    with pytest.raises(DirectError, match="subckt no_such_cell"):
        direct_pin_charge(net, "no_such_cell", KIT_PORTS, 1.8, 25.0, tmp_path / "b", **kw)
    with pytest.raises(DirectError, match=re.escape(str(tmp_path / "none.lib"))):
        direct_pin_charge(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "c", tmp_path / "none.lib", **kw)
    with pytest.raises(DirectError, match="vdd"):
        direct_pin_charge(net, CELL, KIT_PORTS, 0.0, 25.0, tmp_path / "d", **kw)
    with pytest.raises(DirectError, match="slew"):
        direct_pin_charge(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "e", slew=-1e-12, load_f=LOAD_F)
    with pytest.raises(DirectError, match="load_f"):
        direct_pin_charge(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "f", slew=MID_SLEW_S, load_f=float("nan"))
    with pytest.raises(DirectError, match="steps_per_ramp"):
        direct_pin_charge(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "g", steps_per_ramp=50, **kw)
    with pytest.raises(DirectError, match="port 'XYZ'"):
        direct_pin_charge(net, CELL, KIT_PORTS[:-1] + ["XYZ"], 1.8, 25.0, tmp_path / "h", **kw)
    with pytest.raises(DirectError, match="clk_slew"):
        direct_arc_kind(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "i", clk_slew=0.0, d_slew=MID_SLEW_S,
                        load_f=LOAD_F)
    with pytest.raises(DirectError, match="d_slew"):
        direct_arc_kind(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "j", clk_slew=MID_SLEW_S, d_slew="x",
                        load_f=LOAD_F)
    with pytest.raises(DirectError, match="load_f"):
        direct_arc_kind(net, CELL, KIT_PORTS, 1.8, 25.0, tmp_path / "k", clk_slew=MID_SLEW_S,
                        d_slew=MID_SLEW_S, load_f=-1e-15)
    with pytest.raises(DirectError, match="port D missing"):
        direct_arc_kind(net, CELL, ["CLK", "VGND", "VNB", "VPB", "VPWR", "Q"], 1.8, 25.0, tmp_path / "l",
                        **akw)


def test_the_precondition_edge_is_no_observation():
    """Q's readings of dfrtp_4's run at 0.90 V (make's sign-off, 2026-12-17): the DC point left Q
    at 0.30 V before the precondition edge R1; R1 loads 0 and is not judged; R2 and R3 show a
    rising_edge, non_unate arc.  Q not at a rail after R1 is unsettled; a move while the clock
    holds still, or at R2 against R1's state, is observed as before."""
    from cellar_watch.independent.direct_arc import events_from_readings
    edges = [("rise", 0.2e-9), ("fall", 65e-9), ("rise", 98e-9), ("fall", 163e-9), ("rise", 196e-9), ("fall", 261e-9)]
    lo, hi = 6.26e-09, 0.8999999
    vals = {"q_pre0": 0.3017365, "q_post0": lo, "q_pre1": lo, "q_post1": lo, "q_pre2": lo, "q_post2": hi,
            "q_pre3": hi, "q_post3": hi, "q_pre4": hi, "q_post4": lo, "q_pre5": lo, "q_post5": lo, "q_final": lo}
    events, rows = events_from_readings(edges, vals, 0.9)
    assert events == [("fall", None), ("rise", "rise"), ("fall", None), ("rise", "fall"), ("fall", None)]
    assert arc_from_events(events) == dict(timing_type=RISING, timing_sense=NON_UNATE)
    assert rows[0]["q_change"] == "precondition"
    # after R1 Q still between the rails: the run is unsettled, whatever follows
    ev, rows = events_from_readings(edges, dict(vals, q_post0=0.3), 0.9)
    assert ev[0] == ("rise", "unsettled") and arc_from_events(ev)["timing_type"] is None
    # Q moving while the clock holds still (between R1's window and F1) is seen
    ev, _ = events_from_readings(edges, dict(vals, q_pre1=hi, q_post1=hi), 0.9)
    assert ("level", "rise") in ev and arc_from_events(ev)["timing_type"] is None


# ---------------------------------------------------------------- live (one ngspice each)

def test_arc_kind_dfxtp_1_at_1v80(kit, extracted, tmp_path):
    netlist, ports = extracted
    res = direct_arc_kind(netlist, CELL, ports, 1.8, 25.0, tmp_path, kit.models,
                          clk_slew=MID_SLEW_S, d_slew=MID_SLEW_S, load_f=LOAD_F)
    assert res["timing_type"] == RISING and res["timing_sense"] == NON_UNATE, res
    events = res["events"]
    # Q did NOT move at any falling edge (three of them), and moved both ways after rising ones
    falls = [q for edge, q in events if edge == "fall"]
    assert falls == [None, None, None], events
    assert {q for edge, q in events if edge == "rise"} >= {"rise", "fall"}, events
    assert not any(edge == "level" for edge, _ in events), events
    out = json.loads((tmp_path / "results.json").read_text())
    for row in out["observations"]:
        if row["edge"] == "fall":
            # D differed from Q at every falling edge, so a falling-edge flop would have moved
            assert abs(row["d_at_edge"] - row["q_before"]) > 0.9 * 1.8, row
    for name in (".spiceinit", "deck.sp", "params.json", "ngspice.log", "results.json"):
        assert (tmp_path / name).is_file(), name


def test_pin_charge_dfxtp_1_at_1v80(kit, extracted, tmp_path):
    netlist, ports = extracted
    res = direct_pin_charge(netlist, CELL, ports, 1.8, 25.0, tmp_path, kit.models,
                            slew=MID_SLEW_S, load_f=LOAD_F)
    assert set(res) == set(WRITTEN_1V80)
    for key, written in WRITTEN_1V80.items():
        assert res[key] is not None and res[key] > 0, (key, res)
        assert res[key] == pytest.approx(written, rel=0.05), (key, res[key], written)
    # rise and fall are told apart (they differ by ~12 % at 1.8 V)
    for pin in ("CLK", "D"):
        assert res[(pin, "rise_capacitance")] > 1.05 * res[(pin, "fall_capacitance")]
    out = json.loads((tmp_path / "results.json").read_text())
    assert out["points_in_ramp"]["rise"] >= 200 and out["points_in_ramp"]["fall"] >= 200, out
    for d in out["detail"].values():
        assert d["settled"], d
        # the simulator's own integral of the ammeter current agrees with meas INTEG
        assert d["charge_integrator"] == pytest.approx(d["charge"], rel=1e-4), d
    for name in (".spiceinit", "deck.sp", "params.json", "ngspice.log", "results.json"):
        assert (tmp_path / name).is_file(), name
