from pathlib import Path

import numpy as np
import pytest

from moori import measure, spice, timing

CASES = Path(__file__).parent / "cases" / "timing"
PS = 1e-12


def clock(first, period, count, rising_first=True):
    times = first + np.arange(2 * count) * period / 2
    dirs = np.where(np.arange(2 * count) % 2 == 0, 1, -1)
    return times, dirs if rising_first else -dirs


# Margins

def test_margins_of_one_transition():
    capture = clock(0.0, 125 * PS, 4)
    data = (np.array([160 * PS]), np.array([1]))
    offsets = {("rise", "rise"): 10 * PS, ("rise", "fall"): 20 * PS}
    setup, hold = timing.stage_margins(data, capture, offsets, 0.0)
    assert setup == pytest.approx(80 * PS)
    assert hold == pytest.approx(45 * PS)


def test_margins_use_the_direction_of_the_data_edge():
    capture = clock(0.0, 125 * PS, 4)
    data = (np.array([160 * PS]), np.array([-1]))
    offsets = {("rise", "rise"): 10 * PS, ("rise", "fall"): 20 * PS}
    setup, hold = timing.stage_margins(data, capture, offsets, 0.0)
    assert setup == pytest.approx(70 * PS)
    assert hold == pytest.approx(55 * PS)


def test_margins_pick_the_latch_of_each_clock_edge():
    capture = clock(0.0, 250 * PS, 3)
    data = (np.array([300 * PS]), np.array([1]))
    offsets = {("rise", "rise"): 5 * PS, ("rise", "fall"): 5 * PS,
               ("fall", "rise"): 30 * PS, ("fall", "fall"): 30 * PS}
    setup, hold = timing.stage_margins(data, capture, offsets, 0.0)
    assert setup == pytest.approx(45 * PS)
    assert hold == pytest.approx(55 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_transition_in_either_order(order):
    capture = clock(0.0, 125 * PS, 6)
    times = np.array([140 * PS, 300 * PS])[::order]
    data = (np.sort(times), np.array([1, -1]))
    offsets = {("rise", "rise"): 0.0, ("rise", "fall"): 0.0}
    setup, hold = timing.stage_margins(data, capture, offsets, 0.0)
    assert setup == pytest.approx(75 * PS)
    assert hold == pytest.approx(15 * PS)


def test_margins_skip_transitions_before_start():
    capture = clock(0.0, 125 * PS, 6)
    data = (np.array([140 * PS, 400 * PS]), np.array([1, -1]))
    offsets = {("rise", "rise"): 0.0, ("rise", "fall"): 0.0}
    setup, hold = timing.stage_margins(data, capture, offsets, 200 * PS)
    assert setup == pytest.approx(100 * PS)
    assert hold == pytest.approx(25 * PS)
    assert timing.stage_margins(data, capture, offsets, 600 * PS) is None


def test_margins_fail_on_garbled_edges():
    capture = clock(0.0, 125 * PS, 4)
    offsets = {("rise", "rise"): 0.0, ("rise", "fall"): 0.0}
    with pytest.raises(measure.MeasurementError):
        timing.stage_margins((np.array([np.nan]), np.array([1])), capture, offsets, 0.0)
    with pytest.raises(measure.MeasurementError):
        timing.stage_margins((np.array([1e-10]), np.array([1])),
                             (np.array([0.0]), np.array([1])), offsets, 0.0)


def test_edges_of_a_square_wave():
    t = np.arange(0, 400) * PS
    v = np.where((t % (100 * PS)) < 50 * PS, 0.0, 0.7)
    times, dirs = timing.edges(t, v, 0.7)
    assert dirs[0] == 1 and dirs[1] == -1
    assert times[0] == pytest.approx(49.5 * PS)
    assert times[1] == pytest.approx(99.5 * PS)


# Search

@pytest.mark.parametrize("threshold", [-7 * PS, 23.3 * PS])
def test_search_finds_the_sampling_offset(threshold):
    search = timing.Search(*timing.OFFSET_RANGE)
    for _ in range(10):
        tried = search.value()
        search.update(tried, tried, tried > threshold)
    assert search.result() == pytest.approx(threshold, abs=0.1 * PS)


def test_search_that_never_fails_is_an_error():
    search = timing.Search(*timing.OFFSET_RANGE)
    for _ in range(5):
        search.update(search.value(), search.value(), True)
    with pytest.raises(measure.MeasurementError):
        search.result()


# Test events

def test_retimer_events_sit_on_rising_edges():
    edges = clock(0.0, 125 * PS, 8)
    events = [("rt_e", "rise"), ("rt_e", "fall")]
    offsets = {("rt_e", "rise"): 10 * PS, ("rt_e", "fall"): 20 * PS}
    data, rows = timing.plan_cell(edges, "rise", events, offsets, 100 * PS)
    assert data == pytest.approx([115 * PS, 230 * PS])
    assert rows[0][2] == pytest.approx(125 * PS)
    assert rows[0][3] == pytest.approx(187.5 * PS - timing.CHECK_GUARD)


def test_demux_events_alternate_and_early_checks_wait_for_the_rise():
    edges = clock(0.0, 250 * PS, 8)
    events = [("dm.early", "rise"), ("dm.late", "rise")]
    offsets = {("dm.early", "rise"): 20 * PS, ("dm.late", "rise"): 20 * PS}
    data, rows = timing.plan_cell(edges, "fall", events, offsets, 100 * PS)
    assert len(data) == 3
    assert data[0] == pytest.approx(105 * PS)
    assert data[2] == pytest.approx(230 * PS)
    assert rows[0][3] == pytest.approx(375 * PS - timing.CHECK_GUARD)
    assert rows[1][3] == pytest.approx(375 * PS - timing.CHECK_GUARD)


def test_overlapping_events_fail():
    edges = clock(0.0, 40 * PS, 20)
    events = [("rt_e", "rise"), ("rt_e", "fall")]
    offsets = {("rt_e", "rise"): -15 * PS, ("rt_e", "fall"): 50 * PS}
    with pytest.raises(measure.MeasurementError):
        timing.plan_cell(edges, "rise", events, offsets, 0.0)


# Replayed clocks

def test_quiet_point_is_the_middle_of_the_widest_gap():
    lists = [np.array([10 * PS, 70 * PS]), np.array([20 * PS])]
    assert timing.quiet_point(lists, 0.0, 62.5 * PS) == pytest.approx(41.25 * PS)


def test_simplified_clock_stays_within_tolerance():
    t = np.arange(0, 500) * PS
    v = 0.35 + 0.35 * np.tanh((np.mod(t, 125 * PS) - 60 * PS) / (4 * PS))
    kept_t, kept_v = timing.simplify(t, v, 2e-3)
    assert len(kept_t) < len(t) / 3
    assert np.max(np.abs(np.interp(t, kept_t, kept_v) - v)) <= 2e-3


def test_replay_repeats_one_period():
    t = np.arange(0, 1000) * PS
    v = np.mod(t, 250 * PS) / (250 * PS)
    times, values = timing.replay(t, v, 100 * PS, 250 * PS, 600 * PS, tolerance=1e-4)
    assert np.interp(0.0, times, values) == pytest.approx(np.interp(100 * PS, t, v), abs=1e-3)
    assert np.interp(260 * PS, times, values) == pytest.approx(np.interp(110 * PS, t, v), abs=1e-3)


# Netlist

def test_back_end_drops_the_front_end_and_feeds_the_test_inputs():
    text = (CASES / "small_slice.sp").read_text()
    body, params, codes = timing.back_end(text, test_inputs=("xdm_e",))
    names = [line.split()[0].lower() for line in body.splitlines()]
    assert "xterm" not in names and "xctle2" not in names
    assert "xbias" in names and "xrt_e" in names
    assert any(line.startswith("Xdm_e t_dm_e ck2") for line in body.splitlines())
    assert "Cw_c1p" not in body and "Cw_padp" not in body
    assert "Cw_sp" in body and "Cw_re" in body
    assert params == [".param dvt_pe_p=0", ".param dvt_pe_n=0"]
    assert codes == ["cpe0", "cpe1", "iref"]


def test_back_end_without_the_bias_has_no_reference_current():
    text = (CASES / "small_slice.sp").read_text()
    _, _, codes = timing.back_end(text, dropped=("xbias", "xdpe"))
    assert codes == []


def test_back_end_fails_on_a_cut_netlist_or_a_missing_instance():
    with pytest.raises(spice.SimulationError):
        timing.back_end((CASES / "no_ends.sp").read_text())
    with pytest.raises(spice.SimulationError):
        timing.back_end((CASES / "small_slice.sp").read_text(), test_inputs=("xdm_o",))


def test_the_real_slice_has_every_tested_instance():
    text = (Path(timing.ROOT) / "circuits" / "rx_slice.sp").read_text()
    wanted = ("xrt_e", "xrt_o", "xdm_e", "xdm_o", "xdm_ea", "xdm_eb", "xdm_oa", "xdm_ob")
    body, _, _ = timing.back_end(text, test_inputs=wanted)
    for name in wanted:
        assert f" t_{name[1:]} " in body


def test_margins_fail_when_a_stage_never_switches():
    t = np.arange(0, 2000) * PS
    flat = np.zeros_like(t)
    square = np.where((t % (125 * PS)) < 62.5 * PS, 0.0, 0.7)
    arrivals = {"time": t}
    for net in timing.CLOCKS:
        arrivals[net] = square
    for net in timing.DATA:
        arrivals[net] = flat
    windows = {latch: {"rise": 0.0, "fall": 0.0} for latch in
               ("rt_e", "rt_o", "dm_e.early", "dm_e.late", "dm_o.early", "dm_o.late",
                "second.early", "second.late")}
    with pytest.raises(measure.MeasurementError):
        timing.margins(arrivals, windows, 0.7, 0.0)


def test_margins_fail_when_one_net_never_switches():
    t = np.arange(0, 4000) * PS
    clock = np.where((t % (125 * PS)) < 62.5 * PS, 0.0, 0.7)
    data = np.where(((t - 31 * PS) % (250 * PS)) < 125 * PS, 0.0, 0.7)
    arrivals = {"time": t}
    for net in timing.CLOCKS:
        arrivals[net] = clock
    for net in timing.DATA:
        arrivals[net] = data
    windows = {latch: {"rise": 0.0, "fall": 0.0} for latch in
               ("rt_e", "rt_o", "dm_e.early", "dm_e.late", "dm_o.early", "dm_o.late",
                "second.early", "second.late")}
    timing.margins(arrivals, windows, 0.7, 0.0)
    arrivals["d1"] = np.zeros_like(t)
    with pytest.raises(measure.MeasurementError, match="d1"):
        timing.margins(arrivals, windows, 0.7, 0.0)
