# ---------------------------------------------------------------------------
# mismatch.py  seeded device offsets mapped to input offsets
# ---------------------------------------------------------------------------
"""Per-lane mismatch.

Every matched device gets a threshold offset (delvtrand) drawn with a sigma
of 18 mV x sqrt(2 / nfin). The offsets map linearly to the slicer input
offsets, the amplifier's idle output, ref and the delay of each of the
lane's four data deskew lines through the sensitivities of the parameter
file. Each lane and block draws from its own stream of
numpy's SeedSequence with the spawn key (lane, block), so a lane's offsets
depend only on (seed, lane) and never on the lane count.
"""
import numpy as np

from laceye.model.params import ParameterError

SIGMA_2FIN_MV = 18.0

# block index of each spawned stream
BLOCKS = {"slicer0": 0, "slicer1": 1, "slicer2": 2, "slicer3": 3,
          "monitor": 4, "amp": 5, "refgen": 6,
          "deskew0": 7, "deskew1": 8, "deskew2": 9, "deskew3": 10}


def sigma_mv(nfin):
    return SIGMA_2FIN_MV * np.sqrt(2.0 / np.asarray(nfin, dtype=float))


def stream(seed, lane, block):
    sequence = np.random.SeedSequence(entropy=int(seed), spawn_key=(int(lane), BLOCKS[block]))
    return np.random.default_rng(sequence)


def draw(devices, sensitivity, rng):
    """delvtrand of each device (mV) and the offset they give together (mV)."""
    nfin = np.array([device["nfin"] for device in devices])
    weight = np.array([device[sensitivity] for device in devices])
    delvt = sigma_mv(nfin) * rng.standard_normal(nfin.size)
    return delvt, float(weight @ delvt)


def offset_sigma_mv(devices, sensitivity):
    """Sigma of the offset that draw() gives, for checks and reports."""
    nfin = np.array([device["nfin"] for device in devices])
    weight = np.array([device[sensitivity] for device in devices])
    return float(np.sqrt(np.sum((weight * sigma_mv(nfin)) ** 2)))


def deskew_devices(parameters):
    """Matched devices of the deskew line, or None for a parameter file without them."""
    return getattr(parameters.deskew, "devices", None) or None


def lane_phase_errors(parameters, seed, lane):
    """Delay error of the lane's four data deskew lines (ps) and their delvtrand (mV).

    The DLL, clk_rxbuf and the routes are shared by every lane, so their
    errors are not drawn here.
    """
    devices = deskew_devices(parameters)
    if devices is None:
        return [0.0] * 4, {}
    errors, delvtrand = [], {}
    for index in range(4):
        block = f"deskew{index}"
        delvtrand[block], error = draw(devices, "delay_ps_per_mv", stream(seed, lane, block))
        errors.append(error)
    return errors, delvtrand


def lane_offsets(parameters, seed, lane):
    """Offsets of one lane: slicer_offset_mv (4), mon_offset_mv, amp_offset_mv, ref_offset_mv,
    and phase_error_ps (4), the delay error of each data clock's deskew line."""
    missing = [name for name, present in (
        ("rx_slicer.devices", getattr(parameters.rx_slicer, "devices", None)),
        ("mon_slicer.devices", getattr(parameters.mon_slicer, "devices", None)),
        ("amp_mismatch", getattr(parameters, "amp_mismatch", None))) if not present]
    if missing:
        raise ParameterError(f"a lane with mismatch needs {', '.join(missing)}, "
                             "which the parameter file leaves out")
    delvtrand = {}
    slicers = []
    for index in range(4):
        block = f"slicer{index}"
        delvt, offset = draw(parameters.rx_slicer.devices, "offset_mv_per_mv", stream(seed, lane, block))
        delvtrand[block] = delvt
        slicers.append(offset)
    delvtrand["monitor"], monitor = draw(parameters.mon_slicer.devices, "offset_mv_per_mv",
                                         stream(seed, lane, "monitor"))
    delvtrand["amp"], amp = draw(parameters.amp_mismatch.amp, "shift_mv_per_mv",
                                 stream(seed, lane, "amp"))
    delvtrand["refgen"], ref = draw(parameters.amp_mismatch.refgen, "shift_mv_per_mv",
                                    stream(seed, lane, "refgen"))
    phase, shifts = lane_phase_errors(parameters, seed, lane)
    delvtrand.update(shifts)
    return {
        "slicer_offset_mv": slicers,
        "mon_offset_mv":    monitor,
        "amp_offset_mv":    amp,
        "ref_offset_mv":    ref,
        "phase_error_ps":   phase,
        "delvtrand_mv":     delvtrand,
    }


def zero_offsets():
    return {"slicer_offset_mv": [0.0] * 4, "mon_offset_mv": 0.0,
            "amp_offset_mv": 0.0, "ref_offset_mv": 0.0, "phase_error_ps": [0.0] * 4,
            "delvtrand_mv": {}}
