"""Liberty tables from the measurements of one characterisation run"""

import statistics
from dataclasses import dataclass, field

from kimira.char.deck import SLEW_HIGH, SLEW_LOW, idle_names, measure_names, output_rises, takes_charge
from kimira.spice import read_measures

# An output must end within this share of the supply from its rail
SETTLE_MARGIN = 0.10
# Most power (W) that an idle rail may give or take in a leakage state. A rail with nothing on it
# reads 0 W. With both pfets of the buffer moved onto VPWR it reads only 1.3e-13 W at tt, because
# the n-well diodes on KAPWR carry most of the cell's leakage, so the floor sits well below that.
IDLE_FLOOR_W = 1e-14


class CharacterisationError(ValueError):
    """A measurement that is missing, garbled or out of its bounds."""


@dataclass
class ArcTables:
    arc: object
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)


@dataclass
class CellResult:
    cell: str
    corner: object
    slews: list
    loads: dict
    arcs: list  # ArcTables
    capacitance: dict  # pin -> (rise, fall) in pF
    leakage: list  # (state, nW)


def slowest(values):
    """The largest of the side states' values, and its index."""
    if not values:
        raise CharacterisationError("no side state to choose from")
    best = max(range(len(values)), key=lambda index: values[index])
    return values[best], best


def point_name(plan, run):
    return (f"{plan.cell} at {plan.corner.name}, {run.related} {run.edge}, slew {plan.slews[run.slew]:g} ns, "
            f"load index {run.load}")


def output_figures(plan, run, output, arc, values):
    """Delay and slew (ns) of one output in one run."""
    where = (f"{point_name(plan, run)} ({plan.loads[output][run.load]:g} pF on {output}), "
             f"arc {arc.name}, side state {dict(run.state)}")
    vdd = plan.corner.vdd
    name = f"{run.number}_{output.lower()}"
    rises = output_rises(arc, run.edge)

    # The output must have reached its new rail
    end = values[f"ve_{name}"]
    target = vdd if rises else 0.0
    if abs(end - target) > SETTLE_MARGIN * vdd:
        raise CharacterisationError(f"{where}: output ends at {end:.3f} V, not within "
                                    f"{SETTLE_MARGIN:.0%} of {target:g} V by {run.stop_ns:g} ns")
    middle = values[f"tm_{name}"]
    low, high = values[f"tl_{name}"], values[f"th_{name}"]
    first, last = (low, high) if rises else (high, low)
    if not first <= middle <= last:
        raise CharacterisationError(f"{where}: the {SLEW_LOW:.0%}, 50% and {SLEW_HIGH:.0%} crossings "
                                    f"are out of order ({low:.4g}, {middle:.4g}, {high:.4g} s)")
    return middle * 1e9 - run.crossing_ns, (last - first) * 1e9


def run_energy(plan, run, values):
    """Supply energy (pJ) of one run, less leakage and the energy that rising outputs put into their loads.

    A load's share is C V vdd with V the output's end value, so that an output
    a little short of its rail is not charged for the whole CV^2.
    """
    vdd = plan.corner.vdd
    energy = -vdd * (values[f"qs_{run.number}"] - values[f"is_{run.number}"] * (run.stop_ns - run.start_ns) * 1e-9)
    for output, arc in run.arcs.items():
        if output_rises(arc, run.edge):
            end = values[f"ve_{run.number}_{output.lower()}"]
            energy -= plan.loads[output][run.load] * 1e-12 * end * vdd
    return energy * 1e12


def wanted(plan):
    names = []
    for code in range(len(plan.leakage_states)):
        names += [f"leak_{code}"] + idle_names(plan, code)
    for run in plan.runs:
        names += measure_names(run)
    return names


def reduce(plan, arcs, text, source):
    """Turn ngspice's output for one plan into tables, capacitances and leakage."""
    try:
        values = read_measures(text, wanted(plan), source)
    except ValueError as error:
        raise CharacterisationError(f"{plan.cell} at {plan.corner.name}: {error}") from None

    per_point = {}
    charges = {}
    for run in plan.runs:
        energy = run_energy(plan, run, values)
        for output, arc in run.arcs.items():
            delay, slew = output_figures(plan, run, output, arc, values)
            per_point.setdefault((arc, run.slew, run.load, run.edge), []).append((delay, slew, energy))
        if takes_charge(run):
            charges.setdefault((run.related, run.edge), []).append(
                abs(values[f"qb_{run.number}"] - values[f"qa_{run.number}"]))

    results = []
    for arc in arcs:
        tables = ArcTables(arc)
        loads = plan.loads[arc.output]
        for edge in ("rise", "fall"):
            rises = output_rises(arc, edge)
            delays, slews, energies = [], [], []
            for slew_index in range(len(plan.slews)):
                delay_row, slew_row, energy_row = [], [], []
                for load_index in range(len(loads)):
                    figures = per_point.get((arc, slew_index, load_index, edge))
                    if not figures or len(figures) != len(arc.states):
                        raise CharacterisationError(
                            f"{plan.cell} at {plan.corner.name}, arc {arc.name}: point ({slew_index}, "
                            f"{load_index}) on the {edge} of {arc.related} has {len(figures or [])} of "
                            f"{len(arc.states)} side states")
                    # The slew is the one of the side state with the slowest delay
                    delay, chosen = slowest([delay for delay, _, _ in figures])
                    delay_row.append(delay)
                    slew_row.append(figures[chosen][1])
                    energy_row.append(statistics.fmean(energy for _, _, energy in figures))
                delays.append(delay_row)
                slews.append(slew_row)
                energies.append(energy_row)
            if rises:
                tables.cell_rise, tables.rise_transition, tables.rise_power = delays, slews, energies
            else:
                tables.cell_fall, tables.fall_transition, tables.fall_power = delays, slews, energies
        results.append(tables)

    # Pin capacitance as charge over swing, averaged over the runs that took it
    capacitance = {}
    for pin in plan.inputs:
        pair = []
        for edge in ("rise", "fall"):
            taken = charges.get((pin, edge))
            if not taken:
                raise CharacterisationError(f"{plan.cell} at {plan.corner.name}: no pin charge for the {edge} of {pin}")
            pair.append(statistics.fmean(taken) / plan.corner.vdd * 1e12)
        capacitance[pin] = tuple(pair)

    # Leakage power in nW for every input state
    leakage = []
    for code, state in enumerate(plan.leakage_states):
        current = values[f"leak_{code}"]
        # A supply current of zero or into the source means a copy that is not fed
        if current >= 0:
            raise CharacterisationError(f"{plan.cell} at {plan.corner.name}: leakage state {state} gives "
                                        f"{current:.3g} A, which does not flow out of the supply")
        leakage.append((state, -current * plan.corner.vdd * 1e9))

        # An idle rail that carries current feeds part of the cell, whose energy would then be short
        for pin, name in zip(plan.idle, idle_names(plan, code)):
            power = abs(values[name]) * plan.corner.vdd
            if power > IDLE_FLOOR_W:
                raise CharacterisationError(f"{plan.cell} at {plan.corner.name}: {pin} carries {power:.3g} W in "
                                            f"leakage state {state}, above the floor of {IDLE_FLOOR_W:g} W for a "
                                            f"rail that feeds nothing, so {plan.supply} is not the only supply")
    return CellResult(plan.cell, plan.corner, list(plan.slews), dict(plan.loads), results, capacitance, leakage)
