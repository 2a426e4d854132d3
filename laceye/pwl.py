# ---------------------------------------------------------------------------
# pwl.py  bit streams to ngspice PWL sources
# ---------------------------------------------------------------------------
import numpy as np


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


def points_to_source(name, plus, minus, points, series=None):
    """A PWL voltage source, behind a series resistor when `series` (ohm) is given."""
    inner = f"{name}_s" if series else plus
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    lines = [f"V{name} {inner} {minus} PWL({body})"]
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
