import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.fail_prob import (LOW, NOMINAL, PHASE_DROPS_MV, Parameters, estimate, load_parameters,
                              save_parameters, time_to_split, weak_read)
from model.read_path import ModelError, Side, Surface, Table, Waveform
from sram import dose
from sram.edges import spice_number
from sram.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
LEVEL = "100krad"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# HOST PHASES
# Every corner is read in the same window: precharge ends at 4.0 ns, WLE rises at 4.5 ns and
# SAE at 7.5 ns. The transistor read runs on past SAE, so the slowest phase still reaches the
# timed split.
PRECHARGE_END_S = 4.0e-9
WORDLINE_ENABLE_S = 4.5e-9
SENSE_S = 7.5e-9
READ_END_S = 12.0e-9
EDGE_S = 0.1e-9

# The time from the wordline to the split that the sense amplifier is budgeted, since at some
# corners the line is near ground at SAE and the split there tests only the end point.
TIMED_SPLIT_V = 0.35

# READ CELL
# Row 0 holds 0 and discharges BL through its access device. The tables take the cell at the
# level's mean shift, and the comparison a cell whose access device is 3 sigma weak.
ACCESS_DEVICE = "xio@gate=wl0@net=xio.xcol_q0"
PULL_DOWN = "xio@gate=xio.xcol_qb0@net=xio.xcol_q0"
MEAN_CELL = {"mean": (ACCESS_DEVICE, PULL_DOWN)}
WEAK_CELL = {"weak": (ACCESS_DEVICE,), "mean": (PULL_DOWN,)}
WEAK_THRESHOLD_V = dose.ADVERSE_SIGMAS * dose.LEVELS[LEVEL].nmos_sigma
THRESHOLD_SIGMA_V = dose.LEVELS[LEVEL].nmos_sigma

# WORDLINE
# The array loads each wordline with eight bit slices and its wire.
ROWS = 16
SLICES = 8

# SENSE AMPLIFIER DRAWS
SENSE_DRAW_SEEDS = tuple(range(4101, 4141))
STEPPED_DRAWS = 10  # the first draws, read again under each supply step
STEP_V = 0.06
STEP_EDGE_S = 0.2e-9
COMMON_MODE_DROP_V = 0.1
BISECTION_RANGE_V = 0.2
BISECTIONS = 8


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from None
    cells = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
    if not cells.is_file():
        raise BenchError(f"no standard cells at {cells}")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), vdd, os.environ["SIGNOFF_CORNER"], cells)


# NGSPICE

ERRORS = re.compile(r"^(Error|ERROR)|[Tt]imestep too small|simulation\(s\) aborted|no such vector"
                    r"|[Gg]min stepping failed|[Ss]ource stepping failed", re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if status != 0 or found:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{deck} failed ({found.group(0) if found else f'status {status}'}), "
                         f"see {log}\n{tail}")
    return text


def printed(text, names, source):
    values = {}
    for name, value in FIGURE.findall(text):
        values[name.lower()] = value
    result = {}
    for name in names:
        if name.lower() not in values:
            raise BenchError(f"{source}: {name} was not printed")
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise BenchError(f"{source}: {name} = {values[name.lower()]!r} is not a number") from None
        if not np.isfinite(result[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return result


def deck(title, header, includes, body):
    lines = [title, f".include {header}"] + [f".include {path}" for path in includes]
    return "\n".join(lines + body + [".end", ""])


# STRESSED COPIES
# The kit wrappers go in a file of their own, so that one deck can hold two copies.

def stressed_copies(folder, header, netlist, seed):
    paths = {"wrappers": folder / "wrappers.spice"}
    paths["wrappers"].write_text(dose.kit_wrappers(header))
    slice_sources = [netlist, ROOT / "netlist" / "sram_bitslice.spice"]
    for name, selectors in (("mean_cell", MEAN_CELL), ("weak_cell", WEAK_CELL)):
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(dose.build(slice_sources, "sram_bitslice", LEVEL, seed, **selectors).text)
    # the headers' file is not named header.spice, which is the kit header's name in the run folder
    for name in ("row_driver", "control", "header"):
        paths[name] = folder / f"stressed_{name}.spice"
        paths[name].write_text(dose.build([netlist], f"sram_{name}", LEVEL, seed).text)
    return paths


def stressed_sense_draws(folder, header, netlist):
    texts = [dose.kit_wrappers(header)]
    for index, seed in enumerate(SENSE_DRAW_SEEDS):
        text = dose.build([netlist], "sram_sense_amp", LEVEL, seed).text
        text, opened = re.subn(r"^\.subckt sram_sense_amp\b", f".subckt sense_draw_{index}", text, flags=re.M | re.I)
        text, closed = re.subn(r"^\.ends sram_sense_amp\b", f".ends sense_draw_{index}", text, flags=re.M | re.I)
        if opened != 1 or closed != 1:
            raise BenchError(f"stressed sense amplifier of seed {seed} not understood")
        texts.append(text)
    path = folder / "sense_draws.spice"
    path.write_text("".join(texts))
    return path


# BIT SLICE FIXTURE
# Even column selected, every control through 200 ohm. Row 0 holds 0, so BL and DL fall, and the
# other 15 rows hold 1, so each of them leaks from BLB.

def bit_slice(supply, precharge, wordline, held_rows=True):
    lines = ["* SUPPLIES", f"VSUP SUP 0 {supply:.6g}", "RSUP SUP VDD 1", f"VLOAD VLOAD 0 {supply:.6g}",
             "", "* CONTROLS",
             f"VPCH PCHS 0 {precharge}", "RPCH PCHS PCH_N 200",
             "VSEL SELS 0 0", "RSEL SELS SEL 200",
             f"VSELN SELNS 0 {supply:.6g}", "RSELN SELNS SEL_N 200"]
    if wordline is not None:
        lines += [f"VWL0 WL0S 0 {wordline}", "RWL0 WL0S WL0 200"]
    if held_rows:
        lines += [f"RWL{row} WL{row} 0 200" for row in range(1, ROWS)]
    lines += ["RD D 0 200", "RWE WE 0 200", "RSAE SAE 0 200", "RSLP SLEEP 0 200", "",
              "XDUT " + " ".join(f"WL{row}" for row in range(ROWS))
              + " PCH_N SEL SEL_N D WE SAE SLEEP Q VDD VDD VSS_CELL 0 sram_bitslice",
              "XLOAD LQ Q VLOAD 0 sg13g2_buf_1"]
    return lines


def cell_states(supply):
    states = []
    for row in range(16):
        q, qb = (0, supply) if row == 0 else (supply, 0)
        states.append(f".ic v(xdut.xio.xcol_q{row})={q:.6g} v(xdut.xio.xcol_qb{row})={qb:.6g}")
        states.append(f".ic v(xdut.xodd.q{row})={supply:.6g} v(xdut.xodd.qb{row})=0")
    return ["", "* CELL STATES"] + states


# TABLE RAMPS
# A DC point of the slice left its cells metastable whatever the nodesets, so every table is a
# ramp in a transient. Each line node is held by a source of its own: a ramp of a bitline and its
# data line together passes no current through the mux, and one with the data line 20 mV under
# the bitline passes the mux current alone. Slow ramps give the leakage, fast ones the
# capacitance, and a wordline level minus the wordline-off ramp gives the cell current.
LINES = {"read": ("bl", "dl"), "reference": ("blb", "dlb")}
NODES = {"bl": "xdut.xio.xcol_bl", "dl": "xdut.dl", "blb": "xdut.xio.xcol_blb", "dlb": "xdut.dlb"}
MUX_OFFSET_V = 0.02
CHARGE_S = 20e-9
LEAKAGE_S = 2e-6
SURFACE_S = 200e-9
WORDLINE_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)  # of the phase's supply
RAMP_START_S = 10e-9
RAMP_POINTS = 100


@dataclass(frozen=True)
class Ramp:
    name: str
    side: str  # the pair that falls, the other held at the supply
    duration: float
    wordline: float = 0.0  # V
    offset: float = 0.0  # data line under the bitline, V


def nominal_ramps(supply):
    ramps = []
    for side in LINES:
        ramps += [Ramp(f"{side}_charge", side, CHARGE_S), Ramp(f"{side}_leakage", side, LEAKAGE_S),
                  Ramp(f"{side}_mux", side, SURFACE_S, offset=MUX_OFFSET_V)]
    return ramps + surface_ramps(supply)


def surface_ramps(supply):
    return [Ramp("off", "read", SURFACE_S)] + [
        Ramp(f"level_{round(level * 100)}", "read", SURFACE_S, wordline=level * supply) for level in WORDLINE_LEVELS]


def line_source(node, end, offset):
    """A held line that falls from the supply to `end` over the ramp, `offset` under it."""
    return (f"V{node.upper()} {NODES[node]} 0 PWL(0 {{top - {offset}}} {RAMP_START_S:g} {{top - {offset}}} "
            f"{{{RAMP_START_S:g} + ramp_s}} {{{end} - {offset}}})")


def table_deck(header, paths, copy, supply, ramps, title):
    body = [f".param wordline=0 ramp_s=1u read_end={supply:.6g} reference_end={supply:.6g} "
            f"read_offset=0 reference_offset=0 top={supply:.6g}"]
    body += bit_slice(supply, f"{supply:.6g}", "{wordline}") + ["", "* HELD LINES"]
    for side, (bitline, data) in LINES.items():
        body.append(line_source(bitline, f"{side}_end", 0))
        body.append(line_source(data, f"{side}_end", f"{side}_offset"))
    body += cell_states(supply) + [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(f"v({NODES[node]}) i(v{node})" for node in NODES)]
    for ramp in ramps:
        other = "reference" if ramp.side == "read" else "read"
        step = ramp.duration / RAMP_POINTS
        bitline, data = LINES[ramp.side]
        body += ["", f"* {ramp.name.upper().replace('_', ' ')}",
                 f"alterparam wordline = {ramp.wordline:.6g}", f"alterparam ramp_s = {ramp.duration:g}",
                 f"alterparam {ramp.side}_end = 0", f"alterparam {other}_end = {supply:.6g}",
                 f"alterparam {ramp.side}_offset = {ramp.offset:g}", f"alterparam {other}_offset = 0",
                 "reset",
                 f"tran {step:g} {RAMP_START_S + ramp.duration:g} 0 {step:g}",
                 f"wrdata {ramp.name}.txt v({NODES[bitline]}) i(v{bitline}) v({NODES[data]}) i(v{data})"]
    body.append(".endc")
    return deck(title, header, [paths["wrappers"], paths[copy], paths["cells"]], body)


def wordline_charge_deck(header, paths, supply):
    body = bit_slice(supply, f"{supply:.6g}",
                     f"PWL(0 0 {RAMP_START_S:g} 0 {RAMP_START_S + CHARGE_S:g} {supply:.6g})")
    body += ["", "* HELD LINES"] + [f"V{node.upper()} {NODES[node]} 0 {supply:.6g}" for node in NODES]
    body += cell_states(supply) + [
        "", ".control", "set num_threads=1",
        f"tran {CHARGE_S / RAMP_POINTS:g} {RAMP_START_S + CHARGE_S:g} 0 {CHARGE_S / RAMP_POINTS:g}",
        f"meas tran wordline_charge integ i(vwl0) from={RAMP_START_S:g} to={RAMP_START_S + CHARGE_S:g}",
        "print wordline_charge", ".endc"]
    return deck("wordline charge of the stressed bit slice at 100 krad", header,
                [paths["wrappers"], paths["mean_cell"], paths["cells"]], body)


# WORDLINE
# The macro's own path, in each supply phase: the host's WLE through 200 ohm and its pin's wire
# into the control block's phase buffer on VDD_PERI behind the headers, which drives the WLE
# gates of all 16 row drivers and the wire along them. The row drivers sit on VDD_PERI, row 0 is
# selected (both its predecoded lines high) and the other rows are held low by their own drivers;
# each wordline carries the array's load. The wire loads and each row driver's predecoded lines
# are read from the macro's netlists, so the path follows them.
MACRO_WIRES = {"CWINWLE": "preserve_sram.spice", "CWPERI": "preserve_sram.spice", "CWWLE": "sram_array.spice",
               "CWWL0": "sram_array.spice"}
ARRAY_NETLIST = ROOT / "netlist" / "sram_array.spice"
ROW_DRIVER = re.compile(r"^XRD(\d+)\s+(P\d)\s+(P\d)\s+WLE\s+SLEEP\s+WL\1\s+VDD_PERI\s+VSS\s+sram_row_driver\s*$",
                        re.M | re.I)


def wire(name):
    """A wire capacitor of the macro's netlists, in farads."""
    path = ROOT / "netlist" / MACRO_WIRES[name]
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path.name}: {len(found)} lines of {name}, expected one")
    return spice_number(found[0])


def predecoded_lines():
    """Each row driver's two predecoded lines, as the array wires them."""
    lines = {int(row): (first, second) for row, first, second in ROW_DRIVER.findall(ARRAY_NETLIST.read_text())}
    if sorted(lines) != list(range(ROWS)):
        raise BenchError(f"{ARRAY_NETLIST.name}: row drivers {sorted(lines)}, expected rows 0 to {ROWS - 1}")
    return lines


def wordline_path(supply_text):
    enable = (f"PWL(0 0 {WORDLINE_ENABLE_S - EDGE_S / 2:g} 0 {WORDLINE_ENABLE_S + EDGE_S / 2:g} "
              f"{supply_text})")
    lines = [f"VWLE WLES 0 {enable}", "RWLE WLES WLE_PIN 200", f"CWINWLE WLE_PIN 0 {wire('CWINWLE'):.6g}",
             "* the control block's other inputs idle, its other outputs unloaded",
             "RCSLP C_SLP 0 200", "RCA0 C_A0 0 200", "RCPCH C_PCH_IN 0 200", "RCSAE C_SAE_IN 0 200",
             "RCWE C_WE_IN 0 200",
             "XCTL C_A0 C_SLP C_PCH_IN WLE_PIN C_SAE_IN C_WE_IN C_SEL C_SEL_N C_PCH_N WLE C_SAE C_WE C_SLEEP "
             "VDD VDD_PERI 0 sram_control",
             "XHDR C_SLEEP VDD VDD_PERI 0 sram_header",
             f"CWPERI VDD_PERI 0 {wire('CWPERI'):.6g}", f"CWWLE WLE 0 {wire('CWWLE'):.6g}"]
    rows = predecoded_lines()
    predecoded = sorted({line for pair in rows.values() for line in pair}, key=lambda line: int(line[1:]))
    lines += [f"R{line} {line} {'VDD_PERI' if line in rows[0] else '0'} 200" for line in predecoded]
    lines += [f"XRD{row} {first} {second} WLE C_SLEEP WL{row} VDD_PERI 0 sram_row_driver"
              for row, (first, second) in sorted(rows.items())]
    return lines


def wordline_deck(header, paths, supplies, load):
    body = [".param supply=1", "* SUPPLY", "VSUP SUP 0 {supply}", "RSUP SUP VDD 1", "", "* WORDLINE PATH"]
    body += wordline_path("{supply}") + [f"CLOAD{row} WL{row} 0 {load:.6g}" for row in range(ROWS)]
    body += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(wl0)"]
    for phase, supply in enumerate(supplies):
        body += [f"alterparam supply = {supply:.6g}", "reset",
                 f"tran 10p {READ_END_S:g} 0 20p", f"wrdata wordline_{phase}.txt v(wl0)"]
    body.append(".endc")
    return deck("wordline through the macro's stressed WLE path at 100 krad", header,
                [paths["wrappers"], paths["row_driver"], paths["control"], paths["header"], paths["cells"]], body)


# TRANSISTOR READ
# The weak cell's slice read through the same wordline path, with the other slices' wordline
# load lumped beside it.

def read_deck(header, paths, supply, extra_load):
    precharge = (f"PWL(0 0 {PRECHARGE_END_S - EDGE_S / 2:g} 0 {PRECHARGE_END_S + EDGE_S / 2:g} "
                 f"{supply:.6g})")
    body = bit_slice(supply, precharge, None, held_rows=False) + ["", "* WORDLINE PATH"]
    body += wordline_path(f"{supply:.6g}") + [f"CLOAD{row} WL{row} 0 {extra_load:.6g}" for row in range(ROWS)]
    body += cell_states(supply) + [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(wl0) v(xdut.dl) v(xdut.dlb) v(xdut.xio.xcol_bl)",
        f"tran 10p {READ_END_S:g} 0 20p",
        f"meas tran wordline_s when v(wl0)={supply / 2:.6g} rise=1",
        f"meas tran read_line find v(xdut.dl) at={SENSE_S:g}",
        f"meas tran reference_line find v(xdut.dlb) at={SENSE_S:g}",
        "let split = v(xdut.dlb) - v(xdut.dl)",
        f"meas tran timed_split_s when split={TIMED_SPLIT_V} rise=1",
        "wrdata read.txt v(wl0) v(xdut.dl) v(xdut.dlb) v(xdut.xio.xcol_bl)",
        ".endc"]
    return deck("data-line split of the stressed bit slice at 100 krad with a weak read cell, transistors",
                header, [paths["wrappers"], paths["weak_cell"], paths["row_driver"], paths["control"],
                         paths["header"], paths["cells"]], body)


# SENSE OFFSET
# Every draw is bisected at once in one run. Draws under a supply step are the same draws as
# the flat ones, so each gives its own shift.

def sense_deck(header, draws, cells, vdd):
    common = vdd - COMMON_MODE_DROP_V
    sense_rise = 0.6e-9
    stop = sense_rise + 2.4e-9
    instances = [(index, "flat") for index in range(len(SENSE_DRAW_SEEDS))]
    instances += [(index, step) for step in ("down", "up") for index in range(STEPPED_DRAWS)]
    supplies = {"flat": "{vdd}",
                "down": f"PWL(0 {{vdd}} {sense_rise:g} {{vdd}} {sense_rise + STEP_EDGE_S:g} {{vdd-{STEP_V}}})",
                "up": f"PWL(0 {{vdd-{STEP_V}}} {sense_rise:g} {{vdd-{STEP_V}}} {sense_rise + STEP_EDGE_S:g} {{vdd}})"}
    body = ["* SUPPLIES"] + [f"VSUP_{name} SUP_{name} 0 {value}" for name, value in supplies.items()]
    body += ["VLOAD VLOAD 0 {vdd}",
             "", "* SENSE ENABLE",
             f"VSAE SAES 0 PWL(0 0 {sense_rise:g} 0 {sense_rise + EDGE_S:g} {{vdd}})"]
    states = []
    for number, (index, step) in enumerate(instances):
        body += [f"RSUP{number} SUP_{step} VDD{number} 1",
                 f"RSAE{number} SAES SAE{number} 200",
                 f"VDL{number} DLS{number} 0 {common}", f"RDL{number} DLS{number} DL{number} 200",
                 f"VDLB{number} DLBS{number} 0 {common}", f"RDLB{number} DLBS{number} DLB{number} 200",
                 f"CDL{number} DL{number} 0 25f", f"CDLB{number} DLB{number} 0 25f",
                 f"X{number} DL{number} DLB{number} SAE{number} 0 Q{number} VDD{number} 0 sense_draw_{index}",
                 f"XLOAD{number} LQ{number} Q{number} VLOAD 0 sg13g2_buf_1"]
        high = " ".join(f"v(x{number}.{node})={{vdd}}" for node in ("dn", "dp", "sn", "sp", "sqb", "saeb"))
        low = " ".join(f"v(x{number}.{node})=0" for node in ("on", "op", "sq", "tail"))
        states.append(f".ic {high} {low} v(q{number})=0")
    count = len(instances)

    # Every trial starts from these states with uic. An operating point of the bank took gmin
    # stepping and about 10 s a trial, so SAE rises only after the unset nodes have settled.
    control = ["", "* IDLE STATES WITH Q LOW"] + states + [
        "", ".control", "set num_threads=1",
        "save " + " ".join(f"v(q{number})" for number in range(count)),
        "* ngspice rejects a vector first set inside a loop, so every one starts here.",
        f"let low = vector({count}) * 0 - {BISECTION_RANGE_V}",
        f"let high = vector({count}) * 0 + {BISECTION_RANGE_V}",
        "let middle = (low + high) / 2",
        f"let decided = vector({count}) * 0",
        "let level = 0", "let last = 0", "let above = decided",
        f"repeat {BISECTIONS}",
        "  let middle = (low + high) / 2"]
    for number in range(count):
        control += [f"  let level = {common} + middle[{number}] / 2",
                    f"  alter vdl{number} dc = $&level",
                    f"  let level = {common} - middle[{number}] / 2",
                    f"  alter vdlb{number} dc = $&level"]
    control += [f"  tran 5p {stop:g} 0 25p uic", "  let last = length(v(q0)) - 1"]
    control += [f"  let decided[{number}] = v(q{number})[last]" for number in range(count)]
    control += [f"  let above = decided gt {vdd / 2}",
                "  let high = above * middle + (1 - above) * high",
                "  let low = above * low + (1 - above) * middle",
                "end"]
    control += [f"let offset_{number} = (low[{number}] + high[{number}]) / 2" for number in range(count)]
    control += [f"print offset_{number}" for number in range(count)]
    control += ["rusage all", ".endc"]
    return deck("sense amplifier offset of 40 dose draws at 100 krad, with and without the supply step",
                header, [draws, cells], body + control), instances


def sense_offsets(text, instances):
    names = [f"offset_{number}" for number in range(len(instances))]
    values = printed(text, names, "sense offset run")
    edge = BISECTION_RANGE_V * (1 - 2.0 ** -(BISECTIONS - 1))
    flat, stepped = {}, {"down": {}, "up": {}}
    for number, (index, step) in enumerate(instances):
        offset = values[f"offset_{number}"]
        if abs(offset) >= edge:
            raise BenchError(f"sense draw {SENSE_DRAW_SEEDS[index]} ({step}): offset beyond "
                             f"{BISECTION_RANGE_V * 1e3:.0f} mV, outside the bisection")
        (flat if step == "flat" else stepped[step])[index] = offset
    return flat, stepped


# TABLES

@dataclass(frozen=True)
class Record:
    bitline: np.ndarray  # V
    bitline_current: np.ndarray  # A supplied into the bitline by its source
    data: np.ndarray
    data_current: np.ndarray
    slope: np.ndarray  # V/s, the same on both


def ramp_record(folder, ramp):
    bitline, data = LINES[ramp.side]
    try:
        record = read_wrdata(folder / f"{ramp.name}.txt")
        time = record.scale
        columns = [record.column(f"v({NODES[bitline]})"), -record.column(f"i(v{bitline})"),
                   record.column(f"v({NODES[data]})"), -record.column(f"i(v{data})")]
    except WaveformError as error:
        raise BenchError(str(error)) from None
    inside = time > RAMP_START_S + ramp.duration / RAMP_POINTS * 0.99
    if inside.sum() < RAMP_POINTS / 2:
        raise BenchError(f"{ramp.name}.txt: {inside.sum()} points on the ramp")
    slope = np.gradient(columns[0], time)
    return Record(*(column[inside] for column in columns), slope[inside])


def side_tables(folder, side, supply):
    """Capacitance and leakage of the bitline and data line, and the mux conductance between."""
    charge = ramp_record(folder, Ramp(f"{side}_charge", side, CHARGE_S))
    leakage = ramp_record(folder, Ramp(f"{side}_leakage", side, LEAKAGE_S))
    mux = ramp_record(folder, Ramp(f"{side}_mux", side, SURFACE_S, offset=MUX_OFFSET_V))

    # The slow ramp's own charging is a fifth of its leakage, so the capacitance is taken twice.
    found = {}
    for line, voltage, current in (("bitline", "bitline", "bitline_current"), ("data", "data", "data_current")):
        drawn = Table.of("none", [0.0, supply / 2, supply], [0.0, 0.0, 0.0])
        for _ in range(2):
            capacitance = Table.of(f"{line}_capacitance", getattr(charge, voltage),
                                   (getattr(charge, current) - drawn(getattr(charge, voltage))) / charge.slope)
            drawn = Table.of(f"{line}_leakage", getattr(leakage, voltage),
                             getattr(leakage, current) - capacitance(getattr(leakage, voltage)) * leakage.slope)
        found[f"{line}_capacitance"], found[f"{line}_leakage"] = capacitance, drawn

    # Mux current seen from each end, less each line's own charging and leakage
    from_bitline = (mux.bitline_current - found["bitline_capacitance"](mux.bitline) * mux.slope
                    - found["bitline_leakage"](mux.bitline))
    from_data = (found["data_capacitance"](mux.data) * mux.slope + found["data_leakage"](mux.data)
                 - mux.data_current)
    offset = mux.bitline - mux.data
    found["mux_conductance"] = Table.of("mux_conductance", (mux.bitline + mux.data) / 2,
                                        (from_bitline + from_data) / 2 / offset)

    for name, table in found.items():
        if not table.covers(0.05, supply, slack=0.05):
            raise BenchError(f"{side} {name} spans {table.voltage[0]:.3f} to {table.voltage[-1]:.3f} V, "
                             f"short of the line's swing")
    if np.any(found["mux_conductance"].value <= 0):
        raise BenchError(f"{side} mux conductance is not positive over the swing")
    return Side(**found)


def surface(folder, name, supply):
    """Cell current against wordline and bitline voltage: each level's ramp less the wordline-off
    ramp, at the same bitline voltage."""
    line = np.linspace(0.0, supply, 49)
    ramps = surface_ramps(supply)
    off = ramp_record(folder, ramps[0])
    baseline = np.interp(line, off.bitline[::-1], off.bitline_current[::-1])
    rows = [np.zeros(line.size)]
    for ramp in ramps[1:]:
        record = ramp_record(folder, ramp)
        if record.bitline.min() > 0.05 or record.bitline.max() < supply - 0.05:
            raise BenchError(f"{ramp.name}.txt spans {record.bitline.min():.3f} to "
                             f"{record.bitline.max():.3f} V, short of the line's swing")
        rows.append(np.interp(line, record.bitline[::-1], record.bitline_current[::-1]) - baseline)
    wordline = [0.0] + [ramp.wordline for ramp in ramps[1:]]
    return Surface.of(name, wordline, line, rows)


def wordline_waveform(folder, phase):
    try:
        record = read_wrdata(folder / f"wordline_{phase}.txt")
        return Waveform.of(f"wordline {phase}", record.scale, record.column("v(wl0)"))
    except (WaveformError, ModelError) as error:
        raise BenchError(str(error)) from None


# MAIN

def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def note(text):
    print(f"model: {text}", file=sys.stderr)


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    return run_ngspice(folder, f"{name}.sp")


def transistor_read(folder, header, paths, supply, extra_load, name):
    text = run_deck(folder, name, read_deck(header, paths, supply, extra_load))
    read = printed(text, ["wordline_s", "read_line", "reference_line", "timed_split_s"], f"{name} run")
    split = read["reference_line"] - read["read_line"]
    if split <= 0:
        raise BenchError(f"{name}: the transistor read gave no split ({split * 1e3:.1f} mV)")
    time = read["timed_split_s"] - read["wordline_s"]
    if time <= 0:
        raise BenchError(f"{name}: the transistor read reached {TIMED_SPLIT_V * 1e3:.0f} mV before the wordline")
    return split, read["read_line"], time


def error_pct(model, transistors):
    return abs(model - transistors) / transistors * 100


def run():
    folder, header, netlist, vdd, corner, cells = environment()
    folder.mkdir(parents=True, exist_ok=True)
    seed = dose.default_seed()
    supplies = [vdd - drop * 1e-3 for drop in PHASE_DROPS_MV]

    # stressed copies
    paths = stressed_copies(folder, header, netlist, seed)
    paths["cells"] = cells
    draws = stressed_sense_draws(folder, header, netlist)

    # tables of the mean cell, capacitance, leakage and mux once
    run_deck(folder, "tables_0", table_deck(header, paths, "mean_cell", supplies[0], nominal_ramps(supplies[0]),
                                            "read path tables of the stressed bit slice at 100 krad"))
    sides = {side: side_tables(folder, side, supplies[0]) for side in LINES}
    cell_surfaces = [surface(folder, "cell 0", supplies[0])]
    for phase in (1, 2):
        run_deck(folder, f"tables_{phase}", table_deck(header, paths, "mean_cell", supplies[phase],
                                                       surface_ramps(supplies[phase]),
                                                       "cell current of the stressed bit slice at 100 krad"))
        cell_surfaces.append(surface(folder, f"cell {phase}", supplies[phase]))
    weak_surfaces = []
    for phase in (NOMINAL, LOW):
        run_deck(folder, f"weak_{phase}", table_deck(header, paths, "weak_cell", supplies[phase],
                                                     surface_ramps(supplies[phase]),
                                                     "cell current of the weak read cell at 100 krad"))
        weak_surfaces.append(surface(folder, f"weak cell {phase}", supplies[phase]))

    # wordline
    charge = printed(run_deck(folder, "wordline_charge", wordline_charge_deck(header, paths, supplies[0])),
                     ["wordline_charge"], "wordline charge run")["wordline_charge"]
    slice_load = abs(charge) / supplies[0]
    wordline_load = SLICES * slice_load + wire("CWWL0")
    run_deck(folder, "wordline", wordline_deck(header, paths, supplies, wordline_load))
    wordlines = tuple(wordline_waveform(folder, phase) for phase in range(len(supplies)))

    # transistor reads of the weak cell
    extra_load = wordline_load - slice_load
    transistors = {phase: transistor_read(folder, header, paths, supplies[phase], extra_load, f"read_{phase}")
                   for phase in (NOMINAL, LOW)}

    # sense amplifier
    text, instances = sense_deck(header, draws, cells, vdd)
    flat, stepped = sense_offsets(run_deck(folder, "sense", text), instances)
    offsets = np.array(list(flat.values()))
    # rounded to the bisection's resolution, which also keeps a float residue off the report
    shifts = {step: round(float(np.mean([stepped[step][index] - flat[index] for index in stepped[step]])), 6) + 0.0
              for step in stepped}

    # model
    parameters = Parameters(
        corner, vdd, PRECHARGE_END_S, SENSE_S, float(offsets.mean()), float(offsets.std(ddof=1)),
        shifts["down"], shifts["up"], THRESHOLD_SIGMA_V, WEAK_THRESHOLD_V,
        sides["read"], sides["reference"], wordlines, tuple(cell_surfaces), tuple(weak_surfaces))
    save_parameters(folder / "params.json", parameters)
    parameters = load_parameters(folder / "params.json")

    figures = {}
    for phase, suffix in ((LOW, ""), (NOMINAL, "_nominal")):
        model = weak_read(parameters, phase, READ_END_S)
        split, line, time = transistors[phase]
        model_split = model.split_at(SENSE_S)
        model_time = time_to_split(parameters, phase, model, TIMED_SPLIT_V)
        figures[suffix] = (error_pct(model_split, split), error_pct(model_time, time), model_split, split,
                           line, model.read_line_at(SENSE_S), model_time, time)
    result = estimate(parameters)

    note(f"{corner}: the read-path model against the extracted bit slice read on transistors, both "
         f"stressed at {LEVEL} with seed {seed}, the read cell's access device {WEAK_THRESHOLD_V * 1e3:.1f} mV "
         f"weak; the comparison reads with the supply {PHASE_DROPS_MV[LOW]:.0f} mV low through the read, "
         f"the _nominal figures at VDD; sense draws seeds {SENSE_DRAW_SEEDS[0]} to {SENSE_DRAW_SEEDS[-1]}")
    note("fail_prob is a cell at the mean dose shift read in the low phase, its split's spread one "
         "threshold sigma, against the sense offset under a 60 mV step")

    for suffix in ("", "_nominal"):
        error, timing, model_split, split, line, model_line, model_time, time = figures[suffix]
        report(f"bitline_error{suffix}_pct", error)
        report(f"timing_error{suffix}_pct", timing)
        report(f"model_split{suffix}_mv", model_split * 1e3)
        report(f"transistor_split{suffix}_mv", split * 1e3)
        report(f"transistor_line{suffix}_mv", line * 1e3)
        report(f"model_line{suffix}_mv", model_line * 1e3)
        report(f"model_time{suffix}_ns", model_time * 1e9)
        report(f"transistor_time{suffix}_ns", time * 1e9)
    report("bitline_error_worst_pct", max(figures[suffix][0] for suffix in figures))
    report("fail_prob", result.fail_prob, 3)
    report("mean_cell_split_mv", result.split_v * 1e3)
    report("split_sigma_mv", result.split_sigma_v * 1e3)
    report("offset_sigma_mv", parameters.offset_sigma_v * 1e3)
    report("offset_mean_mv", parameters.offset_mean_v * 1e3)
    report("step_down_shift_mv", shifts["down"] * 1e3)
    report("step_up_shift_mv", shifts["up"] * 1e3)
    report("cell_current_ua", parameters.cells[NOMINAL](vdd, vdd) * 1e6)
    report("weak_cell_current_ua", parameters.weak_cells[NOMINAL](vdd, vdd) * 1e6)
    report("leakage_ua", float(parameters.reference_side.bitline_leakage(vdd)) * 1e6)
    report("bitline_ff", float(parameters.read_side.bitline_capacitance(vdd)) * 1e15)
    report("data_line_ff", float(parameters.read_side.data_capacitance(vdd)) * 1e15)
    report("mux_kohm", 1e-3 / float(parameters.read_side.mux_conductance(vdd / 2)))
    report("wordline_load_ff", wordline_load * 1e15)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Model bench: block runs of the stressed read path at the sign-off corner, the "
                    "read-path model's split and failure probability, and a transistor read to compare.")
    parser.parse_args(argv)
    try:
        run()
    except (BenchError, ModelError, dose.DoseError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
