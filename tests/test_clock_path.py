# ---------------------------------------------------------------------------
# test_clock_path.py  clock path figures, mismatch draw and relock
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import clock_path

PS     = 1e-12
VDD    = 0.7
PERIOD = clock_path.PERIOD
STOP   = 1.5e-9
TIME   = np.arange(0, STOP + PS / 2, PS)
RAMP   = 20 * PS


def square(delay, duty=0.5, time=TIME):
    """Clock rising at delay + k*PERIOD, with linear 20 ps edges."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    v = np.where(phase < high, VDD, 0.0)
    rise = phase < RAMP / 2
    v = np.where(rise, VDD * (0.5 + phase / RAMP), v)
    before = phase > PERIOD - RAMP / 2
    v = np.where(before, VDD * (0.5 - (PERIOD - phase) / RAMP), v)
    fall = np.abs(phase - high) < RAMP / 2
    v = np.where(fall, VDD * (0.5 - (phase - high) / RAMP), v)
    return v


# ---------------------------------------------------------------------------
# Phases and steps
# ---------------------------------------------------------------------------

def test_phases_of_eight_clocks():
    delays = 20 * PS + np.array([0, 31, 62.5, 94, 125, 156, 187.5, 219]) * PS
    phases = clock_path.clock_phases(TIME, [square(d) for d in delays], VDD / 2, 0.5e-9)
    assert phases == pytest.approx((delays - delays[0]), abs=0.05 * PS)


def test_phase_of_a_clock_that_wraps_past_the_period():
    phases = clock_path.clock_phases(TIME, [square(200 * PS), square(260 * PS)], VDD / 2, 0.5e-9)
    assert phases[1] == pytest.approx(60 * PS, abs=0.05 * PS)


def test_steps_close_the_period():
    result = clock_path.steps(np.array([0, 30, 62, 94]) * PS)
    assert result == pytest.approx(np.array([30, 32, 32, 156]) * PS)


def test_steps_refuse_phases_out_of_order():
    with pytest.raises(clock_path.PathError):
        clock_path.steps(np.array([0, 62, 30, 94]) * PS)


def test_a_stopped_clock_fails():
    with pytest.raises(clock_path.PathError):
        clock_path.clock_phases(TIME, [square(0), np.zeros_like(TIME)], VDD / 2, 0.5e-9)


def test_a_doubled_clock_fails():
    doubled = np.maximum(square(0), square(0.7 * PERIOD, duty=0.1))
    with pytest.raises(clock_path.PathError):
        clock_path.clock_phases(TIME, [square(0), doubled], VDD / 2, 0.5e-9)


# ---------------------------------------------------------------------------
# Lock error
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-2.5, 1.5])
def test_lock_error_sign(offset):
    reference = square(110 * PS)
    feedback = square(110 * PS + offset * PS)
    error = clock_path.lock_error(TIME, reference, feedback, VDD / 2, 0.3e-9)
    assert error == pytest.approx(offset * PS, abs=0.05 * PS)


def test_lock_error_refuses_a_feedback_a_quarter_period_away():
    with pytest.raises(clock_path.PathError):
        clock_path.lock_error(TIME, square(0), square(100 * PS), VDD / 2, 0.3e-9)


def test_open_alignment_is_the_line_less_the_complement_offset():
    columns = {"d0p": square(0), "d0n": square(127 * PS), "p4": square(128 * PS)}
    delay = clock_path.open_alignment(TIME, columns, VDD)
    assert delay == pytest.approx(126 * PS, abs=0.05 * PS)


def test_open_alignment_of_a_line_far_from_lock():
    columns = {"d0p": square(0), "d0n": square(125 * PS), "p4": square(210 * PS)}
    delay = clock_path.open_alignment(TIME, columns, VDD)
    assert delay == pytest.approx(210 * PS, abs=0.05 * PS)


def test_open_alignment_needs_every_node():
    with pytest.raises(clock_path.PathError):
        clock_path.open_alignment(TIME, {"d0p": square(0), "p4": square(0)}, VDD)


# ---------------------------------------------------------------------------
# Case figures and summary
# ---------------------------------------------------------------------------

def case_columns(spacing_error=0.0):
    phases = np.arange(8) * 31.25 * PS
    columns = {f"ph{k}": square(30 * PS + phases[k]) for k in range(8)}
    data = np.arange(4) * 62.5 * PS + np.array([0, spacing_error, 0, 0]) * PS
    columns.update({f"dk{k}": square(90 * PS + data[k]) for k in range(4)})
    columns.update({"ckp": square(0, duty=0.52), "ckn": square(PERIOD / 2, duty=0.49),
                    "d0n": square(10 * PS), "p4": square(11 * PS),
                    "vctrl": np.linspace(0.40, 0.41, TIME.size)})
    return columns


def test_case_figures():
    figures = clock_path.case_figures(TIME, case_columns(2.0), VDD, 0.5e-9)
    assert figures["phase_steps_ps"] == pytest.approx([31.25] * 8, abs=0.05)
    assert figures["dk_spacing_ps"] == pytest.approx([64.5, 60.5, 62.5, 62.5], abs=0.05)
    assert figures["duty_pct"][0] == pytest.approx(52.0, abs=0.1)
    assert figures["duty_pct"][1] == pytest.approx(49.0, abs=0.1)
    assert figures["lock_error_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["vctrl_drift_mv"] == pytest.approx(6.7, abs=0.1)


def test_case_figures_need_every_clock():
    columns = case_columns()
    del columns["dk2"]
    with pytest.raises(clock_path.PathError):
        clock_path.case_figures(TIME, columns, VDD, 0.5e-9)


def case(steps, spacing, duty, error=0.0):
    return {"phase_steps_ps": np.array(steps), "dk_spacing_ps": np.array(spacing),
            "duty_pct": list(duty), "lock_error_ps": error}


@pytest.mark.parametrize("swap", [False, True])
def test_summary_picks_the_worst_of_either_order(swap):
    first = case([30, 32.5], [61, 64], (50.2, 49.9), 0.5)
    second = case([28.9, 33.6], [63, 62], (50.8, 49.4), -1.2)
    seeded = {1: first, 2: second} if not swap else {2: second, 1: first}
    cases = {None: case([31, 31.5], [62, 63.1], (50.1, 50.0)), **seeded}
    result = clock_path.summary(cases)
    assert result["phase_step_min_ps"] == pytest.approx(28.9)
    assert result["phase_step_max_ps"] == pytest.approx(33.6)
    assert result["dk_spacing_min_ps"] == pytest.approx(61)
    assert result["dk_spacing_max_ps"] == pytest.approx(64)
    assert result["dk_spacing_nominal_min_ps"] == pytest.approx(62)
    assert result["dk_spacing_nominal_max_ps"] == pytest.approx(63.1)
    assert result["duty_min_pct"] == pytest.approx(49.4)
    assert result["duty_max_pct"] == pytest.approx(50.8)
    assert result["lock_error_max_ps"] == pytest.approx(1.2)


def test_summary_needs_the_seedless_case():
    with pytest.raises(clock_path.PathError):
        clock_path.summary({1: case([31], [62], (50, 50))})


def test_summary_needs_a_seeded_case():
    with pytest.raises(clock_path.PathError):
        clock_path.summary({None: case([31], [62], (50, 50))})


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

NETLIST = """* cells
.subckt dll_stage inp inn vctrl outp outn vdd vss dvt_np=0
+ dvt_foot=0
Ndrvnp outp inn vn vss nmos_lvt l=20n nfin=4 delvtrand={dvt_np} ; 4 fins
Nfootn vn vctrl vss vss nmos_lvt l=20n
+ nfin=8 delvtrand={dvt_foot}
Nkeep outp outn vn vss nmos_lvt l=20n nfin=2
.ends
.subckt clk_dist in out vdd vss dvt_n1=0
N1n mid in vss vss nmos_lvt l=20n nfin=6 delvtrand={dvt_n1}
.ends
"""


def test_mismatch_parameters_read_fins_through_continuations():
    found = clock_path.mismatch_parameters(NETLIST)
    assert found["dll_stage"] == {"dvt_np": 4, "dvt_foot": 8}
    assert found["clk_dist"] == {"dvt_n1": 6}


def test_mismatch_parameters_refuse_one_parameter_on_two_sizes():
    text = NETLIST.replace("nfin=2", "nfin=2 delvtrand={dvt_np}")
    with pytest.raises(ValueError):
        clock_path.mismatch_parameters(text)


def test_draw_has_the_stated_sigma_and_repeats():
    instances = {"X1": {f"dvt_{k}": 8 for k in range(2000)}, "X2": {"dvt_a": 2}}
    first = clock_path.draw(instances, 5)
    values = np.array(list(first["X1"].values()))
    assert np.std(values) == pytest.approx(18e-3 * np.sqrt(2 / 8), rel=0.06)
    assert clock_path.draw(instances, 5) == first
    assert clock_path.draw(instances, 6) != first
    assert clock_path.draw(instances, None) == {}


def test_instance_parameters_need_the_seeded_cells():
    with pytest.raises(ValueError):
        clock_path.instance_parameters({"dll_stage": {"dvt_np": 4}})


def test_route_parameters_cover_every_repeater():
    parameters = {"dll_stage": {"dvt_np": 4}, "dll_cp": {"dvt_ea1": 4},
                  "deskew": {"dvt_foot1": 14}, "clk_dist": {"dvt_n1": 6, "dvt_p2": 40}}
    route = clock_path.instance_parameters(parameters)["Xroute3"]
    assert route["dvt_r0_n1"] == 6 and route["dvt_r7_p2"] == 40
    assert len(route) == 2 * clock_path.REPEATERS


# ---------------------------------------------------------------------------
# Relock
# ---------------------------------------------------------------------------

def test_relock_steps_along_the_seedless_slope_in_one_run():
    calls = []

    def delay(v):
        calls.append(v)
        return (250 - 320 * v + 2.0) * PS
    vctrl, points = clock_path.relock(delay, 125 / 320, -320 * PS)
    assert vctrl == pytest.approx((125 + 2.0) / 320, abs=1e-6)
    assert calls == [125 / 320] and len(points) == 1


@pytest.mark.parametrize("shift", [-6.0, 6.0])
def test_relock_moves_vctrl_against_the_delay_error_in_both_directions(shift):
    vctrl, _ = clock_path.relock(lambda v: (125 + shift) * PS, 0.4, -320 * PS)
    assert vctrl == pytest.approx(0.4 + shift / 320)


def test_relock_keeps_a_line_already_in_lock():
    vctrl, points = clock_path.relock(lambda v: 125.4 * PS, 0.4, -320 * PS)
    assert vctrl == 0.4 and len(points) == 1


def test_relock_stays_inside_the_supply():
    vctrl, _ = clock_path.relock(lambda v: 400 * PS, 0.4, -100 * PS, high=0.7)
    assert vctrl == 0.7
    vctrl, _ = clock_path.relock(lambda v: 40 * PS, 0.4, -100 * PS, high=0.7)
    assert vctrl == 0.0


def test_relock_refuses_a_slope_of_the_wrong_sign():
    with pytest.raises(clock_path.PathError):
        clock_path.relock(lambda v: 125 * PS, 0.4, 320 * PS)


def test_secant_slope_uses_the_points_nearest_lock():
    points = [(0.30, 160 * PS), (0.40, 126 * PS), (0.42, 119 * PS), (0.60, 80 * PS)]
    assert clock_path.secant_slope(points) == pytest.approx(-350 * PS)


# ---------------------------------------------------------------------------
# Deskew line sensitivities
# ---------------------------------------------------------------------------

def probe_columns(delays):
    columns = {"phs": square(0)}
    columns.update({f"out_l{index}": square(delay * PS) for index, delay in enumerate(delays)})
    return columns


def test_probe_delays_of_each_line():
    delays = clock_path.probe_delays(TIME, probe_columns([80, 78.5, 83]), 3, VDD, 0.5e-9)
    assert delays == pytest.approx(np.array([80, 78.5, 83]) * PS, abs=0.05 * PS)


def test_probe_delays_need_every_line():
    with pytest.raises(clock_path.PathError):
        clock_path.probe_delays(TIME, probe_columns([80, 78.5]), 3, VDD, 0.5e-9)


def test_sensitivities_per_mv_with_sign():
    delays = np.array([80.0, 78.0, 81.0]) * PS
    found = clock_path.sensitivities(delays, [None, "dvt_a", "dvt_b"], {"dvt_a": 14, "dvt_b": 4})
    assert found == [{"name": "dvt_a", "nfin": 14, "delay_ps_per_mv": pytest.approx(-0.2)},
                     {"name": "dvt_b", "nfin": 4, "delay_ps_per_mv": pytest.approx(0.1)}]


def test_sensitivities_need_the_unshifted_line_first():
    with pytest.raises(clock_path.PathError):
        clock_path.sensitivities(np.zeros(2), ["dvt_a", None], {"dvt_a": 14})


# ---------------------------------------------------------------------------
# Operating point hints
# ---------------------------------------------------------------------------

def test_dc_levels_hold_ckp_low():
    lines = clock_path.dc_levels(VDD)
    text = " ".join(lines) + " "
    assert all(line.startswith(".ic ") for line in lines)
    assert "v(ckp)=0 " in text and "v(ckn)=0.7 " in text
    assert "v(p3)=0 " in text and "v(ph6)=0.7 " in text
    assert "v(dk3)=0.7 " in text and "v(dk0)=0 " in text


def test_dc_levels_of_the_line_alone():
    text = " ".join(clock_path.dc_levels(VDD, nodes=clock_path.LINE_LEVELS))
    assert "ph0" not in text and "dk0" not in text and "v(d5n)=0.7" in text


# ---------------------------------------------------------------------------
# Start-up hold
# ---------------------------------------------------------------------------

def test_the_closed_deck_holds_vctrl_and_its_lane_copy_until_the_hold_ends():
    text = clock_path.path_deck("h.spice", "n.spice", VDD, 0.35, {}, True, "x.dat", 2.75e-9)
    assert "Shold vctrl hold holdon vss hold_switch" in text
    assert "Sholdl vctrl_lane hold holdon vss hold_switch" in text
    assert "Vhold hold vss 0.350000" in text
    assert f"{clock_path.HOLD:.4e} 0)" in text
    open_text = clock_path.path_deck("h.spice", "n.spice", VDD, 0.35, {}, False, "x.dat", 1.4e-9)
    assert "Shold" not in open_text and "Vhold" not in open_text


def hold_columns(reference, feedback):
    return {"d0n": square(reference * PS), "p4": square(feedback * PS)}


def test_hold_clear_of_the_detector_edges():
    clock_path.hold_clear(TIME, hold_columns(80, 82), VDD, release=0.7e-9)


@pytest.mark.parametrize("reference, feedback", [(195, 60), (60, 195), (205, 60), (60, 205)])
def test_hold_refused_near_either_detector_edge(reference, feedback):
    with pytest.raises(clock_path.PathError):
        clock_path.hold_clear(TIME, hold_columns(reference, feedback), VDD, release=0.7e-9)


def test_hold_clear_refuses_a_run_without_the_edges():
    with pytest.raises(clock_path.PathError):
        clock_path.hold_clear(TIME, {"d0n": square(80 * PS)}, VDD, release=0.7e-9)
    with pytest.raises(clock_path.PathError):
        clock_path.hold_clear(TIME, hold_columns(80, 82), VDD, release=2.0e-9)
