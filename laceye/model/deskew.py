# ---------------------------------------------------------------------------
# deskew.py  deskew delay table
# ---------------------------------------------------------------------------
import numpy as np

CODES = 64


class Deskew:

    def __init__(self, delay_ps):
        self.delay_ps = np.asarray(delay_ps, dtype=float)
        if self.delay_ps.size != CODES:
            raise ValueError(f"deskew table needs {CODES} delays")

    @classmethod
    def from_params(cls, parameters):
        return cls(parameters.deskew.delay_ps)

    def delay(self, code):
        code = np.asarray(code)
        if np.any(code < 0) or np.any(code >= CODES):
            raise ValueError(f"deskew code outside 0..{CODES - 1}: {code}")
        return self.delay_ps[code]

    @property
    def step_ps(self):
        return float((self.delay_ps[-1] - self.delay_ps[0]) / (CODES - 1))

    @property
    def range_ps(self):
        return float(self.delay_ps.max() - self.delay_ps.min())
