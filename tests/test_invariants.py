# Pixel invariants against hand figures and one ngspice run

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from spice import ROOT, run_deck

from atris import invariants as inv
from atris.invariants import sym

STEP_DECK = ROOT / "tests" / "cases" / "ctia" / "step.sp"
ROOM = 300.15


# Ideal code

def test_ideal_code_full_scale():
    # 3.92 fC packet, 255 counts in 100 us at 10 nA
    code = inv.ideal_code(100e-6, 10e-9, 24e-15, 0.16333)
    print(f"full-scale code {code}")
    assert code == 255


def test_ideal_code_at_a_packet_edge():
    packet = 24e-15 * 0.1
    frame = 10e-3
    edge = 256 * packet / frame
    assert inv.ideal_code(frame, edge * (1 - 1e-9), 24e-15, 0.1) == 255
    assert inv.ideal_code(frame, edge * (1 + 1e-9), 24e-15, 0.1) == 256
    assert inv.ideal_code(frame, 0.0, 24e-15, 0.1) == 0


def test_ideal_code_on_arrays():
    codes = inv.ideal_code(100e-6, np.array([0.1e-9, 1e-9, 10e-9]), 24e-15, 0.16333)
    assert list(codes) == [2, 25, 255]


@pytest.mark.parametrize("t_frame, i_sens, c_int, v_th", [
    (100e-6, 10e-9, -24e-15, 0.16),
    (100e-6, 10e-9, 24e-15, 0.0),
    (100e-6, -1e-9, 24e-15, 0.16),
    (0.0, 10e-9, 24e-15, 0.16),
    (100e-6, float("nan"), 24e-15, 0.16),
    (100e-6, 10e-9, None, 0.16),
    (100e-6, 10e-9, "24f", 0.16),
    (100e-6, [10e-9, float("inf")], 24e-15, 0.16),
])
def test_ideal_code_rejects_bad_input(t_frame, i_sens, c_int, v_th):
    with pytest.raises(ValueError):
        inv.ideal_code(t_frame, i_sens, c_int, v_th)


# Threshold in weak inversion

def test_thermal_voltage():
    assert inv.thermal_voltage(300) == pytest.approx(25.852e-3, rel=1e-4)
    for temperature in (0, -300, float("nan")):
        with pytest.raises(ValueError):
            inv.thermal_voltage(temperature)


def test_threshold_of_the_slides():
    # solve n for 0.1 V at r = 20
    u_t = inv.thermal_voltage(300)
    slope = sp.solve(sp.Eq(inv.THRESHOLD.subs({sym.u_t: u_t, sym.ratio: 20}), sp.Rational(1, 10)), sym.n)[0]
    print(f"n for 0.1 V at r = 20: {float(slope):.3f}")
    assert 1.25 < slope < 1.35
    assert inv.threshold_voltage(1.25, 300, 20) < 0.1 < inv.threshold_voltage(1.35, 300, 20)
    assert inv.threshold_voltage(1.29, 300, 20) == pytest.approx(0.1, rel=0.01)


def test_threshold_of_the_kit():
    v_th = inv.threshold_voltage(2.2, 300, 20)
    print(f"Vth at n = 2.2: {v_th * 1e3:.1f} mV")
    assert 0.16 < v_th < 0.175


def test_threshold_with_bias_ratio():
    assert inv.threshold_voltage(1.3, 300, 20, 1.0) == pytest.approx(inv.threshold_voltage(1.3, 300, 20))
    assert inv.threshold_voltage(1.3, 300, 20, 0.625) == pytest.approx(inv.threshold_voltage(1.3, 300, 12.5))
    assert inv.threshold_voltage(1.3, 300, 20, 2.0) > inv.threshold_voltage(1.3, 300, 20)


@pytest.mark.parametrize("n, temperature, ratio, bias_ratio", [
    (1.3, 300, 1.0, 1.0),
    (1.3, 300, 0.5, 1.0),
    (1.3, 300, 20, 0.05),
    (1.3, 300, -20, 1.0),
    (0.0, 300, 20, 1.0),
    (1.3, -300, 20, 1.0),
    (float("nan"), 300, 20, 1.0),
    (1.3, 300, None, 1.0),
])
def test_threshold_rejects_bad_input(n, temperature, ratio, bias_ratio):
    with pytest.raises(ValueError):
        inv.threshold_voltage(n, temperature, ratio, bias_ratio)


# Reset loss of the classic PDM

T_FRAME = 10e-3
LEVELS = 1023


def test_reset_bound_of_the_slides():
    bound = inv.reset_bound(T_FRAME, LEVELS)
    print(f"Tres bound {bound * 1e9:.2f} ns")
    assert bound < 5e-9
    assert bound == pytest.approx(4.78e-9, abs=0.005e-9)


def test_reset_limit_solved_exactly():
    # solve error = 1/2 at full scale afresh
    roots = sp.solve(sp.Eq(inv.RESET_ERROR.subs(sym.n_ideal, sym.levels), sp.Rational(1, 2)), sym.t_res)
    assert len(roots) == 1
    assert sp.simplify(roots[0] - sym.t_frame / (2 * sym.levels**2 - sym.levels)) == 0
    assert sp.simplify(roots[0] - inv.RESET_LIMIT) == 0

    limit = inv.reset_limit(T_FRAME, LEVELS)
    bound = inv.reset_bound(T_FRAME, LEVELS)
    print(f"exact limit {limit * 1e9:.4f} ns against bound {bound * 1e9:.4f} ns")
    assert bound < limit < 1.001 * bound
    assert inv.reset_error(LEVELS, limit, T_FRAME) == pytest.approx(0.5, rel=1e-12)


def test_reset_error_either_side_of_the_bound():
    bound = inv.reset_bound(T_FRAME, LEVELS)
    below = inv.reset_error(LEVELS, 0.99 * bound, T_FRAME)
    above = inv.reset_error(LEVELS, 1.01 * bound, T_FRAME)
    print(f"full-scale error {below:.4f} LSB at 0.99 bound, {above:.4f} LSB at 1.01 bound")
    assert below < 0.5
    assert below == pytest.approx(0.5, rel=0.03)
    assert above > 0.5


def test_reset_count():
    assert inv.reset_count(LEVELS, 0.0, T_FRAME) == LEVELS
    assert inv.reset_count(1000, 1e-6, 1e-3) == pytest.approx(500)
    assert inv.reset_error(1000, 1e-6, 1e-3) == pytest.approx(500)
    assert inv.reset_error(0, 1e-6, 1e-3) == 0


@pytest.mark.parametrize("arguments", [
    (LEVELS, -1e-9, T_FRAME),
    (LEVELS, 1e-9, 0.0),
    (-1.0, 1e-9, T_FRAME),
    (LEVELS, float("nan"), T_FRAME),
])
def test_reset_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        inv.reset_count(*arguments)
    with pytest.raises(ValueError):
        inv.reset_error(*arguments)


@pytest.mark.parametrize("t_frame, levels", [(0.0, LEVELS), (T_FRAME, 0), (T_FRAME, -LEVELS), (None, LEVELS)])
def test_reset_bound_rejects_bad_input(t_frame, levels):
    with pytest.raises(ValueError):
        inv.reset_bound(t_frame, levels)
    with pytest.raises(ValueError):
        inv.reset_limit(t_frame, levels)


# Folded mismatch

POINT = dict(v_th=0.17, n=2.2, temperature=ROOM, code_fullscale=255, t_res=150e-9, tau=52e-9)


def test_sensitivities_match_closed_forms():
    weights = inv.sensitivities(**POINT)
    v_th, tau, t_res = POINT["v_th"], POINT["tau"], POINT["t_res"]
    residue = math.exp(-t_res / tau)
    closed = {
        "m1_m2": 1 / v_th,
        "bias_ratio": POINT["n"] * inv.thermal_voltage(ROOM) / v_th,
        "switch": 1 / v_th,
        "creset": 1.0,
        "m1_m3": 1 / (POINT["code_fullscale"] * v_th),
        "tres": residue / (1 - residue) * t_res / tau,
    }
    for name, value in closed.items():
        print(f"{name:12s} derived {weights[name]:.6g}, closed form {value:.6g}")
    assert weights == pytest.approx(closed, rel=1e-12)


def test_allocation_sums_to_target():
    # M1 against M2, the I2/I1 mirrors, SD against SP injection, Creset and the dump residue
    allocation = {"m1_m2": 0.015, "bias_ratio": 0.012, "injection": 0.005, "c_reset": 0.002, "dump_residue": 0.012}
    folded = inv.fold(allocation)
    print(folded.split())
    assert round(100 * folded.total, 1) == 2.3
    assert sum(folded.shares.values()) == pytest.approx(1.0)


def test_fold_names_the_dominant_term_in_both_orders():
    assert inv.fold({"m1_m2": 0.015, "bias_ratio": 0.012}).dominant == "m1_m2"
    assert inv.fold({"m1_m2": 0.012, "bias_ratio": 0.015}).dominant == "bias_ratio"


def test_fold_mismatch_in_both_orders():
    quiet = dict(m1_m2=0.0, bias_ratio=0.005, switch=0.3e-3, creset=0.002, m1_m3=2e-3, tres=0.0)
    weights = inv.sensitivities(**POINT)

    # threshold pair larger than the dump length
    first = inv.fold_mismatch({**quiet, "m1_m2": 2.5e-3, "tres": 0.05}, **POINT)
    print(first.split())
    assert first.terms["m1_m2"] == pytest.approx(2.5e-3 * weights["m1_m2"])
    assert first.dominant == "m1_m2"

    # dump length larger than the threshold pair
    second = inv.fold_mismatch({**quiet, "m1_m2": 0.5e-3, "tres": 0.2}, **POINT)
    print(second.split())
    assert second.dominant == "tres"
    assert second.total == pytest.approx(math.sqrt(sum(term**2 for term in second.terms.values())))


@pytest.mark.parametrize("change", [
    {"drop": "creset"},
    {"add": ("m4_m5", 1e-3)},
    {"set": ("switch", -1e-3)},
    {"set": ("m1_m2", float("nan"))},
    {"set": ("bias_ratio", None)},
])
def test_fold_mismatch_rejects_bad_sigmas(change):
    sigmas = dict(m1_m2=1e-3, bias_ratio=0.01, switch=0.3e-3, creset=0.002, m1_m3=2e-3, tres=0.05)
    if "drop" in change:
        del sigmas[change["drop"]]
    name, value = change.get("add") or change.get("set") or (None, None)
    if name:
        sigmas[name] = value
    with pytest.raises(ValueError):
        inv.fold_mismatch(sigmas, **POINT)


@pytest.mark.parametrize("name, value", [("v_th", 0.0), ("code_fullscale", -255), ("tau", float("nan"))])
def test_sensitivities_reject_bad_point(name, value):
    with pytest.raises(ValueError):
        inv.sensitivities(**{**POINT, name: value})


def test_fold_rejects_bad_terms():
    for terms in ({}, {"m1_m2": -0.01}, {"m1_m2": float("nan")}):
        with pytest.raises(ValueError):
            inv.fold(terms)


# CTIA time constant

def test_ctia_tau_by_hand():
    # 121 fF in, 5 fF out, 24 fF feedback, 3.7 uS
    expected = (121 * 5 + 121 * 24 + 5 * 24) * 1e-30 / (3.7e-6 * 24e-15)
    assert inv.ctia_tau(121e-15, 5e-15, 24e-15, 3.7e-6) == pytest.approx(expected)
    assert inv.ctia_tau(121e-15, 0.0, 24e-15, 3.7e-6) == pytest.approx(121e-15 / 3.7e-6)


@pytest.mark.parametrize("c_in, c_out, c_int, gm", [
    (121e-15, 5e-15, 24e-15, 0.0),
    (121e-15, 5e-15, -24e-15, 3.7e-6),
    (0.0, 5e-15, 24e-15, 3.7e-6),
    (121e-15, float("nan"), 24e-15, 3.7e-6),
])
def test_ctia_tau_rejects_bad_input(c_in, c_out, c_int, gm):
    with pytest.raises(ValueError):
        inv.ctia_tau(c_in, c_out, c_int, gm)


def step_deck():
    models = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "ngspice" / "sky130.lib.spice"
    text = STEP_DECK.read_text()
    line = re.compile(r"(?m)^\.lib \S+ tt$")
    assert len(line.findall(text)) == 1, "the step deck no longer has one .lib line for tt"
    return line.sub(lambda match: f".lib {models} tt", text)


def fitted_tau(time, out):
    """Log-linear fit of the output's return to its final value, from 50 % to 2 % of the step."""
    start = int(np.argmax(out))
    final = out[-1]
    remaining = np.abs(out[start:] - final) / abs(out[start] - final)
    window = (remaining < 0.5) & (remaining > 0.02)
    slope, _ = np.polyfit(time[start:][window], np.log(remaining[window]), 1)
    return -1 / slope


def test_ctia_tau_against_ngspice(tmp_path):
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK"):
        pytest.fail("PDK_ROOT and PDK must be set")
    found = run_deck(step_deck(), tmp_path, name="step.sp", minutes=2)
    data = np.loadtxt(tmp_path / "step.txt")
    time, out = data[:, 0], data[:, 1]

    # add M1's own capacitances to the drawn ones
    # ngspice reports cgd as dQg/dVd, which is negative, and the overlaps apart
    # from the intrinsic matrix.
    c_in = found["cin_f"] + found["cgg"] + found["cgso"] + found["cgd"]
    c_int = found["cint_f"] + found["cgdo"] - found["cgd"]
    c_out = found["cout_f"] + found["cdd"] + found["capbd"]
    formula = inv.ctia_tau(c_in, c_out, c_int, found["gm"])
    fitted = fitted_tau(time, out)
    slope = found["id"] / (found["gm"] * inv.thermal_voltage(ROOM))
    print(f"gm {found['gm'] * 1e6:.3f} uS (Id/(gm*Ut) = {slope:.2f}), Cin {c_in * 1e15:.1f} fF, "
          f"Cint {c_int * 1e15:.1f} fF, Cout {c_out * 1e15:.1f} fF")
    print(f"tau {formula * 1e9:.1f} ns by the formula, {fitted * 1e9:.1f} ns fitted")

    assert abs(formula / fitted - 1) < 0.15
