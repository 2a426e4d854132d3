# ---------------------------------------------------------------------------
# dac.py  monitor reference DAC levels
# ---------------------------------------------------------------------------
import numpy as np

CODES = 128


class Dac:

    def __init__(self, level_v):
        self.level_v = np.asarray(level_v, dtype=float)
        if self.level_v.size != CODES:
            raise ValueError(f"DAC table needs {CODES} levels")

    @classmethod
    def from_params(cls, parameters):
        return cls(parameters.dac.level_v)

    def level(self, code):
        code = np.asarray(code)
        if np.any(code < 0) or np.any(code >= CODES):
            raise ValueError(f"DAC code outside 0..{CODES - 1}: {code}")
        return self.level_v[code]

    @property
    def step_mv(self):
        return 1e3 * float(np.mean(np.diff(self.level_v)))
