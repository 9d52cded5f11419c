# Full-scale count against the hand calculation

import math

import pytest

from spice import ROOT, bench_text, run_deck

T_FRAME = 100e-6
I_SENS = 10e-9


def probe_deck():
    """The fs bench with an operating point, the capacitor value and one dump's packet printed."""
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
    text = text.replace(anchor, "\n" + probe + "\n" + anchor)

    # keep the free plate of Creset, and read it just before and just after the 100th dump
    save = "save v(spike) v(vdd) vdd#branch\n"
    run = "tran 2n 101.2u\n"
    assert text.count(save) == 1 and text.count(run) == 1, "the fs bench no longer has the lines this test edits"
    text = text.replace(save, "save v(spike) v(vdd) vdd#branch v(xdut.x1.x)\n")
    return text.replace(run, run + "\n".join([
        "let low = 0.1 * v(vdd)[0]",
        "meas tran x_before find v(xdut.x1.x) when v(spike)=$&low rise=100",
        "meas tran x_after find v(xdut.x1.x) when v(spike)=$&low fall=100",
        "let dump_swing = x_before - x_after",
        "print dump_swing",
    ]) + "\n")


def hand_count(creset, swing):
    return math.floor(T_FRAME * I_SENS / (creset * swing))


def test_hand_count_formula():
    # 3.92 fC packet gives 255 counts, and the sense of the packet matters
    assert hand_count(24e-15, 0.16333) == 255
    assert hand_count(24e-15, -0.16333) < 0


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    netlist = ROOT / "build" / "netlist" / "pdm_pixel.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make first")
    found = run_deck(probe_deck(), tmp_path_factory.mktemp("fs_hand"))
    for name in ("vth_op", "creset_f", "dump_swing", "fs_count_untrimmed"):
        assert name in found, f"the run printed no {name}"
    print(f"Vth {found['vth_op'] * 1e3:.1f} mV, dump swing {found['dump_swing'] * 1e3:.1f} mV, "
          f"Creset {found['creset_f'] * 1e15:.2f} fF, simulated {found['fs_count_untrimmed']:.0f}")
    return found


@pytest.mark.xfail(strict=True, reason="listed miss: with the ramp sources doubled for the extracted loads, the schematic's "
                   "count (324) is 13 % below the packet of its 100th dump (371 counts); about 0.4 fC a count more "
                   "reaches IN than Creset times the dump's swing, and the cause is not separated")
def test_fs_count_matches_the_packet_of_one_dump(figures):
    expected = hand_count(figures["creset_f"], figures["dump_swing"])
    print(f"hand {expected} from the swing of the 100th dump, simulated {figures['fs_count_untrimmed']:.0f}")
    assert 0.10 < figures["dump_swing"] < figures["vth_op"]
    assert 0.9 <= figures["fs_count_untrimmed"] / expected <= 1.1


@pytest.mark.xfail(strict=True, reason="listed miss: the short schematic dump leaves about a third of the packet "
                   "unsettled, so the count runs well above the ideal Creset * Vth packet")
def test_fs_count_matches_the_ideal_packet(figures):
    expected = hand_count(figures["creset_f"], figures["vth_op"])
    print(f"hand {expected} from Vth, simulated {figures['fs_count_untrimmed']:.0f}")
    assert 0.10 < figures["vth_op"] < 0.30
    assert 0.9 <= figures["fs_count_untrimmed"] / expected <= 1.1
