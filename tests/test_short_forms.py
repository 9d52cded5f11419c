# Short-form comparison

import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import short_forms  # noqa: E402

CASES = ROOT / "tests" / "cases" / "short_forms"


def log(frame, window, supply=1.0, supply_window=1.0):
    return (f"fs_count_untrimmed = {frame}\nfs_count_window = {window}\n"
            f"supply_ua = {supply}\nsupply_window_ua = {supply_window}\n")


@pytest.mark.parametrize("frame, window, expected", [
    (255, 256.0, True), (255, 256.01, False), (256.0, 255, True), (256.01, 255, False),
    (40, 40.79, True), (40, 40.81, False), (40, 39.21, True), (40, 39.19, False),
])
def test_count_limits(frame, window, expected):
    rows = short_forms.compare({"tt": log(frame, window)})
    assert rows[0][1] == "fs_count_untrimmed"
    assert rows[0][4] is expected


@pytest.mark.parametrize("frame, window, expected", [
    (1.0, 1.0199, True), (1.0, 1.0201, False), (1.0, 0.9801, True), (1.0, 0.9799, False),
])
def test_supply_limits(frame, window, expected):
    rows = short_forms.compare({"tt": log(255, 255, frame, window)})
    assert rows[1][1] == "supply_ua"
    assert rows[1][4] is expected


@pytest.mark.parametrize("text", [
    "fs_count_untrimmed = 255\nsupply_ua = 1\nsupply_window_ua = 1\n",
    "fs_count_untrimmed = 255\nfs_count_window = 2x55\nsupply_ua = 1\nsupply_window_ua = 1\n",
    "fs_count_untrimmed = nan\nfs_count_window = 255\nsupply_ua = 1\nsupply_window_ua = 1\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(short_forms.ShortFormError):
        short_forms.compare({"tt": text})


def test_no_runs_fails(tmp_path):
    assert short_forms.main(["short_forms.py", str(tmp_path)]) == 1


def test_table_of_a_folder(capsys):
    assert short_forms.main(["short_forms.py", str(CASES)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "| tt | fs_count_untrimmed | 255 | 255.4 | yes |" in printed
    assert "| slow | supply_ua | 0.7 | 0.72 | no |" in printed
    assert "2 of 4 figures agree" in printed
