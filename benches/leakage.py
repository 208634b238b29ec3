"""Leakage of our cells and of the kit's counterparts by one definition, at ngspice operating points."""

import argparse
import concurrent.futures
import csv
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obt.charlib import measure, spice  # noqa: E402
from obt.charlib.cells import CELLS, when  # noqa: E402
from obt.compare import LIKE_COLUMNS, LIKE_GENERATOR, PAIRS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NANO = 1e-9
PICO = 1e-12


# checks on each operating point
OUTPUT_SHARE = 0.02
BALANCE_SHARE = 1e-3

# the characteriser's step for setting a flop's state
STATE_STEP = 100 * PICO


class LeakageError(Exception):
    def __init__(self, cell, corner, message):
        super().__init__(f"{cell} {corner}: {message}")


@dataclass(frozen=True)
class Side:
    """A cell as it stands in its netlist, described by our cell of the same function and a pin map."""

    name: str
    cell: object
    pins: dict

    @property
    def inputs(self):
        return self.cell.inputs

    def outputs(self, state):
        return self.cell.evaluate(state)

    def label(self, state):
        return re.sub(r"\w+", lambda match: self.pins.get(match.group(0), match.group(0)), when(self.cell, state))


def sides(pairs=PAIRS):
    found = []
    for pair in pairs:
        if pair.area_only:
            continue
        cell = CELLS[pair.ours]
        found += [Side(pair.ours, cell, {pin: pin for pin in pair.pins}), Side(pair.kit, cell, dict(pair.pins))]
    return found


def instance(side, netlist, k, nets):
    """The copy's instance line; nets maps our pin names and VDD, VSS to nets."""
    by_port = {side.pins.get(pin, pin): net for pin, net in nets.items()}
    unknown = [port for port in netlist.ports if port not in by_port]
    if unknown:
        raise LeakageError(side.name, "-", f"ports {', '.join(unknown)} of {netlist.path} are no pins of the cell")
    missing = sorted(set(by_port) - set(netlist.ports))
    if missing:
        raise LeakageError(side.name, "-", f"{netlist.path} lacks ports {', '.join(missing)}")
    return f"x{k} {' '.join(by_port[port] for port in netlist.ports)} {netlist.cell}"


def copy_nets(side, k):
    nets = {pin: f"i{k}_{pin.lower()}" for pin in side.inputs}
    nets.update({pin: f"o{k}_{pin.lower()}" for pin in side.cell.outputs})
    nets.update(VDD=f"vdd{k}", VSS=f"vss{k}")
    return nets


def level(bit, vdd):
    return vdd if bit else 0.0


# operating point

def operating_deck(side, corner, netlist, states, nodesets=()):
    """One copy for each state, every copy on its own VDD, VSS and input sources; the deck and the names it prints."""
    body, names = [], []
    for k, state in enumerate(states):
        nets = copy_nets(side, k)
        body += [f"vvdd{k} vdd{k} 0 {corner.vdd:g}", f"vvss{k} vss{k} 0 0"]
        names += [f"i(vvdd{k})", f"i(vvss{k})"]
        for pin in side.inputs:
            body.append(f"v{k}_{pin.lower()} {nets[pin]} 0 dc {level(state[pin], corner.vdd):g}")
            names.append(f"i(v{k}_{pin.lower()})")
        names += [f"v({nets[pin]})" for pin in side.cell.outputs]
        body.append(instance(side, netlist, k, nets))
    body += list(nodesets)
    control = ["op", *(f"print {name}" for name in names)]
    return spice.deck(f"{side.name} leakage at {corner.name}", corner, netlist, body, control), names


def state_powers(side, corner, states, values):
    """Supply and input-source power in pW, and the current into inputs held low in pA, of each state.

    Each copy's outputs must sit at the levels of its state and its source currents must add up to nothing."""
    vdd = corner.vdd
    found = []
    for k, state in enumerate(states):
        where = f"state {side.label(state)}"
        for pin, bit in side.outputs(state).items():
            volts = values[f"v(o{k}_{pin.lower()})"]
            if abs(volts - level(bit, vdd)) > OUTPUT_SHARE * vdd:
                raise LeakageError(side.name, corner.name, f"{where}: {side.pins[pin]} at {volts:.4g} V")
        supply = values[f"i(vvdd{k})"]
        inputs = {pin: values[f"i(v{k}_{pin.lower()})"] for pin in side.inputs}
        currents = [supply, values[f"i(vvss{k})"], *inputs.values()]
        if abs(sum(currents)) > BALANCE_SHARE * sum(map(abs, currents)):
            raise LeakageError(side.name, corner.name, f"{where}: source currents add up to {sum(currents):.4g} A")
        input_power = sum(-level(state[pin], vdd) * current for pin, current in inputs.items())
        low = sum(current for pin, current in inputs.items() if not state[pin])
        found.append((side.label(state), -vdd * supply / PICO, input_power / PICO, low / PICO))
    return found


# flops: the stored bit

NODE = re.compile(r"^\.ic\s+v\(((?:x\d+\.|o\d+_)[^)]+)\)\s*=\s*(\S+)\s*$", re.I)


def seed(side, corner, netlist, folder, states):
    """Node voltages of every copy after a transient that sets its state, as .nodeset lines."""
    body, vectors = [], ["time"]
    for k, state in enumerate(states):
        nets = copy_nets(side, k)
        body += [f"vvdd{k} vdd{k} 0 {corner.vdd:g}", f"vvss{k} vss{k} 0 0"]
        initial, edges = measure.flop_setup(side.cell, state, None, corner.vdd)
        for pin in side.inputs:
            body.append(f"v{k}_{pin.lower()} {nets[pin]} 0 {measure.flop_waveform(initial, edges, pin)}")
        body.append(instance(side, netlist, k, nets))
        vectors += [f"v({nets[pin]})" for pin in side.cell.outputs]
    control = spice.transient(measure.PRESET_END + 1 * NANO, STATE_STEP, vectors, ["wrnodev nodes.txt"])
    text = spice.deck(f"{side.name} states at {corner.name}", corner, netlist, body, control)
    where = (side.name, "leakage state", corner.name, "-")
    try:
        waves = spice.run(folder, text, where)
    except spice.CharError as error:
        raise LeakageError(side.name, corner.name, error.message) from None
    for k, state in enumerate(states):
        for pin, bit in side.outputs(state).items():
            end = waves.get(f"v(o{k}_{pin.lower()})", [None])[-1]
            if end is None or abs(end - level(bit, corner.vdd)) > OUTPUT_SHARE * corner.vdd:
                raise LeakageError(side.name, corner.name,
                                   f"state {side.label(state)}: {side.pins[pin]} not at its level after set-up")
    try:
        lines = (Path(folder) / "nodes.txt").read_text().splitlines()
    except OSError:
        raise LeakageError(side.name, corner.name, f"ngspice wrote no node voltages in {folder}") from None
    nodesets = [f".nodeset v({match.group(1)})={match.group(2)}"
                for match in map(NODE.match, (line.strip() for line in lines)) if match]
    if not nodesets:
        raise LeakageError(side.name, corner.name, f"no node voltages of the copies in {folder}/nodes.txt")
    return nodesets


def read_values(side, corner, text, names, folder):
    try:
        return spice.read_printed(text, names)
    except ValueError as error:
        raise LeakageError(side.name, corner.name, f"{error}, see {folder}") from None


def leakage(side, corner, netlist, folder):
    """(state, supply pW, input sources pW, low inputs pA) of every state of the cell at one corner."""
    folder = Path(folder)
    states = side.cell.states()
    nodesets = seed(side, corner, netlist, folder / "state", states) if side.cell.flop else ()
    text, names = operating_deck(side, corner, netlist, states, nodesets)
    try:
        output = spice.run(folder / "op", text, (side.name, "leakage", corner.name, "-"), waves=False)
    except spice.CharError as error:
        raise LeakageError(side.name, corner.name, error.message) from None
    return state_powers(side, corner, states, read_values(side, corner, output, names, folder / "op"))


# command line

def load(side, folder):
    """The cell's extracted netlist; a schematic is refused, so that both sides carry their wiring."""
    path = Path(folder) / f"{side.name}.spice"
    try:
        netlist = spice.load_netlist(side.name, path)
    except spice.CharError as error:
        raise LeakageError(side.name, "-", error.message) from None
    head = re.split(r"^\.subckt\s", path.read_text(), maxsplit=1, flags=re.I | re.M)[0]
    if not re.search(rf"^\*.*\b{re.escape(side.name)}\b.*\bextracted\b", head, re.I | re.M):
        raise LeakageError(side.name, "-", f"{path} is not labelled as an extracted netlist")
    return netlist


def rows(side, corner, figures):
    return [[corner.name, side.name, state, f"{supply:.6g}", f"{inputs:.6g}", f"{low:.6g}"]
            for state, supply, inputs, low in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/extracted",
                        help="folder of CELL.spice from signoff extract, ours and the kit's")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/leakage")
    parser.add_argument("--out", type=Path, default=ROOT / "runs/leakage.csv")
    args = parser.parse_args(argv)

    try:
        known = spice.corners()
        unknown = [name for name in args.corner or () if name not in known]
        if unknown:
            raise LeakageError("-", ", ".join(unknown), "no such corner in the specification")
        corners = [known[name] for name in args.corner or known]
        cells = sides()
        netlists = {side.name: load(side, args.netlists) for side in cells}
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            jobs = [(side, corner, pool.submit(leakage, side, corner, netlists[side.name],
                                                args.work / corner.name / side.name))
                    for corner in corners for side in cells]
            table = [row for side, corner, job in jobs for row in rows(side, corner, job.result())]
    except (LeakageError, spice.CharError) as error:
        print(f"benches/leakage.py: {error}", file=sys.stderr)
        return 1

    arguments = shlex.join(argv if argv is not None else sys.argv[1:])
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as out:
        out.write(f"{LIKE_GENERATOR} {arguments}, from ngspice operating points of the extracted netlists; "
                  f"do not edit\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(LIKE_COLUMNS)
        writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
