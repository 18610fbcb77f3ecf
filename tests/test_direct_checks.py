"""Independent (direct) checks of recovery / removal / non_seq constraints and min_pulse_width
(cellar_watch/independent/direct_checks.py) on the extracted netlists, at tt 1.80 V 25 C.

All simulations of this module run once (module fixture), at most two ngspice processes at a
time (~3 min on 2 cores); each test then reads its values.  The kit's shipped values are read
with a small text scan of its tt_025C_1v80 Liberty and printed beside ours (pytest -s)."""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cellar_watch.conditions import Conditions, window_for
from cellar_watch.independent.direct import DirectError
from cellar_watch.independent.direct_checks import (FALL, RISE, Roles, constraint_scenario, direct_async_constraints,
                                                    direct_min_pulse_width, parse_bool, bool_eval, pulse_scenario)
from cellar_watch.kit import find_kit

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
POWER = {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
CELLS = {
    "dfbbp_1": {"ports": ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"],
                "inputs": ["CLK", "D", "RESET_B", "SET_B"], "outputs": {"Q": "IQ", "Q_N": "IQ_N"},
                "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
                       "clear_preset_var1": "H", "clear_preset_var2": "L"},
                "power": POWER},
    "dfrtp_4": {"ports": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                "inputs": ["CLK", "D", "RESET_B"], "outputs": {"Q": "IQ"},
                "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, "power": POWER},
    "dfxtp_1": {"ports": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], "inputs": ["CLK", "D"],
                "outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"}, "power": POWER},
}


def netlist(cell: str) -> Path:
    """The extracted, LVS-clean netlist (extracted here once, under a lock, if `make` has not)."""
    from cellar_watch.kit import find_kit
    from cellar_watch.kit.netlists import extracted
    net, _ = extracted(find_kit(), cell, ROOT / "build" / "netlists" / cell / "extracted")
    return net.path


def record(cell: str) -> Conditions:
    loads = (("Q", 0.5e-15),) + ((("Q_N", 0.5e-15),) if cell == "dfbbp_1" else ())
    return Conditions(point="tt_025C_1v80", vdd=1.8, temp_c=25.0, constraint_load=loads,
                      window=window_for(1.8), pushout=0.1, rail_fraction=0.1, bisection_tolerance=1e-12,
                      pincap_slew=0.1224745e-9, clk2q_d_slew=0.01e-9)


# ----------------------------------------------------------------------------- the kit's values

def _block(text: str, start: int) -> str:
    """The text of the { } group whose '{' is the first one at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise ValueError("unbalanced braces")


def _groups(text: str, head: str):
    for m in re.finditer(r"\b" + head + r"\s*\(([^)]*)\)\s*\{", text):
        yield m.group(1).strip().strip('"'), _block(text, m.start())


def kit_value(lib_text: str, cell: str, pin: str, related: str, timing_type: str, table: str) -> float:
    """The first value (the smallest index point) of one constraint table of the kit."""
    body = next(b for name, b in _groups(lib_text, "cell") if name == f"sky130_fd_sc_hd__{cell}")
    pbody = next(b for name, b in _groups(body, "pin") if name == pin)
    for _, tbody in _groups(pbody, "timing"):
        if re.search(r'related_pin\s*:\s*"%s"' % re.escape(related), tbody) and \
                re.search(r'timing_type\s*:\s*"%s"' % re.escape(timing_type), tbody):
            tab = next(b for _, b in _groups(tbody, table))
            return float(re.search(r'values\s*\(\s*"\s*([-+0-9.eE]+)', tab).group(1)) * NS
    raise KeyError((cell, pin, related, timing_type, table))


@pytest.fixture(scope="module")
def lib_text():
    return Path(find_kit().liberty("tt_025C_1v80")).read_text()


# ----------------------------------------------------------------------------- the simulations

CONSTRAINTS = [  # (cell, pin, related, timing_type)
    ("dfrtp_4", "RESET_B", "CLK", "recovery_rising"),
    ("dfrtp_4", "RESET_B", "CLK", "removal_rising"),
    # RESET_B against SET_B: the CI sample's G7 searches it against the characterisation
    ("dfbbp_1", "SET_B", "RESET_B", "non_seq_setup_rising"),
    ("dfbbp_1", "SET_B", "RESET_B", "non_seq_hold_rising"),
]
PULSES = [  # (cell, pin, table, slews)
    ("dfxtp_1", "CLK", RISE, (0.01 * NS, 0.5 * NS)),
    ("dfxtp_1", "CLK", FALL, (0.01 * NS,)),
    ("dfrtp_4", "RESET_B", FALL, (0.01 * NS,)),
]


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    base = tmp_path_factory.mktemp("direct_checks")

    def constraint(job):
        cell, pin, rel, kind = job
        run = base / f"{cell}_{pin}_{rel}_{kind}"
        arc = dict(pin=pin, related_pin=rel, timing_type=kind, table=RISE)
        (v,) = direct_async_constraints(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), arc,
                                        [(0.01 * NS, 0.01 * NS)], run)
        return job, dict(value=v, run=run)

    def pulse(job):
        cell, pin, table, slews = job
        run = base / f"{cell}_{pin}_{table}"
        vals = direct_min_pulse_width(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), pin,
                                      table, "Q", list(slews), run)
        return job, dict(values=dict(zip(slews, vals)), run=run)

    with ThreadPoolExecutor(max_workers=2) as pool:       # at most two ngspice processes
        futs = [pool.submit(constraint, j) for j in CONSTRAINTS] + [pool.submit(pulse, j) for j in PULSES]
        return dict(f.result() for f in futs)


def _wall(run: Path) -> str:
    r = json.loads((run / "results.json").read_text())
    return ", ".join(f"{p['trials']} transients {p['wall_s']:.0f} s" for p in r["points"]) + \
        f" (+ {r['load_s']:.0f} s load)"


@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising"])
def test_dfrtp_4_recovery_removal(sims, lib_text, kind):
    job = ("dfrtp_4", "RESET_B", "CLK", kind)
    got = sims[job]["value"]
    kit = kit_value(lib_text, "dfrtp_4", "RESET_B", "CLK", kind, RISE)
    print(f"\ndfrtp_4 {kind} RESET_B vs CLK (0.01, 0.01) ns: ours {got / NS if got is not None else None} ns, "
          f"kit {kit / NS:.4f} ns; {_wall(sims[job]['run'])}")
    assert got is not None and math.isfinite(got) and abs(got) < 1 * NS, got
    assert abs(got - kit) <= 150e-12, (got, kit)
    for name in (".spiceinit", "deck.sp", "commands.sp", "params.json", "ngspice.log", "results.json",
                 "trials.json"):
        assert (sims[job]["run"] / name).is_file(), name


def test_pushout_at_a_given_value_brackets_the_search(sims, tmp_path):
    """direct_implied_pushout places the constrained pin as the search's trials do: at the
    searched recovery the delay is pushed out by at most the stated pushout and the flop
    captures; 2 ps (twice the tolerance) later it is not (pushout past it, or no capture)."""
    from cellar_watch.independent.direct_checks import direct_implied_pushout
    cell, pin, rel, kind = job = ("dfrtp_4", "RESET_B", "CLK", "recovery_rising")
    v = sims[job]["value"]
    rec = record(cell)
    at, past = direct_implied_pushout(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], rec,
                                      dict(pin=pin, related_pin=rel, timing_type=kind, table=RISE),
                                      [(0.01 * NS, 0.01 * NS, v), (0.01 * NS, 0.01 * NS, v - 2 * rec.bisection_tolerance)],
                                      tmp_path / "pushout")
    print(f"\n{cell} {kind}: at {v / NS:.4f} ns pushout {at['pushout']}, 2 ps later {past['pushout']} "
          f"(captured {past['captured']})")
    assert at["captured"] and at["pushout"] is not None and at["pushout"] <= rec.pushout
    assert not (past["captured"] and past["pushout"] is not None and past["pushout"] <= rec.pushout)
    # removal: the output holds at the related edge, there is no delay to push out
    with pytest.raises(DirectError, match="no delay to push out"):
        direct_implied_pushout(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], rec,
                               dict(pin=pin, related_pin=rel, timing_type="removal_rising", table=RISE),
                               [(0.01 * NS, 0.01 * NS, 0.0)], tmp_path / "removal")


@pytest.mark.parametrize("job", [j for j in CONSTRAINTS if j[0] == "dfbbp_1"], ids=lambda j: f"{j[1]}-{j[3]}")
def test_dfbbp_1_non_seq(sims, lib_text, job):
    cell, pin, rel, kind = job
    got = sims[job]["value"]
    kit = kit_value(lib_text, cell, pin, rel, kind, RISE)
    print(f"\ndfbbp_1 {kind} {pin} vs {rel} (0.01, 0.01) ns: ours {got / NS if got is not None else None} ns, "
          f"kit {kit / NS:.4f} ns; {_wall(sims[job]['run'])}")
    assert got is not None and math.isfinite(got) and abs(got) < 1 * NS, got


@pytest.mark.parametrize("job", [("dfxtp_1", "CLK", RISE), ("dfxtp_1", "CLK", FALL), ("dfrtp_4", "RESET_B", FALL)],
                         ids=lambda j: f"{j[0]}-{j[1]}-{j[2]}")
def test_min_pulse_width_at_0p01(sims, lib_text, job):
    cell, pin, table = job
    sim = next(v for k, v in sims.items() if k[:3] == job)
    got = sim["values"][0.01 * NS]
    kit = kit_value(lib_text, cell, pin, pin, "min_pulse_width", table)
    print(f"\n{cell} min_pulse_width {pin} {table} at 0.01 ns: ours {got / NS if got is not None else None} ns, "
          f"kit {kit / NS:.4f} ns; {_wall(sim['run'])}")
    assert got is not None and math.isfinite(got) and 0 < got < 1 * NS, got
    assert abs(got - kit) <= 0.5 * kit, (got, kit)


def test_min_pulse_width_clock_high_at_0p5(sims, lib_text):
    sim = next(v for k, v in sims.items() if k[:3] == ("dfxtp_1", "CLK", RISE))
    got = sim["values"][0.5 * NS]
    kit = kit_value(lib_text, "dfxtp_1", "CLK", "CLK", "min_pulse_width", RISE)   # first point: 0.01 ns
    print(f"\ndfxtp_1 min_pulse_width CLK high at 0.5 ns: ours {got / NS if got is not None else None} ns, "
          f"kit 0.8333 ns (= 0.5 / 0.6, the full ramp); kit at 0.01 ns {kit / NS:.4f} ns")
    assert got is not None and math.isfinite(got) and 0 < got < 1 * NS, got


# ----------------------------------------------------------------------------- no ngspice below

def test_bad_inputs_are_named():
    cell = "dfrtp_4"
    arc = dict(pin="D", related_pin="CLK", timing_type="recovery_rising", table=RISE)
    with pytest.raises(DirectError, match=r"constrained pin D is not asynchronous"):
        direct_async_constraints(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), arc,
                                 [(0.01 * NS, 0.01 * NS)], "/nonexistent/never_made")
    missing = ROOT / "build" / "netlists" / "nope" / "nope.spice"
    arc = dict(pin="RESET_B", related_pin="CLK", timing_type="recovery_rising", table=RISE)
    with pytest.raises(DirectError, match=r"netlist not found: .*nope\.spice"):
        direct_async_constraints(missing, f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), arc,
                                 [(0.01 * NS, 0.01 * NS)], "/nonexistent/never_made")
    with pytest.raises(DirectError, match=r"netlist not found: .*nope\.spice"):
        direct_min_pulse_width(missing, f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), "RESET_B", FALL, "Q",
                               [0.01 * NS], "/nonexistent/never_made")
    with pytest.raises(DirectError, match=r"RESET_B.*inactive level"):
        direct_min_pulse_width(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell), "RESET_B",
                               RISE, "Q", [0.01 * NS], "/nonexistent/never_made")
    with pytest.raises(DirectError, match=r"fall_constraint: RESET_B falls, but its release"):
        direct_async_constraints(netlist(cell), f"sky130_fd_sc_hd__{cell}", CELLS[cell], record(cell),
                                 dict(arc, table=FALL), [(0.01 * NS, 0.01 * NS)], "/nonexistent/never_made")
    assert not Path("/nonexistent/never_made").exists()


def test_liberty_boolean():
    env = dict(A=1, B=0, C=1)
    for text, want in [("!A", 0), ("A'", 0), ("A B", 0), ("A&C", 1), ("A*B+C", 1), ("A|B", 1), ("!(A+B)", 0),
                       ("A^C", 0), ("(A^B)&!C", 0), ("1", 1), ("A B'", 1)]:
        assert bool_eval(parse_bool(text), env) == want, text
    with pytest.raises(DirectError):
        parse_bool("A & (B")


def test_scenarios_from_the_roles():
    """The scenario each arc takes from the roles alone (no simulation)."""
    def sc(cell, pin, rel, kind):
        from cellar_watch.independent import direct_checks as dc
        roles = Roles(CELLS[cell])
        s = constraint_scenario(roles, dict(pin=pin, related_pin=rel, timing_type=kind, table=RISE))
        sch = dc._Schedule(2e-9, 1e-11 / 0.6, 1e-11 / 0.6)
        ob = dc._observe(roles, s, sch, sch.H if s["setup_like"] else sch.H / 2, -sch.H / 2)
        return s["start"], ob["observed"], ob["outcome"], ob["branch"]

    assert sc("dfrtp_4", "RESET_B", "CLK", "recovery_rising") == ({"CLK": 0, "D": 1, "RESET_B": 0}, "Q", 1, "b")
    assert sc("dfrtp_4", "RESET_B", "CLK", "removal_rising") == ({"CLK": 0, "D": 1, "RESET_B": 0}, "Q", 0, "c")
    both = {"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 0}
    assert sc("dfbbp_1", "RESET_B", "SET_B", "non_seq_setup_rising") == (both, "Q", 1, "c")
    assert sc("dfbbp_1", "RESET_B", "SET_B", "non_seq_hold_rising") == (both, "Q", 0, "b")
    # SET_B released first while RESET_B holds the cell: Q falls at SET_B's own edge, so only the
    # final state shows the order (criterion (c) of docs/criteria.md, the code's branch 'a')
    assert sc("dfbbp_1", "SET_B", "RESET_B", "non_seq_setup_rising") == (both, "Q", 0, "a")
    assert sc("dfbbp_1", "SET_B", "RESET_B", "non_seq_hold_rising") == (both, "Q", 1, "c")
    assert sc("dfbbp_1", "SET_B", "CLK", "recovery_rising") == (
        {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 0}, "Q", 0, "b")
    p = pulse_scenario(Roles(CELLS["dfrtp_4"]), "RESET_B", FALL, "Q")
    assert p["kind"] == "asynchronous low pulse" and p["start"] == {"CLK": 0, "D": 1, "RESET_B": 1}
    assert pulse_scenario(Roles(CELLS["dfxtp_1"]), "CLK", FALL, "Q")["kind"] == "clock low pulse"


def test_independent_scenario_of_an_enable_pin():
    """The independent engine's own levels for edfxtp_1's DE (no characterisation code): E0
    loads the state opposite to D's level at the measured edge, D moves at E0f, and each
    outcome is a scenario of its own; without an outcome the arc is refused."""
    from cellar_watch.independent.direct_checks import DirectError, Roles, constraint_scenario
    cell = {"ports": ["CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"], "inputs": ["CLK", "D", "DE"],
            "outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"},
            "power": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}}
    roles = Roles(cell)
    arc = {"pin": "DE", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint"}
    sc1 = constraint_scenario(roles, dict(arc, outcome=1))
    assert sc1["start"]["DE"] == 1 and sc1["start"]["D"] == 0 and sc1["c_pre"]
    assert ("E0f", "D", 1) in sc1["r_events"] and ("E0f", "DE", 0) in sc1["r_events"]
    sc0 = constraint_scenario(roles, dict(arc, outcome=0))
    assert sc0["start"]["D"] == 1 and ("E0f", "D", 0) in sc0["r_events"]
    hold = constraint_scenario(roles, dict(arc, timing_type="hold_rising", table="fall_constraint", outcome=1))
    assert not hold["setup_like"] and hold["start"]["DE"] == 1
    with pytest.raises(DirectError, match="outcome"):
        constraint_scenario(roles, arc)
