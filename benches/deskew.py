#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deskew.py  deskew delay over every code at the clock lane's lock
# ---------------------------------------------------------------------------
# The line under test is wired as lane_rx wires Xdsk0. Its input is the far
# end of a phase_route driven by a kit BUFx4, dk0 carries a rx_slicer, the
# input of rx_deser1to4 and the level-net wire, and vctrl comes over the
# clock lane's vctrl route. vctrl is the value at which the whole clock lane,
# held there, locks at the corner. The delay runs from the route output to
# the rising edge of dk0, on which the slicers evaluate.
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import clock_path, dll, kit_cells, lock, spice  # noqa: E402
from laceye.pwl import clock_points, points_to_source  # noqa: E402

CODES    = 64
BITS     = 6
PERIOD   = 250e-12
EDGE     = 20e-12
FIRST    = 0.3e-9
# On the lumped deck a 2 ps step moved the ss figures by 0.08 ps at most
# against 1 ps (range -0.08, step -0.002) at 0.56 of the CPU time.
STEP     = 2e-12
DRIVER   = "BUFx4_ASAP7_75t_R"
CODE_OHM = 1000.0
LEVEL    = lock.LEVELS / "clock_lane.sp"

# the far lane's other three data lines and its monitor line on vctrl_lane,
# 88 gate fins each at about 0.05 fF a fin
OTHER_LINES_F = 4 * 4.4e-15


@dataclass(frozen=True)
class Sweep:
    warmup: int     # periods before the edge of code 0
    hold:   int     # periods a code
    lead:   float   # periods from a code change to its measured source edge


# The lane deck sets each code at the source edge two periods before the one
# that measures it. By then the route (100 to 210 ps) and the line (up to 170
# ps at ss) have passed the last measured edge, and two edges run through the
# line at the new code before the measured one.
LANE = Sweep(warmup=4, hold=4, lead=2)

# The lumped deck of the model's block runs has no route, so each code is set
# 1.1 periods before its edge. The previous edge leaves the line up to 170 ps
# late, so an earlier change would land on an edge still in flight.
LUMPED = Sweep(warmup=2, hold=2, lead=1.1)

# the input inverter of rx_deser1to4 on dk0 and what it drives
DESER_INPUT = """Ndsn dsb out vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7
Ndsp dsb out vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7
Cdsb dsb 0 0.3f"""

# one StrongARM clock (10-fin tail, four 2-fin precharge gates) and the deserialiser input
SLICER_LOAD = """Ntail tail out vss vss nmos_lvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-7 pdej=6.28e-7
Rtail vdd tail 2k
Npre1 pre out vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Npre2 pre out vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Rpre pre 0 2k
""" + DESER_INPUT

REPEATER = """Nrp1n rp1 phs vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp1p rp1 phs vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2n in rp1 vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2p in rp1 vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7"""


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def measured_edge(code, sweep=LANE):
    """Time of the source rising edge that measures this code."""
    return FIRST + (sweep.hold * code + sweep.warmup) * PERIOD


def code_points(bit, vdd, sweep=LANE):
    """One code bit over the sweep."""
    full = EDGE / 0.8
    level = 0
    points = [(0.0, 0.0)]
    for code in range(1, CODES):
        new = code_bits(code)[bit]
        if new != level:
            change = measured_edge(code, sweep) - sweep.lead * PERIOD
            points += [(change - full / 2, vdd * level), (change + full / 2, vdd * new)]
            level = new
    return points


def sources(vdd, sweep, series):
    stop = measured_edge(CODES, sweep) + PERIOD
    phase = points_to_source("ph", "phs", "0", clock_points(PERIOD, 0.0, vdd, EDGE, FIRST, stop),
                             series=series, breakpoints=False)
    codes = "\n".join(points_to_source(f"code{bit}", f"code{bit}", "0", code_points(bit, vdd, sweep),
                                       series=None if series else CODE_OHM, breakpoints=False)
                      for bit in range(BITS))
    return stop, phase, codes


def wires(*nets):
    return "\n".join(f"Cw_{net} {net} vss {{cwire}}" for net in nets)


def control(stop, waves):
    return f""".control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran {STEP:g} {stop:.4e}
wrdata {waves} v(in) v(out)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def lane_deck(header, netlist, vdd, vctrl, waves):
    """The line wired as lane_rx wires Xdsk0; in is the route output and out is dk0."""
    stop, phase, codes = sources(vdd, LANE, series=None)
    return f"""* deskew delay over every code in the lane's wiring
.include {header}
.include {netlist}
.include {LEVEL}
{kit_cells.subckt(DRIVER)}

Vdd vdd 0 {vdd}
Vss vss 0 0
{codes}

* phase from a kit buffer over the route to the far lane
{phase}
Xdrv phs vdd vss rt {DRIVER}
Xroute rt in first vdd vss phase_route

* vctrl over the clock lane's route and the other lines' load
Vctrl vctrl 0 {vctrl:.5f}
{clock_path.VCTRL_WIRING}
Cvl vctrl_lane vss {clock_path.other_lanes_load(LEVEL.read_text())}
Cvo vctrl_lane vss {OTHER_LINES_F:g}
{wires("vc1", "vc2", "vc3", "vctrl_lane")}

* line under test and the loads of dk0
Xdut in vctrl_lane code0 code1 code2 code3 code4 code5 out vdd vss deskew
Vinp inp 0 {vdd / 2 + 0.03:.4f}
Vinn inn 0 {vdd / 2:.4f}
Vtrim trim 0 0
Xslc inp inn out trim trim trim trim trim trim trim q qb vdd vss rx_slicer
{wires("out", "q", "qb")}

* rx_deser1to4 loads dk0 with one 2/3-fin inverter and its wire, and the rest
* of it hangs behind that inverter, so the inverter stands in for it at 0.6
* of the CPU time
{DESER_INPUT}
Cdes out vss {{cwire}}

.options klu gminsteps=0 noopiter rshunt=1e10
{control(stop, waves)}"""


def lumped_deck(header, netlist, vdd, vctrl, waves):
    """The line behind one repeater with a lumped slicer and deserialiser load, vctrl ideal."""
    stop, phase, codes = sources(vdd, LUMPED, series=100)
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

{control(stop, waves)}"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def code_delays(time, v_in, v_out, vdd, sweep=LANE):
    """Rising input to rising output delay, and the low time before it, for every code.

    The input edges lag the source by the route, whose delay the first input
    edge gives.
    """
    level = vdd / 2
    rise_in = dll.rising(time, v_in, level)
    rise_out = dll.rising(time, v_out, level)
    fall_out = dll.falling(time, v_out, level)
    if rise_in.size == 0:
        raise spice.SimulationError("no input edge")
    route = rise_in[0] - FIRST
    delays, lows = [], []
    for code in range(CODES):
        near = rise_in[np.abs(rise_in - measured_edge(code, sweep) - route) < PERIOD / 4]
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
    """Largest and smallest step, range, the count of steps that reduce the delay, and the low time."""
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
        "step_min_ps": float(np.min(steps)) * 1e12,
        "step_min_code": int(np.argmin(steps)) + 1,
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "reversals": int(np.sum(steps < 0)),
    }


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("deskew")

    locked = lock.run(header, netlist, corner, folder / "lock", jobs=2)
    print(f"vctrl_v = {locked['vctrl_v']:.4f}")
    print(f"lane_lock_delay_ps = {locked['lock_delay_ps']:.3f}")

    deck = folder / "deskew_sweep.cir"
    deck.write_text(lane_deck(header, netlist, vdd, locked["vctrl_v"], "deskew_waves.txt"))
    spice.run(deck, folder)
    time, waves = dll.read_waves(folder / "deskew_waves.txt")
    delays, lows = code_delays(time, waves["in"], waves["out"], vdd)

    with open(folder / "deskew_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "offset_ps"])
        for code, delay in enumerate(delays):
            writer.writerow([code, f"{delay * 1e12:.3f}", f"{(delay - delays[0]) * 1e12:.3f}"])

    for name, value in figures(delays, lows).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, kit_cells.KitCellError, OSError, ValueError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
