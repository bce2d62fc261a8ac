import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import pattern, stimulus
from sram.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9


def write_record(path, time, outputs):
    names = ["time"] + [f"v(q{bit})" for bit in range(8)]
    rows = np.column_stack([time] + outputs)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def record_of(words, cycle=20 * NS):
    """Q holds each word for one cycle, the first from 0 s."""
    time = np.arange(0, cycle * len(words), 0.1 * NS)
    index = np.minimum((time // cycle).astype(int), len(words) - 1)
    outputs = [np.where((np.array(words)[index] >> bit) & 1, VDD, 0.0) for bit in range(8)]
    return time, outputs


def reads_of(words, cycle=20 * NS):
    return "".join(f"{number} {number * cycle + 10 * NS:.6e} {word}\n" for number, word in enumerate(words))


def count(tmp_path, record_words, expected_words, *options):
    write_record(tmp_path / "q.txt", *record_of(record_words))
    (tmp_path / "expected.reads").write_text(reads_of(expected_words))
    return subprocess.run([sys.executable, "-m", "sram.pattern", tmp_path / "q.txt", tmp_path / "expected.reads",
                           "--vdd", str(VDD), *options], cwd=ROOT, capture_output=True, text=True)


def errors_of(done):
    lines = [line for line in done.stdout.splitlines() if line.startswith("errors = ")]
    assert done.returncode == 0 and len(lines) == 1, done.stdout + done.stderr
    return int(lines[0].split("=")[1])


# COUNTS
def test_clean_record_has_no_error(tmp_path):
    assert errors_of(count(tmp_path, [0x00, 0xFF, 0x5A], [0x00, 0xFF, 0x5A])) == 0


def test_each_wrong_bit_counts_once(tmp_path):
    # 0x5A against 0x58 differs in bit 1, 0xFF against 0x7E in bits 0 and 7
    assert errors_of(count(tmp_path, [0x58, 0x7E], [0x5A, 0xFF])) == 3


def test_inverted_record_counts_every_bit(tmp_path):
    assert errors_of(count(tmp_path, [0xFF, 0x00], [0x00, 0xFF])) == 16


def test_level_between_rails_is_an_error():
    time = np.array([0.0, 20 * NS])
    waves = type("Record", (), {"scale": time, "column": lambda self, name: np.full(2, 0.6 if name == "v(q3)" else 0.0)})()
    errors, details = pattern.count_errors(waves, [(0, 10 * NS, 0)], VDD)
    assert errors == 1 and "bit 3" in details[0]


# BROKEN INPUTS
def test_record_cut_before_last_sample_fails(tmp_path):
    write_record(tmp_path / "q.txt", *record_of([0x00]))
    (tmp_path / "expected.reads").write_text(reads_of([0x00, 0x00]))
    done = subprocess.run([sys.executable, "-m", "sram.pattern", tmp_path / "q.txt", tmp_path / "expected.reads", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "errors =" not in done.stdout


def test_fewer_reads_than_asked_fails(tmp_path):
    done = count(tmp_path, [0x00, 0xFF], [0x00, 0xFF], "--minimum-reads", "64")
    assert done.returncode != 0 and "errors =" not in done.stdout


def test_garbled_reads_fail(tmp_path):
    (tmp_path / "bad.reads").write_text("0 1e-8\n")
    with pytest.raises(WaveformError):
        pattern.load_reads(tmp_path / "bad.reads")


def test_missing_output_column_fails(tmp_path):
    (tmp_path / "q.txt").write_text("time v(q0)\n0 0\n1e-8 0\n")
    (tmp_path / "expected.reads").write_text(reads_of([0x00]))
    done = subprocess.run([sys.executable, "-m", "sram.pattern", tmp_path / "q.txt", tmp_path / "expected.reads", "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


# STIMULUS
def test_checkerboard_is_physical():
    # row 0 with A0 = 0 holds 0x00; its neighbours across the column pair and the next row hold 0xFF
    assert [stimulus.checker_word(address) for address in (0, 1, 2, 3)] == [0x00, 0xFF, 0xFF, 0x00]
    assert stimulus.checker_word(0, inverse=True) == 0xFF


def test_checkerboard_reads_every_word_in_both_polarities():
    operations = stimulus.checkerboard()
    reads = [line.split() for line in stimulus.expected_reads(operations).splitlines()]
    assert len(operations) == 129 and len(reads) == 64
    assert {int(word) for _, _, word in reads[:32]} == {0x00, 0xFF}
    assert all(int(first[2]) ^ int(second[2]) == 0xFF for first, second in zip(reads[:32], reads[32:]))


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        stimulus.expected_reads([stimulus.idle(), stimulus.read(3)])


@pytest.mark.parametrize("name, value", [("access_low", 0x00), ("access_high", 0xFF)])
def test_access_read_starts_from_the_wrong_side(name, value):
    sequence, state = stimulus.SEQUENCES[name]
    operations = sequence()
    cycle = next(cycle for cycle, operation in enumerate(operations) if operation.kind == "read")
    target, last = operations[cycle - 2], operations[cycle - 1]
    assert target == stimulus.write(0, value) and operations[cycle].address == 0
    assert last.kind == "write" and last.address & 1 == 0 and last.data == value ^ 0xFF
    # every other row of the read columns starts opposite, in every bit
    assert {state(bit, 0, row) for bit in range(8) for row in range(1, 16)} == {1 - (value & 1)}
    assert stimulus.expected_reads(operations).split()[2] == str(value)
    # Q holds its start through the writes, so it starts at the opposite word
    assert stimulus.OUTPUT_START[name] == value ^ 0xFF


def test_solid_reads_sit_against_the_opposite_column():
    for name, value in (("solid_low", 0x00), ("solid_high", 0xFF)):
        sequence, state = stimulus.SEQUENCES[name]
        assert stimulus.write(0, value) in sequence()
        assert all(state(bit, 0, row) != value & 1 for bit in range(8) for row in range(1, 16))
        assert state(0, 1, 0) == stimulus.checkerboard_state(0, 1, 0)


def test_pwl_times_increase_past_one_microsecond():
    text = stimulus.netlist(stimulus.checkerboard())
    line = next(line for line in text.splitlines() if line.startswith("VA0_DRV"))
    times = [float(word[:-1]) for word in line[line.index("(") + 1:-1].split()[::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:])) and times[-1] > 1000


def test_idle_states_set_every_cell_and_latch():
    lines = stimulus.idle_states().splitlines()
    assert stimulus.idle_states(stimulus.SEQUENCES["checkerboard"][1]) == stimulus.idle_states()
    assert len(lines) == 256 + 8
    assert len({line.split()[1] for line in lines}) == len(lines)


def test_output_latches_start_at_the_given_word():
    lines = stimulus.idle_states(output=0x01).splitlines()
    latches = [line for line in lines if "xsa_" in line]
    assert latches[0] == ".ic v(xdut.xarray.xbit0.xio.xsa_sq)={vdd} v(xdut.xarray.xbit0.xio.xsa_sqb)=0"
    assert latches[1] == ".ic v(xdut.xarray.xbit1.xio.xsa_sqb)={vdd} v(xdut.xarray.xbit1.xio.xsa_sq)=0"


def test_sleep_is_long_and_reads_follow_it():
    operations = stimulus.standby()
    times = stimulus.starts(operations)
    assert operations[0].kind == "idle" and operations[1].kind == "sleep"
    assert times[2] == pytest.approx(stimulus.SLEEP_TIME) and times[-1] == pytest.approx(stimulus.SLEEP_TIME + 100e-9)
    text = stimulus.netlist(operations)
    assert f".csparam tasleep={stimulus.CYCLE:.9g}" in text
    assert f".csparam tsleep={stimulus.SLEEP_TIME:.9g}" in text
    # six significant digits, as $& prints them
    assert float(f"{times[-1]:.6g}") == pytest.approx(times[-1], abs=1e-15)
    reads = [line.split() for line in stimulus.expected_reads(
        operations, {address: stimulus.checker_word(address) for address in range(32)}).splitlines()]
    # the first read follows one awake idle cycle, sampled at the next clock edge
    assert float(reads[0][1]) == pytest.approx(stimulus.SLEEP_TIME + stimulus.CYCLE + stimulus.SAMPLE_OFFSET)
    assert [int(word) for _, _, word in reads] == [0x00, 0xFF, 0xFF, 0x00]


# DATA-LINE SPLIT
def split_record():
    # DL falls to 0.9 V for a 0 in cycle 0 and DLB to 0.8 V for a 1 in cycle 1, both before SAE
    time = np.linspace(0, 40, 4001) * NS
    line = np.where((time > 3 * NS) & (time < 20 * NS), 0.9, VDD)
    line_bar = np.where(time > 23 * NS, 0.8, VDD)
    return type("Record", (), {"scale": time, "column": lambda self, name: {"dl": line, "dlb": line_bar}[name]})()


SPLIT_READS = [(0, 19.95 * NS, 0x00), (1, 39.95 * NS, 0xFF)]


def test_smallest_split_is_the_weaker_read():
    assert pattern.smallest_split(split_record(), SPLIT_READS, "dl", "dlb") == pytest.approx(0.3)
    assert pattern.smallest_split(split_record(), SPLIT_READS[::-1], "dl", "dlb") == pytest.approx(0.3)


def test_swapped_lines_give_a_negative_split():
    assert pattern.smallest_split(split_record(), SPLIT_READS, "dlb", "dl") == pytest.approx(-0.4)


def test_supply_step_starts_with_sae():
    text = (ROOT / "benches" / "pattern_control.spice").read_text()
    step = next(line for line in text.splitlines() if line.startswith("VSTEP"))
    delay = step[step.index("(") + 1:-1].split()[2]
    assert float(delay.rstrip("n")) * NS == pytest.approx(stimulus.SAE_RISE)


def pace_times(operations):
    line = next(line for line in stimulus.netlist(operations).splitlines() if line.startswith("VPACE"))
    return [float(word[:-1]) * NS for word in line[line.index("(") + 1:-1].split()[::2]][1:]


def test_sense_breakpoints_fall_in_cycles_that_sense():
    times = pace_times([stimulus.idle(), stimulus.sleep(), stimulus.wake(), stimulus.read(0)])
    awake = [time for time in times if time < stimulus.CYCLE or time > 2 * stimulus.CYCLE + stimulus.SLEEP_TIME]
    assert len(awake) == 2 * stimulus.SENSE_PACE_POINTS
    assert awake[0] == pytest.approx(stimulus.SENSE_PACE_START)
    read_start = 2 * stimulus.CYCLE + stimulus.SLEEP_TIME
    assert awake[stimulus.SENSE_PACE_POINTS] == pytest.approx(read_start + stimulus.SENSE_PACE_START)


def test_sleep_breakpoints_span_the_sleep():
    times = pace_times([stimulus.idle(), stimulus.sleep(), stimulus.wake()])
    slp_fall = stimulus.CYCLE + stimulus.SLEEP_TIME
    asleep = [time for time in times if stimulus.CYCLE + stimulus.EDGE < time < slp_fall]
    assert asleep == sorted(set(asleep))
    assert asleep[0] == pytest.approx(stimulus.CYCLE + stimulus.EDGE + stimulus.SLEEP_PACE_FIRST)
    assert asleep[-1] <= slp_fall - stimulus.CYCLE
    # each gap under a quarter of the time since SLP rose
    elapsed = [time - stimulus.CYCLE for time in asleep]
    assert all(later < 1.25 * earlier for earlier, later in zip(elapsed, elapsed[1:]))
    assert elapsed[-1] > 0.5 * stimulus.SLEEP_TIME


def test_wake_breakpoints_follow_slp_falling():
    times = pace_times([stimulus.idle(), stimulus.sleep(), stimulus.wake()])
    slp_fall = stimulus.CYCLE + stimulus.SLEEP_TIME
    waking = [time for time in times if time > slp_fall]
    assert len(waking) == stimulus.WAKE_PACE_POINTS
    assert waking[0] == pytest.approx(slp_fall + stimulus.WAKE_PACE_START)
    assert waking[-1] < slp_fall + stimulus.CYCLE


def test_flip_breakpoints_span_the_written_cells_flip():
    times = pace_times([stimulus.write(0, 0x5A)])
    assert len(times) == stimulus.FLIP_PACE_POINTS
    assert times[0] == pytest.approx(stimulus.FLIP_PACE_START)
    # past the flip at ss_cold after 100 krad, 1.7 ns after WLE rises
    assert times[-1] > stimulus.WLE_RISE + 1.7e-9


def test_access_window_closes_at_the_next_sae():
    import re
    import tomllib

    operations = stimulus.access_sequence(0x00)
    read_cycle = next(cycle for cycle, operation in enumerate(operations) if operation.kind == "read")
    close = ((read_cycle + 1) * stimulus.CYCLE + stimulus.SAE_RISE) / NS
    configuration = tomllib.loads((ROOT / "signoff" / "preserve_sram.toml").read_text())
    command = next(bench["command"] for bench in configuration["bench"] if bench["name"] == "access_100krad")
    ends = re.findall(r"access\.txt:[0-9.]+n:([0-9.]+)n:", command)
    assert len(ends) == 2 and all(float(end) == pytest.approx(close) for end in ends)
    control = (ROOT / "benches" / "access_control.spice").read_text()
    assert float(re.search(r"vss_cell_peak .* to=([0-9.]+)n", control).group(1)) == pytest.approx(close)


# MARCH ON THE MACRO
def test_march_opening_reads_every_word_after_writing_zeros():
    operations = stimulus.march_opening()
    assert len(operations) == 97
    assert [op.kind for op in operations[1:33]] == ["write"] * 32
    reads = [line.split() for line in stimulus.expected_reads(operations).splitlines()]
    assert [int(cycle) for cycle, _, _ in reads] == list(range(33, 97, 2))
    assert {word for _, _, word in reads} == {"0"}


def test_full_march_reads_the_written_value_in_each_element():
    operations = stimulus.march_c_minus()
    assert len(operations) == 321
    reads = [op for op in operations if op.kind == "read"]
    assert len(reads) == 160
    assert [op.address for op in reads[64:96]] == list(range(31, -1, -1))
    words = [int(line.split()[2]) for line in stimulus.expected_reads(operations).splitlines()]
    assert words == [0] * 32 + [255] * 32 + [0] * 32 + [255] * 32 + [0] * 32


def test_controller_pins_have_no_bench_source():
    text = stimulus.netlist(stimulus.march_opening(), stimulus.CONTROLLER_PINS)
    assert "VA0_DRV" not in text and "VD7_DRV" not in text and "VWE_DRV" not in text
    assert "VSLP_DRV" in text and "VSAE_DRV" in text


def test_march_runs_start_from_ones_so_an_idle_controller_fails():
    sequence, state = stimulus.SEQUENCES["march"]
    assert all(state(bit, select, row) == 1 for bit in range(8) for select in (0, 1) for row in range(16))
    reads = stimulus.expected_reads(sequence())
    assert {line.split()[2] for line in reads.splitlines()} == {"0"}
