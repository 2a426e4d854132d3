# ---------------------------------------------------------------------------
# test_model_bench.py  worst lane margin of the model bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model as model_bench  # noqa: E402


def _rows(widths):
    return [(lane, None if width is None else {"width_ui": width}) for lane, width in enumerate(widths)]


@pytest.mark.parametrize("widths, worst, lane", [
    ([0.50, 0.30, 0.45], 0.30, 1),
    ([0.30, 0.50, 0.45], 0.30, 0),
    ([0.45, 0.50, 0.30], 0.30, 2),
])
def test_worst_margin_takes_the_smallest_width_in_any_order(widths, worst, lane):
    assert model_bench.worst_margin(_rows(widths)) == (worst, lane)


def test_failed_lane_counts_as_no_margin():
    assert model_bench.worst_margin(_rows([0.5, None, 0.4])) == (0.0, 1)


def test_no_lanes_fail():
    with pytest.raises(ValueError):
        model_bench.worst_margin([])
