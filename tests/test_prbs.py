import numpy as np
import pytest

from moori.prbs import prbs7, prbs31, seed_of


def reference_prbs31(count, state=0x7FFFFFFF):
    """Fibonacci shift register, one bit a step: out = s30, new bit = s30 xor s27."""
    out = []
    for _ in range(count):
        bit = (state >> 30) & 1
        out.append(bit)
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & 0x7FFFFFFF
    return np.array(out, dtype=np.int8)


def test_prbs31_matches_a_shift_register():
    assert np.array_equal(prbs31(2000), reference_prbs31(2000))
    assert np.array_equal(prbs31(500, seed=0x12345), reference_prbs31(500, 0x12345))


def test_prbs31_recurrence_and_balance():
    bits = prbs31(200_000)
    assert not np.any(bits[31:] ^ bits[3:-28] ^ bits[:-31])
    assert bits.mean() == pytest.approx(0.5, abs=0.005)
    # the check is not empty: PRBS7 fails it
    other = prbs7(200)
    assert np.any(other[31:] ^ other[3:-28] ^ other[:-31])


def test_prbs31_restarts_from_its_last_bits():
    whole = prbs31(1000)
    tail = prbs31(1000 - 600 + 31, seed=seed_of(whole[600 - 31:600]))
    assert np.array_equal(tail[31:], whole[600:])


@pytest.mark.parametrize("seed", [0, 1 << 31])
def test_prbs31_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs31(100, seed=seed)


def reference_prbs7(count, state=0x7F):
    """Fibonacci shift register, one bit a step: out = s6, new bit = s6 xor s5."""
    out = []
    for _ in range(count):
        out.append((state >> 6) & 1)
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
    return np.array(out, dtype=np.int8)


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x55])
def test_prbs7_matches_a_shift_register(seed):
    for count in (0, 5, 127, 128, 3000):
        bits = prbs7(count, seed=seed)
        assert bits.dtype == np.int8
        assert np.array_equal(bits, reference_prbs7(count, seed))


def test_prbs7_restarts_from_its_last_bits():
    whole = prbs7(1000)
    tail = prbs7(1000 - 600 + 7, seed=seed_of(whole[600 - 7:600]))
    assert np.array_equal(tail[7:], whole[600:])


@pytest.mark.parametrize("seed", [0, 128])
def test_prbs7_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(100, seed=seed)
