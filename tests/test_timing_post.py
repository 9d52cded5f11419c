# Timing figures from synthetic waveforms

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from spice import ROOT

SCRIPT = ROOT / "benches" / "timing_post.py"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
NAMES = {"tres_ns", "tpre_ns", "comparator_delay_ns", "packet_ns",
         "spike_peak_min_ratio", "spike_shortest_ns", "runt_count", "sd_sp_gap_ns"}
VDD = 3.3
VTRIP = 1.7
LOW = 1.0
STEP = 0.5e-9
END = 7e-6
EDGE = 4e-9
RAMP = 100e-9
FIRST = 3.1e-6
PERIOD = 400e-9
LOG = ("Circuit: timing bench\nNote: no compatibility mode selected\n"
       "vtrip_v = {vtrip}\nsupply_ua = 1.25\nngspice-42 done\n")


def trapezoid(rise, high, peak=VDD):
    """Corners of a pulse whose edges are centred on rise and rise + high."""
    return [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, peak),
            (rise + high - EDGE / 2, peak), (rise + high + EDGE / 2, 0.0)]


def train(count, delay=10e-9, high=150e-9, precharge=110e-9, first=FIRST, offset=0.0):
    return [{"rise": first + index * PERIOD, "delay": delay, "high": high, "precharge": precharge, "offset": offset}
            for index in range(count)]


def write_record(path, cycles, extras=(), step=STEP):
    """A 6-column wrdata file; extras are (rise, high, peak) SPIKE pulses outside the cycles."""
    time = np.arange(0, END, step)

    # Shift every other sample, as ngspice's time points are uneven
    time[1::2] += 0.3 * step
    spike, pre, out = [], [], []
    for cycle in cycles:
        rise, fall = cycle["rise"], cycle["rise"] + cycle["high"]
        spike += trapezoid(rise, cycle["high"])
        if cycle["precharge"] is not None:
            pre += trapezoid(fall + cycle.get("offset", 0.0), cycle["precharge"])
        if cycle["delay"] is not None:
            trip = rise - cycle["delay"]
            out += [(trip - RAMP, LOW), (trip, VTRIP), (fall, VTRIP + 0.2), (fall + EDGE, LOW)]
    for rise, high, peak in extras:
        spike += trapezoid(rise, high, peak)

    # Sample each corner list as a piecewise-linear trace
    columns = []
    for corners, rest in ((spike, 0.0), (pre, 0.0), (out, LOW)):
        corners = sorted([(0.0, rest)] + corners + [(END, rest)])
        columns += [time, np.interp(time, [x for x, _ in corners], [y for _, y in corners])]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def bench(folder, fs=None, over=None, log=None):
    """Write a run folder; fs by default holds 8 settled cycles and a pulse and a runt before t_settle."""
    write_record(folder / "timing_fs.txt", fs if fs is not None else train(8),
                 [(1.5e-6, 50e-9, VDD), (2.0e-6, 30e-9, 0.4 * VDD)])
    write_record(folder / "timing_over.txt", over if over is not None else train(8))
    write_record(folder / "timing_dark.txt", [], [], step=10 * STEP)
    (folder / "run.log").write_text(log if log is not None else LOG.format(vtrip=VTRIP))
    return folder


def run(folder):
    print(f"running timing_post.py on {folder}", flush=True)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)))
    print(done.stdout, done.stderr)
    return done


def figures(folder):
    done = run(folder)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    assert set(found) == NAMES
    return found


def test_regular_train(tmp_path):
    found = figures(bench(tmp_path))
    assert found["tres_ns"] == pytest.approx(150, abs=0.5)
    assert found["tpre_ns"] == pytest.approx(110, abs=0.5)
    assert found["comparator_delay_ns"] == pytest.approx(10, abs=0.5)
    parts = found["tres_ns"] + found["tpre_ns"] + found["comparator_delay_ns"]
    assert found["packet_ns"] == pytest.approx(parts, abs=0.5)
    assert found["packet_ns"] == pytest.approx(270, abs=0.5)
    assert found["runt_count"] == 0
    assert found["spike_peak_min_ratio"] == pytest.approx(1, abs=1e-3)
    assert found["spike_shortest_ns"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("where", [0, -1])
def test_packet_takes_the_worst_cycle(tmp_path, where):
    cycles = train(8)
    cycles[where].update(delay=30e-9, high=200e-9)
    cycles[3 if where == 0 else 4].update(precharge=140e-9)
    found = figures(bench(tmp_path, fs=cycles))
    print(f"long cycle at {where}: packet {found['packet_ns']} ns")
    assert found["packet_ns"] == pytest.approx(30 + 200 + 110, abs=0.5)
    assert found["tres_ns"] == pytest.approx((7 * 150 + 200) / 8, abs=0.5)
    assert found["comparator_delay_ns"] == pytest.approx((7 * 10 + 30) / 8, abs=0.5)


def test_pulse_without_trip_is_left_out(tmp_path):
    cycles = train(8)
    cycles[2].update(delay=None, high=300e-9)
    found = figures(bench(tmp_path, fs=cycles))
    assert found["comparator_delay_ns"] == pytest.approx(10, abs=0.5)
    assert found["packet_ns"] == pytest.approx(270, abs=0.5)


@pytest.mark.parametrize("share, runts, shortest", [(0.5, 1, 0), (0.89, 1, 39.5), (0.91, 0, 39.6)])
def test_runt(tmp_path, share, runts, shortest):
    bench(tmp_path)
    write_record(tmp_path / "timing_over.txt", train(8), [(3.02e-6, 40e-9, share * VDD)])
    found = figures(tmp_path)
    assert found["runt_count"] == runts
    assert found["spike_peak_min_ratio"] == pytest.approx(share, abs=1e-3)

    # Expect zero width when the peak only touches mid-rail
    assert found["spike_shortest_ns"] == pytest.approx(shortest, abs=0.5)


def test_runts_summed_over_records(tmp_path):
    bench(tmp_path)
    write_record(tmp_path / "timing_dark.txt", [], [(4e-6, 40e-9, 0.5 * VDD)], step=10 * STEP)
    write_record(tmp_path / "timing_over.txt", train(8), [(3.02e-6, 40e-9, 0.89 * VDD)])
    found = figures(tmp_path)
    assert found["runt_count"] == 2
    assert found["spike_peak_min_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert found["spike_shortest_ns"] == pytest.approx(40 - 0.5, abs=0.6)


def test_short_pulse(tmp_path):
    bench(tmp_path)
    write_record(tmp_path / "timing_over.txt", train(8), [(6.5e-6, 20e-9, VDD)])
    found = figures(tmp_path)
    assert found["spike_shortest_ns"] == pytest.approx(20, abs=0.5)
    assert found["runt_count"] == 0


def fails(folder, message):
    done = run(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert not FIGURE.search(done.stdout)


def test_missing_fs_record_fails(tmp_path):
    (bench(tmp_path) / "timing_fs.txt").unlink()
    fails(tmp_path, "timing_fs.txt")


def test_missing_vtrip_fails(tmp_path):
    bench(tmp_path, log="Circuit: timing bench\nsupply_ua = 1.25\n")
    fails(tmp_path, "vtrip_v")


def test_nan_vtrip_fails(tmp_path):
    bench(tmp_path, log=LOG.format(vtrip="nan"))
    fails(tmp_path, "not a number")


def test_garbled_row_fails(tmp_path):
    path = bench(tmp_path) / "timing_fs.txt"
    lines = path.read_text().splitlines()
    fields = lines[9000].split()
    fields[3] = "1.2x3"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "timing_fs.txt line 9001")


def test_three_cycles_fail(tmp_path):
    bench(tmp_path, fs=train(3))
    fails(tmp_path, "need 5")


@pytest.mark.parametrize("missing, message", [("delay", "only 4 settled SPIKE pulses after a trip"),
                                              ("precharge", "only 4 complete cycles")])
def test_four_good_cycles_fail(tmp_path, missing, message):
    cycles = train(8)
    for cycle in cycles[4:]:
        cycle[missing] = None
    bench(tmp_path, fs=cycles)
    fails(tmp_path, message)


def test_gap_of_edges_centred_on_each_other(tmp_path):
    # PRE's rising edge is centred on SPIKE's falling edge, so each passes a quarter of VDD 1 ns from the centre
    found = figures(bench(tmp_path))
    assert found["sd_sp_gap_ns"] == pytest.approx(-2, abs=0.05)


@pytest.mark.parametrize("offset, gap", [(1.9e-9, -0.1), (2.1e-9, 0.1), (5e-9, 3)])
def test_gap_just_either_side_of_zero(tmp_path, offset, gap):
    cycles = train(8, offset=offset)
    found = figures(bench(tmp_path, fs=cycles, over=train(8, offset=offset)))
    assert found["sd_sp_gap_ns"] == pytest.approx(gap, abs=0.05)


@pytest.mark.parametrize("record, where", [("fs", 0), ("fs", -1), ("over", 0), ("over", -1)])
def test_gap_takes_the_worst_edge_of_any_record(tmp_path, record, where):
    cycles = {name: train(8, offset=5e-9) for name in ("fs", "over")}
    cycles[record][where]["offset"] = 1e-9
    other = "over" if record == "fs" else "fs"
    cycles[other][3 if where == 0 else 4]["offset"] = 4e-9
    found = figures(bench(tmp_path, fs=cycles["fs"], over=cycles["over"]))
    assert found["sd_sp_gap_ns"] == pytest.approx(-1, abs=0.05)


def test_dump_that_starts_during_the_precharge_is_an_overlap(tmp_path):
    # A precharge of 300 ns runs 50 ns into the next SPIKE, which rises at a 400 ns period
    cycles = train(8, offset=5e-9)
    cycles[5]["precharge"] = 300e-9
    found = figures(bench(tmp_path, fs=cycles, over=train(8, offset=5e-9)))
    assert found["sd_sp_gap_ns"] == pytest.approx(-(150 + 5 + 300 - 400 + 2), abs=0.05)


def test_switch_that_never_opens_fails():
    sys.path.insert(0, str(ROOT / "benches"))
    import timing_post
    time = np.linspace(0, 6e-6, 6001)
    spike = np.where(time > 4e-6, VDD, 0.0)
    pre = np.where(time > 3.5e-6, VDD, 0.0)
    with pytest.raises(timing_post.TimingError, match="stays closed"):
        timing_post.switch_gaps(time, spike, pre, VDD)
