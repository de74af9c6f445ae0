"""What the eye scan on the model reads under noise and jitter: the width and the height that
tb/train.py scan_eye's rule reads, derived from the link's pulse response, noise and random
jitter, the data code's dither while the scan counts, and the scan's dwell and decision rule.
For tests/test_scan_expect.py; importable. Units: s and V in the arguments, UI and V in the results.

A point (phase offset o, threshold offset t) is counted over 16 words (SCAN_DWELL) of 8 monitor
bits, each bit the monitor's decision at one clock edge compared with D0's decision of the
same edge (rx_scan: the data bit of its UI for o in -16 .. 15); it is dirty when any of the 128
differs (read_eye's rule). In word w the monitor's code is m_w = c_w + o (rx_digital: the
monitor's code follows the data code c plus the offset), c_w the data code of that update:
the bang-bang loop keeps moving c while the scan counts, one code each way about its lock
point (rx_cdr's header), so a point's words meet two or three monitor codes.

The monitor's bit at D0's edge n (n after the first, 0 .. 126: PRBS7's 127 bits are all met
once in 127 edges, D0 deciding every other UI) at code m decides
    [v(t_n + dt_m + rj z) + noise y > th]        z, y independent unit Gaussians,
t_n = n 1 ns + phase[c] + aperture D0's instant, dt_m = phase[m] - phase[c] taken the shortest
way round a 1 ns turn, v the link's noiseless waveform (model/link.py voltage), th =
threshold[zero + t] of the monitor's table. D0 decides s_n = sign v(t_n) (its margin there
is tens of noise sigmas; its own errors are not counted). The monitor differs from it with
    q_n(m, th) = E_z Phi(-s_n (v(t_n + dt_m + rj z) - th) / noise)
(Phi the unit normal CDF; z on a grid of Z_STEP over +/-Z_REACH, the normal density's weights;
a noise of 0 takes the sign). The words' bits are consecutive edges: word w of a dwell that
starts at edge n0 holds n0 + 8w + j, j = 0 .. 7 (mod 127), so
    P_clean(o, t | u0, n0) = prod_w prod_j (1 - q_{n0 + 8w + j}(c(u0 + w) + o, th))
over the data code's trace c(u) (one code a 125 MHz update, tb/train.py cdr_run on the same
link at 0 ppm: the loop's own dither, not a stated bound), averaged over the dwell's start u0
(every update of the trace that leaves 16 after it) and its alignment n0 (all 127):
    P_clean(o, t) = mean over u0, n0;   a point read in v visits: P_dirty = 1 - P_clean^v
(visits and points taken independent: a point's words span 16 updates, about three of the
code's runs of about six, and the points that decide an edge are read in different stages).

Width (read_eye): in the zero row, walking right and left from offset 0, r and l the first dirty
offsets (circular over 32), each edge the midpoint of the instants of the last clean and the
first dirty offset; with p_o = P_dirty(o, 0), the points independent,
    P(r, l) = p_r p_l prod_{l < o < r} (1 - p_o)   (r - l < 32),   p_r prod (1 - p_o)   (r - l = 32)
and the width (t_right - t_left) / UI of each pair: the distribution of the width read.
Height: in each column the scan reads at one code (the edge stage's), the top edge is the
first dirty threshold walking up from 1 (the map's rows, at multiples of MAP_THRESHOLD_STEP in
its even columns, read twice: 2 visits), the bottom the same walking down, each at the
midpoint of its last clean and first dirty thresholds; top and bottom independent; the height
read is the largest column's: P(H <= h) = prod_columns P(H_col <= h).
(The edge stage's window, from 4 codes below the map's last clean row, is taken to hold each
edge: below it the chance of a dirty point is nil at the nominal noise.)
An interval of a distribution leaves out at most `outside` / 2 of its probability on each side.

Why bit by bit and not model/eye.py's statistical eye at some error rate: a point meets PRBS7's
127 bits, each once, so the chance that it is dirty is the product over those bits, not a rate
over every pattern of the cursors; and the bang-bang dither, which the statistical eye takes as
a bound (+/- one step, half the time each), moves the monitor with the data code over the words
of a point, so the chance is averaged over the loop's own trace. With no noise or jitter the
derivation still reads the noiseless eye less the dither's span at each edge.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np

from model.link import Link
from model.params import CODES, PERIOD, UI, LinkParams
from tb import measures, train

Z_STEP = 0.1  # unit sigmas: the random jitter's grid
Z_REACH = 6.0  # unit sigmas each way
FAR = 11.5  # noise sigmas past which a decision is taken as sure (Phi(-11.5) < 1e-30)
EDGES = 127  # D0 edges that meet every bit of PRBS7 once
FIRST_EDGE = 100  # clock periods after the far end starts: past the pulse's reach into the bits before


class ExpectError(ValueError):
    """Garbled inputs: bits, a trace, codes or noise that the derivation cannot take."""


@dataclasses.dataclass
class Reading:
    """The distribution of a figure the scan reads: values (ascending) and their probabilities."""
    values: np.ndarray
    probability: np.ndarray

    @property
    def mean(self) -> float:
        return float(np.dot(self.values, self.probability))

    def interval(self, outside: float) -> tuple[float, float]:
        """(low, high): the greatest value below which at most outside / 2 of the probability
        lies, and the least value above which at most outside / 2 lies; [low, high] holds at
        least 1 - outside of it."""
        if not 0 < outside < 1:
            raise ExpectError(f"the probability left outside an interval lies in (0, 1), not {outside!r}")
        below = np.cumsum(self.probability) - self.probability  # P(X < value)
        above = np.cumsum(self.probability[::-1])[::-1] - self.probability  # P(X > value)
        return (float(self.values[below <= outside / 2][-1]), float(self.values[above <= outside / 2][0]))


def _gathered(values, probability) -> Reading:
    """Equal values (to 1e-9 of their scale) merged, ascending; values of no chance left out."""
    values, probability = np.asarray(values, float), np.asarray(probability, float)
    values, probability = values[probability > 0], probability[probability > 0]
    scale = max(float(np.max(np.abs(values))), 1e-30)
    keys = np.round(values / scale * 1e9).astype(np.int64)
    unique, index = np.unique(keys, return_inverse=True)
    merged = np.zeros(len(unique))
    np.add.at(merged, index, probability)
    first = np.array([values[index == i][0] for i in range(len(unique))])
    return Reading(first, merged / merged.sum())


class Points:
    """The mismatch probabilities of the scan's points on one link (see the module)."""

    def __init__(self, params: LinkParams, bits, codes, pid: int):
        bits = np.asarray(bits)
        if bits.ndim != 1 or len(bits) != EDGES or not np.all((bits == 0) | (bits == 1)):
            raise ExpectError(f"the far end's bits must be one PRBS7 period of {EDGES} bits of 0 and 1")
        if not (math.isfinite(params.noise) and params.noise >= 0 and math.isfinite(params.rj) and params.rj >= 0):
            raise ExpectError(f"noise and rj must be finite and >= 0, not {params.noise!r}, {params.rj!r}")
        train.offset_times(params.phase, pid)  # the phase table and the data code checked
        codes = np.asarray(codes)
        if codes.ndim != 1 or len(codes) < train.SCAN_DWELL or not np.issubdtype(codes.dtype, np.integer):
            raise ExpectError(f"the data code's trace must hold at least {train.SCAN_DWELL} integer codes")
        steps = (np.diff(codes) + CODES // 2) % CODES - CODES // 2
        if np.any(np.abs(steps) > 1):
            raise ExpectError("the data code's trace moves more than one code an update")
        # c and c + 32 sample the same eye (D0 and D1 take alternate UIs): the trace is moved by
        # whole UIs to lie about the scan's data code.
        unwrapped = measures.unwrap(codes % CODES)
        mean = float(np.mean(unwrapped))
        self.codes = unwrapped + train.UI_CODES * round((pid - mean) / train.UI_CODES)
        if abs(float(np.mean(self.codes)) - pid) > 2:
            raise ExpectError(f"the trace's data codes (mean {mean:.1f}) are not about the scan's data code {pid} "
                              "(mod 32, within 2 codes)")
        self.params, self.pid = params, pid
        self.link = Link(params, bits)
        self.t_data = (FIRST_EDGE + np.arange(EDGES)) * PERIOD + params.phase[pid] + params.aperture
        self.sign = np.where(self.link.voltage(self.t_data) > 0, 1.0, -1.0)
        z = np.arange(-Z_REACH, Z_REACH + Z_STEP / 2, Z_STEP) if params.rj > 0 else np.zeros(1)
        weight = np.exp(-z * z / 2)
        self.z, self.weight = z, weight / weight.sum()
        self._volts: dict[int, np.ndarray] = {}
        self._clean: dict[tuple[int, float], float] = {}

    def volts(self, m: int) -> np.ndarray:
        """v(t_n + dt_m + rj z) (V), one row an edge n, one column a z."""
        if m not in self._volts:
            move = (self.params.phase[m % CODES] - self.params.phase[self.pid] + PERIOD / 2) % PERIOD - PERIOD / 2
            t = self.t_data[:, None] + move + self.params.rj * self.z[None, :]
            self._volts[m] = self.link.voltage(t.ravel()).reshape(t.shape)
        return self._volts[m]

    def mismatch(self, m: int, th: float) -> np.ndarray:
        """q_n(m, th): the chance that the monitor at code m and threshold th (V) differs from
        D0 at each of the 127 edges."""
        margin = self.sign[:, None] * (self.volts(m) - th)
        if self.params.noise > 0:
            x = margin / (self.params.noise * math.sqrt(2))
            wrong = (x < 0).astype(float)  # beyond FAR sigmas a sure decision: erfc there < 1e-30
            near = np.abs(x) < FAR / math.sqrt(2)
            wrong[near] = 0.5 * _erfc(x[near])
        else:
            wrong = (margin < 0).astype(float) + 0.5 * (margin == 0)
        return wrong @ self.weight

    def clean(self, offset: int, th: float) -> float:
        """P_clean(o, th) of one visit (see the module)."""
        key = (offset, th)
        if key not in self._clean:
            words, bits_a_word = train.SCAN_DWELL, train.MON_BITS_PER_WORD
            ms = np.unique(self.codes) + offset
            logs = {}
            if all(not np.any(self.mismatch(int(m), th) > 1e-30) for m in ms):
                self._clean[key] = 1.0  # no bit within FAR sigmas of a mismatch
                return 1.0
            for m in ms:
                with np.errstate(divide="ignore"):  # a sure mismatch: log 0 = -inf, a clean chance of 0
                    log_clean = np.log1p(-np.minimum(self.mismatch(int(m), th), 1.0))
                ring = np.concatenate([log_clean, log_clean[:bits_a_word]])
                logs[int(m)] = np.array([ring[n:n + bits_a_word].sum() for n in range(EDGES)])  # word from edge n
            table = np.array([logs[int(m)] for m in ms])  # [code index, first edge]
            starts = np.arange(len(self.codes) - words + 1)
            code_index = np.searchsorted(ms, self.codes[starts[:, None] + np.arange(words)[None, :]] + offset)
            first = (np.arange(EDGES)[:, None] + bits_a_word * np.arange(words)[None, :]) % EDGES
            total = table[code_index[:, None, :], first[None, :, :]].sum(axis=2)  # [u0, n0]
            self._clean[key] = float(np.mean(np.exp(total)))
        return self._clean[key]

    def dirty(self, offset: int, threshold_offset: int, zero: int, visits: int = 1) -> float:
        """P_dirty of a point read in `visits` dwells."""
        th = float(self.params.samplers["MON"].threshold[zero + threshold_offset])
        return 1.0 - self.clean(offset, th) ** visits


def _erfc(x: np.ndarray) -> np.ndarray:
    return np.vectorize(math.erfc, otypes=[float])(x)


def width_read(points: Points, zero: int) -> Reading:
    """The distribution of the width (UI) that the scan reads in its zero row (see the module)."""
    p = {o: points.dirty(o, 0, zero) for o in range(train.PHASE_MIN, train.PHASE_MAX + 1)}
    times = train.offset_times(points.params.phase, points.pid)

    def at(o: int) -> float:
        return p[(o - train.PHASE_MIN) % train.UI_CODES + train.PHASE_MIN]

    values, probability = [], []
    for r in range(1, train.UI_CODES):
        for l in range(-1, -train.UI_CODES, -1):
            if r - l > train.UI_CODES:
                continue
            chance = at(r) * (at(l) if r - l < train.UI_CODES else 1.0)
            chance *= math.prod(1.0 - at(o) for o in range(l + 1, r))
            if chance > 0:
                right = 0.5 * (train.row_instant(times, r - 1) + train.row_instant(times, r))
                left = 0.5 * (train.row_instant(times, l + 1) + train.row_instant(times, l))
                values.append((right - left) / UI)
                probability.append(chance)
    if not values:
        raise ExpectError("the zero row is clean everywhere: no width to read")
    return _gathered(values, probability)


def _edge(points: Points, offset: int, zero: int, direction: int) -> Reading:
    """The distribution of one edge of a column (V about the trimmed zero): walking from
    threshold offset `direction` (+1 up, -1 down) to the DAC's end, the first dirty one and the
    one before it (the walk's last clean), at the midpoint of their thresholds."""
    threshold = points.params.samplers["MON"].threshold
    low, high = train._reach(zero)
    even = offset % train.MAP_PHASE_STEP == 0
    values, probability, reach = [], [], 1.0  # reach: the chance that the walk gets to t
    for t in range(direction, (high if direction > 0 else low) + direction, direction):
        visits = 2 if even and t % train.MAP_THRESHOLD_STEP == 0 else 1
        p = points.dirty(offset, t, zero, visits)
        if reach * p > 0:
            values.append(0.5 * (train._volts(threshold, zero, t - direction) + train._volts(threshold, zero, t)))
            probability.append(reach * p)
        reach *= 1.0 - p
        if reach < 1e-15:
            break
    if not values:
        raise ExpectError(f"column {offset} has no dirty threshold within the DAC's reach")
    return _gathered(values, probability)


def height_read(points: Points, zero: int, columns) -> Reading:
    """The distribution of the height (V) that the scan reads over the columns of its edge stage
    (phase offsets, see the module): each column's top less its bottom, the largest column's."""
    columns = list(columns)
    if not columns or any(not train.PHASE_MIN <= c <= train.PHASE_MAX for c in columns):
        raise ExpectError(f"the edge stage's columns must be phase offsets of -16 .. 15, not {columns!r}")
    per_column = []
    for offset in columns:
        top, bottom = _edge(points, offset, zero, +1), _edge(points, offset, zero, -1)
        per_column.append(_gathered((top.values[:, None] - bottom.values[None, :]).ravel(),
                                    (top.probability[:, None] * bottom.probability[None, :]).ravel()))
    values = np.unique(np.concatenate([r.values for r in per_column]))
    cdf = np.ones(len(values))
    for r in per_column:
        cdf *= np.array([r.probability[r.values <= v + 1e-12].sum() for v in values])
    return _gathered(values, np.diff(np.concatenate([[0.0], cdf])))
