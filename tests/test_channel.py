# ---------------------------------------------------------------------------
# test_channel.py  pkg_channel loss, pulse and generator checks
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT      = pathlib.Path(__file__).resolve().parent.parent
NETLIST   = ROOT / "circuits" / "pkg_channel.sp"
GENERATOR = ROOT / "channel" / "gen_channel.py"

PORT_OHM    = 50.0
LENGTH_MM   = 20.0
LOSS_DB     = -5.0
LOSS_TOL_DB = 0.3

# microstrip on organic build-up, phase delay at 8 GHz
DELAY_HZ       = 8e9
DELAY_PS_MM    = (5.2, 5.5)

# sqrt(L/C) over the whole band, |Z0| where the DC resistance no longer counts
IMPEDANCE_OHM  = 50.0
IMPEDANCE_TOL  = 0.15
REACTIVE_BAND  = (0.1e9, 16e9)
Z0_BAND        = (1e9, 16e9)

# open and short runs, from near DC so that the phase unwraps
TERMINATION_STEP = 25e6
TERMINATION_STOP = 16e9

# trapezoid pulse, 62.5 ps between half-amplitude points, 16 ps 10-90 edges
PULSE_DELAY = 50e-12
PULSE_EDGE  = 20e-12
PULSE_WIDTH = 62.5e-12

# frequency grid of the inverse FFT, a 40 ns period
AC_STEP = 25e6
AC_STOP = 100e9

# agreement of .tran and the inverse FFT of .ac
PEAK_TOL      = 0.03
RMS_TOL       = 0.02
EDGE_TIME_TOL = 3e-12
COMPARE_STOP  = 1.2e-9


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def run_deck(ngspice, work, name, body, vectors):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    deck = [f"* pkg_channel {name}", f".include {NETLIST}", *body,
            ".control", "set wr_singlescale", "run", f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc", ".end"]
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(work)),
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"error|abort|too small", log, re.IGNORECASE), log[-2000:]
    return np.loadtxt(work / f"{name}.txt")


def victim_bench(source):
    """Victim driven through 50 ohm, every other port in 50 ohm."""
    return [
        f"Vs src 0 {source}",
        f"Rs src v_in {PORT_OHM:g}",
        *(f"R{port} {port} 0 {PORT_OHM:g}" for port in ("v_out", "a_in", "a_out", "b_in", "b_out")),
        "Vdd vdd 0 0.7",
        "Xch a_in a_out v_in v_out b_in b_out vdd 0 pkg_channel",
    ]


@pytest.fixture(scope="module")
def responses(ngspice, tmp_path_factory):
    work = tmp_path_factory.mktemp("channel")
    points = int(round(AC_STOP / AC_STEP)) + 1
    ac = run_deck(ngspice, work, "ac", victim_bench("dc 0 ac 1") + [f".ac lin {points} 0 {AC_STOP:g}"],
                  ["v(v_out)"])
    pulse = (f"PULSE(0 1 {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
             f"{PULSE_WIDTH - PULSE_EDGE:g} 1)")
    tran = run_deck(ngspice, work, "tran", victim_bench(pulse) + [f".tran 1p {COMPARE_STOP:g} 0 1p"],
                    ["v(v_out)"])
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2], tran[:, 0], tran[:, 1]


@pytest.fixture(scope="module")
def terminations(ngspice, tmp_path_factory):
    """Victim input impedance with its far end open and shorted, neighbours in 50 ohm."""
    work = tmp_path_factory.mktemp("terminations")
    body = []
    for case, far in (("open", "v_out_open"), ("short", "0")):
        body += [f"Iin_{case} 0 v_in_{case} dc 0 ac 1",
                 f"Xch_{case} a_in_{case} a_out_{case} v_in_{case} {far} b_in_{case} b_out_{case} "
                 "vdd 0 pkg_channel"]
        body += [f"R{port}_{case} {port}_{case} 0 {PORT_OHM:g}" for port in ("a_in", "a_out", "b_in", "b_out")]

    # The open line has no other DC path, and 1 Gohm moves its input
    # impedance by less than 1e-5 at the first frequency.
    body += ["Rdc_open v_in_open 0 1e9", "Vdd vdd 0 0.7"]
    points = int(round(TERMINATION_STOP / TERMINATION_STEP))
    body.append(f".ac lin {points} {TERMINATION_STEP:g} {TERMINATION_STOP:g}")
    data = run_deck(ngspice, work, "terminations", body, ["v(v_in_open)", "v(v_in_short)"])
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


# ---------------------------------------------------------------------------
# Pulse comparison
# ---------------------------------------------------------------------------
def pulse_spectrum(freq):
    """Fourier transform of the 1 V trapezoid, in V s."""
    centre = PULSE_DELAY + PULSE_EDGE + (PULSE_WIDTH - PULSE_EDGE) / 2
    return PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE) \
        * np.exp(-2j * np.pi * freq * centre)


def fft_pulse(freq, transfer):
    step = freq[1] - freq[0]
    assert freq[0] == 0 and np.allclose(np.diff(freq), step, rtol=1e-6)

    # zero-padded past 100 GHz for 0.625 ps samples, where both the channel and
    # the pulse spectrum are near zero
    samples = 16 * (len(freq) - 1)
    values = np.fft.irfft(transfer * pulse_spectrum(freq), n=samples) * samples * step
    return np.arange(samples) / (samples * step), values


def rising_crossing(time, values):
    """Time at which the rising edge first reaches half the peak."""
    level = np.max(values) / 2
    index = int(np.argmax(values >= level))
    return np.interp(level, values[index - 1:index + 1], time[index - 1:index + 1])


def compare(reference_time, reference, time, values):
    """Relative peak error, RMS error over the reference peak, and edge-time error."""
    inside = reference_time <= COMPARE_STOP
    reference_time, reference = reference_time[inside], reference[inside]
    resampled = np.interp(reference_time, time, values)
    peak = np.max(np.abs(reference))
    return (abs(np.max(resampled) - np.max(reference)) / peak,
            np.sqrt(np.mean((resampled - reference) ** 2)) / peak,
            abs(rising_crossing(reference_time, resampled) - rising_crossing(reference_time, reference)))


def agrees(errors):
    peak, rms, timing = errors
    return peak <= PEAK_TOL and rms <= RMS_TOL and timing <= EDGE_TIME_TOL


# ---------------------------------------------------------------------------
# Line constants from open and short runs
# ---------------------------------------------------------------------------
def line_constants(freq, z_open, z_short, length_mm):
    """Characteristic impedance and propagation constant per mm of a uniform line.

    z_open and z_short are the input impedances with the far end open and
    shorted, on a rising grid that starts well below the first quarter wave.
    """
    freq, z_open, z_short = (np.asarray(value) for value in (freq, z_open, z_short))
    if freq.ndim != 1 or freq.size < 2 or z_open.shape != freq.shape or z_short.shape != freq.shape:
        raise ValueError("frequency, open and short impedances must be equal 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z_open)) and np.all(np.isfinite(z_short))):
        raise ValueError("non-finite frequency or impedance")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequency grid must be positive and rising")

    z0 = np.sqrt(z_open * z_short)
    z0 = np.where(z0.real < 0, -z0, z0)
    angle = np.arctanh(z_short / z0)

    # The phase is continued from the first point, which therefore has to lie
    # below an eighth of a wave, and the grid has to step by less than that.
    first = angle.imag[0]
    step = first / freq[0] * np.max(np.diff(freq))
    if not 0 < first < np.pi / 4 or step > np.pi / 4:
        raise ValueError("the grid starts too high or steps too coarsely to follow the phase")
    phase = np.unwrap(angle.imag, period=np.pi)
    if np.any(np.diff(phase) <= 0):
        raise ValueError("the phase of the line does not grow with frequency")
    return z0, (angle.real + 1j * phase) / length_mm


def delay_per_mm(freq, gamma):
    """Phase delay in s/mm."""
    return gamma.imag / (2 * np.pi * np.asarray(freq))


def reactive_impedance(z0, gamma):
    """sqrt(L/C) from the series and shunt reactances, losses left out."""
    series, shunt = gamma * z0, gamma / z0
    return np.sqrt(series.imag / shunt.imag)


def worst_deviation(values, nominal):
    """Signed relative deviation from nominal of largest size."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    deviation = values / nominal - 1
    return float(deviation[np.argmax(np.abs(deviation))])


def in_band(freq, band):
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not inside.any() or freq[inside][0] > band[0] * 1.01 or freq[inside][-1] < band[1] * 0.99:
        raise ValueError(f"the grid does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return inside


def rlgc_terminations(freq, resistance, inductance, conductance, capacitance, length_mm):
    """Open and short input impedances of a line with constant RLGC per mm."""
    omega = 2 * np.pi * freq
    series = resistance + 1j * omega * inductance
    shunt = conductance + 1j * omega * capacitance
    z0, gamma = np.sqrt(series / shunt), np.sqrt(series * shunt)
    return z0 / np.tanh(gamma * length_mm), z0 * np.tanh(gamma * length_mm), z0, gamma


GRID = np.arange(1, 641) * 25e6


@pytest.mark.parametrize("inductance, capacitance, impedance, delay", [
    (300e-12, 120e-15, 50.0, 6.0e-12),
    (150e-12, 240e-15, 25.0, 6.0e-12),
    (300e-12, 30e-15, 100.0, 3.0e-12),
])
def test_line_constants_of_a_known_line(inductance, capacitance, impedance, delay):
    z_open, z_short, z0, gamma = rlgc_terminations(GRID, 0.4, inductance, 1e-5, capacitance, LENGTH_MM)
    found_z0, found_gamma = line_constants(GRID, z_open, z_short, LENGTH_MM)
    assert np.allclose(found_z0, z0, rtol=1e-9)
    assert np.allclose(found_gamma, gamma, rtol=1e-9)
    assert np.allclose(reactive_impedance(found_z0, found_gamma), impedance, rtol=1e-9)

    # the resistance raises the low-frequency phase delay, which must settle to sqrt(LC)
    found_delay = delay_per_mm(GRID, found_gamma)
    assert found_delay[-1] == pytest.approx(delay, rel=2e-3)
    assert found_delay[0] > 1.1 * delay


def test_line_constants_of_a_lossless_line_over_several_waves():
    z_open, z_short, _, _ = rlgc_terminations(GRID, 0.0, 265e-12, 0.0, 106e-15, LENGTH_MM)
    z0, gamma = line_constants(GRID, z_open, z_short, LENGTH_MM)
    assert np.allclose(delay_per_mm(GRID, gamma), 5.3e-12, rtol=1e-9)
    assert np.allclose(z0.real, 50.0, rtol=1e-9)


def test_line_constants_refuse_bad_input():
    z_open, z_short, _, _ = rlgc_terminations(GRID, 0.4, 300e-12, 0.0, 120e-15, LENGTH_MM)
    with pytest.raises(ValueError):
        line_constants(GRID, z_short, z_open, LENGTH_MM)
    with pytest.raises(ValueError):
        line_constants(GRID[:-1], z_open, z_short, LENGTH_MM)
    garbled = z_open.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        line_constants(GRID, garbled, z_short, LENGTH_MM)
    with pytest.raises(ValueError):
        line_constants(GRID[::-1], z_open[::-1], z_short[::-1], LENGTH_MM)
    coarse = np.arange(1, 5) * 4e9
    z_open, z_short, _, _ = rlgc_terminations(coarse, 0.4, 300e-12, 0.0, 120e-15, LENGTH_MM)
    with pytest.raises(ValueError):
        line_constants(coarse, z_open, z_short, LENGTH_MM)


def test_worst_deviation_picks_the_largest_either_way():
    assert worst_deviation([45.0, 58.0], 50.0) == pytest.approx(0.16)
    assert worst_deviation([58.0, 45.0], 50.0) == pytest.approx(0.16)
    assert worst_deviation([40.0, 53.0], 50.0) == pytest.approx(-0.20)
    assert worst_deviation([53.0, 40.0], 50.0) == pytest.approx(-0.20)
    with pytest.raises(ValueError):
        worst_deviation([], 50.0)
    with pytest.raises(ValueError):
        worst_deviation([50.0, np.nan], 50.0)


def test_in_band_refuses_a_short_grid():
    assert in_band(GRID, (0.1e9, 16e9)).sum() == 637
    with pytest.raises(ValueError):
        in_band(GRID, (0.1e9, 20e9))
    with pytest.raises(ValueError):
        in_band(GRID[10:], (0.1e9, 16e9))


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
def test_victim_loss_at_8ghz(responses):
    freq, transfer, _, _ = responses
    index = int(np.argmin(np.abs(freq - 8e9)))
    assert abs(freq[index] - 8e9) < 1.0
    loss = 20 * np.log10(abs(2 * transfer[index]))
    assert abs(loss - LOSS_DB) <= LOSS_TOL_DB, f"S21 at 8 GHz is {loss:.2f} dB"


def test_dc_gain_and_passivity(responses):
    freq, transfer, _, _ = responses
    # 3 ohm of line between two 50 ohm ports
    assert 20 * np.log10(abs(2 * transfer[0])) == pytest.approx(20 * np.log10(100 / 103), abs=0.02)
    assert np.all(np.abs(2 * transfer) <= 1.0 + 1e-9)


def test_pulse_matches_fft_of_s21(responses):
    freq, transfer, time, values = responses
    reference_time, reference = fft_pulse(freq, transfer)
    errors = compare(reference_time, reference, time, values)
    assert agrees(errors), "peak %.4f, rms %.4f of peak, edge time %.2f ps" % (
        errors[0], errors[1], errors[2] * 1e12)

    # the rising edge arrives after about 105 ps of flight
    arrival = rising_crossing(reference_time, reference) - (PULSE_DELAY + PULSE_EDGE / 2)
    assert 98e-12 < arrival < 114e-12, f"edge delay {arrival * 1e12:.1f} ps"


def test_compare_rejects_gain_and_delay_errors(responses):
    freq, transfer, time, values = responses
    reference_time, reference = fft_pulse(freq, transfer)
    assert not agrees(compare(reference_time, reference, time, 2 * values))
    assert not agrees(compare(reference_time, reference, time, 0.5 * values))
    assert not agrees(compare(reference_time, reference, time + 10e-12, values))
    assert not agrees(compare(reference_time, reference, time - 10e-12, values))


def test_delay_per_mm(terminations):
    freq, z_open, z_short = terminations
    z0, gamma = line_constants(freq, z_open, z_short, LENGTH_MM)
    index = int(np.argmin(np.abs(freq - DELAY_HZ)))
    assert abs(freq[index] - DELAY_HZ) < 1.0
    delay = delay_per_mm(freq, gamma)[index] * 1e12
    assert DELAY_PS_MM[0] <= delay <= DELAY_PS_MM[1], f"{delay:.3f} ps/mm at 8 GHz"


def test_impedance_from_0p1_to_16ghz(terminations):
    freq, z_open, z_short = terminations
    z0, gamma = line_constants(freq, z_open, z_short, LENGTH_MM)
    reactive = reactive_impedance(z0, gamma)[in_band(freq, REACTIVE_BAND)]
    magnitude = np.abs(z0)[in_band(freq, Z0_BAND)]
    worst_reactive = worst_deviation(reactive, IMPEDANCE_OHM)
    worst_magnitude = worst_deviation(magnitude, IMPEDANCE_OHM)
    assert abs(worst_reactive) <= IMPEDANCE_TOL, (
        f"sqrt(L/C) {reactive.min():.1f} to {reactive.max():.1f} ohm")
    assert abs(worst_magnitude) <= IMPEDANCE_TOL, f"|Z0| {magnitude.min():.1f} to {magnitude.max():.1f} ohm"


def test_netlist_is_current(tmp_path):
    fresh = tmp_path / "pkg_channel.sp"
    subprocess.run([sys.executable, str(GENERATOR), "--output", str(fresh)], check=True, timeout=60)
    committed, generated = NETLIST.read_text().splitlines(), fresh.read_text().splitlines()
    assert "generated by channel/gen_channel.py" in "\n".join(committed[:5]).lower()
    assert len(committed) == len(generated)
    numbers = re.compile(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(f|p|n|u|m|k|meg)?$")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}

    def value(word):
        match = numbers.match(word)
        return float(match.group(1)) * scale[match.group(2)]

    for old, new in zip(committed, generated):
        if old.startswith("*") or not old.strip():
            continue
        old_words, new_words = old.split(), new.split()
        assert old_words[:-1] == new_words[:-1]
        if numbers.match(old_words[-1]):
            assert value(old_words[-1]) == pytest.approx(value(new_words[-1]), rel=1e-3)
        else:
            assert old_words[-1] == new_words[-1]


def test_coupling_only_between_neighbours():
    body = [line.split() for line in NETLIST.read_text().splitlines()
            if line.strip() and not line.startswith(("*", "."))]
    couplings = [words for words in body if words[0].upper().startswith("K")]
    sections = sum(1 for words in body if re.fullmatch(r"Lv\d+", words[0]))
    assert sections >= 40
    assert len(couplings) == 2 * sections
    for name, first, second, k in couplings:
        index = first[2:]
        assert (first, second) in ((f"La{index}", f"Lv{index}"), (f"Lv{index}", f"Lb{index}"))
        assert float(k) == pytest.approx(0.10)

    scale = {"f": 1e-15}
    capacitance = {words[0]: float(words[3][:-1]) * scale[words[3][-1]] for words in body
                   if words[0].startswith("C") and words[3].endswith("f")}
    for index in (0, sections // 2, sections):
        victim = capacitance[f"Cv{index}"] + capacitance[f"Cav{index}"] + capacitance[f"Cvb{index}"]
        outer = capacitance[f"Ca{index}"] + capacitance[f"Cav{index}"]
        assert capacitance[f"Cav{index}"] / victim == pytest.approx(0.05, rel=1e-3)
        assert capacitance[f"Cvb{index}"] / victim == pytest.approx(0.05, rel=1e-3)
        assert outer == pytest.approx(victim, rel=1e-3)
    assert not any(re.fullmatch(r"Cab\d+", name) for name in capacitance)


def test_netlist_avoids_line_models_and_eq():
    body = [line.split() for line in NETLIST.read_text().splitlines()
            if line.strip() and not line.startswith(("*", "."))]
    assert {words[0][0].upper() for words in body} <= {"R", "L", "C", "K"}
    nets = {net.lower() for words in body if words[0][0].upper() != "K" for net in words[1:3]}
    assert "eq" not in nets


@pytest.mark.parametrize("argument", [["--sections", "forty"], ["--sections", "12"], ["--sections"],
                                      ["--sectoins", "40"]])
def test_generator_refuses_garbled_argument(tmp_path, argument):
    target = tmp_path / "pkg_channel.sp"
    result = subprocess.run([sys.executable, str(GENERATOR), "--output", str(target), *argument],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not target.exists()
