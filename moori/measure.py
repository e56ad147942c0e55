"""Measurements of the lane: bit comparison, conditional eye, latency and energy."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or stream that the measurement can't read."""


def _check_wave(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError(f"{name}: time and value arrays don't match")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: waveform holds values that are not numbers")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name}: time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (or downwards), linearly interpolated."""
    t, v = _check_wave(t, v, "crossings")
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


# Words and bits

def sample_words(t, bits, ck2, vdd, guard=5e-12):
    """Each word that the demux launched on a rising ck2 edge, read just before the next edge.

    bits is a list of waveforms, d0 first. Returns (edge times, words), where a word holds 0, 1,
    or -1 for a level that is not within 25 % of a rail, which the comparison counts as an error.
    """
    t, ck2 = _check_wave(t, ck2, "ck2")
    if not bits:
        raise MeasurementError("no data bits given")
    edges = crossings(t, ck2, vdd / 2, rising=True)
    if len(edges) < 2:
        raise MeasurementError("ck2 has fewer than two rising edges")
    reads = edges[1:] - guard
    words = []
    for wave in bits:
        _, wave = _check_wave(t, wave, "data bit")
        level = np.interp(reads, t, wave) / vdd
        word = np.where(level > 0.75, 1, np.where(level < 0.25, 0, -1))
        words.append(word)
    return edges[:-1], np.array(words, dtype=np.int8).T


def words_to_stream(edge_times, words, order):
    """Flatten words into a bit stream in time order.

    order[k] is the index of the word bit that holds the k-th bit in time of each word.
    Returns (bits, the launch time of each bit's word, each bit's place in its word).
    """
    words = np.asarray(words)
    if words.ndim != 2 or sorted(order) != list(range(words.shape[1])):
        raise MeasurementError("the bit order must name every word bit once")
    stream = words[:, order].reshape(-1)
    times = np.repeat(np.asarray(edge_times, dtype=float), len(order))
    place = np.tile(np.arange(len(order)), len(edge_times))
    return stream, times, place


def compare(sent, received, starts):
    """Align a received stretch on the sent bits and count errors.

    starts are the candidate indices into sent of the first received bit. The start with the
    fewest errors wins, the earliest of equals. Bits read as -1 count as errors.
    Returns (start, errors, positions of the errors in received).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if len(received) == 0:
        raise MeasurementError("no received bits to compare")
    best = None
    for s in starts:
        if s < 0 or s + len(received) > len(sent):
            continue
        wrong = np.nonzero(received != sent[s:s + len(received)])[0]
        if best is None or len(wrong) < len(best[2]):
            best = (int(s), int(len(wrong)), wrong)
    if best is None:
        raise MeasurementError("no candidate alignment fits the sent stream")
    return best


# Conditional eye

def conditional_openings(t, v, cursor_times, bits, phases):
    """The two conditional openings at each phase offset from the bits' cursor times.

    For the class of bits whose previous bit is 1, and the class whose previous bit is 0, the
    opening is the lowest sample of a 1 minus the highest sample of a 0. Returns an array of
    shape (len(phases), 2): column 0 previous bit 1, column 1 previous bit 0, plus the
    thresholds (midpoints) in the same shape.
    """
    t, v = _check_wave(t, v, "eye waveform")
    bits = np.asarray(bits)
    cursor_times = np.asarray(cursor_times, dtype=float)
    if len(bits) != len(cursor_times) or len(bits) < 3:
        raise MeasurementError("the eye needs a cursor time for each of at least three bits")
    if cursor_times.min() + min(phases) < t[0] or cursor_times.max() + max(phases) > t[-1]:
        raise MeasurementError("the eye's samples fall outside the waveform")
    current, previous = bits[1:], bits[:-1]
    openings = np.zeros((len(phases), 2))
    middles = np.zeros((len(phases), 2))
    for i, phase in enumerate(phases):
        samples = np.interp(cursor_times[1:] + phase, t, v)
        for column, prev in enumerate((1, 0)):
            ones = samples[(previous == prev) & (current == 1)]
            zeros = samples[(previous == prev) & (current == 0)]
            if len(ones) == 0 or len(zeros) == 0:
                raise MeasurementError(f"no {'1' if len(ones) == 0 else '0'} follows a {prev}")
            openings[i, column] = ones.min() - zeros.max()
            middles[i, column] = 0.5 * (ones.min() + zeros.max())
    return openings, middles


def eye(t, v, cursor_times, bits, ui, sampling_phase, points=64):
    """Conditional eye height and width at the slicer input.

    The height is the smaller of the two conditional openings, at its best phase over the UI.
    The width holds each class's threshold where it sits at the sampling phase (the middle of
    its opening there, as trained slicers would) and is the continuous span around the sampling
    phase over which every 1 of the class stays above it and every 0 below, for both classes.
    Returns (height, width in UI, heights over the phase grid, the phase grid).
    """
    phases = sampling_phase + ui * (np.arange(points) / points - 0.5)
    openings, _ = conditional_openings(t, v, cursor_times, bits, phases)
    heights = openings.min(axis=1)
    height = float(heights.max())

    _, thresholds = conditional_openings(t, v, cursor_times, bits, [sampling_phase])
    step = ui / points

    def open_at(phase):
        current, previous = np.asarray(bits)[1:], np.asarray(bits)[:-1]
        samples = np.interp(np.asarray(cursor_times, dtype=float)[1:] + phase, t, v)
        for column, prev in enumerate((1, 0)):
            threshold = thresholds[0, column]
            ones = samples[(previous == prev) & (current == 1)]
            zeros = samples[(previous == prev) & (current == 0)]
            if ones.min() <= threshold or zeros.max() >= threshold:
                return False
        return True

    if not open_at(sampling_phase):
        return height, 0.0, heights, phases
    span = 0.0
    for direction in (-1, 1):
        k = 1
        while k <= points // 2 and open_at(sampling_phase + direction * k * step):
            k += 1
        span += (k - 1) * step + step / 2
    return height, min(span / ui, 1.0), heights, phases


# Latency and energy

def latency_ui(launch_times, first_bit_pad_times, ui):
    """Worst time from a word's first bit crossing the pad to the ck2 edge that launches it."""
    launch = np.asarray(launch_times, dtype=float)
    pad = np.asarray(first_bit_pad_times, dtype=float)
    if launch.shape != pad.shape or len(launch) == 0:
        raise MeasurementError("latency needs one pad time for each word")
    delay = (launch - pad) / ui
    if np.any(delay <= 0):
        raise MeasurementError("a word left the demux before its first bit reached the pad")
    return float(delay.max())


def energy_pj_per_bit(t, supply_current, vdd, start, stop, bit_rate):
    """Supply energy per received bit over [start, stop].

    supply_current is the current that the supply delivers (positive out of its + terminal).
    """
    t, i = _check_wave(t, supply_current, "supply current")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("the energy window lies outside the waveform")
    keep = (t >= start) & (t <= stop)
    charge = np.trapezoid(i[keep], t[keep])
    if charge <= 0:
        raise MeasurementError("the supply delivered no charge; is the current's sign swapped?")
    power = vdd * charge / (t[keep][-1] - t[keep][0])
    return power / bit_rate * 1e12
