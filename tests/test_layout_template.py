# Core template: track levels, routing clearance and the chain primitive

import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import pdm_core  # noqa: E402
import primitives  # noqa: E402

LOWER = SimpleNamespace(face="up")
UPPER = SimpleNamespace(face="down")


def channel(pads, points=None):
    """A channel of the latch strip with the given (net, x, row) pads and extra track points."""
    print(f"channel with {len(pads)} pads", flush=True)
    found = pdm_core.Channel(2, [], [])
    found.pads = [(net, x, 0.0, row) for net, x, row in pads]
    for net, xs in (points or {}).items():
        found.points[net].extend(xs)
    return found


def level_of(levels, net):
    return next(index for index, nets in enumerate(levels) if net in nets)


def shapes():
    """Routing shapes in a fresh cell; the layout is kept with them, since KLayout frees an unreferenced one."""
    layout = db.Layout()
    layout.dbu = 0.001
    found = pdm_core.Shapes(layout.create_cell("top"))
    found.layout = layout
    return found


# facing stubs: 0.4 um apart they may share a level, closer they need two levels between ends
def test_facing_stubs_at_the_pitch_share_a_level():
    levels = pdm_core.assign_levels(channel([("A", 1.0, LOWER), ("A", 3.0, LOWER),
                                             ("B", 5.4, UPPER), ("B", 7.0, UPPER)]), set())
    assert len(levels) == 1


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_facing_stubs_closer_than_the_pitch_sit_two_levels_apart(order):
    lower, upper = order
    levels = pdm_core.assign_levels(channel([(lower, 1.0, LOWER), (lower, 3.0, LOWER),
                                             (upper, 1.2, UPPER), (upper, 6.0, UPPER)]), set())
    assert level_of(levels, upper) >= level_of(levels, lower) + 2


def test_overlapping_tracks_never_share_a_level():
    levels = pdm_core.assign_levels(channel([("A", 1.0, LOWER), ("A", 4.0, LOWER),
                                             ("B", 2.0, LOWER), ("B", 5.0, LOWER)]), set())
    assert level_of(levels, "A") != level_of(levels, "B")


def test_crossed_facing_stubs_cannot_be_routed():
    # each net has a lower stub under the other's upper stub, so neither order works
    with pytest.raises(pdm_core.PlanError, match="track levels"):
        pdm_core.assign_levels(channel([("A", 1.0, LOWER), ("B", 1.2, UPPER),
                                        ("B", 4.0, LOWER), ("A", 4.2, UPPER)]), set())


def test_a_strapped_pad_alone_needs_no_track():
    levels = pdm_core.assign_levels(channel([("QB", 1.0, LOWER), ("A", 2.0, LOWER), ("A", 3.0, LOWER)]), {"QB"})
    assert all("QB" not in nets for nets in levels)


# clearance by net
@pytest.mark.parametrize("gap, clean", [(0.135, False), (0.14, True)])
def test_two_nets_must_keep_the_metal_spacing(gap, clean):
    found = shapes()
    found.box("met1", "A", 0, 0, 1.0, 0.2)
    found.box("met1", "B", 1.0 + gap, 0, 2.0, 0.2)
    if clean:
        found.check({"met1": 0.14})
    else:
        with pytest.raises(pdm_core.PlanError, match="A and B"):
            found.check({"met1": 0.14})


def test_a_touching_foreign_net_is_a_short():
    found = shapes()
    found.box("met2", "B", 0, 0, 1.0, 0.2)
    found.box("met2", "A", 0.5, 0, 1.5, 0.2)
    with pytest.raises(pdm_core.PlanError, match="A and B"):
        found.check({"met2": 0.14})


def test_a_narrow_gap_within_one_net_is_filled():
    found = shapes()
    found.box("met2", "A", 0, 0, 1.0, 0.26)
    found.box("met2", "A", 1.1, 0, 2.0, 0.26)
    found.close({"met2": 0.14})
    assert found.found["met2"]["A"].merged().count() == 1


def test_cuts_of_one_net_merge_and_of_two_nets_clash():
    found = shapes()
    found.via("via", "A", 1.0, 1.0)
    found.via("via", "A", 1.1, 1.0)
    assert len(found.cuts["via"]) == 1
    with pytest.raises(pdm_core.PlanError, match="cuts of B and A"):
        found.via("via", "B", 1.2, 1.0)


# chain primitive
def test_chain_pads_sit_a_pitch_from_their_gates():
    layout = db.Layout()
    layout.dbu = 0.001
    device = primitives.chain(layout.create_cell("c"), 0, 0, "n", 0.42, [0.5, 0.5], ["pad", "", "pad"])
    gates = [device[f"gate{index}"].x for index in range(2)]
    columns = [device["col0"].x, device["col2"].x]
    assert round(gates[0] - columns[0], 3) == 0.4
    assert round(columns[1] - gates[1], 3) == 0.4


@pytest.mark.parametrize("lengths, columns, tap, message", [
    ([0.5], ["pad"], True, "need"),
    ([0.5], ["pad", "sideways"], True, "neither"),
    ([0.4], ["pad", "pad"], True, "must lie"),
    ([0.5], ["rail", "pad"], False, "no tap"),
])
def test_chain_refuses_bad_input(lengths, columns, tap, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match=message):
        primitives.chain(layout.create_cell("c"), 0, 0, "n", 0.42, lengths, columns, tap=tap)


# netlist reading
def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(pdm_core.PlanError, match="missing"):
        pdm_core.read_netlist(tmp_path / "none.spice", "pdm_core")


def test_fingers_in_the_netlist_are_refused(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt pdm_core A B\nX1 A B B B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=2 m=1\n.ends\n")
    with pytest.raises(pdm_core.PlanError, match="nf=2"):
        pdm_core.read_netlist(netlist, "pdm_core")
