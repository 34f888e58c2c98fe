"""Reading signoff's report for some cells"""

import pytest

from axmel import check


def test_items_of_a_cell(cases):
    found = check.items(cases / "report_ok.json", "drc", ["mcml_latch", "cml_tap"])
    print(found)
    assert [(status, name) for status, name, _ in found] == [("pass", "cml_tap"), ("fail", "mcml_latch/M1.b")]


def test_prefix_of_another_cell_is_not_taken(cases):
    found = check.items(cases / "report_ok.json", "drc", ["mcml_latch"])
    assert [name for _, name, _ in found] == ["mcml_latch/M1.b"]


def test_cell_without_items_fails(cases):
    with pytest.raises(check.CheckError, match="judged no item of cml_tap"):
        check.items(cases / "report_ok.json", "lvs", ["mcml_latch", "cml_tap"])


def test_missing_section_fails(cases):
    with pytest.raises(check.CheckError, match="no pex section"):
        check.items(cases / "report_ok.json", "pex", ["mcml_latch"])


def test_cut_report_fails(cases):
    with pytest.raises(check.CheckError, match="no readable report"):
        check.items(cases / "report_cut.json", "drc", ["mcml_latch"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no readable report"):
        check.items(tmp_path / "report.json", "drc", ["mcml_latch"])


@pytest.fixture
def stored_report(cases, monkeypatch):
    """Point report_cells at a stored report instead of running signoff."""
    monkeypatch.setattr(check, "run_signoff", lambda *args, **kwargs: None)
    monkeypatch.setattr(check, "REPORT", cases / "report_ok.json")


@pytest.mark.parametrize("names, status, says", [
    (["mcml_latch", "cml_tap"], 1, "drc failed for mcml_latch/M1.b"),
    (["cml_tap"], 0, "drc passed (1 items)"),
    (["mcml_latch_fbclk"], 1, "drc failed for mcml_latch_fbclk"),
])
def test_exit_status_follows_the_items(stored_report, capsys, names, status, says):
    # A failed item, a passed cell, and an item in error that counts as a failure
    result = check.report_cells("drc", names)
    out = capsys.readouterr().out
    print(out, "result", result)
    assert result == status
    assert says in out
