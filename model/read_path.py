from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp


class ModelError(Exception):
    pass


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

    def minus(self, other, name):
        return Table.of(name, self.voltage, self.value - other(self.voltage))

    def plus(self, extra, name):
        """This table with extra(voltage) added at its own points."""
        return Table.of(name, self.voltage, self.value + extra(self.voltage))


# LINE DISCHARGE
# C(V) dV/dt = -I(V), with I the current drawn from the line.

def line_voltage(current, capacitance, start, duration, points=201):
    if duration <= 0:
        raise ModelError(f"integration window of {duration:.3g} s is not positive")
    if np.any(capacitance.value <= 0):
        raise ModelError(f"table {capacitance.name}: capacitance must be positive")

    def slope(_, voltage):
        return -current(voltage) / capacitance(voltage)

    times = np.linspace(0.0, duration, points)
    solution = solve_ivp(slope, (0.0, duration), [start], t_eval=times, method="LSODA",
                         rtol=1e-8, atol=1e-9, max_step=duration / 50)
    if not solution.success:
        raise ModelError(f"integration of {current.name} failed: {solution.message}")
    return solution.t, solution.y[0]


@dataclass(frozen=True)
class Split:
    read_line: float  # V at sense enable
    reference_line: float

    @property
    def volts(self):
        return self.reference_line - self.read_line


def split_at_sense(read_current, reference_current, read_capacitance, reference_capacitance,
                   start, window):
    """Both lines leave `start` when the wordline crosses half supply and are read `window`
    later. The read line carries the selected cell with its line's leakage, the reference line
    the leakage of the unselected cells alone."""
    _, read = line_voltage(read_current, read_capacitance, start, window)
    _, reference = line_voltage(reference_current, reference_capacitance, start, window)
    return Split(float(read[-1]), float(reference[-1]))


def time_to_split(read_current, reference_current, read_capacitance, reference_capacitance,
                  start, window, target):
    """Time from the wordline's half-supply crossing until the split first reaches `target`."""
    times, read = line_voltage(read_current, read_capacitance, start, window, points=2001)
    _, reference = line_voltage(reference_current, reference_capacitance, start, window, points=2001)
    split = reference - read
    above = np.nonzero(split >= target)[0]
    if above.size == 0:
        raise ModelError(f"the split stays under {target * 1e3:.0f} mV for the whole window")
    index = above[0]
    if index == 0:
        return 0.0
    return float(np.interp(target, split[index - 1:index + 1], times[index - 1:index + 1]))


def single_current_split(current, capacitance, window):
    """The one-current estimate I t / C, kept to show how far it lies from the table."""
    return current * window / capacitance
