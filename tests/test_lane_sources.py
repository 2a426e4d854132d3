# ---------------------------------------------------------------------------
# test_lane_sources.py  lane deck bench sources without breakpoints
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from laceye import lane
from laceye.pwl import points_to_source

PS   = 1e-12
STOP = 600 * PS
STEP = 2 * PS

# corners of a clock-like source: two edges, the last one rising
CORNERS = [(0.0, 0.0), (100 * PS, 0.0), (120 * PS, 0.7), (300 * PS, 0.7), (320 * PS, 0.0),
           (500 * PS, 0.0), (520 * PS, 0.7)]


def pwl_value(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


# ---------------------------------------------------------------------------
# Rewriting
# ---------------------------------------------------------------------------

def test_a_pwl_source_becomes_a_b_source_of_the_same_corners():
    text = points_to_source("ck0", "ck0", "vss", CORNERS, series=150.0)
    found = lane.without_breakpoints(text)
    joined = re.sub(r"\n\+", " ", found)
    assert re.search(r"^Rck0 ck0_s ck0 150$", joined, re.MULTILINE)
    assert "PWL" not in joined
    source = re.search(r"^Bck0 ck0_s vss V=pwl\(time, (.*)\)$", joined, re.MULTILINE)
    assert source
    numbers = [float(word) for word in source.group(1).replace(",", " ").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times[:-1] == pytest.approx([time for time, _ in CORNERS], abs=1e-18)
    assert values[:-1] == pytest.approx([value for _, value in CORNERS])

    # held at the last level after the last corner
    assert times[-1] > times[-2] and values[-1] == pytest.approx(0.7)


def test_lines_that_are_not_pwl_sources_are_kept():
    text = "Vc_oe c_oe vss 0.7\nRc_oe c_oe oe 1000\nXagg agg_in vdd vss pad_esd"
    assert lane.without_breakpoints(text) == text


@pytest.mark.parametrize("body, error", [
    ("0 0 1e-10 {vdd}", "numbers"),
    ("0 0 1e-10", "pairs"),
    ("0 0 2e-10 0.7 1e-10 0", "rise"),
])
def test_a_garbled_pwl_fails(body, error):
    with pytest.raises(ValueError, match=error):
        lane.without_breakpoints(f"Vbad bad vss PWL({body})")


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the bench sources cannot be checked")
    return path


def run(ngspice, work, name, source):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    deck = [f"* {name}", source, "Rload a 0 1k", f".tran {STEP:g} {STOP:g}", ".control",
            "set wr_singlescale", "run", f"wrdata {name}.txt v(a)", ".endc", ".end"]
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=work, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(work)),
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"error|abort|too small", log, re.IGNORECASE), log[-2000:]
    table = np.loadtxt(work / f"{name}.txt")
    return table[:, 0], table[:, 1]


def test_the_b_source_follows_the_pwl_and_takes_no_breakpoints(ngspice, tmp_path):
    pwl = points_to_source("s", "a", "0", CORNERS)
    time_pwl, pwl_a = run(ngspice, tmp_path, "pwl", pwl)
    time_b, b_a = run(ngspice, tmp_path, "held", lane.without_breakpoints(pwl))

    # every value on the corners' own line, the last level held to the end
    assert pwl_a == pytest.approx(pwl_value(time_pwl, CORNERS), abs=1e-6)
    assert b_a == pytest.approx(pwl_value(time_b, CORNERS), abs=1e-6)
    assert b_a[-1] == pytest.approx(0.7, abs=1e-6)

    # each corner costs the PWL source a restart of short steps, the B source none
    assert time_b.size <= STOP / STEP + 10
    assert time_pwl.size >= time_b.size + 2 * (len(CORNERS) - 1)
