# ---------------------------------------------------------------------------
# test_pwl.py  bench sources with and without breakpoints
# ---------------------------------------------------------------------------
import os
import re
import subprocess

import numpy as np
import pytest

from laceye.pwl import HOLD_AFTER, bits_to_points, points_to_source

PS   = 1e-12
STOP = 1.8e-9
STEP = 2 * PS

# two clock edges 200 ps apart, the last one falling
CORNERS = [(0.0, 0.0), (100 * PS, 0.0), (125 * PS, 0.7), (300 * PS, 0.7), (325 * PS, 0.0)]


def b_source(text, name):
    """Node names, times and values of one B source of pwl(time)."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^B{name} (\S+) (\S+) V=pwl\(time, ([^)]*)\)$", joined, re.MULTILINE)
    assert found, f"no source B{name}"
    numbers = [float(word) for word in found.group(3).replace(",", " ").split()]
    return found.group(1), found.group(2), np.array(numbers[0::2]), np.array(numbers[1::2])


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def test_b_source_keeps_every_corner_and_holds_the_last_level():
    text = points_to_source("ck0", "ck0", "vss", CORNERS, series=150, breakpoints=False)
    lines = re.sub(r"\n\+", " ", text).splitlines()
    assert lines[-1] == "Rck0 ck0_s ck0 150"
    plus, minus, times, values = b_source(text, "ck0")
    assert (plus, minus) == ("ck0_s", "vss")
    assert times[:-1] == pytest.approx([time for time, _ in CORNERS], abs=1e-18)
    assert values[:-1] == pytest.approx([value for _, value in CORNERS])
    assert times[-1] == pytest.approx(325 * PS + HOLD_AFTER, abs=1e-18)
    assert values[-1] == 0.0
    assert "PWL" not in text


def test_b_source_holds_the_first_level_from_zero():
    _, _, times, values = b_source(points_to_source("d", "d", "0", CORNERS[1:], breakpoints=False), "d")
    assert times[:3] == pytest.approx([0.0, 100 * PS, 125 * PS], abs=1e-18)
    assert list(values[:3]) == [0.0, 0.0, 0.7]


def test_b_source_of_a_long_stream_wraps_into_short_lines():
    points = bits_to_points([1, 0, 0, 1, 1, 0, 1] * 30, 62.5 * PS, 0.0, 0.7, 20 * PS)
    text = points_to_source("dat", "dat", "vss", points, breakpoints=False)
    assert all(len(line) <= 100 for line in text.splitlines())
    _, _, times, values = b_source(text, "dat")
    assert times[:-1] == pytest.approx([time for time, _ in points], rel=1e-6)
    assert values[:-1] == pytest.approx([value for _, value in points])


def test_pwl_source_keeps_its_breakpoints_by_default():
    assert points_to_source("s", "a", "0", CORNERS[:3]) == \
        "Vs a 0 PWL(0.000000e+00 0 1.000000e-10 0 1.250000e-10 0.7)"


@pytest.mark.parametrize("points, error", [
    ([], "at least one"),
    ([(0.0, 0.0), (2e-10, 0.7), (1e-10, 0.0)], "rise"),
    ([(0.0, 0.0), (1e-10, 0.7), (1e-10, 0.0)], "rise"),
    ([(-1e-12, 0.0), (1e-10, 0.7)], "rise"),
    ([(0.0, 0.0), (1e-10, float("nan"))], "finite"),
    ([(0.0, 0.0), (1e-10,)], "pairs"),
    ([(0.0, "{vdd}")], "pairs"),
])
@pytest.mark.parametrize("breakpoints", [True, False])
def test_garbled_corners_fail(points, error, breakpoints):
    with pytest.raises(ValueError, match=error):
        points_to_source("bad", "bad", "0", points, breakpoints=breakpoints)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def simulate(ngspice, folder, name, source):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = [f"* {name}", source, "Cload a 0 10f", f".tran {STEP:g} {STOP:g}", ".control",
            "set wr_singlescale", "run", f"wrdata {name}.txt v(a)", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"error|abort|too small", log, re.IGNORECASE), log[-2000:]
    table = np.loadtxt(folder / f"{name}.txt")
    return table[:, 0], table[:, 1]


def test_b_source_follows_the_corners_without_breakpoints(ngspice, tmp_path):
    # 0.1 ohm into 10 fF follows the source within a femtosecond
    pwl = points_to_source("s", "a", "0", CORNERS, series=0.1)
    held = points_to_source("s", "a", "0", CORNERS, series=0.1, breakpoints=False)
    time_pwl, wave_pwl = simulate(ngspice, tmp_path, "pwl", pwl)
    time_b, wave_b = simulate(ngspice, tmp_path, "held", held)

    # both on the corners' own line, the last level held past the added corner
    times, values = zip(*CORNERS)
    assert wave_pwl == pytest.approx(np.interp(time_pwl, times, values), abs=1e-3)
    assert wave_b == pytest.approx(np.interp(time_b, times, values), abs=1e-3)
    assert time_b[-1] > 325 * PS + HOLD_AFTER
    assert np.all(np.abs(wave_b[time_b > 330 * PS]) < 1e-3)

    # the rising edge crosses mid-level at the same time in both
    for time, wave in ((time_pwl, wave_pwl), (time_b, wave_b)):
        rising = np.flatnonzero((wave[:-1] < 0.35) & (wave[1:] >= 0.35))[0]
        crossing = np.interp(0.35, wave[rising:rising + 2], time[rising:rising + 2])
        assert crossing == pytest.approx(112.5 * PS, abs=0.1 * PS)

    # every corner restarts the PWL source's step, and none the B source's
    assert time_b.size <= STOP / STEP + 10
    assert time_pwl.size >= time_b.size + 2 * (len(CORNERS) - 1)
