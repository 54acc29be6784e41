# ============================================================================
# test_kb_logic.py    cocotb cases of the calibration logic on the model
# ============================================================================

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

from kondor.rule import choose_code

PATTERN   = 0xA5C3
INVERSE   = 0x5A3C
CAL_ROW   = 15
CODE_MAX  = 7
PERIOD_NS = 20
CAL_LIMIT = 64
TIME_OUT  = 200

WIDTHS = [f"W{code}" for code in range(8)]
CLOSES = [f"LE{code}" for code in range(8)]
UNKNOWN = "X" * 16


# ----------------------------------------------------------------------------
# Expectations from the model's parameters
# ----------------------------------------------------------------------------

def model_parameters(dut):
    names = WIDTHS + CLOSES + ["T_BITLINE", "T_SENSE", "W_WRITE", "T_SETUP", "T_HOLD"]
    return {name: float(getattr(dut.macro, name).value) for name in names}


def write_passes(parameters, code):
    return parameters[f"W{code}"] > parameters["W_WRITE"]


# LE must close after the latch node has taken the 0
def read_passes(parameters, code):
    return parameters[f"LE{code}"] > parameters["T_BITLINE"] + parameters["T_SENSE"]


def implied_map(parameters):
    sweep_map = 0
    for code in range(8):
        if write_passes(parameters, code) and read_passes(parameters, code):
            sweep_map |= 1 << code
    return sweep_map


def checkerboard(word):
    return 0x5555 if word & 1 else 0xAAAA


def text(value):
    """Hexadecimal of a known word, the bits of one that is not."""
    if isinstance(value, int):
        return f"{value:04X}"
    if isinstance(value, str):
        return value
    return f"{int(value):04X}" if value.is_resolvable else str(value)


def matches(value, want):
    if want == UNKNOWN:
        return str(value).upper() == UNKNOWN
    return value.is_resolvable and int(value) == want


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:

    def __init__(self, dut):
        self.dut = dut
        self.parameters = model_parameters(dut)
        self.map = implied_map(self.parameters)
        # A flagged map is answered with code 7 whatever code the rule chose
        chosen, self.flagged = choose_code(self.map)
        self.code = CODE_MAX if self.flagged else chosen
        self.accesses = []
        self.unknown_inputs = 0
        self.edges = 0
        self.asserted = None
        self.busy_seen = False

        named = os.environ.get("KB_LOGIC_MAP")
        if named is not None:
            assert self.map == int(named, 16), \
                f"the widths imply map {self.map:02X}, not the {named} that the case is named for"

    async def start(self):
        cocotb.start_soon(Clock(self.dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
        cocotb.start_soon(self.monitor())
        self.idle()
        self.dut.sweep_req.value = 0

    # Every access that the macro takes, at its rising edge, from the first
    # reset on
    async def monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.edges += 1
            if self.asserted is None:
                continue
            inputs = [dut.m_cen.value, dut.m_wen.value, dut.m_a.value, dut.m_d.value, dut.m_code.value]
            if not all(value.is_resolvable for value in inputs):
                self.unknown_inputs += 1
                continue
            if dut.m_cen.value == 0:
                self.accesses.append({
                    "edge": self.edges,
                    "write": dut.m_wen.value == 0,
                    "address": int(dut.m_a.value),
                    "data": int(dut.m_d.value),
                    "code": int(dut.m_code.value),
                    "busy": dut.busy.value == 1,
                })

    def idle(self):
        dut = self.dut
        dut.u_cen.value = 1
        dut.u_wen.value = 1
        dut.u_a.value = 0
        dut.u_d.value = 0

    def power_up(self, row15=None):
        for row in range(16):
            self.dut.macro.word[row].value = LogicArray(UNKNOWN)
        if row15 is not None:
            self.dut.macro.word[CAL_ROW].value = row15

    def accesses_since(self, edge):
        return [access for access in self.accesses if access["edge"] > edge]

    # Reset is released 2 ns after a rising edge, away from both clock edges.
    async def reset(self, power_up=True, row15=None):
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.rst_n.value = 0
        self.asserted = self.edges
        self.idle()
        dut.sweep_req.value = 0
        if power_up:
            self.power_up(row15)
        for _ in range(3):
            await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.rst_n.value = 1
        return self.edges

    # Rising edges from reset release to the first that sees busy low
    async def wait_idle(self):
        dut = self.dut
        cycles = 0
        while cycles < TIME_OUT:
            await RisingEdge(dut.clk)
            cycles += 1
            if dut.busy.value == 0:
                return cycles
        return None

    async def calibrate(self, row15=None):
        release = await self.reset(row15=row15)
        cycles = await self.wait_idle()
        return release, cycles

    def check_result(self, cycles, label="calibration"):
        assert cycles is not None, f"{label}: busy still high after {TIME_OUT} cycles"
        assert cycles <= CAL_LIMIT, f"{label}: busy fell after {cycles} cycles, above {CAL_LIMIT}"
        self.check_code(label)
        assert self.unknown_inputs == 0, f"{label}: macro inputs unknown at {self.unknown_inputs} rising edges"

    def check_code(self, label):
        dut = self.dut
        code = dut.m_code.value
        fail = dut.cal_fail.value
        assert code.is_resolvable and fail.is_resolvable, f"{label}: CODE {code}, CAL_FAIL {fail}"
        assert int(code) == self.code and int(fail) == int(self.flagged), (
            f"{label}: map {self.map:02X} gave CODE {int(code)}, CAL_FAIL {int(fail)}, "
            f"expected {self.code}, {int(self.flagged)}")

    # User port, one access a cycle. Inputs change 1 ns after the falling
    # edge, and the Q of a read is taken on the falling edge after its
    # rising edge.
    async def port(self, operations):
        dut = self.dut
        seen = []
        reading = False
        for operation in list(operations) + [None]:
            await FallingEdge(dut.clk)
            self.busy_seen |= dut.busy.value != 0
            if reading:
                seen.append(dut.u_q.value)
                reading = False
            await Timer(1, unit="ns")
            if operation is None:
                self.idle()
                continue
            address, data = operation
            dut.u_cen.value = 0
            dut.u_a.value = address
            if data is None:
                dut.u_wen.value = 1
                dut.u_d.value = 0
                reading = True
            else:
                dut.u_wen.value = 0
                dut.u_d.value = data
        return seen

    async def write(self, address, data):
        await self.port([(address, data)])

    async def read(self, address):
        return (await self.port([(address, None)]))[0]

    # What a user read gives of a word written at the chosen code
    def expected(self, data):
        if read_passes(self.parameters, self.code) and write_passes(self.parameters, self.code):
            return data
        return UNKNOWN

    def misses(self, seen, want):
        bits = 0
        for index in range(16):
            expected = "X" if want == UNKNOWN else str((want >> (15 - index)) & 1)
            if str(seen)[index] != expected:
                bits += 1
        return bits

    # Checkerboard to every word, then up: read each word and write its
    # inverse, then down: read every inverse.
    async def march(self):
        operations, wanted = [], []
        for word in range(16):
            operations.append((word, checkerboard(word)))
        for word in range(16):
            operations.append((word, None))
            wanted.append((word, checkerboard(word)))
            operations.append((word, checkerboard(word) ^ 0xFFFF))
        for word in reversed(range(16)):
            operations.append((word, None))
            wanted.append((word, checkerboard(word) ^ 0xFFFF))

        self.busy_seen = False
        seen = await self.port(operations)

        errors = 0
        for (word, data), value in zip(wanted, seen):
            missed = self.misses(value, self.expected(data))
            if missed:
                self.dut._log.info("march: word %d read %s, wanted %s", word, text(value), text(self.expected(data)))
            errors += missed
        return errors, self.busy_seen


def first_accesses_ok(accesses):
    assert len(accesses) >= 2, f"only {len(accesses)} macro accesses after reset release"
    first, second = accesses[0], accesses[1]
    assert first["write"] and first["address"] == CAL_ROW and first["data"] == INVERSE \
        and first["code"] == CODE_MAX, f"first access after reset: {first}"
    assert second["write"] and second["address"] == CAL_ROW and second["data"] == PATTERN \
        and second["code"] == 0, f"second access after reset: {second}"


def signature(accesses, release):
    return [(access["edge"] - release, access["write"], access["address"], access["data"], access["code"])
            for access in accesses]


# ----------------------------------------------------------------------------
# Calibration and user march
# ----------------------------------------------------------------------------

@cocotb.test()
async def calibration_then_march(dut):
    bench = Harness(dut)
    await bench.start()
    _, cycles = await bench.calibrate()
    bench.check_result(cycles)
    dut._log.info("map %02X, code %d, busy low after %d cycles", bench.map, bench.code, cycles)

    errors, busy_seen = await bench.march()
    assert not busy_seen, "busy rose during the user march"
    assert errors == 0, f"march: {errors} bit errors"
    bench.check_code("after the march")


# ----------------------------------------------------------------------------
# DR3: the inverse write comes first
# ----------------------------------------------------------------------------

@cocotb.test()
async def first_access_is_inverse_write(dut):
    bench = Harness(dut)
    await bench.start()
    release = await bench.reset()
    cycles = await bench.wait_idle()
    inside_reset = [access for access in bench.accesses_since(bench.asserted) if access["edge"] <= release]
    assert not inside_reset, f"macro accessed in reset: {inside_reset[0]}"
    first_accesses_ok(bench.accesses_since(release))
    bench.check_result(cycles)


@cocotb.test()
async def row15_pattern_at_power_up(dut):
    bench = Harness(dut)
    await bench.start()
    release, cycles = await bench.calibrate(row15=PATTERN)
    first_accesses_ok(bench.accesses_since(release))
    bench.check_result(cycles)


# ----------------------------------------------------------------------------
# DR4: pass maps set by the widths
# ----------------------------------------------------------------------------

@cocotb.test()
async def calibration_of_map(dut):
    bench = Harness(dut)
    await bench.start()
    release, cycles = await bench.calibrate()
    dut._log.info("map %02X: expected code %d, flagged %s, busy low after %s cycles",
                  bench.map, bench.code, bench.flagged, cycles)
    first_accesses_ok(bench.accesses_since(release))
    bench.check_result(cycles)
    for access in bench.accesses_since(release):
        assert access["address"] == CAL_ROW, f"calibration access off row {CAL_ROW}: {access}"


# ----------------------------------------------------------------------------
# DR5: sweep between user accesses
# ----------------------------------------------------------------------------

@cocotb.test()
async def sweep_between_user_accesses(dut):
    bench = Harness(dut)
    await bench.start()
    _, cycles = await bench.calibrate()
    bench.check_result(cycles)

    stored = {word: (0x1111 * word) ^ 0x0F0F for word in range(16)}
    stored[CAL_ROW] = 0xBEEF
    await bench.port([(word, data) for word, data in stored.items()])
    before = await bench.port([(3, None), (CAL_ROW, None)])
    assert matches(before[0], bench.expected(stored[3])), f"word 3 before the sweep: {text(before[0])}"
    assert matches(before[1], bench.expected(stored[CAL_ROW])), f"word 15 before the sweep: {text(before[1])}"

    # Request on one falling edge, seen on the next
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.sweep_req.value = 1
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.sweep_req.value = 0
    assert dut.busy.value == 1, "busy did not rise on the sweep request"
    start = bench.edges

    # A user that ignores busy must not reach the macro. The write is held
    # for as long as busy is high and withdrawn 1 ns after it falls, well
    # before the next rising edge.
    dut.u_cen.value = 0
    dut.u_wen.value = 0
    dut.u_a.value = 3
    dut.u_d.value = 0xDEAD
    sweep_cycles = 0
    while dut.busy.value == 1 and sweep_cycles < TIME_OUT:
        await FallingEdge(dut.clk)
        await Timer(1, unit="ns")
        sweep_cycles += 1
    bench.idle()
    assert dut.busy.value == 0, f"busy still high {TIME_OUT} cycles after the sweep request"
    dut._log.info("sweep: busy high for %d cycles", sweep_cycles)

    during = [access for access in bench.accesses_since(start) if access["busy"]]
    foreign = [access for access in during if access["address"] != CAL_ROW]
    assert not foreign, f"the sweep let {len(foreign)} accesses off row 15 through, first {foreign[0]}"
    assert len(during) == 33, f"{len(during)} macro accesses during the sweep, not 33"

    assert int(dut.sweep_map.value) == bench.map, \
        f"SWEEP_MAP {int(dut.sweep_map.value):02X}, the model implies {bench.map:02X}"
    bench.check_code("after the sweep")

    after = await bench.port([(word, None) for word in range(16)])
    # The sweep ends on the inverse write and read at code 7
    swept = write_passes(bench.parameters, CODE_MAX) and read_passes(bench.parameters, bench.code)
    for word in range(16):
        want = bench.expected(stored[word])
        if word == CAL_ROW:
            want = INVERSE if swept else UNKNOWN
        assert matches(after[word], want), \
            f"word {word} after the sweep: {text(after[word])}, wanted {text(want)}"

    await bench.write(3, 0x0C0C)
    again = await bench.read(3)
    assert matches(again, bench.expected(0x0C0C)), f"user write after the sweep: read {text(again)}"
    codes = {access["code"] for access in bench.accesses_since(start) if not access["busy"]}
    assert codes == {bench.code}, f"user accesses after the sweep ran at codes {sorted(codes)}"


# ----------------------------------------------------------------------------
# Reset in the middle of calibration and of a sweep
# ----------------------------------------------------------------------------

async def reset_and_restart(bench, clean, label):
    dut = bench.dut
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert dut.busy.value == 1 and dut.m_cen.value == 1 and int(dut.m_code.value) == CODE_MAX, \
        f"{label}: in reset busy {dut.busy.value}, CEN {dut.m_cen.value}, CODE {dut.m_code.value}"
    assert int(dut.sweep_map.value) == 0, f"{label}: SWEEP_MAP {dut.sweep_map.value} in reset"

    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    release = bench.edges
    cycles = await bench.wait_idle()
    bench.check_result(cycles, label)
    again = bench.accesses_since(release)
    first_accesses_ok(again)
    assert signature(again, release) == clean, f"{label}: the accesses after release differ from a clean calibration"

    # No sweep left pending from before the reset
    for _ in range(8):
        await RisingEdge(dut.clk)
        assert dut.busy.value == 0, f"{label}: busy rose again after calibration"
    assert int(dut.sweep_map.value) == 0, f"{label}: SWEEP_MAP {int(dut.sweep_map.value):02X} after reset"


@cocotb.test()
async def reset_during_calibration(dut):
    bench = Harness(dut)
    await bench.start()
    release, cycles = await bench.calibrate()
    bench.check_result(cycles)
    clean = signature(bench.accesses_since(release), release)

    await bench.reset()
    for _ in range(10):
        await RisingEdge(dut.clk)
    assert dut.busy.value == 1, "calibration ended before the reset"
    await reset_and_restart(bench, clean, "reset during calibration")


@cocotb.test()
async def reset_during_sweep(dut):
    bench = Harness(dut)
    await bench.start()
    release, cycles = await bench.calibrate()
    bench.check_result(cycles)
    clean = signature(bench.accesses_since(release), release)

    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.sweep_req.value = 1
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.sweep_req.value = 0
    for _ in range(12):
        await RisingEdge(dut.clk)
    assert dut.busy.value == 1, "the sweep ended before the reset"
    await reset_and_restart(bench, clean, "reset during sweep")


# ----------------------------------------------------------------------------
# Late user inputs against the setup and hold window
# ----------------------------------------------------------------------------

async def timed_access(bench, address, data, lead_ps, lag_ps):
    """Drive one access lead_ps before a rising edge and withdraw it lag_ps after.

    The setup time can be negative, so the inputs may arrive after the edge
    that they are meant for, and both times count from that edge.
    """
    dut = bench.dut
    await RisingEdge(dut.clk)
    target = get_sim_time("ps") + PERIOD_NS * 1000
    await Timer(PERIOD_NS * 1000 - lead_ps, unit="ps")
    dut.u_cen.value = 0
    dut.u_a.value = address
    dut.u_wen.value = 1 if data is None else 0
    dut.u_d.value = 0 if data is None else data
    await Timer(target + lag_ps - get_sim_time("ps"), unit="ps")
    bench.idle()
    await FallingEdge(dut.clk)
    return dut.u_q.value


@cocotb.test()
async def late_user_inputs(dut):
    bench = Harness(dut)
    await bench.start()
    _, cycles = await bench.calibrate()
    bench.check_result(cycles)

    setup_ps = round(bench.parameters["T_SETUP"] * 1000)
    hold_ps = round(bench.parameters["T_HOLD"] * 1000)
    margin_ps = 50
    dut._log.info("model setup %d ps, hold %d ps", setup_ps, hold_ps)

    await bench.port([(4, 0x1111), (6, 0x2222)])

    # Outside the window: must work
    await timed_access(bench, 6, 0x3C3C, setup_ps + margin_ps, hold_ps + margin_ps)
    seen = await timed_access(bench, 6, None, setup_ps + margin_ps, hold_ps + margin_ps)
    assert matches(seen, bench.expected(0x3C3C)), f"late read of a late write gave {text(seen)}"
    seen = await bench.read(4)
    assert matches(seen, bench.expected(0x1111)), f"word 4 after the late write: {text(seen)}"

    # Inside the window: unknown
    seen = await timed_access(bench, 6, None, setup_ps - margin_ps, hold_ps + margin_ps)
    assert matches(seen, UNKNOWN), f"a read changed inside the setup time gave {text(seen)}"
    seen = await timed_access(bench, 6, None, setup_ps + margin_ps, hold_ps - margin_ps)
    assert matches(seen, UNKNOWN), f"a read withdrawn inside the hold time gave {text(seen)}"
    # A CEN or WEN that changed inside the window may have made a write, so
    # the model leaves every word unknown. Words 4 and 6 are written again.
    await bench.port([(4, 0x1111), (6, 0x2222)])
    seen = await bench.port([(4, None), (6, None)])
    assert matches(seen[0], bench.expected(0x1111)) and matches(seen[1], bench.expected(0x2222)), \
        f"words 4 and 6 written again read {[text(value) for value in seen]}"

    # A write inside the window may have hit any word
    await timed_access(bench, 6, 0x4B4B, setup_ps - margin_ps, hold_ps + margin_ps)
    seen = await bench.port([(4, None), (6, None)])
    assert all(matches(value, UNKNOWN) for value in seen), \
        f"after a write changed inside the setup time, words 4 and 6 read {[text(value) for value in seen]}"


# ----------------------------------------------------------------------------
# Aliased address bit in a broken model copy
# ----------------------------------------------------------------------------

@cocotb.test()
async def march_catches_alias(dut):
    bench = Harness(dut)
    await bench.start()
    _, cycles = await bench.calibrate()
    bench.check_result(cycles)
    errors, _ = await bench.march()
    dut._log.info("march on the aliased model: %d bit errors", errors)
    assert errors > 0, "the march found no error on a model that ignores an address bit"
