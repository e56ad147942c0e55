import time
from pathlib import Path

import numpy as np
import pytest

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

# The cursor is the pulse's peak, so the side's best phase lies near PHASE
CLOCKED = {0: 80.0, 1: 40.0, 2: 15.0, 3: -10.0}


def clock_side(t, v, clock_phase_s=0.0, **kwargs):
    params = kwargs.pop("params", None) or params_for(t, v, step=3.0)
    return AnalogSide(params, clock_phase_s=clock_phase_s, **kwargs)


def code_at(params, clock_phase_s, instant_s):
    """Data code whose even instant lies on instant_s, modulo the period, ideal table."""
    return int(round((instant_s - clock_phase_s - params.clock_delay_s) % model.PERIOD
                     / model.PI_STEP)) % 64


def test_clocked_side_returns_bits_and_edges():
    t, v = tap_pulse(CLOCKED, PHASE)
    side = clock_side(t, v)
    centres = model.error_free_codes(side.params, phase_s=PHASE)
    codes = {s: centres[s]["code"] for s in SLICERS}
    codes["ed"] = 0
    code = code_at(side.params, 0.0, PHASE)
    received = []
    for _ in range(300):
        bits, edges = side.word(codes, False, code, (code + 16) % 64)
        assert len(bits) == 8 and len(edges) == 4
        received += bits
    assert np.array_equal(np.array(received), side.aligned_sent)
    assert np.allclose(side.last_phase_s % UI, PHASE % UI, atol=model.PI_STEP)


def test_clocked_side_needs_its_codes():
    t, v = tap_pulse(CLOCKED, PHASE)
    side = clock_side(t, v)
    codes = {s: 0 for s in model.ALL_SLICERS}
    with pytest.raises(ValueError):
        side.word(codes, False)
    with pytest.raises(ValueError):
        side.word(codes, False, 64, 0)
    with pytest.raises(ValueError):
        side.word({s: 0 for s in SLICERS}, False, 0, 16)
    with pytest.raises(ValueError):
        AnalogSide(side.params).word({s: 0 for s in SLICERS}, False, 0, 16)
    with pytest.raises(ValueError):
        AnalogSide(side.params, phase_s=PHASE, clock_phase_s=0.0)


def test_edge_slicer_draw_leaves_the_four_alone():
    from moori import mismatch

    four = mismatch.draw(1)
    five = mismatch.draw(1, slicers=mismatch.ALL_SLICERS)
    assert set(five) == set(SLICERS) | {"ed"}
    assert all(five[s] == four[s] for s in SLICERS)
    assert five["ed"][0] != five["ed"][1]
