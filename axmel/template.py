"""Slice template"""

# Grid, in um
DBU = 0.001
M1_PITCH = 0.42
WIDTH_PITCH = 0.48
SLICE_HEIGHT = 15.12
SLICE_WIDTH = 9.60
TAP_WIDTH = SLICE_WIDTH / 4

# Supply and bias rails (y0, y1)
VSS_RAIL = (0.0, 1.0)
VDD_RAIL = (14.12, 15.12)
VBN_RAIL = (1.40, 1.90)
VRB_RAIL = (2.30, 2.80)

# Wells and implants
NWELL_BAND = (11.0, 15.12)
PTAP_ROW = (0.12, 0.88)
NTAP_ROW = (14.24, 15.0)

# Signal pins on Metal3
PIN_TRACK_OFFSET = 0.21
PIN_TRACK_PITCH = 0.42
PIN_BAND = (3.4, 10.6)
PIN_MIN_LENGTH = 0.48
PIN_WIDTH = 0.26

# Inner shapes keep this far from the left and right edges, so abutted slices keep half of each spacing rule
EDGE_KEEP = 0.12
# N+ active at or above NWELL_BAND[0] - NWELL_SIDE_KEEP keeps this far from the sides, where a neighbour's
# NWell may end (NW.d)
NWELL_SIDE_KEEP = 0.32

# Taps: the most slices between two, and the kit's current limit on a Metal1 rail
MAX_SLICES_BETWEEN_TAPS = 8
RAIL_CURRENT_LIMIT_MA_PER_UM = 1.0


def pin_tracks():
    """The y of every Metal3 pin track inside the pin band."""
    tracks = []
    k = 0
    while True:
        y = round(PIN_TRACK_OFFSET + k * PIN_TRACK_PITCH, 3)
        if y - PIN_WIDTH / 2 >= PIN_BAND[0] and y + PIN_WIDTH / 2 <= PIN_BAND[1]:
            tracks.append(y)
        if y > PIN_BAND[1]:
            return tracks
        k += 1


def on_track(y):
    """Whether y is on the Metal3 track grid."""
    k = (y - PIN_TRACK_OFFSET) / PIN_TRACK_PITCH
    return abs(k - round(k)) < 1e-6


def slices(width):
    """A cell's width in slices; refuses a width that is not a whole number of quarter slices."""
    quarters = width / TAP_WIDTH
    if abs(quarters - round(quarters)) > 1e-6 or round(quarters) < 1:
        raise ValueError(f"width {width:g} um is no whole number of quarter slices")
    return round(quarters) / 4
