# ---------------------------------------------------------------------------
# test_slicer.py  measurements of the slicer bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_slicer", ROOT / "benches" / "slicer.py")
slicer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slicer)

CODES = slicer.CODES


# ---------------------------------------------------------------------------
# Results of a control run
# ---------------------------------------------------------------------------

LOG = """Circuit: rx_slicer offset and trim
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
RESULT raw -10.25
RESULT code 4
RESULT residual 0.375
"""


def test_read_results_takes_the_tags_asked_for():
    assert slicer.read_results(LOG, ("raw", "code", "residual")) == \
        {"raw": -10.25, "code": 4.0, "residual": 0.375}
    assert slicer.read_results(LOG, ("residual",)) == {"residual": 0.375}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("RESULT code 4\n", ""),               "no result code"),
    (LOG.replace("code 4", "code $&code"),             "not a number"),
    (LOG.replace("residual 0.375", "residual nan"),    "residual is nan"),
    (LOG.replace("RESULT raw", "  RESULT raw"),        "no result raw"),
    (LOG + "FAIL no decision\n",                       "FAIL no decision"),
    ("",                                               "no result raw"),
])
def test_read_results_refuse_a_failed_or_garbled_run(log, message):
    with pytest.raises(SimulationError, match=message):
        slicer.read_results(log, ("raw", "code", "residual"))


# ---------------------------------------------------------------------------
# Bisection and mismatch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("result, edge", [
    (15.875, True), (-15.875, True), (15.625, True),
    (15.375, False), (-15.375, False), (2.875, False),
])
def test_result_at_the_bracket_edge(result, edge):
    # 7 steps over +-16 mV end on odd multiples of 0.125 mV, 15.875 mV when every decision agrees
    assert slicer.at_bracket_edge(result, 0.016, 7) is edge


def test_bracket_edge_scales_with_span_and_steps():
    assert slicer.at_bracket_edge(127.75, 0.128, 9)
    assert not slicer.at_bracket_edge(126.75, 0.128, 9)
    assert not slicer.at_bracket_edge(254.0, slicer.MONITOR_SPAN, slicer.MONITOR_STEPS)
    assert slicer.at_bracket_edge(255.5, slicer.MONITOR_SPAN, slicer.MONITOR_STEPS)


def test_outside_bracket_on_an_uneven_bracket():
    # -4 to +12 mV in 4 steps: midpoints 1 mV apart from -3.5 to 11.5 mV
    assert slicer.outside_bracket(-3.5, -0.004, 0.012, 4)
    assert slicer.outside_bracket(11.5, -0.004, 0.012, 4)
    assert not slicer.outside_bracket(-1.5, -0.004, 0.012, 4)
    assert not slicer.outside_bracket(9.5, -0.004, 0.012, 4)


def test_lane_draw_follows_the_seed_in_a_fixed_order():
    first = slicer.lane_draw(7)
    assert list(first) == ["amp", "ref", "slicers", "monitor"]
    assert list(first["ref"]) == ["pd", "pu"]
    assert len(first["slicers"]) == 4 and list(first["slicers"][0]) == ["m1", "m2", "m3", "m4", "m5", "m6"]
    assert slicer.lane_draw(7) == first
    assert slicer.lane_draw(8)["amp"] != first["amp"]
    assert first["slicers"][0] != first["slicers"][1]


def test_lane_draw_sigma_scales_with_fins():
    draws = [slicer.lane_draw(seed) for seed in range(2000)]
    for part, name, fins in (("amp", "pd", 15), ("ref", "pu", 12), ("monitor", "m12", 10)):
        values = np.array([draw[part][name] for draw in draws])
        assert np.std(values) == pytest.approx(18e-3 * np.sqrt(2 / fins), rel=0.06)
    values = np.array([draw["slicers"][3]["m3"] for draw in draws])
    assert np.std(values) == pytest.approx(18e-3 * np.sqrt(2 / 4), rel=0.06)


def test_probe_copies_shift_one_device_each():
    copies = slicer.probe_copies()
    assert copies[0] == ({}, {})
    assert copies[1:] == [({"pd": slicer.PROBE}, {}), ({"pu": slicer.PROBE}, {}),
                          ({}, {"pd": slicer.PROBE}), ({}, {"pu": slicer.PROBE})]


# ---------------------------------------------------------------------------
# Codes and the reference midpoint
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, inside", [(-63, False), (-62, True), (0, True), (63, True), (64, False)])
def test_in_range_of_a_flip_search(code, inside):
    assert slicer.in_range(code, 63) is inside


def test_in_range_refuses_a_fraction():
    with pytest.raises(ValueError):
        slicer.in_range(2.5, 63)


@pytest.mark.parametrize("flips, middle", [
    ([-6, 2, 3, 14], 4),
    ([14, 3, 2, -6], 4),
    ([-3, -3, -3, -3], -3),
    ([-31, 5, 9, 7], 7),
    ([32, -10, -4, -8], -7),
    ([-31, 32, -31, 32], 0),
])
def test_reference_midpoint_between_the_lowest_and_highest_flip(flips, middle):
    # the median (2.5 in the first case) would not do; flips outside the range do not count
    assert slicer.reference_midpoint(flips) == middle


def test_reference_midpoint_refuses_no_flips():
    with pytest.raises(ValueError):
        slicer.reference_midpoint([])


def test_reference_levels_are_sign_and_magnitude():
    assert slicer.reference_levels(13, 0.7) == pytest.approx([0.7, 0, 0.7, 0.7, 0, 0.7])
    assert slicer.reference_levels(-13, 0.7) == pytest.approx([0.7, 0, 0.7, 0.7, 0, 0])
    assert slicer.reference_levels(-31, 0.7) == pytest.approx([0.7] * 5 + [0])
    assert slicer.reference_levels(0, 0.7) == pytest.approx([0] * 6)
    for code in (32, -32, 1.5):
        with pytest.raises(ValueError):
            slicer.reference_levels(code, 0.7)


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

def front_end_log(codes, copies, skip=None):
    lines = ["Circuit: rx_amp and rx_refgen on the idle line"]
    for code in codes:
        lines.append(f"CODE {code}")
        lines.append("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000")
        for index in range(copies):
            amp = 0.34 + 0.001 * index
            ref = amp + 0.005 * code
            if (code, index) == skip:
                continue
            lines.append(f"v(amp{index}) = {amp:.6e}")
            lines.append(f"v(ref{index}) = {ref:.6e}")
    return "\n".join(lines) + "\n"


def test_parse_front_end_of_one_operating_point():
    amp, ref = slicer.parse_front_end(front_end_log([0], 3), 3, [0])
    assert amp.shape == ref.shape == (1, 3)
    assert amp[0] == pytest.approx([0.340, 0.341, 0.342])
    assert ref[0] == pytest.approx([0.340, 0.341, 0.342])


def test_parse_front_end_of_a_sweep():
    codes = list(range(-31, 32))
    amp, ref = slicer.parse_front_end(front_end_log(codes, 2), 2, codes)
    assert ref.shape == (63, 2)
    assert ref[0, 1] == pytest.approx(0.341 - 0.155)
    assert ref[62, 0] == pytest.approx(0.340 + 0.155)
    assert ref[31] == pytest.approx(amp[31])


@pytest.mark.parametrize("log, message", [
    (front_end_log([0], 3, skip=(0, 1)),                            "lacks a value"),
    (front_end_log([0], 3).replace("v(ref2) = ", "v(ref2) = x"),   "ref2 is"),
    (front_end_log([0], 3).replace("CODE 0", "CODE 5"),            "not asked for"),
    (front_end_log([0], 4),                                         "copy 3 of 3"),
    ("",                                                            "lacks a value"),
])
def test_parse_front_end_refuses_a_garbled_log(log, message):
    with pytest.raises(SimulationError, match=message):
        slicer.parse_front_end(log, 3, [0])


def linear_sweep(step=0.005, start=0.34):
    return start + step * np.arange(-31, 32)


def test_reference_figures_of_a_linear_trim():
    found = slicer.reference_figures(linear_sweep())
    assert found == pytest.approx({"range_mv": 155.0, "step_mv": 5.0, "reversals": 0})


@pytest.mark.parametrize("low_end, high_end, reach", [(-0.170, 0.150, 150.0), (-0.150, 0.170, 150.0)])
def test_reference_range_takes_the_shorter_side(low_end, high_end, reach):
    sweep = linear_sweep()
    sweep[0], sweep[-1] = 0.34 + low_end, 0.34 + high_end
    assert slicer.reference_figures(sweep)["range_mv"] == pytest.approx(reach)


@pytest.mark.parametrize("code, change, step", [(10, 0.004, 9.0), (50, -0.004, 9.0), (40, 0.0125, 17.5)])
def test_reference_step_takes_the_largest_magnitude(code, change, step):
    sweep = linear_sweep()
    sweep[code] += change
    found = slicer.reference_figures(sweep)
    assert found["step_mv"] == pytest.approx(step)
    assert found["reversals"] == (1 if change > 0.005 else 0)


@pytest.mark.parametrize("sweep", [linear_sweep()[:-1], np.where(np.arange(63) == 3, np.nan, 0.3)])
def test_reference_figures_refuse_garbled_input(sweep):
    with pytest.raises(ValueError):
        slicer.reference_figures(sweep)


def test_reference_tables_move_the_nominal_sweep():
    tables = slicer.reference_tables(linear_sweep(), np.array([0.35, 0.32]), 0.34)
    assert tables.shape == (2, 63)
    assert tables[0, 31] == pytest.approx(0.35)
    assert tables[1, 31] == pytest.approx(0.32)
    assert tables[1, 62] - tables[1, 31] == pytest.approx(0.155)


@pytest.mark.parametrize("nominal, shifted", [
    (linear_sweep()[:40], np.array([0.35])),
    (linear_sweep(), np.array([np.nan])),
])
def test_reference_tables_refuse_garbled_input(nominal, shifted):
    with pytest.raises(ValueError):
        slicer.reference_tables(nominal, shifted, 0.34)


def test_linear_sigma_of_known_sensitivities():
    # one 2-fin device at 2 mV/mV is 36 mV, two 8-fin devices at 1 mV/mV are 9 mV each
    assert slicer.linear_sigma([2.0], [2]) == pytest.approx(36.0)
    assert slicer.linear_sigma([1.0, -1.0], [8, 8]) == pytest.approx(9.0 * np.sqrt(2))
    assert slicer.linear_sigma([2.0, 0.0], [2, 8]) == pytest.approx(36.0)


@pytest.mark.parametrize("sensitivity, fins", [([1.0], [2, 4]), ([], []), ([np.nan], [2]), ([1.0], [0])])
def test_linear_sigma_refuses_garbled_input(sensitivity, fins):
    with pytest.raises(ValueError):
        slicer.linear_sigma(sensitivity, fins)


@pytest.mark.parametrize("systematic", [44.0, -44.0])
def test_cover_sigma_takes_the_systematic_offset_either_way(systematic):
    assert slicer.cover_sigma(142.0, systematic, 24.5) == pytest.approx(4.0)


@pytest.mark.parametrize("figures", [(100.0, 0.0, 0.0), (100.0, 0.0, -3.0), (np.nan, 0.0, 3.0), (100.0, np.inf, 3.0)])
def test_cover_sigma_refuses_garbled_input(figures):
    with pytest.raises(ValueError):
        slicer.cover_sigma(*figures)


def test_front_end_figures_from_probed_copies():
    probe = slicer.PROBE
    # amplifier pull-down moves amp by -2 mV/mV, pull-up by +2; the replica moves ref the same way
    amp = np.array([0.34, 0.34 - 2 * probe, 0.34 + 2 * probe, 0.34, 0.34])
    difference = np.array([-0.001, 2 * probe - 0.001, -2 * probe - 0.001,
                           -2 * probe - 0.001, 2 * probe - 0.001])
    found = slicer.front_end_figures(amp, difference, linear_sweep())
    sigma = 18.0 * np.sqrt(2 / np.array([15, 20, 9, 12]))
    assert found["offset_sigma_mv"] == pytest.approx(2 * np.sqrt(np.sum(sigma ** 2)))
    assert found["amp_sigma_mv"] == pytest.approx(2 * np.sqrt(np.sum(sigma[:2] ** 2)))
    assert found["systematic_mv"] == pytest.approx(-1.0)
    assert found["range_mv"] == pytest.approx(155.0)


def test_front_end_figures_refuse_missing_copies():
    with pytest.raises(ValueError):
        slicer.front_end_figures(np.zeros(4), np.zeros(4), linear_sweep())


# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("raw, residual, worst_raw, worst_trimmed", [
    ([3.0, -41.75, 12.0], [2.875, -1.0, 0.5], 41.75, 2.875),
    ([41.75, -3.0, 12.0], [1.0, 0.5, -2.875], 41.75, 2.875),
    ([-3.0, 12.0, 9.0], [0.125, -0.125, 0.0], 12.0, 0.125),
])
def test_offset_figures_take_the_largest_magnitude(raw, residual, worst_raw, worst_trimmed):
    found = slicer.offset_figures(raw, residual)
    assert found["offset_raw_mv"] == pytest.approx(worst_raw)
    assert found["offset_trimmed_mv"] == pytest.approx(worst_trimmed)


def test_offset_sigma_over_the_seeds():
    found = slicer.offset_figures([1.0, -1.0, 3.0, -3.0], [0, 0, 0, 0])
    assert found["raw_sigma_mv"] == pytest.approx(np.sqrt(20 / 3))


@pytest.mark.parametrize("raw, residual", [
    ([1.0], [0.5]),
    ([1.0, 2.0], [0.5]),
    ([1.0, np.nan], [0.5, 0.5]),
    ([1.0, 2.0], [0.5, np.inf]),
])
def test_offset_figures_refuse_garbled_input(raw, residual):
    with pytest.raises(ValueError):
        slicer.offset_figures(raw, residual)


# ---------------------------------------------------------------------------
# Trim table
# ---------------------------------------------------------------------------

def linear(step=3.0, start=-0.25):
    return start + step * np.arange(CODES + 1)


def test_trim_table_of_a_linear_trim():
    table, found = slicer.trim_table(linear(), -0.25 - 190.0)
    assert table.size == 2 * CODES + 1
    assert table[[0, CODES - 1, CODES, CODES + 1, -1]] == pytest.approx([-189, -3, 0, 3, 189])
    assert found == pytest.approx({"trim_range_mv": 189, "trim_range_neg_mv": 190,
                                   "trim_step_mv": 3, "trim_reversals": 0})


def test_trim_range_takes_the_shorter_half():
    _, found = slicer.trim_table(linear(), -0.25 - 150.0)
    assert (found["trim_range_mv"], found["trim_range_neg_mv"]) == pytest.approx((150, 150))
    _, found = slicer.trim_table(linear(), -0.25 - 200.0)
    assert (found["trim_range_mv"], found["trim_range_neg_mv"]) == pytest.approx((189, 200))


@pytest.mark.parametrize("code, change, step", [(10, 4.5, 7.5), (40, -8.0, 5.0), (1, 3.375, 6.375)])
def test_trim_step_takes_the_largest_magnitude(code, change, step):
    positive = linear()
    positive[code:] += change
    _, found = slicer.trim_table(positive, -0.25 - 190.0)
    assert found["trim_step_mv"] == pytest.approx(step)


def test_trim_reversal_counted_in_both_halves():
    # the negative half mirrors the positive half, so one dip shows twice
    positive = linear()
    positive[20] = positive[18]
    table, found = slicer.trim_table(positive, -0.25 - 190.0)
    assert found["trim_reversals"] == 2
    assert found["trim_step_mv"] == pytest.approx(9)
    assert table[CODES - 20] == pytest.approx(-54)


@pytest.mark.parametrize("positive, negative_end", [
    (np.arange(CODES), -190.0),
    (np.arange(CODES + 2), -190.0),
    (np.where(np.arange(CODES + 1) == 5, np.nan, 1.0), -190.0),
    (np.arange(CODES + 1.0), np.nan),
])
def test_trim_table_refuses_garbled_input(positive, negative_end):
    with pytest.raises(ValueError):
        slicer.trim_table(positive, negative_end)


# ---------------------------------------------------------------------------
# Monitor trim in mon_dac
# ---------------------------------------------------------------------------

def test_the_monitor_has_no_trim_ports_and_the_data_slicer_keeps_them():
    monitor = slicer.testbench("h.sp", ["n.sp"], "mon_slicer", 0.7, {})
    data = slicer.testbench("h.sp", ["n.sp"], "rx_slicer", 0.7, {})
    assert "X1   inp inn clk q qb vdd 0 mon_slicer" in monitor
    assert "X1   inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd 0 rx_slicer" in data


def test_dac_code_puts_inn_at_the_level_of_the_trim_code():
    levels = 0.3 + 0.001 * np.arange(2 * slicer.CODES + 1)
    text = slicer.dac_code(levels)
    values = text.splitlines()[0].split()[3:]
    assert len(values) == 127 and values[0] == "(0.3000000)" and values[63] == "(0.3630000)"
    assert "let level = table[code + 63]\nalter vn dc = $&level" in text


def test_the_monitor_search_moves_the_dac_and_not_the_slicer():
    apply = slicer.dac_code(0.3 + 0.001 * np.arange(127))
    search = slicer.code_search("code", 0.7, apply)
    assert search.count("alter vn dc = $&level") == 2
    assert "alter vt" not in search
    assert "alter vt6" in slicer.code_search("code", 0.7)


def test_the_dac_trim_deck_holds_code_64_and_reports_every_trim_code():
    text = slicer.dac_trim_deck("h.sp", ["n.sp"], 0.7)
    assert "Vc6  code6 0 0.7" in text and "Vc5  code5 0 0\n" in text
    assert "trim0 trim1 trim2 trim3 trim4 trim5 trim6 level vdd 0 mon_dac" in text
    assert "let code = -63\nwhile code < 64" in text
    assert 'echo "RESULT level_$&index $&value"' in text


# ---------------------------------------------------------------------------
# Searches run in ngspice on decisions of a known threshold
# ---------------------------------------------------------------------------
# Each decision of the trim sequence is replaced by the comparison of the
# sources' own levels with a threshold (V) that may follow the trim code.

def test_a_composed_vector_keeps_its_negative_values(ngspice, monkeypatch, tmp_path):
    values = [-1.5, -2.5, 3.25, -0.125]
    body = lambda: slicer.composed("trial", values) + "\nlet count = length(trial)\necho \"RESULT count $&count\"\n" + \
        "".join(f"let item = trial[{k}]\necho \"RESULT item{k} $&item\"\n" for k in range(4))
    log = emulate(monkeypatch, tmp_path, body, "0")
    found = slicer.read_results(log, ("count", "item0", "item1", "item2", "item3"))
    assert found == {"count": 4, "item0": -1.5, "item1": -2.5, "item2": 3.25, "item3": -0.125}


def emulate(monkeypatch, tmp_path, build, threshold):
    """Results of a control body built by `build` with every decision set by
    vp - vn against `threshold`, a control expression."""
    import subprocess
    rule = f"let const.high = (@vp[dc] - @vn[dc]) gt ({threshold})\necho \"DECISION\"\n"
    monkeypatch.setattr(slicer, "decide", lambda vdd: rule)
    sources = "\n".join(f"Vt{k}  trim{k} 0 0" for k in range(7))
    deck = tmp_path / "emulated.sp"
    deck.write_text(f"searches on emulated decisions\nVp inp 0 0.35\nVn inn 0 0.35\n{sources}\n"
                    f"R1 inp inn 1k\n" + slicer.control(build()))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return result.stdout + result.stderr


def lowest_zero(threshold, low=-63, high=63):
    """Lowest code whose decision is 0 with vp = vn, the plain binary search's answer."""
    for code in range(low, high + 1):
        if not 0 > threshold(code):
            return code
    return high + 1


@pytest.mark.parametrize("offset", [0.0173, -0.0173, 0.0009, 0.2, -0.2])
@pytest.mark.parametrize("start", [-63, -9, -8, 0, 9, 63])
def test_the_gallop_finds_the_binary_search_code_from_any_start(ngspice, monkeypatch, tmp_path,
                                                                offset, start):
    log = emulate(monkeypatch, tmp_path,
                  lambda: f"let start = {start}\n" + slicer.gallop_search("flip", 0.7, slicer.set_code(0.7),
                                                                          "start"),
                  f"{offset} + 0.002 * code")
    expected = lowest_zero(lambda code: offset + 0.002 * code)
    assert slicer.read_results(log, ("flip",))["flip"] == expected
    assert expected in (-8, 9, 0, -63, 64)


def trim_body(start=0):
    # 2 mV a code below zero and 1.5 mV above, so a misread table shows
    codes = np.arange(-CODES, CODES + 1)
    shift = np.where(codes < 0, 2.0, 1.5) * codes
    return lambda: slicer.data_trim_body(0.35, 0.35, shift, start, 0.7)


@pytest.mark.parametrize("offset, code, residual", [
    (0.0173, -9, -0.7),
    (0.0167, -8, 0.7),
    (0.0153, -8, -0.7),
    (0.0147, -7, 0.7),
])
def test_the_trim_keeps_the_nearer_of_the_two_codes_about_the_flip(ngspice, monkeypatch, tmp_path,
                                                                    offset, code, residual):
    flip = lowest_zero(lambda code: offset + 0.002 * code)
    log = emulate(monkeypatch, tmp_path, trim_body(flip), f"{offset} + 0.002 * code")
    found = slicer.read_results(log, ("flip", "code", "residual", "upper", "lower"))
    assert found["flip"] == flip
    # two decisions about the flip, then each residual over 1.25 times the
    # 2 mV step and the margin, in cells of 0.75 mV
    assert found["code"] == code
    assert found["residual"] == pytest.approx(residual, abs=0.375)
    assert found["upper"] > 0 > found["lower"]
    assert found["upper"] - found["lower"] == pytest.approx(2.0, abs=0.75)
    assert log.count("DECISION") == 2 + 2 * 2


def test_a_trim_that_never_flips_keeps_its_end_code_and_a_wide_residual(ngspice, monkeypatch, tmp_path):
    log = emulate(monkeypatch, tmp_path, trim_body(), "-0.2 + 0.002 * code")
    found = slicer.read_results(log, ("flip", "code", "residual"))
    assert (found["flip"], found["code"]) == (64, 63)
    assert found["residual"] == pytest.approx(-200 + 126, abs=0.8)
    assert "RESULT upper" not in log


REFERENCE = 0.34 + 0.005 * np.arange(-slicer.REF_CODES, slicer.REF_CODES + 1)


def reference_body(predicted):
    return lambda: "alter vn dc = 0.35\n" + slicer.reference_flip(REFERENCE, 0.7, predicted)


@pytest.mark.parametrize("predicted", [0.0221, 0.0250, -0.1])
def test_the_reference_flip_follows_the_raw_offset(ngspice, monkeypatch, tmp_path, predicted):
    # flip at vp = 0.3623 V: 22.3 mV above ref at code 0, first reached at code 5
    log = emulate(monkeypatch, tmp_path, reference_body(predicted), "0.0123")
    found = slicer.read_results(log, ("raw", "flip"))
    assert found["flip"] == 5
    assert found["raw"] == pytest.approx(22.3, abs=0.4)
    assert log.count("DECISION") == (4 if predicted > 0 else 4 + slicer.WIDE_STEPS)


def test_a_level_inside_the_raw_cell_is_decided_by_simulation(ngspice, monkeypatch, tmp_path):
    # the flip sits 0.1 mV below the level of code 4, inside the final cell
    log = emulate(monkeypatch, tmp_path, reference_body(0.0199), "0.0099")
    assert slicer.read_results(log, ("flip",))["flip"] == 4
    log = emulate(monkeypatch, tmp_path, reference_body(0.0199), "0.0101")
    assert slicer.read_results(log, ("flip",))["flip"] == 5


@pytest.mark.parametrize("offset, flip", [(0.3, 32), (-0.3, -31)])
def test_a_reference_flip_outside_the_sweep_is_reported_at_its_end(ngspice, monkeypatch, tmp_path,
                                                                   offset, flip):
    log = emulate(monkeypatch, tmp_path, reference_body(0.0), str(offset))
    assert slicer.read_results(log, ("flip",))["flip"] == flip


MONITOR_LEVELS = 0.35 + 2.26e-3 * np.where(np.arange(-CODES, CODES + 1) > 0,
                                           np.arange(-CODES, CODES + 1) + 0.5,
                                           np.arange(-CODES, CODES + 1) - 0.5)


@pytest.mark.parametrize("offset, miss", [(0.0203, 0.0), (0.0203, -0.05), (-0.0317, 0.0), (-0.0317, 0.03)])
def test_the_monitor_trims_on_the_dac_levels(ngspice, monkeypatch, tmp_path, offset, miss):
    amp = 0.34
    predicted = MONITOR_LEVELS[CODES] + offset - amp + miss
    log = emulate(monkeypatch, tmp_path,
                  lambda: slicer.monitor_body(amp, MONITOR_LEVELS, predicted, 0.7), str(offset))
    found = slicer.read_results(log, ("raw", "flip", "code", "residual"))
    # 1 mV cells about the prediction and over the wide bracket alike
    assert found["raw"] == pytest.approx((MONITOR_LEVELS[CODES] + offset - amp) * 1e3, abs=0.501)
    # inn rises with the code, so the flip is the lowest code whose level reaches amp - offset
    flip = lowest_zero(lambda code: offset - (amp - MONITOR_LEVELS[code + CODES]))
    assert found["flip"] == flip
    residuals = {code: (MONITOR_LEVELS[code + CODES] + offset - amp) * 1e3 for code in (flip - 1, flip)}
    nearer = min(residuals, key=lambda code: abs(residuals[code]))
    assert found["code"] == nearer
    assert found["residual"] == pytest.approx(residuals[nearer], abs=0.5)
    # the raw offset gives the flip code exactly here, and each residual
    # bracket of one DAC step and the margin takes two or three cells
    raw = slicer.MONITOR_PREDICTED_STEPS + (slicer.MONITOR_STEPS if miss else 0)
    assert raw + 2 + 2 * 2 <= log.count("DECISION") <= raw + 2 + 2 * 3


def test_an_offset_search_starts_again_wide_when_its_bracket_misses(ngspice, monkeypatch, tmp_path):
    body = lambda: slicer.offset_search("found", "0.35", 0.001, 0.009, 4, 0.7,
                                        (-0.064, 0.064, 9))
    log = emulate(monkeypatch, tmp_path, lambda: "alter vn dc = 0.35\n" + body(), "0.0401")
    assert slicer.read_results(log, ("found",))["found"] == pytest.approx(40.1, abs=0.125)
    log = emulate(monkeypatch, tmp_path, lambda: "alter vn dc = 0.35\n" + body(), "0.0051")
    assert slicer.read_results(log, ("found",))["found"] == pytest.approx(5.1, abs=0.25)
    assert log.count("RESULT found") == 1


# ---------------------------------------------------------------------------
# Start codes, offset models and the string's operating points
# ---------------------------------------------------------------------------

def test_start_code_covers_the_move_less_the_raw_offset():
    shift = 1.5 * np.arange(-CODES, CODES + 1)
    assert slicer.start_code(shift, 10.0, 40.0) == 20
    assert slicer.start_code(shift, 40.0, 10.0) == -20
    assert slicer.start_code(shift, 0.0, 500.0) == CODES
    assert slicer.start_code(shift, 500.0, 0.0) == -CODES


@pytest.mark.parametrize("shift, raw, moved", [
    (np.arange(10.0), 0.0, 0.0),
    (np.where(np.arange(127) == 3, np.nan, 1.0), 0.0, 0.0),
    (np.arange(127.0), np.nan, 0.0),
])
def test_start_code_refuses_garbled_input(shift, raw, moved):
    with pytest.raises(ValueError):
        slicer.start_code(shift, raw, moved)


def test_predicted_threshold_is_linear_in_the_draws():
    model = {"threshold": 0.001, "slope": {"m1": -1.0, "m2": 1.0, "m3": -0.2}}
    assert slicer.predicted(model, {"m1": 0.01, "m2": -0.005, "m3": 0.02}) == \
        pytest.approx(0.001 - 0.01 - 0.005 - 0.004)
    assert slicer.predicted(model, {}) == pytest.approx(0.001)


@pytest.mark.parametrize("model, draw", [
    ({"threshold": 0.0, "slope": {"m1": 1.0}}, {"m2": 0.01}),
    ({"threshold": np.nan, "slope": {"m1": 1.0}}, {"m1": 0.01}),
    ({"threshold": 0.0, "slope": {"m1": 1.0}}, {"m1": np.inf}),
])
def test_predicted_threshold_refuses_an_unknown_device_or_a_broken_model(model, draw):
    with pytest.raises(ValueError):
        slicer.predicted(model, draw)


def string_log(codes, skip=None, value="3.5e-01"):
    lines = ["Circuit: mon_dac string at code 64 at a few monitor trims"]
    for code in codes:
        lines.append(f"TRIM {code}")
        for name in slicer.string_nodes():
            if (code, name) != skip:
                lines.append(f"v({name}) = {value}")
    return "\n".join(lines) + "\n"


def test_read_string_points_by_trim_code():
    solved = slicer.read_string_points(string_log([-63, 0]), [-63, 0])
    assert set(solved) == {-63, 0}
    assert solved[0]["xdac.mt6"] == pytest.approx(0.35)
    assert len(solved[-63]) == len(slicer.string_nodes())


@pytest.mark.parametrize("log, message", [
    (string_log([-63]), "trim 0 lacks level"),
    (string_log([-63, 0], skip=(0, "xdac.nb3")), "trim 0 lacks xdac.nb3"),
    (string_log([-63, 0, 0]), "solved twice"),
    (string_log([-63, 0], value="nan"), "is nan"),
    (string_log([-63, 0], value="x1"), "is 'x1'"),
])
def test_read_string_points_refuse_a_missing_or_garbled_log(log, message):
    with pytest.raises(SimulationError, match=message):
        slicer.read_string_points(log, [-63, 0])


SEGMENTS = {"bottom": 0.7213 * 2.0 ** np.arange(7), "top": 0.7213 * 2.0 ** np.arange(7)}


def test_the_string_deck_starts_one_trim_from_its_ideal_nodes():
    text = slicer.dac_string_deck("h.sp", ["n.sp"], 0.7, -5, SEGMENTS)
    assert text.count("\nop\n") == 1
    assert "let code = -5\n" in text and 'echo "TRIM -5"' in text
    assert "print v(level) v(xdac.t0)" in text and "set numdgt=10" in text
    assert ".options klu gminsteps=0 rshunt=1e10\n" in text and "noopiter" not in text
    assert ".nodeset v(xdac.s6_1)=" in text and ".nodeset v(xdac.mt6)=" in text


def test_case_files_take_the_kit_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        slicer.case_files(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="nokit"):
        slicer.case_files(tmp_path)
