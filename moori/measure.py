"""Measurements of the lane: bit comparison, pad delay, conditional eye, latency and energy."""

import numpy as np
from scipy import signal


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

def sample_words(t, bits, clock, vdd, after=0.0, guard=2e-12):
    """Each word as the logic captures it, read just before each falling edge of its clock
    after the given time.

    bits is a list of waveforms, d0 first. Returns (capture edge times, words), where a word
    holds 0, 1, or -1 for a level that is not within 25 % of a rail, which the comparison
    counts as an error.
    """
    t, clock = _check_wave(t, clock, "logic clock")
    if not bits:
        raise MeasurementError("no data bits given")
    falls = crossings(t, clock, vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) < 3:
        raise MeasurementError("the logic clock has fewer than three falling edges")
    periods = np.diff(falls)
    typical = np.median(periods)
    odd = np.nonzero(np.abs(periods - typical) > 0.25 * typical)[0]
    if len(odd):
        raise MeasurementError(f"the logic clock's period changes after its fall at "
                               f"{falls[odd[0]] * 1e12:.1f} ps")
    reads = falls - guard
    words = []
    for wave in bits:
        _, wave = _check_wave(t, wave, "data bit")
        level = np.interp(reads, t, wave) / vdd
        word = np.where(level > 0.75, 1, np.where(level < 0.25, 0, -1))
        words.append(word)
    return falls, np.array(words, dtype=np.int8).T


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


# Pad delay and alignment

def nrz_levels(t, bits, t0, ui, edge):
    """The transmitter's levels (+1 or -1) at times t, bit n leaving at t0 + n ui with linear edges."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    if len(levels) < 2:
        raise MeasurementError("a pattern needs two bits at least")
    if not 0 < edge < ui:
        raise MeasurementError("the edge must be shorter than a UI")
    starts = t0 + ui * np.arange(len(levels))
    times = np.concatenate([[starts[0] - ui], np.ravel(np.column_stack([starts, starts + edge]))])
    values = np.concatenate([[levels[0]], np.ravel(np.column_stack([np.r_[levels[0], levels[:-1]],
                                                                    levels]))])
    return np.interp(t, times, values)


def pad_delay(t, pad, bits, t0, ui, edge, longest, points_per_ui=64, least_match=0.5):
    """Transmitter to pad delay, the lag at which the pad best matches the sent levels.

    The lags from 0 to longest are tried on a grid of points_per_ui a UI, and the peak of the
    cross-correlation is placed between grid points by a parabola. Only the pad after t0 +
    longest is used, so every lag sees sent bits, and the line's start from zero stays out.
    A best match whose correlation coefficient is under least_match (a swapped sign, another
    pattern) fails.
    """
    t, pad = _check_wave(t, pad, "pad")
    step = ui / points_per_ui
    lags = int(np.ceil(longest / step))
    first = t0 + lags * step
    last = min(t[-1], t0 + len(bits) * ui)
    if last - first < 8 * ui:
        raise MeasurementError("the pad waveform is too short for the delays searched")
    grid = first + step * np.arange(int((last - first) / step) + 1)
    received = np.interp(grid, t, pad)
    received = received - received.mean()
    sent = nrz_levels(first - lags * step + step * np.arange(len(grid) + lags), bits, t0, ui, edge)

    # sent[k + j] lines up with received[j] at a lag of (lags - k) steps
    score = signal.correlate(sent, received, mode="valid", method="fft")[::-1]
    sums = np.concatenate([[0.0], np.cumsum(sent)])
    squares = np.concatenate([[0.0], np.cumsum(sent ** 2)])
    total = (sums[len(grid):] - sums[:-len(grid)])[::-1]
    energy = (squares[len(grid):] - squares[:-len(grid)])[::-1]
    spread = np.sqrt(np.maximum(energy - total ** 2 / len(grid), 1e-30))
    match = score / (spread * np.linalg.norm(received) + 1e-30)
    k = int(np.argmax(match))
    if match[k] < least_match:
        raise MeasurementError(f"the pad matches the sent bits at {match[k]:.2f} at best")
    if k == 0 or k == lags:
        raise MeasurementError("the pad's best match lies at the end of the searched delays")
    below, peak, above = score[k - 1], score[k], score[k + 1]
    shift = 0.5 * (below - above) / (below - 2 * peak + above)
    return float((k + shift) * step)


def aligned_starts(launch, t0, delay, sampling_delay, ui, word_bits=8, parity=0):
    """The sent indices that a word launched at `launch` can start with.

    A word leaves after its newest bit was sampled (sampling_delay after that bit's pad
    crossing) and within one word time of it, and its first bit has the given parity.
    """
    pad_first = launch - t0 - delay
    earliest = (word_bits - 1) * ui + sampling_delay
    newest = int(np.floor((pad_first - earliest) / ui))
    starts = [n for n in range(newest - word_bits + 1, newest + 1) if n % 2 == parity and n >= 0]
    if not starts:
        raise MeasurementError("no sent bit fits the first word's launch time")
    return starts


# Sampling instants

def clock_instants(t, clock, vdd, nominal, ui):
    """The clock's rising vdd/2 crossing that belongs to each nominal sampling instant.

    Exactly one rising edge must fall within a UI either side of an instant, and it must lie
    within a quarter UI of it. A clock that stops, runs at another rate, glitches or sits a
    phase away fails.
    """
    t, clock = _check_wave(t, clock, "clock")
    nominal = np.asarray(nominal, dtype=float)
    if nominal.ndim != 1 or len(nominal) == 0:
        raise MeasurementError("no sampling instants given")
    edges = crossings(t, clock, vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasurementError("the clock never rises through vdd/2")
    count = np.searchsorted(edges, nominal + ui) - np.searchsorted(edges, nominal - ui)
    if np.any(count != 1):
        first = int(np.nonzero(count != 1)[0][0])
        raise MeasurementError(f"the clock rises {count[first]} times within a UI of the "
                               f"instant at {nominal[first] * 1e12:.1f} ps")
    nearest = edges[np.searchsorted(edges, nominal - ui)]
    far = np.abs(nearest - nominal) > ui / 4
    if np.any(far):
        first = int(np.nonzero(far)[0][0])
        away = (nearest[first] - nominal[first]) * 1e12
        raise MeasurementError(f"the clock's edge sits {away:.1f} ps from the instant at "
                               f"{nominal[first] * 1e12:.1f} ps")
    return nearest


def phase_instants(t, ck, ckb, vdd, nominal, even, ui):
    """Each bit's sampling instant from its own phase's recorded clock, even bits on ck and
    odd bits on ckb."""
    nominal = np.asarray(nominal, dtype=float)
    even = np.asarray(even, dtype=bool)
    if even.shape != nominal.shape:
        raise MeasurementError("every sampling instant needs a phase")
    instants = np.empty_like(nominal)
    for clock, members in ((ck, even), (ckb, ~even)):
        if not members.any():
            raise MeasurementError("both phases need bits")
        instants[members] = clock_instants(t, clock, vdd, nominal[members], ui)
    return instants


# Conditional eye

def _classes(bits, even=None):
    """Masks of the bits (from the second) by class: previous bit 1 or 0, even or odd phase."""
    bits = np.asarray(bits)
    current, previous = bits[1:], bits[:-1]
    if even is None:
        phases = {"": np.ones(len(current), dtype=bool)}
    else:
        even = np.asarray(even, dtype=bool)
        if even.shape != bits.shape:
            raise MeasurementError("the eye needs a phase for each bit")
        phases = {"e": even[1:], "o": ~even[1:]}
    return current, previous, phases


def _chosen(bits, members):
    """Mask of the bits from the second that the eye counts, every one without members."""
    if members is None:
        return np.ones(len(bits) - 1, dtype=bool)
    members = np.asarray(members, dtype=bool)
    if members.shape != np.shape(bits):
        raise MeasurementError("the eye's member mask must have one entry for each bit")
    return members[1:]


def conditional_openings(t, v, cursor_times, bits, phases, members=None):
    """The two conditional openings at each phase offset from the bits' cursor times.

    For the class of bits whose previous bit is 1, and the class whose previous bit is 0, the
    opening is the lowest sample of a 1 minus the highest sample of a 0. members, a mask over
    the bits, limits both classes to some of them. Returns an array of shape (len(phases), 2):
    column 0 previous bit 1, column 1 previous bit 0, plus the midpoints in the same shape.
    """
    t, v = _check_wave(t, v, "eye waveform")
    bits = np.asarray(bits)
    cursor_times = np.asarray(cursor_times, dtype=float)
    if len(bits) != len(cursor_times) or len(bits) < 3:
        raise MeasurementError("the eye needs a cursor time for each of at least three bits")
    if cursor_times.min() + min(phases) < t[0] or cursor_times.max() + max(phases) > t[-1]:
        raise MeasurementError("the eye's samples fall outside the waveform")
    current, previous, _ = _classes(bits)
    chosen = _chosen(bits, members)
    openings = np.zeros((len(phases), 2))
    middles = np.zeros((len(phases), 2))
    for i, phase in enumerate(phases):
        samples = np.interp(cursor_times[1:] + phase, t, v)
        for column, prev in enumerate((1, 0)):
            ones = samples[chosen & (previous == prev) & (current == 1)]
            zeros = samples[chosen & (previous == prev) & (current == 0)]
            if len(ones) == 0 or len(zeros) == 0:
                raise MeasurementError(f"no {'1' if len(ones) == 0 else '0'} follows a {prev}")
            openings[i, column] = ones.min() - zeros.max()
            middles[i, column] = 0.5 * (ones.min() + zeros.max())
    return openings, middles


# Slicer serving each class: (phase, previous bit)
CLASS_SLICERS = {("e", 1): "pe", ("e", 0): "me", ("o", 1): "po", ("o", 0): "mo"}


def threshold_margin(t, v, cursor_times, bits, even, thresholds, phase, members=None):
    """Smallest distance, at one phase, of any bit from its own slicer's threshold.

    thresholds maps pe, me, po and mo to volts. A 1 must sit above its threshold and a 0
    below, so the margin is negative where any bit would be read wrong.
    """
    current, previous, phases = _classes(bits, even)
    chosen = _chosen(bits, members)
    samples = np.interp(np.asarray(cursor_times, dtype=float)[1:] + phase, t, v)
    margin = np.inf
    for (name, prev), slicer in CLASS_SLICERS.items():
        counted = chosen & phases[name] & (previous == prev)
        if not counted.any():
            continue
        distance = np.where(current[counted] == 1, 1, -1) * (samples[counted] - thresholds[slicer])
        margin = min(margin, float(distance.min()))
    if margin == np.inf:
        raise MeasurementError("no bit falls in any class")
    return margin


def eye(t, v, cursor_times, bits, ui, sampling_phase, thresholds, even, points=64,
        members=None):
    """Conditional eye height and width at the slicer input.

    The height is the smaller of the two conditional openings, at its best phase over the UI.
    The width holds each slicer's threshold fixed and is the continuous span around the
    sampling phase over which every bit sits on its right side of its own slicer's threshold
    (pe and me for even bits after a 1 and a 0, po and mo for odd ones). Each edge of the span
    is placed between grid points by bisection. members limits both to some of the bits.
    Returns (height, width in UI, heights over the phase grid, the phase grid).
    """
    missing = [s for s in CLASS_SLICERS.values() if s not in thresholds]
    if missing:
        raise MeasurementError(f"no threshold for {', '.join(missing)}")
    phases = sampling_phase + ui * (np.arange(points) / points - 0.5)
    openings, _ = conditional_openings(t, v, cursor_times, bits, phases, members)
    heights = openings.min(axis=1)
    height = float(heights.max())

    def margin(phase):
        return threshold_margin(t, v, cursor_times, bits, even, thresholds, phase, members)

    if margin(sampling_phase) <= 0:
        return height, 0.0, heights, phases
    step = ui / points
    span = 0.0
    for direction in (-1, 1):
        k = 1
        while k <= points // 2 and margin(sampling_phase + direction * k * step) > 0:
            k += 1
        if k > points // 2:
            span += ui / 2
            continue
        inside, outside = (k - 1) * step, k * step
        for _ in range(12):
            middle = 0.5 * (inside + outside)
            if margin(sampling_phase + direction * middle) > 0:
                inside = middle
            else:
                outside = middle
        span += 0.5 * (inside + outside)
    return height, min(span / ui, 1.0), heights, phases


def phase_eyes(t, v, cursor_times, bits, ui, thresholds, even, points=64):
    """Eye height and width of each phase about its own bits' sampling instants.

    Returns {"even": (height, width in UI), "odd": (...)}. The previous bit of an odd bit is
    the even bit before it, so the classes come from the whole stream.
    """
    even = np.asarray(even, dtype=bool)
    eyes = {}
    for name, members in (("even", even), ("odd", ~even)):
        height, width, _, _ = eye(t, v, cursor_times, bits, ui, 0.0, thresholds, even, points,
                                  members)
        eyes[name] = (height, width)
    return eyes


def worse_phase(eyes):
    """The lower height and the narrower width of the two phases' eyes."""
    missing = [name for name in ("even", "odd") if name not in eyes]
    if missing:
        raise MeasurementError(f"no eye for the {' and '.join(missing)} phase")
    return (min(eyes["even"][0], eyes["odd"][0]), min(eyes["even"][1], eyes["odd"][1]))


def threshold_errors(model_mv, transistor_mv, slicers=tuple(CLASS_SLICERS.values())):
    """Each slicer's transistor threshold minus the model's, and the largest magnitude, in mV."""
    errors = {}
    for slicer in slicers:
        if slicer not in model_mv or slicer not in transistor_mv:
            raise MeasurementError(f"slicer {slicer} has no threshold to compare")
        error = float(transistor_mv[slicer]) - float(model_mv[slicer])
        if not np.isfinite(error):
            raise MeasurementError(f"slicer {slicer}'s threshold is not a number")
        errors[slicer] = error
    return max(abs(e) for e in errors.values()), errors


def ck2_to_d(t, ck2, bits, vdd, start):
    """Smallest and largest delay from a rising ck2 edge to a data bit crossing, after start.

    Both are measured at vdd/2, each data crossing from the last rising ck2 edge before it,
    so the largest is the delay to the last bit that settles.
    """
    t, ck2 = _check_wave(t, ck2, "ck2")
    if not bits:
        raise MeasurementError("no data bits given")
    edges = crossings(t, ck2, vdd / 2, rising=True)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasurementError("ck2 has fewer than two rising edges after the start")
    delays = []
    for wave in bits:
        _, wave = _check_wave(t, wave, "data bit")
        both = np.concatenate([crossings(t, wave, vdd / 2, rising=True),
                               crossings(t, wave, vdd / 2, rising=False)])
        both = both[(both > edges[0]) & (both < edges[-1])]
        before = edges[np.searchsorted(edges, both) - 1]
        delays.append(both - before)
    delays = np.concatenate(delays)
    if len(delays) == 0:
        raise MeasurementError("no data bit changed between ck2 edges")
    return float(delays.min()), float(delays.max())


# Latency and energy

def latency_ui(capture_times, first_bit_pad_times, ui):
    """Worst time from a word's first bit crossing the pad to the clock edge at which the
    logic captures the word."""
    capture = np.asarray(capture_times, dtype=float)
    pad = np.asarray(first_bit_pad_times, dtype=float)
    if capture.shape != pad.shape or len(capture) == 0:
        raise MeasurementError("latency needs one pad time for each word")
    if not (np.all(np.isfinite(capture)) and np.all(np.isfinite(pad))):
        raise MeasurementError("latency was given times that are not numbers")
    delay = (capture - pad) / ui
    if np.any(delay <= 0):
        raise MeasurementError("a word was captured before its first bit reached the pad")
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


# Clock recovery

def transition_crossings(t, v, cursor, bits, even):
    """Zero crossings of the input at the even-to-odd transitions, one per transition.

    cursor holds each bit's sampling instant from its own phase's recorded clock, and the
    crossing of a transition from an even bit to the odd bit after it is looked for between
    their two instants, in the direction of the transition. Transitions from an odd bit to
    the even bit after it are never counted. A transition without exactly one such crossing
    fails.
    """
    t, v = _check_wave(t, v, "slicer input")
    cursor = np.asarray(cursor, dtype=float)
    bits = np.asarray(bits)
    even = np.asarray(even, dtype=bool)
    if not (cursor.shape == bits.shape == even.shape) or cursor.ndim != 1:
        raise MeasurementError("every bit needs a sampling instant and a phase")
    if not np.all(np.isfinite(cursor)):
        raise MeasurementError("a sampling instant is not a number")
    pairs = np.nonzero(even[:-1] & ~even[1:] & (bits[:-1] != bits[1:]))[0]
    if len(pairs) == 0:
        raise MeasurementError("no even-to-odd transition among the bits")
    if cursor[0] < t[0] or cursor[-1] > t[-1]:
        raise MeasurementError("the sampling instants fall outside the input's waveform")
    rising = crossings(t, v, 0.0, rising=True)
    falling = crossings(t, v, 0.0, rising=False)
    found = np.empty(len(pairs))
    for k, n in enumerate(pairs):
        if cursor[n + 1] <= cursor[n]:
            raise MeasurementError(f"bit {n + 1}'s instant does not follow bit {n}'s")
        candidates = rising if bits[n + 1] > bits[n] else falling
        inside = candidates[(candidates > cursor[n]) & (candidates < cursor[n + 1])]
        if len(inside) != 1:
            raise MeasurementError(f"the input crosses zero {len(inside)} times in the "
                                   f"transition after {cursor[n] * 1e12:.1f} ps")
        found[k] = inside[0]
    return found


def crossing_offset(t, v, edge_clock, vdd, cursor, bits, even, span=None):
    """Mean time of the input's even-to-odd zero crossings after the edge clock's sampling
    instant (its rising vdd/2 crossing) nearest each, in seconds, and the crossings counted.

    A positive offset means that the data cross zero after the edge slicer has sampled. With
    span (start, stop) the edge clock holds the code of interest only there, and its edges
    are carried over the whole record at their mean place within the period.
    """
    found = transition_crossings(t, v, cursor, bits, even)
    t, edge_clock = _check_wave(t, edge_clock, "edge clock")
    edges = crossings(t, edge_clock, vdd / 2, rising=True)
    if len(edges) < 2:
        raise MeasurementError("the edge clock rises fewer than twice")
    period = np.median(np.diff(edges))
    if span is not None:
        edges = periodic_edges(edges, span, period, t[0], t[-1])
    if found.min() < edges[0] - period / 2 or found.max() > edges[-1] + period / 2:
        raise MeasurementError("a crossing lies outside the recorded edge clock")
    after = np.clip(np.searchsorted(edges, found), 1, len(edges) - 1)
    before = edges[after - 1]
    later = edges[after]
    nearest = np.where(found - before < later - found, before, later)
    return float(np.mean(found - nearest)), len(found)


def periodic_edges(edges, span, period, start, stop):
    """The edges within span, repeated every period from start to stop at their mean place."""
    inside = np.asarray(edges)[(edges >= span[0]) & (edges <= span[1])]
    if len(inside) < 2:
        raise MeasurementError(f"the edge clock rises {len(inside)} times within its span")
    phase = inside[0] + np.mean((inside - inside[0] + period / 2) % period - period / 2)
    first = phase - np.ceil((phase - start) / period) * period
    return np.arange(first, stop + period, period)


def edge_errors(sent, words, data_words, keep=None):
    """Edge samples that differ from both data bits around them where the data don't change.

    sent holds the sent bits aligned on the data stream, words the captured edge words (e[0]
    first) and data_words the captured data words (d0 first), one row per word. e[k] lies
    between d[2k] and d[2k+1], so with no transition there it must equal both. At a
    transition either value is a valid vote, and an edge bit read as -1 counts as an error.
    Returns (errors, transitions seen, late votes), a late vote being an edge sample equal
    to the later bit. keep, shaped as the edge words, leaves out the samples where it is
    false.
    """
    sent = np.asarray(sent)
    words = np.asarray(words)
    data_words = np.asarray(data_words)
    if words.ndim != 2 or data_words.ndim != 2 or len(words) != len(data_words):
        raise MeasurementError("every data word needs its edge word")
    if data_words.shape[1] != 2 * words.shape[1]:
        raise MeasurementError("an edge word holds one bit for each pair of data bits")
    if sent.shape != (data_words.size,):
        raise MeasurementError("the sent bits must match the captured data bits")
    keep = np.ones(words.shape, dtype=bool) if keep is None else np.asarray(keep, dtype=bool)
    if keep.shape != words.shape:
        raise MeasurementError("the kept samples must be shaped as the edge words")
    pairs = sent.reshape(len(words), -1, 2)
    first, second = pairs[:, :, 0], pairs[:, :, 1]
    steady = (first == second) & keep
    moving = (first != second) & keep
    errors = int(np.count_nonzero(steady & (words != first))
                 + np.count_nonzero(moving & (words != first) & (words != second)))
    late = int(np.count_nonzero(moving & (words == second)))
    return errors, int(np.count_nonzero(moving)), late
