"""The logic bench's rounds (tb/inputs.py logic_round and round_inputs, tb/run_logic.py
logic_jobs): round 0, CI's bench, keeps the link's fixed seeds 11 .. 33 and cdr_lock's starting
codes 0, 8, .., 56; make sweep-logic's rounds move both; a garbled round or job count fails."""
import pickle
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches" / "lib")]
import inputs  # noqa: E402
import run_logic  # noqa: E402

SOURCE = (ROOT / "tb" / "cocotb_logic.py").read_text()


def test_round_zero_is_ci_bench_when_the_variable_is_unset():
    assert inputs.logic_round({}) == 0 and inputs.logic_round({"LOGIC_ROUND": ""}) == 0
    assert inputs.round_inputs(0) == {"round": 0, "seed_offset": 0, "start_codes": [0, 8, 16, 24, 32, 40, 48, 56]}


def test_other_rounds_move_the_seeds_and_start_the_cdr_from_every_code_over_eight():
    one = inputs.round_inputs(inputs.logic_round({"LOGIC_ROUND": "1"}))
    assert one["seed_offset"] == 100 and one["start_codes"] == [1, 9, 17, 25, 33, 41, 49, 57]
    assert inputs.round_inputs(7)["start_codes"][-1] == 63
    assert sorted(code for n in range(8) for code in inputs.round_inputs(n)["start_codes"]) == list(range(64))


@pytest.mark.parametrize("text", ["x", "-1", "1.5", " 2"])
def test_a_garbled_round_fails(text):
    with pytest.raises(ValueError, match="LOGIC_ROUND"):
        inputs.logic_round({"LOGIC_ROUND": text})
    with pytest.raises(ValueError):
        inputs.round_inputs(-1)


def test_logic_jobs():
    assert run_logic.logic_jobs({}) == len(run_logic.GROUPS) == 4
    assert run_logic.logic_jobs({"LOGIC_JOBS": "2"}) == 2
    for text in ("0", "5", "two"):
        with pytest.raises(ValueError, match="LOGIC_JOBS"):
            run_logic.logic_jobs({"LOGIC_JOBS": text})


def fixed_seeds() -> list[int]:
    """The link seeds that tb/cocotb_logic.py's tests give round_link, from its source: seed=N,
    seed=N + n over the loop's two cases, and the seeds handed to prbs_case and swapped_case."""
    seeds = [int(n) for n in re.findall(r"round_link\(.*seed=(\d+)\)$", SOURCE, re.M)]
    seeds += [int(n) + k for n in re.findall(r"round_link\(.*seed=(\d+) \+ n\)$", SOURCE, re.M) for k in (0, 1)]
    seeds += [int(n) for n in re.findall(r"await (?:prbs|swapped)_case\(.*, (\d+)\)", SOURCE)]
    return sorted(seeds)


def test_every_link_of_a_test_takes_its_seed_through_the_round():
    # one Link( in the wrapper, one in model_maps (the model's eye alone: the default seed, no noise drawn)
    assert len(re.findall(r"(?<![\w.])Link\(", SOURCE)) == 2
    assert 'Link(PARAMS, INPUTS["prbs7"])\n' in SOURCE
    assert "seed=seed + INPUTS[\"seed_offset\"]" in SOURCE
    assert 'for code in INPUTS["start_codes"]:' in SOURCE
    # today's seeds: 11 .. 33, 18 and 19 twice (cdr_ppm's two links beside lane_stopped's and lane_reset's)
    assert fixed_seeds() == sorted(list(range(11, 34)) + [18, 19])


def test_round_link_adds_the_offset_and_round_zero_leaves_the_seed(tmp_path, monkeypatch):
    for offset, expected in ((0, 11), (300, 311)):
        path = tmp_path / f"inputs{offset}.pkl"
        path.write_bytes(pickle.dumps({"params": None, "limits": {}, "seed_offset": offset}))
        monkeypatch.setenv("LOGIC_INPUTS", str(path))
        sys.modules.pop("cocotb_logic", None)
        import cocotb_logic  # noqa: E402

        seen = {}
        monkeypatch.setattr(cocotb_logic, "Link", lambda params, bits, seed, **more: seen.setdefault("seed", seed))
        assert cocotb_logic.round_link(None, [1, 0], seed=11) == expected
    sys.modules.pop("cocotb_logic", None)
