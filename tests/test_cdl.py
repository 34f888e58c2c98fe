"""CDL reader"""

import pytest

from axmel import cdl


def test_latch_schematic_reads(cases):
    latch = cdl.read(cases.parent.parent / "cells" / "mcml_latch.cdl", "mcml_latch")
    print(latch.ports, sorted(latch.devices))
    assert latch.ports == ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
    assert latch.directions["Q"] == "O" and latch.directions["D"] == "I"
    tail = latch.device("XMTAIL")
    assert tail.size("w") == pytest.approx(10.0)
    assert tail.size("l") == pytest.approx(0.25)
    assert tail.count("ng") == 10
    assert latch.device("XRLOAD0").nodes == ["VDD", "Q", "VSS"]


def test_missing_device_fails(cases):
    latch = cdl.read(cases / "latch_missing_tail.cdl")
    with pytest.raises(cdl.CdlError, match="no device XMTAIL"):
        latch.device("XMTAIL")


def test_garbled_device_line_fails(cases):
    with pytest.raises(cdl.CdlError, match=":3: unparsed device line"):
        cdl.read(cases / "latch_garbled.cdl")


def test_error_after_continued_header_names_its_file_line(cases):
    with pytest.raises(cdl.CdlError, match=r"latch_continued\.cdl:5: unparsed device line") as error:
        cdl.read(cases / "latch_continued.cdl")
    print(error.value)


def test_continued_header_keeps_every_port(tmp_path, cases):
    path = tmp_path / "latch.cdl"
    lines = (cases / "latch_continued.cdl").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("XMTAIL")) + "\n")
    latch = cdl.read(path)
    print(latch.ports)
    assert latch.ports == ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]


def test_garbled_value_names_its_file_line(cases):
    with pytest.raises(cdl.CdlError, match=r"latch_garbled_value\.cdl:4: unparsed value w=abc") as error:
        cdl.read(cases / "latch_garbled_value.cdl")
    print(error.value)


def test_garbled_value_on_continuation_names_the_first_line_of_its_statement(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".subckt one\n+ A VSS\nXM1 A A VSS VSS sg13_lv_nmos\n+ w=abc l=0.13u\n.ends one\n")
    with pytest.raises(cdl.CdlError, match=r"one\.cdl:3: unparsed value w=abc") as error:
        cdl.read(path)
    print(error.value)


def test_unterminated_subcircuit_fails(cases):
    with pytest.raises(cdl.CdlError, match="has no .ends"):
        cdl.read(cases / "latch_unterminated.cdl")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError):
        cdl.read(tmp_path / "none.cdl")


def test_wrong_subcircuit_name_fails(cases):
    with pytest.raises(cdl.CdlError, match="no .subckt nothere"):
        cdl.read(cases.parent.parent / "cells" / "mcml_latch.cdl", "nothere")


def test_missing_size_fails(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".subckt one A VSS\nXM1 A A VSS VSS sg13_lv_nmos l=0.13u\n.ends one\n")
    with pytest.raises(cdl.CdlError, match="gives no w"):
        cdl.read(path).device("XM1").size("w")


def test_fractional_finger_count_fails(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".subckt one A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1.5\n.ends one\n")
    with pytest.raises(cdl.CdlError, match="not a whole count"):
        cdl.read(path).device("XM1").count("ng")


def test_zero_finger_count_fails(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".subckt one A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=0\n.ends one\n")
    device = cdl.read(path).device("XM1")
    with pytest.raises(cdl.CdlError, match="ng=0.0, not a whole count") as error:
        device.count("ng")
    print(error.value)


def test_one_finger_count_passes(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".subckt one A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends one\n")
    count = cdl.read(path).device("XM1").count("ng")
    print("ng", count)
    assert count == 1


def test_array_places_every_sequential_cell_and_the_bias(cases):
    array = cdl.read(cases.parent.parent / "cells" / "mcml_array.cdl")
    models = sorted(device.model for device in array.devices.values())
    print(models)
    assert models == ["cml_bias", "mcml_latch", "mcml_latch", "mcml_latch_fbclk", "mcml_latch_fbclk",
                      "mcml_latch_split", "mcml_latch_split", "mcml_msff"]
