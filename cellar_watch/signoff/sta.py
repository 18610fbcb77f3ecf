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
  path's last point and the transition the ``slew_max_rise|fall`` property of the Q pin.  The
  clock rises at 0 and falls at half the period, so the arrival is the delay from the RISING edge:
  a ``falling_edge`` arc reads half a period later, and an edge with no path is None.  The
  properties print 6 decimals of ns (1e-15 s); ``report_checks -format json`` was not used since
  it prints only 4 significant digits.
* setup/hold (``sta_constraints``, ``sta_flop_pair``): ``report_checks -path_delay max|min
  -rise_to|-fall_to <D pin> -format full -digits 6``, parsing the ``library setup time`` /
  ``library hold time`` line and the capture clock edge: the check OpenSTA really applies, and a
  check against the falling clock edge is not a ``*_rising`` value (None).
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
_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

TEMPLATES = Path(__file__).resolve().parent / "templates"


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


def _run_sta(run_dir: Path, name: str, template: str, params: dict, design: dict | None = None) -> list[str]:
    """Render ``template`` into ``run_dir/name`` (and sta_design.tcl, which it sources, from
    ``design``), run OpenSTA on it, return stdout lines."""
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
    bad = [ln for ln in lines + proc.stderr.splitlines() if _BAD_LINE.match(ln)]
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

    Keys: arrival, required, slack, check ('setup'|'hold'|...), library_time (the check's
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
    lib_m = first(rf"^\s*{_NUM}\s+{_NUM}\s+library (\S+) time\s*$")
    check = lib_m.group(3)
    shown = float(lib_m.group(1))
    # ReportPath shows -margin for max (setup-like) checks and +margin for min (hold-like).
    library_time = -shown if check in ("setup", "recovery") else shown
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


# --------------------------------------------------------------------------- API

def sta_read(liberty_paths, run_dir) -> None:
    """G1 part 1: OpenSTA reads every Liberty without a Warning or Error line."""
    run_dir = Path(run_dir)
    libs = _libs(liberty_paths)
    _run_sta(run_dir, "sta_read.tcl", "sta_read.tcl",
             {"liberty_files": " ".join(_tcl_word(p) for p in libs)})


def sta_flop_pair(liberty_paths, cell: str, run_dir, period_s: float = 100e-9, *,
                  clk_slew_s: float = 100e-12, in_slew_s: float = 100e-12,
                  out_load_f: float = 1e-15, clk_pin: str = "CLK", d_pin: str = "D",
                  q_pin: str = "Q") -> dict:
    """G1 part 2: din -> ff1 -> ff2 -> dout, one propagated clock; ff1->ff2 setup and hold.

    Returns {'setup': check, 'hold': check, 'period': period_s, 'log': Path}; each check is
    parse_check()'s dict (slack, required, arrival, library_time, ... in seconds) or None
    when OpenSTA found no such path.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs(liberty_paths)
    period_s = _positive("period_s", period_s)
    top = "cw_flop_pair"
    verilog = _write_netlist(
        run_dir, "flop_pair.v", top,
        [("input", "clk"), ("input", "din"), ("output", "dout")],
        [(cell, "ff1", {clk_pin: "clk", d_pin: "din", q_pin: "n1"}),
         (cell, "ff2", {clk_pin: "clk", d_pin: "n1", q_pin: "dout"})],
        wires=["n1"])
    lines = _run_sta(run_dir, "sta_flop_pair.tcl", "sta_flop_pair.tcl", {
        "cell": cell,
        "in_slew_ns": _ns(_positive("in_slew_s", in_slew_s)),
        "out_load_pf": _pf(_positive("out_load_f", out_load_f)),
        "clk_pin": _verilog_ident(clk_pin),
        "d_pin": _verilog_ident(d_pin),
    }, _design(libs, verilog, top, period_s, clk_slew_s))
    blocks = _blocks(lines)
    return {"setup": parse_check(blocks.get("setup", [])),
            "hold": parse_check(blocks.get("hold", [])),
            "period": period_s,
            "log": run_dir / "sta_flop_pair.log"}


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
    fall_transition (Q slew); None where OpenSTA has no path for that Q edge.
    """
    lines = _one_cell(liberty_path, cell, run_dir, period_s, clk_slew_s, "cw_clk_to_q", "clk_to_q",
                      [("input", "clk"), ("output", "q")], {clk_pin: "clk", q_pin: "q"}, {
                          "load_pf": _pf(_positive("load_f", load_f)),
                          "q_pin": _verilog_ident(q_pin)})
    run_dir = Path(run_dir)
    values = _values(lines)
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    missing = [k for k in keys if k not in values]
    if missing:
        raise StaError(f"OpenSTA printed no value for {missing}", lines[-10:],
                       run_dir / "sta_clk_to_q.tcl", run_dir / "sta_clk_to_q.log")
    return {k: values[k] for k in keys}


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
