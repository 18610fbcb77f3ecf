"""build/report.md: per table type and point, errors against the kit and direct runs; findings."""
from __future__ import annotations

import statistics
from pathlib import Path

NS, FF, PS = 1e-9, 1e-15, 1e-12


def _pct(x):
    return "n/a" if x is None else f"{x:+.1%}"


def _row_text(r: dict) -> str:
    v, x = r["value"], r["direct"]
    if r.get("pin_cap"):
        return f"{r['row']} {v / FF:.4g} fF vs {x / FF:.4g} fF"
    if isinstance(v, float) and isinstance(x, float):
        return f"{r['row']} {v / PS:.4g} ps vs {x / PS:.4g} ps"
    return f"{r['row']} {v} vs {x}"


def _fmt(r: dict, x) -> str:
    if x is None:
        return "n/a"
    if isinstance(x, str):
        return x
    return f"{x / FF:.4g} fF" if r.get("pin_cap") else f"{x / PS:.4g} ps"


def _diff_stats(rows: list[dict]) -> str:
    d = [r["value"] - r["direct"] for r in rows if isinstance(r["value"], float) and isinstance(r["direct"], float)]
    if not d:
        return "n/a"
    w = max(d, key=abs)
    rel = [(r["value"] - r["direct"]) / abs(r["direct"]) for r in rows
           if isinstance(r["value"], float) and isinstance(r["direct"], float) and r["direct"]]
    return f"worst {w / PS:+.2f} ps ({max(rel, key=abs):+.1%})" if rel else f"worst {w / PS:+.2f} ps"


def _worst(gs, unit: str) -> str:
    vals = [g.measured for g in gs if isinstance(g.measured, (int, float)) and not isinstance(g.measured, bool)]
    bad = [g for g in gs if not isinstance(g.measured, (int, float)) or isinstance(g.measured, bool)]
    if not gs:
        return "-"
    if not vals:
        return "n/a"
    w = max(vals)
    txt = f"{w * 100:.1f} %" if unit == "%" else f"{w / PS:.2f} ps"
    return txt + (f" (+{len(bad)} not numeric)" if bad else "")


def release_table(so) -> list[str]:
    """Per cell and point: arcs released and withheld, the worst error per gate kind, and the
    run that made them."""
    d = so.data
    run = d.get("run", {})
    v = so.verdict
    L = ["## Released and withheld", "",
         f"Run: `{run.get('command', '?')}`, {run.get('date', '?')}, commit {run.get('commit', '?')}"
         f" ({'the CI sample: a block of each index' if d.get('sample') else 'make: every arc on its full index'}).", "",
         "Worst per gate kind over the cell's accuracy gates at the point: G3 the largest median |error| against the "
         "kit (tt_025C_1v80 only; on the extracted netlist, and on the kit's plain netlist: an arc whose plain-netlist "
         "median misses is withheld too, its method disagreeing with the kit on the kit's own netlist), G4 (OpenSTA off the grid) and G7 (the written values on the grid) against the "
         "independent decks, delays and transitions relative, constraints and pulse widths in ps, pin capacitances "
         "relative.", "",
         "| cell | point | released | arcs released | arcs withheld | G3 extracted | G3 plain | G4 delay | G4 constraint | "
         "G7 delay | G7 constraint | G7 pin cap |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    if v is None:
        return L + ["", "No verdict (the sign-off did not reach it).", ""]
    acc = [g for g in so.gates if getattr(g, "accuracy", False) and g.model]
    for (cell, point), cv in v.cells.items():
        gs = [g for g in acc if g.model[0] == cell and g.model[1] == point]

        def pick(prefix, delay=None, cap=False):
            out = []
            for g in gs:
                if not g.name.startswith(prefix):
                    continue
                is_cap = g.name.endswith("capacitance") and g.model[2] is None
                if cap != is_cap:
                    continue
                if delay is not None and not cap:
                    if not isinstance(g.limit, str) or g.name.endswith(("timing_type", "timing_sense", "timed")):
                        continue
                    if ("%" in g.limit) != delay:
                        continue
                out.append(g)
            return out
        g3x = [g for g in gs if g.name.startswith("G3 extracted ")]
        g3p = [g for g in gs if g.name.startswith("G3 plain ")]
        withheld = sorted(cv.withheld_arcs) if not cv.withheld else cv.arcs
        L.append(f"| {cell} | {point} | {'no: ' + '; '.join(g.name for g in cv.why()[:2]) if cv.withheld else 'yes'} | "
                 f"{len(cv.released_arcs)} | {len(withheld)}{': ' + '; '.join(withheld) if withheld and not cv.withheld else ''} | "
                 f"{_worst(g3x, '%')} | {_worst(g3p, '%')} | {_worst(pick('G4 ', True), '%')} | {_worst(pick('G4 ', False), 'ps')} | "
                 f"{_worst(pick('G7 ', True), '%')} | {_worst(pick('G7 ', False), 'ps')} | {_worst(pick('G7 ', cap=True), '%')} |")
    for p in v.points():
        if v.point_withheld(p):
            L.append(f"")
            L.append(f"Point {p} withheld: no cell released, no merged file written.")
    L.append("")
    return L


def write(so, out: Path) -> Path:
    from cellar_watch.signoff import unmet
    d = so.data
    j = unmet.judge(so.gates, so.verdict) if so.verdict is not None else {"passed": [], "withheld": [], "wrong": []}
    cells = list(d.get("lvs", {}))
    L = [f"# cellar-watch report: {', '.join(cells)}", ""]
    L += release_table(so)
    L.append(f"Verdict: {len(j['passed'])} gates pass, {len(j['withheld'])} miss and withhold their model (each "
             f"withheld model a row of UNMET.md), {len(j['wrong'])} fail; wall {d.get('wall_seconds', 0):.0f} s.")
    for g, why in j["wrong"]:
        L.append(f"- FAIL: {g.name}: {why}")
    L += [""] + [f"LVS of {c} (extracted vs kit spice/): {v['summary']}" for c, v in d.get("lvs", {}).items()] + [""]
    L += ["The stated criteria of every measurement kind (edge delay, asynchronous delay, setup/hold, recovery/"
          "removal, non_seq_setup/non_seq_hold, min_pulse_width, pin capacitance) are docs/criteria.md; both the "
          "characterisation and the independent decks implement that text with their own code.", ""]
    L += ["## Gates", "", "| gate | verdict | measured | limit | detail |", "|---|---|---|---|---|"]
    for g in so.gates:
        m = g.measured
        if isinstance(m, float):
            m = f"{m:.4g}"
        verdict = ("pass" if g.passed else "miss: model withheld" if getattr(g, "accuracy", False) else "FAIL")
        L.append(f"| {g.name} | {verdict} | {m} | {g.limit} | {g.detail} |")

    L += ["", "## Per cell, point and table type", "",
          "G3: against the kit's shipped tt_025C_1v80 tables at the kit's index points (P1 only; P2 has no shipped "
          "corner). G4: OpenSTA on the written file off the grid against the independent decks. G7: the written "
          "values on the grid against the independent decks. Transients and worker wall time of the characterisation.",
          "", "| cell | point | arc | table | G3 extracted | G4 | G7 | transients | wall s |",
          "|---|---|---|---|---|---|---|---|---|"]
    from cellar_watch.signoff import SAMPLE_G3_SUFFIX
    g3 = {g.name.removesuffix(SAMPLE_G3_SUFFIX): g for g in so.gates if g.name.startswith("G3 extracted ")}
    for key, c in d.get("characterisation", {}).items():
        cell, pname = key.split(" ")
        for akey, a in c["arcs"].items():
            for table in a["tables"]:
                rows4 = [r for r in d["g4"].get(key, []) if r["kind"].endswith(f" {table}") and r.get("arc")
                         and akey == _akey(r["arc"])]
                rows7 = [r for r in d["g7"].get(key, []) if r["kind"].endswith(f" {table}") and r.get("arc")
                         and akey == _akey(r["arc"])]
                arc = rows7[0]["arc"] if rows7 else akey
                gg = g3.get(f"G3 extracted {cell} {arc} {table}")
                L.append(f"| {cell} | {pname} | {arc} | {table} | {gg.detail if gg else 'n/a'} | {_diff_stats(rows4)} | "
                         f"{_diff_stats(rows7)} | {a['transients']} | {a['wall']:.0f} |")

    L += ["", "## Stated characterisation conditions (the comment block at the top of each Liberty file)", ""]
    for key, lines in d.get("conditions", {}).items():
        L += [f"### {key}", ""] + [f"    {ln}" for ln in lines] + [""]

    L += ["", "## Input pin capacitance and arc kinds (written vs the independent decks)", ""]
    for key, rows in d.get("g7", {}).items():
        for r in rows:
            if r.get("pin_cap") or r.get("arc_kind"):
                L.append(f"- {key} {r['row']}: written {_fmt(r, r['value'])}, independent {_fmt(r, r['direct'])} "
                         f"({'agree' if r['ok'] else 'DIFFER'})")

    L += ["", "## Planted faults (G5)", "",
          "Each fault runs through the same rows as the good library (OpenSTA at on-grid points of every arc, "
          "whether OpenSTA times each asynchronous edge pair the independent deck observes, the pin capacitances, "
          "the delay arcs' kind and sense, each against the independent runs); it is caught only by a row on "
          "what it faulted (its arc, the pin capacitances, or every timing row for the unit) that passes on "
          "the good library (the control) and fails by a value on the faulted one; a row failing elsewhere is "
          "no catch. The null fault must give the control's rows value for value; the control must have rows. OpenSTA ignores "
          "timing_sense on edge arcs, so a wrong sense on CLK->Q is caught by the sense the independent deck "
          "observes; on a clear arc OpenSTA follows the sense, and the wrong one leaves the observed edge pair "
          "untimed. Where each fault is gated: every Liberty fault at both points on every cell that has the "
          "arc it plants (rise/fall swapped on the first rising_edge arc and on the first preset arc with both "
          "edges' tables, the unit off by 1000, falling_edge and positive_unate on the first rising_edge arc, "
          "the flipped sense on the first clear arc, the rise/fall capacitances swapped); the first output's "
          "pull-down nfets with their length doubled (signoff.G5_NFET_POINTS: both points).", ""]
    for key, f5 in d.get("g5", {}).items():
        if "error" in f5:                 # the pair's runs failed: its one failing gate names the error
            L.append(f"### {key}: not judged: {f5['error']}")
            L.append("")
            continue
        ctl = f5["control"]
        L.append(f"### {key}: control {sum(r['ok'] for r in ctl)}/{len(ctl)} rows pass on the good library")
        L.append("")
        bad = [r for r in ctl if not r["ok"]]
        if bad:
            L.append("Control rows that fail: " + "; ".join(_row_text(r) for r in bad) + ".")
            L.append("")
        for fault, v in f5["faults"].items():
            caught = v["caught"]
            L.append(f"- {fault}: {len(caught)} of the {v.get('target_rows', v['control_rows'])} control rows on its "
                     f"target fail by a value"
                     + (f" ({len(v['elsewhere'])} more fail elsewhere: no catch)" if v.get("elsewhere") else "")
                     + (f" ({len(v['lost'])} more lose their value)" if v["lost"] else "")
                     + (": " + "; ".join(_row_text(r) for r in caught[:6]) + (" ..." if len(caught) > 6 else "")
                        if caught else ""))
        e = f5.get("nfet_effect")
        if e:
            L.append(f"- {e['output']} pull-down nfet length x2: largest cell_fall change on a 3x3 subset of the index (the CI sample: its block): "
                     + ", ".join(f"{k} {v:+.1%}" for k, v in e["max_cell_fall_on_grid"].items())
                     + (f"; the largest error of its G5 rows against the independent runs {e['largest_row_error']:.2%} "
                        f"(caught from 5 %)" if e.get("largest_row_error") is not None else ""))
        L.append("")

    L += g3_reason_sections(so)
    L += ["", "## Findings", ""]
    L += [f"- {f}" for f in so.findings]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def g3_reason_sections(so) -> list[str]:
    """The measured reasons of the G3 figures (limits.G3_CLASS_FIGURES and the constraint floor):
    the sections limits.py names."""
    from cellar_watch import limits
    d = so.data
    L = ["", "## G3 figures", "",
         f"The issue's figures: median |error| against the kit <= {limits.G3_MEDIAN_REL_EXTRACTED:.0%} (extracted "
         f"netlist), <= {limits.G3_MEDIAN_REL_PLAIN:.0%} (the kit's plain netlist). One wider figure per class, each "
         f"at most twice the issue's, with its measured reason and run (limits.G3_CLASS_FIGURES):", ""]
    for c in limits.G3_CLASS_FIGURES:
        L.append(f"- {c.name} (G3 {c.label}): {c.figure:.0%} against the issue's {c.issue_figure:.0%}. {c.reason} "
                 f"Run: {c.run}.")
    L.append(f"- Constraint references under {limits.G3_CONSTRAINT_FLOOR_S / PS:.0f} ps count as "
             f"{limits.G3_CONSTRAINT_FLOOR_S / PS:.0f} ps: {limits.G3_FLOOR_REASON} Run: {limits.G3_FLOOR_RUN}.")
    L += ["", "## Kit pushout", "",
          "The kit's setup, recovery and non_seq_setup values at its own index points, applied to the extracted "
          "cell under our stated conditions (independent decks): the output delay's pushout against the relaxed "
          "order's (the kit's header states 10 %).", "", "| cell | table | points | pushout min | median | max | not captured |",
          "|---|---|---|---|---|---|---|"]
    for cell, study in (d.get("kit_pushout") or {}).items():
        for table, rows in study.items():
            if isinstance(rows, str):
                L.append(f"| {cell} | {table} | - | {rows[:120]} | | | |")
                continue
            pos = sorted(r["pushout"] for r in rows if r["pushout"] is not None)
            lost = sum(1 for r in rows if not r["captured"])
            if pos:
                L.append(f"| {cell} | {table} | {len(rows)} | {pos[0]:.1%} | {pos[len(pos) // 2]:.1%} | {pos[-1]:.1%} | {lost} |")
            else:
                L.append(f"| {cell} | {table} | {len(rows)} | none measured | | | {lost} |")
    L += ["", "## G3 constraint gaps", "",
          "Setup-like tables at tt_025C_1v80: ours minus the kit's at the kit's index points (extracted netlist).", "",
          "| cell | table | points | median | largest |", "|---|---|---|---|---|"]
    for cell, gaps in (d.get("g3_constraint_gaps") or {}).items():
        for table, (med, worst, n) in gaps.items():
            L.append(f"| {cell} | {table} | {n} | {med / PS:+.1f} ps | {worst / PS:+.1f} ps |")
    L += ["", "## Plain against extracted", "",
          "The kit's plain netlist against the extracted netlist of the same cell, at the points both indices share "
          "(tt_025C_1v80): plain / extracted - 1.", "", "| cell | table | points | median | largest |", "|---|---|---|---|---|"]
    for cell, rat in (d.get("plain_vs_extracted") or {}).items():
        for table, (med, worst, n) in rat.items():
            L.append(f"| {cell} | {table} | {n} | {med:+.1%} | {worst:+.1%} |")
    return L


def _akey(arc_name: str) -> str:
    """'Q clear from RESET_B' -> 'Q_RESET_B_clear' (the characterisation's arc key)."""
    pin, tt, _, related = arc_name.split(" ")
    return f"{pin}_{related}_{tt}"
