"""Wide-metal spacing check"""

import json

import klayout.db as db
import pytest

from axmel import kit, widemetal


def write_gds(folder, shapes, name="lines.gds", tops=("top",)):
    """A GDS with boxes given as (metal, left, bottom, right, top) in um, all in the first top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(top) for top in tops]
    for metal, *corners in shapes:
        index = layout.layer(*kit.layer(f"{metal}.drawing"))
        cells[0].shapes(index).insert(db.DBox(*corners))
    path = folder / name
    layout.write(str(path))
    return path


def two_lines(metal, width, gap, length=20.0, other_width=None):
    """A line at x = 0 and another to its right, gap um apart."""
    other_width = width if other_width is None else other_width
    return [(metal, 0, 0, width, length), (metal, width + gap, 0, width + gap + other_width, length)]


def refused(call, *args, match=None):
    with pytest.raises(widemetal.WideMetalError, match=match) as caught:
        call(*args)
    print(f"refused: {caught.value}")


def run_check(folder, shapes):
    found = widemetal.check(write_gds(folder, shapes))
    print(f"{len(shapes)} shapes: {found or 'no violation'}")
    return found


# Spacing of two wide lines


@pytest.mark.parametrize("gap, rules", [(0.23, ["M2.e"]), (0.24, [])])
def test_wide_lines(tmp_path, gap, rules):
    found = run_check(tmp_path, two_lines("Metal2", 1.0, gap))
    assert [violation.rule for violation in found] == rules
    if found:
        assert found[0].layer == "Metal2"
        assert found[0].distance == pytest.approx(0.23)
        assert found[0].box == pytest.approx((1.0, 0.0, 1.23, 20.0))


@pytest.mark.parametrize("gap, rules", [(0.21, ["M1.e"]), (0.22, [])])
def test_metal1(tmp_path, gap, rules):
    found = run_check(tmp_path, two_lines("Metal1", 1.0, gap))
    assert [violation.rule for violation in found] == rules


@pytest.mark.parametrize("vss_right, vdd_left, rules", [(1.09, 1.31, ["M5.e"]), (1.08, 1.32, [])])
def test_metal5_rails(tmp_path, vss_right, vdd_left, rules):
    found = run_check(tmp_path, [("Metal5", 0, 0, vss_right, 60.48), ("Metal5", vdd_left, 0, 2.40, 60.48)])
    assert [violation.rule for violation in found] == rules
    if found:
        assert found[0].distance == pytest.approx(0.22)


@pytest.mark.parametrize("gap, rules", [(0.5, ["M3.f"]), (0.6, [])])
def test_very_wide_lines(tmp_path, gap, rules):
    found = run_check(tmp_path, two_lines("Metal3", 10.5, gap))
    assert [violation.rule for violation in found] == rules


# Width and run limits


@pytest.mark.parametrize(
    "width, wide_left, failing",
    [(0.39, True, False), (0.39, False, False), (0.40, True, True), (0.40, False, True)],
)
def test_width_limit(tmp_path, width, wide_left, failing):
    if wide_left:
        shapes = two_lines("Metal2", width, 0.23, other_width=0.2)
    else:
        shapes = two_lines("Metal2", 0.2, 0.23, other_width=width)
    found = run_check(tmp_path, shapes)
    assert [violation.rule for violation in found] == (["M2.e"] if failing else [])


@pytest.mark.parametrize("facing, failing", [(1.00, False), (1.01, True)])
def test_run_limit(tmp_path, facing, failing):
    shapes = [("Metal2", 0, 0, 1.0, 20.0), ("Metal2", 1.23, 20.0 - facing, 2.23, 40.0 - facing)]
    found = run_check(tmp_path, shapes)
    assert [violation.rule for violation in found] == (["M2.e"] if failing else [])


@pytest.mark.parametrize(
    "wide_length, wide_left, failing",
    [(0.8, True, False), (1.0, False, False), (1.01, True, True), (2.0, False, True)],
)
def test_short_wide_stretch(tmp_path, wide_length, wide_left, failing):
    # Widen one of two narrow lines over a short stretch
    if wide_left:
        widened = [("Metal2", 0, 0, 0.2, 20.0), ("Metal2", -0.8, 5.0, 0.2, 5.0 + wide_length)]
        shapes = widened + [("Metal2", 0.42, 0, 0.62, 20.0)]
    else:
        widened = [("Metal2", 0.42, 0, 0.62, 20.0), ("Metal2", 0.42, 5.0, 1.42, 5.0 + wide_length)]
        shapes = [("Metal2", 0, 0, 0.2, 20.0)] + widened
    found = run_check(tmp_path, shapes)
    assert [violation.rule for violation in found] == (["M2.e"] if failing else [])


def test_narrow_lines_pass(tmp_path):
    assert run_check(tmp_path, two_lines("Metal2", 0.2, 0.22)) == []


def test_lines_in_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, line = layout.create_cell("top"), layout.create_cell("line")
    line.shapes(layout.layer(*kit.layer("Metal4.drawing"))).insert(db.DBox(0, 0, 1.0, 20.0))
    for x in (0, 1.23):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    before = path.read_bytes()
    found = widemetal.check(path)
    print(f"two placed lines: {found}")
    assert [violation.rule for violation in found] == ["M4.e"]
    assert path.read_bytes() == before


def test_notch(tmp_path):
    shapes = [("Metal2", 0, 0, 1.0, 6.0), ("Metal2", 1.23, 0, 2.23, 6.0), ("Metal2", 0, 0, 2.23, 1.0)]
    found = run_check(tmp_path, shapes)
    assert [violation.rule for violation in found] == ["M2.e"]
    assert found[0].box == pytest.approx((1.0, 1.0, 1.23, 6.0))


# Report


def test_report(tmp_path, capsys):
    failing = write_gds(tmp_path, two_lines("Metal2", 1.0, 0.23), "failing.gds")
    passing = write_gds(tmp_path, two_lines("Metal2", 1.0, 0.24), "passing.gds")
    assert widemetal.report([passing]) == 0
    assert widemetal.report([passing, failing]) == 1
    # A failing file ahead of a passing one still fails the run
    assert widemetal.report([failing, passing]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"wide-metal spacing of {failing}: 1 violations of M1.e M1.f M2.e" in output
    assert "M2.e Metal2: 0.23 um" in output


# Inputs the check refuses


def test_missing_gds(tmp_path):
    refused(widemetal.check, tmp_path / "absent.gds", match="no such file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes([0x00, 0x06, 0x7F, 0x13, 0xA5, 0xFF, 0x42, 0x00, 0x01]))
    refused(widemetal.check, path, match="unreadable")


def test_no_metal(tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(*kit.layer("Activ.drawing"))).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "active.gds"))
    refused(widemetal.check, tmp_path / "active.gds", match="no shape on Metal1")


def test_no_top_cell(tmp_path):
    refused(widemetal.check, write_gds(tmp_path, [], tops=()), match="0 top cells")


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path, two_lines("Metal2", 1.0, 0.23), tops=("top", "other"))
    refused(widemetal.check, path, match="2 top cells")


# Rule values


def test_kit_rules():
    rules = widemetal.read_rules()
    print(rules)
    assert rules["M1.e"] == (0.22, 0.3, 1.0)
    assert rules["Mn.e"] == (0.24, 0.39, 1.0)
    assert rules["Mn.f"] == (0.6, 10.0, 10.0)


def test_rules_missing_key(tmp_path):
    values = json.loads((kit.kit_root() / widemetal.RULE_FILE).read_text())
    del values["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    refused(widemetal.read_rules, path, match="Mn_e_cr")


def test_rules_garbled(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_e": 0.22,')
    refused(widemetal.read_rules, path, match="JSONDecodeError")


def test_rules_missing_file(tmp_path):
    refused(widemetal.read_rules, tmp_path / "absent.json", match="absent.json")


# KLayout semantics the check relies on


def test_projection_limit_is_inclusive():
    lines = db.Region([db.Box(0, 0, 1000, 1000), db.Box(1230, 0, 2230, 1000)])
    counts = {
        limit: lines.space_check(240, False, db.Metrics.Projection, None, limit, None).count() for limit in (1000, 1001)
    }
    print(f"pairs by min_projection: {counts}")
    assert counts == {1000: 1, 1001: 0}


def test_edge_and_keeps_coincident_parts():
    edge = db.Edges([db.Edge(0, 0, 0, 5000)])
    reversed_part = edge & db.Edges([db.Edge(0, 9000, 0, 3000)])
    touching = edge & db.Edges([db.Edge(0, 5000, 0, 9000)])
    print(f"reversed overlap: {reversed_part}, touching: {touching}")
    assert list(reversed_part.each()) == [db.Edge(0, 3000, 0, 5000)]
    assert touching.is_empty()
