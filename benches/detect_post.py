#!/usr/bin/env python3
"""Figures of the detection bench: flips in the window and the drop before the flip.

A run whose flips or codes move without their cause is rejected, because ngspice can accept a
solution in which latches of the driver or the tracker have changed state on their own.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402
import start_check  # noqa: E402

CODE_BITS = 6
NAMES = ["ha", "hb", "inductor", "store", "fire_a", "fire_b", "flip", "done", "strobe"] + [
    f"code_{side}{bit}" for side in "ab" for bit in range(CODE_BITS)
]

# the harvester current reverses at the contact extremum, 5 ms into the window
REVERSAL = 5e-3


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    start_check.check_log(workdir / "run.log")
    times, columns = figures.read_columns(workdir / "detect.txt", NAMES)
    pulses = figures.flip_pulses(times, columns["inductor"])
    wrong = figures.inconsistent_events(times, columns, columns["store"], pulses)
    if wrong:
        raise ValueError("the solution is not consistent: " + "; ".join(wrong))
    harvester = [a - b for a, b in zip(columns["ha"], columns["hb"])]
    step = figures.hold_step(times, columns["store"], columns["flip"], columns["strobe"])
    print(f"flips = {len(pulses)}")
    print(f"hold_step_ns = {step * 1e9:.1f}")
    print(f"drop_v = {figures.detection_drop(times, harvester, columns['inductor'], REVERSAL):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
