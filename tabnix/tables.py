"""CSV tables that the benches write: a fixed header, then rows of that width."""

import csv
import math


def number(text, where):
    """A finite float, or an error that names where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_rows(path, fields):
    """The rows after a header equal to fields, each with one entry a field."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            rows = [row for row in reader if row]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if header is None or tuple(name.strip() for name in header) != tuple(fields):
        raise ValueError(f"{path}: header {header} is not {','.join(fields)}")
    for line, row in enumerate(rows, start=2):
        if len(row) != len(fields):
            raise ValueError(f"{path}:{line}: {len(row)} fields for {len(fields)}")
    return rows
