#!/usr/bin/env python3
"""Figures of the cold-start bench: time to power-good, VDDL when it rises, the switch current
before VDDL_OK and the flips on the way."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import figures  # noqa: E402

STORE_MIN = 4.5
LEVEL = 1e-3
MERGE = 5e-6


def started_flips(times, current):
    """Pulses of inductor current that start in the trace, counting one that the stop cut short."""
    figures.check_trace(times, current)
    end = len(times)
    while end > 0 and abs(current[end - 1]) >= LEVEL:
        end -= 1
    if end < 2:
        raise ValueError("the inductor current never falls below the flip level")
    pulses = figures.flip_pulses(times[:end], current[:end], LEVEL, MERGE)
    if end == len(times):
        return len(pulses)
    # a pulse still running at the stop is a flip of its own unless it continues the last one
    joined = pulses and times[end] - pulses[-1][1] < MERGE
    return len(pulses) + (0 if joined else 1)


def rail_good_time(times, good, store):
    """Time from which VDDL_OK stays above half the store up to the end of the trace.

    The last rising crossing is taken, so a flicker of the unpowered output near an empty store
    does not end the window early.
    """
    figures.check_trace(times, good, store)
    margin = [value - supply / 2 for value, supply in zip(good, store)]
    if margin[-1] <= 0:
        raise ValueError("VDDL_OK is not asserted at the end of the trace")
    rising = figures.edges(times, margin, 0.0)
    if not rising:
        raise ValueError("VDDL_OK is asserted from the first sample")
    return rising[-1]


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, columns = figures.read_columns(
        workdir / "coldstart.txt", ["store", "pg", "inductor", "ok", "vddl", "flip", "strobe"]
    )
    print(f"vddl_max_v = {max(columns['vddl']):.3f}")
    print(f"flips = {started_flips(times, columns['inductor'])}")
    print(f"hold_step_ns = {figures.hold_step(times, columns['store'], columns['flip'], columns['strobe']) * 1e9:.1f}")
    try:
        ok_time = rail_good_time(times, columns["ok"], columns["store"])
    except ValueError as error:
        sys.stderr.write(f"{error}, so the switch current before it is not measured\n")
        return 1
    before = [abs(i) for t, i in zip(times, columns["inductor"]) if t < ok_time]
    print(f"switch_peak_before_ok_ma = {max(before) * 1e3:.4f}")
    pg = figures.power_good_time(times, columns["pg"], columns["store"], STORE_MIN)
    print(f"t_pg_ms = {pg * 1e3:.3f}")
    print(f"vddl_at_pg_v = {figures.interpolate(times, columns['vddl'], pg):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
