"""Supply current of placed rows"""

import dataclasses

from axmel import InputError, template

TAP = "cml_tap"
# Fast-corner supply current of each cell in mA, rounded up from the margin bench with VBN from cml_bias (tail
# current 238 uA) and, for cml_bias itself, from its extracted netlist with IREF (0.434 mA)
CELL_CURRENT_MA = {"cml_tap": 0.0, "mcml_latch": 0.24, "mcml_latch_split": 0.24, "mcml_latch_fbclk": 0.24,
                   "mcml_msff": 0.48, "cml_bias": 0.44}
# Kit limits from the SG13G2 process specification, section Maximum Current Densities. The tech LEF gives the
# cut figure as DCCURRENTDENSITY 0.4, which LEF would read as mA/um2; the specification states mA a via.
VIA_CURRENT_LIMIT_MA = 0.4
STRAP_CURRENT_LIMIT_MA_PER_UM = 2.0


class RailError(InputError):
    """A row whose rails are fed badly, or that names a cell of unknown current."""


@dataclasses.dataclass
class RowLoad:
    rail_ma: float  # largest current on a piece of the Metal1 rails
    taps: list  # (x of the tap's left edge in um, current it collects in mA)


def widths(row):
    """Each cell's width, from its generator."""
    from axmel import cells

    return {name: cells.generator(name).WIDTH for name in row if name in cells.GENERATORS}


def tap_design():
    """Cuts on each via level of a tap stack, and the narrower Metal5 strap's width in um, from the generator."""
    from axmel.cells import cml_tap

    straps = (cml_tap.VSS_STRAP, cml_tap.VDD_STRAP)
    return cml_tap.CUTS, min(high - low for low, high in straps)


def row_load(row, currents=None, sizes=None):
    """The current on the worst piece of a row's Metal1 rails and the current each tap collects, with every tap
    held at its supply.

    Between two taps a rail is fed from both ends, and each cell's current splits by where it lies, as in a uniform
    wire. A row that does not begin and end with a tap is refused."""
    currents = CELL_CURRENT_MA if currents is None else currents
    sizes = widths(row) if sizes is None else sizes
    if not row or row[0] != TAP or row[-1] != TAP:
        raise RailError(f"a row must begin and end with {TAP}: {' '.join(row) or 'empty'}")
    if unknown := sorted({name for name in row if name not in currents or name not in sizes}):
        raise RailError(f"no current or width known for {', '.join(unknown)}")
    worst, x, span, taps = 0.0, 0.0, [], []
    for name in row:
        width = sizes[name]
        if name == TAP:
            collected = 0.0
            if span:
                start, end = span[0][0], x
                left = sum(current * (end - centre) / (end - start) for centre, current in span[1:])
                right = sum(current * (centre - start) / (end - start) for centre, current in span[1:])
                worst = max(worst, left, right)
                taps[-1][1] += left
                collected = right
            taps.append([x, collected])
            span = [(x + width, 0.0)]
        else:
            span.append((x + width / 2, currents[name]))
        x += width
    return RowLoad(worst, [tuple(tap) for tap in taps])


def worst_rail_current(row, currents=None, sizes=None):
    """The largest current in mA that any piece of a row's Metal1 rails carries."""
    return row_load(row, currents, sizes).rail_ma


def widest_span(row, sizes):
    """The most slices that lie between two taps of a row."""
    widest, span = 0.0, 0.0
    for name in row:
        if name == TAP:
            widest, span = max(widest, span), 0.0
        else:
            span += template.slices(sizes[name])
    return max(widest, span)


def check_row(row, currents=None, sizes=None, cuts=None):
    """Refuse a row with too many slices between taps, a rail piece over the kit's limit for a rail of the
    template's width, or a tap that collects more than its via cuts carry."""
    limit = template.RAIL_CURRENT_LIMIT_MA_PER_UM * (template.VSS_RAIL[1] - template.VSS_RAIL[0])
    sizes = widths(row) if sizes is None else sizes
    cuts = tap_design()[0] if cuts is None else cuts
    load = row_load(row, currents, sizes)
    if (span := widest_span(row, sizes)) > template.MAX_SLICES_BETWEEN_TAPS:
        raise RailError(f"{span:g} slices between two taps, more than {template.MAX_SLICES_BETWEEN_TAPS}: {' '.join(row)}")

    # Compare at a nanoampere, below which the sum of shares is rounding
    if round(load.rail_ma, 6) > limit:
        raise RailError(f"{load.rail_ma:.3f} mA on a rail limited to {limit:.3f} mA: {' '.join(row)}")
    for x, current in load.taps:
        if round(current, 6) > cuts * VIA_CURRENT_LIMIT_MA:
            raise RailError(f"the tap at x = {x:g} um collects {current:.3f} mA, more than its {cuts} cuts a level "
                            f"carry ({cuts * VIA_CURRENT_LIMIT_MA:.3f} mA): {' '.join(row)}")
    return load


def check_rows(rows, currents=None, sizes=None, cuts=None, strap_width=None):
    """Check every row, then the Metal5 straps over each tap column; gives the largest strap current in mA.

    A strap runs over every row and is taken as fed from one end, so it carries the sum of the taps under it."""
    default_cuts, default_width = tap_design()
    cuts = default_cuts if cuts is None else cuts
    strap_width = default_width if strap_width is None else strap_width
    limit = STRAP_CURRENT_LIMIT_MA_PER_UM * strap_width
    columns = {}
    for row in rows:
        for x, current in check_row(row, currents, sizes, cuts).taps:
            columns[round(x, 3)] = columns.get(round(x, 3), 0.0) + current
    if not columns:
        raise RailError("no row to check")
    for x, current in sorted(columns.items()):
        if round(current, 6) > limit:
            raise RailError(f"the Metal5 straps over x = {x:g} um carry {current:.3f} mA, more than "
                            f"{limit:.3f} mA for {strap_width:g} um")
    return max(columns.values())
