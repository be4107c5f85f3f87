import pytest

import start_check

CLEAN = """Using KLU as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_start_through_gmin_stepping_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    start_check.check_log(log)


def test_the_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed\n"
                                 "Note: Starting source stepping\nWarning: source stepping failed\n"
                                 "Note: Transient op started\nNote: Transient op finished successfully"))
    with pytest.raises(ValueError):
        start_check.check_log(log)


def test_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(OSError):
        start_check.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        start_check.check_log(tmp_path / "run.log")
