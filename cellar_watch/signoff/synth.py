"""Yosys on any Liberty (G2): a small register maps onto the Liberty's flop.

``yosys_map`` writes a ``width``-bit register (``always @(posedge clk) q <= d;``) into the run
folder, renders ``templates/yosys_map.ys`` there and runs Yosys with TMPDIR=/tmp (its abc hangs
on a long TMPDIR where TERM is unset; the script runs no abc since the register has no logic).
The script reads the Liberty with ``read_liberty -lib``, runs ``dfflibmap -liberty``, then
``check -assert`` and ``select -assert-none t:$*`` (no generic cell such as $_DFF_P_ left).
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


def yosys_map(liberty_path, run_dir, width: int = 4,
              expect_cell: str = "sky130_fd_sc_hd__dfxtp_1") -> dict:
    """Map a ``width``-bit register with the Liberty's flops.

    Returns {'count': number of ``expect_cell`` instances, 'cells': {type: count},
    'warnings': Yosys warning lines, 'netlist': Path, 'log': Path}.
    """
    if not isinstance(width, int) or width < 1:
        raise ValueError(f"width must be a positive int, got {width!r}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lib = Path(liberty_path).resolve()
    if not lib.is_file():
        raise FileNotFoundError(f"Liberty not found: {lib}")
    exe = shutil.which(YOSYS)
    if exe is None:
        raise YosysError(f"Yosys ({YOSYS!r}) is not on PATH")
    top = "cw_reg"
    (run_dir / "reg.v").write_text(register_verilog(top, width))
    script = write_run(run_dir, "yosys_map.ys", _template("yosys_map.ys"), {
        "liberty": _ys_word(lib),
        "verilog": "reg.v",
        "top": top,
        "width": width,
        "stat": "yosys_stat.txt",
        "json": "mapped.json",
        "netlist": "mapped.v",
    })
    log = run_dir / "yosys_map.log"
    env = dict(os.environ, TMPDIR="/tmp")
    proc = subprocess.run([exe, "-s", script.name], cwd=run_dir, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(proc.stdout + (f"\n--- stderr ---\n{proc.stderr}" if proc.stderr else ""))
    lines = proc.stdout.splitlines() + proc.stderr.splitlines()
    warnings = [ln for ln in lines if ln.startswith("Warning:")]
    if proc.returncode != 0:
        errors = [ln for ln in lines if "ERROR" in ln or "Assert" in ln] or lines[-5:]
        raise YosysError(f"Yosys exited with {proc.returncode}", errors, script, log)
    design = json.loads((run_dir / "mapped.json").read_text())
    cells: dict[str, int] = {}
    for cell in design["modules"][top]["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    generic = sorted(t for t in cells if t.startswith("$"))
    if generic:
        raise YosysError(f"unmapped generic cells {generic}", [], script, log)
    return {"count": cells.get(expect_cell, 0), "cells": cells, "warnings": warnings,
            "netlist": run_dir / "mapped.v", "log": log}
