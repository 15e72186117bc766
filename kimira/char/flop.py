"""Flip-flop characterisation"""

from dataclasses import dataclass, field
from pathlib import Path

from kimira.char import kit
from kimira.char.cells import ports
from kimira.char.deck import OPTIONS, SLEW_HIGH, SLEW_LOW, ramp_ns
from kimira.char.settings import SPICEINIT
from kimira.char.tables import SETTLE_MARGIN, CharacterisationError
from kimira.spice import Session, model_library, read_outcomes

# Every trial first stores its starting value with a clock pulse of fast edges, because the
# latches have no DC state of their own. The pulse lasts until Q has settled on its load, the
# presets follow once the flop has settled after the pulse's fall, and the trial's own edges once
# it has settled again after the presets.
FAST_NS = 0.02
INIT_RISE_NS = 0.05
INIT_HIGH_NS = 0.95
INIT_SETTLE = 1.5
# Each of the two waits is this share of the corner's own time: the kit flop's CLK-to-Q delay plus
# slew at its smallest slew and load (0.293 ns at tt, 0.607 ns at ss), so the trial's edges come
# 0.73 ns after the pulse's fall at tt and 1.52 ns at ss. At ss they need 0.8 ns before Q's rise
# transition and D's capacitance hold, and 1.5 ns before the CLK-to-Q delay comes within 0.5 ps of
# its value at 4 ns.
WAIT_SHARE = 1.25
STEP_PS = 5
MAX_STEP_PS = 300
END_MARGIN_NS = 0.001
# A trial that stores a value passes only within 1% of the CLK-to-Q delay of a relaxed trial
PUSH_OUT = 0.01
# Half width (ns) of the bracket around a neighbour's result, and its growth with the slew step
NARROW_NS = 0.25
NARROW_PER_SLEW = 0.25
# One trial a round, at the middle of the bracket. Each trial is a transient of one copy, and
# 8 copies in one transient cost as much as 11 to 26 one-copy transients, so 8 offsets a round
# would buy nothing and take 2.7 times the trials of a bisection to the same resolution
OFFSETS = 1
RESOLUTION_NS = 0.001
LEAST_ROUNDS = 3
# The searches only decide pass or fail and a push-out of 1%, so they keep reltol and take a looser
# trtol: a trial took 0.12 s instead of 0.19 s, and its Q crossing moved by 0.05 ps. At reltol 1e-3
# the crossing moved by 2.9 ps, as much as the push-out, and the tables came out erratic
SEARCH_OPTIONS = "reltol=1e-4 trtol=1"
# Share of the kit's slowest delay plus slew that Q gets to settle in a delay trial: at 1 the
# largest load at tt left Q at 1.57 V of 1.8 V
DELAY_SETTLE = 2.0
# Load (index into the kit's Q loads) of every constraint trial
CONSTRAINT_LOAD = 2
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12
# Leakage is averaged over the second half of a 50 us rest, since floating inner nodes drift for
# microseconds: a 3 us rest read 1.7 times the final figure, 30 us 1.06 times and 100 us 1.02 times
LEAKAGE_NS = 50000.0
LEAKAGE_STEP_PS = 1e6
# The meters' 1 mF and 1 ohm keep the charge of a trial, while a pin's DC leakage gives an offset of
# picovolts that a larger resistor would raise far above the charge
METER_FARAD = 1e-3
METER_OHM = 1


@dataclass(frozen=True)
class Flop:
    name: str
    kit: str
    save: str = ""  # pin that holds the internal clock low, if any
    backup: str = ""  # always-on supply pin, if any
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"

    @property
    def inputs(self):
        return tuple(pin for pin in (self.clock, self.data, self.save) if pin)

    @property
    def clocked_on(self):
        return f"{self.clock}&!{self.save}" if self.save else self.clock


FLOPS = {"kimira__rdfxtp_1": Flop("kimira__rdfxtp_1", "sky130_fd_sc_hd__dfxtp_1", save="SAVE", backup="KAPWR")}
KIT_FLOPS = {"sky130_fd_sc_hd__dfxtp_1": Flop("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_1")}


def flop(name):
    entry = FLOPS.get(name) or KIT_FLOPS.get(name)
    if entry is None:
        raise ValueError(f"no flip-flop entry for cell {name}")
    return entry


@dataclass(frozen=True)
class Index:
    slews: list  # ns, of CLK (and SAVE) for the delay tables
    loads: list  # pF on Q
    related: list  # ns, CLK slews of the constraint tables
    constrained: list  # ns, slews of the constrained pin
    pulse: list  # ns, CLK slews of the pulse-width tables
    settle: list  # ns, for each delay slew: the kit's slowest CLK-to-Q delay plus slew at the largest load
    constraint_settle: list  # ns, the same at the load of the constraint trials
    load_settle: list  # ns, for each load: the kit's slowest delay plus slew at the smallest slew

    @property
    def wide(self):
        """Offsets (ns) of the wide bracket, which must hold every edge of the slowest slews."""
        largest = max(self.related + self.constrained)
        return (-1.0 - largest / 2, 1.0 + largest)

    @property
    def wide_pulse(self):
        return (0.0, 1.0 + 1.2 * max(self.pulse))


# Constraint tables: the Liberty group, the table, the moving pin and its edge, and what a pass is
@dataclass(frozen=True)
class Table:
    name: str
    pin: str
    timing_type: str
    constraint: str  # rise_constraint or fall_constraint
    edge: str  # edge of the moving pin
    stores: bool  # a pass stores the new value; otherwise Q must keep its old one
    before: bool  # the moving edge comes before the CLK edge by the offset
    clock_edge: str  # the CLK edge that the offset is taken from
    starts: tuple  # starting values of Q to try; the worst one is kept


def tables_of(entry):
    clock, data, save = entry.clock, entry.data, entry.save
    found = [Table("setup_rise", data, "setup_rising", "rise_constraint", "rise", True, True, "rise", (0,)),
             Table("setup_fall", data, "setup_rising", "fall_constraint", "fall", True, True, "rise", (1,)),
             Table("hold_rise", data, "hold_rising", "rise_constraint", "rise", True, False, "rise", (1,)),
             Table("hold_fall", data, "hold_rising", "fall_constraint", "fall", True, False, "rise", (0,))]
    if save:
        # A rising SAVE must block the edge it precedes and let through the one it follows. A
        # falling SAVE is released before the next rising CLK edge and after the falling edge
        # that launched it, so a late release cannot move the capture past the data's hold.
        found += [Table("save_setup_rise", save, "setup_rising", "rise_constraint", "rise", False, True, "rise",
                        (0, 1)),
                  Table("save_hold_rise", save, "hold_rising", "rise_constraint", "rise", True, False, "rise", (0, 1)),
                  Table("save_setup_fall", save, "setup_rising", "fall_constraint", "fall", True, True, "rise",
                        (0, 1)),
                  Table("save_hold_fall", save, "hold_falling", "fall_constraint", "fall", False, False, "fall",
                        (0, 1))]
    found += [Table("pulse_high", clock, "min_pulse_width", "rise_constraint", "fall", True, False, "rise", (0, 1)),
              Table("pulse_low", clock, "min_pulse_width", "fall_constraint", "rise", True, False, "fall", (0, 1))]
    return found


@dataclass
class Trial:
    """One transient of the single copy."""
    number: int
    waves: dict  # pin -> Wave, in shares of the supply
    load: float  # pF
    stop_ns: float
    start: int  # Q before the trial's own edges
    stores: bool  # whether Q should take the other value
    reference_ns: float = None  # 50% time of the storing edge, for the delay
    energy: tuple = ()  # windows (from_ns, to_ns) of supply energy
    charge: tuple = ()  # (pin, times in ns) at which its meter is read
    leakage: bool = False
    offset: float = None  # ns, of a constraint trial
    fall_ns: float = 0.0  # end of the first CLK pulse
    preset_ns: float = 0.0
    begin_ns: float = 0.0  # start of the trial's own edges


@dataclass
class Outcome:
    passed: bool
    delay_ns: float = None
    why: str = ""


class Wave:
    """A source level made of ramps that add up, so that a pulse shorter than its edges stays a triangle."""

    def __init__(self, level):
        self.level = level
        self.ramps = []  # (start ns, end ns, change)

    def at(self, time_ns):
        level = self.level
        for begin, end, change in self.ramps:
            level += change * min(max((time_ns - begin) / (end - begin), 0.0), 1.0)
        return level

    def times(self):
        return sorted({0.0} | {time_ns for begin, end, _ in self.ramps for time_ns in (begin, end)})

    def last(self):
        return max((end for _, end, _ in self.ramps), default=0.0)

    def pwl(self, vdd):
        # Drop a point that prints at the time of the one before, since ngspice needs rising times
        points = []
        for time_ns in self.times():
            text = f"{time_ns:.6g}n"
            if not points or points[-1][0] != text:
                points.append((text, f"{self.at(time_ns) * vdd:.6g}"))
        return "[ " + " ".join(f"{time_text} {level}" for time_text, level in points) + " ]"


def edge(wave, time_ns, slew_ns, first, second):
    """Add a ramp whose 50% point is at time_ns."""
    ramp = ramp_ns(slew_ns) if slew_ns > 0 else FAST_NS
    wave.ramps.append((time_ns - ramp / 2, time_ns + ramp / 2, second - first))


class Builder:
    """Trials of one flop at one corner."""

    def __init__(self, entry, corner, index):
        self.entry = entry
        self.corner = corner
        self.index = index
        self.count = 0

    def new(self, start, clock_high, data, save, load, stores, settle_ns):
        """The common start of every trial: Q stored at start, then CLK, D and SAVE at their presets."""
        self.count += 1
        loads = self.index.loads
        nearest = min(range(len(loads)), key=lambda i: abs(loads[i] - load))
        fall = INIT_RISE_NS + max(INIT_HIGH_NS, INIT_SETTLE * self.index.load_settle[nearest])
        wait = self.wait_ns()
        preset = fall + wait
        clock = Wave(0)
        edge(clock, INIT_RISE_NS, 0, 0, 1)
        if not clock_high:
            edge(clock, fall, 0, 1, 0)
        waves = {self.entry.clock: clock, self.entry.data: Wave(start)}
        if data != start:
            edge(waves[self.entry.data], preset, 0, start, data)
        if self.entry.save:
            waves[self.entry.save] = Wave(0)
            if save:
                edge(waves[self.entry.save], preset - 0.1, 0, 0, 1)
        return Trial(self.count, waves, load, settle_ns, start, stores, fall_ns=fall, preset_ns=preset,
                     begin_ns=preset + wait)

    def wait_ns(self):
        """Time (ns) that the flop gets to settle after the first pulse falls, and again after the presets."""
        return WAIT_SHARE * self.index.load_settle[0]

    def finish(self, trial, settle_ns):
        trial.stop_ns = max(wave.last() for wave in trial.waves.values()) + settle_ns
        return trial

    def constraint(self, table, related_slew, constrained_slew, offset, start):
        """One trial of a constraint table at one offset, or pulse width, in ns."""
        trial = self.constraint_trial(table, related_slew, constrained_slew, offset, start)
        trial.offset = offset
        return trial

    def constraint_trial(self, table, related_slew, constrained_slew, offset, start):
        entry = self.entry
        settle = self.settle(related_slew)
        load = self.index.loads[CONSTRAINT_LOAD]
        related_ramp = ramp_ns(related_slew)
        new = 1 - start
        if table.pin == entry.clock:
            # Pulse width between the 50% points of two CLK edges
            high = table.name == "pulse_high"
            trial = self.new(start, not high, new, 0, load, True, settle)
            clock = trial.waves[entry.clock]
            first = trial.begin_ns + related_ramp / 2
            edge(clock, first, related_slew, 0 if high else 1, 1 if high else 0)
            edge(clock, first + offset, related_slew, 1 if high else 0, 0 if high else 1)
            trial.reference_ns = first if high else first + offset
            return self.finish(trial, settle)

        moving_ramp = ramp_ns(constrained_slew)
        lead = max(offset if table.before else -offset, 0) + moving_ramp / 2

        def times(trial):
            clock_time = trial.begin_ns + max(lead, related_ramp / 2)
            return clock_time, (clock_time - offset if table.before else clock_time + offset)

        if table.pin == entry.data:
            # Setup trials move the data to the value to store, hold trials away from it
            preset = start if table.before else new
            trial = self.new(start, False, preset, 0, load, True, settle)
            clock_time, moving_time = times(trial)
            edge(trial.waves[entry.data], moving_time, constrained_slew, preset, 1 - preset)
        elif table.edge == "rise":
            trial = self.new(start, False, new, 0, load, table.stores, settle)
            clock_time, moving_time = times(trial)
            edge(trial.waves[entry.save], moving_time, constrained_slew, 0, 1)
        else:
            falling_clock = table.clock_edge == "fall"
            trial = self.new(start, falling_clock, new, 1, load, table.stores, settle)
            clock_time, moving_time = times(trial)
            edge(trial.waves[entry.save], moving_time, constrained_slew, 1, 0)
        clock = trial.waves[entry.clock]
        if table.clock_edge == "rise":
            edge(clock, clock_time, related_slew, 0, 1)
            trial.reference_ns = clock_time
        else:
            edge(clock, clock_time, related_slew, 1, 0)
        return self.finish(trial, settle)

    def settle(self, related_slew):
        """Time for Q to settle after the last edge: twice the kit's bound at the nearest delay slew."""
        slews = self.index.slews
        nearest = min(range(len(slews)), key=lambda i: abs(slews[i] - related_slew))
        return 2 * self.index.constraint_settle[nearest] + ramp_ns(related_slew)

    def delay(self, pin, slew_index, load_index, start):
        """CLK or SAVE edge that stores the other value into Q, for the delay tables."""
        entry = self.entry
        slew = self.index.slews[slew_index]
        settle = DELAY_SETTLE * self.index.settle[slew_index]
        new = 1 - start
        ramp = ramp_ns(slew)
        if pin == entry.clock:
            trial = self.new(start, False, new, 0, self.index.loads[load_index], True, settle)
            time_ns = trial.begin_ns + ramp / 2
            edge(trial.waves[entry.clock], time_ns, slew, 0, 1)
        else:
            trial = self.new(start, True, start, 0, self.index.loads[load_index], True, settle)
            time_ns = trial.begin_ns + ramp / 2
            # SAVE closes the slave while CLK is high, the data moves, and SAVE's release stores it
            edge(trial.waves[entry.save], trial.fall_ns, 0, 0, 1)
            edge(trial.waves[entry.data], trial.preset_ns, 0, start, new)
            edge(trial.waves[entry.save], time_ns, slew, 1, 0)
        trial.reference_ns = time_ns
        trial.energy = ((time_ns - ramp / 2, None),)
        return self.finish(trial, settle)

    def pin_energy(self, pin, slew_index):
        """A rise and then a fall of one input that leave Q unchanged, with CLK low."""
        entry = self.entry
        slew = self.index.slews[slew_index]
        settle = self.index.settle[slew_index]
        ramp = ramp_ns(slew)
        trial = self.new(0, False, 0, 0, self.index.loads[0], False, settle)
        rise_time = trial.begin_ns + ramp / 2
        fall_time = rise_time + ramp + settle
        edge(trial.waves[pin], rise_time, slew, 0, 1)
        edge(trial.waves[pin], fall_time, slew, 1, 0)
        trial = self.finish(trial, settle)
        trial.stores = None
        trial.energy = ((rise_time - ramp / 2, fall_time - ramp / 2), (fall_time - ramp / 2, None))
        trial.charge = (pin, (rise_time - ramp / 2, fall_time - ramp / 2))
        return trial

    def leakage(self, state):
        """Inputs and Q held in one state long enough for every current but leakage to die away."""
        entry = self.entry
        clock_high = bool(state[entry.clock])
        trial = self.new(state[entry.output], clock_high, state[entry.data], state.get(entry.save, 0) if entry.save
                         else 0, self.index.loads[0], None, LEAKAGE_NS)
        trial = self.finish(trial, LEAKAGE_NS)
        trial.leakage = True
        return trial


# Searches
@dataclass
class Search:
    table: Table
    point: tuple  # (related index, constrained index)
    start: int
    low: float
    high: float
    rounds: int
    narrow: bool
    reference: float = None  # CLK-to-Q delay of a relaxed trial, ns
    pass_above: bool = True  # larger offsets pass
    round: int = 0
    done: bool = False
    samples: list = field(default_factory=list)  # (offset, passed)


def rounds_for(width_ns):
    """Rounds of 8 offsets that bring a bracket to the resolution, and never fewer than LEAST_ROUNDS."""
    rounds = LEAST_ROUNDS
    while width_ns / (OFFSETS + 1) ** rounds > RESOLUTION_NS:
        rounds += 1
    return rounds


def offsets(low, high, ends):
    step = (high - low) / (OFFSETS + 1)
    inner = [low + step * k for k in range(1, OFFSETS + 1)]
    return [low] + inner + [high] if ends else inner


def narrow(outcomes, pass_above=True):
    """The new bracket from one round's outcomes, as (low, high) with high the passing side.

    With pass_above, larger offsets pass. The bracket closes on the largest failing
    offset, so a second flip deeper in the failing side cannot hide a failure.
    """
    ordered = sorted(outcomes, reverse=not pass_above)
    failing = [offset for offset, passed in ordered if not passed]
    passing = [offset for offset, passed in ordered if passed]
    if not failing or not passing:
        return None
    worst = failing[-1]
    above = [offset for offset, passed in ordered if passed and (offset > worst if pass_above else offset < worst)]
    if not above:
        return None
    return worst, above[0]


def point_label(entry, corner, table, point, index):
    related = index.pulse[point[0]] if table.pin == entry.clock else index.related[point[0]]
    text = f"{entry.name} at {corner.name}, {table.name}, CLK slew {related:g} ns"
    if table.pin != entry.clock:
        text += f", {table.pin} slew {index.constrained[point[1]]:g} ns"
    return text


# Measurements
def ns(time_ns):
    """A time for a deck line, to nine digits, so that a measure 1 ps before the end of a 50 us leakage
    trial stays inside it."""
    return f"{time_ns:.9g}n"


def measure_lines(trial, entry, vdd):
    output = "oq"
    tag = trial.number
    half = vdd / 2
    lines = [f"meas tran ve_{tag} find v({output}) at={ns(trial.stop_ns - END_MARGIN_NS)}"]
    if trial.leakage:
        window = f"from={ns(trial.stop_ns / 2)} to={ns(trial.stop_ns - END_MARGIN_NS)}"
        for source in sources(entry):
            lines.append(f"meas tran lk_{source}_{tag} avg i({source}) {window}")
        return lines
    begin = trial.begin_ns
    lines += [f"meas tran hi_{tag} max v({output}) from={ns(begin)} to={ns(trial.stop_ns - END_MARGIN_NS)}",
              f"meas tran lo_{tag} min v({output}) from={ns(begin)} to={ns(trial.stop_ns - END_MARGIN_NS)}",
              f"meas tran tr_{tag} when v({output})={half:g} rise=1 from={ns(begin)}",
              f"meas tran tf_{tag} when v({output})={half:g} fall=1 from={ns(begin)}"]
    if trial.reference_ns is not None and trial.energy:
        lines += [f"meas tran tl_{tag} when v({output})={vdd * SLEW_LOW:g} cross=last",
                  f"meas tran th_{tag} when v({output})={vdd * SLEW_HIGH:g} cross=last"]
    for number, (begin, end) in enumerate(trial.energy):
        end = trial.stop_ns - END_MARGIN_NS if end is None else end
        for source in supplies(entry):
            lines.append(f"meas tran e{number}_{source}_{tag} integ i({source}) from={ns(begin)} to={ns(end)}")
    if trial.charge:
        pin, times = trial.charge
        for number, time_ns in enumerate(times + (trial.stop_ns - END_MARGIN_NS,)):
            lines.append(f"meas tran c{number}_{tag} find v(q{pin.lower()}) at={ns(time_ns)}")
    return lines


def supplies(entry):
    return ["vs", "vk"] if entry.backup else ["vs"]


def sources(entry):
    return supplies(entry) + [f"v{pin.lower()}" for pin in entry.inputs]


def measure_names(trial, entry):
    return [line.split()[2] for line in measure_lines(trial, entry, 1.0)]


def trial_lines(trial, entry, vdd):
    lines = [f"* trial {trial.number}"]
    for pin in entry.inputs:
        lines.append(f"alter @v{pin.lower()}[pwl] = {trial.waves[pin].pwl(vdd)}")
    lines.append(f"alter cq = {trial.load:g}p")
    lines.append(f"tran {STEP_PS}p {ns(trial.stop_ns)} 0 {LEAKAGE_STEP_PS if trial.leakage else MAX_STEP_PS:g}p")
    lines += measure_lines(trial, entry, vdd)
    lines.append("destroy all")
    return lines


def judge(trial, values, vdd, reference=None):
    """Whether Q did what the trial expects: store the other value cleanly, or keep its own."""
    tag = trial.number
    end = values[f"ve_{tag}"]
    rising, falling = values[f"tr_{tag}"], values[f"tf_{tag}"]
    new = 1 - trial.start
    if not trial.stores:
        # Past half swing is a glitch, whatever Q does afterwards
        if rising is not None or falling is not None:
            return Outcome(False, why="Q crossed half swing")
        if abs(end - trial.start * vdd) > SETTLE_MARGIN * vdd:
            return Outcome(False, why=f"Q ends at {end:.3f} V")
        return Outcome(True)
    toward, away = (rising, falling) if new else (falling, rising)
    if abs(end - new * vdd) > SETTLE_MARGIN * vdd:
        return Outcome(False, why=f"Q ends at {end:.3f} V")
    if toward is None:
        return Outcome(False, why="Q never crossed half swing")
    if away is not None:
        return Outcome(False, why="Q crossed half swing twice")
    delay = toward * 1e9 - trial.reference_ns
    if reference is not None and delay > reference * (1 + PUSH_OUT):
        return Outcome(False, delay, why=f"CLK to Q {delay:.4f} ns against {reference:.4f} ns relaxed")
    return Outcome(True, delay)


# Deck
def deck(entry, corner, netlist, ports):
    vdd = corner.vdd
    nodes = []
    for port in ports:
        if port in entry.inputs:
            nodes.append(f"i{port.lower()}")
        elif port == entry.output:
            nodes.append("oq")
        elif port == "VPWR":
            nodes.append("p")
        elif port == entry.backup or (port == "VPB" and entry.backup):
            nodes.append("k")
        elif port == "VPB":
            nodes.append("p")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            raise ValueError(f"{entry.name}: port {port} has no place in the deck")
    lines = [f"Characterisation of {entry.name} at {corner.name}, {vdd:.2f} V, {corner.temp:g} C",
             f".lib {model_library()} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f".options {OPTIONS}",
             f"vs p 0 {vdd:g}"]
    if entry.backup:
        lines.append(f"vk k 0 {vdd:g}")
    for pin in entry.inputs:
        name = pin.lower()
        lines += [f"v{name} i{name} 0 pwl(0 0 1 0)",
                  f"f{name} 0 q{name} v{name} 1",
                  f"cq{name} q{name} 0 {METER_FARAD:g}",
                  f"rq{name} q{name} 0 {METER_OHM:g}"]
    lines.append(f"x0 {' '.join(nodes)} {entry.name}")
    lines += ["cq oq 0 1f", ".end", ""]
    return "\n".join(lines)


# Results
@dataclass
class FlopResult:
    cell: str
    corner: object
    index: Index
    delays: dict  # (pin, Q edge) -> {"delay", "slew", "energy"} 7 by 7 lists
    constraints: dict  # table name -> 3 by 3 (or 3) list of ns
    capacitance: dict  # pin -> (rise, fall) pF
    pin_energy: dict  # pin -> (rise list, fall list) pJ over the slews
    leakage: list  # (state, nW)
    trials: int = 0
    notes: list = field(default_factory=list)


def run_energy(trial, values, entry, window, vdd):
    """Supply energy (pJ) in one window.

    Leakage is not taken off, because at under 100 pW it adds less than 1e-3 fJ to a window.
    """
    return sum(-vdd * values[f"e{window}_{source}_{trial.number}"] for source in supplies(entry)) * 1e12


class Characteriser:
    """Every table of one flop at one corner, through one ngspice session."""

    def __init__(self, entry, corner, index, session, log=print):
        self.entry = entry
        self.corner = corner
        self.index = index
        self.session = session
        self.builder = Builder(entry, corner, index)
        self.log = log
        self.trials = 0
        self.notes = []

    def simulate(self, trials):
        """Run trials in one batch and return every measure, with None for a failed one."""
        vdd = self.corner.vdd
        lines = []
        names = []
        for trial in trials:
            lines += trial_lines(trial, self.entry, vdd)
            names += measure_names(trial, self.entry)
        output = self.session.command(lines)
        self.trials += len(trials)
        try:
            # Only the crossings of Q may be absent, when Q does not move
            crossings = {name for name in names if name.startswith(("tr_", "tf_"))}
            return read_outcomes(output, names, f"{self.entry.name} at {self.corner.name}", crossings)
        except ValueError as error:
            raise CharacterisationError(str(error)) from None

    def required(self, values, name, where):
        value = values[name]
        if value is None:
            raise CharacterisationError(f"{where}: measurement {name} failed")
        return value

    # Delay tables
    def delay_tables(self, pin):
        entry, index, vdd = self.entry, self.index, self.corner.vdd
        trials = {}
        for slew_index in range(len(index.slews)):
            for load_index in range(len(index.loads)):
                for start in (0, 1):
                    trials[(slew_index, load_index, start)] = self.builder.delay(pin, slew_index, load_index, start)
        values = self.simulate(list(trials.values()))
        tables = {}
        for (slew_index, load_index, start), trial in trials.items():
            where = (f"{entry.name} at {self.corner.name}, {pin} to {entry.output}, slew {index.slews[slew_index]:g}"
                     f" ns, load {index.loads[load_index]:g} pF, Q from {start}")
            outcome = judge(trial, values, vdd)
            if not outcome.passed:
                raise CharacterisationError(f"{where}: {outcome.why}")
            low = self.required(values, f"tl_{trial.number}", where)
            high = self.required(values, f"th_{trial.number}", where)
            rises = start == 0
            slew = (high - low if rises else low - high) * 1e9
            if slew <= 0:
                raise CharacterisationError(f"{where}: the {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} crossings are out "
                                            f"of order")
            energy = run_energy(trial, values, entry, 0, vdd)
            if rises:
                energy -= trial.load * 1e-12 * values[f"ve_{trial.number}"] * vdd * 1e12
            edge_name = "rise" if rises else "fall"
            table = tables.setdefault(edge_name, {"delay": blank(index), "slew": blank(index),
                                                  "energy": blank(index)})
            table["delay"][slew_index][load_index] = outcome.delay_ns
            table["slew"][slew_index][load_index] = slew
            table["energy"][slew_index][load_index] = energy
        return tables

    # Input energy and capacitance
    def pin_figures(self):
        entry, index, vdd = self.entry, self.index, self.corner.vdd
        trials = {(pin, slew_index): self.builder.pin_energy(pin, slew_index)
                  for pin in entry.inputs for slew_index in range(len(index.slews))}
        values = self.simulate(list(trials.values()))
        energy = {}
        capacitance = {}
        for (pin, slew_index), trial in trials.items():
            where = f"{entry.name} at {self.corner.name}, {pin} at slew {index.slews[slew_index]:g} ns"
            end = values[f"ve_{trial.number}"]
            if abs(end) > SETTLE_MARGIN * vdd or values[f"hi_{trial.number}"] > vdd / 2:
                raise CharacterisationError(f"{where}: Q moved while only {pin} did")
            rise = run_energy(trial, values, entry, 0, vdd)
            fall = run_energy(trial, values, entry, 1, vdd)
            pair = energy.setdefault(pin, ([], []))
            pair[0].append(rise)
            pair[1].append(fall)
            if slew_index == 0:
                readings = [self.required(values, f"c{number}_{trial.number}", where) for number in range(3)]
                capacitance[pin] = (abs(readings[1] - readings[0]) * METER_FARAD / vdd * 1e12,
                                    abs(readings[2] - readings[1]) * METER_FARAD / vdd * 1e12)
        return energy, capacitance

    # Leakage
    def leakage(self):
        entry, vdd = self.entry, self.corner.vdd
        names = [entry.clock, entry.data] + ([entry.save] if entry.save else []) + [entry.output]
        states = [dict(zip(names, (code >> shift & 1 for shift in reversed(range(len(names))))))
                  for code in range(2 ** len(names))]
        trials = [self.builder.leakage(state) for state in states]
        self.session.command([f"option gmin={LEAKAGE_GMIN:g}"])
        values = self.simulate(trials)
        self.session.command([f"option gmin={DEFAULT_GMIN:g}"])
        found = []
        for state, trial in zip(states, trials):
            where = f"{entry.name} at {self.corner.name}, leakage state {state}"
            end = values[f"ve_{trial.number}"]
            if abs(end - state[entry.output] * vdd) > SETTLE_MARGIN * vdd:
                raise CharacterisationError(f"{where}: Q ends at {end:.3f} V")
            power = 0.0
            for source in sources(entry):
                current = self.required(values, f"lk_{source}_{trial.number}", where)
                level = vdd if source in supplies(entry) else vdd * state[source[1:].upper()]
                power += -current * level
            if power <= 0:
                raise CharacterisationError(f"{where}: {power:.3g} W does not flow out of the supplies")
            found.append((state, power * 1e9))
        return found

    # Constraints
    def references(self, searches):
        """CLK-to-Q delay of each storing search at its relaxed end."""
        storing = [search for search in searches if search.table.stores]
        trials = [self.trial(search, self.wide(search.table)[1 if search.pass_above else 0]) for search in storing]
        values = self.simulate(trials)
        for search, trial in zip(storing, trials):
            outcome = judge(trial, values, self.corner.vdd)
            if not outcome.passed:
                raise CharacterisationError(f"{self.label(search)}: the relaxed trial fails ({outcome.why})")
            search.reference = outcome.delay_ns

    def trial(self, search, offset):
        table = search.table
        related, constrained = self.slews(search)
        return self.builder.constraint(table, related, constrained, offset, search.start)

    def slews(self, search):
        if search.table.pin == self.entry.clock:
            return self.index.pulse[search.point[0]], 0.0
        return self.index.related[search.point[0]], self.index.constrained[search.point[1]]

    def slew_step(self, table, point, neighbour):
        """Largest change of slew (ns) between a point and its neighbour."""
        if table.pin == self.entry.clock:
            return abs(self.index.pulse[point[0]] - self.index.pulse[neighbour[0]])
        return max(abs(self.index.related[point[0]] - self.index.related[neighbour[0]]),
                   abs(self.index.constrained[point[1]] - self.index.constrained[neighbour[1]]))

    def wide(self, table):
        return self.index.wide_pulse if table.pin == self.entry.clock else self.index.wide

    def label(self, search):
        return point_label(self.entry, self.corner, search.table, search.point, self.index)

    def run_searches(self, searches):
        """Advance every search round by round, all of one round in one batch."""
        self.session.command([f"option {SEARCH_OPTIONS}"])
        try:
            self.advance(searches)
        finally:
            self.session.command([f"option {OPTIONS.replace('klu ', '')}"])

    def advance(self, searches):
        self.references(searches)
        while True:
            active = [search for search in searches if not search.done]
            if not active:
                return
            batch = []
            for search in active:
                ends = search.round == 0
                for offset in offsets(search.low, search.high, ends):
                    batch.append((search, offset, self.trial(search, offset)))
            values = self.simulate([trial for _, _, trial in batch])
            results = {}
            for search, offset, trial in batch:
                outcome = judge(trial, values, self.corner.vdd, search.reference)
                results.setdefault(id(search), []).append((offset, outcome.passed))
            for search in active:
                outcomes = results[id(search)] + search.samples
                bracket = narrow(outcomes, search.pass_above)
                search.round += 1
                if bracket is None:
                    if search.narrow and search.round == 1:
                        # The neighbour's bracket missed the edge, so start again from the wide one
                        low, high = self.wide(search.table)
                        search.low, search.high = (low, high) if search.pass_above else (high, low)
                        search.rounds, search.narrow, search.round = rounds_for(abs(high - low)), False, 0
                        search.samples = []
                        continue
                    passing = sum(1 for _, passed in outcomes if passed)
                    raise CharacterisationError(
                        f"{self.label(search)}, Q from {search.start}: the bracket {min(search.low, search.high):.4f} "
                        f"to {max(search.low, search.high):.4f} ns never flips ({passing} of {len(outcomes)} offsets "
                        f"pass)")
                search.low, search.high = bracket
                search.samples = [(search.low, False), (search.high, True)]
                if search.round >= search.rounds:
                    search.done = True

    def constraints(self):
        """Every constraint table, point by point, each from its neighbour's bracket."""
        entry, index = self.entry, self.index
        results = {}
        tables = tables_of(entry)
        shapes = {table.name: ((len(index.pulse), 1) if table.pin == entry.clock
                               else (len(index.related), len(index.constrained))) for table in tables}
        waves = sorted({i + j for shape in shapes.values() for i in range(shape[0]) for j in range(shape[1])})
        found = {}
        starts = {table.name: table.starts for table in tables}
        for wave in waves:
            searches = []
            for table in tables:
                rows, columns = shapes[table.name]
                for i in range(rows):
                    j = wave - i
                    if not 0 <= j < columns:
                        continue
                    neighbour = (i, j - 1) if j > 0 else (i - 1, j)
                    for start in starts[table.name]:
                        previous = found.get((table.name, neighbour, start))
                        if previous is None:
                            low, high = self.wide(table)
                            searches.append(Search(table, (i, j), start, low, high, rounds_for(high - low), False))
                        else:
                            half = NARROW_NS + NARROW_PER_SLEW * self.slew_step(table, (i, j), neighbour)
                            searches.append(Search(table, (i, j), start, previous - half, previous + half,
                                                   rounds_for(2 * half), True))
            self.run_searches(searches)
            for search in searches:
                found[(search.table.name, search.point, search.start)] = search.high
            if wave == 0:
                # Keep only the starting value of Q that needs the larger constraint at the first point
                for table in tables:
                    if len(table.starts) > 1:
                        slowest = max(table.starts, key=lambda start: found[(table.name, (0, 0), start)])
                        starts[table.name] = (slowest,)
                        self.notes.append(f"{table.name}: Q from {slowest} kept after the first point")
        for table in tables:
            rows, columns = shapes[table.name]
            grid = [[max(found[key] for key in ((table.name, (i, j), start) for start in table.starts) if key in found)
                     for j in range(columns)] for i in range(rows)]
            results[table.name] = grid
        return results

    def run(self):
        started_trials = self.trials
        self.log(f"{self.entry.name} at {self.corner.name}: delay tables")
        delays = {}
        for pin in (self.entry.clock,) + ((self.entry.save,) if self.entry.save else ()):
            for edge_name, table in self.delay_tables(pin).items():
                delays[(pin, edge_name)] = table
        self.log(f"{self.entry.name} at {self.corner.name}: input energy and capacitance")
        energy, capacitance = self.pin_figures()
        self.log(f"{self.entry.name} at {self.corner.name}: leakage")
        leakage = self.leakage()
        self.log(f"{self.entry.name} at {self.corner.name}: constraints")
        constraints = self.constraints()
        return FlopResult(self.entry.name, self.corner, self.index, delays, constraints, capacitance, energy,
                          leakage, self.trials - started_trials, self.notes)


def blank(index):
    return [[None] * len(index.loads) for _ in index.slews]


def build_index(entry, corner):
    figures = kit.flop_index(corner.name, entry.kit, CONSTRAINT_LOAD, entry.clock, entry.data, entry.output)
    return Index(**figures)


def characterise(name, corner, netlist, run_dir, log=print):
    entry = flop(name)
    index = build_index(entry, corner)
    folder = Path(run_dir) / name / corner.name
    session = Session(deck(entry, corner, Path(netlist).resolve(), ports(netlist, name)), folder, "char", SPICEINIT)
    try:
        result = Characteriser(entry, corner, index, session, log).run()
    finally:
        session.close()
    return result
