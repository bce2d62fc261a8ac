import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from model.read_path import ModelError, Table, split_at_sense, time_to_split
from sram.dose import LEVELS

# DOSE AXIS
# Each dose figure is linear in dose between the two stressed levels and zero when unstressed.
DOSE_KRAD = np.array([0.0, 100.0, 300.0])
NMOS_SHIFT = np.array([0.0, LEVELS["100krad"].nmos_shift, LEVELS["300krad"].nmos_shift])
NMOS_SIGMA = np.array([0.0, LEVELS["100krad"].nmos_sigma, LEVELS["300krad"].nmos_sigma])
LEAKAGE_SIEMENS = np.array([0.0, 1 / LEVELS["100krad"].leakage_ohms, 1 / LEVELS["300krad"].leakage_ohms])
MEASURED_KRAD = 100.0
UNSELECTED_CELLS = 15
STEP_MV = 60.0  # supply step of the offset runs


def dose_figure(points, dose_krad):
    if not 0 <= dose_krad <= DOSE_KRAD[-1]:
        raise ModelError(f"dose {dose_krad} krad is outside 0 to {DOSE_KRAD[-1]:.0f} krad")
    return float(np.interp(dose_krad, DOSE_KRAD, points))


# PARAMETERS

TABLES = ("cell_current", "weak_cell_current", "read_leakage", "reference_leakage",
          "read_capacitance", "reference_capacitance")
NUMBERS = ("vdd", "wordline_s", "sense_s", "offset_mean_v", "offset_sigma_v",
           "step_down_shift_v", "step_up_shift_v", "weak_wordline_v")


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    wordline_s: float
    sense_s: float
    offset_mean_v: float
    offset_sigma_v: float
    step_down_shift_v: float
    step_up_shift_v: float
    weak_wordline_v: float  # wordline drop of the weak-cell table, one dose sigma
    cell_current: Table
    weak_cell_current: Table
    read_leakage: Table
    reference_leakage: Table
    read_capacitance: Table
    reference_capacitance: Table

    @property
    def window_s(self):
        return self.sense_s - self.wordline_s


def save_parameters(path, corner, numbers, tables):
    text = {"corner": corner, **{name: float(numbers[name]) for name in NUMBERS}}
    for name in TABLES:
        table = tables[name]
        text[name] = {"voltage": table.voltage.tolist(), "value": table.value.tolist()}
    Path(path).write_text(json.dumps(text, indent=1) + "\n")


def load_parameters(path):
    path = Path(path)
    try:
        text = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a complete parameter file ({error})") from None
    if not isinstance(text, dict):
        raise ModelError(f"{path}: not a parameter file")
    missing = [name for name in ("corner",) + NUMBERS + TABLES if name not in text]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    numbers = {}
    for name in NUMBERS:
        value = text[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
        numbers[name] = float(value)
    tables = {}
    for name in TABLES:
        entry = text[name]
        if not isinstance(entry, dict) or set(entry) != {"voltage", "value"}:
            raise ModelError(f"{path}: {name} must hold exactly a voltage and a value list")
        try:
            tables[name] = Table.of(name, entry["voltage"], entry["value"])
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: {name}: {error}") from None

    if numbers["offset_sigma_v"] <= 0:
        raise ModelError(f"{path}: offset sigma must be positive")
    if numbers["sense_s"] <= numbers["wordline_s"]:
        raise ModelError(f"{path}: sense enable does not follow the wordline")
    return Parameters(str(text["corner"]), **numbers, **tables)


# SPLIT AT SENSE ENABLE

def line_currents(parameters, dose_krad=MEASURED_KRAD, cell=None):
    """Currents drawn from the read and reference lines, from the tables taken at 100 krad.
    Another dose moves the cell current by its threshold fall (through the slope that the
    weak-cell table gives) and the leakage by the unselected cells' dose resistors."""
    cell = parameters.cell_current if cell is None else cell
    shift = dose_figure(NMOS_SHIFT, dose_krad) - dose_figure(NMOS_SHIFT, MEASURED_KRAD)
    conductance = dose_figure(LEAKAGE_SIEMENS, dose_krad) - dose_figure(LEAKAGE_SIEMENS, MEASURED_KRAD)
    vdd = parameters.vdd

    # Wordline drop is read as threshold rise, so the slope is per volt of gate drive.
    slope = cell.minus(parameters.weak_cell_current, "cell slope")
    cell = cell.plus(lambda voltage: slope(voltage) * shift / parameters.weak_wordline_v, "cell current")
    read = cell.plus(parameters.read_leakage, "read line current")
    read = read.plus(lambda voltage: -UNSELECTED_CELLS * (vdd - voltage) * conductance, "read line current")
    reference = parameters.reference_leakage.plus(
        lambda voltage: UNSELECTED_CELLS * voltage * conductance, "reference line current")
    return read, reference


def predicted_split(parameters, dose_krad=MEASURED_KRAD, cell=None):
    """Data-line split (V) at sense enable."""
    read, reference = line_currents(parameters, dose_krad, cell)
    return split_at_sense(read, reference, parameters.read_capacitance,
                          parameters.reference_capacitance, parameters.vdd, parameters.window_s).volts


def predicted_time_to(parameters, target):
    """Time (s) from the wordline's half-supply crossing to a data-line split of `target` V."""
    read, reference = line_currents(parameters)
    return time_to_split(read, reference, parameters.read_capacitance, parameters.reference_capacitance,
                         parameters.vdd, parameters.window_s, target)


# FAILURE PROBABILITY

def wrong_read_prob(split, offset_mean, sigma):
    """P(offset > split): a split that favours a 1 by `split` is read as 0."""
    if sigma <= 0:
        raise ModelError(f"sigma {sigma} must be positive")
    return float(norm.sf((split - offset_mean) / sigma))


def read_fail_prob(split, offset_mean, sigma):
    """A bit is read both ways, so either polarity can fail."""
    return wrong_read_prob(split, offset_mean, sigma) + wrong_read_prob(split, -offset_mean, sigma)


@dataclass(frozen=True)
class Estimate:
    dose_krad: float
    bounce_mv: float
    split_v: float
    split_sigma_v: float
    offset_sigma_v: float
    fail_prob: float


def estimate(parameters, dose_krad=MEASURED_KRAD, bounce_mv=STEP_MV):
    """Per-bit read-failure probability: the sense offset, moved by the supply bounce, against
    the split, whose spread over cells comes from the weak-cell table."""
    if bounce_mv < 0:
        raise ModelError(f"bounce {bounce_mv} mV must not be negative")
    ratio = dose_figure(NMOS_SIGMA, dose_krad) / dose_figure(NMOS_SIGMA, MEASURED_KRAD)
    split = predicted_split(parameters, dose_krad)
    weak = predicted_split(parameters, dose_krad, cell=parameters.weak_cell_current)
    split_sigma = abs(split - weak) * ratio
    offset_sigma = parameters.offset_sigma_v * ratio
    sigma = math.hypot(offset_sigma, split_sigma)
    if sigma == 0:
        return Estimate(dose_krad, bounce_mv, split, 0.0, 0.0, 0.0)

    scale = bounce_mv / STEP_MV
    shifts = (0.0, parameters.step_down_shift_v * scale, parameters.step_up_shift_v * scale)
    mean = parameters.offset_mean_v * ratio
    probability = max(read_fail_prob(split, mean + shift, sigma) for shift in shifts)
    return Estimate(dose_krad, bounce_mv, split, split_sigma, offset_sigma, probability)


def worst(figures):
    """(corner, figure) with the highest figure; the first one listed wins a tie."""
    figures = list(figures)
    if not figures:
        raise ModelError("no figures to pick the worst from")
    best = figures[0]
    for corner, figure in figures[1:]:
        if not math.isfinite(figure):
            raise ModelError(f"{corner}: figure {figure} is not finite")
        if figure > best[1]:
            best = (corner, figure)
    if not math.isfinite(best[1]):
        raise ModelError(f"{best[0]}: figure {best[1]} is not finite")
    return best


# DATASHEET CURVE

CURVE_DOSES_KRAD = np.arange(0.0, 301.0, 25.0)
CURVE_BOUNCES_MV = (0.0, 60.0, 120.0)
CURVE_NOTE = "# read-failure probability per bit from the read-path model, tables from the model bench at 100 krad"


def write_curve(parameter_files, out, picture=None):
    rows = []
    for parameters in parameter_files:
        for bounce in CURVE_BOUNCES_MV:
            for dose in CURVE_DOSES_KRAD:
                result = estimate(parameters, dose, bounce)
                rows.append((parameters.corner, dose, bounce, result.split_v * 1e3,
                             result.split_sigma_v * 1e3, result.offset_sigma_v * 1e3, result.fail_prob))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(CURVE_NOTE + "\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "dose_krad", "bounce_mv", "split_mv", "split_sigma_mv",
                         "offset_sigma_mv", "fail_prob"])
        for row in rows:
            writer.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])

    if picture:
        plot_curve(rows, picture)
    return rows


def plot_curve(rows, picture):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.5, 4.2))
    for corner in dict.fromkeys(row[0] for row in rows):
        for bounce in CURVE_BOUNCES_MV:
            points = [(row[1], max(row[6], 1e-30)) for row in rows if row[0] == corner and row[2] == bounce]
            axes.semilogy(*zip(*points), label=f"{corner}, {bounce:.0f} mV bounce")
    axes.axhline(1e-6, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("total ionizing dose (krad)")
    axes.set_ylabel("read-failure probability per bit")
    axes.set_title("Read-path model (not a transistor run)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.fail_prob",
        description="Read-failure probability per bit against dose and supply bounce, from the "
                    "read-path model and the parameter files that the model bench writes.")
    parser.add_argument("parameters", nargs="+", type=Path, help="params.json of model bench runs")
    parser.add_argument("--out", required=True, type=Path, help="CSV of the curves")
    parser.add_argument("--png", type=Path, help="plot of the curves")
    arguments = parser.parse_args(argv)
    try:
        loaded = [load_parameters(path) for path in arguments.parameters]
        write_curve(loaded, arguments.out, arguments.png)
        corner, probability = worst((parameters.corner, estimate(parameters).fail_prob) for parameters in loaded)
    except ModelError as error:
        print(f"fail_prob: error: {error}", file=sys.stderr)
        return 1
    print(f"model: worst corner at 100 krad and a 60 mV bounce is {corner}, "
          f"{probability:.3g} per bit; curves in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
