# ---------------------------------------------------------------------------
# wrdata.py  Reader and report plumbing for ngspice wrdata tables
# ---------------------------------------------------------------------------
"""Read the tables that ngspice writes with wr_singlescale and wr_vecnames.

The first non-blank line names the columns; every later non-blank line
holds one number per column.  Anything else is a MeasureError, which the
command-line scripts turn into a one-line message and exit code 1.
"""

import argparse
import contextlib
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A table or a request that cannot give a trustworthy figure."""


def resolve(path):
    """A relative path is taken inside SIGNOFF_DIR when that is set."""
    path = os.fspath(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns, optional=()):
    """Named columns of a wrdata table as float arrays, keyed as asked.

    Names match case-insensitively.  Columns in optional are returned
    only when the file has them.
    """
    full = resolve(path)
    try:
        with open(full, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{full}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{full}: not a text table") from None

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), start=1)]
    rows = [(number, fields) for number, fields in rows if fields]
    if not rows:
        raise MeasureError(f"{full}: empty file")
    names = rows[0][1]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{full}: first line holds numbers, not column "
                           "names (set wr_vecnames)")

    # Column lookup
    lowered = [name.lower() for name in names]
    index = {}
    for column in [*columns, *optional]:
        hits = [i for i, name in enumerate(lowered) if name == column.lower()]
        if not hits:
            if column in optional:
                continue
            raise MeasureError(f"{full}: no column '{column}' "
                               f"(columns: {' '.join(names)})")
        if len(hits) > 1:
            raise MeasureError(f"{full}: column '{column}' appears "
                               f"{len(hits)} times (set wr_singlescale)")
        index[column] = hits[0]

    # Rows
    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{full} line {number}: {len(fields)} fields "
                               f"where the header names {len(names)}")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{full} line {number}: '{field}' "
                                   "is not a number")
        data.append([float(field) for field in fields])
    if not data:
        raise MeasureError(f"{full}: no data rows")

    table = np.array(data, dtype=float)
    result = {}
    for column, i in index.items():
        values = table[:, i]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            number = rows[1 + bad[0]][0]
            raise MeasureError(f"{full} line {number}: column '{column}' "
                               f"is {values[bad[0]]}")
        result[column] = values
    return result


def require_points(values, count, name):
    if len(values) < count:
        raise MeasureError(f"{len(values)} points of {name}, "
                           f"at least {count} needed")


def require_increasing(values, name):
    steps = np.diff(values)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"{name} is not strictly increasing at rows "
                           f"{i + 1} and {i + 2} ({values[i]:g} then "
                           f"{values[i + 1]:g})")


def require_sweep(frequency):
    """Two or more positive frequencies, strictly increasing."""
    require_points(frequency, 2, "frequency")
    require_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"lowest frequency {frequency[0]:g} Hz is not "
                           "positive")


def require_finite(value, name):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")


@contextlib.contextmanager
def about(*paths):
    """Prefix errors raised inside with the files they concern."""
    try:
        yield
    except MeasureError as error:
        files = ", ".join(resolve(path) for path in paths)
        raise type(error)(f"{files}: {error}") from None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Argument errors become MeasureError, so they exit like the rest."""

    def error(self, message):
        raise MeasureError(message)


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def number(value):
    """Six significant digits, never in exponent form."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure came out as {value}")
    return np.format_float_positional(value + 0.0, precision=6, unique=False,
                                      fractional=False, trim="-")


def report(figures, notes=()):
    """Print every figure as 'name = number', then notes."""
    lines = [f"{name} = {number(value)}" for name, value in figures.items()]
    for line in lines:
        print(line)
    for note in notes:
        print(f"note: {note}")


def run(main):
    """Call main(argv); a MeasureError becomes one stderr line and exit 1."""
    program = os.path.basename(sys.argv[0])
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"{program}: error: {message}", file=sys.stderr)
        sys.exit(1)
