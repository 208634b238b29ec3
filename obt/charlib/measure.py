"""Transient runs of the characteriser: each function is one task of the pool and returns plain numbers."""

import re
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
COPIES = 8
SEARCH_ROUNDS = 12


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
    at 1.2 ns (capturing the stored bit again) and D at 1.5 ns."""
    flop = cell.flop
    edges = {pin: [] for pin in cell.inputs}
    target = {pin: (0 if pin == under_test else state[pin]) for pin in cell.inputs}
    stored = state.get("IQ", 0)
    if stored and not target[flop.clear]:
        raise ValueError("a stored one needs RN high")
    if target[flop.clear]:
        edges[flop.clear].append((0.2 * NS, vdd, FAST_RAMP))
    initial_d = vdd if stored else 0.0
    if stored:
        edges[flop.clock] += [(0.5 * NS, vdd, FAST_RAMP), (0.9 * NS, 0.0, FAST_RAMP)]
    if target[flop.clock]:
        edges[flop.clock].append((1.2 * NS, vdd, FAST_RAMP))
    if level(target[flop.data], vdd) != initial_d:
        edges[flop.data].append((1.5 * NS, level(target[flop.data], vdd), FAST_RAMP))
    initial = {pin: 0.0 for pin in cell.inputs}
    initial[flop.data] = initial_d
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
    key = (cell.name, corner.name, tuple(sorted(state.items())))
    if key in STORED:
        return STORED[key]
    vdd = corner.vdd
    where = (cell.name, "state", corner.name, f"{state}")
    initial, edges = flop_setup(cell, state, None, vdd)
    bench = Bench(cell, corner, netlist)
    bench.add({p: flop_waveform(initial, edges, p) for p in cell.inputs}, cell.loads[0] * PF, own=True)
    bench.run(folder, f"{cell.name} state {state} at {corner.name}", PRESET_END + 1 * NS, 100 * PS, where,
              extra=["wrnodev nodes.txt"])
    for pin, bit in cell.evaluate(state).items():
        time, values = bench.output(0, pin)
        if abs(values[-1] - level(bit, vdd)) > SETTLE_SHARE * vdd:
            raise CharError(*where, f"{pin} is not at its level")
    try:
        lines = (Path(folder) / "nodes.txt").read_text().splitlines()
    except OSError:
        raise CharError(*where, "ngspice wrote no node voltages") from None
    nodes = {}
    for line in lines:
        match = re.match(r"^\.ic\s+v\(x0\.([^)]+)\)\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise CharError(*where, "no inner node voltages to seed the operating point")
    for pin, bit in cell.evaluate(state).items():
        nodes[f"@{pin}"] = level(bit, vdd)
    STORED[key] = nodes
    return nodes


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
                           {flop.clear: 1, flop.data: 1, flop.clock: 0, "IQ": 0})
    t_rise1 = READY + ramp / 2
    t_fall1 = t_rise1 + ramp / 2 + window + ramp / 2
    t_data0 = t_fall1 + ramp / 2 + 0.3 * NS
    t_rise2 = t_data0 + 0.5 * NS + ramp / 2
    stop = t_rise2 + ramp / 2 + window

    bench = Bench(cell, corner, netlist)
    inputs = {
        flop.clear: dc(initial[flop.clear]),
        flop.data: spice.pwl(initial[flop.data], [(t_data0, 0.0, FAST_RAMP)]),
        flop.clock: spice.pwl(initial[flop.clock], [(t_rise1, vdd, ramp), (t_fall1, 0.0, ramp), (t_rise2, vdd, ramp)]),
    }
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
    initial, seed = seeded(cell, corner, netlist, Path(folder) / "state", {**state, flop.clear: 1, "IQ": 1})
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


# state before the test, the pin that moves, its new level and the output it must give
CONSTRAINT_STATES = {
    "setup_rise": ({"clear": 1, "data": 0, "clock": 0, "IQ": 0}, "data", 1, 1),
    "setup_fall": ({"clear": 1, "data": 1, "clock": 0, "IQ": 1}, "data", 0, 0),
    "hold_rise": ({"clear": 1, "data": 0, "clock": 0, "IQ": 1}, "data", 1, 0),
    "hold_fall": ({"clear": 1, "data": 1, "clock": 0, "IQ": 0}, "data", 0, 1),
    "recovery": ({"clear": 0, "data": 1, "clock": 0, "IQ": 0}, "clear", 1, 1),
    "removal": ({"clear": 0, "data": 1, "clock": 0, "IQ": 0}, "clear", 1, 0),
}


def role_pin(flop, role):
    return "IQ" if role == "IQ" else getattr(flop, role)


class TrialDeck:
    """Eight copies in one ngspice session. Each trial gives new ramps to every copy's moving pin
    and to the shared clock, and reruns the transient from the seeded operating point."""

    def __init__(self, cell, corner, netlist, folder, initial, seed, moving, shared, where):
        self.cell, self.corner, self.initial = cell, corner, initial
        self.bench = Bench(cell, corner, netlist)
        self.moving, self.shared = moving, shared
        placeholder = {pin: f"pwl(0 {initial[pin]:g} 1 {initial[pin]:g})" for pin in (moving, shared) if pin}
        self.names = []
        for k in range(COPIES):
            inputs = {p: dc(initial[p]) for p in cell.inputs}
            inputs.update(placeholder)
            self.bench.add(inputs, cell.loads[0] * PF, own=(moving,), seed=seed)
            self.names.append(self.bench.sources[(placeholder[moving], (k, moving))])
        self.shared_name = self.bench.sources[(placeholder[shared], None)] if shared else None
        text = spice.deck(f"{cell.name} trials at {corner.name}", corner, netlist, self.bench.lines, None)
        self.session = spice.Session(folder, text, where)

    def run(self, moving_edges, shared_edges, stop, maxstep, where):
        """moving_edges holds each copy's edges; unused copies repeat the last one."""
        edges = list(moving_edges) + [moving_edges[-1]] * (COPIES - len(moving_edges))
        alters = [(f"v{name}", spice.pwl_points(self.initial[self.moving], copy))
                  for name, copy in zip(self.names, edges)]
        if self.shared:
            alters.append((f"v{self.shared_name}", spice.pwl_points(self.initial[self.shared], shared_edges)))
        self.bench.waves = self.session.transient(alters, stop, maxstep, self.bench.vectors, where)
        self.bench.check_start(where)
        return self.bench

    def close(self):
        self.session.close()


def constraint_deck(cell_name, corner, netlist, folder, kind, where):
    cell = CELLS[cell_name]
    flop = cell.flop
    if kind not in CONSTRAINT_STATES:
        raise ValueError(kind)
    state, pin, _, _ = CONSTRAINT_STATES[kind]
    initial, seed = seeded(cell, corner, netlist, Path(folder) / "state",
                           {role_pin(flop, role): bit for role, bit in state.items()})
    return TrialDeck(cell, corner, netlist, Path(folder) / "trials", initial, seed, role_pin(flop, pin), flop.clock,
                     where)


def constraint_trial(trials, kind, constrained_ns, related_ns, offsets, where):
    """One copy for each offset; returns whether each one behaved."""
    cell = trials.cell
    flop = cell.flop
    vdd = trials.corner.vdd
    ramp_c = ramp_of(related_ns)
    ramp_d = ramp_of(constrained_ns)
    low, high = min(offsets), max(offsets)
    _, _, new_level, expected = CONSTRAINT_STATES[kind]
    new = level(new_level, vdd)

    if kind.startswith("setup") or kind == "recovery":
        tc = READY + max(high + ramp_d / 2, ramp_c / 2) + 0.05 * NS
        t_data = [tc - offset for offset in offsets]
    else:
        tc = READY + max(-low + ramp_d / 2, ramp_c / 2) + 0.05 * NS
        t_data = [tc + offset for offset in offsets]
    stop = max(tc + ramp_c / 2, max(t_data) + ramp_d / 2) + CAPTURE_WINDOW

    bench = trials.run([[(t, new, ramp_d)] for t in t_data], [(tc, vdd, ramp_c)], stop,
                       max_step(min(ramp_c, ramp_d)), where)
    return [captured(bench, k, flop.q, expected, tc - ramp_c / 2, stop, kind == "removal")
            for k in range(len(offsets))]


def pulse_state(flop, kind, state):
    """The full state before a pulse, the pulsed pin and the output that the pulse must give."""
    if kind == "clock_high":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: 0, "IQ": 1 - state[flop.data]}
        return full, flop.clock, state[flop.data]
    if kind == "clock_low":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: 1, "IQ": 1 - state[flop.data]}
        return full, flop.clock, state[flop.data]
    if kind == "clear_low":
        full = {flop.clear: 1, flop.data: state[flop.data], flop.clock: state[flop.clock], "IQ": 1}
        return full, flop.clear, 0
    raise ValueError(kind)


def pulse_trial(trials, kind, state, slew_ns, widths, where):
    """One copy for each pulse width, under a side state; returns whether each one behaved."""
    flop = trials.cell.flop
    vdd = trials.corner.vdd
    ramp = ramp_of(slew_ns)
    _, pin, expected = pulse_state(flop, kind, state)
    start_level = trials.initial[pin]
    t_start = READY + ramp / 2
    stop = t_start + max(widths) + ramp + CAPTURE_WINDOW
    other = vdd - start_level
    moving = [[(t_start, other, ramp), (t_start + width, start_level, ramp)] for width in widths]
    bench = trials.run(moving, [], stop, max_step(ramp), where)
    return [captured(bench, k, flop.q, expected, t_start, stop, False) for k in range(len(widths))]


FIRST_ROUND = (-10, -4, -1.5, -0.5, 0.5, 1.5, 4, 10)


def threshold(trial, guess, unit, where, rounds=SEARCH_ROUNDS, floor=None):
    """Least passing offset by rounds of eight parallel trials, a pass lying above every failure.

    The first round sets its copies 0.5 to 10 units either side of the guess. Later rounds split the
    bracket found so far, or reach six times further out until both a pass and a failure are seen.
    The search stops at 2% of the value or 2 ps. No offset goes below floor, and a pass there ends the search."""
    failing, passing = None, None
    offsets = [guess + unit * share for share in FIRST_ROUND]
    reach = unit * FIRST_ROUND[-1]
    for round_number in range(rounds):
        if floor is not None:
            offsets = sorted({max(offset, floor) for offset in offsets})
        results = trial(offsets, round_number)
        if floor is not None and offsets[0] == floor and results[0]:
            return floor
        for offset, ok in zip(offsets, results):
            if not ok and (failing is None or offset > failing):
                failing = offset
        candidates = [offset for offset, ok in zip(offsets, results) if ok]
        if passing is not None:
            candidates.append(passing)
        passing = min((offset for offset in candidates if failing is None or offset > failing), default=None)
        if passing is not None and failing is not None:
            if passing - failing <= resolution(passing):
                return passing
            step = (passing - failing) / (COPIES + 1)
            offsets = [failing + step * (i + 1) for i in range(COPIES)]
        elif passing is not None:
            reach *= WIDEN
            offsets = [passing - reach * (i + 1) / COPIES for i in range(COPIES)][::-1]
        else:
            reach *= WIDEN
            offsets = [failing + reach * (i + 1) / COPIES for i in range(COPIES)]
    raise CharError(*where, f"no threshold within {rounds} rounds (last pass {passing}, last failure {failing})")


def resolution(value):
    return max(0.02 * abs(value), 2 * PS)


SEARCH_START = {
    "setup_rise": 0.05 * NS, "setup_fall": 0.05 * NS, "hold_rise": 0.0, "hold_fall": 0.0,
    "recovery": 0.05 * NS, "removal": 0.0, "clock_high": 0.1 * NS, "clock_low": 0.1 * NS, "clear_low": 0.1 * NS,
}
FIRST_UNIT = 25 * PS
WIDEN = 6


def next_guess(values, slews, j):
    """The next point's start: a straight line through the last two, else the last one."""
    if len(values) >= 2:
        (x0, y0), (x1, y1) = zip(slews[j - 2:j], values[-2:])
        return y1 + (y1 - y0) * (slews[j] - x1) / (x1 - x0)
    return values[-1]


def constraint_table(cell_name, corner, netlist, folder, kind):
    """A 5 by 5 constraint table row by row; each point starts from its neighbours' results.

    The first column and the first row start from a line through the two points before, and every
    other point from the plane through its neighbours to the left, above and above left."""
    folder = Path(folder)
    trials = constraint_deck(cell_name, corner, netlist, folder, kind, (cell_name, kind, corner.name, "-"))
    try:
        return search_table(trials, cell_name, corner, kind)
    finally:
        trials.close()


def search_table(trials, cell_name, corner, kind):
    table = []
    for i, constrained_ns in enumerate(CONSTRAINT_SLEWS_NS):
        row = []
        for j, related_ns in enumerate(CONSTRAINT_SLEWS_NS):
            where = (cell_name, kind, corner.name, f"constrained {constrained_ns} ns, related {related_ns} ns")

            def trial(offsets, round_number, constrained_ns=constrained_ns, related_ns=related_ns, where=where):
                return constraint_trial(trials, kind, constrained_ns, related_ns, offsets, where)

            if i and j:
                guess = row[j - 1] + table[i - 1][j] - table[i - 1][j - 1]
            elif i:
                guess = next_guess([r[0] for r in table], [s * NS for s in CONSTRAINT_SLEWS_NS], i)
            elif j:
                guess = next_guess(row, [s * NS for s in CONSTRAINT_SLEWS_NS], j)
            else:
                guess = None
            if guess is None:
                value = threshold(trial, SEARCH_START[kind], FIRST_UNIT, where)
            else:
                value = threshold(trial, guess, resolution(guess), where)
            row.append(value)
        table.append(row)
    return [[value / NS for value in row] for row in table]


def pulse_row(cell_name, corner, netlist, folder, kind, state):
    """Least pulse width at each slew of the constraint grid, each started from its neighbours' results."""
    folder = Path(folder)
    cell = CELLS[cell_name]
    full, pin, _ = pulse_state(cell.flop, kind, state)
    initial, seed = seeded(cell, corner, netlist, folder / "state", full)
    trials = TrialDeck(cell, corner, netlist, folder / "trials", initial, seed, pin, None,
                       (cell_name, kind, corner.name, f"side {state}"))
    try:
        return search_pulses(trials, cell_name, corner, kind, state)
    finally:
        trials.close()


def search_pulses(trials, cell_name, corner, kind, state):
    row = []
    for j, slew_ns in enumerate(CONSTRAINT_SLEWS_NS):
        where = (cell_name, kind, corner.name, f"slew {slew_ns} ns, side {state}")

        def trial(widths, round_number, slew_ns=slew_ns, where=where):
            return pulse_trial(trials, kind, state, slew_ns, widths, where)

        # a pulse narrower than its ramp never reaches the other rail, so the ramp is the least width
        floor = ramp_of(slew_ns) + 1 * PS
        if row:
            guess = max(next_guess(row, [s * NS for s in CONSTRAINT_SLEWS_NS], j), floor)
            value = threshold(trial, guess, resolution(guess), where, floor=floor)
        else:
            value = threshold(trial, max(SEARCH_START[kind], floor), FIRST_UNIT, where, floor=floor)
        row.append(value)
    return [value / NS for value in row]


# pins: capacitance and passive energy

def pin_run(cell_name, corner, netlist, folder, pin, state):
    """The pin rises then falls at each of the seven slews, one copy each, under a state of the others.

    Returns the charge over swing of each edge and, where no output moves, the supply energy of each edge."""
    cell = CELLS[cell_name]
    vdd = corner.vdd
    ramps = [ramp_of(slew) for slew in SLEWS_NS]
    longest = max(ramps)
    where = (cell.name, f"pin {pin}", corner.name, f"side {state}")
    seed = None
    if cell.flop:
        initial, seed = seeded(cell, corner, netlist, Path(folder) / "state", {**state, pin: 0})
    else:
        initial = {p: level(state.get(p, 0), vdd) for p in cell.inputs}
        initial[pin] = 0.0
    start = READY
    window = SETTLE_BASE + longest
    t1 = start + longest / 2
    t2 = t1 + longest / 2 + window + longest / 2
    stop = t2 + longest / 2 + window

    bench = Bench(cell, corner, netlist)
    drives = []
    for ramp in ramps:
        inputs = {p: dc(initial[p]) for p in cell.inputs}
        inputs[pin] = spice.pwl(initial[pin], [(t1, vdd, ramp), (t2, 0.0, ramp)])
        bench.add(inputs, cell.loads[0] * PF, own=True, seed=seed)
        drives.append(inputs[pin])
    bench.run(folder, f"{cell.name} pin {pin} at {corner.name}", stop, max_step(min(ramps)), where)

    result = {"rise_charge": [], "fall_charge": [], "rise_energy": [], "fall_energy": [], "passive": True}
    windows = ((t1 - longest / 2 - 0.02 * NS, t2 - longest / 2 - 0.02 * NS), (t2 - longest / 2 - 0.02 * NS, stop))
    for k, drive in enumerate(drives):
        time, current = bench.source_current(drive, (k, pin))
        for (begin, end), edge in zip(windows, ("rise", "fall")):
            charge = -waves.integral(time, current, begin, end)
            result[f"{edge}_charge"].append(abs(charge) / vdd)
            result[f"{edge}_energy"].append(supply_energy(bench, k, begin, end) / PF)
        for output in cell.outputs:
            out_time, values = bench.output(k, output)
            low, high = waves.extremes(out_time, values, windows[0][0], stop)
            if high - low > 0.5 * vdd:
                result["passive"] = False
    return result


def leakage_run(cell_name, corner, netlist, folder):
    """Power of every source of each copy at its operating point, one copy for each state.

    A flop's state is first set by a transient, whose node voltages then seed the operating point."""
    cell = CELLS[cell_name]
    vdd = corner.vdd
    where = (cell.name, "leakage", corner.name, "-")
    folder = Path(folder)
    states = cell.states()
    nodesets = []
    if cell.flop:
        bench = Bench(cell, corner, netlist)
        for state in states:
            initial, edges = flop_setup(cell, state, None, vdd)
            bench.add({p: flop_waveform(initial, edges, p) for p in cell.inputs}, cell.loads[0] * PF, own=True)
        bench.run(folder / "state", f"{cell.name} states at {corner.name}", PRESET_END + 1 * NS, 20 * PS, where,
                  extra=["wrnodev nodes.txt"])
        for k, state in enumerate(states):
            for pin, bit in cell.evaluate(state).items():
                time, values = bench.output(k, pin)
                if abs(values[-1] - level(bit, vdd)) > SETTLE_SHARE * vdd:
                    raise CharError(*where, f"state {state}: {pin} is not at its level")
        try:
            lines = (folder / "state/nodes.txt").read_text().splitlines()
        except OSError:
            raise CharError(*where, "ngspice wrote no node voltages") from None
        for line in lines:
            match = re.match(r"^\.ic\s+v\((x\d+\.[^)]+)\)\s*=\s*(\S+)", line.strip(), re.I)
            if match:
                nodesets.append(f".nodeset v({match.group(1)})={match.group(2)}")
        if not nodesets:
            raise CharError(*where, "no inner node voltages to seed the operating point")

    bench = Bench(cell, corner, netlist)
    for state in states:
        bench.add({p: dc(level(state[p], vdd)) for p in cell.inputs}, cell.loads[0] * PF, own=True)
    names = []
    for k in range(len(states)):
        names.append(f"i(vvdd{k})")
        names += [f"i(v{bench.sources[(dc(level(states[k][p], vdd)), (k, p))]})" for p in cell.inputs]
    control = ["op", *(f"print {name}" for name in names)]
    text = spice.deck(f"{cell.name} leakage at {corner.name}", corner, netlist, bench.lines + nodesets, control)
    output = spice.run(folder / "op", text, where, waves=False)
    try:
        currents = spice.read_printed(output, [name.lower() for name in names])
    except ValueError as error:
        raise CharError(*where, f"{error}, see {folder / 'op'}") from None

    result = []
    for k, state in enumerate(states):
        power = -vdd * currents[f"i(vvdd{k})"]
        for pin in cell.inputs:
            name = f"i(v{bench.sources[(dc(level(state[pin], vdd)), (k, pin))]})"
            power += -level(state[pin], vdd) * currents[name]
        result.append((state, power))
    return result
