#!/usr/bin/env python3
"""Figures of the detection bench: flips in the window and the drop before the flip."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import figures  # noqa: E402

REVERSAL = 5e-3


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, columns = figures.read_columns(workdir / "detect.txt", ["ha", "hb", "inductor"])
    flips = len(figures.flip_pulses(times, columns["inductor"]))
    harvester = [a - b for a, b in zip(columns["ha"], columns["hb"])]
    print(f"flips = {flips}")
    print(f"drop_v = {figures.detection_drop(times, harvester, columns['inductor'], REVERSAL):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
