# ---------------------------------------------------------------------------
# test_tx_path.py  pad alignment, levels and power of the tx_path bench
# ---------------------------------------------------------------------------
import importlib.util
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


def test_power_shares_the_divider_over_the_lanes():
    time = np.arange(0, 10.5) * PS
    supplies = {"i(vdrv)": np.full(time.size, -1e-3),
                "i(vtx)":  np.full(time.size, -0.1e-3),
                "i(vdiv)": np.full(time.size, -0.32e-3)}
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
    write_waves(path, ["i(vtx)", "v(pad)", "i(vdiv)", "i(vdrv)"])
    time, found = tx_path.load_columns(path)
    assert time.size == 120
    assert list(found) == list(tx_path.PROBES)
    assert found["v(pad)"][0] == pytest.approx(0.2)
    assert found["i(vdrv)"][0] == pytest.approx(0.4)


@pytest.mark.parametrize("names, rows", [
    (["v(pad)", "i(vdrv)", "i(vtx)"], 120),
    (["v(pad)", "i(vdrv)", "i(vtx)", "i(vdiv)"], 20),
])
def test_load_columns_refuses_a_short_or_incomplete_file(tmp_path, names, rows):
    path = tmp_path / "tx_path.dat"
    write_waves(path, names, rows)
    with pytest.raises(SystemExit):
        tx_path.load_columns(path)
