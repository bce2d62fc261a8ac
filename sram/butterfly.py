import argparse
import sys
from pathlib import Path

import numpy as np

from sram.edges import voltage
from sram.waveform import WaveformError, read_wrdata

SPAN_FRACTION = 0.9  # a sweep must reach this fraction of vdd
SPAN_TOLERANCE = 1e-3  # and start within this fraction of vdd of zero
ROOT2 = np.sqrt(2.0)


class MarginError(Exception):
    pass


def rotated(x, y, label):
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    steps = np.diff(u)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MarginError(f"curve {label} folds back on itself when turned by 45 degrees")
    order = np.argsort(u)
    return u[order], v[order]


def as_curve(forced, response, label):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape or len(forced) < 2:
        raise MarginError(f"sweep {label} needs two equal arrays of at least 2 points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise MarginError(f"sweep {label} holds a value that is not finite")
    return forced, response


def read_margin(xa, ya, xb, yb):
    """Side of the largest square in each lobe of a read butterfly, in volts.

    Sweep A forces Q = xa and gives QB = ya, and sweep B forces QB = xb and gives Q = yb. In the
    plane of Q against QB, curve A is (xa, ya) and curve B is (yb, xb). Both are turned by
    45 degrees, with u = (Q - QB) / sqrt(2) along the anti-diagonal and v = (Q + QB) / sqrt(2)
    along the diagonal, and interpolated onto every u of either curve where both exist. The
    difference D = vA - vB is the diagonal of a square with one corner on each curve.

    The result is (lobe_q0, lobe_q1). The lobe where Q is low lies at small u, where A is the
    outer curve and D is positive, and the lobe where Q is high lies at large u, where D is
    negative. The u axis is split where that leaves the smaller lobe largest, and each lobe is
    max(D) or max(-D) on its own side, divided by sqrt(2). A cell that loses a state in read
    therefore shows that lobe as zero or negative, and a negative lobe is the diagonal shift
    that the curves still need before they touch on that side.
    """
    xa, ya = as_curve(xa, ya, "A")
    xb, yb = as_curve(xb, yb, "B")
    ua, va = rotated(xa, ya, "A")
    ub, vb = rotated(yb, xb, "B")

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not low < high:
        raise MarginError("the two curves share no range after turning by 45 degrees")
    grid = np.union1d(ua, ub)
    grid = grid[(grid >= low) & (grid <= high)]
    difference = np.interp(grid, ua, va) - np.interp(grid, ub, vb)
    if len(grid) < 2:
        raise MarginError("the two curves overlap at a single point")

    # best split of the u axis
    left = np.maximum.accumulate(difference)[:-1]
    right = np.maximum.accumulate(-difference[::-1])[::-1][1:]
    smaller, total = np.minimum(left, right), left + right
    best = np.lexsort((-total, -smaller))[0]
    return float(left[best] / ROOT2), float(right[best] / ROOT2)


def rnm(xa, ya, xb, yb):
    return min(read_margin(xa, ya, xb, yb))


def check_span(swept, vdd, label):
    if swept.min() > SPAN_TOLERANCE * vdd or swept.max() < SPAN_FRACTION * vdd:
        raise MarginError(f"sweep {label} covers {swept.min():.4g} V to {swept.max():.4g} V, "
                          f"which does not reach from 0 V to {SPAN_FRACTION * vdd:.4g} V")


def load_sweep(path, response, vdd, label):
    record = read_wrdata(path)
    swept, answer = record.scale, record.column(response)
    steps = np.diff(swept)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MarginError(f"{path}: the swept column {record.names[0]} is not monotonic")
    check_span(swept, vdd, label)
    return swept, answer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.butterfly",
                                     description="Read noise margin from two DC sweeps of a cell.")
    parser.add_argument("--vdd", type=voltage, required=True)
    parser.add_argument("--a", type=Path, required=True, help="wrdata of the sweep forcing Q")
    parser.add_argument("--a-out", required=True, help="column of QB in that file")
    parser.add_argument("--b", type=Path, required=True, help="wrdata of the sweep forcing QB")
    parser.add_argument("--b-out", required=True, help="column of Q in that file")
    parser.add_argument("--name", default="rnm_mv")
    arguments = parser.parse_args(argv)

    try:
        xa, ya = load_sweep(arguments.a, arguments.a_out, arguments.vdd, "A")
        xb, yb = load_sweep(arguments.b, arguments.b_out, arguments.vdd, "B")
        lobe_q0, lobe_q1 = read_margin(xa, ya, xb, yb)
    except (WaveformError, MarginError) as error:
        print(f"butterfly: error: {error}", file=sys.stderr)
        return 1
    print(f"* lobe with Q low {lobe_q0 * 1e3:.6g} mV")
    print(f"* lobe with Q high {lobe_q1 * 1e3:.6g} mV")
    print(f"{arguments.name} = {min(lobe_q0, lobe_q1) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
