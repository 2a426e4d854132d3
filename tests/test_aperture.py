# ---------------------------------------------------------------------------
# test_aperture.py  measurements of the aperture bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye import dac
from laceye.dac import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_aperture", ROOT / "benches" / "aperture.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OFFSETS = np.arange(-40e-12, 20.1e-12, 1e-12)


def gaussian(width, peak, height=0.01):
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    return height * np.exp(-0.5 * ((OFFSETS - peak) / sigma) ** 2)


@pytest.mark.parametrize("width, peak", [(10e-12, -8e-12), (20e-12, -12.4e-12), (6e-12, 3e-12)])
def test_aperture_of_a_gaussian(width, peak):
    figures = dac.aperture(OFFSETS, gaussian(width, peak))
    assert figures["width"] == pytest.approx(width, abs=0.15e-12)
    assert figures["peak"] == pytest.approx(peak, abs=0.1e-12)
    assert figures["height"] == pytest.approx(0.01, rel=0.01)


def test_aperture_of_a_triangle_is_half_its_base():
    shift = np.clip(1 - np.abs(OFFSETS + 5e-12) / 8e-12, 0, None)
    figures = dac.aperture(OFFSETS, shift)
    assert figures["width"] == pytest.approx(8e-12)
    assert figures["peak"] == pytest.approx(-5e-12, abs=0.3e-12)


def test_aperture_of_a_lopsided_window_in_both_orders():
    rising = np.clip((OFFSETS + 20e-12) / 16e-12, 0, None) * (OFFSETS <= -4e-12)
    falling = rising[::-1]
    early = dac.aperture(OFFSETS, rising)
    late = dac.aperture(OFFSETS, falling)
    assert early["width"] == pytest.approx(8e-12)
    assert late["width"] == pytest.approx(8e-12)
    assert early["peak"] == pytest.approx(-4e-12, abs=1.5e-12)
    assert late["peak"] == pytest.approx(OFFSETS[0] + OFFSETS[-1] - early["peak"], abs=1e-15)


@pytest.mark.parametrize("offsets, shift", [
    (OFFSETS, gaussian(80e-12, -10e-12)),
    (OFFSETS, -gaussian(10e-12, -10e-12)),
    (OFFSETS[::-1], gaussian(10e-12, -10e-12)),
    (OFFSETS[:-1], gaussian(10e-12, -10e-12)),
    (OFFSETS, np.where(OFFSETS > 0, np.nan, gaussian(10e-12, -10e-12))),
    (OFFSETS[:2], np.array([0.0, 1.0])),
])
def test_aperture_refuses_a_window_it_cannot_measure(offsets, shift):
    with pytest.raises(MeasureError):
        dac.aperture(offsets, shift)


def test_output_resistance():
    assert dac.output_resistance(0.352, 0.348, 10e-6) == pytest.approx(400)
    with pytest.raises(MeasureError):
        dac.output_resistance(0.348, 0.352, 10e-6)
    with pytest.raises(MeasureError):
        dac.output_resistance(0.352, float("nan"), 10e-6)


def test_pulse_points_have_the_stated_area():
    points = bench.pulse_points(50e-12, 6e-12, 0.024)
    times, values = zip(*points)
    assert np.trapezoid(values, times) == pytest.approx(0.5 * 6e-12 * 0.024)
    assert max(values) == 0.024 and times[2] == 50e-12
    with pytest.raises(ValueError):
        bench.pulse_points(50e-12, 0, 0.024)


def test_the_bisection_raises_the_level_on_a_high_decision():
    body = bench.flip_body(0.7, 3, 0.33, 0.36, 8)
    assert "if high > 0\n    let lo = mid" in body
    assert 'echo "FLIP 3 $&flip"' in body


# ---------------------------------------------------------------------------
# Offsets run outward from the expected peak
# ---------------------------------------------------------------------------

GRID = np.arange(-10e-12, 34.1e-12, 2e-12)


def lobe(width, peak):
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    return 0.004 * np.exp(-0.5 * ((GRID - peak) / sigma) ** 2)


@pytest.mark.parametrize("width, peak, first", [
    (16e-12, 5e-12, 8), (21e-12, 9e-12, 8), (12e-12, 24e-12, 8), (12e-12, -1e-12, 12),
])
def test_the_outward_sweep_gives_the_figures_of_the_whole_sweep(width, peak, first):
    curve = lobe(width, peak)
    found = bench.sweep_outward(GRID.size, first, lambda index, expected: curve[index])
    indices = sorted(found)
    assert indices == list(range(indices[0], indices[-1] + 1))
    assert len(indices) < GRID.size
    whole = dac.aperture(GRID, curve)
    part = dac.aperture(GRID[indices], curve[indices])
    assert part == pytest.approx(whole)


def test_the_outward_sweep_passes_the_shift_expected_from_its_neighbours():
    curve = lobe(16e-12, 5e-12)
    asked = {}

    def shift_at(index, expected):
        asked[index] = expected
        return curve[index]

    bench.sweep_outward(GRID.size, 8, shift_at)
    assert asked[8] == 0.0
    assert asked[7] == pytest.approx(curve[8]) and asked[9] == pytest.approx(curve[8])
    assert asked[6] == pytest.approx(2 * curve[7] - curve[8])
    assert asked[10] == pytest.approx(2 * curve[9] - curve[8])


def test_the_outward_sweep_stops_at_the_ends_of_the_offsets():
    curve = np.full(GRID.size, 0.002)
    found = bench.sweep_outward(GRID.size, 3, lambda index, expected: curve[index])
    assert sorted(found) == list(range(GRID.size))
    with pytest.raises(MeasureError):
        dac.aperture(GRID, curve)
    with pytest.raises(ValueError):
        bench.sweep_outward(GRID.size, GRID.size, lambda index, expected: 0.0)


def test_settled_needs_two_offsets_below_half_the_peak():
    assert not bench.settled({4: 1.0, 5: 0.4}, 1)
    assert bench.settled({4: 1.0, 5: 0.4, 6: 0.3}, 1)
    assert not bench.settled({4: 1.0, 5: 0.4, 6: 0.6}, 1)
    assert bench.settled({2: 0.1, 3: 0.2, 4: 1.0}, -1)
    assert not bench.settled({2: -0.1, 3: -0.2}, -1)
