# ---------------------------------------------------------------------------
# characterise.py  block runs that give the lane model its parameters
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from laceye import dll, lock, measure, spice, waves
from laceye.dac import MeasureError, tap_levels, trim_shift
from laceye.prbs import prbs7
from laceye.pwl import bits_to_points, clock_points, points_to_source
from laceye.tx_stimulus import FAR_LANE_DELAY, PERIOD, UI, WORD, transmitter_sources

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "lane.limits.toml"
SCHEMA  = "laceye-model/1"

CORE_CYCLE       = 2e-9
GEARBOX_CYCLES   = 2
SYNC_CYCLES      = 2
NOISE_MV_RMS     = 1.5
JITTER_PS_RMS    = 0.3
CODE_OHM         = 1000.0
SOURCE_OHM       = 50.0
AGGRESSOR_EDGE   = 20e-12
SAMPLES_PER_UI   = 32
DT               = UI / SAMPLES_PER_UI
JOBS             = int(os.environ.get("LACEYE_CHARACTERISE_JOBS", "2"))

# transmitter pulse run, in bits of the victim stream
PULSE_BIT        = 8
AGGRESSOR_BIT    = 28
WINDOW_BITS      = 20
ONES_FIRST       = 48
ONES_LAST        = 60
TAIL_LIMIT       = 0.03
TX_STEP          = 2e-12

# amplifier runs
STEP_SIZE        = 0.02
STEP_AT          = 100e-12
STEP_STOP        = 600e-12
STEP_SAMPLES     = 160
DVT_PROBE        = 5e-3

# slicer runs; the table bisects 8 mV in four steps, to 0.5 mV, from 1.25 mV
# below the previous code, so a step reads from -1 mV up and a bisection
# that ends in either end bucket is taken as out of its bracket
SLICER_STEP      = "2p"
TABLE_SCALE      = {"rx_slicer": 1}
TABLE_STEPS      = 4
TABLE_BELOW      = 0.00125
TABLE_ABOVE      = 0.00675
SYMMETRY_MV      = 1.5
DEVICE_DVT       = 0.020
DEVICE_SPAN      = 0.040
DEVICE_STEPS     = 6
SAMPLE_SPAN      = 40e-12
SAMPLE_STEPS     = 7
SAMPLE_SWING     = 0.02
SAMPLE_EDGE      = 5e-12

# reference trim
SETTLE_STEP_AT   = 1e-9
SETTLE_STOP      = 60e-9

# deserialiser latency run
DESER_GROUPS     = 6
DESER_DELAY      = 100e-12


class CharacteriseError(spice.SimulationError):
    """A block run whose output cannot give its parameter."""


# set when one path of a run has failed, so the other starts no more decks
STOPPED = threading.Event()


# ---------------------------------------------------------------------------
# Corner files outside signoff
# ---------------------------------------------------------------------------

def corner_settings(name):
    """Corner entry of the locked limits, as spice.corner() gives it under signoff."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == name:
            return {"corner": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                    "temp": float(entry["temp"]), **{key: float(value) for key, value
                                                     in entry["params"].items()}}
    raise CharacteriseError(f"no corner {name} in {LIMITS.name}")


def models_folder(environ=None):
    """ASAP7 model folder under $PDK_ROOT."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    folder = Path(root) / "asap7" / "models"
    if not folder.is_dir():
        raise CharacteriseError(f"no ASAP7 models under $PDK_ROOT ({folder})")
    return folder


def corner_files(settings, folder):
    """Header and cell netlist written the way signoff writes them for a command bench."""
    models = models_folder()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(
        f"* {settings['corner']}\n"
        f".include {models}/ngspice/7nm_{settings['process'].upper()}.pm\n"
        ".option seed=1\n"
        f".temp {settings['temp']:g}\n"
        f".param vdd={settings['vdd']:g}\n"
        f".param rscale={settings['rscale']:g}\n"
        f".param cscale={settings['cscale']:g}\n"
        f".param cwire={settings['cwire']:g}\n")
    cells = folder / "cells.sp"
    cells.write_text("".join(f".include {path}\n"
                             for path in sorted((ROOT / "circuits").glob("*.sp"))))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {models}/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    return header, cells


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def netlist_text(path, seen=None):
    """Text of a netlist with its .include files in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise CharacteriseError(f"missing netlist {path}")
    out = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if found and found.group(1).endswith(".sp") and "/models/" not in found.group(1):
            out.append(netlist_text(path.parent / found.group(1), seen))
        else:
            out.append(line)
    return "\n".join(out)


def subckt(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    lines, current = [], None
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and current is not None:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
            current = True
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return ports, body
                body.append(inner)
    raise CharacteriseError(f"no subcircuit {name} in the netlist")


def matched_devices(text, name):
    """(parameter, fins) of every device of a subcircuit that takes a delvtrand parameter."""
    _, body = subckt(text, name)
    devices = []
    for line in body:
        parameter = re.search(r"delvtrand=\{(\w+)\}", line)
        fins = re.search(r"\bnfin=(\d+)", line)
        if parameter and fins:
            devices.append((parameter.group(1), int(fins.group(1))))
    if not devices:
        raise CharacteriseError(f"{name} has no device with a delvtrand parameter")
    return devices


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def results(text, tags):
    """RESULT name value lines of a log; a missing, repeated-failure or garbled value fails."""
    failed = [line.strip() for line in text.splitlines() if line.startswith("FAIL")]
    if failed:
        raise CharacteriseError(failed[0])
    found = {}
    for name, value in re.findall(r"^RESULT (\w+) (\S+)\s*$", text, re.MULTILINE):
        found[name] = value
    values = {}
    for tag in tags:
        if tag not in found:
            raise CharacteriseError(f"no result {tag} in the log")
        try:
            values[tag] = float(found[tag])
        except ValueError:
            raise CharacteriseError(f"result {tag} is '{found[tag]}', not a number") from None
        if not math.isfinite(values[tag]):
            raise CharacteriseError(f"result {tag} is {found[tag]}")
    return values


def simulate(folder, name, text):
    if STOPPED.is_set():
        raise CharacteriseError(f"{name}: not run, another block run failed")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        return spice.run(deck, folder)
    except spice.SimulationError as error:
        failure = error
    log = deck.with_suffix(".log")
    found = log.read_text(errors="replace") if log.is_file() else ""

    # Source stepping alone is fast but has failed on some decks at ff, so an
    # operating point that fails is tried once more with gmin stepping.
    if "gminsteps=0 noopiter" in text and "operating point could not" in found:
        deck.write_text(text.replace("klu gminsteps=0 noopiter", "klu").replace(
            "gminsteps=0 noopiter", "klu"))
        try:
            return spice.run(deck, folder)
        except spice.SimulationError as error:
            failure = error
    raise CharacteriseError(f"{name}: {failure}") from None


def read_data(folder, name, names):
    try:
        return waves.read_wrdata(Path(folder) / name, names)
    except (OSError, waves.WaveformError) as error:
        raise CharacteriseError(str(error)) from None


def read_sweep(folder, name, names):
    """Columns of a wrdata file from a dc sweep, whose first column is the swept source."""
    path = Path(folder) / name
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such sweep file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise CharacteriseError(f"{path}: fewer than two sweep points")
    header = [word.lower() for word in rows[0]]
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: rows that do not match the header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise CharacteriseError(f"{path}: no column {', '.join(missing)}")
    return {name: table[:, header.index(name.lower())] for name in names}


def code_sources(prefix, nets, value, vdd):
    """Static code bits behind the code drivers' resistance, least significant bit first."""
    lines = []
    for bit, net in enumerate(nets):
        level = vdd * ((value >> bit) & 1)
        lines.append(f"V{prefix}{bit} {net}_s 0 {level:g}")
        lines.append(f"R{prefix}{bit} {net}_s {net} {CODE_OHM:g}")
    return "\n".join(lines)


def bench_module(name):
    """A bench script of benches/ loaded as a module, for its deck pieces."""
    path = ROOT / "benches" / f"{name}.py"
    specification = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def sign_magnitude(signed, magnitude_bits):
    """Register encoding of a signed code, the sign bit set for a positive code."""
    top = (1 << magnitude_bits) - 1
    if not -top <= signed <= top:
        raise ValueError(f"code {signed} is outside -{top}..{top}")
    return ((1 << magnitude_bits) | signed) if signed > 0 else -signed


# ---------------------------------------------------------------------------
# Transmitter pulse through pads and channel
# ---------------------------------------------------------------------------

def launch_time(tx, bit):
    """ck0 source edge of the bit's 4-UI slot plus its position in the slot."""
    return tx.word_cycle + WORD + bit * UI


def pulse_stream():
    bits = np.zeros(ONES_LAST + 8, dtype=np.uint8)
    bits[PULSE_BIT] = 1
    bits[ONES_FIRST:ONES_LAST + 1] = 1
    return bits


def amp_loads(slicer_clock="slck", slicers=True):
    """rx_amp output load: four data slicers on ref and the monitor through mon_inmux.

    Without the slicers, the slicer inputs and the monitor branch stand as the
    capacitance that they put on the amp output (four 10-fin gates and the mux)
    and on the pad. The static slicers cost a long transient a third of its
    CPU and do not reach the pad; the amp deck carries them.
    """
    trims = " ".join(["trim_lo"] * 7)
    if slicers:
        lines = [f"Xslc{k} ref amp {slicer_clock} {trims} q{k} qb{k} vdd vss rx_slicer"
                 for k in range(4)]
        lines += ["Xmux amp pad msel mon vdd vss mon_inmux",
                  f"Xmslc mon level {slicer_clock} mq mqb vdd vss mon_slicer"]
    else:
        return "Cslc_amp amp vss 5f\nCmon_pad pad vss 1f\nCw_amp amp vss {cwire}"
    lines += [f"Vslck {slicer_clock}_s 0 0", f"Rslck {slicer_clock}_s {slicer_clock} 200",
              "Vtrim trim_lo 0 0", "Vmsel msel_s 0 0", f"Rmsel msel_s msel {CODE_OHM:g}",
              "Vlevel level_s 0 {vdd/2}", "Rlevel level_s level 2k",
              *[f"Cw_{net} {net} vss {{cwire}}" for net in ("amp", "ref", "mon", "level")]]
    return "\n".join(lines)


def refgen_line(text, vdd, rtrim=0):
    """rx_refgen instance and its code drivers, with or without the reference trim ports."""
    ports, _ = subckt(text, "rx_refgen")
    trims = [port for port in ports if port.startswith("rtrim")]
    if not trims:
        return "Xref ref vdd vss rx_refgen", []
    nets = [f"rt{bit}" for bit in range(len(trims))]
    code = sign_magnitude(rtrim, len(trims) - 1)
    return (f"Xref {' '.join(nets)} ref vdd vss rx_refgen\n"
            + code_sources("rt", nets, code, vdd)), nets


def tx_deck(header, netlist, corner, idle=False):
    vdd = corner["vdd"]
    bits = pulse_stream()
    start = 100e-12
    stop_estimate = start + 2e-9 + bits.size * UI
    tx = transmitter_sources(bits, start, stop_estimate + PERIOD, vdd, process=corner["process"],
                             far=True, breakpoints=False)
    stop = launch_time(tx, ONES_LAST + 1) + 6 * UI + FAR_LANE_DELAY[corner["process"]]

    # neighbour a sends one bit centred where the victim's bit AGGRESSOR_BIT crosses its near pad
    aggressor = np.zeros(int(stop / UI) + 8, dtype=np.uint8)
    first = tx.pad_bit0_time - UI / 2
    aggressor[AGGRESSOR_BIT] = 1
    points = bits_to_points(aggressor, UI, 0.0, vdd, AGGRESSOR_EDGE, start=first)
    lines = [
        f"* transmitter pulse through pads and channel {corner['corner']}",
        f".include {header}", f".include {netlist}",
        *[f".include {ROOT / 'circuits/levels' / level}" for level in
          ("lane_tx.sp", "clock_lane.sp", "tx_dist.sp")],
        "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", tx.text,
        "* clock input: the word clock divider, the clock lane's driver input and",
        "* the routes to the far lane",
        "Xdiv ck0 rstb ckw vdd vss clk_div2",
        "Xcdrv ck0 vss cpad vdd vss tx_driver", "Ccpad cpad vss {120f*cscale}",
        "Xdist ck0 ck90 ck180 ck270 ckw nck0 nck90 nck180 nck270 nckw",
        "+ fck0 fck90 fck180 fck270 fckw vdd vss tx_dist",
        f"Voe oe_s 0 {0 if idle else '{vdd}'}", f"Roe oe_s oe {CODE_OHM:g}",
        "", "* victim lane, the far lane",
        "Xtx d0 d1 d2 d3 d4 d5 d6 d7 fck0 fck90 fck180 fck270 fckw oe pad_tx vdd vss lane_tx",
        "Xch agg_a_in agg_a_out pad_tx pad agg_b_in agg_b_out vdd vss pkg_channel",
        "Xterm pad vdd vss rx_term", "Xpad pad vdd vss pad_esd",
        "Xamp pad amp vdd vss rx_amp", amp_loads(slicers=False),
        "", "* neighbours, a with one bit, b at rest",
        points_to_source("agg_a", "agg_a_in", "vss", points, series=SOURCE_OHM,
                         breakpoints=False),
        "Vagg_b agg_b_s vss 0", f"Ragg_b agg_b_s agg_b_in {SOURCE_OHM:g}",
        *[f"X{net}_esd {net} vdd vss pad_esd" for net in ("agg_a_in", "agg_a_out", "agg_b_in", "agg_b_out")],
        "Xagg_a_term agg_a_out vdd vss rx_term", "Xagg_b_term agg_b_out vdd vss rx_term",
        *[f"Cw_{net} {net} vss {{cwire}}" for net in ("pad_tx", "pad", "ckw", "oe", "fck0", "fck90",
                                                       "fck180", "fck270", "fckw")],
        "",
        "* Every node gets 10 Gohm to ground, and gmin stepping is kept, because the",
        "* operating point of the serialiser and the channel failed under source stepping alone.",
        ".options klu rshunt=1e10",
        "",
        "* The serialiser starts sending zeros, so the line begins at its zero level.",
        "* The op would otherwise pick any flop state, and the channel's slow tail",
        "* would carry the step into the measured windows. The word ranks start at",
        "* zero too, because the op found none for them at ff.",
        ".ic v(xtx.q0)=0 v(xtx.q1)=0 v(xtx.q2)=0 v(xtx.q3)=0 v(xtx.ser)={vdd} v(xtx.drive)=0",
        ".ic " + " ".join(f"v(xtx.xser8.{rank}{bit})=0" for rank, bits in
                          (("l", range(8)), ("u", range(4, 8))) for bit in bits),
        ".control", "set wr_singlescale", "set wr_vecnames",
        *(idle_control() if idle else ["save v(pad) v(pad_tx)", f"tran {TX_STEP:.3g} {stop:.6e}",
                                           "wrdata tx.dat v(pad) v(pad_tx)"]),
        ".endc", ".end", ""]
    return "\n".join(lines), tx, stop


def idle_control():
    """Idle pad at the operating point of a deck with the driver parked.

    The idle level is read in a deck of its own, because an op after the
    pulse transient left the channel's near end floating above vdd. The
    point is a transient's first, because only that op holds the serialiser's
    .ic nodes, and a plain op of the flops did not converge at ss.
    """
    return ["save v(pad)", f"tran {TX_STEP:.3g} {TX_STEP:.3g}", "let idle = v(pad)[0]",
            'echo "RESULT idle $&idle"']


def pulse_figures(time, pad, tx, idle):
    """Zero, one and idle levels and the victim and aggressor responses on one grid.

    Both responses start at their bit's launch time (t0 = 0) and run WINDOW_BITS
    UI. The pulse must have decayed to TAIL_LIMIT of its peak at the end, and
    the level before each bit must agree with the zero level.
    """
    time, pad = measure._trace(time, pad)
    grid = np.arange(WINDOW_BITS * SAMPLES_PER_UI) * DT

    def window(bit):
        start = launch_time(tx, bit)
        if start + grid[-1] > time[-1]:
            raise CharacteriseError(f"the run ends before the window of bit {bit}")
        return np.interp(start + grid, time, pad)

    def level(first, last, delay):
        centres = launch_time(tx, np.arange(first, last + 1)) + delay
        if centres[0] < time[0] or centres[-1] > time[-1]:
            raise CharacteriseError("a level read lies outside the run")
        return float(np.mean(np.interp(centres, time, pad)))

    raw = window(PULSE_BIT)
    peak = int(np.argmax(np.abs(raw - raw[0])))
    delay = grid[peak]
    zero = level(PULSE_BIT - 4, PULSE_BIT - 1, delay)
    zero_late = level(AGGRESSOR_BIT - 4, AGGRESSOR_BIT - 1, delay)
    one = level(ONES_LAST - 3, ONES_LAST, delay)
    victim = raw - zero
    aggressor = window(AGGRESSOR_BIT) - zero_late
    if victim[peak] <= 0:
        raise CharacteriseError(f"the pulse peak is {victim[peak] * 1e3:.1f} mV, not positive")
    if one <= zero:
        raise CharacteriseError(f"one level {one:.4f} V lies below zero level {zero:.4f} V")
    tail = np.max(np.abs(victim[-SAMPLES_PER_UI:]))
    if tail > TAIL_LIMIT * victim[peak]:
        raise CharacteriseError(f"the pulse still holds {tail * 1e3:.1f} mV at the end of its window")
    if abs(zero_late - zero) > TAIL_LIMIT * victim[peak]:
        raise CharacteriseError(f"zero level moved by {(zero_late - zero) * 1e3:.1f} mV "
                                "between the victim and aggressor bits")
    return {"dt_ps": DT * 1e12, "t0_ps": 0.0, "zero_v": zero, "one_v": one, "idle_v": idle,
            "victim": victim.tolist(), "aggressor": aggressor.tolist(),
            "peak_mv": float(victim[peak] * 1e3), "peak_ps": float(delay * 1e12)}


def transmitter(header, netlist, corner, folder):
    idle_text, _, _ = tx_deck(header, netlist, corner, idle=True)
    idle = results(simulate(folder, "tx_idle", idle_text), ["idle"])["idle"]
    deck_text, tx, _ = tx_deck(header, netlist, corner)
    simulate(folder, "tx", deck_text)
    time, columns = read_data(folder, "tx.dat", ["v(pad)"])
    return pulse_figures(time, columns["v(pad)"], tx, idle)


# ---------------------------------------------------------------------------
# Amplifier: static curve, step response, idle outputs
# ---------------------------------------------------------------------------

def amp_deck(header, netlist, text, vdd):
    refgen, _ = refgen_line(text, vdd)
    half = STEP_SIZE / 2
    points = [(0.0, vdd / 2), (STEP_AT - 12.5e-12, vdd / 2), (STEP_AT + 12.5e-12, vdd / 2 + STEP_SIZE)]
    source = " ".join(f"{t:.4e} {v:.6g}" for t, v in points)
    return f"""* rx_amp static curve and step response
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* the line as a 50 ohm source, the pad with its termination
Vline line 0 PWL({source})
Rline line pad {SOURCE_OHM:g}
Xterm pad vdd vss rx_term
Xpad  pad vdd vss pad_esd
Xamp  pad amp vdd vss rx_amp
{refgen}
{amp_loads()}
Cw_pad pad vss {{cwire}}

.options klu gminsteps=0 noopiter rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
dc vline {-vdd / 2:.4f} {1.5 * vdd:.4f} {vdd / 100:.5f}
wrdata amp_curve.dat v(pad) v(amp)
destroy all
tran 1p {STEP_STOP:.4e}
wrdata amp_step.dat v(pad) v(amp)
echo "RESULT step_half {half}"
.endc
.end
"""


def two_pole_step(t, tau1, tau2, delay, zero=0.0):
    """Unit step response of two real poles and a real zero behind a delay.

    A negative zero time constant is a right-half-plane zero (the gate-drain
    feedthrough of the inverter), which starts the step the wrong way.
    """
    shifted = np.clip(np.asarray(t, dtype=float) - delay, 0.0, None)
    if abs(tau1 - tau2) < 1e-15:
        tau2 = tau1 * (1 - 1e-6)
    first = (tau1 - zero) / (tau1 - tau2)
    second = (tau2 - zero) / (tau2 - tau1)
    return 1 - first * np.exp(-shifted / tau1) - second * np.exp(-shifted / tau2)


def respond(time, source, step_of):
    """Response of a linear block with unit step response step_of(t) to source(t) on a uniform grid."""
    increments = np.diff(np.concatenate([[source[0]], source]))
    kernel = step_of(time - time[0])
    return source[0] + np.convolve(increments, kernel)[:time.size]


def fit_step(time, pad, out):
    """Gain, time constants and delay of the amp from pad to output, and its normalised step.

    The input edge is not ideal, so the response is fitted by two real poles
    and a delay driven by the measured pad waveform.
    """
    time, pad = measure._trace(time, pad)
    _, out = measure._trace(time, out)
    grid = np.arange(time[0], time[-1], DT)
    pad_grid = np.interp(grid, time, pad)
    out_grid = np.interp(grid, time, out)
    swing_in = pad_grid[-1] - pad_grid[0]
    swing_out = out_grid[-1] - out_grid[0]
    if abs(swing_in) < 1e-4:
        raise CharacteriseError("the pad did not step")
    gain = swing_out / swing_in
    normalised_in = (pad_grid - pad_grid[0]) / swing_in
    normalised_out = (out_grid - out_grid[0]) / swing_out

    def error(values):
        return respond(grid, normalised_in, lambda t: two_pole_step(t, *values)) - normalised_out

    fit = least_squares(error, [12e-12, 3e-12, 1e-12, 0.0],
                        bounds=([0.3e-12, 0.1e-12, 0.0, -50e-12], [200e-12, 100e-12, 30e-12, 100e-12]),
                        x_scale=[1e-11, 1e-12, 1e-12, 1e-12])
    tau1, tau2, delay, zero = fit.x
    residual = float(np.max(np.abs(fit.fun)))
    if residual > 0.05:
        raise CharacteriseError(f"the two-pole fit of the amp step misses by {residual:.3f} of the step")
    step = two_pole_step(np.arange(STEP_SAMPLES) * DT, tau1, tau2, delay, zero)
    return {"gain": float(gain), "tau1_ps": float(tau1 * 1e12), "tau2_ps": float(tau2 * 1e12),
            "zero_ps": float(zero * 1e12), "delay_ps": float(delay * 1e12), "fit_error": residual,
            "step": step.tolist()}


def amplifier(header, netlist, text, vdd, folder):
    simulate(folder, "amp", amp_deck(header, netlist, text, vdd))
    curve = read_sweep(folder, "amp_curve.dat", ["v(pad)", "v(amp)"])
    pad, out = curve["v(pad)"], curve["v(amp)"]
    if np.any(np.diff(pad) <= 0):
        raise CharacteriseError("the pad voltage of the dc sweep does not rise")
    middle = np.abs(pad - vdd / 2) < vdd / 4
    if not np.any(middle) or np.any(np.diff(out[middle]) >= 0):
        raise CharacteriseError("the amp output does not fall over the data swing of the pad")
    time, step = read_data(folder, "amp_step.dat", ["v(pad)", "v(amp)"])
    keep = time >= STEP_AT - 50e-12
    found = fit_step(time[keep], step["v(pad)"][keep], step["v(amp)"][keep])
    return {"curve_in_v": pad.tolist(), "curve_out_v": out.tolist(),
            "step_dt_ps": DT * 1e12, "step": found["step"],
            "figures": {name: found[name] for name in
                        ("gain", "tau1_ps", "tau2_ps", "zero_ps", "delay_ps", "fit_error")}}


def mismatch_deck(header, netlist, text, vdd):
    """One op with a copy of rx_amp and of rx_refgen for every device shifted by +-DVT_PROBE."""
    amp_devices = matched_devices(text, "rx_amp")
    ref_devices = matched_devices(text, "rx_refgen")
    lines = [f"* rx_amp and rx_refgen idle outputs against delvtrand",
             f".include {header}", f".include {netlist}", "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    _, nets = refgen_line(text, vdd)
    copies = [("amp0", "rx_amp", "")] + [
        (f"amp_{name}_{sign}", "rx_amp", f"{name}={value * DVT_PROBE:g}")
        for name, _ in amp_devices for sign, value in (("p", 1), ("n", -1))]
    for tag, cell, parameter in copies:
        lines.append(f"Xt_{tag} pad_{tag} vdd vss rx_term")
        lines.append(f"Xp_{tag} pad_{tag} vdd vss pad_esd")
        lines.append(f"Xa_{tag} pad_{tag} out_{tag} vdd vss rx_amp {parameter}")
    refs = [("ref0", "")] + [(f"ref_{name}_{sign}", f"{name}={value * DVT_PROBE:g}")
                             for name, _ in ref_devices for sign, value in (("p", 1), ("n", -1))]
    trims = " ".join(f"rtz{bit}" for bit in range(len(nets)))
    if nets:
        lines += [f"Vrtz{bit} rtz{bit} 0 0" for bit in range(len(nets))]
    for tag, parameter in refs:
        lines.append(f"Xr_{tag} {trims} out_{tag} vdd vss rx_refgen {parameter}".replace("  ", " "))
    tags = [tag for tag, _, _ in copies] + [tag for tag, _ in refs]
    lines += ["", ".options klu gminsteps=0 noopiter rshunt=1e10", ".control", "op"]
    lines += [f'echo "RESULT {tag} $&v(out_{tag})"' for tag in tags]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), amp_devices, ref_devices, tags


def mismatch_figures(header, netlist, text, vdd, folder):
    deck, amp_devices, ref_devices, tags = mismatch_deck(header, netlist, text, vdd)
    found = results(simulate(folder, "mismatch", deck), tags)

    def slopes(prefix, devices):
        rows = []
        for name, fins in devices:
            shift = (found[f"{prefix}_{name}_p"] - found[f"{prefix}_{name}_n"]) / (2 * DVT_PROBE)
            rows.append({"name": name, "nfin": fins, "shift_mv_per_mv": float(shift)})
        return rows

    return ({"amp": slopes("amp", amp_devices), "refgen": slopes("ref", ref_devices)},
            {"amp_idle_v": found["amp0"], "ref_v": found["ref0"]})


# ---------------------------------------------------------------------------
# Reference trim
# ---------------------------------------------------------------------------

def refgen_deck(header, netlist, vdd, nets, body, sources, loaded):
    """rx_refgen under its code drivers; loaded puts the four data slicers on ref."""
    trims = " ".join(["trim_lo"] * 7)
    loads = "\n".join([f"Xslc{k} ref amp slck {trims} q{k} qb{k} vdd vss rx_slicer" for k in range(4)]
                      + ["Vslck slck_s 0 0", "Rslck slck_s slck 200", "Vtrim trim_lo 0 0",
                         "Vamp amp_s 0 {vdd/2}", "Ramp amp_s amp 500", "Cw_ref ref vss {cwire}"])
    return f"""* rx_refgen reference trim
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xref {' '.join(nets)} ref vdd vss rx_refgen
{sources}
{loads if loaded else ""}

* An operating point after an alter of the rtrim sources can fail at ff
* without a 10 Gohm shunt on every node.
.options klu gminsteps=0 noopiter rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def refgen_table_deck(header, netlist, vdd, nets):
    """ref at every signed rtrim code, from operating points."""
    magnitude_bits = len(nets) - 1
    top = (1 << magnitude_bits) - 1
    sources = "\n".join(f"Vrt{bit} {net}_s 0 0\nRrt{bit} {net}_s {net} {CODE_OHM:g}"
                        for bit, net in enumerate(nets))
    body = [f"let code = -{top}", f"while code <= {top}", "  let magnitude = abs(code)"]
    for bit in range(magnitude_bits):
        body += [f"  let bit = floor(magnitude / {2**bit}) - 2 * floor(magnitude / {2**(bit + 1)})",
                 f"  let level = bit * {vdd}", f"  alter vrt{bit} dc = $&level"]
    body += [f"  let level = (code gt 0) * {vdd}", f"  alter vrt{magnitude_bits} dc = $&level",
             f"  let index = code + {top}",
             "  op", '  echo "RESULT ref_$&index $&v(ref)"', "  destroy all",
             "  let code = code + 1", "end"]
    return refgen_deck(header, netlist, vdd, nets, "\n".join(body), sources, loaded=False)


def refgen_settle_deck(header, netlist, vdd, nets):
    """ref after a step of rtrim from code 0 to the top code."""
    magnitude_bits = len(nets) - 1
    start_code = sign_magnitude(0, magnitude_bits)
    step_code = sign_magnitude((1 << magnitude_bits) - 1, magnitude_bits)
    edge = 25e-12
    sources = []
    for bit, net in enumerate(nets):
        before = vdd * ((start_code >> bit) & 1)
        after = vdd * ((step_code >> bit) & 1)
        sources.append(f"Vrt{bit} {net}_s 0 PWL(0 {before:g} {SETTLE_STEP_AT:.4e} {before:g} "
                       f"{SETTLE_STEP_AT + edge:.4e} {after:g})")
        sources.append(f"Rrt{bit} {net}_s {net} {CODE_OHM:g}")
    # trapezoidal integration rings on ref at the code step and aborts at ff
    body = f"option method=gear\ntran 20p {SETTLE_STOP:.4e} 0 100p\nwrdata ref_step.dat v(ref)"
    return refgen_deck(header, netlist, vdd, nets, body, "\n".join(sources), loaded=True)


def settle_tau(time, v, step_at):
    """Time from step_at for v to cover 63.2% of its way to its final value, in s."""
    time, v = measure._trace(time, v)
    before = float(np.interp(step_at, time, v))
    final = float(np.mean(v[time > time[-1] - 0.05 * (time[-1] - step_at)]))
    if abs(final - before) < 1e-4:
        raise CharacteriseError("ref did not move after the trim step")
    target = before + (1 - math.exp(-1)) * (final - before)
    after = time > step_at
    level = np.sign(final - before) * (v[after] - target)
    crossed = np.flatnonzero(level >= 0)
    if crossed.size == 0:
        raise CharacteriseError("ref never reached 63% of its step")
    index = np.flatnonzero(after)[crossed[0]]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = v[index - 1], v[index]
    return float(t0 + (target - v0) / (v1 - v0) * (t1 - t0) - step_at)


def reference(header, netlist, text, vdd, folder):
    ports, _ = subckt(text, "rx_refgen")
    nets = [port for port in ports if port.startswith("rtrim")]
    if len(nets) < 2:
        raise CharacteriseError("rx_refgen has no reference trim ports (rtrim0..)")
    top = (1 << (len(nets) - 1)) - 1
    log = simulate(folder, "refgen_table", refgen_table_deck(header, netlist, vdd, nets))
    simulate(folder, "refgen_settle", refgen_settle_deck(header, netlist, vdd, nets))
    levels = results(log, [f"ref_{index}" for index in range(2 * top + 1)])
    table = np.array([levels[f"ref_{index}"] for index in range(2 * top + 1)])
    time, step = read_data(folder, "ref_step.dat", ["v(ref)"])
    tau = settle_tau(time, step["v(ref)"], SETTLE_STEP_AT)
    return {"nominal_v": float(table[top]), "trim_shift_mv": ((table - table[top]) * 1e3).tolist(),
            "settle_tau_ns": tau * 1e9}


# ---------------------------------------------------------------------------
# Slicers
# ---------------------------------------------------------------------------

def slicer_text(slicer, header, netlist, cell, vdd, mismatch, body):
    text = slicer.testbench(header, [netlist], cell, vdd, mismatch) + slicer.control(body)
    return text.replace("tran 1p", f"tran {SLICER_STEP}")


def table_body(slicer, vdd, sign, scale=1):
    """Thresholds at codes 0, sign*1 .. sign*63, each bisection placed on the previous one.

    scale widens the bracket by a power of two and adds as many steps, so the
    resolution stays the same.
    """
    below, above = TABLE_BELOW * scale, TABLE_ABOVE * scale
    steps = TABLE_STEPS + int(round(math.log2(scale)))
    body = "let code = 0\n" + slicer.set_code(vdd) + "\n"
    body += slicer.threshold("t0", -0.008, 0.008, 6, vdd)
    body += "let previous = result / 1000\n"
    for magnitude in range(1, slicer.CODES + 1):
        body += f"let code = {sign * magnitude}\n" + slicer.set_code(vdd) + "\n"
        if sign > 0:
            body += f"let below = previous - {below}\nlet above = previous + {above}\n"
        else:
            body += f"let below = previous - {above}\nlet above = previous + {below}\n"
        body += slicer.threshold(f"t{magnitude}", "below", "above", steps, vdd)
        body += "let previous = result / 1000\n"
    return body


def saturated(thresholds, sign, scale=1):
    """True when a bisection of table_body ended in the first or last bucket of its bracket."""
    steps = np.diff(np.asarray(thresholds, dtype=float)) * sign
    bucket = (TABLE_BELOW + TABLE_ABOVE) * scale * 1e3 / 2 ** (TABLE_STEPS + int(round(math.log2(scale))))
    top = TABLE_ABOVE * scale * 1e3 - bucket / 2
    bottom = -TABLE_BELOW * scale * 1e3 + bucket / 2
    return bool(np.any(steps >= top - 1e-6) or np.any(steps <= bottom + 1e-6))


def table_half(slicer, header, netlist, cell, vdd, folder, sign):
    """One half of the trim table; a bracket that saturates is widened up to 16 times."""
    tags = [f"t{code}" for code in range(slicer.CODES + 1)]
    side = "table" if sign > 0 else "negative"
    first = TABLE_SCALE[cell]
    for scale in (first, 4 * first, 16 * first):
        log = simulate(folder, f"{cell}_{side}_x{scale}", slicer_text(
            slicer, header, netlist, cell, vdd, {}, table_body(slicer, vdd, sign, scale)))
        found = results(log, tags)
        thresholds = np.array([found[tag] for tag in tags])
        if not saturated(thresholds, sign, scale):
            return thresholds
    raise CharacteriseError(f"{cell}: a trim step lies beyond a {TABLE_ABOVE * 16e3 * first:.0f} mV bracket")


def check_body(slicer, vdd, codes, positive):
    """Thresholds at a few negative codes, bracketed around the mirror of the positive table."""
    body = ""
    for code in codes:
        guess = -positive[-code] / 1e3
        body += f"let code = {code}\n" + slicer.set_code(vdd) + "\n"
        body += slicer.threshold(f"m{-code}", guess - 0.004, guess + 0.004, 6, vdd)
    return body


def trim_table(positive, negative=None):
    """Shift of every signed code from -63 to 63 in mV, from the positive thresholds (codes 0..63).

    Without negative thresholds the nominal cell is taken as mirror-symmetric.
    """
    positive = np.asarray(positive, dtype=float)
    if positive.ndim != 1 or positive.size < 2 or not np.all(np.isfinite(positive)):
        raise CharacteriseError("positive thresholds must be finite, codes 0 and up")
    shift = positive - positive[0]
    if negative is None:
        low = -shift[:0:-1]
    else:
        negative = np.asarray(negative, dtype=float)
        if negative.shape != positive.shape or not np.all(np.isfinite(negative)):
            raise CharacteriseError("negative thresholds must match the positive ones")
        low = (negative - positive[0])[:0:-1]
    return np.concatenate([low, shift])


def table_figures(table):
    table = np.asarray(table, dtype=float)
    steps = np.diff(table)
    return {"range_pos_mv": float(table[-1]), "range_neg_mv": float(-table[0]),
            "step_max_mv": float(np.max(np.abs(steps))), "reversals": int(np.sum(steps < 0))}


def slicer_table(slicer, header, netlist, cell, vdd, folder):
    positive = table_half(slicer, header, netlist, cell, vdd, folder, 1)

    # the mirror is checked at a few negative codes and measured in full when it fails
    checks = [-32, -63]
    log = simulate(folder, f"{cell}_mirror", slicer_text(slicer, header, netlist, cell, vdd, {},
                                                         check_body(slicer, vdd, checks, positive)))
    mirror = results(log, [f"m{-code}" for code in checks])
    worst = max(abs(mirror[f"m{-code}"] - positive[0] + (positive[-code] - positive[0]))
                for code in checks)
    negative = None
    if worst > SYMMETRY_MV:
        negative = table_half(slicer, header, netlist, cell, vdd, folder, -1)
    table = trim_table(positive, negative)
    return table, {"mirror_error_mv": float(worst), "negative_measured": negative is not None,
                   "offset_mv": float(positive[0]), **table_figures(table)}


def device_offsets(slicer, header, netlist, cell, vdd, folder, base_offset_mv):
    rows = []
    for name, fins in slicer.MATCHED[cell].items():
        body = "let code = 0\n" + slicer.set_code(vdd) + "\n"
        body += slicer.threshold("shifted", -DEVICE_SPAN, DEVICE_SPAN, DEVICE_STEPS, vdd)
        log = simulate(folder, f"{cell}_dvt_{name}",
                       slicer_text(slicer, header, netlist, cell, vdd, {name: DEVICE_DVT}, body))
        shifted = results(log, ["shifted"])["shifted"]
        if slicer.at_bracket_edge(shifted, DEVICE_SPAN, DEVICE_STEPS):
            raise CharacteriseError(f"{cell} {name}: offset beyond the bisection bracket")
        rows.append({"name": f"dvt_{name}", "nfin": fins,
                     "offset_mv_per_mv": (shifted - base_offset_mv) / (DEVICE_DVT * 1e3)})
    return rows


def sampling_deck(slicer, header, netlist, cell, vdd, step_time, monitor_load, timing=False):
    """One decision with the input stepping from -SAMPLE_SWING to +SAMPLE_SWING at step_time."""
    text = slicer.testbench(header, [netlist], cell, vdd, {})
    common = slicer.COMMON_MODE
    half = SAMPLE_SWING / 2
    edge = SAMPLE_EDGE / 0.8

    # The input step keeps its breakpoints, so its corners fall on time points
    # wherever the bisection moves it against the clock.
    for port, sign in (("Vp   inp 0", 1), ("Vn   inn 0", -1)):
        start, end = common - sign * half, common + sign * half
        text = text.replace(f"{port} {common}",
                            f"{port} pwl(0 {start} {step_time - edge / 2:.4e} {start} "
                            f"{step_time + edge / 2:.4e} {end})")
    if monitor_load:
        text = text.replace("Nlqn lq  q  0   0", "Xret q ph0r mret0 mret1 vdd 0 rx_monret\n"
                            "Vph0r ph0r 0 0\nNlqn lq  q  0   0")
    body = f"""tran {SLICER_STEP} {slicer.STOP}
meas tran edge when v(clk)={vdd / 2} rise=1
meas tran vop find v(x1.op) at={slicer.READ}
meas tran von find v(x1.on) at={slicer.READ}
let high = vop gt von
echo "RESULT edge $&edge"
echo "RESULT high $&high"
"""
    if timing:
        body += f"""meas tran qrise when v(q)={vdd / 2} rise=1
let delay = (qrise - edge) * 1e12
echo "RESULT clk_to_q $&delay"
"""
    return text + f".control\nset noaskquit\n{body}\n.endc\n.end\n"


def bisect_time(decide, early, late, steps):
    """Step time at which the decision turns from 1 (step early) to 0 (step late)."""
    if not decide(early) or decide(late):
        raise CharacteriseError("the decision does not turn inside the step-time bracket")
    for _ in range(steps):
        middle = (early + late) / 2
        if decide(middle):
            early = middle
        else:
            late = middle
    return (early + late) / 2


def sampling(slicer, header, netlist, cell, vdd, folder):
    edges = {}
    count = [0]

    def decide(step_time):
        count[0] += 1
        name = f"{cell}_sample{count[0]:02d}"
        log = simulate(folder, name, sampling_deck(slicer, header, netlist, cell, vdd, step_time,
                                                   cell == "mon_slicer"))
        found = results(log, ["edge", "high"])
        edges[step_time] = found["edge"]
        return found["high"] > 0.5

    nominal = 14e-12
    flip = bisect_time(decide, nominal - SAMPLE_SPAN, nominal + SAMPLE_SPAN, SAMPLE_STEPS)
    edge = float(np.mean(list(edges.values())))

    # clock to q with the input settled a UI ahead of the edge
    log = simulate(folder, f"{cell}_clk_to_q", sampling_deck(slicer, header, netlist, cell, vdd,
                                                             edge - UI, cell == "mon_slicer", True))
    clk_to_q = results(log, ["clk_to_q"])["clk_to_q"]
    return {"sample_delay_ps": (flip - edge) * 1e12, "clk_to_q_ps": clk_to_q}


def monitor_table(slicer, header, netlist, vdd, folder):
    """The monitor's trim moves mon_dac's string, so its table is the DAC level at
    code 64 over the trim codes (from the string model of a few operating
    points), and its offset is the nominal cell's threshold."""
    body = "let code = 0\n" + slicer.set_code(vdd) + "\n" + slicer.threshold("t0", -0.008, 0.008, 6, vdd)
    log = simulate(folder, "mon_slicer_offset",
                   slicer_text(slicer, header, netlist, "mon_slicer", vdd, {}, body))
    offset = results(log, ["t0"])["t0"]
    if STOPPED.is_set():
        raise CharacteriseError("mon_dac trim: not run, another block run failed")
    try:
        levels = np.asarray(slicer.dac_trim_run(Path(folder), header, [netlist], vdd), dtype=float)
    except (spice.SimulationError, MeasureError, ValueError) as error:
        raise CharacteriseError(f"mon_dac trim: {error}") from None
    if levels.shape != (2 * slicer.CODES + 1,):
        raise CharacteriseError(f"mon_dac trim: {levels.size} levels, not {2 * slicer.CODES + 1}")
    try:
        table, _ = trim_shift(levels)
    except MeasureError as error:
        raise CharacteriseError(f"mon_dac trim: {error}") from None
    return table, {"offset_mv": float(offset), "code64_trim0_v": float(levels[slicer.CODES]),
                   **table_figures(table)}


def slicers(header, netlist, vdd, folder, with_mismatch=True):
    """Trim table and timing of both slicer cells, and their device offsets with_mismatch."""
    slicer = bench_module("slicer")
    found = {}
    for cell in ("rx_slicer", "mon_slicer"):
        if cell == "mon_slicer":
            table, figures = monitor_table(slicer, header, netlist, vdd, folder)
        else:
            table, figures = slicer_table(slicer, header, netlist, cell, vdd, folder)
        timing = sampling(slicer, header, netlist, cell, vdd, folder)
        found[cell] = {"trim_shift_mv": table.tolist(), "sample_delay_ps": timing["sample_delay_ps"],
                       "clk_to_q_ps": timing["clk_to_q_ps"], "figures": figures}
        if with_mismatch:
            found[cell]["devices"] = device_offsets(slicer, header, netlist, cell, vdd, folder,
                                                    figures["offset_mv"])
    return found


# ---------------------------------------------------------------------------
# Monitor DAC
# ---------------------------------------------------------------------------

def dac_deck(header, netlist, vdd):
    head = bench_module("slicer").dac_deck_head(header, [netlist], vdd,
                                                "* mon_dac string taps at code 64, monitor trim 0")
    taps = "\n".join(f'echo "RESULT level_{code} $&v(xdac.t{code})"' for code in range(128))
    return head + f""".control
op
{taps}
echo "RESULT output_64 $&v(level)"
.endc
.end
"""


def dac_table(header, netlist, vdd, folder):
    # The tree carries no dc current, so each code's output is its tap; the
    # output at code 64 checks the decode there.
    log = simulate(folder, "dac", dac_deck(header, netlist, vdd))
    found = results(log, [f"level_{code}" for code in range(128)] + ["output_64"])
    solved = {f"xdac.t{code}": found[f"level_{code}"] for code in range(128)}
    solved["level"] = found["output_64"]
    try:
        levels = tap_levels(solved, 64)
    except MeasureError as error:
        raise CharacteriseError(f"mon_dac: {error}") from None
    steps = np.diff(levels)
    return {"level_v": levels.tolist()}, {"step_max_mv": float(steps.max() * 1e3),
                                          "step_min_mv": float(steps.min() * 1e3),
                                          "reversals": int(np.sum(steps < 0))}


# ---------------------------------------------------------------------------
# Deskew and phase select
# ---------------------------------------------------------------------------

def deskew_table(header, netlist, vdd, vctrl, folder):
    deskew = bench_module("deskew")
    deck = Path(folder) / "deskew.sp"
    deck.write_text(deskew.lumped_deck(header, netlist, vdd, vctrl, "deskew.dat"))
    try:
        spice.run(deck, folder)
    except spice.SimulationError as error:
        raise CharacteriseError(f"deskew: {error}") from None
    time, columns = read_data(folder, "deskew.dat", ["v(in)", "v(out)"])
    delays, lows = deskew.code_delays(time, columns["v(in)"], columns["v(out)"], vdd,
                                      deskew.LUMPED)
    figures = deskew.figures(delays, lows)
    return {"delay_ps": [delay * 1e12 for delay in delays]}, figures


def deskew_mismatch(header, netlist, vdd, vctrl, folder):
    """Deskew line delay change per mV of each matched device, for the model's lane draws."""
    from laceye import clock_path
    try:
        return clock_path.deskew_devices(header, netlist, vdd, vctrl, Path(folder) / "deskew_probe")
    except spice.SimulationError as error:
        raise CharacteriseError(f"deskew probe: {error}") from None


def phsel_deck(header, netlist, vdd, vctrl):
    sources = []
    for k in range(8):
        points = clock_points(PERIOD, 0.0, vdd, 15e-12, 100e-12 + k * PERIOD / 8, 0.9e-9)
        sources.append(points_to_source(f"ph{k}", f"ph{k}", "0", points, series=100,
                                        breakpoints=False))
    return f"""* mon_phsel delay, ph0 selected
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
{chr(10).join(sources)}
Vsel sel 0 0
Vctrl vctrl 0 {vctrl:.5f}
Vcode code 0 0
Xpsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel sel sel out vdd vss mon_phsel
Xmdsk out vctrl code code code code code code mck vdd vss deskew
Cw_out out vss {{cwire}}

.options klu gminsteps=0 noopiter rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
tran 1p 0.9n
wrdata phsel.dat v(ph0) v(out)
.endc
.end
"""


def phase_select_delay(header, netlist, vdd, vctrl, folder):
    simulate(folder, "phsel", phsel_deck(header, netlist, vdd, vctrl))
    time, columns = read_data(folder, "phsel.dat", ["v(ph0)", "v(out)"])
    reference = dll.rising(time, columns["v(ph0)"], vdd / 2)
    _, delays = dll.delays_after(reference, dll.rising(time, columns["v(out)"], vdd / 2))
    if delays.size < 3:
        raise CharacteriseError("too few mon_phsel output edges")
    return float(np.mean(delays[1:])) * 1e12


# ---------------------------------------------------------------------------
# Decision latency
# ---------------------------------------------------------------------------

def latency(header, netlist, vdd, folder):
    deser = bench_module("deser")
    deser.GROUPS = DESER_GROUPS
    deser.STOP = deser.START + (DESER_GROUPS + 2) * PERIOD
    bits = prbs7(4 * DESER_GROUPS, seed=1)
    text = deser.build_deck(Path(folder), header, netlist, vdd, bits, 0, DESER_DELAY * 1e12)
    deck = Path(folder) / "deser.sp"
    deck.write_text(text)
    try:
        spice.run(deck, folder)
    except spice.SimulationError as error:
        raise CharacteriseError(f"deser: {error}") from None
    names = ["v(ckw_rx)"] + [f"v(q{k}_0)" for k in range(4)] + [f"v(d{k}_0)" for k in range(8)]
    time, columns = read_data(folder, "deser_0.txt", names)
    level = vdd / 2

    # the decision of each bit is the slicer output's change into it
    starts = [deser.phase_rise(2 * k, DESER_DELAY) + deser.SLICER_DELAY for k in range(4)]
    words = [columns[f"v(d{k}_0)"] for k in range(8)]
    edges = dll.rising(time, columns["v(ckw_rx)"], level)
    edges = edges[edges > deser.SETTLE]
    sampled = measure.sample_bits(time, words, edges, 0.0, level).reshape(-1, 8)
    longest = word_latency(sampled, edges, bits, starts)
    return latency_cycles(longest), longest


def word_latency(words, edges, bits, starts):
    """Longest time from a slicer decision to the word clock edge that reads its word.

    words[n] is read at edges[n]; bit i of the stream is decided by slicer
    i mod 4 at starts[i mod 4] + (i // 4) periods. Every 8-bit window of PRBS7
    is unique, so a word places itself in the stream.
    """
    longest = None
    for word, edge in zip(words, edges):
        matches = [first for first in range(bits.size - 7)
                   if np.array_equal(word, bits[first:first + 8])]
        if len(matches) != 1:
            continue
        first = matches[0]
        decided = min(starts[i % 4] + (i // 4) * PERIOD for i in range(first, first + 8))
        span = edge - decided
        if span > 0 and (longest is None or span > longest):
            longest = span
    if longest is None:
        raise CharacteriseError("no received word matches the sent stream")
    return longest


def latency_cycles(pipeline_s, extra_cycles=GEARBOX_CYCLES):
    """Core cycles from a code write to the first word decided with it.

    The code takes effect at the slicer's next clock edge (up to one period),
    the deserialiser adds pipeline_s, rounded up to whole core cycles, and
    the gearbox extra_cycles.
    """
    if not pipeline_s > 0 or not math.isfinite(pipeline_s):
        raise CharacteriseError(f"pipeline latency {pipeline_s} s must be positive")
    return int(math.ceil((PERIOD + pipeline_s) / CORE_CYCLE - 1e-9)) + extra_cycles


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def assemble(corner, pulse, amp, reference_trim, found_slicers, amp_mismatch, dac, deskew,
             locked, phsel_ps, decision_cycles, monitor_cycles, source):
    """Parameter file contents; without amp_mismatch the file carries no device lists."""
    strip = lambda section: {key: value for key, value in section.items()
                             if key not in ("figures", "peak_mv", "peak_ps")}
    keep = ("trim_shift_mv", "sample_delay_ps", "clk_to_q_ps", "devices")
    rx = {key: value for key, value in found_slicers["rx_slicer"].items()
          if key in keep and key != "clk_to_q_ps"}
    mon = {key: value for key, value in found_slicers["mon_slicer"].items() if key in keep}
    parameters = {
        "schema": SCHEMA,
        "corner": corner["corner"],
        "vdd": corner["vdd"],
        "ui_ps": UI * 1e12,
        "pulse": strip(pulse),
        "amp": strip(amp),
        "ref": reference_trim,
        "rx_slicer": rx,
        "mon_slicer": mon,
        "dac": dac,
        "deskew": deskew,
        "dll": {"vctrl_v": locked["vctrl_v"], "lock_delay_ps": locked["lock_delay_ps"],
                "phase_ps": locked["phase_ps"], "edge_spread_ps": locked["edge_spread_ps"],
                "mon_phsel_delay_ps": phsel_ps},
        "latency": {"decision_cycles": decision_cycles, "monitor_cycles": monitor_cycles},
        "noise": {"jitter_ps_rms": JITTER_PS_RMS, "slicer_mv_rms": NOISE_MV_RMS},
        "source": source,
    }
    if amp_mismatch is not None:
        parameters["amp_mismatch"] = amp_mismatch
    return parameters


def write(parameters, path):
    from laceye.model import params
    params.save(parameters, path)
    return Path(path)


def run(header, netlist, corner, folder, mismatch=True):
    """Block runs at one corner; returns the path of the parameter file written in folder.

    Without mismatch the device probes (slicer, amplifier and deskew devices)
    are left out, and the file serves only a model lane without mismatch.
    """
    if isinstance(corner, str):
        corner = corner_settings(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist_text(netlist)
    vdd = corner["vdd"]
    started = spice.cpu_seconds()

    def locked_path():
        locked = lock.run(header, netlist, corner, folder / "lock", jobs=1)
        deskew, deskew_figures = deskew_table(header, netlist, vdd, locked["vctrl_v"], folder)
        if mismatch:
            deskew["devices"] = deskew_mismatch(header, netlist, vdd, locked["vctrl_v"], folder)
        phsel = phase_select_delay(header, netlist, vdd, locked["vctrl_v"], folder)
        return locked, deskew, deskew_figures, phsel

    def analog_path():
        found = {"slicers": slicers(header, netlist, vdd, folder, mismatch)}
        found["amp"] = amplifier(header, netlist, text, vdd, folder)
        found["mismatch"] = mismatch_figures(header, netlist, text, vdd, folder) if mismatch else None
        found["ref"] = reference(header, netlist, text, vdd, folder)
        found["dac"] = dac_table(header, netlist, vdd, folder)
        return found

    def transmit_path():
        pulse = transmitter(header, netlist, corner, folder)
        cycles, pipeline = latency(header, netlist, vdd, folder)
        return pulse, cycles, pipeline

    # the first failure is raised, not the other path's refusal to start its next run
    failures = []

    def guarded(path):
        try:
            return path()
        except Exception as error:
            if not STOPPED.is_set():
                failures.append(error)
            STOPPED.set()
            raise

    STOPPED.clear()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        first = pool.submit(guarded, locked_path)
        second = pool.submit(guarded, lambda: (transmit_path(), analog_path()))
    try:
        locked, deskew, deskew_figures, phsel = first.result()
        (pulse, decision_cycles, pipeline), analog = second.result()
    except Exception:
        if failures:
            raise failures[0] from None
        raise

    monitor_cycles = latency_cycles(analog["slicers"]["mon_slicer"]["clk_to_q_ps"] * 1e-12 + PERIOD,
                                    SYNC_CYCLES)
    amp_mismatch, idle = analog["mismatch"] or (None, None)
    source = {
        "written_by": "laceye/characterise.py",
        "corner": corner,
        "mismatch": bool(mismatch),
        "characterise_cpu_s": spice.cpu_seconds() - started,
        "assumed": {"noise": "1.5 mV rms at the slicer input and 0.3 ps rms random jitter are "
                             "assumed, since ngspice devices are silent in transient",
                    "gearbox_cycles": GEARBOX_CYCLES, "monitor_sync_cycles": SYNC_CYCLES},
        "resolution": {"trim_table_mv": (TABLE_BELOW + TABLE_ABOVE) * 1e3 / 2 ** TABLE_STEPS,
                       "device_offset_mv": 2 * DEVICE_SPAN * 1e3 / 2 ** DEVICE_STEPS,
                       "sample_delay_ps": 2 * SAMPLE_SPAN * 1e12 / 2 ** SAMPLE_STEPS},
        "pulse": {"peak_mv": pulse["peak_mv"], "peak_ps": pulse["peak_ps"]},
        "amp": analog["amp"]["figures"],
        "rx_slicer": analog["slicers"]["rx_slicer"]["figures"],
        "mon_slicer": analog["slicers"]["mon_slicer"]["figures"],
        "dac": analog["dac"][1], "deskew": deskew_figures,
        "lock": {key: value for key, value in locked.items() if key != "phase_ps"},
        "deserialiser_latency_ps": pipeline * 1e12,
    }
    if idle is not None:
        source["idle"] = idle
    parameters = assemble(corner, pulse, analog["amp"], analog["ref"], analog["slicers"],
                          amp_mismatch, analog["dac"][0], deskew, locked, phsel,
                          decision_cycles, monitor_cycles, source)
    return write(parameters, folder / f"params_{corner['corner']}.json")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs for the lane model at one corner")
    parser.add_argument("corner", nargs="?", help="corner name, when signoff is not running")
    parser.add_argument("--folder", default=None, help="run folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            settings = corner_settings(arguments.corner)
            folder = Path(arguments.folder or ROOT / "build/work/characterise" / settings["corner"])
            header, netlist = corner_files(settings, folder)
        else:
            header, netlist = spice.signoff_files()
            settings = spice.corner()
            folder = Path(arguments.folder) if arguments.folder else spice.workdir("characterise")
        path = run(header, netlist, settings, folder)
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"parameters = {path}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
