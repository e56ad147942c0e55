"""Figures from the logic flow's own reports: slack per corner, router violations, derate."""

import re
from pathlib import Path

TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"expected one {what}, found {len(found)}")
    return found[0]


def first_error(log):
    """The first error line of a flow log (OpenROAD's or Yosys'), or None when it has none."""
    for line in log.splitlines():
        if re.match(r"\s*(\[ERROR [A-Z]+-\d+\]|ERROR:)", line):
            return line.strip()
    return None


def sta_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's STA report."""
    named = _one(r"^corner (\S+)$", text, "corner line")
    if named != corner:
        raise FlowReportError(f"report is for corner {named}, not {corner}")
    unit = _one(r"^\s*time (\S+)$", text, "time unit")
    if unit not in TIME_UNITS:
        raise FlowReportError(f"unknown time unit {unit}")
    scale = TIME_UNITS[unit]
    setup = float(_one(rf"^worst slack max ({NUMBER})$", text, "worst setup slack"))
    hold = float(_one(rf"^worst slack min ({NUMBER})$", text, "worst hold slack"))
    return {"setup_ns": setup * scale, "hold_ns": hold * scale}


def sta_power_mw(text):
    """Total power in mW from report_power (watts)."""
    total = _one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$", text,
                 "power total")
    return float(total[3]) * 1e3


def route_violations(drc_report, route_log):
    """Violations left by the detailed router: the DRC report's entries, which must agree with
    the count that the router's log gives after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowReportError("the router's log gives no violation count")
    entries = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if entries != int(counts[-1]):
        raise FlowReportError(f"DRC report lists {entries} violations, router log {counts[-1]}")
    return entries


def derate_pct(sdc):
    """The smallest on-chip-variation derate in % that the written SDC applies to cell and net
    delays, early and late. A side with no derate counts as 0 %."""
    factors = {(kind, side): 1.0 for kind in ("cell", "net") for side in ("early", "late")}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [w for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowReportError(f"unparsed derate line: {line.strip()}")
        unknown = set(options) - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                  "-rise", "-fall", "-data", "-clock"}
        if unknown or ("-early" in options) == ("-late" in options):
            raise FlowReportError(f"unparsed derate line: {line.strip()}")
        if {"-rise", "-fall", "-data", "-clock"} & set(options):
            raise FlowReportError(f"derate on part of the paths only: {line.strip()}")
        side = "early" if "-early" in options else "late"
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in options]
        if "-cell_check" in options and not kinds:
            continue
        for kind in kinds or ["cell", "net"]:
            factors[(kind, side)] = float(values[0])
    margins = [1.0 - factors[(k, "early")] for k in ("cell", "net")]
    margins += [factors[(k, "late")] - 1.0 for k in ("cell", "net")]
    return max(0.0, min(margins)) * 100.0


def cell_count(final_log):
    """Standard cells of the routed logic from the flow's cell usage report, fill and tap cells
    left out."""
    start = final_log.find("Cell type report:")
    if start < 0:
        raise FlowReportError("no cell type report")
    counts = {}
    for line in final_log[start:].splitlines()[1:]:
        found = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})", line)
        if not found:
            raise FlowReportError(f"unparsed cell usage line: {line.strip()}")
        counts[found.group(1)] = int(found.group(2))
        if found.group(1) == "Total":
            break
    else:
        raise FlowReportError("cell type report has no total")
    listed = sum(n for name, n in counts.items() if name != "Total")
    if listed != counts["Total"]:
        raise FlowReportError(f"cell types add up to {listed}, not {counts['Total']}")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def _folders(work):
    base = ("asap7", "rx_logic", "base")
    return [Path(work, kind, *base) for kind in ("reports", "logs", "results")]


def _corner_slacks(reports, prefix):
    """Setup and hold slack at the slow and fast corners from the reports PREFIX_CORNER.rpt."""
    out = {}
    for corner in ("slow", "fast"):
        slack = sta_slack(_read(reports / f"{prefix}_{corner}.rpt"), corner)
        out[f"setup_slack_{corner}_ns"] = slack["setup_ns"]
        out[f"hold_slack_{corner}_ns"] = slack["hold_ns"]
    return out


def gate_figures(work):
    """Slack per corner and derate of the placed design with its clock tree, from the timing
    that flow/run.sh runs before routing."""
    reports, _, results = _folders(work)
    out = _corner_slacks(reports, "sta_cts")
    out["derate_pct"] = derate_pct(_read(results / "4_cts.sdc"))
    return out


def gate_passes(gate):
    """Whether routing is worth its cost: no negative setup or hold slack before it."""
    return all(value >= 0 for name, value in gate.items() if name.endswith("_ns"))


def figures(work):
    """Every figure of the routed layout from the run folder that flow/run.sh filled."""
    reports, logs, results = _folders(work)

    out = _corner_slacks(reports, "sta")
    typical = _read(reports / "sta_typical.rpt")
    sta_slack(typical, "typical")
    out["power_typical_mw"] = sta_power_mw(typical)
    out["route_violations"] = route_violations(_read(reports / "5_route_drc.rpt"),
                                               _read(logs / "5_2_route.log"))
    out["derate_pct"] = derate_pct(_read(results / "6_final.sdc"))

    area, utilization = _one(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", typical,
                             "design area")
    out["cell_count"] = cell_count(_read(logs / "6_report.log"))
    out["area_um2"] = float(area)
    out["utilization_pct"] = float(utilization)
    return out
