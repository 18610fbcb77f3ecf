"""One item among many: each check over several items (rows, pins, tables, kinds) fails when one
planted item is just past its limit while the rest are just inside, on each side of the limit and
for each term of the verdict (5 %, the 2 ps floor, 5 ps, the capacitance's 1 %, a G3 figure);
only the gate of the planted item fails, wherever the item stands in the list."""
from types import SimpleNamespace

import pytest

from cellar_watch import liberty as lib
from cellar_watch import limits
from cellar_watch import signoff
from cellar_watch.signoff import _row, _same, gates

PS, FF, NS = 1e-12, 1e-15, 1e-9


def delay_row(i, value, ref, table="cell_rise", arc="Q rising_edge from CLK"):
    return _row(f"c {arc} {table} {i}", f"c {arc} {table}", value, ref, gates.delay_agrees,
                point="p", arc=arc, cell="c")


def constraint_row(i, value, ref, table="rise_constraint", arc="D setup_rising from CLK"):
    return _row(f"c {arc} {table} {i}", f"c {arc} {table}", value, ref, gates.constraint_agrees,
                point="p", arc=arc, cell="c")


def cap_row(pin, kind, value, ref):
    return _row(f"c {pin} {kind}", f"c {pin} {kind}", value, ref, gates.pin_cap_agrees, point="p",
                pin_cap=True, cell="c")


def sense_row(value, ref="non_unate", arc="Q rising_edge from CLK"):
    return _row(f"c {arc} timing_sense", f"c {arc} timing_sense", value, ref, _same, point="p",
                arc_kind=True, arc=arc, cell="c")


def inside_rows():
    """Every kind, every row just inside its own term (and just inside on the other side too)."""
    return ([delay_row(0, 400 * PS * 1.0499, 400 * PS), delay_row(1, 400 * PS * 0.9501, 400 * PS),
             delay_row(2, 20 * PS + 1.99 * PS, 20 * PS, "cell_fall"), delay_row(3, 20 * PS - 1.99 * PS, 20 * PS, "cell_fall"),
             constraint_row(0, 30 * PS + 4.99 * PS, 30 * PS), constraint_row(1, 300 * PS - 4.99 * PS, 300 * PS),
             cap_row("D", "rise_capacitance", 1.7 * FF * 1.0099, 1.7 * FF),
             cap_row("CLK", "fall_capacitance", 1.8 * FF * 0.9901, 1.8 * FF),
             sense_row("non_unate")])


#: (row id, value just past its term above, just past below)
PLANTS = {
    "c Q rising_edge from CLK cell_rise 0": (400 * PS * 1.0501, 400 * PS * 0.9499),          # 5 %
    "c Q rising_edge from CLK cell_fall 2": (20 * PS + 2.01 * PS, 20 * PS - 2.01 * PS),      # 2 ps floor
    "c D setup_rising from CLK rise_constraint 1": (300 * PS + 5.01 * PS, 300 * PS - 5.01 * PS),  # 5 ps
    "c D rise_capacitance": (1.7 * FF * 1.0101, 1.7 * FF * 0.9899),                          # 1 %
    "c Q rising_edge from CLK timing_sense": ("positive_unate", "negative_unate"),
}
AGREES = {"cell_rise": gates.delay_agrees, "cell_fall": gates.delay_agrees, "rise_constraint": gates.constraint_agrees,
          "rise_capacitance": gates.pin_cap_agrees, "timing_sense": _same}


def planted(rows, rid, value):
    kind = rid.split()[-2] if rid.split()[-1].isdigit() else rid.split()[-1]
    return [dict(r, value=value, ok=bool(AGREES[kind](value, r["direct"]))) if r["row"] == rid else r for r in rows]


def test_all_inside_every_gate_passes():
    gs = signoff.worst_gates(inside_rows(), "G7 p")
    assert gs and all(g.passed for g in gs), [(g.name, g.detail) for g in gs if not g.passed]
    assert {g.name for g in gs} == {f"G7 p {r['kind']}" for r in inside_rows()}


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
@pytest.mark.parametrize("side", [0, 1], ids=["above", "below"])
@pytest.mark.parametrize("rid", list(PLANTS))
def test_one_row_past_fails_only_its_gate(rid, side, reverse):
    rows = planted(inside_rows(), rid, PLANTS[rid][side])
    if reverse:
        rows = rows[::-1]
    gs = {g.name: g for g in signoff.worst_gates(rows, "G7 p")}
    kind = next(r["kind"] for r in rows if r["row"] == rid)
    failing = [n for n, g in gs.items() if not g.passed]
    assert failing == [f"G7 p {kind}"], failing
    g = gs[f"G7 p {kind}"]
    assert g.model == ("c", "p", None if "capacitance" in kind else kind.split(" ", 1)[1].rsplit(" ", 1)[0])


def test_worst_gates_chooses_the_rule_by_kind():
    """19 ps off 400 ps passes a delay (4.75 % < 5 %) and would fail a constraint's 5 ps; 4.99 ps off
    30 ps passes a constraint (16.6 %) and would fail a delay's 5 %; 3 % off a capacitance fails
    (1 %) and would pass a delay's 5 %."""
    rows = [delay_row(0, 419 * PS, 400 * PS), constraint_row(0, 34.99 * PS, 30 * PS)]
    assert all(g.passed for g in signoff.worst_gates(rows, "G4 p"))
    g = signoff.worst_gates([cap_row("D", "rise_capacitance", 1.03 * FF, 1.0 * FF)], "G7 p")[0]
    assert not g.passed and g.measured == pytest.approx(0.03)
    g = signoff.worst_gates([constraint_row(0, 35.01 * PS, 30 * PS)], "G4 p")[0]
    assert not g.passed and g.measured == pytest.approx(5.01 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_gate_measures_the_largest_difference(reverse):
    rows = [constraint_row(0, 31 * PS, 30 * PS), constraint_row(1, 27 * PS, 30 * PS), constraint_row(2, 30.5 * PS, 30 * PS)]
    rows = rows[::-1] if reverse else rows
    g = gates.worst_gate("g", rows, gates.constraint_agrees, "5 ps")
    assert g.passed and g.measured == pytest.approx(3 * PS)
    rel = [delay_row(0, 104 * PS, 100 * PS), delay_row(1, 97 * PS, 100 * PS), delay_row(2, 202 * PS, 200 * PS)]
    rel = rel[::-1] if reverse else rel
    g = gates.worst_gate("g", rel, gates.delay_agrees, "5 %", relative=True)
    assert g.passed and g.measured == pytest.approx(0.04)


def test_worst_gate_with_no_rows_fails():
    assert not gates.worst_gate("g", [], gates.delay_agrees, "5 %").passed


# ---- pin capacitances: one pin of several --------------------------------------------------------

def _cell(caps):
    pins = tuple(lib.Pin(name, "input", capacitance=c, rise_capacitance=r, fall_capacitance=f)
                 for name, (c, r, f) in caps.items())
    return lib.Cell("x", 1.0, None, None, (), pins)


REF = {("CLK", "capacitance"): 1.8 * FF, ("CLK", "rise_capacitance"): 1.85 * FF, ("CLK", "fall_capacitance"): 1.75 * FF,
       ("D", "capacitance"): 1.7 * FF, ("D", "rise_capacitance"): 1.72 * FF, ("D", "fall_capacitance"): 1.68 * FF,
       ("RESET_B", "capacitance"): 1.5 * FF, ("RESET_B", "rise_capacitance"): 1.55 * FF,
       ("RESET_B", "fall_capacitance"): 1.45 * FF}


@pytest.mark.parametrize("factor", [1.0101, 0.9899], ids=["above", "below"])
@pytest.mark.parametrize("planted_at", sorted(REF))
def test_pin_cap_rows_one_pin_past(planted_at, factor):
    vals = {k: v * (1.0099 if i % 2 else 0.9901) for i, (k, v) in enumerate(sorted(REF.items()))}
    vals[planted_at] = REF[planted_at] * factor
    caps = {pin: (vals[(pin, "capacitance")], vals[(pin, "rise_capacitance")], vals[(pin, "fall_capacitance")])
            for pin in ("CLK", "D", "RESET_B")}
    rows = signoff.pin_cap_rows(_cell(caps), "x", "p", REF)
    assert len(rows) == len(REF)
    assert [r["row"] for r in rows if not r["ok"]] == [f"x {planted_at[0]} {planted_at[1]}"]
    gs = [g for g in signoff.worst_gates(rows, "G7 p") if not g.passed]
    assert [g.name for g in gs] == [f"G7 p x {planted_at[0]} {planted_at[1]}"]


# ---- G3: one table of several, each against its own figure --------------------------------------

def _arc(pin, related, tt, kinds):
    return SimpleNamespace(pin=pin, related_pin=related, timing_type=lib.TimingType(tt),
                           table_kinds=tuple(lib.TableKind(k) for k in kinds))


IX1, IX2 = (0.01 * NS, 0.5 * NS, 1.5 * NS), (0.5 * FF, 10 * FF, 50 * FF)
CIX = (0.01 * NS, 0.5 * NS, 1.5 * NS)
TABLES = {   # (pin, related, timing_type, table): (kit reference values 3x3, figure the table is judged at)
    ("Q", "CLK", "rising_edge", "cell_rise"): ([[300, 320, 350], [330, 360, 390], [410, 440, 480]], 0.10),
    ("Q", "CLK", "rising_edge", "rise_transition"): ([[40, 60, 90], [45, 65, 95], [70, 85, 120]], 0.20),
    ("D", "CLK", "setup_rising", "rise_constraint"): ([[150, 170, 200], [160, 190, 230], [220, 260, 310]], 0.20),
    ("D", "CLK", "hold_rising", "fall_constraint"): ([[-120, -110, -90], [-130, -105, -80], [-150, -140, -100]], 0.10),
}


def _g3_case(monkeypatch, errors: dict):
    """A characterisation whose every table differs from the kit by its relative error in
    ``errors`` (the same at each of the 9 points); G3 on it, extracted."""
    arcs, ref = {}, {}
    by_arc = {}
    for (pin, rel, tt, kind), (vals, _) in TABLES.items():
        by_arc.setdefault((pin, rel, tt), []).append(kind)
    for (pin, rel, tt), kinds in by_arc.items():
        a = _arc(pin, rel, tt, kinds)
        delay = tt == "rising_edge"
        ix2 = IX2 if delay else CIX
        tables = {}
        for k in kinds:
            vals = [[v * PS for v in row] for row in TABLES[(pin, rel, tt, k)][0]]
            e = errors.get((pin, rel, tt, k), 0.0)
            floor = 0.0 if delay else limits.G3_CONSTRAINT_FLOOR_S
            tables[k] = [[v + e * max(abs(v), floor) for v in row] for row in vals]
            ref[(pin, rel, lib.TimingType(tt), lib.TableKind(k))] = SimpleNamespace(index_1=IX1 if delay else CIX,
                                                                                    index_2=ix2, values=vals)
        arcs[f"{pin}_{rel}_{tt}"] = SimpleNamespace(arc=a, index_1=IX1 if delay else CIX, index_2=ix2, tables=tables)
    monkeypatch.setattr(signoff, "_reference", lambda ctx, cell: ref)
    c = SimpleNamespace(cell="c", point=SimpleNamespace(name="tt_025C_1v80"), arcs=arcs, sample=False)
    gs, _ = signoff.g3(None, c, "extracted")
    return {g.name.split(" ", 3)[3]: g for g in gs}


def test_g3_all_tables_just_inside_their_figures(monkeypatch):
    gs = _g3_case(monkeypatch, {k: fig - 1e-4 for k, (_, fig) in TABLES.items()})
    assert len(gs) == len(TABLES) and all(g.passed for g in gs.values()), {n: g.detail for n, g in gs.items()}
    gs = _g3_case(monkeypatch, {k: -(fig - 1e-4) for k, (_, fig) in TABLES.items()})
    assert all(g.passed for g in gs.values())


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("planted_at", list(TABLES), ids=lambda k: f"{k[2]}-{k[3]}")
def test_g3_one_table_past_its_figure(monkeypatch, planted_at, sign):
    errors = {k: sign * (fig - 1e-4) for k, (_, fig) in TABLES.items()}
    errors[planted_at] = sign * (TABLES[planted_at][1] + 1e-4)
    gs = _g3_case(monkeypatch, errors)
    pin, rel, tt, kind = planted_at
    failing = [n for n, g in gs.items() if not g.passed]
    assert failing == [f"{pin} {tt} from {rel} {kind}"], {n: gs[n].detail for n in failing}
    g = gs[failing[0]]
    assert g.model == ("c", "tt_025C_1v80", f"{pin} {tt} from {rel}") and g.accuracy
    assert g.measured == pytest.approx(TABLES[planted_at][1] + 1e-4)
