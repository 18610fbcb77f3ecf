"""G1 and G2 on the released Liberty: OpenSTA reads each file and times the checks each released
arc calls for; Yosys maps registers onto the merged library.  Every check that cannot run (a tool
missing, a file missing, OpenSTA or Yosys failing, a line not parsed) is a failing gate naming
what failed, never a pass or a skipped gate."""
from __future__ import annotations

from pathlib import Path

from cellar_watch import liberty as lib
from cellar_watch.flow import Context
from cellar_watch.kit.points import Point
from cellar_watch.liberty import TimingType as TT
from cellar_watch.signoff import gates
from cellar_watch.signoff.sta import StaError, sta_async_checks, sta_flop_pair, sta_link, sta_read
from cellar_watch.signoff.synth import yosys_instantiate, yosys_map, yosys_map_async


def g1(ctx: Context, cells, points, paths: dict, merged: dict, released: dict, so) -> list[gates.Gate]:
    """On the released files: OpenSTA reads every one with no Warning or Error (preset/clear arcs
    enabled), times a two-flop netlist of each released cell and, on a cell with asynchronous pins,
    reports an asynchronous path, a recovery and a removal check and a min_pulse_width check.  Each
    check is expected exactly where its arc is released (a check OpenSTA reports without its arc,
    or misses with it, fails)."""
    out = []
    for p in points:
        files = [("cell", paths[(c, p.name)]) for c in cells if (c, p.name) in paths]
        files += [("merged", merged[p.name])] if p.name in merged else []
        for what, pth in files:
            try:
                sta_read([pth], ctx.build / "sta" / "g1_read" / f"{what}_{pth.stem}")
                out.append(gates.Gate(f"G1 OpenSTA reads {pth.name}", True, "clean", "no Warning/Error"))
            except Exception as exc:  # StaError carries the lines
                out.append(gates.Gate(f"G1 OpenSTA reads {pth.name}", False, str(exc)[:300], "no Warning/Error"))
        for cell in cells:
            if (cell, p.name) not in released:
                continue
            arcs = set(released[(cell, p.name)])
            m = ctx.model(cell)
            cell_name = ctx.kit.cell_name(cell)
            # the other data pins held where they let the first through (a scan flop's SCE and SCD
            # 0, an enable flop's DE 1): unconnected, their own checks are unconstrained endpoints
            d_pin = m.data_pins[0]
            case = {q: v for q, v in m.capture_levels(0, d_pin).items() if q in m.data_pins and q != d_pin}
            want = _pair_expected(arcs, d_pin, m.clock)
            name = f"G1 setup and hold checks on two {cell} at {p.name}"
            try:
                pair = sta_flop_pair([merged[p.name]], cell_name, ctx.build / "sta" / "g1_pair" / p.name / cell,
                                     clk_pin=m.clock, d_pin=d_pin, q_pin=m.outputs[0], case=case)
                got = {k: pair[k] is not None for k in ("setup", "hold")}
                so.data.setdefault("flop_pair", {})[f"{cell} {p.name}"] = {k: pair[k] for k in ("setup", "hold")}
                out.append(gates.Gate(name, got == want, _reported(got), _reported(want)))
            except StaError as exc:          # a failing gate; the cell's other G1 gates still run
                out.append(gates.Gate(name, False, str(exc)[:300], _reported(want)))
            out += scan_checks(ctx, cell, p, merged[p.name], arcs, so)
            # every asynchronous pin: each of its checks expected exactly where its arc is released
            for apin in m.async_pins:
                try:
                    r = sta_async_checks([merged[p.name]], cell_name, ctx.build / "sta" / "g1_async" / p.name / cell / apin,
                                         clk_pin=m.clock, d_pin=m.data_pins[0], async_pin=apin, q_pin=m.outputs[0],
                                         async_edge="rise" if m.async_pins[apin].active == 0 else "fall")
                except StaError as exc:
                    out.append(gates.Gate(f"G1 {cell} {apin} checks at {p.name}", False, str(exc)[:300], "reported"))
                    continue
                got = {"path": any(v is not None for v in r["async_delay"].values()),
                       "recovery": r["recovery"] is not None, "removal": r["removal"] is not None,
                       "min_pulse_width": any(v for v in r["min_pulse_width"].get(m.clock, {}).values())}
                q = m.outputs[0]
                want = {"path": any(a.startswith(f"{q} ") and a.endswith(f" from {apin}")
                                    and a.split(" ")[1] in (TT.CLEAR, TT.PRESET) for a in arcs),
                        "recovery": f"{apin} {TT.RECOVERY_RISING} from {m.clock}" in arcs,
                        "removal": f"{apin} {TT.REMOVAL_RISING} from {m.clock}" in arcs,
                        "min_pulse_width": f"{m.clock} {TT.MIN_PULSE_WIDTH} from {m.clock}" in arcs}
                so.data.setdefault("async_checks", {})[f"{cell} {apin} {p.name}"] = dict(got)
                if apin != next(iter(m.async_pins)):         # the clock's pulse check: one gate a cell
                    got.pop("min_pulse_width")
                for k, v in got.items():
                    what = {"path": f"a {apin} -> {q} path", "recovery": f"a {apin} recovery check",
                            "removal": f"a {apin} removal check", "min_pulse_width": f"a {m.clock} min_pulse_width check"}[k]
                    out.append(gates.Gate(f"G1 OpenSTA reports {what} on {cell} at {p.name}", v == want[k],
                                          "reported" if v else "missing", "reported" if want[k] else "missing (its arc not released)"))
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


def scan_checks(ctx: Context, cell: str, p: Point, merged: Path, arcs: set, so) -> list[gates.Gate]:
    """G1 on a scan flop (a cell with a test_cell): setup and hold at the functional data pin
    with the scan enable held 0, and at the scan input with it held 1 (set_case_analysis), each
    reported where its arc is released (the library time OpenSTA used is the written table's at
    the pair's slews)."""
    cell_name = ctx.kit.cell_name(cell)
    tc = lib.read_liberty_file(merged).cell(cell_name).test_cell
    if tc is None:
        return []
    m = ctx.model(cell)
    out = []
    for d_pin, case, mode in scan_modes(tc):
        name = f"G1 setup and hold checks at {d_pin} of two {cell} with {mode} at {p.name}"
        want = _pair_expected(arcs, d_pin, m.clock)
        try:
            pair = sta_flop_pair([merged], cell_name, ctx.build / "sta" / "g1_scan" / p.name / cell / d_pin,
                                 clk_pin=m.clock, d_pin=d_pin, q_pin=m.outputs[0], case=case)
        except StaError as exc:
            out.append(gates.Gate(name, False, str(exc)[:300], _reported(want)))
            continue
        got = {k: pair[k] is not None for k in ("setup", "hold")}
        so.data.setdefault("scan_pair", {})[f"{cell} {d_pin} {p.name}"] = {k: pair[k] for k in ("setup", "hold")}
        out.append(gates.Gate(name, got == want, _reported(got), _reported(want)))
    return out


def g2(ctx: Context, cells, merged: dict, released: dict) -> list[gates.Gate]:
    """Yosys maps registers onto the released merged library of each point: a plain one onto the
    cell without asynchronous pins, one with a clock enable onto the cell whose next_state holds
    the state, one with an asynchronous reset onto the clear-only cell, one with asynchronous set
    and reset onto the cell with both (``check -assert`` clean); each where that cell is released."""
    out = []
    roles = {}
    scan = [c for c in cells if ctx.model(c).conventions.test_cell is not None]
    for cell in cells:
        if cell in scan:           # no dfflibmap target: read and linked instead (g2_instances)
            continue
        m = ctx.model(cell)
        kinds = frozenset(a.role for a in m.async_pins.values())
        if set(m.next_state.names) & set(m.state_names):     # next_state reads the state: a clock enable
            kinds = frozenset({"enable"})
        roles[{frozenset(): "plain", frozenset({"clear"}): "reset", frozenset({"clear", "preset"}): "set_reset",
               frozenset({"enable"}): "enable"}.get(kinds)] = cell
    for name, p in merged.items():
        for kind, cell in roles.items():
            if kind is None or (cell, name) not in released:
                continue
            expect = ctx.kit.cell_name(cell)
            gname = f"G2 Yosys maps 4 {'plain' if kind == 'plain' else kind.replace('_', ' and ') + ' '}flops to {cell} at {name}"
            try:
                y = (yosys_map(p, ctx.build / "yosys" / name / kind, width=4, expect_cell=expect,
                               enable=kind == "enable") if kind in ("plain", "enable")
                     else yosys_map_async(p, ctx.build / "yosys" / name / kind, kind, expect_cell=expect, width=4))
                out.append(gates.Gate(gname, y["count"] == 4, y["count"], 4))
            except Exception as exc:
                out.append(gates.Gate(gname, False, str(exc)[:300], 4))
        out += g2_instances(ctx, [c for c in scan if (c, name) in released], name, p)
    return out


def g2_instances(ctx: Context, cells, point: str, merged: Path) -> list[gates.Gate]:
    """G2 for cells dfflibmap does not target (scan flops): Yosys reads a netlist of 4 of them
    from the merged library with check -assert, and OpenSTA links the netlist Yosys wrote."""
    out = []
    for cell in cells:
        m = ctx.model(cell)
        cell_name = ctx.kit.cell_name(cell)
        pins = {p: "input" for p in m.inputs} | {p: "output" for p in m.outputs}
        d = ctx.build / "yosys" / point / f"instances_{cell}"
        try:
            y = yosys_instantiate(merged, d / "yosys", cell_name, pins, m.clock, width=4)
            out.append(gates.Gate(f"G2 Yosys reads a netlist of 4 {cell} at {point}", y["count"] == 4, y["count"], 4))
        except Exception as exc:
            out.append(gates.Gate(f"G2 Yosys reads a netlist of 4 {cell} at {point}", False, str(exc)[:300], 4))
            continue
        try:
            n = sta_link([merged], y["netlist"], y["top"], cell_name, d / "sta")
            out.append(gates.Gate(f"G2 OpenSTA links the netlist of 4 {cell} Yosys wrote at {point}", n == 4, n, 4))
        except StaError as exc:
            out.append(gates.Gate(f"G2 OpenSTA links the netlist of 4 {cell} Yosys wrote at {point}", False,
                                  str(exc)[:300], 4))
    return out
