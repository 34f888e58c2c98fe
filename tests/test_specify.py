"""Verilog timing from Liberty"""

import re
import shutil
import subprocess

import pytest

from axmel import InputError, liberty, specify

CELLS = specify.ROOT / "cells"
BLOCK = re.compile(rf"{re.escape(specify.BEGIN)}\n(.*?){re.escape(specify.END)}\n", re.S)


@pytest.fixture
def library(cases):
    return liberty.read(cases / "specify_cells.lib")


def between_markers(path):
    found = BLOCK.findall(path.read_text())
    assert len(found) == 1, path
    return found[0]


def test_block_holds_each_arc(library):
    latch = specify.block(library.one("cell", "mcml_latch"))
    flop = specify.block(library.one("cell", "mcml_msff"))
    print(latch + flop)
    assert latch.splitlines() == [
        "  specify",
        "    (D => Q) = (0.0572, 0.0440);",
        "    (posedge CK => (Q +: D)) = (0.0697, 0.0882);",
        "    (D => QB) = (0.0578, 0.0443);",
        "    (posedge CK => (QB +: D)) = (0.0713, 0.0882);",
        "    $setuphold(negedge CK, D, 0.0416, 0.0082);",
        "    $width(posedge CK, 0.0884);",
        "  endspecify",
    ]
    assert flop.splitlines() == [
        "  specify",
        "    (posedge CK => (Q +: D)) = (0.0705, 0.0995);",
        "    (posedge CK => (QB +: D)) = (0.0717, 0.1000);",
        "    (D => M) = (0.0665, 0.0526);",
        "    (negedge CK => (M +: D)) = (0.0814, 0.1058);",
        "    (D => MB) = (0.0675, 0.0534);",
        "    (negedge CK => (MB +: D)) = (0.0830, 0.1066);",
        "    $setuphold(posedge CK, D, 0.1093, 0.0214);",
        "    $width(posedge CK, 0.0841);",
        "    $width(negedge CK, 0.1319);",
        "  endspecify",
    ]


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
