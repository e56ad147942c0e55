#!/usr/bin/env python3
"""The block benches and the model's eye at the crossings of the passives' spread against
process and of temperature against supply, run outside CI."""

import argparse
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import lane, model, spice, timing  # noqa: E402
from moori.bench import Corner  # noqa: E402

CROSSINGS = {
    "ss_cold_low_rc": ("ss_cold", dict(res_scale=0.8, cap_scale=0.9)),
    "ss_low_rc": ("ss", dict(res_scale=0.8, cap_scale=0.9)),
    "ff_hot_low_vdd_high_rc": ("ff", dict(temp=105, vdd=0.665, res_scale=1.2, cap_scale=1.1)),
    "ff_high_rc": ("ff", dict(res_scale=1.2, cap_scale=1.1)),
}

DECKS = {
    "frontend": ("benches/frontend.sp", ("stage1_load_drop_mv", "stage2_load_drop_mv",
                                         "stage1_pair_vds_mv", "stage2_pair_vds_mv",
                                         "stage1_tail_vds_mv", "stage2_tail_vds_mv",
                                         "stage1_peak_gain", "stage2_peak_gain", "peak_gain",
                                         "noise_mv", "idle_residual_mv")),
    "slicer": ("benches/slicer.sp", ("dac_step_mv", "dac_reach_mv", "resolve_ps",
                                     "resolve_10mv_ps")),
}


class Crossing:
    def __init__(self, name):
        base, overrides = CROSSINGS[name]
        conditions = dict(spice.CORNERS[base], **overrides)
        self.name = name
        self.base = base
        self.overrides = overrides
        self.header = spice.header(base, **overrides)
        self.vdd = conditions["vdd"]
        self.temp = conditions["temp"]


def run_deck(bench, corner, cells, folder):
    """A plain bench deck with the crossing's header and our cells in place of signoff's."""
    path, wanted = DECKS[bench]
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / "cells.sp").write_text(cells)
    body = (ROOT / path).read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* {bench} at {corner.name}\n{corner.header}"
                                   f".include cells.sp\n{body}")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / "run.log").write_text(text)
    figures = spice.parse_figures(text)
    missing = [w for w in wanted if w not in figures]
    if proc.returncode != 0 or missing or "error" in text.lower():
        raise spice.SimulationError(f"{bench} at {corner.name} failed (exit {proc.returncode}, "
                                    f"missing {missing}); see {folder / 'run.log'}")
    return {f"{bench}_{w}": figures[w] for w in wanted}


def run(name, folder):
    corner = Crossing(name)
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = lane.cells_netlist()
    figures = {}
    for bench in DECKS:
        figures.update(run_deck(bench, corner, cells, folder))

    bench_corner = Corner(corner.base, **corner.overrides)
    figures["timing_margin_ps"] = timing.run(bench_corner, cells, folder / "timing")["margin_ps"]

    # The eye by superposition doesn't depend on the thresholds, so the slicers are ideal here
    channel = lane.channel_netlist(folder)
    t, v = lane.pulse_response(corner, cells, channel, lane.CTLE_INPUT_CM, folder / "pulse")
    params = model.ModelParams(pulse_t=t, pulse_v=v, offset_mv={s: 0.0 for s in model.SLICERS},
                               step_mv={s: 2.6 for s in model.SLICERS}, clock_delay_s=0.0,
                               noise_mv=1.0, jitter_ps=1.0, corner=name,
                               source="benches/crossed.py, ideal slicers")
    analysis = model.analyse(params)
    for key in ("h0_mv", "h1_mv", "isi_mv", "eye_height_mv"):
        figures[f"model_{key}"] = analysis[key]
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args(argv)
    names = list(CROSSINGS)
    with ProcessPoolExecutor(len(names)) as pool:
        for name, figures in pool.map(run, names, [args.folder] * len(names)):
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
