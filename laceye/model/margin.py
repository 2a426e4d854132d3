# ---------------------------------------------------------------------------
# margin.py  model eye and timing margin at an estimated error rate
# ---------------------------------------------------------------------------
"""Eye and bathtub of a model lane.

Both work on a periodic PRBS7 pattern through the pulse responses (no step
by step run). A phase is the time from a bit's own launch to its sampling
instant, so the eye centre sits near the peak of the filtered pulse.

eye() is the folded eye at the data slicer input (ref minus amplifier
output) with both neighbours sending PRBS7 of other seeds, without noise or
jitter, measured as the transistor lane measures its own: the height is the
lowest 1 less the highest 0, the width the open run around the best phase.

timing_margin() is the bathtub of the lane's four slicers moved together in
time, at the thresholds and instants of the codes last written to the lane
(settled, whatever the latency), seen through the data slicer's aperture.
Each bit of the pattern keeps its own deterministic level (ISI over PRBS7,
which holds every 7-bit history), with the crosstalk of two neighbours taken
at its worst case alignment. Random noise at the slicer input and random
jitter of the instant are Gaussian, the jitter acting through the local
slope, and a bit fails at the estimated rate once its margin is below Q
times their combined sigma (Q = 7.03 at 1e-12). The received clock's
crosstalk spread is a bounded term, so each phase must pass over
±edge_spread/2 around it.
"""
import numpy as np
from scipy.ndimage import minimum_filter1d
from scipy.stats import norm

from laceye.prbs import prbs7

VICTIM_SEED     = 0x01
AGGRESSOR_SEEDS = (0x25, 0x5A)
PATTERN_BITS    = 127
PHASE_STEP_PS   = 0.25
RATE            = 1e-12


def q_factor(rate):
    return float(norm.isf(rate))


# ---------------------------------------------------------------------------
# Pattern levels
# ---------------------------------------------------------------------------

def pattern_levels(channel, bits, phases_ps, neighbours=()):
    """Level and slope (V, V/ps) of each bit of a periodic pattern at each phase.

    Returns two arrays of shape (phases, bits); bit j is sampled phase ps
    after its own launch, with every earlier and later bit of the repeating
    pattern around it.
    """
    bits = np.asarray(bits)
    phases_ps = np.asarray(phases_ps, dtype=float)
    count = bits.size
    first, last = channel.delay_range(phases_ps.min(), phases_ps.max())
    delays = np.arange(first, last + 1)
    times = channel.ui_ps * delays[None, :] + phases_ps[:, None]
    source = (np.arange(count)[:, None] - delays[None, :]) % count

    symbols = channel.symbols(bits)[source]
    level = channel.idle_v + channel.victim_at(times) @ symbols.T
    slope = channel.victim_slope_at(times) @ symbols.T
    if len(neighbours):
        aggressors = sum(channel.aggressor_symbols(np.asarray(other)) for other in neighbours)[source]
        level = level + channel.aggressor_at(times) @ aggressors.T
        slope = slope + channel.aggressor_slope_at(times) @ aggressors.T
    return level, slope


def crosstalk_bound(channel, phases_ps, neighbours=2):
    """Worst-case crosstalk level and slope of the neighbours at each phase."""
    phases_ps = np.asarray(phases_ps, dtype=float)
    first, last = channel.delay_range(phases_ps.min(), phases_ps.max())
    times = channel.ui_ps * np.arange(first, last + 1)[None, :] + phases_ps[:, None]
    scale = 0.5 * neighbours
    return (scale * np.abs(channel.aggressor_at(times)).sum(axis=1),
            scale * np.abs(channel.aggressor_slope_at(times)).sum(axis=1))


def pulse_peak_ps(channel):
    return float(channel.time_ps[np.argmax(channel.victim)])


def _grid(centre_ps, half_ps):
    count = int(round(half_ps / PHASE_STEP_PS))
    return centre_ps + PHASE_STEP_PS * np.arange(-count, count + 1)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

def eye(link, lane=0, phase_ps=None):
    """Folded eye at the data slicer input of one lane, in mV and UI."""
    channel = link.amp_channel
    ui = channel.ui_ps
    victim = prbs7(PATTERN_BITS, VICTIM_SEED)
    neighbours = [prbs7(PATTERN_BITS, seed) for seed in AGGRESSOR_SEEDS]
    centre = pulse_peak_ps(channel)
    phases = _grid(centre, 1.5 * ui)
    level, _ = pattern_levels(channel, victim, phases, neighbours)
    decision_mv = -1e3 * link.amplifier.transfer(level)
    ones = victim.astype(bool)
    height = decision_mv[:, ones].min(axis=1) - decision_mv[:, ~ones].max(axis=1)

    search = np.abs(phases - centre) <= 0.5 * ui
    peak = np.max(height[search])
    flat = np.flatnonzero(search & (height >= peak - 1e-9))
    best = int(flat[flat.size // 2])
    width = _run_width(height, best) * PHASE_STEP_PS / ui
    result = {
        "eye_height_mv": float(height[best]),
        "eye_width_ui": float(min(width, 1.0)),
        "best_phase_ps": float(phases[best]),
        "phase_ps": phases,
        "height_mv": height,
    }
    if phase_ps is not None:
        folded = fold(phase_ps, phases[best], ui)
        result["height_at_mv"] = np.interp(folded, phases, height)
    return result


def eye_height_mv(link, lane, phase_ps):
    """Eye height at the slicer input at phase_ps after the launch (folded to the eye)."""
    return float(eye(link, lane, phase_ps)["height_at_mv"])


def fold(phase_ps, centre_ps, ui_ps):
    """Phase moved by whole UI into the unit interval around centre_ps."""
    phase_ps = np.asarray(phase_ps, dtype=float)
    return phase_ps - ui_ps * np.round((phase_ps - centre_ps) / ui_ps)


def _run_width(values, index):
    """Samples in the positive run of values around index, edges interpolated."""
    if values[index] <= 0:
        return 0.0
    left = right = index
    while left > 0 and values[left - 1] > 0:
        left -= 1
    while right < values.size - 1 and values[right + 1] > 0:
        right += 1
    width = float(right - left)
    if left > 0:
        width += values[left] / (values[left] - values[left - 1])
    if right < values.size - 1:
        width += values[right] / (values[right] - values[right + 1])
    return width


# ---------------------------------------------------------------------------
# Timing margin
# ---------------------------------------------------------------------------

def slicer_margins(link, lane, phases_ps, rate=RATE):
    """Worst margin (mV) over the pattern of each data slicer at each phase.

    Positive where the slicer decides every bit right at the estimated rate.
    Shape (4, phases).
    """
    channel = link.data_channel
    amplifier = link.amplifier
    q = q_factor(rate)
    noise_mv = link.noise_mv[lane]
    jitter_ps = link.jitter_ps[lane]
    victim = prbs7(PATTERN_BITS, VICTIM_SEED)
    ones = victim.astype(bool)

    level, slope = pattern_levels(channel, victim, phases_ps)
    cross, cross_slope = crosstalk_bound(channel, phases_ps)
    cross, cross_slope = cross[:, None], cross_slope[:, None]
    state = link.written_state(lane)
    reference = state["ref_v"]
    amp_offset = state["amp_offset_v"]

    # decision voltage at both crosstalk extremes, mV
    low = 1e3 * (reference - amplifier.transfer(level - cross) - amp_offset)
    high = 1e3 * (reference - amplifier.transfer(level + cross) - amp_offset)
    gain = np.abs(amplifier.gain(level))
    sigma = np.sqrt(noise_mv ** 2 + (1e3 * gain * (np.abs(slope) + cross_slope) * jitter_ps) ** 2)

    spread = link.clocking.edge_spread_ps
    size = 2 * int(np.ceil(0.5 * spread / PHASE_STEP_PS - 1e-9)) + 1
    margins = []
    for threshold in state["threshold_mv"]:
        margin = np.where(ones, np.minimum(low, high) - threshold,
                          threshold - np.maximum(low, high)) - q * sigma
        if size > 1:
            margin = minimum_filter1d(margin, size, axis=0, mode="nearest")
        margins.append(margin.min(axis=1))
    return np.array(margins)


def timing_margin(link, lane=0, rate=RATE):
    """Bathtub of the lane's slicers moved together, at the estimated rate.

    width_ui is the passing run of the common shift that holds the trained
    instants (0 when they fail), left_ui and right_ui its ends from them, and
    open_ui the widest passing run anywhere.
    """
    channel = link.amp_channel
    ui = channel.ui_ps
    centre = eye(link, lane)["best_phase_ps"]
    trained = fold(link.written_state(lane)["offsets_ps"], centre, ui)
    shifts = _grid(0.0, 1.5 * ui)
    phases = trained[:, None] + shifts[None, :]
    grid = _grid(centre, 2.5 * ui)
    margins = slicer_margins(link, lane, grid, rate)
    per_slicer = np.array([np.interp(phases[k], grid, margins[k]) for k in range(4)])
    passing = per_slicer.min(axis=0)

    zero = shifts.size // 2
    runs = _runs(passing > 0)
    held = [run for run in runs if run[0] <= zero <= run[1]]
    if held:
        left, right = _edges(passing, shifts, *held[0])
        width = right - left
    else:
        left = right = width = 0.0
    widest = max((_edges(passing, shifts, *run) for run in runs),
                 key=lambda edges: edges[1] - edges[0], default=(0.0, 0.0))
    return {
        "width_ui":      float(width / ui),
        "left_ui":       float(-left / ui),
        "right_ui":      float(right / ui),
        "open_ui":       float((widest[1] - widest[0]) / ui),
        "rate":          rate,
        "q":             q_factor(rate),
        "noise_mv_rms":  float(link.noise_mv[lane]),
        "jitter_ps_rms": float(link.jitter_ps[lane]),
        "edge_spread_ps": float(link.clocking.edge_spread_ps),
        "trained_ps":    [float(value) for value in trained],
        "shift_ps":      shifts,
        "margin_mv":     per_slicer,
    }


def _runs(flags):
    runs = []
    start = None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(flags) - 1))
    return runs


def _edges(values, positions, first, last):
    """Interpolated zero crossings at the ends of a positive run."""
    step = positions[1] - positions[0]
    left = positions[first]
    if first > 0:
        left -= step * values[first] / (values[first] - values[first - 1])
    right = positions[last]
    if last < values.size - 1:
        right += step * values[last] / (values[last] - values[last + 1])
    return left, right
