#!/usr/bin/env python3
"""Whether the operating point of the whole circuit converged, read from ngspice's log."""
import os
import pathlib
import sys

FALLBACK = "Transient op started"
DONE = "Doing analysis at TEMP"


def fallbacks(text):
    """Count of operating points that ngspice replaced by a transient one; the log must show an analysis."""
    if DONE not in text:
        raise ValueError("the log shows no analysis, so the operating point cannot be judged")
    return text.count(FALLBACK)


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        count = fallbacks(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        sys.stderr.write(f"{log}: {error}\n")
        return 1
    print(f"op_fallbacks = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
