# ---------------------------------------------------------------------------
# test_lane_figures.py  lane run figures on a synthetic run
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import lane, measure, waves
from laceye.prbs import prbs7

PS      = 1e-12
UI      = 62.5 * PS
PERIOD  = 4 * UI
WORD    = 8 * UI
VDD     = 0.7
RAMP    = 20 * PS
STEP    = 2 * PS
PAD     = 1.0e-9
CHANNEL = 135 * PS
SENT    = prbs7(lane.SETTLE_BITS + lane.COMPARED_BITS + lane.MARGIN_BITS, lane.VICTIM_SEED)
STOP    = PAD + SENT.size * UI + lane.RX_LATENCY
TIME    = np.arange(0.0, STOP + STEP / 2, STEP)
PLAN    = {"sent": SENT, "pad_bit0": PAD, "stop": STOP, "vdd": VDD}

# ref - amp at the slicer input for a one and a zero
ONE_V  = 0.100
ZERO_V = -0.080
REF_V  = 0.35

# deskewed clocks 60.0, 63.3, 60.7 and 66.0 ps apart, dk0 on the bit centre
DK_OFFSETS = (0.0, -2.5 * PS, -1.7 * PS, -3.5 * PS)

# word w holds sent bits 8w + WORD_BASE .. 8w + WORD_BASE + 7, sampled at WORD0 + w * WORD,
# about 0.6 ns after its last bit reaches the slicer input as in the lane deck
WORD_BASE = -16
WORD0     = PAD + 0.3e-9

# far-lane phases from ph0, and the DLL line delay
PHASES_PS = (0, 29, 62, 93, 126, 156, 190, 218)
LINE_PS   = 126.0
FIRST_PH0 = 40 * PS

LANE_MW  = 5.0
CLOCK_MW = 7.0

# lane and shared supplies, in mW, adding up to LANE_MW and CLOCK_MW
SUPPLY_MW = {"tx": 3.0, "rx": 2.0, "tx_dist": 1.0, "tx_clock": 1.5, "rx_clock": 4.5}

# RX pad levels about the idle level, the data mean 4 mV above it
PAD_SWING_V  = 0.170
PAD_OFFSET_V = 0.004
VCTRL_V  = 0.41

# sent bits decided wrongly: slicer 1 at 21 (settling), 41 and 77, slicer 3 at 63, slicer 0 at 152 (margin)
WRONG = (21, 41, 63, 77, 152)


# ---------------------------------------------------------------------------
# Signal builders
# ---------------------------------------------------------------------------

def held(changes, levels, initial, ramp=10 * PS):
    """Levels held between change times, with ramps centred on the changes, on TIME."""
    points_time, points_value = [0.0], [initial]
    level = initial
    for when, new in zip(changes, levels):
        if new != level:
            points_time += [when - ramp / 2, when + ramp / 2]
            points_value += [level, new]
            level = new
    points_time.append(TIME[-1] + 1e-9)
    points_value.append(level)
    return np.interp(TIME, points_time, points_value)


def square(rises, high_time=PERIOD / 2, moves=None):
    moves = moves or {}
    changes, levels = [], []
    for index, rise in enumerate(rises):
        changes += [rise + moves.get(index, 0.0), rise + high_time]
        levels += [VDD, 0.0]
    return held(changes, levels, 0.0, ramp=RAMP)


def bit_boundary(index):
    return PAD + CHANNEL + index * UI


def decisions(wrong=WRONG):
    bits = SENT.copy()
    for index in wrong:
        bits[index] ^= 1
    return bits


def synthetic_run(wrong=WRONG, ckp_moves=None, line_moves=None):
    data = {}

    # slicer input
    levels = np.where(SENT == 1, ONE_V, ZERO_V)
    boundaries = [bit_boundary(index) for index in range(1, SENT.size)]
    decision = held(boundaries, levels[1:], levels[0], ramp=RAMP)
    data[lane.REF] = np.full(TIME.size, REF_V)
    data[lane.AMP] = REF_V - decision

    # data slicers, slicer k decides the sent bits k, k + 4, ...
    decided = decisions(wrong)
    for slicer in range(lane.SLICERS):
        index = np.arange(slicer, SENT.size, lane.SLICERS)
        edges = bit_boundary(index) + UI / 2 + DK_OFFSETS[slicer]
        data[lane.SLICER_CLOCKS[slicer]] = square(edges)
        data[lane.SLICER_OUTPUTS[slicer]] = held(edges + 30 * PS, decided[index] * VDD, 0.0)

    # words on ckw_rx, each output changing 100 ps after its word clock edge
    count = int(np.ceil((STOP - WORD0) / WORD)) + 1
    word_edges = WORD0 + np.arange(count) * WORD
    data[lane.WORD_CLOCK] = square(word_edges, WORD / 2)
    noise = np.random.default_rng(3).integers(0, 2, 8 * count)
    for position in range(8):
        index = 8 * np.arange(count) + WORD_BASE + position
        inside = (index >= 0) & (index < SENT.size)
        bits = np.where(inside, decided[np.clip(index, 0, SENT.size - 1)], noise[position::8])
        data[lane.WORD_BITS[position]] = held(word_edges[:-1] + 100 * PS, bits[1:] * VDD,
                                              bits[0] * VDD)

    # clock lane
    ph0 = FIRST_PH0 + np.arange(int(STOP / PERIOD)) * PERIOD
    for name, delay in zip(lane.PHASES, PHASES_PS):
        data[name] = square(ph0 + delay * PS)
    data[lane.LINE_IN] = square(ph0)
    data[lane.LINE_OUT] = square(ph0 + LINE_PS * PS, moves=line_moves)
    data[lane.RECEIVED_CLOCK] = square(ph0 - 60 * PS, moves=ckp_moves)
    ripple = np.where(np.arange(TIME.size) % 2, 0.002, -0.002)
    data[lane.VCTRL] = VCTRL_V + ripple

    # RX pad, on the slicer input's bit grid
    pad_levels = VDD / 2 + PAD_OFFSET_V + np.where(SENT == 1, PAD_SWING_V, -PAD_SWING_V)
    data[lane.PAD] = held(boundaries, pad_levels[1:], pad_levels[0], ramp=RAMP)

    # supplies deliver current, so ngspice gives them a negative current
    for name, (current, voltage) in {**lane.LANE_SUPPLIES, **lane.SHARED_SUPPLIES}.items():
        data[voltage] = np.full(TIME.size, VDD)
        data[current] = np.full(TIME.size, -SUPPLY_MW[name] * 1e-3 / VDD)
    return data


def write_run(path, data, names=lane.LANE_VECTORS):
    table = np.column_stack([TIME] + [data[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time", *names]), comments=" ")


def compared_by(slicer):
    """Sent bits of one slicer inside the compared bits and after its first edge past settling."""
    settle = PAD + lane.SETTLE_BITS * UI
    index = np.arange(slicer, SENT.size, lane.SLICERS)
    edges = bit_boundary(index) + UI / 2 + DK_OFFSETS[slicer]
    index = index[edges > settle]
    return index[(index >= lane.SETTLE_BITS) & (index < lane.SETTLE_BITS + lane.COMPARED_BITS)]


@pytest.fixture(scope="module")
def run_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    write_run(folder / "lane.dat", synthetic_run())
    return folder


@pytest.fixture(scope="module")
def result(run_file):
    return lane.figures(run_file, PLAN)


# ---------------------------------------------------------------------------
# Bits and errors
# ---------------------------------------------------------------------------

def test_bits_compared_are_the_compared_bits_alone(result):
    # words start at sent bit 16 here, and bits 16..23 are settling bits
    assert result["bits_checked"] == lane.COMPARED_BITS
    assert result["latency_bits"] == -16


def test_errors_in_settling_and_margin_bits_are_not_counted(result):
    assert result["bit_errors"] == 3


def test_each_slicer_counts_its_own_errors(result):
    assert [result[f"slicer{k}_errors"] for k in range(4)] == [0, 2, 0, 1]
    assert [result[f"slicer{k}_bits"] for k in range(4)] == [compared_by(k).size for k in range(4)]


def test_slicers_in_word_order_explain_every_bit(result):
    assert result["slicer_map_errors"] == 0


def test_word_bits_from_the_wrong_slicer_are_caught():
    data = synthetic_run()
    data[lane.WORD_BITS[1]], data[lane.WORD_BITS[2]] = data[lane.WORD_BITS[2]], data[lane.WORD_BITS[1]]
    found = lane.run_figures(TIME, data, PLAN)

    # a bit from the neighbouring slicer is caught where the two sent bits differ
    assert found["slicer_map_errors"] >= 10
    assert [found[f"slicer{k}_errors"] for k in range(4)] == [0, 2, 0, 1]


def test_a_run_cut_before_the_last_compared_word_compares_fewer_bits():
    data = synthetic_run()
    keep = TIME < STOP - 0.6e-9
    found = lane.run_figures(TIME[keep], {name: value[keep] for name, value in data.items()}, PLAN)
    assert 0 < found["bits_checked"] < lane.COMPARED_BITS


def test_errors_counted_only_where_they_are(result):
    data = synthetic_run(wrong=(30, 150))
    found = lane.run_figures(TIME, data, PLAN)
    assert found["bit_errors"] == 2
    assert [found[f"slicer{k}_errors"] for k in range(4)] == [0, 0, 2, 0]


# ---------------------------------------------------------------------------
# Eye and energy
# ---------------------------------------------------------------------------

def test_eye_of_ref_minus_amp(result):
    assert result["eye_height_mv"] == pytest.approx((ONE_V - ZERO_V) * 1e3, abs=1.0)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=0.02)


def test_eye_with_ref_and_amp_swapped_is_closed():
    data = synthetic_run()
    data[lane.AMP], data[lane.REF] = data[lane.REF], data[lane.AMP]
    found = lane.run_figures(TIME, data, PLAN)
    assert found["eye_height_mv"] < 0
    assert found["eye_width_ui"] == 0


def test_energy_shares_the_clock_lane_over_16_lanes(result):
    expected = (LANE_MW + CLOCK_MW / 16) * 1e-3 * UI * 1e12
    assert result["energy_pj_per_bit"] == pytest.approx(expected, rel=1e-6)
    assert result["lane_power_mw"] == pytest.approx(LANE_MW, rel=1e-6)
    assert result["clock_power_mw"] == pytest.approx(CLOCK_MW, rel=1e-6)
    for name, power in SUPPLY_MW.items():
        assert result[f"{name}_power_mw"] == pytest.approx(power, rel=1e-6)


def test_energy_takes_each_supply_at_its_own_voltage():
    data = synthetic_run()
    data["v(vddtx)"] = np.full(TIME.size, 0.735)
    data["v(vddrx_clk)"] = np.full(TIME.size, 0.665)
    found = lane.run_figures(TIME, data, PLAN)
    tx = SUPPLY_MW["tx"] * 0.735 / VDD
    rx_clock = SUPPLY_MW["rx_clock"] * 0.665 / VDD
    assert found["tx_power_mw"] == pytest.approx(tx, rel=1e-6)
    assert found["rx_clock_power_mw"] == pytest.approx(rx_clock, rel=1e-6)
    expected = (tx + SUPPLY_MW["rx"] + (SUPPLY_MW["tx_dist"] + SUPPLY_MW["tx_clock"] + rx_clock) / 16)
    assert found["energy_pj_per_bit"] == pytest.approx(expected * 1e-3 * UI * 1e12, rel=1e-6)


@pytest.mark.parametrize("supply", ["i(vtx)", "i(vrx)", "i(vtxdist)", "i(vtxclk)", "i(vrxclk)"])
def test_energy_refuses_supplies_of_the_wrong_sign(supply):
    data = synthetic_run()
    data[supply] = -data[supply] * 40
    with pytest.raises(measure.MeasureError, match="negative"):
        lane.run_figures(TIME, data, PLAN)


def test_a_run_file_without_a_supply_fails(tmp_path):
    names = [name for name in lane.LANE_VECTORS if name != "v(vddrx)"]
    write_run(tmp_path / "lane.dat", synthetic_run(), names)
    with pytest.raises(waves.WaveformError, match="vddrx"):
        lane.figures(tmp_path, PLAN)


# ---------------------------------------------------------------------------
# Data mean at the RX pad
# ---------------------------------------------------------------------------

def test_data_mean_above_the_idle_level(result):
    assert result["data_mean_offset_mv"] == pytest.approx(PAD_OFFSET_V * 1e3, abs=0.01)
    assert result["data_mean_offset_after_mv"] == pytest.approx(PAD_OFFSET_V * 1e3, abs=0.01)


def test_data_mean_below_the_idle_level_is_negative():
    data = synthetic_run()
    data[lane.PAD] = data[lane.PAD] - 2 * PAD_OFFSET_V - 0.010
    found = lane.run_figures(TIME, data, PLAN)
    assert found["data_mean_offset_mv"] == pytest.approx(-PAD_OFFSET_V * 1e3 - 10, abs=0.01)


def test_data_mean_after_an_rx_supply_step_is_taken_against_the_new_idle_level():
    data = synthetic_run()
    step = -0.035
    midway = PAD + (lane.SETTLE_BITS + lane.COMPARED_BITS // 2) * UI
    data[lane.PAD] = data[lane.PAD] + np.where(TIME > midway, step / 2, 0.0)
    found = lane.run_figures(TIME, data, {**PLAN, "vdd_rx_step": step})
    assert found["data_mean_offset_mv"] == pytest.approx(PAD_OFFSET_V * 1e3, abs=0.01)
    assert found["data_mean_offset_after_mv"] == pytest.approx(PAD_OFFSET_V * 1e3, abs=0.01)

    # the same pad against the unstepped idle level reads the step
    found = lane.run_figures(TIME, data, PLAN)
    assert found["data_mean_offset_after_mv"] == pytest.approx(PAD_OFFSET_V * 1e3 + step / 2 * 1e3,
                                                               abs=0.01)


def test_a_closed_pad_eye_has_no_data_mean():
    data = synthetic_run()
    data[lane.PAD] = np.full(TIME.size, VDD / 2)
    with pytest.raises(measure.MeasureError, match="RX pad"):
        lane.run_figures(TIME, data, PLAN)


# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

def test_far_lane_phase_steps(result):
    steps = np.diff(np.append(PHASES_PS, 250))
    assert [result[f"phase_step{k}_ps"] for k in range(8)] == pytest.approx(steps, abs=0.01)
    assert result["phase_step_min_ps"] == pytest.approx(28, abs=0.01)
    assert result["phase_step_max_ps"] == pytest.approx(34, abs=0.01)


def test_deskewed_clock_spacing(result):
    spacing = [result[f"dk_spacing{k}_ps"] for k in range(4)]
    assert spacing == pytest.approx([60.0, 63.3, 60.7, 66.0], abs=0.01)
    assert result["dk_spacing_min_ps"] == pytest.approx(60.0, abs=0.01)
    assert result["dk_spacing_max_ps"] == pytest.approx(66.0, abs=0.01)


def test_lock_held_through_the_run(result):
    assert result["lane_lock_delay_ps"] == pytest.approx(LINE_PS, abs=0.01)
    assert result["lane_lock_spread_ps"] == pytest.approx(0, abs=0.01)
    assert result["vctrl_v"] == pytest.approx(VCTRL_V, abs=1e-4)
    assert result["vctrl_ripple_mv"] == pytest.approx(4, abs=1e-6)


@pytest.mark.parametrize("moves, spread", [({20: 2 * PS}, 2), ({20: -3 * PS, 30: 1 * PS}, 4)])
def test_lock_spread_of_moved_line_edges(moves, spread):
    found = lane.run_figures(TIME, synthetic_run(line_moves=moves), PLAN)
    assert found["lane_lock_spread_ps"] == pytest.approx(spread, abs=0.01)


@pytest.mark.parametrize("moves, spread", [({20: 3 * PS, 30: -2 * PS}, 5), ({20: -2 * PS, 30: 3 * PS}, 5)])
def test_received_clock_edge_spread(moves, spread):
    found = lane.run_figures(TIME, synthetic_run(ckp_moves=moves), PLAN)
    assert found["clock_edge_spread_ps"] == pytest.approx(spread, abs=0.01)


# ---------------------------------------------------------------------------
# Missing and garbled runs
# ---------------------------------------------------------------------------

def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.figures(tmp_path, PLAN)


def test_a_run_file_without_a_slicer_output_fails(tmp_path):
    names = [name for name in lane.LANE_VECTORS if name != lane.SLICER_OUTPUTS[2]]
    write_run(tmp_path / "lane.dat", synthetic_run(), names)
    with pytest.raises(waves.WaveformError, match="q2"):
        lane.figures(tmp_path, PLAN)


@pytest.mark.parametrize("change", ["stopped slicer clock", "stuck slicer", "stuck word bit",
                                    "stopped phase", "short plan"])
def test_a_garbled_run_fails(change):
    data = synthetic_run()
    plan = dict(PLAN)
    if change == "stopped slicer clock":
        data[lane.SLICER_CLOCKS[3]] = np.zeros(TIME.size)
    elif change == "stuck slicer":
        data[lane.SLICER_OUTPUTS[1]] = np.full(TIME.size, VDD)
    elif change == "stuck word bit":
        for name in lane.WORD_BITS:
            data[name] = np.zeros(TIME.size)
    elif change == "stopped phase":
        data[lane.PHASES[5]] = np.where(TIME > 3e-9, 0.0, data[lane.PHASES[5]])
    else:
        plan["sent"] = SENT[:150]
    with pytest.raises(measure.MeasureError):
        lane.run_figures(TIME, data, plan)


def test_a_slicer_that_cannot_be_placed_reports_the_word_errors():
    data = synthetic_run()
    data[lane.SLICER_OUTPUTS[1]] = np.full(TIME.size, VDD)
    with pytest.raises(measure.MeasureError, match=f"3 errors in {lane.COMPARED_BITS} word bits"):
        lane.run_figures(TIME, data, PLAN)
