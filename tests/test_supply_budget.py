# Supply budget study: trim search, averages, stimulus and failures

import sys

import numpy as np
import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import supply_budget as budget  # noqa: E402


def fake_rates(rates):
    """A rate_run stand-in that reads the rate of each code from a table."""
    def run(folder, netlist, conditions, code, isens):
        print(f"fake run at code {code}")
        return rates(code), 1e-6
    return run


@pytest.mark.parametrize("offset, expected", [(2.6, 33), (0.4, 32)])
def test_search_takes_the_nearer_code_either_way(monkeypatch, tmp_path, offset, expected):
    # rates fall by 3 counts a code and cross 255 between codes 32 and 33
    monkeypatch.setattr(budget, "rate_run", fake_rates(lambda code: 255 + offset + 3 * (32 - code)))
    assert budget.search("tt", "netlist", "tt", tmp_path) == expected


def test_search_that_cannot_bracket_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(budget, "rate_run", fake_rates(lambda code: 400.0))
    with pytest.raises(budget.BudgetError, match="did not bracket"):
        budget.search("tt", "netlist", "tt", tmp_path)


def test_average_of_a_ramp_matches_its_midpoint():
    times = np.linspace(0, 10e-6, 1001)
    current = 1e-7 * times / 10e-6
    assert budget.average(times, current, 2e-6, 8e-6) == pytest.approx(0.5e-7, rel=1e-6)


def test_too_few_edges_fail(monkeypatch, tmp_path):
    times = np.linspace(0, budget.WINDOW[1], 20001)
    spike = np.where((times % 2e-6) < 1e-7, 3.3, 0.0)
    monkeypatch.setattr(budget, "simulate", lambda *arguments: (times, spike, np.full_like(times, 1e-6)))
    with pytest.raises(budget.BudgetError, match="SPIKE edges"):
        budget.rate_run(tmp_path, "netlist", budget.CORNERS["tt"], 32, 1e-8)


def test_rate_from_edges(monkeypatch, tmp_path):
    # a 400 ns period is 250 counts a frame
    times = np.linspace(0, budget.WINDOW[1], 140001)
    spike = np.where((times % 400e-9) < 100e-9, 3.3, 0.0)
    monkeypatch.setattr(budget, "simulate", lambda *arguments: (times, spike, np.full_like(times, 1e-6)))
    rate, supply = budget.rate_run(tmp_path, "netlist", budget.CORNERS["tt"], 32, 1e-8)
    assert rate == pytest.approx(250, rel=1e-3)
    assert supply == pytest.approx(1e-6)


def test_stimulus_follows_the_fs_bench():
    block = budget.stimulus(2.97, "1e-8", 11)
    assert ".param vdd=2.97" in block and ".param isens=1e-8" in block and ".param code=11" in block
    assert "cb3 vb3 vddp 1p" in block and block.rstrip().endswith("pdm_pixel")


def test_stimulus_without_its_lines_fails(monkeypatch, tmp_path):
    bench = tmp_path / "fs.sp"
    bench.write_text("* no parameters here\nxdut vdd vss in vb1 vbr vb3 frst spike pdm_pixel\n")
    monkeypatch.setattr(budget, "FS_BENCH", bench)
    with pytest.raises(budget.BudgetError):
        budget.stimulus(3.3, "1e-8", 32)


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sys, "argv", ["supply_budget.py", str(tmp_path / "none.spice")])
    assert budget.main() == 1
    assert "no netlist" in capsys.readouterr().out
