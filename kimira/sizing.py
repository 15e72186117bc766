"""Mirror full adder sizing"""

import argparse
import math
import sys
from pathlib import Path

from kimira.table import read_rows, write_rows

NFET = "nfet_01v8"
PFET = "pfet_01v8_hvt"
REFERENCE_NFET_UM = 0.42
LENGTH_UM = 0.15
# A pfet of 0.975 um is the widest whose column still has a gate contact row
# between it and an nfet of 0.65 um, so no gate needs a column of its own
FINGER_LIMIT_UM = {NFET: 0.65, PFET: 0.975}
MIN_FINGER_UM = 0.42
GRID_NM = 5
BULK = {NFET: "VNB", PFET: "VPB"}
RAIL = {NFET: "VGND", PFET: "VPWR"}
CELLS = ("kimira__mfa_1", "kimira__mfa_2")
SITE_UM = 0.46
CONTACTED_PITCH_UM = 0.43
STRIP_END_UM = 0.475
BREAK_UM = 0.52
BUDGET = {"kimira__mfa_1": 36, "kimira__mfa_2": 42}
STRIP_TOLERANCE = 0.03
COLUMNS = ("cell", "device", "kind", "gate", "terminal_a", "terminal_b",
           "bulk", "stack", "width_um", "fingers", "finger_um")

# Core devices: suffix, gate, n-side terminals, p-side terminals, stack height.
# A suffix that starts with C is in the carry stage, one with S in the sum stage.
CORE = (
    ("CA1", "A", ("VGND", "cn1"), ("VPWR", "cp1"), 2),
    ("CB1", "B", ("cn1", "con"), ("cp1", "con"), 2),
    ("CA2", "A", ("VGND", "cn2"), ("VPWR", "cp2"), 2),
    ("CB2", "B", ("VGND", "cn2"), ("VPWR", "cp2"), 2),
    ("CC", "CIN", ("cn2", "con"), ("cp2", "con"), 2),
    ("SA1", "A", ("VGND", "sn1"), ("VPWR", "sp1"), 2),
    ("SB1", "B", ("VGND", "sn1"), ("VPWR", "sp1"), 2),
    ("SC1", "CIN", ("VGND", "sn1"), ("VPWR", "sp1"), 2),
    ("SCO", "con", ("sn1", "son"), ("sp1", "son"), 2),
    ("SA2", "A", ("VGND", "sn2"), ("VPWR", "sp2"), 3),
    ("SB2", "B", ("sn2", "sn3"), ("sp2", "sp3"), 3),
    ("SC2", "CIN", ("sn3", "son"), ("sp3", "son"), 3),
)

# Output inverters: suffix, gate, output
OUTPUTS = (("CO", "con", "COUT"), ("SO", "son", "SUM"))

EPSILON = 1e-9


def split_fingers(width_um, kind):
    """Return (fingers, finger width in um) for one device."""
    if kind not in FINGER_LIMIT_UM:
        raise ValueError(f"unknown device kind {kind!r}")
    if not math.isfinite(width_um) or width_um <= 0:
        raise ValueError(f"device width {width_um!r} um is not a positive number")

    # Split only above the limit
    limit = FINGER_LIMIT_UM[kind]
    count = 1
    if width_um > limit + EPSILON:
        count = math.ceil(width_um / limit - EPSILON)

    # Raise each finger to 0.42 um before snapping up to the grid, because the
    # kit's models have no bin below it and ngspice stops without a model.
    finger_um = max(width_um / count, MIN_FINGER_UM)
    steps = math.ceil(finger_um * 1000 / GRID_NM - EPSILON)
    return count, steps * GRID_NM / 1000


def stage_of(suffix):
    return "carry" if suffix.startswith("C") else "sum"


def reference_inverter(strength, ratio):
    """Reference inverter of a stage as {kind: (width_um, length_um)}.

    Below strength 1 the nfet stays at 0.42 um and the length grows instead,
    because the kit has no model bin below 0.42 um.
    """
    if not math.isfinite(strength) or strength <= 0:
        raise ValueError(f"stage strength {strength!r} is not a positive number")
    if strength >= 1:
        width, length = strength * REFERENCE_NFET_UM, LENGTH_UM
    else:
        width = REFERENCE_NFET_UM
        length = math.ceil(LENGTH_UM / strength * 1000 / GRID_NM - EPSILON) * GRID_NM / 1000
    return {NFET: (width, length), PFET: (ratio * width, length)}


def core_fingers(widths, carry, sum_strength):
    """Measured fingers of the core devices as {(suffix, kind): (fingers, finger_um)}.

    widths is the table of kimira.study.widths, and each stage takes the rows of its
    own strength, which must all be admitted.
    """
    from kimira.study.widths import stage_rows

    stages = {"carry": stage_rows(widths, "carry", carry), "sum": stage_rows(widths, "sum", sum_strength)}
    found = {}
    for suffix, _, _, _, stack in CORE:
        for kind in (NFET, PFET):
            row = stages[stage_of(suffix)][(kind, stack)]
            found[(suffix, kind)] = (row["fingers"], row["finger_um"])
    return found


def cin_width(fingers):
    """Total nfet gate width on CIN of one adder, in um."""
    return sum(fingers[(suffix, NFET)][0] * fingers[(suffix, NFET)][1]
               for suffix, gate, _, _, _ in CORE if gate == "CIN")


def align_fingers(rows, tolerance=STRIP_TOLERANCE):
    """Raise every finger within the tolerance below the widest of its kind to the widest.

    Fingers of one width can share diffusion without a width step, which would cost
    a column. The path check measures the raised fingers as drawn.
    """
    for kind in (NFET, PFET):
        found = [row["finger_um"] for row in rows if row["kind"] == kind]
        if not found:
            continue
        widest = max(found)
        for row in rows:
            if row["kind"] == kind and row["finger_um"] >= widest * (1 - tolerance) - EPSILON:
                row["finger_um"] = widest
                row["width_um"] = round(widest * row["fingers"], 4)
    return rows


def cell_rows(cell, ratio, fanout, drive, carry, sum_strength, widths):
    """Rows of one cell: the measured core and output inverters of the given drive."""
    if ratio <= 0 or fanout <= 0 or drive <= 0:
        raise ValueError(f"ratio, fanout and drive must be positive: {ratio}, {fanout}, {drive}")
    fingers = core_fingers(widths, carry, sum_strength)
    rows = []

    # Build the core networks, pull-downs first
    for kind, letter, side in ((NFET, "N", 2), (PFET, "P", 3)):
        for entry in CORE:
            suffix, gate, stack = entry[0], entry[1], entry[4]
            terminal_a, terminal_b = entry[side]
            count, finger_um = fingers[(suffix, kind)]
            rows.append({"cell": cell, "device": f"M{letter}{suffix}", "kind": kind, "gate": gate,
                         "terminal_a": terminal_a, "terminal_b": terminal_b, "bulk": BULK[kind],
                         "stack": stack, "width_um": round(count * finger_um, 4),
                         "fingers": count, "finger_um": finger_um})

    # Size the output inverters for the fan-out into CIN. The pfet follows the
    # nfet after the floor, so that a raised nfet does not skew the inverter.
    nfet_um = drive * cin_width(fingers) / fanout
    pfet_um = ratio * max(nfet_um, MIN_FINGER_UM)
    for kind, letter, width_um in ((NFET, "N", nfet_um), (PFET, "P", pfet_um)):
        for suffix, gate, output in OUTPUTS:
            rows.append(device_row(cell, f"M{letter}{suffix}", kind, gate, RAIL[kind], output, 1, width_um))
    return align_fingers(rows)


def device_row(cell, name, kind, gate, terminal_a, terminal_b, stack, width_um):
    fingers, finger_um = split_fingers(width_um, kind)
    return {
        "cell": cell, "device": name, "kind": kind, "gate": gate,
        "terminal_a": terminal_a, "terminal_b": terminal_b, "bulk": BULK[kind],
        "stack": stack, "width_um": round(width_um, 4),
        "fingers": fingers, "finger_um": finger_um,
    }


def table_rows(ratio, fanout, carry, sum_strength, widths):
    """Rows of both drive strengths."""
    return (cell_rows("kimira__mfa_1", ratio, fanout, 1, carry, sum_strength, widths)
            + cell_rows("kimira__mfa_2", ratio, fanout, 2, carry, sum_strength, widths))


def sites(rows, cell):
    """Width of one cell in sites, counted from its p fingers before it is drawn.

    The p side sets the width: a contacted pitch for each finger, a strip end on each
    side, and a diffusion break wherever the finger width steps.
    """
    pfets = [row for row in rows if row["cell"] == cell and row["kind"] == PFET]
    if not pfets:
        raise ValueError(f"no pfet rows for cell {cell}")
    count = sum(row["fingers"] for row in pfets)
    steps = len({row["finger_um"] for row in pfets}) - 1
    width = 2 * STRIP_END_UM + count * CONTACTED_PITCH_UM + steps * BREAK_UM
    return math.ceil(width / SITE_UM - EPSILON)


def check_budget(rows):
    """Fail unless every cell fits its width budget."""
    for cell, budget in BUDGET.items():
        count = sites(rows, cell)
        if count > budget:
            raise ValueError(f"{cell} needs about {count} sites, over its budget of {budget}")


def format_number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


def write_table(rows, path, command):
    write_rows(path, f"Generated by kimira.sizing: {command}", COLUMNS,
               [[format_number(row[column]) if isinstance(row[column], float) else row[column] for column in COLUMNS]
                for row in rows])


def parse_number(text, kind, where):
    try:
        value = int(text) if kind is int else float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: {text!r} is not a positive number")
    return value


def load_table(path):
    """Read a sizing table into a list of row dicts, checking every field."""
    rows = []
    for number, record in read_rows(path, COLUMNS, "sizing table"):
        where = f"{path} row {number}"
        if record["kind"] not in FINGER_LIMIT_UM:
            raise ValueError(f"{where}: unknown kind {record['kind']!r}")
        row = {column: record[column] for column in COLUMNS}
        row["stack"] = parse_number(record["stack"], int, f"{where} stack")
        row["width_um"] = parse_number(record["width_um"], float, f"{where} width_um")
        row["fingers"] = parse_number(record["fingers"], int, f"{where} fingers")
        row["finger_um"] = parse_number(record["finger_um"], float, f"{where} finger_um")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no device rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.sizing")
    parser.add_argument("--ratio", type=float, required=True, help="p/n width ratio of the reference inverter")
    parser.add_argument("--carry", type=float, required=True, help="strength of the carry stage's reference inverter")
    parser.add_argument("--sum", type=float, required=True, help="strength of the sum stage's reference inverter")
    parser.add_argument("--fanout", type=float, required=True, help="fan-out of the x1 output inverter into CIN")
    parser.add_argument("--widths", default="cells/kimira__mfa.widths.csv", help="table of kimira.study.widths")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    from kimira.study.widths import load_table as load_widths, lowest_sum_strength
    try:
        widths = load_widths(args.widths)
        lowest = lowest_sum_strength(widths)
        if abs(args.sum - lowest) > EPSILON:
            raise ValueError(f"the sum strength must be {lowest:g}, the lowest that the widths table admits")
        rows = table_rows(args.ratio, args.fanout, args.carry, args.sum, widths)
        check_budget(rows)
    except (OSError, ValueError) as error:
        print(f"kimira.sizing: error: {error}", file=sys.stderr)
        return 1

    # Leave the output path out, so that a rebuilt copy elsewhere reads the same
    command = (f"python -m kimira.sizing --ratio {args.ratio:g} --carry {args.carry:g} --sum {args.sum:g} "
               f"--fanout {args.fanout:g} --widths {args.widths}")
    write_table(rows, args.out, command)

    # Report the finger counts and widths in sites
    for cell in CELLS:
        counts = {kind: sum(row["fingers"] for row in rows if row["cell"] == cell and row["kind"] == kind)
                  for kind in (NFET, PFET)}
        print(f"{cell}: {counts[NFET]} nfet fingers, {counts[PFET]} pfet fingers, "
              f"about {sites(rows, cell)} sites (budget {BUDGET[cell]})")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
