"""Icarus run of a central block netlist, compared bit for bit with the cycle model."""

import argparse
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from obt import block_model

TESTBENCH = Path(__file__).resolve().parent.parent / "benches" / "central_block_tb.v"
LINE = re.compile(r"^(data|so) (\d+) ([01xz])$")
SI_SEED = 7


class GateLevelError(Exception):
    pass


def stimulus(edges, seed=SI_SEED):
    rng = random.Random(seed)
    return [rng.randrange(2) for _ in range(edges)]


def parse(text, fclk_edges, clk_edges):
    """DATA and SO lists from the testbench's file; every line must be read and every edge present."""
    values = {"data": {}, "so": {}}
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise GateLevelError("testbench output does not end with 'end'")
    for number, line in enumerate(lines[:-1], 1):
        match = LINE.match(line)
        if not match:
            raise GateLevelError(f"line {number} not understood: {line!r}")
        kind, edge, bit = match.group(1), int(match.group(2)), match.group(3)
        if edge in values[kind]:
            raise GateLevelError(f"line {number}: {kind} edge {edge} given twice")
        values[kind][edge] = bit
    streams = {}
    for kind, edges in (("data", fclk_edges), ("so", clk_edges)):
        missing = [e for e in range(1, edges + 1) if e not in values[kind]]
        if missing:
            raise GateLevelError(f"{kind}: {len(missing)} edges missing, first {missing[0]}")
        # an x or z compares unequal to both 0 and 1
        streams[kind] = [int(values[kind][e]) if values[kind][e] in "01" else values[kind][e]
                         for e in range(1, edges + 1)]
    return streams["data"], streams["so"]


def simulate(netlist, cells, words, clk_edges, work, specify=True):
    fclk_edges = block_model.FIRST_LOAD_EDGE - 1 + block_model.WORD_BITS * words
    si = stimulus(clk_edges)
    work = Path(work)
    (work / "si.mem").write_text("".join(f"{bit}\n" for bit in si))
    sources = [str(TESTBENCH), str(netlist)] + sorted(str(p) for p in Path(cells).glob("*.v"))
    command = ["iverilog", "-g2012", "-o", str(work / "sim.vvp"), "-s", "central_block_tb",
               f"-Pcentral_block_tb.FCLK_EDGES={fclk_edges}", f"-Pcentral_block_tb.CLK_EDGES={clk_edges}"]
    if specify:
        command.append("-gspecify")
    compiled = subprocess.run(command + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GateLevelError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(work / "sim.vvp"), f"+si={work / 'si.mem'}",
                          f"+out={work / 'out.txt'}"], capture_output=True, text=True)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise GateLevelError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    out = work / "out.txt"
    if not out.exists():
        raise GateLevelError("testbench wrote no output")
    data, so = parse(out.read_text(), fclk_edges, clk_edges)
    return si, data, so


def compare(si, data, so):
    """Mismatch indices of DATA and SO against the model."""
    return (block_model.mismatches(data, block_model.data_stream(len(data))),
            block_model.mismatches(so, block_model.chain_output(si)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obt.gatelevel")
    parser.add_argument("netlist")
    parser.add_argument("--cells", default="views/verilog")
    parser.add_argument("--words", type=int, default=256)
    parser.add_argument("--clk-edges", type=int, default=256)
    parser.add_argument("--no-specify", action="store_true")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="gatelevel") as work:
            si, data, so = simulate(args.netlist, args.cells, args.words, args.clk_edges, work,
                                    specify=not args.no_specify)
    except (GateLevelError, OSError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 2
    data_wrong, so_wrong = compare(si, data, so)
    sent = len(data) - (block_model.FIRST_LOAD_EDGE - 1)
    shifted = len(so) - (block_model.FIRST_SHIFT_EDGE - 1 + block_model.CHAIN_STAGES - 1)
    print(f"DATA: {len(data)} FCLK edges, {sent} bits after the first load ({sent // block_model.WORD_BITS} words), "
          f"{len(data_wrong)} differ" + (f", first after edge {data_wrong[0] + 1}" if data_wrong else ""))
    print(f"SO: {len(so)} CLK edges, {shifted} carrying SI, {len(so_wrong)} differ"
          + (f", first after edge {so_wrong[0] + 1}" if so_wrong else ""))
    return 1 if data_wrong or so_wrong else 0


if __name__ == "__main__":
    sys.exit(main())
