"""PRBS generators of the receiver's test patterns."""

import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1): b[n] = b[n-7] xor b[n-6], started from a 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit value")
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < 127:
        bits.append(bits[-7] ^ bits[-6])

    # Every nonzero seed gives the whole 127-bit period, so one period is repeated
    return np.resize(np.array(bits, dtype=np.int8), max(count, 0))


def self_sync_errors(bits):
    """Checks of r[n] xor r[n-6] xor r[n-7] that fail, one per bit from the eighth on."""
    r = np.asarray(bits, dtype=np.int8)
    if len(r) < 8:
        raise ValueError("a PRBS7 check needs at least 8 bits")
    return r[7:] ^ r[1:-6] ^ r[:-7]


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1): b[n] = b[n-31] xor b[n-28], started from a 31-bit seed."""
    if not 0 < seed < 1 << 31:
        raise ValueError("a PRBS31 seed must be a nonzero 31-bit value")
    bits = np.zeros(max(count, 31), dtype=np.int8)
    bits[:31] = [(seed >> (30 - i)) & 1 for i in range(31)]

    # 28 new bits at a time, because none of them depends on another of the same block
    n = 31
    while n < count:
        m = min(28, count - n)
        bits[n:n + m] = bits[n - 31:n - 31 + m] ^ bits[n - 28:n - 28 + m]
        n += m
    return bits[:count]


def seed_of(bits):
    """The seed that restarts a generator from these bits, earliest bit as the MSB."""
    value = 0
    for b in bits:
        value = (value << 1) | int(b)
    return value
