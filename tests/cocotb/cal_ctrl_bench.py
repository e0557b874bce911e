"""cal_ctrl bench around the ring model"""

from __future__ import annotations

import csv
import math
import os
from collections.abc import Callable
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from qro.model import calibrate_every_phase, search_steps
from qro.search import CODE_MAX, STEP_MAX, TARGET_COUNT, binary_search, counter

REF_PS = 6400
DIVIDE = 4
F_TARGET = 2.5e9
LAW_TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model_ring_law.csv"
CORNERS = ("typ", "ss_hot", "ff_cold", "ss_cold")
RELEASE_PS = 1000

# Sequencer timing in refclk cycles
# Cycles count from the last refclk edge before rst_n rises. The first two pass in the
# reset synchroniser, so the first window opens 10 edges on, 8 settle cycles after it.
SYNC_CYCLES = 2
FIRST_SETTLE = 8
NEXT_SETTLE = 2
WINDOW_CYCLES = 16
READ_DELAY = 3
DECIDE_CYCLES = 1

Law = Callable[[int], float]


# Ring laws

@cache
def model_laws(path: Path = LAW_TABLE) -> dict[str, tuple[float, ...]]:
    """Model frequency at every code for each corner of the ring law table."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["corner", "code", "f_hz"]:
        raise ValueError(f"{path}: header {rows[:1]}, expected corner,code,f_hz")

    laws: dict[str, dict[int, float]] = {}
    for row in rows[1:]:
        if len(row) != 3:
            raise ValueError(f"{path}: row {row} is not corner, code, f_hz")
        corner, code, frequency = row[0], int(row[1]), float(row[2])
        if not 0 <= code <= CODE_MAX or code in laws.get(corner, {}):
            raise ValueError(f"{path}: corner {corner} code {code} is out of range or repeated")
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"{path}: corner {corner} code {code} has frequency {frequency}")
        laws.setdefault(corner, {})[code] = frequency

    for corner in CORNERS:
        if len(laws.get(corner, {})) != CODE_MAX + 1:
            raise ValueError(f"{path}: corner {corner} has {len(laws.get(corner, {}))} codes, not {CODE_MAX + 1}")
    return {corner: tuple(codes[code] for code in range(CODE_MAX + 1)) for corner, codes in laws.items()}


def model_law(corner: str) -> Law:
    frequencies = model_laws()[corner]

    def frequency(code: int) -> float:
        if not 0 <= code <= CODE_MAX:
            raise IndexError(f"code {code} lies outside the ring law")
        return frequencies[code]

    return frequency


def frequency_at(law: Law, point: float) -> float:
    """Frequency at a fractional code, linear between codes."""
    low = min(math.floor(point), CODE_MAX - 1)
    return law(low) + (point - low) * (law(low + 1) - law(low))


def scaled(law: Law, point: float, frequency: float = F_TARGET) -> Law:
    """`law` scaled to give exactly `frequency` at the code `point`."""
    scale = frequency / frequency_at(law, point)
    return lambda code: frequency if code == point else scale * law(code)


def stalled(law: Law, stall_above: int) -> Law:
    """`law` with the ring stopped above `stall_above`."""
    return lambda code: 0.0 if code > stall_above else law(code)


def crossing(law: Law) -> float | None:
    """Fractional code where `law` first reaches 2.5 GHz, None outside the codes."""
    for code in range(CODE_MAX):
        low, high = law(code), law(code + 1)
        if low == F_TARGET:
            return float(code)
        if low < F_TARGET <= high:
            return code + (F_TARGET - low) / (high - low)
    return None


def stand_in_law(center: float = 15.5, stall_above: int | None = None) -> Law:
    """Linear ring law, exactly 2.5 GHz at `center`, for tests of the ring model itself.

    The frequency follows the tail current, 37 fixed DAC units plus the code plus the
    Vctrl device's share (0.2 x 57 units at Vctrl 0.6 V). Above `stall_above` the ring
    is stopped.
    """

    def units(code: float) -> float:
        return 37 + code + 0.2 * 57

    def frequency(code: int) -> float:
        if stall_above is not None and code > stall_above:
            return 0.0
        return F_TARGET * units(code) / units(center)

    return frequency


def center_for(counts: float, code: int) -> float:
    """Center of the stand-in law that gives `counts` at `code`."""
    units = 37 + code + 0.2 * 57
    return units * TARGET_COUNT / counts - (units - code)


def reach(start_step: int) -> float:
    """Largest distance to the target that the search is held to, as in the search tests."""
    return max(0.3, 2 * start_step - 1)


def window_edges(step_number: int) -> tuple[int, int, int]:
    """Open, close and decide edges of a search step, in refclk cycles."""
    opening = SYNC_CYCLES + FIRST_SETTLE
    for _ in range(step_number - 1):
        opening += WINDOW_CYCLES + READ_DELAY + DECIDE_CYCLES + NEXT_SETTLE
    closing = opening + WINDOW_CYCLES
    return opening, closing, closing + READ_DELAY + DECIDE_CYCLES


# Ring and divider model

@dataclass
class Ring:
    law: Law
    start: int
    origin: int
    slow_ps: int = 0
    slow_scale: float = 1.0

    def period(self, code: int | None, time: int) -> float | None:
        """div_clk period in ps at a rising edge, None for a stopped ring."""
        if code is None:
            return None
        frequency = self.law(code)
        if time < self.start + self.slow_ps:
            frequency *= self.slow_scale
        return 1e12 * DIVIDE / frequency if frequency > 0 else None

    def place(self, exact: float) -> int:
        # Move an edge that lands on a refclk edge by 1 ps, so that no race decides a count.
        edge = round(exact)
        if (edge - self.origin) % REF_PS == 0:
            edge += 1
        return edge


def ring_edges(ring: Ring, code_at: Callable[[int], int], changes: list[int], until: int) -> list[int]:
    """Rising div_clk edges before `until`, exactly as drive_ring places them."""
    edges = []
    exact = float(ring.start)
    edge = ring.place(exact)
    while edge < until:
        edges.append(edge)
        period = ring.period(code_at(edge), edge)
        if period is None:
            restart = next((t for t in changes if t > edge and ring.period(code_at(t), t) is not None), None)
            if restart is None:
                break
            exact = restart + ring.period(code_at(restart), restart)
        else:
            exact += period
        edge = ring.place(exact)
    return edges


@dataclass
class Expected:
    final: int
    steps: list
    decides: list[int]
    codes: list[int]

    def code_at(self, time: int) -> int:
        index = sum(1 for decide in self.decides if decide <= time)
        return self.codes[index]


def expected_search(ring: Ring, start_code: int, start_step: int, origin: int) -> Expected:
    """Python search with a count function that counts the ring model's edges in each window."""
    codes: list[int] = []
    decides: list[int] = []

    def code_at(time: int) -> int:
        return codes[sum(1 for decide in decides if decide <= time)]

    def count(code: int) -> int:
        if codes:
            decides.append(origin + REF_PS * window_edges(len(codes))[2])
        codes.append(code)
        opening, closing, _ = window_edges(len(codes))
        start, stop = origin + REF_PS * opening, origin + REF_PS * closing
        edges = ring_edges(ring, code_at, decides, stop)
        return sum(1 for edge in edges if start < edge < stop)

    final, steps = binary_search(count, start_code, start_step)
    decides.append(origin + REF_PS * window_edges(len(codes))[2])
    return Expected(final, steps, decides, codes + [final])


# Check records

class Checks:
    def __init__(self, test: str):
        self.test = test
        self.failed = 0
        self.path = os.environ.get("LOGIC_CHECKS")
        if not self.path:
            raise RuntimeError("LOGIC_CHECKS is not set, so no check can be recorded")

    def record(self, case: str, check: str, ok: bool, detail: str = "") -> bool:
        with open(self.path, "a", newline="") as handle:
            csv.writer(handle).writerow([self.test, case, check, int(bool(ok)), detail])
        if not ok:
            self.failed += 1
            print(f"  FAIL {case} {check}: {detail}", flush=True)
        return ok


# Stimulus

@dataclass
class Case:
    name: str
    law: Law
    start_code: int
    start_step: int
    center: float | None = None
    ring_delay_ps: int = -5000
    slow_ps: int = 0
    slow_scale: float = 1.0
    near_code: int | None = None
    phase: float | None = None


def now_ps() -> int:
    return round(get_sim_time("ps"))


def read_code(dut) -> int | None:
    value = dut.code.value
    return int(value) if value.is_resolvable else None


async def drive_ring(dut, ring: Ring):
    dut.div_clk.value = 0
    exact = float(ring.start)
    edge = ring.place(exact)
    await Timer(edge - now_ps(), "ps")
    while True:
        dut.div_clk.value = 1
        period = ring.period(read_code(dut), edge)

        # Hold a stopped ring high until a code change starts it again
        while period is None:
            await ValueChange(dut.code)
            await ReadOnly()
            restart = now_ps()
            period = ring.period(read_code(dut), restart)
            if period is not None:
                # Leave the read-only phase before driving the clock low.
                exact = float(restart)
                await Timer(1, "ps")
                dut.div_clk.value = 0

        fall = edge + round(period / 2)
        exact += period
        edge = ring.place(exact)
        if fall > now_ps():
            await Timer(fall - now_ps(), "ps")
            dut.div_clk.value = 0
        await Timer(edge - now_ps(), "ps")


async def sample_outputs(dut, samples: list):
    while True:
        await FallingEdge(dut.refclk)
        code, done = dut.code.value, dut.cal_done.value
        samples.append((now_ps(), str(code), str(done)))


def unknown(text: str) -> bool:
    return any(bit not in "01" for bit in text)


async def run_case(dut, checks: Checks, case: Case) -> dict:
    # Assert reset and set the pins away from the refclk edges
    await FallingEdge(dut.refclk)
    entered = now_ps()
    dut.rst_n.value = 0
    dut.start_code.value = case.start_code
    dut.start_step.value = case.start_step
    reset_cycles = 4 + math.ceil(max(0, -case.ring_delay_ps) / REF_PS)
    origin = entered + REF_PS // 2 + (reset_cycles - 1) * REF_PS
    release = origin + RELEASE_PS

    # Start the ring and the output monitor
    ring = Ring(case.law, release + case.ring_delay_ps, origin, case.slow_ps, case.slow_scale)
    samples: list = []
    ring_task = cocotb.start_soon(drive_ring(dut, ring))
    monitor_task = cocotb.start_soon(sample_outputs(dut, samples))

    # Release reset 1 ns after a refclk edge
    for _ in range(reset_cycles):
        await RisingEdge(dut.refclk)
    if now_ps() != origin:
        raise RuntimeError(f"refclk edge at {now_ps()} ps, expected {origin} ps")
    await Timer(release - origin, "ps")
    dut.rst_n.value = 1

    # Wait for cal_done within its bound, then a few cycles more
    bound = window_edges(search_steps(case.start_step))[2]
    await First(RisingEdge(dut.cal_done), Timer(origin + REF_PS * (bound + 4) - now_ps(), "ps"))
    for _ in range(3):
        await RisingEdge(dut.refclk)
    await FallingEdge(dut.refclk)
    ring_task.cancel()
    monitor_task.cancel()
    dut.div_clk.value = 0

    # Expected search on the same edges
    expected = expected_search(ring, case.start_code, case.start_step, origin)
    done_at = expected.decides[-1]

    name = case.name
    unknowns = [sample for sample in samples if unknown(sample[1]) or unknown(sample[2])]
    checks.record(name, "no_unknown", not unknowns, f"{len(unknowns)} of {len(samples)} samples, first {unknowns[:1]}")

    in_reset = [sample for sample in samples if sample[0] < release]
    held = all(not unknown(code) and int(code, 2) == case.start_code and done == "0" for _, code, done in in_reset)
    checks.record(name, "reset_code", bool(in_reset) and held, f"{len(in_reset)} samples in reset")

    rises = [time for (time, _, done), (_, _, before) in zip(samples[1:], samples) if done == "1" and before != "1"]
    first_done = rises[0] if rises else None
    limit = origin + REF_PS * bound
    checks.record(name, "done_bound", first_done is not None and first_done <= limit + REF_PS,
                  f"cal_done at {first_done} ps, bound {limit} ps ({bound} cycles)")

    mismatches = []
    for time, code, done in samples:
        if time < release:
            continue
        want_code = expected.code_at(time)
        want_done = "1" if time > done_at else "0"
        if unknown(code) or int(code, 2) != want_code or done != want_done:
            mismatches.append((time - origin, code, done, want_code, want_done))
    checks.record(name, "trace", not mismatches, f"{len(mismatches)} samples differ, first {mismatches[:1]}")

    final = read_code(dut)
    checks.record(name, "final_code", final == expected.final,
                  f"code {final}, search {expected.final}, steps {[tuple(step) for step in expected.steps]}")

    # Final frequency error, graded where the target lies within the search's reach
    result = {"final": final, "steps": expected.steps, "search": expected.final}
    if final is not None:
        error = 100 * (case.law(final) / F_TARGET - 1)
        neighbours = [code for code in (final - 1, final + 1) if 0 <= code <= CODE_MAX and case.law(code) > 0]
        step_pct = max((100 * abs(case.law(code) - case.law(final)) / F_TARGET for code in neighbours), default=0.0)
        budget = step_pct + 100 / TARGET_COUNT
        graded = case.center is not None and abs(case.center - case.start_code) <= reach(case.start_step)
        if graded:
            checks.record(name, "frequency_error", abs(error) <= budget, f"{error:+.2f}% against {budget:.2f}%")
        grade = "graded" if graded else "out of reach"
        print(f"{name}: code {final} (search {expected.final}), error {error:+.2f}% {grade}", flush=True)
    else:
        print(f"{name}: code unknown (search {expected.final})", flush=True)

    # Allow a farther final only where the model's own search ends there, because a count
    # within a phase of 64 on the way decides the side.
    if case.near_code is not None:
        finals = calibrate_every_phase(case.law, case.start_code, case.start_step)
        near = final is not None and (abs(final - case.near_code) <= 1 or final in finals)
        checks.record(name, "near_start", near,
                      f"code {final}, start {case.near_code}, model finals over phases {sorted(finals)}")
    return result


async def start_bench(dut) -> None:
    dut.rst_n.value = 0
    dut.div_clk.value = 0
    dut.start_code.value = 0
    dut.start_step.value = 0
    cocotb.start_soon(Clock(dut.refclk, REF_PS, unit="ps").start(start_high=False))
    await Timer(REF_PS, "ps")


async def run_cases(dut, checks: Checks, cases: list[Case]) -> dict:
    await start_bench(dut)
    results = {}
    for number, case in enumerate(cases, 1):
        print(f"[{checks.test} {number}/{len(cases)}] {case.name}", flush=True)
        results[case.name] = await run_case(dut, checks, case)
    return results


def finish(checks: Checks, cases: list[Case]) -> None:
    print(f"{checks.test}: {len(cases)} cases, {checks.failed} failed checks", flush=True)
    assert checks.failed == 0, f"{checks.failed} failed checks"


def phase_offset(number: int) -> int:
    """Ring start before rst_n rises, spread over a div_clk period."""
    return -5000 - (389 * number) % 1600


def delay_for_phase(law: Law, code: int, phase: float) -> int:
    """Ring start before rst_n rises that opens the first window `phase` of a period after an edge."""
    period = 1e12 * DIVIDE / law(code)
    opening = REF_PS * window_edges(1)[0] - RELEASE_PS
    cycles = math.ceil((opening + 5000) / period)
    return round(opening - (cycles + phase) * period)


# Tests

@cocotb.test()
async def corner_laws(dut):
    pins = ((16, 8), (0, 16), (31, 16), (16, 15), (31, 31))
    phases = (0.15, 0.5, 0.85)
    laws = {corner: model_law(corner) for corner in CORNERS}
    cases_of = {
        corner: [
            Case(f"{corner} code {code} step {step} phase {phase}", law, code, step, center=crossing(law),
                 ring_delay_ps=delay_for_phase(law, code, phase), phase=phase)
            for code, step in pins
            for phase in phases
        ]
        for corner, law in laws.items()
    }
    cases = [case for corner in CORNERS for case in cases_of[corner]]
    checks = Checks("corner_laws")
    results = await run_cases(dut, checks, cases)

    # Compare with the model's own search
    # Where a window reads either side of a boundary by phase, the edge-exact search
    # decides which of the model's finals the logic must reach.
    for case in cases:
        final, search = results[case.name]["final"], results[case.name]["search"]
        model_final = binary_search(counter(case.law, case.phase), case.start_code, case.start_step)[0]
        finals = calibrate_every_phase(case.law, case.start_code, case.start_step)
        if len(finals) == 1:
            ok = final == model_final
        else:
            ok = final in finals and final == search
        checks.record(case.name, "model_search", ok,
                      f"code {final}, model {model_final} at phase {case.phase}, "
                      f"model over phases {sorted(finals)}, edge-exact search {search}")

    # Check the calibrated frequency of each corner
    for corner in CORNERS:
        law = laws[corner]
        reached = [results[case.name]["final"] for case in cases_of[corner]]
        finals = sorted({final for final in reached if final is not None})
        errors = [100 * (law(final) / F_TARGET - 1) for final in finals]
        worst = max(errors, key=abs, default=math.nan)
        ok = None not in reached and abs(worst) <= 5
        checks.record(corner, "fcal_5pct", ok,
                      f"codes {finals}, {reached.count(None)} unknown, worst error {worst:+.2f}%")
        frequencies = ", ".join(f"{law(final) / 1e9:.4f}" for final in finals)
        print(f"{corner}: calibrated codes {finals}, {frequencies} GHz, worst error {worst:+.2f}% "
              f"against 5%: {'pass' if ok else 'FAIL'}", flush=True)
    finish(checks, cases)


@cocotb.test()
async def sweep_start_pins(dut):
    # Scale the model's typ law to 2.5 GHz at code 15.5. Code 15 then raises and code 16
    # lowers, so large steps drive the code sum past 31 and below 0.
    law = scaled(model_law("typ"), 15.5)
    cases = [
        Case(f"sweep code {code} step {step}", law, code, step, center=15.5, ring_delay_ps=phase_offset(number),
             near_code=16 if (code, step) == (16, 15) else None)
        for number, (code, step) in enumerate((code, step) for code in (0, 15, 16, 31) for step in range(STEP_MAX + 1))
    ]
    checks = Checks("sweep_start_pins")
    await run_cases(dut, checks, cases)
    finish(checks, cases)


@cocotb.test()
async def target_near_start(dut):
    # Scale the model's typ law to put 2.5 GHz beside the start code
    cases = []
    for center in (15.6, 16.0, 16.4):
        law = scaled(model_law("typ"), center)
        for step in range(STEP_MAX + 1):
            near = 16 if step == 15 else None
            cases.append(Case(f"near {center} step {step}", law, 16, step, center=center,
                              ring_delay_ps=phase_offset(step), near_code=near))
    checks = Checks("target_near_start")
    await run_cases(dut, checks, cases)
    finish(checks, cases)


@cocotb.test()
async def enable_with_reset(dut):
    # Scale the model's typ law to exactly 2.5 GHz (64 counts) at code 15, so that no
    # visited code reads 63 or 64 by phase alone and the two starts must agree exactly.
    law = scaled(model_law("typ"), 15)
    checks = Checks("enable_with_reset")
    cases = []
    for code, step in ((16, 15), (15, 2), (15, 1), (31, 16), (0, 31)):
        for phase in range(3):
            start = 20000 + 533 * phase
            label = f"code {code} step {step} phase {phase}"
            cases.append(Case(f"together {label}", law, code, step, center=15.0,
                              ring_delay_ps=start, slow_ps=10000, slow_scale=0.9))
            cases.append(Case(f"late {label}", law, code, step, center=15.0,
                              ring_delay_ps=start - 300000, slow_ps=10000, slow_scale=0.9))
    results = await run_cases(dut, checks, cases)
    for together, late in zip(cases[::2], cases[1::2]):
        first, second = results[together.name]["final"], results[late.name]["final"]
        checks.record(together.name, "equals_late_reset", first is not None and first == second,
                      f"together {first}, late {second}")
    finish(checks, cases)


@cocotb.test()
async def stalled_ring(dut):
    # Stop the model's typ ring above code 22
    law = stalled(model_law("typ"), 22)
    checks = Checks("stalled_ring")
    cases = [
        Case(f"stall code {code} step {step}", law, code, step, center=crossing(law), ring_delay_ps=phase_offset(number))
        for number, (code, step) in enumerate(((31, 16), (31, 31), (24, 8), (23, 1), (16, 15), (28, 4)))
    ]
    results = await run_cases(dut, checks, cases)
    for case in cases:
        moves = results[case.name]["steps"]
        upward = [(before.code, before.count) for before, after in zip(moves, moves[1:])
                  if before.count < 16 and after.code >= before.code and before.code > 0]
        checks.record(case.name, "stall_lowers", not upward, f"raised after a stalled count at {upward}")
        final = results[case.name]["final"]
        checks.record(case.name, "ring_runs", final is not None and law(final) > 0, f"final code {final}")
    finish(checks, cases)


@cocotb.test()
async def count_on_boundary(dut):
    # Scale the model's typ law to 63.5 and to 64.0 counts at code 16. 63.5 counts read
    # 63 or 64 by phase, 64.0 counts read exactly 64.
    checks = Checks("count_on_boundary")
    cases = []
    for counts in (63.5, 64.0):
        law = scaled(model_law("typ"), 16, F_TARGET * counts / TARGET_COUNT)
        center = crossing(law)
        for code, step in ((16, 1), (16, 2), (15, 1), (16, 15)):
            for phase in range(4):
                cases.append(Case(f"counts {counts} code {code} step {step} phase {phase}", law, code, step,
                                  center=center, ring_delay_ps=-5000 - 400 * phase))
    results = await run_cases(dut, checks, cases)
    readings = {}
    for case in cases:
        first = results[case.name]["steps"][0]
        if case.start_code == 16:
            readings.setdefault(case.name.split(" code")[0], set()).add(first.count)
    for label, seen in readings.items():
        want = {63, 64} if "63.5" in label else {64}
        checks.record(label, "boundary_readings", seen == want, f"first counts at code 16 {sorted(seen)}")
    finish(checks, cases)
