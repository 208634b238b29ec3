"""Transient runs of the characteriser: each function is one task of the pool and returns plain numbers."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice, waves
from .cells import CELLS, CONSTRAINT_SLEWS_NS, SLEWS_NS
from .spice import CharError

NS = 1e-9
PS = 1e-12
PF = 1e-12

# a slew in the tables is the 20-80% time of a straight ramp
SLEW_SHARE = 0.6
FAST_RAMP = 30 * PS
SETTLE_SHARE = 0.02
CAPTURE_SHARE = 0.1

# the longest output settles within this; heavy loads on the weak QN inverter need the most
SETTLE_BASE = 1.0 * NS
SETTLE_PER_PF = 50 * NS
CAPTURE_WINDOW = 2.0 * NS


def ramp_of(slew_ns):
    return slew_ns * NS / SLEW_SHARE


def max_step(ramp):
    """The sign-off arc decks' largest step: ten times a third of the ramp, at least 100 ps."""
    return 10 * max(ramp / 3, 10 * PS)


class Bench:
    """Copies of one cell in one deck, each on its own supply, with shared or own input sources."""

    def __init__(self, cell, corner, netlist):
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self.lines = []
        self.sources = {}
        self.copies = 0
        self.vectors = ["time"]
        self.seeds = {}

    def source(self, waveform, own=None):
        """A source net; copies share one unless own names the copy and pin."""
        key = (waveform, own)
        if key not in self.sources:
            name = f"in{len(self.sources)}"
            self.sources[key] = name
            self.lines.append(f"v{name} {name} 0 {waveform}")
            self.vectors.append(f"i(v{name})")
        return self.sources[key]

    def add(self, inputs, load, own=False, seed=None):
        """One copy: inputs maps each input pin to a waveform, and every output gets load in farads.

        own is True for a source of its own on every pin, or names the pins that get one. A seed gives
        node voltages inside the copy (outputs as @PIN) for its operating point."""
        k = self.copies
        self.copies += 1
        nets = {}
        for pin in self.cell.inputs:
            owned = own is True or (own and pin in own)
            nets[pin] = self.source(inputs[pin], (k, pin) if owned else None)
        for pin in self.cell.outputs:
            nets[pin] = f"o{k}_{pin.lower()}"
            self.lines.append(f"c{k}_{pin.lower()} {nets[pin]} 0 {load:.6e}")
            self.vectors.append(f"v({nets[pin]})")
        nets["VDD"] = f"vdd{k}"
        nets["VSS"] = "0"
        self.lines.append(f"vvdd{k} vdd{k} 0 {self.corner.vdd:g}")
        self.vectors.append(f"i(vvdd{k})")
        missing = set(self.netlist.ports) - set(nets)
        if missing:
            raise CharError(self.cell.name, "netlist", self.corner.name, "-",
                            f"ports {', '.join(sorted(missing))} of {self.netlist.path} are no pins of the cell")
        self.lines.append(f"x{k} {' '.join(nets[port] for port in self.netlist.ports)} {self.cell.name}")
        for node, volts in (seed or {}).items():
            name = nets[node[1:]] if node.startswith("@") else f"x{k}.{node}"
            self.lines.append(f".nodeset v({name})={volts:.6g}")
        if seed:
            self.seeds[k] = seed
        return k

    def check_start(self, where):
        """Every seeded copy starts with its outputs where the seed put them."""
        for k, seed in self.seeds.items():
            for pin in self.cell.outputs:
                start = self.output(k, pin)[1][0]
                if abs(start - seed[f"@{pin}"]) > CAPTURE_SHARE * self.corner.vdd:
                    raise CharError(*where, f"copy {k} starts with {pin} at {start:.3f} V, "
                                            f"not in the seeded state")

    def run(self, folder, title, stop, maxstep, where, extra=()):
        control = spice.transient(stop, maxstep, self.vectors, extra)
        text = spice.deck(title, self.corner, self.netlist, self.lines, control)
        self.waves = spice.run(folder, text, where)
        for vector in self.vectors[1:]:
            if vector not in self.waves:
                raise CharError(*where, f"ngspice wrote no {vector}")
        self.check_start(where)
        return self

    def output(self, k, pin):
        return self.waves["time"], self.waves[f"v(o{k}_{pin.lower()})"]

    def supply_current(self, k):
        return self.waves["time"], self.waves[f"i(vvdd{k})"]

    def source_current(self, pin_waveform, own=None):
        name = self.sources[(pin_waveform, own)]
        return self.waves["time"], self.waves[f"i(v{name})"]


def level(bit, vdd):
    return vdd if bit else 0.0


def dc(volts):
    return f"dc {volts:g}"


def edge_figures(bench, k, pin, rising, t50, start, stop, where):
    """Delay from t50 to the output's 50% point and its 20-80% transition, both in seconds."""
    vdd = bench.corner.vdd
    time, values = bench.output(k, pin)
    t_mid = waves.last_crossing(time, values, 0.5 * vdd, rising, start, stop)
    if t_mid is None:
        raise CharError(*where, f"{pin} of copy {k} never crosses 50% {'rising' if rising else 'falling'}")
    low = waves.last_crossing(time, values, 0.2 * vdd if rising else 0.8 * vdd, rising, start, t_mid)
    high = waves.last_crossing(time, values, 0.8 * vdd if rising else 0.2 * vdd, rising, t_mid, stop)
    if low is None or high is None:
        raise CharError(*where, f"{pin} of copy {k} does not pass 20% and 80% around its 50% point")
    final = waves.value_at(time, values, stop)
    if abs(final - level(rising, vdd)) > SETTLE_SHARE * vdd:
        raise CharError(*where, f"{pin} of copy {k} has not settled {stop / PS:.0f} ps in ({final:.3f} V)")
    return t_mid - t50, high - low


def supply_energy(bench, k, start, stop):
    """Energy from copy k's supply between start and stop, less its leakage over that time."""
    vdd = bench.corner.vdd
    time, current = bench.supply_current(k)
    energy = -vdd * waves.integral(time, current, start, stop)
    leak = -vdd * waves.mean(time, current, stop - 0.1 * (stop - start), stop)
    return energy - leak * (stop - start)


def settle_time(loads_pf, ramp, cell):
    return SETTLE_BASE + 2 * ramp + SETTLE_PER_PF * max(loads_pf) / cell.drive


# combinational rows

def combinational_row(cell_name, corner, netlist, folder, pin, output, state, slew_ns):
    """One table row: the pin rises then falls under side state, seven copies at the seven loads."""
    cell = CELLS[cell_name]
    vdd = corner.vdd
    loads = cell.loads
    ramp = ramp_of(slew_ns)
    where = (cell.name, f"{pin}->{output}", corner.name, f"slew {slew_ns} ns, side {state}")
    window = settle_time(loads, ramp, cell)
    t1 = 0.1 * NS + ramp / 2
    t2 = t1 + ramp / 2 + window + ramp / 2
    stop = t2 + ramp / 2 + window
    before = cell.evaluate({**state, pin: 0})[output]
    after = cell.evaluate({**state, pin: 1})[output]
    if before == after:
        raise CharError(*where, "the side state does not sensitise the arc")

    bench = Bench(cell, corner, netlist)
    drive = spice.pwl(0.0, [(t1, vdd, ramp), (t2, 0.0, ramp)])
    for load in loads:
        inputs = {p: dc(level(state[p], vdd)) for p in cell.inputs if p != pin}
        inputs[pin] = drive
        bench.add(inputs, load * PF)
    bench.run(folder, f"{cell.name} {pin} to {output} at {corner.name}, slew {slew_ns} ns", stop, max_step(ramp), where)

    rows = {"cell_rise": [], "rise_transition": [], "cell_fall": [], "fall_transition": [],
            "rise_power": [], "fall_power": []}
    first_rising = after > before
    for k, load in enumerate(loads):
        for t50, rising, start, end in ((t1, first_rising, t1 - ramp / 2, t2 - ramp / 2),
                                        (t2, not first_rising, t2 - ramp / 2, stop)):
            delay, transition = edge_figures(bench, k, output, rising, t50, start, end, where)
            energy = supply_energy(bench, k, start, end)
            if rising:
                energy -= load * PF * vdd ** 2
            edge = "rise" if rising else "fall"
            rows[f"cell_{edge}"].append(delay / NS)
            rows[f"{edge}_transition"].append(transition / NS)
            rows[f"{edge}_power"].append(energy / PF)
    rows["sense"] = "positive_unate" if first_rising else "negative_unate"
    return rows


# flops: state setting

def flop_setup(cell, state, under_test, vdd):
    """Edges that bring a flop to state (its inputs and stored bit IQ) by PRESET_END, the pin under test low.

    RN rises at 0.2 ns unless it stays low, a stored one is clocked in at 0.5 ns, CLK goes to its level
    at 1.2 ns (capturing the stored bit again) and D, SI and SE at 1.5 ns. SE stays low until then, so D
    carries the stored bit."""
    flop = cell.flop
    edges = {pin: [] for pin in cell.inputs}
    target = {pin: (0 if pin == under_test else state[pin]) for pin in cell.inputs}
    stored = state.get("IQ", 0)
    if stored and not target[flop.clear]:
        raise ValueError("a stored one needs RN high")
    if target[flop.clear]:
        edges[flop.clear].append((0.2 * NS, vdd, FAST_RAMP))
    initial = {pin: 0.0 for pin in cell.inputs}
    initial[flop.data] = vdd if stored else 0.0
    if stored:
        edges[flop.clock] += [(0.5 * NS, vdd, FAST_RAMP), (0.9 * NS, 0.0, FAST_RAMP)]
    if target[flop.clock]:
        edges[flop.clock].append((1.2 * NS, vdd, FAST_RAMP))
    for pin in flop.selects:
        if level(target[pin], vdd) != initial[pin]:
            edges[pin].append((1.5 * NS, level(target[pin], vdd), FAST_RAMP))
    return initial, edges


PRESET_END = 1.8 * NS


def flop_waveform(initial, edges, pin, more=()):
    return spice.pwl(initial[pin], list(edges[pin]) + list(more))


# A flop's state is set once by a transient of one copy; every later deck starts each copy at an
# operating point seeded with those node voltages, so no copy spends time on the set-up sequence.
READY = 0.1 * NS
STORED = {}


def stored_state(cell, corner, netlist, folder, state):
    """Node voltages of one copy that holds state, by name inside the copy."""
    return stored_states(cell, corner, netlist, folder, [state])[0]


def stored_states(cell, corner, netlist, folder, states):
    """Node voltages of a copy in each state, from one transient of a copy for each state not yet set."""
    keys = [(cell.name, corner.name, tuple(sorted(state.items()))) for state in states]
    missing = [state for key, state in zip(keys, states) if key not in STORED]
    if missing:
        vdd = corner.vdd
        where = (cell.name, "state", corner.name, f"{missing[0]}" if len(missing) == 1 else f"{len(missing)} states")
        bench = Bench(cell, corner, netlist)
        for state in missing:
            initial, edges = flop_setup(cell, state, None, vdd)
            bench.add({p: flop_waveform(initial, edges, p) for p in cell.inputs}, cell.loads[0] * PF, own=True)
        bench.run(folder, f"{cell.name} states at {corner.name}", PRESET_END + 1 * NS, 100 * PS, where,
                  extra=["wrnodev nodes.txt"])
        try:
            lines = (Path(folder) / "nodes.txt").read_text().splitlines()
        except OSError:
            raise CharError(*where, "ngspice wrote no node voltages") from None
        nodes = [{} for _ in missing]
        for line in lines:
            match = re.match(r"^\.ic\s+v\(x(\d+)\.([^)]+)\)\s*=\s*(\S+)", line.strip(), re.I)
            if match:
                nodes[int(match.group(1))][match.group(2)] = float(match.group(3))
        for k, state in enumerate(missing):
            for pin, bit in cell.evaluate(state).items():
                time, values = bench.output(k, pin)
                if abs(values[-1] - level(bit, vdd)) > SETTLE_SHARE * vdd:
                    raise CharError(*where, f"state {state}: {pin} is not at its level")
                nodes[k][f"@{pin}"] = level(bit, vdd)
            if len(nodes[k]) == len(cell.outputs):
                raise CharError(*where, f"state {state}: no inner node voltages to seed the operating point")
            STORED[(cell.name, corner.name, tuple(sorted(state.items())))] = nodes[k]
    return [STORED[key] for key in keys]


def core_state(flop, state):
    """A state for the flop core. A scan flop's SE selects D and SI holds the other level, so that a wrong
    selection shows in the output."""
    if not flop.scan_enable:
        return dict(state)
    return {flop.scan_enable: 0, flop.scan_data: 1 - state[flop.data], **state}


def seeded(cell, corner, netlist, folder, state):
    """Start levels of the inputs and the seed of a flop in state."""
    nodes = stored_state(cell, corner, netlist, folder, state)
    return {pin: level(state[pin], corner.vdd) for pin in cell.inputs}, nodes


# flops: clock to output

def clock_row(cell_name, corner, netlist, folder, slew_ns):
    """CLK to Q and QN: a one is clocked in, then a zero, seven copies at the seven loads on both outputs."""
    cell = CELLS[cell_name]
    flop = cell.flop
    vdd = corner.vdd
    loads = cell.loads
    ramp = ramp_of(slew_ns)
    where = (cell.name, f"{flop.clock}->{flop.q},{flop.qn}", corner.name, f"slew {slew_ns} ns")
    window = settle_time(loads, ramp, cell)
    initial, seed = seeded(cell, corner, netlist, Path(folder) / "state",
                           core_state(flop, {flop.clear: 1, flop.data: 1, flop.clock: 0, "IQ": 0}))
    t_rise1 = READY + ramp / 2
    t_fall1 = t_rise1 + ramp / 2 + window + ramp / 2
    t_data0 = t_fall1 + ramp / 2 + 0.3 * NS
    t_rise2 = t_data0 + 0.5 * NS + ramp / 2
    stop = t_rise2 + ramp / 2 + window

    bench = Bench(cell, corner, netlist)
    inputs = {pin: dc(initial[pin]) for pin in cell.inputs}
    inputs[flop.data] = spice.pwl(initial[flop.data], [(t_data0, 0.0, FAST_RAMP)])
    inputs[flop.clock] = spice.pwl(initial[flop.clock], [(t_rise1, vdd, ramp), (t_fall1, 0.0, ramp),
                                                         (t_rise2, vdd, ramp)])
    for load in loads:
        bench.add(inputs, load * PF, seed=seed)
    bench.run(folder, f"{cell.name} clock to outputs at {corner.name}, slew {slew_ns} ns", stop, max_step(ramp), where)

    rows = {pin: {"cell_rise": [], "rise_transition": [], "cell_fall": [], "fall_transition": [],
                  "rise_power": [], "fall_power": []} for pin in (flop.q, flop.qn)}
    for k, load in enumerate(loads):
        events = ((t_rise1, t_rise1 - ramp / 2, t_fall1 - ramp / 2, True),
                  (t_rise2, t_rise2 - ramp / 2, stop, False))
        for t50, start, end, q_rises in events:
            energy = supply_energy(bench, k, start, end) - load * PF * vdd ** 2
            for pin, rising in ((flop.q, q_rises), (flop.qn, not q_rises)):
                delay, transition = edge_figures(bench, k, pin, rising, t50, start, end, where)
                edge = "rise" if rising else "fall"
                rows[pin][f"cell_{edge}"].append(delay / NS)
                rows[pin][f"{edge}_transition"].append(transition / NS)
                # each output's group holds the whole event, as sign-off measures it
                rows[pin][f"{edge}_power"].append(energy / PF)
    return rows


def clear_row(cell_name, corner, netlist, folder, state, slew_ns):
    """RN falls on a stored one under side state (CLK, D), then rises again; seven loads."""
    cell = CELLS[cell_name]
    flop = cell.flop
    vdd = corner.vdd
    loads = cell.loads
    ramp = ramp_of(slew_ns)
    where = (cell.name, f"{flop.clear}->{flop.q},{flop.qn}", corner.name, f"slew {slew_ns} ns, side {state}")
    window = settle_time(loads, ramp, cell)
    initial, seed = seeded(cell, corner, netlist, Path(folder) / "state",
                           core_state(flop, {**state, flop.clear: 1, "IQ": 1}))
    t_fall = READY + ramp / 2
    t_rise = t_fall + ramp / 2 + window + ramp / 2
    stop = t_rise + ramp / 2 + SETTLE_BASE + ramp

    bench = Bench(cell, corner, netlist)
    inputs = {pin: dc(initial[pin]) for pin in cell.inputs}
    inputs[flop.clear] = spice.pwl(initial[flop.clear], [(t_fall, 0.0, ramp), (t_rise, vdd, ramp)])
    for load in loads:
        bench.add(inputs, load * PF, seed=seed)
    bench.run(folder, f"{cell.name} reset at {corner.name}, slew {slew_ns} ns", stop, max_step(ramp), where)

    rows = {"cell_fall": [], "fall_transition": [], "cell_rise": [], "rise_transition": [],
            "fall_power": [], "rise_power": []}
    for k, load in enumerate(loads):
        start, end = t_fall - ramp / 2, t_rise - ramp / 2
        delay, transition = edge_figures(bench, k, flop.q, False, t_fall, start, end, where)
        rows["cell_fall"].append(delay / NS)
        rows["fall_transition"].append(transition / NS)
        delay, transition = edge_figures(bench, k, flop.qn, True, t_fall, start, end, where)
        rows["cell_rise"].append(delay / NS)
        rows["rise_transition"].append(transition / NS)
        rows["fall_power"].append((supply_energy(bench, k, start, end) - load * PF * vdd ** 2) / PF)
        rows["rise_power"].append(supply_energy(bench, k, t_rise - ramp / 2, stop) / PF)
        time, q = bench.output(k, flop.q)
        low, high = waves.extremes(time, q, t_rise - ramp / 2, stop)
        if high > 0.5 * vdd:
            raise CharError(*where, f"{flop.q} of copy {k} rises to {high:.3f} V when RN is released")
    return rows


# flops: constraints and pulse widths

def captured(bench, k, pin, expected, start, stop, stand):
    """Whether the output ends within 10% of its expected level, and, where it should stand, never passes 50%."""
    vdd = bench.corner.vdd
    time, values = bench.output(k, pin)
    final = waves.value_at(time, values, stop)
    if abs(final - level(expected, vdd)) > CAPTURE_SHARE * vdd:
        return False
    if stand:
        low, high = waves.extremes(time, values, start, stop)
        if (high > 0.5 * vdd) if expected == 0 else (low < 0.5 * vdd):
            return False
    return True


CONSTRAINT_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")


@dataclass(frozen=True)
class Side:
    """One copy of a constraint trial: its state before the test and the output it must give."""
    state: dict
    expected: int


def constraint_sides(cell, pin, kind):
    """The copies that a constraint of the pin is tried on; the trial passes only where every copy works.

    A data pin is tried with SE selecting it and the other data pin at the level that the moving pin
    leaves. SE is tried storing either level (D and SI apart), so its constraint is the worse of the two."""
    flop = cell.flop
    if kind not in CONSTRAINT_KINDS:
        raise ValueError(kind)
    if kind in ("recovery", "removal"):
        if pin != flop.clear:
            raise ValueError(f"{kind} is a constraint of {flop.clear}, not of {pin}")
        state = core_state(flop, {flop.clear: 0, flop.data: 1, flop.clock: 0, "IQ": 0})
        return [Side(state, 1 if kind == "recovery" else 0)]
    if pin not in flop.selects:
        raise ValueError(f"{kind} is a constraint of {', '.join(flop.selects)}, not of {pin}")
    old = 0 if kind.endswith("rise") else 1
    if pin == flop.scan_enable:
        others = [{flop.data: 0, flop.scan_data: 1}, {flop.data: 1, flop.scan_data: 0}]
    elif flop.scan_enable:
        other = flop.scan_data if pin == flop.data else flop.data
        others = [{flop.scan_enable: int(pin == flop.scan_data), other: old}]
    else:
        others = [{}]
    sides = []
    for other_levels in others:
        before = {flop.clear: 1, flop.clock: 0, pin: old, **other_levels}
        after = {**before, pin: 1 - old}
        expected = flop.selected(after if kind.startswith("setup") else before)
        if flop.selected(before) == flop.selected(after):
            raise ValueError(f"{pin} does not reach the flop core in {before}")
        sides.append(Side({**before, "IQ": 1 - expected}, expected))
    return sides


def constraint_when(cell, pin):
    """Liberty condition of a pin's setup and hold: a data pin of a scan flop is timed while SE selects it."""
    flop = cell.flop
    if not flop.scan_enable or pin not in (flop.data, flop.scan_data):
        return None
    return flop.scan_enable if pin == flop.scan_data else f"!{flop.scan_enable}"


class TrialDeck:
    """Copies of one cell in one ngspice session that share the moving pin and the clock. Each trial gives
    new ramps to both and reruns the transient from the seeded operating point."""

    def __init__(self, cell, corner, netlist, folder, starts, moving, shared, where, separate=False):
        """starts holds (initial input levels, seed) of each copy; the moving and shared pins start alike.
        With separate, each copy's moving pin has a source of its own, so that its charge can be told apart."""
        self.cell, self.corner = cell, corner
        self.initial = starts[0][0]
        self.bench = Bench(cell, corner, netlist)
        self.moving, self.shared = moving, shared
        # the placeholders differ in their last time, so that the two pins never share a source
        placeholder = {pin: f"pwl(0 {self.initial[pin]:g} {n + 1} {self.initial[pin]:g})"
                       for n, pin in enumerate((moving, shared)) if pin}
        for initial, _ in starts:
            for pin in placeholder:
                if initial[pin] != self.initial[pin]:
                    raise ValueError(f"copies start {pin} at different levels")
        for initial, seed in starts:
            inputs = {p: dc(initial[p]) for p in cell.inputs}
            inputs.update(placeholder)
            own = set(cell.inputs) - set(placeholder) | ({moving} if separate else set())
            self.bench.add(inputs, cell.loads[0] * PF, own=own, seed=seed)
        self.placeholder = placeholder
        self.separate = separate
        self.moving_names = [self.bench.sources[(placeholder[moving], (k, moving) if separate else None)]
                             for k in (range(len(starts)) if separate else [0])]
        self.shared_name = self.bench.sources[(placeholder[shared], None)] if shared else None
        text = spice.deck(f"{cell.name} trials at {corner.name}", corner, netlist, self.bench.lines, None)
        self.session = spice.Session(folder, text, where)

    @property
    def runs(self):
        return self.session.runs

    def run(self, moving_points, shared_points, stop, maxstep, where):
        """Points are pwl corners as one flat list of times and levels."""
        alters = [(f"v{name}", moving_points) for name in self.moving_names]
        if self.shared:
            alters.append((f"v{self.shared_name}", shared_points))
        self.bench.waves = self.session.transient(alters, stop, maxstep, self.bench.vectors, where)
        self.bench.check_start(where)
        return self.bench

    def close(self):
        self.session.close()


def constraint_deck(cell_name, corner, netlist, folder, pin, kind, where, side=None):
    """The trials of a constraint on one of its sides, or on all of them at once where side is None."""
    cell = CELLS[cell_name]
    sides = constraint_sides(cell, pin, kind)
    if side is not None:
        sides = [sides[side]]
    starts = [seeded(cell, corner, netlist, Path(folder) / "state", s.state) for s in sides]
    name = f"trials_{pin}_{kind}" + ("" if side is None else f"_{side}")
    trials = TrialDeck(cell, corner, netlist, Path(folder) / name, starts, pin, cell.flop.clock, where)
    trials.sides = sides
    return trials


def constraint_trial(trials, kind, constrained_ns, related_ns, offset, where):
    """Whether every copy behaves with its constrained pin moving offset ahead of (setup, recovery) or
    behind (hold, removal) the clock's 50% point."""
    flop = trials.cell.flop
    vdd = trials.corner.vdd
    ramp_c = ramp_of(related_ns)
    ramp_d = ramp_of(constrained_ns)
    new = vdd - trials.initial[trials.moving]

    if kind.startswith("setup") or kind == "recovery":
        tc = READY + max(offset + ramp_d / 2, ramp_c / 2) + 0.05 * NS
        t_data = tc - offset
    else:
        tc = READY + max(-offset + ramp_d / 2, ramp_c / 2) + 0.05 * NS
        t_data = tc + offset
    stop = max(tc + ramp_c / 2, t_data + ramp_d / 2) + CAPTURE_WINDOW

    bench = trials.run(spice.pwl_points(trials.initial[trials.moving], [(t_data, new, ramp_d)]),
                       spice.pwl_points(trials.initial[flop.clock], [(tc, vdd, ramp_c)]),
                       stop, max_step(min(ramp_c, ramp_d)), where)
    return all(captured(bench, k, flop.q, side.expected, tc - ramp_c / 2, stop, kind == "removal")
               for k, side in enumerate(trials.sides))


def pulse_state(flop, kind, state):
    """The full state before a pulse, the pulsed pin and the output that the pulse must give."""
    if kind == "clock_high":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: 0, "IQ": 1 - state[flop.data]}
        return core_state(flop, full), flop.clock, state[flop.data]
    if kind == "clock_low":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: 1, "IQ": 1 - state[flop.data]}
        return core_state(flop, full), flop.clock, state[flop.data]
    if kind == "clear_low":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: state[flop.clock], "IQ": 1}
        return core_state(flop, full), flop.clear, 0
    raise ValueError(kind)


def pulse_points(start_level, other, t50, ramp, width):
    """A pulse whose 50% points lie width apart, from straight ramps of the given time.

    A pulse narrower than its ramp is a runt: it turns at the same slope before it reaches the other
    rail, so it still crosses 50% at t50 and t50 + width, and its peak falls toward 50% as width falls to zero."""
    if width <= 0:
        raise ValueError("a pulse needs a positive width")
    if width >= ramp:
        return spice.pwl_points(start_level, [(t50, other, ramp), (t50 + width, start_level, ramp)])
    begin = t50 - ramp / 2
    turn = begin + (width + ramp) / 2
    peak = start_level + (other - start_level) * (width + ramp) / (2 * ramp)
    return [0.0, start_level, begin, start_level, turn, peak, 2 * turn - begin, start_level]


def pulse_trial(trials, kind, state, slew_ns, width, where):
    """Whether a pulse of the given width under a side state gives the output it must."""
    flop = trials.cell.flop
    vdd = trials.corner.vdd
    ramp = ramp_of(slew_ns)
    _, pin, expected = pulse_state(flop, kind, state)
    start_level = trials.initial[pin]
    t_start = READY + ramp / 2
    stop = t_start + width + ramp + CAPTURE_WINDOW
    bench = trials.run(pulse_points(start_level, vdd - start_level, t_start, ramp, width), [], stop,
                       max_step(ramp), where)
    return captured(bench, 0, flop.q, expected, t_start, stop, False)


# search: a bracket of BRACKET units either side of the guess, widened WIDEN times while both ends agree;
# SISTER_BRACKET where the guess comes from a table of the same task
BRACKET = 2
SISTER_BRACKET = 0.5
WIDEN = 2
SEARCH_TRIALS = 40


@dataclass
class Search:
    value: float
    failure: float
    runs: int

    @property
    def threshold(self):
        """The best estimate of the threshold, halfway between the last failure and the value."""
        return (self.value + self.failure) / 2


def resolution(value):
    """2% of the value or 2 ps, and never more than a quarter of the value's size."""
    return min(max(0.02 * abs(value), 2 * PS), abs(value) / 4)


def bisect(trial, guess, unit, where, floor=None, limit=SEARCH_TRIALS, bracket=BRACKET):
    """Least passing offset by single trials, where a larger offset gives more margin.

    The bracket is halved until it lies within the resolution of its passing end, which is reported,
    so the failing end is within 30% of the value's size below it. No trial goes below floor."""
    runs = 0
    passing = failing = None

    def test(offset):
        nonlocal runs
        if runs == limit:
            raise CharError(*where, f"no threshold within {limit} trials (last pass {passing}, last failure {failing})")
        runs += 1
        return trial(offset)

    def clamp(offset):
        return offset if floor is None else max(offset, floor)

    step = 2 * bracket * unit
    high = clamp(guess + bracket * unit)
    if floor is not None and high == floor:
        high = floor + step
    if test(high):
        passing = high
    else:
        failing = high
    while passing is None:
        candidate = failing + step
        if test(candidate):
            passing = candidate
        else:
            failing = candidate
            step *= WIDEN
    low = clamp(passing - step)
    while failing is None:
        if low == passing:
            raise CharError(*where, f"passes at the least trial, {passing / PS:.2f} ps, so no failing end exists")
        if test(low):
            passing = low
            step *= WIDEN
            low = clamp(passing - step)
        else:
            failing = low
    while passing - failing > resolution(passing) * (1 + 1e-9):
        middle = (passing + failing) / 2
        if test(middle):
            passing = middle
        else:
            failing = middle
    return Search(passing, failing, runs)


def worse_than(trial, passed, where, floor=None):
    """A search that must also pass where another one did: one trial at the other's value, which stands
    with the other's failure below it where it passes; else a search of its own above that value."""
    if trial(passed.value):
        return Search(passed.value, passed.failure, 1)
    unit = guess_unit(passed.value)
    found = bisect(trial, passed.value + BRACKET * unit, unit, where, floor=floor, limit=SEARCH_TRIALS - 1)
    return Search(found.value, found.failure, found.runs + 1)


SEARCH_START = {
    "setup_rise": 0.05 * NS, "setup_fall": 0.05 * NS, "hold_rise": 0.0, "hold_fall": 0.0,
    "recovery": 0.05 * NS, "removal": 0.0, "clock_high": 0.1 * NS, "clock_low": 0.1 * NS, "clear_low": 0.1 * NS,
}
FIRST_UNIT = 25 * PS
LEAST_UNIT = 0.5 * PS
LEAST_WIDTH = 1 * PS


def next_guess(values, slews, j):
    """The next point's start: a straight line through the last two against the root of the slew, else
    the last one. The tables run nearly straight against the root of either slew."""
    if len(values) >= 2:
        (x0, y0), (x1, y1) = zip((math.sqrt(s) for s in slews[j - 2:j]), values[-2:])
        return y1 + (y1 - y0) * (math.sqrt(slews[j]) - x1) / (x1 - x0)
    return values[-1]


def guess_unit(guess):
    return max(resolution(guess), LEAST_UNIT)


def constraint_table(cell_name, corner, netlist, folder, group):
    """The 5 by 5 tables of a group of searches, each (pin, kind, side, sister, sign), with the trials they
    took; the tables are keyed by (pin, kind, side).

    A sister names an earlier search of the group; the guesses of a table with a sister follow the sister's
    thresholds times sign, and its searches start from a narrower bracket. A second side of the same pin and
    kind is tried at the first side's values instead, so its table is the worse of the two."""
    folder = Path(folder)
    found, thresholds, searches = {}, {}, {}
    runs = points = 0
    for pin, kind, side, sister, sign in group:
        where = (cell_name, f"{pin} {kind} side {side}", corner.name, "-")
        trials = constraint_deck(cell_name, corner, netlist, folder, pin, kind, where, side)
        try:
            reference = [[sign * value for value in row] for row in thresholds[sister]] if sister else None
            passed = searches[sister] if sister and sister[:2] == (pin, kind) else None
            table, searches[(pin, kind, side)] = search_table(trials, cell_name, corner, kind, reference, pin,
                                                              passed)
            thresholds[(pin, kind, side)] = [[found.threshold for found in row] for row in searches[(pin, kind, side)]]
            runs += trials.runs
        finally:
            trials.close()
        found[(pin, kind, side)] = table
        points += len(table) * len(table[0])
    return {"tables": found, "runs": runs, "points": points}


def search_table(trials, cell_name, corner, kind, reference=None, pin="", passed=None):
    """A table row by row: its values in ns and its searches.

    Each point starts from its neighbours: the first column and the first row from a line through the two
    points before, every other point from the plane through its neighbours to the left, above and above
    left. With a reference table, that guess is made of the difference to the reference, and added to it.

    With passed, the searches of another side of the same constraint, the table is the worse of the two:
    where the guess lies a bracket below the other side's value, one trial at that value stands in for
    the search if it passes, and a search that ends below the other side's value gives way to it."""
    slews = [s * NS for s in CONSTRAINT_SLEWS_NS]
    table, searches, rest = [], [], []
    for i, constrained_ns in enumerate(CONSTRAINT_SLEWS_NS):
        row, row_searches, row_rest = [], [], []
        for j, related_ns in enumerate(CONSTRAINT_SLEWS_NS):
            where = (cell_name, f"{pin} {kind}".strip(), corner.name,
                     f"constrained {constrained_ns} ns, related {related_ns} ns")

            def trial(offset, constrained_ns=constrained_ns, related_ns=related_ns, where=where):
                return constraint_trial(trials, kind, constrained_ns, related_ns, offset, where)

            base = reference[i][j] if reference else 0.0
            if i and j:
                guess = row_rest[j - 1] + rest[i - 1][j] - rest[i - 1][j - 1]
            elif i:
                guess = next_guess([r[0] for r in rest], slews, i)
            elif j:
                guess = next_guess(row_rest, slews, j)
            else:
                guess = None
            bracket = SISTER_BRACKET if reference else BRACKET
            guess = None if guess is None else guess + base
            other = passed[i][j] if passed else None
            if other and guess is not None and guess + bracket * guess_unit(guess) <= other.value \
                    and trial(other.value):
                found = Search(other.value, other.failure, 1)
                threshold = guess
            else:
                if guess is None and reference is None:
                    found = bisect(trial, SEARCH_START[kind], FIRST_UNIT, where)
                elif guess is None:
                    found = bisect(trial, base, guess_unit(base), where)
                else:
                    found = bisect(trial, guess, guess_unit(guess), where, bracket=bracket)
                threshold = found.threshold
                if other and found.value < other.value:
                    found = Search(other.value, other.failure, found.runs)
            row.append(found.value)
            row_searches.append(found)
            row_rest.append(threshold - base)
        table.append(row)
        searches.append(row_searches)
        rest.append(row_rest)
    return [[value / NS for value in row] for row in table], searches


def pulse_rows(cell_name, corner, netlist, folder, kind, states):
    """Least pulse width at each slew of the constraint grid, the worst over the side states, with the
    trials it took. The first state is searched; each later one is tried at the worst width so far and
    searched only where it fails there."""
    folder = Path(folder)
    cell = CELLS[cell_name]
    worst = None
    rows = []
    runs = 0
    for number, state in enumerate(states):
        full, pin, _ = pulse_state(cell.flop, kind, state)
        initial, seed = seeded(cell, corner, netlist, folder / "state", full)
        trials = TrialDeck(cell, corner, netlist, folder / f"trials{number}", [(initial, seed)], pin, None,
                           (cell_name, kind, corner.name, f"side {state}"))
        try:
            if worst is None:
                worst = search_pulses(trials, cell_name, corner, kind, state)
            else:
                later = []
                for slew_ns, found in zip(CONSTRAINT_SLEWS_NS, worst):
                    where = (cell_name, kind, corner.name, f"slew {slew_ns} ns, side {state}")

                    def trial(width, slew_ns=slew_ns, where=where):
                        return pulse_trial(trials, kind, state, slew_ns, width, where)

                    later.append(worse_than(trial, found, where, floor=LEAST_WIDTH))
                worst = later
            runs += trials.runs
        finally:
            trials.close()
        rows.append([found.value / NS for found in worst])
    return {"rows": rows, "runs": runs, "points": sum(len(row) for row in rows)}


def search_pulses(trials, cell_name, corner, kind, state):
    """A row of searches of the least width, one for each slew."""
    slews = [s * NS for s in CONSTRAINT_SLEWS_NS]
    row = []
    for j, slew_ns in enumerate(CONSTRAINT_SLEWS_NS):
        where = (cell_name, kind, corner.name, f"slew {slew_ns} ns, side {state}")

        def trial(width, slew_ns=slew_ns, where=where):
            return pulse_trial(trials, kind, state, slew_ns, width, where)

        if row:
            guess = max(next_guess([found.threshold for found in row], slews, j), LEAST_WIDTH)
            found = bisect(trial, guess, guess_unit(guess), where, floor=LEAST_WIDTH)
        else:
            found = bisect(trial, SEARCH_START[kind], FIRST_UNIT, where, floor=LEAST_WIDTH)
        row.append(found)
    return row


# pins: capacitance and passive energy

CAPACITANCE_SLEW_NS = 0.0966


def moves_output(cell, pin, state):
    """Whether the pin, rising from low, moves an output: a flop's clock where the core takes a new level."""
    if cell.flop:
        flop = cell.flop
        return pin == flop.clock and bool(state[flop.clear]) and flop.selected(state) != state["IQ"]
    return cell.evaluate({**state, pin: 0}) != cell.evaluate({**state, pin: 1})


def pin_runs(cell_name, corner, netlist, folder, pin, states):
    """The pin rises then falls under each state of the others, a copy for each state, one transient for
    each slew with its own settling window, in one ngspice session.

    Gives, for each state, the charge over swing of each edge at 96.6 ps and whether no output moves. Where
    none moves, the supply energy of each edge at every slew follows; states where one does run 96.6 ps only,
    in a session of their own."""
    cell = CELLS[cell_name]
    vdd = corner.vdd
    results = [None] * len(states)
    passive = [n for n, state in enumerate(states) if not moves_output(cell, pin, state)]
    moving = [n for n in range(len(states)) if n not in passive]
    first = SLEWS_NS.index(CAPACITANCE_SLEW_NS)
    for name, chosen, slews in (("passive", passive, range(len(SLEWS_NS))), ("moving", moving, [first])):
        if not chosen:
            continue
        where = (cell.name, f"pin {pin}", corner.name, f"{name} states")
        starts = []
        if cell.flop:
            seeds = stored_states(cell, corner, netlist, Path(folder) / f"state_{name}",
                                  [{**states[n], pin: 0} for n in chosen])
            starts = [({p: level({**states[n], pin: 0}[p], vdd) for p in cell.inputs}, seed)
                      for n, seed in zip(chosen, seeds)]
        else:
            starts = [({p: level(states[n].get(p, 0) if p != pin else 0, vdd) for p in cell.inputs}, None)
                      for n in chosen]
        for n in chosen:
            results[n] = {"rise_energy": [None] * len(SLEWS_NS), "fall_energy": [None] * len(SLEWS_NS),
                          "passive": name == "passive"}
        trials = TrialDeck(cell, corner, netlist, Path(folder) / name, starts, pin, None, where, separate=True)
        try:
            for s in [first] + [s for s in slews if s != first]:
                ramp = ramp_of(SLEWS_NS[s])
                window = SETTLE_BASE + ramp
                t1 = READY + ramp / 2
                t2 = t1 + ramp / 2 + window + ramp / 2
                stop = t2 + ramp / 2 + window
                bench = trials.run(spice.pwl_points(0.0, [(t1, vdd, ramp), (t2, 0.0, ramp)]), [], stop,
                                   max_step(ramp), where)
                windows = ((t1 - ramp / 2 - 0.02 * NS, t2 - ramp / 2 - 0.02 * NS),
                           (t2 - ramp / 2 - 0.02 * NS, stop))
                for k, n in enumerate(chosen):
                    result = results[n]
                    time, current = bench.source_current(trials.placeholder[pin], (k, pin))
                    for (begin, end), edge in zip(windows, ("rise", "fall")):
                        if s == first:
                            result[f"{edge}_charge"] = abs(waves.integral(time, current, begin, end)) / vdd
                        result[f"{edge}_energy"][s] = supply_energy(bench, k, begin, end) / PF
                    moved = False
                    for output in cell.outputs:
                        low, high = waves.extremes(*bench.output(k, output), windows[0][0], stop)
                        moved |= high - low > 0.5 * vdd
                    if moved == result["passive"]:
                        raise CharError(*where, f"state {states[n]}: an output {'moves' if moved else 'stays'} "
                                                f"at {SLEWS_NS[s]} ns, against the cell's logic")
        finally:
            trials.close()
    for result in results:
        if not result["passive"]:
            result["rise_energy"] = result["fall_energy"] = None
    return results


def leakage_run(cell_name, corner, netlist, folder):
    """Power of every source of each copy at its operating point, one copy for each state.

    A flop's states are first set by a transient, whose node voltages then seed the operating point."""
    cell = CELLS[cell_name]
    vdd = corner.vdd
    where = (cell.name, "leakage", corner.name, "-")
    folder = Path(folder)
    states = cell.states()
    seeds = stored_states(cell, corner, netlist, folder / "state", states) if cell.flop else [None] * len(states)

    bench = Bench(cell, corner, netlist)
    for state, seed in zip(states, seeds):
        bench.add({p: dc(level(state[p], vdd)) for p in cell.inputs}, cell.loads[0] * PF, own=True, seed=seed)
    names = []
    for k in range(len(states)):
        names.append(f"i(vvdd{k})")
        names += [f"i(v{bench.sources[(dc(level(states[k][p], vdd)), (k, p))]})" for p in cell.inputs]
        names += [f"v(o{k}_{pin.lower()})" for pin in cell.outputs]
    control = ["op", *(f"print {name}" for name in names)]
    text = spice.deck(f"{cell.name} leakage at {corner.name}", corner, netlist, bench.lines, control)
    output = spice.run(folder / "op", text, where, waves=False)
    try:
        currents = spice.read_printed(output, [name.lower() for name in names])
    except ValueError as error:
        raise CharError(*where, f"{error}, see {folder / 'op'}") from None

    result = []
    for k, state in enumerate(states):
        for pin, bit in cell.evaluate(state).items():
            volts = currents[f"v(o{k}_{pin.lower()})"]
            if abs(volts - level(bit, vdd)) > SETTLE_SHARE * vdd:
                raise CharError(*where, f"state {state}: {pin} is at {volts:.3f} V at the operating point")
        power = -vdd * currents[f"i(vvdd{k})"]
        for pin in cell.inputs:
            name = f"i(v{bench.sources[(dc(level(state[pin], vdd)), (k, pin))]})"
            power += -level(state[pin], vdd) * currents[name]
        result.append((state, power))
    return result
