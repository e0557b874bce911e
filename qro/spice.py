"""ngspice runs for command benches"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"

# Allow measure details such as "at=" after the number, but no unit, to keep out
# ngspice's own statistics ("Stack = 0 bytes.").
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+\w+\s*=.*)?\s*$", re.IGNORECASE)

# ngspice 45 reports a failed measure on two lines, for example
#   Error: measure  tlate  when(WHEN) : out of interval
#    meas tran tlate when v(b)=7 failed!
# Other "Error: measure" lines, such as a meas after op, are bench errors.
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)\s+(?:\w+\(\w+\)\s*:|failed:)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!?\s*$", re.IGNORECASE)

ERROR_LINE = re.compile(
    r"\b(?:error|fatal)\b|timestep too small|doanalyses|simulation\(s\) aborted|no such command",
    re.IGNORECASE,
)


class SetupError(RuntimeError):
    """The command bench was started without what signoff provides."""


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose results are not usable."""


def environment() -> tuple[Path, Path, Path]:
    """Run folder, header and netlist that signoff names for this corner."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SetupError(f"environment variable {', '.join(missing)} not set; run the bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in ENVIRONMENT)
    if not folder.is_dir():
        raise SetupError(f"SIGNOFF_DIR {folder} is not a folder")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SetupError(f"{name} {path} is not a file")
    return folder, header.resolve(), netlist.resolve()


def check_spiceinit(folder: Path) -> Path:
    """Start-up file that ngspice will read, from the run folder or SPICE_USERINIT_DIR.

    Without it the kit's OSDI models are not loaded and every device fails.
    """
    places = [folder]
    if os.environ.get("SPICE_USERINIT_DIR"):
        places.append(Path(os.environ["SPICE_USERINIT_DIR"]))
    for place in places:
        if (place / ".spiceinit").is_file():
            return place / ".spiceinit"
    raise SetupError(f"no .spiceinit in {' or '.join(map(str, places))}; signoff sets SPICE_USERINIT_DIR to its own")


def deck_text(name: str, header: Path, netlist: Path, body: str) -> str:
    lines = [f"{name} bench", f'.include "{header}"', f'.include "{netlist}"', body.rstrip()]
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def parse_log(text: str) -> tuple[dict[str, float], list[str], list[str]]:
    """Values, failed measure names and error lines of an ngspice log.

    Names are lowercased, as ngspice prints them. A name measured again
    after it failed takes the new value, and one that failed last is left
    out of the values, because ngspice keeps the old value of a failed meas.
    """
    values: dict[str, float] = {}
    failed: list[str] = []
    errors: list[str] = []
    for line in text.splitlines():
        # take a measure failure before the error words it holds
        match = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if match:
            name = match.group(1).lower()
            values.pop(name, None)
            if name not in failed:
                failed.append(name)
            continue

        match = VALUE_LINE.match(line)
        if match:
            name = match.group(1).lower()
            values[name] = float(match.group(2))
            if name in failed:
                failed.remove(name)
            continue

        if ERROR_LINE.search(line):
            errors.append(line.strip()[:200])
    return values, failed, errors


def mismatch_header(header: Path, folder: Path, seed_step: int = 0) -> Path:
    """Copy of the corner's header that loads each model library's mismatch section.

    Every device instance then draws its own mismatch from the header's fixed
    seed, so copies of a block in one deck are independent samples. A deck
    that holds further copies of the same blocks takes the seed plus
    seed_step, so that it does not draw the same samples again.
    """
    text = header.read_text(errors="replace")
    pattern = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE | re.MULTILINE)
    changed, count = pattern.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count < 4:
        raise SetupError(f"{header} names {count} of the four MOS, resistor and capacitor libraries; cannot add mismatch")
    name = "header_mismatch.spice"
    if seed_step:
        changed, seeds = re.subn(
            r"(^\.option.*\bseed\s*=\s*)(\d+)", lambda match: f"{match.group(1)}{int(match.group(2)) + seed_step}",
            changed, flags=re.IGNORECASE | re.MULTILINE,
        )
        if seeds != 1:
            raise SetupError(f"{header} sets the seed {seeds} times; cannot step it")
        name = f"header_mismatch_{seed_step}.spice"
    copy = folder / name
    copy.write_text(changed)
    return copy


# Transient decks of the whole circuit ease reltol to 1e-3 from the [spice]
# options' 1e-4 (a later .option wins). At 1e-4 a quarter of the time points
# were rejected at ff_cold and the run took twice as long; at 1e-3 the ring's
# frequency moved by 0.04% at typ and 0.06% at ff_cold (design notes, "CI
# time"). DC, AC and noise decks, and the start-up from a numerical
# imbalance, keep 1e-4.
TRANSIENT_OPTIONS = ".option reltol=1e-3\n"


def run(name: str, body: str, may_fail: tuple[str, ...] = (), mismatch: bool = False, seed_step: int = 0) -> dict[str, float]:
    """Run one deck at the corner that signoff has set up and return its figures.

    The deck is $SIGNOFF_DIR/NAME.sp: a title line, the corner's header,
    the netlist, then body. Every "name = number" line of the log is
    returned, with names lowercased. A body with a .control section should
    end it with quit, to avoid a second run of the analyses in batch mode.
    """
    if not re.fullmatch(r"[A-Za-z][\w-]*", name):
        raise ValueError(f"deck name {name!r} must be a plain word")
    folder, header, netlist = environment()
    check_spiceinit(folder)
    if mismatch:
        header = mismatch_header(header, folder, seed_step)
    allowed = {measure.lower() for measure in may_fail}

    # write the deck
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(name, header, netlist, body))
    log.unlink(missing_ok=True)

    # run ngspice in the run folder
    print(f"spice: {name}: running ngspice in {folder}", file=sys.stderr, flush=True)
    started = time.monotonic()
    try:
        process = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise SetupError("ngspice is not on PATH") from None
    if not log.is_file():
        raise SimulationError(f"{name}: ngspice wrote no log (exit {process.returncode}): {process.stderr.strip()[:400]}")

    # judge the log
    text = log.read_text(errors="replace")
    values, failed, errors = parse_log(text)
    _, _, console_errors = parse_log(process.stdout + "\n" + process.stderr)
    errors += console_errors
    if process.returncode != 0:
        errors.insert(0, f"ngspice exited with {process.returncode}")
    unexpected = [measure for measure in failed if measure not in allowed]
    if unexpected:
        errors.append(f"measure failed: {', '.join(unexpected)}")
    if errors:
        summary = "\n  ".join(errors[:10])
        raise SimulationError(f"{name}: {len(errors)} problem(s) in {log}:\n  {summary}")

    elapsed = time.monotonic() - started
    expected = f", {len(failed)} expected measure failure(s)" if failed else ""
    print(f"spice: {name}: {len(values)} values in {elapsed:.1f} s{expected}", file=sys.stderr, flush=True)
    return values


# Decks that a command bench runs side by side. Two at a time halve the
# model bench's time when its corners run alone (a planted fault's rerun),
# and each ngspice still runs on one thread.
WORKERS = 2


def run_side_by_side(jobs: list, workers: int = WORKERS) -> list:
    """Results of calls (function, argument, ...) run on worker threads, in order.

    Every job runs to its end, and then the first failure, in job order, is
    raised, so that no ngspice is left running behind the error.
    """
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job[0], *job[1:]) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def require(values: dict[str, float], *names: str) -> tuple[float, ...]:
    """The named values, in order, each present and finite."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"missing from the log: {', '.join(missing)}")
    found = tuple(values[name.lower()] for name in names)
    bad = [f"{name} = {value}" for name, value in zip(names, found) if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"not finite: {', '.join(bad)}")
    return found


def emit(name: str, value: float, fmt: str = ".6g") -> None:
    """Print one figure as "name = value" for signoff."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ValueError(f"figure name {name!r} must be a plain identifier")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:{fmt}}", flush=True)
