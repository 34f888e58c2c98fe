"""LEF abstracts written from the layout"""

from pathlib import Path

import klayout.db as db

from axmel import InputError, kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
# Layers a router meets everywhere in a slice, obstructed over the whole cell but its pins
FULL_OBSTRUCTION = ("Metal1", "Metal2")
USES = {"VDD": "POWER", "VSS": "GROUND", "VBN": "ANALOG", "VRB": "ANALOG", "CK": "CLOCK", "CKB": "CLOCK"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
# Rails that join by abutment along a row; a router leaves them to the special nets
ABUTMENT = ("VDD", "VSS", "VBN", "VRB")


class LefError(InputError):
    """The layout can't give a LEF abstract."""


def _layer(layout, name):
    number, datatype = kit.layer(name)
    return layout.find_layer(number, datatype)


def _region(layout, cell, name):
    found = _layer(layout, name)
    return db.Region(cell.begin_shapes_rec(found)) if found is not None else db.Region()


def _boxes(region):
    return sorted((box for box in (poly.bbox() for poly in region.decompose_trapezoids_to_region().each())),
                  key=lambda box: (box.bottom, box.left))


def read_pins(layout, cell):
    """{net: {metal: Region}} from the top cell's pin shapes, each named by the label inside it."""
    pins = {}
    for metal in METALS:
        found = _layer(layout, f"{metal}.pin")
        shapes = (db.Region(cell.shapes(found)) if found is not None else db.Region()).merged()
        texts = _layer(layout, f"{metal}.text")
        labels = []
        if texts is not None:
            for shape in cell.shapes(texts).each():
                if shape.is_text():
                    labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
        for polygon in shapes.each():
            names = {name for name, point in labels if polygon.inside(point) or polygon.bbox().contains(point)}
            if len(names) != 1:
                raise LefError(f"{cell.name}: {metal} pin at {polygon.bbox()} has labels {sorted(names) or 'none'}")
            pins.setdefault(names.pop(), {}).setdefault(metal, db.Region()).insert(polygon)
    return pins


def write(gds, out, directions, header):
    """Write the LEF of the top cell of a GDS file. directions maps each port to I, O or B."""
    layout = kit.read_gds(gds, LefError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: {len(tops)} top cells")
    cell = tops[0]
    scale = layout.dbu
    outline = _region(layout, cell, "prBoundary.boundary")
    if outline.is_empty():
        raise LefError(f"{cell.name}: no outline on prBoundary")
    frame = outline.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{cell.name}: the outline does not start at the origin")
    pins = read_pins(layout, cell)
    if missing := sorted(set(directions) - set(pins)):
        raise LefError(f"{cell.name}: no pin shape for {', '.join(missing)}")
    if extra := sorted(set(pins) - set(directions)):
        raise LefError(f"{cell.name}: pins {', '.join(extra)} are not ports of the schematic")

    def rect(box):
        return f"RECT {box.left * scale:.3f} {box.bottom * scale:.3f} {box.right * scale:.3f} {box.top * scale:.3f} ;"

    lines = [header, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell.name}",
             "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {frame.width() * scale:.3f} BY {frame.height() * scale:.3f} ;", "  SYMMETRY X Y ;"]
    for name in directions:
        lines += [f"  PIN {name}", f"    DIRECTION {DIRECTIONS[directions[name]]} ;",
                  f"    USE {USES.get(name, 'SIGNAL')} ;"]
        if name in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect(box)}" for box in _boxes(pins[name][metal])]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in METALS:
        pinned = sum((by_metal[metal] for by_metal in pins.values() if metal in by_metal), db.Region())
        drawn = _region(layout, cell, f"{metal}.drawing")
        if metal in FULL_OBSTRUCTION:
            blocked = db.Region(frame) - pinned
        else:
            blocked = db.Region([piece.bbox() for piece in (drawn - pinned).merged().each()])
        if not blocked.is_empty():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(box)}" for box in _boxes(blocked.merged())]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return Path(out)
