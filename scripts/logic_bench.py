#!/usr/bin/env python3
"""cal_ctrl cocotb bench"""

from __future__ import annotations

import csv
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
sys.dont_write_bytecode = True

import runner  # noqa: E402

BUILD = ROOT / "build" / "logic" / "cocotb"
LAW_TABLE = ROOT / "tests" / "cases" / "model_ring_law.csv"


def fail(message: str) -> None:
    print(f"logic bench could not run: {message}", flush=True)
    sys.exit(1)


def test_outcomes(results: Path) -> dict[str, bool]:
    """{test name: passed} from the JUnit file that cocotb writes."""
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    return outcomes


def main() -> int:
    # Build and run the bench on the model's ring law
    if not LAW_TABLE.is_file():
        fail(f"{LAW_TABLE} is missing, write it with scripts/model_cases.py")
    print(f"ring law table {LAW_TABLE}", flush=True)
    try:
        results, checks = runner.run_bench(BUILD)
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")

    # Read the outcome of every test
    if not results.is_file():
        fail(f"{results} is missing")
    try:
        outcomes = test_outcomes(results)
    except ElementTree.ParseError as error:
        fail(f"{results} is not readable: {error}")
    if not outcomes:
        fail(f"{results} lists no test")

    # Read the checks
    if not checks.is_file():
        fail(f"{checks} is missing")
    rows = []
    with checks.open(newline="") as handle:
        for line, row in enumerate(csv.reader(handle), 1):
            if len(row) != 5 or row[3] not in ("0", "1"):
                fail(f"{checks} line {line} is not test, case, check, 0 or 1, detail: {row!r}")
            rows.append(row)
    if not rows:
        fail(f"{checks} holds no check")

    # Count failed checks, and a failure for each test that stopped without one
    failed = [row for row in rows if row[3] == "0"]
    failures = len(failed)
    for test in runner.TESTS:
        ran = test in outcomes
        recorded = any(row[0] == test for row in rows)
        failed_checks = sum(1 for row in failed if row[0] == test)
        if not ran or not recorded:
            print(f"test {test} did not run to its checks", flush=True)
            failures += 1
        elif not outcomes[test] and not failed_checks:
            print(f"test {test} failed outside its checks", flush=True)
            failures += 1
        else:
            total = sum(1 for row in rows if row[0] == test)
            print(f"test {test}: {total} checks, {failed_checks} failed", flush=True)

    for row in failed:
        print(f"failed {row[0]}, {row[1]}, {row[2]}: {row[4]}", flush=True)
    print(f"failures = {failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
