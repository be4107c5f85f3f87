import math

import pytest

import coldstart_post


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


def pulse(times, start, width, peak):
    return [
        peak * math.sin(math.pi * (time - start) / width) if start <= time <= start + width else 0.0
        for time in times
    ]


def test_started_flips_counts_complete_pulses():
    times = ramp(2001, 200e-6)
    current = [a + b for a, b in zip(pulse(times, 20e-6, 7.4e-6, 10e-3), pulse(times, 120e-6, 2.1e-6, -5e-3))]
    assert coldstart_post.started_flips(times, current) == 2


def test_started_flips_counts_a_pulse_cut_by_the_stop():
    times = ramp(2001, 200e-6)
    current = [a + b for a, b in zip(pulse(times, 20e-6, 7.4e-6, 10e-3), pulse(times, 196e-6, 7.4e-6, 10e-3))]
    assert coldstart_post.started_flips(times, current) == 2
    # the reversed lobe of the last flip, cut by the stop, is no flip of its own
    current = [a + b for a, b in zip(pulse(times, 190e-6, 7.4e-6, 10e-3), pulse(times, 197.5e-6, 7.4e-6, -3e-3))]
    assert coldstart_post.started_flips(times, current) == 1


def test_started_flips_without_current_and_garbled_input():
    times = ramp(101, 100e-6)
    assert coldstart_post.started_flips(times, [0.5e-3] * 101) == 0
    with pytest.raises(ValueError):
        coldstart_post.started_flips(times, [2e-3] * 101)
    with pytest.raises(ValueError):
        coldstart_post.started_flips(times, [0.0] * 50 + [float("nan")] + [0.0] * 50)
    with pytest.raises(ValueError):
        coldstart_post.started_flips(times, [0.0] * 100)
