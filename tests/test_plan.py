from pathlib import Path

import pytest

from jedom.char import plan
from jedom.char.plan import Plan

CASES = Path(__file__).parent / "cases"

# Every plan counts at three corners, so no library comes to 8,000 runs exactly.
UNDER = {"arcs": Plan(arcs=54), "async": Plan(async_arcs=1, widths=1)}
OVER = {"arcs": Plan(arcs=53), "flip-flop": Plan(constrained=1, leakage=5)}


def test_steps_by_hand():
    assert plan.steps(1024, 2) == 9 + 1
    assert plan.steps(32, 2) == 4 + 1
    assert plan.steps(170, 2) == 7 + 1
    assert plan.steps(2, 2) == 2
    assert plan.steps(1024) == 10 + 1


def test_constraint_table_runs_by_hand():
    # the wide first point, 170 ps and 1320 ps brackets twice each along the edges, four narrow inside
    assert plan.constraint_table_runs((10, 180, 1500)) == 11 + 2 * 9 + 2 * 12 + 4 * 6


def test_shaped_constraint_table_runs_by_hand():
    # the wide first point and eight narrow brackets
    assert plan.constraint_table_runs((10, 180, 1500), shaped=True) == 11 + 8 * 6


def test_corners_after_the_first_count_shaped_tables():
    flop = Plan(constrained=1)
    assert plan.library_runs({"flop": flop}) == plan.cell_runs(flop) + 2 * plan.cell_runs(flop, shaped=True)
    assert plan.library_runs({"flop": flop}) == (11 + 42 + 24) + 2 * (11 + 48)


@pytest.mark.parametrize("slews, i, j, span", [((10, 180, 1500), 0, 1, 170), ((10, 180, 1500), 0, 2, 1320),
                                               ((10, 180, 1500), 1, 0, 170), ((10, 180, 1500), 2, 0, 1320),
                                               ((10, 1340, 1510), 0, 1, 1330), ((10, 1340, 1510), 2, 0, 170),
                                               ((10, 180, 1500), 1, 1, 32), ((10, 180, 1500), 2, 2, 32),
                                               ((10, 20, 30), 0, 1, 32)])
def test_seeded_bracket_spans_the_slew_step_along_the_first_row_and_column(slews, i, j, span):
    assert plan.seeded_bracket_ps(slews, i, j) == span


@pytest.mark.parametrize("i, j", [(0, 1), (0, 2), (2, 0), (1, 1)])
def test_shaped_seeds_take_the_narrow_bracket(i, j):
    assert plan.seeded_bracket_ps((10, 180, 1500), i, j, shaped=True) == plan.SEEDED_BRACKET_PS


def test_first_point_has_no_seeded_bracket():
    with pytest.raises(ValueError):
        plan.seeded_bracket_ps((10, 180, 1500), 0, 0)


def test_planned_library_fits_the_budget():
    assert plan.library_runs() <= 8000
    assert plan.main() == 0


def test_library_just_under_the_budget_passes():
    assert plan.library_runs(UNDER) == 7998
    assert plan.main(UNDER) == 0


def test_library_at_the_budget_passes(monkeypatch):
    monkeypatch.setattr(plan, "BUDGET_RUNS", 7998)
    assert plan.main(UNDER) == 0


def test_library_one_run_over_the_budget_fails():
    assert plan.library_runs(OVER) == 8001
    assert plan.main(OVER) == 1


def test_cells_with_no_arcs_count_nothing():
    assert plan.cell_runs(Plan()) == 0
    assert plan.library_runs({"tap": Plan(), "fill": Plan()}) == 0


@pytest.mark.parametrize("bracket", [0, -32])
def test_non_positive_bracket_fails(bracket):
    with pytest.raises(ValueError):
        plan.steps(bracket)


# CELLS FROM THEIR FOLDERS

def test_drawn_cells_are_counted_from_their_definitions():
    library = plan.library()
    assert library["STA_X_X_IN1_X2"] == Plan(arcs=1, leakage=1)
    assert library["PHY_X_X_TAP_X1"] == Plan()
    assert library["DOM_N_F_AN2_X1"] == Plan(arcs=3, widths=1, rules=1, leakage=1)
    assert library["STA_X_X_DFR_X1"] == Plan(arcs=1, async_arcs=1, constrained=2, widths=3, leakage=1,
                                              constraint_slews_ps=(10, 180, 1500))
    assert library["DYN_N_F_ND2_X1"] == Plan()
    assert set(plan.PLANNED) <= set(library)


def test_a_new_cell_folder_is_counted(tmp_path):
    folder = tmp_path / "STA_X_X_ND2_X1"
    folder.mkdir()
    (folder / "STA_X_X_ND2_X1.toml").write_text((CASES / "char_nand2" / "char_nand2.toml").read_text())
    library = plan.library(tmp_path)
    assert library["STA_X_X_ND2_X1"] == Plan(arcs=2, leakage=1)
    assert plan.library_runs(library) == plan.library_runs() + 3 * (2 * plan.TABLE + 1)


def test_domino_runs_by_hand():
    # three 7 by 7 tables, an 11-run width search, two 11-run setup searches and one leakage transient
    assert plan.cell_runs(Plan(arcs=3, widths=1, rules=1, leakage=1)) == 3 * 49 + 11 + 2 * 11 + 1
