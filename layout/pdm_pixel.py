# ATRIS pixel layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pdm_core
import primitives as p

ROOT = Path(__file__).resolve().parent.parent
CELL = "pdm_pixel"
DIODE = 10
GAP = 0.5
STRAP = 0.5
WIRE = pdm_core.LINE_HALF * 2


def core_pins(core):
    """The core's port labels: name to (layer name, x, y)."""
    pins = {}
    for name in ("met1", "met2", "met3", "met4"):
        for shape in core.shapes(p.layer(core, name, "pin")).each():
            if shape.is_text():
                text = shape.dtext
                pins[text.string] = (name, p.snap(text.x), p.snap(text.y))
    missing = [port for port in pdm_core.PORTS if port not in pins]
    if missing:
        raise pdm_core.PlanError(f"the core labels no {missing}")
    return pins


def build(layout):
    """Draw pdm_pixel with the core as a subcell; return the top cell."""
    core = pdm_core.build(layout)
    top = layout.create_cell(CELL)
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    pins = core_pins(core)
    frame = core.dbbox()
    _, in_x, in_y = pins["IN"]
    _, _, vss_y = pins["VSS"]
    if in_y > frame.center().y:
        raise pdm_core.PlanError("IN leaves the core at the top; the photodiode goes below")

    # Place the photodiode below the core, centred under the IN pin
    print(f"drawing the {DIODE} x {DIODE} um photodiode below the core")
    scratch = db.Layout()
    scratch.dbu = 0.001
    outline = p.photodiode(scratch.create_cell("dry"), 0, 0, DIODE, DIODE).box
    x = p.snap(in_x - DIODE / 2)
    diode = p.photodiode(top, x, p.snap(frame.bottom - GAP - outline.top), DIODE, DIODE)

    # Run the cathode straight up to IN on met3, which crosses both rings as the IN trunk would
    cathode = diode["cathode"]
    p.via_stack(top, in_x, cathode.y, "met1", "met3")
    p.wire(top, "met3", [(in_x, cathode.y), (in_x, in_y)], WIRE)

    # Tie the diode's ring to the core's ring, both VSS, with met1 straps from its upper side
    ring_side = p.snap(diode.box.top - (diode["anode"].y - diode.box.bottom))
    left = max(diode["anode"].box.left, frame.left + 1.0) + STRAP
    right = min(diode["anode"].box.right, frame.right - 1.0) - STRAP
    if left > right:
        raise pdm_core.PlanError("the photodiode's ring does not reach under the core's ring")
    for strap_x in (p.snap(left), p.snap(right)):
        p.rect(top, "met1", p.snap(strap_x - STRAP / 2), ring_side, p.snap(strap_x + STRAP / 2), vss_y)

    # Label the ports in the top cell
    for name in pdm_core.PORTS:
        layer_name, label_x, label_y = pins[name]
        p.label_pin(top, layer_name, label_x, label_y, name)
    box = top.dbbox()
    print(f"{CELL} outline {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    return top


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/pdm_pixel.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        build(layout)
    except pdm_core.PlanError as error:
        sys.exit(f"{CELL}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
