"""cml_tap: ties and supply via stacks"""

from axmel import draw, template

NAME = "cml_tap"
WIDTH = template.TAP_WIDTH
PORTS = ("VDD", "VSS")


def via_plates(cell, y0, y1, net, width):
    """Via arrays from a Metal1 rail up to a Metal5 pin, with a plate on every metal between."""
    keep = template.EDGE_KEEP
    columns = [width / 2 - 0.3, width / 2 + 0.3]
    middle = (y0 + y1) / 2
    rows = [middle - 0.25, middle + 0.25]
    for level in range(1, 4):
        draw.pin(cell, net, draw.METALS[level], keep, y0 + 0.05, width - keep, y1 - 0.05)
    draw.pin(cell, net, "Metal5", 0, y0, width, y1)
    for low, high in zip(draw.METALS, draw.METALS[1:]):
        cut = draw.VIAS[(low, high)]
        for x in columns:
            for y in rows:
                draw.box(cell, cut, x - draw.VIA / 2, y - draw.VIA / 2, x + draw.VIA / 2, y + draw.VIA / 2)


def build():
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
    via_plates(cell, *template.VSS_RAIL, "VSS", width)
    via_plates(cell, *template.VDD_RAIL, "VDD", width)
    return cell
