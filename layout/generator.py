# Nevtik generator cell

import klayout.db as db

import devices as d
import frame
import passives as p
import rows as r
from rows import Item, Row

NAME = "nevtik_generator"
PORTS = ["VDDA", "VSSA", "PG", "NB", "IPTAT", "IREF"]

# Inner nets that benches probe, labelled as text only so that they stay nets
# and never become ports. Names are the schematic's, flattened.
PROBED = {
    "PG2": "PG2", "PC": "PC", "VE1": "VE1", "VR1": "VR1", "VR2": "VR2", "TAILA": "TAILA", "TAILB": "TAILB",
    "DIODE_A": "XCLA_DIODE", "DIODE_B": "XCLB_DIODE", "FOLDP": "XCLA_FOLDP", "FOLDN": "XCLA_FOLDN",
    "CASO": "XCLA_CASO", "VE2": "XCORE_VE2", "S1": "XCORE_S1", "S3": "XCORE_S3", "SR1": "XCORE_SR1",
    "SR2": "XCORE_SR2",
}

# Device sizes, as in the schematic
SOURCE = dict(kind="pfet_01v8", w=13.0, l=15.3, series=3)
SOURCE_DUMMY = dict(kind="pfet_01v8", w=39.0, l=15.3, fingers=3)
CASCODE = dict(kind="pfet_01v8", w=40.0, l=1.0, fingers=4)
CLAMP_CASCODE = dict(kind="pfet_01v8", w=5.0, l=1.0)
KICK_SENSE = dict(kind="pfet_01v8", w=1.0, l=8.0)
R2_SOURCE = dict(kind="pfet_01v8", w=7.0, l=14.0)
LOAD = dict(kind="pfet_01v8", w=36.0, l=14.0, fingers=2)
PAIR_A = dict(kind="nfet_01v8_lvt", w=32.0, l=8.0, fingers=2)
PAIR_B = dict(kind="nfet_01v8_lvt", w=16.0, l=16.0)
BIAS_UNIT = dict(kind="nfet_01v8", w=2.0, l=8.0)
# The folding array's inner dummies are shortened to 15.26 um gates, which
# makes them exactly as wide as a source unit and keeps the array's columns
# on one pitch. The end dummies are single gates of the unit's own size.
FOLD_DUMMY = dict(kind="pfet_01v8", w=39.0, l=15.26, fingers=3)
FOLD_END = dict(kind="pfet_01v8", w=13.0, l=15.3)
MIM_MILLER = (63.0, 63.0)
MIM_HOLD = (32.0, 32.0)

# Matched orders
PNP_ORDER = [
    "D D  D  D  D",
    "D Q2 Q2 Q2 D",
    "D Q2 Q1 Q2 D",
    "D Q2 Q2 Q2 D",
    "D D  D  D  D",
]
SOURCE_ORDER = ["D", "S1", "S2", "S3", "S2", "S1", "S4", "S1", "S2", "S3", "S2", "S1", "D"]
NB_ORDER = ["D", "TA", "TB", "TA", "TA", "NB", "PC", "TA", "TA", "TB", "TA", "D"]
R2_SOURCE_ORDER = ["D", "SR1", "SR1", "SR2", "SR1", "SR1", "SR1", "SR1", "SR2", "SR1", "SR1", "D"]
LOAD_ORDER = ["D", "ML1", "ML2", "ML2", "ML1", "D"]
PAIR_ORDER = ["D", "1", "2", "2", "1", "1", "2", "2", "1", "D"]

# Clamp A's folding sources, rows from the bottom up, each row between two end
# dummies. F1 feeds FOLDP, F2 FOLDN, FB is the diode on FOLDGATE and CB feeds NCAS.
FOLD_ORDER = [
    "F1 D  F2",
    "F2 FB F1",
    "F1 CB F2",
    "F2 D  F1",
]
FOLD_DRAINS = {"F1": "FOLDP", "F2": "FOLDN", "FB": "FOLDGATE", "CB": "NCAS"}

# Clamp A's nmos mirror, rows from the bottom up. BO and BD are the bottom
# units of the output and diode sides, taken four at a time as one string in
# series, and NO and ND their cascodes. A string must stay in one row.
MIRROR_ORDER = [
    "D BO BD BD BO BO BD BD BO BO BD BD BO BO BD BD BO D",
    "D BO BD BD BO NO ND ND NO BO BD BD BO D",
]
STRING_UNITS = 4
CASCODE_BIAS_UNITS = 12
CLAMP_CASCODE_ORDER = ["D", "CP", "CN", "CN", "CP", "D"]
R_SEGMENTS = 51
R1_POSITIONS = [6, 19, 31, 44]
RZ_SEGMENTS = 30

# Spine slots from the source column outward. A slot may carry two nets at
# different heights. VSSA slots shield loop A's nets from loop B's.
SPINE = [
    ["S3"], ["S4"], ["S1"], ["S2"], ["SR2"], ["PC"], ["PG"],
    ["VSSA"],
    ["VE1"], ["VR1", "VR2"],
    ["VSSA"],
    ["DIODE_A", "DIODE_B"], ["TAILA"], ["FOLDP"], ["FOLDN"], ["CASO"], ["CASD"], ["NCAS"], ["FOLDGATE"],
    ["KICKFOLD"],
    ["VSSA"],
    ["TAILB"], ["PG2", "NB"],
]
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
SPINE_CLEAR = 0.8
BLOCK_GAP = 2.0
PIN_WIDTH = 1.0
SUPPLY_PIN = 3.0


def check(name, places, groups, axis=0):
    return r.check_centroids(name, places, groups, axis)


def keep_out(block, x0, y0, x1, y1):
    block.keepouts.append((x0, y0, x1, y1))


# Source column

def source_block(layout):
    """PTAT source units in one column, common-centroid, a dummy at each end."""
    part = r.unit(layout, "gen_source_unit", **SOURCE)
    dummy = r.unit(layout, "gen_source_dummy", **SOURCE_DUMMY)
    rows = []
    for group in SOURCE_ORDER:
        if group == "D":
            rows.append(Row([Item("D", dummy, "VDDA", ["VDDA"] * len(dummy.sd))]))
        else:
            rows.append(Row([Item(group, part, "PG", [group, "VDDA"])], below=[[group]], above=[["PG"]]))
    block = r.mos_block(layout, "gen_sources", "pfet", rows)
    check("source column", block.places, ["S1", "S2", "S3", "S4", "D"], axis=1)
    keep_out(block, -0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


def output_block(layout):
    """IPTAT and IREF cascodes, their drains out to the pins between VSSA shields."""
    iptat = r.unit(layout, "gen_cascode_iptat", "pfet_01v8", 5.0, 1.0)
    iref = r.unit(layout, "gen_cascode_iref", "pfet_01v8", 10.0, 1.0)
    items = [
        Item("MRC2", iref, "PC", ["SR2", "IREF"]),
        Item("MC4", iref, "PC", ["S4", "IREF"]),
        Item("MC3", iptat, "PC", ["S3", "IPTAT"]),
    ]
    below = [["VSSA"], [], ["IPTAT"], [], ["VSSA"], [], ["IREF"], [], ["VSSA"], ["S3"], ["S4"], ["SR2"]]
    row = Row(items, below=below, above=[["PC"]], full=["VSSA"])
    return r.mos_block(layout, "gen_outputs", "pfet", [row], far=["IPTAT", "IREF", "VSSA"])


# Right stack

def nb_block(layout):
    """NB mirror interdigitated around NB, then clamp A's fold sink and kick units."""
    part = r.unit(layout, "gen_bias_unit", **BIAS_UNIT)
    drains = {"D": "VSSA", "TA": "TAILA", "TB": "TAILB", "NB": "NB", "PC": "PC"}
    items = [Item(group, part, "VSSA" if group == "D" else "NB", ["VSSA", drains[group]]) for group in NB_ORDER]

    # Add clamp A's fold sink XMFS and its kick units XMHR and XMHP
    items += [
        Item("FS", part, "NB", ["VSSA", "FOLDGATE"]),
        Item("HR", part, "NB", ["VSSA", "KICKFOLD"]),
        Item("HP", part, "KICKFOLD", ["VSSA", "FOLDGATE"]),
    ]
    below = [["NB"], ["PC"], ["FOLDGATE"], ["KICKFOLD"], ["TAILA"], ["VSSA"], ["TAILB"]]
    row = Row(items, below=below, above=[["NB"], ["KICKFOLD"]])
    block = r.mos_block(layout, "gen_nb_mirror", "nfet", [row])
    places = dict(block.places)
    places["NB PC"] = places["NB"] + places["PC"]
    check("NB mirror", places, ["TA", "TB", "NB PC", "D"])
    matched = [x for group in NB_ORDER for x, _ in block.places[group]]
    keep_out(block, -0.5, 0.0, max(matched) + part.width / 2.0 + 0.5, block.top - 0.7)
    return block


def bias_block(layout):
    """Core cascodes, the cascode bias, the NB source, then clamp A's cascodes and kick sense."""
    cascode = r.unit(layout, "gen_cascode", **CASCODE)
    bias = r.unit(layout, "gen_cascode_bias", "pfet_01v8", 1.0, 15.0)
    nb_source = r.unit(layout, "gen_nb_source", "pfet_01v8", 4.0, 18.0)
    clamp_cascode = r.unit(layout, "gen_clamp_cascode", **CLAMP_CASCODE)
    kick_sense = r.unit(layout, "gen_kick_sense", **KICK_SENSE)
    items = [
        Item("MC1", cascode, "PC", r.alternate("S1", "VE1", cascode)),
        Item("MC2", cascode, "PC", r.alternate("S2", "VR1", cascode)),
        Item("MPB", bias, "PC", ["VDDA", "PC"]),
        Item("MP5", nb_source, "PG", ["VDDA", "NB"]),
    ]

    # Add clamp A's cascodes XMCP and XMCN as two w=5 halves each, then XMHS
    ends = {"D": ("VDDA", "VDDA"), "CP": ("FOLDP", "PG"), "CN": ("FOLDN", "DIODE_A")}
    for group in CLAMP_CASCODE_ORDER:
        gate = "VDDA" if group == "D" else "PC"
        items.append(Item(group, clamp_cascode, gate, list(ends[group])))
    items.append(Item("MHS", kick_sense, "FOLDP", ["VDDA", "KICKFOLD"]))

    below = [["VSSA"], ["VE1"], ["VR1"], ["VSSA"], ["S1"], ["S2"], ["PC"], ["NB"],
             ["FOLDP"], ["FOLDN"], ["PG"], ["DIODE_A"], ["KICKFOLD"]]
    row = Row(items, below=below, above=[["PC"], ["PG"], ["FOLDP"]], full=["VSSA", "VE1", "VR1"])
    block = r.mos_block(layout, "gen_bias", "pfet", [row])
    check("clamp A cascodes", block.places, ["CP", "CN", "D"])
    xs = [x for group in ("CP", "CN", "D") for x, _ in block.places[group]]
    half = clamp_cascode.width / 2.0
    keep_out(block, min(xs) - half - 0.5, 0.0, max(xs) + half + 0.5, block.top - 0.7)
    return block


def fold_block(layout):
    """Clamp A's folding sources on a common centroid in both directions, the bias units at its centre."""
    part = r.unit(layout, "gen_source_unit", **SOURCE)
    dummy = r.unit(layout, "gen_fold_dummy", **FOLD_DUMMY)
    end = r.unit(layout, "gen_fold_end", **FOLD_END)
    rows = []
    for line in FOLD_ORDER:
        groups = line.split()
        items = [Item("D", end, "VDDA", ["VDDA", "VDDA"])]
        for group in groups:
            if group == "D":
                items.append(Item("D", dummy, "VDDA", ["VDDA"] * len(dummy.sd)))
            else:
                items.append(Item(group, part, "FOLDGATE", [FOLD_DRAINS[group], "VDDA"]))
        items.append(Item("D", end, "VDDA", ["VDDA", "VDDA"]))
        drains = [FOLD_DRAINS[group] for group in groups if group != "D"]
        below = [[net] for net in FOLD_DRAINS.values() if net in drains]
        rows.append(Row(items, below=below, above=[["FOLDGATE"]]))

    # Pad every channel to one depth, so that the rows keep one pitch
    depth = max(len(row.below) for row in rows)
    for row in rows:
        row.below += [[] for _ in range(depth - len(row.below))]
    block = r.mos_block(layout, "gen_fold_a", "pfet", rows)

    places = dict(block.places)
    places["FB CB"] = places["FB"] + places["CB"]
    for axis in (0, 1):
        check("clamp A folding sources", places, ["F1", "F2", "FB CB", "D"], axis=axis)
    keep_out(block, -0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


def mirror_block(layout):
    """Clamp A's cascoded nmos mirror interdigitated with dummies, and the twelve units of its cascode bias."""
    part = r.unit(layout, "gen_bias_unit", **BIAS_UNIT)

    # Draw the cascode bias string from VSSA up to NCAS in its own row
    chain = ["VSSA"] + [f"_nc{index}" for index in range(1, CASCODE_BIAS_UNITS)] + ["NCAS"]
    items = [Item("NC", part, "NCAS", chain[index:index + 2]) for index in range(CASCODE_BIAS_UNITS)]
    rows = [Row(items, below=[chain[1:-1], ["NCAS"]], above=[["NCAS"]])]

    # Join each string's four stages along its row
    tops = {"BO": "CASO", "BD": "CASD"}
    tags = {"BO": "o", "BD": "d"}
    cascodes = {"NO": ["CASO", "PG"], "ND": ["CASD", "DIODE_A"]}
    counts = {"BO": 0, "BD": 0}
    widest = max(len(line.split()) for line in MIRROR_ORDER)
    for line in MIRROR_ORDER:
        groups = line.split()
        items = []
        strings = []
        for group in groups:
            if group == "D":
                items.append(Item("D", part, "VSSA", ["VSSA", "VSSA"]))
            elif group in cascodes:
                items.append(Item(group, part, "NCAS", cascodes[group]))
            else:
                string, stage = divmod(counts[group], STRING_UNITS)
                counts[group] += 1
                joins = [f"_{tags[group]}{string}_{index}" for index in range(1, STRING_UNITS)]
                nodes = ["VSSA"] + joins + [tops[group]]
                items.append(Item(group, part, "DIODE_A", nodes[stage:stage + 2]))
                if string not in strings:
                    strings.append(string)

        # Put the inner nodes on three tracks, which the pattern BO BD BD BO BO BD BD BO allows
        inner = [[], [], []]
        for string in strings:
            inner[0] += [f"_d{string}_1", f"_o{string}_2", f"_d{string}_3"]
            inner[1] += [f"_o{string}_1", f"_o{string}_3"]
            inner[2] += [f"_d{string}_2"]
        below = inner + [["CASO"], ["CASD"]]
        above = [["DIODE_A"]]
        if "NO" in groups:
            below += [["PG"], ["DIODE_A"]]
            above += [["NCAS"]]
        indent = (widest - len(groups)) / 2.0 * (part.width + r.DEVICE_GAP)
        rows.append(Row(items, below=below, above=above, indent=indent))
    block = r.mos_block(layout, "gen_mirror_a", "nfet", rows)

    check("clamp A mirror", block.places, ["BO", "BD", "NO", "ND", "D"])
    check("clamp A mirror", block.places, ["BO", "BD"], axis=1)
    keep_out(block, -0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


class Clamp:
    """One clamp's input, tail and drain nets and its pair's size."""

    def __init__(self, side, inp, inn, tail, pair, drains):
        self.side = side
        self.inp, self.inn, self.tail = inp, inn, tail
        self.pair = pair
        self.drains = drains


CLAMP_A = Clamp("a", "VE1", "VR1", "TAILA", PAIR_A, ("FOLDP", "FOLDN"))
CLAMP_B = Clamp("b", "VE1", "VR2", "TAILB", PAIR_B, ("PG2", "DIODE_B"))


def staged_items(order, unit, dummy_net, place):
    """Items in order, D a dummy shorted to dummy_net, the k-th use of any other group placed as stage k."""
    seen = {}
    items = []
    for group in order:
        if group == "D":
            items.append(Item("D", unit, dummy_net, r.alternate(dummy_net, dummy_net, unit)))
            continue
        stage = seen.get(group, 0)
        seen[group] = stage + 1
        items.append(place(group, stage))
    return items


def load_block(layout, clamp):
    """Load units ML1 ML2 ML2 ML1, the two series devices of each unit apart."""
    load = r.unit(layout, "gen_load_device", **LOAD)
    out, diode = clamp.drains
    first, second = f"_l1{clamp.side}", f"_l2{clamp.side}"
    columns = {
        "D": ("VDDA", "VDDA"),
        ("ML1", 0): ("VDDA", first), ("ML2", 0): ("VDDA", second),
        ("ML2", 1): (second, diode), ("ML1", 1): (first, out),
    }
    def place(group, stage):
        outer, inner = columns[(group, stage)]
        return Item(group, load, diode, r.alternate(outer, inner, load))

    items = staged_items(LOAD_ORDER, load, "VDDA", place)
    below = [[second], [first], [diode], [out]]
    block = r.mos_block(layout, f"gen_loads_{clamp.side}", "pfet", [Row(items, below=below, above=[[diode]])])
    check(f"clamp {clamp.side.upper()} loads", block.places, ["ML1", "ML2", "D"])
    keep_out(block, -0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


def pair_block(layout, clamp):
    """Input pair 1 2 2 1 1 2 2 1 over the four series devices of each side."""
    pair = r.unit(layout, f"gen_pair_{clamp.side}_device", **clamp.pair)
    tag = clamp.side
    first, second = clamp.drains
    chains = {
        "1": [first] + [f"_a{index}{tag}" for index in range(3)] + [clamp.tail],
        "2": [second] + [f"_b{index}{tag}" for index in range(3)] + [clamp.tail],
    }
    gates = {"1": clamp.inp, "2": clamp.inn}
    def place(group, stage):
        chain = chains[group]
        return Item(group, pair, gates[group], r.alternate(chain[stage], chain[stage + 1], pair))

    items = staged_items(PAIR_ORDER, pair, "VSSA", place)
    below = [[f"_b0{tag}", f"_a1{tag}", f"_b2{tag}"], [f"_a0{tag}", f"_a2{tag}"], [f"_b1{tag}"],
             [first], [second], [clamp.tail]]
    above = [["VSSA"], [clamp.inp], [clamp.inn]]
    row = Row(items, below=below, above=above, full=[clamp.inp, clamp.inn])
    block = r.mos_block(layout, f"gen_pairs_{clamp.side}", "nfet", [row])
    check(f"clamp {clamp.side.upper()} pair", block.places, ["1", "2", "D"])
    keep_out(block, -0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


def r2_source_block(layout):
    """R2 source and its copy interdigitated, the R2 cascode at the spine end."""
    part = r.unit(layout, "gen_r2_unit", **R2_SOURCE)
    cascode = r.unit(layout, "gen_cascode", **CASCODE)
    items = [Item("MRC1", cascode, "PC", r.alternate("SR1", "VR2", cascode))]
    for group in R2_SOURCE_ORDER:
        if group == "D":
            items.append(Item("D", part, "VDDA", ["VDDA", "VDDA"]))
        else:
            items.append(Item(group, part, "PG2", ["VDDA", group]))
    row = Row(items, below=[["SR1"], ["VR2"], ["SR2"]], above=[["PC"], ["PG2"]])
    block = r.mos_block(layout, "gen_r2_sources", "pfet", [row], local=["SR1"])
    check("R2 sources", block.places, ["SR1", "SR2", "D"])
    first = min(x for x, _ in block.places["D"]) - part.width / 2.0
    keep_out(block, first - 0.5, 0.0, block.far_x - r.EDGE + 0.5, block.top - 0.7)
    return block


# Resistor rows

def resistor_pins(row_x, row_y, pins, columns):
    """Head pins of a row of segments, split into the bottom and top channels."""
    bottom, top = [], []
    for (top_net, bottom_net), pin in zip(columns, pins):
        bottom.append((row_x + pin["bottom"][0], row_y + pin["bottom"][1], bottom_net))
        top.append((row_x + pin["top"][0], row_y + pin["top"][1], top_net))
    return bottom, top


def links(pins):
    return [net for _, _, net in pins if net.startswith("_r2") or net.startswith("_rz")]


def unique(nets):
    return list(dict.fromkeys(nets))


def pnp_resistor_block(layout):
    """The pnp array beside the R1 and R2 row, R1 at four positions of common centroid."""
    cell = layout.create_cell("gen_pnp_resistors")
    block = r.Block(cell, "nfet")

    # R1 and R2 segments in one row, a shorted dummy at each end
    r1 = iter(p.chain(len(R1_POSITIONS), "VR1", "VE2", "_r1", start="bottom"))
    r2 = iter(p.chain(R_SEGMENTS - len(R1_POSITIONS), "VR2", "VSSA", "_r2", start="top"))
    columns = [("VSSA", "VSSA")]
    groups = ["D"]
    for index in range(R_SEGMENTS):
        columns.append(next(r1) if index in R1_POSITIONS else next(r2))
        groups.append("R1" if index in R1_POSITIONS else "R2")
    columns.append(("VSSA", "VSSA"))
    groups.append("D")
    places = {}
    for index, group in enumerate(groups):
        places.setdefault(group, []).append((index * p.SEGMENT_PITCH + p.SEGMENT_WIDTH / 2.0, 0.0))
    check("R1 and R2 row", places, ["R1", "R2", "D"])

    # Pnp array, its matching asserted as it is drawn
    array, terminals = p.pnp_array(layout, PNP_ORDER, check)
    array_span = 5 * p.PNP_SIZE
    array_x = p.STRAP_OUTER + 0.6

    # Heights: bottom rail at 0, then the bottom channel, the row, the top channel
    bottom_tracks = 3
    row_y = r.TAP_HALF + r.TAP_CLEAR + r.channel_depth([0] * bottom_tracks)
    height = 2 * p.HEAD + p.SEGMENT_LENGTH
    row_x = array_x + array_span + p.STRAP_OUTER + 3.0
    row_cell, pins = p.res_row(layout, "gen_r1_r2_row", len(columns))
    p.place(cell, row_cell, row_x, row_y)
    array_y = row_y + (height - array_span) / 2.0
    p.place(cell, array, array_x, array_y)
    right = row_x + (len(columns) - 1) * p.SEGMENT_PITCH + p.SEGMENT_WIDTH
    block.far_x = right + r.EDGE
    for index, group in enumerate(groups):
        block.place(group, row_x + index * p.SEGMENT_PITCH + p.SEGMENT_WIDTH / 2.0, row_y + height / 2.0)

    # VE2 from the array's ring down to the bottom channel on a met1 jog
    _, ve2_x, ve2_y = terminals["VE2"][0]
    jog_x = array_x + ve2_x + 0.8
    jog_y = array_y + ve2_y
    d.wire(cell, "met2", array_x + ve2_x, jog_y, jog_x, jog_y, width=p.ARM)
    d.via(cell, jog_x, jog_y, "met1", "met2")

    # Channels and rails
    bottom, top = resistor_pins(row_x, row_y, pins, columns)
    bottom.append((jog_x, jog_y, "VE2"))
    top_y = row_y + height + r.channel_depth([0, 0]) + r.TAP_CLEAR + r.TAP_HALF
    span = (-0.4, right + 0.4)
    r.lanes(block, bottom, [unique(links(bottom)), ["VR1", "_r1_2"], ["VE2"]], row_y, -1, "VSSA", 0.0,
            span, local=["VE2"])
    r.lanes(block, top, [["VR2"] + unique(links(top)), ["_r1_1", "_r1_3"]], row_y + height, 1, "VSSA", top_y,
            span)
    for y in (0.0, top_y):
        r.rail(cell, "p", -r.RAIL_OVERHANG, right + r.RAIL_OVERHANG, y, block.far_x)
        block.rails.append(("VSSA", y))
        block.ties.append(y)

    # Array collector straps down and up to the rails
    for x in (0.0, array_span / 2.0, array_span):
        d.wire(cell, "met1", array_x + x, 0.0, array_x + x, array_y, width=1.0)
        d.wire(cell, "met1", array_x + x, array_y + array_span, array_x + x, top_y, width=1.0)

    # VE1 out to the spine side
    _, ve1_x, ve1_y = terminals["VE1"][0]
    d.wire(cell, "met2", block.exit_x, array_y + ve1_y, array_x + ve1_x, array_y + ve1_y, width=r.LANE_WIDTH)
    block.exits.append(("VE1", array_y + ve1_y))
    block.lane_at["VE2"] = (jog_x, jog_y, "met2")

    keep_out(block, array_x - 0.6, array_y - 0.6, array_x + array_span + 0.6, array_y + array_span + 0.6)
    keep_out(block, row_x - 0.3, row_y - 0.3, right + 0.3, row_y + height + 0.3)
    block.bottom = -r.TAP_HALF - 0.5
    block.top = top_y + r.TAP_HALF + 0.5
    return block


def mim_block(layout):
    """RZ beside the Miller capacitor, the hold capacitor beyond it.

    NZ runs from RZ's last segment to the Miller capacitor's bottom plate, and
    PG2 passes above RZ's heads to the spine, so no wire crosses a resistor body.
    """
    cell = layout.create_cell("gen_rz_mims")
    block = r.Block(cell, "nfet")
    columns = [("VSSA", "VSSA")] + p.chain(RZ_SEGMENTS, "VR2", "NZ", "_rz", start="top") + [("VSSA", "VSSA")]
    row_y = r.TAP_HALF + r.TAP_CLEAR + r.channel_depth([0])
    height = 2 * p.HEAD + p.SEGMENT_LENGTH
    row_cell, pins = p.res_row(layout, "gen_rz_row", len(columns))
    p.place(cell, row_cell, 0.0, row_y)
    right = (len(columns) - 1) * p.SEGMENT_PITCH + p.SEGMENT_WIDTH

    # Capacitors beside RZ, their exits meeting the lanes above RZ
    miller_x = right + 6.0
    meet_x = miller_x + p.MIM_EXIT
    block.far_x = meet_x
    lane_nz = row_y + height + r.LANE_FIRST
    lane_pg2 = lane_nz + 2 * r.LANE_PITCH
    width, length = MIM_MILLER
    miller_y = 0.0
    miller, miller_pins = p.mim(layout, "gen_mim_miller", width, length,
                                bottom=[("left", lane_nz - miller_y)],
                                top=[("left", length), ("right", length / 2.0)])
    p.place(cell, miller, miller_x, miller_y)
    hold_w, hold_l = MIM_HOLD
    hold_x = miller_x + width - 2 * p.MIM_EXIT
    (_, _, miller_left_y), (_, _, miller_right_y) = miller_pins["top"]
    hold, hold_pins = p.mim(layout, "gen_mim_hold", hold_w, hold_l,
                            bottom=[("left", miller_right_y)], top=[("right", hold_l / 2.0)])
    p.place(cell, hold, hold_x, miller_y)

    # RZ lanes and rails
    bottom, top = resistor_pins(0.0, row_y, pins, columns)
    top_y = row_y + height + r.channel_depth([0, 0, 0]) + r.TAP_CLEAR + r.TAP_HALF
    span = (-0.4, right + 0.4)
    r.lanes(block, bottom, [unique(links(bottom))], row_y, -1, "VSSA", 0.0, span)
    r.lanes(block, top, [["VR2", "NZ"] + unique(links(top)), ["VSSA"], ["PG2"]], row_y + height, 1, "VSSA",
            top_y, span, far=["NZ"], through=["PG2"])
    block.far = []

    # Miller plates to the lanes: NZ straight across, PG2 down from the top row
    d.via(cell, meet_x, lane_nz, "met2", "met3")
    d.wire(cell, "met3", meet_x, miller_y + miller_left_y, meet_x, lane_pg2, width=p.MIM_WIRE)
    d.via(cell, meet_x, lane_pg2, "met2", "met3")

    # Hold capacitor's top plate down to met1, to the VDDA ring
    _, end_x, end_y = hold_pins["top"][0]
    vdda_x = hold_x + end_x
    d.via(cell, vdda_x, miller_y + end_y, "met1", "met3")
    block.far_x = vdda_x
    block.rails.append(("VDDA", miller_y + end_y))

    # RZ's rails, under the capacitors' plates to the far side
    for y in (0.0, top_y):
        r.rail(cell, "p", -r.RAIL_OVERHANG, right + r.RAIL_OVERHANG, y, block.far_x)
        block.rails.append(("VSSA", y))
        block.ties.append(y)
    block.bottom = min(-r.TAP_HALF - 0.5, miller_y - p.MIM_M3_ENC)
    block.top = max(top_y + r.TAP_HALF + 0.5, miller_y + length + p.MIM_M3_ENC)
    return block


# Floorplan

class Placed:
    def __init__(self, block, dx, dy, mirrored):
        self.block, self.dx, self.dy, self.mirrored = block, dx, dy, mirrored

    def x(self, x):
        return self.dx - x if self.mirrored else self.dx + x

    def y(self, y):
        return self.dy + y


def draw(layout):
    top = layout.create_cell(NAME)

    # Blocks, each side from the bottom up
    left = [source_block(layout), output_block(layout)]
    lower = [nb_block(layout), bias_block(layout)]
    middle = [fold_block(layout), mirror_block(layout), pair_block(layout, CLAMP_A), pnp_resistor_block(layout),
              pair_block(layout, CLAMP_B), load_block(layout, CLAMP_B)]
    upper = [r2_source_block(layout), mim_block(layout)]

    # Spine slots
    slot_x = {}
    vssa_slots = []
    for index, nets in enumerate(SPINE):
        for net in nets:
            if net == "VSSA":
                vssa_slots.append(index * TRUNK_PITCH)
            elif net in slot_x:
                raise RuntimeError(f"{net} has two spine slots")
            else:
                slot_x[net] = index * TRUNK_PITCH
    spine_left = -SPINE_CLEAR
    spine_right = (len(SPINE) - 1) * TRUNK_PITCH + SPINE_CLEAR

    # Stack both sides from the bottom. A lane from the right that runs to a
    # slot of the source column's nets must not meet the column's own lanes,
    # so check_crossings below stops the build if a change of height makes two
    # of them touch.
    placed = []

    column_far = min(spine_left + block.exit_x - block.far_x for block in left)

    def stack(blocks, y, side):
        for block in blocks:
            if side == "right":
                spot = Placed(block, spine_right - block.exit_x, y - block.bottom, False)
            else:
                # Flush with the column's far side, so that IPTAT and IREF are short
                spot = Placed(block, column_far + block.far_x, y - block.bottom, True)
            placed.append(spot)
            y = spot.y(block.top) + BLOCK_GAP
        return y

    y = stack(lower, 0.0, "right")
    stack(left, 0.0, "left")
    y = stack(middle, y, "right")
    y = stack(upper, y, "right")
    for spot in placed:
        trans = db.Trans(db.Trans.M90 if spot.mirrored else db.Trans.R0, d.nm(spot.dx), d.nm(spot.dy))
        top.insert(db.CellInstArray(spot.block.cell.cell_index(), trans))

    # Lanes out to the spine
    reach = {}
    crossings = []

    def lane(net, x, y, slot, vias):
        d.wire(top, "met2", x, y, slot, y, width=r.LANE_WIDTH)
        crossings.append((y, min(x, slot), max(x, slot), net))
        for via_x in vias:
            d.via(top, via_x, y, "met1", "met2")
            reach.setdefault((via_x, net), []).append(y)

    for spot in placed:
        block = spot.block
        start = spot.x(block.exit_x)
        for net, y in block.exits:
            if net == "VSSA":
                lane(net, start, spot.y(y), min(vssa_slots), vssa_slots)
            elif net not in slot_x:
                raise RuntimeError(f"{net} leaves {block.cell.name} but has no spine slot")
            else:
                lane(net, start, spot.y(y), slot_x[net], [slot_x[net]])
        for y in block.ties:
            rail_x = spot.x(-r.RAIL_OVERHANG + 0.25)
            d.via(top, rail_x, spot.y(y), "met1", "met2")
            lane("VSSA", rail_x, spot.y(y), min(vssa_slots), vssa_slots)
    check_crossings(crossings)

    # Rings around everything drawn so far
    box = top.dbbox()
    rings = frame.Rings(top, box.left, box.bottom, box.right, box.top)

    # Rails out to the rings
    for spot in placed:
        block = spot.block
        side = "left" if spot.mirrored else "right"
        for net, y in block.rails:
            rings.strap(net, side, spot.y(y), spot.x(block.far_x), r.RAIL_WIDTH)
        for net, y in block.far:
            port = net if net in PORTS and net not in r.SUPPLIES else None
            rings.cross(net, side, spot.y(y), spot.x(block.far_x), r.LANE_WIDTH, port=port, pin_width=PIN_WIDTH)

    # Trunks, the two bottom ports carried down across the rings
    pin_start = rings.inner("VDDA", "bottom") + 0.6
    for net in ("PG", "NB"):
        slot = slot_x[net]
        reach[(slot, net)].append(pin_start)
        d.via(top, slot, pin_start, "met1", "met2")
        rings.cross(net, "bottom", slot, pin_start, TRUNK_WIDTH, port=net, pin_width=PIN_WIDTH)
    spans = {}
    for (x, net), ys in reach.items():
        low, high = min(ys), max(ys)
        for other, (other_low, other_high) in spans.get(x, {}).items():
            if other != net and low < other_high + 1.0 and other_low < high + 1.0:
                raise RuntimeError(f"trunks of {net} and {other} overlap in one slot")
        spans.setdefault(x, {})[net] = (low, high)
        d.wire(top, "met1", x, low, x, high, width=TRUNK_WIDTH)
        if net in PROBED:
            text(top, "met1", PROBED[net], x, high)

    # Labels of inner nets that stay inside a block
    for spot in placed:
        for net, (x, y, layer) in spot.block.lane_at.items():
            if net in PROBED and net not in slot_x:
                text(top, layer, PROBED[net], spot.x(x), spot.y(y))

    # Supply ports under the source column, on the edge that faces the start-up
    column = [spot for spot in placed if spot.mirrored]
    supply_x = min(spot.x(spot.block.far_x) for spot in column) + 10.0
    for net, x in (("VSSA", supply_x), ("VDDA", supply_x + 8.0)):
        rings.cross(net, "bottom", x, rings.centre(net, "bottom"), SUPPLY_PIN, port=net)

    # Fill keep-out over the matched devices
    boxes = []
    for spot in placed:
        for x0, y0, x1, y1 in spot.block.keepouts:
            boxes.append((spot.x(x0), spot.y(y0), spot.x(x1), spot.y(y1)))
    r.fill_block(top, [(min(x0, x1), y0, max(x0, x1), y1) for x0, y0, x1, y1 in boxes])

    rings.draw()
    return top


def text(cell, layer, name, x, y):
    number, _ = d.LAYERS[layer]
    cell.shapes(cell.layout().layer(number, d.TEXT_DATATYPE)).insert(db.Text(name, db.Trans(db.Point(d.nm(x), d.nm(y)))))


def check_crossings(crossings):
    """Raise where two lanes of different nets in the spine would touch on met2."""
    crossings.sort()
    for index, (y, low, high, net) in enumerate(crossings):
        for other_y, other_low, other_high, other in crossings[index + 1:]:
            if other_y - y >= r.LANE_WIDTH + 0.14:
                break
            if other != net and other_low < high + 0.5 and low < other_high + 0.5:
                raise RuntimeError(f"spine lanes of {net} and {other} meet at y = {y:.2f}")
