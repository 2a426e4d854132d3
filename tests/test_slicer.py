# ---------------------------------------------------------------------------
# test_slicer.py  offset, trim table and result parsing of the slicer bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_slicer", ROOT / "benches" / "slicer.py")
slicer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slicer)

CODES = slicer.CODES


# ---------------------------------------------------------------------------
# Results of a control run
# ---------------------------------------------------------------------------

LOG = """Circuit: rx_slicer offset and trim
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
RESULT raw -10.25
RESULT code 4
RESULT residual 0.375
"""


def test_read_results_takes_the_tags_asked_for():
    assert slicer.read_results(LOG, ("raw", "code", "residual")) == \
        {"raw": -10.25, "code": 4.0, "residual": 0.375}
    assert slicer.read_results(LOG, ("residual",)) == {"residual": 0.375}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("RESULT code 4\n", ""),               "no result code"),
    (LOG.replace("code 4", "code $&code"),             "not a number"),
    (LOG.replace("residual 0.375", "residual nan"),    "residual is nan"),
    (LOG.replace("RESULT raw", "  RESULT raw"),        "no result raw"),
    (LOG + "FAIL no decision\n",                       "FAIL no decision"),
    ("",                                               "no result raw"),
])
def test_read_results_refuse_a_failed_or_garbled_run(log, message):
    with pytest.raises(SimulationError, match=message):
        slicer.read_results(log, ("raw", "code", "residual"))


# ---------------------------------------------------------------------------
# Bisection and mismatch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("result, edge", [
    (15.875, True), (-15.875, True), (15.625, True),
    (15.375, False), (-15.375, False), (2.875, False),
])
def test_residual_at_the_bracket_edge(result, edge):
    # 7 steps over +-16 mV end on odd multiples of 0.125 mV, 15.875 mV when every decision agrees
    assert slicer.at_bracket_edge(result, slicer.RESIDUAL_SPAN, slicer.RESIDUAL_STEPS) is edge


def test_bracket_edge_scales_with_span_and_steps():
    assert slicer.at_bracket_edge(127.75, slicer.RAW_SPAN, slicer.RAW_STEPS)
    assert not slicer.at_bracket_edge(126.75, slicer.RAW_SPAN, slicer.RAW_STEPS)
    assert not slicer.at_bracket_edge(126.0, slicer.WIDE_SPAN, slicer.WIDE_STEPS)
    assert slicer.at_bracket_edge(255.9, slicer.WIDE_SPAN, slicer.WIDE_STEPS)


def test_mismatch_draw_follows_the_seed():
    first = slicer.mismatch_draw(7, "rx_slicer")
    assert list(first) == ["m1", "m2", "m3", "m4", "m5", "m6"]
    assert slicer.mismatch_draw(7, "rx_slicer") == first
    assert slicer.mismatch_draw(8, "rx_slicer") != first


def test_mismatch_sigma_scales_with_fins():
    draws = [slicer.mismatch_draw(seed, "mon_slicer") for seed in range(3000)]
    for name, fins in (("m1", 10), ("m3", 4), ("m12", 10), ("m17", 4)):
        values = np.array([draw[name] for draw in draws])
        assert np.std(values) == pytest.approx(18e-3 * np.sqrt(2 / fins), rel=0.05)
        assert abs(np.mean(values)) < 1.5e-3


# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("raw, residual, worst_raw, worst_trimmed", [
    ([3.0, -41.75, 12.0], [2.875, -1.0, 0.5], 41.75, 2.875),
    ([41.75, -3.0, 12.0], [1.0, 0.5, -2.875], 41.75, 2.875),
    ([-3.0, 12.0, 9.0], [0.125, -0.125, 0.0], 12.0, 0.125),
])
def test_offset_figures_take_the_largest_magnitude(raw, residual, worst_raw, worst_trimmed):
    found = slicer.offset_figures(raw, residual)
    assert found["offset_raw_mv"] == pytest.approx(worst_raw)
    assert found["offset_trimmed_mv"] == pytest.approx(worst_trimmed)


def test_offset_sigma_over_the_seeds():
    found = slicer.offset_figures([1.0, -1.0, 3.0, -3.0], [0, 0, 0, 0])
    assert found["raw_sigma_mv"] == pytest.approx(np.sqrt(20 / 3))


@pytest.mark.parametrize("raw, residual", [
    ([1.0], [0.5]),
    ([1.0, 2.0], [0.5]),
    ([1.0, np.nan], [0.5, 0.5]),
    ([1.0, 2.0], [0.5, np.inf]),
])
def test_offset_figures_refuse_garbled_input(raw, residual):
    with pytest.raises(ValueError):
        slicer.offset_figures(raw, residual)


# ---------------------------------------------------------------------------
# Trim table
# ---------------------------------------------------------------------------

def linear(step=3.0, start=-0.25):
    return start + step * np.arange(CODES + 1)


def test_trim_table_of_a_linear_trim():
    table, found = slicer.trim_table(linear(), -0.25 - 190.0)
    assert table.size == 2 * CODES + 1
    assert table[[0, CODES - 1, CODES, CODES + 1, -1]] == pytest.approx([-189, -3, 0, 3, 189])
    assert found == pytest.approx({"trim_range_mv": 189, "trim_range_neg_mv": 190,
                                   "trim_step_mv": 3, "trim_reversals": 0})


def test_trim_range_takes_the_shorter_half():
    _, found = slicer.trim_table(linear(), -0.25 - 150.0)
    assert (found["trim_range_mv"], found["trim_range_neg_mv"]) == pytest.approx((150, 150))
    _, found = slicer.trim_table(linear(), -0.25 - 200.0)
    assert (found["trim_range_mv"], found["trim_range_neg_mv"]) == pytest.approx((189, 200))


@pytest.mark.parametrize("code, change, step", [(10, 4.5, 7.5), (40, -8.0, 5.0), (1, 3.375, 6.375)])
def test_trim_step_takes_the_largest_magnitude(code, change, step):
    positive = linear()
    positive[code:] += change
    _, found = slicer.trim_table(positive, -0.25 - 190.0)
    assert found["trim_step_mv"] == pytest.approx(step)


def test_trim_reversal_counted_in_both_halves():
    # the negative half mirrors the positive half, so one dip shows twice
    positive = linear()
    positive[20] = positive[18]
    table, found = slicer.trim_table(positive, -0.25 - 190.0)
    assert found["trim_reversals"] == 2
    assert found["trim_step_mv"] == pytest.approx(9)
    assert table[CODES - 20] == pytest.approx(-54)


@pytest.mark.parametrize("positive, negative_end", [
    (np.arange(CODES), -190.0),
    (np.arange(CODES + 2), -190.0),
    (np.where(np.arange(CODES + 1) == 5, np.nan, 1.0), -190.0),
    (np.arange(CODES + 1.0), np.nan),
])
def test_trim_table_refuses_garbled_input(positive, negative_end):
    with pytest.raises(ValueError):
        slicer.trim_table(positive, negative_end)
