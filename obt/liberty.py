"""Reader of NLDM Liberty tables (the kit's and ours): delays and constraints at one slew and load, by bilinear interpolation."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == (name,))]

    def child(self, kind, name):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {kind} ({name}), need exactly one")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    line, pos = 1, 0
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        token = match.group()
        if not (token[0].isspace() or token.startswith(("/*", "//"))):
            yield token, line
        line += token.count("\n")
        pos = match.end()


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top library group of a Liberty text; any syntax it does not expect is an error."""
    stream = list(tokens(text.replace("\\\n", " \n").replace("\\\r\n", " \r\n")))
    stream.append(("", stream[-1][1] if stream else 1))
    pos = 0

    def expect(token):
        nonlocal pos
        if stream[pos][0] != token:
            raise LibertyError(f"line {stream[pos][1]}: expected {token!r}, found {stream[pos][0] or 'end of file'!r}")
        pos += 1

    def word():
        nonlocal pos
        token, line = stream[pos]
        if not token or token in "{}();:,":
            raise LibertyError(f"line {line}: expected a name or value, found {token or 'end of file'!r}")
        pos += 1
        return token

    def body(group):
        nonlocal pos
        while stream[pos][0] != "}":
            line = stream[pos][1]
            name = word()
            if stream[pos][0] == ":":
                pos += 1
                group.attributes[name] = unquote(word())
                expect(";")
                continue
            expect("(")
            args = []
            while stream[pos][0] != ")":
                args.append(unquote(word()))
                if stream[pos][0] == ",":
                    pos += 1
            pos += 1
            if stream[pos][0] == "{":
                pos += 1
                child = Group(name, tuple(args), line)
                body(child)
                group.groups.append(child)
            else:
                expect(";")
                group.complex.setdefault(name, []).append(tuple(args))
        pos += 1

    if stream[0][0] != "library":
        raise LibertyError(f"line {stream[0][1]}: a Liberty file starts with a library group")
    pos = 1
    expect("(")
    library = Group("library", (word(),), stream[0][1])
    expect(")")
    expect("{")
    body(library)
    if stream[pos][0]:
        raise LibertyError(f"line {stream[pos][1]}: text after the library group")
    return library


def numbers(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def interpolate(index, value, point):
    """Position of point in index as (i, fraction); a point outside the index is an error."""
    low, high = index[0], index[-1]
    slack = 1e-9 * max(abs(low), abs(high), 1e-12)
    if not low - slack <= point <= high + slack:
        raise LibertyError(f"{value} {point:g} lies outside the table's index {low:g} to {high:g}")
    if len(index) == 1:
        return 0, 0.0
    i = min(max(bisect.bisect_right(index, point) - 1, 0), len(index) - 2)
    return i, (point - index[i]) / (index[i + 1] - index[i])


UNITS = {"1ns": 1000.0, "1ps": 1.0, "pf": 1000.0, "ff": 1.0}
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: {error.strerror}") from None
        try:
            self.top = parse(text)
        except LibertyError as error:
            raise LibertyError(f"{path}: {error}") from None
        self.templates = {g.args[0]: g for g in self.top.groups if g.kind.endswith("_template") and g.args}

        # units to ps and fF
        time_unit = self.top.attributes.get("time_unit", "")
        load_unit = self.top.complex.get("capacitive_load_unit", [()])[0]
        if time_unit not in ("1ns", "1ps") or len(load_unit) != 2 or load_unit[1].lower() not in ("pf", "ff"):
            raise LibertyError(f"{path}: time unit {time_unit!r} or load unit {load_unit!r} not handled")
        self.time_scale = UNITS[time_unit]
        self.load_scale = float(load_unit[0]) * UNITS[load_unit[1].lower()]

    def header(self, name):
        try:
            return float(self.top.attributes[name])
        except KeyError:
            raise LibertyError(f"{self.path}: no {name} in the library header") from None
        except ValueError:
            raise LibertyError(f"{self.path}: {name} is not a number") from None

    def slew_index_ps(self, ramp_ps):
        """Index value of the tables for a straight ramp of ramp_ps from 0 to 100%.

        The kit measures the slew between its lower and upper thresholds and divides it by
        slew_derate_from_library, so a ramp maps to its share between the thresholds over the derate."""
        shares = set()
        for edge in ("rise", "fall"):
            lower = self.header(f"slew_lower_threshold_pct_{edge}")
            upper = self.header(f"slew_upper_threshold_pct_{edge}")
            shares.add((upper - lower) / 100.0)
        if len(shares) != 1:
            raise LibertyError(f"{self.path}: rise and fall slew thresholds differ")
        derate = self.header("slew_derate_from_library")
        if derate <= 0:
            raise LibertyError(f"{self.path}: slew_derate_from_library {derate:g} is not positive")
        return ramp_ps * shares.pop() / derate

    def cell(self, name):
        return self.top.child("cell", name)

    def pin(self, cell, name):
        return self.cell(cell).child("pin", name)

    def axes(self, table):
        """(variable, index points) of each axis of a table, from the table or its template."""
        template = table.args[0] if table.args else ""
        if template not in self.templates:
            raise LibertyError(f"{self.path} line {table.line}: unknown table template {template!r}")
        shape = self.templates[template]
        axes = []
        for n in (1, 2, 3):
            variable = shape.attributes.get(f"variable_{n}")
            if variable is None:
                break
            index = table.complex.get(f"index_{n}") or shape.complex.get(f"index_{n}")
            if not index:
                raise LibertyError(f"{self.path} line {table.line}: no index_{n} for {variable}")
            axes.append((variable, numbers(index[0][0])))
        if not 1 <= len(axes) <= 2:
            raise LibertyError(f"{self.path} line {table.line}: {len(axes)}-dimensional tables are not handled")
        return axes

    def rows(self, table, axes):
        """The values of a table as rows, checked against its axes; a one-axis table is one row."""
        rows = [numbers(row) for row in table.complex.get("values", [()])[0]]
        width = len(axes[1][1]) if len(axes) == 2 else len(axes[0][1])
        height = len(axes[0][1]) if len(axes) == 2 else 1
        if len(rows) != height or any(len(row) != width for row in rows):
            raise LibertyError(f"{self.path} line {table.line}: values are not {height} by {width}")
        return rows

    def lookup(self, table, variables):
        template = table.args[0] if table.args else ""
        if template == "scalar":
            return numbers(table.complex["values"][0][0])[0]
        axes = self.axes(table)
        for variable, _ in axes:
            if variable not in variables:
                raise LibertyError(f"{self.path} line {table.line}: no value given for {variable}")
        rows = self.rows(table, axes)
        if len(axes) == 1:
            i, t = interpolate(axes[0][1], axes[0][0], variables[axes[0][0]])
            row = rows[0]
            return row[i] if len(row) == 1 else row[i] * (1 - t) + row[i + 1] * t

        i, u = interpolate(axes[0][1], axes[0][0], variables[axes[0][0]])
        j, v = interpolate(axes[1][1], axes[1][0], variables[axes[1][0]])
        i1 = min(i + 1, len(rows) - 1)
        j1 = min(j + 1, len(rows[0]) - 1)
        return (rows[i][j] * (1 - u) * (1 - v) + rows[i1][j] * u * (1 - v)
                + rows[i][j1] * (1 - u) * v + rows[i1][j1] * u * v)

    def timings(self, cell, pin, related, timing_type=None, when=None):
        found = []
        for timing in self.pin(cell, pin).children("timing"):
            if related not in timing.attributes.get("related_pin", "").split():
                continue
            if timing_type is not None and timing.attributes.get("timing_type") != timing_type:
                continue
            if when is not None and normal(timing.attributes.get("when", "")) != normal(when):
                continue
            found.append(timing)
        if not found:
            condition = f" when {when}" if when is not None else ""
            raise LibertyError(f"{self.path}: {cell} has no {timing_type or 'timing'} arc {related} to {pin}{condition}")
        return found

    def worst(self, groups, table_kind, variables, where):
        values = []
        for timing in groups:
            tables = timing.children(table_kind)
            if len(tables) != 1:
                raise LibertyError(f"{self.path} line {timing.line}: {where} has {len(tables)} {table_kind} tables")
            values.append(self.lookup(tables[0], variables))
        if not values:
            raise LibertyError(f"{self.path}: {where} has no arc")
        return max(values)

    def arc_ps(self, cell, pin, related, table_kind, slew_ps, load_ff, when=None, timing_types=DELAY_TYPES):
        """Value of one table of the arc, e.g. cell_rise or fall_transition; several groups give the largest."""
        variables = {
            "input_net_transition": slew_ps / self.time_scale,
            "total_output_net_capacitance": load_ff / self.load_scale,
        }
        groups = self.timings(cell, pin, related, when=when)
        groups = [g for g in groups if g.attributes.get("timing_type", "combinational") in timing_types]
        return self.worst(groups, table_kind, variables, f"{cell} {related} to {pin}") * self.time_scale

    def delay_ps(self, cell, pin, related, edge, slew_ps, load_ff, when=None):
        """Delay of the output edge ('rise' or 'fall'); without when, the largest of every arc from related."""
        return self.arc_ps(cell, pin, related, f"cell_{edge}", slew_ps, load_ff, when)

    def transition_ps(self, cell, pin, related, edge, slew_ps, load_ff, when=None, timing_types=DELAY_TYPES):
        """Output transition of the edge, from the rise_transition or fall_transition tables."""
        return self.arc_ps(cell, pin, related, f"{edge}_transition", slew_ps, load_ff, when, timing_types)

    def constraint_ps(self, cell, pin, related, timing_type, edge, data_slew_ps, clock_slew_ps):
        """Constraint of pin's edge against related, e.g. setup_rising; several arcs give the largest."""
        variables = {
            "constrained_pin_transition": data_slew_ps / self.time_scale,
            "related_pin_transition": clock_slew_ps / self.time_scale,
        }
        groups = self.timings(cell, pin, related, timing_type=timing_type)
        return self.worst(groups, f"{edge}_constraint", variables, f"{cell} {timing_type} of {pin}") * self.time_scale


def normal(condition):
    return re.sub(r"\s+", "", condition)
