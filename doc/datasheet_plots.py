import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
FIGURE = (5.0, 3.2)
DPI = 110


class PlotError(Exception):
    pass


# READING
def read_values(run, row):
    """(where, value) of every line of a row in a run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        lines = list(csv.DictReader(path.open()))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from error
    values = []
    for line in lines:
        if line.get("row") != row:
            continue
        try:
            values.append((line["where"], float(line["value"])))
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path}: unreadable value in {line}") from error
    return values


def access_points(runs):
    """{corner: {temperature: access ns}} over every run given."""
    points = {}
    for run in runs:
        for where, value in read_values(run, "read_access"):
            match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", where)
            if not match:
                raise PlotError(f"{run}: read_access at {where!r} has no corner and temperature")
            points.setdefault(match[1], {})[float(match[2])] = value
    if not points:
        raise PlotError("no read_access figures in the runs given")
    return points


def margin_samples(run):
    """{corner: [read noise margin of each sample in mV]} from the butterfly runs."""
    samples = {}
    for log in sorted((Path(run) / "spec" / "butterfly_100krad").glob("*/command.log")):
        corner = log.parent.name.split("_vdd_")[0]
        found = re.findall(r"^rnm_mv = ([-\d.eE+]+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log}: expected one rnm_mv line, found {len(found)}")
        samples.setdefault(corner, []).append(float(found[0]))
    if not samples:
        raise PlotError(f"{run}: no butterfly runs")
    return samples


# Each figure of `make leakage` is one block, asleep and with the address at 0, so one row driver
# sees both predecoder lines high, six see one and nine see none.
MACRO_BLOCKS = {
    "pair_asleep": ("Cells and footers", 8),
    "clamp_bias": ("Clamp and reference", 1),
    "headers_asleep": ("Headers", 1),
    "control_asleep": ("Always-on control", 1),
}


def leakage_blocks(path):
    """[(block, nA of the macro asleep)] from the `block_na` lines that `make leakage` prints."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] != ["block_na"]:
            continue
        if len(words) % 2 != 1:
            raise PlotError(f"{path}: unpaired names and values in {line!r}")
        for name, value in zip(words[1::2], words[2::2]):
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise PlotError(f"{path}: {error}") from error
    missing = [name for name in MACRO_BLOCKS if name not in figures]
    if missing:
        raise PlotError(f"{path}: no figure for {', '.join(missing)}")
    blocks = {}
    for name, (block, count) in MACRO_BLOCKS.items():
        blocks[block] = blocks.get(block, 0.0) + count * figures[name]
    return list(blocks.items())


def dose_curve(path, bounce_mv=60.0):
    """{corner: (dose, split mV, failure probability)} at one supply bounce, from the curve that
    `make model-curves` writes."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from error
    rows = list(csv.DictReader(lines))
    needed = ("corner", "dose_krad", "bounce_mv", "split_mv", "fail_prob")
    if not rows or any(name not in rows[0] for name in needed):
        raise PlotError(f"{path}: expected the columns {', '.join(needed)}")
    curves = {}
    try:
        for row in rows:
            if float(row["bounce_mv"]) == bounce_mv:
                curves.setdefault(row["corner"], []).append(
                    (float(row["dose_krad"]), float(row["split_mv"]), float(row["fail_prob"])))
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if not curves:
        raise PlotError(f"{path}: no rows at {bounce_mv:g} mV of bounce")
    return curves


# PLOTS
def plot_access(runs, out):
    points = access_points(runs)
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        if corner in points:
            temperatures = sorted(points[corner])
            axes.plot(temperatures, [points[corner][t] for t in temperatures], marker="o", label=corner)
    axes.axhline(5.0, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Read access (ns)")
    axes.set_title("Wordline to Q, 100 krad, extracted column")
    axes.set_ylim(2.5, 5.5)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    return figure


def plot_margin(run, out):
    samples = margin_samples(run)
    figure, axes = plt.subplots(figsize=FIGURE)
    corners = [corner for corner in CORNERS if corner in samples]
    axes.boxplot([samples[corner] for corner in corners], whis=(0, 100))
    axes.set_xticks(range(1, len(corners) + 1), corners)
    axes.axhline(50, color="black", linestyle="--", linewidth=1)
    axes.set_ylabel("Read noise margin (mV)")
    axes.set_title("1.08 V, 100 krad, extracted cell, 100 samples a corner")
    return figure


def plot_standby(path, out):
    blocks = leakage_blocks(path)
    figure, axes = plt.subplots(figsize=FIGURE)
    names = [name for name, _ in blocks]
    currents = [current for _, current in blocks]
    axes.barh(names, currents)
    axes.invert_yaxis()
    axes.set_xlabel(f"Current asleep (nA), {sum(currents):.0f} in all")
    axes.set_title("Asleep at ff, 1.2 V, 125 C, schematic")
    figure.tight_layout()
    return figure


def plot_dose(path, out):
    curves = dose_curve(path)
    figure, (split_axes, probability_axes) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for corner in CORNERS:
        if corner in curves:
            dose, split, probability = zip(*sorted(curves[corner]))
            split_axes.plot(dose, split, marker=".", label=corner)
            probability_axes.semilogy(dose, [max(value, 1e-30) for value in probability], marker=".", label=corner)
    split_axes.axhline(350, color="black", linestyle="--", linewidth=1)
    split_axes.set_xlabel("Dose (krad)")
    split_axes.set_ylabel("Differential at SAE (mV)")
    split_axes.legend(fontsize=7)
    probability_axes.axhline(1e-6, color="black", linestyle="--", linewidth=1)
    probability_axes.set_xlabel("Dose (krad)")
    probability_axes.set_ylabel("Read failures a bit")
    figure.suptitle("Read-path model, 60 mV supply bounce", fontsize=10)
    return figure


PLOTS = {"access": plot_access, "margin": plot_margin, "standby": plot_standby, "dose": plot_dose}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a datasheet curve")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    inputs = arguments.inputs if arguments.plot == "access" else arguments.inputs[0]
    try:
        figure = PLOTS[arguments.plot](inputs, arguments.out)
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    figure.tight_layout()
    source = " ".join(str(Path(path)) for path in arguments.inputs)
    figure.savefig(arguments.out, dpi=DPI, metadata={"Description": f"Generated by doc/datasheet_plots.py from {source}"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
