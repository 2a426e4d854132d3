# ---------------------------------------------------------------------------
# dac.py  monitor DAC, level read and aperture figures
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator

CODES = 128
ZERO_CODE = 64
BITS = 7


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def code_levels(code, vdd, bits=BITS):
    """Levels (V) of the code lines, least significant bit first."""
    if code != int(code) or not 0 <= code < 2**bits:
        raise MeasureError(f"code {code} is outside 0..{2**bits - 1}")
    return [vdd * ((int(code) >> bit) & 1) for bit in range(bits)]


def code_control(vdd, vector="dcode", source="vd", bits=BITS):
    """ngspice control lines that set the code lines from the code held in `vector`."""
    lines = []
    for k in range(bits):
        lines.append(f"let bit = floor({vector} / {2**k}) - 2 * floor({vector} / {2**(k + 1)})")
        lines.append(f"let level = bit * {vdd}")
        lines.append(f"alter {source}{k} dc = $&level")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def read_tagged(log, tag, keys):
    """Values of lines `TAG key value` for every key asked for.

    A missing key, a repeated key or a value that is not a finite number
    raises, because a failed .meas or op keeps an old value.
    """
    found = {}
    pattern = re.compile(rf"^{re.escape(tag)} (-?\d+) (\S+)$", re.MULTILINE)
    for key, value in pattern.findall(log):
        key = int(key)
        if key in found:
            raise MeasureError(f"{tag} {key} is given twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{tag} {key} is '{value}', not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{tag} {key} is {value}")
        found[key] = number
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"no {tag} for {', '.join(str(key) for key in missing[:5])}")
    return np.array([found[key] for key in keys])


def read_sweep(text, column):
    """Sweep values and one named column of a wrdata table of a DC sweep."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError("the sweep table holds fewer than two points")
    header = [name.lower() for name in rows[0]]
    if header[0] != "v-sweep" or column not in header:
        raise MeasureError(f"the sweep table has columns {' '.join(header)}, not v-sweep and {column}")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise MeasureError("the sweep table holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError("the sweep table is ragged or not finite")
    return table[:, 0], table[:, header.index(column)]


# ---------------------------------------------------------------------------
# Monitor trim
# ---------------------------------------------------------------------------

TRIM_CODES = 63


def trim_shift(levels):
    """Threshold shift (mV) of every signed monitor trim code from -63 to 63
    against code 0, and its reach, largest step and reversals.

    levels is the DAC output (V) at one code for each trim code, -63 first.
    The reach is the smaller of the two ends.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (2 * TRIM_CODES + 1,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"the trim table needs {2 * TRIM_CODES + 1} finite levels")
    shift = (levels - levels[TRIM_CODES]) * 1e3
    steps = np.diff(shift)
    return shift, {
        "trim_range_mv":     float(min(shift[-1], -shift[0])),
        "trim_range_neg_mv": float(-shift[0]),
        "trim_step_mv":      float(np.max(np.abs(steps))),
        "trim_reversals":    int(np.sum(steps < 0)),
    }


# ---------------------------------------------------------------------------
# Monitor trim from a few operating points of the string
# ---------------------------------------------------------------------------
# mon_dac's trim moves binary segments between a bottom stack (vss to t0) and
# a top stack (t127 to vdd). A stage's switch resistance and the leakage of
# its open switch depend on how far the stage sits from its rail, which moves
# with the bits above it, so the shift is not exactly uniform. Each stage is
# modelled from the operating points below and the string is solved again
# for every trim word.

# Every state of the three top bits appears once, which gives the leakage of
# their stages at every position they can take, and the string's position
# is spread over the trim. A further code checks the model.
TRIM_ANCHORS   = (-63, -32, -31, 0, 1, 31, 32, 63)
TRIM_CHECK     = -47
TRIM_TOLERANCE = 1e-4                # V at the check code
TRIM_BITS      = 7
DECODE_LIMIT   = 0.05                # segment current of a stage against its stack

TRIM_RESISTOR = re.compile(r"^R([sbt])(\d+)\s+(\S+)\s+(\S+)\s+\{?([0-9.eE+-]+)(?:\s*\*\s*rscale)?\}?\s*$")


def trim_word(code):
    """Offset-binary word of the trim segments for a signed monitor trim code.
    Bit k set puts segment k into the bottom stack and takes its twin out of
    the top one."""
    if code != int(code) or abs(code) > TRIM_CODES:
        raise MeasureError(f"monitor trim {code} is outside -{TRIM_CODES}..{TRIM_CODES}")
    return int(code) + (64 if code > 0 else 63)


def string_nodes():
    """mon_dac nodes that one operating point must give for the trim model."""
    names = ["level", "xdac.t0", "xdac.t1", "xdac.t126", "xdac.t127"]
    for side in "bt":
        names += [f"xdac.n{side}{k}" for k in range(1, TRIM_BITS)]
        names += [f"xdac.m{side}{k}" for k in range(TRIM_BITS)]
    return names


def string_resistors(text):
    """Trim segments of both stacks as multiples of the string unit, read from
    the mon_dac subcircuit. Each segment must join its stage's nodes."""
    inside = re.search(r"^\.subckt mon_dac .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not inside:
        raise MeasureError("the netlist holds no mon_dac subcircuit")
    found = {}
    for line in inside.group(0).splitlines():
        match = TRIM_RESISTOR.match(line.strip())
        if match:
            kind, index, a, b, value = match.groups()
            found[kind, int(index)] = (a.lower(), b.lower(), float(value))
    units = [found.get(("s", k)) for k in (0, 126)]
    if None in units or units[0][:2] != ("t0", "t1") or units[1][:2] != ("t126", "t127"):
        raise MeasureError("mon_dac lacks the string units t0-t1 and t126-t127")
    if not math.isclose(units[0][2], units[1][2], rel_tol=1e-9) or units[0][2] <= 0:
        raise MeasureError("the string units at both ends differ")
    unit = units[0][2]
    segments = {}
    for side, end in (("b", "t0"), ("t", "t127")):
        values = []
        for k in range(TRIM_BITS):
            inner = end if k == 0 else f"n{side}{k}"
            entry = found.get((side, k))
            if entry is None or entry[:2] != (f"m{side}{k}", inner) or entry[2] <= 0:
                raise MeasureError(f"mon_dac lacks trim segment R{side}{k} from m{side}{k} to {inner}")
            values.append(entry[2] / unit)
        segments["bottom" if side == "b" else "top"] = np.array(values)
    return segments


def string_guess(code, vdd, segments, switch=0.3):
    """Node voltages (V) of mon_dac at code 64 and a signed monitor trim, from
    an ideal string whose switches are `switch` string units each. The stack
    node inside an open series path sits at its stage's inner node."""
    word = trim_word(code)
    bits = [(word >> k) & 1 for k in range(TRIM_BITS)]
    trims = [(abs(int(code)) >> k) & 1 for k in range(TRIM_BITS - 1)] + [int(code > 0)]
    total = 127 + segments["bottom"].sum() + 2 * TRIM_BITS * switch
    if not (math.isfinite(total) and total > 0 and math.isclose(segments["bottom"].sum(),
                                                                segments["top"].sum())):
        raise MeasureError("the trim stacks do not hold the same segments")
    step = vdd / total
    nodes = {}
    for side, rail, sign, end in (("bottom", 0.0, 1, "t0"), ("top", vdd, -1, "t127")):
        letter = side[0]
        outer = rail
        for k in reversed(range(TRIM_BITS)):
            carries = bool(bits[k]) == (side == "bottom")
            middle = outer + sign * step * switch
            inner = middle + sign * step * segments[side][k] if carries else middle
            nodes[f"m{letter}{k}"] = middle if carries else inner
            nodes[end if k == 0 else f"n{letter}{k}"] = inner
            outer = inner
    for k in range(1, 127):
        nodes[f"t{k}"] = nodes["t0"] + k * step
    for level in range(1, BITS):
        for j in range(CODES >> level):
            nodes[f"s{level}_{j}"] = nodes[f"t{j << level}"]
    nodes["tree"] = nodes[f"t{ZERO_CODE}"]
    for k in range(BITS):
        nodes[f"codeb{k}"] = vdd * (1 - ((ZERO_CODE >> k) & 1))
    for k in range(TRIM_BITS):
        nodes[f"trimb{k}"] = vdd * (1 - trims[k])
        nodes[f"b{k}"] = vdd * bits[k]
    for k in range(TRIM_BITS - 1):
        nodes[f"b{k}x"] = vdd * bits[k]
        nodes[f"bb{k}"] = vdd * (1 - bits[k])
    guess = {f"xdac.{name}": value for name, value in nodes.items()}
    guess["level"] = nodes[f"t{ZERO_CODE}"]
    return guess


def string_point(solved, code, segments, vdd):
    """Stage samples of one operating point at a signed trim code.

    Currents are in volts across one string unit. A stage must carry its
    segment's current exactly when its bit asks for it, which checks the
    trim decode.
    """
    missing = [name for name in string_nodes() if name not in solved]
    if missing:
        raise MeasureError(f"the operating point at trim {code} lacks {', '.join(missing[:4])}")
    if not all(math.isfinite(solved[name]) for name in string_nodes()):
        raise MeasureError(f"a node of the operating point at trim {code} is not finite")
    word = trim_word(code)
    node = lambda name: solved[f"xdac.{name}"]
    bottom = node("t1") - node("t0")
    top = node("t127") - node("t126")
    if bottom <= 0 or top <= 0:
        raise MeasureError(f"no string current at trim {code}")
    point = {"code": int(code), "word": word, "position": node("t0"),
             "span": (node("t127") - node("t0")) / bottom,
             "tap": (solved["level"] - node("t0")) / bottom,
             "spill": top - bottom, "switch": {"bottom": [], "top": []},
             "leak": {"bottom": [], "top": []}}
    for side, current in (("bottom", bottom), ("top", top)):
        for k in range(TRIM_BITS):
            if side == "bottom":
                outer = 0.0 if k == TRIM_BITS - 1 else node(f"nb{k + 1}")
                inner = node("t0") if k == 0 else node(f"nb{k}")
                middle = node(f"mb{k}")
                into, drop, through = outer, inner - middle, middle - outer
                bypass = inner - outer
            else:
                outer = vdd if k == TRIM_BITS - 1 else node(f"nt{k + 1}")
                inner = node("t127") if k == 0 else node(f"nt{k}")
                middle = node(f"mt{k}")
                into, drop, through = vdd - outer, middle - inner, outer - middle
                bypass = outer - inner
            carried = drop / segments[side][k]
            wanted = bool((word >> k) & 1) == (side == "bottom")
            if wanted and abs(carried - current) > DECODE_LIMIT * current:
                raise MeasureError(f"trim {code}: the {side} segment {k} carries "
                                   f"{carried / current:.3f} of its stack current, not all")
            if not wanted and abs(carried) > DECODE_LIMIT * current:
                raise MeasureError(f"trim {code}: the bypassed {side} segment {k} carries "
                                   f"{carried / current:.3f} of its stack current")
            if wanted:
                point["switch"][side].append((into, through / carried))
                point["leak"][side].append((k, into, current - carried))
            else:
                point["switch"][side].append((into, bypass / current))
    return point


def merged(x, y, resolution=1e-4):
    """Samples sorted on x, with samples closer than `resolution` averaged."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    groups = np.concatenate(([0], np.cumsum(np.diff(x) > resolution)))
    return (np.array([x[groups == g].mean() for g in range(groups[-1] + 1)]),
            np.array([y[groups == g].mean() for g in range(groups[-1] + 1)]))


def smooth(x, y):
    """Shape-preserving interpolant through the samples, constant for one."""
    x, y = merged(x, y)
    if x.size == 1:
        return lambda value: np.full(np.shape(value), y[0])
    return PchipInterpolator(x, y, extrapolate=True)


def string_model(points):
    """Interpolants of the switches, the open-switch leakage and the string
    from the stage samples of several operating points."""
    model = {"switch": {}, "leak": {}}
    for side in ("bottom", "top"):
        samples = [sample for point in points for sample in point["switch"][side]]
        model["switch"][side] = smooth([s[0] for s in samples], [s[1] for s in samples])
        for k in range(TRIM_BITS):
            leaks = [(into, leak) for point in points for stage, into, leak in point["leak"][side]
                     if stage == k]
            if not leaks:
                raise MeasureError(f"no operating point holds the {side} segment {k}")
            x, y = merged([s[0] for s in leaks], [s[1] for s in leaks])
            model["leak"][side, k] = (x, y)
    position = [point["position"] for point in points]
    for name in ("span", "tap", "spill"):
        model[name] = smooth(position, [point[name] for point in points])
    return model


def string_levels(model, words, segments, vdd, current):
    """DAC output (V) at every offset-binary word, the string solved by
    bisection on its bottom current (V across one unit) from 0.5 to 1.5 times
    `current`."""
    words = np.asarray(words, dtype=int)

    def stack(side, flow):
        into = np.zeros(flow.shape)
        for k in reversed(range(TRIM_BITS)):
            carries = ((words >> k) & 1).astype(bool) == (side == "bottom")
            switch = model["switch"][side](into)
            leak = np.interp(into, *model["leak"][side, k])
            into = into + np.where(carries, (flow - leak) * (switch + segments[side][k]),
                                   flow * switch)
        return into

    low = np.full(words.shape, 0.5 * current)
    high = np.full(words.shape, 1.5 * current)
    for _ in range(60):
        middle = (low + high) / 2
        base = stack("bottom", middle)
        total = base + middle * model["span"](base) + stack("top", middle + model["spill"](base))
        above = total > vdd
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    if np.any(high >= 1.5 * current * (1 - 1e-9)) or np.any(low <= 0.5 * current * (1 + 1e-9)):
        raise MeasureError("the string current left its bracket")
    flow = (low + high) / 2
    base = stack("bottom", flow)
    return base + flow * model["tap"](base)


def trim_levels(solved, segments, vdd, anchors=TRIM_ANCHORS, check=TRIM_CHECK,
                tolerance=TRIM_TOLERANCE):
    """DAC output (V) at code 64 for every signed monitor trim code, -63 first,
    and the model's error (V) at the check code.

    solved maps each anchor code and the check code to its operating point.
    The anchors keep their own solved level. The check code is left out of
    the model and must agree with it within `tolerance`.
    """
    if check in anchors:
        raise MeasureError(f"the check code {check} is an anchor")
    missing = [code for code in (*anchors, check) if code not in solved]
    if missing:
        raise MeasureError(f"no operating point at trim {', '.join(str(c) for c in missing)}")
    points = [string_point(solved[code], code, segments, vdd) for code in anchors]
    model = string_model(points)
    current = float(np.mean([solved[c]["xdac.t1"] - solved[c]["xdac.t0"] for c in anchors]))
    codes = np.arange(-TRIM_CODES, TRIM_CODES + 1)
    levels = string_levels(model, [trim_word(code) for code in codes], segments, vdd, current)
    string_point(solved[check], check, segments, vdd)
    error = float(levels[check + TRIM_CODES] - solved[check]["level"])
    if not abs(error) <= tolerance:
        raise MeasureError(f"the trim model is {error * 1e3:.3f} mV off at trim {check}")
    for code in anchors:
        levels[code + TRIM_CODES] = solved[code]["level"]
    return levels, error


# ---------------------------------------------------------------------------
# DAC transfer at the slicer input
# ---------------------------------------------------------------------------

def transfer_curve(drive, output):
    """drive and output of a DC sweep as float arrays, checked for shape and value."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.size < 2 or drive.shape != output.shape:
        raise MeasureError("the transfer curve needs two or more points of drive and output")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise MeasureError("the transfer curve is not finite")
    return drive, output


def drive_for(target, drive, output):
    """Line source level (V) that puts the amplifier output at `target`.

    drive and output are a DC sweep of the line source; the amplifier
    inverts, so the output must fall along the sweep.
    """
    drive, output = transfer_curve(drive, output)
    if np.any(np.diff(drive) <= 0) or np.any(np.diff(output) >= 0):
        raise MeasureError("the amplifier output does not fall along the drive sweep")
    if not output[-1] <= target <= output[0]:
        raise MeasureError(f"{target:.4f} V lies outside the amplifier's "
                           f"{output[-1]:.4f} to {output[0]:.4f} V")
    return float(np.interp(target, output[::-1], drive[::-1]))


def tap_levels(solved, code, tolerance=5e-4):
    """DAC output (V) of every code from the string taps of one operating point.

    The switch tree carries no dc current into the monitor's gate, so the output
    at a code is its tap. The output at the solved code must equal its tap within
    `tolerance`, which checks the tree's decode there.
    """
    missing = [k for k in range(CODES) if f"xdac.t{k}" not in solved]
    if missing or "level" not in solved:
        raise MeasureError(f"the operating point lacks taps {missing[:5]} or the DAC output")
    levels = np.array([solved[f"xdac.t{k}"] for k in range(CODES)], dtype=float)
    if not np.all(np.isfinite(levels)) or not math.isfinite(solved["level"]):
        raise MeasureError("a tap or the DAC output is not finite")
    if abs(solved["level"] - levels[code]) > tolerance:
        raise MeasureError(f"the DAC output {solved['level']:.6f} V at code {code} is not "
                           f"its tap {levels[code]:.6f} V")
    return levels


def falling_part(drive, output):
    """The longest stretch of a DC sweep over which the amplifier output falls.

    At high gain the clipped output can creep back up by microvolts at the
    ends of the sweep, outside any flip the bench looks for.
    """
    drive, output = transfer_curve(drive, output)
    falls = np.concatenate(([0], (np.diff(output) < 0).astype(int), [0]))
    edges = np.flatnonzero(np.diff(falls))
    if edges.size == 0:
        raise MeasureError("the amplifier output never falls along the drive sweep")
    starts, ends = edges[::2], edges[1::2]
    longest = int(np.argmax(ends - starts))
    return drive[starts[longest]:ends[longest] + 1], output[starts[longest]:ends[longest] + 1]


def mux_path(expected, output, margin):
    """"amp" when the amplifier output reaches `expected` with `margin` to
    spare at both ends of its swing, otherwise "pad"."""
    output = np.asarray(output, dtype=float)
    if output.size < 2 or not np.all(np.isfinite(output)):
        raise MeasureError("the amplifier's transfer curve needs two or more finite points")
    if not (math.isfinite(expected) and math.isfinite(margin)) or margin < 0:
        raise MeasureError("the expected flip and the margin must be finite, the margin not negative")
    if output.min() + margin <= expected <= output.max() - margin:
        return "amp"
    return "pad"


def flip_table(levels, codes, flips):
    """Flip at the slicer input (V) of every code.

    levels is the DAC output of every code, and flips the monitor's flips
    at the transient codes. The monitor's offset against the DAC (flip less
    level) is interpolated linearly in common mode between those codes.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    flips = np.asarray(flips, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"the DAC table needs {CODES} finite levels")
    if codes.size < 2 or codes.shape != flips.shape or not np.all(np.isfinite(flips)):
        raise MeasureError("two or more finite flips, one per transient code, are needed")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError("the transient codes must rise from 0 to 127")
    offset = flips - levels[codes]
    common = levels[codes]
    if np.any(np.diff(common) <= 0):
        raise MeasureError("the DAC level does not rise over the transient codes")
    return levels + np.interp(levels, common, offset)


def dac_figures(flips, zero=ZERO_CODE):
    """Reach each way from the trimmed zero, largest step and reversals, in mV."""
    flips = np.asarray(flips, dtype=float) * 1e3
    if flips.shape != (CODES,) or not np.all(np.isfinite(flips)):
        raise MeasureError(f"{CODES} finite flips are needed")
    steps = np.diff(flips)
    return {
        "span_below_mv": float(flips[zero] - flips[0]),
        "span_above_mv": float(flips[-1] - flips[zero]),
        "step_mv":       float(np.max(np.abs(steps))),
        "reversals":     int(np.sum(steps < 0)),
    }


def extrapolate(known, code):
    """Offset expected at `code` from the (code, offset) pairs found so far: a
    parabola through the last three, a line through the last two, or the
    last one alone."""
    if not known:
        raise MeasureError("no offset to start from")
    points = known[-3:]
    codes = [point[0] for point in points]
    if len(set(codes)) != len(codes):
        raise MeasureError(f"a code is given twice in {codes}")
    offsets = [point[1] for point in points]
    return float(np.polyval(np.polyfit(codes, offsets, len(points) - 1), code))


def edge_of_bracket(value, low, high, steps):
    """True when a bisection over low..high ended within two steps of either end,
    as it does when every decision agreed."""
    if not all(math.isfinite(number) for number in (value, low, high)) or high <= low:
        raise MeasureError("a bracket needs finite ends, low below high")
    step = (high - low) / 2**steps
    return value < low + 2 * step or value > high - 2 * step


# ---------------------------------------------------------------------------
# Slicer aperture
# ---------------------------------------------------------------------------

def output_resistance(up, down, current):
    """Small-signal resistance (ohm) from the output with a probe current pushed
    in (`up`) and pulled out (`down`), `current` apart."""
    if not all(math.isfinite(value) for value in (up, down, current)) or current <= 0:
        raise MeasureError("the probe levels and current must be finite, the current positive")
    if up <= down:
        raise MeasureError(f"the output fell from {down:.6f} to {up:.6f} V as current was pushed in")
    return (up - down) / current


def aperture(offsets, shift):
    """Full width at half maximum of the flip shift against the pulse's offset
    from the clock edge, the offset of its peak and the peak shift.

    The peak offset is the vertex of a parabola through the largest sample
    and its neighbours. Each half-maximum point is interpolated between the
    two samples around it, and a curve that stays above half its peak at
    either end of the offsets raises.
    """
    offsets = np.asarray(offsets, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if offsets.size < 3 or offsets.shape != shift.shape:
        raise MeasureError("three or more offsets, one shift each, are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shift))):
        raise MeasureError("an offset or shift is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets must rise")
    top = int(np.argmax(shift))
    height = shift[top]
    if height <= 0:
        raise MeasureError("no pulse moved the decision")
    half = height / 2
    below = np.nonzero(shift[:top] < half)[0]
    above = np.nonzero(shift[top + 1:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the shift does not fall to half its peak on both sides")
    left = below[-1]
    right = top + 1 + above[0]
    start = np.interp(half, shift[left:left + 2], offsets[left:left + 2])
    stop = np.interp(half, shift[right - 1:right + 1][::-1], offsets[right - 1:right + 1][::-1])

    peak = offsets[top]
    if 0 < top < offsets.size - 1:
        x = offsets[top - 1:top + 2]
        y = shift[top - 1:top + 2]
        a, b, _ = np.polyfit(x, y, 2)
        if a < 0:
            peak = float(np.clip(-b / (2 * a), x[0], x[-1]))
    return {"width": float(stop - start), "peak": float(peak), "height": float(height)}


# ---------------------------------------------------------------------------
# Level reads
# ---------------------------------------------------------------------------

def bit_peak(time, wave, centre, width, high=True):
    """Time of the highest (or lowest) point of `wave` within one `width` of
    `centre`, refined by a parabola through its neighbours."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 3 or time.shape != wave.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform needs three or more rising time points")
    inside = np.nonzero(np.abs(time - centre) <= width)[0]
    if inside.size < 3:
        raise MeasureError(f"the waveform holds no bit around {centre * 1e12:.1f} ps")
    values = wave[inside] if high else -wave[inside]
    top = int(np.argmax(values))
    if top == 0 or top == inside.size - 1:
        raise MeasureError(f"no {'peak' if high else 'trough'} within the bit around "
                           f"{centre * 1e12:.1f} ps")
    x = time[inside][top - 1:top + 2]
    y = values[top - 1:top + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(x[1])
    return float(np.clip(x[1] - b / (2 * a), x[0], x[2]))


def level_codes(idle, reads):
    """Each read as a DAC code difference from the idle pad. A search over
    codes 1 to 127 that ends at 1 or 128 never saw its decision flip."""
    for name, code in {"idle": idle, **reads}.items():
        if code != int(code):
            raise MeasureError(f"the {name} code {code} is not an integer")
        if not 1 < code < CODES:
            raise MeasureError(f"the {name} read did not flip inside the DAC codes ({code})")
    return {name: int(code) - int(idle) for name, code in reads.items()}
