#!/usr/bin/env python3
# Time-step agreement of a bench's figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from short_forms import COUNT_LIMIT as COUNT_STEP, SHARE_LIMIT as ANALOGUE_SHARE, ShortFormError  # noqa: E402
from short_forms import figures as all_figures  # noqa: E402


class StepError(Exception):
    pass


def figures(log, names):
    """The named figures of an ngspice log, refusing missing, garbled or non-finite values."""
    try:
        found = all_figures(log)
    except ShortFormError as error:
        raise StepError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StepError(f"the log prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


def disagreements(coarse, fine, counts, analogue):
    """Figures that move by more than one count or 2 % between a step and half of it."""
    found = []
    for name in counts:
        if abs(coarse[name] - fine[name]) > COUNT_STEP:
            found.append(f"{name} moves from {coarse[name]:g} to {fine[name]:g}, more than {COUNT_STEP:g} count")
    for name in analogue:
        if fine[name] == 0:
            raise StepError(f"{name} reads 0 at the finer step, so no relative change")
        share = abs(coarse[name] - fine[name]) / abs(fine[name])
        if share > ANALOGUE_SHARE:
            found.append(f"{name} moves from {coarse[name]:g} to {fine[name]:g}, {share:.2%}")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: converge.py COARSE_LOG FINE_LOG")
    logs = [open(path).read() for path in sys.argv[1:]]
    counts, analogue = ["fs_count_untrimmed"], ["supply_ua"]
    coarse, fine = (figures(log, counts + analogue) for log in logs)
    problems = disagreements(coarse, fine, counts, analogue)
    for line in problems:
        print(line)
    print("step converged" if not problems else "step not converged")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
