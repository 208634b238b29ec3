import re
from pathlib import Path

import pytest

from obt import block_model, gatelevel
from obt.gatelevel import GateLevelError

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "block" / "central_block.v"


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
    so = block_model.chain_output(si)
    first = block_model.FIRST_SHIFT_EDGE + block_model.CHAIN_STAGES - 1
    assert so[first - 2] == 0
    assert so[first - 1] == 1


# comparison

def test_one_bit_is_found_in_either_stream():
    expected = block_model.data_stream(100)
    observed = list(expected)
    observed[57] ^= 1
    assert block_model.mismatches(observed, expected) == [57]
    assert block_model.mismatches(expected, observed) == [57]


def test_unknown_bit_is_a_mismatch():
    expected = [0, 1, 0]
    assert block_model.mismatches([0, "x", 0], expected) == [1]


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        block_model.mismatches([0, 1], [0, 1, 1])


# testbench output

def output(data_edges, so_edges, extra=(), end=True):
    lines = [f"data {e} {e % 2}" for e in range(1, data_edges + 1)]
    lines += [f"so {e} 0" for e in range(1, so_edges + 1)]
    lines += list(extra)
    return "\n".join(lines + (["end"] if end else [])) + "\n"


def test_output_is_read_whole():
    data, so = gatelevel.parse(output(16, 4), 16, 4)
    assert data == [e % 2 for e in range(1, 17)]
    assert so == [0] * 4


@pytest.mark.parametrize("text, message", [
    (output(16, 4, end=False), "end"),
    (output(16, 4, extra=["data 3 1"]), "twice"),
    (output(16, 4, extra=["so 5 zero"]), "not understood"),
    (output(15, 4), "missing"),
    (output(16, 3), "missing"),
    ("", "end"),
])
def test_garbled_or_short_output_fails(text, message):
    with pytest.raises(GateLevelError, match=message):
        gatelevel.parse(text, 16, 4)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateLevelError):
        gatelevel.simulate(tmp_path / "none.v", ROOT / "views" / "verilog", 4, 70, tmp_path)


# the routed netlist

@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if not ROUTED.exists():
        pytest.fail(f"{ROUTED} is not built (make blocks)")
    work = tmp_path_factory.mktemp("gatelevel")
    return gatelevel.simulate(ROUTED, ROOT / "views" / "verilog", 256, 256, work)


def test_routed_block_equals_the_model(routed):
    si, data, so = routed
    data_wrong, so_wrong = gatelevel.compare(si, data, so)
    assert data_wrong == []
    assert so_wrong == []
    assert len(data) - (block_model.FIRST_LOAD_EDGE - 1) >= 254 * 8
    assert len(so) - (block_model.FIRST_SHIFT_EDGE + block_model.CHAIN_STAGES - 2) >= 128
    assert 0 < sum(so) < len(so)


def test_one_bit_changed_in_the_expectation_fails(routed):
    si, data, so = routed
    expected = block_model.data_stream(len(data))
    expected[1000] ^= 1
    assert block_model.mismatches(data, expected) == [1000]
    changed_si = list(si)
    changed_si[100] ^= 1
    assert len(gatelevel.compare(changed_si, data, so)[1]) == 1


# the flow's area report against the LEF sizes

REPORT = ROOT / "build" / "block" / "central_block.cells.txt"


def lef_sizes():
    text = (ROOT / "views" / "lef" / "obt.lef").read_text()
    return {name: float(width) * float(height)
            for name, width, height in re.findall(r"MACRO (\w+).*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S)}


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
    summary = re.match(r"die ([\d.]+) x ([\d.]+) um, core ([\d.]+) um2, cells other than TAP ([\d.]+) um2, "
                       r"utilisation ([\d.]+)%$", lines[-1])
    assert summary, lines[-1]
    width, height, core, logic, utilisation = map(float, summary.groups())
    assert core == pytest.approx((width - 9.6) * (height - 10.08), abs=0.01)
    assert sum(areas.values()) == pytest.approx(core, abs=0.01)
    assert logic == pytest.approx(core - areas["TAP"], abs=0.01)
    assert utilisation == pytest.approx(100 * logic / core, abs=0.05)
