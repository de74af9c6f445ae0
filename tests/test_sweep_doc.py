"""benches/sweeps/sweep_doc.py: a sweep's section written from its record and its runs' output,
the other sections kept, a missing record failing and leaving the document as it was."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sweeps"))
import sweep_doc  # noqa: E402


def logic_record(root: Path, failures: int) -> Path:
    """A record of one logic round whose bench printed `failures` failed checks of 147."""
    top = root / "build" / "sweeps" / "logic"
    run = top / "round1" / "spec" / "logic" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cmd\n")
    fails = "".join(f"FAIL cdr_lock.{8 * n + 1}.locked: locked after 0 cycles\n" for n in range(failures))
    fails += "".join(f"pass cdr_lock.{8 * n + 1}.locked: locked after 300 cycles\n" for n in range(failures, 8))
    (run / "command.log").write_text(f"pass registers.ctrl: fine\n{fails}checks = 147\nfailures = {failures}\n")
    (top / "round1.log").write_text("logic tt: failures=0\nrow logic_bench, met: 0 (at most 0) at tt\n")
    step = {"name": "round1", "argv": ["signoff", "sim", "signoff/lane.toml", "logic", "-j", "2", "--out",
                                       "build/sweeps/logic/round1"], "env": {"LOGIC_ROUND": "1", "LOGIC_JOBS": "2"},
            "out": "build/sweeps/logic/round1", "rc": 1 if failures else 0, "start": 1000.0, "end": 1126.0,
            "log": "build/sweeps/logic/round1.log"}
    record = {"sweep": "logic", "commit": "abc1234", "changed_files": [], "jobs": 2, "nice": "10", "samples": 100,
              "rounds": 1, "reads": 128, "started": 1000.0, "steps": [step]}
    (top / "record.json").write_text(json.dumps(record))
    return top


def test_a_logic_round_with_its_failures_and_the_other_sections_kept(tmp_path):
    doc = tmp_path / "docs" / "long_sweeps.md"
    doc.parent.mkdir()
    top = logic_record(tmp_path, failures=2)
    assert sweep_doc.write("lane-ss", top.parent / "lane-ss", doc, not_run="no time on two cores") == 0
    assert sweep_doc.write("logic", top, doc) == 0
    text = doc.read_text()
    assert text.startswith("# Long sweeps") and "Not run: no time on two cores" in text
    assert "| 1 | 100 | 1, 9, 17, 25, 33, 41, 49, 57 | 147 | 2 | 1 |" in text
    assert "- round 1: FAIL cdr_lock.1.locked: locked after 0 cycles" in text
    assert "Commands that failed: round1." in text and "on commit abc1234 (no tracked file changed)" in text
    assert "`make sweep-logic LOGIC_ROUNDS=1`" in text and "2.1 minutes" in text
    # a second run of one sweep replaces its own section alone
    assert sweep_doc.write("lane-ss", top.parent / "lane-ss", doc, not_run="again") == 0
    again = doc.read_text()
    assert "Not run: again" in again and "no time on two cores" not in again and again.count("## ") == 2
    assert again.index("sweep-lane-ss") < again.index("sweep-logic")


def test_a_missing_record_fails_and_leaves_the_document(tmp_path):
    doc = tmp_path / "docs" / "long_sweeps.md"
    doc.parent.mkdir()
    doc.write_text("# Long sweeps\nkept\n")
    assert sweep_doc.write("mismatch", tmp_path / "build" / "sweeps" / "mismatch", doc) == 1
    assert doc.read_text() == "# Long sweeps\nkept\n"
    assert sweep_doc.write("nope", tmp_path, doc) == 1
