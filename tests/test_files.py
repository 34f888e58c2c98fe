"""File replacement"""

import os
import stat

import pytest

from axmel import files


def test_texts_replace_their_files_and_keep_the_mode(tmp_path):
    print("two files written at once: the old one keeps its mode, the new one is written, no temporary is left")
    old, new = tmp_path / "old.v", tmp_path / "new.lib"
    old.write_text("before\n")
    os.chmod(old, 0o640)
    files.write_texts({old: "after\n", new: "library\n"})
    assert old.read_text() == "after\n" and new.read_text() == "library\n"
    assert stat.S_IMODE(old.stat().st_mode) == 0o640
    assert sorted(path.name for path in tmp_path.iterdir()) == ["new.lib", "old.v"]


def test_temporary_name_is_hidden_beside_the_file(tmp_path):
    assert files.temporary(tmp_path / "mcml_typ.lib") == tmp_path / ".mcml_typ.lib.part"


@pytest.mark.parametrize("failing", [0, 1])
def test_failed_write_changes_no_file(tmp_path, failing):
    print(f"write {failing} of two fails: neither file changes and no temporary is left")
    paths = [tmp_path / "first.lib", tmp_path / "second.lib"]
    for path in paths:
        path.write_text(f"old {path.name}\n")

    def writer(index):
        def write(part):
            if index == failing:
                raise OSError(28, "No space left on device")
            part.write_text("new\n")
        return write

    with pytest.raises(OSError, match="No space left"):
        files.replace_all({path: writer(index) for index, path in enumerate(paths)})
    assert [path.read_text() for path in paths] == ["old first.lib\n", "old second.lib\n"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.lib", "second.lib"]


def test_failed_rename_leaves_no_temporary(tmp_path, monkeypatch):
    print("a rename that fails leaves the file as it was and no temporary")
    path = tmp_path / "model.v"
    path.write_text("before\n")

    def refuse(source, target):
        raise OSError(f"cannot rename {source} to {target}")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="cannot rename"):
        files.write_texts({path: "after\n"})
    assert path.read_text() == "before\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["model.v"]
