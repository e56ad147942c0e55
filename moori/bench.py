"""A command bench's corner and command line, shared by the benches."""

import argparse
import os
import sys
import time
from pathlib import Path

from moori import spice

ROOT = Path(__file__).resolve().parents[1]
OVERRIDES = ("process", "vdd", "temp", "res_scale", "cap_scale", "wire_ff")


class Corner:
    """What signoff tells a command bench about its corner, or our own table with overrides."""

    def __init__(self, name, **overrides):
        env = os.environ
        self.name = env.get("SIGNOFF_CORNER", name)
        self.header = spice.header(self.name, **overrides)
        if "SIGNOFF_HEADER" in env and not overrides:
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
        else:
            conditions = dict(spice.CORNERS[self.name], **overrides)
            self.vdd = conditions["vdd"]
            self.temp = conditions["temp"]


def bench_main(bench, figures_of, argv=None, description=None, options=None, check=None,
               errors=()):
    """Run a corner bench from its command line and print its figures and CPU time.

    options(parser) adds the bench's own arguments after --folder, check(args) raises on
    arguments it can't use, and figures_of(corner, folder, args, overrides) runs the bench.
    A SimulationError, a KeyError (an unknown corner) or one of errors prints
    '<bench> failed: ...' and returns 1.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    if options:
        options(parser)
    parser.add_argument("--process", default=None, help="TT, SS or FF, for a crossed corner")
    for name in ("vdd", "temp", "res-scale", "cap-scale", "wire-ff"):
        parser.add_argument(f"--{name}", type=float, default=None)
    args = parser.parse_args(argv)
    overrides = {k: getattr(args, k) for k in OVERRIDES if getattr(args, k) is not None}
    started = time.process_time()
    children = os.times()
    try:
        if check:
            check(args)
        corner = Corner(args.corner, **overrides)
        folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                      or ROOT / "build" / bench / corner.name)
        figures = figures_of(corner, folder, args, overrides)
    except (spice.SimulationError, KeyError, *errors) as exc:
        print(f"{bench} failed: {exc}", file=sys.stderr)
        return 1
    figures["cpu_s"] = time.process_time() - started + (os.times().children_user
                                                        - children.children_user)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
