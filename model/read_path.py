from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp


class ModelError(Exception):
    pass


def rising(name, axis, what):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 3:
        raise ModelError(f"{name}: {axis.size} {what} points, at least 3 are needed")
    if not np.all(np.isfinite(axis)):
        raise ModelError(f"{name}: a {what} point is not finite")
    if np.any(np.diff(axis) <= 0):
        raise ModelError(f"{name}: the {what} points do not rise")
    return axis


@dataclass(frozen=True)
class Table:
    """A quantity against line voltage, linear between points and held at the ends."""
    name: str
    voltage: np.ndarray
    value: np.ndarray

    @classmethod
    def of(cls, name, voltage, value):
        voltage = np.asarray(voltage, dtype=float)
        value = np.asarray(value, dtype=float)
        if voltage.ndim != 1 or voltage.shape != value.shape:
            raise ModelError(f"table {name}: {voltage.size} voltages against {value.size} values")
        if voltage.size < 3:
            raise ModelError(f"table {name}: {voltage.size} points, at least 3 are needed")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(value))):
            raise ModelError(f"table {name}: a value is not finite")
        order = np.argsort(voltage)
        voltage, value = voltage[order], value[order]
        if np.any(np.diff(voltage) <= 0):
            raise ModelError(f"table {name}: repeated voltage {voltage[np.argmin(np.diff(voltage))]:.6g} V")
        return cls(name, voltage, value)

    def __call__(self, voltage):
        return np.interp(voltage, self.voltage, self.value)

    def covers(self, low, high, slack=0.0):
        return self.voltage[0] <= low + slack and self.voltage[-1] >= high - slack


@dataclass(frozen=True)
class Surface:
    """Cell current drawn from the bitline against wordline and bitline voltage, bilinear
    between points and held at the edges."""
    name: str
    wordline: np.ndarray
    line: np.ndarray
    value: np.ndarray  # A, one row for each wordline level

    @classmethod
    def of(cls, name, wordline, line, value):
        wordline = rising(f"surface {name}", wordline, "wordline")
        line = rising(f"surface {name}", line, "line")
        value = np.asarray(value, dtype=float)
        if value.shape != (wordline.size, line.size):
            raise ModelError(f"surface {name}: {value.shape} values against {wordline.size} wordline "
                             f"and {line.size} line points")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"surface {name}: a value is not finite")
        return cls(name, wordline, line, value)

    def __call__(self, wordline, line):
        along = [np.interp(line, self.line, row) for row in self.value]
        return float(np.interp(wordline, self.wordline, along))


@dataclass(frozen=True)
class Waveform:
    """A voltage against time, linear between points and held at the ends."""
    name: str
    time: np.ndarray
    voltage: np.ndarray

    @classmethod
    def of(cls, name, time, voltage):
        time = rising(f"waveform {name}", time, "time")
        voltage = np.asarray(voltage, dtype=float)
        if voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
            raise ModelError(f"waveform {name}: {voltage.size} finite voltages are needed against "
                             f"{time.size} times")
        return cls(name, time, voltage)

    def __call__(self, time):
        return np.interp(time, self.time, self.voltage)

    def crossing(self, level):
        """First time the waveform rises through level."""
        above = np.nonzero(self.voltage >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ModelError(f"waveform {self.name} does not rise through {level:.4g} V")
        index = above[0]
        return float(np.interp(level, self.voltage[index - 1:index + 1], self.time[index - 1:index + 1]))


# LINE PAIR
# Each side is a bitline behind the column mux and a data line:
#   C_BL(V_BL) dV_BL/dt = -I_cell(V_WL(t), V_BL) - I_BL(V_BL) - G(V_M) (V_BL - V_DL)
#   C_DL(V_DL) dV_DL/dt = G(V_M) (V_BL - V_DL) - I_DL(V_DL)
# with V_M the mean of the two line voltages.

@dataclass(frozen=True)
class Side:
    bitline_capacitance: Table
    data_capacitance: Table
    bitline_leakage: Table  # drawn from the bitline, A
    data_leakage: Table
    mux_conductance: Table  # against the mean of the two line voltages, S

    def check(self, name):
        for table in (self.bitline_capacitance, self.data_capacitance):
            if np.any(table.value <= 0):
                raise ModelError(f"{name}: {table.name} must be positive")
        if np.any(self.mux_conductance.value <= 0):
            raise ModelError(f"{name}: {self.mux_conductance.name} must be positive")


def discharge(side, start_v, start_s, end_s, cell=None, wordline=None, extra=None, points=201):
    """Bitline and data-line voltages from start_s to end_s, both lines at start_v at first.
    cell(wordline, bitline) is drawn from the bitline, and extra(bitline) as well."""
    if end_s <= start_s:
        raise ModelError(f"integration window of {end_s - start_s:.3g} s is not positive")
    side.check("line")

    def slope(time, state):
        bit, data = state
        through = float(side.mux_conductance((bit + data) / 2)) * (bit - data)
        drawn = float(side.bitline_leakage(bit))
        if cell is not None:
            drawn += cell(float(wordline(time)), bit)
        if extra is not None:
            drawn += float(extra(bit))
        return [(-drawn - through) / float(side.bitline_capacitance(bit)),
                (through - float(side.data_leakage(data))) / float(side.data_capacitance(data))]

    times = np.linspace(start_s, end_s, points)
    solution = solve_ivp(slope, (start_s, end_s), [start_v, start_v], t_eval=times, method="LSODA",
                         rtol=1e-7, atol=1e-8, max_step=(end_s - start_s) / 100)
    if not solution.success:
        raise ModelError(f"integration of the line failed: {solution.message}")
    return solution.t, solution.y[0], solution.y[1]


@dataclass(frozen=True)
class Read:
    time: np.ndarray
    read_bitline: np.ndarray
    read_line: np.ndarray  # the data line that the cell discharges
    reference_line: np.ndarray

    @property
    def split(self):
        return self.reference_line - self.read_line

    def split_at_end(self):
        return float(self.split[-1])

    def split_at(self, time):
        return float(np.interp(time, self.time, self.split))

    def read_line_at(self, time):
        return float(np.interp(time, self.time, self.read_line))

    def time_to(self, target):
        """First time the data-line split reaches target."""
        above = np.nonzero(self.split >= target)[0]
        if above.size == 0:
            raise ModelError(f"the split stays under {target * 1e3:.0f} mV for the whole window")
        index = above[0]
        if index == 0:
            return float(self.time[0])
        return float(np.interp(target, self.split[index - 1:index + 1], self.time[index - 1:index + 1]))


def read(read_side, reference_side, cell, wordline, start_v, start_s, end_s,
         read_extra=None, reference_extra=None, points=401):
    """Both sides from the precharged level to end_s. The cell sits on the read side's bitline,
    and the reference side carries the unselected cells' leakage alone."""
    time, bitline, read_line = discharge(read_side, start_v, start_s, end_s, cell, wordline,
                                         read_extra, points)
    _, _, reference_line = discharge(reference_side, start_v, start_s, end_s, None, None,
                                     reference_extra, points)
    return Read(time, bitline, read_line, reference_line)

