"""Pislew output stage layout, drawn with gdstk."""

import argparse
import math
import os

import gdstk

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


def mos(lay, x, y, kind, w, l, nf):
    """A transistor of nf fingers along x, its lower left diffusion corner at (x, y).

    Every source and drain strip carries licons, li, mcons and a met1 strip
    (even strips are sources); the gates join on a poly bar above the
    diffusion, strapped in met1. Returns the strips' x spans, the met1 band they
    share in y, and the gate strap's box.
    """
    finger = w / nf
    pitch = l + SD
    length = nf * pitch + SD
    top = y + finger
    implant = NSDM if kind == "n" else PSDM

    lay.rect(DIFF, x, y, x + length, top)
    lay.rect(implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)

    strips = []
    for k in range(nf + 1):
        sx = x + k * pitch
        cx = sx + SD / 2
        lay.contacts(LICON, cx - CONTACT / 2, y + 0.04, cx + CONTACT / 2, top - 0.04, CONTACT, 0.17)
        lay.rect(LI, cx - CONTACT / 2, y - 0.04, cx + CONTACT / 2, top + 0.04)
        lay.contacts(MCON, cx - CONTACT / 2, y + 0.06, cx + CONTACT / 2, top - 0.06, CONTACT, 0.19)
        lay.rect(MET1, cx - M1_STRIP / 2, y - 0.03, cx + M1_STRIP / 2, top + 0.03)
        strips.append((cx - M1_STRIP / 2, cx + M1_STRIP / 2))

    # gates and their bar
    bar_lo = top + 0.26
    bar_hi = bar_lo + 0.33
    for k in range(nf):
        gx = x + SD + k * pitch
        lay.rect(POLY, gx, y - 0.13, gx + l, bar_lo)
    lay.rect(POLY, x + SD, bar_lo, x + length - SD, bar_hi)
    lay.rect(NPC, x + SD - 0.1, bar_lo - 0.02, x + length - SD + 0.1, bar_hi + 0.02)
    lay.contacts(LICON, x + SD + 0.08, bar_lo + 0.08, x + length - SD - 0.08, bar_hi - 0.08, CONTACT, 0.17)
    lay.rect(LI, x + SD, bar_lo + 0.08, x + length - SD, bar_hi - 0.08)
    lay.contacts(MCON, x + SD + 0.06, bar_lo + 0.08, x + length - SD - 0.06, bar_hi - 0.08, CONTACT, 0.19)
    gate = (x + SD, bar_lo + 0.05, x + length - SD, bar_hi - 0.05)
    lay.rect(MET1, *gate)
    return {"strips": strips, "band": (y - 0.03, top + 0.03), "gate": gate,
            "box": (x - 0.125, y - 0.13, x + length + 0.125, bar_hi)}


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


def probe(path):
    lay = Layout("probe")
    n = mos(lay, 0, 0, "n", 2.0, 0.15, 2)
    # drains (odd strips) to a met2 bus, sources to a met1 bar below
    lay.rect(MET1, n["strips"][0][0], -1.0, n["strips"][-1][1], -0.6)
    for k, (a, b) in enumerate(n["strips"]):
        if k % 2 == 0:
            lay.rect(MET1, a, -0.8, b, n["band"][0])
    tap(lay, -0.2, -2.2, 1.6, -1.6, "p")
    lay.rect(MET1, 0.0, -1.6, 0.4, -1.0)
    lay.pin(MET1, "VSS", 0.0, -1.0, 0.4, -0.6)
    drain = n["strips"][1]
    lay.pin(MET1, "D", drain[0], 0.5, drain[1], 1.0)
    lay.pin(MET1, "G", n["gate"][0], n["gate"][1], n["gate"][2], n["gate"][3])

    # pmos in its own n-well, tied by an n tap
    x0 = 4.0
    p = mos(lay, x0, 0, "p", 2.0, 0.15, 2)
    lay.rect(NWELL, x0 - 0.2, -1.9, x0 + 1.55, 1.6)
    tap(lay, x0, -1.5, x0 + 1.0, -1.0, "n")
    lay.pin(MET1, "NW", x0, -1.5, x0 + 1.0, -1.0)
    lay.pin(MET1, "D2", p["strips"][1][0], 0.5, p["strips"][1][1], 1.0)
    lay.pin(MET1, "S2", p["strips"][0][0], 0.2, p["strips"][0][1], 0.6)
    lay.rect(MET1, p["strips"][0][0], -0.6, p["strips"][2][1], -0.3)
    for k in (0, 2):
        lay.rect(MET1, p["strips"][k][0], -0.4, p["strips"][k][1], 0.0)
    lay.pin(MET1, "G2", *p["gate"])

    # nmos in an isolated p-well
    x0 = 13.0
    ring = isolated_well(lay, x0 - 0.6, -2.2, x0 + 2.2, 1.6)
    q = mos(lay, x0, 0, "n", 2.0, 0.15, 2)
    tap(lay, x0, -1.5, x0 + 1.0, -1.0, "p")
    lay.pin(MET1, "PW", x0, -1.5, x0 + 1.0, -1.0)
    bottom = ring[0]
    tap(lay, bottom[0] + 0.5, bottom[1] + 0.5, bottom[2] - 0.5, bottom[1] + 1.0, "n")
    lay.pin(MET1, "DW", bottom[0] + 0.5, bottom[1] + 0.5, bottom[0] + 1.5, bottom[1] + 1.0)
    lay.pin(MET1, "D3", q["strips"][1][0], 0.5, q["strips"][1][1], 1.0)
    lay.pin(MET1, "S3", q["strips"][0][0], 0.2, q["strips"][0][1], 0.6)
    lay.rect(MET1, q["strips"][0][0], -0.6, q["strips"][2][1], -0.3)
    for k in (0, 2):
        lay.rect(MET1, q["strips"][k][0], -0.4, q["strips"][k][1], 0.0)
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
    parser.add_argument("--probe", action="store_true")
    args = parser.parse_args(argv)
    if args.probe:
        probe(args.out)


if __name__ == "__main__":
    main()
