"""model/channel.py: the channel as a scikit-rf network, against ngspice and known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import sdd21 as ngspice_sdd21  # noqa: E402

from model import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"


def db(x):
    return 20 * np.log10(np.abs(x))


def test_sdd21_matches_ngspice_ac_10mhz_to_4ghz():
    freqs = np.linspace(10e6, 4e9, 400)
    spice = ngspice_sdd21.sdd21(freqs)
    model = channel.sdd21(freqs)
    assert np.max(np.abs(db(model) - db(spice))) < 0.2
    assert np.max(np.abs(np.angle(model / spice))) < 0.01  # and the phase, in radians


def test_known_answers_at_half_and_two_ghz():
    # Typed in from one ngspice-45 AC run of channel/channel.sp through channel/sdd21.py,
    # sdd21.sdd21(np.array([0.5e9, 1.0e9, 1.5e9, 2.0e9])), 2026-12-19:
    #   0.5 GHz: 0.344172604 - 0.132933289j (-8.6606 dB); 2 GHz: 0.029090365 + 0.0516240578j (-24.5453 dB)
    got = channel.sdd21(np.array([0.5e9, 2e9]))
    assert db(got) == pytest.approx([-8.6606, -24.5453], abs=0.005)
    assert got[0] == pytest.approx(0.344172604 - 0.132933289j, abs=2e-4)
    assert got[1] == pytest.approx(0.029090365 + 0.0516240578j, abs=2e-4)
    # 14.34 dB at 1 GHz: the specification's channel (at least 14 dB)
    assert -db(channel.sdd21(np.array([1e9])))[0] == pytest.approx(14.3408, abs=0.005)


def test_dc_is_the_line_resistance_divider():
    # 3 ohm of line a side between 50 ohm ends: SDD21 -> 100 / 103 at low frequency
    assert abs(channel.sdd21(np.array([1e3]))[0]) == pytest.approx(100 / 103, rel=1e-3)


def test_far_above_cutoff_the_channel_passes_nothing():
    # the pulse's grid stops at 20 GHz (model/pulse.py): the ladder holds less than -200 dB there
    assert db(channel.sdd21(np.array([20e9])))[0] < -200


def test_values_come_from_the_file(tmp_path):
    text = channel.CHANNEL_SP.read_text().replace(".param ch_rdc = {3/64}", ".param ch_rdc = {6/64}")
    assert text != channel.CHANNEL_SP.read_text()
    changed = tmp_path / "channel.sp"
    changed.write_text(text)
    # 6 ohm a side: 100 / 106, not 100 / 103
    assert abs(channel.sdd21(np.array([1e3]), changed)[0]) == pytest.approx(100 / 106, rel=1e-3)
    params = channel.read_params()
    assert params["ch_lsec"] == pytest.approx(50 * 31.25e-12, rel=1e-12, abs=0)
    assert params["ch_csec"] == pytest.approx(31.25e-12 / 50, rel=1e-12, abs=0)


def test_board_caps_and_through():
    f = np.array([1e6, 1e9])
    caps = channel.board_caps_network(f, 100e-9).a
    assert caps[:, 0, 1] == pytest.approx(2 / (2j * np.pi * f * 100e-9), rel=1e-12)  # two caps in the loop
    assert channel.through_network(f).s[:, 1, 0] == pytest.approx([1, 1], abs=1e-12)


@pytest.mark.parametrize("case", ["model_channel_one_line.sp", "model_channel_unknown_param.sp",
                                  "model_channel_source.sp", "model_channel_broken_chain.sp"])
def test_garbled_channel_files_fail(case):
    with pytest.raises(channel.ChannelFileError):
        channel.sdd21(np.array([1e9]), CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.sdd21(np.array([1e9]), tmp_path / "none.sp")


def test_frequencies_above_zero():
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.0, 1e9]))
