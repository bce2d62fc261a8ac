import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import butterfly
from sram.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sram.butterfly", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def inverter(x, low, high):
    return np.interp(x, [0, low, high, VDD], [VDD, VDD, 0, 0])


# GRIDS
# The two sweeps use different steps, and every corner of the ideal inverters is a grid point.
FORCED_A = np.linspace(0, VDD, 101)
FORCED_B = np.linspace(0, VDD, 61)


# SYMMETRIC BUTTERFLY
# Both inverters hold 1.2 V up to 0.48 V and reach 0 V at 0.72 V. In the lobe where Q is low, the
# square sits on the left edge of curve B (Q = 0 for QB above 0.72 V) and under the top of
# curve A (QB = 1.2 V for Q below 0.48 V), so it runs from (0, 0.72) to (0.48, 1.2). Its side
# is 0.48 V, and the other lobe is its mirror image.

def test_symmetric_margin_by_hand():
    lobes = butterfly.read_margin(FORCED_A, inverter(FORCED_A, 0.48, 0.72),
                                  FORCED_B, inverter(FORCED_B, 0.48, 0.72))
    assert lobes == pytest.approx((0.48, 0.48), abs=1e-9)


# ASYMMETRIC BUTTERFLY
# Inverter A falls from 1.2 V at 0.48 V to 0 V at 0.72 V (slope -5), inverter B from 1.2 V at
# 0.36 V to 0 V at 0.60 V. In the Q-low lobe the best square starts at the corner (0, 0.60) of
# curve B and meets the slope of A where 0.60 + s = 1.2 - 5 (s - 0.48), so s = 0.50 V. In the
# Q-high lobe it starts at the corner (0.72, 0) of curve A and meets the slope of B where
# 0.72 + s = 1.2 - 5 (s - 0.36), so s = 0.38 V.

def test_asymmetric_margin_by_hand_in_both_orders():
    sweep_a = FORCED_A, inverter(FORCED_A, 0.48, 0.72)
    sweep_b = FORCED_B, inverter(FORCED_B, 0.36, 0.60)
    assert butterfly.read_margin(*sweep_a, *sweep_b) == pytest.approx((0.50, 0.38), abs=1e-9)
    assert butterfly.read_margin(*sweep_b, *sweep_a) == pytest.approx((0.38, 0.50), abs=1e-9)
    assert butterfly.rnm(*sweep_a, *sweep_b) == pytest.approx(0.38, abs=1e-9)
    assert butterfly.rnm(*sweep_b, *sweep_a) == pytest.approx(0.38, abs=1e-9)


def test_descending_sweep_gives_the_same_margin():
    forced = FORCED_A[::-1]
    lobes = butterfly.read_margin(forced, inverter(forced, 0.48, 0.72),
                                  FORCED_B, inverter(FORCED_B, 0.36, 0.60))
    assert lobes == pytest.approx((0.50, 0.38), abs=1e-9)


# LOST STATE
# Moving curve A down and to the left by 0.6 V along the diagonal shortens every diagonal of the
# Q-low lobe by 0.6 V of square side and lengthens those of the Q-high lobe by as much, so the
# symmetric lobes of 0.48 V become -0.12 V and 1.08 V.

def test_monostable_cell_is_negative():
    lobes = butterfly.read_margin(FORCED_A - 0.6, inverter(FORCED_A, 0.48, 0.72) - 0.6,
                                  FORCED_B, inverter(FORCED_B, 0.48, 0.72))
    assert lobes == pytest.approx((-0.12, 1.08), abs=1e-9)


def test_curves_without_common_range_fail():
    with pytest.raises(butterfly.MarginError):
        butterfly.read_margin([0, 0.1], [1.2, 1.1], [0, 0.1], [5.0, 4.9])


def test_unequal_arrays_fail():
    with pytest.raises(butterfly.MarginError):
        butterfly.read_margin([0, 0.6, 1.2], [1.2, 0.6], FORCED_B, FORCED_B[::-1])


# FILES AND COMMAND LINE

def rnm_from(output):
    lines = [line for line in output.splitlines() if line.startswith("rnm_mv = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_cli_symmetric_files():
    result = run("--vdd", "1.2", "--a", CASES / "butterfly_a.txt", "--a-out", "v(qb)",
                 "--b", CASES / "butterfly_b.txt", "--b-out", "V(Q)")
    assert result.returncode == 0, result.stderr
    assert rnm_from(result.stdout) == pytest.approx(480, abs=1e-3)
    lobes = [line for line in result.stdout.splitlines() if line.startswith("*")]
    assert len(lobes) == 2 and all("=" not in line for line in lobes)


def test_cli_swapped_sweeps_give_the_same_margin():
    result = run("--vdd", "1.2", "--a", CASES / "butterfly_b.txt", "--a-out", "v(q)",
                 "--b", CASES / "butterfly_a.txt", "--b-out", "v(qb)", "--name", "margin_mv")
    assert result.returncode == 0, result.stderr
    assert "margin_mv = 480" in result.stdout


def test_truncated_sweep_fails():
    with pytest.raises(butterfly.MarginError):
        butterfly.load_sweep(CASES / "butterfly_truncated.txt", "v(q)", VDD, "B")
    result = run("--vdd", "1.2", "--a", CASES / "butterfly_a.txt", "--a-out", "v(qb)",
                 "--b", CASES / "butterfly_truncated.txt", "--b-out", "v(q)")
    assert result.returncode != 0
    assert "rnm_mv" not in result.stdout
    assert "does not reach" in result.stderr


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        butterfly.load_sweep(CASES / "butterfly_garbled.txt", "v(qb)", VDD, "A")
    result = run("--vdd", "1.2", "--a", CASES / "butterfly_garbled.txt", "--a-out", "v(qb)",
                 "--b", CASES / "butterfly_b.txt", "--b-out", "v(q)")
    assert result.returncode != 0
    assert "rnm_mv" not in result.stdout


@pytest.mark.parametrize("arguments", [
    ["--a-out", "v(qx)", "--b", CASES / "butterfly_b.txt"],
    ["--a-out", "v(qb)", "--b", CASES / "absent.txt"],
])
def test_missing_column_or_file_fails(arguments):
    result = run("--vdd", "1.2", "--a", CASES / "butterfly_a.txt", "--b-out", "v(q)", *arguments)
    assert result.returncode != 0
    assert "rnm_mv" not in result.stdout
    assert result.stderr.strip()
