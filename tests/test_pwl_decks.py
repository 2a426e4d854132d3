# ---------------------------------------------------------------------------
# test_pwl_decks.py  block bench decks without source breakpoints
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from laceye import characterise, clock_path, dll, lane, lock
from laceye.prbs import prbs7
from laceye.tx_stimulus import FAR_LANE_DELAY, PERIOD, UI, transmitter_sources

ROOT = Path(__file__).resolve().parents[1]
VDD  = 0.7
TT   = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": VDD}
BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0], dtype=np.uint8)


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(text):
    """Corners of every PWL and B source, keyed by name without its V or B."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for name, body in re.findall(r"^V(\S+) \S+ \S+ PWL\(([^)]*)\)", joined, re.MULTILINE | re.I):
        numbers = [float(word) for word in body.split()]
        found[name.lower()] = ("pwl", numbers[0::2], numbers[1::2])
    for name, body in re.findall(r"^B(\S+) \S+ \S+ V=pwl\(time, ([^)]*)\)", joined, re.MULTILINE):
        numbers = [float(word) for word in body.replace(",", " ").split()]
        found[name.lower()] = ("b", numbers[0::2], numbers[1::2])
    return found


def breakpoint_sources(text):
    return sorted(name for name, (kind, _, _) in sources(text).items() if kind == "pwl")


# ---------------------------------------------------------------------------
# Transmitter sources
# ---------------------------------------------------------------------------

def test_transmitter_sources_keep_their_corners_and_timing_without_breakpoints():
    plain = transmitter_sources(BITS, 100e-12, 3e-9, VDD, far=True)
    held = transmitter_sources(BITS, 100e-12, 3e-9, VDD, far=True, breakpoints=False)
    assert held[1:] == plain[1:]
    before, after = sources(plain.text), sources(held.text)
    names = {"ck0", "ck90", "ck180", "ck270", "rstb", *[f"w{k}" for k in range(8)]}
    assert set(before) == set(after) == names
    assert breakpoint_sources(held.text) == []
    for name in names:
        _, times, values = before[name]
        _, held_times, held_values = after[name]
        assert held_times[:-1] == pytest.approx(times, abs=1e-18)
        assert held_values[:-1] == pytest.approx(values)
        assert held_values[-1] == held_values[-2]


# ---------------------------------------------------------------------------
# Clock benches and block runs
# ---------------------------------------------------------------------------

def test_dll_deck_sets_no_breakpoints_and_releases_reset_at_its_time():
    text = dll.dll_deck("h.spice", "n.spice", VDD, 3e-9)
    found = sources(text)
    assert breakpoint_sources(text) == [] and set(found) == {"rc_ck0", "rst"}
    _, times, values = found["rst"]
    assert times[1:3] == pytest.approx([dll.RELEASE - 20e-12, dll.RELEASE])
    assert values[:4] == [0.0, 0.0, VDD, VDD]
    assert "Vrst rstb 0 0.7" in dll.dll_deck("h.spice", "n.spice", VDD, 3e-9, start_ic=0.35)


def test_received_clock_without_breakpoints_keeps_the_ck0_corners():
    plain = sources(dll.received_clock(VDD, 2e-9, "amp"))["rc_ck0"]
    held = sources(dll.received_clock(VDD, 2e-9, "amp", breakpoints=False))["rc_ck0"]
    assert plain[0] == "pwl" and held[0] == "b"
    assert held[1][:-1] == pytest.approx(plain[1], abs=1e-18)
    assert held[2][:-1] == pytest.approx(plain[2])


def test_lock_decks_set_no_breakpoints(tmp_path):
    assert breakpoint_sources(lock.open_deck("h.spice", "n.spice", VDD, 0.35, "open.dat")) == []
    deck, _ = lock.closed_deck("h.spice", "n.spice", TT, 0.35, 0.34, tmp_path, hold=True)
    found = sources(deck.read_text())
    assert breakpoint_sources(deck.read_text()) == []
    assert {"agg_ca", "agg_cb", "rstb_rx", "ck0", "ck270", "rstb"} <= set(found)
    assert "Xword" not in deck.read_text()


def test_held_clock_lane_neighbours_match_the_lane_deck(tmp_path):
    deck, first_ck0 = lock.closed_deck("h.spice", "n.spice", TT, 0.35, 0.34, tmp_path, hold=True)
    found = sources(deck.read_text())

    # the lane deck's neighbours on the same bit grid
    tx = transmitter_sources(np.zeros(8, dtype=np.uint8), first_ck0,
                             first_ck0 + lock.HELD_STOP + PERIOD, VDD, process="tt", far=True)
    first_edge = tx.pad_bit0_time - FAR_LANE_DELAY["tt"] - UI / 2
    first_edge -= np.floor((first_edge - UI) / UI) * UI
    bits = int(np.ceil(lock.HELD_STOP / UI)) + 4
    for key in ("ca", "cb"):
        plain = sources(lane.aggressor(f"agg_{key}", f"agg_{key}_in", lane.AGGRESSOR_SEEDS[key],
                                       bits, first_edge, VDD))[f"agg_{key}"]
        kind, times, values = found[f"agg_{key}"]
        assert kind == "b"
        assert times[:-1] == pytest.approx(plain[1], abs=1e-18)
        assert values[:-1] == pytest.approx(plain[2])


def test_clock_path_decks_set_no_breakpoints_on_the_clock():
    closed = clock_path.path_deck("h.spice", "n.spice", VDD, 0.35, {}, True, "x.dat", 2.75e-9)
    opened = clock_path.path_deck("h.spice", "n.spice", VDD, 0.35, {}, False, "x.dat", 1.4e-9)
    probe, _ = clock_path.probe_deck("h.spice", "n.spice", VDD, 0.35, {"dvt_a": 1}, "p.dat")
    assert breakpoint_sources(opened) == [] and breakpoint_sources(probe) == []
    assert sources(closed)["rc_ck0"][0] == "b" and sources(probe)["ph"][0] == "b"


@pytest.mark.parametrize("deck, sweep", [("lane_deck", "LANE"), ("lumped_deck", "LUMPED")])
def test_deskew_sweeps_set_no_breakpoints_and_keep_the_code_corners(deck, sweep):
    deskew = bench("deskew")
    text = getattr(deskew, deck)("h.spice", "n.spice", VDD, 0.35, "w.txt")
    found = sources(text)
    assert breakpoint_sources(text) == []
    for bit in range(deskew.BITS):
        corners = deskew.code_points(bit, VDD, getattr(deskew, sweep))
        _, times, values = found[f"code{bit}"]
        assert times[:-1] == pytest.approx([time for time, _ in corners], abs=1e-18)
        assert values[:-1] == pytest.approx([value for _, value in corners])


def test_deser_deck_sets_no_breakpoints(tmp_path):
    deser = bench("deser")
    text = deser.build_deck(tmp_path, "h.spice", "n.spice", VDD, prbs7(80, seed=1), 0, 100)
    assert breakpoint_sources(text) == []
    assert {"ph0", "ckw", "dk0_0", "q3_0"} <= set(sources(text))


def test_block_run_decks_set_no_breakpoints():
    corner = characterise.corner_settings("tt_0p70v_25c")
    text, _, _ = characterise.tx_deck("h.spice", "n.spice", corner)
    assert breakpoint_sources(text) == []
    assert {"agg_a", "ck0", "w7", "rstb"} <= set(sources(text))
    phases = characterise.phsel_deck("h.spice", "n.spice", VDD, 0.35)
    assert breakpoint_sources(phases) == [] and len(sources(phases)) == 8
