"""ngspice waveform readers."""

from __future__ import annotations

import math
import os
import re

import numpy as np


class WaveformError(Exception):
    """An ngspice output file or text that cannot be read as data."""


_OP_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")


def read_wrdata(path: str | os.PathLike) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Keys are the vector names of the header in lower case. Time may repeat a
    point exactly, as ngspice does at breakpoints, but never decrease.
    """
    try:
        with open(path, encoding="ascii") as handle:
            names, numbers, rows = _wrdata_rows(path, handle)
    except FileNotFoundError:
        raise WaveformError(f"{path}: waveform file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform file ({error})") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), at least 2 are needed")
    data = np.vstack(rows)

    # Check time order
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise WaveformError(
            f"{path}:{numbers[index]}: time decreases from {time[index - 1]:.9g} to {time[index]:.9g} s"
        )

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _wrdata_rows(path, handle) -> tuple[list[str], list[int], list[np.ndarray]]:
    """Header names, line numbers and rows of values of a wrdata file.

    The file is converted line by line, because the macro transient writes
    hundreds of vectors and its text, split whole, would hold several times
    the memory of the data.
    """
    lines = ((number, line) for number, line in enumerate(handle, 1) if line.strip())

    # Split the header from the rows
    first = next(lines, None)
    if first is None:
        raise WaveformError(f"{path}: waveform file is empty")
    header_number, header = first
    names = [name.lower() for name in header.split()]
    if names[0] != "time":
        raise WaveformError(
            f"{path}:{header_number}: header must start with time, found {header.split()[0]!r} "
            "(write with wr_singlescale and wr_vecnames set)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}:{header_number}: vector names repeated in header: {', '.join(repeated)}")

    # Convert each row, locating a bad field only on failure
    numbers, rows = [], []
    for number, line in lines:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header names {len(names)}")
        try:
            values = np.array(fields, dtype=float)
        except ValueError:
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(f"{path}:{number}: {name} is not a number: {field!r}") from None
            raise WaveformError(f"{path}:{number}: the row cannot be converted to numbers") from None
        bad = np.nonzero(~np.isfinite(values))[0]
        if bad.size:
            raise WaveformError(f"{path}:{number}: {names[bad[0]]} is not finite: {fields[bad[0]]!r}")
        numbers.append(number)
        rows.append(values)
    return names, numbers, rows


def read_op_values(text: str) -> dict[str, float]:
    """Parse the `name = value` lines that ngspice's print writes.

    Lines of another form (notes, headers, analysis banners) are skipped. A name
    printed twice must print the same value.
    """
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _OP_LINE.match(line)
        if not match:
            continue
        name, field = match.group(1).lower(), match.group(2)
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(f"line {number}: value of {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"line {number}: value of {name} is not finite: {field!r}")
        if name in values and values[name] != value:
            raise WaveformError(f"line {number}: {name} printed twice, {values[name]!r} and {value!r}")
        values[name] = value
    if not values:
        raise WaveformError("no `name = value` lines in the operating point output")
    return values
