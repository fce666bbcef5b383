"""PRBS-7 as the project defines it (plan, section 10).

Polynomial x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7].  The 7-bit seed gives the first
seven bits, bit i of the seed being b[i]; the sequence continues by the recurrence.
Seeds: read victim 0x7F, write victim 0x55, neighbour A 0x2A, neighbour B 0x33.
"""
from __future__ import annotations

SEED_READ = 0x7F
SEED_WRITE = 0x55
SEED_NEIGHBOUR_A = 0x2A
SEED_NEIGHBOUR_B = 0x33


def prbs7(seed: int, n: int) -> list[int]:
    if not 0 < seed < 128:
        raise ValueError("PRBS-7 seed must be a non-zero 7-bit value")
    b = [(seed >> i) & 1 for i in range(7)]
    while len(b) < n:
        k = len(b)
        b.append(b[k - 6] ^ b[k - 7])
    return b[:n]
