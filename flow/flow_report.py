"""Figures of one ORFS run of rx_digital, read from the flow's own reports and metrics.

read_run(work) takes the run's WORK_HOME (its logs/, reports/ under sky130hd/rx_digital/base):
- the detailed router's violations: 5_2_route.json, detailedroute__route__drc_errors plus
  detailedroute__antenna__violating__nets (the nets that the router's antenna check left
  violating), as route_violations;
- the worst setup and hold slack at each corner (6_report.json, the final report on the
  extracted parasitics of 6_final: finish__timing__{setup,hold}__ws__corner:NAME, written by
  flow/final_corners.tcl), and the worst of the two; the flow's own worst of both corners
  (finish__timing__{setup,hold}__ws) must agree with it;
- the cells and area after synthesis (synth_stat.txt) and at the end (6_report.json);
- each stage's minutes, from the Elapsed time line of each step's log.
Anything missing, non-numeric, infinite (an unconstrained design) or disagreeing raises
ReportError: such a run gives no figure.

alone_slacks(text) reads the worst setup and hold slack that flow/corner_sta.tcl prints for the
final layout timed at one corner alone. These are the judged figures: in the flow's session both
corners are loaded, and a generated clock's latency up to its divider mixes them (clk125's, from
CK250 through the divider, takes the other corner's delays), so lines() prints setup_slack_ns and
hold_slack_ns as the worst of the two corners each timed alone, and the session's figures beside
them (*_session_ns).
"""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
BASE = Path("sky130hd") / "rx_digital" / "base"
# A slack this large is the timer's infinity: nothing was timed.
INFINITE_NS = 1e9
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5_1": "grt", "5_2": "route",
          "5_3": "fill", "6": "finish"}


class ReportError(RuntimeError):
    """A report or metric that is missing, garbled or inconsistent."""


def load_json(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing metrics {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"unreadable metrics {path}: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"metrics {path} hold no table")
    return data


def number(metrics: dict, key: str, where: str) -> float:
    """A finite number under key."""
    if key not in metrics:
        raise ReportError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ReportError(f"{where}: {key} = {metrics[key]!r} is no number") from None
    value = float(value)
    if not math.isfinite(value) or abs(value) >= INFINITE_NS:
        raise ReportError(f"{where}: {key} = {value} (nothing timed)")
    return value


def count(metrics: dict, key: str, where: str) -> int:
    value = number(metrics, key, where)
    if value < 0 or value != int(value):
        raise ReportError(f"{where}: {key} = {value} is no count")
    return int(value)


def slacks(metrics: dict, kind: str, where: str = "6_report.json") -> dict[str, float]:
    """{corner: worst slack in ns} of kind setup or hold at each corner, and 'worst' over them,
    which must equal the flow's own worst of both (to 0.1 ps)."""
    found = {corner: number(metrics, f"finish__timing__{kind}__ws__corner:{corner}", where) for corner in CORNERS}
    worst = min(found.values())
    overall = number(metrics, f"finish__timing__{kind}__ws", where)
    if abs(overall - worst) > 1e-4:
        raise ReportError(f"{where}: the worst {kind} slack of the corners ({worst}) is not the flow's "
                          f"finish__timing__{kind}__ws ({overall})")
    found["worst"] = worst
    return found


def route_violations(metrics: dict, where: str = "5_2_route.json") -> tuple[int, int]:
    """(router DRC violations, nets with antenna violations) at the end of detailed routing."""
    return (count(metrics, "detailedroute__route__drc_errors", where),
            count(metrics, "detailedroute__antenna__violating__nets", where))


def synth_stats(text: str, where: str = "synth_stat.txt") -> tuple[int, float]:
    """(cells, area in um2) of Yosys's statistics of rx_digital after mapping."""
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    area = re.findall(r"^\s*Chip area for module '\\?rx_digital':\s*([0-9.eE+-]+)\s*$", text, re.M)
    if len(cells) != 1 or len(area) != 1:
        raise ReportError(f"{where}: no single cell count and chip area of rx_digital")
    try:
        return int(cells[0]), float(area[0])
    except ValueError:
        raise ReportError(f"{where}: garbled cell count or area") from None


def elapsed_seconds(text: str) -> float | None:
    """Seconds of a step's log from its last 'Elapsed time: [h:]m:s' line; None if it has none."""
    found = re.findall(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec", text)
    if not found:
        return None
    seconds = 0.0
    for part in found[-1].split(":"):
        seconds = seconds * 60 + float(part)
    return seconds


def stage_minutes(logs: Path) -> dict[str, float]:
    """Minutes of each stage, summed over its steps' logs (1_* synth ... 6_* finish)."""
    minutes: dict[str, float] = {}
    for log in sorted(Path(logs).glob("*.log")):
        prefix = log.name.split("_")[0]
        stage = STAGES.get("_".join(log.name.split("_")[:2])) or STAGES.get(prefix)
        seconds = elapsed_seconds(log.read_text(errors="replace"))
        if stage is None or seconds is None:
            continue
        minutes[stage] = minutes.get(stage, 0.0) + seconds / 60
    return minutes


def alone_slacks(text: str, where: str = "the one-corner timing") -> tuple[float, float]:
    """(setup, hold) worst slack in ns from flow/corner_sta.tcl's `alone_setup_ws = X` and
    `alone_hold_ws = X` lines, each exactly once."""
    found = {}
    for key in ("alone_setup_ws", "alone_hold_ws"):
        values = re.findall(rf"^{key} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ReportError(f"{where} printed {len(values)} lines {key} (one expected)")
        found[key] = number({key: values[0]}, key, where)
    return found["alone_setup_ws"], found["alone_hold_ws"]


def read_run(work: Path) -> dict:
    work = Path(work)
    logs = work / "logs" / BASE
    reports = work / "reports" / BASE
    if not (logs / "6_report.log").is_file():
        raise ReportError(f"the flow left no final report log {logs / '6_report.log'}")
    final = load_json(logs / "6_report.json")
    route = load_json(logs / "5_2_route.json")
    stat = reports / "synth_stat.txt"
    if not stat.is_file():
        raise ReportError(f"missing synthesis statistics {stat}")
    synth_cells, synth_area = synth_stats(stat.read_text(errors="replace"))
    drc, antenna = route_violations(route)
    return {
        "route_violations": drc + antenna, "route_drc": drc, "route_antenna_nets": antenna,
        "setup": slacks(final, "setup"), "hold": slacks(final, "hold"),
        "synth_cells": synth_cells, "synth_area_um2": synth_area,
        "cells": count(final, "finish__design__instance__count__stdcell", "6_report.json"),
        "area_um2": number(final, "finish__design__instance__area__stdcell", "6_report.json"),
        "minutes": stage_minutes(logs),
    }


def lines(figures: dict) -> list[str]:
    """The bench's printed figures, `name = value`: setup_slack_ns and hold_slack_ns the worst of
    the corners each timed alone (figures['alone'], which must hold both corners), the flow
    session's per corner beside them."""
    alone = figures.get("alone") or {}
    if sorted(alone) != sorted(CORNERS):
        raise ReportError(f"the one-corner timing holds corners {sorted(alone)}, not {sorted(CORNERS)}")
    out = [f"route_drc = {figures['route_drc']}", f"route_antenna_nets = {figures['route_antenna_nets']}"]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            out.append(f"{kind}_slack_{corner}_session_ns = {figures[kind][corner]:.4f}")
    out += [f"synth_cells = {figures['synth_cells']}", f"synth_area_um2 = {figures['synth_area_um2']:.1f}",
            f"cells = {figures['cells']}", f"area_um2 = {figures['area_um2']:.1f}"]
    for corner in CORNERS:
        setup, hold = alone[corner]
        out += [f"setup_slack_{corner}_alone_ns = {setup:.4f}", f"hold_slack_{corner}_alone_ns = {hold:.4f}"]
    out += [f"minutes_{stage} = {value:.2f}" for stage, value in figures["minutes"].items()]
    out += [f"route_violations = {figures['route_violations']}",
            f"setup_slack_ns = {min(alone[corner][0] for corner in CORNERS):.4f}",
            f"hold_slack_ns = {min(alone[corner][1] for corner in CORNERS):.4f}"]
    return out
