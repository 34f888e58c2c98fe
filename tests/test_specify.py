"""Verilog timing from Liberty"""

import os
import re
import shutil
import stat
import subprocess

import pytest

from axmel import InputError, files, liberty, specify
from axmel.liberty import LibertyError

CELLS = specify.ROOT / "cells"
BLOCK = re.compile(rf"{re.escape(specify.BEGIN)}\n(.*?){re.escape(specify.END)}\n", re.S)


@pytest.fixture
def library(cases):
    return liberty.read(cases / "specify_cells.lib")


# Cells built in the test

SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16]
LOADS = [0.001, 0.003, 0.006, 0.012, 0.024]
CONSTRAINT_SLEWS = [0.02, 0.08]
LATCH = [liberty.Storage("latch", ("IQ", "IQN"), {"enable": "CK", "data_in": "D"})]
FLOP = [liberty.Storage("ff", ("IQ", "IQN"), {"clocked_on": "CK", "next_state": "D"}),
        liberty.Storage("latch", ("IM", "IMN"), {"enable": "!CK", "data_in": "D"})]


def built(*pins, storage=LATCH, edit=None):
    """The cell group of a one-cell library written by the Liberty writer and read back."""
    cell = liberty.Cell("mcml_latch", 100.0, 240.0, [], storage, list(pins))
    library = liberty.Library("mcml_test", "pytest", 1.2, 25, "typ", SLEWS, LOADS, CONSTRAINT_SLEWS, 0.05, [cell])
    text = liberty.text(library)
    if edit:
        text = edit(text)
    return liberty.parse(text).one("cell", "mcml_latch")


def delays(value):
    return liberty.Table(liberty.DELAY_TEMPLATE, SLEWS, LOADS, [[value] * len(LOADS) for _ in SLEWS])


def arc(related, kind, sense):
    return liberty.Timing(related, kind, sense, {"cell_rise": delays(0.07), "cell_fall": delays(0.09)})


def output(name, function, sense):
    """An output with a clock arc, and a data arc where a sense is given."""
    pin = liberty.Pin(name, "output", function=function, max_capacitance=0.024)
    if sense:
        pin.timings.append(arc("D", "combinational", sense))
    pin.timings.append(arc("CK", "rising_edge", "non_unate"))
    return pin


def constraint(values):
    """A 2x2 constraint table from its four values, row by row."""
    return liberty.Table(liberty.CONSTRAINT_TEMPLATE, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, [values[:2], values[2:]])


def data_checks(setup, hold):
    """Pin D with setup and hold on the falling edge of CK, each given as {side: four values}."""
    pin = liberty.Pin("D", "input", 0.012)
    for kind, tables in (("setup_falling", setup), ("hold_falling", hold)):
        pin.timings.append(liberty.Timing("CK", kind, tables={f"{side}_constraint": constraint(values)
                                                              for side, values in tables.items()}))
    return pin


def clock_widths(rise=None, fall=None):
    """Pin CK with a pulse-width table over two slews for each edge given."""
    timing = liberty.Timing("CK", "min_pulse_width")
    for side, values in (("rise", rise), ("fall", fall)):
        if values:
            timing.tables[f"{side}_constraint"] = liberty.Table(liberty.PULSE_TEMPLATE, [0.05, 0.1], None, values)
    return liberty.Pin("CK", "input", 0.014, clock=True, timings=[timing])


def between_markers(path):
    found = BLOCK.findall(path.read_text())
    assert len(found) == 1, path
    return found[0]


def test_block_holds_each_arc(library):
    print("each arc of mcml_latch and mcml_msff, with the complement outputs inverting and the greatest checks")
    latch = specify.block(library.one("cell", "mcml_latch"))
    flop = specify.block(library.one("cell", "mcml_msff"))
    print(latch + flop)
    assert latch.splitlines() == [
        "  specify",
        "    (D => Q) = (0.0572, 0.0440);",
        "    (posedge CK => (Q +: D)) = (0.0697, 0.0882);",
        "    (D => QB) = (0.0578, 0.0443);",
        "    (posedge CK => (QB -: D)) = (0.0713, 0.0882);",
        "    $setuphold(negedge CK, D, 0.0679, 0.0332);",
        "    $width(posedge CK, 0.0884);",
        "  endspecify",
    ]
    assert flop.splitlines() == [
        "  specify",
        "    (posedge CK => (Q +: D)) = (0.0705, 0.0995);",
        "    (posedge CK => (QB -: D)) = (0.0717, 0.1000);",
        "    (D => M) = (0.0665, 0.0526);",
        "    (negedge CK => (M +: D)) = (0.0814, 0.1058);",
        "    (D => MB) = (0.0675, 0.0534);",
        "    (negedge CK => (MB -: D)) = (0.0830, 0.1066);",
        "    $setuphold(posedge CK, D, 0.1187, 0.0326);",
        "    $width(posedge CK, 0.0841);",
        "    $width(negedge CK, 0.1319);",
        "  endspecify",
    ]


# Polarity of the edge paths

@pytest.mark.parametrize("name, function, sense, storage, sign", [
    ("Q", "IQ", "positive_unate", LATCH, "+"),
    ("QB", "IQN", "negative_unate", LATCH, "-"),
    ("QB", "IQN", None, LATCH, "-"),
    ("Q", "!IQ", None, LATCH, "-"),
    ("Q", "(IQN)'", None, LATCH, "+"),
    ("Q", None, "negative_unate", LATCH, "-"),
    ("QB", None, "positive_unate", LATCH, "+"),
    ("QB", "IQ", None, LATCH, "+"),
    ("Q", "IQN", None, LATCH, "-"),
    ("MB", "IMN", None, FLOP, "-"),
    ("M", "IM", "positive_unate", FLOP, "+"),
])
def test_edge_path_polarity_follows_the_liberty(name, function, sense, storage, sign):
    print(f"{name} with function {function} and data arc {sense}: {sign}:")
    lines = specify.paths(built(output(name, function, sense), storage=storage))
    print(lines)
    assert lines[-1] == f"(posedge CK => ({name} {sign}: D)) = (0.0700, 0.0900);"


@pytest.mark.parametrize("function, sense, message", [
    ("IQ", "negative_unate", "differs"),
    ("IQN", "positive_unate", "differs"),
    (None, None, "polarity is unknown"),
    (None, "non_unate", "polarity is unknown"),
    ("D", None, "no stored state"),
    ("IQX", "positive_unate", "no stored state"),
    ("!(IQ", None, "no stored state"),
])
def test_edge_path_without_a_clear_polarity_fails(function, sense, message):
    print(f"function {function} and data arc {sense} must fail")
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        specify.paths(built(output("QB", function, sense)))
    print(error.value)


# Worst setup, hold and width

FLAT = [0.01] * 4


@pytest.mark.parametrize("setup, hold, expected", [
    ({"rise": [0.09, 0.02, 0.03, 0.04], "fall": FLAT}, {"rise": FLAT, "fall": [0.02, 0.03, 0.04, 0.05]}, (0.09, 0.05)),
    ({"rise": FLAT, "fall": [0.02, 0.03, 0.04, 0.09]}, {"rise": [0.05, 0.04, 0.03, 0.02], "fall": FLAT}, (0.09, 0.05)),
    ({"rise": [0.02, 0.03, 0.08, 0.04], "fall": [0.03, 0.02, 0.04, 0.07]},
     {"rise": [-0.03, -0.01, -0.04, -0.02], "fall": [-0.05] * 4}, (0.08, -0.01)),
])
def test_setuphold_takes_the_greatest_entry(setup, hold, expected):
    print(f"setup {setup} and hold {hold}: greatest {expected}")
    lines = specify.checks(built(data_checks(setup, hold)))
    print(lines)
    assert lines == [f"$setuphold(negedge CK, D, {expected[0]:.4f}, {expected[1]:.4f});"]


@pytest.mark.parametrize("rise, fall, expected", [
    ([0.12, 0.08], [0.10, 0.13], ["$width(posedge CK, 0.1200);", "$width(negedge CK, 0.1300);"]),
    ([0.08, 0.12], [0.13, 0.10], ["$width(posedge CK, 0.1200);", "$width(negedge CK, 0.1300);"]),
    (None, [0.07, 0.11], ["$width(negedge CK, 0.1100);"]),
])
def test_width_takes_the_greatest_entry(rise, fall, expected):
    print(f"pulse widths {rise} and {fall}: {expected}")
    lines = specify.checks(built(clock_widths(rise, fall)))
    print(lines)
    assert lines == expected


def drop_hold_fall(text):
    first = text.index("fall_constraint", text.index("hold_falling"))
    return text[:first] + "fall_gone" + text[first + len("fall_constraint"):]


@pytest.mark.parametrize("pins, edit, message", [
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT})], None, "0 fall_constraint tables"),
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT, "fall": FLAT})], drop_hold_fall,
     "0 fall_constraint tables"),
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT, "fall": FLAT})],
     lambda text: text.replace('"0.01, 0.01"', '"0.01"', 1), "holds 3 values"),
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT, "fall": FLAT})],
     lambda text: text.replace('"0.01, 0.01"', '"0.01, nan"', 1), "not a finite number"),
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT, "fall": FLAT})],
     lambda text: text.replace("hold_falling", "hold_rising"), "different edges"),
    ([data_checks({"rise": FLAT, "fall": FLAT}, {"rise": FLAT, "fall": FLAT})],
     lambda text: text.replace("hold_falling", "setup_falling"), "two setup checks"),
    ([clock_widths([0.08, 0.12])], lambda text: text.replace('"0.08, 0.12"', '"0.08, 0.12, 0.13"'),
     "holds 3 values"),
    ([clock_widths([0.08, 0.12])], lambda text: text.replace("rise_constraint (pulse", "rise_gone (pulse"),
     "no rise_constraint or fall_constraint"),
])
def test_bad_check_tables_fail(pins, edit, message):
    print(f"a check table that must fail with {message!r}")
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        specify.checks(built(*pins, edit=edit))
    print(error.value)


# Table entries

@pytest.mark.parametrize("pin, number, kind, last, value", [
    ("Q", 0, "cell_rise", (4, 4), 0.0780606),
    ("D", 1, "rise_constraint", (1, 1), 0.0547266),
    ("CK", 0, "rise_constraint", (0, 0), 0.0884375),
])
def test_entry_just_past_each_bound_fails(library, pin, number, kind, last, value):
    timing = library.one("cell", "mcml_latch").one("pin", pin).all("timing")[number]
    row, column = last
    print(f"{pin} {kind}: the last entry {last} reads, the next row and column fail")
    assert specify.entry(timing, kind, row, column, pin) == value
    for past in ((row + 1, 0), (0, column + 1), (row + 1, column + 1), (-1, 0), (0, -1)):
        with pytest.raises(LibertyError, match="no entry") as error:
            specify.entry(timing, kind, *past, pin)
        print(error.value)

@pytest.mark.parametrize("case", ["specify_no_cell_fall.lib", "specify_cut.lib", "specify_garbled.lib"])
def test_bad_library_fails(cases, tmp_path, case):
    verilog = tmp_path / "mcml_latch.v"
    shutil.copy(CELLS / "mcml_latch.v", verilog)
    with pytest.raises(liberty.LibertyError) as error:
        specify.update(verilog, liberty.read(cases / case))
    print(error.value)
    assert isinstance(error.value, InputError)
    assert verilog.read_text() == (CELLS / "mcml_latch.v").read_text()


@pytest.mark.parametrize("text", [
    "module mcml_latch (D, DB, CK, CKB, Q, QB);\n  input D, DB, CK, CKB;\n  output Q, QB;\n",
    "module mcml_tap ();\nendmodule\n",
    f"module mcml_latch (D, DB, CK, CKB, Q, QB);\n{specify.BEGIN}\nendmodule\n",
])
def test_unusable_verilog_fails(library, tmp_path, text):
    verilog = tmp_path / "cell.v"
    verilog.write_text(text)
    with pytest.raises(liberty.LibertyError) as error:
        specify.update(verilog, library)
    print(error.value)
    assert verilog.read_text() == text


@pytest.mark.parametrize("cell", ["mcml_latch", "mcml_msff"])
def test_update_is_idempotent(library, tmp_path, cell):
    verilog = tmp_path / f"{cell}.v"
    verilog.write_text(BLOCK.sub("", (CELLS / f"{cell}.v").read_text()))
    assert specify.update(verilog, library)
    once = verilog.read_text()
    assert not specify.update(verilog, library)
    assert verilog.read_text() == once
    print(between_markers(verilog))


# The command

def copied(tmp_path, names):
    for name in names:
        shutil.copy(CELLS / f"{name}.v", tmp_path / f"{name}.v")
    return {name: (tmp_path / f"{name}.v").read_text() for name in names}


def test_main_writes_every_cell(cases, tmp_path, capsys):
    print("main writes mcml_latch and mcml_msff from the case, keeping each file's mode and leaving no other file")
    names = ("mcml_latch", "mcml_msff")
    before = copied(tmp_path, names)
    os.chmod(tmp_path / "mcml_msff.v", 0o640)
    library = liberty.read(cases / "specify_cells.lib")
    assert specify.main(cases / "specify_cells.lib", names, tmp_path) == 0
    for name in names:
        path = tmp_path / f"{name}.v"
        assert path.read_text() != before[name]
        assert between_markers(path) == specify.block(library.one("cell", name))
    assert stat.S_IMODE((tmp_path / "mcml_msff.v").stat().st_mode) == 0o640
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mcml_latch.v", "mcml_msff.v"]
    assert specify.main(cases / "specify_cells.lib", names, tmp_path) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("updated") == 2 and printed.count("kept") == 2


def test_main_with_a_garbled_second_cell_writes_nothing(cases, tmp_path):
    print("a library whose second cell is garbled leaves the first cell's Verilog as it was")
    names = ("mcml_latch", "mcml_latch_split")
    before = copied(tmp_path, names)
    with pytest.raises(LibertyError, match="mcml_latch_split") as error:
        specify.main(cases / "specify_second_garbled.lib", names, tmp_path)
    print(error.value)
    for name in names:
        assert (tmp_path / f"{name}.v").read_text() == before[name]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mcml_latch.v", "mcml_latch_split.v"]


def test_main_with_an_unusable_second_model_writes_nothing(cases, tmp_path):
    print("a second model with two modules leaves the first cell's Verilog as it was")
    names = ("mcml_latch", "mcml_msff")
    before = copied(tmp_path, names)
    (tmp_path / "mcml_msff.v").write_text(before["mcml_msff"] + "module extra ();\nendmodule\n")
    with pytest.raises(LibertyError, match="2 modules") as error:
        specify.main(cases / "specify_cells.lib", names, tmp_path)
    print(error.value)
    assert (tmp_path / "mcml_latch.v").read_text() == before["mcml_latch"]

def test_failed_rename_leaves_the_model_and_no_other_file(library, tmp_path, monkeypatch):
    print("a rename that fails leaves the model as it was and removes the temporary file")
    before = copied(tmp_path, ["mcml_latch"])["mcml_latch"]

    def refuse(source, target):
        raise OSError(f"cannot rename {source} to {target}")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="cannot rename") as error:
        specify.update(tmp_path / "mcml_latch.v", library)
    print(error.value)
    assert (tmp_path / "mcml_latch.v").read_text() == before
    assert [path.name for path in tmp_path.iterdir()] == ["mcml_latch.v"]

# Fails rather than skips while the typical Liberty is missing
def test_cells_match_the_typical_library():
    library = liberty.read(specify.ROOT / specify.LIBRARY)
    for cell in specify.CELLS:
        print("checking", cell)
        assert between_markers(CELLS / f"{cell}.v") == specify.block(library.one("cell", cell))


def compile_verilog(*names):
    """iverilog's status, with the specify blocks both skipped and read."""
    for flags in (["-g2012"], ["-g2012", "-gspecify"]):
        command = ["iverilog", *flags, "-o", "/dev/null", *(str(CELLS / name) for name in names)]
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        print(" ".join(flags + list(names)), result.returncode, result.stderr.strip())
        if result.returncode:
            return result.returncode
    return 0


def test_iverilog_compiles_the_cells():
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    files = [f"{cell}.v" for cell in specify.CELLS]
    for name in files:
        assert compile_verilog(name) == 0
    assert compile_verilog("mcml_array.v", *files) == 0
