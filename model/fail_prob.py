import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from model.read_path import ModelError, Side, Surface, Table, Waveform, read
from sram.dose import LEVELS

# DOSE AXIS
# Each dose figure is linear in dose between the two stressed levels and zero when unstressed.
DOSE_KRAD = np.array([0.0, 100.0, 300.0])
NMOS_SHIFT = np.array([0.0, LEVELS["100krad"].nmos_shift, LEVELS["300krad"].nmos_shift])
NMOS_SIGMA = np.array([0.0, LEVELS["100krad"].nmos_sigma, LEVELS["300krad"].nmos_sigma])
LEAKAGE_SIEMENS = np.array([0.0, 1 / LEVELS["100krad"].leakage_ohms, 1 / LEVELS["300krad"].leakage_ohms])
MEASURED_KRAD = 100.0
UNSELECTED_CELLS = 15

# SUPPLY PHASES
# The tables are taken with the supply held this far under VDD through the whole read. The
# pattern benches read every other cycle 60 mV low, and a supply bounce reads between the phases.
PHASE_DROPS_MV = (0.0, 60.0, 120.0)
NOMINAL, LOW = 0, 1
STEP_MV = 60.0  # supply step of the offset runs


def dose_figure(points, dose_krad):
    if not 0 <= dose_krad <= DOSE_KRAD[-1]:
        raise ModelError(f"dose {dose_krad} krad is outside 0 to {DOSE_KRAD[-1]:.0f} krad")
    return float(np.interp(dose_krad, DOSE_KRAD, points))


# PARAMETERS

NUMBERS = ("vdd", "start_s", "sense_s", "offset_mean_v", "offset_sigma_v",
           "step_down_shift_v", "step_up_shift_v", "threshold_sigma_v", "weak_threshold_v")
SIDE_TABLES = ("bitline_capacitance", "data_capacitance", "bitline_leakage", "data_leakage",
               "mux_conductance")


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    start_s: float  # precharge released, both lines at the phase's supply
    sense_s: float
    offset_mean_v: float
    offset_sigma_v: float
    step_down_shift_v: float
    step_up_shift_v: float
    threshold_sigma_v: float  # access threshold sigma at 100 krad
    weak_threshold_v: float  # the forced cell's access threshold over the mean cell's
    read_side: Side
    reference_side: Side
    wordlines: tuple  # Waveform for each phase
    cells: tuple  # Surface of the cell at the mean dose shift, for each phase
    weak_cells: tuple  # Surface of the forced cell, nominal and low phase

    def supply(self, phase):
        return self.vdd - PHASE_DROPS_MV[phase] * 1e-3


def table_text(table):
    return {"voltage": table.voltage.tolist(), "value": table.value.tolist()}


def surface_text(surface):
    return {"wordline": surface.wordline.tolist(), "line": surface.line.tolist(),
            "value": surface.value.tolist()}


def save_parameters(path, parameters):
    text = {"corner": parameters.corner}
    text.update({name: float(getattr(parameters, name)) for name in NUMBERS})
    for side in ("read_side", "reference_side"):
        text[side] = {name: table_text(getattr(getattr(parameters, side), name)) for name in SIDE_TABLES}
    text["wordlines"] = [{"time": wave.time.tolist(), "voltage": wave.voltage.tolist()}
                         for wave in parameters.wordlines]
    text["cells"] = [surface_text(surface) for surface in parameters.cells]
    text["weak_cells"] = [surface_text(surface) for surface in parameters.weak_cells]
    Path(path).write_text(json.dumps(text, indent=1) + "\n")


def entry(text, name, kind, path):
    if name not in text:
        raise ModelError(f"{path}: missing {name}")
    if not isinstance(text[name], kind):
        raise ModelError(f"{path}: {name} is not a {kind.__name__}")
    return text[name]


def listed(path, name, entry_text, keys):
    if not isinstance(entry_text, dict) or set(entry_text) != set(keys):
        raise ModelError(f"{path}: {name} must hold exactly {', '.join(keys)}")
    return [entry_text[key] for key in keys]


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

    numbers = {}
    for name in NUMBERS:
        value = text.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
        numbers[name] = float(value)
    corner = entry(text, "corner", str, path)

    try:
        sides = {}
        for side in ("read_side", "reference_side"):
            tables = entry(text, side, dict, path)
            sides[side] = Side(**{name: Table.of(f"{side} {name}", *listed(path, f"{side} {name}", tables.get(name), ("voltage", "value")))
                                  for name in SIDE_TABLES})
            sides[side].check(side)
        wordlines = tuple(Waveform.of(f"wordline {index}", *listed(path, "wordline", wave, ("time", "voltage")))
                          for index, wave in enumerate(entry(text, "wordlines", list, path)))
        cells = tuple(Surface.of(f"cell {index}", *listed(path, "cell", surface, ("wordline", "line", "value")))
                      for index, surface in enumerate(entry(text, "cells", list, path)))
        weak_cells = tuple(Surface.of(f"weak cell {index}", *listed(path, "weak cell", surface, ("wordline", "line", "value")))
                           for index, surface in enumerate(entry(text, "weak_cells", list, path)))
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None

    if len(wordlines) != len(PHASE_DROPS_MV) or len(cells) != len(PHASE_DROPS_MV):
        raise ModelError(f"{path}: a wordline and a cell surface are needed for each of "
                         f"{len(PHASE_DROPS_MV)} supply phases")
    if len(weak_cells) != 2:
        raise ModelError(f"{path}: the forced cell needs a surface in the nominal and the low phase")
    if numbers["offset_sigma_v"] <= 0 or numbers["threshold_sigma_v"] <= 0:
        raise ModelError(f"{path}: the offset and threshold sigmas must be positive")
    if numbers["sense_s"] <= numbers["start_s"]:
        raise ModelError(f"{path}: sense enable does not follow the end of precharge")
    return Parameters(corner, **numbers, **sides, wordlines=wordlines, cells=cells, weak_cells=weak_cells)


# READ IN ONE SUPPLY PHASE

def phase_read(parameters, phase, dose_krad=MEASURED_KRAD, threshold_v=0.0, cell=None, end_s=None):
    """The read of one supply phase. A threshold higher by threshold_v, or a dose's smaller
    threshold fall, reads as the same cell at a wordline that much lower."""
    supply = parameters.supply(phase)
    surface = parameters.cells[phase] if cell is None else cell
    gain = dose_figure(NMOS_SHIFT, dose_krad) - dose_figure(NMOS_SHIFT, MEASURED_KRAD) - threshold_v
    conductance = dose_figure(LEAKAGE_SIEMENS, dose_krad) - dose_figure(LEAKAGE_SIEMENS, MEASURED_KRAD)

    def current(wordline, line):
        return surface(wordline + gain, line)

    # unselected cells hold the opposite value, so their dose resistors feed the read bitline
    # from the supply and draw the reference bitline to ground
    return read(parameters.read_side, parameters.reference_side, current, parameters.wordlines[phase],
                supply, parameters.start_s, parameters.sense_s if end_s is None else end_s,
                read_extra=lambda line: -UNSELECTED_CELLS * (supply - line) * conductance,
                reference_extra=lambda line: UNSELECTED_CELLS * line * conductance)


def weak_read(parameters, phase, end_s=None):
    """The forced cell's read, for the comparison with its transistor read."""
    return phase_read(parameters, phase, cell=parameters.weak_cells[phase], end_s=end_s)


def time_to_split(parameters, phase, result, target):
    """Time (s) from the wordline's half-supply crossing to a data-line split of target V."""
    return result.time_to(target) - parameters.wordlines[phase].crossing(parameters.supply(phase) / 2)


def split_over_bounce(parameters, dose_krad, bounce_mv, threshold_v=0.0):
    """Split at sense enable (V) with the supply bounce_mv under VDD through the read,
    interpolated between the phases."""
    if not 0 <= bounce_mv <= PHASE_DROPS_MV[-1]:
        raise ModelError(f"bounce {bounce_mv} mV is outside 0 to {PHASE_DROPS_MV[-1]:.0f} mV")
    upper = min(int(np.searchsorted(PHASE_DROPS_MV, bounce_mv)), len(PHASE_DROPS_MV) - 1)
    if PHASE_DROPS_MV[upper] == bounce_mv:
        return phase_read(parameters, upper, dose_krad, threshold_v).split_at_end()
    lower = upper - 1
    splits = [phase_read(parameters, phase, dose_krad, threshold_v).split_at_end() for phase in (lower, upper)]
    return float(np.interp(bounce_mv, PHASE_DROPS_MV[lower:upper + 1], splits))


# FAILURE PROBABILITY

def wrong_read_prob(split, offset_mean, sigma):
    """P(offset > split): a split that favours a 1 by `split` is read as 0."""
    if sigma <= 0:
        raise ModelError(f"sigma {sigma} must be positive")
    return float(norm.sf((split - offset_mean) / sigma))


def read_fail_prob(split, offset_mean, sigma):
    """A bit is read both ways, so either polarity can fail. The two failures exclude each other
    while the split is positive; past zero one of them is certain, and the sum, which then counts
    their overlap twice, is held at 1."""
    return min(1.0, wrong_read_prob(split, offset_mean, sigma) + wrong_read_prob(split, -offset_mean, sigma))


@dataclass(frozen=True)
class Estimate:
    dose_krad: float
    bounce_mv: float
    split_v: float
    split_sigma_v: float
    offset_sigma_v: float
    fail_prob: float


def estimate(parameters, dose_krad=MEASURED_KRAD, bounce_mv=STEP_MV):
    """Per-bit read-failure probability of a cell at the mean dose shift, read with the supply
    bounce_mv low: the sense offset, moved by a step of that size, against the split, whose spread
    over cells is one threshold sigma of the access device at that dose."""
    if bounce_mv < 0:
        raise ModelError(f"bounce {bounce_mv} mV must not be negative")
    ratio = dose_figure(NMOS_SIGMA, dose_krad) / dose_figure(NMOS_SIGMA, MEASURED_KRAD)
    threshold_sigma = parameters.threshold_sigma_v * ratio
    split = split_over_bounce(parameters, dose_krad, bounce_mv)
    weak = split_over_bounce(parameters, dose_krad, bounce_mv, threshold_sigma)
    split_sigma = abs(split - weak)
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
CURVE_NOTE = "# read-failure probability per bit from the read-path model, tables from the model bench at 100 krad, the supply the bounce under VDD through the read"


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
