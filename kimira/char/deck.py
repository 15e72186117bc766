"""One ngspice deck for every arc of one cell at one corner"""

from dataclasses import dataclass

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
INSTANCE = "x0"
SUPPLY = "vs"
# The n-well sits on the cell's own supply, as on an island whose wells are held at KAPWR
WELL_PIN = "VPB"
GROUND_PINS = ("VGND", "VNB")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    """One transient of the single copy: one input edge at one slew and load, in one side state."""
    number: int
    related: str
    slew: int  # index into the slews
    edge: str  # rise or fall of the related pin
    load: int  # index into each output's loads
    state: tuple  # (pin, level) pairs of the other inputs
    arcs: dict  # output -> arc
    start_ns: float
    ramp_ns: float
    stop_ns: float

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
    runs: list
    leakage_states: list
    supply: str = "VPWR"  # port whose source the energy and leakage are read from
    idle: tuple = ()  # ports held at the supply by sources of their own, which are not read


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
    """The transients of one cell at one corner, one for each edge, slew, load and side state.

    Each transient holds a single copy of the cell. One transient with a copy for
    every side state and load took 15.5 s at ss for kimira__mfa_1, and the same 28
    points as one-copy transients in one process 3.9 s, because the outputs of
    different loads switch at different times and every copy then steps through the
    edges of all of them. Both outputs carry the load of the same index, since the
    loaded COUT moved the SUM delay by under 1%. settle_ns[i] bounds the time from the
    end of the ramp of slew i until every output has settled.
    """
    outputs = tuple(entry.functions)
    counts = {len(loads[output]) for output in outputs}
    if len(counts) != 1:
        raise ValueError(f"{entry.name}: the outputs have different numbers of loads")
    load_count = counts.pop()
    leakage_states = [dict(zip(entry.inputs, (code >> shift & 1 for shift in reversed(range(len(entry.inputs))))))
                      for code in range(2 ** len(entry.inputs))]

    runs = []
    for related in entry.inputs:
        states = toggles(arcs, related)
        for slew_index, slew in enumerate(slews):
            for edge in ("rise", "fall"):
                ramp = ramp_ns(slew)
                for load in range(load_count):
                    for state, taken in states:
                        runs.append(Run(len(runs), related, slew_index, edge, load, state, taken, EDGE_START_NS,
                                        ramp, EDGE_START_NS + ramp + settle_ns[slew_index]))
    return Plan(entry.name, corner, tuple(entry.inputs), outputs, list(slews), dict(loads), runs, leakage_states,
                entry.supply, tuple(entry.idle))


def source_name(pin):
    return f"v{pin.lower()}"


def input_node(pin):
    return f"i{pin.lower()}"


def output_node(pin):
    return f"o{pin.lower()}"


def load_name(pin):
    return f"c{pin.lower()}"


def meter_node(pin):
    return f"q{pin.lower()}"


def idle_node(pin):
    return f"r{pin.lower()}"


def idle_names(plan_, code):
    """Currents of the idle rails in one leakage state."""
    return [f"idle_{code}_{pin.lower()}" for pin in plan_.idle]


def supply_nodes(plan_, ports):
    """Node of each supply, well and ground port. Only the supply's source is read."""
    nodes = {}
    for port in ports:
        if port in (plan_.supply, WELL_PIN):
            nodes[port] = "p"
        elif port in plan_.idle:
            nodes[port] = idle_node(port)
        elif port in GROUND_PINS:
            nodes[port] = "0"
    missing = [pin for pin in (plan_.supply,) + plan_.idle if pin not in ports]
    if missing:
        raise ValueError(f"{plan_.cell}: the subcircuit has no {', '.join(missing)}")
    return nodes


def meter_lines(inputs):
    """Charge meters on the input sources.

    Each meter mirrors its source's current into a 1 F capacitor. Integrating the source current
    with meas integ left the pin charge up to 25% off at ss, because the timepoints around the
    edge were too sparse. The meter's own charge is held to the step control's tolerance.
    """
    lines = []
    for pin in inputs:
        node = meter_node(pin)
        lines += [f"f{pin.lower()} 0 {node} {source_name(pin)} 1",
                  f"cq{pin.lower()} {node} 0 1",
                  f"rq{pin.lower()} {node} 0 1e12"]
    return lines


def pulse(first, second, start_ns=0.0, ramp=0.001):
    return f"[ {first:g} {second:g} {start_ns:g}n {ramp:g}n {ramp:g}n 1 2 ]"


def output_rises(arc, edge):
    return (arc.sense == "positive_unate") == (edge == "rise")


def measure_names(run):
    """Names of the measurements of one run."""
    names = [f"{quantity}_{run.number}_{output.lower()}" for output in run.arcs
             for quantity in ("tm", "tl", "th", "ve")]
    names += [f"qs_{run.number}", f"is_{run.number}"]
    if takes_charge(run):
        names += [f"qa_{run.number}", f"qb_{run.number}"]
    return names


def takes_charge(run):
    """Pin charge is taken at the first slew and the first load."""
    return run.slew == 0 and run.load == 0


def deck(plan_, netlist, ports):
    corner = plan_.corner
    vdd = corner.vdd
    lines = [f"Characterisation of {plan_.cell} at {corner.name}, {vdd:.2f} V, {corner.temp:g} C",
             f".lib {model_library()} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f".options {OPTIONS}",
             ""]

    # The copy, its supply, idle rails, input sources, meters and loads
    rails = supply_nodes(plan_, ports)
    nodes = []
    for port in ports:
        if port in plan_.inputs:
            nodes.append(input_node(port))
        elif port in plan_.outputs:
            nodes.append(output_node(port))
        elif port in rails:
            nodes.append(rails[port])
        else:
            known = (plan_.supply, *plan_.idle, WELL_PIN, *GROUND_PINS)
            raise ValueError(f"{plan_.cell}: port {port} is neither a signal nor one of {', '.join(known)}")
    lines.append(f"{SUPPLY} p 0 {vdd:g}")
    for pin in plan_.idle:
        lines.append(f"{source_name(pin)} {idle_node(pin)} 0 {vdd:g}")
    for pin in plan_.inputs:
        lines.append(f"{source_name(pin)} {input_node(pin)} 0 pulse(0 0 0 1p 1p 1 2)")
    lines += meter_lines(plan_.inputs)
    lines.append(f"{INSTANCE} {' '.join(nodes)} {plan_.cell}")
    for output in plan_.outputs:
        lines.append(f"{load_name(output)} {output_node(output)} 0 {plan_.loads[output][0]:g}p")
    lines += ["", ".control", "set num_threads=1", ""]

    # Leakage in every input state, at a gmin far below ngspice's 1e-12 S, whose own currents are
    # several times the cell's
    lines.append("* leakage")
    lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    for code, state in enumerate(plan_.leakage_states):
        for pin in plan_.inputs:
            level = vdd * state[pin]
            lines.append(f"alter @{source_name(pin)}[pulse] = {pulse(level, level)}")
        lines.append("op")
        lines.append(f"let leak_{code} = i({SUPPLY})")
        lines.append(f"print leak_{code}")
        for pin, name in zip(plan_.idle, idle_names(plan_, code)):
            lines += [f"let {name} = i({source_name(pin)})", f"print {name}"]
        lines.append("destroy all")
    lines.append(f"option gmin={DEFAULT_GMIN:g}")

    for run in plan_.runs:
        state = dict(run.state)
        lines += ["", f"* run {run.number}: {run.related} {run.edge}, slew {plan_.slews[run.slew]:g} ns, "
                      f"load index {run.load}, {state}"]
        first, second = (0.0, vdd) if run.edge == "rise" else (vdd, 0.0)
        for pin in plan_.inputs:
            if pin == run.related:
                wave = pulse(first, second, run.start_ns, run.ramp_ns)
            else:
                level = vdd * state.get(pin, 0)
                wave = pulse(level, level)
            lines.append(f"alter @{source_name(pin)}[pulse] = {wave}")
        for output in plan_.outputs:
            lines.append(f"alter {load_name(output)} = {plan_.loads[output][run.load]:g}p")
        lines.append(f"tran {STEP_PS}p {run.stop_ns:g}n 0 {MAX_STEP_PS}p")
        lines.append("rusage trantime")
        for output, arc in run.arcs.items():
            sense = "rise" if output_rises(arc, run.edge) else "fall"
            node = output_node(output)
            name = f"{run.number}_{output.lower()}"
            lines.append(f"meas tran tm_{name} when v({node})={vdd * 0.5:g} {sense}=last")
            lines.append(f"meas tran tl_{name} when v({node})={vdd * SLEW_LOW:g} {sense}=last")
            lines.append(f"meas tran th_{name} when v({node})={vdd * SLEW_HIGH:g} {sense}=last")
            lines.append(f"meas tran ve_{name} find v({node}) at={run.stop_ns - END_MARGIN_NS:g}n")
        lines.append(f"meas tran qs_{run.number} integ i({SUPPLY}) from={run.start_ns:g}n to={run.stop_ns:g}n")
        lines.append(f"meas tran is_{run.number} find i({SUPPLY}) at={run.start_ns / 2:g}n")
        if takes_charge(run):
            meter = meter_node(run.related)
            lines.append(f"meas tran qa_{run.number} find v({meter}) at={run.start_ns / 2:g}n")
            lines.append(f"meas tran qb_{run.number} find v({meter}) at={run.stop_ns - END_MARGIN_NS:g}n")
        lines.append("destroy all")
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)
