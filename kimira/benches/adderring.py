"""Adder ring figures"""

import sys

from kimira.spice import post_main, read_measures, require_numbers

RINGS = {"mfa": "kimira__mfa_1", "fa": "sky130_fd_sc_hd__fa_1"}
QUANTITIES = ("tstart", "tstop", "iadders", "vhigh", "vlow")
ADDERS = 15
CYCLES = 4
SWING_MARGIN = 0.10


def measures(ring):
    return [f"{quantity}_{ring}" for quantity in QUANTITIES]


def ring_figures(ring, values, vdd):
    """Return (period in s, energy per adder per cycle in J) of one ring."""
    source = f"adder ring {ring} ({RINGS[ring]})"
    require_numbers(values, measures(ring), source)
    start, stop, current, high, low = (values[name] for name in measures(ring))

    # Check the window, the swing and the supply current
    if stop <= start:
        raise ValueError(f"{source}: tstop_{ring} ({stop:.4g} s) is not after tstart_{ring} ({start:.4g} s)")
    margin = SWING_MARGIN * vdd
    if high < vdd - margin:
        raise ValueError(f"{source}: vhigh_{ring} ({high:.3f} V) is not within {SWING_MARGIN:.0%} of {vdd:g} V")
    if low > margin:
        raise ValueError(f"{source}: vlow_{ring} ({low:.3f} V) is not within {SWING_MARGIN:.0%} of 0 V")
    if current >= 0:
        raise ValueError(f"{source}: iadders_{ring} ({current:.4g} A) does not flow out of the adders' supply")

    period = (stop - start) / CYCLES
    return period, -current * vdd * period / ADDERS


def figures(text, vdd, source="run.log"):
    """Return the printed figures from the deck's output."""
    results = {}
    for ring in RINGS:
        values = read_measures(text, measures(ring), f"{source}, adder ring {ring}")
        period, energy = ring_figures(ring, values, vdd)
        print(f"adder ring {ring}: period {period * 1e9:.4f} ns, {energy * 1e15:.3f} fJ per adder per cycle",
              flush=True)
        results[f"period_{ring}_ns"] = period * 1e9
        results[f"energy_{ring}_fj"] = energy * 1e15
    results["period_ratio"] = results["period_mfa_ns"] / results["period_fa_ns"]
    results["energy_ratio"] = results["energy_mfa_fj"] / results["energy_fa_fj"]
    return results


def main(environ=None):
    return post_main("adder ring", figures, environ)


if __name__ == "__main__":
    sys.exit(main())
