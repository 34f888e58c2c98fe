"""Placed MOS devices and their wiring"""

import dataclasses

from axmel import draw

# Offsets below the active area, in um: gate strap, gate contact and the Metal1 pad around it
STRAP = (-0.48, -0.17)
CONTACT_Y = -0.33
PAD_HALF_WIDTH = 0.16
PAD = (-0.475, -0.185)
STRIP_HALF = 0.08
CONT = 0.16


@dataclasses.dataclass
class Mos:
    """An nmos PCell placed with its active area's lower-left corner at (x, y)."""

    name: str
    x: float
    y: float
    finger: float
    strips: list  # centre x of each source/drain strip, left to right
    gates: list  # (x0, x1) of each gate finger

    @property
    def top(self):
        return self.y + self.finger

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]


def pcell(device):
    """A schematic device's PCell and its finger width."""
    ng = device.count("ng")
    width, length = device.size("w"), device.size("l")
    finger = round(width / ng, 3)
    if abs(finger * ng - width) > 1e-6:
        raise ValueError(f"{device.name}: w={width:g}u is no whole number of {ng} fingers on the 1 nm grid")
    return draw.device("nmos", w=f"{width:g}u", l=f"{length:g}u", ng=ng), finger


def footprint(device):
    """The width a device takes in a row: its strips with their margin on both sides."""
    strips = sorted((x0 + x1) / 2 for x0, _, x1, _ in draw.shapes_of(pcell(device)[0], "Metal1"))
    return strips[-1] + strips[0]


def place(cell, device, x, y):
    """Place a schematic device's PCell at (x, y) and return its geometry."""
    ng = device.count("ng")
    device_cell, finger = pcell(device)
    draw.place(cell, device_cell, x, y)
    strips = [x + (x0 + x1) / 2 for x0, _, x1, _ in draw.shapes_of(device_cell, "Metal1")]
    gates = [(x + x0, x + x1) for x0, _, x1, _ in draw.shapes_of(device_cell, "GatPoly")]
    strips.sort()
    gates.sort()
    if len(strips) != ng + 1 or len(gates) != ng:
        raise ValueError(f"{device.name}: the PCell drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
    return Mos(device.name, x, y, finger, strips, gates)


def strap(cell, mos):
    """Join every gate finger under the active area."""
    draw.box(cell, "GatPoly", mos.gates[0][0], mos.y + STRAP[0], mos.gates[-1][1], mos.y + STRAP[1])


def gate_pad(cell, mos, x, top="Metal2"):
    """Contact the gate strap at a strip column whose strip runs up, and stack vias to a metal; gives the centre."""
    y = mos.y + CONTACT_Y
    draw.square(cell, "Cont", x, y, CONT)
    draw.box(cell, "Metal1", x - PAD_HALF_WIDTH, mos.y + PAD[0], x + PAD_HALF_WIDTH, mos.y + PAD[1])
    if top != "Metal1":
        draw.via(cell, x, y, "Metal1", top, land=False)
    return x, y


def run_down(cell, mos, strips, to):
    """Extend strips from the bottom of the active area down to y."""
    for x in strips:
        draw.box(cell, "Metal1", x - STRIP_HALF, to, x + STRIP_HALF, mos.y + 0.05)


def run_up(cell, mos, strips, to):
    """Extend strips from the top of the active area up to y."""
    for x in strips:
        draw.box(cell, "Metal1", x - STRIP_HALF, mos.top - 0.05, x + STRIP_HALF, to)


# PCell of each kit transistor
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def variant(kind, width, length, ng):
    """The PCell of a transistor kind ('nmos' or 'pmos') of total width and length in um, and its finger width."""
    finger = round(width / ng, 3)
    if abs(finger * ng - width) > 1e-6:
        raise ValueError(f"{kind}: w={width:g}u is no whole number of {ng} fingers on the 1 nm grid")
    return draw.device(kind, w=f"{width:g}u", l=f"{length:g}u", ng=ng), finger


def put(cell, name, device_cell, finger, ng, x, y):
    """Place a transistor PCell with its active area's lower-left corner at (x, y) and return its geometry."""
    draw.place(cell, device_cell, x, y)
    # The pmos PCell draws its first strip and gate twice
    strips = sorted({round(x + (x0 + x1) / 2, 6) for x0, _, x1, _ in draw.shapes_of(device_cell, "Metal1")})
    gates = sorted({(round(x + x0, 6), round(x + x1, 6)) for x0, _, x1, _ in draw.shapes_of(device_cell, "GatPoly")})
    if len(strips) != ng + 1 or len(gates) != ng:
        raise ValueError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
    return Mos(name, x, y, finger, strips, gates)


def place_kind(cell, device, x, y):
    """Place an nmos or pmos schematic device, by its model, at (x, y) and return its geometry."""
    if device.model not in KINDS:
        raise ValueError(f"{device.name}: {device.model} is no transistor the generators draw")
    ng = device.count("ng")
    device_cell, finger = variant(KINDS[device.model], device.size("w"), device.size("l"), ng)
    return put(cell, device.name, device_cell, finger, ng, x, y)


def strap_above(cell, mos):
    """Join every gate finger over the active area, mirroring strap."""
    draw.box(cell, "GatPoly", mos.gates[0][0], mos.top - STRAP[1], mos.gates[-1][1], mos.top - STRAP[0])


def gate_pad_above(cell, mos, x, top="Metal2"):
    """Contact a strap drawn by strap_above at x, and stack vias to a metal; gives the centre."""
    y = mos.top - CONTACT_Y
    draw.square(cell, "Cont", x, y, CONT)
    draw.box(cell, "Metal1", x - PAD_HALF_WIDTH, mos.top - PAD[1], x + PAD_HALF_WIDTH, mos.top - PAD[0])
    if top != "Metal1":
        draw.via(cell, x, y, "Metal1", top, land=False)
    return x, y
