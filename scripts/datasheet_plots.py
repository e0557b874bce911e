#!/usr/bin/env python3
"""Datasheet plots from a signoff run of signoff/qro.toml"""

from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typ", "ss_hot", "ff_cold", "ss_cold")
COLORS = {"typ": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ss_cold": "tab:purple"}
RING_LINE = re.compile(r"^ring: code (\d+), Vctrl ([\d.]+) V: ([\d.]+) GHz")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def read_table(path: Path) -> dict[str, list[float]]:
    """Columns of a model table, skipping '#' lines."""
    if not path.is_file():
        raise PlotError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if len(rows) < 2:
        raise PlotError(f"{path} holds no data rows")
    header, data = rows[0], rows[1:]
    try:
        return {name: [float(row[index]) for row in data] for index, name in enumerate(header)}
    except (ValueError, IndexError):
        raise PlotError(f"{path}: garbled row") from None


def ring_points(log: Path) -> list[tuple[int, float, float]]:
    """(code, Vctrl, GHz) of every ring transient that a command bench printed."""
    if not log.is_file():
        raise PlotError(f"{log} not found")
    return [
        (int(match.group(1)), float(match.group(2)), float(match.group(3)))
        for match in map(RING_LINE.match, log.read_text(errors="replace").splitlines())
        if match
    ]


def figures(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise PlotError(f"{log} not found")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def save(figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def finish_frequency(axes, xlabel: str, title: str) -> None:
    axes.axhline(2.5, color="black", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)


def frequency_plot(spec: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        law = read_table(spec / "model" / corner / "frequency_law.csv")
        axes.plot(law["code"], [f / 1e9 for f in law["f_hz"]], color=COLORS[corner], label=f"{corner} model")
        points = [(code, f) for code, vctrl, f in ring_points(spec / "model" / corner / "command.log") if vctrl == 0.6]
        axes.plot([code for code, _ in points], [f for _, f in points], "o", color=COLORS[corner], markersize=5)
    axes.axhspan(2.375, 2.625, color="grey", alpha=0.15)
    finish_frequency(axes, "DAC code", "Frequency against code at Vctrl 0.6 V (lines model, dots extracted core)")
    save(figure, out / "frequency_vs_code.png")


def tuning_plot(spec: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        curve = read_table(spec / "model" / corner / "tuning.csv")
        code = int(figures(spec / "model" / corner / "command.log")["code"])
        axes.plot(curve["vctrl_v"], [f / 1e9 for f in curve["f_hz"]], color=COLORS[corner], label=f"{corner} model, code {code}")
        log = spec / "tuning" / corner / "command.log"
        if log.is_file():
            calibrated = int(figures(log)["code"])
            points = [(vctrl, f) for point_code, vctrl, f in ring_points(log) if point_code == calibrated]
            axes.plot([v for v, _ in points], [f for _, f in points], "o", color=COLORS[corner], markersize=5)
    finish_frequency(axes, "Vctrl (V)", "Tuning at the calibrated code (lines model, dots extracted core)")
    save(figure, out / "tuning.png")


def phase_noise_plot(spec: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    worst = max(CORNERS, key=lambda corner: figures(spec / "model" / corner / "command.log")["pn_total_dbc"])
    for corner, style in (("typ", "-"), (worst, "--")) if worst != "typ" else (("typ", "-"),):
        curve = read_table(spec / "model" / corner / "phase_noise.csv")
        offset = [fm / 1e6 for fm in curve["fm_hz"]]
        axes.semilogx(offset, curve["cell_dbc"], style, color="tab:blue", label=f"cells, {corner}")
        axes.semilogx(offset, curve["bias_dbc"], style, color="tab:orange", label=f"bias chain, {corner}")
        axes.semilogx(offset, curve["replica_dbc"], style, color="tab:green", label=f"replica loop, {corner}")
        axes.semilogx(offset, curve["total_dbc"], style, color="black", label=f"sum, {corner}")
    axes.plot([1], [-85], "v", color="red", label="limit at 1 MHz")
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Phase noise at the calibrated code, estimates from .noise (model)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "phase_noise.png")


def iq_plot(spec: Path, out: Path) -> None:
    values = spec / "values.csv"
    if not values.is_file():
        raise PlotError(f"{values} not found")
    samples = []
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "iq_error_mismatch":
                match = re.search(r"sample (\d+)", row["where"])
                if match:
                    samples.append((int(match.group(1)), float(row["value"])))
    if not samples:
        raise PlotError(f"{values} holds no iq_error_mismatch samples")
    samples.sort()
    sigma = figures(spec / "model" / "typ" / "command.log")["iq_sigma_deg"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.bar([number for number, _ in samples], [value for _, value in samples], color="tab:blue", label="iq bench, extracted core")
    axes.axhline(3.0, color="red", linewidth=1, label="limit 3 deg")
    axes.axhline(3 * sigma, color="black", linestyle="--", linewidth=1, label=f"model 3 sigma {3 * sigma:.2f} deg")
    axes.set_xticks([number for number, _ in samples])
    axes.set_xlabel("mismatch sample at typ")
    axes.set_ylabel("|I/Q error| (deg)")
    axes.set_title("I/Q error over the mismatch samples", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    save(figure, out / "iq_mismatch.png")


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/qro/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    spec, out = Path(options.spec), Path(options.out)
    try:
        for plot in (frequency_plot, tuning_plot, phase_noise_plot, iq_plot):
            plot(spec, out)
    except (PlotError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
