from pathlib import Path

import pytest

from moori import flow_reports
from moori.flow_reports import FlowReportError
from conftest import load_bench

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_first_error_of_placement_and_synthesis():
    log = ("[INFO GPL-0019] Utilization:                   145.210 %\n"
           "[ERROR GPL-0301] Utilization 145.210 % exceeds 100%.\n"
           "Error: global_place_skip_io.tcl, 15 GPL-0301\n"
           "[ERROR GPL-0302] Use a higher -density.\n")
    assert flow_reports.first_error(log) == "[ERROR GPL-0301] Utilization 145.210 % exceeds 100%."
    assert flow_reports.first_error("1. Executing\nERROR: Module `rx_train' not found\n") == \
        "ERROR: Module `rx_train' not found"


def test_first_error_none_in_a_clean_log():
    assert flow_reports.first_error("[INFO DRT-0199]   Number of violations = 0.\n"
                                    "[WARNING STA-1212] unused\n") is None
    assert flow_reports.first_error("") is None


def test_slack_in_ns_from_ps_report():
    slack = flow_reports.sta_slack(text("sta_slow.rpt"), "slow")
    assert slack["setup_ns"] == pytest.approx(0.07397)
    assert slack["hold_ns"] == pytest.approx(0.0125)


def test_slack_in_ns_report():
    report = text("sta_slow.rpt").replace("time 1ps", "time 1ns")
    assert flow_reports.sta_slack(report, "slow")["setup_ns"] == pytest.approx(73.97)


def test_slack_negative_kept():
    report = text("sta_slow.rpt").replace("worst slack min 12.50", "worst slack min -3.25")
    assert flow_reports.sta_slack(report, "slow")["hold_ns"] == pytest.approx(-0.00325)


def test_slack_wrong_corner_fails():
    with pytest.raises(FlowReportError):
        flow_reports.sta_slack(text("sta_slow.rpt"), "fast")


@pytest.mark.parametrize("line", ["worst slack max 73.97", "worst slack min 12.50", " time 1ps"])
def test_slack_missing_line_fails(line):
    with pytest.raises(FlowReportError):
        flow_reports.sta_slack(text("sta_slow.rpt").replace(line, ""), "slow")


def test_slack_garbled_fails():
    garbled = text("sta_slow.rpt").replace("worst slack max 73.97", "worst slack max 7x3.97")
    with pytest.raises(FlowReportError):
        flow_reports.sta_slack(garbled, "slow")
    with pytest.raises(FlowReportError):
        flow_reports.sta_slack(text("sta_slow.rpt").replace("1ps", "1fs"), "slow")


def test_power_total_in_mw():
    assert flow_reports.sta_power_mw(text("sta_typical.rpt")) == pytest.approx(1.47)
    with pytest.raises(FlowReportError):
        flow_reports.sta_power_mw(text("sta_slow.rpt"))


def test_route_violations_agree_with_log():
    assert flow_reports.route_violations(text("route_drc.rpt"), text("route.log")) == 2
    clean = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_reports.route_violations("", clean) == 0


def test_route_violations_disagreeing_or_missing_fail():
    with pytest.raises(FlowReportError):
        flow_reports.route_violations("", text("route.log"))
    with pytest.raises(FlowReportError):
        flow_reports.route_violations(text("route_drc.rpt"), "")


@pytest.mark.parametrize("early, late, expected", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0),
                                                   (0.95, 1.05, 5.0)])
def test_derate_takes_the_smaller_side(early, late, expected):
    sdc = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(expected)


def test_derate_missing_side_or_kind_is_zero():
    assert flow_reports.derate_pct("set_timing_derate -late 1.0500\n") == 0.0
    assert flow_reports.derate_pct("") == 0.0
    cells_only = ("set_timing_derate -early -cell_delay 0.9500\n"
                  "set_timing_derate -late -cell_delay 1.0500\n")
    assert flow_reports.derate_pct(cells_only) == 0.0
    both = cells_only + ("set_timing_derate -early -net_delay 0.9600\n"
                         "set_timing_derate -late -net_delay 1.0500\n")
    assert flow_reports.derate_pct(both) == pytest.approx(4.0)


@pytest.mark.parametrize("line", ["set_timing_derate -early 0.9x5",
                                  "set_timing_derate 0.95",
                                  "set_timing_derate -early -late 0.95",
                                  "set_timing_derate -early -data 0.95"])
def test_derate_garbled_fails(line):
    with pytest.raises(FlowReportError):
        flow_reports.derate_pct(line + "\n")


def test_figures_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing report"):
        flow_reports.figures(tmp_path)


def test_cell_count_leaves_out_fill_and_tap():
    assert flow_reports.cell_count(text("final_report.log")) == 880 + 878 + 4104


def test_cell_count_bad_total_or_line_fails():
    with pytest.raises(FlowReportError):
        flow_reports.cell_count(text("final_report.log").replace("15987", "15988"))
    with pytest.raises(FlowReportError):
        flow_reports.cell_count(text("final_report.log").replace("880 ", "88o "))
    with pytest.raises(FlowReportError):
        flow_reports.cell_count("")


def gate_folder(tmp_path, slow=None, fast=None, sdc=None):
    """A run folder that stopped after the timing gate, with the given reports."""
    reports = tmp_path / "reports" / "asap7" / "rx_logic" / "base"
    results = tmp_path / "results" / "asap7" / "rx_logic" / "base"
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    if slow is None:
        slow = text("sta_slow.rpt")
    if fast is None:
        fast = text("sta_slow.rpt").replace("corner slow", "corner fast").replace(
            "worst slack max 73.97", "worst slack max -21.40")
    if sdc is None:
        sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    for name, content in (("sta_cts_slow.rpt", slow), ("sta_cts_fast.rpt", fast)):
        if content is not False:
            (reports / name).write_text(content)
    if sdc is not False:
        (results / "4_cts.sdc").write_text(sdc)
    return tmp_path


def test_gate_figures_per_corner(tmp_path):
    gate = flow_reports.gate_figures(gate_folder(tmp_path))
    assert gate == pytest.approx({"setup_slack_slow_ns": 0.07397, "hold_slack_slow_ns": 0.0125,
                                  "setup_slack_fast_ns": -0.0214, "hold_slack_fast_ns": 0.0125,
                                  "derate_pct": 5.0})


def test_gate_figures_swapped_corners_fail(tmp_path):
    slow = text("sta_slow.rpt")
    fast = slow.replace("corner slow", "corner fast")
    with pytest.raises(FlowReportError):
        flow_reports.gate_figures(gate_folder(tmp_path, slow=fast, fast=slow))


@pytest.mark.parametrize("missing", ["slow", "fast", "sdc"])
def test_gate_figures_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowReportError, match="missing report"):
        flow_reports.gate_figures(gate_folder(tmp_path, **{missing: False}))


def test_gate_figures_garbled_report_fails(tmp_path):
    garbled = text("sta_slow.rpt").replace("worst slack min 12.50", "worst slack min 12.5.0")
    with pytest.raises(FlowReportError):
        flow_reports.gate_figures(gate_folder(tmp_path, slow=garbled))


def test_gate_passes_only_without_negative_slack():
    clean = {"setup_slack_slow_ns": 0.03, "hold_slack_slow_ns": 0.0,
             "setup_slack_fast_ns": 0.06, "hold_slack_fast_ns": 0.01, "derate_pct": 5.0}
    assert flow_reports.gate_passes(clean)
    for name in [n for n in clean if n.endswith("_ns")]:
        assert not flow_reports.gate_passes({**clean, name: -0.001})
    assert flow_reports.gate_passes({**clean, "derate_pct": 0.0})


def run_bench(folder, monkeypatch, capsys):
    bench = load_bench("flow")
    monkeypatch.setattr("sys.argv", ["flow.py", "--folder", str(folder), "--reports-only"])
    code = bench.main()
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_bench_stops_before_routing_with_the_gate_figures(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(gate_folder(tmp_path), monkeypatch, capsys)
    assert code == 0
    assert float(printed["setup_slack_fast_ns"]) == pytest.approx(-0.0214)
    assert float(printed["cts_setup_slack_fast_ns"]) == pytest.approx(-0.0214)
    assert float(printed["derate_pct"]) == pytest.approx(5.0)
    assert printed["routed"] == "0"
    assert "route_violations" not in printed


def test_bench_without_routed_reports_fails(tmp_path, monkeypatch, capsys):
    fast = text("sta_slow.rpt").replace("corner slow", "corner fast")
    code, printed = run_bench(gate_folder(tmp_path, fast=fast), monkeypatch, capsys)
    assert code == 1
    assert "routed" not in printed and "setup_slack_slow_ns" not in printed
