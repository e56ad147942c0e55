from pathlib import Path

import numpy as np
import pytest

from moori import decode, measure, spice, timing

CASES = Path(__file__).parent / "cases" / "timing"
PS = 1e-12
LATCHES = sorted({latch for cell in timing.TEST_CELLS.values() for latch, _ in cell[3]})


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


def test_replayed_clock_is_a_source_without_breakpoints():
    line = timing._clock_source("ck4e", np.array([0.0, 12 * PS, 30 * PS]), np.array([0.0, 0.7, 0.35]))
    assert line.startswith("Bck4e ck4e vss V=pwl(time, ")
    numbers = [float(x) for x in line[line.index("time,") + 5:line.rindex(")")].split(",")]
    assert numbers == pytest.approx([0.0, 0.0, 12 * PS, 0.7, 30 * PS, 0.35])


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
    assert codes == ["cpe_p0", "cpe_n0", "iref"]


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
    windows = {latch: {"rise": 0.0, "fall": 0.0} for latch in LATCHES}
    with pytest.raises(measure.MeasurementError):
        timing.margins(arrivals, windows, 0.7, 0.0)


def test_margins_fail_when_one_net_never_switches():
    t = np.arange(0, 4000) * PS
    clock = np.where((t % (125 * PS)) < 62.5 * PS, 0.0, 0.7)
    data = np.where(((t - 31 * PS) % (250 * PS)) < 125 * PS, 0.0, 0.7)
    arrivals = {"time": t}
    for net in timing.CLOCKS + [timing.LOGIC_CLOCK]:
        arrivals[net] = clock
    for net in timing.DATA:
        arrivals[net] = data
    windows = {latch: {"rise": 0.0, "fall": 0.0} for latch in LATCHES}
    timing.margins(arrivals, windows, 0.7, 0.0)
    arrivals["d1"] = np.zeros_like(t)
    with pytest.raises(measure.MeasurementError, match="d1"):
        timing.margins(arrivals, windows, 0.7, 0.0)


def test_the_real_slice_gives_the_edge_slicer_its_own_input():
    text = (Path(timing.ROOT) / "circuits" / "rx_slice.sp").read_text()
    body, params, codes = timing.back_end(text, edge_input=True)
    lines = {line.split()[0].lower(): line.split() for line in body.splitlines()}
    assert lines["xsed"][1:3] == ["sep", "sen"]
    assert lines["xspe"][1:3] == ["sp", "sn"]
    assert "xpid" not in lines and "xpie" not in lines and "xclke" in lines
    assert lines["xclk"][1:3] == ["pid_p", "pid_n"] and lines["xclke"][1:3] == ["pie_p", "pie_n"]
    assert [c for c in codes if c.startswith("ced")] == [f"ced_{n}" for n in decode.DAC_LINES]
    assert ".param dvt_ed_p=0" in params
    assert "Cw_pid_p pid_p" in body and "Cw_ckip" not in body


def test_the_reference_without_the_edge_path_keeps_the_rest():
    text = (Path(timing.ROOT) / "circuits" / "rx_slice.sp").read_text()
    full, _, full_codes = timing.back_end(text, edge_input=True)
    bare, _, codes = timing.back_end(text, dropped=timing.EDGE_PATH)
    names = {line.split()[0].lower() for line in full.splitlines()}
    kept = {line.split()[0].lower() for line in bare.splitlines()}
    assert names - kept == set(timing.EDGE_PATH) | {f"cw_{n}" for n in
                                                    ("cke", "ckeb", "pie_p", "pie_n", "ed_p", "ed_n",
                                                     "ied_p", "ied_n", "qed", "red", "eda", "edb",
                                                     "e0", "e1", "e2", "e3")
                                                    + tuple(f"ced_{n}" for n in decode.DAC_LINES)}
    assert codes == [c for c in full_codes if not c.startswith("ced")]


def test_supply_current_over_whole_periods():
    t = np.arange(0, 1000, 0.5) * PS
    clock = _square(t, 100 * PS, 0.0)
    # 30 uA while the clock is high, 10 uA while it is low, drawn from the supply
    current = -np.where(clock > VDD / 2, 30e-6, 10e-6)
    assert timing.supply_current(t, current, clock, VDD, 50 * PS) == pytest.approx(20e-6, rel=0.02)
    assert timing.supply_current(t, 2 * current, clock, VDD, 50 * PS) == pytest.approx(40e-6,
                                                                                       rel=0.02)
    with pytest.raises(measure.MeasurementError):
        timing.supply_current(t, current, np.zeros_like(t), VDD, 0.0)


def test_edge_input_needs_an_edge_slicer():
    with pytest.raises(spice.SimulationError, match="edge slicer"):
        timing.back_end((CASES / "small_slice.sp").read_text(), edge_input=True)


def test_edge_clock_source_lags_the_data_clock_by_the_spacing():
    text = timing._sources(None, [], spacing=35e-12)
    delays = {line.split()[0]: float(line.split()[5]) for line in text.splitlines()
              if "PULSE" in line}
    assert delays["Vpiep"] - delays["Vpidp"] == pytest.approx(35e-12)
    assert delays["Vpien"] == delays["Vpiep"] and delays["Vpidn"] == delays["Vpidp"]
    assert "Rpidp pidps pid_p 50" in text and "Rpien piens pie_n 50" in text


def _pwl_of(text, source):
    line = next(x for x in text.splitlines() if x.startswith(source + " "))
    numbers = [float(x) for x in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_edge_input_holds_each_edge_bit_across_its_sample():
    bits, amplitudes = [1, 0, 1, 1, 0, 0, 1, 0], [0.15] * 8
    edge_bits, edge_amplitudes = [1, 0, 0, 1], [0.02, 0.15, 0.02, 0.15]
    text = timing._arrival_input(bits, amplitudes, 0.4, edge_bits, edge_amplitudes)
    centre = timing.CLOCK_DELAY + timing.CLOCK_EDGE / 2 + timing.INSERTION_GUESS
    for m, (bit, amplitude) in enumerate(zip(edge_bits, edge_amplitudes)):
        sample = centre + (2 * m + 0.5) * timing.UI
        for lag in (-timing.UI / 2, 0.0, timing.UI / 2):
            p = np.interp(sample + lag, *_pwl_of(text, "Vsep"))
            n = np.interp(sample + lag, *_pwl_of(text, "Vsen"))
            assert p - n == pytest.approx((1 if bit else -1) * amplitude)
    data = np.interp(centre + timing.UI, *_pwl_of(text, "Vsp"))
    assert data == pytest.approx(0.4 - 0.075)


def _square(t, period, delay):
    return np.where(((t - delay) % period) < period / 2, VDD, 0.0)


def test_edge_spacing_of_known_clocks():
    t = np.arange(0, 2000, 0.5) * PS
    arrivals = {"time": t, "ck": _square(t, 125 * PS, 20 * PS), "cke": _square(t, 125 * PS, 53 * PS)}
    assert timing.edge_spacing(arrivals, VDD, 100 * PS) == pytest.approx(33 * PS, abs=0.1 * PS)
    arrivals["cke"] = np.zeros_like(t)
    with pytest.raises(measure.MeasurementError):
        timing.edge_spacing(arrivals, VDD, 100 * PS)


def test_spacing_allowance_takes_the_worse_side_of_the_crossing():
    t = np.arange(0, 4000, 0.5) * PS
    arrivals = {"time": t, "ck4o": _square(t, 250 * PS, 0.0),
                "red": _square(t, 250 * PS, 40 * PS)}
    windows = {latch: {"rise": 0.0, "fall": 0.0} for latch in LATCHES}
    setup, hold = timing.stage_margin(arrivals, windows, VDD, 0.0, timing.CROSSING)
    assert setup == pytest.approx(85 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(40 * PS, abs=0.5 * PS)
    moved = timing.spacing_margins(arrivals, windows, VDD, 0.0, 4 * PS)
    assert moved == pytest.approx((81 * PS, 36 * PS), abs=0.5 * PS)


def _words(t, clock_falls, words):
    """Waveforms of each word bit, word n held from 100 ps before clock_falls[n]."""
    waves = []
    for bit in range(words.shape[1]):
        wave = np.zeros_like(t)
        for fall, word in zip(clock_falls, words):
            wave[t >= fall - 100 * PS] = VDD * word[bit]
        waves.append(wave)
    return waves


def _slot_arrivals(first, edge_shift=0, swap=False):
    bits = np.array(timing.prbs7(80))
    edge_bits = np.array(timing.prbs7(60)[7:47])
    t = np.arange(0, 4000) * PS
    period = 500 * PS
    falls = 300 * PS + np.arange(8) * period
    words = np.array([bits[first + 8 * w:first + 8 * w + 8] for w in range(8)])
    edges = np.array([edge_bits[(first + 8 * w) // 2 + edge_shift:][:4] for w in range(8)])
    if swap:
        edges = edges[:, [1, 0, 2, 3]]
    arrivals = {"time": t, "ck2_logic": np.where(((t - 300 * PS) % period) < period / 2, 0.0, VDD)}
    for i, wave in enumerate(_words(t, falls, words)):
        arrivals[f"d{i}"] = wave
    for k, wave in enumerate(_words(t, falls, edges)):
        arrivals[f"e{k}"] = wave
    return arrivals, bits, edge_bits


def test_edge_slots_of_aligned_words():
    arrivals, bits, edge_bits = _slot_arrivals(6)
    assert timing.edge_slots(arrivals, VDD, 0.0, bits, edge_bits) == (0, 0)


@pytest.mark.parametrize("case", [{"edge_shift": 1}, {"edge_shift": -1}, {"swap": True}])
def test_edge_slots_catch_a_word_or_a_slot_out_of_place(case):
    arrivals, bits, edge_bits = _slot_arrivals(6, **case)
    data_errors, edge_errors = timing.edge_slots(arrivals, VDD, 0.0, bits, edge_bits)
    assert data_errors == 0 and edge_errors > 0


def test_edge_slots_count_a_level_between_the_rails():
    arrivals, bits, edge_bits = _slot_arrivals(6)
    arrivals["e2"] = np.full_like(arrivals["time"], VDD / 2)
    assert timing.edge_slots(arrivals, VDD, 0.0, bits, edge_bits)[1] >= 7
    with pytest.raises(measure.MeasurementError):
        timing.edge_slots(arrivals, VDD, 0.0, bits[:8], edge_bits)


# Loop slack

VDD = 0.7
LOOP_T = np.arange(0, 800, 0.25) * PS
EVEN_RISES = [50, 175, 300, 425, 550, 675]
ODD_RISES = [112.5, 237.5, 362.5, 487.5, 612.5, 737.5]


def ramps(steps, start=0.0):
    """A waveform from (centre ps, length ps, new level) ramps, starting at start."""
    times, values = [0.0], [start]
    for centre, length, level in steps:
        times += [(centre - length / 2) * PS, (centre + length / 2) * PS]
        values += [values[-1], level]
    times.append(LOOP_T[-1] + PS)
    values.append(values[-1])
    return np.interp(LOOP_T, times, values)


def pulses(rises, high_for=45):
    return ramps([s for r in rises for s in ((r, 4, VDD), (r + high_for, 4, 0.0))])


def loop_waves(qo_steps=(), qe_steps=(), even_decisions=None, odd_decisions=None):
    """Clocks, slicer outputs and sels of both phases. Each sel step is (centre ps, sel ramp ps,
    selb ramp ps, new sel level as a share of VDD). Every slicer decides 25 ps after its clock
    on pe_p or po_p unless a decisions map {clock ps: (net, delay ps)} says otherwise."""
    waves = {"time": LOOP_T}
    clock = [s for r in EVEN_RISES for s in ((r, 4, VDD), (r + 62.5, 4, 0.0))]
    waves["ck"] = ramps(clock)
    waves["ckb"] = VDD - waves["ck"]
    phases = ((EVEN_RISES, even_decisions or {}, ("pe_p", "pe_n", "me_p", "me_n")),
              (ODD_RISES, odd_decisions or {}, ("po_p", "po_n", "mo_p", "mo_n")))
    for rises, decisions, names in phases:
        fired = {n: [] for n in names}
        for r in rises:
            net, delay = decisions.get(r, (names[0], 25))
            fired[net].append(r + delay)
        for net, times in fired.items():
            waves[net] = pulses(times)
    for sel, selb, steps in (("qo", "qob", qo_steps), ("qe", "qeb", qe_steps)):
        first = 1 - steps[0][3] if steps else 0
        waves[sel] = ramps([(c, up, VDD * level) for c, up, down, level in steps], VDD * first)
        waves[selb] = ramps([(c, down, VDD * (1 - level)) for c, up, down, level in steps],
                            VDD * (1 - first))
    return waves


# qo rises slowly (20 ps ramp, 80 % at 283.5 ps) and qob falls fast, both centred at 277.5 ps
SLOW_QO = [(277.5, 20, 2, 1)]
# qe falls and qeb rises over 10 ps centred at 455 ps, both settled at 458 ps
QE_FALL = [(455, 10, 10, 0)]


def test_loop_slack_of_known_edges():
    waves = loop_waves(SLOW_QO, QE_FALL, even_decisions={300: ("me_n", 12)})
    slack = timing.loop_slack(waves, VDD, 0.0)
    assert slack["even"] == pytest.approx(312 * PS - 283.5 * PS, abs=0.1 * PS)
    assert slack["odd"] == pytest.approx(487.5 * PS + 25 * PS - 458 * PS, abs=0.1 * PS)


def test_loop_slack_is_negative_when_sel_settles_late():
    waves = loop_waves([(320, 20, 2, 1)], QE_FALL, even_decisions={300: ("pe_n", 12)})
    assert timing.loop_slack(waves, VDD, 0.0)["even"] == pytest.approx(-14 * PS, abs=0.1 * PS)


def test_loop_slack_takes_the_first_slicer_to_decide():
    waves = loop_waves(SLOW_QO, QE_FALL, even_decisions={300: ("pe_p", 40)})
    waves["me_p"] = np.maximum(waves["me_p"], ramps([(318, 4, VDD), (360, 4, 0.0)]))
    assert timing.loop_slack(waves, VDD, 0.0)["even"] == pytest.approx(34.5 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_slack_takes_the_worst_evaluation_in_either_order(order):
    delays = [10, 30][::order]
    waves = loop_waves([(277.5, 20, 2, 1), (527.5, 20, 2, 0)], QE_FALL,
                       even_decisions={300: ("pe_p", delays[0]), 550: ("me_p", delays[1])})
    assert timing.loop_slack(waves, VDD, 0.0)["even"] == pytest.approx(26.5 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("late", ["even", "odd"])
def test_loop_figures_take_the_worse_phase(late):
    qo = [(300 if late == "even" else 277.5, 20, 2, 1)]
    qe = [(480 if late == "odd" else 455, 10, 10, 0)]
    figures = timing.loop_figures(loop_waves(qo, qe), VDD, 0.0)
    worst = figures[f"loop_slack_{late}_ps"]
    other = figures["loop_slack_odd_ps" if late == "even" else "loop_slack_even_ps"]
    assert worst < other
    assert figures["loop_slack_ps"] == worst


def test_loop_slack_skips_evaluations_before_start():
    waves = loop_waves(SLOW_QO + [(527.5, 20, 2, 0)], QE_FALL,
                       even_decisions={300: ("pe_p", 5), 550: ("pe_p", 30)})
    assert timing.loop_slack(waves, VDD, 0.0)["even"] == pytest.approx(21.5 * PS, abs=0.1 * PS)
    assert timing.loop_slack(waves, VDD, 400 * PS)["even"] == pytest.approx(46.5 * PS, abs=0.1 * PS)


def test_loop_slack_fails_on_a_missing_net():
    waves = loop_waves(SLOW_QO, QE_FALL)
    del waves["qob"]
    with pytest.raises(measure.MeasurementError, match="qob"):
        timing.loop_slack(waves, VDD, 0.0)


def test_loop_slack_fails_when_no_sel_changes():
    with pytest.raises(measure.MeasurementError, match="even"):
        timing.loop_slack(loop_waves([], QE_FALL), VDD, 0.0)
    with pytest.raises(measure.MeasurementError, match="odd"):
        timing.loop_slack(loop_waves(SLOW_QO, []), VDD, 0.0)


def test_loop_slack_fails_on_garbled_waveforms():
    waves = loop_waves(SLOW_QO, QE_FALL)
    waves["qo"] = waves["qo"].copy()
    waves["qo"][100] = np.nan
    with pytest.raises(measure.MeasurementError):
        timing.loop_slack(waves, VDD, 0.0)

    waves = loop_waves(SLOW_QO, QE_FALL)
    waves["qob"] = waves["qo"]
    with pytest.raises(measure.MeasurementError, match="complementary"):
        timing.loop_slack(waves, VDD, 0.0)

    # sel stops short of its settling level
    waves = loop_waves([(277.5, 20, 2, 0.7)], QE_FALL)
    with pytest.raises(measure.MeasurementError, match="settled"):
        timing.loop_slack(waves, VDD, 0.0)

    waves = loop_waves(SLOW_QO, QE_FALL)
    waves["me_n"] = np.full_like(LOOP_T, VDD)
    with pytest.raises(measure.MeasurementError, match="high at its clock edge"):
        timing.loop_slack(waves, VDD, 0.0)

    waves = loop_waves(SLOW_QO, QE_FALL)
    waves["po_p"] = np.zeros_like(LOOP_T)
    with pytest.raises(measure.MeasurementError, match="no slicer decided"):
        timing.loop_slack(waves, VDD, 0.0)


# Command line

@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)


def test_timing_main_fails_on_a_failed_measurement(outside_signoff, monkeypatch, tmp_path,
                                                   capsys):
    def run(corner, cells, folder, spacing):
        raise measure.MeasurementError("ck2 did not settle")

    monkeypatch.setattr(timing, "run", run)
    assert timing.main(["--folder", str(tmp_path)]) == 1
    assert "timing failed: ck2 did not settle" in capsys.readouterr().err
