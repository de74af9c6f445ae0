"""Plots the model's statistical eye at each corner: the bathtubs on one axis, and the BER
contours a panel a corner.

    build/venv/bin/python model/plot_stat_eye.py MODEL_FOLDER BATHTUB.png CONTOUR.png "run" [--corners tt,ss,ff]

MODEL_FOLDER is bench model's folder of a sign-off run (build/signoff/lane/spec/model), which
holds a folder a corner with the bench's stat_eye.json (model/run.py stat_eye_record) and its
command.log. Generated files: the two PNGs are made by this script from those files; "run"
names the run that made them, and each plot states it with the noise and jitter that the model
assumed at each corner, as the bench printed them (model/stated.py's terms).

Bathtub: BER against the sampling phase at the decision threshold (the residual offset and the
kick-back at their bound), time about the eye's best phase in UI, with the target's line and
the timing margin (margin_at: the span of phases about the best with BER below the target,
log-linear between the grid's phases, less the CDR's tracking error) drawn centred in the span.
The read-out must equal the bench's printed timing_margin_ui to its three decimals, else the
plot fails. Contours: log10 BER over time about the best phase (UI) and the threshold at the
sampler input (mV), at 1e-3, 1e-6, 1e-9 and 1e-12, the decision thresholds +/-(offset + kick)
dashed. A missing, empty or garbled file fails (exit 1).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lane"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import bench_log  # noqa: E402
import caption as caption_  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CONTOURS = (-12, -9, -6, -3)  # log10 BER
COLOURS = ("tab:red", "tab:orange", "tab:green", "tab:cyan")
KEYS = ("ber_target", "best_phase_s", "timing_margin_ui", "span_ui", "tracking_ui", "eye_height_mv", "offset_mv",
        "kick_mv", "bathtub", "map")
# what the caption states of each corner, as bench model prints it (command.log)
STATED = ("noise_mv", "noise_front_end_mv", "noise_sampler_mv", "rj_ps", "rj_clock_ps", "rj_pi_ps", "rj_far_ps",
          "dj_ps", "dj_far_ps", "pi_supply_jitter_ps", "d1_shift_ps", "kick_mv", "timing_margin_ui")
PRINTED = 0.0005 + 1e-9  # UI: half the last decimal of the printed timing_margin_ui


PlotError = bench_log.LogError  # a corner's files missing or garbled, or a read-out unlike the bench's


def read_record(path: Path) -> dict:
    """stat_eye.json of bench model, its keys and arrays checked."""
    if not path.is_file():
        raise PlotError(f"no statistical eye at {path} (bench model writes stat_eye.json)")
    try:
        made = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    missing = [k for k in KEYS if k not in made]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    try:
        tub = {k: np.asarray(made["bathtub"][k], float) for k in ("time_ui", "ber")}
        grid = {k: np.asarray(made["map"][k], float) for k in ("time_ui", "v_mv", "log10_ber")}
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: the bathtub or the map is garbled ({error})") from None
    if tub["time_ui"].ndim != 1 or tub["time_ui"].shape != tub["ber"].shape or len(tub["ber"]) < 3 \
            or np.any(np.diff(tub["time_ui"]) <= 0) or not np.all((tub["ber"] >= 0) & (tub["ber"] <= 1)):
        raise PlotError(f"{path}: the bathtub is not a rising time with a BER of 0 to 1 at each")
    if grid["log10_ber"].shape != (len(grid["time_ui"]), len(grid["v_mv"])) or grid["log10_ber"].size < 4 \
            or not np.all(np.isfinite(grid["log10_ber"])):
        raise PlotError(f"{path}: the map's BER is not one finite value a time and a threshold")
    made["bathtub"], made["map"] = tub, grid
    return made


def margin_at(time_ui: np.ndarray, ber: np.ndarray, target: float, tracking_ui: float) -> tuple[float, float, float]:
    """(left, right, margin) in UI: the run of phases about the best (time 0; where it is not
    below the target, the middle of the longest run that is) with BER below `target`, its ends
    log-linear between the grid's phases, and its width less tracking_ui. A closed eye: (0, 0,
    -tracking_ui)."""
    below = ber < target
    if not below.any():
        return 0.0, 0.0, -tracking_ui
    best = int(np.argmin(np.abs(time_ui)))
    if not below[best]:
        runs = np.split(np.arange(len(below)), np.nonzero(np.diff(below.astype(int)))[0] + 1)
        longest = max((run for run in runs if below[run[0]]), key=len)
        best = int(longest[len(longest) // 2])
    low = high = best
    while low > 0 and below[low - 1]:
        low -= 1
    while high < len(below) - 1 and below[high + 1]:
        high += 1
    logs = np.log(np.maximum(ber, 1e-300))

    def edge(inside: int, outside: int) -> float:
        fraction = (math.log(target) - logs[inside]) / (logs[outside] - logs[inside])
        return float(time_ui[inside] + fraction * (time_ui[outside] - time_ui[inside]))

    left = edge(low, low - 1) if low > 0 else float(time_ui[0])
    right = edge(high, high + 1) if high < len(below) - 1 else float(time_ui[-1])
    return left, right, right - left - tracking_ui


def read_corner(folder: Path) -> tuple[dict, dict, tuple[float, float, float]]:
    """A corner's record, printed figures and bathtub read-out, the read-out checked against the
    margin that the bench printed."""
    made = read_record(folder / "stat_eye.json")
    printed = bench_log.figures(folder / "command.log", STATED)
    tub = made["bathtub"]
    found = margin_at(tub["time_ui"], tub["ber"], made["ber_target"], made["tracking_ui"])
    if abs(found[2] - printed["timing_margin_ui"]) > PRINTED:
        raise PlotError(f"{folder}: the bathtub gives a margin of {found[2]:.4f} UI, the bench printed "
                        f"timing_margin_ui = {printed['timing_margin_ui']:.3f}")
    return made, printed, found


def assumed(corner: str, made: dict, printed: dict) -> str:
    """What the model assumed at a corner, as the bench printed it."""
    p = printed
    return (f"{corner}: noise {p['noise_mv']:.2f} mV rms (front end {p['noise_front_end_mv']:.2f}, sampler "
            f"{p['noise_sampler_mv']:.2f}); RJ {p['rj_ps']:.2f} ps rms (clock {p['rj_clock_ps']:.1f}, pi "
            f"{p['rj_pi_ps']:.1f}, far end {p['rj_far_ps']:.1f}); DJ to {p['dj_ps']:.1f} ps (far end "
            f"{p['dj_far_ps']:.1f} pp, pi supply {p['pi_supply_jitter_ps']:.2f}, D1 {p['d1_shift_ps']:.1f}, pi "
            f"dither, INL); offset {made['offset_mv']:.2f} + kick {p['kick_mv']:.2f} mV; tracking "
            f"{made['tracking_ui']:.3f} UI")


def bathtubs(corners: dict, out: Path, caption: list[str]) -> None:
    fig, axis = plt.subplots(figsize=(11, 5.5), dpi=90)
    for (corner, (made, printed, (left, right, margin))), colour in zip(corners.items(), ("k", "tab:blue", "tab:red")):
        tub = made["bathtub"]
        axis.semilogy(tub["time_ui"], np.maximum(tub["ber"], 1e-300), color=colour, lw=1.2, label=f"{corner}")
        target = made["ber_target"]
        if right > left:
            cut = (right - left - margin) / 2
            axis.plot([left + cut, right - cut], [target, target], color=colour, lw=4, alpha=0.6,
                      label=f"{corner}: margin {margin:.3f} UI at {target:.0e} (bench: {printed['timing_margin_ui']:.3f})")
            axis.plot([left, right], [target, target], "|", color=colour, ms=12)
    axis.axhline(target, color="gray", lw=0.8, ls="--")
    axis.set_ylim(1e-16, 1)
    axis.set_xlim(-1, 1)
    axis.set_xlabel("sampling phase about the best phase (UI)", fontsize=8)
    axis.set_ylabel("BER at the decision threshold", fontsize=8)
    axis.set_title(f"Statistical eye's bathtub (model estimate) at {', '.join(corners)}", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="lower left")
    band = 0.03 * len(caption)
    fig.tight_layout(rect=(0, band, 1, 1))
    caption_.save_lines(fig, out, caption, band)


def contours(corners: dict, out: Path, caption: list[str]) -> None:
    band = 0.035 * len(caption)
    fig, grid = plt.subplots(1, len(corners), figsize=(11, 5), dpi=90, sharey=True,
                             squeeze=False)
    fig.subplots_adjust(left=0.07, right=0.9, bottom=band + 0.1, top=0.88, wspace=0.08)
    for axis, (corner, (made, printed, _)) in zip(grid[0], corners.items()):
        ber = made["map"]
        x, y, z = ber["time_ui"], ber["v_mv"], ber["log10_ber"].T
        shade = axis.pcolormesh(x, y, np.clip(z, -16, 0), cmap="Greys_r", vmin=-16, vmax=0, shading="nearest")
        axis.contour(x, y, z, levels=list(CONTOURS), colors=COLOURS, linewidths=1.0)
        bound = made["offset_mv"] + made["kick_mv"]
        for sign in (-1, 1):
            axis.axhline(sign * bound, color="tab:purple", lw=0.8, ls="--")
        axis.axvline(0, color="w", lw=0.4)
        axis.set_title(f"{corner}: height {made['eye_height_mv']:.1f} mV at {made['ber_target']:.0e}, "
                       f"margin {printed['timing_margin_ui']:.3f} UI\n(dashed: +/-(offset + kick-back) "
                       f"{bound:.1f} mV)", fontsize=7)
        axis.set_xlabel("sampling phase about the best phase (UI)", fontsize=8)
        axis.tick_params(labelsize=7)
    grid[0][0].set_ylabel("threshold at the sampler input (mV)", fontsize=8)
    grid[0][0].legend([plt.Line2D([], [], color=c) for c in COLOURS], [f"BER 1e{level}" for level in CONTOURS],
                      fontsize=6, loc="lower left")
    bar = fig.colorbar(shade, cax=fig.add_axes((0.92, band + 0.1, 0.012, 0.78 - band)))
    bar.set_label("log10 BER", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    caption_.save_lines(fig, out, caption, band)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="bench model's folder: a folder a corner")
    parser.add_argument("bathtub", type=Path)
    parser.add_argument("contour", type=Path)
    args = caption_.plot_arguments(parser, argv, CORNERS)
    try:
        corners = {c: read_corner(args.folder / c) for c in args.corners}
    except PlotError as error:
        print(f"plot_stat_eye: {error}", file=sys.stderr)
        return 1
    caption = (["Model estimate (model/eye.py stat_eye: ISI of the pulse through the front end's AC run, Gaussian "
                "noise, RJ and DJ convolved), not a transistor simulation; it assumes:"]
               + [assumed(c, made, printed) for c, (made, printed, _) in corners.items()]
               + [f"Bench model of {args.run}."])
    bathtubs(corners, args.bathtub, caption)
    contours(corners, args.contour, caption)
    for corner, (_, _, (_, _, margin)) in corners.items():
        print(f"plot_stat_eye: {corner} margin at the target {margin:.4f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
