import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from obt import compare
from obt.charlib.cells import CELLS, when
from obt.liberty import Library, LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
OURS = CASES / "ours_small.lib"
KIT = CASES / "kit_small.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT_TYP = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The small tables run from 0.05 to 0.15 ns and 0.005 to 0.025 pF, and the small kit's sg13g2_inv_1 A is
# 2.5 fF, so a figure sits at u = (0.0966 - 0.05) / 0.1 = 0.466 and v = (0.010 - 0.005) / 0.02 = 0.25.
U, V = 0.466, 0.25

# the small libraries hold the five central cells
SMALL_PAIRS = tuple(pair for pair in compare.PAIRS if pair.ours in ("INV_X1", "XOR2_X1", "MUX2_X1", "DFFR_X1", "TAP"))


def bilinear(low_low, low_high, high_low, high_high, u=U, v=V):
    return (low_low * (1 - u) * (1 - v) + low_high * (1 - u) * v
            + high_low * u * (1 - v) + high_high * u * v)


def figures(ours=OURS, kit=KIT):
    return compare.corner_figures("typ_1p20V_25C", Library(ours), Library(kit), SMALL_PAIRS)


def find(rows, cell, *labels):
    found = [row for row in rows if row.cell == cell and row.labels == labels]
    assert len(found) == 1, (cell, labels)
    return found[0]


def edited(tmp_path, source, old, new, after=""):
    """A copy of source with the first old after the text after replaced by new."""
    text = source.read_text()
    start = text.index(after)
    assert old in text[start:], old
    text = text[:start] + text[start:].replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# figures of the small tables

def test_delay_and_transition_are_the_hand_interpolated_values():
    corner = figures()
    delay = find(corner.delays, "INV_X1", "A → Y", "rise")
    assert delay.ours == pytest.approx(1000 * bilinear(0.030, 0.070, 0.050, 0.110))
    assert delay.ours == pytest.approx(51.65)
    assert delay.kit == pytest.approx(41.65)
    transition = find(corner.transitions, "INV_X1", "A → Y", "rise")
    assert transition.ours == pytest.approx(1000 * bilinear(0.020, 0.060, 0.040, 0.080))


def test_load_is_four_inv_1_inputs(tmp_path):
    assert figures().load_ff == pytest.approx(4 * 2.5)
    heavier = edited(tmp_path, KIT, "capacitance : 0.0025;", "capacitance : 0.0031;", "cell (sg13g2_inv_1)")
    corner = figures(kit=heavier)
    assert corner.load_ff == pytest.approx(4 * 3.1)
    delay = find(corner.delays, "INV_X1", "A → Y", "rise")
    assert delay.ours == pytest.approx(1000 * bilinear(0.030, 0.070, 0.050, 0.110, v=(0.0124 - 0.005) / 0.02))


def test_constraints_are_the_worse_data_edge():
    corner = figures()
    setup = find(corner.constraints, "DFFR_X1", "setup of D to rising CLK")
    hold = find(corner.constraints, "DFFR_X1", "hold of D to rising CLK")
    assert (setup.ours, setup.kit) == pytest.approx((70.0, 100.0))
    assert (hold.ours, hold.kit) == pytest.approx((5.0, -20.0))


FIRST_WHEN = '"0.060, 0.100", \\\n            "0.080, 0.140"'
SECOND_WHEN = '"0.070, 0.110", \\\n            "0.090, 0.150"'


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_over_when_groups_in_either_order(tmp_path, swapped):
    text = OURS.read_text()
    assert text.index(FIRST_WHEN) < text.index(SECOND_WHEN)
    if swapped:
        text = text.replace(FIRST_WHEN, "@").replace(SECOND_WHEN, FIRST_WHEN).replace("@", SECOND_WHEN)
    path = tmp_path / "ours.lib"
    path.write_text(text)
    corner = figures(ours=path)
    delay = find(corner.delays, "XOR2_X1", "A → Y", "rise")
    assert delay.ours == pytest.approx(1000 * bilinear(0.070, 0.110, 0.090, 0.150))
    assert corner.several_groups


def test_ratio_is_ours_over_kit():
    corner = figures()
    delay = find(corner.delays, "INV_X1", "A → Y", "rise")
    assert compare.ratio(delay) == "1.24"
    page = compare.page([corner], "ours_{corner}.lib", "kit_{corner}.lib", SMALL_PAIRS)
    assert "| INV_X1 | A → Y | rise | 51.6 | 41.6 | 1.24 |" in page
    assert "0.806" not in page


def test_negative_hold_has_no_ratio():
    page = compare.page([figures()], "ours_{corner}.lib", "kit_{corner}.lib", SMALL_PAIRS)
    assert "| DFFR_X1 | hold of D to rising CLK | 5.00 | -20.0 | — |" in page


def test_leakage_without_cell_leakage_power_is_the_mean_of_the_states():
    corner = figures()
    assert find(corner.leakages, "MUX2_X1").ours == pytest.approx((100 + 300) / 2)
    assert corner.means == ["MUX2_X1 (ours)"]
    assert "No cell_leakage_power for MUX2_X1 (ours)" in compare.page([corner], "o_{corner}", "k_{corner}", SMALL_PAIRS)


# like-for-like leakage

LIKE_FIRST = ("# written by benches/leakage.py --netlists n, from ngspice operating points of the extracted netlists; "
              "do not edit")
# INV_X1 by state: supply, input sources (pW) and current into low inputs (pA), ours then the kit's
INVERTER = {"!A": ((30, 0, 5), (40, 0, 6)), "A": ((50, 20, 0), (60, 30, 0))}


def like_lines(corners=("typ_1p20V_25C",)):
    lines = [LIKE_FIRST, ",".join(compare.LIKE_COLUMNS)]
    for corner in corners:
        for pair in SMALL_PAIRS:
            if pair.area_only:
                continue
            for state in CELLS[pair.ours].states():
                label = when(CELLS[pair.ours], state)
                kit_label = re.sub(r"\w+", lambda match: pair.pins.get(match.group(0), match.group(0)), label)
                ours, kit = INVERTER[label] if pair.ours == "INV_X1" else ((100, 10, 1), (120, 8, 2))
                lines.append(",".join([corner, pair.ours, label, *map(str, ours)]))
                lines.append(",".join([corner, pair.kit, kit_label, *map(str, kit)]))
    return lines


def like_file(tmp_path, lines=None):
    path = tmp_path / "leakage.csv"
    path.write_text("\n".join(like_lines() if lines is None else lines) + "\n")
    return path


def test_like_for_like_is_the_mean_over_the_states(tmp_path):
    corner, = compare.add_like([figures()], like_file(tmp_path), SMALL_PAIRS)
    assert [(f.ours, f.kit) for f in corner.like if f.cell == "INV_X1"] == [(40, 50), (10, 15), (50, 65)]
    assert (find(corner.low_inputs, "INV_X1").ours, find(corner.low_inputs, "INV_X1").kit) == (2.5, 3)
    flop = find(corner.like, "DFFR_X1", "both, our Liberty's definition")
    assert (flop.ours, flop.kit) == (110, 128)


def test_page_names_each_definition_and_the_run(tmp_path):
    results = compare.add_like([figures()], like_file(tmp_path), SMALL_PAIRS)
    text = compare.page(results, "o_{corner}", "k_{corner}", SMALL_PAIRS)
    assert f"from `{tmp_path / 'leakage.csv'}`, written by benches/leakage.py --netlists n, from ngspice" in text
    assert "the kit's Liberty does not say what its figure holds" in text
    assert "| INV_X1 | input sources held high | 10.0 | 15.0 | 0.667 |" in text
    assert "| INV_X1 | 2.50 | 3.00 | 0.833 |" in text


def dropped(lines, text):
    found = [line for line in lines if text in line]
    assert found, text
    return [line for line in lines if line != found[0]]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line does not say"),
    (lambda lines: [lines[0], lines[1].replace("inputs_pw", "gate_pw"), *lines[2:]], "columns are not"),
    (lambda lines: [line.replace(",50,20,0", ",50,2.0.0,0") for line in lines], "inputs_pw '2.0.0' is not a number"),
    (lambda lines: [line.replace(",50,20,0", ",nan,20,0") for line in lines], "supply_pw 'nan' is not a number"),
    (lambda lines: [line.replace(",50,20,0", ",50,20") for line in lines], "5 fields for 6 columns"),
    (lambda lines: [*lines, lines[2]], "is there twice"),
    (lambda lines: [line for line in lines if ",sg13g2_xor2_1," not in line], "no results of sg13g2_xor2_1"),
    (lambda lines: dropped(lines, ",sg13g2_dfrbp_1,D&CLK&RESET_B&Q&!Q_N,"), "differ in the states D&CLK&RN&Q&!QN"),
    (lambda lines: [*lines, lines[2].replace("INV_X1", "INV_X2")], "INV_X2 at typ_1p20V_25C is no cell"),
    (lambda lines: [*lines, lines[2].replace("typ_1p20V_25C", "slow_1p08V_125C")], "at slow_1p08V_125C is no"),
    (lambda lines: lines[:2], "holds no results"),
])
def test_missing_or_garbled_like_for_like_fails(tmp_path, change, message):
    path = like_file(tmp_path, change(like_lines()))
    with pytest.raises(compare.ResultError, match=message) as error:
        compare.add_like([figures()], path)
    assert str(path) in str(error.value)


def test_missing_like_for_like_file_fails(tmp_path):
    with pytest.raises(compare.ResultError, match="leakage.csv"):
        compare.add_like([figures()], tmp_path / "leakage.csv")


# errors

def test_slew_just_past_the_index_fails(tmp_path):
    short = edited(tmp_path, OURS, 'index_1 ("0.05, 0.15");', 'index_1 ("0.05, 0.0965");', "cell (INV_X1)")
    with pytest.raises(LibertyError, match="outside") as error:
        figures(ours=short)
    assert str(short) in str(error.value)
    assert "INV_X1 A to Y cell_rise" in str(error.value)


def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "ours_{corner}.lib"
    with pytest.raises(LibertyError, match="ours_typ_1p20V_25C.lib"):
        compare.compare(str(missing), str(KIT).replace("kit_small", "kit_{corner}"), pairs=SMALL_PAIRS)


def test_missing_cell_fails(tmp_path):
    path = edited(tmp_path, OURS, "cell (MUX2_X1)", "cell (MUX2_X2)")
    with pytest.raises(LibertyError, match="no cell MUX2_X1") as error:
        figures(ours=path)
    assert str(path) in str(error.value)


def test_missing_pin_fails(tmp_path):
    path = edited(tmp_path, KIT, "pin (RESET_B)", "pin (RB)")
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1 has no pin RESET_B") as error:
        figures(kit=path)
    assert str(path) in str(error.value)


def test_arc_on_one_side_only_fails(tmp_path):
    path = edited(tmp_path, OURS, "timing_type : preset;", "timing_type : clear;\n        cell_fall (scalar) {\n"
                  "          values (\"0.1\");\n        }", "cell (DFFR_X1)")
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1 has no fall arc RESET_B to Q_N"):
        figures(ours=path)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.0042;", "capacitance : 0.00x2;", "is not a number"),
    ("  cell (TAP) {", "  cell (TAP) {{", "expected"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = edited(tmp_path, OURS, old, new)
    with pytest.raises(LibertyError, match=message) as error:
        figures(ours=path)
    assert str(path) in str(error.value)


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "ours.lib"
    text = OURS.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError, match="end of file") as error:
        figures(ours=path)
    assert str(path) in str(error.value)


def test_area_that_changes_between_corners_fails(tmp_path):
    ours, kit = corner_copies(tmp_path)
    edited(tmp_path, tmp_path / "ours_fast_1p32V_m40C.lib", "area : 6.7738;", "area : 6.8;")
    with pytest.raises(LibertyError, match="XOR2_X1 has area 6.8, against 6.7738") as error:
        compare.compare(ours, kit, pairs=SMALL_PAIRS)
    assert "ours_fast_1p32V_m40C.lib" in str(error.value)


# command line

def corner_copies(tmp_path):
    for corner in compare.CORNERS:
        (tmp_path / f"ours_{corner}.lib").write_text(OURS.read_text())
        (tmp_path / f"kit_{corner}.lib").write_text(KIT.read_text())
    return str(tmp_path / "ours_{corner}.lib"), str(tmp_path / "kit_{corner}.lib")


def run(*arguments):
    cells = ["--cells", *(pair.ours for pair in SMALL_PAIRS)]
    return subprocess.run([sys.executable, "-m", "obt.compare", *arguments, *cells], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_the_page(tmp_path):
    ours, kit = corner_copies(tmp_path)
    like = like_file(tmp_path, like_lines(compare.CORNERS))
    out = tmp_path / "page.md"
    result = run("--ours", ours, "--kit", kit, "--like", str(like), "--out", str(out))
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == compare.BANNER
    assert "| typ_1p20V_25C | 2.50 | 10.0 |" in lines
    assert all(f"## {corner}" in lines for corner in compare.CORNERS)
    assert lines.count("| INV_X1 | VDD supply | 40.0 | 50.0 | 0.800 |") == len(compare.CORNERS)


def test_command_refuses_a_cell_with_no_pair(tmp_path):
    ours, kit = corner_copies(tmp_path)
    result = subprocess.run([sys.executable, "-m", "obt.compare", "--ours", ours, "--kit", kit,
                             "--out", str(tmp_path / "page.md"), "--cells", "INV_X1", "INV_X2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no pair for INV_X2" in result.stderr
    assert not (tmp_path / "page.md").exists()


def test_command_fails_on_a_missing_liberty(tmp_path):
    ours, kit = corner_copies(tmp_path)
    (tmp_path / "kit_slow_1p08V_125C.lib").unlink()
    out = tmp_path / "page.md"
    result = run("--ours", ours, "--kit", kit, "--like", str(like_file(tmp_path, like_lines(compare.CORNERS))),
                 "--out", str(out))
    assert result.returncode != 0
    assert "kit_slow_1p08V_125C.lib" in result.stderr
    assert not out.exists()


def test_command_fails_on_a_missing_corner_of_the_like_for_like(tmp_path):
    ours, kit = corner_copies(tmp_path)
    like = like_file(tmp_path, like_lines(compare.CORNERS[:2]))
    out = tmp_path / "page.md"
    result = run("--ours", ours, "--kit", kit, "--like", str(like), "--out", str(out))
    assert result.returncode != 0
    assert f"no results of INV_X1 at {compare.CORNERS[2]}" in result.stderr
    assert not out.exists()


# kit Liberty

def test_kit_inv_1_at_fanout_four():
    # typ sg13g2_inv_1 A to Y cell_rise, row 0.0966 ns: 0.0398334 at 0.001 pF and 0.127379 at 0.0234 pF;
    # the load is 4 x 0.00286745 pF = 11.4698 fF, so 39.8334 + (10.4698 / 22.4) x 87.5456 = 80.752 ps
    kit = Library(KIT_TYP)
    inverter = compare.Pair("sg13g2_inv_1", "sg13g2_inv_1", {"A": "A", "Y": "Y"})
    corner = compare.corner_figures("typ_1p20V_25C", kit, kit, [inverter])
    assert corner.load_ff == pytest.approx(11.4698)
    delay = find(corner.delays, "sg13g2_inv_1", "A → Y", "rise")
    assert delay.kit == pytest.approx(80.752, rel=0.005)


# committed like-for-like leakage

def like_for_like_against_liberty(pairs):
    results = compare.add_like(compare.compare(str(ROOT / compare.OURS), compare.KIT, pairs=pairs),
                               ROOT / compare.LIKE, pairs)
    checked = 0
    for result in results:
        shipped = {figure.cell: figure.ours for figure in result.leakages}
        for figure in result.like:
            if figure.labels == (compare.PARTS[-1][1],):
                assert figure.ours == pytest.approx(shipped[figure.cell], rel=1e-3), (result.name, figure.cell)
                checked += 1
    assert checked == len(compare.CORNERS) * sum(not pair.area_only for pair in pairs)


def test_committed_like_for_like_repeats_our_liberty():
    """Our side of the bench's results against our Liberty, which holds the same definition, for every pair;
    a bench run older than the Liberty shows here."""
    like_for_like_against_liberty(compare.PAIRS)


def test_scan_flop_pair_maps_every_kit_pin():
    kit = Library(KIT_TYP)
    pair = next(pair for pair in compare.PAIRS if pair.ours == "SDFFR_X1")
    assert set(compare.signal_pins(kit, pair.kit)) == set(pair.pins.values())
    assert set(pair.pins) == set(CELLS["SDFFR_X1"].inputs) | set(CELLS["SDFFR_X1"].outputs)
    assert {data for data, _ in pair.checks} == {"D", "SI", "SE"}
