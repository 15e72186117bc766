"""Comma-separated tables"""

import csv
from pathlib import Path


def write_rows(path, header, columns, rows):
    """Write a table whose first line names its generator, then the columns and the rows."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def read_rows(path, columns, what, blank=()):
    """Return (row number, record) pairs of a table, skipping '#' lines.

    Every column must be in the header and every row must fill every column,
    except that the columns in blank may be empty.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header line")

    # Check the header
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or ())]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")

    # Check the field count of every row
    rows = []
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[column] is None or (record[column] == "" and column not in blank)
                                 for column in columns):
            raise ValueError(f"{path} row {number}: wrong count of fields")
        rows.append((number, record))
    return rows
