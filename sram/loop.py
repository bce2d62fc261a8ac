import argparse
import sys
from pathlib import Path

import numpy as np

from sram.waveform import WaveformError, read_wrdata

FEEDBACK_PHASE_LIMIT = 90.0  # degrees from zero at the lowest frequency for negative feedback


class LoopError(Exception):
    pass


def crossings(frequency, gain_db, phase_deg):
    """Phase margin at each frequency where the loop gain falls through unity.

    The phase is unwrapped from the lowest frequency, and both unity and the phase are
    interpolated on a logarithmic frequency axis.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.ndim != 1 or not (frequency.shape == gain_db.shape == phase_deg.shape) or len(frequency) < 2:
        raise LoopError("the sweep needs equal arrays of frequency, gain and phase with at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))):
        raise LoopError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies are not positive and rising")

    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > FEEDBACK_PHASE_LIMIT:
        raise LoopError(f"the loop phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, "
                        f"so the feedback is not negative there")

    if gain_db[0] <= 0:
        raise LoopError(f"the loop gain is {gain_db[0]:.2f} dB at {frequency[0]:.4g} Hz and never "
                        f"exceeds unity above it in the sweep (peak {gain_db.max():.2f} dB), "
                        f"so the clamp is not regulating")
    if gain_db[-1] >= 0:
        raise LoopError(f"the loop gain is still {gain_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, "
                        f"the end of the sweep")

    log_frequency = np.log10(frequency)
    found = []
    for i in np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        at = log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i])
        phase_at = phase[i] + share * (phase[i + 1] - phase[i])
        found.append((10.0 ** at, 180.0 + phase_at))
    return found


def worst_margin(frequency, gain_db, phase_deg):
    return min(crossings(frequency, gain_db, phase_deg), key=lambda crossing: crossing[1])


def load(path, gain, phase):
    record = read_wrdata(path)
    return record.scale, record.column(gain), record.column(phase)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.loop",
                                     description="Phase margin of a loop gain from an AC sweep.")
    parser.add_argument("sweep", type=Path, help="wrdata of frequency, loop gain in dB and phase in degrees")
    parser.add_argument("--gain", default="loop_gain_db", help="column of the loop gain in dB")
    parser.add_argument("--phase", default="loop_phase_deg", help="column of the loop phase in degrees")
    parser.add_argument("--name", default="phase_margin_deg")
    arguments = parser.parse_args(argv)

    try:
        frequency, gain_db, phase_deg = load(arguments.sweep, arguments.gain, arguments.phase)
        found = crossings(frequency, gain_db, phase_deg)
    except (WaveformError, LoopError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    for unity, margin in found:
        print(f"* unity loop gain at {unity:.6g} Hz, phase margin {margin:.4g} degrees")
    unity, margin = min(found, key=lambda crossing: crossing[1])
    print(f"* loop gain {gain_db[0]:.4g} dB at {frequency[0]:.4g} Hz")
    print(f"unity_gain_hz = {unity:.6g}")
    print(f"{arguments.name} = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
