# ---------------------------------------------------------------------------
# slicer.py  StrongARM decision with offset, trim and noise
# ---------------------------------------------------------------------------
"""Slicer decision.

A slicer decides 1 when (inp - inn) > offset + trim_shift(code) + noise.
The data slicers take inp = ref and inn = the amplifier output; the monitor
takes inp = the amplifier output or the pad and inn = the DAC level. Trim
codes are sign-magnitude, bit 6 the sign (set: positive, threshold rises).
"""
import numpy as np

TRIM_BITS   = 7
TRIM_LIMIT  = 63
RTRIM_BITS  = 6
RTRIM_LIMIT = 31


def signed_code(code, bits):
    """Signed value of a sign-magnitude code of the given width (sign on top)."""
    code = np.asarray(code)
    if np.any(code < 0) or np.any(code >= 1 << bits):
        raise ValueError(f"code outside {bits} bits: {code}")
    magnitude = code & ((1 << (bits - 1)) - 1)
    return np.where(code >> (bits - 1), magnitude, -magnitude)


def signed_trim(code):
    return signed_code(code, TRIM_BITS)


def trim_code(signed):
    """7-bit sign-magnitude code of a signed trim value."""
    if abs(signed) > TRIM_LIMIT:
        raise ValueError(f"trim {signed} outside ±{TRIM_LIMIT}")
    return (1 << 6 | signed) if signed >= 0 else -signed


class Slicer:

    def __init__(self, trim_shift_mv, offset_mv=0.0, noise_mv=0.0):
        self.trim_shift_mv = np.asarray(trim_shift_mv, dtype=float)
        if self.trim_shift_mv.size != 2 * TRIM_LIMIT + 1:
            raise ValueError("trim table needs 127 entries")
        self.offset_mv = offset_mv
        self.noise_mv = noise_mv

    def shift_mv(self, code):
        return self.trim_shift_mv[signed_trim(code) + TRIM_LIMIT]

    def threshold_mv(self, code):
        """Input-referred threshold of (inp - inn) at a 7-bit code."""
        return self.offset_mv + self.shift_mv(code)

    def decide(self, inp_v, inn_v, code, rng=None):
        difference_mv = 1e3 * (np.asarray(inp_v) - np.asarray(inn_v))
        noise = self.noise_mv * rng.standard_normal(np.shape(difference_mv)) if rng is not None else 0.0
        return decide(difference_mv, self.threshold_mv(code), noise)


def decide(difference_mv, threshold_mv, noise_mv=0.0):
    """Decision on (inp - inn) in mV against a threshold, with a drawn noise sample."""
    return difference_mv > threshold_mv + noise_mv
