"""Yosys on any Liberty (G2): a small register maps onto the Liberty's flop.

``yosys_map`` writes a ``width``-bit register (``always @(posedge clk) q <= d;``) into the run
folder, renders ``templates/yosys_map.ys`` there and runs Yosys with TMPDIR=/tmp (its abc hangs
on a long TMPDIR where TERM is unset; the script runs no abc since the register has no logic).
The script reads the Liberty with ``read_liberty -lib``, runs ``dfflibmap -liberty``, then
``check -assert`` and ``select -assert-none t:$*`` (no generic cell such as $_DFF_P_ left).

``yosys_instantiate`` reads a netlist of ``width`` instances of a cell that dfflibmap does not
target (a scan flop), every pin on a port of its own, with ``check -assert`` (templates/yosys_read.ys).

``yosys_map_async`` does the same for a register with an asynchronous active-low reset
(``always @(posedge clk or negedge rst_n)``: Yosys's $_DFF_PN0_) or with asynchronous
active-low set and reset (``always @(posedge clk or negedge rst_n or negedge set_n)``, reset
first: $_DFFSR_PNN_), rendered from ``templates/yosys_map_async.ys``.  The set-and-reset
register cannot map onto flops alone: Yosys's proc turns the if/else priority into
SET = rst_n & !set_n (Yosys 0.69 prints ``Complex async reset``), and that gate stays as
generic logic (one $_MUX_ and two $_NOT_ with Yosys 0.69, shared by every bit) since a
Liberty of flops has no gate for it; the reset pins get rst_n itself.  The script asserts
that no generic storage cell is left; the generic logic is returned as ``logic`` (none is
allowed for the reset-only register).

Each call returns every ``Warning:`` line of the run; ``unexpected_warnings`` leaves out the one
the set-and-reset register causes itself (``Complex async reset``), and G2 fails on any other.
``dont_use`` names cells dfflibmap must not pick (``-dont_use``): where several cells of a library
could take one register, G2 maps it onto each in turn.  A ``mapped.json`` Yosys did not write, or
wrote unreadable, is a YosysError naming it.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from cellar_watch.tools import ToolError
from cellar_watch.decks.render import write_run

YOSYS = "yosys"

TEMPLATES = Path(__file__).resolve().parent / "templates"


def _template(name: str) -> Path:
    return TEMPLATES / name


class YosysError(ToolError):
    """Yosys failed, an assertion of the script failed or a generic cell stayed unmapped."""


def _ys_word(text: str | Path) -> str:
    text = str(text)
    if re.fullmatch(r"[A-Za-z0-9_./+:=,-]+", text):
        return text
    if '"' in text or "\n" in text:
        raise ValueError(f"path not usable in a Yosys script: {text!r}")
    return f'"{text}"'


def register_verilog(top: str, width: int) -> str:
    return (f"module {top} (clk, d, q);\n"
            f"  input clk;\n"
            f"  input [{width - 1}:0] d;\n"
            f"  output reg [{width - 1}:0] q;\n"
            f"  always @(posedge clk) q <= d;\n"
            f"endmodule\n")


def enable_register_verilog(top: str, width: int) -> str:
    """A ``width``-bit register with a clock enable (Yosys's $_DFFE_PP_)."""
    return (f"module {top} (clk, en, d, q);\n"
            f"  input clk;\n"
            f"  input en;\n"
            f"  input [{width - 1}:0] d;\n"
            f"  output reg [{width - 1}:0] q;\n"
            f"  always @(posedge clk) if (en) q <= d;\n"
            f"endmodule\n")


def async_register_verilog(top: str, width: int, kind: str) -> str:
    """A ``width``-bit register with an asynchronous active-low reset (``kind='reset'``) or
    active-low set and reset (``kind='set_reset'``, reset first)."""
    if kind == "reset":
        ports, sens = "clk, rst_n, d, q", "posedge clk or negedge rst_n"
        body = (f"    if (!rst_n) q <= {{{width}{{1'b0}}}};\n"
                f"    else q <= d;\n")
        inputs = "  input rst_n;\n"
    elif kind == "set_reset":
        ports, sens = "clk, rst_n, set_n, d, q", "posedge clk or negedge rst_n or negedge set_n"
        body = (f"    if (!rst_n) q <= {{{width}{{1'b0}}}};\n"
                f"    else if (!set_n) q <= {{{width}{{1'b1}}}};\n"
                f"    else q <= d;\n")
        inputs = "  input rst_n;\n  input set_n;\n"
    else:
        raise ValueError(f"kind must be 'reset' or 'set_reset', got {kind!r}")
    return (f"module {top} ({ports});\n"
            f"  input clk;\n"
            f"{inputs}"
            f"  input [{width - 1}:0] d;\n"
            f"  output reg [{width - 1}:0] q;\n"
            f"  always @({sens})\n"
            f"{body}"
            f"endmodule\n")


def _width(width) -> int:
    if not isinstance(width, int) or isinstance(width, bool) or width < 1:
        raise ValueError(f"width must be a positive int, got {width!r}")
    return width


def _run_yosys(liberty_path, run_dir, width: int, top: str, verilog: str, template: str,
               extra: dict) -> tuple[dict[str, int], list[str], Path, Path]:
    """Write the register, render ``template`` into the run folder, run Yosys; return the
    mapped cell counts by type, the warning lines, the script and the log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lib = Path(liberty_path).resolve()
    if not lib.is_file():
        raise FileNotFoundError(f"Liberty not found: {lib}")
    exe = shutil.which(YOSYS)
    if exe is None:
        raise YosysError(f"Yosys ({YOSYS!r}) is not on PATH")
    (run_dir / "reg.v").write_text(verilog)
    script = write_run(run_dir, template, _template(template), {
        "liberty": _ys_word(lib),
        "verilog": "reg.v",
        "top": top,
        "width": width,
        "stat": "yosys_stat.txt",
        "json": "mapped.json",
        "netlist": "mapped.v",
        **extra,
    })
    log = script.with_suffix(".log")
    env = dict(os.environ, TMPDIR="/tmp")
    proc = subprocess.run([exe, "-s", script.name], cwd=run_dir, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(proc.stdout + (f"\n--- stderr ---\n{proc.stderr}" if proc.stderr else ""))
    lines = proc.stdout.splitlines() + proc.stderr.splitlines()
    warnings = [ln for ln in lines if ln.startswith("Warning:")]
    if proc.returncode != 0:
        errors = [ln for ln in lines if "ERROR" in ln or "Assert" in ln] or lines[-5:]
        raise YosysError(f"Yosys exited with {proc.returncode}", errors, script, log)
    return _mapped_cells(run_dir / "mapped.json", top, script, log), warnings, script, log


def _mapped_cells(path: Path, top: str, script: Path, log: Path) -> dict[str, int]:
    """{cell type: count} of ``top`` in the JSON netlist Yosys wrote; a missing or garbled file is
    a YosysError naming it."""
    try:
        design = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise YosysError(f"Yosys wrote no readable {path.name}: {type(exc).__name__}: {exc}", [], script, log) from None
    try:
        cells_of = design["modules"][top]["cells"].values()
        types = [c["type"] for c in cells_of]
    except (KeyError, TypeError, AttributeError) as exc:
        raise YosysError(f"{path.name} has no cell list of module {top}: {type(exc).__name__}: {exc}",
                         [], script, log) from None
    cells: dict[str, int] = {}
    for t in types:
        cells[t] = cells.get(t, 0) + 1
    return cells


def _dont_use(cells) -> str:
    """dfflibmap's ``-dont_use`` options for these cells (the other cells of a role, so that each
    cell of a role is the one mapped in turn)."""
    if isinstance(cells, str):
        cells = [cells]
    return "".join(f" -dont_use {_ys_word(c)}" for c in cells)


#: Yosys warnings a register of G2 causes itself, whatever the Liberty: the set-and-reset
#: register's reset-first priority (see the module's notes; Yosys 0.69)
REGISTER_WARNINGS = {"set_reset": (re.compile(r"Warning: Complex async reset for dff `\\q'\.$"),)}


def unexpected_warnings(kind: str, warnings: list[str]) -> list[str]:
    """The Yosys warning lines of a ``kind`` register's run other than the ones the register itself
    causes (REGISTER_WARNINGS): each is a fault of the run."""
    own = REGISTER_WARNINGS.get(kind, ())
    return [w for w in warnings if not any(r.fullmatch(w) for r in own)]


def yosys_map(liberty_path, run_dir, width: int = 4,
              expect_cell: str = "sky130_fd_sc_hd__dfxtp_1", enable: bool = False, dont_use=()) -> dict:
    """Map a ``width``-bit register (``enable``: with a clock enable) with the Liberty's flops
    (``dont_use``: cells dfflibmap must not pick).

    Returns {'count': number of ``expect_cell`` instances, 'cells': {type: count},
    'warnings': Yosys warning lines, 'netlist': Path, 'log': Path}.
    """
    top = "cw_reg"
    width = _width(width)
    verilog = enable_register_verilog(top, width) if enable else register_verilog(top, width)
    cells, warnings, script, log = _run_yosys(liberty_path, run_dir, width, top, verilog, "yosys_map.ys",
                                              {"dont_use": _dont_use(dont_use)})
    generic = sorted(t for t in cells if t.startswith("$"))
    if generic:
        raise YosysError(f"unmapped generic cells {generic}", [], script, log)
    return {"count": cells.get(expect_cell, 0), "cells": cells, "warnings": warnings,
            "netlist": Path(run_dir) / "mapped.v", "log": log}


def yosys_map_async(liberty_path, run_dir, kind: str, *, expect_cell: str, width: int = 4, dont_use=()) -> dict:
    """G2 (asynchronous): map a ``width``-bit register with an asynchronous active-low reset
    (``kind='reset'``) or active-low set and reset (``kind='set_reset'``) onto the Liberty.

    Returns {'count': number of ``expect_cell`` instances, 'cells': {type: count}, 'logic':
    {generic type: count} (the priority gate of a set-and-reset register, see the module's
    notes; a reset-only register with any is a YosysError), 'warnings': Yosys warning
    lines, 'netlist': Path, 'log': Path}.  A generic flop left unmapped fails the script's
    assertion (YosysError).
    """
    top = "cw_areg"
    verilog = async_register_verilog(top, _width(width), kind)
    what = {"reset": "active-low reset", "set_reset": "active-low set and reset"}[kind]
    cells, warnings, script, log = _run_yosys(liberty_path, run_dir, width, top, verilog,
                                              "yosys_map_async.ys", {"what": what, "dont_use": _dont_use(dont_use)})
    logic = {t: n for t, n in sorted(cells.items()) if t.startswith("$")}
    if kind == "reset" and logic:
        raise YosysError(f"generic cells left beside the flops {sorted(logic)}", [], script, log)
    return {"count": cells.get(expect_cell, 0), "cells": cells, "logic": logic, "warnings": warnings,
            "netlist": Path(run_dir) / "mapped.v", "log": log}


def instance_verilog(top: str, cell: str, pins: dict[str, str], clock: str, width: int) -> str:
    """``width`` instances of ``cell``: the clock pin on port clk, every other pin on a port
    vector of its own (``pins``: {pin: 'input' | 'output'})."""
    ports = ["clk"] + [p.lower() for p in pins if p != clock]
    lines = [f"module {top} ({', '.join(ports)});", "  input clk;"]
    lines += [f"  {d} [{width - 1}:0] {p.lower()};" for p, d in pins.items() if p != clock]
    for k in range(width):
        conns = ", ".join(f".{p}(clk)" if p == clock else f".{p}({p.lower()}[{k}])" for p in pins)
        lines.append(f"  {cell} u{k} ({conns});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def yosys_instantiate(liberty_path, run_dir, cell: str, pins: dict[str, str], clock: str, width: int = 4) -> dict:
    """G2 for a cell dfflibmap does not target: Yosys reads a netlist of ``width`` instances
    (read_liberty -lib, hierarchy -check, check -assert).  Returns {'count': instances of
    ``cell`` in what Yosys wrote, 'netlist': Path of that netlist, 'top': module, 'log': Path}."""
    top = "cw_inst"
    width = _width(width)
    cells, warnings, script, log = _run_yosys(liberty_path, run_dir, width, top,
                                              instance_verilog(top, cell, pins, clock, width), "yosys_read.ys", {})
    return {"count": cells.get(cell, 0), "cells": cells, "warnings": warnings,
            "netlist": Path(run_dir) / "mapped.v", "top": top, "log": log}
