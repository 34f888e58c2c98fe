"""Drawing on gdsfactory components"""

import re

import gdsfactory as gf
import klayout.db as db
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer

from axmel import kit, template

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

# Via size, in um. Every via gets a square pad this wide on both metals: 0.095 enclosure, and over Metal2's
# least area
VIA = 0.19
PAD = 0.38


_pdk = None


def activate():
    """Make gdsfactory's active PDK ours, with the kit's drawing layers, so that it never imports the one named
    by the PDK variable."""
    global _pdk
    if _pdk is None:
        drawing = {name.split(".")[0]: pair for name, pair in kit.layer_map().items()
                   if name.endswith(".drawing") and name.split(".")[0].isidentifier()}
        layers = type("Layers", (LayerMap,), {"__annotations__": dict.fromkeys(drawing, Layer), **drawing})
        _pdk = gf.Pdk(name="axmel_sg13g2", layers=layers)
        _pdk.activate()
    return _pdk


def reset():
    """Forget every cell drawn before, so that a build starts from an empty layout."""
    activate()
    gf.kcl.clear(keep_layers=True)


def um(value):
    return round(value / template.DBU)


def index(name):
    """Layout layer index of a kit layer such as 'Metal1.drawing'; a bare name means its drawing layer."""
    if "." not in name:
        name += ".drawing"
    number, datatype = kit.layer(name)
    return gf.kcl.layout.layer(number, datatype)


def new_cell(name):
    activate()
    if gf.kcl.layout.has_cell(name):
        raise ValueError(f"cell {name} is drawn twice in one build")
    return gf.Component(name=name)


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on a kit layer, corners in um in any order."""
    shape = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    if shape.empty() or shape.width() == 0 or shape.height() == 0:
        raise ValueError(f"empty {layer} box at ({x0}, {y0}) ({x1}, {y1})")
    cell.kdb_cell.shapes(index(layer)).insert(shape)
    return shape


def square(cell, layer, x, y, size=VIA):
    """A square cut centred at (x, y), a via by default."""
    return box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(name, **params):
    """A static gdsfactory cell of one SG13_dev PCell variant, made once a build."""
    activate()
    words = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    cell_name = re.sub(r"[^A-Za-z0-9_]", "p", f"axmel_{name}_{words}")
    layout = gf.kcl.layout
    if layout.has_cell(cell_name):
        return layout.cell(cell_name)
    _, source = kit.static_pcell(name, params)
    target = layout.create_cell(cell_name)
    target.copy_shapes(source)
    return target


def place(cell, device_cell, x, y):
    """An instance of a device cell with its origin at (x, y) um."""
    trans = db.Trans(um(x), um(y))
    cell.kdb_cell.insert(db.CellInstArray(device_cell.cell_index(), trans))


def shapes_of(device_cell, layer):
    """The device's boxes on a kit layer, in um, lowest then leftmost first."""
    found = []
    for shape in device_cell.shapes(index(layer)).each():
        b = shape.bbox()
        found.append((b.left * template.DBU, b.bottom * template.DBU, b.right * template.DBU, b.top * template.DBU))
    return sorted(found, key=lambda item: (item[1], item[0]))


def via(cell, x, y, bottom, top, land=True):
    """Vias with square pads from one metal up to another, centred at (x, y). Without land, the bottom metal is
    left as drawn, for a via on a bar that already encloses it."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"no via from {bottom} up to {top}")
    half = PAD / 2
    for level in range(low if land else low + 1, high + 1):
        box(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        cut = VIAS[(METALS[level], METALS[level + 1])]
        square(cell, cut, x, y)


def pin(cell, name, metal, x0, y0, x1, y1):
    """A port: the metal, its pin shape and a label in the middle."""
    box(cell, metal, x0, y0, x1, y1)
    box(cell, f"{metal}.pin", x0, y0, x1, y1)
    text = db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
    cell.kdb_cell.shapes(index(f"{metal}.text")).insert(text)


def outline(cell, width, height=template.SLICE_HEIGHT):
    """The cell's outline on prBoundary, with its lower-left corner at the origin."""
    template.slices(width)
    box(cell, "prBoundary.boundary", 0, 0, width, height)


def rails(cell, width, bias_pins=("VBN",), ptap=True):
    """The four rails of the slice template and the substrate tie under VSS. A bias rail the cell does not use is
    drawn as plain metal, so that it runs through the row without being a port."""
    pin(cell, "VSS", "Metal1", 0, template.VSS_RAIL[0], width, template.VSS_RAIL[1])
    pin(cell, "VDD", "Metal1", 0, template.VDD_RAIL[0], width, template.VDD_RAIL[1])
    for name, (low, high) in (("VBN", template.VBN_RAIL), ("VRB", template.VRB_RAIL)):
        if name in bias_pins:
            pin(cell, name, "Metal2", 0, low, width, high)
        else:
            box(cell, "Metal2", 0, low, width, high)
    if ptap:
        low, high = template.PTAP_ROW
        tie = device("ptap1", w=f"{width - 2 * template.EDGE_KEEP:.3f}u", l=f"{high - low:.3f}u")
        place(cell, tie, template.EDGE_KEEP, low)
        # pSD runs to both sides and down to the outline, where it merges with the neighbour's (pSD.b)
        box(cell, "pSD", 0, 0, width, high + 0.03)


def write_gds(cells, path):
    """Write cells and their devices, without KLayout's context cell; a file appears only when complete."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    for cell in cells if isinstance(cells, list) else [cells]:
        options.add_cell(cell.kdb_cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    try:
        gf.kcl.layout.write(str(partial), options)
        partial.replace(path)
    finally:
        partial.unlink(missing_ok=True)
