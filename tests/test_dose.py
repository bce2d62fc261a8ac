import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import dose

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "dose_pair.spice"
KIT = CASES / "dose_kit"
HEADER = KIT / "header.spice"
OTHER_SEED = 7
ENVIRONMENT_SEED = 424242

COLUMN = """
.subckt sram_column BL BLB WL0 WL1 PCH_N VDD VSS
xcol BL BLB WL0 WL1 PCH_N VDD VSS sram_pair
xbuf BL blbuf VDD VSS sg13g2_buf_1
.ends sram_column
"""


def run(*arguments, **options):
    return subprocess.run([sys.executable, "-m", "sram.dose", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, **options)


def lines_starting(text, prefix):
    return [line for line in text.splitlines() if line.lower().startswith(prefix.lower())]


def many_devices(count, model):
    body = "\n".join(f"XM{i} d{i} g{i} 0 0 {model} w=1u l=0.13u" for i in range(count))
    return f".subckt many g0\n{body}\n.ends many\n"


# COUNTS AND VALUES
# The pair holds two cells of six devices and two precharge devices, so 14 devices, 8 NMOS.

def test_one_wrapper_call_per_flattened_device():
    result = dose.build([PAIR], "sram_pair", "100krad", seed=1)
    assert (result.devices, result.nmos, result.pmos) == (14, 8, 6)
    calls = [line.split()[5] for line in result.text.splitlines() if " sram_dose_" in line]
    assert (calls.count("sram_dose_nmos"), calls.count("sram_dose_pmos")) == (8, 6)
    assert "Vdose_" not in result.text
    assert len(lines_starting(result.text, "Rdose_")) == 8
    assert len(lines_starting(result.text, "Xxbit")) == 12


@pytest.mark.parametrize("level, ohms", [("100krad", "120meg"), ("300krad", "1.2meg")])
def test_leakage_resistor_value(level, ohms):
    text = dose.stress([PAIR], "sram_pair", level, seed=1)
    for line in lines_starting(text, "Rdose_"):
        assert line.split()[3] == ohms
    assert "Rdose_xbit0_xm5 BL q0" in text


def test_unstressed_level_has_no_shift_and_no_leakage_path():
    text = dose.stress([PAIR], "sram_pair", "0krad", seed=1)
    assert lines_starting(text, "Rdose_") == []
    shifts = [line.split()[-1] for line in text.splitlines() if " sram_dose_" in line]
    assert len(shifts) == 14 and {float(shift[4:-1]) for shift in shifts} == {0.0}


def test_multiplier_divides_the_leakage_resistor():
    text = dose.stress(many_devices(1, "sg13_lv_nmos m=4"), "many", "100krad", seed=1)
    assert lines_starting(text, "Rdose_")[0].split()[3] == "30meg"
    assert "m=4" in lines_starting(text, "Xxm0")[0]


# SIGN
# An offset is a gate lift: a lower threshold for an NMOS and a larger threshold magnitude for a
# PMOS. The kit's delvto raises the threshold magnitude of either kind, so an NMOS gets the
# offset with its sign turned and a PMOS as it is.

def test_threshold_shift_polarity():
    text = dose.stress([PAIR], "sram_pair", "100krad", seed=1, adverse=["xbit1"])
    device = lines_starting(text, "Xxbit1_xm5 ")[0].split()
    assert device[1:5] == ["BL", "WL1", "q1", "VSS"]
    assert device[5:] == ["sram_dose_nmos", "w=0.3u", "l=0.18u", "ad=0.1p", "as=0.1p", "pd=1.2u",
                          "ps=1.2u", "dvt=77.4000m"]
    pull_up = lines_starting(text, "Xxbit1_xm3 ")[0].split()
    assert pull_up[5] == "sram_dose_pmos" and pull_up[-1] == "dvt=-0.4600m"
    assert dose.offsets_of(text)["xbit1_xm5"] == pytest.approx(-77.4e-3)


# SEEDS

def test_same_seed_same_copy_and_other_seed_other_copy():
    first = dose.stress([PAIR], "sram_pair", "100krad", seed=OTHER_SEED)
    again = dose.stress([PAIR], "sram_pair", "100krad", seed=OTHER_SEED)
    other = dose.stress([PAIR], "sram_pair", "100krad", seed=OTHER_SEED + 1)
    assert first == again
    assert first != other
    assert dose.offsets_of(first).keys() == dose.offsets_of(other).keys()
    assert all(dose.offsets_of(first)[key] != dose.offsets_of(other)[key]
               for key in dose.offsets_of(first))


def test_environment_seed_is_used(monkeypatch):
    monkeypatch.setenv(dose.SEED_VARIABLE, str(ENVIRONMENT_SEED))
    from_environment = dose.stress([PAIR], "sram_pair", "100krad")
    assert from_environment == dose.stress([PAIR], "sram_pair", "100krad", seed=ENVIRONMENT_SEED)
    monkeypatch.setenv(dose.SEED_VARIABLE, "")
    assert dose.stress([PAIR], "sram_pair", "100krad") == \
        dose.stress([PAIR], "sram_pair", "100krad", seed=dose.FIXED_SEED)
    assert from_environment != dose.stress([PAIR], "sram_pair", "100krad")


def test_environment_seed_through_the_command_line(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", dose.SEED_VARIABLE: str(ENVIRONMENT_SEED)}
    result = run(PAIR, "--top", "sram_pair", "--level", "100krad", "--header", HEADER,
                 env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.endswith(dose.stress([PAIR], "sram_pair", "100krad", seed=ENVIRONMENT_SEED))


def test_garbled_environment_seed_fails(monkeypatch):
    monkeypatch.setenv(dose.SEED_VARIABLE, "twelve")
    with pytest.raises(dose.DoseError):
        dose.stress([PAIR], "sram_pair", "100krad")


def test_two_copies_of_a_cell_get_their_own_offsets():
    offsets = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1))
    for device in ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6"):
        assert offsets[f"xbit0_{device}"] != offsets[f"xbit1_{device}"]


# STATISTICS
# 400 draws put the sample mean within 1.8 mV (NMOS) or 0.14 mV (PMOS) of the table at one
# sigma, so these bounds hold at more than 3 sigma and still catch a factor of 2 or a sign.

@pytest.mark.parametrize("model, level, mean, sigma, mean_bound, sigma_bound", [
    ("sg13_lv_nmos", "100krad", 29.7e-3, 35.7e-3, 6e-3, 5e-3),
    ("sg13_lv_pmos", "100krad", 8.0e-3, 2.82e-3, 0.5e-3, 0.4e-3),
    ("sg13_lv_nmos", "300krad", 60.3e-3, 45.5e-3, 7e-3, 6e-3),
    ("sg13_lv_pmos", "300krad", 18.7e-3, 29.8e-3, 5e-3, 4e-3),
])
def test_draw_statistics(model, level, mean, sigma, mean_bound, sigma_bound):
    values = np.array(list(dose.offsets_of(
        dose.stress(many_devices(400, model), "many", level, seed=dose.FIXED_SEED)).values()))
    assert len(values) == 400
    assert abs(values.mean() - mean) < mean_bound
    assert abs(values.std(ddof=1) - sigma) < sigma_bound


# ADVERSE CELL
# At 100krad the NMOS sits at 29.7 - 3 x 35.7 = -77.4 mV and the PMOS at 8.0 - 3 x 2.82 = -0.46 mV.

def test_adverse_cell_and_untouched_neighbours():
    plain = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1))
    adverse = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1,
                                          adverse=["XBIT1"]))
    for device in ("xm1", "xm2", "xm5", "xm6"):
        assert adverse[f"xbit1_{device}"] == pytest.approx(-77.4e-3, abs=1e-9)
    for device in ("xm3", "xm4"):
        assert adverse[f"xbit1_{device}"] == pytest.approx(-0.46e-3, abs=1e-9)
    others = [key for key in plain if not key.startswith("xbit1_")]
    assert len(others) == 8
    assert all(adverse[key] == plain[key] for key in others)


def test_adverse_at_300krad_and_deeper_path():
    offsets = dose.offsets_of(dose.stress([PAIR, COLUMN], "sram_column", "300krad", seed=1,
                                          adverse=["xcol.xbit0.xm1", "xcol.xp2"]))
    assert offsets["xcol_xbit0_xm1"] == pytest.approx(60.3e-3 - 3 * 45.5e-3, abs=1e-9)
    assert offsets["xcol_xp2"] == pytest.approx(18.7e-3 - 3 * 29.8e-3, abs=1e-9)
    assert offsets["xcol_xbit0_xm2"] != offsets["xcol_xbit0_xm1"]


@pytest.mark.parametrize("path", ["xbit2", "xbit", "xbit1.xm7"])
def test_adverse_path_matching_nothing_fails(path):
    with pytest.raises(dose.DoseError, match="matches no device"):
        dose.stress([PAIR], "sram_pair", "100krad", seed=1, adverse=[path])


# WEAK AND STRONG DEVICES
# A weak NMOS sits at 29.7 - 107.1 mV and a strong one at 29.7 + 107.1 mV; a weak PMOS at
# 8.0 + 8.46 mV and a strong one at 8.0 - 8.46 mV.

def test_weak_and_strong_devices_of_each_kind():
    offsets = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1,
                                          weak=["xbit1.xm1", "xbit1.xm3"],
                                          strong=["xbit1.xm2", "xbit1.xm4"]))
    assert offsets["xbit1_xm1"] == pytest.approx(-77.4e-3, abs=1e-9)
    assert offsets["xbit1_xm2"] == pytest.approx(136.8e-3, abs=1e-9)
    assert offsets["xbit1_xm3"] == pytest.approx(16.46e-3, abs=1e-9)
    assert offsets["xbit1_xm4"] == pytest.approx(-0.46e-3, abs=1e-9)


def test_device_both_weak_and_strong_fails():
    with pytest.raises(dose.DoseError, match="both weak and strong"):
        dose.stress([PAIR], "sram_pair", "100krad", seed=1, weak=["xbit1"], strong=["xbit1.xm1"])


def test_devices_chosen_by_flat_nets_in_an_extracted_block():
    # xbit1 stands in for an extracted cell: its devices are told apart by their nets alone
    offsets = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1,
                                          adverse=["xbit1@gate=wl1@net=q1", "xbit1@kind=pmos@net=q1"]))
    plain = dose.offsets_of(dose.stress([PAIR], "sram_pair", "100krad", seed=1))
    changed = {key for key in plain if offsets[key] != plain[key]}
    assert changed == {"xbit1_xm5", "xbit1_xm3"}
    assert offsets["xbit1_xm5"] == pytest.approx(-77.4e-3, abs=1e-9)
    assert offsets["xbit1_xm3"] == pytest.approx(-0.46e-3, abs=1e-9)


@pytest.mark.parametrize("selector, message", [("xbit1@gate=nowhere", "matches no device"),
                                               ("xbit1@drain=q1", "is not one of"),
                                               ("xbit1@net=", "is not one of")])
def test_bad_net_selector_fails(selector, message):
    with pytest.raises(dose.DoseError, match=message):
        dose.stress([PAIR], "sram_pair", "100krad", seed=1, adverse=[selector])


def test_strong_path_matching_nothing_fails():
    with pytest.raises(dose.DoseError, match="strong path xbit3 matches no device"):
        dose.stress([PAIR], "sram_pair", "100krad", seed=1, strong=["xbit3"])


# NAMES

def test_hierarchical_net_names_and_top_ports():
    text = dose.stress([PAIR, COLUMN], "sram_column", "100krad", seed=1)
    lines = text.splitlines()
    assert lines[1] == ".subckt sram_column BL BLB WL0 WL1 PCH_N VDD VSS"
    assert lines[-1] == ".ends sram_column"
    assert "Xxcol_xbit1_xm1 xcol.q1 xcol.qb1 VSS VSS sram_dose_nmos" in text
    assert "Cxcol_xbit0_c1 xcol.q0 xcol.qb0 0.2f" in text
    assert "Xxbuf BL blbuf VDD VSS sg13g2_buf_1" in text
    assert not any(line.lower().startswith(".subckt sram_pair") for line in lines)


def test_internal_net_of_a_cell_is_dotted():
    cell = """
.subckt inner a
XM1 a n1 0 0 sg13_lv_nmos
XM2 n1 a 0 0 sg13_lv_nmos
.ends inner
.subckt outer a
x1 a inner
.ends
"""
    text = dose.stress(cell, "outer", "100krad", seed=1)
    assert "Xx1_xm1 a x1.n1 0 0 sram_dose_nmos" in text


# FAILURES

@pytest.mark.parametrize("text, message", [
    (".subckt top a\nXM1 a a 0 0 sg13_lv_nmos\n", "no .ends"),
    (".subckt top a\nx1\n.ends\n", "no subcircuit name"),
    (".subckt top a\nXM1 a a 0 sg13_lv_nmos\n.ends\n", "needs 4 nodes"),
    (".subckt top a\nC1 a 0\nXM1 a a 0 0 sg13_lv_nmos\n.ends\n", "two nodes and a value"),
    (".subckt top a\n+ b\nXM1 a a 0 0 sg13_lv_nmos w={1u\n.ends\n", "unbalanced"),
    ("+ w=1u\n.subckt top a\n.ends\n", "continuation"),
    (".subckt top a\n.param k=2\nXM1 a a 0 0 sg13_lv_nmos\n.ends\n", ".param"),
    (".subckt top a\nM1 a a 0 0 sg13_lv_nmos\n.ends\n", "bare MOS"),
    (".subckt top a\nXM1 a a 0 0 sg13_hv_nmos\n.ends\n", "high-voltage"),
    (".subckt top a\nXM1 a a 0 0 nokit_nmos\n.ends\n", "neither defined"),
    (".subckt top a\nx1 a 0 cell\n.ends\n.subckt cell a\nXM1 a a 0 0 sg13_lv_nmos\n.ends\n",
     "has 1 ports"),
    (".subckt top a\nx1 a cell k=2\n.ends\n.subckt cell a\nXM1 a a 0 0 sg13_lv_nmos\n.ends\n",
     "instance parameters"),
    (".subckt top a\nx1 a cell\n.ends\n.subckt cell a w=1u\nXM1 a a 0 0 sg13_lv_nmos w={w}\n"
     ".ends\n", "own parameter"),
    (".subckt top a\nXM1 a a 0 0 sg13_lv_nmos\nXM1 a a 0 0 sg13_lv_pmos\n.ends\n", "not unique"),
    (".subckt top a\nx1 a top\n.ends\n", "instantiates itself"),
    (".subckt top a\nC1 a 0 1f\n.ends\n", "holds no"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(dose.DoseError, match=message):
        dose.stress(text, "top", "100krad", seed=1)


def test_unknown_level_and_missing_top_fail():
    with pytest.raises(dose.DoseError, match="unknown dose level"):
        dose.stress([PAIR], "sram_pair", "200krad", seed=1)
    with pytest.raises(dose.DoseError, match="not defined"):
        dose.stress([PAIR], "sram_array", "100krad", seed=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dose.DoseError, match="cannot read"):
        dose.stress([tmp_path / "absent.spice"], "sram_pair", "100krad", seed=1)


# COMMAND LINE

def test_cli_writes_the_copy_and_counts(tmp_path):
    out = tmp_path / "stressed.spice"
    result = run(PAIR, "--top", "sram_pair", "--level", "300krad", "--seed", OTHER_SEED,
                 "--adverse", "xbit0", "--header", HEADER, "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert "14 devices, 8 NMOS, 6 PMOS" in result.stderr
    assert out.read_text() == dose.kit_wrappers(HEADER) + dose.stress(
        [PAIR], "sram_pair", "300krad", seed=OTHER_SEED, adverse=["xbit0"])


@pytest.mark.parametrize("arguments", [
    [PAIR, "--top", "sram_pair", "--level", "200krad"],
    [PAIR, "--top", "nothing", "--level", "100krad"],
    [CASES / "absent.spice", "--top", "sram_pair", "--level", "100krad"],
    [PAIR, "--top", "sram_pair", "--level", "100krad", "--adverse", "xbit7"],
    [PAIR, "--top", "sram_pair", "--level", "100krad", "--header", KIT / "absent.spice"],
    [PAIR, "--top", "sram_pair", "--level", "100krad", "--header", PAIR],
])
def test_cli_failures_exit_nonzero(arguments):
    if "--header" not in arguments:
        arguments = arguments + ["--header", HEADER]
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_cli_garbled_and_empty_netlists_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a\nXM1 a a 0 0 sg13_lv_nmos\n")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top a\n.ends top\n")
    for path in (garbled, empty):
        result = run(path, "--top", "top", "--level", "100krad", "--header", HEADER)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "error" in result.stderr


# KIT WRAPPERS

def test_wrappers_copy_the_header_s_subcircuits_with_the_shift_added():
    text = dose.kit_wrappers(HEADER)
    assert ".subckt sram_dose_nmos d g s b\n+ w=0.35u l=0.34u ng=1 m=1 as=0 dvt=0\n" in text
    assert ".subckt sram_dose_pmos d g s b\n+ w=0.35u l=0.28u ng=1 m=1 as=0 dvt=0\n" in text
    assert text.count("delvto='0+dvt'") == 3
    assert f".include {KIT / 'parm.lib'}" in text
    assert text.count(".ends sram_dose_") == 2
    assert ".subckt sg13_lv_" not in text


def test_wrappers_keep_the_mismatch_draw():
    text = dose.kit_wrappers(KIT / "header_mismatch.spice")
    assert text.count("delvto='agauss(0, 0.01/sqrt(m*l*w*1e12), 1)+dvt'") == 3


@pytest.mark.parametrize("header, message", [
    (".lib corner.lib mos_nokit\n", "no section mos_nokit"),
    (".include parm.lib\n", "reaches no subcircuit sg13_lv_nmos or sg13_lv_pmos"),
    (".lib absent.lib mos_tt\n", "cannot read model file"),
])
def test_wrappers_from_a_bad_header_fail(tmp_path, header, message):
    path = tmp_path / "header.spice"
    path.write_text(header.replace("corner.lib", str(KIT / "corner.lib"))
                    .replace("parm.lib", str(KIT / "parm.lib")))
    with pytest.raises(dose.DoseError, match=message):
        dose.kit_wrappers(path)


# The kit's own subcircuits, in ngspice: a wrapper with a threshold shift must carry the same
# drain current as the plain kit device with its gate lifted by the offset.
def test_kit_wrapper_matches_a_gate_lift(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt\n")
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {kit / 'osdi' / name}.osdi\n" for name in ("psp103", "psp103_nqs")))
    (tmp_path / "wrappers.spice").write_text(dose.kit_wrappers(header))
    offset = 30e-3
    (tmp_path / "lift.sp").write_text(f"""gate lift against threshold shift
.include header.spice
.include wrappers.spice
XN1 dn1 gn 0 0 sg13_lv_nmos w=1u l=0.13u
VLIFTN gn gate_n {offset}
XN2 dn2 gate_n 0 0 sram_dose_nmos w=1u l=0.13u dvt={dose.threshold_shift("nmos", offset)}
XP1 dp1 gp supply supply sg13_lv_pmos w=1u l=0.13u
VLIFTP gp gate_p {offset}
XP2 dp2 gate_p supply supply sram_dose_pmos w=1u l=0.13u dvt={dose.threshold_shift("pmos", offset)}
VGN gate_n 0 0.5
VGP gate_p 0 0.7
VSUPPLY supply 0 1.2
VDN1 dn1 0 1.2
VDN2 dn2 0 1.2
VDP1 dp1 0 0
VDP2 dp2 0 0
.control
op
print i(vdn1) i(vdn2) i(vdp1) i(vdp2)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "lift.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    currents = dict(re.findall(r"^i\((vd[np][12])\) = (\S+)", result.stdout, re.M))
    assert len(currents) == 4, result.stdout + result.stderr
    nmos, pmos = (float(currents[f"vd{kind}1"]) / float(currents[f"vd{kind}2"]) for kind in "np")
    assert nmos == pytest.approx(1, abs=1e-3)
    # delvto moves the PMOS flat-band voltage, which is not exactly a gate lift (0.2 % at 30 mV)
    assert pmos == pytest.approx(1, abs=5e-3)
