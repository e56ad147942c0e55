"""rx_logic in Icarus: a training with a known answer, register packing, and runs that can't work."""

import json
import os
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from moori import model, rtl_sim
from moori.rtl_sim import SLICERS, RtlSimError

BENCH = rtl_sim.ROOT / "benches" / "logic"
UI = model.UI


def taps_only(h0, h1, offsets, step):
    values = np.zeros(12)
    values[3], values[4] = h0, h1
    return model.ModelParams(pulse_t=UI * np.arange(12), pulse_v=values * 1e-3,
                             offset_mv=offsets, step_mv={s: step for s in SLICERS},
                             clock_delay_s=0.0, noise_mv=0.5, jitter_ps=0.0, source="test taps")


def test_training_finds_known_codes(tmp_path):
    # h1 = 20 mV at 2.5 mV a code gives +8 and -8, moved by each slicer's own offset
    offsets = {"pe": 10.0, "me": -5.0, "po": 0.0, "mo": 7.5}
    result = rtl_sim.train(taps_only(100.0, 20.0, offsets, 2.5), tmp_path, phase_s=3 * UI)
    want = {"pe": 4, "me": -6, "po": 8, "mo": -11}
    assert result["training_failures"] == 0
    assert not (result["cal_fail"] or result["h1_fail"] or result["lock_timeout"])
    assert all(abs(result["codes"][s] - want[s]) <= 1 for s in SLICERS), result["codes"]
    assert all(abs(result["trims"][s] + offsets[s] / 2.5) <= 1 for s in SLICERS), result["trims"]
    assert result["pins"] == result["codes"]


def test_codes_pack_and_unpack_signed_bytes():
    codes = {"pe": -64, "me": 63, "po": -1, "mo": 0}
    assert rtl_sim.unpack(rtl_sim.pack(codes)) == codes
    assert rtl_sim.pack(codes) == 0x00FF3FC0
    swapped = {"pe": 63, "me": -64, "po": 0, "mo": -1}
    assert rtl_sim.unpack(rtl_sim.pack(swapped)) == swapped


def test_failures_counted_per_slicer():
    base = {"cal_fail_slicers": {s: False for s in SLICERS},
            "h1_fail_slicers": {s: False for s in SLICERS}, "cal_fail_ed": False,
            "wait_timeout": False, "lock_timeout": False, "state_timeout": False,
            "cdr_timeout": False, "done": True}
    assert rtl_sim.summarize(base)["training_failures"] == 0
    one = dict(base, cal_fail_slicers={"pe": True, "me": False, "po": False, "mo": False},
               h1_fail_slicers={"pe": True, "me": False, "po": False, "mo": True})
    assert rtl_sim.summarize(one)["training_failures"] == 2
    assert rtl_sim.summarize(dict(one, cal_fail_ed=True))["training_failures"] == 3
    for flag in ("lock_timeout", "wait_timeout", "cdr_timeout", "state_timeout"):
        assert rtl_sim.summarize(dict(base, **{flag: True}))["training_failures"] == 5
    assert rtl_sim.summarize(dict(base, done=False))["training_failures"] == 5
    with pytest.raises(KeyError):
        rtl_sim.summarize({k: v for k, v in base.items() if k != "cdr_timeout"})


def test_reset_leaves_no_unknown_output(tmp_path):
    result = rtl_sim.simulate(tmp_path, "cases", "reset_outputs", {}, python_path=[BENCH])
    assert result["unknown_bits"] == 0
    assert set(result["after_reset"]) >= {"code_pe", "cal_short", "reg_read_data"}


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlSimError, match="iverilog"):
        rtl_sim.build(tmp_path)


def test_unknown_test_fails(tmp_path):
    with pytest.raises(RtlSimError):
        rtl_sim.simulate(tmp_path, "cases", "no_such_test", {}, python_path=[BENCH])


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "params.json").write_text("{not json")
    with pytest.raises(RtlSimError):
        rtl_sim.simulate(tmp_path, "moori.rtl_sim", "bring_up",
                         {"params": str(tmp_path / "params.json")})


def test_old_simulator_fails(tmp_path, monkeypatch):
    for tool, text in (("iverilog", "Icarus Verilog version 12.0 (stable)"), ("vvp", "")):
        path = tmp_path / tool
        path.write_text(f"#!/bin/sh\necho '{text}'\n")
        path.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlSimError, match="Icarus 12"):
        rtl_sim.build(tmp_path / "build")


def test_calibration_alone_trims_each_parameter_set(tmp_path):
    # Offsets half a step off the grid leave every code at least 1.25 mV from zero
    first = {"pe": 11.25, "me": -6.25, "po": 1.25, "mo": 8.75}
    second = {s: -v for s, v in first.items()}
    runs = rtl_sim.calibrate([taps_only(100.0, 20.0, first, 2.5),
                              taps_only(100.0, 20.0, second, 2.5)], tmp_path, seeds=[1, 2])
    assert [r["trims"] for r in runs] == [{"pe": -5, "me": 2, "po": -1, "mo": -4},
                                          {"pe": 4, "me": -3, "po": 0, "mo": 3}]
    assert not any(any(r["cal_fail_slicers"].values()) for r in runs)


def test_calibration_out_of_reach_flags_the_slicer(tmp_path):
    offsets = {"pe": 0.0, "me": 400.0, "po": 0.0, "mo": 0.0}
    runs = rtl_sim.calibrate([taps_only(100.0, 20.0, offsets, 2.5)], tmp_path, seeds=[3])
    assert runs[0]["trims"]["me"] == -64
    assert runs[0]["cal_fail_slicers"] == {"pe": False, "me": True, "po": False, "mo": False}


def test_calibration_needs_a_seed_for_each_parameter_set(tmp_path):
    params = taps_only(100.0, 20.0, {s: 0.0 for s in SLICERS}, 2.5)
    with pytest.raises(RtlSimError):
        rtl_sim.calibrate([params, params], tmp_path, seeds=[1])
    with pytest.raises(RtlSimError):
        rtl_sim.calibrate([], tmp_path, seeds=[])


def test_trace_follows_the_sequencer(tmp_path):
    offsets = {"pe": 10.0, "me": -5.0, "po": 0.0, "mo": 7.5}
    result = rtl_sim.train(taps_only(100.0, 20.0, offsets, 2.5), tmp_path, phase_s=3 * UI,
                           trace=True)
    rows = result["trace"]
    words = [row[0] for row in rows]
    assert words[0] == 0 and all(a < b for a, b in zip(words, words[1:]))
    assert result["trace_words"] > words[-1]

    # Every state once, in order, from the reset state to done
    states = [row[1] for row in rows]
    visited = [s for i, s in enumerate(states) if i == 0 or s != states[i - 1]]
    assert visited == list(range(10))

    # Words counted on ck_word: start to done as wait_done saw it, which polls every 16 words
    start = words[states.index(1)]
    done = words[states.index(9)]
    assert 0 <= result["words_to_done"] - (done - start) <= 20

    # Calibration parks the odd pair at -64 while pe is trimmed, and the pins end at the codes
    first_cal = rows[states.index(1) + 1]
    assert first_cal[4:] == [-64, -64]
    assert dict(zip(SLICERS, rows[-1][2:])) == result["codes"]


def test_interpolator_lines_known_codes():
    # select is {s1, s0}: 0 = I, 16 = Q, 32 = I inverted, 48 = Q inverted
    assert rtl_sim.code_lines(0) == (0b00, 0)
    assert rtl_sim.code_lines(5) == (0b00, 0x001F)
    assert rtl_sim.code_lines(16) == (0b01, 0xFFFF)
    assert rtl_sim.code_lines(20) == (0b01, 0x0FFF)
    assert rtl_sim.code_lines(32) == (0b11, 0)
    assert rtl_sim.code_lines(48) == (0b10, 0xFFFF)
    assert rtl_sim.code_lines(63) == (0b10, 0x0001)
    for bad in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            rtl_sim.code_lines(bad)


def test_interpolator_lines_round_trip_and_steps():
    lines = [rtl_sim.code_lines(c) for c in range(64)]
    assert [rtl_sim.line_code(*pair) for pair in lines] == list(range(64))
    for c in range(64):
        (select, units), (next_select, next_units) = lines[c], lines[(c + 1) % 64]
        count, next_count = units.bit_count(), next_units.bit_count()

        # One unit a step, through 63 to 0 as well
        assert abs(count - next_count) == 1, c

        # s0 picks the I slot's phase, so it may change only where every unit drives from Q,
        # and s1 only where none does
        if (select ^ next_select) & 1:
            assert 16 in (count, next_count), c
        if (select ^ next_select) & 2:
            assert 0 in (count, next_count), c


def test_garbled_interpolator_lines_fail():
    for select, thermometer in ((0, 0b1011), (0, 0x8000), (0b00, 0xFFFF), (0b01, 0),
                                (0b11, 0xFFFF), (0b10, 0), (4, 0), (0, 1 << 16)):
        with pytest.raises(RtlSimError):
            rtl_sim.line_code(select, thermometer)


def test_harness_rejects_a_garbled_thermometer(tmp_path):
    result = rtl_sim.simulate(tmp_path, "cases", "garbled_thermometer", {}, python_path=[BENCH])
    assert result["raised"] and "0x000b" in result["message"]


def test_rtl_decode_registers_and_loop_delay(tmp_path):
    result = rtl_sim.simulate(tmp_path, "cases", "clock_recovery", {}, python_path=[BENCH])
    missed = [c for c in result["checks"] if not c["ok"]]
    assert not missed and len(result["checks"]) >= 11
    assert 1 <= result["delay_words"] <= 4
    assert result["delay_words"] == max(result["alignments"])
    assert len(set(result["alignments"])) == 4
    assert result["loop_delay_words"] == pytest.approx(result["delay_words"])

    # 833 ps to the capture edge and 625 ps to the clock add 958 ps to the harness's own 500
    delays = {"path_ps": 833.0, "apply_ps": 625.0}
    delayed = rtl_sim.simulate(tmp_path / "delayed", "cases", "clock_recovery",
                               {"delays": delays}, python_path=[BENCH])
    assert delayed["loop_delay_words"] == pytest.approx(delayed["delay_words"] + 958 / 2000)


def test_rtl_control_lines_match_the_decode(tmp_path):
    result = rtl_sim.simulate(tmp_path, "cases", "control_lines", {}, python_path=[BENCH])
    assert result["wrong"] == {"dac": [], "phase": [], "same_word": []}
    assert (result["dac_codes"], result["edge_dac_codes"], result["phase_codes"]) == (512, 128, 64)


def test_control_lines_check_finds_a_stuck_port(tmp_path):
    # me's code is -1 - c, so its n side is lit for c up to -2, and at -64 and -40 in the override
    result = rtl_sim.simulate(tmp_path, "cases", "control_lines", {"force": ["dac_me_n", 0]},
                              python_path=[BENCH])
    sweep = list(range(-64, 64)) + [-1, 1, -1, 0, 63, -64, 63, 0, -64]
    lit = [c for c in sweep if -1 - c > 0]
    assert {tuple(w) for w in result["wrong"]["dac"]} == {("me", -1 - c) for c in lit} | {
        ("me", 63), ("me", 39)}
    assert result["wrong"]["phase"] == []
    assert {w[0] for w in result["wrong"]["same_word"]} == {"me"}


def test_phase_drift_counts_from_the_search_on():
    ui = model.UI
    steady = [1e-9 + 0.1 * ui * (k % 2) for k in range(40)]
    slipped = steady[:20] + [p + ui for p in steady[20:]]
    wander_first = [p + 3 * ui * (k < 10) for k, p in enumerate(steady)]
    assert rtl_sim.phase_drift({"search_word": 10, "sampling_phase_trace": steady}) \
        == pytest.approx(0.1)
    assert rtl_sim.phase_drift({"search_word": 10, "sampling_phase_trace": slipped}) \
        == pytest.approx(1.1)
    assert rtl_sim.phase_drift({"search_word": 10, "sampling_phase_trace": wander_first}) \
        == pytest.approx(0.1)
    assert rtl_sim.phase_drift({"search_word": None, "sampling_phase_trace": steady}) is None
    with pytest.raises(KeyError):
        rtl_sim.phase_drift({"sampling_phase_trace": steady})


def logic_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_bench", BENCH.parent / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_clock_figures():
    bench = logic_bench()
    assert [bench.jitter_mask(hz) for hz in (80e6, 10e6, 4e6, 400e3)] == \
        pytest.approx([0.1, 0.1, 0.25, 2.5])

    # A transmitter 200 ppm fast needs the code to fall by 0.2048 codes a word
    assert bench.frequency_ppm(-0.2048 * 1024) == pytest.approx(200.0)
    assert bench.frequency_ppm(105) == pytest.approx(-100.1, abs=0.1)

    # Starts a quarter UI apart lock 8 codes lower each, some a UI (32 codes) on
    def start(mean):
        return {"pi_code_mean": mean, "pi_code_peak_to_peak": 5.0}

    means = [(50.3 - 8 * k + 32 * (k % 3 == 1)) % 64 for k in range(8)]
    outcomes = [(f"cdr_start_{k}", True, "", start(m), None, 1.0) for k, m in enumerate(means)]
    lines = bench.clock_figures(outcomes)
    assert "cdr_lock_point_spread_codes = 0.00" in lines
    assert "cdr_mean_code_tt = 50.30" in lines
    means[5] = (means[5] + 1.5) % 64
    outcomes = [(f"cdr_start_{k}", True, "", start(m), None, 1.0) for k, m in enumerate(means)]
    assert "cdr_lock_point_spread_codes = 1.50" in bench.clock_figures(outcomes)
    means[2] = (means[2] - 1.0) % 64
    outcomes = [(f"cdr_start_{k}", True, "", start(m), None, 1.0) for k, m in enumerate(means)]
    assert "cdr_lock_point_spread_codes = 2.50" in bench.clock_figures(outcomes)


def test_analog_side_loads_without_scipy():
    # Every simulator that the logic bench starts loads the model, and scipy's import alone
    # cost about 2.5 s of CPU there
    code = ("import sys, moori.model, moori.rtl_sim; "
            "print(sorted(m for m in sys.modules if m.split('.')[0] == 'scipy'))")
    env = dict(os.environ, PYTHONPATH=str(rtl_sim.ROOT))
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env,
                         check=True)
    assert out.stdout.strip() == "[]"


def bare_harness(path_ps=None, apply_ps=None):
    pins = {f"code_{s}": None for s in SLICERS}
    return rtl_sim.Harness(SimpleNamespace(**pins), path_ps=path_ps, apply_ps=apply_ps)


def test_outputs_apply_from_their_instant_on():
    bench = bare_harness(path_ps=833.0, apply_ps=625.0)
    bench._records = [(-np.inf, "reset"), (1000.0, "first"), (3000.0, "second")]
    bench._last_word_edge = 2375.0
    assert bench._outputs_at(999.0) == ("reset", 1000.0)
    assert bench._outputs_at(1000.0) == ("first", 3000.0)

    # Past the last change read, the next comes a word clock period after it at the earliest
    assert bench._outputs_at(3500.0) == ("second", 2375.0 + 2000.0 + 625.0)


class TextPin:
    def __init__(self, text):
        self.text = text

    def get_signal_val_binstr(self):
        return self.text

    def get_name_string(self):
        return "pin"


def test_raw_pin_reads():
    assert rtl_sim.raw_signed(TextPin("1000000")) == -64
    assert rtl_sim.raw_signed(TextPin("0111111")) == 63
    assert rtl_sim.raw_signed(TextPin("1111111")) == -1
    assert rtl_sim.raw_unsigned(TextPin("1111111")) == 127
    assert rtl_sim.raw_unsigned(TextPin("0110")) == 6
    for text in ("10x1", "z000", ""):
        with pytest.raises(RtlSimError):
            rtl_sim.raw_unsigned(TextPin(text))
        with pytest.raises(RtlSimError):
            rtl_sim.raw_signed(TextPin(text))


def test_edge_picks_follow_the_generator_across_blocks():
    bench = bare_harness()
    bench._edge_rng = np.random.default_rng(7)
    reference = np.random.default_rng(7)
    bits = [0, 1, 0, 1, 0, 1, 0, 1]
    for _ in range(rtl_sim.EDGE_DRAWS // 4 + 9):
        pick = reference.random(4) < 0.5
        assert bench._edges(bits, 0, 0) == [int(not p) for p in pick]


def test_undelayed_harness_samples_as_it_drives():
    bench = bare_harness()
    assert bench.path_ps == bench.apply_ps == rtl_sim.CK2_PS / 2
    bench._records = [(-np.inf, "reset")]
    bench._last_word_edge = None
    bench._now = 10000.0
    assert bench._outputs_at(10000.0) == ("reset", 10000.0 + rtl_sim.CK2_PS)


def test_harness_delays_from_the_config():
    assert rtl_sim.harness_delays({}) == {"path_ps": None, "apply_ps": None}
    assert rtl_sim.harness_delays({"delays": {"path_ps": 821.25, "apply_ps": 625.0}}) == \
        {"path_ps": 821.25, "apply_ps": 625.0}


def test_analog_delays(tmp_path, monkeypatch):
    tt, ss = rtl_sim.analog_delays("tt"), rtl_sim.analog_delays("ss")
    assert tt["path_ps"] == pytest.approx(13.14 * 62.5)
    assert ss["path_ps"] == pytest.approx(13.33 * 62.5)
    assert tt["apply_ps"] == pytest.approx(900.0 + 125.0)

    # A case built of taps takes the longest path, whichever corner holds it
    assert rtl_sim.analog_delays("taps") == ss
    assert rtl_sim.analog_delays(None) == ss
    assert rtl_sim.analog_delays("ss_cold") == ss

    monkeypatch.setattr(rtl_sim, "ANALOG_PATH", tmp_path / "missing.json")
    with pytest.raises(OSError):
        rtl_sim.analog_delays("tt")
    (tmp_path / "garbled.json").write_text('{"capture_path_ui": {"tt": 13.1}}')
    monkeypatch.setattr(rtl_sim, "ANALOG_PATH", tmp_path / "garbled.json")
    with pytest.raises(KeyError):
        rtl_sim.analog_delays("tt")


HARNESS_CASES = rtl_sim.ROOT / "tests" / "cases" / "rtl_sim"


def test_harness_drives_each_word_before_its_capture_edge(tmp_path):
    seen = rtl_sim.simulate(tmp_path, "harness_cases", "counting_words", {},
                            python_path=[HARNESS_CASES])["seen"]

    # The first capture comes before the first word, and edge samples fall on either bit of
    # their pair, as the harness's own generator picks
    picks = np.random.default_rng(3)
    assert [d for d, _, _ in seen] == list(range(len(seen)))
    assert seen[0][1] == 0
    for d, e, cal_short in seen[1:]:
        assert cal_short == 0
        pick = picks.random(4) < 0.5
        bits = [(d >> i) & 1 for i in range(8)]
        assert e == sum((bits[2 * k] if pick[k] else bits[2 * k + 1]) << k for k in range(4))


def test_model_error_in_the_word_loop_fails_the_run(tmp_path):
    with pytest.raises(RtlSimError, match="failing_side"):
        rtl_sim.simulate(tmp_path, "harness_cases", "failing_side", {},
                         python_path=[HARNESS_CASES])
    assert "a planted model error" in (tmp_path / "sim.log").read_text()


def test_word_loop_stops_with_its_test(tmp_path):
    from cocotb_tools.runner import get_results

    runner = rtl_sim.build(tmp_path)
    env = {"MOORI_RTL_RESULT": str(tmp_path / "result.json"), "OPENBLAS_NUM_THREADS": "1",
           "COCOTB_REWRITE_ASSERTION_FILES": ""}
    if str(HARNESS_CASES) not in sys.path:
        sys.path.append(str(HARNESS_CASES))
    runner.test(test_module="harness_cases", testcase=["feed_then_end", "quiet_after_feed"],
                hdl_toplevel=rtl_sim.TOP, test_dir=tmp_path, extra_env=env,
                log_file=tmp_path / "sim.log", results_xml=tmp_path / "results.xml")
    assert get_results(tmp_path / "results.xml") == (2, 0)
    seen = json.loads((tmp_path / "result.json").read_text())["seen"]
    assert len(seen) == 40 and len(set(seen)) == 1
