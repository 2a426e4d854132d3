# ---------------------------------------------------------------------------
# lane.py  transistor lane deck and its figures
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laceye import lock, measure, spice, waves
from laceye.prbs import prbs7
from laceye.pwl import bits_to_points, points_to_source
from laceye.tx_stimulus import UI, PERIOD, FAR_LANE_DELAY, transmitter_sources

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "circuits" / "levels"

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------

VICTIM_SEED       = 0x01
AGGRESSOR_SEEDS   = {"da": 0x25, "db": 0x5A, "ca": 0x33, "cb": 0x4C}
AGGRESSOR_OHM     = 50.0
AGGRESSOR_EDGE    = 20e-12
CODE_OHM          = 1000.0
FIRST_CK0         = 100e-12
SETTLE_BITS       = 24
COMPARED_BITS     = 127
MARGIN_BITS       = 8
EYE_BITS          = 127
WORD_SETTLE       = 0.6e-9
WORD_SAMPLE_DELAY = 20e-12
SLICER_SAMPLE_DELAY = PERIOD / 2
SLICER_LAGS       = 12
TIME_STEP         = 2e-12

# A word leaves the 4:8 deserialiser about 0.6 ns after its last bit reaches
# the pad (0.58 ns at tt, 0.61 ns at ss), so the run ends 0.8 ns after the
# last margin bit, late enough for a last compared word that holds seven of
# them.
RX_LATENCY        = 0.8e-9

# Nearly every step is the largest one, so the deck's cost follows it. Against
# 2 ps a 3 ps step moved the eye height by -4.5 mV at tt and -3.6 mV at ss,
# and the eye edges 0.7 to 1.3 ps later (1 ps steps read 2.7 mV above 2 ps at tt).
MAX_STEP          = 3e-12
RESET_OHM         = 1000.0
DLL_RELEASE       = 15e-12
IREF_AMPS         = 20e-6
IREF_OHM          = 100e3
LANES             = 16
SLICERS           = 4

# sign-magnitude code widths, the top bit the sign
TRIM_BITS  = 7
RTRIM_BITS = 6

# TX and RX supply parameters of the deck, each a value or a step
SUPPLY_PARAMETERS = ("vdd_tx", "vdd_rx", "vdd_tx_step", "vdd_rx_step")
SUPPLY_STEP_EDGE  = 100e-12

# bits on each side of a supply step that the data mean leaves out, for the
# edge and the channel's delay to the RX pad
STEP_GUARD_BITS   = 8

# ---------------------------------------------------------------------------
# Probed vectors
# ---------------------------------------------------------------------------

PAD            = "v(xlane.pad_drx)"
AMP            = "v(xlane.xrx.amp)"
REF            = "v(xlane.xrx.ref)"
WORD_CLOCK     = "v(ckw_rx)"
WORD_BITS      = tuple(f"v(rd{k})" for k in range(8))
SLICER_CLOCKS  = tuple(f"v(xlane.xrx.dk{k})" for k in range(SLICERS))
SLICER_OUTPUTS = tuple(f"v(xlane.xrx.q{k})" for k in range(SLICERS))
PHASES         = tuple(f"v(xlane.ph{k})" for k in range(8))
LINE_IN        = "v(xlane.xclk.d0p)"
LINE_OUT       = "v(xlane.xclk.p4)"
RECEIVED_CLOCK = "v(xlane.xclk.ckp)"
VCTRL          = "v(vctrl)"

# supply sources: (current, voltage) of the lane's TX and RX, and of the
# parts shared by 16 lanes (TX distribution, clock lane TX, clock lane RX
# with the DLL and the RX distribution)
LANE_SUPPLIES   = {"tx": ("i(vtx)", "v(vddtx)"), "rx": ("i(vrx)", "v(vddrx)")}
SHARED_SUPPLIES = {"tx_dist": ("i(vtxdist)", "v(vddtx_dist)"),
                   "tx_clock": ("i(vtxclk)", "v(vddtx_clk)"),
                   "rx_clock": ("i(vrxclk)", "v(vddrx_clk)")}
SUPPLY_VECTORS  = tuple(name for pair in (*LANE_SUPPLIES.values(), *SHARED_SUPPLIES.values())
                        for name in pair)
LANE_VECTORS   = (AMP, REF, WORD_CLOCK, *WORD_BITS, *SLICER_CLOCKS, *SLICER_OUTPUTS, *PHASES,
                  LINE_IN, LINE_OUT, RECEIVED_CLOCK, VCTRL, PAD, *SUPPLY_VECTORS)


@dataclass
class Codes:
    trim: tuple          # data slicers 0..3 and the monitor, 7-bit codes, bit 6 the sign
    rtrim: int           # reference trim, 6-bit code, bit 5 the sign
    deskew: int
    mon_deskew: int
    mon_phase: int
    dac: int
    mon_select: int
    source: str = ""


CODE_NAMES  = ("trim0", "trim1", "trim2", "trim3", "trim_mon", "rtrim",
               "deskew", "mon_deskew", "mon_phase", "dac", "mon_select")
CODE_LIMITS = {"trim0": 127, "trim1": 127, "trim2": 127, "trim3": 127, "trim_mon": 127,
               "rtrim": 63, "deskew": 63, "mon_deskew": 63, "mon_phase": 7, "dac": 127,
               "mon_select": 1}


def make_codes(values, source=""):
    """Codes from a mapping of code names to register values, each checked for its width."""
    missing = [name for name in CODE_NAMES if name not in values]
    if missing:
        raise ValueError(f"{source or 'codes'}: missing {', '.join(missing)}")
    for name in CODE_NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{source or 'codes'}: {name} = {value!r} is not a whole number")
        if not 0 <= value <= CODE_LIMITS[name]:
            raise ValueError(f"{source or 'codes'}: {name} = {value} is outside 0..{CODE_LIMITS[name]}")
    return Codes(trim=tuple(int(values[name]) for name in CODE_NAMES[:5]),
                 rtrim=int(values["rtrim"]), deskew=int(values["deskew"]),
                 mon_deskew=int(values["mon_deskew"]), mon_phase=int(values["mon_phase"]),
                 dac=int(values["dac"]), mon_select=int(values["mon_select"]), source=source)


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
    return make_codes(values, str(path))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def reference_start(header, netlist, folder, vdd, rtrim):
    """Node voltages of rx_refgen at its trim code, named as in the lane deck.

    ref settles on its decoupling over several ns, so the lane deck starts
    the reference and its replica at their operating point.
    """
    nets = [f"rtrim{bit}" for bit in range(RTRIM_BITS)]
    sources = [f"Vr{bit} rtrim{bit} 0 {vdd * ((rtrim >> bit) & 1):g}" for bit in range(RTRIM_BITS)]
    deck = Path(folder) / "refgen.sp"
    deck.write_text("\n".join([
        "* refgen operating point",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd:g}",
        *sources,
        f"Xref {' '.join(nets)} ref vdd 0 rx_refgen",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end", ""]))
    found = {}
    for line in spice.run(deck, folder).splitlines():
        name, equals, value = (part.strip() for part in line.partition(" = "))
        if not equals or "#" in name:
            continue
        if name == "ref":
            found["xlane.xrx.ref"] = float(value)
        elif name.startswith("xref."):
            found["xlane.xrx." + name] = float(value)
    if "xlane.xrx.ref" not in found:
        raise spice.SimulationError("the refgen operating point printed no ref")
    return found


def code_nets(codes):
    """Lane code nets with their levels, least significant bit first, in the lane's port order."""
    nets = {}
    for slicer, code in zip(("0", "1", "2", "3", "m"), codes.trim):
        nets.update({f"trim{slicer}_{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)})
    nets.update({f"rtrim{bit}": (codes.rtrim >> bit) & 1 for bit in range(RTRIM_BITS)})
    nets.update({f"dsk{bit}": (codes.deskew >> bit) & 1 for bit in range(6)})
    nets.update({f"mdsk{bit}": (codes.mon_deskew >> bit) & 1 for bit in range(6)})
    nets.update({f"psel{bit}": (codes.mon_phase >> bit) & 1 for bit in range(3)})
    nets.update({f"dac{bit}": (codes.dac >> bit) & 1 for bit in range(7)})
    nets["msel"] = codes.mon_select
    return nets


def aggressor(name, node, seed, count, first_edge, vdd, breakpoints=True):
    """PRBS7 neighbour through 50 ohm with real edges, bit edges on the victim's grid."""
    bits = prbs7(count, seed)
    points = bits_to_points(bits, UI, 0.0, vdd, AGGRESSOR_EDGE, start=first_edge - UI)
    return points_to_source(name, node, "vss", points, series=AGGRESSOR_OHM,
                            breakpoints=breakpoints)


def supply_values(corner):
    """TX and RX supplies and their steps in V, from the corner or the corner's vdd."""
    vdd = corner["vdd"]
    values = {"vdd_tx": vdd, "vdd_rx": vdd, "vdd_tx_step": 0.0, "vdd_rx_step": 0.0}
    for name in SUPPLY_PARAMETERS:
        if corner.get(name) is None:
            continue
        try:
            values[name] = float(corner[name])
        except (TypeError, ValueError):
            raise ValueError(f"{name} = {corner[name]!r} is not a number") from None
    for name in ("vdd_tx", "vdd_rx"):
        if not 0.5 * vdd <= values[name] <= 1.5 * vdd:
            raise ValueError(f"{name} = {values[name]:g} V is far from vdd = {vdd:g} V")
        if not 0.5 * vdd <= values[name] + values[name + "_step"] <= 1.5 * vdd:
            raise ValueError(f"{name}_step takes {name} to {values[name] + values[name + '_step']:g} V, "
                             f"far from vdd = {vdd:g} V")
    return values


def supply_overrides(environ):
    """Supply parameters that signoff sets with --at (SIGNOFF_VDD_TX and the like)."""
    found = {}
    for name in SUPPLY_PARAMETERS:
        text = environ.get(f"SIGNOFF_{name.upper()}")
        if text is None or not text.strip():
            continue
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None
    return found


def _supply_source(name, node, side, step_at, values):
    """A supply on vdd_tx or vdd_rx that steps by its _step value at step_at."""
    level, step = f"vdd_{side}", f"vdd_{side}_step"
    if not values[step]:
        return f"{name:<8s}{node:<11s} 0 {{{level}}}"
    before, after = step_at - SUPPLY_STEP_EDGE / 2, step_at + SUPPLY_STEP_EDGE / 2
    return (f"{name:<8s}{node:<11s} 0 PWL(0 {{{level}}} {before:.6e} {{{level}}} "
            f"{after:.6e} {{{level}+{step}}})")


def _supplies_and_transmit(corner, sent, header, netlist, levels, title):
    """Deck head: models, cells, levels, supplies and transmitter sources."""
    vdd = corner["vdd"]
    values = supply_values(corner)
    first_stop = FIRST_CK0 + 20 * PERIOD + sent.size * UI
    tx = transmitter_sources(sent, FIRST_CK0, first_stop, values["vdd_tx"],
                             process=corner["process"], far=True, breakpoints=False,
                             supply="vddword")
    step_at = tx.pad_bit0_time + (SETTLE_BITS + COMPARED_BITS / 2) * UI
    lines = [f"* {title} {corner['corner']}", f".include {header}", f".include {netlist}"]
    lines += [f".include {LEVELS / (level + '.sp')}" for level in levels]
    lines += [""]
    for name in SUPPLY_PARAMETERS:
        default = "{vdd}" if name in ("vdd_tx", "vdd_rx") else "0"
        lines.append(f".param {name}={values[name]:g}" if name in corner else
                     f".param {name}={default}")
    lines += [
        "",
        "* supplies: lane TX and RX, TX distribution, clock lane TX, clock lane RX",
        "* with the DLL and RX distribution, word register, bench",
        _supply_source("Vtx", "vddtx", "tx", step_at, values),
        _supply_source("Vrx", "vddrx", "rx", step_at, values),
        _supply_source("Vtxdist", "vddtx_dist", "tx", step_at, values),
        _supply_source("Vtxclk", "vddtx_clk", "tx", step_at, values),
        _supply_source("Vrxclk", "vddrx_clk", "rx", step_at, values),
        _supply_source("Vword", "vddword", "tx", step_at, values),
        f"{'Vbench':<8s}{'vdd':<11s} 0 {vdd:g}",
        f"{'Vss':<8s}{'vss':<11s} 0 0",
        "",
        tx.text,
    ]
    return lines, tx


def _neighbours(keys, stop, first_edges, vdd):
    lines = ["* neighbours"]
    bits_needed = int(np.ceil(stop / UI)) + 4
    for key in keys:
        lines.append(aggressor(f"agg_{key}", f"agg_{key}_in", AGGRESSOR_SEEDS[key],
                               bits_needed, first_edges[key], vdd, breakpoints=False))
        lines.append(f"Xagg_{key}_near agg_{key}_in vdd vss pad_esd")
        lines.append(f"Xagg_{key}_far  agg_{key}_out vdd vss pad_esd")
        lines.append(f"Xagg_{key}_term agg_{key}_out vdd vss rx_term")
    return lines


def _transient(stop, data, vectors):
    """Deck tail: a transient from the .ic values, its probes saved alone and written with wrdata."""
    return [".save " + _wrap(" ".join(vectors)), ".options klu",
            f".tran {TIME_STEP:.4g} {stop:.6e} 0 {MAX_STEP:.4g} uic", ".control",
            "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {data} " + _wrap(" ".join(vectors)), ".endc", ".end"]


# clock lane nets of lock.closed_deck and their names in the lane deck
CLOCK_NET_NAMES = {"pad_ctx": "xlane.pad_ctx", "pad_crx": "xlane.pad_crx",
                   "vctrl_lane": "xlane.vctrl_lane", "vctrl": "vctrl", "ckw_rx": "ckw_rx",
                   **{f"ph{k}": f"xlane.ph{k}" for k in range(8)},
                   **{f"agg_{key}_{end}": f"agg_{key}_{end}" for key in ("ca", "cb")
                      for end in ("in", "out")}}
CLOCK_PREFIXES = {"xclk.": "xlane.xclk.", "xchc.": "xlane.xchc."}


def clock_start(header, netlist, corner, vctrl, camp, folder):
    """Node voltages of the clock lane at its locked operating point, named as in the lane deck.

    The whole lane has no operating point that ngspice can find, while the
    clock lane alone has one. The lane deck starts the clock lane there, at
    the locked vctrl, and lets the data lane settle from zero during the
    settling bits. Supplies and code lines are held from the start too,
    because a step from zero couples into vctrl through the deskew lines and
    into ref through its decoupling.
    """
    deck, _ = lock.closed_deck(header, netlist, corner, vctrl, camp, folder)
    # the closed deck saves only its probes, while the start needs every node
    text = "\n".join(line for line in deck.read_text().splitlines() if not line.startswith(".save "))
    if "\n.tran" not in text:
        raise spice.SimulationError(f"{deck.name} holds no transient to replace")

    # a transient's operating point holds the .ic nodes, which a plain op would not
    op_deck = Path(folder) / "clock_op.sp"
    op_deck.write_text(text[:text.index("\n.tran") + 1] + "\n".join(
        [f".tran {TIME_STEP:.4g} {TIME_STEP:.4g}", ".control", "set wr_singlescale",
         "set wr_vecnames", "run", "wrdata clock_op.dat all", ".endc", ".end", ""]))
    spice.run(op_deck, folder)
    rows = (Path(folder) / "clock_op.dat").read_text().splitlines()
    if len(rows) < 2 or len(rows[0].split()) != len(rows[1].split()):
        raise spice.SimulationError("the clock lane operating point wrote no table")
    found = {}
    for name, value in zip(rows[0].split(), rows[1].split()):
        if "#" in name:
            continue
        if name in CLOCK_NET_NAMES:
            found[CLOCK_NET_NAMES[name]] = float(value)
        for prefix, renamed in CLOCK_PREFIXES.items():
            if name.startswith(prefix):
                found[renamed + name[len(prefix):]] = float(value)
    needed = ("vctrl", "xlane.vctrl_lane", "xlane.xclk.d0p", "xlane.xclk.camp",
              *[f"xlane.ph{k}" for k in range(8)])
    missing = [name for name in needed if name not in found]
    if missing:
        raise spice.SimulationError(f"the clock lane operating point gave no {', '.join(missing)}")
    return found


def step_source(name, release, vdd, series=RESET_OHM):
    """A reset or enable that rises with a 20 ps edge centred on `release`, no breakpoints."""
    full = 20e-12 / 0.8
    points = [(0.0, 0.0), (release - full / 2, 0.0), (release + full / 2, vdd)]
    return points_to_source(name, name, "vss", points, series=series, breakpoints=False)


def build_deck(header, netlist, corner, codes, start, folder):
    """Write the lane deck; returns the deck path and the run plan.

    start holds the clock lane's node voltages at its locked operating point
    (clock_start) and the reference's (reference_start), so that the DLL
    begins locked and ref begins settled on its decoupling.
    """
    vdd = corner["vdd"]
    supplies = supply_values(corner)
    vdd_tx, vdd_rx = supplies["vdd_tx"], supplies["vdd_rx"]
    sent_count = SETTLE_BITS + COMPARED_BITS + MARGIN_BITS
    sent = prbs7(sent_count, VICTIM_SEED)
    lines, tx = _supplies_and_transmit(corner, sent, header, netlist,
                                       ("lane_tx", "lane_rx", "clock_lane", "tx_dist", "lane"),
                                       "lane deck")
    stop = tx.pad_bit0_time + sent_count * UI + RX_LATENCY

    # The data lane's neighbours are far lanes too, while the clock lane's
    # neighbours sit at the clock input with it.
    near = tx.pad_bit0_time - FAR_LANE_DELAY[corner["process"]]
    edges = {"da": tx.pad_bit0_time - UI / 2, "db": tx.pad_bit0_time - UI / 2,
             "ca": near - UI / 2, "cb": near - UI / 2}
    lines += _neighbours(AGGRESSOR_SEEDS, stop, edges, vdd_tx)

    lines += ["", "* codes, resets and reference current"]
    nets = code_nets(codes)
    nets["oe"] = 1
    levels = {net: (vdd_tx if net == "oe" else vdd_rx) * level for net, level in nets.items()}
    for net, level in levels.items():
        lines.append(f"Vc_{net} c_{net} vss {level:g}")
        lines.append(f"Rc_{net} c_{net} {net} {CODE_OHM:g}")

    # A short reset clears the detector, which then skips its first reference
    # edge as it does after any reset. vctrl barely moves in that time, while a
    # detector started armed from .ic values pumps vctrl far off lock.
    lines.append(step_source("rstb_dll", DLL_RELEASE, vdd_rx))
    lines.append(step_source("rstb_rx", FIRST_CK0 + 3 * PERIOD, vdd_rx))
    lines.append(f"Iref iref vss {IREF_AMPS:g}")
    lines.append(f"Riref iref vss {IREF_OHM:g}")

    order = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck0", "ck90", "ck180", "ck270",
             "rstb", "ckw", "oe", "agg_da_in", "agg_da_out", "agg_db_in", "agg_db_out",
             "agg_ca_in", "agg_ca_out", "agg_cb_in", "agg_cb_out", "iref", "rstb_dll", "rstb_rx",
             *[name for name in nets if name != "oe"],
             "rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7", "m0", "m1",
             "ckw_rx", "vctrl", "vddtx", "vddrx", "vddtx_dist", "vddtx_clk", "vddrx_clk", "vss"]
    lines += ["", "* lane", "Xlane " + _wrap(" ".join(order)) + " lane", ""]

    # Under uic a capacitor takes its start voltage from the .ic values, so the
    # supplies and code lines are held too, or they would step from zero.
    held = {**start["clock"], **start["reference"],
            **{supply: vdd_tx for supply in ("vddtx", "vddtx_dist", "vddtx_clk", "vddword")},
            **{supply: vdd_rx for supply in ("vddrx", "vddrx_clk")}, "vdd": vdd,
            **{f"{prefix}{net}": level for net, level in levels.items() for prefix in ("c_", "")}}
    values = [f"v({node})={value:.6g}" for node, value in held.items()]
    lines += [
        *[".ic " + " ".join(values[index:index + 4]) for index in range(0, len(values), 4)],
        *_transient(stop, "lane.dat", LANE_VECTORS),
    ]
    deck = Path(folder) / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    plan = {"sent": sent, "pad_bit0": tx.pad_bit0_time, "stop": stop, "vdd": vdd_rx,
            "vdd_tx": vdd_tx, "vdd_rx_step": supplies["vdd_rx_step"]}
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

def figures(folder, plan, lanes=LANES):
    """Every figure of one lane run, from the deck's wrdata file."""
    time, data = waves.read_wrdata(Path(folder) / "lane.dat", LANE_VECTORS)
    return run_figures(time, data, plan, lanes)


def run_figures(time, data, plan, lanes=LANES):
    """Bits compared, errors, slicers, eye, energy and clocks of one lane run."""
    vdd = plan["vdd"]
    sent = np.asarray(plan["sent"])
    t_start = plan["pad_bit0"] + SETTLE_BITS * UI
    t_stop = t_start + COMPARED_BITS * UI
    compared = (SETTLE_BITS, SETTLE_BITS + COMPARED_BITS)
    if sent.size < compared[1]:
        raise measure.MeasureError(f"the plan sends {sent.size} bits, fewer than "
                                   f"{compared[1]} settling and compared bits")

    # words on the RX word clock
    settle_time = t_start + WORD_SETTLE
    edges = measure.crossings(time, data[WORD_CLOCK], vdd / 2, "rise")
    edges = edges[(edges > settle_time) & (edges + WORD_SAMPLE_DELAY < time[-1])]
    received = measure.sample_bits(time, [data[name] for name in WORD_BITS], edges,
                                   WORD_SAMPLE_DELAY, vdd / 2)
    words = measure.compare_prbs(received, sent, compared)

    try:
        slicers = slicer_figures(time, data, plan, words, compared, t_start)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error}, with {words['bit_errors']} errors in "
                                   f"{words['bits_checked']} word bits") from None
    eye = lane_eye(time, data, plan)

    # energy over the compared bits at the pad
    power = supply_power(data)
    lane_power = power["tx"] + power["rx"]
    shared_power = power["tx_dist"] + power["tx_clock"] + power["rx_clock"]
    energy = measure.energy_pj_per_bit(time, lane_power, shared_power, t_start, t_stop,
                                       COMPARED_BITS, lanes)
    mean_mw = {name: measure.mean_power(time, value, t_start, t_stop) * 1e3
               for name, value in power.items()}

    result = {
        "bits_checked": words["bits_checked"],
        "bit_errors": words["bit_errors"],
        "latency_bits": words["latency"],
        "eye_height_mv": eye["eye_height_mv"],
        "eye_width_ui": eye["eye_width_ui"],
        "energy_pj_per_bit": energy,
        "lane_power_mw": float(mean_mw["tx"] + mean_mw["rx"]),
        "clock_power_mw": float(mean_mw["tx_dist"] + mean_mw["tx_clock"] + mean_mw["rx_clock"]),
        **{f"{name}_power_mw": float(value) for name, value in mean_mw.items()},
        "clock_edge_spread_ps": measure.edge_spread_ps(time, data[RECEIVED_CLOCK], vdd / 2,
                                                       PERIOD, t_start),
        "vctrl_end_v": float(data[VCTRL][-1]),
        "eye": eye,
    }
    result.update(slicers)
    result.update(data_mean(time, data[PAD], plan))
    result.update(clock_figures(time, data, vdd, t_start, t_stop))
    result.update(deskewed_spacing(time, data, vdd, t_start, t_stop))
    return result


def data_mean(time, pad, plan):
    """Offset of the data mean from the idle level at the RX pad, in mV, before and after midway.

    The mean is the midpoint of the mean one and mean zero at the pad's best
    phase, and the idle level is half the RX supply (split termination), so a
    driver on another supply moves the mean by (vdd_tx - vdd_rx)/4. The
    second half of the compared bits is taken against the RX supply after its
    step, when the run has one, and the bits around midway are left out.
    """
    idle = plan["vdd"] / 2
    after = idle + plan.get("vdd_rx_step", 0.0) / 2
    half = SETTLE_BITS + COMPARED_BITS // 2
    result = {}
    for name, window, level in (("data_mean_offset_mv", (SETTLE_BITS, half - STEP_GUARD_BITS), idle),
                                ("data_mean_offset_after_mv",
                                 (half + STEP_GUARD_BITS, SETTLE_BITS + COMPARED_BITS), after)):
        folded = None
        for delay in range(0, 5):
            try:
                trial = measure.eye(time, -np.asarray(pad, dtype=float), -level, plan["sent"],
                                    UI, plan["pad_bit0"] - UI / 2 + delay * UI, window,
                                    search_ui=0.5)
            except measure.MeasureError:
                continue
            if folded is None or trial["eye_height_mv"] > folded["eye_height_mv"]:
                folded = trial
        if folded is None or folded["eye_height_mv"] <= 0:
            raise measure.MeasureError("the eye at the RX pad is closed, so it has no data mean")
        middle = folded["traces_mv"].shape[1] // 2
        samples = folded["traces_mv"][:, middle]
        ones = folded["trace_bits"].astype(bool)
        result[name] = float((samples[ones].mean() + samples[~ones].mean()) / 2)
    return result


def supply_power(data):
    """Power delivered by each supply source, from its voltage and current (ngspice counts it negative)."""
    return {name: -data[voltage] * data[current]
            for name, (current, voltage) in (*LANE_SUPPLIES.items(), *SHARED_SUPPLIES.items())}


def lane_eye(time, data, plan):
    """Eye of ref - amp over the eye bits, at the bit delay that opens it most."""
    result = None
    for delay in range(0, 8):
        try:
            trial = measure.eye(time, data[AMP], data[REF], plan["sent"], UI,
                                plan["pad_bit0"] - UI / 2 + delay * UI,
                                (SETTLE_BITS, SETTLE_BITS + EYE_BITS))
        except measure.MeasureError:
            continue
        if result is None or trial["eye_height_mv"] > result["eye_height_mv"]:
            result = trial
    if result is None:
        raise measure.MeasureError("no eye could be folded at the data slicer input")
    return result


# ---------------------------------------------------------------------------
# Data slicers
# ---------------------------------------------------------------------------

def slicer_figures(time, data, plan, words, compared, t_first):
    """Errors of each data slicer at its own output, and a check of the word order.

    Word bit i must come from slicer i mod 4. Each slicer's decisions are
    placed in the sent stream by themselves; slicer_map_errors counts the
    compared word bits that no decision of slicer (i mod 4) explains.
    """
    vdd = plan["vdd"]
    sent = np.asarray(plan["sent"])
    decided = {}
    result = {}
    for slicer in range(SLICERS):
        clock = measure.crossings(time, data[SLICER_CLOCKS[slicer]], vdd / 2, "rise")
        clock = clock[(clock > t_first) & (clock + SLICER_SAMPLE_DELAY < time[-1])]
        if clock.size < 2:
            raise measure.MeasureError(f"slicer {slicer} has fewer than two clock edges")
        slots = np.round((clock - clock[0]) / PERIOD)
        if np.any(np.diff(slots) != 1):
            raise measure.MeasureError(f"slicer {slicer} clock edges are missing or doubled")
        bits = measure.sample_bits(time, [data[SLICER_OUTPUTS[slicer]]], clock,
                                   SLICER_SAMPLE_DELAY, vdd / 2)
        nearest = int(np.floor((clock[0] - plan["pad_bit0"]) / UI + 0.5))
        found = measure.place_decimated(bits, sent, SLICERS,
                                        range(nearest - SLICER_LAGS, nearest + 1), compared)
        decided[slicer] = found
        result[f"slicer{slicer}_errors"] = found["bit_errors"]
        result[f"slicer{slicer}_bits"] = found["bits_checked"]

    # word bit j holds sent bit j - latency, checked where all four slicers decide
    first = max(found["first"] for found in decided.values())
    last = min(found["first"] + SLICERS * (found["decisions"].size - 1) for found in decided.values())
    unexplained = 0
    latency = words["latency"]
    for index in words["compared"]:
        bit = index - latency
        if not first <= bit <= last:
            continue
        slicer = decided[index % SLICERS]
        position = bit - slicer["first"]
        if position % SLICERS or slicer["decisions"][position // SLICERS] != words["received"][index]:
            unexplained += 1
    result["slicer_map_errors"] = unexplained
    return result


# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

def clock_figures(time, data, vdd, t_start, t_stop):
    """Line delay (ph0 to ph4 in the DLL), far-lane phase steps and vctrl over a window."""
    line = _delays(_edges(time, data[LINE_IN], vdd, t_start - PERIOD, t_stop),
                   _edges(time, data[LINE_OUT], vdd, t_start, t_stop))
    phases = phase_delays(time, [data[name] for name in PHASES], vdd, t_start, t_stop)
    steps = np.diff(np.append(phases, PERIOD))
    inside = (time >= t_start) & (time <= t_stop)
    result = {
        "lane_lock_delay_ps": float(np.mean(line) * 1e12),
        "lane_lock_spread_ps": float(np.ptp(line) * 1e12),
        "phase_step_min_ps": float(steps.min() * 1e12),
        "phase_step_max_ps": float(steps.max() * 1e12),
        "vctrl_v": float(np.mean(data[VCTRL][inside])),
        "vctrl_ripple_mv": float(np.ptp(data[VCTRL][inside]) * 1e3),
    }
    result.update({f"phase_step{k}_ps": float(step * 1e12) for k, step in enumerate(steps)})
    return result


def deskewed_spacing(time, data, vdd, t_start, t_stop):
    """Spacing of the four deskewed data clocks dk0..dk3, dk3 to the next dk0 last."""
    delays = phase_delays(time, [data[name] for name in SLICER_CLOCKS], vdd, t_start, t_stop)
    spacing = np.diff(np.append(delays, PERIOD))
    result = {f"dk_spacing{k}_ps": float(value * 1e12) for k, value in enumerate(spacing)}
    result["dk_spacing_min_ps"] = float(spacing.min() * 1e12)
    result["dk_spacing_max_ps"] = float(spacing.max() * 1e12)
    return result


def phase_delays(time, clocks, vdd, t_start, t_stop):
    """Mean delay of each clock's rising edges from the latest rising edge of the first, 0 first.

    Every clock must rise once between each pair of edges of the first, so a
    stopped or doubled clock fails.
    """
    zero = _edges(time, clocks[0], vdd, t_start, t_stop)
    if zero.size < 2:
        raise measure.MeasureError("the first clock rises fewer than twice in the window")
    delays = [0.0]
    for index, clock in enumerate(clocks[1:], 1):
        edges = measure.crossings(time, clock, vdd / 2, "rise")
        edges = edges[(edges > zero[0]) & (edges <= zero[-1])]
        if edges.size != zero.size - 1:
            raise measure.MeasureError(f"clock {index} rises {edges.size} times in "
                                       f"{zero.size - 1} periods of the first")
        delays.append(float(np.mean(_delays(zero, edges))))
    return np.array(delays)


def _edges(time, v, vdd, t_start, t_stop):
    edges = measure.crossings(time, v, vdd / 2, "rise")
    edges = edges[(edges > t_start) & (edges <= t_stop)]
    if edges.size == 0:
        raise measure.MeasureError(f"no rising edge between {t_start:.4e} and {t_stop:.4e} s")
    return edges


def _delays(reference, edges):
    """Delay of each edge from the latest reference edge before it."""
    if reference.size == 0 or edges.size == 0:
        raise measure.MeasureError("no edges to measure a delay between")
    slot = np.searchsorted(reference, edges) - 1
    keep = slot >= 0
    if not np.any(keep):
        raise measure.MeasureError("no edge follows a reference edge")
    return edges[keep] - reference[slot[keep]]
