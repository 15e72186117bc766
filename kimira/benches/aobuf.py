"""Always-on buffer figures"""

import bisect
import os
import re
import sys
from pathlib import Path

from kimira.char.liberty import cell_of, file_name, read, timing_group, unquote
from kimira.char.settings import corners
from kimira.spice import ROOT, post_main, read_measures, require_numbers

CELL = "kimira__aobuf_1"
OUTPUT = "X"
INPUT = "A"
SENSE = "positive_unate"
LIBRARY_DIR = ROOT / "lib"
MEASURES = ("kapwr", "vpwr", "load_ff", "slew_rise", "slew_fall", "x_start", "x_high", "x_low")
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
RAIL_MARGIN = 0.10
SUPPLY_TOLERANCE = 1e-3
LIBERTY_TOLERANCE = 0.10
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_UNITS_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
UNIT = re.compile(r"^\s*([0-9.]+)\s*([a-zA-Z]+)\s*$")
# Thresholds that the deck measures at, each as the Liberty's default where it is left out
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
              "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
              "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_rise": 80,
              "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1}


def at_rail(value, high, vdd):
    rail = vdd if high else 0.0
    return abs(value - rail) <= RAIL_MARGIN * vdd


def crossings(values, vdd):
    """Which edges of X pass through half supply, as the deck decides before it measures a delay."""
    half = vdd / 2
    return {"rise": values["x_start"] < half < values["x_high"],
            "fall": values["x_high"] > half > values["x_low"]}


def check_supplies(values, vdd, source):
    if abs(values["kapwr"] - vdd) > SUPPLY_TOLERANCE:
        raise ValueError(f"{source}: KAPWR is {values['kapwr']:.4f} V, not the corner's {vdd:g} V")
    if abs(values["vpwr"]) > SUPPLY_TOLERANCE:
        raise ValueError(f"{source}: VPWR is {values['vpwr']:.4f} V, not held at 0 V")
    for name in ("load_ff", "slew_rise", "slew_fall"):
        if not values[name] > 0:
            raise ValueError(f"{source}: {name} ({values[name]:.4g}) is not positive")


def library_path(environ, vdd):
    """The committed Liberty of the corner that signoff runs."""
    name = environ.get("SIGNOFF_CORNER")
    if not name:
        raise ValueError("SIGNOFF_CORNER is not set")
    found = [corner for corner in corners() if corner.name == name]
    if not found:
        raise ValueError(f"SIGNOFF_CORNER {name} is not a corner of the specification")
    if abs(found[0].vdd - vdd) > 1e-6:
        raise ValueError(f"SIGNOFF_VDD {vdd:g} V is not the supply of corner {name} ({found[0].vdd:g} V)")
    return LIBRARY_DIR / file_name(found[0])


def unit_scale(text, units, what, path):
    match = UNIT.match(unquote(text))
    if not match or match.group(2).lower() not in units:
        raise ValueError(f"{path}: {what} {text} is not a unit that the post reads")
    return float(match.group(1)) * units[match.group(2).lower()]


def library_units(library, path):
    """Liberty time in ns and capacitance in pF, as scale factors."""
    if "time_unit" not in library:
        raise ValueError(f"{path}: no time_unit")
    time_ns = unit_scale(library["time_unit"], TIME_UNITS_NS, "time_unit", path)
    loads = library.get_attributes("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2:
        raise ValueError(f"{path}: capacitive_load_unit is missing or malformed")
    scale, unit = loads[0]
    load_pf = float(scale) * unit_scale(f"1{unquote(unit)}", LOAD_UNITS_PF, "capacitive_load_unit", path)
    return time_ns, load_pf


def check_thresholds(library, path):
    for name, expected in THRESHOLDS.items():
        if name in library and float(unquote(library[name])) != expected:
            raise ValueError(f"{path}: {name} is {unquote(library[name])}, but the bench measures at {expected}")


def template_variables(library, template, path):
    for group in library.get_groups("lu_table_template"):
        if unquote(group.args[0]) == template:
            return tuple(unquote(group.get(f"variable_{axis}", "")) for axis in (1, 2))
    raise ValueError(f"{path}: no lu_table_template {template}")


def interpolate(first, second, grid, point, where):
    """Bilinear value of a table at a point inside its index; the index must bracket the point."""
    x, y = point
    for axis, index, value in (("index_1", first, x), ("index_2", second, y)):
        if len(index) < 2 or list(index) != sorted(index):
            raise ValueError(f"{where}: {axis} is not an ascending list of two or more entries")
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{where}: {value:.6g} lies outside {axis} ({index[0]:g} to {index[-1]:g})")
    i = min(max(bisect.bisect_right(first, x) - 1, 0), len(first) - 2)
    j = min(max(bisect.bisect_right(second, y) - 1, 0), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j]
            + (1 - u) * v * grid[i][j + 1] + u * v * grid[i + 1][j + 1])


def lookup_table(library, group, name, where, path):
    """The one table of a name in a timing group, as (slews in ns, loads in pF, values in ns).

    Fails unless there is exactly one, its template indexes input slew by output load, and its
    values match its indices.
    """
    time_ns, unit_pf = library_units(library, path)
    found = group.get_groups(name)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} tables, not one")
    variables = template_variables(library, unquote(found[0].args[0]), path)
    if variables != TEMPLATE_VARIABLES:
        raise ValueError(f"{where}: the template's variables are {variables}, not {TEMPLATE_VARIABLES}")
    first = [float(x) * time_ns for x in found[0].get_array("index_1").flatten()]
    second = [float(x) * unit_pf for x in found[0].get_array("index_2").flatten()]
    grid = found[0].get_array("values") * time_ns
    if grid.shape != (len(first), len(second)):
        raise ValueError(f"{where}: values are {grid.shape[0]} by {grid.shape[1]}, "
                         f"not {len(first)} by {len(second)}")
    return first, second, grid.tolist()


def output_pin(cell_group):
    """The cell group once it is known to hold the output pin, since select_pin fails with a TypeError."""
    if not any(unquote(pin.args[0]) == OUTPUT for pin in cell_group.get_groups("pin")):
        raise ValueError(f"{CELL} has no pin {OUTPUT}")
    return cell_group


def liberty_delays(path, slews_ns, load_pf):
    """The cell's delays (ns) from A to X in a Liberty, at each edge's slew (ns) and the load (pF)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty {path} does not exist")
    try:
        library = read(path)
    except Exception as error:
        raise ValueError(f"{path}: not readable as Liberty ({type(error).__name__}: {error})") from None
    library_units(library, path)
    check_thresholds(library, path)
    try:
        cell_group = cell_of(library, CELL)
        group = timing_group(output_pin(cell_group), OUTPUT, INPUT, SENSE)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    delays = {}
    for edge, table in EDGES.items():
        where = f"{path}, {CELL} {table}"
        first, second, grid = lookup_table(library, group, table, where, path)
        delays[edge] = interpolate(first, second, grid, (slews_ns[edge], load_pf), where)
    return delays


def compare(delays_ps, values, library):
    """Liberty delays, their ratios to the bench's and whether every ratio is within tolerance."""
    slews_ns = {edge: values[f"slew_{edge}"] * 1e9 for edge in EDGES}
    load_pf = values["load_ff"] * 1e-3
    listed = liberty_delays(library, slews_ns, load_pf)
    results = {}
    agrees = True
    for edge in EDGES:
        expected = listed[edge] * 1e3
        if not expected > 0:
            raise ValueError(f"{library}: {CELL} {EDGES[edge]} at this point is {expected:.4g} ps")
        ratio = delays_ps[edge] / expected
        inside = abs(ratio - 1) <= LIBERTY_TOLERANCE
        agrees = agrees and inside
        print(f"aobuf: {edge} delay {delays_ps[edge]:.2f} ps against {expected:.2f} ps in "
              f"{Path(library).name} at {slews_ns[edge] * 1e3:.1f} ps and {load_pf * 1e3:.3f} fF, ratio "
              f"{ratio:.4f}{'' if inside else f', beyond {LIBERTY_TOLERANCE:.0%}'}", flush=True)
        results[f"liberty_{edge}_ps"] = expected
        results[f"ratio_{edge}"] = ratio
    results["liberty_agrees"] = 1.0 if agrees else 0.0
    return results


def figures(text, vdd, source="run.log", library=None):
    """Return the printed figures from the deck's output and the Liberty of the corner."""
    values = read_measures(text, MEASURES, source)
    require_numbers(values, MEASURES, source)
    check_supplies(values, vdd, source)

    # Judge X at its low rail before A rises and at each rail after each edge, so both edges are real
    readings = (("x_start", False, "before A rises"), ("x_high", True, "after A rises"),
                ("x_low", False, "after A falls"))
    alive = True
    for name, high, when in readings:
        inside = at_rail(values[name], high, vdd)
        alive = alive and inside
        print(f"aobuf: X reads {values[name]:.4f} V {when}, "
              f"{'within' if inside else 'not within'} {RAIL_MARGIN:.0%} of its {'high' if high else 'low'} rail",
              flush=True)
    results = {"alive": 1.0 if alive else 0.0, "x_start_v": values["x_start"],
               "x_high_v": values["x_high"], "x_low_v": values["x_low"]}

    # Time only the edges on which X crossed half supply
    crossed = crossings(values, vdd)
    delays_ps = {}
    for edge, through in crossed.items():
        if not through:
            print(f"aobuf: X did not {edge} through half supply, so it has no {edge} delay", flush=True)
            continue
        name = f"delay_{edge}"
        delay = read_measures(text, [name], source)[name]
        if not delay > 0:
            raise ValueError(f"{source}: {name} ({delay:.4g} s) is not positive")
        delays_ps[edge] = delay * 1e12
        results[f"delay_{edge}_ps"] = delays_ps[edge]

    # Compare with the Liberty only when both edges were timed
    if len(delays_ps) < len(EDGES):
        print("aobuf: X did not make both edges, so it is not compared with the Liberty", flush=True)
        return results
    if library is None:
        raise ValueError("no Liberty to compare the delays with")
    results.update(compare(delays_ps, values, library))
    return results


def main(environ=None, library=None):
    environ = os.environ if environ is None else environ

    def judged(text, vdd, source):
        path = library if library is not None else library_path(environ, vdd)
        return figures(text, vdd, source, path)

    return post_main("aobuf", judged, environ)


if __name__ == "__main__":
    sys.exit(main())
