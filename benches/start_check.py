#!/usr/bin/env python3
"""Fails a run whose operating point fell back to ngspice's transient start.

With KLU the whole circuit's operating point converges through gmin stepping. Where that fails,
ngspice silently ramps the circuit in a transient of its own, which leaves latches and
self-biased loops in no defined state, so such a run yields no figure.
"""
import pathlib

FALLBACK = "Transient op started"


def check_log(path):
    """Raise ValueError when the log is missing, holds no analysis, or shows the fallback."""
    text = pathlib.Path(path).read_text()
    if "Direct Linear Solver" not in text:
        raise ValueError(f"{path} shows no analysis")
    if FALLBACK in text:
        raise ValueError(f"{path}: the operating point fell back to a transient start")

