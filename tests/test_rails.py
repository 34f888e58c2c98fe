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
    assert rails.check_row(row, {"cml_tap": 0, "cell": 2 * limit}, SIZES).rail_ma == pytest.approx(limit)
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

    # Each latch sends half its 0.24 mA to each tap, as do the 0.48 mA flip-flop and the 0.44 mA cml_bias from the
    # middle of their rows, and a strap collects one tap of each of the five rows
    sizes = {"cml_tap": 2.4, "mcml_latch": 9.6, "mcml_latch_split": 9.6, "mcml_latch_fbclk": 9.6, "mcml_msff": 19.2,
             "cml_bias": 19.2}
    for row in mcml_array.ROWS:
        load = rails.check_row(row, sizes=sizes)
        print(row, load)
        expected = 0.22 if "cml_bias" in row else 0.24
        assert load.rail_ma == pytest.approx(expected)
        assert load.taps == [(0.0, pytest.approx(expected)), (pytest.approx(21.6), pytest.approx(expected))]
    strap = rails.check_rows(mcml_array.ROWS, sizes=sizes)
    print("strap", strap)
    assert strap == pytest.approx(4 * 0.24 + 0.22)


def test_array_generator_refuses_a_bad_row(tmp_path, monkeypatch):
    from axmel import build
    from axmel.cells import mcml_array

    wide = ["cml_tap", *["mcml_latch"] * 9, "cml_tap"]
    monkeypatch.setattr(mcml_array, "ROWS", [wide] * 5)
    with pytest.raises(rails.RailError, match="9 slices between two taps"):
        build.build_cells(["mcml_array"], tmp_path)
    print("left behind", sorted(path.name for path in tmp_path.rglob("*")))
    assert not list(tmp_path.rglob("*.gds"))


def test_clock_drivers_between_taps_fail():
    # Review of the architecture's text, case 2: four two-slice clock drivers of 0.8 mA obey a rule by slice count, yet put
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


def test_taps_collect_by_hand_either_order():
    # Centres at 1/4 and 3/4 of a 19.2 um span: 0.75 x 0.4 + 0.25 x 0.2 to the near tap, the rest to the far one
    currents = {"cml_tap": 0, "big": 0.4, "small": 0.2}
    one = rails.row_load(["cml_tap", "big", "small", "cml_tap"], currents, SIZES).taps
    other = rails.row_load(["cml_tap", "small", "big", "cml_tap"], currents, SIZES).taps
    print(one, other)
    assert one == [(0.0, pytest.approx(0.35)), (21.6, pytest.approx(0.25))]
    assert other == [(0.0, pytest.approx(0.25)), (21.6, pytest.approx(0.35))]


def test_shared_tap_collects_both_sides():
    # Second review, S3: a tap between two spans takes from both
    currents = {"cml_tap": 0, "cell": 0.4}
    load = rails.row_load(["cml_tap", "cell", "cml_tap", "cell", "cml_tap"], currents, SIZES)
    assert [current for _, current in load.taps] == pytest.approx([0.2, 0.4, 0.2])


def test_stack_one_cut_short_fails():
    # Two rail pieces at their 1 mA limit meet in the middle tap: 2.0 mA, five cuts' worth at 0.4 mA a cut
    currents = {"cml_tap": 0, "cell": 2.0}
    row = ["cml_tap", "cell", "cml_tap", "cell", "cml_tap"]
    load = rails.check_row(row, currents, SIZES, cuts=5)
    print("middle tap", load.taps[1])
    assert load.taps[1][1] == pytest.approx(2.0)
    with pytest.raises(rails.RailError, match="tap at x = 12 um collects 2.000 mA, more than its 4 cuts"):
        rails.check_row(row, currents, SIZES, cuts=4)


def test_drawn_stack_carries_a_full_tap():
    from axmel.cells import cml_tap

    cuts, strap = rails.tap_design()
    print("cuts", cuts, "strap", strap)
    assert cuts == cml_tap.CUT_ROWS * cml_tap.CUT_COLUMNS
    assert cuts * rails.VIA_CURRENT_LIMIT_MA >= 2 * template.RAIL_CURRENT_LIMIT_MA_PER_UM * 1.0


def test_strap_just_over_its_limit_fails():
    # Four rows send 0.25 mA into each tap column; a 0.5 um strap carries 1.0 mA
    rows = [["cml_tap", "cell", "cml_tap"]] * 4
    currents = {"cml_tap": 0, "cell": 0.5}
    assert rails.check_rows(rows, currents, SIZES, strap_width=0.5) == pytest.approx(1.0)
    with pytest.raises(rails.RailError, match="straps over x = 0 um carry 1.000 mA"):
        rails.check_rows(rows, currents, SIZES, strap_width=0.499)


def test_worst_strap_either_order():
    currents = {"cml_tap": 0, "big": 0.4, "small": 0.2}
    one = rails.check_rows([["cml_tap", "big", "small", "cml_tap"]] * 3, currents, SIZES)
    other = rails.check_rows([["cml_tap", "small", "big", "cml_tap"]] * 3, currents, SIZES)
    assert one == pytest.approx(other) == pytest.approx(3 * 0.35)


@pytest.mark.parametrize("row, heavy", [
    (["cml_tap", "big", "small", "cml_tap"], 0),
    (["cml_tap", "small", "big", "cml_tap"], 21.6),
])
def test_heavier_strap_either_side_fails(row, heavy):
    # Four rows put 1.4 mA into one tap column and 1.0 mA into the other; a 0.6 um strap carries 1.2 mA
    currents = {"cml_tap": 0, "big": 0.4, "small": 0.2}
    with pytest.raises(rails.RailError, match=f"straps over x = {heavy:g} um carry 1.400 mA") as caught:
        rails.check_rows([row] * 4, currents, SIZES, strap_width=0.6)
    print(caught.value)


def test_no_rows_fail():
    with pytest.raises(rails.RailError, match="no row"):
        rails.check_rows([])
