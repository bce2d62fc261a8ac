import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
NS = 1e-9


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sram.edges", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def ramp(points, time):
    return np.interp(time, [t * NS for t, _ in points], [v for _, v in points])


# SYNTHETIC READ
# WL crosses 0.6 V at 5.1 ns. Q rises from 0 at 7.0 ns to 1.2 V at 7.4 ns and crosses 0.6 V
# at 7.2 ns, so the access time is exactly 2.1 ns. SAE of the next cycle is at 26.6 ns.

TIME = np.linspace(0, 30, 3001) * NS
WL = ramp([(0, 0), (5.0, 0), (5.2, VDD), (12.0, VDD), (12.2, 0), (30, 0)], TIME)
Q_RISING = ramp([(0, 0), (7.0, 0), (7.4, VDD), (30, VDD)], TIME)


def test_access_of_linear_ramps():
    value = edges.access_ns(TIME, WL, Q_RISING, VDD, 4 * NS, 26.6 * NS, 1)
    assert value == pytest.approx(2.1, abs=1e-6)


def test_access_falling_read():
    q = VDD - Q_RISING
    assert edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 0) == pytest.approx(2.1, abs=1e-6)


def test_access_wrong_way_fails():
    with pytest.raises(edges.NoCrossing):
        edges.access_ns(TIME, WL, Q_RISING, VDD, 4 * NS, 26.6 * NS, 0)


def test_access_falling_wordline_is_not_the_start():
    wl = VDD - WL
    with pytest.raises(edges.NoWordlineEdge):
        edges.access_ns(TIME, wl, Q_RISING, VDD, 4 * NS, 10 * NS, 1)


def test_access_constant_q_at_the_right_value_fails():
    q = np.full_like(TIME, VDD)
    with pytest.raises(edges.NoCrossing):
        edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 1)


def test_access_q_right_before_the_wordline_fails():
    q = ramp([(0, 0), (4.0, 0), (4.4, VDD), (30, VDD)], TIME)
    with pytest.raises(edges.NoCrossing):
        edges.access_ns(TIME, WL, q, VDD, 4.5 * NS, 26.6 * NS, 1)


def test_access_glitch_that_returns_fails():
    q = ramp([(0, 0), (7.0, 0), (7.2, 0.8), (7.5, 0), (30, 0)], TIME)
    with pytest.raises(edges.NotSettled):
        edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 1)


def test_access_glitch_then_real_edge_fails():
    q = ramp([(0, 0), (6.0, 0), (6.2, 0.8), (6.5, 0), (7.0, 0), (7.4, VDD), (30, VDD)], TIME)
    with pytest.raises(edges.NotSettled):
        edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 1)


def test_access_droop_out_of_the_band_fails():
    q = ramp([(0, 0), (7.0, 0), (7.4, VDD), (10.0, VDD), (10.5, 0.9), (11.0, VDD), (30, VDD)], TIME)
    with pytest.raises(edges.NotSettled):
        edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 1)


def test_access_that_never_reaches_the_band_fails():
    q = ramp([(0, 0), (7.0, 0), (7.4, 0.9), (30, 0.9)], TIME)
    with pytest.raises(edges.NotSettled):
        edges.access_ns(TIME, WL, q, VDD, 4 * NS, 26.6 * NS, 1)


def test_access_record_cut_after_sense_enable_fails():
    cut = TIME <= 6.9 * NS
    with pytest.raises(edges.RecordTooShort):
        edges.access_ns(TIME[cut], WL[cut], Q_RISING[cut], VDD, 4 * NS, 26.6 * NS, 1)


def test_access_without_wordline_fails():
    with pytest.raises(edges.NoWordlineEdge):
        edges.access_ns(TIME, np.zeros_like(TIME), Q_RISING, VDD, 4 * NS, 26.6 * NS, 1)


# SYNTHETIC WRITE
# Q rises from 5.6 to 6.6 ns and QB falls from 5.4 to 6.2 ns. They meet where
# 1.2 (t - 5.6) = 1.2 - 1.5 (t - 5.4), at t = 16.02 / 2.7 = 5.9333 ns, so the flip after WL at
# 5.1 ns is 0.8333 ns, well away from Q at 50 % (1.0 ns).

Q_WRITE = ramp([(0, 0), (5.6, 0), (6.6, VDD), (30, VDD)], TIME)
QB_WRITE = ramp([(0, VDD), (5.4, VDD), (6.2, 0), (30, 0)], TIME)


def test_flip_of_linear_ramps():
    value = edges.flip_ns(TIME, WL, Q_WRITE, QB_WRITE, VDD, 4 * NS, 20 * NS, 1)
    assert value == pytest.approx(0.8333333, abs=1e-5)


def test_flip_swapped_q_and_qb_fails():
    with pytest.raises(edges.WrongDirection):
        edges.flip_ns(TIME, WL, QB_WRITE, Q_WRITE, VDD, 4 * NS, 20 * NS, 1)


def test_flip_wrong_expected_value_fails():
    with pytest.raises(edges.WrongDirection):
        edges.flip_ns(TIME, WL, Q_WRITE, QB_WRITE, VDD, 4 * NS, 20 * NS, 0)


def test_flip_without_crossing_fails():
    with pytest.raises(edges.NoCrossing):
        edges.flip_ns(TIME, WL, np.zeros_like(TIME), np.full_like(TIME, VDD), VDD,
                      4 * NS, 20 * NS, 1)


def test_flip_record_ending_early_fails():
    cut = TIME <= 15 * NS
    with pytest.raises(edges.RecordTooShort):
        edges.flip_ns(TIME[cut], WL[cut], Q_WRITE[cut], QB_WRITE[cut], VDD, 4 * NS, 20 * NS, 1)


# WORST PICK

def test_worst_in_both_orders():
    assert edges.worst([2.1, 2.3]) == 2.3
    assert edges.worst([2.3, 2.1]) == 2.3
    assert edges.worst([0.9, 3.5, 1.2]) == edges.worst([3.5, 1.2, 0.9]) == 3.5


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        edges.worst([])


# RECORD CHECKS

def test_time_must_increase():
    with pytest.raises(edges.WaveformError):
        edges.access_ns([0, 2e-9, 1e-9, 3e-9], [0, 0, 1, 1], [0, 0, 1, 1], 1.0, 0, 3e-9, 1)


def test_spice_numbers():
    assert edges.spice_number("12n") == pytest.approx(12e-9)
    assert edges.spice_number("4.5e-9") == pytest.approx(4.5e-9)
    assert edges.spice_number("26.6ns") == pytest.approx(26.6e-9)
    assert edges.spice_number("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(ValueError):
        edges.spice_number("12x")


# COMMAND LINE
# Two reads in one record: 1 from WL at 5.1 ns to Q at 7.2 ns, and 0 from WL at 25.1 ns to Q at
# 27.4 ns, so the worst is 2.3 ns in either order.

def test_cli_access_worst_in_both_orders():
    common = [CASES / "edges_read.txt", "--vdd", "1.2", "--wl", "v(wl)", "--q", "V(Q)"]
    first = run("access", *common, "--read", "4n:26.6n:1", "--read", "24n:46.6n:0")
    second = run("access", *common, "--read", "24n:46.6n:0", "--read", "4e-9:26.6e-9:1")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert figure(first.stdout, "access_ns") == pytest.approx(2.3, abs=1e-4)
    assert figure(second.stdout, "access_ns") == pytest.approx(2.3, abs=1e-4)
    details = [line for line in first.stdout.splitlines() if line.startswith("*")]
    assert len(details) == 2 and all("=" not in line for line in details)


def test_cli_access_single_read_and_name():
    result = run("access", CASES / "edges_read.txt", "--vdd", "1.2", "--wl", "v(wl)",
                 "--q", "v(q)", "--read", "4n:26.6n:1", "--name", "read_ns")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "read_ns") == pytest.approx(2.1, abs=1e-4)


def test_cli_access_expecting_the_wrong_value_fails():
    result = run("access", CASES / "edges_read.txt", "--vdd", "1.2", "--wl", "v(wl)",
                 "--q", "v(q)", "--read", "4n:26.6n:1", "--read", "24n:46.6n:1")
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
    assert "does not cross" in result.stderr


def test_cli_flip_worst_and_swapped_nodes():
    common = [CASES / "edges_write.txt", "--vdd", "1.2", "--wl", "v(wl)"]
    writes = ["--write", "4n:20n:1", "--write", "24n:40n:0"]
    good = run("flip", *common, "--q", "v(xq)", "--qb", "v(xqb)", *writes)
    assert good.returncode == 0, good.stderr
    assert figure(good.stdout, "flip_ns") == pytest.approx(0.9, abs=1e-4)
    swapped = run("flip", *common, "--q", "v(xqb)", "--qb", "v(xq)", *writes)
    assert swapped.returncode != 0
    assert "flip_ns" not in swapped.stdout


@pytest.mark.parametrize("case", ["edges_cut.txt", "edges_garbled.txt", "absent.txt"])
def test_cli_bad_records_fail(case):
    result = run("access", CASES / case, "--vdd", "1.2", "--wl", "v(wl)", "--q", "v(q)",
                 "--read", "4n:26.6n:1")
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
    assert result.stderr.strip()


def test_cli_missing_column_fails():
    result = run("access", CASES / "edges_read.txt", "--vdd", "1.2", "--wl", "v(wordline)",
                 "--q", "v(q)", "--read", "4n:26.6n:1")
    assert result.returncode != 0
    assert "v(wordline)" in result.stderr


# TWO RECORDS IN ONE CALL
# The read record copied under a second name stands in for the second run, so the worst of
# 2.1 ns (1 in the first) and 2.3 ns (0 in the second) is printed once.

def test_cli_access_over_two_records(tmp_path):
    second = tmp_path / "high" / "access.txt"
    second.parent.mkdir()
    second.write_text((CASES / "edges_read.txt").read_text())
    common = ["--vdd", "1.2", "--wl", "v(wl)", "--q", "v(q)"]
    result = run("access", *common, "--read", f"{CASES / 'edges_read.txt'}:4n:26.6n:1",
                 "--read", f"{second}:24n:46.6n:0")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "access_ns") == pytest.approx(2.3, abs=1e-4)
    details = [line for line in result.stdout.splitlines() if line.startswith("*")]
    assert len(details) == 2 and str(second) in details[1]


def test_cli_access_failure_in_the_second_record_fails(tmp_path):
    common = ["--vdd", "1.2", "--wl", "v(wl)", "--q", "v(q)"]
    result = run("access", *common, "--read", f"{CASES / 'edges_read.txt'}:4n:26.6n:1",
                 "--read", f"{CASES / 'edges_cut.txt'}:4n:26.6n:1")
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
    assert "edges_cut.txt" in result.stderr


def test_cli_window_without_a_record_fails():
    result = run("access", "--vdd", "1.2", "--wl", "v(wl)", "--q", "v(q)", "--read", "4n:26.6n:1")
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
    assert "names no record" in result.stderr


def test_window_record_may_hold_colons():
    assert edges.window("run:a/access.txt:60n:86.6n:0") == (
        Path("run:a/access.txt"), pytest.approx(60e-9), pytest.approx(86.6e-9), 0)
    assert edges.window("60n:86.6n:1") == (None, pytest.approx(60e-9), pytest.approx(86.6e-9), 1)
