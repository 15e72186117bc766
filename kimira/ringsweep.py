"""Output inverter sweep on the adder ring"""

import argparse
import csv
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimira import pnratio
from kimira.schematic import netlist
from kimira.spice import ROOT, fill_deck, kit_subckt, model_library, read_measures, require_numbers, run_ngspice
from kimira.sizing import cell_rows, load_table, write_table

TEMPLATE = ROOT / "benches" / "ring15.sp"
FANOUTS = (1, 2, 3, 4, 5, 6)
MIRROR = "kimira__mfa_1"
TWIN = "sky130_fd_sc_hd__fa_1"
NAND = "sky130_fd_sc_hd__nand2_1"
ADDERS = 15
CYCLES = 8
SUPPLY = 1.8
SWING_MARGIN = 0.1
MEASURES = ("tstart", "tstop", "iadders", "vhigh", "vlow")
PRINT_LOCK = threading.Lock()
COLUMNS = ("ring", "adder", "fanout", "period_ns", "freq_mhz", "adder_power_uw",
           "energy_fj", "stage_delay_ps", "edp_fj_ps")

# The NAND counts as a 16th stage, and a period holds two passes of the ring
DELAY_STAGES = 2 * (ADDERS + 1)


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def ring_names():
    return [f"mfa_f{fanout}" for fanout in FANOUTS] + ["fa_1"]


def prepare(name, ratio, run_dir):
    """Write the ring's netlists into its own folder and return the deck text."""
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(kit_subckt(NAND) + kit_subckt(TWIN))
    includes = [".include kit_cells.spice"]
    adder = TWIN

    # Write the mirror netlist from its own sizing table
    if name.startswith("mfa_f"):
        fanout = int(name.removeprefix("mfa_f"))
        table = folder / "kimira__mfa.sizing.csv"
        write_table(cell_rows(MIRROR, ratio, fanout, 1), table,
                    f"python -m kimira.ringsweep (r = {ratio:g}, fan-out {fanout})")
        (folder / f"{MIRROR}.spice").write_text(netlist(load_table(table), MIRROR, str(table)))
        includes.append(f".include {MIRROR}.spice")
        adder = MIRROR

    text = fill_deck(TEMPLATE, {"INCLUDES": "\n".join(includes), "ADDER": adder})
    return folder, text


def figures(name, values):
    """Turn one ring's measurements into the reported figures."""
    source = f"ring {name}"
    require_numbers(values, MEASURES, source)

    # Check the swing before trusting the period
    if values["vhigh"] < (1 - SWING_MARGIN) * SUPPLY or values["vlow"] > SWING_MARGIN * SUPPLY:
        raise ValueError(f"{source} does not oscillate rail to rail: "
                         f"{values['vlow']:.3f} V to {values['vhigh']:.3f} V")
    if values["tstop"] <= values["tstart"]:
        raise ValueError(f"{source}: tstop {values['tstop']} is not after tstart {values['tstart']}")
    if values["iadders"] >= 0:
        raise ValueError(f"{source}: adder supply current {values['iadders']} A does not flow out of the supply")

    period = (values["tstop"] - values["tstart"]) / CYCLES
    power = -values["iadders"] * SUPPLY
    energy = power * period / ADDERS
    delay = period / DELAY_STAGES
    return {
        "period_ns": period * 1e9,
        "freq_mhz": 1e-6 / period,
        "adder_power_uw": power * 1e6,
        "energy_fj": energy * 1e15,
        "stage_delay_ps": delay * 1e12,
        "edp_fj_ps": energy * 1e15 * delay * 1e12,
    }


def run_ring(name, ratio, run_dir):
    started = time.monotonic()
    say(f"ring {name}: started")
    folder, text = prepare(name, ratio, run_dir)
    output = run_ngspice(text, folder, "ring")
    values = read_measures(output, MEASURES, f"ring {name}")
    row = {"ring": name, "adder": TWIN if name == "fa_1" else MIRROR,
           "fanout": "" if name == "fa_1" else int(name.removeprefix("mfa_f"))}
    row.update(figures(name, values))
    row["seconds"] = time.monotonic() - started
    say(f"ring {name}: period {row['period_ns']:.3f} ns in {row['seconds']:.0f} s")
    return row


def sweep(ratio, run_dir, jobs):
    """Run every ring in a pool and return the rows in ring order."""
    model_library()
    workers = min(jobs, os.cpu_count() or 1)
    names = ring_names()
    print(f"{len(names)} rings at r = {ratio:g} on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_ring, name, ratio, run_dir) for name in names}

    # Collect every failure before raising
    rows, failures = [], []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            rows.append(future.result())
        else:
            failures.append(f"ring {name}: {error}" if f"ring {name}" not in str(error) else str(error))
    if failures:
        raise RuntimeError("; ".join(failures))
    return rows


def number(row, key):
    text = row.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"ring {row.get('ring', '?')}: {key} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"ring {row.get('ring', '?')}: {key} is not finite ({text!r})")
    return value


def choose(rows):
    """Return the mirror row with the lowest energy-delay product per stage."""
    candidates = [row for row in rows if row.get("adder") == MIRROR]
    if not candidates:
        raise ValueError(f"no {MIRROR} rings to choose from")
    scored = [(number(row, "edp_fj_ps"), number(row, "fanout"), row) for row in candidates]
    return min(scored, key=lambda entry: entry[:2])[2]


def load_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep table {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")
    return list(reader)


def format_row(row):
    formats = {"period_ns": ".4f", "freq_mhz": ".2f", "adder_power_uw": ".2f", "energy_fj": ".2f",
               "stage_delay_ps": ".2f", "edp_fj_ps": ".0f"}
    return [format(row[column], formats[column]) if column in formats else row[column] for column in COLUMNS]


def write_sweep(rows, path, command, ratio, chosen):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by kimira.ringsweep: {command}\n")
        handle.write(f"# Schematic netlists at r = {ratio:g}, tt, 1.80 V and 25 C. The lowest EDP is at fan-out {chosen}.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(format_row(row))


def table(rows):
    lines = ["ring     fanout  period_ns  freq_mhz  power_uw  energy_fj  delay_ps  edp_fj_ps"]
    for row in rows:
        lines.append(f"{row['ring']:8} {str(row['fanout']):>6}  {row['period_ns']:9.3f}  {row['freq_mhz']:8.1f}  "
                     f"{row['adder_power_uw']:8.1f}  {row['energy_fj']:9.1f}  {row['stage_delay_ps']:8.1f}  "
                     f"{row['edp_fj_ps']:9.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.ringsweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--run-dir", default="build/sweep")
    parser.add_argument("--ratio", type=float, help="p/n ratio; the p/n study is run when this is absent")
    parser.add_argument("--out", default="doc/sizing_sweep.csv")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Take r from the p/n study unless given
    ratio = args.ratio
    if ratio is None:
        result = pnratio.study(Path(args.run_dir) / "pn")
        ratio = round(result["ratio"], 2)
        print(f"p/n study: r = {ratio:.2f}", flush=True)

    rows = sweep(ratio, args.run_dir, args.jobs)
    chosen = choose(rows)
    print(table(rows))
    print(f"lowest EDP per stage at fan-out {chosen['fanout']}")

    command = " ".join(["python -m kimira.ringsweep"] + (argv if argv is not None else sys.argv[1:]))
    write_sweep(rows, args.out, command, ratio, chosen["fanout"])
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
