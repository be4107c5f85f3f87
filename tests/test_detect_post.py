import math

import pytest

import detect_post

FIRE = 7e-3
EDGE = 1e-9


def sample_times(fire):
    """10 us steps over the window, 100 ns steps through the flip, 1 ns steps at its edges."""
    times = {index * 10e-6 for index in range(2001)}
    times |= {fire - 1e-6 + index * 100e-9 for index in range(400)}
    times |= {fire - 100e-9 + index * 1e-9 for index in range(1000)}
    times |= {fire + 8e-6 - 100e-9 + index * 1e-9 for index in range(200)}
    return sorted(times)


def level(time, changes, start=0.0):
    """A logic trace that steps to each (time, value) over one nanosecond."""
    value = start
    for when, target in changes:
        if time >= when + EDGE:
            value = target
        elif time > when:
            value += (target - value) * (time - when) / EDGE
            break
        else:
            break
    return value


def code_levels(times, before, after, at):
    return [
        [level(time, [(at, 1.8 * ((after >> bit) & 1))], 1.8 * ((before >> bit) & 1)) for time in times]
        for bit in range(6)
    ]


def run(fire=FIRE, flip_delay=0.52e-6, done_early=0.0, codes_a=(28, 20), codes_b=(25, 25), code_delay=10e-6, flip=True):
    """A consistent contact flip 0.52 us after a detector edge at fire, unless told otherwise.
    |v| falls by 0.1 V per ms after the reversal at 5 ms, and the inductor current reaches 1 mA
    0.765 us after the detector edge."""
    times = sample_times(fire)
    done = fire + 8e-6
    strobe = done + 0.6e-6
    start = fire + flip_delay + 5e-9
    flip_changes = [(fire + flip_delay, 5.0), (done + 3e-9 - done_early, 0.0)] if flip else []
    columns = {
        "ha": [-5.0 + 0.1e3 * max(0.0, time - 5e-3) if time < start + 7.4e-6 else 4.0 for time in times],
        "hb": [0.0] * len(times),
        "inductor": [
            10e-3 * math.sin(math.pi * (time - start) / 7.4e-6) if start <= time <= start + 7.4e-6 else 0.0
            for time in times
        ],
        "store": [5.0] * len(times),
        "fire_a": [level(time, [(fire, 5.0)]) for time in times],
        "fire_b": [5.0] * len(times),
        "flip": [level(time, flip_changes) for time in times],
        "done": [level(time, [(done, 5.0), (done + 10e-9, 0.0)]) for time in times],
        "strobe": [level(time, [(strobe, 5.0), (strobe + 0.4e-6, 0.0)]) for time in times],
    }
    for side, (before, after) in (("a", codes_a), ("b", codes_b)):
        for bit, trace in enumerate(code_levels(times, before, after, strobe + code_delay)):
            columns[f"code_{side}{bit}"] = trace
    return times, columns


def write(path, times, columns):
    (path.parent / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with open(path, "w") as handle:
        for index, time in enumerate(times):
            handle.write(" ".join(f"{time:.12e} {columns[name][index]:.12e}" for name in detect_post.NAMES) + "\n")


def figures_of(tmp_path, monkeypatch, capsys, **changes):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "detect.txt", *run(**changes))
    assert detect_post.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def rejected(tmp_path, monkeypatch, **changes):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "detect.txt", *run(**changes))
    with pytest.raises(ValueError) as error:
        detect_post.main()
    return str(error.value)


def test_one_flip_and_its_drop(tmp_path, monkeypatch, capsys):
    printed = figures_of(tmp_path, monkeypatch, capsys)
    assert printed["flips"] == "1"
    assert float(printed["drop_v"]) == pytest.approx(0.2000, abs=2e-4)
    # the flip and its strobe lie in the 100 ns steps
    assert float(printed["hold_step_ns"]) == pytest.approx(100.0, abs=0.5)
    printed = figures_of(tmp_path, monkeypatch, capsys, fire=9.5e-3)
    assert float(printed["drop_v"]) == pytest.approx(0.4500, abs=2e-4)


def test_a_flip_before_its_detector_edge_is_rejected(tmp_path, monkeypatch):
    assert "no detector edge" in rejected(tmp_path, monkeypatch, flip_delay=-2e-6)


def test_a_flip_that_skips_the_deglitch_is_rejected(tmp_path, monkeypatch):
    assert "4 ns after its detector edge" in rejected(tmp_path, monkeypatch, flip_delay=4e-9)


def test_a_flip_long_after_its_detector_edge_is_rejected(tmp_path, monkeypatch):
    assert "no detector edge" in rejected(tmp_path, monkeypatch, flip_delay=3e-6)


def test_a_flip_that_ends_without_done_is_rejected(tmp_path, monkeypatch):
    assert "no done" in rejected(tmp_path, monkeypatch, done_early=1e-6)


def test_current_without_a_flip_is_rejected(tmp_path, monkeypatch):
    assert "with no flip" in rejected(tmp_path, monkeypatch, flip=False)


def test_codes_that_move_without_a_strobe_or_together_are_rejected(tmp_path, monkeypatch):
    assert "code a changes" in rejected(tmp_path, monkeypatch, code_delay=50e-6)
    assert "both codes" in rejected(tmp_path, monkeypatch, codes_b=(25, 17))


def test_a_window_without_a_flip_has_no_drop(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, columns = run(codes_a=(28, 28))
    for name in ("inductor", "flip", "done", "strobe"):
        columns[name] = [0.0] * len(times)
    write(tmp_path / "detect.txt", times, columns)
    with pytest.raises(ValueError, match="never reaches"):
        detect_post.main()


def test_a_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        detect_post.main()
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with pytest.raises(OSError):
        detect_post.main()
    (tmp_path / "detect.txt").write_text(" 0 1 0 x 0 1\n 1 1 1 1 1 1\n")
    with pytest.raises(ValueError):
        detect_post.main()


def test_a_run_started_by_the_transient_fallback_is_rejected(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "detect.txt", *run())
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\nNote: Transient op started\n")
    with pytest.raises(ValueError):
        detect_post.main()
