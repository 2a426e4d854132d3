# ---------------------------------------------------------------------------
# test_tx_stimulus.py  transmitter phases, reset and word register
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from laceye import tx_stimulus
from laceye.kit_cells import KitCellError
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
def test_far_lane_bit_times_follow_the_route_and_its_words_do_not(process):
    near = transmitter_sources(BITS, START, STOP, 0.7, process=process)
    far = transmitter_sources(BITS, START, STOP, 0.7, process=process, far=True)
    delay = FAR_LANE_DELAY[process]
    assert far.pad_bit0_time - near.pad_bit0_time == pytest.approx(delay, abs=1e-15)
    assert far.bit0_time - near.bit0_time == pytest.approx(delay, abs=1e-15)
    assert far.word_cycle == near.word_cycle

    # every lane takes its words from the one register at the clock input
    assert far.text == near.text


def test_far_lane_delay_is_slowest_at_ss_and_fastest_at_ff():
    assert FAR_LANE_DELAY["ff"] < FAR_LANE_DELAY["tt"] < FAR_LANE_DELAY["ss"]

    # the route, not the lane, takes most of the far lane's delay
    assert all(FAR_LANE_DELAY[process] > 2 * PAD_DELAY[process] for process in PAD_DELAY)


def test_bit_zero_leaves_one_word_after_the_first_ckw_edge():
    stimulus = transmitter_sources(BITS, START, STOP, 0.7, far=True)
    assert stimulus.word_cycle == pytest.approx(START + tx_stimulus.FIRST_WORD_CYCLE, abs=1e-18)
    assert stimulus.bit0_time - (stimulus.word_cycle + FAR_LANE_DELAY["tt"] + WORD + UI / 2) == \
        pytest.approx(tx_stimulus.DRIVER_INPUT_DELAY["tt"], abs=1e-15)
    assert stimulus.pad_bit0_time - stimulus.bit0_time == pytest.approx(
        tx_stimulus.PAD_DELAY["tt"] - tx_stimulus.DRIVER_INPUT_DELAY["tt"], abs=1e-15)
    assert tx_stimulus.bit_times(START, "tt", far=True) == (
        stimulus.bit0_time, stimulus.pad_bit0_time, stimulus.word_cycle)


def test_the_phases_and_reset_come_before_the_register():
    clocks = tx_stimulus.clock_sources(START, STOP, 0.7)
    stimulus = transmitter_sources(BITS, START, STOP, 0.7)
    assert stimulus.text.startswith(clocks)
    for name in ("ck0", "ck90", "ck180", "ck270", "rstb"):
        source_points(clocks, name)
    assert "Xword" not in clocks


@pytest.mark.parametrize("process", ["sf", "", "TT"])
def test_an_unknown_process_fails(process):
    with pytest.raises(ValueError, match="process"):
        transmitter_sources(BITS, START, STOP, 0.7, process=process, far=True)


# ---------------------------------------------------------------------------
# Word register
# ---------------------------------------------------------------------------

def test_the_register_launches_every_word_on_ckw_at_the_clock_input():
    stimulus = transmitter_sources(BITS, START, STOP, 0.7, far=True, supply="vddw")
    assert stimulus.text.count(f".subckt {tx_stimulus.REGISTER_CELL} ") == 1
    for position in range(8):
        assert f"Xword{position} ckw w{position} d{position} vddw vss " \
               f"{tx_stimulus.REGISTER_CELL}" in stimulus.text
        assert not re.search(rf"^Vd{position} ", stimulus.text, re.MULTILINE)
    other = transmitter_sources(BITS, START, STOP, 0.7, clock="ckw_in", prefix="b")
    assert "Xword3 ckw_in bw3 bd3 vdd vss " in other.text

    # QN drives the lane, so D takes each bit inverted, changing midway
    # between the ckw edges that launch words 0 and 1
    for position in (0, 3, 6):
        times, values = source_points(stimulus.text, f"w{position}")
        assert values[0] == pytest.approx(0.7 * (1 - BITS[position]))
        if BITS[position] != BITS[8 + position]:
            assert (times[1] + times[2]) / 2 == pytest.approx(stimulus.word_cycle + WORD / 2,
                                                               abs=1e-15)
            assert values[2] == pytest.approx(0.7 * (1 - BITS[8 + position]))
        else:
            assert times.size == 1


def test_without_the_kit_the_writer_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(KitCellError, match="no ASAP7 cell netlist"):
        transmitter_sources(BITS, START, STOP, 0.7)
