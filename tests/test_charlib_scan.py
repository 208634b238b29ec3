import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from obt import liberty as reader
from obt.charlib import cells, measure, spice, tasks, writer
from obt.charlib.cells import CELLS
from obt.charlib.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
SCAN = CELLS["SDFFR_X1"]
PS = 1e-12


# sides of the constraints

def test_data_pins_are_timed_while_selected_against_the_level_they_leave():
    d, = measure.constraint_sides(SCAN, "D", "setup_rise")
    assert d.state == {"RN": 1, "CLK": 0, "D": 0, "SE": 0, "SI": 0, "IQ": 0} and d.expected == 1
    si, = measure.constraint_sides(SCAN, "SI", "hold_fall")
    assert si.state == {"RN": 1, "CLK": 0, "SI": 1, "SE": 1, "D": 1, "IQ": 0} and si.expected == 1
    assert measure.constraint_when(SCAN, "D") == "!SE"
    assert measure.constraint_when(SCAN, "SI") == "SE"
    assert measure.constraint_when(SCAN, "SE") is None
    assert measure.constraint_when(CELLS["DFFR_X1"], "D") is None


@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
def test_scan_enable_stores_either_level(kind):
    sides = measure.constraint_sides(SCAN, "SE", kind)
    assert sorted(side.expected for side in sides) == [0, 1]
    for side in sides:
        assert side.state["D"] != side.state["SI"]
        assert side.state["IQ"] == 1 - side.expected
        assert side.state["SE"] == (0 if kind.endswith("rise") else 1)


def test_flop_without_scan_keeps_its_constraint_states():
    flop = CELLS["DFFR_X1"]
    found = {kind: measure.constraint_sides(flop, "RN" if kind in ("recovery", "removal") else "D", kind)[0]
             for kind in measure.CONSTRAINT_KINDS}
    assert found["setup_fall"].state == {"RN": 1, "CLK": 0, "D": 1, "IQ": 1} and found["setup_fall"].expected == 0
    assert found["hold_rise"].state == {"RN": 1, "CLK": 0, "D": 0, "IQ": 1} and found["hold_rise"].expected == 0
    assert found["removal"].state == {"RN": 0, "D": 1, "CLK": 0, "IQ": 0} and found["removal"].expected == 0


@pytest.mark.parametrize("pin, kind", [("RN", "setup_rise"), ("D", "recovery"), ("CLK", "hold_fall"),
                                       ("SE", "setup_falling")])
def test_constraint_of_the_wrong_pin_or_kind_fails(pin, kind):
    with pytest.raises(ValueError):
        measure.constraint_sides(SCAN, pin, kind)


def test_groups_take_sisters_from_earlier_searches_of_the_same_task():
    groups = tasks.constraint_groups(SCAN)
    assert set(groups) == {"setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery"}
    for group in groups.values():
        done = []
        for pin, kind, side, sister, sign in group:
            assert sister is None or sister in done
            done.append((pin, kind, side))
    assert [entry[:3] for entry in groups["hold_fall"]] == [("D", "hold_fall", 0), ("SI", "hold_fall", 0),
                                                           ("SE", "hold_fall", 0), ("SE", "hold_fall", 1)]
    assert groups["recovery"][1] == ("RN", "removal", 0, ("RN", "recovery", 0), -1)


# the worse side

@pytest.mark.parametrize("order", [1, -1])
def test_worst_table_is_entry_by_entry(order):
    first = [[1.0, 5.0], [2.0, -3.0]]
    second = [[4.0, 2.0], [2.0, -1.0]]
    assert tasks.worst_table([first, second][::order]) == [[4.0, 5.0], [2.0, -1.0]]


@pytest.mark.parametrize("order", [1, -1])
def test_multiplexer_state_reaches_the_core_only_through_the_selected_level(order):
    assert SCAN.flop.selected({"D": 1, "SI": 0, "SE": 0}) == 1
    assert SCAN.flop.selected({"D": 1, "SI": 0, "SE": 1}) == 0
    states = tasks.clear_states(SCAN)[::order]
    assert all(state["SE"] == 0 and state["SI"] == 1 - state["D"] for state in states)


def scan_results(planned, se_tables):
    import test_charlib
    results = []
    for task in planned:
        result = test_charlib.fake_result(task)
        if task.function is measure.constraint_table:
            for key in result["tables"]:
                if key[0] == "SE":
                    result["tables"][key] = se_tables[key[2]]
        results.append(result)
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_scan_enable_reports_the_worse_stored_level_in_the_liberty(tmp_path, order):
    corner = spice.corners()["typ_1p20V_25C"]
    planned = tasks.plan("SDFFR_X1", corner, None, tmp_path)
    one = [[0.20 + 0.01 * j for j in range(5)] for _ in range(5)]
    zero = [[0.23 - 0.01 * j for j in range(5)] for _ in range(5)]
    figures = tasks.gather("SDFFR_X1", corner.name, planned, scan_results(planned, [one, zero][::order]))
    se = [entry for entry in figures.constraints if entry["pin"] == "SE"]
    assert len(se) == 4
    assert se[0]["table"][3] == pytest.approx([0.23, 0.22, 0.22, 0.23, 0.24])


def test_scan_flop_liberty(tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    planned = tasks.plan("SDFFR_X1", corner, None, tmp_path)
    import test_charlib
    figures = tasks.gather("SDFFR_X1", corner.name, planned, [test_charlib.fake_result(task) for task in planned])
    text = writer.liberty(corner, {"SDFFR_X1": figures}, {"SDFFR_X1": 84.672})
    cell = reader.parse(text).child("cell", "SDFFR_X1")
    assert cell.child("ff", "IQ").attributes["next_state"] == "(D&!SE)|(SI&SE)"
    assert len(cell.children("leakage_power")) == 48
    kinds = {}
    for pin in ("D", "SI", "SE", "RN", "CLK"):
        group = cell.child("pin", pin)
        for timing in group.children("timing"):
            kinds.setdefault(pin, []).append((timing.attributes["timing_type"], timing.attributes.get("when"),
                                              timing.attributes.get("sdf_cond")))
    assert sorted(kinds["D"]) == [("hold_rising", "!SE", "SE == 1'b0"), ("setup_rising", "!SE", "SE == 1'b0")]
    assert sorted(kinds["SI"]) == [("hold_rising", "SE", "SE == 1'b1"), ("setup_rising", "SE", "SE == 1'b1")]
    assert sorted(kinds["SE"]) == [("hold_rising", None, None), ("setup_rising", None, None)]
    assert sorted(kinds["RN"]) == [("min_pulse_width", None, None), ("recovery_rising", None, None),
                                   ("removal_rising", None, None)]
    assert kinds["CLK"] == [("min_pulse_width", None, None)]
    assert cell.child("pin", "SI").attributes["nextstate_type"] == "scan_in"
    assert cell.child("pin", "SE").attributes["nextstate_type"] == "scan_enable"

    # OpenSTA and Yosys read it without a word of warning
    path = tmp_path / "scan.lib"
    path.write_text(text)
    for name in ("sta", "yosys"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert sta.returncode == 0 and "warning" not in (sta.stdout + sta.stderr).lower(), sta.stdout + sta.stderr
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and "warning" not in (yosys.stdout + yosys.stderr).lower(), yosys.stderr


# which pin runs move an output

@pytest.mark.parametrize("state, moves", [
    ({"D": 1, "SI": 0, "SE": 0, "RN": 1, "IQ": 0}, True),
    ({"D": 1, "SI": 0, "SE": 0, "RN": 1, "IQ": 1}, False),
    ({"D": 1, "SI": 0, "SE": 1, "RN": 1, "IQ": 0}, False),
    ({"D": 1, "SI": 0, "SE": 0, "RN": 0, "IQ": 0}, False),
])
def test_clock_moves_the_output_where_the_core_takes_a_new_level(state, moves):
    assert measure.moves_output(SCAN, "CLK", state) is moves
    assert measure.moves_output(SCAN, "SE", {**state, "CLK": 0}) is False


def test_a_pin_run_against_the_cells_logic_fails(typical, inverter, tmp_path, monkeypatch):
    # with a constant output the logic says that A moves nothing, and the inverter's output moves
    wrong = dataclasses.replace(cells.CELLS["INV_X1"], outputs={"Y": ("0", lambda state: 0)})
    monkeypatch.setitem(cells.CELLS, "INV_X1", wrong)
    with pytest.raises(CharError, match="an output moves at 0.0966 ns, against the cell's logic"):
        measure.pin_runs("INV_X1", typical, inverter, tmp_path / "pin", "A", [{}])


# state setting

def test_setup_of_a_scan_flop_state_moves_the_multiplexer_pins_after_the_clock():
    initial, edges = measure.flop_setup(SCAN, {"D": 0, "SI": 1, "SE": 1, "CLK": 1, "RN": 1, "IQ": 1}, None, 1.2)
    assert initial == {"D": 1.2, "SI": 0.0, "SE": 0.0, "CLK": 0.0, "RN": 0.0}
    assert [edge[:2] for edge in edges["D"]] == [(pytest.approx(1.5e-9), 0.0)]
    assert [edge[:2] for edge in edges["SI"]] == [(pytest.approx(1.5e-9), 1.2)]
    assert [edge[:2] for edge in edges["SE"]] == [(pytest.approx(1.5e-9), 1.2)]
    assert max(edge[0] for edge in edges["CLK"]) == pytest.approx(1.2e-9)


def test_trial_deck_refuses_copies_that_start_the_moving_pin_apart():
    starts = [({"D": 0.0, "SI": 0.0, "SE": 0.0, "CLK": 0.0, "RN": 1.2}, None),
              ({"D": 0.0, "SI": 0.0, "SE": 1.2, "CLK": 0.0, "RN": 1.2}, None)]
    with pytest.raises(ValueError, match="different levels"):
        measure.TrialDeck(SCAN, spice.corners()["typ_1p20V_25C"], None, "/nonexistent", starts, "SE", "CLK",
                          ("SDFFR_X1", "SE", "typ", "-"))


# trials on several copies

class Copies:
    """A trial deck stand-in whose copy k ends Q at ends[k] volts."""

    def __init__(self, ends, expected):
        self.cell = SCAN
        self.corner = spice.Corner("typ", "tt", 1.0, 25, "typ", "typ", "typ")
        self.initial = {"SE": 0.0, "CLK": 0.0}
        self.moving = "SE"
        self.sides = [measure.Side({}, bit) for bit in expected]
        self.ends = ends

    def run(self, moving_points, shared_points, stop, maxstep, where):
        ends = self.ends

        class Bench:
            corner = self.corner

            def output(self, k, pin):
                return [0.0, stop], [1.0 - ends[k], ends[k]]
        return Bench()


@pytest.mark.parametrize("ends, passes", [((0.95, 0.05), True), ((0.95, 0.11), False), ((0.89, 0.05), False)])
def test_a_trial_passes_only_where_every_copy_works(ends, passes):
    for order in (1, -1):
        trials = Copies(ends[::order], (1, 0)[::order])
        assert measure.constraint_trial(trials, "setup_rise", 0.0966, 0.0966, 1e-10, ("c", "a", "k", "p")) is passes


# searches that follow a sister

def test_line_is_straight_against_the_root_of_the_slew():
    slews = [0.01e-9, 0.04e-9, 0.09e-9]
    values = [1e-11, 2e-11]
    assert measure.next_guess(values, slews, 2) == pytest.approx(3e-11)


def test_threshold_lies_halfway_between_value_and_failure():
    assert measure.Search(10e-12, 8e-12, 4).threshold == pytest.approx(9e-12)


def table_search(truth, reference=None, passed=None, offsets=None):
    """search_table on a fake trial that works from truth on; offsets collects each trial's offset."""
    class Trials:
        runs = 0

    def fake(trials, kind, constrained_ns, related_ns, offset, where):
        if offsets is not None:
            offsets.append(offset)
        return offset >= truth[measure.CONSTRAINT_SLEWS_NS.index(constrained_ns)][
            measure.CONSTRAINT_SLEWS_NS.index(related_ns)]

    original = measure.constraint_trial
    measure.constraint_trial = fake
    try:
        corner = spice.Corner("typ", "tt", 1.2, 25, "typ", "typ", "typ")
        return measure.search_table(Trials(), "SDFFR_X1", corner, "setup_rise", reference, "SE", passed)
    finally:
        measure.constraint_trial = original


def fake_search(truth, reference=None):
    offsets = []
    table, searches = table_search(truth, reference, offsets=offsets)
    for row, expected in zip(table, truth):
        for value, true_s in zip(row, expected):
            assert value * 1e-9 >= true_s
            assert value * 1e-9 - true_s <= measure.resolution(value * 1e-9) * (1 + 1e-9)
    return len(offsets), [[found.threshold for found in row] for row in searches]


@pytest.mark.parametrize("shift_ps", [0.0, 40.0, -40.0])
def test_a_sister_only_moves_the_start_of_each_search(shift_ps):
    truth = [[(120 + 30 * i ** 1.5 - 9 * j) * PS for j in range(5)] for i in range(5)]
    alone, thresholds = fake_search(truth)
    mirrored = [[value + shift_ps * PS + 0.3 * PS * i for value in row] for i, row in enumerate(truth)]
    followed, _ = fake_search(mirrored, thresholds)
    assert followed < 0.7 * alone


def test_a_sister_that_is_far_off_still_ends_within_the_resolution():
    truth = [[(120 + 30 * i - 9 * j) * PS for j in range(5)] for i in range(5)]
    wild = [[((-1) ** (i + j)) * 300 * PS for j in range(5)] for i in range(5)]
    fake_search(truth, wild)



# the worse of several sides

def worse(truths, where=("SDFFR_X1", "SE setup_rise", "typ", "p")):
    """Searches of each side in turn, each later one tried at the worst so far; the trials of each."""
    found, counts = None, []
    for truth in truths:
        log = []

        def trial(offset, truth=truth, log=log):
            log.append(offset)
            return offset >= truth
        found = (measure.bisect(trial, 50 * PS, measure.FIRST_UNIT, where) if found is None
                 else measure.worse_than(trial, found, where))
        counts.append(len(log))
        assert found.runs == len(log)
    return found, counts


@pytest.mark.parametrize("truths", [(120 * PS, 80 * PS), (80 * PS, 120 * PS), (100 * PS, 100.5 * PS),
                                    (-30 * PS, -31 * PS, -29 * PS)])
def test_worse_side_in_either_order(truths):
    for order in (1, -1):
        found, counts = worse(truths[::order])
        truth = max(truths)
        assert found.value >= truth > found.failure
        assert found.value - found.failure <= measure.resolution(found.value) * (1 + 1e-9)
        assert all(count == 1 for truth_so_far, count in zip(truths[::order][1:], counts[1:])
                   if truth_so_far <= max(truths[::order][:1]))


def test_a_better_side_costs_one_trial():
    _, counts = worse((120 * PS, 80 * PS))
    assert counts[1] == 1


def test_worse_side_that_never_passes_fails():
    passed = measure.Search(100 * PS, 98 * PS, 5)
    with pytest.raises(CharError, match="no threshold"):
        measure.worse_than(lambda offset: False, passed, ("SDFFR_X1", "SE", "typ", "p"))


def test_pulse_rows_report_the_worst_state_in_either_order(monkeypatch, tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    truths = {1: [150 * PS, 180 * PS, 260 * PS, 520 * PS, 700 * PS],
              0: [160 * PS, 170 * PS, 280 * PS, 500 * PS, 720 * PS]}

    class Deck:
        runs = 0

        def __init__(self, *arguments, **options):
            pass

        def close(self):
            pass

    def fake(trials, kind, state, slew_ns, width, where):
        return width >= truths[state["D"]][measure.CONSTRAINT_SLEWS_NS.index(slew_ns)]

    monkeypatch.setattr(measure, "TrialDeck", Deck)
    monkeypatch.setattr(measure, "seeded", lambda *arguments: ({}, {}))
    monkeypatch.setattr(measure, "pulse_trial", fake)
    for states in ([{"D": 1}, {"D": 0}], [{"D": 0}, {"D": 1}]):
        rows = measure.pulse_rows("SDFFR_X1", corner, None, tmp_path, "clock_high", states)["rows"]
        worst = [max(pair) for pair in zip(*truths.values())]
        for value, truth in zip(rows[-1], worst):
            assert truth <= value * 1e-9 <= truth + measure.resolution(value * 1e-9) * (1 + 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_second_stored_level_gives_the_worse_table_in_either_order(order):
    # the levels cross: the first is worse at small constrained slews, the second at large ones
    one = [[(110 + 30 * i - 9 * j) * PS for j in range(5)] for i in range(5)]
    zero = [[(150 + 5 * i - 9 * j) * PS for j in range(5)] for i in range(5)]
    first, second = (one, zero)[::order]
    _, searches = table_search(first)
    thresholds = [[found.threshold for found in row] for row in searches]
    table, worse = table_search(second, thresholds, searches)
    for i in range(5):
        for j in range(5):
            truth = max(one[i][j], zero[i][j])
            found = worse[i][j]
            assert found.value >= truth > found.failure
            assert found.value - found.failure <= measure.resolution(found.value) * (1 + 1e-9)
            assert table[i][j] * 1e-9 == pytest.approx(found.value)
