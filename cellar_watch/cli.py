"""cellar-watch command line.

  cellar-watch liberty --cell dfxtp_1 --point tt_025C_0v90 -o build/lib/dfxtp_1__tt_025C_0v90.lib
  cellar-watch merge --name cellar_watch__tt_025C_0v90 -o OUT.lib CELL.lib [CELL.lib ...]
  cellar-watch signoff [--build build]     # G1-G7, build/report.md, exit 1 on a failed gate
  cellar-watch judge [--build build]       # build/gates.json judged again against UNMET.md
  cellar-watch withheld [--build build]    # the UNMET.md rows of the withheld models of that sign-off
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from cellar_watch.kit import NoKitError


def _liberty(args) -> int:
    from cellar_watch.kit.points import Point, PointError
    try:
        # the name and the kit's supply and temperature range before the kit is even looked at,
        # the corner against the kit's model library before anything runs
        point = Point.parse(args.point)
    except PointError as exc:
        raise CliError(str(exc)) from None           # names the point as given
    from cellar_watch.flow import Context, cell_library, characterise
    from cellar_watch.kit.layout import mag_area_um2
    from cellar_watch import liberty as lib
    try:
        ctx = Context(Path(args.build).resolve())
        point.check_corner(ctx.kit.models)
    except PointError as exc:
        raise CliError(str(exc)) from None           # names the corner the model library lacks
    c = characterise(ctx, args.cell, point, "extracted")
    area = mag_area_um2(ctx.kit.mag(args.cell), ctx.kit.root / "libs.tech" / "magic" / f"{ctx.kit.name}.tech")
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib.write_liberty(cell_library(ctx, c, area)))
    print(out)
    return 0


def _merge(args) -> int:
    from cellar_watch import liberty as lib
    try:
        text = lib.write_liberty(lib.merge([Path(p) for p in args.inputs], args.name))
    except lib.LibertyError as exc:          # a missing, unreadable or garbled input, named in exc
        raise CliError(f"merge: {exc}") from None
    try:
        Path(args.output).write_text(text)
    except OSError as exc:
        raise CliError(f"merge: {args.output}: cannot write ({exc.strerror or exc})") from None
    print(args.output)
    return 0


def _signoff(args) -> int:
    from cellar_watch import signoff
    from cellar_watch import report
    build = Path(args.build).resolve()
    from cellar_watch.kit.points import CELLS, CI_SAMPLE_CELLS
    cells = CI_SAMPLE_CELLS if args.sample else (tuple(args.cell) if args.cell else CELLS)
    so = signoff.run(build, cells, sample=args.sample, argv=["cellar-watch"] + list(args.argv))
    # the gates first: a report that fails to write never loses them (`cellar-watch judge` reads them)
    signoff.write_gates(so, build / "gates.json")
    report.write(so, build / "report.md")
    return _verdict(so.gates, so.verdict, build)


def read_gates(build: Path):
    """(gates, verdict) of an earlier sign-off's build/gates.json; a missing or garbled file, or one
    with no gates, is an error naming it and the fault."""
    from cellar_watch.signoff.gates import Gate
    from cellar_watch.signoff.verdict import verdicts
    path = build / "gates.json"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CliError(f"{path}: no such file: no sign-off to judge (`cellar-watch signoff` writes it)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CliError(f"{path}: cannot read ({type(exc).__name__}: {exc})") from None
    try:
        data = json.loads(text)
    except ValueError as exc:
        raise CliError(f"{path}: not JSON ({exc})") from None
    listed = data.get("gates") if isinstance(data, dict) else None
    if not isinstance(listed, list):
        raise CliError(f'{path}: no "gates" list: no sign-off to judge')
    if not listed:
        raise CliError(f'{path}: its "gates" list is empty: no sign-off to judge')
    try:
        gates = [Gate(g["name"], bool(g["passed"]), g["measured"], g["limit"], g.get("detail") or "",
                      model=tuple(g["model"]) if g.get("model") else None, accuracy=bool(g.get("accuracy")))
                 for g in listed]
        cands = {tuple(k.split(" ")): (v[0], tuple(v[1])) for k, v in data["data"]["candidate_arcs"].items()}
        verdict = verdicts(gates, cands, bool(data["data"].get("sample")))
    except (ValueError, KeyError, TypeError, IndexError, AttributeError) as exc:
        raise CliError(f"{path}: not a sign-off's gates ({type(exc).__name__}: {exc})") from None
    return gates, verdict


class CliError(RuntimeError):
    pass


def _judge(args) -> int:
    """Judge the gates of an earlier sign-off (build/gates.json) against UNMET.md as it is now,
    without running anything again."""
    build = Path(args.build).resolve()
    gates, verdict = read_gates(build)
    return _verdict(gates, verdict, build)


def _withheld(args) -> int:
    """Print the UNMET.md row of every withheld model of an earlier sign-off (its first missed
    gate, figure and measured error; the reason is left for the measured one)."""
    from cellar_watch.signoff import unmet
    gates, verdict = read_gates(Path(args.build).resolve())
    for model, gs in verdict.withheld_models().items():
        g = max(gs, key=unmet.excess) if gs else None      # the gate that misses by the most
        try:
            print(unmet.row_text(verdict.scope, model, g, args.reason) if g else f"| `withheld ({verdict.scope}): {model}` | ? |")
        except unmet.UnmetError as exc:
            print(f"cellar-watch: {exc}", file=sys.stderr)
    return 0


def _digest(args) -> int:
    """Write the part of a sign-off's gates.json that `judge` reads (tests/cases/make/ holds make's:
    CI judges UNMET.md's `make` rows against it and checks that none of make's gates vanished)."""
    build = Path(args.build).resolve()
    read_gates(build)                                  # refused here as `judge` would refuse it
    data = json.loads((build / "gates.json").read_text())
    keep = ("name", "passed", "accuracy", "model")
    out = {"gates": [{k: g.get(k) for k in keep} | ({} if g["passed"] else {"measured": g["measured"],
                                                                         "limit": g["limit"]})
                     for g in data["gates"]],
           "data": {k: data["data"][k] for k in ("candidate_arcs", "sample", "run") if k in data["data"]}}
    for g in out["gates"]:
        g.setdefault("measured", None)
        g.setdefault("limit", None)
    Path(args.output).write_text(json.dumps(out, indent=0, sort_keys=True) + "\n")
    return 0


def _verdict(gates, verdict, build: Path) -> int:
    from cellar_watch.signoff import unmet
    try:
        j = unmet.judge(gates, verdict)
    except unmet.UnmetError as exc:
        print(f"cellar-watch: {exc}", file=sys.stderr)
        return 1
    for g in j["withheld"]:
        print(f"withheld (UNMET.md) {g.name}: measured {g.measured}, limit {g.limit}")
    for g, why in j["wrong"]:
        print(f"FAIL {g.name}: {why}")
    n_rel = sum(len(v.released_arcs) for v in verdict.cells.values())
    n_all = sum(len(v.arcs) for v in verdict.cells.values())
    print(f"{len(j['passed'])} gates pass, {len(j['withheld'])} miss and withhold their model (listed in UNMET.md), "
          f"{len(j['wrong'])} fail; {n_rel} of {n_all} candidate arcs released; report: {build / 'report.md'}")
    return 1 if j["wrong"] else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellar-watch", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("liberty", help="characterise one cell at one point and write its Liberty")
    a.add_argument("--cell", default="dfxtp_1")
    a.add_argument("--point", required=True)
    a.add_argument("-o", "--output", required=True)
    a.add_argument("--build", default="build")
    a.set_defaults(fn=_liberty)
    m = sub.add_parser("merge", help="merge per-cell Liberty files of one point, by group")
    m.add_argument("--name", required=True)
    m.add_argument("-o", "--output", required=True)
    m.add_argument("inputs", nargs="+")
    m.set_defaults(fn=_merge)
    s = sub.add_parser("signoff", help="run the gates G1-G7 and write the report")
    s.add_argument("--cell", action="append", help="a cell (repeatable); default: every cell in scope")
    s.add_argument("--sample", action="store_true",
                   help="the fixed CI sample (dfbbp_1: the first arc of each timing_type and pin role)")
    s.add_argument("--build", default="build")
    s.set_defaults(fn=_signoff)
    jd = sub.add_parser("judge", help="judge an earlier sign-off's gates (build/gates.json) against UNMET.md")
    jd.add_argument("--build", default="build")
    jd.set_defaults(fn=_judge)
    wh = sub.add_parser("withheld", help="print the UNMET.md rows of an earlier sign-off's withheld models")
    wh.add_argument("--build", default="build")
    wh.add_argument("--reason", default="REASON")
    wh.set_defaults(fn=_withheld)
    dg = sub.add_parser("digest", help="a sign-off's gates.json cut to what `judge` reads (every gate's name, "
                                       "verdict and model; a failing gate's measured value and limit)")
    dg.add_argument("--build", default="build")
    dg.add_argument("-o", "--output", required=True)
    dg.set_defaults(fn=_digest)
    args = ap.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    from cellar_watch.errors import ReleaseError
    try:
        return args.fn(args)
    except (NoKitError, ReleaseError, CliError) as exc:
        # a kit that is not on the machine, a candidate that cannot be released as judged, a point,
        # a Liberty to merge or an earlier sign-off's gates.json that is refused: one line naming
        # the input and the fault, no traceback; what was computed stays under build/
        print("cellar-watch: " + " ".join(line.strip() for line in str(exc).splitlines() if line.strip()),
              file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
