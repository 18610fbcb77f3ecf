"""A cell as the kit describes it: pins, the ff group, the output functions and the arcs.

Everything the characterisation needs about a cell is read from the kit's tt_025C_1v80
Liberty (its conventions, never its values) and the subckt's port order: which pin is the
clock, which pins are asynchronous and at which level they act, which data pins let a
measured pin through, and what the outputs are as functions of the state.  No cell, pin or
timing-type name is written in the characterisation code; they come from here.

The logic model is Liberty's: with clear and preset both active the state is
(clear_preset_var1, clear_preset_var2); clear alone gives IQ = 0, preset alone IQ = 1; else an
edge of clocked_on loads next_state (evaluated with IQ as it was).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from cellar_watch import liberty as lib


class CellModelError(ValueError):
    pass


# ---- Liberty Boolean expressions ---------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class Expr:
    """A Liberty Boolean expression (!, ', &, *, juxtaposition, |, +, ^, parentheses, 0/1)."""

    def __init__(self, text: str, where: str = ""):
        self.text = text
        self.where = where
        self._toks = self._tokens(text)
        self._i = 0
        self.tree = self._or()
        if self._i != len(self._toks):
            raise CellModelError(f"{where}: cannot parse {text!r} at token {self._i}")
        self.names = tuple(sorted(self._names(self.tree)))

    def _tokens(self, text):
        out, pos = [], 0
        while pos < len(text):
            m = _TOKEN.match(text, pos)
            if not m or m.end() == pos:
                break
            pos = m.end()
            if m.group(1):
                out.append(("name", m.group(1)))
            elif m.group(2) and not m.group(2).isspace():
                out.append(("op", m.group(2)))
        return out

    def _peek(self):
        return self._toks[self._i] if self._i < len(self._toks) else (None, None)

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._i += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._i += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, val = self._peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self._i += 1
                node = ("and", node, self._unary())
            elif kind == "name" or (kind, val) in (("op", "("), ("op", "!")):
                node = ("and", node, self._unary())          # juxtaposition
            else:
                return node

    def _unary(self):
        kind, val = self._peek()
        if (kind, val) == ("op", "!"):
            self._i += 1
            node = ("not", self._unary())
        elif (kind, val) == ("op", "("):
            self._i += 1
            node = self._or()
            if self._peek() != ("op", ")"):
                raise CellModelError(f"{self.where}: unbalanced parentheses in {self.text!r}")
            self._i += 1
        elif kind == "name":
            self._i += 1
            node = ("const", 1) if val == "1" else ("name", val)
        elif kind == "op" and val in "01":
            self._i += 1
            node = ("const", int(val))
        else:
            raise CellModelError(f"{self.where}: unexpected {val!r} in {self.text!r}")
        while self._peek() == ("op", "'"):
            self._i += 1
            node = ("not", node)
        return node

    def _names(self, n):
        if n[0] == "name":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._names(x) for x in n[1:]))

    def __call__(self, env: dict) -> int:
        return self._eval(self.tree, env)

    def _eval(self, n, env) -> int:
        op = n[0]
        if op == "name":
            if n[1] not in env:
                raise CellModelError(f"{self.where}: {self.text!r} names {n[1]!r}, which has no value")
            return int(env[n[1]])
        if op == "const":
            return n[1]
        if op == "not":
            return 1 - self._eval(n[1], env)
        a, b = self._eval(n[1], env), self._eval(n[2], env)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


# ---- the cell ------------------------------------------------------------------------------

_HL = {"H": 1, "L": 0}


@dataclass(frozen=True)
class AsyncPin:
    pin: str
    role: str          # the ff attribute that names it: 'clear' | 'preset'
    active: int        # the level at which it acts


@dataclass
class CellModel:
    cell: str                          # the kit's cell name
    ports: tuple[str, ...]             # subckt order
    conventions: lib.CellConventions
    where: str = ""
    clock: str = field(init=False)
    clock_active: int = field(init=False)       # 1: rising edge loads next_state
    async_pins: dict = field(init=False)        # pin -> AsyncPin
    next_state: Expr = field(init=False)
    functions: dict = field(init=False)         # output -> Expr over the state names

    def __post_init__(self):
        conv, w = self.conventions, self.where or self.conventions.name
        seq = conv.sequential
        if seq is None or seq.kind != "ff":
            raise CellModelError(f"{w}: cell {conv.name} has no ff group (only flip-flops are characterised yet)")
        self.state_names = tuple(seq.names)
        clocked = Expr(seq.get("clocked_on"), f"{w} clocked_on")
        if len(clocked.names) != 1:
            raise CellModelError(f"{w}: clocked_on {clocked.text!r} must name one pin")
        self.clock = clocked.names[0]
        self.clock_active = clocked({self.clock: 1})
        self.next_state = Expr(seq.get("next_state"), f"{w} next_state")
        self.async_pins = {}
        for role in ("clear", "preset"):
            text = seq.get(role)
            if text is None:
                continue
            e = Expr(text, f"{w} {role}")
            if len(e.names) != 1:
                raise CellModelError(f"{w}: {role} {text!r} must name one pin")
            pin = e.names[0]
            self.async_pins[pin] = AsyncPin(pin, role, e({pin: 1}) and 1 or 0)
        self.var = tuple(_HL.get(seq.get(f"clear_preset_var{i}") or "", None) for i in (1, 2))
        self.functions = {}
        for p in conv.pins:
            if p.direction == "output":
                if p.function is None:
                    raise CellModelError(f"{w}: output {p.name} has no function")
                self.functions[p.name] = Expr(p.function, f"{w} pin {p.name} function")
        known = set(self.inputs) | set(self.state_names)
        for name, e in [("next_state", self.next_state)] + list(self.functions.items()):
            bad = set(e.names) - known
            if bad:
                raise CellModelError(f"{w}: {name} names unknown {sorted(bad)}")
        missing = [p for p in self.inputs + self.outputs + tuple(pg.name for pg in conv.pg_pins) if p not in self.ports]
        if missing:
            raise CellModelError(f"{w}: pins {missing} of {conv.name} are not ports of its subckt {list(self.ports)}")

    # ---- pins ------------------------------------------------------------------------
    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.conventions.pins if p.direction == "input")

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.conventions.pins if p.direction == "output")

    @property
    def data_pins(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if p != self.clock and p not in self.async_pins)

    @property
    def power(self) -> dict[str, str]:
        return {pg.name: pg.pg_type for pg in self.conventions.pg_pins}

    def is_supply(self, pg_pin: str) -> bool:
        return self.power[pg_pin] in ("primary_power", "nwell", "backup_power")

    def inactive(self, pin: str) -> int:
        return 1 - self.async_pins[pin].active

    def quiescent(self) -> dict[str, int]:
        """Every input's level when nothing drives it: asynchronous pins inactive, clock and data low."""
        return {p: (self.inactive(p) if p in self.async_pins else 0) for p in self.inputs}

    def capture_levels(self, value: int, through: str | None = None, invert: bool = False) -> dict[str, int]:
        """Data-pin levels (the others quiescent) under which a clock edge loads ``value``.  With
        ``through``, that data pin carries the value and the other data pins are set so that
        next_state equals it whatever the state (the first such assignment, quiescent first);
        with ``invert``, so that next_state is its complement (a scan flop's SCE with D=1, SCD=0)."""
        lv = self.pass_levels(through, invert)
        if lv is None:
            raise CellModelError(f"{self.cell}: no levels of {[p for p in self.data_pins if p != through]} let "
                                 f"{through or self.data_pins[0]} {'inverted ' if invert else ''}through "
                                 f"next_state {self.next_state.text!r}")
        lv[through or self.data_pins[0]] = value
        return lv

    def pass_levels(self, through: str | None = None, invert: bool = False) -> dict[str, int] | None:
        """The first levels of the other data pins (quiescent first) under which next_state is
        ``through`` (or, with ``invert``, its complement) whatever the state; None if there are none."""
        through = through or self.data_pins[0]
        others = [p for p in self.data_pins if p != through]
        for combo in itertools.product((0, 1), repeat=len(others)):
            lv = dict(self.quiescent())
            lv.update(zip(others, combo))
            if all(self.next_state(dict(lv, **{through: x, self.state_names[0]: iq, self.state_names[1]: 1 - iq}))
                   == (1 - x if invert else x) for x in (0, 1) for iq in (0, 1)):
                return lv
        return None

    # ---- state -----------------------------------------------------------------------
    def forced(self, levels: dict[str, int]) -> tuple[int, int] | None:
        """(IQ, IQ_N) forced by the asynchronous pins at these levels, None when none acts."""
        act = {a.role for p, a in self.async_pins.items() if levels[p] == a.active}
        if {"clear", "preset"} <= act:
            if None in self.var:
                raise CellModelError(f"{self.cell}: clear and preset both active but no clear_preset_var1/2")
            return self.var
        if "clear" in act:
            return (0, 1)
        if "preset" in act:
            return (1, 0)
        return None

    def settle(self, levels: dict[str, int], state: tuple[int, int]) -> tuple[int, int]:
        """The state after the asynchronous pins take these levels (no clock edge)."""
        f = self.forced(levels)
        return state if f is None else f

    def edge(self, levels: dict[str, int], state: tuple[int, int]) -> tuple[int, int]:
        """The state after an active clock edge at these levels."""
        f = self.forced(levels)
        if f is not None:
            return f
        env = dict(levels, **dict(zip(self.state_names, state)))
        iq = self.next_state(env)
        return (iq, 1 - iq)

    def output(self, out: str, state: tuple[int, int]) -> int:
        return self.functions[out](dict(zip(self.state_names, state)))

    # ---- arcs ------------------------------------------------------------------------
    def arcs(self, *timing_types: str) -> list[lib.Arc]:
        return [a for a in self.conventions.arcs if not timing_types or a.timing_type.value in timing_types]

    def as_plain(self) -> dict:
        """The description as plain strings (what a worker's job and the independent decks get)."""
        seq = self.conventions.sequential
        return {"ports": list(self.ports), "inputs": list(self.inputs),
                "outputs": {o: self.conventions.pin(o).function for o in self.outputs},
                "ff": dict(seq.attrs), "power": self.power}


def cell_model(conventions: lib.CellConventions, ports, where: str = "") -> CellModel:
    return CellModel(conventions.name, tuple(ports), conventions, where)
