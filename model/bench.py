import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.fail_prob import estimate, load_parameters, predicted_time_to, save_parameters
from model.read_path import ModelError, Table, single_current_split
from sram import dose
from sram.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
LEVEL = "100krad"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# HOST PHASES
# Every corner is read in the window of the slowest wordline: WLE rises at 4.5 ns and the
# wordline crosses half supply 1.1 ns later at ss_cold, and SAE rises at 7.5 ns.
PRECHARGE_END_S = 4.0e-9
WORDLINE_S = 5.6e-9
SENSE_S = 7.5e-9
EDGE_S = 0.1e-9

# The split saturates near the supply well before SAE at every corner, so the discharge itself is
# also compared, as the time from the wordline to the split that the sense amplifier is budgeted.
TIMED_SPLIT_V = 0.35

# SENSE AMPLIFIER DRAWS
SENSE_DRAW_SEEDS = tuple(range(4101, 4141))
STEPPED_DRAWS = 10  # the first draws, read again under each supply step
STEP_V = 0.06
STEP_EDGE_S = 0.2e-9
COMMON_MODE_DROP_V = 0.1
BISECTION_RANGE_V = 0.2
BISECTIONS = 8

WEAK_WORDLINE_V = dose.LEVELS[LEVEL].nmos_sigma  # one dose sigma of access threshold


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

def stressed_read_path(folder, header, netlist, seed):
    result = dose.build([netlist, ROOT / "netlist" / "sram_bitslice.spice"], "sram_bitslice", LEVEL, seed)
    path = folder / "read_path.spice"
    path.write_text(dose.kit_wrappers(header) + result.text)
    return path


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
# Even column selected, every control through 200 ohm. Row 0 holds 0, so DL falls, and the other
# 15 rows hold 1, so each of them leaks from DLB.

def bit_slice(vdd, precharge, wordline):
    lines = ["* SUPPLIES", "VSUP SUP 0 {vdd}", "RSUP SUP VDD 1", "VLOAD VLOAD 0 {vdd}",
             "", "* CONTROLS",
             f"VPCH PCHS 0 {precharge}", "RPCH PCHS PCH_N 200",
             "VSEL SELS 0 0", "RSEL SELS SEL 200",
             "VSELN SELNS 0 {vdd}", "RSELN SELNS SEL_N 200",
             f"VWL0 WL0S 0 {wordline}", "RWL0 WL0S WL0 200"]
    lines += [f"RWL{row} WL{row} 0 200" for row in range(1, 16)]
    lines += ["RD D 0 200", "RWE WE 0 200", "RSAE SAE 0 200", "RSLP SLEEP 0 200", "",
              "XDUT " + " ".join(f"WL{row}" for row in range(16))
              + " PCH_N SEL SEL_N D WE SAE SLEEP Q VDD VDD VSS_CELL 0 sram_bitslice",
              "XLOAD LQ Q VLOAD 0 sg13g2_buf_1"]
    return lines


def cell_states(vdd):
    states = []
    for row in range(16):
        q, qb = (0, vdd) if row == 0 else (vdd, 0)
        states.append(f".ic v(xdut.xio.xcol_q{row})={q} v(xdut.xio.xcol_qb{row})={qb}")
        states.append(f".ic v(xdut.xodd.q{row})={vdd} v(xdut.xodd.qb{row})=0")
    return ["", "* CELL STATES"] + states


# Each table is a ramp of one data line in a transient, since a DC point of the slice left its
# cells metastable whatever the nodesets. A slow ramp gives the current and a fast one the
# capacitance, and the table subtracts the ramp's own C dV/dt.
RAMPS = {
    "read": (0.0, "dl", 200e-9),  # wordline below the supply, V
    "weak": (WEAK_WORDLINE_V, "dl", 200e-9),
    "read_leakage": (None, "dl", 2e-6),
    "read_charge": (None, "dl", 20e-9),
    "reference_leakage": (None, "dlb", 2e-6),
    "reference_charge": (None, "dlb", 20e-9),
}
RAMP_START_S = 10e-9
RAMP_POINTS = 100


def ramp(name):
    start, end = f"{{{name}_start}}", f"{{{name}_end}}"
    return f"PWL(0 {start} {RAMP_START_S:g} {start} {{{RAMP_START_S:g} + ramp_s}} {end})"


def table_deck(header, stressed, cells, vdd):
    body = [".param wordline=0 ramp_s=1u",
            f".param dl_start={vdd} dl_end={vdd} dlb_start={vdd} dlb_end={vdd}"]
    body += bit_slice(vdd, "{vdd}", "{wordline}") + [
        "", "* RAMPED DATA LINES",
        f"VDLF DLF 0 {ramp('dl')}", "RDLF DLF xdut.dl 200",
        f"VDLBF DLBF 0 {ramp('dlb')}", "RDLBF DLBF xdut.dlb 200",
    ] + cell_states(vdd) + [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(xdut.dl) v(xdut.dlb) i(vdlf) i(vdlbf)"]
    for name, (drop, line, duration) in RAMPS.items():
        other = "dlb" if line == "dl" else "dl"
        wordline = 0 if drop is None else vdd - drop
        body += ["", f"* {name.upper().replace('_', ' ')}",
                 f"alterparam wordline = {wordline:.6g}", f"alterparam ramp_s = {duration:g}",
                 f"alterparam {line}_start = {vdd}", f"alterparam {line}_end = 0",
                 f"alterparam {other}_start = {vdd}", f"alterparam {other}_end = {vdd}",
                 "reset",
                 f"tran {duration / RAMP_POINTS:g} {RAMP_START_S + duration:g} 0 {duration / RAMP_POINTS:g}",
                 f"wrdata {name}.txt v(xdut.{line}) i(v{line}f)"]
    body.append(".endc")
    return deck("read path tables of the stressed bit slice at 100 krad", header,
                [stressed, cells], body)


def transient_deck(header, stressed, cells, vdd):
    rise = WORDLINE_S - EDGE_S / 2
    precharge = f"PWL(0 0 {PRECHARGE_END_S:g} 0 {PRECHARGE_END_S + EDGE_S:g} {{vdd}})"
    wordline = f"PWL(0 0 {rise:g} 0 {rise + EDGE_S:g} {{vdd}})"
    body = bit_slice(vdd, precharge, wordline) + cell_states(vdd) + [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(wl0) v(xdut.dl) v(xdut.dlb)",
        f"tran 10p {SENSE_S + 0.1e-9:g} 0 20p",
        f"meas tran wordline_s when v(wl0)={vdd / 2} rise=1",
        f"meas tran read_line find v(xdut.dl) at={SENSE_S:g}",
        f"meas tran reference_line find v(xdut.dlb) at={SENSE_S:g}",
        "let split = v(xdut.dlb) - v(xdut.dl)",
        f"meas tran timed_split_s when split={TIMED_SPLIT_V} rise=1",
        "wrdata read_transient.txt v(wl0) v(xdut.dl) v(xdut.dlb)",
        ".endc"]
    return deck("data-line split at sense enable of the stressed bit slice at 100 krad, transistors",
                header, [stressed, cells], body)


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

def ramp_record(folder, name):
    _, line, duration = RAMPS[name]
    try:
        record = read_wrdata(folder / f"{name}.txt")
        time = record.scale
        voltage = record.column(f"v(xdut.{line})")
        current = -record.column(f"i(v{line}f)")
    except WaveformError as error:
        raise BenchError(str(error)) from None
    inside = time > RAMP_START_S + duration / RAMP_POINTS * 0.99
    if inside.sum() < RAMP_POINTS / 2:
        raise BenchError(f"{name}.txt: {inside.sum()} points on the ramp")
    slope = np.gradient(voltage, time)
    return voltage[inside], current[inside], slope[inside]


def tables(folder, vdd):
    def charge(name, leakage):
        voltage, current, slope = ramp_record(folder, name)
        return Table.of(name, voltage, (current - leakage(voltage)) / slope)

    def current(name, capacitance):
        voltage, current, slope = ramp_record(folder, name)
        return Table.of(name, voltage, current - capacitance(voltage) * slope)

    # The slow ramps' own charging is a fifth of the leakage, so the capacitance is taken twice.
    found = {}
    for side in ("read", "reference"):
        zero = Table.of("none", [0.0, vdd / 2, vdd], [0.0, 0.0, 0.0])
        capacitance = charge(f"{side}_charge", zero)
        leakage = current(f"{side}_leakage", capacitance)
        capacitance = charge(f"{side}_charge", leakage)
        found[f"{side}_leakage"] = current(f"{side}_leakage", capacitance)
        found[f"{side}_capacitance"] = Table.of(f"{side}_capacitance", capacitance.voltage, capacitance.value)

    read_leakage = found["read_leakage"]
    for name, table in (("cell_current", "read"), ("weak_cell_current", "weak")):
        found[name] = current(table, found["read_capacitance"]).minus(read_leakage, name)

    for name, table in found.items():
        if not table.covers(0.05, vdd, slack=0.05):
            raise BenchError(f"{name} spans {table.voltage[0]:.3f} to {table.voltage[-1]:.3f} V, "
                             f"short of the line's swing")
    return found


# MAIN

def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def note(text):
    print(f"model: {text}", file=sys.stderr)


def run():
    folder, header, netlist, vdd, corner, cells = environment()
    folder.mkdir(parents=True, exist_ok=True)
    seed = dose.default_seed()

    # stressed copies
    read_path = stressed_read_path(folder, header, netlist, seed)
    draws = stressed_sense_draws(folder, header, netlist)

    # block runs
    (folder / "tables.sp").write_text(table_deck(header, read_path, cells, vdd))
    run_ngspice(folder, "tables.sp")
    found = tables(folder, vdd)

    (folder / "read.sp").write_text(transient_deck(header, read_path, cells, vdd))
    read = printed(run_ngspice(folder, "read.sp"), ["wordline_s", "read_line", "reference_line", "timed_split_s"],
                   "read run")

    text, instances = sense_deck(header, draws, cells, vdd)
    (folder / "sense.sp").write_text(text)
    flat, stepped = sense_offsets(run_ngspice(folder, "sense.sp"), instances)
    offsets = np.array(list(flat.values()))
    # rounded to the bisection's resolution, which also keeps a float residue off the report
    shifts = {step: round(float(np.mean([stepped[step][index] - flat[index] for index in stepped[step]])), 6) + 0.0
              for step in stepped}

    # model
    numbers = {"vdd": vdd, "wordline_s": read["wordline_s"], "sense_s": SENSE_S,
               "offset_mean_v": float(offsets.mean()), "offset_sigma_v": float(offsets.std(ddof=1)),
               "step_down_shift_v": shifts["down"], "step_up_shift_v": shifts["up"],
               "weak_wordline_v": WEAK_WORDLINE_V}
    save_parameters(folder / "params.json", corner, numbers, found)
    parameters = load_parameters(folder / "params.json")
    result = estimate(parameters)

    model_split = result.split_v
    transistor_split = read["reference_line"] - read["read_line"]
    if transistor_split <= 0:
        raise BenchError(f"the transistor read gave no split ({transistor_split * 1e3:.1f} mV)")
    error_pct = abs(model_split - transistor_split) / transistor_split * 100

    model_time = predicted_time_to(parameters, TIMED_SPLIT_V)
    transistor_time = read["timed_split_s"] - read["wordline_s"]
    if transistor_time <= 0:
        raise BenchError(f"the transistor read reached {TIMED_SPLIT_V * 1e3:.0f} mV before the wordline")
    timing_error_pct = abs(model_time - transistor_time) / transistor_time * 100

    line_c = float(parameters.read_capacitance(vdd))
    cell = float(parameters.cell_current(vdd))
    note(f"{corner}: figures from the read-path model against the extracted bit slice read on transistors, "
         f"both stressed at {LEVEL} with seed {seed}; sense draws seeds {SENSE_DRAW_SEEDS[0]} to {SENSE_DRAW_SEEDS[-1]}")
    note(f"one-current estimate I t / C at the precharged line: "
         f"{single_current_split(cell, line_c, parameters.window_s) * 1e3:.0f} mV")

    report("bitline_error_pct", error_pct)
    report("fail_prob", result.fail_prob, 3)
    report("timing_error_pct", timing_error_pct)
    report("model_split_mv", model_split * 1e3)
    report("transistor_split_mv", transistor_split * 1e3)
    report("model_time_ns", model_time * 1e9)
    report("transistor_time_ns", transistor_time * 1e9)
    report("split_sigma_mv", result.split_sigma_v * 1e3)
    report("offset_sigma_mv", parameters.offset_sigma_v * 1e3)
    report("offset_mean_mv", parameters.offset_mean_v * 1e3)
    report("step_down_shift_mv", shifts["down"] * 1e3)
    report("step_up_shift_mv", shifts["up"] * 1e3)
    report("cell_current_ua", cell * 1e6)
    report("leakage_ua", float(parameters.reference_leakage(vdd)) * 1e6)
    report("line_ff", line_c * 1e15)
    report("window_ns", parameters.window_s * 1e9)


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
