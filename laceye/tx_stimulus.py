# ---------------------------------------------------------------------------
# tx_stimulus.py  transmitter bench sources: phases, reset and data words
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from laceye import kit_cells
from laceye.pwl import bits_to_points, points_to_source

UI = 62.5e-12
PERIOD = 4 * UI
WORD = 8 * UI
CLOCK_EDGE = 15e-12
DATA_EDGE = 20e-12
CLOCK_SOURCE_OHM = 150.0
DATA_SOURCE_OHM = 1000.0
MAX_RUN = 1e-6
PHASES = ("ck0", "ck90", "ck180", "ck270")

# The logic's word register, eight kit flops on ckw at the clock input as
# phy_top has them. Their D inputs change midway between ckw edges, and QN
# drives every lane.
REGISTER_CELL = "DFFHQNx1_ASAP7_75t_R"

# clk_div2 samples rstb on the ck0 edge at start + 3 periods and raises ckw on
# the next one, which launches word 0. A lane sends the word launched on a
# ckw edge from the second ck0 edge after it (one word later).
RESET_RELEASE = 2.5 * PERIOD
FIRST_WORD_CYCLE = 4 * PERIOD

# Delay from the serialiser window to the bit centre at the driver input
# (tx_load output) and at the pad into the split termination, schematic.
DRIVER_INPUT_DELAY = {"tt": 19e-12, "ss": 24e-12, "ff": 16e-12}
PAD_DELAY = {"tt": 59e-12, "ss": 73e-12, "ff": 49e-12}

# ck0 at the slice's clock input to ck0 at the far lane through tx_dist,
# schematic. The far lane sends on its routed phases, so its bit times
# follow by this delay.
FAR_LANE_DELAY = {"tt": 166e-12, "ss": 233e-12, "ff": 120e-12}


class TxStimulus(NamedTuple):
    text: str
    bit0_time: float
    pad_bit0_time: float
    word_cycle: float


def clock_phase(name, node, offset, start, stop, vdd, breakpoints=True):
    """Quarter-rate phase rising at start + offset, continued back to t = 0."""
    full = CLOCK_EDGE / 0.8
    first = start + offset
    while first - PERIOD / 2 > full:
        first -= PERIOD / 2
    level_before = vdd if round((start + offset - first) / (PERIOD / 2)) % 2 else 0.0
    points = [(0.0, level_before)]
    level = level_before
    time = first
    while time < stop:
        points.append((time - full / 2, level))
        level = vdd - level
        points.append((time + full / 2, level))
        time += PERIOD / 2
    return points_to_source(name, node, "vss", points, series=CLOCK_SOURCE_OHM,
                            breakpoints=breakpoints)


def clock_sources(start, stop, vdd, prefix="", breakpoints=True):
    """The four quarter-rate phases from start and the word clock reset."""
    lines = ["* quarter-rate phases"]
    for index, name in enumerate(PHASES):
        lines.append(clock_phase(name, name, index * UI, start, stop, vdd, breakpoints))

    lines.append("* word clock reset")
    release = start + RESET_RELEASE
    full = DATA_EDGE / 0.8
    reset = [(0.0, 0.0), (release - full / 2, 0.0), (release + full / 2, vdd)]
    lines.append(points_to_source(f"{prefix}rstb", f"{prefix}rstb", "vss", reset,
                                  series=DATA_SOURCE_OHM, breakpoints=breakpoints))
    return "\n".join(lines) + "\n"


def bit_times(start, process="tt", far=False):
    """Bit 0's centre at the driver input and at the pad, and the first word cycle."""
    if process not in PAD_DELAY:
        raise ValueError(f"unknown process {process!r}")
    opening = start + FIRST_WORD_CYCLE
    route = FAR_LANE_DELAY[process] if far else 0.0
    window = opening + route + WORD + UI / 2
    return window + DRIVER_INPUT_DELAY[process], window + PAD_DELAY[process], opening


def word_register(words_by_bit, opening, vdd, prefix, clock, supply, breakpoints):
    """Eight kit flops on `clock` that launch word n on its edge at opening + n words."""
    lines = ["* word register on ckw at the clock input", kit_cells.subckt(REGISTER_CELL)]
    for position in range(8):
        inverted = 1 - words_by_bit[:, position]
        points = bits_to_points(inverted, WORD, 0.0, vdd, DATA_EDGE, start=opening - WORD / 2)
        node = f"{prefix}w{position}"
        lines.append(points_to_source(node, node, "vss", points, series=DATA_SOURCE_OHM,
                                      breakpoints=breakpoints))
        lines.append(f"Xword{position} {clock} {node} {prefix}d{position} {supply} vss "
                     f"{REGISTER_CELL}")
    return lines


def transmitter_sources(bits, start, stop, vdd, prefix="", process="tt", far=False,
                        breakpoints=True, clock="ckw", supply="vdd"):
    """Phases, reset and the word register of one transmitter run.

    start is the first ck0 rising edge and stop the end of the run. The words
    leave word_register on the node `clock` (the clk_div2 output at the
    clock input), powered from `supply`, on lane inputs d0..d7. Bit j of
    `bits` is centred at bit0_time + j*UI at the driver input and at
    pad_bit0_time + j*UI at the pad (process "tt", "ss" or "ff"). word_cycle
    is the ck0 edge on which ckw first rises at the clock input. A far lane
    (far=True) takes its clocks through tx_dist, so its bit times follow by
    FAR_LANE_DELAY. breakpoints=False writes B sources of the same corners
    (pwl.points_to_source). Raises kit_cells.KitCellError without the kit.
    """
    bits = np.asarray(bits, dtype=np.uint8).ravel()
    if bits.size == 0:
        raise ValueError("no bits to send")
    if start < 2 * CLOCK_EDGE or stop <= start:
        raise ValueError("start must leave room for a clock edge and stop must follow it")
    if stop - start > MAX_RUN:
        raise ValueError("runs longer than 1 us are not supported")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    bit0, pad_bit0, opening = bit_times(start, process, far)

    # word 0 is also held before the first ckw edge
    words = int(np.ceil(bits.size / 8))
    padded = np.zeros(words * 8, dtype=np.uint8)
    padded[: bits.size] = bits
    words_by_bit = padded.reshape(words, 8)
    lines = [clock_sources(start, stop, vdd, prefix, breakpoints),
             *word_register(words_by_bit, opening, vdd, prefix, clock, supply, breakpoints)]
    return TxStimulus("\n".join(lines) + "\n", bit0, pad_bit0, opening)
