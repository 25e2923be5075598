"""Pislew output stage layout, drawn with gdstk."""

import argparse
import math
import os

import gdstk
import numpy as np

# GDS layer, datatype
DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
POLY_RES, RPM = (66, 13), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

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


def mos(lay, x, y, kind, w, l, nf, flip=False):
    """A transistor of nf fingers along x, drawn up from its source bar at y.

    The sources (even strips) join on a met1 bar along y, the drains on a met2
    bar over the diffusion, and the gates on a poly bar beyond the diffusion,
    strapped in met1. With flip the device is drawn downward from y. Returns
    the boxes of the source bar, the drain bar and the gate strap, and the
    device's extent.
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

    source = box(MET1, x, 0.0, x + length, 0.45)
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

    bar_lo = top + 0.26
    bar_hi = bar_lo + 0.33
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
    extent = (x - 0.125, min(y, y + sign * bar_hi), x + length + 0.125, max(y, y + sign * bar_hi))
    return {"source": source, "drain": drain, "gate": gate, "box": extent, "length": length}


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


def row(lay, x, y, kind, blocks, flip=False, gap=0.8, tap_kind=None):
    """Blocks (name, width, fingers) side by side, their source bars along y.

    The source bars join in met1 and the drain bars in met2 across the gaps.
    Returns each block's device boxes by name, and the row's extent."""
    placed = []
    for name, w, nf in blocks:
        device = mos(lay, x, y, kind, w, 0.15, nf, flip=flip)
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
    tall = max(d["drain"][3] - d["drain"][1] for _, d in placed) - 0.06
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
    c_row, c_box = row(lay, 2.0, y_b, "p", [("PB", 500, 50), ("PB", 500, 50)], flip=True, tap_kind="n")
    well_taps(lay, c_box, y_b, "n", flip=True)
    lay.rect(NWELL, c_box[0] - 1.8, c_box[1] + 0.2, c_box[2] + 1.8, y_b + 0.85)

    # X: the switches' drain bar down to the cascode's source bar
    for name, device in p_row:
        cx = (device["drain"][0] + device["drain"][2]) / 2
        lay.rect(MET2, cx - 0.3, y_b - 0.45, cx + 0.3, device["drain"][1] + 0.5)
        lay.via(cx - 0.3, y_b - 0.45, cx + 0.3, y_b)

    # cascode MN2 in an isolated p-well on Y, 4.5 um of deep n-well clearance below the X well
    y_c = c_box[1] + 0.2 - 4.5 - 1.03 - 1.2 - 6.8
    n_row, n_box = row(lay, 2.0, y_c, "n", [("NB", 200, 40), ("NB", 200, 40)], tap_kind="p")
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
            "s_gates": s_gates, "pad": pad_box}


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/output_stage.gds")
    parser.add_argument("--probe", choices=["devices", "stack"])
    args = parser.parse_args(argv)
    if args.probe == "devices":
        probe(args.out)
    elif args.probe == "stack":
        stack_probe(args.out)


if __name__ == "__main__":
    main()
