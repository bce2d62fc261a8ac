"""The stressed-run script with a stand-in for ngspice: a bench that loosens its own tolerance is
run again at the configuration's when it stops, a run that gear stops is run again with the
trapezoid, and any other failure fails the run."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "dose_pair.spice"
HEADER = CASES / "dose_kit" / "header.spice"
STOP = 'doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21: trouble with node "a0"'

# The stand-in reads the deck named by its last argument and answers by FAKE_MODE.
FAKE_NGSPICE = f"""#!/bin/sh
for deck; do :; done
case "$FAKE_MODE" in
    fine) echo "No. of Data Rows : 10"; exit 0 ;;
    gear_stops)
        if grep -q '^.option method=trap$' "$deck"; then echo "No. of Data Rows : 10"; exit 0; fi
        echo '{STOP}'; exit 1 ;;
    both_stop) echo '{STOP}'; exit 1 ;;
    crash) exit 139 ;;
    error_after_stop)
        if grep -q '^.option method=trap$' "$deck"; then echo "Error: no such vector q0"; exit 0; fi
        echo '{STOP}'; exit 1 ;;
    loose_stops)
        case " $* " in *" tight "*) echo "No. of Data Rows : 10"; exit 0 ;; esac
        echo '{STOP}'; exit 1 ;;
    tight_stops)
        case " $* " in *" tight "*) grep -q '^.option method=trap$' "$deck" && {{ echo "No. of Data Rows : 10"; exit 0; }} ;; esac
        echo '{STOP}'; exit 1 ;;
esac
exit 2
"""


def run_stressed(tmp_path, mode, control=".control\ntran 1n 10n\n.endc\n"):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "netlist").mkdir()
    shutil.copy(PAIR, tmp_path / "netlist" / "sram_pair.spice")
    (tmp_path / "control.spice").write_text(control)
    environment = dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}", PYTHONPATH=str(ROOT),
                       FAKE_MODE=mode, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_NETLIST=str(PAIR),
                       SIGNOFF_HEADER=str(HEADER))
    result = subprocess.run(["bash", str(ROOT / "benches" / "stressed.sh"), "100krad", "sram_pair", "control.spice"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    return result, tmp_path / "run"


def test_a_clean_run_is_run_once(tmp_path):
    result, run = run_stressed(tmp_path, "fine")
    assert result.returncode == 0, result.stderr
    assert not (run / "run_gear.log").exists()
    assert not (run / "run_trap.sp").exists()


def test_a_gear_stop_is_run_again_with_the_trapezoid(tmp_path):
    result, run = run_stressed(tmp_path, "gear_stops")
    assert result.returncode == 0, result.stderr
    assert "* stressed.sh: stopped at 1e-06 s with a timestep too small; running again with the trapezoid" in result.stderr
    assert " = " not in result.stderr.split("running again")[0]
    assert "Timestep too small" in (run / "run_gear.log").read_text()
    assert "Timestep too small" not in (run / "run.log").read_text()
    lines = (run / "run_trap.sp").read_text().splitlines()
    header = next(i for i, line in enumerate(lines) if line == f".include {HEADER}")
    assert lines[header + 1] == ".option method=trap"
    assert lines[:header + 1] + lines[header + 2:] == (run / "run.sp").read_text().splitlines()


@pytest.mark.parametrize("mode", ["both_stop", "crash", "error_after_stop"])
def test_other_failures_fail_the_run(tmp_path, mode):
    result, _ = run_stressed(tmp_path, mode)
    assert result.returncode != 0


LOOSE = ".control\nif $?tight = 0\n  option reltol=2e-3\nend\ntran 1n 10n\n.endc\n"


def test_a_loose_bench_runs_again_at_the_configurations_tolerance(tmp_path):
    result, run = run_stressed(tmp_path, "loose_stops", LOOSE)
    assert result.returncode == 0, result.stderr
    assert "running again at the configuration's tolerance" in result.stderr
    assert "Timestep too small" in (run / "run_loose.log").read_text()
    assert not (run / "run_trap.sp").exists()


def test_a_loose_bench_stopped_twice_runs_tight_with_the_trapezoid(tmp_path):
    result, run = run_stressed(tmp_path, "tight_stops", LOOSE)
    assert result.returncode == 0, result.stderr
    assert (run / "run_loose.log").exists() and (run / "run_gear.log").exists()


def test_a_bench_with_its_own_tolerance_kept_goes_straight_to_the_trapezoid(tmp_path):
    result, run = run_stressed(tmp_path, "loose_stops")
    assert result.returncode != 0
    assert not (run / "run_loose.log").exists()
