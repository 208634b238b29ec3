import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import search_cost  # noqa: E402


def run(values):
    return {"searches": {key: {"values": value} for key, value in values.items()}, "cpu_s": {"typ": 100.0}}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_resolutions(order):
    # 97 ps has a 2 ps resolution, so 3 ps is 1.5 of them; 0.5 ps at 0.2 ns is 0.125 of 4 ps
    old = [[0.1, 0.2][::order]]
    new = [[0.097, 0.2005][::order]]
    change, share, pair = search_cost.differences(run({"t": old}), run({"t": new}))["t"]
    assert share == pytest.approx(1.5)
    assert change == pytest.approx(-0.003)
    assert pair == (0.1, 0.097)


def test_value_near_zero_is_measured_in_its_own_resolution():
    # 4 ps has a 1 ps resolution, a quarter of itself
    change, share, _ = search_cost.differences(run({"t": [0.003, 0.5]}), run({"t": [0.004, 0.5]}))["t"]
    assert share == pytest.approx(1.0)


@pytest.mark.parametrize("old, new", [
    ({"a": [[0.1]]}, {"b": [[0.1]]}),
    ({"a": [[0.1, 0.2]]}, {"a": [[0.1]]}),
    ({}, {}),
])
def test_runs_that_do_not_match_fail(old, new):
    with pytest.raises(ValueError):
        search_cost.differences(run(old), run(new))


def test_compare_needs_both_files(tmp_path):
    (tmp_path / "old.json").write_text(json.dumps(run({"t": [0.1]})))
    with pytest.raises(FileNotFoundError):
        search_cost.compare([str(tmp_path / "old.json"), str(tmp_path / "new.json")])
    (tmp_path / "new.json").write_text("{ garbled")
    with pytest.raises(json.JSONDecodeError):
        search_cost.compare([str(tmp_path / "old.json"), str(tmp_path / "new.json")])


def test_a_task_of_several_tables_gives_each_its_name():
    found = search_cost.searches_of({"tables": {("SE", "setup_rising", 1): [[0.2]], ("D", "setup_rising", 0): [[0.1]]},
                                     "runs": 9, "points": 2})
    assert found == [("SE/setup_rising/1", [[0.2]]), ("D/setup_rising/0", [[0.1]])]
    assert search_cost.searches_of({"rows": [[0.1], [0.2]]}) == [("", [[0.1], [0.2]])]


@pytest.mark.parametrize("result", [{"runs": 3}, [[0.1]], None])
def test_a_task_without_tables_fails(result):
    with pytest.raises(ValueError):
        search_cost.searches_of(result)
