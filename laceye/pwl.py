# ---------------------------------------------------------------------------
# pwl.py  bit streams to ngspice PWL sources
# ---------------------------------------------------------------------------
import numpy as np

HOLD_AFTER = 1e-9


def bits_to_points(bits, period, low, high, edge, start=0.0):
    """Corner points of an NRZ waveform, 10-90 edge time `edge`, bit k from start + k*period."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if edge <= 0 or edge >= period:
        raise ValueError("edge must lie between 0 and the bit period")
    full = edge / 0.8
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            middle = start + index * period
            points.append((middle - full / 2, level(bits[index - 1])))
            points.append((middle + full / 2, level(bits[index])))
    return points


def points_to_source(name, plus, minus, points, series=None, breakpoints=True):
    """A PWL voltage source, behind a series resistor when `series` (ohm) is given.

    ngspice makes every PWL corner a breakpoint and restarts the time step at a
    tenth of the last one after each. With breakpoints=False the corners go
    into a B source of pwl(time), which sets none. That pwl extrapolates its
    end segments, so a flat corner is added HOLD_AFTER past the last one, and
    at t = 0 when the first corner is later.
    """
    times, values = _checked(name, points)
    inner = f"{name}_s" if series else plus
    if breakpoints:
        body = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
        lines = [f"V{name} {inner} {minus} PWL({body})"]
    else:
        if times[0] > 0:
            times, values = [0.0, *times], [values[0], *values]
        times, values = [*times, times[-1] + HOLD_AFTER], [*values, values[-1]]
        body = ", ".join(f"{time:.6e}, {value:.6g}" for time, value in zip(times, values))
        lines = [f"B{name} {inner} {minus} V=pwl(time, {body})"]
    if series:
        lines.append(f"R{name} {inner} {plus} {series:g}")
    return "\n".join(_wrap(line) for line in lines)


def clock_points(period, low, high, edge, delay, stop):
    """A 50% clock whose first rising edge is centred on `delay`."""
    if not 0 < edge < period / 2:
        raise ValueError("edge must lie between 0 and half the clock period")
    full = edge / 0.8
    points = [(0.0, low)]
    time = delay
    while time < stop:
        points += [(time - full / 2, low), (time + full / 2, high)]
        fall = time + period / 2
        points += [(fall - full / 2, high), (fall + full / 2, low)]
        time += period
    return points


def _checked(name, points):
    """Times and values of a source's corners; times must start at 0 or later and rise."""
    try:
        pairs = [(float(time), float(value)) for time, value in points]
    except (TypeError, ValueError):
        raise ValueError(f"{name}: corners must be pairs of time and value") from None
    if not pairs:
        raise ValueError(f"{name}: a source needs at least one corner")
    times, values = [list(column) for column in zip(*pairs)]
    if not np.all(np.isfinite(times + values)):
        raise ValueError(f"{name}: a corner is not finite")
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: corner times must start at 0 or later and rise")
    return times, values


def _wrap(line, width=100):
    words = line.split(" ")
    out, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)
