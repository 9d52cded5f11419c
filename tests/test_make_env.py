# Netlists from a bare environment

import os
import shutil
import subprocess

import pytest

from spice import ROOT


def test_netlists_build_with_only_path_and_pdk_root(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be found")

    # copy what make netlists reads
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    home = tmp_path / "home"
    home.mkdir()

    # run with nothing but PATH, PDK_ROOT and a fresh HOME
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "HOME": str(home)}
    print("running make netlists under env -i", flush=True)
    done = subprocess.run(["env", "-i", *(f"{key}={value}" for key, value in env.items()), "make", "netlists"],
                          cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"make netlists failed:\n{done.stdout}\n{done.stderr}"

    # check each netlist for its subcircuit and the kit's devices
    for cell, device in (("pdm_core", "sky130_fd_pr__nfet_g5v0d10v5"), ("pdm_pixel", "sky130_fd_pr__diode_pw2nd_05v5")):
        netlist = (copy / "build" / "netlist" / f"{cell}.spice").read_text()
        assert f".subckt {cell} VDD VSS IN VB1 VBR VB3 FRST SPIKE" in netlist
        assert device in netlist
        assert ".ends" in netlist
