"""cocotb tests behind tb/train.py: rx_digital in Icarus around the link of the given LinkParams.

  train    calibration with the far end idle, then the CDR closed from code 0 on PRBS7 until
           its lock flag (within the stated cycles) and 256 cycles more; records the codes
  cdr_run  the same, then `bits` bits with the far end at `ppm` and the drift ramp of `ramp_s`
           over the run; records each 125 MHz update's data code, frequency word, PRBS error
           count and checker lock
"""

from __future__ import annotations

import cocotb

import harness
from harness import Bus, Results, Slice, cycles, reset
from model.link import Link

INPUTS = harness.load_inputs()
SETTLE_CYCLES = 256  # after the lock flag, before the codes are read or the run starts


async def bring_up(dut, link: Link) -> tuple[Slice, Bus, dict]:
    dut.rst_ni.value = 0
    bus = Bus(dut)
    slice_ = Slice(dut, link)
    slice_.start()
    await reset(dut)
    found = {"cal_cycles": -1, "lock_cycles": -1}
    link.idle = True
    await bus.write(harness.CTRL, harness.CAL_START)
    for cycle in range(INPUTS["cal_cycles"]):
        await cycles(dut, 1)
        if int(dut.u_cal.done_o.value):
            found["cal_cycles"] = cycle + 1
            break
    link.idle = False
    await bus.write(harness.CODE_INIT, INPUTS.get("start_code", 0))
    await bus.write(harness.CTRL, harness.CDR_EN)
    for cycle in range(INPUTS["lock_cycles"]):
        await cycles(dut, 1)
        if int(dut.u_cdr.locked_o.value):
            found["lock_cycles"] = cycle + 1
            break
    await cycles(dut, SETTLE_CYCLES)
    return slice_, bus, found


async def read_codes(bus: Bus) -> dict:
    d = await bus.read(harness.CODES_D)
    m = await bus.read(harness.CODES_M)
    td = await bus.read(harness.TRIM_D)
    te = await bus.read(harness.TRIM_E)
    zero = await bus.read(harness.MON_ZERO)
    status = await bus.read(harness.STATUS)
    return {"pid": d & 63, "pie": (d >> 8) & 63, "pim": m & 63, "tm": (m >> 8) & 127,
            "td0": td & 31, "td1": (td >> 8) & 31, "te0": te & 31, "te1": (te >> 8) & 31,
            "mon_zero": zero & 127, "locked": bool((status >> 7) & 1),
            "cal_done": bool(status & 1), "timeouts": (status >> 2) & 31}


@cocotb.test()
async def train(dut):
    results = Results()
    link = Link(INPUTS["params"], INPUTS["prbs7"], seed=INPUTS.get("seed", 1))
    _, bus, found = await bring_up(dut, link)
    codes = await read_codes(bus)
    results.value("codes", {**codes, **found})
    results.done("train")


@cocotb.test()
async def cdr_run(dut):
    results = Results()
    run_s = INPUTS["bits"] * INPUTS["ui"]
    link = Link(INPUTS["params"], INPUTS["prbs7"], ppm=INPUTS["ppm"], drift=INPUTS["ramp_s"],
                run=run_s, seed=INPUTS.get("seed", 1), start=1.0)  # the ramp waits for the run
    slice_, bus, found = await bring_up(dut, link)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.PRBS_CLEAR)
    await cycles(dut, 1)
    link.start = link.time
    updates = int(round(run_s / 8e-9))
    code, freq, errors, locked = [], [], [], []
    for _ in range(updates):
        await cycles(dut, 1)
        code.append(int(dut.pid_o.value))
        freq.append(int(dut.u_cdr.freq_q.value.to_signed()))
        errors.append(int(dut.u_prbs.errors_q.value))
        locked.append(int(dut.u_prbs.locked_q.value))
    results.value("run", {**found, "start_s": link.start, "code": code, "freq": freq, "errors": errors,
                          "locked": locked})
    results.done("cdr_run")
