"""OpenSTA on any Liberty: read it clean, time a pair of flops, read CLK->Q and setup/hold back.

Python speaks SI (seconds, farads).  The rendered Tcl says ``set_cmd_units -time ns
-capacitance pF`` right after reading the Liberty, so every number crosses the boundary in
ns/pF whatever units the Liberty itself declares.

Each call renders one template of ``cellar_watch/templates/sta_*.tcl`` into the caller's run
folder, runs ``sta`` there and keeps the script, its parameters and the log beside each other.
Any ``Warning NNNN:`` or ``Error:`` line, a non-zero exit (OpenSTA segfaults on a ``function``
naming an unknown pin) or a script that did not reach its last line is a StaError.

How values are read back (and why):

* CLK->Q (``sta_clk_to_q``): ``find_timing_paths -from [get_clocks clk] -rise_to|-fall_to
  [get_ports q] -unconstrained -path_delay max``; the delay is the ``arrival`` property of the
  path's last point and the transition the ``Slew =`` of ``report_dcalc`` for the CLK->Q arc
  (Q's ``slew_max_rise|fall`` property is the worst over every arc into Q: on a flop with an
  open RESET_B it was the clear arc's, e.g. 51.519 ps against CLK->Q's 47.407 ps on the
  kit's dfrtp_4).  The
  clock rises at 0 and falls at half the period, so the arrival is the delay from the RISING edge:
  a ``falling_edge`` arc reads half a period later, and an edge with no path is None.  The
  properties print 6 decimals of ns (1e-15 s); ``report_checks -format json`` was not used since
  it prints only 4 significant digits.
* setup/hold (``sta_constraints``, ``sta_flop_pair``): ``report_checks -path_delay max|min
  -rise_to|-fall_to <D pin> -format full -digits 6``, parsing the ``library setup time`` /
  ``library hold time`` line and the capture clock edge: the check OpenSTA really applies, and a
  check against the falling clock edge is not a ``*_rising`` value (None).

Several libraries defining one cell (``sta_library_binding``), measured on OpenSTA 3.1: an
instance is linked to the cell of the FIRST library read that defines it and timed with the tables
of the LAST one read (Warnings 1110/1111 name where the later cell differs).  The synthetic
dfxtp_1 read before the kit's Liberty is timed with the kit's tables, read after it with its own
(tests/test_g12.py): a design reads the kit's Liberty first and the written library after it.

Asynchronous pins (clear/preset), measured on OpenSTA 3.1:

* clear/preset arcs (``sta_async_delay``) are timed only with ``sta_preset_clear_arcs_enabled``
  (set in sta_design.tcl).  OpenSTA follows the arc's timing_sense: a clear arc RESET_B->Q
  written positive_unate is timed RESET_B fall -> Q fall; written negative_unate it is timed
  RESET_B RISE -> Q fall instead, and no path RESET_B fall -> Q is left.  Which (related edge,
  pin edge) pairs OpenSTA times is returned beside the values.  The output transition is read
  from ``report_dcalc`` of the arc: the pin's slew_max_* property is the worst over every arc
  into the pin, so on a flop it would be CLK->Q's whenever that is slower.
* recovery/removal (``sta_recovery_removal``): ``report_checks`` shows them only with
  ``sta_recovery_removal_checks_enabled``; the ``library recovery|removal time`` line is read
  as for setup/hold.
* min_pulse_width (``sta_min_pulse_width``): OpenSTA checks a pulse width only on a pin a clock
  arrives at; on an asynchronous pin driven as data it checks nothing and says nothing.  The
  function therefore puts the clock on the pin under test and reads ``report_check_types
  -min_pulse_width -verbose``: ``required pulse width (high)`` is the rise_constraint table at
  the pin's transition, ``(low)`` the fall_constraint.
* non_seq_setup_rising / non_seq_hold_rising (``sta_non_seq``): read and checked by OpenSTA
  when a clock arrives at the related pin; ``report_checks`` prints ``library non-sequential
  setup|hold time``.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from collections.abc import Iterable
from pathlib import Path

from cellar_watch.tools import ToolError
from cellar_watch.decks.render import write_run

STA = "sta"

_BAD_LINE = re.compile(r"^\s*(Warning|Error)\b[^:]*:")
_WARNING_NO = re.compile(r"^\s*Warning (\d+):")
_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

TEMPLATES = Path(__file__).resolve().parent / "templates"

# checks whose ``library ... time`` line ReportPath prints negated (max / setup-like)
_MAX_CHECKS = ("setup", "recovery", "non-sequential setup")
_EDGES = ("rise", "fall")


def _template(name: str) -> Path:
    return TEMPLATES / name


class StaError(ToolError):
    """OpenSTA warned, failed or crashed; carries the offending lines and the script."""


# --------------------------------------------------------------------------- helpers

def _tcl_word(text: str | Path) -> str:
    """One Tcl word holding ``text`` verbatim."""
    text = str(text)
    if re.fullmatch(r"[A-Za-z0-9_./+:=,-]+", text):
        return text
    return "".join("\\" + ch if not ch.isalnum() and ch not in "_./+:=,-" else ch for ch in text)


def _libs(liberty_paths: str | Path | Iterable[str | Path]) -> list[Path]:
    if isinstance(liberty_paths, (str, Path)):
        liberty_paths = [liberty_paths]
    libs = [Path(p).resolve() for p in liberty_paths]
    if not libs:
        raise ValueError("no Liberty given")
    for lib in libs:
        if not lib.is_file():
            raise FileNotFoundError(f"Liberty not found: {lib}")
    return libs


def _positive(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def _ns(seconds: float) -> str:
    return f"{seconds * 1e9:.12g}"


def _pf(farads: float) -> str:
    return f"{farads * 1e12:.12g}"


def _verilog_ident(name: str) -> str:
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        raise ValueError(f"not a plain Verilog identifier: {name!r}")
    return name


def _write_netlist(run_dir: Path, name: str, top: str, ports: list[tuple[str, str]],
                   instances: list[tuple[str, str, dict[str, str]]], wires: list[str] = ()) -> Path:
    """A flat structural Verilog netlist; ports are (direction, name)."""
    lines = [f"module {top} ({', '.join(p for _, p in ports)});"]
    lines += [f"  {direction} {port};" for direction, port in ports]
    lines += [f"  wire {w};" for w in wires]
    for cell, inst, conns in instances:
        pins = ", ".join(f".{_verilog_ident(pin)}({net})" for pin, net in conns.items())
        lines.append(f"  {_verilog_ident(cell)} {inst} ({pins});")
    lines.append("endmodule")
    path = run_dir / name
    path.write_text("\n".join(lines) + "\n")
    return path


def _design(libs: list[Path], verilog: Path, top: str, period_s: float, clk_slew_s: float) -> dict:
    """Parameters of sta_design.tcl: the libraries, the linked netlist and the clock."""
    period_s = _positive("period_s", period_s)
    return {"liberty_files": " ".join(_tcl_word(p) for p in libs), "verilog": _tcl_word(verilog.name),
            "top": top, "period_ns": _ns(period_s), "half_period_ns": _ns(period_s / 2),
            "clk_slew_ns": _ns(_positive("clk_slew_s", clk_slew_s))}


def _run_sta(run_dir: Path, name: str, template: str, params: dict, design: dict | None = None,
             allow: tuple[int, ...] = ()) -> list[str]:
    """Render ``template`` into ``run_dir/name`` (and sta_design.tcl, which it sources, from
    ``design``), run OpenSTA on it, return stdout lines.  ``allow``: numbers of ``Warning NNNN:``
    lines this run expects (kept in the log, not an error); every other Warning or Error line is."""
    exe = shutil.which(STA)
    if exe is None:
        raise StaError(f"OpenSTA ({STA!r}) is not on PATH")
    if design is not None:
        write_run(run_dir, "sta_design.tcl", _template("sta_design.tcl"), design)
    script = write_run(run_dir, name, _template(template), params)
    log = script.with_suffix(".log")
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", script.name], cwd=run_dir,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(proc.stdout + (f"\n--- stderr ---\n{proc.stderr}" if proc.stderr else ""))
    lines = proc.stdout.splitlines()
    bad = [ln for ln in lines + proc.stderr.splitlines() if _BAD_LINE.match(ln) and not _allowed(ln, allow)]
    if proc.returncode < 0:
        raise StaError(f"OpenSTA killed by signal {-proc.returncode}", bad, script, log)
    if bad:
        raise StaError("OpenSTA warned or failed", bad, script, log)
    if proc.returncode != 0:
        raise StaError(f"OpenSTA exited with {proc.returncode}", proc.stderr.splitlines()[-5:],
                       script, log)
    if "CW-OK" not in lines:
        raise StaError("OpenSTA stopped before the end of the script", lines[-5:], script, log)
    return lines


def _allowed(line: str, allow: tuple[int, ...]) -> bool:
    m = _WARNING_NO.match(line)
    return m is not None and int(m.group(1)) in allow


def _blocks(lines: list[str]) -> dict[str, list[str]]:
    """The text between ``CW-BEGIN <name>`` and ``CW-END`` markers, by name."""
    out, name = {}, None
    for line in lines:
        if line.startswith("CW-BEGIN "):
            name = line[len("CW-BEGIN "):].strip()
            out[name] = []
        elif line.strip() == "CW-END":
            name = None
        elif name is not None:
            out[name].append(line)
    return out


def _values(lines: list[str]) -> dict[str, float | None]:
    """``CW <key> <value ns>`` lines as seconds (NONE -> None)."""
    out = {}
    for line in lines:
        parts = line.split()
        if len(parts) == 3 and parts[0] == "CW":
            out[parts[1]] = None if parts[2] == "NONE" else float(parts[2]) * 1e-9
    return out


def parse_check(lines: list[str]) -> dict | None:
    """One ``report_checks -format full`` path (ns) -> dict in seconds, or None if no path.

    Keys: arrival, required, slack, check ('setup'|'hold'|'recovery'|'removal'|
    'non-sequential setup'|'non-sequential hold', as OpenSTA words it), library_time (the check's
    table value as in the Liberty: setup time positive when D must come early, hold time with
    its own sign), launch_edge and capture_edge ('rise'|'fall'), data_edge ('rise'|'fall'),
    endpoint (pin name).
    """
    text = "\n".join(lines)
    if "No paths found." in text or not text.strip():
        return None

    def first(pattern: str) -> re.Match:
        m = re.search(pattern, text, re.M)
        if m is None:
            raise StaError(f"cannot find {pattern!r} in the path report", lines[:40])
        return m

    arrival_m = first(rf"^\s*{_NUM}\s+data arrival time\s*$")
    required = float(first(rf"^\s*{_NUM}\s+data required time\s*$").group(1))
    slack = float(first(rf"^\s*{_NUM}\s+slack \((?:MET|VIOLATED)\)").group(1))
    lib_m = first(rf"^\s*{_NUM}\s+{_NUM}\s+library ([a-z][a-z -]*?) time\s*$")
    check = lib_m.group(3)
    shown = float(lib_m.group(1))
    # ReportPath shows -margin for max (setup-like) checks and +margin for min (hold-like).
    library_time = -shown if check in _MAX_CHECKS else shown
    before, after = text[:arrival_m.start()], text[arrival_m.end():]
    edges_before = re.findall(r"clock \S+ \((rise|fall) edge\)", before)
    edges_after = re.findall(r"clock \S+ \((rise|fall) edge\)", after)
    data = re.findall(rf"^\s*(?:{_NUM}\s+)+([\^v])\s+(\S+)\s", before, re.M)
    if not edges_before or not edges_after or not data:
        raise StaError("cannot read clock edges or the endpoint from the path report", lines[:40])
    return {
        "arrival": float(arrival_m.group(1)) * 1e-9,
        "required": required * 1e-9,
        "slack": slack * 1e-9,
        "check": check,
        "library_time": library_time * 1e-9,
        "launch_edge": edges_before[0],
        "capture_edge": edges_after[0],
        "data_edge": "rise" if data[-1][-2] == "^" else "fall",
        "endpoint": data[-1][-1],
    }


_DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")


def parse_dcalc(lines: list[str]) -> dict[tuple[str, str], dict[str, float]]:
    """``report_dcalc`` text -> {(from edge, to edge): {'delay': s, 'transition': s}}.

    Several arcs for one edge pair (``when`` conditions) keep the largest of each, as
    OpenSTA's max analysis does.
    """
    out: dict[tuple[str, str], dict[str, float]] = {}
    key = None
    for line in lines:
        m = _DCALC_ARC.match(line)
        if m:
            key = ("rise" if m.group(2) == "^" else "fall", "rise" if m.group(4) == "^" else "fall")
            out.setdefault(key, {})
            continue
        m = re.match(rf"^(Delay|Slew) = {_NUM}\s*$", line)
        if m and key is not None:
            name = "delay" if m.group(1) == "Delay" else "transition"
            value = float(m.group(2)) * 1e-9
            out[key][name] = max(value, out[key].get(name, value))
    bad = [k for k, v in out.items() if set(v) != {"delay", "transition"}]
    if bad:
        raise StaError(f"report_dcalc gave no Delay or Slew for arcs {bad}", lines[:40])
    return out


# --------------------------------------------------------------------------- API

def sta_read(liberty_paths, run_dir) -> None:
    """G1 part 1: OpenSTA reads every Liberty without a Warning or Error line."""
    run_dir = Path(run_dir)
    libs = _libs(liberty_paths)
    _run_sta(run_dir, "sta_read.tcl", "sta_read.tcl",
             {"liberty_files": " ".join(_tcl_word(p) for p in libs)})


def sta_link(liberty_paths, verilog, top: str, cell: str, run_dir, period_s: float = 100e-9,
             clk_slew_s: float = 100e-12) -> int:
    """G2: OpenSTA reads the Liberty and links ``verilog`` (a netlist Yosys wrote, port clk the
    clock) with no Warning or Error; the number of ``cell`` instances it linked."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_paths)
    local = run_dir / Path(verilog).name
    if Path(verilog).resolve() != local.resolve():
        local.write_text(Path(verilog).read_text())
    lines = _run_sta(run_dir, "sta_link.tcl", "sta_link.tcl", {"cell": cell},
                     _design(libs, local, top, period_s, clk_slew_s))
    counts = [int(ln.split()[1]) for ln in lines if ln.startswith("CW-INSTANCES ")]
    if len(counts) != 1:
        raise StaError("OpenSTA printed no instance count", lines[-5:], run_dir / "sta_link.tcl",
                       run_dir / "sta_link.log")
    return counts[0]


def sta_flop_pair(liberty_paths, cell: str, run_dir, period_s: float = 100e-9, *,
                  clk_slew_s: float = 100e-12, in_slew_s: float = 100e-12,
                  out_load_f: float = 1e-15, clk_pin: str = "CLK", d_pin: str = "D",
                  q_pin: str = "Q", case: dict[str, int] | None = None) -> dict:
    """G1 part 2: din -> ff1 -> ff2 -> dout, one propagated clock; ff1->ff2 setup and hold.

    ``case``: other input pins of both flops, each on a port of its own held constant by
    set_case_analysis (a scan flop's SCE 0 for the functional path through D, SCE 1 and D 0 for
    the scan path through SCD).

    Returns {'setup': check, 'hold': check, 'period': period_s, 'log': Path}; each check is
    parse_check()'s dict (slack, required, arrival, library_time, ... in seconds) or None
    when OpenSTA found no such path.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_paths)
    period_s = _positive("period_s", period_s)
    case = dict(case or {})
    for pin, v in case.items():
        if v not in (0, 1) or pin in (clk_pin, d_pin, q_pin):
            raise StaError(f"case analysis {pin}={v!r}: a constant 0/1 on a pin other than clock, data and output")
    side = {pin: f"c_{_verilog_ident(pin).lower()}" for pin in case}
    top = "cw_flop_pair"
    verilog = _write_netlist(
        run_dir, "flop_pair.v", top,
        [("input", "clk"), ("input", "din"), ("output", "dout")] + [("input", n) for n in side.values()],
        [(cell, "ff1", {clk_pin: "clk", d_pin: "din", q_pin: "n1", **side}),
         (cell, "ff2", {clk_pin: "clk", d_pin: "n1", q_pin: "dout", **side})],
        wires=["n1"])
    lines = _run_sta(run_dir, "sta_flop_pair.tcl", "sta_flop_pair.tcl", {
        "cell": cell,
        "in_slew_ns": _ns(_positive("in_slew_s", in_slew_s)),
        "out_load_pf": _pf(_positive("out_load_f", out_load_f)),
        "clk_pin": _verilog_ident(clk_pin),
        "d_pin": _verilog_ident(d_pin),
        "case_analysis": "\n".join(f"set_case_analysis {case[p]} [get_ports {n}]" for p, n in side.items())
                         or "# no case analysis",
    }, _design(libs, verilog, top, period_s, clk_slew_s))
    blocks = _blocks(lines)
    return {"setup": parse_check(blocks.get("setup", [])),
            "hold": parse_check(blocks.get("hold", [])),
            "period": period_s,
            "log": run_dir / "sta_flop_pair.log"}


#: the Warnings OpenSTA prints when a later library defines a cell an earlier one already defines
#: with other ports (1110) or other timing groups (1111): it keeps the earlier cell for linking
#: and only maps the later one onto it; expected in sta_library_binding, an error everywhere else
CELL_MAP_WARNINGS = (1110, 1111)


def sta_library_binding(liberty_paths, pairs: dict[str, dict], run_dir, period_s: float = 100e-9, *,
                        clk_slew_s: float = 100e-12, in_slew_s: float = 100e-12,
                        out_load_f: float = 1e-15) -> dict:
    """G1: which library OpenSTA binds each flop to when several libraries define the cell, read
    in the order given, and the setup and hold times it then applies.

    ``pairs``: {key: {'cell', 'clk_pin', 'd_pin', 'q_pin', 'case'}}, each a flop pair as
    sta_flop_pair builds it (din_<i> -> ff1_<i> -> ff2_<i> -> dout_<i>, its own ports, one clock
    for all), all in one netlist and one OpenSTA run.  Returns {key: {'library': {'ff1': file,
    'ff2': file} (the Liberty file of the library each instance is bound to, as OpenSTA reports
    it), 'clk_to_q': {'rise': s, 'fall': s} (the arrival at dout_<i> after the rising clock
    edge: ff2's CLK->Q into the output load; None where no such path), 'setup rise', 'setup
    fall', 'hold rise', 'hold fall': the check at ff2's data pin for that data edge}} with
    parse_check()'s dicts (None where no such path).  Warnings CELL_MAP_WARNINGS are
    expected (the cells of the later libraries differ); any other Warning or Error line is a
    StaError.

    Measured on OpenSTA 3.1: an instance is linked to the cell of the FIRST library read that
    defines it (which pins and checks it has, the 'library' returned here), and timed with the
    tables of the LAST library read that defines it (each later library's cell is mapped onto
    the linked one; an arc the last one lacks keeps the linked cell's table).
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_paths)
    if not pairs:
        raise ValueError("no flop pair given")
    ports, instances, wires, cases, rows = [("input", "clk")], [], [], [], []
    for i, (key, pr) in enumerate(pairs.items()):
        clk_pin, d_pin, q_pin = (_verilog_ident(pr[k]) for k in ("clk_pin", "d_pin", "q_pin"))
        case = dict(pr.get("case") or {})
        for pin, v in case.items():
            if v not in (0, 1) or pin in (clk_pin, d_pin, q_pin):
                raise StaError(f"case analysis {pin}={v!r}: a constant 0/1 on a pin other than clock, data and output")
        side = {pin: f"c{i}_{_verilog_ident(pin).lower()}" for pin in case}
        ports += [("input", f"din_{i}"), ("output", f"dout_{i}")] + [("input", n) for n in side.values()]
        wires.append(f"n_{i}")
        instances += [(pr["cell"], f"ff1_{i}", {clk_pin: "clk", d_pin: f"din_{i}", q_pin: f"n_{i}", **side}),
                      (pr["cell"], f"ff2_{i}", {clk_pin: "clk", d_pin: f"n_{i}", q_pin: f"dout_{i}", **side})]
        cases += [f"set_case_analysis {case[p]} [get_ports {n}]" for p, n in side.items()]
        rows.append(f"{i} {clk_pin} {d_pin}")
    top = "cw_library_binding"
    verilog = _write_netlist(run_dir, "library_binding.v", top, ports, instances, wires)
    lines = _run_sta(run_dir, "sta_library_binding.tcl", "sta_library_binding.tcl", {
        "in_slew_ns": _ns(_positive("in_slew_s", in_slew_s)),
        "out_load_pf": _pf(_positive("out_load_f", out_load_f)),
        "case_analysis": "\n".join(cases) or "# no case analysis",
        "pairs": " ".join(rows),
    }, _design(libs, verilog, top, period_s, clk_slew_s), allow=CELL_MAP_WARNINGS)
    script, log = run_dir / "sta_library_binding.tcl", run_dir / "sta_library_binding.log"
    bound: dict[str, str] = {}
    for line in lines:
        if line.startswith("CW-LIB "):
            parts = line.split(" ", 2)
            if len(parts) != 3 or parts[1] in bound:
                raise StaError(f"cannot read the bound library from {line!r}", lines[-10:], script, log)
            bound[parts[1]] = parts[2]
    blocks, values = _blocks(lines), _values(lines)
    out = {}
    for i, key in enumerate(pairs):
        missing = [f"ff{k}_{i}" for k in (1, 2) if f"ff{k}_{i}" not in bound]
        if missing:
            raise StaError(f"OpenSTA printed no library for {missing}", lines[-10:], script, log)
        keys = [f"q_{i}_{rf}" for rf in _EDGES]
        if any(k not in values for k in keys):
            raise StaError(f"OpenSTA printed no value for {[k for k in keys if k not in values]}",
                           lines[-10:], script, log)
        out[key] = {"library": {f"ff{k}": bound[f"ff{k}_{i}"] for k in (1, 2)},
                    "clk_to_q": {rf: values[f"q_{i}_{rf}"] for rf in _EDGES},
                    **{f"{check} {rf}": parse_check(blocks.get(f"{i} {check} {rf}", []))
                       for check in ("setup", "hold") for rf in _EDGES}}
    return out


def _one_cell(liberty_path, cell: str, run_dir, period_s: float, clk_slew_s: float, top: str, name: str,
              ports: list[tuple[str, str]], pins: dict, params: dict) -> list[str]:
    """One instance ``ff`` of ``cell`` under one clock: write the netlist, run sta_<name>.tcl."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_path)
    if len(libs) != 1:
        raise StaError(f"one Liberty expected for a one-cell run, got {len(libs)}")
    verilog = _write_netlist(run_dir, f"{name}.v", top, ports, [(cell, "ff", pins)])
    return _run_sta(run_dir, f"sta_{name}.tcl", f"sta_{name}.tcl", {"cell": cell, **params},
                    _design(libs, verilog, top, period_s, clk_slew_s))


def sta_clk_to_q(liberty_path, cell: str, clk_slew_s: float, load_f: float, run_dir,
                 clk_pin: str = "CLK", q_pin: str = "Q", *, period_s: float = 100e-9) -> dict:
    """CLK->Q of one cell from OpenSTA's delay calculation, in seconds.

    Keys cell_rise, cell_fall (Q arrival after the RISING clock edge at 0), rise_transition,
    fall_transition (the CLK->Q arc's output transition, from report_dcalc: Q's own slew
    property would be the worst over every arc into Q, a clear arc from an open RESET_B
    included); None where OpenSTA has no path for that Q edge.
    """
    lines = _one_cell(liberty_path, cell, run_dir, period_s, clk_slew_s, "cw_clk_to_q", "clk_to_q",
                      [("input", "clk"), ("output", "q")], {clk_pin: "clk", q_pin: "q"}, {
                          "load_pf": _pf(_positive("load_f", load_f)),
                          "clk_pin": _verilog_ident(clk_pin),
                          "q_pin": _verilog_ident(q_pin)})
    run_dir = Path(run_dir)
    script, log = run_dir / "sta_clk_to_q.tcl", run_dir / "sta_clk_to_q.log"
    values = _values(lines)
    missing = [k for k in ("cell_rise", "cell_fall") if k not in values]
    if missing:
        raise StaError(f"OpenSTA printed no value for {missing}", lines[-10:], script, log)
    arcs = parse_dcalc(_blocks(lines).get("dcalc", []))
    out = {}
    for rf in _EDGES:
        delay = values[f"cell_{rf}"]
        slews = [arc["transition"] for (_, to_rf), arc in arcs.items() if to_rf == rf]
        if delay is not None and not slews:
            raise StaError(f"OpenSTA times Q {rf} but report_dcalc shows no {clk_pin} -> {q_pin} {rf} arc",
                           lines[-20:], script, log)
        out[f"cell_{rf}"] = delay
        out[f"{rf}_transition"] = max(slews) if delay is not None else None
    return {k: out[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def sta_constraints(liberty_path, cell: str, clk_slew_s: float, d_slew_s: float, run_dir,
                    d_pin: str = "D", clk_pin: str = "CLK", *, period_s: float = 100e-9) -> dict:
    """The library setup/hold times OpenSTA applies to D at these slews, in seconds.

    Keys ('setup_rising'|'hold_rising', 'rise_constraint'|'fall_constraint'); the value is the
    Liberty table value (setup time, hold time), or None when OpenSTA has no such check
    against the rising clock edge for that D edge.
    """
    lines = _one_cell(liberty_path, cell, run_dir, period_s, clk_slew_s, "cw_constraints", "constraints",
                      [("input", "clk"), ("input", "d")], {clk_pin: "clk", d_pin: "d"}, {
                          "d_slew_ns": _ns(_positive("d_slew_s", d_slew_s)),
                          "d_pin": _verilog_ident(d_pin)})
    blocks = _blocks(lines)
    out = {}
    for check in ("setup_rising", "hold_rising"):
        for constraint in ("rise_constraint", "fall_constraint"):
            rep = parse_check(blocks.get(f"{check} {constraint}", []))
            want_edge = "rise" if constraint == "rise_constraint" else "fall"
            ok = (rep is not None and rep["check"] == check.split("_")[0]
                  and rep["capture_edge"] == "rise" and rep["data_edge"] == want_edge)
            out[(check, constraint)] = rep["library_time"] if ok else None
    return out


# --------------------------------------------------------------------------- asynchronous pins

_MPW_REQUIRED = re.compile(rf"^\s*{_NUM}\s+required pulse width \((high|low)\)\s*$")


def _path_reports(lines: list[str]) -> list[list[str]]:
    """The ``report_checks -format full`` paths of one block, one list of lines each."""
    paths: list[list[str]] = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append([])
        if paths:
            paths[-1].append(line)
    return paths


def _check_of(lines: list[str], check: str, capture_edge: str, data_edge: str) -> dict | None:
    """The one path of the block whose check is ``check`` (OpenSTA's wording) against the
    ``capture_edge`` of the clock with the data pin moving ``data_edge``; None if there is none."""
    found = [rep for rep in (parse_check(p) for p in _path_reports(lines))
             if rep is not None and rep["check"] == check
             and rep["capture_edge"] == capture_edge and rep["data_edge"] == data_edge]
    if len(found) > 1:
        raise StaError(f"OpenSTA reported {len(found)} {check} checks where one was expected", lines[:40])
    return found[0] if found else None


def parse_min_pulse_width(lines: list[str]) -> dict[str, dict[str, float]]:
    """``report_check_types -min_pulse_width -verbose`` -> {pin: {'high'|'low': required s}}."""
    out: dict[str, dict[str, float]] = {}
    pin = None
    for line in lines:
        if line.startswith("Pin: "):
            pin = line[len("Pin: "):].strip()
            continue
        m = _MPW_REQUIRED.match(line)
        if m:
            if pin is None:
                raise StaError("a required pulse width without its pin", lines[:40])
            if m.group(2) in out.setdefault(pin, {}):
                raise StaError(f"two {m.group(2)} pulse width checks on {pin}", lines[:40])
            out[pin][m.group(2)] = float(m.group(1)) * 1e-9
    return out


def _width_by_table(checks: dict[str, dict[str, float]], inst_pin: str) -> dict:
    """{rise_constraint: high pulse, fall_constraint: low pulse} of one pin; None if unchecked."""
    got = checks.get(inst_pin, {})
    return {"rise_constraint": got.get("high"), "fall_constraint": got.get("low")}


def _edge(name: str, value: str) -> str:
    if value not in _EDGES:
        raise ValueError(f"{name} must be 'rise' or 'fall', got {value!r}")
    return value


def sta_async_delay(liberty_path, cell: str, related_pin: str, pin: str, slew_s: float, load_f: float,
                    run_dir, *, period_s: float = 100e-9) -> dict:
    """A clear/preset arc ``related_pin`` -> ``pin`` of one cell from OpenSTA, in seconds.

    ``slew_s`` is the transition at ``related_pin`` and ``load_f`` the load on ``pin``.
    Returns:

    * ``cell_rise``, ``cell_fall``: the delay to ``pin`` rising/falling over the edges of
      ``related_pin`` that OpenSTA times (the larger if both do); None when OpenSTA times no
      path to that edge of ``pin``.
    * ``rise_transition``, ``fall_transition``: that arc's output transition (from
      report_dcalc of the arc, not the pin's worst slew); None likewise.
    * ``timed``: {(related_pin edge, pin edge): bool} for the four pairs: whether OpenSTA
      times the path at all.  A clear arc written with the wrong timing_sense shows here as
      ``timed[('fall', 'fall')] is False`` and ``timed[('rise', 'fall')] is True``, with no
      exception: an exception is an OpenSTA failure, never a missing path.
    * ``paths``: {(related edge, pin edge): {'delay': s, 'transition': s} or None}.
    """
    run_dir = Path(run_dir)
    lines = _one_cell(liberty_path, cell, run_dir, period_s, _positive("slew_s", slew_s),
                      "cw_async_delay", "async_delay",
                      [("input", "clk"), ("input", "a"), ("output", "y")],
                      {_verilog_ident(related_pin): "a", _verilog_ident(pin): "y"}, {
                          "related_pin": related_pin, "pin": pin,
                          "slew_ns": _ns(slew_s),
                          "load_pf": _pf(_positive("load_f", load_f))})
    script, log = run_dir / "sta_async_delay.tcl", run_dir / "sta_async_delay.log"
    values = _values(lines)
    arcs = parse_dcalc(_blocks(lines).get("dcalc", []))
    paths: dict[tuple[str, str], dict | None] = {}
    for rel in _EDGES:
        for out_rf in _EDGES:
            key = f"delay_{rel}_{out_rf}"
            if key not in values:
                raise StaError(f"OpenSTA printed no value for {key}", lines[-10:], script, log)
            delay = values[key]
            if delay is None:
                paths[(rel, out_rf)] = None
                continue
            arc = arcs.get((rel, out_rf))
            # the path is a port with an ideal wire into the arc: its arrival is the arc's delay
            if arc is None or abs(arc["delay"] - delay) > 2e-15:
                raise StaError(f"OpenSTA times {related_pin} {rel} -> {pin} {out_rf} at {delay!r} s but "
                               f"report_dcalc gives {arc!r}", lines[-20:], script, log)
            paths[(rel, out_rf)] = {"delay": delay, "transition": arc["transition"]}
    out: dict = {"timed": {k: v is not None for k, v in paths.items()}, "paths": paths}
    for out_rf in _EDGES:
        timed = [paths[(rel, out_rf)] for rel in _EDGES if paths[(rel, out_rf)] is not None]
        out[f"cell_{out_rf}"] = max((p["delay"] for p in timed), default=None)
        out[f"{out_rf}_transition"] = max((p["transition"] for p in timed), default=None)
    return out


def sta_recovery_removal(liberty_path, cell: str, pin: str, clk_slew_s: float, pin_slew_s: float, run_dir,
                         *, clk_pin: str, pin_edge: str = "rise", period_s: float = 100e-9) -> dict:
    """The library recovery and removal times OpenSTA applies to asynchronous ``pin`` against
    the rising edge of ``clk_pin``, at these transitions, in seconds.

    ``pin_edge`` is the edge of ``pin`` the check is on (its release: 'rise' for an active-low
    pin, the table's rise_constraint).  Returns {'recovery_rising': s, 'removal_rising': s},
    each None when OpenSTA has no such check (no table, or a check against the falling clock
    edge).  The value is the Liberty table value, read back from the ``library recovery|
    removal time`` line of the check OpenSTA really applies.
    """
    pin_edge = _edge("pin_edge", pin_edge)
    lines = _one_cell(liberty_path, cell, run_dir, period_s, clk_slew_s, "cw_recovery_removal",
                      "recovery_removal", [("input", "clk"), ("input", "a")],
                      {_verilog_ident(clk_pin): "clk", _verilog_ident(pin): "a"}, {
                          "clk_pin": clk_pin, "pin": pin,
                          "pin_slew_ns": _ns(_positive("pin_slew_s", pin_slew_s))})
    blocks = _blocks(lines)
    out = {}
    for check in ("recovery", "removal"):
        rep = _check_of(blocks.get(f"{check} {pin_edge}", []), check, "rise", pin_edge)
        out[f"{check}_rising"] = rep["library_time"] if rep else None
    return out


def sta_min_pulse_width(liberty_path, cell: str, pin: str, slew_s: float, run_dir,
                        *, period_s: float = 100e-9) -> dict:
    """The minimum pulse widths OpenSTA requires on ``pin`` at transition ``slew_s``, in seconds.

    Returns {'rise_constraint': s (high pulse), 'fall_constraint': s (low pulse)}, each None
    where OpenSTA makes no such check (no width table for that pulse).  OpenSTA checks pulse
    widths only on pins a clock arrives at, so the run's clock drives ``pin`` itself, an
    asynchronous pin included (see the module's notes).
    """
    run_dir = Path(run_dir)
    lines = _one_cell(liberty_path, cell, run_dir, period_s, _positive("slew_s", slew_s),
                      "cw_min_pulse_width", "min_pulse_width", [("input", "clk")],
                      {_verilog_ident(pin): "clk"}, {"pin": pin})
    checks = parse_min_pulse_width(_blocks(lines).get("mpw", []))
    other = sorted(set(checks) - {f"ff/{pin}"})
    if other:
        raise StaError(f"pulse width checks on pins other than ff/{pin}: {other}", lines[-20:],
                       run_dir / "sta_min_pulse_width.tcl", run_dir / "sta_min_pulse_width.log")
    return _width_by_table(checks, f"ff/{pin}")


def sta_non_seq(liberty_path, cell: str, pin: str, related_pin: str, related_slew_s: float,
                pin_slew_s: float, run_dir, *, period_s: float = 100e-9) -> dict:
    """The non-sequential setup/hold times OpenSTA applies to ``pin`` against ``related_pin``
    rising, at these transitions, in seconds.

    Keys ('non_seq_setup_rising'|'non_seq_hold_rising', 'rise_constraint'|'fall_constraint')
    (the constraint names ``pin``'s edge); the value is the Liberty table value, or None when
    OpenSTA has no such check.  OpenSTA times a non_seq check only when a clock arrives at the
    related pin, so the run's clock drives ``related_pin``.
    """
    lines = _one_cell(liberty_path, cell, run_dir, period_s, related_slew_s, "cw_non_seq", "non_seq",
                      [("input", "clk"), ("input", "a")],
                      {_verilog_ident(related_pin): "clk", _verilog_ident(pin): "a"}, {
                          "related_pin": related_pin, "pin": pin,
                          "pin_slew_ns": _ns(_positive("pin_slew_s", pin_slew_s))})
    blocks = _blocks(lines)
    out = {}
    for check, wording in (("non_seq_setup_rising", "non-sequential setup"),
                           ("non_seq_hold_rising", "non-sequential hold")):
        for constraint, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            rep = _check_of(blocks.get(f"{check} {constraint}", []), wording, "rise", edge)
            out[(check, constraint)] = rep["library_time"] if rep else None
    return out


def sta_async_checks(liberty_paths, cell: str, run_dir, *, clk_pin: str, d_pin: str, async_pin: str,
                     q_pin: str, async_edge: str = "rise", period_s: float = 100e-9,
                     clk_slew_s: float = 100e-12, in_slew_s: float = 100e-12,
                     out_load_f: float = 1e-15) -> dict:
    """G1 (asynchronous pin): what OpenSTA reports on one cell in a small design.

    clk -> ``clk_pin``, din -> ``d_pin``, arst -> ``async_pin`` (data launched by the clock, as
    a reset is in a design), ``q_pin`` -> dout; any other pin of the cell is left open.
    Returns (seconds; None where OpenSTA reports nothing):

    * ``async_delay``: {(arst edge, dout edge): arrival at dout of the arst -> dout path
      (the clear/preset arc; input delay 0)}, None where OpenSTA times no such path.
    * ``recovery``, ``removal``: parse_check() of the check on ``async_pin`` for its
      ``async_edge`` against the rising clock (library_time is the table value).
    * ``min_pulse_width``: {pin: {'rise_constraint': high, 'fall_constraint': low}} for
      ``clk_pin`` and ``async_pin``, the required widths of the checks OpenSTA makes.  OpenSTA
      checks pulse widths only where a clock arrives, so ``async_pin`` has None here whatever
      its tables (``sta_min_pulse_width`` puts a clock on it).
    * ``log``: the OpenSTA log.
    """
    async_edge = _edge("async_edge", async_edge)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_paths)
    top = "cw_async_checks"
    verilog = _write_netlist(
        run_dir, "async_checks.v", top,
        [("input", "clk"), ("input", "din"), ("input", "arst"), ("output", "dout")],
        [(cell, "ff", {_verilog_ident(clk_pin): "clk", _verilog_ident(d_pin): "din",
                       _verilog_ident(async_pin): "arst", _verilog_ident(q_pin): "dout"})])
    lines = _run_sta(run_dir, "sta_async_checks.tcl", "sta_async_checks.tcl", {
        "cell": cell, "clk_pin": clk_pin, "d_pin": d_pin, "async_pin": async_pin, "q_pin": q_pin,
        "in_slew_ns": _ns(_positive("in_slew_s", in_slew_s)),
        "out_load_pf": _pf(_positive("out_load_f", out_load_f)),
    }, _design(libs, verilog, top, period_s, clk_slew_s))
    script, log = run_dir / "sta_async_checks.tcl", run_dir / "sta_async_checks.log"
    values = _values(lines)
    pairs = [(a, q) for a in _EDGES for q in _EDGES]
    missing = [f"async_delay_{a}_{q}" for a, q in pairs if f"async_delay_{a}_{q}" not in values]
    if missing:
        raise StaError(f"OpenSTA printed no value for {missing}", lines[-10:], script, log)
    blocks = _blocks(lines)
    widths = parse_min_pulse_width(blocks.get("mpw", []))
    return {
        "async_delay": {(a, q): values[f"async_delay_{a}_{q}"] for a, q in pairs},
        "recovery": _check_of(blocks.get("recovery", []), "recovery", "rise", async_edge),
        "removal": _check_of(blocks.get("removal", []), "removal", "rise", async_edge),
        "min_pulse_width": {p: _width_by_table(widths, f"ff/{p}") for p in (clk_pin, async_pin)},
        "log": log,
    }
