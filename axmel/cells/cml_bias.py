"""cml_bias: replica bias for VBN and VRB"""

from axmel import cdl, draw, template
from axmel.cells import mcml_latch, mos

NAME = "cml_bias"
WIDTH = 2 * template.SLICE_WIDTH

# Replica, in the left slice with the latch's tail, clock and pair devices and their gate pads. The tail bar sits
# lower than the latch's to leave room for the reference mirror's gate pads above it. The pair row sits lower too,
# so that its active area keeps NW.d from the NWell band, and its gate pad takes the outer drain strip, beside the
# split bar.
TAIL_BAR = (3.16, 3.46)
PAIR_X = 0.70
PAIR_Y = 8.04
OUTPUT_BAR = (10.63, 10.93)
LOAD_Y = 9.95
# Metal1 space and half a pad from the split bar's end to the centre of the pair's gate pad
PAIR_PAD_GAP = 0.18 + mos.PAD_HALF_WIDTH
LOAD_LEFT_HEAD = 3.90

# Amplifier devices beside the replica, lower-left corner of each active area (x, y). The diode sits in the tail's
# row, so that its gate pads land on the VBN rail as the tail's do.
MIRROR = (4.40, 4.32)
INPUT_VRB = (4.40, 7.20)
INPUT_REP = (4.40, 8.60)
DIODE = (7.90, mcml_latch.TAIL_Y)
CAPACITOR = (10.00, 1.25)
# PMOS in the NWell band, their active areas at least 0.31 um inside it (NW.c)
DRIVER = (0.40, 11.31)
MIRROR_PMOS_X = 7.15
MIRROR_PMOS_Y = (11.31, 12.94)
# The band's ntap1, 1 um wide for NBL.a, over the driver (x)
NTAP_X = 2.90
# Gate pads: the reference diode's on its outer drain strip, the others at these x
VRB_PAD_X = 8.00
REP_PAD_X = LOAD_LEFT_HEAD
DRIVER_PAD_X = 5.31
CAPACITOR_PAD_X = 11.00
# Divider: rows of rppd along x, left end of their pSD and centre y. Rows of equal length lie 0.86 um apart, where
# their pSD and EXTBlock abut and their SalBlock merges; other rows keep Sal.b.
DIVIDER_LEFT = 10.37
DIVIDER_ROWS = {"XRTOP0": 13.46, "XRTOP1": 12.60, "XRBOT0": 11.23, "XRBOT1": 9.89, "XRBOT2": 9.03, "XRBOT3": 8.17}
# The rppd PCell's pSD and EXTBlock reach this far past each end of its body, and each head's centre this far
RPPD_END = 0.61
RPPD_HEAD = 0.28
# Wires: the o1 line on Metal2 (x), the via stacks onto the VSS and VDD rails (y), the load's supply bend under the
# driver's gate strap (y0, y1), and the width of plain lines
O1_LINE = 9.70
VSS_DROP_Y = 0.50
RAIL_VIA_Y = 14.60
SUPPLY_BEND = (10.45, 10.75)
LINE = 0.20


def lying(cell, device, left, centre_y):
    """Place an rppd along x with its pSD starting at left; gives the centres of its (left, right) heads."""
    length = device.size("l")
    right, far = mcml_latch.resistor(cell, device, left + RPPD_END + length + RPPD_HEAD, centre_y)
    return far, right


def line(cell, metal, x0, y0, x1, y1, width=LINE):
    """A straight wire between two points on one axis."""
    half = width / 2
    draw.box(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def head_link(cell, a, b, side):
    """Join two resistor heads at the left (side 0) or right (side 1) ends of their rows on Metal1, along the
    outer head, clear of both bodies."""
    (inner, outer) = sorted((a, b), key=lambda head: head[0] if side else -head[0])
    draw.box(cell, "Metal1", outer[0] - 0.15, min(a[1], b[1]), outer[0] + 0.15, max(a[1], b[1]))
    draw.box(cell, "Metal1", min(inner[0], outer[0]) - 0.15, inner[1] - 0.23, max(inner[0], outer[0]) + 0.15,
             inner[1] + 0.23)


def build(drawn=None):
    netlist = cdl.schematic(NAME)
    cell = draw.new_cell(NAME)
    draw.outline(cell, WIDTH)
    draw.rails(cell, WIDTH, bias_pins=("VBN", "VRB"))
    vdd_low, vss_high = template.VDD_RAIL[0], template.VSS_RAIL[1]

    # Tie the NWell band under VDD
    low, high = template.NWELL_BAND
    draw.box(cell, "NWell", 0, low, WIDTH, high)
    tie_low, tie_high = template.NTAP_ROW
    draw.place(cell, draw.device("ntap1", w="1.0u", l=f"{tie_high - tie_low:.3f}u"), NTAP_X, tie_low)

    # Place the replica as mcml_latch places its devices
    left = mcml_latch.LEFT
    tail = mos.place(cell, netlist.device("XMTAIL"), left, mcml_latch.TAIL_Y)
    clock = mos.place(cell, netlist.device("XMCLK"), left, mcml_latch.CLOCK_Y)
    pair = mos.place(cell, netlist.device("XMDATA"), PAIR_X, PAIR_Y)
    for device in (tail, clock, pair):
        mos.strap(cell, device)
    if pair.top > low - 0.31:
        raise ValueError(f"{NAME}: the replica pair reaches {pair.top:g} um, within NW.d of the NWell band")

    mos.run_down(cell, tail, tail.even(), vss_high - 0.1)
    for x in tail.odd()[::2]:
        mos.gate_pad(cell, tail, x, top="Metal2")
    mos.run_up(cell, tail, tail.odd(), TAIL_BAR[1])
    draw.box(cell, "Metal1", left, TAIL_BAR[0], tail.odd()[-1] + 0.15, TAIL_BAR[1])

    split = mcml_latch.SPLIT_BAR
    split_end = clock.odd()[-1] + 0.09
    mos.run_down(cell, clock, clock.even(), TAIL_BAR[0] + 0.1)
    mos.run_up(cell, clock, clock.odd(), split[1])
    mos.run_down(cell, pair, pair.even(), split[0] + 0.1)
    draw.box(cell, "Metal1", pair.x, split[0], split_end, split[1])
    mos.run_up(cell, pair, pair.odd(), OUTPUT_BAR[1])

    # Tie the replica's gates to VDD on Metal3. The pair's gate pad lies past the split bar's end, on its strap
    # drawn out to it, because the pad reaches down beside the bar.
    clock_pad = mos.gate_pad(cell, clock, clock.odd()[1], top="Metal3")
    pair_pad_x = max(pair.odd()[1], split_end + PAIR_PAD_GAP)
    draw.box(cell, "GatPoly", pair.gates[-1][1] - 0.01, pair.y + mos.STRAP[0], pair_pad_x + 0.15,
             pair.y + mos.STRAP[1])
    pair_pad = mos.gate_pad(cell, pair, pair_pad_x, top="Metal3")
    line(cell, "Metal3", clock_pad[0], clock_pad[1], clock_pad[0], RAIL_VIA_Y, draw.PAD)
    line(cell, "Metal3", clock_pad[0], pair_pad[1], pair_pad[0], pair_pad[1], draw.PAD)
    draw.via(cell, clock_pad[0], RAIL_VIA_Y, "Metal1", "Metal3")

    # Load the replica: left head to the output bar, right head to VDD through the driver's last source strip
    rep_head, supply_head = lying(cell, netlist.device("XRLOAD"), LOAD_LEFT_HEAD - RPPD_END + RPPD_HEAD, LOAD_Y)
    draw.box(cell, "Metal1", pair.odd()[0] - 0.15, OUTPUT_BAR[0], rep_head[0] + 0.15, OUTPUT_BAR[1])
    draw.box(cell, "Metal1", rep_head[0] - 0.15, rep_head[1], rep_head[0] + 0.15, OUTPUT_BAR[1])

    # Driver: sources up to VDD, drains to a Metal2 bar and on Metal3 down to the VBN rail
    driver = mos.place_kind(cell, netlist.device("XMB"), *DRIVER)
    mos.strap(cell, driver)
    mos.run_up(cell, driver, driver.even(), vdd_low + 0.1)
    middle = driver.y + driver.finger / 2
    for x in driver.odd():
        draw.via(cell, x, middle, "Metal1", "Metal2")
    draw.box(cell, "Metal2", driver.odd()[0] - draw.PAD / 2, middle - draw.PAD / 2, driver.odd()[-1] + draw.PAD / 2,
             middle + draw.PAD / 2)
    vbn_x = driver.odd()[-1]
    vbn_rail = sum(template.VBN_RAIL) / 2
    draw.via(cell, vbn_x, middle, "Metal2", "Metal3", land=False)
    line(cell, "Metal3", vbn_x, middle, vbn_x, vbn_rail)
    draw.via(cell, vbn_x, vbn_rail, "Metal2", "Metal3")
    driver_pad = mos.gate_pad(cell, driver, DRIVER_PAD_X, top="Metal2")
    supply = driver.even()[-1]
    bend = SUPPLY_BEND
    draw.box(cell, "Metal1", supply_head[0] - 0.15, supply_head[1], supply_head[0] + 0.15, bend[1])
    draw.box(cell, "Metal1", supply - mos.STRIP_HALF, bend[0], supply_head[0] + 0.15, bend[1])
    draw.box(cell, "Metal1", supply - mos.STRIP_HALF, bend[0], supply + mos.STRIP_HALF, driver.y + 0.05)

    # Stack the PMOS mirror, XMPD under XMPO, their gates one poly
    lower = mos.place_kind(cell, netlist.device("XMPD"), MIRROR_PMOS_X, MIRROR_PMOS_Y[0])
    upper = mos.place_kind(cell, netlist.device("XMPO"), MIRROR_PMOS_X, MIRROR_PMOS_Y[1])
    if len(lower.gates) != 1 or len(upper.gates) != 1:
        raise ValueError(f"{NAME}: the PMOS mirror is drawn as one finger each")
    # Draw one pSD over both, because their own lie 0.03 um apart (pSD.b)
    right = lower.strips[-1] + lower.strips[0] - lower.x
    draw.box(cell, "pSD", lower.x - 0.18, lower.y - 0.3, right + 0.18, upper.top + 0.3)
    (g0, g1) = lower.gates[0]
    draw.box(cell, "GatPoly", g0, lower.top, g1, upper.y)
    # The poly arm runs out between the two active areas, clear of both, to a contact 0.38 um left of them
    arm = (lower.top + 0.12, upper.y - 0.21)
    contact_x = MIRROR_PMOS_X - 0.53
    draw.box(cell, "GatPoly", contact_x - 0.15, arm[0], g0 + 0.01, arm[1])
    contact_y = sum(arm) / 2
    draw.square(cell, "Cont", contact_x, contact_y, mos.CONT)
    draw.box(cell, "Metal1", contact_x - 0.13, contact_y - 0.13, lower.strips[0] + mos.STRIP_HALF, contact_y + 0.13)
    draw.box(cell, "Metal1", lower.strips[0] - mos.STRIP_HALF, lower.top - 0.05, lower.strips[0] + mos.STRIP_HALF,
             contact_y + 0.13)
    draw.box(cell, "Metal1", lower.strips[1] - mos.STRIP_HALF, lower.top - 0.05, lower.strips[1] + mos.STRIP_HALF,
             vdd_low + 0.1)
    o1_upper = (upper.strips[0], upper.y + upper.finger / 2)
    draw.via(cell, *o1_upper, "Metal1", "Metal2")
    nd_lower = (lower.strips[0], lower.y + lower.finger / 2)
    draw.via(cell, *nd_lower, "Metal1", "Metal3")

    # Draw XMREF and XMAT as one two-finger device about their common source
    ref, tail_mirror = netlist.device("XMREF"), netlist.device("XMAT")
    if (ref.size("w"), ref.size("l"), ref.count("ng")) != (tail_mirror.size("w"), tail_mirror.size("l"), 1):
        raise ValueError(f"{NAME}: XMREF and XMAT are drawn as one finger each of one size")
    both, finger = mos.variant("nmos", 2 * ref.size("w"), ref.size("l"), 2)
    mirror = mos.put(cell, "XMREF+XMAT", both, finger, 2, *MIRROR)
    mos.strap(cell, mirror)
    na_x, vss_x, iref_x = mirror.strips
    draw.box(cell, "GatPoly", mirror.gates[-1][1] - 0.01, mirror.y + mos.STRAP[0], iref_x + 0.15,
             mirror.y + mos.STRAP[1])
    iref = mos.gate_pad(cell, mirror, iref_x, top="Metal3")
    mos.run_down(cell, mirror, [iref_x], iref[1])
    source_y = mirror.y + mirror.finger / 2
    draw.via(cell, vss_x, source_y, "Metal1", "Metal3")
    line(cell, "Metal3", vss_x, source_y, vss_x, VSS_DROP_Y)
    draw.via(cell, vss_x, VSS_DROP_Y, "Metal1", "Metal3")

    # Join the input pair's sources to XMAT's drain, and take its gates to VRB and to the replica
    input_vrb = mos.place(cell, netlist.device("XMINV"), *INPUT_VRB)
    input_rep = mos.place(cell, netlist.device("XMINR"), *INPUT_REP)
    for device in (input_vrb, input_rep):
        mos.strap(cell, device)
    draw.box(cell, "Metal1", na_x - mos.STRIP_HALF, mirror.top - 0.05, na_x + mos.STRIP_HALF, input_rep.top - 0.05)
    vrb_pad = mos.gate_pad(cell, input_vrb, VRB_PAD_X, top="Metal2")
    vrb_rail = sum(template.VRB_RAIL) / 2
    line(cell, "Metal2", vrb_pad[0], vrb_pad[1], vrb_pad[0], vrb_rail)
    draw.box(cell, "GatPoly", REP_PAD_X - 0.15, input_rep.y + mos.STRAP[0], input_rep.gates[0][0] + 0.01,
             input_rep.y + mos.STRAP[1])
    rep_pad = mos.gate_pad(cell, input_rep, REP_PAD_X, top="Metal2")
    draw.via(cell, *rep_head, "Metal1", "Metal2")
    line(cell, "Metal2", rep_pad[0], rep_pad[1], rep_head[0], rep_head[1])

    # Join XMINV's drain to XMPD on Metal3 (nd)
    nd_low = (input_vrb.strips[-1], input_vrb.y + input_vrb.finger / 2)
    draw.via(cell, *nd_low, "Metal1", "Metal3")
    draw.box(cell, "Metal3", min(nd_low[0], nd_lower[0]) - draw.PAD / 2, nd_low[1],
             max(nd_low[0], nd_lower[0]) + draw.PAD / 2, nd_lower[1])

    # Ground every strip of the compensation capacitor, its gate strap above
    capacitor = mos.place(cell, netlist.device("XMCAP"), *CAPACITOR)
    mos.strap_above(cell, capacitor)
    mos.run_down(cell, capacitor, capacitor.strips, vss_high - 0.1)
    capacitor_pad = mos.gate_pad_above(cell, capacitor, CAPACITOR_PAD_X, top="Metal2")

    # Join o1 on Metal2: the driver's gate, XMPO's and XMINR's drains and the capacitor
    o1_rep = (input_rep.strips[-1], input_rep.y + input_rep.finger / 2)
    draw.via(cell, *o1_rep, "Metal1", "Metal2")
    line(cell, "Metal2", O1_LINE, capacitor_pad[1], O1_LINE, o1_upper[1])
    for x, y in (capacitor_pad, o1_rep, driver_pad, o1_upper):
        line(cell, "Metal2", x, y, O1_LINE, y)

    # Run the diode's drains down into its gate pads on the VBN rail
    diode = mos.place(cell, netlist.device("XMD"), *DIODE)
    mos.strap(cell, diode)
    mos.run_down(cell, diode, diode.even(), vss_high - 0.1)
    for x in diode.odd():
        pad = mos.gate_pad(cell, diode, x, top="Metal2")
        mos.run_down(cell, diode, [x], pad[1])

    # Join the divider rows at alternate ends from VDD to VSS
    heads = {name: lying(cell, netlist.device(name), DIVIDER_LEFT, y) for name, y in DIVIDER_ROWS.items()}
    order = list(DIVIDER_ROWS)
    for k, (name, following) in enumerate(zip(order, order[1:])):
        side = k % 2
        head_link(cell, heads[name][side], heads[following][side], side)
    top_supply = heads[order[0]][1]
    draw.box(cell, "Metal1", top_supply[0] - 0.15, top_supply[1], top_supply[0] + 0.15, vdd_low + 0.1)
    ground = heads[order[-1]][1 - (len(order) - 2) % 2]
    right_strip = capacitor.strips[-1]
    draw.box(cell, "Metal1", right_strip - 0.1, capacitor.top - 0.05, right_strip + 0.1, ground[1])
    draw.box(cell, "Metal1", ground[0] - 0.15, ground[1] - 0.23, right_strip + 0.1, ground[1] + 0.23)

    # Bring the divider's tap down to the VRB rail on Metal3
    tap = netlist.device("XRTOP1").nodes[1]
    if tap != "VRB" or netlist.device("XRBOT0").nodes[0] != "VRB":
        raise ValueError(f"{NAME}: the divider tap between XRTOP1 and XRBOT0 is {tap}, not VRB")
    tap_x = max(heads["XRTOP1"][1][0], heads["XRBOT0"][1][0])
    tap_y = (heads["XRTOP1"][1][1] + heads["XRBOT0"][1][1]) / 2
    draw.via(cell, tap_x, tap_y, "Metal1", "Metal3")
    line(cell, "Metal3", tap_x, tap_y, tap_x, vrb_rail)
    draw.via(cell, tap_x, vrb_rail, "Metal2", "Metal3")

    # Pin IREF on its Metal3 track
    half = template.PIN_MIN_LENGTH / 2
    pin_half = template.PIN_WIDTH / 2
    if not template.on_track(iref[1]):
        raise ValueError(f"{NAME}: the IREF pad at y = {iref[1]:g} um is off the Metal3 tracks")
    draw.pin(cell, "IREF", "Metal3", iref[0] - half, iref[1] - pin_half, iref[0] + half, iref[1] + pin_half)
    return cell
