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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else \
        ROOT / "build" / "flow" / "run"
    parser.add_argument("--folder", type=Path, default=default)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder")
    args = parser.parse_args()

    if not args.reports_only:
        log = args.folder.parent / f"{args.folder.name}.log"
        args.folder.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as out:
            done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(args.folder)], cwd=ROOT,
                                  stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            error = flow_reports.first_error(log.read_text(errors="replace"))
            print(f"flow bench: the flow stopped with exit code {done.returncode} before its "
                  f"reports were written ({error or 'no error line in its log'}), see {log}",
                  file=sys.stderr)
            return 1

    try:
        figures = flow_reports.figures(args.folder)
    except flow_reports.FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
