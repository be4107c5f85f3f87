import math
import re

import pytest

import ovp

STEP = 1e-9
STORE = 5.2


def trace(count, value):
    return [value] * count


def base(duration=20e-6, step=STEP):
    count = int(round(duration / step)) + 1
    times = [index * step for index in range(count)]
    columns = {
        "vstore": trace(count, STORE),
        "pg": trace(count, STORE),
        "inductor": trace(count, 0.0),
        "ha": trace(count, 0.1),
        "hb": trace(count, STORE),
        "lx": trace(count, 0.1),
        "ga": trace(count, 1.0),
        "gb": trace(count, 1.0),
        "boot": trace(count, STORE - 1.3),
        "sws": trace(count, 0.0),
        "swg": trace(count, 0.0),
        "vddl": trace(count, 1.8),
        "clamping": trace(count, 0.0),
        "fire_a": trace(count, 0.0),
        "fire_b": trace(count, 0.0),
        "flip": trace(count, 0.0),
        "done": trace(count, 0.0),
        "strobe": trace(count, 0.0),
    }
    for side in "ab":
        for bit in range(6):
            columns[f"{side}{bit}"] = trace(count, 0.0)
    return times, columns


def high(times, column, start, stop, level):
    for index, time in enumerate(times):
        if start <= time < stop:
            column[index] = level


def flip(times, columns, fire, start, done, stop, side="a"):
    """A flip: the detector edge, FLIP from start to stop, DONE from done, and its current."""
    high(times, columns[f"fire_{side}"], fire, fire + 2e-6, STORE)
    high(times, columns["flip"], start, stop, STORE)
    high(times, columns["done"], done, stop + 0.2e-6, STORE)
    for index, time in enumerate(times):
        if start <= time <= stop:
            columns["inductor"][index] = 10e-3 * math.sin(math.pi * (time - start) / (stop - start))


def code(times, columns, side, value, start):
    for bit in range(6):
        high(times, columns[f"{side}{bit}"], start, times[-1] + 1, 1.8 * ((value >> bit) & 1))


def test_peaks_and_ratings_of_one_run():
    times, columns = base()
    for index, time in enumerate(times):
        columns["vstore"][index] = STORE + 0.3 * math.exp(-(((time - 8e-6) / 2e-6) ** 2))
    high(times, columns["ga"], 3e-6, 4e-6, -0.2)
    high(times, columns["gb"], 7.5e-6, 8.5e-6, -0.4)
    high(times, columns["boot"], 12e-6, 13e-6, 9.1)
    high(times, columns["sws"], 12e-6, 13e-6, 4.9)
    high(times, columns["swg"], 12e-6, 13e-6, 8.9)
    high(times, columns["ha"], 5e-6, 6e-6, 5.9)
    high(times, columns["lx"], 5e-6, 6e-6, 5.7)
    high(times, columns["hb"], 15e-6, 16e-6, 6.1)
    result = ovp.run_figures(times, columns)
    assert result["vstore_max_v"] == pytest.approx(5.5, abs=1e-4)
    assert result["top_vsg_a_max_v"] == pytest.approx(STORE + 0.2 + 0.3 * math.exp(-(((4e-6 - 1e-9 - 8e-6) / 2e-6) ** 2)), abs=1e-3)
    assert result["top_vsg_b_max_v"] == pytest.approx(5.5 + 0.4, abs=1e-3)
    assert result["boot_max_v"] == pytest.approx(9.1)
    assert result["boot_sws_max_v"] == pytest.approx(9.1 - 4.9)
    assert result["switch_vgs_max_v"] == pytest.approx(4.0)
    assert result["leg_a_max_v"] == pytest.approx(5.9)
    assert result["leg_b_max_v"] == pytest.approx(6.1)
    assert result["lx_max_v"] == pytest.approx(5.7)
    assert result["flips"] == 0


def test_a_flip_with_its_detector_edge_and_done_is_explained():
    times, columns = base()
    # the second flip follows its edge through the driver's deglitch
    flip(times, columns, 2e-6, 2e-6 + 2e-9, 9.4e-6 - 3e-9, 9.4e-6)
    flip(times, columns, 15e-6, 15.5e-6, 17.6e-6 - 2e-9, 17.6e-6, side="b")
    result = ovp.run_figures(times, columns)
    assert result["flips"] == 2
    assert result["wrong"] == []
    assert result["flips_clamping"] == 0


def test_a_flip_without_a_cause_is_counted():
    # the flip starts 3 us after its detector edge
    times, columns = base()
    flip(times, columns, 2e-6, 5e-6, 9e-6, 9.01e-6)
    assert len(ovp.run_figures(times, columns)["wrong"]) == 1
    # done rises 100 ns after the flip has ended
    times, columns = base()
    flip(times, columns, 2e-6, 2e-6 + 2e-9, 9.5e-6, 9.4e-6)
    assert len(ovp.run_figures(times, columns)["wrong"]) == 1
    # the detector edge comes 50 ns after the flip's start
    times, columns = base()
    flip(times, columns, 2.05e-6, 2e-6, 9.4e-6 - 3e-9, 9.4e-6)
    assert len(ovp.run_figures(times, columns)["wrong"]) == 1
    # inductor current with flip low
    times, columns = base()
    for index, time in enumerate(times):
        if 4e-6 <= time <= 6e-6:
            columns["inductor"][index] = 5e-3 * math.sin(math.pi * (time - 4e-6) / 2e-6)
    assert len(ovp.run_figures(times, columns)["wrong"]) == 1


def test_a_flip_while_clamping_is_counted_and_wrong():
    times, columns = base()
    high(times, columns["clamping"], 1e-6, 5e-6, STORE)
    flip(times, columns, 2e-6, 2e-6 + 2e-9, 9.4e-6 - 3e-9, 9.4e-6)
    flip(times, columns, 15.5e-6, 15.5e-6 + 1e-9, 17.6e-6 - 2e-9, 17.6e-6, side="b")
    result = ovp.run_figures(times, columns)
    assert result["flips_clamping"] == 1
    assert len(result["wrong"]) == 1 and result["wrong"][0].startswith("flip rises at 0.00000200")


def test_logic_is_not_read_on_a_low_rail():
    times, columns = base()
    columns["vstore"] = [0.01] * len(times)
    high(times, columns["flip"], 5e-6, 6e-6, 0.02)
    assert ovp.logic_edges(times, columns["flip"], columns["vstore"], ovp.STORE_FLOOR) == []
    assert ovp.run_figures(times, columns)["wrong"] == []
    columns["vstore"] = [STORE] * len(times)
    high(times, columns["flip"], 5e-6, 6e-6, STORE)
    assert ovp.logic_edges(times, columns["flip"], columns["vstore"], ovp.STORE_FLOOR) == pytest.approx(
        [5e-6 - 0.5e-9], abs=1e-9
    )


def strobed_codes():
    """Codes 28 and 25 from reset, A stepped by the strobe at 100 us and B by the one at 250 us."""
    times, columns = base(400e-6, 0.1e-6)
    code(times, columns, "a", 28, 0.0)
    code(times, columns, "b", 25, 0.0)
    high(times, columns["strobe"], 100e-6, 100.4e-6, STORE)
    high(times, columns["strobe"], 250e-6, 250.4e-6, STORE)
    code(times, columns, "a", 20, 101e-6)
    code(times, columns, "b", 17, 251e-6)
    return times, columns


def test_one_side_a_strobe_is_a_step_and_both_are_a_fault():
    times, columns = strobed_codes()
    assert ovp.wrong_events(times, columns) == []
    code(times, columns, "b", 33, 105e-6)
    code(times, columns, "b", 17, 251e-6)
    wrong = ovp.wrong_events(times, columns)
    assert len(wrong) == 1 and "both codes" in wrong[0]


def test_a_code_that_moves_without_a_strobe_is_a_fault():
    times, columns = strobed_codes()
    code(times, columns, "a", 12, 180e-6)
    wrong = ovp.wrong_events(times, columns)
    assert len(wrong) == 1 and "code a" in wrong[0]
    # codes loaded while the logic rail comes up are not read
    times, columns = strobed_codes()
    columns["vddl"] = [1.0 if time < 60e-6 else 1.8 for time in times]
    code(times, columns, "a", 5, 0.0)
    code(times, columns, "a", 28, 30e-6)
    code(times, columns, "a", 20, 101e-6)
    assert ovp.wrong_events(times, columns) == []


def test_codes_read_against_half_the_logic_rail():
    times, columns = base(1e-6)
    code(times, columns, "a", 37, 0.0)
    columns["a1"] = [0.8] * len(times)
    assert set(ovp.code_trace(columns, "a")) == {37}
    columns["a1"] = [1.0] * len(times)
    assert set(ovp.code_trace(columns, "a")) == {39}


def test_worst_takes_each_figure_from_any_run_in_either_order():
    first = {"vstore_max_v": 5.41, "boot_max_v": 9.2}
    second = {"vstore_max_v": 5.47, "boot_max_v": 8.9}
    assert ovp.worst({"5v2": first, "empty": second}) == {"vstore_max_v": 5.47, "boot_max_v": 9.2}
    assert ovp.worst({"empty": second, "5v2": first}) == {"vstore_max_v": 5.47, "boot_max_v": 9.2}
    with pytest.raises(ValueError):
        ovp.worst({})


def write_run(folder, name, times, columns, log="Note: Simulation executed from .control section\n"):
    names = [probe for probe, _ in ovp.PROBES]
    with open(folder / f"ovp_{name}.txt", "w") as handle:
        for index, time in enumerate(times):
            handle.write(" ".join(f"{time:.12e} {columns[probe][index]:.12e}" for probe in names) + "\n")
    (folder / f"ovp_{name}.log").write_text(log)


def test_a_run_that_is_short_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(ovp.CASES["5v2"], "stop", 20e-6)
    times, columns = base(20e-6)
    write_run(tmp_path, "5v2", times, columns)
    assert ovp.case_figures(tmp_path, "5v2")["vstore_max_v"] == pytest.approx(STORE)

    monkeypatch.setitem(ovp.CASES["5v2"], "stop", 40e-6)
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "5v2")
    monkeypatch.setitem(ovp.CASES["5v2"], "stop", 20e-6)

    write_run(tmp_path, "5v2", times, columns, log="Warning: Transient op started\n")
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "5v2")
    write_run(tmp_path, "5v2", times, columns, log="Error: no such vector v(xdut.flip)\n")
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "5v2")

    columns["vstore"][100] = float("nan")
    write_run(tmp_path, "5v2", times, columns)
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "5v2")

    (tmp_path / "ovp_5v2.txt").unlink()
    with pytest.raises(OSError):
        ovp.case_figures(tmp_path, "5v2")


def test_the_empty_run_must_reach_power_good_and_run_past_it(tmp_path):
    times, columns = base(20e-6)
    columns["pg"] = [0.0] * len(times)
    write_run(tmp_path, "empty", times, columns)
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "empty")
    high(times, columns["pg"], 10e-6, 1, STORE)
    write_run(tmp_path, "empty", times, columns)
    with pytest.raises(ValueError):
        ovp.case_figures(tmp_path, "empty")


def test_every_deck_runs_with_gear_and_klu():
    for name in ovp.CASES:
        text = ovp.deck(name, "header.spice", "cells.spice")
        assert ".option method=gear klu" in text
        assert "chgtol" not in text and "pacer" not in text
        assert f"wrdata ovp_{name}.txt" in text


def test_the_1hz_harvester_starts_where_the_bridge_holds_it():
    text = ovp.deck("1hz", "header.spice", "cells.spice")
    values = {"cos": math.cos}
    for name, expression in re.findall(r"^\.param (\w+)=\{(.*)\}$", text, re.M):
        values[name] = eval(expression, {}, values)
    # the harvester model: v(ha, hb) = x + g (voc + x (cmax / cmin - 1)), with x = v(ha, mid)
    gap, plate = values["gap0"], values["xplate"]
    assert gap == pytest.approx(0.5 * (1 - math.cos(2 * math.pi * ovp.BEFORE_EXTREMUM)))
    assert plate + gap * (200 + plate * (5.5 / 0.45 - 1)) == pytest.approx(-(ovp.STORE_START + 0.25))
    assert f".ic v(ha)=-0.25 v(hb)={ovp.STORE_START} " in text
    assert "delay=-0.995" in text


def test_hold_step_reads_the_longest_step_while_a_flip_holds():
    times, columns = base()
    flip(times, columns, 2e-6, 2.5e-6, 9.4e-6 - 3e-9, 9.4e-6)
    high(times, columns["strobe"], 10e-6, 10.4e-6, STORE)
    # a 300 ns step inside the flip, and a 1 us step before it that no latch holds across
    keep = [index for index, time in enumerate(times)
            if not (5e-6 < time < 5.3e-6 - 1e-12) and not (0.5e-6 < time < 1.5e-6 - 1e-12)]
    times = [times[index] for index in keep]
    columns = {name: [column[index] for index in keep] for name, column in columns.items()}
    assert ovp.run_figures(times, columns)["hold_step_ns"] == pytest.approx(300.0, abs=1.5)
