import pytest

import quiescent_post


def write(tmp_path, flip_until):
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    times = [index * 1e-6 for index in range(101)] + [200e-6, 1e-3]
    with open(tmp_path / "quiescent.txt", "w") as handle:
        for time in times:
            flip = 5.0 if 10e-6 <= time < flip_until else 0.0
            strobe = 5.0 if flip_until + 1e-6 <= time < flip_until + 2e-6 else 0.0
            handle.write(f"{time:.12e} 5.0 {time:.12e} {flip} {time:.12e} {strobe}\n")


def test_the_step_while_the_flip_holds(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, 20e-6)
    assert quiescent_post.main() == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(1000.0, abs=0.5)
    # a flip still held at the 800 us step reads that step
    write(tmp_path, 150e-6)
    assert quiescent_post.main() == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(800000.0, abs=1.0)


def test_a_fallback_start_or_a_missing_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, 20e-6)
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\nNote: Transient op started\n")
    assert quiescent_post.main() == 1
    write(tmp_path, 20e-6)
    (tmp_path / "quiescent.txt").unlink()
    assert quiescent_post.main() == 1
