"""Checks of our OpenROAD platform views against the row template and the kit's technology LEF and Liberty."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from obt import liberty, template

ROOT = Path(__file__).resolve().parent.parent
PLATFORM_DIR = ROOT / "flow" / "platform"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_OPTIONS = ("x_offset", "x_pitch", "y_offset", "y_pitch")
OPTION = re.compile(r"-[A-Za-z_]\w*")

# blocks and where they may open; elsewhere the same keyword starts a statement (LAYER in a PORT)
LEF_BLOCKS = {"MACRO": {"LIBRARY"}, "SITE": {"LIBRARY"}, "UNITS": {"LIBRARY"}, "PROPERTYDEFINITIONS": {"LIBRARY"},
              "VIARULE": {"LIBRARY"}, "NONDEFAULTRULE": {"LIBRARY"}, "LAYER": {"LIBRARY", "NONDEFAULTRULE"},
              "VIA": {"LIBRARY", "NONDEFAULTRULE"}, "PIN": {"MACRO"}, "OBS": {"MACRO"}, "PORT": {"PIN"}}
# The kit's technology LEF closes ViaRULE via2Array with END viaTop2Array, so END names are
# held only for the blocks these checks read.
LEF_NAMED_ENDS = {"MACRO", "PIN", "SITE", "LAYER"}
LEF_GEOMETRY = {"SIZE", "ORIGIN", "FOREIGN", "RECT", "POLYGON"}
LEF_WORDS = {"BY", "N", "S", "E", "W", "FN", "FS", "FE", "FW"}

UNIT_BASES = {"time_unit": "s", "capacitive_load_unit": "f", "voltage_unit": "v", "current_unit": "a",
              "leakage_power_unit": "w", "pulling_resistance_unit": "ohm"}
PREFIXES = {"": 0, "k": 3, "M": 6, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NOMINALS = ("nom_voltage", "nom_temperature", "nom_process")
LIMIT_UNITS = {"max_transition": "time_unit", "max_capacitance": "capacitive_load_unit"}
# Flag a limit more than ten times off the kit's default: a unit mix-up shows as a factor of 1000,
# while real cells stay well inside ten.
LIMIT_FACTOR = Decimal(10)


class PlatformError(RuntimeError):
    def __init__(self, problems):
        self.problems = [problems] if isinstance(problems, str) else list(problems)
        super().__init__("\n".join(self.problems))


def _raise(problems):
    if problems:
        raise PlatformError(problems)


def um(value_nm):
    return Decimal(value_nm) / 1000


def number(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise PlatformError(f"{where}: {text!r} is not a number")
    return value


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"{path}: file missing")
    return path.read_text()


# LEF reader

@dataclass
class Statement:
    words: list
    where: str

    @property
    def key(self):
        return self.words[0].upper()


@dataclass
class Block:
    kind: str
    name: str
    where: str
    statements: list = field(default_factory=list)
    blocks: list = field(default_factory=list)

    def children(self, kind):
        return [block for block in self.blocks if block.kind == kind]

    def find(self, key):
        return [statement for statement in self.statements if statement.key == key]

    def walk(self):
        yield self
        for block in self.blocks:
            yield from block.walk()


def read_lef(path):
    name = Path(path).name
    root = Block("LIBRARY", name, name)
    stack, pending, start = [root], [], ""
    for line, raw in enumerate(_text(path).splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{name}:{line}"
        key = words[0].upper()
        opens = stack[-1].kind in LEF_BLOCKS.get(key, ()) and ";" not in words
        if pending and (opens or key == "END"):
            raise PlatformError(f"{start}: statement has no ';'")

        if key == "END":
            if words[1:] == ["LIBRARY"]:
                break
            if len(stack) == 1:
                raise PlatformError(f"{where}: {' '.join(words)} closes no block")
            block = stack.pop()
            if block.kind in LEF_NAMED_ENDS and words[1:] != [block.name]:
                raise PlatformError(f"{where}: {' '.join(words)} does not close {block.kind} {block.name}")
            continue

        if opens:
            block = Block(key, words[1] if len(words) > 1 else "", where)
            stack[-1].blocks.append(block)
            stack.append(block)
            continue

        for word in words:
            if not pending:
                start = where
            if word != ";":
                pending.append(word)
            elif not pending:
                raise PlatformError(f"{where}: empty statement")
            else:
                stack[-1].statements.append(Statement(pending, start))
                pending = []
    if pending:
        raise PlatformError(f"{start}: statement has no ';'")
    if len(stack) > 1:
        raise PlatformError(f"{stack[-1].where}: {stack[-1].kind} {stack[-1].name} has no END")
    return root


def _one(block, key):
    found = block.find(key)
    if len(found) != 1:
        raise PlatformError(f"{block.where}: {block.kind} {block.name} has {len(found)} {key} statements, need one")
    return found[0]


def _values(statement, count):
    values = statement.words[1:]
    if len(values) != count:
        raise PlatformError(f"{statement.where}: {statement.key} needs {count} values, has {' '.join(values)!r}")
    return values


def _size(block):
    size = _one(block, "SIZE")
    width, by, height = _values(size, 3)
    if by.upper() != "BY":
        raise PlatformError(f"{size.where}: cannot read {' '.join(size.words)!r}")
    return number(width, size.where), number(height, size.where)


# technology LEF

@dataclass(frozen=True)
class Rule:
    width: Decimal
    spacing: Decimal


@dataclass
class Tech:
    dbu: int
    grid: Decimal
    layers: dict


def _spacing(layer):
    """Spacing of two minimum-width wires on a long parallel run."""
    candidates = []
    for statement in layer.find("SPACING"):
        if len(statement.words) == 2:
            candidates.append(number(statement.words[1], statement.where))
    for statement in layer.find("SPACINGTABLE"):
        words = statement.words
        if len(words) < 3 or words[1].upper() != "PARALLELRUNLENGTH":
            raise PlatformError(f"{statement.where}: only a PARALLELRUNLENGTH spacing table can be read")
        if "WIDTH" not in words:
            raise PlatformError(f"{statement.where}: spacing table has no WIDTH row")
        runs = words.index("WIDTH") - 2
        first = words[words.index("WIDTH") + 2:words.index("WIDTH") + 2 + runs]
        if runs < 1 or len(first) != runs:
            raise PlatformError(f"{statement.where}: spacing table row is short")
        candidates.extend(number(value, statement.where) for value in first)
    if not candidates:
        raise PlatformError(f"{layer.where}: LAYER {layer.name} has no SPACING")
    return max(candidates)


def read_tech(path):
    lef = read_lef(path)
    units = lef.children("UNITS")
    if len(units) != 1:
        raise PlatformError(f"{lef.name}: {len(units)} UNITS blocks, need one")
    database = _one(units[0], "DATABASE")
    if len(database.words) != 3 or database.words[1].upper() != "MICRONS":
        raise PlatformError(f"{database.where}: cannot read {' '.join(database.words)!r}")
    dbu = number(database.words[2], database.where)
    if dbu <= 0 or dbu != dbu.to_integral_value():
        raise PlatformError(f"{database.where}: DATABASE MICRONS {dbu} is not a whole number")
    grid_statement = _one(lef, "MANUFACTURINGGRID")
    grid = number(_values(grid_statement, 1)[0], grid_statement.where)
    if grid <= 0:
        raise PlatformError(f"{grid_statement.where}: MANUFACTURINGGRID {grid} is not positive")

    layers = {}
    for layer in lef.children("LAYER"):
        kind = [statement.words[1:] for statement in layer.find("TYPE")]
        if kind == [["ROUTING"]]:
            width = _one(layer, "WIDTH")
            layers[layer.name] = Rule(number(_values(width, 1)[0], width.where), _spacing(layer))
    return Tech(int(dbu), grid, layers)


# macros of our LEF

@dataclass
class Pin:
    name: str
    use: str
    shapes: list


@dataclass
class Macro:
    name: str
    kind: tuple
    site: str
    width: Decimal
    height: Decimal
    origin: tuple
    pins: dict


def _shapes(port):
    layer, shapes = None, []
    for statement in port.statements:
        if statement.key == "LAYER":
            layer = _values(statement, 1)[0]
        elif statement.key == "RECT":
            words = statement.words[1:]
            if words[:1] == ["MASK"]:
                words = words[2:]
            if layer is None or len(words) != 4:
                raise PlatformError(f"{statement.where}: cannot read {' '.join(statement.words)!r}")
            x1, y1, x2, y2 = (number(word, statement.where) for word in words)
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif statement.key in ("POLYGON", "PATH", "VIA"):
            raise PlatformError(f"{statement.where}: {statement.key} shapes are not read by this check")
    return shapes


def macros(lefs):
    found = []
    for lef in lefs:
        for block in lef.children("MACRO"):
            origin = block.find("ORIGIN")
            origin = tuple(number(word, origin[0].where) for word in _values(origin[0], 2)) if origin else None
            site = block.find("SITE")
            pins = {}
            for pin in block.children("PIN"):
                use = pin.find("USE")
                pins[pin.name] = Pin(pin.name, _values(use[0], 1)[0].upper() if use else "SIGNAL",
                                     [shape for port in pin.children("PORT") for shape in _shapes(port)])
            found.append(Macro(block.name, tuple(_one(block, "CLASS").words[1:]),
                               _values(site[0], 1)[0] if site else None, *_size(block), origin, pins))
    if not found:
        raise PlatformError("the cell LEFs define no MACRO")
    return found


# checks of the LEF views

def check_site(lefs, name=template.SITE_NAME):
    sites = [block for lef in lefs for block in lef.children("SITE") if block.name == name]
    if len(sites) != 1:
        raise PlatformError(f"{len(sites)} SITE {name} definitions, need one")
    site, problems = sites[0], []
    if _one(site, "CLASS").words[1:] != ["CORE"]:
        problems.append(f"{site.where}: SITE {name} is not CLASS CORE")
    if _one(site, "SYMMETRY").words[1:] != ["Y"]:
        problems.append(f"{site.where}: SITE {name} is not SYMMETRY Y")
    width, height = _size(site)
    if (width, height) != (um(template.SITE), um(template.HEIGHT)):
        problems.append(f"{site.where}: SITE {name} is {width} by {height}, "
                        f"the template's is {um(template.SITE)} by {um(template.HEIGHT)}")
    _raise(problems)


def check_macros(lefs, site=template.SITE_NAME, tap="TAP"):
    problems = []
    for macro in macros(lefs):
        kind = ("CORE", "WELLTAP") if macro.name == tap else ("CORE",)
        if macro.kind != kind:
            problems.append(f"{macro.name}: CLASS {' '.join(macro.kind)}, need CLASS {' '.join(kind)}")
        if macro.site != site:
            problems.append(f"{macro.name}: SITE {macro.site}, need SITE {site}")
        if macro.width <= 0 or macro.width % um(template.SITE):
            problems.append(f"{macro.name}: width {macro.width} is not a whole number of {um(template.SITE)} sites")
        if macro.height != um(template.HEIGHT):
            problems.append(f"{macro.name}: height {macro.height}, the row is {um(template.HEIGHT)}")
        if macro.origin not in (None, (0, 0)):
            problems.append(f"{macro.name}: ORIGIN {macro.origin[0]} {macro.origin[1]}, need 0 0")
    _raise(problems)


def check_grid(lefs, tech):
    problems = []
    for lef in lefs:
        for block in lef.walk():
            for statement in block.statements:
                if statement.key == "DATABASE" and statement.words[2:] != [str(tech.dbu)]:
                    problems.append(f"{statement.where}: {' '.join(statement.words)}, "
                                    f"the technology LEF has DATABASE MICRONS {tech.dbu}")
                if statement.key not in LEF_GEOMETRY:
                    continue
                words = statement.words[2:] if statement.key == "FOREIGN" else statement.words[1:]
                if words[:1] == ["MASK"]:
                    words = words[2:]
                for word in words:
                    if word.upper() in LEF_WORDS:
                        continue
                    value = number(word, statement.where)
                    if (value * tech.dbu) % 1:
                        problems.append(f"{statement.where}: {statement.key} {word} is finer than "
                                        f"DATABASE MICRONS {tech.dbu}")
                    elif value % tech.grid:
                        problems.append(f"{statement.where}: {statement.key} {word} is off the "
                                        f"{tech.grid} um manufacturing grid")
    _raise(problems)


# tracks and supply grid of the flow

def _commands(path):
    """(where, words) of each Tcl command line; braced words are kept whole."""
    name = Path(path).name
    lines = _text(path).replace("\\\n", " ").splitlines()
    for line, raw in enumerate(lines, 1):
        if raw.strip() and not raw.strip().startswith("#"):
            yield f"{name}:{line}", re.findall(r"\{[^{}]*\}|\S+", raw)


def _options(words, where):
    options, i = {}, 0
    while i < len(words):
        option = words[i]
        if not OPTION.fullmatch(option):
            raise PlatformError(f"{where}: cannot read {option!r}")
        value = None
        if i + 1 < len(words) and not OPTION.fullmatch(words[i + 1]):
            value = words[i + 1]
            i += 1
        options[option[1:]] = value
        i += 1
    return options


def read_tracks(path=PLATFORM_DIR / "make_tracks.tcl"):
    tracks, loop = {}, None
    for where, words in _commands(path):
        if words[0] == "foreach" and len(words) == 4 and words[3] == "{":
            loop = (words[1], words[2].strip("{}").split())
        elif words == ["}"] and loop:
            loop = None
        elif words[0] == "make_tracks" and len(words) > 1:
            layers = loop[1] if loop and words[1] == f"${loop[0]}" else [words[1]]
            if words[1].startswith("$") and layers == [words[1]]:
                raise PlatformError(f"{where}: {words[1]} is not a loop variable")
            options = _options(words[2:], where)
            missing = [option for option in TRACK_OPTIONS if options.get(option) is None]
            if missing:
                raise PlatformError(f"{where}: make_tracks without {', '.join('-' + m for m in missing)}")
            for layer in layers:
                if layer in tracks:
                    raise PlatformError(f"{where}: second make_tracks for {layer}")
                tracks[layer] = {option: number(options[option], where) for option in TRACK_OPTIONS}
        else:
            raise PlatformError(f"{where}: cannot read {' '.join(words)!r}")
    if loop:
        raise PlatformError(f"{Path(path).name}: foreach {loop[0]} is not closed")
    return tracks


def check_tracks(tracks, tech):
    expected = {"x_offset": um(template.M2_OFFSET), "x_pitch": um(template.M2_PITCH),
                "y_offset": um(template.M1_OFFSET), "y_pitch": um(template.M1_PITCH)}
    problems = []
    for layer in TRACK_LAYERS:
        if layer not in tracks:
            problems.append(f"{layer}: no tracks")
            continue
        if layer not in tech.layers:
            problems.append(f"{layer}: not a routing layer of the technology LEF")
            continue
        rule = tech.layers[layer]
        for option, value in tracks[layer].items():
            if value != expected[option]:
                problems.append(f"{layer}: -{option} {value}, the template's is {expected[option]}")
            if value % tech.grid:
                problems.append(f"{layer}: -{option} {value} is off the {tech.grid} um manufacturing grid")
            if option.endswith("pitch") and value < rule.width + rule.spacing:
                problems.append(f"{layer}: -{option} {value} is tighter than WIDTH {rule.width} "
                                f"+ SPACING {rule.spacing}")
    _raise(problems)


def read_pdn(path=PLATFORM_DIR / "pdn.tcl"):
    """(layer, width) of the one -followpins stripe, which draws the cells' rails."""
    rails = []
    for where, words in _commands(path):
        if words[0] != "add_pdn_stripe":
            continue
        options = _options(words[1:], where)
        if "followpins" in options:
            if not options.get("layer") or not options.get("width"):
                raise PlatformError(f"{where}: followpins stripe without -layer and -width")
            rails.append((options["layer"], number(options["width"], where)))
    if len(rails) != 1:
        raise PlatformError(f"{Path(path).name}: {len(rails)} -followpins stripes, need one")
    return rails[0]


def check_rail_stripe(rail):
    # the cells' own rails are held to the template by obt.check, and their LEF to the layout by sign-off
    layer, width = rail
    if (layer, width) != ("Metal1", um(template.RAIL_WIDTH)):
        raise PlatformError(f"pdn.tcl: followpins rails are {width} um on {layer}, "
                            f"the template's are {um(template.RAIL_WIDTH)} um on Metal1")


# Liberty

def read_liberty(path):
    try:
        return liberty.parse(_text(path))
    except liberty.LibertyError as error:
        raise PlatformError(f"{Path(path).name}: {error}") from None


def unit(library, attribute):
    """(SI value, text) of a Liberty unit attribute."""
    name = library.args[0]
    if attribute == "capacitive_load_unit":
        entries = library.complex.get(attribute, [])
        if len(entries) > 1 or any(len(entry) != 2 for entry in entries):
            raise PlatformError(f"{name}: cannot read {attribute} {entries}")
        text = "".join(entries[0]) if entries else None
    else:
        text = library.attributes.get(attribute)
    if text is None:
        raise PlatformError(f"{name}: no {attribute}")
    base = UNIT_BASES[attribute]
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([kMmunpf]?)((?i:{base}))\s*", text)
    if not match:
        raise PlatformError(f"{name}: cannot read {attribute} {text!r}")
    return number(match.group(1), f"{name} {attribute}").scaleb(PREFIXES[match.group(2)]), text


def _limits(group, path=""):
    for key, value in group.attributes.items():
        kind = key.removeprefix("default_")
        if kind in LIMIT_UNITS:
            yield f"{path}{key}", kind, value
    for child in group.groups:
        yield from _limits(child, f"{path}{child.kind} {','.join(child.args)}: ")


def _attribute(library, attribute):
    if attribute not in library.attributes:
        raise PlatformError(f"{library.args[0]}: no {attribute}")
    return number(library.attributes[attribute], f"{library.args[0]} {attribute}")


def check_liberty(ours_path, kit_path):
    ours, kit = read_liberty(ours_path), read_liberty(kit_path)
    name, problems = ours.args[0], []
    for attribute in UNIT_BASES:
        our_unit, kit_unit = unit(ours, attribute), unit(kit, attribute)
        if our_unit[0] != kit_unit[0]:
            problems.append(f"{name}: {attribute} {our_unit[1]}, the kit's is {kit_unit[1]}")

    for attribute in NOMINALS:
        mine, theirs = (_attribute(library, attribute) for library in (ours, kit))
        if mine != theirs:
            problems.append(f"{name}: {attribute} {mine}, the kit's is {theirs}")

    for where, kind, text in _limits(ours):
        reference = kit.attributes.get(f"default_{kind}")
        if reference is None:
            raise PlatformError(f"{kit.args[0]}: no default_{kind} to compare {where} with")
        scale = LIMIT_UNITS[kind]
        mine = number(text, f"{name} {where}") * unit(ours, scale)[0]
        theirs = number(reference, f"{kit.args[0]} default_{kind}") * unit(kit, scale)[0]
        if not theirs <= mine * LIMIT_FACTOR or not mine <= theirs * LIMIT_FACTOR:
            problems.append(f"{name}: {where} {text} is more than {LIMIT_FACTOR} times off "
                            f"the kit's default_{kind} {reference}")
    _raise(problems)


def our_liberty(corner):
    return ROOT / "views" / "lib" / f"obt_{corner}.lib"


def kit_liberty(corner, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PlatformError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT_LIB.format(corner=corner)


# platform.tcl

def read_platform(path=PLATFORM_DIR / "platform.tcl", pdk_root=None):
    """The platform array of platform.tcl as evaluated by tclsh, each value a list."""
    _text(path)
    script = (f"source {{{Path(path).resolve()}}}\n"
              "foreach key [lsort [array names platform]] {\n"
              "    foreach item $platform($key) { puts \"$key\\t$item\" }\n"
              "}\n")
    env = dict(os.environ, **({"PDK_ROOT": str(pdk_root)} if pdk_root else {}))
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=env, timeout=60)
    except FileNotFoundError:
        raise PlatformError("tclsh is not installed") from None
    if result.returncode:
        raise PlatformError(f"{Path(path).name}: {result.stderr.strip() or result.stdout.strip()}")
    platform = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("\t")
        platform.setdefault(key, []).append(value)
    return platform
