"""Link model of one corner, and the analog side of the logic bench."""

import argparse
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moori.prbs import prbs7, prbs31, seed_of

UI = 62.5e-12
SLICERS = ("pe", "me", "po", "mo")   # +h1 even, -h1 even, +h1 odd, -h1 odd
EDGE = "ed"
ALL_SLICERS = SLICERS + (EDGE,)
PLUS = {"pe": True, "me": False, "po": True, "mo": False}
CODES = np.arange(-64, 64)
PHASE_STEP = 0.1e-12
PATTERNS = ("prbs7", "prbs31", "zeros")
IDLE_LEVELS = ("zero", "low")

# Phase interpolator: 64 codes over the 8 GHz period
PERIOD = 2 * UI
PI_CODES = 64
PI_STEP = PERIOD / PI_CODES

# Share of the far end's signal that still reaches the slicers with cal_short high: the largest
# cal_leak_ratio of the front-end bench over the corners (1.1e-4 at ss 105 C, schematic, so a
# layout's coupling across the open switches will raise it)
CAL_LEAK = 1.1e-4


class ModelError(ValueError):
    """Model input that is missing, garbled or out of range."""


# Inputs

def _check_pulse(t, v, name):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: the pulse holds values that are not numbers") from None
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ModelError(f"{name}: the pulse needs time and voltage columns of equal length, two "
                         f"rows at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelError(f"{name}: the pulse holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise ModelError(f"{name}: the pulse's time does not increase")
    return t, v


def read_pulse(path):
    """Time (s) and slicer input (V, idle removed) of a pulse file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ModelError(f"pulse file {path}: {exc.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ModelError(f"{path}:{number}: '{line}' is not two numbers") from None
    if not rows:
        raise ModelError(f"pulse file {path} holds no data")
    t, v = zip(*rows)
    return _check_pulse(t, v, str(path))


def write_pulse(path, t, v, note=""):
    lines = [f"# {note}"] if note else []
    lines.append("# time (s) from the pulse's start, slicer input (V) minus idle")
    lines += [f"{a:.6e} {b:.6e}" for a, b in zip(t, v)]
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(value):
    return not isinstance(value, bool) and \
        isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)


def _slicer_table(table, name):
    if not isinstance(table, dict) or set(table) != set(SLICERS):
        raise ModelError(f"{name} must name exactly the slicers {', '.join(SLICERS)}")
    out = {}
    for s in SLICERS:
        value = table[s]
        if not _is_number(value):
            raise ModelError(f"{name}[{s}] = {value!r} is not a finite number")
        out[s] = float(value)
    return out


def _params_table(table, name):
    """A table of the four data slicers, and of the edge slicer where it is given."""
    if not isinstance(table, dict) or not set(SLICERS) <= set(table) <= set(ALL_SLICERS):
        raise ModelError(f"{name} must name the slicers {', '.join(SLICERS)}, and may name {EDGE}")
    out = {}
    for s in ALL_SLICERS:
        if s not in table:
            continue
        if not _is_number(table[s]):
            raise ModelError(f"{name}[{s}] = {table[s]!r} is not a finite number")
        out[s] = float(table[s])
    return out


def ideal_interpolator(clock_delay_s):
    """Phase table of a perfect interpolator: c steps plus the clock's insertion delay."""
    ps = [(c * PI_STEP + clock_delay_s) * 1e12 for c in range(PI_CODES)]
    return {"data_ps": ps, "edge_ps": list(ps)}


def _interpolator_table(table, clock_delay_s):
    if table is None:
        return ideal_interpolator(clock_delay_s)
    if not isinstance(table, dict) or not {"data_ps", "edge_ps"} <= set(table) \
            or not set(table) <= {"data_ps", "edge_ps", "source"}:
        raise ModelError("interpolator must hold data_ps and edge_ps (and at most a source)")
    out = {}
    for name in ("data_ps", "edge_ps"):
        values = table[name]
        if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != PI_CODES \
                or not all(_is_number(value) for value in values):
            raise ModelError(f"interpolator {name} must hold {PI_CODES} finite numbers")
        values = [float(value) for value in values]

        # The table is unwrapped, so code 0 one period on must come after code 63
        span = values[-1] - values[0]
        if not 0 < span < PERIOD * 1e12:
            raise ModelError(f"interpolator {name} spans {span:.3f} ps from code 0 to 63, "
                             f"not within one period")
        out[name] = values
    if "source" in table:
        out["source"] = str(table["source"])
    return out


@dataclass
class ModelParams:
    pulse_t: np.ndarray
    pulse_v: np.ndarray
    offset_mv: dict
    step_mv: dict
    clock_delay_s: float
    noise_mv: float = 1.0
    jitter_ps: float = 1.0
    corner: str = "tt"
    measured_noise_mv: float | None = None
    source: str = ""
    cal_leak: float = CAL_LEAK
    interpolator: dict | None = None
    aperture_data_s: float = 0.0
    aperture_edge_s: float = 0.0

    def __post_init__(self):
        self.pulse_t, self.pulse_v = _check_pulse(self.pulse_t, self.pulse_v, "pulse")
        self.offset_mv = _params_table(self.offset_mv, "offset_mv")
        self.step_mv = _params_table(self.step_mv, "step_mv")

        # Files from before the edge slicer name only the four data slicers
        self.offset_mv.setdefault(EDGE, 0.0)
        self.step_mv.setdefault(EDGE, float(np.mean([self.step_mv[s] for s in SLICERS])))
        if any(step == 0 for step in self.step_mv.values()):
            raise ModelError("a DAC step of zero leaves the threshold fixed")
        for name in ("clock_delay_s", "noise_mv", "jitter_ps", "measured_noise_mv"):
            value = getattr(self, name)
            if value is None and name == "measured_noise_mv":
                continue
            if not _is_number(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
            if name != "clock_delay_s" and value < 0:
                raise ModelError(f"{name} = {value} is negative")
            setattr(self, name, float(value))
        if not _is_number(self.cal_leak) or not 0 <= self.cal_leak <= 1:
            raise ModelError(f"cal_leak = {self.cal_leak!r} is not a fraction from 0 to 1")
        self.cal_leak = float(self.cal_leak)
        self.corner = str(self.corner)
        self.source = str(self.source)
        self.interpolator = _interpolator_table(self.interpolator, self.clock_delay_s)

        # Files without apertures sample at the clocks' mid-rail crossings
        for name in ("aperture_data_s", "aperture_edge_s"):
            value = getattr(self, name)
            if not _is_number(value) or abs(value) >= UI / 2:
                raise ModelError(f"{name} = {value!r} is not a time within half a UI")
            setattr(self, name, float(value))

    def phase_tables_s(self):
        """Effective sampling instants of the data and edge slicers against code, in seconds:
        each interpolator's clock at its slicer pins plus that slicer's aperture."""
        return (np.array(self.interpolator["data_ps"]) * 1e-12 + self.aperture_data_s,
                np.array(self.interpolator["edge_ps"]) * 1e-12 + self.aperture_edge_s)

    def threshold_mv(self, slicer, code):
        return self.offset_mv[slicer] + self.step_mv[slicer] * code

    def to_json(self, path):
        data = {"corner": self.corner, "source": self.source, "clock_delay_s": self.clock_delay_s,
                "noise_mv": self.noise_mv, "jitter_ps": self.jitter_ps,
                "measured_noise_mv": self.measured_noise_mv, "cal_leak": self.cal_leak,
                "offset_mv": self.offset_mv, "step_mv": self.step_mv,
                "interpolator": self.interpolator,
                "aperture_data_s": self.aperture_data_s, "aperture_edge_s": self.aperture_edge_s,
                "pulse_t": self.pulse_t.tolist(), "pulse_v": self.pulse_v.tolist()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        """Parameters from a JSON file that holds the pulse or names a pulse file beside it."""
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as exc:
            raise ModelError(f"parameter file {path}: {exc.strerror}") from None
        except json.JSONDecodeError as exc:
            raise ModelError(f"parameter file {path} is not valid JSON: {exc}") from None
        if not isinstance(data, dict):
            raise ModelError(f"parameter file {path} does not hold an object")

        allowed = {"corner", "source", "clock_delay_s", "noise_mv", "jitter_ps",
                   "measured_noise_mv", "cal_leak", "offset_mv", "step_mv", "interpolator",
                   "aperture_data_s", "aperture_edge_s", "pulse_t", "pulse_v", "pulse_file"}
        unknown = set(data) - allowed
        if unknown:
            raise ModelError(f"parameter file {path} has unknown keys {sorted(unknown)}")
        missing = {"offset_mv", "step_mv", "clock_delay_s"} - set(data)
        if missing:
            raise ModelError(f"parameter file {path} lacks {sorted(missing)}")

        if "pulse_file" in data:
            if "pulse_t" in data or "pulse_v" in data:
                raise ModelError(f"parameter file {path} gives the pulse twice")
            t, v = read_pulse(path.parent / data.pop("pulse_file"))
        elif "pulse_t" in data and "pulse_v" in data:
            t, v = data.pop("pulse_t"), data.pop("pulse_v")
        else:
            raise ModelError(f"parameter file {path} holds no pulse")
        try:
            return cls(pulse_t=t, pulse_v=v, **data)
        except TypeError as exc:
            raise ModelError(f"parameter file {path}: {exc}") from None


# Taps

def taps(t, v, phase_s):
    """Pulse samples one UI apart with the cursor at phase_s, as (index k, mV).

    Tap k is what a bit adds k UI after its own cursor, so h1 is k = 1 and precursors are
    negative. Only samples inside the pulse's time span are kept.
    """
    if not t[0] <= phase_s <= t[-1]:
        raise ModelError(f"sampling phase {phase_s:.4e} s lies outside the pulse")
    first = -int(np.floor((phase_s - t[0]) / UI + 1e-9))
    last = int(np.floor((t[-1] - phase_s) / UI + 1e-9))
    k = np.arange(first, last + 1)
    return k, np.interp(phase_s + k * UI, t, v) * 1e3


def tap_slopes(t, v, phase_s):
    """Slope of the pulse at each tap's instant, in mV/s."""
    k, _ = taps(t, v, phase_s)
    return k, np.interp(phase_s + k * UI, t, np.gradient(v, t)) * 1e3


def _split(k, h):
    h0 = float(h[k == 0][0]) if np.any(k == 0) else 0.0
    h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
    rest = float(np.abs(h[(k != 0) & (k != 1)]).sum())
    return h0, h1, rest


def pd_levels(k, h):
    """Peak distortion with the unrolled tap: {previous bit: (lowest 1, highest 0)} in mV."""
    h0, h1, rest = _split(k, h)
    return {1: (h0 + h1 - rest, -h0 + h1 + rest), 0: (h0 - h1 - rest, -h0 - h1 + rest)}


def worst_patterns(k, h):
    """The bit patterns that give the lowest 1 after a 1 and after a 0, as {k: bit}."""
    out = {}
    for previous in (1, 0):
        bits = {int(i): int(value < 0) for i, value in zip(k, h) if i not in (0, 1)}
        bits[0], bits[1] = 1, previous
        out[previous] = dict(sorted(bits.items()))
    return out


def _phase_grid(centre):
    """One UI of phases in PHASE_STEP steps with centre on the grid."""
    count = int(round(UI / PHASE_STEP))
    return centre + PHASE_STEP * (np.arange(count) - count // 2)


def tap_matrix(t, v, phases):
    """Taps (mV) and their slopes (mV/s) at many phases: (k, taps[phase, k], slopes[phase, k])."""
    phases = np.asarray(phases, dtype=float)
    first = -int(np.ceil((phases.max() - t[0]) / UI))
    last = int(np.ceil((t[-1] - phases.min()) / UI))
    k = np.arange(first, last + 1)
    times = phases[:, None] + k[None, :] * UI
    h = np.interp(times, t, v, left=0.0, right=0.0) * 1e3
    slope = np.interp(times, t, np.gradient(v, t), left=0.0, right=0.0) * 1e3
    return k, h, slope


def pd_heights(k, h):
    """Peak-distortion conditional eye height (mV) for each row of taps, h1 cancelled."""
    h = np.atleast_2d(h)
    h0 = h[:, k == 0].sum(axis=1)
    rest = np.abs(h[:, (k != 0) & (k != 1)]).sum(axis=1)
    return 2 * (h0 - rest)


def best_phase(t, v=None):
    """Cursor instant after the pulse's start at which the peak-distortion eye is widest open.

    Takes a pulse (t, v) or ModelParams. The unrolled tap cancels h1, so h1 costs nothing here.
    """
    if v is None:
        t, v = t.pulse_t, t.pulse_v
    phases = _phase_grid(t[np.argmax(v)])
    phases = phases[(phases >= t[0]) & (phases <= t[-1])]
    k, h, _ = tap_matrix(t, v, phases)
    return float(phases[np.argmax(pd_heights(k, h))])


# Pattern levels

def _symbols(bits):
    return 2 * np.asarray(bits, dtype=float) - 1


def pattern_matrix(k, bits):
    """Symbols of a periodic pattern arranged so that taps @ matrix gives each bit's level."""
    symbols = _symbols(bits)
    n = np.arange(len(bits))
    return symbols[(n[None, :] - k[:, None]) % len(bits)]


def periodic_levels(k, h, bits):
    """Noise-free slicer input (mV) at each bit of a periodic pattern, steady state."""
    return np.asarray(h) @ pattern_matrix(k, bits)


def superposition_levels(k, h, inverted=False):
    """{previous bit: (lowest 1, highest 0)} in mV over the PRBS7 sequence, or its complement."""
    bits = prbs7(127)
    if inverted:
        bits = 1 - bits
    levels = periodic_levels(k, h, bits)
    cursor = np.arange(128) * UI
    wrapped = np.concatenate([[bits[-1]], bits])
    samples = np.concatenate([[levels[-1]], levels])

    # scipy is imported where it is used, because the logic bench loads this module in every
    # simulator it starts and scipy's import alone took 2.5 s of CPU there
    from moori import measure

    openings, middles = measure.conditional_openings(cursor, samples, cursor, wrapped, [0.0])
    out = {}
    for column, prev in enumerate((1, 0)):
        half = openings[0, column] / 2
        out[prev] = (float(middles[0, column] + half), float(middles[0, column] - half))
    return out


def class_levels(params, phase_s, pattern="prbs7", inverted=False):
    """Lowest 1 and highest 0 for each previous bit at one phase.

    PRBS31 holds every pattern of up to 31 bits, so its bound is taken as peak distortion. A
    channel with P and N swapped carries the complement of the pattern to the slicers.
    """
    k, h = taps(params.pulse_t, params.pulse_v, phase_s)
    if pattern == "prbs7":
        return superposition_levels(k, h, inverted)
    if pattern in ("worst", "prbs31"):
        return pd_levels(k, h)
    raise ValueError(f"no error-free range for pattern {pattern!r}")


# Ideal thresholds

def error_free_codes(params, phase_s=None, pattern="prbs7", inverted=False):
    """Noise-free error-free codes of each slicer with the select live.

    The +h1 slicers see the bits after a 1 and the -h1 slicers the bits after a 0. The run is
    kept to the DAC's codes and centred on what is left of it, and `cut` says a rail cut it.
    """
    phase_s = best_phase(params) if phase_s is None else phase_s
    levels = class_levels(params, phase_s, pattern, inverted)
    out = {}
    for s in SLICERS:
        lowest_one, highest_zero = levels[1 if PLUS[s] else 0]

        def inside(code):
            threshold = params.threshold_mv(s, code)
            return (threshold > highest_zero) & (threshold < lowest_one)

        good = CODES[inside(CODES)]
        entry = {"opening_mv": (highest_zero, lowest_one), "low": None, "high": None,
                 "centre": None, "code": None, "cut": False}
        if len(good):
            low, high = int(good.min()), int(good.max())
            centre = 0.5 * (low + high)
            entry.update(low=low, high=high, centre=centre, code=int(np.floor(centre + 0.5)),
                         cut=bool(inside(high + 1) or inside(low - 1)))
        out[s] = entry
    return out


def ideal_codes(params, phase_s=None, pattern="prbs7", inverted=False):
    """Centre code of each slicer's error-free run."""
    found = error_free_codes(params, phase_s, pattern, inverted)
    empty = [s for s in SLICERS if found[s]["code"] is None]
    if empty:
        raise ModelError(f"no error-free code for {', '.join(empty)}")
    return {s: found[s]["code"] for s in SLICERS}


# Eye, budgets and error rate

def _class_masks(bits):
    previous = np.roll(bits, 1)
    return {prev: (bits == 1) & (previous == prev) for prev in (1, 0)}, \
           {prev: (bits == 0) & (previous == prev) for prev in (1, 0)}


def prbs7_heights(k, h):
    """Conditional eye height (mV) over the PRBS7 sequence for each row of taps."""
    bits = prbs7(127)
    levels = np.atleast_2d(h) @ pattern_matrix(k, bits)
    ones, zeros = _class_masks(bits)
    return np.min([levels[:, ones[prev]].min(axis=1) - levels[:, zeros[prev]].max(axis=1)
                   for prev in (1, 0)], axis=0)


def _open_span(is_open, centre_index):
    """Steps the open run around centre_index reaches (early, late); (0, 0) if closed there."""
    if not is_open[centre_index]:
        return 0, 0
    early = late = 0
    while centre_index - early - 1 >= 0 and is_open[centre_index - early - 1]:
        early += 1
    while centre_index + late + 1 < len(is_open) and is_open[centre_index + late + 1]:
        late += 1
    return early, late


def slicer_margins(k, h, slope, thresholds, noise_mv, jitter_ps):
    """Worst margin of each slicer over PRBS7 in its own class, and the error rate it gives.

    Each bit's sigma is the noise and the jitter times that bit's own slope, so a bit on a
    steep edge counts for more than one at the top of the eye. Returns, per slicer, the smallest
    margin (mV), the smallest margin over sigma (q) and the sigma at that bit (mV).
    """
    bits = prbs7(127)
    matrix = pattern_matrix(k, bits)
    levels = np.asarray(h) @ matrix
    slopes = np.asarray(slope) @ matrix
    sigma = np.hypot(noise_mv, jitter_ps * 1e-12 * slopes)
    ones, zeros = _class_masks(bits)
    out = {}
    for s in SLICERS:
        prev = 1 if PLUS[s] else 0
        member = ones[prev] | zeros[prev]
        margin = np.where(bits == 1, levels - thresholds[s], thresholds[s] - levels)[member]
        with np.errstate(divide="ignore", invalid="ignore"):
            q = np.where(sigma[member] > 0, margin / sigma[member], np.sign(margin) * np.inf)
        worst = int(np.lexsort((margin, q))[0])
        out[s] = {"margin_mv": float(margin.min()), "q": float(q[worst]),
                  "sigma_mv": float(sigma[member][worst])}
    return out


def ber_log10(q):
    """log10 of 0.5 erfc(q / sqrt 2), which holds its precision far past 1e-300."""
    from scipy.special import log_ndtr

    return float(log_ndtr(-q) / math.log(10))


def ideal_thresholds(params, phase_s):
    """Threshold (mV) of each slicer in the middle of its class's opening over PRBS7."""
    levels = class_levels(params, phase_s, "prbs7")
    return {s: 0.5 * sum(levels[1 if PLUS[s] else 0]) for s in SLICERS}


def analyse(params, codes=None, phase_s=None):
    """Figures of the link at one corner, from the pulse and the slicers' thresholds.

    With codes the error rate is taken at the thresholds they set, else at the ideal ones.
    """
    t, v = params.pulse_t, params.pulse_v
    phase = best_phase(params) if phase_s is None else float(phase_s)
    k, h = taps(t, v, phase)
    _, slope = tap_slopes(t, v, phase)
    h0, h1, isi = _split(k, h)

    # eyes over one UI around the sampling phase
    phases = _phase_grid(phase)
    centre = len(phases) // 2
    kk, hh, _ = tap_matrix(t, v, phases)
    heights = prbs7_heights(kk, hh)
    pd = pd_heights(kk, hh)

    figures = {
        "sampling_phase_s": phase,
        "clock_delay_s": params.clock_delay_s,
        "h0_mv": h0,
        "h1_mv": h1,
        "precursor_mv": float(np.abs(h[k < 0]).sum()),
        "isi_mv": isi,
        "eye_height_mv": float(heights.max()),
        "eye_height_at_phase_mv": float(heights[centre]),
        "eye_width_ui": float(np.mean(heights > 0)),
        "pd_eye_height_mv": float(pd.max()),
        "pd_eye_width_ui": float(np.mean(pd > 0)),
        "cursor_slope_mv_per_ps": float(slope[k == 0][0]) * 1e-12,
        "noise_mv": params.noise_mv,
        "jitter_ps": params.jitter_ps,
    }
    figures["eye_width_ps"] = figures["eye_width_ui"] * UI * 1e12

    # thresholds held where they are while the phase moves
    ideal = ideal_thresholds(params, phase)
    if codes is None:
        thresholds = ideal
    else:
        for s in SLICERS:
            if s not in codes or int(codes[s]) != codes[s] or not -64 <= codes[s] <= 63:
                raise ModelError(f"code of {s} is missing or outside -64..63")
        thresholds = {s: params.threshold_mv(s, codes[s]) for s in SLICERS}
    bits = prbs7(127)
    levels = hh @ pattern_matrix(kk, bits)
    ones, zeros = _class_masks(bits)
    is_open = np.ones(len(phases), dtype=bool)
    for s in SLICERS:
        prev = 1 if PLUS[s] else 0
        is_open &= (levels[:, ones[prev]].min(axis=1) > thresholds[s]) & \
                   (levels[:, zeros[prev]].max(axis=1) < thresholds[s])
    early, late = _open_span(is_open, centre)

    # The edge lies between the last open step and the first closed one, so each side gets
    # half a step more than it counted.
    if is_open[centre]:
        early, late = [(steps + 0.5) * PHASE_STEP * 1e12 for steps in (early, late)]
    figures["timing_margin_early_ps"] = float(early)
    figures["timing_margin_late_ps"] = float(late)
    figures["timing_margin_ps"] = float(min(early, late))
    figures["eye_width_held_ui"] = (early + late) * 1e-12 / UI

    # error rate at the worst slicer
    def worst(thresholds, noise_mv):
        margins = slicer_margins(k, h, slope, thresholds, noise_mv, params.jitter_ps)
        return min(margins.values(), key=lambda m: (m["q"], m["margin_mv"]))

    chosen = worst(thresholds, params.noise_mv)
    figures["margin_mv"] = chosen["margin_mv"]
    figures["sigma_mv"] = chosen["sigma_mv"]
    figures["q"] = chosen["q"]
    figures["ber_log10"] = ber_log10(chosen["q"])
    figures["ber_log10_ideal"] = ber_log10(worst(ideal, params.noise_mv)["q"])
    if params.measured_noise_mv is not None:
        figures["ber_log10_measured_noise"] = \
            ber_log10(worst(thresholds, params.measured_noise_mv)["q"])
    for s in SLICERS:
        figures[f"threshold_{s}_mv"] = thresholds[s]
    return figures


# Bathtubs

def _finite_values(values, name):
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds values that are not numbers") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} must be a list of finite numbers")
    return values


def _worst_ber_log10(params, phase_s, thresholds):
    k, h = taps(params.pulse_t, params.pulse_v, phase_s)
    _, slope = tap_slopes(params.pulse_t, params.pulse_v, phase_s)
    margins = slicer_margins(k, h, slope, thresholds, params.noise_mv, params.jitter_ps)
    worst = min(margins.values(), key=lambda m: (m["q"], m["margin_mv"]))
    return ber_log10(worst["q"])


def voltage_bathtub(params, thresholds_mv, phase_s, offsets_mv):
    """Error-rate estimate (log10, worst slicer) with offsets_mv added to every threshold."""
    thresholds = _slicer_table(thresholds_mv, "thresholds_mv")
    offsets = _finite_values(offsets_mv, "offsets_mv")
    if params.noise_mv == 0 and params.jitter_ps == 0:
        raise ModelError("a bathtub needs noise or jitter")
    return np.array([_worst_ber_log10(params, float(phase_s),
                                      {s: thresholds[s] + d for s in SLICERS})
                     for d in offsets])


def timing_bathtub(params, thresholds_mv, phases_s, dither_codes=0, code_step_s=PI_STEP):
    """Error-rate estimate (log10, worst slicer) at each sampling phase, thresholds held.

    With dither_codes p the locked loop's limit cycle spreads the instant evenly over the 2p + 1
    codes around each phase, and the estimate is the mean error rate over them.
    """
    thresholds = _slicer_table(thresholds_mv, "thresholds_mv")
    phases = _finite_values(phases_s, "phases_s")
    if params.noise_mv == 0 and params.jitter_ps == 0:
        raise ModelError("a bathtub needs noise or jitter")
    if isinstance(dither_codes, bool) or not isinstance(dither_codes, (int, np.integer)) \
            or dither_codes < 0:
        raise ModelError(f"dither of {dither_codes!r} codes is not a whole number from 0 up")
    if not _is_number(code_step_s) or code_step_s <= 0:
        raise ModelError(f"code step {code_step_s!r} s is not a positive number")
    from scipy.special import logsumexp

    spread = np.arange(-dither_codes, dither_codes + 1) * code_step_s
    out = []
    for phase in phases:
        logs = np.array([_worst_ber_log10(params, phase + d, thresholds) for d in spread])
        out.append(float(logsumexp(logs * math.log(10)) / math.log(10) - math.log10(len(logs))))
    return np.array(out)


# Clock recovery

def unwrap_codes(codes):
    """A code trace through 63 to 0 as one continuous line, each step taken the short way."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the code trace holds values that are not numbers") from None
    if codes.ndim != 1 or len(codes) < 2:
        raise ModelError("the code trace must be a list of two codes at least")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) \
            or np.any((codes < 0) | (codes >= PI_CODES)):
        raise ModelError(f"the code trace holds values that are not codes 0..{PI_CODES - 1}")
    step = (np.diff(codes) + PI_CODES // 2) % PI_CODES - PI_CODES // 2
    return codes[0] + np.concatenate([[0.0], np.cumsum(step)])


def limit_cycles(codes):
    """The whole limit cycles of a locked code trace: mean code, peak-to-peak, span and ramp.

    The trace is unwrapped through 63 to 0, and its peaks (the last word before a fall that
    follows a rise) mark the cycles, so the whole cycles run from the first peak to the last.
    A frequency offset's ramp is the rise from the first peak to the last, and peak_to_peak is
    the largest swing within one cycle once that ramp is taken out. A trace that never moves
    has its own code as mean and no cycle.
    """
    unwrapped = unwrap_codes(codes)
    moving = np.flatnonzero(np.diff(unwrapped))
    if len(moving) == 0:
        return {"mean": float(unwrapped[0]), "peak_to_peak": 0.0, "cycles": 0, "first": 0,
                "last": len(unwrapped) - 1, "slope": 0.0}

    rising = np.diff(unwrapped)[moving] > 0
    peaks = moving[1:][rising[:-1] & ~rising[1:]]
    if len(peaks) < 2:
        raise ModelError("the code trace holds no whole limit cycle")
    first, last = int(peaks[0]), int(peaks[-1])
    slope = (unwrapped[last] - unwrapped[first]) / (last - first)
    residual = unwrapped - slope * np.arange(len(unwrapped))
    swings = [np.ptp(residual[a:b + 1]) for a, b in zip(peaks[:-1], peaks[1:])]
    return {"mean": float(unwrapped[first:last].mean()) % PI_CODES,
            "peak_to_peak": float(max(swings)), "cycles": len(peaks) - 1, "first": first,
            "last": last, "slope": float(slope)}


def lock_shares(codes):
    """Share of the words at each code over the whole limit cycles of a locked trace, as
    {code: share} with codes 0 to 63, over the same words as the mean code."""
    cycles = limit_cycles(codes)
    unwrapped = unwrap_codes(codes)
    held = unwrapped[cycles["first"]:cycles["last"]] if cycles["cycles"] else unwrapped[:1]
    values, counts = np.unique(held.astype(int) % PI_CODES, return_counts=True)
    return {int(v): float(c) / len(held) for v, c in zip(values, counts)}


def mean_lock_code(codes):
    """Mean code (0 to 64) and peak-to-peak over the whole limit cycles of a locked trace."""
    cycles = limit_cycles(codes)
    return cycles["mean"], cycles["peak_to_peak"]


def median_crossing(params, pattern_bits=None):
    """Median zero crossing of the slicer input after a launch, over a pattern's transitions.

    Each transition's crossing is searched for over the UI after the first bit's best phase and
    interpolated between steps of PHASE_STEP. Returns seconds after the earlier bit's launch.
    """
    bits = prbs7(127) if pattern_bits is None else np.asarray(pattern_bits)
    start = best_phase(params)
    phases = start + PHASE_STEP * np.arange(int(round(UI / PHASE_STEP)) + 1)
    k, h, _ = tap_matrix(params.pulse_t, params.pulse_v, phases)
    levels = h @ pattern_matrix(k, bits)
    crossings = []
    for n in np.flatnonzero(bits != np.roll(bits, -1)):
        sign = 1.0 if bits[(n + 1) % len(bits)] else -1.0
        trace = levels[:, n] * sign
        after = np.flatnonzero(trace > 0)
        if len(after) == 0 or after[0] == 0:
            continue
        i = after[0]
        crossings.append(phases[i - 1] + PHASE_STEP * trace[i - 1] / (trace[i - 1] - trace[i]))
    if not crossings:
        raise ModelError("the pattern has no transition that crosses zero")
    return float(np.median(crossings))


def _code_at(table_s, instant_s):
    """Fractional codes at which an unwrapped phase table reaches instant_s, modulo one UI.

    A table that is not monotonic can pass a phase more than once, and then the lowest code
    that reaches it is taken.
    """
    extended = np.append(table_s, table_s[0] + PERIOD)
    out = []
    for shift in (0.0, UI):
        target = table_s[0] + (instant_s + shift - table_s[0]) % PERIOD
        low, high = np.minimum(extended[:-1], extended[1:]), np.maximum(extended[:-1], extended[1:])
        code = int(np.flatnonzero((low <= target) & (target <= high))[0])
        step = extended[code + 1] - extended[code]
        fraction = 0.0 if step == 0 else (target - extended[code]) / step
        out.append((code + fraction) % PI_CODES)
    return sorted(out)


def expected_lock_code(params, clock_phase_s, pattern_bits=None):
    """Data codes at which an ideal bang-bang loop settles, and the crossing they follow.

    The edge interpolator runs at the data code plus 16, and the loop settles where its instant
    lies on the median crossing. Crossings come every UI, so two data codes about 32 apart
    qualify, and the loop takes the one nearer its start.
    """
    if not _is_number(clock_phase_s):
        raise ModelError(f"clock phase {clock_phase_s!r} is not a finite number")
    crossing = median_crossing(params, pattern_bits)
    data_table, edge_table = params.phase_tables_s()
    edge_codes = _code_at(edge_table, crossing - clock_phase_s)
    codes = sorted(float((c - PI_CODES // 4) % PI_CODES) for c in edge_codes)

    # The data instant follows the edge by the two tables' gap at those codes
    phases = []
    for code in codes:
        gap = _table_at(edge_table, code + PI_CODES // 4) - _table_at(data_table, code)
        phases.append(float(crossing - (gap - PERIOD * round((gap - UI / 2) / PERIOD))))
    return {"codes": codes, "crossing_s": crossing, "data_phase_s": phases}


def _table_at(table_s, code):
    """Phase of an unwrapped table at a fractional code, a period on past code 63."""
    turns, code = divmod(code, PI_CODES)
    extended = np.append(table_s, table_s[0] + PERIOD)
    return float(np.interp(code, np.arange(PI_CODES + 1), extended)) + turns * PERIOD


def timing_margins(params, thresholds_mv, phase_s, dither_codes=0, target_log10=-12.0,
                   code_step_s=PI_STEP):
    """How far the sampling phase can move early and late (ps) before the dithered bathtub
    reaches target_log10; zero on a side where phase_s itself is past it."""
    if not _is_number(target_log10) or not target_log10 < 0:
        raise ModelError(f"target error rate 10^{target_log10!r} is not below 1")

    def worse(offset):
        return timing_bathtub(params, thresholds_mv, [phase_s + offset], dither_codes,
                              code_step_s)[0] > target_log10

    if worse(0.0):
        return {"early_ps": 0.0, "late_ps": 0.0}
    out = {}
    for name, sign in (("early_ps", -1.0), ("late_ps", 1.0)):
        # 1 ps steps to the first failing phase, then halving to 0.01 ps
        good, bad = 0.0, None
        for steps in range(1, int(UI * 1e12) + 1):
            if worse(sign * steps * 1e-12):
                bad = steps * 1e-12
                break
            good = steps * 1e-12
        if bad is None:
            raise ModelError(f"the bathtub stays below 10^{target_log10} a UI {name[:-3]}")
        while bad - good > 0.01e-12:
            middle = 0.5 * (good + bad)
            good, bad = (good, middle) if worse(sign * middle) else (middle, bad)
        out[name] = 0.5 * (good + bad) * 1e12
    return out


# The logic bench's analog side

class _Pattern:
    def __init__(self, name):
        if name not in PATTERNS:
            raise ValueError(f"pattern {name!r} is not one of {', '.join(PATTERNS)}")
        self.name = name
        self._last = np.zeros(0, dtype=np.int8)

    def next(self, count):
        if self.name == "zeros":
            return np.zeros(count, dtype=np.int8)
        length, generate = (7, prbs7) if self.name == "prbs7" else (31, prbs31)
        if len(self._last) == 0:
            bits = generate(count)
        else:
            bits = generate(count + length, seed=seed_of(self._last))[length:]
        self._last = np.concatenate([self._last, bits])[-length:]
        return bits


class AnalogSide:
    """Demux words from the superposed pulse, seeded noise and jitter, and each slicer's code.

    Received bit n is the decision on sent_bits[n + lag_bits], and aligned_sent holds the sent
    bits in step with every bit returned so far. The transmitter sends throughout, and with
    cal_short high the slicers see params.cal_leak times the signal plus the noise. It sends no
    transitions over the received words [idle_from, idle_until), either at zero differential
    (idle "zero") or as a static 0 (idle "low"), and those sent bits read as 0. With swapped
    set, P and N are crossed on the board, so every level at the slicers is inverted.

    Without clock_phase_s every bit is sampled at phase_s after its own launch. With it, the
    receiver's clock is free running: clock_phase_s is the time from bit 0's launch to the start
    of the cki source's ramp, the interpolator tables place each word's edges at the codes given
    to word(), and the transmitter's UI is UI / (1 + ppm 1e-6). Each instant then carries the
    sinusoidal jitter (sj_uipp peak to peak at sj_hz) and seeded random jitter of rj_ps rms.
    """

    CHUNK = 4096
    CLOCKED_CHUNK = 1024

    def __init__(self, params, pattern="prbs7", seed=1, phase_s=None, stuck=None, idle_from=None,
                 idle_until=None, idle="zero", swapped=False, clock_phase_s=None, ppm=0.0,
                 sj_uipp=0.0, sj_hz=0.0, rj_ps=None):
        self.params = params
        self.clocked = clock_phase_s is not None
        if self.clocked and phase_s is not None:
            raise ValueError("phase_s and clock_phase_s exclude each other")
        self.phase_s = best_phase(params) if phase_s is None else float(phase_s)
        self.pattern = pattern
        self._source = _Pattern(pattern)
        self._rng = np.random.default_rng(seed)

        self.stuck = {}
        for s, codes in (stuck or {}).items():
            if s not in ALL_SLICERS:
                raise ValueError(f"no slicer named {s!r}")
            self.stuck[s] = {int(c) for c in codes}

        if idle not in IDLE_LEVELS:
            raise ValueError(f"idle {idle!r} is not one of {', '.join(IDLE_LEVELS)}")
        for name, value in (("idle_from", idle_from), ("idle_until", idle_until)):
            if value is not None and (isinstance(value, bool) or int(value) != value or value < 0):
                raise ValueError(f"{name} = {value!r} is not a word count")
        if idle_until is not None and idle_from is None:
            raise ValueError("idle_until needs idle_from")
        if idle_from is not None and idle_until is not None and idle_until <= idle_from:
            raise ValueError(f"idle words {idle_from}..{idle_until} hold no word")
        self.idle = idle
        self._idle_words = (idle_from, idle_until)
        self.swapped = bool(swapped)

        self._bits = np.zeros(0, dtype=np.int8)
        self._sent = np.zeros(0)
        self._decided = 0
        self._previous = 0
        self._last_codes = (None, None)
        self.last_input_mv = np.zeros(8)
        if self.clocked:
            self._setup_clock(clock_phase_s, ppm, sj_uipp, sj_hz, rj_ps)
            return

        k, h = taps(params.pulse_t, params.pulse_v, self.phase_s)
        _, slope = tap_slopes(params.pulse_t, params.pulse_v, self.phase_s)
        self._kmin, self._kmax = int(k.min()), int(k.max())
        self._h = h
        self._slope = slope
        self.lag_bits = max(self._kmax, 0)
        self._lead = max(-self._kmin, 0)
        self._set_idle_bits()

        self._signal = np.zeros(0)
        self._noise = np.zeros(0)
        self._signal_list, self._noise_list = [], []
        self._start = 0
        self._used = 0

    def _set_idle_bits(self):
        # Idle span in sent bits, so that word idle_from is the first whose cursors are idle
        idle_from, idle_until = self._idle_words
        self._idle_bits = (None if idle_from is None else 8 * int(idle_from) + self.lag_bits,
                           None if idle_until is None else 8 * int(idle_until) + self.lag_bits)

    def _extend(self, count):
        first = len(self._bits)
        bits = self._source.next(count)
        symbols = _symbols(bits)
        start, stop = self._idle_bits
        if start is not None:
            index = first + np.arange(count)
            idle = index >= start
            if stop is not None:
                idle &= index < stop
            bits = np.where(idle, 0, bits).astype(np.int8)
            symbols[idle] = 0.0 if self.idle == "zero" else -1.0
        self._bits = np.concatenate([self._bits, bits])
        self._sent = np.concatenate([self._sent, symbols])

    def _refill(self):
        # Signal for UIs [n0, n0 + CHUNK), which needs bits up to n0 + CHUNK - 1 + lag + lead
        n0 = self._start + len(self._signal)
        need = n0 + self.CHUNK + self.lag_bits + self._lead
        if len(self._bits) < need:
            self._extend(need - len(self._bits))

        first = n0 + self.lag_bits - self._kmax
        segment = self._sent[max(first, 0):n0 + self.CHUNK + self.lag_bits - self._kmin]
        if first < 0:
            segment = np.concatenate([np.zeros(-first), segment])
        signal = np.convolve(segment, self._h, "valid")
        slope = np.convolve(segment, self._slope, "valid")

        noise = self._rng.standard_normal(self.CHUNK) * self.params.noise_mv
        jitter = self._rng.standard_normal(self.CHUNK) * self.params.jitter_ps * 1e-12
        signal = signal + jitter * slope
        if self.swapped:
            signal = -signal
        self._signal = np.concatenate([self._signal[self._used:], signal])
        self._noise = np.concatenate([self._noise[self._used:], noise])
        self._signal_list, self._noise_list = self._signal.tolist(), self._noise.tolist()
        self._start += self._used
        self._used = 0

    def _thresholds(self, codes, names):
        key = tuple(codes[s] for s in names)
        if key == self._last_codes[0]:
            return self._last_codes[1]
        thresholds = {}
        for s in names:
            code = codes[s]
            if isinstance(code, bool) or int(code) != code or not -64 <= code <= 63:
                raise ValueError(f"code {code!r} of {s} is outside -64..63")
            thresholds[s] = self.params.threshold_mv(s, int(code))
        self._last_codes = (key, thresholds)
        return thresholds

    def _decide(self, rows, codes, thresholds):
        """Bits of each row of 8 levels, the select taking each slicer by the bit before it.

        A stuck slicer gets an infinite threshold, which no level passes.
        """
        if self.stuck:
            pe, me, po, mo = (np.inf if codes[s] in self.stuck.get(s, ()) else thresholds[s]
                              for s in SLICERS)
        else:
            pe, me, po, mo = thresholds["pe"], thresholds["me"], thresholds["po"], thresholds["mo"]
        previous = self._previous
        out = []
        for l0, l1, l2, l3, l4, l5, l6, l7 in rows:
            b0 = 1 if l0 > (pe if previous else me) else 0
            b1 = 1 if l1 > (po if b0 else mo) else 0
            b2 = 1 if l2 > (pe if b1 else me) else 0
            b3 = 1 if l3 > (po if b2 else mo) else 0
            b4 = 1 if l4 > (pe if b3 else me) else 0
            b5 = 1 if l5 > (po if b4 else mo) else 0
            b6 = 1 if l6 > (pe if b5 else me) else 0
            previous = 1 if l7 > (po if b6 else mo) else 0
            out.append([b0, b1, b2, b3, b4, b5, b6, previous])
        self._previous = previous
        return out

    def word(self, codes, cal_short, data_code=None, edge_code=None):
        """The next 8 received bits, d0 earliest, for the given DAC codes.

        A side with a clock also takes the interpolators' codes and returns (bits, edges), with
        edges[k] the edge slicer's decision between bits 2k and 2k+1.
        """
        if self.clocked:
            return self._clocked_word(codes, cal_short, data_code, edge_code)
        if data_code is not None or edge_code is not None:
            raise ValueError("interpolator codes need a side made with clock_phase_s")

        # The edge slicer's code may come along, but nothing samples with it here
        if not isinstance(codes, dict) or not set(SLICERS) <= set(codes) <= set(ALL_SLICERS):
            raise ValueError(f"codes must name exactly the slicers {', '.join(SLICERS)}")
        thresholds = self._thresholds(codes, codes)

        # Python floats give numpy's sums and cost less for eight levels
        if self._used + 8 > len(self._signal):
            self._refill()
        first = self._used
        gain = self.params.cal_leak if cal_short else 1.0
        levels = [gain * signal + noise for signal, noise in
                  zip(self._signal_list[first:first + 8], self._noise_list[first:first + 8])]
        self._used += 8
        self._decided += 8
        self.last_input_mv = np.array(levels)
        return self._decide([levels], codes, thresholds)[0]

    # Clocked sampling

    def _setup_clock(self, clock_phase_s, ppm, sj_uipp, sj_hz, rj_ps):
        rj_ps = self.params.jitter_ps if rj_ps is None else rj_ps
        for name, value in (("clock_phase_s", clock_phase_s), ("ppm", ppm), ("sj_uipp", sj_uipp),
                            ("sj_hz", sj_hz), ("rj_ps", rj_ps)):
            if not _is_number(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
            if name in ("sj_uipp", "sj_hz", "rj_ps") and value < 0:
                raise ValueError(f"{name} = {value} is negative")
        if not -1e5 < ppm < 1e5:
            raise ValueError(f"a frequency offset of {ppm} ppm is out of range")
        self.clock_phase_s = float(clock_phase_s)
        self.ppm, self.sj_uipp, self.sj_hz = float(ppm), float(sj_uipp), float(sj_hz)
        self.rj_ps = float(rj_ps)
        self.tx_ui = UI / (1 + self.ppm * 1e-6)
        data_table, edge_table = self.params.phase_tables_s()
        self._data_list, self._edge_list = data_table.tolist(), edge_table.tolist()
        self._offsets = np.concatenate([np.arange(8) * UI, np.arange(4) * PERIOD])

        # The first edge comes once the whole pulse of bit 0 has passed, as in the fixed-phase
        # side, so that every sample sees a full history of sent bits
        t = self.params.pulse_t
        earliest = self.clock_phase_s + data_table.min()
        self._first_edge = max(int(np.ceil((t[-1] - earliest) / PERIOD)), 0)
        self._tap_grid()
        self._set_padded(np.zeros(self._pad))
        self.lag_bits = None
        self._words = 0
        self._unwrapped = None
        self.last_edge_mv = np.zeros(4)
        self.last_instants_s = np.zeros(12)

    def _interpolator_code(self, code, name):
        if isinstance(code, bool) or code is None or int(code) != code or not 0 <= code < PI_CODES:
            raise ValueError(f"{name} {code!r} is outside 0..{PI_CODES - 1}")
        return int(code)

    def _data_phase(self, code):
        # Unwrap the code by its shortest step, so that 63 to 0 moves on by one step
        if self._unwrapped is None:
            self._unwrapped = code
        else:
            self._unwrapped += (code - self._unwrapped + PI_CODES // 2) % PI_CODES - PI_CODES // 2
        turns = (self._unwrapped - code) // PI_CODES
        return self._data_list[code] + turns * PERIOD

    def _edge_offset(self, data_code, edge_code):
        """Edge instant after the even bit's: the edge clock's rise nearest half a UI on."""
        gap = self._edge_list[edge_code] - self._data_list[data_code]
        return gap - PERIOD * round((gap - UI / 2) / PERIOD)

    def _tap_grid(self):
        """Taps of the transmitter's UI at every PHASE_STEP of the phase within one UI.

        Row i holds the pulse at i PHASE_STEP + k tx_ui for k in taps, so that a level at any
        instant is two rows, interpolated, against the symbols before it.
        """
        t, v = self.params.pulse_t, self.params.pulse_v
        rows = int(np.ceil(self.tx_ui / PHASE_STEP)) + 1
        self._rows_per_ui = rows - 1
        first = int(np.floor(t[0] / self.tx_ui)) - 1
        last = int(np.ceil(t[-1] / self.tx_ui)) + 1
        taps = np.arange(first, last + 1)
        times = np.arange(rows)[:, None] * (self.tx_ui / (rows - 1)) + taps[None, :] * self.tx_ui
        self._grid = np.interp(times, t, v, left=0.0, right=0.0) * 1e3
        self._grid_slope = np.diff(self._grid, axis=0)
        self._latest_tap = int(first)

        # Symbols are stored from _pad on, so that bits before bit 0 read as idle
        self._pad = max(last, 0)
        self._tap_index = self._pad - taps

    def _levels_at(self, instants):
        """Noise-free slicer input (mV) at absolute instants, superposed over the sent bits."""
        position = instants / self.tx_ui
        launch = np.floor(position).astype(int)
        fraction = (position - launch) * self._rows_per_ui
        row = np.minimum(fraction.astype(int), self._rows_per_ui - 1)
        slope = self._grid_slope.take(row, axis=0)
        slope *= (fraction - row)[:, None]
        taps = self._grid.take(row, axis=0)
        taps += slope

        high = int(launch.max()) - self._latest_tap
        if len(self._bits) <= high:
            self._extend(high + 1 + 8 * self.CLOCKED_CHUNK - len(self._bits))
            self._set_padded(np.concatenate([np.zeros(self._pad), self._sent]))
        if int(launch.min()) + int(self._tap_index[-1]) < 0:
            raise ModelError("an instant lies before the transmitter's first bit")
        rows = self._window_end - launch
        if rows.min() < 0:
            raise ModelError("an instant lies past the symbols kept for the taps")
        return np.einsum("ij,ij->i", taps, self._windows[rows])

    def _set_padded(self, padded):
        # A sample's symbols, latest tap first, are one row of windows over the reversed
        # history, so that the gather takes whole contiguous rows
        self._padded = padded
        taps = len(self._tap_index)
        if len(padded) < taps:
            self._windows = np.zeros((0, taps))
        else:
            reverse = padded[::-1].copy()
            self._windows = np.lib.stride_tricks.sliding_window_view(reverse, taps)
        self._window_end = len(padded) - 1 - int(self._tap_index[0])

    def words(self, count, codes, cal_short, data_code, edge_code):
        """The next count words of a side with a clock, all at the same codes.

        Each is (bits, edges, instant), where instant is the word's first data instant. They are
        the words that count calls of word() would give.
        """
        if not self.clocked:
            raise ValueError("words() needs a side made with clock_phase_s")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{count!r} words is not a whole number from 1 up")
        return self._clocked_words(count, codes, cal_short, data_code, edge_code)

    def _clocked_word(self, codes, cal_short, data_code, edge_code):
        bits, edges, _ = self._clocked_words(1, codes, cal_short, data_code, edge_code)[0]
        return bits, edges

    def _clocked_words(self, count, codes, cal_short, data_code, edge_code):
        if not isinstance(codes, dict) or set(codes) != set(ALL_SLICERS):
            raise ValueError(f"codes must name exactly the slicers {', '.join(ALL_SLICERS)}")
        thresholds = self._thresholds(codes, ALL_SLICERS)
        data_code = self._interpolator_code(data_code, "data code")
        edge_code = self._interpolator_code(edge_code, "edge code")

        # Instants: d0..d7, then the four edges, a row for each word
        indices = self._words + np.arange(count)
        starts = self.clock_phase_s + self._data_phase(data_code) \
            + (self._first_edge + 4 * indices) * PERIOD
        instants = self._offsets[None, :] + starts[:, None]
        instants[:, 8:] += self._edge_offset(data_code, edge_code)
        if self.lag_bits is None:
            # Received bit 0 is the sent bit whose best phase lies nearest the first instant
            self.lag_bits = int(np.round((instants[0, 0] - self.phase_s) / self.tx_ui))
            self._set_idle_bits()

        # A run of words inside one chunk of draws takes its rows as they stand
        first_row = self._words % self.CLOCKED_CHUNK
        if 0 < first_row and first_row + count <= self.CLOCKED_CHUNK:
            noise = self._noise_draws[first_row:first_row + count]
            jitter = self._jitter_draws[first_row:first_row + count]
        else:
            noise, jitter = [], []
            for index in indices.tolist():
                row = index % self.CLOCKED_CHUNK
                if row == 0:
                    draws = self._rng.standard_normal((self.CLOCKED_CHUNK, 24))
                    self._noise_draws = draws[:, :12] * self.params.noise_mv
                    self._jitter_draws = draws[:, 12:] * self.rj_ps * 1e-12
                noise.append(self._noise_draws[row])
                jitter.append(self._jitter_draws[row])
            noise, jitter = np.array(noise), np.array(jitter)
        if self.sj_uipp:
            instants += self.sj_uipp / 2 * UI * np.sin(2 * np.pi * self.sj_hz * instants)
        instants += jitter

        signal = self._levels_at(instants.ravel()).reshape(count, 12)
        if self.swapped:
            signal = -signal
        if cal_short:
            signal *= self.params.cal_leak
        levels = signal + noise

        self.last_instants_s = instants[-1]
        self.last_input_mv = levels[-1, :8]
        self.last_edge_mv = levels[-1, 8:]
        self._words += count
        self._decided += 8 * count

        rows = levels.tolist()
        words = self._decide([row[:8] for row in rows], codes, thresholds)
        stuck_edge = codes[EDGE] in self.stuck.get(EDGE, ())
        edge = thresholds[EDGE]
        starts = instants[:, 0].tolist()
        out = []
        for bits, row, start in zip(words, rows, starts):
            edges = [0, 0, 0, 0] if stuck_edge else [1 if v > edge else 0 for v in row[8:]]
            out.append((bits, edges, start))
        return out

    @property
    def last_phase_s(self):
        """The last word's data instants after the launch of each bit's own sent bit."""
        cursor = self.lag_bits + 8 * (self._words - 1) + np.arange(8)
        return self.last_instants_s[:8] - cursor * self.tx_ui

    def first_phase_s(self):
        """last_phase_s[0] alone, for a caller that reads it every word."""
        cursor = self.lag_bits + 8 * (self._words - 1)
        return float(self.last_instants_s[0]) - cursor * self.tx_ui

    @property
    def last_edge_phase_s(self):
        """The last word's edge instants after the launch of the even bit before each."""
        cursor = self.lag_bits + 8 * (self._words - 1) + np.arange(0, 8, 2)
        return self.last_instants_s[8:] - cursor * self.tx_ui

    @property
    def sent_bits(self):
        """Every transmitted bit up to the newest one decided."""
        if self.lag_bits is None:
            return np.zeros(0, dtype=np.int8)
        self._cover(self._decided + self.lag_bits)
        return self._bits[:self._decided + self.lag_bits].copy()

    @property
    def aligned_sent(self):
        if self.lag_bits is None:
            return np.zeros(0, dtype=np.int8)
        self._cover(self._decided + self.lag_bits)
        return self._bits[self.lag_bits:self._decided + self.lag_bits].copy()

    def _cover(self, count):
        if len(self._bits) < count:
            self._extend(count - len(self._bits))

    def switch_pattern(self, pattern, shift=0):
        """The transmitter sends pattern from the next word's first bit on.

        The new pattern stands where one started at bit 0 would, moved shift bits on, so
        "prbs7" with a shift that is no multiple of 127 restarts PRBS7 at another phase.
        Only a side with a clock that has made a word can switch.
        """
        if not self.clocked or self.lag_bits is None:
            raise ValueError("switch_pattern needs a side with a clock that has made a word")
        if isinstance(shift, bool) or int(shift) != shift or shift < 0:
            raise ValueError(f"shift = {shift!r} is not a bit count")
        first = self.lag_bits + 8 * self._words
        source = _Pattern(pattern)
        source.next(first + int(shift))
        self._source = source
        self.pattern = pattern
        self._bits = self._bits[:first]
        self._sent = self._sent[:first]
        return first


# Command line

def _parse_codes(text):
    codes = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        try:
            codes[name.strip()] = int(value)
        except ValueError:
            raise ModelError(f"'{item}' is not slicer=code") from None
    if set(codes) != set(SLICERS):
        raise ModelError(f"codes must name exactly the slicers {', '.join(SLICERS)}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m moori.model",
                                     description="Link model figures of one corner.")
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--codes", help="trained codes, for example pe=8,me=-12,po=2,mo=3")
    parser.add_argument("--phase", type=float, help="sampling instant after the pulse's start (s)")
    args = parser.parse_args(argv)
    try:
        params = ModelParams.from_json(args.params)
        codes = _parse_codes(args.codes) if args.codes else None
        figures = analyse(params, codes, args.phase)
        runs = error_free_codes(params, figures["sampling_phase_s"])
    except ModelError as exc:
        raise SystemExit(f"model: {exc}") from None

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for s in SLICERS:
        run = runs[s]
        print(f"run_{s}_codes = {0 if run['low'] is None else run['high'] - run['low'] + 1}")
        if run["code"] is not None:
            print(f"code_{s} = {run['code']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
