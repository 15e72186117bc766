"""Ring structure power per stage with and without its output loads"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimira.benches import ring
from kimira.char.settings import SPICEINIT, corners
from kimira.spice import model_library, run_ngspice

DECKS = {name: f"benches/ring_{name}.sp" for name in ring.RINGS}
LOAD_LINE = re.compile(r"^Cload_\w+\s", re.IGNORECASE)
LOADS = 2
# Power per stage must agree to within this fraction with and without the
# loads, since the output row draws from VOUT and never from KAPWR
TOLERANCE = 0.005


def strip_loads(text):
    """Return the deck without its output loads, failing unless exactly the two load lines were there."""
    lines = text.splitlines()
    kept = [line for line in lines if not LOAD_LINE.match(line)]
    if len(lines) - len(kept) != LOADS:
        raise ValueError(f"the deck has {len(lines) - len(kept)} output load lines, not {LOADS}")
    return "\n".join(kept) + "\n"


def assemble(text, corner, netlists):
    """Put the corner's models, supply and the netlists under the deck's title, as signoff does."""
    title, _, body = text.partition("\n")
    header = [title, f".lib {model_library()} {corner.process}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    header += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(header) + "\n" + body


def run(name, text, corner, netlists, folder):
    """Run one deck in its own folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    output = run_ngspice(assemble(text, corner, netlists), folder, "run")
    print(f"ringload: {folder} took {time.monotonic() - start:.0f} s", flush=True)
    return ring.figures(output, corner.vdd, name, str(folder / "run.log"))


def compare(loaded, unloaded, tolerance=TOLERANCE):
    """Return the relative change of power per stage, failing beyond the tolerance."""
    change = unloaded["power_per_stage_uw"] / loaded["power_per_stage_uw"] - 1
    if abs(change) > tolerance:
        raise ValueError(f"power per stage moves by {change:+.2%} without the output loads "
                         f"({loaded['power_per_stage_uw']:.4f} against {unloaded['power_per_stage_uw']:.4f} uW), "
                         f"beyond {tolerance:.1%}")
    return change


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.ringload")
    parser.add_argument("ring", choices=sorted(ring.RINGS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", action="append", required=True,
                        help="a netlist to include: the structure's, and the cells' if it calls them")
    parser.add_argument("--run-dir", default="build/ringload")
    args = parser.parse_args(argv)
    try:
        found = [corner for corner in corners() if corner.name == args.corner]
        if not found:
            raise ValueError(f"{args.corner} is not a corner of the specification")
        for path in args.netlist:
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path} does not exist")
        deck = Path(DECKS[args.ring]).read_text()
        folder = Path(args.run_dir) / f"{args.ring}_{args.corner}"

        # Run the deck as written and without its loads, side by side
        cases = {"loaded": deck, "unloaded": strip_loads(deck)}
        print(f"ringload: running {DECKS[args.ring]} at {args.corner} with and without its output loads", flush=True)
        with ThreadPoolExecutor(max_workers=len(cases)) as pool:
            futures = {case: pool.submit(run, args.ring, text, found[0], args.netlist, folder / case)
                       for case, text in cases.items()}
            results = {case: future.result() for case, future in futures.items()}
        change = compare(results["loaded"], results["unloaded"])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ringload failed: {error}", file=sys.stderr)
        return 1
    for case, figures in results.items():
        print(f"ringload: {case}: power_per_stage_uw = {figures['power_per_stage_uw']:.6g}, "
              f"freq_mhz = {figures['freq_mhz']:.6g}")
    print(f"ringload: power per stage moves by {change:+.3%} without the loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
