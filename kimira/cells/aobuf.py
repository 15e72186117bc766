"""Always-on buffer layout"""

import sys
from pathlib import Path

from kimira.layout.cell import Style, main

ROOT = Path(__file__).resolve().parents[2]
STICK = ROOT / "cells" / "kimira__aobuf_1.stick"
TABLE = ROOT / "cells" / "kimira__aobuf_1.devices.csv"

# Both inverters on KAPWR, so VPWR only crosses the cell as a rail
STYLE = Style(pins=("A", "X"), always_on=True)

if __name__ == "__main__":
    sys.exit(main("aobuf", STICK, TABLE, STYLE))
