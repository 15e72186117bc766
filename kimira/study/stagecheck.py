"""Carry stage check of the rings"""

import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimira.study import estimate, ringsweep
from kimira.sizing import load_table
from kimira.spice import ROOT, fill_deck, model_library, read_measures, require_numbers, run_ngspice

TEMPLATE = ROOT / "benches" / "stage_check.sp"
TABLE = ROOT / "cells" / "kimira__mfa.sizing.csv"
DELAYS = ("adder_rise", "adder_fall", "nand_rise", "nand_fall")
LEVELS = ("vstart", "vhigh", "vend")
MEASURES = DELAYS + ("qmid",) + LEVELS
FIGURES = {"period_ns": "ns", "energy_fj": "fJ"}
LIMIT = 0.10


def rings(carry, fanout):
    """The chosen mirror ring and the twin, by the sweep's ring names."""
    return {ringsweep.ring_name(carry, fanout): ringsweep.MIRROR, "fa_1": ringsweep.TWIN}


def prepare(name, adder, run_dir, table=TABLE, calibration=None):
    """Write one chain's netlists into its own folder and return the deck text.

    The mirror adder is the committed sizing table with estimated parasitics,
    as in the sweep, and the twin and the NAND are their extracted netlists.
    """
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    if adder == ringsweep.MIRROR:
        netlist = folder / f"{adder}.spice"
        netlist.write_text(estimate.netlist(load_table(table), adder, calibration or estimate.load_calibration(),
                                            Path(table).name))
    elif adder == ringsweep.TWIN:
        netlist = ringsweep.extracted_netlist(adder)
    else:
        raise ValueError(f"unknown adder {adder}")
    text = fill_deck(TEMPLATE, {"INCLUDES": ringsweep.includes(folder, netlist), "ADDER": adder})
    return folder, text


def predict(name, values):
    """Turn one chain's measurements into the ring's period and energy per adder per cycle."""
    source = f"stage check {name}"
    require_numbers(values, MEASURES, source)
    for key in DELAYS:
        if values[key] <= 0:
            raise ValueError(f"{source}: measurement {key} is not a positive delay ({values[key]})")
    if values["qmid"] >= 0:
        raise ValueError(f"{source}: charge {values['qmid']} C does not flow out of the measured adder's supply")

    # Check that COUT settles, so the charge covers whole edges
    low = ringsweep.SWING_MARGIN * ringsweep.SUPPLY
    if values["vstart"] > low or values["vend"] > low or values["vhigh"] < ringsweep.SUPPLY - low:
        raise ValueError(f"{source}: COUT of the measured adder does not settle "
                         f"({values['vstart']:.3f} V, {values['vhigh']:.3f} V, {values['vend']:.3f} V)")

    # Take the mean of rise and fall. The NAND is the only inverting stage, so a
    # period carries a rising and then a falling edge through every adder and
    # each NAND edge once, and the mean is exact whatever the asymmetry.
    adder = (values["adder_rise"] + values["adder_fall"]) / 2
    nand = (values["nand_rise"] + values["nand_fall"]) / 2
    period = 2 * (ringsweep.ADDERS * adder + nand)
    energy = -values["qmid"] * ringsweep.SUPPLY
    return {
        "adder_delay_ps": adder * 1e12,
        "nand_delay_ps": nand * 1e12,
        "period_ns": period * 1e9,
        "energy_fj": energy * 1e15,
    }


def swept(rows, name):
    """Return the ring's period and energy from the sweep table."""
    matches = [row for row in rows if row.get("ring") == name]
    if not matches:
        raise ValueError(f"sweep table has no row for ring {name}")
    if len(matches) > 1:
        raise ValueError(f"sweep table has {len(matches)} rows for ring {name}")
    figures = {}
    for key in FIGURES:
        value = ringsweep.number(matches[0], key)
        if value <= 0:
            raise ValueError(f"ring {name}: {key} is not positive ({value})")
        figures[key] = value
    return figures


def compare(name, predicted, reference, limit=LIMIT):
    """Return one entry per figure with the ratio of the prediction to the sweep."""
    results = []
    for key, unit in FIGURES.items():
        for side, figures in (("predicted", predicted), ("swept", reference)):
            if key not in figures:
                raise ValueError(f"ring {name}: no {side} {key}")
            value = figures[key]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"ring {name}: {side} {key} is not a positive number ({value!r})")
        ratio = predicted[key] / reference[key]
        results.append({"ring": name, "figure": key, "unit": unit, "predicted": predicted[key],
                        "swept": reference[key], "ratio": ratio, "passed": abs(ratio - 1) <= limit})
    return results


def failures(results, limit=LIMIT):
    return [f"ring {entry['ring']}: {entry['figure']} predicted {entry['predicted']:.4g} {entry['unit']} "
            f"against swept {entry['swept']:.4g} {entry['unit']} (ratio {entry['ratio']:.3f}) "
            f"differs by more than {limit:.0%}"
            for entry in results if not entry["passed"]]


def run_chain(name, adder, run_dir):
    started = time.monotonic()
    ringsweep.say(f"stage check {name}: started")
    folder, text = prepare(name, adder, run_dir)
    output = run_ngspice(text, folder, "stage")
    values = read_measures(output, MEASURES, f"stage check {name}")
    prediction = predict(name, values)
    ringsweep.say(f"stage check {name}: done in {time.monotonic() - started:.1f} s")
    return prediction


def run_all(chains, run_dir, jobs):
    """Run both chains in a pool and return the predictions by ring."""
    model_library()
    workers = max(1, min(jobs, len(chains), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_chain, name, adder, run_dir) for name, adder in chains.items()}
    return ringsweep.collect(futures, "stage check")


def report(predictions, results):
    lines = ["ring     adder_ps  nand_ps  figure     predicted      swept  ratio"]
    for entry in results:
        prediction = predictions[entry["ring"]]
        lines.append(f"{entry['ring']:8} {prediction['adder_delay_ps']:8.1f}  {prediction['nand_delay_ps']:7.1f}  "
                     f"{entry['figure']:9}  {entry['predicted']:9.4g}  {entry['swept']:9.4g}  "
                     f"{entry['ratio']:5.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.stagecheck")
    parser.add_argument("--run-dir", default="build/stagecheck")
    parser.add_argument("--sweep", default="doc/sizing_sweep.csv")
    parser.add_argument("--carry", type=float, required=True, help="carry strength of the committed table")
    parser.add_argument("--fanout", type=float, required=True, help="fan-out of the committed table")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()

    # Read the sweep before spending time in ngspice
    try:
        chains = rings(args.carry, args.fanout)
        rows = ringsweep.load_sweep(args.sweep)
        references = {name: swept(rows, name) for name in chains}
        print(f"{len(chains)} chains against {args.sweep}", flush=True)
        predictions = run_all(chains, args.run_dir, args.jobs)
        results = [entry for name in chains for entry in compare(name, predictions[name], references[name])]
    except (OSError, RuntimeError, ValueError) as error:
        print(f"stage check failed: {error}", file=sys.stderr)
        return 1

    print(report(predictions, results))
    print(f"stage check took {time.monotonic() - started:.1f} s")
    problems = failures(results)
    for problem in problems:
        print(f"stage check failed: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"every figure within {LIMIT:.0%} of the sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
