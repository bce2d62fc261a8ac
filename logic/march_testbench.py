import json
import os
from collections import Counter
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

from model.array import WIDTH, WORDS, Array, StuckAt, cell_of, single_faults, word_of

CLOCK_NS = 20
Q_VALID_NS = 9      # macro Q settles about 9 ns into the cycle
MAX_CYCLES = 400    # a run takes 320 operations
FAIL_COUNT_MAX = 255
D4_FLIP = (21, 6)   # word 21, bit 6 (row 10, column 13)
RESET_FAULT = StuckAt(cell_of(5, 3), 1)
OUTPUTS = ["addr", "data", "we", "busy", "done", "pass", "fail_addr", "fail_element", "fail_count"]

RESULTS = {}


# MARCH C- REFERENCE
ELEMENTS = [
    (True, ("w0",)),
    (True, ("r0", "w1")),
    (True, ("r1", "w0")),
    (False, ("r0", "w1")),
    (False, ("r1", "w0")),
    (True, ("r0",)),
]
SOLID = {"0": 0, "1": (1 << WIDTH) - 1}


def march_operations():
    operations = []
    for element, (up, steps) in enumerate(ELEMENTS):
        addresses = range(WORDS) if up else reversed(range(WORDS))
        for address in addresses:
            for step in steps:
                operations.append((element, step[0], address, SOLID[step[1]]))
    return operations


MARCH = march_operations()
MARCH_PORT = [(kind, address, word if kind == "w" else None) for _, kind, address, word in MARCH]


def expected_failures(array, flip=None):
    failures = []
    for index, (element, kind, address, word) in enumerate(MARCH, 1):
        if kind == "w":
            array.write(address, word)
        elif array.read(address) != format(word, f"0{WIDTH}b"):
            failures.append((element, address))
        if flip is not None and index == flip[0]:
            array.flip(*flip[1])
    return failures


# MACRO PORT
@dataclass
class Run:
    operations: list = field(default_factory=list)
    finished: bool = False
    unknown: int = 0
    done: int = 0
    passed: int = 0
    fail_count: int = 0
    fail_addr: int = 0
    fail_element: int = 0


def unknown_bits(value):
    return sum(character not in "01" for character in str(value))


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.levels = {}

    def drive_q(self, word):
        if word not in self.levels:
            self.levels[word] = LogicArray(word)
        self.dut.q.value = self.levels[word]

    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.start.value = 0
        self.drive_q("x" * WIDTH)
        # The clock runs in the simulator rather than in Python to save time. Every input changes
        # 9 ns away from an edge, so its writes cannot race the clock.
        Clock(dut.clk, CLOCK_NS, unit="ns", impl="gpi").start()
        await RisingEdge(dut.clk)
        await Timer(Q_VALID_NS, "ns")

    async def reset(self, cycles=1):
        self.dut.rst_n.value = 0
        await Timer(cycles * CLOCK_NS, "ns")
        self.dut.rst_n.value = 1
        await Timer(CLOCK_NS, "ns")

    def unknown_outputs(self):
        return sum(unknown_bits(getattr(self.dut, name).value) for name in OUTPUTS)

    def outputs_cleared(self):
        return all(set(str(getattr(self.dut, name).value)) == {"0"} for name in OUTPUTS)

    async def march(self, array, q_follows_writes=False, flip=None, stop_after=None):
        """Runs from the drive phase. Q holds the last word read through writes, as the macro holds
        SAE low in write cycles, unless q_follows_writes is set."""
        dut = self.dut
        run = Run()
        self.drive_q("x" * WIDTH)
        dut.start.value = 1

        for cycle in range(MAX_CYCLES):
            await Timer(CLOCK_NS, "ns")
            if cycle == 0:
                dut.start.value = 0
            busy = dut.busy.value
            if not busy.is_resolvable:
                run.unknown += 1
                return run
            if not busy:
                break
            if stop_after is not None and len(run.operations) == stop_after:
                return run

            we, addr = dut.we.value, dut.addr.value
            data = dut.data.value if we == 1 else None
            if not (we.is_resolvable and addr.is_resolvable and (data is None or data.is_resolvable)):
                run.unknown += 1
                return run
            address = addr.to_unsigned()
            if we:
                word = data.to_unsigned()
                array.write(address, word)
                run.operations.append(("w", address, word))
                if q_follows_writes:
                    self.drive_q(format(word, f"0{WIDTH}b"))
            else:
                run.operations.append(("r", address, None))
                self.drive_q(array.read(address))

            if flip is not None and len(run.operations) == flip[0]:
                array.flip(*flip[1])
        else:
            return run

        run.unknown = sum(unknown_bits(getattr(dut, name).value)
                          for name in ("done", "pass", "fail_count", "fail_addr", "fail_element"))
        if run.unknown:
            return run
        run.finished = True
        run.done = int(dut.done.value)
        run.passed = int(getattr(dut, "pass").value)
        run.fail_count = dut.fail_count.value.to_unsigned()
        run.fail_addr = dut.fail_addr.value.to_unsigned()
        run.fail_element = dut.fail_element.value.to_unsigned()
        return run


def agrees(run, failures):
    if not failures:
        return run.finished and run.done == 1 and run.passed == 1 and run.fail_count == 0
    first_element, first_address = failures[0]
    return (run.finished and run.done == 1 and run.passed == 0
            and run.fail_count == min(len(failures), FAIL_COUNT_MAX)
            and (run.fail_element, run.fail_addr) == (first_element, first_address))


def describe(run):
    return (f"finished {run.finished}, done {run.done}, pass {run.passed}, fail_count {run.fail_count}, "
            f"fail_addr {run.fail_addr}, fail_element {run.fail_element}, {len(run.operations)} operations")


def record(section, checks, **extra):
    RESULTS[section] = {"checks": checks, **extra}
    with open(os.environ.get("MARCH_RESULTS", "march_results.json"), "w") as file:
        json.dump(RESULTS, file, indent=1)


# RESET
@cocotb.test()
async def reset_clears_every_output(dut):
    bench = Bench(dut)
    await bench.power_up()
    await bench.reset(cycles=2)
    unknown_after_power_up = bench.unknown_outputs()
    idle = bench.outputs_cleared()

    # Reset lands mid-run, after the stuck cell has been counted, so the registers are away from zero.
    partial = await bench.march(Array([RESET_FAULT]), stop_after=100)
    counted = (len(partial.operations) == 100 and not partial.unknown
               and dut.busy.value == 1 and dut.fail_count.value.to_unsigned() == 1)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    unknown_in_reset = bench.unknown_outputs()
    cleared = bench.outputs_cleared()
    await Timer(CLOCK_NS - 1, "ns")
    dut.rst_n.value = 1
    await Timer(CLOCK_NS, "ns")
    unknown_after_release = bench.unknown_outputs()

    rerun = await bench.march(Array())
    checks = {
        "idle_after_power_up": idle,
        "counted_before_reset": counted,
        "cleared_by_reset_mid_run": cleared,
        "passes_after_reset": agrees(rerun, []),
    }
    unknown = unknown_after_power_up + unknown_in_reset + unknown_after_release
    record("reset", checks, unknown_outputs=unknown)
    assert unknown == 0, f"{unknown} output bits unknown after reset"
    assert all(checks.values()), checks


# FAULT-FREE SEQUENCE
@cocotb.test()
async def fault_free_sequence(dut):
    bench = Bench(dut)
    await bench.power_up()
    await bench.reset()

    run = await bench.march(Array())
    following = await bench.march(Array(), q_follows_writes=True)

    def inverted(stored, cell):
        return None if stored is None else 1 - stored

    every_read = await bench.march(Array(sense=inverted))
    every_read_expected = expected_failures(Array(sense=inverted))

    checks = {
        "operation_sequence": run.operations == MARCH_PORT,
        "pass_done_no_failures": agrees(run, []),
        "q_following_writes": following.operations == MARCH_PORT and agrees(following, []),
        "every_read_failing": len(every_read_expected) == 160 and agrees(every_read, every_read_expected),
    }
    record("sequence", checks, operations=len(run.operations), reads=sum(kind == "r" for kind, _, _ in run.operations))
    assert all(checks.values()), {**checks, "run": describe(run), "every_read": describe(every_read)}


# D4
@cocotb.test()
async def one_cell_flipped_after_first_element(dut):
    bench = Bench(dut)
    await bench.power_up()
    await bench.reset()

    address, bit = D4_FLIP
    flip = (WORDS, D4_FLIP)
    run = await bench.march(Array(), flip=flip)
    expected = expected_failures(Array(), flip=flip)

    checks = {
        "reference_one_failure": expected == [(1, address)],
        "one_failing_read_at_flipped_word": (run.finished and run.done == 1 and run.passed == 0
                                             and run.fail_count == 1 and run.fail_addr == address
                                             and run.fail_element == 1),
    }
    record("d4", checks, cell=list(cell_of(address, bit)))
    assert all(checks.values()), {**checks, "run": describe(run)}


# FAULT INJECTION
@cocotb.test()
async def every_single_fault_flagged(dut):
    bench = Bench(dut)
    await bench.power_up()

    injected, escaped, disagreed = Counter(), Counter(), Counter()
    examples = []
    unflagged_by_reference = 0
    for fault in single_faults():
        await bench.reset()
        run = await bench.march(Array([fault]))
        failures = expected_failures(Array([fault]))
        victim = getattr(fault, "victim", getattr(fault, "cell", None))

        injected[fault.kind] += 1
        unflagged_by_reference += not failures
        if not (run.finished and run.passed == 0 and run.fail_count > 0):
            escaped[fault.kind] += 1
            examples.append(f"escaped {fault}: {describe(run)}")
        elif not (failures and failures[0][1] == word_of(victim)[0] and agrees(run, failures)):
            disagreed[fault.kind] += 1
            examples.append(f"disagreed {fault}: {describe(run)}, reference {failures[:3]}")

    checks = {"reference_flags_every_fault": unflagged_by_reference == 0}
    record("faults", checks, injected=dict(injected), escaped=dict(escaped),
           disagreed=dict(disagreed), examples=examples[:20])
    assert all(checks.values()) and not escaped and not disagreed, examples[:5]
