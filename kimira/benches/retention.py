"""Retention figures"""

import sys

from kimira.spice import post_main, read_measures, require_numbers

# Copies of the flop, by the value that each stores before sleep
COPIES = ("one", "zero")
READINGS = ("before", "after", "next")
JUDGE_VOLTS = 0.1
RAIL_MARGIN = 0.10


def names():
    reads = [f"q_{copy}_{reading}" for copy in COPIES for reading in READINGS]
    slaves = [f"slave_{copy}{suffix}" for copy in COPIES for suffix in ("", "_inverse")]
    return reads + slaves + ["vpwr_min", "t_below", "t_above"]


def at_rail(value, high, vdd):
    rail = vdd if high else 0.0
    return abs(value - rail) <= RAIL_MARGIN * vdd


def lost(values, copy, vdd):
    """Return why the copy's value was lost, or an empty string when it survived."""
    high = copy == "one"
    readings = (
        (f"q_{copy}_before", high, "Q before sleep"),
        (f"slave_{copy}", high, "the slave's stored node at the end of sleep"),
        (f"slave_{copy}_inverse", not high, "the slave's other node at the end of sleep"),
        (f"q_{copy}_after", high, "Q after SAVE falls"),
    )
    for name, rail_high, what in readings:
        if not at_rail(values[name], rail_high, vdd):
            return f"{what} reads {values[name]:.4f} V, off its {'high' if rail_high else 'low'} rail"
    return ""


def figures(text, vdd, source="run.log"):
    """Return the printed figures from the deck's output."""
    wanted = names()
    values = read_measures(text, wanted, source)
    require_numbers(values, wanted, source)
    lowest = values["vpwr_min"]
    below = values["t_above"] - values["t_below"]
    if below <= 0:
        raise ValueError(f"{source}: VPWR rises through {JUDGE_VOLTS:g} V ({values['t_above']:.4g} s) "
                         f"before it falls through it ({values['t_below']:.4g} s)")

    # Judge only a sleep that took VPWR below the limit
    judged = lowest < JUDGE_VOLTS
    print(f"retention: VPWR fell to {lowest:.4g} V and stayed below {JUDGE_VOLTS:g} V for "
          f"{below * 1e9:.2f} ns{'' if judged else ', so nothing is judged'}", flush=True)

    # A value survives when the slave holds both rails through sleep and Q returns to it
    reasons = {copy: lost(values, copy, vdd) for copy in COPIES}
    for copy, reason in reasons.items():
        print(f"retention: copy {copy}: {reason or 'kept'}", flush=True)
    held = judged and not any(reasons.values())

    # After the next CLK edge Q takes the D that was set during sleep
    captures = all(at_rail(values[f"q_{copy}_next"], copy != "one", vdd) for copy in COPIES)
    return {
        "held": 1.0 if held else 0.0,
        "vpwr_min_v": lowest,
        "below_ns": below * 1e9,
        "slave_one_v": values["slave_one"],
        "slave_zero_v": values["slave_zero"],
        "q_one_after_v": values["q_one_after"],
        "q_zero_after_v": values["q_zero_after"],
        "captures_after_wake": 1.0 if captures else 0.0,
    }


def main(environ=None):
    return post_main("retention", figures, environ)


if __name__ == "__main__":
    sys.exit(main())
