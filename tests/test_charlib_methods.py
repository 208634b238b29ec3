"""The characteriser's capacitance, leakage and energy against a hand calculation or a second simulation."""

import re
from pathlib import Path

import pytest

from obt.charlib import measure, spice
from obt.charlib.cells import SLEWS_NS

ROOT = Path(__file__).resolve().parent.parent
EPSILON_0 = 8.854e-12


def oxide_capacitance():
    """Cox of the thin-oxide devices in F/m2, from toxo and epsroxo of the kit's model cards."""
    text = (spice.kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    tox = float(re.search(r"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_lv_nmos_toxo'", text).group(1))
    epsilon = float(re.search(r"epsroxo\s*=\s*([0-9.]+)", text).group(1))
    return epsilon * EPSILON_0 / tox


def gate_area(cdl, pin):
    area = 0.0
    for line in cdl.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and words[2] == pin:
            sizes = dict(word.split("=") for word in words if "=" in word)
            area += float(sizes["w"].rstrip("u")) * 1e-6 * float(sizes["l"].rstrip("u")) * 1e-6
    return area


def test_pin_capacitance_against_gate_area(typical, inverter, tmp_path):
    # A drives 0.74 + 1.12 um of gate at 0.13 um; switching adds the Miller share of the overlap
    hand = oxide_capacitance() * gate_area((ROOT / "cells/INV_X1.cdl").read_text(), "A")
    assert 3.5e-15 < hand < 4.0e-15
    run, = measure.pin_runs("INV_X1", typical, inverter, tmp_path / "pin", "A", [{}])
    for edge in ("rise", "fall"):
        ratio = run[f"{edge}_charge"] / hand
        assert 0.6 < ratio < 1.2, f"{edge}: {ratio:.3f}"


def test_leakage_against_a_long_transient(typical, inverter, tmp_path):
    operating = dict((state["A"], power) for state, power in
                     measure.leakage_run("INV_X1", typical, inverter, tmp_path / "leak"))
    assert operating[1] > operating[0] > 0

    # second simulation: supply and input power averaged over the last nanosecond of 20 ns held still
    body = []
    for a in (0, 1):
        level = typical.vdd * a
        body += [f"va{a} a{a} 0 dc {level:g}", f"vd{a} d{a} 0 dc {typical.vdd:g}", f"c{a} y{a} 0 1f",
                 f"x{a} a{a} y{a} d{a} 0 INV_X1"]
    control = spice.transient(20e-9, 100e-12, ["time", "i(vd0)", "i(vd1)", "i(va0)", "i(va1)"])
    text = spice.deck("INV_X1 leakage by transient", typical, inverter, body, control)
    found = spice.run(tmp_path / "tran", text, ("INV_X1", "leakage", typical.name, "-"))
    time = found["time"]
    for a in (0, 1):
        supply = -typical.vdd * measure.waves.mean(time, found[f"i(vd{a})"], 19e-9, 20e-9)
        gate = -typical.vdd * a * measure.waves.mean(time, found[f"i(va{a})"], 19e-9, 20e-9)
        assert supply + gate == pytest.approx(operating[a], rel=0.02)


def test_leakage_refuses_an_operating_point_off_its_state(typical, inverter, tmp_path, monkeypatch):
    # a cell whose function says buffer: every operating point of the inverter then lies at the other rail
    import dataclasses
    from obt.charlib import cells
    wrong = dataclasses.replace(cells.CELLS["INV_X1"], outputs={"Y": ("A", lambda state: state["A"])})
    monkeypatch.setitem(cells.CELLS, "INV_X1", wrong)
    with pytest.raises(spice.CharError, match="at the operating point"):
        measure.leakage_run("INV_X1", typical, inverter, tmp_path / "leak")


def test_energy_against_load_cv2_and_a_periodic_run(typical, inverter, tmp_path):
    load_index, slew_index = 3, 0
    row = measure.combinational_row("INV_X1", typical, inverter, tmp_path / "row", "A", "Y", {}, SLEWS_NS[slew_index])
    rise, fall = row["rise_power"][load_index] * 1e-12, row["fall_power"][load_index] * 1e-12
    load = measure.CELLS["INV_X1"].loads[load_index] * 1e-12
    cv2 = load * typical.vdd ** 2

    # The output's rise draws the cell's own charge and its short-circuit current. On its fall the
    # input's edge returns the PMOS gate-source charge to the supply, so that energy is small and negative.
    assert rise > 3 * abs(fall)
    assert 0.01 < (rise + fall) / cv2 < 0.3

    # second simulation: the average supply power of a square wave over whole periods
    period = 4e-9
    ramp = SLEWS_NS[slew_index] * 1e-9 / 0.6
    body = [f"va a 0 pulse(0 {typical.vdd:g} 1n {ramp:.4e} {ramp:.4e} {period / 2 - ramp:.4e} {period:.4e})",
            f"vd d 0 dc {typical.vdd:g}", f"cl y 0 {load:.4e}", "x0 a y d 0 INV_X1"]
    control = spice.transient(1e-9 + 4 * period, 20e-12, ["time", "i(vd)"])
    text = spice.deck("INV_X1 energy by a periodic run", typical, inverter, body, control)
    found = spice.run(tmp_path / "periodic", text, ("INV_X1", "energy", typical.name, "-"))
    start = 1e-9 + 2 * period
    energy = -typical.vdd * measure.waves.integral(found["time"], found["i(vd)"], start, start + 2 * period) / 2
    assert energy / cv2 == pytest.approx(1 + (rise + fall) / cv2, rel=0.03)
