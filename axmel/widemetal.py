"""Wide-metal spacing"""

import json
from pathlib import Path
from typing import NamedTuple

from axmel import InputError, kit

RULE_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class WideMetalError(InputError):
    """The wide-metal spacing check can't run on its input."""


class Rule(NamedTuple):
    space: float
    width: float
    run: float


class Violation(NamedTuple):
    rule: str
    layer: str
    distance: float
    box: tuple


def read_rules(path=None):
    """{'M1.e': Rule(space, width, run), ...} in um, from the kit's rule value file."""
    path = kit.kit_root() / RULE_FILE if path is None else Path(path)
    try:
        values = json.loads(path.read_text())["drc_rules"]
        return {
            f"{prefix}.{suffix}": Rule(*(float(values[f"{prefix}_{suffix}{key}"]) for key in ("", "_w", "_cr")))
            for prefix in ("M1", "Mn")
            for suffix in ("e", "f")
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WideMetalError(f"{path}: no usable wide-metal rules ({type(error).__name__}: {error})") from None


def projected(edge, onto):
    """Length of the projection of one edge onto another, in dbu."""
    length = onto.length()
    if length == 0:
        return 0.0
    ends = sorted(
        ((point.x - onto.p1.x) * onto.dx() + (point.y - onto.p1.y) * onto.dy()) / length for point in (edge.p1, edge.p2)
    )
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_pairs(region, space, width, run):
    """Edge pairs of a merged region closer than space where a wide part of one edge faces the other
    over more than run, all in dbu."""
    import klayout.db as db

    # Take space and notch pairs with a long enough run
    pairs = region.space_check(space, False, db.Metrics.Projection, None, run + 1, None)

    # Find the wide parts and their border
    # An odd width in dbu rounds down here, so a line of exactly that width counts as wide. The kit's widths are even.
    wide = region.sized(-(width // 2)).sized(width // 2)
    border = region.edges() & wide.edges()

    # Keep pairs where a wide part faces the other edge
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(projected(part, other) > run for part in (db.Edges([edge]) & border).each()):
                found.append(pair)
                break
    return found


def check(gds_path, rules=None):
    """Violations of M1.e, M1.f and M2.e to M5.f in a GDS file's one top cell."""
    import klayout.db as db

    # Read the one top cell
    rules = read_rules() if rules is None else rules
    layout = kit.read_gds(gds_path, WideMetalError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideMetalError(f"{gds_path}: {len(tops)} top cells, one expected")
    top = tops[0]

    # Merge each metal flat
    regions = {}
    for metal in METALS:
        index = layout.find_layer(*kit.layer(f"{metal}.drawing"))
        if index is not None:
            regions[metal] = db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in regions.values()):
        raise WideMetalError(f"{gds_path}: no shape on {', '.join(METALS)} in top cell {top.name}")

    def dbu(value):
        return round(value / layout.dbu)

    # Check each metal against its .e and .f rules
    violations = []
    for metal, region in regions.items():
        prefix = "M1" if metal == "Metal1" else "Mn"
        for suffix in ("e", "f"):
            rule = rules[f"{prefix}.{suffix}"]
            for pair in wide_pairs(region, dbu(rule.space), dbu(rule.width), dbu(rule.run)):
                box = pair.bbox().to_dtype(layout.dbu)
                distance = round(pair.distance() * layout.dbu, 6)
                corners = tuple(round(value, 6) for value in (box.left, box.bottom, box.right, box.top))
                violations.append(Violation(f"M{metal[-1]}.{suffix}", metal, distance, corners))
    return violations


def report(paths, rules=None):
    """Print every file's violations and return 1 if any file has one."""
    rules = read_rules() if rules is None else rules
    names = " ".join(f"M{metal[-1]}.{suffix}" for metal in METALS for suffix in ("e", "f"))
    failed = False
    for path in paths:
        print(f"axmel: checking wide-metal spacing of {path}", flush=True)
        violations = check(path, rules)
        for violation in violations:
            left, bottom, right, top = violation.box
            place = f"({left:g}, {bottom:g}; {right:g}, {top:g})"
            print(f"{violation.rule} {violation.layer}: {violation.distance:g} um at {place}")
        print(f"axmel: wide-metal spacing of {path}: {len(violations)} violations of {names}", flush=True)
        failed = failed or bool(violations)
    return 1 if failed else 0
