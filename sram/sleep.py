"""Retention and wake errors of a sleep run."""

import argparse
import re
import sys

import numpy as np

from sram.edges import WaveformError, read_wrdata, spice_number
from sram.pattern import count_errors, load_reads
from sram.stimulus import storage_pairs

SUPPLY = "v(vdd)"
PERIPHERY = "v(xdut.vdd_peri)"
CELL_GROUND = "v(xdut.xarray.vss_cell)"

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


def sample(waves, name, time):
    if not waves.scale[0] <= time <= waves.scale[-1]:
        raise WaveformError(f"{waves.source}: {time:.6g} s is outside the record")
    return float(np.interp(time, waves.scale, waves.column(name)))


def rail_figures(waves, asleep, settled, end, access):
    """The cell ground while sleep is entered (from SLP rising to the settled window), the cell
    voltage and the gated rail at the end of sleep, and both rails at the first access."""
    if not asleep < settled <= end < access:
        raise WaveformError(f"sleep times out of order: {asleep:.6g}, {settled:.6g}, {end:.6g}, {access:.6g} s")
    time = waves.scale
    window = (time >= asleep) & (time <= settled)
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"{waves.source}: fewer than two points while sleep is entered")
    ground = waves.column(CELL_GROUND)
    supply = waves.column(SUPPLY)
    wake_supply = sample(waves, SUPPLY, access)
    return {
        "entry_vss_cell_mv": float(np.max(ground[window])) * 1e3,
        "entry_cell_voltage_mv": float(np.min(supply[window] - ground[window])) * 1e3,
        "cell_voltage_mv": (sample(waves, SUPPLY, end) - sample(waves, CELL_GROUND, end)) * 1e3,
        "vdd_peri_mv": sample(waves, PERIPHERY, end) * 1e3,
        "wake_vdd_peri_pct": sample(waves, PERIPHERY, access) / wake_supply * 100,
        "wake_vss_cell_mv": sample(waves, CELL_GROUND, access) * 1e3,
    }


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
    parser.add_argument("--asleep", type=spice_number, required=True, help="time at which SLP rises, s")
    parser.add_argument("--awake", type=spice_number, required=True, help="time at which SLP falls, s")
    parser.add_argument("--access", type=spice_number, default=20e-9,
                        help="time from SLP falling to the first access, s (one cycle)")
    arguments = parser.parse_args(argv)
    try:
        check_log(arguments.log)
        waves = read_wrdata(arguments.waves)
        lost = retention_errors(waves, arguments.sample, storage_pairs())
        duration = arguments.awake - arguments.asleep
        rails = rail_figures(waves, arguments.asleep, arguments.asleep + 0.8 * duration,
                             arguments.awake - 100e-9, arguments.awake + arguments.access)
        wake, details = count_errors(waves, load_reads(arguments.reads), arguments.vdd)
    except WaveformError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    for line in (lost + details)[:40]:
        print(f"* {line}")
    for name, value in rails.items():
        print(f"{name} = {value:.4g}")
    print(f"retention_errors = {len(lost)}")
    print(f"wake_errors = {wake}")
    print(f"errors = {len(lost) + wake}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
