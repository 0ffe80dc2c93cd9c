"""Runs the cocotb tests of the sequencer on its RTL in Icarus and prints figures as `name = number`.

A run that can't build, crashes or reports fewer tests than the test module holds exits non-zero.
A test that runs and fails counts in `failures`.
"""

import argparse
import ast
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = "veescaledsram.sequencer_cocotb"
RTL = ROOT / "rtl" / "sequencer.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
COUNTS = ("accesses", "masked_writes", "checks", "mismatches", "unknown", "rule_checks", "rule_violations", "states", "flush_cycles")


class BenchFailure(Exception):
    pass


def expected_tests():
    tree = ast.parse((ROOT / "veescaledsram" / "sequencer_cocotb.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchFailure("no cocotb test found in the test module")
    return names


def simulate(folder):
    """Builds and runs the tests in this process; called in a child whose output goes to a log."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [RTL, KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    runner.build(
        sources=[str(path) for path in sources],
        hdl_toplevel="sequencer",
        build_dir=str(folder / "sim_build"),
        timescale=("1ns", "1ps"),
        always=True,
    )
    runner.test(
        test_module=TESTS,
        hdl_toplevel="sequencer",
        build_dir=str(folder / "sim_build"),
        test_dir=str(folder),
        results_xml=str(folder / "results.xml"),
        extra_env={"SEQUENCER_BENCH_SUMMARY": str(folder / "summary.jsonl"), "PYTHONPATH": str(ROOT)},
        seed=1,
    )


def run_tests(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results.xml", "summary.jsonl"):
        (folder / stale).unlink(missing_ok=True)
    for source in (RTL, KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"):
        if not source.is_file():
            raise BenchFailure(f"{source} is missing")

    log = folder / "run.log"
    with open(log, "w") as stream:
        child = subprocess.run(
            [sys.executable, "-m", "veescaledsram.sequencer_bench", "--simulate", "--work", str(folder)],
            cwd=ROOT,
            stdout=stream,
            stderr=subprocess.STDOUT,
            env={**os.environ, "PYTHONPATH": str(ROOT)},
        )

    results = folder / "results.xml"
    if not results.is_file():
        raise BenchFailure(f"no results (exit {child.returncode}), see {log}")
    return tally(results, folder / "summary.jsonl", expected_tests())


def tally(results, summary, expected):
    """Failed tests and summed counts from the JUnit results and the tests' own summary lines."""
    try:
        cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    except (OSError, ElementTree.ParseError) as failure:
        raise BenchFailure(f"{results} can't be read: {failure}") from None
    outcome = {}
    for case in cases:
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[case.get("name")] = not failed

    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchFailure(f"tests did not run: {', '.join(missing)}")

    totals = dict.fromkeys(COUNTS, 0)
    reported = set()
    lines = summary.read_text().splitlines() if summary.is_file() else []
    for line in lines:
        try:
            record = json.loads(line)
            reported.add(record["test"])
            for key in COUNTS:
                value = int(record.get(key, 0))
                totals[key] = max(totals[key], value) if key == "flush_cycles" else totals[key] + value
        except (ValueError, KeyError, TypeError):
            raise BenchFailure(f"{summary} holds a garbled line: {line[:80]!r}") from None

    # a test that passed without writing its counts compared nothing that can be shown
    failed = sorted(name for name in expected if not outcome[name] or name not in reported)
    return {"tests": len(expected), "failed": failed, **totals}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true")
    parser.add_argument("--work")
    arguments = parser.parse_args()

    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "sequencer_bench")
    work = Path(arguments.work or default).resolve()

    if arguments.simulate:
        simulate(work)
        return 0

    try:
        result = run_tests(work)
    except BenchFailure as failure:
        print(f"sequencer bench could not run: {failure}")
        return 1

    print(f"tests = {result['tests']}")
    print(f"failed_tests = {len(result['failed'])}")
    for key in COUNTS:
        print(f"{key} = {result[key]}")
    for name in result["failed"]:
        print(f"# failed test: {name}")
    print(f"failures = {len(result['failed'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
