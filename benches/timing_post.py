#!/usr/bin/env python3
# Timing figures of the pixel from the timing bench's waveforms

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

T_SETTLE = 3e-6
RECORDS = ("dark", "fs", "over")
LEAST_CYCLES = 5
EXCURSION_SHARE = 0.1
FULL_SHARE = 0.9
SWITCH_SHARE = 0.25
VTRIP = re.compile(r"^\s*vtrip_v\s*=(.*)$", re.M | re.I)


class TimingError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{where}: {text} is not a number")
    return value


def setting(name):
    if not os.environ.get(name):
        raise TimingError(f"{name} is not set")
    return os.environ[name]


def read_vtrip(path, vdd):
    if not path.is_file():
        raise TimingError(f"no {path}")
    texts = VTRIP.findall(path.read_text(errors="replace"))
    values = {number(text.strip(), f"vtrip_v in {path.name}") for text in texts}
    if not values:
        raise TimingError(f"no vtrip_v line in {path.name}")
    if len(values) > 1:
        raise TimingError(f"{path.name} holds {len(values)} different vtrip_v values")
    vtrip = values.pop()
    if not 0 < vtrip < vdd:
        raise TimingError(f"vtrip_v of {vtrip:g} V lies outside the supply of {vdd:g} V")
    return vtrip


def read_trace(path):
    """Time, v(spike), v(pre) and v(out) of one wrdata file."""
    if not path.is_file():
        raise TimingError(f"no {path}")
    lines = enumerate(path.read_text(errors="replace").splitlines(), 1)
    rows = [(count, line.split()) for count, line in lines if line.strip()]
    for count, fields in rows:
        if len(fields) != 6:
            raise TimingError(f"{path.name} line {count}: {len(fields)} columns, not 6")
    if len(rows) < 2:
        raise TimingError(f"{path.name} holds {len(rows)} rows")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        table = None

    # Name the first bad field
    if table is None or not np.all(np.isfinite(table)):
        for count, fields in rows:
            for field in fields:
                number(field, f"{path.name} line {count}")
    time = table[:, 0]

    # Check one time axis, in order
    if not (np.array_equal(time, table[:, 2]) and np.array_equal(time, table[:, 4])):
        raise TimingError(f"{path.name}: the three time columns differ")
    if np.any(np.diff(time) < 0):
        raise TimingError(f"{path.name}: time runs backwards")
    return time, table[:, 1], table[:, 3], table[:, 5]


def crossings(time, values, level):
    """Rising and falling times at which values pass level, interpolated between samples."""
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    share = (level - values[steps]) / (values[steps + 1] - values[steps])
    times = time[steps] + share * (time[steps + 1] - time[steps])
    rising = above[steps + 1]
    return times[rising], times[~rising]


def pulses(time, values, level):
    """(rise, fall) of each pulse above level that rises after T_SETTLE and falls inside the record."""
    rises, falls = crossings(time, values, level)
    rises = rises[rises > T_SETTLE]
    ends = np.searchsorted(falls, rises, side="right")
    return [(rise, falls[end]) for rise, end in zip(rises, ends) if end < falls.size]


def excursions(time, spike, vdd):
    """(rise, fall, peak) of each settled stretch of v(spike) above 10 % of VDD."""
    return [(rise, fall, spike[(time >= rise) & (time <= fall)].max())
            for rise, fall in pulses(time, spike, EXCURSION_SHARE * vdd)]


def cycles(time, spike, pre, out, vdd, vtrip):
    """(comparator delay, SPIKE high time, PRE high time) of each settled SPIKE pulse, None where undecidable."""
    middle = vdd / 2
    spike_rises, spike_falls = crossings(time, spike, middle)
    trips, _ = crossings(time, out, vtrip)
    precharges = pulses(time, pre, middle)
    found = []
    for rise, fall in pulses(time, spike, middle):
        # Take the last trip since the previous SPIKE fall
        before = spike_falls[spike_falls < rise]
        armed = trips[(trips > (before[-1] if before.size else -math.inf)) & (trips <= rise)]
        delay = rise - armed[-1] if armed.size else None

        # Look for PRE from the SPIKE rise, not its fall, since the two edges may overlap by a gate delay
        after = spike_rises[spike_rises > rise]
        end = after[0] if after.size else math.inf
        following = [pre_fall - pre_rise for pre_rise, pre_fall in precharges if rise < pre_rise < end]
        found.append((delay, fall - rise, following[0] if following else None))
    return found, precharges


def switch_gaps(time, spike, pre, vdd):
    """Time from one of SD and SP opening to the other closing, at each settled switch edge; negative is overlap.

    A switch counts as closed while its gate is above a quarter of VDD, well below the threshold of the
    nfet switch over IN or TH, so that a small gap here still means both switches are open between them.
    """
    level = SWITCH_SHARE * vdd
    spike_up, spike_down = crossings(time, spike, level)
    pre_up, pre_down = crossings(time, pre, level)
    gaps = []
    for closing, closing_times, other, other_down in (("SD", spike_up, pre, pre_down), ("SP", pre_up, spike, spike_down)):
        for at in closing_times[closing_times > T_SETTLE]:
            # Find where the other switch stood at this edge
            still_closed = np.interp(at, time, other) > level
            if still_closed:
                later = other_down[other_down > at]
                if not later.size:
                    raise TimingError(f"{closing} closes at {at * 1e9:.1f} ns while the other switch stays closed")
                gaps.append(at - later[0])
            else:
                earlier = other_down[other_down <= at]
                if earlier.size:
                    gaps.append(at - earlier[-1])
    return gaps


def figures(traces, vdd, vtrip):
    time, spike, pre, out = traces["fs"]
    found, precharges = cycles(time, spike, pre, out, vdd, vtrip)
    delays = [delay for delay, _, _ in found if delay is not None]
    complete = [sum(cycle) for cycle in found if None not in cycle]
    print(f"timing: full scale has {len(found)} settled SPIKE pulses, {len(delays)} after a trip, "
          f"{len(complete)} complete cycles")

    # Refuse a record with too few cycles
    checks = ((len(delays), "settled SPIKE pulses after a trip of v(out)"), (len(complete), "complete cycles"))
    for count, what in checks:
        if count < LEAST_CYCLES:
            raise TimingError(f"only {count} {what} in timing_fs.txt, need {LEAST_CYCLES}")

    # Average the full-scale cycle
    result = {
        "tres_ns": np.mean([high for _, high, _ in found]) * 1e9,
        "tpre_ns": np.mean([fall - rise for rise, fall in precharges]) * 1e9,
        "comparator_delay_ns": np.mean(delays) * 1e9,
        "packet_ns": max(complete) * 1e9,
    }

    # Gather the excursions of all three records
    peaks, widths, gaps = [], [], []
    for name in RECORDS:
        time, spike, pre, _ = traces[name]
        gaps += switch_gaps(time, spike, pre, vdd)
        stretches = excursions(time, spike, vdd)
        peaks += [peak for _, _, peak in stretches]
        if name != "dark":
            highs = pulses(time, spike, vdd / 2)
            widths += [fall - rise for rise, fall in highs]

            # Count an excursion that never reaches mid-rail as width zero
            widths += [0.0 for rise, fall, _ in stretches if not any(rise <= high < fall for high, _ in highs)]
        print(f"timing: read timing_{name}.txt, {len(stretches)} SPIKE excursions")
    if not peaks:
        raise TimingError("no settled SPIKE excursion in any record")
    if not widths:
        raise TimingError("no settled SPIKE pulse in timing_fs.txt or timing_over.txt")
    result["spike_peak_min_ratio"] = min(peaks) / vdd
    result["spike_shortest_ns"] = min(widths) * 1e9
    result["runt_count"] = sum(peak < FULL_SHARE * vdd for peak in peaks)
    if not gaps:
        raise TimingError("no settled SD or SP edge to time against the other switch")
    result["sd_sp_gap_ns"] = min(gaps) * 1e9
    return result


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        if vdd <= 0:
            raise TimingError(f"SIGNOFF_VDD of {vdd:g} V is not a supply")
        vtrip = read_vtrip(folder / "run.log", vdd)
        print(f"timing: comparator trips at {vtrip:.4g} V of {vdd:.4g} V")
        traces = {name: read_trace(folder / f"timing_{name}.txt") for name in RECORDS}
        result = figures(traces, vdd, vtrip)
    except TimingError as error:
        sys.exit(f"timing: {error}")

    # Print only once every figure is known
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
