# capm.10 straddle check on small drawn cases

import os
import re
import subprocess

import klayout.db as db
import pytest

from spice import ROOT

SCRIPT = ROOT / "layout" / "capm10.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
LAYERS = {
    "capm": (89, 44),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "via2": (69, 44),
}
CAPM = db.Box(0, 0, 2000, 2000)
COUNT = re.compile(r"^  (capm\.10 \w+|via2 under capm): (\d+)$", re.M)


def wire(left):
    """A 0.14 um vertical wire across the capm's right edge, its left edge at left (nm)."""
    return db.Box(left, -500, left + 140, 2500)


def write_gds(path, shapes, sub_shapes=(), name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in [("capm", CAPM), *shapes]:
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)

    # place a subcell with its own shapes 0.9 um up and right
    if sub_shapes:
        sub = layout.create_cell("sub")
        for layer, box in sub_shapes:
            sub.shapes(layout.layer(*LAYERS[layer])).insert(box)
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(900, 900))))

    layout.write(str(path))
    return path


def run(*paths):
    print(f"running capm10.py on {', '.join(str(path.name) for path in paths)}", flush=True)
    done = subprocess.run([PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr, flush=True)
    return done


def counts(output):
    """The count printed against each rule, summed over every cell."""
    found = {}
    for rule, value in COUNT.findall(output):
        found[rule] = found.get(rule, 0) + int(value)
    return found


def assert_fails(done, rule, count=1):
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "CAPM10 FAIL"
    found = counts(done.stdout)
    assert len(found) == 7
    assert found[rule] == count
    assert all(value == 0 for label, value in found.items() if label != rule)


def assert_passes(done):
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "CAPM10 PASS"


def assert_cannot_run(done):
    assert done.returncode == 2
    assert "CAPM10 PASS" not in done.stdout
    assert "CAPM10 FAIL" not in done.stdout
    assert "error:" in done.stdout


# move met1 across the capm edge
def test_met1_5nm_outside_passes(tmp_path):
    assert_passes(run(write_gds(tmp_path / "a.gds", [("met1", wire(2005))])))


def test_met1_5nm_inside_fails(tmp_path):
    assert_fails(run(write_gds(tmp_path / "a.gds", [("met1", wire(1995))])), "capm.10 met1")


def test_met1_on_the_capm_edge_fails(tmp_path):
    assert_fails(run(write_gds(tmp_path / "a.gds", [("met1", wire(2000))])), "capm.10 met1")


def test_met1_touching_a_capm_corner_fails(tmp_path):
    done = run(write_gds(tmp_path / "a.gds", [("met1", db.Box(2000, 2000, 2300, 2300))]))
    assert_fails(done, "capm.10 met1", count=2)
    assert "touching at one point" in done.stdout


@pytest.mark.parametrize("layer", ["nwell", "diff", "tap", "poly", "li1"])
def test_other_layers_5nm_inside_fail(tmp_path, layer):
    assert_fails(run(write_gds(tmp_path / "a.gds", [(layer, wire(1995))])), f"capm.10 {layer}")


# place met2 and via2 under the capm
def test_met2_under_capm_passes(tmp_path):
    assert_passes(run(write_gds(tmp_path / "a.gds", [("met2", db.Box(-500, 500, 2500, 1500))])))


def test_via2_under_capm_fails(tmp_path):
    assert_fails(run(write_gds(tmp_path / "a.gds", [("via2", db.Box(900, 900, 1100, 1100))])), "via2 under capm")


def test_via2_5nm_outside_passes(tmp_path):
    assert_passes(run(write_gds(tmp_path / "a.gds", [("via2", db.Box(2005, 900, 2205, 1100))])))


def test_plate_containing_capm_passes(tmp_path):
    done = run(write_gds(tmp_path / "a.gds", [("met1", db.Box(-500, -500, 2500, 2500))]))
    assert_passes(done)
    assert "contains a capm with all its edges outside it" in done.stdout


def test_shape_in_subcell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [], sub_shapes=[("li1", db.Box(0, 0, 170, 170))])
    assert_fails(run(path), "capm.10 li1", count=4)


def test_cell_without_capm_passes(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "bare.gds"))
    done = run(tmp_path / "bare.gds")
    assert_passes(done)
    assert "no capm shapes" in done.stdout


# give inputs the check cannot read
def test_missing_file_cannot_run(tmp_path):
    assert_cannot_run(run(tmp_path / "absent.gds"))


def test_garbage_file_cannot_run(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_cannot_run(run(path))


def test_file_without_top_cell_cannot_run(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert_cannot_run(run(path))


def test_missing_file_beside_clean_file_cannot_run(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", [])
    assert_cannot_run(run(clean, tmp_path / "absent.gds"))


@pytest.mark.parametrize("failing_first", [False, True])
def test_one_failing_file_fails_in_either_order(tmp_path, failing_first):
    clean = write_gds(tmp_path / "clean.gds", [("met1", wire(2005))])
    failing = write_gds(tmp_path / "failing.gds", [("met1", wire(1995))])
    paths = (failing, clean) if failing_first else (clean, failing)
    done = run(*paths)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "CAPM10 FAIL"
    assert counts(done.stdout)["capm.10 met1"] == 1


# Check the drawn cells themselves; a missing GDS is an error, not a pass
@pytest.mark.parametrize("cell", ["pdm_core", "pdm_pixel"])
def test_drawn_cell_is_clear(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: run make gds")
    print(f"checking {gds.name}", flush=True)
    assert_passes(run(gds))
