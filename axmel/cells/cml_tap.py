"""cml_tap: ties and supply via stacks"""

from axmel import draw, template

NAME = "cml_tap"
WIDTH = template.TAP_WIDTH
PORTS = ("VDD", "VSS")


# Via stacks: VSS on the left, VDD on the right, with a free column between them for a bias strap (x0, x1)
VSS_STACK = (template.EDGE_KEEP, 0.82)
VDD_STACK = (WIDTH - 0.82, WIDTH - template.EDGE_KEEP)
# Metal5 pins, which the Metal5 straps of a block continue
VSS_STRAP = (0.0, 1.09)
VDD_STRAP = (WIDTH - 1.09, WIDTH)


def via_stack(cell, net, rail, stack, strap):
    """A via array from a Metal1 rail up to a Metal5 pin, with a plate on every metal between. The plates reach
    the outline, where they merge with those of a mirrored row."""
    (y0, y1), (x0, x1) = rail, stack
    middle = (x0 + x1) / 2
    columns = [middle - 0.205, middle + 0.205]
    rows = [(y0 + y1) / 2 - 0.25, (y0 + y1) / 2 + 0.25]
    inner = (y0, y1 - 0.05) if y0 == 0 else (y0 + 0.05, y1)
    for level in range(1, 4):
        draw.pin(cell, net, draw.METALS[level], x0, inner[0], x1, inner[1])
    draw.pin(cell, net, "Metal5", strap[0], y0, strap[1], y1)
    for low, high in zip(draw.METALS, draw.METALS[1:]):
        cut = draw.VIAS[(low, high)]
        for x in columns:
            for y in rows:
                draw.box(cell, cut, x - draw.VIA / 2, y - draw.VIA / 2, x + draw.VIA / 2, y + draw.VIA / 2)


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
    via_stack(cell, "VSS", template.VSS_RAIL, VSS_STACK, VSS_STRAP)
    via_stack(cell, "VDD", template.VDD_RAIL, VDD_STACK, VDD_STRAP)
    return cell
