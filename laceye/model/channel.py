# ---------------------------------------------------------------------------
# channel.py  pad voltage from pulse and crosstalk responses
# ---------------------------------------------------------------------------
"""Pad voltage as the superposition of single-bit responses.

A driven bit n contributes a_n h(t - n UI) with a_n = b_n - 1/2 + delta, and
an idle bit (oe low) contributes nothing, so the pad is

    v(t) = idle_v + sum_n a_n h(t - n UI) + sum_n x_n g(t - n UI)

where delta = (mid - idle_v) / swing places long runs exactly at zero_v and
one_v, and x_n = b_n - 1/2 are the neighbours' symbols (0 when idle) through
the crosstalk response g. Responses are linear between their samples and
zero outside them.
"""
import numpy as np


class Channel:

    def __init__(self, dt_ps, t0_ps, victim, aggressor, zero_v, one_v, idle_v, ui_ps):
        self.dt_ps = float(dt_ps)
        self.t0_ps = float(t0_ps)
        self.victim = np.asarray(victim, dtype=float)
        self.aggressor = np.asarray(aggressor, dtype=float)
        self.zero_v = float(zero_v)
        self.one_v = float(one_v)
        self.idle_v = float(idle_v)
        self.ui_ps = float(ui_ps)
        self.time_ps = self.t0_ps + self.dt_ps * np.arange(self.victim.size)
        self.victim_slope = np.gradient(self.victim, self.dt_ps)
        self.aggressor_slope = np.gradient(self.aggressor, self.dt_ps)

    @classmethod
    def from_params(cls, parameters):
        pulse = parameters.pulse
        return cls(pulse.dt_ps, pulse.t0_ps, pulse.victim, pulse.aggressor,
                   pulse.zero_v, pulse.one_v, pulse.idle_v, parameters.ui_ps)

    # -----------------------------------------------------------------------
    # Levels and symbols
    # -----------------------------------------------------------------------

    @property
    def swing_v(self):
        return self.one_v - self.zero_v

    @property
    def mid_offset(self):
        return (0.5 * (self.one_v + self.zero_v) - self.idle_v) / self.swing_v

    @property
    def span_ps(self):
        return self.time_ps[0], self.time_ps[-1]

    def symbols(self, bits, driven=True):
        bits = np.asarray(bits, dtype=float)
        return np.where(driven, bits - 0.5 + self.mid_offset, 0.0)

    @staticmethod
    def aggressor_symbols(bits, driven=True):
        bits = np.asarray(bits, dtype=float)
        return np.where(driven, bits - 0.5, 0.0)

    # -----------------------------------------------------------------------
    # Responses at arbitrary times
    # -----------------------------------------------------------------------

    def victim_at(self, t_ps):
        return np.interp(t_ps, self.time_ps, self.victim, left=0.0, right=0.0)

    def aggressor_at(self, t_ps):
        return np.interp(t_ps, self.time_ps, self.aggressor, left=0.0, right=0.0)

    def victim_slope_at(self, t_ps):
        return np.interp(t_ps, self.time_ps, self.victim_slope, left=0.0, right=0.0)

    def aggressor_slope_at(self, t_ps):
        return np.interp(t_ps, self.time_ps, self.aggressor_slope, left=0.0, right=0.0)

    def taps(self, tau_ps, delays):
        """Victim, aggressor and their slopes at delays x UI + tau, shape (4, ...)."""
        t_ps = np.asarray(delays, dtype=float) * self.ui_ps + np.asarray(tau_ps, dtype=float)[..., None]
        return np.stack([self.victim_at(t_ps), self.aggressor_at(t_ps),
                         self.victim_slope_at(t_ps), self.aggressor_slope_at(t_ps)])

    def delay_range(self, tau_low_ps, tau_high_ps):
        """Bit delays d = j - n that reach a sample at j UI + tau for tau in the range."""
        start, end = self.span_ps
        first = int(np.floor((start - tau_high_ps) / self.ui_ps))
        last = int(np.ceil((end - tau_low_ps) / self.ui_ps))
        return first, last

    # -----------------------------------------------------------------------
    # Direct superposition
    # -----------------------------------------------------------------------

    def pad(self, t_ps, bits, driven=True, neighbours=(), skew_ps=0.0):
        """Pad voltage at times t_ps for bits launched at n UI (n = 0, 1, ...).

        neighbours: sequence of (bits, driven) of each neighbour on the same grid.
        """
        t_ps = np.asarray(t_ps, dtype=float) - skew_ps
        launch = self.ui_ps * np.arange(len(bits))
        offsets = t_ps[..., None] - launch
        v = self.idle_v + (self.victim_at(offsets) * self.symbols(bits, driven)).sum(axis=-1)
        for neighbour_bits, neighbour_driven in neighbours:
            symbols = self.aggressor_symbols(neighbour_bits, neighbour_driven)
            v = v + (self.aggressor_at(offsets) * symbols).sum(axis=-1)
        return v

    def filtered(self, impulse, advance_ps=0.0):
        """Channel with both responses convolved with a discrete impulse on dt_ps.

        advance_ps moves the result earlier, for a window centred on its instant.
        """
        impulse = np.asarray(impulse, dtype=float)
        return Channel(self.dt_ps, self.t0_ps - advance_ps,
                       np.convolve(self.victim, impulse),
                       np.convolve(self.aggressor, impulse),
                       self.zero_v, self.one_v, self.idle_v, self.ui_ps)

    def averaged(self, aperture_ps):
        """Channel seen through a centred boxcar of aperture_ps (itself below one sample)."""
        count = int(round(aperture_ps / self.dt_ps))
        if count < 2:
            return self
        return self.filtered(np.full(count, 1.0 / count), 0.5 * (count - 1) * self.dt_ps)
