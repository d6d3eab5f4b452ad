import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_slacks():
    assert figures.slacks(text("flow_sta_slow.log"), "slow") == (1.2345, 0.31)
    assert figures.slacks(text("flow_sta_fast.log"), "fast") == (6.78, -0.0904)


def test_worst_of_two_corners_in_both_orders():
    slow, fast = text("flow_sta_slow.log"), text("flow_sta_fast.log")
    assert figures.worst({"slow": slow, "fast": fast}) == (1.2345, -0.0904)
    assert figures.worst({"fast": fast, "slow": slow}) == (1.2345, -0.0904)
    # setup worst at fast and hold worst at slow, the other way round
    swapped_slow = slow.replace("max 1.2345", "max 7.5").replace("min 0.3100", "min -0.5")
    swapped_fast = fast.replace("max 6.7800", "max -2.25").replace("min -0.0904", "min 0.4")
    assert figures.worst({"slow": swapped_slow, "fast": swapped_fast}) == (-2.25, -0.5)
    assert figures.worst({"fast": swapped_fast, "slow": swapped_slow}) == (-2.25, -0.5)


def test_wrong_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.slacks(text("flow_sta_fast.log"), "slow")


def test_missing_slack_fails():
    garbled = text("flow_sta_slow.log").replace("worst slack min 0.3100", "worst slack min INF?")
    with pytest.raises(figures.ReportError):
        figures.slacks(garbled, "slow")
    with pytest.raises(figures.ReportError):
        figures.slacks("", "slow")


def test_repeated_slack_fails():
    twice = text("flow_sta_slow.log") + "worst slack max 9.0\n"
    with pytest.raises(figures.ReportError):
        figures.slacks(twice, "slow")


def test_power_in_microwatts():
    assert figures.power_uw(text("flow_sta_typ.log")) == pytest.approx(234.64, abs=0.01)


def test_power_garbled_or_unannotated_fails():
    with pytest.raises(figures.ReportError):
        figures.power_uw(text("flow_sta_typ.log").replace("Total ", "Totl "))
    with pytest.raises(figures.ReportError):
        figures.power_uw(text("flow_sta_typ.log").replace("2.3464e-04", "4.6928e-04"))
    with pytest.raises(figures.ReportError):
        figures.power_uw(text("flow_sta_typ.log").replace("unannotated     0", "unannotated    12"))


def test_route_last_count_and_report():
    log = text("flow_route.log")
    assert figures.route_violations(log, "") == 2
    assert figures.route_violations(log, text("flow_route_drc.rpt")) == 3
    clean = log.replace("= 2.", "= 0.")
    assert figures.route_violations(clean, "") == 0


def test_route_without_count_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n", "")


def test_main_prints_figures(capsys):
    args = ["--slow", str(CASES / "flow_sta_slow.log"), "--fast", str(CASES / "flow_sta_fast.log"),
            "--typ", str(CASES / "flow_sta_typ.log"), "--route-log", str(CASES / "flow_route.log"),
            "--drc", str(CASES / "flow_route_drc.rpt")]
    assert figures.main(args) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.2345" in out
    assert "hold_slack_ns = -0.0904" in out
    assert "route_violations = 3" in out
    assert "logic_power_uw = 234.64" in out


def test_main_missing_report_fails(tmp_path):
    args = ["--slow", str(CASES / "flow_sta_slow.log"), "--fast", str(tmp_path / "absent.log"),
            "--typ", str(CASES / "flow_sta_typ.log"), "--route-log", str(CASES / "flow_route.log"),
            "--drc", str(CASES / "flow_route_drc.rpt")]
    assert figures.main(args) == 1
