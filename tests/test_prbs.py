"""PRBS7 of the far end: period, balance, runs, its polynomial, and refused seeds."""
import pytest

from prbs import prbs7


def test_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert len(set(bits)) == 2  # 127 is prime: any shorter period would be 1, a constant
    assert sum(bits[:127]) == 64  # a maximal sequence of degree 7: 64 ones, 63 zeros


def test_longest_runs():
    text = "".join(map(str, prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_first_bits_from_the_stated_seed():
    # From 1111111, s6 xor s5 is 0 for six steps, then the zeros reach s5.
    assert prbs7(10) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=128)


def test_recurrence_of_the_polynomial():
    # x^7 + x^6 + 1: every bit is the xor of the bits 6 and 7 before it (x^7 + x + 1, also
    # maximal, would give the xor of the bits 1 and 7 before it).
    bits = prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert not all(bits[n] == bits[n - 1] ^ bits[n - 7] for n in range(7, 300))
