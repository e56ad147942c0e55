import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from moori import dacstep, decode, offset
from moori.offset import CODE_BITS, SLICERS, STEPS, OffsetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset"


def slicer(offset_mv, step_mv, decisions=offset.COUNTED):
    """ones_at() of an ideal slicer with its inputs shorted: all ones when the threshold is
    below zero."""
    def ones_at(code):
        return decisions if offset_mv + step_mv * code < 0 else 0
    return ones_at


# The approximation

@pytest.mark.parametrize("offset_mv, trim", [(7.3, -4), (-7.3, 3), (0.5, -1), (-0.5, 0)])
def test_approximation_lands_on_the_highest_code_below_zero(offset_mv, trim):
    found, failed, tried = offset.approximate(slicer(offset_mv, 2.4))
    assert (found, failed) == (trim, False)
    assert -2.4 < offset_mv + 2.4 * found < 0
    assert [code for code, _ in tried[:2]] == [0, 32 if offset_mv < 0 else -32]
    assert len(tried) == CODE_BITS and found in (tried[-1][0], tried[-1][0] - 1)


def test_approximation_tries_bits_from_the_top():
    _, _, tried = offset.approximate(slicer(-50.0, 1.0))
    assert [code for code, _ in tried] == [0, 32, 48, 56, 52, 50, 49]


def test_a_tie_keeps_no_bit():
    # ones must exceed half of the decisions, as rx_train's count does
    _, _, tried = offset.approximate(lambda code: 2, decisions=4)
    assert tried[-1][0] == -64
    found, failed, _ = offset.approximate(lambda code: 3, decisions=4)
    assert (found, failed) == (63, True)


@pytest.mark.parametrize("offset_mv, trim", [(200.0, -64), (-200.0, 63)])
def test_offset_out_of_reach_flags_the_rail(offset_mv, trim):
    found, failed, tried = offset.approximate(slicer(offset_mv, 2.4))
    assert (found, failed) == (trim, True)
    assert len(tried) == STEPS and tried[-1][0] == trim


def test_offset_just_reached_at_the_lower_rail_passes_the_check():
    found, failed, tried = offset.approximate(slicer(152.0, 2.4))
    assert (found, failed) == (-64, False)
    assert len(tried) == STEPS


def test_offset_just_inside_the_rail_passes():
    assert offset.approximate(slicer(150.0, 2.4))[:2] == (-63, False)


@pytest.mark.parametrize("ones", [None, -1, 3, 1.5, True])
def test_garbled_ones_fail(ones):
    with pytest.raises(OffsetError):
        offset.approximate(lambda code: ones, decisions=2)


# The worst offset

@pytest.mark.parametrize("values", [[3.0, -7.5, 1.0], [-7.5, 3.0, 1.0], [1.0, 3.0, -7.5]])
def test_worst_magnitude_in_any_order(values):
    assert offset.worst_magnitude(values) == 7.5


def test_worst_magnitude_takes_a_positive_maximum_too():
    assert offset.worst_magnitude([-2.0, 6.0]) == 6.0
    assert offset.worst_magnitude([6.0, -2.0]) == 6.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_magnitude_of_nothing_fails(values):
    with pytest.raises(OffsetError):
        offset.worst_magnitude(values)


# Reading the calibration run

def figures_for(codes, decisions, vdd=0.7, reset=0.0):
    """Figures as the control script measures them, for {slicer: code} and {slicer: +1/-1/0}
    held at every step."""
    figures = {}
    for step in range(STEPS):
        for s in SLICERS:
            for name, level in decode.dac_lines(codes[s]).items():
                figures[f"line_{step}_{s}_{name}"] = vdd if level else 0.0
            for n in range(1, offset.COUNTED + 1):
                figures[f"dp_{step}_{s}_{n}"] = vdd if decisions[s] > 0 else 0.0
                figures[f"dn_{step}_{s}_{n}"] = vdd if decisions[s] < 0 else 0.0
                figures[f"rp_{step}_{s}_{n}"] = reset
                figures[f"rn_{step}_{s}_{n}"] = reset
    return figures


def test_steps_decode_codes_and_decisions():
    codes = {"pe": -64, "me": 63, "po": -1, "mo": 5}
    decisions = {"pe": 1, "me": -1, "po": 0, "mo": 1}
    steps = offset.read_steps(figures_for(codes, decisions), 0.7)
    assert len(steps) == STEPS
    assert steps[3] == {s: (codes[s], [decisions[s]] * offset.COUNTED) for s in SLICERS}


def test_a_missing_decision_fails():
    figures = figures_for({s: 0 for s in SLICERS}, {s: 1 for s in SLICERS})
    del figures["dp_5_mo_1"]
    with pytest.raises(OffsetError, match="dp_5_mo_1"):
        offset.read_steps(figures, 0.7)


def test_both_outputs_high_fails():
    figures = figures_for({s: 0 for s in SLICERS}, {s: 1 for s in SLICERS})
    figures["dn_2_pe_1"] = 0.7
    with pytest.raises(OffsetError, match="both"):
        offset.read_steps(figures, 0.7)


def test_outputs_not_reset_fail():
    with pytest.raises(OffsetError, match="not reset"):
        offset.read_steps(figures_for({s: 0 for s in SLICERS}, {s: 1 for s in SLICERS},
                                      reset=0.5), 0.7)


def test_a_dac_line_between_the_rails_fails():
    figures = figures_for({s: 0 for s in SLICERS}, {s: 1 for s in SLICERS})
    figures["line_0_po_p6"] = 0.35
    with pytest.raises(OffsetError, match="between the rails"):
        offset.read_steps(figures, 0.7)


def test_lines_on_both_sides_fail():
    figures = figures_for({s: 5 for s in SLICERS}, {s: 1 for s in SLICERS})
    figures["line_2_me_p1"] = 0.7
    with pytest.raises(OffsetError, match="both sides"):
        offset.read_steps(figures, 0.7)


def test_code_of_lines_reads_both_signs_and_the_rails():
    for code in (-64, -37, -1, 0, 1, 37, 63):
        assert offset.code_of_lines(decode.dac_lines(code)) == code


def test_line_tables_hold_each_level_in_offset_binary():
    tables = {line.split()[1]: line.split()[3:] for line in offset.line_tables()}
    assert set(tables) == {f"line_{name}" for name in decode.DAC_LINES}
    assert all(len(values) == 128 for values in tables.values())
    assert tables["line_p6"][0] == "1" and tables["line_p6"].count("1") == 1
    assert tables["line_n0"][65] == "1" and tables["line_p0"][65] == "0"
    assert tables["line_p0"][63] == "1" and tables["line_n0"][63] == "0"
    assert [tables[f"line_n{k}"][127] for k in range(6)] == ["1"] * 6


def test_replay_follows_a_run_that_applied_the_right_codes():
    ones_at = slicer(7.3, 2.4)
    _, _, tried = offset.approximate(ones_at)
    steps = [{s: (code, [1 if ones else -1] * offset.COUNTED) for s in SLICERS}
             for code, ones in tried]
    assert offset.replay(steps, "me")[:2] == (-4, False)


def test_steps_without_the_check_step_stop_after_the_bits():
    figures = figures_for({s: 5 for s in SLICERS}, {s: 1 for s in SLICERS})
    figures = {k: v for k, v in figures.items() if f"_{CODE_BITS}_" not in k}
    assert len(offset.read_steps(figures, 0.7)) == CODE_BITS


def test_a_check_step_missing_for_one_slicer_fails():
    figures = figures_for({s: 5 for s in SLICERS}, {s: 1 for s in SLICERS})
    figures = {k: v for k, v in figures.items() if f"_{CODE_BITS}_po_" not in k}
    with pytest.raises(OffsetError, match="po"):
        offset.read_steps(figures, 0.7)


def test_replay_of_a_rail_without_the_check_step_fails():
    _, _, tried = offset.approximate(slicer(200.0, 2.4))
    steps = [{s: (code, [1 if ones else -1] * offset.COUNTED) for s in SLICERS}
             for code, ones in tried[:CODE_BITS]]
    with pytest.raises(OffsetError, match="no step 7"):
        offset.replay(steps, "pe")


def test_replay_catches_a_run_that_applied_another_code():
    _, _, tried = offset.approximate(slicer(7.3, 2.4))
    steps = [{s: (code, [1 if ones else -1] * offset.COUNTED) for s in SLICERS}
             for code, ones in tried]
    steps[2]["po"] = (16, steps[2]["po"][1])
    with pytest.raises(OffsetError, match="step 2 ran at code 16"):
        offset.replay(steps, "po")


# The control script on a behavioural slicer

def behavioural_body(offsets_mv, step_mv, vdd, input_mv=0.0):
    """Clock buffer and slicers as ideal sources: each slicer's outputs follow its clock and
    the sign of offset + step x code. The slicer inputs hold input_mv apart."""
    lines = ["Bck ck 0 V = v(pid_p)", "Bckb ckb 0 V = v(pid_n)", "Riref iref 0 1k",
             "Vsp sp 0 0.45", f"Vsn sn 0 {0.45 - input_mv * 1e-3:.6g}"]
    for s in SLICERS:
        n = " + ".join(f"{1 << k}*u(v({offset.line_net(s, name)})-{vdd / 2})"
                       for k, name in enumerate(decode.DAC_N_LINES))
        p = " + ".join(f"{1 << k}*u(v({offset.line_net(s, name)})-{vdd / 2})"
                       for k, name in enumerate(decode.DAC_P_LINES))
        threshold = f"({offsets_mv[s]} + {step_mv}*({n} - ({p})))"
        clock = f"u(v({offset.CLOCK_OF[s]})-{vdd / 2})"
        lines.append(f"B{s}p {s}_p 0 V = {vdd}*{clock}*u(-{threshold})")
        lines.append(f"B{s}n {s}_n 0 V = {vdd}*{clock}*u({threshold})")
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_control_script_calibrates_known_offsets(tmp_path):
    vdd = 0.7
    offsets = {"pe": 7.3, "me": -7.3, "po": 0.5, "mo": 160.0}
    header = f"* behavioural slicers\n.param vdd={vdd}\n"
    draw = {s: (0.0, 0.0) for s in SLICERS}
    found = offset.run_calibration(header, "", behavioural_body(offsets, 2.4, vdd, -1.3), draw,
                                   vdd, tmp_path)
    assert {s: found[s]["trim"] for s in SLICERS} == {"pe": -4, "me": 3, "po": -1, "mo": -64}
    assert {s: found[s]["cal_fail"] for s in SLICERS} == \
        {"pe": False, "me": False, "po": False, "mo": True}
    assert len(found["mo"]["tried"]) == STEPS
    assert found["input_mv"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_control_script_runs_with_the_far_end_sending(tmp_path):
    vdd = 0.7
    offsets = {"pe": 7.3, "me": -7.3, "po": 0.5, "mo": -20.0}
    header = f"* behavioural slicers\n.param vdd={vdd}\n"
    draw = {s: (0.0, 0.0) for s in SLICERS}
    found = offset.run_calibration(header, "", behavioural_body(offsets, 2.4, vdd, 0.4), draw,
                                   vdd, tmp_path, transmitter="prbs7")
    assert {s: found[s]["trim"] for s in SLICERS} == {"pe": -4, "me": 3, "po": -1, "mo": 8}
    assert not any(found[s]["cal_fail"] for s in SLICERS)
    assert all(len(found[s]["tried"]) == CODE_BITS for s in SLICERS)
    assert "line_7_pe_p0" not in (tmp_path / "calibration.log").read_text()
    assert found["input_mv"] == pytest.approx(0.4, abs=1e-6)


# The far end during calibration

def expression_at(expression, time):
    return eval(expression.replace("tanh", "np.tanh"), {"np": np, "time": time})


def test_far_end_patterns():
    assert list(offset.transmitter_levels("prbs7", 9)) == [1] * 7 + [-1, -1]
    assert list(offset.transmitter_levels("static_zero", 3)) == [-1, -1, -1]
    assert list(offset.transmitter_levels("idle", 2)) == [0, 0]
    with pytest.raises(OffsetError, match="prbs9"):
        offset.transmitter_levels("prbs9", 4)


@pytest.mark.parametrize("levels", [[0.125, -0.125, -0.125, 0.125], [-0.125, 0.125, 0.125, -0.125]])
def test_tanh_steps_hold_each_level_mid_bit(levels):
    expression = offset.tanh_steps(np.array(levels), 20e-12)
    for k, level in enumerate(levels):
        assert expression_at(expression, (k + 0.5) * offset.UI) == pytest.approx(level, abs=1e-4)
    assert expression_at(expression, offset.UI + 10e-12) == pytest.approx(0.0, abs=1e-9)


def test_far_end_sends_logic_zero_with_padp_low():
    lines = offset.transmitter_sources("static_zero", 1e-9)
    p = next(line for line in lines if line.startswith("Btxp")).split("V = ")[1]
    n = next(line for line in lines if line.startswith("Btxn")).split("V = ")[1]
    assert expression_at(p, 0.5e-9) == pytest.approx(-0.125)
    assert expression_at(n, 0.5e-9) == pytest.approx(0.125)


def test_far_end_prbs7_is_differential():
    lines = offset.transmitter_sources("prbs7", 1e-9)
    p = next(line for line in lines if line.startswith("Btxp")).split("V = ")[1]
    n = next(line for line in lines if line.startswith("Btxn")).split("V = ")[1]
    bits = offset.transmitter_levels("prbs7", 16)
    for k in range(16):
        time = (k + 0.5) * offset.UI
        assert expression_at(p, time) == pytest.approx(0.125 * bits[k], abs=1e-4)
        assert expression_at(n, time) == pytest.approx(-expression_at(p, time), abs=1e-12)


# The slicer inputs during calibration

@pytest.mark.parametrize("high, low", [(0.2e-3, -0.5e-3), (0.5e-3, -0.2e-3), (0.5e-3, 0.1e-3),
                                       (-0.1e-3, -0.5e-3)])
def test_input_leak_takes_the_larger_magnitude(high, low):
    assert offset.input_leak_mv({"input_high": high, "input_low": low}) == pytest.approx(0.5)


@pytest.mark.parametrize("figures", [{"input_high": 1e-3}, {"input_low": -1e-3}, {},
                                     {"input_high": math.nan, "input_low": 0.0},
                                     {"input_high": -1e-3, "input_low": 1e-3}])
def test_input_leak_missing_or_garbled_fails(figures):
    with pytest.raises(OffsetError):
        offset.input_leak_mv(figures)


# The calibration deck

def test_calibration_body_keeps_the_front_end_and_slicers_alone():
    body = offset.calibration_body((ROOT / "circuits" / "rx_slice.sp").read_text())
    names = {line.split()[0].lower() for line in body.splitlines()}
    assert set(offset.KEEP) <= names
    assert not names & {"xrt_e", "xdiv", "xdm_e", "cw_d0", "cw_ck2", "cw_re"}
    assert {"cw_sp", "cw_qe", "cw_ipe_p", "cw_cpe_p6", "cw_cal"} <= names


def test_calibration_body_without_a_select_latch_fails():
    text = (CASES / "no_select_latch.sp").read_text()
    with pytest.raises(Exception, match="xslo"):
        offset.calibration_body(text)


def test_prepared_deck_sets_the_step_and_the_shunt():
    deck = ".options klu\n.tran 1p 1.5e-09\n.control\n"
    out = offset.with_shunt(offset.prepared(deck, 8e-12), 3e9)
    assert ".tran 1p 1.5e-09 0 8e-12" in out
    assert ".options klu noopiter rshunt=3e+09" in out
    with pytest.raises(Exception, match="tran"):
        offset.prepared(".options klu\n.control\n")
    with pytest.raises(Exception, match="options"):
        offset.prepared(".tran 1p 1n\n.control\n")
    with pytest.raises(Exception, match="options"):
        offset.with_shunt(".tran 1p 1n\n", 1e9)


# Bisection around a guess

def comparator(thresholds_mv):
    """decide() for ideal slicers keyed (slicer, code), and the plans it was given."""
    calls = []

    def decide(entries):
        calls.append(entries)
        return [[1 if v * 1e3 > thresholds_mv[key] else -1 for v in levels]
                for key, levels in entries]
    return decide, calls


def search(thresholds_mv, guessed, windows):
    decide, calls = comparator(thresholds_mv)
    found = dacstep.bisect_each(decide, {k: g * 1e-3 for k, g in guessed.items()}, windows,
                                offset.RESOLUTION)
    return {k: v * 1e3 for k, v in found.items()}, calls


def test_bisection_around_good_guesses_takes_one_round():
    found, calls = search({("pe", 0): 11.3, ("pe", 4): -1.1, ("mo", 4): -2.9},
                          {("pe", 0): 10.0, ("pe", 4): -1.2, ("mo", 4): -1.2},
                          offset.TRIM_WINDOWS)
    assert found[("pe", 0)] == pytest.approx(11.3, abs=0.45)
    assert found[("pe", 4)] == pytest.approx(-1.1, abs=0.45)
    assert found[("mo", 4)] == pytest.approx(-2.9, abs=0.45)
    assert len(calls) == 1 and all(len(levels) == offset.POINTS for _, levels in calls[0])


@pytest.mark.parametrize("threshold", [7.2, 6.6, 7.7])
def test_code_0_takes_two_levels_when_the_guess_holds(threshold):
    found, calls = search({("me", 0): threshold}, {("me", 0): 7.1}, offset.ZERO_WINDOWS)
    assert found[("me", 0)] == pytest.approx(7.1 if abs(threshold - 7.1) < 0.4 else threshold,
                                             abs=0.45)
    assert len(calls[0][0][1]) == 2
    assert len(calls) == (1 if abs(threshold - 7.1) < 0.4 else 2)


def test_a_wrong_guess_widens_that_entry_alone():
    found, calls = search({("pe", 0): -40.0, ("po", 0): 3.0},
                          {("pe", 0): 5.0, ("po", 0): 3.1}, offset.ZERO_WINDOWS)
    assert found[("pe", 0)] == pytest.approx(-40.0, abs=0.45)
    assert found[("po", 0)] == pytest.approx(3.1)
    assert [key for key, _ in calls[0]] == [("pe", 0), ("po", 0)]
    assert all(key == ("pe", 0) for call in calls[1:] for key, _ in call)
    assert len(calls) > 2


def test_a_wrong_guess_in_either_order_leaves_the_other_entry_alone():
    for order in ([("pe", 0), ("po", 0)], [("po", 0), ("pe", 0)]):
        found, _ = search({("pe", 0): -40.0, ("po", 0): 3.0},
                          {key: {"pe": 5.0, "po": 3.1}[key[0]] for key in order},
                          offset.ZERO_WINDOWS)
        assert found == {("pe", 0): pytest.approx(-40.0, abs=0.45), ("po", 0): pytest.approx(3.1)}


def test_bisection_out_of_every_span_fails():
    with pytest.raises(dacstep.NoFlip):
        search({("pe", 0): 400.0, ("me", 0): 1.0}, {("pe", 0): 0.0, ("me", 0): 1.0},
               offset.ZERO_WINDOWS)


def test_a_garbled_row_fails():
    def decide(entries):
        return [[-1, 1, -1, -1] + [1] * (len(levels) - 4) for _, levels in entries]

    with pytest.raises(dacstep.DecisionError, match="not monotonic"):
        dacstep.bisect_each(decide, {("pe", 3): 0.0}, offset.TRIM_WINDOWS, offset.RESOLUTION)


def test_a_missing_row_fails():
    with pytest.raises(dacstep.DecisionError, match="1 decision rows for 2"):
        dacstep.bisect_each(lambda entries: [[-1, 1]], {("pe", 0): 0.0, ("me", 0): 0.0},
                            offset.ZERO_WINDOWS, offset.RESOLUTION)


def test_draw_bisection_puts_every_slicer_in_one_deck(monkeypatch, tmp_path):
    thresholds_mv = {(0.001, 0.008): 7.0, (0.004, 0.001): -3.0}
    draw = {"pe": (0.001, 0.008), "me": (0.004, 0.001)}
    decks = []

    def deck(header, plan, circuits, common_mode, smooth, dvts):
        decks.append((plan, dvts))
        return ".options klu\n.tran 1p 1.2e-09\n"

    def read_decisions(log, plan):
        _, dvts = decks[-1]
        return [[1 if v * 1e3 > thresholds_mv[dvt] else -1 for v in levels]
                for (_, levels), dvt in zip(plan, dvts)]

    ran = []
    monkeypatch.setattr(offset.dacstep, "deck", deck)
    monkeypatch.setattr(offset.dacstep, "read_decisions", read_decisions)
    monkeypatch.setattr(offset, "run_shunted", lambda text, folder, name: ran.append(text) or ({}, ""))
    found, runs = offset.thresholds("* header\n", tmp_path, ROOT / "circuits", 0.45, draw,
                                    {("me", 0): -3.1, ("pe", 0): 7.1}, offset.ZERO_WINDOWS)
    assert runs == 1 and len(decks) == 1
    assert found == {("pe", 0): pytest.approx(7.1), ("me", 0): pytest.approx(-3.1)}
    assert decks[0][1] == [draw["me"], draw["pe"]]
    assert ".options klu noopiter" in ran[0] and ".tran 1p 1.2e-09 0 4e-12" in ran[0]


def test_guesses_follow_the_mismatch_sign():
    guessed = offset.threshold_guesses(-4, 2.4, (0.005, 0.012))
    assert guessed[0] == pytest.approx(7.0)
    assert guessed[-4] == pytest.approx(-1.56)
    assert offset.threshold_guesses(0, 2.4, (0.012, 0.005)) == pytest.approx({0: -7.0})


def test_secant_step_and_its_fallback():
    assert offset.secant_step(10, -24.0, -0.3, 2.6) == pytest.approx(2.37)
    assert offset.secant_step(-10, 24.0, 0.3, 2.6) == pytest.approx(2.37)
    assert offset.secant_step(2, -5.0, -0.2, 2.6) == 2.6


# Logic against transistors

def results_with(trims):
    return [{"seed": i + 1, "slicers": {s: {"trim": t[s]} for s in SLICERS}}
            for i, t in enumerate(trims)]


def test_disagreement_counts_draws_beyond_one_code():
    base = {"pe": 3, "me": -7, "po": 0, "mo": 12}
    results = results_with([base, base, base])
    logic = [{"trims": dict(base, pe=4)}, {"trims": dict(base, me=-9)},
             {"trims": dict(base, mo=14, po=-2)}]
    assert offset.disagreements(results, logic) == 2
    assert offset.disagreements(results, [{"trims": dict(base)}] * 3) == 0


def test_disagreement_without_logic_trims_fails():
    results = results_with([{s: 0 for s in SLICERS}])
    with pytest.raises(OffsetError):
        offset.disagreements(results, [{"trims": {"pe": 0}}])
    with pytest.raises(OffsetError):
        offset.disagreements(results, [])


def test_draw_params_put_thresholds_where_measured():
    result = {"seed": 3, "slicers": {s: {"before_mv": -12.0 + i, "step_mv": 2.5}
                                     for i, s in enumerate(SLICERS)}}
    params = offset.draw_params(result, "ss")
    assert params.threshold_mv("po", 5) == pytest.approx(-10.0 + 12.5)
    assert params.threshold_mv("pe", -CODE_BITS) == pytest.approx(-12.0 - 17.5)


def test_a_failed_run_is_tried_with_the_next_shunt(monkeypatch):
    tried = []

    def run(deck, folder, name):
        tried.append(deck.split("rshunt=")[1].split()[0])
        if len(tried) == 1:
            raise offset.spice.SimulationError("timestep too small")
        return {}, "log"

    monkeypatch.setattr(offset.spice, "run", run)
    assert offset.run_shunted(".options klu\n", "folder", "deck") == ({}, "log")
    assert tried == ["1e+09", "3e+09"]


def test_a_run_that_fails_with_every_shunt_fails(monkeypatch):
    def run(deck, folder, name):
        raise offset.spice.SimulationError("timestep too small")

    monkeypatch.setattr(offset.spice, "run", run)
    with pytest.raises(offset.spice.SimulationError):
        offset.run_shunted(".options klu\n", "folder", "deck")


def test_step_ceiling_follows_the_models():
    assert offset.max_step_of("ss", {}) == 4e-12
    assert offset.max_step_of("ss_cold", {}) == 4e-12
    assert offset.max_step_of("tt", {}) == 1e-12
    assert offset.max_step_of("ss", {"process": "FF"}) == 1e-12
    assert offset.max_step_of("nokit", {}) == 1e-12


def test_main_passes_its_own_options_and_prints_the_step(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    seen = []

    def run(corner, cells, folder, draws, workers, max_step, transmitter):
        seen.append((corner.name, folder, draws, workers, max_step, transmitter))
        return {"residual_mv": 0.4}

    monkeypatch.setattr(offset, "run", run)
    argv = ["--corner", "ss", "--folder", str(tmp_path), "--draws", "3", "--workers", "2"]
    assert offset.main(argv) == 0
    assert offset.main(argv + ["--max-step-ps", "2", "--transmitter", "prbs7"]) == 0
    assert seen == [("ss", tmp_path, 3, 2, 4e-12, "static_zero"),
                    ("ss", tmp_path, 3, 2, 2e-12, "prbs7")]
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["residual_mv = 0.4", "max_step_ps = 4"]
    assert lines[3:5] == ["residual_mv = 0.4", "max_step_ps = 2"]


def test_main_refuses_no_draws_or_workers(monkeypatch, capsys):
    monkeypatch.setattr(offset, "run", lambda *args: pytest.fail("ran with no draws"))
    assert offset.main(["--draws", "0"]) == 1
    assert offset.main(["--workers", "0"]) == 1
    assert capsys.readouterr().err.count("offset failed: --workers and --draws") == 2
