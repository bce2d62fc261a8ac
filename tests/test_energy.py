import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import dose, energy

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
VDD = 1.2

UNITS = energy.Units(gate_area=1e-2, gate_width=4e-10, junction_area=1e-3,
                     junction_perimeter=2e-11, edge_width=5e-10)
KIT = {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}

TINY = """
.subckt tiny in out VDD VSS
CW1 out VSS 10f
CW2 out in 2.5f
CW3 mid VSS 1f
XMN out in VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.2p pd=1.4u ps=1.4u
XMP out in VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.4p as=0.4p pd=2.4u ps=2.4u
XLOAD mid out VDD VSS sg13_lv_nmos w=0.5u l=0.2u ad=0.1p as=0.1p pd=1u ps=1u
.ends tiny
"""


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sram.energy", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def pulses(time, starts, high, width=4 * NS, edge=0.2 * NS, ripple=0.005):
    """Trapezoid pulses from 0 to high with a small ripple on top."""
    values = np.zeros_like(time)
    for start in starts:
        points = [start, start + edge, start + edge + width, start + 2 * edge + width]
        values += np.interp(time, points, [0, high, high, 0], left=0, right=0)
    return values + ripple * np.sin(2 * np.pi * time / (0.7 * NS))


def write_raw(path, names, values, points=None):
    points = len(values) if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


# TRANSITIONS

def test_rises_count_and_swing_of_a_known_waveform():
    time = np.linspace(0, 60 * NS, 30001)
    values = pulses(time, [2 * NS, 22 * NS, 42 * NS], 0.8)
    starts, heights = energy.rises(time, values, hysteresis=0.02)
    assert len(starts) == 3
    assert heights == pytest.approx([0.8] * 3, abs=0.011)
    assert starts == pytest.approx([2 * NS, 22 * NS, 42 * NS], abs=0.3 * NS)


def test_activity_splits_reads_and_writes():
    time = np.linspace(0, 80 * NS, 40001)
    # two rises of 1.2 V in the write cycles 1 and 3, one of 0.3 V in the read cycle 2
    values = pulses(time, [21 * NS, 27 * NS, 61 * NS, 67 * NS], VDD, width=2 * NS, ripple=0)
    values += pulses(time, [45 * NS], 0.3, ripple=0)
    kinds = {1: "write", 2: "read", 3: "write"}
    measured = energy.activity(time, values, kinds, hysteresis=0.02)
    assert measured.count == {"write": 2.0, "read": 1.0}
    assert measured.rise["write"] == pytest.approx(2 * VDD, rel=1e-3)
    assert measured.rise["read"] == pytest.approx(0.3, rel=1e-3)
    assert measured.swing == pytest.approx((4 * VDD + 0.3) / 5, rel=1e-3)


def test_cycle_kinds_follow_the_write_enable():
    time = np.linspace(0, 60 * NS, 601)
    write_enable = np.where((time > 20 * NS) & (time < 40 * NS), VDD, 0.0)
    assert energy.cycle_kinds(time, write_enable, VDD, 1, 3) == {1: "write", 2: "read"}
    with pytest.raises(energy.EnergyError):
        energy.cycle_kinds(time, write_enable, VDD, 1, 4)


# CAPACITANCE

def test_capacitance_of_a_net_from_a_tiny_netlist():
    flat = dose.flatten(dose.read_library([TINY]), "tiny")
    loads = energy.net_loads(flat, {"nmos": UNITS, "pmos": UNITS}, {"nmos": KIT, "pmos": KIT})

    junction = lambda area, perimeter, width: (UNITS.junction_area * area * 1e-12
                                               + UNITS.junction_perimeter * perimeter * 1e-6
                                               + UNITS.edge_width * width * 1e-6)
    out = loads["out"]
    assert out.wire == pytest.approx(12.5e-15)
    assert out.junction == pytest.approx(junction(0.2, 1.4, 1) + junction(0.4, 2.4, 2))
    assert out.gate == pytest.approx(UNITS.gate_area * 0.5e-6 * 0.2e-6 + UNITS.gate_width * 0.5e-6)
    assert loads["in"].wire == pytest.approx(2.5e-15)
    assert loads["mid"].total == pytest.approx(1e-15 + junction(0.1, 1, 0.5))


def test_junctions_follow_the_kit_when_none_are_given():
    drain, source = energy.junctions({"w": 1e-6, "l": 0.13e-6}, KIT, "test")
    assert drain == source == pytest.approx((1e-6 * 0.34e-6, 2 * (1e-6 + 0.34e-6)))
    # the kit fills in both sides when as is zero, whatever ad says
    drain, _ = energy.junctions({"w": 1e-6, "l": 0.13e-6, "ad": 5e-12, "as": 0}, KIT, "test")
    assert drain[0] == pytest.approx(0.34e-12)


def test_group_names_fold_bits_columns_and_rows():
    assert energy.group_name("xdut.xarray.xbit5.xio.xsa_dn") == "xdut.xarray.xbit*.xio.xsa_dn"
    assert (energy.group_name("xdut.xarray.xbit0.xio.xcol_bl")
            == energy.group_name("xdut.xarray.xbit7.xodd.bl"))
    assert energy.group_name("xdut.xarray.xbit2.xodd.qb13") == "xdut.xarray.xbit*.{xio.xcol_,xodd.}qb*"
    assert energy.group_name("xdut.xarray.wl11") == "xdut.xarray.wl*"
    assert energy.group_name("xdut.xarray.xbit3.xio.xsa_t2") == "xdut.xarray.xbit*.xio.xsa_t2"


# BAD INPUT

def test_raw_file_round_trip_and_truncation(tmp_path):
    values = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    good = tmp_path / "good.raw"
    write_raw(good, ["time", "v(xdut.sae_i)"], values)
    names, read = energy.read_raw(good)
    assert names == ["time", "xdut.sae_i"]
    assert read == pytest.approx(values)

    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], values, points=6)
    with pytest.raises(energy.EnergyError, match="bytes of data"):
        energy.read_raw(short)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(energy.EnergyError, match="cannot read"):
        energy.read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: test\nNo. Variables: two\nValues:\n0 0\n")
    with pytest.raises(energy.EnergyError):
        energy.read_raw(garbled)


def test_waveform_that_is_not_finite_fails():
    time = np.linspace(0, 1e-9, 4)
    with pytest.raises(energy.EnergyError):
        energy.rises(time, np.array([0.0, np.nan, 1.0, 0.0]))


def test_command_without_a_run_folder_exits_non_zero(tmp_path):
    result = run("--run", tmp_path / "absent", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_command_with_a_garbled_run_folder_exits_non_zero(tmp_path):
    folder = tmp_path / "run" / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt broken a b\n")
    (folder / "run.sp").write_text("title\n.param vdd=1.2\n")
    result = run("--run", tmp_path / "run", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "error" in result.stderr
