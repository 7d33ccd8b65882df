import csv
from dataclasses import astuple, fields
from pathlib import Path


def write_csv(path, kind, rows, extra=None):
    """Rows of a dataclass as CSV, floats to six digits and None as an empty cell; extra maps more columns
    to the value that every row carries."""
    extra = extra or {}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow([item.name for item in fields(kind)] + list(extra))
        for row in rows:
            writer.writerow([cell_text(value) for value in astuple(row)] + list(extra.values()))
    return path


def cell_text(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    if value is None:
        return ""
    return str(value)
