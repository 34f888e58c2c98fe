"""Abutment array"""

import klayout.db as db

from axmel import cells, draw, lef, rails, template
from axmel.cells import cml_tap

NAME = "mcml_array"
# Rows from the bottom; odd rows are mirrored about x, so that neighbours share VDD or VSS
ROWS = [["cml_tap", "mcml_latch", "mcml_latch_split", "cml_tap"],
        ["cml_tap", "mcml_latch_fbclk", "mcml_latch", "cml_tap"],
        ["cml_tap", "mcml_msff", "cml_tap"],
        ["cml_tap", "mcml_latch_split", "mcml_latch_fbclk", "cml_tap"]]
# Bias strap on Metal4 in the free column of each row's first tap
VBN_STRAP = cml_tap.BIAS_STRAP
PIN_METAL = "Metal3"
# Inputs shared by every cell whose pin lies in one column, on Metal4 lines over the column. The flip-flop
# spans both columns: its D DB lie in the left one, its CK CKB in the right one.
SHARED = ("D", "DB", "CK", "CKB")
LINE = 0.26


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
    for number, row in enumerate(ROWS):
        mirrored = number % 2 == 1
        base = (number + 1) * height if mirrored else number * height
        x = 0.0
        for name in row:
            trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, draw.um(x), draw.um(base))
            cell.kdb_cell.insert(db.CellInstArray(drawn[name].kdb_cell.cell_index(), trans))
            if name == cml_tap.NAME:
                if number == 0:
                    tap_columns.append(x)
            else:
                for port, metals in lef.read_pins(drawn[name].kdb_cell.layout(), drawn[name].kdb_cell).items():
                    for box in metals.get(PIN_METAL, db.Region()).each():
                        moved = box.bbox().transformed(trans).to_dtype(template.DBU)
                        if port in SHARED:
                            shared.setdefault((round((moved.left + moved.right) / 2, 3), port), []).append(moved)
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

    # Join the rows' VBN rails with a Metal4 strap in the first tap column
    x0, x1 = VBN_STRAP
    middle = (x0 + x1) / 2
    rail = sum(template.VBN_RAIL) / 2
    for number in range(len(ROWS)):
        y = (number + 1) * height - rail if number % 2 else number * height + rail
        draw.via(cell, middle, y, "Metal2", "Metal4")
    draw.pin(cell, "VBN", "Metal4", x0, 0, x1, top)
    return cell
