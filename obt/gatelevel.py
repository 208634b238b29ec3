"""Icarus run of the central block's testbench on a netlist, with the cells' specify delays."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TESTBENCH = Path("benches") / "central_block_tb.sv"
STREAMS = Path("tests") / "cases" / "central_block"
SUMMARY = re.compile(r"^(DATA|SO), reset ([12]): (\d+) (FCLK|CLK) edges judged, (\d+) differ(, first after edge \d+)?$")
VERDICTS = ("BENCH PASS", "BENCH FAIL")


class GateLevelError(Exception):
    pass


def parse(text):
    """The bench's summary lines by (output, reset) and its verdict; anything else that it prints is refused."""
    counts = {}
    verdict = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        # Icarus's own notes; a short stream file, which it warns of, the bench reports itself
        if not line or line.startswith("WARNING: ") or "$finish called" in line:
            continue
        if verdict is not None:
            raise GateLevelError(f"line {number} after the verdict: {line!r}")
        if line.startswith(VERDICTS):
            verdict = line
            continue
        match = SUMMARY.match(line)
        if not match:
            raise GateLevelError(f"line {number} not understood: {line!r}")
        key = (match.group(1), int(match.group(2)))
        if key in counts:
            raise GateLevelError(f"line {number}: {key[0]} of reset {key[1]} given twice")
        counts[key] = (int(match.group(3)), int(match.group(5)))
    missing = [f"{out} of reset {reset}" for out in ("DATA", "SO") for reset in (1, 2) if (out, reset) not in counts]
    if missing and verdict and verdict != VERDICTS[0]:
        raise GateLevelError(f"the bench stopped early: {verdict}")
    if missing:
        raise GateLevelError(f"no summary for {', '.join(missing)}")
    if verdict is None:
        raise GateLevelError("the bench ended with no verdict")
    return counts, verdict


RUNS = ("+test=workload", "+test=short_reset +short_reset")


def simulate(netlist, cells, work, specify=True, root=".", run=RUNS[0]):
    """Compile and run the bench with one run's plusargs; the run's output."""
    root = Path(root).resolve()
    bench = root / TESTBENCH
    for path in (bench, root / STREAMS, Path(netlist)):
        if not path.exists():
            raise GateLevelError(f"missing: {path}")
    models = sorted(str(p) for p in Path(cells).glob("*.v"))
    if not models:
        raise GateLevelError(f"no cell models in {cells}")
    vvp = Path(work) / "sim.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "central_block_tb"]
    if specify:
        command.append("-gspecify")
    compiled = subprocess.run(command + [str(bench), str(netlist)] + models, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GateLevelError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(vvp), *run.split()], capture_output=True, text=True, cwd=root)
    if ran.returncode != 0:
        raise GateLevelError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obt.gatelevel")
    parser.add_argument("netlist")
    parser.add_argument("--cells", default="views/verilog")
    parser.add_argument("--no-specify", action="store_true")
    args = parser.parse_args(argv)
    failed = False
    for run in RUNS:
        try:
            with tempfile.TemporaryDirectory(prefix="gatelevel") as work:
                output = simulate(args.netlist, args.cells, work, specify=not args.no_specify, run=run)
            counts, verdict = parse(output)
        except (GateLevelError, OSError) as error:
            print(f"gatelevel: {run}: {error}", file=sys.stderr)
            return 2
        print(f"{run}:")
        for line in output.splitlines():
            if SUMMARY.match(line.rstrip()):
                print(f"  {line.rstrip()}")
        print(f"  {verdict}")
        failed |= verdict != "BENCH PASS" or any(differ for _, differ in counts.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
