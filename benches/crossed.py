#!/usr/bin/env python3
"""The model's eye at the crossings of the passives' spread against process, outside CI."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import lane, model, spice  # noqa: E402

CROSSINGS = {
    "ss_cold_low_rc": ("ss_cold", dict(res_scale=0.8, cap_scale=0.9)),
    "ss_low_rc": ("ss", dict(res_scale=0.8, cap_scale=0.9)),
    "ff_hot_low_vdd_high_rc": ("ff", dict(temp=105, vdd=0.665, res_scale=1.2, cap_scale=1.1)),
    "ff_high_rc": ("ff", dict(res_scale=1.2, cap_scale=1.1)),
}


class Crossing:
    def __init__(self, name):
        base, overrides = CROSSINGS[name]
        conditions = dict(spice.CORNERS[base], **overrides)
        self.name = name
        self.header = spice.header(base, **overrides)
        self.vdd = conditions["vdd"]
        self.temp = conditions["temp"]


def run(name, folder):
    corner = Crossing(name)
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = lane.cells_netlist()
    channel = lane.channel_netlist(folder)
    t, v = lane.pulse_response(corner, cells, channel, lane.CTLE_INPUT_CM, folder / "pulse")

    # The eye by superposition doesn't depend on the thresholds, so the slicers are ideal here
    params = model.ModelParams(pulse_t=t, pulse_v=v, offset_mv={s: 0.0 for s in model.SLICERS},
                               step_mv={s: 2.6 for s in model.SLICERS}, clock_delay_s=0.0,
                               noise_mv=1.0, jitter_ps=1.0, corner=name,
                               source="benches/crossed.py, ideal slicers")
    return name, model.analyse(params)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args(argv)
    names = list(CROSSINGS)
    with ProcessPoolExecutor(len(names)) as pool:
        for name, figures in pool.map(run, names, [args.folder] * len(names)):
            for key in ("h0_mv", "h1_mv", "isi_mv", "eye_height_mv", "eye_width_held_ui"):
                print(f"{name}_{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
