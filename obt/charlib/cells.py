"""The cells that the characteriser knows: pins, functions and index grids."""

import itertools
from dataclasses import dataclass, field

# index grids of a drive-1 cell, in ns and pF; loads scale with the drive
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    clear: str
    q: str
    qn: str
    scan_data: str | None = None
    scan_enable: str | None = None

    @property
    def next_state(self):
        if self.scan_enable:
            return f"({self.data}&!{self.scan_enable})|({self.scan_data}&{self.scan_enable})"
        return self.data

    @property
    def selects(self):
        """The pins ahead of the flop core: the data pin and, in a scan flop, scan data and scan enable."""
        return tuple(pin for pin in (self.data, self.scan_data, self.scan_enable) if pin)

    def selected(self, state):
        """The level that the flop core takes at the clock edge."""
        if self.scan_enable and state[self.scan_enable]:
            return state[self.scan_data]
        return state[self.data]


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict = field(default_factory=dict)
    drive: float = 1.0
    flop: Flop | None = None

    @property
    def loads(self):
        return tuple(round(load * self.drive, 6) for load in LOADS_PF)

    def evaluate(self, state):
        """Output levels (0 or 1) for input levels, and for a flop its stored state 'IQ'."""
        if self.flop:
            stored = state["IQ"] if state[self.flop.clear] else 0
            return {self.flop.q: stored, self.flop.qn: 1 - stored}
        return {pin: function(state) for pin, (_, function) in self.outputs.items()}

    def states(self, fixed=()):
        """Every input state (flops: with the stored bit) that agrees with the fixed pins."""
        names = [pin for pin in self.inputs if pin not in dict(fixed)]
        if self.flop:
            names.append("IQ")
        found = []
        for levels in itertools.product((0, 1), repeat=len(names)):
            state = dict(fixed)
            state.update(zip(names, levels))
            if self.flop and not state[self.flop.clear] and state["IQ"]:
                continue
            found.append(state)
        return found


def when(cell, state, skip=()):
    """Liberty condition of a state, e.g. 'A0&!A1'; flops name the outputs for the stored bit."""
    terms = []
    for pin in cell.inputs:
        if pin in skip or pin not in state:
            continue
        terms.append(pin if state[pin] else f"!{pin}")
    if cell.flop and "IQ" in state:
        outputs = cell.evaluate(state)
        for pin in (cell.flop.q, cell.flop.qn):
            terms.append(pin if outputs[pin] else f"!{pin}")
    return "&".join(terms)


CELLS = {
    "INV_X1": Cell("INV_X1", ("A",), {"Y": ("!A", lambda s: 1 - s["A"])}),
    "XOR2_X1": Cell("XOR2_X1", ("A", "B"), {"Y": ("(A^B)", lambda s: s["A"] ^ s["B"])}),
    "MUX2_X1": Cell("MUX2_X1", ("A0", "A1", "S"),
                    {"Y": ("((A0&!S)|(A1&S))", lambda s: s["A1"] if s["S"] else s["A0"])}),
    "DFFR_X1": Cell("DFFR_X1", ("D", "CLK", "RN"), {"Q": ("IQ", None), "QN": ("IQN", None)},
                    flop=Flop("CLK", "D", "RN", "Q", "QN")),
    "SDFFR_X1": Cell("SDFFR_X1", ("D", "SI", "SE", "CLK", "RN"), {"Q": ("IQ", None), "QN": ("IQN", None)},
                     flop=Flop("CLK", "D", "RN", "Q", "QN", scan_data="SI", scan_enable="SE")),
    "TAP": Cell("TAP", ()),
    "INV_X4": Cell("INV_X4", ("A",), {"Y": ("!A", lambda s: 1 - s["A"])}, drive=4),
    "BUF_X8": Cell("BUF_X8", ("A",), {"Y": ("A", lambda s: s["A"])}, drive=8),
    "TIEHI": Cell("TIEHI", (), {"HI": ("1", lambda s: 1)}),
    "TIELO": Cell("TIELO", (), {"LO": ("0", lambda s: 0)}),
    "FILL_X1": Cell("FILL_X1", ()),
    "FILL_X4": Cell("FILL_X4", ()),
}
