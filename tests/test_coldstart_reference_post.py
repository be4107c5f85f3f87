import pytest

import coldstart_reference_post as post


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


def late_traces():
    """Store up to 5 V at 1 V/ms from 20 ms, VREF from 20 ms, VDDL good at 24 ms, VDDL_OK and PG at 25 ms."""
    times = ramp(3001, 30e-3)
    store = [1.0 if time < 20e-3 else min(5.0, 1.0 + (time - 20e-3) * 1e3) for time in times]
    vref = [0.0 if time < 20e-3 else 1.2 for time in times]
    vddl = [0.0 if time < 22e-3 else min(1.8, (time - 22e-3) * 0.8e3) for time in times]
    ok = [supply if time >= 25e-3 else 0.0 for time, supply in zip(times, store)]
    pg = list(ok)
    return times, store, pg, ok, vddl, vref


def write_run(path, times, store, pg, ok, vddl, vref):
    clamping = [0.0] * len(times)
    with open(path, "w") as handle:
        for row in zip(times, store, pg, ok, vddl, vref, clamping, clamping, clamping):
            handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def figures_printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_a_clean_late_start(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path / "coldstart_late.txt", *late_traces())
    assert post.main(["late"]) == 0
    printed = figures_printed(capsys)
    assert float(printed["pg_early_ms"]) == 0
    assert float(printed["ok_early_ms"]) == 0
    assert float(printed["store_at_reference_v"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["pg_after_reference_ms"]) == pytest.approx(5.0, abs=0.02)
    # no flip, so no latch holds
    assert float(printed["hold_step_ns"]) == 0
    assert float(printed["vddl_at_pg_v"]) == pytest.approx(1.8, abs=0.01)


def test_output_high_without_the_reference_is_counted(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, pg, ok, vddl, vref = late_traces()
    # VDDL_OK follows the store from 2 ms while VREF is absent and VDDL is dead, as with no presence check
    ok = [supply if 2e-3 <= time < 20e-3 or time >= 25e-3 else 0.0 for time, supply in zip(times, store)]
    write_run(tmp_path / "coldstart_late.txt", times, store, pg, ok, vddl, vref)
    assert post.main(["late"]) == 0
    printed = figures_printed(capsys)
    assert float(printed["ok_early_ms"]) == pytest.approx(18.0, abs=0.02)
    assert float(printed["pg_early_ms"]) == 0


def test_rail_below_its_good_level_with_the_reference_present():
    times = ramp(1001, 10e-3)
    store = [5.0] * len(times)
    vref = [1.2] * len(times)
    # the rail passes 1.6 V at 8 ms; the output rises at 6 ms and again, legitimately, at 9 ms
    vddl = [0.2e3 * time for time in times]
    early = [5.0 if 6e-3 <= time < 7e-3 or time >= 9e-3 else 0.0 for time in times]
    assert post.asserted_early(times, early, store, vddl, vref) == pytest.approx(1.01e-3, abs=1.1e-5)
    assert post.asserted_early(times, [0.0] * len(times), store, vddl, vref) == 0


def test_a_pulse_shorter_than_a_step_counts():
    times = [0.0, 1e-3, 2e-3, 3e-3]
    store = [5.0] * 4
    assert post.asserted_early(times, [0.0, 5.0, 0.0, 0.0], store, [0.0] * 4, [1.2] * 4) == pytest.approx(2e-3)


def test_an_output_at_half_the_store_or_below_an_empty_store_is_not_high():
    times = ramp(5, 4e-3)
    store = [0.4, 0.4, 2.0, 2.0, 2.0]
    output = [0.4, 0.4, 1.0, 0.9, 0.0]
    assert post.asserted_early(times, output, store, [0.0] * 5, [0.0] * 5) == 0


def test_reference_arrival():
    times = ramp(101, 10e-3)
    vref = [0.0 if time < 4e-3 else 1.2 for time in times]
    assert post.reference_arrival(times, vref) == pytest.approx(3.9e-3 + 0.1e-3 * 1.1 / 1.2, abs=1e-9)
    with pytest.raises(ValueError):
        post.reference_arrival(times, [1.2] * len(times))
    with pytest.raises(ValueError):
        post.reference_arrival(times, [0.9] * len(times))


def test_power_good_before_the_reference_is_negative(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, _, _, ok, vddl, vref = late_traces()
    store = [5.0] * len(times)
    pg = [5.0 if time >= 10e-3 else 0.0 for time in times]
    write_run(tmp_path / "coldstart_late.txt", times, store, pg, ok, vddl, vref)
    assert post.main(["late"]) == 0
    printed = figures_printed(capsys)
    assert float(printed["pg_after_reference_ms"]) == pytest.approx(-10.0, abs=0.02)
    assert float(printed["pg_early_ms"]) == pytest.approx(14.0, abs=0.03)


def test_late_run_fails_without_power_good(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, _, ok, vddl, vref = late_traces()
    write_run(tmp_path / "coldstart_late.txt", times, store, [0.0] * len(times), ok, vddl, vref)
    assert post.main(["late"]) == 1
    assert "pg_after_reference_ms" not in figures_printed(capsys)


def test_low_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times = ramp(2001, 20e-3)
    store = [min(4.0, time * 1e3) for time in times]
    vddl = [min(1.44, time * 0.5e3) for time in times]
    vref = [0.9] * len(times)
    pg = [supply if time >= 12e-3 else 0.0 for time, supply in zip(times, store)]
    write_run(tmp_path / "coldstart_low.txt", times, store, pg, [0.0] * len(times), vddl, vref)
    assert post.main(["low"]) == 0
    printed = figures_printed(capsys)
    assert float(printed["pg_early_ms"]) == pytest.approx(8.01, abs=0.02)
    assert float(printed["ok_early_ms"]) == 0
    assert float(printed["store_max_v"]) == pytest.approx(4.0)
    assert "pg_after_reference_ms" not in printed


def test_missing_or_garbled_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main(["late"])
    (tmp_path / "coldstart_low.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n1e-3 1 1e-3 0 1e-3 0 1e-3 x 1e-3 0 1e-3 0\n")
    with pytest.raises(ValueError):
        post.main(["low"])
    (tmp_path / "coldstart_low.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        post.main(["low"])
    with pytest.raises(SystemExit):
        post.main(["early"])
