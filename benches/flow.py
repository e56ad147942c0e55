"""The flow bench: rx_logic through the stock ORFS flow, with figures from the flow's reports."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import flow_reports  # noqa: E402


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_stage(stage, folder, log):
    """One stage of flow/run.sh, its output added to the log; False when it failed."""
    with open(log, "a") as out:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), stage, str(folder)], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode == 0:
        return True
    error = flow_reports.first_error(log.read_text(errors="replace"))
    print(f"flow bench: the flow's {stage} stage stopped with exit code {done.returncode} "
          f"({error or 'no error line in its log'}), see {log}", file=sys.stderr)
    return False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else \
        ROOT / "build" / "flow" / "run"
    parser.add_argument("--folder", type=Path, default=default)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder")
    args = parser.parse_args()
    log = args.folder.parent / f"{args.folder.name}.log"

    # Placement, clock tree and the timing gate
    if not args.reports_only:
        args.folder.mkdir(parents=True, exist_ok=True)
        log.write_text("")
        if not run_stage("place", args.folder, log):
            return 1
        start = cpu_seconds()
        if not run_stage("gate", args.folder, log):
            return 1
        gate_cpu = cpu_seconds() - start
    try:
        gate = flow_reports.gate_figures(args.folder)
    except flow_reports.FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    figures = {f"cts_{name}": value for name, value in gate.items() if name.endswith("_ns")}

    # A design that fails timing before routing will not close after it, so it is not routed.
    # Its slack and derate stand in for the routed ones, and the router's figures are left out.
    if not flow_reports.gate_passes(gate):
        figures.update(gate)
        figures["routed"] = 0
    else:
        if not args.reports_only and not run_stage("route", args.folder, log):
            return 1
        try:
            figures.update(flow_reports.figures(args.folder))
        except flow_reports.FlowReportError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1
        figures["routed"] = 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not args.reports_only:
        print(f"gate_cpu_s = {gate_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
