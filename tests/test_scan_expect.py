"""tb/scan_expect.py: the width and height that the eye scan reads under noise and jitter, derived,
held to known answers; and the scan on model/nominal.py at its own noise and jitter against that
derivation: one run of the scan in Icarus and one CDR run for the data code's dither (about 50 s
together), in a file of its own so that make test runs it beside the other scan tests.
Units: mV, ps and phase codes in the comparisons.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np
import pytest

from model.nominal import nominal_params
from model.params import CODES, Pulse, Sampler
from prbs import prbs7
from tb import scan_expect, train

BITS = prbs7(127)
STEP_PS = 1000 / 64  # ps a phase code of an ideal table

# The trapezoid: 200 mV, 100 ps ramps (0 -> A over the bit's first 100 ps, A -> 0 over the 100 ps
# after its end): no ISI, v = s_k A on [100, 500] ps after bit k starts, and across a change of
# bit the line v = s_k S (550 ps - x) with S = 2A / 100 ps = 4 mV/ps.
AMPLITUDE = 0.200  # V
RAMP = 100e-12  # s
SLOPE = 2 * AMPLITUDE / RAMP  # V/s
CROSSING = 550e-12  # s after bit k starts: the middle of a change to bit k + 1
DATA_AT = 308e-12  # s after its bit starts: D0's instant (on the flat top)
NOISE = 8e-3  # V rms: S x RJ, so that the jitter's integrand is smooth
RJ = 2e-12  # s rms
MON_OFFSET = 5e-3  # V: the monitor table's threshold at its zero (64), 3.2 mV a code about it


def trapezoid_params(noise: float = NOISE, rj: float = RJ):
    dt = 1e-12
    t = dt * np.arange(601)
    v = AMPLITUDE * np.clip(np.minimum(t / RAMP, (600e-12 - t) / RAMP), 0.0, 1.0)
    mon = Sampler(MON_OFFSET + 3.2e-3 * (np.arange(128) - 64))
    base = nominal_params()
    # D0 at code 0 decides at phase[0] = 0 ns after CKI: t_launch puts that DATA_AT after a bit's start.
    return dataclasses.replace(base, pulse=Pulse(dt=dt, t0=0.0, v=v), samplers={**base.samplers, "MON": mon},
                               t_launch=-DATA_AT, noise=noise, rj=rj)


def phi(x: float) -> float:
    return 0.5 * math.erfc(-x / math.sqrt(2))


def clean_of(q_of) -> float:
    """P_clean of one dwell counted from the bits alone: the 128 bits compared are PRBS7's 127
    and one of them again, each repeated bit with 1/127; q_of(k) the chance for bit k."""
    logs = np.array([math.log1p(-q_of(k)) for k in range(127)])
    return float(np.mean(np.exp(logs.sum() + logs)))


# ---- known answers --------------------------------------------------------------------------

def test_a_point_on_the_flat_top_against_the_gaussian_tail():
    """At offset 0 (308 ps, on the flat top) and threshold offset +56 (5 + 179.2 = 184.2 mV) only
    the ones can differ, each with Phi(-(200 - 184.2) / 8) = Phi(-1.975); at -56 (-174.2 mV)
    only the zeros, Phi(-25.8 / 8). A swapped threshold sign, the table read about its zero
    rather than at its code, or twice the noise each give another answer. Two visits:
    1 - clean^2."""
    points = scan_expect.Points(trapezoid_params(), BITS, np.zeros(20, int), 0)
    up = clean_of(lambda k: phi(-(AMPLITUDE - 0.1842) / NOISE) if BITS[k] else 0.0)
    down = clean_of(lambda k: 0.0 if BITS[k] else phi(-(AMPLITUDE - 0.1742) / NOISE))
    assert points.dirty(0, 56, 64) == pytest.approx(1 - up, abs=1e-6)
    assert points.dirty(0, -56, 64) == pytest.approx(1 - down, abs=1e-6)
    assert points.dirty(0, 56, 64, visits=2) == pytest.approx(1 - up ** 2, abs=1e-6)
    assert 0.2 < 1 - up < 0.99 and 1 - down < 0.2  # the two answers far apart


def test_a_point_at_the_crossing_against_noise_and_jitter_in_quadrature():
    """At offset 15 (308 + 234.4 = 542.4 ps, 7.6 ps before the crossing) and the zero threshold
    (5 mV): a one before a zero differs with Phi((5 mV - S d) / sqrt(noise^2 + S^2 rj^2)), a zero
    before a one with Phi((-5 mV - S d) / ...), d = 7.6 ps, the rest never; with the code
    dithered +1 on every other update the dwell meets d = -8.0 ps (past the crossing) in half
    its words, and the point is surely dirty."""
    points = scan_expect.Points(trapezoid_params(), BITS, np.zeros(20, int), 0)
    d = CROSSING - (DATA_AT + 15 * STEP_PS * 1e-12)
    sigma = math.hypot(NOISE, SLOPE * RJ)

    def q(k: int) -> float:
        if BITS[k] == BITS[(k + 1) % 127]:
            return 0.0
        return phi((MON_OFFSET - SLOPE * d) / sigma) if BITS[k] else phi((-MON_OFFSET - SLOPE * d) / sigma)

    assert points.dirty(15, 0, 64) == pytest.approx(1 - clean_of(q), abs=1e-6)
    assert 0.3 < points.dirty(15, 0, 64) < 0.9
    dithered = scan_expect.Points(trapezoid_params(), BITS, np.arange(40) % 2, 0)
    assert dithered.dirty(15, 0, 64) > 1 - 1e-9


class Stub:
    """Points with given chances of a dirty point: dirty[(offset, threshold offset)], 0 elsewhere."""

    def __init__(self, dirty: dict):
        self.params, self.pid, self.table = nominal_params(), 0, dirty

    def dirty(self, offset, threshold_offset, zero, visits=1):
        return self.table.get((offset, threshold_offset), 0.0)


def edges_row(right: dict, left: dict) -> dict:
    """The zero row: dirty beyond +/-14 codes, the chances given at the offsets named."""
    row = {(o, 0): 1.0 for o in list(range(15, 16)) + list(range(-16, -14))}
    row.update({(o, 0): p for o, p in {**right, **left}.items()})
    return row


def test_width_from_the_walk_of_independent_points():
    """Dirty at 14 with 1/2, at -14 with 1/4, surely beyond: r = 14 or 15, l = -14 or -15, width
    r - l - 1 codes: 27 with 1/8, 28 with 1/2, 29 with 3/8 (mean 28.25); the interval leaving out
    0.3 is [28, 29], 0.2 [27, 29]."""
    read = scan_expect.width_read(Stub(edges_row({14: 0.5}, {-14: 0.25})), 64)
    assert np.allclose(read.values * 32, [27, 28, 29]) and np.allclose(read.probability, [1 / 8, 1 / 2, 3 / 8])
    assert read.mean * 32 == pytest.approx(28.25, abs=1e-9)
    assert [x * 32 for x in read.interval(0.3)] == pytest.approx([28, 29], abs=1e-9)
    assert [x * 32 for x in read.interval(0.2)] == pytest.approx([27, 29], abs=1e-9)


def column(offset: int, top: dict, bottom: dict) -> dict:
    """A column surely dirty from the threshold offsets that top and bottom name as 1.0 outward."""
    out = {}
    for edge, sign in ((top, 1), (bottom, -1)):
        sure = min(abs(t) for t, p in edge.items() if p == 1.0)
        out.update({(offset, sign * t): 1.0 for t in range(sure, 70)})
        out.update({(offset, t): p for t, p in edge.items()})
    return out


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_height_takes_the_larger_column_in_both_orders(order):
    """Column 1 dirty from +10 and -10 (height (9.5 + 9.5) x 3.2 = 60.8 mV), column 2 from +12
    and -10 (67.2 mV): 67.2 mV whichever comes first; a column 3 dirty at +11 with 1/2, else
    from +13, adds 70.4 mV with 1/2 (64 mV with the rest, below column 2's)."""
    table = {**column(1, {10: 1.0}, {-10: 1.0}), **column(2, {12: 1.0}, {-10: 1.0})}
    read = scan_expect.height_read(Stub(table), 64, order)
    assert np.allclose(read.values * 1e3, [67.2]) and read.probability[0] == pytest.approx(1.0)
    table.update(column(3, {11: 0.5, 13: 1.0}, {-10: 1.0}))
    read = scan_expect.height_read(Stub(table), 64, (*order, 3))
    assert np.allclose(read.values * 1e3, [67.2, 70.4]) and np.allclose(read.probability, [0.5, 0.5])


def test_garbled_inputs_fail():
    """Bits of another length or not 0/1, a trace shorter than a dwell, stepping two codes, of
    floats or about another data code (mod 32), a negative noise, a column off the UI, an
    interval leaving out nothing: each raises."""
    params, codes = trapezoid_params(), np.zeros(20, int)
    cases = [(params, BITS[:126], codes, 0), (params, np.full(127, 2), codes, 0), (params, BITS, codes[:15], 0),
             (params, BITS, np.array([0, 2] * 10), 0), (params, BITS, codes + 0.5, 0), (params, BITS, codes + 8, 0),
             (dataclasses.replace(params, noise=-1e-3), BITS, codes, 0), (params, BITS, codes, CODES)]
    for case in cases:
        with pytest.raises((scan_expect.ExpectError, train.ScanError)):
            scan_expect.Points(*case)
    scan_expect.Points(params, BITS, codes + 32, 0)  # a UI away: the same eye
    with pytest.raises(scan_expect.ExpectError):
        scan_expect.height_read(Stub({}), 64, [16])
    with pytest.raises(scan_expect.ExpectError):
        scan_expect.width_read(Stub(edges_row({14: 0.5}, {-14: 0.25})), 64).interval(0.0)


# ---- the scan at model/nominal.py's own noise and jitter ------------------------------------------

# The chance left outside the derived interval: a scan that reads as derived falls outside it at
# most one time in a thousand.
OUTSIDE = 1e-3
DITHER_BITS = 20_000  # bits of the CDR's run whose data codes stand for the dither (1250 updates)


@pytest.fixture(scope="module")
def own(tmp_path_factory):
    params = nominal_params()
    folder = tmp_path_factory.mktemp("scan_own")
    scan = train.scan_eye(params, folder / "scan")
    dither = train.cdr_run(params, 0.0, 0.0, DITHER_BITS, folder / "dither")
    points = scan_expect.Points(params, BITS, dither.trace.code.astype(int), scan.trained.pid)
    return scan, points


def test_scan_width_at_its_own_noise_against_the_derived_reading(own):
    """model/nominal.py as it stands (2.04 mV and 1.5 ps rms): the scan's width within the interval
    of the width that its rule reads (tb/scan_expect.py width_read, the data code's dither from
    the CDR's own run on the same link) that leaves out at most 1e-3 of its chance; the widths
    lie on the code step (1/32 UI), the interval is the detection statistics'."""
    scan, points = own
    low, high = scan_expect.width_read(points, scan.trained.mon_zero).interval(OUTSIDE)
    assert low - 1e-9 <= scan.width <= high + 1e-9


def test_scan_height_at_its_own_noise_against_the_derived_reading(own):
    """The same for the height over the edge stage's columns (height_read), on the DAC's step."""
    scan, points = own
    edges = scan.stages[-2]  # the edge stage's top grid (tb/train.py edge_grids: the last two)
    read = scan_expect.height_read(points, scan.trained.mon_zero, range(edges["ph_min"], edges["ph_max"] + 1))
    low, high = read.interval(OUTSIDE)
    assert low - 1e-9 <= scan.height <= high + 1e-9
