"""Stick diagram reader and column placement"""

from dataclasses import dataclass, field
from pathlib import Path

SIDES = ("p", "n")
EMPTY = "."


class StickError(ValueError):
    """A stick diagram that cannot be read or does not fit its sizing table."""


@dataclass
class Slot:
    index: int
    kind: str  # region or gate
    net: dict = field(default_factory=dict)  # side -> region net (regions)
    device: dict = field(default_factory=dict)  # side -> device name (gates)


@dataclass
class Diagram:
    cell: str
    slots: list
    line_of: dict  # unit name -> line number, for messages


def read_stick(path, cell):
    """Return the slot row of one cell of a stick file."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")

    sections = {}
    current = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "cell":
            if len(words) != 2:
                raise StickError(f"{path}:{number}: expected 'cell NAME'")
            current = sections.setdefault(words[1], [])
        elif current is None:
            raise StickError(f"{path}:{number}: text before the first 'cell' line")
        elif words[0] == "break":
            current.append(("break", number, None))
        elif words[0] == "unit":
            if len(words) != 2:
                raise StickError(f"{path}:{number}: expected 'unit NAME'")
            current.append(("unit", number, {"name": words[1]}))
        elif words[0] in SIDES:
            if not current or current[-1][0] != "unit":
                raise StickError(f"{path}:{number}: a '{words[0]}' line outside a unit")
            unit = current[-1][2]
            if words[0] in unit:
                raise StickError(f"{path}:{number}: second '{words[0]}' line in unit {unit['name']}")
            unit[words[0]] = (number, words[1:])
        else:
            raise StickError(f"{path}:{number}: cannot read '{words[0]}'")

    if cell not in sections:
        raise StickError(f"{path}: no section for cell {cell}")
    return _place(path, cell, sections[cell])


def _place(path, cell, entries):
    slots = []
    line_of = {}
    pending_break = False

    for kind, number, unit in entries:
        if kind == "break":
            if not slots:
                raise StickError(f"{path}:{number}: a break before the first unit")
            pending_break = True
            continue

        name = unit["name"]
        line_of[name] = number
        for side in SIDES:
            if side not in unit:
                raise StickError(f"{path}:{number}: unit {name} has no '{side}' line")
        lengths = {side: len(unit[side][1]) for side in SIDES}
        if lengths["p"] != lengths["n"]:
            raise StickError(f"{path}:{number}: unit {name} has {lengths['p']} p tokens and {lengths['n']} n tokens")
        if lengths["p"] % 2 == 0:
            raise StickError(f"{path}:{number}: unit {name} must alternate region and gate, starting and ending with a region")

        tokens = {side: unit[side][1] for side in SIDES}
        first = {side: None if tokens[side][0] == EMPTY else tokens[side][0] for side in SIDES}

        # Join to the previous unit or leave a diffusion gap
        if slots and not pending_break:
            last = slots[-1]
            for side in SIDES:
                if last.net[side] != first[side]:
                    raise StickError(
                        f"{path}:{number}: unit {name} starts with {first[side]} on {side} "
                        f"but the row before ends with {last.net[side]}")
            start = 1
        else:
            if slots:
                for gap_kind in ("gate", "region", "gate"):
                    slot = Slot(len(slots), gap_kind)
                    for side in SIDES:
                        (slot.net if gap_kind == "region" else slot.device)[side] = None
                    slots.append(slot)
            start = 0
        pending_break = False

        for position in range(start, lengths["p"]):
            kind_here = "region" if position % 2 == 0 else "gate"
            slot = Slot(len(slots), kind_here)
            for side in SIDES:
                token = tokens[side][position]
                value = None if token == EMPTY else token
                if kind_here == "region":
                    slot.net[side] = value
                else:
                    slot.device[side] = value
            slots.append(slot)

    if not slots:
        raise StickError(f"{path}: cell {cell} has no units")
    if pending_break:
        raise StickError(f"{path}: cell {cell} ends with a break")
    return Diagram(cell, slots, line_of)


def check_against_table(diagram, devices):
    """Fail unless the diagram holds every finger of every device between its own nets.

    devices maps a device name to a dict with gate, terminal_a, terminal_b, fingers.
    """
    counts = {}
    slots = diagram.slots
    for slot in slots:
        if slot.kind != "gate":
            continue
        for side in SIDES:
            name = slot.device.get(side)
            if name is None:
                continue
            if name not in devices:
                raise StickError(f"{diagram.cell}: slot {slot.index} names {name}, which the sizing table lacks")
            device = devices[name]
            expected_side = "p" if device["kind"].startswith("pfet") else "n"
            if side != expected_side:
                raise StickError(f"{diagram.cell}: {name} stands on the {side} side")
            left = slots[slot.index - 1].net.get(side)
            right = slots[slot.index + 1].net.get(side)
            if {left, right} != {device["terminal_a"], device["terminal_b"]}:
                raise StickError(
                    f"{diagram.cell}: {name} at slot {slot.index} sits between {left} and {right}, "
                    f"not {device['terminal_a']} and {device['terminal_b']}")
            counts[name] = counts.get(name, 0) + 1

    for name, device in devices.items():
        found = counts.get(name, 0)
        if found != device["fingers"]:
            raise StickError(f"{diagram.cell}: {name} has {found} fingers drawn and {device['fingers']} in the table")

    # Shared columns carry one gate net
    for slot in slots:
        if slot.kind == "gate" and all(slot.device.get(side) for side in SIDES):
            gates = {devices[slot.device[side]]["gate"] for side in SIDES}
            if len(gates) != 1:
                raise StickError(f"{diagram.cell}: slot {slot.index} joins gates {sorted(gates)} on one poly column")
