# ----------------------------------------------------------------------------
# test_ctrl_flow.py    Slack and route figures of the controller's flow
# ----------------------------------------------------------------------------

import pytest

from loupe import ctrl_flow
from loupe.ctrl_flow import FlowError, read_timing, read_violations


def text(cases, name):
    return (cases / name).read_text()


def swap_corners(report):
    return report.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# --- Timing, known answers -----------------------------------------------------------

def test_worst_setup_and_hold(cases):
    timing = read_timing(text(cases, "ctrl_timing.log"))
    assert timing.setup_slack_ns == pytest.approx(396.980, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.197, abs=1e-6)


def test_worst_at_each_corner(cases):
    timing = read_timing(text(cases, "ctrl_timing.log"))
    assert timing.worst("max", "slow") == pytest.approx(396.980, abs=1e-6)
    assert timing.worst("min", "slow") == pytest.approx(0.317, abs=1e-6)
    assert timing.worst("max", "fast") == pytest.approx(398.732, abs=1e-6)
    assert timing.worst("min", "fast") == pytest.approx(0.197, abs=1e-6)


def test_paths_keep_their_group_and_endpoint(cases):
    paths = read_timing(text(cases, "ctrl_timing.log")).paths
    assert len(paths) == 8
    hold = min((path for path in paths if path.delay == "min"), key=lambda path: path.slack_ns)
    assert (hold.corner, hold.group, hold.endpoint) == ("fast", "clk", "hit_pipe[1]$_DFF_PN0_")


def test_violated_slack_stays_negative(cases):
    timing = read_timing(text(cases, "ctrl_timing_violated.log"))
    assert timing.setup_slack_ns == pytest.approx(-1.250, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(-0.042, abs=1e-6)


# --- Timing, worst of two corners in both orders ---------------------------------------

def test_worst_with_corners_swapped(cases):
    timing = read_timing(swap_corners(text(cases, "ctrl_timing.log")))
    assert timing.setup_slack_ns == pytest.approx(396.980, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.197, abs=1e-6)
    assert timing.worst("max", "fast") == pytest.approx(396.980, abs=1e-6)
    assert timing.worst("min", "slow") == pytest.approx(0.197, abs=1e-6)


def test_violations_with_corners_swapped(cases):
    timing = read_timing(swap_corners(text(cases, "ctrl_timing_violated.log")))
    assert timing.setup_slack_ns == pytest.approx(-1.250, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(-0.042, abs=1e-6)
    assert timing.worst("max", "slow") == pytest.approx(-1.250, abs=1e-6)
    assert timing.worst("min", "fast") == pytest.approx(-0.042, abs=1e-6)


def test_section_order_does_not_matter(cases):
    report = text(cases, "ctrl_timing.log")
    head, fast = report.split("=== fast max")
    preamble, slow = head.split("=== slow max")
    fast, tail = fast.split("=== all")
    reordered = preamble + "=== fast max" + fast + "=== slow max" + slow + "=== all" + tail
    timing = read_timing(reordered)
    assert timing.setup_slack_ns == pytest.approx(396.980, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.197, abs=1e-6)


# --- Timing, broken reports ------------------------------------------------------------

@pytest.mark.parametrize("name", ["ctrl_timing_truncated.log", "ctrl_timing_garbled.log"])
def test_broken_timing_report_fails(cases, name):
    with pytest.raises(FlowError):
        read_timing(text(cases, name))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        read_timing("")


@pytest.mark.parametrize("old, new", [
    ("=== fast min", "=== fast minimum"),                                 # section missing
    ("worst slack min 0.197", "worst slack min 0.087"),                   # disagrees with paths
    ("worst slack max 396.980\n", ""),                                    # worst missing
    ("          396.980   slack (MET)", "         -396.980   slack (MET)"),  # sign against status
    ("Corner: fast\n\n   Delay", "Corner: slow\n\n   Delay"),             # path of another corner
    ("Path Type: min", "Path Type: max"),                                 # path of another type
    ("Path Group: asynchronous\n", ""),                                   # field missing
])
def test_inconsistent_timing_report_fails(cases, old, new):
    report = text(cases, "ctrl_timing.log")
    assert old in report
    with pytest.raises(FlowError):
        read_timing(report.replace(old, new, 1))


def test_section_without_paths_fails(cases):
    report = text(cases, "ctrl_timing.log")
    start = report.index("=== fast min")
    stop = report.index("=== all")
    with pytest.raises(FlowError):
        read_timing(report[:start] + "=== fast min\nNo paths found.\n\n" + report[stop:])


def test_repeated_section_fails(cases):
    report = text(cases, "ctrl_timing.log")
    with pytest.raises(FlowError):
        read_timing(report.replace("=== fast max", "=== slow max"))


# --- Route violations -----------------------------------------------------------------

def test_route_violations_counted(cases):
    assert read_violations(text(cases, "ctrl_route_drc.rpt"), text(cases, "ctrl_route.log")) == 3


def test_clean_route(cases):
    assert read_violations(text(cases, "ctrl_route_drc_empty.rpt"),
                           text(cases, "ctrl_route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("ctrl_route_drc_truncated.rpt", "ctrl_route.log"),
    ("ctrl_route_drc_garbled.rpt", "ctrl_route.log"),
    ("ctrl_route_drc_empty.rpt", "ctrl_route.log"),
    ("ctrl_route_drc.rpt", "ctrl_route_clean.log"),
    ("ctrl_route_drc.rpt", "ctrl_route_unfinished.log"),
    ("ctrl_route_drc_empty.rpt", "ctrl_route_drc_empty.rpt"),
])
def test_broken_route_report_fails(cases, report, log):
    with pytest.raises(FlowError):
        read_violations(text(cases, report), text(cases, log))


# --- Missing files ----------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        ctrl_flow.read_file(tmp_path / "5_route_drc.rpt")


def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError):
        ctrl_flow.run(["false"], tmp_path / "step.log")


def test_flow_refuses_its_own_home(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        ctrl_flow.run_flow(tmp_path / "work")


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        ctrl_flow.run_flow(tmp_path / "work")
