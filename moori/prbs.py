"""PRBS generators of the receiver's test patterns."""

import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1): b[n] = b[n-7] xor b[n-6], started from a 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit value")
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return np.array(bits[:count], dtype=np.int8)


def self_sync_errors(bits):
    """Checks of r[n] xor r[n-6] xor r[n-7] that fail, one per bit from the eighth on."""
    r = np.asarray(bits, dtype=np.int8)
    if len(r) < 8:
        raise ValueError("a PRBS7 check needs at least 8 bits")
    return r[7:] ^ r[1:-6] ^ r[:-7]
