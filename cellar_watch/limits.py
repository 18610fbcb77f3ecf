"""Every limit the gates use.  Each is the figure the issues state, except these:

- the G3 class figures (G3_CLASS_FIGURES) are wider than the issue's figures: each is at most twice
  the issue's figure for its netlist, for one class of tables, with the reason the project measured
  (why the class cannot meet the issue's figure against the kit) and the run that measured it;
- the G3 constraint floor (G3_CONSTRAINT_FLOOR_S): a constraint reference under 100 ps counts as
  100 ps, with its measured reason and run (G3_FLOOR_REASON, G3_FLOOR_RUN);
- G7's pin-capacitance term (G7_PIN_CAP_REL) is the project's own: no issue states one.

tests/test_limits.py compares these with the issues' figures."""
from __future__ import annotations

from dataclasses import dataclass

PUSHOUT = 0.10                      # violation_delay_degrade_pct 10: clk-to-q at most 10 % over relaxed
BISECTION_TOLERANCE_S = 1e-12       # setup/hold bisection to 1 ps on the D-to-CLK offset
RAIL_FRACTION = 0.10                # 'Q at the correct rail': within 10 % of the supply

G3_MEDIAN_REL_EXTRACTED = 0.10      # median |relative error| per table type vs the kit, extracted netlist
G3_MEDIAN_REL_PLAIN = 0.25          # ... with the kit's plain spice netlist
# A relative error against a constraint near zero measures nothing: below this reference the
# error of a constraint table is taken against it (delay tables have no reference near zero and
# get no floor).  Its measured reason: G3_FLOOR_REASON.
G3_CONSTRAINT_FLOOR_S = 100e-12
G3_FLOOR_REASON = (
    "The kit's setup-like constraints sit below what its own 10 % pushout criterion gives on the "
    "extracted cell (build/report.md, 'Kit pushout' section), by a median gap of -32 to +70 ps per "
    "table and up to 119 ps at a point (ours minus the kit's at its 9 points, 17 tables: build/report.md, "
    "'G3 constraint gaps' section); a reference smaller than that gap ranks no characteriser, so "
    "references under 100 ps count as 100 ps.")
G3_FLOOR_RUN = ("make (tt_025C_1v80, sections 'Kit pushout' and 'G3 constraint gaps' of build/report.md; run of "
                "2026-12-18 on 3225064)")

SETUP_LIKE = ("setup_rising", "setup_falling", "recovery_rising", "recovery_falling",
              "non_seq_setup_rising", "non_seq_setup_falling")


@dataclass(frozen=True)
class ClassFigure:
    """One wider G3 figure for a class of tables, with the project's measured reason and run."""
    name: str
    label: str                              # the G3 netlist label: "extracted" or "plain"
    timing_types: tuple[str, ...] | None    # None: every timing type
    tables: tuple[str, ...] | None          # None: every table kind
    figure: float
    issue_figure: float
    reason: str
    run: str

    def covers(self, label: str, timing_type: str, table: str) -> bool:
        return (label == self.label and (self.timing_types is None or timing_type in self.timing_types)
                and (self.tables is None or table in self.tables))


G3_CLASS_FIGURES = (
    ClassFigure(
        "flop output rise_transition under the combined models", "extracted",
        ("rising_edge", "falling_edge", "clear", "preset"), ("rise_transition",),
        0.20, G3_MEDIAN_REL_EXTRACTED,
        "The kit's tables are not of one installed model set: on the same extracted dfxtp_1, Q from CLK "
        "at tt_025C_1v80, the combined models the project loads (libs.tech/combined) give rise_transition "
        "+14.6 % and fall_transition -1.6 % (signed medians against the kit), the binned models of "
        "libs.tech/ngspice +1.1 % and -13.5 %; both model sets drive the output about 11-13 % apart on "
        "both edges alike (pull-up and pull-down), so no installed model set meets the shipped tables on "
        "both edges, and the one the project loads misses on the rising one (docs/studies/model_files.md).",
        "python -m cellar_watch.studies.model_files --build build --cell dfxtp_1 (docs/studies/model_files.md)"),
    ClassFigure(
        "setup-like constraints against the kit", "extracted", SETUP_LIKE, ("rise_constraint", "fall_constraint"),
        0.20, G3_MEDIAN_REL_EXTRACTED,
        "At the kit's setup, recovery and non_seq_setup values, applied to the extracted cell under the "
        "stated conditions, the independent decks find every one of the 15 setup-like tables of the four "
        "flops optimistic against the kit header's own 10 % criterion (violation_delay_degrade_pct) at some "
        "of its points: in 11 the median pushout exceeds 10 % (10.7-37.2 %), and in 14 the flop does not "
        "capture at all at 2-8 of the 9 kit points (build/report.md, 'Kit pushout' section); a faithful run "
        "of that criterion is larger than the kit's table.",
        "make (tt_025C_1v80, section 'Kit pushout' of build/report.md; run of 2026-12-18 on 3225064)"),
    ClassFigure(
        "every table on the kit's plain netlist", "plain", None, None,
        0.50, G3_MEDIAN_REL_PLAIN,
        "The kit's spice/ netlist carries no parasitics: on it the four flops' delays are shorter than on "
        "the extracted netlist of the same cell (median over the shared points: CLK->Q 30.5-41.3 %, the "
        "asynchronous arcs 16.0-22.6 %), and so are the constraints that follow them, while the extracted "
        "netlist's cell_rise and cell_fall medians are within 0.8-8.7 % of the kit's tables (build/report.md, 'Plain against "
        "extracted' section and the G3 extracted gates).",
        "make (tt_025C_1v80, section 'Plain against extracted' of build/report.md; run of 2026-12-18 on 3225064)"),
)


def g3_figure(label: str, timing_type: str, table: str) -> tuple[float, ClassFigure | None]:
    """The G3 figure of one table: its class's where a class covers it, else the issue's."""
    hits = [c for c in G3_CLASS_FIGURES if c.covers(label, timing_type, table)]
    if len(hits) > 1:
        raise ValueError(f"G3 {label} {timing_type} {table}: in {len(hits)} classes ({[c.name for c in hits]})")
    if hits:
        return hits[0].figure, hits[0]
    # the junction study ('plain+junctions') is judged as the plain netlist at the issue's figure
    return {"extracted": G3_MEDIAN_REL_EXTRACTED, "plain": G3_MEDIAN_REL_PLAIN,
            "plain+junctions": G3_MEDIAN_REL_PLAIN}[label], None

G4_DELAY_REL = 0.05                 # direct CLK->Q vs OpenSTA on the written Liberty: larger of 5 %
G4_DELAY_ABS_S = 2e-12              # ... and 2 ps, worst point
G4_CONSTRAINT_ABS_S = 5e-12         # setup/hold vs an independent bisection: 5 ps absolute

# Not a figure of an issue: G7 compares rise_capacitance, fall_capacitance and capacitance with
# an independent deck of the same definition (charge over the pin's own ramp / supply, its own
# ammeter and integration).  Measured on dfxtp_1: the two agree within 0.27 % at 1.80 V and
# 0.90 V (time step halved: < 0.001 %); Q's state from the DC point moves CLK rise by 0.26 %.
# 1 % then tells rise from fall where they differ by more than it (12-14 % at 1.80 V,
# 1.7-2.0 % at 0.90 V) and catches a factor of 2 either way.  (The run of these figures is not
# recorded: they first appear in commit 01ae24b, 2026-12-17.)
G7_PIN_CAP_REL = 0.01
