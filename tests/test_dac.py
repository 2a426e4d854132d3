# ---------------------------------------------------------------------------
# test_dac.py  measurements of the dac bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye import dac
from laceye.dac import MeasureError
from laceye.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_dac", ROOT / "benches" / "dac.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STEP = 3.6e-3
LEVELS = 0.119 + STEP * np.arange(dac.CODES)
CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]


# ---------------------------------------------------------------------------
# Code lines and logs
# ---------------------------------------------------------------------------

def test_code_levels_are_least_significant_bit_first():
    assert dac.code_levels(64, 0.7) == [0, 0, 0, 0, 0, 0, 0.7]
    assert dac.code_levels(3, 1.0) == [1, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 128, 2.5])
def test_code_levels_refuse_a_code_out_of_range(code):
    with pytest.raises(MeasureError):
        dac.code_levels(code, 0.7)


def test_read_tagged_returns_the_keys_in_order():
    log = "LEVEL 1 0.2\nnoise\nLEVEL 0 0.1\n"
    assert list(dac.read_tagged(log, "LEVEL", [0, 1])) == [0.1, 0.2]


@pytest.mark.parametrize("log, message", [
    ("LEVEL 0 0.1\n",                "no LEVEL for 1"),
    ("LEVEL 0 0.1\nLEVEL 1 \n",      "no LEVEL for 1"),
    ("LEVEL 0 0.1\nLEVEL 1 $&value\n", "not a number"),
    ("LEVEL 0 0.1\nLEVEL 1 nan\n",   "LEVEL 1 is nan"),
    ("LEVEL 0 0.1\nLEVEL 0 0.2\nLEVEL 1 0.3\n", "given twice"),
    ("",                             "no LEVEL for 0"),
])
def test_read_tagged_refuses_a_missing_or_garbled_value(log, message):
    with pytest.raises(MeasureError, match=message):
        dac.read_tagged(log, "LEVEL", [0, 1])


SWEEP = " v-sweep  v(amp)\n 0.0 0.6\n 0.35 0.35\n 0.7 0.1\n"


def test_read_sweep_takes_the_named_column():
    drive, output = dac.read_sweep(SWEEP, "v(amp)")
    assert list(drive) == [0.0, 0.35, 0.7]
    assert list(output) == [0.6, 0.35, 0.1]


@pytest.mark.parametrize("text", [
    "", " v-sweep v(amp)\n 0 0.6\n", SWEEP.replace("v-sweep", "time"),
    SWEEP.replace("0.35 0.35", "0.35 x"), SWEEP.replace("0.35 0.35", "0.35"),
    SWEEP.replace("0.35 0.35", "0.35 nan"),
])
def test_read_sweep_refuses_a_garbled_table(text):
    with pytest.raises(MeasureError):
        dac.read_sweep(text, "v(amp)")


# ---------------------------------------------------------------------------
# Transfer curve and brackets
# ---------------------------------------------------------------------------

def test_drive_for_inverts_a_falling_curve():
    drive = np.array([0.0, 0.35, 0.7])
    output = np.array([0.6, 0.35, 0.1])
    assert dac.drive_for(0.35, drive, output) == pytest.approx(0.35)
    assert dac.drive_for(0.475, drive, output) == pytest.approx(0.175)
    assert dac.drive_for(0.225, drive, output) == pytest.approx(0.525)


@pytest.mark.parametrize("drive, output, target", [
    ([0.0, 0.35, 0.7], [0.6, 0.35, 0.1], 0.65),
    ([0.0, 0.35, 0.7], [0.1, 0.35, 0.6], 0.35),
    ([0.0, 0.35, 0.7], [0.6, 0.35], 0.35),
    ([0.0, 0.35, 0.7], [0.6, np.nan, 0.1], 0.35),
])
def test_drive_for_refuses_a_bad_curve_or_target(drive, output, target):
    with pytest.raises(MeasureError):
        dac.drive_for(target, drive, output)


@pytest.mark.parametrize("value, edge", [(0.005, True), (0.019, True), (0.021, False),
                                         (0.08, False), (0.139, False), (0.141, True)])
def test_edge_of_bracket(value, edge):
    # 4 bisections over 0 to 0.16 V end in steps of 0.01 V
    assert dac.edge_of_bracket(value, 0.0, 0.16, 4) is edge


def test_edge_of_bracket_refuses_a_reversed_bracket():
    with pytest.raises(MeasureError):
        dac.edge_of_bracket(0.05, 0.1, 0.0, 4)


def test_extrapolate_from_three_codes_two_and_one():
    assert dac.extrapolate([(64, -4.0)], 48) == -4.0
    assert dac.extrapolate([(64, -4.0), (48, -12.0)], 32) == pytest.approx(-20.0)
    assert dac.extrapolate([(64, -4.0), (80, 6.0)], 96) == pytest.approx(16.0)
    # a parabola through 30, 27, 33 at codes 64, 48, 32 gives 48 at code 16
    assert dac.extrapolate([(64, 30.0), (48, 27.0), (32, 33.0)], 16) == pytest.approx(48.0)
    assert dac.extrapolate([(0, 9.0), (64, 30.0), (48, 27.0), (32, 33.0)], 16) == pytest.approx(48.0)
    with pytest.raises(MeasureError):
        dac.extrapolate([], 0)
    with pytest.raises(MeasureError):
        dac.extrapolate([(64, 1.0), (64, 2.0)], 48)


# ---------------------------------------------------------------------------
# Flip table and figures
# ---------------------------------------------------------------------------

def test_flip_table_adds_the_interpolated_offset():
    offsets = np.linspace(-0.036, 0.018, len(CODES))
    flips = LEVELS[CODES] + offsets
    table = dac.flip_table(LEVELS, CODES, flips)
    assert table[CODES] == pytest.approx(flips)
    # halfway between codes 16 and 32 the offset is the mean of theirs
    assert table[24] == pytest.approx(LEVELS[24] + (offsets[1] + offsets[2]) / 2)


@pytest.mark.parametrize("codes", [[16, 64, 127], [0, 64, 100], [0, 80, 64, 127]])
def test_flip_table_refuses_codes_that_do_not_span_the_range(codes):
    with pytest.raises(MeasureError):
        dac.flip_table(LEVELS, codes, LEVELS[codes])


def test_flip_table_refuses_a_short_or_broken_table():
    with pytest.raises(MeasureError):
        dac.flip_table(LEVELS[:-1], CODES, LEVELS[CODES])
    broken = LEVELS.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        dac.flip_table(broken, CODES, LEVELS[CODES])


def test_figures_of_a_straight_line():
    figures = dac.dac_figures(LEVELS)
    assert figures["span_below_mv"] == pytest.approx(64 * 3.6)
    assert figures["span_above_mv"] == pytest.approx(63 * 3.6)
    assert figures["step_mv"] == pytest.approx(3.6)
    assert figures["reversals"] == 0


def test_figures_take_the_largest_step_and_count_reversals_in_both_orders():
    flips = LEVELS.copy()
    flips[10] += 0.002
    flips[100] -= 0.0011
    figures = dac.dac_figures(flips)
    assert figures["step_mv"] == pytest.approx(5.6)
    assert figures["reversals"] == 0
    flips = LEVELS.copy()
    flips[100] += 0.0045
    flips[10] -= 0.001
    figures = dac.dac_figures(flips)
    assert figures["step_mv"] == pytest.approx(8.1)
    assert figures["reversals"] == 1


def test_figures_about_the_zero_code_not_the_middle():
    flips = LEVELS + np.where(np.arange(dac.CODES) >= 64, 0.01, 0.0)
    figures = dac.dac_figures(flips)
    assert figures["span_below_mv"] == pytest.approx(64 * 3.6 + 10)
    assert figures["span_above_mv"] == pytest.approx(63 * 3.6)


def test_figures_refuse_a_missing_code():
    with pytest.raises(MeasureError):
        dac.dac_figures(LEVELS[:-1])


# ---------------------------------------------------------------------------
# Monitor trim
# ---------------------------------------------------------------------------

def offset_binary(unit=2.26e-3, centre=0.35):
    """DAC level at code 64 of an ideal +-(m + 1/2) trim, codes -63 to 63."""
    codes = np.arange(-63, 64)
    return centre + unit * np.where(codes > 0, codes + 0.5, codes - 0.5)


def test_trim_shift_of_an_offset_binary_trim():
    shift, found = dac.trim_shift(offset_binary())
    assert shift[63] == 0
    assert shift[64] == pytest.approx(4.52)
    assert shift[62] == pytest.approx(-2.26)
    assert found["trim_range_neg_mv"] == pytest.approx(63 * 2.26)
    assert found["trim_range_mv"] == pytest.approx(63 * 2.26)
    assert found["trim_step_mv"] == pytest.approx(4.52)
    assert found["trim_reversals"] == 0


def test_trim_shift_takes_the_shorter_end_and_counts_a_reversal():
    levels = offset_binary()
    levels[0] += 0.001
    levels[90] -= 0.003
    shift, found = dac.trim_shift(levels)
    assert found["trim_range_mv"] == pytest.approx(63 * 2.26 - 1)
    assert found["trim_reversals"] == 1
    assert shift[-1] == pytest.approx(64 * 2.26)


@pytest.mark.parametrize("levels", [offset_binary()[:-1], np.append(offset_binary()[:-1], np.nan)])
def test_trim_shift_refuses_a_short_or_broken_table(levels):
    with pytest.raises(MeasureError):
        dac.trim_shift(levels)


# ---------------------------------------------------------------------------
# Monitor trim from the string's operating points
# ---------------------------------------------------------------------------

UNIT = 200.0
SEGMENTS = 0.7213 * 2.0 ** np.arange(7)


def solve_string(code, vdd=0.7, switch=lambda into: 60.0, leak=lambda k, into: 0.0):
    """Node voltages of an ideal mon_dac string at a monitor trim code: a
    switch in every stage whose resistance depends on its distance from the
    rail, and a leak current past every segment that is switched in."""
    word = dac.trim_word(code)

    def stacks(current):
        nodes = {}
        outer = 0.0
        for k in reversed(range(7)):
            if (word >> k) & 1:
                through = current - leak(k, outer)
                middle = outer + through * switch(outer)
                inner = middle + through * SEGMENTS[k] * UNIT
            else:
                inner = outer + current * switch(outer)
                middle = inner
            nodes[f"xdac.mb{k}"] = middle
            nodes["xdac.t0" if k == 0 else f"xdac.nb{k}"] = inner
            outer = inner
        drop = 0.0
        for k in reversed(range(7)):
            outer = vdd - drop
            if not (word >> k) & 1:
                through = current - leak(k, drop)
                middle = outer - through * switch(drop)
                inner = middle - through * SEGMENTS[k] * UNIT
            else:
                inner = outer - current * switch(drop)
                middle = inner
            nodes[f"xdac.mt{k}"] = middle
            nodes["xdac.t127" if k == 0 else f"xdac.nt{k}"] = inner
            drop = vdd - inner
        return nodes

    low, high = 1e-6, 1e-4
    for _ in range(80):
        current = (low + high) / 2
        nodes = stacks(current)
        if nodes["xdac.t0"] + 127 * UNIT * current > nodes["xdac.t127"]:
            high = current
        else:
            low = current
    nodes["xdac.t1"] = nodes["xdac.t0"] + UNIT * current
    nodes["xdac.t126"] = nodes["xdac.t127"] - UNIT * current
    nodes["level"] = nodes["xdac.t0"] + 64 * UNIT * current
    return nodes


def string_points(**kind):
    return {code: solve_string(code, **kind) for code in (*dac.TRIM_ANCHORS, dac.TRIM_CHECK)}


@pytest.mark.parametrize("code, word", [(-63, 0), (-1, 62), (0, 63), (1, 65), (63, 127)])
def test_trim_word_is_offset_binary(code, word):
    assert dac.trim_word(code) == word


@pytest.mark.parametrize("code", [-64, 64, 1.5])
def test_trim_word_refuses_a_code_out_of_range(code):
    with pytest.raises(MeasureError):
        dac.trim_word(code)


def test_string_resistors_of_the_mon_dac_netlist():
    found = dac.string_resistors((ROOT / "circuits" / "mon_dac.sp").read_text())
    assert found["bottom"] == pytest.approx(SEGMENTS, rel=1e-4)
    assert found["top"] == pytest.approx(SEGMENTS, rel=1e-4)


NETLIST = (ROOT / "circuits" / "mon_dac.sp").read_text()


@pytest.mark.parametrize("text, message", [
    ("", "no mon_dac"),
    (NETLIST.replace("Rb3 mb3 nb3", "Rb3 mb3 nb4"), "Rb3"),
    (NETLIST.replace("Rt6 mt6 nt6", "Xt6 mt6 nt6"), "Rt6"),
    (NETLIST.replace("Rs126 t126 t127 {200*rscale}", "Rs126 t126 t127 {210*rscale}"), "differ"),
    (NETLIST.replace("Rs0 t0 t1", "Rs0 t0 t2"), "string units"),
])
def test_string_resistors_refuse_a_changed_netlist(text, message):
    with pytest.raises(MeasureError, match=message):
        dac.string_resistors(text)


def ideal_levels(vdd=0.7, switch=60.0):
    """Closed form of the string with equal switches and no leakage."""
    codes = np.arange(-63, 64)
    words = np.where(codes > 0, codes + 64, codes + 63)
    bottom = 7 * switch + UNIT * SEGMENTS @ ((words[None, :] >> np.arange(7)[:, None]) & 1)
    total = 14 * switch + UNIT * (127 + SEGMENTS.sum())
    return vdd * (bottom + 64 * UNIT) / total


def test_trim_levels_of_an_ideal_string():
    levels, error = dac.trim_levels(string_points(), {"bottom": SEGMENTS, "top": SEGMENTS}, 0.7)
    assert levels == pytest.approx(ideal_levels(), abs=1e-9)
    assert abs(error) < 1e-9
    # two trim units between codes 0 and 1, one elsewhere
    unit = 0.7 * UNIT * SEGMENTS[0] / (14 * 60.0 + UNIT * (127 + SEGMENTS.sum()))
    assert np.diff(levels)[[0, 62, 63, 64]] == pytest.approx([unit, unit, 2 * unit, unit], rel=1e-6)


def test_trim_levels_follow_switches_and_leakage_away_from_the_anchors():
    switch = lambda into: 45.0 + 240.0 * into
    leak = lambda k, into: 3e-8 * (k > 4) * (into < 0.01)
    kind = {"switch": switch, "leak": leak}
    levels, error = dac.trim_levels(string_points(**kind), {"bottom": SEGMENTS, "top": SEGMENTS}, 0.7)
    truth = np.array([solve_string(code, **kind)["level"] for code in range(-63, 64)])
    assert levels == pytest.approx(truth, abs=1e-7)
    assert abs(error) < 1e-7
    # a uniform shift from the operating point at code 0 is far off here
    uniform = truth[63] + (ideal_levels() - ideal_levels()[63])
    assert np.max(np.abs(uniform - truth)) > 5e-4


def test_trim_levels_keep_the_anchors_own_levels():
    points = string_points(switch=lambda into: 45.0 + 240.0 * into)
    points[0]["level"] += 2e-5
    levels, _ = dac.trim_levels(points, {"bottom": SEGMENTS, "top": SEGMENTS}, 0.7)
    assert levels[63] == points[0]["level"]


def broken(change):
    points = string_points()
    change(points)
    return points


@pytest.mark.parametrize("points, message", [
    (broken(lambda p: p.pop(32)), "no operating point at trim 32"),
    (broken(lambda p: p.pop(dac.TRIM_CHECK)), "no operating point at trim -47"),
    (broken(lambda p: p[1].pop("xdac.mb6")), "lacks xdac.mb6"),
    (broken(lambda p: p[-63].update({"xdac.t1": np.nan})), "not finite"),
    (broken(lambda p: p[-63].update({"xdac.t1": p[-63]["xdac.t0"]})), "no string current"),
    (broken(lambda p: p[0].update({"xdac.mb6": p[0]["xdac.mb6"] - 0.05})), "bottom segment 6"),
    (broken(lambda p: p[63].update({"xdac.mt2": p[63]["xdac.mt2"] + 0.01})), "bypassed top segment 2"),
    (broken(lambda p: p[dac.TRIM_CHECK].update({"level": p[dac.TRIM_CHECK]["level"] + 2e-4})),
     "is -0.200 mV off at trim -47"),
    (broken(lambda p: p[dac.TRIM_CHECK].update({"level": p[dac.TRIM_CHECK]["level"] - 2e-4})),
     "is 0.200 mV off at trim -47"),
])
def test_trim_levels_refuse_a_missing_or_garbled_point(points, message):
    with pytest.raises(MeasureError, match=message):
        dac.trim_levels(points, {"bottom": SEGMENTS, "top": SEGMENTS}, 0.7)


def test_trim_levels_refuse_an_anchor_set_that_misses_a_segment():
    points = string_points()
    with pytest.raises(MeasureError, match="top segment 6"):
        dac.trim_levels(points, {"bottom": SEGMENTS, "top": SEGMENTS}, 0.7, anchors=(31, 32, 63, 1),
                        check=-47)


def test_string_guess_of_an_ideal_string():
    segments = {"bottom": SEGMENTS, "top": SEGMENTS}
    for code in (-63, -5, 0, 1, 40, 63):
        guess = dac.string_guess(code, 0.7, segments, switch=0.0)
        assert guess["level"] == pytest.approx(ideal_levels(switch=0.0)[code + 63], abs=1e-12)
        assert guess["xdac.tree"] == guess["xdac.t64"] == guess["xdac.s6_1"] == guess["level"]
        assert guess["xdac.s3_5"] == guess["xdac.t40"]
        assert guess["xdac.t127"] - guess["xdac.t0"] == pytest.approx(127 * 0.7 / (127 + SEGMENTS.sum()))
    # with switches, the bottom of the string moves up by seven of them
    shifted = dac.string_guess(-63, 0.7, segments, switch=0.3)
    assert shifted["xdac.t0"] == pytest.approx(7 * 0.3 * 0.7 / (127 + SEGMENTS.sum() + 14 * 0.3))


def test_string_guess_sets_the_trim_logic():
    # -5 is word 58: bits 1, 3, 4, 5 set and sign clear
    guess = dac.string_guess(-5, 0.7, {"bottom": SEGMENTS, "top": SEGMENTS})
    assert [guess[f"xdac.b{k}"] for k in range(7)] == pytest.approx([0, 0.7, 0, 0.7, 0.7, 0.7, 0])
    assert [guess[f"xdac.bb{k}"] for k in range(6)] == pytest.approx([0.7, 0, 0.7, 0, 0, 0])
    assert [guess[f"xdac.trimb{k}"] for k in range(7)] == pytest.approx([0, 0.7, 0, 0.7, 0.7, 0.7, 0.7])
    assert guess["xdac.codeb6"] == 0 and guess["xdac.codeb0"] == 0.7
    # a bypassed bottom segment leaves its middle node on the stage's inner node
    assert guess["xdac.mb0"] == guess["xdac.t0"]
    assert guess["xdac.mb1"] < guess["xdac.nb1"]


def test_string_guess_refuses_unequal_stacks():
    with pytest.raises(MeasureError):
        dac.string_guess(0, 0.7, {"bottom": SEGMENTS, "top": 2 * SEGMENTS})


def test_trim_levels_are_sign_and_magnitude():
    assert bench.trim_levels(-5, 0.7) == [0.7, 0, 0.7, 0, 0, 0, 0]
    assert bench.trim_levels(5, 0.7) == [0.7, 0, 0.7, 0, 0, 0, 0.7]
    assert bench.trim_levels(0, 0.7) == [0] * 7
    with pytest.raises(ValueError):
        bench.trim_levels(64, 0.7)


def test_the_trim_lines_go_to_the_dac():
    text = bench.testbench("h.sp", ["n.sp"], 0.7, 64, trim=-3)
    assert "Vt0  trim0 0 0.7" in text and "Vt1  trim1 0 0.7" in text and "Vt6  trim6 0 0\n" in text
    assert ("Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
            "level vdd 0 mon_dac") in text
    assert "X1   mon level clk q qb vdd 0 mon_slicer" in text


# ---------------------------------------------------------------------------
# Bench text and logs
# ---------------------------------------------------------------------------

def test_code_nodesets_follow_the_code():
    solved = {f"xdac.t{k}": 0.1 + k * 0.001 for k in range(dac.CODES)}
    solved.update({"amp": 0.34, "vdd": 0.7, "dac3": 0.7, "xdac.s1_0": 0.0,
                   "x1.tp3": 0.7, "x1.xp": 0.7})
    starts = bench.code_nodesets(solved, 5, 0.7)
    assert starts["level"] == pytest.approx(0.105)
    assert "xdac.tree" not in starts
    assert starts["xdac.s1_2"] == pytest.approx(0.105)
    assert starts["xdac.s2_1"] == pytest.approx(0.105)
    assert starts["xdac.s6_1"] == pytest.approx(0.1 + 69 * 0.001)
    assert starts["xdac.codeb0"] == 0 and starts["xdac.codeb1"] == 0.7
    assert starts["amp"] == 0.34
    assert "vdd" not in starts and "dac3" not in starts
    assert starts["x1.xp"] == 0.7 and starts["x1.tp3"] == 0.7
    solved["xdac.tree"] = 0.2
    assert bench.code_nodesets(solved, 5, 0.7)["xdac.tree"] == pytest.approx(0.105)


def test_read_nodes_refuses_an_operating_point_without_the_string():
    log = "amp = 3.4e-01\nxdac.t0 = 1.19e-01\nxdac.t127 = 5.8e-01\nn.x1.nm1#d = 0.1\n"
    assert bench.read_nodes(log) == {"amp": 0.34, "xdac.t0": 0.119, "xdac.t127": 0.58}
    with pytest.raises(SimulationError):
        bench.read_nodes("amp = 3.4e-01\n")
    with pytest.raises(SimulationError):
        bench.read_nodes(log.replace("1.19e-01", "nan?"))


def test_the_flip_search_reads_the_amplifier_and_inverts_the_decision():
    body = bench.flip_body(0.7, 16, 0.40, 0.46, 8)
    assert "if high > 0\n    let lo = mid" in body
    assert "alter vsel dc = 0\n" in body and f"alter rline {bench.LINE_OHMS}\n" in body
    assert 'echo "LOWDRIVE 16 $&value"' in body and 'echo "HIGHDRIVE 16 $&value"' in body
    assert body.count("let value = v(amp)") == 2
    assert body.count("tran 1p") == 1


def test_the_reseed_sets_the_trim_before_its_operating_point():
    body = bench.reseed_body(0.7, -5)
    assert body.index("let code = -5") < body.index("alter vt6") < body.index("op\nprint all")
    assert "let level = (code gt 0) * 0.7" in body


def test_the_pad_path_search_reads_the_pad_and_follows_the_decision():
    body = bench.flip_body(0.7, 127, 0.50, 0.60, 8, path="pad")
    assert "if high > 0\n    let hi = mid\n  else\n    let lo = mid" in body
    assert "alter vsel dc = 0.7\n" in body and f"alter rline {bench.PAD_OHMS}\n" in body
    assert body.count("let value = v(pad)") == 2 and "v(amp)" not in body
    with pytest.raises(ValueError):
        bench.flip_body(0.7, 127, 0.50, 0.60, 8, path="dac")


OUTPUT = np.linspace(0.60, 0.08, 351)


@pytest.mark.parametrize("expected, path", [
    (0.34, "amp"), (0.106, "amp"), (0.104, "pad"), (0.574, "amp"), (0.576, "pad"),
    (0.05, "pad"), (0.70, "pad"),
])
def test_mux_path_keeps_the_margin_at_both_ends(expected, path):
    assert dac.mux_path(expected, OUTPUT, 0.025) == path
    assert dac.mux_path(expected, OUTPUT[::-1], 0.025) == path


@pytest.mark.parametrize("expected, output, margin", [
    (0.3, [0.6], 0.025), (0.3, [0.6, np.nan, 0.1], 0.025), (np.nan, [0.6, 0.1], 0.025),
    (0.3, [0.6, 0.1], -0.01),
])
def test_mux_path_refuses_a_bad_curve_or_margin(expected, output, margin):
    with pytest.raises(MeasureError):
        dac.mux_path(expected, output, margin)


class Sweeps:
    drive = np.linspace(0.0, 0.7, 351)
    output = np.linspace(0.60, 0.08, 351)
    pad_drive = drive
    pad_output = 0.175 + drive * 5 / 6


def test_search_brackets_the_amplifier_or_the_pad():
    work = Sweeps()
    amp = bench.Bench.search(work, 0.34, 0.012, 7)
    assert amp[3] == "amp" and amp[2] == 7
    assert amp[0] == pytest.approx(dac.drive_for(0.352, work.drive, work.output))
    assert amp[1] == pytest.approx(dac.drive_for(0.328, work.drive, work.output))
    pad = bench.Bench.search(work, 0.59, 0.012, 7)
    assert pad[3] == "pad" and pad[0] < pad[1]
    assert np.interp(pad[0], work.pad_drive, work.pad_output) == pytest.approx(0.578)
    assert np.interp(pad[1], work.pad_drive, work.pad_output) == pytest.approx(0.602)


def test_falling_part_drops_a_clipped_end_that_creeps_up():
    drive = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    output = np.array([0.60, 0.55, 0.30, 0.05, 0.050001, 0.050002])
    kept_drive, kept_output = dac.falling_part(drive, output)
    assert kept_drive.tolist() == [0.0, 0.1, 0.2, 0.3]
    assert kept_output.tolist() == [0.60, 0.55, 0.30, 0.05]
    assert dac.drive_for(0.425, kept_drive, kept_output) == pytest.approx(0.15)


def test_falling_part_keeps_the_longest_stretch():
    drive = np.arange(7) * 0.1
    output = np.array([0.5, 0.6, 0.5, 0.4, 0.3, 0.31, 0.2])
    kept_drive, _ = dac.falling_part(drive, output)
    assert kept_drive.tolist() == pytest.approx([0.1, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("drive, output", [
    ([0.0, 0.1, 0.2], [0.1, 0.2, 0.3]),
    ([0.0, 0.1], [0.5]),
    ([0.0, 0.1, 0.2], [0.5, np.nan, 0.3]),
])
def test_falling_part_refuses_a_curve_that_never_falls(drive, output):
    with pytest.raises(MeasureError):
        dac.falling_part(drive, output)


def solved_string(step=0.003, start=0.15, code=64, output=None):
    solved = {f"xdac.t{k}": start + step * k for k in range(128)}
    solved["level"] = solved[f"xdac.t{code}"] if output is None else output
    return solved


def test_tap_levels_reads_the_string():
    levels = dac.tap_levels(solved_string(), 64)
    assert levels[0] == pytest.approx(0.15)
    assert levels[127] == pytest.approx(0.15 + 0.003 * 127)
    assert np.diff(levels) == pytest.approx(np.full(127, 0.003))


@pytest.mark.parametrize("solved", [
    solved_string(output=0.15 + 0.003 * 65),
    {key: value for key, value in solved_string().items() if key != "xdac.t17"},
    {key: value for key, value in solved_string().items() if key != "level"},
    {**solved_string(), "xdac.t3": float("nan")},
])
def test_tap_levels_refuses_a_wrong_decode_or_missing_tap(solved):
    with pytest.raises(MeasureError):
        dac.tap_levels(solved, 64)
