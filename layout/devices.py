# Nevtik device drawing on sky130A

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# pin and text layers of each routing layer
PIN_DATATYPE = 16
TEXT_DATATYPE = 5

# All sizes below are integer nanometres on the 5 nm grid.
GRID = 5
LICON = 170
LICON_PITCH = 360
DIFF_LICON_ENC = 60
TAP_LICON_ENC = 120
LICON_GATE = 70
LI_LICON_END = 80
POLY_LICON_ENC = 80
NPC_LICON_ENC = 100
M1_SD_WIDTH = 260
M1_MCON_END = 60
IMPLANT_ENC = 125
LVTN_ENC = 180
NWELL_ENC = 250
ENDCAP = 150
GATE_BAR_GAP = 250
SERIES_GAP = 250
GATE_BAR = LICON + 2 * POLY_LICON_ENC
GATE_M1 = 260

DEFAULT_WIDTH = {"li1": 170, "met1": 260, "met2": 260, "met3": 400, "met4": 400}


def nm(value):
    """Micrometres to nanometres on the 5 nm grid."""
    return int(round(value * 1000.0 / GRID)) * GRID


def um(value):
    return value / 1000.0


def layer_index(cell, name, datatype=None):
    number, default_type = LAYERS[name]
    return cell.layout().layer(number, default_type if datatype is None else datatype)


def rect(cell, name, x0, y0, x1, y1, datatype=None):
    """Draw a box given in nanometres and return it."""
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer_index(cell, name, datatype)).insert(box)
    return box


def box_um(box):
    return (um(box.left), um(box.bottom), um(box.right), um(box.top))


def cut_positions(start, stop, size, pitch):
    """Centres of cuts of a size that fit between start and stop, centred."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        return []
    span = (count - 1) * pitch + size
    first = start + ((stop - start - span) // (2 * GRID)) * GRID + size // 2
    return [first + index * pitch for index in range(count)]


# Contacts and vias

CUTS = {
    # cut, size, lower pad, upper pad (square pads in nm)
    "poly": ("licon", 170, 330, 330),
    "li1": ("mcon", 170, 330, 320),
    "met1": ("via", 150, 320, 320),
    "met2": ("via2", 200, 370, 500),
    "met3": ("via3", 200, 500, 500),
}
STACK = ["poly", "li1", "met1", "met2", "met3", "met4"]


def via(cell, x, y, bottom, top):
    """Stacked cuts and pads at (x, y) in um from layer bottom up to layer top."""
    cx, cy = nm(x), nm(y)
    low, high = STACK.index(bottom), STACK.index(top)
    if high <= low:
        raise ValueError(f"via from {bottom} to {top}")
    for level in range(low, high):
        lower, upper = STACK[level], STACK[level + 1]
        cut, size, lower_pad, upper_pad = CUTS[lower]
        half = size // 2
        rect(cell, cut, cx - half, cy - half, cx + half, cy + half)
        rect(cell, lower, cx - lower_pad // 2, cy - lower_pad // 2, cx + lower_pad // 2, cy + lower_pad // 2)
        rect(cell, upper, cx - upper_pad // 2, cy - upper_pad // 2, cx + upper_pad // 2, cy + upper_pad // 2)
        if lower == "poly":
            grow = half + NPC_LICON_ENC
            rect(cell, "npc", cx - grow, cy - grow, cx + grow, cy + grow)


# Wires

def wire(cell, name, x0, y0, x1, y1, width=None):
    """A straight wire in um between two points, its ends grown by half its width."""
    half = (DEFAULT_WIDTH[name] if width is None else nm(width)) // 2
    ax, ay, bx, by = nm(x0), nm(y0), nm(x1), nm(y1)
    if ax != bx and ay != by:
        raise ValueError(f"wire on {name} is not straight: ({x0}, {y0}) to ({x1}, {y1})")
    return box_um(rect(cell, name, min(ax, bx) - half, min(ay, by) - half,
                       max(ax, bx) + half, max(ay, by) + half))


def box(cell, name, x0, y0, x1, y1):
    """A plain box in um on any layer."""
    return box_um(rect(cell, name, nm(x0), nm(y0), nm(x1), nm(y1)))


# Port labels

def label(cell, name, text, x0, y0, x1, y1):
    """A port on a metal: pin shape and text on the pin layer, text on the label layer."""
    number, _ = LAYERS[name]
    rect(cell, name, nm(x0), nm(y0), nm(x1), nm(y1))
    rect(cell, name, nm(x0), nm(y0), nm(x1), nm(y1), PIN_DATATYPE)
    centre = db.Trans(db.Point((nm(x0) + nm(x1)) // 2, (nm(y0) + nm(y1)) // 2))
    layout = cell.layout()
    for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, centre))


# Taps

def tap(cell, kind, x0, y0, x1, y1, well=True):
    """A contacted tap strip in um, "p" to the substrate or "n" to an n-well.

    The strip must be at least 0.41 um across. Returns the met1 box that covers
    its contacts. An "n" tap draws its own n-well unless well is False.
    """
    left, bottom, right, top = nm(x0), nm(y0), nm(x1), nm(y1)
    if min(right - left, top - bottom) < LICON + 2 * TAP_LICON_ENC:
        raise ValueError("tap narrower than 0.41 um")
    rect(cell, "tap", left, bottom, right, top)
    rect(cell, "psdm" if kind == "p" else "nsdm", left - IMPLANT_ENC, bottom - IMPLANT_ENC,
         right + IMPLANT_ENC, top + IMPLANT_ENC)
    if kind == "n" and well:
        rect(cell, "nwell", left - NWELL_ENC, bottom - NWELL_ENC, right + NWELL_ENC, top + NWELL_ENC)
    return _contact_strip(cell, left + TAP_LICON_ENC, bottom + TAP_LICON_ENC,
                          right - TAP_LICON_ENC, top - TAP_LICON_ENC)


def _contact_strip(cell, left, bottom, right, top):
    """Licon, li1, mcon and met1 over an area of diffusion or tap, in nm."""
    horizontal = right - left > top - bottom
    xs = cut_positions(left, right, LICON, LICON_PITCH)
    ys = cut_positions(bottom, top, LICON, LICON_PITCH)
    if not xs or not ys:
        raise ValueError("no room for a contact")
    half = LICON // 2
    for x in xs:
        for y in ys:
            rect(cell, "licon", x - half, y - half, x + half, y + half)
            rect(cell, "mcon", x - half, y - half, x + half, y + half)
    cut_left, cut_right = xs[0] - half, xs[-1] + half
    cut_bottom, cut_top = ys[0] - half, ys[-1] + half
    if horizontal:
        li = (cut_left - LI_LICON_END, cut_bottom, cut_right + LI_LICON_END, cut_top)
        m1 = _min_length((cut_left - M1_MCON_END, cut_bottom - 45, cut_right + M1_MCON_END, cut_top + 45), True)
    else:
        li = (cut_left, cut_bottom - LI_LICON_END, cut_right, cut_top + LI_LICON_END)
        m1 = _min_length((cut_left - 45, cut_bottom - M1_MCON_END, cut_right + 45, cut_top + M1_MCON_END), False)
    rect(cell, "li1", *_min_length(li, horizontal, 350))
    return box_um(rect(cell, "met1", *m1))


def _min_length(area, horizontal, least=370):
    """Grow a strip along its length to a least length (for the minimum area rules)."""
    left, bottom, right, top = area
    if horizontal and right - left < least:
        grow = ((least - (right - left)) // (2 * GRID) + 1) * GRID
        left, right = left - grow, right + grow
    if not horizontal and top - bottom < least:
        grow = ((least - (top - bottom)) // (2 * GRID) + 1) * GRID
        bottom, top = bottom - grow, top + grow
    return (left, bottom, right, top)


# MOS transistors

class Mos:
    """A drawn MOS transistor and where its terminals land, all in um.

    sd holds the met1 strip of each source or drain column from left to right.
    Even columns are sources and odd columns drains. gate holds the met1 gate
    strap above the diffusion (gate="top"), below it ("bottom"), or both.
    """

    def __init__(self):
        self.sd = []
        self.gate = {}
        self.diff = None
        self.gates = []
        self.bbox = None

    @property
    def sources(self):
        return self.sd[0::2]

    @property
    def drains(self):
        return self.sd[1::2]

    def column_x(self, index):
        left, _, right, _ = self.sd[index]
        return (left + right) / 2.0


KINDS = {
    "pfet_01v8": ("psdm", False, True),
    "nfet_01v8": ("nsdm", False, False),
    "nfet_01v8_lvt": ("nsdm", True, False),
}


def mos(cell, kind, w, l, x=0.0, y=0.0, fingers=1, series=1, gate="top", well=True):
    """Draw a MOS with its lower left diffusion corner at (x, y) in um.

    w is the total width, split equally over the fingers, and l the gate length.
    series gates share each finger's diffusion with no contact between them,
    which draws series devices of one gate net in the length of one device.
    Gates run vertically, and a poly bar with a met1 strap joins them above,
    below or on both sides of the diffusion. A pfet draws its own n-well unless
    well is False, and an lvt nfet draws lvtn over the whole device.
    """
    implant, lvt, pmos = KINDS[kind]
    finger_width = nm(w / fingers)
    length = nm(l)
    if finger_width < 420:
        raise ValueError(f"{kind} finger width {finger_width} nm is under 0.42 um")
    if nm(w / fingers) * fingers != nm(w):
        raise ValueError(f"w={w} does not split into {fingers} fingers on the grid")
    left, bottom = nm(x), nm(y)
    top = bottom + finger_width
    end_region = LICON_GATE + LICON + DIFF_LICON_ENC
    inner_region = 2 * LICON_GATE + LICON
    device = Mos()

    # Columns and gates from left to right
    columns = []
    gates = []
    cursor = left + end_region
    columns.append(left + DIFF_LICON_ENC + LICON // 2)
    for finger in range(fingers):
        for stage in range(series):
            gates.append((cursor, cursor + length))
            cursor += length
            if stage < series - 1:
                cursor += SERIES_GAP
        if finger < fingers - 1:
            columns.append(cursor + LICON_GATE + LICON // 2)
            cursor += inner_region
    columns.append(cursor + LICON_GATE + LICON // 2)
    right = cursor + end_region

    # Diffusion, implant, lvt and well
    rect(cell, "diff", left, bottom, right, top)
    device.diff = box_um(db.Box(left, bottom, right, top))
    rect(cell, implant, left - IMPLANT_ENC, bottom - IMPLANT_ENC, right + IMPLANT_ENC, top + IMPLANT_ENC)
    if lvt:
        rect(cell, "lvtn", left - LVTN_ENC, bottom - LVTN_ENC, right + LVTN_ENC, top + LVTN_ENC)
    if pmos and well:
        rect(cell, "nwell", left - NWELL_ENC, bottom - NWELL_ENC, right + NWELL_ENC, top + NWELL_ENC)

    # Source and drain contacts
    for centre in columns:
        half = LICON // 2
        strip = _contact_column(cell, centre - half, bottom + DIFF_LICON_ENC, centre + half, top - DIFF_LICON_ENC)
        device.sd.append(strip)

    # Gate fingers and their bars
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], "none": []}[gate]
    poly_bottom = bottom - ENDCAP
    poly_top = top + ENDCAP
    bar_left = gates[0][0]
    bar_right = gates[-1][1]
    if bar_right - bar_left < GATE_BAR:
        centre = (bar_left + bar_right) // 2
        bar_left = centre - GATE_BAR // 2
        bar_right = bar_left + GATE_BAR
    for side in sides:
        if side == "top":
            bar_bottom = top + GATE_BAR_GAP
            poly_top = bar_bottom + GATE_BAR
        else:
            bar_bottom = bottom - GATE_BAR_GAP - GATE_BAR
            poly_bottom = bar_bottom
        rect(cell, "poly", bar_left, bar_bottom, bar_right, bar_bottom + GATE_BAR)
        device.gate[side] = _gate_strap(cell, bar_left, bar_bottom, bar_right)
    for gate_left, gate_right in gates:
        rect(cell, "poly", gate_left, poly_bottom, gate_right, poly_top)
        device.gates.append(box_um(db.Box(gate_left, bottom, gate_right, top)))

    device.bbox = (um(left), um(poly_bottom), um(right), um(poly_top))
    return device


def _contact_column(cell, left, bottom, right, top):
    """One column of diffusion contacts with its li1 and met1 strips, in nm."""
    ys = cut_positions(bottom, top, LICON, LICON_PITCH)
    half = LICON // 2
    centre = (left + right) // 2
    for y in ys:
        rect(cell, "licon", centre - half, y - half, centre + half, y + half)
        rect(cell, "mcon", centre - half, y - half, centre + half, y + half)
    cut_bottom, cut_top = ys[0] - half, ys[-1] + half
    li = _min_length((centre - half, cut_bottom - LI_LICON_END, centre + half, cut_top + LI_LICON_END), False, 350)
    rect(cell, "li1", *li)
    m1 = _min_length((centre - M1_SD_WIDTH // 2, cut_bottom - M1_MCON_END,
                      centre + M1_SD_WIDTH // 2, cut_top + M1_MCON_END), False)
    return box_um(rect(cell, "met1", *m1))


def _gate_strap(cell, left, bar_bottom, right):
    """Poly contacts along a gate bar, with li1, mcon, npc and a met1 strap, in nm."""
    y = bar_bottom + GATE_BAR // 2
    xs = cut_positions(left + POLY_LICON_ENC, right - POLY_LICON_ENC, LICON, LICON_PITCH)
    half = LICON // 2
    for x in xs:
        rect(cell, "licon", x - half, y - half, x + half, y + half)
        rect(cell, "mcon", x - half, y - half, x + half, y + half)
    cut_left, cut_right = xs[0] - half, xs[-1] + half
    rect(cell, "npc", cut_left - NPC_LICON_ENC, y - half - NPC_LICON_ENC,
         cut_right + NPC_LICON_ENC, y + half + NPC_LICON_ENC)
    rect(cell, "li1", *_min_length((cut_left - LI_LICON_END, y - half, cut_right + LI_LICON_END, y + half), True, 350))
    m1 = _min_length((cut_left - M1_MCON_END, y - GATE_M1 // 2, cut_right + M1_MCON_END, y + GATE_M1 // 2), True)
    return box_um(rect(cell, "met1", *m1))


# Outline

def boundary(cell, margin=0.0):
    """Draw the prBoundary around everything in the cell and return it in um."""
    extent = cell.bbox()
    grow = nm(margin)
    return box_um(rect(cell, "boundary", extent.left - grow, extent.bottom - grow,
                       extent.right + grow, extent.top + grow))
