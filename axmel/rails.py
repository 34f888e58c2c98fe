"""Supply rail current between taps"""

from axmel import InputError, template

TAP = "cml_tap"
# Fast-corner supply current of each cell in mA, from the operating-point bench (tail current 216 uA)
CELL_CURRENT_MA = {"cml_tap": 0.0, "mcml_latch": 0.22}


class RailError(InputError):
    """A row whose rails are fed badly, or that names a cell of unknown current."""


def widths(row):
    """Each cell's width, from its generator."""
    from axmel import cells

    return {name: cells.generator(name).WIDTH for name in row if name in cells.GENERATORS}


def worst_rail_current(row, currents=None, sizes=None):
    """The largest current in mA that any piece of a row's Metal1 rails carries, with every tap held at its supply.

    Between two taps a rail is fed from both ends, and each cell's current splits by where it lies, as in a uniform
    wire. A row that does not begin and end with a tap is refused."""
    currents = CELL_CURRENT_MA if currents is None else currents
    sizes = widths(row) if sizes is None else sizes
    if not row or row[0] != TAP or row[-1] != TAP:
        raise RailError(f"a row must begin and end with {TAP}: {' '.join(row) or 'empty'}")
    if unknown := sorted({name for name in row if name not in currents or name not in sizes}):
        raise RailError(f"no current or width known for {', '.join(unknown)}")
    worst, x, span = 0.0, 0.0, []
    for name in row:
        width = sizes[name]
        if name == TAP:
            if span:
                start, end = span[0][0], x
                left = sum(current * (end - centre) / (end - start) for centre, current in span[1:])
                right = sum(current * (centre - start) / (end - start) for centre, current in span[1:])
                worst = max(worst, left, right)
            span = [(x + width, 0.0)]
        else:
            span.append((x + width / 2, currents[name]))
        x += width
    return worst


def widest_span(row, sizes):
    """The most slices that lie between two taps of a row."""
    widest, span = 0.0, 0.0
    for name in row:
        if name == TAP:
            widest, span = max(widest, span), 0.0
        else:
            span += template.slices(sizes[name])
    return max(widest, span)


def check_row(row, currents=None, sizes=None):
    """Refuse a row with too many slices between taps, or whose rails carry more than the kit's limit for a rail
    of the template's width."""
    limit = template.RAIL_CURRENT_LIMIT_MA_PER_UM * (template.VSS_RAIL[1] - template.VSS_RAIL[0])
    sizes = widths(row) if sizes is None else sizes
    current = worst_rail_current(row, currents, sizes)
    if (span := widest_span(row, sizes)) > template.MAX_SLICES_BETWEEN_TAPS:
        raise RailError(f"{span:g} slices between two taps, more than {template.MAX_SLICES_BETWEEN_TAPS}: {' '.join(row)}")
    # Compare at a nanoampere, below which the sum of shares is rounding
    if round(current, 6) > limit:
        raise RailError(f"{current:.3f} mA on a rail limited to {limit:.3f} mA: {' '.join(row)}")
    return current
