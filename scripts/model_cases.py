#!/usr/bin/env python3
"""Ring law table for the logic bench"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "signoff" / "qro" / "spec" / "model"
TABLE = ROOT / "tests" / "cases" / "model_ring_law.csv"
CORNERS = ("typ", "ss_hot", "ff_cold", "ss_cold")
CODES = 32
VCTRL_V = 0.6
HEADER = ["code", "vctrl_v", "tail_ua", "f_hz"]
COMMIT = re.compile(r"\bcommit (\S+)\s*$")


class LawError(Exception):
    pass


def number(text: str, where: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise LawError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LawError(f"{where}: {name} {text!r} is not finite")
    return value


def read_law(path: Path) -> tuple[str, list[float]]:
    """Title line and the frequency at each code of one corner's frequency_law.csv."""
    if not path.is_file():
        raise LawError(f"{path} is missing")
    title = ""
    header_seen = False
    frequencies: dict[int, float] = {}

    with path.open() as handle:
        for line_number, line in enumerate(handle, 1):
            text = line.strip()
            where = f"{path} line {line_number}"

            # Skip comments, keep the first as the title
            if text.startswith("#"):
                title = title or text.lstrip("#").strip()
                continue
            if not text:
                continue
            fields = [field.strip() for field in text.split(",")]

            if not header_seen:
                if fields != HEADER:
                    raise LawError(f"{where}: header {text!r}, expected {','.join(HEADER)}")
                header_seen = True
                continue

            # Check one row
            if len(fields) != len(HEADER):
                raise LawError(f"{where}: {len(fields)} fields in {text!r}, expected {len(HEADER)}")
            try:
                code = int(fields[0])
            except ValueError:
                raise LawError(f"{where}: code {fields[0]!r} is not an integer") from None
            if not 0 <= code < CODES:
                raise LawError(f"{where}: code {code} lies outside 0 to {CODES - 1}")
            if code in frequencies:
                raise LawError(f"{where}: code {code} is repeated")
            vctrl = number(fields[1], where, "vctrl_v")
            if abs(vctrl - VCTRL_V) > 1e-9:
                raise LawError(f"{where}: vctrl_v is {vctrl:g}, expected {VCTRL_V:g}")
            if number(fields[2], where, "tail_ua") <= 0:
                raise LawError(f"{where}: tail_ua {fields[2]!r} is not positive")
            frequency = number(fields[3], where, "f_hz")
            if frequency <= 0:
                raise LawError(f"{where}: f_hz {fields[3]!r} is not positive")
            frequencies[code] = frequency

    if not header_seen:
        raise LawError(f"{path} holds no header {','.join(HEADER)}")
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise LawError(f"{path}: codes {missing} are missing")
    return title, [frequencies[code] for code in range(CODES)]


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def target_code(frequencies: list[float], target: float = 2.5e9) -> str:
    for code in range(CODES - 1):
        low, high = frequencies[code], frequencies[code + 1]
        if low <= target <= high and high > low:
            return f"{code + (target - low) / (high - low):.2f}"
    return "none"


def commit_of(titles: dict[str, str]) -> str:
    """The one commit that every corner's model run names in its title."""
    commits = {}
    for corner, title in titles.items():
        match = COMMIT.search(title)
        if not match:
            raise LawError(f"corner {corner}: the title {title!r} names no commit")
        commits[corner] = match.group(1)
    if len(set(commits.values())) != 1:
        raise LawError("the corners come from different commits: " + ", ".join(f"{c} {v}" for c, v in commits.items()))
    return next(iter(commits.values()))


def build_table(source: Path, table: Path, run: str = "") -> None:
    # Read every corner before writing anything
    if not source.is_dir():
        raise LawError(f"source folder {source} is missing")
    laws = {}
    for corner in CORNERS:
        path = source / corner / "frequency_law.csv"
        print(f"model_cases: reading {path}", flush=True)
        if not path.is_file():
            raise LawError(f"corner {corner} has no frequency law, {path} is missing")
        laws[corner] = read_law(path)
        frequencies = laws[corner][1]
        print(f"model_cases: {corner}: {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
              f"2.5 GHz at code {target_code(frequencies)}", flush=True)

    # Write the table
    commit = commit_of({corner: title for corner, (title, _) in laws.items()})
    run = run or f"the signoff run in {shown(source)}"
    lines = [
        f"# Ring frequency against code at Vctrl 0.6 V, one block of {CODES} codes for each corner.",
        f"# Generated by scripts/model_cases.py from the model bench's frequency_law.csv files of {run},",
        f"# at commit {commit}; do not edit.",
    ]
    lines += [f"# {corner} source: {title or 'no title line'}" for corner, (title, _) in laws.items()]
    lines.append("corner,code,f_hz")
    for corner, (_, frequencies) in laws.items():
        lines += [f"{corner},{code},{frequency:.9g}" for code, frequency in enumerate(frequencies)]
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print(f"model_cases: wrote {shown(table)}, {CODES * len(CORNERS)} rows", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the logic bench's ring law table from the model's frequency laws.")
    parser.add_argument("folder", nargs="?", type=Path, default=SOURCE,
                        help="folder that holds CORNER/frequency_law.csv for every corner")
    parser.add_argument("--out", type=Path, default=TABLE, help="table to write")
    parser.add_argument("--run", default="", help="words that name the run, for the table's header")
    arguments = parser.parse_args(argv)
    try:
        build_table(arguments.folder, arguments.out, arguments.run)
    except (LawError, OSError, UnicodeDecodeError) as error:
        print(f"model_cases: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
