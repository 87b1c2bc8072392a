"""ngspice wrdata reader"""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, rows, width):
    # Fast path for a clean file
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        table = None
    if table is not None and np.isfinite(table).all():
        return table

    # Locate the first bad value for the message
    for line_number, fields in rows:
        for column, token in enumerate(fields):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(
                    f"{path}:{line_number}: column {column + 1} is not a number: {token!r}"
                ) from None
            if not math.isfinite(value):
                raise MeasureError(
                    f"{path}:{line_number}: column {column + 1} is not finite: {token!r}"
                )
    raise MeasureError(f"{path}: data rows could not be read as a {width}-column table")


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each header name (and its lower-case form) to a float
    array. The first column is the scale. Rows repeating the previous scale
    value exactly are dropped, and the first of them is kept.
    """
    path = Path(path)

    # Read the text
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file not found")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error})") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Check the header
    header_line, header = lines[0]
    if all(_is_number(token) for token in header):
        raise MeasureError(
            f"{path}:{header_line}: first line holds numbers, not vector names "
            "(write the file with 'set wr_vecnames')"
        )
    if len(header) < 2:
        raise MeasureError(f"{path}:{header_line}: header names no vector besides the scale")
    duplicates = sorted({name for name in header if header.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}:{header_line}: header repeats {', '.join(duplicates)}")
    width = len(header)

    # Check the rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    for line_number, fields in rows:
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} columns, header has {width}"
            )
    table = _parse_rows(path, rows, width)

    # Drop repeated breakpoints and reject a decreasing scale
    scale = table[:, 0]
    steps = np.diff(scale)
    backwards = np.flatnonzero(steps < 0.0)
    if backwards.size:
        index = backwards[0]
        raise MeasureError(
            f"{path}:{rows[index + 1][0]}: scale '{header[0]}' decreases "
            f"from {scale[index]!r} to {scale[index + 1]!r}"
        )
    keep = np.concatenate(([True], steps > 0.0))
    table = table[keep]
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct '{header[0]}' points")

    # Build the vector map
    vectors = {name: table[:, column].copy() for column, name in enumerate(header)}
    for name in header:
        vectors.setdefault(name.lower(), vectors[name])

    # Check the requested names
    if names is not None:
        if isinstance(names, str):
            names = [names]
        missing = []
        for name in names:
            if name in vectors:
                continue
            if name.lower() in vectors:
                vectors[name] = vectors[name.lower()]
            else:
                missing.append(name)
        if missing:
            raise MeasureError(
                f"{path}: vector(s) {', '.join(missing)} not found, "
                f"file holds {', '.join(header)}"
            )
    return vectors
