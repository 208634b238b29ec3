import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from obt import block_model, gatelevel, liberty, platform_check
from obt.gatelevel import GateLevelError

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "block" / "central_block.v"
FAULTS = ROOT / "tests" / "faults"


# model against a bit-serial Fibonacci register

def serial_prbs7(bits):
    register = [0] * 7          # register[0] is the newest bit
    out = []
    for _ in range(bits):
        if not any(register):
            register[0] = 1
        new = register[0] ^ register[6]
        register = [new] + register[:-1]
        out.append(new)
    return out


def test_words_equal_a_serial_register():
    words = block_model.prbs7_words(40)
    assert [bit for word in words for bit in word] == serial_prbs7(40 * 8)


def test_sequence_has_period_127():
    stream = [bit for word in block_model.prbs7_words(64) for bit in word]
    periods = [p for p in range(1, 200) if stream[: 512 - p] == stream[p:512]]
    assert periods[0] == 127
    assert sum(stream[:127]) == 64


def test_all_zero_state_leaves_as_newest_bit_set():
    first = block_model.prbs7_words(1)[0]
    seeded = [0, 0, 0, 0, 0, 0, 1]
    for _ in range(8):
        seeded.append(seeded[-1] ^ seeded[-7])
    assert first == seeded[7:]


def test_data_is_zero_until_the_first_load():
    stream = block_model.data_stream(30)
    first = block_model.FIRST_LOAD_EDGE
    assert stream[: first - 1] == [0] * (first - 1)
    assert stream[first - 1 : first + 7] == block_model.prbs7_words(1)[0]


def test_chain_delays_si_by_its_stages_after_release():
    si = [1] * 100
    so = block_model.chain_output(si, [0] * 100)
    first = block_model.FIRST_SHIFT_EDGE + block_model.CHAIN_STAGES - 1
    assert so[first - 2] == 0
    assert so[first - 1] == 1


# SO after edge m is what stage 0 took on edge m - 63: SI then if SE was low, else SO after edge m - 64
def ring_reference(si, se, first_shift=block_model.FIRST_SHIFT_EDGE):
    so = []
    for edge in range(1, len(si) + 1):
        taken = edge - (block_model.CHAIN_STAGES - 1)
        if taken < first_shift:
            so.append(0)
        elif se[taken - 1]:
            so.append(so[edge - block_model.CHAIN_STAGES - 1] if edge > block_model.CHAIN_STAGES else 0)
        else:
            so.append(si[taken - 1])
    return so


@pytest.mark.parametrize("se_edges", [(), (4,), (5, 70), (97, 161), (10, 200), (1, 300)])
def test_chain_recirculates_while_se_is_high(se_edges):
    edges = 300
    si = block_model.si_stream(edges, seed=3)
    se = [0] * edges
    for first, last in zip(se_edges[::2], se_edges[1::2] or [edges + 1]):
        se[first - 1 : last - 1] = [1] * (last - first)
    assert block_model.chain_output(si, se) == ring_reference(si, se)


def test_chain_with_se_high_from_release_holds_its_reset_zeros():
    assert block_model.chain_output([1] * 200, [1] * 200) == [0] * 200


@pytest.mark.parametrize("si_edges, se_edges", [(10, 9), (9, 10), (0, 1)])
def test_chain_refuses_unequal_streams(si_edges, se_edges):
    with pytest.raises(ValueError, match="SI has"):
        block_model.chain_output([0] * si_edges, [0] * se_edges)


# testbench output

def summary(wrong=0, extra=(), verdict="BENCH PASS"):
    lines = []
    for reset in (1, 2):
        first = ", first after edge 12" if wrong else ""
        lines.append(f"DATA, reset {reset}: 6421 FCLK edges judged, {wrong} differ{first} ")
        lines.append(f"SO, reset {reset}: 256 CLK edges judged, 0 differ ")
    lines += list(extra)
    if verdict:
        lines.append(verdict)
    return "\n".join(lines) + "\nbenches/central_block_tb.sv:167: $finish called at 10280000 (1ps)\n"


def test_output_is_read_whole():
    counts, verdict = gatelevel.parse(summary())
    assert counts[("DATA", 1)] == (6421, 0)
    assert counts[("SO", 2)] == (256, 0)
    assert verdict == "BENCH PASS"
    counts, verdict = gatelevel.parse(summary(wrong=5, verdict="BENCH FAIL"))
    assert counts[("DATA", 2)] == (6421, 5)
    assert verdict == "BENCH FAIL"


@pytest.mark.parametrize("text, message", [
    (summary(verdict=None), "no verdict"),
    (summary(extra=["SO, reset 2: 256 CLK edges judged, 0 differ"]), "twice"),
    (summary(extra=["DATA, reset 1: many FCLK edges judged"]), "not understood"),
    (summary().replace("SO, reset 1", "SO, reset 3"), "not understood"),
    ("\n".join(line for line in summary().splitlines() if not line.startswith("SO, reset 1")), "no summary"),
    (summary() + "DATA, reset 1: 1 FCLK edges judged, 0 differ\n", "after the verdict"),
    ("", "no summary"),
])
def test_garbled_or_short_output_fails(text, message):
    with pytest.raises(GateLevelError, match=message):
        gatelevel.parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateLevelError, match="missing"):
        gatelevel.simulate(tmp_path / "none.v", ROOT / "views" / "verilog", tmp_path, root=ROOT)


def test_missing_cell_models_fail(tmp_path):
    with pytest.raises(GateLevelError, match="no cell models"):
        gatelevel.simulate(ROOT / "rtl" / "central_block.v", tmp_path, tmp_path, root=ROOT)


# the model's streams for the bench

def test_committed_streams_equal_the_model():
    for name, (what, bits) in block_model.streams().items():
        assert (ROOT / "tests" / "cases" / "central_block" / name).read_text() == block_model.stream_text(what, bits)


def test_si_starts_with_ones_around_the_first_shift():
    si = block_model.si_stream(block_model.CLK_EDGES)
    assert si[: block_model.FIRST_SHIFT_EDGE + 1] == [1] * (block_model.FIRST_SHIFT_EDGE + 1)
    assert 0.4 < sum(si) / len(si) < 0.6


@pytest.mark.parametrize("offset", [-1, 1])
def test_release_one_edge_early_or_late_changes_so(offset):
    si = block_model.si_stream(block_model.CLK_EDGES)
    se = block_model.se_stream(block_model.CLK_EDGES)
    first = block_model.FIRST_SHIFT_EDGE
    changed = [edge for edge, (moved, model) in enumerate(
        zip(block_model.chain_output(si, se, first + offset), block_model.chain_output(si, se)), 1) if moved != model]
    assert changed == [min(first, first + offset) + block_model.CHAIN_STAGES - 1]


def test_se_is_high_for_one_turn_after_the_first_shifts_bit_has_left():
    se = block_model.se_stream(block_model.CLK_EDGES)
    high = [edge for edge, bit in enumerate(se, 1) if bit]
    assert high == list(range(high[0], high[0] + block_model.CHAIN_STAGES))
    assert high[0] > block_model.FIRST_SHIFT_EDGE + block_model.CHAIN_STAGES
    # the last recirculated bit reaches SO within the phase, with edges to spare for SI again
    assert high[-1] + block_model.CHAIN_STAGES < block_model.CLK_EDGES


@pytest.mark.parametrize("stuck", [0, 1])
def test_se_stuck_at_either_level_changes_so(stuck):
    si = block_model.si_stream(block_model.CLK_EDGES)
    se = block_model.se_stream(block_model.CLK_EDGES)
    model = block_model.chain_output(si, se)
    assert block_model.chain_output(si, [stuck] * len(se)) != model


def test_data_stream_covers_a_reset_phase():
    # a phase is CLK_EDGES periods of 20 ns at FCLK's 0.8 ns, and a few edges before the first CLK edge
    assert block_model.FCLK_SAMPLES >= block_model.CLK_EDGES * 20 / 0.8 + 50


# the bench on the RTL and on the routed netlist

@pytest.mark.parametrize("run", gatelevel.RUNS)
def test_routed_block_equals_the_model(tmp_path, run):
    if not ROUTED.exists():
        pytest.fail(f"{ROUTED} is not built (make blocks)")
    counts, verdict = gatelevel.parse(gatelevel.simulate(ROUTED, ROOT / "views" / "verilog", tmp_path,
                                                         root=ROOT, run=run))
    assert verdict == "BENCH PASS"
    for (output, reset), (judged, wrong) in counts.items():
        assert wrong == 0
        assert judged >= (6390 if output == "DATA" else 256)


# The shortest RST_N low time that the block takes, which the bench's short reset applies. The port's
# BUF_X8 may shrink the pulse by the difference of its falling and rising delays, and what reaches the
# synchronisers' RN must still cover the Liberty's minimum pulse width, derated by 5%.
RESET_MIN_NS = 1.0


@pytest.mark.parametrize("corner", ["slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C"])
def test_minimum_reset_pulse_covers_the_synchronisers(corner):
    lib = liberty.Library(ROOT / "views" / "lib" / f"obt_{corner}.lib")
    bench = (ROOT / "benches" / "central_block_tb.sv").read_text()
    assert re.search(rf"RESET_MIN_NS = {RESET_MIN_NS};", bench)

    def cap(cell, pin):
        return float(lib.pin(cell, pin).attributes["capacitance"]) * lib.load_scale

    # four synchroniser RN pins and 20 fF of wire, behind a BUF_X8 that an INV_X1 drives
    load = 4 * cap("DFFR_X1", "RN") + 20.0
    first_load = cap("BUF_X8", "A") + 10.0
    slew_in = lib.transition_ps("INV_X1", "Y", "A", "rise", 20.0, first_load)
    delays = {edge: lib.delay_ps("BUF_X8", "Y", "A", edge, slew_in, load) for edge in ("rise", "fall")}
    shrink_ps = max(0.0, delays["fall"] - delays["rise"])

    fall_slew = lib.transition_ps("BUF_X8", "Y", "A", "fall", slew_in, load)
    width = lib.timings("DFFR_X1", "RN", "RN", timing_type="min_pulse_width")[0].child("fall_constraint", "mpw_5")
    needed_ps = lib.lookup(width, {"constrained_pin_transition": fall_slew / lib.time_scale}) * lib.time_scale
    (_, slews), = lib.axes(width)
    widths = lib.rows(width, lib.axes(width))[0]
    above = next(k for k, slew in enumerate(slews) if slew * lib.time_scale >= fall_slew)
    neighbours = [value * lib.time_scale for value in widths[max(above - 1, 0):above + 1]]
    assert min(neighbours) <= needed_ps <= max(neighbours)
    assert RESET_MIN_NS * 1000.0 - shrink_ps >= 1.05 * needed_ps


def copy_bench(tmp_path, change):
    """A project root holding the testbench and the model's streams, each stream's bits passed through change."""
    copy = tmp_path / "copy"
    (copy / "tests" / "cases" / "central_block").mkdir(parents=True)
    (copy / "benches").mkdir()
    (copy / "benches" / "central_block_tb.sv").write_text((ROOT / "benches" / "central_block_tb.sv").read_text())
    for name, (what, bits) in block_model.streams().items():
        (copy / "tests" / "cases" / "central_block" / name).write_text(block_model.stream_text(what, change(name, list(bits))))
    return copy


def run_rtl(tmp_path, root, netlist=ROOT / "rtl" / "central_block.v", run=gatelevel.RUNS[0]):
    return gatelevel.simulate(netlist, ROOT / "views" / "verilog", tmp_path, specify=False, root=root, run=run)


@pytest.mark.parametrize("name, keep, missing", [("data.mem", -10, 10), ("so.mem", 100, 156), ("si.mem", -1, 1),
                                                 ("se.mem", -1, 1)])
def test_short_stream_stops_the_bench(tmp_path, name, keep, missing):
    root = copy_bench(tmp_path, lambda file, bits: bits[:keep] if file == name else bits)
    with pytest.raises(GateLevelError, match=f"stopped early: BENCH FAIL: {missing} entries missing or unreadable"):
        gatelevel.parse(run_rtl(tmp_path, root))


# An x on SE where D equals SI would reach no output, so the bench refuses it as it reads the file.
@pytest.mark.parametrize("name, entry", [("data.mem", 500), ("se.mem", 120), ("si.mem", 30), ("so.mem", 200)])
def test_garbled_stream_entry_stops_the_bench(tmp_path, name, entry):
    root = copy_bench(tmp_path, lambda file, bits: bits[:entry] + ["x"] + bits[entry + 1:] if file == name else bits)
    with pytest.raises(GateLevelError, match="stopped early: BENCH FAIL: 1 entries missing or unreadable"):
        gatelevel.parse(run_rtl(tmp_path, root))


def test_rtl_passes_and_a_changed_expectation_fails(tmp_path):
    counts, verdict = gatelevel.parse(run_rtl(tmp_path, ROOT))
    assert verdict == "BENCH PASS"

    def change(name, bits):
        if name == "data.mem":
            bits[1000] ^= 1
        if name == "so.mem":
            bits[100] ^= 1
        return bits

    output = run_rtl(tmp_path, copy_bench(tmp_path, change))
    counts, verdict = gatelevel.parse(output)
    assert verdict == "BENCH FAIL"
    assert counts[("DATA", 1)][1] == 1 and counts[("DATA", 2)][1] == 1
    assert counts[("SO", 1)][1] == 1 and counts[("SO", 2)][1] == 1
    assert "first after edge 1001" in output
    assert "first after edge 101" in output


# The bench drives SE from its stream: with SE held low there, SO leaves the model where the ring would
# have repeated it.
def test_bench_drives_se_from_its_stream(tmp_path):
    si = block_model.si_stream(block_model.CLK_EDGES)
    low = block_model.chain_output(si, [0] * block_model.CLK_EDGES)
    differ = [edge for edge, (held, model) in enumerate(
        zip(low, block_model.chain_output(si, block_model.se_stream(block_model.CLK_EDGES))), 1) if held != model]
    assert len(differ) > 10

    output = run_rtl(tmp_path, copy_bench(tmp_path, lambda name, bits: [0] * len(bits) if name == "se.mem" else bits))
    counts, verdict = gatelevel.parse(output)
    assert verdict == "BENCH FAIL"
    assert counts[("SO", 1)][1] == len(differ) and counts[("SO", 2)][1] == len(differ)
    assert counts[("DATA", 1)][1] == 0 and counts[("DATA", 2)][1] == 0
    assert output.count(f"first after edge {differ[0]}\n") == 2


# The bench numbers CLK edges afresh after each release and drives SI entry k at edge k + 1 from edge 2 on.
# With SI cleared at the first shift edge and the edge before it, SO changes once in each reset phase.
@pytest.mark.parametrize("run", gatelevel.RUNS)
def test_si_is_one_at_the_first_shift_after_each_release(tmp_path, run):
    first = block_model.FIRST_SHIFT_EDGE
    si = block_model.si_stream(block_model.CLK_EDGES)
    assert si[first - 2 : first] == [1, 1]

    def clear(name, bits):
        return bits[: first - 2] + [0, 0] + bits[first:] if name == "si.mem" else bits

    output = run_rtl(tmp_path, copy_bench(tmp_path, clear), run=run)
    counts, verdict = gatelevel.parse(output)
    assert verdict == "BENCH FAIL"
    assert counts[("SO", 1)][1] == 1 and counts[("SO", 2)][1] == 1
    assert output.count(f"first after edge {first + block_model.CHAIN_STAGES - 1}\n") == 2


@pytest.mark.parametrize("run", gatelevel.RUNS)
def test_one_stage_clk_synchroniser_fails_the_bench(tmp_path, run):
    mutated = tmp_path / "central_block.v"
    subprocess.run(["patch", "--batch", "--quiet", "-o", str(mutated), str(ROOT / "rtl" / "central_block.v"),
                    str(FAULTS / "csync_one_stage.patch")], check=True)
    output = run_rtl(tmp_path, ROOT, netlist=mutated, run=run)
    counts, verdict = gatelevel.parse(output)
    assert verdict == "BENCH FAIL"
    assert counts[("DATA", 1)][1] == 0 and counts[("DATA", 2)][1] == 0
    assert counts[("SO", 1)][1] == 1 and counts[("SO", 2)][1] == 1
    assert output.count(f"first after edge {block_model.FIRST_SHIFT_EDGE + block_model.CHAIN_STAGES - 2}\n") == 2


# the flow's area report against the LEF sizes

REPORT = ROOT / "build" / "block" / "central_block.cells.txt"


def lef_sizes():
    return {macro.name: float(macro.width * macro.height)
            for macro in platform_check.macros([platform_check.read_lef(ROOT / "views" / "lef" / "obt.lef")])}


def test_area_report_adds_up():
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is not built (make blocks)")
    lines = REPORT.read_text().splitlines()
    sizes = lef_sizes()
    areas = {}
    for line in lines[:-1]:
        name, count, area = line.split()
        assert float(area) == pytest.approx(int(count) * sizes[name], abs=0.01)
        areas[name] = float(area)
    summary = re.match(r"die ([\d.]+) x ([\d.]+) um, core ([\d.]+) um2, cells other than TAP and fillers ([\d.]+) um2, "
                       r"utilisation ([\d.]+)%$", lines[-1])
    assert summary, lines[-1]
    width, height, core, logic, utilisation = map(float, summary.groups())
    assert core == pytest.approx((width - 9.6) * (height - 10.08), abs=0.01)
    # each row is rounded to 0.01 um2
    assert sum(areas.values()) == pytest.approx(core, abs=0.005 * len(areas) + 0.005)
    assert logic == pytest.approx(core - sum(areas.get(name, 0.0) for name in ("TAP", "FILL_X4", "FILL_X1")),
                                  abs=0.005 * 4)
    assert utilisation == pytest.approx(100 * logic / core, abs=0.05)


# every cell of the library in the routed block and in the block's sign-off lists

CONFIG = ROOT / "signoff" / "central_block.toml"


def library_cells():
    """Every macro of our LEF by name, and the names of those with a signal pin, which have a Verilog model."""
    macros = lef_macros()
    return {macro.name for macro in macros}, {macro.name for macro in macros
                                              if any(pin.use == "SIGNAL" for pin in macro.pins.values())}


def lef_macros():
    return platform_check.macros([platform_check.read_lef(ROOT / "views" / "lef" / "obt.lef")])


def list_difference(paths, names, suffix):
    """Names missing from a list of paths and paths that name no cell, each sorted."""
    stems = {}
    for path in paths:
        path = Path(path)
        if path.suffix != suffix:
            raise ValueError(f"{path} is not a {suffix} file")
        stems[path.stem] = path
    return sorted(set(names) - set(stems)), sorted(str(stems[stem]) for stem in set(stems) - set(names))


def test_routed_block_uses_every_cell():
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is not built (make blocks)")
    used = {line.split()[0] for line in REPORT.read_text().splitlines()[:-1]}
    cells, _ = library_cells()
    assert "SDFFR_X1" in cells
    assert sorted(cells - used) == []


def test_signoff_lists_every_cell():
    config = tomllib.loads(CONFIG.read_text())
    cells, modelled = library_cells()
    assert list_difference(config["platform"]["gds"], cells, ".gds") == ([], [])
    assert list_difference(config["platform"]["netlist"], cells, ".cdl") == ([], [])
    assert list_difference(config["sim"]["models"], modelled, ".v") == ([], [])
    assert {"TAP", "FILL_X1", "FILL_X4"} <= cells - modelled
    assert {"SDFFR_X1", "TIEHI", "TIELO"} <= modelled


def test_list_difference_names_a_missing_and_an_extra_cell():
    names = {"INV_X1", "SDFFR_X1"}
    assert list_difference(["a/INV_X1.gds", "a/SDFFR_X1.gds"], names, ".gds") == ([], [])
    assert list_difference(["a/INV_X1.gds"], names, ".gds") == (["SDFFR_X1"], [])
    assert list_difference(["a/INV_X1.gds", "a/SDFFR_X1.gds", "a/NAND2_X1.gds"], names, ".gds") == \
        ([], ["a/NAND2_X1.gds"])
    with pytest.raises(ValueError, match="not a .gds file"):
        list_difference(["a/INV_X1.gds", "a/SDFFR_X1.cdl"], names, ".gds")
