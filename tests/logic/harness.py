# ==============================================================================
# tests/logic/harness.py    sequencer RTL closed around the plant
# ==============================================================================

import dataclasses

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from ricq.model.parameters import PlantParameters
from ricq.model.plant import SUPPLY_V, Plant, band_table

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CTRL, STATUS, BAND, TRIM, COUNT, SEARCH = range(6)

START          = 1 << 0
HOLD           = 1 << 1
RELOCK         = 1 << 2
BAND_OVERRIDE  = 1 << 3
TRIM_OVERRIDE  = 1 << 4
CHOP           = 1 << 5
POWER_DOWN     = 1 << 6
RETRIM         = 1 << 7
SETTLE_DEFAULT = 6

STATES = {0: "idle", 1: "bias", 2: "settle", 3: "measure", 4: "lock", 5: "trim", 6: "load", 7: "run", 8: "fail",
          9: "confirm"}

# Flags that the bench records on every rising edge
WATCHED = ("locked", "loss_of_lock", "trim_done", "band_fail", "trim_fail", "lock_fail", "register_error")


def control(start=True, hold=False, relock=True, band_override=False, trim_override=False, chop=False,
            power_down=False, retrim=False, settle=SETTLE_DEFAULT):
    return (START * start | HOLD * hold | RELOCK * relock | BAND_OVERRIDE * band_override
            | TRIM_OVERRIDE * trim_override | CHOP * chop | POWER_DOWN * power_down | RETRIM * retrim
            | settle << 8)


@dataclasses.dataclass
class Status:
    state:          str
    locked:         int
    loss_of_lock:   int
    band_fail:      int
    trim_fail:      int
    lock_fail:      int
    register_error: int
    trim_done:      int

    @classmethod
    def decode(cls, word):
        bit = lambda index: word >> index & 1
        return cls(STATES.get(word & 0xF, f"unknown {word & 0xF}"), bit(4), bit(5), bit(6), bit(7), bit(8), bit(9),
                   bit(10))


def nominal(**changes):
    """A plant at the centre of the plan: 200 MHz, band 7 nearest, 1.0 deg untrimmed."""
    values = dict(band_hz=band_table(), iq_error_code16_deg=1.0, comparator_offset_v=2e-3)
    values.update(changes)
    return PlantParameters(**values)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """Drives the RTL's clock and fb from the plant and its comparator."""

    def __init__(self, dut, parameters, supply_v=SUPPLY_V):
        self.dut = dut
        self.reference_fs = round(1e15 / parameters.loop.reference_hz)
        self.plant = Plant(parameters, reference_period_s=self.reference_fs * 1e-15, supply_v=supply_v)
        self.events = []
        self.states = []
        self.decisions = 0
        self.tasks = []

    @property
    def now_us(self):
        return get_sim_time("fs") * 1e-9

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.comp_dec.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        self.tasks = [Clock(dut.clk, 2 * self.reference_fs, unit="fs").start(start_high=False),
                      cocotb.start_soon(self._plant()),
                      cocotb.start_soon(self._comparator()),
                      cocotb.start_soon(self._states()),
                      *[cocotb.start_soon(self._watch(name)) for name in WATCHED]]
        await self.cycles(reset_cycles)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.released_us = self.now_us

        # The reset synchroniser holds the registers for two more cycles
        await self.cycles(3)

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def output(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else 0

    async def _plant(self):
        plant = self.plant
        while True:
            plant.apply(self.output("en"), self.output("preset"), self.output("band"), self.output("trim"),
                        self.output("det_chop"))
            elapsed = 0
            for when, level in plant.advance():
                moment = min(round(when * 1e15), self.reference_fs - 1)
                if moment > elapsed:
                    await Timer(moment - elapsed, unit="fs")
                    elapsed = moment
                self.dut.fb.value = level
            await Timer(self.reference_fs - elapsed, unit="fs")

    async def _comparator(self):
        while True:
            await RisingEdge(self.dut.comp_clk)
            swap = self.output("comp_swap")
            await Timer(800, unit="ps")
            self.dut.comp_dec.value = self.plant.decide(swap)
            self.decisions += 1

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await RisingEdge(signal)
            self.events.append((name, self.now_us))

    async def _states(self):
        signal = self.dut.state
        while True:
            await signal.value_change
            value = signal.value
            self.states.append((STATES.get(int(value), f"unknown {int(value)}") if value.is_resolvable else "unknown",
                                self.now_us))

    def first(self, name, after_us=0.0):
        times = [time for event, time in self.events if event == name and time >= after_us]
        return times[0] if times else None

    def entered(self, state, after_us=0.0):
        """Times at which the sequencer entered state, from after_us on."""
        return [time for name, time in self.states if name == state and time >= after_us]

    def risen(self, after_us, before_us=float("inf")):
        """Names of the watched flags that rose between after_us and before_us."""
        return sorted({name for name, time in self.events if after_us <= time < before_us})

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        return int(self.dut.reg_rdata.value)

    async def status(self):
        return Status.decode(await self.read(STATUS))

    async def codes(self):
        band = await self.read(BAND)
        trim = await self.read(TRIM)
        search = await self.read(SEARCH)
        return {"band": band >> 8 & 0xF, "trim": trim >> 8 & 0x1F,
                "search": [search >> (8 * index) & 0x1F for index in range(4)]}

    async def wait_for(self, test, limit_us, poll_cycles=4):
        """Polls STATUS until test(status) holds, or returns None after limit_us."""
        end = self.now_us + limit_us
        while self.now_us < end:
            status = await self.status()
            if test(status):
                return status
            await self.cycles(poll_cycles)
        return None

    async def run_for(self, microseconds):
        await Timer(round(microseconds * 1e6), unit="ps")
