"""G1 and G2 on the released Liberty: OpenSTA reads each file and times the checks each released
arc calls for; Yosys maps registers onto the merged library.  Every check that cannot run (a tool
missing, a file missing, OpenSTA or Yosys failing or warning, a line not parsed) is a failing
gate naming what failed, never a pass or a skipped gate."""
from __future__ import annotations

from pathlib import Path

from cellar_watch import liberty as lib
from cellar_watch.flow import Context
from cellar_watch.kit import NoKitError
from cellar_watch.kit.points import SHIPPED_REFERENCE, Point
from cellar_watch.liberty import TimingType as TT
from cellar_watch.tools import ToolError
from cellar_watch.signoff import gates
from cellar_watch.signoff.sta import (sta_async_checks, sta_flop_pair, sta_library_binding, sta_link,
                                      sta_read)
from cellar_watch.signoff.synth import unexpected_warnings, yosys_instantiate, yosys_map, yosys_map_async

#: two values OpenSTA prints with 6 decimals of ns are the same value within this (s)
SAME_S = 1e-15
#: the registers G2 maps, each onto the cell of its role; a scan flop is read and linked instead
ROLES = {frozenset(): "plain", frozenset({"clear"}): "reset", frozenset({"clear", "preset"}): "set_reset",
         frozenset({"enable"}): "enable"}
#: the number of register bits (and flops) G2 maps or instantiates
G2_WIDTH = 4


def _failed(exc: Exception) -> str:
    """What failed, for a gate's measured figure: the exception's type and message, a tool's
    offending lines included (its script and log are the gate's detail: _where)."""
    text = str(exc)
    if isinstance(exc, ToolError) and exc.script is not None:
        text = text.replace(f" (script {exc.script}, log {exc.log})", "", 1)
    return f"{type(exc).__name__}: {text}"[:300]


def _where(exc: Exception) -> str:
    """The script and log of a tool's failed run ('' for any other error)."""
    return f"script {exc.script}, log {exc.log}" if isinstance(exc, ToolError) and exc.script is not None else ""


def _fail(name: str, exc: Exception, limit) -> gates.Gate:
    """The failing gate of a check that could not run: what failed, and where its run is kept."""
    return gates.Gate(name, False, _failed(exc), limit, _where(exc))


def _need(merged: Path | None, p: Point) -> Path:
    """The merged library of the point; its absence is an error naming the point."""
    if merged is None:
        raise FileNotFoundError(f"no merged library written at {p.name}")
    return merged


def g1(ctx: Context, cells, points, paths: dict, merged: dict, released: dict, so) -> list[gates.Gate]:
    """On the released files: OpenSTA reads every one with no Warning or Error (preset/clear arcs
    enabled), times a two-flop netlist of each released cell and, on a cell with asynchronous pins,
    reports an asynchronous path, a recovery and a removal check and a min_pulse_width check.  Each
    check is expected exactly where its arc is released (a check OpenSTA reports without its arc,
    or misses with it, fails).  With the kit's Liberty read before the merged library, OpenSTA
    times every released cell's pair with the written values (read_order_gates)."""
    out = []
    for p in points:
        here = [c for c in cells if (c, p.name) in released]
        files = []
        for c in here:
            if (c, p.name) in paths:
                files.append(("cell", paths[(c, p.name)]))
            else:
                out.append(gates.Gate(f"G1 OpenSTA reads {c}__{p.name}.lib", False,
                                      f"{c} is released at {p.name} but its file is not written", "no Warning/Error"))
        if p.name in merged:
            files.append(("merged", merged[p.name]))
        elif here:
            out.append(gates.Gate(f"G1 OpenSTA reads the merged library at {p.name}", False,
                                  f"{len(here)} cells released at {p.name} but no merged library written",
                                  "no Warning/Error"))
        for what, pth in files:
            try:
                sta_read([pth], ctx.build / "sta" / "g1_read" / f"{what}_{Path(pth).stem}")
                out.append(gates.Gate(f"G1 OpenSTA reads {Path(pth).name}", True, "clean", "no Warning/Error"))
            except Exception as exc:  # StaError carries the lines
                out.append(_fail(f"G1 OpenSTA reads {Path(pth).name}", exc, "no Warning/Error"))
        pairs = {}                    # cell -> its flop pair (sta_library_binding), or why it has none
        for cell in here:
            arcs = set(released[(cell, p.name)])
            m = ctx.model(cell)
            cell_name = ctx.kit.cell_name(cell)
            d_pin = m.data_pins[0]
            want = _pair_expected(arcs, d_pin, m.clock)
            name = f"G1 setup and hold checks on two {cell} at {p.name}"
            try:
                # the other data pins held where they let the first through (a scan flop's SCE and SCD
                # 0, an enable flop's DE 1): unconnected, their own checks are unconstrained endpoints
                case = {q: v for q, v in m.capture_levels(0, d_pin).items() if q in m.data_pins and q != d_pin}
                pairs[cell] = {"cell": cell_name, "clk_pin": m.clock, "d_pin": d_pin, "q_pin": m.outputs[0],
                               "case": case}
                pair = sta_flop_pair([_need(merged.get(p.name), p)], cell_name,
                                     ctx.build / "sta" / "g1_pair" / p.name / cell,
                                     clk_pin=m.clock, d_pin=d_pin, q_pin=m.outputs[0], case=case)
                got = {k: pair[k] is not None for k in ("setup", "hold")}
                so.data.setdefault("flop_pair", {})[f"{cell} {p.name}"] = {k: pair[k] for k in ("setup", "hold")}
                out.append(gates.Gate(name, got == want, _reported(got), _reported(want)))
            except Exception as exc:          # a failing gate; the cell's other G1 gates still run
                pairs.setdefault(cell, exc)
                out.append(_fail(name, exc, _reported(want)))
            out += scan_checks(ctx, cell, p, merged.get(p.name), arcs, so)
            out += async_checks(ctx, cell, p, merged.get(p.name), arcs, so)
        out += read_order_gates(ctx, p, merged.get(p.name), pairs, so)
    return out


def async_checks(ctx: Context, cell: str, p: Point, merged: Path | None, arcs: set, so) -> list[gates.Gate]:
    """G1 on every asynchronous pin of the cell (the kit's model names them, whatever is released):
    OpenSTA's asynchronous path, recovery and removal check (and, on the first pin, the clock's
    min_pulse_width check), each expected exactly where its arc is released: a pin whose arcs are
    all withheld is still timed, and every check is then expected missing."""
    m = ctx.model(cell)
    out = []
    q = m.outputs[0]
    for apin in m.async_pins:
        whats = {"path": f"a {apin} -> {q} path", "recovery": f"a {apin} recovery check",
                 "removal": f"a {apin} removal check", "min_pulse_width": f"a {m.clock} min_pulse_width check"}
        if apin != next(iter(m.async_pins)):         # the clock's pulse check: one gate a cell
            whats.pop("min_pulse_width")
        want = {"path": any(a.startswith(f"{q} ") and a.endswith(f" from {apin}")
                            and a.split(" ")[1] in (TT.CLEAR, TT.PRESET) for a in arcs),
                "recovery": f"{apin} {TT.RECOVERY_RISING} from {m.clock}" in arcs,
                "removal": f"{apin} {TT.REMOVAL_RISING} from {m.clock}" in arcs,
                "min_pulse_width": f"{m.clock} {TT.MIN_PULSE_WIDTH} from {m.clock}" in arcs}
        names = {k: f"G1 OpenSTA reports {w} on {cell} at {p.name}" for k, w in whats.items()}
        wanted = {k: "reported" if want[k] else "missing (its arc not released)" for k in whats}
        try:
            r = sta_async_checks([_need(merged, p)], ctx.kit.cell_name(cell),
                                 ctx.build / "sta" / "g1_async" / p.name / cell / apin,
                                 clk_pin=m.clock, d_pin=m.data_pins[0], async_pin=apin, q_pin=q,
                                 async_edge="rise" if m.async_pins[apin].active == 0 else "fall")
        except Exception as exc:     # every check of the pin fails, each naming the error
            out += [_fail(names[k], exc, wanted[k]) for k in whats]
            continue
        got = {"path": any(v is not None for v in r["async_delay"].values()),
               "recovery": r["recovery"] is not None, "removal": r["removal"] is not None,
               "min_pulse_width": any(v for v in r["min_pulse_width"].get(m.clock, {}).values())}
        so.data.setdefault("async_checks", {})[f"{cell} {apin} {p.name}"] = dict(got)
        for k in whats:
            out.append(gates.Gate(names[k], got[k] == want[k], "reported" if got[k] else "missing", wanted[k]))
    return out


def _pair_expected(arcs, d_pin: str, clock: str) -> dict:
    """Which checks a two-flop pair must report at ``d_pin``: each where its arc is released."""
    return {"setup": f"{d_pin} {TT.SETUP_RISING} from {clock}" in arcs,
            "hold": f"{d_pin} {TT.HOLD_RISING} from {clock}" in arcs}


def _reported(d: dict) -> str:
    return ", ".join(f"{k} {'reported' if v else 'missing'}" for k, v in d.items())


def scan_modes(test_cell) -> list[tuple[str, dict[str, int], str]]:
    """(data pin, constant pins, mode) of a scan flop from its test_cell: the functional path
    (the test_cell's next_state pin, scan enable 0, scan in 0) and the scan path (scan in, scan
    enable 1, the functional pin 0)."""
    by = {tp.signal_type: tp.name for tp in test_cell.pins if tp.signal_type}
    enable, scan_in = by.get("test_scan_enable"), by.get("test_scan_in")
    func = [tp.name for tp in test_cell.pins if tp.direction == "input"
            and tp.name in (test_cell.sequential.get("next_state") or "") and tp.name not in (enable, scan_in)]
    if enable is None or scan_in is None or len(func) != 1:
        raise ValueError(f"test_cell: no scan enable, scan in and one functional data pin ({by}, {func})")
    return [(func[0], {enable: 0, scan_in: 0}, f"{enable} 0"), (scan_in, {enable: 1, func[0]: 0}, f"{enable} 1")]


def scan_checks(ctx: Context, cell: str, p: Point, merged: Path | None, arcs: set, so) -> list[gates.Gate]:
    """G1 on a scan flop (the kit's cell has a test_cell, or the released one has): setup and hold
    at the functional data pin with the scan enable held 0, and at the scan input with it held 1
    (set_case_analysis), each reported where its arc is released (the library time OpenSTA used is
    the written table's at the pair's slews).  The modes are the kit's test_cell's; a released
    file whose test_cell is missing, unreadable or gives other modes fails each mode's gate."""
    cell_name = ctx.kit.cell_name(cell)
    m = ctx.model(cell)
    kit_tc = m.conventions.test_cell
    why = None
    try:
        tc = lib.read_liberty_file(_need(merged, p)).cell(cell_name).test_cell
        if tc is None:
            why = f"the released {cell_name} has no test_cell"
    except Exception as exc:
        tc, why = None, f"the released test_cell cannot be read: {_failed(exc)}"
    if kit_tc is None and tc is None:
        return []                    # not a scan flop
    try:
        modes = scan_modes(kit_tc if kit_tc is not None else tc)
    except ValueError as exc:
        return [_fail(f"G1 scan modes of {cell} at {p.name}", exc, "a scan enable, a scan in and "
                           "one functional data pin")]
    if why is None and kit_tc is not None:
        try:
            theirs = scan_modes(tc)
            if theirs != modes:
                why = f"the released test_cell gives the scan modes {theirs}, the kit's {modes}"
        except ValueError as exc:
            why = f"the released test_cell: {_failed(exc)}"
    out = []
    for d_pin, case, mode in modes:
        name = f"G1 setup and hold checks at {d_pin} of two {cell} with {mode} at {p.name}"
        want = _pair_expected(arcs, d_pin, m.clock)
        if why is not None:
            out.append(gates.Gate(name, False, why[:300], _reported(want)))
            continue
        try:
            pair = sta_flop_pair([merged], cell_name, ctx.build / "sta" / "g1_scan" / p.name / cell / d_pin,
                                 clk_pin=m.clock, d_pin=d_pin, q_pin=m.outputs[0], case=case)
        except Exception as exc:
            out.append(_fail(name, exc, _reported(want)))
            continue
        got = {k: pair[k] is not None for k in ("setup", "hold")}
        so.data.setdefault("scan_pair", {})[f"{cell} {d_pin} {p.name}"] = {k: pair[k] for k in ("setup", "hold")}
        out.append(gates.Gate(name, got == want, _reported(got), _reported(want)))
    return out


def kit_liberty(kit, point: str) -> Path:
    """The kit's shipped Liberty at ``point``, or the reference one where the kit ships none there."""
    try:
        return kit.liberty(point)
    except NoKitError:
        return kit.liberty(SHIPPED_REFERENCE)


def _values(r: dict) -> dict[str, float | None]:
    """The figures of one pair of sta_library_binding: CLK->Q at dout and the library times."""
    return {"CLK->Q rise": r["clk_to_q"]["rise"], "CLK->Q fall": r["clk_to_q"]["fall"],
            **{f"{check} D {rf}": r[f"{check} {rf}"]["library_time"] if r[f"{check} {rf}"] else None
               for check in ("setup", "hold") for rf in ("rise", "fall")}}


#: the tables of a whole setup or hold timing group (the kit's hd flops write both)
WHOLE_CONSTRAINT = ("fall_constraint", "rise_constraint")


def partial_groups(written: Path, pairs: dict) -> dict[str, dict[str, list[str]]]:
    """{cell: {'setup'|'hold': its table kinds}} for each pair's setup_rising or hold_rising group
    at the data pin that the written library carries with fewer tables than WHOLE_CONSTRAINT (the
    CI sample writes a constraint arc's first table only; make releases or withholds a group
    whole).  Measured on OpenSTA 3.1 with the kit's Liberty read first: such a group's hold was
    timed -110.4 ps for D rise where the written table gives -85.6 ps and the kit's -21.5 ps
    (tests/test_g12.py, test_read_order_gate_judges_whole_groups_only)."""
    library = lib.read_liberty_file(written)
    out = {}
    for cell, pr in pairs.items():
        pin = library.cell(pr["cell"]).pin(pr["d_pin"])
        out[cell] = {}
        for t in pin.timings:
            if t.related_pin == pr["clk_pin"] and t.timing_type.value in (TT.SETUP_RISING, TT.HOLD_RISING):
                kinds = sorted(tb.kind.value for tb in t.tables)
                if tuple(kinds) != WHOLE_CONSTRAINT:
                    out[cell][t.timing_type.value.split("_")[0]] = kinds
    return out


def _ps(v: float | None) -> str:
    return "none" if v is None else f"{v * 1e12:.3f} ps"


def read_order_gates(ctx: Context, p: Point, merged: Path | None, pairs: dict, so) -> list[gates.Gate]:
    """G1: a design that reads the kit's shipped Liberty and then the released merged library is
    timed with the written values.  One OpenSTA run with the merged library alone and one with the
    kit's Liberty read first, each timing a flop pair of every released cell: every figure the
    written library gives alone (CLK->Q rise and fall into the output load, the setup and hold
    library times for each data edge) is the one OpenSTA applies with both read, within SAME_S.  OpenSTA 3.1 links an
    instance to the first library read that defines its cell and times it with the tables of the
    last one read (sta_library_binding), so read the other way round the written cells are timed
    with the kit's tables and every gate fails.  A check the written cell lacks (a withheld arc,
    or a table the CI sample does not characterise: its hold's fall_constraint) is timed with the
    kit's table: it is named in the gate's detail, not judged; each data edge is judged apart."""
    names = {c: f"G1 OpenSTA times two {c} with the written library read after the kit's at {p.name}" for c in pairs}
    limit = "each written figure, as with the written library alone"
    out = [gates.Gate(names[c], False, f"no flop pair: {_failed(e)}", limit) for c, e in pairs.items()
           if isinstance(e, Exception)]
    pairs = {c: v for c, v in pairs.items() if not isinstance(v, Exception)}
    if not pairs:
        return out
    run = ctx.build / "sta" / "g1_read_order" / p.name
    try:
        written = _need(merged, p)
        kit_lib = kit_liberty(ctx.kit, p.name)
        alone = sta_library_binding([written], pairs, run / "written")
        both = sta_library_binding([kit_lib, written], pairs, run / "kit_then_written")
    except Exception as exc:
        return out + [_fail(names[c], exc, limit) for c in pairs]
    try:
        partial = partial_groups(written, pairs)
    except Exception as exc:
        return out + [_fail(names[c], exc, limit) for c in pairs]
    for cell in pairs:
        name = names[cell]
        ref, got = _values(alone[cell]), _values(both[cell])
        compared = {k: v for k, v in ref.items() if v is not None and k.split(" ")[0] not in partial[cell]}
        off = {k: (v, got[k]) for k, v in compared.items() if got[k] is None or abs(got[k] - v) > SAME_S}
        kit_only = sorted(k for k, v in ref.items() if v is None and got[k] is not None)
        ok = not off and {"CLK->Q rise", "CLK->Q fall"} <= set(compared)
        measured = ("every written figure applied" if not off else
                    "; ".join(f"{k} {_ps(g)} (written {_ps(w)})" for k, (w, g) in off.items()))
        if not {"CLK->Q rise", "CLK->Q fall"} <= set(compared):
            measured = f"the written library alone gives no CLK->Q ({_ps(ref['CLK->Q rise'])}, {_ps(ref['CLK->Q fall'])})"
        detail = (f"read {Path(kit_lib).name} then {Path(written).name}; linked to "
                  f"{sorted({Path(f).name for f in both[cell]['library'].values()})}; compared {sorted(compared)}"
                  + (f"; timed with the kit's table, not written: {kit_only}" if kit_only else "")
                  + "".join(f"; {check} not judged: its written timing group has {kinds} only (OpenSTA 3.1 times a "
                            f"group with fewer tables than the kit's with neither library's values)"
                            for check, kinds in sorted(partial[cell].items())))
        so.data.setdefault("read_order", {})[f"{cell} {p.name}"] = {"written": ref, "kit_then_written": got,
                                                                    "linked": both[cell]["library"]}
        out.append(gates.Gate(name, ok, measured[:300], limit, detail))
    return out


def role(m) -> str | None:
    """The register G2 maps onto a cell (ROLES), 'scan' for a scan flop (read and linked instead),
    None where no register of G2 is the cell's."""
    if m.conventions.test_cell is not None:
        return "scan"
    kinds = frozenset(a.role for a in m.async_pins.values())
    if set(m.next_state.names) & set(m.state_names):     # next_state reads the state: a clock enable
        kinds |= {"enable"}
    return ROLES.get(kinds)


def g2(ctx: Context, cells, merged: dict, released: dict) -> list[gates.Gate]:
    """Yosys maps registers onto the released merged library of each point: a plain one onto the
    cell without asynchronous pins, one with a clock enable onto the cell whose next_state holds
    the state, one with an asynchronous reset onto the clear-only cell, one with asynchronous set
    and reset onto the cell with both (``check -assert`` clean, no Yosys warning but the one the
    set-and-reset register itself causes, exactly G2_WIDTH flops of the cell); each where that
    cell is released.  Every released cell is judged: one of no role is a failing gate naming it,
    and where several cells share a role each is mapped in turn with the others dont_use."""
    out = []
    roles = {cell: role(ctx.model(cell)) for cell in cells}
    for name, p in merged.items():
        here = [c for c in cells if (c, name) in released]
        for cell in here:
            kind = roles[cell]
            if kind == "scan":
                continue
            if kind is None:
                m = ctx.model(cell)
                out.append(gates.Gate(f"G2 Yosys maps a register onto {cell} at {name}", False,
                                      f"no register of G2 for {cell}: asynchronous pins "
                                      f"{ {a: v.role for a, v in m.async_pins.items()} }, next_state "
                                      f"{m.next_state.text!r}", "plain, enable, reset, set and reset or a scan flop"))
                continue
            expect = ctx.kit.cell_name(cell)
            others = [ctx.kit.cell_name(c) for c in here if c != cell and roles[c] == kind]
            gname = (f"G2 Yosys maps {G2_WIDTH} {'plain' if kind == 'plain' else kind.replace('_', ' and ') + ' '}"
                     f"flops to {cell} at {name}")
            run = ctx.build / "yosys" / name / (kind if not others else f"{kind}_{cell}")
            try:
                y = (yosys_map(p, run, width=G2_WIDTH, expect_cell=expect, enable=kind == "enable", dont_use=others)
                     if kind in ("plain", "enable")
                     else yosys_map_async(p, run, kind, expect_cell=expect, width=G2_WIDTH, dont_use=others))
                out.append(_count_gate(gname, y, kind))
            except Exception as exc:
                out.append(_fail(gname, exc, G2_WIDTH))
        out += g2_instances(ctx, [c for c in here if roles[c] == "scan"], name, p)
    return out


def _count_gate(name: str, y: dict, kind: str) -> gates.Gate:
    """Exactly G2_WIDTH flops of the cell and no Yosys warning but the register's own."""
    warns = unexpected_warnings(kind, y["warnings"])
    passed = y["count"] == G2_WIDTH and not warns
    measured = y["count"] if not warns else f"{y['count']}; {len(warns)} Yosys warnings: {warns[0]}"[:300]
    return gates.Gate(name, passed, measured, G2_WIDTH, f"cells {y.get('cells')}")


def g2_instances(ctx: Context, cells, point: str, merged: Path) -> list[gates.Gate]:
    """G2 for cells dfflibmap does not target (scan flops): Yosys reads a netlist of 4 of them
    from the merged library with check -assert, and OpenSTA links the netlist Yosys wrote."""
    out = []
    for cell in cells:
        m = ctx.model(cell)
        cell_name = ctx.kit.cell_name(cell)
        pins = {p: "input" for p in m.inputs} | {p: "output" for p in m.outputs}
        d = ctx.build / "yosys" / point / f"instances_{cell}"
        yname = f"G2 Yosys reads a netlist of {G2_WIDTH} {cell} at {point}"
        try:
            y = yosys_instantiate(merged, d / "yosys", cell_name, pins, m.clock, width=G2_WIDTH)
            out.append(_count_gate(yname, y, "instances"))
        except Exception as exc:
            out.append(_fail(yname, exc, G2_WIDTH))
            continue
        lname = f"G2 OpenSTA links the netlist of {G2_WIDTH} {cell} Yosys wrote at {point}"
        try:
            n = sta_link([merged], y["netlist"], y["top"], cell_name, d / "sta")
            out.append(gates.Gate(lname, n == G2_WIDTH, n, G2_WIDTH))
        except Exception as exc:
            out.append(_fail(lname, exc, G2_WIDTH))
    return out
