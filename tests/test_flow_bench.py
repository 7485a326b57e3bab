# Tests of the flow bench's report readers
import pytest

from measure.flow_report import FlowReportError, corner_slack, layout_figures, lib_files, route_violations, run_time

SLACK = """[INFO ODB-0227] LEF file read
slack: corner = slow
slack: endpoints = 648
slack: setup_s = 2.428770e-10
slack: hold_s = 5.443800e-11
"""

LAYOUT = """[INFO ANT-0002] Found 0 net violations.
layout: drc_markers = 3
layout: antenna_nets = 1
layout: unrouted_nets = 2
layout: instances = 5349
layout: logic_cells = 2143
layout: cell_area_um2 = 271.392
layout: core_area_um2 = 619.708
layout: die_area_um2 = 841.870
"""

TIME = """\tCommand being timed: "make -f /opt/orfs/flow/Makefile"
\tUser time (seconds): 1265.92
\tSystem time (seconds): 54.99
\tPercent of CPU this job got: 215%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 10:12.81
\tMaximum resident set size (kbytes): 3778716
"""


def test_slack_in_ns_from_seconds():
    setup, hold = corner_slack(SLACK, "slow")
    assert setup == pytest.approx(0.242877)
    assert hold == pytest.approx(0.054438)


def test_negative_slack_keeps_its_sign():
    text = SLACK.replace("2.428770e-10", "-1.250000e-11").replace("5.443800e-11", "-3.000000e-12")
    setup, hold = corner_slack(text, "slow")
    assert setup == pytest.approx(-0.0125)
    assert hold == pytest.approx(-0.003)


def test_slack_of_another_corner_fails():
    with pytest.raises(FlowReportError, match="corner"):
        corner_slack(SLACK, "fast")


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("slack: hold_s = 5.443800e-11\n", ""),
    SLACK.replace("5.443800e-11", "nan"),
    SLACK.replace("2.428770e-10", "0.24x"),
    SLACK + "slack: setup_s = 1.0e-10\n",
    SLACK.replace("2.428770e-10", "1.000000e+30"),
    SLACK.replace("endpoints = 648", "endpoints = 0"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowReportError):
        corner_slack(text, "slow")


def test_route_violations_add_every_kind():
    figures = layout_figures(LAYOUT)
    assert route_violations(figures) == 6
    assert figures["logic_cells"] == 2143
    assert figures["cell_area_um2"] == pytest.approx(271.392)


def test_clean_layout_has_no_violations():
    text = LAYOUT.replace("= 3", "= 0").replace("= 1\n", "= 0\n").replace("= 2\n", "= 0\n")
    assert route_violations(layout_figures(text)) == 0


@pytest.mark.parametrize("text", [
    "",
    LAYOUT.replace("layout: antenna_nets = 1\n", ""),
    LAYOUT.replace("drc_markers = 3", "drc_markers = -3"),
    LAYOUT.replace("unrouted_nets = 2", "unrouted_nets = two"),
    LAYOUT.replace("logic_cells = 2143", "logic_cells = 0"),
    LAYOUT.replace("core_area_um2 = 619.708", "core_area_um2 = 100.0"),
])
def test_missing_or_garbled_layout_fails(text):
    with pytest.raises(FlowReportError):
        layout_figures(text)


def test_lib_files_of_a_corner():
    text = "SLOW_LIB_FILES: /lib/a_SS.lib.gz /lib/b_SS.lib\nFAST_LIB_FILES: /lib/a_FF.lib.gz\n"
    assert lib_files(text, "SLOW_LIB_FILES") == ["/lib/a_SS.lib.gz", "/lib/b_SS.lib"]
    for bad in ("", "SLOW_LIB_FILES: \n", "SLOW_LIB_FILES: /lib/a.lef\n"):
        with pytest.raises(FlowReportError):
            lib_files(bad, "SLOW_LIB_FILES")


def test_run_time_in_seconds():
    wall, cpu = run_time(TIME)
    assert wall == pytest.approx(612.81)
    assert cpu == pytest.approx(1320.91)
    wall, _ = run_time(TIME.replace("10:12.81", "1:02:03"))
    assert wall == pytest.approx(3723)


@pytest.mark.parametrize("text", ["", TIME.replace("10:12.81", "soon"), TIME.replace("\tUser time (seconds): 1265.92\n", "")])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(FlowReportError):
        run_time(text)
