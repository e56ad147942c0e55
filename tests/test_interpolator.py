from types import SimpleNamespace

import numpy as np
import pytest

from moori import interpolator as pi
from moori import decode, measure, spice

PS = 1e-12
PERIOD = pi.PERIOD


def linear_table(offset=40 * PS):
    return offset + np.arange(64) * pi.STEP


# Decode

def test_selects_change_only_where_their_slot_has_no_weight():
    for code in range(64):
        before, after = decode.phase_select(code), decode.phase_select((code + 1) % 64)
        if before[0] != after[0]:
            assert sum(after[2]) == 16
        if before[1] != after[1]:
            assert sum(after[2]) == 0


# Steps

def test_linear_table_steps_by_one_sixty_fourth_of_the_period():
    table = linear_table()
    assert pi.largest_step(table) == pytest.approx(1.953125 * PS)
    assert pi.smallest_step(table) == pytest.approx(1.953125 * PS)


def test_swapped_pair_gives_a_negative_smallest_step():
    table = linear_table()
    table[[20, 21]] = table[[21, 20]]
    assert pi.smallest_step(table) == pytest.approx(-1.953125 * PS)
    assert pi.largest_step(table) == pytest.approx(2 * 1.953125 * PS)


def test_wrap_from_63_to_0_counts_as_a_step():
    table = linear_table()
    table[63] += 3 * PS
    assert pi.smallest_step(table) == pytest.approx((1.953125 - 3) * PS)
    assert pi.largest_step(table) == pytest.approx((1.953125 + 3) * PS)


def test_largest_step_is_found_at_either_end():
    for code in (1, 62):
        table = linear_table()
        table[code:] += 2 * PS
        assert pi.largest_step(table) == pytest.approx((1.953125 + 2) * PS)


def test_table_of_the_wrong_length_or_with_gaps_fails():
    with pytest.raises(measure.MeasurementError):
        pi.largest_step(linear_table()[:63])
    table = linear_table()
    table[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        pi.smallest_step(table)


# Spacing

def test_edge_a_quarter_period_later_has_no_spacing_error():
    data = linear_table()
    edge = linear_table(offset=40 * PS - 16 * pi.STEP + PERIOD / 4)
    assert pi.spacing_error(data, edge) == pytest.approx(0, abs=1e-18)


def test_offset_edge_gives_its_offset_as_spacing_error():
    data = linear_table()
    for shift in (3 * PS, -3 * PS):
        edge = linear_table(offset=40 * PS + shift)
        assert pi.spacing_error(data, edge) == pytest.approx(3 * PS)


def test_spacing_error_is_taken_at_the_worst_code_in_both_orders():
    data = linear_table()
    for code, shift in ((2, 5 * PS), (60, -5 * PS)):
        edge = linear_table()
        edge[code] += shift
        assert pi.spacing_error(data, edge) == pytest.approx(5 * PS)


def test_spacing_reads_across_the_period_wrap():
    data = linear_table(offset=120 * PS)
    edge = linear_table(offset=120 * PS - PERIOD + 1 * PS)
    assert pi.spacing_error(data, edge) == pytest.approx(1 * PS)


# Unwrap and delays

def test_unwrap_makes_the_table_rise_through_the_period():
    table = linear_table(offset=100 * PS)
    assert np.allclose(pi.unwrap(table % PERIOD), table)


def test_unwrap_puts_the_first_value_inside_one_period():
    table = pi.unwrap(linear_table(offset=130 * PS))
    assert table[0] == pytest.approx(5 * PS)


def test_unwrap_refuses_an_empty_list():
    with pytest.raises(measure.MeasurementError):
        pi.unwrap([])


def square_clock(edges, stop, vdd=0.7, rise=10 * PS, width=60 * PS, low=0.0):
    t = [0.0]
    v = [low]
    for edge in edges:
        t += [edge - rise / 2, edge + rise / 2, edge + width - rise / 2, edge + width + rise / 2]
        v += [low, low + vdd, low + vdd, low]
    t.append(stop)
    v.append(low)
    return np.array(t), np.array(v)


def test_code_delays_tie_each_clock_edge_to_its_mixing_edge():
    starts = [1000 * PS, 1125 * PS]
    # the clock edge of the code before lands after this code's start, and must be passed over
    t = np.linspace(0, 1800 * PS, 18001)
    mix = np.interp(t, *square_clock([1100 * PS, 1227 * PS], 1800 * PS, vdd=0.4, low=-0.2,
                                     rise=20 * PS))
    clock = np.interp(t, *square_clock([1015 * PS, 1140 * PS, 1267 * PS, 1394 * PS], 1800 * PS))
    delays = pi.code_delays(t, clock, mix, 0.7, starts, source_delay=100 * PS)
    assert delays == pytest.approx([(1140 - 100) % 125 * PS, (1267 - 100) % 125 * PS])


def test_a_stopped_clock_fails():
    t, mix = square_clock([1040 * PS, 1167 * PS], 1800 * PS, vdd=0.4, low=-0.2)
    clock = np.zeros_like(t)
    with pytest.raises(measure.MeasurementError):
        pi.code_delays(t, clock, mix, 0.7, [1000 * PS, 1125 * PS], source_delay=100 * PS)


def test_a_mixing_node_that_stops_fails():
    t, clock = square_clock([1075 * PS, 1202 * PS], 1800 * PS)
    mix = np.full_like(t, -0.1)
    with pytest.raises(measure.MeasurementError):
        pi.code_delays(t, clock, mix, 0.7, [1000 * PS, 1125 * PS], source_delay=100 * PS)


def test_garbled_wave_fails():
    t, clock = square_clock([1075 * PS, 1202 * PS], 1800 * PS)
    mix = clock - 0.35
    clock[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        pi.code_delays(t, clock, mix, 0.7, [1000 * PS], source_delay=100 * PS)


# Transition time

def ramp_wave(rise, fall):
    t = np.linspace(0, 300 * PS, 3001)
    v = np.interp(t, [0, 50 * PS, 50 * PS + rise, 180 * PS, 180 * PS + fall, 300 * PS],
                  [0.1, 0.1, 0.6, 0.6, 0.1, 0.1])
    return t, v


def test_transition_is_ten_to_ninety_percent_of_the_own_swing():
    t, v = ramp_wave(40 * PS, 40 * PS)
    assert pi.transition_time(t, v, 0, 300 * PS) == pytest.approx(32 * PS, rel=1e-3)


def test_transition_takes_the_faster_edge_in_both_orders():
    for rise, fall in ((40 * PS, 20 * PS), (20 * PS, 40 * PS)):
        t, v = ramp_wave(rise, fall)
        assert pi.transition_time(t, v, 0, 300 * PS) == pytest.approx(16 * PS, rel=1e-3)


def test_flat_node_fails():
    t = np.linspace(0, 300 * PS, 101)
    with pytest.raises(measure.MeasurementError):
        pi.transition_time(t, np.full_like(t, 0.35), 0, 300 * PS)


# Deck

def test_line_sources_step_the_code_once_a_period():
    text = pi.line_sources("d", 0)
    t16 = next(line for line in text.splitlines() if line.startswith("Vdt16 "))
    changes = pi.change_times()
    # t16 is high at codes 16 and 48 alone, where every unit takes the Q slot
    assert f"{changes[16]:.5e} 0 {changes[16] + pi.LINE_EDGE:.5e} {{vdd}}" in t16
    assert f"{changes[17]:.5e} {{vdd}} {changes[17] + pi.LINE_EDGE:.5e} 0" in t16
    assert t16.count("{vdd}") == 4


def test_select_moves_after_the_unit_that_leaves_its_slot():
    text = pi.line_sources("d", 0)
    s0 = next(line for line in text.splitlines() if line.startswith("Vds0 "))
    change = pi.change_times()[16] + pi.SELECT_LAG
    assert f"{change:.5e} 0 {change + pi.LINE_EDGE:.5e} {{vdd}}" in s0


def test_transitions_move_a_quarter_period_at_each_quadrant():
    starts = pi.transition_starts()
    assert starts[16] - starts[15] == pytest.approx(PERIOD + PERIOD / 4)
    assert starts[15] - starts[14] == pytest.approx(PERIOD)
    edge = pi.transition_starts(offset=pi.EDGE_OFFSET)
    assert np.allclose(np.array(edge) - np.array(starts), PERIOD / 4)


def test_a_quadrant_steps_in_while_the_old_slots_agree():
    starts, changes = pi.transition_starts(), pi.change_times()
    assert starts[15] - changes[15] == pytest.approx(pi.LINE_LEAD)
    assert starts[16] - changes[16] == pytest.approx(pi.LINE_LEAD + PERIOD / 4)
    assert starts[0] - changes[0] == pytest.approx(pi.LINE_LEAD + PERIOD / 4)


def test_edge_lines_settle_at_code_15_and_step_to_16():
    text = pi.line_sources("e", pi.EDGE_OFFSET)
    s0 = next(line for line in text.splitlines() if line.startswith("Ves0 "))
    change = pi.change_times(offset=pi.EDGE_OFFSET)[0] + pi.SELECT_LAG
    assert s0.split("PWL(")[1].startswith(f"0.00000e+00 0 {change:.5e} 0 ")


def test_data_lines_settle_at_code_63():
    text = pi.line_sources("d", 0)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vds1"].split("PWL(")[1].startswith("0.00000e+00 {vdd}")
    assert lines["Vdt1"].split("PWL(")[1].startswith("0.00000e+00 {vdd}")
    assert lines["Vdt2"].split("PWL(")[1].startswith("0.00000e+00 0 ")


def test_the_sweep_steps_once_past_its_last_window():
    text = pi.line_sources("d", 0)
    s1 = next(line for line in text.splitlines() if line.startswith("Vds1 "))
    change = pi.change_times(pi.CODES + 1)[pi.CODES] + pi.SELECT_LAG
    assert f"{change:.5e} {{vdd}} {change + pi.LINE_EDGE:.5e} 0" in s1


def test_figures_take_the_worse_interpolator_in_both_orders():
    plain, bumped = linear_table(), linear_table()
    bumped[30:] += 1 * PS
    quarter = linear_table(offset=40 * PS - 16 * pi.STEP + PERIOD / 4)
    for data, edge in ((bumped, quarter), (plain, quarter + (bumped - plain))):
        figures = pi.figures_of(data, edge, 35 * PS, 300e-6)
        assert figures["interp_largest_step_ps"] == pytest.approx(1.953125 + 1)
        assert figures["interp_smallest_step_ps"] == pytest.approx(1.953125 - 1)
    assert figures["interp_mixing_transition_ps"] == pytest.approx(35)
    assert figures["interp_power_uw"] == pytest.approx(300)


def test_smallest_step_is_found_at_either_end():
    for code in (1, 62):
        table = linear_table()
        table[code:] -= 1.5 * PS
        assert pi.smallest_step(table) == pytest.approx((1.953125 - 1.5) * PS)


def test_a_run_without_its_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pi.spice, "run", lambda text, folder, name: ({}, ""))
    corner = SimpleNamespace(name="tt", header="", vdd=0.7)
    with pytest.raises(spice.SimulationError):
        pi.measure_interpolators(corner, "", tmp_path)


def test_a_run_that_stopped_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pi.spice, "run", lambda text, folder, name: ({}, ""))
    rows = np.column_stack([np.linspace(0, 2e-9, 50)] + [np.zeros(50)] * 7)
    np.savetxt(tmp_path / "wave.txt", rows)
    corner = SimpleNamespace(name="tt", header="", vdd=0.7)
    with pytest.raises(spice.SimulationError):
        pi.measure_interpolators(corner, "", tmp_path)


# Held codes

def _held_clock(delay, count=16, drift=0.0):
    t = np.arange(0, pi.SOURCE_DELAY + count * pi.PERIOD, 0.25e-12)
    rises = pi.SOURCE_DELAY + delay + pi.PERIOD * np.arange(count) + drift * np.arange(count)
    points = [(r + d, v) for r in rises for d, v in ((-6e-12, 0.0), (6e-12, 0.7),
                                                      (50e-12, 0.7), (62e-12, 0.0))]
    times, values = zip(*points)
    return t, np.interp(t, times, values, left=0.0, right=0.0)


@pytest.mark.parametrize("delay", [3e-12, 67.19e-12, 124e-12])
def test_held_delay_reads_the_settled_edges(delay):
    t, clock = _held_clock(delay)
    found = pi.held_delay(t, clock, 0.7, pi.SOURCE_DELAY + 10 * pi.PERIOD)
    assert (found - delay + pi.PERIOD / 2) % pi.PERIOD - pi.PERIOD / 2 == \
        pytest.approx(0.0, abs=0.02e-12)


def test_held_delay_refuses_a_moving_or_missing_clock():
    t, clock = _held_clock(40e-12, drift=0.2e-12)
    with pytest.raises(measure.MeasurementError):
        pi.held_delay(t, clock, 0.7, pi.SOURCE_DELAY + 10 * pi.PERIOD)
    t, clock = _held_clock(40e-12, count=11)
    with pytest.raises(measure.MeasurementError):
        pi.held_delay(t, clock, 0.7, pi.SOURCE_DELAY + 10 * pi.PERIOD)


def _swept(first=20.0):
    data = [first + 125 / 64 * c for c in range(64)]
    return {"data_ps": data, "edge_ps": [v + 31.25 for v in data]}


@pytest.mark.parametrize("data_shift, edge_shift", [(-0.5, -0.63), (0.4, -1.1)])
def test_held_table_moves_each_interpolator_by_its_own_shift(data_shift, edge_shift):
    # code 49's unwrapped entry lies beyond the period, the held delay within it
    swept = _swept(100.0)
    code = 49
    held_data = ((swept["data_ps"][code] + data_shift) % 125) * 1e-12
    held_edge = ((swept["edge_ps"][(code + 16) % 64] + edge_shift) % 125) * 1e-12
    table, data, edge = pi.held_table(swept, code, held_data, held_edge)
    assert data == pytest.approx(data_shift * 1e-12, abs=1e-16)
    assert edge == pytest.approx(edge_shift * 1e-12, abs=1e-16)
    assert table["data_ps"][0] == pytest.approx(100.0 + data_shift, abs=1e-4)
    assert table["edge_ps"][1] == pytest.approx(swept["edge_ps"][1] + edge_shift, abs=1e-4)
    assert swept["data_ps"][0] == 100.0


def test_held_table_refuses_a_short_table():
    with pytest.raises(measure.MeasurementError):
        pi.held_table({"data_ps": [1.0] * 63, "edge_ps": [1.0] * 64}, 3, 1e-12, 1e-12)


def test_held_deck_holds_both_lines_and_stops_after_its_periods():
    corner = SimpleNamespace(header="* tt\n")
    text, stop = pi.deck(corner, "", held=49)
    assert stop == pytest.approx(pi.SOURCE_DELAY + (pi.SETTLE_PERIODS + pi.HELD_PERIODS + 1)
                                 * pi.PERIOD)
    assert "PWL" not in text.split("Xpi_d")[0].split("Vckqn")[-1]
    data, edge = decode.phase_lines(49), decode.phase_lines(1)
    for prefix, levels in (("d", data), ("e", edge)):
        for name, level in levels.items():
            assert f"V{prefix}{name} {prefix}{name} 0 {'{vdd}' if level else 0}\n" in text
