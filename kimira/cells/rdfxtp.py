"""Retention flip-flop layout"""

import sys
from pathlib import Path

from kimira.layout.cell import Style, main

ROOT = Path(__file__).resolve().parents[2]
STICK = ROOT / "cells" / "kimira__rdfxtp_1.stick"
TABLE = ROOT / "cells" / "kimira__rdfxtp_1.devices.csv"

# The series nodes of the NOR and of both feedback inverters are plain shared diffusion
STYLE = Style(pins=("CLK", "D", "SAVE", "Q"), contactless=frozenset({"cx1", "cx2", "mn", "mp", "sn", "sp"}), always_on=True)

if __name__ == "__main__":
    sys.exit(main("rdfxtp", STICK, TABLE, STYLE))
