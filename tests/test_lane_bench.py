# ---------------------------------------------------------------------------
# test_lane_bench.py  lane bench: trained codes, lock and model eye
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye.model import nominal, params

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TRAINED = {"status": "trained", "cause": "none", "trim": [65, 3, 70, 64], "trim_mon": 66,
           "trim_mon_pad": 60, "rtrim": 36, "deskew": 46, "mon_deskew": 40, "mon_phase": 2,
           "margin_done": True, "margin_failed": False, "margin_cause": "none",
           "eye_height_codes": 60, "eye_width_codes": 25, "eye_centre_code": 63,
           "eye_upper_code": 94, "eye_lower_code": 34}


def result(lane=TRAINED, count=16):
    return {"training_us": 9.4, "lanes": [dict(lane) for _ in range(count)]}


@pytest.fixture(scope="module")
def params_path(tmp_path_factory):
    return nominal.write(tmp_path_factory.mktemp("model") / "params.json")


# ---------------------------------------------------------------------------
# Trained codes
# ---------------------------------------------------------------------------

def test_trained_codes_of_the_lane():
    codes = bench.trained_codes(result())
    assert codes.trim == (65, 3, 70, 64, 66)
    assert (codes.rtrim, codes.deskew, codes.mon_deskew) == (36, 46, 40)
    assert (codes.mon_phase, codes.dac, codes.mon_select) == (2, 64, 0)


def test_trained_codes_without_a_monitor_phase_take_ph0():
    found = dict(TRAINED)
    del found["mon_phase"]
    assert bench.trained_codes(result(found)).mon_phase == 0


def test_trained_codes_taken_from_the_lane_of_interest():
    other = dict(TRAINED, deskew=12)
    lanes = [dict(other) for _ in range(16)]
    lanes[bench.LANE] = dict(TRAINED)
    assert bench.trained_codes({"training_us": 9.4, "lanes": lanes}).deskew == 46


@pytest.mark.parametrize("change", [
    {"status": "failed", "cause": "trim"},
    {"trim": [65, 3, 70]},
    {"rtrim": 64},
    {"deskew": None},
    {"mon_phase": 8},
])
def test_trained_codes_refuse_a_failed_or_garbled_lane(change):
    lanes = [dict(TRAINED, **change) for _ in range(16)]
    with pytest.raises((bench.LaneError, ValueError)):
        bench.trained_codes({"training_us": 9.4, "lanes": lanes})


def test_trained_codes_refuse_a_result_without_lanes():
    with pytest.raises(bench.LaneError):
        bench.trained_codes({"training_us": 1.0, "lanes": []})


# ---------------------------------------------------------------------------
# Lock
# ---------------------------------------------------------------------------

class Clock:
    def __init__(self, phases, delay=124.1):
        self.phase_ps = phases
        self.vctrl_v = 0.388
        self.lock_delay_ps = delay
        self.edge_spread_ps = 4.6


class Model:
    def __init__(self, phases, delay=124.1):
        self.dll = Clock(phases, delay)


@pytest.mark.parametrize("phases, least, most", [
    ([172.6, 202.6, 233.7, 13.9, 47.2, 75.1, 105.5, 135.1], 27.9, 37.5),
    ([10.0, 47.5, 75.0, 105.0, 137.0, 170.0, 200.0, 230.0], 27.5, 37.5),
])
def test_far_lane_steps_in_phase_order_across_the_wrap(phases, least, most):
    found = bench.lock_figures(Model(phases))
    assert found["dll_phase_step_min_ps"] == pytest.approx(least)
    assert found["dll_phase_step_max_ps"] == pytest.approx(most)
    assert found["dll_lock_delay_ps"] == pytest.approx(124.1)


def test_phases_out_of_order_show_as_a_wide_step():
    found = bench.lock_figures(Model([0.0, 62.5, 31.25, 93.75, 125.0, 156.25, 187.5, 218.75]))
    assert found["dll_phase_step_max_ps"] == pytest.approx(250 - 31.25)


@pytest.mark.parametrize("delay", [121.9, 128.1])
def test_a_lock_outside_three_ps_fails(delay):
    with pytest.raises(bench.LaneError, match="outside"):
        bench.check_lock("line delay", delay)


@pytest.mark.parametrize("delay", [122.1, 125.0, 127.9])
def test_a_lock_inside_three_ps_passes(delay):
    bench.check_lock("line delay", delay)


# ---------------------------------------------------------------------------
# Lock runs
# ---------------------------------------------------------------------------

def test_lock_runs_list_the_line_runs_then_the_held_runs():
    source = {"lock": {"line_runs": [(0.33, 134.7), (0.35, 120.9)], "held_runs": [(0.344, 124.6)]}}
    found = bench.lock_runs(source)
    assert found["dll_line_run0_vctrl_v"] == 0.33 and found["dll_line_run1_delay_ps"] == 120.9
    assert found["dll_held_run2_vctrl_v"] == 0.344 and found["dll_held_run2_delay_ps"] == 124.6
    assert len(found) == 6


@pytest.mark.parametrize("source", [{}, {"lock": {"line_runs": [(0.33, 134.7)]}},
                                    {"lock": {"line_runs": [(0.33,)], "held_runs": []}}])
def test_lock_runs_refuse_a_file_without_them(source):
    with pytest.raises(bench.LaneError, match="open-loop"):
        bench.lock_runs(source)


# ---------------------------------------------------------------------------
# Model eye
# ---------------------------------------------------------------------------

def uneven_levels():
    """A DAC table whose steps grow from 2 mV at code 0 by 0.02 mV a code."""
    steps = 2e-3 + 0.02e-3 * np.arange(127)
    return 0.15 + np.concatenate([[0.0], np.cumsum(steps)])


def test_eye_height_of_an_even_table_is_the_open_codes_times_the_step():
    levels = 0.1 + 3e-3 * np.arange(128)
    assert bench.eye_height_mv(levels, 93, 34) == pytest.approx(60 * 3.0, rel=1e-12)


def test_eye_height_reads_the_table_at_the_scans_codes():
    levels = uneven_levels()
    upper_edge = (levels[93] + levels[94]) / 2
    lower_edge = (levels[33] + levels[34]) / 2
    found = bench.eye_height_mv(levels, 93, 34)
    assert found == pytest.approx((upper_edge - lower_edge) * 1e3, rel=1e-12)

    # the same 60 codes higher up the table span more, which a mean step would miss
    assert bench.eye_height_mv(levels, 120, 61) > found + 60 * 0.02 * 26


def test_eye_height_at_the_ends_of_the_table_adds_half_the_end_step():
    levels = uneven_levels()
    found = bench.eye_height_mv(levels, 127, 0)
    expected = (levels[127] - levels[0]) + (levels[127] - levels[126]) / 2 + (levels[1] - levels[0]) / 2
    assert found == pytest.approx(expected * 1e3, rel=1e-12)


@pytest.mark.parametrize("upper, lower", [(34, 93), (128, 34), (93, -1)])
def test_eye_height_refuses_codes_that_are_no_eye(upper, lower):
    with pytest.raises(bench.LaneError):
        bench.eye_height_mv(uneven_levels(), upper, lower)


@pytest.mark.parametrize("levels", [np.zeros(127), np.full(128, np.nan), uneven_levels()[::-1],
                                    np.full(128, 0.35)])
def test_eye_height_refuses_a_garbled_table(levels):
    with pytest.raises(bench.LaneError, match="DAC table"):
        bench.eye_height_mv(levels, 93, 34)


def test_model_eye_from_the_dac_table_at_the_scans_codes(params_path, tmp_path):
    even = params.load(params_path)
    even.dac.level_v = list(0.1 + 3e-3 * np.arange(128))
    even_path = tmp_path / "even.json"
    params.save(even, even_path)
    assert bench.model_eye(dict(TRAINED), even_path) == pytest.approx(180.0, rel=1e-9)

    uneven = params.load(params_path)
    uneven.dac.level_v = list(uneven_levels())
    uneven_path = tmp_path / "uneven.json"
    params.save(uneven, uneven_path)
    assert bench.model_eye(dict(TRAINED), uneven_path) == pytest.approx(
        bench.eye_height_mv(uneven_levels(), 93, 34), rel=1e-12)


def test_a_lane_with_no_scan_fails(params_path):
    found = {key: value for key, value in TRAINED.items() if not key.startswith("eye_")}
    found.update(margin_done=False, margin_failed=False)
    with pytest.raises(bench.LaneError, match="no monitor scan"):
        bench.model_eye(found, params_path)


def test_a_lane_whose_scan_failed_fails(params_path):
    found = dict(TRAINED, margin_failed=True, margin_cause="level")
    with pytest.raises(bench.LaneError, match="no monitor scan.*level"):
        bench.model_eye(found, params_path)


def test_a_scan_that_found_no_open_code_fails(params_path):
    found = dict(TRAINED, eye_height_codes=0, eye_upper_code=64, eye_lower_code=64,
                 eye_centre_code=64)
    with pytest.raises(bench.LaneError, match="no open code"):
        bench.model_eye(found, params_path)


@pytest.mark.parametrize("name", ["eye_upper_code", "eye_lower_code"])
def test_a_scan_without_its_bounds_fails(params_path, name):
    found = dict(TRAINED)
    del found[name]
    with pytest.raises(bench.LaneError, match=name):
        bench.model_eye(found, params_path)


@pytest.mark.parametrize("change", [
    {"eye_upper_code": -1}, {"eye_upper_code": 12.5}, {"eye_lower_code": True},
    {"eye_lower_code": "34"}, {"eye_upper_code": 34, "eye_lower_code": 93},
    {"eye_height_codes": 61}, {"eye_height_codes": 59}, {"eye_upper_code": 128},
])
def test_model_eye_refuses_a_garbled_scan(params_path, change):
    with pytest.raises(bench.LaneError):
        bench.model_eye(dict(TRAINED, **change), params_path)


def test_model_eye_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(params.ParameterError):
        bench.model_eye(dict(TRAINED), tmp_path / "none.json")


@pytest.mark.parametrize("upper, lower, open_codes", [(94, 34, (93, 34)), (127, 0, (126, 0)),
                                                      (65, 64, (64, 64))])
def test_scan_codes_are_the_open_codes_below_the_upper_code(upper, lower, open_codes):
    found = dict(TRAINED, eye_upper_code=upper, eye_lower_code=lower,
                 eye_height_codes=upper - lower)
    assert bench.scan_codes(found) == open_codes
