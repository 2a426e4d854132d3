# ---------------------------------------------------------------------------
# test_dll.py  DLL lock figures on synthetic phases
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import dll, measure, waves

PS     = 1e-12
VDD    = 0.7
RAMP   = 20 * PS
FIRST  = 300 * PS
EDGES  = 24
STOP   = FIRST + EDGES * dll.PERIOD
TIME   = np.arange(0, STOP + PS / 2, PS)

# settled phase delays of ph0..ph7 from ph0, in ps
PHASES = [0, 29, 62, 93, 126, 156, 190, 218]


# ---------------------------------------------------------------------------
# Signal builders
# ---------------------------------------------------------------------------

def pulses(rises, high_time, low=0.0, high=VDD):
    """Square wave on TIME rising at each time in rises and falling high_time later."""
    points_time, points_value = [0.0], [low]
    for rise in rises:
        fall = rise + high_time
        points_time += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        points_value += [low, high, high, low]
    points_time.append(STOP + dll.PERIOD)
    points_value.append(low)
    return np.interp(TIME, points_time, points_value)


def line(delays=None, locked_from=12, early=110, phases=PHASES, ckp_high=0.48, ckn_high=0.53):
    """ph0..ph7, ckp, ckn and vctrl of a loop whose line output p4 settles at edge locked_from."""
    reference = FIRST + np.arange(EDGES) * dll.PERIOD
    found = {}
    for name, delay in zip(dll.PHASE_NODES, phases):
        found[name] = pulses(reference + delay * PS, dll.HALF)
    if delays is None:
        delays = np.where(np.arange(EDGES) < locked_from, early, phases[4])
    found["p4"] = pulses(reference + np.asarray(delays) * PS, dll.HALF)
    found["ckp"] = pulses(reference - 40 * PS, ckp_high * dll.PERIOD)
    found["ckn"] = pulses(reference + 85 * PS, ckn_high * dll.PERIOD)

    # vctrl ramps up, then steps 3 mV either side of 0.36 V over the last periods
    tail = TIME > STOP - dll.SETTLE * dll.PERIOD
    ripple = np.where(np.arange(TIME.size) % 2, 0.003, -0.003)
    found["vctrl"] = np.where(tail, 0.36 + ripple, 0.36 * TIME / STOP)
    return found


# ---------------------------------------------------------------------------
# Edges and delays
# ---------------------------------------------------------------------------

def test_rising_and_falling_edges_at_the_level():
    rises = FIRST + np.arange(3) * dll.PERIOD
    value = pulses(rises, 100 * PS)
    assert dll.rising(TIME, value, VDD / 2) / PS == pytest.approx(rises / PS)
    assert dll.falling(TIME, value, VDD / 2) / PS == pytest.approx(rises / PS + 100)

    # a quarter of the swing is passed a quarter of the ramp early
    assert dll.rising(TIME, value, VDD / 4) / PS == pytest.approx(rises / PS - 5)
    assert dll.falling(TIME, value, VDD / 4) / PS == pytest.approx(rises / PS + 105)


def test_rising_of_a_flat_wave_is_empty():
    assert dll.rising(TIME, np.zeros(TIME.size), VDD / 2).size == 0


def test_delays_after_take_the_latest_reference_edge():
    reference = np.array([0, 250, 500]) * PS
    edges = np.array([-10, 100, 260, 490, 700]) * PS
    when, delay = dll.delays_after(reference, edges)
    assert when / PS == pytest.approx([100, 260, 490, 700])
    assert delay / PS == pytest.approx([100, 10, 240, 200])


def test_delays_after_with_no_edges():
    when, delay = dll.delays_after(np.array([]), np.array([1.0, 2.0]))
    assert when.size == delay.size == 0
    when, delay = dll.delays_after(np.array([1.0, 2.0]), np.array([]))
    assert when.size == delay.size == 0


@pytest.mark.parametrize("high", [0.3, 0.7])
def test_duty_of_an_unequal_clock(high):
    value = pulses(FIRST + np.arange(EDGES) * dll.PERIOD, high * dll.PERIOD)
    assert dll.duty(TIME, value, VDD / 2, 0.0) == pytest.approx(high * 100)


def test_duty_refuses_a_clock_with_one_edge():
    value = pulses([STOP - 2 * dll.PERIOD], 100 * PS)
    with pytest.raises(dll.LockError):
        dll.duty(TIME, value, VDD / 2, 0.0)


# ---------------------------------------------------------------------------
# Lock figures
# ---------------------------------------------------------------------------

def test_lock_figures_of_a_settled_line():
    result = dll.lock_figures(TIME, line(), VDD)
    assert result["lock_delay_ps"] == pytest.approx(126)
    assert result["phases_ps"] == pytest.approx(PHASES)
    assert result["phase_step_min_ps"] == pytest.approx(28)
    assert result["phase_step_max_ps"] == pytest.approx(34)
    assert result["duty_pct"] == pytest.approx(48)
    assert result["duty_n_pct"] == pytest.approx(53)
    assert result["vctrl_v"] == pytest.approx(0.36, abs=1e-5)
    assert result["vctrl_ripple_mv"] == pytest.approx(6)

    # lock at the p4 edge of reference edge 12, counted from the reset release
    locked_at = FIRST + 12 * dll.PERIOD + 126 * PS
    assert result["lock_time_ns"] == pytest.approx((locked_at - dll.RELEASE) * 1e9)
    assert dll.lock_figures(TIME, line(), VDD, start=0.0)["lock_time_ns"] == \
        pytest.approx(locked_at * 1e9)


@pytest.mark.parametrize("phases, least, most", [
    ([0, 31, 62, 93, 126, 157, 190, 226], 24, 36),
    ([0, 30, 62, 93, 126, 157, 188, 210], 22, 40),
])
def test_lock_figures_phase_steps_include_the_wrap(phases, least, most):
    result = dll.lock_figures(TIME, line(phases=phases), VDD)
    assert result["phase_step_min_ps"] == pytest.approx(least)
    assert result["phase_step_max_ps"] == pytest.approx(most)


def test_lock_figures_lock_after_the_last_excursion():
    # within 3 ps from edge 6, out again at edge 14, so the lock counts from edge 15
    delays = np.full(EDGES, 126.0)
    delays[:6] = 100
    delays[14] = 121.5
    result = dll.lock_figures(TIME, line(delays=delays), VDD, start=0.0)
    assert result["lock_time_ns"] == pytest.approx((FIRST + 15 * dll.PERIOD + 126 * PS) * 1e9)


@pytest.mark.parametrize("late", [128.5, 121.5])
def test_lock_figures_refuse_a_line_off_at_the_end(late):
    delays = np.full(EDGES, 126.0)
    delays[-3] = late
    with pytest.raises(dll.LockError, match="not within"):
        dll.lock_figures(TIME, line(delays=delays), VDD)


def test_lock_figures_refuse_a_missing_node():
    found = line()
    del found["ckn"]
    with pytest.raises(dll.LockError, match="ckn"):
        dll.lock_figures(TIME, found, VDD)


def test_lock_figures_refuse_a_stopped_phase():
    found = line()
    found["n2"] = np.where(TIME > STOP - 10 * dll.PERIOD, 0.0, found["n2"])
    with pytest.raises(dll.LockError, match="n2"):
        dll.lock_figures(TIME, found, VDD)


def test_lock_figures_refuse_a_short_run():
    short = TIME < FIRST + 10 * dll.PERIOD
    found = {name: value[short] for name, value in line().items()}
    with pytest.raises(dll.LockError, match="too few"):
        dll.lock_figures(TIME[short], found, VDD)


def test_lock_figures_refuse_a_value_that_is_not_finite():
    found = line()
    found["p2"][1000] = np.nan
    with pytest.raises(measure.MeasureError):
        dll.lock_figures(TIME, found, VDD)


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def test_read_waves_keys_node_voltages_by_node(tmp_path):
    path = tmp_path / "dll_waves.txt"
    path.write_text(" time v(d0p) v(xlane.vctrl) i(vdd)\n"
                    " 0.0 0.1 0.2 -1e-3\n"
                    " 1e-12 0.3 0.4 -2e-3\n")
    time, found = dll.read_waves(path)
    assert time == pytest.approx([0, 1e-12])
    assert list(found) == ["d0p", "xlane.vctrl", "i(vdd)"]
    assert found["xlane.vctrl"] == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("text", [
    " 0.0 0.1 0.2\n 1e-12 0.3 0.4\n",
    " time v(d0p) time v(p1)\n 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n",
    " time v(d0p) v(p1)\n 0.0 0.1 0.2\n 1e-12 0.3\n",
])
def test_read_waves_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "dll_waves.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveformError):
        dll.read_waves(path)
