"""The characterisation of a library as independent tasks for a pool, and their results gathered per cell."""

import hashlib
import os
import pickle
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, measure
from .cells import CELLS, SLEWS_NS, when
from .spice import CharError, load_netlist


@dataclass
class Task:
    cell: str
    corner: str
    key: tuple
    function: object
    arguments: tuple


def side_states(cell, pin, output):
    """States of the other inputs under which the pin moves the output."""
    found = []
    for state in cell.states():
        if state.get("IQ") or pin not in state:
            continue
        side = {p: v for p, v in state.items() if p not in (pin, "IQ")}
        if side in found:
            continue
        if cell.evaluate({**side, pin: 0})[output] != cell.evaluate({**side, pin: 1})[output]:
            found.append(side)
    return found


def pin_states(cell, pin):
    """States of the other inputs (and a flop's stored bit) under which the pin is toggled."""
    found = []
    for state in cell.states():
        side = {p: v for p, v in state.items() if p != pin}
        if cell.flop and pin == cell.flop.clear and side.get("IQ"):
            continue
        if side not in found:
            found.append(side)
    return found


def clear_states(cell):
    """CLK and the level that the core sees; a scan flop's multiplexer reaches the core only through that
    level, so its other states are not run again."""
    flop = cell.flop
    return [measure.core_state(flop, {flop.clock: clock, flop.data: data}) for clock in (0, 1) for data in (0, 1)]


PULSE_STATES = {
    "clock_high": lambda flop: [{flop.data: 1}, {flop.data: 0}],
    "clock_low": lambda flop: [{flop.data: 1}, {flop.data: 0}],
    "clear_low": lambda flop: [{flop.clock: c, flop.data: d} for c in (0, 1) for d in (0, 1)],
}


def constraint_groups(cell):
    """The constraint searches of a flop as tasks, each a list of (pin, kind, side, sister, sign).

    A task searches its tables in turn, and a table with a sister takes its guesses from the sister's
    thresholds times sign: SI and SE's first side from D, whose multiplexer branches they mirror, and removal
    from recovery, which it nearly mirrors. SE's second side is tried at its first side's values."""
    flop = cell.flop
    groups = {}
    for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        group = [(flop.data, kind, 0, None, 1)]
        for pin in (flop.scan_data, flop.scan_enable):
            if not pin:
                continue
            for side in range(len(measure.constraint_sides(cell, pin, kind))):
                sister = (flop.data, kind, 0) if side == 0 else (pin, kind, side - 1)
                group.append((pin, kind, side, sister, 1))
        groups[kind] = tuple(group)
    groups["recovery"] = ((flop.clear, "recovery", 0, None, 1),
                          (flop.clear, "removal", 0, (flop.clear, "recovery", 0), -1))
    return groups


def worst_table(tables):
    """Entry by entry, the largest of tables of the same shape."""
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def plan(cell_name, corner, netlist, folder):
    cell = CELLS[cell_name]
    folder = Path(folder)
    tasks = []

    def add(key, function, *arguments):
        name = "_".join(str(part) for part in key)
        tasks.append(Task(cell_name, corner.name, key, function,
                          (cell_name, corner, netlist, folder / name, *arguments)))

    if not cell.inputs and not cell.outputs:
        return tasks
    add(("leakage",), measure.leakage_run)
    # one state a task: copies of other states in the same deck switch at other times and hold the step small
    for pin in cell.inputs:
        for number, state in enumerate(pin_states(cell, pin)):
            add(("pin", pin, number), measure.pin_runs, pin, [state])

    if cell.flop:
        flop = cell.flop
        for i, slew in enumerate(SLEWS_NS):
            add(("clock", i), measure.clock_row, slew)
        for number, state in enumerate(clear_states(cell)):
            for i, slew in enumerate(SLEWS_NS):
                add(("clear", number, i), measure.clear_row, state, slew)
        for name, group in constraint_groups(cell).items():
            add(("constraint", name), measure.constraint_table, group)
        for kind, states in PULSE_STATES.items():
            add(("pulse", kind), measure.pulse_rows, kind, states(flop))
        return tasks

    for output in cell.outputs:
        for pin in cell.inputs:
            for number, state in enumerate(side_states(cell, pin, output)):
                for i, slew in enumerate(SLEWS_NS):
                    add(("arc", output, pin, number, i), measure.combinational_row, pin, output, state, slew)
    return tasks


# the measuring code as it was imported, which is the code that runs
CODE = "".join(Path(module.__file__).read_text() for module in (measure, measure.spice, measure.waves, cells))


def fingerprint(task):
    """What a task's result depends on: its arguments but the folder, and the measuring code."""
    cell, corner, netlist, folder, *rest = task.arguments
    text = repr((task.key, cell, corner, netlist.text if netlist else "", rest, CODE))
    return hashlib.sha256(text.encode()).hexdigest()


def ngspice_seconds():
    """User plus system time of the finished children of this process, which are its ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_task(task, reuse=False):
    """Runs a task and gives its result and the CPU seconds of its ngspice runs; with reuse, a result
    kept in its folder from a run of the same inputs stands in."""
    folder = Path(task.arguments[3])
    kept = folder / "result.pickle"
    mark = fingerprint(task)
    if reuse and kept.is_file():
        stored_mark, result, seconds = pickle.loads(kept.read_bytes())
        if stored_mark == mark:
            return result, seconds
    start = ngspice_seconds()
    result = task.function(*task.arguments)
    seconds = ngspice_seconds() - start
    folder.mkdir(parents=True, exist_ok=True)
    kept.write_bytes(pickle.dumps((mark, result, seconds)))
    return result, seconds


def progress(done, total, seconds):
    """A line at each further tenth of the tasks."""
    if done == total or done * 10 // total > (done - 1) * 10 // total:
        print(f"obt.charlib: {done} of {total} tasks done, {seconds:.0f} CPU seconds", file=sys.stdout, flush=True)


def run_all(tasks, jobs, reuse=False):
    """Results in task order; the first failure is raised once every task has ended."""
    results = [None] * len(tasks)
    seconds = [0.0] * len(tasks)
    errors = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_task, task, reuse): i for i, task in enumerate(tasks)}
        for done, future in enumerate(as_completed(futures), 1):
            i = futures[future]
            try:
                results[i], seconds[i] = future.result()
            except CharError as error:
                errors.append(error)
            except Exception as error:  # a crash in a worker names its task too
                t = tasks[i]
                errors.append(CharError(t.cell, "/".join(map(str, t.key)), t.corner, "-",
                                        f"{type(error).__name__}: {error}"))
            progress(done, len(tasks), sum(seconds))
    if errors:
        raise errors[0] if len(errors) == 1 else CharError(
            errors[0].cell, errors[0].arc, errors[0].corner, errors[0].point,
            f"{errors[0]} (and {len(errors) - 1} more failures: " + "; ".join(map(str, errors[1:4])) + ")")
    return results, seconds


@dataclass
class CellFigures:
    """What the Liberty writer needs of one cell at one corner; times in ns, loads in pF, energy in pJ."""
    cell: str
    corner: str
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    passive: dict = field(default_factory=dict)


TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def worst_rows(rows_by_state):
    """Per entry, the largest delay and transition over side states and the mean energy."""
    merged = {}
    for kind in TABLE_KINDS:
        tables = [rows[kind] for rows in rows_by_state if kind in rows]
        if not tables:
            continue
        pick = (lambda values: sum(values) / len(values)) if kind.endswith("power") else max
        merged[kind] = [[pick([t[i][j] for t in tables]) for j in range(len(tables[0][0]))]
                        for i in range(len(tables[0]))]
    return merged


def gather(cell_name, corner_name, tasks, results):
    cell = CELLS[cell_name]
    figures = CellFigures(cell_name, corner_name)
    mine = [(task, result) for task, result in zip(tasks, results) if task.cell == cell_name and task.corner == corner_name]
    if not cell.inputs and not cell.outputs:
        return figures
    by_key = {task.key: result for task, result in mine}

    # leakage
    figures.leakage = [(when(cell, state), power) for state, power in by_key[("leakage",)]]

    # pins
    for pin in cell.inputs:
        runs = [(state, by_key[("pin", pin, n)][0]) for n, state in enumerate(pin_states(cell, pin))]
        rise = max(run["rise_charge"] for _, run in runs)
        fall = max(run["fall_charge"] for _, run in runs)
        figures.capacitance[pin] = (rise / 1e-12, fall / 1e-12)
        figures.passive[pin] = [(when(cell, {**state, pin: 0}, skip=(pin,)), run["rise_energy"], run["fall_energy"])
                                for state, run in runs if run["passive"]]

    if cell.flop:
        flop = cell.flop
        clock = [by_key[("clock", i)] for i in range(len(SLEWS_NS))]
        for pin in (flop.q, flop.qn):
            tables = {kind: [row[pin][kind] for row in clock] for kind in TABLE_KINDS}
            figures.arcs.append({"pin": pin, "related": flop.clock, "type": "rising_edge", "sense": "non_unate",
                                 "when": None, "tables": tables})
        states = clear_states(cell)
        per_state = []
        for n, _ in enumerate(states):
            rows = [by_key[("clear", n, i)] for i in range(len(SLEWS_NS))]
            per_state.append({kind: [row[kind] for row in rows] for kind in TABLE_KINDS})
        merged = worst_rows(per_state)
        figures.arcs.append({"pin": flop.q, "related": flop.clear, "type": "clear", "sense": "positive_unate",
                             "when": None, "tables": {
                                 "cell_fall": merged["cell_fall"], "fall_transition": merged["fall_transition"],
                                 "fall_power": merged["fall_power"], "rise_power": merged["rise_power"]}})
        figures.arcs.append({"pin": flop.qn, "related": flop.clear, "type": "preset", "sense": "negative_unate",
                             "when": None, "tables": {
                                 "cell_rise": merged["cell_rise"], "rise_transition": merged["rise_transition"],
                                 "rise_power": merged["fall_power"], "fall_power": merged["rise_power"]}})
        for name, group in constraint_groups(cell).items():
            tables = by_key[("constraint", name)]["tables"]
            for pin, kind in dict.fromkeys((pin, kind) for pin, kind, _, _, _ in group):
                sides = [table for (p, k, _), table in tables.items() if (p, k) == (pin, kind)]
                figures.constraints.append({"pin": pin, "kind": kind, "table": worst_table(sides),
                                            "when": measure.constraint_when(cell, pin)})
        for kind in PULSE_STATES:
            figures.pulses[kind] = [max(values) for values in zip(*by_key[("pulse", kind)]["rows"])]
        return figures

    for output in cell.outputs:
        for pin in cell.inputs:
            states = side_states(cell, pin, output)
            per_state = []
            for n, state in enumerate(states):
                rows = [by_key[("arc", output, pin, n, i)] for i in range(len(SLEWS_NS))]
                senses = {row["sense"] for row in rows}
                if len(senses) != 1:
                    raise CharError(cell_name, f"{pin}->{output}", corner_name, f"side {state}",
                                    "the sense changes with the slew")
                per_state.append((state, senses.pop(), {kind: [row[kind] for row in rows] for kind in TABLE_KINDS}))
            senses = {sense for _, sense, _ in per_state}
            if len(senses) == 1:
                figures.arcs.append({"pin": output, "related": pin, "type": "combinational", "sense": senses.pop(),
                                     "when": None, "tables": worst_rows([t for _, _, t in per_state])})
                continue
            for state, sense, tables in per_state:
                figures.arcs.append({"pin": output, "related": pin, "type": "combinational", "sense": sense,
                                     "when": when(cell, state), "tables": tables})
            figures.arcs.append({"pin": output, "related": pin, "type": "combinational", "sense": "non_unate",
                                 "when": None, "tables": worst_rows([t for _, _, t in per_state])})
    return figures


COST = {"constraint": 0, "pulse": 1, "clear": 2, "clock": 2, "arc": 3, "pin": 4, "leakage": 5}


def characterise(cells, corners, netlists, folder, jobs=None, reuse=False):
    """Figures of every cell at every corner, the CPU seconds of ngspice each took, and each task with its
    CPU seconds and its search trials and points."""
    jobs = jobs or os.cpu_count() or 1
    tasks = []
    for corner in corners:
        for cell_name in cells:
            if cell_name not in CELLS:
                raise CharError(cell_name, "-", corner.name, "-", "the characteriser does not know this cell")
            cell = CELLS[cell_name]
            netlist = load_netlist(cell_name, netlists[cell_name]) if cell.inputs or cell.outputs else None
            tasks += plan(cell_name, corner, netlist, Path(folder) / corner.name / cell_name)
    # the long searches go first, so that no corner's tables are left to the end
    order = sorted(range(len(tasks)), key=lambda i: COST.get(tasks[i].key[0], 9))
    ordered, ordered_seconds = run_all([tasks[i] for i in order], jobs, reuse)
    results = [None] * len(tasks)
    seconds = [0.0] * len(tasks)
    for position, i in enumerate(order):
        results[i], seconds[i] = ordered[position], ordered_seconds[position]
    figures = {}
    times = {}
    for corner in corners:
        for cell_name in cells:
            figures[(cell_name, corner.name)] = gather(cell_name, corner.name, tasks, results)
            times[(cell_name, corner.name)] = sum(s for t, s in zip(tasks, seconds)
                                                  if t.cell == cell_name and t.corner == corner.name)
    return figures, times, [(task, seconds[i], search_runs(results[i])) for i, task in enumerate(tasks)]


def search_runs(result):
    """Trials and points of a search task's result, (0, 0) for any other task."""
    if isinstance(result, dict) and "runs" in result:
        return result["runs"], result["points"]
    return 0, 0


def runs_a_point(task_list, cell):
    """The mean trials a point of a cell's searches over every corner; None for a cell with none."""
    runs = sum(found[0] for task, _, found in task_list if task.cell == cell)
    points = sum(found[1] for task, _, found in task_list if task.cell == cell)
    return runs / points if points else None
