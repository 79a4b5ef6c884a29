import math
import re
import sys
from dataclasses import dataclass

from jedom import definition as definitions

BUDGET_RUNS = 8000
CORNERS = 3
TABLE = 7 * 7
ASYNC_TABLE = 3 * 3
CONSTRAINT_TABLE = 3 * 3

# Searches run to 1 ps, half the tolerance of the smallest entries. The first point of a
# table bisects a wide bracket and runs an end only where it closes on one. Each later
# point runs its seed, from its neighbours' results, then steps half its bracket towards
# the answer and bisects that step, so both take one run past the bisection of their
# bracket when the answer lies inside it.
RESOLUTION_PS = 1
FIRST_BRACKET_PS = 1024
SEEDED_BRACKET_PS = 32
WIDTH_BRACKET_PS = 1024
SETUP_BRACKET_PS = 1024
# Constraint slews of the planned cells that have no folder yet
CONSTRAINT_SLEWS_PS = (10, 180, 1500)
# The setup of an input rule is searched at both ends of the data slew range.
SETUP_SEARCHES = 2

# CPU seconds of one transient run, user and system, from build/char/cost.json of `.ci/run`
# on a clean clone of 2d31476 under taskset -c 0,1, at three corners: 71.88 CPU s over 150
# runs of the extracted STA_X_X_IN1_X2 and 5,494.21 CPU s over 769 of the extracted
# STA_X_X_DFR_X1. The flip-flop's searches run up to six copies of the cell in one deck and
# step finely only over the input edges that can move an output.
MEASURED_CPU_S = {"STA_X_X_IN1_X2": 0.48, "STA_X_X_DFR_X1": 7.14}


@dataclass(frozen=True)
class Plan:
    """What one cell needs at one corner.

    arcs counts 7 by 7 tables, each run giving a rise and a fall edge; async_arcs
    counts 3 by 3 tables of RN or SN to the outputs. constrained counts pins with
    setup and hold (or recovery and removal): both constraints and both data edges
    are searched side by side in one run per step. widths counts minimum pulse widths.
    rules counts single setup values of a dynamic cell's input rule. leakage counts
    the transients that lead to the leakage operating points, one for all states.
    """
    arcs: int = 0
    async_arcs: int = 0
    constrained: int = 0
    widths: int = 0
    rules: int = 0
    leakage: int = 0
    constraint_slews_ps: tuple = CONSTRAINT_SLEWS_PS


def steps(bracket_ps, resolution_ps=RESOLUTION_PS):
    """Runs of a search whose answer lies in its bracket: the bisection and one more run, or
    two for a bracket already within the resolution."""
    if bracket_ps <= 0 or resolution_ps <= 0:
        raise ValueError("bracket and resolution must be positive")
    bisections = max(0, math.ceil(math.log2(bracket_ps / resolution_ps)))
    return bisections + (1 if bisections else 2)


def seeded_bracket_ps(slews_ps, i, j, shaped=False):
    """Span of the seeded bracket at point (i, j) of a constraint table.

    Along the first row or column the seed is the neighbour's result one slew step away,
    and a constraint moves by up to half that step either way, so the bracket spans the
    step. Where the first corner's table shapes the seed, moving it by the step that that
    table took there, and inside the table, where the seed is extrapolated from three
    neighbours, the plan counts the narrow bracket. The flip-flop's points at the slowest
    data slew miss it.
    """
    if (i, j) == (0, 0):
        raise ValueError("the first point of a table has no seed")
    if (i and j) or shaped:
        return SEEDED_BRACKET_PS
    along = i or j
    return max(SEEDED_BRACKET_PS, slews_ps[along] - slews_ps[along - 1])


def constraint_table_runs(slews_ps=CONSTRAINT_SLEWS_PS, shaped=False):
    points = [(i, j) for i in range(len(slews_ps)) for j in range(len(slews_ps)) if (i, j) != (0, 0)]
    return steps(FIRST_BRACKET_PS) + sum(steps(seeded_bracket_ps(slews_ps, i, j, shaped)) for i, j in points)


def cell_runs(plan, shaped=False):
    """Runs of a cell at one corner; shaped at a corner after the first, whose constraint
    tables shape the seeds."""
    return (plan.arcs * TABLE
            + plan.async_arcs * ASYNC_TABLE
            + plan.constrained * constraint_table_runs(plan.constraint_slews_ps, shaped)
            + plan.widths * steps(WIDTH_BRACKET_PS)
            + plan.rules * SETUP_SEARCHES * steps(SETUP_BRACKET_PS)
            + plan.leakage)


# The planned library, from the cell tables of the plan. Domino cells get one
# minimum clock width each, the precharge phase; flip-flops get CLK high, CLK low
# and each asynchronous pin low. A cell with a folder is counted from its definition instead.
PLANNED = {
    "STA_X_X_IN1_X2": Plan(arcs=1, leakage=1),
    "PHY_X_X_TAP_X1": Plan(),
    "DOM_N_F_AN2_X1": Plan(arcs=3, widths=1, rules=1, leakage=1),
    "STA_X_X_DFR_X1": Plan(arcs=1, async_arcs=1, constrained=2, widths=3, leakage=1),
    "STA_X_X_BU1_X4": Plan(arcs=1, leakage=1),
    "STA_X_X_TIE_X1": Plan(leakage=1),
    "PHY_X_X_FILL_X1": Plan(),
    "PHY_X_X_FILL_X2": Plan(),
    "STA_X_X_DFSR_X1": Plan(arcs=1, async_arcs=2, constrained=3, widths=4, leakage=1),
    "STA_X_X_SDFR_X1": Plan(arcs=1, async_arcs=1, constrained=4, widths=3, leakage=1),
    "STA_X_X_EDFR_X1": Plan(arcs=1, async_arcs=1, constrained=3, widths=3, leakage=1),
    "DYN_N_U_ND2_X1": Plan(arcs=3, widths=1, rules=1, leakage=1),
    "DYN_P_U_NR2_X1": Plan(arcs=3, widths=1, rules=1, leakage=1),
    "DYN_NP_U_AN4_X1": Plan(arcs=6, widths=2, rules=2, leakage=1),
    "DYN_NP_U_FA_X1": Plan(arcs=8, widths=2, rules=2, leakage=1),
}


def from_definition(definition):
    if not definition.characterised:
        return Plan()
    data = definition.data
    ff = data.get("ff")
    if ff:
        # One 7 by 7 table set for the clock, whose runs serve both outputs. Each asynchronous
        # pin has its 3 by 3 arcs, recovery and removal and one pulse width; the data pins of
        # next_state have setup and hold; the clock has a width at each level.
        asynchronous = sum(1 for kind in ("clear", "preset") if kind in ff)
        data_pins = {word for word in re.findall(r"[A-Za-z_]\w*", ff.get("next_state", ""))
                     if word in definition.inputs}
        slews = data.get("index", {}).get("constraint_slew_ns")
        slews_ps = tuple(round(slew * 1000) for slew in slews) if slews else CONSTRAINT_SLEWS_PS
        return Plan(arcs=1, async_arcs=asynchronous, constrained=len(data_pins) + asynchronous,
                    widths=2 + asynchronous, leakage=1, constraint_slews_ps=slews_ps)
    return Plan(arcs=len(data.get("arc", [])), widths=len(data.get("width", [])),
                rules=1 if data.get("input_rule") else 0, leakage=1)


def library(cells=definitions.CELLS):
    """Every cell with a folder from its definition, and the planned cells that have none yet."""
    drawn = {definition.name: from_definition(definition) for definition in definitions.load_all(cells)}
    return {**{name: plan for name, plan in PLANNED.items() if name not in drawn}, **drawn}


def library_runs(cells=None, corners=CORNERS):
    cells = library() if cells is None else cells
    return sum(runs_at_corners(plan, corners) for plan in cells.values())


def runs_at_corners(plan, corners=CORNERS):
    return cell_runs(plan) + (corners - 1) * cell_runs(plan, shaped=True)


def main(cells=None):
    library_plan = library() if cells is None else cells
    total = library_runs(library_plan)
    for name, plan in library_plan.items():
        print(f"{name:18} {runs_at_corners(plan):6d}")
    print(f"{'library':18} {total:6d} of {BUDGET_RUNS}")
    for name, kind in (("STA_X_X_IN1_X2", "the inverter"), ("STA_X_X_DFR_X1", "the flip-flop")):
        cost = MEASURED_CPU_S[name]
        print(f"at {cost} CPU s a run ({kind}): {total * cost / 60:.0f} CPU minutes")
    return 0 if total <= BUDGET_RUNS else 1


if __name__ == "__main__":
    sys.exit(main())
