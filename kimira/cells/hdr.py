"""Header switch layout"""

import argparse
import math
import sys
import time
from pathlib import Path

from kimira.layout.canvas import Canvas
from kimira.layout.cell import ALWAYS_ON, Template
from kimira.sizing import load_table
from kimira.tech import load_rules, load_template

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "cells" / "kimira__hdr.devices.csv"
GRID = 0.005
BUDGET = {"kimira__hdr_1": 14, "kimira__hdr_2": 26}
EPSILON = 1e-9


class HeaderError(Exception):
    pass


def snap_down(value):
    return math.floor(value / GRID + EPSILON) * GRID


def snap_up(value):
    return math.ceil(value / GRID - EPSILON) * GRID


def switch_row(rows, cell):
    """The one pfet row of a switch in the device table."""
    found = [row for row in rows if row["cell"] == cell]
    if len(found) != 1:
        raise HeaderError(f"{cell} needs exactly one device row, the table has {len(found)}")
    row = found[0]
    expected = {"kind": "pfet_01v8_hvt", "gate": "SLEEP", "terminal_a": ALWAYS_ON, "terminal_b": "VPWR",
                "bulk": ALWAYS_ON}
    for column, value in expected.items():
        if row[column] != value:
            raise HeaderError(f"{cell}: {column} is {row[column]}, a header switch needs {value}")
    if row["fingers"] < 1:
        raise HeaderError(f"{cell}: {row['fingers']} fingers")
    if abs(row["fingers"] * row["finger_um"] - row["width_um"]) > EPSILON:
        raise HeaderError(f"{cell}: {row['fingers']} fingers of {row['finger_um']} um are not {row['width_um']} um")
    return row


class Floor:
    """Heights and columns of one switch, each taken from the rule and template tables."""

    def __init__(self, t, rules, fingers, finger_um):
        value = rules.value
        self.t = t
        self.fingers = fingers

        # Fingers in the n-well half, up to the template's p diffusion edge
        self.diff_top = t.p_top
        self.diff_bottom = t.p_top - finger_um
        well_floor = max(t.nwell_bottom + value("difftap.8"), t.psdm_bottom + value("psd.5a"),
                         t.hvtp_bottom + value("hvtp.3"))
        if self.diff_bottom < well_floor - EPSILON:
            raise HeaderError(f"a {finger_um} um finger reaches {self.diff_bottom:.3f} um, "
                              f"below the n-well half's floor at {well_floor:.3f} um")

        # n-well tap column at the left edge, under the KAPWR strip
        self.tap_x = t.site / 2
        # Keep the tap's nsdm clear of a neighbour's nsdm below the well, as the kit's taps do
        self.tap_nsdm_bottom = t.nsdm_top + value("nsdm.1")
        self.tap_bottom = max(t.nwell_bottom + value("difftap.10"), self.tap_nsdm_bottom + value("nsd.5b"))
        self.nsdm_top = t.height - t.implant_overhang
        self.tap_top = self.nsdm_top - value("nsd.5b")
        self.tap_right = self.tap_x + t.licon / 2
        self.implant_edge = snap_up(self.tap_right + value("nsd.5b"))

        # p strip beside the tap
        left = max(self.tap_right + t.diff_space, self.implant_edge + value("psd.5a"))
        self.first_region = snap_up(left) + t.diff_end
        self.strip_left = self.first_region - t.diff_end
        self.strip_right = self.region_x(fingers) + t.diff_end
        self.sites = math.ceil((self.strip_right + t.diff_space / 2) / t.site - EPSILON)
        self.width = self.sites * t.site

        # Gate strap below the strip, as high as the p-diffusion contact spacing allows
        self.gate_y = snap_down(self.diff_bottom - t.licon_poly_pdiff - t.licon / 2)
        self.strap_half = t.licon / 2 + t.licon_poly_end
        if self.gate_y + self.strap_half > self.diff_bottom - t.poly_diff + EPSILON:
            raise HeaderError("the gate strap meets the p diffusion")
        self.npc_bottom = self.gate_y - t.licon / 2 - t.npc_licon
        self.npc_top = self.gate_y + t.licon / 2 + t.npc_licon

        # Substrate taps on VGND, under the lower psdm band that the kit's tap cells draw
        self.psdm_bottom = t.implant_overhang
        self.psdm_top = t.psdm_bottom - value("psdm.1")
        self.ptap_bottom = self.psdm_bottom + value("psd.5b")
        self.ptap_top = min(self.psdm_top - value("psd.5b"),
                            self.gate_y - t.licon / 2 - t.licon_poly_pdiff,
                            self.gate_y - self.strap_half - value("poly.5"))
        if self.ptap_top - self.ptap_bottom < t.licon + 2 * value("licon.7") - EPSILON:
            raise HeaderError("no room for a substrate tap contact below the gate strap")
        self.ptap_licon = self.ptap_bottom + value("licon.7")
        if self.ptap_licon + t.licon > self.npc_bottom - t.npc_diff_licon + EPSILON:
            raise HeaderError("the substrate tap contact meets the gate contacts' npc")

    def region_x(self, index):
        return self.first_region + index * self.t.pitch

    def gate_x(self, index):
        return self.region_x(index) + self.t.pitch / 2

    def region_net(self, index):
        return ALWAYS_ON if index % 2 == 0 else "VPWR"


def contact_rows(low, high, licon, space):
    """Bottom edges of a column of contacts from low upwards, as many as fit below high."""
    rows = []
    y = low
    while y + licon <= high + EPSILON:
        rows.append(round(y, 4))
        y += licon + space
    return rows


def draw(cell, fingers, finger_um):
    t = Template(load_rules(), load_template())
    rules = load_rules()
    floor = Floor(t, rules, fingers, finger_um)
    canvas = Canvas(cell)
    width, height = floor.width, t.height
    half = t.licon / 2

    # Frame, wells and implants
    canvas.box("prBoundary", 0, 0, width, height, "boundary")
    canvas.box("areaid", 0, 0, width, height, "standardc")
    canvas.box("nwell", -t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, height + t.nwell_overhang)
    canvas.box("hvtp", 0, t.hvtp_bottom, width, height)
    canvas.box("nsdm", 0, -t.implant_overhang, width, floor.psdm_bottom)
    canvas.box("psdm", 0, floor.psdm_bottom, width, floor.psdm_top)
    canvas.box("nsdm", 0, floor.tap_nsdm_bottom, floor.implant_edge, floor.nsdm_top)
    canvas.box("psdm", floor.implant_edge, t.psdm_bottom, width, height + t.implant_overhang)
    canvas.box("psdm", 0, floor.nsdm_top, floor.implant_edge, height + t.implant_overhang)

    # Rails, joined to their li1 by one mcon a site
    for y, name in ((0.0, "VGND"), (height, "VPWR")):
        canvas.box("met1", 0, y - t.rail / 2, width, y + t.rail / 2)
        canvas.box("met1", 0, y - t.rail / 2, width, y + t.rail / 2, "pin")
        canvas.box("li1", 0, y - t.rail_li / 2, width, y + t.rail_li / 2)
        canvas.label("met1", name, t.site / 2, y)
        for k in range(floor.sites):
            x = t.site / 2 + k * t.site
            canvas.box("mcon", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2)

    # p strip and its contacts
    canvas.box("diff", floor.strip_left, floor.diff_bottom, floor.strip_right, floor.diff_top)
    rows = contact_rows(floor.diff_bottom + t.licon_diff, floor.diff_top - t.licon_diff, t.licon, t.licon_space)
    if not rows:
        raise HeaderError(f"a {finger_um} um finger holds no contact")
    li_bottom = rows[0] - t.li_licon
    li_top = rows[-1] + t.licon + t.li_licon
    rail_li_bottom = height - t.rail_li / 2
    kapwr_y = t.y(t.always_on_row)
    for index in range(fingers + 1):
        x = floor.region_x(index)
        for y in rows:
            canvas.box("licon1", x - half, y, x + half, y + t.licon)
        if floor.region_net(index) == "VPWR":
            canvas.box("li1", x - t.li / 2, li_bottom, x + t.li / 2, height)
        else:
            top = max(li_top, kapwr_y + t.mcon / 2)
            if top > rail_li_bottom - rules.value("li.3") + EPSILON:
                raise HeaderError("a KAPWR contact column reaches the VPWR rail's li1")
            canvas.box("li1", x - t.li / 2, li_bottom, x + t.li / 2, top)

    # Gates and their strap
    strap_left = floor.gate_x(0) - (half + t.licon_poly)
    strap_right = floor.gate_x(fingers - 1) + (half + t.licon_poly)
    canvas.box("poly", strap_left, floor.gate_y - floor.strap_half, strap_right, floor.gate_y + floor.strap_half)
    for index in range(fingers):
        x = floor.gate_x(index)
        canvas.box("poly", x - t.poly / 2, floor.gate_y, x + t.poly / 2, t.p_top + t.poly_end)
        canvas.box("licon1", x - half, floor.gate_y - half, x + half, floor.gate_y + half)
    canvas.box("npc", 0, floor.npc_bottom, width, floor.npc_top)
    sleep_left = floor.gate_x(0) - half - t.li_licon
    sleep_right = floor.gate_x(fingers - 1) + half + t.li_licon
    sleep = (sleep_left, floor.gate_y - t.li / 2, sleep_right, floor.gate_y + t.li / 2)
    canvas.box("li1", *sleep)
    canvas.box("li1", *sleep, "pin")
    canvas.label("li1", "SLEEP", (sleep_left + sleep_right) / 2, floor.gate_y)

    # n-well tap on KAPWR
    canvas.box("tap", floor.tap_x - half, floor.tap_bottom, floor.tap_x + half, floor.tap_top)
    tap_rows = contact_rows(floor.tap_bottom + rules.value("licon.7"), floor.tap_top - rules.value("licon.7"),
                            t.licon, t.licon_space)
    for y in tap_rows:
        canvas.box("licon1", floor.tap_x - half, y, floor.tap_x + half, y + t.licon)
    canvas.box("li1", floor.tap_x - t.li / 2, tap_rows[0] - t.li_licon, floor.tap_x + t.li / 2,
               max(tap_rows[-1] + t.licon + t.li_licon, kapwr_y + t.mcon / 2))

    # Substrate taps on VGND under every fourth region
    for index in range(0, fingers + 1, 4):
        x = floor.region_x(index)
        canvas.box("tap", x - half, floor.ptap_bottom, x + half, floor.ptap_top)
        canvas.box("licon1", x - half, floor.ptap_licon, x + half, floor.ptap_licon + t.licon)
        canvas.box("li1", x - t.li / 2, 0, x + t.li / 2, floor.ptap_licon + t.licon + t.li_licon)

    # KAPWR strip on met2, with a via stack on the tap and on every source
    strip = t.via / 2 + t.via_met2
    canvas.box("met2", 0, kapwr_y - strip, width, kapwr_y + strip)
    canvas.box("met2", 0, kapwr_y - strip, width, kapwr_y + strip, "pin")
    canvas.label("met2", ALWAYS_ON, t.site / 2, kapwr_y)
    pad_x, pad_y = t.via / 2 + t.via_met1_end, t.via / 2 + t.via_met1
    sources = [floor.tap_x] + [floor.region_x(index) for index in range(0, fingers + 1, 2)]
    for x in sources:
        canvas.box("mcon", x - t.mcon / 2, kapwr_y - t.mcon / 2, x + t.mcon / 2, kapwr_y + t.mcon / 2)
        canvas.box("met1", x - pad_x, kapwr_y - pad_y, x + pad_x, kapwr_y + pad_y)
        canvas.box("via", x - t.via / 2, kapwr_y - t.via / 2, x + t.via / 2, kapwr_y + t.via / 2)

    canvas.merge()
    return canvas, floor


def build(cell, out, table, log=print):
    started = time.monotonic()
    row = switch_row(load_table(table), cell)
    canvas, floor = draw(cell, row["fingers"], row["finger_um"])
    if cell in BUDGET and floor.sites > BUDGET[cell]:
        raise HeaderError(f"{cell}: {floor.sites} sites, over its budget of {BUDGET[cell]}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    log(f"{cell}: {row['fingers']} fingers of {row['finger_um']:g} um, {floor.width:.2f} um wide "
        f"({floor.sites} sites), {time.monotonic() - started:.1f} s, wrote {out}")
    return floor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.cells.hdr")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        build(args.cell, args.out, args.table)
    except (HeaderError, ValueError, FileNotFoundError) as error:
        print(f"kimira.cells.hdr: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
