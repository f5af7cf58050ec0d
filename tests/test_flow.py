import importlib.util
import shutil

import pytest

from fukal.corners import ROOT

CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def flow_folders(tmp_path, route_log="flow_route.log", drc=None, corners="flow_corner_slack.rpt",
                 finish="flow_finish.rpt", antennas=True):
    """Report and log folders laid out as the flow writes them, from the typed cases."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    if drc is None:
        (reports / "5_route_drc.rpt").write_text("")
    elif drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if antennas:
        (reports / "drt_antennas.log").write_text("")
    if corners:
        shutil.copy(CASES / corners, reports / "6_corner_slack.rpt")
    if finish:
        shutil.copy(CASES / finish, reports / "6_finish.rpt")
    return reports, logs


# known answers

def test_clean_run(tmp_path):
    assert bench.judge(*flow_folders(tmp_path)) == (0, 0.5838, 0.0866)


def test_violations_add_drc_and_antenna(tmp_path):
    folders = flow_folders(tmp_path, route_log="flow_route_violations.log", drc="flow_route_drc.rpt")
    assert bench.judge(*folders)[0] == 3 + 2


def test_last_router_pass_counts():
    log = (CASES / "flow_route.log").read_text()
    assert bench.route_violations(log, "") == 0
    assert bench.antenna_violations(log) == 0


# worst of the two corners, in both orders

def test_worst_corner_slow_setup_fast_hold():
    slacks = bench.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks == {"slow": (0.5838, 0.2527), "fast": (2.7051, 0.0866)}


def test_worst_corner_fast_setup_slow_hold(tmp_path):
    folders = flow_folders(tmp_path, corners="flow_corner_slack_swapped.rpt",
                           finish="flow_finish_swapped.rpt")
    assert bench.judge(*folders) == (0, -0.1240, -0.0620)


def test_line_order_does_not_matter():
    text = (CASES / "flow_corner_slack.rpt").read_text()
    reversed_text = "\n".join(reversed(text.splitlines()))
    assert bench.corner_slacks(reversed_text) == bench.corner_slacks(text)


def test_final_summary_reads_hold_section_only():
    assert bench.final_summary((CASES / "flow_finish.rpt").read_text()) == (0.58, 0.09)
    assert bench.final_summary((CASES / "flow_finish_swapped.rpt").read_text()) == (-0.12, -0.06)


# missing or garbled input fails

@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt", "flow_corner_slack_one_corner.rpt",
                                  "flow_corner_slack_unconstrained.rpt"])
def test_bad_corner_report(name):
    with pytest.raises(bench.FlowError):
        bench.corner_slacks((CASES / name).read_text())


def test_corner_reported_twice():
    text = (CASES / "flow_corner_slack.rpt").read_text()
    with pytest.raises(bench.FlowError):
        bench.corner_slacks(text + "corner fast setup 3.0000 hold 0.5000\n")


@pytest.mark.parametrize("missing", ["corners", "finish", "drc", "antennas"])
def test_missing_report(tmp_path, missing):
    options = {"corners": {"corners": None}, "finish": {"finish": None}, "drc": {"drc": False},
               "antennas": {"antennas": False}}[missing]
    with pytest.raises(bench.FlowError):
        bench.judge(*flow_folders(tmp_path, **options))


def test_missing_route_log(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(bench.FlowError):
        bench.judge(reports, logs)


def test_route_log_without_counts():
    with pytest.raises(bench.FlowError):
        bench.route_violations("[INFO DRT-0194] Start detail routing.\n", "")
    with pytest.raises(bench.FlowError):
        bench.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_report_and_log_disagree():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(bench.FlowError):
        bench.route_violations(log, (CASES / "flow_route_drc.rpt").read_text())


def test_final_report_without_section():
    text = (CASES / "flow_finish.rpt").read_text().replace("finish report_worst_slack", "finish report_wns")
    with pytest.raises(bench.FlowError):
        bench.final_summary(text)
    text = (CASES / "flow_finish.rpt").read_text().replace("-path_delay min", "-path_delay mid")
    with pytest.raises(bench.FlowError):
        bench.final_summary(text)


def test_corner_report_disagrees_with_final_report(tmp_path):
    folders = flow_folders(tmp_path, corners="flow_corner_slack_swapped.rpt", finish="flow_finish.rpt")
    with pytest.raises(bench.FlowError):
        bench.judge(*folders)


def test_garbled_last_router_count():
    log = (CASES / "flow_route.log").read_text() + "[INFO DRT-0199]   Number of violations = O.\n"
    with pytest.raises(bench.FlowError):
        bench.route_violations(log, "")
    log = (CASES / "flow_route.log").read_text() + "[INFO ANT-0002] Found no net violations.\n"
    with pytest.raises(bench.FlowError):
        bench.antenna_violations(log)


def test_garbled_drc_report():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(bench.FlowError):
        bench.route_violations(log, "Short on met1 at (129.42, 28.655)\n")


def test_garbled_final_slack():
    text = (CASES / "flow_finish.rpt").read_text().replace("0.09   slack (MET)", "0.O9   slack (MET)")
    with pytest.raises(bench.FlowError):
        bench.final_summary(text)
    text = (CASES / "flow_finish.rpt").read_text().replace("worst slack max 0.58", "worst slack max n/a")
    with pytest.raises(bench.FlowError):
        bench.final_summary(text)
