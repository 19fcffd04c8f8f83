# Nevtik passive devices

import os

import klayout.db as db

import devices as d

# Kit pnp, read from the kit's library at build time
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_LIBRARY = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_SIZE = 6.7
PNP_CENTRE = 3.35
PNP_EMITTER_HALF = 1.525

# Collector ring (p tap, li1) and base ring (n tap, li1) of the kit cell
COLLECTOR_RING = (0.13, 0.625)
BASE_RING_OUTER = 0.945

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


def pnp_array(layout):
    """Q1 in the centre of a 3 x 3 array of kit pnp cells, eight Q2 units around it.

    Base and collector of every unit are joined on li1 and go to VSSA. Every
    terminal leaves at the left edge: VE1 and VSSA on met1, VE2 on met2.
    Returns the cell and its terminals.
    """
    cell = layout.create_cell("nevtik_pnp_array")
    unit = pnp_cell(layout)
    size = 3 * PNP_SIZE
    edge = -1.5
    terminals = Terminals()

    # Units
    for row in range(3):
        for column in range(3):
            place(cell, unit, column * PNP_SIZE, row * PNP_SIZE)

    # Collector rings joined across the unit edges, on tap and li1
    inner, outer = COLLECTOR_RING
    for line in (1, 2):
        middle = line * PNP_SIZE
        for layer in ("tap", "li1"):
            d.box(cell, layer, middle - 0.2, inner, middle + 0.2, size - inner)
            d.box(cell, layer, inner, middle - 0.2, size - inner, middle + 0.2)

    # Base to collector on li1, at the middle of each side of each unit
    low, high = outer - 0.075, BASE_RING_OUTER + 0.1
    for row in range(3):
        for column in range(3):
            x0, y0 = column * PNP_SIZE, row * PNP_SIZE
            for a, b in ((low, high), (PNP_SIZE - high, PNP_SIZE - low)):
                d.box(cell, "li1", x0 + a, y0 + PNP_CENTRE - 0.25, x0 + b, y0 + PNP_CENTRE + 0.25)
                d.box(cell, "li1", x0 + PNP_CENTRE - 0.25, y0 + a, x0 + PNP_CENTRE + 0.25, y0 + b)

    # VSSA rail on the outer collector ring, bottom and right
    rail = (inner + outer) / 2.0
    d.wire(cell, "met1", edge, rail, size - rail, rail, width=0.45)
    d.wire(cell, "met1", size - rail, rail, size - rail, size - rail, width=0.45)
    steps = int((size - 2 * outer) / 0.5)
    for step in range(steps + 1):
        along = outer + step * 0.5
        for x, y in ((size - rail, along), (along, rail)):
            d.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    terminals.add("VSSA", "met1", edge, rail)

    # Q2 emitters up to the VE2 ring on met2
    centres = [column * PNP_SIZE + PNP_CENTRE for column in range(3)]
    for row in range(3):
        for column in range(3):
            if row == 1 and column == 1:
                continue
            x, y = centres[column], centres[row]
            for dx in (-0.4, 0.4):
                for dy in (-0.4, 0.4):
                    d.via(cell, x + dx, y + dy, "met1", "met2")
            d.box(cell, "met2", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    low, high = centres[0], centres[2]
    for along in (low, high):
        d.wire(cell, "met2", low, along, high, along, width=0.6)
        d.wire(cell, "met2", along, low, along, high, width=0.6)
    d.wire(cell, "met2", edge, centres[1], low, centres[1], width=0.6)
    terminals.add("VE2", "met2", edge, centres[1])

    # Q1 emitter out on met1, through the channel between the middle and top rows
    x, y = centres[1], centres[1]
    channel = 2 * PNP_SIZE
    d.wire(cell, "met1", x, y + PNP_EMITTER_HALF - 0.3, x, channel, width=0.6)
    d.wire(cell, "met1", edge, channel, x, channel, width=0.6)
    terminals.add("VE1", "met1", edge, channel)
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

def mim(layout, name, w, l, bottom_y, top_y):
    """cap_mim_m3_1 with capm w x l at the origin, top plate on met4.

    Both plates leave to the left on met3: the bottom plate on a wire of its
    own met3 at bottom_y, the top plate through via3 onto a met3 island, kept
    clear of the plate, and a wire on the contact row nearest to top_y. Returns
    the cell and the met3 ends as "top" and "bottom".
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
    top_y = min(rows, key=lambda row: abs(row - top_y))

    # Bottom plate out on its own met3
    d.wire(cell, "met3", MIM_EXIT, bottom_y, 0.0, bottom_y, width=MIM_WIRE)
    terminals.add("bottom", "met3", MIM_EXIT, bottom_y)

    # Top plate out on met4 to a met3 island, clear of the bottom plate
    island = -MIM_M3_ENC - MIM_PLATE_GAP - 0.5
    d.box(cell, "met4", island - 0.5, top_y - 0.5, MIM_M4_INSET + 1.0, top_y + 0.5)
    d.box(cell, "met3", island - 0.5, top_y - 0.5, island + 0.5, top_y + 0.5)
    d.via(cell, island, top_y, "met3", "met4")
    d.wire(cell, "met3", MIM_EXIT, top_y, island, top_y, width=MIM_WIRE)
    terminals.add("top", "met3", MIM_EXIT, top_y)
    return cell, terminals
