"""Abutment array"""

import klayout.db as db

from axmel import cells, draw, kit, lef, rails, template
from axmel.cells import cml_tap, rows

NAME = "mcml_array"
ROWS = rows.ARRAY
# Bias straps on Metal4 in the free column of each row's taps: VBN in the first column, VRB in the last
BIAS_STRAP = cml_tap.BIAS_STRAP
PIN_METAL = "Metal3"
# Pins of a cell placed once, brought to the top under their own name
SINGLE = ("IREF",)
# Inputs shared by every cell whose pin lies in one column, on Metal4 lines over the column. The flip-flop
# spans both columns: its D DB lie in the left one, its CK CKB in the right one.
SHARED = ("D", "DB", "CK", "CKB")
LINE = 0.26
# Where a row's cells draw the NWell band from side to side, the kit's deck generates nBuLay under the band, 1 um in
# from the NWell's edges. A tap's own nBuLay straddles that edge at a row's end and leaves a 0.94 um neck (NBL.a),
# so in such rows the tap's nBuLay is drawn on down to the generated layer's lower edge.
GENERATED_NBL_INSET = 1.0


def layer_region(component, name):
    layout, kdb_cell = component.kdb_cell.layout(), component.kdb_cell
    index = layout.find_layer(*kit.layer(name))
    return db.Region(kdb_cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def extend_tap_nbl(cell, tap, trans):
    """Draw each nBuLay of a placed tap on down to the generated nBuLay of its row's NWell band."""
    for polygon in layer_region(tap, "nBuLay.drawing").each():
        box = polygon.bbox().to_dtype(template.DBU)
        lower = db.DBox(box.left, template.NWELL_BAND[0] + GENERATED_NBL_INSET, box.right, box.top)
        moved = lower.transformed(trans.to_dtype(template.DBU))
        draw.box(cell, "nBuLay", moved.left, moved.bottom, moved.right, moved.top)


def build(drawn):
    """Place the cells drawn in this build; drawn maps each name to its component."""
    cell = draw.new_cell(NAME)
    height = template.SLICE_HEIGHT
    widths = {name: cells.generator(name).WIDTH for row in ROWS for name in row}
    rails.check_rows(ROWS, sizes=widths)
    width = sum(widths[name] for name in ROWS[0])
    if any(abs(sum(widths[name] for name in row) - width) > 1e-6 for row in ROWS):
        raise ValueError(f"{NAME}: rows of unequal width")
    draw.box(cell, "prBoundary.boundary", 0, 0, width, height * len(ROWS))

    # Place the rows and bring each cell's signal pins to the top with an index
    instance = 0
    tap_columns = []
    shared = {}
    single = set()
    for number, row in enumerate(ROWS):
        mirrored = number % 2 == 1
        base = (number + 1) * height if mirrored else number * height
        banded = any(not layer_region(drawn[name], "NWell.drawing").is_empty() for name in row if name != cml_tap.NAME)
        x = 0.0
        for name in row:
            trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, draw.um(x), draw.um(base))
            cell.kdb_cell.insert(db.CellInstArray(drawn[name].kdb_cell.cell_index(), trans))
            if name == cml_tap.NAME:
                if number == 0:
                    tap_columns.append(x)
                if banded:
                    extend_tap_nbl(cell, drawn[name], trans)
            else:
                for port, metals in lef.read_pins(drawn[name].kdb_cell.layout(), drawn[name].kdb_cell).items():
                    for box in metals.get(PIN_METAL, db.Region()).each():
                        moved = box.bbox().transformed(trans).to_dtype(template.DBU)
                        if port in SHARED:
                            shared.setdefault((round((moved.left + moved.right) / 2, 3), port), []).append(moved)
                        elif port in SINGLE:
                            if port in single:
                                raise ValueError(f"{NAME}: two cells bring up the pin {port}")
                            single.add(port)
                            draw.pin(cell, port, PIN_METAL, moved.left, moved.bottom, moved.right, moved.top)
                        else:
                            draw.pin(cell, f"{port}{instance}", PIN_METAL, moved.left, moved.bottom, moved.right, moved.top)
                instance += 1
            x += widths[name]

    # Join each column's inputs on Metal4 lines, numbered from the left
    for (middle, port), boxes in shared.items():
        column = sorted(x for x, name in shared if name == port).index(middle)
        if len(boxes) < 2:
            raise ValueError(f"{NAME}: pin {port} at x = {middle:g} um lies in no column of another cell")
        for box in boxes:
            draw.via(cell, middle, (box.bottom + box.top) / 2, "Metal3", "Metal4")
        low, high = min(box.bottom for box in boxes), max(box.top for box in boxes)
        draw.pin(cell, f"{port}{column}", "Metal4", middle - LINE / 2, low, middle + LINE / 2, high)

    # Feed every row from Metal5 straps over the tap columns
    top = height * len(ROWS)
    for column in tap_columns:
        draw.pin(cell, "VSS", "Metal5", column + cml_tap.VSS_STRAP[0], 0, column + cml_tap.VSS_STRAP[1], top)
        draw.pin(cell, "VDD", "Metal5", column + cml_tap.VDD_STRAP[0], 0, column + cml_tap.VDD_STRAP[1], top)

    # Join the rows' VBN rails in the first tap column and their VRB rails in the last, each with a Metal4 strap
    for name, column, (low, high) in (("VBN", tap_columns[0], template.VBN_RAIL),
                                      ("VRB", tap_columns[-1], template.VRB_RAIL)):
        x0, x1 = column + BIAS_STRAP[0], column + BIAS_STRAP[1]
        middle = (x0 + x1) / 2
        rail = (low + high) / 2
        for number in range(len(ROWS)):
            y = (number + 1) * height - rail if number % 2 else number * height + rail
            draw.via(cell, middle, y, "Metal2", "Metal4")
        draw.pin(cell, name, "Metal4", x0, 0, x1, top)
    return cell
