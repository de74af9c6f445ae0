"""The reset test's cocotb test: every output of rx_digital is known (no x or z) at every CK250
period from the moment the reset is asserted, through the reset, and for the stated cycles after
its release, while the registers start the calibration, the CDR and a scan; then once more
after a second reset in the middle of that activity. Run by tb/run_reset.py, which states the
outputs (from rtl/rx_digital.sv's port list) and the counts.
"""

from __future__ import annotations

import cocotb
from cocotb.triggers import FallingEdge, Timer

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
    """Registers that set the logic going: calibration, then the CDR, the checker and a scan."""
    await bus.write(harness.CTRL, harness.CAL_START)
    await bus.write(harness.SCAN_DWELL, 2)
    await bus.write(harness.CTRL, harness.CDR_EN)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    for addr in (harness.STATUS, harness.PRBS_ERRORS, harness.CODES_D, harness.CODES_M,
                 harness.SCAN_POINT, harness.SCAN_COUNT):
        await bus.read(addr)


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
    samples = await watch(dut, names, counts["reset_periods"], tally)
    dut.rst_ni.value = 1
    exercising = cocotb.start_soon(exercise(dut, bus))
    samples += await watch(dut, names, counts["after_periods"], tally)
    exercising.cancel()
    # A second reset in the middle of the activity, then the same again.
    dut.rst_ni.value = 0
    samples += await watch(dut, names, counts["reset_periods"], tally)
    dut.rst_ni.value = 1
    exercising = cocotb.start_soon(exercise(dut, bus))
    samples += await watch(dut, names, counts["after_periods"], tally)
    exercising.cancel()
    results.value("unknown", tally)
    results.value("samples", samples)
    results.check("reset.known", not tally, f"{samples} samples of {len(names)} outputs; unknown bits: {tally or 'none'}")
    results.done("reset_known")
