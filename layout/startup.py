# Nevtik start-up cell

import devices as d

NAME = "nevtik_startup"

# pull-up rows
PULLUP_W = 1.0
PULLUP_L = 20.0
ROW_PITCH = 2.0
ROWS = 5

# sense and injector
SENSE_W, SENSE_L = 2.0, 2.0
INJECT_W, INJECT_L = 1.0, 8.0
NMOS_BOTTOM = -4.0


def draw(layout):
    cell = layout.create_cell(NAME)

    # Five pull-up rows in one n-well, snaking from VDDA to KICK
    rows = [d.mos(cell, "pfet_01v8", PULLUP_W, PULLUP_L, 0.0, ROW_PITCH * row, gate="top", well=False)
            for row in range(ROWS)]
    row_right = rows[0].diff[2]
    row_top = rows[-1].diff[3]
    d.box(cell, "nwell", -1.45, -0.6, row_right + 1.45, row_top + 1.8)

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

    # VDDA rail above the rows
    rail_y = row_top + 1.2
    vdda = d.wire(cell, "met1", left_tap[0] + 0.13, rail_y, right_tap[2] - 0.13, rail_y, 0.5)
    for tap_box in (left_tap, right_tap):
        x = (tap_box[0] + tap_box[2]) / 2
        d.wire(cell, "met1", x, tap_box[1] + 0.13, x, rail_y)
    first = rows[0]
    d.wire(cell, "met1", left_tap[0] + 0.13, _column_y(first), first.column_x(0), _column_y(first))

    # Sense and injector below the well, gates on top
    sense = d.mos(cell, "nfet_01v8", SENSE_W, SENSE_L, 2.0, NMOS_BOTTOM, gate="top")
    inject = d.mos(cell, "nfet_01v8", INJECT_W, INJECT_L, 7.0, NMOS_BOTTOM, gate="top")

    # VSSA rail on a substrate tap below the nfets
    tap_y = NMOS_BOTTOM - 2.5
    vssa = d.tap(cell, "p", -1.2, tap_y, row_right + 1.2, tap_y + 0.41)
    for device in (sense, inject):
        x = device.column_x(0)
        d.wire(cell, "met1", x, vssa[1] + 0.13, x, device.sd[0][3] - 0.13)

    # Pull-up gates to VSSA through one spine between the nfets
    spine_x = 5.8
    gate_low = (vssa[1] + vssa[3]) / 2
    gate_high = (rows[-1].gate["top"][1] + rows[-1].gate["top"][3]) / 2
    d.wire(cell, "met1", spine_x, gate_low, spine_x, gate_high)

    # KICK from the last row down the right side to the injector gate and the sense drain
    last = rows[-1]
    kick_x = row_right + 2.0
    kick_top = _column_y(last)
    kick_y = (inject.gate["top"][1] + inject.gate["top"][3]) / 2
    d.via(cell, last.column_x(1), kick_top, "met1", "met2")
    d.wire(cell, "met2", last.column_x(1), kick_top, kick_x, kick_top)
    d.wire(cell, "met2", kick_x, kick_top, kick_x, kick_y)
    d.wire(cell, "met2", sense.column_x(1), kick_y, kick_x, kick_y)
    d.via(cell, inject.gate["top"][2] - 0.3, kick_y, "met1", "met2")
    d.via(cell, sense.column_x(1), kick_y, "met1", "met2")

    # Ports
    d.label(cell, "met1", "VDDA", *vdda)
    d.label(cell, "met1", "VSSA", *vssa)
    d.label(cell, "met1", "PG", *inject.sd[1])
    d.label(cell, "met1", "NB", *sense.gate["top"])
    return cell


def _column_y(device):
    """Middle of a device's diffusion, where its column vias land."""
    return (device.diff[1] + device.diff[3]) / 2
