import importlib.util
import json
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import logsumexp

from moori import model
from moori.model import AnalogSide, ModelError, ModelParams
from moori.prbs import prbs7

CASES = Path(__file__).parent / "cases" / "model"
UI = 62.5e-12
SLICERS = ("pe", "me", "po", "mo")


def tap_pulse(taps_mv, phase=30e-12, step=0.5e-12, length=40):
    """A pulse that passes through taps_mv[k] at phase + k UI and is linear in between."""
    t = np.arange(0, length * UI, step)
    k = np.arange(-2, length)
    points = np.array([taps_mv.get(int(i), 0.0) for i in k]) * 1e-3
    return t, np.interp(t, phase + k * UI, points, left=0.0, right=0.0)


def params_for(t, v, offset=0.0, step=1.0, noise=0.0, jitter=0.0, **extra):
    return ModelParams(pulse_t=t, pulse_v=v, offset_mv={s: offset for s in SLICERS},
                       step_mv={s: step for s in SLICERS}, clock_delay_s=15e-12,
                       noise_mv=noise, jitter_ps=jitter, corner="test", **extra)


# h0 60, h1 70, residual ISI 25 mV: h1 beyond half the eye, so the tap must work
BIG_H1 = {0: 60.0, 1: 70.0, 2: 15.0, 3: -10.0}
PHASE = 30e-12


def big_h1_side(**kwargs):
    # 3 mV a code, so either rail is beyond every level (at most 155 mV)
    t, v = tap_pulse(BIG_H1, PHASE)
    return AnalogSide(params_for(t, v, step=3.0), phase_s=PHASE, **kwargs)


def run_words(side, codes, count, cal_short=False):
    return np.array([side.word(codes, cal_short) for _ in range(count)], dtype=np.int8)


# Pulse files

def test_pulse_file_is_read_with_comments():
    t, v = model.read_pulse(CASES / "pulse_known.txt")
    assert len(t) == len(v) == 5
    assert t[1] == pytest.approx(62.5e-12)
    assert v[2] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "comments_only.txt", "garbled.txt",
                                  "one_column.txt", "time_backwards.txt", "not_finite.txt"])
def test_bad_pulse_file_fails(name):
    with pytest.raises(ModelError):
        model.read_pulse(CASES / name)


# Parameters

def test_params_round_trip(tmp_path):
    t, v = tap_pulse(BIG_H1)
    params = params_for(t, v, offset=2.5, step=2.2, noise=1.0, jitter=1.0, measured_noise_mv=2.1)
    path = tmp_path / "params.json"
    params.to_json(path)
    again = ModelParams.from_json(path)
    assert np.array_equal(again.pulse_t, params.pulse_t)
    assert np.array_equal(again.pulse_v, params.pulse_v)
    assert again.offset_mv == params.offset_mv
    assert again.step_mv == params.step_mv
    assert again.clock_delay_s == params.clock_delay_s
    assert again.measured_noise_mv == 2.1
    assert again.corner == "test"


def test_params_take_a_pulse_file_beside_them():
    params = ModelParams.from_json(CASES / "params_known.json")
    assert len(params.pulse_t) == 5
    assert params.noise_mv == 1.0 and params.jitter_ps == 1.0
    assert params.step_mv["mo"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["missing.json", "garbled.json", "no_step.json",
                                  "bad_slicer.json", "missing_pulse.json"])
def test_bad_params_file_fails(name):
    with pytest.raises(ModelError):
        ModelParams.from_json(CASES / name)


def test_params_refuse_mismatched_pulse():
    t, v = tap_pulse(BIG_H1)
    with pytest.raises(ModelError):
        params_for(t, v[:-1])


# Analog side: decisions

def test_sent_bits_come_back_with_the_tap_working():
    side = big_h1_side()
    centres = model.error_free_codes(side.params, phase_s=PHASE)
    codes = {s: centres[s]["code"] for s in SLICERS}
    words = run_words(side, codes, 200)
    received = words.reshape(-1)
    sent = side.sent_bits
    assert len(sent) == len(received) + side.lag_bits
    assert np.array_equal(received, sent[side.lag_bits:])
    assert np.array_equal(side.aligned_sent, sent[side.lag_bits:])


def test_tap_off_makes_errors():
    # both slicers of a phase on one threshold: with h1 past half the eye one class breaks
    side = big_h1_side()
    codes = {s: 0 for s in SLICERS}
    received = run_words(side, codes, 100).reshape(-1)
    assert (received != side.aligned_sent).mean() > 0.2


def test_word_order_and_phases():
    # a threshold above every level on the odd phase zeroes d1, d3, d5 and d7 only
    side = big_h1_side()
    centres = model.error_free_codes(side.params, phase_s=PHASE)
    codes = {s: centres[s]["code"] for s in SLICERS}
    codes["po"] = codes["mo"] = 63
    words = run_words(side, codes, 50)
    assert not words[:, 1::2].any()

    # every even bit then goes through the -h1 slicer, which is right after a sent 0
    received = words.reshape(-1)
    sent = side.aligned_sent
    even = np.arange(2, len(received), 2)
    after_zero = even[sent[even - 1] == 0]
    assert np.array_equal(received[after_zero], sent[after_zero])
    assert received[even].any()


def test_threshold_sign():
    # code +63 puts the threshold above every level, -64 below every level
    side = big_h1_side()
    assert not run_words(side, {s: 63 for s in SLICERS}, 20).any()
    side = big_h1_side()
    assert run_words(side, {s: -64 for s in SLICERS}, 20).all()


def test_offset_moves_the_threshold_up():
    t, v = tap_pulse(BIG_H1, PHASE)
    # offset +200 mV at code 0 is above every level
    side = AnalogSide(params_for(t, v, offset=200.0), phase_s=PHASE)
    assert not run_words(side, {s: 0 for s in SLICERS}, 20).any()
    side = AnalogSide(params_for(t, v, offset=-200.0), phase_s=PHASE)
    assert run_words(side, {s: 0 for s in SLICERS}, 20).all()


def test_select_follows_the_previous_received_bit():
    # pe sees only bits after a received 1, me only bits after a received 0
    side = big_h1_side()
    centres = model.error_free_codes(side.params, phase_s=PHASE)
    codes = {s: centres[s]["code"] for s in SLICERS}
    codes["pe"] = 63
    received = run_words(side, codes, 100).reshape(-1)
    sent = side.aligned_sent
    even = np.arange(2, len(received), 2)
    after_one = even[received[even - 1] == 1]
    after_zero = even[(received[even - 1] == 0) & (sent[even - 1] == 0)]
    assert len(after_one) > 20 and len(after_zero) > 20
    assert not received[after_one].any()
    assert np.array_equal(received[after_zero], sent[after_zero])


def test_stuck_code_sticks_at_zero():
    for code, stuck in ((5, True), (6, False)):
        side = big_h1_side(stuck={"pe": {5}})
        centres = model.error_free_codes(side.params, phase_s=PHASE)
        codes = {s: centres[s]["code"] for s in SLICERS}
        codes["pe"] = code
        received = run_words(side, codes, 100).reshape(-1)
        even = np.arange(2, len(received), 2)
        after_one = even[received[even - 1] == 1]
        assert len(after_one) > 20
        assert received[after_one].any() != stuck, code


def test_patterns():
    t, v = tap_pulse(BIG_H1, PHASE)
    codes = None
    for pattern, check in (("prbs7", lambda s: np.array_equal(s, np.resize(prbs7(127), len(s)))),
                           ("prbs31", lambda s: not np.any(s[31:] ^ s[3:-28] ^ s[:-31])),
                           ("zeros", lambda s: not s.any())):
        side = AnalogSide(params_for(t, v), pattern=pattern, phase_s=PHASE)
        if codes is None:
            centres = model.error_free_codes(side.params, phase_s=PHASE)
            codes = {s: centres[s]["code"] for s in SLICERS}
        # 1200 words run over more than two of the side's refills
        received = run_words(side, codes, 1200).reshape(-1)
        assert len(received) > 2 * AnalogSide.CHUNK
        assert check(side.sent_bits), pattern
        assert np.array_equal(received, side.aligned_sent), pattern


def test_unknown_pattern_and_bad_codes_fail():
    t, v = tap_pulse(BIG_H1, PHASE)
    with pytest.raises(ValueError):
        AnalogSide(params_for(t, v), pattern="prbs9")
    side = AnalogSide(params_for(t, v), phase_s=PHASE)
    with pytest.raises(ValueError):
        side.word({"pe": 0, "me": 0, "po": 0}, False)
    with pytest.raises(ValueError):
        side.word({"pe": 64, "me": 0, "po": 0, "mo": 0}, False)
    with pytest.raises(ValueError):
        side.word({"pe": 1.5, "me": 0, "po": 0, "mo": 0}, False)


# Analog side: noise, jitter and calibration short

@pytest.mark.parametrize("threshold_mv, ones", [(0.0, 0.5), (1.0, 0.1587), (-1.0, 0.8413)])
def test_cal_short_is_noise_around_zero(threshold_mv, ones):
    # every slicer on one threshold, so the select does not matter; 1 mV rms noise
    t, v = tap_pulse(BIG_H1, PHASE)
    side = AnalogSide(params_for(t, v, offset=threshold_mv, noise=1.0), phase_s=PHASE, seed=3)
    words = run_words(side, {s: 0 for s in SLICERS}, 2000, cal_short=True)
    assert words.mean() == pytest.approx(ones, abs=0.015)


def test_noise_is_seeded():
    t, v = tap_pulse(BIG_H1, PHASE)
    params = params_for(t, v, noise=1.0)
    codes = {s: 0 for s in SLICERS}
    first = run_words(AnalogSide(params, seed=5, phase_s=PHASE), codes, 100, cal_short=True)
    again = run_words(AnalogSide(params, seed=5, phase_s=PHASE), codes, 100, cal_short=True)
    other = run_words(AnalogSide(params, seed=6, phase_s=PHASE), codes, 100, cal_short=True)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)



def levels_of(side, codes, count, cal_short=False):
    out = []
    for _ in range(count):
        side.word(codes, cal_short)
        out.append(side.last_input_mv.copy())
    return np.concatenate(out)


@pytest.mark.parametrize("leak", [0.0, 0.25, 1.0])
def test_cal_short_passes_the_leak_times_the_signal(leak):
    # no noise, so a leak of 0 leaves nothing and a leak of 1 the whole signal
    t, v = tap_pulse(BIG_H1, PHASE)
    codes = {s: 0 for s in SLICERS}
    shorted = levels_of(AnalogSide(params_for(t, v, cal_leak=leak), phase_s=PHASE), codes, 300,
                        cal_short=True)
    sending = levels_of(AnalogSide(params_for(t, v), phase_s=PHASE), codes, 300)
    assert np.abs(sending).max() > 50.0
    assert np.allclose(shorted, leak * sending, rtol=0, atol=1e-12)


def test_cal_short_with_a_leak_keeps_the_noise():
    t, v = tap_pulse(BIG_H1, PHASE)
    codes = {s: 0 for s in SLICERS}
    quiet = levels_of(AnalogSide(params_for(t, v, noise=1.0, cal_leak=0.0), phase_s=PHASE, seed=4),
                      codes, 500, cal_short=True)
    leaky = levels_of(AnalogSide(params_for(t, v, noise=1.0, cal_leak=0.1), phase_s=PHASE, seed=4),
                      codes, 500, cal_short=True)
    signal = levels_of(AnalogSide(params_for(t, v), phase_s=PHASE), codes, 500)
    assert np.std(quiet) == pytest.approx(1.0, rel=0.05)
    assert np.allclose(leaky - quiet, 0.1 * signal, atol=1e-9)


@pytest.mark.parametrize("leak", [-0.01, 1.5, float("nan"), "0.1", None])
def test_bad_leak_fails(leak):
    t, v = tap_pulse(BIG_H1, PHASE)
    with pytest.raises(ModelError):
        params_for(t, v, cal_leak=leak)


def test_leak_round_trip_and_default(tmp_path):
    t, v = tap_pulse(BIG_H1, PHASE)
    assert params_for(t, v).cal_leak == model.CAL_LEAK
    params_for(t, v, cal_leak=0.0123).to_json(tmp_path / "params.json")
    assert ModelParams.from_json(tmp_path / "params.json").cal_leak == 0.0123


def test_swapped_channel_inverts_every_level():
    t, v = tap_pulse(BIG_H1, PHASE)
    codes = {s: 0 for s in SLICERS}
    straight = levels_of(AnalogSide(params_for(t, v), phase_s=PHASE), codes, 300)
    swapped = levels_of(AnalogSide(params_for(t, v), phase_s=PHASE, swapped=True), codes, 300)
    assert np.abs(straight).max() > 50.0
    assert np.array_equal(swapped, -straight)


def test_swapped_channel_delivers_the_complement_at_its_centres():
    side = big_h1_side(swapped=True)
    centres = model.ideal_codes(side.params, phase_s=PHASE, inverted=True)
    received = run_words(side, centres, 400).reshape(-1)
    assert np.array_equal(received, 1 - side.aligned_sent)


@pytest.mark.parametrize("idle, level", [("zero", 0.0), ("low", -sum(BIG_H1.values()))])
def test_idle_transmitter_sends_no_transitions(idle, level):
    # idle over words 40 to 99; the taps reach 3 UI, so word 41 on is settled
    side = big_h1_side(idle_from=40, idle_until=100, idle=idle)
    codes = {s: 5 for s in SLICERS}
    levels = levels_of(side, codes, 160).reshape(-1, 8)
    assert np.allclose(levels[41:100], level, atol=1e-9)
    assert np.ptp(levels[:40]) > 100.0 and np.ptp(levels[101:]) > 100.0

    # a threshold of 15 mV and no noise: the idle words read all 0
    side = big_h1_side(idle_from=40, idle_until=100, idle=idle)
    words = run_words(side, codes, 160)
    assert not words[41:100].any()
    assert words[:40].any() and words[101:].any()
    assert not side.sent_bits[8 * 40 + side.lag_bits:8 * 100 + side.lag_bits].any()


def test_idle_to_the_end():
    side = big_h1_side(idle_from=3)
    levels = levels_of(side, {s: 0 for s in SLICERS}, 1200).reshape(-1, 8)
    assert not levels[4:].any()


@pytest.mark.parametrize("kwargs", [{"idle": "high"}, {"idle_from": -1}, {"idle_from": 2.5},
                                    {"idle_from": True}, {"idle_until": 10},
                                    {"idle_from": 10, "idle_until": 10}])
def test_garbled_idle_fails(kwargs):
    with pytest.raises(ValueError):
        big_h1_side(**kwargs)


def test_jitter_scales_with_the_slope():
    # cursor on a straight 2.4 mV/ps edge, every other tap zero
    t = np.arange(0, 400e-12, 0.25e-12)
    v = np.interp(t, [0, 10e-12, 60e-12, 100e-12], [0, 0, 0.12, 0])
    side = AnalogSide(params_for(t, v, jitter=1.0), phase_s=40e-12, seed=2)
    codes = {s: 0 for s in SLICERS}
    levels = []
    for _ in range(1000):
        side.word(codes, False)
        levels.append(side.last_input_mv.copy())
    levels = np.concatenate(levels)
    sent = side.aligned_sent * 2 - 1
    deviation = levels - 72.0 * sent
    assert np.std(deviation) == pytest.approx(2.4, rel=0.05)


def test_sixteen_thousand_words_are_fast():
    t, v = tap_pulse(BIG_H1, PHASE)
    side = AnalogSide(params_for(t, v, noise=1.0, jitter=1.0), pattern="prbs31", phase_s=PHASE)
    codes = {s: 0 for s in SLICERS}
    started = time.perf_counter()
    for k in range(16000):
        side.word(codes, k % 3 == 0)
    assert time.perf_counter() - started < 5.0


# Ideal centres

def test_error_free_range_from_peak_distortion():
    # prev 1: lowest 1 is 60 + 70 - 25 = 105, highest 0 is -60 + 70 + 25 = 35 mV
    t, v = tap_pulse(BIG_H1, PHASE)
    params = params_for(t, v, offset=4.0, step=2.0)
    found = model.error_free_codes(params, phase_s=PHASE, pattern="worst")
    # threshold 4 + 2 c strictly inside (35, 105): c from 16 to 50
    assert (found["pe"]["low"], found["pe"]["high"]) == (16, 50)
    assert found["pe"]["centre"] == pytest.approx(33)
    assert found["po"]["code"] == 33
    # prev 0: (-105, -35), so c from -54 to -20
    assert (found["me"]["low"], found["me"]["high"]) == (-54, -20)
    assert found["mo"]["centre"] == pytest.approx(-37)


def test_error_free_range_with_a_negative_step():
    t, v = tap_pulse(BIG_H1, PHASE)
    params = params_for(t, v, offset=0.0, step=-2.0)
    found = model.error_free_codes(params, phase_s=PHASE, pattern="worst")
    assert (found["pe"]["low"], found["pe"]["high"]) == (-52, -18)


def test_error_free_range_cut_by_the_rail():
    # pe needs -40 + 2 c in (35, 105), so c from 38 to 72, cut at 63
    t, v = tap_pulse(BIG_H1, PHASE)
    params = params_for(t, v, offset=-40.0, step=2.0)
    found = model.error_free_codes(params, phase_s=PHASE, pattern="worst")
    assert (found["pe"]["low"], found["pe"]["high"]) == (38, 63)
    assert found["pe"]["centre"] == pytest.approx(50.5)
    assert found["pe"]["cut"]
    assert (found["me"]["low"], found["me"]["high"]) == (-32, 2)
    assert not found["me"]["cut"]

    # wholly beyond the rail: -60 + c in (35, 105) needs c from 96
    params = params_for(t, v, offset=-60.0, step=1.0)
    found = model.error_free_codes(params, phase_s=PHASE, pattern="worst")
    assert found["pe"]["low"] is None and found["pe"]["code"] is None


def test_no_error_free_code():
    t, v = tap_pulse({0: 20.0, 1: 10.0, 2: 15.0, 3: -10.0}, PHASE)
    params = params_for(t, v)
    found = model.error_free_codes(params, phase_s=PHASE, pattern="worst")
    assert found["pe"]["low"] is None and found["pe"]["code"] is None


def brute_force_openings(taps, bits):
    """Lowest 1 and highest 0 after a 1 and after a 0, one bit at a time."""
    symbols = 2 * np.asarray(bits) - 1
    n = len(bits)
    out = {1: [np.inf, -np.inf], 0: [np.inf, -np.inf]}
    for i in range(n):
        level = sum(h * symbols[(i - k) % n] for k, h in taps.items())
        previous = bits[(i - 1) % n]
        if bits[i]:
            out[previous][0] = min(out[previous][0], level)
        else:
            out[previous][1] = max(out[previous][1], level)
    return out


def test_error_free_range_over_prbs7_matches_brute_force():
    taps = {-1: 8.0, 0: 60.0, 1: 70.0, 2: 15.0, 3: -10.0, 5: 6.0}
    phase = 2 * UI + 30e-12
    t, v = tap_pulse(taps, phase)
    params = params_for(t, v, offset=0.37, step=2.0)
    found = model.error_free_codes(params, phase_s=phase, pattern="prbs7")
    expected = brute_force_openings(taps, prbs7(127))
    for slicer, previous in (("pe", 1), ("me", 0)):
        low1, high0 = expected[previous]
        assert found[slicer]["low"] == int(np.floor((high0 - 0.37) / 2)) + 1
        assert found[slicer]["high"] == int(np.ceil((low1 - 0.37) / 2)) - 1
        assert not found[slicer]["cut"]
    # PRBS7 is never worse than peak distortion
    worst = model.error_free_codes(params, phase_s=phase, pattern="worst")
    for slicer in SLICERS:
        assert found[slicer]["opening_mv"][0] >= worst[slicer]["opening_mv"][0] - 1e-9
        assert found[slicer]["opening_mv"][1] <= worst[slicer]["opening_mv"][1] + 1e-9


def test_ideal_codes_are_the_centres():
    t, v = tap_pulse(BIG_H1, PHASE)
    params = params_for(t, v, offset=3.0, step=2.0)
    found = model.error_free_codes(params, phase_s=PHASE)
    codes = model.ideal_codes(params, phase_s=PHASE)
    for s in SLICERS:
        assert abs(codes[s] - found[s]["centre"]) <= 0.5


# Sampling phase

def test_best_phase_is_the_peak_of_a_clean_pulse():
    t = np.arange(0, 30 * UI, 0.25e-12)
    peak = 400e-12
    v = 0.1 * np.exp(-0.5 * ((t - peak) / 15e-12) ** 2)
    assert model.best_phase(t, v) == pytest.approx(peak, abs=0.3e-12)


def test_best_phase_leaves_h1_alone():
    # a tail of h1 only leaves the cursor's peak best, because the unrolled tap cancels h1
    t = np.arange(0, 30 * UI, 0.25e-12)
    peak = 400e-12
    v = 0.1 * np.exp(-0.5 * ((t - peak) / 15e-12) ** 2) \
        + 0.05 * np.exp(-0.5 * ((t - peak - UI) / 15e-12) ** 2)
    assert model.best_phase(t, v) == pytest.approx(peak, abs=0.5e-12)


# Eye, budgets and error rate

def test_conditional_openings_in_both_orders():
    # a tail seven and eight bits late opens one class wider than the other
    for taps, wider in (({0: 60.0, 1: 20.0, 7: 10.0, 8: 10.0}, 1),
                        ({0: 60.0, 1: 20.0, 7: 10.0, 8: -10.0}, 0)):
        phase = 2 * UI + 30e-12
        t, v = tap_pulse(taps, phase)
        params = params_for(t, v)
        expected = brute_force_openings(taps, prbs7(127))
        found = model.class_levels(params, phase, "prbs7")
        for previous in (1, 0):
            assert found[previous] == pytest.approx(tuple(expected[previous]))
        openings = {p: found[p][0] - found[p][1] for p in (1, 0)}
        assert openings[wider] == pytest.approx(120.0)
        assert openings[1 - wider] == pytest.approx(80.0)
        figures = model.analyse(params, phase_s=phase)
        assert figures["eye_height_at_phase_mv"] == pytest.approx(80.0)


def test_peak_distortion_and_its_worst_pattern():
    taps = {-1: 8.0, 0: 60.0, 1: 70.0, 2: 15.0, 3: -10.0}
    phase = 2 * UI + 30e-12
    t, v = tap_pulse(taps, phase)
    k, h = model.taps(t, v, phase)
    levels = model.pd_levels(k, h)
    assert levels[1] == pytest.approx((60 + 70 - 33, -60 + 70 + 33))
    assert levels[0] == pytest.approx((60 - 70 - 33, -60 - 70 + 33))
    patterns = model.worst_patterns(k, h)
    assert {i: patterns[1][i] for i in (-1, 0, 1, 2, 3)} == {-1: 0, 0: 1, 1: 1, 2: 0, 3: 1}
    assert patterns[0][1] == 0
    for previous in (1, 0):
        level = sum(h[k == i][0] * (2 * b - 1) for i, b in patterns[previous].items())
        assert level == pytest.approx(levels[previous][0])
    figures = model.analyse(params_for(t, v), phase_s=phase)
    assert figures["h0_mv"] == pytest.approx(60.0)
    assert figures["h1_mv"] == pytest.approx(70.0)
    assert figures["isi_mv"] == pytest.approx(33.0)
    assert figures["precursor_mv"] == pytest.approx(8.0)


def triangle(width, peak=400e-12, height=0.1):
    t = np.arange(0, 20 * UI, 0.1e-12)
    return t, np.clip(height * (1 - np.abs(t - peak) / width), 0.0, None)


@pytest.mark.parametrize("width", [15e-12, 25e-12])
def test_eye_width_of_an_isolated_triangle(width):
    # no ISI, so the eye is open wherever the cursor is above zero, 2 * width in all
    t, v = triangle(width)
    figures = model.analyse(params_for(t, v))
    assert figures["sampling_phase_s"] == pytest.approx(400e-12, abs=0.1e-12)
    assert figures["eye_width_ps"] == pytest.approx(2 * width * 1e12, abs=0.3)
    assert figures["pd_eye_width_ui"] == pytest.approx(2 * width / UI, abs=0.005)
    assert figures["timing_margin_early_ps"] == pytest.approx(width * 1e12, abs=0.2)
    assert figures["timing_margin_late_ps"] == pytest.approx(width * 1e12, abs=0.2)
    assert figures["eye_width_held_ui"] == pytest.approx(2 * width / UI, abs=0.005)
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.1)
    assert figures["pd_eye_height_mv"] == pytest.approx(200.0, abs=0.1)


def test_timing_margin_follows_the_thresholds():
    # threshold 50 mV up on every slicer: the eye closes where the cursor falls to 50 mV
    t, v = triangle(20e-12)
    params = params_for(t, v, offset=50.0, step=1.0)
    figures = model.analyse(params, codes={s: 0 for s in SLICERS})
    assert figures["eye_width_held_ui"] == pytest.approx(20e-12 / UI, abs=0.005)
    assert figures["timing_margin_early_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["timing_margin_late_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["margin_mv"] == pytest.approx(50.0, abs=0.01)


def test_error_rate_at_trained_codes_picks_the_worst_slicer():
    # flat taps and no jitter: q is the margin over 1 mV
    taps = {0: 60.0, 1: 20.0, 2: 10.0}
    phase = 2 * UI + 30e-12
    t, v = tap_pulse(taps, phase)
    # after a 1 the levels are 90, 70 (ones) and -30, -50 (zeros); after a 0, 50, 30 and -70, -90
    for codes, margin in (({"pe": 25, "me": -20, "po": 20, "mo": -20}, 45.0),
                          ({"pe": 20, "me": -20, "po": 20, "mo": -12}, 42.0)):
        params = params_for(t, v, offset=0.0, step=1.0, noise=1.0)
        figures = model.analyse(params, codes=codes, phase_s=phase)
        assert figures["margin_mv"] == pytest.approx(margin)
        assert figures["q"] == pytest.approx(margin)
        assert figures["threshold_pe_mv"] == pytest.approx(codes["pe"])

    # twice the noise halves q; the ideal thresholds sit at +20 and -20 mV with 50 mV margin
    params = params_for(t, v, offset=0.0, step=1.0, noise=2.0, measured_noise_mv=4.0)
    figures = model.analyse(params, codes={"pe": 25, "me": -20, "po": 20, "mo": -20}, phase_s=phase)
    assert figures["q"] == pytest.approx(22.5)
    assert figures["ber_log10"] == pytest.approx(model.ber_log10(22.5))
    assert figures["ber_log10_ideal"] == pytest.approx(model.ber_log10(25.0))
    assert figures["ber_log10_measured_noise"] == pytest.approx(model.ber_log10(45.0 / 4))


def test_offset_and_step_set_the_trained_threshold():
    taps = {0: 60.0, 1: 20.0, 2: 10.0}
    phase = 2 * UI + 30e-12
    t, v = tap_pulse(taps, phase)
    params = params_for(t, v, offset=5.0, step=2.0)
    figures = model.analyse(params, codes={"pe": 10, "me": -5, "po": 10, "mo": -10}, phase_s=phase)
    # pe at +25 mV keeps 45 mV from its ones (70), me at -5 mV only 35 mV from its ones (30)
    assert figures["threshold_pe_mv"] == pytest.approx(25.0)
    assert figures["threshold_me_mv"] == pytest.approx(-5.0)
    assert figures["margin_mv"] == pytest.approx(35.0)


def test_jitter_adds_the_slope_to_sigma():
    # cursor on a 2.4 mV/ps edge and nothing else: sigma = hypot(1 mV, 2.4 mV)
    t = np.arange(0, 400e-12, 0.25e-12)
    v = np.interp(t, [0, 10e-12, 60e-12, 100e-12], [0, 0, 0.12, 0])
    params = params_for(t, v, noise=1.0, jitter=1.0)
    figures = model.analyse(params, phase_s=40e-12)
    assert figures["sigma_mv"] == pytest.approx(2.6, rel=0.01)
    assert figures["q"] == pytest.approx(72.0 / 2.6, rel=0.01)


def test_error_rate_margins():
    # 7.03 sigma at 1e-12 and 9.26 sigma at 1e-20, far past where erfc underflows
    from moori import sizing
    assert model.ber_log10(sizing.q_for_ber(1e-12)) == pytest.approx(-12.0, abs=1e-6)
    assert model.ber_log10(sizing.q_for_ber(1e-20)) == pytest.approx(-20.0, abs=1e-6)
    assert model.ber_log10(7.03) == pytest.approx(-12.0, abs=0.02)
    assert model.ber_log10(9.26) == pytest.approx(-20.0, abs=0.02)
    assert model.ber_log10(50.0) == pytest.approx(-544.0, abs=1.0)


def test_codes_out_of_range_fail():
    t, v = triangle(20e-12)
    with pytest.raises(ModelError):
        model.analyse(params_for(t, v), codes={"pe": 64, "me": 0, "po": 0, "mo": 0})
    with pytest.raises(ModelError):
        model.analyse(params_for(t, v), codes={"pe": 0, "me": 0, "po": 0})


# Command line

def test_main_prints_figures(capsys):
    assert model.main(["--params", str(CASES / "params_known.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["h0_mv"]) == pytest.approx(100.0)
    assert "ber_log10" in figures and "code_pe" in figures
    for value in figures.values():
        float(value)


def test_main_takes_codes(capsys):
    assert model.main(["--params", str(CASES / "params_known.json"),
                       "--codes", "pe=3,me=-4,po=3,mo=-4"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["threshold_pe_mv"]) == pytest.approx(1.0 + 2.1 * 3)


@pytest.mark.parametrize("name", ["missing.json", "garbled.json", "missing_pulse.json"])
def test_main_fails_on_a_bad_file(name):
    with pytest.raises(SystemExit) as raised:
        model.main(["--params", str(CASES / name)])
    assert raised.value.code not in (0, None)


def test_pulse_scale_and_sign():
    # twice the pulse doubles the eye, an inverted pulse closes it
    t, v = triangle(20e-12)
    once = model.analyse(params_for(t, v))
    twice = model.analyse(params_for(t, 2 * v))
    assert twice["eye_height_mv"] == pytest.approx(2 * once["eye_height_mv"])
    assert twice["h0_mv"] == pytest.approx(2 * once["h0_mv"])
    assert twice["margin_mv"] == pytest.approx(2 * once["margin_mv"])
    inverted = model.analyse(params_for(t, -v), phase_s=once["sampling_phase_s"])
    assert inverted["h0_mv"] == pytest.approx(-100.0, abs=0.1)
    assert inverted["eye_height_at_phase_mv"] < 0
    assert inverted["timing_margin_early_ps"] == inverted["eye_width_held_ui"] == 0


def test_thresholds_off_the_eye_close_it():
    t, v = triangle(20e-12)
    params = params_for(t, v, offset=150.0, noise=1.0)
    figures = model.analyse(params, codes={s: 0 for s in SLICERS})
    assert figures["margin_mv"] == pytest.approx(-50.0, abs=0.01)
    assert figures["eye_width_held_ui"] == 0
    assert figures["ber_log10"] == pytest.approx(0.0, abs=1e-6)


def test_tt_case_runs_clean_at_the_ideal_codes():
    # the pulse of the tt schematic, 1 mV and 1 ps rms, both patterns
    params = ModelParams.from_json(CASES / "tt_params.json")
    codes = model.ideal_codes(params)
    for pattern in ("prbs7", "prbs31"):
        side = AnalogSide(params, pattern=pattern)
        received = run_words(side, codes, 4000).reshape(-1)
        assert np.array_equal(received, side.aligned_sent), pattern
    figures = model.analyse(params, codes)
    assert 100 < figures["h0_mv"] < 160 and 0 < figures["h1_mv"] < 20
    assert figures["eye_height_mv"] > 200


# Bathtubs

def skewed_pulse(phase=4 * UI):
    """60 mV at the cursor, a rise over one UI before it and a fall over half a UI after it.

    With thresholds at zero the worst margin is 60 - 180 d/UI late (zero at UI/3) and
    120 - 180 d/UI early past UI/2 (zero at 2 UI/3).
    """
    t = np.array([0.0, phase - UI, phase, phase + UI / 2, 40 * UI])
    v = np.array([0.0, 0.0, 0.06, 0.0, 0.0])
    return params_for(t, v, noise=1.0), phase


ZERO = {s: 0.0 for s in SLICERS}
HALF = np.log10(0.5)


def test_voltage_bathtub_crosses_one_half_at_half_the_eye():
    params, phase = skewed_pulse()
    half = model.analyse(params, phase_s=phase)["eye_height_at_phase_mv"] / 2
    assert half == pytest.approx(60.0, abs=1e-6)
    at = model.voltage_bathtub(params, ZERO, phase, [-half, -half / 2, 0.0, half / 2, half])
    assert at[0] == pytest.approx(HALF, abs=1e-6)
    assert at[4] == pytest.approx(HALF, abs=1e-6)
    assert at[2] == pytest.approx(model.ber_log10(60.0))
    assert at[1] == pytest.approx(model.ber_log10(30.0))
    assert at[3] == pytest.approx(model.ber_log10(30.0))


def test_voltage_bathtub_follows_one_slicer_off_centre():
    params, phase = skewed_pulse()
    thresholds = dict(ZERO, me=-20.0)
    at = model.voltage_bathtub(params, thresholds, phase, [-40.0, 40.0])
    assert at[0] == pytest.approx(HALF, abs=1e-6)
    assert at[1] == pytest.approx(model.ber_log10(20.0))


def test_timing_bathtub_closes_late_side_first():
    params, phase = skewed_pulse()
    late, early = UI / 3, 2 * UI / 3
    at = model.timing_bathtub(params, ZERO, [phase + late, phase - late, phase - early,
                                             phase + UI / 6])
    assert at[0] == pytest.approx(HALF, abs=1e-3)
    assert at[1] == pytest.approx(model.ber_log10(40.0), rel=1e-3)
    assert at[2] == pytest.approx(HALF, abs=1e-3)
    assert at[3] == pytest.approx(model.ber_log10(30.0), rel=1e-3)


@pytest.mark.parametrize("thresholds, values", [
    ({"pe": 0.0, "me": 0.0, "po": 0.0}, [0.0]),
    (dict(ZERO, pe=float("nan")), [0.0]),
    (ZERO, [0.0, float("nan")]),
    (ZERO, []),
    (ZERO, ["a"]),
])
def test_bathtubs_fail_on_garbled_input(thresholds, values):
    params, phase = skewed_pulse()
    with pytest.raises(ModelError):
        model.voltage_bathtub(params, thresholds, phase, values)
    with pytest.raises(ModelError):
        model.timing_bathtub(params, thresholds, [phase + v if isinstance(v, float) else v
                                                  for v in values])


def test_bathtub_outside_the_pulse_fails():
    params, phase = skewed_pulse()
    with pytest.raises(ModelError):
        model.timing_bathtub(params, ZERO, [-1e-9])


def test_bathtub_without_noise_or_jitter_fails():
    t, v = skewed_pulse()[0].pulse_t, skewed_pulse()[0].pulse_v
    with pytest.raises(ModelError):
        model.voltage_bathtub(params_for(t, v), ZERO, 4 * UI, [0.0])


# Clocked sampling

# The cursor is the pulse's peak, so the side's best phase lies near CURSOR, and the pulse starts
# from zero, since a step at its start would be smeared by the side's phase grid
CLOCKED = {0: 80.0, 1: 40.0, 2: 15.0, 3: -10.0}
CURSOR = 2 * UI + 10e-12
ALL = model.ALL_SLICERS
STEP = model.PI_STEP


def clock_side(t, v, clock_phase_s=0.0, **kwargs):
    params = kwargs.pop("params", None) or params_for(t, v, step=3.0)
    return AnalogSide(params, clock_phase_s=clock_phase_s, **kwargs)


def code_at(params, clock_phase_s, instant_s):
    """Data code whose even instant lies on instant_s, modulo the period, ideal table."""
    return int(round((instant_s - clock_phase_s - params.clock_delay_s) % model.PERIOD
                     / STEP)) % 64


def centre_codes(params, phase_s=CURSOR):
    centres = model.error_free_codes(params, phase_s=phase_s)
    return dict({s: centres[s]["code"] for s in SLICERS}, ed=0)


def run_clocked(side, codes, data_codes, edge_shift=16, cal_short=False):
    """Bits, edges, data instants (after each bit's launch) and levels over a code trace."""
    bits, edges, phases, levels = [], [], [], []
    for code in data_codes:
        word, edge = side.word(codes, cal_short, code, (code + edge_shift) % 64)
        bits.append(word)
        edges.append(edge)
        phases.append(side.last_phase_s)
        levels.append(side.last_input_mv.copy())
    return (np.array(bits).reshape(-1), np.array(edges), np.array(phases).reshape(-1),
            np.concatenate(levels))


def test_clocked_side_returns_bits_and_edges():
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v)
    code = code_at(side.params, 0.0, CURSOR)
    bits, edges, phases, _ = run_clocked(side, centre_codes(side.params), [code] * 300)
    assert edges.shape == (300, 4)
    assert np.array_equal(bits, side.aligned_sent)
    assert np.allclose(phases, CURSOR, atol=STEP / 2)


def test_linear_table_places_every_instant():
    # 1.9 ps a code, edge table 0.5 ps after the data table
    t, v = tap_pulse(CLOCKED, CURSOR)
    data = [7.0 + 1.9 * c for c in range(64)]
    table = {"data_ps": data, "edge_ps": [d + 0.5 for d in data]}
    side = clock_side(t, v, 3e-12, params=params_for(t, v, step=3.0, jitter=0.0,
                                                        interpolator=table))
    side.word(centre_codes(side.params), False, 5, 21)
    first = side.last_instants_s[0]
    assert (first - 3e-12 - 16.5e-12 + UI) % model.PERIOD == pytest.approx(UI, abs=1e-18)
    assert np.allclose(np.diff(side.last_instants_s[:8]), UI, rtol=0, atol=1e-18)
    edge_gap = (0.5 + 1.9 * 16) * 1e-12
    assert np.allclose(side.last_instants_s[8:] - side.last_instants_s[0:8:2], edge_gap,
                       rtol=0, atol=1e-18)

    side.word(centre_codes(side.params), False, 6, 22)
    assert side.last_instants_s[0] - first == pytest.approx(4 * model.PERIOD + 1.9e-12, abs=1e-18)


@pytest.mark.parametrize("trace, step", [([62, 63, 0, 1], STEP), ([1, 0, 63, 62], -STEP)])
def test_code_wraps_without_a_jump(trace, step):
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v, rj_ps=0.0)
    _, _, phases, _ = run_clocked(side, centre_codes(side.params), trace)
    assert np.allclose(np.diff(phases.reshape(-1, 8)[:, 0]), step, rtol=0, atol=1e-18)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_frequency_offset_drifts_the_instant(ppm):
    # a fast transmitter (ppm > 0) puts a fixed code later on the data, 0.0002 UI every UI
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v, ppm=ppm, rj_ps=0.0)
    _, _, phases, _ = run_clocked(side, centre_codes(side.params), [10] * 20)
    drift = np.diff(phases) / UI
    assert np.allclose(drift, ppm * 1e-6 / (1 + ppm * 1e-6), rtol=1e-6, atol=0)
    assert side.tx_ui == pytest.approx(UI / (1 + ppm * 1e-6), rel=1e-12)


def test_levels_are_the_superposition_at_each_instant():
    # against a direct sum over every sent bit at the jittered, drifting instants
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v, 11e-12, ppm=150.0, sj_uipp=0.3, sj_hz=60e6, rj_ps=2.0)
    codes = centre_codes(side.params)
    instants, levels = [], []
    for code in [3, 4, 5, 4, 3, 2, 1, 0, 63, 62] * 3:
        side.word(codes, False, code, (code + 16) % 64)
        instants.append(side.last_instants_s)
        levels.append(np.concatenate([side.last_input_mv, side.last_edge_mv]))

    # one word more, so that sent_bits holds every bit launched before the last instant
    side.word(codes, False, 62, 14)
    sent = 2.0 * side.sent_bits - 1
    launches = np.arange(len(sent)) * side.tx_ui
    assert launches[-1] > np.max(instants)
    direct = [np.sum(sent * np.interp(x - launches, t, v, left=0, right=0)) * 1e3
              for x in np.concatenate(instants)]
    assert np.allclose(np.concatenate(levels), direct, rtol=0, atol=0.05)


def test_sinusoidal_and_random_jitter_move_the_instants():
    t, v = tap_pulse(CLOCKED, CURSOR)
    codes = centre_codes(params_for(t, v, step=3.0))
    quiet = clock_side(t, v, rj_ps=0.0)
    shaken = clock_side(t, v, sj_uipp=0.4, sj_hz=100e6, rj_ps=0.0)
    noisy = clock_side(t, v, rj_ps=2.0, seed=7)
    moved, spread = [], []
    for _ in range(2000):
        for side in (quiet, shaken, noisy):
            side.word(codes, False, 20, 36)
        nominal = quiet.last_instants_s
        expected = 0.2 * UI * np.sin(2 * np.pi * 100e6 * nominal)
        assert np.allclose(shaken.last_instants_s - nominal, expected, rtol=0, atol=1e-18)
        moved.append(shaken.last_instants_s - nominal)
        spread.append(noisy.last_instants_s - nominal)
    assert np.ptp(moved) == pytest.approx(0.4 * UI, rel=1e-3)
    assert np.std(spread) == pytest.approx(2e-12, rel=0.05)

    # random jitter defaults to the parameters' own
    assert clock_side(t, v, params=params_for(t, v, jitter=1.5)).rj_ps == 1.5


def symmetric_pulse(peak_s=4 * UI, height=0.1):
    """A triangle one UI each side of its peak, so every transition crosses zero mid-UI."""
    t = np.array([0.0, peak_s - UI, peak_s, peak_s + UI, 40 * UI])
    return t, np.array([0.0, 0.0, height, 0.0, 0.0])


def crossing_side(code_offset, **kwargs):
    # clock phase that puts the edge of data code 10 on the crossing, 4.5 UI after a launch
    t, v = symmetric_pulse()
    params = params_for(t, v, step=3.0, noise=1.0)
    clock_phase_s = 4.5 * UI - params.clock_delay_s - 26 * STEP
    side = AnalogSide(params, clock_phase_s=clock_phase_s, rj_ps=0.0, **kwargs)
    bits, edges, _, _ = run_clocked(side, centre_codes(params, 4 * UI), [10 + code_offset] * 500)
    later = bits.reshape(-1, 4, 2)[:, :, 1]
    earlier = bits.reshape(-1, 4, 2)[:, :, 0]
    moved = earlier != later
    return edges[moved], later[moved], side


def test_edge_at_the_crossing_splits():
    edges, later, side = crossing_side(0)
    assert np.allclose(side.last_edge_phase_s % UI, UI / 2, atol=1e-15)
    assert len(edges) > 500
    assert np.mean(edges == later) == pytest.approx(0.5, abs=0.06)


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("code_offset, follows_later", [(1, True), (-1, False)])
def test_edge_sense_of_a_code_step(code_offset, follows_later, swapped):
    # one code late the edge sees 6.25 mV of the later bit against 1 mV of noise
    # a swapped channel inverts the received bits and the edges alike
    edges, later, _ = crossing_side(code_offset, swapped=swapped)
    agree = np.mean(edges == later)
    assert agree > 0.99 if follows_later else agree < 0.01


def test_edge_threshold_and_stuck_code():
    t, v = symmetric_pulse()
    params = params_for(t, v, step=3.0)
    codes = dict(centre_codes(params, 4 * UI), ed=63)
    side = AnalogSide(params, clock_phase_s=0.0, rj_ps=0.0)
    _, edges, _, _ = run_clocked(side, codes, [10] * 50)
    assert not edges.any()
    codes["ed"] = -64
    _, edges, _, _ = run_clocked(side, codes, [10] * 50)
    assert edges.all()
    side = AnalogSide(params, clock_phase_s=0.0, rj_ps=0.0, stuck={"ed": {-64}})
    _, edges, _, _ = run_clocked(side, codes, [10] * 50)
    assert not edges.any()


def test_clocked_options_keep_working():
    t, v = tap_pulse(CLOCKED, CURSOR)
    params = params_for(t, v, step=3.0, cal_leak=0.25)
    codes = centre_codes(params)
    trace = [code_at(params, 0.0, CURSOR)] * 200

    # leak, swap
    _, _, _, straight = run_clocked(clock_side(t, v, params=params), codes, trace)
    _, _, _, shorted = run_clocked(clock_side(t, v, params=params), codes, trace, cal_short=True)
    _, _, _, swapped = run_clocked(clock_side(t, v, params=params, swapped=True), codes, trace)
    assert np.abs(straight).max() > 50
    assert np.allclose(shorted, 0.25 * straight, rtol=0, atol=1e-12)
    assert np.allclose(swapped, -straight, rtol=0, atol=1e-12)

    # idle words read 0 at 15 mV, a stuck code sticks
    side = clock_side(t, v, params=params, idle_from=40, idle_until=100)
    bits, _, _, levels = run_clocked(side, dict.fromkeys(ALL, 5), trace)
    assert not bits.reshape(-1, 8)[41:100].any() and bits[:320].any()
    assert np.allclose(levels.reshape(-1, 8)[41:100], 0.0, atol=1e-9)
    side = clock_side(t, v, params=params, stuck={"pe": {codes["pe"]}, "me": {codes["me"]}})
    bits, _, _, _ = run_clocked(side, codes, trace)
    assert not bits[0::2].any() and bits[1::2].any()


def test_clocked_noise_is_seeded():
    t, v = tap_pulse(CLOCKED, CURSOR)
    params = params_for(t, v, step=3.0, noise=1.0, jitter=1.0)
    codes = centre_codes(params)
    first, again, other = [run_clocked(clock_side(t, v, params=params, seed=seed), codes,
                                       [12] * 50)[3] for seed in (5, 5, 6)]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_clocked_side_needs_its_codes():
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v)
    codes = {s: 0 for s in ALL}
    with pytest.raises(ValueError):
        side.word(codes, False)
    for data_code, edge_code in ((64, 0), (0, -1), (1.5, 17), (True, 16), (0, None)):
        with pytest.raises(ValueError):
            side.word(codes, False, data_code, edge_code)
    with pytest.raises(ValueError):
        side.word({s: 0 for s in SLICERS}, False, 0, 16)
    with pytest.raises(ValueError):
        side.word(dict(codes, ed=64), False, 0, 16)
    with pytest.raises(ValueError):
        AnalogSide(side.params).word({s: 0 for s in SLICERS}, False, 0, 16)
    with pytest.raises(ValueError):
        AnalogSide(side.params, phase_s=CURSOR, clock_phase_s=0.0)


@pytest.mark.parametrize("kwargs", [{"clock_phase_s": float("nan")}, {"clock_phase_s": "0"},
                                    {"ppm": float("inf")}, {"ppm": 2e6}, {"sj_uipp": -0.1},
                                    {"sj_hz": -1.0}, {"rj_ps": -1.0}, {"stuck": {"ex": {0}}}])
def test_garbled_clock_fails(kwargs):
    t, v = tap_pulse(CLOCKED, CURSOR)
    kwargs = dict({"clock_phase_s": 0.0}, **kwargs)
    with pytest.raises(ValueError):
        AnalogSide(params_for(t, v), **kwargs)


def test_fixed_phase_side_takes_the_edge_code_along():
    side = big_h1_side()
    codes = dict(centre_codes(side.params, PHASE), ed=5)
    first = run_words(side, {s: codes[s] for s in SLICERS}, 20)
    again = big_h1_side()
    assert np.array_equal(run_words(again, codes, 20), first)


def test_forty_thousand_clocked_words_are_fast():
    params = ModelParams.from_json(CASES / "tt_params.json")
    side = AnalogSide(params, pattern="prbs31", clock_phase_s=0.0, sj_uipp=0.2, sj_hz=4e6)
    codes = dict(model.ideal_codes(params), ed=0)
    started = time.process_time()
    for k in range(40000):
        code = (17 + (k // 3) % 5) % 64
        side.word(codes, k % 7 == 0, code, (code + 16) % 64)
    assert time.process_time() - started < 12.0


def test_words_at_once_are_the_words_one_at_a_time():
    # Batches across the 1024-word noise chunk, with jitter, drift, a stuck edge code and the
    # short, must give exactly the bits, edges and instants of single words
    params = ModelParams.from_json(CASES / "tt_params.json")
    kwargs = dict(pattern="prbs31", clock_phase_s=7e-12, ppm=-150.0, sj_uipp=0.3, sj_hz=40e6,
                  seed=3, stuck={"ed": [5]})
    single, batched = AnalogSide(params, **kwargs), AnalogSide(params, **kwargs)
    codes = dict(model.ideal_codes(params), ed=0)
    counts = [1, 3] + [4] * 300
    for k, count in enumerate(counts):
        code = (20 + k % 9) % 64
        shared = (dict(codes, ed=5 if k % 11 == 0 else 0), k % 13 == 0, code, (code + 16) % 64)
        made = batched.words(count, *shared)
        assert len(made) == count
        for bits, edges, instant in made:
            assert (bits, edges) == single.word(*shared)
            assert instant == single.last_instants_s[0]
    assert sum(counts) > AnalogSide.CLOCKED_CHUNK
    assert np.array_equal(batched.last_instants_s, single.last_instants_s)
    assert np.array_equal(batched.last_input_mv, single.last_input_mv)
    assert np.array_equal(batched.aligned_sent, single.aligned_sent)

    for count in (0, 2.0, True):
        with pytest.raises(ValueError):
            batched.words(count, codes, False, 20, 36)
    with pytest.raises(ValueError):
        AnalogSide(params).words(4, codes, False, 20, 36)


def test_edge_slicer_draw_leaves_the_four_alone():
    from moori import mismatch

    four = mismatch.draw(1)
    five = mismatch.draw(1, slicers=mismatch.ALL_SLICERS)
    assert set(five) == set(SLICERS) | {"ed"}
    assert all(five[s] == four[s] for s in SLICERS)
    assert five["ed"][0] != five["ed"][1]


# Lock code

def triangle_trace(low, high, count):
    cycle = list(range(low, high)) + list(range(high, low, -1))
    return (np.resize(cycle, count)) % 64


@pytest.mark.parametrize("trace, mean, swing", [
    (triangle_trace(30, 36, 125), 33.0, 6.0),
    (np.resize([40, 40, 40, 46, 46, 46], 100), 43.0, 6.0),
    (triangle_trace(61, 67, 125), 0.0, 6.0),
    (np.resize([62, 62, 3, 3], 41), 0.5, 5.0),
])
def test_mean_lock_code_of_known_dithers(trace, mean, swing):
    found = model.limit_cycles(list(trace))
    assert model.mean_lock_code(list(trace)) == (found["mean"], found["peak_to_peak"])
    assert found["mean"] == pytest.approx(mean, abs=1e-12)
    assert found["peak_to_peak"] == pytest.approx(swing, abs=1e-12)
    assert found["cycles"] >= 8 and found["slope"] == pytest.approx(0.0, abs=1e-12)


def test_mean_lock_code_keeps_whole_cycles_only():
    # a partial cycle at either end would pull the plain mean off 33
    trace = np.concatenate([[36] * 6, triangle_trace(30, 36, 61)])
    assert np.mean(trace) != pytest.approx(33.0, abs=0.1)
    assert model.mean_lock_code(trace)[0] == pytest.approx(33.0, abs=1e-12)


@pytest.mark.parametrize("start", [20, 50])
def test_mean_lock_code_follows_a_ramp(start):
    # one code up every cycle of six words, through 63 to 0 from 50
    unwrapped = start + np.resize([0, 1, 2, 3, 2, 1], 240) + np.arange(240) // 6
    found = model.limit_cycles(unwrapped % 64)
    first, last = found["first"], found["last"]
    assert found["slope"] == pytest.approx(1 / 6, rel=1e-12)
    assert found["mean"] == pytest.approx(np.mean(unwrapped[first:last]) % 64, abs=1e-12)
    assert (last - first) % 6 == 0 and found["cycles"] == (last - first) // 6
    assert 2.0 <= found["peak_to_peak"] <= 3.0


@pytest.mark.parametrize("order", [1, -1])
def test_mean_lock_code_takes_the_largest_swing(order):
    trace = np.concatenate([triangle_trace(30, 34, 40), triangle_trace(28, 34, 60)][::order])
    assert model.mean_lock_code(trace)[1] == 6.0


def test_still_code_is_its_own_mean():
    assert model.mean_lock_code([12] * 10) == (12.0, 0.0)
    assert model.limit_cycles([12] * 10)["cycles"] == 0


@pytest.mark.parametrize("trace", [[], [5], "abc", [1, 2, None], [1, 2, 64], [3, -1, 2],
                                   [1, 1.5, 2], [1, float("nan"), 2], [[1, 2], [3, 4]],
                                   list(range(30)), [5, 6, 7, 6, 5]])
def test_garbled_code_trace_fails(trace):
    with pytest.raises(ModelError):
        model.mean_lock_code(trace)


def test_median_crossing_of_known_pulses():
    # symmetric: every transition crosses at half a UI; a fall over half a UI after the
    # peak moves the crossing to a third of a UI
    t, v = symmetric_pulse()
    params = params_for(t, v)
    assert model.median_crossing(params) == pytest.approx(4.5 * UI, abs=1e-16)
    skewed, phase = skewed_pulse()
    assert model.median_crossing(skewed) == pytest.approx(phase + UI / 3, abs=1e-16)


def test_median_crossing_takes_the_median():
    # 100 mV cursor and a 50 mV tap two UI on: 0011 crosses 0.75 UI after the peak, 0101 at
    # 0.5 UI, and 1101 at 0.25 UI, so 00011101 has 0.75, 0.75, 0.25 and 0.5 (median 0.625)
    t = np.array([0.0, 3 * UI, 4 * UI, 5 * UI, 6 * UI, 7 * UI, 40 * UI])
    v = np.array([0.0, 0.0, 0.1, 0.0, 0.05, 0.0, 0.0])
    params = params_for(t, v)
    for bits, crossing in (([0, 0, 0, 1, 1, 1], 0.75), ([0, 1], 0.5),
                           ([0, 0, 0, 1, 1, 1, 0, 1], 0.625)):
        assert model.median_crossing(params, bits) == pytest.approx((4 + crossing) * UI,
                                                                   abs=1e-16), bits


@pytest.mark.parametrize("clock_code", [10, 40, 60])
def test_expected_lock_code_puts_the_edge_on_the_crossing(clock_code):
    t, v = symmetric_pulse()
    params = params_for(t, v)
    clock_phase_s = 4.5 * UI - params.clock_delay_s - (clock_code + 16) * STEP
    found = model.expected_lock_code(params, clock_phase_s)
    assert found["codes"] == pytest.approx(sorted([clock_code % 32, clock_code % 32 + 32]),
                                           abs=1e-9)
    assert found["crossing_s"] == pytest.approx(4.5 * UI, abs=1e-16)
    assert found["data_phase_s"] == pytest.approx([4 * UI, 4 * UI], abs=1e-16)


def bang_bang(side, codes, start, words, delay=2):
    """A proportional bang-bang loop of one code a word on the side's edge votes."""
    code, trace, pending = start, [], [0] * delay
    for _ in range(words):
        bits, edges = side.word(codes, False, code % 64, (code + 16) % 64)
        votes = sum((1 if edges[k] == bits[2 * k + 1] else -1)
                    for k in range(4) if bits[2 * k] != bits[2 * k + 1])
        pending.append(votes)
        code -= int(np.sign(pending.pop(0)))
        trace.append(code % 64)
    return trace


@pytest.mark.parametrize("clock_phase_s, start", [(0.0, 0), (20e-12, 40), (10e-12, 30)])
def test_bang_bang_loop_settles_at_the_expected_code(clock_phase_s, start):
    # the tt pulse with 1 mV and 1 ps rms; a late edge sees the later bit, so the code falls
    params = ModelParams.from_json(CASES / "tt_params.json")
    side = AnalogSide(params, clock_phase_s=clock_phase_s, seed=3)
    trace = bang_bang(side, dict(model.ideal_codes(params), ed=0), start, 2000)
    mean, swing = model.mean_lock_code(trace[1000:])
    expected = model.expected_lock_code(params, clock_phase_s)["codes"]
    assert min(abs((mean - c + 32) % 64 - 32) for c in expected) < 0.5
    assert 2 <= swing <= 8


def test_expected_lock_code_reads_the_edge_table():
    # the edge table 0.5 code's worth later than the data's moves the lock half a code early
    t, v = symmetric_pulse()
    ideal = model.ideal_interpolator(15e-12)
    table = {"data_ps": ideal["data_ps"], "edge_ps": [x + STEP * 0.5e12 for x in ideal["data_ps"]]}
    params = params_for(t, v, interpolator=table)
    clock_phase_s = 4.5 * UI - 15e-12 - 26 * STEP
    assert model.expected_lock_code(params, clock_phase_s)["codes"][0] == pytest.approx(9.5)


def test_expected_lock_code_fails_on_garbled_input():
    t, v = symmetric_pulse()
    with pytest.raises(ModelError):
        model.expected_lock_code(params_for(t, v), float("nan"))
    with pytest.raises(ModelError):
        model.median_crossing(params_for(t, v), [1, 1, 1])


# Dithered timing bathtub

def test_dither_of_zero_is_the_plain_bathtub():
    params, phase = skewed_pulse()
    phases = phase + np.array([-20e-12, 0.0, 15e-12])
    assert np.array_equal(model.timing_bathtub(params, ZERO, phases, dither_codes=0),
                          model.timing_bathtub(params, ZERO, phases))


@pytest.mark.parametrize("offset", [0.0, 17e-12, -35e-12])
def test_dither_averages_the_error_rate_over_its_codes(offset):
    params, phase = skewed_pulse()
    centre = phase + offset
    spread = centre + np.arange(-3, 4) * STEP
    plain = model.timing_bathtub(params, ZERO, spread)
    dithered = model.timing_bathtub(params, ZERO, [centre], dither_codes=3)[0]
    mean = (logsumexp(plain * np.log(10)) - np.log(7)) / np.log(10)
    assert dithered == pytest.approx(mean, rel=1e-9)
    assert dithered >= plain[3]


def test_dither_near_the_late_edge_costs_margin():
    # two codes before the late edge at UI/3 the last of five codes sits on it (0.5), and the
    # next one in has 5.6 mV of margin against 1 mV of noise
    params, phase = skewed_pulse()
    at = phase + UI / 3 - 2 * STEP
    plain = model.timing_bathtub(params, ZERO, [at])[0]
    dithered = model.timing_bathtub(params, ZERO, [at], dither_codes=2)[0]
    assert plain < -20
    assert dithered == pytest.approx(np.log10(0.5 / 5), abs=1e-6)


@pytest.mark.parametrize("kwargs", [{"dither_codes": -1}, {"dither_codes": 1.5},
                                    {"dither_codes": True}, {"code_step_s": 0.0},
                                    {"code_step_s": float("nan")}])
def test_garbled_dither_fails(kwargs):
    params, phase = skewed_pulse()
    with pytest.raises(ModelError):
        model.timing_bathtub(params, ZERO, [phase], **kwargs)


# Edge slicer and interpolator in the parameters

def test_old_params_get_an_edge_slicer_and_an_ideal_table():
    params = ModelParams.from_json(CASES / "params_known.json")
    steps = [params.step_mv[s] for s in SLICERS]
    assert params.offset_mv["ed"] == 0.0
    assert params.step_mv["ed"] == pytest.approx(np.mean(steps))
    data, edge = params.phase_tables_s()
    assert data[0] == pytest.approx(params.clock_delay_s, abs=1e-18)
    assert data[32] - data[0] == pytest.approx(UI, abs=1e-18)
    assert np.array_equal(data, edge)


def test_edge_slicer_and_table_round_trip(tmp_path):
    t, v = tap_pulse(CLOCKED, CURSOR)
    table = {"data_ps": [20.0 + 1.9 * c for c in range(64)],
             "edge_ps": [50.0 + 1.95 * c for c in range(64)], "source": "schematic, test"}
    params = ModelParams(pulse_t=t, pulse_v=v, offset_mv=dict.fromkeys(ALL, 1.5),
                         step_mv=dict(dict.fromkeys(SLICERS, 2.0), ed=2.5), clock_delay_s=15e-12,
                         interpolator=table)
    params.to_json(tmp_path / "params.json")
    again = ModelParams.from_json(tmp_path / "params.json")
    assert again.offset_mv == params.offset_mv and again.step_mv["ed"] == 2.5
    assert again.interpolator == table
    assert again.threshold_mv("ed", -4) == pytest.approx(1.5 - 10.0)


@pytest.mark.parametrize("table", [
    {"data_ps": [1.0] * 64},
    {"data_ps": list(range(63)), "edge_ps": list(range(64))},
    {"data_ps": list(range(64)), "edge_ps": list(range(63)) + ["x"]},
    {"data_ps": list(range(64)), "edge_ps": list(range(63)) + [float("nan")]},
    {"data_ps": list(range(64)), "edge_ps": [0.0] * 64},
    {"data_ps": list(range(64)), "edge_ps": [2.0 * c for c in range(64)]},
    {"data_ps": list(range(64)), "edge_ps": list(range(64)), "corner": "tt"},
    [1.0] * 64,
])
def test_garbled_interpolator_table_fails(table):
    t, v = tap_pulse(CLOCKED, CURSOR)
    with pytest.raises(ModelError):
        params_for(t, v, interpolator=table)


@pytest.mark.parametrize("tables", [{"offset_mv": dict.fromkeys(ALL + ("ex",), 0.0)},
                                    {"step_mv": dict(dict.fromkeys(SLICERS, 1.0), ed=0.0)},
                                    {"offset_mv": dict(dict.fromkeys(SLICERS, 0.0), ed="1")}])
def test_garbled_edge_slicer_entry_fails(tables):
    t, v = tap_pulse(CLOCKED, CURSOR)
    kwargs = dict(offset_mv=dict.fromkeys(SLICERS, 0.0), step_mv=dict.fromkeys(SLICERS, 1.0))
    kwargs.update(tables)
    with pytest.raises(ModelError):
        ModelParams(pulse_t=t, pulse_v=v, clock_delay_s=0.0, **kwargs)


def test_expected_lock_code_on_a_table_that_turns_back():
    # codes 20 to 22 step back by 1 ps; the crossing lies past them, so the code is unchanged
    t, v = symmetric_pulse()
    ideal = model.ideal_interpolator(15e-12)["data_ps"]
    bent = list(ideal)
    bent[21] = bent[20] - 1.0
    params = params_for(t, v, interpolator={"data_ps": bent, "edge_ps": bent})
    clock_phase_s = 4.5 * UI - 15e-12 - 50 * STEP
    assert model.expected_lock_code(params, clock_phase_s)["codes"] == pytest.approx([2.0, 34.0])


# Timing margins

def q_at(target_log10):
    return brentq(lambda q: model.ber_log10(q) - target_log10, 0.0, 40.0)


@pytest.mark.parametrize("target", [-12.0, -6.0])
def test_timing_margins_of_the_skewed_pulse(target):
    # margin 60 - 180 d/UI late and 120 - 180 d/UI early, against q mV of noise
    params, phase = skewed_pulse()
    q = q_at(target)
    found = model.timing_margins(params, ZERO, phase, target_log10=target)
    assert found["late_ps"] == pytest.approx((60 - q) / 180 * UI * 1e12, abs=0.02)
    assert found["early_ps"] == pytest.approx((120 - q) / 180 * UI * 1e12, abs=0.02)


def test_dither_takes_its_codes_off_each_margin():
    params, phase = skewed_pulse()
    plain = model.timing_margins(params, ZERO, phase)
    dithered = model.timing_margins(params, ZERO, phase, dither_codes=3)
    for side in ("early_ps", "late_ps"):
        assert dithered[side] == pytest.approx(plain[side] - 3 * STEP * 1e12, abs=0.2)


def test_timing_margins_past_the_target_are_zero():
    params, phase = skewed_pulse()
    found = model.timing_margins(params, ZERO, phase + UI / 3)
    assert found == {"early_ps": 0.0, "late_ps": 0.0}


@pytest.mark.parametrize("target", [0.0, 1.0, float("nan"), "-12"])
def test_garbled_margin_target_fails(target):
    params, phase = skewed_pulse()
    with pytest.raises(ModelError):
        model.timing_margins(params, ZERO, phase, target_log10=target)


@pytest.mark.parametrize("pattern, shift", [("prbs31", 0), ("prbs7", 64)])
def test_switch_pattern_from_the_next_word(pattern, shift):
    t, v = tap_pulse(CLOCKED, CURSOR)
    side = clock_side(t, v)
    codes = centre_codes(side.params)
    code = code_at(side.params, 0.0, CURSOR)
    run_clocked(side, codes, [code] * 100)
    old = side.sent_bits.copy()
    first = side.switch_pattern(pattern, shift=shift)
    bits, _, _, _ = run_clocked(side, codes, [code] * 200)
    assert first == side.lag_bits + 800
    sent = side.sent_bits
    generate = model.prbs31 if pattern == "prbs31" else model.prbs7
    assert np.array_equal(sent[:first], old[:first])
    assert np.array_equal(sent[first:], generate(len(sent) + shift)[first + shift:])
    assert np.array_equal(bits[-1000:], side.aligned_sent[-1000:])

    # PRBS7 restarted 64 bits on differs from the old stream, which would have gone on
    if pattern == "prbs7":
        assert not np.array_equal(sent[first:first + 127], model.prbs7(first + 127)[first:])


def test_switch_pattern_refuses_a_side_it_cannot_switch():
    t, v = tap_pulse(CLOCKED, CURSOR)
    with pytest.raises(ValueError):
        clock_side(t, v).switch_pattern("prbs31")
    with pytest.raises(ValueError):
        AnalogSide(params_for(t, v), phase_s=PHASE).switch_pattern("prbs31")
    side = clock_side(t, v)
    run_clocked(side, centre_codes(side.params), [code_at(side.params, 0.0, CURSOR)] * 4)
    for bad in (-1, 2.5, True):
        with pytest.raises(ValueError):
            side.switch_pattern("prbs7", shift=bad)
    with pytest.raises(ValueError):
        side.switch_pattern("prbs9")


def test_lock_shares_count_the_words_of_whole_cycles():
    # 30 31 32 33 34 35 36 35 34 33 32 31: the ends once a cycle, the others twice
    shares = model.lock_shares(triangle_trace(30, 36, 125))
    assert sorted(shares) == list(range(30, 37))
    assert shares[30] == pytest.approx(1 / 12) and shares[36] == pytest.approx(1 / 12)
    assert shares[33] == pytest.approx(2 / 12)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_lock_shares_run_through_the_wrap():
    shares = model.lock_shares(np.resize([62, 62, 3, 3], 41))
    assert shares == pytest.approx({62: 0.5, 3: 0.5})
    still = model.lock_shares([12] * 10)
    assert still == {12: 1.0}
    with pytest.raises(ModelError):
        model.lock_shares([12, 70])


def test_words_keep_their_recorded_digest():
    # Every bit, edge, level and instant of fixed clocked and unclocked runs, as the model gave
    # them before its word paths were rewritten for speed
    folder = Path(__file__).parent / "cases" / "model"
    spec = importlib.util.spec_from_file_location("words_digest", folder / "words_digest.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    recorded = json.loads((folder / "words_digest.json").read_text())["sha256"]
    assert generator.digests() == recorded
