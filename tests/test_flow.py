"""The report parsing of flow/flow.py, on the reports in tests/cases/flow/."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

_spec = importlib.util.spec_from_file_location("deser_flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return flow.read(CASES / name)


def test_slacks_of_a_known_report():
    text = case("sta_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.7824)
    assert flow.worst_slack(text, "min") == pytest.approx(0.2793)


def test_routing_drc_antenna_and_klayout_counts_of_known_reports():
    assert flow.route_drc_count(case("route_drc_clean.rpt"), case("route.log")) == 0
    assert flow.route_drc_count(case("route_drc_two.rpt"), case("route_two.log")) == 2
    assert flow.antenna_count(case("route.log")) == 3        # the last check: 1 net, 3 pins
    assert flow.antenna_count(case("route_two.log")) == 0
    assert flow.klayout_drc_count(case("drc_clean.lyrdb")) == 0
    assert flow.klayout_drc_count(case("drc_one.lyrdb")) == 1


@pytest.mark.parametrize("parse", [
    lambda: flow.worst_slack(case("missing.log"), "max"),
    lambda: flow.route_drc_count(case("missing.rpt"), case("route.log")),
    lambda: flow.route_drc_count(case("route_drc_clean.rpt"), case("missing.log")),
    lambda: flow.antenna_count(case("missing.log")),
    lambda: flow.klayout_drc_count(case("missing.lyrdb")),
])
def test_a_missing_report_fails(parse):
    with pytest.raises(flow.FlowError, match="missing"):
        parse()


@pytest.mark.parametrize("parse", [
    lambda: flow.worst_slack(case("sta_garbled.log"), "max"),        # a value that is no number
    lambda: flow.worst_slack(case("sta_garbled.log"), "min"),        # two answers
    lambda: flow.worst_slack(case("sta_unconstrained.log"), "max"),  # INF: nothing timed
    lambda: flow.worst_slack(case("route.log"), "max"),              # no slack at all
    lambda: flow.route_drc_count(case("route_drc_two.rpt"), case("route.log")),  # report and log differ
    lambda: flow.route_drc_count(case("route_drc_clean.rpt"), case("route_truncated.log")),
    lambda: flow.antenna_count(case("route_truncated.log")),
    lambda: flow.klayout_drc_count(case("drc_garbled.lyrdb")),
    lambda: flow.klayout_drc_count(case("drc_unsupported.lyrdb")),
])
def test_a_garbled_report_fails(parse):
    with pytest.raises(flow.FlowError):
        parse()
