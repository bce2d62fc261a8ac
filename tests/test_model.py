import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fail_prob, read_path
from model.read_path import ModelError, Table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# FAILURE PROBABILITY

def test_one_polarity_is_the_upper_tail_of_the_offset():
    assert fail_prob.wrong_read_prob(0.1, 0.02, 0.02) == pytest.approx(gaussian_tail(4.0), rel=1e-9)
    assert fail_prob.wrong_read_prob(0.1, -0.02, 0.02) == pytest.approx(gaussian_tail(6.0), rel=1e-9)


def test_a_bit_fails_on_either_polarity():
    assert fail_prob.read_fail_prob(0.15, 0.0, 0.05) == pytest.approx(2 * gaussian_tail(3.0), rel=1e-9)
    expected = gaussian_tail(4.0) + gaussian_tail(6.0)
    assert fail_prob.read_fail_prob(0.1, 0.02, 0.02) == pytest.approx(expected, rel=1e-9)


def test_estimate_of_constant_tables_has_its_closed_form():
    parameters = fail_prob.load_parameters(CASES / "model_params.json")
    window = 7.5e-9 - 5.6e-9
    split = 1e-5 * window / 4e-14 - 1e-7 * window / 4e-14
    split_sigma = (1e-5 - 9e-6) * window / 4e-14
    sigma = math.hypot(0.05, split_sigma)
    expected = gaussian_tail((split - 0.002) / sigma) + gaussian_tail((split + 0.002) / sigma)

    result = fail_prob.estimate(parameters)
    assert result.split_v == pytest.approx(split, rel=1e-5)
    assert result.split_sigma_v == pytest.approx(split_sigma, rel=1e-4)
    assert result.fail_prob == pytest.approx(expected, rel=1e-3)


def test_no_dose_no_dose_offset():
    parameters = fail_prob.load_parameters(CASES / "model_params.json")
    assert fail_prob.estimate(parameters, dose_krad=0).fail_prob == 0
    with pytest.raises(ModelError):
        fail_prob.estimate(parameters, dose_krad=400)


def test_bounce_only_adds_failures():
    parameters = fail_prob.load_parameters(CASES / "model_params.json")
    quiet = fail_prob.estimate(parameters, bounce_mv=0).fail_prob
    assert fail_prob.estimate(parameters, bounce_mv=120).fail_prob > quiet


# WORST CORNER

@pytest.mark.parametrize("figures", [
    [("tt", 1e-9), ("ss_cold", 1e-6), ("ff_hot", 1e-8)],
    [("ff_hot", 1e-8), ("ss_cold", 1e-6), ("tt", 1e-9)],
])
def test_worst_corner_in_either_order(figures):
    assert fail_prob.worst(figures) == ("ss_cold", 1e-6)


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(ModelError):
        fail_prob.worst([])
    with pytest.raises(ModelError):
        fail_prob.worst([("tt", float("nan")), ("ss_cold", 1e-6)])


# PARAMETER FILES

@pytest.mark.parametrize("name", ["model_params_truncated.json", "model_params_garbled.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ModelError):
        fail_prob.load_parameters(CASES / name)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        fail_prob.load_parameters(tmp_path / "params.json")


@pytest.mark.parametrize("voltage, value", [
    ([0.0, 0.6, 0.6, 1.2], [1.0, 2.0, 3.0, 4.0]),
    ([0.0, 0.6, 1.2], [1.0, float("nan"), 3.0]),
    ([0.0, 1.2], [1.0, 2.0]),
    ([0.0, 0.6, 1.2], [1.0, 2.0]),
])
def test_bad_table_fails(voltage, value):
    with pytest.raises(ModelError):
        Table.of("bad", voltage, value)


def test_parameters_survive_a_round_trip(tmp_path):
    parameters = fail_prob.load_parameters(CASES / "model_params.json")
    numbers = {name: getattr(parameters, name) for name in fail_prob.NUMBERS}
    tables = {name: getattr(parameters, name) for name in fail_prob.TABLES}
    fail_prob.save_parameters(tmp_path / "params.json", parameters.corner, numbers, tables)
    again = fail_prob.load_parameters(tmp_path / "params.json")
    assert np.array_equal(again.cell_current.value, parameters.cell_current.value)
    assert fail_prob.estimate(again) == fail_prob.estimate(parameters)


# INTEGRATION

def test_resistive_line_decays_exponentially():
    conductance, capacitance, window = 1e-5 / 1.2, 4e-14, 1.9e-9
    voltage = np.linspace(0.0, 1.2, 7)
    current = Table.of("resistor", voltage, conductance * voltage)
    load = Table.of("load", voltage, np.full(voltage.shape, capacitance))

    _, line = read_path.line_voltage(current, load, 1.2, window)
    assert line[-1] == pytest.approx(1.2 * math.exp(-conductance * window / capacitance), rel=1e-6)


def test_leakage_on_the_reference_line_narrows_the_split():
    voltage = np.linspace(0.0, 1.2, 5)
    load = Table.of("load", voltage, np.full(5, 4e-14))
    cell = Table.of("cell", voltage, np.full(5, 1e-5))
    leakage = Table.of("leakage", voltage, np.full(5, 1e-6))

    split = read_path.split_at_sense(cell, leakage, load, load, 1.2, 1e-9)
    assert split.volts == pytest.approx((1e-5 - 1e-6) * 1e-9 / 4e-14, rel=1e-6)
    assert split.read_line < split.reference_line


def test_time_to_split_of_constant_currents():
    voltage = np.linspace(0.0, 1.2, 5)
    load = Table.of("load", voltage, np.full(5, 4e-14))
    cell = Table.of("cell", voltage, np.full(5, 2e-5))
    leakage = Table.of("leakage", voltage, np.full(5, 1e-6))

    # the split grows at (20 - 1) uA over 40 fF, so 0.35 V takes 0.737 ns
    time = read_path.time_to_split(cell, leakage, load, load, 1.2, 1.9e-9, 0.35)
    assert time == pytest.approx(0.35 * 4e-14 / 1.9e-5, rel=1e-3)


def test_time_to_split_fails_when_the_split_stays_short():
    voltage = np.linspace(0.0, 1.2, 5)
    load = Table.of("load", voltage, np.full(5, 4e-14))
    cell = Table.of("cell", voltage, np.full(5, 1e-6))
    none = Table.of("none", voltage, np.zeros(5))

    # 1 uA for 1.9 ns over 40 fF gives 47.5 mV
    with pytest.raises(ModelError):
        read_path.time_to_split(cell, none, load, load, 1.2, 1.9e-9, 0.35)


def test_integration_rejects_an_empty_window():
    voltage = np.linspace(0.0, 1.2, 3)
    table = Table.of("flat", voltage, np.ones(3))
    with pytest.raises(ModelError):
        read_path.line_voltage(table, table, 1.2, 0.0)


# BENCH OUTPUT

def test_printed_figures_must_all_be_there():
    text = "wordline_s = 5.61e-09\nread_line = 6.0e-01\n"
    assert bench.printed(text, ["wordline_s", "read_line"], "run")["read_line"] == 0.6
    with pytest.raises(bench.BenchError):
        bench.printed(text, ["wordline_s", "reference_line"], "run")
    with pytest.raises(bench.BenchError):
        bench.printed("read_line = 6.0e-01.5\n", ["read_line"], "run")


def test_an_offset_outside_the_bisection_fails():
    instances = [(0, "flat"), (1, "flat")]
    edge = bench.BISECTION_RANGE_V * (1 - 2.0 ** -bench.BISECTIONS)
    text = f"offset_0 = 1.0e-02\noffset_1 = {edge:.9e}\n"
    with pytest.raises(bench.BenchError):
        bench.sense_offsets(text, instances)
