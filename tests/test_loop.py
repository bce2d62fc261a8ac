import numpy as np
import pytest

from sram import loop, nodeset

FREQUENCY = np.logspace(0, 9, 181)


def single_pole(gain_db, pole_hz, second_pole_hz=None):
    response = 10 ** (gain_db / 20) / (1 + 1j * FREQUENCY / pole_hz)
    if second_pole_hz:
        response = response / (1 + 1j * FREQUENCY / second_pole_hz)
    return 20 * np.log10(abs(response)), np.degrees(np.angle(response))


# PHASE MARGIN

def test_single_pole_loop_has_ninety_degrees():
    gain_db, phase = single_pole(60, 1e3)
    unity, margin = loop.worst_margin(FREQUENCY, gain_db, phase)
    assert unity == pytest.approx(1e6, rel=0.02)
    assert margin == pytest.approx(90, abs=1)


def test_second_pole_near_unity_takes_its_share():
    gain_db, phase = single_pole(60, 1e3, 1e6)
    unity, margin = loop.worst_margin(FREQUENCY, gain_db, phase)
    assert margin == pytest.approx(51.8, abs=1.5)


def test_loop_below_unity_fails():
    gain_db, phase = single_pole(-3, 1e3)
    with pytest.raises(loop.LoopError, match="not regulating"):
        loop.crossings(FREQUENCY, gain_db, phase)


def test_positive_feedback_fails():
    gain_db, phase = single_pole(40, 1e3)
    with pytest.raises(loop.LoopError, match="not negative"):
        loop.crossings(FREQUENCY, gain_db, phase + 180)


def test_sweep_ending_above_unity_fails():
    gain_db, phase = single_pole(200, 1e3)
    with pytest.raises(loop.LoopError, match="end of the sweep"):
        loop.crossings(FREQUENCY, gain_db, phase)


# NODESETS

def write_raw(path, names, points):
    lines = ["Title: settle", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names, start=1)]
    lines.append("Values:")
    for number, values in enumerate(points):
        lines.append(f" {number}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_take_the_last_point_of_every_voltage(tmp_path):
    raw = tmp_path / "settle.raw"
    names = [("vdd", "voltage"), ("xload.xcol0.q0", "voltage"), ("vsup#branch", "current")]
    write_raw(raw, names, [(0.0, 1.2, 0.0, -1e-6), (4e-5, 1.2, 1.19, -2e-7)])
    assert nodeset.last_point(raw) == [("vdd", 1.2), ("xload.xcol0.q0", 1.19)]
    out = tmp_path / "nodesets.spice"
    assert nodeset.main([str(raw), str(out)]) == 0
    assert ".nodeset v(xload.xcol0.q0)=1.19" in out.read_text().splitlines()


def test_short_rawfile_fails(tmp_path):
    raw = tmp_path / "settle.raw"
    write_raw(raw, [("vdd", "voltage")], [(0.0, 1.2)])
    raw.write_text(raw.read_text().replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(nodeset.RawError, match="values for 2 points"):
        nodeset.last_point(raw)


def test_text_that_is_not_a_rawfile_fails(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text("Error: no such vector\n")
    with pytest.raises(nodeset.RawError, match="not an ngspice ASCII rawfile"):
        nodeset.last_point(raw)
