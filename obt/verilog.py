"""Verilog views of the OBT cells: each cell's functional model with a specify block read from a Liberty.

Values are exact table entries: delays at 0.0966 ns and the table's second load, constraints at each index's second
point.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from obt import liberty
from obt.liberty import LibertyError

RULE = ("values in ns, each one table entry: delays at input transition 0.0966 ns and the second point of the load "
        "index (0.0234 pF at drive 1), constraints at the second point of each transition index")

# grid point of the delay tables in ns; loads scale with a cell's drive, so the load is the second index point
DELAY_POINT = {"input_net_transition": 0.0966}
SECOND_POINT_AXES = ("total_output_net_capacitance", "constrained_pin_transition", "related_pin_transition")
EDGES = {"rise": "posedge", "fall": "negedge"}


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    inputs: tuple
    outputs: tuple
    statements: str
    registers: tuple = ()


# functional models
MODELS = {
    "INV_X1": Model(("A",), ("Y",), "not (Y, A);"),
    "INV_X4": Model(("A",), ("Y",), "not (Y, A);"),
    "BUF_X8": Model(("A",), ("Y",), "buf (Y, A);"),
    "TIEHI": Model((), ("HI",), "assign HI = 1'b1;"),
    "TIELO": Model((), ("LO",), "assign LO = 1'b0;"),
    "XOR2_X1": Model(("A", "B"), ("Y",), "xor (Y, A, B);"),
    "MUX2_X1": Model(("A0", "A1", "S"), ("Y",), "assign Y = S ? A1 : A0;"),
    "DFFR_X1": Model(("D", "CLK", "RN"), ("Q", "QN"), """\
always @(posedge CLK or negedge RN)
  if (!RN)
    state <= 1'b0;
  else
    state <= D;

assign Q = state;
assign QN = ~state;""", registers=("state",)),
    "SDFFR_X1": Model(("D", "SI", "SE", "CLK", "RN"), ("Q", "QN"), """\
always @(posedge CLK or negedge RN)
  if (!RN)
    state <= 1'b0;
  else
    state <= SE ? SI : D;

assign Q = state;
assign QN = ~state;""", registers=("state",)),
}


def load(path):
    try:
        return liberty.Library(path)
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None


def ns(value):
    """At most four significant digits, without an exponent."""
    text = format(Decimal(f"{value:.4g}"), "f")
    return "0" if text == "-0" else text


class Cell:
    def __init__(self, library, name):
        self.library = library
        self.name = name
        self.group = library.cell(name)
        self.pins = {pin.args[0]: pin for pin in self.group.children("pin")}

    def arcs(self, pin, related, timing_type):
        found = []
        for timing in self.pins[pin].children("timing"):
            if timing.attributes.get("timing_type", "combinational") != timing_type:
                continue
            # a pulse width group names its own pin as related_pin, or none
            relations = timing.attributes.get("related_pin", pin if timing_type == "min_pulse_width" else "")
            if related in relations.split():
                found.append(timing)
        if not found:
            raise LibertyError(f"{self.library.path}: {self.name} has no {timing_type} arc {related} to {pin}")
        return found

    def worst(self, pin, related, timing_type, kind):
        """Largest entry of the kind's tables over every timing group of the arc, in ns."""
        arc = f"{self.name} {related} to {pin} ({timing_type})"
        values = []
        for timing in self.arcs(pin, related, timing_type):
            tables = timing.children(kind)
            if len(tables) != 1:
                raise LibertyError(f"{self.library.path} line {timing.line}: {arc} has {len(tables)} {kind} tables, "
                                   "need exactly one")
            values.append(self.entry(tables[0], f"{arc} {kind}"))
        return max(values)

    def entry(self, table, where):
        """The table's value at the grid point, in ns; where names cell, arc and table for the errors."""
        library = self.library
        template = table.args[0] if table.args else ""
        if template not in library.templates:
            raise LibertyError(f"{library.path} line {table.line}: {where} has no grid, its template is {template!r}")
        try:
            axes = library.axes(table)
            rows = library.rows(table, axes)
        except LibertyError as error:
            raise LibertyError(f"{error} ({where})") from None

        # position of the grid point on each axis
        target = DELAY_POINT["input_net_transition"] * 1000 / library.time_scale
        positions = []
        for n, (variable, points) in enumerate(axes, 1):
            if variable == "input_net_transition":
                found = [i for i, point in enumerate(points) if math.isclose(point, target, rel_tol=1e-6)]
                if not found:
                    raise LibertyError(f"{library.path} line {table.line}: {where} index_{n} has no {variable} "
                                       f"point {DELAY_POINT[variable]:g} ns")
                positions.append(found[0])
            elif variable in SECOND_POINT_AXES:
                if len(points) < 2:
                    raise LibertyError(f"{library.path} line {table.line}: {where} index_{n} has no second point")
                positions.append(1)
            else:
                raise LibertyError(f"{library.path} line {table.line}: {where} varies with {variable}, not handled")
        if len(positions) == 1:
            positions.insert(0, 0)
        row, column = positions
        return rows[row][column] * library.time_scale / 1000


def pin_names(expression):
    return set(re.findall(r"[A-Za-z_]\w*", expression))


SCAN_STATE = re.compile(r"\(\s*(\w+)\s*&\s*!\s*(\w+)\s*\)\s*\|\s*\(\s*(\w+)\s*&\s*(\w+)\s*\)")


def data_pins(cell, ff, model):
    """The pins that next_state reads: a data pin, or D, SI and SE of '(D&!SE)|(SI&SE)'."""
    data = ff.attributes.get("next_state", "").replace(" ", "")
    if data in model.inputs:
        return (data,)
    match = SCAN_STATE.fullmatch(data)
    if match and match.group(2) == match.group(4):
        data, scan_data, scan_enable = match.group(1, 3, 2)
        if {data, scan_data, scan_enable} <= set(model.inputs):
            return data, scan_data, scan_enable
    raise LibertyError(f"{cell.library.path}: {cell.name} ff next_state {data!r}: only a data pin or a scan "
                       "multiplexer '(D&!SE)|(SI&SE)' is handled")


def flop_pins(cell, ff, model):
    """Clock, data pins and clear pin of a flip-flop with a rising clock and a low-active clear."""
    clock, clear = (ff.attributes.get(key, "") for key in ("clocked_on", "clear"))
    if clock not in model.inputs:
        raise LibertyError(f"{cell.library.path}: {cell.name} ff clocked_on {clock!r}: only a rising clock pin "
                           "is handled")
    data = data_pins(cell, ff, model)
    if "preset" in ff.attributes or not (clear.startswith("!") and clear[1:] in model.inputs):
        raise LibertyError(f"{cell.library.path}: {cell.name} ff clear {clear!r}: only a low-active clear "
                           "without preset is handled")
    return clock, data, clear[1:]


def check_condition(cell, pin, clock):
    """The Verilog condition of a pin's setup and hold from their Liberty 'when', or None.

    Setup and hold must carry one condition between them, a pin or its inverse."""
    found = {timing.attributes.get("when") for kind in ("setup_rising", "hold_rising")
             for timing in cell.arcs(pin, clock, kind)}
    if len(found) != 1:
        raise LibertyError(f"{cell.library.path}: {cell.name} setup and hold of {pin} differ in their when: "
                           f"{', '.join(sorted(str(when) for when in found))}")
    condition = found.pop()
    if condition is None:
        return None
    condition = condition.replace(" ", "")
    if not re.fullmatch(r"!?[A-Za-z_]\w*", condition) or condition.lstrip("!") not in cell.pins:
        raise LibertyError(f"{cell.library.path}: {cell.name} setup of {pin} when {condition!r}: only one pin "
                           "or its inverse is handled")
    return condition


def specify(cell, model):
    """Module paths and timing checks of one cell, each a line of the specify block."""
    flops = {}
    for ff in cell.group.children("ff"):
        for inverted, variable in enumerate(ff.args):
            flops[variable] = (ff, inverted)

    # module paths
    paths, used = [], []
    for output in model.outputs:
        function = cell.pins[output].attributes.get("function")
        if not function:
            raise LibertyError(f"{cell.library.path}: {cell.name} pin {output} has no function")
        names = pin_names(function)
        if names <= set(model.inputs):
            for related in (pin for pin in model.inputs if pin in names):
                rise = cell.worst(output, related, "combinational", "cell_rise")
                fall = cell.worst(output, related, "combinational", "cell_fall")
                paths.append(f"({related} => {output}) = ({ns(rise)}, {ns(fall)});")
            continue

        if len(names) != 1 or not names <= set(flops):
            raise LibertyError(f"{cell.library.path}: {cell.name} pin {output} function {function!r} not handled")
        ff, inverted = flops[names.pop()]
        clock, data, reset = flop_pins(cell, ff, model)
        if ff not in used:
            used.append(ff)
        rise = cell.worst(output, clock, "rising_edge", "cell_rise")
        fall = cell.worst(output, clock, "rising_edge", "cell_fall")
        sense = "-" if inverted else "+"
        paths.append(f"(posedge {clock} => ({output} {sense}: {data[0]})) = ({ns(rise)}, {ns(fall)});")

        # the clear drives the inverted output high, which the Liberty calls a preset arc
        if inverted:
            value = cell.worst(output, reset, "preset", "cell_rise")
            paths.append(f"(negedge {reset} => ({output} +: 1'b1)) = ({ns(value)}, {ns(value)});")
        else:
            value = cell.worst(output, reset, "clear", "cell_fall")
            paths.append(f"(negedge {reset} => ({output} +: 1'b0)) = ({ns(value)}, {ns(value)});")

    # timing checks
    checks, widths = [], []
    for ff in used:
        clock, data, reset = flop_pins(cell, ff, model)
        for pin in data:
            condition = check_condition(cell, pin, clock)
            reference = f"posedge {clock}" + (f" &&& {condition}" if condition else "")
            for edge in ("rise", "fall"):
                setup = cell.worst(pin, clock, "setup_rising", f"{edge}_constraint")
                hold = cell.worst(pin, clock, "hold_rising", f"{edge}_constraint")
                checks.append(f"$setuphold({reference}, {EDGES[edge]} {pin}, {ns(setup)}, {ns(hold)});")
        recovery = cell.worst(reset, clock, "recovery_rising", "rise_constraint")
        removal = cell.worst(reset, clock, "removal_rising", "rise_constraint")
        checks.append(f"$recrem(posedge {reset}, posedge {clock}, {ns(recovery)}, {ns(removal)});")
        for pin, edge in ((clock, "rise"), (clock, "fall"), (reset, "fall")):
            width = cell.worst(pin, pin, "min_pulse_width", f"{edge}_constraint")
            widths.append(f"$width({EDGES[edge]} {pin}, {ns(width)});")

    lines = paths + checks
    if widths:
        # Yosys stops on $width ("Unsupported specify rule type"), so the pulse widths sit behind
        # its predefined YOSYS macro, where simulators still read them.
        lines += ["// Yosys refuses $width; simulators read the pulse widths", "`ifndef YOSYS", *widths, "`endif"]
    return lines


def specify_block(cell, model):
    lines = specify(cell, model)
    if not lines:
        return []
    return ["  specify", *(f"    {line}" for line in lines), "  endspecify"]


def cell_view(library, name):
    model = MODELS.get(name)
    if model is None:
        raise VerilogError(f"no functional model of {name} in obt.verilog")
    cell = Cell(library, name)

    # ports against the Liberty pins
    ports = {pin: "input" for pin in model.inputs} | {pin: "output" for pin in model.outputs}
    directions = {pin: group.attributes.get("direction", "") for pin, group in cell.pins.items()}
    if directions != ports:
        raise VerilogError(f"{library.path}: {name} pins {directions} differ from the model's ports {ports}")

    lines = [
        f"// generated by python -m obt.verilog from {library.path.name}; do not edit",
        f"// {name} functional model and timing",
        f"// {RULE}",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({', '.join(model.inputs + model.outputs)});",
        *(f"  input {pin};" for pin in model.inputs),
        *(f"  output {pin};" for pin in model.outputs),
        *(f"  reg {register};" for register in model.registers),
        "",
        *(f"  {line}" if line else "" for line in model.statements.splitlines()),
        "",
        *specify_block(cell, model),
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def views(path, names=()):
    """Verilog text of each named cell, or of every cell with signal pins, by cell name."""
    library = load(path)
    signal = [cell.args[0] for cell in library.top.children("cell") if cell.children("pin")]
    for name in names:
        if name not in signal:
            raise VerilogError(f"{library.path}: no cell {name} with signal pins")
    return {name: cell_view(library, name) for name in (names or signal)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obt.verilog")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="*", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        texts = views(args.lib, args.cells)
    except (LibertyError, VerilogError) as error:
        print(f"obt.verilog: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
