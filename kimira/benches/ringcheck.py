"""Ring structure benches against the Liberty, the extracted netlists and the adder ring"""

import argparse
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from kimira.benches import ring
from kimira.benches.aobuf import interpolate, library_units, lookup_table
from kimira.benches.clkcheck import DEVICES, EPSILON_OX
from kimira.benches.switchcheck import JUNCTIONS, elements, read_netlist, require
from kimira.char.kit import library_path
from kimira.char.liberty import cell_of, read, timing_group, unquote
from kimira.spice import read_measures

RUN_LOGS = {name: f"build/signoff/kimira/spec/ring_{name}/tt/run.log" for name in ring.RINGS}
ADDER_RING_POST = "build/signoff/kimira/spec/adder_ring/tt/post.log"
LIBERTY = "lib/kimira__tt_025C_1v80.lib"
EXTRACTED = "build/extracted"
VDD = 1.8
ADDERS = {"mfa": "kimira__mfa_1", "fa": "sky130_fd_sc_hd__fa_1"}
NAND = "sky130_fd_sc_hd__nand2_1"
SLEW_ROUNDS = 20

# Bands of bench over hand. On the folded structures at tt the frequency came to
# 0.787 (mirror) and 0.833 (fa_1) of the Liberty's at the extracted load, the
# power per stage to 0.805 and 0.949 of C V^2 f, and the period to 1.446 and
# 1.309 of the adder ring's. The Liberty and the adder ring see no wire
# resistance, which a C-only extraction of the same structures showed to cost
# the mirror ring 21% and the twin 10% in period; the adder ring also sees no
# structure wiring or switch, which cost both about 19%. The junctions are
# counted at zero bias, about 20% high at 1.8 V. Every band catches a factor of 2.
FREQUENCY_BAND = (0.7, 1.15)
POWER_BAND = (0.6, 1.3)
PERIOD_BAND = (0.98, 1.7)
MOVING = re.compile(r"^(c\d+|sum\d+|xadder\d+_\S+|xenable_\S+)$")
ADDER_RING_LINE = re.compile(r"^\s*(period_(?:mfa|fa)_ns)\s*=\s*(\S+)\s*$")


@lru_cache(maxsize=None)
def library(path):
    """Parse a Liberty once, since the kit's takes several seconds."""
    return read(path)


def liberty_arc(path, cell, output, related, sense, load_pf):
    """Return {edge: (delay, transition)} in ns at a load, each at its own slew's fixed point.

    A stage of a uniform chain sees the transition that it makes itself, so the input slew
    is iterated through the transition table until it settles.
    """
    library_group = library(str(path))
    group = timing_group(cell_of(library_group, cell), output, related, sense)
    arcs = {}
    for edge in ("rise", "fall"):
        tables = {}
        for kind in ("cell", "transition"):
            name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
            where = f"{path}, {cell} {related} to {output} {name}"
            tables[kind] = (*lookup_table(library_group, group, name, where, path), where)

        # Iterate the slew to the stage's own transition
        first, second, grid, where = tables["transition"]
        slew = first[0]
        for _ in range(SLEW_ROUNDS):
            slew = interpolate(first, second, grid, (slew, load_pf), where)
        first, second, grid, where = tables["cell"]
        arcs[edge] = (interpolate(first, second, grid, (slew, load_pf), where), slew)
    return arcs


def pin_load(path, cell, pin):
    """Mean of a pin's rise and fall capacitance in a Liberty, in pF."""
    library_group = library(str(path))
    _, unit_pf = library_units(library_group, path)
    for group in cell_of(library_group, cell).get_groups("pin"):
        if unquote(group.args[0]) == pin:
            try:
                return (float(group["rise_capacitance"]) + float(group["fall_capacitance"])) / 2 * unit_pf
            except (KeyError, TypeError, ValueError):
                break
    raise ValueError(f"{path}: no rise and fall capacitance of {cell} {pin}")


def net_capacitance(text, source):
    """Capacitance in F on each net of an extracted netlist, its pieces (NET__...) summed."""
    found = {}
    for _, first, second, value, _ in elements(text, source, keep=lambda *nets: False):
        for net in (first, second):
            base = net.split("__")[0]
            found[base] = found.get(base, 0.0) + value
    if not found:
        raise ValueError(f"{source}: no capacitors found")
    return found


def wiring_loads(name, folder):
    """The structure's own wiring in F on an adder's carry and on the NAND's output.

    The structure's extraction holds each carry net whole: the driving adder's COUT, the
    next adder's CIN and the wire between them. The Liberty already counts the cells' own
    parts (CIN's in its pin capacitance, COUT's in its delays), so those are taken off.
    """
    adder = ADDERS[name]
    structure = net_capacitance(read_netlist(folder, ring.RINGS[name]), ring.RINGS[name])
    cell = net_capacitance(read_netlist(folder, adder), adder)
    nand = net_capacitance(read_netlist(folder, NAND), NAND)
    carries = [f"c{stage}" for stage in range(1, ring.STAGES)]
    missing = [net for net in carries + ["c0"] if net not in structure]
    if missing:
        raise ValueError(f"{ring.RINGS[name]}: no capacitance on {', '.join(missing)}")
    own = cell.get("CIN", 0.0) + cell.get("COUT", 0.0)
    stage = sum(structure[net] for net in carries) / len(carries) - own
    closing = structure["c0"] - nand.get("Y", 0.0) - cell.get("CIN", 0.0)
    for what, value in (("an adder's carry", stage), ("the NAND's output", closing)):
        if value < 0:
            raise ValueError(f"{ring.RINGS[name]}: {what} has {value * 1e15:.2f} fF of wiring, less than the "
                             f"cells' own")
    print(f"ringcheck: {ring.RINGS[name]}: {stage * 1e15:.2f} fF of wiring on each carry, {closing * 1e15:.2f} fF "
          f"on the NAND's output", flush=True)
    return stage, closing


def hand_frequency(name, liberty, kit, wiring=(0.0, 0.0)):
    """Frequency in MHz of 15 adders and the NAND from the Liberty tables.

    Each stage drives the next one's CIN and the structure's wiring (stage, NAND) in F.
    """
    adder = ADDERS[name]
    adder_library = liberty if name == "mfa" else kit
    cin = pin_load(adder_library, adder, "CIN")
    stage_load = cin + wiring[0] * 1e12
    nand_load = cin + wiring[1] * 1e12
    stage = liberty_arc(adder_library, adder, "COUT", "CIN", "positive_unate", stage_load)
    nand = liberty_arc(kit, NAND, "Y", "A", "negative_unate", nand_load)
    stage_ns = (stage["rise"][0] + stage["fall"][0]) / 2
    nand_ns = (nand["rise"][0] + nand["fall"][0]) / 2
    period_ns = 2 * (ring.STAGES * stage_ns + nand_ns)
    print(f"ringcheck: {adder}: CIN {cin * 1e3:.3f} fF, loads {stage_load * 1e3:.3f} and {nand_load * 1e3:.3f} fF, "
          f"CIN to COUT {stage_ns * 1e3:.1f} ps, NAND {nand_ns * 1e3:.1f} ps, so {period_ns:.3f} ns by the Liberty",
          flush=True)
    return 1e3 / period_ns


def switched(text, moves, source):
    """Return (wiring, channels, overlaps, junctions) in F that a cycle charges in one extracted netlist.

    A capacitor counts when either end moves and a channel when its gate moves, since a
    device whose gate holds still is either off or carries only a part of its channel's
    charge. An overlap counts when its gate or its own side moves, and a diffusion when
    its net moves, at zero bias, which reads the junctions about 20% high at 1.8 V. A device
    with no moving net is passed over, whatever its model.
    """
    wiring = channels = overlaps = junctions = 0.0
    devices = 0

    def keep(drain, gate, source_net):
        return moves(drain) or moves(gate) or moves(source_net)

    for kind, *fields in elements(text, source, keep):
        if kind == "C":
            first, second, value, _ = fields
            if moves(first) or moves(second):
                wiring += value
            continue
        drain, gate, source_net, model, number, where = fields
        if model not in JUNCTIONS:
            raise ValueError(f"{where}: no hand figures for {model}")
        require(number, ("w", "l", "ad", "as", "pd", "ps"), where)
        devices += 1

        # Add the channel, the overlaps and the diffusions that move
        width = number["w"] * 1e-6
        if moves(gate):
            channels += EPSILON_OX / DEVICES[model]["toxe"] * width * number["l"] * 1e-6
        area, perimeter = JUNCTIONS[model]
        for net, side in ((drain, "d"), (source_net, "s")):
            if moves(gate) or moves(net):
                overlaps += DEVICES[model]["overlap"] * width
            if moves(net):
                junctions += number[f"a{side}"] * 1e-12 * area + number[f"p{side}"] * 1e-6 * perimeter
    if not devices:
        raise ValueError(f"{source}: no device touches a moving net")
    return wiring, channels, overlaps, junctions


def island_net(net):
    """True for a net of the ring's stages, which moves while it oscillates: the carries, the
    sums and the adders' and the NAND's inner nets, whole or in pieces."""
    return bool(MOVING.match(net.split("__")[0]))


def switched_capacitance(name, folder):
    """Capacitance in F that the ring charges once a cycle, per stage, from the structure's extraction.

    The output row runs on VOUT, so of its cells only the clamp's input, on the last carry,
    is charged from the switches.
    """
    structure = ring.RINGS[name]
    parts = switched(read_netlist(folder, structure), island_net, structure)
    total = sum(parts)
    print(f"ringcheck: {structure}: {total * 1e15:.1f} fF switched in the ring, of which {parts[0] * 1e15:.1f} fF "
          f"wiring, {parts[1] * 1e15:.1f} fF channels, {parts[2] * 1e15:.1f} fF overlaps and {parts[3] * 1e15:.1f} fF "
          f"junctions", flush=True)
    return total / ring.STAGES


def adder_ring_periods(text, source):
    """period_mfa_ns and period_fa_ns from the adder ring's post output."""
    values = {}
    for line in text.splitlines():
        match = ADDER_RING_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return read_measures("\n".join(f"{key} = {value}" for key, value in values.items()),
                         [f"period_{name}_ns" for name in ring.RINGS], source)


def compare(what, bench, hand, band):
    """Return bench over hand, failing outside the band."""
    if not hand > 0 or not math.isfinite(hand):
        raise ValueError(f"{what}: the hand figure {hand!r} is not a positive number")
    ratio = bench / hand
    low, high = band
    print(f"ringcheck: {what}: bench {bench:.4g} against {hand:.4g}, ratio {ratio:.3f}", flush=True)
    if not low <= ratio <= high:
        raise ValueError(f"{what}: the bench's {bench:.4g} is {ratio:.3f} times {hand:.4g}, "
                         f"outside {low:g} to {high:g}")
    return ratio


def check(texts, periods, liberty, kit, folder, vdd=VDD):
    """Compare both rings' tt figures with the hand figures, and return every ratio."""
    ratios = {}
    results = {}
    for name, (text, source) in texts.items():
        found = ring.figures(text, vdd, name, source)
        results[name] = found
        structure = ring.RINGS[name]

        # Check the frequency, the power per stage and the period
        ratios[f"freq_{name}"] = compare(f"{structure} frequency in MHz", found["freq_mhz"],
                                         hand_frequency(name, liberty, kit, wiring_loads(name, folder)),
                                         FREQUENCY_BAND)
        power = switched_capacitance(name, folder) * vdd ** 2 * found["freq_mhz"] * 1e6 * 1e6
        ratios[f"power_{name}"] = compare(f"{structure} power per stage in uW", found["power_per_stage_uw"],
                                          power, POWER_BAND)
        ratios[f"period_{name}"] = compare(f"{structure} period in ns against the adder ring's",
                                           1e3 / found["freq_mhz"], periods[f"period_{name}_ns"], PERIOD_BAND)

    ratios.update(mirror_over_twin(results["mfa"], results["fa"]))
    return ratios


def mirror_over_twin(mirror, twin):
    """Frequency and energy per stage of the mirror ring over its twin's."""
    return {"freq_mirror_over_twin": mirror["freq_mhz"] / twin["freq_mhz"],
            "energy_mirror_over_twin": mirror["energy_per_stage_fj"] / twin["energy_per_stage_fj"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.ringcheck")
    parser.add_argument("--mfa", default=RUN_LOGS["mfa"], help="tt run.log of ring_mfa")
    parser.add_argument("--fa", default=RUN_LOGS["fa"], help="tt run.log of ring_fa")
    parser.add_argument("--adder-ring", default=ADDER_RING_POST, help="tt post.log of adder_ring")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--lib", default=LIBERTY)
    parser.add_argument("--kit-lib", default=None, help="the kit's tt Liberty, found under PDK_ROOT by default")
    args = parser.parse_args(argv)
    try:
        texts = {}
        for name in ring.RINGS:
            path = Path(getattr(args, name))
            if not path.is_file():
                raise FileNotFoundError(f"{path} does not exist")
            texts[name] = (path.read_text(), str(path))
        post = Path(args.adder_ring)
        if not post.is_file():
            raise FileNotFoundError(f"{post} does not exist")
        kit = Path(args.kit_lib) if args.kit_lib else library_path("tt")
        for path in (Path(args.lib), kit):
            if not path.is_file():
                raise FileNotFoundError(f"Liberty {path} does not exist")
        print(f"ringcheck: reading {args.mfa}, {args.fa} and {post}", flush=True)
        ratios = check(texts, adder_ring_periods(post.read_text(), str(post)), args.lib, kit, args.extracted)
    except (OSError, ValueError) as error:
        print(f"ringcheck failed: {error}", file=sys.stderr)
        return 1
    for name, ratio in ratios.items():
        print(f"ringcheck: {name} {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
