"""Header switch figures"""

import sys

from kimira.spice import post_main, read_outcomes

SWITCHES = {1: "kimira__hdr_1", 2: "kimira__hdr_2"}
QUANTITIES = ("leak", "asleep", "tstart", "tstop", "awake", "inrush", "charge_start", "charge_stop", "vvdd",
              "current", "vvdd_high", "vvdd_low", "ring_high", "ring_low")
SUPPLY = ("kapwr_v", "ron_drop")
CYCLES = 1
SWING_MARGIN = 0.10
SUPPLY_TOLERANCE = 1e-3


def measures(switch):
    return [f"{quantity}_{switch}" for quantity in QUANTITIES] + [f"ron_current_{switch}"]


def names():
    return list(SUPPLY) + [name for switch in SWITCHES for name in measures(switch)]


def require(values, name, source, why):
    """Return a measure, or fail with the reason that it is missing."""
    if values.get(name) is None:
        raise ValueError(f"{source}: {why} ({name} failed)")
    return values[name]


def positive(value, name, source, what):
    if not value > 0:
        raise ValueError(f"{source}: {name} ({value:.4g}) is not positive, so {what}")
    return value


def switch_figures(switch, values, vdd, drop, source="run.log"):
    """Return the figures of one switch from its measures, in the printed units.

    A value of None stands for a measure that ngspice reports as failed.
    """
    source = f"{source}, {SWITCHES[switch]}"
    for name in measures(switch):
        if name not in values:
            raise ValueError(f"{source}: missing measurement {name}")

    # Check the window of whole ring cycles after the settling cycle
    start = require(values, f"tstart_{switch}", source, "the ring never finished its settling cycle")
    stop = require(values, f"tstop_{switch}", source, "the ring never finished its measured cycle")
    if stop <= start:
        raise ValueError(f"{source}: tstop_{switch} ({stop:.4g} s) is not after tstart_{switch} ({start:.4g} s)")

    # Take the wake-up from SLEEP at half supply to the last rise of VVDD through 90% before the window
    asleep = require(values, f"asleep_{switch}", source, "SLEEP never fell through half supply")
    awake = require(values, f"awake_{switch}", source, "VVDD never reached 90% of VDD before the droop window")
    if not asleep < awake < start:
        raise ValueError(f"{source}: VVDD reaches 90% at {awake:.4g} s, not between SLEEP falling "
                         f"({asleep:.4g} s) and the droop window ({start:.4g} s)")

    # Check the ring's swing against both rails
    high = require(values, f"ring_high_{switch}", source, "no ring swing was read")
    low = require(values, f"ring_low_{switch}", source, "no ring swing was read")
    margin = SWING_MARGIN * vdd
    if high < vdd - margin:
        raise ValueError(f"{source}: ring_high_{switch} ({high:.3f} V) is not within {SWING_MARGIN:.0%} "
                         f"of {vdd:g} V")
    if low > margin:
        raise ValueError(f"{source}: ring_low_{switch} ({low:.3f} V) is not within {SWING_MARGIN:.0%} of 0 V")

    # Check that the mean VVDD lies in its range and below KAPWR
    mean = require(values, f"vvdd_{switch}", source, "no mean VVDD was read")
    top = require(values, f"vvdd_high_{switch}", source, "no highest VVDD was read")
    bottom = require(values, f"vvdd_low_{switch}", source, "no lowest VVDD was read")
    if not bottom <= mean <= top:
        raise ValueError(f"{source}: mean VVDD {mean:.4f} V lies outside its own range "
                         f"{bottom:.4f} to {top:.4f} V")
    if mean > vdd:
        raise ValueError(f"{source}: mean VVDD {mean:.4f} V is above KAPWR ({vdd:g} V)")

    # Check that the currents flow from KAPWR into the switch and the charge out of SLEEP
    current = positive(require(values, f"current_{switch}", source, "no switch current was read"),
                       f"current_{switch}", source, "the ring's current does not flow from KAPWR")
    leak = positive(require(values, f"leak_{switch}", source, "no leakage was read"),
                    f"leak_{switch}", source, "the leakage does not flow from KAPWR")
    inrush = positive(require(values, f"inrush_{switch}", source, "no in-rush was read"),
                      f"inrush_{switch}", source, "the in-rush does not flow from KAPWR")
    ron_current = positive(require(values, f"ron_current_{switch}", source, "no on-resistance current was read"),
                           f"ron_current_{switch}", source, "the fully-on copy does not conduct from KAPWR")
    charge = require(values, f"charge_stop_{switch}", source, "no gate charge was read") \
        - require(values, f"charge_start_{switch}", source, "no gate charge was read")
    positive(charge, f"charge_stop_{switch} - charge_start_{switch}", source, "SLEEP gave no charge as it fell")

    return {
        "droop_pct": (vdd - mean) / vdd * 100,
        "wake_ns": (awake - asleep) * 1e9,
        "ron_ohm": drop / ron_current,
        "off_leak_na": leak * 1e9,
        "gate_fc": charge * 1e15,
        "inrush_ma": inrush * 1e3,
        "period_ns": (stop - start) / CYCLES * 1e9,
        "current_ua": current * 1e6,
        "ripple_mv": (top - bottom) * 1e3,
    }


def supply_figures(values, vdd, source="run.log"):
    """Return the on-resistance drop after checking the deck's KAPWR against the corner's supply."""
    for name in SUPPLY:
        if values.get(name) is None:
            raise ValueError(f"{source}: missing measurement {name}")
    kapwr = values["kapwr_v"]
    if abs(kapwr - vdd) > SUPPLY_TOLERANCE:
        raise ValueError(f"{source}: KAPWR is {kapwr:.4f} V, not the corner's {vdd:g} V")
    return positive(values["ron_drop"], "ron_drop", source, "the fully-on copies see no drop")


def figures(text, vdd, source="run.log"):
    """Return the printed figures from the deck's output."""
    wanted = names()
    values = read_outcomes(text, wanted, source, optional=wanted)
    drop = supply_figures(values, vdd, source)
    results = {}
    for switch in SWITCHES:
        found = switch_figures(switch, values, vdd, drop, source)
        print(f"switch {SWITCHES[switch]}: droop {found['droop_pct']:.3f}%, wake {found['wake_ns']:.3f} ns, "
              f"ron {found['ron_ohm']:.1f} ohm, period {found['period_ns']:.3f} ns", flush=True)
        for name, value in found.items():
            quantity, unit = name.rsplit("_", 1)
            results[f"{quantity}_hdr{switch}_{unit}"] = value
    return results


def main(environ=None):
    return post_main("switch", figures, environ)


if __name__ == "__main__":
    sys.exit(main())
