"""cocotb tests behind tb/train.py: rx_digital in Icarus around the link of the given LinkParams.

  train    calibration with the far end idle, then the CDR closed from code 0 on PRBS7 until
           its lock flag (within the stated cycles) and 256 cycles more; records the codes
  cdr_run  the same, then `bits` bits with the far end at `ppm`, the drift ramp of `ramp_s`
           over the run and the SJ of `sj_pp` UI pp at `sj_freq` Hz from the run's start
           (model/link.py's j(t)); records each 125 MHz update's data code, frequency word, PRBS error
           count and checker lock
  scan_eye the same bring-up (the CDR from INPUTS["start_code"], else code 0), the codes read
           (the alignment check's verdict aligned among them, which rx_scan needs to take a
           start: 110 cycles after the lock, within the bring-up's 256), then rx_scan through the
           registers over tb/train.py's stages with PRBS7 flowing and
           the CDR closed: the map and the row at the trimmed zero (map_grids), then the edge
           windows that the map points to (edge_grids); records every point's phase offset,
           threshold offset and mismatch count, each stage's grid, and what stopped it early
"""

from __future__ import annotations

import cocotb

import harness
import train as training
from harness import Bus, Results, Slice, cycles, reset, signed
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
            "cal_done": bool(status & 1), "timeouts": (status >> 2) & 31,
            "aligned": bool((status >> harness.ST_MON_ALIGNED) & 1)}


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
                run=run_s, seed=INPUTS.get("seed", 1), start=1.0,  # the ramp and SJ wait for the run
                sj_pp=INPUTS["sj_pp"], sj_freq=INPUTS["sj_freq"])
    slice_, bus, found = await bring_up(dut, link)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.PRBS_CLEAR)
    await harness.crossed(dut)  # the clear reaches the checker before the run's first record
    await cycles(dut, 1)
    link.start = link.time
    updates = int(round(run_s / 8e-9))
    code, freq, errors, locked = [], [], [], []
    for _ in range(updates):
        await cycles(dut, 1)
        code.append(harness.pi_code(dut, "pid_ctl_o"))
        freq.append(int(dut.u_cdr.freq_q.value.to_signed()))
        errors.append(int(dut.u_prbs.errors_o.value))
        locked.append(int(dut.u_prbs.locked_o.value))
    results.value("run", {**found, "start_s": link.start, "code": code, "freq": freq, "errors": errors,
                          "locked": locked})
    results.done("cdr_run")


async def scan_grid(dut, bus: Bus, grid: dict) -> tuple[list[list[int]], str]:
    """One rx_scan run over grid (tb/train.py's keys) through the registers, the CDR kept
    closed; returns [phase, threshold, count] a point in the order read, and '' or what went
    wrong. Polls STATUS at most (dwell + 40) times a point (by count, never by time)."""
    await harness.write_grid(bus, grid)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    points = training.grid_points(grid)
    got: list[list[int]] = []
    for _ in range(len(points) * (grid["dwell"] + 40)):
        status = await bus.read(harness.STATUS)
        if (status >> 11) & 1:
            point = await bus.read(harness.SCAN_POINT)
            count = await bus.read(harness.SCAN_COUNT)
            got.append([signed(point, 6), signed(point >> 8, 8), count])
        elif (status >> 10) & 1 and len(got) >= len(points):
            return got, ""
    return got, f"the scan of {grid} read {len(got)} of {len(points)} points before its poll limit"


@cocotb.test()
async def scan_eye(dut):
    results = Results()
    params = INPUTS["params"]
    link = Link(params, INPUTS["prbs7"], seed=INPUTS.get("seed", 1))
    _, bus, found = await bring_up(dut, link)
    codes = await read_codes(bus)
    results.value("codes", {**codes, **found})
    stages, points = [], []
    stopped = training.bring_up_differs(codes, INPUTS.get("trained"))
    if found["lock_cycles"] < 0 or not codes["cal_done"]:
        stopped = f"no scan: calibration done {codes['cal_done']}, CDR lock after {found['lock_cycles']} cycles"
    elif not codes["aligned"]:  # rx_scan refuses a start before the verdict aligned
        stopped = (f"no scan: the alignment check's verdict not aligned {SETTLE_CYCLES} cycles after the CDR's "
                   f"lock (STATUS mon_aligned 0)")
    if not stopped:
        dwell = INPUTS["scan_dwell"]
        threshold = params.samplers["MON"].threshold

        async def run_grids(make):
            """Scan the grids that make() gives, in order, until one stops; returns the reason or ""."""
            try:
                grids = make()
            except training.ScanError as error:
                return str(error)
            for grid in grids:
                got, why = await scan_grid(dut, bus, grid)
                stages.append(grid)
                points.extend(got)
                if why:
                    return why
            return ""

        stopped = await run_grids(lambda: training.map_grids(codes["mon_zero"], dwell))
        if not stopped:
            stopped = await run_grids(lambda: training.edge_grids(training.merge(points)[0], threshold,
                                                                  codes["mon_zero"], dwell))
        codes_after = await read_codes(bus)
        results.value("codes_after", codes_after)
    results.value("scan", {"stages": stages, "points": points, "stopped": stopped})
    results.done("scan_eye")
