"""One ngspice deck for every arc of one cell at one corner"""

from dataclasses import dataclass, field

from kimira.char.cells import POWER_PINS
from kimira.spice import model_library

# Slew thresholds of the kit's libraries, so that an index slew is a 20-80% time
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
EDGE_START_NS = 0.1
# Share of the kit's slowest delay plus slew at each input slew that the outputs get to settle.
# Both mirror adders settle within it, the kit's fa_1 needs twice it at tt, and the end-value
# check stops any run whose outputs do not.
SETTLE_FACTOR = 1.0
STEP_PS = 5
MAX_STEP_PS = 300
# Much tighter than ngspice's defaults, because meas interpolates linearly between
# timepoints: with reltol 1e-3 and trtol 7 the 20% and 80% crossings of fast edges
# moved by up to 26 ps, and with trtol 1 by 5 ps, against runs with 0.5 and 0.2 ps steps
OPTIONS = "klu reltol=1e-4 trtol=0.2"
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12
# The end value is read just inside the run, since a time of exactly tstop can fall out of range
END_MARGIN_NS = 0.001


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Slot:
    index: int
    load: int  # index into each output's loads
    place: int  # n-th copy with this load


@dataclass
class Run:
    number: int
    related: str
    slew: int  # index into the slews
    edge: str  # rise or fall of the related pin
    start_ns: float
    ramp_ns: float
    stop_ns: float
    uses: dict = field(default_factory=dict)  # slot index -> (side state, {output: arc})

    @property
    def crossing_ns(self):
        """Time at which the input ramp crosses 50%."""
        return self.start_ns + self.ramp_ns / 2


@dataclass
class Plan:
    cell: str
    corner: Corner
    inputs: tuple
    outputs: tuple
    slews: list  # ns
    loads: dict  # output -> list of pF
    slots: list
    runs: list
    leakage_states: list


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def toggles(arcs, related):
    """Side states of one input in which some output toggles, each with the arcs that it takes."""
    states = {}
    for arc in arcs:
        if arc.related != related:
            continue
        for state in arc.states:
            states.setdefault(state, {})[arc.output] = arc
    return sorted(states.items())


def plan(entry, arcs, corner, slews, loads, settle_ns):
    """Lay out the copies of one cell and the runs that drive them.

    Every copy carries each output's load of the same index, since the loaded
    COUT moved the SUM delay by under 1% and sharing saves a third of the copies.
    settle_ns[i] bounds the time from the end of the ramp of slew i until every
    output has settled.
    """
    outputs = tuple(entry.functions)
    counts = {len(loads[output]) for output in outputs}
    if len(counts) != 1:
        raise ValueError(f"{entry.name}: the outputs have different numbers of loads")
    need = max(len(toggles(arcs, related)) for related in entry.inputs)
    pairs = [(load, place) for load in range(counts.pop()) for place in range(need)]
    slots = [Slot(index, load, place) for index, (load, place) in enumerate(pairs)]

    leakage_states = [dict(zip(entry.inputs, (code >> shift & 1 for shift in reversed(range(len(entry.inputs))))))
                      for code in range(2 ** len(entry.inputs))]
    if len(slots) < len(leakage_states):
        raise ValueError(f"{entry.name}: {len(slots)} copies cannot hold {len(leakage_states)} leakage states")

    runs = []
    for related in entry.inputs:
        states = toggles(arcs, related)
        for slew_index, slew in enumerate(slews):
            for edge in ("rise", "fall"):
                ramp = ramp_ns(slew)
                run = Run(len(runs), related, slew_index, edge, EDGE_START_NS, ramp,
                          EDGE_START_NS + ramp + settle_ns[slew_index])
                for slot in slots:
                    if slot.place < len(states):
                        run.uses[slot.index] = states[slot.place]
                runs.append(run)
    return Plan(entry.name, corner, tuple(entry.inputs), outputs, list(slews), dict(loads), slots, runs,
                leakage_states)


def source_name(slot, pin):
    return f"v{slot}{pin.lower()}"


def supply_name(slot):
    return f"vs{slot}"


def output_node(slot, pin):
    return f"o{slot}{pin.lower()}"


def meter_node(slot, pin):
    return f"q{slot}{pin.lower()}"


def meter_lines(slot, inputs):
    """Charge meters on the input sources of one copy.

    Each meter mirrors its source's current into a 1 F capacitor. Integrating the source current
    with meas integ left the pin charge up to 25% off at ss, because the timepoints around the
    edge were too sparse. The meter's own charge is held to the step control's tolerance.
    """
    lines = []
    for pin in inputs:
        node = meter_node(slot, pin)
        lines += [f"f{slot}{pin.lower()} 0 {node} {source_name(slot, pin)} 1",
                  f"cq{slot}{pin.lower()} {node} 0 1",
                  f"rq{slot}{pin.lower()} {node} 0 1e12"]
    return lines


def pulse(first, second, start_ns=0.0, ramp=0.001):
    return f"[ {first:g} {second:g} {start_ns:g}n {ramp:g}n {ramp:g}n 1 2 ]"


def output_rises(arc, edge):
    return (arc.sense == "positive_unate") == (edge == "rise")


def measure_names(run, slot, outputs):
    """Names of the measurements of one copy in one run."""
    tag = f"{run.number}_{slot.index}"
    names = [f"{quantity}_{tag}_{output.lower()}" for output in outputs for quantity in ("tm", "tl", "th", "ve")]
    names += [f"qs_{tag}", f"is_{tag}"]
    if takes_charge(run, slot):
        names += [f"qa_{tag}", f"qb_{tag}"]
    return names


def takes_charge(run, slot):
    """Pin charge is taken at the first slew on the copies with the first load."""
    return run.slew == 0 and slot.load == 0


def deck(plan_, netlist, ports):
    corner = plan_.corner
    vdd = corner.vdd
    lines = [f"Characterisation of {plan_.cell} at {corner.name}, {vdd:.2f} V, {corner.temp:g} C",
             f".lib {model_library()} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f".options {OPTIONS}",
             ""]

    # Copies, each with its own supply and input sources
    for slot in plan_.slots:
        nodes = []
        for port in ports:
            if port in plan_.inputs:
                nodes.append(f"i{slot.index}{port.lower()}")
            elif port in plan_.outputs:
                nodes.append(output_node(slot.index, port))
            elif port in ("VPWR", "VPB"):
                nodes.append(f"p{slot.index}")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            else:
                raise ValueError(f"{plan_.cell}: port {port} is neither a signal nor one of {', '.join(POWER_PINS)}")
        lines.append(f"* copy {slot.index}: load {slot.load}")
        lines.append(f"{supply_name(slot.index)} p{slot.index} 0 {vdd:g}")
        for pin in plan_.inputs:
            lines.append(f"{source_name(slot.index, pin)} i{slot.index}{pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)")
        if slot.load == 0:
            lines += meter_lines(slot.index, plan_.inputs)
        lines.append(f"x{slot.index} {' '.join(nodes)} {plan_.cell}")
        for output in plan_.outputs:
            load = plan_.loads[output][slot.load]
            lines.append(f"c{slot.index}{output.lower()} {output_node(slot.index, output)} 0 {load:g}p")
    lines += ["", ".control", "set num_threads=1", ""]

    # Leakage in every input state
    lines.append("* leakage")
    for slot in plan_.slots:
        state = plan_.leakage_states[slot.index] if slot.index < len(plan_.leakage_states) else None
        for pin in plan_.inputs:
            level = vdd * state[pin] if state else 0.0
            lines.append(f"alter @{source_name(slot.index, pin)}[pulse] = {pulse(level, level)}")
    # Leakage at a gmin far below ngspice's 1e-12 S, whose own currents are several times the cell's
    lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    lines.append("op")
    lines.append(f"option gmin={DEFAULT_GMIN:g}")
    for code in range(len(plan_.leakage_states)):
        lines.append(f"let leak_{code} = i({supply_name(code)})")
        lines.append(f"print leak_{code}")
    lines.append("destroy all")

    for run in plan_.runs:
        lines += ["", f"* run {run.number}: {run.related} {run.edge}, slew {plan_.slews[run.slew]:g} ns"]
        first, second = (0.0, vdd) if run.edge == "rise" else (vdd, 0.0)
        for slot in plan_.slots:
            use = run.uses.get(slot.index)
            state = dict(use[0]) if use else {}
            for pin in plan_.inputs:
                if use and pin == run.related:
                    wave = pulse(first, second, run.start_ns, run.ramp_ns)
                else:
                    level = vdd * state.get(pin, 0)
                    wave = pulse(level, level)
                lines.append(f"alter @{source_name(slot.index, pin)}[pulse] = {wave}")
        lines.append(f"tran {STEP_PS}p {run.stop_ns:g}n 0 {MAX_STEP_PS}p")
        lines.append("rusage trantime")
        for slot in plan_.slots:
            use = run.uses.get(slot.index)
            if not use:
                continue
            tag = f"{run.number}_{slot.index}"
            for output, arc in use[1].items():
                sense = "rise" if output_rises(arc, run.edge) else "fall"
                node = output_node(slot.index, output)
                name = f"{tag}_{output.lower()}"
                lines.append(f"meas tran tm_{name} when v({node})={vdd * 0.5:g} {sense}=last")
                lines.append(f"meas tran tl_{name} when v({node})={vdd * SLEW_LOW:g} {sense}=last")
                lines.append(f"meas tran th_{name} when v({node})={vdd * SLEW_HIGH:g} {sense}=last")
                lines.append(f"meas tran ve_{name} find v({node}) at={run.stop_ns - END_MARGIN_NS:g}n")
            lines.append(f"meas tran qs_{tag} integ i({supply_name(slot.index)}) "
                         f"from={run.start_ns:g}n to={run.stop_ns:g}n")
            lines.append(f"meas tran is_{tag} find i({supply_name(slot.index)}) at={run.start_ns / 2:g}n")
            if takes_charge(run, slot):
                meter = meter_node(slot.index, run.related)
                lines.append(f"meas tran qa_{tag} find v({meter}) at={run.start_ns / 2:g}n")
                lines.append(f"meas tran qb_{tag} find v({meter}) at={run.stop_ns - END_MARGIN_NS:g}n")
        lines.append("destroy all")
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)
