"""CDL schematics: ports and device sizes"""

import dataclasses
import re
from pathlib import Path

from axmel import InputError

CELLS = Path(__file__).resolve().parent.parent / "cells"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# Terminal counts of the kit devices a cell may hold
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rsil": 3}


class CdlError(InputError):
    """A schematic that can't be read, or lacks what a generator asks of it."""


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict

    def size(self, key):
        """A size in um, such as w or l."""
        if key not in self.values:
            raise CdlError(f"device {self.name} gives no {key}")
        return self.values[key] * 1e6

    def count(self, key, default=1):
        value = self.values.get(key, default)
        if value != int(value) or value < 1:
            raise CdlError(f"device {self.name} has {key}={value}, not a whole count")
        return int(value)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict
    devices: dict
    path: Path

    def device(self, name):
        if name not in self.devices:
            raise CdlError(f"{self.path}: {self.name} has no device {name}")
        return self.devices[name]


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALES[match[2]]


def read(path, name=None):
    """The subcircuit name (or the only one) of a CDL file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"{path}: {error}") from None
    lines, found, current = [], {}, None
    # Join continuations, keeping the file line of each statement's start
    for number_, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number_, raw))
    for number_, line in lines:
        line = line.strip()
        if line.upper().startswith("*.PININFO") and current:
            for word in line.split()[1:]:
                port, _, direction = word.partition(":")
                current.directions[port] = direction.upper()
            continue
        if not line or line.startswith("*"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise CdlError(f"{path}:{number_}: unexpected .subckt")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w], {}, {}, path)
        elif head == ".ends":
            if not current:
                raise CdlError(f"{path}:{number_}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif head[0] in "mx" and current:
            plain = [w for w in words if "=" not in w]
            model = plain[-1].lower()
            kit_device = model in TERMINALS and len(plain) == TERMINALS[model] + 2
            # An X line may also place another cell of the library, with any number of nodes
            if not kit_device and (head[0] != "x" or model in TERMINALS or len(plain) < 3):
                raise CdlError(f"{path}:{number_}: unparsed device line: {line}")
            values = {}
            for word in (w for w in words if "=" in w):
                key, _, value = word.partition("=")
                try:
                    values[key.lower()] = number(value)
                except ValueError:
                    raise CdlError(f"{path}:{number_}: unparsed value {word}") from None
            if plain[0] in current.devices:
                raise CdlError(f"{path}:{number_}: device {plain[0]} given twice")
            current.devices[plain[0]] = Device(plain[0], plain[1:-1], model, values)
        else:
            raise CdlError(f"{path}:{number_}: unparsed line: {line}")
    if current:
        raise CdlError(f"{path}: .subckt {current.name} has no .ends")
    if name is None:
        if len(found) != 1:
            raise CdlError(f"{path}: {len(found)} subcircuits, expected one")
        return next(iter(found.values()))
    if name not in found:
        raise CdlError(f"{path}: no .subckt {name}")
    return found[name]


def schematic(name, folder=None):
    """A cell's schematic, from cells/NAME.cdl."""
    return read(Path(CELLS if folder is None else folder) / f"{name}.cdl", name)
