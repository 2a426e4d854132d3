# ---------------------------------------------------------------------------
# amplifier.py  rx_amp as linear response then static curve
# ---------------------------------------------------------------------------
"""rx_amp as a Wiener model.

The pad waveform is filtered by the amplifier's normalised small-signal
step response (unity DC gain, delay included), and the filtered voltage is
mapped through the static DC curve, so the gain and inversion come from the
curve and the amplifier limits on long runs as it does in the block run.
Because the filter is linear it is applied once to the pulse responses.
"""
import numpy as np


class Amplifier:

    def __init__(self, curve_in_v, curve_out_v, step_dt_ps, step):
        self.curve_in_v = np.asarray(curve_in_v, dtype=float)
        self.curve_out_v = np.asarray(curve_out_v, dtype=float)
        self.step_dt_ps = float(step_dt_ps)
        self.step = np.asarray(step, dtype=float)

    @classmethod
    def from_params(cls, parameters):
        amp = parameters.amp
        return cls(amp.curve_in_v, amp.curve_out_v, amp.step_dt_ps, amp.step)

    def transfer(self, v_in):
        """Static output for a (filtered) input, held flat beyond the sweep."""
        return np.interp(v_in, self.curve_in_v, self.curve_out_v)

    def gain(self, v_in):
        """Small-signal slope of the curve at v_in (negative for the inverter)."""
        slope = np.gradient(self.curve_out_v, self.curve_in_v)
        return np.interp(v_in, self.curve_in_v, slope)

    def impulse(self, dt_ps):
        """Step increments resampled on dt_ps, summing to exactly 1."""
        step_time = self.step_dt_ps * np.arange(self.step.size)
        grid = np.arange(0.0, step_time[-1] + dt_ps, dt_ps)
        step = np.interp(grid, step_time, self.step) / self.step[-1]
        return np.diff(step, prepend=0.0)

    def filter(self, channel):
        return channel.filtered(self.impulse(channel.dt_ps))
