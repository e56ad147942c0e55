import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.ndimage import gaussian_filter1d

from moori import lane, measure
from moori.prbs import prbs7

UI = lane.UI
CASES = Path(__file__).parent / "cases" / "lane"


def test_split_cells_writes_each_subcircuit(tmp_path):
    text = ".subckt a x y\nR1 x y 1\n.ends a\n* between\n.SUBCKT b p q\nC1 p q 1f\n.ends\n"
    folder = lane.split_cells(text, tmp_path)
    assert (folder / "a.sp").read_text().startswith(".subckt a x y")
    assert "C1 p q 1f" in (folder / "b.sp").read_text()
    assert "between" not in (folder / "a.sp").read_text()


# Trimmed slices for the block runs

def test_trimmed_slice_keeps_the_named_cells_and_their_loads():
    text = (CASES / "small_slice.sp").read_text()
    netlist, ports = lane.trimmed_slice(text, ("amp", "slicer", "offset_dac"), "front")
    assert ports == ["inp", "inn", "clk", "code0", "vdd", "vss"]
    assert netlist.startswith(".subckt front inp inn clk code0 vdd vss dvt=0\n")
    assert "Xlatch a b clk c vdd vss slicer dvt_p={dvt}" in netlist
    assert "Xback" not in netlist and "Cw_q" not in netlist
    assert "Cw_a a vss" in netlist and "Cw_c c vss" in netlist and "Rlink a c 1k" in netlist
    assert netlist.rstrip().endswith(".ends front")


def test_trimmed_slice_drops_loads_on_nets_it_left():
    text = (CASES / "small_slice.sp").read_text()
    netlist, ports = lane.trimmed_slice(text, ("amp", "offset_dac"), "front")
    assert "clk" not in ports and "Cw_c" not in netlist and "Rlink" not in netlist
    assert "Cw_a a vss" in netlist


def test_trimmed_slice_refuses_a_missing_cell_or_a_garbled_slice():
    text = (CASES / "small_slice.sp").read_text()
    with pytest.raises(lane.spice.SimulationError, match="retimer"):
        lane.trimmed_slice(text, ("amp", "retimer"), "front")
    with pytest.raises(lane.spice.SimulationError, match="subckt"):
        lane.trimmed_slice(text.replace(".ends", ""), ("amp",), "front")
    with pytest.raises(lane.spice.SimulationError, match="Nstray"):
        lane.trimmed_slice(text.replace("Rlink", "Nstray a c vss vss nmos_rvt\nRlink"),
                           ("amp",), "front")


def test_trimmed_slice_ties_the_named_nets_to_ground():
    text = (CASES / "small_slice.sp").read_text()
    netlist, ports = lane.trimmed_slice(text, ("amp", "slicer"), "front", ("c",))
    assert "Xlatch a b clk vss vdd vss slicer dvt_p={dvt}" in netlist
    assert "Cw_c" not in netlist and "Rlink a c" not in netlist
    with pytest.raises(lane.spice.SimulationError, match="clk"):
        lane.trimmed_slice(text, ("amp", "slicer"), "front", ("clk",))


def test_pulse_slice_keeps_every_slicer_in_reset(tmp_path):
    path, ports = lane.block_slice(tmp_path, lane.PULSE_CELLS, "front", lane.PULSE_GROUNDED)
    assert ports == ["padp", "padn", "iref", "cal_short", "vdd", "vss"]
    instances = [line.split() for line in path.read_text().splitlines() if line.startswith("X")]
    slicers = [words for words in instances if [w for w in words if "=" not in w][-1] == "slicer"]
    assert len(slicers) == 5
    assert all(words[3] == "vss" for words in slicers)       # each slicer's clock pin
    assert "phase_interpolator" not in path.read_text()


def test_trimmed_instance_follows_the_ports():
    codes = {s: 0 for s in lane.DAC_SLICERS}
    draw = {s: (0.0, 0.0) for s in lane.DAC_SLICERS}
    text = lane._slice_instance(codes, draw, 0, ["padp", "padn", "cpe_p0", "vdd", "vss"], "front")
    assert "\nXrx padp padn cpe_p0 vsupply 0 front dvt_pe_p=0.0" in text
    assert "Vcpe_p0 cpe_p0 0 {0}" in text and "Vds0" not in text and "Vcme_p0" not in text


def test_saved_vectors_cover_every_written_vector():
    saved = lane.saved_vectors(["v(padp,padn)", "v(xrx.sp, xrx.sn)", "v(ck2)", "v(padp)", "idd"])
    assert saved == ["v(padp)", "v(padn)", "v(xrx.sp)", "v(xrx.sn)", "v(ck2)"]
    control = lane._control(1e-9, ["v(a,b)", "idd"], "let idd = -i(vdd)\n", ["i(vdd)"])
    assert ".save v(a) v(b) i(vdd)\n" in control


def test_a_step_ceiling_writes_the_simulators_own_points():
    plain = lane._control(1e-9, ["v(a)"])
    assert ".tran 1p 1.00070e-09 uic\n" in plain and "option interp\n" in plain
    ceiling = lane._control(1e-9, ["v(a)"], ceiling=2e-12)
    assert ".tran 1p 1.00070e-09 0 2e-12 uic\n" in ceiling and "interp" not in ceiling
    deck = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, {s: 0 for s in lane.DAC_SLICERS},
                          {s: (0, 0) for s in lane.DAC_SLICERS}, np.array([1, 0]), 100e-12, 0)
    assert f" 0 {lane.LANE_CEILING:.3g} uic\n" in deck and "interp" not in deck


# Lane figures from synthetic waveforms

def _prbs9(count):
    bits = [1] * 9
    while len(bits) < count:
        bits.append(bits[-9] ^ bits[-5])
    return np.array(bits[:count], dtype=np.int8)


T0, DELAY, LATENCY, VDD = 100e-12, 1.6e-9 - lane.BULK_DELAY, 10.3, 0.7
CAPTURE_UI = 2                            # from the demux's launch to the logic's capture
OFFSET = DELAY + 40e-12 + UI / 2          # bit centres at the slicer input


def _clock(t, rises, duty, edge=12e-12):
    """Slicer clock with linear edges centred on rises, high for duty of its 2 UI period."""
    points = []
    for rise in rises:
        fall = rise + duty * 2 * UI
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def _lane_waves(bits, shift=0, launch_delay=25e-12, duty=0.5, parity=0, edge_late=0.0,
                late_votes=False, clock_early=0.0):
    """Pad and slicer input of a smoothed NRZ, and words captured LATENCY UI after their first
    bit crosses the pad, each carrying sent bits from `shift` later. ck rises at the centres
    of the bits of the given parity and ckb where ck falls. cke rises edge_late after the
    input's crossing from each ck bit to the next, and e[k] holds the earlier bit of its pair
    (the later one with late_votes)."""
    step = 0.5e-12
    t = np.arange(0, T0 + len(bits) * UI + 1e-12, step)

    def sent(late):
        return gaussian_filter1d(measure.nrz_levels(t - late, bits, T0, UI, lane.TX_EDGE),
                                 12e-12 / step)

    wave = {"time": t, "pad": 0.1 * sent(DELAY), "slicer_in": 0.1 * sent(DELAY + 40e-12)}
    first = np.arange(2 + parity, len(bits) - 8, 8)
    captures = T0 + DELAY + (first + LATENCY) * UI
    edges = captures - CAPTURE_UI * UI
    wave["ck2"] = np.zeros_like(t)
    wave["ck2_logic"] = np.zeros_like(t)
    for edge, capture in zip(edges, captures):
        wave["ck2"][(t >= edge) & (t < edge + 4 * UI)] = VDD
        wave["ck2_logic"][(t >= capture - 4 * UI) & (t < capture)] = VDD
    for i in range(8):
        d = np.zeros_like(t)
        for n, edge in zip(first, edges):
            d[t >= edge + launch_delay] = VDD * bits[min(n + i + shift, len(bits) - 1)]
        wave[f"d{i}"] = d
    for k in range(4):
        e = np.zeros_like(t)
        for n, edge in zip(first, edges):
            e[t >= edge + launch_delay] = VDD * bits[min(n + 2 * k + late_votes + shift,
                                                         len(bits) - 1)]
        wave[f"e{k}"] = e
    wave["idd"] = np.full_like(t, 5e-3)
    rises = T0 + OFFSET + parity * UI + 2 * UI * np.arange(-1, len(bits) // 2 + 1)
    wave["ck"] = _clock(t, rises - clock_early, duty)
    wave["ckb"] = _clock(t, rises - clock_early + duty * 2 * UI, 1 - duty)
    # the smoothed NRZ crosses zero 10 ps after each bit boundary
    wave["cke"] = _clock(t, rises + UI / 2 + 10e-12 + edge_late, 0.5)
    return wave


def _figures(wave, bits, thresholds=None, parity=0):
    thresholds = thresholds or {s: 0.0 for s in lane.SLICERS}
    return lane.measure_lane(wave, bits, T0, OFFSET, thresholds, VDD, parity)[0]


@pytest.mark.parametrize("pattern", ["prbs9", "rotated prbs7"])
def test_lane_latency_of_any_pattern(pattern):
    bits = _prbs9(lane.LANE_UI) if pattern == "prbs9" else np.roll(prbs7(lane.LANE_UI), 50)
    figures = _figures(_lane_waves(bits), bits)
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] >= 127
    assert figures["latency_ui"] == pytest.approx(LATENCY, abs=0.02)
    assert figures["launch_latency_ui"] == pytest.approx(LATENCY - CAPTURE_UI, abs=0.02)
    assert figures["pad_delay_ui"] == pytest.approx(DELAY / UI, abs=0.01)
    # d from the rise of the logic's clock, 4 UI before its capture
    assert figures["ck2_to_d_min_ps"] == pytest.approx(2 * UI * 1e12 + 25, abs=1)
    assert figures["ck2_to_d_max_ps"] == pytest.approx(2 * UI * 1e12 + 25, abs=1)
    assert figures["eye_height_mv"] == pytest.approx(195, abs=5)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.7 * 5e-3 / 16e9 * 1e12, rel=1e-3)


def test_lane_refuses_wrong_reference():
    bits = _prbs9(lane.LANE_UI)
    with pytest.raises(lane.measure.MeasurementError):
        _figures(_lane_waves(bits), prbs7(lane.LANE_UI))


@pytest.mark.parametrize("shift", [1, 8])
def test_lane_shifted_words_are_errors_not_latency(shift):
    bits = prbs7(lane.LANE_UI)
    figures = _figures(_lane_waves(bits, shift), bits)
    assert figures["prbs_errors"] > 20


def test_lane_eye_width_uses_the_thresholds():
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits)
    centred = _figures(wave, bits)["eye_width_ui"]
    off = _figures(wave, bits, {"pe": 0.05, "me": 0.05, "po": 0.0, "mo": 0.0})["eye_width_ui"]
    assert 0.6 < centred <= 1.0
    assert off < centred - 0.1


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_lane_reads_odd_bits_at_ckb(duty):
    # The smoothed NRZ crosses zero 10 ps after each boundary, so the width ends early at that
    # crossing and late at the half UI that the search reaches. Odd instants 6.25 ps (0.1 UI)
    # early or late move only the odd width, by 0.1 UI.
    bits = prbs7(lane.LANE_UI)
    centred = _figures(_lane_waves(bits), bits)
    figures = _figures(_lane_waves(bits, duty=duty), bits)
    assert centred["ckb_skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["ckb_skew_ps"] == pytest.approx((duty - 0.5) * 125, abs=0.01)
    assert centred["eye_width_odd_ui"] == pytest.approx(centred["eye_width_even_ui"], abs=0.01)
    assert figures["eye_width_even_ui"] == pytest.approx(centred["eye_width_even_ui"], abs=0.01)
    assert figures["eye_width_odd_ui"] == pytest.approx(
        centred["eye_width_odd_ui"] + 2 * (duty - 0.5), abs=0.02)
    assert figures["eye_width_ui"] == min(figures["eye_width_even_ui"],
                                          figures["eye_width_odd_ui"])
    assert figures["eye_height_mv"] == min(figures["eye_height_even_mv"],
                                           figures["eye_height_odd_mv"])


def test_lane_refuses_a_stopped_or_garbled_clock():
    bits = prbs7(lane.LANE_UI)
    for name in ("ck", "ckb"):
        wave = _lane_waves(bits)
        wave[name] = np.zeros_like(wave[name])
        with pytest.raises(measure.MeasurementError):
            _figures(wave, bits)
        wave = _lane_waves(bits)
        wave[name][len(wave[name]) // 2] = np.nan
        with pytest.raises(measure.MeasurementError):
            _figures(wave, bits)


@pytest.mark.parametrize("parity", [0, 1])
@pytest.mark.parametrize("edge_late", [-6e-12, 0.0, 9e-12])
def test_lane_crossing_offset_against_the_edge_clock(parity, edge_late):
    bits = prbs7(lane.LANE_UI)
    figures = _figures(_lane_waves(bits, parity=parity, edge_late=edge_late), bits,
                       parity=parity)
    assert figures["prbs_errors"] == 0
    assert figures["latency_ui"] == pytest.approx(LATENCY, abs=0.02)
    assert figures["crossing_offset_ps"] == pytest.approx(-edge_late * 1e12, abs=0.1)
    assert figures["crossing_offset_abs_ps"] == pytest.approx(abs(edge_late) * 1e12, abs=0.1)
    assert figures["crossing_count"] > 30


@pytest.mark.parametrize("aperture_ps", [8.0, 15.0])
def test_lane_reads_the_eye_an_aperture_after_the_clock(aperture_ps):
    # ck rises an aperture before the bit centres. Read at ck alone, the width loses the
    # aperture, because the search stops half a UI late. The crossings keep their place
    # against cke.
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits, clock_early=aperture_ps * 1e-12)
    thresholds = {s: 0.0 for s in lane.SLICERS}
    centred = _figures(_lane_waves(bits), bits)
    figures, result = lane.measure_lane(wave, bits, T0, OFFSET, thresholds, VDD, 0,
                                        aperture_ps * 1e-12)
    at_clock = lane.measure_lane(wave, bits, T0, OFFSET - aperture_ps * 1e-12, thresholds,
                                 VDD, 0)[0]
    assert figures["prbs_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(centred["eye_height_mv"], abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(centred["eye_width_ui"], abs=0.005)
    assert at_clock["eye_width_ui"] == pytest.approx(
        centred["eye_width_ui"] - aperture_ps * 1e-12 / UI, abs=0.005)
    assert figures["crossing_offset_ps"] == pytest.approx(centred["crossing_offset_ps"],
                                                          abs=0.1)
    assert figures["ckb_skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert np.all(np.abs((result["cursor"] - T0 - OFFSET + UI / 2) % UI - UI / 2) < 0.3e-12)


def test_lane_refuses_the_wrong_parity():
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits, parity=1)
    with pytest.raises(measure.MeasurementError):
        _figures(wave, bits, parity=0)


@pytest.mark.parametrize("late_votes", [False, True])
def test_lane_edge_samples_are_votes(late_votes):
    bits = prbs7(lane.LANE_UI)
    figures = _figures(_lane_waves(bits, late_votes=late_votes), bits)
    assert figures["edge_errors"] == 0
    assert figures["edge_transitions"] > 30
    assert figures["edge_late_share"] == (1.0 if late_votes else 0.0)


def test_lane_counts_edge_samples_of_the_wrong_word():
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits)
    shifted = _lane_waves(bits, shift=8)
    for k in range(4):
        wave[f"e{k}"] = shifted[f"e{k}"]
    assert _figures(wave, bits)["edge_errors"] > 10


def test_lane_refuses_a_missing_edge_clock():
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits)
    wave["cke"] = np.zeros_like(wave["cke"])
    with pytest.raises(measure.MeasurementError, match="edge clock"):
        _figures(wave, bits)


def _table(first_ps=20.0, step_ps=125 / 64):
    data = [first_ps + step_ps * c for c in range(64)]
    return {"data_ps": data, "edge_ps": [v + 31.25 for v in data]}


def test_nearest_code_takes_the_ck_edge_nearest_the_best_instant():
    # ck rises CLOCK_PHASE + 20 ps + c steps after a bit leaves, whole UIs aside
    step = 125e-12 / 64
    best = lane.CLOCK_PHASE + 20e-12 + 26 * UI + 10 * step
    assert lane.nearest_code(_table(), best) == 10
    assert lane.nearest_code(_table(), best + 0.4 * step) == 10
    assert lane.nearest_code(_table(), best + 0.6 * step) == 11
    # half a period later fits code 42 as well, and the one near the lock code is taken
    assert lane.nearest_code(_table(), best + UI) == 10
    assert lane.nearest_code(_table(), best, near=40) == 42
    assert lane.nearest_code(_table(), best - 11 * step, near=60) == 63
    assert lane.nearest_code(_table(), best - 11 * step, near=20) == 31


@pytest.mark.parametrize("ui_later, parity", [(26, 0), (27, 1), (-3, 1)])
def test_sampling_instant_and_parity(ui_later, parity):
    table = _table()
    raw = lane.CLOCK_PHASE + (20 + 10 * 125 / 64) * 1e-12
    instant, found = lane.sampling_instant(table, 10, raw + ui_later * UI + 5e-12)
    assert instant == pytest.approx(raw + ui_later * UI, abs=1e-16)
    assert found == parity
    with pytest.raises(lane.model.ModelError):
        lane.sampling_instant({"data_ps": [0.0] * 63}, 10, raw)
    with pytest.raises(lane.model.ModelError):
        lane.sampling_instant(table, 64, raw)


def test_lock_code_rounds_the_mean_and_wraps():
    assert lane.lock_code({"pi_code_mean": 63.6}) == 0
    assert lane.lock_code({"pi_code_mean": 12.4}) == 12
    assert lane.lock_code({"pi_code_mean": 12.6}) == 13
    for trained in ({"pi_code_mean": None}, {}):
        with pytest.raises(lane.model.ModelError, match="lock"):
            lane.lock_code(trained)


def test_phase_lines_follow_the_decode():
    lines = lane.phase_lines("d", 20)        # Q slot inverted I, 12 units on Q
    assert lines["ds0"] == 1 and lines["ds1"] == 0
    assert [lines[f"dt{k}"] for k in range(1, 17)] == [1] * 12 + [0] * 4
    assert lines["ds0b"] == 0 and lines["ds1b"] == 1 and lines["dt12b"] == 0 and lines["dt13b"] == 1
    lines = lane.phase_lines("e", 36)        # inverted I and inverted Q, 4 units on Q
    assert lines["es0"] == 1 and lines["es1"] == 1
    assert [lines[f"et{k}"] for k in range(1, 17)] == [1] * 4 + [0] * 12
    assert list(lines) == [f"e{name}" for name in lane.decode.PHASE_LINES]


def test_dac_lines_enable_one_side_by_the_sign():
    lines = lane.dac_lines("me", -18)        # 16 + 2 on the dacp side
    assert [lines[f"cme_p{k}"] for k in range(7)] == [0, 1, 0, 0, 1, 0, 0]
    assert not any(lines[f"cme_n{k}"] for k in range(6))
    lines = lane.dac_lines("po", 21)         # 16 + 4 + 1 on the dacn side
    assert [lines[f"cpo_n{k}"] for k in range(6)] == [1, 0, 1, 0, 1, 0]
    assert not any(lines[f"cpo_p{k}"] for k in range(7))


def test_model_error_is_a_share_of_the_transistors():
    assert lane.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert lane.eye_error_pct(50.0, 100.0) == pytest.approx(50.0)
    with pytest.raises(measure.MeasurementError):
        lane.eye_error_pct(100.0, 0.0)


# Model and lane benches with their simulations replaced

TAPS_MV = {0: 130.0, 1: 10.0, 2: 4.0, 3: -2.0}
PHASE = 1.67e-9


# The table puts ck CLOCK_PHASE + 20 ps + c steps after a bit leaves, so code 24 samples
# at 1669.4 ps, 25 UI after the bit's launch plus 106.9 ps, and the bits it samples are odd
LOCK_MEAN = 24.3
OFFSETS_MV = {"pe": 4.0, "ed": 3.0}
LOCK_PHASE = lane.CLOCK_PHASE + (20 + 24 * 125 / 64) * 1e-12 + 25 * UI


LOCK_TRACE = [23, 24, 25, 25, 24, 23] * 12


def _fake_runs(monkeypatch, trained_codes=None, failures=0, errors_mv={}, mean=LOCK_MEAN,
               apertures_ps=(0.0, 0.0), held_early_ps=0.0):
    def pulse(corner, cells, channel, vcm, folder):
        t = np.arange(-0.5e-9, 3e-9, 0.5e-12)
        k = np.arange(-3, 30)
        points = np.array([TAPS_MV.get(int(i), 0.0) for i in k]) * 1e-3
        return t, np.interp(t, PHASE + k * UI, points, left=0.0, right=0.0)

    def offsets(header, folder, draw, circuits, workers=4):
        assert set(draw) == set(lane.SLICERS)
        return {s: {"offset_mv": 4.0 if s == "pe" else -2.0, "step_mv": 2.0} for s in draw}

    def edge_offset(corner, cells_folder, folder, level=None):
        return OFFSETS_MV["ed"]

    def apertures(corner, cells, folder, params, common_mode):
        codes = lane.aperture_codes(params)
        return {role: {"aperture_s": value * 1e-12, "spread_s": 0.2e-12, "slope": 6.6e9,
                       "rounds": 3, "runs": 3, "code": codes[name], "slicer": name}
                for role, name, value in zip(("edge", "data"), ("ed", "pe"), apertures_ps)}

    def train(params, folder, seed=1, clock_phase_s=None, phase_s=None, delays=None, **_):
        if phase_s is None:
            assert clock_phase_s == lane.CLOCK_PHASE
            assert delays == lane.rtl_sim.analog_delays("tt")
            shift = -held_early_ps if Path(folder).name == "train_held" else 0.0
            assert params.interpolator["data_ps"][0] == pytest.approx(20.0 + shift)
            assert params.interpolator["edge_ps"][0] == pytest.approx(51.25 + shift)
            assert params.aperture_edge_s == apertures_ps[0] * 1e-12
            assert params.aperture_data_s == apertures_ps[1] * 1e-12
        else:
            assert clock_phase_s is None and phase_s == pytest.approx(PHASE, abs=1e-12)
            assert params.aperture_edge_s == 0 and params.aperture_data_s == 0
        codes = trained_codes or lane.model.ideal_codes(params, PHASE)
        return {"codes": codes, "training_failures": failures, "code_ed": -2,
                "pi_code_mean": None if phase_s is not None else mean,
                "pi_code_trace": [40] * 5 + LOCK_TRACE, "pi_done_word": 5}

    def held(corner, cells, folder, code):
        table = _table()
        return tuple(((table[key][(code + skip) % 64] - held_early_ps) % 125) * 1e-12
                     for key, skip in (("data_ps", 0), ("edge_ps", 16)))

    def interpolators(corner, cells, folder):
        return _table(), {"interp_largest_step_ps": 2.5, "interp_spacing_error_ps": 0.3}

    def bisected(corner, cells, folder, codes, expected_mv, dac_workers=None):
        return {s: OFFSETS_MV.get(s, -2.0) + 2.0 * codes[s] + errors_mv.get(s, 0.0)
                for s in lane.DAC_SLICERS}

    monkeypatch.setattr(lane, "pulse_response", pulse)
    monkeypatch.setattr(lane.interpolator, "measure_interpolators", interpolators)
    monkeypatch.setattr(lane.interpolator, "measure_held", held)
    monkeypatch.setattr(lane.dacstep, "slicer_offsets", offsets)
    monkeypatch.setattr(lane, "edge_offset", edge_offset)
    monkeypatch.setattr(lane.rtl_sim, "train", train)
    monkeypatch.setattr(lane, "transistor_thresholds", bisected)
    monkeypatch.setattr(lane, "slicer_apertures", apertures)


class _Corner:
    name, header, vdd = "tt", "* tt\n", 0.7


def test_model_bench_figures(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)
    figures, trained = lane.run_model(_Corner(), "", tmp_path)
    assert figures["training_failures"] == 0
    assert figures["pi_code"] == 24 and figures["pi_code_mean"] == LOCK_MEAN
    assert trained["parity"] == 1
    assert figures["sampling_phase_ps"] == pytest.approx(LOCK_PHASE * 1e12, abs=1e-6)
    assert figures["clock_table_ps"] == pytest.approx(20 + 24 * 125 / 64)
    assert figures["edge_table_ps"] == pytest.approx(20 + 40 * 125 / 64 + 31.25)
    # pe after a 1 sees 130 + 10 +- 6 mV, centred at 140 mV: (140 - 4) / 2 = 68, cut at 63
    assert figures["code_pe"] <= 63 and figures["code_me"] < 0 and figures["code_ed"] == -2
    assert figures["step_mo_mv"] == 2.0 and figures["offset_pe_mv"] == 4.0
    assert figures["offset_ed_mv"] == 3.0 and figures["step_ed_mv"] == 2.0
    # PRBS7 reaches the worst pattern of three taps: 2 * (130 - 6)
    assert figures["model_eye_height_mv"] == pytest.approx(248.0, abs=0.5)
    assert figures["ber_log10"] < -15
    assert lane.model.read_pulse(tmp_path / "pulse.txt")[0][0] == pytest.approx(-0.5e-9)


def test_lane_prints_the_interpolator_figures_of_its_phase_table(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)
    figures, _ = lane.run_model(_Corner(), "", tmp_path)
    assert figures["interp_largest_step_ps"] == 2.5 and figures["interp_spacing_error_ps"] == 0.3
    assert {"pulse_cpu_s", "table_cpu_s", "dac_cpu_s", "training_cpu_s"} <= set(figures)


def test_frozen_model_bench_trains_at_the_best_phase_without_a_table(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)

    def no_table(*args):
        raise AssertionError("the frozen model bench ran the phase table")

    monkeypatch.setattr(lane.interpolator, "measure_interpolators", no_table)
    figures, trained = lane.run_model(_Corner(), "", tmp_path, frozen=True)
    assert figures["training_failures"] == 0
    assert figures["sampling_phase_ps"] == pytest.approx(PHASE * 1e12, abs=1e-3)
    assert figures["model_eye_height_mv"] == pytest.approx(248.0, abs=0.5)
    assert "pi_code" not in figures and "table_cpu_s" not in figures
    assert "interp_largest_step_ps" not in figures
    assert trained["pi_code"] is None


def test_frozen_model_bench_passes_training_failures_on(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, {"pe": 0, "me": 0, "po": 0, "mo": 0}, failures=3)
    figures, _ = lane.run_model(_Corner(), "", tmp_path, frozen=True)
    assert figures["training_failures"] == 3
    assert [figures[f"code_{s}"] for s in lane.SLICERS] == [0, 0, 0, 0]


def test_model_bench_samples_an_aperture_after_ck(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, apertures_ps=(9.0, 7.0))
    figures, trained = lane.run_model(_Corner(), "", tmp_path)
    assert figures["pi_code"] == 24
    assert figures["sampling_phase_ps"] == pytest.approx(LOCK_PHASE * 1e12 + 7.0, abs=1e-6)
    assert trained["phase"] == pytest.approx(LOCK_PHASE + 7e-12, abs=1e-18)
    assert figures["clock_table_ps"] == pytest.approx(20 + 24 * 125 / 64)
    assert figures["aperture_edge_ps"] == pytest.approx(9.0)
    assert figures["aperture_data_ps"] == pytest.approx(7.0)
    assert figures["aperture_edge_code"] == -2   # 3 mV of offset over a 2 mV step
    assert "aperture_cpu_s" in figures


@pytest.mark.parametrize("edge_mv, trim", [(5.3, -3), (-5.3, 3), (0.9, 0)])
def test_aperture_codes_are_the_trim_and_the_code_at_the_lock_instant(edge_mv, trim):
    t = np.arange(-0.5e-9, 3e-9, 0.5e-12)
    k = np.arange(-3, 30)
    points = np.array([TAPS_MV.get(int(i), 0.0) for i in k]) * 1e-3
    params = lane.model.ModelParams(
        pulse_t=t, pulse_v=np.interp(t, PHASE + k * UI, points, left=0.0, right=0.0),
        offset_mv={"pe": 4.0, "me": -2.0, "po": -2.0, "mo": -2.0, "ed": edge_mv},
        step_mv={s: 2.0 for s in lane.DAC_SLICERS}, clock_delay_s=20e-12,
        interpolator=_table())
    codes = lane.aperture_codes(params)
    instant = lane.model.expected_lock_code(params, lane.CLOCK_PHASE)["data_phase_s"][0]
    assert codes["ed"] == trim
    assert codes["pe"] == lane.model.ideal_codes(params, instant)["pe"]
    assert set(codes) == {"ed", "pe"}


def test_frozen_model_bench_runs_without_apertures(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)

    def refuse(*args):
        raise AssertionError("the model bench ran the aperture runs")
    monkeypatch.setattr(lane, "slicer_apertures", refuse)
    figures, _ = lane.run_model(_Corner(), "", tmp_path, frozen=True)
    assert "aperture_edge_ps" not in figures and "aperture_cpu_s" not in figures


def test_model_bench_wraps_the_mean_code(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, mean=63.7)
    figures, _ = lane.run_model(_Corner(), "", tmp_path)
    assert figures["pi_code"] == 0
    assert figures["edge_table_ps"] == pytest.approx(20 + 16 * 125 / 64 + 31.25)


def test_model_bench_without_a_lock_prints_training_and_no_code(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, mean=None)
    figures, trained = lane.run_model(_Corner(), "", tmp_path)
    assert "training_failures" in figures
    assert "pi_code" not in figures
    assert trained["pi_code"] is None


def test_lane_without_a_lock_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "run_model", lambda *args: ({"training_failures": 5},
                                                          {"pi_code": None}))
    with pytest.raises(lane.model.ModelError, match="lock"):
        lane.run_lane(_Corner(), "", tmp_path)


def test_model_bench_passes_training_failures_on(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, {"pe": 0, "me": 0, "po": 0, "mo": 0}, failures=2)
    figures, _ = lane.run_model(_Corner(), "", tmp_path)
    assert figures["training_failures"] == 2
    assert [figures[f"code_{s}"] for s in lane.SLICERS] == [0, 0, 0, 0]


@pytest.mark.parametrize("bench", ["lane", "model"])
def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, bench):
    def fails(*args):
        raise lane.spice.SimulationError("the run stopped early")

    monkeypatch.setattr(lane, "pulse_response", fails)
    monkeypatch.setattr(lane, "cells_netlist", lambda standins: "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lane.main(["--corner", "tt"], bench=bench) == 1


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "missing.txt"])
def test_lane_refuses_a_bad_waveform_file(monkeypatch, tmp_path, name):
    _fake_runs(monkeypatch)

    def run(deck, folder, name_of_run):
        folder.mkdir(parents=True, exist_ok=True)
        case = CASES / name
        if case.is_file():
            shutil.copy(case, folder / "wave.txt")
        return {}, ""

    monkeypatch.setattr(lane.spice, "run", run)
    with pytest.raises(lane.spice.SimulationError):
        lane.run_lane(_Corner(), "", tmp_path)


def test_stress_reaches_the_lane_deck():
    bits = np.array([1, 0, 1, 1])
    codes = {s: 0 for s in lane.DAC_SLICERS}
    draw = {s: (0.0, 0.0) for s in lane.DAC_SLICERS}
    nominal = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, codes, draw, bits, 100e-12, 20)
    assert "Vdd vsupply 0 {vdd}" in nominal and ".param vcm=0.45" in nominal
    assert f"{50.5e-12:.4e} {125e-12:.4e}" in nominal
    stress = lane.Stress(common_mode_v=0.5, ripple_vpp=0.02, duty=0.45)
    deck = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, codes, draw, bits, 100e-12, 20,
                          stress)
    assert "Vdd vsupply 0 SIN({vdd} 0.01 5e+08)" in deck and ".param vcm=0.5" in deck
    assert f"{44.25e-12:.4e} {125e-12:.4e}" in deck
    wide = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, codes, draw, bits, 100e-12, 20,
                          lane.Stress(duty=0.55))
    assert f"{56.75e-12:.4e} {125e-12:.4e}" in wide


def test_lane_deck_clocks_lines_and_edge_path():
    bits = np.array([1, 0, 1, 1])
    codes = {"pe": 20, "me": -18, "po": 21, "mo": -17, "ed": -3}
    draw = {s: (0.001 * n, -0.001 * n) for n, s in enumerate(lane.DAC_SLICERS)}
    deck = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, codes, draw, bits, 100e-12, 20)
    # cki from 5 ps, ckq a quarter period later, each side behind 50 ohm
    assert "Vckip ckips 0 PULSE(0 {vdd} 5.0000e-12 " in deck
    assert "Vckin ckins 0 PULSE({vdd} 0 5.0000e-12 " in deck
    assert "Vckqp ckqps 0 PULSE(0 {vdd} 3.6250e-11 " in deck
    assert "Vckqn ckqns 0 PULSE({vdd} 0 3.6250e-11 " in deck
    for name in ("ckip", "ckin", "ckqp", "ckqn"):
        assert f"R{name} {name}s {name} 50\n" in deck
    # data code 20 and edge code 36
    assert "Vds0 ds0 0 {vdd}\nVds0b ds0b 0 {0}\nVds1 ds1 0 {0}\nVds1b ds1b 0 {vdd}\n" in deck
    assert "Vdt12 dt12 0 {vdd}\nVdt13 dt13 0 {0}\n" in deck
    assert "Ves0 es0 0 {vdd}\nVes0b es0b 0 {0}\nVes1 es1 0 {vdd}\n" in deck
    assert "Vet4 et4 0 {vdd}\nVet5 et5 0 {0}\n" in deck
    assert "Vdt12b dt12b 0 {0}\nVdt13b dt13b 0 {vdd}\n" in deck
    # -3 enables 2 + 1 on the dacp side of the edge DAC
    assert [f"Vced_p{k} ced_p{k} 0 {{{level}}}" in deck
            for k, level in enumerate(["vdd", "vdd", "0", "0", "0", "0", "0"])] == [True] * 7
    assert all(f"Vced_n{k} ced_n{k} 0 {{0}}" in deck for k in range(6))
    instance = next(line for line in deck.splitlines() if line.startswith("Xrx "))
    ports = instance.split()[1:-11]
    assert ports[:13] == ["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "iref", "rstb",
                          "cal_short", "ds0", "ds0b", "ds1", "ds1b"]
    assert ports[45:49] == ["es0", "es0b", "es1", "es1b"]
    assert ports[81:84] == ["cpe_p0", "cpe_p1", "cpe_p2"] and ports[88:90] == ["cpe_n0", "cpe_n1"]
    assert ports[133:] == ["ced_p0", "ced_p1", "ced_p2", "ced_p3", "ced_p4", "ced_p5", "ced_p6",
                           "ced_n0", "ced_n1", "ced_n2", "ced_n3", "ced_n4", "ced_n5",
                           "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "e0", "e1", "e2", "e3",
                           "ck2_logic", "vsupply", "0"]
    assert instance.endswith("dvt_ed_p=0.004 dvt_ed_n=-0.004")
    assert "v(xrx.cke)" in deck and "v(e3)" in deck


def test_phase_shift_moves_the_clock_and_the_comparison(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)
    seen = {}

    def deck(corner, cells, channel, source_delay, codes, draw, bits, t0, data_code, stress,
             plan):
        seen.update(delay=source_delay, code=data_code, ed=codes["ed"], draw=set(draw),
                    plan=plan)
        return ""

    def measure_lane(wave, bits, t0, offset, thresholds, vdd, parity, aperture_s=0.0,
                     plan=None):
        seen.update(offset=offset, parity=parity, aperture=aperture_s)
        return {"eye_height_mv": 100.0, "crossing_offset_ps": 9.0}, {}

    monkeypatch.setattr(lane, "lane_deck", deck)
    monkeypatch.setattr(lane, "measure_lane", measure_lane)
    monkeypatch.setattr(lane.spice, "run", lambda *args: ({}, ""))
    monkeypatch.setattr(lane.spice, "read_wrdata", lambda *args, **kw: {})
    lane.run_lane(_Corner(), "", tmp_path)
    base = dict(seen)
    assert base["delay"] == pytest.approx((100e-12 + lane.CLOCK_PHASE) % (2 * UI), abs=1e-16)
    assert base["offset"] == pytest.approx(LOCK_PHASE, abs=1e-16)
    assert base["parity"] == 1 and base["code"] == 24 and base["ed"] == -2
    assert base["draw"] == set(lane.DAC_SLICERS)
    lane.run_lane(_Corner(), "", tmp_path, lane.Stress(phase_shift_s=10e-12))
    assert seen["offset"] - base["offset"] == pytest.approx(10e-12)
    assert (seen["delay"] - base["delay"]) % (2 * lane.UI) == pytest.approx(10e-12)
    assert seen["parity"] == 1


def test_lane_takes_the_data_aperture_and_prints_the_crossing_after_the_edge_one(
        monkeypatch, tmp_path):
    _fake_runs(monkeypatch, apertures_ps=(9.5, 7.0))
    seen = {}

    def measure_lane(wave, bits, t0, offset, thresholds, vdd, parity, aperture_s=0.0,
                     plan=None):
        seen.update(offset=offset, aperture=aperture_s)
        return {"eye_height_mv": 100.0, "crossing_offset_ps": 9.0}, {}

    monkeypatch.setattr(lane, "lane_deck", lambda *args: "")
    monkeypatch.setattr(lane, "measure_lane", measure_lane)
    monkeypatch.setattr(lane.spice, "run", lambda *args: ({}, ""))
    monkeypatch.setattr(lane.spice, "read_wrdata", lambda *args, **kw: {})
    figures, _ = lane.run_lane(_Corner(), "", tmp_path)
    assert seen["aperture"] == pytest.approx(7e-12)
    assert seen["offset"] == pytest.approx(LOCK_PHASE + 7e-12, abs=1e-16)
    assert figures["crossing_offset_ps"] == 9.0
    assert figures["crossing_after_aperture_ps"] == pytest.approx(-0.5)
    assert figures["aperture_edge_ps"] == pytest.approx(9.5)


def test_closed_eye_prints_the_lane_but_no_agreement(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)
    monkeypatch.setattr(lane, "lane_deck", lambda *args: "")
    monkeypatch.setattr(lane.spice, "run", lambda *args: ({}, ""))
    monkeypatch.setattr(lane.spice, "read_wrdata", lambda *args, **kw: {})
    for eye, shown in ((-12.0, False), (80.0, True)):
        monkeypatch.setattr(lane, "measure_lane",
                            lambda *args, eye=eye: ({"eye_height_mv": eye, "prbs_errors": 9,
                                                     "crossing_offset_ps": 9.0}, {}))
        figures, _ = lane.run_lane(_Corner(), "", tmp_path)
        assert figures["prbs_errors"] == 9 and figures["eye_height_mv"] == eye
        assert ("model_eye_error_pct" in figures) == shown


@pytest.mark.parametrize("errors_mv", [{"me": -1.5, "po": 0.5}, {"me": 0.5, "po": -1.5},
                                       {"ed": -1.5, "pe": 0.5}])
def test_lane_prints_the_largest_threshold_error(monkeypatch, tmp_path, errors_mv):
    _fake_runs(monkeypatch, errors_mv=errors_mv)
    monkeypatch.setattr(lane, "lane_deck", lambda *args: "")
    monkeypatch.setattr(lane.spice, "run", lambda *args: ({}, ""))
    monkeypatch.setattr(lane.spice, "read_wrdata", lambda *args, **kw: {})
    monkeypatch.setattr(lane, "measure_lane", lambda *args: ({"eye_height_mv": 80.0,
                                                                   "crossing_offset_ps": 9.0}, {}))
    figures, _ = lane.run_lane(_Corner(), "", tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(1.5)
    for s in lane.DAC_SLICERS:
        assert figures[f"threshold_error_{s}_mv"] == pytest.approx(errors_mv.get(s, 0.0))
        model_mv = OFFSETS_MV.get(s, -2.0) + 2.0 * figures[f"code_{s}"]
        assert figures[f"threshold_{s}_mv"] == pytest.approx(model_mv + errors_mv.get(s, 0.0))


def test_lane_fails_without_every_slicers_threshold(monkeypatch, tmp_path):
    _fake_runs(monkeypatch)
    monkeypatch.setattr(lane, "transistor_thresholds",
                        lambda corner, cells, folder, codes, expected_mv, dac_workers=None:
                        {s: 0.0 for s in ("pe", "me", "po")})
    with pytest.raises(measure.MeasurementError, match="mo"):
        lane.run_lane(_Corner(), "", tmp_path)


def test_transistor_thresholds_bisect_each_trained_code(monkeypatch, tmp_path):
    seen = {}

    def thresholds(header, codes, folder, circuits, common_mode, dvt, resolution, guesses=None):
        seen[Path(folder).name] = (list(codes), common_mode, dvt, resolution, guesses)
        return {"threshold_mv": {codes[0]: 0.5 * codes[0]}}

    monkeypatch.setattr(lane.dacstep, "front_end_common_mode", lambda *args: 0.47)
    monkeypatch.setattr(lane.dacstep, "thresholds", thresholds)
    codes = {"pe": 20, "me": -18, "po": 21, "mo": -17, "ed": 3}
    expected = {"pe": 11.0, "me": -9.0, "po": 10.0, "mo": -8.0, "ed": 1.0}
    found = lane.transistor_thresholds(_Corner(), "", tmp_path, codes, expected, dac_workers=1)
    assert found == {s: 0.5 * codes[s] for s in lane.DAC_SLICERS}
    draw = lane.mismatch.draw(1, slicers=lane.DAC_SLICERS)
    for s in lane.DAC_SLICERS:
        assert seen[s] == ([codes[s]], 0.47, tuple(draw[s]), lane.dacstep.OFFSET_RESOLUTION,
                           {codes[s]: expected[s]})


# Bulk delay

def _pulse(shift=0.0, bump_mv=0.0, scale=1.0):
    t = np.arange(-1e-9, 2e-9, 0.5e-12)
    k = np.arange(-8, 24)
    points = np.array([TAPS_MV.get(int(i), 0.0) for i in k]) * 1e-3 * scale
    points[k == 3] += bump_mv * 1e-3
    return t, np.interp(t, PHASE - 1.0e-9 - shift + k * UI, points, left=0.0, right=0.0)


def test_bulk_delay_error_is_zero_for_the_same_pulse_earlier():
    error, count = lane.bulk_delay_error_mv(_pulse(), _pulse(shift=4 * UI), 4 * UI, PHASE - 1e-9)
    assert error == pytest.approx(0.0, abs=1e-9) and count >= 8


def test_bulk_delay_error_reads_a_bump_at_one_tap_in_both_orders():
    plain, bumped = _pulse(shift=4 * UI), _pulse(shift=4 * UI, bump_mv=0.5)
    assert lane.bulk_delay_error_mv(_pulse(), bumped, 4 * UI, PHASE - 1e-9)[0] == \
        pytest.approx(0.5, abs=1e-6)
    assert lane.bulk_delay_error_mv(_pulse(bump_mv=0.5), plain, 4 * UI, PHASE - 1e-9)[0] == \
        pytest.approx(0.5, abs=1e-6)


def test_bulk_delay_error_catches_a_halved_pulse_and_a_wrong_shift():
    halved = _pulse(shift=4 * UI, scale=0.5)
    assert lane.bulk_delay_error_mv(_pulse(), halved, 4 * UI, PHASE - 1e-9)[0] == \
        pytest.approx(65.0, abs=1e-6)
    late = lane.bulk_delay_error_mv(_pulse(), _pulse(shift=4 * UI), -4 * UI, PHASE - 1e-9)[0]
    assert late > 100


def test_bulk_delay_error_refuses_short_or_garbled_pulses():
    t, v = _pulse(shift=4 * UI)
    with pytest.raises(measure.MeasurementError, match="share"):
        lane.bulk_delay_error_mv(_pulse(), (t[:30], v[:30]), 4 * UI, PHASE - 1e-9)
    with pytest.raises(measure.MeasurementError, match="share 3 taps"):
        lane.bulk_delay_error_mv(_pulse(), (t[2660:3040], v[2660:3040]), 4 * UI, PHASE - 1e-9)
    v = v.copy()
    v[100:] = np.nan
    with pytest.raises(measure.MeasurementError, match="not numbers"):
        lane.bulk_delay_error_mv(_pulse(), (t, v), 4 * UI, PHASE - 1e-9)


def test_recorded_pulses_agree_without_the_bulk_delay_at_every_corner():
    import json
    recorded = json.loads((Path(__file__).parent / "cases" / "bulk_delay" / "taps.json")
                          .read_text())
    assert recorded["removed_s"] == pytest.approx(lane.BULK_DELAY)
    assert sorted(recorded["corners"]) == ["ff", "ss", "ss_cold", "tt"]
    for name, run in recorded["corners"].items():
        full = np.array(run["full"]["k"]) * UI, np.array(run["full"]["mv"]) * 1e-3
        short = np.array(run["short"]["k"]) * UI, np.array(run["short"]["mv"]) * 1e-3
        error, count = lane.bulk_delay_error_mv(full, short, 0.0, 0.0)
        assert count >= 40, name
        assert error <= 0.3, name


def test_slice_call_names_no_net_after_a_parameter():
    # A call of more than 100 nodes turns such a net into the parameter's value in ngspice
    codes = {"pe": 20, "me": -18, "po": 21, "mo": -17, "ed": -3}
    draw = {s: (0.0, 0.0) for s in lane.DAC_SLICERS}
    deck = lane.lane_deck(_Corner(), "", "channel.sp", 5e-12, codes, draw, np.array([1, 0]),
                          100e-12, 20)
    call = next(line for line in deck.splitlines() if line.startswith("Xrx "))
    nets = [word for word in call.split()[1:] if "=" not in word]
    assert len(nets) > 100
    assert not {"vdd", "vcm", "res_scale", "cap_scale", "wire_ff"} & set(nets)
    assert f"Vdd {lane.SUPPLY_NET} 0 {{vdd}}" in deck


# Edge votes over the loop's codes

def test_edge_plan_plays_each_code_for_its_share_lowest_first():
    shares = {47: 0.1, 48: 0.2, 49: 0.4, 50: 0.2, 51: 0.1}
    delay, t0 = 77e-12, 100e-12
    stop = t0 + lane.LANE_UI * UI
    plan = lane.edge_plan(shares, 49, delay, t0, stop)
    begin, end = plan.window
    assert plan.first == 63 and [code for _, code in plan.changes] == [0, 1, 2, 3]
    due = begin + np.cumsum([0.1, 0.2, 0.4, 0.2])[:] * (end - begin)
    times = np.array([time for time, _ in plan.changes])
    assert np.all(times >= due) and np.all(times < due + 2 * UI)
    for time, code in plan.changes:
        # each change waits for its code's slot edge, as in the phase table's sweep
        slot = time + lane.interpolator.LINE_LEAD + (lane.QUADRATURE if code % 16 == 0 else 0)
        assert (slot - delay - (code // 16) * lane.QUADRATURE) / (2 * UI) == \
            pytest.approx(round((slot - delay - (code // 16) * lane.QUADRATURE) / (2 * UI)),
                          abs=1e-9)
    assert plan.lane_span[0] >= times[1] + 4 * UI and plan.lane_span[1] == times[2]


@pytest.mark.parametrize("shares, code", [({10: 0.5, 11: 0.4}, 10), ({10: 0.5, 11: 0.5}, 12)])
def test_edge_plan_refuses_shares_that_miss(shares, code):
    with pytest.raises(lane.model.ModelError):
        lane.edge_plan(shares, code, 0.0, 100e-12, 10e-9)


def test_edge_plan_wave_moves_the_edge_lines_only(monkeypatch):
    plan = lane.edge_plan({20: 0.5, 21: 0.5}, 20, 0.0, 100e-12, 10e-9)
    codes = {s: 0 for s in lane.DAC_SLICERS}
    draw = {s: (0.0, 0.0) for s in lane.DAC_SLICERS}
    text = lane._slice_instance(codes, draw, 20, edge_plan=plan)
    edge_lines = [line for line in text.splitlines() if line.startswith("Ve")]
    data_lines = [line for line in text.splitlines() if line.startswith("Vd")]
    assert all("PWL" in line for line in edge_lines) and len(edge_lines) == 36
    assert not any("PWL" in line for line in data_lines)
    # edge code 36 to 37
    before, after = lane.decode.phase_lines(36), lane.decode.phase_lines(37)
    moved = sorted(f"Ve{name}" for name in before if before[name] != after[name])
    levels = {line.split()[0]: set(line.split("(")[1].rstrip(")").split()[1::2])
              for line in edge_lines}
    assert len(moved) >= 2
    assert sorted(name for name, seen in levels.items() if len(seen) > 1) == moved


def test_lane_votes_only_within_the_plan_window():
    bits = prbs7(lane.LANE_UI)
    wave = _lane_waves(bits, late_votes=True)
    whole = _figures(wave, bits)
    plan = lane.EdgePlan(0, [], 0.0, (T0 + 40 * UI, T0 + 80 * UI), (0.0, T0 + 200 * UI))
    part = lane.measure_lane(wave, bits, T0, OFFSET, {s: 0.0 for s in lane.SLICERS}, VDD, 0,
                             0.0, plan)[0]
    assert 5 < part["edge_transitions"] < whole["edge_transitions"] / 2
    assert part["edge_late_share"] == 1.0 and part["edge_errors"] == 0
    assert part["crossing_offset_ps"] == pytest.approx(whole["crossing_offset_ps"], abs=0.1)


def test_lane_moves_the_table_to_the_held_code_before_training_again(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, held_early_ps=0.8)
    figures, trained = lane.run_model(_Corner(), "", tmp_path)
    assert figures["held_code"] == 24
    assert figures["held_data_shift_ps"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["held_edge_shift_ps"] == pytest.approx(-0.8, abs=1e-6)
    assert trained["params"].interpolator["data_ps"][24] == pytest.approx(
        20 + 24 * 125 / 64 - 0.8, abs=1e-4)
    assert trained["shares"] == pytest.approx({23: 1 / 3, 24: 1 / 3, 25: 1 / 3})
