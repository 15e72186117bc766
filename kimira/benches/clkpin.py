"""Clock-pin charge figures"""

import sys

from kimira.spice import post_main, read_measures, require_numbers

# Loads of the bench: the retention flop, the kit's flop and the calibration capacitor
LOADS = {"r": "kimira__rdfxtp_1", "k": "sky130_fd_sc_hd__dfxtp_1", "c": "the 2 fF calibration capacitor"}
CALIBRATION_FF = 2.0
CALIBRATION_TOLERANCE = 0.01
SWING_TOLERANCE = 0.01
TIMES = ("a", "b", "c")  # before the rising edge, after it, and after the falling edge


def measures(load):
    return [f"q{time}_{load}" for time in TIMES]


def clock_names():
    return [f"v{time}" for time in TIMES]


def edge_capacitances(charges, volts, source):
    """Return (rise, fall) capacitance in fF from the meter readings in C and the CLK readings in V."""
    start, high, end = charges
    low, top, bottom = volts
    rise = -(high - start) / (top - low) * 1e15
    fall = -(end - high) / (bottom - top) * 1e15
    for edge, value in (("rising", rise), ("falling", fall)):
        if value <= 0:
            raise ValueError(f"{source}: the {edge} CLK edge drew no charge ({value:.4g} fF)")
    return rise, fall


def check_swing(volts, vdd, source):
    """Fail unless CLK sat at its rails at every reading."""
    expected = (0.0, vdd, 0.0)
    for name, value, rail in zip(clock_names(), volts, expected):
        if abs(value - rail) > SWING_TOLERANCE * vdd:
            raise ValueError(f"{source}: CLK reads {value:.4f} V at {name}, not within "
                             f"{SWING_TOLERANCE:.0%} of {rail:g} V")


def figures(text, vdd, source="run.log"):
    """Return the printed figures from the deck's output."""
    names = [name for load in LOADS for name in measures(load)] + clock_names()
    values = read_measures(text, names, source)
    require_numbers(values, names, source)
    volts = [values[name] for name in clock_names()]
    check_swing(volts, vdd, source)

    # Charge over swing on each edge of each load
    edges = {}
    for load, what in LOADS.items():
        charges = [values[name] for name in measures(load)]
        edges[load] = edge_capacitances(charges, volts, f"{source}, {what}")

    # The meters must read the plain capacitor right on both edges
    for edge, value in zip(("rise", "fall"), edges["c"]):
        if abs(value / CALIBRATION_FF - 1) > CALIBRATION_TOLERANCE:
            raise ValueError(f"{source}: the charge meters read the {CALIBRATION_FF:g} fF capacitor as "
                             f"{value:.4f} fF on its {edge}, beyond {CALIBRATION_TOLERANCE:.0%}")

    flop = sum(edges["r"]) / 2
    kit = sum(edges["k"]) / 2
    return {
        "cap_ff": flop,
        "cap_rise_ff": edges["r"][0],
        "cap_fall_ff": edges["r"][1],
        "cap_dfxtp_ff": kit,
        "cap_dfxtp_rise_ff": edges["k"][0],
        "cap_dfxtp_fall_ff": edges["k"][1],
        "cap_calibration_ff": sum(edges["c"]) / 2,
        "ratio_dfxtp": flop / kit,
    }


def main(environ=None):
    return post_main("clkpin", figures, environ)


if __name__ == "__main__":
    sys.exit(main())
