"""Plots the interpolator's INL against its code at tt, ss and ff: its schematic beside its
extracted layout, with the specification's limit.

    build/venv/bin/python benches/pi/plot_inl.py SCHEMATIC.json RUN_FOLDER OUT.png "run"

SCHEMATIC.json is the data file of the schematic pi's tables (docs/pi_inl_schematic.json, made
by `make pi-inl-schematic`, benches/pi/inl_data.py), whose command and commit the plot names;
RUN_FOLDER is signoff's folder of signoff/lane.toml in a whole sign-off run (build/signoff/lane),
whose bench pi wrote phase_table.txt at each corner on the extracted pi, and "run" names that
run. Generated file: the PNG is made by this script from those files. Each code's INL is
pimeasure.inl_by_code_deg of the table, the bench's own (its largest magnitude is the bench's
inl_deg); the limit is row pi_inl's max in signoff/lane.limits.toml, drawn at + and -. A
missing or garbled table or data file fails (exit 1).
"""
from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import caption as caption_  # noqa: E402
import inl_data  # noqa: E402
import pimeasure  # noqa: E402
import run_pi  # noqa: E402
from inl_data import CORNERS, InlDataError  # noqa: E402

LIMITS = inl_data.ROOT / "signoff" / "lane.limits.toml"


def inl_limit_deg(path: Path = LIMITS) -> float:
    """Row pi_inl's max (deg) in the limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        return float(next(row["max"] for row in rows if row.get("name") == inl_data.ROW))
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError, ValueError) as error:
        raise InlDataError(f"{path} gives no max of row {inl_data.ROW}: {error!r}") from None


def inl_curves(tables: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Each corner's 64 INL values (deg) of its table (s), as the pi bench computes them."""
    return {corner: pimeasure.inl_by_code_deg(table, run_pi.PERIOD) for corner, table in tables.items()}


def main(schematic_file: Path, run_folder: Path, out: Path, run: str) -> None:
    if not run.strip():
        raise InlDataError("an empty run name names no run")
    header, schematic_tables = inl_data.read_data(schematic_file)
    if header["netlist"] != "schematic":
        raise InlDataError(f"{schematic_file} holds the {header['netlist']} pi's tables, not the schematic's")
    schematic = inl_curves(schematic_tables)
    extracted = inl_curves(inl_data.run_tables(run_folder, "extracted"))
    limit = inl_limit_deg()
    codes = np.arange(pimeasure.CODES)
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.8), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        axis.plot(codes, extracted[corner], "-", color="C0", lw=1.4,
                  label=f"extracted, peak {np.abs(extracted[corner]).max():.2f} deg")
        axis.plot(codes, schematic[corner], "--", color="C1", lw=1.2,
                  label=f"schematic, peak {np.abs(schematic[corner]).max():.2f} deg")
        for sign in (1, -1):
            axis.axhline(sign * limit, color="C3", ls=":", lw=1.2, label=f"limit +/-{limit:g} deg" if sign > 0 else None)
        axis.set_title(corner)
        axis.set_xlabel("code")
        axis.set_xlim(0, pimeasure.CODES - 1)
        axis.set_ylim(-1.2 * limit, 1.2 * limit)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("INL (deg of the 1 GHz period)")
    commit = header["commit"][:7] + header["commit"][40:]
    caption_.save(fig, out, f"INL of OUT rising, one upward turn (run_pi.py --table). Extracted: bench pi of "
                            f"signoff/lane.toml in {run}. Schematic: the same bench, {header['command']} at {commit}.")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4])
    except InlDataError as error:
        sys.exit(f"plot_inl: {error}")
