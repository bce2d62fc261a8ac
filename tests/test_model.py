import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fail_prob, read_path
from model.fail_prob import LOW, NOMINAL, PHASE_DROPS_MV
from model.read_path import ModelError, Side, Surface, Table, Waveform


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# SYNTHETIC READ PATH
# Constant capacitance and leakage, a mux far stronger than the lines' currents, a wordline that
# steps to the phase's supply, and a cell current linear in wordline over its threshold and flat
# in line voltage, so every split has a closed form.
VDD = 1.2
START_S, WORDLINE_S, SENSE_S = 4.0e-9, 5.6e-9, 7.5e-9
BITLINE_F, DATA_F = 3e-14, 5e-14
REFERENCE_LEAKAGE_A = 1e-7
SLOPE_A_PER_V = 2e-5
THRESHOLD_V = 0.4
THRESHOLD_SIGMA_V = 0.0357
WEAK_THRESHOLD_V = 3 * THRESHOLD_SIGMA_V


def flat(name, value):
    voltage = np.linspace(0.0, VDD, 5)
    return Table.of(name, voltage, np.full(voltage.shape, value))


def side(leakage):
    return Side(flat("bitline_capacitance", BITLINE_F), flat("data_capacitance", DATA_F),
                flat("bitline_leakage", leakage), flat("data_leakage", 0.0), flat("mux_conductance", 1e-1))


def cell(supply, threshold):
    wordline = np.array([0.0, threshold, supply + 0.3])
    line = np.linspace(0.0, supply, 4)
    value = np.outer(SLOPE_A_PER_V * np.clip(wordline - threshold, 0, None), np.ones(line.size))
    return Surface.of("cell", wordline, line, value)


def step(supply):
    return Waveform.of("wordline", [0.0, WORDLINE_S, WORDLINE_S + 1e-13, 2e-8], [0.0, 0.0, supply, supply])


def synthetic(offset_mean=0.002, offset_sigma=0.05):
    supplies = [VDD - drop * 1e-3 for drop in PHASE_DROPS_MV]
    return fail_prob.Parameters(
        "tt", VDD, START_S, SENSE_S, offset_mean, offset_sigma, -0.001, 0.001, THRESHOLD_SIGMA_V,
        WEAK_THRESHOLD_V, side(0.0), side(REFERENCE_LEAKAGE_A), tuple(step(supply) for supply in supplies),
        tuple(cell(supply, THRESHOLD_V) for supply in supplies),
        tuple(cell(supplies[phase], THRESHOLD_V + WEAK_THRESHOLD_V) for phase in (NOMINAL, LOW)))


def closed_split(supply, threshold):
    load = BITLINE_F + DATA_F
    return (SLOPE_A_PER_V * (supply - threshold) * (SENSE_S - WORDLINE_S) / load
            - REFERENCE_LEAKAGE_A * (SENSE_S - START_S) / load)


# FAILURE PROBABILITY

def test_one_polarity_is_the_upper_tail_of_the_offset():
    assert fail_prob.wrong_read_prob(0.1, 0.02, 0.02) == pytest.approx(gaussian_tail(4.0), rel=1e-9)
    assert fail_prob.wrong_read_prob(0.1, -0.02, 0.02) == pytest.approx(gaussian_tail(6.0), rel=1e-9)


def test_a_bit_fails_on_either_polarity():
    assert fail_prob.read_fail_prob(0.15, 0.0, 0.05) == pytest.approx(2 * gaussian_tail(3.0), rel=1e-9)
    expected = gaussian_tail(4.0) + gaussian_tail(6.0)
    assert fail_prob.read_fail_prob(0.1, 0.02, 0.02) == pytest.approx(expected, rel=1e-9)


def test_a_split_past_zero_fails_with_certainty_and_no_more():
    assert fail_prob.read_fail_prob(-0.045, -0.007, 0.13) == 1.0
    assert fail_prob.read_fail_prob(0.0, 0.0, 0.05) == pytest.approx(1.0, rel=1e-12)


def test_estimate_is_centred_on_the_mean_cell():
    parameters = synthetic()
    low = VDD - PHASE_DROPS_MV[LOW] * 1e-3
    split = closed_split(low, THRESHOLD_V)
    split_sigma = SLOPE_A_PER_V * THRESHOLD_SIGMA_V * (SENSE_S - WORDLINE_S) / (BITLINE_F + DATA_F)
    sigma = math.hypot(0.05, split_sigma)
    # the step up moves the offset's mean 1 mV further, to 3 mV
    expected = gaussian_tail((split - 0.003) / sigma) + gaussian_tail((split + 0.003) / sigma)

    result = fail_prob.estimate(parameters)
    assert result.split_v == pytest.approx(split, rel=1e-3)
    assert result.split_sigma_v == pytest.approx(split_sigma, rel=1e-3)
    assert result.fail_prob == pytest.approx(expected, rel=1e-3)


def test_the_weak_cell_is_not_counted_twice():
    # The forced cell is 3 sigma weak. Centred on it, the estimate's split would sit 3 sigma of
    # split lower with the same spread around it again.
    parameters = synthetic()
    low = VDD - PHASE_DROPS_MV[LOW] * 1e-3
    weak = fail_prob.weak_read(parameters, LOW).split_at_end()
    result = fail_prob.estimate(parameters)
    assert weak == pytest.approx(closed_split(low, THRESHOLD_V + WEAK_THRESHOLD_V), rel=1e-3)
    assert result.split_v - weak == pytest.approx(3 * result.split_sigma_v, rel=1e-3)


def test_the_bounce_reads_between_the_supply_phases():
    parameters = synthetic()
    nominal = fail_prob.phase_read(parameters, NOMINAL).split_at_end()
    low = fail_prob.phase_read(parameters, LOW).split_at_end()
    assert fail_prob.split_over_bounce(parameters, 100.0, 30.0) == pytest.approx((nominal + low) / 2, rel=1e-9)
    assert fail_prob.estimate(parameters, bounce_mv=120).fail_prob > fail_prob.estimate(parameters, bounce_mv=0).fail_prob
    with pytest.raises(ModelError):
        fail_prob.split_over_bounce(parameters, 100.0, 150.0)


def test_no_dose_no_dose_offset():
    parameters = synthetic()
    assert fail_prob.estimate(parameters, dose_krad=0).fail_prob == 0
    with pytest.raises(ModelError):
        fail_prob.estimate(parameters, dose_krad=400)


def test_the_dose_resistors_narrow_the_split():
    # 300 krad's resistors feed the read bitline from the unselected cells and drain the
    # reference, far more than the threshold's further fall adds to the cell current
    parameters = synthetic()
    assert (fail_prob.phase_read(parameters, LOW, dose_krad=300).split_at_end()
            < fail_prob.phase_read(parameters, LOW).split_at_end())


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

def test_parameters_survive_a_round_trip(tmp_path):
    parameters = synthetic()
    fail_prob.save_parameters(tmp_path / "params.json", parameters)
    again = fail_prob.load_parameters(tmp_path / "params.json")
    assert np.array_equal(again.cells[LOW].value, parameters.cells[LOW].value)
    assert fail_prob.estimate(again) == fail_prob.estimate(parameters)


def test_truncated_parameter_file_fails(tmp_path):
    fail_prob.save_parameters(tmp_path / "params.json", synthetic())
    text = (tmp_path / "params.json").read_text()
    (tmp_path / "params.json").write_text(text[:len(text) // 2])
    with pytest.raises(ModelError):
        fail_prob.load_parameters(tmp_path / "params.json")


@pytest.mark.parametrize("change", [
    lambda text: text.update(offset_sigma_v="0.05"),
    lambda text: text.pop("weak_cells"),
    lambda text: text["cells"].pop(),
    lambda text: text["read_side"]["mux_conductance"].update(value=[0.1, 0.1, -0.1, 0.1, 0.1]),
    lambda text: text["wordlines"][0].update(time=[0.0, 1e-9, 1e-9, 2e-9]),
    lambda text: text["cells"][0].update(value=[[0.0, 0.0]]),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    fail_prob.save_parameters(tmp_path / "params.json", synthetic())
    text = json.loads((tmp_path / "params.json").read_text())
    change(text)
    (tmp_path / "params.json").write_text(json.dumps(text))
    with pytest.raises(ModelError):
        fail_prob.load_parameters(tmp_path / "params.json")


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


def test_surface_is_bilinear_and_held_at_its_edges():
    surface = Surface.of("cell", [0.0, 0.5, 1.0], [0.0, 0.6, 1.2], [[0, 0, 0], [0, 1e-6, 2e-6], [0, 3e-6, 6e-6]])
    assert surface(0.75, 0.9) == pytest.approx(0.5 * (1.5e-6 + 4.5e-6), rel=1e-9)
    assert surface(1.5, 2.0) == pytest.approx(6e-6, rel=1e-9)
    with pytest.raises(ModelError):
        Surface.of("bad", [0.0, 0.5, 0.5], [0.0, 0.6, 1.2], np.zeros((3, 3)))


# INTEGRATION

def test_a_current_drawn_from_the_bitline_leaves_both_lines():
    line = side(0.0)
    drawn = flat("drawn", 1e-5)
    time, bitline, data = read_path.discharge(line, VDD, 0.0, 2e-9, extra=drawn)
    assert BITLINE_F * (VDD - bitline[-1]) + DATA_F * (VDD - data[-1]) == pytest.approx(1e-5 * 2e-9, rel=1e-5)
    assert bitline[-1] < data[-1]


def test_a_resistive_mux_holds_the_data_line_back():
    line = Side(flat("bitline_capacitance", BITLINE_F), flat("data_capacitance", DATA_F),
                flat("bitline_leakage", 0.0), flat("data_leakage", 0.0), flat("mux_conductance", 1e-5))
    _, bitline, data = read_path.discharge(line, VDD, 0.0, 2e-9, extra=flat("drawn", 1e-5))
    assert VDD - data[-1] < 0.5 * (VDD - bitline[-1])


def test_time_to_split_of_a_stepped_wordline():
    parameters = synthetic()
    result = fail_prob.phase_read(parameters, NOMINAL, end_s=12e-9)
    # the read line falls at 16 uA over 80 fF, the reference at 1.25 mV/ns
    rate = SLOPE_A_PER_V * (VDD - THRESHOLD_V) / (BITLINE_F + DATA_F)
    lead = REFERENCE_LEAKAGE_A * (WORDLINE_S - START_S) / (BITLINE_F + DATA_F)
    expected = (0.35 + lead) / (rate - REFERENCE_LEAKAGE_A / (BITLINE_F + DATA_F))
    assert fail_prob.time_to_split(parameters, NOMINAL, result, 0.35) == pytest.approx(expected, rel=1e-3)


def test_time_to_split_fails_when_the_split_stays_short():
    parameters = synthetic()
    with pytest.raises(ModelError):
        fail_prob.phase_read(parameters, NOMINAL).time_to(1.0)


def test_integration_rejects_an_empty_window():
    with pytest.raises(ModelError):
        read_path.discharge(side(0.0), VDD, 1e-9, 1e-9)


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
