#!/usr/bin/env python3
"""Figures of the flip bench: flips counted from the inductor current, each side's flip
efficiency and the largest voltages near the device ratings."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import figures  # noqa: E402

NAMES = ["ha", "hb", "lx", "inductor", "boot", "sws", "swg"]
RUNS = {"contact": "flip_contact.txt", "separated": "flip_separated.txt"}
RESET_RUN = "flip_reset.txt"
RESET_NAMES = NAMES + ["strobe", "rst_n", "flip", "store"]

# the harvester voltage after a flip is read this long after its pulse ends
SETTLE = 1e-6


def harvester_voltage(columns):
    return [a - b for a, b in zip(columns["ha"], columns["hb"])]


def first_flip_efficiency(times, columns, pulses):
    """Efficiency of the first flip of a run; ValueError when there is none or it did not reverse."""
    if not pulses:
        raise ValueError("no flip")
    start, end = pulses[0]
    return figures.flip_efficiency(times, harvester_voltage(columns), start, end + SETTLE)


def largest(runs):
    """Highest and lowest leg, highest BOOT, BOOT - SW_S and SW_G - SW_S over every run."""
    if not runs:
        raise ValueError("no run to judge")
    found = {}
    for times, columns in runs:
        figures.check_trace(times, *(columns[name] for name in NAMES))
        legs = columns["ha"] + columns["hb"] + columns["lx"]
        values = {
            "leg_max_v": max(legs),
            "leg_min_v": min(legs),
            "boot_max_v": max(columns["boot"]),
            "boot_sws_max_v": max(b - s for b, s in zip(columns["boot"], columns["sws"])),
            "switch_vgs_max_v": max(g - s for g, s in zip(columns["swg"], columns["sws"])),
        }
        for name, value in values.items():
            if name not in found:
                found[name] = value
            elif name == "leg_min_v":
                found[name] = min(found[name], value)
            else:
                found[name] = max(found[name], value)
    return found


def reset_figures(times, columns):
    """The run with RST_N pulled low mid-flip: the inductor current when reset is asserted, the
    extreme LX and leg voltages from then on, and the STROBE edges while reset is held."""
    figures.check_trace(times, *(columns[name] for name in RESET_NAMES))
    high = max(columns["rst_n"])
    if high <= 0:
        raise ValueError("rst_n never rises")
    falls = figures.edges(times, columns["rst_n"], high / 2, rising=False)
    if not falls:
        raise ValueError("reset is never asserted again")
    asserted = falls[-1]
    half = [value - store / 2 for value, store in zip(columns["flip"], columns["store"])]
    flips = figures.edges(times, half, 0.0)
    if not flips or flips[0] > asserted:
        raise ValueError("reset is asserted before any flip")
    after = [index for index, time in enumerate(times) if time >= asserted]
    legs = [columns[name][index] for name in ("ha", "hb") for index in after]
    lx = [columns["lx"][index] for index in after]
    half = [value - store / 2 for value, store in zip(columns["strobe"], columns["store"])]
    strobes = figures.edges(times, half, 0.0)
    return {
        "reset_current_ma": abs(figures.interpolate(times, columns["inductor"], asserted)) * 1e3,
        "reset_lx_max_v": max(lx),
        "reset_lx_min_v": min(lx),
        "reset_leg_max_v": max(legs),
        "reset_leg_min_v": min(legs),
        "strobes_in_reset": sum(1 for strobe in strobes if strobe > asserted),
    }


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = {side: figures.read_columns(workdir / name, NAMES) for side, name in RUNS.items()}
        pulses = {side: figures.flip_pulses(times, columns["inductor"]) for side, (times, columns) in runs.items()}
        extremes = largest(list(runs.values()))
    except (OSError, ValueError) as error:
        sys.stderr.write(f"flip bench: {error}\n")
        return 1

    print(f"flips = {sum(len(found) for found in pulses.values())}")
    for side, found in pulses.items():
        print(f"flips_{side} = {len(found)}")
    # an efficiency that cannot be measured is reported after every other figure, and fails the run
    unmeasured = []
    for side, (times, columns) in runs.items():
        try:
            print(f"eta_{side} = {first_flip_efficiency(times, columns, pulses[side]):.4f}")
        except ValueError as error:
            unmeasured.append(f"eta_{side}: {error}")
    for name, value in extremes.items():
        print(f"{name} = {value:.3f}")
    try:
        reset = reset_figures(*figures.read_columns(workdir / RESET_RUN, RESET_NAMES))
    except (OSError, ValueError) as error:
        unmeasured.append(f"reset run: {error}")
    else:
        for name, value in reset.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if unmeasured:
        sys.stderr.write("flip bench: " + "; ".join(unmeasured) + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
