"""The stock flow's report parser (flow/flow_report.py): known answers from a run folder laid out
as ORFS leaves it, the worst of the two corners in both orders, and missing or garbled reports
that must fail."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402

STAT = """
=== rx_digital ===

     3889 3.75E+04 cells
       42 1.05E+03   sky130_fd_sc_hd__dfrtn_1

   Chip area for module '\\rx_digital': 37518.483200
     of which used for sequential elements: 14426.336000 (38.45%)
"""


def final_metrics(setup=(-1.25, -0.40), hold=(0.12, 0.031)):
    """6_report.json with the slow and fast corners' slacks (ns) and the flow's worst of both."""
    return {
        "finish__timing__setup__ws": min(setup), "finish__timing__hold__ws": min(hold),
        "finish__timing__setup__ws__corner:slow": setup[0], "finish__timing__setup__ws__corner:fast": setup[1],
        "finish__timing__hold__ws__corner:slow": hold[0], "finish__timing__hold__ws__corner:fast": hold[1],
        "finish__design__instance__count__stdcell": 5123, "finish__design__instance__area__stdcell": 48211.5,
    }


def lay_out(work: Path, final=None, route=None, stat=STAT, logs=True):
    base_logs = work / "logs" / "sky130hd" / "rx_digital" / "base"
    base_reports = work / "reports" / "sky130hd" / "rx_digital" / "base"
    base_logs.mkdir(parents=True)
    base_reports.mkdir(parents=True)
    if final is not None:
        (base_logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (base_logs / "5_2_route.json").write_text(json.dumps(route))
    if stat is not None:
        (base_reports / "synth_stat.txt").write_text(stat)
    if logs:
        (base_logs / "1_2_yosys.log").write_text("Elapsed time: 0:19.18[h:]min:sec. CPU time: user 1\n")
        (base_logs / "5_2_route.log").write_text("Elapsed time: 1:02:03.00[h:]min:sec.\n")
        (base_logs / "6_report.log").write_text("Elapsed time: 0:42.00[h:]min:sec.\n")
    return work


ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}


def test_known_answer(tmp_path):
    figures = flow_report.read_run(lay_out(tmp_path, final_metrics(), ROUTE))
    assert figures["route_violations"] == 5 and figures["route_drc"] == 3 and figures["route_antenna_nets"] == 2
    assert figures["setup"] == {"slow": -1.25, "fast": -0.40, "worst": -1.25}
    assert figures["hold"] == {"slow": 0.12, "fast": 0.031, "worst": 0.031}
    assert figures["synth_cells"] == 3889 and figures["synth_area_um2"] == pytest.approx(37518.4832, abs=1e-6)
    assert figures["cells"] == 5123 and figures["area_um2"] == pytest.approx(48211.5, abs=1e-6)
    minutes = figures["minutes"]
    assert minutes["synth"] == pytest.approx(19.18 / 60, abs=1e-9)
    assert minutes["route"] == pytest.approx(62.05, abs=1e-9)
    assert minutes["finish"] == pytest.approx(0.7, abs=1e-9)
    figures["alone"] = {"slow": (-1.10, 0.15), "fast": (-0.30, 0.04)}
    printed = dict(line.split(" = ") for line in flow_report.lines(figures))
    assert printed["route_violations"] == "5"
    # judged: the worst of the corners each timed alone, not the session's -1.25 / 0.031
    assert printed["setup_slack_ns"] == "-1.1000" and printed["hold_slack_ns"] == "0.0400"
    assert printed["setup_slack_fast_session_ns"] == "-0.4000" and printed["hold_slack_slow_session_ns"] == "0.1200"
    assert printed["cells"] == "5123" and printed["area_um2"] == "48211.5"


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("slow_first_worse", [True, False])
def test_worst_corner_in_both_orders(tmp_path, kind, slow_first_worse):
    pair = (-0.7, 0.2) if slow_first_worse else (0.2, -0.7)
    final = final_metrics(**{kind: pair})
    figures = flow_report.read_run(lay_out(tmp_path, final, ROUTE))
    assert figures[kind]["worst"] == -0.7
    assert figures[kind]["slow"] == pair[0] and figures[kind]["fast"] == pair[1]


def test_corners_disagreeing_with_the_flow_fail(tmp_path):
    final = final_metrics()
    final["finish__timing__setup__ws"] = -2.5  # the flow's worst is not either corner's
    with pytest.raises(flow_report.ReportError, match="not the flow"):
        flow_report.read_run(lay_out(tmp_path, final, ROUTE))


@pytest.mark.parametrize("missing", ["final", "route", "stat", "log"])
def test_a_missing_report_fails(tmp_path, missing):
    work = lay_out(tmp_path, None if missing == "final" else final_metrics(), None if missing == "route" else ROUTE,
                   None if missing == "stat" else STAT, logs=missing != "log")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_run(work)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws__corner:fast", "finish__timing__setup__ws__corner:slow",
                                 "finish__design__instance__count__stdcell"])
def test_a_missing_metric_fails(tmp_path, key):
    final = final_metrics()
    del final[key]
    with pytest.raises(flow_report.ReportError, match="has no"):
        flow_report.read_run(lay_out(tmp_path, final, ROUTE))


@pytest.mark.parametrize("value", ["n/a", None, 1e30, float("inf")])
def test_a_garbled_or_untimed_slack_fails(tmp_path, value):
    final = final_metrics()
    final["finish__timing__setup__ws__corner:fast"] = value
    with pytest.raises(flow_report.ReportError):
        flow_report.read_run(lay_out(tmp_path, final, ROUTE))


def test_garbled_files_fail(tmp_path):
    work = lay_out(tmp_path, final_metrics(), ROUTE)
    (work / "logs" / "sky130hd" / "rx_digital" / "base" / "5_2_route.json").write_text("{ drc: 0")
    with pytest.raises(flow_report.ReportError, match="unreadable"):
        flow_report.read_run(work)
    route = dict(ROUTE, detailedroute__route__drc_errors=1.5)
    with pytest.raises(flow_report.ReportError, match="no count"):
        flow_report.route_violations(route)
    with pytest.raises(flow_report.ReportError):
        flow_report.synth_stats("no statistics here")


def test_one_corner_timing_known_answer():
    text = "[INFO ORD-0030] Using 1 thread(s).\nalone_setup_ws = -0.5442\nalone_hold_ws = 0.0828\n"
    assert flow_report.alone_slacks(text) == (-0.5442, 0.0828)


@pytest.mark.parametrize("text", ["alone_setup_ws = -0.5442\n",
                                  "alone_setup_ws = -0.5\nalone_hold_ws = 0.1\nalone_hold_ws = 0.2\n",
                                  "alone_setup_ws = INF\nalone_hold_ws = 0.1\n",
                                  "alone_setup_ws = 1e+30\nalone_hold_ws = 0.1\n", ""])
def test_one_corner_timing_missing_or_garbled_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.alone_slacks(text)


def one_corner_figures(alone):
    return {"route_drc": 0, "route_antenna_nets": 0, "route_violations": 0,
            "setup": {"slow": -1.0, "fast": 0.5, "worst": -1.0}, "hold": {"slow": 0.3, "fast": 0.1, "worst": 0.1},
            "synth_cells": 1, "synth_area_um2": 2.0, "cells": 3, "area_um2": 4.0, "minutes": {}, "alone": alone}


@pytest.mark.parametrize("slow_worse", [True, False])
def test_judged_slack_is_the_worst_corner_timed_alone_in_both_orders(slow_worse):
    """setup_slack_ns and hold_slack_ns: the worse of the two corners each timed alone, whichever
    corner it is; the session's figures (-1.0 setup, 0.1 hold) printed beside, not judged."""
    pair = ((-0.9, 0.31), (0.6, 0.02)) if slow_worse else ((0.6, 0.02), (-0.9, 0.31))
    printed = dict(line.split(" = ") for line in flow_report.lines(one_corner_figures(dict(zip(("slow", "fast"), pair)))))
    assert printed["setup_slack_ns"] == "-0.9000" and printed["hold_slack_ns"] == "0.0200"
    assert printed["setup_slack_slow_alone_ns"] == f"{pair[0][0]:.4f}" and printed["hold_slack_fast_alone_ns"] == f"{pair[1][1]:.4f}"
    assert printed["setup_slack_slow_session_ns"] == "-1.0000" and printed["hold_slack_fast_session_ns"] == "0.1000"


@pytest.mark.parametrize("alone", [None, {}, {"slow": (0.1, 0.1)}, {"fast": (0.1, 0.1)}])
def test_no_judged_slack_without_both_corners_timed_alone(alone):
    with pytest.raises(flow_report.ReportError, match="one-corner"):
        flow_report.lines(one_corner_figures(alone))


@pytest.mark.parametrize("recipe", ["@echo stopped; exit 3", "@true"])
def test_a_stopped_flow_or_one_without_reports_gives_no_figure(tmp_path, monkeypatch, capsys, recipe):
    """flow/run_flow.py on a stand-in flow whose make stops, or ends leaving no report: exit 1,
    no figure printed."""
    import run_flow

    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert run_flow.main(["--out", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr().out
    assert "route_violations" not in printed and "slack" not in printed
    assert (tmp_path / "run" / "src" / "rx_digital.sv").is_file()


def test_missing_rtl_fails(tmp_path, monkeypatch, capsys):
    import run_flow

    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert run_flow.main(["--rtl", str(tmp_path / "none"), "--out", str(tmp_path / "run")]) == 1
    assert "missing RTL" in capsys.readouterr().err


@pytest.mark.parametrize("given, expected", [(None, "PASSIVE"), ("ACTIVE", "ACTIVE")])
def test_the_flow_runs_with_passive_openmp_threads_unless_told(tmp_path, monkeypatch, given, expected):
    """The stand-in flow records the OMP_WAIT_POLICY and NUM_CORES that make hands it."""
    import run_flow

    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    seen = tmp_path / "seen.txt"
    (flow_home / "Makefile").write_text(f"finish:\n\t@echo $$OMP_WAIT_POLICY $$NUM_CORES > {seen}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("NUM_CORES", "3")
    if given is None:
        monkeypatch.delenv("OMP_WAIT_POLICY", raising=False)
    else:
        monkeypatch.setenv("OMP_WAIT_POLICY", given)
    assert run_flow.main(["--out", str(tmp_path / "run")]) == 1  # no reports: no figure
    assert seen.read_text().split() == [expected, "3"]


def test_peak_memory_of_the_steps(tmp_path):
    """run_flow.peak_mb: the largest 'Peak memory' of the step logs, in MB (KB / 1024), whichever
    log holds it; none found fails."""
    import run_flow
    logs = tmp_path / "logs" / "sky130hd" / "rx_digital" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("Elapsed time: 0:10.00[h:]min:sec. CPU time: user 9 sys 1 (99%). Peak memory: 2097152KB.\n")
    (logs / "1_synth.log").write_text("Elapsed time: 0:01.00[h:]min:sec. Peak memory: 1024KB.\n")
    assert run_flow.peak_mb(tmp_path) == 2048.0
    (logs / "6_report.log").write_text("Peak memory: 3145728KB.\n")
    assert run_flow.peak_mb(tmp_path) == 3072.0
    for path in logs.iterdir():
        path.write_text("no figure\n")
    with pytest.raises(flow_report.ReportError, match="states its peak memory"):
        run_flow.peak_mb(tmp_path)
