"""Header switch bench against hand figures"""

import argparse
import math
import sys
from pathlib import Path

from kimira.benches import switch
from kimira.benches.clkcheck import (CAP_LINE, DEVICE_LINE, DEVICES, EPSILON_OX, PARAMETER, liberty_clock,
                                     parse_number)
from kimira.spice import read_measures

RUN_LOG = "build/signoff/kimira/spec/switch/tt/run.log"
LIBERTY = "build/lib/kimira__tt_025C_1v80.lib"
EXTRACTED = "build/extracted"
ADDER = "kimira__mfa_1"
NAND = "sky130_fd_sc_hd__nand2_1"
ADDERS = 15

# Nets that hold still while the island wakes: the ground side, the n-well at
# KAPWR, and B of every adder, which the bench ties to 0
RING_STATIC = {ADDER: {"VGND", "VNB", "VPB", "B"}, NAND: {"VGND", "VNB", "VPB"}}

# Zero-bias junction capacitance per area (F/m2) and per perimeter (F/m) of the
# kit's tt model cards
JUNCTIONS = {
    "sky130_fd_pr__nfet_01v8": (1.35e-3, 3.67354e-11),
    "sky130_fd_pr__pfet_01v8_hvt": (7.4609e-4, 9.2786e-11),
}

# On the first drawn switches the bench's droop came within 0.986 to 1.017 of
# the hand figure at both corners, and its wake-up within 0.955 to 1.110. The
# wake-up gets the wider band because its agreement rests on the over-counted
# capacitance offsetting the switch's saturation. Both bands catch a factor of 2.
DROOP_TOLERANCE = 1.25
WAKE_TOLERANCE = 1.5
# Threshold of a 1 um pfet_01v8_hvt at tt, VDS -50 mV, from an ngspice
# operating point: below it the channel holds no inversion charge
THRESHOLD_V = 0.86
VDD_TT = 1.8


def elements(text, source, keep=None):
    """Capacitors and devices of an extracted netlist, with the device parameters as numbers.

    Yields ("C", first net, second net, farads, where) and ("X", drain, gate, source, model,
    parameters, where), and fails on a device of a model with no hand figures. With keep, a
    device is yielded only when keep(drain, gate, source) is true, and others are passed over
    before their model is looked at.
    """
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{source} line {line_number}"
        match = CAP_LINE.match(line)
        if match:
            yield "C", match.group(1), match.group(2), parse_number(match.group(3), where), where
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        drain, gate, source_net, _, model, rest = match.groups()
        if keep is not None and not keep(drain, gate, source_net):
            continue
        if model not in DEVICES:
            raise ValueError(f"{where}: no hand figures for {model}")
        values = {key: parse_number(value, where) for key, value in PARAMETER.findall(rest)}
        yield "X", drain, gate, source_net, model, values, where


def require(values, keys, where, what="device"):
    for key in keys:
        if key not in values:
            raise ValueError(f"{where}: {what} has no {key}")


def capacitance(text, moves, source):
    """Return (wiring, gates, junctions) in F of one extracted cell, counting what a moving net charges.

    A capacitor counts when either end moves, a gate when any of its terminals moves, and a
    diffusion when its net moves.
    """
    wiring = gates = junctions = 0.0
    devices = 0
    for element in elements(text, source):
        if element[0] == "C":
            _, first, second, value, _ = element
            if moves(first) or moves(second):
                wiring += value
            continue
        _, drain, gate, source_net, model, number, where = element
        if model not in JUNCTIONS:
            raise ValueError(f"{where}: no hand figures for {model}")
        require(number, ("w", "l", "ad", "as", "pd", "ps"), where)
        devices += 1

        # Add the channel and both overlaps, from um as extracted
        if moves(gate) or moves(drain) or moves(source_net):
            width = number["w"] * 1e-6
            gates += EPSILON_OX / DEVICES[model]["toxe"] * width * number["l"] * 1e-6
            gates += 2 * DEVICES[model]["overlap"] * width

        # Add the drain and source diffusions at zero bias
        area, perimeter = JUNCTIONS[model]
        for net, side in ((drain, "d"), (source_net, "s")):
            if moves(net):
                junctions += number[f"a{side}"] * 1e-12 * area + number[f"p{side}"] * 1e-6 * perimeter
    if not devices:
        raise ValueError(f"{source}: no devices found")
    return wiring, gates, junctions


def island(folder):
    """Return (full, wiring) island capacitance in F from the extracted netlists.

    The full sum takes every node of the ring cells as moving a whole VDD, with
    the wiring and diffusions on the switches' VPWR. It leaves out the bias
    dependence of the junctions and gates, so nodes that rise only part way or
    stay low are over-counted, and it leaves out the current of the chain's first
    switching during the wake-up. The wiring sum is the extracted capacitors on
    VPWR alone (87 fF on the first drawn cells). It would put the wake-up 17 times
    too early, because the ring's gates and diffusions hold most of the charge.
    """
    folder = Path(folder)
    full = wiring = 0.0

    # Add the ring's cells, where every net but the static ones moves
    for cell, copies in ((ADDER, ADDERS), (NAND, 1)):
        text = read_netlist(folder, cell)
        static = RING_STATIC[cell]
        full += copies * sum(capacitance(text, lambda net: net not in static, cell))
        wiring += copies * capacitance(text, lambda net: net == "VPWR", cell)[0]

    # Gates of the switches load SLEEP, not the island
    for cell in switch.SWITCHES.values():
        on_vpwr, _, junctions = capacitance(read_netlist(folder, cell), lambda net: net == "VPWR", cell)
        full += on_vpwr + junctions
        wiring += on_vpwr
    return full, wiring


def read_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    return path.read_text()


def hand_droop(ron, current, vdd):
    """Droop in % of VDD from the on-resistance and the mean ring current."""
    return ron * current * 1e-6 / vdd * 100


def hand_wake(ron, capacitance):
    """Time in ns for an RC charge from 0 to 90%: t90 = RC ln 10."""
    return ron * capacitance * math.log(10) * 1e9


def compare(what, bench, hand, tolerance):
    """Return bench over hand, failing outside 1/tolerance to tolerance."""
    ratio = bench / hand
    if not 1 / tolerance <= ratio <= tolerance:
        raise ValueError(f"{what}: the bench's {bench:.4g} is {ratio:.3f} times the hand figure {hand:.4g}, "
                         f"outside {1 / tolerance:.2f} to {tolerance:.2f}")
    return ratio


def check(text, folder, source):
    """Compare the bench's droop and wake-up of both switches with the hand figures."""
    vdd = read_measures(text, ["kapwr_v"], source)["kapwr_v"]
    results = switch.figures(text, vdd, source)
    full, wiring = island(folder)
    print(f"switchcheck: island capacitance {full * 1e15:.1f} fF by hand, of which {wiring * 1e15:.1f} fF is "
          f"wiring on VPWR", flush=True)

    ratios = {}
    for number, cell in switch.SWITCHES.items():
        ron = results[f"ron_hdr{number}_ohm"]
        droop = hand_droop(ron, results[f"current_hdr{number}_ua"], vdd)
        wake = hand_wake(ron, full)
        print(f"switchcheck: {cell}: droop {results[f'droop_hdr{number}_pct']:.3f}% against {droop:.3f}% by hand, "
              f"wake-up {results[f'wake_hdr{number}_ns']:.3f} ns against {wake:.3f} ns by hand "
              f"({hand_wake(ron, wiring):.3f} ns on the VPWR wiring alone)", flush=True)
        ratios[f"droop_hdr{number}"] = compare(f"{cell} droop", results[f"droop_hdr{number}_pct"], droop,
                                               DROOP_TOLERANCE)
        ratios[f"wake_hdr{number}"] = compare(f"{cell} wake-up", results[f"wake_hdr{number}_ns"], wake,
                                              WAKE_TOLERANCE)
    return ratios


def sleep_bounds(text, source, vdd=VDD_TT, threshold=THRESHOLD_V):
    """Return (lower, upper) hand bounds in fF on SLEEP's charge over swing, with source and drain held.

    The upper bound charges the whole channel, Cox W L, over the swing. The lower bound charges
    it only while the gate is past the threshold, Cox W L (1 - Vt / VDD). Both add the two
    overlaps and SLEEP's wiring.
    """
    channel = overlaps = wiring = 0.0
    devices = 0
    for element in elements(text, source):
        if element[0] == "C":
            _, first, second, value, _ = element
            if "SLEEP" in (first, second):
                wiring += value
            continue
        _, _, gate, _, model, number, where = element
        if gate != "SLEEP":
            continue
        require(number, ("w", "l"), where, "device on SLEEP")
        width = number["w"] * 1e-6
        channel += EPSILON_OX / DEVICES[model]["toxe"] * width * number["l"] * 1e-6
        overlaps += 2 * DEVICES[model]["overlap"] * width
        devices += 1
    if not devices:
        raise ValueError(f"{source}: no device has its gate on SLEEP")
    fixed = overlaps + wiring
    return (channel * (1 - threshold / vdd) + fixed) * 1e15, (channel + fixed) * 1e15


def check_sleep(lib, folder):
    """Fail unless SLEEP's Liberty capacitance of each switch lies between its hand bounds."""
    ratios = {}
    for number, cell in switch.SWITCHES.items():
        lower, upper = sleep_bounds(read_netlist(folder, cell), cell)
        rise, fall = liberty_clock(lib, cell, "SLEEP")
        measured = (rise + fall) / 2
        print(f"switchcheck: {cell}: SLEEP {measured:.3f} fF in the Liberty, hand bounds {lower:.3f} to "
              f"{upper:.3f} fF", flush=True)
        if not lower <= measured <= upper:
            raise ValueError(f"{cell} SLEEP capacitance: the Liberty's {measured:.4g} fF lies outside the hand "
                             f"bounds {lower:.4g} to {upper:.4g} fF")
        ratios[f"sleep_hdr{number}"] = measured / upper
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.switchcheck")
    parser.add_argument("run_log", nargs="?", default=RUN_LOG)
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--lib", default=LIBERTY)
    args = parser.parse_args(argv)
    try:
        path = Path(args.run_log)
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")
        print(f"switchcheck: reading {path} and the netlists in {args.extracted}", flush=True)
        ratios = check(path.read_text(), args.extracted, str(path))
        ratios.update(check_sleep(args.lib, args.extracted))
    except (OSError, ValueError) as error:
        print(f"switchcheck failed: {error}", file=sys.stderr)
        return 1
    for name, ratio in ratios.items():
        what = "Liberty over the upper hand bound" if name.startswith("sleep") else "bench over hand"
        print(f"switchcheck: {name} {what} {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
