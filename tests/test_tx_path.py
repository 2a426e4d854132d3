# ---------------------------------------------------------------------------
# test_tx_path.py  pad alignment, levels and power of the tx_path bench
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from laceye.measure import MeasureError
from laceye.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_tx_path", ROOT / "benches" / "tx_path.py")
tx_path = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tx_path)

PS     = 1e-12
UI     = tx_path.UI
SENT   = prbs7(tx_path.SENT_BITS)
CENTRE = 400 * PS
HIGH   = 0.53
LOW    = 0.17


# ---------------------------------------------------------------------------
# Signal builders
# ---------------------------------------------------------------------------

def pad(latency, skew=0.0, levels=None, ramp=20 * PS):
    """NRZ pad holding SENT[j] centred at CENTRE + (j + latency) * UI + skew."""
    if levels is None:
        levels = np.where(SENT == 1, HIGH, LOW)
    first = CENTRE + latency * UI + skew - UI / 2
    points_time, points_value = [0.0, first], [levels[0], levels[0]]
    for k in range(1, levels.size):
        boundary = first + k * UI
        points_time += [boundary - ramp / 2, boundary + ramp / 2]
        points_value += [levels[k - 1], levels[k]]
    stop = CENTRE + (SENT.size + 12) * UI
    points_time.append(stop)
    points_value.append(levels[-1])
    time = np.arange(0, stop, 0.5 * PS)
    return time, np.interp(time, points_time, points_value)


# ---------------------------------------------------------------------------
# Alignment
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("latency", [0, 3, 8])
def test_align_finds_the_latency(latency):
    time, value = pad(latency, skew=0.4 * PS)
    shift, offset, errors = tx_path.align(time, value, SENT, CENTRE, 0.35)
    assert (shift, errors) == (latency, 0)

    # the eye spans the whole offset grid but its first point, so the middle is 0.75 ps
    assert offset / PS == pytest.approx(0.75)


@pytest.mark.parametrize("skew, offset", [(12.4, 6.75), (-12.4, -6.25)])
def test_align_offset_follows_a_skewed_pad(skew, offset):
    time, value = pad(3, skew=skew * PS)
    shift, found, errors = tx_path.align(time, value, SENT, CENTRE, 0.35)
    assert (shift, errors) == (3, 0)
    assert found / PS == pytest.approx(offset)


@pytest.mark.parametrize("skew, latency, offset", [(20.4, 3, 10.75), (40.4, 4, -11.25)])
def test_align_takes_the_wider_run_over_two_latencies(skew, latency, offset):
    # a pad more than half a UI late passes over more offsets one latency on
    time, value = pad(3, skew=skew * PS)
    shift, found, errors = tx_path.align(time, value, SENT, CENTRE, 0.35)
    assert (shift, errors) == (latency, 0)
    assert found / PS == pytest.approx(offset)


def test_align_counts_a_wrong_bit_inside_the_checked_bits_only():
    levels = np.where(SENT == 1, HIGH, LOW)
    levels[30] = HIGH + LOW - levels[30]
    time, value = pad(2, skew=0.4 * PS, levels=levels)
    assert tx_path.align(time, value, SENT, CENTRE, 0.35)[::2] == (2, 1)

    levels = np.where(SENT == 1, HIGH, LOW)
    levels[tx_path.CHECKED_BITS + 2] = HIGH + LOW - levels[tx_path.CHECKED_BITS + 2]
    time, value = pad(2, skew=0.4 * PS, levels=levels)
    assert tx_path.align(time, value, SENT, CENTRE, 0.35)[::2] == (2, 0)


def test_align_against_an_inverted_pad_finds_every_bit_wrong():
    levels = np.where(SENT == 1, LOW, HIGH)
    time, value = pad(2, skew=0.4 * PS, levels=levels)
    assert tx_path.align(time, value, SENT, CENTRE, 0.35)[2] > tx_path.CHECKED_BITS // 4


@pytest.mark.parametrize("change", ["nan", "short pad", "short sent", "time"])
def test_align_refuses_garbled_input(change):
    time, value = pad(2)
    sent = SENT
    if change == "nan":
        value[2000] = np.nan
    elif change == "short pad":
        value = value[:-1]
    elif change == "short sent":
        sent = SENT[:tx_path.CHECKED_BITS - 1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        tx_path.align(time, value, sent, CENTRE, 0.35)


# ---------------------------------------------------------------------------
# Levels and power
# ---------------------------------------------------------------------------

def test_pad_levels_split_ones_from_zeros():
    levels = np.array([0.5, 0.2, 0.55, 0.1])
    assert tx_path.pad_levels(levels, [1, 0, 1, 0]) == pytest.approx((525, 150))
    assert tx_path.pad_levels(levels, [0, 1, 0, 1]) == pytest.approx((150, 525))


@pytest.mark.parametrize("levels, expected", [
    ([0.5, 0.2, 0.55], [1, 1, 1]),
    ([0.5, 0.2, 0.55], [0, 0, 0]),
    ([0.5, 0.2, 0.55], [1, 0]),
])
def test_pad_levels_refuse_garbled_input(levels, expected):
    with pytest.raises(MeasureError):
        tx_path.pad_levels(levels, expected)


def test_mean_current_over_the_window():
    # -(1 + 0.2 t) mA over t = 0 to 10 ps
    time = np.arange(0, 10.5) * PS
    current = -(1 + 0.2 * time / PS) * 1e-3
    assert tx_path.mean_current(time, current, 0, 10 * PS) == pytest.approx(2e-3)
    assert tx_path.mean_current(time, current, 5 * PS, 10 * PS) == pytest.approx(2.5e-3)
    assert tx_path.mean_current(time, -current, 5 * PS, 10 * PS) == pytest.approx(-2.5e-3)


def test_mean_current_refuses_an_empty_window():
    time = np.arange(0, 10.5) * PS
    with pytest.raises(MeasureError):
        tx_path.mean_current(time, np.zeros(time.size), 3.2 * PS, 3.8 * PS)


def test_power_shares_the_divider_and_distribution_over_the_lanes():
    time = np.arange(0, 10.5) * PS
    supplies = {"i(vdrv)":  np.full(time.size, -1e-3),
                "i(vtx)":   np.full(time.size, -0.1e-3),
                "i(vdist)": np.full(time.size, -0.32e-3)}
    total, serialiser = tx_path.power_figures(time, supplies, 0, 10 * PS, 0.7)
    assert (total, serialiser) == pytest.approx((0.784, 0.084))
    total, serialiser = tx_path.power_figures(time, supplies, 0, 10 * PS, 0.7, lanes=4)
    assert (total, serialiser) == pytest.approx((0.826, 0.126))


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def write_waves(path, names, rows=120):
    time = np.arange(rows) * PS
    table = np.column_stack([time] + [np.full(rows, 0.1 * (k + 1)) for k in range(len(names))])
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def test_load_columns_reads_the_named_vectors(tmp_path):
    path = tmp_path / "tx_path.dat"
    names = ["i(vtx)", "v(pad)", "i(vdist)", "i(vdrv)", *tx_path.PROBES[4:]]
    write_waves(path, names)
    time, found = tx_path.load_columns(path)
    assert time.size == 120
    assert list(found) == list(tx_path.PROBES)
    assert found["v(pad)"][0] == pytest.approx(0.2)
    assert found["i(vdrv)"][0] == pytest.approx(0.4)
    assert found[tx_path.SELECT_MASTER][0] == pytest.approx(0.1 * len(names))


@pytest.mark.parametrize("names, rows", [
    (list(tx_path.PROBES[:-1]), 120),
    (list(tx_path.PROBES), 20),
])
def test_load_columns_refuses_a_short_or_incomplete_file(tmp_path, names, rows):
    path = tmp_path / "tx_path.dat"
    write_waves(path, names, rows)
    with pytest.raises(SystemExit):
        tx_path.load_columns(path)


# ---------------------------------------------------------------------------
# Word clock window at the far lane
# ---------------------------------------------------------------------------

VDD      = 0.7
PERIOD   = tx_path.PERIOD
CK_EDGE  = 10 * PS


def clock(time, rises, high):
    """Square wave rising at each of rises and falling `high` later, with CK_EDGE ramps."""
    value = np.zeros(time.size)
    for rise in rises:
        up = np.clip((time - rise + CK_EDGE / 2) / CK_EDGE, 0, 1)
        down = np.clip((time - rise - high + CK_EDGE / 2) / CK_EDGE, 0, 1)
        value += up - down
    return VDD * value


def window_run(ckw_delay, master_delay=8 * PS, cycles=12):
    """ck180 rising at 125 ps in every 250 ps period, ckw toggling ckw_delay after each ck0."""
    time = np.arange(0, cycles * PERIOD, 0.5 * PS)
    ck0 = np.arange(cycles) * PERIOD
    sample = clock(time, ck0 + PERIOD / 2, PERIOD / 2)
    ckw = clock(time, ck0[::2] + ckw_delay, PERIOD)
    master = VDD - clock(time, ck0[::2] + ckw_delay + master_delay, PERIOD)
    return time, ckw, master, sample


@pytest.mark.parametrize("delay, setup, hold", [(30, 87, 155), (-40, 157, 85), (100, 17, 225)])
def test_ckw_window_from_the_sampling_edges(delay, setup, hold):
    time, ckw, master, sample = window_run(delay * PS)
    found = tx_path.ckw_window(time, ckw, master, sample, VDD, 2 * PERIOD, 10 * PERIOD)
    assert found == pytest.approx((setup * PS, hold * PS), abs=0.05 * PS)


def test_ckw_window_takes_the_master_delay_off_the_setup():
    time, ckw, master, sample = window_run(30 * PS, master_delay=20 * PS)
    setup, hold = tx_path.ckw_window(time, ckw, master, sample, VDD, 2 * PERIOD, 10 * PERIOD)
    assert (setup, hold) == pytest.approx((75 * PS, 155 * PS), abs=0.05 * PS)


def test_ckw_window_keeps_the_worst_edge_in_either_order():
    time, ckw, master, sample = window_run(30 * PS)
    late = window_run(45 * PS)
    for first, second in ((ckw, late[1]), (late[1], ckw)):
        mixed = np.where(time < 6 * PERIOD, first, second)
        shifted = np.where(time < 6 * PERIOD, master if first is ckw else late[2],
                           late[2] if first is ckw else master)
        setup, hold = tx_path.ckw_window(time, mixed, shifted, sample, VDD, 2 * PERIOD, 10 * PERIOD)
        assert (setup, hold) == pytest.approx((72 * PS, 155 * PS), abs=0.05 * PS)


def test_ckw_window_against_ck0_instead_of_ck180_reads_differently():
    time, ckw, master, _ = window_run(30 * PS)
    ck0 = clock(time, np.arange(12) * PERIOD, PERIOD / 2)
    setup, hold = tx_path.ckw_window(time, ckw, master, ck0, VDD, 2 * PERIOD, 10 * PERIOD)
    assert (setup, hold) == pytest.approx((212 * PS, 30 * PS), abs=0.05 * PS)


@pytest.mark.parametrize("change", ["stopped ckw", "stuck master", "no sampling clock",
                                    "doubled ckw"])
def test_ckw_window_refuses_a_garbled_run(change):
    time, ckw, master, sample = window_run(30 * PS)
    if change == "stopped ckw":
        ckw = np.zeros(time.size)
    elif change == "stuck master":
        master = np.where(time > 5 * PERIOD, VDD, master)
    elif change == "no sampling clock":
        sample = np.zeros(time.size)
    else:
        ckw = clock(time, np.arange(12) * PERIOD / 2 + 30 * PS, PERIOD / 4)
    with pytest.raises(MeasureError):
        tx_path.ckw_window(time, ckw, master, sample, VDD, 2 * PERIOD, 10 * PERIOD)


def test_route_delay_from_the_clock_input_to_the_far_lane():
    time = np.arange(0, 12 * PERIOD, 0.5 * PS)
    root = clock(time, np.arange(12) * PERIOD, PERIOD / 2)
    far = clock(time, np.arange(12) * PERIOD + 166 * PS, PERIOD / 2)
    assert tx_path.route_delay(time, root, far, VDD, PERIOD, 9 * PERIOD) == \
        pytest.approx(166 * PS, abs=0.05 * PS)

    # the far lane swapped for the clock input reads the rest of the period
    assert tx_path.route_delay(time, far, root, VDD, PERIOD, 9 * PERIOD) == \
        pytest.approx(84 * PS, abs=0.05 * PS)
    with pytest.raises(MeasureError):
        tx_path.route_delay(time, root, np.zeros(time.size), VDD, PERIOD, 9 * PERIOD)


# ---------------------------------------------------------------------------
# Word window at a lane's word register
# ---------------------------------------------------------------------------

WORD_PERIOD = 2 * PERIOD


def word_bits(time, changes, pattern):
    """One bit toggling at each change time where pattern says 1, with CK_EDGE ramps."""
    value = np.zeros(time.size)
    level = 0.0
    for change, toggles in zip(changes, pattern):
        if toggles:
            step = np.clip((time - change + CK_EDGE / 2) / CK_EDGE, 0, 1)
            value += (VDD - 2 * level) * step
            level = VDD - level
    return value


def word_run(launch, take, late=None, words=10):
    """Words changing launch after each 500 ps boundary, taken take after it.

    With late = (bit, word, delay), that bit changes delay later into that word.
    """
    time = np.arange(0, words * WORD_PERIOD, 0.5 * PS)
    boundaries = np.arange(1, words) * WORD_PERIOD
    bits = []
    for bit in range(8):
        changes = boundaries + launch
        if late and late[0] == bit:
            changes = changes.copy()
            changes[late[1] - 1] += late[2]
        pattern = [(bit + index) % 3 != 0 or bit == 0 for index in range(changes.size)]
        bits.append(word_bits(time, changes, pattern))
    clock_wave = clock(time, np.arange(words) * WORD_PERIOD + take, WORD_PERIOD / 2)
    return time, bits, clock_wave


@pytest.mark.parametrize("launch, take, setup, hold", [(40, 175, 135, 365), (-120, 175, 295, 205),
                                                        (60, 300, 240, 260)])
def test_word_window_from_the_word_edges_to_the_taking_edge(launch, take, setup, hold):
    time, bits, clock_wave = word_run(launch * PS, take * PS)
    found = tx_path.word_window(time, bits, clock_wave, VDD, 1.5 * WORD_PERIOD,
                                8.5 * WORD_PERIOD)
    assert found == pytest.approx((setup * PS, hold * PS), abs=0.05 * PS)


@pytest.mark.parametrize("word, delay, setup, hold", [(3, 30, 105, 365), (6, 30, 105, 365),
                                                      (3, -60, 135, 305), (6, -60, 135, 305)])
def test_word_window_keeps_the_latest_bit_of_the_worst_word_in_either_place(word, delay, setup,
                                                                           hold):
    # bit 0 changes in every word, so one late or early change sets the worst
    time, bits, clock_wave = word_run(40 * PS, 175 * PS, late=(0, word, delay * PS))
    found = tx_path.word_window(time, bits, clock_wave, VDD, 1.5 * WORD_PERIOD,
                                8.5 * WORD_PERIOD)
    assert found == pytest.approx((setup * PS, hold * PS), abs=0.05 * PS)


def test_word_window_on_the_falling_edge_reads_differently():
    time, bits, clock_wave = word_run(40 * PS, 175 * PS)
    falling = VDD - clock_wave
    found = tx_path.word_window(time, bits, falling, VDD, 1.5 * WORD_PERIOD, 8.5 * WORD_PERIOD)
    assert found == pytest.approx((385 * PS, 115 * PS), abs=0.05 * PS)


@pytest.mark.parametrize("change", ["stopped clock", "still word", "nan", "window"])
def test_word_window_refuses_a_garbled_run(change):
    time, bits, clock_wave = word_run(40 * PS, 175 * PS)
    start, stop = 1.5 * WORD_PERIOD, 8.5 * WORD_PERIOD
    if change == "stopped clock":
        clock_wave = np.zeros(time.size)
    elif change == "still word":
        bits = [np.zeros(time.size)] * 8
    elif change == "nan":
        clock_wave[3000] = np.nan
    else:
        start, stop = 0, 12 * WORD_PERIOD
    with pytest.raises(MeasureError):
        tx_path.word_window(time, bits, clock_wave, VDD, start, stop)


def test_deck_starts_the_word_ranks_of_both_lanes_at_zero():
    text = tx_path.deck("h.spice", "n.spice", "* sources", 5e-9, "tx_path.dat")
    held = re.findall(r"v\(([^)]+)\)=\{vdd\}", "\n".join(line for line in text.splitlines()
                                                        if line.startswith(".ic")))
    ranks = [f"l{bit}s" for bit in range(8)] + [f"u{bit}s" for bit in range(4, 8)]
    assert sorted(held) == sorted(f"{lane}.{node}" for lane in ("xs84", "xs84n") for node in ranks)
    assert "Xs84  d0 d1 d2 d3 d4 d5 d6 d7 fck0" in text and "Xs84n d0 d1 d2 d3 d4 d5 d6 d7 nck0" in text
