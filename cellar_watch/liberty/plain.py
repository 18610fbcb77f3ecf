"""The plain, JSON-able form of liberty-parser groups, parsing, and the JSON cache
(part of :mod:`cellar_watch.liberty`).

A plain group is ``[name, args, attrs, groups, defines]``; :class:`_Node` is a read-only view of one.
The shipped Liberty is large: one parse stores the library group without cells, and each cell, as JSON
in a cache folder keyed by the file's resolved path, mtime and size.
"""
from __future__ import annotations

import difflib
import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path
from typing import Any

from .vocab import LibertyError, format_number

CACHE_ENV = "CELLAR_WATCH_CACHE"
DEFAULT_CACHE = Path("build") / "cache"
_CACHE_VERSION = 1


# --------------------------------------------------------------------------------------------
# a plain, JSON-able form of liberty-parser groups: [name, args, attrs, groups, defines]

_SKIP_GROUPS = {"internal_power", "leakage_power", "wire_load", "normalized_driver_waveform",
                "power_lut_template", "ccsn_first_stage", "ccsn_last_stage", "receiver_capacitance",
                "output_current_rise", "output_current_fall"}


def _plain_value(v: Any) -> Any:
    from liberty.types import EscapedString, WithUnit
    if isinstance(v, EscapedString):
        return str(v.value)
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, WithUnit):
        return f"{format_number(float(v.value))}{v.unit}"
    if isinstance(v, list):
        return [_plain_value(x) for x in v]
    if hasattr(v, "value") and isinstance(getattr(v, "value"), str):
        return v.value
    return str(v)


def _plain(group) -> list:
    return [group.group_name, [_plain_value(a) for a in group.args],
            [[a.name, _plain_value(a.value)] for a in group.attributes],
            [_plain(g) for g in group.groups if g.group_name not in _SKIP_GROUPS],
            [[d.attribute_name, d.group_name, d.attribute_type] for d in group.defines]]


class _Node:
    """Read-only view of a plain group with the file it came from (for error messages)."""
    __slots__ = ("name", "args", "attrs", "groups", "defines", "where")

    def __init__(self, plain: list, where: str):
        self.name, self.args, self.attrs = plain[0], plain[1], plain[2]
        self.groups = [_Node(g, where) for g in plain[3]]
        self.defines = plain[4]
        self.where = where

    @property
    def arg(self) -> str | None:
        return str(self.args[0]) if self.args else None

    def all(self, key: str) -> list:
        return [v for k, v in self.attrs if k == key]

    def get(self, key: str, default: Any = None, what: str = "") -> Any:
        vals = self.all(key)
        if len(vals) > 1:
            raise LibertyError(f"{self.where}: {what or self.label()}: {key} given {len(vals)} times")
        return vals[0] if vals else default

    def need(self, key: str, what: str = "") -> Any:
        v = self.get(key, what=what)
        if v is None:
            raise LibertyError(f"{self.where}: {what or self.label()} has no {key}")
        return v

    def sub(self, name: str) -> list["_Node"]:
        return [g for g in self.groups if g.name == name]

    def label(self) -> str:
        return f"{self.name} ({', '.join(map(str, self.args))})"


def _num(v: Any, where: str, what: str) -> float:
    try:
        x = float(v[0] if isinstance(v, list) and len(v) == 1 else v)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {what} is not a number: {v!r}") from None
    if not math.isfinite(x):
        raise LibertyError(f"{where}: {what} is not finite: {v!r}")
    return x


def _str(v: Any, where: str, what: str) -> str:
    if isinstance(v, list) or v is None:
        raise LibertyError(f"{where}: {what} is not a string: {v!r}")
    return format_number(v) if isinstance(v, float) else str(v)


def _bool(v: Any, where: str, what: str) -> bool | None:
    if v is None:
        return None
    s = str(v).lower()
    if s not in ("true", "false"):
        raise LibertyError(f"{where}: {what} must be true or false, not {v!r}")
    return s == "true"


def _number_list(v: Any, where: str, what: str) -> list[float]:
    """index_1("a, b, c") or values("a, b", "c, d") rows -> list of floats of one string."""
    if isinstance(v, float):
        return [v]
    parts = [p.strip() for p in str(v).replace("\\", " ").split(",")]
    try:
        out = [float(p) for p in parts if p]
    except ValueError:
        raise LibertyError(f"{where}: {what}: not a list of numbers: {v!r}") from None
    if not all(math.isfinite(x) for x in out):
        raise LibertyError(f"{where}: {what}: not finite: {v!r}")
    return out


# --------------------------------------------------------------------------------------------
# parsing and the cache

def _parse_file(path: Path) -> list:
    """Parse a Liberty file into its plain form (one library group)."""
    from liberty.parser import parse_liberty
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read: {e}") from None
    try:
        group = parse_liberty(text)
    except Exception as e:   # liberty-parser raises assorted types on bad syntax
        raise LibertyError(f"{path}: not valid Liberty: {e}") from None
    if group.group_name != "library":
        raise LibertyError(f"{path}: top group is {group.group_name!r}, not library")
    return _plain(group)


def _cache_root(cache_dir: str | Path | None) -> Path:
    return Path(cache_dir or os.environ.get(CACHE_ENV) or DEFAULT_CACHE)


def _file_key(path: Path) -> str:
    try:
        st = path.stat()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    ident = f"{_CACHE_VERSION}|{path.resolve()}|{st.st_mtime_ns}|{st.st_size}"
    return f"{path.name}.{hashlib.sha256(ident.encode()).hexdigest()[:16]}"


_MEMO: dict[tuple[str, str], Any] = {}


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", name)


def _fill_cache(path: Path, folder: Path) -> dict:
    """Parse once; store the library group without cells, and each cell, as JSON."""
    plain = _parse_file(path)
    cells = [g for g in plain[3] if g[0] == "cell"]
    head = [plain[0], plain[1], plain[2], [g for g in plain[3] if g[0] != "cell"], plain[4]]
    # violation_delay_degrade_pct is given on timing groups: record every value with one place.
    vddp: dict[str, str] = {}
    for c in cells:
        for p in c[3]:
            for t in p[3]:
                if t[0] != "timing":
                    continue
                for k, v in t[2]:
                    if k == "violation_delay_degrade_pct":
                        vddp.setdefault(json.dumps(v), f"cell {c[1][0] if c[1] else '?'} pin "
                                                      f"{p[1][0] if p[1] else '?'}")
    data = {"header": head, "vddp": vddp, "cells": sorted(str(c[1][0]) for c in cells if c[1])}
    try:
        folder.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=folder.name + ".", dir=folder.parent))
        (tmp / "cells").mkdir()
        for c in cells:
            if c[1]:
                (tmp / "cells" / f"{_safe(str(c[1][0]))}.json").write_text(json.dumps(c))
        (tmp / "library.json").write_text(json.dumps(data))
        try:
            os.rename(tmp, folder)
        except OSError:          # another process filled it first
            import shutil
            shutil.rmtree(tmp, ignore_errors=True)
    except OSError:
        pass                     # an unwritable cache only costs time
    by_name = {str(c[1][0]): c for c in cells if c[1]}
    data["_cells"] = by_name
    return data


def _cached(path: str | Path, cache_dir: str | Path | None) -> tuple[Path, Path, dict]:
    path = Path(path)
    key = _file_key(path)
    folder = _cache_root(cache_dir) / key
    memo = _MEMO.get((str(folder), "library"))
    if memo is None:
        try:
            memo = json.loads((folder / "library.json").read_text())
        except (OSError, ValueError):
            memo = _fill_cache(path, folder)
        _MEMO[(str(folder), "library")] = memo
    return path, folder, memo


def _cell_plain(path: str | Path, cell_name: str, cache_dir) -> tuple[Path, _Node, dict]:
    path, folder, data = _cached(path, cache_dir)
    if cell_name not in data["cells"]:
        near = difflib.get_close_matches(cell_name, data["cells"], n=5, cutoff=0.8)
        raise LibertyError(f"{path}: no cell {cell_name!r}"
                           + (f" (similar: {', '.join(near)})" if near else ""))
    plain = data.get("_cells", {}).get(cell_name)
    if plain is None:
        memo_key = (str(folder), "cell:" + cell_name)
        plain = _MEMO.get(memo_key)
        if plain is None:
            try:
                plain = json.loads((folder / "cells" / f"{_safe(cell_name)}.json").read_text())
            except (OSError, ValueError):
                _MEMO.pop((str(folder), "library"), None)
                plain = _fill_cache(path, folder)["_cells"][cell_name]
            _MEMO[memo_key] = plain
    return path, _Node(plain, str(path)), data
