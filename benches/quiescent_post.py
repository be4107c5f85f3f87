#!/usr/bin/env python3
"""Quiescent bench: the run must have started from a converged operating point, and its
longest step while a hardened driver latch held a state is printed. The tracker runs in
transistors here, so a run in which a code bit moved with no strobe, or ended between the
rails, is rejected: such a bit draws a crowbar current that is not the circuit's."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402
import start_check  # noqa: E402

BITS = [f"code_{side}{bit}" for side in "ab" for bit in range(figures.CODE_BITS)]
# reset is released through the level shifter some tens of microseconds into the run
RESET_SETTLE = 100e-6
# a settled bit lies within this share of VDDL from a rail
RAIL_SHARE = 0.2


def tracker_faults(times, columns):
    """Code changes with no strobe and bits left between the rails at the end of the run."""
    found = []
    strobes = figures.edges(times, [value - supply / 2 for value, supply in zip(columns["strobe"], columns["store"])], 0.0)
    for side in "ab":
        bits = [columns[f"code_{side}{bit}"] for bit in range(figures.CODE_BITS)]
        changes = [time for time in figures.code_changes(times, bits, figures.CODE_THRESHOLD) if time > RESET_SETTLE]
        for time in figures.unprompted(changes, strobes, figures.CODE_WINDOW):
            found.append(f"code {side} changes at {time:.9f} s with no strobe")
    supply = columns["vddl"][-1]
    for name in BITS:
        value = columns[name][-1]
        if RAIL_SHARE * supply < value < (1 - RAIL_SHARE) * supply:
            found.append(f"{name} ends at {value:.3f} V, between the rails")
    return found


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start_check.check_log(workdir / "run.log")
        times, columns = figures.read_columns(workdir / "quiescent.txt", ["store", "flip", "strobe", "vddl"] + BITS)
        faults = tracker_faults(times, columns)
    except (OSError, ValueError) as error:
        sys.stderr.write(f"quiescent bench: {error}\n")
        return 1
    if faults:
        sys.stderr.write("quiescent bench: " + "; ".join(faults) + "\n")
        return 1
    print(f"hold_step_ns = {figures.hold_step(times, columns['store'], columns['flip'], columns['strobe']) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
