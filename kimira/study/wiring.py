"""Wiring of the adders' switched nets"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

from kimira import pending
from kimira.spice import ROOT

EXTRACTED = ROOT / "build" / "extracted"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "sizing:wiring:"
LIMIT_FF = 3.0
CELLS = ("kimira__mfa_1", "kimira__mfa_2")
NETS = ("con", "son")
TWIN = "sky130_fd_sc_hd__fa_1"

# SPICE reads the scale case-blind, so a bare F after a number is femto and M is milli, never mega
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?(f)?", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{where}: capacitance {text!r} is not a positive number")
    return value


def capacitors(path, cell):
    """Return every capacitor of one cell's extracted netlist as (net, net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"extracted netlist {path} does not exist")
    found, subcircuits = [], []
    last = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue

        # Check the netlist holds this cell alone
        if words[0].lower() == ".subckt":
            subcircuits.append(words[1] if len(words) > 1 else "")

        # Refuse a continuation, which could add a parameter to the capacitor above it
        if words[0].startswith("+") and last == "capacitor":
            raise ValueError(f"{where}: cannot read a continued capacitor line {line!r}")

        # Refuse a resistor, since resistive extraction splits a net into nodes that this sum would miss
        if words[0][0] in "Rr":
            raise ValueError(f"{where}: resistor {words[0]} found, but this figure reads lumped capacitors only")

        last = "capacitor" if words[0][0] in "Cc" else None
        if last is None:
            continue
        if len(words) != 4:
            raise ValueError(f"{where}: cannot read capacitor line {line!r}")
        found.append((words[1], words[2], farads(words[3], where)))

    if subcircuits != [cell]:
        raise ValueError(f"{path}: holds subcircuits {subcircuits}, not {cell} alone")
    if not found:
        raise ValueError(f"{path}: no capacitors")
    return found


def net_wiring(found):
    """Sum the capacitors onto each net they touch, in F."""
    totals = Counter()
    for first, second, value in found:
        for net in {first, second}:
            totals[net] += value
    return totals


def measure(path, cell, limit_ff=LIMIT_FF):
    """Return one result per switched net of one cell, and the cell's total wiring in fF."""
    found = capacitors(path, cell)
    totals = net_wiring(found)
    results = []
    for net in NETS:
        if net not in totals:
            raise ValueError(f"{path}: no capacitor touches {net}")
        wiring_ff = totals[net] * 1e15
        results.append({"cell": cell, "net": net, "wiring_ff": wiring_ff, "passed": wiring_ff <= limit_ff})
    return results, sum(value for _, _, value in found) * 1e15


def judge(folder=EXTRACTED, limit_ff=LIMIT_FF):
    """Return the switched nets' results and every cell's total wiring in fF."""
    results, totals = [], {}
    for cell in CELLS + (TWIN,):
        path = Path(folder) / f"{cell}.spice"
        print(f"reading {path}", flush=True)
        if cell == TWIN:
            totals[cell] = sum(value for _, _, value in capacitors(path, cell)) * 1e15
            continue
        cell_results, totals[cell] = measure(path, cell, limit_ff)
        results.extend(cell_results)
    return results, totals


def item(entry):
    return f"{entry['cell']}/{entry['net']}"


def listed(path=PENDING):
    """Return this figure's open rows of the pending list as {item: reason}."""
    return pending.listed(PREFIX, path)


def verdict(results, rows, limit_ff=LIMIT_FF):
    """Split the results into open misses and problems that must fail the figure."""
    outcomes = [(item(entry), entry["passed"], f"{entry['cell']} {entry['net']} carries {entry['wiring_ff']:.3f} fF "
                 f"of wiring, beyond {limit_ff:g} fF") for entry in results]
    return pending.verdict(outcomes, rows, PREFIX, "switched net of this figure")


def report(results, totals, rows, limit_ff=LIMIT_FF):
    lines = ["cell            net  wiring_ff  limit_ff  verdict"]
    for entry in results:
        listed_row = item(entry) in rows
        if entry["passed"]:
            word = "listed, passes" if listed_row else "within"
        else:
            word = "open" if listed_row else "over"
        lines.append(f"{entry['cell']:15} {entry['net']:4} {entry['wiring_ff']:9.2f}  {limit_ff:8.2f}  {word}")
    for cell, total in totals.items():
        note = "not judged" if cell == TWIN else "every capacitor once"
        lines.append(f"total wiring of {cell:22} {total:6.2f} fF, {note}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.wiring")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--limit-ff", type=float, default=LIMIT_FF)
    args = parser.parse_args(argv)
    if not math.isfinite(args.limit_ff) or args.limit_ff <= 0:
        parser.error(f"--limit-ff must be a positive number of fF, not {args.limit_ff:g}")
    print(f"wiring of the switched nets from {args.extracted}, limit {args.limit_ff:g} fF", flush=True)
    try:
        rows = listed(args.pending)
        results, totals = judge(args.extracted, args.limit_ff)
    except (OSError, ValueError) as error:
        print(f"wiring check failed: {error}", file=sys.stderr)
        return 1
    print(report(results, totals, rows, args.limit_ff))

    # Report open misses, then fail on anything not listed
    open_items, problems = verdict(results, rows, args.limit_ff)
    if not pending.report(open_items, problems, rows, PREFIX, "wiring check"):
        return 1
    passed = len(results) - len(open_items)
    print(f"{passed} of {len(results)} switched nets within {args.limit_ff:g} fF, "
          f"{len(open_items)} open in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
