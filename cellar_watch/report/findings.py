"""Findings in sentences with numbers, from the characterisations and the gates' data."""
from __future__ import annotations
from cellar_watch.liberty import TimingType as TT

NS, FF, PS = 1e-9, 1e-15, 1e-12


def _mid(r):
    return len(r.index_1) // 2, (None if r.index_2 is None else len(r.index_2) // 2)


def _at(r, kind, i, j):
    t = r.tables[kind]
    return t[i] if j is None else t[i][j]


def findings(ctx, chars: dict, so, points) -> list[str]:
    from cellar_watch.signoff import arcs as A
    from cellar_watch.signoff import G5_NFET_POINTS
    out = []
    cells = list(dict.fromkeys(c for c, _ in chars))
    pnames = [p.name for p in points]
    for cell in cells:
        for p in points:
            c = chars[(cell, p.name)]
            for r in c.arcs.values():
                a = r.arc
                if A.family(a) == "delay":
                    i, j = _mid(r)
                    parts = [f"{k} {_at(r, k, i, j) / NS:.3g} ns" for k in r.tables]
                    out.append(f"{cell} at {p.vdd:.2f} V: {A.arc_name(a)}: " + ", ".join(parts)
                               + f" at {r.index_1[i] / NS:.3g} ns, {r.index_2[j] / FF:.3g} fF.")
                else:
                    for k, t in r.tables.items():
                        vals = [v for row in t for v in (row if isinstance(row, list) else [row]) if v is not None]
                        if vals:
                            out.append(f"{cell} at {p.vdd:.2f} V: {A.arc_name(a)} {k} spans {min(vals) / PS:.0f} to "
                                       f"{max(vals) / PS:.0f} ps over the index.")
                out.extend(f"{cell} at {p.vdd:.2f} V: {f}" for f in r.findings)
        if len(pnames) >= 2:
            c1, c2 = chars[(cell, pnames[0])], chars[(cell, pnames[-1])]
            v1, v2 = c1.point.vdd, c2.point.vdd
            ratios = {}
            for key, r1 in c1.arcs.items():
                r2 = c2.arcs[key]
                a = r1.arc
                if A.family(a) == "delay":
                    i, j = _mid(r1)
                    for k in r1.tables:
                        if k.startswith("cell_"):
                            ratios[f"{A.arc_name(a)} {k}"] = _at(r2, k, i, j) / _at(r1, k, i, j)
            if ratios:
                lo, hi = min(ratios.items(), key=lambda kv: kv[1]), max(ratios.items(), key=lambda kv: kv[1])
                out.append(f"{cell}: from {v1:.2f} V to {v2:.2f} V the delays slow by {lo[1]:.1f}x ({lo[0]}) to "
                           f"{hi[1]:.1f}x ({hi[0]}) at the middle of their grids: one flat derate misstates them.")
            for key, r1 in c1.arcs.items():
                a = r1.arc
                if a.timing_type.value in (TT.RECOVERY_RISING, TT.REMOVAL_RISING, TT.NON_SEQ_SETUP_RISING,
                                           TT.NON_SEQ_HOLD_RISING, TT.MIN_PULSE_WIDTH):
                    r2 = c2.arcs[key]
                    for k in r1.tables:
                        x1, x2 = _at(r1, k, 0, None if r1.index_2 is None else 0), _at(r2, k, 0, None if r2.index_2 is None else 0)
                        if x1 is not None and x2 is not None:
                            out.append(f"{cell}: {A.arc_name(a)} {k} at the first index point moves from {x1 / PS:.0f} ps "
                                       f"at {v1:.2f} V to {x2 / PS:.0f} ps at {v2:.2f} V ({(x2 - x1) / PS:+.0f} ps).")
    out += scan_findings(ctx, chars, points)
    th = ctx.thresholds()
    for f in so.data.get("g3_floors", []):
        ours = f["ours"]
        out.append(f"{f['cell']} {f['arc']} {f['table']}: the kit's value at {f['slew'] / NS:g} ns slew is "
                   f"{f['kit'] / NS:.7g} ns, exactly the library's full ramp slew/{th.full_ramp(1.0, 'rise') ** -1:.1f} "
                   f"(a floor, not a measurement); cellar-watch measures "
                   + (f"{ours / NS:.4g} ns" if ours is not None else "no value") + " there.")
    for cell, study in so.data.get("kit_pushout", {}).items():
        for table, rows in study.items():
            if isinstance(rows, str):
                continue
            pos = [r["pushout"] for r in rows if r["pushout"] is not None]
            lost = [r for r in rows if not r["captured"]]
            if pos:
                pos.sort()
                out.append(f"{cell}: the kit's {table} values leave the output's delay pushed out by "
                           f"{pos[0]:.1%} to {pos[-1]:.1%} (median {pos[len(pos) // 2]:.1%}) at {len(pos)} of its "
                           f"{len(rows)} index points under our stated conditions, against the "
                           f"{ctx.header().violation_delay_degrade_pct:g} % its header states"
                           + (f"; at {len(lost)} the flop does not capture at all" if lost else "") + ".")
    for key, f5 in so.data.get("g5", {}).items():
        e = f5.get("nfet_effect")
        cell, pname = key.split(" ")
        if e and pname not in G5_NFET_POINTS:
            worst = max(e["max_cell_fall_on_grid"].values(), default=0.0)
            out.append(f"{cell} at {pname}: {e['output']}'s pull-down nfets with their length doubled move its "
                       f"cell_fall by at most {worst:+.1%} on the 3x3 subset of the index (not gated at this supply).")
    for cell, hist in (so.data.get("history") or {}).items():
        if hist and all(h["value"] is not None for h in hist):
            h0, h1 = hist[0], hist[-1]
            out.append(f"{cell}: {h0['kind']} at {h0['clk_slew'] / NS:g} ns, {h0['d_slew'] / NS:g} ns depends on how long "
                       f"the data pin held its previous value: " + ", ".join(
                           f"{h['value'] / PS:.0f} ps after {h['half_period'] / NS:.0f} ns" for h in hist)
                       + f" ({(h1['value'] - h0['value']) / PS:+.0f} ps): a low-voltage constraint is only defined with its "
                         f"clock period.")
    return out


def _worst_at(c, pin: str, tt: str, i: int, j: int):
    """The worst (largest) of an arc's constraint tables at one index point, None if absent."""
    r = next((r for r in c.arcs.values() if r.arc.pin == pin and r.arc.timing_type.value == tt), None)
    if r is None:
        return None, None
    vals = [t[i][j] for t in r.tables.values()]
    return (None if any(v is None for v in vals) else max(vals)), (r.index_1[i], r.index_2[j])


def scan_findings(ctx, chars: dict, points) -> list[str]:
    """A scan flop (a test_cell): how much earlier the scan enable must settle than the data pin
    (setup) and how much longer it must hold, at each supply, and whether the scan path's hold
    (the scan input's) is looser or tighter than the data pin's at the lowest supply."""
    from cellar_watch.signoff import scan_modes
    out = []
    for cell in dict.fromkeys(c for c, _ in chars):
        tc = ctx.model(cell).conventions.test_cell
        if tc is None:
            continue
        (func, _, _), (scan_in, case, _) = scan_modes(tc)
        enable = next(p for p, v in case.items() if v == 1)
        for p in points:
            c = chars[(cell, p.name)]
            parts = []
            for tt, what in ((TT.SETUP_RISING, "settle before"), (TT.HOLD_RISING, "hold after")):
                e, pt = _worst_at(c, enable, tt, 0, 0)
                d, _ = _worst_at(c, func, tt, 0, 0)
                if e is not None and d is not None:
                    parts.append(f"{what} CLK {(e - d) / PS:+.0f} ps against {func} ({enable} {e / PS:.0f} ps, "
                                 f"{func} {d / PS:.0f} ps, {tt})")
            if parts:
                out.append(f"{cell} at {p.vdd:.2f} V, {pt[0] / NS:g} ns CLK, {pt[1] / NS:g} ns pin slew, worst of "
                           f"rise and fall: {enable} must " + "; and ".join(parts) + ".")
        low = min(points, key=lambda q: q.vdd)
        c = chars[(cell, low.name)]
        s_h, pt = _worst_at(c, scan_in, TT.HOLD_RISING, 0, 0)
        d_h, _ = _worst_at(c, func, TT.HOLD_RISING, 0, 0)
        if s_h is not None and d_h is not None:
            out.append(f"{cell} at {low.vdd:.2f} V: the scan path's hold ({scan_in} {s_h / PS:.0f} ps) is "
                       f"{'tighter' if s_h > d_h else 'looser'} than {func}'s ({d_h / PS:.0f} ps) by "
                       f"{abs(s_h - d_h) / PS:.0f} ps at {pt[0] / NS:g} ns, {pt[1] / NS:g} ns (worst of rise and fall).")
    return out
