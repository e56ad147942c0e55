import numpy as np
import pytest

from moori import dacstep, spice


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


def test_step_fit_tells_2p4_from_4p8_and_the_sign():
    for step in (2.4, -2.4, 4.8):
        decide, _ = comparator(offset_mv=-0.7, step_mv=step)
        found = dacstep.bisect(decide, [-32, 31])
        slope, offset = dacstep.fit_step({c: v * 1e3 for c, v in found.items()})
        assert slope == pytest.approx(step, abs=0.01)
        assert offset == pytest.approx(-0.7, abs=0.2)


def test_step_fit_over_several_codes():
    slope, offset = dacstep.fit_step({-32: -76.8 + 1.0, 0: 1.0, 31: 74.4 + 1.0})
    assert slope == pytest.approx(2.4)
    assert offset == pytest.approx(1.0)


def test_step_fit_needs_two_numbers():
    with pytest.raises(ValueError):
        dacstep.fit_step({5: 12.0})
    with pytest.raises(ValueError):
        dacstep.fit_step({-32: float("nan"), 31: 74.0})


def test_each_round_shrinks_the_bracket():
    decide, calls = comparator(offset_mv=0.0, step_mv=2.4)
    dacstep.bisect(decide, [10])
    assert len(calls) == 4
    widths = [plan[0][1][-1] - plan[0][1][0] for plan in calls]
    assert all(b < a / 5 for a, b in zip(widths, widths[1:]))


# decisions that can't be trusted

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
    low, high = dacstep._narrow(levels, [-1] * 5 + [1, -1] + [1] * 4, 0)
    assert low == pytest.approx(levels[5]) and high == pytest.approx(levels[6])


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


def test_codes_outside_seven_bits_fail():
    assert dacstep.code_bits(-64) == [0, 0, 0, 0, 0, 0, 1]
    assert dacstep.code_bits(63) == [1, 1, 1, 1, 1, 1, 0]
    assert dacstep.code_bits(-1) == [1] * 7
    for bad in (64, -65, 2.5):
        with pytest.raises(ValueError):
            dacstep.code_bits(bad)


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        dacstep.deck("* nokit\n", [(0, [0.0])], circuits=tmp_path)


# one short run on the ASAP7 models

def test_threshold_on_transistors(tmp_path):
    found = dacstep.thresholds(spice.header("tt"), [0, 8], tmp_path, resolution=1e-3)
    assert abs(found["threshold_mv"][0]) < 3.0
    assert found["threshold_mv"][8] > 10.0
    assert found["bias"] in (dacstep.STAND_IN, dacstep.BIAS_GEN)
