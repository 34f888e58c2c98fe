"""mcml_latch: conventional MCML D latch"""

import klayout.db as db

from axmel import cdl, draw, template
from axmel.cells import mos

NAME = "mcml_latch"
WIDTH = template.SLICE_WIDTH

# Rows, as the y of each active area's bottom edge. Gate contacts sit 0.33 um under it, so the data and clock
# rows put their gate pins on Metal3 tracks, and the tail's gate vias land on the VBN rail.
TAIL_Y = 1.98
CLOCK_Y = 5.16
PAIR_Y = 8.52
# Metal1 bars that join the strips between rows (y0, y1)
TAIL_BAR = (4.16, 4.46)
SPLIT_BAR = (7.34, 7.64)
# The split latch's hold tail drains change to Metal2 here, their pads 0.26 um above the VRB rail
HOLD_VIA_Y = 3.25
OUTPUT_BAR = (11.40, 11.70)
# Load resistors, lying along x: centre y of each body
LOAD_QB_Y = 12.15
LOAD_Q_Y = 13.50
QB_LINE = (12.05, 12.25)
LEFT = 0.25
GAP = 0.32
# Room between the sample and hold pairs for mcml_latch_fbclk's feedback pair
FEEDBACK_GAP = 1.0
# The pair row reaches the NWell band's height, so it keeps NW.d from a neighbour's NWell
PAIR_LEFT = template.NWELL_SIDE_KEEP


def resistor(cell, device, right_head_x, centre_y):
    """Place an rppd along x with its first head on the right; gives the centres of (right, left) heads."""
    width, length = device.size("w"), device.size("l")
    pcell = draw.device("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
    heads = draw.shapes_of(pcell, "Metal1")
    low, high = heads[0], heads[-1]
    # Turned a quarter left, the PCell's y runs to -x
    dx = right_head_x + (low[1] + low[3]) / 2
    dy = centre_y - width / 2
    cell.kdb_cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.R90, draw.um(dx), draw.um(dy))))
    return (right_head_x, centre_y), (dx - (high[1] + high[3]) / 2, centre_y)


def build(drawn=None):
    return draw_latch(NAME)


def tail_device(netlist):
    """The tail row as one device. A split latch draws its two tails as fingers of one row, so the row holds
    their sum."""
    if "XMTAIL" in netlist.devices:
        return netlist.device("XMTAIL"), 0
    sample, hold = netlist.device("XMTAIL0"), netlist.device("XMTAIL1")
    if sample.size("l") != hold.size("l"):
        raise ValueError(f"{netlist.name}: the tails differ in l")
    # Each drain strip serves two fingers, so the hold tail takes whole strips
    if hold.count("ng") % 2:
        raise ValueError(f"{netlist.name}: the hold tail has an odd finger count")
    values = dict(sample.values)
    values["w"] = sample.values["w"] + hold.values["w"]
    values["ng"] = sample.count("ng") + hold.count("ng")
    if abs(values["w"] / values["ng"] - hold.values["w"] / hold.count("ng")) > 1e-12:
        raise ValueError(f"{netlist.name}: the two tails have unequal fingers")
    return cdl.Device("XMTAIL", sample.nodes, sample.model, values), hold.count("ng")


def draw_latch(name, feedback=None):
    """Draw a latch of the conventional plan. The split latch's hold tail takes the last fingers of the tail
    row, and feedback, when given, draws the fbclk latch's cross-coupled pair."""
    netlist = cdl.schematic(name)
    cell = draw.new_cell(name)
    draw.outline(cell, WIDTH)
    draw.rails(cell, WIDTH, bias_pins=("VBN",))
    right = WIDTH - LEFT

    # Place the devices
    # The tail lies to the right, so the split latch's hold tail drains lie under the nh split bar. The hold
    # pairs take the right side of the pair row, and the sample pairs end FEEDBACK_GAP left of them.
    tail_row, hold_fingers = tail_device(netlist)
    tail = mos.place(cell, tail_row, right - mos.footprint(tail_row), TAIL_Y)
    clock = mos.place(cell, netlist.device("XMCLK0"), LEFT, CLOCK_Y)
    clock_bar = mos.place(cell, netlist.device("XMCLK1"), right - mos.footprint(netlist.device("XMCLK1")), CLOCK_Y)
    pair = mos.footprint(netlist.device("XMDATA0"))
    hold_pair = mos.footprint(netlist.device("XMHOLD0"))
    hold = mos.place(cell, netlist.device("XMHOLD0"), WIDTH - PAIR_LEFT - hold_pair, PAIR_Y)
    hold_bar = mos.place(cell, netlist.device("XMHOLD1"), hold.x - GAP - hold_pair, PAIR_Y)
    data_bar = mos.place(cell, netlist.device("XMDATA1"), hold_bar.x - FEEDBACK_GAP - pair, PAIR_Y)
    data = mos.place(cell, netlist.device("XMDATA0"), data_bar.x - GAP - pair, PAIR_Y)
    devices = (tail, clock, clock_bar, data, data_bar, hold, hold_bar)
    for device in devices:
        mos.strap(cell, device)
    if tail.x < LEFT - 1e-6 or data.x < PAIR_LEFT - 1e-6 or clock.strips[-1] + 0.15 + GAP > clock_bar.strips[0] - 0.15:
        raise ValueError(f"{name}: the devices do not fit a {WIDTH:g} um slice")
    # The two split bars part under the middle of the feedback gap
    middle = (data_bar.x + pair + hold_bar.x) / 2
    split_ends = {"ns": (clock.x, middle - 0.05), "nh": (middle + 0.17, clock_bar.strips[-1] + 0.15)}

    # Tail: sources to VSS, gate to the VBN rail, drains to the tail bar
    mos.run_down(cell, tail, tail.even(), template.VSS_RAIL[1] - 0.1)
    for x in tail.odd()[::2]:
        mos.gate_pad(cell, tail, x, top="Metal2")
    drains = tail.odd()
    sample_drains, hold_drains = drains[:len(drains) - hold_fingers // 2], drains[len(drains) - hold_fingers // 2:]
    mos.run_up(cell, tail, sample_drains, TAIL_BAR[1])
    draw.box(cell, "Metal1", LEFT, TAIL_BAR[0], right, TAIL_BAR[1])

    # Clock switches: sources to the tail bar, drains to the split bars
    for switch, (x0, x1) in zip((clock, clock_bar), split_ends.values()):
        mos.run_down(cell, switch, switch.even(), TAIL_BAR[0] + 0.1)
        mos.run_up(cell, switch, switch.odd(), SPLIT_BAR[1])
        draw.box(cell, "Metal1", x0, SPLIT_BAR[0], x1, SPLIT_BAR[1])
    clock_pin = mos.gate_pad(cell, clock, clock.odd()[1], top="Metal3")
    clock_bar_pin = mos.gate_pad(cell, clock_bar, clock_bar.odd()[0], top="Metal3")

    # Hold tail: its drains up on Metal1 past the VRB rail, then to the hold split bar on Metal2, over the tail
    # bar and the clock row. A via on the rail would join nh to VRB, and so to every cell of the row.
    split_middle = sum(SPLIT_BAR) / 2
    mos.run_up(cell, tail, hold_drains, HOLD_VIA_Y + draw.PAD / 2)
    for x in hold_drains:
        if abs(x - clock_bar_pin[0]) < draw.PAD + 0.21:
            raise ValueError(f"{name}: a hold tail drain lies under the CKB pad")
        draw.via(cell, x, HOLD_VIA_Y, "Metal1", "Metal2")
        draw.box(cell, "Metal2", x - 0.1, HOLD_VIA_Y, x + 0.1, split_middle)
        draw.via(cell, x, split_middle, "Metal1", "Metal2", land=False)

    # Sample and hold pairs: sources to their split bar, drains to the output bars
    for device in (data, data_bar, hold, hold_bar):
        mos.run_down(cell, device, device.even(), SPLIT_BAR[0] + 0.1)
        mos.run_up(cell, device, device.odd(), OUTPUT_BAR[1])
    draw.box(cell, "Metal1", data.x, OUTPUT_BAR[0], data.strips[-1] + 0.15, OUTPUT_BAR[1])
    draw.box(cell, "Metal1", data_bar.x, OUTPUT_BAR[0], hold_bar.strips[-1] + 0.15, OUTPUT_BAR[1])
    draw.box(cell, "Metal1", hold.x, OUTPUT_BAR[0], hold.strips[-1] + 0.15, OUTPUT_BAR[1])
    data_pin = mos.gate_pad(cell, data, data.odd()[0], top="Metal3")
    data_bar_pin = mos.gate_pad(cell, data_bar, data_bar.odd()[0], top="Metal3")
    hold_gate = mos.gate_pad(cell, hold, hold.odd()[0], top="Metal3")
    hold_bar_gate = mos.gate_pad(cell, hold_bar, hold_bar.odd()[0], top="Metal3")

    # Loads: each left head to VDD, each right head to its output
    bar_middle = sum(OUTPUT_BAR) / 2
    q_x = hold_bar.strips[-1] - 0.15
    (qb_head, qb_supply) = resistor(cell, netlist.device("XRLOAD1"), hold_bar_gate[0] - 0.27, LOAD_QB_Y)
    (q_head, q_supply) = resistor(cell, netlist.device("XRLOAD0"), q_x, LOAD_Q_Y)
    for x, y in (qb_supply, q_supply):
        draw.box(cell, "Metal1", x - 0.15, y, x + 0.15, template.VDD_RAIL[0] + 0.1)

    # QB: both QB bars, the QB load and the hold pair's gate, on a Metal2 line over the loads
    qb_left, qb_right = data.odd()[0], hold.odd()[0] + 0.5
    draw.box(cell, "Metal2", qb_left - 0.19, QB_LINE[0], qb_right + 0.19, QB_LINE[1])
    for x in (qb_left, qb_right):
        draw.via(cell, x, bar_middle, "Metal1", "Metal2", land=False)
        draw.box(cell, "Metal2", x - 0.19, bar_middle, x + 0.19, QB_LINE[1])
    draw.via(cell, qb_head[0], qb_head[1], "Metal1", "Metal2")
    draw.via(cell, hold_bar_gate[0], sum(QB_LINE) / 2, "Metal2", "Metal3")
    draw.box(cell, "Metal3", hold_bar_gate[0] - 0.1, hold_bar_gate[1], hold_bar_gate[0] + 0.1, sum(QB_LINE) / 2)

    # Q: the Q bar, the Q load and the hold pair's other gate, on Metal3
    draw.via(cell, q_x, bar_middle, "Metal1", "Metal3", land=False)
    draw.via(cell, q_head[0], q_head[1], "Metal1", "Metal3")
    q_track = template.pin_tracks()[-1]
    draw.box(cell, "Metal3", q_x - 0.1, q_track, q_x + 0.1, q_head[1])
    draw.box(cell, "Metal3", hold_gate[0] - 0.1, hold_gate[1], hold_gate[0] + 0.1, q_track)

    # Pins on Metal3 tracks
    half = template.PIN_MIN_LENGTH / 2
    pin_half = template.PIN_WIDTH / 2
    for name, (x, y) in (("CK", clock_pin), ("CKB", clock_bar_pin), ("D", data_pin), ("DB", data_bar_pin)):
        draw.pin(cell, name, "Metal3", x - half, y - pin_half, x + half, y + pin_half)
    draw.pin(cell, "Q", "Metal3", q_x - 0.13, q_track - pin_half, hold_gate[0] + 0.13, q_track + pin_half)
    qb_track = template.pin_tracks()[-2]
    x = hold_bar_gate[0]
    draw.pin(cell, "QB", "Metal3", x - half, qb_track - pin_half, x + half, qb_track + pin_half)

    if feedback:
        feedback(cell, netlist, data_bar, hold_bar)
    return cell

