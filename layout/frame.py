# Nevtik supply rings and pins

import klayout.db as db

import devices as d

RING_WIDTH = 1.6
RING_GAP = 1.0
RING_CLEAR = 2.0
MARGIN = 2.5
CUT_CLEAR = 0.3
GAP_FILL = 0.6
STITCH_PITCH = 1.0
GUARD_WIDTH = 0.6
PIN_LENGTH = 2.0


def _box(x0, y0, x1, y1):
    return db.Box(d.nm(min(x0, x1)), d.nm(min(y0, y1)), d.nm(max(x0, x1)), d.nm(max(y0, y1)))


class Rings:
    """A VDDA ring and, outside it, a VSSA ring over a substrate tap, around a box.

    Wires that cross a ring on one of its layers cut that layer locally, and
    the other layer carries the ring past the cut. Cuts closer than twice
    GAP_FILL merge, so that no island of ring metal is left between them.
    """

    def __init__(self, cell, left, bottom, right, top):
        self.cell = cell
        inner = RING_CLEAR
        self.edges = {}
        for net, offset in (("VDDA", inner), ("VSSA", inner + RING_WIDTH + RING_GAP)):
            self.edges[net] = (left - offset - RING_WIDTH, bottom - offset - RING_WIDTH,
                               right + offset + RING_WIDTH, top + offset + RING_WIDTH)
        outer = self.edges["VSSA"]
        self.outline = (outer[0] - MARGIN, outer[1] - MARGIN, outer[2] + MARGIN, outer[3] + MARGIN)
        self.cuts = {(net, layer): [] for net in ("VDDA", "VSSA") for layer in ("met1", "met2")}

    def centre(self, net, side):
        """Coordinate of a ring's centre line on one side."""
        left, bottom, right, top = self.edges[net]
        half = RING_WIDTH / 2.0
        return {"left": left + half, "bottom": bottom + half, "right": right - half, "top": top - half}[side]

    def inner(self, net, side):
        left, bottom, right, top = self.edges[net]
        return {"left": left + RING_WIDTH, "bottom": bottom + RING_WIDTH,
                "right": right - RING_WIDTH, "top": top - RING_WIDTH}[side]

    def boundary(self, side):
        left, bottom, right, top = self.outline
        return {"left": left, "bottom": bottom, "right": right, "top": top}[side]

    def cut(self, net, layer, x0, y0, x1, y1):
        self.cuts[(net, layer)].append(_box(x0, y0, x1, y1).enlarged(d.nm(CUT_CLEAR), d.nm(CUT_CLEAR)))

    def _region(self, net):
        left, bottom, right, top = self.edges[net]
        ring = db.Region(_box(left, bottom, right, top))
        ring -= db.Region(_box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH))
        return ring

    def draw(self):
        cell = self.cell
        for net in ("VDDA", "VSSA"):
            ring = self._region(net)
            kept = {}
            for layer in ("met1", "met2"):
                cuts = db.Region(self.cuts[(net, layer)]).sized(d.nm(GAP_FILL)).sized(-d.nm(GAP_FILL))
                shape = ring - cuts
                cell.shapes(d.layer_index(cell, layer)).insert(shape)
                kept[layer] = shape
            both = kept["met1"] & kept["met2"]
            for x, y in self._stations(net, STITCH_PITCH):
                pad = db.Region(_box(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
                if (pad - both).is_empty():
                    d.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if net == "VSSA":
                self._guard(kept["met1"])
        d.box(cell, "boundary", *self.outline)

    def _stations(self, net, pitch):
        """Points along a ring's centre line, at every corner and about pitch apart."""
        left = self.centre(net, "left")
        right = self.centre(net, "right")
        bottom = self.centre(net, "bottom")
        top = self.centre(net, "top")
        points = []
        for x0, y0, x1, y1 in ((left, bottom, right, bottom), (right, bottom, right, top),
                               (right, top, left, top), (left, top, left, bottom)):
            length = abs(x1 - x0) + abs(y1 - y0)
            steps = max(1, int(length / pitch))
            for step in range(steps):
                t = step / steps
                points.append((d.um(d.nm(x0 + (x1 - x0) * t)), d.um(d.nm(y0 + (y1 - y0) * t))))
        return points

    def _guard(self, met1):
        """A contacted substrate tap under the VSSA ring."""
        cell = self.cell
        left, bottom, right, top = self.edges["VSSA"]
        inset = (RING_WIDTH - GUARD_WIDTH) / 2.0
        outer = _box(left + inset, bottom + inset, right - inset, top - inset)
        inner = outer.enlarged(-d.nm(GUARD_WIDTH), -d.nm(GUARD_WIDTH))
        tap = db.Region(outer) - db.Region(inner)
        cell.shapes(d.layer_index(cell, "tap")).insert(tap)
        cell.shapes(d.layer_index(cell, "li1")).insert(tap)
        implant = db.Region(outer.enlarged(d.nm(0.125), d.nm(0.125))) - db.Region(inner.enlarged(-d.nm(0.125), -d.nm(0.125)))
        cell.shapes(d.layer_index(cell, "psdm")).insert(implant)
        for x, y in self._stations("VSSA", 0.5):
            pad = db.Region(_box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
            if (pad - met1).is_empty():
                d.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                d.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # Wires that end on a ring or cross both to the boundary

    def strap(self, net, side, along, start, width):
        """A met1 strap from start, on the cell's inside, to the centre of the net's ring.

        A VSSA strap cuts the VDDA ring's met1 on its way.
        """
        end = self.centre(net, side)
        if side in ("left", "right"):
            d.wire(self.cell, "met1", start, along, end, along, width=width)
            box = (min(start, end), along - width / 2.0, max(start, end), along + width / 2.0)
        else:
            d.wire(self.cell, "met1", along, start, along, end, width=width)
            box = (along - width / 2.0, min(start, end), along + width / 2.0, max(start, end))
        if net == "VSSA":
            self.cut("VDDA", "met1", *box)

    def cross(self, net, side, along, start, width, port=None, pin_width=None):
        """A met2 wire from start across both rings to the boundary.

        Rings of other nets are cut on met2. A port gets a pin PIN_LENGTH long
        at the boundary, pin_width across.
        """
        end = self.boundary(side)
        inward = {"left": 1, "bottom": 1, "right": -1, "top": -1}[side]
        start += inward * width / 2.0
        if side in ("left", "right"):
            box = (min(start, end), along - width / 2.0, max(start, end), along + width / 2.0)
        else:
            box = (along - width / 2.0, min(start, end), along + width / 2.0, max(start, end))
        d.box(self.cell, "met2", *box)
        for ring in ("VDDA", "VSSA"):
            if ring != net:
                self.cut(ring, "met2", *box)
        if port:
            half = (pin_width or width) / 2.0
            reach = end + inward * PIN_LENGTH
            if side in ("left", "right"):
                d.label(self.cell, "met2", port, min(end, reach), along - half, max(end, reach), along + half)
            else:
                d.label(self.cell, "met2", port, along - half, min(end, reach), along + half, max(end, reach))
