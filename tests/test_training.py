# ---------------------------------------------------------------------------
# test_training.py  register decoding and rules of the training driver
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import training


# ---------------------------------------------------------------------------
# Encodings
# ---------------------------------------------------------------------------

def test_signed_trim_known_codes():
    assert training.signed_trim(0x40) == 0
    assert training.signed_trim(0x00) == 0
    assert training.signed_trim(0x45) == 5
    assert training.signed_trim(0x05) == -5
    assert training.signed_trim(127) == 63
    assert training.signed_trim(63) == -63


def test_signed_rtrim_known_codes():
    assert training.signed_rtrim(0x20) == 0
    assert training.signed_rtrim(0x23) == 3
    assert training.signed_rtrim(0x03) == -3
    assert training.signed_rtrim(63) == 31


@pytest.mark.parametrize("code", [-1, 128, 1000])
def test_signed_trim_rejects_garbled_code(code):
    with pytest.raises(ValueError):
        training.signed_trim(code)


def test_signed_rtrim_rejects_seven_bits():
    with pytest.raises(ValueError):
        training.signed_rtrim(64)


def lane_words(**fields):
    status = (fields.get("trained", 0) | fields.get("failed", 0) << 1 | fields.get("cause", 0) << 4
              | fields.get("state", 0) << 16 | fields.get("fail_state", 0) << 24)
    trims = sum(code << (8 * k) for k, code in enumerate(fields.get("trim", [64] * 4)))
    monitor = fields.get("trim_mon", 64) | fields.get("trim_mon_pad", 64) << 8 | fields.get("rtrim", 32) << 16
    deskew = fields.get("deskew", 0) | fields.get("bitslip", 0) << 8 | fields.get("word_delay", 0) << 16
    levels = (fields.get("idle", 64) | (fields.get("ones", 0) & 0xFF) << 8
              | (fields.get("zeros", 0) & 0xFF) << 16 | (fields.get("alt", 0) & 0xFF) << 24)
    eye = (fields.get("height", 0) | fields.get("width", 0) << 8 | fields.get("upper", 64) << 16
           | fields.get("lower", 64) << 24)
    errors = fields.get("errors", 0) | fields.get("locked", 0) << 31
    flips = (sum(code << (8 * k) for k, code in enumerate(fields.get("flips", [0] * 2)))
             | fields.get("centre", 64) << 16)
    return [status, trims, monitor, deskew, levels, eye, errors, flips]


def test_decode_lane_known_words():
    words = lane_words(trained=1, state=14, trim=[0x45, 0x05, 64, 127], trim_mon=0x4A,
                       trim_mon_pad=0x03, rtrim=0x22, deskew=44, bitslip=8, word_delay=1,
                       idle=65, ones=49, zeros=-48, alt=21, height=61, width=28, upper=94,
                       lower=33, centre=63, errors=7, locked=1, flips=[30, 35])
    lane = training.decode_lane(words)
    assert lane["status"] == "trained"
    assert lane["cause"] == "none"
    assert lane["state"] == "mission"
    assert lane["trim"] == [0x45, 0x05, 64, 127]
    assert (lane["trim_mon"], lane["trim_mon_pad"], lane["rtrim"]) == (0x4A, 0x03, 0x22)
    assert (lane["deskew"], lane["bitslip"], lane["word_delay"]) == (44, 8, 1)
    assert lane["levels"] == {"idle_code": 65, "idle": 0, "ones": 49, "zeros": -48, "alt": 21}
    assert (lane["eye_height_codes"], lane["eye_width_codes"], lane["eye_centre_code"]) == (61, 28, 63)
    assert (lane["eye_upper_code"], lane["eye_lower_code"]) == (94, 33)
    assert lane["errors"] == 7 and lane["checker_locked"]
    assert lane["flips"] == [30, 35]


def test_decode_lane_failed_cause_and_state():
    lane = training.decode_lane(lane_words(failed=1, cause=1, state=15, fail_state=3))
    assert lane["status"] == "failed"
    assert lane["cause"] == "trim"
    assert lane["fail_state"] == "data_trim"
    lane = training.decode_lane(lane_words(failed=1, cause=2, state=15, fail_state=2))
    assert (lane["cause"], lane["fail_state"]) == ("deskew", "ref_sweep")


def test_decode_lane_eye_codes_apart_from_the_count():
    lane = training.decode_lane(lane_words(upper=100, lower=20, errors=0xFFFF, locked=0))
    assert (lane["eye_upper_code"], lane["eye_lower_code"]) == (100, 20)
    assert lane["errors"] == 0xFFFF and not lane["checker_locked"]
    lane = training.decode_lane(lane_words(upper=20, lower=100))
    assert (lane["eye_upper_code"], lane["eye_lower_code"]) == (20, 100)


def test_decode_lane_causes_of_every_code():
    causes = [training.decode_lane(lane_words(failed=1, cause=code))["cause"] for code in range(8)]
    assert causes == ["none", "trim", "deskew", "framing", "align", "timeout", "level", "eye"]


def test_decode_lane_rejects_short_or_wide_words():
    with pytest.raises(ValueError):
        training.decode_lane(lane_words()[:7])
    words = lane_words()
    words[2] = 1 << 32
    with pytest.raises(ValueError):
        training.decode_lane(words)


def test_decode_codes_two_lanes():
    def pack(trim, trim_mon, rtrim, deskew, mon_deskew, mon_phase, dac, oe, mon_sel):
        value = sum(code << (7 * k) for k, code in enumerate(trim))
        shift = 28
        for field, width in ((trim_mon, 7), (rtrim, 6), (deskew, 6), (mon_deskew, 6),
                             (mon_phase, 3), (dac, 7), (oe, 1), (mon_sel, 1)):
            value |= field << shift
            shift += width
        return value

    lane0 = pack([1, 2, 3, 127], 70, 33, 44, 25, 1, 100, 1, 0)
    lane1 = pack([64, 64, 64, 64], 64, 32, 32, 32, 7, 3, 0, 1)
    codes = training.decode_codes(lane0 | lane1 << training.CODE_BITS, 2)
    assert codes[0] == {"trim": [1, 2, 3, 127], "trim_mon": 70, "rtrim": 33, "deskew": 44,
                        "mon_deskew": 25, "mon_phase": 1, "dac": 100, "oe": 1, "mon_sel": 0}
    assert codes[1]["mon_phase"] == 7 and codes[1]["dac"] == 3 and codes[1]["mon_sel"] == 1


def test_decode_codes_rejects_wide_vector():
    with pytest.raises(ValueError):
        training.decode_codes(1 << (16 * training.CODE_BITS), 16)


# ---------------------------------------------------------------------------
# Training time
# ---------------------------------------------------------------------------

def test_training_time_from_cycles():
    assert training.training_us(4700, False, 25000) == pytest.approx(9.4)


def test_failed_lane_reports_the_time_out():
    assert training.training_us(1200, True, 25000) == pytest.approx(50.0)


def test_training_time_rejects_garbled_counts():
    with pytest.raises(ValueError):
        training.training_us(-1, False, 25000)
    with pytest.raises(ValueError):
        training.training_us(100, False, 0)


# ---------------------------------------------------------------------------
# Settings from the parameter file
# ---------------------------------------------------------------------------

def test_half_ui_from_deskew_table():
    assert training.half_ui_codes(40 + 1.6 * np.arange(64), 62.5) == 20
    assert training.half_ui_codes(40 + 3.2 * np.arange(64), 62.5) == 10


def test_half_ui_rejects_garbled_table():
    with pytest.raises(ValueError):
        training.half_ui_codes(40 + 1.6 * np.arange(63), 62.5)
    with pytest.raises(ValueError):
        training.half_ui_codes(140 - 1.6 * np.arange(64), 62.5)
    table = 40 + 1.6 * np.arange(64)
    table[5] = np.nan
    with pytest.raises(ValueError):
        training.half_ui_codes(table, 62.5)


def test_monitor_copy_picks_the_far_edge():
    # Decisions at 31.25 p ps: m0 captures at 0, m1 at 125 ps
    table = training.monitor_copy_table(31.25 * np.arange(8), 0.0, np.zeros(64), 0.0)
    bits = [table >> (4 * phase) & 0xF for phase in range(8)]
    assert bits[0] == 0xF
    assert bits[1] == 0xF
    assert bits[3] == 0x0
    assert bits[4] == 0x0
    assert bits[7] == 0xF


def test_monitor_copy_follows_the_deskew_code():
    # Deskew bins 0..3 move the decision by 0, 40, 80 and 120 ps from ph0
    delay = np.repeat([0.0, 40.0, 80.0, 120.0], 16)
    table = training.monitor_copy_table(31.25 * np.arange(8), 0.0, delay, 0.0)
    assert table & 0xF == 0b0011


def test_monitor_copy_rejects_short_tables():
    with pytest.raises(ValueError):
        training.monitor_copy_table(np.zeros(7), 0.0, np.zeros(64), 0.0)
    with pytest.raises(ValueError):
        training.monitor_copy_table(np.zeros(8), 0.0, np.zeros(63), 0.0)


def test_scan_shift_moves_back_to_the_bit_centre():
    # 1 ps a code; the monitor leads by 20 + 10 - 5 = 25 ps
    delay = np.arange(64.0)
    assert training.scan_shift_codes(20.0, 10.0, 5.0, delay, 62.5) == -25
    assert training.scan_shift_codes(20.0, 5.0, 10.0, delay, 62.5) == -15
    assert training.scan_shift_codes(19.0, 10.0, 5.0, 2.0 * delay, 62.5) == -12


def test_scan_shift_takes_the_nearer_way():
    delay = np.arange(64.0)
    assert training.scan_shift_codes(46.5, 10.0, 5.0, delay, 62.5) == 11
    assert training.scan_shift_codes(81.5, 10.0, 5.0, delay, 62.5) == -24
    assert training.scan_shift_codes(-5.0, 10.0, 5.0, delay, 62.5) == 0


def test_scan_shift_rejects_garbled_inputs():
    with pytest.raises(ValueError):
        training.scan_shift_codes(np.nan, 10.0, 5.0, np.arange(64.0), 62.5)
    with pytest.raises(ValueError):
        training.scan_shift_codes(20.0, 10.0, 5.0, np.arange(63.0), 62.5)
    with pytest.raises(ValueError):
        training.scan_shift_codes(20.0, 10.0, 5.0, -np.arange(64.0), 62.5)


def test_settings_carry_the_scan_shift(tmp_path):
    from laceye.model import nominal, params

    parameters = params.load(nominal.write(tmp_path / "nominal.json"))
    settings = training.settings_from_parameters(parameters)
    lead = (nominal.PHSEL_DELAY_PS + parameters.mon_slicer.sample_delay_ps
            - parameters.rx_slicer.sample_delay_ps)
    step = (parameters.deskew.delay_ps[-1] - parameters.deskew.delay_ps[0]) / 63
    assert abs(settings["scan_shift"] + lead / step) <= 0.5


def test_scan_start_keeps_half_a_ui_each_way():
    assert training.scan_start(34, -19, 22) == (7, 37)
    assert training.scan_start(34, 0, 22) == (0, 34)
    assert training.scan_start(50, 0, 22) == (1, 28)
    assert training.scan_start(10, -19, 22) == (6, 35)
    assert training.scan_start(60, 11, 22) == (2, 27)


def test_scan_start_rejects_garbled_codes():
    with pytest.raises(ValueError):
        training.scan_start(64, 0, 22)
    with pytest.raises(ValueError):
        training.scan_start(30, 0, 0)


# ---------------------------------------------------------------------------
# Centring and eye rules
# ---------------------------------------------------------------------------

def sweep(*runs):
    passing = []
    for good, length in runs:
        passing += [good] * length
    assert len(passing) == 64
    return passing


def test_centre_of_complete_eye():
    assert training.deskew_centre(sweep((False, 10), (True, 31), (False, 23)), 21) == 25


def test_pass_fail_pass_moves_half_ui_from_the_gap():
    assert training.deskew_centre(sweep((True, 14), (False, 22), (True, 28)), 21) == 3


def test_gap_near_the_start_moves_later():
    assert training.deskew_centre(sweep((False, 13), (True, 51)), 21) == 27


def test_earliest_complete_eye_is_kept():
    passing = sweep((True, 11), (False, 20), (True, 25), (False, 8))
    assert training.deskew_centre(passing, 21) == 43
    passing = sweep((False, 5), (True, 10), (False, 10), (True, 30), (False, 9))
    assert training.deskew_centre(passing, 21) == 9


def test_short_passing_run_counts_as_failing():
    # Codes 50..52 pass by chance inside the crossing
    passing = sweep((True, 33), (False, 17), (True, 3), (False, 1), (True, 10))
    assert training.deskew_centre(passing, 28) == 15
    passing = sweep((False, 4), (True, 2), (False, 10), (True, 30), (False, 18))
    assert training.deskew_centre(passing, 21) == 30


def test_only_short_runs_pass_nothing():
    passing = sweep((False, 20), (True, 3), (False, 41))
    assert training.deskew_centre(passing, 21) is None


def test_no_passing_code_and_garbled_sweep():
    assert training.deskew_centre([False] * 64, 21) is None
    with pytest.raises(ValueError):
        training.deskew_centre([True] * 63, 21)


def test_flat_region_of_a_count_curve():
    counts = [127] * 40 + [70, 66] + [63] * 49 + [60, 40] + [0] * 35
    assert len(counts) == 128
    assert training.flat_region(counts, 63) == (42, 90, 49)


def test_flat_region_counts_from_both_sides():
    counts = [63] * 128
    counts[10] = 64
    counts[100] = 62
    assert training.flat_region(counts, 63) == (11, 99, 89)
    counts = [63] * 128
    counts[100] = 64
    counts[10] = 62
    assert training.flat_region(counts, 63) == (11, 99, 89)


def test_flat_region_closed_eye():
    counts = [100] * 60 + [64] * 10 + [20] * 58
    assert training.flat_region(counts, 63)[2] == 0
    with pytest.raises(ValueError):
        training.flat_region(counts, 63, centre=200)


# ---------------------------------------------------------------------------
# Trim tables of a corner in the nominal lane
# ---------------------------------------------------------------------------

def tables_file(tmp_path, **changes):
    import json

    found = {
        "written_by": "test",
        "rx_slicer": {"trim_shift_mv": [2.0 * code for code in range(-63, 64)],
                      "devices": [{"name": "dvt_m1", "nfin": 10, "offset_mv_per_mv": 1.0}]},
        "mon_slicer": {"trim_shift_mv": [3.0 * code for code in range(-63, 64)],
                       "devices": [{"name": "dvt_m1", "nfin": 10, "offset_mv_per_mv": 0.5}]},
        "ref": {"trim_shift_mv": [5.0 * code for code in range(-31, 32)], "settle_tau_ns": 4.0},
        "amp_mismatch": {"amp": [{"name": "dvt_pd", "nfin": 15, "shift_mv_per_mv": -2.0}],
                         "refgen": [{"name": "dvt_pd", "nfin": 9, "shift_mv_per_mv": -3.0}]},
    }
    for key, value in changes.items():
        section, field = key.split(".")
        found[section][field] = value
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(found))
    return path


def test_trim_tables_replace_the_nominal_tables(tmp_path):
    from laceye.model import nominal

    parameters = nominal.parameters(**nominal.trim_tables(tables_file(tmp_path)))
    assert parameters.rx_slicer.trim_shift_mv[64] == pytest.approx(2.0)
    assert parameters.mon_slicer.trim_shift_mv[0] == pytest.approx(-189.0)
    assert parameters.ref.trim_shift_mv[-1] == pytest.approx(155.0)
    assert parameters.ref.settle_tau_ns == pytest.approx(4.0)
    assert parameters.amp_mismatch.refgen[0]["shift_mv_per_mv"] == pytest.approx(-3.0)
    assert parameters.ui_ps == pytest.approx(62.5)


def test_trim_tables_refuse_a_short_or_missing_table(tmp_path):
    from laceye.model import nominal, params

    with pytest.raises(params.ParameterError):
        nominal.trim_tables(tables_file(tmp_path, **{"rx_slicer.trim_shift_mv": [0.0] * 126}))
    path = tables_file(tmp_path)
    path.write_text(path.read_text().replace('"ref"', '"reference"'))
    with pytest.raises(params.ParameterError):
        nominal.trim_tables(path)


def test_committed_trim_tables_name_their_generator():
    from pathlib import Path

    from laceye.model import nominal

    cases = Path(__file__).parent / "cases"
    for corner in ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"):
        path = cases / f"trim_tables_{corner}.json"
        assert "benches/logic/trim_tables.py" in path.read_text().splitlines()[0]
        changes = nominal.trim_tables(path)
        table = np.asarray(changes["rx_slicer.trim_shift_mv"])
        assert np.all(np.diff(table) >= 0) and table[0] < 0 < table[-1]
