"""Tap cell"""

from axmel import draw, template

NAME = "cml_tap"
WIDTH = template.TAP_WIDTH
PORTS = ("VDD", "VSS")


# Via stacks: VSS on the left, VDD on the right, with a free column between them for a bias strap (x0, x1)
VSS_STACK = (template.EDGE_KEEP, 0.82)
VDD_STACK = (WIDTH - 0.82, WIDTH - template.EDGE_KEEP)
# A block's Metal4 bias strap runs in the free column (x0, x1)
BIAS_STRAP = (1.07, 1.33)
# Metal5 pins, which the Metal5 straps of a block continue; 0.24 um apart for Mn.e
VSS_STRAP = (0.0, 1.08)
VDD_STRAP = (WIDTH - 1.08, WIDTH)
# Cuts on every via level of a stack, rows along y by columns along x. A tap collects up to 2.0 mA, the two
# 1.0 um rail pieces at their limit, and the kit allows 0.4 mA a cut, so a stack needs five.
CUT_ROWS = 3
CUT_COLUMNS = 2
CUTS = CUT_ROWS * CUT_COLUMNS
CUT_PITCH = draw.VIA + 0.22
# Plates reach this far into the cell from the outline, past the 1.0 um rail, to hold three rows of cuts. The
# first row keeps 0.11 um from the outline, so cuts of a mirrored row stay 0.22 um away (Vn.b).
PLATE_DEPTH = 1.15
CUT_INSET = 0.11


def via_stack(cell, net, edge, stack, strap):
    """A via array from a Metal1 rail up to a Metal5 pin, with a plate on every metal between. edge is the y of
    the outline at the rail. The plates reach the outline, where they merge with those of a mirrored row."""
    (x0, x1) = stack
    inward = 1 if edge == 0 else -1
    low, high = sorted((edge, edge + inward * PLATE_DEPTH))
    middle = (x0 + x1) / 2
    columns = [middle + (k - (CUT_COLUMNS - 1) / 2) * CUT_PITCH for k in range(CUT_COLUMNS)]
    rows = [edge + inward * (CUT_INSET + draw.VIA / 2 + k * CUT_PITCH) for k in range(CUT_ROWS)]
    draw.box(cell, "Metal1", x0, low, x1, high)
    for level in range(1, 4):
        draw.pin(cell, net, draw.METALS[level], x0, low, x1, high)
    draw.pin(cell, net, "Metal5", strap[0], low, strap[1], high)
    for bottom, top in zip(draw.METALS, draw.METALS[1:]):
        cut = draw.VIAS[(bottom, top)]
        for x in columns:
            for y in rows:
                draw.square(cell, cut, x, y)


def build(drawn=None):
    cell = draw.new_cell(NAME)
    width, height = WIDTH, template.SLICE_HEIGHT
    draw.outline(cell, width)
    draw.rails(cell, width, bias_pins=())

    # Tie the NWell band under VDD
    low, high = template.NTAP_ROW
    tie = draw.device("ntap1", w="1.0u", l=f"{high - low:.3f}u")
    draw.place(cell, tie, (width - 1.0) / 2, low)
    draw.box(cell, "NWell", 0, template.NWELL_BAND[0], width, template.NWELL_BAND[1])

    # Stack both rails up to Metal5
    via_stack(cell, "VSS", 0.0, VSS_STACK, VSS_STRAP)
    via_stack(cell, "VDD", template.SLICE_HEIGHT, VDD_STACK, VDD_STRAP)
    return cell
