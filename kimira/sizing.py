"""Mirror full adder sizing"""

import argparse
import csv
import math
import sys
from pathlib import Path

from kimira.table import read_rows

NFET = "nfet_01v8"
PFET = "pfet_01v8_hvt"
REFERENCE_NFET_UM = 0.42
LENGTH_UM = 0.15
SUM_STRENGTH = 0.5
FINGER_LIMIT_UM = {NFET: 0.65, PFET: 1.0}
MIN_FINGER_UM = 0.42
GRID_NM = 5
BULK = {NFET: "VNB", PFET: "VPB"}
RAIL = {NFET: "VGND", PFET: "VPWR"}
CELLS = ("kimira__mfa_1", "kimira__mfa_2")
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


def core_widths(ratio, carry, sum_strength=SUM_STRENGTH):
    """Design widths of the core devices as {(suffix, kind): width_um}."""
    strengths = {"carry": carry, "sum": sum_strength}
    widths = {}
    for suffix, _, _, _, stack in CORE:
        strength = strengths[stage_of(suffix)]
        widths[(suffix, NFET)] = stack * strength * REFERENCE_NFET_UM
        widths[(suffix, PFET)] = stack * ratio * strength * REFERENCE_NFET_UM
    return widths


def check_rule(ratio, carry, sum_strength=SUM_STRENGTH):
    """Fail unless every core finger keeps its design width.

    A finger raised to the 0.42 um floor no longer has k times its stage's
    reference W/L, so its path would be stronger than the stage's other paths.
    """
    for name, strength in (("carry", carry), ("sum", sum_strength)):
        if not math.isfinite(strength) or strength <= 0:
            raise ValueError(f"{name} strength {strength!r} is not a positive number")
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"p/n ratio {ratio!r} is not a positive number")
    for (suffix, kind), width in core_widths(ratio, carry, sum_strength).items():
        fingers, _ = split_fingers(width, kind)
        if width / fingers < MIN_FINGER_UM - EPSILON:
            strength = carry if stage_of(suffix) == "carry" else sum_strength
            raise ValueError(
                f"{stage_of(suffix)} strength {strength:g}: {kind} {suffix} needs fingers of "
                f"{width / fingers:.4f} um, below the {MIN_FINGER_UM} um floor, so its path "
                "would not match the stage's reference inverter")


def cin_width(ratio, carry, sum_strength=SUM_STRENGTH):
    """Total nfet gate width on CIN of one adder, in um."""
    widths = core_widths(ratio, carry, sum_strength)
    return sum(widths[(suffix, NFET)] for suffix, gate, _, _, _ in CORE if gate == "CIN")


def device_row(cell, name, kind, gate, terminal_a, terminal_b, stack, width_um):
    fingers, finger_um = split_fingers(width_um, kind)
    return {
        "cell": cell, "device": name, "kind": kind, "gate": gate,
        "terminal_a": terminal_a, "terminal_b": terminal_b, "bulk": BULK[kind],
        "stack": stack, "width_um": round(width_um, 4),
        "fingers": fingers, "finger_um": finger_um,
    }


def cell_rows(cell, ratio, fanout, drive, carry, sum_strength=SUM_STRENGTH):
    """Rows of one cell: the shared core and output inverters of the given drive."""
    if ratio <= 0 or fanout <= 0 or drive <= 0:
        raise ValueError(f"ratio, fanout and drive must be positive: {ratio}, {fanout}, {drive}")
    check_rule(ratio, carry, sum_strength)

    rows = []
    widths = core_widths(ratio, carry, sum_strength)

    # Build the core networks, pull-downs first
    for kind, letter, side in ((NFET, "N", 2), (PFET, "P", 3)):
        for entry in CORE:
            suffix, gate, stack = entry[0], entry[1], entry[4]
            terminal_a, terminal_b = entry[side]
            rows.append(device_row(cell, f"M{letter}{suffix}", kind, gate,
                                   terminal_a, terminal_b, stack, widths[(suffix, kind)]))

    # Size the output inverters for the fan-out into CIN. The pfet follows the
    # nfet after the floor, so that a raised nfet does not skew the inverter.
    nfet_um = drive * cin_width(ratio, carry, sum_strength) / fanout
    pfet_um = ratio * max(nfet_um, MIN_FINGER_UM)
    for kind, letter, width_um in ((NFET, "N", nfet_um), (PFET, "P", pfet_um)):
        for suffix, gate, output in OUTPUTS:
            rows.append(device_row(cell, f"M{letter}{suffix}", kind, gate,
                                   RAIL[kind], output, 1, width_um))
    return rows


def table_rows(ratio, fanout, carry):
    """Rows of both drive strengths."""
    return (cell_rows("kimira__mfa_1", ratio, fanout, 1, carry)
            + cell_rows("kimira__mfa_2", ratio, fanout, 2, carry))


def format_number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


def write_table(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by kimira.sizing: {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([format_number(row[column]) if isinstance(row[column], float) else row[column]
                             for column in COLUMNS])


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
    parser.add_argument("--fanout", type=float, required=True, help="fan-out of the x1 output inverter into CIN")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        rows = table_rows(args.ratio, args.fanout, args.carry)
    except ValueError as error:
        print(f"kimira.sizing: error: {error}", file=sys.stderr)
        return 1

    # Leave the output path out, so that a rebuilt copy elsewhere reads the same
    command = f"python -m kimira.sizing --ratio {args.ratio:g} --carry {args.carry:g} --fanout {args.fanout:g}"
    write_table(rows, args.out, command)

    # Report the finger counts
    for cell in CELLS:
        counts = {kind: sum(row["fingers"] for row in rows if row["cell"] == cell and row["kind"] == kind)
                  for kind in (NFET, PFET)}
        print(f"{cell}: {counts[NFET]} nfet fingers, {counts[PFET]} pfet fingers")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
