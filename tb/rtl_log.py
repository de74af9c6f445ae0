"""The RTL's own rule checks as a simulation's log shows them: every immediate assertion of rtl/
that fails prints, through Icarus, a line `ERROR: FILE:LINE: MESSAGE` ($error; `FATAL: ..` for
$fatal) and a `Time: .. Scope: ..` line under it. The logic bench (tb/run_logic.py) counts each
such line as a failed check, whatever the cocotb tests found.

rule_errors(path) reads the log that tb/sim.py keeps (folder/MODULE.log) and returns its error
lines in order; a missing log raises LogError (a check that can't run fails). A line that starts
`ERROR:` or `FATAL:` but names no file and line is still an error (its file and line empty).
Lines that cocotb itself logs (`  12.00ns ERROR  ..`, indented, with a time) are not the RTL's
and are not counted here: a failed cocotb test shows in the bench's own checks.
"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

LINE = re.compile(r"^(ERROR|FATAL):\s*(?:(\S+?):(\d+):)?\s?(.*?)\s*$")


class LogError(RuntimeError):
    """A simulator's log that cannot be read."""


@dataclasses.dataclass(frozen=True)
class RuleError:
    level: str  # ERROR or FATAL
    file: str  # the source file, "" where the line names none
    line: int  # its line, 0 where none
    message: str  # the assertion's message, "" for an assertion without one

    @property
    def rule(self) -> str:
        """The rule the line reports: the message up to its first colon ("rx_cdr rule 2"),
        else the source file's name and line."""
        head = self.message.split(":", 1)[0].strip()
        return head or f"{Path(self.file).name}:{self.line}"


def rule_errors(path) -> list[RuleError]:
    """The RTL's error lines in the simulator's log at path, in order."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"the simulator's log {path} is missing")
    errors = []
    for text in path.read_text(errors="replace").splitlines():
        match = LINE.match(text)
        if match:
            level, file, line, message = match.groups()
            errors.append(RuleError(level, file or "", int(line or 0), message))
    return errors


def by_rule(errors: list[RuleError]) -> list[tuple[str, int, RuleError]]:
    """(rule, how many lines, the first of them), in the order each rule first failed."""
    counts: dict[str, list] = {}
    for error in errors:
        entry = counts.setdefault(error.rule, [0, error])
        entry[0] += 1
    return [(rule, count, first) for rule, (count, first) in counts.items()]
