"""Second simulation of two flip-flop constraints"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, select_cell, select_pin

from kimira.char import cells, liberty
from kimira.char.settings import SPICEINIT, corners
from kimira.spice import ROOT, fill_deck, model_library, read_outcomes, run_ngspice

TEMPLATE = ROOT / "benches" / "char_setup.sp"
CELL = "kimira__rdfxtp_1"
CORNER = "tt"
# Table entry that the plain deck steps through: CLK slew index, constrained pin slew index
POINT = (1, 1)
LOAD_PF = 0.00343455
# A slew is the 20-80% time of a straight ramp
SLEW_SHARE = 0.6
FAST_NS = 0.02
INIT_RISE_NS = 0.05
INIT_FALL_NS = 1.0
SAVE_PRESET_NS = 1.1
DATA_PRESET_NS = 1.2
START_NS = 1.5
RELAXED_NS = 2.5
# Time (ns) after the last ramp ends; a relaxed transient that has not settled by then fails the check
SETTLE_NS = 0.3
END_MARGIN_NS = 0.001
STEP_NS = 0.001
SPAN_STEPS = 10
# ngspice holds one maximum step over a whole transient, so the 1 ps bound covers the first CLK pulse
# as well as the edges. It costs ten times the timepoints of a free run and moved no stepped edge
# against 2 ps, 5 ps or no bound at all.
MAX_STEP_PS = 1
SETTLE_SHARE = 0.1
PUSH_OUT = 0.01
AGREE_SHARE = 0.05
AGREE_FLOOR_NS = 0.002
# The measured offset is read off two straight ramps, so only rounding may move it
OFFSET_TOLERANCE_NS = 1e-4
NODES = {"CLK": "clk", "D": "d", "SAVE": "save", "KAPWR": "keep", "VPB": "keep", "VPWR": "vdd", "VGND": "0",
         "VNB": "0", "Q": "q"}


@dataclass(frozen=True)
class Constraint:
    name: str
    pin: str
    timing_type: str
    table: str
    edge: str  # edge of the moving pin
    starts: tuple  # values of Q before the trial; the larger edge is kept


CONSTRAINTS = (Constraint("setup_rise", "D", "setup_rising", "rise_constraint", "rise", (0,)),
               Constraint("save_setup_fall", "SAVE", "setup_rising", "fall_constraint", "fall", (0, 1)))


@dataclass(frozen=True)
class Transient:
    tag: str
    start: int
    offset: float  # ns from the moving edge's 50% point to the rising CLK's
    clock_ns: float
    stop_ns: float
    waves: dict  # node -> [(ns, level from 0 to 1)]

    @property
    def relaxed(self):
        return self.tag.startswith("r")


@dataclass
class Outcome:
    passed: bool
    delay_ns: float = None
    why: str = ""


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


def label(constraint, corner_name, clock_slew=None, pin_slew=None):
    text = (f"{CELL} {constraint.pin} {constraint.timing_type} {constraint.table} at {corner_name}, "
            f"entry {POINT}")
    if clock_slew is not None:
        text += f" (CLK slew {clock_slew:g} ns, {constraint.pin} slew {pin_slew:g} ns)"
    return text


# Liberty
def table_entry(library, constraint, corner_name, point=POINT):
    """CLK slew, constrained pin slew and value (ns) of one constraint table entry."""
    where = label(constraint, corner_name)
    conditions = liberty.unquote(library["default_operating_conditions"] or "")
    if conditions != corner_name:
        raise ValueError(f"{where}: the Liberty's operating conditions are {conditions or 'missing'}, "
                         f"not {corner_name}")
    try:
        pin = select_pin(select_cell(library, CELL), constraint.pin)
    except KeyError as error:
        raise ValueError(f"{where}: {error.args[0]}") from None
    groups = [group for group in pin.get_groups("timing")
              if liberty.unquote(group["timing_type"]) == constraint.timing_type
              and liberty.unquote(group["related_pin"]) == "CLK"]
    if len(groups) != 1:
        raise ValueError(f"{where}: {len(groups)} {constraint.timing_type} groups related to CLK, not 1")
    tables = groups[0].get_groups(constraint.table)
    if len(tables) != 1:
        raise ValueError(f"{where}: the Liberty has no {constraint.table} table" if not tables else
                         f"{where}: the Liberty has {len(tables)} {constraint.table} tables")
    table = tables[0]
    try:
        clock_slews = [float(x) for x in table.get_array("index_1").flatten()]
        pin_slews = [float(x) for x in table.get_array("index_2").flatten()]
        values = table.get_array("values")
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{where}: unreadable table ({error})") from None
    if values.shape != (len(clock_slews), len(pin_slews)):
        raise ValueError(f"{where}: {values.shape} values for a {len(clock_slews)} by {len(pin_slews)} index")
    if not (point[0] < len(clock_slews) and point[1] < len(pin_slews)):
        raise ValueError(f"{where}: the entry lies past the {len(clock_slews)} by {len(pin_slews)} table")
    return clock_slews[point[0]], pin_slews[point[1]], float(values[point[0]][point[1]])


def read_library(path):
    try:
        return liberty.read(path)
    except LibertyParserError as error:
        raise ValueError(f"{path}: {error}") from None


# Waveforms
def steps(table_ns):
    return [round(table_ns + (k - SPAN_STEPS) * STEP_NS, 7) for k in range(2 * SPAN_STEPS + 1)]


def waves(constraint, start, offset, clock_ns, clock_slew, pin_slew):
    """Source levels of one transient: Q stored by a first CLK pulse, presets, then the two edges."""
    new = 1 - start
    clock_ramp, pin_ramp = ramp_ns(clock_slew), ramp_ns(pin_slew)
    moving_ns = clock_ns - offset
    clock = [(0, 0), (INIT_RISE_NS - FAST_NS / 2, 0), (INIT_RISE_NS + FAST_NS / 2, 1),
             (INIT_FALL_NS - FAST_NS / 2, 1), (INIT_FALL_NS + FAST_NS / 2, 0),
             (clock_ns - clock_ramp / 2, 0), (clock_ns + clock_ramp / 2, 1)]
    if constraint.pin == "D":
        data = [(0, start), (moving_ns - pin_ramp / 2, start), (moving_ns + pin_ramp / 2, new)]
        save = [(0, 0)]
    else:
        data = [(0, start), (DATA_PRESET_NS - FAST_NS / 2, start), (DATA_PRESET_NS + FAST_NS / 2, new)]
        save = [(0, 0), (SAVE_PRESET_NS - FAST_NS / 2, 0), (SAVE_PRESET_NS + FAST_NS / 2, 1),
                (moving_ns - pin_ramp / 2, 1), (moving_ns + pin_ramp / 2, 0)]
    found = {"clk": clock, "d": data, "save": save}
    for node, points in found.items():
        times = [time_ns for time_ns, _ in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"the {node} waveform of offset {offset:g} ns runs back in time: {points}")
    return found


def transients(constraint, offsets, clock_slew, pin_slew):
    """A relaxed transient and then the stepped ones, for each starting value of Q."""
    clock_ramp, pin_ramp = ramp_ns(clock_slew), ramp_ns(pin_slew)
    found = []
    for start in constraint.starts:
        # Keep CLK at one time over the steps, so that only the moving edge moves
        for prefix, group in (("r", [RELAXED_NS]), ("s", offsets)):
            clock_ns = START_NS + max(max(group) + pin_ramp / 2, clock_ramp / 2)
            for number, offset in enumerate(group):
                last_ns = max(clock_ns + clock_ramp / 2, clock_ns - offset + pin_ramp / 2)
                found.append(Transient(f"{prefix}{start}_{number:02d}", start, offset, clock_ns,
                                       last_ns + SETTLE_NS,
                                       waves(constraint, start, offset, clock_ns, clock_slew, pin_slew)))
    return found


# Deck
def pwl(points, vdd):
    return "[ " + " ".join(f"{time_ns:.7g}n {level * vdd:.6g}" for time_ns, level in points) + " ]"


def measure_lines(constraint, transient, vdd):
    tag, half = transient.tag, f"{vdd / 2:g}"
    moving = f"v({NODES[constraint.pin]})={half} {constraint.edge}=1"
    return [f"meas tran qend_{tag} find v(q) at={transient.stop_ns - END_MARGIN_NS:.7g}n",
            f"meas tran qrise_{tag} when v(q)={half} rise=1 from={START_NS:g}n",
            f"meas tran qfall_{tag} when v(q)={half} fall=1 from={START_NS:g}n",
            f"meas tran clock_{tag} when v(clk)={half} rise=1 from={START_NS:g}n",
            f"meas tran moving_{tag} when {moving} from={START_NS:g}n"]


def measure_names(transient_list):
    return [f"{kind}_{transient.tag}" for transient in transient_list
            for kind in ("qend", "qrise", "qfall", "clock", "moving")]


def transient_lines(constraint, transient_list, vdd):
    lines = []
    for transient in transient_list:
        kind = "relaxed" if transient.relaxed else "stepped"
        lines.append(f"* {kind}, Q from {transient.start}, offset {transient.offset:g} ns")
        for node, points in transient.waves.items():
            lines.append(f"alter @v{node}[pwl] = {pwl(points, vdd)}")
        lines.append(f"tran {MAX_STEP_PS}p {transient.stop_ns:.7g}n 0 {MAX_STEP_PS}p")
        lines += measure_lines(constraint, transient, vdd)
        lines.append("destroy all")
    return "\n".join(lines)


def instance(ports):
    """Instance line of the one copy, in the netlist's port order."""
    if sorted(ports) != sorted(NODES):
        raise ValueError(f"{CELL}: ports {' '.join(ports)} do not match {' '.join(sorted(NODES))}")
    return f"X0 {' '.join(NODES[port] for port in ports)} {CELL}"


def plain_deck(corner, netlist, constraint, transient_list):
    fields = {"CELL": CELL, "MODELS": str(model_library()), "PROCESS": corner.process, "NETLIST": str(netlist),
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "LOAD": f"{LOAD_PF:g}",
              "INSTANCE": instance(cells.ports(netlist, CELL)),
              "TRANSIENTS": transient_lines(constraint, transient_list, corner.vdd)}
    return fill_deck(TEMPLATE, fields)


# Judgement
def required(values, name):
    if values[name] is None:
        raise ValueError(f"measurement {name} failed")
    return values[name]


def judge(values, transient, vdd, reference=None):
    """Whether Q stored the new value once and cleanly, within the push-out of the relaxed delay."""
    tag = transient.tag
    end = required(values, f"qend_{tag}")
    clock_ns = required(values, f"clock_{tag}") * 1e9
    moving_ns = required(values, f"moving_{tag}") * 1e9
    if abs(clock_ns - moving_ns - transient.offset) > OFFSET_TOLERANCE_NS:
        raise ValueError(f"transient {tag} ran at an offset of {clock_ns - moving_ns:.5f} ns, "
                         f"not the planned {transient.offset:.5f} ns")
    new = 1 - transient.start
    rising, falling = values[f"qrise_{tag}"], values[f"qfall_{tag}"]
    toward, away = (rising, falling) if new else (falling, rising)
    if abs(end - new * vdd) > SETTLE_SHARE * vdd:
        return Outcome(False, why=f"Q ends at {end:.3f} V")
    if toward is None:
        return Outcome(False, why="Q never crossed half swing")
    if away is not None:
        return Outcome(False, why="Q crossed half swing more than once")
    delay = toward * 1e9 - clock_ns
    if reference is not None and delay > reference * (1 + PUSH_OUT):
        return Outcome(False, delay, f"CLK to Q {delay:.4f} ns against {reference:.4f} ns relaxed")
    return Outcome(True, delay)


def edge(outcomes):
    """Smallest offset at and above which every step passes, or None when every step passes.

    outcomes holds (offset, passed) pairs in any order.
    """
    ordered = sorted(outcomes)
    if not ordered:
        raise ValueError("no stepped transients")
    if all(passed for _, passed in ordered):
        return None
    if not ordered[-1][1]:
        passing = sum(1 for _, passed in ordered if passed)
        raise ValueError(f"the stepped range {ordered[0][0]:.4f} to {ordered[-1][0]:.4f} ns never flips to a "
                         f"pass at its top ({passing} of {len(ordered)} steps pass)")
    found = ordered[-1][0]
    for offset, passed in reversed(ordered):
        if not passed:
            break
        found = offset
    return found


def worst_edge(edges, offsets):
    """The larger edge of the starting values; one that passed every step lies below the range."""
    found = [value for value in edges.values() if value is not None]
    if not found:
        raise ValueError(f"the stepped range {min(offsets):.4f} to {max(offsets):.4f} ns never flips: "
                         f"every step passes")
    return max(found)


def agree(table_ns, stepped_ns):
    return abs(stepped_ns - table_ns) <= max(AGREE_SHARE * abs(table_ns), AGREE_FLOOR_NS)


def compare(where, table_ns, stepped_ns):
    if agree(table_ns, stepped_ns):
        return []
    return [f"{where}: Liberty {table_ns:.4f} ns against {stepped_ns:.4f} ns from the plain deck, beyond "
            f"{AGREE_SHARE:.0%} or {AGREE_FLOOR_NS * 1000:g} ps"]


def reduce(constraint, transient_list, output, vdd, source, log=print):
    """Stepped edge (ns) of a deck's output, taking the larger one over the starting values of Q."""
    names = measure_names(transient_list)
    crossings = {name for name in names if name.startswith(("qrise_", "qfall_"))}
    values = read_outcomes(output, names, source, crossings)
    edges, references, outcomes = {}, {}, {}
    for transient in transient_list:
        if transient.relaxed:
            outcome = judge(values, transient, vdd)
            if not outcome.passed:
                raise ValueError(f"the relaxed transient of Q from {transient.start} fails: {outcome.why}")
            references[transient.start] = outcome.delay_ns
            log(f"  Q from {transient.start}, relaxed offset {transient.offset:g} ns: CLK to Q "
                f"{outcome.delay_ns:.4f} ns")
            continue
        if transient.start not in references:
            raise ValueError(f"transient {transient.tag} comes before its relaxed transient")
        outcome = judge(values, transient, vdd, references[transient.start])
        outcomes.setdefault(transient.start, []).append((transient.offset, outcome.passed))
        result = f"pass, CLK to Q {outcome.delay_ns:.4f} ns" if outcome.passed else f"fail, {outcome.why}"
        log(f"  Q from {transient.start}, offset {transient.offset:.4f} ns: {result}")
    for start, pairs in outcomes.items():
        edges[start] = edge(pairs)
        text = "below the range" if edges[start] is None else f"{edges[start]:.4f} ns"
        log(f"  Q from {start}: stepped edge {text}")
    return worst_edge(edges, [offset for pairs in outcomes.values() for offset, _ in pairs])


def check(constraint, library, corner, netlist, run_dir, log=print):
    """Problems of one constraint entry against its plain deck."""
    clock_slew, pin_slew, table_ns = table_entry(library, constraint, corner.name)
    where = label(constraint, corner.name, clock_slew, pin_slew)
    offsets = steps(table_ns)
    transient_list = transients(constraint, offsets, clock_slew, pin_slew)
    folder = Path(run_dir) / constraint.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log(f"{where}: Liberty {table_ns:.4f} ns, {len(transient_list)} transients in {folder}")
    try:
        output = run_ngspice(plain_deck(corner, netlist, constraint, transient_list), folder, "setup")
        stepped = reduce(constraint, transient_list, output, corner.vdd, str(folder / "setup.log"), log)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"{where}: {error}") from None
    log(f"{where}: Liberty {table_ns:.4f} ns, stepped edge {stepped:.4f} ns, difference "
        f"{(stepped - table_ns) * 1000:+.1f} ps")
    return compare(where, table_ns, stepped)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.char.flopcheck")
    parser.add_argument("--lib", default="build/lib/kimira__tt_025C_1v80.lib")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--run-dir", default="build/flopcheck")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corner = next(corner for corner in corners() if corner.name == CORNER)
        library = read_library(args.lib)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} does not exist; run `make extract` first")
    except (OSError, RuntimeError, ValueError, StopIteration) as error:
        print(f"flop check failed: {error}", file=sys.stderr)
        return 1

    # Check each constraint, going on to the next when one cannot run
    problems = []
    for constraint in CONSTRAINTS:
        value_started = time.monotonic()
        try:
            problems += check(constraint, library, corner, netlist, args.run_dir,
                              lambda text: print(text, flush=True))
        except (OSError, RuntimeError, ValueError) as error:
            problems.append(str(error))
        print(f"{constraint.name} took {time.monotonic() - value_started:.1f} s", flush=True)
    for problem in problems:
        print(f"flop check failed: {problem}", file=sys.stderr)
    print(f"flop check took {time.monotonic() - started:.1f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
