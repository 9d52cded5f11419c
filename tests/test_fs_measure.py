# Count and supply measurement of the fs bench on known waveforms

import pytest

from spice import bench_text, control_block, run_deck

VDD = 3.3


def pulses(rises, width=100e-9, edge=2e-9, top=VDD):
    """PWL points for pulses that rise at the given times."""
    points = [(0.0, 0.0)]
    for start in rises:
        points += [(start, 0.0), (start + edge, top), (start + width, top), (start + width + edge, 0.0)]
    points.append((101.2e-6, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def measure(tmp_path, spike_pwl, load_ohm=1.1e6, spike_node="spike", supply="vdd"):
    block = control_block(bench_text("fs.sp"), "count rising SPIKE edges")
    deck = "\n".join([
        "* fs measurement on a known waveform",
        f"{supply} vdd 0 {VDD}",
        f"rload vdd 0 {load_ohm:g}",
        f"vspike {spike_node} 0 pwl({spike_pwl})",
        ".control",
        "tran 5n 101.2u",
        block,
        ".endc",
        ".end",
    ])
    return run_deck(deck, tmp_path)


def test_counts_pulses_inside_the_frame(tmp_path):
    figures = measure(tmp_path, pulses([10e-6, 20e-6, 30e-6, 40e-6, 50e-6]))
    assert figures["fs_count_untrimmed"] == 5


def test_window_edges(tmp_path):
    # just before and just after each end of the frame (1.005 us to 101.005 us)
    rises = [0.99e-6, 1.02e-6, 100.99e-6, 101.02e-6]
    figures = measure(tmp_path, pulses(rises, width=10e-9))
    assert figures["fs_count_untrimmed"] == 2


def test_pulse_already_high_at_frame_start_is_not_counted(tmp_path):
    figures = measure(tmp_path, pulses([0.5e-6], width=2e-6))
    assert figures["fs_count_untrimmed"] == 0


def test_glitch_below_mid_rail_is_not_counted(tmp_path):
    figures = measure(tmp_path, pulses([10e-6], top=1.5))
    assert figures["fs_count_untrimmed"] == 0


def test_supply_average(tmp_path):
    figures = measure(tmp_path, pulses([10e-6]), load_ohm=1.1e6)
    assert figures["supply_ua"] == pytest.approx(VDD / 1.1e6 * 1e6, rel=1e-3)


def test_missing_spike_fails(tmp_path):
    with pytest.raises(RuntimeError):
        measure(tmp_path, pulses([10e-6]), spike_node="other")


def test_missing_supply_fails(tmp_path):
    with pytest.raises(RuntimeError):
        measure(tmp_path, pulses([10e-6]), supply="vpower")
