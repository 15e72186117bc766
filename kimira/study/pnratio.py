"""Reference inverter p/n ratio"""

import argparse
import re
import sys
import time
from pathlib import Path

from kimira.spice import ROOT, model_library, read_measures, run_ngspice

DECK = ROOT / "benches" / "pn_ratio.sp"
COPIES = 11
FIRST_GRID = (2.0, 0.3)
GRID_LINE = re.compile(r"^\.param rlo=\S+ rstep=\S+$", re.M)
CURRENTS = ("idsat_n", "idmid_n", "idsat_p", "idmid_p")


def deck_text(low, step):
    """Return the bench with copy k at the ratio low + k step."""
    text = DECK.read_text()
    if len(GRID_LINE.findall(text)) != 1:
        raise RuntimeError(f"{DECK} must hold exactly one '.param rlo=... rstep=...' line")
    return GRID_LINE.sub(f".param rlo={low:.6g} rstep={step:.6g}", text)


def read_delays(text, source):
    """Return (rise, fall) delay lists in seconds, one entry per copy."""
    names = [f"{edge}{k}" for k in range(COPIES) for edge in ("rise", "fall")]
    values = read_measures(text, names, source)
    for name in names:
        if values[name] <= 0:
            raise ValueError(f"{source}: measurement {name} is not a positive delay ({values[name]})")
    rise = [values[f"rise{k}"] for k in range(COPIES)]
    fall = [values[f"fall{k}"] for k in range(COPIES)]
    return rise, fall


def bracket(ratios, rise, fall):
    """Index i of the first interval [i, i + 1] over which rise - fall changes sign."""
    if not (len(ratios) == len(rise) == len(fall)) or len(ratios) < 2:
        raise ValueError("the grid and both delay lists must have the same length of at least 2")
    difference = [up - down for up, down in zip(rise, fall)]
    for i in range(len(ratios) - 1):
        if difference[i] == 0 or difference[i] * difference[i + 1] < 0:
            return i
    if difference[-1] == 0:
        return len(ratios) - 2
    raise ValueError(f"rise and fall delays do not cross between r = {ratios[0]:.3f} and {ratios[-1]:.3f}")


def crossing(ratios, rise, fall):
    """Return (r, delay) where the rise and fall delays are equal, by linear interpolation."""
    i = bracket(ratios, rise, fall)
    low = rise[i] - fall[i]
    high = rise[i + 1] - fall[i + 1]
    share = 0.0 if low == high else low / (low - high)
    ratio = ratios[i] + share * (ratios[i + 1] - ratios[i])
    delay = rise[i] + share * (rise[i + 1] - rise[i])
    return ratio, delay


def finer_grid(ratios, rise, fall):
    """Return (low, step) of a grid of COPIES points across the bracketing interval."""
    i = bracket(ratios, rise, fall)
    return ratios[i], (ratios[i + 1] - ratios[i]) / (COPIES - 1)


def grid(low, step):
    return [low + k * step for k in range(COPIES)]


def current_ratios(values):
    return {
        "saturation": values["idsat_n"] / values["idsat_p"],
        "half_vds": values["idmid_n"] / values["idmid_p"],
    }


def study(run_dir):
    """Run both rounds and return the result as a dict."""
    model_library()
    run_dir = Path(run_dir)
    result = {"rounds": []}

    # Run the coarse and the fine round
    low, step = FIRST_GRID
    for number in (1, 2):
        started = time.monotonic()
        name = f"round{number}"
        print(f"pn_ratio {name}: r = {low:.3f} to {low + (COPIES - 1) * step:.3f} in steps of {step:.4f}",
              flush=True)
        text = run_ngspice(deck_text(low, step), run_dir, name)
        source = f"pn_ratio {name}"
        rise, fall = read_delays(text, source)
        ratios = grid(low, step)
        result["rounds"].append({"ratios": ratios, "rise": rise, "fall": fall,
                                 "seconds": time.monotonic() - started})
        if number == 1:
            currents = read_measures(text, CURRENTS, source)
            for key in CURRENTS:
                if currents[key] <= 0:
                    raise ValueError(f"{source}: measurement {key} is not a positive current")
            result["currents"] = currents
            low, step = finer_grid(ratios, rise, fall)

    result["ratio"], result["delay"] = crossing(ratios, rise, fall)
    result.update(current_ratios(result["currents"]))
    return result


def report(result):
    lines = []
    for number, entry in enumerate(result["rounds"], start=1):
        lines.append(f"round {number} ({entry['seconds']:.1f} s)")
        lines.append("  r       rise_ps  fall_ps")
        for ratio, up, down in zip(entry["ratios"], entry["rise"], entry["fall"]):
            lines.append(f"  {ratio:6.3f}  {up * 1e12:7.2f}  {down * 1e12:7.2f}")
    currents = result["currents"]
    lines.append(f"r = {result['ratio']:.2f}")
    lines.append(f"equal delay = {result['delay'] * 1e12:.1f} ps into 10 fF")
    lines.append(f"saturation current per um, |VGS| = |VDS| = 1.8 V: nfet {currents['idsat_n'] / 0.42 * 1e6:.1f} uA, "
                 f"pfet_hvt {currents['idsat_p'] / 0.42 * 1e6:.1f} uA")
    lines.append(f"saturation current ratio = {result['saturation']:.2f}")
    lines.append(f"current ratio at |VDS| = 0.9 V = {result['half_vds']:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.pnratio")
    parser.add_argument("--run-dir", default="build/pn")
    args = parser.parse_args(argv)

    result = study(args.run_dir)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
