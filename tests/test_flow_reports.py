import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_a_corner_report_is_read_with_its_values():
    figures = flow.parse_corner(case("slow.rpt"))
    assert figures == {"corner": "slow", "setup_slack_ns": 12.3456, "hold_slack_ns": 0.4321,
                       "max_slew": 0, "max_cap": 1, "max_fanout": 0}


@pytest.mark.parametrize("order", [("slow.rpt", "fast.rpt"), ("fast.rpt", "slow.rpt")])
def test_the_worst_corner_is_taken_in_either_order(order):
    # slow has the worse setup slack, fast the worse hold slack
    corners = [flow.parse_corner(case(name)) for name in order]
    figures = flow.combine(corners, [5.0, 6.0], 0.1337609, 2)
    assert figures["setup_slack_ns"] == 12.3456
    assert figures["hold_slack_ns"] == 0.125
    assert figures["derate_pct"] == 5.0
    assert figures["violations"] == 2 + 1 + 2


def test_the_derate_is_the_timers_own():
    assert flow.parse_derate(case("timer.sdc")) == 5
    late_only = "set_timing_derate -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="early and late"):
        flow.parse_derate(late_only)
    # the smaller side binds
    assert flow.parse_derate("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == 3


def test_power_is_the_total_in_mw():
    assert flow.parse_power_mw(case("tt.rpt")) == pytest.approx(0.1337609)


def test_power_with_pins_left_unannotated_fails():
    text = case("tt.rpt").replace("unannotated     0", "unannotated    12")
    with pytest.raises(flow.FlowError, match="12 unannotated"):
        flow.parse_power_mw(text)


def test_route_violations_are_the_last_count_and_match_the_drc_report():
    assert flow.parse_route(case("route_log.txt"), case("route_drc.rpt")) == 2
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.parse_route(case("route_log.txt"), "")
    with pytest.raises(flow.FlowError, match="no 'Number of violations'"):
        flow.parse_route("", "")


def test_a_garbled_or_missing_section_fails():
    with pytest.raises(flow.FlowError, match="worst slack min"):
        flow.parse_corner(case("garbled.rpt"))
    with pytest.raises(flow.FlowError, match="power: Total line"):
        flow.parse_power_mw(case("garbled.rpt").replace("==== power", "==== activity\nvcd 5\nunannotated 0\n==== power"))
    with pytest.raises(flow.FlowError, match="no section activity"):
        flow.parse_power_mw(case("garbled.rpt"))
    with pytest.raises(flow.FlowError, match="no section power"):
        flow.parse_power_mw(case("tt.rpt").split("==== power")[0])
    without_electrical = case("fast.rpt").split("==== electrical")[0]
    with pytest.raises(flow.FlowError, match="no section electrical"):
        flow.parse_corner(without_electrical)


def test_a_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="timed corners"):
        flow.combine([flow.parse_corner(case("slow.rpt"))], [5.0], 0.1, 0)


def test_a_missing_report_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path.parent)
    assert flow.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "missing" in out.err
