import argparse
import re
import sys
from pathlib import Path

import numpy as np

from sram.waveform import WaveformError, read_wrdata

BAND_FRACTION = 0.1  # settled means within this fraction of vdd of the rail
RISING, FALLING = 1, -1


class EdgeError(Exception):
    pass


class RecordTooShort(EdgeError):
    pass


class NoWordlineEdge(EdgeError):
    pass


class NoCrossing(EdgeError):
    pass


class NotSettled(EdgeError):
    pass


class WrongDirection(EdgeError):
    pass


def require_increasing(time, source="record"):
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0)) + 1
        raise WaveformError(f"{source}: time does not increase at row {index + 1} "
                            f"({time[index - 1]:.6g} then {time[index]:.6g})")


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(s|v)?",
                          re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# CROSSINGS

def crossings(time, values, level, direction):
    before, after = values[:-1], values[1:]
    if direction == RISING:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def first_after(times, start, end, strict=False):
    inside = times[(times > start if strict else times >= start) & (times <= end)]
    return float(inside[0]) if len(inside) else None


def check_window(time, start, end):
    if not start < end:
        raise ValueError(f"window start {start:.6g} s is not before its end {end:.6g} s")
    if time[-1] < end:
        raise RecordTooShort(f"record ends at {time[-1]:.6g} s, before the window end {end:.6g} s")


def wordline_edge(time, wl, vdd, start, end):
    edge = first_after(crossings(time, wl, vdd / 2, RISING), start, end)
    if edge is None:
        raise NoWordlineEdge(f"WL does not rise through {vdd / 2:.4g} V between "
                             f"{start:.6g} s and {end:.6g} s")
    return edge


def window_values(time, values, begin, end):
    inside = (time > begin) & (time < end)
    return np.append(values[inside], np.interp(end, time, values))


# MEASUREMENTS

def access_ns(time, wl, q, vdd, start, end, expect):
    """Read access in ns from WL at 50 % to Q at 50 % towards the expected value.

    Q must cross after the WL edge and before end, then reach and keep the band within 10 % of
    vdd of the expected rail until end. A Q that is already on the right side at the WL edge has
    no crossing and fails.
    """
    time, wl, q = (np.asarray(array, dtype=float) for array in (time, wl, q))
    require_increasing(time)
    check_window(time, start, end)
    wordline = wordline_edge(time, wl, vdd, start, end)

    toward = RISING if expect else FALLING
    crossing = first_after(crossings(time, q, vdd / 2, toward), wordline, end, strict=True)
    if crossing is None:
        raise NoCrossing(f"Q does not cross {vdd / 2:.4g} V towards {expect} between the WL edge "
                         f"at {wordline:.6g} s and {end:.6g} s")

    # settling after the crossing
    back = first_after(crossings(time, q, vdd / 2, -toward), crossing, end, strict=True)
    if back is not None:
        raise NotSettled(f"Q crosses towards {expect} at {crossing:.6g} s and back at {back:.6g} s")
    after = window_values(time, q, crossing, end)
    band = BAND_FRACTION * vdd
    inside = after >= vdd - band if expect else after <= band
    if not inside.any():
        raise NotSettled(f"Q does not come within {band:.4g} V of the rail before {end:.6g} s")
    if not inside[int(np.argmax(inside)):].all():
        raise NotSettled(f"Q leaves the band within {band:.4g} V of the rail before {end:.6g} s")
    return (crossing - wordline) * 1e9


def flip_ns(time, wl, q, qb, vdd, start, end, expect):
    """Write flip in ns from WL at 50 % to the first crossing of Q and QB after it.

    The crossing must go the expected way (Q ends high for 1, low for 0).
    """
    time, wl, q, qb = (np.asarray(array, dtype=float) for array in (time, wl, q, qb))
    require_increasing(time)
    check_window(time, start, end)
    wordline = wordline_edge(time, wl, vdd, start, end)

    difference = q - qb
    rising = first_after(crossings(time, difference, 0.0, RISING), wordline, end, strict=True)
    falling = first_after(crossings(time, difference, 0.0, FALLING), wordline, end, strict=True)
    found = [edge for edge in (rising, falling) if edge is not None]
    if not found:
        raise NoCrossing(f"Q and QB do not cross between the WL edge at {wordline:.6g} s "
                         f"and {end:.6g} s")
    crossing = min(found)
    if (crossing == rising) != bool(expect):
        went = "high" if crossing == rising else "low"
        raise WrongDirection(f"Q goes {went} across QB at {crossing:.6g} s, expected {expect}")
    return (crossing - wordline) * 1e9


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no value to pick the worst of")
    if any(np.isnan(value) for value in values):
        raise ValueError("a value is not a number")
    return max(values)


# COMMAND LINE

def window(text):
    # The record is optional and may itself hold colons, so the fields are split from the right.
    parts = text.rsplit(":", 3)
    record = Path(parts[0]) if len(parts) == 4 else None
    times = parts[-3:]
    if len(times) != 3 or times[2].strip() not in ("0", "1") or (record is not None and not parts[0]):
        raise argparse.ArgumentTypeError(f"{text!r} is not [RECORD:]START:END:EXPECT with EXPECT 0 or 1")
    try:
        return record, spice_number(times[0]), spice_number(times[1]), int(times[2])
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def voltage(text):
    try:
        value = spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"vdd {text} must be positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.edges",
                                     description="Read access and write flip from wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True)
    for command, option, figure in (("access", "--read", "access_ns"),
                                    ("flip", "--write", "flip_ns")):
        sub = commands.add_parser(command)
        sub.add_argument("file", type=Path, nargs="?",
                         help="wrdata file with wr_singlescale and wr_vecnames, for windows that name none")
        sub.add_argument("--vdd", type=voltage, required=True)
        sub.add_argument("--wl", required=True, help="wordline column, as in the header")
        sub.add_argument("--q", required=True, action="append",
                         help="Q column, repeated for several outputs read at once")
        if command == "flip":
            sub.add_argument("--qb", required=True, help="QB column")
        sub.add_argument(option, dest="windows", type=window, action="append", required=True,
                         metavar="[RECORD:]START:END:EXPECT",
                         help="times in s, suffixes allowed; RECORD is a wrdata file in place of FILE")
        sub.add_argument("--name", default=figure)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "flip" and len(arguments.q) != 1:
            raise ValueError("flip takes one Q column")
        records = {}
        results = []
        for number, (path, start, end, expect) in enumerate(arguments.windows, start=1):
            path = path or arguments.file
            if path is None:
                raise ValueError(f"window {number} names no record and no record was given")
            if path not in records:
                records[path] = read_wrdata(path)
                require_increasing(records[path].scale, str(path))
            record = records[path]
            time = record.scale
            wl = record.column(arguments.wl)
            qb = record.column(arguments.qb) if arguments.command == "flip" else None
            for name in arguments.q:
                q = record.column(name)
                try:
                    if arguments.command == "access":
                        value = access_ns(time, wl, q, arguments.vdd, start, end, expect)
                    else:
                        value = flip_ns(time, wl, q, qb, arguments.vdd, start, end, expect)
                except (EdgeError, ValueError) as error:
                    raise EdgeError(f"{arguments.command} {number} of {name} in {path} ({start:.6g} s "
                                    f"to {end:.6g} s, expect {expect}): {error}") from None
                results.append(value)
                print(f"* {arguments.command} {number} of {name} in {path} from {start:.6g} s to "
                      f"{end:.6g} s expecting {expect} takes {value:.6g} ns")
        print(f"{arguments.name} = {worst(results):.6g}")
    except (WaveformError, EdgeError, ValueError) as error:
        print(f"edges: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
