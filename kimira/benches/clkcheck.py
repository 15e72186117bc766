"""Clock-pin charge against a hand sum"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kimira.benches.clkpin import figures

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/kimira.toml"
RUN_LOG = Path("build/signoff/kimira.sim.clkpin/spec/clkpin/tt/run.log")
VDD = 1.8
TOLERANCE = 0.25
LIBERTY_TOLERANCE = 0.05
CELL = "kimira__rdfxtp_1"

# Oxide thickness (m) and overlap capacitance per gate edge (F/m) of the kit's
# BSIM4 model cards, which the tt corner does not change
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"toxe": 4.148e-9, "overlap": 2.449068e-10},
    "sky130_fd_pr__pfet_01v8_hvt": {"toxe": 4.23e-9, "overlap": 5.93202e-11},
}
EPSILON_OX = 3.9 * 8.854e-12
DEVICE_LINE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
CAP_LINE = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None


def hand_sum(text, pin, source):
    """Return (gate fF, wiring fF) of one input pin of an extracted netlist.

    Each gate on the pin counts its whole channel, Cox W L, and its two overlaps, the
    drain's twice because the drain swings the other way. Wiring to such a drain counts twice too.
    """
    gates = 0.0
    drains = set()
    devices = 0
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        drain, gate, source_net, _, model, rest = match.groups()
        if gate != pin:
            continue
        where = f"{source} line {line_number}"
        if model not in DEVICES:
            raise ValueError(f"{where}: no hand figures for {model}")
        values = dict(PARAMETER.findall(rest))
        if "w" not in values or "l" not in values:
            raise ValueError(f"{where}: device on {pin} has no w or l")
        width = parse_number(values["w"], where) * 1e-6
        length = parse_number(values["l"], where) * 1e-6
        card = DEVICES[model]
        channel = EPSILON_OX / card["toxe"] * width * length
        gates += channel + 3 * card["overlap"] * width
        drains.update({drain, source_net} - {"VPWR", "VGND", "KAPWR"})
        devices += 1
    if not devices:
        raise ValueError(f"{source}: no device has its gate on {pin}")

    wiring = 0.0
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = CAP_LINE.match(line)
        if not match or pin not in match.group(1, 2):
            continue
        other = match.group(2) if match.group(1) == pin else match.group(1)
        value = parse_number(match.group(3), f"{source} line {line_number}")
        wiring += value * (2 if other in drains else 1)
    return gates * 1e15, wiring * 1e15


def compare(measured, gates, wiring):
    """Fail unless the bench's cap_ff lies within TOLERANCE of the hand sum."""
    total = gates + wiring
    ratio = measured / total
    if abs(ratio - 1) > TOLERANCE:
        raise ValueError(f"clkpin cap_ff {measured:.4f} fF is {ratio:.3f} times the hand sum {total:.4f} fF, "
                         f"beyond {TOLERANCE:.0%}")
    return ratio


def liberty_clock(path, cell=CELL, pin="CLK"):
    """(rise, fall) capacitance of a pin in a Liberty file, in fF."""
    from liberty.parser import parse_liberty, select_cell, select_pin
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    try:
        group = select_pin(select_cell(parse_liberty(path.read_text()), cell), pin)
        return float(group["rise_capacitance"]) * 1e3, float(group["fall_capacitance"]) * 1e3
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no rise and fall capacitance of {cell} {pin} ({error})") from None


def compare_liberty(measured, rise, fall):
    """Fail unless the bench's cap_ff, the mean of both edges, matches the Liberty's mean."""
    mean = (rise + fall) / 2
    ratio = mean / measured
    if abs(ratio - 1) > LIBERTY_TOLERANCE:
        raise ValueError(f"the Liberty's CLK capacitance {mean:.4f} fF is {ratio:.3f} times the clkpin bench's "
                         f"{measured:.4f} fF, beyond {LIBERTY_TOLERANCE:.0%}")
    return ratio


def run_bench():
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", CONFIG, "clkpin", "--corner", "tt"], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim of clkpin failed with exit code {result.returncode}:\n{result.stdout}")
    log = ROOT / RUN_LOG
    if not log.is_file():
        raise RuntimeError(f"signoff sim left no {log}")
    return figures(log.read_text(), VDD, str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.clkcheck")
    parser.add_argument("--netlist", default="build/extracted/kimira__rdfxtp_1.spice")
    parser.add_argument("--lib", default="build/lib/kimira__tt_025C_1v80.lib")
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")
        gates, wiring = hand_sum(path.read_text(), "CLK", str(path))
        print(f"clkcheck: hand sum of CLK at tt: gates {gates:.4f} fF, wiring {wiring:.4f} fF", flush=True)
        print("clkcheck: running the clkpin bench at tt", flush=True)
        results = run_bench()
        ratio = compare(results["cap_ff"], gates, wiring)
        print(f"clkcheck: bench cap_ff {results['cap_ff']:.4f} fF, {ratio:.3f} times the hand sum "
              f"{gates + wiring:.4f} fF", flush=True)
        rise, fall = liberty_clock(args.lib)
        agreement = compare_liberty(results["cap_ff"], rise, fall)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"clkcheck failed: {error}", file=sys.stderr)
        return 1
    print(f"clkcheck: the tt Liberty gives CLK {rise:.4f} fF rising and {fall:.4f} fF falling, "
          f"{agreement:.3f} times the bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
