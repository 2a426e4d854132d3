# ---------------------------------------------------------------------------
# lock.py  locked DLL control voltage and phases from open-loop runs
# ---------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from laceye import dll, kit_cells, measure, spice, waves
from laceye.tx_stimulus import PERIOD, UI, bit_times, clock_sources

ROOT   = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "circuits" / "levels"

HALF      = PERIOD / 2

# open-loop line runs
OPEN_FIRST     = 0.1e-9
OPEN_STOP      = 1.4e-9
OPEN_SKIP      = 1
OPEN_STEP      = 2e-12
SECANT_START   = (0.38, 0.44)

# first guesses near the locked vctrl of each process corner
STARTS = {"tt": (0.33, 0.35), "ss": (0.37, 0.39), "ff": (0.31, 0.33)}
SECANT_CLOSE   = 0.3e-12
SECANT_RUNS    = 7

# clock lane runs with vctrl held
# clk_rxbuf's coupling settles over the first five clock edges, moving ckp by
# about 3 ps at tt and 6 ps at ss, and a ckp edge reaches the last far-lane
# phase about 0.5 ns later at ss, so the phases are read on the last two
# cycles of 2.25 ns.
HELD_STOP      = 2.25e-9
HELD_WINDOW    = 0.5e-9
HELD_CYCLES    = 2
HELD_RUNS      = 3

# The DLL's own loop settles 0.4 ps short of 125 ps (124.57 ps at tt, as the
# clock lane held at the vctrl of the line runs), so a held run within 1 ps
# starts the lane at lock.
HELD_CLOSE     = 1e-12

# The pump's pulses into an ideal source on vctrl stop the time step, so the
# held runs hold it on a capacitor, where a lock error of 1 ps a cycle moves
# it by microvolts over the run.
HOLD_FARADS    = 1e-9
CLOSED_STEP    = 2e-12

# Largest time step of the line and clock lane runs. Without breakpoints
# nearly every step of these runs is the largest one; against 2 ps, 3 ps moved
# the line delay of a held run at tt by 0.05 ps, its phase steps by at most
# 0.11 ps and its phases against the ck0 source by 1.4 ps (later, as in the
# lane deck at 3 ps), for 28 % less CPU time.
MAX_STEP       = 3e-12
SPREAD_FROM    = 0.75e-9
CODE_OHM       = 1000.0
IREF_AMPS      = 20e-6
IREF_OHM       = 100e3
RX_RESET_AFTER = 3 * PERIOD

# ph0..ph7 at the far lane, and the nets of the DLL inside the clock lane
FAR_PHASES   = tuple(f"ph{k}" for k in range(8))
VCTRL_NODES  = ("vctrl", "xclk.vc1", "xclk.vc2", "xclk.vc3", "vctrl_lane")
CLOSED_NODES = ("xclk.d0p", "xclk.p4", "xclk.ckp", "vctrl") + FAR_PHASES

# Detector state at the operating point. There ckp is low (clk_rxbuf rails
# its output at dc), so the reference d0n is high and the feedback p4 low,
# which never happens in lock. The state is the one a cleared reference edge
# leaves: up flop spent, down flop armed, enable set. The armed state of the
# lane deck would assert up at once and kick vctrl by about 0.2 V, and a
# detector still waiting for its enable edge pairs that edge with a
# coincident feedback edge and kicks it by 16 mV.
AT_DC = {"en": 1, "enb": 0, "me": 1, "ye": 0, "mu": 0, "yu": 1, "up": 0,
         "md": 1, "yd": 1, "dn": 0, "clrb": 1, "clr": 0}


class LockError(dll.LockError):
    """A lock search or lock run that ends outside the window."""


# ---------------------------------------------------------------------------
# Secant
# ---------------------------------------------------------------------------

def secant(delay_of, target, starts=SECANT_START, close=SECANT_CLOSE, runs=SECANT_RUNS,
           low=0.0, high=None):
    """Control voltage at which delay_of(v) meets target, by secant with a kept bracket.

    delay_of may take a list of voltages and return their delays, so the two
    starting runs can go in parallel. Every evaluated point is returned with
    the answer. A step that would leave [low, high] or the bracket, once one
    is known, falls back to the bracket's regula falsi point.
    """
    points = list(zip(starts, _evaluate(delay_of, list(starts))))
    for _ in range(runs - len(starts)):
        best = min(points, key=lambda point: abs(point[1] - target))
        if abs(best[1] - target) <= close:
            return best[0], points
        (v0, d0), (v1, d1) = points[-2], points[-1]
        if d1 == d0:
            raise LockError(f"line delay {d1 * 1e12:.2f} ps does not move between "
                            f"{v0:.4f} and {v1:.4f} V")
        guess = v1 - (d1 - target) * (v1 - v0) / (d1 - d0)

        # keep inside the known bracket, if there is one
        below = [p for p in points if p[1] < target]
        above = [p for p in points if p[1] > target]
        if below and above:
            near_below = min(below, key=lambda p: target - p[1])
            near_above = min(above, key=lambda p: p[1] - target)
            left, right = sorted((near_below[0], near_above[0]))
            if not left < guess < right:
                (va, da), (vb, db) = near_below, near_above
                guess = va + (target - da) * (vb - va) / (db - da)
        if high is not None:
            guess = min(guess, high)
        guess = max(guess, low)
        points.append((guess, _evaluate(delay_of, [guess])[0]))
    best = min(points, key=lambda point: abs(point[1] - target))
    if abs(best[1] - target) <= close:
        return best[0], points
    raise LockError(f"no control voltage within {close * 1e12:.1f} ps of "
                    f"{target * 1e12:.1f} ps after {len(points)} runs "
                    f"(closest {best[1] * 1e12:.2f} ps at {best[0]:.4f} V)")


def _evaluate(delay_of, voltages):
    delays = delay_of(voltages)
    if len(delays) != len(voltages):
        raise LockError("the delay runs returned the wrong count")
    for voltage, delay in zip(voltages, delays):
        if not np.isfinite(delay):
            raise LockError(f"no line delay at {voltage:.4f} V")
    return [float(delay) for delay in delays]


# ---------------------------------------------------------------------------
# Open-loop line deck
# ---------------------------------------------------------------------------

# clk_rxbuf and the line of the clock lane at a fixed vctrl, each node loaded
# as in circuits/levels/clock_lane.sp: routes start with Cother and a
# clk_dist repeater driving its first wire section, the detector is held in
# reset and the pump is left out, so vctrl comes from the bench.
OPEN_LINE = "\n".join(line for line in dll.LINE.splitlines() if not line.startswith("Xcp"))


def route_start(node):
    return (f"Cother_{node} {node} vss 0.9f\n"
            f"Xrep_{node} {node} rep_{node} vdd vss clk_dist\n"
            f"Cwire_{node} rep_{node} vss {{8.8f*cscale + 0.8f}}")


def inverter_load(tag, node, nfin_n, nfin_p):
    lines = []
    for kind, rail, nfin in (("n", "vss", nfin_n), ("p", "vdd", nfin_p)):
        area, perimeter = kit_cells.junction(nfin)
        lines.append(f"Nld_{tag}{kind} ld_{tag} {node} {rail} {rail} {kind}mos_lvt l=20n "
                     f"nfin={nfin} asej={area:.4g} adej={area:.4g} "
                     f"psej={perimeter:.4g} pdej={perimeter:.4g}")
    lines.append(f"Cld_{tag} ld_{tag} vss {{cwire}}")
    return "\n".join(lines)


def open_deck(header, netlist, vdd, vctrl, data):
    clock = dll.received_clock(vdd, OPEN_STOP, "amp", first=OPEN_FIRST, out_wire=False,
                               breakpoints=False)
    routes = "\n".join(route_start(node) for node in dll.PHASE_NODES)
    others = "\n".join(f"Cother_{node} {node} vss 0.9f" for node in ("d0n", "n4", "dap", "dan"))
    loads = "\n".join([inverter_load("d0n", "d0n", 6, 12), inverter_load("n4", "n4", 6, 12),
                       inverter_load("dap", "dap", 6, 12), inverter_load("dan", "dan", 6, 12),
                       inverter_load("d0pb", "d0p", 2, 3), inverter_load("n4b", "n4", 2, 3)])
    wires = "\n".join(f"Cw_{node} {node} vss {{cwire}}" for node in
                      ("amp", "ckp", "ckn", "dap", "dan", "d0p", "d0n", "p1", "p2", "p3", "p4",
                       "n1", "n2", "n3", "n4", "d5p", "d5n", "up", "dn"))
    return f"""* open-loop line at vctrl {vctrl:.4f} V
.include {header}
.include {netlist}

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vctrl vctrl 0 {vctrl:.6f}
Vrst  rstb  0 0
{clock}

* clock lane amp output load, buffer and line
Xbuf amp ckp ckn vdd vss clk_rxbuf
{OPEN_LINE}

* route inputs, detector buffers and divider input
{routes}
{others}
{loads}
{wires}

* The keepers make the line bistable at dc, so gmin stepping never converges;
* source stepping alone finds the operating point in a tenth of the time.
.options klu gminsteps=0 noopiter rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
save v(d0p) v(p4)
tran {OPEN_STEP:.3e} {OPEN_STOP:.4e} 0 {MAX_STEP:.3e}
wrdata {data} v(d0p) v(p4)
.endc
.end
"""


def open_delay(time, columns, vdd, skip=OPEN_SKIP):
    """Mean d0p to p4 rising delay, dropping the first `skip` delays."""
    for name in ("d0p", "p4"):
        if name not in columns:
            raise LockError(f"no waveform for {name}")
    reference = dll.rising(time, columns["d0p"], vdd / 2)
    feedback = dll.rising(time, columns["p4"], vdd / 2)
    _, delays = dll.delays_after(reference, feedback)
    delays = delays[skip:]
    if delays.size < 2:
        raise LockError(f"{delays.size} line delays after the start, at least 2 needed")
    if np.ptp(delays) > 2e-12:
        raise LockError(f"line delays spread over {np.ptp(delays) * 1e12:.1f} ps, "
                        "the line has not settled")
    return float(np.mean(delays))


def open_runs(header, netlist, vdd, folder, voltages, jobs=2):
    """Line delay at each control voltage, at most `jobs` runs at once."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    start = len(list(folder.glob("open_*.sp")))

    def one(item):
        index, vctrl = item
        name = f"open_{start + index:02d}"
        deck = folder / f"{name}.sp"
        deck.write_text(open_deck(header, netlist, vdd, vctrl, f"{name}.dat"))
        spice.run(deck, folder)
        time, columns = read_closed(folder / f"{name}.dat")
        return open_delay(time, columns, vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, enumerate(voltages)))


# ---------------------------------------------------------------------------
# Closed-loop clock lane deck
# ---------------------------------------------------------------------------

def amp_idle(header, netlist, vdd, folder):
    """Clock lane amp output on the idle pad, the mean of its output once the clock runs."""
    deck = Path(folder) / "amp_idle.sp"
    deck.write_text("\n".join([
        "* clock lane amp on the idle pad",
        f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
        "Xterm pad vdd vss rx_term", "Xpad pad vdd vss pad_esd",
        "Xamp pad camp vdd vss rx_amp", "Xbuf camp ckp ckn vdd vss clk_rxbuf",
        ".control", "op", 'echo "RESULT camp $&v(camp)"', ".endc", ".end", ""]))
    text = spice.run(deck, folder)
    for line in text.splitlines():
        if line.startswith("RESULT camp "):
            return float(line.split()[2])
    raise LockError("the idle amp run printed no output level")


def start_ic(vctrl, vdd, prefix="xclk.", vctrl_nodes=VCTRL_NODES):
    """.ic lines: vctrl and its copies at vctrl, and the detector in its dc state.

    The amp output is not held, so clk_rxbuf starts from its own dc point and
    sees no step when the transient begins.
    """
    if not 0.0 <= vctrl <= vdd:
        raise LockError(f"vctrl {vctrl} V lies outside 0 to {vdd} V")
    values = [f"v({node})={vctrl:.6g}" for node in vctrl_nodes]
    values += [f"v({prefix}{'' if net in ('up', 'dn') else 'xpd.'}{net})={vdd * level:.6g}"
               for net, level in AT_DC.items()]
    return [".ic " + " ".join(values[index:index + 4]) for index in range(0, len(values), 4)]


def closed_deck(header, netlist, corner, vctrl, camp, folder, stop=HELD_STOP, hold=False,
                name="closed"):
    """Clock lane under the full vctrl load, started at vctrl with both aggressors switching.

    The run starts from the operating point, with ck0 low, so the channel, the
    clk_rxbuf coupling and the line begin settled. With hold, a bench
    capacitor of HOLD_FARADS on vctrl keeps it at its start value while the
    detector and pump run as in the lane, so the loop is open.
    """
    # imported here because laceye/lane.py imports this module
    from laceye import lane

    vdd = corner["vdd"]
    first_ck0 = lane.FIRST_CK0
    clocks = clock_sources(first_ck0, first_ck0 + stop + PERIOD, vdd, breakpoints=False)
    _, pad_bit0_time, _ = bit_times(first_ck0, corner["process"])
    title = "held at" if hold else "started at"
    lines = [f"* clock lane {title} vctrl {vctrl:.4f} V {corner['corner']}, "
             f"amp output {camp:.4f} V on the idle pad",
             f".include {header}", f".include {netlist}", f".include {LEVELS / 'clock_lane.sp'}",
             "",
             "* supplies",
             f"Vclock vddc 0 {vdd:g}",
             f"Vbench vdd  0 {vdd:g}",
             "Vss    vss  0 0",
             "",
             clocks,
             "* neighbours"]
    # neighbours switch from the start, on the bit grid of the lane deck
    first_edge = pad_bit0_time - UI / 2
    first_edge -= np.floor((first_edge - UI) / UI) * UI
    bits = int(np.ceil(stop / UI)) + 4
    for key in ("ca", "cb"):
        lines.append(lane.aggressor(f"agg_{key}", f"agg_{key}_in", lane.AGGRESSOR_SEEDS[key],
                                    bits, first_edge, vdd, breakpoints=False))
        lines.append(f"Xagg_{key}_near agg_{key}_in vdd vss pad_esd")
        lines.append(f"Xagg_{key}_far  agg_{key}_out vdd vss pad_esd")
        lines.append(f"Xagg_{key}_term agg_{key}_out vdd vss rx_term")
    lines += [
        "",
        "* DLL out of reset, RX word clock reset, reference current",
        f"Vrstb_dll rstb_src vss {vdd:g}",
        f"Rrstb_dll rstb_src rstb_dll {CODE_OHM:g}",
        lane.step_source("rstb_rx", first_ck0 + RX_RESET_AFTER, vdd, series=CODE_OHM),
        f"Iref iref vss {IREF_AMPS:g}",
        f"Riref iref vss {IREF_OHM:g}",
        "",
        "Xclk ck0 rstb ckw vddc pad_ctx pad_crx iref rstb_dll rstb_rx",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl vctrl_lane ckw_rx vddc vddc vss clock_lane",
        "Xchc agg_ca_in agg_ca_out pad_ctx pad_crx agg_cb_in agg_cb_out vddc vss pkg_channel",
        *[f"C{net} {net} vss {{cwire}}" for net in ("pad_ctx", "pad_crx", "vctrl_lane")],
        "* the far lane's own deskew and mon_phsel inputs, as phase_route loads each tap",
        *[f"Cl_{net} {net} vss {{0.8f + cwire}}" for net in FAR_PHASES],
        "",
        *([f"Chold vctrl vss {HOLD_FARADS:g}"] if hold else []),
        *start_ic(vctrl, vdd),
        "* source stepping alone, and a 10 Gohm shunt on every node for ff",
        ".options klu gminsteps=0 noopiter rshunt=1e10",
        ".save " + " ".join(f"v({node})" for node in CLOSED_NODES),
        f".tran {CLOSED_STEP:.4g} {stop:.6e} 0 {MAX_STEP:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.dat " + " ".join(f"v({node})" for node in CLOSED_NODES),
        ".endc", ".end", ""]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck, first_ck0


def cycle_edges(edges, cycles):
    """Edge times of the last `cycles` clock cycles that reach every phase, shape (cycles, phases).

    edges maps ph0..ph7 in order to their rising edges. A cycle starts at a ph0
    edge and takes the first edge of each later phase within the period after
    it, so every phase is read on the same received clock edges and their
    crosstalk.
    """
    names = list(edges)
    complete, short = [], names[0]
    for start in edges[names[0]]:
        row = [start]
        for name in names[1:]:
            after = edges[name][(edges[name] > start) & (edges[name] < start + PERIOD)]
            if after.size == 0:
                short = name
                break
            row.append(after[0])
        if len(row) == len(names):
            complete.append(row)
    if len(complete) < cycles:
        raise LockError(f"{len(complete)} clock cycles reach every far-lane phase, "
                        f"{cycles} needed (the last one short of {short})")
    return np.array(complete[-cycles:])


def held_figures(time, columns, vdd, first_ck0, window=HELD_WINDOW, spread_from=SPREAD_FROM,
                 cycles=HELD_CYCLES):
    """Line delay, far-lane phases against the ck0 source edges and edge spread of a clock lane run.

    Line delays are read over the last `window` of the run and the phases over
    its last `cycles` clock cycles. A run whose ckp does not start low began
    from another detector state.
    """
    missing = [name for name in CLOSED_NODES if name not in columns]
    if missing:
        raise LockError(f"no waveform for {', '.join(missing)}")
    level = vdd / 2
    start = time[-1] - window
    if columns["xclk.ckp"][0] > level:
        raise LockError("ckp starts high, so the detector start state does not hold")

    # line delay inside the DLL
    reference = dll.rising(time, columns["xclk.d0p"], level)
    feedback = dll.rising(time, columns["xclk.p4"], level)
    when, line = dll.delays_after(reference, feedback)
    line = line[when > start]
    if line.size < 2:
        raise LockError(f"{line.size} line delays in the last {window * 1e9:.2f} ns")

    # far-lane phases over the same clock cycles, circular mean against the ck0 grid
    edges = cycle_edges({name: dll.rising(time, columns[name], level) for name in FAR_PHASES},
                        cycles)
    angle = 2 * np.pi * (edges - first_ck0) / PERIOD
    phases = (np.angle(np.mean(np.exp(1j * angle), axis=0)) / (2 * np.pi) * PERIOD) % PERIOD
    steps = np.diff(np.append(phases, phases[0] + PERIOD)) % PERIOD

    tail = time > start
    spread = measure.edge_spread_ps(time, columns["xclk.ckp"], level, PERIOD, spread_from)
    return {
        "lock_delay_ps":     float(np.mean(line)) * 1e12,
        "lock_delay_end_ps": float(line[-1]) * 1e12,
        "vctrl_v":           float(np.mean(columns["vctrl"][tail])),
        "phase_ps":          [float(p) * 1e12 for p in phases],
        "phase_step_ps":     [float(s) * 1e12 for s in steps],
        "phase_step_min_ps": float(steps.min()) * 1e12,
        "phase_step_max_ps": float(steps.max()) * 1e12,
        "edge_spread_ps":    spread,
    }


# ---------------------------------------------------------------------------
# Lock
# ---------------------------------------------------------------------------

def chord(points, target=HALF):
    """Slope of the line delay against vctrl through two runs, and the vctrl where it meets target."""
    if len(points) != 2:
        raise LockError(f"a chord needs two line runs, not {len(points)}")
    (v0, d0), (v1, d1) = points
    if not all(np.isfinite(value) for value in (v0, d0, v1, d1)) or v0 == v1:
        raise LockError("the line runs give no slope")
    slope = (d1 - d0) / (v1 - v0)
    if not slope < 0:
        raise LockError(f"the line delay does not fall with vctrl ({d0 * 1e12:.2f} ps at "
                        f"{v0:.4f} V, {d1 * 1e12:.2f} ps at {v1:.4f} V)")
    return slope, v0 + (target - d0) / slope


def settle(held_delay, slope, start, vdd, target=HALF, close=HELD_CLOSE, runs=HELD_RUNS):
    """vctrl of the clock lane within `close` of target, and every (vctrl, delay) it ran.

    held_delay(v) runs the clock lane held at v and returns its line delay.
    Each further run moves vctrl along the slope of the line runs, since the
    light line deck and the clock lane differ by a fraction of a picosecond.
    """
    vctrl, points = start, []
    for _ in range(runs):
        if not 0.0 <= vctrl <= vdd:
            raise LockError(f"vctrl {vctrl:.4f} V for {target * 1e12:.0f} ps lies outside "
                            f"0 to {vdd} V")
        delay = float(held_delay(vctrl))
        if not np.isfinite(delay):
            raise LockError(f"no line delay at {vctrl:.4f} V")
        points.append((vctrl, delay))
        if abs(delay - target) <= close:
            return vctrl, points
        vctrl -= (delay - target) / slope
    best = min(points, key=lambda point: abs(point[1] - target))
    raise LockError(f"no clock lane run within {close * 1e12:.1f} ps of {target * 1e12:.0f} ps "
                    f"after {len(points)} runs (closest {best[1] * 1e12:.2f} ps at {best[0]:.4f} V)")


def run(header, netlist, corner, folder, jobs=2):
    """Locked vctrl of the clock lane at this corner, its far-lane phases and lock figures.

    Two line runs at fixed vctrl give the delay slope. The clock lane is then
    run with vctrl held where the chord meets 125 ps, and moved along that
    slope until its own line delay lies within HELD_CLOSE, so no run closes
    the loop. The phases and the edge spread are those of the last run.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = corner["vdd"]

    starts = STARTS.get(corner.get("process"), SECANT_START)
    delays = open_runs(header, netlist, vdd, folder, list(starts), jobs)
    line_points = list(zip(starts, delays))
    slope, start = chord(line_points)

    camp = amp_idle(header, netlist, vdd, folder)
    found = {}

    def held_delay(vctrl):
        name = f"held_{len(found):02d}"
        deck, first_ck0 = closed_deck(header, netlist, corner, vctrl, camp, folder,
                                      hold=True, name=name)
        spice.run(deck, folder)
        time, columns = read_closed(folder / f"{name}.dat")
        found[vctrl] = held_figures(time, columns, vdd, first_ck0)
        return found[vctrl]["lock_delay_ps"] * 1e-12

    vctrl, held_points = settle(held_delay, slope, start, vdd)
    result = dict(found[vctrl])
    result.update(vctrl_v=float(vctrl), camp_v=camp, slope_ps_per_mv=float(slope * 1e9),
                  line_runs=[(float(v), float(d) * 1e12) for v, d in line_points],
                  held_runs=[(float(v), float(d) * 1e12) for v, d in held_points])
    return result


def read_closed(path):
    """Waveforms of a line or lock run keyed by node; a missing or garbled file fails."""
    try:
        return dll.read_waves(path)
    except (OSError, waves.WaveformError) as error:
        raise LockError(f"{Path(path).name}: {error}") from None
