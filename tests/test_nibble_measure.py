"""The sampler nibble bench's measurements (benches/blocks/nibble_measure.py) on signals with
known answers, on both orders where a worst is picked, and on garbled input.

Each mutation below, applied alone to nibble_measure.py, was run under this file and failed it:
nibble bits in reverse order (Q0 the latest); a nibble one edge late; setup and hold swapped;
the capture clock's rising edge taken for its falling one; the load margins' worst taken as
the largest; the search's check that decisions rise with the input dropped.
"""
import numpy as np
import pytest

from benches.blocks import nibble_measure as nm

VDD = 1.8
PS = 1e-12
NS = 1e-9


def ramp_wave(t, moves, start):
    """A logic waveform starting at start (0 or 1) that toggles at each time of moves (s),
    with 20 ps linear ramps centred on them."""
    level = np.full_like(t, float(start))
    value = float(start)
    for when in moves:
        new = 1.0 - value
        share = np.clip((t - (when - 10 * PS)) / (20 * PS), 0.0, 1.0)
        level = np.where(t >= when - 10 * PS, value + (new - value) * share, level)
        value = new
    return level * VDD


def clock(t, first, period=1 * NS):
    """A square with rising mid-points at first + k period, high for half a period."""
    rises = np.arange(first, t[-1], period)
    moves = np.sort(np.concatenate([rises, rises + period / 2]))
    return ramp_wave(t, moves, 0), rises


T = np.arange(0, 40 * NS, 1 * PS)


def test_grid_with_and_without_ends():
    assert nm.grid(-3e-3, 3e-3, 6, ends=True) == pytest.approx([-3e-3, -1.8e-3, -0.6e-3, 0.6e-3, 1.8e-3, 3e-3], abs=1e-12)
    inner = nm.grid(0.0, 7e-6, 6, ends=False)
    assert inner == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6], abs=1e-15)
    with pytest.raises(nm.NibbleError):
        nm.grid(1e-3, -1e-3, 6, ends=False)


def test_narrow_known_bracket():
    values = nm.grid(0.0, 7e-6, 6, ends=False)
    assert nm.narrow(0.0, 7e-6, values, np.array([0, 0, 1, 1, 1, 1])) == pytest.approx((2e-6, 3e-6), abs=1e-15)
    assert nm.narrow(0.0, 7e-6, values, np.zeros(6, dtype=int)) == pytest.approx((6e-6, 7e-6), abs=1e-15)
    assert nm.narrow(0.0, 7e-6, values, np.ones(6, dtype=int)) == pytest.approx((0.0, 1e-6), abs=1e-15)


def test_narrow_refuses_falling_or_garbled_decisions():
    values = nm.grid(0.0, 7e-6, 6, ends=False)
    with pytest.raises(nm.NibbleError):
        nm.narrow(0.0, 7e-6, values, np.array([1, 1, 0, 0, 0, 0]))  # sign swapped
    with pytest.raises(nm.NibbleError):
        nm.narrow(0.0, 7e-6, values, np.array([0, 1, 0, 1, 1, 1]))
    with pytest.raises(nm.NibbleError):
        nm.narrow(0.0, 7e-6, values, np.array([0, 0, 2, 1, 1, 1]))
    with pytest.raises(nm.NibbleError):
        nm.narrow(0.0, 7e-6, values, np.array([0, 0, 1]))
    with pytest.raises(nm.NibbleError):
        nm.narrow(0.0, 7e-6, values[::-1], np.array([0, 0, 1, 1, 1, 1]))


def test_narrow_threshold_outside_the_first_bracket_fails():
    values = nm.grid(-3e-3, 3e-3, 6, ends=True)
    assert nm.narrow(-3e-3, 3e-3, values, np.array([0, 0, 0, 1, 1, 1])) == pytest.approx((-0.6e-3, 0.6e-3), abs=1e-12)
    with pytest.raises(nm.NibbleError):
        nm.narrow(-3e-3, 3e-3, values, np.zeros(6, dtype=int))
    with pytest.raises(nm.NibbleError):
        nm.narrow(-3e-3, 3e-3, values, np.ones(6, dtype=int))


def test_clock_edges_known_and_wrong_clock():
    ck, rises = clock(T, 0.52 * NS)
    edges = nm.clock_edges(T, ck, VDD, 0.5 * NS, 1 * NS, 20)
    assert edges / PS == pytest.approx(rises[:20] / PS, abs=0.01)
    late, _ = clock(T, 0.62 * NS)
    with pytest.raises(nm.NibbleError):
        nm.clock_edges(T, late, VDD, 0.5 * NS, 1 * NS, 20)
    with pytest.raises(nm.NibbleError):
        nm.clock_edges(T, ck, VDD, 0.5 * NS, 1 * NS, 60)  # fewer edges than needed


def test_level_at_refuses_mid_rail_and_outside():
    wave = ramp_wave(T, [5 * NS], 0)
    assert nm.level_at(T, wave, 4 * NS, VDD) == 0
    assert nm.level_at(T, wave, 6 * NS, VDD) == 1
    with pytest.raises(nm.NibbleError):
        nm.level_at(T, wave, 5 * NS, VDD)
    with pytest.raises(nm.NibbleError):
        nm.level_at(T, wave, 41 * NS, VDD)


def nibble_fixture(decisions, ck4_first_edge=2, ck4_lag=0.1 * NS):
    """CK edges at 0.5 + k ns; CK4 rising ck4_lag after edges ck4_first_edge, +4, ...; each Q
    loaded 50 ps after CK4 with decisions n-4 .. n-1 (Q0 the earliest)."""
    ck, edges = clock(T, 0.5 * NS)
    loads = edges[ck4_first_edge::4] + ck4_lag
    ck4 = ramp_wave(T, np.sort(np.concatenate([loads, loads + 2 * NS])), 0)
    qs = []
    for i in range(4):
        level = np.zeros_like(T)
        for j, load in enumerate(loads):
            edge = ck4_first_edge + 4 * j - 4 + i
            bit = decisions.get(edge, 0)
            level = np.where(T >= load + 50 * PS, bit * VDD, level)
        qs.append(level)
    return ck4, qs, edges


def test_nibbles_and_compare_known_order():
    decisions = {k: (k * 7 + 3) % 5 % 2 for k in range(40)}
    ck4, qs, edges = nibble_fixture(decisions)
    read = nm.nibbles(T, ck4, qs, edges, VDD, 2 * NS)
    assert [n.edge for n in read[:3]] == [2, 6, 10]
    assert read[2].bits == [decisions[6], decisions[7], decisions[8], decisions[9]]
    intended = {k: v for k, v in decisions.items() if k >= 0}
    result = nm.compare(read, intended, watched=[9, 12])
    assert (result.passed, result.failed) == (34, 0)  # nine nibbles, edges -2 and -1 not judged
    assert result.landed == {9: 1, 12: 0}


def test_compare_counts_a_bit_one_edge_off():
    decisions = {k: 1 if k == 13 else 0 for k in range(40)}
    ck4, qs, edges = nibble_fixture(decisions)
    read = nm.nibbles(T, ck4, qs, edges, VDD, 2 * NS)
    shifted = {k: 1 if k == 14 else 0 for k in range(40)}
    result = nm.compare(read, shifted, watched=[14])
    assert result.failed == 2  # edge 13 read 1 where 0 was meant, edge 14 read 0 where 1 was meant
    assert result.landed == {14: 0}


def test_nibbles_refuse_a_ck4_not_following_the_clock():
    ck4, qs, edges = nibble_fixture({}, ck4_lag=0.6 * NS)
    with pytest.raises(nm.NibbleError):
        nm.nibbles(T, ck4, qs, edges, VDD, 2 * NS)
    ck4, qs, edges = nibble_fixture({})
    with pytest.raises(nm.NibbleError):
        nm.nibbles(T, ck4, qs[:3], edges, VDD, 2 * NS)


def test_capture_margins_known_rise_and_fall():
    edge = 10.5 * NS
    qp = ramp_wave(T, [edge + 600 * PS, edge + 1200 * PS], 0)
    capture = ramp_wave(T, [edge - 200 * PS, edge + 800 * PS], 0)  # rises before the edge, falls 800 ps after
    m = nm.capture_margins(T, qp, capture, edge, True, VDD)
    assert (m.clock_to_qp / PS, m.setup / PS, m.hold / PS) == pytest.approx((600, 200, 400), abs=0.01)
    qn = VDD - qp
    m = nm.capture_margins(T, qn, capture, edge, False, VDD)
    assert (m.clock_to_qp / PS, m.setup / PS, m.hold / PS) == pytest.approx((600, 200, 400), abs=0.01)
    with pytest.raises(nm.NibbleError):
        nm.capture_margins(T, qp, capture, edge, False, VDD)  # QP never falls first: the wrong decision
    late = ramp_wave(T, [edge + 900 * PS, edge + 1200 * PS], 0)
    assert nm.capture_margins(T, late, capture, edge, True, VDD).setup / PS == pytest.approx(-100, abs=0.01)


def test_load_margins_worst_in_both_orders():
    load_clock = ramp_wave(T, [5 * NS, 7 * NS, 9 * NS, 11 * NS], 0)  # rises at 5 and 9 ns
    a = ramp_wave(T, [4.7 * NS, 5.5 * NS], 0)  # 300 ps before the first, 500 after
    b = ramp_wave(T, [8.9 * NS, 9.2 * NS], 0)  # 100 ps before the second, 200 after
    assert np.array(nm.load_margins(T, [a, b], load_clock, VDD, 0, 20 * NS)) / PS == pytest.approx((100, 200), abs=0.01)
    assert np.array(nm.load_margins(T, [b, a], load_clock, VDD, 0, 20 * NS)) / PS == pytest.approx((100, 200), abs=0.01)
    a2 = ramp_wave(T, [4.9 * NS, 5.2 * NS], 0)
    b2 = ramp_wave(T, [8.7 * NS, 9.5 * NS], 0)
    assert np.array(nm.load_margins(T, [a2, b2], load_clock, VDD, 0, 20 * NS)) / PS == pytest.approx((100, 200), abs=0.01)
    with pytest.raises(nm.NibbleError):
        nm.load_margins(T, [np.zeros_like(T)], load_clock, VDD, 0, 20 * NS)
