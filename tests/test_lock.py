# ---------------------------------------------------------------------------
# test_lock.py  secant, lock window and lock figures on synthetic runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import lock

PS     = 1e-12
VDD    = 0.7
FIRST  = 100 * PS
PERIOD = lock.PERIOD
STOP   = 2.5e-9
TIME   = np.arange(0, STOP + PS / 2, PS)
RAMP   = 20 * PS


# ---------------------------------------------------------------------------
# Secant
# ---------------------------------------------------------------------------

def evaluator(curve, calls):
    def delays(voltages):
        calls.extend(voltages)
        return [curve(v) for v in voltages]
    return delays


def test_secant_meets_a_linear_curve_in_one_step():
    calls = []
    curve = lambda v: 250e-12 - 320e-12 * v
    vctrl, points = lock.secant(evaluator(curve, calls), 125e-12)
    assert vctrl == pytest.approx(125 / 320, abs=1e-6)
    assert len(calls) == 3
    assert points[-1][1] == pytest.approx(125e-12, abs=1e-15)


def test_secant_meets_a_quadratic_curve():
    calls = []
    curve = lambda v: (300 - 600 * v + 300 * v * v) * 1e-12
    vctrl, _ = lock.secant(evaluator(curve, calls), 125e-12)
    assert curve(vctrl) == pytest.approx(125e-12, abs=lock.SECANT_CLOSE)
    assert vctrl == pytest.approx(1 - np.sqrt(125 / 300), abs=2e-3)
    assert len(calls) <= lock.SECANT_RUNS


def test_secant_refuses_a_flat_curve():
    with pytest.raises(lock.LockError, match="does not move"):
        lock.secant(evaluator(lambda v: 100e-12, []), 125e-12)


def test_secant_stops_after_its_run_count():
    # a curve that only reaches the target outside the clamp never converges
    with pytest.raises(lock.LockError, match="no control voltage|does not move"):
        lock.secant(evaluator(lambda v: 200e-12 - 10e-12 * v, []), 125e-12, high=0.7)


def test_secant_refuses_a_missing_delay():
    with pytest.raises(lock.LockError, match="no line delay"):
        lock.secant(lambda voltages: [float("nan")] * len(voltages), 125e-12)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def square(rises, high_time, stop=STOP):
    times, values = [0.0], [0.0]
    for rise in rises:
        fall = rise + high_time
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop + PERIOD)
    values.append(0.0)
    return np.interp(TIME, times, values)


def closed_run(line_ps=125.0, phases_ps=(10, 41, 72, 104, 135, 166, 197, 229), vctrl=0.388,
               ckp_start_high=False):
    reference = 50 * PS + np.arange(12) * PERIOD
    found = {"xclk.d0p": square(reference, PERIOD / 2),
             "xclk.p4": square(reference + line_ps * PS, PERIOD / 2),
             "xclk.ckp": square(reference - 30 * PS, PERIOD / 2),
             "vctrl": np.full(TIME.size, vctrl)}
    if ckp_start_high:
        found["xclk.ckp"][:10] = VDD
    ck0 = FIRST + np.arange(12) * PERIOD
    for k, phase in enumerate(phases_ps):
        found[f"ph{k}"] = square(ck0 + phase * PS, PERIOD / 2)
    return found


def test_held_figures_of_a_locked_run():
    result = lock.held_figures(TIME, closed_run(), VDD, FIRST)
    assert result["lock_delay_ps"] == pytest.approx(125, abs=0.01)
    assert result["phase_ps"] == pytest.approx([10, 41, 72, 104, 135, 166, 197, 229], abs=0.01)
    assert result["phase_step_ps"] == pytest.approx([31, 31, 32, 31, 31, 31, 32, 31], abs=0.01)
    assert result["vctrl_v"] == pytest.approx(0.388)
    assert result["edge_spread_ps"] == pytest.approx(0, abs=0.01)


def test_held_figures_phases_wrap_at_the_period():
    phases = [200, 231, 262 - 250, 43, 74, 105, 136, 167]
    result = lock.held_figures(TIME, closed_run(phases_ps=phases), VDD, FIRST)
    assert result["phase_ps"] == pytest.approx([200, 231, 12, 43, 74, 105, 136, 167], abs=0.01)
    assert result["phase_step_ps"][1] == pytest.approx(31, abs=0.01)


def test_held_figures_phases_follow_the_time_base():
    result = lock.held_figures(TIME, closed_run(), VDD, FIRST + 7 * PS)
    assert result["phase_ps"][0] == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("line_ps", [121.5, 128.5])
def test_held_figures_read_a_line_off_lock(line_ps):
    result = lock.held_figures(TIME, closed_run(line_ps=line_ps), VDD, FIRST)
    assert result["lock_delay_ps"] == pytest.approx(line_ps, abs=0.01)


def test_held_figures_read_the_last_window_only():
    found = closed_run()
    late = closed_run(line_ps=131.0)
    keep = TIME > STOP - lock.HELD_WINDOW - PERIOD / 2
    for name in ("xclk.d0p", "xclk.p4"):
        found[name] = np.where(keep, late[name], found[name])
    assert lock.held_figures(TIME, found, VDD, FIRST)["lock_delay_ps"] == pytest.approx(131, abs=0.01)


def test_held_figures_see_the_edge_spread():
    found = closed_run()
    rises = 50 * PS - 30 * PS + np.arange(12) * PERIOD
    rises[6] += 2 * PS
    rises[8] -= 1.5 * PS
    found["xclk.ckp"] = square(rises, PERIOD / 2)
    assert lock.held_figures(TIME, found, VDD, FIRST)["edge_spread_ps"] == pytest.approx(3.5, abs=0.05)


def test_held_figures_refuse_another_start_state():
    with pytest.raises(lock.LockError, match="ckp starts high"):
        lock.held_figures(TIME, closed_run(ckp_start_high=True), VDD, FIRST)


def test_held_figures_refuse_a_missing_phase():
    found = closed_run()
    del found["ph3"]
    with pytest.raises(lock.LockError, match="ph3"):
        lock.held_figures(TIME, found, VDD, FIRST)


def test_held_figures_refuse_a_stopped_phase():
    found = closed_run()
    found["ph5"] = np.zeros(TIME.size)
    with pytest.raises(lock.LockError, match="ph5"):
        lock.held_figures(TIME, found, VDD, FIRST)


# ---------------------------------------------------------------------------
# Chord and held runs
# ---------------------------------------------------------------------------

def line(v):
    return 250e-12 - 320e-12 * v


@pytest.mark.parametrize("points", [
    [(0.36, line(0.36)), (0.42, line(0.42))],
    [(0.42, line(0.42)), (0.36, line(0.36))],
])
def test_chord_of_two_line_runs_in_either_order(points):
    slope, vctrl = lock.chord(points)
    assert slope == pytest.approx(-320e-12)
    assert vctrl == pytest.approx(125 / 320, abs=1e-9)


@pytest.mark.parametrize("points, match", [
    ([(0.36, 130e-12), (0.42, 140e-12)], "does not fall"),
    ([(0.36, 130e-12), (0.36, 120e-12)], "no slope"),
    ([(0.36, float("nan")), (0.42, 120e-12)], "no slope"),
    ([(0.36, 130e-12)], "two line runs"),
])
def test_chord_refuses_runs_that_give_no_falling_slope(points, match):
    with pytest.raises(lock.LockError, match=match):
        lock.chord(points)


def test_settle_stops_at_the_first_run_within_its_window():
    calls = []

    def held(v):
        calls.append(v)
        return line(v) - 0.6e-12

    vctrl, points = lock.settle(held, -320e-12, 125 / 320, VDD)
    assert calls == [125 / 320] and vctrl == 125 / 320
    assert points[0][1] == pytest.approx(124.4e-12)


@pytest.mark.parametrize("offset", [-2.5e-12, 2.5e-12])
def test_settle_moves_along_the_slope_either_way(offset):
    calls = []

    def held(v):
        calls.append(v)
        return line(v) + offset

    vctrl, points = lock.settle(held, -320e-12, 125 / 320, VDD)
    assert len(calls) == 2
    assert line(vctrl) + offset == pytest.approx(125e-12, abs=1e-15)
    assert (vctrl > 125 / 320) == (offset > 0)


def test_settle_fails_when_no_run_comes_within_its_window():
    # a clock lane twice as steep as the line runs overshoots every time
    held = lambda v: 125e-12 + 2 * (line(v) - 125e-12) - 1.5e-12
    with pytest.raises(lock.LockError, match="no clock lane run within 1.0 ps"):
        lock.settle(held, -160e-12, 125 / 320, VDD)


@pytest.mark.parametrize("start", [-0.01, 0.75])
def test_settle_refuses_a_vctrl_outside_the_supply(start):
    with pytest.raises(lock.LockError, match="outside"):
        lock.settle(line, -320e-12, start, VDD)


def test_settle_refuses_a_missing_delay():
    with pytest.raises(lock.LockError, match="no line delay"):
        lock.settle(lambda v: float("nan"), -320e-12, 0.39, VDD)


def test_open_delay_of_a_settled_line():
    reference = 100 * PS + np.arange(4) * PERIOD
    columns = {"d0p": square(reference, PERIOD / 2), "p4": square(reference + 131 * PS, PERIOD / 2)}
    assert lock.open_delay(TIME, columns, VDD) == pytest.approx(131 * PS, abs=0.01 * PS)


def test_open_delay_refuses_a_moving_line():
    reference = 100 * PS + np.arange(6) * PERIOD
    feedback = reference + np.array([120, 121, 125, 129, 133, 137]) * PS
    columns = {"d0p": square(reference, PERIOD / 2), "p4": square(feedback, PERIOD / 2)}
    with pytest.raises(lock.LockError, match="not settled"):
        lock.open_delay(TIME, columns, VDD)


def test_open_delay_refuses_a_missing_node():
    with pytest.raises(lock.LockError, match="p4"):
        lock.open_delay(TIME, {"d0p": np.zeros(TIME.size)}, VDD)


# ---------------------------------------------------------------------------
# Start state and files
# ---------------------------------------------------------------------------

def test_start_ic_sets_vctrl_and_the_detector_and_leaves_the_amp_free():
    text = " ".join(lock.start_ic(0.39, VDD))
    assert "v(xclk.vc2)=0.39" in text and "v(vctrl_lane)=0.39" in text
    assert "camp" not in text
    assert "v(xclk.xpd.mu)=0 " in text + " " and "v(xclk.xpd.md)=0.7" in text
    assert "v(xclk.up)=0" in text and "v(xclk.dn)=0" in text


def test_start_ic_refuses_vctrl_outside_the_supply():
    with pytest.raises(lock.LockError):
        lock.start_ic(0.8, VDD)


def test_open_deck_runs_the_line_on_the_received_clock():
    deck = lock.open_deck("header.spice", "cells.spice", VDD, 0.35, "open.dat")
    assert "Xrc_tx" in deck and "tx_driver" in deck and "pkg_channel" in deck
    assert "Xrc_amp   rc_pad_rx amp vdd vss rx_amp" in deck
    assert "Vctrl vctrl 0 0.350000" in deck
    assert deck.count("Cw_amp ") == 1 and "Crc_out" not in deck


def test_held_deck_holds_vctrl_on_a_capacitor_and_keeps_the_loop_running(tmp_path):
    corner = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": VDD}
    held, _ = lock.closed_deck("header.spice", "cells.spice", corner, 0.35, 0.34, tmp_path,
                               hold=True, name="held_00")
    closed, _ = lock.closed_deck("header.spice", "cells.spice", corner, 0.35, 0.34, tmp_path)
    text, plain = held.read_text(), closed.read_text()
    assert held.name == "held_00.sp" and "wrdata held_00.dat" in text
    assert f"Chold vctrl vss {lock.HOLD_FARADS:g}" in text and "Chold" not in plain
    assert "v(vctrl)=0.35" in text and "v(vctrl)=0.35" in plain
    assert f"Vrstb_dll rstb_src vss {VDD:g}" in text
    assert f".tran {lock.CLOSED_STEP:.4g} {lock.HELD_STOP:.6e}" in text


def test_read_closed_refuses_a_missing_file(tmp_path):
    with pytest.raises(lock.LockError, match="closed.dat"):
        lock.read_closed(tmp_path / "closed.dat")


@pytest.mark.parametrize("text", [
    "",
    " time v(vctrl)\n 0.0 0.3\n 1e-12 nan\n",
    " time v(vctrl) v(ph0)\n 0.0 0.3 0.1\n 1e-12 0.3\n",
    "Error: no such vector v(ph0)\n",
])
def test_read_closed_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "closed.dat"
    path.write_text(text)
    with pytest.raises(lock.LockError):
        lock.read_closed(path)


# ---------------------------------------------------------------------------
# Cycles of the far-lane phases
# ---------------------------------------------------------------------------

def test_cycle_edges_take_the_same_clock_cycles_for_every_phase():
    # ph4..ph7 of the last cycle fall after the run, so that cycle is left out
    starts = 100 * PS + np.arange(4) * PERIOD
    edges = {f"ph{k}": starts + 31.25 * k * PS for k in range(8)}
    for k in range(4, 8):
        edges[f"ph{k}"] = edges[f"ph{k}"][:-1]
    found = lock.cycle_edges(edges, 2)
    assert found.shape == (2, 8)
    assert found[:, 0] == pytest.approx(starts[1:3])
    assert found[1, 7] == pytest.approx(starts[2] + 218.75 * PS)


def test_held_figures_average_every_phase_over_the_same_cycles():
    # the last cycle is 4 ps late; a window that took it for ph0 but not ph7
    # would tilt the steps
    found = closed_run()
    ck0 = FIRST + np.arange(12) * PERIOD
    shifted = np.where(np.arange(12) >= 8, 4 * PS, 0.0)
    phases = (10, 41, 72, 104, 135, 166, 197, 229)
    for k, phase in enumerate(phases):
        found[f"ph{k}"] = square(ck0 + phase * PS + shifted, PERIOD / 2)
    result = lock.held_figures(TIME, found, VDD, FIRST, cycles=2)
    assert np.diff(result["phase_ps"]) == pytest.approx(np.diff(phases), abs=0.01)


def test_cycle_edges_refuse_too_few_cycles():
    edges = {f"ph{k}": np.array([100e-12 + 31.25e-12 * k]) for k in range(8)}
    with pytest.raises(lock.LockError, match="1 clock cycles .* 2 needed"):
        lock.cycle_edges(edges, 2)
