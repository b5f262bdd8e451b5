# ==============================================================================
# mash.py                        bit-exact reference of the MASH 1-1 modulator
# ==============================================================================

import numpy as np

WIDTH = 24
FULL_SCALE = 1 << WIDTH

DITHER_SEED = 0x5B3CA7
DITHER_BITS = 23
DITHER_TAPS = (22, 17)

RESIDUE1_RESET = 0x555555
RESIDUE2_RESET = 0xAAAAAA
RESET_MODULUS = 30


def fraction_word(ratio):
    """(n_int, frac) of a division ratio, frac rounded to 24 bits."""
    n_int = int(np.floor(ratio))
    frac = int(round((ratio - n_int) * FULL_SCALE))
    if frac == FULL_SCALE:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def offsets(frac, cycles, seed=DITHER_SEED):
    """Second-stage output y (-1 to +2) of each divider cycle after reset.

    Both accumulators add in the same cycle, the second one taking the
    first one's new residue, and y = c1 + c2 - c2 of the cycle before.
    The dither LFSR adds its bit 0 to the first accumulator's input.
    """
    if not 0 <= frac < FULL_SCALE:
        raise ValueError(f"frac {frac} is outside 0 to 2^{WIDTH} - 1")
    if seed == 0 or seed >> DITHER_BITS:
        raise ValueError(f"dither seed {seed:#x} must be a nonzero {DITHER_BITS}-bit value")

    residue1, residue2 = RESIDUE1_RESET, RESIDUE2_RESET
    carry2_last = 0
    dither = seed
    result = np.empty(cycles, dtype=int)
    for cycle in range(cycles):
        sum1 = residue1 + frac + (dither & 1)
        carry1, residue1 = sum1 >> WIDTH, sum1 & (FULL_SCALE - 1)
        sum2 = residue2 + residue1
        carry2, residue2 = sum2 >> WIDTH, sum2 & (FULL_SCALE - 1)
        result[cycle] = carry1 + carry2 - carry2_last
        carry2_last = carry2

        feedback = ((dither >> DITHER_TAPS[0]) ^ (dither >> DITHER_TAPS[1])) & 1
        dither = ((dither << 1) | feedback) & ((1 << DITHER_BITS) - 1)
    return result


def moduli(n_int, frac, cycles, seed=DITHER_SEED):
    """Modulus word after each of the first cycles clock edges after reset."""
    if not 0 <= n_int < 64:
        raise ValueError(f"n_int {n_int} does not fit 6 bits")
    return (n_int + offsets(frac, cycles, seed)) & 0x3F
