"""docs/datasheet.py: the datasheet from a whole sign-off run, on runs made here in a folder of
signoff's layout (report.json, spec/values.csv, spec/table.md, spec/BENCH/CORNER/command.log)."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docs"))
import datasheet  # noqa: E402


def make_run(top: Path, config: str, value_of=None, status_of=None, samples=("1.5", "3.25")) -> None:
    """A run of every row of signoff/CONFIG.limits.toml: a value at each of its corners (value_of
    (row, corner), else 1 + the corner's index), two mismatch samples where it has samples, a
    'met' status (or status_of(row)), and a command.log at each corner of each bench."""
    corners, rows = datasheet.read_limits(config)
    names = [c["name"] for c in corners]
    folder = top / config
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    table = ["| " + " | ".join(datasheet.TABLE_HEADER) + " |", "|" + "---|" * len(datasheet.TABLE_HEADER)]
    for row in rows:
        netlist = "extracted" if config == "pi" else "schematic"
        for corner in row.corners:
            value = value_of(row.name, corner) if value_of else f"{1 + names.index(corner)}"
            lines.append(f"{row.name},{corner},{value},{row.unit},{netlist}")
        for k, value in enumerate(samples[:2] if row.samples else ()):
            lines.append(f"{row.name},tt sample {k + 1},{value},{row.unit},{netlist}")
        status = status_of(row.name) if status_of else "met"
        table.append(f"| {row.about} | {row.limit} | 1 | {row.unit} | tt | 1 | 3 | {status} |")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    bits = {"lane": ["bits", "eye_bits", "eye_decision_bits", "monitor_bits", "scan_dwell_bits"],
            "model": ["det_bits", "cdr_bits"]}
    for bench in {row.bench for row in rows}:
        for corner in names:
            log = folder / "spec" / bench / corner / "command.log"
            log.parent.mkdir(parents=True)
            figures = [f"{name} = 256" for name in bits.get(bench, [])] + [f"figure_{corner} = 2.5"]
            figures += [f"{name} = {value}" for name, value in MORE_FIGURES.get(bench, {}).items()]
            log.write_text("a line of text\n" + "\n".join(figures) + "\n")
    report = {"verdict": "PASS", "checks": {"spec": {"status": "pass", "items": []}},
              "figures": {"pi.area_um2": 26915.08} if config == "pi" else {}}
    (folder / "report.json").write_text(json.dumps(report))


def build(tmp_path: Path, **lane) -> str:
    make_run(tmp_path, "lane", **lane)
    make_run(tmp_path, "pi")
    return datasheet.write([datasheet.read_run(tmp_path, c) for c in datasheet.CONFIGS], "a test run")


def row_cells(text: str, name: str) -> list[str]:
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_each_value_stands_under_its_own_corner(tmp_path):
    values = {("eye_height_slow", "ss"): "356.9", ("channel_loss", "tt"): "14.34", ("channel_loss", "ss"): "14.35",
              ("channel_loss", "ff"): "14.36"}
    text = build(tmp_path, value_of=lambda row, corner: values.get((row, corner), "7"))
    header = row_cells(text, "row")
    cells = row_cells(text, "eye_height_slow")
    assert cells[header.index("ss")] == "356.9" and cells[header.index("tt")] == "" and cells[header.index("ff")] == ""
    cells = row_cells(text, "channel_loss")
    assert [cells[header.index(c)] for c in ("tt", "ss", "ff")] == ["14.34", "14.35", "14.36"]
    assert cells[header.index("limit")] == "at least 14 dB" and cells[header.index("kind")] == "binding"


def test_source_kind_and_status_are_the_rows_own(tmp_path):
    text = build(tmp_path, status_of=lambda row: "not met" if row == "model_timing_margin" else "met")
    header = row_cells(text, "row")
    margin = row_cells(text, "model_timing_margin")
    assert margin[header.index("source")] == "model (estimate)" and margin[header.index("status")] == "not met"
    eye = row_cells(text, "eye_height_slow")
    # bench lane holds the drawn pi (signoff/lane.toml), which signoff hands it extracted
    assert eye[header.index("source")] == "transistors (schematic leaves, pi extracted)"
    assert eye[header.index("status")] == "met"
    assert (row_cells(text, "model_vs_lane_height")[header.index("source")]
            == "model against transistors (schematic leaves, pi extracted)")
    assert row_cells(text, "sampler_trim_span")[header.index("source")] == "transistors (schematic)"
    assert row_cells(text, "pi_inl_drawn")[header.index("source")] == "transistors (extracted)"
    assert row_cells(text, "eye_height_slow_stretch")[header.index("kind")] == "stretch"
    assert row_cells(text, "model_rj")[header.index("kind")] == "stated"
    assert "26,915 um2" in text and "SIGNOFF PASS" in text


@pytest.mark.parametrize("samples", [("1.5", "3.25"), ("3.25", "1.5")])
def test_mismatch_samples_least_and_greatest_in_either_order(tmp_path, samples):
    text = build(tmp_path, samples=samples)
    header = row_cells(text, "row")
    cells = row_cells(text, "sampler_offset_trimmed_mismatch")
    assert cells[header.index("mismatch")] == "2 samples at tt: 1.5 to 3.25"


def test_bits_and_bench_figures_are_printed(tmp_path):
    text = build(tmp_path)
    assert row_cells(text, "bits compared in the transistor lane (D0 and D1)")[2:5] == ["256", "256", "256"]
    assert "| figure_ss |" in text and "Bench pi of signoff/pi.toml:" in text
    assert all(f"]({name}.png)" in text for name in ("eye_scan", "bathtub", "ber_contour", "sampler_offset"))
    assert "](pi_inl.png)" in text and "signoff/lane.toml in a test run" in text


def test_ports_registers_and_pending_come_from_the_sources(tmp_path):
    text = build(tmp_path)
    assert "| bus_rdata_o | output | [15:0] |" in text and "the register bus (rx_regs)" in text
    assert "0x10  STATUS (ro)" in text and "PADP PADN" in text and "| ci_time |" in text


def test_a_missing_input_fails(tmp_path):
    make_run(tmp_path, "lane")
    (tmp_path / "lane" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: missing"):
        datasheet.read_run(tmp_path, "lane")


@pytest.mark.parametrize("garble, message", [
    (lambda f: f.write_text(f.read_text().replace(",1,", ",abc,", 1)), "is not a number"),
    (lambda f: f.write_text(f.read_text() + "not_a_row,tt,1,,schematic\n"), "is no row"),
    (lambda f: f.write_text("\n".join(f.read_text().splitlines()[:1]) + "\n"), "no values"),
    (lambda f: f.write_text(f.read_text().replace("row,where", "row,place")), "header"),
])
def test_a_garbled_values_file_fails(tmp_path, garble, message):
    make_run(tmp_path, "lane")
    garble(tmp_path / "lane" / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_run(tmp_path, "lane")


def test_a_row_without_signoffs_status_fails(tmp_path):
    make_run(tmp_path, "lane")
    table = tmp_path / "lane" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "in Icarus" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="logic_reset .* has no line in table.md"):
        datasheet.read_run(tmp_path, "lane")


def test_a_garbled_bench_figure_or_report_fails(tmp_path):
    make_run(tmp_path, "lane")
    log = tmp_path / "lane" / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text() + "eye_height_mv = high\n")
    with pytest.raises(datasheet.DatasheetError, match="eye_height_mv = 'high' is not a number"):
        datasheet.read_run(tmp_path, "lane")
    log.write_text("bits = 256\n")
    (tmp_path / "lane" / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(datasheet.DatasheetError, match="no 'checks'"):
        datasheet.read_run(tmp_path, "lane")


def test_main_fails_on_an_empty_run_folder(tmp_path, capsys):
    assert datasheet.main(["--run", "none", "--signoff", str(tmp_path), "--out", str(tmp_path / "d.md")]) == 1
    assert "missing" in capsys.readouterr().err and not (tmp_path / "d.md").exists()


# ---- power by block (bench lane) and input impedance (bench model) -------------------------
MORE_FIGURES = {
    "lane": {**{f"power_{g}_uw": f"{100 + k}.5" for k, (g, _) in enumerate(datasheet.POWER_GROUPS)},
             **{f"share_{g}_pct": f"{10 + k}.25" for k, (g, _) in enumerate(datasheet.POWER_GROUPS)},
             "power_total_uw": "25410.0", "energy_pj_bit": "12.705",
             **{f"cursor_{k}_lane_mv": f"{k2}1.50" for k2, (k, _) in enumerate(datasheet.CURSORS)},
             **{f"cursor_{k}_model_mv": f"-{k2}2.25" for k2, (k, _) in enumerate(datasheet.CURSORS)},
             "cursor_main_error_pct": "4.10", "cursor_post1_error_pct": "12.30",
             "cursor_lane_residual_mv": "3.51", "cursor_bits": "257"},
    "model": {**{f"zin_{t}mhz_re_ohm": f"9{k}.50" for k, (t, _) in enumerate(datasheet.MATCH_FREQS)},
              **{f"zin_{t}mhz_im_ohm": f"{'-' if k else ''}{k}.25" for k, (t, _) in enumerate(datasheet.MATCH_FREQS)},
              **{f"return_loss_{t}mhz_db": f"-2{k}.10" for k, (t, _) in enumerate(datasheet.MATCH_FREQS)},
              "return_loss_worst_db": "-17.40", "return_loss_worst_mhz": "1000.0"},
}


def test_power_by_block_and_input_impedance_at_each_corner(tmp_path):
    text = build(tmp_path)
    power = text[text.index("## Power by block"):text.index("## Input impedance")]
    assert "schematic leaves, pi extracted" in power and "a test run" in power
    assert row_cells(power, "data interpolator") == ["data interpolator"] + ["102.5 uW, 12.25 %"] * 3
    assert row_cells(power, "whole slice (energy per bit at 2 Gb/s)")[1:] == ["25410.0 uW, 12.705 pJ/bit"] * 3
    match = text[text.index("## Input impedance"):text.index("## Figures the benches")]
    assert "samplers held in reset" in match and "ngspice" in match
    assert row_cells(match, "1 GHz (Nyquist)")[1:] == ["92.50 - j2.25 ohm, -22.10 dB"] * 3
    assert row_cells(match, "100 MHz")[1] == "90.50 + j0.25 ohm, -20.10 dB"  # a positive imaginary part
    assert row_cells(match, "worst from DC to 1 GHz")[1:] == ["-17.40 dB at 1000.0 MHz"] * 3


@pytest.mark.parametrize("bench, name", [("lane", "share_pi_e_pct"), ("lane", "power_total_uw"),
                                         ("model", "return_loss_2000mhz_db"), ("model", "zin_500mhz_im_ohm")])
def test_a_power_or_impedance_figure_missing_at_a_corner_fails(tmp_path, bench, name):
    make_run(tmp_path, "lane")
    make_run(tmp_path, "pi")
    log = tmp_path / "lane" / "spec" / bench / "ss" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name + " ")))
    runs = [datasheet.read_run(tmp_path, c) for c in datasheet.CONFIGS]
    with pytest.raises(datasheet.DatasheetError, match=f"bench {bench}'s log at ss prints no {name}"):
        datasheet.write(runs, "a test run")


def test_cursors_lane_against_model_at_each_corner(tmp_path):
    text = build(tmp_path)
    part = text[text.index("## Cursors: the model against the lane"):text.index("## Figures the benches")]
    assert row_cells(part, "h0, the main cursor")[1:] == ["11.50 / -12.25 mV"] * 3
    assert row_cells(part, "h1")[1:] == ["21.50 / -22.25 mV"] * 3
    assert row_cells(part, "main cursor, first post-cursor: model against lane")[1:] == ["4.10 %, 12.30 %"] * 3
    assert row_cells(part, "lane samples fitted, the fit's residual")[1] == "257, 3.51 mV rms"


def test_a_cursor_missing_at_a_corner_fails(tmp_path):
    make_run(tmp_path, "lane")
    make_run(tmp_path, "pi")
    log = tmp_path / "lane" / "spec" / "lane" / "ff" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("cursor_post2_model_mv ")))
    runs = [datasheet.read_run(tmp_path, c) for c in datasheet.CONFIGS]
    with pytest.raises(datasheet.DatasheetError, match="bench lane's log at ff prints no cursor_post2_model_mv"):
        datasheet.write(runs, "a test run")


# ---- signoff's status of a row whose bench holds the drawn pi, extracted -------------------
PI_BESIDE = "; simulated: schematic leaves, the pi extracted (capacitance)"


@pytest.mark.parametrize("order", [("eye_height_slow", "sampler_trim_span"), ("sampler_trim_span", "eye_height_slow")])
def test_status_on_the_schematic_says_what_was_simulated(order):
    # bench lane holds the drawn pi (signoff/lane.toml, parasitics "c"); bench sampler does not
    drawn, extraction = datasheet.drawn_cells("lane"), datasheet.extraction_of("lane")
    bench = {"eye_height_slow": "lane", "sampler_trim_span": "sampler"}
    expect = {"eye_height_slow": "met on the schematic" + PI_BESIDE, "sampler_trim_span": "met on the schematic"}
    for row in order:
        assert datasheet.status_text("met on the schematic", drawn[bench[row]], extraction) == expect[row]
    assert datasheet.status_text("met", drawn["lane"], extraction) == "met"
    assert (datasheet.status_text("met on the schematic (stretch)", ["pi"], {"pi": "resistance and capacitance"})
            == "met on the schematic (stretch); simulated: schematic leaves, the pi extracted (resistance and capacitance)")


def test_the_datasheets_status_column_names_the_extracted_pi(tmp_path):
    text = build(tmp_path, status_of=lambda row: "measured on the schematic (stretch)" if row == "model_rj"
                 else "met on the schematic")
    header = row_cells(text, "row")
    status = lambda name: row_cells(text, name)[header.index("status")]  # noqa: E731
    assert status("eye_height_slow") == "met on the schematic" + PI_BESIDE      # bench lane
    assert status("pi_inl") == "met on the schematic" + PI_BESIDE               # bench pi (--table)
    assert status("model_rj") == "measured on the schematic (stretch)" + PI_BESIDE  # bench model
    assert status("sampler_trim_span") == "met on the schematic"                # bench sampler
    assert status("scan_voltage_range") == "met on the schematic"               # bench monitor
    assert status("logic_bench") == "met on the schematic"                      # bench logic


def test_the_notes_follow_the_plots(tmp_path):
    text = build(tmp_path)
    notes = text[text.index("## Notes"):]
    assert text.index("## Plots") < text.index("## Notes")
    assert [line for line in notes.splitlines() if line.startswith("### ")] == [f"### {t}" for t, _ in datasheet.NOTES]
    assert "0.541 UI" in notes and "26,915 um2" in notes and "b977c5e" in notes
