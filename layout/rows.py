# Nevtik rows, rails and channels

import klayout.db as db

import devices as d

LANE_FIRST = 0.6
LANE_PITCH = 0.7
LANE_WIDTH = 0.32
LANE_END_GAP = 0.6
STUB_WIDTH = 0.26
DEVICE_GAP = 1.2
TAP_HALF = 0.205
TAP_CLEAR = 0.4
RAIL_WIDTH = 0.5
RAIL_OVERHANG = 0.5
EDGE = 1.5
SUPPLIES = ("VDDA", "VSSA")
WELL_MARGIN = 1.0

# Fill keep-out over matched devices, on met4 and met5 only. Magic reads the
# kit's FOM and poly keep-outs (22/24, 33/24) as active obstructions and then
# extracts no device under them, and it reads the met1 to met3 ones as
# obstructions of their metal planes, which lowers the extracted wiring
# capacitance of the wires beneath.
FILL_BLOCK = {"met4": (112, 4), "met5": (117, 4)}


class CentroidError(RuntimeError):
    pass


def check_centroids(name, places, groups, axis=0, tolerance=0.005):
    """Raise unless each group's centroid lies on the centroid of all the groups together.

    places maps a group label to the centres of its units, groups lists the
    labels that must share one centroid along axis (0 for x, 1 for y).
    """
    points = [point[axis] for group in groups for point in places.get(group, [])]
    if not points:
        raise CentroidError(f"{name}: no units in {groups}")
    centre = sum(points) / len(points)
    for group in groups:
        members = [point[axis] for point in places.get(group, [])]
        if not members:
            raise CentroidError(f"{name}: group {group} is missing")
        centroid = sum(members) / len(members)
        if abs(centroid - centre) > tolerance:
            raise CentroidError(f"{name}: centroid of {group} is {centroid:.3f} um, "
                                f"{centroid - centre:+.3f} um off the common {centre:.3f} um")
    return centre


def fill_block(cell, boxes):
    """Mark areas where no fill may be placed."""
    layout = cell.layout()
    area = db.Region([db.Box(d.nm(x0), d.nm(y0), d.nm(x1), d.nm(y1)) for x0, y0, x1, y1 in boxes])
    for number, datatype in FILL_BLOCK.values():
        cell.shapes(layout.layer(number, datatype)).insert(area)


# Units, drawn once each

class Unit:
    def __init__(self, cell, mos):
        self.cell = cell
        self.width = mos.bbox[2] - mos.bbox[0]
        self.height = mos.diff[3] - mos.diff[1]
        self.top = mos.bbox[3]
        self.sd = [((box[0] + box[2]) / 2.0, box[1]) for box in mos.sd]
        strap = mos.gate["top"]
        self.gate = ((strap[0] + strap[2]) / 2.0, (strap[1] + strap[3]) / 2.0)


UNITS = {}


def unit(layout, name, kind, w, l, fingers=1, series=1):
    key = (id(layout), name)
    if key not in UNITS or not layout.has_cell(name):
        cell = layout.create_cell(name)
        mos = d.mos(cell, kind, w, l, 0.0, 0.0, fingers=fingers, series=series, gate="top", well=False)
        UNITS[key] = Unit(cell, mos)
    return UNITS[key]


class Item:
    """One unit in a row: its matching group, its gate net and its S/D nets from the left."""

    def __init__(self, group, part, gate, nets):
        if len(nets) != len(part.sd):
            raise ValueError(f"{group}: {len(nets)} nets for {len(part.sd)} columns")
        self.group = group
        self.part = part
        self.gate = gate
        self.nets = nets


class Row:
    """Units placed from the left, with the lane tracks of the S/D channel below
    and the gate channel above, each listed from the units outward. indent moves
    the first unit right, so that a shorter row can share a longer one's centre."""

    def __init__(self, items, below=(), above=(), full=(), indent=0.0):
        self.items = items
        self.below = [list(track) for track in below]
        self.above = [list(track) for track in above]
        self.full = set(full)
        self.indent = indent


class Block:
    """A drawn block, its spine side at x = exit_x and its far side at x = far_x."""

    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        self.exits = []
        self.far = []
        self.rails = []
        self.places = {}
        self.ties = []
        self.keepouts = []
        self.lane_at = {}
        self.exit_x = -EDGE
        self.far_x = 0.0
        self.bottom = 0.0
        self.top = 0.0

    def place(self, group, x, y):
        self.places.setdefault(group, []).append((x, y))


def alternate(first, second, part):
    """S/D nets of a unit's columns, alternating from the left."""
    return [first if index % 2 == 0 else second for index in range(len(part.sd))]


# Rails

def rail(cell, kind, x0, x1, y, far_x):
    """A contacted tap strip under a met1 rail that runs on to the far side."""
    d.tap(cell, kind, x0, y - TAP_HALF, x1, y + TAP_HALF, well=False)
    d.wire(cell, "met1", x0 + RAIL_WIDTH / 2.0, y, far_x - RAIL_WIDTH / 2.0, y, width=RAIL_WIDTH)


# Channels

def channel_depth(tracks):
    if not tracks:
        return 0.0
    return LANE_FIRST + (len(tracks) - 1) * LANE_PITCH + LANE_WIDTH / 2.0


def lanes(block, pins, tracks, edge, direction, rail_net, rail_y, span, full=(), far=(), through=(),
          local=()):
    """Draw one channel's lanes and the stubs from its pins.

    pins are (x, y, net) points on met1. A pin of the rail's net drops to the
    rail. Every other net has one lane, which covers its pins and runs on to
    the spine side, to the far side (far), to both (through), or stays inside
    (nets starting with "_" and those in local). A lane of the rail's net with
    no pins is a shield tied to the rail at both ends.
    """
    cell = block.cell
    low_edge, high_edge = span
    track_y = [edge + direction * (LANE_FIRST + index * LANE_PITCH) for index in range(len(tracks))]
    lane_of = {}
    for index, nets in enumerate(tracks):
        for net in nets:
            if net not in SUPPLIES and net in lane_of:
                raise RuntimeError(f"{net} has two lanes in one channel")
            lane_of.setdefault(net, track_y[index])

    # Stubs to the rail
    for x, y, net in pins:
        if net == rail_net:
            d.wire(cell, "met1", x, y, x, rail_y, width=STUB_WIDTH)
        elif net not in lane_of:
            raise RuntimeError(f"pin of {net} at x = {x:.2f} has no lane")

    # Lanes, track by track
    for index, nets in enumerate(tracks):
        y = track_y[index]
        spans = []
        for net in nets:
            xs = [x for x, _, pin_net in pins if pin_net == net]
            shield = net == rail_net
            leaves_left = not shield and net not in local and not net.startswith("_") and net not in far
            leaves_far = net in far or net in through
            if net in through:
                leaves_left = True
            if shield or net in full:
                xs += [low_edge, high_edge]
            if leaves_left:
                xs.append(block.exit_x)
            if leaves_far:
                xs.append(block.far_x)
            if len(xs) < 2 and not (leaves_left or leaves_far):
                raise RuntimeError(f"local net {net} has one pin")
            low, high = min(xs), max(xs)
            spans.append((low, high, net))
            block.lane_at.setdefault(net, (low, y, "met2"))
            d.wire(cell, "met2", low, y, high, y, width=LANE_WIDTH)
            if shield:
                for x in (low, high):
                    d.via(cell, x, y, "met1", "met2")
                    d.wire(cell, "met1", x, y, x, rail_y, width=STUB_WIDTH)
                continue
            for x, pin_y, pin_net in pins:
                if pin_net == net:
                    d.wire(cell, "met1", x, pin_y, x, y, width=STUB_WIDTH)
                    d.via(cell, x, y, "met1", "met2")
            if leaves_left:
                block.exits.append((net, y))
            if leaves_far:
                block.far.append((net, y))
        spans.sort()
        for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
            if low - high < LANE_END_GAP:
                raise RuntimeError(f"lanes of {net} and {other} overlap on one track")
    return track_y


# MOS blocks

def mos_block(layout, name, kind, rows, far=(), through=(), local=(), width=None):
    """Rows of units from the bottom up, a tap rail below and above each row.

    Rows share the rail between them. The block's spine side is at the left,
    and its rails run to the far side at the right.
    """
    cell = layout.create_cell(name)
    block = Block(cell, kind)
    tap_kind = "n" if kind == "pfet" else "p"
    rail_net = "VDDA" if kind == "pfet" else "VSSA"

    # Unit positions and the block's width
    right = 0.0
    for row in rows:
        x = row.indent
        row.x = []
        for item in row.items:
            row.x.append(x)
            x += item.part.width + DEVICE_GAP
        right = max(right, x - DEVICE_GAP)
    if width is not None:
        if width < right:
            raise RuntimeError(f"{name} needs {right:.2f} um, more than {width:.2f} um")
        right = width
    block.far_x = right + EDGE
    rail_low, rail_high = -RAIL_OVERHANG, right + RAIL_OVERHANG

    # Rows from the bottom up
    y = 0.0
    rail(cell, tap_kind, rail_low, rail_high, y, block.far_x)
    block.rails.append((rail_net, y))
    for row in rows:
        below = channel_depth(row.below)
        base = y + TAP_HALF + TAP_CLEAR + below
        sd_pins, gate_pins = [], []
        for x, item in zip(row.x, row.items):
            part = item.part
            cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(db.Point(d.nm(x), d.nm(base)))))
            block.place(item.group, x + part.width / 2.0, base + part.height / 2.0)
            for (column_x, column_y), net in zip(part.sd, item.nets):
                sd_pins.append((x + column_x, base + column_y + 0.2, net))
            gate_pins.append((x + part.gate[0], base + part.gate[1], item.gate))
        span = (-0.4, right + 0.4)
        lanes(block, sd_pins, row.below, base, -1, rail_net, y, span, row.full, far, through, local)
        strap = max(item.part.gate[1] for item in row.items)
        top = max(item.part.top for item in row.items)
        edge = base + max(strap, top - 0.3)
        next_y = edge + channel_depth(row.above) + TAP_CLEAR + TAP_HALF
        lanes(block, gate_pins, row.above, edge, 1, rail_net, next_y, span, row.full, far, through, local)
        y = next_y
        rail(cell, tap_kind, rail_low, rail_high, y, block.far_x)
        block.rails.append((rail_net, y))

    if kind == "nfet":
        block.ties = [y for _, y in block.rails]
    if kind == "pfet":
        d.box(cell, "nwell", -WELL_MARGIN, -TAP_HALF - 0.5, right + WELL_MARGIN, y + TAP_HALF + 0.5)
    block.bottom = -TAP_HALF - 0.5
    block.top = y + TAP_HALF + 0.5
    return block
