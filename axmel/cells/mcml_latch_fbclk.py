"""mcml_latch_fbclk: MCML D latch with a cross-coupled feedback pair at the clock switches"""

import klayout.db as db

from axmel import draw
from axmel.cells import mcml_latch, mos

NAME = "mcml_latch_fbclk"
WIDTH = mcml_latch.WIDTH

# The pair stands turned a quarter in the gap between the sample and hold pairs: the lower device (drain ns) is
# gated from the hold split bar right under it, the upper one (drain nh) is gated from ns. Their sources meet
# in the middle and reach the tail bar on Metal3. Bottom of each active area, in um:
LOWER_Y = 8.00
UPPER_Y = 9.30
POLY_STUB = 0.13
POLY_PAD = 0.30


def turned(cell, device, x_middle, y):
    """Place a one-finger nmos turned a quarter left, centred on x_middle with its active area's bottom at y. Gives
    the active box and the y of the bottom and top source/drain metal and of the gate (y0, y1)."""
    width, length = device.size("w"), device.size("l")
    if device.count("ng") != 1:
        raise ValueError(f"{device.name}: the feedback pair is drawn as one finger")
    pcell = draw.device("nmos", w=f"{width:g}u", l=f"{length:g}u", ng=1)
    active = max(draw.shapes_of(pcell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    metals = draw.shapes_of(pcell, "Metal1")
    gate = draw.shapes_of(pcell, "GatPoly")[0]
    # Turned a quarter left, the PCell's (x, y) lands at (-y, x)
    dx = x_middle + (active[1] + active[3]) / 2
    dy = y - active[0]
    cell.kdb_cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.R90, draw.um(dx), draw.um(dy))))
    box = (dx - active[3], y, dx - active[1], y + active[2] - active[0])
    strips = sorted(((m[0] + dy), (m[2] + dy)) for m in metals)
    return box, strips[0], strips[-1], (gate[0] + dy, gate[2] + dy)


def feedback(cell, netlist, data_bar, hold_bar):
    lower, upper = netlist.device("XMFB0"), netlist.device("XMFB1")
    left_active = data_bar.strips[-1] + 0.15
    right_active = hold_bar.x
    middle = round((left_active + right_active) / 2, 3)
    split = mcml_latch.SPLIT_BAR
    split_middle = sum(split) / 2

    # Place the pair
    low_box, low_bottom, low_top, low_gate = turned(cell, lower, middle, LOWER_Y)
    up_box, up_bottom, up_top, up_gate = turned(cell, upper, middle, UPPER_Y)
    left, right = low_box[0], low_box[2]

    # Lower drain to the ns split bar
    draw.box(cell, "Metal1", left - 0.15, split[0], left + 0.15, low_bottom[1])

    # Lower gate: a stub down the right side to a contact on the nh split bar
    stub = right + 0.07
    pad_y = (split[1] - 0.09, split[1] + 0.21)
    draw.box(cell, "GatPoly", stub, pad_y[0], stub + POLY_STUB, low_gate[1])
    draw.box(cell, "GatPoly", stub + POLY_STUB - POLY_PAD, pad_y[0], stub + POLY_STUB, pad_y[1])
    contact_x = stub + POLY_STUB - POLY_PAD / 2
    contact_y = sum(pad_y) / 2
    draw.square(cell, "Cont", contact_x, contact_y, mos.CONT)
    draw.box(cell, "Metal1", contact_x - mos.CONT / 2, split[0], contact_x + mos.CONT / 2, pad_y[1])

    # Sources: a Metal1 bar between the two, then Metal3 down to the tail bar
    draw.box(cell, "Metal1", left, low_top[0], right, up_bottom[1])
    source_y = (low_top[1] + up_bottom[0]) / 2
    draw.square(cell, "Via1", middle, source_y)
    draw.box(cell, "Metal2", middle - 0.105, source_y - 0.345, middle + 0.105, source_y + 0.345)
    draw.square(cell, "Via2", middle, source_y)
    tail_middle = sum(mcml_latch.TAIL_BAR) / 2
    draw.via(cell, middle, tail_middle, "Metal1", "Metal3", land=False)
    draw.box(cell, "Metal3", middle - 0.19, tail_middle, middle + 0.19, source_y + 0.19)

    # Upper gate: a stub up the left side to a contact above the device, joined to ns on Metal2
    stub = left - 0.07 - POLY_STUB
    gate_y = up_box[3] + 0.13
    draw.box(cell, "GatPoly", stub, up_gate[0], stub + POLY_STUB, gate_y + POLY_PAD)
    draw.box(cell, "GatPoly", stub - 0.02, gate_y, stub - 0.02 + POLY_PAD, gate_y + POLY_PAD)
    contact_x = stub - 0.02 + POLY_PAD / 2
    contact_y = gate_y + POLY_PAD / 2
    draw.square(cell, "Cont", contact_x, contact_y, mos.CONT)
    # Reach up over Metal1's least area
    draw.box(cell, "Metal1", contact_x - 0.105, contact_y - 0.145, contact_x + 0.105, contact_y + 0.285)
    draw.square(cell, "Via1", contact_x, contact_y)
    column = middle - 0.105 - 0.245 - 0.1
    draw.square(cell, "Via1", column, split_middle)
    jog = source_y + 0.345 + 0.21
    draw.box(cell, "Metal2", column - 0.1, split[0], column + 0.1, jog + 0.2)
    draw.box(cell, "Metal2", column - 0.1, jog, contact_x + 0.105, jog + 0.2)
    draw.box(cell, "Metal2", contact_x - 0.105, jog, contact_x + 0.105, contact_y + 0.145)

    # Upper drain to the nh split bar on Metal2
    drain_x = right - 0.05
    drain_y = sum(up_top) / 2
    draw.box(cell, "Metal1", drain_x - 0.105, drain_y - 0.145, drain_x + 0.105, drain_y + 0.145)
    draw.square(cell, "Via1", drain_x, drain_y)
    column = middle + 0.105 + 0.245 + 0.1
    draw.box(cell, "Metal2", drain_x - 0.105, drain_y - 0.145, column + 0.1, drain_y + 0.145)
    draw.box(cell, "Metal2", column - 0.1, split[0], column + 0.1, drain_y + 0.145)
    draw.square(cell, "Via1", column, split_middle)


def build(drawn=None):
    return mcml_latch.draw_latch(NAME, feedback=feedback)
