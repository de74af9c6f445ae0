"""The cocotb side of the logic's benches: rx_digital in Icarus around the bit-level link
(model/link.py), as the slice would hold it.

The slice, one CK250 period (4 ns) at a time: CK250 rises, and the nibbles that the link made
for this period are driven (the demuxes load on CK4 rising); 2 ns later CK250 falls (the
gearbox reads the nibbles) and the codes that the logic drives now are read and handed to the
link, which makes the next period's nibbles. So a code reaches the samplers one period after
it is read, as the interpolators' retiming does. The register bus runs on its own clock,
bus_clk_i, which Bus drives free-running at BUS_PERIOD_PS (7.97 ns: near the SoC's 8 ns and no
multiple of CK250's 4 ns, so the bus's phase against the lane's walks 30 ps a cycle, a whole
8 ns turn in 267 cycles); the bus is driven half a bus cycle before the edge that takes it.

Units: SI (s) in the link, ns in the simulator's timers.
"""

from __future__ import annotations

import dataclasses
import json
import os
import pickle
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

import pi_controls
from model.link import Codes, Link

HALF_PERIOD_NS = 2  # CK250 at 250 MHz
# The interpolators take their codes as 18 control bits each (rtl/rx_pi_ctl.sv), read back here
# into their codes by pi_controls' table: a word that is no code's stops the test.
PI_PORTS = ("pid_ctl_o", "pie_ctl_o", "pim_ctl_o")
CODE_PORTS = PI_PORTS + ("td0_o", "td1_o", "te0_o", "te1_o", "tm_o")


def pi_code(dut, port: str) -> int:
    """The code that an interpolator's control word on `port` (pid_ctl_o, ..) applies."""
    return pi_controls.code_of(int(getattr(dut, port).value))

# Register addresses (rtl/rx_regs.sv).
CTRL, CDR_KP, CDR_KI, CODE_INIT, MON_PH, MON_THR = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
SCAN_PH, SCAN_THR_MIN, SCAN_THR_MAX, SCAN_STEP, SCAN_DWELL = 0x06, 0x07, 0x08, 0x09, 0x0A
STATUS, PRBS_ERRORS, CODES_D, CODES_M, TRIM_D, TRIM_E = 0x10, 0x11, 0x12, 0x13, 0x14, 0x15
MON_ZERO, CDR_FREQ, SCAN_POINT, SCAN_COUNT, LANE, SCAN_STATUS = 0x16, 0x17, 0x18, 0x19, 0x1A, 0x1B
LANE_ALIVE, LANE_IN_RESET = 1, 2  # LANE's bits
# SCAN_STATUS: [1:0] the last refused scan start's cause, [2] the last calibration start refused
CAUSE_NONE, CAUSE_CAL, CAUSE_NO_VERDICT, CAUSE_MISALIGNED = 0, 1, 2, 3
SCAN_CAUSE_MASK, SCAN_CAL_REFUSED = 3, 4

BUS_PERIOD_PS = 7970  # the bus clock's period (see the module's docstring)
BUS_RESET_CYCLES = 4  # bus cycles that Bus holds bus_rst_ni low when it starts
BUS_SYNC_CYCLES = 3   # bus cycles after bus_rst_ni rises before Bus drives the bus (rx_digital's
                      # bus reset synchroniser releases on the second)
# The crossing's latency (rtl/rx_bus_cdc.sv, L a lane and B a bus cycle): a pulse written reaches
# the lane's logic within 12 L + 9 B, a setting within 8 L + 5 B; a word or a STATUS bit reaches
# the bus within 4 L + 8 B of its change (one snapshot). A check that reads a status register for
# the effect of a control it wrote waits CROSSING_BUS_CYCLES bus cycles after the write (and
# after whatever the lane must do): 12 L + 9 B, 2 L of the lane's own reaction, 4 L + 8 B back,
# 18 L + 17 B = 35.1 bus cycles at these clocks.
CROSSING_BUS_CYCLES = 40
ALIVE_BUS_CYCLES = 32  # LANE[0] falls this many bus cycles after the last snapshot (rx_bus_cdc)
CAL_START, CDR_EN, SCAN_START, PRBS31, PRBS_CLEAR = 1, 2, 4, 8, 16
PRBS_INVERT = 32  # CTRL[5]
# STATUS bits (rtl/rx_regs.sv)
ST_CDR_LOCKED, ST_PRBS_LOCKED, ST_SCAN_BUSY, ST_SCAN_DONE, ST_POINT = 7, 8, 9, 10, 11
ST_MON_ALIGNED, ST_MON_MISALIGNED, ST_SCAN_REFUSED = 13, 14, 15


def signed(value: int, bits: int) -> int:
    """Two's complement of a bits-wide field."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def load_inputs() -> dict:
    """The bench's inputs, pickled by tb/sim.py into the file that LOGIC_INPUTS names."""
    path = os.environ.get("LOGIC_INPUTS")
    if not path or not Path(path).is_file():
        raise RuntimeError(f"LOGIC_INPUTS does not name the bench's inputs ({path!r})")
    return pickle.loads(Path(path).read_bytes())


class Results:
    """Named checks and figures of one simulation, appended to the JSON-lines file that
    LOGIC_RESULTS names (tb/sim.py reads it)."""

    def __init__(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is unset")
        self.path = Path(path)

    def _write(self, record: dict) -> None:
        with self.path.open("a") as handle:
            handle.write(json.dumps(record) + "\n")

    def check(self, name: str, passed: bool, detail: str) -> bool:
        self._write({"kind": "check", "name": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info("%s %s: %s", "pass" if passed else "FAIL", name, detail)
        return bool(passed)

    def value(self, name: str, value) -> None:
        self._write({"kind": "value", "name": name, "value": value})

    def done(self, test: str) -> None:
        self._write({"kind": "done", "name": test})


@dataclasses.dataclass
class Flip:
    """An injected error: the bits of mask flipped in one nibble (field d0 d1 e0 e1 mon) of the
    CK250 period `period` (counted from the slice's start)."""
    period: int
    field: str
    mask: int


class Slice:
    """Drives rx_digital's CK250 and nibbles from a Link; reads the codes it drives. One Slice
    drives CK250 at a time: starting one stops the one before it; stop() halts CK250 (low) and
    start() resumes it where it stopped.

    mon_late: the monitor's nibble one bit late, as a monitor divider that counts one CKM
    period off would give it: MQk is the link's MQ(k - 1), MQ0 the previous period's MQ3 (the
    monitor's sample 2 UI before D0Qk's)."""

    _running = None  # the task of the Slice that drives CK250

    def __init__(self, dut, link: Link, mon_late: bool = False):
        self.dut = dut
        self.link = link
        self.period = 0
        self.flips: dict[int, list[Flip]] = {}
        self.mon_late = mon_late
        self._mon_last = 0  # the link's MQ3 of the period before
        self._task = None
        self._nibbles = None  # the next period's nibbles, kept over a stop

    def codes(self) -> Codes:
        values = [pi_code(self.dut, name) if name in PI_PORTS else int(getattr(self.dut, name).value)
                  for name in CODE_PORTS]
        return Codes(*values)

    def flip(self, flip: Flip) -> None:
        self.flips.setdefault(flip.period, []).append(flip)

    async def _clock(self) -> None:
        dut = self.dut
        nibbles = self._nibbles if self._nibbles is not None else self.link.step(Codes(0, 16, 0))
        while True:
            for flip in self.flips.pop(self.period, []):
                setattr(nibbles, flip.field, getattr(nibbles, flip.field) ^ flip.mask)
            if self.mon_late:
                nibbles.mon, self._mon_last = ((nibbles.mon << 1) | self._mon_last) & 15, nibbles.mon >> 3
            dut.clk250_i.value = 1
            dut.d0q_i.value = nibbles.d0
            dut.d1q_i.value = nibbles.d1
            dut.e0q_i.value = nibbles.e0
            dut.e1q_i.value = nibbles.e1
            dut.mq_i.value = nibbles.mon
            await Timer(HALF_PERIOD_NS, unit="ns")
            dut.clk250_i.value = 0
            nibbles = self._nibbles = self.link.step(self.codes_or_rest())
            self.period += 1
            await Timer(HALF_PERIOD_NS, unit="ns")

    def codes_or_rest(self) -> Codes:
        """The codes the logic drives, or the rest codes (0, 16, 0 and the mid trims) while it
        is in reset or drives an unknown (the reset test counts those)."""
        dut = self.dut
        if not (dut.rst_ni.value.is_resolvable and int(dut.rst_ni.value)):
            return Codes(0, 16, 0)
        if not all(getattr(dut, name).value.is_resolvable for name in CODE_PORTS):
            return Codes(0, 16, 0)
        return self.codes()

    def start(self) -> None:
        if Slice._running is not None and not Slice._running.done():
            Slice._running.cancel()
        self._task = Slice._running = cocotb.start_soon(self._clock())

    def stop(self) -> None:
        """Halt CK250 now, driven low (a high phase under way ends early); start() resumes
        with the nibbles of the next period."""
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self.dut.clk250_i.value = 0


class Bus:
    """The register bus of rx_regs on its own clock: Bus drives bus_clk_i free-running (one
    clock a simulation, started by the first Bus of a test) and bus_rst_ni, which it holds low
    for BUS_RESET_CYCLES when it starts (the registers take their reset values); the bus is
    driven on bus_clk_i's falling edge and taken on its rising edge. write and read wait for the
    bus's reset to end. held=None keeps bus_rst_ni low until reset() releases it."""

    _clock_task = None

    def __init__(self, dut, held: int | None = BUS_RESET_CYCLES):
        self.dut = dut
        dut.bus_addr_i.value = 0
        dut.bus_wdata_i.value = 0
        dut.bus_we_i.value = 0
        dut.bus_re_i.value = 0
        dut.bus_rst_ni.value = 0
        if Bus._clock_task is None or Bus._clock_task.done():
            Bus._clock_task = Clock(dut.bus_clk_i, BUS_PERIOD_PS, "ps").start()
        self._up = Event()
        if held is not None:
            cocotb.start_soon(self._release(held))

    async def _release(self, held: int) -> None:
        await bus_cycles(self.dut, held)
        self.dut.bus_rst_ni.value = 1
        await bus_cycles(self.dut, BUS_SYNC_CYCLES)
        self._up.set()

    async def reset(self, held: int = BUS_RESET_CYCLES) -> None:
        """Reset the bus's domain alone: bus_rst_ni low for `held` bus cycles, then released."""
        self._up.clear()
        self.dut.bus_rst_ni.value = 0
        await self._release(held)

    async def write(self, addr: int, data: int) -> None:
        dut = self.dut
        await self._up.wait()
        await FallingEdge(dut.bus_clk_i)
        dut.bus_addr_i.value = addr
        dut.bus_wdata_i.value = data & 0xFFFF
        dut.bus_we_i.value = 1
        await FallingEdge(dut.bus_clk_i)
        dut.bus_we_i.value = 0

    async def read(self, addr: int) -> int:
        dut = self.dut
        await self._up.wait()
        await FallingEdge(dut.bus_clk_i)
        dut.bus_addr_i.value = addr
        dut.bus_re_i.value = 1
        await FallingEdge(dut.bus_clk_i)
        dut.bus_re_i.value = 0
        return int(dut.bus_rdata_o.value)

    async def read_every_cycle(self, count: int, next_addr) -> list[tuple[int, int]]:
        """`count` reads, one at each of `count` consecutive bus edges (bus_re_i held high):
        next_addr(reads) gives each read's address from the (address, value) pairs read before
        it, so that a read can follow what the one before it showed. Returns those pairs."""
        dut = self.dut
        await self._up.wait()
        reads: list[tuple[int, int]] = []
        await FallingEdge(dut.bus_clk_i)
        addr = next_addr(reads)
        dut.bus_addr_i.value = addr
        dut.bus_re_i.value = 1
        for n in range(count):
            await FallingEdge(dut.bus_clk_i)  # bus_rdata_o holds the read of the edge before
            reads.append((addr, int(dut.bus_rdata_o.value)))
            if n + 1 < count:
                addr = next_addr(reads)
                dut.bus_addr_i.value = addr
        dut.bus_re_i.value = 0
        return reads


async def write_grid(bus: Bus, grid: dict) -> None:
    """The scan's settings registers from a grid: ph_min, ph_max, thr_min, thr_max (signed
    codes), ph_step, thr_step and dwell (tb/inputs.py's and tb/train.py's keys)."""
    await bus.write(SCAN_PH, (grid["ph_min"] & 63) | (grid["ph_max"] & 63) << 8)
    await bus.write(SCAN_THR_MIN, grid["thr_min"] & 255)
    await bus.write(SCAN_THR_MAX, grid["thr_max"] & 255)
    await bus.write(SCAN_STEP, grid["ph_step"] | grid["thr_step"] << 8)
    await bus.write(SCAN_DWELL, grid["dwell"])


class Metastability:
    """A model of metastability in the first flops of rx_bus_cdc's 2-flop synchronisers (each
    `*_sync_q`, [0] the flop that may go metastable), which a zero-delay simulation does not
    show on its own: after each edge of a synchroniser's own clock on which a bit of its first
    flop took a new value, the model puts the old value back with the chance `chance` (a fixed
    seed), so that the bit resolves to the old level and takes the new one at the next edge, a
    cycle late: the third edge of rx_bus_cdc's latency (a bit put back is not put back again at
    that next edge, so none is later than that). The bits of one vector, and of
    different synchronisers, resolve independently. A *_sync_q of rx_bus_cdc whose clock is not
    known here stops the model (ValueError), as does a design with none.

    The first flop's bits are the vector's lower half (`logic [1:0][N-1:0] x_sync_q`: [0] is
    bits N-1 .. 0). Each is put back 10 ps after the edge, long before the next edge of either
    clock reads it."""

    # rx_bus_cdc's synchronisers by the clock of their flops (its header): the bus's, the lane's.
    # flag_sync_q: the flags' synchronisers of the RTL before STATUS crossed in the snapshot
    # (a072eac's), kept so that the model runs on that RTL too (docs/failures/rtl-status-coherent.md).
    BUS_SIDE = ("set_ack_sync_q", "flag_sync_q", "snap_ack_sync_q", "lane_in_rst_sync_q")
    LANE_SIDE = ("set_req_sync_q", "pulse_sync_q", "ack_sync_q", "snap_req_sync_q", "bus_rst_lane_sync_q")
    SETTLE_PS = 10

    def __init__(self, dut, seed: int, chance: float = 0.5):
        self.dut = dut
        self.random = random.Random(seed)
        self.chance = chance
        self.changed = 0  # first-flop bits that took a new value at an edge
        self.late: dict[str, int] = {}  # of those, the bits put back, by synchroniser
        found = sorted(handle._name for handle in dut.u_cdc if handle._name.endswith("_sync_q"))
        unknown = [name for name in found if name not in self.BUS_SIDE + self.LANE_SIDE]
        if unknown or not found:
            raise ValueError(f"rx_bus_cdc's synchronisers {unknown or 'none'}: no clock known for them here")
        self.bus = [getattr(dut.u_cdc, name) for name in found if name in self.BUS_SIDE]
        self.lane = [getattr(dut.u_cdc, name) for name in found if name in self.LANE_SIDE]
        self.names = found
        self._tasks = []
        self._back: dict[str, int] = {}  # a synchroniser's bits put back at the last edge

    def start(self) -> None:
        self._tasks = [cocotb.start_soon(self._watch(self.dut.bus_clk_i, self.bus)),
                       cocotb.start_soon(self._watch(self.dut.clk125_o, self.lane))]

    def stop(self) -> None:
        for task in self._tasks:
            task.cancel()

    async def _watch(self, clock, handles) -> None:
        while True:
            await RisingEdge(clock)
            before = [handle.value for handle in handles]  # the flops before this edge's update
            await Timer(self.SETTLE_PS, unit="ps")
            for handle, old in zip(handles, before):
                new = handle.value
                if not (old.is_resolvable and new.is_resolvable):
                    continue
                name = handle._name
                again = self._back.pop(name, 0)
                moved = first_flop_moved(int(old), int(new), len(new)) & ~again
                self.changed += bin(moved).count("1")
                back = late_bits(moved, self.random.random, self.chance)
                if back:
                    self.late[name] = self.late.get(name, 0) + bin(back).count("1")
                    self._back[name] = back
                    handle.value = (int(new) & ~back) | (int(old) & back)


def first_flop_moved(old: int, new: int, width: int) -> int:
    """The bits of a 2-flop synchroniser's first flop that took a new value at an edge: the
    vector's lower half (width // 2 bits: `logic [1:0][N-1:0]`, [0] is bits N-1 .. 0) where the
    values before (old) and after (new) the edge differ. A width that is not even raises."""
    if width <= 0 or width % 2:
        raise ValueError(f"a synchroniser of {width} bits is no pair of flops")
    return (old ^ new) & ((1 << (width // 2)) - 1)


def late_bits(moved: int, draw, chance: float) -> int:
    """Of the bits that moved, those that resolve a cycle late: each where its draw (draw(), a
    number in [0, 1), one a moved bit from the lowest up) is below `chance`."""
    if not 0.0 <= chance <= 1.0:
        raise ValueError(f"a chance of {chance}")
    back, bit = 0, 0
    while moved >> bit:
        if moved >> bit & 1 and draw() < chance:
            back |= 1 << bit
        bit += 1
    return back


async def bus_cycles(dut, count: int) -> None:
    """Wait count rising edges of bus_clk_i."""
    for _ in range(count):
        await RisingEdge(dut.bus_clk_i)


async def crossed(dut) -> None:
    """Wait the crossing's stated latency, CROSSING_BUS_CYCLES bus cycles: a status read after
    it shows the effect of the controls written before it."""
    await bus_cycles(dut, CROSSING_BUS_CYCLES)


async def cycles(dut, count: int) -> None:
    """Wait count rising edges of clk125."""
    for _ in range(count):
        await RisingEdge(dut.clk125_o)


async def reset(dut, periods: int = 4) -> None:
    """Hold rst_ni low for some CK250 periods (the clock runs), then release it and wait for
    the word to be valid."""
    dut.rst_ni.value = 0
    await Timer(periods * 2 * HALF_PERIOD_NS, unit="ns")
    dut.rst_ni.value = 1
    for _ in range(64):
        await RisingEdge(dut.clk250_i)
        if dut.word_valid_o.value.is_resolvable and int(dut.word_valid_o.value):
            return
    raise RuntimeError("word_valid_o never rose after reset")
