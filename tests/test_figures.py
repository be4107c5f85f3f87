import math

import pytest

import figures


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


def test_charge_of_a_constant_current():
    times = ramp(101, 1e-3)
    assert figures.charge(times, [2e-3] * 101, 0.0, 1e-3) == pytest.approx(2e-6, rel=1e-9)


def test_charge_of_a_sine_half_period_and_partial_window():
    times = ramp(2001, 1.0)
    current = [math.sin(math.pi * time) for time in times]
    assert figures.charge(times, current, 0.0, 1.0) == pytest.approx(2 / math.pi, rel=1e-5)
    # a window that starts and stops between samples
    expected = (math.cos(math.pi * 0.10005) - math.cos(math.pi * 0.50005)) / math.pi
    assert figures.charge(times, current, 0.10005, 0.50005) == pytest.approx(expected, rel=1e-5)


def test_charge_keeps_its_sign():
    times = ramp(11, 1.0)
    assert figures.charge(times, [-1.0] * 11, 0.0, 1.0) == pytest.approx(-1.0)


def test_charge_rejects_a_window_outside_the_trace():
    with pytest.raises(ValueError):
        figures.charge(ramp(11, 1.0), [1.0] * 11, 0.5, 1.5)


def test_edges_rising_and_falling():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 5.0, 5.0, 0.0, 0.0]
    assert figures.edges(times, signal, 2.5) == [pytest.approx(0.5)]
    assert figures.edges(times, signal, 2.5, rising=False) == [pytest.approx(2.5)]


def test_timely_flips_counts_one_per_extremum():
    extrema = [7e-3, 7.5e-3]
    starts = [7e-3 + 20e-6, 7.5e-3 + 5e-6]
    assert figures.timely_flips(starts, extrema, 6.75e-3, 7.75e-3, 200e-6) == 2


def test_timely_flips_misses_a_late_flip():
    extrema = [7e-3, 7.5e-3]
    starts = [7e-3 + 20e-6, 7.5e-3 + 210e-6]
    assert figures.timely_flips(starts, extrema, 6.75e-3, 7.75e-3, 200e-6) == 0


def test_timely_flips_rejects_a_flip_before_the_extremum():
    extrema = [7e-3, 7.5e-3]
    starts = [7e-3 - 20e-6, 7.5e-3 + 5e-6]
    assert figures.timely_flips(starts, extrema, 6.75e-3, 7.75e-3, 200e-6) == 0


def test_timely_flips_double_flip_counts_nothing_for_that_extremum():
    extrema = [7e-3, 7.5e-3]
    starts = [7e-3 + 20e-6, 7e-3 + 90e-6, 7.5e-3 + 5e-6]
    assert figures.timely_flips(starts, extrema, 6.75e-3, 7.75e-3, 200e-6) == 1
    # the same set in the other order
    assert figures.timely_flips(list(reversed(starts)), extrema, 6.75e-3, 7.75e-3, 200e-6) == 1


def test_timely_flips_missing_flip():
    assert figures.timely_flips([7e-3 + 1e-6], [7e-3, 7.5e-3], 6.75e-3, 7.75e-3, 200e-6) == 1


def test_flip_efficiency_known_answer_and_direction():
    times = [0.0, 1.0, 2.0]
    assert figures.flip_efficiency(times, [-5.0, 0.0, 3.5], 0.0, 2.0) == pytest.approx(0.7)
    assert figures.flip_efficiency(times, [5.0, 0.0, -4.0], 0.0, 2.0) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        figures.flip_efficiency(times, [-5.0, -4.0, -3.5], 0.0, 2.0)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n 1 3 1 7\n 2 4 2 8\n")
    times, columns = figures.read_columns(path, ["a", "b"])
    assert times == [0.0, 1.0, 2.0]
    assert columns["a"] == [1.0, 3.0, 4.0]
    assert columns["b"] == [5.0, 7.0, 8.0]


@pytest.mark.parametrize(
    "text",
    ["", " 0 1 0\n", " 0 1 0 x\n", " 0 nan 0 1\n 1 1 1 1\n", " 1 1 1 1\n 0 1 0 1\n"],
)
def test_read_columns_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        figures.read_columns(path, ["a", "b"])


def test_read_columns_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        figures.read_columns(tmp_path / "none.txt", ["a"])


def test_first_reaching_interpolates_and_takes_either_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    assert figures.first_reaching(times, [0.0, 0.0, -2e-3, -4e-3], 1e-3, 0.5) == pytest.approx(1.5)
    assert figures.first_reaching(times, [0.0, 0.0, 2e-3, 4e-3], 1e-3, 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        figures.first_reaching(times, [0.0, 0.0, 0.5e-3, 0.5e-3], 1e-3, 0.5)


def test_detection_drop_known_answer():
    # |v| falls by 0.1 V per ms after the reversal at 1 ms; the flip current reaches 1 mA at 3 ms
    times = [index * 1e-4 for index in range(51)]
    voltage = [-5.0 + 0.1e3 * max(0.0, time - 1e-3) for time in times]
    current = [0.0 if time < 3e-3 else 2e-3 for time in times]
    drop = figures.detection_drop(times, voltage, current, 1e-3)
    assert drop == pytest.approx(0.19, abs=0.011)
    assert drop > 0


def test_detection_drop_ignores_current_before_the_reversal():
    times = [index * 1e-4 for index in range(51)]
    voltage = [-5.0 + 0.1e3 * max(0.0, time - 1e-3) for time in times]
    current = [5e-3 if time < 0.5e-3 else (0.0 if time < 2e-3 else 5e-3) for time in times]
    assert figures.detection_drop(times, voltage, current, 1e-3) == pytest.approx(0.1, abs=0.011)


def test_unprompted_keeps_events_without_a_recent_cause():
    causes = [1.0, 5.0]
    assert figures.unprompted([1.05, 3.0, 5.2], causes, 0.1) == [3.0, 5.2]
    # an event just before its cause counts only within its allowed lead
    assert figures.unprompted([0.99], causes, 0.1) == [0.99]
    assert figures.unprompted([0.99], causes, 0.1, lead=0.02) == []
    assert figures.unprompted([1.05], [], 0.1) == [1.05]
    with pytest.raises(ValueError):
        figures.unprompted([1.0], causes, -0.1)


def test_code_changes_reads_the_bits_least_significant_first():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    low = [0.0, 1.8, 1.8, 0.0, 0.0]
    high = [0.0, 0.0, 1.8, 1.8, 1.8]
    # codes 0, 1, 3, 2, 2
    assert figures.code_changes(times, [low, high], 0.9) == [1.0, 2.0, 3.0]
    assert figures.code_changes(times, [low], 0.9) == [1.0, 3.0]
    with pytest.raises(ValueError):
        figures.code_changes(times, [], 0.9)
    with pytest.raises(ValueError):
        figures.code_changes(times, [low, high[:3]], 0.9)


def test_power_good_time_needs_the_store_in_range():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    store = [0.0, 3.0, 4.4, 4.6, 4.8]
    early = [0.0, 3.0, 4.4, 4.6, 4.8]
    assert figures.power_good_time(times, early, store, 4.5) == 3.0
    late = [0.0, 0.0, 0.0, 0.0, 4.8]
    assert figures.power_good_time(times, late, store, 4.5) == 4.0
    with pytest.raises(ValueError):
        figures.power_good_time(times, [0.0] * 5, store, 4.5)


def half_sine_pulse(times, start, width, peak):
    return [
        peak * math.sin(math.pi * (time - start) / width) if start <= time <= start + width else 0.0
        for time in times
    ]


def test_flip_pulses_known_answer():
    times = [index * 1e-7 for index in range(2001)]
    current = [
        a + b
        for a, b in zip(
            half_sine_pulse(times, 20e-6, 7.4e-6, 10e-3), half_sine_pulse(times, 150e-6, 2.1e-6, -3e-3)
        )
    ]
    pulses = figures.flip_pulses(times, current)
    assert len(pulses) == 2
    # |i| crosses 1 mA at asin(0.1) / pi of the width from each end
    edge = math.asin(0.1) / math.pi
    assert pulses[0][0] == pytest.approx(20e-6 + edge * 7.4e-6, abs=2e-8)
    assert pulses[0][1] == pytest.approx(20e-6 + (1 - edge) * 7.4e-6, abs=2e-8)
    assert pulses[1][0] == pytest.approx(150e-6 + math.asin(1 / 3) / math.pi * 2.1e-6, abs=2e-8)


def test_flip_pulses_ignores_a_flip_signal_without_current():
    # the driver's flip output high for 7 us while the switch never closed: no current, no flip
    times = [index * 1e-7 for index in range(1001)]
    flip = [5.0 if 20e-6 <= time <= 27e-6 else 0.0 for time in times]
    current = [0.2e-3 * value / 5.0 for value in flip]
    assert figures.edges(times, flip, 2.5) != []
    assert figures.flip_pulses(times, current) == []


def test_flip_pulses_merges_the_reversed_lobe_of_a_late_switch_off():
    times = [index * 1e-8 for index in range(3001)]
    current = [
        a + b
        for a, b in zip(
            half_sine_pulse(times, 2e-6, 7.4e-6, 10e-3), half_sine_pulse(times, 9.4e-6, 7.4e-6, -2e-3)
        )
    ]
    assert len(figures.flip_pulses(times, current)) == 1
    # two flips 50 us apart stay two
    times = [index * 1e-7 for index in range(1001)]
    current = [
        a + b
        for a, b in zip(
            half_sine_pulse(times, 10e-6, 7.4e-6, 10e-3), half_sine_pulse(times, 67e-6, 7.4e-6, -10e-3)
        )
    ]
    assert len(figures.flip_pulses(times, current)) == 2


def test_flip_pulses_rejects_a_pulse_cut_off_by_the_trace_end_and_garbled_input():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(ValueError):
        figures.flip_pulses(times, [0.0, 2e-3, 3e-3])
    with pytest.raises(ValueError):
        figures.flip_pulses(times, [0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        figures.flip_pulses(times, [0.0, 0.0])


def test_hold_windows_end_at_the_next_strobe_fall_or_the_stop():
    assert figures.hold_windows([1e-3, 5e-3], [0.5e-3, 1.02e-3, 5.03e-3], 9e-3) == [(1e-3, 1.02e-3), (5e-3, 5.03e-3)]
    # the rises in either order, and a flip with no strobe after it held to the stop
    assert figures.hold_windows([5e-3, 1e-3], [1.02e-3], 9e-3) == [(1e-3, 1.02e-3), (5e-3, 9e-3)]
    with pytest.raises(ValueError):
        figures.hold_windows([10e-3], [], 9e-3)


def test_largest_step_reads_only_the_steps_that_overlap_a_window():
    # 10 us steps outside, 50 ns inside one window and a 400 ns step across the end of another
    times = [0.0, 10e-6, 20e-6, 20.05e-6, 20.1e-6, 30e-6, 40e-6, 40.4e-6, 50e-6]
    assert figures.largest_step(times, [(20e-6, 20.1e-6)]) == pytest.approx(50e-9)
    assert figures.largest_step(times, [(40.2e-6, 40.3e-6)]) == pytest.approx(400e-9)
    # the longer of two windows' steps, named in either order
    windows = [(20e-6, 20.1e-6), (40.2e-6, 40.3e-6)]
    assert figures.largest_step(times, windows) == pytest.approx(400e-9)
    assert figures.largest_step(times, windows[::-1]) == pytest.approx(400e-9)
    # a window wholly inside one long step reads that step
    assert figures.largest_step(times, [(41e-6, 42e-6)]) == pytest.approx(9.6e-6)
    assert figures.largest_step(times, []) == 0.0


def test_largest_step_rejects_garbled_input():
    with pytest.raises(ValueError):
        figures.largest_step([0.0, 1e-6, 1e-6], [(0.0, 1e-6)])
    with pytest.raises(ValueError):
        figures.largest_step([0.0, 1e-6, 2e-6], [(1e-6, 0.5e-6)])
    with pytest.raises(ValueError):
        figures.largest_step([0.0], [(0.0, 1e-6)])


def test_hold_step_reads_edges_at_half_the_store_above_the_floor():
    times = [index * 0.1e-6 for index in range(101)] + [30e-6, 40e-6]
    store = [5.0] * len(times)
    flip = [5.0 if 2e-6 <= time < 5e-6 else 0.0 for time in times]
    strobe = [5.0 if 6e-6 <= time < 6.5e-6 else 0.0 for time in times]
    # the flip and its strobe lie in 100 ns steps; the 20 us and 10 us steps after them do not count
    assert figures.hold_step(times, store, flip, strobe) == pytest.approx(0.1e-6)
    # no strobe after the flip: it holds to the end of the trace
    assert figures.hold_step(times, store, flip, [0.0] * len(times)) == pytest.approx(20e-6)
    # below the floor no logic edge is read
    assert figures.hold_step(times, [1.5] * len(times), [0.8 * v / 5 for v in flip], strobe) == 0.0
    with pytest.raises(ValueError):
        figures.hold_step(times, store, flip[:-1], strobe)
