import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fclk_release.sp"
FIGURE = re.compile(r"^(settled|ramp)_release_edge = (\S+)$", re.M)

# the deck's port timing: edge 1 at the port 400 ps after the release, 800 ps a period
TREE = 300e-12
CLK_TO_Q = 545e-12


def stand_in(edges, clk_to_q=CLK_TO_Q, leaves=(1, 2), flops=range(4)):
    """The deck's measurement over sources: the leaves rise TREE after each port edge, and release
    flop n's Q rises clk_to_q after the leaf edge edges[n] (None: never)."""
    control = DECK.read_text()
    control = control[control.index(".control"):]
    lines = ["* stand-in of the FCLK release", ".param vdd = 1.2", ".param supply_start = {vdd}",
             ".param release = 1.6n", "vvdd vdd 0 pwl(0 {supply_start} 1n {vdd})"]
    for leaf in leaves:
        lines.append(f"vleaf{leaf} leaf{leaf} 0 pulse(0 {{vdd}} {400e-12 + TREE - 25e-12} 50p 50p 350p 800p)")
    for n in flops:
        if edges[n] is None:
            lines.append(f"vq{n} release{n} 0 0")
            continue
        rise = f"release + 400p + {TREE + (edges[n] - 1) * 800e-12 + clk_to_q}"
        lines.append(f"vq{n} release{n} 0 pwl(0 0 {{{rise}}} 0 {{{rise} + 50p}} {{vdd}})")
    return "\n".join(lines) + "\n" + control


def run(tmp_path, deck):
    path = tmp_path / "stand_in.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {"settled": [], "ramp": []}
    for start, value in FIGURE.findall(done.stdout):
        figures[start].append(int(value))
    return figures, done.stdout + done.stderr


def test_each_flop_gets_the_edge_it_rose_on(tmp_path):
    figures, _ = run(tmp_path, stand_in([3, 4, 2, 5]))
    assert figures == {"settled": [3, 4, 2, 5], "ramp": [3, 4, 2, 5]}


def test_slow_clk_to_q_stays_on_its_edge(tmp_path):
    figures, _ = run(tmp_path, stand_in([3, 3, 1, 8], clk_to_q=740e-12))
    assert figures == {"settled": [3, 3, 1, 8], "ramp": [3, 3, 1, 8]}


def test_flop_that_never_rises_is_past_the_window(tmp_path):
    figures, _ = run(tmp_path, stand_in([3, None, 3, 9]))
    assert figures == {"settled": [3, 9, 3, 9], "ramp": [3, 9, 3, 9]}


def test_leaf_that_never_rises_fails_its_flops(tmp_path):
    deck = stand_in([3, 3, 3, 3], leaves=(1,)).replace("* stand-in of the FCLK release", "* stand-in\nvleaf2 leaf2 0 0")
    figures, _ = run(tmp_path, deck)
    assert figures == {"settled": [3, 3, 9, 9], "ramp": [3, 3, 9, 9]}


@pytest.mark.parametrize("missing, expected", [("release3", [3, 3, 3, 9]), ("leaf2", [3, 3, 9, 9])])
def test_missing_node_is_an_error_and_no_pass(tmp_path, missing, expected):
    flops = range(3) if missing == "release3" else range(4)
    leaves = (1,) if missing == "leaf2" else (1, 2)
    figures, log = run(tmp_path, stand_in([3, 3, 3, 3], leaves=leaves, flops=flops))
    assert re.search(rf'^Error: RHS "v\({missing}\)" invalid', log, re.M)
    assert figures == {"settled": expected, "ramp": expected}
