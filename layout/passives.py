# Nevtik passive devices

import os

import klayout.db as db

import devices as d

# Kit pnp, read from the kit's library at build time
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_LIBRARY = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_SIZE = 6.7
PNP_CENTRE = 3.35

# Collector ring (p tap, li1) and base ring (n tap, li1) of the kit cell
COLLECTOR_RING = (0.13, 0.625)
BASE_TIE = 1.045
DUMMY_TIE = 1.7

# Array straps, emitter stack and arms
STRAP_INNER = 0.55
STRAP_OUTER = 0.6
MCON_OFFSET = 0.375
EMITTER_VIAS = 5
EMITTER_VIA_PITCH = 0.6
EMITTER_PAD = 1.525
ARM = 0.8

# res_high_po segment, w=1 and l=41 of the schematic. The head matches the
# kit's own Magic generator: one 0.19 x 2.00 licon slot ending at the body.
SEGMENT_WIDTH = 1.0
SEGMENT_LENGTH = 41.0
HEAD = 2.08
SLOT = (0.405, 0.595)
SEGMENT_PITCH = 1.48
PSDM_ENC = 0.11
NPC_ENC = 0.095
RPM_ENC = 0.2

# MIM
MIM_M3_ENC = 0.5
MIM_VIA3_PITCH = 1.0
MIM_VIA3_ENC = 0.5
MIM_M4_INSET = 0.2
MIM_PLATE_GAP = 1.5
MIM_EXIT = -4.0
MIM_WIRE = 0.5


class Terminals(dict):
    """Net name to a list of (layer, x, y) points in the parent's um."""

    def add(self, net, layer, x, y):
        self.setdefault(net, []).append((layer, x, y))


# Layers that the MOS drawing does not use
MARKERS = {"capm": (89, 44), "rpm": (86, 20), "poly_resistor": (66, 13)}


def marker(cell, name, x0, y0, x1, y1):
    number, datatype = MARKERS[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(
        db.Box(d.nm(x0), d.nm(y0), d.nm(x1), d.nm(y1)))


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(d.nm(x), d.nm(y)))))


# Kit pnp array

def pnp_cell(layout):
    """Copy the kit's pnp cell into the layout once."""
    if layout.has_cell(PNP_CELL):
        return layout.cell(PNP_CELL)
    path = os.path.join(os.environ["PDK_ROOT"], PNP_LIBRARY)
    library = db.Layout()
    library.read(path)
    if not library.has_cell(PNP_CELL):
        raise RuntimeError(f"{PNP_CELL} is not in {path}")
    cell = layout.create_cell(PNP_CELL)
    cell.copy_tree(library.cell(PNP_CELL))
    return cell


def pnp_array(layout, order, check):
    """A 5 x 5 array of kit pnp cells, Q1 in the centre, eight Q2 units around it
    and a ring of dummies, order given as rows of labels from the top.

    Every unit carries the same emitter stack (vias on the kit's met1 pad and a
    met2 pad) and every active unit the same met2 arm to the channel beside it.
    The Q2 arms end on a met2 ring in the channels around the centre, and Q1's
    arm ends in the channel above it, where its exit climbs to met3 and crosses
    the ring. A dummy's emitter and base are tied to its collector on li1. The
    collector rings are strapped on met1 along every channel, the outer four
    sides included. check asserts the centroids before anything is drawn.
    Returns the cell and the met2 ends of VE1 and VE2.
    """
    size = len(order)
    labels = {}
    for row, line in enumerate(order):
        for column, label in enumerate(line.split()):
            labels[(column, size - 1 - row)] = label
    if size != 5 or len(labels) != 25:
        raise ValueError("the pnp array must be 5 x 5")

    # Assert the matching before anything is drawn
    places = {}
    for (column, row), label in labels.items():
        places.setdefault(label, []).append(((column + 0.5) * PNP_SIZE, (row + 0.5) * PNP_SIZE))
    for axis in (0, 1):
        check("pnp array", places, ["Q1", "Q2", "D"], axis)
    if labels[(2, 2)] != "Q1" or any(labels[(c, r)] != "Q2" for c in (1, 2, 3) for r in (1, 2, 3)
                                     if (c, r) != (2, 2)):
        raise ValueError("the emitter routing expects Q1 at the centre and the Q2 units around it")

    cell = layout.create_cell("nevtik_pnp_array")
    unit = pnp_cell(layout)
    pitch = PNP_SIZE
    span = size * pitch
    terminals = Terminals()

    # Units
    for (column, row) in labels:
        place(cell, unit, column * pitch, row * pitch)

    # Collector rings joined across the unit edges, on tap and li1
    inner, outer = COLLECTOR_RING
    for line in range(1, size):
        middle = line * pitch
        for layer in ("tap", "li1"):
            d.box(cell, layer, middle - 0.2, inner, middle + 0.2, span - inner)
            d.box(cell, layer, inner, middle - 0.2, span - inner, middle + 0.2)

    # Collector straps on met1 along every channel
    for line in range(size + 1):
        middle = line * pitch
        half = STRAP_OUTER if line in (0, size) else STRAP_INNER
        d.box(cell, "met1", middle - half, -STRAP_OUTER, middle + half, span + STRAP_OUTER)
        d.box(cell, "met1", -STRAP_OUTER, middle - half, span + STRAP_OUTER, middle + half)
        sides = [offset for offset in (-MCON_OFFSET, MCON_OFFSET) if 0 < middle + offset < span]
        for offset in sides:
            for step in range(size):
                along = step * pitch + 0.9
                while along <= (step + 1) * pitch - 0.9 + 1e-6:
                    for x, y in ((middle + offset, along), (along, middle + offset)):
                        d.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                    along += 0.5

    # Base to collector on li1 at the middle of each side, and the emitter too on a dummy
    for (column, row), label in labels.items():
        x0, y0 = column * pitch, row * pitch
        reach = DUMMY_TIE if label == "D" else BASE_TIE
        low = outer - 0.075
        for a, b in ((low, reach), (pitch - reach, pitch - low)):
            d.box(cell, "li1", x0 + a, y0 + PNP_CENTRE - 0.25, x0 + b, y0 + PNP_CENTRE + 0.25)
            d.box(cell, "li1", x0 + PNP_CENTRE - 0.25, y0 + a, x0 + PNP_CENTRE + 0.25, y0 + b)

    # Same emitter stack on every unit
    for (column, row) in labels:
        x, y = column * pitch + PNP_CENTRE, row * pitch + PNP_CENTRE
        for i in range(EMITTER_VIAS):
            for j in range(EMITTER_VIAS):
                offset = (EMITTER_VIAS - 1) / 2.0
                vx, vy = x + (i - offset) * EMITTER_VIA_PITCH, y + (j - offset) * EMITTER_VIA_PITCH
                d.box(cell, "via", vx - 0.075, vy - 0.075, vx + 0.075, vy + 0.075)
        d.box(cell, "met2", x - EMITTER_PAD, y - EMITTER_PAD, x + EMITTER_PAD, y + EMITTER_PAD)

    # Q2 arms out to the VE2 ring in the channels around the centre
    low, high = pitch, (size - 1) * pitch
    for (column, row), label in labels.items():
        if label != "Q2":
            continue
        x, y = column * pitch + PNP_CENTRE, row * pitch + PNP_CENTRE
        if column != 2:
            d.wire(cell, "met2", x, y, low if column < 2 else high, y, width=ARM)
        else:
            d.wire(cell, "met2", x, y, x, low if row < 2 else high, width=ARM)
    for along in (low, high):
        d.wire(cell, "met2", low, along, high, along, width=ARM)
        d.wire(cell, "met2", along, low, along, high, width=ARM)
    exit_x = span + STRAP_OUTER + 0.6
    d.wire(cell, "met2", high, low, exit_x, low, width=ARM)
    terminals.add("VE2", "met2", exit_x, low)

    # Q1 arm to the channel above it, then out on met3 across the ring
    centre = 2 * pitch + PNP_CENTRE
    channel = 3 * pitch
    d.wire(cell, "met2", centre, centre, centre, channel, width=ARM)
    d.via(cell, centre, channel, "met2", "met3")
    out_x = -STRAP_OUTER - 0.6
    d.wire(cell, "met3", out_x, channel, centre, channel, width=ARM)
    d.via(cell, out_x, channel, "met2", "met3")
    terminals.add("VE1", "met2", out_x, channel)
    return cell, terminals


# res_high_po rows

def segment_cell(layout):
    """One res_high_po segment, poly corner at the origin, met1 over both heads."""
    name = "nevtik_res_segment"
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    width = SEGMENT_WIDTH
    top = 2 * HEAD + SEGMENT_LENGTH
    d.box(cell, "poly", 0, 0, width, top)
    marker(cell, "poly_resistor", 0, HEAD, width, HEAD + SEGMENT_LENGTH)
    for head_bottom, head_top in ((0.0, HEAD), (HEAD + SEGMENT_LENGTH, top)):
        slot_bottom = head_bottom + 0.08 if head_bottom == 0.0 else head_bottom
        d.box(cell, "licon", SLOT[0], slot_bottom, SLOT[1], slot_bottom + 2.0)
        li_bottom = head_bottom if head_bottom == 0.0 else head_bottom - 0.08
        d.box(cell, "li1", 0, li_bottom, width, li_bottom + 2.16)
        for column in (0.235, 0.595):
            for row in range(6):
                y = li_bottom + 0.095 + row * 0.36
                d.box(cell, "mcon", column, y, column + 0.17, y + 0.17)
        d.box(cell, "met1", 0.05, li_bottom + 0.03, width - 0.05, li_bottom + 2.135)
    return cell


def res_row(layout, name, count):
    """A row of count equal segments under one rpm, psdm and npc.

    Returns the cell and, for each segment from left to right, the met1 ends
    of its heads as {"top": (x, y), "bottom": (x, y)}, where a stub to a lane
    can start.
    """
    cell = layout.create_cell(name)
    segment = segment_cell(layout)
    top = 2 * HEAD + SEGMENT_LENGTH
    right = (count - 1) * SEGMENT_PITCH + SEGMENT_WIDTH
    pins = []
    for index in range(count):
        x = index * SEGMENT_PITCH
        place(cell, segment, x, 0)
        centre = x + SEGMENT_WIDTH / 2.0
        pins.append({"top": (centre, top - 1.0), "bottom": (centre, 1.0)})

    # Implants and marker over the whole row
    d.box(cell, "psdm", -PSDM_ENC, -PSDM_ENC, right + PSDM_ENC, top + PSDM_ENC)
    d.box(cell, "npc", -NPC_ENC, -NPC_ENC, right + NPC_ENC, top + NPC_ENC)
    marker(cell, "rpm", -RPM_ENC, -RPM_ENC, right + RPM_ENC, top + RPM_ENC)
    return cell, pins


def chain(count, first, last, prefix, start="top"):
    """Nets of the heads of a series chain of count segments, in chain order.

    Returns a (top net, bottom net) pair for each segment. The chain enters the
    first segment at its start side and alternates sides after that.
    """
    heads = [first] + [f"{prefix}_{index}" for index in range(1, count)] + [last]
    nets = []
    side = start
    for index in range(count):
        entry, leave = heads[index], heads[index + 1]
        nets.append((entry, leave) if side == "top" else (leave, entry))
        side = "bottom" if side == "top" else "top"
    return nets


# MIM capacitor

def mim(layout, name, w, l, bottom=(), top=()):
    """cap_mim_m3_1 with capm w x l at the origin, top plate on met4.

    bottom and top list the exits of each plate as (side, y), side "left" or
    "right". A bottom plate leaves on its own met3. A top plate leaves on met4
    to a met3 island kept clear of the bottom plate, at the contact row nearest
    to y. Every exit ends MIM_EXIT beyond the plate's edge. Returns the cell and
    the met3 ends as "top" and "bottom".
    """
    cell = layout.create_cell(name)
    terminals = Terminals()
    marker(cell, "capm", 0, 0, w, l)
    d.box(cell, "met3", -MIM_M3_ENC, -MIM_M3_ENC, w + MIM_M3_ENC, l + MIM_M3_ENC)

    # Top plate contacts in three rows, each under a met4 strip, joined by a
    # strip at the left. A full met4 plate is not drawn, because Magic counts
    # met4 over met3 (and the edges of met4 above it) as wiring capacitance even
    # where capm lies between them and screens it.
    count_x = int((w - 2 * MIM_VIA3_ENC - 0.2) / MIM_VIA3_PITCH) + 1
    start_x = d.um(d.nm((w - (count_x - 1) * MIM_VIA3_PITCH - 0.2) / 2.0))
    rows = [MIM_VIA3_ENC + 0.1, d.um(d.nm(l / 2.0)), l - MIM_VIA3_ENC - 0.1]
    strip_right = start_x + (count_x - 1) * MIM_VIA3_PITCH + 0.35
    for y in rows:
        d.box(cell, "met4", MIM_M4_INSET, y - 0.25, strip_right, y + 0.25)
        for i in range(count_x):
            x = start_x + i * MIM_VIA3_PITCH
            d.box(cell, "via3", x, y - 0.1, x + 0.2, y + 0.1)
    d.box(cell, "met4", MIM_M4_INSET, rows[0] - 0.25, MIM_M4_INSET + 0.5, rows[-1] + 0.25)

    # Bottom plate out on its own met3
    for side, y in bottom:
        edge, end = (0.0, MIM_EXIT) if side == "left" else (w, w - MIM_EXIT)
        d.wire(cell, "met3", end, y, edge, y, width=MIM_WIRE)
        terminals.add("bottom", "met3", end, y)

    # Top plate out on met4 to a met3 island, clear of the bottom plate
    for side, y in top:
        row = min(rows, key=lambda row: abs(row - y))
        if side == "left":
            island, end, inner = -MIM_M3_ENC - MIM_PLATE_GAP - 0.5, MIM_EXIT, MIM_M4_INSET + 1.0
        else:
            island, end, inner = w + MIM_M3_ENC + MIM_PLATE_GAP + 0.5, w - MIM_EXIT, strip_right - 1.0
        d.box(cell, "met4", min(island, inner) - 0.5, row - 0.5, max(island, inner) + 0.5, row + 0.5)
        d.box(cell, "met3", island - 0.5, row - 0.5, island + 0.5, row + 0.5)
        d.via(cell, island, row, "met3", "met4")
        d.wire(cell, "met3", end, row, island, row, width=MIM_WIRE)
        terminals.add("top", "met3", end, row)
    return cell, terminals
