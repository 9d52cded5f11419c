#!/usr/bin/env python3
# Short forms against full frames

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
PAIRS = (
    ("fs_count_untrimmed", "fs_count_window", "count"),
    ("supply_ua", "supply_window_ua", "analogue"),
)
COUNT_LIMIT = 1.0
SHARE_LIMIT = 0.02


class ShortFormError(Exception):
    pass


def figures(log):
    """The figures that one run printed, by name; a value that is no number is an error."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ShortFormError(f"{name} = {text} is not a number")
        found[name] = value
    return found


def agrees(kind, frame, window):
    """A count agrees within 1 count and 2 %, an analogue figure within 2 %."""
    if frame == 0:
        return window == 0
    share = abs(window - frame) / abs(frame)
    if kind == "count":
        return abs(window - frame) <= COUNT_LIMIT and share <= SHARE_LIMIT
    return share <= SHARE_LIMIT


def natural(name):
    """Sort key that puts tt_sample_2 before tt_sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def compare(runs):
    """Rows of (where, figure, frame, window, agrees) for {where: log text}."""
    if not runs:
        raise ShortFormError("no runs to compare")
    rows = []
    for where, log in sorted(runs.items(), key=lambda item: natural(item[0])):
        found = figures(log)
        for frame_name, window_name, kind in PAIRS:
            missing = [name for name in (frame_name, window_name) if name not in found]
            if missing:
                raise ShortFormError(f"{where}: no {', '.join(missing)}")
            frame, window = found[frame_name], found[window_name]
            rows.append((where, frame_name, frame, window, agrees(kind, frame, window)))
    return rows


def table(rows):
    lines = ["| Run | Figure | Full frame | Window | Agrees |", "| --- | --- | --- | --- | --- |"]
    for where, name, frame, window, ok in rows:
        lines.append(f"| {where} | {name} | {frame:.4g} | {window:.4g} | {'yes' if ok else 'no'} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: short_forms.py FOLDER (the fs bench's runs, one folder each with its run.log)")
        return 2
    folder = Path(argv[1])
    runs = {path.parent.name: path.read_text() for path in folder.glob("*/run.log")}
    try:
        rows = compare(runs)
    except ShortFormError as error:
        print(f"short forms: {error}")
        return 1
    print(table(rows))
    misses = sum(not row[4] for row in rows)
    print(f"\n{len(rows) - misses} of {len(rows)} figures agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
