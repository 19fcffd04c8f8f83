# Nevtik generator cell

import klayout.db as db

import devices as d
import passives as p

NAME = "nevtik_generator"
PORTS = ["VDDA", "VSSA", "PG", "NB", "IPTAT", "IREF"]

# Inner nets that benches probe, labelled as text only so that they stay nets
# and never become ports. Names are the schematic's, flattened.
PROBED = {
    "PG2": "PG2", "VE1": "VE1", "VR1": "VR1", "VR2": "VR2", "TAILA": "TAILA", "TAILB": "TAILB",
    "PC": "XCORE_PC", "DIODE_A": "XCLA_DIODE", "DIODE_B": "XCLB_DIODE",
    "S1": "XCORE_S1", "S3": "XCORE_S3", "SR1": "XCORE_SR1", "SR2": "XCORE_SR2",
}

# Device sizes, as in the schematic
SOURCE = dict(kind="pfet_01v8", w=13.0, l=15.3, series=3)
SOURCE_DUMMY = dict(kind="pfet_01v8", w=39.0, l=15.3, fingers=3)
R2_SOURCE = dict(kind="pfet_01v8", w=7.0, l=14.0)
LOAD = dict(kind="pfet_01v8", w=36.0, l=14.0, fingers=2)
PAIR_A = dict(kind="nfet_01v8_lvt", w=32.0, l=8.0, fingers=2)
PAIR_B = dict(kind="nfet_01v8_lvt", w=16.0, l=16.0)
TAIL_A_FINGERS = 6
CASCODE = dict(kind="pfet_01v8", w=40.0, l=1.0, fingers=4)
MIM_MILLER = (63.0, 63.0)
MIM_HOLD = (32.0, 32.0)

# Routing: met1 stubs from each pin to horizontal met2 lanes, lanes out to
# vertical met1 trunks in the spine
LANE_FIRST = 0.6
LANE_PITCH = 0.7
LANE_WIDTH = 0.32
STUB_WIDTH = 0.26
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
DEVICE_GAP = 1.2
TAP_HALF = 0.205
TAP_CLEAR = 0.4
BLOCK_GAP = 4.0
EXIT_MARGIN = 1.5


# Units, drawn once each

class Unit:
    def __init__(self, cell, mos):
        self.cell = cell
        self.width = mos.bbox[2] - mos.bbox[0]
        self.top = mos.bbox[3]
        self.sd = [((box[0] + box[2]) / 2.0, box[1]) for box in mos.sd]
        strap = mos.gate["top"]
        self.gate = ((strap[0] + strap[2]) / 2.0, (strap[1] + strap[3]) / 2.0)


UNITS = {}


def unit(layout, name, kind, w, l, fingers=1, series=1):
    key = (id(layout), name)
    if key not in UNITS:
        cell = layout.create_cell(name)
        mos = d.mos(cell, kind, w, l, 0.0, 0.0, fingers=fingers, series=series, gate="top", well=False)
        UNITS[key] = Unit(cell, mos)
    return UNITS[key]


# Channels

def plan_lanes(pins, exit_x):
    """Lane number of each net's piece; pins are (x, y, net), nets from "_" stay inside."""
    spans = {}
    for x, _, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    pieces = []
    for net, (low, high) in spans.items():
        if not net.startswith("_"):
            low = exit_x
        elif low == high:
            raise RuntimeError(f"local net {net} has one pin")
        pieces.append((low, high, net))
    ends = []
    placed = {}
    for low, high, net in sorted(pieces):
        for number, end in enumerate(ends):
            if low > end + 1.0:
                ends[number] = high
                break
        else:
            number = len(ends)
            ends.append(high)
        placed[net] = (number, low, high)
    return placed, len(ends)


def draw_lanes(cell, pins, exit_x, edge, direction):
    """Draw a channel whose first lane lies LANE_FIRST beyond edge; return its exits."""
    placed, _ = plan_lanes(pins, exit_x)
    exits = []
    for net, (number, low, high) in placed.items():
        lane_y = edge + direction * (LANE_FIRST + number * LANE_PITCH)
        d.wire(cell, "met2", low, lane_y, high, lane_y, width=LANE_WIDTH)
        for x, y, pin_net in pins:
            if pin_net == net:
                d.wire(cell, "met1", x, y, x, lane_y, width=STUB_WIDTH)
                d.via(cell, x, lane_y, "met1", "met2")
        if not net.startswith("_"):
            exits.append((net, "met2", low, lane_y))
    return exits


def channel_depth(pins, exit_x):
    _, count = plan_lanes(pins, exit_x)
    return LANE_FIRST + max(count - 1, 0) * LANE_PITCH + LANE_WIDTH / 2.0 if count else 0.0


def tap_strip(cell, kind, x0, x1, y, exit_x):
    """A contacted tap along a row, joined on li1 to a via stack at the exit."""
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(cell, "tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
    d.box(cell, implant, x0 - 0.125, y - TAP_HALF - 0.125, x1 + 0.125, y + TAP_HALF + 0.125)
    steps = int((x1 - x0 - 0.41) / 0.5)
    for step in range(steps + 1):
        x = x0 + 0.205 + step * 0.5
        d.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box(cell, "li1", exit_x - 0.165, y - 0.165, x1, y + 0.165)
    d.via(cell, exit_x, y, "li1", "met2")
    return (("VDDA" if kind == "n" else "VSSA"), "met2", exit_x, y)


# MOS blocks

def mos_block(layout, name, rows, kind):
    """Rows of units from the bottom up, each row a list of (unit, gate net, S/D nets).

    Every row has its S/D channel below it, its gate channel above it and a tap
    strip beyond each. Nets not starting with "_" leave at the left edge.
    Returns the cell and its exits.
    """
    cell = layout.create_cell(name)
    placed_rows = []
    x_min, x_max = 0.0, 0.0
    for row in rows:
        x = 0.0
        items = []
        for item in row:
            items.append((x, item))
            x += item[0].width + DEVICE_GAP
        placed_rows.append(items)
        x_max = max(x_max, x - DEVICE_GAP)
    exit_x = x_min - EXIT_MARGIN - 1.0
    tap_kind = "n" if kind == "pfet" else "p"

    exits = []
    y = 0.0
    exits.append(tap_strip(cell, tap_kind, x_min - 0.5, x_max + 0.5, y, exit_x))
    for items in placed_rows:
        sd_pins = [(x + column_x, column_y, net)
                   for x, (part, _, nets) in items for (column_x, column_y), net in zip(part.sd, nets)]
        gate_pins = [(x + part.gate[0], part.gate[1], gate) for x, (part, gate, _) in items]
        base = y + TAP_HALF + TAP_CLEAR + channel_depth(sd_pins, exit_x)
        top = max(part.top for _, (part, _, _) in items)
        for x, (part, _, _) in items:
            p.place(cell, part.cell, x, base)
        exits += draw_lanes(cell, [(x, base + py + 0.2, net) for x, py, net in sd_pins], exit_x, base, -1)
        strap = max(part.gate[1] for _, (part, _, _) in items)
        gate_pins = [(x, base + py, net) for x, py, net in gate_pins]
        exits += draw_lanes(cell, gate_pins, exit_x, base + max(strap, top - 0.3), 1)
        y = base + max(strap, top - 0.3) + channel_depth(gate_pins, exit_x) + TAP_CLEAR + TAP_HALF
        exits.append(tap_strip(cell, tap_kind, x_min - 0.5, x_max + 0.5, y, exit_x))

    if kind == "pfet":
        d.box(cell, "nwell", x_min - 1.0, -TAP_HALF - 0.5, x_max + 1.0, y + TAP_HALF + 0.5)
    return cell, exits


def source_block(layout):
    """PTAT sources in one column, common-centroid, a dummy at each end."""
    part = unit(layout, "gen_source_unit", **SOURCE)
    dummy = unit(layout, "gen_source_dummy", **SOURCE_DUMMY)
    # branch 1 (S1) and branch 2 (S2) four units each, IPTAT (S3) two, IREF (S4) one
    order = ["S1", "S2", "S3", "S2", "S1", "S4", "S1", "S2", "S3", "S2", "S1"]
    rows = [[(dummy, "VDDA", ["VDDA"] * 4)]]
    rows += [[(part, "PG", ["VDDA", net])] for net in order]
    rows += [[(dummy, "VDDA", ["VDDA"] * 4)]]
    return mos_block(layout, "gen_sources", rows, "pfet")


def r2_source_block(layout):
    """R2 source (SR1, eight units) and its copy (SR2, two) in one row."""
    part = unit(layout, "gen_r2_unit", **R2_SOURCE)
    order = ["SR1", "SR1", "SR2", "SR1", "SR1", "SR1", "SR1", "SR2", "SR1", "SR1"]
    row = [(part, "VDDA", ["VDDA", "VDDA"])]
    row += [(part, "PG2", ["VDDA", net]) for net in order]
    row += [(part, "VDDA", ["VDDA", "VDDA"])]
    return mos_block(layout, "gen_r2_sources", [row], "pfet")


def alternate(first, second, part):
    """S/D nets of a unit's columns, alternating from the left."""
    return [first if index % 2 == 0 else second for index in range(len(part.sd))]


def clamp_rows(layout, side, pair, out, inp, inn, diode, tail):
    """Load row and input pair row of one clamp, each common-centroid."""
    load = unit(layout, "gen_load_device", **LOAD)
    first, second = f"_l1{side}", f"_l2{side}"
    loads = [
        (load, "VDDA", alternate("VDDA", "VDDA", load)),
        (load, diode, alternate("VDDA", first, load)),
        (load, diode, alternate("VDDA", second, load)),
        (load, diode, alternate(second, diode, load)),
        (load, diode, alternate(first, out, load)),
        (load, "VDDA", alternate("VDDA", "VDDA", load)),
    ]

    # Input side 1 at positions 0, 3, 4, 7 and side 2 at 1, 2, 5, 6, each a
    # chain of four from the output or diode node down to the tail
    one = [out] + [f"_a{index}{side}" for index in range(3)] + [tail]
    two = [diode] + [f"_b{index}{side}" for index in range(3)] + [tail]
    order = [(inp, one, 0), (inn, two, 0), (inn, two, 1), (inp, one, 1),
             (inp, one, 2), (inn, two, 2), (inn, two, 3), (inp, one, 3)]
    pairs = [(pair, "VSSA", alternate("VSSA", "VSSA", pair))]
    pairs += [(pair, gate, alternate(chain[stage], chain[stage + 1], pair)) for gate, chain, stage in order]
    pairs += [(pair, "VSSA", alternate("VSSA", "VSSA", pair))]
    return loads, pairs


def clamp_blocks(layout):
    pair_a = unit(layout, "gen_pair_a_device", **PAIR_A)
    pair_b = unit(layout, "gen_pair_b_device", **PAIR_B)
    loads_a, pairs_a = clamp_rows(layout, "a", pair_a, "PG", "VE1", "VR1", "DIODE_A", "TAILA")
    loads_b, pairs_b = clamp_rows(layout, "b", pair_b, "PG2", "VE1", "VR2", "DIODE_B", "TAILB")
    return (mos_block(layout, "gen_clamp_loads", [loads_a, loads_b], "pfet"),
            mos_block(layout, "gen_clamp_pairs", [pairs_a, pairs_b], "nfet"))


def bias_blocks(layout):
    """Cascodes and pfet bias in one row, nfet tails and bias in another."""
    cascode = unit(layout, "gen_cascode", **CASCODE)
    small = {
        "MC3": unit(layout, "gen_cascode_iptat", "pfet_01v8", 5.0, 1.0),
        "MC4": unit(layout, "gen_cascode_iref", "pfet_01v8", 10.0, 1.0),
        "MPB": unit(layout, "gen_cascode_bias", "pfet_01v8", 1.0, 15.0),
        "MP5": unit(layout, "gen_nb_source", "pfet_01v8", 4.0, 18.0),
    }
    pfets = [
        (cascode, "PC", ["S1", "VE1", "S1", "VE1", "S1"]),
        (cascode, "PC", ["S2", "VR1", "S2", "VR1", "S2"]),
        (cascode, "PC", ["SR1", "VR2", "SR1", "VR2", "SR1"]),
        (small["MC3"], "PC", ["S3", "IPTAT"]),
        (small["MC4"], "PC", ["S4", "IREF"]),
        (small["MC4"], "PC", ["SR2", "IREF"]),
        (small["MPB"], "PC", ["VDDA", "PC"]),
        (small["MP5"], "PG", ["VDDA", "NB"]),
    ]
    tail = unit(layout, "gen_tail_unit", "nfet_01v8", 2.0, 8.0)
    tail_a = unit(layout, "gen_tail_a", "nfet_01v8", 2.0 * TAIL_A_FINGERS, 8.0, fingers=TAIL_A_FINGERS)
    tail_b = unit(layout, "gen_tail_b", "nfet_01v8", 4.0, 8.0, fingers=2)
    nfets = [
        (tail_b, "NB", alternate("VSSA", "TAILB", tail_b)),
        (tail, "NB", ["VSSA", "NB"]),
        (tail_a, "NB", alternate("VSSA", "TAILA", tail_a)),
        (tail, "NB", ["VSSA", "PC"]),
    ]
    return (mos_block(layout, "gen_bias_pfets", [pfets], "pfet"),
            mos_block(layout, "gen_bias_nfets", [nfets], "nfet"))


# Passive blocks

def resistor_block(layout):
    """R1 and R2 interleaved in one row, a shorted dummy at each end."""
    count = 51
    r1_positions = [6, 19, 31, 44]
    r1 = iter(p.chain(4, "VR1", "VE2", "_r1"))
    r2 = iter(p.chain(47, "VR2", "VSSA", "_r2"))
    columns = [(None, "VSSA")]
    columns += [next(r1) if index in r1_positions else next(r2) for index in range(count)]
    columns += [(None, "VSSA")]
    return resistor_rows(layout, "gen_r1_r2", columns)


def rz_block(layout):
    """RZ, a plain serpentine of the same segments."""
    columns = [(None, "VSSA")] + p.chain(30, "NZ", "VR2", "_rz") + [(None, "VSSA")]
    return resistor_rows(layout, "gen_rz", columns)


def resistor_rows(layout, name, columns):
    cell = layout.create_cell(name)
    row, pins = p.res_row(layout, name + "_row", len(columns))
    exit_x = -p.RPM_ENC - EXIT_MARGIN - 1.0
    top_pins, bottom_pins = [], []
    for (top_net, bottom_net), pin in zip(columns, pins):
        if top_net is not None:
            top_pins.append((pin["top"][0], pin["top"][1], top_net))
        bottom_pins.append((pin["bottom"][0], pin["bottom"][1], bottom_net))
    lift = channel_depth(bottom_pins, exit_x) + p.RPM_ENC
    p.place(cell, row, 0, lift)

    # Shorted dummies, both heads on their bottom net
    for (top_net, _), pin in zip(columns, pins):
        if top_net is None:
            x = pin["top"][0]
            d.wire(cell, "met1", x, pin["bottom"][1] + lift, x, pin["top"][1] + lift, width=STUB_WIDTH)

    top = 2 * p.HEAD + p.SEGMENT_LENGTH
    lifted = lambda pins: [(x, y + lift, net) for x, y, net in pins]
    exits = draw_lanes(cell, lifted(top_pins), exit_x, lift + top, 1)
    exits += draw_lanes(cell, lifted(bottom_pins), exit_x, lift, -1)
    return cell, exits


def mim_block(layout):
    """Hold capacitor above the Miller capacitor, both leaving at the left on met3.

    The terminals lie in one band near the Miller capacitor's top, so that
    their wires can cross a quiet stretch of a neighbouring block.
    """
    cell = layout.create_cell("gen_mims")
    width, height = MIM_MILLER
    hold_y = height + 4.0
    miller, miller_pins = p.mim(layout, "gen_mim_miller", width, height, height - 6.0, height - 3.0)
    hold, hold_pins = p.mim(layout, "gen_mim_hold", *MIM_HOLD, 3.0, 6.0)
    p.place(cell, miller, 0, 0)
    p.place(cell, hold, 0, hold_y)
    exits = []
    for pins, dy, nets in ((miller_pins, 0.0, {"top": "PG2", "bottom": "NZ"}),
                           (hold_pins, hold_y, {"top": "VDDA", "bottom": "PG2"})):
        for terminal, points in pins.items():
            for layer, x, y in points:
                exits.append((nets[terminal], layer, x, y + dy))
    return cell, exits


# Floorplan

def pnp_block(layout):
    cell, terminals = p.pnp_array(layout)
    return cell, [(net, layer, x, y) for net, points in terminals.items() for layer, x, y in points]


def draw(layout):
    top = layout.create_cell(NAME)

    # Blocks, each with its exits at its left edge, stacked from the bottom up
    bias_pfets, bias_nfets = bias_blocks(layout)
    loads, pairs = clamp_blocks(layout)
    resistors = resistor_block(layout)
    left = [source_block(layout), rz_block(layout)]
    right = [bias_nfets, bias_pfets, pnp_block(layout), resistors, pairs, loads, r2_source_block(layout)]
    mims = mim_block(layout)

    # Trunks of the spine, the left side's first
    left_nets = sorted({net for _, exits in left for net, *_ in exits})
    right_nets = sorted({net for _, exits in right + [mims] for net, *_ in exits})
    trunk_x = {}
    for index, net in enumerate(left_nets):
        trunk_x[("left", net)] = index * TRUNK_PITCH
    right_start = len(left_nets) * TRUNK_PITCH + 2.0
    for index, net in enumerate(right_nets):
        trunk_x[("right", net)] = right_start + index * TRUNK_PITCH
    spine_left = -1.0 - EXIT_MARGIN
    spine_right = right_start + (len(right_nets) - 1) * TRUNK_PITCH + 1.0 + EXIT_MARGIN

    # Stack each side, the left side mirrored so that its exits face the spine
    placed = []
    for side, blocks in (("left", left), ("right", right)):
        y = 0.0
        for cell, exits in blocks:
            box = cell.dbbox()
            if side == "right":
                placed.append((side, cell, exits, spine_right - box.left, y - box.bottom, False))
            else:
                placed.append((side, cell, exits, spine_left + box.left, y - box.bottom, True))
            y += box.height() + BLOCK_GAP

    # The capacitors sit beside the narrow blocks at the bottom of the right
    # side, level with the top of the resistor row, so that their terminal
    # band crosses the row's quiet middle on met3
    resistor_y = next(dy for _, cell, _, _, dy, _ in placed if cell is resistors[0])
    resistor_box = resistors[0].dbbox()
    mims_box = mims[0].dbbox()
    mims_y = resistor_y + resistor_box.top - mims_box.top
    band = [y + mims_y for _, _, _, y in mims[1]]
    quiet = (resistor_y + resistor_box.bottom + 6.0, resistor_y + resistor_box.top - 6.0)
    if min(band) < quiet[0] or max(band) > quiet[1]:
        raise RuntimeError("the capacitors' terminals miss the resistor row's quiet band")
    beside = max(cell.dbbox().width() for side, cell, _, _, dy, _ in placed
                 if side == "right" and dy + cell.dbbox().top > mims_y + mims_box.bottom - BLOCK_GAP
                 and dy + cell.dbbox().bottom < mims_y + mims_box.top + BLOCK_GAP)
    placed.append(("right", mims[0], mims[1], spine_right + beside + BLOCK_GAP - mims_box.left,
                   mims_y, False))

    # Exits out to their trunks
    reach = {}
    for side, cell, exits, dx, dy, mirrored in placed:
        if mirrored:
            trans = db.Trans(db.Trans.M90, d.nm(dx), d.nm(dy))
        else:
            trans = db.Trans(db.Point(d.nm(dx), d.nm(dy)))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for net, layer, x, y in exits:
            x, y = (dx - x if mirrored else dx + x), y + dy
            xt = trunk_x[(side, net)]
            if layer == "met3":
                d.wire(top, "met3", x, y, xt, y, width=p.MIM_WIRE)
                d.via(top, xt, y, "met1", "met3")
            else:
                if layer == "met1":
                    d.via(top, x, y, "met1", "met2")
                d.wire(top, "met2", x, y, xt, y, width=LANE_WIDTH)
                d.via(top, xt, y, "met1", "met2")
            low, high = reach.get((side, net), (y, y))
            reach[(side, net)] = (min(low, y), max(high, y))

    # Nets on both sides cross under the blocks
    crossing = sorted(set(left_nets) & set(right_nets))
    for index, net in enumerate(crossing):
        yy = -2.0 - index * LANE_PITCH
        x0, x1 = trunk_x[("left", net)], trunk_x[("right", net)]
        d.wire(top, "met2", x0, yy, x1, yy, width=LANE_WIDTH)
        for side, x in (("left", x0), ("right", x1)):
            d.via(top, x, yy, "met1", "met2")
            low, high = reach[(side, net)]
            reach[(side, net)] = (min(low, yy), high)

    # Trunks, with the ports labelled at their foot
    foot = -2.0 - len(crossing) * LANE_PITCH - 1.0
    labelled = set()
    for (side, net), (low, high) in sorted(reach.items()):
        x = trunk_x[(side, net)]
        if net in PORTS and net not in labelled:
            low = foot
            d.label(top, "met1", net, x - TRUNK_WIDTH / 2.0, foot, x + TRUNK_WIDTH / 2.0, foot + 1.0)
            labelled.add(net)
        d.wire(top, "met1", x, low, x, high, width=TRUNK_WIDTH)
        if net in PROBED and net not in labelled:
            text = db.Text(PROBED[net], db.Trans(db.Point(d.nm(x), d.nm(high))))
            top.shapes(layout.layer(68, 5)).insert(text)
            labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise RuntimeError(f"ports without a trunk: {sorted(missing)}")

    d.boundary(top, 1.0)
    return top
