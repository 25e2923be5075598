"""Pislew output stage layout, drawn with gdstk."""

import argparse
import math
import os
import re

import gdstk
import numpy as np

# GDS layer, datatype
DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
POLY_RES, RPM, LVTN = (66, 13), (86, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
SD = 0.29          # source/drain strip between gates
CONTACT = 0.17     # licon and mcon
VIA_SIZE = 0.15
M1_STRIP = 0.26    # a via's met1 landing across the strip


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def contacts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside the box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
        oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * pitch, oy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x0, y0, x1, y1):
        """met1 to met2 cuts over a box that both metals cover."""
        self.contacts(VIA, x0 + 0.055, y0 + 0.085, x1 - 0.055, y1 - 0.085, VIA_SIZE, 0.17)

    def via2(self, x0, y0, x1, y1):
        """met2 to met3 cuts over a box that both metals cover."""
        self.contacts(VIA2, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def save(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.lib.write_gds(path)


def mos(lay, x, y, kind, w, l, nf, flip=False, drain_out=False):
    """A transistor of nf fingers along x, drawn up from its source bar at y.

    The sources (even strips) join on a met1 bar along y, the drains on a met2
    bar over the diffusion, and the gates on a poly bar beyond the diffusion,
    strapped in met1. With drain_out each drain strip rises in met2 past the
    gate bar to a drain bar beyond it, so no drain metal lies over the sources.
    With flip the device is drawn downward from y. Returns the boxes of the
    source bar, the drain bar and the gate strap, and the device's extent.
    """
    sign = -1 if flip else 1

    def box(layer, x0, v0, x1, v1):
        lay.rect(layer, x0, y + sign * v0, x1, y + sign * v1)
        return (x0, min(y + sign * v0, y + sign * v1), x1, max(y + sign * v0, y + sign * v1))

    finger = w / nf
    pitch = l + SD
    length = nf * pitch + SD
    bottom = 0.8
    top = bottom + finger
    implant = NSDM if kind == "n" else PSDM
    box(DIFF, x, bottom, x + length, top)
    box(implant, x - 0.125, bottom - 0.125, x + length + 0.125, top + 0.125)

    bar_lo = top + 0.26
    bar_hi = bar_lo + 0.33
    drain_lo = bar_hi + 0.25
    source = box(MET1, x, 0.0, x + length, 0.45)
    if drain_out:
        drain = box(MET2, x, drain_lo, x + length, drain_lo + 0.9)
    else:
        drain = box(MET2, x, bottom - 0.03, x + length, top + 0.03)
    for k in range(nf + 1):
        cx = x + k * pitch + SD / 2
        x0, x1 = cx - CONTACT / 2, cx + CONTACT / 2
        for v in np.arange(bottom + 0.04, top - 0.04 - CONTACT + 1e-9, 0.34):
            box(LICON, x0, v, x1, v + CONTACT)
        box(LI, x0, bottom - 0.04, x1, top + 0.04)
        for v in np.arange(bottom + 0.06, top - 0.06 - CONTACT + 1e-9, 0.36):
            box(MCON, x0, v, x1, v + CONTACT)
        if k % 2 == 0:
            box(MET1, cx - M1_STRIP / 2, 0.0, cx + M1_STRIP / 2, top + 0.03)
        else:
            box(MET1, cx - M1_STRIP / 2, bottom - 0.03, cx + M1_STRIP / 2, top + 0.03)
            for v in np.arange(bottom + 0.115, top - 0.115 - VIA_SIZE + 1e-9, 0.32):
                box(VIA, cx - VIA_SIZE / 2, v, cx + VIA_SIZE / 2, v + VIA_SIZE)
            if drain_out:
                box(MET2, cx - 0.15, bottom - 0.03, cx + 0.15, drain_lo + 0.1)

    for k in range(nf):
        gx = x + SD + k * pitch
        box(POLY, gx, bottom - 0.13, gx + l, bar_lo)
    box(POLY, x, bar_lo, x + length, bar_hi)
    box(NPC, x - 0.1, bar_lo - 0.02, x + length + 0.1, bar_hi + 0.02)
    for u in np.arange(x + 0.08, x + length - 0.08 - CONTACT + 1e-9, 0.34):
        box(LICON, u, bar_lo + 0.08, u + CONTACT, bar_hi - 0.08)
    box(LI, x, bar_lo + 0.08, x + length, bar_hi - 0.08)
    for u in np.arange(x + 0.06, x + length - 0.06 - CONTACT + 1e-9, 0.36):
        box(MCON, u, bar_lo + 0.08, u + CONTACT, bar_hi - 0.08)
    gate = box(MET1, x, bar_lo + 0.05, x + length, bar_hi - 0.05)
    far = drain_lo + 0.9 if drain_out else bar_hi
    extent = (x - 0.125, min(y, y + sign * far), x + length + 0.125, max(y, y + sign * far))
    return {"source": source, "drain": drain, "gate": gate, "box": extent, "length": length,
            "finger": finger}


def tap(lay, x0, y0, x1, y1, kind):
    """A well or substrate tie strapped in met1."""
    implant = NSDM if kind == "n" else PSDM
    lay.rect(TAP, x0, y0, x1, y1)
    lay.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    lay.contacts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, 0.17)
    lay.rect(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    lay.contacts(MCON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, CONTACT, 0.19)
    lay.rect(MET1, x0, y0, x1, y1)


def resistor(lay, x, y, w, l):
    """A high-resistance poly resistor along y, body from y to y + l.

    Each head is strapped in met1; returns the two heads' met1 boxes
    (bottom, top)."""
    head = 2.16
    lay.rect(POLY, x, y - head, x + w, y + l + head)
    lay.rect(POLY_RES, x, y, x + w, y + l)
    for layer, margin in ((RPM, 0.2), (PSDM, 0.11), (NPC, 0.095)):
        lay.rect(layer, x - margin, y - head - margin, x + w + margin, y + l + head + margin)
    side = max(0.2, (1.27 - w) / 2)
    lay.rect(RPM, x - side, y - head - 0.2, x + w + side, y + l + head + 0.2)
    heads = []
    for y0 in (y - head + 0.08, y + l + 0.08):
        slots = max(1, int((w - 0.16 + 0.17) / 0.36 + 1e-9))
        span = slots * 0.36 - 0.17
        sx = x + (w - span) / 2
        for k in range(slots):
            lay.rect(LICON, sx + k * 0.36, y0, sx + k * 0.36 + 0.19, y0 + 2.0)
        lay.rect(LI, x, y0 - 0.08, x + w, y0 + 2.08)
        lay.contacts(MCON, x + 0.03, y0, x + w - 0.03, y0 + 2.0, CONTACT, 0.19)
        box = (x, y0 - 0.06, x + w, y0 + 2.06)
        lay.rect(MET1, *box)
        heads.append(box)
    return heads


def mim(lay, x, y, w, l):
    """A MIM capacitor, capm w by l with its lower left corner at (x, y).

    The top plate (met4) comes down through met3 to a met2 tab on the left,
    the bottom plate (met3) to a met2 tab on the right. Returns both tabs
    (top, bottom)."""
    lay.rect(MET3, x - 0.2, y - 0.2, x + w + 2.0, y + l + 0.2)
    lay.rect(CAPM, x, y, x + w, y + l)
    lay.contacts(VIA3, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.2)
    lay.rect(MET4, x - 2.6, y, x + w, y + l)
    # top plate down to met2, left of the bottom plate
    island = (x - 2.6, y, x - 1.6, y + min(l, 2.0))
    lay.rect(MET3, *island)
    lay.contacts(VIA3, island[0] + 0.1, island[1] + 0.1, island[2] - 0.1, island[3] - 0.1, 0.2, 0.2)
    lay.via2(*island)
    lay.rect(MET2, *island)
    # bottom plate tab
    tab = (x + w + 0.8, y, x + w + 2.0, y + min(l, 2.0))
    lay.via2(*tab)
    lay.rect(MET2, *tab)
    return island, tab


def isolated_well(lay, x0, y0, x1, y1):
    """Deep n-well under an isolated p-well x0..x1, y0..y1, ringed by n-well.

    Returns the ring's four sides as boxes, for its n taps."""
    inner = (x0, y0, x1, y1)
    deep = (x0 - 1.03, y0 - 1.03, x1 + 1.03, y1 + 1.03)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    lay.rect(DNWELL, *deep)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for side in sides:
        lay.rect(NWELL, *side)
    return sides


def via_stack(lay, x, y, top=MET3):
    """met1 up to met2 (and met3) over a 0.4 um square centred at (x, y)."""
    x0, y0, x1, y1 = x - 0.2, y - 0.2, x + 0.2, y + 0.2
    lay.rect(MET1, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    lay.via(x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    lay.rect(MET2, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if top == MET3:
        lay.via2(x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
        lay.rect(MET3, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)


def row(lay, x, y, kind, blocks, flip=False, gap=0.8, tap_kind=None, drain_out=False):
    """Blocks (name, width, fingers) side by side, their source bars along y.

    The source bars join in met1 and the drain bars in met2 across the gaps.
    Returns each block's device boxes by name, and the row's extent."""
    placed = []
    for name, w, nf in blocks:
        device = mos(lay, x, y, kind, w, 0.15, nf, flip=flip, drain_out=drain_out)
        placed.append((name, device))
        x += device["length"] + gap
    first, last = placed[0][1], placed[-1][1]
    lay.rect(MET1, first["source"][0], first["source"][1], last["source"][2], last["source"][3])
    for (_, left), (_, right) in zip(placed, placed[1:]):
        lo = max(left["drain"][1], right["drain"][1])
        hi = min(left["drain"][3], right["drain"][3])
        lay.rect(MET2, left["drain"][2], lo, right["drain"][0], hi)
    x0 = min(d["box"][0] for _, d in placed)
    x1 = max(d["box"][2] for _, d in placed)
    y0 = min(d["box"][1] for _, d in placed)
    y1 = max(d["box"][3] for _, d in placed)
    # one implant over the row, so the gaps carry no notches
    sign = -1 if flip else 1
    tall = max(d["finger"] for _, d in placed)
    edge = y + sign * (0.8 - 0.125)
    far = y + sign * (0.8 + tall + 0.125)
    lay.rect(NSDM if kind == "n" else PSDM, x0, min(edge, far), x1, max(edge, far))

    # blocks of one gate net share their strap
    for (left_name, left), (right_name, right) in zip(placed, placed[1:]):
        if left_name == right_name:
            lay.rect(MET1, left["gate"][2], left["gate"][1], right["gate"][0], left["gate"][3])

    # a tap strip along the source bar, outside it, for latch-up
    if tap_kind:
        t0, t1 = y - sign * 0.15, y - sign * 0.65
        tap(lay, x0, min(t0, t1), x1, max(t0, t1), tap_kind)
        lay.rect(MET1, x0, min(y, t0), x1, max(y, t0))
    return placed, (x0, y0, x1, y1)


def well_taps(lay, box, y, kind, flip=False):
    """Taps at both ends of a row, tied to its source bar at y."""
    sign = -1 if flip else 1
    taps = []
    for x0 in (box[0] - 1.4, box[2] + 0.6):
        t0, t1 = y + sign * 0.8, y + sign * 3.0
        tap(lay, x0, min(t0, t1), x0 + 0.8, max(t0, t1), kind)
        lay.rect(MET1, x0, min(y, y + sign * 0.8), x0 + 0.8, max(y, y + sign * 0.8))
        lay.rect(MET1, min(x0, box[0]), min(y, y + sign * 0.45), max(x0 + 0.8, box[2]), max(y, y + sign * 0.45))
        taps.append((x0, min(t0, t1), x0 + 0.8, max(t0, t1)))
    return taps


def gate_tracks(lay, placed, nets, y_track, step, flip=False):
    """Each block's gate strap up (or down) to a met3 track for its net."""
    sign = -1 if flip else 1
    tracks = {}
    for k, net in enumerate(nets):
        tracks[net] = y_track + sign * k * step
    spans = {net: [] for net in nets}
    for name, device in placed:
        gx0, gy0, gx1, gy1 = device["gate"]
        cx = (gx0 + gx1) / 2
        ty = tracks[name]
        pad = (cx - 0.2, gy0, cx + 0.2, gy1 + 0.2) if not flip else (cx - 0.2, gy0 - 0.2, cx + 0.2, gy1)
        lay.rect(MET1, *pad)
        lay.via(*pad)
        lay.rect(MET2, cx - 0.2, min(pad[1], ty - 0.25), cx + 0.2, max(pad[3], ty + 0.25))
        lay.via2(cx - 0.25, ty - 0.25, cx + 0.25, ty + 0.25)
        spans[name].append(cx)
    boxes = {}
    for net, xs in spans.items():
        ty = tracks[net]
        boxes[net] = (min(xs) - 0.4, ty - 0.25, max(xs) + 0.4, ty + 0.25)
        lay.rect(MET3, *boxes[net])
    return boxes


def stack(lay):
    """Both sides' switch legs and cascodes, the PAD bus and the wells."""
    # P switches, interleaved in units of 8.4 um (two 4.2 um fingers), base at the ends
    p_blocks = [("PG1", 40, 8), ("PG5", 33.6, 8), ("PG4", 16.8, 4), ("PG3", 8.4, 2), ("PG2", 8.4, 2),
                ("PG3", 8.4, 2), ("PG4", 16.8, 4), ("PG5", 33.6, 8), ("PG1", 40, 8)]
    y_a = 20.0
    p_row, p_box = row(lay, 6.0, y_a, "p", p_blocks, tap_kind="n")
    p_gates = gate_tracks(lay, p_row, ["PG1", "PG2", "PG3", "PG4", "PG5"], p_box[3] + 1.0, 0.9)

    well_taps(lay, p_box, y_a, "n")
    lay.rect(NWELL, p_box[0] - 1.8, y_a - 0.85, p_box[2] + 1.8, p_box[3] - 0.2)

    # cascode MP2 below, drawn downward from its source bar (X), in its own n-well on X
    y_b = y_a - 3.0
    c_row, c_box = row(lay, 2.0, y_b, "p", [("PB", 500, 50), ("PB", 500, 50)], flip=True, tap_kind="n",
                       drain_out=True)
    well_taps(lay, c_box, y_b, "n", flip=True)
    lay.rect(NWELL, c_box[0] - 1.8, c_box[1] + 0.2, c_box[2] + 1.8, y_b + 0.85)

    # X: the switches' drain bar down to the cascode's source bar
    for name, device in p_row:
        cx = (device["drain"][0] + device["drain"][2]) / 2
        lay.rect(MET2, cx - 0.3, y_b - 0.45, cx + 0.3, device["drain"][1] + 0.5)
        lay.via(cx - 0.3, y_b - 0.45, cx + 0.3, y_b)

    # cascode MN2 in an isolated p-well on Y, 4.5 um of deep n-well clearance below the X well
    y_c = c_box[1] + 0.2 - 4.5 - 1.03 - 1.2 - 7.95
    n_row, n_box = row(lay, 2.0, y_c, "n", [("NB", 200, 40), ("NB", 200, 40)], tap_kind="p",
                       drain_out=True)
    inner = (n_box[0] - 1.0, y_c - 1.2, n_box[2] + 1.0, n_box[3] + 0.4)
    ring = isolated_well(lay, *inner)
    ring_tap = (ring[1][0] + 0.6, ring[1][1] + 0.5, ring[1][2] - 0.6, ring[1][1] + 1.0)
    tap(lay, *ring_tap, "n")

    # PAD: both cascodes' drain bars under one met3 plate
    pad_box = (min(n_box[0], c_box[0]), n_row[0][1]["drain"][1] + 0.2,
               max(n_box[2], c_box[2]), c_row[0][1]["drain"][3] - 0.2)
    lay.rect(MET3, *pad_box)
    for _, device in c_row + n_row:
        x0, y0, x1, y1 = device["drain"]
        lay.via2(x0 + 0.3, y0 + 0.2, x1 - 0.3, y1 - 0.2)

    # N switches below the ring, drawn downward from their source bar (VSS)
    n_blocks = [("NG1", 10, 6), ("NG5", 6.4, 4), ("NG4", 3.2, 2), ("NG3", 1.6, 1), ("NG2", 1.6, 1),
                ("NG3", 1.6, 1), ("NG4", 3.2, 2), ("NG5", 6.4, 4), ("NG1", 10, 6)]
    y_d = ring[0][1] - 0.34 - 0.2 - 0.65
    s_row, s_box = row(lay, 8.0, y_d, "n", n_blocks, flip=True, tap_kind="p")
    s_gates = gate_tracks(lay, s_row, ["NG1", "NG2", "NG3", "NG4", "NG5"], s_box[1] - 1.0, 0.9, flip=True)

    # Y: the switches' drain bars up to the cascode's source bar
    for name, device in s_row:
        cx = (device["drain"][0] + device["drain"][2]) / 2
        lay.rect(MET2, cx - 0.3, device["drain"][3] - 0.5, cx + 0.3, y_c + 0.45)
        lay.via(cx - 0.3, y_c, cx + 0.3, y_c + 0.45)

    # the ring's n tap to VDDIO, up the left side in met3
    trunk_x = min(p_box[0], c_box[0], n_box[0]) - 4.0
    lay.rect(MET1, trunk_x - 0.3, y_a, p_box[0], y_a + 0.45)
    via_stack(lay, trunk_x, y_a + 0.225)
    via_stack(lay, trunk_x, (ring_tap[1] + ring_tap[3]) / 2)
    lay.rect(MET1, trunk_x - 0.3, ring_tap[1], ring_tap[2], ring_tap[3])
    lay.rect(MET3, trunk_x - 0.25, (ring_tap[1] + ring_tap[3]) / 2 - 0.25, trunk_x + 0.25, y_a + 0.475)
    return {"p_row": p_row, "p_gates": p_gates, "c_row": c_row, "n_row": n_row, "s_row": s_row,
            "s_gates": s_gates, "pad": pad_box, "p_box": p_box, "c_box": c_box, "n_box": n_box,
            "s_box": s_box, "y": (y_a, y_b, y_c, y_d)}


# schematic
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELLS = tuple(os.path.join(ROOT, "cells", name) for name in ("output_stage.sp", "level_shifter.sp"))
# what stack() draws, by instance: drain, gate, source and bulk, all at l = 0.15
STACK_NETS = {f"XMP1{k}": ["X", f"PG{k}", "VDDIO", "VDDIO"] for k in range(1, 6)}
STACK_NETS.update({f"XMN1{k}": ["Y", f"NG{k}", "VSS", "VSS"] for k in range(1, 6)})
STACK_NETS.update({"XMP2": ["PAD", "PB", "X", "X"], "XMN2": ["PAD", "NB", "Y", "Y"]})
STACK = set(STACK_NETS)
SUPPLIES = ("VDDIO", "VMID", "VDD", "VSS")
MAX_FINGERS = 24
ROW_WIDTH = 70.0
GAP = 1.4          # between devices of one well
TRACK = 0.9        # met3 track pitch in a channel


def read_subckts(paths):
    """Every subcircuit in the files, as (ports, device lines)."""
    subckts, name = {}, None
    for path in paths:
        for line in open(path):
            words = re.split(r"[;$]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name][1].append(words)
    return subckts


def flatten(subckts, top, prefix="", mapping=None):
    """The kit devices of a subcircuit, with instances of others expanded."""
    ports, lines = subckts[top]
    mapping = mapping or {port: port for port in ports}
    devices = []
    for words in lines:
        nodes = [w for w in words[1:] if "=" not in w]
        params = {k: float(v) for k, v in (w.split("=") for w in words[1:] if "=" in w)}
        nets = [mapping.get(n, prefix + n) for n in nodes[:-1]]
        model = nodes[-1]
        if model in subckts:
            devices += flatten(subckts, model, prefix + words[0] + "/",
                               dict(zip(subckts[model][0], nets)))
        elif model.startswith("sky130_fd_pr__"):
            devices.append({"name": prefix + words[0], "model": model, "nets": nets, **params})
    return devices


def group_key(device):
    model, nets = device["model"], device["nets"]
    if "pfet" in model:
        return ("p", nets[3])
    if "nfet" in model:
        return ("n", "VSS") if nets[3] == "VSS" else ("iso", nets[3])
    return ("r", nets[2]) if "res_" in model else ("c", "")


def blocks(device):
    """A device as one or more parallel blocks of at most MAX_FINGERS."""
    if "fet" not in device["model"]:
        return [device]
    nf = int(device.get("nf", 1))
    count = math.ceil(nf / MAX_FINGERS)
    finger = device["w"] / nf
    sizes = [nf // count + (1 if k < nf % count else 0) for k in range(count)]
    return [dict(device, w=finger * size, nf=size) for size in sizes]


# groups: each is one well (or substrate strip) drawn at base y = 0

def place_mos(lay, x, device):
    kind = "p" if "pfet" in device["model"] else "n"
    drain, gate, source = device["nets"][:3]
    d = mos(lay, x, 0.0, kind, device["w"], device["l"], int(device["nf"]))
    length = d["length"]
    lo, hi = d["gate"][1] - 0.05, d["gate"][3] + 0.05
    lay.rect(MET1, x - 0.65, lo, x + 0.1, hi)
    lay.via(x - 0.6, lo, x - 0.2, hi)
    lay.rect(MET2, x - 0.6, lo, x - 0.2, hi)
    lay.via(x, 0.0, x + 0.3, 0.45)
    lay.rect(MET2, x, 0.0, x + 0.3, 0.45)
    if "lvt" in device["model"]:
        finger = device["w"] / device["nf"]
        lay.rect(LVTN, x - 0.25, 0.45, x + length + 0.25, 0.8 + finger + 0.35)
    terminals = [(gate, x - 0.4, hi, 1), (drain, x + length - 0.15, d["drain"][3], 1),
                 (source, x + 0.15, 0.0, -1)]
    return length, d["box"][3], terminals


def draw_group(lay, x, kind, bulk, devices):
    """One well of devices from x; returns its extent and terminals."""
    terminals = []
    x += {"p": 0.4, "n": 0.13, "iso": 1.83}.get(kind, 0.0)
    if kind in ("p", "n", "iso"):
        x0, top, cursor = x, 0.0, x + 1.4
        for device in devices:
            length, height, terms = place_mos(lay, cursor, device)
            terminals += terms
            top = max(top, height)
            cursor += length + GAP
        x1 = cursor - GAP + 0.6
        tap(lay, x0, -0.65, x1, -0.15, "n" if kind == "p" else "p")
        lay.via(x0 + 0.2, -0.65, x0 + 0.6, -0.15)
        lay.rect(MET2, x0 + 0.2, -0.65, x0 + 0.6, -0.15)
        terminals.append((bulk, x0 + 0.4, -0.65, -1))
        box = (x0 - 0.4, -1.05, x1 + 0.4, top + 0.4)
        if kind == "p":
            lay.rect(NWELL, *box)
        elif kind == "iso":
            ring = isolated_well(lay, *box)
            t0, t1 = ring[0][0] + 0.5, ring[0][2] - 0.5
            tap(lay, t0, box[1] - 1.0, t1, box[1] - 0.5, "n")
            lay.via(t0 + 0.2, box[1] - 1.0, t0 + 0.6, box[1] - 0.5)
            lay.rect(MET2, t0 + 0.2, box[1] - 1.0, t0 + 0.6, box[1] - 0.5)
            terminals.append(("VDDIO", t0 + 0.4, box[1] - 1.0, -1))
            box = (ring[0][0], ring[0][1], ring[0][2], ring[1][3])
        else:
            box = (x0 - 0.13, -0.78, x1 + 0.13, top)
        return box, terminals
    if kind == "r":
        # a body off VSS is an n-well under the resistors, tapped below them, so that no
        # resistor end sits more than its own swing from its body
        if bulk != "VSS":
            x += 0.4
        cursor, top = x + 0.46, 0.0
        for device in devices:
            w, l = float(device["model"].split("_")[-1].replace("p", ".")), device["l"]
            bottom, upper = resistor(lay, cursor, 2.16, w, l)
            for (bx0, by0, bx1, by1), net, side in ((bottom, device["nets"][0], -1),
                                                    (upper, device["nets"][1], 1)):
                pad = (bx0, by0, bx1, by0 + 0.45) if side < 0 else (bx0, by1 - 0.45, bx1, by1)
                lay.via(*pad)
                lay.rect(MET2, *pad)
                terminals.append((net, (bx0 + bx1) / 2, pad[1] if side < 0 else pad[3], side))
            top = max(top, l + 4.52)
            cursor += w + 2.2
        box = (x, -0.2, cursor - 1.74, top)
        if bulk != "VSS":
            tap(lay, x, -1.35, box[2], -0.85, "n")
            lay.via(x + 0.2, -1.35, x + 0.6, -0.85)
            lay.rect(MET2, x + 0.2, -1.35, x + 0.6, -0.85)
            terminals.append((bulk, x + 0.4, -1.35, -1))
            box = (x - 0.4, -1.75, box[2] + 0.4, top + 0.4)
            lay.rect(NWELL, *box)
        return box, terminals
    cursor, top = x, 0.0
    for device in devices:
        w, l = device["w"], device["l"]
        plate, bottom = mim(lay, cursor + 2.6, 0.2, w, l)
        terminals.append((device["nets"][0], (plate[0] + plate[2]) / 2, 0.2, -1))
        terminals.append((device["nets"][1], (bottom[0] + bottom[2]) / 2, 0.2, -1))
        top = max(top, l + 1.8)
        cursor += w + 6.1
    # met3 keeps 1.2 um from a bottom plate, so the channels do too
    return (x - 1.3, -1.4, cursor + 0.2, top), terminals


# coupling caps and their resistors next to the stack's gate tracks, then the PB bias, the
# low-domain logic and the high domain, each sense chain in neighbouring rows
ORDER = [("c", ""), ("r", "VMID"), ("r", "VSS"), ("p", "PBL"), ("p", "PB"), ("p", "VMID"), ("iso", "PSL"), ("n", "VSS"),
         ("p", "VDD"), ("p", "VDDIO"), ("iso", "VMID"), ("p", "PSH"), ("iso", "MTS"), ("iso", "NB"),
         ("iso", "NBH"), ("iso", "X")]


def placement(devices):
    """Groups of devices by well, in rows no wider than ROW_WIDTH."""
    groups = {}
    for device in devices:
        if device["name"] not in STACK:
            groups.setdefault(group_key(device), []).extend(blocks(device))
    if ("c", "") in groups:
        groups[("c", "")].sort(key=lambda device: -device["l"])
    # small devices first, so every row's logic sits at its left end, near the other rows' logic
    for key in groups:
        if key[0] in ("p", "n", "iso"):
            groups[key].sort(key=lambda device: device["w"] * device["l"] > 8.0)
    keys = [k for k in ORDER if k in groups]
    keys += sorted(k for k in groups if k not in keys and k[0] in ("p", "n", "iso"))
    keys += sorted(k for k in groups if k not in keys and k[0] == "r")
    keys += [k for k in (("c", ""),) if k in groups and k not in keys]
    rows, row, width = [], [], 0.0
    for key in keys:
        chunk, length = [], 0.0
        for device in groups[key]:
            size = device["nf"] * (device["l"] + SD) + 1.4 if "fet" in device["model"] else \
                (device["w"] + 6.1 if key[0] == "c" else 3.0)
            if chunk and length + size > ROW_WIDTH:
                row, width = fill(rows, row, width, key, chunk, length)
                chunk, length = [], 0.0
            chunk.append(device)
            length += size
        row, width = fill(rows, row, width, key, chunk, length)
    if row:
        rows.append(row)
    return rows


def fill(rows, row, width, key, chunk, length):
    """Add a group to the row, or start a new row; 8 um allows for wells between groups."""
    if row and width + length > ROW_WIDTH:
        rows.append(row)
        row, width = [], 0.0
    row.append((key, chunk))
    return row, width + length + 8.0


def spacing(a, b):
    return 6.0 if "iso" in (a, b) else 1.6


class Scratch(Layout):
    """A throwaway cell to draw a row in before it is moved into place."""

    def __init__(self):
        self.cell = gdstk.Cell("scratch")


def draw_row(x, row):
    """A row at base y = 0: its polygons, extent, terminals and well kinds."""
    lay = Scratch()
    terminals, extent, previous = [], None, None
    for (kind, bulk), devices in row:
        if previous:
            x += spacing(previous, kind)
        box, terms = draw_group(lay, x, kind, bulk, devices)
        terminals += terms
        extent = box if extent is None else (min(extent[0], box[0]), min(extent[1], box[1]),
                                             max(extent[2], box[2]), max(extent[3], box[3]))
        x, previous = box[2], kind
    kinds = {kind for (kind, _), _ in row}
    return lay.cell, extent, terminals, kinds


def stack_lines(lay, drawn):
    """Each stack net up to met3 at the stack's right side: (net, x, y)."""
    y_a, y_b, y_c, y_d = drawn["y"]
    c_box, n_box, s_box, p_box = drawn["c_box"], drawn["n_box"], drawn["s_box"], drawn["p_box"]
    right = c_box[2] + 1.0
    lines = [(net, box[2] - 0.3, (box[1] + box[3]) / 2)
             for net, box in list(drawn["p_gates"].items()) + list(drawn["s_gates"].items())]

    # supplies and middle nodes from their bars
    via_stack(lay, p_box[2] + 1.0, y_a + 0.225)
    lines.append(("VDDIO", p_box[2] + 1.0, y_a + 0.225))
    via_stack(lay, right, y_b - 0.225)
    lines.append(("X", right, y_b - 0.225))
    lay.rect(MET1, n_box[2] - 0.3, y_c, right + 0.3, y_c + 0.45)
    via_stack(lay, right, y_c + 0.225)
    lines.append(("Y", right, y_c + 0.225))
    lay.rect(MET1, s_box[2] - 0.3, y_d - 0.45, s_box[2] + 1.3, y_d)
    via_stack(lay, s_box[2] + 1.0, y_d - 0.225)
    lines.append(("VSS", s_box[2] + 1.0, y_d - 0.225))

    # cascode gates, out past the PAD plate
    ends = []
    for net, device in (("PB", drawn["c_row"][-1][1]), ("NB", drawn["n_row"][-1][1])):
        gx0, gy0, gx1, gy1 = device["gate"]
        lay.rect(MET1, gx1 - 0.3, gy0, right + 0.3, gy1)
        via_stack(lay, right, (gy0 + gy1) / 2)
        lines.append((net, right, (gy0 + gy1) / 2))
        ends.append((gy0 + gy1) / 2)
    lines.append(("PAD", drawn["pad"][2] - 0.3, sum(ends) / 2))
    return lines


def output_stage(path):
    subckts = read_subckts(CELLS)
    devices = flatten(subckts, "output_stage")
    ports = subckts["output_stage"][0]
    lay = Layout("output_stage")
    drawn = stack(lay)
    check_stack(devices, drawn)
    segments = {}
    for net, x, y in stack_lines(lay, drawn):
        segments.setdefault(net, []).append((x - 0.25, x + 0.25, y))
    (sx0, sy0), (sx1, _) = lay.cell.bounding_box()

    # rows under the stack; a channel's upper tracks take the sources and taps of the row above,
    # its lower tracks the gates and drains of the row below, so no two stubs cross
    tracks = []
    above_y, above_kinds, above_down = sy0, {"n"}, {}
    caps_bottom = sy0
    for entry in [draw_row(sx0 + 2.0, row) for row in placement(devices)] + [None]:
        up = {}
        if entry:
            cell, extent, terminals, kinds = entry
            for net, x, y, side in terminals:
                if side > 0:
                    up.setdefault(net, []).append((x, y))
        y = above_y - 0.8
        for net in sorted(above_down):
            tracks.append((net, y, above_down[net]))
            y -= TRACK
        up_tracks = []
        for net in sorted(up):
            up_tracks.append((net, y))
            y -= TRACK
        if entry is None:
            break
        gap = 6.0 if "iso" in above_kinds | kinds else 1.6
        base = min(y + TRACK - 0.8, above_y - gap) - extent[3]
        for polygon in cell.polygons:
            lay.cell.add(polygon.translate(0, base))
        tracks += [(net, ty, [(x, py + base) for x, py in up[net]]) for net, ty in up_tracks]
        above_down = {}
        for net, x, py, side in terminals:
            if side < 0:
                above_down.setdefault(net, []).append((x, py + base))
        above_y, above_kinds = base + extent[1], kinds
        if "c" in kinds:
            caps_bottom = above_y

    # stubs from each terminal to its track
    for net, ty, points in tracks:
        xs = [x for x, _ in points]
        segments.setdefault(net, []).append((min(xs) - 0.25, max(xs) + 0.25, ty))
        for x, y in points:
            lay.rect(MET2, x - 0.15, min(y, ty), x + 0.15, max(y, ty))
            lay.rect(MET2, x - 0.25, ty - 0.25, x + 0.25, ty + 0.25)
            lay.via2(x - 0.25, ty - 0.25, x + 0.25, ty + 0.25)

    # a net under the capacitors joins its tracks on a met4 column among its own stubs,
    # to keep the small logic nets short; the others on met4 trunks right of everything
    (_, _), (x_right, _) = lay.cell.bounding_box()
    columns, trunks, cursor, local = [], {}, x_right + 2.0, []
    for net in sorted(segments, key=lambda n: (n not in SUPPLIES, -max(s[2] for s in segments[n]))):
        ys = [s[2] for s in segments[net]]
        if len(ys) < 2:
            continue
        lo, hi = min(ys) - 0.3, max(ys) + 0.3
        if net not in SUPPLIES and hi < caps_bottom - 1.0:
            middle = sorted((s[0] + s[1]) / 2 for s in segments[net])[len(ys) // 2]
            for step in range(400):
                x = snap(middle + (step + 1) // 2 * 1.2 * (1 if step % 2 else -1))
                if sx0 < x < x_right - 1.0 and not any(
                        abs(x - cx) < 1.2 and lo < chi + 1.0 and clo < hi + 1.0 for cx, clo, chi in local):
                    break
            local.append((x, lo, hi))
            trunks[net] = (x - 0.3, lo, x + 0.3, hi)
            lay.rect(MET4, *trunks[net])
            continue
        width = 2.0 if net in SUPPLIES else 0.6
        for column in columns:
            if net not in SUPPLIES and column["width"] == width and column["low"] > hi + 1.0:
                column["low"] = lo
                trunks[net] = (column["x"], lo, column["x"] + width, hi)
                break
        else:
            columns.append({"x": cursor, "width": width, "low": lo})
            trunks[net] = (cursor, lo, cursor + width, hi)
            cursor += width + 0.8
        lay.rect(MET4, *trunks[net])

    # tracks out to their trunks
    labelled = {}
    for net, parts in segments.items():
        for x0, x1, y in parts:
            if net in trunks:
                tx0, _, tx1, _ = trunks[net]
                x0, x1 = min(x0, tx0), max(x1, tx1)
                lay.contacts(VIA3, tx0 + 0.1, y - 0.2, tx1 - 0.1, y + 0.2, 0.2, 0.2)
            box = (x0, y - 0.25, x1, y + 0.25)
            lay.rect(MET3, *box)
            labelled.setdefault(net, box)

    # ports
    lay.pin(MET3, "PAD", *drawn["pad"])
    for net, box in list(drawn["p_gates"].items()) + list(drawn["s_gates"].items()):
        lay.pin(MET3, net, *box)
    (spare, bottom), _ = lay.cell.bounding_box()
    for port in ports:
        if port == "PAD" or port[:2] in ("PG", "NG"):
            continue
        if port in SUPPLIES and port in trunks:
            lay.pin(MET4, port, *trunks[port])
        elif port in labelled:
            lay.pin(MET3, port, *labelled[port])
        else:
            # a port that no device uses still gets its own metal
            lay.pin(MET3, port, spare, bottom - 1.5, spare + 1.0, bottom - 1.0)
            spare += 2.0
    lay.save(path)


def check_stack(devices, drawn):
    """The stack is drawn from its own table: stop if the schematic has moved away from it."""
    found = {d["name"]: d for d in devices if d["name"] in STACK}
    if set(found) != STACK:
        raise SystemExit(f"stack: schematic lacks {sorted(STACK - set(found))}")
    for name, device in found.items():
        if device["nets"] != STACK_NETS[name] or abs(device["l"] - 0.15) > 1e-6:
            raise SystemExit(f"stack: {name} is {device['nets']} l={device['l']} in the schematic")
    wanted = {}
    for device in found.values():
        wanted[device["nets"][1]] = wanted.get(device["nets"][1], 0.0) + device["w"]
    placed = drawn["p_row"] + drawn["c_row"] + drawn["n_row"] + drawn["s_row"]
    for gate, width in wanted.items():
        fingers = [(round((d["length"] - SD) / (0.15 + SD)), d["finger"])
                   for name, d in placed if name == gate]
        total = sum(nf * finger for nf, finger in fingers)
        if abs(total - width) > 0.01 * width:
            raise SystemExit(f"stack: {gate} drawn {total:.2f} um, schematic {width:.2f} um")


def stack_probe(path):
    lay = Layout("stack")
    drawn = stack(lay)
    for net, b in list(drawn["p_gates"].items()) + list(drawn["s_gates"].items()):
        lay.pin(MET3, net, *b)
    lay.pin(MET1, "VDDIO", *drawn["p_row"][0][1]["source"])
    lay.pin(MET1, "VSS", *drawn["s_row"][0][1]["source"])
    lay.pin(MET1, "PB", *drawn["c_row"][0][1]["gate"])
    lay.pin(MET1, "NB", *drawn["n_row"][0][1]["gate"])
    lay.pin(MET3, "PAD", *drawn["pad"])
    lay.save(path)


def probe(path):
    lay = Layout("probe")
    n = mos(lay, 0, 0, "n", 2.0, 0.15, 2)
    tap(lay, 0, -1.2, 1.0, -0.6, "p")
    lay.rect(MET1, 0, -0.6, 0.4, 0.0)
    lay.pin(MET1, "VSS", *n["source"])
    lay.pin(MET2, "D", *n["drain"])
    lay.pin(MET1, "G", *n["gate"])

    # pmos in its own n-well, drawn downward
    p = mos(lay, 4.0, 4.0, "p", 2.0, 0.15, 2, flip=True)
    lay.rect(NWELL, 3.6, p["box"][1] - 0.4, 6.0, 5.4)
    tap(lay, 4.0, 4.6, 5.0, 5.1, "n")
    lay.pin(MET1, "NW", 4.0, 4.6, 5.0, 5.1)
    lay.pin(MET2, "D2", *p["drain"])
    lay.pin(MET1, "S2", *p["source"])
    lay.pin(MET1, "G2", *p["gate"])

    # nmos in an isolated p-well
    x0 = 13.0
    ring = isolated_well(lay, x0 - 0.6, -2.2, x0 + 2.2, 3.6)
    q = mos(lay, x0, 0, "n", 2.0, 0.15, 2)
    tap(lay, x0, -1.5, x0 + 1.0, -1.0, "p")
    lay.pin(MET1, "PW", x0, -1.5, x0 + 1.0, -1.0)
    bottom = ring[0]
    tap(lay, bottom[0] + 0.5, bottom[1] + 0.5, bottom[2] - 0.5, bottom[1] + 1.0, "n")
    lay.pin(MET1, "DW", bottom[0] + 0.5, bottom[1] + 0.5, bottom[0] + 1.5, bottom[1] + 1.0)
    lay.pin(MET2, "D3", *q["drain"])
    lay.pin(MET1, "S3", *q["source"])
    lay.pin(MET1, "G3", *q["gate"])

    # resistor and MIM capacitor
    r = resistor(lay, 20.0, -2.0, 1.41, 4.3)
    lay.pin(MET1, "RA", *r[0])
    lay.pin(MET1, "RB", *r[1])
    top, bottom = mim(lay, 26.0, -3.0, 5.0, 5.0)
    lay.pin(MET2, "CT", *top)
    lay.pin(MET2, "CB", *bottom)
    lay.save(path)


# layers drawn in the plot, bottom first
PLOT = [(DNWELL, "#c8c8c8", "deep n-well"), (NWELL, "#9fd49f", "n-well"), (DIFF, "#4caf50", "diffusion"),
        (TAP, "#2e7d32", "tap"), (POLY, "#d32f2f", "poly"), (MET1, "#1e88e5", "met1"),
        (MET2, "#8e24aa", "met2"), (MET3, "#fb8c00", "met3"), (CAPM, "#6d4c41", "MIM"),
        (MET4, "#00897b", "met4")]


def plot(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(4.2, 4.2 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for (layer, datatype), colour, name in PLOT:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.55, label=name))
    axes.plot([x0, x0 + 50], [y0 - 6, y0 - 6], color="black", linewidth=2)
    axes.text(x0 + 25, y0 - 9, "50 um", ha="center", va="top", fontsize=7)
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 16, y1 + 2)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.savefig(png, bbox_inches="tight")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/output_stage.gds")
    parser.add_argument("--probe", choices=["devices", "stack"])
    parser.add_argument("--png", help="also plot the drawn cell to this file")
    args = parser.parse_args(argv)
    if args.probe == "devices":
        probe(args.out)
    elif args.probe == "stack":
        stack_probe(args.out)
    else:
        output_stage(args.out)
    if args.png:
        plot(args.out, args.png)


if __name__ == "__main__":
    main()
