"""The logic bench's cocotb tests: rx_digital in Icarus with its loops closed around the link
(model/link.py). Run by tb/run_logic.py, which states the inputs (LinkParams, offsets, limits)
and counts the failed checks. Each test resets the logic and starts its own link.

Checks (each named in the results; the limits come from the inputs, stated in tb/inputs.py):
  registers   every control register written with two patterns and read back; status
              registers against the signals they report
  calibration each sampler's trim within one code of the model's best code, done, no time-out
  cal_timeout one sampler's offset beyond its trim's reach: its time-out flag within the stated
              cycles, its code at the end of the range, the other four calibrated
  cdr_lock    from data codes 0, 8, .., 56: locked within the stated cycles, the data code within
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
"""

from __future__ import annotations

import cocotb
import numpy as np

import cdr_model
import harness
from harness import Bus, Flip, Results, Slice, cycles, reset, signed
from measures import circular_mean, code_distance, scan_edges
from model.link import Link
from model.params import CODES, PERIOD

INPUTS = harness.load_inputs()
PARAMS = INPUTS["params"]
LIMITS = INPUTS["limits"]
TRIMS = ("td0", "td1", "te0", "te1", "tm")
SAMPLERS = ("D0", "D1", "E0", "E1", "MON")
WALK_CYCLES = 40  # the farthest code is 32 steps away


def best_code(params, name: str) -> int:
    """The code that puts the sampler's threshold nearest zero."""
    return int(np.argmin(np.abs(params.samplers[name].threshold)))


async def start(dut, link: Link) -> tuple[Slice, Bus]:
    dut.rst_ni.value = 0
    bus = Bus(dut)
    slice_ = Slice(dut, link)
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
    link = Link(PARAMS, INPUTS["prbs7"], seed=11)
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
    link = Link(PARAMS, INPUTS["prbs7"], seed=12)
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
    link = Link(params, INPUTS["prbs7"], seed=13)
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
    link = Link(PARAMS, INPUTS["prbs7"], seed=14)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    centre = INPUTS["eye_centre"]
    for code in range(0, CODES, 8):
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
    link = Link(PARAMS, bits, seed=seed)
    slice_, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"], ctrl)
    await cycles(dut, 64)
    await bus.write(harness.CTRL, harness.CDR_EN | ctrl | harness.PRBS_CLEAR)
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
        link = Link(PARAMS, INPUTS["prbs7"], ppm=ppm, seed=18 + n)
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
    link = Link(PARAMS, INPUTS["prbs7"], seed=17)
    _, bus = await start(dut, link)
    await calibrate(dut, bus, link)
    taken = await lock(dut, bus, INPUTS["eye_centre"])
    grid = INPUTS["scan_grid"]
    await bus.write(harness.SCAN_PH, (grid["ph_min"] & 63) | (grid["ph_max"] & 63) << 8)
    await bus.write(harness.SCAN_THR_MIN, grid["thr_min"] & 255)
    await bus.write(harness.SCAN_THR_MAX, grid["thr_max"] & 255)
    await bus.write(harness.SCAN_STEP, grid["ph_step"] | grid["thr_step"] << 8)
    await bus.write(harness.SCAN_DWELL, grid["dwell"])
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
    results.check("scan.points", taken > 0 and len(counts) == points,
                  f"{len(counts)} points read of {points} (CDR locked after {taken} cycles)")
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
