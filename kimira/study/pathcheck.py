"""Worst-case path currents of the adder stages"""

import argparse
import sys
import time
from pathlib import Path

from kimira import pending
from kimira.schematic import MODEL_PREFIX, format_um
from kimira.sizing import CORE, LENGTH_UM, NFET, PFET, load_table, reference_inverter, stage_of
from kimira.spice import ROOT, fill_deck, model_library, read_measures, run_ngspice

TEMPLATE = ROOT / "benches" / "path_check.sp"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "sizing:path:"
LIMIT = 0.10
OUTPUT = {"carry": "con", "sum": "son"}
SIDES = {NFET: ("n", 2, "VGND"), PFET: ("p", 3, "VPWR")}


def paths(stage):
    """Device suffixes of every path from the rail to the stage's output, rail end first."""
    edges = [(entry[0], *entry[2]) for entry in CORE if stage_of(entry[0]) == stage]
    found = []

    def walk(node, taken, visited):
        if node == OUTPUT[stage]:
            found.append(tuple(taken))
            return
        for suffix, first, second in edges:
            if node in (first, second):
                other = second if node == first else first
                if other not in visited:
                    walk(other, taken + [suffix], visited | {other})

    walk("VGND", [], {"VGND"})
    if not found:
        raise ValueError(f"the {stage} stage has no path from the rail to {OUTPUT[stage]}")
    return found


def circuits(rows, cell, ratio, strengths):
    """Return the deck's circuit lines and the measure names by (stage, kind, path)."""
    devices = {row["device"]: row for row in rows if row["cell"] == cell}
    if not devices:
        raise ValueError(f"no rows for cell {cell}")
    lines, names = [], {}
    for kind, (letter, _, _) in SIDES.items():
        out = "nout" if kind == NFET else "pout"
        rail, gate = ("0", "vdd") if kind == NFET else ("vdd", "0")
        for stage, strength in strengths.items():

            # Draw the stage's reference nfet, the one target of its n and p paths
            if kind == NFET:
                width, length = reference_inverter(strength, ratio)[NFET]
                name = f"{letter}{stage}_ref"
                names[(stage, NFET, "reference")] = name
                lines.append(f"V{name} {out} {name}_d 0")
                lines.append(f"X{name} {name}_d {gate} {rail} {rail} {MODEL_PREFIX}{NFET} "
                             f"w={format_um(width)} l={format_um(length)}")

            # Chain each path's devices from the rail, every finger as drawn
            for index, path in enumerate(paths(stage)):
                name = f"{letter}{stage}_{index}"
                names[(stage, kind, path)] = name
                lines.append(f"V{name} {out} {name}_d 0")
                node = rail
                for position, suffix in enumerate(path):
                    row = devices.get(f"M{letter.upper()}{suffix}")
                    if row is None:
                        raise ValueError(f"the sizing table has no M{letter.upper()}{suffix} in {cell}")
                    upper = f"{name}_d" if position == len(path) - 1 else f"{name}_{position}"
                    for finger in range(row["fingers"]):
                        lines.append(f"X{name}_{suffix}_{finger} {upper} {gate} {node} {rail} "
                                     f"{MODEL_PREFIX}{kind} w={format_um(row['finger_um'])} "
                                     f"l={format_um(LENGTH_UM)}")
                    node = upper
    return lines, names


def deck(rows, cell, ratio, strengths):
    lines, names = circuits(rows, cell, ratio, strengths)
    measures = {kind: [] for kind in SIDES}
    for (stage, kind, _), name in names.items():
        low, high = ("0.9", "1.8") if kind == NFET else ("0", "0.9")
        measures[kind].append(f"meas dc {name} avg i(V{name}) from={low} to={high}")
    text = fill_deck(TEMPLATE, {"CIRCUITS": "\n".join(lines), "NMEASURES": "\n".join(measures[NFET]),
                                "PMEASURES": "\n".join(measures[PFET])})
    return text, names


def judge(currents, names, limit=LIMIT):
    """Return one result per stage and side: the weakest path against the stage's nfet reference.

    Pull-ups are held to the nfet's current too, because a pfet reference at the long
    length of a weak stage carries much less than its nfet and would let the stage
    rise slower than it falls.
    """
    results = []
    for stage in dict.fromkeys(key[0] for key in names):
        for kind in SIDES:
            reference = abs(currents[names[(stage, NFET, "reference")]])
            if reference <= 0:
                raise ValueError(f"{stage} {kind}: the reference inverter carries no current")
            path_currents = {path: abs(currents[name]) for (s, k, path), name in names.items()
                             if s == stage and k == kind and path != "reference"}
            if not path_currents:
                raise ValueError(f"{stage} {kind}: no paths")
            worst = min(path_currents, key=lambda path: (path_currents[path], path))
            ratio = path_currents[worst] / reference
            results.append({"stage": stage, "kind": kind, "path": worst, "current": path_currents[worst],
                            "reference": reference, "ratio": ratio, "passed": abs(ratio - 1) <= limit,
                            "paths": path_currents})
    return results


def item(entry):
    return f"{entry['stage']}_{'n' if entry['kind'] == NFET else 'p'}"


def listed(path=PENDING):
    """Return this figure's open rows of the pending list as {item: reason}."""
    return pending.listed(PREFIX, path)


def verdict(results, rows):
    """Split the results into open misses and problems that must fail the check."""
    outcomes = [(item(entry), entry["passed"], f"{entry['stage']} {entry['kind']} path {'-'.join(entry['path'])} "
                 f"carries {entry['ratio']:.3f} times its reference inverter's current, beyond {LIMIT:.0%}")
                for entry in results]
    return pending.verdict(outcomes, rows, PREFIX, "item of this check")


def run(table, cell, ratio, carry, sum_strength, run_dir):
    model_library()
    rows = load_table(table)
    strengths = {"carry": carry, "sum": sum_strength}
    text, names = deck(rows, cell, ratio, strengths)
    output = run_ngspice(text, run_dir, "paths")
    currents = read_measures(output, list(names.values()), "path check")
    return judge(currents, names)


def report(results):
    lines = ["stage  side  worst path       current_ua  reference_ua  ratio"]
    for entry in results:
        side = "n" if entry["kind"] == NFET else "p"
        lines.append(f"{entry['stage']:6} {side:4}  {'-'.join(entry['path']):15}  {entry['current'] * 1e6:10.1f}  "
                     f"{entry['reference'] * 1e6:12.1f}  {entry['ratio']:5.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.pathcheck")
    parser.add_argument("--table", default="cells/kimira__mfa.sizing.csv")
    parser.add_argument("--cell", default="kimira__mfa_1")
    parser.add_argument("--ratio", type=float, required=True)
    parser.add_argument("--carry", type=float, required=True)
    parser.add_argument("--sum", type=float, required=True)
    parser.add_argument("--run-dir", default="build/pathcheck")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    started = time.monotonic()
    print(f"path check of {args.cell} from {args.table}", flush=True)
    try:
        rows = listed(args.pending)
        results = run(args.table, args.cell, args.ratio, args.carry, args.sum, Path(args.run_dir))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"path check failed: {error}", file=sys.stderr)
        return 1
    print(report(results))
    print(f"path check took {time.monotonic() - started:.1f} s")

    # Report open misses, then fail on anything not listed
    open_items, problems = verdict(results, rows)
    if not pending.report(open_items, problems, rows, PREFIX, "path check"):
        return 1
    passed = len(results) - len(open_items)
    print(f"{passed} of {len(results)} worst-case paths within {LIMIT:.0%} of their reference inverters, "
          f"{len(open_items)} open in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
