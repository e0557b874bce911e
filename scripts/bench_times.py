#!/usr/bin/env python3
"""Minutes of each bench run in a signoff folder"""

from __future__ import annotations

import sys
from pathlib import Path


def run_minutes(folder: Path) -> float:
    """Time from the deck's writing to the log's last write, in minutes."""
    logs = [path for path in folder.iterdir() if path.suffix == ".log"]
    decks = [path for path in folder.iterdir() if path.suffix in (".sp", ".spice")]
    if not logs or not decks:
        raise ValueError(f"{folder} holds no deck and log")
    start = min(path.stat().st_mtime for path in decks)
    end = max(path.stat().st_mtime for path in logs)
    return max(end - start, 0.0) / 60


def main(arguments: list[str]) -> int:
    if len(arguments) != 1:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(arguments[0]) / "spec"
    if not spec.is_dir():
        print(f"bench_times: {spec} not found", file=sys.stderr)
        return 1

    # Print one line for each run folder: bench, corner and any sample below it
    rows = 0
    seen: set[Path] = set()
    # Run folders lie at spec/BENCH/RUN; a bench's own work folders below them are not runs
    for log in sorted(spec.glob("*/*/*.log")):
        folder = log.parent
        if folder in seen:
            continue
        seen.add(folder)
        try:
            minutes = run_minutes(folder)
        except ValueError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        print(f"time: {' '.join(folder.relative_to(spec).parts)} {minutes:.1f} min")
        rows += 1
    if rows == 0:
        print(f"bench_times: no bench runs under {spec}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
