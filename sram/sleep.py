"""Retention and wake errors of a sleep run."""

import argparse
import re
import sys

import numpy as np

from sram.edges import WaveformError, read_wrdata, spice_number
from sram.pattern import count_errors, load_reads
from sram.stimulus import storage_pairs

# ngspice falls back to stepping or a transient operating point when the plain one fails, and a
# cell left between its states there would read as held.
OPERATING_POINT_FAILURES = re.compile(
    r"gmin stepping failed|source stepping failed|Transient op|Timestep too small|^Error", re.I | re.M)


def retention_errors(waves, samples, pairs):
    """Cells whose storage pair has the wrong sign at any of the sample times, each cell once."""
    time = waves.scale
    samples = [samples] if np.isscalar(samples) else list(samples)
    for sample in samples:
        if sample > time[-1]:
            raise WaveformError(f"the record ends at {time[-1]:.4g} s, before the retention sample at {sample:.4g} s")
    lost = []
    for q, qb, expected in pairs:
        for sample in samples:
            split = float(np.interp(sample, time, waves.column(q)) - np.interp(sample, time, waves.column(qb)))
            if (split > 0) != bool(expected) or split == 0:
                lost.append(f"{q}: Q - QB = {split * 1e3:.1f} mV at {sample:.6g} s, expected {expected}")
                break
    return lost


def check_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"can't read the run log: {error}") from error
    match = OPERATING_POINT_FAILURES.search(text)
    if match:
        raise WaveformError(f"{path}: the sleep operating point did not converge ({match.group(0)!r})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="count retention and wake errors of a sleep run")
    parser.add_argument("waves", help="wrdata file with time, v(q0) to v(q7) and every storage node")
    parser.add_argument("reads", help="expected reads from sram.stimulus")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--sample", type=spice_number, action="append", required=True,
                        help="time at which the storage pairs are read, s; give it again for more")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    arguments = parser.parse_args(argv)
    try:
        check_log(arguments.log)
        waves = read_wrdata(arguments.waves)
        lost = retention_errors(waves, arguments.sample, storage_pairs())
        wake, details = count_errors(waves, load_reads(arguments.reads), arguments.vdd)
    except WaveformError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    for line in (lost + details)[:40]:
        print(f"* {line}")
    print(f"retention_errors = {len(lost)}")
    print(f"wake_errors = {wake}")
    print(f"errors = {len(lost) + wake}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
