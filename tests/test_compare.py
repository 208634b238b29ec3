import os
import subprocess
import sys
from pathlib import Path

import pytest

from obt import compare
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


def bilinear(low_low, low_high, high_low, high_high, u=U, v=V):
    return (low_low * (1 - u) * (1 - v) + low_high * (1 - u) * v
            + high_low * u * (1 - v) + high_high * u * v)


def figures(ours=OURS, kit=KIT):
    return compare.corner_figures("typ_1p20V_25C", Library(ours), Library(kit))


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
    page = compare.page([corner], "ours_{corner}.lib", "kit_{corner}.lib")
    assert "| INV_X1 | A → Y | rise | 51.6 | 41.6 | 1.24 |" in page
    assert "0.806" not in page


def test_negative_hold_has_no_ratio():
    page = compare.page([figures()], "ours_{corner}.lib", "kit_{corner}.lib")
    assert "| DFFR_X1 | hold of D to rising CLK | 5.00 | -20.0 | — |" in page


def test_leakage_without_cell_leakage_power_is_the_mean_of_the_states():
    corner = figures()
    assert find(corner.leakages, "MUX2_X1").ours == pytest.approx((100 + 300) / 2)
    assert corner.means == ["MUX2_X1 (ours)"]
    assert "No cell_leakage_power for MUX2_X1 (ours)" in compare.page([corner], "o_{corner}", "k_{corner}")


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
        compare.compare(str(missing), str(KIT).replace("kit_small", "kit_{corner}"))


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
        compare.compare(ours, kit)
    assert "ours_fast_1p32V_m40C.lib" in str(error.value)


# command line

def corner_copies(tmp_path):
    for corner in compare.CORNERS:
        (tmp_path / f"ours_{corner}.lib").write_text(OURS.read_text())
        (tmp_path / f"kit_{corner}.lib").write_text(KIT.read_text())
    return str(tmp_path / "ours_{corner}.lib"), str(tmp_path / "kit_{corner}.lib")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "obt.compare", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_the_page(tmp_path):
    ours, kit = corner_copies(tmp_path)
    out = tmp_path / "page.md"
    result = run("--ours", ours, "--kit", kit, "--out", str(out))
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == compare.BANNER
    assert "| typ_1p20V_25C | 2.50 | 10.0 |" in lines
    assert all(f"## {corner}" in lines for corner in compare.CORNERS)


def test_command_fails_on_a_missing_liberty(tmp_path):
    ours, kit = corner_copies(tmp_path)
    (tmp_path / "kit_slow_1p08V_125C.lib").unlink()
    out = tmp_path / "page.md"
    result = run("--ours", ours, "--kit", kit, "--out", str(out))
    assert result.returncode != 0
    assert "kit_slow_1p08V_125C.lib" in result.stderr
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
