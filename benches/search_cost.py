"""CPU time of a flop's constraint and pulse-width searches, for the characteriser of a given source tree."""

import argparse
import importlib
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCHES = ("constraint", "pulse")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def searches_of(result):
    """(name, values) of each search in a task's result: a task of today's characteriser searches several
    tables in turn, one of an older tree a single table or row."""
    if not isinstance(result, dict):
        raise ValueError(f"a search task gave {type(result).__name__}, not its tables")
    if "tables" in result:
        return [("/".join(map(str, key)), table) for key, table in result["tables"].items()]
    for name in ("rows", "table", "row"):
        if name in result:
            return [("", result[name])]
    raise ValueError(f"a search task gave none of tables, rows, table or row: {sorted(result)}")


def run(code, task):
    """One search task in a worker; the ngspice processes it started have all been reaped when it returns."""
    sys.path.insert(0, code)
    before = child_seconds()
    result = task.function(*task.arguments)
    seconds = child_seconds() - before
    return searches_of(result), seconds, result.get("runs"), result.get("points")


def resolution(value_ns):
    """The search's resolution of this tree, for a value in ns."""
    sys.path.insert(0, str(ROOT))
    from obt.charlib.measure import resolution as in_seconds
    return in_seconds(value_ns * 1e-9) * 1e9


def differences(old, new):
    """Each search's largest difference between the two runs' values, in ns and in resolutions of the new value.

    Both files must hold the same searches with tables of the same shape."""
    old_searches, new_searches = old["searches"], new["searches"]
    if not old_searches or set(old_searches) != set(new_searches):
        raise ValueError("the two runs do not hold the same searches")
    found = {}
    for key in sorted(old_searches):
        before, after = old_searches[key]["values"], new_searches[key]["values"]
        if not isinstance(before[0], list):
            before, after = [before], [after]
        if [len(row) for row in before] != [len(row) for row in after]:
            raise ValueError(f"{key}: the tables differ in shape")
        worst = (0.0, 0.0, None)
        for row_before, row_after in zip(before, after):
            for a, b in zip(row_before, row_after):
                step = resolution(b)
                share = abs(a - b) / step if step else float("inf")
                if share > worst[1]:
                    worst = (b - a, share, (a, b))
        found[key] = worst
    return found


def compare(argv):
    parser = argparse.ArgumentParser(description="largest differences between two runs of the searches")
    parser.add_argument("old")
    parser.add_argument("new")
    args = parser.parse_args(argv)
    runs = [json.loads(Path(path).read_text()) for path in (args.old, args.new)]
    found = differences(*runs)
    for key, (change, share, pair) in found.items():
        print(f"{key}: {change * 1000:+.2f} ps, {share:.2f} resolutions" + (f" ({pair[0]:.5f} to {pair[1]:.5f} ns)" if pair else ""))
    for name in runs[0]["cpu_s"]:
        print(f"{name}: {runs[0]['cpu_s'][name]:.0f} to {runs[1]['cpu_s'][name]:.0f} CPU s, "
              f"{runs[1]['cpu_s'][name] / runs[0]['cpu_s'][name]:.2f} of the first")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        return compare(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", required=True, help="source tree whose obt.charlib runs the searches")
    parser.add_argument("--cell", default="DFFR_X1")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--work", required=True, help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", required=True, help="JSON of the tables and CPU seconds")
    args = parser.parse_args(argv)

    code = str(Path(args.code).resolve())
    sys.path.insert(0, code)
    spice = importlib.import_module("obt.charlib.spice")
    tasks_module = importlib.import_module("obt.charlib.tasks")
    if not Path(spice.__file__).resolve().is_relative_to(code):
        sys.exit(f"search_cost: obt.charlib came from {spice.__file__}, not from {code}")

    known = spice.corners()
    names = args.corner or list(known)
    netlist = spice.load_netlist(args.cell, Path(args.netlists) / f"{args.cell}.spice")
    tasks = []
    for name in names:
        planned = tasks_module.plan(args.cell, known[name], netlist, Path(args.work) / name / args.cell)
        tasks += [task for task in planned if task.key[0] in SEARCHES]

    results = {}
    start = time.perf_counter()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, code, task): task for task in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            task = futures[future]
            searches, seconds, runs, points = future.result()
            # the task's CPU seconds and trials go with its first table, so that sums count them once
            for number, (name, values) in enumerate(searches):
                key = "/".join(map(str, (task.corner, *task.key, *([name] if name else []))))
                results[key] = {"values": values, "cpu_s": seconds if number == 0 else 0.0,
                                "runs": runs if number == 0 else 0, "points": points if number == 0 else 0}
            print(f"{done}/{len(tasks)} {task.corner} {'/'.join(map(str, task.key))}: {seconds:.1f} CPU s", flush=True)

    summary = {}
    for name in names:
        mine = [entry for key, entry in results.items() if key.startswith(name + "/")]
        summary[name] = sum(entry["cpu_s"] for entry in mine)
    Path(args.out).write_text(json.dumps({"code": code, "cell": args.cell, "jobs": args.jobs,
                                          "wall_s": time.perf_counter() - start, "cpu_s": summary,
                                          "searches": results}, indent=1))
    for name, seconds in summary.items():
        print(f"{args.cell} {name}: {seconds:.0f} CPU s of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
