# ---------------------------------------------------------------------------
# tx_path.py  transmitter path from words to pad
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye.measure import MeasureError, sample_bits
from laceye.prbs import prbs7
from laceye.tx_stimulus import UI, ckw_lane_load, transmitter_sources
from laceye.waves import WaveformError, read_wrdata

START         = 100e-12
SENT_BITS     = 72
CHECKED_BITS  = 60
PAD_LOAD      = "120f"
LANES         = 16
FAILURE_MARKS = ("error", "aborted", "timestep too small", "singular matrix", "no such")
LATENCIES     = range(0, 9)
PROBES        = ("v(pad)", "i(vdrv)", "i(vtx)", "i(vdiv)")


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def deck(header, netlist, stimulus, stop, data_file):
    return f"""tx_path words to pad
.include {header}
.include {netlist}

* supplies
Vtx   vdd  0 {{vdd}}
Vdrv  vddo 0 {{vdd}}
Vdiv  vddd 0 {{vdd}}
Vterm vddt 0 {{vdd}}
Vss   vss  0 0

{stimulus}
* word clock, one divider for {LANES} lanes
Xdiv  ck0 rstb ckw vddd vss clk_div2
{ckw_lane_load("ckw", LANES - 1)}
* one lane
Xs84  d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 ckw q0 q1 q2 q3 vdd vss tx_ser8to4
Xs41  q0 q1 q2 q3 ck0 ck90 ck180 ck270 ser vdd vss tx_ser4to1
Xld   ser drv vdd vss tx_load
Xdrv  drv vddo pad vddo vss tx_driver

* pad and split termination
Cpad  pad  vss {{{PAD_LOAD}*cscale}}
Rtu   pad  vddt {{100*rscale}}
Rtd   pad  vss  {{100*rscale}}

.tran 0.5p {stop:.4e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data_file} {" ".join(PROBES)}
.endc
.end
"""


def simulate(workdir, text, name):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lowered = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or any(mark in lowered for mark in FAILURE_MARKS):
        sys.exit(f"tx_path: ngspice failed, see {log}")


def load_columns(path):
    try:
        time, vectors = read_wrdata(path, PROBES)
    except (OSError, WaveformError) as error:
        sys.exit(f"tx_path: {error}")
    if time.size < 100:
        sys.exit(f"tx_path: no waveform in {path}")
    return time, vectors


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def align(time, pad, sent, first_centre, threshold, checked=CHECKED_BITS, latencies=LATENCIES):
    """Latency in whole bits and sampling offset with the fewest errors, centred in the passing run."""
    expected = np.asarray(sent)[:checked].astype(np.uint8)
    if expected.size < checked:
        raise MeasureError(f"{expected.size} sent bits, {checked} to check")
    offsets = np.arange(-UI / 2, UI / 2, 1e-12)
    best = None
    for shift in latencies:
        centres = first_centre + (np.arange(checked) + shift) * UI
        errors_by_offset = np.array([
            np.count_nonzero(sample_bits(time, pad, centres, offset, threshold) != expected)
            for offset in offsets])
        fewest = errors_by_offset.min()
        passing = np.flatnonzero(errors_by_offset == fewest)
        runs = np.split(passing, np.flatnonzero(np.diff(passing) > 1) + 1)
        widest = max(runs, key=len)
        candidate = (fewest, -len(widest), shift, offsets[widest[len(widest) // 2]])
        if best is None or candidate[:2] < best[:2]:
            best = candidate
    fewest, _, shift, offset = best
    return shift, offset, int(fewest)


def pad_levels(levels, expected):
    """Mean pad level over the sent ones and over the sent zeros, in mV."""
    levels = np.asarray(levels, dtype=float)
    expected = np.asarray(expected).astype(bool)
    if levels.shape != expected.shape:
        raise MeasureError(f"{levels.size} pad levels against {expected.size} sent bits")
    if expected.all() or not expected.any():
        raise MeasureError("the checked bits must hold both ones and zeros")
    return 1e3 * levels[expected].mean(), 1e3 * levels[~expected].mean()


def mean_current(time, current, start, stop):
    """Mean current drawn from a source over start to stop (ngspice counts it negative)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two time points in the power window")
    span = time[window][-1] - time[window][0]
    return -np.trapezoid(current[window], time[window]) / span


def power_figures(time, supplies, start, stop, vdd, lanes=LANES):
    """Lane transmitter power with a 1/lanes share of the word clock divider, in mW."""
    mean = {name: mean_current(time, supplies[name], start, stop)
            for name in ("i(vdrv)", "i(vtx)", "i(vdiv)")}
    serialiser = mean["i(vtx)"] + mean["i(vdiv)"] / lanes
    driver = mean["i(vdrv)"]
    return 1e3 * vdd * (serialiser + driver), 1e3 * vdd * serialiser


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        sys.exit("tx_path: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    for required in (header, netlist):
        if not Path(required).is_file():
            sys.exit(f"tx_path: missing {required}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.70"))
    process = os.environ.get("SIGNOFF_CORNER", "tt")[:2]
    if process not in ("tt", "ss", "ff"):
        process = "tt"

    sent = prbs7(SENT_BITS)
    first = transmitter_sources(sent, START, START + UI, vdd, process=process)
    stop = first.pad_bit0_time + (CHECKED_BITS + 10) * UI
    stimulus = transmitter_sources(sent, START, stop, vdd, process=process)
    data_file = workdir / "tx_path.dat"
    simulate(workdir, deck(header, netlist, stimulus.text, stop, data_file.name), "tx_path")

    time, supplies = load_columns(data_file)
    pad = supplies["v(pad)"]
    try:
        shift, offset, errors = align(time, pad, sent, stimulus.pad_bit0_time, vdd / 2)
        centres = stimulus.pad_bit0_time + offset + (np.arange(CHECKED_BITS) + shift) * UI
        pad_high, pad_low = pad_levels(np.interp(centres, time, pad), sent[:CHECKED_BITS])
        power, serialiser_power = power_figures(time, supplies, centres[0] - UI / 2,
                                                centres[-1] + UI / 2, vdd)
    except MeasureError as error:
        sys.exit(f"tx_path: {error}")

    print(f"latency_bits = {shift}")
    print(f"pad_sample_offset_ps = {offset * 1e12:.1f}")
    print(f"bits_checked = {CHECKED_BITS}")
    print(f"bit_errors = {errors}")
    print(f"pad_high_mv = {pad_high:.2f}")
    print(f"pad_low_mv = {pad_low:.2f}")
    print(f"tx_power_mw = {power:.3f}")
    print(f"tx_serialiser_power_mw = {serialiser_power:.3f}")


if __name__ == "__main__":
    main()
