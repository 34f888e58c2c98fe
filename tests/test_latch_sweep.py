"""Latch sizing sweep"""

import importlib.util
from pathlib import Path

import pytest

from axmel import cdl

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "latch_sweep.py"


@pytest.fixture(scope="module")
def sweep():
    spec = importlib.util.spec_from_file_location("latch_sweep", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("width, tallest, count", [(2.7, 2.7, 1), (2.702, 2.7, 2), (8.1, 2.7, 3), (7.2, 2.7, 3),
                                                   (8, 2.0, 4), (8.005, 2.0, 5)])
def test_fingers_stay_under_the_tallest(sweep, width, tallest, count):
    print(width, tallest, sweep.fingers(width, tallest))
    assert sweep.fingers(width, tallest) == count


def test_candidate_schematic_has_the_sizes(sweep, tmp_path):
    text = (sweep.margins.CELLS / "mcml_latch.cdl").read_text()
    path = tmp_path / "mcml_latch.cdl"
    path.write_text(sweep.schematic(text, 6, 5.4, 4.5, (20, 0.5)))
    latch = cdl.read(path, "mcml_latch")
    found = {name: (device.size("w"), device.size("l"), device.count("ng")) for name, device in latch.devices.items()
             if name.startswith("XM")}
    print(found)
    assert found["XMCLK1"] == (pytest.approx(6), pytest.approx(0.13), 3)
    assert found["XMDATA0"] == (pytest.approx(5.4), pytest.approx(0.13), 2)
    assert found["XMHOLD1"] == (pytest.approx(4.5), pytest.approx(0.13), 2)
    assert found["XMTAIL"] == (pytest.approx(20), pytest.approx(0.5), sweep.TAIL_FINGERS)
    assert latch.device("XRLOAD0").nodes == ["VDD", "Q", "VSS"]


def test_schematic_missing_a_device_fails(sweep):
    text = (sweep.margins.CELLS / "mcml_latch.cdl").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XMHOLD1"))
    with pytest.raises(SystemExit, match="resized 6 devices"):
        sweep.schematic(text, 8, 7.2, 8.1, (10, 0.25))


def test_candidate_bias_has_the_replica_sizes(sweep, tmp_path):
    path = tmp_path / "cml_bias.cdl"
    path.write_text(sweep.bias_schematic((cdl.CELLS / "cml_bias.cdl").read_text(), 6, 5.4, (20, 0.5)))
    replica = cdl.read(path, "cml_bias")
    found = {name: (device.size("w"), device.size("l"), device.count("ng")) for name, device in replica.devices.items()
             if name in ("XMDATA", "XMCLK", "XMTAIL", "XMD")}
    print(found)
    assert found["XMCLK"] == (pytest.approx(6), pytest.approx(0.13), 3)
    assert found["XMDATA"] == (pytest.approx(5.4), pytest.approx(0.13), 2)
    assert found["XMTAIL"] == (pytest.approx(20), pytest.approx(0.5), sweep.TAIL_FINGERS)
    diode = cdl.schematic("cml_bias").device("XMD")
    assert found["XMD"] == (diode.size("w"), diode.size("l"), diode.count("ng"))
