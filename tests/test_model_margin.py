# ---------------------------------------------------------------------------
# test_model_margin.py  model eye and bathtub at an estimated rate
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye.model import link, margin, nominal

UI = 62.5
PEAK = 200.0
SWING_MV = 350.0
Q = 7.034484


def _triangle_link(noise_mv=0.0, jitter_ps=0.0, spread_ps=0.0, offsets=(0.0, 0.0, 0.0, 0.0),
                   phase_errors=(0.0, 0.0, 0.0, 0.0)):
    """A lane with a triangular pulse two UI wide and a linear amplifier of gain -1.

    The eye of a 0-1-0 is then 350 (0.5 - |x| / UI) mV either side of the
    threshold, x the time from the peak, with no other bit pattern worse.
    """
    time = np.arange(0.0, 600.0, 0.5)
    victim = 0.35 * np.clip(1 - np.abs(time - PEAK) / UI, 0, None)
    curve_in = np.linspace(0.0, 0.7, 8)
    sample_delay = nominal.SAMPLE_DELAY_PS
    deskew = 40.0
    ph0 = PEAK - deskew - sample_delay
    p = nominal.parameters(**{
        "pulse.dt_ps": 0.5,
        "pulse.victim": victim.tolist(), "pulse.aggressor": np.zeros(time.size).tolist(),
        "amp.curve_in_v": curve_in.tolist(), "amp.curve_out_v": (0.7 - curve_in).tolist(),
        "amp.step": [1.0, 1.0],
        "dll.phase_ps": np.mod(ph0 + 31.25 * np.arange(8), 250.0).tolist(),
        "dll.edge_spread_ps": spread_ps,
        "noise.slicer_mv_rms": noise_mv, "noise.jitter_ps_rms": jitter_ps,
    })
    overrides = [{"slicer_offset_mv": list(offsets), "phase_error_ps": list(phase_errors)}]
    return link.Link(p, lanes=1, seed=1, mismatch=False, overrides=overrides)


def test_q_at_1e12():
    assert margin.q_factor(1e-12) == pytest.approx(Q, abs=1e-5)


def test_triangle_eye_height_and_width():
    model = _triangle_link()
    eye = margin.eye(model, 0)
    assert eye["best_phase_ps"] == pytest.approx(PEAK)
    assert eye["eye_height_mv"] == pytest.approx(SWING_MV, rel=1e-6)
    assert eye["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert margin.eye_height_mv(model, 0, PEAK + UI / 4) == pytest.approx(SWING_MV / 2, rel=1e-6)
    assert margin.eye_height_mv(model, 0, PEAK - UI / 4 + 5 * UI) == pytest.approx(SWING_MV / 2, rel=1e-6)


def test_noise_alone_narrows_the_bathtub():
    result = margin.timing_margin(_triangle_link(noise_mv=5.0), 0)
    expected = 1 - 2 * Q * 5.0 / SWING_MV
    assert result["width_ui"] == pytest.approx(expected, abs=0.005)
    assert result["left_ui"] == pytest.approx(expected / 2, abs=0.005)
    assert result["right_ui"] == pytest.approx(expected / 2, abs=0.005)


def test_jitter_alone_narrows_the_bathtub():
    result = margin.timing_margin(_triangle_link(jitter_ps=2.0), 0)
    assert result["width_ui"] == pytest.approx(1 - 2 * Q * 2.0 / UI, abs=0.005)
    assert result["jitter_ps_rms"] == 2.0 and result["rate"] == 1e-12


def test_edge_spread_takes_its_full_width():
    result = margin.timing_margin(_triangle_link(spread_ps=10.0), 0)
    assert result["width_ui"] == pytest.approx(1 - 10.0 / UI, abs=0.01)


@pytest.mark.parametrize("offsets", [(20.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 20.0)])
def test_worst_slicer_sets_the_margin_in_either_position(offsets):
    result = margin.timing_margin(_triangle_link(noise_mv=5.0, offsets=offsets), 0)
    # the ones lose 20 mV: 175 - 350 |x| / UI - 20 >= Q sigma
    assert result["width_ui"] == pytest.approx(2 * (155 - Q * 5.0) / SWING_MV, abs=0.005)


@pytest.mark.parametrize("errors", [(10.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 10.0), (0.0, -10.0, 0.0, 0.0)])
def test_unevenly_spaced_phases_cost_their_spread(errors):
    result = margin.timing_margin(_triangle_link(noise_mv=5.0, phase_errors=errors), 0)
    assert result["width_ui"] == pytest.approx(1 - 2 * Q * 5.0 / SWING_MV - 10.0 / UI, abs=0.005)


def test_negative_offset_costs_the_zeros_alike():
    result = margin.timing_margin(_triangle_link(noise_mv=5.0, offsets=(0, -20.0, 0, 0)), 0)
    assert result["width_ui"] == pytest.approx(2 * (155 - Q * 5.0) / SWING_MV, abs=0.005)


def test_instants_off_centre_split_the_margin():
    model = _triangle_link(noise_mv=5.0)
    model.set_codes(0, {"deskew": 5})
    for _ in range(4):
        model.step(np.zeros(1, dtype=np.uint32))
    result = margin.timing_margin(model, 0)
    half = (1 - 2 * Q * 5.0 / SWING_MV) / 2
    assert result["left_ui"] == pytest.approx(half + 8.0 / UI, abs=0.005)
    assert result["right_ui"] == pytest.approx(half - 8.0 / UI, abs=0.005)


def test_instants_outside_the_eye_have_no_margin():
    model = _triangle_link(noise_mv=5.0)
    model.set_codes(0, {"deskew": 20})
    for _ in range(4):
        model.step(np.zeros(1, dtype=np.uint32))
    result = margin.timing_margin(model, 0)
    assert result["width_ui"] == 0.0
    assert result["open_ui"] == pytest.approx(1 - 2 * Q * 5.0 / SWING_MV, abs=0.005)


def test_nominal_lane_figures():
    model = link.Link(nominal.parameters(), lanes=1, seed=1, mismatch=False)
    model.set_codes(0, {"deskew": 44})
    for _ in range(4):
        model.step(np.zeros(1, dtype=np.uint32))
    eye = margin.eye(model, 0)
    assert 250 < eye["eye_height_mv"] < 350
    assert 0.6 < eye["eye_width_ui"] < 0.85
    assert 0.5 < margin.timing_margin(model, 0)["width_ui"] < eye["eye_width_ui"]
    figures = model.lane_figures(0)
    assert figures["eye_height_mv"] == pytest.approx(eye["eye_height_mv"])


def test_margin_takes_the_written_codes_before_they_reach_the_decisions():
    stepped = _triangle_link(noise_mv=5.0)
    written = _triangle_link(noise_mv=5.0)
    for model in (stepped, written):
        model.set_codes(0, {"deskew": 5, "trim": [64 + 4, 64, 64, 64]})
    for _ in range(4):
        stepped.step(np.zeros(1, dtype=np.uint32))
    assert margin.timing_margin(written, 0)["left_ui"] == pytest.approx(
        margin.timing_margin(stepped, 0)["left_ui"])
    assert margin.timing_margin(written, 0)["width_ui"] < 1 - 2 * Q * 5.0 / SWING_MV - 0.01
