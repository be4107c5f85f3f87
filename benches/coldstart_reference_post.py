#!/usr/bin/env python3
"""Figures of the cold starts with a late or a low reference: time that PG and VDDL_OK spend
asserted before the rail and the reference are good, and power-good after the reference arrives."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import figures  # noqa: E402

NAMES = ["store", "pg", "ok", "vddl", "vref", "clamping", "flip", "strobe"]
STORE_MIN = 4.5
GOOD_RAIL = 1.6
PRESENT = 1.1
# an output is judged from this store voltage up, below which no device can hold a level
LIVE_STORE = 0.5


def asserted_early(times, output, store, vddl, vref):
    """Seconds during which output is above half the store while VDDL is below its good level or
    VREF is absent.

    A step counts whole when either of its ends is such a sample, so a pulse shorter than one
    step is still seen.
    """
    figures.check_trace(times, output, store, vddl, vref)
    early = [
        supply >= LIVE_STORE and value > supply / 2 and (rail < GOOD_RAIL or reference < PRESENT)
        for value, supply, rail, reference in zip(output, store, vddl, vref)
    ]
    return sum(
        later - earlier
        for earlier, later, before, after in zip(times, times[1:], early, early[1:])
        if before or after
    )


def reference_arrival(times, vref):
    """First time VREF rises through its presence level; it must be absent at the start."""
    figures.check_trace(times, vref)
    if vref[0] >= PRESENT:
        raise ValueError("VREF is present from the first sample")
    rising = figures.edges(times, vref, PRESENT)
    if not rising:
        raise ValueError("VREF never arrives")
    return rising[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["late", "low"])
    arguments = parser.parse_args(argv)
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, columns = figures.read_columns(workdir / f"coldstart_{arguments.run}.txt", NAMES)
    print(f"store_max_v = {max(columns['store']):.3f}")
    print(f"vddl_max_v = {max(columns['vddl']):.3f}")
    step = figures.hold_step(times, columns["store"], columns["flip"], columns["strobe"])
    print(f"hold_step_ns = {step * 1e9:.1f}")
    for name in ("pg", "ok"):
        early = asserted_early(times, columns[name], columns["store"], columns["vddl"], columns["vref"])
        print(f"{name}_early_ms = {early * 1e3:.3f}")
    if arguments.run == "low":
        return 0
    arrival = reference_arrival(times, columns["vref"])
    print(f"store_at_reference_v = {figures.interpolate(times, columns['store'], arrival):.3f}")
    try:
        pg = figures.power_good_time(times, columns["pg"], columns["store"], STORE_MIN)
    except ValueError as error:
        sys.stderr.write(f"{error}, so no power-good time is measured\n")
        return 1
    print(f"pg_after_reference_ms = {(pg - arrival) * 1e3:.3f}")
    print(f"vddl_at_pg_v = {figures.interpolate(times, columns['vddl'], pg):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
