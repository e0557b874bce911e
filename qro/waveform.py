"""ngspice wrdata reader"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass

import numpy as np

TIME_NAMES = ("t", "time")


class WaveformError(ValueError):
    """A wrdata file that is missing, garbled or cut short."""


@dataclass(frozen=True)
class Waveform:
    """Transient vectors on one time scale, keyed by column name."""

    path: str
    time: np.ndarray
    signals: dict[str, np.ndarray]

    @property
    def names(self) -> list[str]:
        return list(self.signals)

    def __getitem__(self, name: str) -> np.ndarray:
        if name in self.signals:
            return self.signals[name]

        # accept a bare node name for v(node)
        voltage = f"v({name})"
        if voltage in self.signals:
            return self.signals[voltage]
        raise KeyError(f"{self.path}: no column named {name!r} (columns: {', '.join(self.signals)})")

    def vector(self, number: int) -> np.ndarray:
        """Value vector by its place in the wrdata command, counted from 1."""
        if not 1 <= number <= len(self.signals):
            raise KeyError(f"{self.path}: no vector {number}, the file holds {len(self.signals)}")
        return self.signals[self.names[number - 1]]


def is_time(name: str) -> bool:
    return name.lower() in TIME_NAMES


def default_columns(count: int, singlescale: bool) -> list[str]:
    if singlescale:
        return ["t"] + [f"v{index}" for index in range(1, count)]
    if count % 2:
        raise WaveformError(f"{count} columns cannot be time/value pairs")
    return [name for index in range(1, count // 2 + 1) for name in ("t", f"v{index}")]


def check_columns(columns: list[str]) -> None:
    if len(columns) < 2:
        raise WaveformError(f"columns {columns} need a time column and at least one value column")
    if not is_time(columns[0]):
        raise WaveformError(f"columns {columns} must start with a time column (t)")
    values = [name for name in columns if not is_time(name)]
    if not values:
        raise WaveformError(f"columns {columns} hold no value column")
    if len(set(values)) != len(values):
        raise WaveformError(f"columns {columns} repeat a value name")


def parse_row(path: str, number: int, fields: list[str]) -> list[float]:
    row = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field {field!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: non-finite value {field!r}")
        row.append(value)
    return row


def looks_like_header(fields: list[str]) -> bool:
    for field in fields:
        try:
            float(field)
            return False
        except ValueError:
            pass
    return bool(fields) and is_time(fields[0])


def repeats_time(data: np.ndarray) -> bool:
    """True when every other column repeats the first, as wrdata writes pairs."""
    width = data.shape[1]
    if width % 2:
        return False
    return all(np.array_equal(data[:, index], data[:, 0]) for index in range(2, width, 2))


def read_wrdata(
    path: str | os.PathLike,
    columns: list[str] | None = None,
    singlescale: bool | None = None,
) -> Waveform:
    """Read a wrdata file, in time/value pairs or with one time column.

    columns names every column of the file, with "t" (or "time") for a
    time column, for example ["t", "clk_i", "t", "clk_q"]. Without it the
    names come from a wr_vecnames header, or are v1, v2 and so on, with the
    layout given by singlescale or detected from repeated time columns.
    Lines starting with "#" are skipped. A missing file or any defect
    raises WaveformError naming the file and line.
    """
    path = os.fspath(path)
    if columns is not None:
        columns = list(columns)
        check_columns(columns)

    # collect data rows
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None
    header = None
    rows: list[list[float]] = []
    numbers: list[int] = []
    width = len(columns) if columns is not None else None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if header is None and not rows and looks_like_header(fields):
            header = fields
            if width is None:
                width = len(fields)
            elif len(fields) != width:
                raise WaveformError(f"{path}:{number}: header has {len(fields)} columns, expected {width}")
            continue
        if width is None:
            width = len(fields)
        if len(fields) != width:
            shortfall = "fewer" if len(fields) < width else "more"
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, {shortfall} than the expected {width} "
                "(ragged or truncated row)"
            )
        rows.append(parse_row(path, number, fields))
        numbers.append(number)
    if not rows:
        raise WaveformError(f"{path}:{len(lines) + 1}: no data rows (empty file)")
    data = np.array(rows)
    line_of = np.array(numbers)

    # name the columns
    if columns is None:
        try:
            if header is not None:
                columns = [name.lower() if is_time(name) else name for name in header]
            elif singlescale is None:
                columns = default_columns(width, singlescale=not repeats_time(data))
            else:
                columns = default_columns(width, singlescale)
            check_columns(columns)
        except WaveformError as error:
            raise WaveformError(f"{path}:{line_of[0]}: {error}") from None

    # check the time scale
    time = data[:, 0]
    for index, name in enumerate(columns):
        if is_time(name) and index:
            mismatch = np.flatnonzero(data[:, index] != time)
            if mismatch.size:
                row = mismatch[0]
                raise WaveformError(f"{path}:{line_of[row]}: time column {index + 1} differs from column 1")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = steps[0] + 1
        raise WaveformError(
            f"{path}:{line_of[row]}: time {time[row]:.6e} does not increase "
            f"(previous row {time[row - 1]:.6e})"
        )

    signals = {name: data[:, index].copy() for index, name in enumerate(columns) if not is_time(name)}
    return Waveform(path=path, time=time.copy(), signals=signals)


# ngspice ascii rawfiles

@dataclass(frozen=True)
class RawPlot:
    """One real plot of an ngspice ascii rawfile, its scale first.

    Names may repeat (ngspice lists a device's two flicker sources under
    one name), so the vectors are kept in file order.
    """

    path: str
    plotname: str
    names: list[str]
    data: np.ndarray

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def __getitem__(self, name: str) -> np.ndarray:
        for index, known in enumerate(self.names):
            if known == name:
                return self.data[:, index]
        raise KeyError(f"{self.path}: no vector named {name!r}")


def _raw_header(path: str, lines: list[str]) -> tuple[dict[str, str], int]:
    fields: dict[str, str] = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            return fields, number + 1
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}:{number + 1}: header line {line!r} has no colon")
        fields[key.strip().lower()] = value.strip()
    raise WaveformError(f"{path}: no Variables line (not an ngspice ascii rawfile)")


def read_raw(path: str | os.PathLike) -> RawPlot:
    """Read an ngspice ascii rawfile of one real plot, as 'write' makes it with filetype=ascii.

    A missing file, a complex or binary plot, a count that does not match
    the values, or a value that is not a finite number raises WaveformError.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None

    # read the header
    fields, first = _raw_header(path, lines)
    if "complex" in fields.get("flags", "").lower():
        raise WaveformError(f"{path}: complex plot, expected a real one")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no readable variable or point count in the header") from None
    if count < 2 or points < 1:
        raise WaveformError(f"{path}: {count} variables and {points} points, too few to use")

    # name the vectors
    names = []
    for offset in range(count):
        number = first + offset
        parts = lines[number].strip("\n").split("\t") if number < len(lines) else []
        parts = [part for part in parts if part != ""]
        if len(parts) < 3 or parts[0].strip() != str(offset):
            raise WaveformError(f"{path}:{number + 1}: variable line {offset} is garbled")
        names.append(parts[1])
    values_at = first + count
    if values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise WaveformError(f"{path}:{values_at + 1}: expected the Values line (binary file, or a short variable list)")

    # read the values, point index first on each point's first line
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise WaveformError(f"{path}: {len(tokens)} fields for {points} points of {count} vectors (truncated or garbled)")
    table = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            table[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise WaveformError(f"{path}: point {point} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return RawPlot(path, fields.get("plotname", ""), names, table)
