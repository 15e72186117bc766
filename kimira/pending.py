"""Project rows of the pending list"""

import sys
from pathlib import Path


def listed(prefix, path):
    """Return the rows of one project figure as {item: reason}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"pending list {path} does not exist")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(prefix):
            rows[words[0][len(prefix):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def verdict(outcomes, rows, prefix, kind):
    """Split (item, passed, miss) outcomes into open misses and problems that must fail.

    A miss that is listed is open, an unlisted miss fails, and so do a listed row that
    passes now and a row that names no item of the figure.
    """
    known = {name for name, _, _ in outcomes}
    problems = [f"signoff/pending lists {prefix}{name}, which is no {kind}"
                for name in sorted(set(rows) - known)]
    open_items = []
    for name, passed, miss in outcomes:
        if passed and name in rows:
            problems.append(f"{prefix}{name} passes now, so its row must leave signoff/pending")
        elif not passed and name in rows:
            open_items.append(name)
        elif not passed:
            problems.append(miss)
    return open_items, problems


def report(open_items, problems, rows, prefix, label):
    """Print the open rows and every problem; return whether the figure passes."""
    for name in open_items:
        print(f"open {prefix}{name}: {rows[name]}")
    for problem in problems:
        print(f"{label} failed: {problem}", file=sys.stderr)
    return not problems
