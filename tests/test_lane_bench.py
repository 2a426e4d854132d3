# ---------------------------------------------------------------------------
# test_lane_bench.py  lane bench: trained codes, lock and model eye
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye.model import margin, nominal, params

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TRAINED = {"status": "trained", "cause": "none", "trim": [65, 3, 70, 64], "trim_mon": 66,
           "trim_mon_pad": 60, "rtrim": 36, "deskew": 46, "mon_deskew": 40, "mon_phase": 2,
           "eye_height_codes": 60, "eye_width_codes": 25}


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
# Model eye
# ---------------------------------------------------------------------------

def test_model_eye_from_the_scan_in_dac_codes(params_path):
    levels = params.load(params_path).dac.level_v
    step_mv = (levels[-1] - levels[0]) / 127 * 1e3
    codes = bench.trained_codes(result())
    height, scanned = bench.model_eye(dict(TRAINED), params_path, codes)
    assert scanned == 1
    assert height == pytest.approx(60 * step_mv, rel=1e-9)


def test_model_eye_follows_the_dac_step(params_path, tmp_path):
    codes = bench.trained_codes(result())
    wide = params.load(params_path)
    middle = np.mean(wide.dac.level_v)
    wide.dac.level_v = list(middle + 2 * (np.array(wide.dac.level_v) - middle))
    path = tmp_path / "wide.json"
    params.save(wide, path)
    single, _ = bench.model_eye(dict(TRAINED), params_path, codes)
    double, _ = bench.model_eye(dict(TRAINED), path, codes)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_model_eye_without_a_scan_reads_the_model_at_the_trained_instants(params_path):
    found = dict(TRAINED)
    del found["eye_height_codes"]
    codes = bench.trained_codes(result())
    height, scanned = bench.model_eye(found, params_path, codes)
    assert scanned == 0
    peak = margin.eye(bench.link_for(params_path, codes), 0)["eye_height_mv"]
    assert 0 < height <= peak + 1e-9


@pytest.mark.parametrize("value", [-1, 12.5, True, "60"])
def test_model_eye_refuses_a_garbled_scan(params_path, value):
    codes = bench.trained_codes(result())
    with pytest.raises(bench.LaneError):
        bench.model_eye(dict(TRAINED, eye_height_codes=value), params_path, codes)


def test_model_eye_refuses_a_missing_parameter_file(tmp_path):
    codes = bench.trained_codes(result())
    with pytest.raises(params.ParameterError):
        bench.model_eye(dict(TRAINED), tmp_path / "none.json", codes)
