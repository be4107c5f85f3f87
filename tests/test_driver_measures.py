import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "driver.sp"
BLOCKS = ("* hardened latches", "* no strobe while lane r", "* end sense: the contact flip")
FIGURES = ("flip_set_write_ns", "flip_set_pulse_ns", "flip_set_ratio", "flip_clear_write_ns",
           "flip_clear_pulse_ns", "flip_clear_ratio", "flip_droop", "side_write_ns", "side_pulse_ns",
           "side_ratio", "ended_write_ns", "ended_pulse_ns", "ended_ratio", "float_write_ns",
           "float_pulse_ns", "float_ratio", "side_tau_ns", "ended_tau_ns", "float_tau_ns", "hardening_tau_ns",
           "strobes_reset", "ended_contact", "ended_separated")


def bench_blocks():
    """The driver bench's own measurement blocks, each from its label to the next blank line."""
    lines = BENCH.read_text().splitlines()
    found = []
    for label in BLOCKS:
        starts = [i for i, line in enumerate(lines) if line.startswith(label)]
        if len(starts) != 1:
            pytest.fail(f"{BENCH} has {len(starts)} blocks labelled {label!r}")
        end = starts[0]
        while end < len(lines) and lines[end].strip():
            end += 1
        found.append("\n".join(lines[starts[0]:end]))
    return "\n".join(found)


def pwl(*points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def pulse(t0, width, high=5.0, edge=1e-9):
    """A pulse whose half-level crossings are exactly t0 and t0 + width."""
    return [(0, 0), (t0 - edge / 2, 0), (t0 + edge / 2, high),
            (t0 + width - edge / 2, high), (t0 + width + edge / 2, 0)]


def step(t0, low=0.0, high=5.0, edge=1e-9):
    return [(0, low), (t0 - edge / 2, low), (t0 + edge / 2, high)]


def fall(t0, high=5.0, low=0.0, edge=1e-9):
    return [(0, high), (t0 - edge / 2, high), (t0 + edge / 2, low)]


def signals(taus=(1.2e-6, 1.6e-6, 1.4e-6), strobe_r_at=768e-6, ended_dip=False, strobe_c_falls=True):
    """Known waveforms at the bench's node names. Every crossing below is at the half level."""
    flip_q = [(0, 0), (300.5025e-6, 0), (300.5035e-6, 5.0), (301e-6, 5.0), (312.49e-6, 4.7),
              (312.5015e-6, 4.7), (312.5025e-6, 0)]
    # qb falls from boot (9.5 v) to sw_s (5 v) and crosses their middle 20 ns after setp rises
    qb = [(0, 9.5), (300.61e-6, 9.5), (300.63e-6, 7.25), (300.65e-6, 5.0)]
    ended_c = [(0, 0), (312.6e-6, 0), (312.601e-6, 5.0), (313.6e-6, 5.0), (313.601e-6, 0)]
    if ended_dip:
        ended_c[3:3] = [(313e-6, 5.0), (313.001e-6, 1.0), (313.01e-6, 1.0), (313.011e-6, 5.0)]
    strobe_c = pulse(313.1e-6, 0.4e-6) if strobe_c_falls else step(313.1e-6)
    # the h nodes cross 0.632 vdd one time constant after hs
    return {
        "xdrv_c.go": pulse(300.5e-6, 20e-9),
        "xdrv_c.flip_q": flip_q,
        "dn_c": pulse(312.5e-6, 10e-9),
        "xdrv_s.side_s": pulse(300.6e-6, 15e-9),
        "xdrv_s.side_x": step(300.604e-6),
        "xdrv_c.win": pulse(312.7e-6, 150e-9),
        "xdrv_c.ended_x": step(312.706e-6),
        "xdrv_c.setp": pulse(300.61e-6, 250e-9),
        "xdrv_c.qb": qb,
        "boot_c": [(0, 9.5)],
        "sws_c": [(0, 5.0)],
        "hs": step(50e-6),
        **{node: [(0, 0), (50e-6, 0), (50e-6 + tau, 0.632 * 5.0), (50e-6 + 2 * tau, 5.0)]
           for node, tau in zip(("hside", "hended", "hfloat"), taus)},
        "strobe_r": pulse(301.8e-6, 0.3e-6) + [(p[0] + strobe_r_at - 301.8e-6, p[1]) for p in pulse(301.8e-6, 0.3e-6)[1:]]
        if strobe_r_at else pulse(301.8e-6, 0.3e-6),
        "xdrv_c.twin": pulse(312.65e-6, 10e-6),
        "strobe_c": strobe_c,
        "ended_c": ended_c,
        "flip_s": pulse(300.5e-6, 1.0e-6),
        "strobe_s": pulse(302.1e-6, 0.4e-6),
        "ended_s": [(0, 0), (303e-6, 0), (303.001e-6, 5.0)],
    }


def run_blocks(tmp_path, **options):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    nodes = signals(**options)
    lanes = {}
    top = []
    for name, points in nodes.items():
        if "." in name:
            lane, node = name.split(".")
            lanes.setdefault(lane, []).append(f"v{node} {node} 0 {pwl(*points)}")
        else:
            top.append(f"v{name} {name} 0 {pwl(*points)}")
    deck = ["driver bench measures on known waveforms"]
    for lane, sources in lanes.items():
        deck += [f".subckt probe_{lane}"] + sources + [f".ends probe_{lane}", f"{lane} probe_{lane}"]
    deck += top
    deck += [".csparam vdd=5.0", ".control", "tran 10n 800u", "let n = length(time)",
             "let t_edge = time[1,n-1]", bench_blocks()]
    deck += [f'echo "{name} = $&{name}"' for name in FIGURES]
    deck += [".endc", ".end", ""]
    (tmp_path / "measures.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "measures.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    values = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", result.stdout))
    return {name: float(value) for name, value in values.items()}


def test_write_times_and_pulses(tmp_path):
    got = run_blocks(tmp_path)
    assert got["flip_set_write_ns"] == pytest.approx(3.0, abs=0.05)
    assert got["flip_set_pulse_ns"] == pytest.approx(20.0, abs=0.05)
    assert got["flip_set_ratio"] == pytest.approx(0.15, abs=0.005)
    assert got["flip_clear_write_ns"] == pytest.approx(2.0, abs=0.05)
    assert got["flip_clear_pulse_ns"] == pytest.approx(10.0, abs=0.05)
    assert got["flip_clear_ratio"] == pytest.approx(0.2, abs=0.005)
    assert got["flip_droop"] == pytest.approx(0.3, abs=0.005)
    assert got["side_write_ns"] == pytest.approx(4.0, abs=0.05)
    assert got["side_pulse_ns"] == pytest.approx(15.0, abs=0.05)
    assert got["ended_write_ns"] == pytest.approx(6.0, abs=0.05)
    assert got["ended_pulse_ns"] == pytest.approx(150.0, abs=0.05)
    assert got["ended_ratio"] == pytest.approx(0.04, abs=0.001)
    assert got["float_write_ns"] == pytest.approx(20.0, abs=0.05)
    assert got["float_pulse_ns"] == pytest.approx(250.0, abs=0.05)
    assert got["float_ratio"] == pytest.approx(0.08, abs=0.001)


@pytest.mark.parametrize("taus", [(0.6e-6, 1.6e-6, 1.4e-6), (1.6e-6, 0.6e-6, 1.4e-6), (1.6e-6, 1.4e-6, 0.6e-6)])
def test_hardening_tau_is_the_shortest(tmp_path, taus):
    got = run_blocks(tmp_path, taus=taus)
    assert got["side_tau_ns"] == pytest.approx(taus[0] * 1e9, rel=0.01)
    assert got["ended_tau_ns"] == pytest.approx(taus[1] * 1e9, rel=0.01)
    assert got["float_tau_ns"] == pytest.approx(taus[2] * 1e9, rel=0.01)
    assert got["hardening_tau_ns"] == pytest.approx(600.0, rel=0.01)


@pytest.mark.parametrize("strobe_r_at, count", [(768e-6, 1), (790e-6, 0), (None, 0)])
def test_strobes_counted_only_while_reset(tmp_path, strobe_r_at, count):
    assert run_blocks(tmp_path, strobe_r_at=strobe_r_at)["strobes_reset"] == count


def test_ended_held_between_window_and_strobe(tmp_path):
    got = run_blocks(tmp_path)
    assert got["ended_contact"] == pytest.approx(5.0, abs=0.01)
    assert got["ended_separated"] == pytest.approx(0.0, abs=0.01)
    assert run_blocks(tmp_path, ended_dip=True)["ended_contact"] == pytest.approx(1.0, abs=0.01)


def test_ended_without_a_strobe_gives_no_figure(tmp_path):
    got = run_blocks(tmp_path, strobe_c_falls=False)
    assert "ended_contact" not in got
    assert got["ended_separated"] == pytest.approx(0.0, abs=0.01)


def test_ended_without_the_separated_strobe_gives_no_figure(tmp_path, monkeypatch):
    original = signals

    def no_strobe(**options):
        nodes = original(**options)
        del nodes["strobe_s"]
        return nodes

    monkeypatch.setattr(__import__(__name__), "signals", no_strobe)
    got = run_blocks(tmp_path)
    assert "ended_separated" not in got
    assert got["ended_contact"] == pytest.approx(5.0, abs=0.01)


def test_missing_write_pulse_gives_no_ratio(tmp_path, monkeypatch):
    original = signals

    def no_go(**options):
        nodes = original(**options)
        nodes["xdrv_c.go"] = [(0, 0)]
        return nodes

    monkeypatch.setattr(__import__(__name__), "signals", no_go)
    got = run_blocks(tmp_path)
    assert "flip_set_ratio" not in got
    assert "side_ratio" in got
