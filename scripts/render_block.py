"""Routed block picture"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from klayout import db, lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 1600
# Frame around the die in um (left, bottom, right, top), room for the pin names outside it
MARGIN = (2.0, 1.0, 4.0, 2.0)
TEXT_SIZE = 0.45
GAP = 0.3

# Layers drawn in the lyp's own colours: Via2 up to Metal5 and their pins
SHOWN = {(29, 0), (30, 0), (30, 2), (49, 0), (50, 0), (50, 2), (66, 0), (67, 0), (67, 2)}
# Metal1 and Metal2 stay as dark outlines, enough to show the cells' layout and the mirrored row
DIMMED = {(8, 0): 0x24506A, (10, 0): 0x4A4A58}
OUTLINE = (189, 4)
# Cell, row and pin names go on this spare layer of the loaded copy, which is never written back
NAMES = (1000, 0)


def fail(message):
    print(f"render_block: {message}", file=sys.stderr)
    sys.exit(2)


def text(string, x, y, halign, valign, upright=False):
    result = db.DText(string, db.DTrans(1 if upright else 0, False, x, y), TEXT_SIZE, -1)
    result.halign = halign
    result.valign = valign
    return result


def straps(path):
    """Net and x of each vertical special-net stripe in the DEF."""
    found = []
    units = 1000
    net = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("UNITS DISTANCE MICRONS"):
            units = int(line.split()[3])
        elif line.startswith("- ") and net is not None:
            net = line.split()[1]
        elif line.startswith("SPECIALNETS"):
            net = ""
        elif line.startswith("END SPECIALNETS"):
            break
        match = re.search(r"SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", line)
        if net and match and match[1] == match[3]:
            found.append((net, int(match[1]) / units))
    return found


def annotate(layout, top, stripes):
    shapes = top.shapes(layout.layer(*NAMES))
    die = top.dbbox()
    middle = die.center()
    left, center, right = db.HAlign.HAlignLeft, db.HAlign.HAlignCenter, db.HAlign.HAlignRight
    low, mid, high = db.VAlign.VAlignBottom, db.VAlign.VAlignCenter, db.VAlign.VAlignTop

    # Name each cell just outside its row, the taps beside their straps
    rows = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith("VIA"):
            continue
        box = instance.dbbox()
        mirrored = instance.dtrans.is_mirror()
        rows[mirrored] = rows.get(mirrored, db.DBox()) + box
        upper = box.center().y > middle.y
        y = box.top + GAP if upper else box.bottom - GAP
        valign = low if upper else high
        if name != "cml_tap":
            shapes.insert(text(name, box.center().x, y, center, valign))
        elif box.center().x < middle.x:
            shapes.insert(text(name, box.left - GAP, y, right, valign))
        else:
            shapes.insert(text(name, box.right + GAP, y, left, valign))

    # Name the rows in the left margin, with their DEF orientation
    for number, mirrored in enumerate(sorted(rows, key=lambda key: rows[key].bottom)):
        box = rows[mirrored]
        label = f"row {number} ({'FS' if mirrored else 'N'})"
        shapes.insert(text(label, (die.left + box.left) / 2, box.center().y, center, mid, True))

    # Place the pin names just outside the die edge they sit on
    pins = 0
    named = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for label in top.shapes(index).each(db.Shapes.STexts):
            spot = label.dtext.position()
            edges = {"left": spot.x - die.left, "right": die.right - spot.x, "bottom": spot.y - die.bottom,
                     "top": die.top - spot.y}
            edge = min(edges, key=edges.get)
            if edge == "left":
                shapes.insert(text(label.text_string, die.left - GAP, spot.y, right, mid))
            elif edge == "right":
                shapes.insert(text(label.text_string, die.right + GAP, spot.y, left, mid))
            elif edge == "top":
                shapes.insert(text(label.text_string, spot.x, die.top + GAP, left, mid, True))
            else:
                shapes.insert(text(label.text_string, spot.x, die.bottom - GAP, right, mid, True))
            pins += 1
            if edge == "top":
                named.append(spot.x)

    # Name the straps that carry no pin, such as the far supply pair
    for net, x in stripes:
        if all(abs(x - other) > 0.01 for other in named):
            shapes.insert(text(net, x, die.top + GAP, left, mid, True))
            named.append(x)
    return len(rows), pins


def overlay(view, name, source, colour, width, lower, upper=None):
    node = lay.LayerProperties()
    node.name = name
    node.source_layer, node.source_datatype = source
    node.frame_color = node.fill_color = colour
    node.dither_pattern = 1
    node.width = width
    node.set_lower_hier_level(lower, False)
    if upper is not None:
        node.set_upper_hier_level(upper, False)
    view.insert_layer(view.begin_layers(), node)


def main():
    parser = argparse.ArgumentParser(
        description="Render the routed mcml_block to a PNG. doc/mcml_block.png is generated by this script.")
    parser.add_argument("--gds", default="build/block/mcml_block.gds",
                        help="routed block GDS, from the repository root")
    parser.add_argument("--out", default="doc/mcml_block.png", help="PNG to write, from the repository root")
    args = parser.parse_args()
    start = time.monotonic()

    # Find the inputs
    gds = ROOT / args.gds
    out = ROOT / args.out
    definition = gds.with_suffix(".def")
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set, so the sg13g2.lyp layer colours cannot be found")
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not properties.is_file():
        fail(f"no layer properties file at {properties}")
    if not gds.is_file():
        fail(f"no GDS at {gds}, run `axmel build block` first")

    # Load the layout
    print(f"render_block: loading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    die = top.dbbox()
    print(f"render_block: {top.name}, die {die.width():g} x {die.height():g} um", flush=True)

    # Name the cells, rows and pins
    stripes = []
    if definition.is_file():
        stripes = straps(definition)
        print(f"render_block: {len(stripes)} straps in {definition}", flush=True)
    else:
        print(f"render_block: no {definition}, so only the straps with pins are named", flush=True)
    rows, pins = annotate(layout, top, stripes)
    print(f"render_block: named {rows} rows and {pins} pins", flush=True)

    # Apply the kit colours, dim Metal1 and Metal2 and hide the rest below Via2
    print(f"render_block: layer colours from {properties}", flush=True)
    view.load_layer_props(str(properties))
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = source in SHOWN or source in DIMMED
        if source in DIMMED:
            node.frame_color = node.fill_color = DIMMED[source]
            node.dither_pattern = 1
        shown += node.visible
        layers.next()

    # Draw the outlines and names over everything else
    overlay(view, "cell outlines", OUTLINE, 0xC040FF, 2, 1)
    overlay(view, "die", OUTLINE, 0xFFFFFF, 2, 0, 1)
    overlay(view, "names", NAMES, 0xFFFFFF, 1, 0, 1)
    print(f"render_block: {shown} kit layers shown, with cell outlines, die and names over them", flush=True)

    # Frame the die with every hierarchy level shown
    view.max_hier()
    left, bottom, right, top_margin = MARGIN
    frame = db.DBox(die.left - left, die.bottom - bottom, die.right + right, die.top + top_margin)
    height = round(WIDTH * frame.height() / frame.width())

    # Write the picture
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), WIDTH, height, 0, 2, 0, frame, False)
    print(f"render_block: wrote {out}, {WIDTH} x {height} px, {out.stat().st_size} bytes, "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
