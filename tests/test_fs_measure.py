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


def test_window_rate_of_a_steady_train(tmp_path):
    # 400 ns a pulse is 250 counts in 100 us
    rises = [1.2e-6 + k * 400e-9 for k in range(248)]
    figures = measure(tmp_path, pulses(rises))
    assert figures["fs_count_window"] == pytest.approx(250, abs=0.01)
    assert figures["fs_count_untrimmed"] == 248
    assert figures["supply_window_ua"] == pytest.approx(VDD / 1.1e6 * 1e6, rel=1e-3)


def test_window_rate_ignores_edges_outside_the_window(tmp_path):
    # a steady 1 us train inside the window (5.005 us to 21.005 us) and stray edges just outside it
    rises = [4.99e-6] + [6e-6 + k * 1e-6 for k in range(15)] + [21.02e-6]
    figures = measure(tmp_path, pulses(rises))
    assert figures["fs_count_window"] == pytest.approx(100, abs=0.01)


def test_window_rate_needs_ten_periods(tmp_path):
    # eleven edges give ten periods and a rate, ten edges give none
    eleven = [6e-6 + k * 1e-6 for k in range(11)]
    assert measure(tmp_path / "eleven", pulses(eleven))["fs_count_window"] == pytest.approx(100, abs=0.01)
    assert "fs_count_window" not in measure(tmp_path / "ten", pulses(eleven[:10]))


def test_window_rate_spans_first_to_last_edge_in_either_order(tmp_path):
    # a slower then a faster train, and the same two the other way round, each half of the window
    slow = [5.5e-6 + k * 1e-6 for k in range(8)]
    fast = [slow[-1] + 0.5e-6 * (k + 1) for k in range(16)]
    first = measure(tmp_path / "slow_first", pulses(slow + fast))["fs_count_window"]
    fast_first = [5.5e-6 + k * 0.5e-6 for k in range(16)]
    slow_after = [fast_first[-1] + 1e-6 * (k + 1) for k in range(8)]
    second = measure(tmp_path / "fast_first", pulses(fast_first + slow_after))["fs_count_window"]
    assert first == pytest.approx(100e-6 * 23 / (fast[-1] - slow[0]), rel=1e-3)
    assert second == pytest.approx(100e-6 * 23 / (slow_after[-1] - fast_first[0]), rel=1e-3)
