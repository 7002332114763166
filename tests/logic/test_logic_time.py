"""The training guide's worst-case table adds up, stays within its budget, and sets the time-outs."""
import sys

import pytest

from logic_time import (CLK500_NS, LONG_WINDOW, SHORT_WINDOW, STEP_NUMBERS, list_tables, step_limits, step_of,
                        step_worst_cases, worst_by_step, worst_case)

# The design's budget for the worst case, 10 us under the 100 us of the specification, and the whole training's
# time-out in cycles
BUDGET_US = 90.0
TRAIN_LIMIT = 50000


def test_rows_add_up():
    rows = worst_case()
    print(f"time: {len(rows)} rows in the worst-case table", file=sys.stderr)
    assert len(rows) == 11, f"the worst-case table has {len(rows)} rows"
    for name, long, short, walk, control, cycles, time in rows:
        assert cycles == LONG_WINDOW * long + SHORT_WINDOW * short + walk + control, f"row {name}: {cycles} cycles"
        assert time == pytest.approx(cycles * CLK500_NS / 1000, abs=0.005), f"row {name}: {time} us"
    *steps, total = rows
    assert total[0] == "total"
    for column in range(1, 6):
        assert total[column] == sum(row[column] for row in steps), f"the total of column {column} is not the sum"


def test_worst_case_within_budget():
    total = worst_case()[-1]
    print(f"time: worst case {total[5]} cycles, {total[6]} us", file=sys.stderr)
    assert total[6] <= BUDGET_US, f"the worst case is {total[6]} us, more than {BUDGET_US} us"
    assert total[5] < TRAIN_LIMIT, "the worst case reaches the whole training's time-out"


def test_every_step_has_rows_and_a_time_out():
    named = {step_of(row[0]) for row in worst_case()[:-1]}
    assert named == set(STEP_NUMBERS.values()), f"the worst-case table names steps {sorted(named)}"
    worst, limits, listed = worst_by_step(), step_limits(), step_worst_cases()
    for step, cycles in worst.items():
        assert listed[step] == cycles, f"step {step}: the time-out table's worst case {listed[step]} against {cycles}"
        assert limits[step] == cycles + cycles // 4, f"step {step}: time-out {limits[step]} for {cycles} cycles"


def test_a_garbled_table_is_refused(tmp_path):
    guide = tmp_path / "training.rst"
    guide.write_text(".. list-table::\n   :header-rows: 1\n\n   * - Step\n     - Cycles\n")
    assert list_tables(guide.read_text()) == [[["Step", "Cycles"]]]
    with pytest.raises(ValueError):
        worst_case(guide)
    with pytest.raises(ValueError):
        step_limits(guide)
