# ---------------------------------------------------------------------------
# dll.py  DLL lock runs, phase figures and lane start state
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from laceye import measure, spice
from laceye.pwl import clock_points, points_to_source
from laceye.waves import read_wrdata

PERIOD       = 250e-12
HALF         = PERIOD / 2
EDGE         = 20e-12
SOURCE_OHM   = 100
RELEASE      = 0.5e-9
CK0_EDGE     = 15e-12
CK0_OHM      = 150
CK0_FIRST    = 0.15e-9
TOLERANCE    = 3e-12
SETTLE       = 8
DEFAULT_STOP = 10e-9

# A 2 ps step moved the tt lock figures by 0.05 ps at most against 1 ps
# (lock delay +0.05, largest step -0.05, duty -0.01 %) at half the CPU time.
STEP         = 2e-12

# ph0..ph7 in order; every phase and the detector reference leave a dll_stage
PHASE_NODES = ("d0p", "p1", "p2", "p3", "p4", "n1", "n2", "n3")
REFERENCE   = "d0n"
FEEDBACK    = "p4"
WAVE_NODES  = PHASE_NODES + ("ckp", "ckn", "vctrl")

# line instances, shared with the clock lane level
LINE = """Xda ckp ckn vctrl dap dan vdd vss dll_stage
Xd0 dap dan vctrl d0p d0n vdd vss dll_stage
X1  d0p d0n vctrl p1  n1  vdd vss dll_stage
X2  p1  n1  vctrl p2  n2  vdd vss dll_stage
X3  p2  n2  vctrl p3  n3  vdd vss dll_stage
X4  p3  n3  vctrl p4  n4  vdd vss dll_stage
Xd5 p4  n4  vctrl d5p d5n vdd vss dll_stage
Xpd d0n p4  rstb  up  dn  vdd vss dll_pd
Xcp up  dn  iref  rstb vctrl vdd vss dll_cp"""

# detector state with the reset released long ago and no pump pulse pending
DETECTOR_STATE = {"en": 1, "enb": 0, "me": 1, "mu": 1, "md": 1, "clrb": 1, "clr": 0}
PUMP_NETS      = ("up", "dn")


class LockError(spice.SimulationError):
    """A DLL run that ends without meeting the lock window."""


# ---------------------------------------------------------------------------
# Lane start
# ---------------------------------------------------------------------------

def lane_start_ic(prefix, vctrl_v, vdd, vctrl_nodes=None, detector="xpd"):
    """.ic lines that start a DLL at `prefix` locked, its reset released long ago.

    prefix is the hierarchical path of the level that holds the line and the
    detector (e.g. "xlane.xclk."), whose nets up and dn join Xpd to Xcp.
    vctrl_nodes lists the full names of the control net and any copies of it
    behind wire RC, because a port net takes the parent's name; it defaults to
    the level's own "vctrl".
    """
    if not 0.0 <= vctrl_v <= vdd:
        raise ValueError(f"vctrl {vctrl_v} V lies outside 0 to {vdd} V")
    nodes = list(vctrl_nodes) if vctrl_nodes else [f"{prefix}vctrl"]
    values = [f"v({node})={vctrl_v:.6g}" for node in nodes]
    values += [f"v({prefix}{detector}.{node})={vdd * level:.6g}"
               for node, level in DETECTOR_STATE.items()]
    values += [f"v({prefix}{net})=0" for net in PUMP_NETS]
    return [".ic " + " ".join(values[index:index + 4]) for index in range(0, len(values), 4)]


# ---------------------------------------------------------------------------
# Stimulus and deck
# ---------------------------------------------------------------------------

def received_clock(vdd, stop, out, first=CK0_FIRST, ground="0", out_wire=True,
                   breakpoints=True):
    """The clock lane amp output as received: ck0 through the clock lane driver,
    the channel with both neighbours idle, and the receive front end.

    ck0 rests low and rises first at `first`, so the amp output starts high as
    in the lane deck. Internal nets carry an rc_ prefix. breakpoints=False
    writes ck0 as a B source of the same corners (pwl.points_to_source).
    """
    ck0 = points_to_source("rc_ck0", "rc_ck0", ground,
                           clock_points(PERIOD, 0.0, vdd, CK0_EDGE, first, stop), series=CK0_OHM,
                           breakpoints=breakpoints)
    lines = [
        "* received clock",
        ck0,
        f"Vrc_oe    rc_oe_s {ground} {vdd:g}",
        "Rrc_oe    rc_oe_s rc_oe 1k",
        "Xrc_tx    rc_ck0 rc_oe rc_pad_tx vdd vss tx_driver",
        "Xrc_txpad rc_pad_tx vdd vss pad_esd",
        "Xrc_ch    rc_agg_a_in rc_agg_a_out rc_pad_tx rc_pad_rx rc_agg_b_in rc_agg_b_out vdd vss pkg_channel",
        f"Vrc_idle  rc_idle {ground} {vdd / 2:g}",
    ]
    for side in ("a", "b"):
        lines += [f"Rrc_agg_{side}   rc_idle rc_agg_{side}_in 50",
                  f"Xrc_{side}near  rc_agg_{side}_in vdd vss pad_esd",
                  f"Xrc_{side}far   rc_agg_{side}_out vdd vss pad_esd",
                  f"Xrc_{side}term  rc_agg_{side}_out vdd vss rx_term"]
    lines += [
        "Xrc_term  rc_pad_rx vdd vss rx_term",
        "Xrc_rxpad rc_pad_rx vdd vss pad_esd",
        f"Xrc_amp   rc_pad_rx {out} vdd vss rx_amp",
        *[f"Crc_{net} {net} vss {{cwire}}" for net in ("rc_ck0", "rc_pad_tx", "rc_pad_rx")],
    ]
    if out_wire:
        lines.append(f"Crc_out   {out} vss {{cwire}}")
    return "\n".join(lines)


def repeater_load(node):
    """The clk_dist input that every phase drives."""
    return (f"Nrl_{node}n rl_{node} {node} vss vss nmos_lvt l=20n nfin=6 "
            "asej=7.14e-15 adej=7.14e-15 psej=4.12e-7 pdej=4.12e-7\n"
            f"Nrl_{node}p rl_{node} {node} vdd vdd pmos_lvt l=20n nfin=12 "
            "asej=1.428e-14 adej=1.428e-14 psej=7.36e-7 pdej=7.36e-7\n"
            f"Crl_{node} rl_{node} vss 1f")


def detector_load(node):
    """The dll_pd input buffer, on the line nodes that do not drive the detector."""
    return (f"Npl_{node}n pl_{node} {node} vss vss nmos_lvt l=20n nfin=2 "
            "asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7\n"
            f"Npl_{node}p pl_{node} {node} vdd vdd pmos_lvt l=20n nfin=3 "
            "asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7\n"
            f"Cpl_{node} pl_{node} vss 0.3f")


def dll_deck(header, netlist, vdd, stop, start_ic=None, waves="dll_waves.txt", step=STEP):
    """Deck that runs clk_rxbuf and the DLL, then writes the phase nodes.

    Without start_ic the reset is released at RELEASE. With it, the reset is
    high from the start and vctrl begins at start_ic volts.
    """
    clock = received_clock(vdd, stop, "amp", breakpoints=False)
    if start_ic is None:
        release = [(0.0, 0.0), (RELEASE - 20e-12, 0.0), (RELEASE, vdd)]
        reset = points_to_source("rst", "rstb", "0", release, breakpoints=False)
        start = ""
    else:
        reset = f"Vrst rstb 0 {vdd}"
        start = "\n".join(lane_start_ic("", start_ic, vdd))
    loads = "\n".join([repeater_load(node) for node in PHASE_NODES + (REFERENCE, "n4", "dap", "dan")]
                      + [detector_load(node) for node in ("d0p", "n4")])
    nodes = " ".join(f"v({node})" for node in PHASE_NODES + ("ckp", "ckn", REFERENCE, "n4", "vctrl"))
    return f"""* dll lock run
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0
{clock}

Xbuf amp ckp ckn vdd vss clk_rxbuf
{LINE}

Iref iref 0 20u
Rref iref 0 100k
{reset}

{loads}
{start}

.control
set wr_singlescale
set wr_vecnames
save {nodes}
tran {step:.3e} {stop:.4e}
wrdata {waves} {nodes}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def rising(time, v, level):
    """Rising crossings of level, linearly interpolated."""
    return measure.crossings(time, v, level, "rise")


def falling(time, v, level):
    return measure.crossings(time, v, level, "fall")


def delays_after(reference, edges):
    """Delay from the latest reference edge before each edge."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        return np.array([]), np.array([])
    slot = np.searchsorted(reference, edges) - 1
    keep = slot >= 0
    return edges[keep], edges[keep] - reference[slot[keep]]


def duty(time, v, level, window):
    """High time over the period, from the rising edges after window."""
    rise = rising(time, v, level)
    rise = rise[rise > window]
    fall = falling(time, v, level)
    if rise.size < 2:
        raise LockError("too few edges to measure duty")
    _, high = delays_after(rise, fall[fall > rise[0]])
    return float(np.mean(high)) / PERIOD * 100


def lock_figures(time, waves, vdd, start=RELEASE):
    """Line delay, phases, duty and lock time from the written waveforms."""
    missing = [name for name in WAVE_NODES if name not in waves]
    if missing:
        raise LockError(f"no waveform for {', '.join(missing)}")
    level = vdd / 2
    edges = {name: rising(time, waves[name], level) for name in PHASE_NODES}
    reference = edges[PHASE_NODES[0]]
    if reference.size < 2 * SETTLE:
        raise LockError("too few clock edges at ph0")

    when, line = delays_after(reference, edges[FEEDBACK])
    if line.size < SETTLE:
        raise LockError("too few edges at the line output")
    error = np.abs(line - HALF)
    outside = np.nonzero(error > TOLERANCE)[0]
    if outside.size and outside[-1] >= line.size - SETTLE:
        raise LockError(f"line delay {line[-1] * 1e12:.1f} ps at the end, not within "
                        f"{TOLERANCE * 1e12:.0f} ps of {HALF * 1e12:.0f} ps")
    locked_at = when[outside[-1] + 1] if outside.size else when[0]

    window = time[-1] - SETTLE * PERIOD
    phases = [0.0]
    for name in PHASE_NODES[1:]:
        _, delay = delays_after(reference, edges[name][edges[name] > window])
        if delay.size == 0:
            raise LockError(f"no edge at {name} in the last {SETTLE} periods")
        phases.append(float(np.mean(delay)))
    phases = np.array(phases)
    steps = np.diff(np.append(phases, PERIOD))

    tail = time > window
    return {
        "lock_delay_ps": float(np.mean(line[-SETTLE:])) * 1e12,
        "phase_step_min_ps": float(steps.min()) * 1e12,
        "phase_step_max_ps": float(steps.max()) * 1e12,
        "vctrl_v": float(np.mean(waves["vctrl"][tail])),
        "vctrl_ripple_mv": float(np.ptp(waves["vctrl"][tail])) * 1e3,
        "lock_time_ns": (locked_at - start) * 1e9,
        "duty_pct": duty(time, waves["ckp"], level, window),
        "duty_n_pct": duty(time, waves["ckn"], level, window),
        "phases_ps": [float(p) * 1e12 for p in phases],
    }


def read_waves(path):
    """Time and vectors of a wrdata file, node voltages keyed by the bare node name."""
    time, vectors = read_wrdata(path)
    return time, {_node_name(name): values for name, values in vectors.items()}


def _node_name(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run_dll(header, netlist, workdir, vdd, stop=DEFAULT_STOP, start_ic=None, name="dll"):
    """Run the DLL from reset (or from vctrl = start_ic, reset high) and return its figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    deck.write_text(dll_deck(header, netlist, vdd, stop, start_ic, f"{name}_waves.txt"))
    spice.run(deck, workdir)
    waves = workdir / f"{name}_waves.txt"
    if not waves.is_file():
        raise spice.SimulationError(f"{deck.name} wrote no waveforms")
    time, columns = read_waves(waves)
    return lock_figures(time, columns, vdd, RELEASE if start_ic is None else 0.0)
