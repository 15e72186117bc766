"""Characterise cells at every corner of the specification"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimira.char import cells, deck, flop, kit, liberty, switch, tables
from kimira.char.settings import LIMITS, SPICEINIT, corners
from kimira.spice import run_ngspice

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
TRANSIENT_TIME = re.compile(r"^Transient analysis time = (\S+)", re.MULTILINE)


def area(lef_path):
    text = Path(lef_path).read_text()
    match = SIZE.search(text)
    if not match:
        raise ValueError(f"{lef_path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def prepare(name, corner, netlist, settle_factor=deck.SETTLE_FACTOR):
    """Plan and deck of one cell at one corner."""
    entry = cells.cell(name)
    arcs = cells.arcs(entry)
    outputs = list(entry.functions)
    slews, loads = kit.index(corner.name, entry.kit, outputs)
    settle = [settle_factor * entry.settle_scale * bound
              for bound in kit.settle_bounds(corner.name, entry.kit, outputs)]
    layout = deck.plan(entry, arcs, corner, slews, loads, settle)
    text = deck.deck(layout, Path(netlist).resolve(), cells.ports(netlist, name))
    return entry, arcs, layout, text


def characterise(name, corner, netlist, run_dir, settle_factor=deck.SETTLE_FACTOR):
    if name in flop.FLOPS or name in flop.KIT_FLOPS:
        return characterise_flop(name, corner, netlist, run_dir)
    if name in switch.SWITCHES:
        return switch.characterise(name, corner, netlist, run_dir)
    started = time.monotonic()
    entry, arcs, layout, text = prepare(name, corner, netlist, settle_factor)
    folder = Path(run_dir) / name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"{name} at {corner.name}: {len(layout.runs)} one-copy transients", flush=True)
    output = run_ngspice(text, folder, "char")
    result = tables.reduce(layout, arcs, output, str(folder / "char.log"))
    print(f"{name} at {corner.name}: done in {time.monotonic() - started:.1f} s; {timing(layout, output)}",
          flush=True)
    return result


def characterise_flop(name, corner, netlist, run_dir):
    started = time.monotonic()

    def log(text):
        print(f"{text} after {time.monotonic() - started:.1f} s", flush=True)

    result = flop.characterise(name, corner, netlist, run_dir, log)
    print(f"{name} at {corner.name}: done in {time.monotonic() - started:.1f} s; {result.trials} one-copy "
          f"transients", flush=True)
    return result


def entry_of(name):
    if name in flop.FLOPS or name in flop.KIT_FLOPS:
        return flop.flop(name)
    if name in switch.SWITCHES:
        return switch.switch(name)
    return cells.cell(name)


def timing(layout, output):
    """Transient time of the whole run and of its slowest table, from ngspice's cumulative totals."""
    totals = [float(value) for value in TRANSIENT_TIME.findall(output)]
    if len(totals) != len(layout.runs):
        return f"{len(totals)} transient times for {len(layout.runs)} transients"
    each = [later - earlier for earlier, later in zip([0.0] + totals, totals)]
    # A table holds the runs of one related pin and one input edge, across every slew
    per_table = {}
    for run, seconds in zip(layout.runs, each):
        per_table[(run.related, run.edge)] = per_table.get((run.related, run.edge), 0.0) + seconds
    slowest = max(per_table, key=per_table.get)
    return (f"transients {totals[-1]:.1f} s, slowest table {slowest[0]} {slowest[1]} "
            f"{per_table[slowest]:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.char.run")
    parser.add_argument("--cells", nargs="+", default=list(cells.CELLS) + list(flop.FLOPS) + list(switch.SWITCHES))
    parser.add_argument("--corners", nargs="+", help="corner names of the specification (default: all)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--run-dir", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--settle-factor", type=float, default=deck.SETTLE_FACTOR,
                        help="share of the kit's slowest delay plus slew that the outputs get to settle")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.settle_factor <= 0:
        parser.error("--settle-factor must be above 0")
    started = time.monotonic()

    try:
        chosen = corners()
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in chosen}
            if unknown:
                raise ValueError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
            chosen = [corner for corner in chosen if corner.name in args.corners]
        entries = {name: entry_of(name) for name in args.cells}
        areas = {name: (kit.cell_figures(chosen[0].name, name)["area"]
                        if name in cells.KIT_CELLS or name in flop.KIT_FLOPS
                        else area(Path(args.lef) / f"{name}.lef")) for name in args.cells}
        netlists = {name: Path(args.netlists) / f"{name}.spice" for name in args.cells}
        for name, path in netlists.items():
            if not path.is_file():
                raise FileNotFoundError(f"{path} does not exist; run `make extract` first")

        # Read the kit's libraries before the pool starts, so that workers share them
        for corner in chosen:
            kit.library(kit.library_path(corner.name))

        # Flops and slow corners first and switches last, by the time that each takes
        tasks = sorted([(name, corner) for corner in chosen for name in args.cells],
                       key=lambda task: (task[0] not in flop.FLOPS, task[0] in switch.SWITCHES, task[1].name != "ss"))
        workers = min(args.jobs, len(tasks))
        print(f"characterising {len(tasks)} cell corners with {workers} workers", flush=True)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {task: pool.submit(characterise, task[0], task[1], netlists[task[0]], args.run_dir,
                                         args.settle_factor)
                       for task in tasks}
            results = {}
            failures = []
            for task, future in futures.items():
                try:
                    results[task] = future.result()
                except (OSError, RuntimeError, ValueError) as error:
                    failures.append(f"{task[0]} at {task[1].name}: {error}")
        if failures:
            raise RuntimeError("; ".join(failures))

        # One library per corner
        for corner in chosen:
            ordered = [results[(name, corner)] for name in args.cells]
            generator = f"kimira.char.run from the extracted {', '.join(args.cells)}"
            path = liberty.write(ordered, entries, areas, corner, generator,
                                 Path(args.out) / liberty.file_name(corner))
            liberty.read(path)
            print(f"wrote {path}", flush=True)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"characterisation took {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
