"""Kit access: layer maps and PCells"""

import os
import subprocess
import sys

import pytest

from axmel import kit


def test_lyp_reads_each_layer(cases):
    layers = kit.read_lyp(cases / "layers_ok.lyp")
    print(layers)
    assert layers == {"Activ.drawing": (1, 0), "Metal1.drawing": (8, 0), "Metal1.pin": (8, 2)}


def test_garbled_lyp_fails(cases):
    with pytest.raises(kit.KitError, match="no layer/datatype"):
        kit.read_lyp(cases / "layers_garbled.lyp")


def test_cut_lyp_fails(cases):
    with pytest.raises(kit.KitError, match="unreadable"):
        kit.read_lyp(cases / "layers_cut.lyp")


def test_missing_lyp_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_lyp(tmp_path / "none.lyp")


def test_stream_map_names_each_purpose(cases):
    layers = kit.read_stream_map(cases / "stream_ok.map")
    assert layers["Metal1.lefobs"] == (8, 4)
    assert layers["Metal1.pin"] == (8, 0)
    assert layers["Via1.pin"] == (19, 0)


def test_garbled_stream_map_fails(cases):
    with pytest.raises(kit.KitError, match=":2: unparsed"):
        kit.read_stream_map(cases / "stream_garbled.map")


def test_empty_stream_map_fails(cases):
    with pytest.raises(kit.KitError, match=r"stream_empty\.map: no layers") as error:
        kit.read_stream_map(cases / "stream_empty.map")
    print(error.value)


def test_gdsfactory_numbers_come_first(cases):
    # Unequal numbers for one layer, each way round: the gdsfactory table wins, the tech files fill the rest
    layers = kit.build_layer_map(cases / "layers_ok.lyp", cases / "stream_ok.map", {"Activdrawing": (1, 7)})
    assert layers["Activ.drawing"] == (1, 7)
    assert layers["Metal1.drawing"] == (8, 0)
    layers = kit.build_layer_map(cases / "layers_ok.lyp", cases / "stream_ok.map", {"Metal1drawing": (9, 9)})
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["Metal1.drawing"] == (9, 9)
    assert layers["Metal1.lefobs"] == (8, 4)


def test_kit_layer_map_has_the_template_layers():
    for name, pair in {"Metal1.drawing": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
                       "prBoundary.boundary": (189, 4), "Via4.drawing": (66, 0), "Metal5.drawing": (67, 0)}.items():
        assert kit.layer(name) == pair, name


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="no layer Metal9"):
        kit.layer("Metal9.drawing")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="kit nokit is not under PDK_ROOT"):
        kit.kit_root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set") as error:
        kit.kit_root()
    print(error.value)


def test_pcell_of_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.static_pcell("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, kit="nokit")


def test_unknown_pcell_fails():
    with pytest.raises(kit.KitError, match="not one of the PCells"):
        kit.static_pcell("npn13G2", {})


def test_unknown_parameter_fails():
    with pytest.raises(kit.KitError, match="no parameter width"):
        kit.static_pcell("nmos", {"width": "1u"})


def test_pcell_copy_is_static_and_flat():
    layout, cell = kit.static_pcell("nmos", {"w": "4u", "l": "0.13u", "ng": 2})
    names = [layout.get_info(index) for index in layout.layer_indexes() if not cell.shapes(index).is_empty()]
    print("layers", [str(name) for name in names])
    assert cell.child_cells() == 0
    assert not any(info.datatype == 2 for info in names)
    texts = [shape for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text()]
    assert texts == []
    metal = layout.find_layer(8, 0)
    assert cell.shapes(metal).size() == 3


@pytest.mark.parametrize("name, params", [
    ("nmos", {"w": "2u", "l": "0.13u", "ng": 2}),
    ("pmos", {"w": "2u", "l": "0.13u", "ng": 2}),
    ("rppd", {"w": "0.5u", "l": "3.6u", "b": 0}),
    ("rsil", {"w": "0.5u", "l": "1u"}),
    ("ptap1", {"w": "1u", "l": "0.76u"}),
    ("ntap1", {"w": "1u", "l": "0.76u"}),
])
def test_each_pcell_converts(name, params):
    layout, cell = kit.static_pcell(name, params)
    layers = sorted(str(layout.get_info(index)) for index in layout.layer_indexes() if not cell.shapes(index).is_empty())
    print(name, layers)
    assert cell.child_cells() == 0
    assert "8/0" in " ".join(layers)


def test_pcell_library_loads_in_a_temp_folder_of_its_own(tmp_path):
    print("the kit's preprocessed modules go to a private temp folder, never the shared one")
    script = tmp_path / "load.py"
    script.write_text(
        "import sys, tempfile\n"
        "seen = []\n"
        "plain = tempfile.gettempdir\n"
        "def traced():\n"
        "    folder = plain()\n"
        "    if 'sg13g2_pycell_lib' in sys._getframe(1).f_code.co_filename:\n"
        "        seen.append(folder)\n"
        "    return folder\n"
        "tempfile.gettempdir = traced\n"
        "from axmel import kit\n"
        "kit.pcell_library()\n"
        "print('TEMP', len(seen), all('axmel-pcell-' in folder for folder in seen))\n")
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, TMPDIR=str(tmp_path)))
    print(done.stdout[-300:], done.stderr[-300:])
    assert "TEMP" in done.stdout
    count, private = done.stdout.split("TEMP")[1].split()
    assert int(count) > 0 and private == "True"
    assert not list(tmp_path.glob("*_pre.py")) and not list(tmp_path.glob("axmel-pcell-*"))
