# ---------------------------------------------------------------------------
# test_prbs.py  PRBS and PWL stimulus helpers
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from laceye.prbs import prbs, prbs7, prbs31
from laceye.pwl import bits_to_points, clock_points, points_to_source

PS = 1e-12


# ---------------------------------------------------------------------------
# PRBS
# ---------------------------------------------------------------------------

def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = prbs7(3 * 127, seed=1)
    assert int(bits[:127].sum()) == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])


def test_prbs7_visits_every_non_zero_state_once():
    bits = prbs7(127 + 6, seed=1)
    states = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(states) == 127 and (0,) * 7 not in states


def test_prbs7_first_bits_of_seed_1():
    # the register starts at 0000001 and shifts out its oldest bit first
    expected = "000000100000110000101000111100100010110011101010011111010000111"
    assert "".join(map(str, prbs7(len(expected), seed=1))) == expected


def test_prbs7_all_ones_seed_starts_with_the_longest_run():
    assert "".join(map(str, prbs7(14, seed=0x7F))) == "11111110000001"


def test_prbs7_follows_x7_x6_1():
    bits = prbs7(400, seed=37).astype(int)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs31_follows_x31_x28_1():
    bits = prbs31(3000, seed=0x1234567).astype(int)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert not np.array_equal(bits[31:], bits[:-31] ^ bits[1:-30])
    assert 0.45 < bits.mean() < 0.55


def test_seeds_start_different_phases():
    assert not np.array_equal(prbs7(127, seed=1), prbs7(127, seed=2))
    assert sorted(prbs7(127, seed=1)) == sorted(prbs7(127, seed=2))


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (31, 0), (31, 1 << 31)])
def test_prbs_refuses_a_zero_seed(order, seed):
    with pytest.raises(ValueError, match="non-zero"):
        prbs(order, 10, seed)


def test_prbs_refuses_an_unknown_order():
    with pytest.raises(ValueError):
        prbs(9, 10)


# ---------------------------------------------------------------------------
# PWL
# ---------------------------------------------------------------------------

def test_bits_to_points_edges_and_levels():
    points = bits_to_points([0, 1, 1, 0], 62.5 * PS, 0.0, 0.7, 16 * PS)
    times = np.array([time for time, _ in points]) / PS
    levels = [level for _, level in points]
    # a 16 ps 10-90 edge is a 20 ps linear ramp centred on the bit boundary
    assert times == pytest.approx([0, 52.5, 72.5, 177.5, 197.5])
    assert levels == [0.0, 0.0, 0.7, 0.7, 0.0]


def test_bits_to_points_start_and_first_level():
    points = bits_to_points([1, 0], 50 * PS, -0.2, 0.3, 8 * PS, start=100 * PS)
    assert points[0] == (0.0, 0.3)
    assert [time / PS for time, _ in points[1:]] == pytest.approx([145, 155])
    assert [level for _, level in points[1:]] == [0.3, -0.2]


def test_points_to_source_round_trip():
    points = bits_to_points([1, 0, 1, 1, 0] * 20, 62.5 * PS, 0.0, 0.7, 16 * PS)
    text = points_to_source("dat", "a_in", "0", points, series=50)
    lines = text.splitlines()
    assert lines[0].startswith("Vdat dat_s 0 PWL(")
    assert all(len(line) <= 100 for line in lines)
    assert lines[-1] == "Rdat dat_s a_in 50"

    body = " ".join(line.lstrip("+ ") for line in lines[:-1])
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", body).group(1).split()]
    assert numbers[0::2] == pytest.approx([time for time, _ in points], rel=1e-5)
    assert numbers[1::2] == pytest.approx([level for _, level in points])


def test_points_to_source_without_series():
    text = points_to_source("ck0", "ck0", "0", [(0.0, 0.0), (1e-11, 0.7)])
    assert text == "Vck0 ck0 0 PWL(0.000000e+00 0 1.000000e-11 0.7)"


def test_clock_points_first_rise_centred_on_delay():
    points = clock_points(250 * PS, 0.0, 0.7, 16 * PS, 100 * PS, 600 * PS)
    times = np.array([time for time, _ in points]) / PS
    levels = [level for _, level in points]
    assert times == pytest.approx([0, 90, 110, 215, 235, 340, 360, 465, 485])
    assert levels == [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0]


@pytest.mark.parametrize("bits, period, edge", [
    ([], 62.5 * PS, 16 * PS),
    ([[0, 1], [1, 0]], 62.5 * PS, 16 * PS),
    ([0, 1, 0], 62.5 * PS, 0.0),
    ([0, 1, 0], 62.5 * PS, -5 * PS),
    ([0, 1, 0], 62.5 * PS, 62.5 * PS),
])
def test_bits_to_points_refuses_a_garbled_argument(bits, period, edge):
    with pytest.raises(ValueError):
        bits_to_points(bits, period, 0.0, 0.7, edge)


def test_clock_points_refuses_an_edge_longer_than_half_the_period():
    with pytest.raises(ValueError):
        clock_points(250 * PS, 0.0, 0.7, 200 * PS, 100 * PS, 600 * PS)


def test_bits_to_points_refuses_a_bit_that_is_not_0_or_1():
    with pytest.raises(ValueError):
        bits_to_points([0, 1, 2], 62.5 * PS, 0.0, 0.7, 15 * PS)
