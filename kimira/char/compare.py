"""Tables of the mirror adders against the kit's adders, for doc/results.rst"""

import argparse
import statistics
import sys
from pathlib import Path

from liberty.parser import select_cell, select_pin

from kimira.char import cells, kit, liberty
from kimira.char.settings import corners

PAIRS = (("kimira__mfa_1", "sky130_fd_sc_hd__fa_1"), ("kimira__mfa_2", "sky130_fd_sc_hd__fa_2"))
# Slew index of the delay rows in the document: the middle of the kit's index
SLEW_ROW = 3
# Load index of the energy figures: the smallest load, where the load's own energy is least
ENERGY_LOAD = 0
DELAYS = (("CIN", "COUT", "cell_rise"), ("CIN", "COUT", "cell_fall"), ("A", "SUM", "cell_rise"), ("A", "SUM", "cell_fall"))
SLEWS = (("CIN", "COUT", "rise_transition"), ("CIN", "COUT", "fall_transition"),
         ("A", "SUM", "rise_transition"), ("A", "SUM", "fall_transition"))


def arc_groups(cell_group, output, related):
    found = [group for group in select_pin(cell_group, output).get_groups("timing")
             if liberty.unquote(group["related_pin"]) == related]
    if not found:
        raise ValueError(f"{cell_group.args[0]}: no arc from {related} to {output}")
    return found


def worst_table(cell_group, output, related, name):
    """The larger entry of every sense's table, point by point, with the table's index."""
    grids = []
    index = None
    for group in arc_groups(cell_group, output, related):
        table = group.get_group(name)
        grids.append(table.get_array("values").tolist())
        index = ([float(x) for x in table.get_array("index_1").flatten()],
                 [float(x) for x in table.get_array("index_2").flatten()])
    shape = {(len(grid), len(grid[0])) for grid in grids}
    if len(shape) != 1:
        raise ValueError(f"{output} from {related}: {name} tables differ in shape")
    rows, columns = shape.pop()
    return index, [[max(grid[i][j] for grid in grids) for j in range(columns)] for i in range(rows)]


def energy(cell_group, output, related, slew_index, load_index):
    """Rise plus fall internal energy (pJ), the mean over the arc's internal power groups."""
    totals = []
    for group in select_pin(cell_group, output).get_groups("internal_power"):
        if liberty.unquote(group["related_pin"]) != related:
            continue
        total = 0.0
        for name in ("rise_power", "fall_power"):
            grid = group.get_group(name).get_array("values")
            if not (0 <= slew_index < grid.shape[0] and 0 <= load_index < grid.shape[1]):
                raise ValueError(f"{output} from {related}: entry ({slew_index}, {load_index}) lies past the "
                                 f"{grid.shape[0]} by {grid.shape[1]} {name} table")
            total += float(grid[slew_index][load_index])
        totals.append(total)
    if not totals:
        raise ValueError(f"{output} from {related}: no internal power")
    return statistics.fmean(totals)


def same_index(ours, theirs, what):
    for axis in range(2):
        if len(ours[axis]) != len(theirs[axis]) or any(
                abs(a - b) > 1e-6 * max(abs(b), 1e-9) for a, b in zip(ours[axis], theirs[axis])):
            raise ValueError(f"{what}: the index differs from the kit's")


def compare(library, kit_library, ours_name, kit_name, slew_row=SLEW_ROW, energy_load=ENERGY_LOAD):
    ours = select_cell(library, ours_name)
    theirs = select_cell(kit_library, kit_name)
    entry = cells.cell(ours_name)
    figures = {"area": (float(ours["area"]), float(theirs["area"]))}
    for pin in entry.inputs:
        figures[f"cap_{pin}"] = (float(select_pin(ours, pin)["capacitance"]) * 1000,
                                 float(select_pin(theirs, pin)["capacitance"]) * 1000)
    rows = {}
    for related, output, name in DELAYS + SLEWS:
        index, mine = worst_table(ours, output, related, name)
        kit_index, other = worst_table(theirs, output, related, name)
        same_index(index, kit_index, f"{ours_name} {name} {related} to {output}")
        rows[(related, output, name)] = (index, mine, other)
        ratios = [a / b for row_a, row_b in zip(mine, other) for a, b in zip(row_a, row_b)]
        figures[f"{name}_{related}_{output}_ratio"] = (statistics.fmean(ratios), min(ratios), max(ratios))
    for related, output in (("CIN", "COUT"), ("A", "SUM")):
        figures[f"energy_{related}_{output}"] = (energy(ours, output, related, slew_row, energy_load) * 1000,
                                                 energy(theirs, output, related, slew_row, energy_load) * 1000)
    figures["leakage"] = (float(ours["cell_leakage_power"]), float(theirs["cell_leakage_power"]))
    return figures, rows


def rst_table(header, body):
    widths = [max(len(str(row[k])) for row in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def same_method_lines(pairs, same):
    """The kit's adders characterised like the mirror adders: energy, leakage and delay ratios."""
    body = []
    for (ours_name, kit_name), (figures, _) in pairs.items():
        other, _ = same[(ours_name, kit_name)]
        row = [f"{ours_name} / {kit_name}"]
        for related, output in (("CIN", "COUT"), ("A", "SUM")):
            row.append(f"{other[f'energy_{related}_{output}'][0]:.1f} / {other[f'energy_{related}_{output}'][1]:.1f}")
        row.append(f"{other['leakage'][0] * 1000:.1f} / {other['leakage'][1] * 1000:.1f}")
        for related, output, name in DELAYS:
            row.append(f"{other[f'{name}_{related}_{output}_ratio'][0]:.3f}")
        body.append(row)
    header = ["cells", "CIN>COUT fJ", "A>SUM fJ", "leakage pW"] + [f"{related}>{output} {name}"
                                                                    for related, output, name in DELAYS]
    return rst_table(header, body)


def fragment(results, generator, same=None):
    """The generated part of doc/results.rst."""
    lines = [f".. Generated by {generator}", ""]
    for corner, pairs in results.items():
        title = f"{corner.name}, {corner.vdd:.2f} V, {corner.temp:g} C"
        lines += [title, "^" * len(title), ""]
        body = []
        for (ours_name, kit_name), (figures, _) in pairs.items():
            area, kit_area = figures["area"]
            body.append([ours_name, kit_name, f"{area:.2f}", f"{kit_area:.2f}"]
                        + [f"{figures[f'cap_{pin}'][0]:.2f} / {figures[f'cap_{pin}'][1]:.2f}" for pin in ("A", "B", "CIN")]
                        + [f"{figures['leakage'][0]:.4g} / {figures['leakage'][1]:.4g}"])
        lines += rst_table(["cell", "kit cell", "area um2", "kit area um2", "A fF", "B fF", "CIN fF", "leakage nW"],
                           body)
        lines += [""]

        # Delays and slews at the middle slew, every load
        for (ours_name, kit_name), (figures, rows) in pairs.items():
            index, _, _ = rows[DELAYS[0]]
            lines += [f"{ours_name} against {kit_name} at input slew {index[0][SLEW_ROW]:g} ns (ns, ours / kit's):", ""]
            header = ["load pF"] + [f"{related}>{output} {name}" for related, output, name in DELAYS + SLEWS]
            body = []
            for load_index, load in enumerate(index[1]):
                row = [f"{load:.4g}"]
                for key in DELAYS + SLEWS:
                    _, mine, other = rows[key]
                    row.append(f"{mine[SLEW_ROW][load_index]:.3f} / {other[SLEW_ROW][load_index]:.3f}")
                body.append(row)
            lines += rst_table(header, body) + [""]
            body = []
            for related, output, name in DELAYS + SLEWS:
                mean, low, high = figures[f"{name}_{related}_{output}_ratio"]
                body.append([f"{related} to {output}", name, f"{mean:.3f}", f"{low:.3f}", f"{high:.3f}"])
            lines += [f"Ratio of {ours_name} to {kit_name} over all 49 points:", ""]
            lines += rst_table(["arc", "table", "mean", "least", "greatest"], body) + [""]
            body = [[f"{related} to {output}", f"{figures[f'energy_{related}_{output}'][0]:.2f}",
                     f"{figures[f'energy_{related}_{output}'][1]:.2f}"]
                    for related, output in (("CIN", "COUT"), ("A", "SUM"))]
            lines += [f"Internal energy, rise plus fall, at input slew {index[0][SLEW_ROW]:g} ns and load "
                      f"{index[1][ENERGY_LOAD]:g} pF (fJ):", ""]
            lines += rst_table(["arc", ours_name, kit_name], body) + [""]
        if same:
            lines += ["The kit's adders characterised the same way, on the netlists that ``signoff extract`` writes "
                      "from the kit's layouts: internal energy at the same point, leakage, and the mean ratio of "
                      "each mirror adder's delays to the kit adder's over all 49 points (ours / kit's):", ""]
            lines += same_method_lines(pairs, same[corner]) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.char.compare")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out", default="doc/results_adders.inc")
    parser.add_argument("--run", required=True, help="the command and commit that made the Liberty files")
    parser.add_argument("--same-method", help="folder of Liberty files of the kit's adders from kimira.char.run")
    parser.add_argument("--same-run", help="the command and commit that made those files")
    args = parser.parse_args(argv)
    try:
        results = {}
        same = {} if args.same_method else None
        for corner in corners():
            library = liberty.read(Path(args.lib_dir) / liberty.file_name(corner))
            kit_library = kit.library(kit.library_path(corner.name))
            results[corner] = {pair: compare(library, kit_library, *pair) for pair in PAIRS}
            if args.same_method:
                other = liberty.read(Path(args.same_method) / liberty.file_name(corner))
                same[corner] = {pair: compare(library, other, *pair) for pair in PAIRS}
        generator = f"kimira.char.compare from {args.lib_dir}/*.lib as made by {args.run}"
        if args.same_method:
            if not args.same_run:
                raise ValueError("--same-method needs --same-run")
            generator += f", and from the kit's adders as made by {args.same_run}"
        Path(args.out).write_text(fragment(results, generator, same) + "\n")
        print(f"wrote {args.out}")
    except (OSError, ValueError) as error:
        print(f"kimira.char.compare: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
