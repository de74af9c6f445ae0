"""A bench's command.log as signoff leaves it in a run folder: the figures that the bench
printed, one 'name = number' a line (the log's other lines are the bench's own text)."""
from __future__ import annotations

import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


class LogError(Exception):
    """A log is missing, lacks a figure, or a file read beside it is garbled or disagrees."""


def figures(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The log's figures (every 'name = number' line), of which `names` must all be there."""
    if not Path(path).is_file():
        raise LogError(f"no bench log at {path}")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise LogError(f"{path}: no {', '.join(missing)}")
    return found
