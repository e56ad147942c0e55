"""The logic bench: rx_logic in Icarus with the model as its analog side."""

import argparse
import json
import multiprocessing
import os
import resource
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# One BLAS thread, set before numpy loads. OpenBLAS's pool would otherwise spin on every core
# after each small product that the cases' model figures make.
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moori import mismatch, model, rtl_sim  # noqa: E402
from moori.rtl_sim import SLICERS  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases" / "logic"
BENCH_DIR = Path(__file__).resolve().parent / "logic"
UI = model.UI
CURSOR = 3
INJECTED_ERRORS = 48

# The transmitter sends through calibration in every case, and this share of its signal leaks
# past the short. It is at least ten times what a 1 mV residual on a 100 mV cursor gives, so a
# calibration that the signal disturbs shows up.
LEAK = max(model.CAL_LEAK, 1e-2)

# Received words before the transmitter goes quiet or starts. Calibration ends about 2260 words
# after reset and the wait gives up about 10,200 words later, so 2000 falls in the last slicer's
# calibration (the edge slicer's) and 5000 in the wait, where a search that did not wait would
# have swept most of its coarse codes on a flat input.
QUIET_FROM = 2000
SENDING_FROM = 5000
# Clock recovery: start phases a quarter UI apart, the frequency offset, and the jitter mask of
# 0.1 UIpp from 10 MHz up, rising 20 dB a decade below. Word clock period 2 ns.
START_PHASES = 8
PPM = 200.0
HOLD_WORDS = 128
WORD_S = 2e-9
JITTER_HZ = (80e6, 40e6, 10e6, 4e6, 400e3)
# Each frequency's amplitudes rise by its factor from the mask up to its cap
JITTER_STEP = {80e6: 1.2, 40e6: 1.2, 10e6: 1.2, 4e6: 1.25, 400e3: 1.5}
JITTER_CAP_UIPP = {80e6: 1.5, 40e6: 1.5, 10e6: 1.5, 4e6: 4.0, 400e3: 30.0}
JITTER_MIN_WORDS = 64

# The frequency term at the lock word within this share of the offset or these ppm
LOCK_FREQUENCY_SHARE = 0.1
LOCK_FREQUENCY_PPM = 20.0

# The far end's changes after bring-up: PRBS7 restarted half its period on, and the polarity
# bit set some words after the far end turns its polarity. The phase stays within a quarter UI
# of where it stood before the change.
FAR_END_SHIFT_BITS = 64
POLARITY_AFTER_WORDS = 32
FAR_END_SETTLE_WORDS = 64
FAR_END_HOLD_WORDS = 4000
FAR_END_PHASE_UI = 0.25

# Bring-up with the mask's jitter from reset, held for whole jitter periods
SJ_RESET_MIN_WORDS = 128


def train(params, folder, **options):
    return rtl_sim.train(params, folder, delays=rtl_sim.analog_delays(params.corner), **options)


def corner_params(corner):
    params = model.ModelParams.from_json(CASES_DIR / f"{corner}.json")
    params.cal_leak = LEAK
    return params


def seed_offsets():
    return {s: (n - p) * 1e3 for s, (p, n) in mismatch.draw(1).items()}


def tap_params(h0, h1, other, step=2.6, offsets=None, source="", noise_mv=1.0, jitter_ps=1.0):
    """A pulse made of UI-spaced taps, cursor at CURSOR UI.

    other maps a UI index relative to the cursor (not 0 or 1) to its tap in mV.
    """
    values = np.zeros(16)
    values[CURSOR] = h0
    values[CURSOR + 1] = h1
    for k, value in other.items():
        values[CURSOR + k] = value
    return model.ModelParams(pulse_t=UI * np.arange(16), pulse_v=values * 1e-3,
                             offset_mv=offsets or seed_offsets(),
                             step_mv={s: step for s in SLICERS}, clock_delay_s=0.0,
                             noise_mv=noise_mv, jitter_ps=jitter_ps, cal_leak=LEAK,
                             corner="taps", source=source or "UI-spaced taps for the logic bench")


# Cases: each returns (passed, note) from its own run folder

def near_ideal(result, ideal):
    off = {s: result["codes"][s] - ideal[s] for s in SLICERS}
    return all(abs(v) <= 1 for v in off.values()), off


def clean_training(result, ideal, label):
    close, off = near_ideal(result, ideal)
    pins = result["pins"] == result["codes"]
    ok = close and pins and result["training_failures"] == 0
    return ok, (f"{label}: codes {result['codes']}, model centre {ideal}, off by {off}, "
                f"failures {result['training_failures']}, {result['words_to_done']} words")


def case_training(corner, folder):
    params = corner_params(corner)
    result = train(params, folder)
    return clean_training(result, model.ideal_codes(params), f"{corner} case file")


def trims_off(result, params, input_mv=0.0):
    """Each trim less the code that puts its threshold at input_mv, in codes."""
    return {s: round(result["trims"][s] + (params.offset_mv[s] - input_mv) / params.step_mv[s], 2)
            for s in SLICERS}


def case_sending_through_cal(folder):
    params = corner_params("tt")
    result = train(params, folder, seed=2)
    ok, note = clean_training(result, model.ideal_codes(params), f"tt, leak {LEAK:g}, seed 2")
    off = trims_off(result, params)
    ok &= result["calibrated"] and all(abs(v) <= 1 for v in off.values())
    return ok, f"{note}; trims {result['trims']} off the offsets by {off} codes"


def quiet_flags(result, params, label, input_mv=0.0):
    off = trims_off(result, params, input_mv)
    ok = (result["wait_timeout"] and result["cdr_timeout"] and not result["cdr_locked"]
          and result["done"] and result["calibrated"]
          and not (result["h1_fail"] or result["cal_fail"] or result["coarse_fail"]
                   or result["lock_timeout"] or result["state_timeout"])
          and not any(result["h1_fail_slicers"].values())
          and all(abs(v) <= 1 for v in off.values()))
    return ok, (f"{label}: wait time-out {result['wait_timeout']}, clock-recovery time-out "
                f"{result['cdr_timeout']}, h1_fail "
                f"{result['h1_fail_slicers']}, calibrated {result['calibrated']}, trims off by "
                f"{off} codes, {result['words_to_done']} words")


def case_quiet_after_cal(folder):
    params = corner_params("tt")
    result = train(params, folder, idle_from=QUIET_FROM, idle="zero")
    return quiet_flags(result, params, f"electrical idle from word {QUIET_FROM}")


def case_never_sends(folder):
    # The leak of a static 0 is a steady input that calibration trims out with the offset
    params = corner_params("tt")
    _, h = model.taps(params.pulse_t, params.pulse_v, model.best_phase(params))
    leaked = -LEAK * float(h.sum())
    result = train(params, folder, idle_from=0, idle="low")
    return quiet_flags(result, params, f"static 0 from reset, {leaked:.2f} mV leaked", leaked)


def case_late_start(folder):
    params = corner_params("tt")
    result = train(params, folder, idle_from=0, idle_until=SENDING_FROM, idle="zero")
    ok, note = clean_training(result, model.ideal_codes(params),
                              f"electrical idle up to word {SENDING_FROM}")
    return ok and result["calibrated"], note


def case_polarity(folder):
    params = corner_params("tt")
    result = train(params, folder, swapped=True, invert=True)
    ok, note = clean_training(result, model.ideal_codes(params, inverted=True),
                              "P and N swapped, polarity bit set")
    return ok and result["calibrated"], note


# 25 mV of ISI beside h0 and h1
OTHER_ISI = {-1: -5.0, 2: 10.0, 3: 6.0, 4: 4.0}


def case_large_h1(folder):
    params = tap_params(h0=60.0, h1=70.0, other=OTHER_ISI, source="h1 larger than half the eye")
    result = train(params, folder, phase_s=CURSOR * UI)
    ideal = model.ideal_codes(params, phase_s=CURSOR * UI)
    return clean_training(result, ideal, "h0 60, h1 70, ISI 25 mV")


def case_tap_over_cursor(folder):
    params = tap_params(h0=40.0, h1=70.0, other=OTHER_ISI, source="h1 larger than the cursor")
    result = train(params, folder, phase_s=CURSOR * UI)
    ideal = model.ideal_codes(params, phase_s=CURSOR * UI)
    return clean_training(result, ideal, "h0 40, h1 70, ISI 25 mV")


def stuck_case():
    """Narrow eye, and the -h1 slicers stuck at 0 from two codes below their clean runs.

    At those coarse steps the stream is all zeros, which passes the self-synchronising check,
    and that stretch is longer than the clean run. It starts close enough to the run for the
    sweep, which stops a few dirty codes past its run, to reach it. Codes -64 and -32 stay
    live, because calibration parks the other phase at -64 and tries -32 on its way.
    """
    params = tap_params(h0=45.0, h1=30.0, other=OTHER_ISI,
                        source="narrow eye with stuck -h1 slicers")
    runs = model.error_free_codes(params, phase_s=CURSOR * UI)
    stuck = {s: [c for c in range(-63, runs[s]["low"] - 1) if c != -32] for s in ("me", "mo")}
    return params, stuck


def case_stuck(folder):
    params, stuck = stuck_case()
    result = train(params, folder, phase_s=CURSOR * UI, stuck=stuck)
    ideal = model.ideal_codes(params, phase_s=CURSOR * UI)
    return clean_training(result, ideal, f"me stuck at 0 up to code {max(stuck['me'])}, mo up to "
                                         f"{max(stuck['mo'])}, -32 live")


def case_rail(folder):
    """pe's run is cut by code 63 and keeps 39 codes, po keeps fewer than 17 and must fail.

    Noise and jitter are cut to a fifth here, because they move only the inner edge of a cut run
    and the expected centres come from the noise-free model.
    """
    offsets = seed_offsets()
    offsets.update(pe=-30.0, po=-75.0)
    params = tap_params(h0=80.0, h1=70.0, other=OTHER_ISI, step=1.8, offsets=offsets,
                        source="runs cut by the DAC's rail", noise_mv=0.2, jitter_ps=0.2)
    result = train(params, folder, phase_s=CURSOR * UI)
    runs = model.error_free_codes(params, phase_s=CURSOR * UI)
    notes, ok = [], not (result["lock_timeout"] or result["state_timeout"])
    for s in SLICERS:
        run = runs[s]
        length = run["high"] - run["low"] + 1
        fail = run["cut"] and length < 17
        if fail:
            good = result["h1_fail_slicers"][s]
        else:
            good = not result["h1_fail_slicers"][s] and abs(result["codes"][s] - run["code"]) <= 1
        ok &= good and not result["cal_fail_slicers"][s]
        notes.append(f"{s} run {run['low']}..{run['high']}{' cut' if run['cut'] else ''} "
                     f"{'h1_fail expected' if fail else 'centre ' + str(run['code'])}, "
                     f"got {'h1_fail' if result['h1_fail_slicers'][s] else result['codes'][s]}")
    return ok, "; ".join(notes)


def case_cal_fail(folder):
    params = corner_params("tt")
    params.offset_mv["pe"] = 250.0
    result = train(params, folder)
    flags = result["cal_fail_slicers"]

    # po can't be observed here: it needs both even slicers forced to 1 at -64, and pe can't be.
    # Its flag follows from pe's and isn't judged.
    ok = (flags["pe"] and not flags["me"] and not flags["mo"] and result["cal_fail"]
          and not result["state_timeout"] and result["done"] and result["trims"]["pe"] == -64)
    return ok, (f"pe offset 250 mV: cal_fail {flags}, trim pe {result['trims']['pe']}, "
                f"state time-out {result['state_timeout']}, {result['words_to_done']} words")


def case_no_h1(folder):
    params = tap_params(h0=30.0, h1=10.0, other={-1: -10.0, 2: 20.0, 3: 10.0, 4: 5.0},
                        source="closed eye")
    result = train(params, folder, phase_s=CURSOR * UI)
    ok = all(result["h1_fail_slicers"].values()) and result["h1_fail"] and result["done"] \
        and not result["state_timeout"]
    return ok, (f"closed eye: h1_fail {result['h1_fail_slicers']}, coarse_fail "
                f"{result['coarse_fail']}, lock time-out {result['lock_timeout']}")


def case_lock_timeout(folder):
    # A transmitter stuck at 0 ends in the wait, so this one sends PRBS31 to the PRBS7 check.
    # That has transitions but no clean word, and the search reaches the lock and stays there.
    result = train(corner_params("tt"), folder, pattern="prbs31", checked="prbs7")
    ok = result["lock_timeout"] and result["done"] and not result["state_timeout"] \
        and not result["locked"] and not result["wait_timeout"]
    return ok, (f"PRBS31 sent, PRBS7 checked: lock time-out {result['lock_timeout']}, locked "
                f"{result['locked']}, wait time-out {result['wait_timeout']}, "
                f"{result['words_to_done']} words")


def case_injected(folder):
    params = corner_params("tt")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    params.to_json(path / "params.json")
    config = {"params": str(path / "params.json"), "seed": 1, "pattern": "prbs31",
              "delays": rtl_sim.analog_delays(params.corner),
              "errors": INJECTED_ERRORS}
    result = rtl_sim.simulate(path, "cases", "injected_errors", config, python_path=[BENCH_DIR])
    trained = rtl_sim.summarize(result)
    injected = result["injected"]
    total = sum(injected.values())
    counted = {s: result["after"][s] - result["before"][s] for s in SLICERS}
    sync = result["after"]["sync_errors"] - result["before"]["sync_errors"]
    clean_before = all(result["before"][s] == 0 for s in (*SLICERS, "sync_errors"))
    ok = (trained["training_failures"] == 0 and clean_before and result["flips_left"] == 0
          and total == INJECTED_ERRORS and counted == injected and sync == 3 * total)
    return ok, (f"PRBS31: injected {injected}, counted {counted}, self-synchronising {sync} "
                f"(3 per error), errors before injection {result['before']}")


def case_registers(folder):
    result = rtl_sim.simulate(folder, "cases", "registers", {}, python_path=[BENCH_DIR])
    missed = [c for c in result["checks"] if not c["ok"]]
    note = f"{len(result['checks'])} checks"
    if missed:
        note += "; missed: " + "; ".join(f"{c['name']} (got {c['got']}, want {c['want']})"
                                          for c in missed)
    return not missed and len(result["checks"]) > 0, note


def case_cdr_registers(folder):
    config = {"delays": rtl_sim.analog_delays(None)}
    result = rtl_sim.simulate(folder, "cases", "clock_recovery", config, python_path=[BENCH_DIR])
    missed = [c for c in result["checks"] if not c["ok"]]
    note = (f"{len(result['checks'])} checks, {result['delay_words']} words from an early word on "
            f"d to its code, {result['loop_delay_words']:.2f} words from a sample at the slicer to "
            f"the clock at its code (capture path {result['path_ps']:.1f} ps, lines and "
            f"interpolator {result['apply_ps']:.0f} ps), alignments {result['alignments']}")
    if missed:
        note += "; missed: " + "; ".join(f"{c['name']} (got {c['got']}, want {c['want']})"
                                          for c in missed)
    return not missed and len(result["checks"]) > 0, note, result


def case_control_lines(folder):
    result = rtl_sim.simulate(folder, "cases", "control_lines", {}, python_path=[BENCH_DIR])
    wrong = result["wrong"]
    covered = (result["dac_codes"] == 4 * 128 and result["edge_dac_codes"] == 128
               and result["phase_codes"] == 64)
    note = (f"{result['steps']} steps, {result['dac_codes']} slicer and {result['edge_dac_codes']} "
            f"edge DAC codes, {result['phase_codes']} phase codes")
    for kind, found in wrong.items():
        if found:
            note += f"; {len(found)} wrong {kind} lines, first {found[0]}"
    return covered and not any(wrong.values()), note


# Clock recovery on the clocked model

def link_errors(result):
    counts = result["counters"]
    return sum(counts[s] for s in SLICERS), counts["sync_errors"], counts["words"]


def clock_note(result):
    errors, sync, words = link_errors(result)

    def shown(value, form):
        return "none" if value is None else format(value, form)

    return (f"failures {result['training_failures']}, {result['words_to_done']} words to done, "
            f"clock recovery locked {result['cdr_locked']}, time-out {result['cdr_timeout']}, "
            f"{errors} errors and {sync} sync errors in {words} words, sampling phase moved "
            f"{shown(result['phase_drift_ui'], '.2f')} UI after the clock lock, mean code "
            f"{shown(result['pi_code_mean'], '.2f')}, limit cycle "
            f"{shown(result['pi_code_peak_to_peak'], 'g')} codes peak to peak, frequency term "
            f"{result['cdr_frequency']}")


def locked_clean(result):
    errors, sync, words = link_errors(result)
    # A slip of the clock by a bit during the h1 search can still train cleanly, so the sampling
    # phase must stay within half a UI of where the clock lock left it
    return (result["training_failures"] == 0 and result["cdr_locked"] and not result["cdr_timeout"]
            and errors == 0 and sync == 0 and words >= HOLD_WORDS - 16
            and result["pins"] == result["codes"]
            and result["pi_code_mean"] is not None and result["phase_drift_ui"] is not None
            and result["phase_drift_ui"] < 0.5)


def case_start_phase(index, folder):
    params = corner_params("tt")
    phase = index * UI / 4
    result = train(params, folder, clock_phase_s=phase, hold_words=HOLD_WORDS)
    return locked_clean(result), f"tt, clock {phase * 1e12:.2f} ps: {clock_note(result)}", result


def frequency_ppm(lsb):
    """The frequency term in ppm of the receiver's clock: 2^-10 code a word, 1024 codes a word."""
    return -lsb / 1024 / (32 * 32) * 1e6


def lock_note(result):
    if result["lock_word"] is None:
        return "no lock word"
    return (f"lock after {result['lock_word']} words with the frequency term at "
            f"{frequency_ppm(result['lock_frequency']):+.1f} ppm")


def case_ppm(ppm, folder):
    # A faster transmitter needs the code to fall, so the frequency term reads negative
    result = train(corner_params("ss"), folder, clock_phase_s=0.0, ppm=ppm,
                           hold_words=HOLD_WORDS)
    learned = frequency_ppm(result["cdr_frequency"])
    at_lock = None if result["lock_frequency"] is None else frequency_ppm(result["lock_frequency"])
    ok = (locked_clean(result) and abs(learned - ppm) <= 0.25 * abs(ppm) and at_lock is not None
          and abs(at_lock - ppm) <= max(LOCK_FREQUENCY_SHARE * abs(ppm), LOCK_FREQUENCY_PPM))
    return ok, (f"ss, {ppm:+g} ppm, {lock_note(result)}, learned {learned:+.1f} ppm: "
                f"{clock_note(result)}"), result


def case_far_end(change, folder):
    """Trained at ss with +200 ppm on PRBS7, then the far end changes and the link runs on."""
    params = corner_params("ss")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    params.to_json(path / "params.json")
    config = {"params": str(path / "params.json"), "seed": 1, "pattern": "prbs7",
              "clock": {"clock_phase_s": 0.0, "ppm": PPM}, "change": change,
              "delays": rtl_sim.analog_delays(params.corner),
              "shift_bits": FAR_END_SHIFT_BITS, "polarity_after_words": POLARITY_AFTER_WORDS,
              "before_words": HOLD_WORDS, "settle_words": FAR_END_SETTLE_WORDS,
              "hold_words": FAR_END_HOLD_WORDS}
    result = rtl_sim.simulate(path, "cases", "far_end_change", config, python_path=[BENCH_DIR])
    trained = rtl_sim.summarize(result)
    if result["words_to_done"] is None:
        return False, f"{change}: no done, failures {trained['training_failures']}", None
    reference = float(np.mean(result["reference_phases"]))
    phases = np.array(result["phases"])
    moved = float(np.max(np.abs(phases - reference)) / UI)
    sync, words = result["after"]["sync_errors"], result["after"]["words"]
    held = len(phases)
    ok = (trained["training_failures"] == 0 and result["cdr_locked"] and sync == 0
          and held >= FAR_END_HOLD_WORDS and moved < FAR_END_PHASE_UI)
    labels = {"prbs31": "far end and checker to PRBS31",
              "restart": f"far end restarts PRBS7 {FAR_END_SHIFT_BITS} bits on",
              "swap": f"far end swapped, polarity bit {POLARITY_AFTER_WORDS} words later"}
    return ok, (f"ss, {PPM:+g} ppm, {labels[change]}: failures {trained['training_failures']}, "
                f"{result['words_to_done']} words to done, {held} words held, {sync} sync errors "
                f"in the last {words} words, sampling phase within {moved:.2f} UI of its mean "
                f"before the change, clock recovery locked {result['cdr_locked']}, frequency term "
                f"{frequency_ppm(result['cdr_frequency']):+.1f} ppm"), None


def jitter_mask(hz):
    return 0.1 * max(1.0, 10e6 / hz)


def jitter_label(hz):
    return f"{hz / 1e6:g}m" if hz >= 1e6 else f"{hz / 1e3:g}k"


def jitter_points():
    points = []
    for hz in JITTER_HZ:
        period = 1 / (hz * WORD_S)
        hold = int(np.ceil(np.ceil(JITTER_MIN_WORDS / period) * period))
        mask = jitter_mask(hz)
        count = int(np.log(JITTER_CAP_UIPP[hz] / mask) / np.log(JITTER_STEP[hz]))
        points.append({"hz": hz, "mask_uipp": mask, "hold_words": hold,
                       "amplitudes": [round(mask * JITTER_STEP[hz] ** k, 4)
                                      for k in range(1, count + 1)]})
    return points


def case_jitter(folder):
    params = corner_params("ss")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    params.to_json(path / "params.json")
    config = {"params": str(path / "params.json"), "seed": 1, "pattern": "prbs7",
              "clock": {"clock_phase_s": 0.0, "rj_ps": 1.0}, "points": jitter_points(),
              "delays": rtl_sim.analog_delays(params.corner)}
    result = rtl_sim.simulate(path, "cases", "jitter_tolerance", config, python_path=[BENCH_DIR])
    trained = rtl_sim.summarize(result)
    ok = trained["training_failures"] == 0 and len(result["frequencies"]) == len(JITTER_HZ)
    notes, tolerance = [], {}
    for found in result["frequencies"]:
        steps = found["steps"]
        clean = [step["uipp"] for step in steps if step["sync_errors"] == 0]
        at_mask = steps[0]["sync_errors"] == 0
        ok &= at_mask
        ran_out = len(clean) == len(steps)
        tolerance[found["hz"]] = (max(clean) if clean else 0.0, ran_out)
        notes.append(f"{found['hz'] / 1e6:g} MHz: mask {found['mask_uipp']:g} UIpp "
                     f"{'clean' if at_mask else str(steps[0]['sync_errors']) + ' sync errors'}, "
                     f"tolerated {tolerance[found['hz']][0]:g} UIpp"
                     f"{' (largest step tried)' if ran_out else ''}"
                     f"{', brought up again' if found['brought_up_again'] else ''}")
    note = f"ss, 1 ps rms: " + "; ".join(notes)
    return ok, note, tolerance


def jitter_hold_words(hz):
    period = 1 / (hz * WORD_S)
    return int(np.ceil(np.ceil(SJ_RESET_MIN_WORDS / period) * period))


def case_jitter_from_reset(corner, hz, folder):
    mask = jitter_mask(hz)
    hold = jitter_hold_words(hz)
    result = train(corner_params(corner), folder, clock_phase_s=0.0, sj_uipp=mask,
                           sj_hz=hz, rj_ps=1.0, hold_words=hold)
    errors, sync, words = link_errors(result)
    ok = (result["training_failures"] == 0 and result["cdr_locked"] and not result["cdr_timeout"]
          and errors == 0 and sync == 0 and words >= hold - 16
          and result["pins"] == result["codes"])
    return ok, (f"{corner}, {mask:g} UIpp at {hz / 1e6:g} MHz from reset: failures "
                f"{result['training_failures']}, {result['words_to_done']} words to done, "
                f"{lock_note(result)}, clock recovery locked {result['cdr_locked']}, time-out "
                f"{result['cdr_timeout']}, {errors} errors and {sync} sync errors in {words} "
                f"words"), None


def case_reset(folder):
    result = rtl_sim.simulate(folder, "cases", "reset_outputs", {}, python_path=[BENCH_DIR])
    unknown = int(result["unknown_bits"])
    bad = {k: v for part in ("in_reset", "after_reset") for k, v in result[part].items() if v}
    return unknown == 0, f"unknown output bits {unknown}{', ' + str(bad) if bad else ''}", unknown


CASES = {
    "train_tt": lambda f: case_training("tt", f),
    "train_ss": lambda f: case_training("ss", f),
    "train_ff": lambda f: case_training("ff", f),
    "sending_through_cal": case_sending_through_cal,
    "quiet_after_cal": case_quiet_after_cal,
    "never_sends": case_never_sends,
    "late_start": case_late_start,
    "polarity_swap": case_polarity,
    "large_h1": case_large_h1,
    "stuck_coarse": case_stuck,
    "rail_cut": case_rail,
    "cal_fail": case_cal_fail,
    "no_h1_code": case_no_h1,
    "lock_timeout": case_lock_timeout,
    "prbs31_injected": case_injected,
    "registers": case_registers,
    "cdr_registers": case_cdr_registers,
    "control_lines": case_control_lines,
    **{f"cdr_start_{k}": (lambda f, k=k: case_start_phase(k, f)) for k in range(START_PHASES)},
    "cdr_ppm_plus": lambda f: case_ppm(PPM, f),
    "cdr_ppm_minus": lambda f: case_ppm(-PPM, f),
    "cdr_jitter": case_jitter,
    **{f"cdr_far_{change}": (lambda f, c=change: case_far_end(c, f))
       for change in ("prbs31", "restart", "swap")},
    **{f"cdr_sj_reset_{corner}_{jitter_label(hz)}": (lambda f, c=corner, h=hz:
                                                     case_jitter_from_reset(c, h, f))
       for corner in ("tt", "ss", "ff") for hz in JITTER_HZ},
    "reset": case_reset,
    "tap_over_cursor": case_tap_over_cursor,
}

# Cases that fail today. They run and print, and stand in signoff/pending, but don't count
# in failures. With h1 over the cursor the coarse step locks onto the pattern one UI late.
LISTED_MISSES = {"tap_over_cursor"}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_case(name, folder):
    """(name, passed, note, the case's figures or None, error text or None, CPU seconds).

    Cases run one at a time in each worker process, so the worker's CPU time over a case is
    the case's own and its simulators'.
    """
    start = cpu_seconds()
    try:
        out = CASES[name](Path(folder) / name)
    except Exception as exc:  # a crash is reported by the caller, never counted as a pass
        return (name, False, "", None, f"{type(exc).__name__}: {exc}\n{traceback.format_exc()}",
                cpu_seconds() - start)
    figures = out[2] if len(out) > 2 else None
    return name, bool(out[0]), out[1], figures, None, cpu_seconds() - start


def clock_figures(outcomes):
    """Lines of the clock-recovery figures from the cases that ran, each case's own or none."""
    found = {o[0]: o[3] for o in outcomes if o[3] is not None and not o[4]}
    lines = []
    starts = {k: found[f"cdr_start_{k}"] for k in range(START_PHASES)
              if f"cdr_start_{k}" in found and found[f"cdr_start_{k}"]["pi_code_mean"] is not None}
    spreads = [r["pi_code_peak_to_peak"] for r in starts.values()]
    if 0 in starts:
        lines.append(f"cdr_mean_code_tt = {starts[0]['pi_code_mean']:.2f}")

    # A start a quarter UI later moves the code that holds the same instant down by 8, and a
    # lock on the next crossing moves it by 32, so the lock point is compared modulo one UI
    if len(starts) > 1:
        points = [(r["pi_code_mean"] + 8 * k) % 32 for k, r in starts.items()]
        offsets = [(p - points[0] + 16) % 32 - 16 for p in points]
        lines.append(f"cdr_lock_point_spread_codes = {max(offsets) - min(offsets):.2f}")
    if spreads:
        lines.append(f"cdr_limit_cycle_codes = {max(spreads):g}")
    if "cdr_registers" in found and found["cdr_registers"]["loop_delay_words"] is not None:
        lines.append(f"cdr_loop_delay_words = {found['cdr_registers']['loop_delay_words']:.2f}")
    for name, sign in (("plus", "+"), ("minus", "-")):
        result = found.get(f"cdr_ppm_{name}")
        if result is not None and result["lock_frequency"] is not None:
            lines.append(f"cdr_lock_frequency_ppm_{name} = "
                         f"{frequency_ppm(result['lock_frequency']):.1f}")
    if "cdr_jitter" in found:
        for hz, (uipp, _) in found["cdr_jitter"].items():
            lines.append(f"jitter_tolerance_uipp_{jitter_label(float(hz))} = {uipp:g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "work" / "logic"))
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    names = args.case or list(CASES)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = cpu_seconds()
    with ProcessPoolExecutor(max(1, args.jobs), mp_context=multiprocessing.get_context("fork")) \
            as pool:
        outcomes = list(pool.map(run_case, names, [folder] * len(names)))
    print(f"logic bench: {cpu_seconds() - start:.1f} s CPU in all")

    crashed = [o for o in outcomes if o[4]]
    for name, passed, note, _, error, cpu in outcomes:
        if error:
            print(f"CRASH {name} ({cpu:.1f} s CPU): {error}", file=sys.stderr)
        else:
            print(f"{'pass' if passed else 'MISS'}  {name:19s} {cpu:6.1f} s CPU  {note}")
    if crashed:
        print(f"logic bench: {len(crashed)} case(s) could not run", file=sys.stderr)
        return 1
    reset = [o[3] for o in outcomes if o[0] == "reset"]
    if args.case is None and (len(reset) != 1 or reset[0] is None):
        print("logic bench: the reset test left no count", file=sys.stderr)
        return 1

    listed = [o for o in outcomes if o[0] in LISTED_MISSES]
    for name, passed, *_ in listed:
        if passed:
            print(f"logic bench: listed miss {name} now passes, so take it off the list")
    print(f"failures = {sum(not o[1] for o in outcomes if o[0] not in LISTED_MISSES)}")
    print(f"listed_misses = {sum(not o[1] for o in listed)}")
    print(f"cases = {len(outcomes)}")
    if reset and reset[0] is not None:
        print(f"reset_unknown_bits = {reset[0]}")
    for line in clock_figures(outcomes):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
