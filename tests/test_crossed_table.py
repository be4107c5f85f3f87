import pytest

import crossed_table

CONFIG = """
include = "rows.toml"

[[corner]]
name = "ss_cold_typrc"
process = "ss"
vdd = 4.5
temp = 0
params = {vref = 1.2, vddl = 1.71}

[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 5.2
temp = 70
res = "high"
cap = "high"
params = {vref = 1.2, vddl = 1.89}
"""

ROWS = """
[[spec]]
name = "clamp_trip"
figure = "clamp.trip_v"
min = 5.25
max = 5.6
unit = "V"

[[spec]]
name = "clamp_hold"
figure = "clamp.hold_ua"
max = 5
unit = "uA"
samples = 8
"""


def output(corner, trip="5.412", status="met", code=0):
    return (
        f"clamp {corner}: trip_v={trip}, hold_ua=3.1\n"
        f"row clamp_trip, {status} on the schematic: {trip} V (at least 5.25, at most 5.6) at {corner}\n"
        "Not a sign-off. Schematic of supervisor; runs in build/crossed/clamp/spec\n"
        f"exit status {code}\n"
    )


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    (tmp_path / "rows.toml").write_text(ROWS)
    (tmp_path / "logs").mkdir()
    return tmp_path


def run_main(project):
    out = project / "crossed.md"
    code = crossed_table.main(["--benches", "clamp", "--corners", "ss_cold_typrc", "ff_hot_rc_high",
                               "--logs", str(project / "logs"), "--config", "crossed.toml",
                               "--root", str(project), "--out", str(out)])
    return code, out


def test_known_output_is_read():
    run = crossed_table.parse_run(output("ss_cold_typrc"), "clamp", "ss_cold_typrc")
    assert run.figures == {"trip_v": "5.412", "hold_ua": "3.1"}
    assert run.fault == ""
    row = run.rows["clamp_trip"]
    assert (row.status, row.value, row.limits) == ("met", "5.412 V", "at least 5.25, at most 5.6")


def test_table_marks_met_and_missed(project):
    (project / "logs" / "clamp_ss_cold_typrc.log").write_text(output("ss_cold_typrc"))
    (project / "logs" / "clamp_ff_hot_rc_high.log").write_text(output("ff_hot_rc_high", "5.71", "missed", 1))
    code, out = run_main(project)
    assert code == 2
    text = out.read_text()
    assert "| clamp | clamp_trip | at least 5.25, at most 5.6 | met 5.412 V | **missed** 5.71 V |" in text
    assert "| clamp | clamp_hold, nominal figure | at most 5, not judged | 3.1 uA | 3.1 uA |" in text
    assert "| ff_hot_rc_high | ff | 5.2 V | 70 C | res high, cap high | 1.89 V |" in text
    assert "| ss_cold_typrc | ss | 4.5 V | 0 C | typical | 1.71 V |" in text


def test_failed_run_is_no_pass(project):
    (project / "logs" / "clamp_ss_cold_typrc.log").write_text(output("ss_cold_typrc"))
    (project / "logs" / "clamp_ff_hot_rc_high.log").write_text(
        "clamp ff_hot_rc_high: ngspice stopped: timestep too small; see build/crossed/run.log\n"
        "row clamp_trip, not measured: ngspice stopped: timestep too small; see build/crossed/run.log\n"
        "Not a sign-off. Schematic of supervisor; runs in build/crossed/clamp/spec\n"
        "exit status 1\n")
    code, out = run_main(project)
    assert code == 2
    text = out.read_text()
    assert "**not measured**: ngspice stopped: timestep too small |" in text
    assert "**run failed**: ngspice stopped: timestep too small |" in text


def test_missing_output_fails(project):
    (project / "logs" / "clamp_ss_cold_typrc.log").write_text(output("ss_cold_typrc"))
    code, out = run_main(project)
    assert code == 1
    assert not out.exists()


@pytest.mark.parametrize("text", [
    output("ff_hot_rc_high").replace("exit status 0\n", ""),
    output("ff_hot_rc_high").replace("5.412 V (at least", "V (at least"),
    output("ff_hot_rc_high").replace("Schematic of supervisor", "Configured netlists"),
    output("ff_hot_rc_high", code=1),
    output("ff_hot_rc_high").replace(", hold_ua=3.1", ""),
    "",
])
def test_garbled_output_fails(project, text):
    (project / "logs" / "clamp_ss_cold_typrc.log").write_text(output("ss_cold_typrc"))
    (project / "logs" / "clamp_ff_hot_rc_high.log").write_text(text)
    code, out = run_main(project)
    assert code == 1
    assert not out.exists()
