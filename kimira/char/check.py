"""Second simulations of one Liberty delay and of the input capacitances, and a hand calculation of one pin capacitance"""

import argparse
import sys
import time
from pathlib import Path

from liberty.parser import select_cell, select_pin

from kimira.char import cells, deck, liberty
from kimira.char.settings import SPICEINIT, corners
from kimira.sizing import load_table
from kimira.spice import ROOT, fill_deck, model_library, read_measures, run_ngspice

TEMPLATE = ROOT / "benches" / "char_delay.sp"
CHARGE_TEMPLATE = ROOT / "benches" / "char_charge.sp"
CELL = "kimira__mfa_1"
# Table entry that the plain deck simulates: slew index, load index
POINT = (3, 3)
DELAY_LIMIT = 0.02
DELAY_FLOOR_NS = 0.002
CAPACITANCE_LIMIT = 0.25
EDGE_CAPACITANCE_LIMIT = 0.05
INPUTS = ("A", "B", "CIN")
# Times (ns) at which each meter is read: before the rise, before the fall, at the end
CHARGE_TIMES = (0.9, 10.9, 20.9)
EPSILON_0 = 8.854e-12
SILICON_DIOXIDE = 3.9
# Oxide thickness (m) and gate overlap per side (F/m) of the kit's continuous models at tt
GATE = {"nfet_01v8": {"toxe": 4.148e-9, "overlap": 2.449068e-10},
        "pfet_01v8_hvt": {"toxe": 4.23e-9, "overlap": 5.93202e-11}}
LENGTH_UM = 0.15
MEASURES = ("rise_ab", "rise_ba", "fall_ab", "fall_ba",
            "slew_rise_ab", "slew_rise_ba", "slew_fall_ab", "slew_fall_ba")
# Side states of the two copies: A and B levels that let COUT follow CIN
STATES = {"ab": {"A": "high", "B": "0"}, "ba": {"A": "0", "B": "high"}}


def close(value, reference, limit=DELAY_LIMIT, floor=DELAY_FLOOR_NS):
    return abs(value - reference) <= max(limit * abs(reference), floor)


def compare_delays(table, simulated):
    """Failures of the Liberty's delays and slews against the plain deck's (ns).

    Each dict holds rise, fall, rise_transition and fall_transition.
    """
    problems = []
    for name in ("rise", "fall", "rise_transition", "fall_transition"):
        if not close(table[name], simulated[name]):
            label = f"cell_{name}" if name in ("rise", "fall") else name
            problems.append(f"{label} {table[name]:.4f} ns against {simulated[name]:.4f} ns from the plain deck, "
                            f"beyond {DELAY_LIMIT:.0%} or {DELAY_FLOOR_NS * 1000:g} ps")
    # Rise and fall must differ by more than the limit, or a swapped edge would pass
    if close(simulated["rise"], simulated["fall"]):
        problems.append(f"the rise ({simulated['rise']:.4f} ns) and fall ({simulated['fall']:.4f} ns) delays "
                        f"at entry {POINT} are too close to tell a swapped edge")
    return problems


def slowest_delays(values):
    """The slower side state's delay of each edge, and that state's slew, in ns."""
    found = {}
    for edge in ("rise", "fall"):
        state = max(("ab", "ba"), key=lambda name: values[f"{edge}_{name}"])
        found[edge] = values[f"{edge}_{state}"] * 1e9
        found[f"{edge}_transition"] = values[f"slew_{edge}_{state}"] * 1e9
    return found


def instances(ports):
    """Instance lines of the two copies, in the netlist's port order."""
    lines = []
    for name, levels in STATES.items():
        nodes = {"CIN": "cin", "COUT": f"cout_{name}", "SUM": f"sum_{name}", "VGND": "0", "VNB": "0",
                 "VPB": "vdd", "VPWR": "vdd", **levels}
        missing = [port for port in ports if port not in nodes]
        if missing or len(ports) != len(nodes):
            raise ValueError(f"{CELL}: ports {' '.join(ports)} do not match {' '.join(sorted(nodes))}")
        lines.append(f"X{name} {' '.join(nodes[port] for port in ports)} {CELL}")
    return "\n".join(lines)


def hand_capacitance(rows, cell, pin):
    """Gate capacitance (pF) of every drawn finger that a pin drives: W (L Cox + 2 Cov)."""
    total = 0.0
    found = False
    for row in rows:
        if row["cell"] != cell or row["gate"] != pin:
            continue
        found = True
        model = GATE.get(row["kind"])
        if model is None:
            raise ValueError(f"{cell}: no gate figures for device kind {row['kind']}")
        oxide = SILICON_DIOXIDE * EPSILON_0 / model["toxe"]
        width = row["fingers"] * row["finger_um"] * 1e-6
        total += width * (LENGTH_UM * 1e-6 * oxide + 2 * model["overlap"])
    if not found:
        raise ValueError(f"{cell}: no device has pin {pin} as its gate")
    return total * 1e12


def compare_capacitance(table, hand):
    if abs(table - hand) > CAPACITANCE_LIMIT * hand:
        return [f"capacitance {table * 1000:.2f} fF against {hand * 1000:.2f} fF from the gate areas, "
                f"beyond {CAPACITANCE_LIMIT:.0%}"]
    return []


def charge_copies(ports, cell=CELL, inputs=INPUTS):
    """Copies of the cell for the charge deck, one for each input and side state, with their meters."""
    copies, measures, tags = [], [], []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for first in ("0", "vdd"):
            for second in ("0", "vdd"):
                tag = f"{pin.lower()}_{first[0]}{second[0]}"
                nodes = {pin: f"p_{tag}", others[0]: first, others[1]: second, "COUT": f"co_{tag}",
                         "SUM": f"s_{tag}", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
                missing = [port for port in ports if port not in nodes]
                if missing or len(ports) != len(nodes):
                    raise ValueError(f"{cell}: ports {' '.join(ports)} do not match {' '.join(sorted(nodes))}")
                copies += [f"Vs_{tag} drive_{pin.lower()} p_{tag} 0",
                           f"F_{tag} 0 q_{tag} Vs_{tag} 1",
                           f"Cq_{tag} q_{tag} 0 1",
                           f"Rq_{tag} q_{tag} 0 1e12",
                           f"X_{tag} {' '.join(nodes[port] for port in ports)} {cell}",
                           f"Cco_{tag} co_{tag} 0 @LOAD@p",
                           f"Cs_{tag} s_{tag} 0 @LOAD@p"]
                for index, at in enumerate(CHARGE_TIMES):
                    measures.append(f"meas tran q{index}_{tag} find v(q_{tag}) at={at:g}n")
                tags.append((pin, tag))
    return "\n".join(copies), "\n".join(measures), tags


def charge_names(tags):
    return [f"q{index}_{tag}" for _, tag in tags for index in range(len(CHARGE_TIMES))]


def edge_capacitances(values, tags, vdd):
    """Rise and fall capacitance (pF) of each input, the mean over its side states."""
    found = {}
    for pin in dict.fromkeys(pin for pin, _ in tags):
        rises, falls = [], []
        for name, tag in tags:
            if name != pin:
                continue
            before, between, after = (values[f"q{index}_{tag}"] for index in range(len(CHARGE_TIMES)))
            rises.append((between - before) / vdd * 1e12)
            falls.append((between - after) / vdd * 1e12)
        for edge, charges in (("rise", rises), ("fall", falls)):
            mean = sum(charges) / len(charges)
            if mean <= 0:
                raise ValueError(f"the {edge} of {pin} took a charge of {mean * 1000:.3f} fF x V, not a positive one")
            found[(pin, edge)] = mean
    return found


def compare_edge_capacitances(table, simulated, corner_name):
    """Failures of the Liberty's rise and fall capacitances against the charge deck's (pF)."""
    problems = []
    for key, value in sorted(simulated.items()):
        if key not in table:
            raise ValueError(f"the Liberty at {corner_name} has no {key[1]}_capacitance for {key[0]}")
        if abs(table[key] - value) > EDGE_CAPACITANCE_LIMIT * value:
            problems.append(f"{key[1]}_capacitance of {key[0]} at {corner_name} is {table[key] * 1000:.2f} fF "
                            f"against {value * 1000:.2f} fF from the charge deck, beyond {EDGE_CAPACITANCE_LIMIT:.0%}")
    return problems


def liberty_edge_capacitances(library, cell=CELL, inputs=INPUTS):
    found = {}
    for pin in inputs:
        group = select_pin(select_cell(library, cell), pin)
        for edge in ("rise", "fall"):
            value = group[f"{edge}_capacitance"]
            if value is None:
                raise ValueError(f"{cell}: pin {pin} has no {edge}_capacitance")
            found[(pin, edge)] = float(value)
    return found


def charge_deck(corner, netlist, slew_ns, load_pf):
    ramp = deck.ramp_ns(slew_ns)
    copies, measures, tags = charge_copies(cells.ports(netlist, CELL))
    fields = {"CELL": CELL, "MODELS": str(model_library()), "PROCESS": corner.process, "NETLIST": str(netlist),
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "RAMP_END": f"{1 + ramp:.6g}",
              "FALL_END": f"{11 + ramp:.6g}", "COPIES": copies.replace("@LOAD@", f"{load_pf:.6g}"),
              "MEASURES": measures}
    return fill_deck(CHARGE_TEMPLATE, fields), tags


def table_entry(library, cell, pin_name, related, sense, name, point):
    table = liberty.timing_group(select_cell(library, cell), pin_name, related, sense).get_group(name)
    slews = [float(x) for x in table.get_array("index_1").flatten()]
    loads = [float(x) for x in table.get_array("index_2").flatten()]
    return slews[point[0]], loads[point[1]], float(table.get_array("values")[point[0]][point[1]])


def plain_deck(corner, netlist, slew_ns, load_pf):
    ramp = deck.ramp_ns(slew_ns)
    fields = {"CELL": CELL, "MODELS": str(model_library()), "PROCESS": corner.process, "NETLIST": str(netlist),
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "RAMP_END": f"{1 + ramp:.6g}",
              "FALL_END": f"{8 + ramp:.6g}", "LOAD": f"{load_pf:.6g}", "HALF": f"{corner.vdd / 2:g}",
              "LOW": f"{corner.vdd * deck.SLEW_LOW:g}", "HIGH": f"{corner.vdd * deck.SLEW_HIGH:g}",
              "INSTANCES": instances(cells.ports(netlist, CELL))}
    return fill_deck(TEMPLATE, fields)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.char.check")
    parser.add_argument("--lib", default="build/lib/kimira__tt_025C_1v80.lib")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--table", default=str(ROOT / "cells" / "kimira__mfa.sizing.csv"))
    parser.add_argument("--run-dir", default="build/charcheck")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corner = next(corner for corner in corners() if corner.name == "tt")
        library = liberty.read(args.lib)

        # Delay of CIN to COUT against a plain deck
        table = {}
        for key, name in (("rise", "cell_rise"), ("fall", "cell_fall"), ("rise_transition", "rise_transition"),
                          ("fall_transition", "fall_transition")):
            slew, load, table[key] = table_entry(library, CELL, "COUT", "CIN", "positive_unate", name, POINT)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} does not exist; run `make extract` first")
        folder = Path(args.run_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        output = run_ngspice(plain_deck(corner, netlist, slew, load), folder, "delay")
        simulated = slowest_delays(read_measures(output, MEASURES, "plain delay deck"))
        problems = compare_delays(table, simulated)
        for key in ("rise", "fall", "rise_transition", "fall_transition"):
            print(f"{CELL} CIN to COUT {key} at slew {slew:g} ns, load {load:g} pF: Liberty {table[key]:.4f} ns, "
                  f"plain deck {simulated[key]:.4f} ns")

        # Capacitance of CIN against the gate areas
        hand = hand_capacitance(load_table(args.table), CELL, "CIN")
        capacitance = float(select_pin(select_cell(library, CELL), "CIN")["capacitance"])
        problems += compare_capacitance(capacitance, hand)
        print(f"{CELL} CIN capacitance: Liberty {capacitance * 1000:.2f} fF, gate areas {hand * 1000:.2f} fF")

        # Rise and fall capacitance of every input against a charge deck, at each corner
        for each in corners():
            path = Path(args.lib_dir) / liberty.file_name(each)
            each_library = library if path.resolve() == Path(args.lib).resolve() else liberty.read(path)
            slew, load, _ = table_entry(each_library, CELL, "COUT", "CIN", "positive_unate", "cell_rise", (0, 0))
            text, tags = charge_deck(each, netlist, slew, load)
            output = run_ngspice(text, folder, f"charge_{each.name}")
            simulated = edge_capacitances(read_measures(output, charge_names(tags), "plain charge deck"), tags,
                                          each.vdd)
            table = liberty_edge_capacitances(each_library)
            problems += compare_edge_capacitances(table, simulated, each.name)
            for (pin, edge), value in sorted(simulated.items()):
                print(f"{CELL} {pin} {edge}_capacitance at {each.name}: Liberty {table[(pin, edge)] * 1000:.2f} fF, "
                      f"charge deck {value * 1000:.2f} fF")
    except (OSError, RuntimeError, ValueError, StopIteration) as error:
        print(f"char check failed: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"char check failed: {problem}", file=sys.stderr)
    print(f"char check took {time.monotonic() - started:.1f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
