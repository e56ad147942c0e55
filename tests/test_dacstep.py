from pathlib import Path

import numpy as np
import pytest

from moori import dacstep, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slicer"
STANDINS = ROOT / "benches" / "standins"


def comparator(offset_mv, step_mv):
    """A decide() for an ideal slicer whose threshold is offset + code x step."""
    calls = []

    def decide(plan):
        calls.append(plan)
        rows = []
        for code, levels in plan:
            threshold = (offset_mv + code * step_mv) * 1e-3
            rows.append([1 if v > threshold else -1 for v in levels])
        return rows

    return decide, calls


def fake_log(plan, rows, supply=0.7, reset=0.0):
    """A decision log as ngspice would print it for the given decisions."""
    lines = [f"supply = {supply}"]
    for j, (_, levels) in enumerate(plan):
        for k, d in enumerate(rows[j], start=1):
            lines.append(f"decidep_{j}_{k} = {supply if d > 0 else 0.0}")
            lines.append(f"deciden_{j}_{k} = {supply if d < 0 else 0.0}")
            lines.append(f"resetp_{j}_{k} = {reset}")
            lines.append(f"resetn_{j}_{k} = {reset}")
    return "\n".join(lines) + "\n" + spice.DONE_MARK + "\n"


# bisection on a known comparator

@pytest.mark.parametrize("step", [2.4, -2.4])
def test_bisection_finds_known_thresholds(step):
    decide, _ = comparator(offset_mv=1.3, step_mv=step)
    found = dacstep.bisect(decide, [-64, -32, 0, 31, 63])
    for code, volts in found.items():
        assert volts * 1e3 == pytest.approx(1.3 + code * step, abs=0.2)


def test_offset_and_step_tell_2p4_from_4p8_and_the_sign():
    for step in (2.4, -2.4, 4.8):
        decide, _ = comparator(offset_mv=-0.7, step_mv=step)
        found = dacstep.bisect(decide, list(dacstep.OFFSET_CODES))
        offset, slope = dacstep.offset_and_step({c: v * 1e3 for c, v in found.items()})
        assert slope == pytest.approx(step, abs=0.01)
        assert offset == pytest.approx(-0.7, abs=0.2)


def test_each_round_shrinks_the_bracket():
    decide, calls = comparator(offset_mv=0.0, step_mv=2.4)
    dacstep.bisect(decide, [10])
    assert len(calls) == 4
    widths = [plan[0][1][-1] - plan[0][1][0] for plan in calls]
    assert all(b < a / 5 for a, b in zip(widths, widths[1:]))


def test_each_round_stops_at_the_levels_it_needs():
    assert dacstep._needed(7.5e-3, 0.8e-3) == 9
    assert dacstep._needed(7.5e-3, 2e-3) == 3
    assert dacstep._needed(0.6e-3, 0.8e-3) == 0
    assert len(dacstep._levels((0.0, 7.5e-3, 0.0, 7.5e-3), 9, 2e-3)) == 3
    assert len(dacstep._levels((0.0, 75e-3, 0.0, 75e-3), 9, 2e-3)) == 9
    both = dacstep._levels((0.0, 1.6e-3, 5e-3, 9e-3), 9, 0.8e-3)
    assert list(both) == pytest.approx([0.8e-3, 5.8e-3, 6.6e-3, 7.4e-3, 8.2e-3])


def test_a_bracket_within_rounding_of_the_resolution_is_closed():
    # 8 mV cut by six levels gives 1.6 mV brackets, then 0.8 mV within a rounding error
    decide, _ = comparator(offset_mv=1.3, step_mv=2.4)
    found = dacstep.bisect(decide, [0, 1], span=4e-3, resolution=0.8e-3, points=6)
    assert found[0] * 1e3 == pytest.approx(1.3, abs=0.5)
    assert len(dacstep._levels((0.0, 0.8e-3 * (1 + 1e-10), 0.0, 0.8e-3), 9, 0.8e-3)) == 0


def test_a_coarser_code_leaves_the_offset_code_alone():
    fine = {0: 0.8e-3, -32: 0.8e-3, 31: 0.8e-3}
    mixed = {0: 0.8e-3, -32: 2e-3, 31: 2e-3}
    found = {}
    for name, resolution in (("fine", fine), ("mixed", mixed)):
        decide, calls = comparator(offset_mv=1.37, step_mv=2.61)
        found[name] = dacstep.bisect(decide, [-32, 0, 31], resolution=resolution)
        found[name + "_plans"] = calls
    for a, b in zip(found["fine_plans"], found["mixed_plans"]):
        assert list(dict(a)[0]) == list(dict(b)[0])
    assert found["mixed"][0] == found["fine"][0]
    for code in (-32, 31):
        assert found["mixed"][code] * 1e3 == pytest.approx(1.37 + 2.61 * code, abs=1.0)
    levels = {name: sum(len(dict(plan).get(31, ())) for plan in found[name + "_plans"])
              for name in ("fine", "mixed")}
    assert levels["mixed"] < levels["fine"]


def test_a_code_without_a_resolution_fails():
    decide, _ = comparator(offset_mv=0.0, step_mv=2.4)
    with pytest.raises(ValueError, match="resolution"):
        dacstep.bisect(decide, [0, 31], resolution={0: 0.8e-3})


# decisions that can't be trusted

# bisection around a guess

@pytest.mark.parametrize("resolution", [0.8e-3, 2e-3])
def test_a_good_guess_closes_in_one_deck(resolution):
    decide, calls = comparator(offset_mv=7.14, step_mv=2.6)
    found = dacstep.bisect_near(decide, 0, 7.5e-3, resolution)
    assert len(calls) == 1
    assert found == pytest.approx(7.14e-3, abs=resolution / 2)


@pytest.mark.parametrize("guess, decks", [(19e-3, 3), (-5e-3, 3), (120e-3, 5), (-120e-3, 5)])
def test_a_wrong_guess_widens_the_search(guess, decks):
    decide, calls = comparator(offset_mv=7.14, step_mv=2.6)
    found = dacstep.bisect_near(decide, 0, guess, 0.8e-3)
    assert found == pytest.approx(7.14e-3, abs=0.4e-3)
    assert len(calls) == decks
    assert calls[0][0][1][0] == pytest.approx(guess - dacstep.guess_window(0.8e-3))


def test_a_guess_outside_the_whole_span_fails():
    decide, _ = comparator(offset_mv=0.0, step_mv=5.0)
    with pytest.raises(dacstep.NoFlip):
        dacstep.bisect_near(decide, 63, 0.0, 2e-3)


# entries side by side, each with its own windows

WINDOWS = ((2.8e-3, 8, True), (16e-3, 8, True), (dacstep.SPAN, 8, False))


@pytest.mark.parametrize("step", [2.6, -2.6])
def test_entries_side_by_side_find_known_thresholds(step):
    decide, calls = comparator(offset_mv=7.14, step_mv=step)
    guesses = {c: (7.14 + c * step + 0.5) * 1e-3 for c in (-3, 0, 5)}
    found = dacstep.bisect_each(decide, guesses, WINDOWS, 0.85e-3)
    for code, volts in found.items():
        assert volts * 1e3 == pytest.approx(7.14 + code * step, abs=0.4)
    assert len(calls) == 1 and [code for code, _ in calls[0]] == [-3, 0, 5]


def test_an_entry_outside_its_window_moves_on_alone():
    decide, calls = comparator(offset_mv=7.14, step_mv=2.6)
    found = dacstep.bisect_each(decide, {0: 7.3e-3, 4: 30e-3}, WINDOWS, 0.85e-3)
    assert found[4] * 1e3 == pytest.approx(17.54, abs=0.4)
    assert found[0] * 1e3 == pytest.approx(7.14, abs=0.4)
    assert [code for code, _ in calls[0]] == [0, 4]
    assert all([code for code, _ in plan] == [4] for plan in calls[1:])
    assert calls[1][0][1][0] == pytest.approx(30e-3 - 16e-3)


def test_the_last_window_sits_around_zero_and_then_fails():
    decide, calls = comparator(offset_mv=0.0, step_mv=5.0)
    with pytest.raises(dacstep.NoFlip, match="-300.00 and 300.00"):
        dacstep.bisect_each(decide, {63: 0.1}, WINDOWS, 2e-3)
    assert len(calls) == 3


def test_entries_need_a_window():
    decide, _ = comparator(offset_mv=0.0, step_mv=2.6)
    with pytest.raises(ValueError, match="window"):
        dacstep.bisect_each(decide, {0: 0.0}, (), 0.85e-3)


def test_scrambled_decisions_around_a_guess_fail_at_once():
    calls = []

    def decide(plan):
        calls.append(plan)
        return [[-1, 1] + [-1] * (len(levels) - 3) + [1] for _, levels in plan]
    with pytest.raises(dacstep.DecisionError, match="not monotonic"):
        dacstep.bisect_near(decide, 0, 0.0, 0.8e-3)
    assert len(calls) == 1


def test_guesses_must_name_every_code(tmp_path):
    with pytest.raises(ValueError, match="guesses"):
        dacstep.thresholds("* nokit\n", [-32, 31], tmp_path, common_mode=0.57,
                           guesses={-32: -80.0})


def test_threshold_outside_the_span_fails():
    decide, _ = comparator(offset_mv=0.0, step_mv=5.0)
    with pytest.raises(dacstep.DecisionError, match="does not flip"):
        dacstep.bisect(decide, [63])


def test_scrambled_decisions_fail():
    def decide(plan):
        return [[1 if i % 2 else -1 for i in range(len(levels) - 1)] + [1] for _, levels in plan]
    with pytest.raises(dacstep.DecisionError):
        dacstep.bisect(decide, [0])


def test_wrong_number_of_rows_fails():
    with pytest.raises(dacstep.DecisionError):
        dacstep.bisect(lambda plan: [], [0])


def test_a_swap_inside_the_fuzz_is_accepted():
    levels = list(np.linspace(-1e-3, 1e-3, 11))
    edges = dacstep._update((-1.0, 1.0, -1.0, 1.0), levels, [-1] * 5 + [1, -1] + [1] * 4, 0)
    assert edges == pytest.approx((levels[5], levels[6], levels[5], levels[6]))


def test_an_undecided_band_keeps_both_edges():
    levels = [float(v) for v in range(7)]
    edges = dacstep._update((-9.0, 9.0, -9.0, 9.0), levels, [-1, -1, 0, 0, 0, 1, 1], 0)
    assert edges == pytest.approx((1.0, 2.0, 4.0, 5.0))


def test_an_undecided_band_out_of_order_fails():
    levels = [float(v) for v in range(7)]
    with pytest.raises(dacstep.DecisionError):
        dacstep._update((-9.0, 9.0, -9.0, 9.0), levels, [-1, 0, 1, 0, -1, 1, 1], 0)


@pytest.mark.parametrize("threshold", [0.0123, -0.0871])
def test_bisect_finds_the_threshold_through_a_wide_undecided_band(threshold):
    band = 3e-3

    def decide(plan):
        return [[0 if abs(v - threshold) < band else (1 if v > threshold else -1) for v in levels]
                for _, levels in plan]

    found = dacstep.bisect(decide, [0])
    assert found[0] == pytest.approx(threshold, abs=dacstep.RESOLUTION)


# reading the decision log

def test_log_round_trip():
    plan = [(0, [-0.01, 0.0, 0.01]), (31, [0.05, 0.07, 0.09])]
    rows = [[-1, 1, 1], [-1, -1, 1]]
    assert dacstep.read_decisions(fake_log(plan, rows), plan) == rows


def test_missing_decision_fails():
    plan = [(0, [-0.01, 0.01])]
    text = fake_log(plan, [[-1, 1]]).replace("decidep_0_2", "something_else")
    with pytest.raises(dacstep.DecisionError, match="missing"):
        dacstep.read_decisions(text, plan)


def test_garbled_decision_fails():
    plan = [(0, [-0.01, 0.01])]
    text = fake_log(plan, [[-1, 1]]).replace("deciden_0_1 = 0.7", "deciden_0_1 = 0.7.3x")
    with pytest.raises(dacstep.DecisionError):
        dacstep.read_decisions(text, plan)


def test_empty_log_fails():
    with pytest.raises(dacstep.DecisionError):
        dacstep.read_decisions("", [(0, [0.0])])


def test_failed_measurement_fails():
    plan = [(0, [-0.01, 0.01])]
    text = fake_log(plan, [[-1, 1]]) + "meas tran decidep_0_3 find v(outp0) at=1e-9 failed!\n"
    with pytest.raises(dacstep.DecisionError, match="failed"):
        dacstep.read_decisions(text, plan)


def test_both_outputs_high_fails():
    plan = [(0, [0.0])]
    text = fake_log(plan, [[1]]).replace("deciden_0_1 = 0.0", "deciden_0_1 = 0.7")
    with pytest.raises(dacstep.DecisionError, match="both"):
        dacstep.read_decisions(text, plan)


def test_outputs_not_reset_fails():
    plan = [(0, [0.0])]
    with pytest.raises(dacstep.DecisionError, match="not reset"):
        dacstep.read_decisions(fake_log(plan, [[1]], reset=0.4), plan)


def test_deck_drives_each_dac_with_its_code_lines(tmp_path):
    for name in ("slicer.sp", "offset_dac.sp"):
        (tmp_path / name).write_text(f"* {name}\n")
    text = dacstep.deck("* nokit\n", [(-64, [0.0]), (63, [0.0]), (-5, [0.0])], circuits=tmp_path,
                        common_mode=0.55)
    assert "Vp6_0 p6_0 0 {vdd}" in text and "Vp5_0 p5_0 0 {0}" in text
    assert all(f"Vn{k}_1 n{k}_1 0 {{vdd}}" in text for k in range(6))
    assert "Vp6_1 p6_1 0 {0}" in text
    assert "Vp0_2 p0_2 0 {vdd}" in text and "Vp1_2 p1_2 0 {0}" in text and "Vp2_2 p2_2 0 {vdd}" in text
    assert "Vn0_2 n0_2 0 {0}" in text
    lines = " ".join(f"{name}_2" for name in ("p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5".split()))
    assert f"Xd2 {lines} vbdac dacp2 dacn2 vdd 0 offset_dac" in text


def test_codes_outside_seven_bits_fail(tmp_path):
    for bad in (64, -65):
        with pytest.raises(ValueError):
            dacstep.thresholds("* nokit\n", [bad], tmp_path, common_mode=0.55)
    for name in ("slicer.sp", "offset_dac.sp"):
        (tmp_path / name).write_text(f"* {name}\n")
    with pytest.raises(ValueError):
        dacstep.deck("* nokit\n", [(2.5, [0.0])], circuits=tmp_path, common_mode=0.55)


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        dacstep.deck("* nokit\n", [(0, [0.0])], circuits=tmp_path, common_mode=0.55)
    with pytest.raises(ValueError, match="common mode"):
        dacstep.deck("* nokit\n", [(0, [0.0])])


def smooth_value(expression, time):
    """A tanh ladder's voltage at a time, evaluated as ngspice would."""
    return eval(expression.replace("tanh", "np.tanh"), {"np": np, "time": time})


def ladder_value(points, time):
    values = [float(v) for v in points.split()]
    return np.interp(time, values[0::2], values[1::2])


@pytest.mark.parametrize("levels", [[0.5, 0.5008, 0.4992, 0.4992, 0.52],
                                    [0.52, 0.4992, 0.4992, 0.5008, 0.5]])
def test_smooth_ladder_holds_each_level_when_the_slicer_evaluates(levels):
    # the tanh tails leave under 1e-4 of the largest step at the clock edge
    expression = dacstep._smooth_ladder(levels)
    tail = 1e-4 * np.max(np.abs(np.diff(levels)))
    assert smooth_value(expression, 0.0) == pytest.approx(levels[0], abs=1e-9)
    for k, level in enumerate(levels):
        edge = dacstep.FIRST_EDGE + k * dacstep.PERIOD
        assert smooth_value(expression, edge) == pytest.approx(level, abs=tail)
        assert ladder_value(dacstep._ladder(levels), edge) == pytest.approx(level, abs=1e-9)


def test_smooth_ladder_crosses_halfway_where_the_ramp_does():
    levels = [0.5, 0.51]
    middle = dacstep.FIRST_EDGE + 0.55 * dacstep.PERIOD + dacstep.INPUT_EDGE / 2
    assert smooth_value(dacstep._smooth_ladder(levels), middle) == pytest.approx(0.505, abs=1e-9)
    assert ladder_value(dacstep._ladder(levels), middle) == pytest.approx(0.505, abs=1e-9)


def test_smooth_deck_has_no_pwl_sources(tmp_path):
    for name in ("slicer.sp", "offset_dac.sp"):
        (tmp_path / name).write_text("* stand-in\n")
    plan = [(0, [0.0, 1e-3]), (4, [-1e-3, 0.0])]
    text = dacstep.deck("* nokit\n", plan, tmp_path, 0.55, smooth=True)
    assert "pwl(" not in text
    assert len([line for line in text.splitlines() if line.startswith(("Bp", "Bn"))]) == 4
    assert "pwl(" in dacstep.deck("* nokit\n", plan, tmp_path, 0.55)


def test_each_entry_takes_its_own_mismatch(tmp_path):
    for name in ("slicer.sp", "offset_dac.sp"):
        (tmp_path / name).write_text("* stand-in\n")
    plan = [(0, [0.0, 1e-3]), (4, [-1e-3, 0.0])]
    text = dacstep.deck("* nokit\n", plan, tmp_path, 0.55, dvts=[(0.002, -0.001), (0.0, 0.004)])
    slicers = [line for line in text.splitlines() if line.startswith("Xs")]
    assert slicers[0].endswith("slicer dvt_p=0.002 dvt_n=-0.001")
    assert slicers[1].endswith("slicer dvt_p=0.0 dvt_n=0.004")
    with pytest.raises(ValueError, match="1 mismatch pairs for 2 entries"):
        dacstep.deck("* nokit\n", plan, tmp_path, 0.55, dvts=[(0.0, 0.0)])


# one short run on the ASAP7 models

def test_threshold_on_transistors(tmp_path):
    found = dacstep.thresholds(spice.header("tt"), [0, 8], tmp_path, resolution=1e-3)
    assert abs(found["threshold_mv"][0]) < 3.0
    assert found["threshold_mv"][8] > 10.0
    assert found["bias"] in (dacstep.STAND_IN, dacstep.BIAS_GEN)


def test_common_mode_of_the_front_end_on_transistors(tmp_path):
    level = dacstep.front_end_common_mode(spice.header("tt"), tmp_path)
    assert 0.55 < level < 0.60


def test_common_mode_needs_the_front_end(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        dacstep.front_end_common_mode("* nokit\n", tmp_path, circuits=tmp_path)


# offsets and steps for the model

def test_offset_and_step_from_thresholds():
    offset, step = dacstep.offset_and_step({-32: 1.0 - 32 * 2.5, 0: 1.0, 31: 1.0 + 31 * 2.5})
    assert offset == pytest.approx(1.0)
    assert step == pytest.approx(2.5)
    offset, step = dacstep.offset_and_step({-32: 32 * 2.5, 0: -3.0, 31: -31 * 2.5})
    assert (offset, step) == (pytest.approx(-3.0), pytest.approx(-2.5))


def test_offset_and_step_need_three_good_codes():
    with pytest.raises(ValueError, match="missing"):
        dacstep.offset_and_step({-32: -80.0, 31: 77.5})
    with pytest.raises(ValueError):
        dacstep.offset_and_step({-32: -80.0, 0: float("nan"), 31: 77.5})


def fake_thresholds(calls, step_mv=2.6):
    """thresholds() for slicers whose offset is (dvt_n - dvt_p) and whose step is step_mv."""
    def thresholds(header_text, codes, folder, circuits, common_mode, dvt, resolution,
                   guesses=None):
        calls.append((Path(folder).parent.name, common_mode, dvt, list(codes), guesses))
        offset = (dvt[1] - dvt[0]) * 1e3
        return {"threshold_mv": {c: offset + step_mv * c for c in codes}}
    return thresholds


@pytest.mark.parametrize("order", [("pe", "me"), ("me", "pe")])
def test_slicer_offsets_keeps_each_slicer_apart(tmp_path, monkeypatch, order):
    calls = []
    monkeypatch.setattr(dacstep, "thresholds", fake_thresholds(calls))
    monkeypatch.setattr(dacstep, "front_end_common_mode", lambda *args: 0.57)
    draw = {"pe": (0.005, 0.012), "me": (0.004, -0.020)}
    found = dacstep.slicer_offsets("* nokit\n", tmp_path, {s: draw[s] for s in order})
    assert found["pe"]["offset_mv"] == pytest.approx(7.0)
    assert found["me"]["offset_mv"] == pytest.approx(-24.0)
    assert all(found[s]["step_mv"] == pytest.approx(2.6) for s in order)
    assert sorted({name for name, *_ in calls}) == ["me", "pe"]
    assert all(level == 0.57 for _, level, *_ in calls)


@pytest.mark.parametrize("step", [2.4, 4.8])
def test_slicer_offsets_guesses_the_outer_codes_from_code_0(tmp_path, monkeypatch, step):
    calls = []
    monkeypatch.setattr(dacstep, "thresholds", fake_thresholds(calls, step))
    monkeypatch.setattr(dacstep, "front_end_common_mode", lambda *args: 0.57)
    found = dacstep.slicer_offsets("* nokit\n", tmp_path, {"pe": (0.012, 0.005)}, workers=1)
    assert found["pe"]["offset_mv"] == pytest.approx(-7.0)
    assert found["pe"]["step_mv"] == pytest.approx(step)
    (_, _, _, first, offset_guess), (_, _, _, outer, outer_guesses) = calls
    assert first == [0] and offset_guess == {0: pytest.approx(-7.0)}
    assert outer == [-32, 31]
    assert outer_guesses == {-32: pytest.approx(-7.0 - 83.2), 31: pytest.approx(-7.0 + 80.6)}


def test_slicer_offsets_rejects_a_garbled_draw(tmp_path):
    with pytest.raises(ValueError):
        dacstep.slicer_offsets("* nokit\n", tmp_path, {})
    with pytest.raises(ValueError):
        dacstep.slicer_offsets("* nokit\n", tmp_path, {"pe": (0.01,)})
    with pytest.raises(ValueError):
        dacstep.slicer_offsets("* nokit\n", tmp_path, {"pe": (0.01, float("nan"))})


def test_slicer_offsets_needs_its_circuits(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        dacstep.slicer_offsets("* nokit\n", tmp_path, {"pe": (0.0, 0.0)}, circuits=tmp_path)


# the slicer bench on behavioural stand-ins with known answers

def standin_bench(tmp_path, dac):
    names = ("rx_term", "ctle_stage1", "ctle_stage2", "bias_gen", "slicer", "select_latch")
    title, body = (ROOT / "benches" / "slicer.sp").read_text().split("\n", 1)
    head = ".param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15\n"
    head += "".join(f".include {STANDINS / name}.sp\n" for name in names)
    head += f".include {dac}\n"
    body = body.replace(".endc", f"echo {spice.DONE_MARK}\n.endc")
    figures, _ = spice.run(title + "\n" + head + body, tmp_path, "slicer")
    return figures


def test_bench_on_standins(tmp_path):
    figures = standin_bench(tmp_path, STANDINS / "offset_dac.sp")
    assert figures["common_mode_v"] == pytest.approx(0.55)
    assert figures["dac_step_mv"] == pytest.approx(2.4, abs=0.02)
    assert figures["dac_reach_mv"] == pytest.approx(63 * 2.4, abs=1.0)
    assert figures["threshold_plus63_mv"] > 0 > figures["threshold_minus64_mv"]
    assert abs(figures["threshold_code0_mv"]) < 0.7
    assert 34 < figures["resolve_ps"] < 44
    assert figures["resolve_10mv_ps"] == pytest.approx(figures["resolve_ps"], abs=1.0)


def test_bench_shows_a_flipped_dac(tmp_path):
    figures = standin_bench(tmp_path, CASES / "flipped_dac.sp")
    assert figures["dac_step_mv"] == pytest.approx(-2.4, abs=0.02)
    assert figures["threshold_plus63_mv"] < 0


def test_bench_prints_no_step_for_a_threshold_out_of_span(tmp_path):
    try:
        figures = standin_bench(tmp_path, CASES / "wide_dac.sp")
    except spice.SimulationError:
        return
    assert "dac_step_mv" not in figures and "dac_reach_mv" not in figures
