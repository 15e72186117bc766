"""Mirror full adder layout"""

import sys
from pathlib import Path

from kimira.layout.cell import Style, main

ROOT = Path(__file__).resolve().parents[2]
STICK = ROOT / "cells" / "kimira__mfa.stick"
TABLE = ROOT / "cells" / "kimira__mfa.sizing.csv"
STYLE = Style(pins=("A", "B", "CIN", "COUT", "SUM"))

if __name__ == "__main__":
    sys.exit(main("mfa", STICK, TABLE, STYLE))
