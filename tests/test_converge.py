# Step agreement of the fs bench: the check itself, and the schematic at 2 ns against 1 ns

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import sys
from spice import ROOT, bench_text, run_deck

sys.path.insert(0, str(ROOT / "benches"))
from converge import StepError, disagreements, figures  # noqa: E402

COUNTS, ANALOGUE = ["fs_count_untrimmed"], ["supply_ua"]


def pair(count, supply):
    return {"fs_count_untrimmed": count, "supply_ua": supply}


@pytest.mark.parametrize("coarse, fine", [(pair(250, 0.8), pair(251, 0.8)), (pair(251, 0.8), pair(250, 0.8))])
def test_one_count_is_allowed_either_way(coarse, fine):
    assert disagreements(coarse, fine, COUNTS, ANALOGUE) == []


@pytest.mark.parametrize("coarse, fine", [(pair(250, 0.8), pair(252, 0.8)), (pair(252, 0.8), pair(250, 0.8))])
def test_two_counts_fail_either_way(coarse, fine):
    assert len(disagreements(coarse, fine, COUNTS, ANALOGUE)) == 1


@pytest.mark.parametrize("coarse", [0.8159, 0.7841])
def test_supply_just_inside_two_percent(coarse):
    assert disagreements(pair(250, coarse), pair(250, 0.8), COUNTS, ANALOGUE) == []


@pytest.mark.parametrize("coarse", [0.8161, 0.7839])
def test_supply_just_past_two_percent(coarse):
    assert len(disagreements(pair(250, coarse), pair(250, 0.8), COUNTS, ANALOGUE)) == 1


def test_missing_figure_fails():
    with pytest.raises(StepError, match="prints no supply_ua"):
        figures("fs_count_untrimmed = 2.5e2\n", COUNTS + ANALOGUE)


@pytest.mark.parametrize("text", ["supply_ua = abc\n", "supply_ua = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(StepError):
        figures("fs_count_untrimmed = 250\n" + text, COUNTS + ANALOGUE)


def test_schematic_fs_bench_converges_at_its_step(tmp_path):
    netlist = ROOT / "build" / "netlist" / "pdm_pixel.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make first")
    text = bench_text("fs.sp")
    steps = re.findall(r"(?m)^tran (\S+) 101\.2u$", text)
    assert steps == ["2n"], f"the fs bench's step is {steps}, this test holds 2n against 1n"
    decks = {"2n": text, "1n": text.replace("\ntran 2n 101.2u\n", "\ntran 1n 101.2u\n")}

    # run both steps at once, one core each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {step: pool.submit(run_deck, deck, tmp_path / step, minutes=20) for step, deck in decks.items()}
        results = {step: run.result() for step, run in runs.items()}
    coarse, fine = results["2n"], results["1n"]
    for name in COUNTS + ANALOGUE:
        print(f"{name}: {coarse[name]:g} at 2 ns, {fine[name]:g} at 1 ns")
    assert disagreements(coarse, fine, COUNTS, ANALOGUE) == []
