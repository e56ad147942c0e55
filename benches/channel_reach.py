#!/usr/bin/env python3
"""Channel loss at which the model's eye at ss closes to 40 mVppd, and one transistor lane there."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import channel, lane, measure, model, rtl_sim, spice  # noqa: E402
from moori.bench import Corner  # noqa: E402

CORNER = "ss"
LOSSES_DB = (14.0, 18.0, 22.0, 26.0, 30.0, 34.0)
EYE_LIMIT_MV = 40.0
COMMAND = "benches/channel_reach.py"
MOST_BYTES = 60_000


class ReachError(ValueError):
    """Sweep results from which no reach can be read."""


# Crossing

def crossing(losses, heights, level=EYE_LIMIT_MV):
    """Loss (dB) at which the eye height falls through `level`, linear between the two points
    around it.

    The points may come in any order. The eye must start above the level and cross it exactly
    once on the way down, because an eye that opens with more loss means a broken run.
    """
    try:
        losses = np.asarray(losses, dtype=float)
        heights = np.asarray(heights, dtype=float)
    except (TypeError, ValueError):
        raise ReachError("the losses and eye heights must be numbers") from None
    if losses.ndim != 1 or losses.shape != heights.shape or len(losses) < 2:
        raise ReachError("the sweep needs losses and eye heights of equal length, "
                         "two points at least")
    if not (np.all(np.isfinite(losses)) and np.all(np.isfinite(heights))):
        raise ReachError("a loss or eye height is not a finite number")
    order = np.argsort(losses)
    losses, heights = losses[order], heights[order]
    if np.any(np.diff(losses) == 0):
        raise ReachError("the sweep holds one loss twice")

    above = heights > level
    if not above[0]:
        raise ReachError(f"the eye is already at or below {level:g} mV at {losses[0]:g} dB")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise ReachError(f"the eye stays above {level:g} mV up to {losses[-1]:g} dB")
    if len(changes) > 1:
        raise ReachError(f"the eye crosses {level:g} mV more than once between "
                         f"{losses[0]:g} and {losses[-1]:g} dB")
    i = changes[0]
    return float(losses[i] + (heights[i] - level) / (heights[i] - heights[i + 1])
                 * (losses[i + 1] - losses[i]))


def lane_loss(reach_db):
    """The whole dB at or below the reach, where the transistor lane runs."""
    return float(math.floor(reach_db + 1e-9))


# Runs

def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_point(kind, corner, cells, folder, loss, dac_workers):
    """The model through the channel at `loss` (kind "model"), or the model and then the transistor
    lane with the codes trained on it (kind "lane"), with the ladder's own loss from ngspice."""
    folder = Path(folder) / f"{kind}_{loss:g}db"
    started = time.time()
    bench = lane.run_model if kind == "model" else lane.run_lane
    figures, _ = bench(corner, cells, folder, loss_db=loss, dac_workers=dac_workers)
    _, _, ac = channel.ladder_ac(folder / "channel.sp", folder / "ac", points=81)
    return {"loss_db": loss, "kind": kind, "folder": _relative(folder),
            "ladder_loss_db": ac["loss_8g_ladder_db"], "wall_s": time.time() - started,
            "figures": figures}


def sweep(corner, cells, folder, losses, jobs):
    # Each point runs its ngspice decks one after another, so `jobs` points at once keep
    # `jobs` ngspice processes busy at most.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda loss: run_point("model", corner, cells, folder, loss, 1),
                             losses))


# Outputs

def plot(points, lane_run, reach_db, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    losses = [p["loss_db"] for p in points]
    heights = [p["figures"]["model_eye_height_mv"] for p in points]
    fig, ax = plt.subplots(figsize=(5.2, 3.3), dpi=90)
    ax.plot(losses, heights, "o-", color="tab:blue", ms=4, lw=1.2,
            label="model on schematic block runs, PRBS7")
    ax.plot(losses, [p["figures"]["pd_eye_height_mv"] for p in points], "^--", color="tab:gray",
            ms=3, lw=0.8, label="model, peak distortion")
    ax.plot([lane_run["loss_db"]], [lane_run["figures"]["model_eye_height_mv"]], "o",
            color="tab:blue", mfc="none", ms=10, label="model at the lane's loss")
    ax.plot([lane_run["loss_db"]], [lane_run["figures"]["eye_height_mv"]], "s", color="tab:red",
            ms=6, label="schematic lane")
    ax.axhline(EYE_LIMIT_MV, color="k", lw=0.8, ls="--")
    ax.annotate(f"{EYE_LIMIT_MV:g} mVppd", (min(losses), EYE_LIMIT_MV),
                (min(losses), EYE_LIMIT_MV + 8), fontsize=7)
    ax.axvline(reach_db, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("channel loss at 8 GHz (dB)")
    ax.set_ylabel("conditional eye height (mVppd)")
    ax.set_title(f"Eye height against channel loss at {CORNER}, 105 C", fontsize=9)
    ax.grid(alpha=0.3)
    ax.set_xticks(losses)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MOST_BYTES:
        raise ReachError(f"{path} is {size} bytes, above {MOST_BYTES}")


def _row(cells):
    return ["   * - " + cells[0]] + [f"     - {c}" for c in cells[1:]]


def rst(points, lane_run, reach_db):
    """The reST fragment for the docs, every figure with its run and its source."""
    lines = [f".. Generated by {COMMAND} from its own runs under build/reach, corner {CORNER}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 9 9 11 11 9 9 9 13 20",
             ""]
    lines += _row(["loss at 8 GHz (dB)", "ladder loss, ngspice .ac (dB)",
                   "PRBS7 eye height (mVppd)", "peak-distortion eye height (mVppd)",
                   "eye width (UI)", "slicers failing training", "errors in bits", "source",
                   "run"])
    for p in points + [lane_run]:
        f = p["figures"]
        run = f"``{COMMAND}``, ``{p['folder']}``"
        common = [f"{p['loss_db']:g}", f"{p['ladder_loss_db']:.2f}"]
        lines += _row(common + [f"{f['model_eye_height_mv']:.1f}", f"{f['pd_eye_height_mv']:.1f}",
                                f"{f['model_eye_width_ui']:.3f}",
                                f"{f['training_failures']:.0f}", "not run",
                                "model on schematic block runs", run])
        if p is lane_run:
            lines += _row(common + [f"{f['eye_height_mv']:.1f}", "not measured",
                                    f"{f['eye_width_ui']:.3f}", f"{f['training_failures']:.0f}",
                                    f"{f['prbs_errors']:.0f} in {f['prbs_bits']:.0f}",
                                    "schematic lane", run])

    losses = sorted(p["loss_db"] for p in points)
    below = max(loss for loss in losses if loss < reach_db)
    above = min(loss for loss in losses if loss >= reach_db)
    every = points + [lane_run]
    with_lane = crossing([p["loss_db"] for p in every],
                         [p["figures"]["model_eye_height_mv"] for p in every])
    worst_case = crossing(losses, [p["figures"]["pd_eye_height_mv"]
                                   for p in sorted(points, key=lambda p: p["loss_db"])])
    f = lane_run["figures"]
    lines += ["",
              "Each channel is the bench's 25 cm stripline with its skin-effect coefficient "
              "raised until the loss at 8 GHz reaches the first column, so the dielectric loss, "
              "the length and the packages stay as they are. Every point has its own block runs "
              f"at {CORNER} (105 C), and rx_logic is trained on the model of those runs as in "
              "the lane bench.",
              "",
              f"The model's eye height falls to {EYE_LIMIT_MV:g} mVppd at {reach_db:.1f} dB, "
              f"interpolated linearly between the model points at {below:g} and {above:g} dB. "
              f"The transistor lane ran at {lane_run['loss_db']:g} dB with the codes trained on "
              f"its own model and saw {f['prbs_errors']:.0f} errors in {f['prbs_bits']:.0f} bits. "
              f"Its eye is {f['eye_height_mv']:.1f} mVppd against the model's "
              f"{f['model_eye_height_mv']:.1f} mVppd. With that model point included, the "
              f"crossing moves to {with_lane:.1f} dB.",
              "",
              "These eyes are taken over PRBS7, as in the lane bench. The peak-distortion eye, the "
              f"worst case over every pattern, falls to {EYE_LIMIT_MV:g} mVppd at "
              f"{worst_case:.1f} dB, so a longer pattern will see less reach.",
              ""]
    return "\n".join(lines)


def redraw(record_path, plot_path, rst_path):
    try:
        record = json.loads(Path(record_path).read_text())
        points, lane_run = record["points"], record["lane"]
        reach_db = crossing([p["loss_db"] for p in points],
                            [p["figures"]["model_eye_height_mv"] for p in points])
        if abs(reach_db - record["reach_db"]) > 1e-9:
            raise ReachError(f"{record_path} gives a reach that its own points don't")
        plot(points, lane_run, reach_db, plot_path)
        Path(rst_path).write_text(rst(points, lane_run, reach_db))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ReachError) as exc:
        print(f"channel reach failed: {record_path}: {exc!r}", file=sys.stderr)
        return 1
    print(f"wrote {plot_path} and {rst_path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "reach"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "channel_reach.png"))
    parser.add_argument("--rst", default=str(ROOT / "doc" / "channel_reach.rst"))
    parser.add_argument("--redraw", action="store_true",
                        help="write the plot and the fragment from the folder's reach.json alone")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = Path(args.folder).resolve()
    if args.redraw:
        return redraw(folder / "reach.json", args.plot, args.rst)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    children = os.times().children_user

    try:
        corner = Corner(CORNER)
        cells = lane.cells_netlist()
        points = sweep(corner, cells, folder, LOSSES_DB, args.jobs)
        for p in points:
            f = p["figures"]
            print(f"model at {p['loss_db']:g} dB (ladder {p['ladder_loss_db']:.2f} dB): "
                  f"eye {f['model_eye_height_mv']:.1f} mVppd, {f['model_eye_width_ui']:.3f} UI, "
                  f"{f['training_failures']:.0f} training failures", flush=True)
        reach_db = crossing([p["loss_db"] for p in points],
                            [p["figures"]["model_eye_height_mv"] for p in points])
        print(f"model eye reaches {EYE_LIMIT_MV:g} mVppd at {reach_db:.2f} dB", flush=True)

        lane_run = run_point("lane", corner, cells, folder, lane_loss(reach_db), args.jobs)
        record = {"made_by": COMMAND, "corner": CORNER, "eye_limit_mv": EYE_LIMIT_MV,
                  "reach_db": reach_db, "points": points, "lane": lane_run}
        (folder / "reach.json").write_text(json.dumps(record, indent=1) + "\n")
        plot(points, lane_run, reach_db, args.plot)
        Path(args.rst).write_text(rst(points, lane_run, reach_db))
    except (ReachError, channel.ChannelError, spice.SimulationError, measure.MeasurementError,
            model.ModelError, rtl_sim.RtlSimError) as exc:
        print(f"channel reach failed: {exc}", file=sys.stderr)
        return 1

    f = lane_run["figures"]
    print(f"lane at {lane_run['loss_db']:g} dB: {f['prbs_errors']:.0f} errors in "
          f"{f['prbs_bits']:.0f} bits, eye {f['eye_height_mv']:.1f} mVppd, "
          f"{f['eye_width_ui']:.3f} UI, model {f['model_eye_height_mv']:.1f} mVppd")
    cpu = time.process_time() - started + os.times().children_user - children
    print(f"cpu_s = {cpu:.6g}")
    print(f"wrote {folder / 'reach.json'}, {args.plot} and {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
