"""Liberty writer and reader"""

import re
from pathlib import Path

import pytest

from axmel import liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / f"{liberty.library_name('typ', 1.2, 25)}.lib"
SLEWS = [0.01, 0.04]
LOADS = [0.001, 0.012]
CONSTRAINT_SLEWS = [0.02, 0.08]
THRESHOLDS = {
    **{f"{side}_threshold_pct_{edge}": "50" for side in ("input", "output") for edge in ("rise", "fall")},
    **{f"slew_lower_threshold_pct_{edge}": "20" for edge in ("rise", "fall")},
    **{f"slew_upper_threshold_pct_{edge}": "80" for edge in ("rise", "fall")},
}
TEMPLATES = {
    ("lu_table_template", liberty.DELAY_TEMPLATE): ("input_net_transition", "total_output_net_capacitance"),
    ("power_lut_template", liberty.ENERGY_TEMPLATE): ("input_transition_time", "total_output_net_capacitance"),
    ("lu_table_template", liberty.CONSTRAINT_TEMPLATE): ("related_pin_transition", "constrained_pin_transition"),
    ("lu_table_template", liberty.PULSE_TEMPLATE): ("related_pin_transition", None),
}


def grid(template, values):
    return liberty.Table(template, SLEWS, LOADS, values)


def small():
    """One latch with a data check, a pulse width, one delay arc and its energy."""
    constraint = liberty.Table(liberty.CONSTRAINT_TEMPLATE, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                               [[0.0416016, 0.0503516], [0.0678516, 0.0547266]])
    data = liberty.Pin("D", "input", 0.0121086, timings=[
        liberty.Timing("CK", "hold_falling", tables={"rise_constraint": constraint, "fall_constraint": constraint}),
        liberty.Timing("CK", "setup_falling", tables={"rise_constraint": constraint, "fall_constraint": constraint}),
    ])
    pulse = liberty.Table(liberty.PULSE_TEMPLATE, [0.05], None, [0.0884375])
    clock = liberty.Pin("CK", "input", 0.0136964, clock=True,
                        timings=[liberty.Timing("CK", "min_pulse_width", tables={"rise_constraint": pulse})])
    delays = {"cell_rise": grid(liberty.DELAY_TEMPLATE, [[0.0123456789, 0.0576543], [0.0601, 0.0712345678]]),
              "cell_fall": grid(liberty.DELAY_TEMPLATE, [[0.0433676, 0.0592011], [0.0466247, 0.0686306]])}
    energy = liberty.Power("D", grid(liberty.ENERGY_TEMPLATE, [[0.0241, 0.0187], [0.0243, 0.0189]]),
                           grid(liberty.ENERGY_TEMPLATE, [[0.0238, 0.0184], [0.0240, 0.0186]]))
    output = liberty.Pin("Q", "output", function="IQ", max_capacitance=0.024,
                         timings=[liberty.Timing("D", "combinational", "positive_unate", delays)], powers=[energy])
    storage = [liberty.Storage("latch", ("IQ", "IQN"), {"enable": "CK", "data_in": "D"})]
    cell = liberty.Cell("mcml_latch", 145.152, 240.123456, [("!CK&!D", 239.9), ("CK&D", 240.3)], storage,
                        [data, clock, output])
    return liberty.Library("mcml_typ_1p20V_25C", "axmel lib", 1.2, 25, "typ", SLEWS, LOADS, CONSTRAINT_SLEWS,
                           0.05, [cell])


@pytest.fixture
def written():
    return liberty.parse(liberty.text(small()))


@pytest.fixture(scope="module")
def typical():
    assert TYPICAL.is_file(), f"{TYPICAL} is missing: run make lib"
    return liberty.read(TYPICAL)


def check_header(top):
    for key, value in THRESHOLDS.items():
        assert top.attributes.get(key) == value, key
    assert top.attributes["capacitive_load_unit"] == "1 pf"
    assert top.attributes["time_unit"] == "1ns"
    for (kind, name), variables in TEMPLATES.items():
        template = top.one(kind, name)
        print(f"  {kind} {name}: {template.attributes.get('variable_1')}, {template.attributes.get('variable_2')}")
        assert (template.attributes.get("variable_1"), template.attributes.get("variable_2")) == variables


# Header and templates

def test_header_of_the_written_text(written):
    print("thresholds 50 for delays and 20/80 for slews, loads in pF, each template's variables in order")
    check_header(written)
    assert written.one("lu_table_template", liberty.CONSTRAINT_TEMPLATE).numbers("index_1") == CONSTRAINT_SLEWS
    assert written.one("lu_table_template", liberty.CONSTRAINT_TEMPLATE).numbers("index_2") == CONSTRAINT_SLEWS
    assert written.one("lu_table_template", liberty.DELAY_TEMPLATE).numbers("index_2") == LOADS


def test_header_of_the_committed_typical_library(typical):
    print(f"the same header in {TYPICAL.name}")
    check_header(typical)


# Top group

def test_top_group_is_the_library(written, tmp_path):
    print("the writer's top group is library, and read takes the written file back")
    assert (written.kind, written.name) == ("library", "mcml_typ_1p20V_25C")
    path = liberty.write(small(), tmp_path / "small.lib")
    assert liberty.read(path).kind == "library"


def test_read_refuses_another_top_group(cases):
    print("a file whose top group is a cell is parsed, but not read as a library")
    assert liberty.parse((cases / "liberty_not_library.lib").read_text()).kind == "cell"
    with pytest.raises(liberty.LibertyError, match="the top group is cell, not library") as error:
        liberty.read(cases / "liberty_not_library.lib")
    print(error.value)


@pytest.mark.parametrize("name, text, message", [
    ("missing.lib", None, "No such file"),
    ("empty.lib", "/* nothing */\n", "empty"),
    ("unclosed.lib", 'library (x) {\n  capacitive_load_unit (1, pf;\n}\n', "never closed"),
])
def test_missing_or_garbled_file_fails(tmp_path, name, text, message):
    print(f"{name} must fail with {message!r}")
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message) as error:
        liberty.read(path)
    print(error.value)


# Numbers

@pytest.mark.parametrize("value, text", [
    (0.0123456789, "0.0123457"),
    (0.0576543, "0.0576543"),
    (145.152, "145.152"),
    (240.123456, "240.123"),
    (123456.7, "123457"),
    (1234567.0, "1.23457e+06"),
    (-0.00123456789, "-0.00123457"),
    (1.2, "1.2"),
    (0, "0"),
])
def test_number_keeps_six_digits(value, text):
    print(f"{value!r} is written {text}")
    assert liberty.number(value) == text


def test_written_values_read_back_to_six_digits(written):
    print("the written tables and attributes read back within six significant digits")
    cell = written.one("cell", "mcml_latch")
    arc = cell.one("pin", "Q").one("timing")
    assert arc.one("cell_rise").numbers("values") == [0.0123457, 0.0576543, 0.0601, 0.0712346]
    assert arc.one("cell_fall").numbers("values") == [0.0433676, 0.0592011, 0.0466247, 0.0686306]
    assert cell.numbers("cell_leakage_power") == [240.123]
    assert cell.one("pin", "D").numbers("capacitance") == [0.0121086]


def test_committed_numbers_have_six_digits_at_most():
    print(f"every number of {TYPICAL.name} is as number() writes it")
    words = re.findall(r"(?<![\w.])-?\d+\.\d+(?:e[-+]\d+)?(?![\w.])", TYPICAL.read_text())
    print(f"  {len(words)} numbers")
    assert words
    wrong = [word for word in words if liberty.number(float(word)) != word]
    assert not wrong, wrong[:10]
    assert any(len(word.lstrip("-0.").replace(".", "")) == 6 for word in words)


# Cells

def test_cell_reads_back(written):
    print("the cell's storage, pins, arcs and energy read back as built")
    cell = written.one("cell", "mcml_latch")
    latch = cell.one("latch")
    assert latch.name == "IQ, IQN"
    assert latch.attributes == {"enable": "CK", "data_in": "D"}
    assert [group.attributes["when"] for group in cell.all("leakage_power")] == ["!CK&!D", "CK&D"]
    assert [pin.name for pin in cell.all("pin")] == ["D", "CK", "Q"]
    assert cell.one("pin", "CK").attributes["clock"] == "true"
    data = cell.one("pin", "D")
    assert [timing.attributes["timing_type"] for timing in data.all("timing")] == ["hold_falling", "setup_falling"]
    setup = data.all("timing")[1].one("rise_constraint")
    assert setup.name == liberty.CONSTRAINT_TEMPLATE
    assert setup.numbers("values") == [0.0416016, 0.0503516, 0.0678516, 0.0547266]
    pulse = cell.one("pin", "CK").one("timing").one("rise_constraint")
    assert (pulse.name, pulse.numbers("index_1"), pulse.numbers("values")) == (liberty.PULSE_TEMPLATE, [0.05],
                                                                               [0.0884375])
    output = cell.one("pin", "Q")
    assert output.attributes["function"] == "IQ"
    arc = output.one("timing")
    assert (arc.attributes["related_pin"], arc.attributes["timing_sense"],
            arc.attributes["timing_type"]) == ("D", "positive_unate", "combinational")
    assert arc.one("cell_rise").numbers("index_1") == SLEWS
    assert arc.one("cell_rise").numbers("index_2") == LOADS
    energy = output.one("internal_power")
    assert energy.one("rise_power").name == liberty.ENERGY_TEMPLATE
    assert energy.one("fall_power").numbers("values") == [0.0238, 0.0184, 0.0240, 0.0186]


def test_garbled_cell_is_not_written():
    print("a table row of the wrong length, and an area that is no number, fail")
    library = small()
    library.cells[0].pins[2].timings[0].tables["cell_fall"].values[1] = [0.0466247]
    with pytest.raises(liberty.LibertyError, match="a row of 1 values"):
        liberty.text(library)
    library = small()
    library.cells[0].area = float("nan")
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        liberty.text(library)
