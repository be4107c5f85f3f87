import pytest

import quiescent_post


def write(tmp_path, flip_until, code_a=28, code_b=25, change_at=None, last_bit=None):
    """A run whose flip ends at flip_until with a strobe 1 us later; code a takes code_a + 8 at
    change_at, and last_bit puts code bit a0 at that voltage in the final sample."""
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    times = [index * 2e-6 for index in range(201)] + [1e-3]
    with open(tmp_path / "quiescent.txt", "w") as handle:
        for number, time in enumerate(times):
            flip = 5.0 if 10e-6 <= time < flip_until else 0.0
            strobe = 5.0 if flip_until + 1e-6 <= time < flip_until + 3e-6 else 0.0
            a = code_a + 8 if change_at is not None and time >= change_at else code_a
            bits = [1.8 * ((a >> bit) & 1) for bit in range(6)] + [1.8 * ((code_b >> bit) & 1) for bit in range(6)]
            if last_bit is not None and number == len(times) - 1:
                bits[0] = last_bit
            values = [5.0, flip, strobe, 1.8] + bits
            handle.write(" ".join(f"{time:.12e} {value}" for value in values) + "\n")


def test_the_step_while_the_flip_holds(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, 20e-6)
    assert quiescent_post.main() == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(2000.0, abs=0.5)
    # a flip still held at the 400 us to 1 ms step reads that step
    write(tmp_path, 500e-6)
    assert quiescent_post.main() == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(600000.0, abs=1.0)


def test_a_code_change_needs_its_strobe(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # 200 us after the strobe at 21 us: no cause
    write(tmp_path, 20e-6, change_at=200e-6)
    assert quiescent_post.main() == 1
    # 9 us after a strobe at 191 us: answered
    write(tmp_path, 190e-6, change_at=200e-6)
    assert quiescent_post.main() == 0
    # before the reset has settled, a change is not judged
    write(tmp_path, 20e-6, change_at=50e-6)
    assert quiescent_post.main() == 0


def test_a_bit_between_the_rails_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, 20e-6, code_a=28, last_bit=1.1)
    assert quiescent_post.main() == 1
    write(tmp_path, 20e-6, code_a=28, last_bit=0.2)
    assert quiescent_post.main() == 0
    write(tmp_path, 20e-6, code_a=29, last_bit=1.6)
    assert quiescent_post.main() == 0


def test_a_fallback_start_or_a_missing_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, 20e-6)
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\nNote: Transient op started\n")
    assert quiescent_post.main() == 1
    write(tmp_path, 20e-6)
    (tmp_path / "quiescent.txt").unlink()
    assert quiescent_post.main() == 1
    # a garbled line fails
    write(tmp_path, 20e-6)
    with open(tmp_path / "quiescent.txt", "a") as handle:
        handle.write("1.0e-3 5.0 garbled\n")
    assert quiescent_post.main() == 1
