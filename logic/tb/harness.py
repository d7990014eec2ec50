"""rx_logic in its bench: the bank model on the 40 latch lines, the clocks and
APB access."""

import dataclasses

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer

from model import codes as code_line
from model.bank import Bank, decode_codes
from model.params import NCMP, NSLICE, NWAY

HALF_PERIOD_PS = 250
WORD_PS = 2000
LINE_DELAY_PS = 20
FIRINGS_PER_WORD = 8
LINE_BITS = 40
WAY_PERIOD_PS = 250
LOAD_LATENCIES = (1, 2, 3)          # way periods from code_load to the DACs' latches
PREADY_LIMIT = 16                    # clk500 cycles an access may wait

STATES = ("RESET", "CAL", "ADAPT", "CHECK", "TRAINED", "FAIL")
CAUSES = ("NONE", "ZERO_OUT_OF_REACH", "INPUT_NOT_QUIET", "INPUT_NOT_QUIET_WAY", "LEVEL_PAST_REACH",
          "CODE_PAST_REACH", "NO_SIGNAL", "NO_LOCK", "CHECK_ERRORS", "TIMEOUT_CAL", "TIMEOUT_ADAPT")

CTRL, STATUS, CAUSE, WAIT = 0x00, 0x04, 0x08, 0x0C
TIMEOUT_CAL, TIMEOUT_ADAPT, TIMEOUT_CHECK, CHECK_WORDS = 0x10, 0x14, 0x18, 0x1C
MIN_EYE, PRBS_ERRORS, PRBS_WORDS, TRAIN_CYCLES = 0x20, 0x24, 0x28, 0x2C
CODE_BASE, ZERO_BASE = 0x40, 0x90
RESTART, BG_ADAPT, CODE_OVERRIDE, AUTO_START = 0x1, 0x2, 0x4, 0x8

LINE_A = np.left_shift(1, 2 * np.arange(NSLICE, dtype=np.int64))
LINE_B = LINE_A << 1


class HarnessError(RuntimeError):
    """The bench could not go on: an unknown output or a bus error."""


@dataclasses.dataclass
class Status:
    state: str
    trained: bool
    fail: bool
    prbs_lock: bool
    cal_en: bool
    cause: str = "NONE"
    index: int = 0

    def __str__(self):
        text = self.state
        if self.state == "FAIL":
            text += f" {self.cause} index {self.index}"
        return text


def bits_of_words(words):
    """The bits of 32-bit data words in time order, bit 0 of each word first."""
    words = np.asarray(words, dtype=np.uint64)
    return ((words[:, None] >> np.arange(32, dtype=np.uint64)) & 1).astype(np.uint8).ravel()


def prbs7_violations(bits):
    """How many bits break bit n = bit n-7 xor bit n-6."""
    bits = np.asarray(bits, dtype=np.uint8)
    return int(np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])))


def now_ps():
    return round(get_sim_time("ps"))


def resolved(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise HarnessError(f"{name} is unknown at {now_ps() / 1e3:.1f} ns: {value}")
    return int(value)


class Link:
    """The bench's side of the link: the far end follows cal_en, sending
    `far_end_in_cal` while it is high and `far_end_in_data` otherwise."""

    def __init__(self, dut, bank, far_end_in_cal="idle", far_end_in_data="prbs7", clk500_phase=0,
                 clk500_skew_ps=0, load_latencies=LOAD_LATENCIES):
        if not isinstance(bank, Bank):
            raise HarnessError("the link needs a bank model")
        self.dut = dut
        self.bank = bank
        self.far_end_in_cal = far_end_in_cal
        self.far_end_in_data = far_end_in_data
        self.clk500_phase = clk500_phase
        self.clk500_skew_ps = clk500_skew_ps
        self.load_latencies = tuple(load_latencies)
        self.load_rng = np.random.default_rng(bank.load_seed)
        self.loading = np.zeros(NWAY, bool)
        self.loads = np.zeros(NWAY, int)
        self.dac_fields = None
        self.cal_en = False
        self.firings = None
        self.times = None
        self.parts = np.zeros(FIRINGS_PER_WORD, np.int64)
        self.last_part = 0
        self.slot_offsets = HALF_PERIOD_PS * np.arange(FIRINGS_PER_WORD)
        self.a_slots = self.slot_offsets % (2 * HALF_PERIOD_PS) == 0
        self.error = None
        self.release_ps = 0
        self.recording = False
        self.words = []
        self.trace = []
        self.tasks = []

    # start and reset

    async def start(self, clk500_late_cycles=None, reset_words=4):
        """Hold reset, start the line drive and clk500, release reset.
        With clk500_late_cycles, clk500 starts that many clk2g cycles after the release."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk500_run.value = 0
        dut.clk500_phase.value = self.clk500_phase
        dut.clk500_skew.value = self.clk500_skew_ps
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.lines.value = 0
        await Timer(WORD_PS, unit="ps")
        self.dac_fields = self.driven_codes()
        self._follow(now_ps())

        self.bank.send(self.far_end_in_data)
        self.tasks = [cocotb.start_soon(self._drive_lines()),
                      cocotb.start_soon(self._watch(dut.dac_code, codes=True)),
                      cocotb.start_soon(self._watch(dut.cal_en)),
                      *[cocotb.start_soon(self._watch_load(w)) for w in range(NWAY)]]
        if clk500_late_cycles is None:
            dut.clk500_run.value = 1
        await self.words_pass(reset_words)
        await Timer(WORD_PS // 2, unit="ps")
        dut.rst_n.value = 1
        self.release_ps = now_ps()
        if clk500_late_cycles is not None:
            await Timer(clk500_late_cycles * 2 * HALF_PERIOD_PS, unit="ps")
            dut.clk500_run.value = 1

    async def assert_reset(self):
        """rst_n low in the middle of a clk500 cycle."""
        await RisingEdge(self.dut.clk500)
        await Timer(WORD_PS // 2, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(HALF_PERIOD_PS, unit="ps")
        self.check()

    async def release_reset(self, words=4):
        await self.words_pass(words)
        self.dut.rst_n.value = 1
        self.release_ps = now_ps()

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # waiting

    def check(self):
        if self.error is not None:
            raise self.error

    async def words_pass(self, count):
        await Timer(count * WORD_PS, unit="ps")
        self.check()

    async def until_done(self, limit_words):
        """Wait for trained or fail, at most limit_words clk500 cycles; the status then."""
        dut = self.dut
        if not (dut.trained.value == 1 or dut.fail.value == 1):
            await First(RisingEdge(dut.trained), RisingEdge(dut.fail), Timer(limit_words * WORD_PS, unit="ps"))
        self.check()
        return await self.status()

    async def until_state(self, states, limit_words, every=4):
        """Poll STATUS until the state is one of `states`; the status, or None at the limit."""
        deadline = now_ps() + limit_words * WORD_PS
        while now_ps() < deadline:
            status = await self.status()
            if status.state in states:
                return status
            await self.words_pass(every)
        return None

    # APB

    async def _transfer(self, address, write, value=0):
        dut = self.dut
        await RisingEdge(dut.clk500)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = value
        await RisingEdge(dut.clk500)
        dut.penable.value = 1
        for _ in range(PREADY_LIMIT):
            await RisingEdge(dut.clk500)
            if resolved(dut.pready, "pready") == 1:
                break
        else:
            raise HarnessError(f"pready low for {PREADY_LIMIT} cycles in the access phase at 0x{address:02X}")
        error = resolved(dut.pslverr, "pslverr")
        data = resolved(dut.prdata, "prdata")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        self.check()
        return data, error

    async def read(self, address):
        data, error = await self._transfer(address, False)
        if error:
            raise HarnessError(f"pslverr on a read of 0x{address:02X}")
        return data

    async def write(self, address, value):
        _, error = await self._transfer(address, True, value)
        if error:
            raise HarnessError(f"pslverr on a write of 0x{address:02X}")

    async def status(self):
        word = await self.read(STATUS)
        state = word & 0x7
        status = Status(state=STATES[state] if state < len(STATES) else f"state {state}",
                        trained=bool(word >> 3 & 1), fail=bool(word >> 4 & 1),
                        prbs_lock=bool(word >> 5 & 1), cal_en=bool(word >> 6 & 1))
        if status.fail:
            cause = await self.read(CAUSE)
            code = cause & 0xF
            status.cause = CAUSES[code] if code < len(CAUSES) else f"cause {code}"
            status.index = cause >> 8 & 0x1F
        return status

    async def register_codes(self, base):
        """The 20 fields of the CODE or ZERO registers."""
        return code_line.check([await self.read(base + 4 * i) for i in range(NSLICE)])

    def driven_codes(self):
        """The fields on dac_code."""
        return decode_codes(resolved(self.dut.dac_code, "dac_code"))

    def latched_codes(self):
        """The fields that the DACs' latches hold."""
        return self.bank.codes.copy()

    # the bank on the latch lines

    def _follow(self, change_ps):
        """Take cal_en, and the codes of every way whose latches are open, into the
        bank at change_ps, and decide again the firings of this word still to come
        if either changed. dac_code is read where it changes (`_watch`)."""
        changed = False
        cal_en = bool(resolved(self.dut.cal_en, "cal_en"))
        if cal_en != self.cal_en:
            self.bank.send(self.far_end_in_cal if cal_en else self.far_end_in_data)
            self.cal_en = cal_en
            changed = True
        if self.loading.any():
            open_latches = np.repeat(self.loading, NCMP)
            latched = np.where(open_latches, self.dac_fields, self.bank.codes)
            if not np.array_equal(latched, self.bank.codes):
                self.trace.append((change_ps, latched))
                self.bank.set_codes(latched, change_ps * 1e-12)
                changed = True

        if self.firings is None or not changed:
            return
        later = np.flatnonzero(self.times > now_ps())
        if later.size:
            self._decide(later[0])
            self._write_lines()

    def _decide(self, first):
        decisions = self.bank.decide(self.firings.tail(first), self.times[first:] * 1e-12, self.cal_en)
        decisions = decisions.astype(np.int64)
        self.parts[first:] = np.where(self.a_slots[first:], decisions @ LINE_A, decisions @ LINE_B)

    def _write_lines(self):
        # firing 2m on the a lines and 2m + 1 on the b lines, each held for a clk2g period
        held = np.concatenate([[self.last_part], self.parts[:-1]])
        value = 0
        for slot, lines in enumerate(self.parts | held):
            value |= int(lines) << (LINE_BITS * slot)
        self.dut.lines.value = value

    async def _drive_lines(self):
        # Each word's lines are written halfway between the clk500 edge and the
        # first slot's drive, LINE_DELAY_PS after it in the bench top.
        try:
            await Timer(self.next_grid_ps() + LINE_DELAY_PS // 2 - now_ps(), unit="ps")
            word = Timer(WORD_PS, unit="ps")
            while True:
                if self.recording:
                    self.words.append(resolved(self.dut.data, "data"))
                if self.firings is not None:
                    self.last_part = self.parts[-1]
                # a firing decides at the instant its lines are driven
                self.firings = self.bank.draw(FIRINGS_PER_WORD)
                self.times = now_ps() + LINE_DELAY_PS // 2 + self.slot_offsets
                self._decide(0)
                self._write_lines()
                await word
        except Exception as error:      # noqa: BLE001  raised again by check()
            self.error = error

    async def _watch_load(self, way):
        """A DAC retimes its way's code_load on its own clock: its latches open and
        shut a seeded one to three way periods after the load's edges."""
        settle = Timer(1, unit="ps")
        try:
            while True:
                await self.dut.code_load.value_change
                await settle
                level = resolved(self.dut.code_load, "code_load") >> way & 1
                if level == self.loading[way]:
                    continue
                latency = int(self.load_rng.choice(self.load_latencies))
                await Timer(latency * WAY_PERIOD_PS - 1, unit="ps")
                self.loading[way] = bool(level)
                self.loads[way] += level
                self._follow(now_ps())
        except Exception as error:      # noqa: BLE001  raised again by check()
            self.error = error

    async def _watch(self, signal, codes=False):
        settle = Timer(1, unit="ps")
        try:
            while True:
                await signal.value_change
                change_ps = now_ps()
                await settle
                if codes:
                    self.dac_fields = self.driven_codes()
                self._follow(change_ps)
        except Exception as error:      # noqa: BLE001  raised again by check()
            self.error = error

    def next_grid_ps(self):
        """The next clk500 rising edge of this phase, running or not."""
        first = 2 * HALF_PERIOD_PS * self.clk500_phase + HALF_PERIOD_PS
        now = now_ps()
        return first + WORD_PS * -(-(now - first + 1) // WORD_PS)
