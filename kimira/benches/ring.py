"""Ring oscillator structure figures"""

import argparse
import os
import sys

from kimira.spice import post_main, read_outcomes

RINGS = {"mfa": "kimira__ring_mfa", "fa": "kimira__ring_fa"}
RUNS = {"both": "both switches", "1": "kimira__hdr_1 alone", "2": "kimira__hdr_2 alone"}
QUANTITIES = ("asleep", "kapwr", "vvdd_asleep", "enabled", "tstart", "tstop", "awake", "current", "vvdd",
              "ring_high", "ring_low", "out_high", "out_low")
STAGES = 15
CYCLES = 1
SWING_MARGIN = 0.10
SUPPLY_TOLERANCE = 1e-3
ASLEEP_LIMIT = 0.1


def measures(run):
    return [f"{quantity}_{run}" for quantity in QUANTITIES]


def names():
    return [name for run in RUNS for name in measures(run)]


def require(values, name, source, why):
    """Return a measure, or fail with the reason that it is missing."""
    if values.get(name) is None:
        raise ValueError(f"{source}: {why} ({name} failed)")
    return values[name]


def swing(values, run, net, vdd, source):
    """Fail unless a net swung to within the margin of both rails over the window."""
    high = require(values, f"{net}_high_{run}", source, f"no swing of {net} was read")
    low = require(values, f"{net}_low_{run}", source, f"no swing of {net} was read")
    margin = SWING_MARGIN * vdd
    if high < vdd - margin:
        raise ValueError(f"{source}: {net}_high_{run} ({high:.3f} V) is not within {SWING_MARGIN:.0%} of {vdd:g} V")
    if low > margin:
        raise ValueError(f"{source}: {net}_low_{run} ({low:.3f} V) is not within {SWING_MARGIN:.0%} of 0 V")


def run_figures(run, values, vdd, source="run.log"):
    """Return (period, wake-up, start, current, mean VVDD) in s, A and V of one transient.

    The start is SLEEP falling to the end of OUT's first full cycle after EN rises.

    A value of None stands for a measure that ngspice reports as failed.
    """
    source = f"{source}, {RUNS[run]}"
    for name in measures(run):
        if name not in values:
            raise ValueError(f"{source}: missing measurement {name}")

    # Check the supply and that the island was down when SLEEP fell
    kapwr = require(values, f"kapwr_{run}", source, "KAPWR was not read")
    if abs(kapwr - vdd) > SUPPLY_TOLERANCE:
        raise ValueError(f"{source}: KAPWR is {kapwr:.4f} V, not the corner's {vdd:g} V")
    asleep = require(values, f"asleep_{run}", source, "SLEEP never fell through half supply")
    floor = require(values, f"vvdd_asleep_{run}", source, "VVDD was not read as SLEEP fell")
    if floor > ASLEEP_LIMIT:
        raise ValueError(f"{source}: VVDD is {floor:.3f} V as SLEEP falls, not below {ASLEEP_LIMIT:g} V")

    # The window is OUT's first full cycle after EN rises, from its first fall to its second
    enabled = require(values, f"enabled_{run}", source, "EN never rose: the chain never came to rest at all ones")
    start = require(values, f"tstart_{run}", source, "the ring never oscillated: OUT never fell after EN rose")
    stop = require(values, f"tstop_{run}", source, "the ring never finished its first cycle on OUT")
    if not asleep < enabled < start:
        raise ValueError(f"{source}: EN rises at {enabled:.4g} s, not between SLEEP falling ({asleep:.4g} s) and "
                         f"OUT's first fall ({start:.4g} s)")
    if stop <= start:
        raise ValueError(f"{source}: tstop_{run} ({stop:.4g} s) is not after tstart_{run} ({start:.4g} s)")

    # Take the wake-up to the last rise of VVDD through 90% before the window
    awake = require(values, f"awake_{run}", source, "VVDD never reached 90% of VDD before the window")
    if not asleep < awake < start:
        raise ValueError(f"{source}: VVDD reaches 90% at {awake:.4g} s, not between SLEEP falling "
                         f"({asleep:.4g} s) and the window ({start:.4g} s)")

    # Check the ring's and the output's swing against their rails
    swing(values, run, "ring", vdd, source)
    swing(values, run, "out", vdd, source)

    # Check the current from KAPWR and the mean VVDD
    current = require(values, f"current_{run}", source, "no current from KAPWR was read")
    if not current > 0:
        raise ValueError(f"{source}: current_{run} ({current:.4g} A) does not flow from KAPWR into the switches")
    mean = require(values, f"vvdd_{run}", source, "no mean VVDD was read")
    if not 0 < mean <= vdd:
        raise ValueError(f"{source}: mean VVDD {mean:.4f} V is not between 0 V and KAPWR ({vdd:g} V)")

    return (stop - start) / CYCLES, awake - asleep, stop - asleep, current, mean


def figures(text, vdd, ring, source="run.log"):
    """Return the printed figures of one ring from the deck's output."""
    source = f"{source}, {RINGS[ring]}"
    wanted = names()
    values = read_outcomes(text, wanted, source, optional=wanted)
    found = {run: run_figures(run, values, vdd, source) for run in RUNS}

    period, _, _, current, _ = found["both"]
    results = {
        "freq_mhz": 1e-6 / period,
        "power_per_stage_uw": current * vdd / STAGES * 1e6,
        "energy_per_stage_fj": current * vdd * period / STAGES * 1e15,
    }
    for number in (1, 2):
        _, wake, _, _, mean = found[str(number)]
        results[f"wake_hdr{number}_ns"] = wake * 1e9
        results[f"droop_hdr{number}_pct"] = (vdd - mean) / vdd * 100
    results["osc_start_ns"] = found["1"][2] * 1e9

    print(f"ring {RINGS[ring]}: {results['freq_mhz']:.2f} MHz, {results['power_per_stage_uw']:.3f} uW and "
          f"{results['energy_per_stage_fj']:.2f} fJ per stage; kimira__hdr_1 wakes in "
          f"{results['wake_hdr1_ns']:.3f} ns with {results['droop_hdr1_pct']:.3f}% droop, kimira__hdr_2 in "
          f"{results['wake_hdr2_ns']:.3f} ns with {results['droop_hdr2_pct']:.3f}%", flush=True)
    return results


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.ring")
    parser.add_argument("ring", choices=sorted(RINGS))
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    return post_main(f"ring {args.ring}", lambda text, vdd, source: figures(text, vdd, args.ring, source), environ)


if __name__ == "__main__":
    sys.exit(main())
