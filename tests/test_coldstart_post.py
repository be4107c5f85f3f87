import pytest

import coldstart_post


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


def step(times, at, high):
    return [high if time >= at else 0.0 for time in times]


def start_traces(rail_at_pg):
    """Store from 0 to 5 V over 5 ms, VDDL_OK at 3 ms, PG at 4.6 ms, VDDL linear up to rail_at_pg."""
    times = ramp(5001, 6e-3)
    store = [min(5.0, time * 1e3) for time in times]
    ok = [supply if time >= 3e-3 else 0.0 for time, supply in zip(times, store)]
    pg = [supply if time >= 4.6e-3 else 0.0 for time, supply in zip(times, store)]
    vddl = [rail_at_pg * time / 4.6e-3 for time in times]
    return times, store, pg, ok, vddl


def write_coldstart(path, times, store, pg, inductor, ok, vddl, flip=None, strobe=None):
    flip = flip or [0.0] * len(times)
    strobe = strobe or [0.0] * len(times)
    with open(path, "w") as handle:
        for row in zip(times, store, pg, inductor, ok, vddl, flip, strobe):
            handle.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def figures_printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("rail", [1.06, 1.75])
def test_figures_of_a_known_start(tmp_path, monkeypatch, capsys, rail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, pg, ok, vddl = start_traces(rail)
    # 2 mA through the switch before VDDL_OK, a 5 mA flip after it
    inductor = [
        2e-3 if 1e-3 <= time < 1.01e-3 else 5e-3 if 4e-3 <= time < 4.007e-3 else 0.0 for time in times
    ]
    write_coldstart(tmp_path / "coldstart.txt", times, store, pg, inductor, ok, vddl)
    assert coldstart_post.main() == 0
    printed = figures_printed(capsys)
    assert float(printed["t_pg_ms"]) == pytest.approx(4.6, abs=2e-3)
    assert float(printed["vddl_at_pg_v"]) == pytest.approx(rail, abs=2e-3)
    assert float(printed["switch_peak_before_ok_ma"]) == pytest.approx(2.0)
    assert printed["flips"] == "2"


def test_vddl_at_pg_needs_the_store_in_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, _, ok, vddl = start_traces(1.8)
    # power-good already high at 2 ms, with the store below 4.5 V until 4.5 ms
    pg = [supply if time >= 2e-3 else 0.0 for time, supply in zip(times, store)]
    write_coldstart(tmp_path / "coldstart.txt", times, store, pg, [0.0] * len(times), ok, vddl)
    assert coldstart_post.main() == 0
    printed = figures_printed(capsys)
    assert float(printed["t_pg_ms"]) == pytest.approx(4.5, abs=2e-3)
    assert float(printed["vddl_at_pg_v"]) == pytest.approx(1.8 * 4.5 / 4.6, abs=2e-3)


def test_rail_good_time_skips_a_flicker_at_an_empty_store():
    times = ramp(101, 10e-3)
    store = [min(5.0, time * 1e3) for time in times]
    ok = [supply if time >= 6e-3 else 0.0 for time, supply in zip(times, store)]
    ok[1] = 1.0
    assert coldstart_post.rail_good_time(times, ok, store) == pytest.approx(5.95e-3, abs=1e-9)


def test_rail_good_time_takes_the_last_rise():
    times = ramp(101, 10e-3)
    store = [5.0] * len(times)
    ok = [5.0 if 2e-3 <= time < 3e-3 or time >= 7e-3 else 0.0 for time in times]
    assert coldstart_post.rail_good_time(times, ok, store) == pytest.approx(6.95e-3, abs=1e-9)


def test_rail_good_time_fails_when_vddl_ok_is_low_at_the_end():
    times = ramp(101, 10e-3)
    store = [5.0] * len(times)
    with pytest.raises(ValueError):
        coldstart_post.rail_good_time(times, [0.0] * len(times), store)
    with pytest.raises(ValueError):
        coldstart_post.rail_good_time(times, step(times, 2e-3, 5.0)[:-1] + [0.0], store)


def test_main_fails_without_vddl_ok(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, pg, _, vddl = start_traces(1.8)
    write_coldstart(tmp_path / "coldstart.txt", times, store, pg, [0.0] * len(times), [0.0] * len(times), vddl)
    assert coldstart_post.main() == 1
    assert "t_pg_ms" not in figures_printed(capsys)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        coldstart_post.main()
    (tmp_path / "coldstart.txt").write_text("0 0 0 0 0 0 0 0 0 0\n1e-3 1 1e-3 0 1e-3 0 1e-3 x 1e-3 0\n")
    with pytest.raises(ValueError):
        coldstart_post.main()
    (tmp_path / "coldstart.txt").write_text("0 0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        coldstart_post.main()


def test_hold_step_spans_a_flip_to_its_strobe(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, store, pg, ok, vddl = start_traces(1.75)
    inductor = [5e-3 if 4e-3 <= time < 4.007e-3 else 0.0 for time in times]
    flip = [supply if 4e-3 <= time < 4.007e-3 else 0.0 for time, supply in zip(times, store)]
    strobe = [supply if 4.0084e-3 <= time < 4.0092e-3 else 0.0 for time, supply in zip(times, store)]
    # one 6 us step inside the flip, the rest 1.2 us
    keep = [index for index, time in enumerate(times) if not 4.0018e-3 < time < 4.0066e-3]
    columns = [times, store, pg, inductor, ok, vddl, flip, strobe]
    columns = [[column[index] for index in keep] for column in columns]
    write_coldstart(tmp_path / "coldstart.txt", *columns[:6], flip=columns[6], strobe=columns[7])
    assert coldstart_post.main() == 0
    assert float(figures_printed(capsys)["hold_step_ns"]) == pytest.approx(6000.0, abs=1.0)
