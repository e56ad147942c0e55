from pathlib import Path

import numpy as np
import pytest
from conftest import load_bench

from moori import model, study
from moori.model import ModelParams
from moori.study import StudyError

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
SLICERS = ("pe", "me", "po", "mo")


def load_scan():
    return load_bench("margin_scan")


# Which shifts to run next

def test_scan_goes_on_where_the_lane_is_clean():
    assert study.next_shifts({0: 0, -10: 0, 10: 0, -20: 0, 20: 4}) == [-30]
    assert study.next_shifts({0: 0, -10: 0, 10: 0, -20: 2, 20: 0}) == [30]
    assert study.next_shifts({0: 0, -10: 1, 10: 0, -20: 7, 20: 1}) == []


def test_scan_stops_at_its_count_of_runs():
    clean = {s: 0 for s in (0, -10, 10, -20, 20, -30, 30, -40, 40, -50, 50)}
    assert study.next_shifts(clean) == []
    assert study.next_shifts({s: 0 for s in (0, -10, -20, -30, -40, 10)}) == [-50, 20]


def test_scan_starts_an_empty_side():
    assert study.next_shifts({0: 0}) == [-10, 10]


def test_scan_jobs_carry_the_shift():
    job = study.scan_job("ss", -20)
    command = job.command("/top")
    assert command[command.index("--phase-shift-ps") + 1] == "-20"
    assert job.name == "lane_ss_w0.15_shift_-20"


# Runs of one training

def run(folder, changed=None, phase=1712.3):
    codes = {"pe": 11, "me": -9, "po": 14, "mo": -6}
    codes.update(changed or {})
    figures = {f"code_{s}": float(c) for s, c in codes.items()}
    figures.update(prbs_errors=0.0, prbs_bits=160.0, sampling_phase_ps=phase)
    return {"folder": folder, "figures": figures}


def test_runs_of_one_training_share_codes_and_phase():
    codes, phase = study.same_training([run("a"), run("b")])
    assert codes == {"pe": 11, "me": -9, "po": 14, "mo": -6}
    assert phase == pytest.approx(1712.3e-12)


@pytest.mark.parametrize("other", [run("b", {"mo": -5}), run("b", phase=1713.0)])
def test_runs_of_another_training_fail(other):
    with pytest.raises(StudyError, match="b trained"):
        study.same_training([run("a"), other])
    with pytest.raises(StudyError):
        study.same_training([other, run("a")])


# The curves and the plot

def write_params(folder):
    """A 60 mV cursor rising over one UI and falling over half a UI, no other tap."""
    phase = 4 * UI
    t = np.array([0.0, phase - UI, phase, phase + UI / 2, 40 * UI])
    v = np.array([0.0, 0.0, 0.06, 0.0, 0.0])
    params = ModelParams(pulse_t=t, pulse_v=v, offset_mv={s: 0.0 for s in SLICERS},
                         step_mv={s: 1.0 for s in SLICERS}, clock_delay_s=15e-12,
                         noise_mv=1.0, jitter_ps=1.0, corner="tt")
    (folder / "train").mkdir(parents=True)
    params.to_json(folder / "train" / "params.json")
    return params


def test_curves_come_from_the_saved_model(tmp_path):
    scan = load_scan()
    params = write_params(tmp_path / "lane0")
    phase_ps = model.best_phase(params) * 1e12
    codes = {"code_pe": 0.0, "code_me": 0.0, "code_po": 0.0, "code_mo": 0.0}
    runs = {}
    for shift, errors in ((0.0, 0.0), (10.0, 0.0), (-10.0, 3.0)):
        runs[shift] = {"folder": str(tmp_path / "lane0"),
                       "figures": dict(codes, prbs_errors=errors, prbs_bits=160.0,
                                       sampling_phase_ps=phase_ps)}
    found = scan.curves("tt", runs)
    assert found["lane_shift_ps"] == [-10.0, 0.0, 10.0]
    assert found["lane_errors"] == [3.0, 0.0, 0.0]
    offsets = np.array(found["offset_mv"])
    height = model.analyse(params)["eye_height_at_phase_mv"]
    at_half = np.interp(height / 2, offsets, found["voltage_log10"])
    assert at_half == pytest.approx(np.log10(0.5), abs=0.05)
    assert min(found["timing_log10"]) == pytest.approx(model.analyse(params, codes={
        s: 0 for s in SLICERS}, phase_s=phase_ps * 1e-12)["ber_log10"], rel=1e-3)


def test_curves_without_the_nominal_run_fail(tmp_path):
    scan = load_scan()
    with pytest.raises(StudyError):
        scan.curves("tt", {10.0: run(str(tmp_path))})


def fake_scan(corner, errors):
    shifts = [-20.0, -10.0, 0.0, 10.0, 20.0]
    offsets = np.arange(-90, 90.5, 0.5)
    phases = np.arange(-31.25, 31.3, 0.25)
    return {"corner": corner, "noise_mv": 1.0, "jitter_ps": 1.0,
            "offset_mv": offsets.tolist(),
            "voltage_log10": (-np.maximum(0, 40 - np.abs(offsets)) ** 2 / 20).tolist(),
            "shift_ps": phases.tolist(),
            "timing_log10": (-np.maximum(0, 25 - np.abs(phases)) ** 2 / 5).tolist(),
            "lane_shift_ps": shifts, "lane_errors": errors, "lane_bits": [160.0] * 5}


def test_plot_is_small_and_mixed_lengths_fail(tmp_path):
    scan = load_scan()
    path = tmp_path / "scan.png"
    scan.plot([fake_scan("ss", [4, 0, 0, 0, 9]), fake_scan("tt", [0, 0, 0, 0, 2])], path)
    assert 5_000 < path.stat().st_size < 100_000
    other = fake_scan("tt", [0] * 5)
    other["lane_bits"] = [127.0] * 5
    with pytest.raises(StudyError):
        scan.plot([fake_scan("ss", [0] * 5), other], tmp_path / "mixed.png")
