"""The input match of bench `model`: the return loss against 100 ohm, Z between the grid's bins,
the worst up to Nyquist, the printed lines; garbled impedances refused."""
import numpy as np
import pytest

from model import input_match
from model.pulse import GRID


def test_return_loss_known_answers():
    assert input_match.return_loss_db(100.0) == -np.inf  # matched: no reflection
    assert input_match.return_loss_db(50.0) == pytest.approx(-9.542, abs=1e-3)  # |Gamma| = 1/3
    assert input_match.return_loss_db(200.0) == pytest.approx(-9.542, abs=1e-3)
    # a factor 2 in Z0 (50 ohm against 50) or Z (the single-ended 50 ohm taken for differential)
    assert input_match.return_loss_db(100.0, z0=50.0) == pytest.approx(-9.542, abs=1e-3)
    # the sign of Gamma's numerator: (Z + Z0) / (Z - Z0) would give +9.54 dB
    assert input_match.return_loss_db(100 + 100j) == pytest.approx(20 * np.log10(abs(100j / (200 + 100j))), abs=1e-9)
    assert input_match.return_loss_db(0.0) == pytest.approx(0.0, abs=1e-12)  # a short reflects all


@pytest.mark.parametrize("z", [np.nan, np.inf, -100.0, complex(np.nan, 1)])
def test_return_loss_refuses_a_garbled_impedance(z):
    with pytest.raises(input_match.MatchError):
        input_match.return_loss_db(z)


def test_z_between_the_bins_is_linear_in_each_part():
    freqs = np.array([0.0, 1e9, 2e9])
    z = np.array([100 + 0j, 80 - 20j, 60 - 60j])
    assert input_match.at(freqs, z, 0.5e9) == pytest.approx(90 - 10j)
    assert input_match.at(freqs, z, 2e9) == pytest.approx(60 - 60j)


@pytest.mark.parametrize("freqs, z, f", [
    ([0, 1e9], [100, 90], 1.5e9),  # off the grid
    ([0, 1e9, 2e9], [100, 90], 0.5e9),  # not one a frequency
    ([0, 2e9, 1e9], [100, 90, 80], 0.5e9),  # not rising
    ([0, 1e9], [100, np.nan], 0.5e9),
    ([1e9], [100], 1e9),
])
def test_at_refuses_a_garbled_grid(freqs, z, f):
    with pytest.raises(input_match.MatchError):
        input_match.at(np.array(freqs, float), np.array(z, complex), f)


def rc_load(freqs, r=100.0, c=1e-12):
    """R in parallel with C (differential): the match falls with frequency."""
    return r / (1 + 2j * np.pi * freqs * r * c)


def test_worst_is_the_largest_up_to_nyquist_in_both_orders():
    freqs = GRID.ac_freqs()
    z = rc_load(freqs)
    loss, where = input_match.worst(freqs, z)
    assert where == 1e9  # the RC load's match is worst at the top, Nyquist itself
    assert loss == pytest.approx(float(input_match.return_loss_db(rc_load(np.array(1e9)))), abs=1e-3)
    # a load worst at DC: 60 ohm there, rising toward 100 ohm at Nyquist
    z = 60 + 40 * freqs / 1e9 + 0j
    loss, where = input_match.worst(freqs, z)
    assert where == freqs[0] and loss == pytest.approx(float(input_match.return_loss_db(60 + 40e-3)))
    # above Nyquist does not count: a mismatch at 2 GHz alone leaves the worst where it was
    z = np.where(freqs > 1.5e9, 10.0, 90.0) + 0j
    assert input_match.worst(freqs, z)[0] == pytest.approx(float(input_match.return_loss_db(90.0)))


def test_match_lines_on_a_known_load():
    freqs = GRID.ac_freqs()
    lines = dict(line.split(" = ") for line in input_match.match_lines(freqs, rc_load(freqs)))
    # 1 pF across 100 ohm at 1 GHz: Z = 100 / (1 + 0.628j) = 71.7 - 45.0j, Gamma = -0.3 - 0.3j..
    z = 100 / (1 + 2j * np.pi * 1e9 * 100e-12)
    assert float(lines["zin_1000mhz_re_ohm"]) == pytest.approx(z.real, abs=0.02)
    assert float(lines["zin_1000mhz_im_ohm"]) == pytest.approx(z.imag, abs=0.02)
    assert float(lines["return_loss_1000mhz_db"]) == pytest.approx(20 * np.log10(abs((z - 100) / (z + 100))), abs=0.01)
    # 100 MHz lies between bins (24.4 MHz apart): the linear value, within 0.1 ohm of the exact
    exact = 100 / (1 + 2j * np.pi * 1e8 * 100e-12)
    assert float(lines["zin_100mhz_re_ohm"]) == pytest.approx(exact.real, abs=0.1)
    assert set(lines) == {f"{k}_{f}mhz_{u}" for f in (100, 500, 1000, 2000) for k, u in
                          (("zin", "re_ohm"), ("zin", "im_ohm"), ("return_loss", "db"))} | {
        "return_loss_worst_db", "return_loss_worst_mhz"}
    assert lines["return_loss_worst_mhz"] == "1000.0"
