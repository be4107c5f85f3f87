import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "flip.sp"
FIGURES = ("flips", "flips_contact", "flips_separated", "eta_contact", "eta_separated")


def max_step():
    found = re.search(r"(?m)^\.param max_step=(\d+(?:\.\d+)?)n$", DECK.read_text())
    if not found:
        pytest.fail(f"{DECK} sets no max_step in ns")
    return float(found[1]) * 1e-9


def run_flip(out, step):
    """The flip bench at tt through signoff, with the given maximum step, as name: value."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    command = ["signoff", "sim", "signoff/fogflip.toml", "flip", "--corner", "tt", "--out", str(out),
               "--at", f"max_step={step:.6g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    summary = [line for line in result.stdout.splitlines() if line.startswith("flip ")]
    if result.returncode != 0 or len(summary) != 1:
        pytest.fail(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    values = dict(re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)(?=\s|$)", summary[0].split(":", 1)[1]))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        pytest.fail(f"the flip bench printed no {', '.join(missing)}:\n{summary[0]}")
    return {name: float(values[name]) for name in FIGURES}


# The fine run takes ten times the steps of the usual one, well over an hour of one thread, so
# make test leaves this long test out and make flip-step runs it.
@pytest.mark.long
def test_flips_and_efficiencies_hold_at_a_ten_times_finer_step(tmp_path):
    step = max_step()
    usual = run_flip(tmp_path / "usual", step)
    fine = run_flip(tmp_path / "fine", step / 10)
    assert usual["flips_contact"] == fine["flips_contact"]
    assert usual["flips_separated"] == fine["flips_separated"]
    assert usual["flips"] == fine["flips"]
    assert usual["eta_contact"] == pytest.approx(fine["eta_contact"], abs=0.01)
    assert usual["eta_separated"] == pytest.approx(fine["eta_separated"], abs=0.01)
