# Tests of the Liberty report's cost table

import pytest

from ifsense.liberty import report


def test_cost_lines_give_cpu_and_wall_minutes(tmp_path):
    path = tmp_path / "ci-cost.txt"
    path.write_text("sample|90.0|30.0|60.0\nCommand exited with non-zero status 1\nsignoff pushout|600|0|120\n")
    assert report.cost_rows(path) == [("sample", 2.0, 1.0), ("signoff pushout", 10.0, 2.0)]


def test_a_cost_file_without_a_timed_item_fails(tmp_path):
    path = tmp_path / "ci-cost.txt"
    path.write_text("Command terminated by signal 9\n")
    with pytest.raises(report.ReportError):
        report.cost_rows(path)
