"""Second simulation of the flip-flop's CLK-to-Q output transition on a settled flop"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kimira.benches.aobuf import THRESHOLDS, check_thresholds, lookup_table
from kimira.char import cells, liberty
from kimira.char.flopcheck import AGREE_FLOOR_NS, AGREE_SHARE, SETTLE_SHARE, agree, instance, pwl, read_library
from kimira.char.settings import SPICEINIT, corners
from kimira.spice import ROOT, fill_deck, model_library, read_outcomes, run_ngspice

TEMPLATE = ROOT / "benches" / "flop_transition.sp"
CELL = "kimira__rdfxtp_1"
# The first CLK pulse stores Q's starting value with fast edges. D moves 1 ns after the pulse falls, and
# the measured CLK edge comes 5 ns after it falls, several times what the flop takes to settle at ss
FAST_NS = 0.02
INIT_RISE_NS = 0.05
INIT_FALL_NS = 1.0
DATA_NS = 2.0
EDGE_NS = 6.0
# A second transient puts the measured edge this much later. Both must give the same transition,
# within SETTLED_SHARE, or the flop had not settled and the check fails
LATER_NS = 5.0
SETTLED_SHARE = 0.01
# Time (ns) after the CLK ramp ends that Q gets to finish its edge
TAIL_NS = 3.0
END_MARGIN_NS = 0.001
MAX_STEP_PS = 1
# Q must end within flopcheck's SETTLE_SHARE of the supply of its new value, and the Liberty must agree
# within flopcheck's bound, the statement of work's 5% or 2 ps


@dataclass(frozen=True)
class Row:
    name: str
    corner: str
    edge: str  # edge of Q: rise or fall
    point: tuple  # (CLK slew index, Q load index)

    @property
    def table(self):
        return f"{self.edge}_transition"


ROWS = (Row("clk_q_rise_transition", "ss", "rise", (0, 0)),)


@dataclass(frozen=True)
class Entry:
    slew_ns: float  # CLK slew of the index
    load_pf: float
    value_ns: float  # the Liberty's transition
    lower: float  # slew thresholds, shares of the supply
    upper: float


def label(row, entry=None):
    text = f"{CELL} CLK to Q {row.table} at {row.corner}, entry {row.point}"
    if entry is not None:
        text += f" (CLK slew {entry.slew_ns:g} ns, load {entry.load_pf:g} pF)"
    return text


# Liberty
def table_entry(library, row, path):
    """The Liberty's entry of one row, with its index values and the slew thresholds."""
    where = label(row)
    conditions = liberty.unquote(library["default_operating_conditions"] or "")
    if conditions != row.corner:
        raise ValueError(f"{where}: the Liberty's operating conditions are {conditions or 'missing'}, "
                         f"not {row.corner}")
    check_thresholds(library, path)
    cell_group = liberty.cell_of(library, CELL)
    pins = [group for group in cell_group.get_groups("pin") if liberty.unquote(group.args[0]) == "Q"]
    if len(pins) != 1:
        raise ValueError(f"{where}: {len(pins)} pins Q, not 1")
    groups = [group for group in pins[0].get_groups("timing")
              if liberty.unquote(group["timing_type"]) == "rising_edge"
              and liberty.unquote(group["related_pin"]) == "CLK"]
    if len(groups) != 1:
        raise ValueError(f"{where}: {len(groups)} rising_edge groups related to CLK, not 1")
    try:
        slews, loads, grid = lookup_table(library, groups[0], row.table, where, path)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        text = str(error)
        raise ValueError(text if text.startswith(where) else f"{where}: unreadable table ({text})") from None
    if not (row.point[0] < len(slews) and row.point[1] < len(loads)):
        raise ValueError(f"{where}: the entry lies past the {len(slews)} by {len(loads)} table")
    value = float(grid[row.point[0]][row.point[1]])
    if not value > 0:
        raise ValueError(f"{where}: the Liberty gives a transition of {value:g} ns")
    # check_thresholds holds the Liberty to these, which are also Liberty's defaults
    lower = THRESHOLDS[f"slew_lower_threshold_pct_{row.edge}"] / 100
    upper = THRESHOLDS[f"slew_upper_threshold_pct_{row.edge}"] / 100
    return Entry(slews[row.point[0]], loads[row.point[1]], value, lower, upper)


# Deck
def edge_times(entry, later):
    """Start and end (ns) of the measured CLK ramp, whose slew is the index's between the thresholds."""
    ramp = entry.slew_ns / (entry.upper - entry.lower)
    middle = EDGE_NS + (LATER_NS if later else 0.0)
    return middle - ramp / 2, middle + ramp / 2


def transient_lines(row, entry, vdd):
    start = 0 if row.edge == "rise" else 1
    new = 1 - start
    lines = []
    for tag, later in (("a", False), ("b", True)):
        begin, end = edge_times(entry, later)
        clock = [(0, 0), (INIT_RISE_NS - FAST_NS / 2, 0), (INIT_RISE_NS + FAST_NS / 2, 1),
                 (INIT_FALL_NS - FAST_NS / 2, 1), (INIT_FALL_NS + FAST_NS / 2, 0), (begin, 0), (end, 1)]
        data = [(0, start), (DATA_NS - FAST_NS / 2, start), (DATA_NS + FAST_NS / 2, new)]
        stop = end + TAIL_NS
        first, second = (entry.lower, entry.upper) if row.edge == "rise" else (entry.upper, entry.lower)
        lines += [f"* measured CLK edge {begin - INIT_FALL_NS:g} ns after the first pulse falls",
                  f"alter @vclk[pwl] = {pwl(clock, vdd)}",
                  f"alter @vd[pwl] = {pwl(data, vdd)}",
                  f"tran {MAX_STEP_PS}p {stop:.7g}n 0 {MAX_STEP_PS}p",
                  f"meas tran first_{tag} when v(q)={first * vdd:.6g} {row.edge}=1 from={begin:.7g}n",
                  f"meas tran second_{tag} when v(q)={second * vdd:.6g} {row.edge}=1 from={begin:.7g}n",
                  f"meas tran early_{tag} max v(q) from={INIT_FALL_NS:g}n to={begin:.7g}n"
                  if row.edge == "rise" else
                  f"meas tran early_{tag} min v(q) from={INIT_FALL_NS:g}n to={begin:.7g}n",
                  f"meas tran end_{tag} find v(q) at={stop - END_MARGIN_NS:.7g}n",
                  "destroy all"]
    return "\n".join(lines)


def measure_names():
    return [f"{kind}_{tag}" for tag in "ab" for kind in ("first", "second", "early", "end")]


def deck(row, entry, corner, netlist):
    fields = {"CELL": CELL, "MODELS": str(model_library()), "PROCESS": corner.process, "NETLIST": str(netlist),
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "LOAD": f"{entry.load_pf:g}",
              "INSTANCE": instance(cells.ports(netlist, CELL)),
              "TRANSIENTS": transient_lines(row, entry, corner.vdd)}
    return fill_deck(TEMPLATE, fields)


# Judgement
def transition(values, row, vdd, tag):
    """Q's transition (ns) in one transient, failing unless Q held its start and ended at its new value."""
    new = 1 if row.edge == "rise" else 0
    early = values[f"early_{tag}"]
    if abs(early - (1 - new) * vdd) > SETTLE_SHARE * vdd:
        raise ValueError(f"transient {tag}: Q left its starting value before the measured edge "
                         f"({early:.3f} V)")
    end = values[f"end_{tag}"]
    if abs(end - new * vdd) > SETTLE_SHARE * vdd:
        raise ValueError(f"transient {tag}: Q ends at {end:.3f} V")
    span = (values[f"second_{tag}"] - values[f"first_{tag}"]) * 1e9
    if not span > 0:
        raise ValueError(f"transient {tag}: Q's threshold crossings are out of order")
    return span


def settled(first_ns, later_ns):
    """The transition of the later edge, failing unless both edges agree."""
    if abs(first_ns - later_ns) > SETTLED_SHARE * later_ns:
        raise ValueError(f"the flop had not settled: {first_ns * 1000:.2f} ps with the edge {EDGE_NS - INIT_FALL_NS:g} "
                         f"ns after the first pulse and {later_ns * 1000:.2f} ps {LATER_NS:g} ns later")
    return later_ns


def compare(where, table_ns, simulated_ns):
    if agree(table_ns, simulated_ns):
        return []
    return [f"{where}: Liberty {table_ns * 1000:.2f} ps against {simulated_ns * 1000:.2f} ps re-simulated, beyond "
            f"{AGREE_SHARE:.0%} or {AGREE_FLOOR_NS * 1000:g} ps"]


def reduce(output, row, vdd, source):
    values = read_outcomes(output, measure_names(), source)
    return settled(transition(values, row, vdd, "a"), transition(values, row, vdd, "b"))


def check(row, library, path, corner, netlist, run_dir, log=print):
    """Problems of one row against its plain deck."""
    entry = table_entry(library, row, path)
    where = label(row, entry)
    folder = Path(run_dir) / row.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        output = run_ngspice(deck(row, entry, corner, netlist), folder, "transition")
        simulated = reduce(output, row, corner.vdd, str(folder / "transition.log"))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"{where}: {error}") from None
    log(f"{where}: Liberty {entry.value_ns * 1000:.2f} ps, re-simulated {simulated * 1000:.2f} ps, difference "
        f"{(simulated - entry.value_ns) * 1000:+.2f} ps")
    return compare(where, entry.value_ns, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.char.flopslew")
    parser.add_argument("--lib-dir", default="build/lib", help="folder of the Liberty files, one a corner")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--run-dir", default="build/flopslew")
    args = parser.parse_args(argv)
    started = time.monotonic()
    problems = []
    try:
        known = {corner.name: corner for corner in corners()}
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} does not exist; run `make extract` first")
        for row in ROWS:
            if row.corner not in known:
                raise ValueError(f"row {row.name}: no corner {row.corner} in the specification")
    except (OSError, ValueError) as error:
        print(f"flop transition check failed: {error}", file=sys.stderr)
        return 1
    for row in ROWS:
        corner = known[row.corner]
        try:
            path = Path(args.lib_dir) / liberty.file_name(corner)
            problems += check(row, read_library(path), str(path), corner, netlist, args.run_dir,
                              lambda text: print(text, flush=True))
        except (OSError, RuntimeError, ValueError) as error:
            problems.append(f"{row.name}: {error}")
    for problem in problems:
        print(f"flop transition check failed: {problem}", file=sys.stderr)
    print(f"flop transition check took {time.monotonic() - started:.1f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
