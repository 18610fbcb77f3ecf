"""What each measurement drives and expects, derived from the cell's logic (docs/criteria.md).

Pure functions of a CellModel and an arc: they choose the levels of the pins that a
measurement does not move, the state the cell starts from and the output that shows the
result, by playing the events through Liberty's logic model in both orders.  The result is a
plain dict (it goes into a worker's job, so a change of it reruns the job); times are given
by name (E0, E0f, E1, ...) and placed by the worker under the stated schedule.
"""
from __future__ import annotations

import itertools

from cellar_watch.kit.cellmodel import CellModel, CellModelError
from cellar_watch.liberty import TimingType as TT

SETUP_LIKE = (TT.SETUP_RISING, TT.RECOVERY_RISING, TT.NON_SEQ_SETUP_RISING)
HOLD_LIKE = (TT.HOLD_RISING, TT.REMOVAL_RISING, TT.NON_SEQ_HOLD_RISING)
CONSTRAINT_TYPES = SETUP_LIKE + HOLD_LIKE


class ScenarioError(CellModelError):
    pass


def _rf_level(rf: str) -> int:
    return 1 if rf == "rise" else 0


def _other(rf: str) -> str:
    return "fall" if rf == "rise" else "rise"


# ---- edge delay (rising_edge arcs) -------------------------------------------------------------

def edge_delay(m: CellModel, arc) -> dict:
    """CLK -> output: the data pin carries 1 into E1 and 0 into E2 (its side pins let it through)."""
    if arc.related_pin != m.clock or m.clock_active != 1:
        raise ScenarioError(f"{m.cell}: {arc.timing_type} from {arc.related_pin}: only the rising edge of the "
                            f"clock {m.clock} is characterised")
    data = m.data_pins[0]
    levels = m.capture_levels(0, data)
    at_e1 = m.output(arc.pin, m.edge(dict(levels, **{data: 1}), (0, 1)))
    at_e0 = m.output(arc.pin, m.edge(levels, (0, 1)))
    if at_e1 == at_e0:
        raise ScenarioError(f"{m.cell}: {arc.pin} does not follow {data} through a clock edge")
    static = {p: v for p, v in levels.items() if p not in (data, m.clock)}
    return {"clock": m.clock, "data": data, "static": static, "output": arc.pin,
            "e1": "rise" if at_e1 else "fall"}          # the output's move at E1 (E2 moves it back)


# ---- asynchronous delay (clear / preset) -------------------------------------------------------

def async_delay(m: CellModel, arc, table_rf: str) -> dict:
    """The related pin's move that drives the output ``table_rf`` under the arc's sense."""
    r = arc.related_pin
    if r not in m.async_pins:
        raise ScenarioError(f"{m.cell}: {arc.timing_type} arc from {r}, which is not asynchronous")
    sense = arc.timing_sense.value if arc.timing_sense else "non_unate"
    moves = {"positive_unate": [table_rf], "negative_unate": [_other(table_rf)]}.get(sense, [table_rf, _other(table_rf)])
    others = [p for p in m.async_pins if p != r]
    target = _rf_level(table_rf)
    for r_rf in moves:
        # the other asynchronous pins: inactive first
        for combo in itertools.product(*[(m.inactive(p), 1 - m.inactive(p)) for p in others]):
            for iq0 in (0, 1):
                lv = dict(m.capture_levels(iq0), **dict(zip(others, combo)))
                lv[r] = 1 - _rf_level(r_rf)
                before = m.edge(lv, (1 - iq0, iq0))          # E0 loads iq0 unless something forces
                after = m.settle(dict(lv, **{r: _rf_level(r_rf)}), before)
                if m.output(arc.pin, before) == 1 - target and m.output(arc.pin, after) == target:
                    static = {p: v for p, v in lv.items() if p not in (r, m.clock)}
                    return {"clock": m.clock, "related": r, "related_rf": r_rf, "static": static,
                            "output": arc.pin, "output_rf": table_rf}
    raise ScenarioError(f"{m.cell}: no levels make {arc.pin} {table_rf} from {r} ({sense})")


# ---- constraints ------------------------------------------------------------------------------

def _play(m: CellModel, levels: dict, state, events):
    """Events in order: ('clock',) an active clock edge, (pin, level) a level change."""
    lv = dict(levels)
    state = m.settle(lv, state)
    for ev in events:
        if ev[0] == "clock":
            state = m.edge(lv, state)
        else:
            lv[ev[0]] = ev[1]
            state = m.settle(lv, state)
    return state


def constraint_cases(m: CellModel, arc, table_rf: str) -> list[dict]:
    """Every scenario of one constraint table whose worst (largest) value is the table's (the
    header's default_constraint_arc_mode "worst"): the constrained data pin passed straight
    through next_state and, where the other data pins can also pass it inverted (a scan flop's
    SCE: D=0, SCD=1 loads SCE, D=1, SCD=0 loads its complement), that case too.  Measured: on
    sdfxtp_1 at 1.80 V, (0.01, 0.01) ns, SCE setup rise_constraint is 148 ps loading 1 and 276 ps
    loading 0 (the kit's 260 ps)."""
    c = arc.pin
    if c in m.data_pins and m.pass_levels(c) is None and m.pass_levels(c, invert=True) is None:
        # next_state passes C only with the state opposite to another data pin (an enable
        # flop's DE: D opposite to Q): both polarities of that, the worst is the value
        return [state_dependent(m, arc, table_rf, outcome) for outcome in (1, 0)]
    cases = [constraint(m, arc, table_rf)]
    if c in m.data_pins and m.pass_levels(c, invert=True) is not None:
        cases.append(constraint(m, arc, table_rf, invert=True))
    return cases


def state_dependent(m: CellModel, arc, table_rf: str, outcome: int) -> dict:
    """A constraint of a data pin C that next_state passes only for some state (edfxtp_1's DE:
    with D opposite to Q, DE decides whether Q changes): the precondition edge E0 loads a state
    (every data pin at its E0 level), at E0f the other data pins take their levels for the
    measured edge and C its pre-move level, C moves at E1 -/+ x, and the observed output ends at
    ``outcome`` in the relaxed order and not in the wrong one.  The levels are the first, fewest
    moves at E0f first, that do so whatever state the cell had before E0 (E0 must load it)."""
    tt = arc.timing_type.value
    if tt not in (TT.SETUP_RISING, TT.HOLD_RISING) or arc.related_pin != m.clock or m.clock_active != 1:
        raise ScenarioError(f"{m.cell}: {tt} of {arc.pin} against {arc.related_pin}: a state-dependent data pin is "
                            f"characterised against the rising clock only")
    c, clock = arc.pin, m.clock
    hold_like = tt in HOLD_LIKE
    c_after = _rf_level(table_rf)
    data = list(m.data_pins)
    others = [p for p in data if p != c]
    move, edge = (c, c_after), ("clock",)
    options = []
    for l1 in itertools.product((0, 1), repeat=len(others)):
        after = dict(zip(others, l1), **{c: 1 - c_after})
        for l0 in itertools.product((0, 1), repeat=len(data)):
            at_e0 = dict(zip(data, l0))
            moved = [p for p in data if at_e0[p] != after[p]]
            options.append((len(moved), l0, l1, at_e0, after, moved))
    options.sort(key=lambda o: (o[0], o[1], o[2]))
    for _, _, _, at_e0, after, moved in options:
        lv = dict(m.quiescent(), **at_e0)
        lv[clock] = 0
        pre = [("clock",)] + [(p, after[p]) for p in moved]
        relaxed = pre + ([move, edge] if not hold_like else [edge, move])
        wrong = pre + ([edge, move] if not hold_like else [move, edge])
        ends = {s0: (_play(m, lv, s0, relaxed), _play(m, lv, s0, wrong), _play(m, lv, s0, pre))
                for s0 in ((0, 1), (1, 0))}
        if len(set(ends.values())) != 1:
            continue                      # E0 did not load a state: it would be the DC point's
        s_rel, s_wrong, s_pre = ends[(0, 1)]
        upto = relaxed[:len(pre) + (0 if hold_like else 1)]
        s_before = _play(m, lv, (0, 1), upto)
        s_edge = _play(m, lv, (0, 1), upto + [edge])
        for out in m.outputs:
            o_rel, o_wrong = m.output(out, s_rel), m.output(out, s_wrong)
            if o_rel == o_wrong or o_rel != outcome:
                continue
            o_before = m.output(out, s_before)
            moves = m.output(out, s_edge) != o_before
            if moves and m.output(out, s_edge) != o_rel:
                continue
            return {"timing_type": tt, "constrained": c, "related": clock, "related_is_clock": True,
                    "hold_like": hold_like, "c_initial": at_e0[c], "c_pre": c in moved, "c_rf": table_rf,
                    "related_initial": 0, "clock": clock,
                    "static": {p: after[p] for p in others} | {p: v for p, v in m.quiescent().items()
                                                               if p not in data and p != clock},
                    "e0_static": {p: at_e0[p] for p in moved if p != c},
                    "output": out, "outcome": o_rel, "moves": moves,
                    "moves_at_c": not hold_like and m.output(out, s_pre) != o_before}
    raise ScenarioError(f"{m.cell}: no levels make the order of {c} and {clock} end {outcome} on any output "
                        f"({tt} {table_rf})")


def constraint(m: CellModel, arc, table_rf: str, invert: bool = False) -> dict:
    """Setup-like (C moves x before R's rising edge) or hold-like (x after) checks of C against R
    (``invert``: a data pin's side levels that load its complement)."""
    tt = arc.timing_type.value
    if tt not in CONSTRAINT_TYPES:
        raise ScenarioError(f"{m.cell}: {tt} is not a constraint characterised here")
    c, r = arc.pin, arc.related_pin
    hold_like = tt in HOLD_LIKE
    c_after = _rf_level(table_rf)
    r_is_clock = r == m.clock
    if r_is_clock and m.clock_active != 1:
        raise ScenarioError(f"{m.cell}: only the rising clock edge is characterised")
    if not r_is_clock and r not in m.async_pins:
        raise ScenarioError(f"{m.cell}: {tt} of {c} against {r}, which is neither the clock nor asynchronous")
    c_data = c in m.data_pins
    # the constrained pin: data pins in hold start at their final level and take the captured
    # level at E0f; every other constrained pin sits at its pre-move level from the DC point
    c_pre = c_data and hold_like
    c_initial = c_after if c_pre else 1 - c_after
    free = [p for p in m.inputs if p not in (c, r, m.clock)]
    if c_data:
        base = m.capture_levels(0, c, invert)
        candidates = [{p: base[p] for p in free}]
    else:
        def options(p):
            if p in m.async_pins:
                return (m.inactive(p), 1 - m.inactive(p))
            return (0, 1) if p in m.data_pins else (0,)
        candidates = [dict(zip(free, combo)) for combo in itertools.product(*[options(p) for p in free])]
    r_before = (1 - m.clock_active) if r_is_clock else m.async_pins[r].active
    r_edge = ("clock",) if r_is_clock else (r, 1 - m.async_pins[r].active)
    for static in candidates:
        lv = dict(static, **{c: c_initial, r: r_before})
        lv[m.clock] = 1 - m.clock_active                  # the clock low (no edge unless R is it)
        pre = [("clock",)] if r_is_clock else []          # E0 (ignored where something forces)
        if c_pre:
            pre.append((c, 1 - c_after))                   # E0f: the value to capture
        move = (c, c_after)
        relaxed = pre + ([move, r_edge] if not hold_like else [r_edge, move])
        wrong = pre + ([r_edge, move] if not hold_like else [move, r_edge])
        s0 = (0, 1)
        s_rel, s_wrong = _play(m, lv, s0, relaxed), _play(m, lv, s0, wrong)
        # the relaxed state just before R's edge
        upto = relaxed[:len(pre) + (0 if hold_like else 1)]      # up to (not including) R's edge
        s_before = _play(m, lv, s0, upto)
        for out in m.outputs:
            o_rel, o_wrong = m.output(out, s_rel), m.output(out, s_wrong)
            if o_rel != o_wrong:
                o_before = m.output(out, s_before)
                # the state right after R's edge in the relaxed order (hold-like: before C moves)
                s_edge = _play(m, lv, s0, upto + [r_edge])
                moves = m.output(out, s_edge) != o_before
                if moves and m.output(out, s_edge) != o_rel:
                    continue
                # setup-like: did O move at C's own edge, before R's?  Then only the final state
                # shows the order of the two events (criterion (a) alone)
                moves_at_c = (not hold_like and m.output(out, _play(m, lv, s0, pre)) != o_before)
                return {"timing_type": tt, "constrained": c, "related": r, "related_is_clock": r_is_clock,
                        "hold_like": hold_like, "c_initial": c_initial, "c_pre": c_pre, "c_rf": table_rf,
                        "related_initial": r_before, "clock": m.clock,
                        "static": {p: v for p, v in lv.items() if p not in (c, r) and not (r_is_clock and p == m.clock)},
                        "output": out, "outcome": o_rel, "moves": moves, "moves_at_c": moves_at_c}
    raise ScenarioError(f"{m.cell}: no levels make the order of {c} and {r} matter for any output ({tt} {table_rf})")


# ---- min_pulse_width ------------------------------------------------------------------------

def pulse_width(m: CellModel, arc, table_rf: str) -> dict:
    """A high (rise_constraint) or low (fall_constraint) pulse on the arc's pin; the output is
    the arc's related_output_pin (else the first output)."""
    p = arc.pin
    out = getattr(arc, "related_output_pin", None) or m.outputs[0]
    high = table_rf == "rise"
    if p == m.clock:
        if m.clock_active != 1:
            raise ScenarioError(f"{m.cell}: only a rising-edge clock is characterised")
        data = m.data_pins[0]
        lv = m.capture_levels(0, data)
        if m.output(out, m.edge(dict(lv, **{data: 1}), (0, 1))) == m.output(out, m.edge(lv, (0, 1))):
            raise ScenarioError(f"{m.cell}: {out} does not follow {data}")
        static = {q: v for q, v in lv.items() if q not in (data, m.clock)}
        # both values a clock pulse can load (the output rising and falling): the larger width is
        # the value (the header's default_constraint_arc_mode "worst")
        cases = [{"iq0": v, "output_before": m.output(out, (v, 1 - v))} for v in (0, 1)]
        return {"pin": p, "kind": "clock", "high": high, "data": data, "static": static, "output": out,
                "clock": m.clock, "cases": cases}
    if p in m.async_pins:
        a = m.async_pins[p]
        if (a.active == 1) != high:
            raise ScenarioError(f"{m.cell}: a {'high' if high else 'low'} pulse on {p} does not assert it")
        forced = m.forced(dict(m.quiescent(), **{p: a.active}))
        iq0 = 1 - forced[0]
        lv = m.capture_levels(iq0)
        if m.output(out, (iq0, 1 - iq0)) == m.output(out, forced):
            raise ScenarioError(f"{m.cell}: asserting {p} does not move {out}")
        static = {q: v for q, v in lv.items() if q not in (p, m.clock)}
        return {"pin": p, "kind": "async", "high": high, "static": static, "output": out, "clock": m.clock,
                "cases": [{"iq0": iq0, "output_before": m.output(out, (iq0, 1 - iq0))}]}
    raise ScenarioError(f"{m.cell}: min_pulse_width on {p}, neither the clock nor asynchronous")


# ---- pin capacitance ------------------------------------------------------------------------

def quiescent(m: CellModel) -> dict:
    return dict(m.quiescent())
