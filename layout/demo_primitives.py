# Demo of the layout primitives

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p

ROOT = Path(__file__).resolve().parent.parent
GAP = 2.5


def label(cell, terminal, name):
    """Label a terminal at its centre."""
    p.label_pin(cell, terminal.layer, terminal.x, terminal.y, name)


def beside(cell, make, x):
    """Draw a device with its outline's left edge at x, finding the outline from a dry run."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    left = make(scratch.create_cell("dry"), 0).box.left
    return make(cell, p.snap(x - left))


def after(device):
    """The x at which the next outline may start."""
    return p.snap(device.box.right + GAP)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/demo_primitives.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo_primitives")
    x = 0.0

    # Draw the transistors
    print("drawing nfet_hv 2/2, nfet_hv 1/1 nf=2 and a diode-connected stack of three")
    nfet = beside(top, lambda cell, x: p.nfet_hv(cell, x, 0, 2, 2), x)
    for key, name in (("gate", "N_G"), ("drain", "N_D"), ("source", "N_S"), ("bulk", "VSS")):
        label(top, nfet[key], name)
    x = after(nfet)
    fingers = beside(top, lambda cell, x: p.nfet_hv(cell, x, 0, 1, 1, nf=2), x)
    for key, name in (("gate", "F_G"), ("drain", "F_D"), ("source", "F_S"), ("bulk", "VSS")):
        label(top, fingers[key], name)
    x = after(fingers)
    stack = beside(top, lambda cell, x: p.nfet_hv_stack(cell, x, 0, 1, 1, 3), x)
    for key, name in (("drain", "K_TOP"), ("source", "K_BOT"), ("bulk", "VSS")):
        label(top, stack[key], name)
    x = after(stack)
    print("drawing pfet_hv 1/8 and a gate-joined stack of two")
    pfet = beside(top, lambda cell, x: p.pfet_hv(cell, x, 0, 1, 8), x)
    for key, name in (("gate", "P_G"), ("drain", "P_D"), ("source", "P_S"), ("bulk", "P_W")):
        label(top, pfet[key], name)
    x = after(pfet)
    chain = beside(top, lambda cell, x: p.pfet_hv_stack(cell, x, 0, 1, 2, 2, diode=False), x)
    for key, name in (("gate", "C_G"), ("drain", "C_D"), ("source", "C_S"), ("bulk", "C_W")):
        label(top, chain[key], name)
    x = after(chain)

    # Draw the capacitor, reaching its bottom plate from met1
    print("drawing cap_mim_m3_1 4 x 4 with a via stack to met1")
    cap = beside(top, lambda cell, x: p.mim_cap(cell, x, 0, 4, 4), x)
    bottom = cap["bottom"]
    post = p.via_stack(top, bottom.x, bottom.y, "met3", "met1")
    label(top, post["bottom"], "C_BOT")
    label(top, cap["top"], "C_TOP")
    x = after(cap)

    # Draw the photodiode in its ring, and loose taps
    print("drawing photodiode 10 x 10 in its guard ring, a ptap and an ntap")
    diode = beside(top, lambda cell, x: p.photodiode(cell, x, 0), x)
    label(top, diode["cathode"], "PD_K")
    label(top, diode["anode"], "VSS")
    x = after(diode)
    tap = beside(top, lambda cell, x: p.ptap(cell, x, 0), x)
    label(top, tap["bulk"], "VSS")
    well = beside(top, lambda cell, x: p.ntap(cell, x, 3, 0.29, 1.0), x)
    label(top, well["bulk"], "W_TAP")
    x = after(well)

    # Ring a gate-joined stack with a thick-oxide guard ring and route its gate up to met2
    print("drawing a guard ring around an nfet stack, with a via stack and a met2 wire")
    inner = beside(top, lambda cell, x: p.nfet_hv_stack(cell, x, 1, 0.42, 0.5, 2, diode=False, tap=False), x + 1)
    box = inner.box.enlarged(0.3, 0.3)
    ring = p.guard_ring(top, db.DBox(*(p.snap(v) for v in (box.left, box.bottom, box.right, box.top))), hv=True)
    label(top, ring["bulk"], "VSS")
    for key, name in (("drain", "R_D"), ("source", "R_S")):
        label(top, inner[key], name)
    gate = inner["gate"]
    p.via_stack(top, gate.x, gate.y, "met1", "met2")
    end = p.snap(ring.box.top + 1.0)
    p.wire(top, "met2", [(gate.x, gate.y), (gate.x, end)], 0.2)
    p.label_pin(top, "met2", gate.x, end, "R_G")

    # Write the layout
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"wrote {target}: {box.width():.2f} x {box.height():.2f} um")


main()
