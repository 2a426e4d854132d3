# ---------------------------------------------------------------------------
# clocking.py  sampling instants of the data and monitor slicers
# ---------------------------------------------------------------------------
"""Sampling instants in the ck0 time base.

Data slicer k samples in every 250 ps clock period m at

    t = 250 m + phase(2k) + deskew(code) + sample_delay + rj + edge

and the monitor at phase(mon_phase) + mon_phsel_delay + deskew(mon_deskew)
+ its own sample delay. The DLL phases are unwrapped in order from ph0.
rj is the random jitter of each decision. edge is the received clock's
crosstalk, a bounded term spread uniformly over ±edge_spread/2, drawn once
per clock edge and shared by every lane: ph0..ph3 follow the rising edge of
the received clock and ph4..ph7 the falling one. A lane's channel skew
delays its data, so it moves the data instead of these instants.
"""
import numpy as np

from laceye.model.deskew import Deskew

PERIOD_PS    = 250.0
PHASES       = 8
DATA_PHASES  = np.array([0, 2, 4, 6])

# A monitor decision that changes within 30 ps of a capture edge of rx_monret
# is read as a random bit on that copy. 30 ps is the clearance the logic
# keeps when it picks the copy, so a wrong pick shows as noise in the scan.
CAPTURE_WINDOW_PS = 30.0


class Clocking:

    def __init__(self, phase_ps, mon_phsel_delay_ps, edge_spread_ps, data_sample_delay_ps,
                 mon_sample_delay_ps, mon_clk_to_q_ps, deskew):
        phase_ps = np.asarray(phase_ps, dtype=float)
        if phase_ps.size != PHASES:
            raise ValueError("the DLL gives 8 phases")
        self.phase_ps = phase_ps[0] + np.mod(phase_ps - phase_ps[0], PERIOD_PS)
        self.mon_phsel_delay_ps = float(mon_phsel_delay_ps)
        self.edge_spread_ps = float(edge_spread_ps)
        self.data_sample_delay_ps = float(data_sample_delay_ps)
        self.mon_sample_delay_ps = float(mon_sample_delay_ps)
        self.mon_clk_to_q_ps = float(mon_clk_to_q_ps)
        self.deskew = deskew

    @classmethod
    def from_params(cls, parameters):
        dll = parameters.dll
        return cls(dll.phase_ps, dll.mon_phsel_delay_ps, dll.edge_spread_ps,
                   parameters.rx_slicer.sample_delay_ps, parameters.mon_slicer.sample_delay_ps,
                   parameters.mon_slicer.clk_to_q_ps, Deskew.from_params(parameters))

    # -----------------------------------------------------------------------
    # Instants within clock period 0
    # -----------------------------------------------------------------------

    def data_instants(self, deskew_code):
        """Sampling instant of data slicers 0..3, shape (..., 4)."""
        delay = self.deskew.delay(deskew_code)
        return self.phase_ps[DATA_PHASES] + (delay + self.data_sample_delay_ps)[..., None]

    def monitor_clock(self, mon_phase, mon_deskew):
        mon_phase = np.asarray(mon_phase)
        if np.any(mon_phase < 0) or np.any(mon_phase >= PHASES):
            raise ValueError(f"monitor phase outside 0..7: {mon_phase}")
        return self.phase_ps[mon_phase] + self.mon_phsel_delay_ps + self.deskew.delay(mon_deskew)

    def monitor_instant(self, mon_phase, mon_deskew):
        return self.monitor_clock(mon_phase, mon_deskew) + self.mon_sample_delay_ps

    def monitor_decision(self, mon_phase, mon_deskew):
        """Time at which the monitor decision reaches rx_monret."""
        return self.monitor_clock(mon_phase, mon_deskew) + self.mon_clk_to_q_ps

    # -----------------------------------------------------------------------
    # Capture of the monitor decision
    # -----------------------------------------------------------------------

    def capture_unsafe(self, mon_phase, mon_deskew):
        """(m0, m1) flags: True where the decision lands within the capture aperture."""
        decision = self.monitor_decision(mon_phase, mon_deskew)
        rising = self.phase_ps[0]
        falling = rising + 0.5 * PERIOD_PS
        return (_distance(decision, rising) < CAPTURE_WINDOW_PS,
                _distance(decision, falling) < CAPTURE_WINDOW_PS)

    # -----------------------------------------------------------------------
    # Clock edge terms
    # -----------------------------------------------------------------------

    def edge_terms(self, rng, periods):
        """Edge displacement of the received clock, shape (periods, 2) for rising, falling."""
        half = 0.5 * self.edge_spread_ps
        return rng.uniform(-half, half, size=(periods, 2))

    @staticmethod
    def edge_of(phase):
        """0 for phases that follow the rising clock edge, 1 for the falling one."""
        return np.asarray(phase) // (PHASES // 2)


def _distance(time_ps, edge_ps):
    offset = np.mod(np.asarray(time_ps) - edge_ps + 0.5 * PERIOD_PS, PERIOD_PS) - 0.5 * PERIOD_PS
    return np.abs(offset)
