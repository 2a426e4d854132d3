# ---------------------------------------------------------------------------
# aperture.py  data slicer sampling aperture and offset
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import slicer                                                  # noqa: E402
from dac import grid_search, start_point                       # noqa: E402
from laceye import dac                                         # noqa: E402
from laceye.spice import (SimulationError, corner, cpu_seconds, signoff_files, simulate,  # noqa: E402
                          workdir)

# A triangular pulse on the amplifier side, 6 ps at the base and 24 mV high
# (72 mV ps), is moved across the clock edge. Its area is small enough that
# the flip moves linearly, and it is narrow against the aperture.
PULSE_BASE   = 6e-12
PULSE_HEIGHT = 0.024
OFFSETS      = np.arange(-10e-12, 34.1e-12, 2e-12)

# clock edge from the bench through a deskew-like inverter pair
CLOCK_EDGE = 15e-12
CLOCK_OHMS = 150
CLOCK_AT   = 5e-12

# flip bisection about the flip without a pulse (V below, V above)
BELOW = 0.024
ABOVE = 0.008
STEPS = 8

# The offsets are run outward from the one nearest the expected peak, and
# each side stops once two offsets in a row move the flip by less than half
# the largest shift, so offsets that no figure reads are not run.
PEAK_GUESS = 6e-12
BEYOND     = 2

PROBE_CURRENT = 5e-6


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def source_deck(header, netlists):
    """rx_amp on the idle line, its output pushed by a small current each way."""
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""rx_amp output resistance
.include {header}
{includes}
.option rshunt=1e10
Vdd  vdd 0 {{vdd}}
Xterm pad vdd 0 rx_term
Xesd  pad vdd 0 pad_esd
Xamp  pad amp vdd 0 rx_amp
Iprobe 0 amp 0
.control
set noaskquit
alter iprobe dc = {PROBE_CURRENT:g}
op
let value = v(amp)
echo "AMP 1 $&value"
setplot const
destroy all
alter iprobe dc = -{PROBE_CURRENT:g}
op
let value = v(amp)
echo "AMP -1 $&value"
.endc
.end
"""


def pulse_points(centre, base, height):
    """Corner points of a triangular pulse on a zero baseline."""
    if base <= 0:
        raise ValueError("the pulse needs a positive base")
    return [(0.0, 0.0), (centre - base / 2, 0.0), (centre, height), (centre + base / 2, 0.0)]


def testbench(header, netlists, vdd, resistance, centre=None):
    """rx_slicer with ref on inp and the amplifier side on inn, as in the lane,
    clocked by a bench edge through two inverters."""
    includes = "\n".join(f".include {path}" for path in netlists)
    trims = "\n".join(f"Vt{k}  trim{k} 0 0" for k in range(7))
    full = CLOCK_EDGE / 0.8
    clock = f"pwl(0 0 {CLOCK_AT - full / 2:.4e} 0 {CLOCK_AT + full / 2:.4e} {vdd:g})"
    if centre is None:
        pulse = "Vpulse ain apulse 0"
    else:
        body = " ".join(f"{time:.5e} {value:.5g}"
                        for time, value in pulse_points(centre, PULSE_BASE, PULSE_HEIGHT))
        pulse = f"Vpulse ain apulse pwl({body})"
    gate = "l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07"
    load = "l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07"
    return f"""rx_slicer aperture
.include {header}
{includes}
.option rshunt=1e10

* supplies
Vdd  vdd  0 {{vdd}}
Vclk vddk 0 {{vdd}}

* clock edge through a deskew-like output stage
Vck  ckr 0 {clock}
Rck  ckr ck0 {CLOCK_OHMS}
Nc1n ck1 ck0 0    0    nmos_lvt {load}
Nc1p ck1 ck0 vddk vddk pmos_lvt {load}
Nc2n clk ck1 0    0    nmos_lvt {load}
Nc2p clk ck1 vddk vddk pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07
Cck0 ck0 0 {{cwire}}
Cck1 ck1 0 {{cwire}}

* reference and the amplifier side behind its output resistance
Vp   inp 0 {vdd / 2:.6f}
Vn   apulse 0 {vdd / 2:.6f}
{pulse}
Rn   ain inn {resistance:.2f}
Nsl1 0 inn 0 0 nmos_slvt {gate}
Nsl2 0 inn 0 0 nmos_slvt {gate}
Nsl3 0 inn 0 0 nmos_slvt {gate}
{trims}

X1   inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd 0 rx_slicer
Nlqn lq  q  0   0   nmos_lvt {load}
Nlqp lq  q  vdd vdd pmos_lvt {load}
Nlbn lb  qb 0   0   nmos_lvt {load}
Nlbp lb  qb vdd vdd pmos_lvt {load}
"""


def flip_body(vdd, tag, low, high, steps, clock_edge=False, start=None):
    """Search of the amplifier side's level for the flip on the bisection's
    grid. A high decision means inn is below ref, so it asks for a higher
    level."""
    measure = ""
    if clock_edge:
        measure = f"""tran 1p {slicer.STOP}
meas tran edge when v(clk)={vdd / 2:.4f} rise=1
echo "EDGE 0 $&edge"
setplot const
destroy all
"""
    search = grid_search(vdd, "vn", low, high, steps, start)
    return f"""{measure}{search}let flip = (lo + hi) / 2
echo "FLIP {tag} $&flip"
"""


def settled(shifts, side, beyond=BEYOND):
    """True when the outermost `beyond` shifts on one side (-1 left, 1 right)
    of the run indices all lie below half the largest shift so far."""
    peak = max(shifts.values())
    edge = min(shifts) if side < 0 else max(shifts)
    outer = [edge - side * k for k in range(beyond)]
    if peak <= 0 or any(index not in shifts for index in outer):
        return False
    return all(shifts[index] < peak / 2 for index in outer)


def sweep_outward(count, first, shift_at, beyond=BEYOND):
    """Shift at offset indices run outward from `first`, one more on each
    side in turn until that side is settled or the offsets run out.

    shift_at(index, expected) returns the shift at one offset, with the shift
    expected there from the offsets already run beside it.
    """
    if not 0 <= first < count:
        raise ValueError(f"first offset {first} lies outside 0..{count - 1}")
    shifts = {first: shift_at(first, 0.0)}
    while True:
        grown = False
        for side in (-1, 1):
            index = (min(shifts) if side < 0 else max(shifts)) + side
            if not 0 <= index < count or settled(shifts, side, beyond):
                continue
            near = [shifts[index - side * k] for k in (1, 2) if index - side * k in shifts]
            expected = 2 * near[0] - near[1] if len(near) == 2 else near[0]
            shifts[index] = shift_at(index, expected)
            grown = True
        if not grown:
            return shifts


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def bench():
    header, netlist = signoff_files()
    settings = corner()
    vdd = settings["vdd"]
    folder = workdir("aperture").resolve()
    netlists = [netlist]

    # amplifier output resistance on the idle line
    log = simulate(folder, "source", source_deck(header, netlists))
    up, down = dac.read_tagged(log, "AMP", [1, -1])
    resistance = dac.output_resistance(up, down, 2 * PROBE_CURRENT)

    # flip without a pulse, and the clock edge at the slicer
    middle = vdd / 2
    text = testbench(header, netlists, vdd, resistance) + slicer.control(
        flip_body(vdd, 0, middle - 0.016, middle + 0.016, STEPS + 1, clock_edge=True))
    log = simulate(folder, "baseline", text)
    edge = float(dac.read_tagged(log, "EDGE", [0])[0])
    baseline = float(dac.read_tagged(log, "FLIP", [0])[0])

    # flip with the pulse at each offset from the edge, outward from the
    # expected peak
    low, high = baseline - BELOW, baseline + ABOVE

    def offset_run(index, expected):
        centre = edge + OFFSETS[index]
        start = start_point(baseline - expected, low, high, STEPS)
        text = testbench(header, netlists, vdd, resistance, centre) + slicer.control(
            flip_body(vdd, index, low, high, STEPS, start=start))
        log = simulate(folder, f"offset{index:02d}", text)
        flip = float(dac.read_tagged(log, "FLIP", [index])[0])
        if flip <= low + 2 * (high - low) / 2**STEPS:
            raise SimulationError(f"the pulse at {OFFSETS[index] * 1e12:.0f} ps moved the flip "
                                  "past the bracket")
        return baseline - flip

    first = int(np.argmin(np.abs(OFFSETS - PEAK_GUESS)))
    found = sweep_outward(len(OFFSETS), first, offset_run)
    indices = sorted(found)
    offsets = OFFSETS[indices]
    shift = np.array([found[index] for index in indices])
    figures = dac.aperture(offsets, shift)

    with open(folder / "aperture.csv", "w") as handle:
        handle.write("offset_ps,shift_mv\n")
        for offset, value in zip(offsets, shift):
            handle.write(f"{offset * 1e12:.1f},{value * 1e3:.4f}\n")

    report = {
        "aperture_ps":       figures["width"] * 1e12,
        "sample_offset_ps":  figures["peak"] * 1e12,
        "peak_shift_mv":     figures["height"] * 1e3,
        "source_ohm":        resistance,
        "clock_edge_ps":     edge * 1e12,
        "offsets_run":       len(indices),
        "cpu_s":             cpu_seconds(),
    }
    for name, value in report.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def main():
    try:
        bench()
    except (SimulationError, ValueError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
