# Full-scale count against the hand calculation

import math

import pytest

from spice import ROOT, bench_text, run_deck

T_FRAME = 100e-6
I_SENS = 10e-9


def probe_deck():
    """The fs bench with an operating point and the capacitor values printed ahead of the frame."""
    text = bench_text("fs.sp")
    anchor = "\n* keep only what the figures read\n"
    probe = "\n".join([
        "op",
        "let vth_op = v(xdut.x1.th) - v(in)",
        "print vth_op",
        "let creset_f = @c.xdut.x1.xcres.c1[capacitance]",
        "print creset_f",
    ])
    # the operating point comes before the save list, which would hide its nodes
    assert text.count(anchor) == 1, "the fs bench no longer has the save list this test expects"
    return text.replace(anchor, "\n" + probe + "\n" + anchor)


def hand_count(creset, vth):
    return math.floor(T_FRAME * I_SENS / (creset * vth))


def test_hand_count_formula():
    # 3.92 fC packet gives 255 counts, and the sense of the packet matters
    assert hand_count(24e-15, 0.16333) == 255
    assert hand_count(24e-15, -0.16333) < 0


def test_fs_count_matches_hand_calculation(tmp_path):
    netlist = ROOT / "build" / "netlist" / "pdm_pixel.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make first")
    figures = run_deck(probe_deck(), tmp_path / "fs_hand")
    for name in ("vth_op", "creset_f", "fs_count_untrimmed"):
        assert name in figures, f"the run printed no {name}"
    vth, creset, count = figures["vth_op"], figures["creset_f"], figures["fs_count_untrimmed"]
    expected = hand_count(creset, vth)
    print(f"Vth {vth * 1e3:.1f} mV, Creset {creset * 1e15:.2f} fF, hand {expected}, simulated {count:.0f}")
    assert 0.10 < vth < 0.30
    assert 0.9 <= count / expected <= 1.1
