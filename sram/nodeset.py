"""Nodesets from the last point of an ngspice ASCII rawfile.

The clamp's loop bench starts its operating point from the node voltages that a settling
transient reached, since an operating point found from nodesets on the cells alone left the
array's cells at a metastable middle.
"""
import argparse
import math
import sys
from pathlib import Path


class RawError(Exception):
    pass


def last_point(path):
    """Names and values of every node voltage at the last point of an ASCII rawfile."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RawError(f"cannot read {path}: {error}") from None
    try:
        count = next(int(line.split(":", 1)[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":", 1)[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path}: not an ngspice ASCII rawfile") from None
    if points < 1:
        raise RawError(f"{path}: no points")
    variables = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path}: unparsed variable line: {line!r}")
        variables.append((fields[1], fields[2]))
    values = [field for line in lines[values_at:] for field in line.split()]
    if len(values) != points * (count + 1):
        raise RawError(f"{path}: {len(values)} values for {points} points of {count} variables")
    last = values[-(count + 1):]
    found = []
    for (name, kind), text in zip(variables, last[1:]):
        try:
            value = float(text)
        except ValueError:
            raise RawError(f"{path}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RawError(f"{path}: {name} is not finite")
        if kind == "voltage":
            found.append((name, value))
    if not found:
        raise RawError(f"{path}: no node voltages")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.nodeset", description=__doc__.splitlines()[0])
    parser.add_argument("raw", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = last_point(arguments.raw)
    except RawError as error:
        print(f"nodeset: error: {error}", file=sys.stderr)
        return 1
    lines = [f"* written by python3 -m sram.nodeset from {arguments.raw.name}"]
    lines += [f".nodeset v({name.removeprefix('v(').removesuffix(')')})={value:.9g}" for name, value in found]
    arguments.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
