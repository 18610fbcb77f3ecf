"""The stated characterisation conditions: one record per point.

At a low supply a setup or hold time depends on conditions the Liberty format has no
attribute for: the load on the output while the constraint is searched, and the clock
schedule (how long the master latch held D's previous value before the measured edge).
Measured on dfxtp_1 at 0.90 V: setup_rising rise_constraint moves 65 ps between 0.5 fF and
3.4 fF on Q, and a constraint grows about 6 ps per doubling of the half period.  So every
number is measured under one record per point, written as a comment block at the top of
each Liberty file and in the report, and the independent decks read the record back from
the file under test and implement it with their own code.

The record (SI inside; the text gives ns, pF, %):
- constraint_load: the load on each output while constraints are searched;
- window W: the response window.  The clock has 50 % duty and a half period
  H = W + full ramp(related pin) + 2 x full ramp(constrained pin); the full ramp is
  slew / (upper - lower threshold) x slew derate;
- schedule: a precondition rising edge at H/4 + full ramp(CLK) + full ramp(D), CLK falls
  H later, the measured rising edge 2H after the precondition edge, the run ends H after it;
- setup: D holds its previous value from the DC operating point until its measured
  transition; hold: D takes the value to capture at the falling edge H before the measured
  edge and leaves it at the hold offset;
- relaxed reference: setup with D at H before the edge, hold with D at H/2 after it; the
  wrong side: D at H/2 on the other side of the edge; a relaxed clk-to-q of W/2 or more is
  "does not latch within the window", never a value;
- pass: Q within rail_fraction x supply of the opposite rail just before the measured edge
  and of the captured rail at the run's end, and clk-to-q at most (1 + pushout) x the
  relaxed run's; bisection to bisection_tolerance;
- pin capacitance: the charge of the pin's source over its own 0-100 % ramp at pincap_slew,
  divided by the supply, the other inputs low, the outputs at their constraint load;
- CLK->Q: D moves H/2 after each edge at clk2q_d_slew; the window doubles (by count) until
  Q settles (CLK->Q does not depend on the history).
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass

NS, PF = 1e-9, 1e-12

#: the response window at 1.80 V, scaled to a supply V by (1.80 / V) ** WINDOW_EXPONENT.  It must
#: be more than twice every relaxed delay a search measures (else "does not latch").  Measured:
#: the slowest are dfrtp_4's clear at 1.5 ns slew, 0.91 ns at 1.80 V, and dfrtp_4's Q fall after
#: a clock pulse, 13.1 ns at 0.90 V (1.5 ns slew): 2 ns at 1.80 V and 34.3 ns at 0.90 V.  (Issue 5
#: used an exponent of 4.5, 45.25 ns at 0.90 V; 3.6 (24.25 ns) left dfrtp_4's Q fall over W/2;
#: the time a search costs grows with the window.)
WINDOW_AT_1V80_S = 2e-9
WINDOW_EXPONENT = 4.1

_UNITS = {"vdd": 1.0, "window": NS, "pushout": 0.01, "rail_fraction": 0.01, "bisection_tolerance": NS,
          "pincap_slew": NS, "clk2q_d_slew": NS}


def _num(x: float) -> str:
    return format(float(x), ".10g")


def _canon(x: float, unit: float) -> float:
    return float(_num(float(x) / unit)) * unit


BEGIN = "cellar-watch characterisation conditions"
END = "end of conditions"


class ConditionsError(ValueError):
    pass


@dataclass(frozen=True)
class Conditions:
    point: str
    vdd: float
    temp_c: float
    constraint_load: tuple[tuple[str, float], ...]     # (output pin, F)
    window: float                                       # W (s)
    pushout: float                                      # violation_delay_degrade_pct / 100
    rail_fraction: float
    bisection_tolerance: float                          # s
    pincap_slew: float                                  # s
    clk2q_d_slew: float                                 # s

    def __post_init__(self):
        # canonical: every value is the one its text states (10 significant digits in its unit),
        # so the record read back from a Liberty file is the record the characterisation used
        object.__setattr__(self, "constraint_load",
                           tuple((str(p), _canon(c, PF)) for p, c in self.constraint_load))
        object.__setattr__(self, "temp_c", _canon(self.temp_c, 1.0))
        for k, unit in _UNITS.items():
            v = _canon(getattr(self, k), unit)
            if not v > 0:
                raise ConditionsError(f"conditions at {self.point}: {k} must be positive, got {v}")
            object.__setattr__(self, k, v)

    def load(self, pin: str) -> float:
        for p, c in self.constraint_load:
            if p == pin:
                return c
        raise ConditionsError(f"conditions at {self.point}: no constraint load for output {pin}")

    @staticmethod
    def half_period(window: float, related_full_ramp: float, constrained_full_ramp: float) -> float:
        return window + related_full_ramp + 2 * constrained_full_ramp

    def as_dict(self) -> dict:
        d = asdict(self)
        d["constraint_load"] = [list(x) for x in self.constraint_load]
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "Conditions":
        d = dict(d)
        d["constraint_load"] = tuple(tuple(x) for x in d["constraint_load"])
        return cls(**d)

    # ---- text: the Liberty comment block and the report --------------------------------
    def lines(self) -> list[str]:
        loads = ", ".join(f"{p} {_num(c / PF)} pF" for p, c in self.constraint_load)
        return [
            f"{BEGIN} at {self.point}",
            f"supply = {_num(self.vdd)} V",
            f"temperature = {_num(self.temp_c)} C",
            f"constraint_load = {loads}",
            f"window = {_num(self.window / NS)} ns",
            f"pushout = {_num(self.pushout / 0.01)} %",
            f"rail_fraction = {_num(self.rail_fraction / 0.01)} %",
            f"bisection_tolerance = {_num(self.bisection_tolerance / NS)} ns",
            f"pincap_slew = {_num(self.pincap_slew / NS)} ns",
            f"clk2q_d_slew = {_num(self.clk2q_d_slew / NS)} ns",
            "clock : 50 % duty; half period H = window + full ramp(CLK) + 2 x full ramp(D); "
            "full ramp = slew / (upper - lower threshold) x slew derate",
            "schedule : precondition rising edge at H/4 + full ramp(CLK) + full ramp(D); CLK falls H later; "
            "measured rising edge 2H after the precondition edge; the run ends H after it",
            "setup : D holds its previous value from the DC operating point until its measured transition",
            "hold : D takes the value to capture at the falling edge H before the measured edge",
            "state-dependent data pin (an enable) : the precondition edge loads the state opposite to what the "
            "measured edge may load; the other data pins take their levels for the measured edge at the "
            "falling edge H before it, at clk2q_d_slew, as does the constrained pin where the precondition "
            "needs its other level; such a setup is relaxed at H/2",
            "relaxed : setup D at H before the edge, hold D at H/2 after it; wrong side D at H/2 across the "
            "edge; a relaxed clk-to-q of window/2 or more does not latch",
            "pass : Q within rail_fraction of the opposite rail before the edge and of the captured rail at "
            "the end; clk-to-q at most (1 + pushout) x relaxed",
            "pin_capacitance : charge of the pin's source over its 0-100 % ramp at pincap_slew / supply; "
            "other inputs low; outputs at constraint_load",
            "clk_to_q : D moves H/2 after each edge at clk2q_d_slew; window doubled by count until Q settles",
            END,
        ]

    def comment(self) -> str:
        """The Liberty comment block (one /* */ comment)."""
        body = self.lines()
        return "/* " + body[0] + "\n" + "\n".join(" * " + ln for ln in body[1:]) + " */"


_NUMRE = r"([-+0-9.eE]+)"


def _field(lines: dict, key: str, unit: str, where: str) -> float:
    v = lines.get(key)
    m = re.fullmatch(_NUMRE + r"\s*" + re.escape(unit), v or "")
    if not m:
        raise ConditionsError(f"{where}: conditions line {key!r} is {v!r}, expected a number in {unit}")
    return float(m.group(1))


def parse(text: str, where: str = "<text>") -> Conditions:
    """The record from a Liberty file's text (or the report); the block must be complete and
    must read back to the same text, else a ConditionsError naming the file and the fault."""
    m = re.search(re.escape(BEGIN) + r" at (\S+)(.*?)" + re.escape(END), text, re.DOTALL)
    if not m:
        raise ConditionsError(f"{where}: no '{BEGIN}' block")
    point = m.group(1)
    kv = {}
    for raw in m.group(2).splitlines():
        ln = raw.strip().lstrip("*").strip()
        if " = " in ln:
            k, v = ln.split(" = ", 1)
            kv[k.strip()] = v.strip()
    loads = []
    for part in (kv.get("constraint_load") or "").split(","):
        mm = re.fullmatch(r"\s*(\S+)\s+" + _NUMRE + r"\s*pF\s*", part)
        if not mm:
            raise ConditionsError(f"{where}: constraint_load {kv.get('constraint_load')!r} is not 'PIN N pF, ...'")
        loads.append((mm.group(1), float(mm.group(2)) * PF))
    c = Conditions(point=point, vdd=_field(kv, "supply", "V", where), temp_c=_field(kv, "temperature", "C", where),
                   constraint_load=tuple(loads), window=_field(kv, "window", "ns", where) * NS,
                   pushout=_field(kv, "pushout", "%", where) * 0.01,
                   rail_fraction=_field(kv, "rail_fraction", "%", where) * 0.01,
                   bisection_tolerance=_field(kv, "bisection_tolerance", "ns", where) * NS,
                   pincap_slew=_field(kv, "pincap_slew", "ns", where) * NS,
                   clk2q_d_slew=_field(kv, "clk2q_d_slew", "ns", where) * NS)
    block = [ln.strip().lstrip("/*").strip() for ln in m.group(0).splitlines()]
    want = c.lines()
    if [b for b in block if b] != want:
        raise ConditionsError(f"{where}: the conditions block does not read back to the record it states")
    return c


def read_from_liberty(path) -> Conditions:
    from pathlib import Path
    p = Path(path)
    return parse(p.read_text(), str(p))


def window_for(vdd: float) -> float:
    return WINDOW_AT_1V80_S * (1.8 / vdd) ** WINDOW_EXPONENT
