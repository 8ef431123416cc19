"""PRBS7 pattern source for the lane benches and the model.

Polynomial x^7 + x^6 + 1, a Fibonacci LFSR in the ITU-T O.150 form: the outputs of stages 6 and 7
are added modulo 2 and fed back into stage 1, and the fed-back bit is the output. In bits,

    b[n] = b[n-6] XOR b[n-7]

where the seed supplies the seven bits before the first output: b[-1] is seed bit 0 (stage 1),
..., b[-7] is seed bit 6 (stage 7). The sequence repeats every 2^7 - 1 = 127 bits and holds
64 ones and 63 zeros a period; its longest runs are one run of 7 ones and one run of 6 zeros.
"""

import numpy as np

PRBS7_PERIOD = 127  # bits, 2^7 - 1


def prbs7(nbits, seed=0x7F):
    """First `nbits` bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array of 0 and 1.

    Register s (7 bits, bit 6 = stage 7) starts at `seed`; each bit:
        b = s[6] XOR s[5]            # stages 7 and 6
        s = ((s << 1) | b) & 0x7F    # shift towards stage 7, b into stage 1
    i.e. b[n] = b[n-6] XOR b[n-7]. With seed 0x7F the first bits are 0000001000001100...

    Raises ValueError for a seed outside 1..127 (the all-zero state locks up) or nbits < 0.
    """
    nbits = int(nbits)
    seed = int(seed)
    if nbits < 0:
        raise ValueError(f"nbits must be >= 0, got {nbits}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value (1..127), got {seed}")
    bits = np.empty(nbits, dtype=np.uint8)
    s = seed
    for n in range(nbits):
        b = ((s >> 6) ^ (s >> 5)) & 1  # b[n] = b[n-7] XOR b[n-6]
        s = ((s << 1) | b) & 0x7F
        bits[n] = b
    return bits
