#!/usr/bin/env python3
"""cal_ctrl reset test in Icarus"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic" / "reset"
SOURCES = [ROOT / "tests" / "logic" / "cal_ctrl_reset_tb.sv", ROOT / "rtl" / "cal_ctrl.sv"]


def fail(message: str) -> None:
    print(f"reset test could not run: {message}", flush=True)
    sys.exit(1)


def run(command: list[str]) -> str:
    print(" ".join(str(part) for part in command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        fail(f"{type(error).__name__}: {error}")
    output = done.stdout + done.stderr
    if done.returncode != 0:
        fail(f"{command[0]} exited with {done.returncode}\n{output}")
    return output


def main() -> int:
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "cal_ctrl_reset_tb.vvp"
    image.unlink(missing_ok=True)

    # Compile and run the test bench
    run(["iverilog", "-g2012", "-s", "cal_ctrl_reset_tb", "-o", str(image), *map(str, SOURCES)])
    output = run(["vvp", "-n", str(image)])
    (BUILD / "reset.log").write_text(output)

    # Report the named samples, any unknown one, and the count of unknown bits
    for line in output.splitlines():
        if "unknown bits" in line or line.endswith(" samples"):
            print(line, flush=True)
    if "reset_test_error" in output:
        fail(f"the search did not finish\n{output[-2000:]}")
    found = re.findall(r"(?m)^reset_unknowns = (\d+)\s*$", output)
    if len(found) != 1:
        fail(f"the bench printed {len(found)} lines 'reset_unknowns = N'\n{output}")
    print(f"reset_unknowns = {found[0]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
