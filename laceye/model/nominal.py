# ---------------------------------------------------------------------------
# nominal.py  hand-set parameters of a typical lane
# ---------------------------------------------------------------------------
"""Hand-set parameter set with round figures near a typical lane.

These values come from no block run. They serve the unit tests and the
logic testbench, which is not tied to a corner: a single-pole channel pulse
with a derivative crosstalk response, a tanh amplifier of gain 2.8 behind a
single-pole response, linear trim, DAC and deskew tables and evenly spaced
DLL phases. A lane built from them trains with an eye of about 0.7 UI and
300 mV at the slicer input.

trim_tables() takes the trim tables and offset sensitivities that
benches/logic/trim_tables.py measured at a corner into the nominal lane, so
the logic testbench can train seeded lanes on a corner's tables.
"""
import json
from pathlib import Path

import numpy as np

from laceye.model import params

VDD          = 0.70
UI_PS        = 62.5
DT_PS        = 1.0
PULSE_PS     = 1200.0
FLIGHT_PS    = 140.0
CHANNEL_TAU_PS = 44.0
SWING_V      = 0.35
MID_V        = 0.35
CROSSTALK    = 0.03

AMP_GAIN     = 2.8
AMP_LIMIT_V  = 0.25
AMP_DELAY_PS = 8.0
AMP_TAU_PS   = 12.0

TRIM_STEP_MV   = 1.5
RTRIM_STEP_MV  = 7.0
REF_TAU_NS     = 10.0
DAC_STEP_MV    = 3.6
DESKEW_BASE_PS = 40.0
DESKEW_STEP_PS = 1.6
PH0_PS         = 95.0
SAMPLE_DELAY_PS = 8.0
MON_CLK_TO_Q_PS = 45.0
PHSEL_DELAY_PS  = 12.0
EDGE_SPREAD_PS  = 4.0

RX_SLICER_DEVICES = [
    ("dvt_m1", 10, 1.0), ("dvt_m2", 10, -1.0),
    ("dvt_m3", 4, 0.25), ("dvt_m4", 4, -0.25),
    ("dvt_m5", 4, 0.15), ("dvt_m6", 4, -0.15),
]
MON_SLICER_DEVICES = [
    ("dvt_m1", 10, 0.5), ("dvt_m2", 10, -0.5),
    ("dvt_m12", 10, 0.5), ("dvt_m13", 10, -0.5),
    ("dvt_m3", 4, 0.2), ("dvt_m4", 4, -0.2),
]
AMP_DEVICES    = [("dvt_pd", 15, -1.6), ("dvt_pu", 20, 1.2)]
REFGEN_DEVICES = [("dvt_pd", 3, -1.6), ("dvt_pu", 4, 1.2)]


def _pole_step(t_ps, tau_ps):
    return np.where(t_ps > 0, 1.0 - np.exp(-np.clip(t_ps, 0, None) / tau_ps), 0.0)


def _devices(table, key):
    return [{"name": name, "nfin": nfin, key: weight} for name, nfin, weight in table]


def data():
    """The nominal parameters as a plain dict in the file's layout."""
    time = np.arange(0.0, PULSE_PS, DT_PS)
    rise = time - FLIGHT_PS
    victim = SWING_V * (_pole_step(rise, CHANNEL_TAU_PS) - _pole_step(rise - UI_PS, CHANNEL_TAU_PS))
    aggressor = CROSSTALK * CHANNEL_TAU_PS * np.gradient(victim, DT_PS)

    curve_in = np.linspace(0.0, VDD, 141)
    curve_out = MID_V - AMP_LIMIT_V * np.tanh(AMP_GAIN * (curve_in - MID_V) / AMP_LIMIT_V)
    step = _pole_step(np.arange(0.0, 200.0, DT_PS) - AMP_DELAY_PS, AMP_TAU_PS)
    step[-1] = 1.0

    signed = np.arange(-63, 64)
    rsigned = np.arange(-31, 32)
    return {
        "schema": params.SCHEMA,
        "corner": "nominal",
        "vdd": VDD,
        "ui_ps": UI_PS,
        "pulse": {
            "dt_ps": DT_PS, "t0_ps": 0.0,
            "zero_v": MID_V - SWING_V / 2, "one_v": MID_V + SWING_V / 2, "idle_v": MID_V,
            "victim": victim.tolist(), "aggressor": aggressor.tolist(),
        },
        "amp": {
            "curve_in_v": curve_in.tolist(), "curve_out_v": curve_out.tolist(),
            "step_dt_ps": DT_PS, "step": step.tolist(),
        },
        "ref": {
            "nominal_v": MID_V,
            "trim_shift_mv": (RTRIM_STEP_MV * rsigned).tolist(),
            "settle_tau_ns": REF_TAU_NS,
        },
        "rx_slicer": {
            "trim_shift_mv": (TRIM_STEP_MV * signed).tolist(),
            "sample_delay_ps": SAMPLE_DELAY_PS,
            "devices": _devices(RX_SLICER_DEVICES, "offset_mv_per_mv"),
        },
        "mon_slicer": {
            "trim_shift_mv": (TRIM_STEP_MV * signed).tolist(),
            "sample_delay_ps": SAMPLE_DELAY_PS,
            "clk_to_q_ps": MON_CLK_TO_Q_PS,
            "devices": _devices(MON_SLICER_DEVICES, "offset_mv_per_mv"),
        },
        "amp_mismatch": {
            "amp": _devices(AMP_DEVICES, "shift_mv_per_mv"),
            "refgen": _devices(REFGEN_DEVICES, "shift_mv_per_mv"),
        },
        "dac": {"level_v": (MID_V + 1e-3 * DAC_STEP_MV * (np.arange(128) - 64)).tolist()},
        "deskew": {"delay_ps": (DESKEW_BASE_PS + DESKEW_STEP_PS * np.arange(64)).tolist()},
        "dll": {
            "vctrl_v": 0.45, "lock_delay_ps": 125.0,
            "phase_ps": np.mod(PH0_PS + 31.25 * np.arange(8), 250.0).tolist(),
            "edge_spread_ps": EDGE_SPREAD_PS,
            "mon_phsel_delay_ps": PHSEL_DELAY_PS,
        },
        "latency": {"decision_cycles": 3, "monitor_cycles": 4},
        "noise": {"jitter_ps_rms": 0.3, "slicer_mv_rms": 1.5},
        "source": {"runs": "none, hand-set round figures"},
    }


def parameters(**changes):
    """Nominal Parameters; changes replace fields as "section.field": value."""
    values = data()
    for key, value in changes.items():
        section, _, field = key.rpartition(".")
        (values[section] if section else values)[field] = value
    return params.from_dict(values)


def write(path, **changes):
    params.save(parameters(**changes), path)
    return path


def trim_tables(path):
    """Changes for parameters() that put a corner's trim tables into the nominal lane.

    The file is one of tests/cases/trim_tables_*.json. The slicers', the
    monitor's and the reference's tables and the matched devices of the
    slicers, rx_amp and rx_refgen come from it, so seeded offsets are drawn
    with that corner's sensitivities; the channel, amplifier and clocks stay
    nominal.
    """
    found = json.loads(Path(path).read_text())
    try:
        changes = {
            "rx_slicer.trim_shift_mv":  found["rx_slicer"]["trim_shift_mv"],
            "rx_slicer.devices":        found["rx_slicer"]["devices"],
            "mon_slicer.trim_shift_mv": found["mon_slicer"]["trim_shift_mv"],
            "mon_slicer.devices":       found["mon_slicer"]["devices"],
            "ref.trim_shift_mv":        found["ref"]["trim_shift_mv"],
            "ref.settle_tau_ns":        found["ref"]["settle_tau_ns"],
            "amp_mismatch.amp":         found["amp_mismatch"]["amp"],
            "amp_mismatch.refgen":      found["amp_mismatch"]["refgen"],
        }
    except (KeyError, TypeError) as error:
        raise params.ParameterError(f"{path}: trim tables lack {error}") from None
    if len(changes["rx_slicer.trim_shift_mv"]) != 127 or len(changes["ref.trim_shift_mv"]) != 63:
        raise params.ParameterError(f"{path}: trim tables of the wrong length")
    return changes
