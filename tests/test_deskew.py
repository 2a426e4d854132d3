# ---------------------------------------------------------------------------
# test_deskew.py  deskew bench figures on synthetic delays and waveforms
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye import spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("deskew_bench", ROOT / "benches" / "deskew.py")
deskew = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(deskew)

PS   = 1e-12
VDD  = 0.7
RAMP = 20 * PS
STEP = 1 * PS


def linear(first=60.0, step=1.5):
    return [(first + step * code) * PS for code in range(deskew.CODES)]


def moved(delays, code, change_ps):
    """The delays with the step into `code` changed by change_ps."""
    return delays[:code] + [delay + change_ps * PS for delay in delays[code:]]


# ---------------------------------------------------------------------------
# Step, range and reversals
# ---------------------------------------------------------------------------

def test_figures_of_a_linear_line():
    delays = linear()
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    assert result["step_ps"] == pytest.approx(1.5)
    assert result["range_ps"] == pytest.approx(63 * 1.5)
    assert result["reversals"] == 0
    assert result["delay_code0_ps"] == pytest.approx(60)


def test_figures_of_a_doubled_step():
    result = deskew.figures(linear(step=3.0), [125 * PS] * deskew.CODES)
    assert result["step_ps"] == pytest.approx(3.0)
    assert result["range_ps"] == pytest.approx(189)


@pytest.mark.parametrize("code", [1, 32, 63])
def test_largest_step_found_anywhere(code):
    delays = moved(linear(), code, 4.5)
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    assert result["step_ps"] == pytest.approx(6.0)
    assert result["range_ps"] == pytest.approx(63 * 1.5 + 4.5)


@pytest.mark.parametrize("codes", [(10,), (10, 50), (50, 10)])
def test_each_backward_step_is_a_reversal(codes):
    delays = linear()
    for code in codes:
        delays = moved(delays, code, -2.0)
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    assert result["reversals"] == len(codes)
    assert result["step_ps"] == pytest.approx(1.5)


def test_a_backward_step_larger_than_any_forward_step_sets_the_step():
    delays = moved(linear(), 20, -6.5)
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    assert result["step_ps"] == pytest.approx(5.0)
    assert result["reversals"] == 1


@pytest.mark.parametrize("first, second", [((10, 1.0), (50, 3.0)), ((10, 3.0), (50, 1.0))])
def test_smallest_step_and_its_code_in_either_order(first, second):
    delays = linear()
    for code, drop in (first, second):
        delays = moved(delays, code, -(1.5 + drop))
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    worst = max((first, second), key=lambda pair: pair[1])
    assert result["step_min_ps"] == pytest.approx(-worst[1])
    assert result["step_min_code"] == worst[0]


def test_smallest_step_of_a_monotonic_line_is_its_least_rise():
    delays = moved(linear(), 40, -1.2)
    result = deskew.figures(delays, [125 * PS] * deskew.CODES)
    assert result["step_min_ps"] == pytest.approx(0.3)
    assert result["step_min_code"] == 40


@pytest.mark.parametrize("lows, least, most", [((110, 130), 110, 130), ((130, 110), 110, 130)])
def test_low_times_in_either_order(lows, least, most):
    low = [125 * PS] * deskew.CODES
    low[5], low[40] = lows[0] * PS, lows[1] * PS
    result = deskew.figures(linear(), low)
    assert (result["low_min_ps"], result["low_max_ps"]) == pytest.approx((least, most))


@pytest.mark.parametrize("delays, lows", [
    ([], []),
    (linear()[:1], [125 * PS]),
    (linear(), [125 * PS] * 63),
    (linear()[:10] + [float("nan")], [125 * PS] * 11),
])
def test_figures_refuse_garbled_input(delays, lows):
    with pytest.raises(ValueError):
        deskew.figures(delays, lows)


# ---------------------------------------------------------------------------
# Delays from the sweep waveform
# ---------------------------------------------------------------------------

ROUTE = 180 * PS


def sweep_waves(delays, drop=None, late=False, sweep=None, route=ROUTE):
    """Route output of the sweep and a line output that follows each edge by the delay of its code.

    Each code holds from the source edge `lead` periods before the edge that
    it measures, or with late only for the edge that it measures. The route
    output lags the source by `route`.
    """
    sweep = sweep or deskew.LANE
    stop = deskew.measured_edge(deskew.CODES, sweep) + deskew.PERIOD / 2
    time = np.arange(0.0, stop + route, STEP)
    rises = deskew.FIRST + np.arange(int((stop - deskew.FIRST) / deskew.PERIOD) + 1) * deskew.PERIOD

    def square(edges):
        points_time, points_value = [0.0], [0.0]
        for edge in edges:
            points_time += [edge - RAMP / 2, edge + RAMP / 2,
                            edge + deskew.PERIOD / 2 - RAMP / 2, edge + deskew.PERIOD / 2 + RAMP / 2]
            points_value += [0.0, VDD, VDD, 0.0]
        points_time.append(stop + route + 1e-9)
        points_value.append(0.0)
        return np.interp(time, points_time, points_value)

    slot = np.round((rises - deskew.FIRST) / deskew.PERIOD).astype(int)
    ahead = 0 if late else int(np.floor(sweep.lead))
    code = np.clip((slot - sweep.warmup + ahead) // sweep.hold, 0, deskew.CODES - 1)
    outputs = rises + route + np.asarray(delays)[code]
    if drop is not None:
        measured = deskew.measured_edge(drop, sweep) + route + delays[drop]
        outputs = outputs[np.abs(outputs - measured) > PS]
    return time, square(rises + route), square(outputs)


@pytest.mark.parametrize("sweep, route", [("LANE", ROUTE), ("LANE", 100 * PS), ("LUMPED", 15 * PS)])
def test_code_delays_follow_the_line(sweep, route):
    sweep = getattr(deskew, sweep)
    delays = linear(first=70.0, step=1.7)
    time, v_in, v_out = sweep_waves(delays, sweep=sweep, route=route)
    measured, lows = deskew.code_delays(time, v_in, v_out, VDD, sweep)
    assert np.array(measured) / PS == pytest.approx(np.array(delays) / PS, abs=0.05)

    assert np.array(lows) / PS == pytest.approx(125, abs=0.05)


def test_code_delays_read_on_the_wrong_sweep_fail():
    time, v_in, v_out = sweep_waves(linear(), sweep=deskew.LUMPED, route=15 * PS)
    with pytest.raises(spice.SimulationError):
        deskew.code_delays(time, v_in, v_out, VDD, deskew.LANE)


def test_code_delays_low_time_shows_a_code_set_late():
    # the edge before each measured edge still runs at the old code
    time, v_in, v_out = sweep_waves(linear(first=70.0, step=1.7), late=True)
    _, lows = deskew.code_delays(time, v_in, v_out, VDD)
    assert lows[0] / PS == pytest.approx(125, abs=0.05)
    assert np.array(lows[1:]) / PS == pytest.approx(125 + 1.7, abs=0.05)


def test_code_delays_refuse_a_missing_output_edge():
    time, v_in, v_out = sweep_waves(linear(), drop=30)
    with pytest.raises(spice.SimulationError, match="code 30"):
        deskew.code_delays(time, v_in, v_out, VDD)


def test_code_delays_refuse_a_missing_input_edge():
    time, v_in, v_out = sweep_waves(linear())
    edge = deskew.measured_edge(12) + ROUTE
    v_in = np.where(np.abs(time - edge) < 100 * PS, 0.0, v_in)
    with pytest.raises(spice.SimulationError, match="code 12"):
        deskew.code_delays(time, v_in, v_out, VDD)


def test_code_delays_refuse_a_flat_input():
    time, v_in, v_out = sweep_waves(linear())
    with pytest.raises(spice.SimulationError, match="no input edge"):
        deskew.code_delays(time, np.zeros_like(v_in), v_out, VDD)
