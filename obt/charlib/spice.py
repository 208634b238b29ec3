"""Corners, netlists, decks and ngspice runs of the characteriser."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/obt.limits.toml"
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# A hung run is an error; a healthy one of ours takes seconds.
NGSPICE_SECONDS = 900


class CharError(Exception):
    """A failed measurement, named by cell, arc, corner and point."""

    def __init__(self, cell, arc, corner, point, message):
        super().__init__(f"{cell} {arc} {corner} {point}: {message}")
        self.cell, self.arc, self.corner, self.point, self.message = cell, arc, corner, point, message

    def __reduce__(self):
        return CharError, (self.cell, self.arc, self.corner, self.point, self.message)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str

    def header(self):
        models = kit_root() / "libs.tech/ngspice/models"
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])

    def options(self):
        # the options of the sign-off arc decks, abstol scaled with the supply as there
        return (".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 "
                f"abstol={self.vdd * 1e-9:.3g}")


def corners(path=LIMITS):
    """The library's corners, from the locked specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError("-", "-", "-", "-", f"cannot read corners from {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except KeyError as error:
            raise CharError("-", "-", "-", "-", f"{path}: a corner lacks {error}") from None
    if not found:
        raise CharError("-", "-", "-", "-", f"{path} names no corner")
    return found


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    text: str
    path: Path


def load_netlist(cell, path):
    """The .subckt of cell in path, checked line by line; anything unexpected is an error."""
    path = Path(path)
    fail = lambda message: CharError(cell, "netlist", "-", "-", message)  # noqa: E731
    try:
        raw = path.read_text()
    except OSError as error:
        raise fail(f"{path}: {error.strerror}") from None

    lines = []
    for line in raw.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell), None)
    if start is None:
        raise fail(f"no .subckt {cell} in {path}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise fail(f".subckt {cell} in {path} has no .ends")

    ports = tuple(lines[start].split()[2:])
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "M":
            # a schematic's MOS lines name the kit's subcircuits
            words[0] = "X" + words[0]
            kind = "X"
        if kind == "X":
            model = next((w for w in reversed(words) if "=" not in w), "")
            if model not in DEVICE_MODELS or len(words) < 6:
                raise fail(f"{path}: device line not handled: {line.strip()}")
        elif kind in "CR":
            element = "capacitor" if kind == "C" else "resistor"
            if len(words) != 4:
                raise fail(f"{path}: {element} line not handled: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise fail(f"{path}: {element} value not a number: {line.strip()}") from None
            if value < 0:
                raise fail(f"{path}: negative {element}: {line.strip()}")
        else:
            raise fail(f"{path}: element line not handled: {line.strip()}")
        body.append(" ".join(words))
    if not body:
        raise fail(f".subckt {cell} in {path} is empty")
    text = "\n".join([f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"])
    return Netlist(cell, ports, text, path)


def pwl(initial, edges):
    """Straight ramps; each edge is (time of its 50% point, level, full ramp time), in seconds and volts."""
    points = [(0.0, initial)]
    level = initial
    for t50, new, ramp in sorted(edges):
        if new == level:
            continue
        start, end = t50 - ramp / 2, t50 + ramp / 2
        if start <= points[-1][0]:
            raise ValueError(f"edge at {t50 * 1e12:.1f} ps overlaps the one before")
        points += [(start, level), (end, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def transient(stop, maxstep, vectors, extra=()):
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {maxstep / 4:.4e} {stop * 1.001 + 1e-12:.6e} 0 {maxstep:.4e}",
        f"wrdata wave.txt {' '.join(vectors)}",
        *extra,
    ]


def deck(title, corner, netlist, body, control):
    """A deck; with control None it has no control block, for a session to drive."""
    block = [] if control is None else [".control", *control, "quit", ".endc"]
    return "\n".join([f"* {title}", corner.header(), netlist.text, *body, corner.options(), *block, ".end", ""])


def prepare(folder, text):
    """A fresh run folder holding the deck and a one-thread .spiceinit; the environment for ngspice."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)

    # ngspice sizes its OpenMP pool from num_threads and ignores OMP_NUM_THREADS
    init = kit_root() / "libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


ERRORS = re.compile(r"^\s*(Error|.*timestep too small|.*singular matrix)", re.M | re.I)


def run(folder, text, where, waves=True, errors=True):
    """Runs a deck in its own folder on one thread; returns its waveforms by vector name, else its output.

    With errors False, error lines in the output are left to the caller (a measure that found no edge)."""
    folder = Path(folder)
    try:
        environment = prepare(folder, text)
    except OSError as error:
        raise CharError(*where, f"cannot set up {folder}: {error}") from None
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise CharError(*where, "ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CharError(*where, f"ngspice ran longer than {NGSPICE_SECONDS} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError(*where, f"ngspice exit {done.returncode}, see {folder / 'run.log'}")
    if errors and ERRORS.search(done.stdout + done.stderr):
        raise CharError(*where, f"ngspice reported an error, see {folder / 'run.log'}")
    if not waves:
        return done.stdout
    try:
        return read_waves(folder / "wave.txt")
    except ValueError as error:
        raise CharError(*where, f"{error}, see {folder}") from None


class Session:
    """One ngspice process on one thread that loads a deck once and runs many transients of it.

    Each run alters sources, simulates and writes its waveforms, so the model cards are read only once."""

    def __init__(self, folder, text, where):
        self.folder = Path(folder)
        try:
            environment = prepare(self.folder, text)
        except OSError as error:
            raise CharError(*where, f"cannot set up {self.folder}: {error}") from None
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharError(*where, "ngspice is not installed") from None
        self.runs = 0
        self.log = open(self.folder / "run.log", "w")
        self.command(["source deck.sp"], where)

    def command(self, lines, where):
        marker = f"@@done {self.runs} {len(lines)}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharError(*where, f"ngspice has ended, see {self.folder / 'run.log'}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise CharError(*where, f"ngspice ended during a run, see {self.folder / 'run.log'}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        if ERRORS.search(text):
            raise CharError(*where, f"ngspice reported an error, see {self.folder / 'run.log'}")
        return text

    def transient(self, alters, stop, maxstep, vectors, where):
        self.runs += 1
        name = f"wave{self.runs}.txt"
        lines = [f"alter @{source}[pwl] = [ {' '.join(f'{v:.6e}' for v in values)} ]" for source, values in alters]
        lines += [line.replace("wave.txt", name) for line in transient(stop, maxstep, vectors)]
        self.command(lines, where)
        try:
            return read_waves(self.folder / name)
        except ValueError as error:
            raise CharError(*where, f"{error}, see {self.folder}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def pwl_points(initial, edges):
    """The corner points of pwl() as one flat list."""
    text = pwl(initial, edges)
    return [float(word) for word in text[4:-1].split()]


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printed(text, names):
    """Values that ngspice's print wrote as 'name = value'; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{name} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ValueError(f"no waveform file {Path(path).name}") from None
    if len(lines) < 3:
        raise ValueError(f"{Path(path).name} holds no waveform")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{Path(path).name} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise ValueError(f"{Path(path).name} line {number}: not a number") from None
    waves = dict(zip((name.lower() for name in names), columns))
    waves["time"] = columns[0]
    return waves
