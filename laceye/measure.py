# ---------------------------------------------------------------------------
# measure.py  lane figures from simulated waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np

PHASE_STEP   = 1e-12
ALIGN_WINDOW = 64


class MeasureError(ValueError):
    """A waveform or bit stream that cannot give the figure asked for."""


class AlignmentError(MeasureError):
    """A received stream that cannot be placed in the sent stream."""


class InvertedStreamError(AlignmentError):
    """A received stream that matches the sent stream only when inverted."""

    def __init__(self, message, bits_checked, bit_errors, latency):
        super().__init__(message)
        self.bits_checked = bits_checked
        self.bit_errors = bit_errors
        self.latency = latency


# ---------------------------------------------------------------------------
# Edges and samples
# ---------------------------------------------------------------------------

def crossings(time, v, level, edge):
    """Times where v crosses level on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError(f"level must be a finite number, not {level!r}")
    time, v = _trace(time, v)

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = v[index], v[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, signals, clock_times, offset, threshold, guard=0.0):
    """Bits of every signal sampled offset after each clock instant, d0 first within an instant."""
    time = _time_axis(time)
    try:
        signals = np.atleast_2d(np.asarray(signals, dtype=float))
    except ValueError:
        raise MeasureError("signals must be arrays of equal length") from None
    if signals.ndim != 2 or signals.shape[1] != time.size:
        raise MeasureError("every signal must have one value per time point")
    if not np.all(np.isfinite(signals)):
        raise MeasureError("a signal holds a value that is not finite")

    instants = np.asarray(clock_times, dtype=float).ravel() + offset
    if instants.size == 0:
        raise MeasureError("no clock instants to sample on")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")

    values = np.array([np.interp(instants, time, signal) for signal in signals])
    if guard > 0:
        close = np.abs(values - threshold) < guard
        if np.any(close):
            signal, instant = np.argwhere(close)[0]
            raise MeasureError(f"signal {signal} is within {guard:g} of the threshold "
                               f"at {instants[instant]:.4e} s")
    return (values > threshold).T.astype(np.uint8).ravel()


# ---------------------------------------------------------------------------
# Bit comparison
# ---------------------------------------------------------------------------

def align_prbs(received, sent, settle, window=ALIGN_WINDOW):
    """Place the received stream in the sent stream and count errors after settle bits."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if int(settle) != settle or settle < 0:
        raise MeasureError(f"settle must be a whole number of bits, not {settle!r}")
    settle = int(settle)

    # latency s places received[i] against sent[i - s]
    span = min(window, received.size - settle, sent.size)
    if span < 1:
        raise AlignmentError("no received bit after the settling bits can be compared")
    shifts = np.arange(settle + span - sent.size, settle + 1)

    latency, wrong = _best_shift(received, sent, settle, span, shifts)
    if wrong * 4 <= span:
        checked, errors = _compare(received, sent, settle, latency)
        return checked, errors, int(latency)

    # inverted stream
    latency, inverted_wrong = _best_shift(1 - received, sent, settle, span, shifts)
    if inverted_wrong * 4 <= span:
        checked, errors = _compare(received, sent, settle, latency)
        raise InvertedStreamError(
            f"received stream is inverted: {errors} of {checked} bits wrong at latency {latency}",
            checked, errors, int(latency))
    raise AlignmentError(f"no alignment: the best has {wrong} of {span} bits wrong "
                         "(received bits before the first sent bit must lie within settle)")


def compare_prbs(received, sent, compared, window=ALIGN_WINDOW):
    """Place the received stream in the sent stream and count errors on the compared sent bits.

    compared is the range (first, stop) of sent indices that count, so
    settling bits stay out whatever the latency. Returns the counts, the
    latency, the received indices compared and those in error.
    """
    first, stop = _index_range(compared, np.asarray(sent).size)
    _, _, latency = align_prbs(received, sent, 0, window)
    received = _bits(received, "received")
    sent = _bits(sent, "sent")

    index = np.arange(max(0, first + latency), min(received.size, stop + latency))
    wrong = index[received[index] != sent[index - latency]]
    return {
        "bits_checked": int(index.size),
        "bit_errors": int(wrong.size),
        "latency": int(latency),
        "compared": index,
        "errors": wrong,
        "received": received,
    }


def place_decimated(decisions, sent, step, firsts, compared):
    """Place a stream that decides every step-th sent bit, trying each first sent index.

    decisions[n] stands for sent[first + step * n]; the first index with the
    fewest wrong decisions is kept, and more than a quarter wrong is refused.
    Errors are counted on the sent indices inside compared.
    """
    decisions = _bits(decisions, "decided")
    sent = _bits(sent, "sent")
    first_counted, stop_counted = _index_range(compared, sent.size)
    if int(step) != step or step < 1:
        raise MeasureError(f"step must be a whole number of bits, not {step!r}")
    firsts = list(firsts)
    if not firsts:
        raise MeasureError("no first index to try")

    best = None
    for first in firsts:
        position = first + step * np.arange(decisions.size)
        inside = (position >= 0) & (position < sent.size)
        if np.count_nonzero(inside) < ALIGN_WINDOW // step:
            continue
        wrong = np.count_nonzero(decisions[inside] != sent[position[inside]])
        score = wrong / np.count_nonzero(inside)
        if best is None or score < best[0]:
            best = (score, first, wrong, np.count_nonzero(inside))
    if best is None:
        raise AlignmentError("too few decisions fall inside the sent bits")
    score, first, wrong, count = best
    if wrong * 4 > count:
        raise AlignmentError(f"no placement: the best has {wrong} of {count} decisions wrong")

    position = first + step * np.arange(decisions.size)
    counted = (position >= first_counted) & (position < stop_counted)
    errors = counted & (decisions != sent[np.clip(position, 0, sent.size - 1)])
    return {
        "first": int(first),
        "decisions": decisions,
        "bits_checked": int(np.count_nonzero(counted)),
        "bit_errors": int(np.count_nonzero(errors)),
        "errors": position[errors],
    }


def _best_shift(received, sent, settle, span, shifts):
    head = received[settle:settle + span]
    wrong = np.array([np.count_nonzero(head != sent[settle - s:settle - s + span])
                      for s in shifts])
    best = np.flatnonzero(wrong == wrong.min())

    # PRBS repeats, so shifts one period apart tie and the latency nearest zero is kept
    pick = best[np.argmin(np.abs(shifts[best]) * 2 - (shifts[best] > 0))]
    return int(shifts[pick]), int(wrong[pick])


def _compare(received, sent, settle, latency):
    stop = min(received.size, sent.size + latency)
    mine = received[settle:stop]
    theirs = sent[settle - latency:stop - latency]
    return int(mine.size), int(np.count_nonzero(mine != theirs))


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

def eye(time, v, ref, sent_bits, ui, t_first, window, search_ui=1.0):
    """Eye height, width and best phase of ref - v over the sent bits in window."""
    time, v = _trace(time, v)
    if np.ndim(ref) == 0:
        ref = np.full_like(v, float(ref))
    _, ref = _trace(time, ref)
    bits = _bits(sent_bits, "sent")
    if not ui > 0:
        raise MeasureError("ui must be positive")

    first, stop = _index_range(window, bits.size)
    index = np.arange(first, stop)
    labels = bits[first:stop].astype(bool)
    if labels.all() or not labels.any():
        raise MeasureError("the window must hold both ones and zeros")

    # The grid runs one UI past the search on each side, so the run around the best is never cut.
    count = math.ceil(ui / PHASE_STEP - 1e-9)
    step = ui / count
    reach = int(round(search_ui * count))
    grid = np.arange(count // 2 - reach - count, count // 2 + reach + count + 1)
    offsets = grid * step
    starts = t_first + index * ui
    if starts[0] + offsets[0] < time[0] or starts[-1] + offsets[-1] > time[-1]:
        raise MeasureError(f"the window needs {search_ui + 0.5:g} UI of waveform "
                           "before its first bit and after its last")

    # slicer decision, positive for a pad 1
    decision = ref - v
    samples = np.interp(starts[None, :] + offsets[:, None], time, decision)
    ones_low = samples[:, labels].min(axis=1)
    zeros_high = samples[:, ~labels].max(axis=1)
    height = ones_low - zeros_high

    # best phase, middle of a flat top
    first_search, last_search = count, grid.size - count - 1
    run_start = run_end = first_search + int(np.argmax(height[first_search:last_search + 1]))
    peak = height[run_start]
    while run_start > 0 and height[run_start - 1] >= peak - 1e-9:
        run_start -= 1
    while run_end < grid.size - 1 and height[run_end + 1] >= peak - 1e-9:
        run_end += 1
    best = min(max((run_start + run_end) // 2, first_search), last_search)

    # positive run around the best phase
    if height[best] > 0:
        left, right = best, best
        while left > 0 and height[left - 1] > 0:
            left -= 1
        while right < grid.size - 1 and height[right + 1] > 0:
            right += 1
        if left == 0 or right == grid.size - 1:
            raise MeasureError("the open eye reaches the end of the phase grid")
        left_edge = offsets[left - 1] + step * _zero(height[left - 1], height[left])
        right_edge = offsets[right] + step * _zero(height[right], height[right + 1])
        width = min((right_edge - left_edge) / ui, 1.0)
    else:
        left_edge = right_edge = offsets[best]
        width = 0.0

    shift = math.floor(offsets[best] / ui)
    origin = shift * ui
    traces = slice(best - count, best + count + 1)
    return {
        "eye_height_mv": float(height[best] * 1e3),
        "eye_width_ui": float(width),
        "best_phase_ui": float((offsets[best] - origin) / ui),
        "bit_shift": int(shift),
        "left_ui": float((left_edge - origin) / ui),
        "right_ui": float((right_edge - origin) / ui),
        "ones_low_mv": float(ones_low[best] * 1e3),
        "zeros_high_mv": float(zeros_high[best] * 1e3),
        "phase_ui": (offsets - origin) / ui,
        "height_mv": height * 1e3,
        "trace_ui": (offsets[traces] - origin) / ui,
        "traces_mv": samples[traces].T * 1e3,
        "trace_bits": labels.astype(np.uint8),
        "phase_step_ps": step * 1e12,
    }


def _zero(before, after):
    return (0.0 - before) / (after - before)


# ---------------------------------------------------------------------------
# Energy and clock edges
# ---------------------------------------------------------------------------

def energy_pj_per_bit(time, lane_power, clock_power, t_start, t_stop, bits, lanes=16):
    """Lane energy plus a 1/lanes share of the clock lane and DLL, per bit, in pJ."""
    time, lane_power = _trace(time, lane_power)
    _, clock_power = _trace(time, clock_power)
    if not bits > 0:
        raise MeasureError(f"bit count must be positive, not {bits!r}")
    if not lanes >= 1:
        raise MeasureError(f"lane count must be at least 1, not {lanes!r}")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is not inside "
                           f"the waveform ({time[0]:.4e} to {time[-1]:.4e} s)")

    lane_energy = _integral(time, lane_power, t_start, t_stop)
    clock_energy = _integral(time, clock_power, t_start, t_stop)
    for name, energy in (("lane", lane_energy), ("clock", clock_energy)):
        if energy < 0:
            raise MeasureError(f"mean {name} power is negative "
                               "(power must be v x i, positive into the circuit)")
    return (lane_energy + clock_energy / lanes) / bits * 1e12


def mean_power(time, power, t_start, t_stop):
    """Mean of power over a window inside the waveform."""
    time, power = _trace(time, power)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is not inside the waveform")
    return _integral(time, power, t_start, t_stop) / (t_stop - t_start)


def _integral(time, power, t_start, t_stop):
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, power)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def edge_spread_ps(time, v, level, period, t_start):
    """Peak-to-peak deviation of rising crossings after t_start from an ideal grid, in ps."""
    if not period > 0:
        raise MeasureError("period must be positive")
    edges = crossings(time, v, level, "rise")
    edges = edges[edges >= t_start]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges after t_start")

    slots = np.round((edges - edges[0]) / period)
    if np.any(np.diff(slots) != 1):
        raise MeasureError("rising edges are missing or doubled against the period")

    # a fixed period leaves only the grid offset free, which peak-to-peak ignores
    deviation = edges - slots * period
    return float((deviation.max() - deviation.min()) * 1e12)


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _time_axis(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D array of two points or more")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time


def _trace(time, v):
    time = _time_axis(time)
    v = np.asarray(v, dtype=float)
    if v.shape != time.shape:
        raise MeasureError(f"{v.shape} values against {time.shape} time points")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a waveform holds a value that is not finite")
    return time, v


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name} bits must be a non-empty 1-D sequence")
    if bits.dtype == bool:
        return bits.astype(np.int8)
    if not np.issubdtype(bits.dtype, np.number) or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} bits must be 0 or 1")
    return bits.astype(np.int8)


def _index_range(window, size):
    if isinstance(window, range):
        if window.step != 1:
            raise MeasureError("the bit window must be contiguous")
        first, stop = window.start, window.stop
    else:
        first, stop = window
    if not 0 <= first < stop <= size:
        raise MeasureError(f"bit window {first} to {stop} is not inside the {size} sent bits")
    return int(first), int(stop)
