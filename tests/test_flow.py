import os
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
sys.path.insert(0, FLOW)
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"


def timing_text():
    return (CASES / "flow_timing.log").read_text()


def test_timing_known_answer():
    values = run.parse_timing(timing_text())
    assert values["setup_slow"] == pytest.approx(383.6545, abs=1e-4)
    assert values["hold_fast"] == pytest.approx(0.11585, abs=1e-4)
    assert values["setup_fast"] == pytest.approx(386.6455, abs=1e-4)
    assert values["hold_slow"] == pytest.approx(0.33457, abs=1e-4)
    assert values["cells"] == 1811


def test_timing_missing_line_fails():
    text = "\n".join(line for line in timing_text().splitlines() if "hold_fast" not in line)
    with pytest.raises(run.FlowError, match="hold_fast"):
        run.parse_timing(text)


def test_timing_garbled_value_fails():
    text = timing_text().replace("timing hold_fast 0.11584694642585336", "timing hold_fast INF")
    with pytest.raises(run.FlowError):
        run.parse_timing(text)
    text = timing_text().replace("timing hold_fast 0.11584694642585336", "timing hold_fast 0.10 ns")
    with pytest.raises(run.FlowError, match="unparsed"):
        run.parse_timing(text)


def test_timing_repeated_line_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.parse_timing(timing_text() + "timing hold_fast 5.0\n")


def test_timing_empty_fails():
    with pytest.raises(run.FlowError):
        run.parse_timing("")


def test_annotation_open_outputs_pass():
    assert run.unannotated_drivers(timing_text()) == []


def test_annotation_listed_driver_fails_the_count():
    text = timing_text().replace("floating clkload3/Y\n", "")
    assert run.unannotated_drivers(text) == ["clkload3/Y"]
    text = timing_text().replace("Found 0 partially unannotated drivers.",
                                 "Found 1 partially unannotated drivers.\n _0412_/X")
    assert run.unannotated_drivers(text) == ["_0412_/X"]


def test_annotation_short_list_fails():
    text = timing_text().replace(" clkload4/Y\n", "")
    with pytest.raises(run.FlowError, match="lists 5"):
        run.unannotated_drivers(text)


def test_annotation_missing_fails():
    text = "\n".join(line for line in timing_text().splitlines() if not line.startswith("Found"))
    with pytest.raises(run.FlowError):
        run.unannotated_drivers(text)


def derates(late, early):
    return {"late_plain": 2.0, "late_derated": 2.0 * late, "early_plain": 0.5, "early_derated": 0.5 * early}


def test_derate_known_answer():
    assert run.derate_pct(run.parse_timing(timing_text())) == 5.0


def test_derate_takes_the_smaller_side():
    assert run.derate_pct(derates(1.05, 0.98)) == pytest.approx(2.0)
    assert run.derate_pct(derates(1.02, 0.95)) == pytest.approx(2.0)


def test_derate_missing_on_part_of_the_path_reads_short():
    assert run.derate_pct(derates(1.0495, 0.95)) == pytest.approx(4.95)


def test_derate_of_wrong_sign_reads_negative():
    assert run.derate_pct(derates(0.95, 1.05)) == pytest.approx(-5.0)


def test_derate_without_delay_fails():
    with pytest.raises(run.FlowError):
        run.derate_pct(derates(1.05, 0.95) | {"late_plain": 0.0})


def route_log():
    return (CASES / "flow_route.log").read_text()


def test_route_clean(tmp_path):
    assert run.route_violations(route_log(), tmp_path / "absent.rpt") == 0


def test_route_last_count_with_report(tmp_path):
    log = route_log().replace("Number of violations = 0.", "Number of violations = 2.")
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "flow_route_drc.rpt").read_text())
    assert run.route_violations(log, report) == 2


def test_route_count_disagreeing_with_report_fails(tmp_path):
    log = route_log().replace("Number of violations = 0.", "Number of violations = 3.")
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "flow_route_drc.rpt").read_text())
    with pytest.raises(run.FlowError, match="lists 2"):
        run.route_violations(log, report)
    with pytest.raises(run.FlowError, match="missing"):
        run.route_violations(log, tmp_path / "absent.rpt")


def test_route_report_without_count_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "flow_route_drc.rpt").read_text())
    with pytest.raises(run.FlowError, match="does not count"):
        run.route_violations(route_log(), report)


def test_route_unfinished_fails(tmp_path):
    log = route_log().replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(run.FlowError):
        run.route_violations(log, tmp_path / "absent.rpt")
    with pytest.raises(run.FlowError):
        run.route_violations("", tmp_path / "absent.rpt")


def test_script_without_flow_prints_nothing(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(FLOW, "run.py"), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
