# ---------------------------------------------------------------------------
# test_model_phase_errors.py  deskew line errors of the seeded model lanes
# ---------------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from laceye.model import mismatch, nominal

FOOT = {"name": "dvt_foot1", "nfin": 8, "delay_ps_per_mv": -0.2}
HEAD = {"name": "dvt_head1", "nfin": 2, "delay_ps_per_mv": 0.05}


def with_devices(devices):
    return SimpleNamespace(deskew=SimpleNamespace(delay_ps=np.zeros(64), devices=devices))


def test_a_file_without_deskew_devices_draws_no_phase_error():
    errors, shifts = mismatch.lane_phase_errors(nominal.parameters(), 3, 2)
    assert errors == [0.0] * 4 and shifts == {}


def test_phase_errors_repeat_and_differ_between_lines_and_lanes():
    p = with_devices([FOOT, HEAD])
    first, _ = mismatch.lane_phase_errors(p, 7, 3)
    assert mismatch.lane_phase_errors(p, 7, 3)[0] == first
    assert mismatch.lane_phase_errors(p, 7, 4)[0] != first
    assert mismatch.lane_phase_errors(p, 8, 3)[0] != first
    assert len(set(first)) == 4


def test_phase_errors_have_the_stated_sigma():
    p = with_devices([FOOT, HEAD])
    errors = np.array([mismatch.lane_phase_errors(p, 5, lane)[0] for lane in range(1500)])
    sigma = math.hypot(0.2 * 9.0, 0.05 * 18.0)
    assert mismatch.offset_sigma_mv([FOOT, HEAD], "delay_ps_per_mv") == pytest.approx(sigma)
    assert np.std(errors) == pytest.approx(sigma, rel=0.05)


def test_phase_error_follows_the_sign_of_the_sensitivity():
    p = with_devices([FOOT])
    errors, shifts = mismatch.lane_phase_errors(p, 2, 0)
    for line in range(4):
        assert errors[line] == pytest.approx(-0.2 * shifts[f"deskew{line}"][0])


def test_a_device_without_its_sensitivity_fails():
    p = with_devices([{"name": "dvt_foot1", "nfin": 8, "offset_mv_per_mv": 1.0}])
    with pytest.raises(KeyError):
        mismatch.lane_phase_errors(p, 1, 0)


def test_zero_offsets_carry_four_phase_errors():
    assert mismatch.zero_offsets()["phase_error_ps"] == [0.0] * 4
