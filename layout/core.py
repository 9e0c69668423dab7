#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  Draws the comparator core cmp_core with gdstk
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "npc":       (95, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "li":        (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "via":       (68, 44),
    "met2":      (69, 20),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "met3_pin":  (70, 16),
    "met3_text": (70, 5),
}

# ---------------------------------------------------------------------------
# Geometry (um)
# ---------------------------------------------------------------------------

GRID          = 0.005
CONTACT       = 0.17    # licon and mcon
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
SD_LENGTH     = 0.29    # diffusion beyond the gate, as in the netlist's ad and as
GATE_OVERHANG = 0.15    # poly beyond diffusion on the side without a contact
GATE_GAP      = 0.25    # diffusion edge to the poly contact
IMPLANT       = 0.125   # nsdm and psdm beyond diffusion or tap
STRIP         = 0.26    # metal 1 over a contact column, wide enough for a via
TRACK         = 0.30    # metal 2 track
TRACK_PITCH   = 0.50
SPINE         = 0.40    # metal 3 spine
SPINE_PITCH   = 0.80
VIA           = 0.15
VIA2          = 0.20
FINGER_GAP    = 0.30    # diffusion to diffusion between fingers
TAP_WIDTH     = 0.41
RING_CLEAR    = 0.80    # devices and wires to the inner edge of a guard ring
WELL_OVER_TAP = 0.18
STRIP_CLEAR   = 0.6     # diffusion to a tap strip between rows
BAND_GAP      = 2.0

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# Wide devices are split into equal fingers, which LVS merges back into the
# schematic's single device.

PAIR_P   = dict(width=12.5, length=1.5)    # XMP1 and XMP2, 12 fingers each
TAIL_P   = dict(width=12.5, length=1.0)    # XMPT, 8 fingers
SWITCH_P = dict(width=12.5, length=1.5)    # XMSW, 24 fingers
PAIR_N   = dict(width=10.0, length=0.8)    # XMN1 and XMN2, 8 fingers each
MIRROR_N = dict(width=10.0, length=2.0)    # XMNTD and XMNT, 2 fingers each
UNIT     = dict(width=2.0,  length=8.25)    # reference unit cell
BIT_CELL = dict(width=2.0,  length=16.0)    # half of a bit, fixed or search unit
STEER    = dict(width=0.42, length=0.5)
INVERT_P = dict(width=0.84, length=0.25)    # L 0.25 for its leakage while its input is high
INVERT_N = dict(width=0.42, length=0.15)
SWITCH_N = dict(width=0.42, length=0.15)    # XMRS and XMRP
FEED     = dict(width=9.2,  length=3.0)     # XMPR, 2 fingers beside the tail on the same VBT line
CASCODE  = dict(width=1.0,  length=0.5)     # XMCA and XMCB
KEEP     = dict(width=0.5,  length=16.0)    # half of a keep-alive sink


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Device:
    def __init__(self, kind, drain, gate, source, width, length):
        self.kind = kind
        self.drain, self.gate, self.source = drain, gate, source
        self.width, self.length = width, length

    @property
    def span(self):
        return 2 * SD_LENGTH + self.length


def pmos(drain, gate, source, size):
    return Device("p", drain, gate, source, **size)


def nmos(drain, gate, source, size):
    return Device("n", drain, gate, source, **size)


class Core:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = {"met1": [], "met2": [], "met3": []}
        self.tracks = []
        self.spine_x = {net: SPINE_PITCH / 2 + index * SPINE_PITCH for index, net in enumerate(BUS)}

    # -----------------------------------------------------------------------
    # Shapes
    # -----------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net is not None:
            self.wires[layer].append((net, x0, y0, x1, y1))

    def square(self, layer, xc, yc, size):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def contact_column(self, xc, y0, y1):
        """Licon, li and mcon up a column; returns the span that metal 1 must cover."""
        count = max(1, int((y1 - y0 - CONTACT) / LICON_PITCH + 1e-6) + 1)
        first = (y0 + y1) / 2 - (count - 1) * LICON_PITCH / 2
        for index in range(count):
            self.square("licon", xc, first + index * LICON_PITCH, CONTACT)
        li_bottom = first - CONTACT / 2 - 0.09
        li_top = first + (count - 1) * LICON_PITCH + CONTACT / 2 + 0.09
        self.box("li", xc - CONTACT / 2, li_bottom, xc + CONTACT / 2, li_top)
        count = max(1, int((li_top - li_bottom - CONTACT) / MCON_PITCH + 1e-6) + 1)
        first = (li_bottom + li_top) / 2 - (count - 1) * MCON_PITCH / 2
        for index in range(count):
            self.square("mcon", xc, first + index * MCON_PITCH, CONTACT)
        top = max(first + (count - 1) * MCON_PITCH + CONTACT / 2 + 0.06, (li_bottom + li_top) / 2 + 0.2)
        bottom = min(first - CONTACT / 2 - 0.06, (li_bottom + li_top) / 2 - 0.2)
        return bottom, top

    # -----------------------------------------------------------------------
    # MOS finger
    # -----------------------------------------------------------------------
    # Source on the left, drain on the right, gate contact above ("up") or
    # below ("down") the diffusion. The finger's own metal 1 covers only its
    # contacts; strips and gate stubs reach their tracks later. The row
    # draws one implant over all its fingers, because implants of separate
    # fingers would leave gaps under the 0.38 um implant spacing.

    def finger(self, x, y, device, gate_side):
        width, length = device.width, device.length
        right = x + device.span
        self.box("diff", x, y, right, y + width)

        gate_left, gate_right = x + SD_LENGTH, x + SD_LENGTH + length
        gate_x = (gate_left + gate_right) / 2
        pad_width = max(length, CONTACT + 0.16)
        if gate_side == "up":
            licon_y = y + width + GATE_GAP + CONTACT / 2
            self.box("poly", gate_left, y - GATE_OVERHANG, gate_right, licon_y)
        else:
            licon_y = y - GATE_GAP - CONTACT / 2
            self.box("poly", gate_left, licon_y, gate_right, y + width + GATE_OVERHANG)
        self.box("poly", gate_x - pad_width / 2, licon_y - CONTACT / 2 - 0.05,
                 gate_x + pad_width / 2, licon_y + CONTACT / 2 + 0.05)
        self.square("licon", gate_x, licon_y, CONTACT)
        self.square("npc", gate_x, licon_y, CONTACT + 0.2)
        self.box("li", gate_x - CONTACT / 2, licon_y - CONTACT / 2 - 0.09,
                 gate_x + CONTACT / 2, licon_y + CONTACT / 2 + 0.09)
        self.square("mcon", gate_x, licon_y, CONTACT)

        terminals = []
        for net, xc in ((device.source, x + 0.15), (device.drain, right - 0.15)):
            bottom, top = self.contact_column(xc, y + 0.06, y + width - 0.06)
            terminals.append(("sd", net, xc, bottom, top))
        terminals.append(("gate", device.gate, gate_x, licon_y - CONTACT / 2 - 0.06,
                          licon_y + CONTACT / 2 + 0.06))
        return terminals

    # -----------------------------------------------------------------------
    # Wiring
    # -----------------------------------------------------------------------

    def track(self, net, y, x0, x1):
        self.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2, net)
        self.tracks.append((net, y))

    def reach(self, terminal, tracks):
        """Metal 1 from a terminal to the nearest track of its net."""
        _, net, xc, bottom, top = terminal
        levels = [y for name, y in tracks if name == net]
        if not levels:
            raise ValueError(f"no track for net {net} at x = {xc:.2f}")
        inside = [y for y in levels if bottom + TRACK / 2 <= y <= top - TRACK / 2]
        if inside:
            bottom_end, top_end = bottom, top
        else:
            target = min(levels, key=lambda y: min(abs(y - bottom), abs(y - top)))
            bottom_end = min(bottom, target - TRACK / 2 - 0.05)
            top_end = max(top, target + TRACK / 2 + 0.05)
        self.box("met1", xc - STRIP / 2, bottom_end, xc + STRIP / 2, top_end, net)

    def ring(self, x0, y0, x1, y1, kind, net):
        """Tap ring with metal 1 round an inner box."""
        implant = "nsdm" if kind == "n" else "psdm"
        sides = [(x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y0),
                 (x0 - TAP_WIDTH, y1, x1 + TAP_WIDTH, y1 + TAP_WIDTH),
                 (x0 - TAP_WIDTH, y0, x0, y1),
                 (x1, y0, x1 + TAP_WIDTH, y1)]
        for left, bottom, right, top in sides:
            self.box("tap", left, bottom, right, top)
            self.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
        for xc in (x0 - TAP_WIDTH / 2, x1 + TAP_WIDTH / 2):
            self.contact_column(xc, y0 + 0.1, y1 - 0.1)
            self.box("met1", xc - STRIP / 2, y0 - TAP_WIDTH, xc + STRIP / 2, y1 + TAP_WIDTH, net)
        for yc in (y0 - TAP_WIDTH / 2, y1 + TAP_WIDTH / 2):
            self.contact_row(yc, x0 + 0.1, x1 - 0.1)
            self.box("met1", x0 - TAP_WIDTH, yc - STRIP / 2, x1 + TAP_WIDTH, yc + STRIP / 2, net)

    def contact_row(self, yc, x0, x1, metal=True):
        count = max(1, int((x1 - x0 - CONTACT) / LICON_PITCH + 1e-6) + 1)
        first = (x0 + x1) / 2 - (count - 1) * LICON_PITCH / 2
        for index in range(count):
            self.square("licon", first + index * LICON_PITCH, yc, CONTACT)
        li_left = first - CONTACT / 2 - 0.09
        li_right = first + (count - 1) * LICON_PITCH + CONTACT / 2 + 0.09
        self.box("li", li_left, yc - CONTACT / 2, li_right, yc + CONTACT / 2)
        if not metal:
            return
        count = max(1, int((li_right - li_left - CONTACT) / MCON_PITCH + 1e-6) + 1)
        first = (li_left + li_right) / 2 - (count - 1) * MCON_PITCH / 2
        for index in range(count):
            self.square("mcon", first + index * MCON_PITCH, yc, CONTACT)

    def vias(self):
        """A via wherever a wire crosses a wire of its own net one level up."""
        placed = []
        for lower, upper, cut, size in (("met1", "met2", "via", VIA), ("met2", "met3", "via2", VIA2)):
            for net, ax0, ay0, ax1, ay1 in self.wires[upper]:
                for other, bx0, by0, bx1, by1 in self.wires[lower]:
                    if other != net:
                        continue
                    x0, y0 = max(ax0, bx0), max(ay0, by0)
                    x1, y1 = min(ax1, bx1), min(ay1, by1)
                    if x1 - x0 < size + 0.1 or y1 - y0 < size + 0.08:
                        continue
                    xc, yc = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
                    if any(kind == cut and abs(xc - px) < size + 0.2 and abs(yc - py) < size + 0.2
                           for kind, px, py in placed):
                        continue
                    placed.append((cut, xc, yc))
                    self.square(cut, xc, yc, size)

    def spines(self, ports):
        """One metal 3 spine a net, pins on the ports."""
        # a net without tracks keeps a short spine at the top, so that its pin remains
        top_level = max(y for _, y in self.tracks)
        for net, xc in self.spine_x.items():
            levels = [y for name, y in self.tracks if name == net] or [top_level]
            bottom, top = min(levels) - 0.35, max(levels) + 0.35
            self.box("met3", xc - SPINE / 2, bottom, xc + SPINE / 2, top, net)
            if net in ports:
                self.box("met3_pin", xc - SPINE / 2, top - SPINE, xc + SPINE / 2, top)
                self.cell.add(gdstk.Label(net, (snap(xc), snap(top - SPINE / 2)),
                                          layer=LAYER["met3_text"][0], texttype=LAYER["met3_text"][1]))


# ---------------------------------------------------------------------------
# Rows and channels
# ---------------------------------------------------------------------------

def place_row(core, x, y, devices, gate_side, gap=FINGER_GAP):
    """Fingers side by side from x, bottoms at y unless the gate is up."""
    terminals = []
    height = max(device.width for device in devices)
    start = x
    for device in devices:
        bottom = y + height - device.width if gate_side == "up" else y
        terminals += core.finger(x, bottom, device, gate_side)
        x += device.span + gap
    implant = "psdm" if devices[0].kind == "p" else "nsdm"
    core.box(implant, start - IMPLANT, y - IMPLANT, x - gap + IMPLANT, y + height + IMPLANT)
    return terminals, x - gap


def row_width(devices, gap=FINGER_GAP):
    return sum(device.span + gap for device in devices) - gap if devices else 0


def tap_strip(core, x0, x1, y, kind):
    """Tap across a ring's inside, butting the ring at both ends, held to 15 um of every device."""
    core.box("tap", x0, y, x1, y + TAP_WIDTH)
    implant = "nsdm" if kind == "n" else "psdm"
    core.box(implant, x0, y - IMPLANT, x1, y + TAP_WIDTH + IMPLANT)
    core.contact_row(y + TAP_WIDTH / 2, x0 + 0.3, x1 - 0.3, metal=False)


def channel_height(nets, pitch=TRACK_PITCH):
    return len(nets) * pitch + (0.3 if nets else 0)


def lay_tracks(core, nets, y, terminals, pitch=TRACK_PITCH):
    """Tracks upward from y, each from its spine to the last terminal of its net."""
    placed = []
    for index, net in enumerate(nets):
        ends = [xc for _, name, xc, *_ in terminals if name == net]
        if not ends:
            continue
        level = y + pitch / 2 + index * pitch
        core.track(net, level, core.spine_x[net] - SPINE / 2 - 0.2, max(ends) + STRIP / 2 + 0.3)
        placed.append((net, level))
    for terminal in terminals:
        core.reach(terminal, placed)


# ---------------------------------------------------------------------------
# PMOS band: pair ABBA over BAAB, tail, feed and current switch
# ---------------------------------------------------------------------------

def pmos_band(core, x, y):
    dummy = pmos("VDD", "VDD", "VDD", PAIR_P)
    side_a = pmos("GA", "INP", "TP", PAIR_P)
    side_b = pmos("GB", "INN", "TP", PAIR_P)
    tail = pmos("TP", "VBT", "VDD", TAIL_P)
    switch = pmos("NTD", "VREF", "TP", SWITCH_P)
    feed = pmos("DR", "VBT", "VDD", FEED)

    # The feed's two fingers flank the tail, so the unit current follows the
    # tail current across a gradient and the trim step keeps its size.
    upper = [dummy] + [side_a, side_b, side_b, side_a] * 3 + [dummy]
    lower = [dummy] + [side_b, side_a, side_a, side_b] * 3 + [dummy]
    upper_side = [feed] + [tail] * 8 + [feed] + [switch] * 8
    lower_side = [switch] * 16
    return two_row_band(core, x, y, "p", "VDD",
                        (lower, lower_side), (upper, upper_side),
                        ["GA", "TP", "GB", "NTD", "DR", "VDD"],
                        ["INP", "INN", "VBT", "VREF", "VDD"])


# ---------------------------------------------------------------------------
# NMOS band: pair ABBA over BAAB and tail mirror
# ---------------------------------------------------------------------------

def nmos_band(core, x, y):
    dummy = nmos("VSS", "VSS", "VSS", PAIR_N)
    side_a = nmos("FA", "INP", "TN", PAIR_N)
    side_b = nmos("FB", "INN", "TN", PAIR_N)
    diode = nmos("NTD", "NTD", "VSS", MIRROR_N)
    tail = nmos("TN", "NTD", "VSS", MIRROR_N)
    mirror_dummy = nmos("VSS", "VSS", "VSS", MIRROR_N)
    cascode_a = nmos("FA", "VCN", "CA", CASCODE)
    cascode_b = nmos("FB", "VCN", "CB", CASCODE)
    upper = [dummy] + [side_a, side_b, side_b, side_a] * 2 + [dummy]
    lower = [dummy] + [side_b, side_a, side_a, side_b] * 2 + [dummy]

    # The DAC's output cascodes sit beside the pair, so FA and FB stay short
    # and only their sources CA and CB run down to the DAC band.
    upper_side = [mirror_dummy, diode, tail, mirror_dummy, cascode_a]
    lower_side = [mirror_dummy, tail, diode, mirror_dummy, cascode_b]
    return two_row_band(core, x, y, "n", "VSS",
                        (lower, lower_side), (upper, upper_side),
                        ["FA", "TN", "FB", "NTD", "CA", "CB", "VSS"],
                        ["INP", "INN", "NTD", "VCN", "VSS"])


def two_row_band(core, x, y, kind, ring_net, lower, upper, row_nets, gate_nets):
    """Two rows with gates facing out, tracks over the diffusion, guard ring round."""
    inner_left = x + TAP_WIDTH
    inner_bottom = y + TAP_WIDTH
    row_height = max(device.width for device in lower[0] + lower[1])
    row_x = inner_left + RING_CLEAR
    side_x = row_x + row_width(lower[0]) + 1.3

    # rows
    lower_y = inner_bottom + RING_CLEAR + channel_height(gate_nets) + GATE_GAP + CONTACT + 0.3
    upper_y = lower_y + row_height + 2 * STRIP_CLEAR + TAP_WIDTH
    lower_terms, lower_end = place_row(core, row_x, lower_y, lower[0], "down")
    side_terms, side_end = place_row(core, side_x, lower_y, lower[1], "down")
    lower_terms += side_terms
    upper_terms, upper_end = place_row(core, row_x, upper_y, upper[0], "up")
    side_terms, side_end_upper = place_row(core, side_x, upper_y, upper[1], "up")
    upper_terms += side_terms
    right = max(lower_end, side_end, upper_end, side_end_upper) + RING_CLEAR
    above_y = upper_y + row_height + GATE_GAP + CONTACT + 0.3
    top = above_y + channel_height(gate_nets) + RING_CLEAR

    # tracks: gates outside the rows, drains and sources over the diffusion
    lay_tracks(core, gate_nets, inner_bottom + RING_CLEAR,
               [terminal for terminal in lower_terms if terminal[0] == "gate"])
    lay_tracks(core, gate_nets, above_y,
               [terminal for terminal in upper_terms if terminal[0] == "gate"])
    for row_y, terminals in ((lower_y, lower_terms), (upper_y, upper_terms)):
        lay_tracks(core, row_nets, row_y + (row_height - channel_height(row_nets)) / 2,
                   [terminal for terminal in terminals if terminal[0] == "sd"])

    # guard ring, middle tap and well
    tap_kind = "n" if kind == "p" else "p"
    core.ring(inner_left, inner_bottom, right, top, tap_kind, ring_net)
    tap_strip(core, inner_left, right, lower_y + row_height + STRIP_CLEAR, tap_kind)
    band_right = right + TAP_WIDTH
    if kind == "p":
        core.box("nwell", x - WELL_OVER_TAP, y - WELL_OVER_TAP,
                 band_right + WELL_OVER_TAP, top + TAP_WIDTH + WELL_OVER_TAP)
    return band_right, top + TAP_WIDTH


# ---------------------------------------------------------------------------
# DAC band: switch and inverter column, unit array
# ---------------------------------------------------------------------------
# Slots of the inner array, bottom first. Each digit is a unit of that bit,
# R a reference unit, F the fixed unit, S the search unit, A and B the
# keep-alive sinks of the two cascodes and D a dummy.
# Every bit is point-symmetric about the centre, where bit 0 sits inside
# the ten reference units. A ring of dummy slots surrounds the array.
#
# Each slot is two finger rows tall. A bit, fixed or search unit is one
# W/L 2/16 cell in each of its slot's two rows, so the unit's centroid is
# the slot's centre. A reference unit is one W/L 2/8 cell, centred in its
# slot's width, with a 2/16 dummy in the slot's other row. The reference
# cells of the slot row below the centre sit in its upper row, those of the
# row above the centre in its lower row, and those of the centre row in its
# lower row on the left and its upper row on the right, so the ten are
# point-symmetric about the centre too.
#
# The two rows of a slot face away from each other and share one drain
# channel, so each bit line runs once a slot row. Drain tracks sit at twice
# the usual pitch. The bit lines reach the summing nodes through the output
# cascodes, so their wiring no longer loads FA and FB.

ARRAY = [
    "434242434",
    "434RRR143",
    "AFRR0RRSB",
    "341RRR434",
    "434242434",
]

UNIT_DRAIN = {"F": "CB", "S": "BS"}
KEEP_DRAIN = {"A": "CA", "B": "CB"}

NET_ORDER = ["VSS", "DL", "NB", "DR", "B4", "B3", "B2", "B1", "B0", "BS", "CA", "VDD", "CB",
             "T4B", "T3B", "T2B", "T1B", "T0B", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
             "SEARCH", "RUN", "PD"]


def reference_row(slot_row, column):
    """Which of the slot's two finger rows (0 lower, 1 upper) holds a reference cell."""
    middle = len(ARRAY) // 2 + 1           # slot rows count the dummy ring
    if slot_row < middle:
        return 1
    if slot_row > middle:
        return 0
    return 0 if column < (len(ARRAY[0]) + 2) // 2 else 1


def cell_for(code, slot_row, column, finger_row):
    if code == "R":
        if finger_row == reference_row(slot_row, column):
            return nmos("DR", "DL", "VSS", UNIT)
        return nmos("VSS", "VSS", "VSS", BIT_CELL)
    if code == "D":
        return nmos("VSS", "VSS", "VSS", BIT_CELL)
    if code in KEEP_DRAIN:
        return nmos(KEEP_DRAIN[code], "NB", "VSS", KEEP)
    drain = f"B{code}" if code.isdigit() else UNIT_DRAIN[code]
    return nmos(drain, "DL", "VSS", BIT_CELL)


def place_slots(core, x, y, devices, pitch, gate_side):
    """One finger a slot, each centred in its slot; returns the terminals."""
    slot = BIT_CELL["length"] + 2 * SD_LENGTH
    terminals = []
    for index, device in enumerate(devices):
        terminals += core.finger(x + index * pitch + (slot - device.span) / 2, y, device, gate_side)
    core.box("nsdm", x - IMPLANT, y - IMPLANT, x + (len(devices) - 1) * pitch + slot + IMPLANT,
             y + BIT_CELL["width"] + IMPLANT)
    return terminals


def steering_rows():
    """Switch column, PMOS and NMOS devices for each slot row, bottom first."""
    rows = [([], [])]
    for bit in range(5):
        rows.append(([pmos(f"T{bit}B", f"TRIM{bit}", "VDD", INVERT_P)],
                     [nmos("CA", f"TRIM{bit}", f"B{bit}", STEER),
                      nmos("CB", f"T{bit}B", f"B{bit}", STEER),
                      nmos(f"T{bit}B", f"TRIM{bit}", "VSS", INVERT_N)]))
    rows.append(([],
                 [nmos("CB", "SEARCH", "BS", STEER),
                  nmos("DR", "RUN", "DL", SWITCH_N),
                  nmos("DL", "PD", "VSS", SWITCH_N)]))
    return rows


def dac_band(core, x, y):
    edge = "D" * (len(ARRAY[0]) + 2)
    codes = [edge] + ["D" + row + "D" for row in ARRAY] + [edge]
    switches = steering_rows()
    # two finger rows a slot row; the switches sit beside the lower one
    rows = []
    for slot_row, code_row in enumerate(codes):
        for finger_row in range(2):
            units = [cell_for(code, slot_row, column, finger_row) for column, code in enumerate(code_row)]
            steer = switches[slot_row] if finger_row == 0 else ([], [])
            rows.append((units, steer[0], steer[1]))
    unit_gap = 0.6
    pitch = BIT_CELL["length"] + 2 * SD_LENGTH + unit_gap
    drain_pitch = 2 * TRACK_PITCH

    # columns from the bus side: NMOS switches, PMOS switches in their well, units
    nmos_left = x + TAP_WIDTH + RING_CLEAR
    nmos_right = nmos_left + max(row_width(row[2]) for row in rows)
    well_left = nmos_right + RING_CLEAR + TAP_WIDTH + 0.4 + WELL_OVER_TAP
    pmos_left = well_left + TAP_WIDTH + RING_CLEAR
    pmos_right = pmos_left + max(row_width(row[1]) for row in rows)
    well_right = pmos_right + RING_CLEAR + TAP_WIDTH
    array_left = well_right + WELL_OVER_TAP + 1.5 + TAP_WIDTH + RING_CLEAR
    array_right = array_left + len(rows[0][0]) * pitch - unit_gap
    band_right = array_right + RING_CLEAR + TAP_WIDTH

    def nets(group_rows, terminal):
        found = set()
        for row in group_rows:
            for group in row:
                for device in group:
                    found |= {device.gate} if terminal == "gate" else {device.drain, device.source}
        return [net for net in NET_ORDER if net in found]

    # Per slot row, bottom up: gate tracks of the lower row, the lower row
    # (gates down), a tap strip, the shared drain channel, the upper row
    # (gates up) and the upper row's gate tracks. Every channel of a kind is
    # as tall as the fullest one, so the slot rows keep one pitch and the
    # placement stays common-centroid in distance, not only in order.
    pairs = [(rows[index], rows[index + 1]) for index in range(0, len(rows), 2)]
    gates_low = max(channel_height(nets([lower], "gate")) for lower, _ in pairs)
    gates_high = max(channel_height(nets([upper], "gate")) for _, upper in pairs)
    drains = max(channel_height(nets(pair, "sd"), drain_pitch) for pair in pairs)
    cell = BIT_CELL["width"]
    contact = GATE_GAP + CONTACT + 0.3
    level = y + TAP_WIDTH + RING_CLEAR
    for lower, upper in pairs:
        lower_y = level + gates_low + contact
        strip_y = lower_y + cell + STRIP_CLEAR
        drain_y = strip_y + TAP_WIDTH + STRIP_CLEAR
        upper_y = drain_y + drains + STRIP_CLEAR
        top_gates = upper_y + cell + contact

        lower_terms = place_slots(core, array_left, lower_y, lower[0], pitch, "down")
        for left, devices in ((pmos_left, lower[1]), (nmos_left, lower[2])):
            if devices:
                lower_terms += place_row(core, left, lower_y, devices, "down")[0]
        upper_terms = place_slots(core, array_left, upper_y, upper[0], pitch, "up")

        lay_tracks(core, nets([lower], "gate"), level,
                   [terminal for terminal in lower_terms if terminal[0] == "gate"])
        lay_tracks(core, nets([lower, upper], "sd"), drain_y,
                   [terminal for terminal in lower_terms + upper_terms if terminal[0] == "sd"], drain_pitch)
        lay_tracks(core, nets([upper], "gate"), top_gates,
                   [terminal for terminal in upper_terms if terminal[0] == "gate"])
        tap_strip(core, array_left - RING_CLEAR, array_right + RING_CLEAR, strip_y, "p")
        level = top_gates + gates_high
    top = level + RING_CLEAR

    # guard rings and well
    inner_bottom = y + TAP_WIDTH
    core.ring(x + TAP_WIDTH, inner_bottom, nmos_right + RING_CLEAR, top, "p", "VSS")
    core.ring(well_left + TAP_WIDTH, inner_bottom, well_right - TAP_WIDTH, top, "n", "VDD")
    core.box("nwell", well_left - WELL_OVER_TAP, y - WELL_OVER_TAP,
             well_right + WELL_OVER_TAP, top + TAP_WIDTH + WELL_OVER_TAP)
    core.ring(array_left - RING_CLEAR, inner_bottom, array_right + RING_CLEAR, top, "p", "VSS")
    return band_right, top + TAP_WIDTH


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
# The bus holds one metal 3 spine a net, left to right. The analog nets sit
# nearest the devices to keep their tracks short, and a supply spine keeps
# FA from FB and GA from GB.

PORTS = ["VDD", "VSS", "INP", "INN", "VBT", "VCN", "NB", "VREF", "PD", "RUN", "TRIM4", "TRIM3", "TRIM2",
         "TRIM1", "TRIM0", "SEARCH", "FA", "FB", "GA", "GB", "DL", "DR"]

BUS = ["NB", "PD", "RUN", "SEARCH", "BS",
       "TRIM4", "T4B", "B4", "TRIM3", "T3B", "B3", "TRIM2", "T2B", "B2",
       "TRIM1", "T1B", "B1", "TRIM0", "T0B", "B0", "CA", "CB",
       "DL", "DR", "VREF", "VBT", "VCN", "INP", "INN", "NTD", "TN", "FA", "VSS", "FB", "TP", "GA", "VDD", "GB"]


def build():
    core = Core("cmp_core")
    band_left = len(BUS) * SPINE_PITCH + BAND_GAP

    _, top = dac_band(core, band_left, 0)
    _, top = nmos_band(core, band_left, top + BAND_GAP)
    pmos_band(core, band_left, top + BAND_GAP)

    core.spines(PORTS)
    core.vias()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core.cell)
    return library


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmp_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))
