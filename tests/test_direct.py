"""The independent (direct) ngspice check of dfxtp_1, on the kit's spice netlist.

Each simulating test starts one ngspice process (~5 s to load the models)."""
from __future__ import annotations

import math

import pytest

from cellar_watch.independent import direct
from cellar_watch.conditions import Conditions, window_for
from cellar_watch.independent.direct import (FALL, HOLD, RISE, SETUP, DirectError, direct_clk_to_q,
                                 direct_constraints)
from cellar_watch.kit import find_kit

CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def record(vdd: float) -> Conditions:
    """A conditions record as a Liberty file states it (see cellar_watch.conditions)."""
    return Conditions(point="test", vdd=vdd, temp_c=25.0, constraint_load=(("Q", 0.5e-15),),
                      window=min(window_for(vdd), 4e-8), pushout=0.10, rail_fraction=0.10,
                      bisection_tolerance=1e-12, pincap_slew=0.1224745e-9, clk2q_d_slew=0.01e-9)


def test_clk_to_q_kit_netlist(kit, tmp_path):
    res = direct_clk_to_q(kit.spice_netlist, CELL, PORTS, 1.8, 25.0,
                          [(0.05e-9, 5e-15), (0.05e-9, 20e-15)], tmp_path)
    light, heavy = res
    for key in ("cell_rise", "cell_fall"):
        assert light[key] is not None and 0.1e-9 < light[key] < 1e-9, (key, light)
    for key in ("rise_transition", "fall_transition"):
        assert light[key] is not None and 5e-12 < light[key] < 200e-12, (key, light)
    assert heavy["cell_rise"] > light["cell_rise"]
    # the run folder keeps the deck, its parameters and ngspice's output
    for name in (".spiceinit", "deck.sp", "params.json", "ngspice.log", "results.json"):
        assert (tmp_path / name).is_file(), name
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_constraints_kit_netlist(kit, tmp_path):
    (res,) = direct_constraints(kit.spice_netlist, CELL, PORTS, record(1.8), [(0.1e-9, 0.1e-9)], tmp_path)
    assert set(res) == {(k, d) for k in (SETUP, HOLD) for d in (RISE, FALL)}
    for value in res.values():
        assert value is not None and math.isfinite(value) and abs(value) < 1e-9
    for d in (RISE, FALL):
        assert res[(SETUP, d)] + res[(HOLD, d)] > 0


def test_setup_pushout_at_a_given_value_brackets_the_search(kit, tmp_path):
    """direct_setup_pushout places D as the search's trials do: at the searched setup the
    clk-to-q is pushed out by at most the stated pushout; 2 ps (twice the tolerance) later it is
    not (pushout past it, or no capture)."""
    rec = record(1.8)
    (res,) = direct_constraints(kit.spice_netlist, CELL, PORTS, rec, [(0.1e-9, 0.1e-9)], tmp_path / "search",
                                cases=[(SETUP, RISE)])
    v = res[(SETUP, RISE)]
    at, past = direct.direct_setup_pushout(kit.spice_netlist, CELL, PORTS, rec, RISE,
                                           [(0.1e-9, 0.1e-9, v), (0.1e-9, 0.1e-9, v - 2 * rec.bisection_tolerance)],
                                           tmp_path / "pushout")
    assert at["captured"] and at["pushout"] is not None and at["pushout"] <= rec.pushout
    assert not (past["captured"] and past["pushout"] is not None and past["pushout"] <= rec.pushout)


def test_dead_cell_gives_no_number(kit, tmp_path):
    # at 0.1 V the flop cannot switch: every value is None, never a number
    res = direct_clk_to_q(kit.spice_netlist, CELL, PORTS, 0.1, 25.0, [(0.05e-9, 5e-15)], tmp_path)
    assert res == [dict(cell_rise=None, cell_fall=None, rise_transition=None, fall_transition=None)]


def test_dead_cell_does_not_latch(kit, tmp_path):
    with pytest.raises(DirectError, match="does not latch"):
        direct_constraints(kit.spice_netlist, CELL, PORTS, record(0.1), [(0.1e-9, 0.1e-9)], tmp_path)


# ---------------------------------------------------------------- no ngspice below

def test_constraint_cases_are_checked(kit, tmp_path):
    with pytest.raises(DirectError, match="not .SETUP.HOLD"):
        direct_constraints(kit.spice_netlist, CELL, PORTS, record(1.8), [(0.1e-9, 0.1e-9)], tmp_path,
                           cases=[("setup", "sideways")])
    with pytest.raises(DirectError):
        direct_constraints(kit.spice_netlist, CELL, PORTS, record(1.8), [(0.1e-9, 0.1e-9)], tmp_path, cases=[])


def test_ports_are_mapped_by_name():
    assert direct._dut_nodes(PORTS) == "clk d 0 0 vdd vdd q"
    assert direct._dut_nodes(["q", "VPWR", "VGND", "d", "VPB", "clk", "VNB"]) == "q vdd 0 d vdd clk 0"
    with pytest.raises(DirectError):
        direct._dut_nodes(["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "QN"])
    with pytest.raises(DirectError):
        direct._dut_nodes(["CLK", "D", "VGND", "VPB", "VPWR", "Q"])


def test_render_needs_exactly_the_named_parameters():
    params = dict(subckt=CELL, vdd=1.8, temp_c=25, load=1e-15, models="m.lib", netlist="n.spice",
                  dut_nodes="clk d 0 0 vdd vdd q")
    text = direct.render("direct_constraint.sp", **params)
    assert "{{" not in text and "Vvdd vdd 0 1.8" in text
    with pytest.raises(DirectError, match="undefined"):
        direct.render("direct_constraint.sp", **{k: v for k, v in params.items() if k != "vdd"})
    with pytest.raises(DirectError, match="unused"):
        direct.render("direct_constraint.sp", extra=1, **params)


def test_failed_simulation_is_never_a_value():
    sec = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21\n"
           "tend = 1.2e-09\ncell_rise = 1.5e-10 targ= 1 trig= 1\n")
    vals = direct._values(sec)
    assert vals["cell_rise"] == 1.5e-10
    assert "Timestep too small" in direct._run_failure(sec, vals, 5e-9)
    stopped = "tend = 2e-09\n"
    assert "stopped" in direct._run_failure(stopped, direct._values(stopped), 5e-9)
    assert direct._run_failure("tend = 5e-09\n", {"tend": 5e-9}, 5e-9) is None
    assert direct._run_failure("", {}, 5e-9) == "no transient result"
