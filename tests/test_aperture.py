import numpy as np
import pytest

from moori import aperture

PS = 1e-12
VDD = 0.7


# Search on an ideal slicer

def _ideal(flips, noise=None):
    """simulate() of slicers whose decision flips at flips[role][direction] (s)."""
    calls = []

    def simulate(plans):
        calls.append(plans)
        out = {}
        for role, trials in plans.items():
            rows = []
            for direction, delta in trials:
                flip = flips[role][direction]
                rows.append((direction, delta, direction if delta < flip else -direction))
            out[role] = rows
        return out
    return simulate, calls


@pytest.mark.parametrize("centre, error", [(7.3, 0.0), (4.9, 1.2), (9.5, -1.2)])
def test_search_finds_the_mean_of_both_directions(centre, error):
    # A threshold error of e mV moves the rising flip e / 6.7 ps early and the falling one late
    shift = error / 6.7
    flips = {"edge": {1: (centre - shift) * PS, -1: (centre + shift) * PS},
             "data": {1: (centre + 1 - shift) * PS, -1: (centre + 1 + shift) * PS}}
    simulate, calls = _ideal(flips)
    found = aperture.search(simulate, ["edge", "data"])
    for role, offset in (("edge", 0.0), ("data", 1.0)):
        value, spread = aperture.aperture(found[role])
        assert value == pytest.approx((centre + offset) * PS, abs=aperture.RESOLUTION / 2)
        assert spread == pytest.approx(2 * shift * PS, abs=aperture.RESOLUTION)
    assert len(calls) <= 4


@pytest.mark.parametrize("centre", [25.0, -8.7])
def test_search_moves_its_window_to_a_far_flip(centre):
    flips = {"edge": {1: centre * PS, -1: centre * PS}}
    simulate, _ = _ideal(flips)
    found = aperture.search(simulate, ["edge"])
    assert aperture.aperture(found["edge"])[0] == pytest.approx(centre * PS,
                                                                abs=aperture.RESOLUTION / 2)


def test_search_interleaves_the_directions():
    simulate, calls = _ideal({"edge": {1: 6 * PS, -1: 6 * PS}})
    aperture.search(simulate, ["edge"])
    directions = [d for d, _ in calls[0]["edge"]]
    assert directions == [1, -1] * aperture.FIRST_TRIALS


def test_search_fails_on_decisions_that_flip_twice():
    def simulate(plans):
        return {r: [(d, delta, d if abs(delta - 6 * PS) > 4 * PS else -d) for d, delta in t]
                for r, t in plans.items()}
    with pytest.raises(aperture.ApertureError, match="flip once"):
        aperture.search(simulate, ["edge"])


def test_search_fails_when_it_never_closes():
    simulate, _ = _ideal({"edge": {1: 300 * PS, -1: 300 * PS}})
    with pytest.raises(aperture.ApertureError, match="not within"):
        aperture.search(simulate, ["edge"])


def test_search_fails_on_missing_results():
    with pytest.raises(aperture.ApertureError, match="results"):
        aperture.search(lambda plans: {"edge": []}, ["edge"])


def test_bracket_sides_and_undecided():
    assert aperture.bracket([(0.0, 1), (5 * PS, 1)])[0] == "later"
    assert aperture.bracket([(0.0, -1), (5 * PS, -1)])[0] == "earlier"
    where, low, high = aperture.bracket([(0.0, 1), (4 * PS, 0), (8 * PS, -1)])
    assert where == "inside" and (low, high) == (4 * PS, 4 * PS)
    where, low, high = aperture.bracket([(0.0, 1), (4 * PS, 1), (8 * PS, -1)])
    assert (low, high) == (4 * PS, 8 * PS)


# Ramps

def test_ramp_passes_the_threshold_at_its_slope():
    trials = [(1, 5 * PS), (-1, 2 * PS)]
    times, values = aperture.ramp_points(trials, 0.04, 20 * PS, 5 * PS)
    t = np.array(times)
    v = np.array(values)
    zero = aperture.source_mid(aperture.WARMUP) + 20 * PS + 5 * PS - 5 * PS
    assert np.interp(zero, t, v) == pytest.approx(0.04, abs=1e-9)
    assert np.interp(zero + 1 * PS, t, v) - 0.04 == pytest.approx(6.7e-3, rel=1e-6)
    second = aperture.source_mid(aperture.WARMUP + 1) + 20 * PS + 2 * PS - 5 * PS
    assert np.interp(second + 1 * PS, t, v) - 0.04 == pytest.approx(-6.7e-3, rel=1e-6)
    assert v[0] == pytest.approx(0.04 - aperture.SWING)


def test_ramps_must_alternate_and_not_overlap():
    with pytest.raises(ValueError, match="alternate"):
        aperture.ramp_points([(1, 0.0), (1, 0.0)], 0.0, 20 * PS, 5 * PS)
    with pytest.raises(ValueError, match="overlaps"):
        aperture.ramp_points([(1, 60 * PS), (-1, -60 * PS)], 0.0, 20 * PS, 5 * PS)


# Reading a run

def _run(trials, flip, delay=18 * PS, lag=4 * PS, threshold=0.02, step=0.25 * PS):
    """Waveforms of an ideal slicer that samples the pins flip after its clock's rise."""
    periods = aperture.WARMUP + len(trials)
    t = np.arange(0.0, aperture.source_mid(periods) + 40 * PS, step)
    phase = (t - aperture.FIRST_EDGE - delay) % aperture.PERIOD
    edge = 8 * PS
    clock = np.clip((phase + edge / 2) / edge, 0, 1) * VDD
    clock = np.where(phase > aperture.PERIOD / 2 - edge / 2,
                     np.clip((aperture.PERIOD / 2 + edge / 2 - phase) / edge, 0, 1) * VDD, clock)
    clock = np.where(phase > aperture.PERIOD - edge / 2,
                     np.clip((phase - aperture.PERIOD + edge / 2) / edge, 0, 1) * VDD, clock)
    times, values = aperture.ramp_points(trials, threshold, delay, lag)
    source = np.interp(t, times, values)
    pins = np.interp(t - lag, times, values)
    outp, outn = np.zeros_like(t), np.zeros_like(t)
    for k in range(len(trials)):
        rise = aperture.source_mid(aperture.WARMUP + k) + delay
        level = np.interp(rise + flip, t, pins)
        high = (t > rise + 10 * PS) & (t < rise + aperture.PERIOD / 2)
        (outp if level > threshold else outn)[high] = VDD
    return t, clock, pins, source, outp, outn


def test_read_trials_times_each_ramp_against_the_clock():
    trials = [(1, 2 * PS), (-1, 9 * PS), (1, 12 * PS), (-1, 3 * PS)]
    wave = _run(trials, 7 * PS)
    results, delay, lag, slopes = aperture.read_trials(*wave, trials, 0.02, VDD, 18 * PS, 4 * PS)
    assert [r[0] for r in results] == [1, -1, 1, -1]
    assert [r[1] for r in results] == pytest.approx([2 * PS, 9 * PS, 12 * PS, 3 * PS],
                                                    abs=0.05 * PS)
    # early ramps read their end, late ones their start
    assert [r[2] for r in results] == [1, 1, -1, -1]
    assert delay == pytest.approx(18 * PS, abs=0.05 * PS)
    assert lag == pytest.approx(4 * PS, abs=0.05 * PS)
    assert slopes == pytest.approx([6.7e9] * 4, rel=1e-3)


def test_read_trials_follows_a_wrong_delay_guess():
    trials = [(1, 2 * PS), (-1, 9 * PS)]
    wave = _run(trials, 7 * PS, delay=30 * PS)
    results, delay, _, _ = aperture.read_trials(*wave, trials, 0.02, VDD, 30 * PS, 4 * PS)
    assert delay == pytest.approx(30 * PS, abs=0.05 * PS)
    assert [r[1] for r in results] == pytest.approx([2 * PS, 9 * PS], abs=0.05 * PS)


def test_read_trials_fails_on_garbled_runs():
    trials = [(1, 2 * PS), (-1, 9 * PS)]
    t, clock, pins, source, outp, outn = _run(trials, 7 * PS)
    args = (trials, 0.02, VDD, 18 * PS, 4 * PS)
    with pytest.raises(aperture.ApertureError, match="both outputs"):
        aperture.read_trials(t, clock, pins, source, outp, outp, *args)
    with pytest.raises(aperture.ApertureError, match="not reset"):
        aperture.read_trials(t, clock, pins, source, outp + 0.3, outn, *args)
    with pytest.raises(aperture.ApertureError, match="rises"):
        aperture.read_trials(t, np.zeros_like(t), pins, source, outp, outn, *args)
    with pytest.raises(aperture.ApertureError, match="does not pass"):
        aperture.read_trials(t, clock, np.full_like(t, 0.2), source, outp, outn, *args)
    with pytest.raises(aperture.ApertureError, match="against"):
        aperture.read_trials(t, clock, 0.04 - pins, 0.04 - source, outp, outn, *args)
    broken = pins.copy()
    broken[10] = np.nan
    with pytest.raises(aperture.measure.MeasurementError):
        aperture.read_trials(t, clock, broken, source, outp, outn, *args)


# Deck

CELLS_ENABLES = (".subckt offset_dac p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 vbdac dacp dacn "
                 "vdd vss\n.ends\n")


def test_dac_levels_follow_the_ports():
    levels = aperture.dac_levels(aperture.dac_ports(CELLS_ENABLES), -3)
    assert levels["p0"] == 1 and levels["p1"] == 1 and levels["p2"] == 0
    assert not any(levels[f"n{i}"] for i in range(6))
    with pytest.raises(Exception, match="no decode"):
        aperture.dac_levels(["q0", "vbdac", "dacp", "dacn", "vdd", "vss"], 1)
    with pytest.raises(Exception, match="offset_dac"):
        aperture.dac_ports(".subckt slicer a b\n.ends\n")


def test_deck_holds_one_circuit_per_slicer():
    slicers = [aperture.Slicer("edge", -1, (0.0, 0.0), -0.001),
               aperture.Slicer("data", 20, (0.0, 0.0), 0.05)]
    plans = {"edge": [(1, 0.0), (-1, 5 * PS)], "data": [(1, 0.0), (-1, 5 * PS)]}
    estimates = {"edge": (20 * PS, 5 * PS), "data": (25 * PS, 5 * PS)}
    text, stop, names = aperture.deck("* tt\n", CELLS_ENABLES, slicers, plans, estimates, 0.5)
    assert text.count("clock_buffer\n") == 2 and text.count("clock_divider\n") == 1
    assert text.count(" offset_dac\n") == 2 and "edge_latch" in text
    assert "Vd_n4 d_n4 0 {vdd}" in text and "Ve_p0 e_p0 0 {vdd}" in text
    assert names[:2] == ["edge_clock", "edge_input"] and len(names) == 10
    assert stop > aperture.source_mid(aperture.WARMUP + 1)
    with pytest.raises(ValueError):
        aperture.Slicer("edge", 0, (0.0, 0.0), 0.5)
