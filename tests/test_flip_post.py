import math

import pytest

import figures
import flip_post


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


def flat_columns(count, **given):
    columns = {name: [0.0] * count for name in flip_post.NAMES}
    columns.update(given)
    return columns


def contact_flip(eta):
    """A contact flip from 20 us: 7.4 us half sine of 10 mA, the harvester from -5 V to +5 eta."""
    times = ramp(4001, 40e-6)
    start, width = 20e-6, 7.4e-6
    current, harvester = [], []
    for time in times:
        phase = min(max((time - start) / width, 0.0), 1.0)
        current.append(10e-3 * math.sin(math.pi * phase) if 0 < phase < 1 else 0.0)
        harvester.append(-5.0 + (5.0 + 5.0 * eta) * (1 - math.cos(math.pi * phase)) / 2)
    return times, flat_columns(len(times), ha=harvester, inductor=current)


def expected_eta(eta):
    # the flip starts where the current reaches 1 mA, a tenth of its peak
    edge = math.asin(0.1) / math.pi
    before = -5.0 + (5.0 + 5.0 * eta) * (1 - math.cos(math.pi * edge)) / 2
    return 5.0 * eta / abs(before)


def first(times, columns):
    return flip_post.first_flip_efficiency(times, columns, figures.flip_pulses(times, columns["inductor"]))


def test_one_flip_and_its_efficiency():
    times, columns = contact_flip(0.75)
    assert len(figures.flip_pulses(times, columns["inductor"])) == 1
    assert first(times, columns) == pytest.approx(expected_eta(0.75), abs=2e-4)
    # the separated direction
    columns["ha"] = [-value for value in columns["ha"]]
    assert first(times, columns) == pytest.approx(expected_eta(0.75), abs=2e-4)


def test_a_run_without_a_flip_has_no_efficiency():
    times = ramp(101, 40e-6)
    columns = flat_columns(101, ha=[-5.0] * 101, inductor=[0.5e-3] * 101)
    with pytest.raises(ValueError):
        first(times, columns)


def test_a_flip_that_does_not_reverse_the_harvester_fails():
    times, columns = contact_flip(0.75)
    columns["ha"] = [-5.0] * len(times)
    with pytest.raises(ValueError):
        first(times, columns)


def run(leg, boot, sws, swg, low=0.0):
    times = [0.0, 1e-6, 2e-6]
    return times, flat_columns(3, ha=[low, leg, 0.0], boot=[0.0, boot, 0.0], sws=[0.0, sws, 0.0], swg=[0.0, swg, 0.0])


def test_largest_takes_the_worst_of_either_run_in_both_orders():
    first = run(leg=5.4, boot=9.0, sws=5.0, swg=9.2, low=-0.6)
    second = run(leg=5.9, boot=4.5, sws=0.0, swg=4.4, low=-0.2)
    expected = {
        "leg_max_v": 5.9,
        "leg_min_v": -0.6,
        "boot_max_v": 9.0,
        "boot_sws_max_v": 4.5,
        "switch_vgs_max_v": 4.4,
    }
    for runs in ([first, second], [second, first]):
        found = flip_post.largest(runs)
        assert found == pytest.approx(expected)


def test_largest_rejects_no_run_and_garbled_traces():
    with pytest.raises(ValueError):
        flip_post.largest([])
    times, columns = run(leg=5.4, boot=9.0, sws=5.0, swg=9.2)
    columns["boot"] = [0.0, float("nan"), 0.0]
    with pytest.raises(ValueError):
        flip_post.largest([(times, columns)])


def test_main_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flip_post.main() == 1
    (tmp_path / "flip_contact.txt").write_text(" 0 1\n")
    (tmp_path / "flip_separated.txt").write_text(" 0 1\n")
    assert flip_post.main() == 1
    assert "flips" not in capsys.readouterr().out


def write_run(path, times, columns, names=flip_post.NAMES):
    with open(path, "w") as handle:
        for index, time in enumerate(times):
            handle.write(" ".join(f"{time:.12e} {columns[name][index]:.12e}" for name in names) + "\n")


def test_main_prints_both_sides(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, columns = contact_flip(0.75)
    write_run(tmp_path / "flip_contact.txt", times, columns)
    times, columns = contact_flip(0.5)
    columns["ha"] = [-value for value in columns["ha"]]
    write_run(tmp_path / "flip_separated.txt", times, columns)
    write_run(tmp_path / "flip_reset.txt", *reset_run(), flip_post.RESET_NAMES)
    assert flip_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["flips"] == "2"
    assert float(printed["reset_lx_max_v"]) == pytest.approx(6.1)
    assert printed["strobes_in_reset"] == "0"
    assert float(printed["eta_contact"]) == pytest.approx(expected_eta(0.75), abs=2e-4)
    assert float(printed["eta_separated"]) == pytest.approx(expected_eta(0.5), abs=2e-4)


def test_main_fails_when_a_side_has_no_flip_but_prints_the_rest(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times, columns = contact_flip(0.75)
    write_run(tmp_path / "flip_contact.txt", times, columns)
    columns["inductor"] = [0.0] * len(times)
    write_run(tmp_path / "flip_separated.txt", times, columns)
    assert flip_post.main() == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["flips"] == "1"
    assert printed["flips_separated"] == "0"
    assert "eta_contact" in printed and "eta_separated" not in printed
    assert "leg_max_v" in printed


def reset_run(strobe_at=None):
    """A contact flip with reset asserted 3.7 us into it: the switch opens at 8 mA and lx rings to
    6.1 V and -0.9 V; a strobe edge at strobe_at, if given."""
    times = ramp(4001, 40e-6)
    count = len(times)
    store = [5.0] * count
    flip = [5.0 if 20e-6 <= time < 23.7e-6 else 0.0 for time in times]
    rst_n = [1.8 if 1e-6 <= time < 23.7e-6 else 0.0 for time in times]
    current = [8e-3 * (time - 20e-6) / 3.7e-6 if 20e-6 <= time < 24e-6 else 0.0 for time in times]
    lx = [6.1 if 24e-6 <= time < 25e-6 else (-0.9 if 26e-6 <= time < 27e-6 else 1.0) for time in times]
    ha = [-0.4 if time < 30e-6 else 5.4 for time in times]
    strobe = [5.0 if strobe_at is not None and strobe_at <= time < strobe_at + 0.4e-6 else 0.0 for time in times]
    return times, flat_columns(count, lx=lx, ha=ha, hb=[5.0] * count, inductor=current, flip=flip,
                               rst_n=rst_n, strobe=strobe, store=store)


def test_reset_run_reads_the_current_the_ringing_and_strobes_in_reset():
    found = flip_post.reset_figures(*reset_run())
    assert found["reset_current_ma"] == pytest.approx(8.0, rel=0.01)
    assert found["reset_lx_max_v"] == pytest.approx(6.1)
    assert found["reset_lx_min_v"] == pytest.approx(-0.9)
    assert found["reset_leg_max_v"] == pytest.approx(5.4)
    assert found["reset_leg_min_v"] == pytest.approx(-0.4)
    assert found["strobes_in_reset"] == 0
    # a strobe after reset is asserted counts, one before it does not
    assert flip_post.reset_figures(*reset_run(strobe_at=30e-6))["strobes_in_reset"] == 1
    assert flip_post.reset_figures(*reset_run(strobe_at=10e-6))["strobes_in_reset"] == 0


def test_reset_run_fails_without_its_events_or_on_garbled_input():
    times, columns = reset_run()
    # reset never asserted again after its release
    columns["rst_n"] = [0.0] + [1.8] * (len(times) - 1)
    with pytest.raises(ValueError):
        flip_post.reset_figures(times, columns)
    # reset asserted before any flip
    times, columns = reset_run()
    columns["flip"] = [0.0] * len(times)
    with pytest.raises(ValueError):
        flip_post.reset_figures(times, columns)
    times, columns = reset_run()
    columns["lx"][5] = float("nan")
    with pytest.raises(ValueError):
        flip_post.reset_figures(times, columns)
