"""The stated inputs of the logic's benches: the link's parameters with stated sampler offsets,
the far end's sequences, the model's eye centre and the benches' limits (all by count).

The parameters are model/nominal.py's typical-corner stand-in (no process corner bears on the
logic). Each sampler is given a stated input-referred offset, so that the calibration has a
code to find away from the mid code, in both directions:
  D0 +10 mV, D1 -7 mV, E0 +20 mV, E1 -15 mV, MON +40 mV  (within the trims' reach: sa_dac5
  reaches about +/-51 mV at 3.2 mV a code, sa_dac7 +/-205 mV)
and, for the case where the calibration cannot succeed, E1 at +80 mV, beyond sa_dac5's reach.
The monitor's own reach is held at both ends (MON_REACH): at +120 mV it calibrates (38 steps
down from the mid code, at 3.2 mV a code), at +230 mV, beyond sa_dac7's 204.8 mV below its mid
code, it times out.
The link's seeds and the CDR's starting codes are fixed in round 0, CI's bench (LOGIC_ROUND
unset); a round N > 0 (make sweep-logic) adds 100 N to every seed and N to every starting code.
"""

from __future__ import annotations

import copy
import os
import sys
from pathlib import Path

import numpy as np

from model.nominal import nominal_params
from model.params import CODES, LinkParams, Sampler

OFFSETS = {"D0": 10e-3, "D1": -7e-3, "E0": 20e-3, "E1": -15e-3, "MON": 40e-3}  # V
OUT_OF_REACH = ("E1", 80e-3)  # V: beyond the 5-bit trim's +/-51 mV
# V, the monitor's offset: within sa_dac7's reach (37.5 codes below the mid code: more steps
# than the 32 at which a time-out counter one bit narrower, its compare cut to 7 bits, 159 to
# 31, would stop), and beyond it (71.9 codes below, past code 0).
MON_REACH = {"calibrates": 120e-3, "times_out": 230e-3}

LIMITS = {
    "cal_cycles": 1500,      # calibration done within (160 steps of 9 cycles: 1440)
    "timeout_cycles": 400,   # a 40-step time-out within (40 steps of 9 cycles: 360)
    "lock_cycles": 1500,     # CDR lock flag within (12 us; two 256-update windows and the pull-in)
    "centre_cycles": 256,    # the data code averaged over, after lock
    "centre_codes": 4,       # data code within this of the model's eye centre (1/8 UI)
    "prbs_words": 1000,      # 16,000 bits without a PRBS7 error after each lock
    "flip_fields": ["d0", "d1", "d0", "d1", "d0", "d1", "d0", "d1", "d0", "d1"],  # 10 errors injected
    "flip_spacing": 50,      # CK250 periods between injected errors
    "scan_grid_steps": 1,    # scan edges within one grid step of the model's
    # The monitor's time-out (rx_offset_cal: 160 steps of 9 cycles, 8 settling and one word),
    # cycles from its search's first busy cycle to its time-out flag: 1440, one step either way.
    # A counter one bit narrower stops at step 32 (288 cycles) or never: outside both ends.
    "mon_timeout_cycles": [1431, 1449],
    "dead_cycles": 2000,     # cycles a dead link is watched for a lock (CDR: lock_cycles; checker: 4 words)
    "swapped_words": 1000,   # 16,000 bits without an error once the polarity bit is set
    "prbs_lock_words": 16,   # the checker locked within, after a restart (the history re-seeded, 5 clean words, its pipeline)
    "status_cycles": 16,     # cycles a flag has stood when STATUS is read after it (its snapshot: 12 or fewer)
    # rx_mon_align's verdict after the CDR's lock flag: 110 cycles from its conditions' first
    # (its header: the conditions' register 1, settling 40, 4 windows of 16 words, the pipeline
    # 5), with room for the bus's reads of STATUS.
    "align_cycles": 160,
    "refuse_cycles": 64,     # cycles a refused scan is watched for not starting
    "clamp_codes": 5,        # the scan's points this far beyond the DAC's top and bottom codes
    # rx_prbs_check's drop on a run of zeros: neither sequence holds more than 30 (PRBS31's
    # longest), so 31 consecutive received zeros drop the lock, counted bit by bit across the
    # words: on the word that holds the 31st zero, whose stages 1 to 3 (three cycles) then clear
    # locked_o, and a run of 30 bounded by ones leaves it locked. The run is placed with at most
    # 7 of its replaced ones in any word (the checker drops its lock on a word of 8 mismatches).
    "zero_run": 31,
    "zero_run_errors": 7,
    "zero_run_drop_cycles": 3,
    "zero_run_after_cycles": 64,  # cycles watched after the run's last period
    # rx_cdr's lock flag after the far end stops: judged over windows of 256 updates (one a
    # cycle); the second judgement after the stop closes a window that holds only words after it,
    # less the few in the pipeline (the link's next period, the gearbox, the detector's stages:
    # 8 cycles at most), so the flag is down by then and stays down; watched 64 cycles after it.
    "cdr_window": 256,
    "cdr_pipeline_cycles": 8,
    "idle_after_cycles": 64,
    # rx_mon_align's verdict turned by the monitor's nibble slipping (or slipping back) while
    # the check runs: the window under way (16 words) and four more (64), the pipeline (5),
    # with room for the bus's reads.
    "reverdict_cycles": 320,
    "cal_busy_cycles": 64,   # a calibration start written: rx_offset_cal busy within (a pulse's 12 L + 9 B)
}
# STATUS read at every bus cycle (tb/cocotb_logic.py status_coherent), with the first flops of
# rx_bus_cdc's synchronisers resolving a cycle late at random (tb/harness.py Metastability:
# each bit that takes a new value at an edge, with the chance below, the model's seed plus the
# round's offset): cal_runs calibrations with E1 beyond its trim's reach (each timing out), read
# from the write of its start through the time-out's stated cycles, the crossing's 40 bus
# cycles and after_bus_cycles more; then scan_runs scans of two points (phase 0, threshold
# offsets 0 and 4, a word's dwell), each read for scan_reads bus cycles from its start (a point
# ready read at once: SCAN_POINT, then SCAN_COUNT, in the next two cycles).
STATUS_CASE = {"chance": 0.5, "seed": 7, "cal_runs": 16, "after_bus_cycles": 64, "scan_runs": 4,
               "scan_reads": 300, "scan_points": [(0, 0), (0, 4)]}
# The scan's grid: phase offsets -16 .. 14 codes in steps of 2 (the UI about the data code),
# threshold offsets -52 .. 72 DAC codes in steps of 4 (about -166 to +230 mV about the trimmed
# zero, 52 with MON's +40 mV: the DAC's reach); the dwell in words (128 monitor bits: every UI
# position of PRBS7's 127, at the monitor's even UIs, once).
SCAN_GRID = {"ph_min": -16, "ph_max": 14, "ph_step": 2, "thr_min": -52, "thr_max": 72, "thr_step": 4,
             "dwell": 16}
# The interlock's case (tb/cocotb_logic.py scan_interlock): a scan of 9 points about the eye's
# centre (phase offsets -2, 0, 2 codes, threshold offsets -8, 0, 8 DAC codes, 4 words a point),
# and the settings written while it runs, each field unlike the grid's; both maxima below every
# point of the grid, so that a scan that read them live would end at the point under way (and
# the cases after it start from a scan ended, as with the settings latched).
INTERLOCK = {"grid": {"ph_min": -2, "ph_max": 2, "ph_step": 2, "thr_min": -8, "thr_max": 8, "thr_step": 8,
                      "dwell": 4},
             "moved": {"ph_min": 10, "ph_max": -16, "ph_step": 1, "thr_min": 20, "thr_max": -16, "thr_step": 1,
                       "dwell": 2}}


# ---- the rounds of the logic bench (tb/run_logic.py; make sweep-logic runs rounds 1 .. N) ----
# Round 0, CI's: the link's fixed seeds 11 .. 33 (tb/cocotb_logic.py, one a link) and cdr_lock's
# starting data codes 0, 8, .., 56. Round N: each seed plus SEED_STEP N (no two rounds share a
# seed while the fixed ones span fewer than SEED_STEP), each starting code plus N (mod 64), so
# that rounds 0 .. 7 start the CDR from every code once.
SEED_STEP = 100
START_CODES = tuple(range(0, CODES, 8))


def logic_round(environ=os.environ) -> int:
    """The round that LOGIC_ROUND names (a whole number), 0 where it is unset."""
    text = environ.get("LOGIC_ROUND", "")
    if not text:
        return 0
    if not text.isdigit():
        raise ValueError(f"LOGIC_ROUND is {text!r}, not a whole number")
    return int(text)


def round_inputs(round_: int) -> dict:
    """The round's offset of the link seeds and its starting codes of cdr_lock."""
    if round_ < 0:
        raise ValueError(f"no round {round_}")
    return {"round": round_, "seed_offset": SEED_STEP * round_,
            "start_codes": [(code + round_) % CODES for code in START_CODES]}


def with_offsets(params: LinkParams, offsets: dict[str, float]) -> LinkParams:
    """A copy of params whose samplers' thresholds carry these input-referred offsets (V)."""
    params = copy.deepcopy(params)
    for name, offset in offsets.items():
        params.samplers[name] = Sampler(threshold=np.asarray(params.samplers[name].threshold) + offset)
    return params


def mon_params(base: LinkParams) -> dict[str, LinkParams]:
    """The bench's parameters with the monitor at each of MON_REACH's offsets instead of its
    stated one."""
    return {name: with_offsets(base, {"MON": offset - OFFSETS["MON"]}) for name, offset in MON_REACH.items()}


def no_offset_params() -> LinkParams:
    """The stand-in parameters with no sampler offset (every trim's best code its mid code): at
    electrical idle each sampler then decides ones and zeros alike, so the CDR's votes are
    balanced there (tb/cocotb_logic.py cdr_idle)."""
    return nominal_params()


def bench_params() -> tuple[LinkParams, LinkParams]:
    """The bench's parameters, and those of the case where calibration cannot succeed."""
    base = with_offsets(nominal_params(), OFFSETS)
    name, offset = OUT_OF_REACH
    return base, with_offsets(base, {name: offset - OFFSETS[name]})


# ---- the CDR through a frequency offset (tb/cocotb_logic.py cdr_ppm) ----
# From a standing start (the loop closed with its integral word at 0, at the phase the link has
# drifted to during the calibration) the far end runs +700 and -700 ppm fast. CDR_FREQ is read
# over the bus each 2 updates (a read takes two clk125 cycles); its target is the word that
# tracks the offset, -ppm * 1e-6 * 16 UI * 32 codes * 2^16 (tb/cdr_model.py ppm_units: -23,488
# at +700 ppm; 33.55 units a ppm), and it is judged by the mean of consecutive reads, so that
# its dither (the integral path steps ki = 1.9 ppm a vote; 4.2 ppm rms at +/-700 ppm in the
# model: tb/cdr_model.py dither_ppm over the last 1024 updates of a 4096-update run from the eye
# centre) is averaged out:
#   reach   the first update at which the mean of the last 32 reads (64 updates) lies within
#           10 ppm of the target, within the window `reach` below
#   freq    the mean of the last 512 reads (1024 updates) of the run within 10 ppm
#   hold    then 1024 updates more with PRBS7 counted: the lock flag read high every 16 updates,
#           the checker locked and no error
# The window comes from the loop's equations (tb/cdr_model.py: the RTL's arithmetic, pipeline
# and gains; the detector a sign over the UI, no noise) at the register block's gains (kp 16384,
# ki 64), over 16 start phases 2 codes apart and both offsets: the reach at ki is 1024 .. 1186
# updates, at 2 ki 292 .. 594, at ki / 2 2154 .. 2352. Each end of the window is the geometric
# mean of the neighbouring extremes (sqrt(594 * 1024) = 780, sqrt(1186 * 2154) = 1598), so a
# loop whose integral gain is doubled reaches the target too early and one whose gain is halved
# too late, and the RTL's detector (noise, inter-symbol interference, words of few transitions)
# may move the reach by a factor of about 1.3 either way before the case fails.
PPM_CASE = {
    "ppms": (700.0, -700.0),
    "tolerance_ppm": 10.0,
    "read_updates": 2,
    "mean_reads": 32,
    "run_updates": 4096,
    "settled_reads": 512,
    "hold_updates": 1024,
    "status_every": 16,
}


def ppm_reach_window(kp: int = 16384, ki: int = 64, case: dict = PPM_CASE, phases: int = 16) -> tuple[int, int]:
    """The window of updates within which the loop's equations (tb/cdr_model.py) reach the
    target at ki, between those at 2 ki and ki / 2 (see above), over `phases` start phases."""
    tb = str(Path(__file__).resolve().parent)
    if tb not in sys.path:
        sys.path.insert(0, tb)
    import cdr_model  # noqa: E402  tb/cdr_model.py

    def reaches(gain: int) -> list[int]:
        found = []
        for ppm in case["ppms"]:
            target = cdr_model.ppm_units(ppm)
            tolerance = case["tolerance_ppm"] * abs(cdr_model.ppm_units(1.0))
            for n in range(phases):
                start = -cdr_model.UI_CODES / 2 + n * cdr_model.UI_CODES / phases
                run = cdr_model.run(ppm, case["run_updates"], kp=kp, ki=gain, start_error=start)
                reads = cdr_model.readings(run.freq, case["read_updates"])
                found.append(cdr_model.reach(reads, target, tolerance, case["mean_reads"], case["read_updates"]))
        if min(found) < 0:
            raise ValueError(f"the loop's equations do not reach the target within {case['run_updates']} updates at ki {gain}")
        return found

    nominal, double, half = reaches(ki), reaches(2 * ki), reaches(ki // 2)
    low = int(round((max(double) * min(nominal)) ** 0.5))
    high = int(round((max(nominal) * min(half)) ** 0.5))
    if not max(double) < low <= min(nominal) <= max(nominal) <= high < min(half):
        raise ValueError(f"the reaches at 2 ki, ki and ki / 2 overlap: {double}, {nominal}, {half}")
    return low, high
