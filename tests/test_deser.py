# ---------------------------------------------------------------------------
# test_deser.py  setup, hold and word checks of the deser bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye.measure import MeasureError
from laceye.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_deser", ROOT / "benches" / "deser.py")
deser = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deser)

PS    = 1e-12
VDD   = 0.7
RAMP  = 10 * PS
CYCLE = 500 * PS
FIRST = 300 * PS
WORDS = 9
TIME  = np.arange(0, FIRST + (WORDS + 1) * CYCLE, PS)
TAG   = "3"


# ---------------------------------------------------------------------------
# Signal builders
# ---------------------------------------------------------------------------

def levels(changes, start=0.0):
    """Wave on TIME starting at start (0 or VDD) and taking (time, level) at each change."""
    points_time, points_value = [0.0], [start]
    level = start
    for when, new in sorted(changes):
        if new != level:
            points_time += [when - RAMP / 2, when + RAMP / 2]
            points_value += [level, new]
            level = new
    points_time.append(TIME[-1] + CYCLE)
    points_value.append(level)
    return np.interp(TIME, points_time, points_value)


def toggles(times):
    """Wave that flips at each time."""
    return levels([(when, VDD * ((k + 1) % 2)) for k, when in enumerate(sorted(times))])


def clock(delay):
    """Word-rate clock rising at FIRST + delay + n * CYCLE."""
    rises = FIRST + delay + np.arange(WORDS) * CYCLE
    return levels([(rise, VDD) for rise in rises] + [(rise + CYCLE / 2, 0.0) for rise in rises])


def around(delay, setup, hold):
    """Data that changes setup before and hold after every clock rise at delay."""
    rises = FIRST + delay + np.arange(WORDS) * CYCLE
    return toggles(np.concatenate([rises - setup, rises + hold]))


def instance(bits, late_edge=False):
    """Every probe of one instance, with known setup and hold for each group, in ps."""
    waves = {}
    for net, delay in (("ck3", 0), ("ck0", 125), ("ck2", 250)):
        waves[f"v(xa{TAG}.{net})"] = clock(delay * PS)
    for name in ("q0", "q1"):
        waves[f"v({name}_{TAG})"] = around(0, 70 * PS, 180 * PS)
    waves[f"v(q2_{TAG})"] = around(125 * PS, 90 * PS, 60 * PS)
    for name in ("early0", "early1", "early2"):
        waves[f"v(xa{TAG}.{name})"] = around(250 * PS, 110 * PS, 150 * PS)
    waves[f"v(q3_{TAG})"] = around(250 * PS, 110 * PS, 150 * PS)

    # against ckb, 250 ps after cka, w has 250 - 100 ps of setup and 250 - 80 ps of hold
    waves[f"v(xb{TAG}.cka)"] = clock(60 * PS)
    waves[f"v(xb{TAG}.ckb)"] = clock(310 * PS)
    for k in range(4):
        waves[f"v(w{k}_{TAG})"] = around(60 * PS, 80 * PS, 100 * PS)

    # word n is on d0..d7 from 40 ps after ckw_rx rise n - 1 until 40 ps after rise n
    waves["v(ckw_rx)"] = clock(0.0)
    rises = FIRST + np.arange(WORDS) * CYCLE
    for k in range(8):
        changes = [(rise + 40 * PS, VDD * bits[8 * (n + 1) + k]) for n, rise in enumerate(rises)]
        waves[f"v(d{k}_{TAG})"] = levels(changes, VDD * bits[k])

    # a pulse from 5 ps before to 20 ps after a ck0 rise that comes before the settling time
    if late_edge:
        rise = FIRST + 125 * PS + CYCLE
        assert rise < deser.SETTLE
        rises = FIRST + 125 * PS + np.arange(WORDS) * CYCLE
        waves[f"v(q2_{TAG})"] = toggles(np.concatenate([rises - 90 * PS, rises + 60 * PS,
                                                        [rise - 5 * PS, rise + 20 * PS]]))
    return waves


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def test_transitions_take_both_edges_in_order():
    time = np.arange(0, 401) * PS
    value = np.interp(time, [0, 100 * PS, 200 * PS, 300 * PS], [0, VDD, 0, VDD])
    assert deser.transitions(time, value, VDD / 2) / PS == pytest.approx([50, 150, 250])


@pytest.mark.parametrize("data, setup, hold", [
    ([60, 130, 300, 420], 40, 30),
    ([40, 150, 310, 375], 40, 25),
    ([420, 60, 300, 130], 40, 30),
    ([60, 100, 300, 420], 40, 0),
])
def test_margins_take_the_worst_clock_edge(data, setup, hold):
    found = deser.margins(np.array([100, 350]) * PS, np.array(data) * PS)
    assert np.array(found) / PS == pytest.approx([setup, hold])


@pytest.mark.parametrize("data", [[10, 20], [400, 500], []])
def test_margins_refuse_data_on_one_side_only(data):
    with pytest.raises(MeasureError):
        deser.margins(np.array([100, 350]) * PS, np.array(data, dtype=float) * PS)


def test_worst_margins_over_groups_and_instances():
    figures = [{"1to4": (90e-12, 70e-12), "4to8": (190e-12, 50e-12), "out": (100e-12, 130e-12)},
               {"1to4": (95e-12, 65e-12), "4to8": (70e-12, 170e-12), "out": (105e-12, 120e-12)}]
    expected = {"setup_1to4_ps": 90, "hold_1to4_ps": 65, "setup_4to8_ps": 70,
                "hold_4to8_ps": 50, "setup_out_ps": 100, "hold_out_ps": 120,
                "min_setup_ps": 70, "min_hold_ps": 50}
    for order in (figures, figures[::-1]):
        found = deser.worst_margins(order)
        assert list(found) == list(expected)
        assert found == pytest.approx(expected)


# ---------------------------------------------------------------------------
# One instance
# ---------------------------------------------------------------------------

BITS = prbs7(8 * (WORDS + 1), seed=5)


def test_instance_margins_and_words():
    figures, words = deser.check_instance(TIME, instance(BITS), TAG, VDD)
    assert figures["1to4"] == pytest.approx((70 * PS, 60 * PS))
    assert figures["4to8"] == pytest.approx((80 * PS, 100 * PS))
    assert figures["out"] == pytest.approx((460 * PS, 40 * PS))

    # ckw_rx rises after the settling time read words 2 to 8
    assert words.shape == (7, 8)
    assert words.tolist() == BITS[16:72].reshape(7, 8).tolist()


def test_instance_ignores_clock_edges_before_settling():
    figures, _ = deser.check_instance(TIME, instance(BITS, late_edge=True), TAG, VDD)
    assert figures["1to4"] == pytest.approx((70 * PS, 60 * PS))


def test_load_reads_every_probe_of_the_instance(tmp_path):
    names = ["v(ph0)", "v(ckw_rx)"] + [f"v({name})" for name in deser.probes(TAG)]
    path = tmp_path / "deser_3.txt"
    path.write_text(" time " + " ".join(names) + "\n"
                    + " 0.0 " + " ".join(["0.1"] * len(names)) + "\n"
                    + " 1e-12 " + " ".join(["0.2"] * len(names)) + "\n")
    time, found = deser.load(path, TAG)
    assert time.size == 2 and len(found) == len(names) == 26
    assert found[f"v(xb{TAG}.ckb)"] == pytest.approx([0.1, 0.2])

    path.write_text(path.read_text().replace(f"v(xb{TAG}.ckb)", f"v(xb{TAG}.ckc)"))
    with pytest.raises(SystemExit):
        deser.load(path, TAG)


def test_instance_refuses_a_missing_probe():
    waves = instance(BITS)
    del waves[f"v(xb{TAG}.ckb)"]
    with pytest.raises(KeyError):
        deser.check_instance(TIME, waves, TAG, VDD)


# ---------------------------------------------------------------------------
# Word alignment
# ---------------------------------------------------------------------------

SENT = prbs7(80, seed=1)


def received(offset, count=8):
    return SENT[offset:offset + 8 * count].reshape(count, 8).copy()


def test_alignment_common_to_every_instance():
    wrong = received(5)
    wrong[2, 3] ^= 1
    wrong[6, 0] ^= 1
    assert deser.alignment_errors([received(5), wrong, received(5)], SENT) == (5, [0, 2, 0])


def test_alignment_reaches_the_last_offset():
    assert deser.alignment_errors([received(16), received(16)], SENT) == (16, [0, 0])


def test_alignment_counts_an_instance_one_bit_late():
    offset, errors = deser.alignment_errors([received(5), received(5), received(6)], SENT)
    assert offset == 5
    assert errors[:2] == [0, 0] and errors[2] > 8


def test_alignment_refuses_more_bits_than_sent():
    with pytest.raises(MeasureError):
        deser.alignment_errors([received(0, 8)], SENT[:60])
