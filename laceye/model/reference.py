# ---------------------------------------------------------------------------
# reference.py  rx_refgen level, trim and settling
# ---------------------------------------------------------------------------
"""Reference level of the data slicers, one value per lane.

ref = nominal_v + trim_shift(rtrim) + offset, reached exponentially with
the measured time constant after every rtrim write. rtrim is sign-magnitude,
bit 5 the sign (set: ref rises).
"""
import numpy as np

from laceye.model.slicer import RTRIM_BITS, RTRIM_LIMIT, signed_code


class Reference:

    def __init__(self, nominal_v, trim_shift_mv, settle_tau_ns, offset_mv):
        self.nominal_v = float(nominal_v)
        self.trim_shift_mv = np.asarray(trim_shift_mv, dtype=float)
        if self.trim_shift_mv.size != 2 * RTRIM_LIMIT + 1:
            raise ValueError("reference trim table needs 63 entries")
        self.settle_tau_ns = float(settle_tau_ns)
        self.offset_mv = np.atleast_1d(np.asarray(offset_mv, dtype=float))
        self.codes = np.zeros(self.offset_mv.size, dtype=int)
        self.target_v = self.nominal_v + 1e-3 * (self.shift_mv(self.codes) + self.offset_mv)
        self.level_v = self.target_v.copy()
        self._decay = {}

    @classmethod
    def from_params(cls, parameters, offset_mv):
        ref = parameters.ref
        return cls(ref.nominal_v, ref.trim_shift_mv, ref.settle_tau_ns, offset_mv)

    def shift_mv(self, code):
        return self.trim_shift_mv[signed_code(code, RTRIM_BITS) + RTRIM_LIMIT]

    def write(self, lane, code):
        """New target for one lane; the level follows through settle()."""
        self.codes[lane] = code
        self.target_v[lane] = self.nominal_v + 1e-3 * (self.shift_mv(code) + self.offset_mv[lane])

    def settle(self, time_ns):
        """Move every lane's ref towards its target for time_ns."""
        if time_ns not in self._decay:
            self._decay[time_ns] = np.exp(-time_ns / self.settle_tau_ns)
        self.level_v = self.target_v + (self.level_v - self.target_v) * self._decay[time_ns]
        return self.level_v
