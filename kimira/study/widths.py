"""Measured finger widths of the adder stacks"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kimira.schematic import MODEL_PREFIX, format_um
from kimira.sizing import (FINGER_LIMIT_UM, GRID_NM, LENGTH_UM, MIN_FINGER_UM, NFET, PFET, parse_number,
                           reference_inverter)
from kimira.spice import ROOT, Session, fill_deck, model_library, read_measures
from kimira.table import read_rows, write_rows

TEMPLATE = ROOT / "benches" / "stack_width.sp"
TABLE = ROOT / "cells" / "kimira__mfa.widths.csv"
LIMIT = 0.10
ROUNDS = 7
# Finger counts whose currents lie this close to the best are a tie, and the
# fewest fingers win, because each finger costs a column of the cell
TIE = 0.02
MAX_FINGERS = 6
STACKS = {"carry": (2,), "sum": (2, 3)}
CARRY_STRENGTHS = (0.5, 0.75, 1.0, 1.25, 1.5)
SUM_STRENGTHS = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
SWEEPS = {NFET: ("vnout", 0.9, 1.8), PFET: ("vpout", 0.0, 0.9)}
COLUMNS = ("stage", "strength", "kind", "stack", "fingers", "finger_um", "current_ua",
           "reference_ua", "ratio", "floor", "admitted")


def steps(um):
    return round(um * 1000 / GRID_NM)


def micrometres(count):
    return count * GRID_NM / 1000


@dataclass(frozen=True)
class Stack:
    stage: str
    strength: float
    kind: str
    height: int


@dataclass
class Bisection:
    """Finger width of one stack at one finger count, bisected on the 5 nm grid.

    The two ends are measured first, one a round. Each later round halves the bracket
    until it is one grid step wide, so a fixed count of rounds always finishes.
    """

    target: float
    low: int
    high: int
    currents: dict = field(default_factory=dict)

    def next_width(self):
        """Grid width that the next round must measure, or None when done."""
        for end in (self.low, self.high):
            if end not in self.currents:
                return end
        if not self.bracketed() or self.high - self.low <= 1:
            return None
        return (self.low + self.high) // 2

    def bracketed(self):
        return self.currents[self.low] < self.target < self.currents[self.high]

    def record(self, width, current):
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"a stack at {micrometres(width):.3f} um carries {current!r} A")
        self.currents[width] = current
        ends = (self.low, self.high)
        if all(end in self.currents for end in ends) and self.currents[self.high] < self.currents[self.low]:
            raise ValueError(f"the current falls from {self.currents[self.low]:.4g} A to "
                             f"{self.currents[self.high]:.4g} A as the finger widens")
        if width not in ends:
            if current < self.target:
                self.low = width
            else:
                self.high = width

    def answer(self):
        """The measured grid width whose current lies closest to the target."""
        if self.next_width() is not None:
            raise ValueError("the bisection has not finished in its fixed count of rounds")
        if self.currents[self.low] >= self.target:
            return self.low
        if self.currents[self.high] <= self.target:
            return self.high
        return min((self.low, self.high), key=lambda width: (abs(self.currents[width] - self.target), width))


@dataclass
class Choice:
    stack: Stack
    fingers: int
    finger_um: float
    current: float
    reference: float
    floor: bool

    @property
    def ratio(self):
        return self.current / self.reference

    @property
    def admitted(self):
        return abs(self.ratio - 1) <= LIMIT + 1e-12


def pick(options, tie=TIE):
    """The choice closest to its reference, with the fewest fingers among those within the tie."""
    best = min(abs(choice.ratio - 1) for choice in options)
    tied = [choice for choice in options if abs(choice.ratio - 1) <= best + tie]
    return min(tied, key=lambda choice: (choice.fingers, abs(choice.ratio - 1)))


def search(stacks, references, measure, rounds=ROUNDS, max_fingers=MAX_FINGERS):
    """Choose the finger count and width of every stack by its path current.

    references maps (stage, strength) to the current of the stage's nfet reference.
    measure takes {key: (stack, fingers, finger_um)} and returns {key: current}.
    Each finger count gets its own bisection, and the count whose current comes
    closest to the reference wins, because two narrow fingers carry less than one
    device of the same total width. Counts within the tie of the best are equal.
    """
    bisections = {}
    for stack in stacks:
        low, high = steps(MIN_FINGER_UM), steps(FINGER_LIMIT_UM[stack.kind])
        if high - low > 2 ** rounds:
            raise ValueError(f"{rounds} rounds cannot bisect {stack.kind} fingers from {MIN_FINGER_UM} um "
                             f"to {FINGER_LIMIT_UM[stack.kind]} um to one grid step")
        target = references[(stack.stage, stack.strength)]
        for fingers in range(1, max_fingers + 1):
            bisections[(stack, fingers)] = Bisection(target, low, high)

    # Two rounds for the ends, then the halvings
    for _ in range(rounds + 2):
        requests = {}
        for key, bisection in bisections.items():
            width = bisection.next_width()
            if width is not None:
                requests[key] = (key[0], key[1], micrometres(width))
        if not requests:
            break
        for stack, fingers, finger_um in requests.values():
            if finger_um < MIN_FINGER_UM - 1e-9:
                raise ValueError(f"asked for a {stack.kind} finger of {finger_um} um, below the model floor")
        currents = measure(requests)
        for key in requests:
            if key not in currents:
                raise ValueError(f"no current for the {key[0].stage} {key[0].kind} {key[0].height}-stack "
                                 f"at {key[1]} fingers")
            bisections[key].record(steps(requests[key][2]), currents[key])

    choices = []
    for stack in stacks:
        options = []
        for fingers in range(1, max_fingers + 1):
            bisection = bisections[(stack, fingers)]
            width = bisection.answer()
            floor = width == steps(MIN_FINGER_UM) and bisection.currents[width] > bisection.target
            options.append(Choice(stack, fingers, micrometres(width), bisection.currents[width],
                                  bisection.target, floor))
        choices.append(pick(options))
    return choices


def admitted(choices, stage, strength):
    """Whether every stack of one stage strength reaches its reference within the limit."""
    found = [choice for choice in choices if choice.stack.stage == stage and choice.stack.strength == strength]
    if not found:
        raise ValueError(f"no stacks of the {stage} stage at strength {strength:g}")
    return all(choice.admitted for choice in found)


class Bench:
    """One ngspice session that holds every searched stack and every reference nfet."""

    def __init__(self, stacks, run_dir, max_fingers=MAX_FINGERS):
        model_library()
        self.names = {}
        lines = []
        for strength_key in sorted({(stack.stage, stack.strength) for stack in stacks}):
            name = f"r_{strength_key[0]}_{steps(strength_key[1])}"
            self.names[strength_key] = name
            width, length = reference_inverter(strength_key[1], 1.0)[NFET]
            lines.append(f"V{name} nout {name}_d 0")
            lines.append(f"X{name} {name}_d vdd 0 0 {MODEL_PREFIX}{NFET} w={format_um(width)} l={format_um(length)}")
        for stack in stacks:
            out, rail, gate = ("nout", "0", "vdd") if stack.kind == NFET else ("pout", "vdd", "0")
            for fingers in range(1, max_fingers + 1):
                name = f"s_{stack.stage}_{steps(stack.strength)}_{stack.kind[0]}{stack.height}_{fingers}"
                self.names[(stack, fingers)] = name
                lines.append(f".param w{name}={MIN_FINGER_UM}")
                lines.append(f"V{name} {out} {name}_d 0")
                node = rail
                for position in range(stack.height):
                    upper = f"{name}_d" if position == stack.height - 1 else f"{name}_{position}"
                    for finger in range(fingers):
                        lines.append(f"X{name}_{position}_{finger} {upper} {gate} {node} {rail} "
                                     f"{MODEL_PREFIX}{stack.kind} w={{w{name}}} l={format_um(LENGTH_UM)}")
                    node = upper
        deck = fill_deck(TEMPLATE, {"CIRCUITS": "\n".join(lines)})
        self.session = Session(deck, run_dir, "widths")

    def sweep(self, names_by_kind):
        """Run both sweeps and return each named circuit's mean current."""
        commands, wanted = [], []
        for kind, (source, low, high) in SWEEPS.items():
            names = names_by_kind.get(kind, [])
            if not names:
                continue
            commands.append(f"dc {source} {low} {high} 0.01")
            for name in names:
                commands.append(f"meas dc {name} avg i(v{name}) from={low} to={high}")
                wanted.append(name)
        output = self.session.command(commands)
        return {name: abs(value) for name, value in read_measures(output, wanted, "stack widths").items()}

    def references(self):
        keys = [key for key in self.names if not isinstance(key[0], Stack)]
        currents = self.sweep({NFET: [self.names[key] for key in keys]})
        return {key: currents[self.names[key]] for key in keys}

    def measure(self, requests):
        commands = [f"alterparam w{self.names[key]}={finger_um:.3f}" for key, (_, _, finger_um) in requests.items()]
        self.session.command(commands + ["reset"])
        by_kind = {}
        for key, (stack, _, _) in requests.items():
            by_kind.setdefault(stack.kind, []).append(self.names[key])
        currents = self.sweep(by_kind)
        return {key: currents[self.names[key]] for key in requests}

    def close(self):
        self.session.close()


def stacks_of(carry_strengths, sum_strengths):
    found = []
    for stage, strengths in (("carry", carry_strengths), ("sum", sum_strengths)):
        for strength in strengths:
            for kind in (NFET, PFET):
                for height in STACKS[stage]:
                    found.append(Stack(stage, float(strength), kind, height))
    return found


def study_group(stacks, run_dir):
    """Search the stacks of one stage strength in a session of their own."""
    bench = Bench(stacks, run_dir)
    try:
        references = bench.references()
        return search(stacks, references, bench.measure)
    finally:
        bench.close()


def study(carry_strengths, sum_strengths, run_dir, jobs=1):
    """Search every stack, one ngspice session for each stage strength, in a pool of workers."""
    stacks = stacks_of(carry_strengths, sum_strengths)
    groups = {}
    for stack in stacks:
        groups.setdefault((stack.stage, stack.strength), []).append(stack)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(study_group, members, Path(run_dir) / f"{key[0]}_{steps(key[1])}")
                   for key, members in groups.items()}
    failures = [f"{key[0]} {key[1]:g}: {future.exception()}" for key, future in futures.items()
                if future.exception() is not None]
    if failures:
        raise RuntimeError("; ".join(failures))
    return [choice for key in groups for choice in futures[key].result()]


def write_table(choices, path, command):
    write_rows(path, f"Generated by kimira.study.widths: {command}", COLUMNS,
               [[choice.stack.stage, f"{choice.stack.strength:g}", choice.stack.kind, choice.stack.height,
                 choice.fingers, format_um(choice.finger_um), f"{choice.current * 1e6:.1f}",
                 f"{choice.reference * 1e6:.1f}", f"{choice.ratio:.3f}", "yes" if choice.floor else "no",
                 "yes" if choice.admitted else "no"] for choice in choices])


def _flag(text, where):
    if text not in ("yes", "no"):
        raise ValueError(f"{where}: {text!r} is neither yes nor no")
    return text == "yes"


def load_table(path=TABLE):
    """Read the widths table as {(stage, strength, kind, stack): row}."""
    table = {}
    for number, record in read_rows(path, COLUMNS, "widths table"):
        where = f"{path} row {number}"
        if record["stage"] not in STACKS:
            raise ValueError(f"{where}: unknown stage {record['stage']!r}")
        if record["kind"] not in (NFET, PFET):
            raise ValueError(f"{where}: unknown kind {record['kind']!r}")
        row = {"stage": record["stage"], "kind": record["kind"],
               "strength": parse_number(record["strength"], float, f"{where} strength"),
               "stack": parse_number(record["stack"], int, f"{where} stack"),
               "fingers": parse_number(record["fingers"], int, f"{where} fingers"),
               "finger_um": parse_number(record["finger_um"], float, f"{where} finger_um"),
               "current_ua": parse_number(record["current_ua"], float, f"{where} current_ua"),
               "reference_ua": parse_number(record["reference_ua"], float, f"{where} reference_ua"),
               "ratio": parse_number(record["ratio"], float, f"{where} ratio"),
               "floor": _flag(record["floor"], f"{where} floor"),
               "admitted": _flag(record["admitted"], f"{where} admitted")}
        if row["finger_um"] < MIN_FINGER_UM - 1e-9 or row["finger_um"] > FINGER_LIMIT_UM[row["kind"]] + 1e-9:
            raise ValueError(f"{where}: a finger of {row['finger_um']} um lies outside the drawable range")
        key = (row["stage"], row["strength"], row["kind"], row["stack"])
        if key in table:
            raise ValueError(f"{where}: a second row for {key}")
        table[key] = row
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


def stage_rows(table, stage, strength):
    """Rows of one stage strength as {(kind, stack): row}; fail unless all are there and admitted."""
    rows = {}
    for kind in (NFET, PFET):
        for height in STACKS[stage]:
            row = table.get((stage, float(strength), kind, height))
            if row is None:
                raise ValueError(f"the widths table has no {stage} {kind} {height}-stack at strength {strength:g}")
            if not row["admitted"]:
                raise ValueError(f"{stage} strength {strength:g} is refused: its {kind} {height}-stack carries "
                                 f"{row['ratio']:.3f} times the reference current at best")
            rows[(kind, height)] = row
    return rows


def lowest_sum_strength(table):
    """The lowest sum strength whose stacks all match with no finger held at the floor.

    The scan must reach a refused strength below it, or the floor was never found.
    """
    strengths = sorted({key[1] for key in table if key[0] == "sum"})
    if not strengths:
        raise ValueError("the widths table has no sum stage rows")

    def fits(strength):
        rows = [row for key, row in table.items() if key[0] == "sum" and key[1] == strength]
        return all(row["admitted"] and not row["floor"] for row in rows)

    fitting = [strength for strength in strengths if fits(strength)]
    if not fitting:
        raise ValueError("no sum strength of the widths table fits the rule")
    lowest = fitting[0]
    if lowest == strengths[0]:
        raise ValueError(f"the lowest scanned sum strength {lowest:g} fits, so the scan does not show the floor")
    return lowest


def report(choices):
    lines = ["stage  strength  kind           stack  fingers  finger_um  current_ua  reference_ua  ratio  floor"]
    for choice in choices:
        stack = choice.stack
        lines.append(f"{stack.stage:6} {stack.strength:8g}  {stack.kind:13}  {stack.height:5}  {choice.fingers:7}  "
                     f"{choice.finger_um:9.3f}  {choice.current * 1e6:10.1f}  {choice.reference * 1e6:12.1f}  "
                     f"{choice.ratio:5.3f}  {'yes' if choice.floor else 'no'}"
                     f"{'' if choice.admitted else '  refused'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.study.widths")
    parser.add_argument("--carry", type=float, nargs="+", default=CARRY_STRENGTHS)
    parser.add_argument("--sum", type=float, nargs="+", default=SUM_STRENGTHS)
    parser.add_argument("--run-dir", default="build/widths")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    started = time.monotonic()
    print(f"stack widths for carry strengths {args.carry} and sum strengths {args.sum}", flush=True)
    try:
        choices = study(args.carry, args.sum, Path(args.run_dir), args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"stack widths failed: {error}", file=sys.stderr)
        return 1
    print(report(choices))

    # Leave the output path out, so that a rebuilt copy elsewhere reads the same
    command = ("python -m kimira.study.widths --carry " + " ".join(f"{s:g}" for s in args.carry)
               + " --sum " + " ".join(f"{s:g}" for s in args.sum))
    write_table(choices, args.out, command)
    print(f"wrote {args.out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
