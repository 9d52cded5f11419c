# MIM capacitor straddle check (capm.10)

import math
import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
STRADDLED = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
}
VIA2 = (69, 44)
VIA2_RULE = "via2 under capm"
SHOWN = 5

READING = ("capm.10 is read strictly: no edge of nwell, diff, tap, poly, li1 or met1 may cross, touch or lie "
           "under a capm, and no via2 may touch or lie under one. A shape clear of every capm passes, and so "
           "does one that contains a capm with all its edges outside it.")


class CheckError(Exception):
    pass


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def position(shape):
    box = shape.bbox()
    return box.bottom, box.left, box.top, box.right, str(shape)


def rule_names():
    return [f"capm.10 {name}" for name in STRADDLED] + [VIA2_RULE]


def check_cell(layout, cell):
    """Return the merged capm and the findings of each rule, in database units."""
    capm = flat_region(layout, cell, CAPM).merged()
    findings = {}
    if capm.is_empty():
        return capm, findings

    # find the edges of each merged layer that cross, touch or lie under a capm
    for name, layer in STRADDLED.items():
        edges = flat_region(layout, cell, layer).merged().edges()
        findings[f"capm.10 {name}"] = sorted(edges.interacting(capm).each(), key=position)

    # count via2 cuts on or under a capm one by one
    vias = flat_region(layout, cell, VIA2)
    vias.merged_semantics = False
    findings[VIA2_RULE] = sorted(vias.interacting(capm).each(), key=position)

    return capm, findings


def format_point(point, dbu, digits):
    return f"({point.x * dbu:.{digits}f}, {point.y * dbu:.{digits}f})"


def describe(finding, capm, dbu, digits):
    if isinstance(finding, db.Edge):
        # show the part on or under the capm, or the whole edge when it meets the capm at one point
        parts = list((db.Edges([finding]) & capm).each())
        if not parts:
            return (f"{format_point(finding.p1, dbu, digits)} to {format_point(finding.p2, dbu, digits)}, "
                    f"touching at one point")
        part = parts[0]
        return f"{format_point(part.p1, dbu, digits)} to {format_point(part.p2, dbu, digits)}"
    box = finding.bbox()
    return f"via2 at {format_point(box.center(), dbu, digits)}, {box.width() * dbu:g} x {box.height() * dbu:g} um"


def check_file(path):
    """Check every top cell of one file and return the number of findings."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    if not path.is_file():
        raise CheckError(f"{path}: is not a file")

    # read the stream in whatever format it is
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as a layout ({str(error).strip()})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: holds no top cell")

    dbu = layout.dbu
    digits = max(0, math.ceil(-math.log10(dbu) - 1e-9))
    total = 0
    for cell in tops:
        capm, findings = check_cell(layout, cell)
        if capm.is_empty():
            print(f"{path}: cell {cell.name}: no capm shapes, passes", flush=True)
            continue

        found = sum(len(items) for items in findings.values())
        verdict = "passes" if found == 0 else f"{found} findings"
        shapes = capm.count()
        print(f"{path}: cell {cell.name}: {shapes} capm shape{'' if shapes == 1 else 's'}, {verdict}", flush=True)
        for rule in rule_names():
            items = findings[rule]
            print(f"  {rule}: {len(items)}")
            for finding in items[:SHOWN]:
                print(f"    {describe(finding, capm, dbu, digits)}")
            if len(items) > SHOWN:
                print(f"    and {len(items) - SHOWN} more")
        total += found
    return total


def main(paths):
    if not paths:
        print("usage: capm10.py GDS [GDS ...]")
        print("CAPM10 ERROR: no layout given")
        return 2

    print(READING, flush=True)
    failed, errors = 0, 0
    for path in paths:
        try:
            failed += check_file(path)
        except CheckError as error:
            print(f"error: {error}", flush=True)
            errors += 1
        except Exception as error:
            print(f"error: {path}: the check crashed ({type(error).__name__}: {error})", flush=True)
            errors += 1

    # let a file that could not be checked outrank any finding
    if errors:
        print(f"CAPM10 ERROR: {errors} of {len(paths)} files could not be checked")
        return 2
    print("CAPM10 FAIL" if failed else "CAPM10 PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
