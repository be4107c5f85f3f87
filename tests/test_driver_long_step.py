import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "driver_long_step.sp"
FIGURES = ("flips", "flips_refused", "fire_to_flip_ns", "flip_width_us", "step_max_us")


def run_deck(workdir):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = DECK.read_text().replace("/opt/pdk/", kit.rstrip("/") + "/")
    deck = deck.replace("../../circuits/", str(ROOT / "circuits") + "/")
    (workdir / DECK.name).write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=workdir, capture_output=True,
                            text=True, timeout=900)
    values = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", result.stdout))
    missing = [name for name in FIGURES if name not in values]
    if result.returncode != 0 or missing:
        pytest.fail(f"{DECK.name} gave no {', '.join(missing)}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return {name: float(values[name]) for name in FIGURES}


def test_no_flip_without_its_edge_at_a_long_step(tmp_path):
    got = run_deck(tmp_path)
    assert got["step_max_us"] > 1.9
    assert got["flips_refused"] == 0
    assert got["flips"] == 1
    assert 300 <= got["fire_to_flip_ns"] <= 2000
    assert got["flip_width_us"] == pytest.approx(2.48, abs=0.1)
