import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from report import ReportError, antenna_violations, drc_items, figures, main, route_violations, worst_slack

CASES = ROOT / "tests" / "cases" / "flow_report"


def case(name):
    return CASES / name


def text(name):
    return case(name).read_text()


# worst slack of one corner
def test_slack_read_with_sign():
    assert worst_slack(text("timing_a.log"), "max") == pytest.approx(78.9689)
    assert worst_slack(text("timing_a.log"), "min") == pytest.approx(0.4712)
    assert worst_slack(text("timing_b.log"), "min") == pytest.approx(-0.1983)


@pytest.mark.parametrize("name", ["timing_unconstrained.log", "timing_stopped.log", "timing_garbled.log",
                                  "timing_twice.log"])
def test_slack_unreadable_fails(name):
    with pytest.raises(ReportError):
        worst_slack(text(name), "max")


# worst over corners, both orders
@pytest.mark.parametrize("slow, fast", [("timing_a.log", "timing_b.log"), ("timing_b.log", "timing_a.log")])
def test_worst_over_corners(slow, fast):
    result = figures({"slow": case(slow), "fast": case(fast)}, case("route_clean.log"), case("drc_clean.lyrdb"))
    assert result["setup_slack_ns"] == pytest.approx(78.9689)
    assert result["hold_slack_ns"] == pytest.approx(-0.1983)
    assert result["setup_corner"] == ("slow" if slow == "timing_a.log" else "fast")
    assert result["hold_corner"] == ("fast" if slow == "timing_a.log" else "slow")


# routing
def test_route_takes_last_iteration():
    assert route_violations(text("route_clean.log")) == 0
    assert route_violations(text("route_left.log")) == 3


def test_antenna_takes_last_check_and_counts_nets():
    assert antenna_violations(text("route_clean.log")) == 0
    assert antenna_violations(text("route_left.log")) == 5


@pytest.mark.parametrize("name", ["route_unfinished.log", "timing_a.log"])
def test_route_unfinished_fails(name):
    with pytest.raises(ReportError):
        route_violations(text(name))


def test_antenna_missing_fails():
    with pytest.raises(ReportError):
        antenna_violations(text("route_no_antenna.log"))


# drc
def test_drc_counts_multiplicity():
    assert drc_items(text("drc_clean.lyrdb")) == 0
    assert drc_items(text("drc_markers.lyrdb")) == 4


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_items.lyrdb", "route_clean.log"])
def test_drc_unreadable_fails(name):
    with pytest.raises(ReportError):
        drc_items(text(name))


# whole command
def test_main_prints_figures(capsys):
    status = main(["--timing", f"slow={case('timing_b.log')}", "--timing", f"fast={case('timing_a.log')}",
                   "--route-log", str(case("route_left.log")), "--drc", str(case("drc_markers.lyrdb"))])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 78.9689" in lines
    assert "hold_slack_ns = -0.1983" in lines
    assert "violations = 12" in lines


@pytest.mark.parametrize("first, second", [
    (("slow", "missing.log"), ("fast", "timing_a.log")),
    (("slow", "timing_a.log"), ("slow", "timing_b.log")),
    (("slow", "timing_a.log"), ("fast", "timing_stopped.log")),
])
def test_main_fails_on_missing_or_repeated_corner(first, second, capsys):
    arguments = []
    for corner, name in (first, second):
        arguments += ["--timing", f"{corner}={case(name)}"]
    status = main(arguments + ["--route-log", str(case("route_clean.log")), "--drc", str(case("drc_clean.lyrdb"))])
    assert status != 0
    assert "slack" not in capsys.readouterr().out


def test_main_fails_on_missing_drc(capsys):
    status = main(["--timing", f"slow={case('timing_a.log')}", "--route-log", str(case("route_clean.log")),
                   "--drc", str(case("missing.lyrdb"))])
    assert status != 0
    assert capsys.readouterr().out == ""
