"""mcml_msff: MCML flip-flop of two fbclk latches"""

import klayout.db as db

from axmel import cdl, draw, lef, template

NAME = "mcml_msff"
LATCH = "mcml_latch_fbclk"
WIDTH = 2 * template.SLICE_WIDTH
# Latch ports, then what each instance must join them to; the master is open while CK is low
PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
WIRING = {"XMASTER": ["D", "DB", "CKB", "CK", "M", "MB", "VBN", "VDD", "VSS"],
          "XSLAVE": ["M", "MB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]}
# Metal3 tracks for the wires between the latches
CKB_TRACK = 3.57
MB_TRACK = 7.35
LINE = 0.2


def check_schematic(netlist):
    """Refuse a schematic whose latches are not wired as this generator draws them."""
    for name, nodes in WIRING.items():
        device = netlist.device(name)
        if device.model != LATCH or device.nodes != nodes:
            raise ValueError(f"{NAME}: {name} is {device.model} {' '.join(device.nodes)}, the generator draws "
                             f"{LATCH} {' '.join(nodes)}")


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def build(drawn):
    check_schematic(cdl.schematic(NAME))
    latch = drawn[LATCH].kdb_cell
    pins = {name: metals["Metal3"].bbox().to_dtype(template.DBU)
            for name, metals in lef.read_pins(latch.layout(), latch).items() if "Metal3" in metals}
    cell = draw.new_cell(NAME)
    draw.outline(cell, WIDTH)
    draw.rails(cell, WIDTH, bias_pins=("VBN",), ptap=False)

    # Place master and slave
    for x in (0, template.SLICE_WIDTH):
        cell.kdb_cell.insert(db.CellInstArray(latch.cell_index(), db.Trans(draw.um(x), 0)))

    def slave(name):
        return pins[name].moved(template.SLICE_WIDTH, 0)

    def vertical(x, y0, y1):
        draw.box(cell, "Metal3", x - LINE / 2, y0, x + LINE / 2, y1)

    def horizontal(y, x0, x1):
        draw.box(cell, "Metal3", x0 - LINE / 2, y - LINE / 2, x1 + LINE / 2, y + LINE / 2)

    # CK: the master's CKB gate to the slave's CK gate, along their track
    master_ckb, slave_ck = pins["CKB"], slave("CK")
    draw.box(cell, "Metal3", master_ckb.left, master_ckb.bottom, slave_ck.right, slave_ck.top)

    # CKB: the master's CK gate to the slave's CKB gate, on a track under the pads
    (x0, y0), (x1, y1) = centre(pins["CK"]), centre(slave("CKB"))
    vertical(x0, CKB_TRACK, y0)
    horizontal(CKB_TRACK, x0, x1)
    vertical(x1, CKB_TRACK, y1)

    # M: the master's Q on to the slave's D
    q, d = pins["Q"], slave("D")
    (dx, dy) = centre(d)
    draw.box(cell, "Metal3", q.right - LINE, q.bottom, dx + LINE / 2, q.top)
    vertical(dx, dy, q.top)

    # MB: the master's QB down under the pads and over to the slave's DB
    (x0, y0), (x1, y1) = centre(pins["QB"]), centre(slave("DB"))
    vertical(x0, MB_TRACK, y0)
    horizontal(MB_TRACK, x0, x1)
    vertical(x1, MB_TRACK, y1)

    # Pins over the latches' own
    for name, box in (("D", pins["D"]), ("DB", pins["DB"]), ("M", pins["Q"]), ("MB", pins["QB"]),
                      ("CK", slave("CK")), ("CKB", slave("CKB")), ("Q", slave("Q")), ("QB", slave("QB"))):
        draw.pin(cell, name, "Metal3", box.left, box.bottom, box.right, box.top)
    return cell
