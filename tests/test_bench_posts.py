import math

import pytest

import coldstart_post
import detect_post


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


def write_detect(path, times, ha, hb, current):
    with open(path, "w") as handle:
        for row in zip(times, ha, hb, current):
            time = row[0]
            handle.write(" ".join(f"{time:.12e} {value:.12e}" for value in row[1:]) + "\n")


def test_detect_counts_flips_from_the_inductor_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times = ramp(20001, 20e-3)
    # |v| falls by 0.1 V per ms after the reversal at 5 ms; the flip starts at 7 ms
    ha = [-5.0 + 0.1e3 * max(0.0, time - 5e-3) if time < 7.01e-3 else 4.0 for time in times]
    hb = [0.0] * len(times)
    current = pulse(times, 7e-3, 7.4e-6, 10e-3)
    write_detect(tmp_path / "detect.txt", times, ha, hb, current)
    assert detect_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["flips"] == "1"
    assert float(printed["drop_v"]) == pytest.approx(0.2, abs=2e-3)


def test_detect_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        detect_post.main()
    (tmp_path / "detect.txt").write_text(" 0 1 0 x 0 1\n 1 1 1 1 1 1\n")
    with pytest.raises(ValueError):
        detect_post.main()
