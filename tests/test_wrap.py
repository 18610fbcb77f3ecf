"""The independent decks' wrapper: a flop with asynchronous or side data pins seen as a plain
D flip-flop, its ties derived from the Liberty strings alone."""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from cellar_watch.independent.wrap import WrapError, inactive_ties, plain_flop, polarities, side_ties

SCAN = "(D&!SCE) | (SCD&SCE)"
INS = ["CLK", "D", "SCD", "SCE"]


@pytest.mark.parametrize("kept, ties", [
    ("D", {"SCD": "low", "SCE": "low"}),          # the functional path: scan off
    ("SCD", {"D": "low", "SCE": "high"}),         # the scan path: scan on
    ("SCE", {"D": "low", "SCD": "high"}),         # the select: D and SCD opposite, next_state = SCE
])
def test_side_ties_let_the_kept_pin_straight_through(kept, ties):
    assert side_ties({"next_state": SCAN}, INS, ("CLK", kept, "Q")) == ties


def test_side_ties_of_a_plain_flop_are_none():
    assert side_ties({"next_state": "D"}, ["CLK", "D", "RESET_B"], ("CLK", "D", "Q")) == {}


def test_an_enable_flop_passes_d_but_not_de():
    """edfxtp_1's next_state reads the state: D passes with DE high whatever the state, DE has
    no constant side levels (it decides only with D opposite to Q: direct_checks' engine)."""
    en = {"next_state": "(D&DE) | (IQ&!DE)"}
    assert side_ties(en, ["CLK", "D", "DE"], ("CLK", "D", "Q")) == {"DE": "high"}
    with pytest.raises(WrapError, match=r"whatever the state \['IQ'\]"):
        side_ties(en, ["CLK", "D", "DE"], ("CLK", "DE", "Q"))
    with pytest.raises(WrapError):
        polarities(en, ["CLK", "D", "DE"], ("CLK", "DE", "Q"))


def test_two_kept_data_pins_are_refused():
    with pytest.raises(WrapError, match="not one"):
        side_ties({"next_state": SCAN}, INS, ("CLK", "D", "SCD", "Q"))


def test_wrapper_ties_scan_pins_and_asynchronous_pins(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(".subckt c CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q\n.ends c\n")
    cell = {"ports": ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"],
            "inputs": ["CLK", "D", "RESET_B", "SCD", "SCE"], "outputs": {"Q": "IQ"},
            "ff": {"clocked_on": "CLK", "next_state": SCAN, "clear": "!RESET_B"},
            "power": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}}
    assert inactive_ties(cell["ff"]) == {"RESET_B": "high"}
    record = SimpleNamespace(load=lambda p: 0.5e-15)
    path, name, ports = plain_flop(net, "c", cell, record, tmp_path / "w", keep=("CLK", "SCE", "Q"))
    inst = next(ln for ln in path.read_text().splitlines() if ln.startswith("Xw "))
    # CLK, D(low), RESET_B(high), SCD(high), SCE kept
    assert inst.split()[1:6] == ["CLK", "VGND", "VPWR", "VPWR", "SCE"]
    assert ports == ["CLK", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_polarities_of_each_scan_pin():
    assert polarities({"next_state": SCAN}, INS, ("CLK", "SCE", "Q")) == [False, True]
    assert polarities({"next_state": SCAN}, INS, ("CLK", "D", "Q")) == [False]
    assert polarities({"next_state": SCAN}, INS, ("CLK", "SCD", "Q")) == [False]
    assert side_ties({"next_state": SCAN}, INS, ("CLK", "SCE", "Q"), inverting=True) == {"D": "high", "SCD": "low"}
