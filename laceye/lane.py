# ---------------------------------------------------------------------------
# lane.py  transistor lane deck and its figures
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laceye import dll, measure, spice, waves
from laceye.prbs import prbs7
from laceye.pwl import bits_to_points, points_to_source
from laceye.tx_stimulus import UI, PERIOD, ckw_lane_load, transmitter_sources

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "circuits" / "levels"

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------

VICTIM_SEED     = 0x01
AGGRESSOR_SEEDS = {"da": 0x25, "db": 0x5A, "ca": 0x33, "cb": 0x4C}
AGGRESSOR_OHM   = 50.0
AGGRESSOR_EDGE  = 20e-12
CODE_OHM        = 1000.0
FIRST_CK0       = 100e-12
SETTLE_BITS     = 24
COMPARED_BITS   = 135
MARGIN_BITS     = 8
EYE_BITS        = 127
RX_LATENCY      = 1.2e-9
WORD_SAMPLE_DELAY = 20e-12
SUPPLY_RAMP     = 100e-12
TIME_STEP       = 2e-12
VCTRL_NODES     = ("vctrl", "xlane.xclk.vc1", "xlane.xclk.vc2", "xlane.xclk.vc3", "xlane.vctrl_lane")
CLOCK_VCTRL_NODES = ("vctrl", "xclk.vc1", "xclk.vc2", "xclk.vc3", "vctrl_lane")
RESET_OHM       = 1000.0
DLL_RELEASE     = 0.5e-9
CLOCK_LOCK_STOP = 12e-9
CLOCK_LOCK_WINDOW = 1e-9
IREF_AMPS       = 20e-6
IREF_OHM        = 100e3


@dataclass
class Codes:
    trim: tuple          # data slicers 0..3 and the monitor, 7-bit codes, bit 6 the sign
    deskew: int
    mon_deskew: int
    mon_phase: int
    dac: int
    mon_select: int
    source: str = ""


def read_codes(path):
    """Codes of a case file of `name = value` lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no code file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if "=" not in text:
            raise ValueError(f"{path}:{number}: expected name = value")
        name, value = (part.strip() for part in text.split("=", 1))
        try:
            values[name] = int(value, 0)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a whole number") from None
    needed = ["trim0", "trim1", "trim2", "trim3", "trim_mon",
              "deskew", "mon_deskew", "mon_phase", "dac", "mon_select"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    limits = {"deskew": 63, "mon_deskew": 63, "mon_phase": 7, "dac": 127, "mon_select": 1}
    limits.update({name: 127 for name in needed[:5]})
    for name, top in limits.items():
        if not 0 <= values[name] <= top:
            raise ValueError(f"{path}: {name} = {values[name]} is outside 0..{top}")
    return Codes(trim=tuple(values[name] for name in needed[:5]),
                 deskew=values["deskew"], mon_deskew=values["mon_deskew"],
                 mon_phase=values["mon_phase"], dac=values["dac"],
                 mon_select=values["mon_select"], source=str(path))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def reference_level(header, netlist, folder, vdd):
    """Operating point of rx_refgen, the start value of the slicer reference."""
    deck = Path(folder) / "refgen.sp"
    deck.write_text("\n".join([
        "* refgen operating point",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd:g}",
        "Xref ref vdd 0 rx_refgen",
        ".control",
        "op",
        'echo "ref_v = $&v(ref)"',
        ".endc",
        ".end", ""]))
    text = spice.run(deck, folder)
    for line in text.splitlines():
        if line.startswith("ref_v = "):
            return float(line.split("=")[1])
    raise spice.SimulationError("refgen operating point printed no ref_v")


def code_nets(codes):
    """Lane code nets with their levels, least significant bit first."""
    nets = {}
    for slicer, code in zip(("0", "1", "2", "3", "m"), codes.trim):
        nets.update({f"trim{slicer}_{bit}": (code >> bit) & 1 for bit in range(7)})
    nets.update({f"dsk{bit}": (codes.deskew >> bit) & 1 for bit in range(6)})
    nets.update({f"mdsk{bit}": (codes.mon_deskew >> bit) & 1 for bit in range(6)})
    nets.update({f"psel{bit}": (codes.mon_phase >> bit) & 1 for bit in range(3)})
    nets.update({f"dac{bit}": (codes.dac >> bit) & 1 for bit in range(7)})
    nets["msel"] = codes.mon_select
    return nets


def aggressor(name, node, seed, count, first_edge, vdd):
    """PRBS7 neighbour through 50 ohm with real edges, bit edges on the victim's grid."""
    bits = prbs7(count, seed)
    points = bits_to_points(bits, UI, 0.0, vdd, AGGRESSOR_EDGE, start=first_edge - UI)
    return points_to_source(name, node, "vss", points, series=AGGRESSOR_OHM)


def _supplies_and_transmit(corner, sent, header, netlist, levels, title):
    """Deck head: models, cells, levels, ramped supplies and transmitter sources."""
    vdd = corner["vdd"]
    first_stop = FIRST_CK0 + 20 * PERIOD + sent.size * UI
    tx = transmitter_sources(sent, FIRST_CK0, first_stop, vdd, process=corner["process"])
    lines = [f"* {title} {corner['corner']}", f".include {header}", f".include {netlist}"]
    lines += [f".include {LEVELS / (level + '.sp')}" for level in levels]
    lines += [
        "",
        "* supplies: lane, clock lane and DLL, bench",
        f"Vlane  vddl 0 PWL(0 0 {SUPPLY_RAMP:.4g} {vdd:g})",
        f"Vclock vddc 0 PWL(0 0 {SUPPLY_RAMP:.4g} {vdd:g})",
        f"Vbench vdd  0 PWL(0 0 {SUPPLY_RAMP:.4g} {vdd:g})",
        "Vss    vss  0 0",
        "",
        tx.text,
        ckw_lane_load("ckw"),
    ]
    return lines, tx


def _neighbours(keys, stop, first_edge, vdd):
    lines = ["* neighbours"]
    bits_needed = int(np.ceil(stop / UI)) + 4
    for key in keys:
        lines.append(aggressor(f"agg_{key}", f"agg_{key}_in", AGGRESSOR_SEEDS[key],
                               bits_needed, first_edge, vdd))
        lines.append(f"Xagg_{key}_near agg_{key}_in vdd vss pad_esd")
        lines.append(f"Xagg_{key}_far  agg_{key}_out vdd vss pad_esd")
        lines.append(f"Xagg_{key}_term agg_{key}_out vdd vss rx_term")
    return lines


def _transient(stop, data, vectors):
    """Deck tail: a transient from zero with ramped supplies, written with wrdata."""
    return [".options klu", f".tran {TIME_STEP:.4g} {stop:.6e} uic", ".control",
            "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {vectors}",
            ".endc", ".end"]


def _step(name, release, vdd):
    full = 20e-12 / 0.8
    points = [(0.0, 0.0), (release - full / 2, 0.0), (release + full / 2, vdd)]
    return points_to_source(name, name, "vss", points, series=RESET_OHM)


def clock_deck(header, netlist, corner, folder, stop=CLOCK_LOCK_STOP):
    """Clock lane alone, its DLL from reset, for the locked control voltage."""
    vdd = corner["vdd"]
    sent = prbs7(int(stop / UI), VICTIM_SEED)
    lines, tx = _supplies_and_transmit(corner, sent, header, netlist, ("clock_lane",),
                                       "clock lane lock")
    lines += _neighbours(("ca", "cb"), stop, tx.pad_bit0_time - UI / 2, vdd)
    lines += [
        "",
        "* DLL and RX word clock resets, reference current",
        _step("rstb_dll", DLL_RELEASE, vdd),
        _step("rstb_rx", FIRST_CK0 + 3 * PERIOD, vdd),
        f"Iref iref vss {IREF_AMPS:g}",
        f"Riref iref vss {IREF_OHM:g}",
        "",
        "Xclk ck0 rstb ckw vddc pad_ctx pad_crx iref rstb_dll rstb_rx",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl vctrl_lane ckw_rx vddc vss clock_lane",
        "Xchc agg_ca_in agg_ca_out pad_ctx pad_crx agg_cb_in agg_cb_out vddc vss pkg_channel",
        *[f"C{net} {net} vss {{cwire}}" for net in ("pad_ctx", "pad_crx", "vctrl_lane")],
        "",
        "* reset state: vctrl preset to the minimum-delay end",
        ".ic " + " ".join(f"v({node})={vdd:g}" for node in CLOCK_VCTRL_NODES),
        *_transient(stop, "clock.dat", "v(xclk.d0p) v(xclk.p4) v(vctrl) "
                    + " ".join(f"v(ph{k})" for k in range(8))),
    ]
    deck = Path(folder) / "clock.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def clock_figures(folder, vdd, window=CLOCK_LOCK_WINDOW):
    """Locked control voltage, line delay (ph0 to ph4 in the DLL) and the phases at the far lane."""
    names = ["v(xclk.d0p)", "v(xclk.p4)", "v(vctrl)", *[f"v(ph{k})" for k in range(8)]]
    time, data = waves.read_wrdata(Path(folder) / "clock.dat", names)
    t_start = time[-1] - window
    tail = time >= t_start
    vctrl = float(np.mean(data["v(vctrl)"][tail]))
    reference = measure.crossings(time, data["v(xclk.d0p)"], vdd / 2, "rise")
    feedback = measure.crossings(time, data["v(xclk.p4)"], vdd / 2, "rise")
    line = _delays(reference[reference > t_start - PERIOD], feedback[feedback > t_start])
    edges = [measure.crossings(time, data[f"v(ph{k})"], vdd / 2, "rise") for k in range(8)]
    zero = edges[0][edges[0] > t_start]
    phases = np.array([np.mean(_delays(zero, edge[edge > zero[0]])) for edge in edges])
    phases[0] = 0.0
    steps = np.diff(np.append(phases, PERIOD))
    return {
        "vctrl_v": vctrl,
        "lock_delay_ps": float(np.mean(line) * 1e12),
        "phase_step_min_ps": float(steps.min() * 1e12),
        "phase_step_max_ps": float(steps.max() * 1e12),
        "vctrl_ripple_mv": float(np.ptp(data["v(vctrl)"][tail]) * 1e3),
    }


def _delays(reference, edges):
    """Delay of each edge from the latest reference edge before it."""
    if reference.size == 0 or edges.size == 0:
        raise measure.MeasureError("no edges to measure a delay between")
    slot = np.searchsorted(reference, edges) - 1
    keep = slot >= 0
    if not np.any(keep):
        raise measure.MeasureError("no edge follows a reference edge")
    return edges[keep] - reference[slot[keep]]


def build_deck(header, netlist, corner, codes, vctrl, ref, folder):
    """Write the lane deck; returns the deck path and the run plan."""
    vdd = corner["vdd"]
    sent_count = SETTLE_BITS + COMPARED_BITS + MARGIN_BITS
    sent = prbs7(sent_count, VICTIM_SEED)
    lines, tx = _supplies_and_transmit(corner, sent, header, netlist,
                                       ("lane_tx", "lane_rx", "clock_lane", "lane"), "lane deck")
    stop = tx.pad_bit0_time + sent_count * UI + RX_LATENCY
    lines += _neighbours(AGGRESSOR_SEEDS, stop, tx.pad_bit0_time - UI / 2, vdd)

    lines += ["", "* codes, resets and reference current"]
    nets = code_nets(codes)
    nets["oe"] = 1
    nets["rstb_dll"] = 1
    for net, level in nets.items():
        lines.append(f"Vc_{net} c_{net} vss {vdd * level:g}")
        lines.append(f"Rc_{net} c_{net} {net} {CODE_OHM:g}")
    lines.append(_step("rstb_rx", FIRST_CK0 + 3 * PERIOD, vdd))
    lines.append(f"Iref iref vss {IREF_AMPS:g}")
    lines.append(f"Riref iref vss {IREF_OHM:g}")

    order = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck0", "ck90", "ck180", "ck270",
             "ckw", "rstb", "oe", "agg_da_in", "agg_da_out", "agg_db_in", "agg_db_out",
             "agg_ca_in", "agg_ca_out", "agg_cb_in", "agg_cb_out", "iref", "rstb_dll", "rstb_rx",
             *[name for name in nets if name not in ("oe", "rstb_dll")],
             "rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7", "m0", "m1",
             "ckw_rx", "vctrl", "vddl", "vddc", "vss"]
    lines += ["", "* lane", "Xlane " + _wrap(" ".join(order)) + " lane", ""]

    lines += [
        *dll.lane_start_ic("xlane.xclk.", vctrl, vdd, vctrl_nodes=VCTRL_NODES),
        f".ic v(xlane.xrx.ref)={ref:.6g}",
        *_transient(stop, "lane.dat", "v(xlane.xrx.amp) v(xlane.xrx.ref) v(ckw_rx) "
                    + " ".join(f"v(rd{k})" for k in range(8))
                    + " v(xlane.xclk.ckp) i(vlane) i(vclock) v(vctrl)"),
    ]
    deck = Path(folder) / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    plan = {"sent": sent, "pad_bit0": tx.pad_bit0_time, "stop": stop, "vdd": vdd}
    return deck, plan


def _wrap(text, width=90):
    out, line = [], ""
    for word in text.split():
        if len(line) + len(word) + 1 > width:
            out.append(line)
            line = "+"
        line += " " + word
    out.append(line)
    return "\n".join(out).strip()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folder, plan, lanes=16, sample_offset=None):
    """Bits compared, errors, eye, energy and clock edge spread of one lane run."""
    names = ["v(xlane.xrx.amp)", "v(xlane.xrx.ref)", "v(ckw_rx)",
             *[f"v(rd{k})" for k in range(8)], "v(xlane.xclk.ckp)",
             "i(vlane)", "i(vclock)", "v(vctrl)"]
    time, data = waves.read_wrdata(Path(folder) / "lane.dat", names)
    vdd = plan["vdd"]
    sent = plan["sent"]
    if sample_offset is None:
        sample_offset = WORD_SAMPLE_DELAY

    # words on the RX word clock
    settle_time = plan["pad_bit0"] + SETTLE_BITS * UI + RX_LATENCY / 2
    edges = measure.crossings(time, data["v(ckw_rx)"], vdd / 2, "rise")
    edges = edges[(edges > settle_time) & (edges + sample_offset < time[-1])]
    words = [data[f"v(rd{k})"] for k in range(8)]
    received = measure.sample_bits(time, words, edges, sample_offset, vdd / 2)
    checked, errors, latency = measure.align_prbs(received, sent, 0)

    # eye at the data slicer input
    result = None
    for delay in range(0, 8):
        try:
            trial = measure.eye(time, data["v(xlane.xrx.amp)"], data["v(xlane.xrx.ref)"], sent,
                                UI, plan["pad_bit0"] - UI / 2 + delay * UI,
                                (SETTLE_BITS, SETTLE_BITS + EYE_BITS))
        except measure.MeasureError:
            continue
        if result is None or trial["eye_height_mv"] > result["eye_height_mv"]:
            result = trial
    if result is None:
        raise measure.MeasureError("no eye could be folded at the data slicer input")

    # energy over the compared bits at the pad
    t_start = plan["pad_bit0"] + SETTLE_BITS * UI
    t_stop = t_start + COMPARED_BITS * UI
    lane_power = -vdd * data["i(vlane)"]
    clock_power = -vdd * data["i(vclock)"]
    energy = measure.energy_pj_per_bit(time, lane_power, clock_power, t_start, t_stop,
                                       COMPARED_BITS, lanes)

    inside = (time >= t_start) & (time <= t_stop)
    lane_mw = np.trapezoid(lane_power[inside], time[inside]) / (t_stop - t_start) * 1e3
    clock_mw = np.trapezoid(clock_power[inside], time[inside]) / (t_stop - t_start) * 1e3

    spread = measure.edge_spread_ps(time, data["v(xlane.xclk.ckp)"], vdd / 2, PERIOD, t_start)
    return {
        "bits_checked": checked,
        "bit_errors": errors,
        "latency_bits": latency,
        "eye_height_mv": result["eye_height_mv"],
        "eye_width_ui": result["eye_width_ui"],
        "energy_pj_per_bit": energy,
        "lane_power_mw": float(lane_mw),
        "clock_power_mw": float(clock_mw),
        "clock_edge_spread_ps": spread,
        "vctrl_end_v": float(data["v(vctrl)"][-1]),
        "eye": result,
    }
