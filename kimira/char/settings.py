"""Corners and ngspice settings of every characterisation run"""

import tomllib

from kimira.char.deck import Corner
from kimira.spice import ROOT

LIMITS = ROOT / "signoff" / "kimira.limits.toml"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise ValueError(f"{path}: no corners")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]
