"""SE's setup at both stored levels, the characteriser's search against a plain sweep in one ngspice."""

import re
from pathlib import Path

import pytest

from obt.charlib import measure, spice

ROOT = Path(__file__).resolve().parent.parent
NS, PS = 1e-9, 1e-12
SLEW_NS = 0.0966
SWEEP_PS = range(80, 230, 10)
CLOCK_NS = 2.5


def pwl(points):
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def sweep(corner, netlist, folder, data, scan):
    """Least SE setup in ps among the sweep's offsets at which Q ends at SI, with the clock at CLOCK_NS;
    a copy first stores D on a clock edge at 0.5 ns, with SE low."""
    vdd = corner.vdd
    ramp = SLEW_NS * NS / 0.6
    clock = CLOCK_NS * NS
    edge = 30 * PS
    clock_points = [(0, 0), (0.5 * NS, 0), (0.5 * NS + edge, vdd), (1.0 * NS, vdd), (1.0 * NS + edge, 0),
                    (clock - ramp / 2, 0), (clock + ramp / 2, vdd)]
    body = [
        f"vd d 0 dc {vdd * data:g}",
        f"vsi si 0 dc {vdd * scan:g}",
        f"vrn rn 0 pwl({pwl([(0, 0), (0.1 * NS, 0), (0.1 * NS + edge, vdd)])})",
        f"vclk clk 0 pwl({pwl(clock_points)})",
        f"vse se 0 pwl({pwl([(0, 0), (1, 0)])})",
        f"vvdd vdd 0 {vdd:g}",
        "cq q 0 1f",
        "cqn qn 0 1f",
        "x0 d si se clk rn q qn vdd 0 SDFFR_X1",
    ]
    control = []
    for offset in SWEEP_PS:
        middle = clock - offset * PS
        points = [(0, 0), (middle - ramp / 2, 0), (middle + ramp / 2, vdd)]
        control += [f"alter @vse[pwl] = [ {pwl(points)} ]", f"tran 5p {clock + 2.1 * NS:.4e} 0 20p",
                    f"meas tran qend find v(q) at={clock + 2 * NS:.4e}"]
    text = spice.deck("SDFFR_X1 SE setup sweep", corner, netlist, body, control)
    output = spice.run(folder, text, ("SDFFR_X1", "SE sweep", corner.name, "-"), waves=False)
    ends = [float(value) for value in re.findall(r"^qend\s*=\s*(\S+)", output, re.M)]
    assert len(ends) == len(SWEEP_PS), output[-2000:]
    passing = [offset for offset, end in zip(SWEEP_PS, ends) if abs(end - vdd * scan) < 0.1 * vdd]
    assert passing and passing[0] > SWEEP_PS[0] and passing == list(SWEEP_PS)[SWEEP_PS.index(passing[0]):]
    return passing[0]


def characterised(corner, netlist, folder, side):
    where = ("SDFFR_X1", f"SE setup_rise side {side}", corner.name, "constrained 0.0966 ns, related 0.0966 ns")
    trials = measure.constraint_deck("SDFFR_X1", corner, netlist, folder, "SE", "setup_rise", where, side)
    try:
        return measure.bisect(lambda offset: measure.constraint_trial(trials, "setup_rise", SLEW_NS, SLEW_NS,
                                                                      offset, where),
                              measure.SEARCH_START["setup_rise"], measure.FIRST_UNIT, where)
    finally:
        trials.close()


@pytest.mark.parametrize("data, scan", [(0, 1), (1, 0)])
def test_scan_enable_setup_at_each_stored_level_against_a_sweep(typical, tmp_path, data, scan):
    netlist = spice.load_netlist("SDFFR_X1", ROOT / "cells/SDFFR_X1.cdl")
    sides = measure.constraint_sides(measure.CELLS["SDFFR_X1"], "SE", "setup_rise")
    side = next(n for n, s in enumerate(sides) if (s.state["D"], s.state["SI"]) == (data, scan))
    assert sides[side].expected == scan

    found = characterised(typical, netlist, tmp_path / "search", side)
    first_pass = sweep(typical, netlist, tmp_path / "sweep", data, scan) * PS
    step = 10 * PS
    # the sweep's threshold lies in (first_pass - step, first_pass]; the search's within its resolution above it
    assert first_pass - step - 2 * PS < found.value <= first_pass + measure.resolution(found.value) + 2 * PS
