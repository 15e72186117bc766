"""The kit's Liberty: table index and figures of its adders"""

import os
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty, select_cell, select_pin

from kimira.spice import pdk_root

KIT_LIBRARIES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}


def library_path(corner):
    if corner not in KIT_LIBRARIES:
        raise ValueError(f"no kit Liberty for corner {corner}")
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIBRARIES[corner]
    if not path.is_file():
        raise FileNotFoundError(f"kit Liberty {path} does not exist")
    return path


@lru_cache(maxsize=None)
def library(path):
    print(f"reading {os.path.basename(str(path))}", flush=True)
    return parse_liberty(Path(path).read_text())


def timing_groups(cell_group, output):
    return select_pin(cell_group, output).get_groups("timing")


def index(corner, kit_cell, outputs):
    """Slews (ns) and each output's loads (pF) of the kit cell's delay tables."""
    cell_group = select_cell(library(library_path(corner)), kit_cell)
    slews = None
    loads = {}
    for output in outputs:
        groups = timing_groups(cell_group, output)
        if not groups:
            raise ValueError(f"{kit_cell} at {corner}: pin {output} has no timing groups")
        table = groups[0].get_group("cell_rise")
        first = [float(x) for x in table.get_array("index_1").flatten()]
        second = [float(x) for x in table.get_array("index_2").flatten()]
        if slews is not None and first != slews:
            raise ValueError(f"{kit_cell} at {corner}: pins use different slew indices")
        slews = first
        loads[output] = second
    return slews, loads


def cell_figures(corner, kit_cell):
    cell_group = select_cell(library(library_path(corner)), kit_cell)
    leakage = [float(group["value"]) for group in cell_group.get_groups("leakage_power")]
    return {"area": float(cell_group["area"]), "leakage": leakage,
            "cell_leakage_power": float(cell_group["cell_leakage_power"])}


def settle_bounds(corner, kit_cell, outputs, load=-1):
    """For each slew, the kit cell's slowest delay plus slew at its largest load, or another one (ns)."""
    cell_group = select_cell(library(library_path(corner)), kit_cell)
    bounds = None
    for output in outputs:
        for group in timing_groups(cell_group, output):
            delays = [group.get_group(name).get_array("values") for name in ("cell_rise", "cell_fall")]
            slews = [group.get_group(name).get_array("values") for name in ("rise_transition", "fall_transition")]
            rows = [max(float(delay[i][load]) for delay in delays) + max(float(slew[i][load]) for slew in slews)
                    for i in range(len(delays[0]))]
            bounds = rows if bounds is None else [max(a, b) for a, b in zip(bounds, rows)]
    if bounds is None:
        raise ValueError(f"{kit_cell} at {corner}: no timing groups")
    return bounds


def flop_index(corner, kit_cell, constraint_load, clock="CLK", data="D", output="Q"):
    """Index of the kit flop's delay, constraint and pulse-width tables (ns and pF)."""
    cell_group = select_cell(library(library_path(corner)), kit_cell)
    slews, loads = index(corner, kit_cell, [output])
    settle = settle_bounds(corner, kit_cell, [output])

    def first_table(pin, timing_type, table):
        for group in select_pin(cell_group, pin).get_groups("timing"):
            if str(group["timing_type"]).strip('"') == timing_type:
                found = group.get_group(table)
                return ([float(x) for x in found.get_array("index_1").flatten()],
                        [float(x) for x in found.get_array("index_2").flatten()] if "index_2" in found else None)
        raise ValueError(f"{kit_cell} at {corner}: pin {pin} has no {timing_type} {table}")

    related, constrained = first_table(data, "setup_rising", "rise_constraint")
    pulse, _ = first_table(clock, "min_pulse_width", "rise_constraint")
    if constrained is None:
        raise ValueError(f"{kit_cell} at {corner}: the setup table of {data} has no second index")
    return {"slews": slews, "loads": loads[output], "related": related, "constrained": constrained,
            "pulse": pulse, "settle": settle,
            "constraint_settle": settle_bounds(corner, kit_cell, [output], constraint_load),
            "load_settle": [settle_bounds(corner, kit_cell, [output], load)[0] for load in range(len(loads[output]))]}
