import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_figures_known_answer():
    text = "read_db x\nfigure setup_slack_ns 1.2345\nfigure hold_slack_ns -0.0210\nworst slack -0.02\n"
    assert flow_run.parse_figures(text) == {"setup_slack_ns": 1.2345, "hold_slack_ns": -0.021}


def test_figures_garbled():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures("figure setup_slack_ns INF?\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures("figure setup_slack_ns\n")


def test_derate_known_answer():
    sdc = "create_clock -name clk -period 6.4\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_run.sdc_derate_pct(sdc) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_either_order():
    early_small = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    late_small = "set_timing_derate -late 1.0200\nset_timing_derate -early 0.9500\n"
    assert flow_run.sdc_derate_pct(early_small) == pytest.approx(2.0)
    assert flow_run.sdc_derate_pct(late_small) == pytest.approx(2.0)


def test_derate_missing_side():
    with pytest.raises(flow_run.FlowError):
        flow_run.sdc_derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.sdc_derate_pct("")


def test_route_violations():
    assert flow_run.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert flow_run.route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


def test_metric():
    text = json.dumps({"finish__design__instance__count__stdcell": 6261, "finish__design__die__area": 262067.0})
    assert flow_run.metric(text, "finish__design__die__area") == 262067.0
    with pytest.raises(flow_run.FlowError):
        flow_run.metric(text, "finish__design__core__area")


def test_route_violations_missing_or_garbled():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(json.dumps({"globalroute__antenna_diodes_count": 0}))
    with pytest.raises(ValueError):
        flow_run.route_violations("{ drc_errors: 0")
