# ---------------------------------------------------------------------------
# test_level_read.py  measurements of the level read bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laceye import dac
from laceye.dac import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_level_read", ROOT / "benches" / "level_read.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = 62.5e-12
TIME = np.arange(0, 2e-9, 1e-12)


def test_level_codes_are_differences_from_the_idle_pad():
    assert dac.level_codes(64, {"ones": 112, "zeros": 17, "alt": 98}) == \
        {"ones": 48, "zeros": -47, "alt": 34}
    assert dac.level_codes(70, {"ones": 112, "zeros": 17}) == {"ones": 42, "zeros": -53}


@pytest.mark.parametrize("idle, reads", [
    (64, {"ones": 128, "zeros": 17}),
    (64, {"ones": 112, "zeros": 1}),
    (0, {"ones": 112, "zeros": 17}),
    (64, {"ones": 112.5, "zeros": 17}),
])
def test_level_codes_refuse_a_read_that_never_flipped(idle, reads):
    with pytest.raises(MeasureError):
        dac.level_codes(idle, reads)


@pytest.mark.parametrize("centre", [500e-12, 731.3e-12])
def test_bit_peak_finds_the_top_of_a_bit(centre):
    wave = 0.35 + 0.1 * np.cos(2 * np.pi * (TIME - centre) / (2 * UI))
    assert dac.bit_peak(TIME, wave, centre + 10e-12, UI) == pytest.approx(centre, abs=0.05e-12)
    assert dac.bit_peak(TIME, wave, centre + UI, UI, high=False) == \
        pytest.approx(centre + UI, abs=0.05e-12)


def test_bit_peak_refuses_a_flat_or_missing_bit():
    with pytest.raises(MeasureError):
        dac.bit_peak(TIME, 0.35 + 1e-3 * TIME / TIME[-1], 1e-9, UI)
    with pytest.raises(MeasureError):
        dac.bit_peak(TIME, np.full(TIME.size, 0.35), 5e-9, UI)
    with pytest.raises(MeasureError):
        dac.bit_peak(TIME[::-1], np.full(TIME.size, 0.35), 1e-9, UI)


def test_code_control_sets_every_code_line():
    text = dac.code_control(0.7)
    assert text.count("alter vd") == 7
    assert "floor(dcode / 64) - 2 * floor(dcode / 128)" in text


def test_decisions_at_the_read_time():
    text = bench.decide_at(0.7, 2e-9)
    assert "tran 2p 2113.00p 0 2p" in text
    assert "at=2111.00p" in text and "at=116p" not in text


def test_the_dac_search_keeps_the_lowest_code_that_decides_low():
    text = bench.dac_search("ones", 0.7, 2e-9)
    assert "let lo = 0\nlet hi = 128" in text
    assert "if high > 0\n    let lo = dcode" in text
    assert 'echo "RESULT ones $&dcode"' in text


def test_every_decision_reloads_the_circuit_and_applies_both_codes_again():
    text = bench.dac_search("idle", 0.7, 2e-9)
    loop = text[text.index("while"):text.index("end\nlet dcode = hi")]
    assert loop.index("reset") < loop.index("alter vt6") < loop.index("alter vdac6") < loop.index("tran 2p")
    assert loop.count("reset") == 1


def test_the_monitor_is_no_longer_trimmed_in_the_slicer():
    text, _ = bench.testbench("header.spice", ["cells.spice"], {"vdd": 0.7, "process": "tt"},
                              bench.LEAD + bench.PATTERNS["alt"], 1e-9, False)
    assert "X1    mon level clk q qb vdd 0 mon_slicer" in text
    assert "trim0 trim1 trim2 trim3 trim4 trim5 trim6 level vdd 0 mon_dac" in text


@pytest.mark.parametrize("edge", [bench.IDLE_EDGE, 1e-9])
def test_the_monitor_clock_times_rise(edge):
    text, _ = bench.testbench("header.spice", ["cells.spice"], {"vdd": 0.7, "process": "tt"},
                              bench.LEAD + bench.PATTERNS["alt"], edge, False)
    clock = next(line for line in text.splitlines() if line.startswith("Vck "))
    values = [float(value) for value in clock[clock.index("pwl(") + 4:-1].split()]
    times = values[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[1::2] == [0, 0, 0.7]
