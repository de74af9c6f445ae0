"""The logic bench's cocotb tests: rx_digital in Icarus with its loops closed around the link
(model/link.py). Run by tb/run_logic.py, which states the inputs (LinkParams, offsets, limits)
and counts the failed checks. Each test resets the logic and starts its own link.

The bus runs on its own clock (tb/harness.py's Bus), so a status register reports the lane
through rtl/rx_bus_cdc.sv: a check that reads a status register for the effect of a control it
wrote, or for a state the lane has just reached, first waits harness.CROSSING_BUS_CYCLES bus
cycles (40: the crossing's stated 18 lane + 17 bus cycles for a pulse, the lane's reaction and
the word's way back), by count; the lane's own signals, read directly, need no allowance.

Checks (each named in the results; the limits come from the inputs, stated in tb/inputs.py):
  registers   every control register written with two patterns and read back; status
              registers against the signals they report
  calibration each sampler's trim within one code of the model's best code, done, no time-out
  cal_timeout one sampler's offset beyond its trim's reach: its time-out flag within the stated
              cycles, its code at the end of the range, the other four calibrated
  cdr_lock    from data codes 0, 8, .., 56 (in round N, N more: tb/inputs.py): locked within the stated cycles, the data code within
              the stated distance of the model's eye centre, no PRBS7 error over the stated bits
  prbs        PRBS7 and PRBS31, locked on the CDR, errors injected at stated periods counted
              exactly, and the counter's clear
  cdr_ppm     the far end +700 and -700 ppm fast from a standing start: CDR_FREQ read over the
              bus reaches its target within the stated window of updates and its mean settles
              within the stated ppm of it; then the lock flag high and no PRBS7 error
              (tb/inputs.py PPM_CASE)
  scan        a scan map on the model (tb/inputs.py's grid): every point read; the monitor's
              code the data code plus the point's offset (one step behind at most); where the
              mismatch count turns non-zero, in threshold above and below the zero threshold in
              every phase column and in phase right and left of the data phase in every
              threshold row, within one grid step of the band that the model's eye from the
              same pulse gives at the codes seen while each point was counted, with the stated
              noise and jitter at 3 sigma (tb/measures.py scan_edges)
  lane_stopped CK250 halted with the bus's clock running: STATUS, the status words and LANE
              known, LANE 0, the values those of the last snapshot (the lane held still
              before the halt); a write while halted reads back and reaches the lane after
  lane_reset  the same with rst_ni low and bus_rst_ni high: LANE 2, the last snapshot; the
              settings written before and during the reset in force after it
  crossing    the latency of a setting and of a pulse from the write to the status read that
              reports it, 16 writes at walking phases, within CROSSING_BUS_CYCLES; a pulse after
              the settings written before it, and one read of each point, over 16 scans
  dead_link   the far end all zeros: the CDR's lock flag never up, the PRBS checker never
              locked in either mode over the stated cycles, the alignment check undecided
  swapped_pair the far end's bits inverted (P and N swapped), PRBS7 and PRBS31: the checker
              never locked over the stated cycles; with the polarity bit (CTRL[5]) locked
              within the stated words and no error over the stated count
  mon_reach   the monitor at +120 mV of offset calibrated and at +230 mV timed out, its time-out
              flag within the stated cycles of its search's start (both ends bound), the other
              four calibrated in both
  mon_align   the monitor's nibble as the link gives it: flagged aligned within the stated
              cycles of the CDR's lock, and a scan taken; one bit late (the slice's monitor
              divider a period off): flagged misaligned, and a scan start refused (SCAN_STATUS's
              cause misaligned); the far end
              at electrical idle from the CDR's lock on: neither flag, and the CDR's lock flag
              down from the second window judgement after the idle began on (the first window
              wholly idle; tb/inputs.py cdr_window), watched 64 cycles past it (idle_cdr)
  scan_clamp  points beyond the monitor DAC's top and bottom codes: SCAN_POINT's threshold
              offset the clamped one (the DAC's end code minus the trimmed zero)
  cdr_idle    the samplers with no offset (tb/inputs.py no_offset_params): calibrated to their
              mid codes, so that at idle their decisions, and the CDR's votes, are balanced;
              the CDR locked on PRBS7, then the far end at electrical idle: the lock flag down
              from the second window judgement after the idle began on, as in mon_align
  prbs_zero_run the checker locked on PRBS7 (the CDR locked), then runs of zeros placed in the
              received stream by flips of the bits ahead (tb/zero_run.py; at most 7 replaced ones
              in a word, bounded by ones): after 30 zeros locked throughout and the replaced ones
              counted as errors; after 31, locked through the second cycle after the word that
              holds the 31st zero and unlocked in the third (that word's stages 1 to 3), read
              mid-cycle from the checker's own input word and flag; then the far end all zeros:
              the CDR's lock flag down from the second window judgement on (dead_cdr)
  status_coherent STATUS read at every bus cycle, the first flops of rx_bus_cdc's
              synchronisers resolving a cycle late at random (tb/harness.py Metastability, a
              fixed seed): over calibrations that time out (E1 beyond its reach), read from the
              write of each start until well after its end, done never without E1's time-out
              flag, busy and done never both high nor, from the first start on, both low; over
              short scans (tb/inputs.py STATUS_CASE), the same for the scan's busy and done, and
              each point read ready the grid's next one
  scan_interlock the scan against the calibration and the alignment check (rtl/rx_scan.sv's
              header), on one link: a start before the alignment verdict refused (SCAN_STATUS's
              cause: no verdict); a scan whose settings are written over after its first point
              reports the grid of its start, each point over the start's dwell; a start refused
              with the monitor slipped a period clears scan_done (cause: misaligned); a
              calibration start during a scan refused (SCAN_STATUS cal_refused), the calibration
              never busy, the trims kept and every point counted at the DAC code of the zero
              plus its threshold; a scan start during a calibration refused (cause:
              calibration), and that calibration's start, taken, clears cal_refused
The scans of scan, crossing, scan_clamp and mon_align start after the alignment check's verdict
aligned (lock_aligned, verdict), which rx_scan needs to take a start.
"""

from __future__ import annotations

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

import cdr_model
import harness
import measures
import train as training
import zero_run
from harness import Bus, Flip, Results, Slice, cycles, reset, signed, write_grid
from measures import circular_mean, code_distance, scan_edges
from model.link import Link
from model.params import CODES, PERIOD

INPUTS = harness.load_inputs()
PARAMS = INPUTS["params"]
LIMITS = INPUTS["limits"]
TRIMS = ("td0", "td1", "te0", "te1", "tm")
SAMPLERS = ("D0", "D1", "E0", "E1", "MON")
WALK_CYCLES = 40  # the farthest code is 32 steps away


def round_link(params, bits, seed: int, **more) -> Link:
    """The link of one test: its fixed seed plus the round's offset (tb/inputs.py round_inputs)."""
    return Link(params, bits, seed=seed + INPUTS["seed_offset"], **more)


def best_code(params, name: str) -> int:
    """The code that puts the sampler's threshold nearest zero."""
    return int(np.argmin(np.abs(params.samplers[name].threshold)))


async def start(dut, link: Link, mon_late: bool = False) -> tuple[Slice, Bus]:
    dut.rst_ni.value = 0
    bus = Bus(dut)
    slice_ = Slice(dut, link, mon_late=mon_late)
    slice_.start()
    await reset(dut)
    return slice_, bus


async def calibrate(dut, bus: Bus, link: Link) -> int:
    """Run the calibration with the far end idle; returns the cycles it took (or -1)."""
    link.idle = True
    await bus.write(harness.CTRL, harness.CAL_START)
    taken = -1
    for cycle in range(LIMITS["cal_cycles"]):
        await cycles(dut, 1)
        if int(dut.u_cal.done_o.value):
            taken = cycle + 1
            break
    link.idle = False
    await harness.crossed(dut)  # the status registers then report the calibration's end
    return taken


async def trims(bus: Bus) -> dict[str, int]:
    d = await bus.read(harness.TRIM_D)
    e = await bus.read(harness.TRIM_E)
    zero = await bus.read(harness.MON_ZERO)
    return {"td0": d & 31, "td1": (d >> 8) & 31, "te0": e & 31, "te1": (e >> 8) & 31, "tm": zero & 127}


async def lock(dut, bus: Bus, code: int, ctrl_extra: int = 0) -> int:
    """Close the CDR from the data code; returns the cycles to the lock flag, or -1."""
    await bus.write(harness.CTRL, ctrl_extra)
    await bus.write(harness.CODE_INIT, code)
    await cycles(dut, WALK_CYCLES)  # the open loop walks to the code, one step a cycle
    await bus.write(harness.CTRL, harness.CDR_EN | ctrl_extra)
    for cycle in range(LIMITS["lock_cycles"]):
        await cycles(dut, 1)
        if int(dut.u_cdr.locked_o.value):
            return cycle + 1
    return -1


async def lock_aligned(dut, bus: Bus, code: int) -> tuple[int, int]:
    """Close the CDR from the data code (lock), then wait for the alignment check's verdict
    aligned, without which rx_scan refuses a start: the cycles to the lock flag and from it to
    the verdict aligned, each -1 where it did not come (a verdict misaligned included)."""
    taken = await lock(dut, bus, code)
    after = await verdict(dut) if taken > 0 else -1
    if after > 0 and not int(dut.u_align.aligned_o.value):
        after = -1
    return taken, after


async def mean_code(dut, count: int, apart: list | None = None) -> float:
    """The circular mean of the data code (mod 32) over count cycles, read from the data
    interpolator's control word. Each cycle whose three control words are not the decoding of
    the code registers (rx_cdr's code_q, + 16, rx_digital's pim_q) is appended to `apart`."""
    codes = []
    for cycle in range(count):
        await cycles(dut, 1)
        sent = [harness.pi_code(dut, port) for port in harness.PI_PORTS]
        code = int(dut.u_cdr.code_q.value)
        if apart is not None and sent != [code, (code + 16) % 64, int(dut.pim_q.value)]:
            apart.append((cycle, sent, code))
        codes.append(sent[0])
    return circular_mean(codes)


@cocotb.test()
async def registers(dut):
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=11)
    _, bus = await start(dut, link)
    patterns = {harness.CDR_KP: (0xFFFF, 0x5A5A, 0xFFFF), harness.CDR_KI: (0xFFFF, 0xA5A5, 0xFFFF),
                harness.CODE_INIT: (0x3F, 0x15, 0x3F), harness.MON_PH: (0x3F, 0x2A, 0x3F),
                harness.MON_THR: (0xFF, 0x5A, 0xFF), harness.SCAN_PH: (0x3F3F, 0x152A, 0x3F3F),
                harness.SCAN_THR_MIN: (0xFF, 0xA5, 0xFF), harness.SCAN_THR_MAX: (0xFF, 0x5A, 0xFF),
                harness.SCAN_STEP: (0x0F0F, 0x0A05, 0x0F0F), harness.SCAN_DWELL: (0xFFFF, 0x1234, 0xFFFF)}
    resets = {harness.CDR_KP: 16384, harness.CDR_KI: 64, harness.CODE_INIT: 0, harness.MON_PH: 0,
              harness.MON_THR: 0, harness.SCAN_PH: (15 << 8) | 0x30, harness.SCAN_THR_MIN: 0xCE,
              harness.SCAN_THR_MAX: 50, harness.SCAN_STEP: 0x0101, harness.SCAN_DWELL: 16}
    for addr, value in resets.items():
        got = await bus.read(addr)
        results.check(f"registers.reset_{addr:#04x}", got == value, f"read {got:#06x}, reset value {value:#06x}")
    for addr, (mask, first, _) in patterns.items():
        for value in (first, first ^ mask):
            await bus.write(addr, value | ~mask & 0xFFFF)  # bits outside the field are dropped
            got = await bus.read(addr)
            results.check(f"registers.rw_{addr:#04x}_{value:#06x}", got == value, f"wrote {value:#06x}, read {got:#06x}")
    # Read-only registers ignore writes and report their signals.
    await bus.write(harness.CODE_INIT, 21)
    await cycles(dut, WALK_CYCLES)
    await harness.crossed(dut)  # the setting's way in and CODES_D's way back
    codes = await bus.read(harness.CODES_D)
    results.check("registers.codes_d", codes == (21 | ((21 + 16) % 64) << 8),
                  f"CODES_D {codes:#06x} with the CDR off at CODE_INIT 21")
    await bus.write(harness.CODES_D, 0xFFFF)
    after = await bus.read(harness.CODES_D)
    results.check("registers.read_only", after == codes, f"CODES_D {after:#06x} after a write of 0xffff")
    ctrl = await bus.read(harness.CTRL)
    await bus.write(harness.CTRL, harness.PRBS31 | harness.CDR_EN)
    ctrl2 = await bus.read(harness.CTRL)
    results.check("registers.ctrl", ctrl == 0 and ctrl2 == harness.PRBS31 | harness.CDR_EN,
                  f"CTRL {ctrl:#06x} at reset, {ctrl2:#06x} after cdr_en | prbs31 (pulses read 0)")
    await bus.write(harness.CTRL, 0)
    unused = await bus.read(0x3F)
    results.check("registers.unused", unused == 0, f"address 0x3f reads {unused:#06x}")
    results.done("registers")


@cocotb.test()
async def calibration(dut):
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=12)
    _, bus = await start(dut, link)
    taken = await calibrate(dut, bus, link)
    results.check("calibration.done", taken > 0, f"done after {taken} cycles (limit {LIMITS['cal_cycles']})")
    status = await bus.read(harness.STATUS)
    results.check("calibration.no_timeout", (status >> 2) & 31 == 0, f"time-out flags {(status >> 2) & 31:05b}")
    found = await trims(bus)
    for trim, name in zip(TRIMS, SAMPLERS):
        best = best_code(PARAMS, name)
        results.check(f"calibration.{name}", abs(found[trim] - best) <= 1,
                      f"code {found[trim]}, the model's best {best}")
    results.done("calibration")


@cocotb.test()
async def cal_timeout(dut):
    results = Results()
    params = INPUTS["params_out_of_reach"]
    name = INPUTS["out_of_reach"]
    link = round_link(params, INPUTS["prbs7"], seed=13)
    _, bus = await start(dut, link)
    taken = await calibrate(dut, bus, link)
    limit = LIMITS["timeout_cycles"]
    results.check("cal_timeout.done", 0 < taken <= limit, f"done after {taken} cycles (limit {limit})")
    status = await bus.read(harness.STATUS)
    flags = (status >> 2) & 31
    index = SAMPLERS.index(name)
    results.check("cal_timeout.flag", flags == 1 << index, f"time-out flags {flags:05b}, expected {1 << index:05b} ({name})")
    found = await trims(bus)
    for trim, sampler in zip(TRIMS, SAMPLERS):
        best = best_code(params, sampler)
        if sampler == name:
            results.check(f"cal_timeout.{sampler}_at_end", found[trim] == best and best in (0, 31),
                          f"code {found[trim]} at the end of the range nearest its zero ({best})")
        else:
            results.check(f"cal_timeout.{sampler}", abs(found[trim] - best) <= 1, f"code {found[trim]}, the model's best {best}")
    results.done("cal_timeout")


@cocotb.test()
async def cdr_lock(dut):
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=14)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    centre = INPUTS["eye_centre"]
    for code in INPUTS["start_codes"]:
        taken = await lock(dut, bus, code)
        results.check(f"cdr_lock.{code}.locked", 0 < taken <= LIMITS["lock_cycles"],
                      f"locked after {taken} cycles (limit {LIMITS['lock_cycles']})")
        apart = []
        mean = await mean_code(dut, LIMITS["centre_cycles"], apart)
        results.check(f"cdr_lock.{code}.controls", not apart,
                      f"{len(apart)} of {LIMITS['centre_cycles']} cycles with a control word that is not its "
                      f"code register's decoding (first: {apart[:1]})")
        distance = code_distance(mean, centre)
        results.check(f"cdr_lock.{code}.centre", distance <= LIMITS["centre_codes"],
                      f"mean data code {mean:.1f} (mod 32), eye centre {centre}: {distance:.1f} codes "
                      f"(limit {LIMITS['centre_codes']})")
        await bus.write(harness.CTRL, harness.CDR_EN | harness.PRBS_CLEAR)
        await cycles(dut, LIMITS["prbs_words"])
        errors = await bus.read(harness.PRBS_ERRORS)
        status = await bus.read(harness.STATUS)
        locked = (status >> 8) & 1
        bits = 16 * LIMITS["prbs_words"]
        results.check(f"cdr_lock.{code}.prbs", locked == 1 and errors == 0,
                      f"PRBS7 checker locked {locked}, {errors} errors in {bits} bits")
    results.done("cdr_lock")


async def prbs_case(dut, results: Results, label: str, bits, ctrl: int, seed: int) -> None:
    link = round_link(PARAMS, bits, seed=seed)
    slice_, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"], ctrl)
    await cycles(dut, 64)
    await bus.write(harness.CTRL, harness.CDR_EN | ctrl | harness.PRBS_CLEAR)
    await harness.crossed(dut)  # the clear's way in and the count's way back
    status = await bus.read(harness.STATUS)
    before = await bus.read(harness.PRBS_ERRORS)
    results.check(f"prbs.{label}.locked", taken > 0 and (status >> 8) & 1 == 1 and before == 0,
                  f"CDR locked after {taken} cycles, checker locked {(status >> 8) & 1}, {before} errors before injection")
    injected = 0
    first = slice_.period + 40
    for n, field in enumerate(LIMITS["flip_fields"]):
        slice_.flip(Flip(first + LIMITS["flip_spacing"] * n, field, 1 << (n % 4)))
        injected += 1
    await cycles(dut, (LIMITS["flip_spacing"] * injected) // 2 + 64)
    errors = await bus.read(harness.PRBS_ERRORS)
    results.check(f"prbs.{label}.count", errors == injected, f"{errors} errors counted, {injected} injected")
    await bus.write(harness.CTRL, harness.CDR_EN | ctrl | harness.PRBS_CLEAR)
    await harness.crossed(dut)
    cleared = await bus.read(harness.PRBS_ERRORS)
    results.check(f"prbs.{label}.clear", cleared == 0, f"{cleared} errors after the clear")


@cocotb.test()
async def prbs(dut):
    results = Results()
    await prbs_case(dut, results, "prbs7", INPUTS["prbs7"], 0, 15)
    await prbs_case(dut, results, "prbs31", INPUTS["prbs31"], harness.PRBS31, 16)
    results.done("prbs")


@cocotb.test()
async def cdr_ppm(dut):
    results = Results()
    case = INPUTS["ppm_case"]
    low, high = INPUTS["ppm_reach"]
    for n, ppm in enumerate(case["ppms"]):
        label = f"cdr_ppm.{ppm:+.0f}"
        link = round_link(PARAMS, INPUTS["prbs7"], ppm=ppm, seed=18 + n)
        _, bus = await start(dut, link)
        await calibrate(dut, bus, link)
        await bus.write(harness.CODE_INIT, INPUTS["eye_centre"])
        await cycles(dut, WALK_CYCLES)
        await bus.write(harness.CTRL, harness.CDR_EN)  # a standing start: freq and acc at 0
        reads = case["run_updates"] // case["read_updates"]
        freq = [signed(await bus.read(harness.CDR_FREQ), 16) for _ in range(reads)]
        target = cdr_model.ppm_units(ppm)
        unit = abs(cdr_model.ppm_units(1.0))
        tolerance = case["tolerance_ppm"] * unit
        reach = cdr_model.reach(freq, target, tolerance, case["mean_reads"], case["read_updates"])
        results.check(f"{label}.reach", low <= reach <= high,
                      f"CDR_FREQ's mean of {case['mean_reads']} reads within {case['tolerance_ppm']:g} ppm of "
                      f"{target:.0f} after {reach} updates (window {low} .. {high}, from the loop's equations)")
        settled = float(np.mean(freq[-case["settled_reads"]:]))
        results.check(f"{label}.freq", abs(settled - target) <= tolerance,
                      f"CDR_FREQ's mean over the last {case['settled_reads'] * case['read_updates']} updates "
                      f"{settled:.0f} ({cdr_model.units_ppm(settled):+.1f} ppm), target {target:.0f} "
                      f"({ppm:+g} ppm): {abs(settled - target) / unit:.1f} ppm off (limit {case['tolerance_ppm']:g})")
        await bus.write(harness.CTRL, harness.CDR_EN | harness.PRBS_CLEAR)
        flags = []
        for _ in range(case["hold_updates"] // case["status_every"]):
            flags.append((await bus.read(harness.STATUS) >> 7) & 1)
            await cycles(dut, case["status_every"] - 2)
        errors = await bus.read(harness.PRBS_ERRORS)
        status = await bus.read(harness.STATUS)
        results.check(f"{label}.hold", all(flags) and (status >> 8) & 1 == 1 and errors == 0,
                      f"lock flag high at {sum(flags)} of {len(flags)} reads over {case['hold_updates']} updates, "
                      f"PRBS7 checker locked {(status >> 8) & 1}, {errors} errors")
        results.value(f"cdr_ppm_{ppm:+.0f}", {"reach": reach, "settled": settled, "freq": freq})
    results.done("cdr_ppm")


@cocotb.test()
async def scan(dut):
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=17)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken, aligned = await lock_aligned(dut, bus, INPUTS["eye_centre"])
    grid = INPUTS["scan_grid"]
    await write_grid(bus, grid)
    zero = (await bus.read(harness.MON_ZERO)) & 127
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    counts: dict[tuple[int, int], int] = {}
    seen: dict[tuple[int, int], set] = {}  # the (data, monitor) codes while each point was counted
    sampler = cocotb.start_soon(dwell_codes(dut, seen))
    points = len(range(grid["ph_min"], grid["ph_max"] + 1, grid["ph_step"])) * \
        len(range(grid["thr_min"], grid["thr_max"] + 1, grid["thr_step"]))
    for _ in range(points * (grid["dwell"] + 40)):
        status = await bus.read(harness.STATUS)
        if (status >> 11) & 1:
            point = await bus.read(harness.SCAN_POINT)
            count = await bus.read(harness.SCAN_COUNT)
            counts[(signed(point, 6), signed(point >> 8, 8))] = count
        elif (status >> 10) & 1 and len(counts) == points:
            break
    sampler.cancel()
    results.check("scan.points", taken > 0 and aligned > 0 and len(counts) == points,
                  f"{len(counts)} points read of {points} (CDR locked after {taken} cycles, the monitor found "
                  f"aligned {aligned} cycles later)")
    if len(counts) != points:
        results.done("scan")
        return
    pairs = set().union(*seen.values()) if seen else set()
    maps = model_maps(zero, pairs, grid)
    earliest = {key: any(maps[pair][key[1]]["any"] for pair in seen.get(key, pairs)) for key in counts}
    latest = {key: all(maps[pair][key[1]]["all"] for pair in seen.get(key, pairs)) for key in counts}
    results.check("scan.codes_recorded", all(key in seen for key in counts),
                  f"codes recorded while counting at {sum(key in seen for key in counts)} of {len(counts)} points")
    # The monitor's code is the data code plus the point's phase offset, or one step behind it
    # for the cycle after a step of the data code.
    astray = sorted({(key[0], pid, pim) for key, found in seen.items() for pid, pim in found
                     if code_distance(pim, pid + key[0], 64) > 1})
    results.check("scan.monitor_code", not astray,
                  f"monitor codes more than one step from data code + offset: {astray[:4] or 'none'}")
    results.value("scan_map", {f"{p},{t}": c for (p, t), c in counts.items()})
    tolerance = LIMITS["scan_grid_steps"]
    for edge, (worst, step, detail) in scan_edges(counts, earliest, latest, grid).items():
        results.check(f"scan.{edge}", worst is not None and worst <= tolerance * step,
                      f"{detail}; worst difference {worst} (limit {tolerance} grid step of {step})")
    results.done("scan")


async def dwell_codes(dut, seen: dict[tuple[int, int], set]) -> None:
    """Record, each 125 MHz cycle that rx_scan counts in (its state Dwell), the data and monitor
    codes at the point being counted."""
    dwell = 3  # rx_scan's state_e: Idle, Walk, Settle, Dwell, ..
    while True:
        await cycles(dut, 1)
        if int(dut.u_scan.state_q.value) == dwell:
            key = (signed(int(dut.u_scan.ph_q.value), 6), signed(int(dut.u_scan.thr_q.value), 8))
            pair = (harness.pi_code(dut, "pid_ctl_o"), harness.pi_code(dut, "pim_ctl_o"))
            seen.setdefault(key, set()).add(pair)


def model_maps(zero: int, pairs: set[tuple[int, int]], grid: dict) -> dict[tuple[int, int], dict]:
    """The model's own marks, one set a (data code, monitor code) pair that the scan was seen at
    (the monitor code itself, which follows the data code a cycle late). At each threshold of
    the grid: `any` where the monitor decision may differ from the data decision (D0 at the
    data code, zero threshold) on some bit of a PRBS7 period, `all` where it surely does, with
    the stated noise and jitter at 3 sigma: the lowest one within 3 sigma_v of the threshold
    or below it, or the highest zero within 3 sigma_v of it or above it, the monitor's instants
    moved by up to 3 sigma_t either way (`any`); the same beyond 3 sigma_v and at every such
    instant (`all`). A pair's marks depend on the threshold alone (its codes fix the phase);
    each point is judged with the pairs seen at it."""
    link = Link(PARAMS, INPUTS["prbs7"])
    phase, ap = PARAMS.phase, PARAMS.aperture
    m = np.arange(100, 100 + 2 * len(INPUTS["prbs7"]))  # clock periods: every UI position of PRBS7
    threshold = PARAMS.samplers["MON"].threshold
    sigma_v, sigma_t = 3 * PARAMS.noise, 3 * PARAMS.rj
    maps = {}
    for data_code, mon_code in pairs:
        t_data = m * PERIOD + phase[data_code] + ap
        data_one = link.voltage(t_data) > 0
        move = (phase[mon_code] - phase[data_code] + PERIOD / 2) % PERIOD - PERIOD / 2
        lows, highs = [], []
        for jitter in (-sigma_t, 0.0, sigma_t):
            v = link.voltage(t_data + move + jitter)
            lows.append(v[data_one].min())
            highs.append(v[~data_one].max())
        marks = {}
        for thr in range(grid["thr_min"], grid["thr_max"] + 1, grid["thr_step"]):
            th = threshold[min(max(zero + thr, 0), 127)]
            marks[thr] = {"any": min(lows) - sigma_v <= th or max(highs) + sigma_v > th,
                          "all": max(lows) + sigma_v <= th or min(highs) - sigma_v > th}
        maps[(data_code, mon_code)] = marks
    return maps


# ---- the bus on its own clock: the lane stopped, in reset, and the crossing's latency ----

STILL_REGISTERS = (harness.STATUS, harness.CODES_D, harness.CODES_M, harness.TRIM_D, harness.TRIM_E,
                   harness.MON_ZERO, harness.PRBS_ERRORS)


async def read_or_none(bus: Bus, addr: int) -> int | None:
    """A register read, None where bus_rdata_o held an unknown bit."""
    try:
        return await bus.read(addr)
    except ValueError:
        return None


async def still_lane(dut, bus: Bus, link: Link) -> int:
    """Calibrate, lock the CDR at the eye centre, then open it there: the lane's status holds
    still (the code at CODE_INIT, the loop's flags and words cleared). Returns the lock's cycles."""
    await calibrate(dut, bus, link)
    centre = INPUTS["eye_centre"]
    taken = await lock(dut, bus, centre)
    await bus.write(harness.CODE_INIT, centre)
    await bus.write(harness.CTRL, 0)
    await cycles(dut, WALK_CYCLES)
    await harness.crossed(dut)
    return taken


def hexes(registers: dict) -> dict:
    """{address: value} in hex, for a check's detail."""
    return {f"{a:#04x}": (None if v is None else f"{v:#06x}") for a, v in registers.items()}


def lane_status(dut) -> int:
    """STATUS as the lane's logic holds it now (bit 11, the point ready, is 0 with no scan)."""
    return (int(dut.u_cal.done_o.value) | int(dut.u_cal.busy_o.value) << 1 | int(dut.u_cal.timeout_o.value) << 2
            | int(dut.u_cdr.locked_o.value) << 7 | int(dut.u_prbs.locked_o.value) << 8
            | int(dut.u_scan.busy_o.value) << 9 | int(dut.u_scan.done_o.value) << 10
            | int(dut.u_scan.point_valid_o.value) << 11 | int(dut.word_valid_o.value) << 12)


def snapshot_held(dut) -> bool:
    """The bus's copy of the snapshot is the lane's last snapshot (rx_bus_cdc's snap_shadow_q and
    snap_q)."""
    return int(dut.u_cdc.snap_shadow_q.value) == int(dut.u_cdc.snap_q.value)


@cocotb.test()
async def lane_stopped(dut):
    """Status read with CK250 halted (the bus's clock runs): STATUS, CODES_D, the other status
    words and LANE read back known, LANE 0 (no snapshot within ALIVE_BUS_CYCLES, not in reset),
    the values those of the lane's last snapshot, which the lane held still before the halt; a
    register written while halted reads back, and reaches the lane when CK250 runs again."""
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=18)
    slice_, bus = await start(dut, link)
    taken = await still_lane(dut, bus, link)
    before = {addr: await bus.read(addr) for addr in STILL_REGISTERS}
    running = await bus.read(harness.LANE)
    results.check("lane_stopped.running", taken > 0 and running == harness.LANE_ALIVE,
                  f"LANE {running:#x} with CK250 running (CDR locked after {taken} cycles)")
    slice_.stop()
    await harness.bus_cycles(dut, 2 * harness.ALIVE_BUS_CYCLES)
    during = {addr: await read_or_none(bus, addr) for addr in STILL_REGISTERS}
    lane = await read_or_none(bus, harness.LANE)
    code = int(dut.u_cdr.code_q.value)
    results.check("lane_stopped.lane", lane == 0,
                  f"LANE {lane} with CK250 halted {2 * harness.ALIVE_BUS_CYCLES} bus cycles (0: no snapshot, not in reset)")
    results.check("lane_stopped.known", None not in during.values(),
                  f"registers read unknown: {[hex(a) for a, v in during.items() if v is None] or 'none'}")
    results.check("lane_stopped.status", during[harness.STATUS] == lane_status(dut) == before[harness.STATUS],
                  f"STATUS {during[harness.STATUS]} halted, {before[harness.STATUS]} before, "
                  f"the lane's halted flags {lane_status(dut)}")
    expected = code | ((code + 16) % 64) << 8
    results.check("lane_stopped.codes_d", during[harness.CODES_D] == expected == before[harness.CODES_D]
                  and code == INPUTS["eye_centre"],
                  f"CODES_D {during[harness.CODES_D]} halted, {before[harness.CODES_D]} before, the halted code {code}")
    results.check("lane_stopped.words", during == before and snapshot_held(dut),
                  f"status words halted {hexes(during)}, before {hexes(before)}; the bus holds the lane's last "
                  f"snapshot {snapshot_held(dut)}")
    await bus.write(harness.MON_THR, 5)
    got = await bus.read(harness.MON_THR)
    results.check("lane_stopped.write", got == 5, f"MON_THR {got} read back after a write of 5 with CK250 halted")
    slice_.start()
    await cycles(dut, 4)
    await harness.crossed(dut)
    lane = await bus.read(harness.LANE)
    zero = await bus.read(harness.MON_ZERO)
    tm = (await bus.read(harness.CODES_M)) >> 8 & 127
    results.check("lane_stopped.resumed", lane == harness.LANE_ALIVE and tm == zero + 5,
                  f"CK250 running again: LANE {lane}, the monitor's DAC code {tm} (zero {zero} + the offset 5 "
                  "written while halted)")
    results.done("lane_stopped")


@cocotb.test()
async def lane_reset(dut):
    """Reads during the lane's reset (rst_ni low, bus_rst_ni high, CK250 running): LANE 2 (in
    reset, no snapshot), STATUS and the status words known and those of the last snapshot (the
    lane held still before the reset); a write during it reads back; after it, the lane's logic
    starts from its reset (calibration not done) with the settings written before and during
    the reset (the CDR open, the code walked to CODE_INIT, the monitor's threshold offset)."""
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=19)
    _, bus = await start(dut, link)
    taken = await still_lane(dut, bus, link)
    before = {addr: await bus.read(addr) for addr in STILL_REGISTERS}
    dut.rst_ni.value = 0
    await harness.bus_cycles(dut, 2 * harness.ALIVE_BUS_CYCLES)
    during = {addr: await read_or_none(bus, addr) for addr in STILL_REGISTERS}
    lane = await read_or_none(bus, harness.LANE)
    results.check("lane_reset.lane", lane == harness.LANE_IN_RESET,
                  f"LANE {lane} in the lane's reset (2: in reset, no snapshot; CDR locked after {taken} cycles before)")
    results.check("lane_reset.known", None not in during.values(),
                  f"registers read unknown: {[hex(a) for a, v in during.items() if v is None] or 'none'}")
    results.check("lane_reset.last_snapshot", during == before and snapshot_held(dut),
                  f"status in the lane's reset {hexes(during)}, before it {hexes(before)}; the bus holds the "
                  f"lane's last snapshot {snapshot_held(dut)}")
    code = (INPUTS["eye_centre"] + 8) % CODES
    await bus.write(harness.MON_THR, 7)
    await bus.write(harness.CODE_INIT, code)
    got = await bus.read(harness.MON_THR)
    results.check("lane_reset.write", got == 7, f"MON_THR {got} read back after a write of 7 in the lane's reset")
    dut.rst_ni.value = 1
    await cycles(dut, WALK_CYCLES + 8)
    await harness.crossed(dut)
    lane = await bus.read(harness.LANE)
    status = await bus.read(harness.STATUS)
    codes = await bus.read(harness.CODES_D)
    zero = await bus.read(harness.MON_ZERO)
    tm = (await bus.read(harness.CODES_M)) >> 8 & 127
    results.check("lane_reset.after", lane == harness.LANE_ALIVE and status & 1 == 0,
                  f"after the lane's reset: LANE {lane}, STATUS {status:#06x} (calibration done {status & 1})")
    results.check("lane_reset.settings_kept", codes == code | ((code + 16) % 64) << 8 and tm == zero + 7,
                  f"CODES_D {codes:#06x} (CODE_INIT {code} with the CDR open), the monitor's DAC code {tm} "
                  f"(zero {zero} + the offset 7)")
    results.done("lane_reset")


@cocotb.test()
async def crossing(dut):
    """The crossing's latency by count, in bus cycles from a write's edge to the edge of the
    first read that reports its effect, at 16 writes whose phase against the lane's walks (a
    spacing of 13 + i bus cycles): a setting (MON_THR, reported by CODES_M's DAC code) and a
    pulse (PRBS_CLEAR after an injected error, reported by PRBS_ERRORS at 0); the largest of
    each within CROSSING_BUS_CYCLES (tb/harness.py). Then 16 scans of one point, each started
    in the bus cycle after a write of SCAN_DWELL: rx_scan starts with the dwell just written
    (a pulse reaches the lane after the settings written before it), and each scan's point is
    read ready once (none read twice or skipped)."""
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=20)
    slice_, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken, aligned = await lock_aligned(dut, bus, INPUTS["eye_centre"])  # before MON_THR moves
    await cycles(dut, 64)
    zero = (await bus.read(harness.MON_ZERO)) & 127
    edges = {"n": 0}

    async def count():
        while True:
            await RisingEdge(dut.bus_clk_i)
            edges["n"] += 1

    counter = cocotb.start_soon(count())
    limit = harness.CROSSING_BUS_CYCLES

    async def latency(write, done) -> int | None:
        """Bus cycles from the write's edge to the first read reporting it, None past 2 * limit."""
        await write()
        start_edge = edges["n"]
        while edges["n"] - start_edge <= 2 * limit:
            if await done():
                return edges["n"] - start_edge
        return None

    settings, pulses = [], []
    for i in range(16):
        offset = 3 if i % 2 == 0 else -3
        got = await latency(lambda: bus.write(harness.MON_THR, offset & 255),
                            lambda: _tm_is(bus, zero + offset))
        settings.append(got)
        await harness.bus_cycles(dut, 13 + i)
        slice_.flip(Flip(slice_.period + 4, "d0", 1))
        await cycles(dut, 16)
        await harness.crossed(dut)
        counted = await bus.read(harness.PRBS_ERRORS)
        got = await latency(lambda: bus.write(harness.CTRL, harness.CDR_EN | harness.PRBS_CLEAR),
                            lambda: _errors_are(bus, 0))
        pulses.append(got if counted == 1 else None)
        await harness.bus_cycles(dut, 13 + i)
    counter.cancel()
    results.value("crossing_setting_bus_cycles", settings)
    results.value("crossing_pulse_bus_cycles", pulses)
    for name, found in (("setting", settings), ("pulse", pulses)):
        results.check(f"crossing.{name}", taken > 0 and None not in found and max(found) <= limit,
                      f"bus cycles from the write to its report over 16 writes: {found} (limit {limit})")
    # A pulse after the settings written before it, and each point read once: 16 scans of one
    # point, each started by CTRL's scan_start written in the bus cycle after its SCAN_DWELL.
    starts: list[int] = []

    async def watch_starts():
        """rx_scan's dwell_i in each cycle that its start_i is high (read mid-cycle)."""
        while True:
            await FallingEdge(dut.clk125_o)
            if int(dut.u_scan.start_i.value):
                starts.append(int(dut.u_scan.dwell_i.value))

    watcher = cocotb.start_soon(watch_starts())
    await bus.write(harness.SCAN_PH, 0)
    await bus.write(harness.SCAN_THR_MIN, 0)
    await bus.write(harness.SCAN_THR_MAX, 0)
    read_counts = []
    for i in range(16):
        await bus.write(harness.SCAN_DWELL, 1 + i)
        await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
        read = 0
        for _ in range(i + 60):  # polls, by count
            status = await bus.read(harness.STATUS)
            if (status >> 11) & 1:
                await bus.read(harness.SCAN_POINT)
                await bus.read(harness.SCAN_COUNT)
                read += 1
            elif (status >> 10) & 1 and read:
                break
        read_counts.append(read)
        await harness.bus_cycles(dut, 5 + i)
    watcher.cancel()
    results.check("crossing.pulse_after_settings", starts == list(range(1, 17)),
                  f"rx_scan's dwell at each scan_start: {starts} (written 1 .. 16 just before each)")
    results.check("crossing.points_once", aligned > 0 and read_counts == [1] * 16,
                  f"points read ready in each scan of one point: {read_counts} (the monitor found aligned "
                  f"{aligned} cycles after the CDR's lock)")
    results.done("crossing")


async def _tm_is(bus: Bus, tm: int) -> bool:
    return (await bus.read(harness.CODES_M)) >> 8 & 127 == tm


async def _errors_are(bus: Bus, count: int) -> bool:
    return await bus.read(harness.PRBS_ERRORS) == count


def bit(word: int, n: int) -> int:
    return (word >> n) & 1


async def watch_locks(dut, count: int) -> tuple[int, int]:
    """Cycles, of `count`, in which the PRBS checker's and the CDR's lock flags were up."""
    prbs = cdr = 0
    for _ in range(count):
        await cycles(dut, 1)
        prbs += int(dut.u_prbs.locked_o.value)
        cdr += int(dut.u_cdr.locked_o.value)
    return prbs, cdr


@cocotb.test()
async def dead_link(dut):
    results = Results()
    link = round_link(PARAMS, np.zeros(len(INPUTS["prbs7"]), dtype=int), seed=21)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"])
    watched = LIMITS["dead_cycles"]
    for label, ctrl in (("prbs7", 0), ("prbs31", harness.PRBS31)):
        await bus.write(harness.CTRL, harness.CDR_EN | ctrl | harness.PRBS_CLEAR)
        prbs_up, cdr_up = await watch_locks(dut, watched)
        status = await bus.read(harness.STATUS)
        errors = await bus.read(harness.PRBS_ERRORS)
        results.check(f"dead_link.{label}", prbs_up == 0 and bit(status, harness.ST_PRBS_LOCKED) == 0,
                      f"checker locked in {prbs_up} of {watched} cycles, STATUS prbs_locked "
                      f"{bit(status, harness.ST_PRBS_LOCKED)}, {errors} errors")
        results.check(f"dead_link.{label}.cdr", taken < 0 and cdr_up == 0 and bit(status, harness.ST_CDR_LOCKED) == 0,
                      f"CDR lock flag after {taken} cycles (-1: none in {LIMITS['lock_cycles']}), up in {cdr_up} "
                      f"of {watched} cycles, STATUS cdr_locked {bit(status, harness.ST_CDR_LOCKED)}")
    status = await bus.read(harness.STATUS)
    results.check("dead_link.align", bit(status, harness.ST_MON_ALIGNED) == 0 and bit(status, harness.ST_MON_MISALIGNED) == 0,
                  f"STATUS mon_aligned {bit(status, harness.ST_MON_ALIGNED)}, mon_misaligned "
                  f"{bit(status, harness.ST_MON_MISALIGNED)} (a dead link decides nothing)")
    results.done("dead_link")


async def watch_checker(dut, record: list) -> None:
    """Each clk125 cycle, read mid-cycle (falling edge): the PRBS checker's input word (valid,
    data), its lock flag and its error count."""
    while True:
        await FallingEdge(dut.clk125_o)
        prbs = dut.u_prbs
        record.append((int(prbs.valid_i.value), int(prbs.data_i.value), int(prbs.locked_o.value),
                       int(prbs.errors_o.value)))


async def zero_run_case(dut, results: Results, slice_: Slice, nibbles: list, length: int) -> None:
    """A run of `length` zeros in the PRBS7 stream of a locked checker, placed ahead by flips
    (tb/zero_run.py), and the checker's flag and count around it (see prbs_zero_run)."""
    drop = LIMITS["zero_run"]
    label = f"prbs_zero_run.{length}"
    try:
        stream = zero_run.stream_bits(nibbles)  # the periods made so far, the next one's included
        origin = len(stream) - 127  # the last period of PRBS7, continued 64 periods ahead
        bits = stream[:origin] + zero_run.prbs7_continue(stream[origin:], 8 * 64)
        start = zero_run.plan_zero_run(bits, 8 * (slice_.period + 4), length, LIMITS["zero_run_errors"])
    except zero_run.ZeroRunError as error:
        results.check(label, False, f"no run placed: {error}")
        return
    replaced = sum(bits[start:start + length])
    for period, field, mask in zero_run.flips(bits, start, length):
        slice_.flip(Flip(period, field, mask))
    record: list = []
    watcher = cocotb.start_soon(watch_checker(dut, record))
    last_period = (start + length) // 8
    await cycles(dut, (last_period - slice_.period) // 2 + LIMITS["zero_run_after_cycles"])
    watcher.cancel()
    valid = [n for n, sample in enumerate(record) if sample[0]]
    words = [record[n][1] for n in valid]
    longest = zero_run.longest_run(words)
    at = zero_run.run_word(words, drop)
    flags = [sample[2] for sample in record]
    errors = record[-1][3] - record[0][3]
    delay = LIMITS["zero_run_drop_cycles"]
    if length < drop:
        results.check(label, longest == length and at < 0 and all(flags) and errors == replaced,
                      f"a run of {longest} zeros placed (asked {length}), replacing {replaced} ones: the checker "
                      f"locked in {sum(flags)} of {len(flags)} cycles around it, {errors} errors counted")
    else:
        word = valid[at] if at >= 0 else -1
        held = word >= 0 and all(flags[:word + delay])
        fell = word >= 0 and word + delay < len(flags) and flags[word + delay] == 0  # then it hunts again
        results.check(label, longest == length and held and fell,
                      f"a run of {longest} zeros placed (asked {length}), replacing {replaced} ones; zero "
                      f"{drop} of the run in the word of cycle {word}: the checker locked through cycle "
                      f"{word + delay - 1} {held}, unlocked at {word + delay} {fell} (lock flags from the "
                      f"word on: {flags[max(word, 0):max(word, 0) + delay + 3]})")


@cocotb.test()
async def prbs_zero_run(dut):
    """The PRBS checker locked on PRBS7, then a run of 30 zeros (held) and of 31 (dropped), then
    the far end dead (all zeros): the CDR's lock flag down (see the module's docstring)."""
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=30)
    nibbles: list[tuple[int, int]] = []  # each period's (D0, D1) as the link made them, before flips
    made_by = link.step

    def step(codes):
        made = made_by(codes)
        nibbles.append((made.d0, made.d1))
        return made

    link.step = step
    slice_, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"])
    locked_at = -1
    for cycle in range(LIMITS["prbs_lock_words"]):
        if int(dut.u_prbs.locked_o.value):
            locked_at = cycle
            break
        await cycles(dut, 1)
    results.check("prbs_zero_run.locked", taken > 0 and locked_at >= 0,
                  f"CDR locked after {taken} cycles, the checker locked {locked_at} cycles after (limit "
                  f"{LIMITS['prbs_lock_words']})")
    for length in (LIMITS["zero_run"] - 1, LIMITS["zero_run"]):
        await zero_run_case(dut, results, slice_, nibbles, length)
        for _ in range(LIMITS["prbs_lock_words"]):  # the hunt again after a drop
            if int(dut.u_prbs.locked_o.value):
                break
            await cycles(dut, 1)
    link.symbols[:] = -1.0  # the far end dead from here on: all zeros
    idle_check(results, "prbs_zero_run.dead_cdr", "all zeros", taken, await lock_after_idle(dut))
    results.done("prbs_zero_run")


async def swapped_case(dut, results: Results, label: str, bits, ctrl: int, seed: int) -> None:
    link = round_link(PARAMS, 1 - np.asarray(bits), seed=seed)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"], ctrl)
    watched = LIMITS["dead_cycles"]
    await bus.write(harness.CTRL, harness.CDR_EN | ctrl | harness.PRBS_CLEAR)
    prbs_up, _ = await watch_locks(dut, watched)
    status = await bus.read(harness.STATUS)
    results.check(f"swapped_pair.{label}.unlocked", taken > 0 and prbs_up == 0 and bit(status, harness.ST_PRBS_LOCKED) == 0,
                  f"CDR locked after {taken} cycles; checker locked in {prbs_up} of {watched} cycles, "
                  f"STATUS prbs_locked {bit(status, harness.ST_PRBS_LOCKED)}")
    invert = harness.CDR_EN | ctrl | harness.PRBS_INVERT
    await bus.write(harness.CTRL, invert)
    lock_words = LIMITS["prbs_lock_words"]
    locked_at = -1
    for cycle in range(lock_words):
        await cycles(dut, 1)
        if int(dut.u_prbs.locked_o.value):
            locked_at = cycle + 1
            break
    ctrl_read = await bus.read(harness.CTRL)
    await bus.write(harness.CTRL, invert | harness.PRBS_CLEAR)
    words = LIMITS["swapped_words"]
    prbs_up, _ = await watch_locks(dut, words)
    errors = await bus.read(harness.PRBS_ERRORS)
    status = await bus.read(harness.STATUS)
    results.check(f"swapped_pair.{label}.inverted", 0 < locked_at and prbs_up == words and errors == 0
                  and bit(status, harness.ST_PRBS_LOCKED) == 1 and ctrl_read & harness.PRBS_INVERT,
                  f"with CTRL {ctrl_read:#06x}: locked after {locked_at} cycles (limit {lock_words}), locked in "
                  f"{prbs_up} of {words} cycles, {errors} errors in {16 * words} bits")


@cocotb.test()
async def swapped_pair(dut):
    results = Results()
    await swapped_case(dut, results, "prbs7", INPUTS["prbs7"], 0, 22)
    await swapped_case(dut, results, "prbs31", INPUTS["prbs31"], harness.PRBS31, 23)
    results.done("swapped_pair")


@cocotb.test()
async def mon_reach(dut):
    results = Results()
    bound = LIMITS["mon_timeout_cycles"]
    for n, (name, params) in enumerate(INPUTS["params_mon"].items()):
        offset = INPUTS["mon_reach"][name]
        link = round_link(params, INPUTS["prbs7"], seed=24 + n)
        _, bus = await start(dut, link)
        link.idle = True
        await bus.write(harness.CTRL, harness.CAL_START)
        busy_at = flag_at = done_at = -1
        for cycle in range(LIMITS["cal_cycles"] + bound[1]):
            await cycles(dut, 1)
            if busy_at < 0 and int(dut.u_cal.busy_o.value):
                busy_at = cycle
            if flag_at < 0 and (int(dut.u_cal.timeout_o.value) >> 4) & 1:
                flag_at = cycle
            if int(dut.u_cal.done_o.value):
                done_at = cycle
                break
        link.idle = False
        await cycles(dut, LIMITS["status_cycles"])
        status = await bus.read(harness.STATUS)
        flags = (status >> 2) & 31
        found = await trims(bus)
        label = f"mon_reach.{name}"
        if name == "calibrates":
            best = best_code(params, "MON")
            results.check(f"{label}.MON", done_at >= 0 and flags == 0 and abs(found["tm"] - best) <= 1,
                          f"MON at {offset * 1e3:+.0f} mV: done after {done_at - busy_at} cycles, time-out flags "
                          f"{flags:05b}, code {found['tm']}, the model's best {best}")
        else:
            best = best_code(params, "MON")
            taken = flag_at - busy_at if flag_at >= 0 and busy_at >= 0 else -1
            results.check(f"{label}.MON", flags == 1 << 4 and bound[0] <= taken <= bound[1]
                          and found["tm"] == best and best in (0, 127),
                          f"MON at {offset * 1e3:+.0f} mV: time-out flag {taken} cycles after the search began "
                          f"(limits {bound[0]} to {bound[1]}), flags {flags:05b}, code {found['tm']} at the end "
                          f"of the range nearest its zero ({best})")
        for trim, sampler in zip(TRIMS[:4], SAMPLERS[:4]):
            best = best_code(params, sampler)
            results.check(f"{label}.{sampler}", abs(found[trim] - best) <= 1, f"code {found[trim]}, the model's best {best}")
    results.done("mon_reach")


async def verdict(dut) -> int:
    """Cycles until rx_mon_align gives a verdict (-1: none within the stated cycles)."""
    for cycle in range(LIMITS["align_cycles"]):
        await cycles(dut, 1)
        if int(dut.u_align.aligned_o.value) or int(dut.u_align.misaligned_o.value):
            return cycle + 1
    return -1


async def one_point(bus: Bus, phase: int, threshold: int) -> None:
    """Set a grid of the one point (phase, threshold), a word's dwell."""
    await write_grid(bus, {"ph_min": phase, "ph_max": phase, "thr_min": threshold, "thr_max": threshold,
                           "ph_step": 1, "thr_step": 1, "dwell": 1})


async def read_point(bus: Bus, polls: int) -> tuple[int, int, int] | None:
    """Poll STATUS for a ready point (at most `polls` reads); returns (phase, threshold, count)."""
    for _ in range(polls):
        status = await bus.read(harness.STATUS)
        if bit(status, harness.ST_POINT):
            point = await bus.read(harness.SCAN_POINT)
            count = await bus.read(harness.SCAN_COUNT)
            return signed(point, 6), signed(point >> 8, 8), count
    return None


@cocotb.test()
async def mon_align(dut):
    results = Results()
    for n, late in enumerate((False, True)):
        label = "mon_align.late" if late else "mon_align.aligned"
        link = round_link(PARAMS, INPUTS["prbs7"], seed=26 + n)
        _, bus = await start(dut, link, mon_late=late)
        await calibrate(dut, bus, link)
        taken = await lock(dut, bus, INPUTS["eye_centre"])
        after = await verdict(dut)
        await cycles(dut, LIMITS["status_cycles"])
        status = await bus.read(harness.STATUS)
        aligned, misaligned = bit(status, harness.ST_MON_ALIGNED), bit(status, harness.ST_MON_MISALIGNED)
        want = (0, 1) if late else (1, 0)
        results.check(f"{label}.flag", taken > 0 and after > 0 and (aligned, misaligned) == want,
                      f"CDR locked after {taken} cycles; verdict {after} cycles later (limit {LIMITS['align_cycles']}): "
                      f"STATUS mon_aligned {aligned}, mon_misaligned {misaligned}, expected {want[0]}, {want[1]}")
        await one_point(bus, 0, 0)
        await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
        busy = 0
        for _ in range(LIMITS["refuse_cycles"]):
            await cycles(dut, 1)
            busy += int(dut.u_scan.busy_o.value)
        status = await bus.read(harness.STATUS)
        refused = bit(status, harness.ST_SCAN_REFUSED)
        if late:
            results.check(f"{label}.scan_refused", busy == 0 and refused == 1 and bit(status, harness.ST_POINT) == 0,
                          f"scan busy in {busy} of {LIMITS['refuse_cycles']} cycles after its start, STATUS "
                          f"scan_refused {refused}, point ready {bit(status, harness.ST_POINT)}")
            cause = await bus.read(harness.SCAN_STATUS) & harness.SCAN_CAUSE_MASK
            results.check(f"{label}.cause", cause == harness.CAUSE_MISALIGNED,
                          f"SCAN_STATUS's cause {cause} (misaligned: {harness.CAUSE_MISALIGNED})")
        else:
            point = await read_point(bus, 64)
            results.check(f"{label}.scan_taken", busy > 0 and refused == 0 and point is not None and point[:2] == (0, 0),
                          f"scan busy in {busy} of {LIMITS['refuse_cycles']} cycles after its start, STATUS "
                          f"scan_refused {refused}, point read {point}")
    # The far end at electrical idle from the CDR's lock on: the samplers decide on noise, the
    # monitor agrees with D0 no better a period away than at its own bit, and nothing is decided.
    link = round_link(PARAMS, INPUTS["prbs7"], seed=28)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"])
    link.idle = True
    flagged = []
    verdict_ = await lock_after_idle(dut, lambda: int(dut.u_align.aligned_o.value) | int(dut.u_align.misaligned_o.value),
                                     flagged)
    status = await bus.read(harness.STATUS)
    results.check("mon_align.idle", taken > 0 and sum(flagged) == 0 and bit(status, harness.ST_MON_ALIGNED) == 0
                  and bit(status, harness.ST_MON_MISALIGNED) == 0,
                  f"CDR locked after {taken} cycles, then the far end idle: a flag up in {sum(flagged)} of "
                  f"{len(flagged)} cycles, STATUS mon_aligned {bit(status, harness.ST_MON_ALIGNED)}, "
                  f"mon_misaligned {bit(status, harness.ST_MON_MISALIGNED)}")
    idle_check(results, "mon_align.idle_cdr", "electrical idle", taken, verdict_)
    results.done("mon_align")


@cocotb.test()
async def cdr_idle(dut):
    """The CDR locked on PRBS7 with samplers of no offset, then the far end at electrical idle
    (see the module's docstring)."""
    results = Results()
    params = INPUTS["params_no_offset"]
    link = round_link(params, INPUTS["prbs7"], seed=31)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    found = await trims(bus)
    taken = await lock(dut, bus, INPUTS["eye_centre"])
    link.idle = True
    best = {trim: best_code(params, name) for trim, name in zip(TRIMS, SAMPLERS)}
    verdict_ = await lock_after_idle(dut)
    results.check("cdr_idle.trims", found == best, f"trims {found}, the model's best {best}")
    idle_check(results, "cdr_idle.cdr", "electrical idle", taken, verdict_)
    results.done("cdr_idle")


async def lock_after_idle(dut, other=None, others: list | None = None) -> dict:
    """The CDR's lock flag after the far end stopped, read mid-cycle (clk125 falling) from now
    until LIMITS['idle_after_cycles'] past the second window judgement (rx_cdr's judge_q; the
    watch ends at three windows and that at most). The window that the first judgement closes
    may hold words from before the stop; the second's is all after it (its first word is at most
    the pipeline's few cycles old at the first). Returns the flag at the start, the cycles to
    each judgement, the cycles the flag was up after the second and the cycle of its last fall.
    `other`, where given, is read each cycle into `others`."""
    window = LIMITS["cdr_window"]
    after = LIMITS["idle_after_cycles"]
    flags, judges = [], []
    while len(flags) < 3 * window + after and (len(judges) < 2 or len(flags) <= judges[1] + after):
        await FallingEdge(dut.clk125_o)
        if int(dut.u_cdr.judge_q.value):
            judges.append(len(flags))
        flags.append(int(dut.u_cdr.locked_o.value))
        if other is not None:
            others.append(other())
    falls = [n for n in range(1, len(flags)) if flags[n - 1] and not flags[n]]
    second = judges[1] if len(judges) >= 2 else -1
    return {"start": flags[0], "judges": judges[:2], "up_after": sum(flags[second + 1:]) if second >= 0 else -1,
            "fall": falls[-1] if falls else -1, "watched": len(flags)}


def idle_check(results: Results, name: str, what: str, taken: int, found: dict) -> None:
    """The CDR's lock flag up when the far end stopped and down from the judgement of the first
    window wholly after the stop on (the second judgement, within two windows and the pipeline)."""
    bound = 2 * LIMITS["cdr_window"] + LIMITS["cdr_pipeline_cycles"]
    judges = found["judges"]
    results.check(name, taken > 0 and found["start"] == 1 and len(judges) == 2 and judges[1] <= bound
                  and found["up_after"] == 0,
                  f"CDR locked after {taken} cycles, its flag {found['start']} when the far end went to {what}; "
                  f"window judgements {judges} cycles after (the second within {bound}), the flag up in "
                  f"{found['up_after']} cycles after the second, last fall at cycle {found['fall']} of {found['watched']}")


@cocotb.test()
async def scan_clamp(dut):
    results = Results()
    link = round_link(PARAMS, INPUTS["prbs7"], seed=29)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken, aligned = await lock_aligned(dut, bus, INPUTS["eye_centre"])
    zero = (await bus.read(harness.MON_ZERO)) & 127
    beyond = LIMITS["clamp_codes"]
    for end, asked, clamped in (("top", 127 - zero + beyond, 127 - zero), ("bottom", -zero - beyond, -zero)):
        await one_point(bus, 0, asked)
        await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
        point = await read_point(bus, 64)
        results.check(f"scan_clamp.{end}", taken > 0 and aligned > 0 and point is not None and point[:2] == (0, clamped),
                      f"a point asked at threshold offset {asked} (trimmed zero {zero}): SCAN_POINT {point}, "
                      f"expected phase 0 and the clamped offset {clamped} (the monitor found aligned {aligned} "
                      f"cycles after the CDR's lock)")
        for _ in range(64):  # the scan returns to its idle phase
            if not int(dut.u_scan.busy_o.value):
                break
            await cycles(dut, 1)
    results.done("scan_clamp")


# ---- STATUS read at every bus cycle, the crossing's synchronisers resolving late ----

ST_CAL_DONE, ST_CAL_BUSY, ST_TIMEOUTS = 0, 1, 2  # STATUS's calibration bits (rtl/rx_regs.sv)


def group_detail(found, label: str, statuses) -> str:
    """A status group's faults in one run (measures.GroupReads): the first reads of each, by
    their index from the run's start, and STATUS there; '' for none."""
    parts = [f"{what} at reads {[(n, f'{statuses[n]:#06x}') for n in where[:2]]}"
             for what, where in (("busy and done both high", found.both_high),
                                 ("both low after a start", found.both_low),
                                 ("done without its flags", found.flags_off)) if where]
    return f"{label}: {', '.join(parts)}" if parts else ""


@cocotb.test()
async def status_coherent(dut):
    """STATUS read at every bus cycle while rx_bus_cdc's synchronisers' first flops resolve a
    cycle late at random (tb/harness.py Metastability; tb/inputs.py STATUS_CASE): calibrations
    with E1 beyond its trim's reach, each timing out, never read done without E1's time-out flag
    (nor with another's), their busy and done never both high nor, from the first start on, both
    low, each seen busy and then done; then scans of two points, the same for the scan's busy
    and done, each point read ready read at once from SCAN_POINT as its grid point, in order,
    and each scan ending done. The model must have made some first flop resolve late."""
    results = Results()
    case = INPUTS["status_case"]
    params = INPUTS["params_out_of_reach"]
    want = 1 << SAMPLERS.index(INPUTS["out_of_reach"])
    link = round_link(params, INPUTS["prbs7"], seed=32)
    _, bus = await start(dut, link)
    model = harness.Metastability(dut, seed=case["seed"] + INPUTS["seed_offset"], chance=case["chance"])
    model.start()
    link.idle = True
    count = LIMITS["timeout_cycles"] + harness.CROSSING_BUS_CYCLES + case["after_bus_cycles"]
    started, faults, runs, details = False, {"both_high": 0, "both_low": 0, "flags_off": 0}, [], []
    for run in range(case["cal_runs"]):
        await bus.write(harness.CTRL, harness.CAL_START)
        statuses = [value for _, value in await bus.read_every_cycle(count, lambda reads: harness.STATUS)]
        found = measures.status_group(statuses, ST_CAL_BUSY, ST_CAL_DONE, started, (ST_TIMEOUTS, 31, want))
        started = started or found.busy_seen
        for key in faults:
            faults[key] += len(getattr(found, key))
        runs.append(found.busy_seen and found.ended and not found.flags_off)
        details.append(group_detail(found, f"run {run}", statuses))
    link.idle = False
    reads = case["cal_runs"] * count
    faulty = "; ".join(detail for detail in details if detail) or "none"
    results.check("status_coherent.cal_done_flags", faults["flags_off"] == 0 and all(runs),
                  f"{faults['flags_off']} of {reads} STATUS reads (one a bus cycle over {case['cal_runs']} "
                  f"timed-out calibrations) show done without E1's time-out flag alone ({want:05b}); each "
                  f"calibration seen busy, then done with its flag: {sum(runs)} of {len(runs)}; runs with a "
                  f"fault: {faulty}")
    results.check("status_coherent.cal_busy_done", faults["both_high"] == 0 and faults["both_low"] == 0,
                  f"busy and done both high in {faults['both_high']}, both low after a start in "
                  f"{faults['both_low']} of {reads} reads")
    # The scan: two points, each read at once when STATUS shows it ready, once the CDR has locked
    # and the alignment check has said aligned (rx_scan refuses a start before it).
    taken, aligned = await lock_aligned(dut, bus, INPUTS["eye_centre"])
    results.check("status_coherent.lock_aligned", taken > 0 and aligned > 0,
                  f"the CDR locked after {taken} cycles and the alignment check said aligned {aligned} cycles later "
                  "(-1: did not), before the scans")
    (ph, thr0), (_, thr1) = case["scan_points"]
    await write_grid(bus, {"ph_min": ph, "ph_max": ph, "thr_min": thr0, "thr_max": thr1, "ph_step": 1,
                           "thr_step": thr1 - thr0, "dwell": 1})

    def follow(reads):
        """STATUS, but SCAN_POINT after a STATUS that shows a point ready, then SCAN_COUNT."""
        if reads and reads[-1][0] == harness.STATUS and bit(reads[-1][1], harness.ST_POINT):
            return harness.SCAN_POINT
        if reads and reads[-1][0] == harness.SCAN_POINT:
            return harness.SCAN_COUNT
        return harness.STATUS

    started, scan_faults, scans = False, {"both_high": 0, "both_low": 0}, []
    faulty, missed, status_reads = [], [], 0
    for run in range(case["scan_runs"]):
        await bus.write(harness.CTRL, harness.SCAN_START)
        read = await bus.read_every_cycle(case["scan_reads"], follow)
        statuses = [value for addr, value in read if addr == harness.STATUS]
        points = [(signed(value, 6), signed(value >> 8, 8)) for addr, value in read if addr == harness.SCAN_POINT]
        status_reads += len(statuses)
        found = measures.status_group(statuses, harness.ST_SCAN_BUSY, harness.ST_SCAN_DONE, started)
        started = started or found.busy_seen
        for key in scan_faults:
            scan_faults[key] += len(getattr(found, key))
        scans.append(found.busy_seen and found.ended and points == [tuple(p) for p in case["scan_points"]])
        if group_detail(found, f"scan {run}", statuses):
            faulty.append(group_detail(found, f"scan {run}", statuses))
        if not scans[-1]:
            missed.append(f"scan {run}: points read {points}, busy seen {found.busy_seen}, ended done {found.ended}")
    model.stop()
    results.check("status_coherent.scan_busy_done", scan_faults["both_high"] == 0 and scan_faults["both_low"] == 0,
                  f"busy and done both high in {scan_faults['both_high']}, both low after a start in "
                  f"{scan_faults['both_low']} of {status_reads} STATUS reads over {case['scan_runs']} scans; "
                  f"scans with a fault: {'; '.join(faulty) or 'none'}")
    results.check("status_coherent.scan_points", all(scans),
                  f"scans seen busy, their points read ready {case['scan_points']} in order, then done: "
                  f"{sum(scans)} of {len(scans)}; {'; '.join(missed) or 'none missed'}")
    results.check("status_coherent.model", model.changed > 0 and sum(model.late.values()) > 0,
                  f"first-flop bits that took a new value at an edge {model.changed}, of which resolved a cycle "
                  f"late {model.late} (synchronisers {', '.join(model.names)})")
    results.done("status_coherent")


# ---- the scan's interlock with the calibration and the alignment check ----

DWELL_STATE = 3  # rx_scan's state_e: Idle, Walk, Settle, Dwell, ..


async def watch_interlock(dut, log: list[dict]) -> None:
    """Each clk125 cycle, read mid-cycle (its falling edge): rx_scan's state, point and grid
    inputs, the monitor's DAC code on the pins, the calibration's start pulse and busy flag,
    the alignment check's flags."""
    while True:
        await FallingEdge(dut.clk125_o)
        scan = dut.u_scan
        log.append({"dwell": int(scan.state_q.value) == DWELL_STATE, "valid": int(scan.valid_i.value),
                    "point": (signed(int(scan.ph_q.value), 6), signed(int(scan.thr_q.value), 8)),
                    "dwell_in": int(scan.dwell_i.value), "tm": int(dut.tm_o.value),
                    "scan_busy": int(scan.busy_o.value), "scan_start": int(dut.scan_start.value),
                    "cal_start": int(dut.cal_start.value), "cal_busy": int(dut.u_cal.busy_o.value),
                    "aligned": int(dut.u_align.aligned_o.value), "misaligned": int(dut.u_align.misaligned_o.value)})


async def read_scan(bus: Bus, grid: dict, after_first=None) -> list[tuple[int, int, int]]:
    """Read a running scan's points as they come, (phase, threshold, count) each, until STATUS
    reads it done with the grid's count read, polling at most (dwell + 40) times a point;
    after_first(), where given, is awaited once the first point has been read."""
    points = len(training.grid_points(grid))
    got: list[tuple[int, int, int]] = []
    for _ in range(points * (grid["dwell"] + 40)):
        status = await bus.read(harness.STATUS)
        if bit(status, harness.ST_POINT):
            point = await bus.read(harness.SCAN_POINT)
            count = await bus.read(harness.SCAN_COUNT)
            got.append((signed(point, 6), signed(point >> 8, 8), count))
            if len(got) == 1 and after_first is not None:
                await after_first()
        elif bit(status, harness.ST_SCAN_DONE) and len(got) >= points:
            break
    return got


def dwell_words(log: list[dict]) -> dict[tuple[int, int], dict]:
    """Per point of a scan's log: the words counted, the monitor's DAC codes on the pins while
    they were, and the scan's dwell input seen meanwhile."""
    found: dict[tuple[int, int], dict] = {}
    for cycle in log:
        if cycle["dwell"]:
            entry = found.setdefault(cycle["point"], {"words": 0, "tm": set(), "dwell_in": set()})
            entry["words"] += cycle["valid"]
            entry["tm"].add(cycle["tm"])
            entry["dwell_in"].add(cycle["dwell_in"])
    return found


async def refused_start(dut, bus: Bus, ctrl: int, log: list[dict]) -> dict:
    """A scan start written (CTRL = ctrl | SCAN_START), watched for LIMITS['refuse_cycles']
    cycles after its write, then read after the crossing's latency: the log's cycles at which
    it reached rx_scan, the cycles the scan was busy, STATUS and SCAN_STATUS."""
    first = len(log)
    await bus.write(harness.CTRL, ctrl | harness.SCAN_START)
    await cycles(dut, LIMITS["refuse_cycles"])
    await harness.crossed(dut)
    status = await bus.read(harness.STATUS)
    scan_status = await bus.read(harness.SCAN_STATUS)
    watched = log[first:]
    return {"arrived": [c for c in watched if c["scan_start"]], "busy": sum(c["scan_busy"] for c in watched),
            "status": status, "scan_status": scan_status}


async def reverdict(dut, flag: str) -> int:
    """Cycles until rx_mon_align's flag (aligned_o or misaligned_o) is up, -1 past the stated
    cycles."""
    for cycle in range(LIMITS["reverdict_cycles"]):
        if int(getattr(dut.u_align, flag).value):
            return cycle
        await cycles(dut, 1)
    return -1


@cocotb.test()
async def scan_interlock(dut):
    """The scan interlocked with the alignment check and the calibration (rtl/rx_scan.sv's
    header), on one link, in turn:
      early         a start right after the CDR's lock, before the alignment check's verdict:
                    refused, cause no verdict (SCAN_STATUS)
      settings      once aligned, a scan of tb/inputs.py's interlock grid, its settings written
                    over after its first point: the points reported are the grid's at its start,
                    in order, each counted over the start's dwell; the write reached rx_scan
                    while it ran; the start taken cleared STATUS's refused and the cause
      done_cleared  the monitor's nibble then slipped a period (the verdict misaligned): a start
                    refused, cause misaligned, and the last scan's scan_done (and any point
                    ready) cleared
      cal_refused   the nibble back in line (aligned), a scan of the grid with a calibration
                    start written after its first point: the calibration never runs, SCAN_STATUS
                    cal_refused, the trims and the trimmed zero unchanged, the scan's points all
                    reported, in order, at the monitor DAC code of the zero plus the point's
                    threshold throughout their words
      during_cal    a calibration (the far end idle), a scan start written while it runs:
                    refused, cause calibration; the calibration start taken cleared cal_refused
    """
    results = Results()
    case = INPUTS["interlock"]
    grid, moved = case["grid"], case["moved"]
    link = round_link(PARAMS, INPUTS["prbs7"], seed=33)
    slice_, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    log: list[dict] = []
    watcher = cocotb.start_soon(watch_interlock(dut, log))
    taken = await lock(dut, bus, INPUTS["eye_centre"])

    # early: the start before any verdict
    await one_point(bus, 0, 0)
    early = await refused_start(dut, bus, harness.CDR_EN, log)
    undecided = [c for c in early["arrived"] if not c["aligned"] and not c["misaligned"]]
    cause = early["scan_status"] & harness.SCAN_CAUSE_MASK
    results.check("scan_interlock.early", taken > 0 and len(early["arrived"]) == 1 and len(undecided) == 1
                  and early["busy"] == 0 and bit(early["status"], harness.ST_SCAN_REFUSED) == 1
                  and cause == harness.CAUSE_NO_VERDICT,
                  f"a start {len(early['arrived'])} time(s) at rx_scan, {len(undecided)} of them with no verdict "
                  f"(CDR locked after {taken} cycles): busy in {early['busy']} cycles, STATUS scan_refused "
                  f"{bit(early['status'], harness.ST_SCAN_REFUSED)}, SCAN_STATUS cause {cause} (no verdict: "
                  f"{harness.CAUSE_NO_VERDICT})")
    if early["busy"]:  # a start taken: its point read, so that the next cases start from idle
        await read_point(bus, 64)

    # settings: written over while the scan runs
    aligned = await verdict(dut)
    aligned = aligned if aligned > 0 and int(dut.u_align.aligned_o.value) else -1
    await write_grid(bus, grid)
    first = len(log)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    got = await read_scan(bus, grid, lambda: write_grid(bus, moved))
    await harness.crossed(dut)
    status = await bus.read(harness.STATUS)
    scan_status = await bus.read(harness.SCAN_STATUS)
    words = dwell_words(log[first:])
    order = training.grid_points(grid)
    reached = [n for n, key in enumerate(order) if moved["dwell"] in words.get(key, {}).get("dwell_in", set())]
    results.check("scan_interlock.settings", aligned > 0 and [g[:2] for g in got] == order
                  and all(words.get(key, {}).get("words") == grid["dwell"] for key in order)
                  and reached and reached[0] < len(order) - 1,
                  f"verdict aligned {aligned} cycles after the early start's watch; points read {[g[:2] for g in got]}, "
                  f"the grid's at the start {order}; words a point {[words.get(k, {}).get('words') for k in order]} "
                  f"(dwell {grid['dwell']} at the start, {moved['dwell']} written after the first point, at rx_scan "
                  f"from point {reached[0] if reached else None} on)")
    results.check("scan_interlock.refusal_cleared", bit(status, harness.ST_SCAN_REFUSED) == 0
                  and scan_status & harness.SCAN_CAUSE_MASK == harness.CAUSE_NONE,
                  f"after a start taken: STATUS scan_refused {bit(status, harness.ST_SCAN_REFUSED)}, SCAN_STATUS "
                  f"cause {scan_status & harness.SCAN_CAUSE_MASK}")

    # done_cleared: a refused start after a scan's end
    done_before = bit(status, harness.ST_SCAN_DONE)
    slice_.mon_late = True
    slipped = await reverdict(dut, "misaligned_o")
    refused = await refused_start(dut, bus, harness.CDR_EN, log)
    slice_.mon_late = False
    cause = refused["scan_status"] & harness.SCAN_CAUSE_MASK
    results.check("scan_interlock.done_cleared", done_before == 1 and slipped >= 0 and refused["busy"] == 0
                  and bit(refused["status"], harness.ST_SCAN_REFUSED) == 1
                  and bit(refused["status"], harness.ST_SCAN_DONE) == 0 and bit(refused["status"], harness.ST_POINT) == 0
                  and cause == harness.CAUSE_MISALIGNED,
                  f"scan_done {done_before} after the scan; the monitor a period late: misaligned {slipped} cycles "
                  f"later; a start: busy in {refused['busy']} cycles, STATUS scan_refused "
                  f"{bit(refused['status'], harness.ST_SCAN_REFUSED)}, scan_done {bit(refused['status'], harness.ST_SCAN_DONE)}, "
                  f"point ready {bit(refused['status'], harness.ST_POINT)}, SCAN_STATUS cause {cause} (misaligned: "
                  f"{harness.CAUSE_MISALIGNED})")

    # cal_refused: a calibration start during a scan
    back = await reverdict(dut, "aligned_o")
    before = await trims(bus)
    await write_grid(bus, grid)
    first = len(log)
    await bus.write(harness.CTRL, harness.CDR_EN | harness.SCAN_START)
    got = await read_scan(bus, grid, lambda: bus.write(harness.CTRL, harness.CDR_EN | harness.CAL_START))
    await harness.crossed(dut)
    scan_status = await bus.read(harness.SCAN_STATUS)
    after = await trims(bus)
    watched = log[first:]
    at_scan = [c for c in watched if c["cal_start"] and c["scan_busy"]]
    cal_busy = sum(c["cal_busy"] for c in watched)
    results.check("scan_interlock.cal_refused", back >= 0 and len(at_scan) == 1 and cal_busy == 0
                  and scan_status & harness.SCAN_CAL_REFUSED,
                  f"aligned again {back} cycles after the nibble slipped back; a calibration start at rx_scan "
                  f"{len(at_scan)} time(s) while it ran: the calibration busy in {cal_busy} cycles, SCAN_STATUS "
                  f"cal_refused {int(bool(scan_status & harness.SCAN_CAL_REFUSED))}")
    words = dwell_words(watched)
    zero = before["tm"]
    astray = {key: sorted(words.get(key, {}).get("tm", set())) for key in order
              if words.get(key, {}).get("tm") != {min(max(zero + key[1], 0), 127)}}
    results.check("scan_interlock.cal_points", [g[:2] for g in got] == order and not astray and after == before,
                  f"points read {[g[:2] for g in got]} (counts {[g[2] for g in got]}), the grid's {order}; points "
                  f"whose words were not all counted at the DAC code zero + threshold: {astray or 'none'}; trims "
                  f"{before} before, {after} after")

    # during_cal: a scan start while the calibration runs
    link.idle = True
    first = len(log)
    await bus.write(harness.CTRL, harness.CAL_START)
    for _ in range(LIMITS["cal_busy_cycles"]):
        if int(dut.u_cal.busy_o.value):
            break
        await cycles(dut, 1)
    during = await refused_start(dut, bus, 0, log)
    for _ in range(LIMITS["cal_cycles"]):
        if int(dut.u_cal.done_o.value):
            break
        await cycles(dut, 1)
    link.idle = False
    await harness.crossed(dut)
    scan_status = await bus.read(harness.SCAN_STATUS)
    watcher.cancel()
    in_cal = [c for c in during["arrived"] if c["cal_busy"]]
    cause = during["scan_status"] & harness.SCAN_CAUSE_MASK
    results.check("scan_interlock.during_cal", len(during["arrived"]) == 1 and len(in_cal) == 1 and during["busy"] == 0
                  and bit(during["status"], harness.ST_SCAN_REFUSED) == 1 and cause == harness.CAUSE_CAL,
                  f"a start {len(during['arrived'])} time(s) at rx_scan, {len(in_cal)} of them with the calibration "
                  f"busy: the scan busy in {during['busy']} cycles, STATUS scan_refused "
                  f"{bit(during['status'], harness.ST_SCAN_REFUSED)}, SCAN_STATUS cause {cause} (calibration: "
                  f"{harness.CAUSE_CAL})")
    started = any(c["cal_busy"] for c in log[first:])
    results.check("scan_interlock.cal_refused_cleared", started and not scan_status & harness.SCAN_CAL_REFUSED,
                  f"a calibration start taken (the calibration busy: {started}): SCAN_STATUS cal_refused "
                  f"{int(bool(scan_status & harness.SCAN_CAL_REFUSED))} after it")
    results.done("scan_interlock")
