import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class DoseError(Exception):
    pass


# DOSE LEVELS

@dataclass(frozen=True)
class DoseLevel:
    nmos_shift: float  # threshold fall, V
    nmos_sigma: float
    pmos_shift: float  # threshold magnitude rise, V
    pmos_sigma: float
    leakage_ohms: float | None  # NMOS drain to source, None for no leakage path


# 350 nm figures at 100 and 300 krad from "Study of the six-transistor static RAM cell under
# total ionizing dose in 130 nm and 350 nm CMOS" (master's dissertation), section 4.2.
# 0krad is the unstressed copy, flat like the others, for a bench that must edit the flat copy (the
# clamp's loop bench opens a gate in it) and also run unstressed.
LEVELS = {
    "0krad": DoseLevel(0.0, 0.0, 0.0, 0.0, None),
    "100krad": DoseLevel(29.7e-3, 35.7e-3, 8.0e-3, 2.82e-3, 120e6),
    "300krad": DoseLevel(60.3e-3, 45.5e-3, 18.7e-3, 29.8e-3, 1.2e6),
}

FIXED_SEED = 20261222
SEED_VARIABLE = "SIGNOFF_SEED"
ADVERSE_SIGMAS = 3.0

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
KIT_MODELS = {"nmos": NMOS, "pmos": PMOS}
STANDARD_CELL_PREFIX = "sg13g2_"
HIGH_VOLTAGE_PREFIX = "sg13_hv_"
GROUND_NETS = ("0", "gnd")
RESISTOR_PREFIX = "Rdose_"
WRAPPER_PREFIX = "sram_dose_"
SHIFT_PARAMETER = "dvt"


def level_of(name):
    try:
        return LEVELS[name.lower()]
    except KeyError:
        raise DoseError(f"unknown dose level {name!r}, expected one of {', '.join(LEVELS)}") from None


def default_seed(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get(SEED_VARIABLE, "").strip()
    if not text:
        return FIXED_SEED
    try:
        seed = int(text)
    except ValueError:
        raise DoseError(f"{SEED_VARIABLE}={text!r} is not an integer seed") from None
    if seed < 0:
        raise DoseError(f"{SEED_VARIABLE}={seed} is negative")
    return seed


# READING

@dataclass
class Line:
    where: str
    text: str


@dataclass
class Subckt:
    name: str
    ports: list
    parameters: list
    where: str
    body: list = field(default_factory=list)


@dataclass
class Library:
    subckts: dict
    global_nets: set


OPENERS = {"(": ")", "{": "}", "'": "'"}
INLINE_COMMENT = re.compile(r"(^|\s)\$|;")


def logical_lines(text, source):
    pending = None
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        stripped = raw.strip()
        first = stripped.split(None, 1)[0].lower() if stripped else ""

        # control blocks belong to the deck around the netlist
        if in_control:
            if first == ".endc":
                in_control = False
            continue
        if first == ".control":
            in_control = True
            continue

        if not stripped or stripped.startswith("*"):
            continue
        match = INLINE_COMMENT.search(stripped)
        if match:
            stripped = stripped[:match.start()].rstrip()
            if not stripped:
                continue

        if stripped.startswith("+"):
            if pending is None:
                raise DoseError(f"{where}: continuation line with nothing to continue")
            pending.text += " " + stripped[1:].strip()
            continue
        if pending is not None:
            yield pending
        if first == ".end":
            pending = None
            break
        pending = Line(where, stripped)

    if in_control:
        raise DoseError(f"{source}: .control without .endc")
    if pending is not None:
        yield pending


def split_tokens(line):
    tokens, current, closing = [], [], []
    for character in line.text:
        if closing:
            current.append(character)
            if character == closing[-1]:
                closing.pop()
            elif character in OPENERS and closing[-1] != "'":
                closing.append(OPENERS[character])
            continue
        if character.isspace():
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(character)
        if character in OPENERS:
            closing.append(OPENERS[character])
    if closing:
        raise DoseError(f"{line.where}: unbalanced brackets or quotes")
    if current:
        tokens.append("".join(current))

    # join "w = 1u" into "w=1u"
    merged = []
    for token in tokens:
        if merged and (token.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += token
        else:
            merged.append(token)
    if merged and (merged[0].startswith("=") or merged[-1].endswith("=")):
        raise DoseError(f"{line.where}: parameter without a name or a value")
    return merged


def is_parameter(token):
    return "=" in token or token.lower() == "params:"


def read_sources(sources):
    if isinstance(sources, (str, os.PathLike)):
        sources = [sources]
    loaded = []
    for source in sources:
        if isinstance(source, os.PathLike):
            try:
                loaded.append((str(source), Path(source).read_text()))
            except (OSError, UnicodeDecodeError) as error:
                raise DoseError(f"cannot read netlist {source}: {error}") from None
        elif isinstance(source, str):
            loaded.append(("<text>", source))
        else:
            raise DoseError(f"netlist source must be text or a path, not {type(source).__name__}")
    if not loaded:
        raise DoseError("no netlist given")
    return loaded


def read_library(sources):
    subckts = {}
    global_nets = set(GROUND_NETS)
    for source, text in read_sources(sources):
        current = None
        for line in logical_lines(text, source):
            keyword = line.text.split(None, 1)[0].lower()
            tokens = split_tokens(line) if keyword in (".subckt", ".ends", ".global") else []

            if keyword == ".subckt":
                if current is not None:
                    raise DoseError(f"{line.where}: .subckt inside .subckt {current.name} "
                                    f"({current.where}), which is missing its .ends")
                if len(tokens) < 2 or is_parameter(tokens[1]):
                    raise DoseError(f"{line.where}: .subckt without a name")
                ports, parameters = [], []
                for token in tokens[2:]:
                    if token.lower() == "params:":
                        continue
                    if "=" in token:
                        parameters.append(token.split("=", 1)[0].lower())
                    elif parameters:
                        raise DoseError(f"{line.where}: port {token} after parameters")
                    else:
                        ports.append(token)
                current = Subckt(tokens[1], ports, parameters, line.where)

            elif keyword == ".ends":
                if current is None:
                    raise DoseError(f"{line.where}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                    raise DoseError(f"{line.where}: .ends {tokens[1]} closes .subckt {current.name}")
                key = current.name.lower()
                if key in subckts:
                    raise DoseError(f"{current.where}: subcircuit {current.name} is also defined "
                                    f"at {subckts[key].where}")
                subckts[key] = current
                current = None

            elif current is not None:
                current.body.append(line)

            elif keyword == ".global":
                global_nets.update(token.lower() for token in tokens[1:])

        if current is not None:
            raise DoseError(f"{current.where}: .subckt {current.name} has no .ends")
    return Library(subckts, global_nets)


# FLATTENING

@dataclass
class FlatElement:
    letter: str
    path: tuple
    nodes: list
    tail: list  # subcircuit name and parameters, or value and parameters
    where: str
    kind: str = ""  # nmos, pmos, or empty for anything kept as it is
    multiplier: int = 1

    @property
    def dotted(self):
        return ".".join(self.path)

    @property
    def flat_name(self):
        return self.letter.upper() + "_".join(self.path)


@dataclass
class Flat:
    top: Subckt
    elements: list

    @property
    def devices(self):
        return [element for element in self.elements if element.kind]


def multiplier_of(parameters, where):
    for token in parameters:
        name, _, value = token.partition("=")
        if name.lower() != "m":
            continue
        try:
            number = float(value)
        except ValueError:
            raise DoseError(f"{where}: m={value} must be a plain number") from None
        if number < 1 or number != int(number):
            raise DoseError(f"{where}: m={value} must be a positive integer")
        return int(number)
    return 1


def check_own_parameters(subckt):
    if not subckt.parameters:
        return
    names = set(subckt.parameters)
    for line in subckt.body:
        for expression in re.findall(r"\{[^}]*\}|'[^']*'", line.text):
            for word in re.findall(r"[A-Za-z_]\w*", expression):
                if word.lower() in names:
                    raise DoseError(f"{line.where}: {subckt.name} uses its own parameter {word}, "
                                    "which a flat copy cannot carry")


def flatten(library, top):
    subckts = library.subckts
    if top.lower() not in subckts:
        raise DoseError(f"top subcircuit {top} is not defined in the netlist")
    root = subckts[top.lower()]
    elements = []

    def expand(subckt, path, port_map, stack):
        check_own_parameters(subckt)

        def resolve(net):
            key = net.lower()
            if key in port_map:
                return port_map[key]
            if key in library.global_nets:
                return key
            return ".".join(path + (key,))

        for line in subckt.body:
            tokens = split_tokens(line)
            name = tokens[0]
            letter = name[0].lower()
            here = path + (name.lower(),)

            if letter == ".":
                raise DoseError(f"{line.where}: {name} inside .subckt {subckt.name} is not supported")

            if letter in "rc":
                if len(tokens) < 4:
                    raise DoseError(f"{line.where}: {name} needs two nodes and a value")
                nodes = [resolve(net) for net in tokens[1:3]]
                elements.append(FlatElement(letter, here, nodes, tokens[3:], line.where))
                continue

            if letter == "m":
                raise DoseError(f"{line.where}: {name} is a bare MOS line, but kit devices are "
                                f"subcircuits ({NMOS}, {PMOS})")
            if letter != "x":
                raise DoseError(f"{line.where}: element {name} is not supported in a dose netlist")

            split = next((i for i, token in enumerate(tokens) if is_parameter(token)), len(tokens))
            if split < 2:
                raise DoseError(f"{line.where}: instance {name} has no subcircuit name")
            nets, model, parameters = tokens[1:split - 1], tokens[split - 1], tokens[split:]
            key = model.lower()

            if key in (NMOS, PMOS):
                if len(nets) != 4:
                    raise DoseError(f"{line.where}: {model} {name} needs 4 nodes, has {len(nets)}")
                elements.append(FlatElement(
                    "x", here, [resolve(net) for net in nets], [model] + parameters, line.where,
                    kind="nmos" if key == NMOS else "pmos",
                    multiplier=multiplier_of(parameters, line.where)))
            elif key.startswith(HIGH_VOLTAGE_PREFIX):
                raise DoseError(f"{line.where}: {model} is a high-voltage device, and this macro "
                                "uses sg13_lv devices only")
            elif key in subckts:
                child = subckts[key]
                if key in stack:
                    raise DoseError(f"{line.where}: {child.name} instantiates itself")
                if parameters:
                    raise DoseError(f"{line.where}: instance parameters on {name} ({child.name}) "
                                    "are not supported in a flat copy")
                if len(nets) != len(child.ports):
                    raise DoseError(f"{line.where}: {name} connects {len(nets)} nets to "
                                    f"{child.name}, which has {len(child.ports)} ports")
                child_map = {port.lower(): resolve(net) for port, net in zip(child.ports, nets)}
                expand(child, here, child_map, stack | {key})
            elif key.startswith(STANDARD_CELL_PREFIX):
                elements.append(FlatElement(
                    "x", here, [resolve(net) for net in nets], [model] + parameters, line.where))
            else:
                raise DoseError(f"{line.where}: {name} instantiates {model}, which is neither "
                                "defined in the netlist nor a kit standard cell")

    top_map = {port.lower(): port for port in root.ports}
    if len(top_map) != len(root.ports):
        raise DoseError(f"{root.where}: {root.name} repeats a port name")
    expand(root, (), top_map, {root.name.lower()})
    return Flat(root, elements)


# DRAWING

@dataclass
class Stressed:
    text: str
    devices: int
    nmos: int
    pmos: int
    offsets: dict  # dotted device path to gate offset, V


# Sign of the 3 sigma step for each kind: a positive gate offset strengthens an NMOS and weakens
# a PMOS. The slow-write corner (adverse) is a weak NMOS with a strong PMOS. A mean device takes
# the level's mean shift and no draw.
DIRECTIONS = {
    "adverse": {"nmos": -1, "pmos": -1},
    "weak": {"nmos": -1, "pmos": 1},
    "strong": {"nmos": 1, "pmos": -1},
    "mean": {"nmos": 0, "pmos": 0},
}
CONDITIONS = ("gate", "net", "kind")


@dataclass(frozen=True)
class Selector:
    """Devices below an instance path, narrowed by flat net names where an extracted block has
    no device hierarchy: PATH@gate=NET@net=NET@kind=nmos (net is the drain or the source)."""
    text: str
    direction: str
    prefix: tuple
    conditions: tuple

    def matches(self, device):
        if device.path[:len(self.prefix)] != self.prefix:
            return False
        drain, gate, source, _ = device.nodes
        for key, value in self.conditions:
            if key == "gate" and gate.lower() != value:
                return False
            if key == "net" and value not in (drain.lower(), source.lower()):
                return False
            if key == "kind" and device.kind != value:
                return False
        return True


def parse_selector(text, direction):
    path, *terms = text.split("@")
    prefix = tuple(part.lower() for part in path.split("."))
    if "" in prefix:
        raise DoseError(f"{direction} path {text!r} has an empty part")
    conditions = []
    for term in terms:
        key, _, value = term.partition("=")
        if key.lower() not in CONDITIONS or not value:
            raise DoseError(f"{direction} path {text!r}: {term!r} is not one of "
                            f"{', '.join(key + '=NAME' for key in CONDITIONS)}")
        conditions.append((key.lower(), value.lower()))
    return Selector(text, direction, prefix, tuple(conditions))


def build(sources, top, level, seed=None, adverse=(), weak=(), strong=(), mean=()):
    dose = level_of(level)
    seed = default_seed() if seed is None else seed
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise DoseError(f"seed {seed!r} must be a non-negative integer")
    selectors = [parse_selector(text, direction)
                 for direction, texts in (("adverse", adverse), ("weak", weak), ("strong", strong), ("mean", mean))
                 for text in texts]

    flat = flatten(read_library(sources), top)
    devices = flat.devices
    if not devices:
        raise DoseError(f"{flat.top.name} holds no {NMOS} or {PMOS} device")

    # The level is not mixed into the seed, so a device gets the same normal deviate at both
    # levels and a 300krad copy is a harder version of the 100krad copy with the same seed.
    deviates = np.random.default_rng(seed).standard_normal(len(devices))

    offsets, matched = {}, set()
    for device, deviate in zip(devices, deviates):
        if device.kind == "nmos":
            shift, sigma = dose.nmos_shift, dose.nmos_sigma
        else:
            shift, sigma = dose.pmos_shift, dose.pmos_sigma
        offsets[device.dotted] = shift + sigma * float(deviate)
        hits = [selector for selector in selectors if selector.matches(device)]
        matched.update(hits)
        directions = [direction for direction in DIRECTIONS if any(selector.direction == direction for selector in hits)]
        if len(directions) > 1:
            raise DoseError(f"device {device.dotted} is both {' and '.join(directions)}")
        if directions:
            sign = DIRECTIONS[directions[0]][device.kind]
            offsets[device.dotted] = shift + sign * ADVERSE_SIGMAS * sigma
    for selector in selectors:
        if selector not in matched:
            raise DoseError(f"{selector.direction} path {selector.text} matches no device under {flat.top.name}")

    text = write_flat(flat, dose, level.lower(), seed, offsets)
    nmos = sum(device.kind == "nmos" for device in devices)
    return Stressed(text, len(devices), nmos, len(devices) - nmos, offsets)


def stress(sources, top, level, seed=None, adverse=(), weak=(), strong=()):
    """Flat stressed copy of top as text. A str source is netlist text and a Path is a file."""
    return build(sources, top, level, seed, adverse, weak, strong).text


# WRITING

def ohms_text(ohms):
    return f"{ohms / 1e6:.6g}meg"


def write_flat(flat, dose, level, seed, offsets):
    top = flat.top
    lines = [f"* {top.name} stressed at {level} with seed {seed}",
             f".subckt {top.name} {' '.join(top.ports)}".rstrip()]
    names = set()

    def claim(name, where):
        if name.lower() in names:
            raise DoseError(f"{where}: flat name {name} is not unique")
        names.add(name.lower())

    for element in flat.elements:
        claim(element.flat_name, element.where)
        if not element.kind:
            lines.append(" ".join([element.flat_name] + element.nodes + element.tail))
            continue

        # threshold shift and leakage path
        shift = threshold_shift(element.kind, offsets[element.dotted])
        lines.append(" ".join([element.flat_name] + element.nodes + [WRAPPER_PREFIX + element.kind]
                              + element.tail[1:] + [f"{SHIFT_PARAMETER}={shift * 1e3:.4f}m"]))
        if element.kind == "nmos" and dose.leakage_ohms is not None:
            # m copies in parallel leak m times as much but share one draw
            joined = "_".join(element.path)
            claim(RESISTOR_PREFIX + joined, element.where)
            drain, _, source, _ = element.nodes
            lines.append(f"{RESISTOR_PREFIX}{joined} {drain} {source} "
                         f"{ohms_text(dose.leakage_ohms / element.multiplier)}")

    lines.append(f".ends {top.name}")
    return "\n".join(lines) + "\n"


# An offset is the gate lift that has the dose's effect: a lower threshold for an NMOS and a
# larger threshold magnitude for a PMOS. The kit's delvto raises the threshold magnitude of
# either kind, so the NMOS takes it with the opposite sign.
def threshold_shift(kind, offset):
    return -offset if kind == "nmos" else offset


def offsets_of(text):
    """Offset of each stressed device of a copy, by its flat name without the leading letter."""
    offsets = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) < 6 or not tokens[5].lower().startswith(WRAPPER_PREFIX):
            continue
        kind = tokens[5].lower()[len(WRAPPER_PREFIX):]
        shifts = [token for token in tokens[6:] if token.lower().startswith(SHIFT_PARAMETER + "=")]
        if kind not in KIT_MODELS or len(shifts) != 1 or not shifts[0].endswith("m"):
            raise DoseError(f"device line not understood: {line}")
        shift = float(shifts[0].split("=", 1)[1][:-1]) * 1e-3
        offsets[tokens[0][1:].lower()] = threshold_shift(kind, shift)
    if not offsets:
        raise DoseError("no stressed device in the copy")
    return offsets


# KIT WRAPPERS
# The kit's MOS subcircuits fix delvto, so each stressed device calls a copy of its kit
# subcircuit that adds the dose shift to the kit's own delvto (0, or the mismatch draw). The copy
# is made from whichever model files the run's header selects, so corners and mismatch follow.

LIBRARY_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.I)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
DELVTO = re.compile(r"\bdelvto\s*=\s*('[^']*'|\{[^}]*\}|\S+)", re.I)


def unquoted(text):
    return text.strip().strip("'\"")


def model_files(header):
    """Every file that the header's .lib sections and .include lines reach, in order."""
    files, seen = [], set()

    def visit(path, section=None):
        key = (str(path), section)
        if key in seen:
            return
        seen.add(key)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise DoseError(f"cannot read model file {path}: {error.strerror}") from None
        lines = text.splitlines()
        if section is not None:
            lines = section_lines(lines, section, path)
        else:
            files.append((path, text))
        for line in lines:
            library = LIBRARY_LINE.match(line)
            include = INCLUDE_LINE.match(line)
            if library:
                visit(resolve(path, library.group(1)), library.group(2).lower())
            elif include:
                visit(resolve(path, include.group(1)))

    visit(Path(header))
    return files


def resolve(parent, name):
    name = Path(unquoted(name))
    return (name if name.is_absolute() else parent.parent / name).resolve()


def section_lines(lines, section, path):
    inside, body = False, []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
        elif len(words) >= 2 and words[0].lower() == ".endl" and words[1].lower() == section:
            return body
        elif inside:
            body.append(line)
    raise DoseError(f"{path} has no section {section}")


def kit_wrappers(header):
    """The dose wrappers of the kit's sg13_lv devices, as the header selects them."""
    found = {}
    for path, text in model_files(header):
        for kind, model in KIT_MODELS.items():
            match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
            if match:
                found[kind] = (path, match.group(0))
    missing = [model for kind, model in KIT_MODELS.items() if kind not in found]
    if missing:
        raise DoseError(f"{header} reaches no subcircuit {' or '.join(missing)}")

    wrappers = []
    for kind, model in KIT_MODELS.items():
        path, body = found[kind]
        lines = body.splitlines()
        name = WRAPPER_PREFIX + kind
        lines[0] = re.sub(rf"^\.subckt\s+{model}", f".subckt {name}", lines[0], flags=re.I)
        lines[-1] = f".ends {name}"
        if not lines[1].lstrip().startswith("+"):
            raise DoseError(f"{path}: {name} has no parameter line after its .subckt")
        lines[1] += f" {SHIFT_PARAMETER}=0"
        shifted = 0
        for number, line in enumerate(lines):
            include = INCLUDE_LINE.match(line)
            if include:
                lines[number] = f".include {resolve(path, include.group(1))}"
                continue
            lines[number], count = DELVTO.subn(
                lambda match: f"delvto='{unquoted(match.group(1))}+{SHIFT_PARAMETER}'", line)
            shifted += count
        if not shifted:
            raise DoseError(f"{path}: the {kind} subcircuit sets no delvto to add the shift to")
        wrappers.append("\n".join(lines))
    return f"* dose wrappers made from the kit's model files by sram/dose.py\n" + "\n".join(wrappers) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sram.dose",
        description="Write a flat stressed copy of a subcircuit with per-device dose offsets. "
                    ".include lines are not followed, so every file must be named.")
    parser.add_argument("netlists", nargs="+", type=Path, help="SPICE files holding the subcircuits")
    parser.add_argument("--top", required=True, help="subcircuit to stress")
    parser.add_argument("--header", required=True, type=Path,
                        help="the run's model header, whose kit subcircuits the dose wrappers copy")
    parser.add_argument("--level", required=True, help=" or ".join(LEVELS))
    parser.add_argument("--seed", type=int, help=f"default ${SEED_VARIABLE}, else {FIXED_SEED}")
    parser.add_argument("--adverse", action="append", default=[], metavar="PATH",
                        help="instance path whose devices get the slow-write corner of the dose")
    parser.add_argument("--weak", action="append", default=[], metavar="PATH",
                        help="instance path whose devices get a threshold magnitude 3 sigma above the mean shift")
    parser.add_argument("--strong", action="append", default=[], metavar="PATH",
                        help="instance path whose devices get a threshold magnitude 3 sigma below the mean shift")
    parser.add_argument("--out", type=Path, help="output file (default stdout)")
    arguments = parser.parse_args(argv)

    try:
        result = build(arguments.netlists, arguments.top, arguments.level, arguments.seed,
                       arguments.adverse, arguments.weak, arguments.strong)
        text = kit_wrappers(arguments.header) + result.text
        if arguments.out:
            arguments.out.write_text(text)
        else:
            sys.stdout.write(text)
    except (DoseError, OSError) as error:
        print(f"dose: error: {error}", file=sys.stderr)
        return 1
    print(f"dose: {arguments.top} {result.devices} devices, {result.nmos} NMOS, {result.pmos} PMOS",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
