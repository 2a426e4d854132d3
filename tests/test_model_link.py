# ---------------------------------------------------------------------------
# test_model_link.py  16-lane model stepped on the core clock
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from laceye.model import link, nominal
from laceye.prbs import prbs31

QUIET = {"noise.slicer_mv_rms": 0.0, "noise.jitter_ps_rms": 0.0, "dll.edge_spread_ps": 0.0}
LATENCY = 3
MONITOR_LATENCY = 4
EYE_CODE = 44


def _quiet(lanes=3, **changes):
    return link.Link(nominal.parameters(**QUIET, **changes), lanes=lanes, seed=1, mismatch=False)


def _words(bits):
    bits = np.asarray(bits, dtype=np.uint64).reshape(-1, 32)
    return (bits << np.arange(32, dtype=np.uint64)).sum(axis=1).astype(np.uint32)


def _bits(words):
    words = np.asarray(words, dtype=np.uint64)
    return ((words[..., None] >> np.arange(32, dtype=np.uint64)) & 1).astype(np.uint8)


def _run(model, tx, codes=None):
    """Step through tx (cycles x lanes); returns rx bits (lanes x bits), m0, m1 (cycles x lanes)."""
    for lane, lane_codes in (codes or {}).items():
        model.set_codes(lane, lane_codes)
    rx, m0, m1 = [], [], []
    for word in tx:
        r, a, b = model.step(word)
        rx.append(r)
        m0.append(a)
        m1.append(b)
    return _bits(np.array(rx).T).reshape(len(tx[0]), -1), np.array(m0), np.array(m1)


def _prbs_words(lanes, cycles):
    return np.array([_words(prbs31(32 * cycles, seed=0x1234 + 7919 * lane)) for lane in range(lanes)]).T


def _offset(received, sent, first=200, last=1200):
    """Bit delay of received against sent, and its errors over a window."""
    errors = {shift: int(np.sum(received[first:last] != sent[first - shift:last - shift]))
              for shift in range(0, 190)}
    shift = min(errors, key=errors.get)
    return shift, errors[shift]


# ---------------------------------------------------------------------------
# Data path
# ---------------------------------------------------------------------------

def test_received_stream_is_the_sent_stream_delayed():
    model = _quiet()
    tx = _prbs_words(3, 45)
    rx, _, _ = _run(model, tx, {lane: {"oe": 1, "deskew": EYE_CODE} for lane in range(3)})
    sent = _bits(tx.T).reshape(3, -1)
    delays = [_offset(rx[lane], sent[lane]) for lane in range(3)]
    assert all(errors == 0 for _, errors in delays)
    assert len({shift for shift, _ in delays}) == 1
    assert 32 * LATENCY <= delays[0][0] < 32 * (LATENCY + 1)


def test_one_ui_later_sampling_moves_the_stream_one_bit_earlier():
    # deskew table with exactly one UI between codes 4 and 44
    delays = (40.0 + 62.5 / 40 * np.arange(64)).tolist()
    tx = _prbs_words(3, 45)
    shifts = []
    for code in (4, 44):
        model = _quiet(**{"deskew.delay_ps": delays})
        rx, _, _ = _run(model, tx, {lane: {"oe": 1, "deskew": code} for lane in range(3)})
        shift, errors = _offset(rx[1], _bits(tx[:, 1]).ravel())
        assert errors == 0
        shifts.append(shift)
    assert shifts[0] - shifts[1] == 1


@pytest.mark.parametrize("skew_ui", [3, 40])
def test_channel_skew_delays_the_lane_by_whole_bits(skew_ui):
    overrides = [None, {"skew_ps": skew_ui * nominal.UI_PS}, None]
    model = link.Link(nominal.parameters(**QUIET), lanes=3, seed=1, mismatch=False, overrides=overrides)
    tx = _prbs_words(3, 45)
    tx[:, 1] = tx[:, 0]
    rx, _, _ = _run(model, tx, {lane: {"oe": 1, "deskew": EYE_CODE} for lane in range(3)})
    sent = _bits(tx[:, 0]).ravel()
    plain, plain_errors = _offset(rx[0], sent)
    skewed, skewed_errors = _offset(rx[1], sent)
    assert plain_errors == 0 and skewed_errors == 0
    assert skewed - plain == skew_ui


def test_idle_line_follows_the_trim_and_ref():
    model = _quiet(lanes=2)
    tx = np.full((6, 2), 0xFFFFFFFF, dtype=np.uint32)
    rx, _, _ = _run(model, tx, {0: {"trim": [1, 1, 65, 65]}, 1: {"trim": [65, 65, 1, 1]}})
    # (ref - amp) = 0 on the idle line: trim -1 decides 1, trim +1 decides 0
    assert np.all(rx[0, -32:].reshape(8, 4) == [1, 1, 0, 0])
    assert np.all(rx[1, -32:].reshape(8, 4) == [0, 0, 1, 1])


def test_trim_takes_effect_after_the_decision_latency():
    model = _quiet(lanes=1)
    idle = np.zeros((1,), dtype=np.uint32)
    model.set_codes(0, {"trim": [1, 1, 1, 1]})
    words = [model.step(idle)[0][0] for _ in range(8)]
    model.set_codes(0, {"trim": [65, 65, 65, 65]})
    written = model.cycle
    for _ in range(8):
        words.append(model.step(idle)[0][0])
    first_zero = words.index(0, LATENCY)
    assert all(word == 0xFFFFFFFF for word in words[LATENCY:first_zero])
    assert first_zero == written + LATENCY


def test_reference_settles_after_an_rtrim_write():
    # offset 20 mV, rtrim +5 (35 mV): the decision turns 1 once 35 (1 - exp(-2 n / 10)) > 20
    overrides = [{"slicer_offset_mv": [20.0] * 4}]
    model = link.Link(nominal.parameters(**QUIET), lanes=1, seed=1, mismatch=False, overrides=overrides)
    idle = np.zeros((1,), dtype=np.uint32)
    for _ in range(6):
        assert model.step(idle)[0][0] == 0
    model.set_codes(0, {"rtrim": 32 + 5})
    written = model.cycle
    words = [model.step(idle)[0][0] for _ in range(12)]
    settled = math.ceil(-nominal.REF_TAU_NS / 2.0 * math.log(1 - 20.0 / 35.0))
    assert words.index(0xFFFFFFFF) == LATENCY + settled - 1
    assert model.cycle - written == 12


def test_monitor_codes_take_effect_after_the_monitor_latency():
    model = _quiet(lanes=1)
    idle = np.zeros((1,), dtype=np.uint32)
    model.set_codes(0, {"mon_phase": 2, "dac": 70})
    decisions = [model.step(idle)[1][0] for _ in range(8)]
    assert decisions[MONITOR_LATENCY:] == [0] * 4
    model.set_codes(0, {"dac": 58})
    decisions = [model.step(idle)[1][0] for _ in range(8)]
    assert decisions == [0] * MONITOR_LATENCY + [1] * (8 - MONITOR_LATENCY)


def test_monitor_polarity_on_amp_and_pad():
    model = _quiet(lanes=1)
    ones = np.full((1,), 0xFFFFFFFF, dtype=np.uint32)
    model.set_codes(0, {"oe": 1, "mon_phase": 2, "mon_sel": 0, "dac": 64})
    on_amp = [model.step(ones)[1][0] for _ in range(10)]
    model.set_codes(0, {"mon_sel": 1})
    on_pad = [model.step(ones)[1][0] for _ in range(10)]
    # a high pad drives the inverting amp low: 0 on the amp, 1 on the pad
    assert on_amp[-4:] == [0] * 4
    assert on_pad[-4:] == [1] * 4


def test_monitor_reads_the_pad_level_against_the_dac():
    model = _quiet(lanes=1)
    ones = np.full((1,), 0xFFFFFFFF, dtype=np.uint32)
    model.set_codes(0, {"oe": 1, "mon_phase": 2, "mon_sel": 1})
    flips = []
    for code in range(100, 120):
        model.set_codes(0, {"dac": code})
        flips.append([model.step(ones)[1][0] for _ in range(6)][-1])
    # one_v = 0.525 V: 0.35 + 3.6 mV x (code - 64) passes it between codes 112 and 113
    assert flips.index(0) == 113 - 100


def test_unsafe_monitor_copy_is_random():
    # decision 97 ps after ph0, within 30 ps of the falling capture edge only
    model = _quiet(lanes=1)
    codes = {0: {"mon_phase": 0, "mon_deskew": 0, "dac": 40}}
    _, m0, m1 = _run(model, np.zeros((200, 1), dtype=np.uint32), codes)
    assert np.all(m0[10:] == 1)
    assert 0.3 < np.mean(m1[10:]) < 0.7


def test_neighbours_drive_the_crosstalk_history():
    model = _quiet(lanes=4)
    rng = np.random.default_rng(4)
    tx = rng.integers(0, 1 << 32, size=(3, 4), dtype=np.uint64).astype(np.uint32)
    _run(model, tx, {0: {"oe": 1}, 2: {"oe": 1}, 3: {"oe": 1}})
    bits = _bits(tx[-1]).astype(float) - 0.5
    neighbours = model.history[:, 1, -32:]
    assert np.array_equal(neighbours[0], np.zeros(32))
    assert np.array_equal(neighbours[1], bits[0] + bits[2])
    assert np.array_equal(neighbours[3], bits[2])
    assert np.any(model.response[1, model.segment_bits:, :32] != 0)


def test_runs_repeat_for_a_seed_and_differ_for_another():
    tx = _prbs_words(4, 20)
    results = []
    for seed in (5, 5, 6):
        model = link.Link(nominal.parameters(), lanes=4, seed=seed, mismatch=True)
        rx, _, _ = _run(model, tx, {lane: {"oe": 1, "deskew": 21, "mon_sel": 0} for lane in range(4)})
        results.append((rx, model.slicer_offset_mv.copy()))
    assert np.array_equal(results[0][0], results[1][0])
    assert np.array_equal(results[0][1], results[1][1])
    assert not np.array_equal(results[0][1], results[2][1])


def test_lane_offsets_do_not_depend_on_the_lane_count():
    small = link.Link(nominal.parameters(), lanes=3, seed=9)
    full = link.Link(nominal.parameters(), lanes=16, seed=9)
    assert np.array_equal(small.slicer_offset_mv, full.slicer_offset_mv[:3])
    assert np.array_equal(small.ref_offset_mv, full.ref_offset_mv[:3])


def test_overrides_replace_the_drawn_offsets():
    overrides = [{"slicer_offset_mv": [1, 2, 3, 4], "mon_offset_mv": -5, "ref_offset_mv": 6,
                  "amp_offset_mv": 7, "noise_mv": 0.5, "jitter_ps": 0.1}] + [None]
    model = link.Link(nominal.parameters(), lanes=2, seed=1, overrides=overrides)
    figures = model.lane_figures(0)
    assert figures["slicer_offset_mv"] == [1, 2, 3, 4]
    assert figures["mon_offset_mv"] == -5 and figures["amp_offset_mv"] == 7
    assert figures["ref_v"] == pytest.approx(nominal.MID_V + 0.006)
    assert figures["noise_mv"] == 0.5 and figures["jitter_ps"] == 0.1
    assert model.lane_figures(1)["slicer_offset_mv"] != [1, 2, 3, 4]


@pytest.mark.parametrize("codes", [{"trim": [0, 0, 0]}, {"trim": [0, 0, 0, 128]}, {"rtrim": 64},
                                   {"deskew": -1}, {"mon_phase": 8}, {"dac": 128}, {"oe": 2},
                                   {"mon_sel": 2}, {"gain": 1}])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        _quiet(lanes=1).set_codes(0, codes)


def test_bad_overrides_and_words_fail():
    with pytest.raises(ValueError):
        link.Link(nominal.parameters(), lanes=2, overrides=[None])
    with pytest.raises(ValueError):
        link.Link(nominal.parameters(), lanes=1, overrides=[{"skew": 3}])
    with pytest.raises(ValueError):
        _quiet(lanes=2).step(np.zeros(3, dtype=np.uint32))


def test_link_loads_a_parameter_file(tmp_path):
    path = nominal.write(tmp_path / "nominal.json")
    model = link.Link(path, lanes=2)
    assert model.parameters.corner == "nominal"
    with pytest.raises(Exception, match="no parameter file"):
        link.Link(tmp_path / "absent.json")


def test_sixteen_lanes_run_a_thousand_cycles():
    model = link.Link(nominal.parameters(), lanes=16, seed=1)
    tx = _prbs_words(16, 1000)
    for lane in range(16):
        model.set_codes(lane, {"oe": 1, "deskew": EYE_CODE, "trim": [64] * 4})
    for word in tx:
        rx, m0, m1 = model.step(word)
    assert rx.dtype == np.uint32 and rx.shape == (16,)
    assert m0.dtype == np.uint8 and m1.shape == (16,)
    assert model.cycle == 1000


def test_trim_flips_where_the_drawn_offsets_put_them():
    lanes = 4
    p = nominal.parameters(**QUIET)
    model = link.Link(p, lanes=lanes, seed=1, mismatch=True)
    idle = np.zeros(lanes, dtype=np.uint32)
    decisions = []
    for signed in range(-63, 64):
        code = 64 + signed if signed >= 0 else -signed
        for lane in range(lanes):
            model.set_codes(lane, {"trim": [code] * 4, "trim_mon": code, "mon_phase": 0,
                                   "mon_deskew": 40})
        for _ in range(MONITOR_LATENCY + 1):
            rx, m0, m1 = model.step(idle)
        decisions.append((_bits(rx)[:, :4], m0))
    step = nominal.TRIM_STEP_MV
    expected_flips = []
    for lane in range(lanes):
        figures = model.lane_figures(lane)
        ref_minus_amp = 1e3 * (figures["ref_v"] - figures["idle_amp_v"])
        for k in range(4):
            flips = [signed for signed, (rx, _) in zip(range(-63, 64), decisions) if rx[lane, k] == 0]
            expected = (ref_minus_amp - figures["slicer_offset_mv"][k]) / step
            assert flips[0] == pytest.approx(expected, abs=1.0)
            expected_flips.append(expected)
        flips = [signed for signed, (_, m0) in zip(range(-63, 64), decisions) if m0[lane] == 0]
        expected = (1e3 * (figures["idle_amp_v"] - nominal.MID_V) - figures["mon_offset_mv"]) / step
        assert flips[0] == pytest.approx(expected, abs=1.0)
        expected_flips.append(expected)
    assert np.ptp(expected_flips) > 10


def test_clock_edge_spread_is_shared_and_jitter_is_not():
    tx = _prbs_words(2, 40)
    tx[:, 1] = tx[:, 0]
    codes = {lane: {"oe": 1, "deskew": 28} for lane in range(2)}
    received = {}
    for name, changes in (("spread", {"dll.edge_spread_ps": 20.0}), ("jitter", {"noise.jitter_ps_rms": 3.0})):
        settings = dict(QUIET, **changes)
        model = link.Link(nominal.parameters(**settings), lanes=2, seed=1, mismatch=False)
        rx, _, _ = _run(model, tx, codes)
        received[name] = rx[:, 200:]
    # deskew 28 samples near a crossing, so the timing terms flip decisions
    assert np.array_equal(received["spread"][0], received["spread"][1])
    assert not np.array_equal(received["jitter"][0], received["jitter"][1])
    quiet = _run(_quiet(lanes=2), tx, codes)[0][:, 200:]
    assert not np.array_equal(received["spread"][0], quiet[0])
