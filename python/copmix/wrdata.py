"""Readers for the files the Copmix benches write.

Tables come from ngspice ``wrdata`` with ``set wr_singlescale`` and
``set wr_vecnames``: one header line of column names, then rows of floats.
Parameter files hold ``key value`` lines.  Every problem raises ValueError
(or OSError for a file that cannot be opened) with a message that names the
file and the line.
"""

import csv
import math
import os

import numpy as np


def _isnum(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def read_table(path, repeated_scale=False):
    """Read a wrdata table; return {column name: 1-D float array} in file order.

    ``wrdata FILE all`` writes the scale twice, as the first two columns; with
    repeated_scale the second copy is checked against the first and dropped."""
    with open(path) as f:
        text = f.read()
    lines = text.splitlines()
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut short (no newline at the end of the file)")
    names = lines[0].split()
    if repeated_scale:
        if len(names) < 2 or names[0] != names[1]:
            raise ValueError(f"{path}: header does not begin with the scale twice: {names[:2]}")
        names = names[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header {names} "
                         "(a complex vector? write real() and imag() as separate vectors)")
    if _isnum(names[0]):
        raise ValueError(f"{path}: first line is numbers, not a header of column names")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) + repeated_scale:
            raise ValueError(f"{path}:{n}: {len(fields)} fields, header has {len(names) + repeated_scale}: "
                             f"{line.strip()[:80]!r}")
        if repeated_scale:
            if len(fields) < 2 or fields[0] != fields[1]:
                raise ValueError(f"{path}:{n}: the two scale columns differ: {line.strip()[:80]!r}")
            fields = fields[1:]
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{n}: unparseable line {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{n}: NaN or infinite value: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def read_par(path):
    """Read a ``key value`` parameter file; return {key: float}."""
    par = {}
    with open(path) as f:
        lines = f.read().splitlines()
    for n, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{n}: expected 'key value', got {line.strip()!r}")
        key, value = fields
        try:
            x = float(value)
        except ValueError:
            raise ValueError(f"{path}:{n}: value of {key} is not a number: {value!r}") from None
        if not math.isfinite(x):
            raise ValueError(f"{path}:{n}: value of {key} is not finite: {value!r}")
        if key in par:
            raise ValueError(f"{path}:{n}: key {key} given twice")
        par[key] = x
    if not par:
        raise ValueError(f"{path}: empty parameter file")
    return par


def need(mapping, keys, path):
    """Raise ValueError naming the file if any of keys is missing from mapping."""
    missing = [k for k in keys if k not in mapping]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)} (has {', '.join(mapping)})")


def run_file(name):
    """Path of a file in the run folder named by SIGNOFF_DIR."""
    d = os.environ.get("SIGNOFF_DIR", "")
    if not d:
        raise ValueError("SIGNOFF_DIR is not set (it must name the run folder)")
    if not os.path.isdir(d):
        raise ValueError(f"SIGNOFF_DIR={d} is not a directory")
    return os.path.join(d, name)


def read_csv(path, columns, text_columns=(), least_rows=1):
    """{column: float array, or list of str for text_columns} of a CSV file that the command benches
    write, with at least the given columns and least_rows data rows."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as f:
        lines = [fields for fields in csv.reader(f) if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)} (has {', '.join(header)})")
    if len(lines) - 1 < least_rows:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, fewer than {least_rows}")
    table = {name: [] for name in header}
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            if name in text_columns:
                table[name].append(field.strip())
                continue
            try:
                number = float(field)
            except ValueError:
                raise ValueError(f"{path}:{n}: {name} is not a number: {field!r}") from None
            if not math.isfinite(number):
                raise ValueError(f"{path}:{n}: {name} is not finite: {field!r}")
            table[name].append(number)
    return {name: (column if name in text_columns else np.array(column)) for name, column in table.items()}
