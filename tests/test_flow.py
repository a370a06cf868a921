import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lna import flow
from lna.errors import MeasurementError

ROOT = Path(__file__).parent.parent

# the detailed router's report of lna_ctrl stopped after its first iteration
DRC_REPORT = """violation type: Short
\tsrcs: net:shift\\[3\\] net:net14
\tbbox = (15.8000, 22.8800) - (15.9400, 23.0200) on Layer met1
violation type: Short
\tsrcs: net:shift\\[3\\] net:net14
\tbbox = (15.7250, 22.8800) - (16.0150, 23.0200) on Layer met1
"""

STA_LOG = """Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
worst slack max 28.0651
worst slack min 0.7745
Startpoint: rst_n (input port clocked by sclk)
"""


def sta_log(setup, hold):
    return STA_LOG.replace("28.0651", setup).replace("0.7745", hold)


# routing

def test_drc_report_counts_violations():
    assert flow.route_violations(DRC_REPORT) == 2


def test_clean_drc_report_is_empty():
    assert flow.route_violations("") == 0
    assert flow.route_violations("\n") == 0


def test_drc_report_cut_short_fails():
    cut = DRC_REPORT.rsplit("\tbbox", 1)[0]
    with pytest.raises(MeasurementError, match="bbox"):
        flow.route_violations(cut)


def test_drc_report_garbled_line_fails():
    with pytest.raises(MeasurementError, match="line 4"):
        flow.route_violations(DRC_REPORT.replace("violation type: Short\n\tsrcs: net:shift\\[3\\] net:net14\n\tbbox = (15.7250", "viol@tion Short\n\tbbox = (15.7250"))


def test_drc_report_unreadable_bbox_fails():
    with pytest.raises(MeasurementError, match="bbox"):
        flow.route_violations(DRC_REPORT.replace("(15.8000, 22.8800)", "(15.8000 22.8800)"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# slack

def test_slacks_from_sta_log():
    assert flow.worst_slacks(STA_LOG) == {"setup": 28.0651, "hold": 0.7745}


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(sta_log("-1.2500", "-0.0420")) == {"setup": -1.25, "hold": -0.042}


@pytest.mark.parametrize("hold", ["INF", "-INF", "nan", "0.77a", ""])
def test_unreadable_slack_fails(hold):
    with pytest.raises(MeasurementError):
        flow.worst_slacks(sta_log("28.0651", hold))


def test_missing_hold_slack_fails():
    with pytest.raises(MeasurementError, match="min"):
        flow.worst_slacks(STA_LOG.replace("worst slack min 0.7745\n", ""))


def test_slack_given_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        flow.worst_slacks(STA_LOG + "worst slack max 27.0000\n")


def test_unannotated_drivers():
    assert flow.unannotated_drivers(STA_LOG) == ["clkload0/Y"]


def test_unannotated_list_cut_short_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        flow.unannotated_drivers(STA_LOG.replace("Found 1 unannotated", "Found 3 unannotated"))


def test_missing_annotation_count_fails():
    with pytest.raises(MeasurementError, match="partially"):
        flow.unannotated_drivers(STA_LOG.replace("Found 0 partially unannotated drivers.\n", ""))


# worst of the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_hold_at_fast(order):
    slacks = {corner: {"slow": 0.7745, "fast": 0.1033}[corner] for corner in order}
    assert flow.worst(slacks, order) == ("fast", 0.1033)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_at_slow(order):
    slacks = {corner: {"slow": 28.0651, "fast": 29.2674}[corner] for corner in order}
    assert flow.worst(slacks, order) == ("slow", 28.0651)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_negative_slack(order):
    slacks = {corner: {"slow": -0.2, "fast": 0.1}[corner] for corner in order}
    assert flow.worst(slacks, order) == ("slow", -0.2)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="fast"):
        flow.worst({"slow": 28.0651}, ("slow", "fast"))


# metrics of the flow

def test_metric_read():
    values = flow.metrics(json.dumps({"finish__timing__hold__ws": 0.100858, "detailedroute__route__drc_errors": 0}))
    assert flow.metric(values, "finish__timing__hold__ws") == 0.100858
    assert flow.metric(values, "detailedroute__route__drc_errors", integer=True) == 0


@pytest.mark.parametrize("value", ["0.1", None, True, float("nan"), float("inf")])
def test_metric_not_a_number_fails(value):
    with pytest.raises(MeasurementError):
        flow.metric({"finish__timing__hold__ws": value}, "finish__timing__hold__ws")


def test_metric_count_with_fraction_fails():
    with pytest.raises(MeasurementError, match="count"):
        flow.metric({"detailedroute__route__drc_errors": 2.5}, "detailedroute__route__drc_errors", integer=True)


def test_missing_metric_fails():
    with pytest.raises(MeasurementError, match="no finish__timing__setup__ws"):
        flow.metric({}, "finish__timing__setup__ws")


def test_garbled_metrics_fail():
    with pytest.raises(MeasurementError, match="JSON"):
        flow.metrics('{"finish__timing__setup__ws": 28.06')


# the script itself, before the flow starts

def run_script(folder, **changes):
    env = {**os.environ, **changes}
    env = {key: value for key, value in env.items() if value is not None}
    env.pop("SIGNOFF_DIR", None)
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "benches/flow.py", str(folder)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_without_flow_home_fails(tmp_path):
    done = run_script(tmp_path, FLOW_HOME=None)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "=" not in done.stdout


def test_work_tree_in_the_sources_fails():
    done = run_script(ROOT / "flow")
    assert done.returncode != 0
    assert "outside the sources" in done.stderr
