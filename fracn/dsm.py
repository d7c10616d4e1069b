"""Bit-exact model of rtl/fracn_dsm.sv.

Pair k of a sequence is (ratio, dtc_code) after div_clk edge k, with pair 0 the
reset state. The code of pair k delays reference edge k + 1. The divider counts the
ratio of pair k in the cycle that edge k + 2 ends, and the ratio of pair 0 in the
first two cycles.
"""

from fractions import Fraction
from math import gcd

FRAC_BITS = 16
SHAPER_BITS = 18
CODE_BIAS = 16
CODE_MAX = 255
RATIO_MIN = 16
RATIO_MAX = 25
RATIO_LATENCY = 2
GAIN_SAFE = 956


class DsmError(ValueError):
    pass


def _field(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DsmError(f"{name} must be an integer, not {value!r}")
    if not 0 <= value < 1 << bits:
        raise DsmError(f"{name} = {value} does not fit {bits} bits")
    return value


def channel(n):
    """(nint, nfrac) for a division ratio that is a multiple of 2^-16."""
    scaled = Fraction(n) * (1 << FRAC_BITS)
    if scaled.denominator != 1:
        raise DsmError(f"N = {n} is not a multiple of 2^-{FRAC_BITS}")
    nint, nfrac = divmod(scaled.numerator, 1 << FRAC_BITS)
    if not RATIO_MIN <= nint <= RATIO_MAX - (1 if nfrac else 0):
        raise DsmError(f"N = {n} is outside the divider range {RATIO_MIN}..{RATIO_MAX}")
    return nint, nfrac


def fractional_period(nfrac):
    """Divider cycles after which the accumulator repeats."""
    _field("nfrac", nfrac, FRAC_BITS)
    return (1 << FRAC_BITS) // gcd(nfrac, 1 << FRAC_BITS)


def clamp_ratio(total):
    return min(max(total, RATIO_MIN), RATIO_MAX)


def sequence(nint, nfrac, gain, cycles, enable=True):
    """Reset pair followed by the pairs of `cycles` div_clk edges.

    Each pair is (ratio, dtc_code) with ratio the full modulus 16..25.
    enable may be a bool or a list of one bool per edge.
    """
    _field("nint", nint, 5)
    _field("nfrac", nfrac, FRAC_BITS)
    _field("gain", gain, 10)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise DsmError(f"cycles must be a non-negative integer, not {cycles!r}")
    if isinstance(enable, bool):
        enable = [enable] * cycles
    if len(enable) != cycles:
        raise DsmError("enable must give one value per cycle")

    residue = shaper = borrow = 0
    code = CODE_BIAS
    pairs = [(clamp_ratio(nint), code)]
    for on in enable:
        if on:
            product = gain * residue
            total = shaper + (product & ((1 << SHAPER_BITS) - 1))
            shaper = total & ((1 << SHAPER_BITS) - 1)
            code = min(CODE_BIAS + (product >> SHAPER_BITS) + (total >> SHAPER_BITS), CODE_MAX)
            difference = residue - nfrac
            borrow = int(difference < 0)
            residue = difference % (1 << FRAC_BITS)
        else:
            residue = shaper = borrow = 0
            code = CODE_BIAS
        pairs.append((clamp_ratio(nint + borrow), code))
    return pairs


def cycle_ratios(pairs):
    """Ratio counted in each divider cycle, the first cycle first."""
    ratios = [ratio for ratio, _ in pairs]
    return ratios[:1] * (RATIO_LATENCY - 1) + ratios


def lsb_periods(gain):
    """One DTC LSB in oscillator periods."""
    _field("gain", gain, 10)
    if gain == 0:
        raise DsmError("gain 0 has no LSB size")
    return Fraction(4, gain)


def phase_residual(pairs, nint, nfrac, gain):
    """Feedback phase less the DTC delay less the ideal, in periods, per reference edge.

    Entry m - 1 is for reference edge m: the ratios of the first m divider cycles
    summed, less the delay that pair m - 1 puts on that edge, less m N. It is
    -RATIO_LATENCY nfrac / 2^16 when the code is exact, from the second edge on.
    """
    target = Fraction(nint) + Fraction(nfrac, 1 << FRAC_BITS)
    lsb = lsb_periods(gain)
    result = []
    count = 0
    for m, (ratio, (_, code)) in enumerate(zip(cycle_ratios(pairs), pairs), start=1):
        count += ratio
        result.append(count - (code - CODE_BIAS) * lsb - m * target)
    return result
