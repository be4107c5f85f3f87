import math

import pytest

import gain

PERIOD = 1 / gain.FREQUENCY


def cycle_waves(flips, cycle=8, step=0.2e-6):
    """The harvester and inductor current over the given cycle's window, with flips at
    (start, width, peak, before, after): the harvester goes from before to after."""
    start = (cycle - 1.3) * PERIOD
    count = int(1.1 * PERIOD / step)
    times = [start + index * step for index in range(count)]
    current, harvester = [], []
    for time in times:
        value, level = 0.0, flips[0][3] if flips else -5.0
        for begin, width, peak, before, after in flips:
            phase = (time - begin) / width
            if 0 < phase < 1:
                value = peak * math.sin(math.pi * phase)
                level = before + (after - before) * (1 - math.cos(math.pi * phase)) / 2
            elif phase >= 1:
                level = after
        current.append(value)
        harvester.append(level)
    return times, {"ha": harvester, "hb": [0.0] * count, "inductor": current}


def test_one_flip_at_each_extremum_and_the_contact_efficiency():
    contact, separated = 7 * PERIOD, 7.5 * PERIOD
    times, columns = cycle_waves(
        [(contact + 90e-6, 7.4e-6, 13e-3, -5.8, 4.35), (separated + 150e-6, 2.1e-6, -5e-3, 5.0, -3.0)]
    )
    flips, eta = gain.flip_figures(times, columns, 8)
    assert flips == 2
    # the flip starts where the current reaches 1 mA
    edge = math.asin(1 / 13) / math.pi
    before = -5.8 + (4.35 + 5.8) * (1 - math.cos(math.pi * edge)) / 2
    assert eta == pytest.approx(4.35 / abs(before), abs=2e-3)


def test_a_late_or_extra_flip_spoils_the_count():
    contact, separated = 7 * PERIOD, 7.5 * PERIOD
    late = [(contact + 90e-6, 7.4e-6, 13e-3, -5.8, 4.35), (separated + 230e-6, 2.1e-6, -5e-3, 5.0, -3.0)]
    assert gain.flip_figures(*cycle_waves(late), 8)[0] == 0
    extra = [
        (contact + 90e-6, 7.4e-6, 13e-3, -5.8, 4.35),
        (contact + 1.2e-3, 7.4e-6, -9e-3, 4.35, -3.0),
        (separated + 150e-6, 2.1e-6, -5e-3, -3.0, 2.0),
    ]
    assert gain.flip_figures(*cycle_waves(extra), 8)[0] == 0


def test_no_contact_flip_leaves_the_efficiency_unmeasured():
    separated = 7.5 * PERIOD
    times, columns = cycle_waves([(separated + 150e-6, 2.1e-6, -5e-3, 5.0, -3.0)])
    assert gain.flip_figures(times, columns, 8) == (1, None)


def test_a_flip_cut_by_the_trace_end_fails():
    times, columns = cycle_waves([])
    columns["inductor"][-3:] = [2e-3, 3e-3, 4e-3]
    with pytest.raises(ValueError):
        gain.flip_figures(times, columns, 8)


def test_the_imbalance_run_loads_hb_alone():
    plain = gain.deck("header.spice", "cells.spice", True, 40e-3, "waves.txt")
    heavy = gain.deck("header.spice", "cells.spice", True, 40e-3, "waves.txt", gain.HEAVY_HB)
    assert "cheavy" not in plain
    added = [line for line in heavy.splitlines() if line not in plain.splitlines()]
    assert added == ["* hb loaded 20% heavier than ha", "cheavy hb 0 4p"]
