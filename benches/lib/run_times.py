"""The minutes of each run of a sign-off, from its run folders: the table of docs/failures/ci-time.md.

    build/venv/bin/python benches/lib/run_times.py build/signoff/lane [more folders]

A run folder is one that holds command.log.cmd (signoff writes it as the run starts) and
command.log (the run's output, which it ends); the run took from the first's time to the
second's. signoff lays a configuration's runs out as spec/BENCH/WHERE (WHERE a corner, or a
mismatch sample's folder). The table lists bench, where and minutes, run by run in the order
they started, then the runs' sum and the span from the first start to the last end. A folder
with no run in it, a run whose command.log is missing or empty (signoff makes it as the run
starts), or a run whose log ended before it started, is an error (exit 1).
"""

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path


class RunTimesError(RuntimeError):
    """No runs, or a run folder whose times cannot be read."""


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    where: str
    start: float  # s, epoch
    end: float  # s, epoch

    @property
    def minutes(self) -> float:
        return (self.end - self.start) / 60


def runs(top: Path) -> list[Run]:
    """Every run under top (a configuration's build folder), in the order they started."""
    found = []
    for cmd in sorted(Path(top).rglob("command.log.cmd")):
        log = cmd.with_name("command.log")
        if not log.is_file() or log.stat().st_size == 0:
            # signoff makes command.log as the run starts and writes the run's output into it
            raise RunTimesError(f"{cmd.parent} has no command.log or an empty one: the run did not end")
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise RunTimesError(f"{cmd.parent}: its log ended before its command was written")
        parts = cmd.parent.relative_to(top).parts
        bench, where = (parts[-2], parts[-1]) if len(parts) >= 2 else (parts[-1] if parts else "?", "")
        found.append(Run(bench, where, start, end))
    if not found:
        raise RunTimesError(f"no run folder (command.log.cmd) under {top}")
    return sorted(found, key=lambda run: (run.start, run.bench, run.where))


def table(found: list[Run]) -> str:
    """A markdown table of the runs, their sum and their span, in minutes."""
    lines = ["| bench | corner or sample | minutes |", "|---|---|---|"]
    lines += [f"| {run.bench} | {run.where} | {run.minutes:.1f} |" for run in found]
    total = sum(run.minutes for run in found)
    span = (max(run.end for run in found) - min(run.start for run in found)) / 60
    lines += [f"| all {len(found)} runs | sum | {total:.1f} |", f"| all {len(found)} runs | first start to last end | {span:.1f} |"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 1
    try:
        for top in argv:
            print(f"runs under {top}:\n")
            print(table(runs(Path(top))))
    except RunTimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
