"""Bit errors of a pattern run, counted at the host's sampling edge."""

import argparse
import sys

import numpy as np

from sram.waveform import WaveformError, read_wrdata
from sram.stimulus import SAE_RISE, SAMPLE_OFFSET

BITS = 8
HIGH_SHARE = 0.9  # a one must be within 10 % of the supply
LOW_SHARE = 0.1


def load_reads(path):
    reads = []
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"can't read the expected reads: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise WaveformError(f"{path}:{number}: expected 'cycle time word', got {line!r}")
        try:
            reads.append((int(words[0]), float(words[1]), int(words[2])))
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if not reads:
        raise WaveformError(f"{path} lists no reads")
    return reads


def count_errors(waves, reads, vdd, outputs=None):
    """Bits that are wrong or undecided at each sample time. Returns (errors, details)."""
    outputs = outputs or [f"v(q{bit})" for bit in range(BITS)]
    time = waves.scale
    if reads[-1][1] > time[-1]:
        raise WaveformError(f"the record ends at {time[-1]:.4g} s, before the last sample at {reads[-1][1]:.4g} s")
    errors, details = 0, []
    for cycle, sample, word in reads:
        for bit, name in enumerate(outputs):
            level = float(np.interp(sample, time, waves.column(name)))
            expected = (word >> bit) & 1
            good = level > HIGH_SHARE * vdd if expected else level < LOW_SHARE * vdd
            if not good:
                errors += 1
                details.append(f"cycle {cycle} bit {bit}: {level:.3f} V, expected {expected}")
    return errors, details


def smallest_split(waves, reads, line, line_bar, bit=0):
    """Smallest data-line split at SAE over the reads, in V, signed towards the expected bit."""
    time = waves.scale
    splits = []
    for cycle, sample, word in reads:
        sense = sample - SAMPLE_OFFSET + SAE_RISE
        split = float(np.interp(sense, time, waves.column(line)) - np.interp(sense, time, waves.column(line_bar)))
        splits.append(split if (word >> bit) & 1 else -split)
    return min(splits)


def main(argv=None):
    parser = argparse.ArgumentParser(description="count bit errors of a pattern run")
    parser.add_argument("waves", help="wrdata file with time and v(q0) to v(q7)")
    parser.add_argument("reads", help="expected reads from sram.stimulus")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--name", default="errors")
    parser.add_argument("--minimum-reads", type=int, default=1)
    parser.add_argument("--split", nargs=2, metavar=("DL", "DLB"),
                        help="data-line columns of bit 0, whose smallest split at SAE is printed")
    parser.add_argument("--split-name", default="split_mv")
    arguments = parser.parse_args(argv)
    try:
        reads = load_reads(arguments.reads)
        if len(reads) < arguments.minimum_reads:
            raise WaveformError(f"only {len(reads)} reads, fewer than {arguments.minimum_reads}")
        waves = read_wrdata(arguments.waves)
        errors, details = count_errors(waves, reads, arguments.vdd)
        split = smallest_split(waves, reads, *arguments.split) if arguments.split else None
    except WaveformError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for line in details[:40]:
        print(f"* {line}")
    print(f"* {len(reads)} reads of {BITS} bits sampled")
    if split is not None:
        print(f"{arguments.split_name} = {split * 1e3:.9g}")
    print(f"{arguments.name} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
