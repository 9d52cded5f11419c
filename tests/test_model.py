# Pixel model at the present sizes

import os

import numpy as np
import pytest

from spice import ROOT, run_deck

from atris import model, tables
from atris.spec import load_spec

BENCH = {"code_nominal": 32.0, "i1_nominal": 160e-9, "i2_nominal": 100e-9, "i3": 25e-9}
SIZES = {"m1": (6, 2.0, 2.0), "m2": (5, 2.0, 2.0), "m3": (1, 0.42, 2.0), "cint": (3.3, 3.3), "creset": (3.3, 3.3)}
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def netlist(tmp_path, lines):
    path = tmp_path / "pdm_core.spice"
    path.write_text("* test core\n.subckt pdm_core VDD VSS IN\n" + "\n".join(lines) + "\n.ends\n")
    return path


CORE = ([f"XM1{unit} OUT IN VSS VSS {NFET} L=2 W=2 nf=1" for unit in "ABC"]
        + [f"XM2{unit} TH TH n VSS {NFET} L=2 W=2 nf=1" for unit in "AB"]
        + [f"XM3 CMP OUT VSS VSS {NFET} L=2 W=0.42 nf=1",
           "XCINT OUT IN sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 MF=1",
           "XCRES X VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3.3 MF=1"])


def test_sizes_from_a_netlist(tmp_path):
    sizes = model.read_sizes(netlist(tmp_path, CORE))
    print(sizes)
    assert sizes["m1"] == (3, 2.0, 2.0) and sizes["m2"] == (2, 2.0, 2.0) and sizes["m3"] == (1, 0.42, 2.0)
    assert sizes["creset"] == (3.0, 3.3)


def test_sizes_of_the_built_core():
    sizes = model.read_sizes()
    assert sizes["m1"][0] == 6 and sizes["m2"][0] == 5


@pytest.mark.parametrize("lines, message", [
    ([line for line in CORE if not line.startswith("XM2")], "no M2"),
    ([line for line in CORE if not line.startswith("XCRES")], "no XCRES"),
    (CORE + [f"XM1D OUT IN VSS VSS {NFET} L=1 W=2 nf=1"], "differ in size"),
])
def test_bad_core_netlist_fails(tmp_path, lines, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_sizes(netlist(tmp_path, lines))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="make netlists"):
        model.read_sizes(tmp_path / "none.spice")


def test_bench_parameters_of_the_fs_bench():
    assert model.bench_parameters() == pytest.approx(BENCH)


def test_bench_without_its_currents_fails(tmp_path):
    path = tmp_path / "fs.sp"
    path.write_text(".param code=32 code_nominal=32\n")
    with pytest.raises(model.ModelError, match="i1_nominal"):
        model.bench_parameters(path)


@pytest.mark.parametrize("code, i1, i2", [(32, 160e-9, 100e-9), (0, 160e-9 * 8 ** (32 / 63), 100e-9),
                                          (63, 160e-9, 100e-9 * 8 ** (31 / 63))])
def test_bias_currents_follow_the_trim_law(code, i1, i2):
    assert model.bias_currents(code, BENCH) == pytest.approx((i1, i2))


def test_capacitor_corners_from_the_kit():
    # The kit's r+c files: 2.0, 2.231 and 1.778 fF/um2
    areas = {corner: model.capacitor_parameters(corner)[0] for corner in ("typical", "high", "low")}
    print(areas)
    assert areas["typical"] == pytest.approx(2.0e-15) and areas["high"] > areas["typical"] > areas["low"]


def test_kit_missing_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT"):
        model.capacitor_parameters("typical")


def test_typical_mim_matches_the_table():
    # The model's typical Creset against the fitted table at the same size, a hand sum of area and edge
    fit = tables.capacitance_fit(tables.read_table(ROOT / "tables/mim_tt.csv"))
    hand = fit["area_f_um2"] * 3.3 * 3.3 + fit["edge_f_um"] * 4 * 3.3
    value = model.mim_capacitance(3.3, 3.3, "typical", model.edge_offset(tables.TABLES))
    assert value == pytest.approx(hand, rel=0.01)


def test_threshold_tends_to_the_weak_inversion_formula():
    # At small currents the table's threshold tends to n Ut ln(a b I2 / I1) with n from the tables
    rows = tables.read_table(ROOT / "tables/nfet_tt_27.csv")
    n = tables.device_figures(rows, 27, 4.0, 8.0)["n"]
    weak = n * tables.thermal_voltage(27) * np.log(6 * 5 * 1.0 / 1.0)
    low = model.threshold(rows, SIZES, 1e-9, 1e-9)
    high = model.threshold(rows, SIZES, 160e-9, 160e-9)
    print(f"{low:.4f} V at 1 nA, {high:.4f} V at 160 nA, against {weak:.4f} V")
    assert low == pytest.approx(weak, rel=0.08)
    assert abs(high - weak) > abs(low - weak)


def test_threshold_against_a_second_simulation(tmp_path):
    # The reference pair simulated at the nominal currents against the table lookup
    text = os.path.expandvars((ROOT / "tests/cases/vth/reference.sp").read_text())
    simulated = run_deck(text, tmp_path / "vth")["vth_v"]
    predicted = model.threshold(tables.read_table(ROOT / "tables/nfet_tt_27.csv"), SIZES, 160e-9, 100e-9)
    print(f"TH - IN: {simulated:.4f} V simulated, {predicted:.4f} V from the tables")
    assert predicted == pytest.approx(simulated, rel=0.05)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_trim_code_moves_against_the_capacitor(scale, monkeypatch):
    # A larger Creset needs a smaller threshold, so a lower bias ratio and a lower code
    spec = load_spec(ROOT / "specs/pdm_pixel.yaml")
    base = model.predict(spec, model.read_sizes(), BENCH)
    original = model.mim_capacitance
    monkeypatch.setattr(model, "mim_capacitance", lambda *args: original(*args) * scale)
    moved = model.predict(spec, model.read_sizes(), BENCH)
    print({corner: (base[corner]["trim_code"], moved[corner]["trim_code"]) for corner in base})
    for corner in base:
        assert (moved[corner]["trim_code"] < base[corner]["trim_code"]) == (scale > 1)


def test_predictions_of_the_present_core():
    spec = load_spec(ROOT / "specs/pdm_pixel.yaml")
    figures = model.predict(spec, model.read_sizes(), BENCH)
    print(figures)
    assert figures["slow"]["vth_v"] > figures["tt"]["vth_v"] > figures["fast"]["vth_v"]
    for corner in figures:
        assert 0 < figures[corner]["trim_code"] < 63
        assert abs(figures[corner]["fs_count_ideal_trimmed"] - 255) < 40


def test_committed_predictions_are_current(tmp_path):
    import argparse
    arguments = argparse.Namespace(spec=str(ROOT / "specs/pdm_pixel.yaml"), netlist=str(model.NETLIST),
                                   tables=str(tables.TABLES), out=str(tmp_path / "predictions.yaml"))
    assert model.run(arguments) == 0
    assert (tmp_path / "predictions.yaml").read_text() == (ROOT / "design/pdm_pixel/predictions.yaml").read_text()


def test_bad_spec_fails_the_command(tmp_path):
    import argparse
    (tmp_path / "spec.yaml").write_text("kit: nokit\n")
    arguments = argparse.Namespace(spec=str(tmp_path / "spec.yaml"), netlist=str(model.NETLIST),
                                   tables=str(tables.TABLES), out=str(tmp_path / "predictions.yaml"))
    assert model.run(arguments) == 1
    assert not (tmp_path / "predictions.yaml").exists()


def test_mismatch_terms_against_a_hand_calculation():
    # M1 against M2: the table's coefficient a device over the root of 1/24 + 1/20 um2, over Vth
    sizes, bench = model.read_sizes(), model.bench_parameters()
    spread = model.mismatch(sizes, bench)
    print(spread.split())
    pairs = tables.read_table(ROOT / "tables/pairs_nfet_tt.csv")
    single = tables.pelgrom(pairs)[0] / np.sqrt(2)
    vth = model.threshold(tables.read_table(ROOT / "tables/nfet_tt_27.csv"), sizes, 160e-9, 100e-9)
    assert spread.terms["m1_m2"] == pytest.approx(single * np.sqrt(1 / 24 + 1 / 20) / vth, rel=1e-6)
    mim = tables.pelgrom(tables.read_table(ROOT / "tables/pairs_mim_tt.csv"), relative=True)[0] / np.sqrt(2)
    assert spread.terms["creset"] == pytest.approx(mim / 3.3, rel=1e-6)


@pytest.mark.parametrize("m1_units, dominant", [(2, "m1_m2"), (12, "bias_ratio")])
def test_mismatch_names_the_larger_term_in_either_order(m1_units, dominant):
    sizes = dict(SIZES, m1=(m1_units, 2.0, 2.0), m2=(m1_units, 2.0, 2.0))
    spread = model.mismatch(sizes, BENCH)
    print(m1_units, spread.split())
    assert spread.dominant == dominant


def test_mismatch_without_pair_tables_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        model.mismatch(SIZES, BENCH, tmp_path)
