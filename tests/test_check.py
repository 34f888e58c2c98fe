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


def test_failed_item_fails_the_cells(stored_report, capsys):
    result = check.report_cells("drc", ["mcml_latch", "cml_tap"])
    out = capsys.readouterr().out
    print(out, "result", result)
    assert result == 1
    assert "drc failed for mcml_latch/M1.b" in out


def test_passed_cell_passes(stored_report, capsys):
    result = check.report_cells("drc", ["cml_tap"])
    out = capsys.readouterr().out
    print(out, "result", result)
    assert result == 0
    assert "drc passed (1 items)" in out


def test_errored_item_fails_the_cell(stored_report, capsys):
    result = check.report_cells("drc", ["mcml_latch_fbclk"])
    out = capsys.readouterr().out
    print(out, "result", result)
    assert result == 1
    assert "drc failed for mcml_latch_fbclk" in out
