"""The bit-level link (model/link.py) against pulses whose bits and timing are known in closed form.

Synthetic parameters, stated here: an ideal phase table (15.625 ps a code, code 0 at CKI's
rise), no aperture, t_launch = 100 ps, ideal DACs (3.2 mV a code about the mid code), and
either a rectangular pulse (0.1 V for one UI from its start: v(t) = 0.1 s_k through bit k's
whole UI) or a triangular one (0 to 0.1 V at 1 UI and back to 0 at 2 UI: no ISI at the peak).
"""

import numpy as np
import pytest

from model.link import Codes, Link, LinkError, eye_centre
from model.params import CODES, PERIOD, UI, LinkParams, Pulse, Sampler

T_LAUNCH = 100e-12  # s
DT = 5e-12  # s
STEP = PERIOD / CODES


def ideal_dac(codes: int) -> Sampler:
    return Sampler(threshold=(np.arange(codes) - codes // 2) * 3.2e-3)


def params(pulse: Pulse, noise: float = 0.0, rj: float = 0.0) -> LinkParams:
    return LinkParams(pulse=pulse, phase=np.arange(CODES) * STEP,
                      samplers={"D0": ideal_dac(32), "D1": ideal_dac(32), "E0": ideal_dac(32),
                                "E1": ideal_dac(32), "MON": ideal_dac(128)},
                      t_launch=T_LAUNCH, aperture=0.0, noise=noise, rj=rj)


def rect() -> Pulse:
    n = int(round(UI / DT))
    return Pulse(dt=DT, t0=0.0, v=np.concatenate([np.full(n, 0.1), [0.1, 0.0, 0.0]]))


def triangle() -> Pulse:
    t = DT * np.arange(int(round(2 * UI / DT)) + 1)
    return Pulse(dt=DT, t0=0.0, v=0.1 * (1 - np.abs(t - UI) / UI))


BITS = np.random.default_rng(5).integers(0, 2, 1000)


def nibble_bits(value: int) -> list[int]:
    return [(value >> k) & 1 for k in range(4)]


def test_known_pulse_gives_known_bits():
    """Code 16 puts D0 at 250 ps + j ns, 0.3 UI into bit 2j (t_launch 100 ps); D1 500 ps later in
    bit 2j + 1; the edge code 32 puts E0 at 500 ps + j ns, 0.8 UI into bit 2j; MON at 16 = D0."""
    link = Link(params(rect()), BITS)
    for n in range(40):
        got = link.step(Codes(16, 32, 16))
        j = 4 * n + np.arange(4)
        assert nibble_bits(got.d0) == list(BITS[2 * j])
        assert nibble_bits(got.d1) == list(BITS[2 * j + 1])
        assert nibble_bits(got.e0) == list(BITS[2 * j])
        assert nibble_bits(got.e1) == list(BITS[2 * j + 1])
        assert nibble_bits(got.mon) == list(BITS[2 * j])


def test_threshold_sign_and_code():
    """A bit is v > threshold[code]: D0's code 31 (+48 mV) still passes 0.1 V ones; with a
    +120 mV offset on D0 every decision is 0, with -120 mV every one is 1."""
    base = params(rect())
    link = Link(base, BITS)
    assert nibble_bits(link.step(Codes(16, 32, 16, td0=31)).d0) == list(BITS[2 * np.arange(4)])
    for offset, expected in ((0.12, 0), (-0.12, 15)):
        shifted = params(rect())
        shifted.samplers["D0"] = Sampler(threshold=ideal_dac(32).threshold + offset)
        link = Link(shifted, BITS)
        assert all(link.step(Codes(16, 32, 16)).d0 == expected for _ in range(10))


def test_ui_follows_the_phase_both_ways():
    """Walking the data code from 16 up to 48 (+500 ps) moves D0 to bit 2j + 1; walking it down
    through 0 to 48 (-500 ps, one turn less) moves it to bit 2j - 1."""
    for path, shift in ((range(16, 49), +1), ([*range(16, -1, -1), *range(63, 47, -1)], -1)):
        link = Link(params(rect()), BITS)
        for code in path:
            link.step(Codes(code, (code + 16) % 64, code))
        n = link.period
        got = link.step(Codes(48, 0, 48))
        j = 4 * n + np.arange(4)
        assert nibble_bits(got.d0) == list(BITS[(2 * j + shift) % len(BITS)])


def first_crossing(link: Link, t_from: float, t_to: float) -> float:
    """The first sign change of v between t_from and t_to, on a 0.1 ps grid."""
    t = np.arange(t_from, t_to, 0.1e-12)
    v = link.voltage(t)
    index = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    assert len(index), "no crossing"
    return float(t[index[0] + 1])


ALTERNATING = np.arange(2000) % 2  # every bit boundary a sign change


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_ppm_moves_the_bits(ppm):
    """Bit k starts at t_launch + k UI / (1 + ppm 1e-6): at k = 700, +1000 ppm puts its edge
    350 ps earlier (0.7 UI, so no other edge lies within 100 ps), -1000 ppm later, to 1 ps."""
    link = Link(params(rect()), ALTERNATING, ppm=ppm)
    k = 700
    expected = T_LAUNCH + k * UI / (1 + ppm * 1e-6)
    assert abs(T_LAUNCH + k * UI - expected) * 1e12 == pytest.approx(350 / (1 + ppm * 1e-6), abs=0.01)
    found = first_crossing(link, expected - 100e-12, expected + 100e-12)
    assert found * 1e12 == pytest.approx(expected * 1e12, abs=1.0)
    assert np.sign(T_LAUNCH + k * UI - found) == np.sign(ppm)  # faster far end: earlier bits


def test_drift_delays_the_data():
    """A drift of +200 ps over a 10 us run delays the data by 100 ps at 5 us, 200 ps after it."""
    link = Link(params(rect()), np.arange(40000) % 2, drift=200e-12, run=10e-6)
    for k, delay in ((10000, 100e-12), (30000, 200e-12)):
        edge = T_LAUNCH + k * UI
        found = first_crossing(link, edge + delay - 40e-12, edge + delay + 40e-12)
        assert (found - edge) * 1e12 == pytest.approx(delay * 1e12, abs=1.0)
    assert link.delay(20e-6) == pytest.approx(200e-12, abs=0)
    assert link.delay(-1.0) == 0.0


def test_idle_is_silent():
    """At electrical idle v = 0: a threshold just above zero gives zeros, just below ones."""
    shifted = params(rect())
    shifted.samplers["D0"] = Sampler(threshold=ideal_dac(32).threshold + 1e-3)
    shifted.samplers["D1"] = Sampler(threshold=ideal_dac(32).threshold - 1e-3)
    link = Link(shifted, BITS, idle=True)
    assert np.all(link.voltage(np.linspace(0, 1e-6, 101)) == 0)
    got = [link.step(Codes(16, 32, 16)) for _ in range(8)]
    assert all(n.d0 == 0 and n.d1 == 15 for n in got)


def test_noise_is_seeded():
    """Noise at idle with zero thresholds: about half ones, the same for a seed, not for another."""
    def run(seed):
        link = Link(params(rect(), noise=1e-3), BITS, seed=seed, idle=True)
        return [link.step(Codes(16, 32, 16)).d0 for _ in range(200)]
    first, again, other = run(3), run(3), run(4)
    assert first == again and first != other
    ones = sum(bin(v).count("1") for v in first)
    assert 300 < ones < 500  # of 800


def test_eye_centre_of_a_triangle():
    """The triangle's peaks lie at t_launch + UI + k UI, 100 ps mod UI, code 6.4; the eye is open
    over the whole UI but its edges, so its centre is within one code of 6.4 (mod 32)."""
    found = eye_centre(params(triangle()), BITS[:127])
    assert abs(found.code - 6.4) <= 1.0
    assert found.open_codes >= 30
    moved = params(triangle())
    moved.t_launch = T_LAUNCH + 8 * STEP  # 125 ps later: 8 codes later
    assert (eye_centre(moved, BITS[:127]).code - found.code) % 32 == 8


@pytest.mark.parametrize("bad", [
    {"bits": [0, 1, 2]}, {"bits": []}, {"phase": np.arange(63) * STEP},
    {"drop": "MON"}, {"d0_codes": 31}, {"run": 0.0},
])
def test_garbled_inputs_fail(bad):
    p = params(rect())
    if "phase" in bad:
        p.phase = bad["phase"]
    if "drop" in bad:
        del p.samplers[bad["drop"]]
    if "d0_codes" in bad:
        p.samplers["D0"] = ideal_dac(bad["d0_codes"])
    with pytest.raises(LinkError):
        Link(p, bad.get("bits", BITS), run=bad.get("run", 100e-6))


@pytest.mark.parametrize("codes", [Codes(64, 16, 0), Codes(0, -1, 0), Codes(0, 16, 0, td0=32),
                                   Codes(0, 16, 0, tm=128), Codes(0.5, 16, 0)])
def test_codes_out_of_range_fail(codes):
    link = Link(params(rect()), BITS)
    with pytest.raises(LinkError):
        link.step(codes)


def test_closed_eye_fails():
    """An eye with no open code (every pulse's peak buried by a larger post-cursor) is refused."""
    t = DT * np.arange(int(round(3 * UI / DT)) + 1)
    v = 0.1 * np.clip(1 - np.abs(t - UI) / UI, 0, None) - 0.3 * np.clip(1 - np.abs(t - 2 * UI) / UI, 0, None)
    with pytest.raises(LinkError):
        eye_centre(params(Pulse(dt=DT, t0=0.0, v=v)), BITS[:127])


# ---- the logic benches' measurements (tb/measures.py) -------------------------------------

import sys  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measures  # noqa: E402


def test_circular_mean_and_distance():
    """Codes 30, 31, 0, 1 (mod 32) average to 31.5, not 15.5; 2 and 30 are 4 codes apart both
    ways round; an empty list fails."""
    assert measures.circular_mean([30, 31, 32, 33]) == pytest.approx(31.5, abs=1e-9)
    assert measures.circular_mean([62, 63, 0, 1]) == pytest.approx(31.5, abs=1e-9)
    assert measures.code_distance(2, 30) == pytest.approx(4, abs=0)
    assert measures.code_distance(30, 2) == pytest.approx(4, abs=0)
    assert measures.code_distance(16 + 32, 16) == 0
    with pytest.raises(ValueError):
        measures.circular_mean([])


def test_unwrap_and_code_slips():
    """A code that climbs 0..63 and on through 0 again unwraps to 0..80; against a flat track
    it slips once past 16 codes (round((c - 0) / 32) goes 0 -> 1 at 16) and again at 48, 80."""
    codes = [*range(64), *range(17)]
    u = measures.unwrap(codes)
    assert list(u) == list(range(81))
    assert list(measures.unwrap([3, 2, 1, 0, 63, 62])) == [3, 2, 1, 0, -1, -2]
    assert measures.code_slips(u, np.zeros(len(u))) == 3  # at 16, 48, 80
    assert measures.code_slips(u, u.astype(float)) == 0  # a code on its track never slips
    with pytest.raises(ValueError):
        measures.unwrap([])


def test_centre_track_sign_and_size():
    """+300 ppm over 100 us: bits earlier by 30 ns, -1920 codes; a +20 ps ramp adds 1.28 codes
    at its end, half at its middle."""
    t = np.array([0.0, 50e-6, 100e-6])
    track = measures.centre_track(t, 10.0, 300.0, 0.0, 100e-6)
    assert track == pytest.approx([10.0, 10.0 - 960.0, 10.0 - 1920.0], abs=1e-6)
    ramp = measures.centre_track(t, 0.0, 0.0, 20e-12, 100e-6)
    assert ramp == pytest.approx([0.0, 0.64, 1.28], abs=1e-9)
    assert measures.centre_track(t, 0.0, -300.0, 0.0, 100e-6)[-1] == pytest.approx(1920.0, abs=1e-6)


def test_error_bursts():
    """Rises of the count within 64 clean updates are one burst; an unlocked stretch is one."""
    errors = np.zeros(1000, int)
    errors[100:] += 1  # a rise at 100
    errors[130:] += 1  # within 64: the same burst
    errors[400:] += 1  # a second burst
    locked = np.ones(1000, bool)
    assert measures.error_bursts(errors, locked) == 2
    locked[700:720] = False
    assert measures.error_bursts(errors, locked) == 3
    assert measures.error_bursts(np.zeros(10, int), np.ones(10, bool)) == 0
    with pytest.raises(ValueError):
        measures.error_bursts([0, 1], [True])


GRID = {"ph_min": -4, "ph_max": 4, "ph_step": 2, "thr_min": -8, "thr_max": 8, "thr_step": 4}


def box_map(half_ph: int, top: int, bottom: int) -> dict:
    """A map that is clean inside |ph| <= half_ph and bottom <= thr <= top, dirty outside."""
    return {(p, t): not (abs(p) <= half_ph and bottom <= t <= top)
            for p in range(-4, 5, 2) for t in range(-8, 9, 4)}


def test_scan_edges_known_box():
    """The same box on scan and model: every edge within 0; a scan whose top is one step lower
    than the model's is 4 codes off at the top, not the bottom; one whose right edge is one step
    further is 2 codes off at the right, not the left; a scan open across the whole grid against a model shut at
    the zero threshold is caught at top and bottom."""
    model = box_map(2, 4, -4)
    counts = {key: int(dirty) * 5 for key, dirty in model.items()}
    edges = measures.scan_edges(counts, model, model, GRID)
    assert {name: edge[0] for name, edge in edges.items()} == {"top": 0, "bottom": 0, "right": 0, "left": 0}
    lower = {key: int(dirty) * 5 for key, dirty in box_map(2, 0, -4).items()}
    edges = measures.scan_edges(lower, model, model, GRID)
    assert edges["top"][0] == 4 and edges["bottom"][0] == 0  # (row +4 turns dirty on the scan: right, left 4)
    wider = {(p, t): int(not (-2 <= p <= 4 and -4 <= t <= 4)) for (p, t) in model}
    edges = measures.scan_edges(wider, model, model, GRID)
    assert edges["right"][0] == 2 and edges["left"][0] == 0  # (column +4 clean on the scan: top 8)
    shut = box_map(2, -1, 1)  # no threshold clean: the model's edge at the walks' first point
    opened = {key: int(dirty) for key, dirty in box_map(4, 8, -8).items()}
    edges = measures.scan_edges(opened, shut, shut, GRID)
    assert edges["top"][0] == 12 and edges["bottom"][0] == 12  # three points to the grid's end


def test_scan_edges_band_and_missing():
    """The model's band runs from its earliest to its latest edge: a scan edge anywhere inside
    it is 0 off, one step past its far end 4 codes; a point missing from an input fails."""
    earliest, latest = box_map(2, 0, -4), box_map(2, 8, -4)  # top edge between +4 and beyond
    for top in (0, 4, 8):
        inside = {key: int(dirty) for key, dirty in box_map(2, top, -4).items()}
        assert measures.scan_edges(inside, earliest, latest, GRID)["top"][0] == 0
    below = {key: int(dirty) for key, dirty in box_map(2, -4, -4).items()}
    assert measures.scan_edges(below, earliest, latest, GRID)["top"][0] == 4
    partial = dict(earliest)
    del partial[(0, 0)]
    with pytest.raises(ValueError):
        measures.scan_edges({key: 0 for key in earliest}, partial, latest, GRID)


def test_instants_move_no_state():
    """instants() gives the next period's decision times without stepping: D0 at code 16 and
    period 0 decides at 250 ps + k ns, D1 500 ps later, and the link's period stays 0."""
    link = Link(params(rect()), BITS)
    times = link.instants(Codes(16, 32, 16))
    assert times["D0"] * 1e12 == pytest.approx([250, 1250, 2250, 3250], abs=1e-6)
    assert (times["D1"] - times["D0"]) * 1e12 == pytest.approx([500] * 4, abs=1e-6)
    assert link.period == 0
    link.step(Codes(16, 32, 16))
    assert link.instants(Codes(16, 32, 16))["D0"][0] * 1e12 == pytest.approx(4250, abs=1e-6)


@pytest.mark.parametrize("offset, shift", [(8, 0), (40, 1), (62, 0)])
def test_monitor_start_alignment(offset, shift):
    """Released at PIM = PID + 8 (125 ps after D0, below the step phase phi_S of 859 ps) the
    monitor samples at 375 ps + j ns, in D0's bit 2j; at + 40 (625 ps) at 875 ps, in bit
    2j + 1; at + 62 (969 ps, above phi_S) it leads D0 by 31 ps: 219 ps + j ns, in bit 2j (not
    2j + 2) (rx_slice's header: CK4 lags by phi, or by phi - 1 ns above phi_S)."""
    link = Link(params(rect()), BITS)
    got = [link.step(Codes(16, 32, (16 + offset) % 64)) for _ in range(6)]
    for n, nibbles in enumerate(got):
        j = 4 * n + np.arange(4)
        assert nibble_bits(nibbles.mon) == list(BITS[(2 * j + shift) % len(BITS)])


def test_prbs31_recurrence_and_seed():
    """PRBS31 of tb/patterns.py keeps b[n] = b[n-31] ^ b[n-28] (rx_prbs_check's rule); from the
    all-ones seed its first 28 bits are 0 (1 ^ 1) and bit 28 is 1 (seed bit 0 ^ new bit 0 = 1 ^ 0);
    a zero or 32-bit seed fails."""
    import patterns

    bits = patterns.prbs31(400)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 400))
    assert list(bits[:28]) == [0] * 28 and bits[28] == 1
    for seed in (0, 1 << 31):
        with pytest.raises(ValueError):
            patterns.prbs31(10, seed)


def test_bench_offsets_move_the_best_code():
    """tb/inputs.py's offsets raise each threshold: D0 at +10 mV has its zero nearest code 13
    (16 - 10 / 3.2), E1 at -15 mV nearest 21; the out-of-reach case puts E1 at +80 mV, beyond
    code 0's -51 mV, so code 0 is its best."""
    import inputs

    base, out = inputs.bench_params()
    best = {name: int(np.argmin(np.abs(s.threshold))) for name, s in base.samplers.items()}
    assert best["D0"] == 13 and best["E1"] == 21 and best["MON"] == 52
    assert out.samplers["E1"].threshold[0] == pytest.approx(80e-3 - 16 * 3.2e-3, abs=1e-9)
    assert int(np.argmin(np.abs(out.samplers["E1"].threshold))) == 0


# STATUS's bits as status_coherent reads them: the calibration's busy 1 and done 0, its time-out
# flags 2 .. 6 (E1's, bit 3 of them, is 0x20), the scan's busy 9 and done 10.
CAL = dict(busy_bit=1, done_bit=0)
E1_FLAG = (2, 31, 1 << 3)


def test_a_status_group_read_as_the_lane_holds_it_is_coherent():
    """Idle, busy, then done with E1's flag: no fault, busy seen, ended."""
    found = measures.status_group([0x0000, 0x0002, 0x0002, 0x0021, 0x0021], flags=E1_FLAG, **CAL)
    assert found.coherent() and found.busy_seen and found.ended and found.reads == 5
    assert (found.both_high, found.both_low, found.flags_off) == ([], [], [])


def test_each_incoherent_read_is_found_where_it_is():
    """Done without its flag, busy with done, both low after the start: each at its read."""
    assert measures.status_group([0x0002, 0x0001, 0x0021], flags=E1_FLAG, **CAL).flags_off == [1]
    assert measures.status_group([0x0002, 0x0021 | 0x0004, 0x0021], flags=E1_FLAG, **CAL).flags_off == [1]
    high = measures.status_group([0x0002, 0x0023, 0x0021], flags=E1_FLAG, **CAL)
    assert high.both_high == [1] and high.both_low == [] and not high.coherent()
    low = measures.status_group([0x0002, 0x0000, 0x0000, 0x0021], flags=E1_FLAG, **CAL)
    assert low.both_low == [1, 2] and low.both_high == [] and low.ended
    # Without flags to judge, done alone is no fault.
    assert measures.status_group([0x0002, 0x0001], **CAL).coherent()


def test_both_low_counts_only_from_a_start():
    """Before any busy both low is the state out of reset; with a start seen before, it is not."""
    assert measures.status_group([0x0000, 0x0000, 0x0002], **CAL).both_low == []
    assert measures.status_group([0x0000, 0x0000, 0x0002], started=True, **CAL).both_low == [0, 1]
    unended = measures.status_group([0x0000, 0x0002], **CAL)
    assert unended.busy_seen and not unended.ended
    assert not measures.status_group([0x0001, 0x0001], **CAL).busy_seen


def test_the_group_reads_its_own_bits():
    """The scan's busy 9 and done 10: read with those bits, a busy scan is busy; swapped, the
    same reads show done and then busy with done."""
    scan = [0x0000, 0x0200, 0x0400]
    right = measures.status_group(scan, busy_bit=9, done_bit=10)
    swapped = measures.status_group(scan, busy_bit=10, done_bit=9)
    assert right.coherent() and right.ended
    assert swapped.busy_seen and not swapped.ended and swapped.both_low == []
    assert measures.status_group([0x0600], busy_bit=9, done_bit=10).both_high == [0]
    assert measures.status_group([0x0003], busy_bit=9, done_bit=10).coherent()


def test_no_status_reads_fail():
    with pytest.raises(ValueError):
        measures.status_group([], **CAL)
