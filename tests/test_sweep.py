# ---------------------------------------------------------------------------
# test_sweep.py  deskew sweep choice and lane code files
# ---------------------------------------------------------------------------
import pytest

from laceye.lane import read_codes
from laceye.sweep import passing_centre, seven_bit, trim_codes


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
