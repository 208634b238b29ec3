import math
from pathlib import Path

import pytest

from obt.charlib import measure, spice, tasks, waves, writer
from obt.charlib.cells import CELLS, when
from obt.charlib.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


# threshold search

WHERE = ("c", "a", "k", "p")


def monotone(threshold_s, log=None):
    def trial(offset):
        if log is not None:
            log.append(offset)
        return offset >= threshold_s
    return trial


def within_rule(found, true_s):
    """The reported value passes, the failing end lies below the truth and within 30% of the value below it."""
    assert found.value >= true_s > found.failure
    assert found.value - found.failure <= measure.resolution(found.value) * (1 + 1e-9)
    assert found.failure >= found.value - 0.3 * abs(found.value)


@pytest.mark.parametrize("true_ps", [-240.0, -7.3, 3.1, 55.5, 480.0, 4200.0])
def test_bisect_finds_least_pass_within_resolution(true_ps):
    within_rule(measure.bisect(monotone(true_ps * PS), 50 * PS, 25 * PS, WHERE), true_ps * PS)


@pytest.mark.parametrize("true_ps", [-3.5, -1.2, -0.3, 0.4, 1.3, 2.9])
def test_threshold_near_zero_ends_with_a_failure_within_30_percent(true_ps):
    # 2 ps would be most of such a value, so the resolution shrinks to a quarter of it
    found = measure.bisect(monotone(true_ps * PS), 5 * PS, measure.guess_unit(5 * PS), WHERE)
    within_rule(found, true_ps * PS)
    assert found.value - found.failure <= abs(found.value) / 4 * (1 + 1e-9)


def test_guess_on_target_takes_four_trials():
    log = []
    found = measure.bisect(monotone(100 * PS, log), 100 * PS, 2 * PS, WHERE)
    assert found.runs == len(log) == 4
    assert log[:2] == [104 * PS, 96 * PS]


@pytest.mark.parametrize("true_ps", [-2000.0, 3000.0])
def test_bracket_widens_both_ways(true_ps):
    log = []
    found = measure.bisect(monotone(true_ps * PS, log), 0.0, 2 * PS, WHERE)
    within_rule(found, true_ps * PS)
    assert found.runs < 30


def test_pass_below_a_failure_is_not_reported():
    # a metastable pass below a failure: the value reported lies above every failure seen
    def passes(offset):
        return offset >= 20 * PS or -5 * PS <= offset <= -3 * PS
    log = []

    def trial(offset):
        log.append(offset)
        return passes(offset)
    found = measure.bisect(trial, -4 * PS, 2 * PS, WHERE)
    failures = [offset for offset in log if not passes(offset)]
    assert failures and found.value > max(failures)


def test_pulse_at_its_ramp_fails_below_it():
    ramp = measure.ramp_of(0.0966)
    log = []
    found = measure.bisect(monotone(ramp, log), ramp, measure.guess_unit(ramp), WHERE, floor=measure.LEAST_WIDTH)
    within_rule(found, ramp)
    assert found.failure < ramp
    assert min(log) >= measure.LEAST_WIDTH


def test_search_with_no_failing_end_fails_naming_the_point():
    where = ("DFFR_X1", "clock_high", "slow_1p08V_125C", "slew 2.5074 ns, side {'D': 1}")
    with pytest.raises(CharError) as caught:
        measure.bisect(lambda width: True, 300 * PS, 6 * PS, where, floor=measure.LEAST_WIDTH)
    assert str(caught.value).startswith("DFFR_X1 clock_high slow_1p08V_125C slew 2.5074 ns")
    assert "no failing end" in str(caught.value)


def test_search_that_always_passes_with_no_floor_ends_at_its_limit():
    where = ("DFFR_X1", "hold_rise", "slow_1p08V_125C", "constrained 0.0186 ns")
    with pytest.raises(CharError) as caught:
        measure.bisect(lambda offset: True, 0.0, 10 * PS, where)
    assert str(caught.value).startswith("DFFR_X1 hold_rise slow_1p08V_125C constrained 0.0186 ns")
    assert "no threshold within 40 trials" in str(caught.value)


def test_search_that_never_passes_is_an_error():
    with pytest.raises(CharError, match="no threshold"):
        measure.bisect(lambda offset: False, 0.0, 10 * PS, ("DFFR_X1", "setup", "typ", "pt"))


@pytest.mark.parametrize("value_ps, expected_ps", [
    (50.0, 2.0), (100.0, 2.0), (101.0, 2.02), (-400.0, 8.0),
    (8.0, 2.0), (7.9, 1.975), (-3.5, 0.875), (0.0, 0.0)])
def test_resolution_is_two_percent_or_two_ps_and_at_most_a_quarter(value_ps, expected_ps):
    assert measure.resolution(value_ps * PS) == pytest.approx(expected_ps * PS)


def crossings(points, level):
    times, values = points[0::2], points[1::2]
    return [waves.last_crossing(times, values, level, rising, 0.0, times[-1]) for rising in (True, False)]


@pytest.mark.parametrize("width_ps", [20.0, 80.0, 160.0, 161.0, 400.0])
def test_pulse_points_cross_half_at_the_width(width_ps):
    ramp = measure.ramp_of(0.0966)
    t50 = 1e-9
    points = measure.pulse_points(0.0, 1.2, t50, ramp, width_ps * PS)
    up, down = crossings(points, 0.6)
    assert up == pytest.approx(t50, abs=1e-16)
    assert down - up == pytest.approx(width_ps * PS, abs=1e-16)
    peak = max(points[1::2])
    assert peak == pytest.approx(min(1.2, 1.2 * (width_ps * PS + ramp) / (2 * ramp)))


def test_runt_pulse_falling_from_high():
    ramp = 100 * PS
    points = measure.pulse_points(1.2, 0.0, 1e-9, ramp, 50 * PS)
    assert min(points[1::2]) == pytest.approx(1.2 - 1.2 * 0.75)


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_pulse_needs_a_positive_width(width):
    with pytest.raises(ValueError):
        measure.pulse_points(0.0, 1.2, 1e-9, 100 * PS, width)


def test_table_search_counts_every_trial():
    count = []

    class Trials:
        runs = 0

    truth = [[(10 + 7 * i - 4 * j) * PS for j in range(5)] for i in range(5)]

    def fake(trials, kind, constrained_ns, related_ns, offset, where):
        count.append(offset)
        i = measure.CONSTRAINT_SLEWS_NS.index(constrained_ns)
        j = measure.CONSTRAINT_SLEWS_NS.index(related_ns)
        return offset >= truth[i][j]

    original = measure.constraint_trial
    measure.constraint_trial = fake
    try:
        corner = spice.Corner("typ", "tt", 1.2, 25, "typ", "typ", "typ")
        table, _ = measure.search_table(Trials(), "DFFR_X1", corner, "setup_rise")
    finally:
        measure.constraint_trial = original
    for row, expected in zip(table, truth):
        for value, true_s in zip(row, expected):
            assert value * 1e-9 >= true_s
            assert value * 1e-9 - true_s <= measure.resolution(value * 1e-9) + 1e-18
    assert len(count) < 25 * 8


# waveforms

def test_crossings_interpolate_and_keep_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert waves.crossings(time, values, 0.5, True, 0, 4) == [0.5, 2.5]
    assert waves.crossings(time, values, 0.5, False, 0, 4) == [1.5, 3.5]
    assert waves.last_crossing(time, values, 0.5, True, 0, 2) == 0.5
    assert waves.last_crossing(time, values, 2.0, True, 0, 4) is None


def test_integral_and_value_at():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert waves.integral(time, values, 0.0, 2.0) == pytest.approx(3.0)
    assert waves.integral(time, values, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    assert waves.value_at(time, values, 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        waves.value_at(time, values, 2.5)


def test_read_waves_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
    assert spice.read_waves(good)["v(a)"] == [0.0, 1.2]
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 0\n 1e-9\n")
    with pytest.raises(ValueError, match="line 3"):
        spice.read_waves(short)
    word = tmp_path / "word.txt"
    word.write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(ValueError, match="not a number"):
        spice.read_waves(word)
    with pytest.raises(ValueError, match="no waveform file"):
        spice.read_waves(tmp_path / "missing.txt")


def test_read_printed_needs_every_name_once():
    text = "i(vvdd0) = -1.5e-10\nnoise\ni(vin0) = 2e-12\n"
    assert spice.read_printed(text, ["i(vvdd0)", "i(vin0)"]) == {"i(vvdd0)": -1.5e-10, "i(vin0)": 2e-12}
    with pytest.raises(ValueError, match="printed no"):
        spice.read_printed(text, ["i(vvdd1)"])
    with pytest.raises(ValueError, match="twice"):
        spice.read_printed(text + "i(vin0) = 1\n", ["i(vin0)"])


# netlists

EXTRACTED = """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A VSS 1.2e-16
.ends INV_X1
"""


def test_load_netlist_reads_ports_and_devices(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(EXTRACTED)
    netlist = spice.load_netlist("INV_X1", path)
    assert netlist.ports == ("A", "Y", "VDD", "VSS")
    assert netlist.text.count("sg13_lv_") == 2


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(".ends INV_X1\n", ""), "no .ends"),
    (lambda t: t.replace("Cw0 A VSS 1.2e-16", "L0 A VSS 1e-9"), "element line not handled"),
    (lambda t: t.replace("Cw0 A VSS 1.2e-16", "R0 A VSS 1k"), "resistor value not a number"),
    (lambda t: t.replace("Cw0 A VSS 1.2e-16", "R0 A VSS -3"), "negative resistor"),
    (lambda t: t.replace("sg13_lv_nmos", "nokit_nmos"), "device line not handled"),
    (lambda t: t.replace("1.2e-16", "big"), "not a number"),
    (lambda t: t.replace("INV_X1 A Y", "XOR2_X1 A Y"), "no .subckt INV_X1"),
])
def test_load_netlist_rejects_garbled(tmp_path, change, message):
    path = tmp_path / "INV_X1.spice"
    path.write_text(change(EXTRACTED))
    with pytest.raises(CharError, match=message):
        spice.load_netlist("INV_X1", path)


def test_load_netlist_missing_file_names_cell(tmp_path):
    with pytest.raises(CharError, match="INV_X1 netlist"):
        spice.load_netlist("INV_X1", tmp_path / "INV_X1.spice")


def test_corners_come_from_the_specification(tmp_path):
    found = spice.corners()
    assert set(found) == {"typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"}
    assert found["slow_1p08V_125C"].process == "ss" and found["slow_1p08V_125C"].res == "wcs"
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = 'x'\n")
    with pytest.raises(CharError, match="lacks"):
        spice.corners(broken)


# cells and arcs

def test_side_states_and_senses():
    xor = CELLS["XOR2_X1"]
    assert tasks.side_states(xor, "A", "Y") == [{"B": 0}, {"B": 1}]
    mux = CELLS["MUX2_X1"]
    assert tasks.side_states(mux, "A0", "Y") == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert tasks.side_states(mux, "S", "Y") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]


def test_flop_states_and_conditions():
    flop = CELLS["DFFR_X1"]
    states = flop.states()
    assert len(states) == 12
    assert not any(s["RN"] == 0 and s["IQ"] == 1 for s in states)
    assert when(flop, {"D": 1, "CLK": 0, "RN": 1, "IQ": 1}) == "D&!CLK&RN&Q&!QN"
    assert all(not s.get("IQ") for s in tasks.pin_states(flop, "RN"))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_rows_takes_the_largest_delay_and_mean_energy(order):
    slow = {"cell_rise": [[2.0, 1.0]], "rise_power": [[4.0, 4.0]]}
    fast = {"cell_rise": [[1.0, 3.0]], "rise_power": [[2.0, 0.0]]}
    merged = tasks.worst_rows([slow, fast] if order else [fast, slow])
    assert merged["cell_rise"] == [[2.0, 3.0]]
    assert merged["rise_power"] == [[3.0, 2.0]]


def test_pool_error_names_the_task():
    task = tasks.Task("INV_X1", "typ_1p20V_25C", ("arc", "Y", "A", 0, 3), fail_task, ())
    with pytest.raises(CharError, match="INV_X1 arc/Y/A/0/3 typ_1p20V_25C"):
        tasks.run_all([task], 1)


def fail_task():
    raise RuntimeError("worker crashed")


# Liberty text

def test_number_format():
    assert writer.number(0.0123456) == "0.012346"
    assert writer.number(-0.0) == "0"
    assert writer.number(1234567.0) == "1.2346e+06"


def test_sdf_condition():
    assert writer.sdf_condition("A0&!A1") == "A0 == 1'b1 && A1 == 1'b0"


def test_liberty_refuses_a_value_that_is_not_a_number():
    corner = spice.corners()["typ_1p20V_25C"]
    figures = tasks.CellFigures("INV_X1", corner.name, leakage=[("A", math.nan)],
                                capacitance={"A": (0.003, 0.003)}, passive={"A": []})
    with pytest.raises(ValueError, match="not a number"):
        writer.liberty(corner, {"INV_X1": figures}, {"INV_X1": 7.2576})


def test_liberty_needs_an_area():
    corner = spice.corners()["typ_1p20V_25C"]
    with pytest.raises(ValueError, match="no area"):
        writer.liberty(corner, {"TAP": tasks.CellFigures("TAP", corner.name)}, {})


def test_lef_areas():
    areas = writer.lef_areas(ROOT / "views/lef/obt.lef")
    assert areas["INV_X1"] == pytest.approx(1.44 * 5.04)
    assert areas["TAP"] == pytest.approx(0.48 * 5.04)


# the whole chain on made-up results, every cell

def fake_result(task):
    cell = CELLS[task.cell]
    grid = [[0.1 + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
    row = [0.1] * 7
    function = task.function
    if function is measure.leakage_run:
        return [(state, 1e-10) for state in cell.states()]
    if function is measure.pin_runs:
        return [{"rise_charge": 3e-15, "fall_charge": 3e-15, "rise_energy": row, "fall_energy": row, "passive": True}
                for _ in task.arguments[5]]
    if function is measure.combinational_row:
        pin, output, state = task.arguments[4:7]
        rising = cell.evaluate({**state, pin: 1})[output] > cell.evaluate({**state, pin: 0})[output]
        rows = {kind: row for kind in tasks.TABLE_KINDS}
        rows["sense"] = "positive_unate" if rising else "negative_unate"
        return rows
    if function is measure.clock_row:
        return {pin: {kind: row for kind in tasks.TABLE_KINDS} for pin in ("Q", "QN")}
    if function is measure.clear_row:
        return {kind: row for kind in tasks.TABLE_KINDS}
    if function is measure.constraint_table:
        group = task.arguments[4]
        return {"tables": {(pin, kind, side): [[0.05] * 5 for _ in range(5)] for pin, kind, side, _, _ in group},
                "runs": 100 * len(group), "points": 25 * len(group)}
    if function is measure.pulse_rows:
        return {"rows": [[0.1] * 5 for _ in task.arguments[5]], "runs": 20, "points": 5 * len(task.arguments[5])}
    raise AssertionError(function)


def test_every_cell_gathers_and_writes_readable_liberty(tmp_path):
    from obt import liberty as reader
    corner = spice.corners()["typ_1p20V_25C"]
    planned = []
    for name in CELLS:
        planned += tasks.plan(name, corner, None, tmp_path / name)
    results = [fake_result(task) for task in planned]
    figures = {name: tasks.gather(name, corner.name, planned, results) for name in CELLS}
    text = writer.liberty(corner, figures, writer.lef_areas(ROOT / "views/lef/obt.lef"))
    assert text.startswith("/* generated by python -m obt.charlib")
    top = reader.parse(text)
    cells = {group.args[0]: group for group in top.children("cell")}
    assert set(cells) == set(CELLS)
    assert not cells["TAP"].children("pin")
    xor = cells["XOR2_X1"].child("pin", "Y")
    senses = sorted(t.attributes["timing_sense"] for t in xor.children("timing") if t.attributes["related_pin"] == "A")
    assert senses == ["negative_unate", "non_unate", "positive_unate"]
    flop = cells["DFFR_X1"]
    d_types = sorted(t.attributes["timing_type"] for t in flop.child("pin", "D").children("timing"))
    assert d_types == ["hold_rising", "setup_rising"]
    rn_types = sorted(t.attributes["timing_type"] for t in flop.child("pin", "RN").children("timing"))
    assert rn_types == ["min_pulse_width", "recovery_rising", "removal_rising"]
    assert len(flop.children("leakage_power")) == 12


# limits of the measurements, on made-up waveforms

class Wave:
    """A bench stand-in whose outputs are given waveforms."""

    def __init__(self, vdd, time, values):
        self.corner = spice.Corner("typ", "tt", vdd, 25, "typ", "typ", "typ")
        self.time, self.values = time, values

    def output(self, k, pin):
        return self.time, self.values


def rising_to(final, vdd=1.2):
    return Wave(vdd, [0.0, 1e-10, 2e-10, 1e-9], [0.0, 0.0, final, final])


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_edge_must_settle_within_two_percent(share, settled):
    bench = rising_to(1.2 * (1 - share))
    where = ("INV_X1", "A->Y", "typ", "p")
    if settled:
        delay, transition = measure.edge_figures(bench, 0, "Y", True, 5e-11, 0.0, 1e-9, where)
        assert delay == pytest.approx(1e-10 + 0.5 / (1 - share) * 1e-10 - 5e-11)
        assert transition == pytest.approx(0.6 / (1 - share) * 1e-10)
    else:
        with pytest.raises(CharError, match="has not settled"):
            measure.edge_figures(bench, 0, "Y", True, 5e-11, 0.0, 1e-9, where)


def test_edge_in_the_wrong_direction_is_an_error():
    with pytest.raises(CharError, match="never crosses 50% falling"):
        measure.edge_figures(rising_to(1.2), 0, "Y", False, 5e-11, 0.0, 1e-9, ("c", "a", "k", "p"))


@pytest.mark.parametrize("final, expected, ok", [(0.09, 0, True), (0.11, 0, False), (0.91, 1, True), (0.89, 1, False)])
def test_capture_within_ten_percent(final, expected, ok):
    bench = Wave(1.0, [0.0, 1e-9, 2e-9], [1.0 - expected, final, final])
    assert measure.captured(bench, 0, "Q", expected, 0.0, 2e-9, False) is ok


@pytest.mark.parametrize("peak, ok", [(0.49, True), (0.51, False)])
def test_standing_output_may_not_pass_half(peak, ok):
    bench = Wave(1.0, [0.0, 1e-9, 2e-9], [0.0, peak, 0.0])
    assert measure.captured(bench, 0, "Q", 0, 0.0, 2e-9, True) is ok
    assert measure.captured(bench, 0, "Q", 0, 0.0, 2e-9, False) is True


def flop_results(planned, clear_delays, pulses, charges):
    results = []
    for task in planned:
        result = fake_result(task)
        if task.function is measure.clear_row:
            number = task.key[1]
            result = {kind: [clear_delays[number]] * 7 for kind in tasks.TABLE_KINDS}
        if task.function is measure.pulse_rows and task.key[1] == "clear_low":
            result = {"rows": [[pulse] * 5 for pulse in pulses], "runs": 80, "points": 20}
        if task.function is measure.pin_runs and task.key[1] == "D":
            result = [dict(result[0], rise_charge=charges[task.key[2] % 2])]
        results.append(result)
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_flop_takes_the_worst_state(tmp_path, order):
    corner = spice.corners()["typ_1p20V_25C"]
    planned = tasks.plan("DFFR_X1", corner, None, tmp_path)
    results = flop_results(planned, [0.3, 0.5, 0.2, 0.4][::order], [0.1, 0.2, 0.15, 0.12][::order],
                           [2e-15, 6e-15][::order])
    figures = tasks.gather("DFFR_X1", corner.name, planned, results)
    clear = next(arc for arc in figures.arcs if arc["type"] == "clear")
    assert clear["tables"]["cell_fall"][0][0] == 0.5
    assert figures.pulses["clear_low"] == [0.2] * 5
    assert figures.capacitance["D"][0] == pytest.approx(0.006)


@pytest.mark.parametrize("start, ok", [(1.15, True), (1.05, False)])
def test_seeded_copy_must_start_in_its_state(start, ok):
    bench = measure.Bench(CELLS["DFFR_X1"], spice.Corner("typ", "tt", 1.2, 25, "typ", "typ", "typ"), None)
    bench.seeds = {0: {"@Q": 1.2, "@QN": 0.0}}
    bench.waves = {"time": [0.0, 1e-9], "v(o0_q)": [start, 1.2], "v(o0_qn)": [0.0, 0.0]}
    if ok:
        bench.check_start(("DFFR_X1", "setup_rise", "typ", "p"))
    else:
        with pytest.raises(CharError, match="not in the seeded state"):
            bench.check_start(("DFFR_X1", "setup_rise", "typ", "p"))


def test_error_lines_fail_a_run_unless_left_to_the_caller(tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    netlist = spice.Netlist("LOAD", ("A", "B"), ".subckt LOAD A B\nC0 A B 1e-15\n.ends LOAD", tmp_path / "x")
    body = ["v1 a 0 dc 1", "x0 a 0 LOAD"]
    control = ["tran 1p 10p", "meas tran t_edge when v(a)=2 rise=1", 'echo "edge $&t_edge"']
    text = spice.deck("a measure with no edge", corner, netlist, body, control)
    where = ("LOAD", "edge", corner.name, "-")
    with pytest.raises(CharError, match="reported an error"):
        spice.run(tmp_path / "strict", text, where, waves=False)
    assert "failed" in spice.run(tmp_path / "loose", text, where, waves=False, errors=False)
    assert "Error" in (tmp_path / "loose/run.log").read_text()


def test_a_side_state_that_does_not_sensitise_is_an_error(tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    with pytest.raises(CharError, match="does not sensitise"):
        measure.combinational_row("MUX2_X1", corner, None, tmp_path, "A0", "Y", {"A1": 0, "S": 1}, 0.0966)


def test_a_sense_that_changes_with_the_slew_is_an_error(tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    planned = tasks.plan("INV_X1", corner, None, tmp_path)
    results = [fake_result(task) for task in planned]
    flipped = next(i for i, task in enumerate(planned) if task.key == ("arc", "Y", "A", 0, 3))
    results[flipped] = dict(results[flipped], sense="positive_unate")
    with pytest.raises(CharError, match="sense changes with the slew"):
        tasks.gather("INV_X1", corner.name, planned, results)


# progress and CPU time of the pool

@pytest.mark.parametrize("total, lines", [(489, 10), (10, 10), (7, 7), (1, 1)])
def test_progress_prints_each_tenth(total, lines, capsys):
    for done in range(1, total + 1):
        tasks.progress(done, total, 2.0 * done)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == lines
    assert printed[-1] == f"obt.charlib: {total} of {total} tasks done, {2 * total} CPU seconds"


def test_cpu_seconds_count_a_finished_child():
    import subprocess
    import sys
    before = tasks.ngspice_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert tasks.ngspice_seconds() - before > 0.05


def test_runs_a_point_over_every_corner():
    corner_tasks = [(tasks.Task("DFFR_X1", c, ("constraint", "setup_rise"), None, ()), 1.0, (150, 25))
                    for c in ("typ", "slow")]
    corner_tasks.append((tasks.Task("DFFR_X1", "typ", ("leakage",), None, ()), 1.0, (0, 0)))
    corner_tasks.append((tasks.Task("INV_X1", "typ", ("leakage",), None, ()), 1.0, (0, 0)))
    assert tasks.runs_a_point(corner_tasks, "DFFR_X1") == 6.0
    assert tasks.runs_a_point(corner_tasks, "INV_X1") is None
