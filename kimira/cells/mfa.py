"""Mirror full adder layout"""

import sys
from pathlib import Path

from kimira.layout.cell import Style, main

ROOT = Path(__file__).resolve().parents[2]
STICK = ROOT / "cells" / "kimira__mfa.stick"
TABLE = ROOT / "cells" / "kimira__mfa.sizing.csv"
# Inner nodes that exactly two single-finger nfets share are plain diffusion
STYLE = Style(pins=("A", "B", "CIN", "COUT", "SUM"), contactless=frozenset({"cn1", "sn2"}))

if __name__ == "__main__":
    sys.exit(main("mfa", STICK, TABLE, STYLE))
