# ---------------------------------------------------------------------------
# dac.py  monitor DAC at the slicer input, trimmed zero
# ---------------------------------------------------------------------------
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import slicer                                                  # noqa: E402
from laceye import dac                                         # noqa: E402
from laceye.spice import (SimulationError, corner, cpu_seconds, signoff_files, simulate,  # noqa: E402
                          workdir)

# The monitor's flip is found by transient at these codes only. Every other
# code's flip is its DAC level plus the monitor's offset against the DAC,
# interpolated in common mode between them. Each decision is one StrongARM
# evaluation from the operating point, as in benches/slicer.py, so the DAC
# output carries the kick of that decision but not the mean kick of a
# running clock.
LOW_CHAIN  = (48, 32, 16, 0)
HIGH_CHAIN = (80, 96, 112, 127)

# line source behind the driver's 50 ohm, parked at high impedance for trim
LINE_OHMS   = 50
PARKED_OHMS = 1e9
SWEEP_STEP  = 0.002

# A flip closer than this to either end of the amplifier's output is found
# through the mux's pad path instead, with the trim found on the amp kept.
# At slow the amplifier tops out at about 553 mV, below the top DAC level.
# The pad source is stiffer than the driver so the pad reaches the whole
# DAC range against the termination.
AMP_MARGIN = 0.025
PAD_OHMS   = 10

# Flip bisection of the line source, about the expected amplifier output
# (V each way). A code's offset is extrapolated from the codes before it on
# its chain; a search that ends at its bracket edge runs again over the wide
# bracket.
BRACKET      = 0.012
STEPS        = 7
WIDE_BRACKET = 0.064
WIDE_STEPS   = 9

WORKERS = 1
RESEED_RELTOL = 1e-5

# Every operating point starts from nodesets: the front end and monitor from
# one solved operating point, the DAC's string from the same point and its
# switch tree from the string taps of the code. Without them every point
# needs gmin stepping on the switch tree, about ten times the CPU time.
NODE = re.compile(r"^([a-z0-9_.]+) = (\S+)$")

SOURCE_NODES = {"vdd", "vfe", "ckr", "drive", "sel", "0"}


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def trim_levels(trim, vdd):
    """Levels (V) of trim0..trim6 for a signed monitor trim code."""
    if trim != int(trim) or abs(trim) > slicer.CODES:
        raise ValueError(f"monitor trim {trim} is outside -{slicer.CODES}..{slicer.CODES}")
    magnitude = abs(int(trim))
    return [vdd * ((magnitude >> k) & 1) for k in range(6)] + [vdd * (trim > 0)]


def decoder_levels(trim, vdd):
    """Levels (V) of mon_dac's trim decoder nets for a signed monitor trim code.

    A set offset-binary bit bk is trim6 xnor trimk, and b6 is trim6.
    """
    lines = [level > vdd / 2 for level in trim_levels(trim, vdd)]
    sign = lines[6]
    levels = {"xdac.trimb6": vdd * (not sign), "xdac.b6": vdd * sign}
    for k in range(6):
        same = lines[k] == sign
        levels[f"xdac.trimb{k}"] = vdd * (not lines[k])
        levels[f"xdac.b{k}x"] = vdd * same
        levels[f"xdac.bb{k}"] = vdd * (not same)
        levels[f"xdac.b{k}"] = vdd * same
    return levels


def trim_nodesets(starts, solved, trim, vdd, tolerance=0.05):
    """Nodesets of another monitor trim: the decoder nets of `starts` set to
    that trim's levels.

    solved is an operating point at trim 0, which must agree with the
    decoder's levels there, so a change of the decoder fails here.
    """
    expected = decoder_levels(0, vdd)
    missing = [node for node in expected if node not in solved]
    if missing:
        raise SimulationError(f"the operating point lacks the trim decoder nets {missing[:3]}")
    wrong = [node for node, level in expected.items() if abs(solved[node] - level) > tolerance]
    if wrong:
        raise SimulationError(f"the trim decoder nets {wrong[:3]} are not at their trim 0 levels")
    return {**starts, **decoder_levels(trim, vdd)}


def testbench(header, netlists, vdd, code, nodesets=None, trim=0):
    """Idle line, front end, monitor path and the DAC at one code and monitor
    trim. The monitor is X1 on supply Vdd, as the decisions of
    benches/slicer.py expect, and the front end has its own supply."""
    includes = "\n".join(f".include {path}" for path in netlists)
    trims = "\n".join(f"Vt{k}  trim{k} 0 {level:g}" for k, level in enumerate(trim_levels(trim, vdd)))
    codes = "\n".join(f"Vd{k}  dac{k} 0 {level:g}"
                      for k, level in enumerate(dac.code_levels(code, vdd)))
    references = "\n".join(f"Vr{k}  rtrim{k} 0 0" for k in range(6))
    gate = "l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07"
    load = "l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07"
    starts = "\n".join(f".nodeset v({node})={value:.7e}" for node, value in (nodesets or {}).items())
    return f"""monitor DAC at the slicer input, code {code}
.include {header}
{includes}
.option rshunt=1e10

* supplies and clock
Vdd  vdd  0 {{vdd}}
Vfe  vfe  0 {{vdd}}
Vck  ckr  0 pulse(0 {{vdd}} 5p 18.75p 18.75p 106.25p 250p)
Rck  ckr  clk 200

* line source behind the driver's impedance
Vline drive 0 {{vdd/2}}
Rline drive pad {LINE_OHMS}

* receive front end, reference at code 0
Xterm pad vfe 0 rx_term
Xesd  pad vfe 0 pad_esd
Xamp  pad amp vfe 0 rx_amp
Xref  rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 ref vfe 0 rx_refgen
{references}

* four data slicer inputs on the amplifier output
Nsl0 0 amp 0 0 nmos_slvt {gate}
Nsl1 0 amp 0 0 nmos_slvt {gate}
Nsl2 0 amp 0 0 nmos_slvt {gate}
Nsl3 0 amp 0 0 nmos_slvt {gate}

* monitor on the amplifier output against the DAC
Vsel sel 0 0
Xmux amp pad sel mon vfe 0 mon_inmux
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 level vdd 0 mon_dac
X1   mon level clk q qb vdd 0 mon_slicer
{codes}
{trims}

* deserialiser input load
Nlqn lq  q  0   0   nmos_lvt {load}
Nlqp lq  q  vdd vdd pmos_lvt {load}
Nlbn lb  qb 0   0   nmos_lvt {load}
Nlbp lb  qb vdd vdd pmos_lvt {load}

{starts}
"""


def code_nodesets(solved, code, vdd):
    """Nodesets for one DAC code from an operating point solved at another."""
    taps = np.array([solved[f"xdac.t{k}"] for k in range(dac.CODES)])
    starts = {node: value for node, value in solved.items()
              if node not in SOURCE_NODES and not re.match(r"^(dac|trim|rtrim)\d$", node)}
    for level in range(1, dac.BITS):
        for j in range(dac.CODES >> level):
            starts[f"xdac.s{level}_{j}"] = taps[j * 2**level + code % 2**level]
    for k in range(dac.BITS):
        starts[f"xdac.codeb{k}"] = vdd * (1 - ((code >> k) & 1))
    starts.update({f"xdac.t{k}": taps[k] for k in range(dac.CODES)})
    if "xdac.tree" in solved:
        starts["xdac.tree"] = taps[code]
    starts["level"] = taps[code]
    return starts


def read_nodes(log):
    """Node voltages of a `print all` after an operating point."""
    solved = {}
    for line in log.splitlines():
        found = NODE.match(line.strip())
        if found and "#" not in found.group(1):
            try:
                solved[found.group(1)] = float(found.group(2))
            except ValueError:
                raise SimulationError(f"node {found.group(1)} is '{found.group(2)}'") from None
    missing = [f"xdac.t{k}" for k in (0, dac.CODES - 1) if f"xdac.t{k}" not in solved]
    if missing or "amp" not in solved:
        raise SimulationError("the operating point lacks the DAC string or the amplifier output")
    return solved


def seed_body(vdd, transfer_file):
    """Operating point at code 64 on the idle line, then the transfer curve
    of the amplifier output from the line source."""
    return f"""alter rline {PARKED_OHMS:g}
op
print all
setplot const
destroy all
alter rline {LINE_OHMS}
dc vline 0 {vdd} {SWEEP_STEP}
set wr_singlescale
set wr_vecnames
wrdata {transfer_file} v(amp)
setplot const
destroy all
"""


def pad_body(vdd, pad_file):
    """Transfer curve of the pad from the stiff line source."""
    return f"""set wr_singlescale
set wr_vecnames
alter rline {PAD_OHMS}
dc vline 0 {vdd} {SWEEP_STEP}
wrdata {pad_file} v(pad)
setplot const
destroy all
"""


def decision_body(vdd):
    """One decision of the monitor on the idle line."""
    return f"""alter rline {PARKED_OHMS:g}
{slicer.decide(vdd)}
echo "RESULT high $&high"
"""


def reseed_body(vdd, trim):
    """Operating point at code 64 with the monitor at its trim.

    The string taps give every DAC level, so this operating point runs at a
    reltol of 1e-5. From good nodesets Newton stops within the default
    reltol, some 30 uV from the taps that gmin stepping and a tighter reltol
    both give.
    """
    return f"""option reltol={RESEED_RELTOL:g}
alter rline {PARKED_OHMS:g}
let code = {trim}
{slicer.set_code(vdd)}
op
print all
"""


def grid_search(vdd, source, low, high, steps, start=None, rising=True):
    """Control lines that leave lo and hi on the interval of the 2**steps grid
    over low..high where the decision changes, as a bisection would.

    The search starts at grid point `start` (the centre by default), where
    the flip is expected, and gallops outward until the decision changes
    before it bisects, so a flip a few grid steps from the start takes two
    to six decisions in place of `steps`. source is the DC source that sets
    the level, and rising says that a high decision asks for a higher level.
    """
    points = 2**steps
    start = points // 2 if start is None else int(start)
    if not 0 < start < points:
        raise ValueError(f"start {start} lies outside the grid's inner points 1..{points - 1}")
    more, less = ("lo", "hi") if rising else ("hi", "lo")
    return f"""let lo = {low:.7f}
let hi = {high:.7f}
let origin = lo
let grid = (hi - lo) / {points}
let way = 0
let stride = 1
let mid = origin + {start} * grid
while hi - lo > 1.5 * grid
  alter {source} dc = $&mid
{slicer.indent(slicer.decide(vdd))}
  if high > 0
    let {more} = mid
  else
    let {less} = mid
  end
  let above = floor((lo - origin) / grid + 0.5)
  let below = floor((hi - origin) / grid + 0.5)
  let rose = lo eq mid
  if way eq 0
    let way = 2 * rose - 1
  end
  if way ne 2 * rose - 1
    let way = 2
  end
  let pick = above + floor((below - above) / 2)
  if way eq 1
    let pick = above + stride
  end
  if way eq -1
    let pick = below - stride
  end
  if pick >= below
    let pick = above + floor((below - above) / 2)
  end
  if pick <= above
    let pick = above + floor((below - above) / 2)
  end
  let stride = 2 * stride
  let mid = origin + pick * grid
end
"""


def flip_body(vdd, code, low, high, steps, path="amp", start=None):
    """Search of the line source for the trimmed monitor's flip, then the
    slicer input at both final ends. On the amp path the amplifier inverts,
    so a high decision asks for more drive; on the pad path for less."""
    if path not in ("amp", "pad"):
        raise ValueError(f"no mux path '{path}'")
    ohms, select, node = (LINE_OHMS, 0, "amp") if path == "amp" else (PAD_OHMS, vdd, "pad")
    search = grid_search(vdd, "vline", low, high, steps, start, rising=path == "amp")
    return f"""alter rline {ohms}
alter vsel dc = {select}
{search}let drive = (lo + hi) / 2
echo "DRIVE {code} $&drive"
alter vline dc = $&lo
op
let value = v({node})
echo "LOWDRIVE {code} $&value"
setplot const
destroy all
alter vline dc = $&hi
op
let value = v({node})
echo "HIGHDRIVE {code} $&value"
setplot const
destroy all
"""


def start_point(drive, low, high, steps):
    """Inner point of the 2**steps grid over low..high nearest to drive.

    The amplifier bends towards its rails, so the drive of the expected flip
    can lie well off the bracket's centre.
    """
    if not all(math.isfinite(value) for value in (drive, low, high)) or high <= low:
        raise ValueError("the start needs a finite drive and bracket, low below high")
    points = 2**steps
    return int(min(max(round((drive - low) / (high - low) * points), 1), points - 1))


def deck(header, netlists, vdd, code, nodesets, body, trim=0):
    text = testbench(header, netlists, vdd, code, nodesets, trim) + slicer.control(body)
    return text.replace("tran 1p", f"tran {slicer.SEQUENCE_STEP}")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlists, vdd):
        self.folder = folder
        self.header = header
        self.netlists = netlists
        self.vdd = vdd
        self.seeded = None
        self.solved = None
        self.solved_trim = 0
        self.trim = 0
        self.paths = {}
        self.pad_curve = None
        self.pad_solved = None

    def deck(self, code, body, trim=None, solved=None):
        trim = self.trim if trim is None else trim
        solved = solved or self.solved
        nodesets = code_nodesets(solved, code, self.vdd) if solved else None
        if nodesets and trim != self.solved_trim:
            nodesets = trim_nodesets(nodesets, self.seeded, trim, self.vdd)
        return deck(self.header, self.netlists, self.vdd, code, nodesets, body, trim)

    def seed(self):
        """Solved operating point at code 64 and the amplifier's transfer curve."""
        transfer = self.folder / "transfer.txt"
        transfer.unlink(missing_ok=True)
        log = simulate(self.folder, "seed",
                       self.deck(dac.ZERO_CODE, seed_body(self.vdd, transfer.name)))
        self.seeded = self.solved = read_nodes(log)
        self.solved_trim = 0
        if not transfer.is_file():
            raise SimulationError("seed: the transfer curve was not written")
        self.drive, self.output = dac.falling_part(*dac.read_sweep(transfer.read_text(), "v(amp)"))

    # The pad path is needed only where the amplifier does not reach a flip,
    # so its sweep runs on first use, from the seed's operating point.
    @property
    def pad_drive(self):
        return self.pad_sweep()[0]

    @property
    def pad_output(self):
        return self.pad_sweep()[1]

    def pad_sweep(self):
        if self.pad_curve is None:
            pad = self.folder / "transfer_pad.txt"
            pad.unlink(missing_ok=True)
            text = deck(self.header, self.netlists, self.vdd, dac.ZERO_CODE,
                        code_nodesets(self.seeded, dac.ZERO_CODE, self.vdd), pad_body(self.vdd, pad.name))
            simulate(self.folder, "pad", text)
            if not pad.is_file():
                raise SimulationError("pad: the transfer curve was not written")
            self.pad_curve = dac.read_sweep(pad.read_text(), "v(pad)")
        return self.pad_curve

    def pad_point(self, drive):
        """Operating point with the monitor on the pad, driven at `drive`.

        The pad path moves the line, the mux and the monitor's input far from
        the idle point, and from the idle point's nodesets every decision's
        operating point falls back to gmin stepping. This one is solved once
        and seeds the pad path's searches.
        """
        if self.pad_solved is None:
            body = (f"alter rline {PAD_OHMS}\nalter vsel dc = {self.vdd:g}\n"
                    f"alter vline dc = {drive:.7f}\nop\nprint all\n")
            self.pad_solved = read_nodes(simulate(self.folder, "pad_point",
                                                  self.deck(dac.ZERO_CODE, body)))
        return self.pad_solved

    def levels(self):
        """DAC output (V) at every code from the string taps of the operating
        point at the monitor's trim, which moves the whole string."""
        return dac.tap_levels(self.solved, dac.ZERO_CODE)

    def search(self, expected, span, steps):
        """Line source bracket about the expected flip and the mux path that
        reaches it, or None when neither path reaches any of it."""
        path = dac.mux_path(expected, self.output, AMP_MARGIN)
        if path == "amp":
            drive, output = self.drive, self.output
        else:
            drive, output = self.pad_drive, -self.pad_output
            expected = -expected
        top, bottom = output[0], output[-1]
        if expected - span >= top or expected + span <= bottom:
            return None
        low = dac.drive_for(min(expected + span, top), drive, output)
        high = dac.drive_for(max(expected - span, bottom), drive, output)
        low, high = min(low, high), max(low, high)
        return low, high, steps, path, start_point(
            dac.drive_for(min(max(expected, bottom), top), drive, output), low, high, steps)

    def flip(self, code, expected, name=None, prefix="", widen=1):
        """Flip (V at the slicer input) of the trimmed monitor at one code, over
        the narrow bracket (doubled `widen` times) and then the wide one if
        needed, and whether the flip lay inside the bracket."""
        tag = name or f"flip{code:03d}"
        flip, inside, log = float("nan"), False, ""
        for span, steps in ((BRACKET * 2**widen, STEPS + widen), (WIDE_BRACKET, WIDE_STEPS)):
            bracket = self.search(expected, span, steps)
            if bracket is None:
                continue
            low, high, steps, path, start = bracket
            self.paths[code] = path
            solved = self.pad_point((low + high) / 2) if path == "pad" else None
            body = prefix + flip_body(self.vdd, code, low, high, steps, path, start)
            log = simulate(self.folder, tag if span < WIDE_BRACKET else f"{tag}_wide",
                           self.deck(code, body, solved=solved))
            drive = float(dac.read_tagged(log, "DRIVE", [code])[0])
            ends = [float(dac.read_tagged(log, mark, [code])[0]) for mark in ("LOWDRIVE", "HIGHDRIVE")]
            flip = sum(ends) / 2
            inside = not dac.edge_of_bracket(drive, low, high, steps)
            if inside:
                break
        return flip, inside, log

    def decide(self, trim):
        """Monitor decision on the idle line at DAC code 64 and one trim."""
        log = simulate(self.folder, f"trim{trim:+03d}",
                       self.deck(dac.ZERO_CODE, decision_body(self.vdd), trim))
        return slicer.read_results(log, ("high",))["high"] > 0

    def trim_search(self):
        """The logic's search: the lowest signed trim code whose decision is 0,
        reported before the clamp, so -63 or 64 mean that it never flipped.
        Each decision is its own run, so its nodesets hold the decoder at
        that trim; with another trim's levels every operating point falls
        back to gmin stepping."""
        low, high = -(slicer.CODES + 1), slicer.CODES + 1
        while high - low > 1:
            code = (low + high) // 2
            if self.decide(code):
                low = code
            else:
                high = code
        return high

    def trim_and_zero(self):
        """Monitor trim at code 64 on the idle line, then its flip there, which
        the trim puts within a trim step of the idle amplifier output."""
        idle = self.seeded["amp"]
        self.trim = self.trim_search()
        self.reseed()
        self.idle = self.solved["amp"]
        flip, inside, log = self.flip(dac.ZERO_CODE, idle, "zero", widen=0)
        if not log:
            raise SimulationError("the amplifier does not reach the DAC level at code 64")
        if self.paths.get(dac.ZERO_CODE) != "amp":
            raise SimulationError("the idle amplifier output lies outside the amp path's reach")
        return flip, inside

    def reseed(self):
        """Solve the operating point again at the trim found, so the nodesets
        of the levels and the chains hold the string taps where the trim puts
        them."""
        log = simulate(self.folder, "reseed",
                       self.deck(dac.ZERO_CODE, reseed_body(self.vdd, self.trim)))
        self.solved = read_nodes(log)
        self.solved_trim = self.trim

    def chain(self, codes, levels, start):
        """Flips along codes going out from code 64, each bracket about the
        offset extrapolated from the codes before it. Once a flip is missed
        the codes beyond it are not searched."""
        found = {}
        known = [start]
        for code in codes:
            if known is None:
                found[code] = (float("nan"), False)
                continue
            expected = levels[code] + dac.extrapolate(known, code)
            prefix = f"let code = {self.trim}\n" + slicer.set_code(self.vdd) + "\n"
            flip, inside, _ = self.flip(code, expected, prefix=prefix, widen=int(len(known) == 1))
            found[code] = (flip, inside)
            known = known + [(code, flip - levels[code])] if inside else None
        return found


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def bench():
    header, netlist = signoff_files()
    settings = corner()
    folder = workdir("dac").resolve()
    work = Bench(folder, header, [netlist], settings["vdd"])

    work.seed()
    zero, zero_inside = work.trim_and_zero()
    flips = {dac.ZERO_CODE: (zero, zero_inside)}
    if not zero_inside:
        raise SimulationError("the trimmed monitor does not flip near code 64")
    levels = work.levels()
    start = (dac.ZERO_CODE, zero - levels[dac.ZERO_CODE])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        chains = [pool.submit(work.chain, codes, levels, start) for codes in (LOW_CHAIN, HIGH_CHAIN)]
        for job in chains:
            flips.update(job.result())

    codes = sorted(flips)
    missed = [code for code in codes if not flips[code][1]]
    ends = (0, dac.ZERO_CODE, dac.CODES - 1)
    report = {}
    if not missed:
        table = dac.flip_table(levels, codes, [flips[code][0] for code in codes])
        report.update(dac.dac_figures(table))
        with open(folder / "dac_table.csv", "w") as handle:
            handle.write("code,level_v,flip_v,path\n")
            for code in range(dac.CODES):
                handle.write(f"{code},{levels[code]:.6f},{table[code]:.6f},{work.paths.get(code, '')}\n")

    report.update({
        "flips_found":    sum(flips[code][1] for code in ends),
        "flips_missed":   len(missed),
        "pad_path_flips": sum(path == "pad" for path in work.paths.values()),
        "zero_mv":        zero * 1e3,
        "zero_offset_mv": (zero - levels[dac.ZERO_CODE]) * 1e3,
        "idle_amp_mv":    work.idle * 1e3,
        "level_step_mv":  float(np.max(np.abs(np.diff(levels)))) * 1e3,
        "level_span_mv":  float(levels[-1] - levels[0]) * 1e3,
        "mon_trim_code":  work.trim,
    })
    for code in codes:
        if flips[code][1]:
            report[f"offset_{code}_mv"] = (flips[code][0] - levels[code]) * 1e3
    report["cpu_s"] = cpu_seconds()
    for name, value in report.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if missed:
        raise SimulationError(f"no flip found at codes {missed}, so the spans, step and "
                              "reversals are not measured")


def main():
    try:
        bench()
    except (SimulationError, ValueError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
