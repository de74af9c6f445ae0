"""The model at one corner outside signoff, for closing it: pulse cursors, both eyes, margin.

    build/venv/bin/python model/dev_run.py [--corner tt] [--folder build/model/dev_tt] [--drift]

Header: model/corners.py (the kit's combined library, as the lane's --dev mode writes one);
leaves: build/xschem (make netlists first). Runs the front end's AC and .noise in ngspice, then
the pulse, the deterministic eye over the lane's 300 bits of PRBS7 (seed 0x7f) and the
statistical eye at 1e-12. The interpolator's phase table and the samplers' DAC tables are not
measured here (their block benches are another bench's): it takes model/nominal.py's ideal
ones, 15.625 ps a code and 3.2 mV a code, and says so in its output. --drift adds the front
end's AC at ss and ff and the slow-to-fast shift (the sampler's aperture part taken as zero,
and said so). Prints `name = value` lines (mV, ps, UI) and the seconds each part took; exits
non-zero, naming the cause, when a run or a measure fails.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from prbs import SEED, prbs7  # noqa: E402

from model import corners, drift, eye, frontend, nominal, pulse, stated  # noqa: E402
from model.params import UI  # noqa: E402
from model.run import params_at, run_model  # noqa: E402

SENT = 300  # the lane's bits


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--drift", action="store_true")
    args = parser.parse_args()
    folder = Path(args.folder or ROOT / "build" / "model" / f"dev_{args.corner}").resolve()
    clock = time.perf_counter()

    def lap(name: str) -> None:
        nonlocal clock
        now = time.perf_counter()
        print(f"seconds_{name} = {now - clock:.2f}")
        clock = now

    try:
        corner = corners.dev_corner(args.corner, folder)
        standin = nominal.nominal_params()
        found = params_at(corner, folder, standin.phase, standin.samplers, aperture=0.0, t_launch=0.0)
        front, front_noise, params, shape = found.front, found.front_noise, found.params, found.params.pulse
        lap("frontend_ac_noise_pulse")
        bits = prbs7(SENT)
        figures = run_model(params, bits)
        lap("eyes")
    except (frontend.BenchError, pulse.PulseError, eye.EyeError, ValueError, FileNotFoundError) as error:
        print(f"model dev run failed: {error}", file=sys.stderr)
        sys.exit(1)

    i = lambda f: int(np.argmin(np.abs(front.freqs - f)))  # noqa: E731
    db = lambda x: 20 * np.log10(abs(x))  # noqa: E731
    print(f"# corner {corner.name}: schematic (build/xschem), header {corner.header}")
    print("# phase table and DAC tables: model/nominal.py's ideal ones (15.625 ps, 3.2 mV a code), not measured")
    print(f"frontend_dc_db = {db(front.h[0]):.2f}")
    print(f"frontend_1g_over_dc_db = {db(front.h[i(1e9)] / front.h[0]):.2f}")
    print(f"frontend_zin_100m_ohm = {abs(front.z_in[i(100e6)]):.1f}")
    print(f"frontend_noise_mv = {front_noise * 1e3:.3f}")
    peak, values = pulse.main_cursor(shape)
    main = int(round((peak - peak % UI) / UI))
    print(f"pulse_peak_ps = {peak * 1e12:.1f}")
    for n in range(-2, 6):
        if 0 <= main + n < len(values):
            print(f"cursor_{n:+d}_mv = {values[main + n] * 1e3:.2f}")
    others = np.delete(values, main)
    print(f"cursors_sum_abs_others_mv = {np.abs(others).sum() * 1e3:.2f}")
    print(f"det_eye_height_mv = {figures.det_height * 1e3:.2f}")
    print(f"det_eye_width_ui = {figures.det_width:.3f}")
    print(f"det_eye_bits = {figures.eye_bits}  # of {SENT} sent, PRBS7 seed {SEED:#04x}")
    print(f"noise_mv = {figures.noise * 1e3:.3f}  # front end .noise (rss) sampler {stated.SAMPLER_NOISE * 1e3:g} mV stated")
    print(f"rj_ps = {figures.rj * 1e12:.2f}")
    print(f"dj_ps = {figures.dj * 1e12:.2f}")
    print(f"offset_mv = {figures.offset * 1e3:.2f}")
    print(f"tracking_ps = {figures.tracking * 1e12:.2f}")
    print(f"eye_height_mv = {figures.eye_height * 1e3:.2f}  # at BER {figures.ber:g}")
    print(f"span_ui = {figures.span:.3f}")
    print(f"timing_margin_ui = {figures.timing_margin:.3f}")
    print(f"best_phase_ps = {figures.best_phase * 1e12:.1f}")
    if args.drift:
        try:
            found = drift.drift(corner.netlist, folder / "drift", {"ss": 0.0, "ff": 0.0})
        except (frontend.BenchError, pulse.PulseError, ValueError) as error:
            print(f"model dev run failed in the drift: {error}", file=sys.stderr)
            sys.exit(1)
        lap("drift")
        print(f"drift_front_end_ps = {found.front_end * 1e12:.1f}  # pulse peak, ss against ff")
        print(f"drift_group_delay_ps = {found.group_delay_shift * 1e12:.1f}  # at 1 GHz, read beside")
        print("# drift: the sampler's aperture part is not measured here (taken as 0)")


if __name__ == "__main__":
    main()
