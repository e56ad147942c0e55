#!/usr/bin/env python3
"""The wire-load study and the tolerance runs, their result files and the study's page."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import study  # noqa: E402

STUDY = ROOT / "build" / "study"


def _words(text):
    return [w for w in text.split(",") if w]


def wire(args):
    loads = [float(w) for w in _words(args.loads)]
    jobs = study.wire_jobs(_words(args.benches), _words(args.corners), loads)
    results = study.run_all(jobs, args.folder, args.jobs)
    path = study.write_results(args.out or Path(args.folder) / "wire.json", results,
                               "wire-load study", "make wire-study (benches/study.py wire)")
    print(f"wrote {path}")


def tolerances(args):
    jobs = study.tolerance_jobs(_words(args.corners))
    if args.only:
        jobs = [j for j in jobs if j.tag in _words(args.only)]
        if not jobs:
            raise study.StudyError(f"no tolerance run named {args.only}")
    results = study.run_all(jobs, args.folder, args.jobs, study.TOLERANCE_NEEDED)
    path = study.write_results(args.out or Path(args.folder) / "tolerances.json", results,
                               "tolerance runs", "make tolerances (benches/study.py tolerances)")
    print(f"wrote {path}")


def page(args):
    wire_data = study.read_results(args.wire)
    tolerance_data = study.read_results(args.tolerances)
    text = study.wire_page(wire_data, tolerance_data, _shown(args.wire), _shown(args.tolerances))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["lane"]:
        return study.lane_main(argv[1:])

    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("wire", help="every bench at every corner at both wire loads")
    run.add_argument("--benches", default=",".join(study.BENCHES))
    run.add_argument("--corners", default=",".join(study.CORNERS))
    run.add_argument("--loads", default=",".join(f"{w:g}" for w in study.LOADS_FF))
    run.set_defaults(action=wire)
    tol = commands.add_parser("tolerances", help="lane runs at ss and ff off the nominal")
    tol.add_argument("--corners", default=",".join(study.TOLERANCE_CORNERS))
    tol.add_argument("--only", default="", help="comma-separated run names, for example duty_45")
    tol.set_defaults(action=tolerances)
    for sub in (run, tol):
        sub.add_argument("--folder", default=str(STUDY))
        sub.add_argument("--jobs", type=int, default=8, help="runs at once")
        sub.add_argument("--out", default=None, help="result file, else FOLDER/*.json")
    doc = commands.add_parser("doc", help="write the study's page from the result files")
    doc.add_argument("--wire", default=str(STUDY / "wire.json"))
    doc.add_argument("--tolerances", default=str(STUDY / "tolerances.json"))
    doc.add_argument("--out", default=str(ROOT / "doc" / "wire_load_study.rst"))
    doc.set_defaults(action=page)
    commands.add_parser("lane", help="one lane run, its slicers one at a time (lane options)")

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except study.StudyError as exc:
        print(f"study failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
