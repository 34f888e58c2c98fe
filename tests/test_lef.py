"""LEF writer"""

import klayout.db as db
import pytest

from axmel import lef


def write_pin_cell(path, labels):
    """A one-pin cell on Metal1 with the given labels inside the pin shape."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pin_cell")

    # Draw outline, metal and pin
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 2400, 15120))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2400, 1000))
    cell.shapes(layout.layer(8, 2)).insert(db.Box(0, 0, 2400, 1000))

    # Place labels side by side in the pin
    texts = cell.shapes(layout.layer(8, 25))
    for index, label in enumerate(labels):
        texts.insert(db.Text(label, db.Trans(600 + 1200 * index, 500)))
    layout.write(str(path))
    return path


def test_pin_with_two_labels_fails(tmp_path):
    gds = write_pin_cell(tmp_path / "two.gds", ["A", "B"])
    with pytest.raises(lef.LefError, match=r"Metal1 pin at .* has labels \['A', 'B'\]") as error:
        lef.write(gds, tmp_path / "two.lef", {"A": "I", "B": "I"}, "# test")
    print(error.value)
    assert not (tmp_path / "two.lef").exists()


def test_pin_with_one_label_is_named(tmp_path):
    gds = write_pin_cell(tmp_path / "one.gds", ["A"])
    text = lef.write(gds, tmp_path / "one.lef", {"A": "I"}, "# test").read_text()
    pin = text.split("  PIN A\n", 1)[1].split("  END A\n", 1)[0]
    print(pin)
    assert "DIRECTION INPUT ;" in pin
    assert "LAYER Metal1 ;" in pin
    assert "RECT 0.000 0.000 2.400 1.000 ;" in pin


def test_bias_rail_pins_abut_and_signal_pins_do_not(tmp_path):
    for name, shape in (("VBN", True), ("VRB", True), ("VDD", True), ("A", False)):
        gds = write_pin_cell(tmp_path / f"{name}.gds", [name])
        text = lef.write(gds, tmp_path / f"{name}.lef", {name: "I"}, "# test").read_text()
        pin = text.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]
        print(name, "abuts" if "SHAPE ABUTMENT" in pin else "does not abut")
        assert ("SHAPE ABUTMENT ;" in pin) == shape
