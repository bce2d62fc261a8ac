import numpy as np
import pytest

from sram import sleep, stimulus
from sram.edges import WaveformError

VDD = 1.2
NS = 1e-9
ASLEEP = stimulus.SLEEP_TIME
ENTER = stimulus.CYCLE
SAMPLE = ASLEEP - 100 * NS
END = stimulus.starts(stimulus.standby())[-1]


def write_record(path, flipped=(), wrong_bits=0, end=END, flip_time=ASLEEP / 2):
    """Every cell holds the checkerboard, but the listed cells flip half way through sleep. Q reads
    back the four checkerboard words after wake, with the lowest wrong_bits bits of each read
    inverted."""
    time = np.concatenate([np.linspace(0, ENTER, 21)[:-1], np.linspace(ENTER, ENTER + 3e-6, 301)[:-1],
                           np.linspace(ENTER + 3e-6, ASLEEP - NS, 41), np.linspace(ASLEEP, end, 401)])
    pairs = stimulus.storage_pairs()
    reads = [line.split() for line in stimulus.expected_reads(
        stimulus.standby(), {address: stimulus.checker_word(address) for address in range(32)}).splitlines()]
    names, columns = ["time"], [time]
    for bit in range(8):
        level = np.zeros_like(time)
        for cycle, sample, word in reads:
            value = (int(word) >> bit) & 1
            if bit < wrong_bits:
                value ^= 1
            start = float(sample) - 19 * NS
            level = np.where((time >= start) & (time < start + 20 * NS), VDD * value, level)
        names.append(f"v(q{bit})")
        columns.append(level)
    # VSS_CELL overshoots to 0.5 V 1 us into sleep and settles at 0.45 V, the gated rail falls to
    # 20 mV and is back at 1.14 V (95 %) one cycle after wake
    entering = (time > ENTER) & (time < ASLEEP)
    ground = np.where(entering, 0.45, 0.0) + np.where(np.abs(time - ENTER - 1e-6) < 0.5e-6, 0.05, 0.0)
    periphery = np.where(entering, 0.02, VDD)
    recharge = np.minimum(0.02 + (time - ASLEEP) / (20 * NS) * 1.12, 1.14)
    periphery = np.where((time >= ASLEEP) & (time < ASLEEP + 30 * NS), recharge, periphery)
    names += ["v(vdd)", "v(xdut.vdd_peri)", "v(xdut.xarray.vss_cell)"]
    columns += [np.full_like(time, VDD), periphery, ground]
    for index, (q, qb, expected) in enumerate(pairs):
        held = np.full_like(time, 1.0 if expected else -1.0)
        if index in flipped:
            held = np.where(time > flip_time, -held, held)
        names += [q, qb]
        columns += [0.2 + (VDD - 0.2) * (held > 0), 0.2 + (VDD - 0.2) * (held < 0)]
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def reads_file(tmp_path):
    path = tmp_path / "standby.reads"
    path.write_text(stimulus.expected_reads(
        stimulus.standby(), {address: stimulus.checker_word(address) for address in range(32)}))
    return path


def clean_log(tmp_path, text="Note: Dynamic gmin stepping completed\nidd_na = 1.0e+02\n"):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def run(tmp_path, capsys, waves, log=None, after_wake=None):
    extra = ["--sample", after_wake] if after_wake else []
    status = sleep.main([str(waves), str(reads_file(tmp_path)), "--vdd", str(VDD), "--sample", "19.9999m", *extra,
                         "--asleep", "20n", "--awake", "20m", "--log", str(log or clean_log(tmp_path))])
    return status, capsys.readouterr().out


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line and not line.startswith("*")}


def errors_of(out):
    return {name: value for name, value in figures(out).items() if name.endswith("errors")}


def test_every_cell_held_and_read_back(tmp_path, capsys):
    status, out = run(tmp_path, capsys, write_record(tmp_path / "w.txt"))
    assert status == 0
    assert errors_of(out) == {"retention_errors": 0, "wake_errors": 0, "errors": 0}


def test_flipped_cells_and_wrong_bits_are_counted(tmp_path, capsys):
    status, out = run(tmp_path, capsys, write_record(tmp_path / "w.txt", flipped=(0, 255), wrong_bits=2))
    assert status == 0
    assert errors_of(out) == {"retention_errors": 2, "wake_errors": 8, "errors": 10}


def test_cell_lost_at_wake_is_counted_once_by_the_later_sample(tmp_path, capsys):
    waves = write_record(tmp_path / "w.txt", flipped=(7,), flip_time=ASLEEP + 25 * NS)
    status, out = run(tmp_path, capsys, waves)
    assert status == 0 and figures(out)["retention_errors"] == 0
    status, out = run(tmp_path, capsys, waves, after_wake=f"{END - NS:.9g}")
    assert status == 0 and figures(out)["retention_errors"] == 1


def test_sample_after_the_record_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, write_record(tmp_path / "w.txt"), after_wake=f"{END + NS:.9g}")
    assert status == 1


def test_rail_figures_of_a_known_record(tmp_path, capsys):
    status, out = run(tmp_path, capsys, write_record(tmp_path / "w.txt"))
    rails = figures(out)
    assert status == 0
    assert rails["entry_vss_cell_mv"] == pytest.approx(500, abs=1)
    assert rails["entry_cell_voltage_mv"] == pytest.approx(700, abs=1)
    assert rails["cell_voltage_mv"] == pytest.approx(750, abs=1)
    assert rails["vdd_peri_mv"] == pytest.approx(20, abs=0.5)
    assert rails["wake_vdd_peri_pct"] == pytest.approx(95, abs=0.5)
    assert rails["wake_vss_cell_mv"] == pytest.approx(0, abs=0.5)


def test_record_without_the_gated_rail_fails(tmp_path, capsys):
    waves = write_record(tmp_path / "w.txt")
    lines = waves.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.vdd_peri)", "v(xdut.vdd_per)")
    waves.write_text("\n".join(lines) + "\n")
    status, _ = run(tmp_path, capsys, waves)
    assert status == 1


def test_sleep_times_out_of_order_fail():
    with pytest.raises(sleep.WaveformError):
        sleep.rail_figures(None, 1e-3, 0.5e-3, 2e-3, 3e-3)


def test_sample_before_the_flip_sees_no_loss(tmp_path):
    waves = sleep.read_wrdata(write_record(tmp_path / "w.txt", flipped=(3,)))
    assert sleep.retention_errors(waves, ASLEEP / 4, stimulus.storage_pairs()) == []
    assert len(sleep.retention_errors(waves, SAMPLE, stimulus.storage_pairs())) == 1


def test_every_cell_is_listed_once_with_the_checkerboard():
    pairs = stimulus.storage_pairs()
    assert len(pairs) == 256 and len({q for q, _, _ in pairs}) == 256
    assert sum(expected for _, _, expected in pairs) == 128
    assert pairs[0] == ("v(xdut.xarray.xbit0.xio.xcol_q0)", "v(xdut.xarray.xbit0.xio.xcol_qb0)", 0)
    assert pairs[16] == ("v(xdut.xarray.xbit0.xodd.q0)", "v(xdut.xarray.xbit0.xodd.qb0)", 1)


@pytest.mark.parametrize("log", ["Warning: source stepping failed\n", "Note: Transient op started\n",
                                 "Error: no such vector\n"])
def test_failed_operating_point_fails(tmp_path, capsys, log):
    status, _ = run(tmp_path, capsys, write_record(tmp_path / "w.txt"), clean_log(tmp_path, log))
    assert status == 1


def test_record_ending_before_the_reads_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, write_record(tmp_path / "w.txt", end=ASLEEP + 30 * NS))
    assert status == 1


def test_garbled_record_fails(tmp_path, capsys):
    waves = write_record(tmp_path / "w.txt")
    lines = waves.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    waves.write_text("\n".join(lines) + "\n")
    status, _ = run(tmp_path, capsys, waves)
    assert status == 1


def test_missing_log_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, write_record(tmp_path / "w.txt"), tmp_path / "absent.log")
    assert status == 1
