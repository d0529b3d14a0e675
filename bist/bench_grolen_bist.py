# ============================================================================
#  bench_grolen_bist.py  cocotb bench of the self-test controller
# ============================================================================

import json
import os
import random
from collections import Counter
from itertools import permutations
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.types import LogicArray

from grolen.macro_model import (BACKGROUNDS, BITS, ELEMENTS, WORDS, Cell, Idempotent, Inversion,
                                MacroModel, State, draw_faults, fault_class, march_accesses)

CYCLE_NS = 10
INPUT_DELAY_NS = 1
ACCESSES = 1280
DONE_CYCLES = ACCESSES + 1
CYCLE_LIMIT = ACCESSES + 100
SEED = 20
UNKNOWN_Q = LogicArray("X" * 8)
FIXED_WORD = 13
FIXED_CLASSES = ("inversion", "idempotent", "state")

OUTPUTS = ("macro_en", "macro_we", "macro_address", "macro_data", "bist_busy",
           "bist_done", "bist_fail", "bist_fail_address", "bist_fail_background")


def save(test, **figures):
    folder = Path(os.environ.get("GROLEN_BIST_RESULTS", "build/bist/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{test}.json").write_text(json.dumps(figures, indent=1) + "\n")


def initial_words(seed):
    chance = random.Random(seed)
    return [chance.randrange(256) for _ in range(32)]


def level(signal):
    """Integer value of a signal, or None if any bit is X or Z."""
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value) if len(signal) == 1 else value.to_unsigned()


def unknown_bits(dut):
    found = set()
    for name in OUTPUTS:
        for bit, logic in enumerate(reversed(str(getattr(dut, name).value))):
            if logic not in "01":
                found.add(f"{name}[{bit}]")
    return found


# ----------------------------------------------------------------------------
#  Macro around the model
# ----------------------------------------------------------------------------

class Macro:
    """Registers the pins at each rising edge and drives Q from the model.

    Pins are sampled at the falling edge before the registering edge, and Q
    is driven at the falling edge after it, 5 ns later, which is the
    access-time limit. Q stays X until the first read. A read named by the
    unknown-read case drives that case's X or Z pattern in place of the word.
    """

    def __init__(self, dut, model):
        self.dut = dut
        self.swap(model)
        self.unknown_pins = 0

    def swap(self, model, unknown=None):
        self.model = model
        self.unknown = unknown
        self.q = UNKNOWN_Q
        self.reads = 0
        self.log = []

    async def run(self):
        dut = self.dut
        dut.macro_q.value = UNKNOWN_Q
        while True:
            await FallingEdge(dut.clk)
            dut.macro_q.value = self.q

            en = level(dut.macro_en)
            if en == 0:
                continue
            we, address, data = level(dut.macro_we), level(dut.macro_address), level(dut.macro_data)
            if en is None or we is None or address is None or (we and data is None):
                self.unknown_pins += 1
                continue
            if we:
                self.model.write(address, data)
            else:
                self.model.q = self.model.read(address)
                self.q = self.model.q
                if self.unknown is not None:
                    self.q = self.unknown.drive(self.reads, self.model.q)
                self.reads += 1
            self.log.append((bool(we), address, data if we else None))


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------
# Inputs change 1 ns after a rising edge, as from a register, so the next
# rising edge takes them and the macro samples them at the falling edge.

async def start_clock(dut):
    cocotb.start_soon(Clock(dut.clk, CYCLE_NS, unit="ns").start())


async def next_cycle(dut, count=1):
    for _ in range(count):
        await RisingEdge(dut.clk)
    await Timer(INPUT_DELAY_NS, unit="ns")


def idle_inputs(dut):
    dut.reset.value = 0
    dut.bist_start.value = 0
    dut.en.value = 0
    dut.we.value = 0
    dut.address.value = 0
    dut.data.value = 0


async def reset(dut, cycles=1):
    await next_cycle(dut)
    dut.reset.value = 1
    await next_cycle(dut, cycles)
    dut.reset.value = 0


async def start(dut):
    """Pulses bist_start; returns 1 ns after the edge that takes it."""
    await next_cycle(dut)
    dut.bist_start.value = 1
    await next_cycle(dut)
    dut.bist_start.value = 0


async def count_to_done(dut):
    """Cycles from the start edge until bist_done is seen, or None."""
    for cycles in range(CYCLE_LIMIT):
        if level(dut.bist_done) == 1:
            return cycles
        if level(dut.bist_busy) != 1:
            return None
        await next_cycle(dut)
    return None


# ----------------------------------------------------------------------------
#  Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_test(dut):
    """From power-up, with Q unknown, every output is known after reset."""
    await start_clock(dut)
    idle_inputs(dut)
    dut.reset.value = 1
    dut.macro_q.value = UNKNOWN_Q
    await next_cycle(dut)
    unknown = unknown_bits(dut)
    for _ in range(2):
        await next_cycle(dut)
        unknown |= unknown_bits(dut)
    dut.reset.value = 0
    for _ in range(3):
        await next_cycle(dut)
        unknown |= unknown_bits(dut)

    # Reset in the middle of a run returns to idle.
    failures = []
    macro = Macro(dut, MacroModel(initial=initial_words(SEED)))
    cocotb.start_soon(macro.run())
    await start(dut)
    await next_cycle(dut, 300)
    await reset(dut)
    dut.en.value, dut.we.value, dut.address.value, dut.data.value = 1, 0, 21, 0xA6
    await FallingEdge(dut.clk)
    expected = {"bist_busy": 0, "bist_done": 0, "bist_fail": 0, "bist_fail_address": 0,
                "bist_fail_background": 0, "macro_en": 1, "macro_we": 0,
                "macro_address": 21, "macro_data": 0xA6}
    for name, value in expected.items():
        if level(getattr(dut, name)) != value:
            failures.append(f"after a reset in a run, {name} is {getattr(dut, name).value}, expected {value}")
    unknown |= unknown_bits(dut)
    idle_inputs(dut)

    for name in sorted(unknown):
        dut._log.error("unknown output %s after reset", name)
    for problem in failures:
        dut._log.error("%s", problem)
    save("reset", unknown_outputs=len(unknown), unknown=sorted(unknown),
         failures=len(failures), problems=failures)


# ----------------------------------------------------------------------------
#  Clean runs
# ----------------------------------------------------------------------------

def check_run(macro, reference, problems, label):
    """Every access of a run against March C- and the fault-free model."""
    if macro.unknown_pins:
        problems.append(f"{label}: {macro.unknown_pins} accesses with unknown pins")
    if len(macro.log) != len(reference):
        problems.append(f"{label}: {len(macro.log)} accesses, March C- has {len(reference)}")
    golden = MacroModel(initial=initial_words(SEED))
    for index, (access, step) in enumerate(zip(macro.log, reference)):
        write, address, data = step
        if access[:2] != (write, address) or (write and access[2] != data):
            problems.append(f"{label}: access {index} is {access}, expected {step}")
            continue
        if write:
            golden.write(address, data)
        elif golden.read(address) != data:
            problems.append(f"{label}: read {index} of w{address:02d} gives "
                            f"{golden.read(address):02X}, the controller expects {data:02X}")


def check_done(dut, cycles, problems, label):
    if cycles is None:
        problems.append(f"{label}: no bist_done within {CYCLE_LIMIT} cycles, or bist_busy fell early")
    elif cycles != DONE_CYCLES:
        problems.append(f"{label}: bist_done {cycles} cycles after the start, expected {DONE_CYCLES}")
    for name, value in (("bist_fail", 0), ("bist_fail_address", 0),
                        ("bist_fail_background", 0), ("bist_busy", 0)):
        if level(getattr(dut, name)) != value:
            problems.append(f"{label}: {name} is {getattr(dut, name).value} at done, expected {value}")


async def pass_through(dut, macro, problems, label):
    """Functional accesses reach the macro while the controller is idle."""
    chance = random.Random(SEED)
    macro.swap(MacroModel(initial=initial_words(SEED)))
    golden = MacroModel(initial=initial_words(SEED))
    reads = [None, None]
    for _ in range(60):
        await next_cycle(dut)
        if reads[0] is not None and level(dut.macro_q) != reads[0][1]:
            problems.append(f"{label}: functional read of w{reads[0][0]:02d} gave "
                            f"{dut.macro_q.value}, expected {reads[0][1]:08b}")
        en, we = chance.randrange(2), chance.randrange(2)
        address, data = chance.randrange(32), chance.randrange(256)
        dut.en.value, dut.we.value, dut.address.value, dut.data.value = en, we, address, data
        golden.clock(en, we, address, data)
        reads = [reads[1], (address, golden.q) if en and not we else None]

        await FallingEdge(dut.clk)
        pins = (level(dut.macro_en), level(dut.macro_we), level(dut.macro_address), level(dut.macro_data))
        if pins != (en, we, address, data):
            problems.append(f"{label}: idle pins {pins}, functional inputs {(en, we, address, data)}")
    await next_cycle(dut)
    idle_inputs(dut)
    await next_cycle(dut, 2)


@cocotb.test()
async def clean_test(dut):
    """Fault-free runs, a held start, a start during a run, idle pass-through."""
    await start_clock(dut)
    idle_inputs(dut)
    macro = Macro(dut, MacroModel(initial=initial_words(SEED)))
    cocotb.start_soon(macro.run())
    await reset(dut, 2)
    reference = march_accesses()
    problems = []

    await pass_through(dut, macro, problems, "before the runs")

    # First run from a start pulse
    macro.swap(MacroModel(initial=initial_words(SEED)))
    await start(dut)
    first = await count_to_done(dut)
    check_done(dut, first, problems, "first run")
    check_run(macro, reference, problems, "first run")

    # Second run from a held start, with a second rising edge in the run
    macro.swap(MacroModel(initial=initial_words(SEED)))
    await next_cycle(dut)
    dut.bist_start.value = 1
    await next_cycle(dut)
    await next_cycle(dut, 500)
    dut.bist_start.value = 0
    await next_cycle(dut)
    dut.bist_start.value = 1
    second = await count_to_done(dut)
    if second is not None:
        second += 501
    check_done(dut, second, problems, "second run")
    await next_cycle(dut, 20)
    if level(dut.bist_busy) != 0 or level(dut.bist_done) != 1:
        problems.append("a held bist_start started another run")
    dut.bist_start.value = 0
    check_run(macro, reference, problems, "second run")

    await pass_through(dut, macro, problems, "after the runs")

    for problem in problems:
        dut._log.error("%s", problem)
    save("clean", failures=len(problems), done_cycles=[first, second], problems=problems)


# ----------------------------------------------------------------------------
#  Injected faults
# ----------------------------------------------------------------------------

async def run_faults(dut, macro, faults):
    """Names of the faults not reported at an address that they involve."""
    missed = []
    for number, fault in enumerate(faults):
        await reset(dut)
        macro.swap(MacroModel(fault, initial=initial_words(SEED + number)))
        await start(dut)
        await First(RisingEdge(dut.bist_done), ClockCycles(dut.clk, CYCLE_LIMIT, rising=True))
        await next_cycle(dut)
        done, fail = level(dut.bist_done), level(dut.bist_fail)
        address = level(dut.bist_fail_address)
        if done != 1 or fail != 1 or address not in fault.addresses():
            missed.append(fault.name)
            dut._log.error("missed %s: done %s, fail %s, address %s", fault.name, done, fail, address)
    return missed


def fixed_faults(word=FIXED_WORD, classes=FIXED_CLASSES):
    """Every ordered bit pair of one word with every coupling variant."""
    faults = []
    for aggressor, victim in permutations(range(BITS), 2):
        pair = Cell(word, aggressor), Cell(word, victim)
        if "inversion" in classes:
            faults += [Inversion(*pair, rising) for rising in (True, False)]
        if "idempotent" in classes:
            faults += [Idempotent(*pair, rising, value) for rising in (True, False) for value in (0, 1)]
        if "state" in classes:
            faults += [State(*pair, state, value) for state in (0, 1) for value in (0, 1)]
    return faults


def chosen_classes():
    """Fixed-list classes from GROLEN_BIST_FIXED_CLASSES, all of them if unset."""
    text = os.environ.get("GROLEN_BIST_FIXED_CLASSES", ",".join(FIXED_CLASSES))
    classes = tuple(name.strip() for name in text.split(",") if name.strip())
    unknown = set(classes) - set(FIXED_CLASSES)
    if not classes or unknown:
        raise ValueError(f"GROLEN_BIST_FIXED_CLASSES {text!r} names no class or an unknown one")
    return classes


@cocotb.test()
async def fault_test(dut):
    """Each drawn fault must be reported at an address that it involves."""
    await start_clock(dut)
    idle_inputs(dut)
    macro = Macro(dut, MacroModel(initial=initial_words(SEED)))
    cocotb.start_soon(macro.run())
    faults = draw_faults()
    missed = await run_faults(dut, macro, faults)
    save("faults", faults=len(faults), faults_missed=len(missed), missed=missed,
         classes=dict(Counter(fault_class(fault) for fault in faults)))


@cocotb.test()
async def fixed_fault_test(dut):
    """Each coupling fault of the fixed list inside one word must be reported."""
    await start_clock(dut)
    idle_inputs(dut)
    macro = Macro(dut, MacroModel(initial=initial_words(SEED)))
    cocotb.start_soon(macro.run())
    faults = fixed_faults(classes=chosen_classes())
    missed = await run_faults(dut, macro, faults)
    save("fixed", faults=len(faults), faults_missed=len(missed), missed=missed,
         classes=dict(Counter(fault_class(fault) for fault in faults)))


# ----------------------------------------------------------------------------
#  Unknown Q
# ----------------------------------------------------------------------------

def read_steps():
    """(background, element, address) of each read of the run, in order."""
    steps = []
    for background in range(len(BACKGROUNDS)):
        for element, (direction, operations) in enumerate(ELEMENTS):
            order = range(WORDS) if direction == "up" else range(WORDS - 1, -1, -1)
            for address in order:
                steps += [(background, element, address) for operation in operations if operation[0] == "r"]
    return steps


class UnknownRead:
    """Q carries a pattern on one read, or on every read if no read is named.

    The pattern gives each bit of Q, MSB first, as X or Z, or as '-' for the
    bit that the model read. The first failing read is the one expected in
    bist_fail_address and bist_fail_background.
    """

    def __init__(self, pattern, read=None):
        if len(pattern) != BITS or set(pattern) - set("XZ-") or set(pattern) == {"-"}:
            raise ValueError(f"unknown-read pattern {pattern!r}")
        steps = read_steps()
        self.pattern = pattern
        self.read = None if read is None else steps.index(read)
        self.background, _, self.address = steps[self.read or 0]
        if read is None:
            self.name = f"unknown_q {pattern} on every read"
        else:
            self.name = (f"unknown_q {pattern} on read {self.read} "
                         f"(a{self.address:02d}, background {self.background}, element {read[1]})")

    def drive(self, number, word):
        if self.read is not None and number != self.read:
            return word
        bits = format(word, f"0{BITS}b")
        return LogicArray("".join(bit if mark == "-" else mark for bit, mark in zip(bits, self.pattern)))


def unknown_cases():
    """One X word in each read element, one X bit, one Z word, and all reads X."""
    cases = [UnknownRead("XXXXXXXX", (2, element, 13)) for element in range(1, len(ELEMENTS))]
    cases.append(UnknownRead("-----X--", (3, 5, 30)))
    cases.append(UnknownRead("ZZZZZZZZ", (1, 3, 0)))
    cases.append(UnknownRead("XXXXXXXX"))
    return cases


@cocotb.test()
async def unknown_test(dut):
    """A read with X or Z on Q must fail at its own address and background."""
    await start_clock(dut)
    idle_inputs(dut)
    macro = Macro(dut, MacroModel(initial=initial_words(SEED)))
    cocotb.start_soon(macro.run())
    cases = unknown_cases()
    missed, reports = [], []

    for number, case in enumerate(cases):
        await reset(dut)
        macro.swap(MacroModel(initial=initial_words(SEED + number)), unknown=case)
        await start(dut)
        await First(RisingEdge(dut.bist_done), ClockCycles(dut.clk, CYCLE_LIMIT, rising=True))
        await next_cycle(dut)
        seen = tuple(level(getattr(dut, name)) for name in
                     ("bist_done", "bist_fail", "bist_fail_address", "bist_fail_background"))
        reports.append(f"{case.name}: done {seen[0]}, fail {seen[1]}, "
                       f"address {seen[2]}, background {seen[3]}")
        if seen != (1, 1, case.address, case.background):
            missed.append(case.name)
            dut._log.error("missed %s", reports[-1])

    save("unknown", cases=len(cases), cases_missed=len(missed), missed=missed, reports=reports)
