import json
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# router log

def test_router_count_is_the_last_one():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_router_count_is_neither_the_first_nor_the_least():
    assert flow.route_violations(case("route_left.log")) == 6


def test_router_garbled_count_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.route_violations(case("route_garbled.log"))


def test_router_log_without_its_end_fails():
    with pytest.raises(flow.ReportError, match="end of detailed routing"):
        flow.route_violations(case("route_unfinished.log"))


def test_router_log_without_counts_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# timing log

def test_slacks_keep_their_sides_and_signs():
    assert flow.worst_slacks(case("sta_slow.log")) == (-0.6924, 0.0704)
    assert flow.worst_slacks(case("sta_fast.log")) == (0.2672, -0.0125)


def test_slacks_do_not_depend_on_line_order():
    swapped = "worst slack min 0.0704\nworst slack max -0.6924\n"
    assert flow.worst_slacks(swapped) == (-0.6924, 0.0704)


def test_missing_hold_slack_fails():
    text = case("sta_slow.log").replace("worst slack min 0.0704\n", "")
    with pytest.raises(flow.ReportError, match="no worst min slack"):
        flow.worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.worst_slacks(case("sta_garbled.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.ReportError, match="finite"):
        flow.worst_slacks("worst slack max INF\nworst slack min 0.1\n")


def test_repeated_slack_fails():
    with pytest.raises(flow.ReportError, match="two max"):
        flow.worst_slacks("worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n")


def test_clean_constraints_give_no_problem():
    assert flow.setup_problems(case("sta_slow.log")) == []


def test_unconstrained_endpoints_are_problems():
    problems = flow.setup_problems(case("sta_unconstrained.log"))
    assert len(problems) == 2
    assert "unconstrained endpoints" in problems[0]


def test_missing_check_setup_section_fails():
    text = case("sta_slow.log").replace("check_setup end\n", "")
    with pytest.raises(flow.ReportError, match="check_setup"):
        flow.setup_problems(text)


# final metrics

def test_design_figures():
    figures = flow.design_figures(case("metrics.json"))
    assert figures["cells"] == 2868
    assert figures["core_area_um2"] == pytest.approx(95087.3)
    assert figures["utilisation_pct"] == pytest.approx(43.2709)


def test_missing_metric_fails():
    metrics = json.loads(case("metrics.json"))
    del metrics["finish__design__core__area"]
    with pytest.raises(flow.ReportError, match="core__area"):
        flow.design_figures(json.dumps(metrics))


def test_garbled_metric_fails():
    metrics = json.loads(case("metrics.json"))
    metrics["finish__design__instance__utilization"] = "0.46x"
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.design_figures(json.dumps(metrics))


def test_truncated_metrics_fail():
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.design_figures(case("metrics.json")[:-40])


# timing session

def test_each_corner_reads_its_own_liberty_alone(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    results = Path("/work/results")
    for corner, other in (("slow", "fast"), ("fast", "slow")):
        script = flow.sta_script(corner, results)
        assert script.count("read_liberty") == 1
        assert flow.LIBERTY[corner] in script
        assert flow.LIBERTY[other] not in script
        assert "read_spef /work/results/6_final.spef" in script
        assert "read_verilog /work/results/6_final.v" in script


def test_timing_session_derates_both_ways(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    script = flow.sta_script("slow", Path("/work/results"))
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert script.index("read_spef") < script.index("read_sdc") < script.index("report_worst_slack")
