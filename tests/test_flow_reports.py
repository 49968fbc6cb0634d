import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "sequencer_flow", Path(__file__).resolve().parent.parent / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

TIMING_LOG = """\
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
worst slack max 17.5827
worst slack min 0.1140
"""

POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.064078e-05 1.832049e-06 2.630228e-08 2.249913e-05  48.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.152521e-05 1.456793e-05 7.578070e-08 4.616892e-05 100.0%
                            68.3%        31.6%         0.2%
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_046_ net:net119
\tbbox = (102.6150, 31.4000) - (102.8200, 31.6000) on Layer Metal2
violation type: Metal2.a
\tsrcs: net:_090_
\tbbox = (93.5000, 57.8600) - (93.7000, 58.0600) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0199]   Number of violations = 2.
"""


def test_slack():
    assert flow.worst_slack_ns(TIMING_LOG, "max") == pytest.approx(17.5827)
    assert flow.worst_slack_ns(TIMING_LOG, "min") == pytest.approx(0.114)


@pytest.mark.parametrize("log", [
    "",
    "worst slack max 1.2\n",
    TIMING_LOG.replace("0.1140", "INF"),
    TIMING_LOG.replace("0.1140", "1e+30"),
    TIMING_LOG.replace("0.1140", "0.1.4"),
    TIMING_LOG + "worst slack min 0.2\n",
])
def test_slack_unread(log):
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(log, "min")


def test_power():
    assert flow.total_power_mw(POWER_REPORT) == pytest.approx(0.04616892)


@pytest.mark.parametrize("report", [
    "",
    POWER_REPORT.replace("(Watts)", ""),
    POWER_REPORT.replace("4.616892e-05", "-nan"),
    POWER_REPORT.replace("4.616892e-05", "0.000000e+00"),
    POWER_REPORT.replace("Total    ", "Totals   "),
])
def test_power_unread(report):
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(report)


def test_route_violations():
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, ""),
    (DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 3.")),
    ("", ROUTE_LOG),
])
def test_route_violations_unread(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_antennas():
    assert flow.antenna_violations(TIMING_LOG) == 0
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("worst slack max 1.0\n")


def test_bench():
    output = "conversions = 218\nfailures = 3\nunknown_outputs = 0\n"
    assert flow.bench_figures(output) == (3, 0)
    for broken in ("failures = 3\n", "failures = x\nunknown_outputs = 0\n", ""):
        with pytest.raises(flow.FlowError):
            flow.bench_figures(broken)


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
