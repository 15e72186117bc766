"""Stick-diagram cell generator"""

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kimira.layout.canvas import Canvas
from kimira.layout.router import LI, MET1, Net, RouteError, Router
from kimira.layout.stick import SIDES, StickError, check_against_table, read_stick
from kimira.sizing import load_table
from kimira.tech import load_rules, load_template

RAILS = {"n": "VGND", "p": "VPWR"}
ALWAYS_ON = "KAPWR"
PLACEMENT_TRIES = 10000


@dataclass(frozen=True)
class Style:
    """What sets one cell family apart: its signal pins, inner nodes and supplies."""

    pins: tuple  # signal pin names
    contactless: frozenset = frozenset()  # inner nets left as diffusion shared by two devices
    always_on: bool = False  # KAPWR regions tied to a met2 strip across the cell


class Template:
    """Row-cell dimensions, each taken from the rule and template tables."""

    def __init__(self, rules, frame):
        value = rules.value
        self.height = frame.value("row.height")
        self.site = frame.value("row.site")
        self.rail = frame.value("rail.met1")
        self.rail_li = frame.value("rail.li1")
        self.nwell_bottom = frame.value("nwell.bottom")
        self.nwell_overhang = frame.value("nwell.overhang")
        self.hvtp_bottom = frame.value("hvtp.bottom")
        self.nsdm_top = frame.value("nsdm.top")
        self.psdm_bottom = frame.value("psdm.bottom")
        self.implant_overhang = frame.value("implant.overhang")
        self.poly = value("poly.1a")
        self.licon = value("licon.3")
        self.licon_space = value("licon.2")
        self.licon_gate = value("licon.11")
        self.licon_diff = value("licon.5a")
        self.licon_diff_end = value("licon.5c")
        self.licon_poly = value("licon.8")
        self.licon_poly_end = value("licon.8a")
        self.licon_poly_diff = value("licon.14")
        self.licon_poly_pdiff = value("licon.9") + value("psd.5a")
        self.npc_licon = value("licon.15")
        self.npc_diff_licon = value("licon.4")
        self.poly_diff = value("poly.4")
        self.poly_space = value("poly.2")
        self.poly_end = value("poly.8")
        self.li = value("li.1")
        self.li_licon = value("li.5")
        self.mcon = value("ct.1_a")
        self.met1 = value("m1.1")
        self.met1_space = value("m1.2")
        self.met1_mcon = value("791_m1.4")
        self.met1_mcon_end = value("m1.5")
        self.diff_space = value("difftap.3")
        self.gate_min = value("difftap.2")
        self.nwell_pdiff = value("difftap.8")
        self.via = value("via.1a_a")
        self.via_met1 = value("via.4a")
        self.via_met1_end = value("via.5a")
        self.via_met2 = value("m2.4")

        self.pitch = self.poly + 2 * self.licon_gate + self.licon
        self.step_x = self.pitch / 2
        self.step_y = self.li
        self.rows = round(self.height / self.step_y) + 1
        self.diff_end = self.licon / 2 + self.licon_diff_end
        self.x0 = self.diff_end + self.diff_space / 2
        self.n_bottom = value("poly.2") / 2 + self.poly_end
        self.p_top = self.height - self.n_bottom
        # Odd rows, so that neighbouring met1 tracks are two li1 steps apart, clear of the rails
        pad_y = self.mcon / 2 + self.met1_mcon
        clear = self.rail / 2 + self.met1_space + pad_y
        self.met1_rows = [j for j in range(1, self.rows, 2)
                          if self.y(j) >= clear - 1e-9 and self.y(j) <= self.height - clear + 1e-9]
        self.stub = {side: self._stub_rows(side) for side in ("n", "p")}
        # KAPWR reaches met2 from the p contact row that is also a met1 track
        rows = [row for row in self.stub["p"] if row in self.met1_rows]
        if not rows:
            raise StickError("no p contact row is a met1 track, so KAPWR has no via row")
        self.always_on_row = rows[0]

        # Keep the npc band of every gate contact clear of the lowest n and highest p stub contact
        npc = self.licon / 2 + self.npc_licon
        n_top = self.y(self.stub["n"][0]) - self.li / 2 + self.li_licon + self.licon
        p_bottom = self.y(self.stub["p"][1]) + self.li / 2 - self.li_licon - self.licon
        self.gate_rows = [row for row in range(1, self.rows - 1)
                          if self.y(row) - npc >= n_top + self.npc_diff_licon - 1e-9
                          and self.y(row) + npc <= p_bottom - self.npc_diff_licon + 1e-9]

    def _stub_rows(self, side):
        """Two grid rows whose li1 holds a licon with li.5 margin above and below."""
        top = self.rows - 1
        order = range(1, top) if side == "n" else range(top - 1, 0, -1)
        for row in order:
            pair = (row, row + 1) if side == "n" else (row - 1, row)
            low = self.y(pair[0]) - self.li / 2 + self.li_licon
            high = self.y(pair[1]) + self.li / 2 - self.li_licon
            band = ((self.n_bottom + self.licon_diff, self.n_bottom + self.gate_min - self.licon_diff)
                    if side == "n" else (self.p_top - self.gate_min + self.licon_diff, self.p_top - self.licon_diff))
            if max(low, band[0]) + self.licon <= min(high, band[1]) + 1e-9:
                return pair
        raise StickError(f"no {side} contact rows fit the template")

    def x(self, slot):
        return self.x0 + slot * self.step_x

    def y(self, row):
        return row * self.step_y


@dataclass
class Group:
    net: str
    slots: list
    pad: int = 0
    rows: list = field(default_factory=list)
    row: int = 0


class Plan:
    """Diffusion, poly groups and contact stubs of one stick diagram."""

    def __init__(self, template, diagram, devices, contactless=frozenset()):
        self.t = template
        self.slots = diagram.slots
        self.devices = devices
        self.contactless = frozenset(contactless)
        self.count = len(self.slots)
        self.height = {side: [None] * self.count for side in SIDES}
        self._diffusion_heights()
        self.groups = self._groups()
        self.regions = self._regions()

    def has_diffusion(self, side, index):
        if index < 0 or index >= self.count:
            return False
        slot = self.slots[index]
        if slot.kind == "region":
            return slot.net[side] is not None
        if slot.device[side] is not None:
            return True
        return self.has_diffusion(side, index - 1) and self.has_diffusion(side, index + 1)

    def width(self, side, index):
        name = self.slots[index].device[side]
        return self.devices[name]["finger_um"] if name else None

    def _diffusion_heights(self):
        for side in SIDES:
            heights = self.height[side]
            for slot in self.slots:
                if slot.kind == "region" and slot.net[side] is not None:
                    near = [self.width(side, k) for k in (slot.index - 1, slot.index + 1)
                            if 0 <= k < self.count and self.slots[k].device.get(side)]
                    if near:
                        if len(set(near)) > 1:
                            raise StickError(f"slot {slot.index}: finger widths {near} meet at one {side} region")
                        heights[slot.index] = near[0]
                elif slot.kind == "gate" and slot.device[side]:
                    heights[slot.index] = self.width(side, slot.index)

            # Give the rest of each merged run the narrower of its nearest known widths
            for slot in self.slots:
                if heights[slot.index] is None and self.has_diffusion(side, slot.index):
                    heights[slot.index] = min(self._nearest_heights(side, slot.index))

    def _nearest_heights(self, side, index):
        found = []
        for step in (-1, 1):
            k = index + step
            while 0 <= k < self.count and self.has_diffusion(side, k):
                if self.height[side][k] is not None:
                    found.append(self.height[side][k])
                    break
                k += step
        return found

    def diffusion_boxes(self, side):
        t = self.t
        boxes = []
        for slot in self.slots:
            if not self.has_diffusion(side, slot.index):
                continue
            x = t.x(slot.index)
            height = self.height[side][slot.index]
            if slot.kind == "gate":
                left, right = x - t.poly / 2, x + t.poly / 2
            else:
                left = x - t.step_x + t.poly / 2 if self.has_diffusion(side, slot.index - 1) else x - t.diff_end
                right = x + t.step_x - t.poly / 2 if self.has_diffusion(side, slot.index + 1) else x + t.diff_end
            if side == "n":
                boxes.append((left, t.n_bottom, right, t.n_bottom + height))
            else:
                boxes.append((left, t.p_top - height, right, t.p_top))
        return boxes

    def gate_net(self, slot):
        names = [slot.device[side] for side in SIDES if slot.device.get(side)]
        return self.devices[names[0]]["gate"] if names else None

    def _groups(self):
        groups = []
        for slot in self.slots:
            if slot.kind != "gate":
                continue
            net = self.gate_net(slot)
            if net is None:
                continue
            if groups and groups[-1].net == net and self._only_gaps_between(groups[-1].slots[-1], slot.index):
                groups[-1].slots.append(slot.index)
            else:
                groups.append(Group(net, [slot.index]))

        # Place each contact on the group's column nearest its middle, or on a free slot beside it
        boxes = {side: self.diffusion_boxes(side) for side in SIDES}
        poly_slots = {index: group for group in groups for index in group.slots}
        options = [self._contact_options(group, poly_slots, boxes) for group in groups]

        # Back-track when a group finds no room, because two pads on neighbouring
        # columns break poly.2, and an early pad can starve the groups after it
        chosen = [0] * len(groups)
        placed = []
        index = deepest = tries = 0
        while index < len(groups):
            group = groups[index]
            earlier = [shape for shapes in placed[:index] for shape in shapes]
            found = False
            while chosen[index] < len(options[index]) and not found:
                tries += 1
                if tries > PLACEMENT_TRIES:
                    raise StickError(f"no contact placement found in {PLACEMENT_TRIES} tries")
                pad, rows = options[index][chosen[index]]
                chosen[index] += 1
                rows = [row for row in rows
                        if all(_distance(shape, other) >= self.t.poly_space - 1e-9
                               for shape in self._contact_poly(group, pad, row) for other in earlier)]
                if rows:
                    group.pad, group.rows = pad, rows
                    # Keep later contacts clear of every row this one may still take
                    placed[index:] = [[shape for row in rows for shape in self._contact_poly(group, pad, row)]]
                    found = True
            if found:
                index += 1
                if index < len(groups):
                    chosen[index] = 0
                continue
            deepest = max(deepest, index)
            if index == 0:
                stuck = groups[deepest]
                raise StickError(f"gate group {stuck.net} at slots {stuck.slots[0]}..{stuck.slots[-1]} "
                                 "has no room for a contact")
            del placed[index - 1:]
            index -= 1
        return groups

    def _contact_options(self, group, poly_slots, boxes):
        """Candidate (pad slot, rows) of one group, own columns first, nearest the middle first."""
        t = self.t
        others = [(t.x(k) - t.poly / 2, 0.0, t.x(k) + t.poly / 2, t.height)
                  for k, owner in poly_slots.items() if owner is not group]
        centre = (group.slots[0] + group.slots[-1]) / 2
        beside = [k for k in range(group.slots[0] - 2, group.slots[-1] + 3)
                  if 0 <= k < self.count and k not in group.slots
                  and all(abs(k - other) >= 2 for other in poly_slots)
                  and not any(self.slots[k].device.get(side) for side in SIDES if self.slots[k].kind == "gate")]
        options = []
        for candidates in (group.slots, beside):
            for pad in sorted(candidates, key=lambda k: (abs(k - centre), k)):
                rows = [row for row in self._contact_rows(group, pad, boxes)
                        if all(_distance(shape, other) >= t.poly_space - 1e-9
                               for shape in self._contact_poly(group, pad, row) for other in others)]
                if rows:
                    options.append((pad, rows))
        return options

    def _contact_poly(self, group, pad, row):
        t = self.t
        x, y = t.x(pad), t.y(row)
        pad_x, pad_y = t.licon / 2 + t.licon_poly, t.licon / 2 + t.licon_poly_end
        first = t.x(min(group.slots + [pad]))
        last = t.x(max(group.slots + [pad]))
        return [(x - pad_x, y - pad_y, x + pad_x, y + pad_y),
                (first - t.poly / 2, y - t.poly / 2, last + t.poly / 2, y + t.poly / 2)]

    def _contact_rows(self, group, pad, boxes):
        t = self.t
        x = t.x(pad)
        first = t.x(min(group.slots + [pad]))
        last = t.x(max(group.slots + [pad]))
        rows = []
        for row in t.gate_rows:
            y = t.y(row)
            licon = (x - t.licon / 2, y - t.licon / 2, x + t.licon / 2, y + t.licon / 2)
            pad_x, pad_y = t.licon / 2 + t.licon_poly, t.licon / 2 + t.licon_poly_end
            pad_box = (x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            strap = (first - t.poly / 2, y - t.poly / 2, last + t.poly / 2, y + t.poly / 2)
            every = boxes["n"] + boxes["p"]
            if (all(_distance(licon, box) >= t.licon_poly_diff - 1e-9 for box in boxes["n"])
                    and all(_distance(licon, box) >= t.licon_poly_pdiff - 1e-9 for box in boxes["p"])
                    and all(_distance(pad_box, box) >= t.poly_diff - 1e-9 for box in every)
                    and all(_distance(strap, box) >= t.poly_diff - 1e-9 for box in every)):
                rows.append(row)
        return rows

    def _only_gaps_between(self, first, second):
        return all(self.gate_net(self.slots[k]) is None
                   for k in range(first + 1, second) if self.slots[k].kind == "gate")

    def _regions(self):
        """One contact stub for each run of diffusion of one net, but for contactless inner nets."""
        stubs = []
        runs = {}
        for side in SIDES:
            seen = set()
            for slot in self.slots:
                if slot.kind != "region" or slot.net[side] is None or slot.index in seen:
                    continue
                run = [slot.index]
                k = slot.index
                while (k + 2 < self.count and not self.slots[k + 1].device.get(side)
                       and self.has_diffusion(side, k + 1) and self.slots[k + 2].net[side] == slot.net[side]):
                    k += 2
                    run.append(k)
                seen.update(run)
                runs.setdefault(slot.net[side], []).append((side, run))
                if slot.net[side] in self.contactless:
                    continue
                beside_gate = [r for r in run if any(
                    0 <= g < self.count and self.slots[g].device.get(side) for g in (r - 1, r + 1))]
                stubs.append((side, slot.net[side], beside_gate[0] if beside_gate else run[0]))
        for net in sorted(self.contactless):
            self._check_contactless(net, runs.get(net, []))
        return stubs

    def _check_contactless(self, net, runs):
        """Fail unless net is one region that exactly two single-finger devices share."""
        if len(runs) != 1:
            raise StickError(f"inner net {net} is drawn as {len(runs)} diffusion regions, so it needs a contact")
        side, run = runs[0]
        touching = [self.slots[g].device[side] for r in run for g in (r - 1, r + 1)
                    if 0 <= g < self.count and self.slots[g].device.get(side)]
        edges = sum(self.devices[name]["fingers"] for name in self.devices
                    if net in (self.devices[name]["terminal_a"], self.devices[name]["terminal_b"]))
        gates = [name for name, device in self.devices.items() if device["gate"] == net]
        if len(touching) != 2 or edges != 2 or gates:
            raise StickError(f"inner net {net} touches {len(touching)} gates of its region and {edges} "
                             f"device fingers{' and drives gates' if gates else ''}, so it needs a contact")


def _distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return (dx * dx + dy * dy) ** 0.5


def stub_rows(template, side, net):
    low, high = template.stub[side]
    if net == RAILS[side]:
        return range(0, high + 1) if side == "n" else range(low, template.rows)
    return range(low, high + 1)


def route(plan, style, log):
    t = plan.t
    columns = plan.count
    top = t.rows - 1

    def li_allowed(i, j):
        return 0 <= i < columns and 0 <= j <= top

    keepout = set()
    no_via = set()

    def met_allowed(i, j):
        return 0 <= i < columns and i % 2 == 0 and j in t.met1_rows and (i, j) not in keepout

    def via_allowed(i, j):
        return (i, j) not in no_via

    router = Router(columns, t.rows, li_allowed, met_allowed, t.step_x, t.step_y, via_allowed)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = Net(name)
        return nets[name]

    # Rails with their stubs
    rail_nodes = {"VGND": {(i, 0) for i in range(columns)}, "VPWR": {(i, top) for i in range(columns)}}
    stubs = {}
    for side, name, index in plan.regions:
        nodes = frozenset((index, j) for j in stub_rows(t, side, name))
        stubs.setdefault(name, []).append((side, index, nodes))
    if (ALWAYS_ON in stubs) != style.always_on:
        raise StickError(f"{ALWAYS_ON} regions {'are missing' if style.always_on else 'need an always-on cell'}")
    for name, members in stubs.items():
        if name in rail_nodes:
            joined = frozenset(rail_nodes[name].union(*(nodes for _, _, nodes in members)))
            net(name).terminals.append((True, joined))
        elif name == ALWAYS_ON:
            # Each KAPWR region climbs to the met2 strip on its own, so the router never joins them
            for number, (side, index, nodes) in enumerate(members):
                if side != "p":
                    raise StickError(f"{ALWAYS_ON} region at slot {index} is on the n side")
                net(f"{ALWAYS_ON}#{number}").terminals.append((True, nodes))
                _keep_clear_of_via(t, index, keepout, no_via)
        else:
            for _, _, nodes in members:
                net(name).terminals.append((True, nodes))

    # Fix one pin node of each signal and keep met1 off it, so that a router's via can land there
    pins = {}
    for group in plan.groups:
        if group.net in style.pins and group.net not in pins:
            group.rows = group.rows[-1:]
            pins[group.net] = (group.pad, group.rows[0])
    # A pin with no gate takes its n stub's upper row. The p contact row lies under the met2 KAPWR
    # strip that a routed block draws along every row, and SUM of the adders drawn there left the
    # block's detailed router no way out but over the VPWR rail
    for name in style.pins:
        if name not in pins:
            candidates = [member for member in stubs.get(name, []) if member[0] == "n"]
            if not candidates:
                raise StickError(f"pin {name} has no gate and no n contact stub to carry it")
            side, index, nodes = candidates[0]
            pins[name] = (index, max(j for _, j in nodes))
    landing_x = t.mcon / 2 + t.met1_mcon_end
    landing_y = t.mcon / 2 + t.met1_mcon
    columns_near = [di for di in range(-3, 4) if abs(di) * t.step_x < 2 * landing_x + t.met1_space - 1e-9]
    for i, j in pins.values():
        for di in columns_near:
            for dj in range(-3, 4):
                dy = abs(dj) * t.step_y
                if dy < landing_y + t.met1_space + t.met1 / 2 - 1e-9:
                    keepout.add((i + di, j + dj))
                elif dy < 2 * landing_y + t.met1_space - 1e-9:
                    no_via.add((i + di, j + dj))

    terminal_of = {}
    for group in plan.groups:
        alternatives = frozenset((group.pad, row) for row in group.rows)
        terminal_of[id(group)] = len(net(group.net).terminals)
        net(group.net).terminals.append((False, alternatives))

    for item in nets.values():
        router.add_net(item)

    order = sorted(nets, key=lambda name: -len(nets[name].terminals))
    passes = router.run(order, log=log)
    for group in plan.groups:
        group.row = nets[group.net].chosen[terminal_of[id(group)]][1]
    return nets, passes, stubs, pins


def _keep_clear_of_via(t, index, keepout, no_via):
    """Keep other met1 off a KAPWR via pad, and other vias off the rows and columns beside it."""
    row = t.always_on_row
    keepout.add((index, row))
    no_via.update({(index - 2, row), (index + 2, row), (index, row - 2), (index, row + 2)})


def draw(plan, nets, stubs, pins, cell_name, style):
    t = plan.t
    canvas = Canvas(cell_name)
    last_x = t.x(plan.count - 1)
    sites = -(-round((last_x + t.x0) * 1000) // round(t.site * 1000))
    width = sites * t.site
    height = t.height

    # Frame, wells and implants
    canvas.box("prBoundary", 0, 0, width, height, "boundary")
    canvas.box("areaid", 0, 0, width, height, "standardc")
    canvas.box("nwell", -t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, height + t.nwell_overhang)
    canvas.box("hvtp", 0, t.hvtp_bottom, width, height)
    canvas.box("nsdm", 0, -t.implant_overhang, width, t.nsdm_top)
    canvas.box("psdm", 0, t.psdm_bottom, width, height + t.implant_overhang)

    # Rails, joined to their li1 by one mcon a site
    for y, name in ((0.0, "VGND"), (height, "VPWR")):
        canvas.box("met1", 0, y - t.rail / 2, width, y + t.rail / 2)
        canvas.box("met1", 0, y - t.rail / 2, width, y + t.rail / 2, "pin")
        canvas.box("li1", 0, y - t.rail_li / 2, width, y + t.rail_li / 2)
        canvas.label("met1", name, t.site / 2, y)
        for k in range(sites):
            x = t.site / 2 + k * t.site
            canvas.box("mcon", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2)

    # Well labels, where the kit's cells put them
    corner = t.mcon / 2
    for y, name, layer in ((0.0, "VNB", "pwell"), (height, "VPB", "nwell")):
        canvas.label(layer, name, t.site / 2, y)
        canvas.box(layer, t.site / 2 - corner, y - corner, t.site / 2 + corner, y + corner, "pin")

    # Diffusion
    for side in SIDES:
        for box in plan.diffusion_boxes(side):
            canvas.box("diff", *box)

    # Poly columns, straps and contacts
    group_of = {}
    for group in plan.groups:
        for index in group.slots:
            group_of[index] = group
    pad_rows = []
    for group in plan.groups:
        y = t.y(group.row)
        pad_rows.append(y)
        for index in group.slots:
            slot = plan.slots[index]
            x = t.x(index)
            low = t.n_bottom - t.poly_end if slot.device["n"] else y - t.poly / 2
            high = t.p_top + t.poly_end if slot.device["p"] else y + t.poly / 2
            canvas.box("poly", x - t.poly / 2, low, x + t.poly / 2, high)
        reach = sorted(group.slots + [group.pad])
        if reach[0] != reach[-1]:
            canvas.box("poly", t.x(reach[0]) - t.poly / 2, y - t.poly / 2,
                       t.x(reach[-1]) + t.poly / 2, y + t.poly / 2)
        x = t.x(group.pad)
        # Poly covers the contact by licon.8a above and below, since the column is narrower than the licon
        pad_x = t.licon / 2 + t.licon_poly
        pad_y = t.licon / 2 + t.licon_poly_end
        canvas.box("poly", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        canvas.box("licon1", x - t.licon / 2, y - t.licon / 2, x + t.licon / 2, y + t.licon / 2)
        reach = t.licon / 2 + t.li_licon
        canvas.box("li1", x - reach, y - t.li / 2, x + reach, y + t.li / 2)
    npc = t.licon / 2 + t.npc_licon
    canvas.box("npc", 0, min(pad_rows) - npc, width, max(pad_rows) + npc)
    npc_low, npc_high = min(pad_rows) - npc, max(pad_rows) + npc

    # li1 and met1 of every net
    li_nodes = {}
    met_nodes = {}
    vias = set()
    for item in nets.values():
        nodes_li = {node for node in item.fixed} | {(i, j) for layer, i, j in item.routed if layer == LI}
        nodes_met = {(i, j) for layer, i, j in item.routed if layer == MET1}
        for node in nodes_li:
            li_nodes[node] = item.name
        for node in nodes_met:
            met_nodes[node] = item.name
            if node in nodes_li:
                vias.add(node)

    half = t.li / 2
    _draw_wires(canvas, t, "li1", li_nodes, half, 1)
    _draw_wires(canvas, t, "met1", met_nodes, t.met1 / 2, 2)
    pad_x = t.mcon / 2 + t.met1_mcon_end
    pad_y = t.mcon / 2 + t.met1_mcon
    for i, j in vias:
        x, y = t.x(i), t.y(j)
        canvas.box("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        canvas.box("mcon", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2)

    # KAPWR strip on met2, with a via stack on every KAPWR region
    if style.always_on:
        y = t.y(t.always_on_row)
        strip = t.via / 2 + t.via_met2
        canvas.box("met2", 0, y - strip, width, y + strip)
        canvas.box("met2", 0, y - strip, width, y + strip, "pin")
        canvas.label("met2", ALWAYS_ON, t.site / 2, y)
        pad_x, pad_y = t.via / 2 + t.via_met1_end, t.via / 2 + t.via_met1
        for _, index, _ in stubs[ALWAYS_ON]:
            x = t.x(index)
            canvas.box("mcon", x - t.mcon / 2, y - t.mcon / 2, x + t.mcon / 2, y + t.mcon / 2)
            canvas.box("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            canvas.box("via", x - t.via / 2, y - t.via / 2, x + t.via / 2, y + t.via / 2)

    # Diffusion contacts under each stub
    for members in stubs.values():
        for side, index, nodes in members:
            _contacts(canvas, plan, side, index, nodes, npc_low, npc_high)

    # Signal pins on their met1-free nodes
    for name, (i, j) in pins.items():
        x, y = t.x(i), t.y(j)
        canvas.box("li1", x - half, y - half, x + half, y + half, "pin")
        canvas.label("li1", name, x, y)

    canvas.merge()
    _fill_holes(canvas, "li1")
    _fill_holes(canvas, "met1")
    _widen_pins(canvas, t, pins)
    _met1_pins(canvas, t, pins, met_nodes)

    # Fail unless a router's via can land on every pin
    met1 = canvas.region("met1")
    for name, (i, j) in pins.items():
        if landing_blocked(met1, t, t.x(i), t.y(j)):
            raise RouteError(f"pin {name} at ({t.x(i):.3f}, {t.y(j):.3f}) has met1 too close for a via")
    return canvas, width


def landing_blocked(met1, template, x, y):
    """True when met1 lies closer than m1.2 to an mcon landing pad centred on (x, y)."""
    t = template
    half_x = t.mcon / 2 + t.met1_mcon_end
    half_y = t.mcon / 2 + t.met1_mcon
    pad = db.Region(db.Box(round((x - half_x) * 1000), round((y - half_y) * 1000),
                           round((x + half_x) * 1000), round((y + half_y) * 1000)))
    reach = round(t.met1_space * 1000) - 1
    return not met1.interacting(pad.sized(reach)).is_empty()


def _widen_pins(canvas, t, pins):
    """Make each signal pin the whole li1 shape under its label, as in the kit's cells."""
    li1 = canvas.region("li1")
    shapes = canvas.cell.shapes(canvas.layer("li1", "pin"))
    for name, (i, j) in pins.items():
        x, y = round(t.x(i) * 1000), round(t.y(j) * 1000)
        shape = li1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if shape.count() != 1:
            raise RouteError(f"pin {name} lies on {shape.count()} li1 shapes")
        shapes.insert(shape)
    merged = db.Region(shapes).merged()
    shapes.clear()
    shapes.insert(merged)


def _met1_pins(canvas, t, pins, met_nodes):
    """Make every piece of each signal pin's own met1 part of the pin, with a label on each.

    Drawn as an obstruction, a pin net's met1 hid the li1 under it from the block's
    detailed router, and SUM of kimira__mfa_1 kept only a stub that it could not reach.
    """
    met1 = canvas.region("met1")
    shapes = canvas.cell.shapes(canvas.layer("met1", "pin"))
    for name in pins:
        pieces = {}
        for i, j in sorted(node for node, owner in met_nodes.items() if owner == name):
            x, y = round(t.x(i) * 1000), round(t.y(j) * 1000)
            found = list(met1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).each())
            if len(found) != 1:
                raise RouteError(f"met1 of pin {name} at ({t.x(i):.3f}, {t.y(j):.3f}) lies on {len(found)} shapes")
            pieces.setdefault(str(found[0]), (found[0], i, j))
        for polygon, i, j in pieces.values():
            shapes.insert(polygon)
            canvas.label("met1", name, t.x(i), t.y(j))


def _fill_holes(canvas, layer):
    """Fill holes that a net's own wiring encloses, where nothing else lies inside."""
    shapes = canvas.cell.shapes(canvas.layer(layer))
    region = db.Region(shapes)
    for polygon in region.holes().each():
        hole = db.Region(polygon)
        if (region & hole).is_empty():
            shapes.insert(hole)
    merged = db.Region(shapes).merged()
    shapes.clear()
    shapes.insert(merged)


def _draw_wires(canvas, t, layer, nodes, half, step):
    """Draw each node as a square and join it to its neighbours of the same net."""
    for (i, j), name in nodes.items():
        x, y = t.x(i), t.y(j)
        canvas.box(layer, x - half, y - half, x + half, y + half)
        if nodes.get((i + step, j)) == name:
            canvas.box(layer, x, y - half, t.x(i + step), y + half)
        if nodes.get((i, j + step)) == name:
            canvas.box(layer, x - half, y, x + half, t.y(j + step))


def _contacts(canvas, plan, side, index, nodes, npc_low, npc_high):
    t = plan.t
    rows = sorted(j for _, j in nodes)
    li_low = t.y(rows[0]) - t.li / 2
    li_high = t.y(rows[-1]) + t.li / 2
    height = plan.height[side][index]
    if side == "n":
        band_low, band_high = t.n_bottom + t.licon_diff, t.n_bottom + height - t.licon_diff
    else:
        band_low, band_high = t.p_top - height + t.licon_diff, t.p_top - t.licon_diff
    low = max(band_low, li_low)
    high = min(band_high, li_high)
    x = t.x(index)
    placed = 0
    y = low
    while y + t.licon <= high + 1e-9:
        # The strip is exactly one licon wide, so li.5 needs the margin above and below
        enclosed = (y - li_low >= t.li_licon - 1e-9) and (li_high - (y + t.licon) >= t.li_licon - 1e-9)
        clear_npc = y + t.licon <= npc_low - t.npc_diff_licon or y >= npc_high + t.npc_diff_licon
        if enclosed and clear_npc:
            canvas.box("licon1", x - t.licon / 2, y, x + t.licon / 2, y + t.licon)
            placed += 1
            y += t.licon + t.licon_space
        else:
            y += 0.005
    if not placed:
        raise StickError(f"no room for a contact on the {side} region at slot {index}")


def build(cell, out, stick, table, style, log=print):
    started = time.monotonic()
    template = Template(load_rules(), load_template())
    devices = {row["device"]: row for row in load_table(table) if row["cell"] == cell}
    if not devices:
        raise StickError(f"{table}: no devices for {cell}")
    diagram = read_stick(stick, cell)
    check_against_table(diagram, devices)
    plan = Plan(template, diagram, devices, style.contactless)
    log(f"{cell}: {plan.count} slots, {len(plan.groups)} gate groups, {len(plan.regions)} contact stubs")
    nets, passes, stubs, pins = route(plan, style, log)
    canvas, width = draw(plan, nets, stubs, pins, cell, style)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    log(f"{cell}: {width:.2f} um wide ({round(width / template.site)} sites), routed in {passes} passes, "
        f"{time.monotonic() - started:.1f} s, wrote {out}")
    return width


def main(family, stick, table, style, argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m kimira.cells.{family}")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--stick", default=str(stick))
    parser.add_argument("--table", default=str(table))
    args = parser.parse_args(argv)
    try:
        build(args.cell, args.out, args.stick, args.table, style)
    except (StickError, RouteError, ValueError, FileNotFoundError) as error:
        print(f"kimira.cells.{family}: error: {error}", file=sys.stderr)
        return 1
    return 0
