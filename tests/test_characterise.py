# ---------------------------------------------------------------------------
# test_characterise.py  block-run extraction on synthetic waveforms
# ---------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np
import pytest

from laceye import characterise as ch

PS = 1e-12
UI = ch.UI


class FakeTx(NamedTuple):
    word_cycle: float


TX = FakeTx(word_cycle=1.1e-9)


# ---------------------------------------------------------------------------
# Transmitter pulse
# ---------------------------------------------------------------------------

def bump(time, centre, height, width=40 * PS):
    return height * np.exp(-0.5 * ((time - centre) / (width / 2.355)) ** 2)


def doublet(time, centre, height):
    return bump(time, centre - 15 * PS, height) - bump(time, centre + 15 * PS, height)


def pad_wave(zero=0.18, one=0.50, peak=0.22, arrival=230 * PS, crosstalk=0.02, shift=0.0, tail=0.0):
    """Zero level, a pulse at PULSE_BIT, a crosstalk doublet at AGGRESSOR_BIT and a run of ones."""
    stop = ch.launch_time(TX, ch.ONES_LAST + 8)
    time = np.arange(0, stop, 1 * PS)
    pad = np.full(time.size, zero)
    pulse_at = ch.launch_time(TX, ch.PULSE_BIT) + arrival + shift
    pad += bump(time, pulse_at, peak)
    pad += tail * np.exp(-np.clip(time - pulse_at, 0, None) / 3e-9) * (time > pulse_at)
    centre = ch.launch_time(TX, ch.AGGRESSOR_BIT) + arrival
    pad += doublet(time, centre, crosstalk)
    start = ch.launch_time(TX, ch.ONES_FIRST) + arrival - UI / 2
    end = ch.launch_time(TX, ch.ONES_LAST) + arrival + UI / 2
    ramp = np.clip((time - start) / (20 * PS), 0, 1) * np.clip((end + 20 * PS - time) / (20 * PS), 0, 1)
    pad += (one - zero) * ramp
    return time, pad


def test_pulse_figures_of_a_known_pulse():
    time, pad = pad_wave()
    found = ch.pulse_figures(time, pad, TX, 0.345)
    victim = np.array(found["victim"])
    assert found["zero_v"] == pytest.approx(0.18, abs=1e-4)
    assert found["one_v"] == pytest.approx(0.50, abs=1e-3)
    assert found["idle_v"] == 0.345
    assert found["peak_mv"] == pytest.approx(220, abs=1)
    assert found["peak_ps"] == pytest.approx(230, abs=ch.DT * 1e12)
    assert victim.size == ch.WINDOW_BITS * ch.SAMPLES_PER_UI
    assert found["dt_ps"] * ch.SAMPLES_PER_UI == pytest.approx(62.5)


def test_pulse_figures_scale_and_shift_with_the_pulse():
    small = ch.pulse_figures(*pad_wave(peak=0.11), TX, 0.345)
    late = ch.pulse_figures(*pad_wave(shift=31.25 * PS), TX, 0.345)
    assert small["peak_mv"] == pytest.approx(110, abs=1)
    assert late["peak_ps"] == pytest.approx(261.25, abs=ch.DT * 1e12)


def test_pulse_figures_keep_the_crosstalk_sign():
    found = ch.pulse_figures(*pad_wave(), TX, 0.345)
    aggressor = np.array(found["aggressor"])
    grid = np.arange(aggressor.size) * ch.DT
    assert grid[np.argmax(aggressor)] < grid[np.argmin(aggressor)]
    time = np.arange(-200, 200) * PS
    assert aggressor.max() == pytest.approx(doublet(time, 0.0, 0.02).max(), abs=2e-4)


def test_pulse_figures_refuse_a_negative_pulse():
    with pytest.raises(ch.CharacteriseError, match="not positive"):
        ch.pulse_figures(*pad_wave(peak=-0.2), TX, 0.345)


def test_pulse_figures_refuse_a_pulse_that_has_not_decayed():
    with pytest.raises(ch.CharacteriseError, match="still holds"):
        ch.pulse_figures(*pad_wave(tail=0.02), TX, 0.345)


def test_pulse_figures_refuse_a_short_run():
    time, pad = pad_wave()
    keep = time < ch.launch_time(TX, ch.AGGRESSOR_BIT + 4)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_figures(time[keep], pad[keep], TX, 0.345)


def test_pulse_figures_refuse_a_garbled_wave():
    time, pad = pad_wave()
    pad[500] = np.nan
    with pytest.raises(ValueError):
        ch.pulse_figures(time, pad, TX, 0.345)


# ---------------------------------------------------------------------------
# Amplifier step
# ---------------------------------------------------------------------------

def amp_step(gain=-4.0, tau1=12 * PS, tau2=3 * PS, delay=2 * PS, zero=0.0, size=0.01):
    time = np.arange(0, 500 * PS, 0.5 * PS)
    pad = 0.35 + size * np.clip((time - 100 * PS) / (25 * PS), 0, 1)
    grid = np.arange(time[0], time[-1], ch.DT)
    response = ch.respond(grid, np.interp(grid, time, pad) - 0.35,
                          lambda t: ch.two_pole_step(t, tau1, tau2, delay, zero))
    out = 0.34 + gain * np.interp(time, grid, response)
    return time, pad, out


def test_fit_step_recovers_a_known_amplifier():
    found = ch.fit_step(*amp_step())
    assert found["gain"] == pytest.approx(-4.0, rel=0.01)
    reference = ch.two_pole_step(np.arange(ch.STEP_SAMPLES) * ch.DT, 12 * PS, 3 * PS, 2 * PS)
    assert np.max(np.abs(np.array(found["step"]) - reference)) < 0.04
    assert found["step"][0] == pytest.approx(0, abs=1e-9)
    assert found["step"][-1] == pytest.approx(1, abs=0.01)


def test_fit_step_sees_a_slower_amplifier():
    fast = ch.fit_step(*amp_step(tau1=10 * PS))
    slow = ch.fit_step(*amp_step(tau1=20 * PS))
    index = int(round(20 * PS / ch.DT))
    assert slow["step"][index] < fast["step"][index] - 0.2


def test_fit_step_refuses_a_flat_input():
    time, pad, out = amp_step(size=0.0)
    with pytest.raises(ch.CharacteriseError, match="did not step"):
        ch.fit_step(time, pad, out)


def test_two_pole_step_with_a_right_half_plane_zero_starts_the_wrong_way():
    t = np.arange(0, 100 * PS, PS)
    step = ch.two_pole_step(t, 12 * PS, 3 * PS, 0.0, -4 * PS)
    assert step[0] == pytest.approx(0, abs=1e-12)
    assert step[2] < 0 and step[-1] == pytest.approx(1, abs=1e-3)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_trim_table_mirrors_the_positive_half():
    positive = np.array([0.5, 3.5, 6.0, 9.5])
    table = ch.trim_table(positive)
    assert table.tolist() == pytest.approx([-9.0, -5.5, -3.0, 0.0, 3.0, 5.5, 9.0])


def test_trim_table_takes_a_measured_negative_half():
    positive = np.array([0.5, 3.5, 6.0, 9.5])
    negative = np.array([0.5, -2.0, -5.0, -8.5])
    table = ch.trim_table(positive, negative)
    assert table.tolist() == pytest.approx([-9.0, -5.5, -2.5, 0.0, 3.0, 5.5, 9.0])


@pytest.mark.parametrize("table, step, reversals", [
    ([-6.0, -3.0, 0.0, 2.0, 6.5], 4.5, 0),
    ([-6.0, -1.5, 0.0, 2.0, 4.0], 4.5, 0),
    ([-6.0, -3.0, 0.0, -0.5, 4.0], 4.5, 1),
])
def test_table_figures_find_the_largest_step_either_way(table, step, reversals):
    figures = ch.table_figures(table)
    assert figures["step_max_mv"] == pytest.approx(step)
    assert figures["reversals"] == reversals
    assert figures["range_pos_mv"] == pytest.approx(table[-1])
    assert figures["range_neg_mv"] == pytest.approx(-table[0])


def test_trim_table_refuses_garbled_thresholds():
    with pytest.raises(ch.CharacteriseError):
        ch.trim_table([0.0, float("nan"), 3.0])
    with pytest.raises(ch.CharacteriseError):
        ch.trim_table([0.0, 1.0, 3.0], [0.0, -1.0])


def test_sign_magnitude_sets_the_sign_bit_for_positive_codes():
    assert ch.sign_magnitude(5, 6) == 64 + 5
    assert ch.sign_magnitude(-5, 6) == 5
    assert ch.sign_magnitude(0, 5) == 0
    assert ch.sign_magnitude(31, 5) == 32 + 31
    with pytest.raises(ValueError):
        ch.sign_magnitude(32, 5)


def test_settle_tau_of_a_known_exponential():
    time = np.arange(0, 40e-9, 10 * PS)
    v = 0.34 + 0.16 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 3e-9))
    assert ch.settle_tau(time, v, 1e-9) == pytest.approx(3e-9, rel=0.01)
    assert ch.settle_tau(time, 0.68 - v, 1e-9) == pytest.approx(3e-9, rel=0.01)


def test_settle_tau_refuses_a_reference_that_does_not_move():
    time = np.arange(0, 10e-9, 10 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.settle_tau(time, np.full(time.size, 0.34), 1e-9)


def test_bisect_time_finds_the_sampling_instant():
    instant = 23.4 * PS
    found = ch.bisect_time(lambda step: step < instant, -20 * PS, 60 * PS, 10)
    assert found == pytest.approx(instant, abs=0.1 * PS)


def test_bisect_time_refuses_a_swapped_decision():
    with pytest.raises(ch.CharacteriseError):
        ch.bisect_time(lambda step: step > 10 * PS, -20 * PS, 60 * PS, 6)


@pytest.mark.parametrize("pipeline, cycles", [(0.44e-9, 3), (1.74e-9, 3), (1.76e-9, 4), (3.9e-9, 5)])
def test_latency_cycles_round_up_with_the_gearbox(pipeline, cycles):
    assert ch.latency_cycles(pipeline) == cycles


def test_latency_cycles_refuse_a_negative_latency():
    with pytest.raises(ch.CharacteriseError):
        ch.latency_cycles(-1e-10)


# ---------------------------------------------------------------------------
# Logs, sweeps and netlists
# ---------------------------------------------------------------------------

def test_results_read_every_tag():
    log = "Circuit\nRESULT t0 -0.1875\nRESULT t1 2.5\n"
    assert ch.results(log, ["t0", "t1"]) == {"t0": -0.1875, "t1": 2.5}


@pytest.mark.parametrize("log", [
    "RESULT t0 1.0\n",
    "RESULT t0 1.0\nRESULT t1 \n",
    "RESULT t0 1.0\nRESULT t1 abc\n",
    "RESULT t0 1.0\nRESULT t1 nan\n",
    "RESULT t0 1.0\nRESULT t1 2.0\nFAIL no decision\n",
])
def test_results_refuse_a_missing_or_garbled_value(log):
    with pytest.raises(ch.CharacteriseError):
        ch.results(log, ["t0", "t1"])


def test_read_sweep_reads_named_columns(tmp_path):
    (tmp_path / "curve.dat").write_text(" v-sweep v(pad) v(amp)\n 0 0.1 0.6\n 0.1 0.2 0.5\n 0.2 0.3 0.3\n")
    found = ch.read_sweep(tmp_path, "curve.dat", ["v(pad)", "v(amp)"])
    assert found["v(amp)"].tolist() == [0.6, 0.5, 0.3]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(pad)\n 0 0.1\n",
    " v-sweep v(pad) v(amp)\n 0 0.1 0.6\n 0.1 x 0.5\n 0.2 0.3 0.3\n",
    " v-sweep v(pad) v(amp)\n 0 0.1 0.6\n 0.1 0.2\n 0.2 0.3 0.3\n",
    " v-sweep v(pad)\n 0 0.1\n 0.1 0.2\n 0.2 0.3\n",
])
def test_read_sweep_refuses_a_missing_or_garbled_file(tmp_path, text):
    (tmp_path / "curve.dat").write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.read_sweep(tmp_path, "curve.dat", ["v(pad)", "v(amp)"])


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_sweep(tmp_path, "curve.dat", ["v(pad)"])


NETLIST = """* cells
.subckt rx_refgen rtrim0 rtrim1
+ ref vdd vss dvt_pd=0 dvt_pu=0
Npd ref term vss vss nmos_lvt l=20n nfin=9 delvtrand={dvt_pd} ; 9 fins
Npu ref term vdd vdd pmos_lvt l=20n nfin=12 delvtrand={dvt_pu}
Nsw a b c vss nmos_lvt l=20n nfin=1
.ends rx_refgen
"""


def test_subckt_and_matched_devices(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    text = ch.netlist_text(path)
    ports, body = ch.subckt(text, "rx_refgen")
    assert ports == ["rtrim0", "rtrim1", "ref", "vdd", "vss"]
    assert ch.matched_devices(text, "rx_refgen") == [("dvt_pd", 9), ("dvt_pu", 12)]
    with pytest.raises(ch.CharacteriseError):
        ch.subckt(text, "rx_amp")


def test_netlist_text_follows_includes_and_refuses_a_missing_file(tmp_path):
    (tmp_path / "refgen.sp").write_text(NETLIST)
    (tmp_path / "cells.sp").write_text(f".include {tmp_path / 'refgen.sp'}\n")
    assert "rx_refgen" in ch.netlist_text(tmp_path / "cells.sp")
    with pytest.raises(ch.CharacteriseError):
        ch.netlist_text(tmp_path / "none.sp")


def test_corner_settings_read_the_locked_corners():
    slow = ch.corner_settings("ss_0p665v_125c")
    assert slow["process"] == "ss" and slow["vdd"] == 0.665 and slow["rscale"] == 1.2
    with pytest.raises(ch.CharacteriseError):
        ch.corner_settings("tt_0p80v_25c")


def test_word_latency_places_each_word_in_the_stream():
    bits = ch.prbs7(24, seed=1)
    starts = [40e-12 + k * 62.5e-12 for k in range(4)]
    # words of bits 8..15 and 16..23, read 700 ps after their first decision
    first_decision = [starts[0] + 2 * ch.PERIOD, starts[0] + 4 * ch.PERIOD]
    edges = np.array(first_decision) + 700e-12
    words = np.array([bits[8:16], bits[16:24]])
    assert ch.word_latency(words, edges, bits, starts) == pytest.approx(700e-12)
    # a word read one period later counts the longer wait
    later = edges + np.array([0.0, ch.PERIOD])
    assert ch.word_latency(words, later, bits, starts) == pytest.approx(950e-12)


def test_word_latency_refuses_words_not_sent():
    bits = ch.prbs7(24, seed=1)
    words = np.array([1 - bits[8:16]])
    with pytest.raises(ch.CharacteriseError):
        ch.word_latency(words, np.array([2e-9]), bits, [0.0] * 4)


def test_simulate_retries_a_failed_operating_point_with_gmin_stepping(tmp_path, monkeypatch):
    texts = []

    def fake_run(deck, folder):
        texts.append(deck.read_text())
        if len(texts) == 1:
            deck.with_suffix(".log").write_text("Error: The operating point could not be simulated\n")
            raise ch.spice.SimulationError("op failed")
        return "RESULT x 1.0\n"

    monkeypatch.setattr(ch.spice, "run", fake_run)
    ch.STOPPED.clear()
    log = ch.simulate(tmp_path, "deck", ".options gminsteps=0 noopiter rshunt=1e10\n")
    assert ch.results(log, ["x"]) == {"x": 1.0}
    assert "gminsteps" not in texts[1] and "klu" in texts[1]


def test_simulate_fails_when_the_retry_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder):
        deck.with_suffix(".log").write_text("Error: The operating point could not be simulated\n")
        raise ch.spice.SimulationError("op failed")

    monkeypatch.setattr(ch.spice, "run", fake_run)
    ch.STOPPED.clear()
    with pytest.raises(ch.CharacteriseError, match="deck"):
        ch.simulate(tmp_path, "deck", ".options gminsteps=0 noopiter\n")


def test_simulate_starts_nothing_after_another_path_failed(tmp_path):
    ch.STOPPED.set()
    try:
        with pytest.raises(ch.CharacteriseError, match="not run"):
            ch.simulate(tmp_path, "deck", "* deck\n")
    finally:
        ch.STOPPED.clear()


@pytest.mark.parametrize("steps, sign, hit", [
    ([3.0, 2.5, 3.75], 1, False),
    ([3.0, 6.5, 3.0], 1, True),
    ([3.0, -1.0, 3.0], 1, True),
    ([3.0, -0.25, 0.5], 1, False),
    ([-3.0, -6.5, -3.0], -1, True),
    ([-3.0, -2.0, -3.0], -1, False),
])
def test_saturated_finds_a_bisection_at_its_bracket_end(steps, sign, hit):
    thresholds = np.concatenate([[0.0], np.cumsum(steps)])
    assert ch.saturated(thresholds, sign) is hit


def test_saturated_scales_with_the_bracket():
    thresholds = np.array([0.0, 7.25, 14.5])
    assert ch.saturated(thresholds, 1, 1)
    assert not ch.saturated(thresholds, 1, 4)


# ---------------------------------------------------------------------------
# Monitor trim from mon_dac
# ---------------------------------------------------------------------------

def monitor_fakes(monkeypatch, levels, offset="1.5"):
    """slicer.dac_trim_run gives levels (or raises them), the offset deck gives offset."""
    slicer = ch.bench_module("slicer")

    def fake_trim_run(folder, header, netlists, vdd):
        if isinstance(levels, Exception):
            raise levels
        return levels

    monkeypatch.setattr(slicer, "dac_trim_run", fake_trim_run)
    monkeypatch.setattr(ch.spice, "run", lambda deck, folder: f"RESULT t0 {offset}\n")
    ch.STOPPED.clear()
    return slicer


def test_monitor_table_is_the_dac_shift_against_trim_0(tmp_path, monkeypatch):
    codes = np.arange(-63, 64)
    levels = 0.35 + 2.26e-3 * np.where(codes > 0, codes + 0.5, codes - 0.5)
    slicer = monitor_fakes(monkeypatch, levels)
    table, figures = ch.monitor_table(slicer, tmp_path / "h.sp", tmp_path / "n.sp", 0.7, tmp_path)
    assert len(table) == 127 and table[63] == pytest.approx(0)
    assert table[64] == pytest.approx(4.52, abs=1e-3) and table[0] == pytest.approx(-63 * 2.26, abs=1e-3)
    assert figures["offset_mv"] == 1.5
    assert figures["range_neg_mv"] == pytest.approx(63 * 2.26, abs=1e-3)


def test_monitor_table_refuses_a_missing_level(tmp_path, monkeypatch):
    slicer = monitor_fakes(monkeypatch, 0.35 + 2e-3 * np.arange(-63, 63))
    with pytest.raises(ch.CharacteriseError, match="126 levels"):
        ch.monitor_table(slicer, tmp_path / "h.sp", tmp_path / "n.sp", 0.7, tmp_path)


def test_monitor_table_refuses_a_failed_string_run(tmp_path, monkeypatch):
    slicer = monitor_fakes(monkeypatch, ch.spice.SimulationError("mon_dac op did not converge"))
    with pytest.raises(ch.CharacteriseError, match="did not converge"):
        ch.monitor_table(slicer, tmp_path / "h.sp", tmp_path / "n.sp", 0.7, tmp_path)


def test_monitor_table_takes_the_string_model_levels(tmp_path, monkeypatch):
    levels = 0.35 + 2e-3 * np.arange(-63, 64)
    slicer = monitor_fakes(monkeypatch, levels, offset="-0.5")
    table, figures = ch.monitor_table(slicer, tmp_path / "h.sp", tmp_path / "n.sp", 0.7, tmp_path)
    assert table[0] == pytest.approx(-126, abs=1e-3) and table[-1] == pytest.approx(126, abs=1e-3)
    assert figures["offset_mv"] == -0.5
    assert figures["code64_trim0_v"] == pytest.approx(0.35)


# ---------------------------------------------------------------------------
# Kit, idle level and a file without mismatch
# ---------------------------------------------------------------------------

def test_models_folder_comes_from_pdk_root(tmp_path):
    (tmp_path / "asap7" / "models").mkdir(parents=True)
    assert ch.models_folder({"PDK_ROOT": str(tmp_path)}) == tmp_path / "asap7" / "models"


@pytest.mark.parametrize("environ, match", [({}, "PDK_ROOT is not set"),
                                            ({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
                                            ({"PDK_ROOT": "/nokit"}, "no ASAP7 models")])
def test_models_folder_fails_plainly_without_the_kit(environ, match):
    with pytest.raises(ch.CharacteriseError, match=match):
        ch.models_folder(environ)


def test_corner_files_name_the_kit_under_pdk_root(tmp_path, monkeypatch):
    (tmp_path / "kit" / "asap7" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    header, _ = ch.corner_files(ch.corner_settings("ss_0p665v_125c"), tmp_path / "run")
    assert f".include {tmp_path}/kit/asap7/models/ngspice/7nm_SS.pm" in header.read_text()
    assert f"osdi {tmp_path}/kit/asap7/models/osdi/bsimcmg.osdi" in (
        tmp_path / "run" / ".spiceinit").read_text()


def test_idle_deck_parks_the_driver_and_runs_no_pulse():
    corner = ch.corner_settings("tt_0p70v_25c")
    idle, _, _ = ch.tx_deck("header.sp", "cells.sp", corner, idle=True)
    pulse, _, _ = ch.tx_deck("header.sp", "cells.sp", corner)
    assert "Voe oe_s 0 0" in idle and "Voe oe_s 0 {vdd}" in pulse
    assert "wrdata" not in idle and 'RESULT idle $&idle' in idle


def test_idle_level_is_read_from_the_log():
    assert ch.results("RESULT idle 0.34985\n", ["idle"]) == {"idle": 0.34985}
    with pytest.raises(ch.CharacteriseError):
        ch.results("RESULT idle nan\n", ["idle"])


def test_a_parameter_file_without_mismatch_carries_no_device_lists(tmp_path):
    from laceye.model import link, nominal, params
    values = nominal.data()
    slicers = {cell: {key: value for key, value in values[cell].items() if key != "devices"}
               for cell in ("rx_slicer", "mon_slicer")}
    for cell in slicers:
        slicers[cell]["figures"] = {}
    slicers["rx_slicer"]["clk_to_q_ps"] = 20.0
    locked = {**values["dll"], "camp_v": 0.34}
    pulse = {**values["pulse"], "peak_mv": 200.0, "peak_ps": 300.0}
    parameters = ch.assemble({"corner": "tt_0p70v_25c", "vdd": 0.7}, pulse, values["amp"],
                             values["ref"], slicers, None, values["dac"], values["deskew"],
                             locked, 58.0, 3, 3, {})
    assert "amp_mismatch" not in parameters and "devices" not in parameters["rx_slicer"]
    assert "clk_to_q_ps" not in parameters["rx_slicer"]
    path = ch.write(parameters, tmp_path / "params.json")
    loaded = params.load(path)
    assert loaded.mon_slicer.clk_to_q_ps == values["mon_slicer"]["clk_to_q_ps"]
    assert loaded.dll.mon_phsel_delay_ps == 58.0
    link.Link(loaded, lanes=1, mismatch=False)
    with pytest.raises(params.ParameterError):
        link.Link(loaded, lanes=1, mismatch=True)


def test_run_raises_the_first_failure_of_its_paths(tmp_path, monkeypatch):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")

    def lock_waits_then_runs(*args, **kwargs):
        ch.STOPPED.wait(10)
        ch.simulate(tmp_path, "phsel", "* deck\n")

    def transmitter_fails(*args, **kwargs):
        raise ch.CharacteriseError("tx_idle: the operating point could not be simulated")

    monkeypatch.setattr(ch.lock, "run", lock_waits_then_runs)
    monkeypatch.setattr(ch, "transmitter", transmitter_fails)
    corner = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": 0.7}
    try:
        with pytest.raises(ch.CharacteriseError, match="tx_idle"):
            ch.run(tmp_path / "header.sp", tmp_path / "cells.sp", corner, tmp_path / "run")
    finally:
        ch.STOPPED.clear()


def test_idle_deck_reads_the_first_point_of_a_transient_that_holds_the_serialiser():
    corner = ch.corner_settings("ss_0p665v_125c")
    idle, _, _ = ch.tx_deck("header.sp", "cells.sp", corner, idle=True)
    control = idle[idle.index(".control"):]
    assert f"tran {ch.TX_STEP:.3g} {ch.TX_STEP:.3g}" in control
    assert "let idle = v(pad)[0]" in control and ".ic v(xtx.q0)=0" in idle
