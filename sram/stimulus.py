"""Input waveforms and expected reads for the whole-macro benches."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

CYCLE = 20e-9
EDGE = 0.1e-9
SOURCE_OHMS = 200
WORDS = 32
BITS = 8

# PHASES INSIDE A CYCLE
PCH_N_RISE = 4.0e-9
WLE_RISE = 4.5e-9
WLE_FALL = 12.0e-9
SAE_RISE = 7.5e-9
SAE_FALL = 14.0e-9
PCH_N_FALL = 14.0e-9

# Breakpoints while the sense amplifiers fire in a read, from before the latch supply turns on
# at the fastest corner to after it has at the slowest, and while the written cells flip. The
# kit's devices can return NaN from a Newton solve that spans such an edge in one long step, and
# every shorter retry then starts from the NaN, so the run stops with a timestep too small. A
# breakpoint restarts the step short.
SENSE_PACE_START = SAE_RISE + 0.3e-9
SENSE_PACE_STEP = 0.15e-9
SENSE_PACE_POINTS = 4
FLIP_PACE_START = WLE_RISE + 0.5e-9
FLIP_PACE_STEP = 0.25e-9
FLIP_PACE_POINTS = 6

# Breakpoints through the sleep, 20 a decade from 1 ns after SLP rises. While VDD_PERI collapses,
# the gated nodes and the clamp's reference carry well under abstol, so the truncation error never
# limits the step. The step doubled to 28 us at sf_cold and the solve then returned NaN, the same
# stop as at a sense edge. They end at least a cycle before SLP falls.
SLEEP_PACE_FIRST = 1e-9
SLEEP_PACE_PER_DECADE = 20

# Breakpoints while VDD_PERI comes back up in the wake cycle, which stopped the 100 krad run at
# ss_cold 5 ns after SLP fell once the sleep itself ran through.
WAKE_PACE_START = EDGE + 0.1e-9
WAKE_PACE_STEP = 0.25e-9
WAKE_PACE_POINTS = 60

# Q is sampled at the host's next clock edge, which is the start of the following cycle.
SAMPLE_OFFSET = CYCLE - 0.05e-9

# VSS_CELL takes several ms to settle after sleep is entered at the cold corners unstressed,
# where the cells leak a few pA. A static macro takes steps of 0.2 ms, so a long sleep costs little.
SLEEP_TIME = 20e-3

HELD = ("sleep", "wake")


@dataclasses.dataclass(frozen=True)
class Operation:
    kind: str  # "read", "write", "idle", "sleep" or "wake"
    address: int = 0
    data: int = 0
    duration: float = CYCLE


def read(address):
    return Operation("read", address)


def write(address, data):
    return Operation("write", address, data)


def idle():
    return Operation("idle")


def sleep(duration=SLEEP_TIME):
    """SLP high with the phases held idle, long enough for VSS_CELL to settle at every corner."""
    return Operation("sleep", duration=duration)


def wake():
    """The cycle after SLP falls, with the phases still held idle."""
    return Operation("wake")


def row_of(address):
    return address >> 1


def checker_word(address, inverse=False):
    """Bit b of a word sits in column 2b + A0, so the physical checkerboard is a solid word."""
    odd = (row_of(address) + (address & 1)) % 2 == 1
    return 0xFF if odd != inverse else 0x00


# SEQUENCES
def checkerboard():
    operations = [idle()]
    for inverse in (False, True):
        operations += [write(address, checker_word(address, inverse)) for address in range(WORDS)]
        operations += [read(address) for address in range(WORDS)]
    return operations


def solid_column_read(value):
    """Word 0 read against the other 15 rows of its columns, which start at the opposite value."""
    return [idle(), write(0, value), read(0), idle()]


def access_sequence(value):
    """Word 0 is written, then word 2 of the same columns at the opposite value, so the bitlines
    start from the wrong side of the read of word 0. The other rows start opposite too, and so
    does Q, which holds its initial word through the writes (OUTPUT_START)."""
    return [idle(), write(0, value), write(2, value ^ 0xFF), read(0), idle()]


def write_sequence(target=0):
    return [idle(), write(target, 0xFF), write(target, 0x00), write(target, 0xFF), idle()]


def alternating(seed_word=0x5A):
    """Alternating write and read over every word, with data that changes on every write."""
    operations = [idle()]
    for address in range(WORDS):
        data = (seed_word + 37 * address) & 0xFF
        operations += [write(address, data), read(address)]
    return operations


def standby():
    """Sleep entered from an idle cycle, one awake idle cycle after it, then a read of each column
    in each value of the checkerboard. The control blocks pass times through $&, which keeps six
    significant digits, so SLP falls at exactly SLEEP_TIME and the run ends 100 ns later."""
    return [idle(), sleep(SLEEP_TIME - CYCLE), wake(), read(0), read(1), read(2), read(3)]


def march_c_minus():
    """The whole March C- as the controller runs it after its reset cycle."""
    upward, downward = list(range(WORDS)), list(range(WORDS))[::-1]
    operations = [idle()] + [write(address, 0x00) for address in upward]
    for order, expected in ((upward, 0x00), (upward, 0xFF), (downward, 0x00), (downward, 0xFF)):
        for address in order:
            operations += [read(address), write(address, expected ^ 0xFF)]
    return operations + [read(address) for address in upward]


def march_opening():
    """The first two elements, up(w0) and up(r0, w1), after the reset cycle. The controller drives
    A, D and WE, so these operations only pace the phases and list the expected reads."""
    return march_c_minus()[:1 + 3 * WORDS]


def smoke():
    """A short check of writes and reads in both columns of a pair."""
    return [idle(), write(0, 0x5A), write(1, 0xC3), write(2, 0x0F), read(0), read(1), read(2), read(0)]


# INITIAL STATES
def checkerboard_state(bit, select, row):
    return (checker_word(2 * row + select) >> bit) & 1


def solid_state(value):
    """Every cell holds the value. The March runs start from ones, so a read of 0 passes only
    where the controller wrote."""
    return lambda bit, select, row: value


def even_columns_at(value):
    """The columns of A0 low hold the value in every row, the others a checkerboard."""
    return lambda bit, select, row: (value >> bit) & 1 if select == 0 else checkerboard_state(bit, select, row)


SEQUENCES = {
    "checkerboard": (checkerboard, checkerboard_state),
    "access_low": (lambda: access_sequence(0x00), even_columns_at(0xFF)),
    "access_high": (lambda: access_sequence(0xFF), even_columns_at(0x00)),
    "solid_low": (lambda: solid_column_read(0x00), even_columns_at(0xFF)),
    "solid_high": (lambda: solid_column_read(0xFF), even_columns_at(0x00)),
    "write": (write_sequence, checkerboard_state),
    "power": (alternating, checkerboard_state),
    "standby": (standby, checkerboard_state),
    "smoke": (smoke, checkerboard_state),
    "march": (march_opening, solid_state(1)),
    "march_full": (march_c_minus, solid_state(1)),
}

# Sequences whose address, data and write enable come from the March C- controller in the bench.
CONTROLLER_DRIVEN = {"march", "march_full"}
CONTROLLER_PINS = {f"A{bit}" for bit in range(5)} | {f"D{bit}" for bit in range(BITS)} | {"WE"}

# Word that the output latches hold at the start. SAE is held low in write cycles, so Q keeps it
# until the first read, and the access reads must start from the opposite word.
OUTPUT_START = {"access_low": 0xFF, "access_high": 0x00}


# WAVEFORMS
def _levels(operations):
    """Logic level of each bench-driven pin in each cycle."""
    pins = {f"A{bit}": [] for bit in range(5)} | {f"D{bit}": [] for bit in range(BITS)} | {"WE": [], "SLP": []}
    for operation in operations:
        for bit in range(5):
            pins[f"A{bit}"].append((operation.address >> bit) & 1)
        for bit in range(BITS):
            pins[f"D{bit}"].append((operation.data >> bit) & 1)
        pins["WE"].append(int(operation.kind == "write"))
        pins["SLP"].append(int(operation.kind == "sleep"))
    return pins


def starts(operations):
    """Start time of each operation and the end of the last."""
    times = [0.0]
    for operation in operations:
        times.append(times[-1] + operation.duration)
    return times


def _pwl(values, times):
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = times[cycle]
            points += [(start, values[cycle - 1]), (start + EDGE, values[cycle])]
    return " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else 0}" for time, level in points)


def _phase(name, rise, fall, operations):
    """A phase from the bench's timing generator, held low in sleep and wake cycles."""
    held = [operation.kind in HELD for operation in operations]
    if not any(held):
        width = fall - rise - EDGE
        source = f"PULSE(0 {{vdd}} {rise:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {CYCLE:.4g})"
    else:
        points, times = [], starts(operations)
        for cycle, idle_cycle in enumerate(held):
            if not idle_cycle:
                start = times[cycle]
                points += [(start + rise, 0), (start + rise + EDGE, 1), (start + fall - EDGE, 1), (start + fall, 0)]
        points = [(0.0, 0)] + points
        source = "PWL(" + " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else 0}" for time, level in points) + ")"
    return f"V{name}_DRV {name}_DRV 0 {source}\nR{name}_DRV {name}_DRV {name} {SOURCE_OHMS}\n"


def _paces(operations):
    """A source with no load but its resistor, whose corners are the sense breakpoints of every
    cycle in which SAE fires inside the macro, the flip breakpoints of every write and the
    breakpoints through a sleep and its wake."""
    points, times = [(0.0, 0)], starts(operations)
    for operation, start in zip(operations, times):
        if operation.kind in ("read", "idle"):
            first, step, count = SENSE_PACE_START, SENSE_PACE_STEP, SENSE_PACE_POINTS
        elif operation.kind == "write":
            first, step, count = FLIP_PACE_START, FLIP_PACE_STEP, FLIP_PACE_POINTS
        elif operation.kind == "wake":
            first, step, count = WAKE_PACE_START, WAKE_PACE_STEP, WAKE_PACE_POINTS
        elif operation.kind == "sleep":
            span = operation.duration - CYCLE
            count = int(SLEEP_PACE_PER_DECADE * math.log10(span / SLEEP_PACE_FIRST)) + 1
            points += [(start + EDGE + SLEEP_PACE_FIRST * 10 ** (point / SLEEP_PACE_PER_DECADE), point % 2)
                       for point in range(count)]
            continue
        else:
            continue
        points += [(start + first + point * step, point % 2) for point in range(count)]
    wave = " ".join(f"{time * 1e9:.3f}n {level}m" for time, level in points)
    return f"VPACE PACE 0 PWL({wave})\nRPACE PACE 0 1k\n"


def netlist(operations, driven=()):
    cycles, times = len(operations), starts(operations)
    lines = [f"* {cycles} cycles of {CYCLE * 1e9:.0f} ns"]
    for pin, values in _levels(operations).items():
        if pin in driven:
            continue
        lines.append(f"V{pin}_DRV {pin}_DRV 0 PWL({_pwl(values, times)})")
        lines.append(f"R{pin}_DRV {pin}_DRV {pin} {SOURCE_OHMS}")

    # Precharge is low from 14 ns of a cycle to 4 ns of the next, so it is a high pulse.
    text = "\n".join(lines) + "\n"
    text += _phase("PCH_N", PCH_N_RISE, PCH_N_FALL, operations)
    text += _phase("WLE", WLE_RISE, WLE_FALL, operations)
    text += _phase("SAE", SAE_RISE, SAE_FALL, operations)
    text += _paces(operations)
    text += f".csparam tstop={times[-1]:.9g}\n"
    asleep = [(start, end) for operation, start, end in zip(operations, times, times[1:]) if operation.kind == "sleep"]
    if asleep:
        text += f".csparam tasleep={asleep[-1][0]:.9g}\n"
        text += f".csparam tsleep={asleep[-1][1]:.9g}\n"
    return text


# NODE NAMES
# The even column of a bit sits inside its column io, the odd one beside it. Both are flat
# extractions, whose inner nets are named by their path with underscores.
ROWS = 16


def storage_node(bit, select, name, instance="xdut"):
    if select == 0:
        return f"{instance}.xarray.xbit{bit}.xio.xcol_{name}"
    return f"{instance}.xarray.xbit{bit}.xodd.{name}"


def latch_node(bit, name, instance="xdut"):
    return f"{instance}.xarray.xbit{bit}.xio.xsa_{name}"


def storage_pairs(instance="xdut", state=checkerboard_state):
    """(Q node, QB node, expected Q) of every cell."""
    pairs = []
    for bit in range(BITS):
        for select in (0, 1):
            for row in range(ROWS):
                pairs.append((f"v({storage_node(bit, select, f'q{row}', instance)})",
                              f"v({storage_node(bit, select, f'qb{row}', instance)})", state(bit, select, row)))
    return pairs


def idle_states(state=checkerboard_state, instance="xdut", output=0xFF):
    """Initial conditions for an idle macro: each cell as state(bit, select, row) gives, and each
    output latch holding its bit of output, since both of its inputs sit high from the start and
    it would otherwise rest at its metastable point."""
    lines = []
    for bit in range(BITS):
        high, low = ("sq", "sqb") if (output >> bit) & 1 else ("sqb", "sq")
        lines.append(f".ic v({latch_node(bit, high, instance)})={{vdd}} v({latch_node(bit, low, instance)})=0")
        for select in (0, 1):
            for row in range(ROWS):
                high, low = (f"q{row}", f"qb{row}") if state(bit, select, row) else (f"qb{row}", f"q{row}")
                lines.append(f".ic v({storage_node(bit, select, high, instance)})={{vdd}} "
                             f"v({storage_node(bit, select, low, instance)})=0")
    return "\n".join(lines) + "\n"


def storage_list():
    """A control block that names every storage node as $storage, for the sleep benches."""
    names = [name for q, qb, _ in storage_pairs() for name in (q, qb)]
    return ".control\nset storage = ( " + " ".join(names) + " )\n.endc\n"


def expected_reads(operations, memory=None):
    """One line a read: cycle, sample time and expected word, as the array holds it then.
    memory maps the words that hold a value before the first cycle."""
    memory, lines, times = dict(memory or {}), [], starts(operations)
    for cycle, operation in enumerate(operations):
        if operation.kind == "write":
            memory[operation.address] = operation.data
        elif operation.kind == "read":
            if operation.address not in memory:
                raise ValueError(f"cycle {cycle} reads word {operation.address} before any write")
            sample = times[cycle] + SAMPLE_OFFSET
            lines.append(f"{cycle} {sample:.12g} {memory[operation.address]}")
    return "".join(line + "\n" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a sequence's sources and expected reads")
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("--out", required=True, help="path stem, .spice and .reads are added")
    arguments = parser.parse_args(argv)
    sequence, state = SEQUENCES[arguments.sequence]
    operations = sequence()
    stem = Path(arguments.out)
    stem.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Generated by sram/stimulus.py ({arguments.sequence}); do not edit.\n"
    # Every run starts from set states, because an operating point with 256 metastable cells
    # leaves the stressed copy stuck at a timestep too small as they resolve.
    asleep = any(operation.kind == "sleep" for operation in operations)
    driven = CONTROLLER_PINS if arguments.sequence in CONTROLLER_DRIVEN else ()
    text = netlist(operations, driven) + idle_states(state, output=OUTPUT_START.get(arguments.sequence, 0xFF))
    if asleep:
        text += storage_list()
    stem.with_suffix(".spice").write_text(header + text)
    initial = {address: checker_word(address) for address in range(WORDS)} if asleep else None
    reads = expected_reads(operations, initial)
    if reads.strip():
        stem.with_suffix(".reads").write_text(reads)
    print(f"{arguments.sequence}: {len(operations)} cycles", file=sys.stderr)


if __name__ == "__main__":
    main()
