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
