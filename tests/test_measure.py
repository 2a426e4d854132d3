# ---------------------------------------------------------------------------
# test_measure.py  lane measurements on signals with known answers
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from laceye import measure, plots, waves
from laceye.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI    = 62.5e-12
PS    = 1e-12


# ---------------------------------------------------------------------------
# Signal builders
# ---------------------------------------------------------------------------

def nrz(levels, start, ramp, shifts=None):
    """Piecewise-linear NRZ holding levels[k] in bit k, with ramps centred on the boundaries."""
    shifts = shifts or {}
    time, value = [start], [levels[0]]
    for k in range(1, len(levels)):
        centre = start + k * UI + shifts.get(k, 0.0)
        time += [centre - ramp / 2, centre + ramp / 2]
        value += [levels[k - 1], levels[k]]
    time.append(start + len(levels) * UI)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def clock(period, edges, ramp, moves=None, fall_moves=None, low=0.0, high=0.7):
    """Clock with rising edges at 40 ps + n * period, edge n moved by moves[n] or fall_moves[n]."""
    moves = moves or {}
    fall_moves = fall_moves or {}
    time, value = [0.0], [low]
    for n in range(edges):
        rise = 40 * PS + n * period + moves.get(n, 0.0)
        fall = 40 * PS + n * period + period / 2 + fall_moves.get(n, 0.0)
        time += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        value += [low, high, high, low]
    time.append(edges * period + 100 * PS)
    value.append(low)
    return np.array(time), np.array(value)


def boundaries(bits, first, stop, before, after):
    """Boundary indices k inside bits[first:stop] where bits[k-1] == before and bits[k] == after."""
    return [k for k in range(first + 1, stop) if bits[k - 1] == before and bits[k] == after]


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_wrdata_reads_time_and_named_vectors():
    time, vectors = waves.read_wrdata(CASES / "wrdata_lane.txt")
    assert time == pytest.approx([0, 1e-12, 2.5e-12, 4e-12, 6e-12, 8e-12])
    assert list(vectors) == ["v(ckw_rx)", "v(xlane.amp_out)", "p_lane"]
    assert vectors["v(xlane.amp_out)"][2] == pytest.approx(0.349)
    assert vectors["p_lane"][-1] == pytest.approx(1.58e-3)


def test_wrdata_picks_requested_vectors_without_case():
    _, vectors = waves.read_wrdata(CASES / "wrdata_lane.txt", ["P_LANE", "v(ckw_rx)"])
    assert list(vectors) == ["P_LANE", "v(ckw_rx)"]
    assert vectors["v(ckw_rx)"][3] == pytest.approx(0.21)


def test_wrdata_refuses_an_absent_vector():
    with pytest.raises(waves.WaveformError, match="v\\(ckw\\)"):
        waves.read_wrdata(CASES / "wrdata_lane.txt", ["v(ckw)"])


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n \n"])
def test_wrdata_refuses_an_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveformError, match="empty"):
        waves.read_wrdata(path)


def garble(tmp_path, edit):
    lines = (CASES / "wrdata_lane.txt").read_text().splitlines()
    edit(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_field(lines):
    lines[3] = " ".join(lines[3].split()[:-1])


def word_in_row(lines):
    lines[4] = lines[4].replace("2.10000000e-01", "2.1O000000e-01")


def rows_swapped(lines):
    lines[3], lines[4] = lines[4], lines[3]


def time_repeated(lines):
    lines[4] = lines[3]


def not_finite(lines):
    lines[2] = lines[2].replace("3.51000000e-01", "nan")


def header_dropped(lines):
    del lines[0]


def scale_repeated(lines):
    lines[0] = " time v(ckw_rx) time v(xlane.amp_out)"
    for index in range(1, len(lines)):
        fields = lines[index].split()
        lines[index] = " ".join([fields[0], fields[1], fields[0], fields[2]])


@pytest.mark.parametrize("edit, message", [
    (drop_field,     "line 4 holds 3 columns"),
    (word_in_row,    "line 5 holds '2.1O000000e-01'"),
    (rows_swapped,   "time does not increase at line 5"),
    (time_repeated,  "time does not increase at line 5"),
    (not_finite,     "line 3 holds a value that is not finite"),
    (header_dropped, "wr_vecnames"),
    (scale_repeated, "wr_singlescale"),
])
def test_wrdata_refuses_a_garbled_file(tmp_path, edit, message):
    with pytest.raises(waves.WaveformError, match=message):
        waves.read_wrdata(garble(tmp_path, edit))


def test_wrdata_refuses_a_name_with_a_space():
    # ngspice names an unnamed expression after its text, spaces included
    with pytest.raises(waves.WaveformError, match="header names 4 columns but the rows hold 3"):
        waves.read_wrdata(CASES / "wrdata_unnamed_expression.txt")


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def triangle(periods):
    """0 to 1 V in 40 ps, back to 0 V in 60 ps, every 100 ps."""
    time = np.arange(0, periods * 100 + 1, 20) * PS
    phase = np.mod(np.arange(0, periods * 100 + 1, 20), 100)
    value = np.where(phase <= 40, phase / 40, (100 - phase) / 60)
    return time, value


def test_crossings_on_both_edges():
    time, value = triangle(4)
    rises = measure.crossings(time, value, 0.25, "rise")
    falls = measure.crossings(time, value, 0.25, "fall")
    assert rises / PS == pytest.approx([10, 110, 210, 310])
    assert falls / PS == pytest.approx([85, 185, 285, 385])


def test_crossings_follow_the_level():
    time, value = triangle(2)
    assert measure.crossings(time, value, 0.75, "rise") / PS == pytest.approx([30, 130])
    assert measure.crossings(time, value, 0.75, "fall") / PS == pytest.approx([55, 155])


def test_crossings_of_a_sample_on_the_level_counted_once():
    time = np.arange(5) * PS
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") / PS == pytest.approx([1])
    assert measure.crossings(time, value, 0.5, "fall") / PS == pytest.approx([3])


@pytest.mark.parametrize("time, value, edge", [
    (np.arange(4.0), np.zeros(4), "rising"),
    (np.arange(4.0), np.zeros(4), None),
    (np.arange(4.0), np.zeros(3), "rise"),
    (np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4), "rise"),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4), "fall"),
    (np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0]), "rise"),
])
def test_crossings_refuse_garbled_input(time, value, edge):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5, edge)


# ---------------------------------------------------------------------------
# Sampling the deserialiser
# ---------------------------------------------------------------------------

WORD = 500 * PS


def deserialiser(stream, words):
    """ckw_rx edges and d0..d7, each output changing 30 ps after its word clock edge."""
    edges = 100 * PS + np.arange(words) * WORD
    time = np.arange(0, words * WORD + 200 * PS, 2.5 * PS)
    outputs = []
    for bit in range(8):
        levels = stream[bit::8][:words] * 0.7
        index = np.searchsorted(edges + 30 * PS, time, side="right") - 1
        outputs.append(np.where(index >= 0, levels[np.maximum(index, 0)], 0.0))
    return time, edges, outputs


def test_sample_bits_flattens_d0_first():
    stream = prbs7(80, seed=3)
    time, edges, outputs = deserialiser(stream, 10)
    bits = measure.sample_bits(time, outputs, edges, 250 * PS, 0.35)
    assert bits.tolist() == stream.tolist()


def test_sample_bits_before_the_outputs_change():
    stream = prbs7(80, seed=3)
    time, edges, outputs = deserialiser(stream, 10)
    bits = measure.sample_bits(time, outputs, edges[1:], 10 * PS, 0.35)
    assert bits.tolist() == stream[:72].tolist()


def test_sample_bits_refuses_a_sample_on_an_edge():
    stream = prbs7(80, seed=3)
    time, edges, outputs = deserialiser(stream, 10)
    outputs = [np.convolve(output, np.ones(9) / 9, mode="same") for output in outputs]
    with pytest.raises(measure.MeasureError, match="threshold"):
        measure.sample_bits(time, outputs, edges[1:-1], 30 * PS, 0.35, guard=0.07)


@pytest.mark.parametrize("change", ["late", "early", "ragged", "empty"])
def test_sample_bits_refuses_garbled_input(change):
    stream = prbs7(80, seed=3)
    time, edges, outputs = deserialiser(stream, 10)
    offset = 250 * PS
    if change == "late":
        offset = 2 * WORD
    elif change == "early":
        offset = -WORD
    elif change == "ragged":
        outputs[3] = outputs[3][:-1]
    else:
        edges = edges[:0]
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, outputs, edges, offset, 0.35)


# ---------------------------------------------------------------------------
# PRBS alignment
# ---------------------------------------------------------------------------

def delayed(sent, latency, length, seed=11):
    """received[i] = sent[i - latency], random bits where that index is out of range."""
    noise = np.random.default_rng(seed).integers(0, 2, length).astype(np.uint8)
    index = np.arange(length) - latency
    inside = (index >= 0) & (index < sent.size)
    return np.where(inside, sent[np.clip(index, 0, sent.size - 1)], noise)


def test_align_clean_stream():
    sent = prbs7(200, seed=5)
    received = delayed(sent, 13, 190)
    assert measure.align_prbs(received, sent, 24) == (166, 0, 13)


def test_align_counts_errors_after_settle_only():
    sent = prbs7(200, seed=5)
    received = delayed(sent, 13, 190)
    for index in (5, 23, 24, 100, 189):
        received[index] ^= 1
    assert measure.align_prbs(received, sent, 24) == (166, 3, 13)


def test_align_stream_that_starts_inside_the_sent_bits():
    sent = prbs7(300, seed=77)
    received = delayed(sent, -40, 200)
    assert measure.align_prbs(received, sent, 24) == (176, 0, -40)


def test_align_stops_at_the_end_of_the_sent_bits():
    sent = prbs7(150, seed=9)
    received = delayed(sent, 20, 200)
    assert measure.align_prbs(received, sent, 24) == (146, 0, 20)


@pytest.mark.parametrize("latency", [24, 24 + 64 - 120])
def test_align_at_either_end_of_the_search(latency):
    # random sent bits, so only one alignment matches
    sent = np.random.default_rng(4).integers(0, 2, 120).astype(np.uint8)
    received = delayed(sent, latency, 150)
    checked, errors, found = measure.align_prbs(received, sent, 24)
    assert (errors, found) == (0, latency)
    assert checked == min(150, 120 + latency) - 24


def test_align_takes_fewest_errors_over_the_window():
    sent = prbs7(200, seed=5)
    received = delayed(sent, 13, 190)
    wrong = [30, 41, 52, 63, 74, 85, 86, 87]
    received[wrong] ^= 1
    assert measure.align_prbs(received, sent, 24) == (166, 8, 13)


def test_align_reports_an_inverted_stream():
    sent = prbs7(200, seed=5)
    received = 1 - delayed(sent, 13, 190)
    with pytest.raises(measure.InvertedStreamError) as caught:
        measure.align_prbs(received, sent, 24)
    error = caught.value
    assert (error.bits_checked, error.bit_errors, error.latency) == (166, 166, 13)


def test_align_refuses_a_stream_with_no_match():
    sent = prbs7(200, seed=5)
    received = np.random.default_rng(8).integers(0, 2, 190)
    with pytest.raises(measure.AlignmentError, match="no alignment"):
        measure.align_prbs(received, sent, 24)


def test_align_refuses_a_quarter_and_one_wrong():
    sent = prbs7(200, seed=5)
    received = delayed(sent, 13, 190)
    received[24:41] ^= 1
    with pytest.raises(measure.AlignmentError):
        measure.align_prbs(received, sent, 24)
    received[24] ^= 1
    assert measure.align_prbs(received, sent, 24) == (166, 16, 13)


@pytest.mark.parametrize("received, sent, settle", [
    ([0, 1, 2, 1] * 20, prbs7(127), 4),
    (prbs7(80), [0, 1, 1, -1] * 20, 4),
    (np.full(80, 0.5), prbs7(127), 4),
    (prbs7(30), prbs7(127), 30),
    (prbs7(30), prbs7(127), -1),
    (prbs7(30), prbs7(127), 2.5),
    ([], prbs7(127), 0),
    (prbs7(30), [], 0),
    ("0101", prbs7(127), 0),
])
def test_align_refuses_garbled_input(received, sent, settle):
    with pytest.raises(measure.MeasureError):
        measure.align_prbs(received, sent, settle)


# ---------------------------------------------------------------------------
# Errors on the compared sent bits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("latency, checked", [(-8, 135), (-30, 129), (-100, 59)])
def test_compare_counts_the_compared_sent_bits_alone(latency, checked):
    sent = prbs7(167, seed=1)
    received = delayed(sent, latency, 180)
    result = measure.compare_prbs(received, sent, (24, 159))
    assert (result["bits_checked"], result["bit_errors"], result["latency"]) == (checked, 0, latency)
    assert (result["compared"] - latency).min() == max(24, -latency)
    assert (result["compared"] - latency).max() == 158


def test_compare_skips_errors_in_settling_and_margin_bits():
    sent = prbs7(167, seed=1)
    received = delayed(sent, -8, 180)
    for bit in (20, 23, 24, 100, 158, 159, 165):
        received[bit - 8] ^= 1
    result = measure.compare_prbs(received, sent, (24, 159))
    assert result["bit_errors"] == 3
    assert (result["errors"] + 8).tolist() == [24, 100, 158]


@pytest.mark.parametrize("compared", [(24, 200), (30, 30), (-1, 20)])
def test_compare_refuses_a_window_outside_the_sent_bits(compared):
    sent = prbs7(167, seed=1)
    with pytest.raises(measure.MeasureError):
        measure.compare_prbs(delayed(sent, -8, 180), sent, compared)


def test_compare_refuses_a_stream_with_no_match():
    sent = prbs7(167, seed=1)
    received = np.random.default_rng(8).integers(0, 2, 180)
    with pytest.raises(measure.AlignmentError):
        measure.compare_prbs(received, sent, (24, 159))


# ---------------------------------------------------------------------------
# One slicer's decisions in the sent stream
# ---------------------------------------------------------------------------

SLICED = prbs7(167, seed=1)


@pytest.mark.parametrize("first", [22, 25, 27])
def test_decimated_stream_placed_at_its_first_bit(first):
    decisions = SLICED[first::4]
    result = measure.place_decimated(decisions, SLICED, 4, range(16, 30), (24, 159))
    assert result["first"] == first
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == len(range(first + 4 * ((24 - first + 3) // 4 if first < 24 else 0),
                                               159, 4))


@pytest.mark.parametrize("order", [range(16, 30), range(29, 15, -1)])
def test_decimated_stream_counts_errors_in_the_compared_bits(order):
    decisions = SLICED[25::4].copy()
    for bit in (21, 45, 97, 161):
        decisions[(bit - 25) // 4] ^= 1
    result = measure.place_decimated(decisions, SLICED, 4, order, (24, 159))
    assert result["first"] == 25
    assert result["bit_errors"] == 2
    assert result["errors"].tolist() == [45, 97]


def test_decimated_stream_with_a_third_wrong_is_refused():
    decisions = SLICED[25::4].copy()
    decisions[::3] ^= 1
    with pytest.raises(measure.AlignmentError):
        measure.place_decimated(decisions, SLICED, 4, range(16, 30), (24, 159))


@pytest.mark.parametrize("decisions, step, firsts", [
    (SLICED[25::4] * 2, 4, range(16, 30)),
    (SLICED[25::4], 0, range(16, 30)),
    (SLICED[25::4], 4, []),
    (SLICED[25:40:4], 4, range(16, 30)),
    (SLICED[25::4], 4, range(400, 410)),
])
def test_decimated_stream_refuses_garbled_input(decisions, step, firsts):
    with pytest.raises(measure.MeasureError):
        measure.place_decimated(decisions, SLICED, step, firsts, (24, 159))


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

BITS   = prbs7(200, seed=21)
WINDOW = (24, 151)
START  = 100 * PS
REF    = 0.35


def lane(ones=0.120, zeros=-0.080, ramp=20 * PS, shifts=None, low_one=None, high_zero=None):
    """Amp output v and ref for BITS, with ref - v at ones or zeros, and one bit moved if asked."""
    levels = np.where(BITS == 1, ones, zeros).astype(float)
    if low_one is not None:
        levels[low_one[0]] = low_one[1]
    if high_zero is not None:
        levels[high_zero[0]] = high_zero[1]
    time, decision = nrz(levels, START, ramp, shifts)
    return time, REF - decision, np.full(time.size, REF)


def test_eye_of_clean_levels():
    time, v, ref = lane()
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert result["best_phase_ui"] == pytest.approx(0.5, abs=0.02)
    assert result["bit_shift"] == 0
    assert result["phase_step_ps"] <= 1.0


@pytest.mark.parametrize("low_one, high_zero, ones_low, zeros_high", [
    ((61, 0.095), None,         95, -80),
    (None,        (62, -0.055), 120, -55),
    ((61, 0.095), (62, -0.062), 95, -62),
])
def test_eye_height_takes_the_worse_bit_on_either_rail(low_one, high_zero, ones_low, zeros_high):
    assert BITS[61] == 1 and BITS[62] == 0
    time, v, ref = lane(low_one=low_one, high_zero=high_zero)
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["ones_low_mv"] == pytest.approx(ones_low, abs=0.5)
    assert result["zeros_high_mv"] == pytest.approx(zeros_high, abs=0.5)
    assert result["eye_height_mv"] == pytest.approx(ones_low - zeros_high, abs=0.5)


def test_eye_ignores_bits_outside_the_window():
    assert BITS[10] == 1
    time, v, ref = lane(low_one=(10, -0.2))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)


def early_edges(sign):
    """One falling edge moved by 6 ps and one rising edge by 10 ps, early (-1) or late (+1)."""
    fall = boundaries(BITS, *WINDOW, 1, 0)[3]
    rise = boundaries(BITS, *WINDOW, 0, 1)[5]
    return {fall: sign * 6 * PS, rise: sign * 10 * PS}


def test_eye_width_closed_by_early_edges():
    # the eye closes where the earliest falling and rising ramps meet, (6 + 10) / 2 ps early
    time, v, ref = lane(shifts=early_edges(-1))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx((62.5 - 8) / 62.5, abs=0.002)
    assert result["left_ui"] == pytest.approx(0.0, abs=0.002)
    assert result["right_ui"] == pytest.approx((62.5 - 8) / 62.5, abs=0.002)


def test_eye_width_closed_by_late_edges():
    time, v, ref = lane(shifts=early_edges(+1))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["eye_width_ui"] == pytest.approx((62.5 - 8) / 62.5, abs=0.002)
    assert result["left_ui"] == pytest.approx(8 / 62.5, abs=0.002)
    assert result["right_ui"] == pytest.approx(1.0, abs=0.002)


def test_eye_width_from_unequal_levels_and_slow_edges():
    # with ramps of 40 ps the one-to-zero and zero-to-one ramps still cross mid-ramp
    time, v, ref = lane(ones=0.15, zeros=-0.05, ramp=40 * PS, shifts=early_edges(-1))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx((62.5 - 8) / 62.5, abs=0.002)


def test_eye_refines_a_late_guess_across_the_wrap():
    time, v, ref = lane(shifts=early_edges(-1))
    result = measure.eye(time, v, ref, BITS, UI, START + 0.48 * UI, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx((62.5 - 8) / 62.5, abs=0.002)
    assert result["bit_shift"] == -1
    assert result["best_phase_ui"] == pytest.approx(0.94, abs=0.02)
    assert result["left_ui"] == pytest.approx(0.52, abs=0.002)


def test_eye_refines_a_guess_one_bit_early():
    time, v, ref = lane()
    result = measure.eye(time, v, ref, BITS, UI, START - 0.7 * UI, WINDOW)
    assert result["eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert result["bit_shift"] == 1
    assert result["best_phase_ui"] == pytest.approx(0.2, abs=0.02)


def test_eye_with_ref_and_v_swapped_is_closed():
    time, v, ref = lane()
    result = measure.eye(time, ref, v, BITS, UI, START, WINDOW)
    assert result["eye_height_mv"] < 0
    assert result["eye_width_ui"] == 0


def test_eye_with_a_wrong_bit_is_closed():
    assert BITS[71] == 0
    time, v, ref = lane(high_zero=(71, 0.130))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    # the zero sits 10 mV above the ones mid-bit and a little less on its steeper falling edge
    assert -10.5 < result["eye_height_mv"] < -4.5
    assert result["eye_width_ui"] == 0


def test_eye_traces_are_folded_on_the_window():
    time, v, ref = lane()
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    assert result["traces_mv"].shape == (127, result["trace_ui"].size)
    assert result["trace_bits"].tolist() == BITS[24:151].tolist()
    centre = np.argmin(np.abs(result["trace_ui"] - 0.5))
    assert result["traces_mv"][:, centre] == pytest.approx(
        np.where(BITS[24:151] == 1, 120.0, -80.0), abs=0.5)


@pytest.mark.parametrize("change", [
    "window outside", "window of ones", "bit not binary", "no margin", "short ref", "ui zero",
])
def test_eye_refuses_garbled_input(change):
    time, v, ref = lane()
    bits, window, ui, first = BITS.copy(), WINDOW, UI, START
    if change == "window outside":
        window = (150, 201)
    elif change == "window of ones":
        window = (11, 14)
        assert BITS[11] == BITS[12] == BITS[13] == 1
    elif change == "bit not binary":
        bits = bits * 2
    elif change == "no margin":
        window = (0, 100)
    elif change == "short ref":
        ref = ref[:-1]
    else:
        ui = 0.0
    with pytest.raises(measure.MeasureError):
        measure.eye(time, v, ref, bits, ui, first, window)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def test_energy_of_constant_power():
    # 7.7 mW per lane and 8 mW shared over 16 lanes for 127 bits of 62.5 ps
    time = np.linspace(0, 12e-9, 97)
    lane_power = np.full(time.size, 7.7e-3)
    clock_power = np.full(time.size, 8e-3)
    start, stop = 1.5e-9, 1.5e-9 + 127 * UI
    energy = measure.energy_pj_per_bit(time, lane_power, clock_power, start, stop, 127)
    assert energy == pytest.approx(0.48125 + 0.03125, rel=1e-9)

    swapped = measure.energy_pj_per_bit(time, clock_power, lane_power, start, stop, 127)
    assert swapped == pytest.approx((8e-3 + 7.7e-3 / 16) * UI * 1e12, rel=1e-9)


def test_energy_of_a_ramp_between_samples():
    time = np.arange(0, 10.01e-9, 0.3e-9)
    lane_power = 5e-3 + 0.5e-3 * time / 1e-9
    clock_power = np.zeros(time.size)
    energy = measure.energy_pj_per_bit(time, lane_power, clock_power, 2e-9, 8e-9, 96)
    assert energy == pytest.approx(45.0 / 96, rel=1e-9)


def test_energy_shares_the_clock_lane_over_the_lanes():
    time = np.linspace(0, 4e-9, 9)
    lane_power = np.zeros(time.size)
    clock_power = np.full(time.size, 2e-3)
    assert measure.energy_pj_per_bit(time, lane_power, clock_power, 0, 4e-9, 64, lanes=4) == \
        pytest.approx(2e-3 * 4e-9 / 4 / 64 * 1e12)


def test_mean_power_over_a_window_between_samples():
    time = np.arange(0, 10.01e-9, 0.3e-9)
    power = 5e-3 + 0.5e-3 * time / 1e-9
    assert measure.mean_power(time, power, 2e-9, 8e-9) == pytest.approx(7.5e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, power, 8e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, power[:-1], 2e-9, 8e-9)


@pytest.mark.parametrize("start, stop, bits, lane_sign, clock_sign", [
    (-1e-9, 2e-9, 16, 1, 1),
    (1e-9, 5e-9, 16, 1, 1),
    (2e-9, 1e-9, 16, 1, 1),
    (1e-9, 2e-9, 0, 1, 1),
    (1e-9, 2e-9, -16, 1, 1),
    (1e-9, 2e-9, 16, -1, 1),
    (1e-9, 2e-9, 16, 1, -1),
])
def test_energy_refuses_garbled_input(start, stop, bits, lane_sign, clock_sign):
    time = np.linspace(0, 4e-9, 9)
    lane_power = np.full(time.size, lane_sign * 5e-3)
    clock_power = np.full(time.size, clock_sign * 5e-3)
    with pytest.raises(measure.MeasureError):
        measure.energy_pj_per_bit(time, lane_power, clock_power, start, stop, bits)


# ---------------------------------------------------------------------------
# Clock edge spread
# ---------------------------------------------------------------------------

PERIOD = 250 * PS


def test_edge_spread_of_a_clean_clock():
    time, value = clock(PERIOD, 20, 20 * PS)
    assert measure.edge_spread_ps(time, value, 0.35, PERIOD, 0.0) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("moves, spread", [
    ({7: 3 * PS}, 3),
    ({7: -3 * PS}, 3),
    ({4: -2 * PS, 12: 5 * PS}, 7),
    ({4: 5 * PS, 12: -2 * PS}, 7),
    ({0: 4 * PS}, 4),
    ({19: -4 * PS}, 4),
])
def test_edge_spread_of_moved_edges(moves, spread):
    time, value = clock(PERIOD, 20, 20 * PS, moves=moves)
    assert measure.edge_spread_ps(time, value, 0.35, PERIOD, 0.0) == pytest.approx(spread, abs=1e-6)


def test_edge_spread_skips_edges_before_start():
    time, value = clock(PERIOD, 20, 20 * PS, moves={1: 20 * PS, 9: 2 * PS})
    spread = measure.edge_spread_ps(time, value, 0.35, PERIOD, 3 * PERIOD)
    assert spread == pytest.approx(2, abs=1e-6)


def test_edge_spread_ignores_falling_edges():
    time, value = clock(PERIOD, 20, 20 * PS, fall_moves={6: 30 * PS, 11: -20 * PS})
    assert measure.edge_spread_ps(time, value, 0.35, PERIOD, 0.0) == pytest.approx(0, abs=1e-6)


def test_edge_spread_counts_a_period_error():
    # a 252 ps clock drifts 2 ps an edge against the 250 ps grid, 19 x 2 ps over 20 edges
    time, value = clock(252 * PS, 20, 20 * PS)
    assert measure.edge_spread_ps(time, value, 0.35, PERIOD, 0.0) == pytest.approx(38, abs=1e-6)


@pytest.mark.parametrize("change", ["missing edge", "one edge", "period", "glitch"])
def test_edge_spread_refuses_garbled_input(change):
    time, value = clock(PERIOD, 20, 20 * PS)
    start, period = 0.0, PERIOD
    if change == "missing edge":
        value = np.where((time > 5 * PERIOD) & (time < 6 * PERIOD), 0.0, value)
    elif change == "one edge":
        start = 19 * PERIOD
    elif change == "period":
        period = 0.0
    else:
        index = np.searchsorted(time, 5 * PERIOD + 200 * PS)
        time = np.insert(time, index, [5 * PERIOD + 199 * PS, 5 * PERIOD + 200 * PS,
                                       5 * PERIOD + 201 * PS])
        value = np.insert(value, index, [0.0, 0.7, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.edge_spread_ps(time, value, 0.35, period, start)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def test_plot_eye_writes_a_small_png(tmp_path):
    import matplotlib.image

    time, v, ref = lane(shifts=early_edges(-1))
    result = measure.eye(time, v, ref, BITS, UI, START, WINDOW)
    path = tmp_path / "eye.png"
    plots.plot_eye(result, path, "lane eye, synthetic")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


def test_plot_bits_marks_errors(tmp_path):
    sent = prbs7(64)
    received = sent.copy()
    received[[5, 40]] ^= 1
    path = tmp_path / "bits.png"
    plots.plot_bits(sent, received, path, "bits")
    assert path.stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.plot_bits(sent, received[:-1], path, "bits")
