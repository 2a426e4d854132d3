# ---------------------------------------------------------------------------
# tx_path.py  transmitter path from words to pad
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye.kit_cells import KitCellError
from laceye.measure import MeasureError, crossings, sample_bits
from laceye.prbs import prbs7
from laceye.spice import cpu_seconds
from laceye.tx_stimulus import FAR_LANE_DELAY, PERIOD, UI, WORD, bit_times, transmitter_sources
from laceye.waves import WaveformError, read_wrdata

START         = 100e-12
SENT_BITS     = 72
CHECKED_BITS  = 60
PAD_LOAD      = "120f"
LANES         = 16
FAILURE_MARKS = ("error", "aborted", "timestep too small", "singular matrix", "no such")
LATENCIES     = range(0, 9)

# Largest time step. 2 ps moved the tt figures against 1 ps by 1 ps in the
# pad sampling offset (a 1 ps search), 0.4 ps in the route delay, 0.1 ps in
# the ckw window and 0.02 mV in the pad levels, at half the CPU time. With the
# sources free of breakpoints, 3 ps moved them against 2 ps by 1 ps in the pad
# sampling offset, 0.7 ps in the route delay, 0 in the ckw window and 0.02 mV
# in the pad levels, for 15 % less CPU time.
MAX_STEP      = "3p"
LEVELS        = Path(__file__).resolve().parents[1] / "circuits" / "levels"
ROOT_CK0      = "v(ck0)"
FAR_CK0       = "v(fck0)"
FAR_CK180     = "v(fck180)"
FAR_CKW       = "v(fckw)"
FIRST_CK0     = "v(nck0)"
WORD_INPUTS   = tuple(f"v(d{k})" for k in range(8))
FAR_WORD_CK   = "v(xs84.wck)"
FIRST_WORD_CK = "v(xs84n.wck)"
SELECT_MASTER = "v(xs84.sbmb)"
PROBES        = ("v(pad)", "i(vdrv)", "i(vtx)", "i(vdist)", ROOT_CK0, FAR_CK0, FAR_CK180,
                 FAR_CKW, FIRST_CK0, "v(npad)", *WORD_INPUTS, FAR_WORD_CK, FIRST_WORD_CK,
                 SELECT_MASTER)


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

WORD_RANKS = [f"{rank}{bit}" for rank, bits in (("l", range(8)), ("u", range(4, 8)))
              for bit in bits]
WORD_RANKS_AT_ZERO = "\n".join(".ic " + " ".join(f"v({lane}.{node}s)={{vdd}}"
                                                  for node in WORD_RANKS)
                               for lane in ("xs84", "xs84n"))


def deck(header, netlist, stimulus, stop, data_file):
    return f"""tx_path words to pad
.include {header}
.include {netlist}
.include {LEVELS / "clock_lane.sp"}
.include {LEVELS / "tx_dist.sp"}

* supplies: far lane, its driver, distribution, clock lane, terminations,
* first-tap lane and its driver, word register
Vtx   vdd   0 {{vdd}}
Vdrv  vddo  0 {{vdd}}
Vdist vddd  0 {{vdd}}
Vclk  vddc  0 {{vdd}}
Vterm vddt  0 {{vdd}}
Vtxn  vddn  0 {{vdd}}
Vdrvn vddno 0 {{vdd}}
Vword vddw  0 {{vdd}}
Vss   vss   0 0

{stimulus}
* clock input: the one word clock divider, the clock lane's driver input
* (parked, as a load on ck0) and the routes to the first and far lanes
Xdiv  ck0 rstb ckw vddd vss clk_div2
Xcdrv ck0 vss cpad vddc vss tx_driver
Ccpad cpad vss {{120f*cscale}}
Xdist ck0 ck90 ck180 ck270 ckw nck0 nck90 nck180 nck270 nckw
+ fck0 fck90 fck180 fck270 fckw vddd vss tx_dist
Cw_ckw    ckw    vss {{cwire}}
Cw_fck0   fck0   vss {{cwire}}
Cw_fck90  fck90  vss {{cwire}}
Cw_fck180 fck180 vss {{cwire}}
Cw_fck270 fck270 vss {{cwire}}
Cw_fckw   fckw   vss {{cwire}}
Cw_nck0   nck0   vss {{cwire}}
Cw_nck90  nck90  vss {{cwire}}
Cw_nck180 nck180 vss {{cwire}}
Cw_nck270 nck270 vss {{cwire}}
Cw_nckw   nckw   vss {{cwire}}

* far lane
Xs84  d0 d1 d2 d3 d4 d5 d6 d7 fck0 fck90 fck180 fck270 fckw q0 q1 q2 q3 vdd vss tx_ser8to4
Xs41  q0 q1 q2 q3 fck0 fck90 fck180 fck270 ser vdd vss tx_ser4to1
Xld   ser drv vdd vss tx_load
Xdrv  drv vddo pad vddo vss tx_driver

* first-tap lane on the same words
Xs84n d0 d1 d2 d3 d4 d5 d6 d7 nck0 nck90 nck180 nck270 nckw nq0 nq1 nq2 nq3 vddn vss
+ tx_ser8to4
Xs41n nq0 nq1 nq2 nq3 nck0 nck90 nck180 nck270 nser vddn vss tx_ser4to1
Xldn  nser ndrv vddn vss tx_load
Xdrvn ndrv vddno npad vddno vss tx_driver

* pads and split terminations
Cpad  pad  vss {{{PAD_LOAD}*cscale}}
Rtu   pad  vddt {{100*rscale}}
Rtd   pad  vss  {{100*rscale}}
Cnpad npad vss {{{PAD_LOAD}*cscale}}
Rntu  npad vddt {{100*rscale}}
Rntd  npad vss  {{100*rscale}}
Cw_nq0  nq0  vss {{cwire}}
Cw_nq1  nq1  vss {{cwire}}
Cw_nq2  nq2  vss {{cwire}}
Cw_nq3  nq3  vss {{cwire}}
Cw_nser nser vss {{cwire}}
Cw_ndrv ndrv vss {{cwire}}

* A 10 Gohm shunt on every node, because the operating point of the 40
* route repeaters and the flops failed at ff under gmin and source stepping.
* The word ranks start at zero too, set on their slave nodes, because the op
* found none for them at ss and -40 C. Set on their outputs, the first op
* step met a singular matrix at ff, 125 C and 0.665 V.
.options rshunt=1e10
{WORD_RANKS_AT_ZERO}
.save {" ".join(PROBES)}
.tran 0.5p {stop:.4e} 0 {MAX_STEP}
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
    """Lane transmitter power with a 1/lanes share of the divider and distribution, in mW."""
    mean = {name: mean_current(time, supplies[name], start, stop)
            for name in ("i(vdrv)", "i(vtx)", "i(vdist)")}
    serialiser = mean["i(vtx)"] + mean["i(vdist)"] / lanes
    driver = mean["i(vdrv)"]
    return 1e3 * vdd * (serialiser + driver), 1e3 * vdd * serialiser


def ckw_window(time, ckw, master, sample, vdd, start, stop):
    """Setup and hold of the half-word select against ckw, in s, the worst edge of each.

    The select's master is transparent while ck0 is high and closes on the
    rising edge of ck180 (sample). Setup runs from the master output's edge
    (sbmb, ckw after the pass gate and inverter) to the next sampling edge,
    so the master's own delay is taken off. Hold runs from the sampling edge
    before a ckw edge to that ckw edge, since the closed pass gate needs
    none. Every ckw edge from start to stop counts.
    """
    level = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, ckw, level, "rise"),
                                    crossings(time, ckw, level, "fall")]))
    followed = np.sort(np.concatenate([crossings(time, master, level, "rise"),
                                       crossings(time, master, level, "fall")]))
    samples = crossings(time, sample, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"ckw has {edges.size} edges in the window, at least 2 needed")
    if np.any(np.diff(edges) < PERIOD / 2):
        raise MeasureError("ckw edges are closer than half a word cycle")

    setups, holds = [], []
    for index, edge in enumerate(edges):
        before, after = samples[samples <= edge], samples[samples > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no sampling edge on both sides of the ckw edge at {edge:.4e} s")
        later = followed[followed > edge]
        bound = edges[index + 1] if index + 1 < edges.size else edge + PERIOD
        if later.size == 0 or later[0] >= bound:
            raise MeasureError(f"the select master did not follow the ckw edge at {edge:.4e} s")
        setups.append(after[0] - later[0])
        holds.append(edge - before[-1])
    return float(min(setups)), float(min(holds))


def word_window(time, words, clock, vdd, start, stop):
    """Setup and hold of the word at a lane's word register, in s, the worst edge of each.

    Setup runs from the last edge of any bit at the lane's inputs to the
    rising edge of the word clock that takes the word, hold from that edge
    to the next bit edge. Every word clock edge from start to stop counts.
    """
    level = vdd / 2
    changes = np.sort(np.concatenate([crossings(time, word, level, edge)
                                      for word in words for edge in ("rise", "fall")]))
    takes = crossings(time, clock, level, "rise")
    takes = takes[(takes >= start) & (takes <= stop)]
    if takes.size < 2:
        raise MeasureError(f"the word clock has {takes.size} rising edges in the window, "
                           "at least 2 needed")
    setups, holds = [], []
    for edge in takes:
        before, after = changes[changes < edge], changes[changes > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no word edge on both sides of the word clock edge at {edge:.4e} s")
        setups.append(edge - before[-1])
        holds.append(after[0] - edge)
    return float(min(setups)), float(min(holds))


def route_delay(time, root, far, vdd, start, stop):
    """Mean delay from each rising edge at the clock input to the next one at the far lane."""
    level = vdd / 2
    launched = crossings(time, root, level, "rise")
    arrived = crossings(time, far, level, "rise")
    launched = launched[(launched >= start) & (launched <= stop)]
    if launched.size == 0:
        raise MeasureError("no clock edge at the clock input in the window")
    delays = []
    for edge in launched:
        later = arrived[arrived > edge]
        if later.size == 0:
            raise MeasureError(f"no far-lane edge after the clock input edge at {edge:.4e} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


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
    _, pad_bit0_time, _ = bit_times(START, process, far=True)
    stop = pad_bit0_time + (CHECKED_BITS + 10) * UI
    try:
        stimulus = transmitter_sources(sent, START, stop, vdd, process=process, far=True,
                                       breakpoints=False, supply="vddw")
    except KitCellError as error:
        sys.exit(f"tx_path: {error}")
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

        # word clock at the far lane over the words of the checked bits
        first_word = stimulus.word_cycle + FAR_LANE_DELAY[process]
        setup, hold = ckw_window(time, supplies[FAR_CKW], supplies[SELECT_MASTER],
                                 supplies[FAR_CK180], vdd, first_word, centres[-1])
        far_delay = route_delay(time, supplies[ROOT_CK0], supplies[FAR_CK0], vdd,
                                first_word - FAR_LANE_DELAY[process], centres[-1] - PERIOD)

        # the first-tap lane, one route delay to its tap after the clock input
        first_delay = route_delay(time, supplies[ROOT_CK0], supplies[FIRST_CK0], vdd,
                                  first_word - FAR_LANE_DELAY[process], centres[-1] - PERIOD)
        first_centre = stimulus.pad_bit0_time - FAR_LANE_DELAY[process] + first_delay
        first_shift, first_offset, first_errors = align(time, supplies["v(npad)"], sent,
                                                        first_centre, vdd / 2)

        # words 1 to 7 from the register at both lanes' word registers, each
        # with a word launched before and after it
        words = [supplies[name] for name in WORD_INPUTS]
        taken = (stimulus.word_cycle + WORD, stimulus.word_cycle + (SENT_BITS // 8 - 1) * WORD)
        word_setup, word_hold = word_window(time, words, supplies[FAR_WORD_CK], vdd, *taken)
        first_setup, first_hold = word_window(time, words, supplies[FIRST_WORD_CK], vdd, *taken)
    except MeasureError as error:
        sys.exit(f"tx_path: {error}")

    print(f"latency_bits = {shift}")
    print(f"pad_sample_offset_ps = {offset * 1e12:.1f}")
    print(f"bits_checked = {CHECKED_BITS}")
    print(f"bit_errors = {errors}")
    print(f"first_tap_latency_bits = {first_shift}")
    print(f"first_tap_sample_offset_ps = {first_offset * 1e12:.1f}")
    print(f"first_tap_bit_errors = {first_errors}")
    print(f"word_errors = {errors + first_errors}")
    print(f"pad_high_mv = {pad_high:.2f}")
    print(f"pad_low_mv = {pad_low:.2f}")
    print(f"tx_power_mw = {power:.3f}")
    print(f"tx_serialiser_power_mw = {serialiser_power:.3f}")
    print(f"ckw_setup_ps = {setup * 1e12:.1f}")
    print(f"ckw_hold_ps = {hold * 1e12:.1f}")
    print(f"ckw_window_margin_ps = {min(setup, hold) * 1e12:.1f}")
    print(f"word_setup_ps = {word_setup * 1e12:.1f}")
    print(f"word_hold_ps = {word_hold * 1e12:.1f}")
    print(f"first_tap_word_setup_ps = {first_setup * 1e12:.1f}")
    print(f"first_tap_word_hold_ps = {first_hold * 1e12:.1f}")
    print(f"far_lane_delay_ps = {far_delay * 1e12:.1f}")
    print(f"first_tap_delay_ps = {first_delay * 1e12:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
