"""Flow report reading on known reports."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from amacorrelator import flow

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = (CASES / "corner_slow.rpt").read_text()
FAST = (CASES / "corner_fast.rpt").read_text()
METRICS = json.loads((CASES / "route_metrics.json").read_text())
DRC_THREE = (CASES / "route_drc_three.rpt").read_text()


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def metrics(count):
    return json.dumps(dict(METRICS, detailedroute__route__drc_errors=count))


def folder_of(tmp_path, slow, fast, count=0, drc=""):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "7_corner_slow.rpt").write_text(slow)
    (reports / "7_corner_fast.rpt").write_text(fast)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(metrics(count))
    return tmp_path


def test_corner_reports_read_as_written():
    assert flow.corner_slacks(SLOW, "slow") == (4.3588, 0.2739)
    assert flow.corner_slacks(FAST, "fast") == (4.7402, 0.1152)


@pytest.mark.parametrize("slow_slacks, fast_slacks", [
    ((2.5, 0.9), (7.5, 0.3)),
    ((7.5, 0.3), (2.5, 0.9)),
])
def test_worse_corner_picked_in_both_orders(tmp_path, slow_slacks, fast_slacks):
    folder = folder_of(tmp_path, with_slacks(SLOW, *slow_slacks), with_slacks(FAST, *fast_slacks))
    found = flow.figures(folder)
    assert found["setup_slack_ns"] == 2.5
    assert found["hold_slack_ns"] == 0.3
    assert found["route_violations"] == 0


def test_negative_slack_stays_negative(tmp_path):
    folder = folder_of(tmp_path, with_slacks(SLOW, "-1.2500", "0.2739"), with_slacks(FAST, "4.7402", "-0.0300"))
    found = flow.figures(folder)
    assert found["setup_slack_ns"] == -1.25
    assert found["hold_slack_ns"] == -0.03


def test_route_violations_counted():
    assert flow.route_violations(metrics(3), DRC_THREE) == 3
    assert flow.route_violations(metrics(0), "") == 0


@pytest.mark.parametrize("metric_text, drc", [
    (metrics(0), DRC_THREE),
    (metrics(5), DRC_THREE),
    (metrics(3), DRC_THREE + "violation count unknown\n"),
    (json.dumps({"detailedroute__route__net": 110}), ""),
    (metrics("3"), DRC_THREE),
    ("{\"detailedroute__route__drc_errors\": ", ""),
])
def test_route_report_that_disagrees_or_is_garbled_fails(metric_text, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metric_text, drc)


@pytest.mark.parametrize("text", [
    SLOW.replace("worst slack max 4.3588", "worst slack max 4.35.88"),
    SLOW.replace("worst slack max 4.3588", "worst slack max"),
    SLOW.replace("worst slack max 4.3588\n", ""),
    SLOW.replace("worst slack min 0.2739\n", ""),
    SLOW.replace("worst slack max 4.3588", "worst slack max INF"),
    SLOW.replace("worst slack max 4.3588", "worst slack max 1e+30"),
    SLOW + "worst slack max 9.0000\n",
    SLOW.replace("corner slow", "corner fast"),
    SLOW.replace("_slow_1p08V_125C", "_typ_1p20V_25C"),
    "",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


def test_missing_report_fails(tmp_path):
    folder = folder_of(tmp_path, SLOW, FAST)
    (folder / "reports" / flow.STAGE / "7_corner_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(folder)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": 1.0})


def test_failed_flow_fails(tmp_path):
    script = tmp_path / "run.sh"
    script.write_text("echo 'flow: stopping in global routing'\nexit 3\n")
    with pytest.raises(flow.FlowError, match="exit code 3"):
        flow.run_flow(script, tmp_path)


def test_bench_exits_non_zero_without_a_flow(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amacorrelator.flow", "--folder", str(tmp_path)],
                            capture_output=True, text=True, cwd=flow.ROOT)
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert "slack_ns =" not in result.stdout


def test_named_asynchronous_inputs_pass_check_setup():
    print("reading the known untimed ports and synchroniser endpoints")
    flow.check_setup(SLOW, "slow")
    assert "recal_sync[0]" in SLOW and "4 input ports missing" in SLOW


@pytest.mark.parametrize("old, new", [
    ("  vcc_sync[0]$_DFF_PN0_/D", "  code[3]$_DFFE_PN0P_/D"),
    ("  vcc_sync[0]$_DFF_PN0_/D", "  vcc_sync[1]$_DFF_PN0_/D"),
    ("  vddd_good", "  cmp"),
    ("There are 2 unconstrained endpoints.", "There are 3 unconstrained endpoints."),
    ("There are 2 unconstrained endpoints.", "There are some unconstrained endpoints."),
])
def test_unnamed_untimed_input_or_endpoint_fails(old, new):
    print(f"changing {old.strip()!r} to {new.strip()!r}")
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(SLOW.replace(old, new), "slow")
