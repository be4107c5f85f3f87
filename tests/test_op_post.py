import op_post
import pytest


def test_a_converged_operating_point_counts_none():
    log = "Note: Starting dynamic gmin stepping\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    assert op_post.fallbacks(log) == 0


def test_each_fallback_is_counted():
    log = (
        "Warning: source stepping failed\nNote: Transient op started\n"
        "Doing analysis at TEMP = 27.000000\nNote: Transient op started\n"
    )
    assert op_post.fallbacks(log) == 2


@pytest.mark.parametrize("log", ["", "Error: incomplete or empty netlist\n"])
def test_a_log_without_an_analysis_fails(log):
    with pytest.raises(ValueError):
        op_post.fallbacks(log)
