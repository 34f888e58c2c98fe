"""Rail current between taps"""

import pytest

from axmel import rails, template

SIZES = {"cml_tap": 2.4, "cell": 9.6, "small": 9.6, "big": 9.6}


def test_one_cell_splits_evenly():
    # One cell in the middle of a span draws half of its current through each tap
    current = rails.worst_rail_current(["cml_tap", "cell", "cml_tap"], {"cml_tap": 0, "cell": 0.2}, SIZES)
    print("worst", current)
    assert current == pytest.approx(0.1)


def test_two_cells_by_hand():
    # Centres at 1/4 and 3/4 of the span: the left tap takes 3/4 of one and 1/4 of the other
    current = rails.worst_rail_current(["cml_tap", "big", "small", "cml_tap"], {"cml_tap": 0, "big": 0.4, "small": 0.2},
                                       SIZES)
    assert current == pytest.approx(0.75 * 0.4 + 0.25 * 0.2)


def test_worst_side_either_order():
    currents = {"cml_tap": 0, "big": 0.4, "small": 0.2}
    one = rails.worst_rail_current(["cml_tap", "big", "small", "cml_tap"], currents, SIZES)
    other = rails.worst_rail_current(["cml_tap", "small", "big", "cml_tap"], currents, SIZES)
    assert one == pytest.approx(other) == pytest.approx(0.35)


def test_worst_span_either_order():
    currents = {"cml_tap": 0, "big": 0.4, "small": 0.2}
    one = rails.worst_rail_current(["cml_tap", "big", "cml_tap", "small", "cml_tap"], currents, SIZES)
    other = rails.worst_rail_current(["cml_tap", "small", "cml_tap", "big", "cml_tap"], currents, SIZES)
    assert one == pytest.approx(other) == pytest.approx(0.2)


def test_limit_just_met_and_just_past():
    limit = template.RAIL_CURRENT_LIMIT_MA_PER_UM * (template.VSS_RAIL[1] - template.VSS_RAIL[0])
    row = ["cml_tap", "cell", "cml_tap"]
    assert rails.check_row(row, {"cml_tap": 0, "cell": 2 * limit}, SIZES) == pytest.approx(limit)
    with pytest.raises(rails.RailError, match="mA on a rail"):
        rails.check_row(row, {"cml_tap": 0, "cell": 2 * limit + 0.002}, SIZES)


def test_row_must_end_with_taps():
    with pytest.raises(rails.RailError, match="begin and end"):
        rails.worst_rail_current(["cml_tap", "cell"], {"cml_tap": 0, "cell": 0.1}, SIZES)
    with pytest.raises(rails.RailError, match="begin and end"):
        rails.worst_rail_current([], {}, SIZES)


def test_unknown_cell_fails():
    with pytest.raises(rails.RailError, match="no current or width known for nocell"):
        rails.worst_rail_current(["cml_tap", "nocell", "cml_tap"])


def test_array_rows_meet_the_limit():
    from axmel.cells import mcml_array

    sizes = {"cml_tap": 2.4, "mcml_latch": 9.6}
    for row in mcml_array.ROWS:
        print(row, rails.check_row(row, sizes=sizes))


def test_clock_drivers_between_taps_fail():
    # Second review, case 2: four two-slice clock drivers of 0.8 mA obey a rule by slice count, yet put
    # 1.6 mA on each end of the rail
    row = ["cml_tap", "cml_buf_4", "cml_buf_4", "cml_buf_4", "cml_buf_4", "cml_tap"]
    currents = {"cml_tap": 0.0, "cml_buf_4": 0.8}
    sizes = {"cml_tap": 2.4, "cml_buf_4": 19.2}
    assert rails.worst_rail_current(row, currents, sizes) == pytest.approx(1.6)
    with pytest.raises(rails.RailError):
        rails.check_row(row, currents, sizes)


def test_slices_between_taps_just_met_and_just_past():
    currents = {"cml_tap": 0.0, "cell": 0.01}
    eight = ["cml_tap", *["cell"] * 8, "cml_tap"]
    print("eight slices", rails.check_row(eight, currents, SIZES))
    with pytest.raises(rails.RailError, match="9 slices between two taps"):
        rails.check_row(["cml_tap", *["cell"] * 9, "cml_tap"], currents, SIZES)


def test_widest_span_either_order():
    sizes = {"cml_tap": 2.4, "cell": 9.6, "wide": 19.2}
    assert rails.widest_span(["cml_tap", "wide", "cml_tap", "cell", "cml_tap"], sizes) == 2
    assert rails.widest_span(["cml_tap", "cell", "cml_tap", "wide", "cml_tap"], sizes) == 2
