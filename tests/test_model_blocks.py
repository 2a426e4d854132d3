# ---------------------------------------------------------------------------
# test_model_blocks.py  slicer, reference, tables, clocking and mismatch
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from laceye.model import mismatch, nominal
from laceye.model.clocking import Clocking
from laceye.model.dac import Dac
from laceye.model.deskew import Deskew
from laceye.model.reference import Reference
from laceye.model.slicer import Slicer, signed_code, signed_trim, trim_code

LINEAR_TRIM = 1.5 * np.arange(-63, 64)


# ---------------------------------------------------------------------------
# Slicer
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, signed", [(0, 0), (64, 0), (65, 1), (1, -1), (127, 63), (63, -63),
                                          (64 + 20, 20), (20, -20)])
def test_trim_codes_are_sign_magnitude(code, signed):
    assert signed_trim(code) == signed
    if code != 0:
        assert trim_code(signed) == (code if signed or code == 64 else 64)


@pytest.mark.parametrize("code, signed", [(32, 0), (33, 1), (1, -1), (63, 31), (31, -31)])
def test_rtrim_codes_are_sign_magnitude(code, signed):
    assert signed_code(code, 6) == signed


def test_out_of_range_codes_fail():
    with pytest.raises(ValueError):
        signed_trim(128)
    with pytest.raises(ValueError):
        trim_code(64)


def test_positive_trim_raises_the_threshold():
    slicer = Slicer(LINEAR_TRIM, offset_mv=2.0)
    assert slicer.threshold_mv(64 + 10) == pytest.approx(17.0)
    assert slicer.threshold_mv(10) == pytest.approx(-13.0)
    assert not slicer.decide(0.0105, 0.0, 64 + 6)
    assert slicer.decide(0.0115, 0.0, 64 + 6)
    assert slicer.decide(-0.0125, 0.0, 10)


def test_slicer_noise_has_the_stated_sigma():
    slicer = Slicer(LINEAR_TRIM, noise_mv=2.0)
    rng = np.random.default_rng(3)
    fraction = np.mean(slicer.decide(np.full(40000, 0.002), 0.0, 0, rng))
    assert fraction == pytest.approx(0.8413, abs=0.01)


# ---------------------------------------------------------------------------
# Reference
# ---------------------------------------------------------------------------

def test_reference_trim_sign_and_settling():
    reference = Reference(0.35, 7.0 * np.arange(-31, 32), 10.0, offset_mv=[0.0, 4.0])
    assert reference.level_v == pytest.approx([0.35, 0.354])
    reference.write(0, 32 + 5)
    levels = [reference.settle(2.0)[0] for _ in range(5)]
    expected = [0.35 + 0.035 * (1 - math.exp(-2.0 * n / 10.0)) for n in range(1, 6)]
    assert levels == pytest.approx(expected, abs=1e-9)
    assert reference.level_v[1] == pytest.approx(0.354)
    reference.write(1, 5)
    assert reference.target_v[1] == pytest.approx(0.354 - 0.035)


# ---------------------------------------------------------------------------
# Tables and clocking
# ---------------------------------------------------------------------------

def test_dac_and_deskew_tables():
    p = nominal.parameters()
    dac, deskew = Dac.from_params(p), Deskew.from_params(p)
    assert dac.level(64) == pytest.approx(0.35)
    assert dac.level(65) - dac.level(64) == pytest.approx(0.0036)
    assert dac.step_mv == pytest.approx(3.6)
    assert deskew.delay(10) == pytest.approx(56.0)
    assert deskew.step_ps == pytest.approx(1.6)
    with pytest.raises(ValueError):
        dac.level(128)
    with pytest.raises(ValueError):
        deskew.delay(64)


def test_sampling_instants_add_phase_deskew_and_delay():
    p = nominal.parameters(**{"dll.phase_ps": [200.0 + 31.25 * i - 250.0 * (i >= 2) for i in range(8)]})
    clocking = Clocking.from_params(p)
    assert clocking.phase_ps[2] == pytest.approx(262.5)
    instants = clocking.data_instants(10)
    assert instants == pytest.approx(200.0 + 62.5 * np.arange(4) + 56.0 + nominal.SAMPLE_DELAY_PS)
    monitor = clocking.monitor_instant(3, 0)
    assert monitor == pytest.approx(200 + 93.75 + nominal.PHSEL_DELAY_PS + 40.0 + nominal.SAMPLE_DELAY_PS)


@pytest.mark.parametrize("phase, code, unsafe", [
    (0, 0, (False, True)),    # decision 97 ps after ph0, 28 ps before the falling capture
    (0, 40, (False, False)),  # 161 ps, 36 ps after it
    (4, 0, (True, False)),    # 222 ps, 28 ps before the next rising capture
    (2, 20, (False, False)),  # 191.5 ps
])
def test_capture_flags_the_copy_near_the_decision(phase, code, unsafe):
    clocking = Clocking.from_params(nominal.parameters())
    assert tuple(clocking.capture_unsafe(phase, code)) == unsafe


def test_edge_terms_are_bounded_by_half_the_spread():
    clocking = Clocking.from_params(nominal.parameters(**{"dll.edge_spread_ps": 8.0}))
    edges = clocking.edge_terms(np.random.default_rng(1), 5000)
    assert np.max(np.abs(edges)) <= 4.0
    assert np.max(edges) > 3.9 and np.min(edges) < -3.9


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_lane_offsets_repeat_and_differ_between_lanes():
    p = nominal.parameters()
    first = mismatch.lane_offsets(p, 7, 3)
    again = mismatch.lane_offsets(p, 7, 3)
    other = mismatch.lane_offsets(p, 7, 4)
    reseeded = mismatch.lane_offsets(p, 8, 3)
    assert first["slicer_offset_mv"] == again["slicer_offset_mv"]
    assert first["ref_offset_mv"] == again["ref_offset_mv"]
    assert first["slicer_offset_mv"] != other["slicer_offset_mv"]
    assert first["slicer_offset_mv"] != reseeded["slicer_offset_mv"]
    assert len(set(first["slicer_offset_mv"])) == 4


@pytest.mark.parametrize("nfin, sigma", [(2, 18.0), (8, 9.0), (10, 18.0 * math.sqrt(0.2))])
def test_offsets_have_the_stated_sigma(nfin, sigma):
    devices = [{"name": "dvt_m1", "nfin": nfin, "offset_mv_per_mv": 1.0}]
    draws = [mismatch.draw(devices, "offset_mv_per_mv", mismatch.stream(1, lane, "slicer0"))[1]
             for lane in range(4000)]
    assert np.std(draws) == pytest.approx(sigma, rel=0.04)
    assert abs(np.mean(draws)) < 4 * sigma / math.sqrt(4000)
    assert mismatch.offset_sigma_mv(devices, "offset_mv_per_mv") == pytest.approx(sigma)


def test_sensitivities_weight_and_sign_the_offset():
    rng_a, rng_b = mismatch.stream(2, 5, "amp"), mismatch.stream(2, 5, "amp")
    devices = [{"name": "dvt_pd", "nfin": 2, "shift_mv_per_mv": -1.5},
               {"name": "dvt_pu", "nfin": 8, "shift_mv_per_mv": 0.5}]
    delvt, offset = mismatch.draw(devices, "shift_mv_per_mv", rng_a)
    reference = mismatch.draw([dict(device, shift_mv_per_mv=1.0) for device in devices],
                              "shift_mv_per_mv", rng_b)[0]
    assert np.array_equal(delvt, reference)
    assert offset == pytest.approx(-1.5 * delvt[0] + 0.5 * delvt[1])


def test_nominal_slicer_sigma_over_many_lanes():
    p = nominal.parameters()
    offsets = np.array([mismatch.lane_offsets(p, 11, lane)["slicer_offset_mv"] for lane in range(600)])
    expected = mismatch.offset_sigma_mv(p.rx_slicer.devices, "offset_mv_per_mv")
    assert expected == pytest.approx(12.5, abs=0.5)
    assert np.std(offsets) == pytest.approx(expected, rel=0.06)
