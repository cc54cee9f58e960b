import pathlib

import pytest

import flow.power as power
import flow.timing as timing
from flow.sta import FlowError, check_annotation

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_counted():
    assert timing.count_route_violations(case("flow_drc_two.rpt")) == 2
    assert timing.count_route_violations("") == 0
    assert timing.final_violation_count(case("flow_route_two.log")) == 2


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        timing.count_route_violations(case("flow_drc_garbled.rpt"))
    with pytest.raises(FlowError):
        timing.final_violation_count("Total wire length = 15796 um.\n")


def test_worst_slacks_read():
    assert timing.worst_slacks(case("flow_slack_slow.txt")) == (8.947, 0.2865)


@pytest.mark.parametrize("text", [case("flow_slack_garbled.txt"), "", "worst slack max 8.9\n"])
def test_missing_or_unbounded_slack_fails(text):
    with pytest.raises(FlowError):
        timing.worst_slacks(text)


def fake_corners(monkeypatch, reports):
    monkeypatch.setattr(timing, "route_violations", lambda: 0)
    monkeypatch.setattr(timing, "design_commands", lambda corner: corner)
    monkeypatch.setattr(timing, "run_sta", lambda commands, folder, name: reports[name.split("_")[-1]])


@pytest.mark.parametrize("slow, fast", [("flow_slack_slow.txt", "flow_slack_fast.txt"),
                                        ("flow_slack_fast.txt", "flow_slack_slow.txt")])
def test_worst_corner_picked(monkeypatch, tmp_path, slow, fast):
    fake_corners(monkeypatch, {"slow": case(slow), "fast": case(fast)})
    values = timing.figures(tmp_path)
    assert (values["setup_slack_slow_ns"], values["hold_slack_slow_ns"]) == timing.worst_slacks(case(slow))
    assert (values["setup_slack_fast_ns"], values["hold_slack_fast_ns"]) == timing.worst_slacks(case(fast))
    assert values["setup_slack_ns"] == 8.947
    assert values["hold_slack_ns"] == 0.1215
    assert list(values) == ["route_violations", "setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns",
                            "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]


def test_garbled_corner_fails(monkeypatch, tmp_path):
    fake_corners(monkeypatch, {"slow": case("flow_slack_slow.txt"), "fast": case("flow_slack_garbled.txt")})
    with pytest.raises(FlowError):
        timing.figures(tmp_path)


def test_unannotated_net_fails():
    check_annotation(case("flow_slack_slow.txt"))
    with pytest.raises(FlowError):
        check_annotation(case("flow_unannotated.txt"))
    with pytest.raises(FlowError):
        check_annotation("worst slack max 8.9\n")


def test_power_read():
    assert power.total_power_w(case("flow_power.txt")) == pytest.approx(56.23095e-6)
    assert power.read_logic_power(CASES / "flow_power.txt") == pytest.approx(56.2309)


def test_garbled_or_missing_power_fails(tmp_path):
    with pytest.raises(FlowError):
        power.total_power_w(case("flow_power_garbled.txt"))
    with pytest.raises(FlowError):
        power.read_logic_power(CASES / "flow_power_garbled.txt")
    with pytest.raises(FlowError):
        power.read_logic_power(tmp_path / "logic_power.txt")


def test_activity_from_vcd_alone():
    power.check_activity(case("flow_activity.txt"))
    with pytest.raises(FlowError):
        power.check_activity(case("flow_activity_missing.txt"))
    with pytest.raises(FlowError):
        power.check_activity("")


def test_conversion_starts():
    output = "".join(f"conversion_start_ps = {start}\n" for start in (10, 20, 30, 40)) + "failures = 0\n"
    assert power.conversion_starts(output) == [10, 20, 30, 40]
    with pytest.raises(FlowError):
        power.conversion_starts(output.replace("failures = 0", "failures = 1"))
    with pytest.raises(FlowError):
        power.conversion_starts(output.replace("conversion_start_ps = 40\n", ""))


# a short dump of a clock and a counter, written here, whose window is cut at 100 and 300 ps
WINDOW_DUMP = """$timescale
	1ps
$end
$scope module power_bench $end
$scope module core $end
$var wire 1 ! clk $end
$var wire 3 " count [2:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b000 "
$end
#100
1!
b001 "
#150
0!
#200
1!
b010 "
#250
0!
#300
1!
b011 "
#350
0!
"""


def test_window_holds_start_values_and_ends_on_end():
    lines = power.window_vcd(WINDOW_DUMP.splitlines(), 100, 300)
    body = lines[lines.index("$enddefinitions $end") + 1:]
    assert body[:5] == ["#100", "$dumpvars", "1!", 'b001 "', "$end"]
    assert body[5:] == ["#150", "0!", "#200", "1!", 'b010 "', "#250", "0!", "#300", "1!", 'b011 "']
    with pytest.raises(FlowError):
        power.window_vcd(WINDOW_DUMP.splitlines(), 100, 500)
    with pytest.raises(FlowError):
        power.window_vcd(["#0", "1!"], 0, 10)
