"""Tables that the benches print."""

import re
from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table that a bench printed is missing, incomplete or unreadable."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read {what} ({error.strerror})") from None


def read_print(path, columns, parameters=(), what="the samples"):
    """Named scalars and the rows of a table that ngspice's print wrote, checked for the names given."""
    values = {}
    header = None
    rows = []
    for number, line in enumerate(read_text(path, what).splitlines(), 1):
        words = line.split()
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (\S+)", line.strip())
        if match and match.group(1) in parameters:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            continue
        if words[:1] == ["Index"]:
            header = words[1:]
            continue
        if not words or not re.fullmatch(r"\d+", words[0]):
            continue
        if header is None:
            raise TableError(f"{path}:{number}: a row comes before the column names")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        rows.append(dict(zip(header, row)))

    # check the names asked for
    missing = [name for name in parameters if name not in values]
    if missing:
        raise TableError(f"{path}: missing parameters {', '.join(missing)}")
    if header is None or not rows:
        raise TableError(f"{path}: no table of samples")
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return values, rows


def read_columns(path, names=None, what="the table"):
    """Columns of a whitespace table, as arrays by name.

    With names, every line is a row of exactly those columns. Without, the first line names the
    columns, as wrdata writes them with wr_vecnames, and v(node) is read as node.
    """
    lines = read_text(path, what).splitlines()
    first = 0
    if names is None:
        if not lines:
            raise TableError(f"{path}: empty")
        names = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in lines[0].split()]
        first = 1
    names = list(names)

    rows = []
    for number, line in enumerate(lines[first:], first + 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names):
            raise TableError(f"{path}:{number}: {len(row)} values for the {len(names)} columns "
                             f"{', '.join(names)}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows in {what}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path}: a value in {what} is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def require(columns, names, path):
    """The columns, which must hold every name given."""
    missing = [name for name in names if name not in columns]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return columns
