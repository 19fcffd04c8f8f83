# Nevtik start-up cell

import devices as d
import frame

NAME = "nevtik_startup"

# pull-up rows
PULLUP_W = 1.0
PULLUP_L = 20.0
ROW_PITCH = 2.0
ROWS = 5

# sense and injector
SENSE_W, SENSE_L = 2.0, 2.0
INJECT_W, INJECT_L = 1.0, 8.0
SENSE_X, INJECT_X = 14.0, 1.0

# pins on the top edge, which faces the generator
PIN_WIDTH = 1.0
SUPPLY_PIN = 3.0
VSSA_PIN_X, VDDA_PIN_X = 6.5, 11.0


def draw(layout):
    cell = layout.create_cell(NAME)

    # Five pull-up rows in one n-well, snaking from VDDA to KICK
    rows = [d.mos(cell, "pfet_01v8", PULLUP_W, PULLUP_L, 0.0, ROW_PITCH * row, gate="top", well=False)
            for row in range(ROWS)]
    row_right = rows[0].diff[2]
    row_top = rows[-1].diff[3]
    well_top = row_top + 1.0
    d.box(cell, "nwell", -1.45, -0.6, row_right + 1.45, well_top)

    # Row links on met2, alternating sides
    for row in range(ROWS - 1):
        side = 1 if row % 2 == 0 else 0
        x = rows[row].column_x(side)
        y_low = _column_y(rows[row])
        y_high = _column_y(rows[row + 1])
        d.via(cell, x, y_low, "met1", "met2")
        d.via(cell, x, y_high, "met1", "met2")
        d.wire(cell, "met2", x, y_low, x, y_high)

    # N-well ties on both ends, within reach of every pull-up
    left_tap = d.tap(cell, "n", -1.2, 0.0, -0.79, row_top, well=False)
    right_tap = d.tap(cell, "n", row_right + 0.79, 0.0, row_right + 1.2, row_top, well=False)
    first = rows[0]
    d.wire(cell, "met1", left_tap[0] + 0.13, _column_y(first), first.column_x(0), _column_y(first))

    # VSSA tap above the well
    tap_y = well_top + 0.8
    vssa = d.tap(cell, "p", -1.2, tap_y, row_right + 1.2, tap_y + 0.41)
    rail_y = (vssa[1] + vssa[3]) / 2

    # Sense and injector above the tap, gates on top
    nmos_y = tap_y + 1.0
    sense = d.mos(cell, "nfet_01v8", SENSE_W, SENSE_L, SENSE_X, nmos_y, gate="top")
    inject = d.mos(cell, "nfet_01v8", INJECT_W, INJECT_L, INJECT_X, nmos_y, gate="top")

    # Sources down to the tap: the sense's left column and the injector's right one
    for device, source in ((sense, 0), (inject, 1)):
        x = device.column_x(source)
        d.wire(cell, "met1", x, rail_y, x, device.sd[source][1] + 0.13)

    # Pull-up gates to VSSA through one spine
    spine_x = 5.8
    gate_low = (rows[0].gate["top"][1] + rows[0].gate["top"][3]) / 2
    d.wire(cell, "met1", spine_x, gate_low, spine_x, rail_y)

    # KICK on met2 from the last row, along the tap, to the sense drain and the injector gate
    last = rows[-1]
    kick_x = last.column_x(1)
    drain_x = sense.column_x(1)
    gate_x = inject.gate["top"][2] - 0.3
    gate_y = (inject.gate["top"][1] + inject.gate["top"][3]) / 2
    d.via(cell, kick_x, _column_y(last), "met1", "met2")
    d.wire(cell, "met2", kick_x, _column_y(last), kick_x, rail_y)
    d.wire(cell, "met2", gate_x, rail_y, kick_x, rail_y)
    d.wire(cell, "met2", drain_x, rail_y, drain_x, _column_y(sense))
    d.via(cell, drain_x, _column_y(sense), "met1", "met2")
    d.wire(cell, "met2", gate_x, rail_y, gate_x, gate_y)
    d.via(cell, gate_x, gate_y, "met1", "met2")

    # Rings around the cell
    box = cell.dbbox()
    rings = frame.Rings(cell, box.left, box.bottom, box.right, box.top)

    # Taps strapped to the rings on met1
    for tap_box, side in ((left_tap, "left"), (right_tap, "right")):
        x = tap_box[0] if side == "left" else tap_box[2]
        for y in (_column_y(rows[1]), _column_y(rows[3])):
            rings.strap("VDDA", side, y, x - 0.13 if side == "left" else x + 0.13, 0.5)
    for side, x in (("left", vssa[0] + 0.13), ("right", vssa[2] - 0.13)):
        rings.strap("VSSA", side, rail_y, x, 0.5)

    # Ports across the rings to the top edge
    pg_x = inject.column_x(0)
    d.via(cell, pg_x, _column_y(inject), "met1", "met2")
    rings.cross("PG", "top", pg_x, _column_y(inject), 0.26, port="PG", pin_width=PIN_WIDTH)
    nb_x = (sense.gate["top"][0] + sense.gate["top"][2]) / 2
    nb_y = (sense.gate["top"][1] + sense.gate["top"][3]) / 2
    d.via(cell, nb_x, nb_y, "met1", "met2")
    rings.cross("NB", "top", nb_x, nb_y, 0.26, port="NB", pin_width=PIN_WIDTH)
    for net, x in (("VSSA", VSSA_PIN_X), ("VDDA", VDDA_PIN_X)):
        rings.cross(net, "top", x, rings.centre(net, "top"), SUPPLY_PIN, port=net)

    rings.draw()
    return cell


def _column_y(device):
    """Middle of a device's diffusion, where its column vias land."""
    return (device.diff[1] + device.diff[3]) / 2
