"""Header switch characterisation"""

import time
from dataclasses import dataclass, field
from pathlib import Path

from kimira.char import kit
from kimira.char.cells import ports
from kimira.char.deck import (DEFAULT_GMIN, EDGE_START_NS, END_MARGIN_NS, LEAKAGE_GMIN, MAX_STEP_PS, OPTIONS,
                              STEP_PS, meter_lines, meter_node, pulse, ramp_ns, source_name)
from kimira.char.settings import SPICEINIT
from kimira.char.tables import CharacterisationError
from kimira.spice import model_library, read_measures, run_ngspice

# Time (ns) that SLEEP's charge gets to settle after each ramp. The meter is also read halfway
# through it, and a charge that still moves by more than CHARGE_DRIFT between the two readings
# stops the run, because an RC extraction would need a longer wait.
SETTLE_NS = 1.0
CHARGE_DRIFT = 0.01
SUPPLY_NODE = "k"
SWITCHED_NODE = "p"
# Source of the switched rail, so that its current can be read apart from the supply's
SWITCHED_SOURCE = "vp"
SUPPLY_SOURCE = "vk"


@dataclass(frozen=True)
class Switch:
    name: str
    kit: str  # kit cell whose slew index drives the control pin
    kit_output: str = "X"
    control: str = "SLEEP"
    supply: str = "KAPWR"
    switched: str = "VPWR"
    ground: str = "VGND"

    @property
    def inputs(self):
        return (self.control,)

    @property
    def switch_function(self):
        """Liberty function under which the switched rail follows the supply."""
        return f"!{self.control}"


# SLEEP is driven by kimira__aobuf_1, an x1 buffer, so its slews are those of the kit's buf_1
SWITCHES = {name: Switch(name, "sky130_fd_sc_hd__buf_1") for name in ("kimira__hdr_1", "kimira__hdr_2")}


def switch(name):
    entry = SWITCHES.get(name)
    if entry is None:
        raise ValueError(f"no switch entry for cell {name}")
    return entry


@dataclass(frozen=True)
class Timing:
    """Edges of the control pin in the charge transient, in ns."""
    slew: float

    @property
    def ramp(self):
        return ramp_ns(self.slew)

    @property
    def rise_start(self):
        return EDGE_START_NS

    @property
    def fall_start(self):
        return self.rise_start + self.ramp + SETTLE_NS

    @property
    def stop(self):
        return self.fall_start + self.ramp + SETTLE_NS

    def readings(self):
        """Meter readings: before the rise, halfway and at the end of each settle."""
        return {"q0": self.rise_start / 2,
                "q1h": self.rise_start + self.ramp + SETTLE_NS / 2,
                "q1": self.fall_start - END_MARGIN_NS,
                "q2h": self.fall_start + self.ramp + SETTLE_NS / 2,
                "q2": self.stop - END_MARGIN_NS}


@dataclass(frozen=True)
class State:
    """One leakage state: the control level and the switched rail's level, as shares of the supply."""
    tag: str
    control: int
    switched: int
    leaks: bool  # the supply must give more than the floor


# With SLEEP high the island is off and its rail is held at 0 V, so that the figure is the switch's
# own leakage from KAPWR; with SLEEP low the rail sits at the supply, as on a live island
STATES = (State("sleep", 1, 0, True), State("awake", 0, 1, False))
# An awake switch has no path from its rails to ground in the extracted netlist (the kit's models
# have no gate current, and the well diode is not extracted), so its reading is the solver's
# residue: up to 2e-15 W of either sign on the stand-in netlists, where the source currents do
# not even sum to zero. A reading within the floor is written as 0 W, and a sleeping switch must
# leak above it, which also proves that both rails reach the channel.
LEAKAGE_FLOOR_W = 1e-13


@dataclass
class SwitchResult:
    cell: str
    corner: object
    slews: list  # ns, the kit's index, for the library's templates
    loads: list  # pF, the kit's index, for the library's templates
    slew: float  # ns, of the control pin's edges in the charge transient
    capacitance: dict  # pin -> (rise, fall) in pF
    leakage: list  # (state, nW)
    ports: tuple  # port order of the netlist's subcircuit
    notes: list = field(default_factory=list)


def index(entry, corner):
    """The kit's slews and loads, and the middle slew that the charge transient uses."""
    slews, loads = kit.index(corner.name, entry.kit, [entry.kit_output])
    return slews, loads[entry.kit_output], slews[len(slews) // 2]


def nodes(entry, port_names):
    found = []
    for port in port_names:
        if port == entry.control:
            found.append(f"i{port.lower()}")
        elif port in (entry.supply, "VPB"):
            found.append(SUPPLY_NODE)
        elif port == entry.switched:
            found.append(SWITCHED_NODE)
        elif port in (entry.ground, "VNB"):
            found.append("0")
        else:
            raise ValueError(f"{entry.name}: port {port} has no place in the switch deck")
    missing = {entry.control, entry.supply, entry.switched} - set(port_names)
    if missing:
        raise ValueError(f"{entry.name}: the subcircuit has no {', '.join(sorted(missing))}")
    return found


def leakage_names(state):
    return [f"lk_{state.tag}_{SUPPLY_SOURCE}", f"lk_{state.tag}_{SWITCHED_SOURCE}"]


def measure_names(timing):
    names = [name for state in STATES for name in leakage_names(state)]
    return names + list(timing.readings())


def deck(entry, corner, netlist, port_names, timing):
    vdd = corner.vdd
    control = entry.control
    source = source_name(control)
    lines = [f"Characterisation of {entry.name} at {corner.name}, {vdd:.2f} V, {corner.temp:g} C",
             f".lib {model_library()} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f".options {OPTIONS}",
             "",
             f"{SUPPLY_SOURCE} {SUPPLY_NODE} 0 {vdd:g}",
             f"{SWITCHED_SOURCE} {SWITCHED_NODE} 0 {vdd:g}",
             f"{source} i{control.lower()} 0 pulse(0 0 0 1p 1p 1 2)"]
    lines += meter_lines(entry.inputs)
    lines += [f"x0 {' '.join(nodes(entry, port_names))} {entry.name}", "", ".control", "set num_threads=1", ""]

    # Leakage at a gmin far below ngspice's default, as for the other cells
    lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    for state in STATES:
        level = vdd * state.control
        lines += [f"* leakage with {control} at {level:g} V and {entry.switched} at {vdd * state.switched:g} V",
                  f"alter @{source}[pulse] = {pulse(level, level)}",
                  f"alter {SWITCHED_SOURCE} dc = {vdd * state.switched:g}",
                  "op"]
        for name, current in zip(leakage_names(state), (SUPPLY_SOURCE, SWITCHED_SOURCE)):
            lines += [f"let {name} = i({current})", f"print {name}"]
        lines.append("destroy all")
    lines += [f"option gmin={DEFAULT_GMIN:g}", f"alter {SWITCHED_SOURCE} dc = {vdd:g}", ""]

    # Charge on the control pin over one rise and one fall, with both rails at the supply
    width = timing.fall_start - timing.rise_start - timing.ramp
    lines += [f"* {control} up and down at a slew of {timing.slew:g} ns",
              f"alter @{source}[pulse] = [ 0 {vdd:g} {timing.rise_start:g}n {timing.ramp:g}n {timing.ramp:g}n "
              f"{width:g}n 1 ]",
              f"tran {STEP_PS}p {timing.stop:g}n 0 {MAX_STEP_PS}p"]
    for name, time_ns in timing.readings().items():
        lines.append(f"meas tran {name} find v({meter_node(control)}) at={time_ns:g}n")
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def charge_figures(entry, corner, values, where):
    """Rise and fall capacitance (pF) of the control pin, as charge over swing."""
    rise = values["q1"] - values["q0"]
    fall = values["q2"] - values["q1"]
    for edge, charge, half, end in (("rise", rise, "q1h", "q1"), ("fall", fall, "q2h", "q2")):
        if charge == 0:
            raise CharacterisationError(f"{where}: {entry.control} takes no charge on its {edge}")
        drift = abs(values[end] - values[half])
        if drift > CHARGE_DRIFT * abs(charge):
            raise CharacterisationError(f"{where}: the charge of the {edge} still moves by {drift / abs(charge):.1%} "
                                        f"in the last {SETTLE_NS / 2:g} ns")
    if (rise > 0) == (fall > 0):
        raise CharacterisationError(f"{where}: the rise and the fall of {entry.control} move charge the same way "
                                    f"({rise:.4g} and {fall:.4g} C)")
    return {entry.control: (abs(rise) / corner.vdd * 1e12, abs(fall) / corner.vdd * 1e12)}


def leakage_figures(entry, corner, values, where):
    """Power (nW) that leaves the supplies in each state of the control pin, and a note for each zeroed one."""
    found = []
    notes = []
    for state in STATES:
        supply, switched = (values[name] for name in leakage_names(state))
        # A source's current is positive into its positive node, so a supply that feeds the cell reads below 0
        power = -(supply * corner.vdd + switched * corner.vdd * state.switched)
        label = f"{where}: with {entry.control} at {state.control}"
        if power < -LEAKAGE_FLOOR_W:
            raise CharacterisationError(f"{label}, {-power:.3g} W flows into the supplies")
        if power <= LEAKAGE_FLOOR_W:
            if state.leaks:
                raise CharacterisationError(f"{label}, the supplies give {power:.3g} W, not above the floor of "
                                            f"{LEAKAGE_FLOOR_W:g} W")
            notes.append(f"{label}, the supplies give {power:.3g} W, within the floor of {LEAKAGE_FLOOR_W:g} W, "
                         f"so the state is written as 0")
            power = 0.0
        found.append(({entry.control: state.control}, power * 1e9))
    return found, notes


def reduce(entry, corner, port_names, slews, loads, timing, text, source):
    where = f"{entry.name} at {corner.name}"
    try:
        values = read_measures(text, measure_names(timing), source)
    except ValueError as error:
        raise CharacterisationError(f"{where}: {error}") from None
    leakage, notes = leakage_figures(entry, corner, values, where)
    return SwitchResult(entry.name, corner, list(slews), list(loads), timing.slew,
                        charge_figures(entry, corner, values, where), leakage, tuple(port_names), notes)


def characterise(name, corner, netlist, run_dir):
    """One ngspice run of one switch at one corner, in its own folder."""
    started = time.monotonic()
    entry = switch(name)
    slews, loads, slew = index(entry, corner)
    timing = Timing(slew)
    port_names = ports(netlist, name)
    text = deck(entry, corner, Path(netlist).resolve(), port_names, timing)
    folder = Path(run_dir) / name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"{name} at {corner.name}: leakage in {len(STATES)} states and one charge transient", flush=True)
    output = run_ngspice(text, folder, "char")
    result = reduce(entry, corner, port_names, slews, loads, timing, output, str(folder / "char.log"))
    for note in result.notes:
        print(note, flush=True)
    print(f"{name} at {corner.name}: done in {time.monotonic() - started:.1f} s", flush=True)
    return result
