import pytest

from moori import decode


# Offset DAC lines

def test_dac_positive_codes_enable_the_n_side_only():
    lines = decode.dac_lines(37)
    assert [lines[f"n{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]
    assert not any(lines[f"p{k}"] for k in range(7))


def test_dac_negative_codes_enable_the_p_side_only():
    lines = decode.dac_lines(-37)
    assert [lines[f"p{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert not any(lines[f"n{k}"] for k in range(6))


def test_dac_rails_and_zero():
    assert decode.dac_lines(-64)["p6"] == 1
    assert sum(decode.dac_lines(-64).values()) == 1
    assert sum(decode.dac_lines(63)[f"n{k}"] for k in range(6)) == 6
    assert sum(decode.dac_lines(0).values()) == 0


def test_dac_weights_give_the_code_back_over_the_range():
    for code in decode.DAC_CODES:
        lines = decode.dac_lines(code)
        n = sum(lines[f"n{k}"] << k for k in range(6))
        p = sum(lines[f"p{k}"] << k for k in range(7))
        assert n - p == code
        assert list(lines) == decode.DAC_LINES


def test_dac_sign_change_moves_side():
    assert decode.dac_lines(1)["n0"] == 1 and decode.dac_lines(1)["p0"] == 0
    assert decode.dac_lines(-1)["p0"] == 1 and decode.dac_lines(-1)["n0"] == 0


@pytest.mark.parametrize("code", [64, -65, 2.5, True, "3"])
def test_dac_refuses_codes_outside_the_range(code):
    with pytest.raises((ValueError, TypeError)):
        decode.dac_lines(code)


# Interpolator lines

def test_phase_quadrant_corners():
    assert decode.phase_select(0) == (0, 0, [0] * 16)
    assert decode.phase_select(16) == (1, 0, [1] * 16)
    assert decode.phase_select(32) == (1, 1, [0] * 16)
    assert decode.phase_select(48) == (0, 1, [1] * 16)


def test_phase_counts_down_in_odd_quadrants():
    assert decode.phase_select(3)[2] == [1] * 3 + [0] * 13
    assert decode.phase_select(17)[2] == [1] * 15 + [0]
    assert decode.phase_select(63) == (0, 1, [1] + [0] * 15)


def test_phase_complements_are_the_inverse_lines():
    for code in range(decode.PHASE_CODES):
        lines = decode.phase_lines(code)
        assert list(lines) == decode.PHASE_LINES
        for name in ["s0", "s1"] + [f"t{k}" for k in range(1, 17)]:
            assert lines[name] + lines[name + "b"] == 1
    assert decode.phase_lines(5)["t5"] == 1 and decode.phase_lines(5)["t6b"] == 1


def test_phase_wrap_from_63_to_0_moves_one_unit():
    last, first = decode.phase_select(63), decode.phase_select(0)
    assert (last[0], last[1]) == (0, 1) and (first[0], first[1]) == (0, 0)
    assert sum(last[2]) - sum(first[2]) == 1


@pytest.mark.parametrize("code", [64, -1, 1.5, None])
def test_phase_refuses_codes_outside_the_range(code):
    with pytest.raises((ValueError, TypeError)):
        decode.phase_lines(code)
