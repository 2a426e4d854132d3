# ---------------------------------------------------------------------------
# test_sweep.py  deskew sweep choice and lane code files
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from laceye import lane
from laceye.lane import read_codes
from laceye.model import link, nominal
from laceye.sweep import (model_passes, passing_centre, seven_bit, slicer_errors, slicer_windows,
                          trim_codes, window_text)


def sweep(passing, codes=range(0, 64, 2)):
    return {code: 0 if code in passing else 5 for code in codes}


# ---------------------------------------------------------------------------
# Centre of the passing run
# ---------------------------------------------------------------------------

def test_centre_of_a_closed_run():
    centre, run = passing_centre(sweep(range(20, 41, 2)))
    assert centre == 30
    assert run == list(range(20, 41, 2))


@pytest.mark.parametrize("first, second, expected", [
    (range(6, 13, 2), range(30, 51, 2), 40),
    (range(30, 51, 2), range(6, 13, 2), 40),
])
def test_the_wider_of_two_closed_runs_wins_in_either_order(first, second, expected):
    centre, _ = passing_centre(sweep(list(first) + list(second)))
    assert centre == expected


@pytest.mark.parametrize("cut", [range(0, 31, 2), range(34, 63, 2)])
def test_a_closed_run_beats_a_wider_run_cut_by_either_end(cut):
    closed = range(40, 51, 2) if cut[0] == 0 else range(8, 19, 2)
    centre, run = passing_centre(sweep(list(cut) + list(closed)))
    assert run == list(closed)


def test_a_failed_run_counts_as_failing():
    results = sweep(range(20, 41, 2))
    results[30] = None
    centre, run = passing_centre(results)
    assert run in (list(range(20, 29, 2)), list(range(32, 41, 2)))


def test_no_passing_code_is_refused():
    with pytest.raises(ValueError):
        passing_centre(sweep([]))
    with pytest.raises(ValueError):
        passing_centre({})


# ---------------------------------------------------------------------------
# Code files
# ---------------------------------------------------------------------------

def test_signed_trim_to_seven_bits():
    assert seven_bit(1) == 65
    assert seven_bit(-1) == 1
    assert seven_bit(0) == 0
    assert seven_bit(63) == 127
    with pytest.raises(ValueError):
        seven_bit(64)


def test_trim_case_file(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("# nominal\nrx_slicer  3\nmon_slicer -2\n")
    assert trim_codes(path) == (67, 67, 67, 67, 2)
    path.write_text("rx_slicer 3\n")
    with pytest.raises(ValueError):
        trim_codes(path)


CODES = """trim0 = 65
trim1 = 65
trim2 = 66
trim3 = 65
trim_mon = 1
rtrim = 33
deskew = 30
mon_deskew = 31
mon_phase = 0
dac = 64
mon_select = 0
"""


def test_lane_codes_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# sweep\n" + CODES)
    codes = read_codes(path)
    assert codes.trim == (65, 65, 66, 65, 1)
    assert (codes.rtrim, codes.deskew, codes.mon_deskew, codes.dac) == (33, 30, 31, 64)


@pytest.mark.parametrize("bad", [
    CODES.replace("deskew = 30\n", ""),
    CODES.replace("rtrim = 33\n", ""),
    CODES.replace("rtrim = 33", "rtrim = 64"),
    CODES.replace("deskew = 30", "deskew = 64"),
    CODES.replace("dac = 64", "dac = sixty"),
    CODES.replace("mon_phase = 0", "mon_phase 0"),
])
def test_lane_codes_refuse_a_missing_or_garbled_line(tmp_path, bad):
    path = tmp_path / "codes.txt"
    path.write_text(bad)
    with pytest.raises(ValueError):
        read_codes(path)


def test_lane_codes_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_codes(tmp_path / "none.txt")


def test_earlier_result_reads_a_finished_run(tmp_path):
    from laceye.sweep import earlier_result
    path = tmp_path / "summary.txt"
    assert earlier_result(path) is False
    path.write_text("bits_checked = 150\nbit_errors = 3\n")
    assert earlier_result(path) == 3
    path.write_text("failed: no alignment\n")
    assert earlier_result(path) is None
    path.write_text("bits_checked = 150\n")
    assert earlier_result(path) is False


def test_sweep_read_back_from_the_case_file(tmp_path):
    from laceye.plots import read_sweep
    path = tmp_path / "codes.txt"
    path.write_text("# sweep, deskew code and bit errors: 0:0 8:3 16:x\n" + CODES)
    results, chosen = read_sweep(path)
    assert results == {0: 0, 8: 3, 16: None}
    assert chosen == 30
    path.write_text(CODES)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_written_case_reads_back_with_its_reference_trim(tmp_path):
    from laceye.lane import Codes
    from laceye.sweep import write_case
    codes = Codes(trim=(65, 66, 1, 65, 2), rtrim=35, deskew=0, mon_deskew=0,
                  mon_phase=0, dac=64, mon_select=0)
    path = tmp_path / "codes.txt"
    write_case(path, codes, "tt_0p70v_25c", {0: 0, 8: 3, 16: None}, 4)
    back = read_codes(path)
    assert back.trim == (65, 66, 1, 65, 2)
    assert (back.rtrim, back.deskew, back.mon_deskew) == (35, 4, 4)


# ---------------------------------------------------------------------------
# Per-slicer windows
# ---------------------------------------------------------------------------

def write_summary(folder, code, text):
    where = folder / f"deskew_{code:02d}"
    where.mkdir(parents=True)
    (where / "summary.txt").write_text(text)


def test_slicer_errors_read_from_the_summaries(tmp_path):
    write_summary(tmp_path, 0, "bit_errors = 5\nslicer0_errors = 0\nslicer1_errors = 2\n"
                               "slicer2_errors = 3\nslicer3_errors = 0\n")
    write_summary(tmp_path, 8, "failed: no clock\n")
    write_summary(tmp_path, 16, "bit_errors = 0\n")
    found = slicer_errors(tmp_path, [0, 8, 16])
    assert found == {0: (0, 2, 3, 0), 8: None, 16: None}


def test_slicer_errors_refuse_a_missing_or_garbled_summary(tmp_path):
    with pytest.raises(ValueError, match="no summary"):
        slicer_errors(tmp_path, [0])
    write_summary(tmp_path, 0, "slicer0_errors = 0\nslicer1_errors = x\n"
                               "slicer2_errors = 0\nslicer3_errors = 0\n")
    with pytest.raises(ValueError, match="whole number"):
        slicer_errors(tmp_path, [0])


def test_each_slicer_keeps_its_own_widest_run():
    per_code = {0: (1, 1, 0, 0), 8: (0, 0, 0, 4), 16: (3, 0, 0, 0), 24: (0, 0, 1, 0),
                32: (0, 0, 0, 0), 40: None, 48: (0, 0, 0, 0)}
    assert slicer_windows(per_code) == [(24, 32), (8, 32), (0, 16), (16, 32)]


@pytest.mark.parametrize("first, second", [((0, 8), (24, 48)), ((24, 48), (0, 8))])
def test_the_wider_run_wins_in_either_order(first, second):
    codes = range(0, 56, 8)
    passing = set(range(first[0], first[1] + 1, 8)) | set(range(second[0], second[1] + 1, 8))
    per_code = {code: (code in passing,) * 4 for code in codes}
    assert slicer_windows(per_code) == [(24, 48)] * 4


def test_a_slicer_that_never_passes_has_no_window():
    assert slicer_windows({0: (1, 0, 0, 0), 8: (2, 0, 0, 0)})[0] is None
    assert window_text(None) == "none"
    assert window_text((8, 24)) == "8..24"


def test_model_windows_follow_the_sampling_instant():
    """The triangular pulse passes exactly where the instant is within half a UI of its peak."""
    ui, peak = 62.5, 200.0
    time = np.arange(0.0, 600.0, 0.5)
    curve_in = np.linspace(0.0, 0.7, 8)
    parameters = nominal.parameters(**{
        "pulse.dt_ps": 0.5,
        "pulse.victim": (0.35 * np.clip(1 - np.abs(time - peak) / ui, 0, None)).tolist(),
        "pulse.aggressor": np.zeros(time.size).tolist(),
        "amp.curve_in_v": curve_in.tolist(), "amp.curve_out_v": (0.7 - curve_in).tolist(),
        "amp.step": [1.0, 1.0],
    })
    codes = lane.make_codes({"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "trim_mon": 0,
                             "rtrim": 0, "deskew": 0, "mon_deskew": 0, "mon_phase": 0,
                             "dac": 64, "mon_select": 0})
    deskews = range(0, 64)
    flags = model_passes(parameters, codes, deskews)
    instants = link.Link(parameters, lanes=3, seed=1, mismatch=False)
    checked = 0
    for deskew in deskews:
        offsets = instants.data_offsets_ps(1, deskew=deskew)
        for slicer in range(4):
            distance = abs((offsets[slicer] - peak + ui / 2) % ui - ui / 2)
            folded = offsets[slicer] - peak
            if abs(abs(folded) - ui / 2) < 2.0 or abs(folded) > 3 * ui:
                continue
            assert flags[deskew][slicer] == (abs(folded) < ui / 2), (deskew, slicer, folded, distance)
            checked += 1
    assert checked > 20
