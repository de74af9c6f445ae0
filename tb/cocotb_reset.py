"""The reset test's cocotb tests: every output of rx_digital is known (no x or z) at every CK250
period from the moment the reset is asserted, through the reset, and for the stated cycles after
its release, while the registers start the calibration, the CDR and a scan (which rx_scan
refuses, the calibration running: the refusal's flags and SCAN_STATUS are read); then once more
after a second reset in the middle of that activity, and a third with a scan running (the
calibration ended, the CDR locked and the alignment check's verdict aligned, a scan started)
(reset_known: both domains' resets at the start, the lane's alone the second and third time). domain_resets resets each clock domain alone and both
together, with reads during each reset, and watches bus_rdata_o on the bus clock's edges too.
It runs first, from the simulator's power-up. Run by tb/run_reset.py, which states the outputs
(from rtl/rx_digital.sv's port list) and the counts.
"""

from __future__ import annotations

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import harness
from harness import Bus, Results, Slice
from model.link import Link

INPUTS = harness.load_inputs()


def unknown_bits(dut, names: list[str]) -> dict[str, int]:
    """The bits of each output that are x or z now."""
    found = {}
    for name in names:
        text = str(getattr(dut, name).value).lower()
        count = sum(text.count(c) for c in "xzuwl-")
        if count:
            found[name] = count
    return found


async def watch(dut, names: list[str], periods: int, tally: dict[str, int]) -> int:
    """Check the outputs at each CK250 falling edge for `periods` periods; returns how many
    samples were taken, adding unknown bits to tally."""
    for _ in range(periods):
        await FallingEdge(dut.clk250_i)
        await Timer(1, unit="ps")
        for name, count in unknown_bits(dut, names).items():
            tally[name] = tally.get(name, 0) + count
    return periods


async def exercise(dut, bus: Bus) -> None:
    """Registers that set the logic going: calibration, then the CDR, the checker and a scan
    start (refused while the calibration runs, rtl/rx_scan.sv's interlock), and the status read."""
    await bus.write(harness.CTRL, harness.CAL_START)
    await bus.write(harness.SCAN_DWELL, 2)
    await bus.write(harness.CTRL, harness.CDR_EN)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    for addr in (harness.STATUS, harness.PRBS_ERRORS, harness.CODES_D, harness.CODES_M,
                 harness.SCAN_POINT, harness.SCAN_COUNT, harness.SCAN_STATUS):
        await bus.read(addr)


async def start_scan(dut, bus: Bus, found: dict) -> None:
    """A scan started once rx_scan can take it: the CDR closed, then, once the calibration has
    ended and the alignment check says aligned, a scan start; found['cycles'] the clk125
    cycles from the call to the scan's busy flag."""
    await bus.write(harness.CTRL, harness.CDR_EN)
    cycles = 0
    while int(dut.u_cal.busy_o.value) or not int(dut.u_align.aligned_o.value):
        await RisingEdge(dut.clk125_o)
        cycles += 1
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    while not int(dut.u_scan.busy_o.value):
        await RisingEdge(dut.clk125_o)
        cycles += 1
    found["cycles"] = cycles


async def raw_reads(dut, addrs: list[int], rounds: int) -> None:
    """Reads driven on the bus's pins whatever its reset (bus_rdata_o is watched, not read)."""
    for _ in range(rounds):
        for addr in addrs:
            await FallingEdge(dut.bus_clk_i)
            dut.bus_addr_i.value = addr
            dut.bus_re_i.value = 1
            await FallingEdge(dut.bus_clk_i)
            dut.bus_re_i.value = 0


async def watch_bus(dut, periods: int, tally: dict[str, int]) -> None:
    """bus_rdata_o at each of the bus clock's falling edges, for about `periods` CK250 periods
    (two bus cycles a period), adding unknown bits to tally under bus_rdata_o@bus."""
    for _ in range(periods // 2):
        await FallingEdge(dut.bus_clk_i)
        await Timer(1, unit="ps")
        for name, count in unknown_bits(dut, ["bus_rdata_o"]).items():
            tally[f"{name}@bus"] = tally.get(f"{name}@bus", 0) + count


READS = [harness.STATUS, harness.CODES_D, harness.SCAN_COUNT, harness.LANE, harness.CDR_KP, harness.SCAN_STATUS]


@cocotb.test()
async def domain_resets(dut):
    """Each domain's reset alone and both together, with reads during each: every output known
    (bus_rdata_o among them, watched also on the bus clock's falling edges) at every CK250
    period through each reset and the stated periods after its release, the registers setting
    the logic going after each. In turn: both resets from the start; the lane's alone (rst_ni
    low, bus_rst_ni high); the bus's alone (bus_rst_ni low, the lane running); both at once.
    Where both are held, the bus's is released first and the bus read while the lane's is still
    held (the words then read the crossing's reset, no snapshot having come)."""
    results = Results()
    names = INPUTS["outputs"]
    counts = INPUTS["counts"]
    link = Link(INPUTS["params"], INPUTS["prbs7"], seed=22)
    dut.rst_ni.value = 0
    bus = Bus(dut, held=None)  # bus_rst_ni low until the first held() releases it
    slice_ = Slice(dut, link)
    slice_.start()
    await Timer(1, unit="ns")
    tally: dict[str, int] = {}
    samples = 0

    async def checked(periods: int) -> None:
        """Outputs watched over `periods` CK250 periods, with reads driven on the bus's pins."""
        nonlocal samples
        reads = cocotb.start_soon(raw_reads(dut, READS, periods))
        bus_watch = cocotb.start_soon(watch_bus(dut, periods, tally))
        samples += await watch(dut, names, periods, tally)
        reads.cancel()
        bus_watch.cancel()
        dut.bus_re_i.value = 0

    async def held(lane: bool, bus_domain: bool) -> None:
        """The resets asked for held low over reset_periods, with reads during them; with both,
        the bus's released first and read over reset_periods more while the lane's is held."""
        if lane:
            dut.rst_ni.value = 0
        if bus_domain:
            dut.bus_rst_ni.value = 0
        await checked(counts["reset_periods"])
        if bus_domain:
            await bus.reset(0)  # release, and the bus's synchroniser
        if lane and bus_domain:
            await checked(counts["reset_periods"])
        dut.rst_ni.value = 1

    async def after() -> None:
        nonlocal samples
        exercising = cocotb.start_soon(exercise(dut, bus))
        bus_watch = cocotb.start_soon(watch_bus(dut, counts["after_periods"], tally))
        samples += await watch(dut, names, counts["after_periods"], tally)
        exercising.cancel()
        bus_watch.cancel()
        dut.bus_we_i.value = 0
        dut.bus_re_i.value = 0

    for lane, bus_domain in ((True, True), (True, False), (False, True), (True, True)):
        await held(lane, bus_domain)
        await after()
    results.value("unknown_domains", tally)
    results.value("samples_domains", samples)
    results.check("domain_resets.known", not tally,
                  f"{samples} samples of {len(names)} outputs over both, lane, bus and both resets; unknown bits: "
                  f"{tally or 'none'}")
    results.done("domain_resets")


@cocotb.test()
async def reset_known(dut):
    results = Results()
    names = INPUTS["outputs"]
    counts = INPUTS["counts"]
    link = Link(INPUTS["params"], INPUTS["prbs7"], seed=21)
    dut.rst_ni.value = 0
    bus = Bus(dut)
    slice_ = Slice(dut, link)
    slice_.start()
    await Timer(1, unit="ns")  # the reset is asserted at t = 0; the first check is at CK250's first fall
    tally: dict[str, int] = {}

    async def released() -> int:
        """The lane's reset released, the activity started and the outputs watched after it."""
        dut.rst_ni.value = 1
        exercising = cocotb.start_soon(exercise(dut, bus))
        taken = await watch(dut, names, counts["after_periods"], tally)
        exercising.cancel()
        return taken

    async def reset_again() -> int:
        """The lane's reset asserted in the middle of the activity, then released as above."""
        dut.rst_ni.value = 0
        taken = await watch(dut, names, counts["reset_periods"], tally)
        return taken + await released()

    samples = await watch(dut, names, counts["reset_periods"], tally)
    samples += await released()
    # A second reset in the middle of the activity, then the same again.
    samples += await reset_again()
    # A third reset with a scan running, then the same again.
    found = {"cycles": -1}
    starting = cocotb.start_soon(start_scan(dut, bus, found))
    samples += await watch(dut, names, counts["scan_periods"], tally)
    starting.cancel()
    running = int(dut.u_scan.busy_o.value)
    results.check("reset.scan_running", found["cycles"] >= 0 and running == 1,
                  f"a scan started {found['cycles']} cycles into {counts['scan_periods']} CK250 periods (-1: not "
                  f"started), running at the reset: {running}")
    samples += await reset_again()
    results.value("unknown", tally)
    results.value("samples", samples)
    results.check("reset.known", not tally, f"{samples} samples of {len(names)} outputs; unknown bits: {tally or 'none'}")
    results.done("reset_known")
