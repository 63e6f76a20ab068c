# ------------------------------------------------------------------------------
# prbs.py  PRBS7 and PRBS31 bit sequences
# ------------------------------------------------------------------------------

# A seed is the first bits of the sequence, the earliest bit in the most
# significant place, so seed 0x7F starts PRBS7 with seven ones. Every later bit
# follows b[n] = b[n - a] XOR b[n - b] for the polynomial x^b + x^a + 1.

import numpy as np

PRBS7_TAPS = (6, 7)
PRBS31_TAPS = (28, 31)
PRBS7_SEED = 0x7F


def prbs(count: int, seed: int, taps: tuple[int, int]) -> np.ndarray:
    """count bits of the sequence b[n] = b[n - taps[0]] ^ b[n - taps[1]]."""
    short, order = taps
    if not 0 < short < order:
        raise ValueError(f"taps {taps} must satisfy 0 < a < b")
    if int(seed) != seed or not 0 < seed < (1 << order):
        raise ValueError(f"seed {seed!r} must be a non-zero {order}-bit integer")
    if int(count) != count or count < 0:
        raise ValueError(f"count {count!r} must be a non-negative integer")

    bits = np.zeros(max(count, order), dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - k)) & 1 for k in range(order)]

    # blocks of `short` bits depend only on earlier bits
    for start in range(order, count, short):
        stop = min(start + short, count)
        bits[start:stop] = bits[start - short:stop - short] ^ bits[start - order:stop - order]
    return bits[:count]


def prbs7(count: int, seed: int = PRBS7_SEED) -> np.ndarray:
    """PRBS7, x^7 + x^6 + 1."""
    return prbs(count, seed, PRBS7_TAPS)


def prbs31(count: int, seed: int) -> np.ndarray:
    """PRBS31, x^31 + x^28 + 1."""
    return prbs(count, seed, PRBS31_TAPS)


def prbs7_period(seed: int = PRBS7_SEED) -> np.ndarray:
    """One 127-bit period of PRBS7."""
    return prbs7(127, seed)
