from pathlib import Path

import numpy as np
import pytest

from scipy.ndimage import gaussian_filter1d

from moori import measure, spice
from moori.prbs import prbs7, self_sync_errors

CASES = Path(__file__).parent / "cases" / "waveforms"
UI = 62.5e-12


# PRBS

def test_prbs7_period_and_balance():
    bits = prbs7(300)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not self_sync_errors(bits).any()


def test_self_sync_check_spreads_one_error_to_three():
    bits = prbs7(200)
    bits[100] ^= 1
    assert self_sync_errors(bits).sum() == 3


# Comparison

def test_compare_finds_delay_and_planted_errors():
    sent = prbs7(400)
    received = sent[37:37 + 150].copy()
    for k in (5, 80, 149):
        received[k] ^= 1
    start, errors, where = measure.compare(sent, received, range(0, 120))
    assert start == 37
    assert errors == 3
    assert list(where) == [5, 80, 149]


def test_compare_counts_unreadable_bits():
    sent = prbs7(200)
    received = sent[10:150].copy()
    received[0] = -1
    assert measure.compare(sent, received, range(0, 20))[1] == 1


def test_compare_refuses_empty_stream():
    with pytest.raises(measure.MeasurementError):
        measure.compare(prbs7(50), [], range(5))


def _square(t, edges_high, vdd):
    return np.where(edges_high(t), vdd, 0.0)


def test_words_read_before_the_falling_edge_in_order():
    vdd = 0.7
    t = np.arange(0, 3e-9, 1e-12)
    clock = np.where((t % 500e-12) < 250e-12, vdd, 0.0)
    clock[:50] = 0.0                             # first rising edge at 50 ps
    words = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 0, 0]]
    d = [np.zeros_like(t) for _ in range(4)]
    for k, word in enumerate(words):
        window = (t >= k * 500e-12 + 20e-12) & (t < (k + 1) * 500e-12 + 20e-12)
        for b in range(4):
            d[b][window] = vdd * word[b]
    edges, read = measure.sample_words(t, d, clock, vdd)
    assert np.allclose(edges[:3], [250e-12, 750e-12, 1250e-12], atol=2e-12)
    assert read[:3].tolist() == words
    stream, times, place = measure.words_to_stream(edges[:2], read[:2], [3, 2, 1, 0])
    assert stream.tolist() == [1, 0, 0, 1, 0, 1, 1, 0]
    assert place.tolist() == [0, 1, 2, 3, 0, 1, 2, 3]


def test_words_follow_the_falling_edge_not_the_rising_one():
    # The same data read on a clock and on its inverse
    vdd = 0.7
    t = np.arange(0, 3e-9, 1e-12)
    d = [np.where((t % 1000e-12) >= 600e-12, vdd, 0.0)]      # high from 600 to 1000 ps
    high_first = np.where((t % 500e-12) >= 100e-12, vdd, 0.0) * ((t % 500e-12) < 350e-12)
    edges, read = measure.sample_words(t, d, high_first, vdd)
    assert np.allclose(edges[:4], [350e-12, 850e-12, 1350e-12, 1850e-12], atol=2e-12)
    assert read[:4, 0].tolist() == [0, 1, 0, 1]
    edges, read = measure.sample_words(t, d, vdd - high_first, vdd)
    assert np.allclose(edges[:4], [100e-12, 600e-12, 1100e-12, 1600e-12], atol=2e-12)
    assert read[:4, 0].tolist() == [0, 0, 0, 0]


def test_a_word_that_settles_after_the_falling_edge_reads_wrong():
    vdd = 0.7
    t = np.arange(0, 2.2e-9, 1e-12)
    clock = np.where((t % 500e-12) < 250e-12, vdd, 0.0)
    clock[:50] = 0.0
    d = [np.where((t % 500e-12) >= 300e-12, vdd, 0.0)]     # high only from 300 ps into each word
    _, read = measure.sample_words(t, d, clock, vdd)
    assert (read[1:, 0] == 0).all()
    d = [np.where((t % 500e-12) >= 200e-12, vdd, 0.0) * ((t % 500e-12) < 480e-12)]
    _, read = measure.sample_words(t, d, clock, vdd)
    assert (read[1:, 0] == 1).all()


def test_mid_level_bit_reads_as_unknown():
    vdd = 0.7
    t = np.arange(0, 2e-9, 1e-12)
    clock = np.where((t % 500e-12) >= 250e-12, vdd, 0.0)
    d = [np.full_like(t, 0.35)]
    _, read = measure.sample_words(t, d, clock, vdd)
    assert (read == -1).all()


def test_words_refuse_a_missing_or_glitching_clock():
    vdd = 0.7
    t = np.arange(0, 2e-9, 1e-12)
    d = [np.zeros_like(t)]
    with pytest.raises(measure.MeasurementError):
        measure.sample_words(t, d, np.zeros_like(t), vdd)
    clock = np.where((t % 500e-12) >= 250e-12, vdd, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.sample_words(t, [], clock, vdd)
    clock[(t > 1010e-12) & (t < 1030e-12)] = vdd           # a runt pulse inside a low phase
    with pytest.raises(measure.MeasurementError):
        measure.sample_words(t, d, clock, vdd)


def test_words_skip_odd_edges_before_the_start():
    vdd = 0.7
    t = np.arange(0, 3e-9, 1e-12)
    d = [np.zeros_like(t)]
    clock = np.where((t % 500e-12) >= 250e-12, vdd, 0.0)
    clock[(t > 110e-12) & (t < 130e-12)] = vdd             # a start-up glitch
    with pytest.raises(measure.MeasurementError):
        measure.sample_words(t, d, clock, vdd)
    edges, read = measure.sample_words(t, d, clock, vdd, after=200e-12)
    assert np.allclose(edges, [500e-12, 1000e-12, 1500e-12, 2000e-12, 2500e-12], atol=2e-12)
    assert len(read) == 5


# Conditional eye

def _fixed(threshold=0.0):
    return {s: threshold for s in ("pe", "me", "po", "mo")}


def _alternate(bits):
    return np.arange(len(bits)) % 2 == 0


def _staircase(values, ui=UI, per_ui=50):
    t = np.arange(len(values) * per_ui) * ui / per_ui
    v = np.repeat(values, per_ui)
    centres = (np.arange(len(values)) + 0.5) * ui
    return t, v, centres


def _class_stream(after_one, after_zero):
    """Bits and cursor values whose classes take the given (ones, zeros) levels."""
    bits, values = [0], [-0.1]
    pattern = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0]
    counters = {}
    for b in pattern * 3:
        prev = bits[-1]
        table = after_one if prev == 1 else after_zero
        levels = table[0] if b == 1 else table[1]
        k = counters.get((prev, b), 0)
        counters[(prev, b)] = k + 1
        bits.append(b)
        values.append(levels[k % len(levels)])
    return np.array(bits), np.array(values)


@pytest.mark.parametrize("worse", [0, 1])
def test_eye_height_is_smaller_conditional_opening(worse):
    good = ([0.10, 0.12], [-0.02, 0.01])          # opening 0.09
    bad = ([0.05, 0.06], [-0.08, -0.03])          # opening 0.08
    after_one, after_zero = (bad, good) if worse == 0 else (good, bad)
    bits, values = _class_stream(after_one, after_zero)
    t, v, centres = _staircase(values)
    bits, centres = bits[1:-1], centres[1:-1]
    openings, _ = measure.conditional_openings(t, v, centres, bits, [0.0])
    assert openings[0, worse] == pytest.approx(0.08)
    assert openings[0, 1 - worse] == pytest.approx(0.09)
    height, width, _, _ = measure.eye(t, v, centres, bits, UI, 0.0, _fixed(0.03), _alternate(bits))
    assert height == pytest.approx(0.08)
    assert width > 0.9
    height_inverted, width_inverted, _, _ = measure.eye(t, -v, centres, bits, UI, 0.0,
                                                        _fixed(0.03), _alternate(bits))
    assert height_inverted < 0 and width_inverted == 0.0


def _ramped_nrz(bits, ramp, ui=UI, per_ui=64, level=0.1):
    """NRZ whose transitions ramp linearly from the bit boundary over `ramp` seconds."""
    t = np.arange(len(bits) * per_ui) * ui / per_ui
    v = np.empty_like(t)
    for n, b in enumerate(bits):
        new = level if b else -level
        old = (level if bits[n - 1] else -level) if n else new
        tau = t[n * per_ui:(n + 1) * per_ui] - n * ui
        v[n * per_ui:(n + 1) * per_ui] = old + (new - old) * np.clip(tau / ramp, 0, 1)
    return t, v, (np.arange(len(bits)) + 0.5) * ui


def test_eye_width_of_ramped_edges():
    bits = prbs7(127)
    t, v, centres = _ramped_nrz(bits, 0.5 * UI)
    height, width, _, _ = measure.eye(t, v, centres[1:-1], bits[1:-1], UI, 0.0, _fixed(),
                                      _alternate(bits[1:-1]))
    assert height == pytest.approx(0.2, abs=0.01)
    assert width == pytest.approx(0.75, abs=0.5 / 64)


def test_eye_width_holds_threshold_fixed():
    # Both classes ride a ramp across the UI: the opening never closes, but a slicer
    # with its threshold set at the centre reads zeros as ones late in the UI.
    bits = prbs7(127)
    per_ui = 64
    t = np.arange(len(bits) * per_ui) * UI / per_ui
    tau = (t % UI) / UI - 0.5
    v = np.repeat(np.where(bits == 1, 0.05, -0.05), per_ui) + 0.2 * tau
    centres = (np.arange(len(bits)) + 0.5) * UI
    height, width, heights, _ = measure.eye(t, v, centres[1:-1], bits[1:-1], UI, 0.0, _fixed(),
                                            _alternate(bits[1:-1]))
    # the first phase sits on the bit boundary, where the test signal jumps
    assert (heights[1:] > 0.09).all()
    assert width == pytest.approx(0.5, abs=0.5 / 64)


def test_eye_refuses_samples_outside_wave():
    bits = prbs7(20)
    t, v, centres = _ramped_nrz(bits, 0.2 * UI)
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, centres + 5 * UI, bits, UI, 0.0, _fixed(), _alternate(bits))


def _eye_with_thresholds(even_set, odd_set):
    bits = prbs7(127)
    t, v, centres = _ramped_nrz(bits, 0.5 * UI)
    thresholds = {"pe": even_set[0], "me": even_set[1], "po": odd_set[0], "mo": odd_set[1]}
    even = np.arange(len(bits)) % 2 == 0
    return measure.eye(t, v, centres[1:-1], bits[1:-1], UI, 0.0, thresholds, even[1:-1])


def test_eye_width_from_each_slicers_threshold():
    # A 1 after a 0 ramps from -0.1 V over half a UI and passes a threshold th at
    # 0.5 * (th + 0.1) / 0.2 UI; a 0 after a 1 mirrors it.
    _, width, _, _ = _eye_with_thresholds((0.05, -0.05), (0.05, -0.05))
    assert width == pytest.approx(0.875, abs=0.5 / 64)
    _, width, _, _ = _eye_with_thresholds((0.0, 0.0), (0.0, 0.0))
    assert width == pytest.approx(0.75, abs=0.5 / 64)


@pytest.mark.parametrize("swapped", ["even", "odd"])
def test_eye_width_takes_worse_phase(swapped):
    good, bad = (0.05, -0.05), (-0.05, 0.05)
    even_set, odd_set = (bad, good) if swapped == "even" else (good, bad)
    height, width, _, _ = _eye_with_thresholds(even_set, odd_set)
    assert width == pytest.approx(0.625, abs=0.5 / 64)
    assert height == pytest.approx(0.2, abs=0.01)


def test_eye_width_closed_by_threshold_outside_opening():
    _, width, _, _ = _eye_with_thresholds((0.12, -0.05), (0.05, -0.05))
    assert width == 0.0


def test_eye_needs_every_threshold_and_phase():
    bits = prbs7(40)
    t, v, centres = _ramped_nrz(bits, 0.5 * UI)
    even = np.arange(len(bits)) % 2 == 0
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, centres[1:-1], bits[1:-1], UI, 0.0, {"pe": 0, "me": 0, "po": 0},
                    even[1:-1])
    with pytest.raises(measure.MeasurementError):
        measure.eye(t, v, centres[1:-1], bits[1:-1], UI, 0.0, _fixed(), even)


# Sampling instants per phase

def _clock(t, rises, falls, vdd=0.7, edge=12e-12):
    """A clock with linear edges centred on the given rise and fall times."""
    points = sorted([(r - edge / 2, 0.0) for r in rises] + [(r + edge / 2, vdd) for r in rises]
                    + [(f - edge / 2, vdd) for f in falls] + [(f + edge / 2, 0.0) for f in falls])
    times, values = zip(*points)
    return np.interp(t, times, values, left=values[0], right=values[-1])


def _clocks(t, duty, phase=0.3 * UI, periods=40):
    """ck rising at phase + 2k UI, and ckb its complement, so ckb rises where ck falls."""
    rises = phase + 2 * UI * np.arange(periods)
    falls = rises + duty * 2 * UI
    return _clock(t, rises, falls), _clock(t, falls, rises + 2 * UI)


@pytest.mark.parametrize("duty, odd_shift", [(0.5, 0.0), (0.45, -6.25e-12), (0.55, 6.25e-12)])
def test_odd_instants_follow_the_duty_cycle(duty, odd_shift):
    t = np.arange(0, 80 * UI, 0.25e-12)
    ck, ckb = _clocks(t, duty)
    nominal = 0.3 * UI + UI * np.arange(4, 70)
    even = np.arange(4, 70) % 2 == 0
    instants = measure.phase_instants(t, ck, ckb, 0.7, nominal, even, UI)
    assert instants[even] - nominal[even] == pytest.approx(np.zeros(even.sum()), abs=1e-15)
    assert instants[~even] - nominal[~even] == pytest.approx(np.full((~even).sum(), odd_shift),
                                                             abs=1e-15)


def test_instants_refuse_a_missing_or_garbled_clock():
    t = np.arange(0, 80 * UI, 0.25e-12)
    ck, ckb = _clocks(t, 0.5)
    nominal = 0.3 * UI + UI * np.arange(4, 70)
    even = np.arange(4, 70) % 2 == 0
    stopped = np.zeros_like(t)
    broken = ckb.copy()
    broken[1000] = np.nan
    late = _clocks(t, 0.5, phase=0.8 * UI)[1]
    double_rate = _clock(t, 0.3 * UI + UI * np.arange(80), 0.8 * UI + UI * np.arange(80))
    for ck_wave, ckb_wave in ((ck, stopped), (stopped, ckb), (ck, broken), (ck, late),
                              (double_rate, ckb)):
        with pytest.raises(measure.MeasurementError):
            measure.phase_instants(t, ck_wave, ckb_wave, 0.7, nominal, even, UI)
    with pytest.raises(measure.MeasurementError):
        measure.phase_instants(t, ck, ckb, 0.7, nominal, even[1:], UI)
    with pytest.raises(measure.MeasurementError):
        measure.phase_instants(t, ck, ckb, 0.7, nominal, np.ones_like(even), UI)


def test_phase_eyes_read_each_phase_at_its_own_instants():
    # The ramped NRZ of 0.5 UI edges opens 0.75 UI about each bit centre at a zero threshold.
    # Odd instants 0.1 UI early leave the odd phase 0.65 UI.
    bits = prbs7(127)
    t, v, centres = _ramped_nrz(bits, 0.5 * UI)
    even = np.arange(len(bits)) % 2 == 0
    cursor = centres - np.where(even, 0.0, 0.1 * UI)
    eyes = measure.phase_eyes(t, v, cursor[1:-1], bits[1:-1], UI, _fixed(), even[1:-1])
    assert eyes["even"][1] == pytest.approx(0.75, abs=0.5 / 64)
    assert eyes["odd"][1] == pytest.approx(0.65, abs=0.5 / 64)
    assert eyes["even"][0] == pytest.approx(0.2, abs=0.01)
    assert eyes["odd"][0] == pytest.approx(0.2, abs=0.01)
    assert measure.worse_phase(eyes)[1] == eyes["odd"][1]


@pytest.mark.parametrize("swapped", [False, True])
def test_worse_phase_in_either_order(swapped):
    low_and_wide, high_and_narrow = (0.08, 0.8), (0.1, 0.6)
    eyes = {"even": low_and_wide, "odd": high_and_narrow}
    if swapped:
        eyes = {"even": high_and_narrow, "odd": low_and_wide}
    assert measure.worse_phase(eyes) == (0.08, 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.worse_phase({"even": low_and_wide})


# Thresholds against the model

@pytest.mark.parametrize("swapped", [False, True])
def test_threshold_errors_take_the_largest_magnitude(swapped):
    model_mv = {"pe": 40.0, "me": -38.0, "po": 42.0, "mo": -36.0}
    errors = {"pe": 1.0, "me": -2.5, "po": 0.5, "mo": 2.0}
    if swapped:
        errors = {"pe": 1.0, "me": 2.0, "po": 0.5, "mo": -2.5}
    transistor_mv = {s: model_mv[s] + errors[s] for s in model_mv}
    worst, found = measure.threshold_errors(model_mv, transistor_mv)
    assert worst == pytest.approx(2.5)
    assert found == pytest.approx(errors)


def test_threshold_errors_refuse_a_missing_slicer():
    model_mv = {"pe": 40.0, "me": -38.0, "po": 42.0, "mo": -36.0}
    with pytest.raises(measure.MeasurementError, match="mo"):
        measure.threshold_errors(model_mv, {"pe": 40.0, "me": -38.0, "po": 42.0})
    with pytest.raises(measure.MeasurementError, match="pe"):
        measure.threshold_errors({k: v for k, v in model_mv.items() if k != "pe"}, model_mv)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_errors(model_mv, dict(model_mv, po=float("nan")))


# Pad delay and alignment

def _prbs9(count):
    bits = [1] * 9
    while len(bits) < count:
        bits.append(bits[-9] ^ bits[-5])
    return np.array(bits[:count], dtype=np.int8)


def _pad(bits, delay, t0=100e-12, sign=1.0, blur=12e-12):
    """Sent levels delayed and smoothed by a symmetric filter, so the delay is exact."""
    step = 0.5e-12
    t = np.arange(0, t0 + (len(bits) + 2) * UI, step)
    sent = measure.nrz_levels(t - delay, bits, t0, UI, 20e-12)
    return t, sign * 0.1 * gaussian_filter1d(sent, blur / step)


@pytest.mark.parametrize("pattern", ["prbs9", "rotated prbs7"])
def test_pad_delay_by_correlation(pattern):
    bits = _prbs9(240) if pattern == "prbs9" else np.roll(prbs7(240), 40)
    for delay in (1.6e-9, 0.8e-9):
        t, pad = _pad(bits, delay)
        found = measure.pad_delay(t, pad, bits, 100e-12, UI, 20e-12, 64 * UI)
        assert found == pytest.approx(delay, abs=0.3e-12)


def test_pad_delay_refuses_swapped_sign_and_other_pattern():
    bits = prbs7(240)
    t, pad = _pad(bits, 1.6e-9, sign=-1.0)
    with pytest.raises(measure.MeasurementError):
        measure.pad_delay(t, pad, bits, 100e-12, UI, 20e-12, 64 * UI)
    t, pad = _pad(_prbs9(240), 1.6e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pad_delay(t, pad, bits, 100e-12, UI, 20e-12, 64 * UI)


def test_pad_delay_refuses_short_or_garbled_wave():
    bits = prbs7(240)
    t, pad = _pad(bits, 1.6e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pad_delay(t[:4000], pad[:4000], bits, 100e-12, UI, 20e-12, 64 * UI)
    pad[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.pad_delay(t, pad, bits, 100e-12, UI, 20e-12, 64 * UI)


def test_aligned_starts_follow_the_launch():
    # First bit 10 UI before the launch, newest bit sampled 0.7 UI after its pad crossing
    t0, delay = 100e-12, 1.6e-9
    launch = t0 + delay + (40 + 10.2) * UI
    starts = measure.aligned_starts(launch, t0, delay, 0.7 * UI, UI)
    assert starts == [36, 38, 40, 42]
    assert measure.aligned_starts(launch + UI, t0, delay, 0.7 * UI, UI) == [36, 38, 40, 42]
    assert measure.aligned_starts(launch + 2 * UI, t0, delay, 0.7 * UI, UI) == [38, 40, 42, 44]
    with pytest.raises(measure.MeasurementError):
        measure.aligned_starts(t0 + delay + 3 * UI, t0, delay, 0.7 * UI, UI)


# ck2 to data

def _launches(delays, vdd=0.7):
    t = np.arange(0, 3e-9, 0.5e-12)
    ck2 = np.where((t % 500e-12) < 250e-12, 0.0, vdd)   # rising at 250 ps, 750 ps, ...
    data = []
    for delay in delays:
        toggles = np.floor((t - 250e-12 - delay) / 500e-12).clip(-1)
        data.append(np.where(toggles % 2 == 0, vdd, 0.0))
    return t, ck2, data


@pytest.mark.parametrize("delays", [(20e-12, 35e-12), (35e-12, 20e-12)])
def test_ck2_to_d_known_answer(delays):
    t, ck2, data = _launches(delays)
    low, high = measure.ck2_to_d(t, ck2, data, 0.7, 200e-12)
    assert low == pytest.approx(20e-12, abs=1e-12)
    assert high == pytest.approx(35e-12, abs=1e-12)


def test_ck2_to_d_refuses_quiet_or_missing_data():
    t, ck2, data = _launches((20e-12,))
    with pytest.raises(measure.MeasurementError):
        measure.ck2_to_d(t, ck2, [np.zeros_like(t)], 0.7, 200e-12)
    with pytest.raises(measure.MeasurementError):
        measure.ck2_to_d(t, ck2, [], 0.7, 200e-12)
    with pytest.raises(measure.MeasurementError):
        measure.ck2_to_d(t, np.zeros_like(t), data, 0.7, 200e-12)


# Latency and energy

@pytest.mark.parametrize("order", [1, -1])
def test_latency_known_answer(order):
    pad = np.array([100e-12, 600e-12])[::order]
    capture = pad + np.array([10, 12])[::order] * UI
    assert measure.latency_ui(capture, pad, UI) == pytest.approx(12.0)
    assert measure.latency_ui(capture, pad, UI / 2) == pytest.approx(24.0)


def test_latency_counts_to_the_capture_edge():
    # A clock that rises 2 UI after the pad crossing and falls 4 UI after that
    vdd = 0.7
    t = np.arange(0, 2e-9, 1e-12)
    pad = 200e-12
    clock = np.where((t % 500e-12 >= 325e-12) | (t % 500e-12 < 75e-12), vdd, 0.0)
    d = [np.zeros_like(t)]
    edges, _ = measure.sample_words(t, d, clock, vdd)
    first = edges[edges > pad][0]
    assert measure.latency_ui([first], [pad], UI) == pytest.approx(6.0, abs=0.05)


def test_latency_refuses_word_before_its_bits():
    with pytest.raises(measure.MeasurementError):
        measure.latency_ui([50e-12], [100e-12], UI)


def test_latency_refuses_missing_or_garbled_times():
    with pytest.raises(measure.MeasurementError):
        measure.latency_ui([], [], UI)
    with pytest.raises(measure.MeasurementError):
        measure.latency_ui([900e-12, 1400e-12], [100e-12], UI)
    with pytest.raises(measure.MeasurementError):
        measure.latency_ui([900e-12, np.nan], [100e-12, 600e-12], UI)


def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, 1e-3)
    e = measure.energy_pj_per_bit(t, i, 0.7, 2e-9, 10e-9, 16e9)
    assert e == pytest.approx(0.7e-3 / 16e9 * 1e12, rel=1e-6)
    assert measure.energy_pj_per_bit(t, 2 * i, 0.7, 2e-9, 10e-9, 16e9) == pytest.approx(2 * e)
    with pytest.raises(measure.MeasurementError):
        measure.energy_pj_per_bit(t, -i, 0.7, 2e-9, 10e-9, 16e9)
    with pytest.raises(measure.MeasurementError):
        measure.energy_pj_per_bit(t, i, 0.7, 2e-9, 12e-9, 16e9)


# Waveform files

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["a", "b"])


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt"])
def test_garbled_or_empty_waveform_file_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / name, ["a", "b"])


def test_waveform_file_with_wrong_columns_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "two_signals.txt", ["a", "b", "c"])
    data = spice.read_wrdata(CASES / "two_signals.txt", ["a", "b"])
    assert data["b"][1] == pytest.approx(0.3)


def test_waveform_that_stops_early_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "two_signals.txt", ["a", "b"], until=5e-12)
    spice.read_wrdata(CASES / "two_signals.txt", ["a", "b"], until=1e-12)


def test_waveform_whose_rows_jump_past_the_step_ceiling_fails():
    with pytest.raises(spice.SimulationError, match="jumps"):
        spice.read_wrdata(CASES / "fell_behind.txt", ["a", "b"], until=2.8e-9, longest_step=2e-12)
    assert len(spice.read_wrdata(CASES / "fell_behind.txt", ["a", "b"], until=2.8e-9)["a"]) == 5
    spice.read_wrdata(CASES / "two_signals.txt", ["a", "b"], longest_step=1e-12)
    with pytest.raises(spice.SimulationError, match="jumps"):
        spice.read_wrdata(CASES / "two_signals.txt", ["a", "b"], longest_step=0.5e-12)


# Crossing offset and edge samples

def _crossing_wave(bits, even_to_odd, odd_to_even, t0=100e-12, edge=20e-12, step=0.25e-12):
    """NRZ of +-0.1 V whose zero crossings sit the given times after each bit boundary, by
    the kind of the transition. Bit n is centred at t0 + (n + 0.5) UI."""
    t = np.arange(0, t0 + (len(bits) + 1) * UI, step)
    levels = np.where(np.asarray(bits) > 0, 0.1, -0.1)
    times, values = [0.0], [levels[0]]
    for n in range(1, len(bits)):
        if levels[n] == levels[n - 1]:
            continue
        middle = t0 + n * UI + (even_to_odd if n % 2 == 1 else odd_to_even)
        times += [middle - edge / 2, middle + edge / 2]
        values += [levels[n - 1], levels[n]]
    return t, np.interp(t, times, values)


def _edge_clock(t, shift, t0=100e-12, count=80):
    # rises at each even-to-odd bit boundary, moved by shift
    rises = t0 + UI + shift + 2 * UI * np.arange(count)
    return _clock(t, rises, rises + UI)


def _crossing_offset(t, v, clock, bits, cursor=None):
    index = np.arange(len(bits))
    if cursor is None:
        cursor = 100e-12 + (index + 0.5) * UI
    return measure.crossing_offset(t, v, clock, 0.7, cursor, bits, index % 2 == 0)


@pytest.mark.parametrize("late, clock_shift", [(7e-12, 0.0), (-5e-12, 0.0), (2e-12, 6e-12)])
def test_crossing_offset_known_answer(late, clock_shift):
    bits = prbs7(120)
    t, v = _crossing_wave(bits, late, 0.0)
    offset, count = _crossing_offset(t, v, _edge_clock(t, clock_shift), bits)
    transitions = sum(1 for n in range(0, 119, 2) if bits[n] != bits[n + 1])
    assert count == transitions > 20
    assert offset == pytest.approx(late - clock_shift, abs=0.05e-12)


@pytest.mark.parametrize("ours, other", [(3e-12, -20e-12), (-20e-12, 3e-12)])
def test_crossing_offset_ignores_odd_to_even_transitions(ours, other):
    bits = prbs7(120)
    t, v = _crossing_wave(bits, ours, other)
    offset, _ = _crossing_offset(t, v, _edge_clock(t, 0.0), bits)
    assert offset == pytest.approx(ours, abs=0.05e-12)


def test_crossing_offset_follows_the_recorded_instants():
    # odd instants 10 ps late still bracket every even-to-odd crossing
    bits = prbs7(120)
    t, v = _crossing_wave(bits, 4e-12, 0.0)
    index = np.arange(len(bits))
    cursor = 100e-12 + (index + 0.5) * UI + np.where(index % 2 == 1, 10e-12, 0.0)
    offset, _ = _crossing_offset(t, v, _edge_clock(t, 0.0), bits, cursor)
    assert offset == pytest.approx(4e-12, abs=0.05e-12)


def test_crossing_offset_refuses_missing_crossings_or_garbled_waves():
    bits = prbs7(120)
    t, v = _crossing_wave(bits, 0.0, 0.0)
    clock = _edge_clock(t, 0.0)
    with pytest.raises(measure.MeasurementError, match="crosses zero 0 times"):
        _crossing_offset(t, np.full_like(v, 0.1), clock, bits)
    with pytest.raises(measure.MeasurementError, match="crosses zero 0 times"):
        _crossing_offset(t, -v, clock, bits)
    glitch = v.copy()
    first = 100e-12 + UI + UI * next(n for n in range(0, 118, 2) if bits[n] != bits[n + 1])
    glitch[(t > first + 10e-12) & (t < first + 14e-12)] *= -1
    with pytest.raises(measure.MeasurementError, match="crosses zero"):
        _crossing_offset(t, glitch, clock, bits)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        _crossing_offset(t, garbled, clock, bits)
    with pytest.raises(measure.MeasurementError, match="edge clock"):
        _crossing_offset(t, v, np.zeros_like(t), bits)
    with pytest.raises(measure.MeasurementError, match="no even-to-odd"):
        _crossing_offset(t, v, clock, np.ones(120, dtype=int))
    with pytest.raises(measure.MeasurementError, match="every bit"):
        _crossing_offset(t, v, clock, bits, 100e-12 + UI * np.arange(119))


def test_edge_errors_count_steady_pairs_and_unreadable_bits():
    sent = np.array([0, 0, 0, 1, 1, 0, 1, 1,
                     1, 0, 0, 0, 1, 1, 0, 1])
    data = sent.reshape(2, 8)
    right = np.array([[0, 1, 0, 1], [0, 0, 1, 1]])     # a late vote at every transition
    assert measure.edge_errors(sent, right, data) == (0, 4, 4)
    early = np.array([[0, 0, 1, 1], [1, 0, 1, 0]])
    assert measure.edge_errors(sent, early, data) == (0, 4, 0)
    wrong = right.copy()
    wrong[0, 0] = 1                                      # steady 0 pair read as 1
    wrong[1, 0] = -1                                     # unreadable at a transition
    assert measure.edge_errors(sent, wrong, data)[0] == 2


def test_edge_errors_refuse_mismatched_words():
    sent = prbs7(16)
    data = sent.reshape(2, 8)
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(sent, np.zeros((1, 4)), data)
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(sent, np.zeros((2, 3)), data)
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(sent[:-1], np.zeros((2, 4)), data)


def test_edge_errors_leave_out_the_samples_not_kept():
    sent = np.array([0, 0, 0, 1, 1, 0, 1, 1,
                     1, 0, 0, 0, 1, 1, 0, 1])
    data = sent.reshape(2, 8)
    mixed = np.array([[0, 1, 0, 1], [1, 0, 1, 0]])     # late in the first word, early after
    keep = np.array([[True] * 4, [False] * 4])
    assert measure.edge_errors(sent, mixed, data) == (0, 4, 2)
    assert measure.edge_errors(sent, mixed, data, keep) == (0, 2, 2)
    assert measure.edge_errors(sent, mixed, data, ~keep) == (0, 2, 0)
    wrong = mixed.copy()
    wrong[1, 1] = 1                                      # steady 0 pair read as 1
    assert measure.edge_errors(sent, wrong, data, keep)[0] == 0
    assert measure.edge_errors(sent, wrong, data, ~keep)[0] == 1
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(sent, mixed, data, keep[:, :3])


@pytest.mark.parametrize("elsewhere", [-6e-12, 5e-12])
def test_crossing_offset_within_a_span_reads_that_span_edges(elsewhere):
    # the edge clock sits 2 ps late within the span and elsewhere moves by `elsewhere`
    bits = prbs7(120)
    t, v = _crossing_wave(bits, 7e-12, 0.0)
    rises = 100e-12 + UI + 2e-12 + 2 * UI * np.arange(80)
    span = (100e-12 + 40 * UI, 100e-12 + 70 * UI)
    inside = (rises >= span[0]) & (rises <= span[1])
    moved = np.where(inside, rises, rises + elsewhere)
    clock = _clock(t, moved, moved + UI)
    index = np.arange(len(bits))
    cursor = 100e-12 + (index + 0.5) * UI
    offset, count = measure.crossing_offset(t, v, clock, 0.7, cursor, bits, index % 2 == 0,
                                            span)
    assert offset == pytest.approx(5e-12, abs=0.05e-12)
    whole, _ = measure.crossing_offset(t, v, clock, 0.7, cursor, bits, index % 2 == 0)
    assert abs(whole - 5e-12) > 1e-12
    with pytest.raises(measure.MeasurementError, match="within its span"):
        measure.crossing_offset(t, v, clock, 0.7, cursor, bits, index % 2 == 0,
                                (span[0], span[0] + UI))
