"""Calibration logic through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
# signoff runs the bench once for each corner that a row names, side by side,
# so each run works in its own run folder.
WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow" / "run"
DESIGN_PATH = Path("ihp-sg13g2") / "cal_ctrl" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    """A report, or a line that a figure needs, is missing or unreadable."""


def finite(text: str, what: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} reads {text!r}, not a finite number")
    return value


def read_metrics(text: str) -> dict[str, float]:
    """Setup and hold slack (ns) and cell area (um2) from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("final metrics are not a JSON object")

    # Take the worst over both corners, as the final step timed them
    keys = {
        "setup_slack_ns": "finish__timing__setup__ws",
        "hold_slack_ns": "finish__timing__hold__ws",
        "area_um2": "finish__design__instance__area__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ReportError(f"final metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"final metric {key} reads {value!r}, not a number")
        figures[name] = finite(value, f"final metric {key}")
    return figures


def read_power(text: str) -> dict[str, float]:
    """Total power (W) for each corner from the report_power section of 6_finish.rpt."""
    start = re.search(r"(?m)^finish report_power\s*$", text)
    if not start:
        raise ReportError("final report has no report_power section")
    section = re.split(r"(?m)^={10,}\s*$", text[start.end():])[0]

    # Read each corner's Total row
    totals = {}
    parts = re.split(r"(?m)^Corner:\s*(\S+)\s*$", section)
    for corner, body in zip(parts[1::2], parts[2::2]):
        row = re.search(r"(?m)^Total\s+(.*)$", body)
        if not row:
            raise ReportError(f"power at corner {corner} has no Total row")
        columns = row.group(1).split()
        if len(columns) < 4:
            raise ReportError(f"power Total row at corner {corner} is cut short: {row.group(0)!r}")
        totals[corner] = finite(columns[3], f"total power at corner {corner}")

    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise ReportError(f"final report has no power at corner {', '.join(missing)}")
    return totals


def read_violations(text: str) -> int:
    """Detailed router's last DRC count plus the antenna nets left, from 5_2_route.log."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", text):
        raise ReportError("route log does not show detailed routing complete")
    counts = []
    for label, pattern in (
        ("detailed router's DRC count", r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\s*$"),
        ("antenna net count", r"\[INFO ANT-0002\] Found (\S+) net violations\.\s*$"),
    ):
        found = re.findall(rf"(?m){pattern}", text)
        if not found:
            raise ReportError(f"route log has no {label}")
        word = found[-1].rstrip(".")
        if not re.fullmatch(r"\d+", word):
            raise ReportError(f"route log's {label} reads {word!r}, not a count")
        counts.append(int(word))
    return sum(counts)


def read_text(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(flow_home: Path) -> int:
    # Start from an empty work folder, so nothing is reused
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Keep Yosys's history and the final step's Qt runtime folder in the work
    # folder too, where they would otherwise go to HOME and /tmp
    runtime = WORK / "runtime"
    runtime.mkdir(mode=0o700)
    environment = dict(os.environ, XDG_STATE_HOME=str(WORK / "state"), XDG_RUNTIME_DIR=str(runtime))
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
    ]
    print(f"flow: running {' '.join(command)} in {WORK}", flush=True)

    # Stream make's output to a log and name each stage as it starts
    stages = (
        re.compile(r"synth\.sh \S+ \S*/(\w+)\.log\s*$"),
        re.compile(r"^Running \S+\.tcl, stage (\S+)"),
    )
    with open(WORK / "flow.log", "w") as log:
        process = subprocess.Popen(
            command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, errors="replace",
        )
        for line in process.stdout:
            log.write(line)
            for pattern in stages:
                match = pattern.search(line)
                if match:
                    print(f"flow: stage {match.group(1)}", flush=True)
        return process.wait()


def main() -> int:
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set, so the flow cannot run", file=sys.stderr, flush=True)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        print(f"flow: {flow_home}/Makefile is missing", file=sys.stderr, flush=True)
        return 1

    started = time.monotonic()
    try:
        status = run_flow(flow_home)
    except OSError as error:
        print(f"flow: cannot run the flow: {error}", file=sys.stderr, flush=True)
        return 1
    minutes = (time.monotonic() - started) / 60
    if status != 0:
        print(f"flow: make exited with {status} after {minutes:.1f} min, see "
              f"{WORK / 'flow.log'}", file=sys.stderr, flush=True)
        return 1
    print(f"flow: finished in {minutes:.1f} min", flush=True)

    # Read the final reports
    try:
        metrics = read_metrics(read_text(WORK / "logs" / DESIGN_PATH / "6_report.json"))
        power = read_power(read_text(WORK / "reports" / DESIGN_PATH / "6_finish.rpt"))
        violations = read_violations(read_text(WORK / "logs" / DESIGN_PATH / "5_2_route.log"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        return 1

    # Slacks come from the final step's metrics: the routed design with its
    # OpenRCX parasitics, both corners loaded and the SDC's 5% derate.
    print(f"setup_slack_ns = {metrics['setup_slack_ns']:.4f}", flush=True)
    print(f"hold_slack_ns = {metrics['hold_slack_ns']:.4f}", flush=True)
    print(f"violations = {violations}", flush=True)

    # Power is OpenSTA's at each corner with its default activity (no activity
    # file is read) and both clocks running at their constrained periods. The
    # figure is the larger of the two corners' totals.
    for corner in CORNERS:
        print(f"flow: total power at the {corner} corner {1e3 * power[corner]:.3g} mW", flush=True)
    print(f"power_mw = {1e3 * max(power.values()):.3g}", flush=True)

    # Area is that of the standard cells, fillers excluded
    print(f"area_um2 = {metrics['area_um2']:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
