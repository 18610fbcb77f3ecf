"""A flip-flop with asynchronous pins or side data pins seen as a plain D flip-flop, for the
independent decks of direct.py (whose bench knows CLK, D, Q and the supplies only).

The wrapper ties every asynchronous pin (read from the ff group's ``clear``/``preset`` text,
``!PIN`` active low, ``PIN`` active high) to its inactive rail, every other data pin of
``next_state`` to the level that lets the kept data pin straight through (a scan flop's select
and the other path's data: with D=0 and SCD=1 the scan flop's next_state is SCE itself), inside
a new subckt, and loads every other output with its stated constraint load.  Written from the
Liberty strings alone: nothing here comes from the characterisation path.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from cellar_watch.independent.direct_checks import bool_eval, bool_vars, parse_bool

_ASYNC = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$")


class WrapError(ValueError):
    pass


def inactive_ties(ff: dict) -> dict[str, str]:
    """{async pin: 'high'|'low'} — the inactive level of each clear/preset pin."""
    out = {}
    for role in ("clear", "preset"):
        text = ff.get(role)
        if text is None:
            continue
        m = _ASYNC.match(text)
        if not m:
            raise WrapError(f"{role} {text!r}: only a single (possibly inverted) pin is supported")
        out[m.group(2)] = "high" if m.group(1) == "!" else "low"
    return out


def side_ties(ff: dict, inputs, keep, inverting: bool = False) -> dict[str, str]:
    """{data pin: 'high'|'low'} for every data pin of next_state but the kept one, at levels under
    which next_state equals the kept pin (``inverting``: its complement) whatever it is (fewest
    pins high first); {} when next_state reads no other pin.  WrapError when there are none."""
    text = ff.get("next_state") or ""
    ns = parse_bool(text)
    names = sorted(bool_vars(ns))
    kept = [p for p in names if p in keep]
    if len(kept) != 1:
        raise WrapError(f"next_state {text!r}: the kept pins {list(keep)} hold {len(kept)} of its inputs, not one")
    m = kept[0]
    state = [p for p in names if p not in inputs]          # the state it reads (an enable flop's IQ)
    rest = [p for p in names if p != m and p in inputs]
    for combo in sorted(itertools.product((0, 1), repeat=len(rest)), key=lambda c: (sum(c), c[::-1])):
        env = dict(zip(rest, combo))
        if all(bool_eval(ns, {**env, **dict(zip(state, q)), m: v}) == (1 - v if inverting else v)
               for v in (0, 1) for q in itertools.product((0, 1), repeat=len(state))):
            return {p: "high" if v else "low" for p, v in env.items()}
    raise WrapError(f"next_state {text!r}: no levels of {rest} let {m} {'inverted' if inverting else 'straight'} "
                    f"through whatever the state {state}")


def polarities(ff: dict, inputs, keep) -> list[bool]:
    """The ways side levels can pass the kept data pin through next_state: [False] (straight),
    and True too where some levels pass it inverted (a scan flop's select); WrapError where no
    constant levels pass it straight (next_state reads the state: an enable flop's DE)."""
    side_ties(ff, inputs, keep)               # WrapError where none pass it straight
    out = [False]
    try:
        side_ties(ff, inputs, keep, inverting=True)
        out.append(True)
    except WrapError:
        pass
    return out


def plain_flop(netlist: Path, subckt: str, cell: dict, record, out_dir: Path,
               keep=("CLK", "D", "Q"), inverting: bool = False) -> tuple[Path, str, list[str]]:
    """(path, subckt, ports) of a wrapper whose ports are ``keep`` plus the supplies
    (``inverting``: side levels that load the kept data pin's complement)."""
    ports = list(cell["ports"])
    power = cell["power"]
    ties = inactive_ties(cell["ff"])
    ties.update({p: v for p, v in side_ties(cell["ff"], cell["inputs"], keep, inverting).items() if p not in ties})
    supply = next(p for p, t in power.items() if t == "primary_power")
    ground = next(p for p, t in power.items() if t == "primary_ground")
    inner = []
    loads = []
    for p in ports:
        if p in keep or p in power:
            inner.append(p)
        elif p in ties:
            inner.append(supply if ties[p] == "high" else ground)
        elif p in cell["outputs"]:
            inner.append(f"{p}_w")
            loads.append(f"C{p}_w {p}_w {ground} {record.load(p):.6e}")
        else:
            raise WrapError(f"{netlist}: port {p} of {subckt} is neither kept, asynchronous nor an output")
    outer = [p for p in ports if p in keep or p in power]
    name = f"{subckt}__as_plain_flop" + ("_inverting" if inverting else "")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.spice"
    text = (f"* {subckt} with {', '.join(f'{p} tied {v}' for p, v in ties.items())}; other outputs at their "
            f"constraint load\n.include \"{Path(netlist).resolve()}\"\n"
            f".subckt {name} {' '.join(outer)}\nXw {' '.join(inner)} {subckt}\n" + "\n".join(loads)
            + f"\n.ends {name}\n")
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path, name, outer
