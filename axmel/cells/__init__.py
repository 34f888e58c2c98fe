"""Cell generators"""

import importlib

from axmel import InputError

# Cells in build order; mcml_array places the others, so it comes last
GENERATORS = {
    "mcml_latch": "axmel.cells.mcml_latch",
    "mcml_latch_split": "axmel.cells.mcml_latch_split",
    "mcml_latch_fbclk": "axmel.cells.mcml_latch_fbclk",
    "mcml_msff": "axmel.cells.mcml_msff",
    "cml_tap": "axmel.cells.cml_tap",
    "cml_bias": "axmel.cells.cml_bias",
    "mcml_array": "axmel.cells.mcml_array",
}
# Cells that place others, with what they place
NEEDS = {"mcml_msff": ["mcml_latch_fbclk"],
         "mcml_array": ["mcml_latch", "mcml_latch_split", "mcml_latch_fbclk", "mcml_msff", "cml_tap", "cml_bias"]}


class UnknownCell(InputError):
    """A cell the library has no generator for."""


def known(name):
    if name not in GENERATORS:
        raise UnknownCell(f"unknown cell {name}; the library has {', '.join(GENERATORS)}")
    return name


def generator(name):
    return importlib.import_module(GENERATORS[known(name)])
