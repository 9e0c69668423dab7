# ---------------------------------------------------------------------------
# sar.py  Reference trim search of the comparator
# ---------------------------------------------------------------------------

import math
import numbers

LSB = 0.75e-3
CODE_MID = 16
CODE_MAX = 31
BITS = 5


def _check_offset(vos_raw):
    if isinstance(vos_raw, bool) or not isinstance(vos_raw, numbers.Real):
        raise TypeError(f"raw offset must be a number of volts, got {vos_raw!r}")
    if not math.isfinite(vos_raw):
        raise ValueError(f"raw offset must be finite, got {vos_raw!r}")


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code must be 0 to {CODE_MAX}, got {code}")


def residual(vos_raw, code, search=False):
    """Trip point in volts at a trim code, with the half step while SEARCH is high."""
    _check_offset(vos_raw)
    _check_code(code)
    half_step = LSB / 2 if search else 0.0
    return vos_raw - (code - CODE_MID) * LSB + half_step


def comparator(vos_raw, code, search):
    """OUT with INP and INN shorted: 1 when the inputs sit above the trip point."""
    return 1 if 0.0 > residual(vos_raw, code, search) else 0


def final_code(vos_raw):
    """Code that the state machine holds after a search at this raw offset."""
    _check_offset(vos_raw)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)

        # keep the bit while the correction is still short
        if comparator(vos_raw, trial, search=True) == 0:
            code = trial
    return code
