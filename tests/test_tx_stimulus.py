# ---------------------------------------------------------------------------
# test_tx_stimulus.py  transmitter sources of a near and a far lane
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from laceye import tx_stimulus
from laceye.tx_stimulus import FAR_LANE_DELAY, PAD_DELAY, UI, WORD, transmitter_sources

PS    = 1e-12
START = 100 * PS
STOP  = 3e-9
BITS  = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0], dtype=np.uint8)


def source_points(text, name):
    """Time and value pairs of one PWL source, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^V{name} \S+ vss PWL\(([^)]*)\)", joined, re.MULTILINE)
    assert found, f"no source V{name}"
    numbers = [float(word) for word in found.group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_far_lane_words_and_bit_times_follow_the_route(process):
    near = transmitter_sources(BITS, START, STOP, 0.7, process=process)
    far = transmitter_sources(BITS, START, STOP, 0.7, process=process, far=True)
    delay = FAR_LANE_DELAY[process]
    assert far.pad_bit0_time - near.pad_bit0_time == pytest.approx(delay, abs=1e-15)
    assert far.bit0_time - near.bit0_time == pytest.approx(delay, abs=1e-15)
    assert far.word_cycle == near.word_cycle

    for position in (0, 5):
        near_time, near_value = source_points(near.text, f"d{position}")
        far_time, far_value = source_points(far.text, f"d{position}")
        assert np.array_equal(near_value, far_value)
        assert far_time[1:] - near_time[1:] == pytest.approx(np.full(near_time.size - 1, delay),
                                                             abs=1e-15)


def test_far_lane_keeps_the_phases_and_reset_at_the_clock_input():
    near = transmitter_sources(BITS, START, STOP, 0.7)
    far = transmitter_sources(BITS, START, STOP, 0.7, far=True)
    for name in ("ck0", "ck90", "ck180", "ck270", "rstb"):
        assert np.array_equal(source_points(near.text, name)[0], source_points(far.text, name)[0])


def test_far_lane_delay_is_slowest_at_ss_and_fastest_at_ff():
    assert FAR_LANE_DELAY["ff"] < FAR_LANE_DELAY["tt"] < FAR_LANE_DELAY["ss"]

    # the route, not the lane, takes most of the far lane's delay
    assert all(FAR_LANE_DELAY[process] > 2 * PAD_DELAY[process] for process in PAD_DELAY)


def test_half_words_change_midway_between_their_sampling_edges_at_the_far_lane():
    stimulus = transmitter_sources(BITS, START, STOP, 0.7, far=True)
    opening = stimulus.word_cycle + FAR_LANE_DELAY["tt"]

    # d0 and d5 change from word 0 to word 1 one word after their first change time
    for name, half in (("d0", 0), ("d5", 1)):
        times, _ = source_points(stimulus.text, name)
        change = opening + tx_stimulus.HALF_WORD_CHANGE[half] + WORD
        assert (times[1] + times[2]) / 2 == pytest.approx(change, abs=1e-15)
    assert stimulus.bit0_time - (stimulus.word_cycle + FAR_LANE_DELAY["tt"] + WORD + UI / 2) == \
        pytest.approx(tx_stimulus.DRIVER_INPUT_DELAY["tt"], abs=1e-15)


@pytest.mark.parametrize("process", ["sf", "", "TT"])
def test_an_unknown_process_fails(process):
    with pytest.raises(ValueError, match="process"):
        transmitter_sources(BITS, START, STOP, 0.7, process=process, far=True)


# ---------------------------------------------------------------------------
# Word register
# ---------------------------------------------------------------------------

def test_the_register_launches_every_word_on_ckw_at_the_clock_input():
    far = transmitter_sources(BITS, START, STOP, 0.7, far=True, register=True, supply="vddw")
    near = transmitter_sources(BITS, START, STOP, 0.7, register=True, supply="vddw")
    plain = transmitter_sources(BITS, START, STOP, 0.7, far=True)

    # one register whatever the lane; only the bit times follow the route
    assert far.text == near.text
    assert far[1:] == plain[1:]
    assert far.text.count(f".subckt {tx_stimulus.REGISTER_CELL} ") == 1
    for position in range(8):
        assert f"Xword{position} ckw w{position} d{position} vddw vss " \
               f"{tx_stimulus.REGISTER_CELL}" in far.text
        assert not re.search(rf"^Vd{position} ", far.text, re.MULTILINE)

    # QN drives the lane, so D takes each bit inverted, changing midway
    # between the ckw edges that launch words 0 and 1
    for position in (0, 3, 6):
        times, values = source_points(far.text, f"w{position}")
        assert values[0] == pytest.approx(0.7 * (1 - BITS[position]))
        if BITS[position] != BITS[8 + position]:
            assert (times[1] + times[2]) / 2 == pytest.approx(far.word_cycle + WORD / 2,
                                                               abs=1e-15)
            assert values[2] == pytest.approx(0.7 * (1 - BITS[8 + position]))
        else:
            assert times.size == 1
