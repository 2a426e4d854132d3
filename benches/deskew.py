#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deskew.py  deskew delay over every code at the locked vctrl
# ---------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import dll, spice                         # noqa: E402
from laceye.pwl import clock_points, points_to_source  # noqa: E402

CODES    = 64
BITS     = 6
PERIOD   = 250e-12
EDGE     = 20e-12
FIRST    = 0.3e-9
WARMUP   = 2
HOLD     = 2
LEAD     = 1.1
# Length of the lock run. At ff the loop has settled to 0.001 ps by 5.5 ns;
# at ss it is still drifting at 12 ns, and every other corner keeps 12 ns.
DLL_STOP  = 12e-9
DLL_STOPS = {"ff_0p735v_m40c": 7e-9}

# A 2 ps step moved the ss figures by 0.08 ps at most against 1 ps (range
# -0.08, step -0.002) at 0.56 of the CPU time.
STEP     = 2e-12

# one StrongARM clock (10-fin tail, four 2-fin precharge gates) and one rx_deser1to4 inverter
SLICER_LOAD = """Ntail tail out vss vss nmos_lvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-7 pdej=6.28e-7
Rtail vdd tail 2k
Npre1 pre out vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Npre2 pre out vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Rpre pre 0 2k
Ndsn dsb out vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7
Ndsp dsb out vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7
Cdsb dsb 0 0.3f"""

REPEATER = """Nrp1n rp1 phs vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp1p rp1 phs vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2n in rp1 vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2p in rp1 vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7"""


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def measured_edge(code):
    """Time of the input rising edge that measures this code."""
    return FIRST + (HOLD * code + WARMUP) * PERIOD


def code_points(bit, vdd):
    """One code bit over the sweep.

    Each code is set 1.1 periods before its edge. The previous edge leaves the line
    up to 170 ps late, so an earlier change would land on an edge still in flight.
    """
    full = EDGE / 0.8
    level = 0
    points = [(0.0, 0.0)]
    for code in range(1, CODES):
        new = code_bits(code)[bit]
        if new != level:
            change = measured_edge(code) - LEAD * PERIOD
            points += [(change - full / 2, vdd * level), (change + full / 2, vdd * new)]
            level = new
    return points


def sweep_deck(header, netlist, vdd, vctrl, waves):
    """One transient that steps the code every HOLD periods."""
    stop = measured_edge(CODES) + PERIOD / 2
    phase = points_to_source("ph", "phs", "0", clock_points(PERIOD, 0.0, vdd, EDGE, FIRST, stop),
                             series=100, breakpoints=False)
    codes = "\n".join(points_to_source(f"code{bit}", f"code{bit}", "0", code_points(bit, vdd),
                                       breakpoints=False)
                      for bit in range(BITS))
    return f"""* deskew delay over every code
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vctrl 0 {vctrl:.5f}
{codes}

{phase}
{REPEATER}
Xdut in vctrl code0 code1 code2 code3 code4 code5 out vdd vss deskew
{SLICER_LOAD}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran {STEP:g} {stop:.4e}
wrdata {waves} v(in) v(out)
.endc
.end
"""


def code_delays(time, v_in, v_out, vdd):
    """Rising input to rising output delay, and the low time before it, for every code."""
    level = vdd / 2
    rise_in = dll.rising(time, v_in, level)
    rise_out = dll.rising(time, v_out, level)
    fall_out = dll.falling(time, v_out, level)
    delays, lows = [], []
    for code in range(CODES):
        near = rise_in[np.abs(rise_in - measured_edge(code)) < PERIOD / 4]
        if near.size != 1:
            raise spice.SimulationError(f"no input edge for code {code}")
        after = rise_out[(rise_out > near[0]) & (rise_out < near[0] + PERIOD)]
        if after.size == 0:
            raise spice.SimulationError(f"no output edge within a period for code {code}")
        before = fall_out[fall_out < after[0]]
        if before.size == 0:
            raise spice.SimulationError(f"no falling output edge before code {code}")
        delays.append(float(after[0] - near[0]))
        lows.append(float(after[0] - before[-1]))
    return delays, lows


def figures(delays, lows):
    """Largest step, range, the count of steps that reduce the delay, and the low time."""
    if len(delays) < 2 or len(lows) != len(delays):
        raise ValueError(f"{len(delays)} delays and {len(lows)} low times, "
                         "two or more of each and as many of one as of the other")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(lows)):
        raise ValueError("a delay or low time is not finite")
    steps = np.diff(delays)
    return {
        "low_min_ps": min(lows) * 1e12,
        "low_max_ps": max(lows) * 1e12,
        "delay_code0_ps": delays[0] * 1e12,
        "step_ps": float(np.max(np.abs(steps))) * 1e12,
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "reversals": int(np.sum(steps < 0)),
    }


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("deskew")

    # locked vctrl, the loop started at mid-supply
    stop = DLL_STOPS.get(corner["corner"], DLL_STOP)
    lock = dll.run_dll(header, netlist, folder, vdd, stop=stop, start_ic=vdd / 2, name="dll_lock")
    print(f"vctrl_v = {lock['vctrl_v']:.4f}")
    print(f"dll_lock_delay_ps = {lock['lock_delay_ps']:.3f}")

    deck = folder / "deskew_sweep.cir"
    deck.write_text(sweep_deck(header, netlist, vdd, lock["vctrl_v"], "deskew_waves.txt"))
    spice.run(deck, folder)
    time, waves = dll.read_waves(folder / "deskew_waves.txt")
    delays, lows = code_delays(time, waves["in"], waves["out"], vdd)

    with open(folder / "deskew_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "offset_ps"])
        for code, delay in enumerate(delays):
            writer.writerow([code, f"{delay * 1e12:.3f}", f"{(delay - delays[0]) * 1e12:.3f}"])

    for name, value in figures(delays, lows).items():
        print(f"{name} = {value}" if name == "reversals" else f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
