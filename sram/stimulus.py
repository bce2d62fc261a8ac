"""Input waveforms and expected reads for the whole-macro benches."""

import argparse
import dataclasses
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
SAE_RISE = 6.6e-9
SAE_FALL = 14.0e-9
PCH_N_FALL = 14.0e-9

# Q is sampled at the host's next clock edge, which is the start of the following cycle.
SAMPLE_OFFSET = CYCLE - 0.05e-9


@dataclasses.dataclass(frozen=True)
class Operation:
    kind: str  # "read", "write" or "idle"
    address: int = 0
    data: int = 0


def read(address):
    return Operation("read", address)


def write(address, data):
    return Operation("write", address, data)


def idle():
    return Operation("idle")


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
    """Word 0 is written, then word 2 of the same columns at the opposite value, so Q and the
    bitlines start from the wrong side of the read of word 0. The other rows start opposite too."""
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
    return [idle()] * 10


def smoke():
    """A short check of writes and reads in both columns of a pair."""
    return [idle(), write(0, 0x5A), write(1, 0xC3), write(2, 0x0F), read(0), read(1), read(2), read(0)]


# INITIAL STATES
def checkerboard_state(bit, select, row):
    return (checker_word(2 * row + select) >> bit) & 1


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
}


# WAVEFORMS
def _levels(operations):
    """Logic level of each bench-driven pin in each cycle."""
    pins = {f"A{bit}": [] for bit in range(5)} | {f"D{bit}": [] for bit in range(BITS)} | {"WE": []}
    for operation in operations:
        for bit in range(5):
            pins[f"A{bit}"].append((operation.address >> bit) & 1)
        for bit in range(BITS):
            pins[f"D{bit}"].append((operation.data >> bit) & 1)
        pins["WE"].append(int(operation.kind == "write"))
    return pins


def _pwl(values):
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = cycle * CYCLE
            points += [(start, values[cycle - 1]), (start + EDGE, values[cycle])]
    return " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else 0}" for time, level in points)


def _phase(name, rise, fall, cycles):
    """A periodic phase pulse from the bench's timing generator."""
    width = fall - rise - EDGE
    return (f"V{name}_DRV {name}_DRV 0 PULSE(0 {{vdd}} {rise:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {CYCLE:.4g})\n"
            f"R{name}_DRV {name}_DRV {name} {SOURCE_OHMS}\n")


def netlist(operations, phases=True):
    cycles = len(operations)
    lines = [f"* {cycles} cycles of {CYCLE * 1e9:.0f} ns"]
    for pin, values in _levels(operations).items():
        lines.append(f"V{pin}_DRV {pin}_DRV 0 PWL({_pwl(values)})")
        lines.append(f"R{pin}_DRV {pin}_DRV {pin} {SOURCE_OHMS}")

    # Precharge is low from 14 ns of a cycle to 4 ns of the next, so it is a high pulse.
    text = "\n".join(lines) + "\n"
    if phases:
        text += _phase("PCH_N", PCH_N_RISE, PCH_N_FALL, cycles)
        text += _phase("WLE", WLE_RISE, WLE_FALL, cycles)
        text += _phase("SAE", SAE_RISE, SAE_FALL, cycles)
    else:
        for name in ("PCH_N", "WLE", "SAE"):
            text += f"V{name}_DRV {name}_DRV 0 0\nR{name}_DRV {name}_DRV {name} {SOURCE_OHMS}\n"
    text += f"VSLP_DRV SLP_DRV 0 0\nRSLP_DRV SLP_DRV SLP {SOURCE_OHMS}\n"
    text += f".csparam tstop={cycles * CYCLE:.6g}\n"
    return text


def idle_states(state=checkerboard_state, instance="xdut"):
    """Initial conditions for an idle macro: each cell as state(bit, select, row) gives, and each
    output latch holding a one, since both of its inputs sit high from the start and it would
    otherwise rest at its metastable point."""
    lines = []
    for bit in range(BITS):
        latch = f"{instance}.xarray.xbit{bit}.xio.xsa"
        lines.append(f".ic v({latch}.sq)={{vdd}} v({latch}.sqb)=0")
        for select, column in ((0, f"xarray.xbit{bit}.xio.xcol"), (1, f"xarray.xbit{bit}.xodd")):
            for row in range(16):
                high = state(bit, select, row)
                node = f"{instance}.{column}"
                lines.append(f".ic v({node}.q{row})={'{vdd}' if high else 0} v({node}.qb{row})={0 if high else '{vdd}'}")
    return "\n".join(lines) + "\n"


def expected_reads(operations):
    """One line a read: cycle, sample time and expected word, as the array holds it then."""
    memory, lines = {}, []
    for cycle, operation in enumerate(operations):
        if operation.kind == "write":
            memory[operation.address] = operation.data
        elif operation.kind == "read":
            if operation.address not in memory:
                raise ValueError(f"cycle {cycle} reads word {operation.address} before any write")
            sample = cycle * CYCLE + SAMPLE_OFFSET
            lines.append(f"{cycle} {sample:.6e} {memory[operation.address]}")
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
    text = netlist(operations, phases=arguments.sequence != "standby") + idle_states(state)
    stem.with_suffix(".spice").write_text(header + text)
    reads = expected_reads(operations)
    if reads.strip():
        stem.with_suffix(".reads").write_text(reads)
    print(f"{arguments.sequence}: {len(operations)} cycles", file=sys.stderr)


if __name__ == "__main__":
    main()
