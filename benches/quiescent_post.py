#!/usr/bin/env python3
"""Quiescent bench: the run must have started from a converged operating point, and its
longest step while a hardened driver latch held a state is printed."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402
import start_check  # noqa: E402


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start_check.check_log(workdir / "run.log")
        times, columns = figures.read_columns(workdir / "quiescent.txt", ["store", "flip", "strobe"])
    except (OSError, ValueError) as error:
        sys.stderr.write(f"quiescent bench: {error}\n")
        return 1
    print(f"hold_step_ns = {figures.hold_step(times, columns['store'], columns['flip'], columns['strobe']) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
