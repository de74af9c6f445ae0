"""model/plot_stat_eye.py: the bathtub's margin read-out against known answers, the reader of
bench model's stat_eye.json and command.log, and the plots made from them."""
import functools
import json
import math

import numpy as np
import pytest

from model import plot_stat_eye as plot
from model import run
from model.params import UI
from prbs import prbs7
from test_model_run import rect_params


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def q_inverse(p):
    low, high = 0.0, 40.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if q(mid) > p else (low, mid)
    return 0.5 * (low + high)


def gaussian_tub(left, right, sigma, step=0.005):
    """BER(t) = 1/2 Q((t - left)/sigma) + 1/2 Q((right - t)/sigma) on a grid of step (UI)."""
    t = np.arange(-1, 1 + 1e-9, step)
    return t, np.array([0.5 * q((x - left) / sigma) + 0.5 * q((right - x) / sigma) for x in t])


@pytest.mark.parametrize("left, right", [(-0.4, 0.4), (-0.3, 0.45), (-0.45, 0.3)])
def test_a_gaussian_bathtubs_margin(left, right):
    # each edge's 1e-12 lies Q^-1(2e-12) sigma inside it (the other edge's tail is nil there):
    # 0.523 UI wide for +/-0.4 UI and 0.02 UI rms, not 0.519 (Q^-1(1e-12)), less the tracking
    sigma, tracking = 0.02, 0.03
    t, ber = gaussian_tub(left, right, sigma)
    low, high, margin = plot.margin_at(t, ber, 1e-12, tracking)
    inside = sigma * q_inverse(2e-12)
    assert low == pytest.approx(left + inside, abs=1e-4)
    assert high == pytest.approx(right - inside, abs=1e-4)
    assert margin == pytest.approx(right - left - 2 * inside - tracking, abs=2e-4)
    assert abs(margin - (right - left - 2 * sigma * q_inverse(1e-12) - tracking)) > 2e-3


def test_twice_the_sigma_narrows_the_span_by_twice_as_much():
    one = plot.margin_at(*gaussian_tub(-0.4, 0.4, 0.02), 1e-12, 0.0)[2]
    two = plot.margin_at(*gaussian_tub(-0.4, 0.4, 0.04), 1e-12, 0.0)[2]
    assert (0.8 - two) == pytest.approx(2 * (0.8 - one), rel=1e-3)


def test_a_closed_eye_has_no_span_and_a_best_phase_outside_the_run_takes_the_longest():
    t, ber = gaussian_tub(-0.4, 0.4, 0.02)
    assert plot.margin_at(t, np.full(len(t), 0.5), 1e-12, 0.03) == (0.0, 0.0, -0.03)
    moved = plot.margin_at(t + 0.6, ber, 1e-12, 0.0)  # time 0 lies at -0.6 of the eye, outside it
    assert moved[0] == pytest.approx(0.6 - 0.4 + 0.02 * q_inverse(2e-12), abs=1e-4)


@functools.lru_cache
def modelled(noise):
    """A rectangular pulse's model (tests/test_model_run.py rect_params) at this noise (V rms)."""
    params = rect_params(noise=noise)
    figures = run.run_model(params, prbs7(300))
    return figures, run.stat_eye_record(figures, run.stat_eye_map(params))


def record(folder, noise=1e-3):
    """Bench model's two files of a rectangular pulse's model at one corner in folder."""
    figures, made = modelled(noise)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stat_eye.json").write_text(json.dumps(made))
    printed = {"noise_mv": 1.0, "noise_front_end_mv": 0.5, "noise_sampler_mv": 0.866, "rj_ps": 1.5,
               "rj_clock_ps": 1.0, "rj_pi_ps": 0.5, "rj_far_ps": 1.0, "dj_ps": 15.6, "dj_far_ps": 0.0,
               "pi_supply_jitter_ps": 0.0, "d1_shift_ps": 0.0, "kick_mv": 0.0}
    lines = [f"{k} = {v}" for k, v in printed.items()] + [f"timing_margin_ui = {figures.timing_margin:.3f}"]
    (folder / "command.log").write_text("block runs done\n" + "\n".join(lines) + "\n")
    return figures


def test_the_read_out_equals_the_models_margin(tmp_path):
    figures = record(tmp_path / "tt")
    made, printed, (low, high, margin) = plot.read_corner(tmp_path / "tt")
    assert margin == pytest.approx(figures.timing_margin, abs=1e-6)
    assert high - low == pytest.approx(figures.span, abs=1e-6)
    assert printed["timing_margin_ui"] == pytest.approx(figures.timing_margin, abs=5e-4)
    assert made["tracking_ui"] == pytest.approx(15.625e-12 / UI)


def test_the_map_holds_the_gaussian_ber_at_the_best_phase(tmp_path):
    # 100 mV, 20 mV rms, no ISI: BER(v) = 1/2 Q((A - v)/sigma) + 1/2 Q((A + v)/sigma)
    record(tmp_path / "tt", 20e-3)
    grid = plot.read_record(tmp_path / "tt" / "stat_eye.json")["map"]
    row = grid["log10_ber"][np.argmin(np.abs(grid["time_ui"]))]
    for v in (-50, 0, 50):
        expected = math.log10(0.5 * q((100 - v) / 20) + 0.5 * q((100 + v) / 20))
        assert row[list(grid["v_mv"]).index(v)] == pytest.approx(expected, abs=0.02)


def test_a_margin_unlike_the_benchs_fails(tmp_path):
    record(tmp_path / "tt")
    log = tmp_path / "tt" / "command.log"
    text = log.read_text()
    printed = float(text.split("timing_margin_ui = ")[1])
    log.write_text(text.replace(f"timing_margin_ui = {printed:.3f}", f"timing_margin_ui = {printed - 0.002:.3f}"))
    with pytest.raises(plot.PlotError, match="printed"):
        plot.read_corner(tmp_path / "tt")


@pytest.mark.parametrize("garble, message", [
    (lambda made: "{", "Expecting"),
    (lambda made: json.dumps({k: v for k, v in made.items() if k != "bathtub"}), "no bathtub"),
    (lambda made: json.dumps({**made, "map": {**made["map"], "v_mv": made["map"]["v_mv"][:-1]}}), "map"),
    (lambda made: json.dumps({**made, "bathtub": {**made["bathtub"], "ber": made["bathtub"]["ber"][::-1][:-1]}}),
     "bathtub"),
])
def test_a_garbled_record_fails(tmp_path, garble, message):
    record(tmp_path / "tt")
    path = tmp_path / "tt" / "stat_eye.json"
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(plot.PlotError, match=message):
        plot.read_corner(tmp_path / "tt")


def test_a_missing_file_or_figure_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="no statistical eye"):
        plot.read_corner(tmp_path / "tt")
    record(tmp_path / "tt")
    log = tmp_path / "tt" / "command.log"
    log.write_text(log.read_text().replace("rj_ps", "rj_psx"))
    with pytest.raises(plot.PlotError, match="no rj_ps"):
        plot.read_corner(tmp_path / "tt")


def test_the_plots_are_made_and_a_missing_corner_fails(tmp_path, capsys):
    for corner, noise in (("tt", 1e-3), ("ss", 3e-3)):
        record(tmp_path / corner, noise)
    out = [tmp_path / "bathtub.png", tmp_path / "contour.png"]
    assert plot.main([str(tmp_path), *map(str, out), "a test", "--corners", "tt,ss"]) == 0
    assert all(path.stat().st_size > 10000 for path in out)
    assert plot.main([str(tmp_path), *map(str, out), "a test"]) == 1
    assert "no statistical eye" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        plot.main([str(tmp_path), *map(str, out), " ", "--corners", "tt"])
