"""The nine kit cells read through cellar_watch.liberty, checked against the kit's tt Liberty itself.

The reader's arc list of each cell (``read_cell_conventions``) is compared with an independent count
made here from the raw file text: a small brace-matching scan of the cell's group (strings and
comments skipped), each ``pin`` group's ``timing ()`` groups with their ``related_pin``,
``timing_type`` and the names of their table groups. Neither cellar_watch.liberty nor liberty-parser is
used for that side. Then the measured facts of the kit (no ``when``/``sdf_cond`` on any timing group,
clock gates with a statetable and an internal pin, the ff and latch groups) and the kit's constructs
that the model now carries (``related_output_pin``, ``statetable``, internal pins) written and read
back: a hand-written clock gate (tests/cases/liberty/clock_gate_small.lib) and the kit's cells.
"""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from cellar_watch import liberty as lib
from cellar_watch.kit import find_kit

CELLS = ("dfxtp_1", "dfrtp_4", "dfbbp_1", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlrtn_1", "dlclkp_4",
         "sdlclkp_2")
CLOCK_GATES = ("dlclkp_4", "sdlclkp_2")
CORNER = "tt_025C_1v80"
CASE = Path(__file__).parent / "cases" / "liberty" / "clock_gate_small.lib"
TABLE_KINDS = {k.value for k in lib.TableKind}
# timing groups per cell, as counted in the kit file (a guard that the scan below finds them at all)
ARC_TOTALS = {"dfxtp_1": 4, "dfrtp_4": 8, "dfbbp_1": 19, "sdfxtp_1": 8, "edfxtp_1": 6, "dlxtp_1": 5,
              "dlrtn_1": 9, "dlclkp_4": 4, "sdlclkp_2": 6}


def full(cell: str) -> str:
    return f"sky130_fd_sc_hd__{cell}"


# ------------------------------------------------------------------------------------------
# the independent side: a brace-matching scan of the raw text

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{};]', re.S)
_ATTR = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*:\s*("(?:[^"\\]|\\.)*"|[^;]*?)\s*;')
_HEAD = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$', re.S)


@dataclasses.dataclass
class RawGroup:
    name: str
    args: list[str]
    attrs: dict[str, list[str]]
    groups: list["RawGroup"]

    def sub(self, name: str) -> list["RawGroup"]:
        return [g for g in self.groups if g.name == name]

    def one(self, key: str) -> str | None:
        vals = self.attrs.get(key, [])
        assert len(vals) <= 1, (self.name, self.args, key, vals)
        return vals[0] if vals else None


def _unquote(s: str) -> str:
    s = s.strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _group_end(text: str, open_at: int) -> int:
    """Index just after the '}' that closes the '{' at ``open_at``."""
    depth = 0
    for m in _TOKEN.finditer(text, open_at):
        t = m.group()
        if t == "{":
            depth += 1
        elif t == "}":
            depth -= 1
            if depth == 0:
                return m.end()
    raise AssertionError(f"unbalanced braces after offset {open_at}")


def _scan(head: str, body: str) -> RawGroup:
    """A group from its head text (``pin ("CLK")``) and the text between its braces."""
    h = _HEAD.match(" ".join(head.split()))
    assert h, head
    args = [_unquote(a) for a in h.group(2).split(",")] if h.group(2).strip() else []
    groups, flat, pos = [], [], 0
    while True:
        m = next((t for t in _TOKEN.finditer(body, pos) if t.group() in ("{", "}", ";")), None)
        if m is None:
            flat.append(body[pos:])
            break
        if m.group() == "{":
            end = _group_end(body, m.start())
            sub_head = _TOKEN.sub(lambda t: "" if t.group().startswith("/*") else t.group(),
                                  body[pos:m.start()])
            groups.append(_scan(sub_head, body[m.end():end - 1]))
            pos = end
        else:                        # ';' ends an attribute (a '}' cannot occur at this depth)
            flat.append(body[pos:m.end()])
            pos = m.end()
    attrs: dict[str, list[str]] = {}
    for text in flat:
        text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
        for a in _ATTR.finditer(text):
            attrs.setdefault(a.group(1), []).append(_unquote(a.group(2)))
    return RawGroup(h.group(1), args, attrs, groups)


def raw_cell(text: str, cell: str) -> RawGroup:
    heads = list(re.finditer(r'\bcell\s*\(\s*"%s"\s*\)\s*\{' % re.escape(full(cell)), text))
    assert len(heads) == 1, f"{full(cell)}: {len(heads)} cell groups in the kit file"
    m = heads[0]
    end = _group_end(text, m.end() - 1)
    return _scan(text[m.start():m.end() - 1], text[m.end():end - 1])


def raw_arcs(cell: RawGroup) -> list[tuple[str, str, str, tuple[str, ...], RawGroup]]:
    """(pin, related_pin, timing_type, sorted table kinds, the timing group) per timing group."""
    out = []
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            kinds = tuple(sorted(g.name for g in t.groups if g.name in TABLE_KINDS))
            out.append((pin.args[0], t.one("related_pin"), t.one("timing_type") or "combinational",
                        kinds, t))
    return out


# ------------------------------------------------------------------------------------------
# fixtures: the kit file's text once, the reader's cache once per session

@pytest.fixture(scope="module")
def kit_lib() -> Path:
    return find_kit().liberty(CORNER)


@pytest.fixture(scope="module")
def raw(kit_lib) -> dict[str, RawGroup]:
    text = kit_lib.read_text()
    return {c: raw_cell(text, c) for c in CELLS}


@pytest.fixture(scope="module")
def conv(kit_lib, cache_dir) -> dict[str, lib.CellConventions]:
    return {c: lib.read_cell_conventions(kit_lib, full(c), cache_dir=cache_dir) for c in CELLS}


# ------------------------------------------------------------------------------------------
# the scanner itself, on a small text with the awkward parts

def test_raw_scan_of_a_small_text():
    text = '''library (x) {
      cell ("sky130_fd_sc_hd__dfxtp_1") {
        /* a comment with { and } */
        area : 1.0;
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("t") { values ("1, 2", \\
                                          "3, 4"); }
                cell_fall ("t") { values ("1, 2"); }
            }
            timing () { related_pin : "D"; rise_transition ("t") { values ("{"); } }
        }
        statetable ("CLK GATE", "M0") { table : "L L : - : L,H - : - : N"; }
      }
    }'''
    c = raw_cell(text, "dfxtp_1")
    assert c.one("area") == "1.0" and [g.name for g in c.groups] == ["pin", "statetable"]
    assert c.sub("statetable")[0].args == ["CLK GATE", "M0"]
    assert c.sub("statetable")[0].one("table") == "L L : - : L,H - : - : N"
    assert [a[:4] for a in raw_arcs(c)] == [("Q", "CLK", "rising_edge", ("cell_fall", "cell_rise")),
                                           ("Q", "D", "combinational", ("rise_transition",))]


# ------------------------------------------------------------------------------------------
# the reader's arcs against the raw count

@pytest.mark.parametrize("cell", CELLS)
def test_arcs_match_the_kit_file(cell, raw, conv):
    arcs = raw_arcs(raw[cell])
    assert len(arcs) == ARC_TOTALS[cell]
    want = Counter((p, r, tt) for p, r, tt, _, _ in arcs)
    got = Counter((a.pin, a.related_pin, a.timing_type.value) for a in conv[cell].arcs)
    assert got == want
    want_kinds: dict[tuple, list] = {}
    for p, r, tt, kinds, _ in arcs:
        want_kinds.setdefault((p, r, tt), []).append(kinds)
    got_kinds: dict[tuple, list] = {}
    for a in conv[cell].arcs:
        got_kinds.setdefault((a.pin, a.related_pin, a.timing_type.value), []).append(
            tuple(sorted(k.value for k in a.table_kinds)))
    assert {k: sorted(v) for k, v in got_kinds.items()} == {k: sorted(v) for k, v in want_kinds.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_timing_groups_carry_only_tables_and_no_condition(cell, raw, conv):
    for p, r, tt, kinds, t in raw_arcs(raw[cell]):
        assert "when" not in t.attrs and "sdf_cond" not in t.attrs, (cell, p, r, tt)
        assert kinds and [g.name for g in t.groups if g.name not in TABLE_KINDS] == [], (cell, p, r, tt)
    # the reader's related_output_pin follows the file's
    want = Counter((p, r, tt, t.one("related_output_pin")) for p, r, tt, _, t in raw_arcs(raw[cell]))
    got = Counter((a.pin, a.related_pin, a.timing_type.value, a.related_output_pin) for a in conv[cell].arcs)
    assert got == want


@pytest.mark.parametrize("cell", CELLS)
def test_pins_and_state_group_match_the_kit_file(cell, raw, conv):
    r, c = raw[cell], conv[cell]
    assert [(p.args[0], p.one("direction"), p.one("function"), p.one("state_function"),
             p.one("internal_node")) for p in r.sub("pin")] == \
        [(p.name, p.direction, p.function, p.state_function, p.internal_node) for p in c.pins]
    groups = [g for g in r.groups if g.name in ("ff", "latch", "statetable")]
    assert len(groups) == 1
    g = groups[0]
    assert (c.sequential.kind, list(c.sequential.names)) == (g.name, g.args)
    if g.name == "statetable":
        assert c.sequential.table == " ".join(g.one("table").split()) and c.sequential.attrs == ()
    else:
        assert dict(c.sequential.attrs) == {k: v[0] for k, v in g.attrs.items()}


# ------------------------------------------------------------------------------------------
# the measured facts

def test_clock_gates_have_a_statetable_and_an_internal_pin(raw, conv):
    for cell in CLOCK_GATES:
        r, c = raw[cell], conv[cell]
        assert not r.sub("ff") and not r.sub("latch") and len(r.sub("statetable")) == 1
        seq = c.sequential
        assert seq.kind == "statetable" and seq.get("clocked_on") is None
        assert seq.internal_nodes == ("M0",)
        assert seq.input_nodes == (("CLK", "GATE") if cell == "dlclkp_4" else ("CLK", "GATE", "SCE"))
        internal = [p for p in c.pins if p.direction == "internal"]
        assert [(p.name, p.internal_node) for p in internal] == [("M0", "M0")]
        assert c.pin("GCLK").state_function == "(CLK*M0)" and c.pin("GCLK").function is None
    assert conv["dlclkp_4"].sequential.table == "L L : - : L,L H : - : H,H - : - : N"


def test_dfxtp_1_clk_to_q_is_one_non_unate_rising_edge_arc(conv):
    q = [a for a in conv["dfxtp_1"].arcs if (a.pin, a.related_pin) == ("Q", "CLK")]
    assert len(q) == 1
    assert (q[0].timing_type, q[0].timing_sense) == ("rising_edge", "non_unate")
    assert set(q[0].table_kinds) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert len(q[0].table_kinds) == 4


def test_dfbbp_1_ff_group(conv):
    seq = conv["dfbbp_1"].sequential
    assert seq.kind == "ff"
    assert (seq.get("clear"), seq.get("preset"), seq.get("clear_preset_var1"),
            seq.get("clear_preset_var2")) == ("!RESET_B", "!SET_B", "H", "L")


def test_latches_have_a_latch_group(conv):
    for cell in ("dlxtp_1", "dlrtn_1"):
        seq = conv[cell].sequential
        assert seq.kind == "latch" and seq.get("enable") is not None and seq.get("data_in") == "D"
    for cell in set(CELLS) - set(CLOCK_GATES) - {"dlxtp_1", "dlrtn_1"}:
        assert conv[cell].sequential.kind == "ff"


def test_min_pulse_width_groups_name_their_output(conv):
    for cell in CELLS:
        for a in conv[cell].arcs:
            if a.timing_type == "min_pulse_width":
                assert conv[cell].pin(a.related_output_pin).direction == "output", (cell, a)
            else:
                assert a.related_output_pin is None, (cell, a)


# ------------------------------------------------------------------------------------------
# statetable and related_output_pin written and read back: the hand-written case

def test_clock_gate_case_round_trips():
    text = CASE.read_text()
    back = lib.read_liberty_file(CASE)
    assert lib.write_liberty(back) == text
    cell = back.cell("cw_dlclkp_1")
    assert cell.sequential == lib.Sequential("statetable", ("CLK GATE", "M0"), (),
                                             "L L : - : L,L H : - : H,H - : - : N")
    assert (cell.sequential.input_nodes, cell.sequential.internal_nodes) == (("CLK", "GATE"), ("M0",))
    m0, gclk = cell.pin("M0"), cell.pin("GCLK")
    assert (m0.direction, m0.internal_node, m0.function, m0.timings) == ("internal", "M0", None, ())
    assert (gclk.state_function, gclk.function) == ("(CLK*M0)", None)
    mpw = cell.pin("CLK").timings[0]
    assert (mpw.timing_type, mpw.related_output_pin, mpw.table("fall_constraint").values) == (
        "min_pulse_width", "GCLK", (2e-10, 3e-10))
    assert all(t.related_output_pin is None for p in cell.pins if p.name != "CLK" for t in p.timings)


def test_related_output_pin_is_written_right_after_related_pin():
    back = lib.read_liberty_file(CASE)
    text = lib.write_liberty(back)
    assert ('related_pin : "CLK";\n                related_output_pin : "GCLK";\n'
            '                timing_type : "min_pulse_width";\n') in text
    assert text.count("related_output_pin") == 1
    cell = back.cells[0]
    clk = cell.pin("CLK")
    plain = dataclasses.replace(clk, timings=(dataclasses.replace(clk.timings[0], related_output_pin=None),))
    cell = dataclasses.replace(cell, pins=tuple(plain if p.name == "CLK" else p for p in cell.pins))
    assert lib.write_liberty(dataclasses.replace(back, cells=(cell,))) == text.replace(
        '                related_output_pin : "GCLK";\n', "")


def test_merge_keeps_statetable_and_related_output_pin(tmp_path):
    a = lib.read_liberty_file(CASE)
    b = dataclasses.replace(a, cells=(dataclasses.replace(a.cells[0], name="cw_dlclkp_2"),))
    merged = lib.merge([CASE, b], "cw_both")
    assert [c.name for c in merged.cells] == ["cw_dlclkp_1", "cw_dlclkp_2"]
    for c in merged.cells:
        assert c.sequential == a.cells[0].sequential
        assert c.pin("CLK").timings[0].related_output_pin == "GCLK"
        assert c.pin("M0").internal_node == "M0"
    path = tmp_path / "both.lib"
    path.write_text(lib.write_liberty(merged))
    assert lib.write_liberty(lib.read_liberty_file(path)) == path.read_text()


def _with_cell(base: lib.Library, **changes) -> lib.Library:
    return dataclasses.replace(base, cells=(dataclasses.replace(base.cells[0], **changes),))


def test_statetable_faults_are_refused():
    base = lib.read_liberty_file(CASE)
    seq = base.cells[0].sequential
    with pytest.raises(lib.LibertyError, match="needs a table"):
        lib.Sequential("statetable", ("CLK GATE", "M0"))
    with pytest.raises(lib.LibertyError, match="an ff group cannot have a table"):
        lib.Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}, "L : - : L")
    bad_row = dataclasses.replace(seq, table="L L : - : L,L : - : H")
    with pytest.raises(lib.LibertyError, match=r"table row 'L : - : H' is not 2 input value"):
        lib.write_liberty(_with_cell(base, sequential=bad_row))
    bad_value = dataclasses.replace(seq, table="L Q : - : L")
    with pytest.raises(lib.LibertyError, match="table row"):
        lib.write_liberty(_with_cell(base, sequential=bad_value))
    no_node = dataclasses.replace(seq, names=("CLK GATE", "M1"))
    with pytest.raises(lib.LibertyError, match="internal node M1 is no internal pin"):
        lib.write_liberty(_with_cell(base, sequential=no_node))
    no_input = dataclasses.replace(seq, names=("CLK EN", "M0"))
    with pytest.raises(lib.LibertyError, match="input node EN is not a pin"):
        lib.write_liberty(_with_cell(base, sequential=no_input))
    cell = base.cells[0]
    clk = cell.pin("CLK")
    wrong_out = dataclasses.replace(clk, timings=(dataclasses.replace(clk.timings[0], related_output_pin="Q"),))
    with pytest.raises(lib.LibertyError, match="related_output_pin Q is not a pin"):
        lib.write_liberty(_with_cell(base, pins=tuple(wrong_out if p.name == "CLK" else p for p in cell.pins)))


def test_opensta_and_yosys_read_the_clock_gate_case(tmp_path):
    # OpenSTA and Yosys are required (.ci/run stops when one is missing): never skipped
    assert shutil.which("sta") and shutil.which("yosys"), "OpenSTA/Yosys not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {CASE}\nreport_lib_cell cw_clock_gate/cw_dlclkp_1\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"^\s*(Warning|Error)\b", out, re.M), out
    assert "M0 internal" in out and "width" in out and "combinational" in out
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {CASE}"],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "ERROR" not in out and "Warning" not in out, out


# ------------------------------------------------------------------------------------------
# the kit's own cells through the writer: conventions + reference tables -> Library -> text -> back

def kit_cell_library(kit_lib: Path, cell: str, cache_dir) -> lib.Library:
    conv = lib.read_cell_conventions(kit_lib, full(cell), cache_dir=cache_dir)
    tables = lib.read_reference_tables(kit_lib, full(cell), cache_dir=cache_dir)
    templates: dict[str, lib.Template] = {}
    timings: dict[str, list[lib.Timing]] = {}
    for a in conv.arcs:
        templates.setdefault(a.template, lib.Template(a.template, a.variables, a.index_1, a.index_2))
        timings.setdefault(a.pin, []).append(lib.Timing(
            a.related_pin, a.timing_type, a.timing_sense,
            tuple(tables[a.pin, a.related_pin, a.timing_type, k] for k in a.table_kinds),
            a.violation_delay_degrade_pct, a.related_output_pin))
    c = lib.Cell(full(cell), 10.0, conv.footprint, conv.sequential, conv.pg_pins,
                 [p.to_pin(None, timings.get(p.name, ())) for p in conv.pins])
    return lib.Library("cw_kit", lib.read_header(kit_lib, cache_dir=cache_dir),
                       lib.OperatingConditions(CORNER, 1, 1.8, 25),
                       {"VGND": 0, "VNB": 0, "VPB": 1.8, "VPWR": 1.8}, tuple(templates.values()), (c,))


@pytest.mark.parametrize("cell", CELLS)
def test_kit_cell_is_written_and_read_back(cell, kit_lib, cache_dir, raw, tmp_path):
    text = lib.write_liberty(kit_cell_library(kit_lib, cell, cache_dir))
    path = tmp_path / f"{cell}.lib"
    path.write_text(text)
    back = lib.read_liberty_file(path)
    assert lib.write_liberty(back) == text
    written = raw_cell(text, cell)
    assert Counter(a[:4] for a in raw_arcs(written)) == Counter(a[:4] for a in raw_arcs(raw[cell]))
    if cell in CLOCK_GATES:
        st = written.sub("statetable")[0]
        assert st.args == raw[cell].sub("statetable")[0].args
        assert st.one("table") == raw[cell].sub("statetable")[0].one("table")
        assert [(p.args[0], p.attrs) for p in written.sub("pin") if p.one("direction") == "internal"] == \
            [("M0", {"direction": ["internal"], "internal_node": ["M0"], "related_power_pin": ["VPWR"],
                     "related_ground_pin": ["VGND"]})]
