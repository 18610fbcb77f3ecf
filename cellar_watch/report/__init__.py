"""build/report.md: per table type and point, errors against the kit and direct runs; findings."""
from __future__ import annotations

import statistics
from pathlib import Path

NS, FF, PS = 1e-9, 1e-15, 1e-12


def _pct(x):
    return "n/a" if x is None else f"{x:+.1%}"


def _err_stats(rows):
    errs = [(r["value"] - r["direct"]) / abs(r["direct"]) for r in rows
            if r["value"] is not None and r["direct"] not in (None, 0)]
    if not errs:
        return None, None
    return statistics.median(errs), max(errs, key=abs)


def _abs_stats(rows):
    d = [r["value"] - r["direct"] for r in rows if r["value"] is not None and r["direct"] is not None]
    if not d:
        return None, None
    return statistics.median(d), max(d, key=abs)


def _row_text(r: dict) -> str:
    v, x = r["value"], r["direct"]
    if r.get("pin_cap"):
        return f"{r['row']} {v / FF:.4g} fF vs {x / FF:.4g} fF"
    if isinstance(v, float) and isinstance(x, float):
        return f"{r['row']} {v / PS:.4g} ps vs {x / PS:.4g} ps"
    return f"{r['row']} {v} vs {x}"


def write(so, out: Path) -> Path:
    from cellar_watch.signoff import unmet
    d = so.data
    listed = unmet.rows()
    j = unmet.judge(so.gates, listed)
    L = ["# cellar-watch report: sky130_fd_sc_hd__dfxtp_1", ""]
    L.append(f"Verdict: {len(j['passed'])} gates pass, {len(j['listed'])} fail as listed in UNMET.md (figures not "
             f"yet met, each with its reason), {len(j['wrong'])} fail unexplained; wall {d.get('wall_seconds', 0):.0f} s.")
    for g, why in j["wrong"]:
        L.append(f"- UNEXPLAINED: {g.name}: {why}")
    L += ["", f"LVS (extracted vs kit spice/): {d['lvs']['summary']}", ""]
    L += ["## Gates", "", "| gate | verdict | measured | limit | detail |", "|---|---|---|---|---|"]
    for g in so.gates:
        m = g.measured
        if isinstance(m, float):
            m = f"{m:.4g}"
        verdict = "pass" if g.passed else ("FAIL (UNMET.md)" if g.name in listed else "FAIL")
        L.append(f"| {g.name} | {verdict} | {m} | {g.limit} | {g.detail} |")

    L += ["", "## Against the kit's shipped tt_025C_1v80 tables (P1, same index points; P2 has no shipped corner)", "",
          "| table type | netlist | median | worst |", "|---|---|---|---|"]
    for g in so.gates:
        if g.name.startswith("G3 "):
            _, label, *kind = g.name.split(" ")
            parts = g.detail.split(", worst ")
            med = parts[0].split(" ")[1] if parts and parts[0].startswith("median") else "n/a"
            worst = parts[1] if len(parts) > 1 else "n/a"
            L.append(f"| {' '.join(kind)} | {label} | {med} | {worst} |")

    L += ["", "## Stated characterisation conditions (the comment block at the top of each Liberty file)", ""]
    for pname, lines in d.get("conditions", {}).items():
        L += [f"### {pname}", ""] + [f"    {ln}" for ln in lines] + [""]

    L += ["", "## Against independent direct runs (G4: OpenSTA on the written Liberty off the grid; "
          "G7: the written values on the grid)", "",
          "| point | table type | G4 median | G4 worst | G7 median | G7 worst |", "|---|---|---|---|---|---|"]
    for pname in d.get("g4", {}):
        g4r, g7r = d["g4"][pname], d["g7"][pname]
        kinds = sorted({r["kind"] for r in g4r["clk2q"]})
        for k in kinds:
            a = _err_stats([r for r in g4r["clk2q"] if r["kind"] == k])
            b = _err_stats([r for r in g7r["clk2q"] if r["kind"] == k])
            L.append(f"| {pname} | {k} | {_pct(a[0])} | {_pct(a[1])} | {_pct(b[0])} | {_pct(b[1])} |")
        for k in sorted({r["kind"] for r in g4r["constraints"]}):
            a = _abs_stats([r for r in g4r["constraints"] if r["kind"] == k])
            b = _abs_stats([r for r in g7r["constraints"] if r["kind"] == k])
            f = lambda x: "n/a" if x is None else f"{x / PS:+.1f} ps"
            L.append(f"| {pname} | {k} | {f(a[0])} | {f(a[1])} | {f(b[0])} | {f(b[1])} |")

    L += ["", "## Input pin capacitance (charge over the ramp: written vs the independent charge deck)", "",
          "| point | pin and kind | written fF | independent fF | difference |", "|---|---|---|---|---|"]
    for pname, g7r in d.get("g7", {}).items():
        for r in g7r["pin_caps"]:
            v, x = r["value"], r["direct"]
            diff = "n/a" if v is None or not x else f"{(v - x) / x:+.2%}"
            fv = lambda y: "n/a" if y is None else f"{y / FF:.4f}"
            L.append(f"| {pname} | {r['kind']} | {fv(v)} | {fv(x)} | {diff} |")

    L += ["", "## Timing type and sense (written vs observed by the independent deck)", ""]
    for pname, g7r in d.get("g7", {}).items():
        for r in g7r["arc"]:
            L.append(f"- {pname} {r['row']}: written {r['value']}, observed {r['direct']} "
                     f"({'agree' if r['ok'] else 'DIFFER'})")

    L += ["", "## Effort per arc", "", "| point | arc | transients | wall s |", "|---|---|---|---|"]
    for pname, c in d.get("characterisation", {}).items():
        L.append(f"| {pname} | CLK->Q (4 tables) | {c['clk2q']['transients']} | {c['wall']['clk2q']:.0f} |")
        for k, n in c["constraint_transients"].items():
            L.append(f"| {pname} | {k} | {n} | {c.get('constraint_wall', {}).get(k, float('nan')):.0f} |")

    L += ["", "## Planted faults (G5)", "",
          "Each fault runs through the same rows as the good library (OpenSTA's CLK->Q and setup/hold at "
          "on-grid points, the pin capacitances, the arc's kind and sense, each against the independent "
          "runs); it is caught only by a row that passes on the good library (the control) and fails by a "
          "value on the faulted one. OpenSTA ignores timing_sense on rising_edge arcs, so no STA value can "
          "catch the wrong sense on CLK->Q: it is caught by the sense the independent deck observes "
          "(UNMET.md keeps the STA-value row for a clear arc).", ""]
    for pname, f5 in d.get("g5", {}).items():
        ctl = f5["control"]
        L.append(f"### {pname}: control {sum(r['ok'] for r in ctl)}/{len(ctl)} rows pass on the good library")
        L.append("")
        L.append("Control rows (good library against the independent runs): "
                 + "; ".join(f"{_row_text(r)}{'' if r['ok'] else ' FAILS'}" for r in ctl) + ".")
        L.append("")
        for fault, v in f5["faults"].items():
            caught = v["caught"]
            L.append(f"- {fault}: {len(caught)} of {v['control_rows']} control rows fail by a value"
                     + (f" ({len(v['lost'])} more lose their value)" if v["lost"] else "")
                     + (": " + "; ".join(_row_text(r) for r in caught) if caught else ""))
        e = f5.get("nfet_effect")
        if e:
            L.append(f"- output nfet length x2 moves Q-fall clk-to-q by at most {e['max_cell_fall_on_grid']:+.1%} "
                     f"on the 3x3 subset of the index")
        L.append("")

    L += ["", "## Findings", ""]
    L += [f"- {f}" for f in so.findings]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out
