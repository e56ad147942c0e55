#!/usr/bin/env python3
"""Pulse responses with and without the channel's bulk delay at every corner, run outside CI.

Writes the taps of both to tests/cases/bulk_delay/taps.json, which a test holds to 0.3 mV.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import lane, model  # noqa: E402
from moori.bench import Corner  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff")
OUT = ROOT / "tests" / "cases" / "bulk_delay" / "taps.json"


def pulse(corner, cells, folder, shortened_by):
    folder.mkdir(parents=True, exist_ok=True)
    channel = lane.channel_netlist(folder, shortened_by=shortened_by)
    span = 48 * lane.UI - shortened_by
    return lane.pulse_response(corner, cells, channel, lane.CTLE_INPUT_CM, folder / "pulse", span)


def compare(name, folder):
    corner = Corner(name)
    cells = lane.cells_netlist()
    full = pulse(corner, cells, folder / name / "full", 0.0)
    short = pulse(corner, cells, folder / name / "short", lane.BULK_DELAY)
    phase = model.best_phase(*full)
    error, count = lane.bulk_delay_error_mv(full, short, lane.BULK_DELAY, phase)
    k_full, h_full = model.taps(*full, phase)
    k_short, h_short = model.taps(*short, phase - lane.BULK_DELAY)
    return name, {"phase_s": phase, "error_mv": error, "taps": count,
                  "full": {"k": k_full.tolist(), "mv": h_full.round(5).tolist()},
                  "short": {"k": k_short.tolist(), "mv": h_short.round(5).tolist()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "bulk_delay"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = dict(pool.map(lambda name: compare(name, Path(args.folder)), CORNERS))
    OUT.write_text(json.dumps({
        "generated": "by benches/bulk_delay.py from lane.pulse_response, schematic",
        "removed_s": lane.BULK_DELAY, "corners": found}, indent=1) + "\n")
    for name in CORNERS:
        print(f"{name}: {found[name]['error_mv']:.4f} mV over {found[name]['taps']} taps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
