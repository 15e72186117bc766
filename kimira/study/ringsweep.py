"""Carry strength and output inverter sweep on the adder ring"""

import argparse
import csv
import math
import os
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimira.study import estimate, pathcheck, pnratio
from kimira.study import widths as stack_widths
from kimira.spice import ROOT, fill_deck, model_library, read_measures, require_numbers, run_ngspice
from kimira.sizing import BUDGET, cell_rows, load_table, sites, write_table
from kimira.table import read_rows

TEMPLATE = ROOT / "benches" / "ring15.sp"
EXTRACTED = ROOT / "build" / "extracted"
CARRY = (0.5, 0.75, 1.0, 1.25, 1.5)
FANOUTS = (2, 3, 4, 5, 6)
MIRROR = "kimira__mfa_1"
TWIN = "sky130_fd_sc_hd__fa_1"
NAND = "sky130_fd_sc_hd__nand2_1"
ADDERS = 15
CYCLES = 4
SUPPLY = 1.8
SWING_MARGIN = 0.1
MEASURES = ("tstart", "tstop", "iadders", "vhigh", "vlow")
PRINT_LOCK = threading.Lock()
COLUMNS = ("ring", "adder", "carry", "fanout", "sites", "status", "period_ns", "freq_mhz", "adder_power_uw",
           "energy_fj", "stage_delay_ps", "edd_fj_ns2")
FIGURES = ("period_ns", "freq_mhz", "adder_power_uw", "energy_fj", "stage_delay_ps", "edd_fj_ns2")
SIMULATED = "simulated"

# Points whose scores lie closer than the estimate's error are a tie, and the
# faster one wins. The estimate of the first drawn cell read its period 4.7%
# short of its extraction (doc/sizing.rst).
TIE = 0.05
COMPARE_LIMIT = 0.10

# The NAND counts as a 16th stage, and a period holds two passes of the ring
DELAY_STAGES = 2 * (ADDERS + 1)


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def ring_name(carry, fanout):
    return f"mfa_c{carry:g}_f{fanout:g}"


def grid():
    return [(carry, fanout) for carry in CARRY for fanout in FANOUTS]


def extracted_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run 'signoff extract signoff/kimira.toml {cell}' first")
    return path


def includes(folder, adder_netlist):
    """Copy the NAND's and the adder's netlists into a run folder and return the include lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for source in (extracted_netlist(NAND), Path(adder_netlist)):
        if not source.is_file():
            raise FileNotFoundError(f"adder netlist {source} does not exist")
        if not (folder / source.name).exists() or not (folder / source.name).samefile(source):
            shutil.copyfile(source, folder / source.name)
        lines.append(f".include {source.name}")
    return "\n".join(lines)


def prepare(name, folder, adder_netlist, adder):
    """Return the ring deck of one adder, with its netlists in the ring's folder."""
    return fill_deck(TEMPLATE, {"INCLUDES": includes(folder, adder_netlist), "ADDER": adder})


def estimated_netlist(folder, rows, calibration):
    """Write the mirror cell of one grid point with estimated parasitics."""
    folder = Path(folder)
    path = folder / f"{MIRROR}.spice"
    path.write_text(estimate.netlist(rows, MIRROR, calibration, "kimira__mfa.sizing.csv"))
    return path


def admit(carry, fanout, ratio, sum_strength, widths, folder):
    """Size one grid point and judge it before any ring runs: (rows, sites, status).

    A point is refused when its carry strength has no finger count within the rule,
    when it needs more sites than its budget, or when any worst-case path misses
    its reference by more than the path check's limit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows = cell_rows(MIRROR, ratio, fanout, 1, carry, sum_strength, widths)
    except ValueError as error:
        return None, "", f"refused: {error}"
    count = sites(rows, MIRROR)
    if count > BUDGET[MIRROR]:
        return rows, count, f"refused: {count} sites, over the budget of {BUDGET[MIRROR]}"
    table = folder / "kimira__mfa.sizing.csv"
    write_table(rows, table, f"python -m kimira.study.ringsweep (r = {ratio:g}, carry {carry:g}, "
                             f"sum {sum_strength:g}, fan-out {fanout:g})")
    results = pathcheck.run(table, MIRROR, ratio, carry, sum_strength, folder / "paths")
    misses = [f"{entry['stage']} {'n' if entry['kind'] == pathcheck.NFET else 'p'} {entry['ratio']:.3f}"
              for entry in results if not entry["passed"]]
    if misses:
        return rows, count, f"refused: paths {', '.join(misses)} beyond {pathcheck.LIMIT:.0%}"
    return rows, count, SIMULATED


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
        "edd_fj_ns2": energy * 1e15 * (delay * 1e9) ** 2,
    }


def run_ring(name, folder, adder_netlist, adder):
    started = time.monotonic()
    say(f"ring {name}: started")
    text = prepare(name, folder, adder_netlist, adder)
    output = run_ngspice(text, folder, "ring")
    values = read_measures(output, MEASURES, f"ring {name}")
    row = figures(name, values)
    row["seconds"] = time.monotonic() - started
    say(f"ring {name}: period {row['period_ns']:.3f} ns, {row['energy_fj']:.1f} fJ in {row['seconds']:.0f} s")
    return row


def run_point(carry, fanout, ratio, sum_strength, widths, run_dir, calibration):
    name = ring_name(carry, fanout)
    folder = Path(run_dir) / name
    rows, count, status = admit(carry, fanout, ratio, sum_strength, widths, folder)
    row = {"ring": name, "adder": MIRROR, "carry": carry, "fanout": fanout, "sites": count, "status": status}
    if status != SIMULATED:
        say(f"ring {name}: {status}")
        row.update({key: "" for key in FIGURES})
        return row
    netlist = estimated_netlist(folder, rows, calibration)
    row.update(run_ring(name, folder, netlist, MIRROR))
    return row


def run_twin(run_dir):
    row = {"ring": "fa_1", "adder": TWIN, "carry": "", "fanout": "", "sites": "", "status": SIMULATED}
    row.update(run_ring("fa_1", Path(run_dir) / "fa_1", extracted_netlist(TWIN), TWIN))
    return row


def collect(futures, label="ring"):
    """Return the results by key, raising once with every failure named."""
    results, failures = {}, []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            results[name] = future.result()
        else:
            failures.append(f"{label} {name}: {error}" if f"{label} {name}" not in str(error) else str(error))
    if failures:
        raise RuntimeError("; ".join(failures))
    return results


def sweep(ratio, sum_strength, widths, run_dir, jobs, calibration):
    """Run the twin and every grid point in a pool and return the rows, twin first."""
    model_library()
    for cell in (NAND, TWIN):
        extracted_netlist(cell)
    workers = min(jobs, os.cpu_count() or 1)
    points = grid()
    print(f"{len(points)} mirror rings and the fa_1 ring at r = {ratio:g} on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {"fa_1": pool.submit(run_twin, run_dir)}
        for carry, fanout in points:
            futures[ring_name(carry, fanout)] = pool.submit(run_point, carry, fanout, ratio, sum_strength, widths,
                                                            run_dir, calibration)
    results = collect(futures)
    return [results["fa_1"]] + [results[ring_name(carry, fanout)] for carry, fanout in points]


def number(row, key):
    text = row.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"ring {row.get('ring', '?')}: {key} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"ring {row.get('ring', '?')}: {key} is not finite ({text!r})")
    return value


def choose(rows, tie=TIE):
    """Return the mirror row with the lowest energy times stage delay squared.

    Rows whose score is within the tie fraction of the lowest are equal, and the
    one with the shortest period wins among them.
    """
    candidates = [row for row in rows if row.get("adder") == MIRROR and row.get("status") == SIMULATED]
    if not candidates:
        raise ValueError(f"no simulated {MIRROR} rings to choose from")
    scored = []
    for row in candidates:
        score, period = number(row, "edd_fj_ns2"), number(row, "period_ns")
        if score <= 0 or period <= 0:
            raise ValueError(f"ring {row.get('ring', '?')}: score {score} and period {period} must be positive")
        scored.append((score, period, number(row, "carry"), number(row, "fanout"), row))
    best = min(entry[0] for entry in scored)
    tied = [entry for entry in scored if entry[0] <= best * (1 + tie)]
    return min(tied, key=lambda entry: entry[1:4])[4]


def load_sweep(path):
    # The twin has no carry or fan-out, and choose() refuses an empty figure
    return [record for _, record in read_rows(path, COLUMNS, "sweep table", blank=COLUMNS)]


def format_row(row):
    formats = {"period_ns": ".4f", "freq_mhz": ".2f", "adder_power_uw": ".2f", "energy_fj": ".2f",
               "stage_delay_ps": ".2f", "edd_fj_ns2": ".4f"}
    return [format(row[column], formats[column]) if column in formats and row[column] != "" else
            (f"{row[column]:g}" if isinstance(row[column], float) else row[column]) for column in COLUMNS]


def write_sweep(rows, path, command, ratio, chosen):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by kimira.study.ringsweep: {command}\n")
        handle.write(f"# Estimated mirror netlists and the extracted fa_1 at r = {ratio:g}, tt, 1.80 V and 25 C. "
                     f"Chosen: carry strength {chosen['carry']:g}, fan-out {chosen['fanout']:g}.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(format_row(row))


def table(rows):
    lines = ["ring            carry fanout  period_ns  freq_mhz  power_uw  energy_fj  delay_ps  edd_fj_ns2"]
    for row in rows:
        carry = f"{row['carry']:g}" if isinstance(row["carry"], float) else str(row["carry"])
        if row.get("status") != SIMULATED:
            lines.append(f"{row['ring']:15} {carry:>5} {str(row['fanout']):>6}  {row['status']}")
            continue
        lines.append(f"{row['ring']:15} {carry:>5} {str(row['fanout']):>6}  {row['period_ns']:9.3f}  "
                     f"{row['freq_mhz']:8.1f}  {row['adder_power_uw']:8.1f}  {row['energy_fj']:9.1f}  "
                     f"{row['stage_delay_ps']:8.1f}  {row['edd_fj_ns2']:10.3f}")
    return "\n".join(lines)


def compare(table_path, extracted, run_dir, calibration, limit=COMPARE_LIMIT):
    """Ring of the estimated netlist against the ring of the extracted one."""
    model_library()
    extracted_netlist(NAND)
    folder = Path(run_dir) / "estimated"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{MIRROR}.spice"
    netlist.write_text(estimate.netlist(load_table(table_path), MIRROR, calibration, str(table_path)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {"estimated": pool.submit(run_ring, "estimated", folder, netlist, MIRROR),
                   "extracted": pool.submit(run_ring, "extracted", Path(run_dir) / "extracted",
                                            Path(extracted), MIRROR)}
    rows = collect(futures)
    results = []
    for key in ("period_ns", "energy_fj"):
        ratio = rows["estimated"][key] / rows["extracted"][key]
        results.append((key, rows["estimated"][key], rows["extracted"][key], ratio, abs(ratio - 1) <= limit))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.ringsweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--run-dir", default="build/sweep")
    parser.add_argument("--ratio", type=float, help="p/n ratio; the p/n study is run when this is absent")
    parser.add_argument("--calibration", default=str(estimate.CALIBRATION))
    parser.add_argument("--out", default="doc/sizing_sweep.csv")
    parser.add_argument("--compare", metavar="EXTRACTED",
                        help="instead of the sweep, run the estimate of --table against this extracted netlist")
    parser.add_argument("--table", default="cells/kimira__mfa.sizing.csv")
    parser.add_argument("--widths", default=str(stack_widths.TABLE), help="table of kimira.study.widths")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    calibration = estimate.load_calibration(args.calibration)

    # Check the estimate against an extraction
    if args.compare:
        results = compare(args.table, args.compare, args.run_dir, calibration)
        failed = False
        for key, estimated, extracted, ratio, passed in results:
            print(f"{key:10} estimated {estimated:9.3f}  extracted {extracted:9.3f}  ratio {ratio:.3f}"
                  f"{'' if passed else '  beyond ' + format(COMPARE_LIMIT, '.0%')}")
            failed = failed or not passed
        return 1 if failed else 0

    # Take r from the p/n study unless given
    ratio = args.ratio
    if ratio is None:
        result = pnratio.study(Path(args.run_dir) / "pn")
        ratio = round(result["ratio"], 2)
        print(f"p/n study: r = {ratio:.2f}", flush=True)

    widths = stack_widths.load_table(args.widths)
    sum_strength = stack_widths.lowest_sum_strength(widths)
    print(f"sum strength {sum_strength:g}, the lowest that the widths table admits", flush=True)
    rows = sweep(ratio, sum_strength, widths, args.run_dir, args.jobs, calibration)
    chosen = choose(rows)
    print(table(rows))
    print(f"chosen: carry strength {chosen['carry']:g}, fan-out {chosen['fanout']:g}")

    command = " ".join(["python -m kimira.study.ringsweep"] + (argv if argv is not None else sys.argv[1:]))
    write_sweep(rows, args.out, command, ratio, chosen)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
