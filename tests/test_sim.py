"""Bench runs and commands not built yet"""

import pytest

from axmel import InputError, cli, sim

CONFIG = """
[[bench]]
name = "rate"
cell = ["mcml_msff", "mcml_latch"]
command = "true"

[[bench]]
name = "dc"
cell = "mcml_array"
deck = "benches/dc.sp"
"""


def test_benches_of_a_cell(tmp_path):
    print("a cell's benches are those whose cell list or single cell names it")
    config = tmp_path / "mcml.toml"
    config.write_text(CONFIG)
    assert sim.benches_of("mcml_msff", config) == ["rate"]
    assert sim.benches_of("mcml_array", config) == ["dc"]
    assert sim.benches_of("nokit_cell", config) == []


def test_command_line(tmp_path):
    print("the signoff sim line names the benches, the corners once each and a folder of the cell's own")
    config = tmp_path / "mcml.toml"
    config.write_text(CONFIG)
    line = sim.command("mcml_msff", ["typ", "slow", "typ"], config=config)
    assert line == ["signoff", "sim", sim.CONFIG, "rate", "--out", "build/sim/mcml_msff", "--corner", "typ,slow"]
    assert "--schematic" in sim.command("mcml_latch", None, schematic=True, config=config)
    with pytest.raises(sim.SimError, match="no \\[\\[bench\\]\\] .* holds nokit_cell"):
        sim.command("nokit_cell", None, config=config)


def test_garbled_or_missing_configuration_fails(tmp_path):
    print("a configuration that is missing, garbled or has a nameless bench fails")
    with pytest.raises(sim.SimError):
        sim.benches_of("mcml_msff", tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(sim.SimError):
        sim.benches_of("mcml_msff", garbled)
    nameless = tmp_path / "nameless.toml"
    nameless.write_text('[[bench]]\ncell = ["mcml_msff"]\n')
    with pytest.raises(sim.SimError, match="no name"):
        sim.benches_of("mcml_msff", nameless)


def test_the_project_benches_the_flip_flop():
    print("signoff/mcml.toml benches mcml_msff")
    assert "rate" in sim.benches_of("mcml_msff")


def test_pending_row_is_read(tmp_path):
    print("a pending row's reason is read by its whole key, and a missing row or file fails")
    pending = tmp_path / "pending"
    pending.write_text("# comment\naxmel:command:chipset  other\naxmel:command:chip  comes with the chip\n")
    assert sim.pending_row("axmel:command:chip", pending) == "comes with the chip"
    with pytest.raises(sim.SimError, match="no row axmel:command:sheet"):
        sim.pending_row("axmel:command:sheet", pending)
    with pytest.raises(sim.SimError):
        sim.pending_row("axmel:command:chip", tmp_path / "missing")


@pytest.mark.parametrize("command", ["mc", "chip", "sheet"])
def test_commands_not_built_exit_2(command, capsys):
    print(f"axmel {command} says it is not built yet, with its pending row, and exits 2")
    assert cli.main([command, "prbs7_loop", "--runs", "3"]) == 2
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0
    assert f"axmel {command} is not built yet" in error and f"axmel:command:{command}" in error


def test_not_built_without_its_row_fails(tmp_path, monkeypatch):
    print("a command not built whose pending row is gone fails all the same")
    pending = tmp_path / "pending"
    pending.write_text("axmel:command:mc  comes later\n")
    monkeypatch.setattr(sim, "PENDING", pending)
    with pytest.raises(InputError, match="no row axmel:command:chip"):
        sim.pending_row("axmel:command:chip", sim.PENDING)
