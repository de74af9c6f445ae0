"""Copies a PNG that a bench made, with a line under it naming the run that made it.

    build/venv/bin/python benches/lane/caption.py IN.png OUT.png "caption"

Generated file: OUT.png is IN.png (the picture unchanged, pixel for pixel) over a white band
that holds the caption, made by this script. A missing or unreadable IN.png, or an empty
caption, fails (exit 1).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND = 28  # pixels of caption band under the picture


def captioned(picture: np.ndarray, caption: str) -> np.ndarray:
    """The picture (rows, columns, RGB or RGBA floats) over a white band with the caption."""
    if not caption.strip():
        raise ValueError("an empty caption names no run")
    rows, cols = picture.shape[:2]
    dpi = 100
    fig = plt.figure(figsize=(cols / dpi, (rows + BAND) / dpi), dpi=dpi)
    fig.figimage(picture[..., :3], xo=0, yo=BAND, origin="upper")
    fig.text(0.01, BAND / 2 / (rows + BAND), caption, fontsize=7, va="center")
    fig.canvas.draw()
    out = np.asarray(fig.canvas.buffer_rgba())[..., :3].astype(float) / 255
    plt.close(fig)
    return out


def save(fig, out: Path, caption: str) -> None:
    """A bench's plot saved with its caption, the run that made it, in small type along its foot."""
    if not caption.strip():
        raise ValueError("an empty caption names no run")
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_arguments(parser, argv: list[str] | None, corners: tuple[str, ...]):
    """A plot script's arguments with the two that every such script takes: `run`, the run that
    made its inputs, in words (an empty one is refused), and --corners (a comma-separated list,
    `corners` by default), returned as a tuple."""
    parser.add_argument("run", help="the run that made the inputs, in words")
    parser.add_argument("--corners", default=",".join(corners), help="the corners to plot, comma-separated")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("an empty run names no run")
    args.corners = tuple(args.corners.split(","))
    return args


def save_lines(fig, out: Path, lines: list[str], band: float) -> None:
    """A plot saved with a caption of several lines in small type along its foot, its lower
    `band` (a fraction of its height), the plot laid out above it."""
    if not lines or not all(line.strip() for line in lines):
        raise ValueError("an empty caption names no run")
    step = band / (len(lines) + 0.5)
    for number, line in enumerate(lines):
        fig.text(0.01, band - step * (number + 1), line, fontsize=6)
    fig.savefig(out)
    plt.close(fig)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 1
    source, target, caption = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        picture = plt.imread(source)
        out = captioned(picture, caption)
    except (OSError, ValueError, SyntaxError) as error:
        print(f"caption: {source}: {error}", file=sys.stderr)
        return 1
    plt.imsave(target, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
