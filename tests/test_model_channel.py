# ---------------------------------------------------------------------------
# test_model_channel.py  pulse superposition and rx_amp response
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from laceye.model import nominal
from laceye.model.amplifier import Amplifier
from laceye.model.channel import Channel

UI   = nominal.UI_PS
TAU  = nominal.CHANNEL_TAU_PS
LAG  = nominal.FLIGHT_PS
SWING = nominal.SWING_V


@pytest.fixture(scope="module")
def channel():
    return Channel.from_params(nominal.parameters())


def _single_one(count=40, at=20):
    bits = np.zeros(count, dtype=np.uint8)
    bits[at] = 1
    return bits


# ---------------------------------------------------------------------------
# Single-pole pulse
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("after", [10.0, 30.0, 62.0])
def test_single_pole_rise_at_known_times(channel, after):
    t = 20 * UI + LAG + after
    expected = channel.zero_v + SWING * (1 - math.exp(-after / TAU))
    assert channel.pad(t, _single_one()) == pytest.approx(expected, abs=2e-3)


def test_single_pole_decay_after_the_bit(channel):
    after = 20.0
    t = 20 * UI + LAG + UI + after
    expected = channel.zero_v + SWING * (1 - math.exp(-UI / TAU)) * math.exp(-after / TAU)
    assert channel.pad(t, _single_one()) == pytest.approx(expected, abs=2e-3)


def test_pulse_is_zero_before_the_flight_time(channel):
    assert channel.pad(20 * UI + LAG - 5, _single_one()) == pytest.approx(channel.zero_v, abs=1e-5)


def test_long_runs_reach_the_stated_levels(channel):
    t = 30 * UI
    assert channel.pad(t, np.ones(40)) == pytest.approx(channel.one_v, abs=1e-5)
    assert channel.pad(t, np.zeros(40)) == pytest.approx(channel.zero_v, abs=1e-5)
    assert channel.pad(t, np.ones(40), driven=False) == pytest.approx(channel.idle_v, abs=1e-12)


def test_levels_with_an_unbalanced_driver():
    victim = np.r_[np.full(63, 0.30), np.zeros(137)]
    unbalanced = Channel(1.0, 0.0, victim, np.zeros(200), zero_v=0.20, one_v=0.50,
                         idle_v=0.34, ui_ps=62.5)
    t = 30 * 62.5 + 10
    assert unbalanced.pad(t, np.ones(40)) == pytest.approx(0.50)
    assert unbalanced.pad(t, np.zeros(40)) == pytest.approx(0.20)
    assert unbalanced.pad(t, np.zeros(40), driven=False) == pytest.approx(0.34)


def test_responses_are_linear_between_samples(channel):
    index = int(LAG + 20)
    middle = channel.time_ps[index] + 0.5 * channel.dt_ps
    expected = 0.5 * (channel.victim[index] + channel.victim[index + 1])
    assert channel.victim_at(middle) == pytest.approx(expected)


def test_neighbour_adds_its_crosstalk_response(channel):
    quiet = np.zeros(40, dtype=np.uint8)
    times = 20 * UI + LAG + np.arange(0.0, 150.0, 7.0)
    alone = channel.pad(times, quiet, neighbours=[(quiet, True)])
    coupled = channel.pad(times, quiet, neighbours=[(_single_one(), True)])
    assert np.allclose(coupled - alone, channel.aggressor_at(times - 20 * UI))
    assert np.max(np.abs(coupled - alone)) > 5e-3


def test_skew_delays_the_pad(channel):
    t = 20 * UI + LAG + 30.0
    assert channel.pad(t + 3 * UI, _single_one(), skew_ps=3 * UI) == pytest.approx(
        channel.pad(t, _single_one()))


def test_taps_match_direct_superposition(channel):
    bits = np.random.default_rng(5).integers(0, 2, 60)
    tau = 37.0
    first, last = channel.delay_range(tau, tau)
    delays = np.arange(last, first - 1, -1)
    taps = channel.taps(np.array(tau), delays)
    j = 45
    window = channel.symbols(bits[j - last:j - first + 1])
    assert channel.idle_v + window @ taps[0] == pytest.approx(channel.pad(j * UI + tau, bits))


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

def _linear_amp(step):
    curve_in = np.linspace(0.0, 0.7, 15)
    return Amplifier(curve_in, 0.35 - 2.0 * (curve_in - 0.35), 1.0, step)


def test_linear_curve_gives_its_gain():
    amp = _linear_amp([1.0, 1.0])
    assert amp.transfer(0.40) == pytest.approx(0.25)
    assert amp.transfer(0.30) == pytest.approx(0.45)
    assert amp.gain(0.33) == pytest.approx(-2.0)


def test_instant_step_leaves_the_pulse_unchanged(channel):
    filtered = _linear_amp([1.0, 1.0]).filter(channel)
    assert np.allclose(filtered.victim[:channel.victim.size], channel.victim)


def test_pure_delay_step_shifts_the_pulse(channel):
    step = np.r_[np.zeros(10), np.ones(5)]
    filtered = _linear_amp(step).filter(channel)
    t = LAG + 40.0
    assert filtered.victim_at(t + 10.0) == pytest.approx(channel.victim_at(t))


def test_single_pole_step_filters_a_long_run():
    tau = 12.0
    time = np.arange(0.0, 300.0)
    amp = _linear_amp(1 - np.exp(-time / tau))
    flat = Channel(1.0, 0.0, np.r_[np.ones(100), np.zeros(200)], np.zeros(300), 0.2, 0.5, 0.35, 62.5)
    filtered = amp.filter(flat)
    assert filtered.victim_at(30.0) == pytest.approx(1 - math.exp(-31.0 / tau), abs=0.01)
    assert np.sum(amp.impulse(1.0)) == pytest.approx(1.0)


def test_nominal_amplifier_limits_on_long_runs():
    amp = Amplifier.from_params(nominal.parameters())
    small = amp.transfer(0.36) - amp.transfer(0.35)
    assert small == pytest.approx(-nominal.AMP_GAIN * 0.01, rel=0.02)
    assert abs(amp.transfer(0.525) - 0.35) < nominal.AMP_LIMIT_V
    assert abs(amp.transfer(0.525) - 0.35) < 0.5 * nominal.AMP_GAIN * 0.175


def test_aperture_averages_a_triangle_about_its_peak():
    time = np.arange(0.0, 400.0, 0.5)
    victim = 0.35 * np.clip(1 - np.abs(time - 200.0) / UI, 0, None)
    triangle = Channel(0.5, 0.0, victim, np.zeros(time.size), 0.175, 0.525, 0.35, UI)
    averaged = triangle.averaged(10.0)
    assert averaged.victim_at(200.0) == pytest.approx(0.35 * (1 - 10.0 / (4 * UI)), rel=2e-3)
    assert averaged.victim_at(170.0) == pytest.approx(triangle.victim_at(170.0), rel=1e-3)
    assert triangle.averaged(0.2) is triangle
