"""DTC codes that a channel uses, and figures measured at a few codes taken over them."""

from functools import lru_cache
from types import SimpleNamespace

import numpy as np

from fracn import dsm

from .spur import GAIN_MAX, GAIN_MIN

# whole fractional periods of every channel, since each divides 2^16
CYCLES = 1 << dsm.FRAC_BITS


class CodesError(ValueError):
    pass


def lms_gain(p, n):
    """Gain (quarter LSBs a period) at which codes 16 to 16 + g/4 span one period of the
    channel on the measured transfer, where sign-sign LMS settles."""
    delay = p.dtc.delay_s
    period = 1 / (n * p.fref_hz)
    target = delay[dsm.CODE_BIAS] + period
    if target > delay[-1]:
        raise CodesError(f"N = {n}: one period ({period * 1e12:.1f} ps) above code {dsm.CODE_BIAS} "
                         f"passes the DTC's last code")
    code = float(np.interp(target, delay, np.arange(delay.size)))
    gain = int(round(4 * (code - dsm.CODE_BIAS)))
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise CodesError(f"N = {n}: gain {gain} is outside {GAIN_MIN}..{GAIN_MAX}")
    return gain


@lru_cache(maxsize=64)
def _sequence(nint, nfrac, gain, cycles):
    pairs = dsm.sequence(nint, nfrac, gain, cycles)
    return np.array([code for _, code in pairs[1:]], dtype=int)


def channel_codes(p, n, cycles=CYCLES):
    """The modulator's codes over `cycles` divider cycles, with the gain that LMS reaches."""
    nint, nfrac = dsm.channel(n)
    gain = lms_gain(p, n)
    codes = _sequence(nint, nfrac, gain, cycles)
    share = np.bincount(codes, minlength=dsm.CODE_MAX + 1) / codes.size
    return SimpleNamespace(n=n, gain=gain, codes=codes, share=share, mean=float(np.mean(codes)),
                           low=int(codes.min()), high=int(codes.max()))


def check_table(codes, where):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise CodesError(f"{where}: codes must rise, two or more")
    if codes[0] != 0 or codes[-1] != dsm.CODE_MAX:
        raise CodesError(f"{where}: codes must run from 0 to {dsm.CODE_MAX}, not {codes[0]} to {codes[-1]}")
    return codes


def at_code(codes, values, code):
    """A figure at one code, straight between the measured codes."""
    codes = check_table(codes, "table")
    if not codes[0] <= code <= codes[-1]:
        raise CodesError(f"code {code} lies outside {codes[0]}..{codes[-1]}")
    return float(np.interp(code, codes, np.asarray(values, dtype=float)))


def weights(codes, share):
    """Weight of each measured code such that sum(w * y) is the mean of y over the codes'
    shares, y being straight between the measured codes."""
    codes = check_table(codes, "table")
    share = np.asarray(share, dtype=float)
    if share.size != dsm.CODE_MAX + 1 or np.any(share < 0) or not np.isclose(share.sum(), 1.0):
        raise CodesError("the code shares must be 256 non-negative values summing to 1")
    result = np.zeros(codes.size)
    for code in np.nonzero(share)[0]:
        k = min(int(np.searchsorted(codes, code, side="right")) - 1, codes.size - 2)
        t = (code - codes[k]) / (codes[k + 1] - codes[k])
        result[k] += share[code] * (1 - t)
        result[k + 1] += share[code] * t
    return result


def one_code(code):
    share = np.zeros(dsm.CODE_MAX + 1)
    share[code] = 1.0
    return share
