"""Kit access: layer map and SG13_dev PCells"""

import functools
import importlib.util
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from axmel import InputError

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
PCELLS = ("nmos", "pmos", "rppd", "rsil", "ptap1", "ntap1")

# Purposes that mark pins and names inside a PCell; a placed device keeps none of them, nor any text
PCELL_DROPPED = {"pin", "label", "text"}


class KitError(InputError):
    """The kit or one of its files can't serve the build."""


def kit_root(kit=KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / kit
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {kit} is not under PDK_ROOT ({base})")
    return root


def tech_folder(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech"


def read_lyp(path):
    """{'Activ.drawing': (1, 0), ...} from a KLayout layer properties file."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: unreadable layer properties ({error})") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None and source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if not name or not match:
            raise KitError(f"{path}: layer entry {name!r} has no layer/datatype source ({source!r})")
        found[name.strip()] = (int(match[1]), int(match[2]))
    if not found:
        raise KitError(f"{path}: no layers")
    return found


def read_stream_map(path):
    """{'Metal1.lefobs': (8, 4), ...} from the kit's stream layer map, one name per purpose word."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise KitError(f"{path}:{number}: unparsed layer map line: {line!r}")
        name, purposes, layer, datatype = words
        for purpose in purposes.split(","):
            found.setdefault(f"{name}.{purpose.lower()}", (int(layer), int(datatype)))
    if not found:
        raise KitError(f"{path}: no layers")
    return found


def gdsfactory_layers():
    """{'Activdrawing': (1, 0), ...} from ihp-gdsfactory's layer table, read without importing its package."""
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise KitError("ihp-gdsfactory is not installed")
    path = Path(list(spec.submodule_search_locations)[0]) / "layers.yaml"
    import yaml

    try:
        views = yaml.safe_load(path.read_text())["LayerViews"]
        return {name: tuple(view["layer"]) for name, view in views.items() if "layer" in view}
    except (OSError, KeyError, TypeError, yaml.YAMLError) as error:
        raise KitError(f"{path}: unreadable layer table ({error})") from None


def build_layer_map(lyp, stream_map, gdsfactory=None):
    """Kit layer names to (layer, datatype): ihp-gdsfactory's numbers first, the kit's tech files for the rest."""
    gdsfactory = gdsfactory or {}
    layers = {}
    for name, pair in read_lyp(lyp).items():
        layers[name] = tuple(gdsfactory.get(name.replace(".", ""), pair))
    for name, pair in read_stream_map(stream_map).items():
        layers.setdefault(name, pair)
    return layers


@functools.cache
def layer_map(kit=KIT):
    tech = tech_folder(kit)
    return build_layer_map(tech / "sg13g2.lyp", tech / "sg13g2.map", gdsfactory_layers())


def layer(name, kit=KIT):
    """(layer, datatype) of a kit layer such as 'Metal1.drawing'."""
    layers = layer_map(kit)
    if name not in layers:
        raise KitError(f"kit {kit} has no layer {name}")
    return layers[name]


@functools.cache
def pcell_library(kit=KIT):
    """The kit's SG13_dev PCell library, registered with KLayout."""
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import pya

    # The library writes each preprocessed module to the temp folder under a fixed name and deletes it after
    # loading, so builds that load it at once remove each other's files. Each load gets a temp folder of its own.
    private = tempfile.mkdtemp(prefix="axmel-pcell-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except Exception as error:
        raise KitError(f"kit {kit}: its PCell library does not load ({error})") from None
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    library = pya.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"kit {kit} registers no {PCELL_LIBRARY} library")
    return library


def static_pcell(name, params, kit=KIT):
    """A flat static copy of one SG13_dev PCell variant without pin and text shapes, as (its own layout, cell).
    The layout must outlive the cell."""
    if name not in PCELLS:
        raise KitError(f"{name} is not one of the PCells the library uses ({', '.join(PCELLS)})")
    library = pcell_library(kit)
    import klayout.db as db

    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"{PCELL_LIBRARY} has no PCell {name}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    if unknown := set(params) - known:
        raise KitError(f"PCell {name} has no parameter {', '.join(sorted(unknown))}")
    scratch = db.Layout()
    scratch.dbu = 0.001
    variant = scratch.create_cell(name, PCELL_LIBRARY, {key: str(value) for key, value in params.items()})
    if variant is None:
        raise KitError(f"PCell {name} was not made from {params}")
    cell = scratch.cell(scratch.convert_cell_to_static(variant.cell_index()))
    cell.flatten(True)
    names = {}
    for layer_name, pair in layer_map(kit).items():
        names.setdefault(pair, layer_name)
    for index in scratch.layer_indexes():
        info = scratch.get_info(index)
        purpose = names.get((info.layer, info.datatype), info.name or "").split(".")[-1].lower()
        shapes = cell.shapes(index)
        if purpose in PCELL_DROPPED:
            shapes.clear()
        else:
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
    if cell.bbox().empty():
        raise KitError(f"PCell {name} {params} drew nothing")
    return scratch, cell


def read_gds(path, error=KitError):
    """A GDS file as a klayout.db Layout; a missing or unreadable file raises error."""
    import klayout.db as db

    if not Path(path).is_file():
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable ({failure})") from None
    return layout
