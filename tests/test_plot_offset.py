"""benches/sampler/plot_offset.py: the samples' offsets from signoff's values.csv and the
benches' logs, checked against each other, and the plot made from them."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sampler"))
import plot_offset as plot  # noqa: E402

# sample: (sampler's signed raw, trimmed; monitor's signed raw, trimmed), mV
SAMPLES = {1: (-0.2275, 0.2275, -0.3, 0.4325), 2: (24.5243, 2.5195, 25.877, 0.5928)}
SPANS = {"tt": 59.3005, "ss": 55.1}


def log(path, **figures):
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("a bench's line\n" + "".join(f"{k} = {v:.4f}\n" for k, v in figures.items()))


def run_folder(top):
    """A spec folder of two samples and the corners tt and ss, as signoff leaves it."""
    lines = ["row,where,value,unit,netlist"]
    for n, (raw, trimmed, mon_raw, mon_trimmed) in SAMPLES.items():
        log(top / "sampler" / f"tt_sample_{n}", offset_raw_mv=abs(raw), offset_trimmed_mv=trimmed, offset_raw_signed_mv=raw)
        log(top / "monitor" / f"tt_sample_{n}", offset_raw_mv=abs(mon_raw), offset_trimmed_mv=mon_trimmed,
            offset_raw_signed_mv=mon_raw)
        lines += [f"sampler_offset_untrimmed,tt sample {n},{abs(raw):g},mV,schematic",
                  f"sampler_offset_trimmed_mismatch,tt sample {n},{trimmed:g},mV,schematic",
                  f"monitor_offset_trimmed_mismatch,tt sample {n},{mon_trimmed:g},mV,schematic"]
    for corner, span in SPANS.items():
        log(top / "sampler" / corner, trim_span_mv=span, offset_raw_mv=0.6782)
        log(top / "monitor" / corner, scan_half_range_mv=180 + span / 10)
        lines.append(f"sampler_trim_span,{corner},{span},mV,schematic")
    (top / "values.csv").write_text("\n".join(lines) + "\n")


def test_each_samples_offsets_before_and_after_trim(tmp_path):
    run_folder(tmp_path)
    made = plot.read_bench(tmp_path, "sampler", ("tt", "ss"))
    assert made["samples"] == {1: (-0.2275, 0.2275), 2: (24.5243, 2.5195)}
    assert made["reach"] == {"tt": 59.3005, "ss": 55.1}
    monitor = plot.read_bench(tmp_path, "monitor", ("tt", "ss"))
    assert monitor["samples"] == {1: (-0.3, 0.4325), 2: (25.877, 0.5928)}
    assert monitor["reach"]["ss"] == pytest.approx(185.51)


def test_the_plot_is_made(tmp_path):
    run_folder(tmp_path)
    out = tmp_path / "offset.png"
    assert plot.main([str(tmp_path), str(out), "a test", "--corners", "tt,ss"]) == 0
    assert out.stat().st_size > 10000


def test_a_log_unlike_values_csv_fails(tmp_path):
    # a sample's folder holding another sample's log: values.csv's value is not its own
    run_folder(tmp_path)
    one, two = (tmp_path / "sampler" / f"tt_sample_{n}" / "command.log" for n in (1, 2))
    one.write_text(two.read_text())
    with pytest.raises(plot.PlotError, match="values.csv gives sampler_offset_untrimmed"):
        plot.read_bench(tmp_path, "sampler", ("tt",))


def test_a_signed_offset_unlike_its_magnitude_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "monitor" / "tt_sample_2" / "command.log"
    path.write_text(path.read_text().replace("offset_raw_signed_mv = 25.8770", "offset_raw_signed_mv = 2.5877"))
    with pytest.raises(plot.PlotError, match="offset_raw_signed_mv"):
        plot.read_bench(tmp_path, "monitor", ("tt",))


@pytest.mark.parametrize("garble, message", [
    (lambda top: (top / "values.csv").unlink(), "no values"),
    (lambda top: (top / "values.csv").write_text("row,where\n"), "not signoff's values.csv"),
    (lambda top: (top / "values.csv").write_text("row,where,value,unit,netlist\nsampler_trim_span,tt,1,mV,schematic\n"),
     "no mismatch sample"),
    (lambda top: (top / "sampler" / "tt_sample_2" / "command.log").unlink(), "no bench log"),
    (lambda top: (top / "sampler" / "ss" / "command.log").write_text("trim_span_mv = big\n"), "no trim_span_mv"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, garble, message, capsys):
    run_folder(tmp_path)
    garble(tmp_path)
    with pytest.raises(plot.PlotError, match=message):
        plot.read_bench(tmp_path, "sampler", ("tt", "ss"))
    assert plot.main([str(tmp_path), str(tmp_path / "o.png"), "a test", "--corners", "tt,ss"]) == 1
    assert message in capsys.readouterr().err
