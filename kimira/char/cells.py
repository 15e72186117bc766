"""Cells that the characteriser knows, and their timing arcs"""

import itertools
import re
from dataclasses import dataclass, field

import sympy
from liberty.parser import parse_boolean_function

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
POWER_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
PRIMARY_SUPPLY = "VPWR"
BACKUP_SUPPLY = "KAPWR"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    functions: dict
    kit: str
    footprint: str = ""
    notes: dict = field(default_factory=dict)
    supply: str = PRIMARY_SUPPLY  # the rail that feeds every device, and the one whose current is read
    idle: tuple = ()  # rails held at the supply that cross the cell and feed nothing
    settle_scale: float = 1.0  # times the run's settle factor

    @property
    def always_on(self):
        return self.supply == BACKUP_SUPPLY


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str
    states: tuple  # side states, each a tuple of (pin, level) pairs
    conditional: bool

    @property
    def name(self):
        return f"{self.related}->{self.output} {self.sense}"

    def when(self):
        terms = [" & ".join(pin if level else f"!{pin}" for pin, level in state) for state in self.states]
        return " | ".join(f"({term})" for term in terms)


ADDER_FUNCTIONS = {
    "COUT": "(A&B) | (A&CIN) | (B&CIN)",
    "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)",
}

CELLS = {
    "kimira__mfa_1": Cell("kimira__mfa_1", ("A", "B", "CIN"), ADDER_FUNCTIONS, "sky130_fd_sc_hd__fa_1"),
    "kimira__mfa_2": Cell("kimira__mfa_2", ("A", "B", "CIN"), ADDER_FUNCTIONS, "sky130_fd_sc_hd__fa_2"),
    # The kit's always-on buffer has the devices of buf_1 on KAPWR, and its own index. The buffer gets 1.5 times
    # the run's settle time, because at the largest load it is up to 17% slower than the kit's and its output,
    # an RC edge, reaches 90% of its swing only about 1.1 times delay plus 20-80% slew after the input.
    "kimira__aobuf_1": Cell("kimira__aobuf_1", ("A",), {"X": "A"}, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
                            supply=BACKUP_SUPPLY, idle=(PRIMARY_SUPPLY,), settle_scale=1.5),
}

# The kit's adders, characterised the same way for doc/results.rst only
KIT_CELLS = {
    name: Cell(name, ("A", "B", "CIN"), ADDER_FUNCTIONS, name)
    for name in ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2")
}


def cell(name):
    entry = CELLS.get(name) or KIT_CELLS.get(name)
    if entry is None:
        raise ValueError(f"no characterisation entry for cell {name}")
    return entry


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function for a dict of input levels."""
    expression = parse_boolean_function(function)
    symbols = {sympy.Symbol(pin): bool(level) for pin, level in levels.items()}
    missing = {str(symbol) for symbol in expression.free_symbols} - set(levels)
    if missing:
        raise ValueError(f"function {function!r} reads {', '.join(sorted(missing))}, which has no level")
    value = expression.subs(symbols)
    if value not in (sympy.true, sympy.false):
        raise ValueError(f"function {function!r} does not settle for {levels}")
    return int(bool(value))


def arcs(entry):
    """Every combinational arc of a cell, one per output, input and sense."""
    found = []
    for output, function in entry.functions.items():
        for related in entry.inputs:
            others = [pin for pin in entry.inputs if pin != related]
            by_sense = {}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                low = evaluate(function, {**dict(state), related: 0})
                high = evaluate(function, {**dict(state), related: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                by_sense.setdefault(sense, []).append(state)
            for sense in sorted(by_sense, reverse=True):
                found.append(Arc(output, related, sense, tuple(by_sense[sense]), len(by_sense) > 1))
    return found


def ports(netlist, name):
    """Port order of a subcircuit in a SPICE file."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match and match.group(1) == name:
            words = match.group(2).split()
            # Follow continuation lines
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words if "=" not in word]
    raise ValueError(f"{netlist}: no subcircuit {name}")
