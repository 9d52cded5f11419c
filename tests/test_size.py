# Matched-device sizing search

import argparse

import pytest

from spice import ROOT

from atris import model, size
from atris.invariants import fold
from atris.spec import load_spec

SPEC = load_spec(ROOT / "specs/pdm_pixel.yaml")


def figures(codes=(30, 10, 50), counts=(255.0, 230.0, 280.0), nominal=250.0):
    found = {corner: {"trim_code": code, "fs_count_ideal_trimmed": count}
             for corner, code, count in zip(("tt", "slow", "fast"), codes, counts)}
    found["tt"]["fs_count_ideal_nominal"] = nominal
    return found


def test_a_candidate_inside_every_limit_passes():
    assert size.violations(figures(), fold({"m1_m2": 0.02}), SPEC) == []


@pytest.mark.parametrize("sigma, missed", [(0.0239, False), (0.0241, True)])
def test_sigma_target_just_either_side(sigma, missed):
    assert bool(size.violations(figures(), fold({"m1_m2": sigma}), SPEC)) == missed


@pytest.mark.parametrize("codes, missed", [((4, 30, 59), False), ((3, 30, 59), True), ((4, 30, 60), True)])
def test_trim_margin_just_either_side(codes, missed):
    found = size.violations(figures(codes=codes), fold({"m1_m2": 0.02}), SPEC)
    print(found)
    assert bool(found) == missed


@pytest.mark.parametrize("counts, nominal, missed", [
    ((217.0, 230.0, 293.0), 250.0, False), ((216.9, 230.0, 280.0), 250.0, True),
    ((255.0, 230.0, 293.1), 250.0, True), ((255.0, 230.0, 280.0), 293.1, True), ((255.0, 230.0, 280.0), 216.9, True)])
def test_count_window_just_either_side(counts, nominal, missed):
    assert bool(size.violations(figures(counts=counts, nominal=nominal), fold({"m1_m2": 0.02}), SPEC)) == missed


def test_outline_grows_with_units_and_length():
    one, six = size.outline_area("n", 2.0, 2.0, 1, False), size.outline_area("n", 2.0, 2.0, 6, False)
    longer = size.outline_area("n", 2.0, 4.0, 1, False)
    print(f"one unit {one:.2f} um2, six fingers {six:.2f} um2, L = 4 {longer:.2f} um2")
    assert one > 2.0 * 2.0 and six > 4 * one / 2 and longer > one


@pytest.mark.parametrize("widths", [(2.0, 4.0), (4.0, 2.0)])
def test_search_takes_the_least_area_in_either_order(monkeypatch, widths):
    monkeypatch.setattr(size, "UNIT_WIDTHS", widths)
    monkeypatch.setattr(size, "UNIT_LENGTHS", (2.0,))
    monkeypatch.setattr(size, "M1_UNITS", (8,))
    monkeypatch.setattr(size, "M2_UNITS", (6,))
    monkeypatch.setattr(size, "MIRROR_WIDTHS", (0.84,))
    monkeypatch.setattr(size, "MIRROR_LENGTHS", (8.0,))
    monkeypatch.setattr(size, "MARGIN_CODES", 0)
    # Widen every limit so that both widths pass, and only the area decides
    relaxed = dict(SPEC, mismatch_sigma_target=0.05, full_scale_range={"low": 150, "high": 400})
    candidate, *_ = size.search(relaxed, model.read_sizes(), model.bench_parameters())
    assert candidate[0] == 2.0


def test_search_without_a_feasible_candidate_fails(monkeypatch):
    for name, values in (("UNIT_WIDTHS", (1.0,)), ("UNIT_LENGTHS", (1.0,)), ("M1_UNITS", (3,)), ("M2_UNITS", (2,)),
                         ("MIRROR_WIDTHS", (0.42,)), ("MIRROR_LENGTHS", (4.0,))):
        monkeypatch.setattr(size, name, values)
    with pytest.raises(size.SizeError, match="no candidate"):
        size.search(SPEC, model.read_sizes(), model.bench_parameters())


def test_committed_sizes_are_current(tmp_path):
    arguments = argparse.Namespace(spec=str(ROOT / "specs/pdm_pixel.yaml"), netlist=str(model.NETLIST),
                                   out=str(tmp_path / "sizes.yaml"))
    assert size.run(arguments) == 0
    assert (tmp_path / "sizes.yaml").read_text() == (ROOT / "design/pdm_pixel/sizes.yaml").read_text()
