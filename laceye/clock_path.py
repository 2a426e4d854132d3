# ---------------------------------------------------------------------------
# clock_path.py  received clock path of the far lane with mismatch
# ---------------------------------------------------------------------------
import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from laceye import dll, lock, spice
from laceye.pwl import clock_points, points_to_source

ROOT        = Path(__file__).resolve().parent.parent
CLOCK_LANE  = ROOT / "circuits" / "levels" / "clock_lane.sp"

PERIOD      = dll.PERIOD
HALF        = dll.HALF
SIGMA_2FIN  = 18e-3
DESKEW_CODE = 32
CODE_OHM    = 1000.0
IREF_AMPS   = 20e-6
IREF_OHM    = 100e3

# runs
# clk_rxbuf's idle clamp can swallow the first clock edge (ss at -40 C), so the
# open runs last five periods. The closed runs start from the open-loop vctrl.
# The idle clamp shortens the first clock pulse, so the first comparison sees
# the feedback 13 ps late (23 ps at ss) and kicks vctrl by about 17 mV, and
# the lanes' copy of vctrl, 390 fF behind 4.7 kohm, then drains for several
# nanoseconds. The bench therefore holds vctrl and vctrl_lane at the start
# value until HOLD, between the first and second comparisons. Held runs of
# 2.75 ns at tt and ff end as near the settled figures as unheld runs of
# 3.5 ns did: at ff one seed's smallest spacing is 50.69 ps held and 50.98 ps
# unheld, either side of 50.8 ps at 6 ns. At ss the loop closes 0.2 of the
# error a cycle, so ss and every other corner keep 3.5 ns.
OPEN_STOP    = 1.4e-9
OPEN_SKIP    = 1
CLOSED_STOP  = 3.5e-9
CLOSED_STOPS = {"tt_0p70v_25c": 2.75e-9, "ff_0p735v_m40c": 2.75e-9}
WINDOW       = 0.75e-9
HOLD         = 0.7e-9
HOLD_EDGE    = 10e-12
HOLD_CLEAR   = 40e-12
HOLD_OHM     = 1.0
TIME_STEP    = 2e-12
# largest step of the closed runs: against 2 ps, 3 ps moved every phase step,
# spacing and duty of a seeded run by at most 0.05 ps (0.05 %) at tt and
# 0.17 ps at ff (2 ps itself is 0.12 ps from 1 ps there), for 27 % and 17 %
# less CPU time; 4 ps moved them at tt by up to 0.47 ps
MAX_STEP     = lock.MAX_STEP
FIRST_EDGE   = 0.1e-9
RELOCK       = 1e-12

# ph0..ph7 leave the line at these nodes and reach the far lane as ph0..ph7
LINE_NODES  = dll.PHASE_NODES
FAR_PHASES  = tuple(f"ph{k}" for k in range(8))
DATA_CLOCKS = tuple(f"dk{k}" for k in range(4))
VCTRL_NODES = ("vctrl", "vc1", "vc2", "vc3", "vctrl_lane")
STAGES      = ("Xda", "Xd0", "X1", "X2", "X3", "X4", "Xd5")
DESKEWS     = ("Xdsk0", "Xdsk1", "Xdsk2", "Xdsk3", "Xmdsk")
ROUTES      = tuple(f"Xroute{k}" for k in range(8))
REPEATERS   = 8


class PathError(spice.SimulationError):
    """A clock path run that cannot be measured or ends off lock."""


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def mismatch_parameters(netlist_text):
    """dvt_* parameter of each subcircuit and the fin count of the device it shifts.

    A parameter that shifts devices of different fin counts is refused,
    because one sigma cannot serve both.
    """
    found = {}
    name = None
    for line in _joined(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = {}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "n":
            shift = re.search(r"delvtrand\s*=\s*\{\s*(dvt_\w+)\s*\}", line, re.IGNORECASE)
            if not shift:
                continue
            fins = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
            if not fins:
                raise ValueError(f"{words[0]} in {name} has delvtrand but no nfin")
            parameter, nfin = shift.group(1).lower(), int(fins.group(1))
            if found[name].get(parameter, nfin) != nfin:
                raise ValueError(f"{parameter} of {name} shifts devices of "
                                 f"{found[name][parameter]} and {nfin} fins")
            found[name][parameter] = nfin
    return found


def _joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_parameters(parameters):
    """Seeded parameters of every instance of the path, by instance name."""
    for cell in ("dll_stage", "dll_cp", "deskew", "clk_dist"):
        if not parameters.get(cell):
            raise ValueError(f"{cell} carries no dvt_ parameters")
    route = {f"dvt_r{k}_{name[4:]}": nfin for k in range(REPEATERS)
             for name, nfin in sorted(parameters["clk_dist"].items())}
    instances = {"Xbuf": parameters.get("clk_rxbuf", {})}
    instances.update({stage: parameters["dll_stage"] for stage in STAGES})
    instances["Xcp"] = parameters["dll_cp"]
    instances.update({name: route for name in ROUTES})
    instances.update({name: parameters["deskew"] for name in DESKEWS})
    instances["Xpsel"] = parameters.get("mon_phsel", {})
    return instances


def draw(instances, seed):
    """delvtrand of every seeded device (V), 18 mV x sqrt(2/nfin) sigma; seed None gives none."""
    if seed is None:
        return {}
    rng = np.random.default_rng(np.random.SeedSequence(int(seed)))
    offsets = {}
    for instance in sorted(instances):
        names = sorted(instances[instance])
        fins = np.array([instances[instance][name] for name in names], dtype=float)
        values = SIGMA_2FIN * np.sqrt(2.0 / fins) * rng.standard_normal(fins.size)
        offsets[instance] = dict(zip(names, (float(value) for value in values)))
    return offsets


def _shifts(offsets, instance):
    values = offsets.get(instance, {})
    return " ".join(f"{name}={value:.6e}" for name, value in values.items())


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# one StrongARM clock input (10-fin tail, four 2-fin precharge gates) and one
# rx_deser1to4 inverter on every deskewed data clock
def slicer_load(tag, node):
    return "\n".join([
        f"Ntl_{tag} tl_{tag} {node} vss vss nmos_lvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-7 pdej=6.28e-7",
        f"Rtl_{tag} vdd tl_{tag} 2k",
        f"Npa_{tag} pr_{tag} {node} vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7",
        f"Npb_{tag} pr_{tag} {node} vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7",
        f"Rpr_{tag} pr_{tag} vss 2k",
        f"Nds_{tag} ds_{tag} {node} vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7",
        f"Nps_{tag} ds_{tag} {node} vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7",
        f"Cds_{tag} ds_{tag} vss {{cwire}}",
        f"Cw_{tag} {node} vss {{cwire}}"])


# clock lane loads on the line, as in circuits/levels/clock_lane.sp
LINE_LOADS = """Nld0nn ckwi d0n vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nld0np ckwi d0n vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cld0n  ckwi vss {cwire}
Nln4n n4l n4 vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nln4p n4l n4 vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cln4  n4l vss {cwire}
Nldapn dapl dap vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nldapp dapl dap vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cldap  dapl vss {cwire}
Nldann danl dan vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nldanp danl dan vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cldan  danl vss {cwire}
Npd0pn d0pb d0p vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Npd0pp d0pb d0p vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Cpd0p  d0pb vss {cwire}
Npn4n n4b n4 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Npn4p n4b n4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Cpn4  n4b vss {cwire}
Cod0n d0n vss 0.9f
Con4  n4  vss 0.9f
Codap dap vss 0.9f
Codan dan vss 0.9f"""

# vctrl over 400 um of M6, and the other 15 lanes' deskew lines
VCTRL_WIRING = """Rv1 vctrl vc1 {1186*rscale}
Cv1 vc1 vss {17.6f*cscale}
Rv2 vc1 vc2 {1186*rscale}
Cv2 vc2 vss {17.6f*cscale}
Rv3 vc2 vc3 {1186*rscale}
Cv3 vc3 vss {17.6f*cscale}
Rv4 vc3 vctrl_lane {1186*rscale}
Cv4 vctrl_lane vss {8.8f*cscale}"""

LEVEL_NETS = ("camp", "ckp", "ckn", "dap", "dan", "d0p", "d0n", "p1", "p2", "p3", "p4",
              "n1", "n2", "n3", "n4", "d5p", "d5n", "ckwi", "up", "dn", "vc1", "vc2", "vc3",
              "mph", "mck")


def other_lanes_load(level_text):
    """The capacitor that stands for the other lanes' deskew lines on vctrl_lane."""
    found = re.search(r"^Cvl\s+vctrl_lane\s+vss\s+(\S+)", level_text, re.MULTILINE)
    if not found:
        raise PathError("the clock lane level has no Cvl on vctrl_lane")
    return found.group(1)


def path_deck(header, netlist, vdd, vctrl, offsets, closed, data, stop, level=CLOCK_LANE):
    """The received clock of the far lane, from the clock lane amp output to dk0..dk3.

    Open, vctrl comes from the bench and the detector is held in reset.
    Closed, the pump drives vctrl from its start value under the full load,
    once the bench lets go of vctrl and vctrl_lane at HOLD.
    """
    clock = dll.received_clock(vdd, stop, "camp", first=FIRST_EDGE, ground="vss", out_wire=False,
                               breakpoints=False)
    line = [
        f"Xbuf camp ckp ckn vdd vss clk_rxbuf {_shifts(offsets, 'Xbuf')}",
        f"Xda  ckp ckn vctrl dap dan vdd vss dll_stage {_shifts(offsets, 'Xda')}",
        f"Xd0  dap dan vctrl d0p d0n vdd vss dll_stage {_shifts(offsets, 'Xd0')}",
        f"X1   d0p d0n vctrl p1  n1  vdd vss dll_stage {_shifts(offsets, 'X1')}",
        f"X2   p1  n1  vctrl p2  n2  vdd vss dll_stage {_shifts(offsets, 'X2')}",
        f"X3   p2  n2  vctrl p3  n3  vdd vss dll_stage {_shifts(offsets, 'X3')}",
        f"X4   p3  n3  vctrl p4  n4  vdd vss dll_stage {_shifts(offsets, 'X4')}",
        f"Xd5  p4  n4  vctrl d5p d5n vdd vss dll_stage {_shifts(offsets, 'Xd5')}",
        "Xpd  d0n p4 rstb up dn vdd vss dll_pd"]
    if closed:
        line.append(f"Xcp  up dn iref rstb vctrl vdd vss dll_cp {_shifts(offsets, 'Xcp')}")
        control = [f"Vrstb rstb_src vss {vdd:g}", f"Rrstb rstb_src rstb {CODE_OHM:g}",
                   f"Iref iref vss {IREF_AMPS:g}", f"Riref iref vss {IREF_OHM:g}",
                   *lock.start_ic(vctrl, vdd, prefix="", vctrl_nodes=VCTRL_NODES),
                   "* start-up hold, let go at HOLD",
                   f"Vhold hold vss {vctrl:.6f}",
                   f"Vholdon holdon vss pwl(0 {vdd:g} {HOLD - HOLD_EDGE:.4e} {vdd:g} {HOLD:.4e} 0)",
                   "Shold vctrl hold holdon vss hold_switch",
                   "Sholdl vctrl_lane hold holdon vss hold_switch",
                   f".model hold_switch sw vt={vdd / 2:g} vh=0 ron={HOLD_OHM:g} roff=1e15"]
    else:
        control = [f"Vctrl vctrl vss {vctrl:.6f}", "Vrstb rstb vss 0"]
    routes = [f"Xroute{k} {node} ph{k} first{k} vdd vss phase_route "
              f"{_shifts(offsets, f'Xroute{k}')}" for k, node in enumerate(LINE_NODES)]
    codes = [(DESKEW_CODE >> bit) & 1 for bit in range(6)]
    code_lines = []
    for bit, level_bit in enumerate(codes):
        code_lines += [f"Vcode{bit} code{bit}_s vss {vdd * level_bit:g}",
                       f"Rcode{bit} code{bit}_s code{bit} {CODE_OHM:g}",
                       f"Ccode{bit} code{bit} vss {{cwire}}"]
    code_nets = " ".join(f"code{bit}" for bit in range(6))
    far = [f"Xdsk{k} ph{2 * k} vctrl_lane {code_nets} dk{k} vdd vss deskew "
           f"{_shifts(offsets, f'Xdsk{k}')}" for k in range(4)]
    far += ["Vsel sel vss 0",
            f"Xpsel {' '.join(FAR_PHASES)} sel sel sel mph vdd vss mon_phsel {_shifts(offsets, 'Xpsel')}",
            f"Xmdsk mph vctrl_lane {code_nets} mck vdd vss deskew {_shifts(offsets, 'Xmdsk')}"]
    loads = [slicer_load(name, name) for name in DATA_CLOCKS] + [slicer_load("mck", "mck")]
    level_text = Path(level).read_text()
    nodes = " ".join(f"v({node})" for node in
                     ("ckp", "ckn", "d0p", "d0n", "p4", "vctrl") + FAR_PHASES + DATA_CLOCKS)
    return "\n".join([
        f"* clock path, far lane, {'closed' if closed else 'open'} loop",
        f".include {header}", f".include {netlist}", f".include {level}", "",
        f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", clock, "",
        "* receive buffer and line", *line, *control, "",
        "* clock lane loads", LINE_LOADS, *[f"Cn_{net} {net} vss {{cwire}}" for net in LEVEL_NETS], "",
        "* routes and vctrl to the far lane", *routes, VCTRL_WIRING,
        f"Cvl vctrl_lane vss {other_lanes_load(level_text)}", "",
        "* far lane", *code_lines, *far, *loads, "",
        "* The keepers make the line bistable at dc, and source stepping from nodesets",
        "* fails on some seeded lines, so the line, routes and data clocks are held",
        "* at the levels that ckp low sets (clk_rxbuf's idle clamp) until the",
        "* transient starts. KLU finds no operating point with five deskew lines,",
        "* whose gate loads leave internal nodes singular, and a seeded line at ff",
        "* needs the larger shunt and gmin to converge.",
        *dc_levels(vdd),
        ".options gminsteps=0 noopiter rshunt=1e9 gmin=1e-11",
        f".save {nodes}",
        f".tran {TIME_STEP:.4g} {stop:.6e} 0 {MAX_STEP:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {data} {nodes}", ".endc", ".end", ""])


LINE_LEVELS = ("ckp", "ckn", "dap", "dan", "d0p", "d0n", "p1", "p2", "p3", "p4",
               "n1", "n2", "n3", "n4", "d5p", "d5n")


def dc_levels(vdd, nodes=None):
    """.ic lines: line, route and data clock levels at dc, where ckp rests low."""
    high = {"ckn", "dan", "d0n", "n1", "n2", "n3", "n4", "d5n", "ph5", "ph6", "ph7", "dk3"}
    nodes = nodes or (LINE_LEVELS + FAR_PHASES + DATA_CLOCKS)
    values = [f"v({node})={vdd if node in high else 0:g}" for node in nodes]
    return [".ic " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def line_deck(header, netlist, vdd, vctrl, offsets, data, stop=OPEN_STOP):
    """clk_rxbuf and the line at a fixed vctrl, each line node loaded as in the clock lane."""
    text = lock.open_deck(header, netlist, vdd, vctrl, data)
    for instance in ("Xbuf", *STAGES):
        shifts = _shifts(offsets, instance)
        if not shifts:
            continue
        found = re.search(rf"^{instance} .*$", text, re.MULTILINE)
        if not found:
            raise PathError(f"the line deck has no {instance}")
        text = text.replace(found.group(0), f"{found.group(0)} {shifts}", 1)
    # seeded lines need the line held at its dc levels and a larger shunt to converge
    options = ".options klu gminsteps=0 noopiter rshunt=1e10"
    if options not in text:
        raise PathError("the line deck no longer holds its solver options")
    text = text.replace(options, "\n".join(
        dc_levels(vdd, LINE_LEVELS)
        + [".options klu gminsteps=0 noopiter rshunt=1e9 gmin=1e-11"]))
    text = text.replace(f"wrdata {data} v(d0p) v(p4)", f"wrdata {data} v(d0p) v(d0n) v(p4)")
    text = text.replace("save v(d0p) v(p4)", "save v(d0p) v(d0n) v(p4)")
    if f"wrdata {data} v(d0p) v(d0n) v(p4)" not in text or "save v(d0p) v(d0n) v(p4)" not in text:
        raise PathError("the line deck saves and writes no d0p, d0n and p4")
    text, count = re.subn(r"^tran (\S+) \S+ 0 (\S+)$",
                          lambda m: f"tran {m.group(1)} {stop:.4e} 0 {m.group(2)}", text,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise PathError("the line deck holds no transient to lengthen")
    return text


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def clock_phases(time, clocks, level, start, period=PERIOD):
    """Phase of each clock's rising edges after start, against the first clock, in [0, period).

    Every clock must rise once a period in the window, so a stopped,
    doubled or missing clock fails.
    """
    if len(clocks) < 2:
        raise PathError("two or more clocks are needed")
    time = np.asarray(time, dtype=float)
    span = time[-1] - start
    expected = span / period
    means = []
    for index, wave in enumerate(clocks):
        edges = dll.rising(time, np.asarray(wave, dtype=float), level)
        edges = edges[edges > start]
        if abs(edges.size - expected) > 1.0:
            raise PathError(f"clock {index} rises {edges.size} times in {expected:.1f} periods")
        intervals = np.diff(edges)
        if intervals.size and np.ptp(intervals) > period / 4:
            raise PathError(f"clock {index} has a missing or doubled edge")
        angle = 2 * np.pi * edges / period
        means.append(np.angle(np.mean(np.exp(1j * angle))))
    means = np.array(means)
    return np.mod(means - means[0], 2 * np.pi) / (2 * np.pi) * period


def steps(phases, period=PERIOD):
    """Steps between phases given in order from the first, the last to the next period last."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise PathError("two or more finite phases are needed")
    result = np.diff(np.append(phases, period))
    if np.any(result <= 0):
        raise PathError("the phases are out of order")
    return result


def lock_error(time, reference, feedback, level, start, period=PERIOD):
    """Mean time of each feedback rising edge from the nearest reference rising edge.

    The detector nulls this error: p4 rises with d0n in lock. Positive is a
    late feedback edge, so a line that is too long.
    """
    ref = dll.rising(time, reference, level)
    fb = dll.rising(time, feedback, level)
    fb = fb[fb > start]
    if ref.size < 2 or fb.size < 2:
        raise PathError("too few reference or feedback edges")
    nearest = ref[np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)]
    earlier = ref[np.clip(np.searchsorted(ref, fb) - 1, 0, ref.size - 1)]
    error = np.where(np.abs(fb - earlier) < np.abs(fb - nearest), fb - earlier, fb - nearest)
    if np.any(np.abs(error) > period / 4):
        raise PathError("a feedback edge lies more than a quarter period from the reference")
    return float(np.mean(error))


def hold_clear(time, columns, vdd, release=HOLD, clear=HOLD_CLEAR):
    """Refuse a run whose hold was let go within `clear` of a detector input
    edge, where a pump pulse may have been under way."""
    for name in ("d0n", "p4"):
        if name not in columns:
            raise PathError(f"no waveform for {name}")
        edges = dll.rising(time, columns[name], vdd / 2)
        if edges.size == 0 or edges[-1] < release:
            raise PathError(f"{name} has no rising edge after the hold")
        near = edges[np.abs(edges - release) < clear]
        if near.size:
            raise PathError(f"{name} rises {(near[0] - release) * 1e12:+.1f} ps from the end of "
                            "the hold, inside a pump pulse")


def case_figures(time, columns, vdd, start):
    """Figures of one run: far-lane phase steps, data clock spacing, duty and lock error."""
    needed = ("ckp", "ckn", "d0n", "p4", "vctrl") + FAR_PHASES + DATA_CLOCKS
    missing = [name for name in needed if name not in columns]
    if missing:
        raise PathError(f"no waveform for {', '.join(missing)}")
    level = vdd / 2
    phase = clock_phases(time, [columns[name] for name in FAR_PHASES], level, start)
    data = clock_phases(time, [columns[name] for name in DATA_CLOCKS], level, start)
    tail = np.asarray(time) > start
    try:
        duty = [dll.duty(time, columns[name], level, start) for name in ("ckp", "ckn")]
    except dll.LockError as error:
        raise PathError(str(error)) from None
    return {
        "phase_steps_ps": steps(phase) * 1e12,
        "dk_spacing_ps":  steps(data) * 1e12,
        "duty_pct":       duty,
        "lock_error_ps":  lock_error(time, columns["d0n"], columns["p4"], level, start) * 1e12,
        "vctrl_v":        float(np.mean(columns["vctrl"][tail])),
        "vctrl_drift_mv": float(columns["vctrl"][tail][-1] - columns["vctrl"][tail][0]) * 1e3,
    }


def summary(cases):
    """Bench figures over the cases; the case keyed None is the seedless one."""
    if None not in cases:
        raise PathError("the seedless case is missing")
    seeded = [figures for seed, figures in cases.items() if seed is not None]
    if not seeded:
        raise PathError("no seeded case")
    phase = np.concatenate([figures["phase_steps_ps"] for figures in seeded])
    spacing = np.concatenate([figures["dk_spacing_ps"] for figures in seeded])
    duty = np.concatenate([figures["duty_pct"] for figures in cases.values()])
    nominal = np.asarray(cases[None]["dk_spacing_ps"])
    lock_errors = [abs(figures["lock_error_ps"]) for figures in cases.values()]
    return {
        "phase_step_min_ps":        float(phase.min()),
        "phase_step_max_ps":        float(phase.max()),
        "dk_spacing_min_ps":        float(spacing.min()),
        "dk_spacing_max_ps":        float(spacing.max()),
        "dk_spacing_nominal_min_ps": float(nominal.min()),
        "dk_spacing_nominal_max_ps": float(nominal.max()),
        "duty_min_pct":             float(duty.min()),
        "duty_max_pct":             float(duty.max()),
        "lock_error_max_ps":        float(max(lock_errors)),
    }


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def open_alignment(time, columns, vdd, skip=OPEN_SKIP):
    """Line delay that the detector sees: d0p to p4, less the offset of d0n from
    half a period after d0p. The detector nulls p4 against d0n, not against d0p.
    """
    for name in ("d0p", "d0n", "p4"):
        if name not in columns:
            raise PathError(f"no waveform for {name}")
    level = vdd / 2
    reference = dll.rising(time, columns["d0p"], level)
    _, line = dll.delays_after(reference, dll.rising(time, columns["p4"], level))
    _, complement = dll.delays_after(reference, dll.rising(time, columns["d0n"], level))
    line, complement = line[skip:], complement[skip:]
    if line.size < 2 or complement.size < 2:
        raise PathError(f"{line.size} line delays and {complement.size} complement delays "
                        "after the start, at least 2 of each needed")
    if np.ptp(line) > 2e-12:
        raise PathError(f"line delays spread over {np.ptp(line) * 1e12:.1f} ps, "
                        "the line has not settled")
    return float(np.mean(line)) - (float(np.mean(complement)) - HALF)


class Runner:
    """Path runs of one corner in its own folder."""

    def __init__(self, header, netlist, vdd, folder):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.vdd = vdd
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.names = itertools.count(1)

    def _run(self, vctrl, offsets, closed, stop):
        name = f"{'closed' if closed else 'line'}_{next(self.names):03d}"
        deck = self.folder / f"{name}.sp"
        if closed:
            text = path_deck(self.header, self.netlist, self.vdd, vctrl, offsets, True,
                             f"{name}.dat", stop)
        else:
            text = line_deck(self.header, self.netlist, self.vdd, vctrl, offsets, f"{name}.dat",
                             stop)
        deck.write_text(text)
        spice.run(deck, self.folder)
        try:
            return dll.read_waves(self.folder / f"{name}.dat")
        except (OSError, ValueError) as error:
            raise PathError(f"{name}.dat: {error}") from None

    def open_delay(self, vctrl, offsets):
        """Line delay that the detector sees at a fixed vctrl, from the line alone."""
        time, columns = self._run(vctrl, offsets, False, OPEN_STOP)
        return open_alignment(time, columns, self.vdd)

    def closed(self, vctrl, offsets, stop=CLOSED_STOP):
        """Figures of a closed-loop run started at vctrl."""
        time, columns = self._run(vctrl, offsets, True, stop)
        hold_clear(time, columns, self.vdd)
        return case_figures(time, columns, self.vdd, time[-1] - WINDOW)


def relock(delay_of, nominal_v, slope, target=HALF, close=RELOCK, low=0.0, high=None):
    """vctrl of a seeded line from one run at the seedless lock: a step along
    the seedless slope, unless the delay already lies within `close` of target.

    The step is not run again: at tt the three seeds landed within 0.11 ps,
    against the 0.1 to 1.8 ps by which the closed loop settles away from the
    open-loop lock, so the closed run itself takes the rest.
    """
    if not slope < 0:
        raise PathError(f"the seedless slope {slope:.3e} s/V does not shorten the line with vctrl")
    points = [(nominal_v, delay_of(nominal_v))]
    if abs(points[0][1] - target) <= close:
        return nominal_v, points
    guess = nominal_v - (points[0][1] - target) / slope
    guess = max(guess, low) if high is None else min(max(guess, low), high)
    return guess, points


def secant_slope(points):
    """Slope of delay against vctrl between the two points nearest the lock."""
    if len(points) < 2:
        raise PathError("the secant left fewer than two points")
    nearest = sorted(points, key=lambda point: abs(point[1] - HALF))[:2]
    (v0, d0), (v1, d1) = nearest
    if v0 == v1:
        raise PathError("the secant points share one vctrl")
    return (d1 - d0) / (v1 - v0)


def run_corner(header, netlist, corner, folder, seeds, jobs=2, unseeded=()):
    """Seedless lock by secant, relock of every seed, then one closed-loop run of each case.

    Cells named in unseeded keep their dvt_ parameters at zero.
    """
    vdd = corner["vdd"]
    runner = Runner(header, netlist, vdd, folder)
    parameters = mismatch_parameters(Path(netlist).read_text())
    unknown = set(unseeded) - set(parameters)
    if unknown:
        raise PathError(f"no subcircuit {', '.join(sorted(unknown))} in the netlist")
    parameters = {cell: ({} if cell in unseeded else found) for cell, found in parameters.items()}
    instances = instance_parameters(parameters)
    offsets = {seed: draw(instances, seed) for seed in (None, *seeds)}

    starts = lock.STARTS.get(corner.get("process"), lock.SECANT_START)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def delays(voltages):
            return list(pool.map(lambda v: runner.open_delay(v, {}), voltages))
        nominal_v, points = lock.secant(delays, HALF, starts=starts, low=0.0, high=vdd)
    slope = secant_slope(points)

    def seeded(seed):
        return relock(lambda v: runner.open_delay(v, offsets[seed]), nominal_v, slope, high=vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        relocked = dict(zip(seeds, pool.map(seeded, seeds)))
    vctrl = {None: nominal_v, **{seed: relocked[seed][0] for seed in seeds}}

    order = [None, *seeds]
    stop = CLOSED_STOPS.get(corner.get("corner"), CLOSED_STOP)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        figures = dict(zip(order, pool.map(
            lambda seed: runner.closed(vctrl[seed], offsets[seed], stop), order)))
    for seed in order:
        figures[seed]["vctrl_start_v"] = vctrl[seed]
        figures[seed]["secant_runs"] = len(points) if seed is None else len(relocked[seed][1])
    return figures, parameters


# ---------------------------------------------------------------------------
# Deskew line sensitivities for the model
# ---------------------------------------------------------------------------

PROBE_MV       = 10.0
PROBE_STOP     = 1.2e-9
PROBE_WINDOW   = 0.5e-9

# the clock repeater in front of every probed line, as in the deskew bench
PROBE_REPEATER = """Nrp1n_{tag} rp1_{tag} phs vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp1p_{tag} rp1_{tag} phs vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2n_{tag} in_{tag} rp1_{tag} vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7
Nrp2p_{tag} in_{tag} rp1_{tag} vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Crp1_{tag} rp1_{tag} vss {{cwire}}"""


def probe_deck(header, netlist, vdd, vctrl, parameters, data, code=DESKEW_CODE):
    """One unshifted deskew line and one line per parameter shifted by PROBE_MV, on one clock."""
    clock = points_to_source("ph", "phs", "vss",
                             clock_points(PERIOD, 0.0, vdd, dll.EDGE, FIRST_EDGE, PROBE_STOP),
                             series=dll.SOURCE_OHM, breakpoints=False)
    code_nets = " ".join(f"code{bit}" for bit in range(6))
    lines = [f"* deskew line sensitivities at code {code}", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vctrl vctrl vss {vctrl:.6f}", clock]
    lines += [f"Vcode{bit} code{bit} vss {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
    names = [None, *sorted(parameters)]
    for index, name in enumerate(names):
        tag = f"l{index}"
        shift = "" if name is None else f"{name}={PROBE_MV * 1e-3:.6e}"
        lines += [PROBE_REPEATER.format(tag=tag),
                  f"Xdsk_{tag} in_{tag} vctrl {code_nets} out_{tag} vdd vss deskew {shift}",
                  slicer_load(tag, f"out_{tag}")]
    nodes = " ".join(["v(phs)"] + [f"v(out_l{index})" for index in range(len(names))])
    # at a 3 ps largest step the sensitivities moved by 0.02 ps at most against
    # 2 ps, for 18 % less CPU time
    lines += [".options gminsteps=0 noopiter rshunt=1e10", f".save {nodes}",
              f".tran {TIME_STEP:.4g} {PROBE_STOP:.6e} 0 {MAX_STEP:.4g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {data} {nodes}", ".endc", ".end", ""]
    return "\n".join(lines), names


def probe_delays(time, columns, count, vdd, start):
    """Mean delay of each probed line's rising output edge after the clock, line 0 first."""
    level = vdd / 2
    if "phs" not in columns:
        raise PathError("no waveform for phs")
    reference = dll.rising(time, columns["phs"], level)
    delays = []
    for index in range(count):
        name = f"out_l{index}"
        if name not in columns:
            raise PathError(f"no waveform for {name}")
        edges = dll.rising(time, columns[name], level)
        _, delay = dll.delays_after(reference, edges[edges > start])
        if delay.size < 2:
            raise PathError(f"line {index} gave {delay.size} output edges after {start * 1e9:.2f} ns")
        if np.ptp(delay) > 0.5e-12:
            raise PathError(f"line {index} delays spread over {np.ptp(delay) * 1e12:.2f} ps")
        delays.append(float(np.mean(delay)))
    return np.array(delays)


def sensitivities(delays, names, parameters, probe_mv=PROBE_MV):
    """Devices with their delay change per mV of delvtrand, from the probed delays."""
    if len(delays) != len(names) or names[0] is not None:
        raise PathError("the probed delays do not match the line list")
    return [{"name": name, "nfin": int(parameters[name]),
             "delay_ps_per_mv": float((delays[index] - delays[0]) * 1e12 / probe_mv)}
            for index, name in enumerate(names) if name is not None]


def deskew_devices(header, netlist, vdd, vctrl, folder):
    """Matched devices of the deskew line and the delay change each gives per mV."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = mismatch_parameters(Path(netlist).read_text()).get("deskew")
    if not parameters:
        raise PathError("deskew carries no dvt_ parameters")
    text, names = probe_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, vctrl,
                             parameters, "deskew_probe.dat")
    deck = folder / "deskew_probe.sp"
    deck.write_text(text)
    spice.run(deck, folder)
    try:
        time, columns = dll.read_waves(folder / "deskew_probe.dat")
    except (OSError, ValueError) as error:
        raise PathError(f"deskew_probe.dat: {error}") from None
    delays = probe_delays(time, columns, len(names), vdd, time[-1] - PROBE_WINDOW)
    return sensitivities(delays, names, parameters)
