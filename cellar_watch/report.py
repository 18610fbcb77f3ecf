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


def write(so, out: Path) -> Path:
    from . import unmet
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

    L += ["", "## Against independent direct runs (OpenSTA on the written Liberty vs own deck)", "",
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
            b = _abs_stats([r for r in g7r["constraints"] if r["kind"] == k and not r.get("pin_cap")])
            f = lambda x: "n/a" if x is None else f"{x / PS:+.1f} ps"
            L.append(f"| {pname} | {k} | {f(a[0])} | {f(a[1])} | {f(b[0])} | {f(b[1])} |")

    L += ["", "## Input pin capacitance (charge over the ramp vs the independent RC-delay method)", "",
          "| point | pin and edge | written fF | independent fF | difference |", "|---|---|---|---|---|"]
    for pname in d.get("g7", {}):
        for r in d["g7"][pname]["constraints"]:
            if r.get("pin_cap"):
                v, x = r["value"], r["direct"]
                diff = "n/a" if v is None or not x else f"{(v - x) / x:+.1%}"
                fv = lambda y: "n/a" if y is None else f"{y / FF:.3f}"
                L.append(f"| {pname} | {r['kind']} | {fv(v)} | {fv(x)} | {diff} |")

    L += ["", "## Effort per arc", "", "| point | arc | transients | wall s |", "|---|---|---|---|"]
    for pname, c in d.get("characterisation", {}).items():
        L.append(f"| {pname} | CLK->Q (4 tables) | {c['clk2q']['transients']} | {c['wall']['clk2q']:.0f} |")
        for k, n in c["constraint_transients"].items():
            L.append(f"| {pname} | {k} | {n} | {c.get('constraint_wall', {}).get(k, float('nan')):.0f} |")

    L += ["", "## Planted faults (G5)", ""]
    for k, v in d.get("g5", {}).get("caught", {}).items():
        L.append(f"- {k}: {'caught' if v['caught'] else 'NOT CAUGHT'} ({v['by']})")

    L += ["", "## Findings", ""]
    L += [f"- {f}" for f in so.findings]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out
