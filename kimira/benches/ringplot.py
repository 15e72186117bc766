"""Wake-up waveforms of both rings"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from kimira.spice import ROOT, fatal

RINGS = {"mfa": "kimira__ring_mfa", "fa": "kimira__ring_fa"}
SIGNALS = ("v(sleep1)", "v(vvdd)", "v(en)", "v(out)")
# The ring decks run both switches first, then kimira__hdr_1 alone
WAKE_TRANSIENT = 2
# Where signoff leaves each ring's assembled deck: `signoff run` by default, or
# build/signoff/kimira.sim.ring_{ring}/spec after `signoff sim`
SPEC_DIR = "build/signoff/kimira/spec"


class PlotError(Exception):
    pass


def with_dump(deck, output):
    """The deck cut after its second transient, with a wrdata of the chosen signals there."""
    lines = deck.splitlines()
    seen = 0
    for index, line in enumerate(lines):
        if line.strip().lower().startswith("tran "):
            seen += 1
            if seen == WAKE_TRANSIENT:
                rest = [later for later in lines[index + 1:] if later.strip().lower() in (".endc", ".end")]
                if len(rest) != 2:
                    raise PlotError("the deck does not end its control block with .endc and .end")
                return "\n".join(lines[:index + 1] + [f"wrdata {output} {' '.join(SIGNALS)}"] + rest) + "\n"
    raise PlotError(f"the deck has {seen} transients, fewer than {WAKE_TRANSIENT}")


def read_dump(path):
    """Columns of a wrdata file: time, then each signal, as lists in ns and V."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    time, columns = [], [[] for _ in SIGNALS]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(SIGNALS):
            raise PlotError(f"{path} line {number}: {len(words)} columns, expected {2 * len(SIGNALS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number") from None
        time.append(values[0] * 1e9)
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise PlotError(f"{path}: no waveform")
    return time, columns


def run(ring, corner, run_dir, spec_dir=SPEC_DIR):
    """Run the deck that signoff assembled for one ring and corner, with the waveform dump added."""
    source = ROOT / spec_dir.format(ring=ring) / f"ring_{ring}" / corner / "run.sp"
    if not source.is_file():
        raise PlotError(f"{source} does not exist; run `signoff run signoff/kimira.toml` first")
    folder = Path(run_dir) / ring
    folder.mkdir(parents=True, exist_ok=True)
    for extra in source.parent.glob("*.spice"):
        shutil.copy(extra, folder / extra.name)
    (folder / "run.sp").write_text(with_dump(source.read_text(), "wake.txt"))
    print(f"ringplot: running ring_{ring} at {corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0 or any(fatal(line) for line in result.stdout.splitlines()):
        raise PlotError(f"ngspice failed on ring_{ring}, see {folder / 'run.log'}")
    return read_dump(folder / "wake.txt")


def plot(waves, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(waves), 1, figsize=(8, 2.6 * len(waves)), sharex=True)
    for axis, (ring, (time, (sleep, vvdd, enable, output))) in zip(axes, waves.items()):
        axis.plot(time, sleep, color="0.6", linewidth=0.8, label="SLEEP1")
        axis.plot(time, vvdd, color="tab:red", linewidth=1.2, label="VVDD")
        axis.plot(time, enable, color="tab:green", linewidth=0.8, linestyle="--", label="EN")
        axis.plot(time, output, color="tab:blue", linewidth=0.8, label="OUT")
        axis.set_title(f"{RINGS[ring]} at {corner}, kimira__hdr_1 alone", fontsize=10)
        axis.set_ylabel("V")
        axis.legend(loc="lower right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    print(f"ringplot: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.ringplot")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run-dir", default="build/ringplot")
    parser.add_argument("--out", default="doc/images/ring_wakeup.png")
    parser.add_argument("--spec-dir", default=SPEC_DIR, help="folder of signoff's bench runs, with {ring}")
    args = parser.parse_args(argv)
    try:
        waves = {ring: run(ring, args.corner, args.run_dir, args.spec_dir) for ring in RINGS}
        plot(waves, args.corner, args.out)
    except (OSError, PlotError) as error:
        print(f"ringplot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
