#!/usr/bin/env python3
"""Voltage and timing bathtubs of the model at ss and tt, with the schematic lane's errors at
shifted sampling phases. Generates doc/margin_scan.png."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import model, study  # noqa: E402
from moori.study import StudyError  # noqa: E402

UI_PS = 62.5
OFFSET_STEP_MV = 0.5
OFFSET_BEYOND_MV = 30.0
PHASES_PS = np.arange(-UI_PS / 2, UI_PS / 2 + 0.1, 0.25)
FLOOR = -40.0
MOST_BYTES = 100_000


def lane_runs(corners, folder, workers):
    """Lane runs at the first shifts, then further out on each side until errors appear."""
    done = {c: {} for c in corners}
    batch = [study.scan_job(c, s) for c in corners for s in study.SCAN_FIRST_PS]
    while batch:
        for result in study.run_all(batch, folder, workers, study.SCAN_NEEDED):
            done[result.job.corner][result.job.options[0][1]] = result.record()
        batch = [study.scan_job(c, s) for c in corners
                 for s in study.next_shifts({k: r["figures"]["prbs_errors"]
                                             for k, r in done[c].items()})]
    return done


def curves(corner, runs):
    nominal = runs.get(0.0)
    if nominal is None:
        raise StudyError(f"no lane run at the trained phase at {corner}")
    codes, phase = study.same_training([runs[s] for s in sorted(runs)])
    params = model.ModelParams.from_json(ROOT / nominal["folder"] / "train" / "params.json")
    if abs(model.best_phase(params) - phase) > 0.05e-12:
        raise StudyError(f"{nominal['folder']}: the saved model does not give the lane's phase")
    thresholds = {s: params.threshold_mv(s, codes[s]) for s in model.SLICERS}
    shifts = sorted(runs)

    # far enough out to see both walls of the eye
    half = model.analyse(params, codes, phase)["eye_height_at_phase_mv"] / 2
    reach = OFFSET_STEP_MV * np.ceil((half + OFFSET_BEYOND_MV) / OFFSET_STEP_MV)
    offsets = np.arange(-reach, reach + OFFSET_STEP_MV / 2, OFFSET_STEP_MV)
    return {
        "corner": corner,
        "noise_mv": params.noise_mv,
        "jitter_ps": params.jitter_ps,
        "codes": codes,
        "sampling_phase_ps": phase * 1e12,
        "offset_mv": offsets.tolist(),
        "voltage_log10": model.voltage_bathtub(params, thresholds, phase, offsets).tolist(),
        "shift_ps": PHASES_PS.tolist(),
        "timing_log10": model.timing_bathtub(params, thresholds,
                                             phase + PHASES_PS * 1e-12).tolist(),
        "lane_shift_ps": shifts,
        "lane_errors": [runs[s]["figures"]["prbs_errors"] for s in shifts],
        "lane_bits": [runs[s]["figures"]["prbs_bits"] for s in shifts],
        "lane_folders": [runs[s]["folder"] for s in shifts],
    }


def plot(scans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    noise = {s["noise_mv"] for s in scans}
    jitter = {s["jitter_ps"] for s in scans}
    bits = {b for s in scans for b in s["lane_bits"]}
    if len(noise) != 1 or len(jitter) != 1 or len(bits) != 1:
        raise StudyError("the corners were run with different noise, jitter or lane lengths")
    model_label = (f"model (estimate, {noise.pop():g} mV rms noise, {jitter.pop():g} ps rms "
                   "jitter)")
    lane_label = f"schematic lane (errors in {bits.pop():.0f} bits)"
    colours = {"ss": "tab:red", "tt": "tab:blue"}

    fig, (volts, times) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=90)
    fig.suptitle(f"{model_label} vs {lane_label}", fontsize=9)
    for scan in scans:
        colour = colours.get(scan["corner"], "tab:gray")
        volts.plot(scan["offset_mv"], np.maximum(scan["voltage_log10"], FLOOR), color=colour,
                   lw=1.2, label=f"{scan['corner']}, model")
        times.plot(scan["shift_ps"], np.maximum(scan["timing_log10"], FLOOR), color=colour,
                   lw=1.2, label=f"{scan['corner']}, model")
    volts.set_xlabel("offset added to every trained threshold (mV)")
    times.set_xlabel("sampling phase from the trained phase (ps)")
    for ax in (volts, times):
        ax.set_ylabel("log10 error-rate estimate")
        ax.set_ylim(FLOOR, 1)
        ax.grid(alpha=0.3)

    counts = times.twinx()
    for scan in scans:
        colour = colours.get(scan["corner"], "tab:gray")
        counts.plot(scan["lane_shift_ps"], scan["lane_errors"], "o", color=colour, mfc="none",
                    ms=5, label=f"{scan['corner']}, lane")
    most = max(max(scan["lane_errors"]) for scan in scans)
    counts.set_ylabel("lane errors")
    counts.set_ylim(-0.5, max(most, 4) * 1.15 + 0.5)
    counts.yaxis.get_major_locator().set_params(integer=True)

    volts.legend(loc="upper center", fontsize=6.5)
    lines, labels = times.get_legend_handles_labels()
    more, more_labels = counts.get_legend_handles_labels()
    times.legend(lines + more, labels + more_labels, loc="upper center", fontsize=6.5)
    volts.set_title("voltage bathtub at the trained phase", fontsize=9)
    times.set_title("timing bathtub at the trained thresholds", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MOST_BYTES:
        raise StudyError(f"{path} is {size} bytes, above {MOST_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(study.SCAN_CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "margin_scan"))
    parser.add_argument("--jobs", type=int, default=8, help="lane runs at once")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "margin_scan.png"))
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    try:
        runs = lane_runs(corners, args.folder, args.jobs)
        scans = [curves(c, runs[c]) for c in corners]
        out = Path(args.folder) / "scan.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"made_by": "make margin-scan (benches/margin_scan.py)",
                                   "scans": scans}, indent=1) + "\n")
        plot(scans, args.plot)
    except (StudyError, model.ModelError) as exc:
        print(f"margin scan failed: {exc}", file=sys.stderr)
        return 1
    for scan in scans:
        for shift, errors, bits in zip(scan["lane_shift_ps"], scan["lane_errors"],
                                       scan["lane_bits"]):
            print(f"{scan['corner']}: lane at {shift:+g} ps, {errors:.0f} errors in "
                  f"{bits:.0f} bits")
    print(f"wrote {out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
