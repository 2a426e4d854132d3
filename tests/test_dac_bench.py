# ---------------------------------------------------------------------------
# test_dac_bench.py  trim decoder, flip search and trim search of the dac bench
# ---------------------------------------------------------------------------
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from laceye.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_dac", ROOT / "benches" / "dac.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7


# ---------------------------------------------------------------------------
# Trim decoder
# ---------------------------------------------------------------------------

def test_decoder_at_trim_zero():
    levels = bench.decoder_levels(0, VDD)
    assert levels["xdac.trimb6"] == VDD and levels["xdac.b6"] == 0
    for k in range(6):
        assert levels[f"xdac.trimb{k}"] == VDD
        assert levels[f"xdac.b{k}x"] == VDD and levels[f"xdac.b{k}"] == VDD
        assert levels[f"xdac.bb{k}"] == 0


def test_decoder_of_a_negative_trim():
    levels = bench.decoder_levels(-32, VDD)
    assert levels["xdac.trimb5"] == 0 and levels["xdac.b5"] == 0 and levels["xdac.bb5"] == VDD
    assert levels["xdac.b4"] == VDD and levels["xdac.b6"] == 0


def test_decoder_of_a_positive_trim_inverts_the_unset_bits():
    levels = bench.decoder_levels(5, VDD)
    assert levels["xdac.trimb6"] == 0 and levels["xdac.b6"] == VDD
    assert [levels[f"xdac.b{k}"] for k in range(6)] == [VDD, 0, VDD, 0, 0, 0]
    assert [levels[f"xdac.bb{k}"] for k in range(6)] == [0, VDD, 0, VDD, VDD, VDD]
    assert levels["xdac.trimb0"] == 0 and levels["xdac.trimb1"] == VDD


def solved_at_trim_zero():
    solved = {node: level + 1e-6 for node, level in bench.decoder_levels(0, VDD).items()}
    solved.update({"amp": 0.34, "xdac.t0": 0.14, "xdac.mb3": 0.039})
    return solved


def test_trim_nodesets_replace_only_the_decoder():
    starts = {"amp": 0.34, "xdac.t0": 0.14, "xdac.mb3": 0.039, "xdac.b5": VDD}
    nodesets = bench.trim_nodesets(starts, solved_at_trim_zero(), -32, VDD)
    assert nodesets["xdac.b5"] == 0 and nodesets["xdac.trimb5"] == 0
    assert nodesets["amp"] == 0.34 and nodesets["xdac.mb3"] == 0.039


def test_trim_nodesets_refuse_a_decoder_that_does_not_match():
    solved = solved_at_trim_zero()
    solved["xdac.bb2"] = VDD
    with pytest.raises(SimulationError):
        bench.trim_nodesets({}, solved, 3, VDD)
    del solved["xdac.bb2"]
    with pytest.raises(SimulationError):
        bench.trim_nodesets({}, solved, 3, VDD)


# ---------------------------------------------------------------------------
# Start of the flip search
# ---------------------------------------------------------------------------

def test_start_point_is_the_nearest_grid_point():
    assert bench.start_point(0.455, 0.45, 0.46, 7) == 64
    assert bench.start_point(0.4525, 0.45, 0.46, 7) == 32
    assert bench.start_point(0.45005, 0.45, 0.46, 7) == 1
    assert bench.start_point(0.47, 0.45, 0.46, 7) == 127
    assert bench.start_point(0.40, 0.45, 0.46, 8) == 1


@pytest.mark.parametrize("drive, low, high", [
    (float("nan"), 0.45, 0.46), (0.455, 0.46, 0.45), (0.455, 0.45, 0.45),
])
def test_start_point_refuses_a_garbled_bracket(drive, low, high):
    with pytest.raises(ValueError):
        bench.start_point(drive, low, high, 7)


def test_the_search_refuses_a_start_off_the_inner_grid():
    for start in (0, 128):
        with pytest.raises(ValueError):
            bench.flip_body(VDD, 16, 0.40, 0.46, 7, start=start)


# ---------------------------------------------------------------------------
# Flip search in ngspice, with a comparison in place of the monitor
# ---------------------------------------------------------------------------

LOW, HIGH = 0.4633516, 0.4923275


def bisection(threshold, steps, path):
    """Final interval of the plain bisection with the same decisions."""
    low, high = LOW, HIGH
    for _ in range(steps):
        middle = (low + high) / 2
        decision = middle < threshold if path == "amp" else middle > threshold
        if decision == (path == "amp"):
            low = middle
        else:
            high = middle
    return low, high


def search_deck(threshold, steps, path, start):
    """The bench's search with the monitor's decision replaced by a
    comparison of the line source against a threshold, on a resistor."""
    body = bench.flip_body(VDD, 7, LOW, HIGH, steps, path, start)
    decide = bench.slicer.indent(bench.slicer.decide(VDD))
    if decide not in body:
        raise AssertionError("the search does not hold the monitor's decision")
    compare = "lt" if path == "amp" else "gt"
    body = body.replace(decide, f"  let count = count + 1\n  let high = mid {compare} {threshold:.9f}")
    return "\n".join([
        "flip search check", "Vline drive 0 0.35", "Rline drive pad 50", "Rload pad 0 1k",
        "Ramp pad amp 1", "Ramp2 amp 0 1k", "Vsel sel 0 0", "Rsel sel 0 1k",
        ".control", "let count = 0", body, 'echo "COUNT $&count"', ".endc", ".end", ""])


def run_search(ngspice, folder, threshold, steps, path, start=None):
    deck = folder / "search.sp"
    deck.write_text(search_deck(threshold, steps, path, start))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={"PATH": str(Path(ngspice).parent), "HOME": str(folder)})
    found = {tag: float(value) for tag, value in
             re.findall(r"^(DRIVE|COUNT) \S* ?(\S+)$", result.stdout, re.MULTILINE)}
    if "DRIVE" not in found:
        raise AssertionError(f"the search printed no drive:\n{result.stdout[-2000:]}")
    return found["DRIVE"], int(found["COUNT"])


@pytest.mark.parametrize("path", ["amp", "pad"])
@pytest.mark.parametrize("offset", [-50.3, -9.6, -1.4, 0.3, 2.7, 11.2, 60.8])
def test_the_search_ends_where_the_bisection_does(ngspice, tmp_path, path, offset):
    grid = (HIGH - LOW) / 128
    threshold = (LOW + HIGH) / 2 + offset * grid
    drive, count = run_search(ngspice, tmp_path, threshold, 7, path)
    low, high = bisection(threshold, 7, path)
    assert drive == pytest.approx((low + high) / 2, abs=2e-6)
    if abs(offset) < 2:
        assert count <= 4


@pytest.mark.parametrize("start, offset", [(20, -1.4), (20, 30.3), (110, 4.6), (110, -70.2)])
def test_the_search_from_another_start_in_both_directions(ngspice, tmp_path, start, offset):
    grid = (HIGH - LOW) / 256
    threshold = LOW + (start + offset) * grid
    drive, count = run_search(ngspice, tmp_path, threshold, 8, "amp", start)
    low, high = bisection(threshold, 8, "amp")
    assert drive == pytest.approx((low + high) / 2, abs=2e-6)
    assert count <= 2 * 8


def test_a_flip_beyond_the_bracket_ends_at_its_edge(ngspice, tmp_path):
    drive, _ = run_search(ngspice, tmp_path, HIGH + 0.01, 7, "amp")
    grid = (HIGH - LOW) / 128
    assert bench.dac.edge_of_bracket(drive, LOW, HIGH, 7)
    assert drive == pytest.approx(HIGH - grid / 2, abs=2e-6)


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

class Decisions(bench.Bench):
    """The bench's trim search on a monitor that reads high below `flip`."""

    def __init__(self, flip):
        self.flip_code = flip
        self.asked = []

    def decide(self, trim):
        self.asked.append(trim)
        return trim < self.flip_code


@pytest.mark.parametrize("flip", [-63, -17, -3, 0, 1, 12, 63])
def test_trim_search_finds_the_lowest_code_that_reads_low(flip):
    work = Decisions(flip)
    assert work.trim_search() == flip
    assert len(work.asked) == 7 and work.asked[0] == 0


def test_trim_search_reports_a_monitor_that_never_flips():
    assert Decisions(100).trim_search() == 64
    assert Decisions(-100).trim_search() == -63
