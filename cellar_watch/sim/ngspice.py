"""One ngspice per worker process, through the shared library (libngspice).

The sky130 models cost 4-5 s to load and reloading them in one session grows
slower each time, so a worker loads one deck once and then alters sources and
loads and reruns ``tran`` many times.  Each run's output is captured; a run that
ngspice reports as failed ("Timestep too small", no convergence) is a
SimulationFailed, never a value.
"""
from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

_FAIL_PATTERNS = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"transient solution failed", re.I),
    re.compile(r"doAnalyses:.*(aborted|failed)", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"gmin stepping failed", re.I),
    re.compile(r"source stepping failed", re.I),
)
_LOAD_ERRORS = (
    re.compile(r"^\s*error", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"unable to find definition", re.I),
)


class NgspiceError(RuntimeError):
    pass


class SimulationFailed(NgspiceError):
    """ngspice ran but the analysis failed (e.g. 'Timestep too small')."""


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BGRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_LIB = None
_SESSION: "Session | None" = None


def _library():
    global _LIB
    if _LIB is None:
        name = os.environ.get("CELLAR_WATCH_LIBNGSPICE") or ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            _LIB = ctypes.CDLL(name)
        except OSError as exc:
            raise NgspiceError(f"cannot load the ngspice shared library {name!r}: {exc}") from exc
    return _LIB


class Session:
    """The process's ngspice.  Only one deck is loaded per process (see module doc)."""

    def __init__(self):
        self.lib = _library()
        self.lines: list[str] = []
        self.exited: int | None = None
        self.deck: Path | None = None
        self.runs = 0

        def send_char(text, ident, user):
            line = text.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
            self.lines.append(line)
            return 0

        def send_stat(text, ident, user):
            return 0

        def controlled_exit(status, unload, quit_, ident, user):
            self.exited = status
            return 0

        def bg_running(running, ident, user):
            return 0

        # keep references: ctypes callbacks must outlive the library's use of them
        self._callbacks = (_SendChar(send_char), _SendStat(send_stat), _Exit(controlled_exit), _BGRunning(bg_running))
        rc = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        if rc != 0:
            raise NgspiceError(f"ngSpice_Init returned {rc}")
        for cmd in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.command(cmd)

    def command(self, cmd: str) -> list[str]:
        """Run one command; return the lines it printed."""
        start = len(self.lines)
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exited}); cannot run {cmd!r}")
        rc = self.lib.ngSpice_Command(cmd.encode())
        out = self.lines[start:]
        if rc != 0:
            raise NgspiceError(f"ngspice command {cmd!r} returned {rc}: {' | '.join(out[-5:])}")
        return out

    def load(self, deck: Path) -> None:
        if self.deck is not None:
            raise NgspiceError(f"a deck ({self.deck}) is already loaded in this process; one deck per worker")
        deck = Path(deck)
        cwd = os.getcwd()
        os.chdir(deck.parent)
        try:
            out = self.command(f"source {deck.name}")
        finally:
            os.chdir(cwd)
        errors = [l for l in out if any(p.search(l) for p in _LOAD_ERRORS)]
        if errors or self.exited is not None:
            raise NgspiceError(f"{deck}: ngspice could not load the deck: {' | '.join(errors[:5]) or 'exited'}")
        self.deck = deck

    def tran(self, tstep: float, tstop: float, tmax: float) -> list[str]:
        """Run one transient; raise SimulationFailed if ngspice reports a failure."""
        self.command("destroy all")
        out = self.command(f"tran {tstep:.6e} {tstop:.6e} 0 {tmax:.6e}")
        self.runs += 1
        bad = [l for l in out if any(p.search(l) for p in _FAIL_PATTERNS)]
        if bad:
            raise SimulationFailed("; ".join(bad[:3]))
        return out

    def measure(self, statements: dict[str, str]) -> dict[str, float | None]:
        """Run control-mode ``meas tran`` statements on the last transient.

        ``statements`` maps a result name to the measurement text after
        ``meas tran NAME``.  A measurement ngspice cannot make is None."""
        values: dict[str, float | None] = {}
        for name, text in statements.items():
            self.command(f"meas tran {name} {text}")
            out = self.command(f"print {name}")
            values[name] = _parse_print(name, out)
        return values


_PRINT = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def _parse_print(name: str, lines: list[str]) -> float | None:
    for line in lines:
        m = _PRINT.match(line)
        if m and m.group(1).lower() == name.lower():
            return float(m.group(2))
    return None


def session() -> Session:
    """The process's single ngspice session."""
    global _SESSION
    if _SESSION is None:
        _SESSION = Session()
    return _SESSION
