"""The codes that the logic settles on around the model, and the CDR's run through a frequency
offset and a drift ramp: rx_digital in Icarus around the bit-level link (model/link.py) of the
given LinkParams. For the lane and model benches; importable.

  train(params, folder) -> Trained
      calibration first, with the far end at electrical idle, then the CDR closed from code 0
      on PRBS7 (benches/lib/prbs.py, its stated seed) until its lock flag, and 256 cycles more;
      the codes, trims and the monitor's trimmed zero read from the registers.
  cdr_run(params, ppm, ramp_s, bits, folder, trace_png=None, sj_pp=0, sj_freq=0, seed=1) -> CdrRun
      the same bring-up, then `bits` bits (200,000 bits = 100 us) with the far end `ppm` fast,
      a drift ramp of ramp_s (s) over the run and sinusoidal jitter of sj_pp UI peak-to-peak at
      sj_freq (Hz) from the run's start (model/link.py's j(t)), one record each 125 MHz update
      (16 UI); seed: the link's noise generator's.

A slip is either a slip of the data code, or a PRBS error burst (tb/measures.py):
  - the data code, unwrapped, is held against the eye centre's track, which starts at the code
    at the run's start and follows the far end (earlier by t ppm 1e-6, later by the ramp and
    by the SJ, (sj_pp UI / 2) sin(2 pi sj_freq t)), one code 15.625 ps: a slip is each change
    of floor((code - track) / 32 + 1/2), a whole UI gained or lost;
  - a burst is a run of updates in which the PRBS7 checker's count rose or it was not locked,
    ending after 64 clean updates.
slips = code slips + bursts (a code slip that breaks the data counts twice: either one fails).
SI units (s) in the arguments; the trace's times are s from the run's start.

  scan_eye(params, folder, trained=None) -> ScanEye
      the same bring-up, then rx_scan run through its registers with PRBS7 flowing and the CDR
      closed, over the grid its docstring states; returns the map (mismatches a point, and the monitor bits
      compared a point) and the scan's eye read off it (see scan_eye's docstring).
"""

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _path in (ROOT, ROOT / "tb", ROOT / "benches" / "lib"):
    if str(_path) not in sys.path:
        sys.path.insert(0, str(_path))

import measures  # noqa: E402
import sim  # noqa: E402
from model.params import CODES, PERIOD, UI, LinkParams  # noqa: E402
from prbs import prbs7  # noqa: E402

CAL_CYCLES = 1500  # calibration done within (160 monitor steps of 9 cycles: 1440)
LOCK_CYCLES = 1500  # the CDR's lock flag within (12 us)
UPDATE = 8e-9  # s, one 125 MHz update
FREQ_UNIT = 2.0 ** -16  # codes an update, the frequency word's LSB (rtl/rx_cdr.sv)


class TrainError(RuntimeError):
    """The logic could not be run around the model."""


@dataclasses.dataclass
class Trained:
    pid: int  # data interpolator code
    pie: int  # edge interpolator code (pid + 16 mod 64)
    pim: int  # monitor interpolator code
    td0: int  # trims (16 = none)
    td1: int
    te0: int
    te1: int
    tm: int  # the monitor's DAC code (its trimmed zero plus the idle threshold offset 0)
    mon_zero: int  # the monitor's trimmed zero
    locked: bool  # the CDR's lock flag when read
    cycles: int  # 125 MHz cycles from the CDR's enable to its lock flag (-1: none)
    cal_done: bool
    timeouts: int  # calibration time-out flags, bit 0 D0 .. bit 4 MON


@dataclasses.dataclass
class Trace:
    t: np.ndarray  # s from the run's start, one an update
    code: np.ndarray  # the data code, unwrapped (codes)
    freq: np.ndarray  # the frequency word (codes an update)
    track: np.ndarray  # the eye centre's track (codes)


@dataclasses.dataclass
class CdrRun:
    slips: int  # code slips + PRBS error bursts
    bits: int  # bits run
    trace: Trace
    code_slips: int
    error_bursts: int
    locked: bool  # the CDR locked before the run
    lock_cycles: int


def _inputs(params: LinkParams, **more) -> dict:
    return {"params": params, "prbs7": prbs7(127), "cal_cycles": CAL_CYCLES,
            "lock_cycles": LOCK_CYCLES, "ui": UI, **more}


def train(params: LinkParams, folder) -> Trained:
    """Run calibration and CDR lock in Icarus around the link of params (see the module)."""
    folder = Path(folder)
    try:
        recorded = sim.simulate(folder, "cocotb_train", _inputs(params), testcase="train", expect=["train"])
    except sim.SimError as error:
        raise TrainError(str(error)) from None
    if "codes" not in recorded.values:
        raise TrainError(f"the training run stopped before its end; see {folder}")
    c = recorded.values["codes"]
    return Trained(pid=c["pid"], pie=c["pie"], pim=c["pim"], td0=c["td0"], td1=c["td1"], te0=c["te0"],
                   te1=c["te1"], tm=c["tm"], mon_zero=c["mon_zero"], locked=c["locked"] and c["lock_cycles"] > 0,
                   cycles=c["lock_cycles"], cal_done=c["cal_done"], timeouts=c["timeouts"])


def _check_sj(sj_pp, sj_freq) -> None:
    """A garbled SJ raises TrainError: an amplitude (UI pp) and a frequency (Hz), finite and not
    negative, the frequency positive where the amplitude is."""
    numbers = all(isinstance(x, (int, float, np.integer, np.floating)) and not isinstance(x, bool)
                  for x in (sj_pp, sj_freq))
    if not numbers or not (np.isfinite(sj_pp) and np.isfinite(sj_freq) and sj_pp >= 0 and sj_freq >= 0) \
            or (sj_pp > 0 and sj_freq == 0):
        raise TrainError(f"a garbled SJ: {sj_pp!r} UI pp at {sj_freq!r} Hz (finite, not negative, a "
                         "frequency above 0 with an amplitude)")


def cdr_run(params: LinkParams, ppm: float, ramp_s: float, bits: int, folder, trace_png=None,
            sj_pp: float = 0.0, sj_freq: float = 0.0, seed: int = 1) -> CdrRun:
    """The CDR's run through ppm, a drift ramp of ramp_s (s) and SJ of sj_pp UI pp at sj_freq
    (Hz) over `bits` bits, the link's noise from `seed` (see the module)."""
    if bits < 16 * 64:
        raise TrainError(f"a CDR run needs at least 1024 bits, not {bits}")
    _check_sj(sj_pp, sj_freq)
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool) or seed < 0:
        raise TrainError(f"the link's seed must be an integer >= 0, not {seed!r}")
    folder = Path(folder)
    more = {"ppm": ppm, "ramp_s": ramp_s, "bits": bits, "sj_pp": float(sj_pp), "sj_freq": float(sj_freq),
            "seed": seed}
    try:
        recorded = sim.simulate(folder, "cocotb_train", _inputs(params, **more), testcase="cdr_run",
                                expect=["cdr_run"])
    except sim.SimError as error:
        raise TrainError(str(error)) from None
    if "run" not in recorded.values:
        raise TrainError(f"the CDR run stopped before its end; see {folder}")
    r = recorded.values["run"]
    code = measures.unwrap(r["code"])
    t = UPDATE * np.arange(1, len(code) + 1)
    track = measures.centre_track(t, float(code[0]), ppm, ramp_s, bits * UI, sj_pp, sj_freq)
    slips_code = measures.code_slips(code, track)
    bursts = measures.error_bursts(r["errors"], r["locked"])
    trace = Trace(t=t, code=code, freq=np.asarray(r["freq"]) * FREQ_UNIT, track=track)
    if trace_png:
        plot_trace(trace, ppm, ramp_s, bits, Path(trace_png))
    return CdrRun(slips=slips_code + bursts, bits=bits, trace=trace, code_slips=slips_code,
                  error_bursts=bursts, locked=r["lock_cycles"] > 0, lock_cycles=r["lock_cycles"])


def plot_trace(trace: Trace, ppm: float, ramp_s: float, bits: int, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    top.plot(trace.t * 1e6, trace.code, label="data code (unwrapped)")
    top.plot(trace.t * 1e6, trace.track, "--", label="eye centre's track")
    top.set_ylabel("code (15.6 ps)")
    top.legend(loc="best")
    # A code more an update is the far end slower by CODE_STEP / UPDATE: -freq * that, in ppm.
    bottom.plot(trace.t * 1e6, -trace.freq * measures.CODE_STEP / UPDATE * 1e6)
    bottom.set_ylabel("frequency word (far end, ppm)")
    bottom.set_xlabel("time from the run's start (us)")
    fig.suptitle(f"rx_cdr in Icarus on the model: {ppm:+g} ppm, ramp {ramp_s * 1e12:g} ps, {bits} bits "
                 "(generated by tb/train.py cdr_run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ---- the eye scan ---------------------------------------------------------------------------

SCAN_DWELL = 16  # words a point (rx_scan's SCAN_DWELL): 128 monitor bits, every UI of PRBS7's 127 once
MON_BITS_PER_WORD = 8  # monitor bits a 125 MHz word (one a 1 ns clock period)
PHASE_MIN, PHASE_MAX = -16, 15  # phase offsets (codes) of one UI about the data code (rx_scan)
UI_CODES = 32  # phase codes a UI (the eye repeats every 32 codes)
DAC_TOP = 127  # the monitor DAC's top code (sa_dac7)
MAP_PHASE_STEP = 2  # codes: the map's phase columns
MAP_THRESHOLD_STEP = 4  # DAC codes: the map's threshold rows
EDGE_COLUMNS = 2  # phase codes either side of the map's best column, at one code, for the edges
EDGE_MARGIN = 4  # DAC codes that an edge window reaches past the map's last clean and first dirty rows


class ScanError(TrainError):
    """A scan that could not be run or read: garbled inputs or map, an eye beyond its grid."""


@dataclasses.dataclass
class Column:
    """One phase column of a map: its edges about the trimmed zero (V), None where the scan
    found none, and the threshold offsets (DAC codes) that each edge lies between."""
    phase: int  # phase offset (codes)
    top: float | None  # V: midpoint of the thresholds of the last clean and first dirty code above 0
    bottom: float | None  # V: the same below 0
    top_codes: tuple[int, int] | None  # (last clean, first dirty)
    bottom_codes: tuple[int, int] | None  # (last clean, first dirty)

    @property
    def height(self) -> float | None:
        """V: top - bottom, None where an edge is missing; 0 where the zero itself is dirty."""
        if self.top_codes == (None, 0):
            return 0.0
        return None if self.top is None or self.bottom is None else self.top - self.bottom

    @property
    def gap(self) -> int | None:
        """DAC codes between the clean and dirty codes of the coarser edge (1: resolved to a code)."""
        if self.top_codes is None or self.bottom_codes is None or self.top_codes[0] is None:
            return None
        return max(self.top_codes[1] - self.top_codes[0], self.bottom_codes[0] - self.bottom_codes[1])


@dataclasses.dataclass
class EyeRead:
    """The scan's eye read off a map (read_eye)."""
    height: float  # V, at best_phase
    best_phase: int  # phase offset (codes) of the largest height
    top: float  # V about the trimmed zero, at best_phase
    bottom: float  # V
    width: float  # UI, at the trimmed zero
    left: float  # s: the left edge at the trimmed zero, after the data phase
    right: float  # s: the right edge
    heights: dict[int, float]  # V: the height of each column whose edges are resolved


@dataclasses.dataclass
class ScanEye:
    """The eye scan on the model (scan_eye): the map, and the eye read off it."""
    height: float  # V: span of clean thresholds at the phase where it is largest
    width: float  # UI: span of clean phases at the trimmed zero
    best_phase: int  # phase offset (codes, against the data code) of the height
    top: float  # V about the trimmed zero: threshold[zero + k] - threshold[zero]
    bottom: float  # V
    left: float  # s after the data phase (negative: before it)
    right: float  # s
    heights: dict[int, float]  # V, each column with both edges resolved to one DAC code
    counts: dict[tuple[int, int], int]  # mismatches at (phase offset, threshold offset)
    bits: dict[tuple[int, int], int]  # monitor bits compared there (dwell_bits a visit)
    dwell_bits: int  # monitor bits a point a visit
    stages: list[dict]  # the grids that rx_scan ran, in order
    trained: Trained  # the codes of the scan's own bring-up
    locked_after: bool  # the CDR's lock flag after the scan (always True: a scan without it raises)


def grid_points(grid: dict) -> list[tuple[int, int]]:
    """The points of a grid in rx_scan's order: phase the outer loop, threshold the inner, each
    from its min by its step up to its max (a step of 0 taken as 1)."""
    ph_step, thr_step = max(grid["ph_step"], 1), max(grid["thr_step"], 1)
    return [(p, t) for p in range(grid["ph_min"], grid["ph_max"] + 1, ph_step)
            for t in range(grid["thr_min"], grid["thr_max"] + 1, thr_step)]


def _reach(zero: int) -> tuple[int, int]:
    """The threshold offsets (DAC codes) that the monitor's DAC reaches about its trimmed zero."""
    if not isinstance(zero, (int, np.integer)) or not 0 <= zero <= DAC_TOP:
        raise ScanError(f"the monitor's trimmed zero {zero!r} is not a code of 0..{DAC_TOP}")
    return -int(zero), DAC_TOP - int(zero)


def map_grids(zero: int, dwell: int = SCAN_DWELL) -> list[dict]:
    """The first stage: the map (phase offsets -16 .. 14 in steps of 2, threshold offsets at
    every multiple of 4 that the DAC reaches about its trimmed zero), the row at the trimmed
    zero at the odd phase offsets -15 .. 15 (with the map's even ones: every code), and the
    map's phases at the DAC's two end codes where they are not multiples of 4 (so that an edge
    between the last row of 4 and the DAC's end is found)."""
    low, high = _reach(zero)
    step = MAP_THRESHOLD_STEP
    grids = [{"ph_min": PHASE_MIN, "ph_max": PHASE_MAX - 1, "ph_step": MAP_PHASE_STEP,
              "thr_min": -(-low // step) * step, "thr_max": (high // step) * step, "thr_step": step, "dwell": dwell},
             {"ph_min": PHASE_MIN + 1, "ph_max": PHASE_MAX, "ph_step": MAP_PHASE_STEP,
              "thr_min": 0, "thr_max": 0, "thr_step": 1, "dwell": dwell}]
    for end in (high, low):
        if end % step:
            grids.append({"ph_min": PHASE_MIN, "ph_max": PHASE_MAX - 1, "ph_step": MAP_PHASE_STEP,
                          "thr_min": end, "thr_max": end, "thr_step": 1, "dwell": dwell})
    return grids


def merge(points) -> tuple[dict[tuple[int, int], int], dict[tuple[int, int], int]]:
    """Points [phase, threshold, count] as read (a point may be read in more than one stage)
    into counts (mismatches summed) and visits a point. A garbled point raises ScanError."""
    counts: dict[tuple[int, int], int] = {}
    visits: dict[tuple[int, int], int] = {}
    for point in points:
        if (len(point) != 3 or not all(isinstance(x, (int, np.integer)) and not isinstance(x, bool) for x in point)
                or not -32 <= point[0] <= 31 or not -128 <= point[1] <= 127 or point[2] < 0):
            raise ScanError(f"a garbled scan point {point!r}: not [phase -32..31, threshold -128..127, count >= 0]")
        key = (int(point[0]), int(point[1]))
        counts[key] = counts.get(key, 0) + int(point[2])
        visits[key] = visits.get(key, 0) + 1
    return counts, visits


def _volts(threshold: np.ndarray, zero: int, offset: int) -> float:
    """V: threshold[zero + offset] - threshold[zero]."""
    return float(threshold[zero + offset] - threshold[zero])


def _check_threshold(threshold) -> np.ndarray:
    threshold = np.asarray(threshold, float)
    if threshold.shape != (DAC_TOP + 1,) or not np.all(np.isfinite(threshold)) or not np.all(np.diff(threshold) > 0):
        raise ScanError(f"the monitor's threshold table must hold {DAC_TOP + 1} finite thresholds rising with the code")
    return threshold


def column(counts: dict[tuple[int, int], int], phase: int, threshold, zero: int) -> Column:
    """The edges of one phase column: walking up from threshold offset 0 over the thresholds
    measured in the column, the top edge lies between the last clean one (no mismatch) and the
    first dirty one, taken at the midpoint of their thresholds (V about the trimmed zero); the
    bottom edge the same walking down. A dirty zero gives top_codes (None, 0) and no edges."""
    threshold = _check_threshold(threshold)
    low, high = _reach(zero)
    offsets = sorted(t for p, t in counts if p == phase)
    if 0 not in offsets:
        raise ScanError(f"the map has no point at phase {phase} and the trimmed zero")
    if any(not low <= t <= high for t in offsets):
        raise ScanError(f"the map's column {phase} holds thresholds beyond the DAC's reach {low}..{high}")
    if counts[(phase, 0)] > 0:
        return Column(phase, None, None, (None, 0), (None, 0))

    def walk(order: list[int]) -> tuple[int, int] | None:
        last = 0
        for t in order:
            if counts[(phase, t)] > 0:
                return last, t
            last = t
        return None

    up = walk([t for t in offsets if t > 0])
    down = walk([t for t in reversed(offsets) if t < 0])
    def edge(pair: tuple[int, int] | None) -> float | None:
        return None if pair is None else 0.5 * (_volts(threshold, zero, pair[0]) + _volts(threshold, zero, pair[1]))

    return Column(phase, edge(up), edge(down), up, down)


def _best(heights: dict[int, float]) -> int:
    """The phase of the largest height; among equal ones the middle of them in phase order."""
    top = max(heights.values())
    tied = sorted(p for p, h in heights.items() if h == top)
    return tied[(len(tied) - 1) // 2]


def _columns(counts, threshold, zero, resolution: int) -> dict[int, Column]:
    """The columns whose both edges lie within `resolution` DAC codes (gap <= resolution)."""
    found = {}
    for phase in sorted({p for p, _ in counts}):
        col = column(counts, phase, threshold, zero)
        if col.gap is not None and col.gap <= resolution:
            found[phase] = col
    return found


def edge_grids(counts: dict[tuple[int, int], int], threshold, zero: int, dwell: int = SCAN_DWELL) -> list[dict]:
    """The third stage, from the map: at the map's best column (the largest height with both
    edges found at its own step) and EDGE_COLUMNS phase codes either side at one code, every
    threshold offset from EDGE_MARGIN codes below the map's last clean row to EDGE_MARGIN above
    its first dirty one, at one code, at the top edge and at the bottom edge."""
    low, high = _reach(zero)
    cols = _columns(counts, threshold, zero, MAP_THRESHOLD_STEP)
    if not cols:
        raise ScanError("no column of the map has both edges within the monitor DAC's reach "
                        f"({low}..{high} codes about its zero): the eye is taller than the scan can reach, or shut")
    best = _best({p: c.height for p, c in cols.items()})
    c = cols[best]
    ph_min, ph_max = max(best - EDGE_COLUMNS, PHASE_MIN), min(best + EDGE_COLUMNS, PHASE_MAX)
    top_lo, top_hi = max(c.top_codes[0] - EDGE_MARGIN, 1), min(c.top_codes[1] + EDGE_MARGIN, high)
    bot_lo, bot_hi = max(c.bottom_codes[1] - EDGE_MARGIN, low), min(c.bottom_codes[0] + EDGE_MARGIN, -1)
    return [{"ph_min": ph_min, "ph_max": ph_max, "ph_step": 1, "thr_min": top_lo, "thr_max": top_hi, "thr_step": 1,
             "dwell": dwell},
            {"ph_min": ph_min, "ph_max": ph_max, "ph_step": 1, "thr_min": bot_lo, "thr_max": bot_hi, "thr_step": 1,
             "dwell": dwell}]


def offset_times(phase, pid: int) -> np.ndarray:
    """s: the instant of each phase offset -16 .. 15 (index o + 16) after the data code's,
    phase[(pid + o) mod 64] - phase[pid] taken the shortest way round a 1 ns turn."""
    phase = np.asarray(phase, float)
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise ScanError(f"the phase table must hold {CODES} finite phases")
    if not isinstance(pid, (int, np.integer)) or not 0 <= pid < CODES:
        raise ScanError(f"the data code {pid!r} is not a code of 0..{CODES - 1}")
    o = np.arange(PHASE_MIN, PHASE_MAX + 1)
    return (phase[(pid + o) % CODES] - phase[pid] + PERIOD / 2) % PERIOD - PERIOD / 2


def row_instant(times: np.ndarray, o: int) -> float:
    """s: the instant of phase offset o of the row walked circularly (offset_times's instant of
    the offset o wraps to in -16 .. 15, a UI added for each turn of 32 codes past the row's ends)."""
    wrapped = (o - PHASE_MIN) % UI_CODES + PHASE_MIN
    return float(times[wrapped - PHASE_MIN]) + (o - wrapped) // UI_CODES * UI


def read_eye(counts: dict[tuple[int, int], int], threshold, zero: int, phase, pid: int,
             resolution: int = 1) -> EyeRead:
    """The scan's eye read off a map of counts at (phase offset, threshold offset).

    Height: in every phase column whose two edges (Column) each lie between a clean and a
    dirty threshold at most `resolution` DAC codes apart, top - bottom, each edge the midpoint
    of those two thresholds, in V from the monitor's table: threshold[zero + k] - threshold[zero];
    the height is the largest of them (among equal ones the middle in phase).
    Width: in the row at the trimmed zero (every phase offset -16 .. 15 measured), walking
    right and left from offset 0 (the data code), circularly over one UI (offset o + 32 is the
    same place in the next UI, o - 32 in the previous), to the first dirty offset each way;
    each edge the midpoint of the instants (offset_times, a UI added or taken past the row's
    ends) of the last clean and the first dirty offset; width = (right - left) / UI.
    A map without such a column, a dirty or missing zero, or a row with no dirty offset raises."""
    threshold = _check_threshold(threshold)
    times = offset_times(phase, pid)
    for key, count in counts.items():
        if (not isinstance(count, (int, np.integer)) or isinstance(count, bool) or count < 0 or len(key) != 2):
            raise ScanError(f"a garbled map entry {key!r}: {count!r}")
    cols = _columns(counts, threshold, zero, resolution)
    if not cols:
        raise ScanError(f"no phase column of the map has both edges resolved to {resolution} DAC code(s)")
    heights = {p: c.height for p, c in cols.items()}
    best = _best(heights)
    missing = [o for o in range(PHASE_MIN, PHASE_MAX + 1) if (o, 0) not in counts]
    if missing:
        raise ScanError(f"the row at the trimmed zero lacks the phase offsets {missing[:6]}")
    if counts[(0, 0)] > 0:
        raise ScanError("the eye is closed at the data code and the trimmed zero")

    def dirty(o: int) -> bool:
        return counts[((o - PHASE_MIN) % UI_CODES + PHASE_MIN, 0)] > 0

    right = next((o for o in range(1, UI_CODES) if dirty(o)), None)
    left = next((o for o in range(-1, -UI_CODES, -1) if dirty(o)), None)
    if right is None or left is None:
        raise ScanError("the row at the trimmed zero has no mismatch within a UI: no edge to take the width from")
    t_right = 0.5 * (row_instant(times, right - 1) + row_instant(times, right))
    t_left = 0.5 * (row_instant(times, left + 1) + row_instant(times, left))
    return EyeRead(height=heights[best], best_phase=best, top=cols[best].top, bottom=cols[best].bottom,
                   width=(t_right - t_left) / UI, left=t_left, right=t_right, heights=heights)


def bring_up_differs(codes: dict, trained: dict | None) -> str:
    """'' when the codes read after a bring-up (cocotb_train read_codes) agree with a training
    (a Trained as a dict): the same trims and monitor zero, and the data code within 2 codes of
    its (mod 32: the CDR dithers a code each way); else what differs."""
    if trained is None:
        return ""
    names = [name for name in ("td0", "td1", "te0", "te1", "mon_zero") if codes[name] != trained[name]]
    if not names and measures.code_distance(codes["pid"], trained["pid"]) <= 2:
        return ""
    return (f"the scan's bring-up settled elsewhere than the training given: data code {codes['pid']} against "
            f"{trained['pid']}; trims or zero differing: {', '.join(names) or 'none'}")


def _check_params(params: LinkParams) -> None:
    if "MON" not in params.samplers:
        raise ScanError("the parameters lack the monitor sampler MON")
    _check_threshold(params.samplers["MON"].threshold)
    offset_times(params.phase, 0)


def scan_eye(params: LinkParams, folder, trained: Trained | None = None) -> ScanEye:
    """The eye scan on the model: rx_digital in Icarus around the link of params (model/link.py),
    calibrated with the far end idle and the CDR closed as train() does (from code 0, or from
    trained.pid when trained is given; the scan's calibration must then find trained's trims
    and monitor zero, and its CDR settle within 2 codes of trained.pid, or ScanError), then
    rx_scan run through its registers with PRBS7 flowing and the CDR closed, in three stages:
      map     phase offsets -16 .. 14 in steps of 2 codes (1/16 UI) against the data code, and
              threshold offsets about the monitor's trimmed zero at every multiple of 4 DAC
              codes that its DAC reaches (0 .. 127 in all: -64 .. 60 at a zero of 64), and at
              the DAC's two end codes (+63 at a zero of 64);
      row     the trimmed zero (offset 0) at the odd phase offsets -15 .. 15: with the map's,
              every phase code of the UI;
      edges   at the map's best column and 2 phase codes either side, every threshold offset
              from 4 codes below the map's last clean row to 4 above its first dirty one, at
              the top edge and at the bottom edge (edge_grids);
    the dwell 16 words a point (SCAN_DWELL), 128 monitor bits, each compared with the data bit
    of its UI (rx_scan): every UI position of PRBS7's 127 once a visit.
    Height: a threshold is clean at a point with no mismatch; in each column, walking up and
    down from the trimmed zero, an edge lies between the last clean threshold and the first
    dirty one and is taken at the midpoint of their thresholds, in V from the monitor's table
    (threshold[zero + k] - threshold[zero]); the height is top - bottom at the phase where it is
    largest, among the columns whose two edges are resolved to one DAC code (those of the edge
    stage). Width: at the trimmed zero, the span of clean phase offsets about the data code,
    its edges at the midpoints of the instants of the last clean and first dirty offsets, from
    the phase table (params.phase, at the data code read after lock), in UI (read_eye).
    The counts are summed where a point is read in two stages (bits then counts both visits).
    The scan reaches what the monitor's DAC reaches about its trimmed zero (at a zero of 64 and
    3.2 mV a code: -204.8 to +201.6 mV); an edge beyond it is not measured but refused.
    Raises ScanError when the inputs are garbled, the logic does not train or lock, the CDR's
    lock flag is down after the scan, a stage reads other points than its grid, an edge lies
    beyond the DAC's reach or the row at the zero has none."""
    _check_params(params)
    folder = Path(folder)
    more = {"scan_dwell": SCAN_DWELL, "start_code": trained.pid if trained is not None else 0,
            "trained": None if trained is None else dataclasses.asdict(trained)}
    try:
        recorded = sim.simulate(folder, "cocotb_train", _inputs(params, **more), testcase="scan_eye",
                                expect=["scan_eye"])
    except sim.SimError as error:
        raise ScanError(str(error)) from None
    if "scan" not in recorded.values or "codes" not in recorded.values:
        raise ScanError(f"the scan's run stopped before its end; see {folder}")
    c, scan = recorded.values["codes"], recorded.values["scan"]
    got = Trained(pid=c["pid"], pie=c["pie"], pim=c["pim"], td0=c["td0"], td1=c["td1"], te0=c["te0"],
                  te1=c["te1"], tm=c["tm"], mon_zero=c["mon_zero"], locked=c["locked"] and c["lock_cycles"] > 0,
                  cycles=c["lock_cycles"], cal_done=c["cal_done"], timeouts=c["timeouts"])
    if scan["stopped"]:
        raise ScanError(f"the scan stopped: {scan['stopped']}; see {folder}")
    differs = bring_up_differs(c, more["trained"])
    if differs:
        raise ScanError(differs)
    # The stages and the points read must be those that the map gives (the same rules here).
    stages = map_grids(got.mon_zero, SCAN_DWELL)
    first = sum(len(grid_points(grid)) for grid in stages)
    stages += edge_grids(merge(scan["points"][:first])[0], params.samplers["MON"].threshold, got.mon_zero, SCAN_DWELL)
    expected = [point for grid in stages for point in grid_points(grid)]
    read = [(p[0], p[1]) for p in scan["points"]]
    if read != expected or scan["stages"] != stages:
        raise ScanError(f"the scan read {len(read)} points over {len(scan['stages'])} stages, not the "
                        f"{len(expected)} of its {len(stages)} grids in order; see {folder}")
    if not recorded.values["codes_after"]["locked"]:
        raise ScanError(f"the CDR's lock flag was down after the scan; see {folder}")
    counts, visits = merge(scan["points"])
    dwell_bits = SCAN_DWELL * MON_BITS_PER_WORD
    eye = read_eye(counts, params.samplers["MON"].threshold, got.mon_zero, params.phase, got.pid)
    return ScanEye(height=eye.height, width=eye.width, best_phase=eye.best_phase, top=eye.top, bottom=eye.bottom,
                   left=eye.left, right=eye.right, heights=eye.heights, counts=counts,
                   bits={key: n * dwell_bits for key, n in visits.items()}, dwell_bits=dwell_bits,
                   stages=scan["stages"], trained=got, locked_after=True)
