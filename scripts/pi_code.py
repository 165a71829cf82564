"""Interpolator code to mixer weights and signs, as the logic's pi_decode."""

from typing import NamedTuple

CODES = 64
UNITS = 16

# leading and trailing pair of each quadrant, and its signs (si, sq)
QUADRANTS = (
    ("I", 0, 0),
    ("Q", 1, 0),
    ("I", 1, 1),
    ("Q", 0, 1),
)


class PiCode(NamedTuple):
    wi: int
    si: int
    sq: int

    @property
    def i_weight(self):
        return bin(self.wi).count("1")

    @property
    def q_weight(self):
        return UNITS - self.i_weight

    def bits(self):
        """Thermometer bits in port order, wi[15] first."""
        return [(self.wi >> j) & 1 for j in reversed(range(UNITS))]


def decode(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code {code!r} is not an integer")
    code %= CODES
    quadrant, k = divmod(code, UNITS)
    leading, si, sq = QUADRANTS[quadrant]
    i_weight = UNITS - k if leading == "I" else k

    # the lowest bits go high first
    wi = (1 << i_weight) - 1
    return PiCode(wi, si, sq)


def phasor(code):
    """Ideal output phasor (I, Q) of a code, for checks."""
    word = decode(code)
    i = word.i_weight * (-1 if word.si else 1)
    q = word.q_weight * (-1 if word.sq else 1)
    return i, q
