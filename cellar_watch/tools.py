"""Errors of the external tools (OpenSTA, Yosys), carrying the offending lines and files."""
from __future__ import annotations

from pathlib import Path


class ToolError(RuntimeError):
    """A tool warned, failed or crashed; carries the offending lines, the script and the log."""

    def __init__(self, message: str, lines: list[str] | None = None,
                 script: Path | None = None, log: Path | None = None):
        self.lines = list(lines or [])
        self.script = script
        self.log = log
        detail = "".join(f"\n  {line}" for line in self.lines)
        where = f" (script {script}, log {log})" if script else ""
        super().__init__(f"{message}{where}{detail}")
