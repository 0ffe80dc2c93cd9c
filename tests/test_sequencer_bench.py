import json

import pytest

from veescaledsram.sequencer_bench import BenchFailure, expected_tests, tally

EXPECTED = ["reset_from_unknown", "fast_back_to_back", "masked_writes"]


def results(tmp_path, cases):
    body = "".join(
        f'<testcase name="{name}" classname="veescaledsram.sequencer_cocotb">{extra}</testcase>'
        for name, extra in cases
    )
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def summary(tmp_path, records):
    path = tmp_path / "summary.jsonl"
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def record(name, checks=10, flush=0, masked=0):
    return {"test": name, "checks": checks, "mismatches": 0, "unknown": 0, "rule_checks": 1,
            "rule_violations": 0, "accesses": 2, "masked_writes": masked, "flush_cycles": flush}


def test_counts_add_up_and_the_longest_flush_is_kept_in_either_order(tmp_path):
    xml = results(tmp_path, [(name, "") for name in EXPECTED])
    for flushes in ((8, 3, 0), (0, 3, 8)):
        lines = summary(tmp_path, [record(name, checks=5 * (i + 1), flush=f, masked=i) for i, (name, f) in enumerate(zip(EXPECTED, flushes))])
        result = tally(xml, lines, EXPECTED)
        assert result["failed"] == []
        assert result["checks"] == 30
        assert result["accesses"] == 6
        assert result["masked_writes"] == 3
        assert result["flush_cycles"] == 8


def test_failed_erroring_and_silent_tests_count_as_failures(tmp_path):
    xml = results(tmp_path, [("reset_from_unknown", "<failure message='x'/>"),
                             ("fast_back_to_back", "<error message='y'/>"),
                             ("masked_writes", "")])
    assert tally(xml, summary(tmp_path, [record(name) for name in EXPECTED]), EXPECTED)["failed"] == [
        "fast_back_to_back", "reset_from_unknown"]

    xml = results(tmp_path, [(name, "") for name in EXPECTED])
    lines = summary(tmp_path, [record("reset_from_unknown")])
    assert tally(xml, lines, EXPECTED)["failed"] == ["fast_back_to_back", "masked_writes"]


def test_missing_or_garbled_results_stop_the_bench(tmp_path):
    xml = results(tmp_path, [("reset_from_unknown", "")])
    with pytest.raises(BenchFailure, match="did not run"):
        tally(xml, summary(tmp_path, []), EXPECTED)

    broken = tmp_path / "broken.xml"
    broken.write_text("<testsuites><testcase name=")
    with pytest.raises(BenchFailure, match="can't be read"):
        tally(broken, summary(tmp_path, []), EXPECTED)
    with pytest.raises(BenchFailure, match="can't be read"):
        tally(tmp_path / "absent.xml", summary(tmp_path, []), EXPECTED)

    xml = results(tmp_path, [(name, "") for name in EXPECTED])
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"test": "reset_from_unknown", "checks": 3}\n{"test": ')
    with pytest.raises(BenchFailure, match="garbled"):
        tally(xml, garbled, EXPECTED)


def test_every_cocotb_test_of_the_module_is_expected():
    names = expected_tests()
    assert names[0] == "reset_from_unknown"
    assert {"binary_states", "fast_back_to_back", "slow_back_to_back", "random_traffic", "masked_writes",
            "mask_rests"} <= set(names)
