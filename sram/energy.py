"""Switched energy by net of the extracted macro, from measured waveforms and kit capacitances."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sram import dose
from sram.edges import spice_number
from sram.stimulus import CYCLE


class EnergyError(Exception):
    pass


HYSTERESIS = 0.02  # V, smallest excursion counted as a transition
CYCLES = 9
FIRST_CYCLE = 1  # cycle 0 is the idle start
WAVEFORM_STEP = 50e-12
MACRO = "preserve_sram"
WRITE_PIN = "we"
RAILS = ("0", "gnd")
SOURCES = ("supply", "pins", "fixture")


# RAW FILES

def read_raw(path):
    """Names and columns of an ngspice binary raw file of a transient."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise EnergyError(f"cannot read {path}: {error.strerror}") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise EnergyError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise EnergyError(f"{path}: variable line not understood: {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EnergyError(f"{path}: header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise EnergyError(f"{path}: complex data, a transient was expected")
    if len(names) != count:
        raise EnergyError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise EnergyError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected "
                          f"for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(values)):
        raise EnergyError(f"{path}: fewer than 2 points or a value that is not finite")
    if np.any(np.diff(values[:, 0]) < 0):
        raise EnergyError(f"{path}: {names[0]} does not increase")
    return [plain_name(name) for name in names], values


def plain_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


# TRANSITIONS

def rises(time, values, hysteresis=HYSTERESIS):
    """Time and height of every rise, with excursions below the hysteresis ignored. A rise is
    timed where it crosses its own midpoint, since its low point can sit anywhere on a flat."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise EnergyError("a waveform needs matching time and value arrays of 2 points or more")
    if not np.all(np.isfinite(values)):
        raise EnergyError("a waveform holds a value that is not finite")
    if hysteresis <= 0:
        raise EnergyError(f"hysteresis {hysteresis} V must be positive")
    if np.ptp(values) < hysteresis:
        return np.empty(0), np.empty(0)

    # Only the turning points can be extremes, so the search runs over them alone.
    slope = np.sign(np.diff(values))
    nonzero = np.flatnonzero(slope)
    turns = nonzero[1:][slope[nonzero[1:]] != slope[nonzero[:-1]]]
    candidates = np.unique(np.concatenate(([0], turns, [len(values) - 1])))

    starts, heights = [], []
    low = high = candidates[0]
    direction = 0
    for index in candidates[1:]:
        value = values[index]
        if direction == 0:
            high = index if value > values[high] else high
            low = index if value < values[low] else low
            if values[high] - values[low] >= hysteresis:
                direction = 1 if high > low else -1
        elif direction == 1:
            if value > values[high]:
                high = index
            elif values[high] - value >= hysteresis:
                starts.append(midpoint_time(time, values, low, high))
                heights.append(values[high] - values[low])
                direction, low = -1, index
        else:
            if value < values[low]:
                low = index
            elif value - values[low] >= hysteresis:
                direction, high = 1, index
    if direction == 1:
        starts.append(midpoint_time(time, values, low, high))
        heights.append(values[high] - values[low])
    return np.array(starts), np.array(heights)


def midpoint_time(time, values, low, high):
    middle = (values[low] + values[high]) / 2
    return time[low + int(np.argmax(values[low:high + 1] >= middle))]


@dataclass
class Activity:
    rise: dict  # cycle kind to volts of rise per cycle
    count: dict  # cycle kind to rising edges per cycle
    swing: float  # mean height of a rise, V


def activity(time, values, kinds, hysteresis=HYSTERESIS, period=CYCLE):
    """Rise per cycle and edge count of one net, per kind of cycle (index: kind)."""
    starts, heights = rises(time, values, hysteresis)
    totals = {kind: 0.0 for kind in set(kinds.values())}
    counts = dict(totals)
    cycles = {kind: sum(1 for value in kinds.values() if value == kind) for kind in totals}
    for start, height in zip(starts, heights):
        kind = kinds.get(int(start // period))
        if kind is None:
            continue
        totals[kind] += height
        counts[kind] += 1
    edges = sum(counts.values())
    swing = sum(totals.values()) / edges if edges else 0.0
    return Activity({kind: totals[kind] / cycles[kind] for kind in totals},
                    {kind: counts[kind] / cycles[kind] for kind in counts}, swing)


def cycle_kinds(time, write_enable, vdd, first, cycles, period=CYCLE):
    """Write or read for each counted cycle, from the write enable pin at mid cycle."""
    kinds = {}
    for cycle in range(first, cycles):
        middle = (cycle + 0.5) * period
        if middle > time[-1]:
            raise EnergyError(f"the run ends at {time[-1] * 1e9:.1f} ns, before cycle {cycle} is over")
        kinds[cycle] = "write" if np.interp(middle, time, write_enable) > vdd / 2 else "read"
    if set(kinds.values()) != {"read", "write"}:
        raise EnergyError(f"cycles {first} to {cycles - 1} hold no read or no write")
    return kinds


# UNIT CAPACITANCES

@dataclass(frozen=True)
class Units:
    gate_area: float  # F/m2
    gate_width: float  # F/m
    junction_area: float  # F/m2
    junction_perimeter: float  # F/m
    edge_width: float  # F/m, gate-edge junction and overlap seen from a drain or source


GATE_SHAPES = [(1.0, 0.13), (4.0, 0.13), (1.0, 0.5), (2.0, 1.0), (4.0, 0.5)]  # um
JUNCTION_SHAPES = [(1.0, 0.2, 1.0), (1.0, 1.0, 1.0), (1.0, 0.2, 6.0), (3.0, 0.5, 3.0),
                   (0.5, 2.0, 10.0)]  # width um, area um2, perimeter um
JUNCTION_LENGTH = 0.13
RAMP = (0.1e-9, 1.1e-9, 3.0e-9)  # start, end, stop


def characterisation_deck(header):
    ramp = (f"PWL(0 0 {RAMP[0]:g} 0 {RAMP[1]:g} {{vdd}} {RAMP[2]:g} {{vdd}})")
    lines = ["unit gate and junction capacitance of the kit's lv devices",
             f".include {header}",
             "VHIGH high 0 {vdd}"]
    names = []

    # GATE
    for kind, model, rail in (("n", dose.NMOS, "0"), ("p", dose.PMOS, "high")):
        for index, (width, length) in enumerate(GATE_SHAPES):
            name = f"g{kind}{index}"
            lines += [f"V{name} {name} 0 {ramp}",
                      f"X{name} {rail} {name} {rail} {rail} {model} w={width}u l={length}u"]
            names.append(name)

    # JUNCTION
    for kind, model, rail in (("n", dose.NMOS, "0"), ("p", dose.PMOS, "high")):
        for index, (width, area, perimeter) in enumerate(JUNCTION_SHAPES):
            name = f"j{kind}{index}"
            lines += [f"V{name} {name} 0 {ramp}",
                      f"X{name} {name} {rail} {rail} {rail} {model} w={width}u "
                      f"l={JUNCTION_LENGTH}u ad={area}p as={area}p pd={perimeter}u ps={perimeter}u"]
            names.append(name)

    lines += [".control", "set num_threads=1", f"tran 1p {RAMP[2]:g}"]
    for name in names:
        lines += [f"meas tran q_{name} integ i(v{name}) from=0 to={RAMP[2]:g}",
                  f"echo charge {name} $&q_{name}"]
    lines += ["let level = v(high)[0]", "echo volts $&level", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def fit_units(charges, volts):
    """Least-squares unit capacitances of one device kind from its measured charges."""
    def solve(rows, values, what):
        matrix = np.array(rows, dtype=float)
        capacitance = np.array(values, dtype=float) / volts
        solution, *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
        misfit = np.max(np.abs(matrix @ solution - capacitance) / capacitance)
        if np.any(solution < 0) or misfit > 0.1:
            raise EnergyError(f"{what} capacitance is not linear in the shape (worst misfit "
                              f"{misfit:.1%}, coefficients {solution})")
        return solution, misfit

    gate, gate_misfit = solve([[w * l * 1e-12, w * 1e-6] for w, l in GATE_SHAPES],
                              charges["g"], "gate")
    junction, junction_misfit = solve(
        [[area * 1e-12, perimeter * 1e-6, width * 1e-6] for width, area, perimeter in JUNCTION_SHAPES],
        charges["j"], "junction")
    return Units(*gate, *junction), max(gate_misfit, junction_misfit)


def characterise(header, work, environment):
    work.mkdir(parents=True, exist_ok=True)
    text, names = characterisation_deck(header.resolve())
    deck = work / "units.sp"
    deck.write_text(text)
    output, seconds = run_ngspice(deck, work, environment)

    charges = {}
    volts = None
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "charge":
            charges[parts[1]] = parts[2]
        elif len(parts) == 2 and parts[0] == "volts":
            volts = parts[1]
    missing = [name for name in names if name not in charges]
    if missing or volts is None:
        raise EnergyError(f"{deck}: no measured charge for {' '.join(missing) or 'the ramp level'}")
    try:
        values = {name: -float(charges[name]) for name in names}
        volts = float(volts)
    except ValueError:
        raise EnergyError(f"{deck}: a measured charge is not a number") from None
    if volts <= 0 or any(value <= 0 for value in values.values()):
        raise EnergyError(f"{deck}: a ramp drew no charge")

    units, worst = {}, 0.0
    for kind in ("n", "p"):
        split = {part: [values[f"{part}{kind}{index}"] for index in range(len(shapes))]
                 for part, shapes in (("g", GATE_SHAPES), ("j", JUNCTION_SHAPES))}
        units["nmos" if kind == "n" else "pmos"], misfit = fit_units(split, volts)
        worst = max(worst, misfit)
    return units, worst, seconds


# NETLIST

def kit_defaults(header):
    """The kit's z1, z2 and wmin, which set a device's junctions when none are given."""
    found = {}
    for path, text in dose.model_files(header):
        for kind, model in dose.KIT_MODELS.items():
            match = re.search(rf"^\.subckt\s+{model}\s[^\n]*\n((?:\+[^\n]*\n)+)", text, re.I | re.M)
            if match and kind not in found:
                pairs = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
                try:
                    found[kind] = {key: spice_number(pairs[key]) for key in ("z1", "z2", "wmin")}
                except (KeyError, ValueError):
                    raise EnergyError(f"{path}: {model} has no plain z1, z2 and wmin") from None
    missing = [model for kind, model in dose.KIT_MODELS.items() if kind not in found]
    if missing:
        raise EnergyError(f"{header} reaches no subcircuit {' or '.join(missing)}")
    return found


def parameters_of(tail, where):
    values = {}
    for token in tail:
        name, _, value = token.partition("=")
        if not value:
            continue
        try:
            values[name.lower()] = spice_number(value)
        except ValueError:
            raise EnergyError(f"{where}: {token} is not a plain number") from None
    return values


def junctions(parameters, defaults, where):
    """Drain and source junction area and perimeter, worked out as the kit's subcircuit does."""
    if "w" not in parameters or "l" not in parameters:
        raise EnergyError(f"{where}: device without w and l")
    width = parameters["w"]
    fingers = parameters.get("ng", 1.0)
    if parameters.get("as", 0.0) > 1e-50:
        return ((parameters.get("ad", 0.0), parameters.get("pd", 0.0)),
                (parameters["as"], parameters.get("ps", 0.0)))

    # The kit fills in both sides whenever as is zero, even when ad is given.
    z1, z2, wmin = defaults["z1"], defaults["z2"], defaults["wmin"]
    finger = max(width / fingers, wmin)
    if round(fingers) % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return (area, perimeter), (area, perimeter)
    source = (finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
              2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2))
    drain = (finger * z2 / 2 * fingers, (finger + z2) * fingers)
    return drain, source


@dataclass
class NetLoad:
    wire: float = 0.0
    gate: float = 0.0
    junction: float = 0.0
    couplings: dict = field(default_factory=dict)  # other net to the wiring capacitance to it

    @property
    def total(self):
        return self.wire + self.gate + self.junction


def net_loads(flat, units, defaults):
    """Wire, gate and junction capacitance on each net of a flat netlist, in farads."""
    loads = {}

    def load(net):
        return loads.setdefault(net.lower(), NetLoad())

    for element in flat.elements:
        if element.letter == "c":
            # A coupling capacitor is charged in full from either side, as if the other stood still.
            try:
                value = spice_number(element.tail[0])
            except ValueError:
                raise EnergyError(f"{element.where}: capacitor value {element.tail[0]} is not a plain number") from None
            first, second = (net.lower() for net in element.nodes)
            for net, other in ((first, second), (second, first)):
                load(net).wire += value
                load(net).couplings[other] = load(net).couplings.get(other, 0.0) + value
            continue
        if element.letter == "r" or not element.kind:
            if element.letter == "x":
                raise EnergyError(f"{element.where}: {element.tail[0]} {element.dotted} is not "
                                  "flattened to kit devices")
            for net in element.nodes:
                load(net)
            continue

        parameters = parameters_of(element.tail[1:], element.where)
        unit = units[element.kind]
        copies = element.multiplier
        drain_net, gate_net, source_net, _ = element.nodes
        width, length = parameters["w"], parameters["l"]
        drain, source = junctions(parameters, defaults[element.kind], element.where)

        if not (gate_net == drain_net == source_net):
            load(gate_net).gate += copies * (unit.gate_area * width * length + unit.gate_width * width)
        for net, (area, perimeter) in ((drain_net, drain), (source_net, source)):
            load(net).junction += copies * (unit.junction_area * area
                                            + unit.junction_perimeter * perimeter
                                            + unit.edge_width * width)
    return loads


# DECKS

def top_level_lines(path):
    """Element and include lines of a deck outside its subcircuits and control blocks."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"cannot read {path}: {error}") from None
    depth = 0
    lines = []
    try:
        for line in dose.logical_lines(text, str(path)):
            keyword = line.text.split(None, 1)[0].lower()
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            elif depth == 0:
                lines.append(line)
    except dose.DoseError as error:
        raise EnergyError(str(error)) from None
    return lines


def has_control(path):
    return any(line.split(None, 1)[0].lower() == ".control"
               for line in Path(path).read_text().splitlines() if line.strip())


def expand_path(text):
    return Path(os.path.expandvars(text.strip().strip("'\"")))


@dataclass
class Bench:
    files: list  # netlist files of the project, nested ones too
    direct: list  # the files among them that the deck itself includes
    control: Path  # the included file that holds the bench's control block
    currents: list  # sources whose current the control block reads


def read_bench(deck, root):
    """The project's files that the bench includes, and the one that holds its control block."""
    files, direct, control = [], [], None
    pdk = os.environ.get("PDK_ROOT")

    def visit(path, top):
        nonlocal control
        for line in top_level_lines(path):
            tokens = line.text.split()
            if tokens[0].lower() != ".include" or len(tokens) < 2:
                continue
            target = expand_path(tokens[1])
            target = target if target.is_absolute() else root / target
            if not target.is_file():
                raise EnergyError(f"{line.where}: included file {target} does not exist")
            # The run folder's cells.spice carries the kit cells that the bench uses.
            if pdk and str(target.resolve()).startswith(str(Path(pdk).resolve())):
                continue
            if has_control(target):
                if control is not None:
                    raise EnergyError(f"{deck} includes two control blocks ({control}, {target})")
                control = target
            else:
                files.append(target)
                if top:
                    direct.append(target)
                visit(target, False)

    visit(Path(deck), True)
    if control is None:
        raise EnergyError(f"{deck} includes no file with a control block")
    currents = sorted(set(re.findall(r"\bi\((\w+)\)", control.read_text(), re.I)))
    return Bench(files, direct, control, [name.lower() for name in currents])


def locate_run(run):
    """Folder of the signoff run's bench that holds cells.spice, and its header text."""
    run = Path(run)
    found = sorted(run.rglob("cells.spice"))
    if len(found) != 1:
        raise EnergyError(f"{run}: {len(found)} cells.spice files, one signoff bench run expected")
    folder = found[0].parent
    header = folder / "header.spice"
    if header.is_file():
        return folder, header.read_text()

    # A run folder without header.spice has the header at the top of run.sp.
    deck = folder / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError:
        raise EnergyError(f"{folder}: neither header.spice nor run.sp") from None
    for number, line in enumerate(lines):
        if re.match(r"\s*\.include\s+['\"]?cells\.spice", line, re.I):
            return folder, "\n".join(lines[1:number]) + "\n"
    raise EnergyError(f"{deck}: no .include of cells.spice after the header")


def header_vdd(header_text):
    match = re.search(r"^\s*\.param\s+.*?\bvdd\s*=\s*(\S+)", header_text, re.I | re.M)
    if not match:
        raise EnergyError("the run's header sets no vdd parameter")
    return spice_number(match.group(1))


def bench_library(cells, bench):
    """Flat netlist of the bench's top level, and the model of each top-level instance."""
    elements, instances = [], []
    for path in bench.files:
        for line in top_level_lines(path):
            letter = line.text[0].lower()
            if letter in "xrc":
                elements.append(line.text)
            if letter == "x":
                tokens = dose.split_tokens(line)
                plain = [token for token in tokens if not dose.is_parameter(token)]
                instances.append((plain[0], plain[-1]))
    if not elements:
        raise EnergyError("the bench's files place no instance")
    top = ".subckt energy_bench\n" + "\n".join(elements) + "\n.ends energy_bench\n"
    try:
        library = dose.read_library([Path(cells)] + list(bench.files) + [top])
        return dose.flatten(library, "energy_bench"), instances
    except dose.DoseError as error:
        raise EnergyError(str(error)) from None


def classify(flat, instances, macro):
    """Supply, pins or fixture for every net, by what charges it."""
    duts = [name for name, model in instances if model.lower() == macro.lower()]
    if len(duts) != 1:
        raise EnergyError(f"the bench places {len(duts)} instances of {macro}, one expected")
    dut = duts[0].lower()

    # A port of the macro is charged from VDD when a channel inside the macro drives it.
    ports, driven = set(), set()
    for element in flat.elements:
        if element.path[0] != dut:
            continue
        ports.update(net.lower() for net in element.nodes if "." not in net)
        if element.kind:
            driven.update((element.nodes[0].lower(), element.nodes[2].lower()))

    def source(net):
        if net.startswith(dut + "."):
            return "supply"
        if net in ports:
            return "supply" if net in driven else "pins"
        return "fixture"

    return source


def waveform_deck(header, cells, bench, tstop, nets, raw):
    lines = ["energy waveforms of the power sequence on the extracted macro",
             header.rstrip(),
             f".include {cells}"]
    for path in bench.direct:
        lines.append(f".include {path}")
    for line in top_level_lines(bench.control):
        if line.text[0].lower() in "vrcx" or line.text.lower().startswith((".csparam", ".param", ".ic")):
            lines.append(line.text)
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"save v({net})" for net in nets]
    lines += [f"save i({name})" for name in bench.currents]
    lines += [f"tran {WAVEFORM_STEP:g} {tstop:g} 0 {WAVEFORM_STEP:g}",
              f"write {raw}",
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, work, environment):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=environment["cwd"],
                                env=environment["env"], capture_output=True, text=True)
    except OSError as error:
        raise EnergyError(f"cannot start ngspice: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EnergyError(f"ngspice stopped with status {result.returncode} on {deck}, see {log}")
    for pattern in ("timestep too small", "simulation interrupted", "error"):
        for line in (result.stdout + result.stderr).splitlines():
            if pattern in line.lower() and "no error" not in line.lower():
                raise EnergyError(f"{log}: {line.strip()}")
    return result.stdout, seconds


# TABLE

# Nets that the eight bit slices, the two columns of a bit, the 16 rows and the 16 row drivers
# repeat. Each pattern folds its copies into one row.
REPEATS = [
    (re.compile(r"(?<=\.)xbit\d+(?=\.)"), "xbit*"),
    (re.compile(r"\.(?:xio\.xcol_|xodd\.)"), ".{xio.xcol_,xodd.}"),
    (re.compile(r"(?<=[.}])(qb?)\d+$"), r"\1*"),
    (re.compile(r"(?<=\.)wl\d+$"), "wl*"),
    (re.compile(r"(?<=\.)xrd\d+(?=\.)"), "xrd*"),
]


def group_name(net):
    for pattern, replacement in REPEATS:
        net = pattern.sub(replacement, net)
    return net


@dataclass
class Row:
    name: str
    source: str
    count: int = 0
    capacitance: float = 0.0  # F, summed over the members
    parts: dict = field(default_factory=lambda: {"wire": 0.0, "gate": 0.0, "junction": 0.0})
    rise: dict = field(default_factory=lambda: {"read": 0.0, "write": 0.0})  # V a cycle, summed
    edges: dict = field(default_factory=lambda: {"read": 0.0, "write": 0.0})  # a cycle, summed
    power: float = 0.0  # W, summed
    power_by_kind: dict = field(default_factory=lambda: {"read": 0.0, "write": 0.0})  # W, summed

    @property
    def mean_capacitance(self):
        return self.capacitance / self.count

    @property
    def swing(self):
        edges = sum(self.edges.values())
        return sum(self.rise.values()) / edges if edges else 0.0

    def transitions(self, kind=None):
        if kind is None:
            return sum(self.edges.values()) / len(self.edges) / self.count
        return self.edges[kind] / self.count


def net_power(load, measured, vdd, period=CYCLE):
    """Power of one net from its capacitance and mean rise a cycle over reads and writes."""
    rise = sum(measured.rise.values()) / len(measured.rise)
    return load.total * rise * vdd / period


def build_rows(loads, activities, source, vdd, period=CYCLE):
    rows = {}
    for net, load in loads.items():
        if net not in activities:
            continue
        measured = activities[net]
        name = group_name(net)
        row = rows.setdefault(name, Row(name, source(net)))
        if row.source != source(net):
            raise EnergyError(f"group {name} mixes {row.source} and {source(net)} nets")
        row.count += 1
        row.capacitance += load.total
        for part in row.parts:
            row.parts[part] += getattr(load, part)
        for kind in measured.rise:
            row.rise[kind] += measured.rise[kind]
            row.edges[kind] += measured.count[kind]
        row.power += net_power(load, measured, vdd, period)
        for kind in measured.rise:
            row.power_by_kind[kind] += load.total * measured.rise[kind] * vdd / period
    return sorted(rows.values(), key=lambda row: row.power, reverse=True)


def format_table(rows):
    lines = [f"{'net':<52} {'count':>5} {'wire':>6} {'gate':>6} {'junct':>6} {'C fF':>7} "
             f"{'swing V':>7} {'read':>5} {'write':>5} {'mean':>5} {'uW':>7}  charged from"]
    for row in rows:
        parts = " ".join(f"{row.parts[part] / row.count * 1e15:>6.2f}" for part in row.parts)
        lines.append(f"{row.name:<52} {row.count:>5} {parts} {row.mean_capacitance * 1e15:>7.2f} "
                     f"{row.swing:>7.3f} {row.transitions('read'):>5.2f} "
                     f"{row.transitions('write'):>5.2f} {row.transitions():>5.2f} "
                     f"{row.power * 1e6:>7.2f}  {row.source}")
    return "\n".join(lines)


# BENCH FIGURE

def bench_figure(run, name):
    """The power bench's figure as printed in the signoff run's log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.M)
    found = []
    for log in sorted(Path(run).rglob("run.log")):
        found += pattern.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise EnergyError(f"{run}: {len(found)} values of {name} in the run's logs, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise EnergyError(f"{run}: {name} = {found[0]} is not a number") from None


# COMMAND LINE

def ngspice_environment(run, root):
    found = sorted(Path(run).rglob(".spiceinit"))
    if len(found) != 1:
        raise EnergyError(f"{run}: {len(found)} .spiceinit files, one expected")
    return {"cwd": root, "env": dict(os.environ, SPICE_USERINIT_DIR=str(found[0].parent.resolve()))}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sram.energy",
        description="Table of switched energy by net, from a short waveform run of the macro "
                    "on the cells of a signoff run folder and unit capacitances measured on the kit.")
    parser.add_argument("--run", required=True, type=Path, help="signoff run folder of the power bench")
    parser.add_argument("--bench", default=Path("benches/power.sp"), type=Path)
    parser.add_argument("--out", default=Path("build/energy"), type=Path)
    parser.add_argument("--cycles", default=CYCLES, type=int, help="cycles simulated, cycle 0 idle")
    parser.add_argument("--hysteresis", default=HYSTERESIS, type=float, help="V")
    parser.add_argument("--rows", default=30, type=int, help="rows printed, largest first")
    parser.add_argument("--macro", default=MACRO)
    parser.add_argument("--figure", default="power_uw", help="the bench's figure, in uW")
    parser.add_argument("--waveforms", type=Path, help="raw file of an earlier waveform run to reuse")
    arguments = parser.parse_args(argv)

    try:
        report = make_table(arguments)
    except (EnergyError, OSError) as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 1
    (arguments.out / "energy.txt").write_text(report + "\n")
    print(report)
    return 0


def make_table(arguments):
    root = Path.cwd()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    if arguments.cycles < FIRST_CYCLE + 2:
        raise EnergyError(f"{arguments.cycles} cycles leave no read and write to count")

    # RUN FOLDER
    folder, header_text = locate_run(arguments.run)
    header = out / "header.spice"
    header.write_text(header_text)
    vdd = header_vdd(header_text)
    environment = ngspice_environment(arguments.run, root)
    figure = bench_figure(arguments.run, arguments.figure)

    # UNIT CAPACITANCES
    units, misfit, unit_seconds = characterise(header, out / "units", environment)
    defaults = kit_defaults(header)

    # NETS AND LOADS
    bench = read_bench(arguments.bench, root)
    flat, instances = bench_library(folder / "cells.spice", bench)
    source = classify(flat, instances, arguments.macro)
    loads = net_loads(flat, units, defaults)
    nets = sorted(net for net in loads if net not in RAILS)

    # WAVEFORMS
    wave_seconds = 0.0
    raw = arguments.waveforms
    if raw is None:
        raw = out / "waves.raw"
        deck = out / "waves.sp"
        deck.write_text(waveform_deck(header_text, (folder / "cells.spice").resolve(), bench,
                                      arguments.cycles * CYCLE, nets, raw))
        if raw.exists():
            raw.unlink()
        _, wave_seconds = run_ngspice(deck, out, environment)
    names, values = read_raw(raw)
    columns = {name: values[:, index] for index, name in enumerate(names)}
    time = values[:, 0]
    missing = [net for net in nets if net not in columns]
    currents = [f"i({name})" for name in bench.currents]
    if missing:
        raise EnergyError(f"{raw}: no waveform of {len(missing)} nets, such as {' '.join(missing[:5])}")
    if WRITE_PIN not in columns:
        raise EnergyError(f"{raw}: no waveform of the write enable pin {WRITE_PIN}")
    kinds = cycle_kinds(time, columns[WRITE_PIN], vdd, FIRST_CYCLE, arguments.cycles)

    # The supply charges a net only between the rails. What a net swings beyond them comes in
    # through coupling, so the waveforms are clipped to the rails before the rises are counted.
    clipped = {net: np.clip(columns[net], 0.0, vdd) for net in nets}
    activities = {net: activity(time, clipped[net], kinds, arguments.hysteresis) for net in nets}
    quiet = {net for net in loads if net not in clipped or np.ptp(clipped[net]) < arguments.hysteresis}

    # TABLE
    rows = build_rows({net: loads[net] for net in nets}, activities, source, vdd)
    supply_rows = [row for row in rows if row.source == "supply"]
    (out / "table.txt").write_text(format_table(rows) + "\n")
    totals = {kind: sum(row.power for row in rows if row.source == kind) for kind in SOURCES}
    by_kind = {kind: sum(row.power_by_kind[kind] for row in supply_rows) for kind in ("read", "write")}

    first, last = FIRST_CYCLE * CYCLE, arguments.cycles * CYCLE
    measured = None
    if len(currents) == 1 and currents[0] in columns:
        window = (time >= first) & (time <= last)
        current = np.trapezoid(columns[currents[0]][window], time[window]) / (last - first)
        measured = -current * vdd

    # coupling between two moving nets, counted in full from both sides above
    shared = 0.0
    for net in nets:
        if source(net) != "supply":
            continue
        moving = sum(value for other, value in loads[net].couplings.items() if other not in quiet)
        rise = sum(activities[net].rise.values()) / len(activities[net].rise)
        shared += moving * rise * vdd / CYCLE
    reads = sum(1 for kind in kinds.values() if kind == "read")

    unit_lines = []
    for kind in ("nmos", "pmos"):
        unit = units[kind]
        unit_lines.append(
            f"{kind}: gate {unit.gate_area * 1e3:.3f} fF/um2 and {unit.gate_width * 1e9:.3f} fF/um "
            f"of width, junction {unit.junction_area * 1e3:.3f} fF/um2 and "
            f"{unit.junction_perimeter * 1e9:.4f} fF/um of perimeter, "
            f"{unit.edge_width * 1e9:.3f} fF/um of width at the gate edge")

    summary = [
        f"switched energy by net at {folder.name}, {vdd:g} V, extracted cells of {folder}",
        f"cycles {FIRST_CYCLE} to {arguments.cycles - 1}: {reads} reads, "
        f"{len(kinds) - reads} writes, hysteresis {arguments.hysteresis * 1e3:g} mV, "
        f"{1 / CYCLE / 1e6:g} MHz",
        "Capacitance (wire, gate, junction and their sum C), swing and rising edges a cycle are per "
        "net, the mean of a group. The power (uW) is the group's total.",
        "",
        format_table(supply_rows[:arguments.rows]),
        "",
        f"table sum, nets charged from VDD: {totals['supply'] * 1e6:.2f} uW over "
        f"{sum(row.count for row in supply_rows)} nets in {len(supply_rows)} rows "
        f"(full table in {out / 'table.txt'})",
        f"the same sum with every cycle a read: {by_kind['read'] * 1e6:.2f} uW, "
        f"with every cycle a write: {by_kind['write'] * 1e6:.2f} uW",
        f"power bench {arguments.figure}: {figure:.2f} uW, the table explains "
        f"{totals['supply'] / (figure * 1e-6):.1%}",
        f"wiring between two moving nets, counted in full on both sides: {shared * 1e6:.2f} uW "
        f"(the sum is {(totals['supply'] - shared / 2) * 1e6:.2f} uW with it split half and half)",
    ]
    if measured is not None:
        summary.append(f"supply power of the waveform run over the same cycles: {measured * 1e6:.2f} uW")
    summary += [
        f"left out, charged by the input sources: {totals['pins'] * 1e6:.2f} uW, "
        f"by the Q loads' supply: {totals['fixture'] * 1e6:.2f} uW",
        "",
        f"unit capacitances, {dose.NMOS} and {dose.PMOS} ramped 0 to {vdd:g} V "
        f"(worst misfit {misfit:.1%}):",
        *unit_lines,
        "",
        f"ngspice CPU time: characterisation {unit_seconds:.1f} s, waveforms "
        + (f"{wave_seconds:.1f} s" if arguments.waveforms is None else f"reused from {raw}"),
    ]
    return "\n".join(summary)


if __name__ == "__main__":
    sys.exit(main())
