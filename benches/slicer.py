# ---------------------------------------------------------------------------
# slicer.py  seeded front end, trim sequence and trim tables
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye.dac import (TRIM_ANCHORS, TRIM_CHECK, MeasureError, string_guess, string_nodes,
                         string_resistors, trim_levels, trim_shift)
from laceye.spice import SimulationError, corner, cpu_seconds, run, signoff_files, workdir

SEEDS = range(1, 31)
COMMON_MODE = 0.35
SIGMA_2FIN = 18e-3
CODES = 63
REF_CODES = 31
DATA_SLICERS = 4

# Decisions of the trim sequence run with a 4 ps step. Thresholds agreed with
# the 1 ps step within 0.05 mV at tt and ss near trim zero and within 0.2 mV
# at code 55. Each operating point keeps noopiter: solved directly, the
# nominal slicer at code 55 settled where its first decision drew more than
# 10 mA and failed the supply check.
SEQUENCE_STEP = "4p"

# bisection brackets (V) and step counts
MONITOR_SPAN     = 0.256
MONITOR_STEPS    = 9
WIDE_SPAN        = 0.384
WIDE_STEPS       = 10

# Every raw offset is bisected about the slicer's own linear prediction from
# its matched devices, and again over the wide bracket when a bracket end was
# never confirmed by a decision.
PREDICTED_SPAN          = 0.004
PREDICTED_STEPS         = 4          # 0.5 mV cells for a data slicer
MONITOR_PREDICTED_STEPS = 3          # 1 mV cells, as over the monitor's wide bracket
OFFSET_PROBE            = 0.010
PROBE_SPAN              = 0.016
PROBE_STEPS             = 8

# The residual at each of the two codes about a flip lies within one trim
# step of zero. Its bracket is a quarter wider than the nominal step, with a
# margin, and is split into cells of 1 mV or less. The two residuals of a
# slicer lay at most 0.8 mV further apart than the nominal step at tt, ss and
# ss -40 C, cells included. A bracket end that no decision confirms is
# bisected again over the wide bracket.
RESIDUAL_CELL    = 0.001
STEP_FACTOR      = 1.25
STEP_MARGIN      = 0.0005
STEP_FLOOR       = 0.0005

# Trim table bracket about the previous code's threshold (V below, V above).
# A code is first bisected over the reach above the previous threshold on the
# same 0.25 mV cells, which gives the same cell whenever the step is inside it.
TABLE_BRACKET     = {"rx_slicer": (0.001, 0.007)}
TABLE_STEPS       = 5
TABLE_REACH       = 0.004
TABLE_REACH_STEPS = 4

# matched devices and their fin counts
MATCHED = {
    "rx_slicer":  {"m1": 10, "m2": 10, "m3": 4, "m4": 4, "m5": 4, "m6": 4},
    "mon_slicer": {"m1": 10, "m2": 10, "m3": 4, "m4": 4, "m5": 4, "m6": 4,
                   "m12": 10, "m13": 10, "m16": 4, "m17": 4},
}
FRONT_END = {"rx_amp": {"pd": 15, "pu": 20}, "rx_refgen": {"pd": 9, "pu": 12}}

# front-end sensitivity probe on one device at a time
PROBE = 2e-3

# One decision a run: clk rises at 5 ps from the precharged operating point
# and the StrongARM outputs are read 110 ps later, before clk falls. Near the
# flip point the latch can still be resolving, so only the sign counts.
STOP = "118p"
READ = "116p"

# A latch with both outputs still near precharge at the read never fired and
# fails the run. Close to the flip point at ss with the monitor's large trim
# load, both outputs can still sit near 0.75 vdd while the latch resolves.
UNDECIDED = 0.9

CASE_FILE = Path("tests/cases/trim_tt.txt")
CASE_CORNER = {"corner": "tt_0p70v_25c", "vdd": 0.70, "temp": 25.0,
               "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def testbench(header, netlists, cell, vdd, mismatch):
    includes = "\n".join(f".include {path}" for path in netlists)
    deltas = " ".join(f"dvt_{name}={value:.6e}" for name, value in mismatch.items())
    trims = "\n".join(f"Vt{k}  trim{k} 0 0" for k in range(7))
    ports = "" if cell == "mon_slicer" else " " + " ".join(f"trim{k}" for k in range(7))
    load = "l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07"
    return f"""{cell} offset and trim
.include {header}
{includes}
.option rshunt=1e10 noopiter

* supplies and clock
Vdd  vdd 0 {{vdd}}
Vck  ckr 0 pulse(0 {{vdd}} 5p 18.75p 18.75p 106.25p 250p)
Rck  ckr clk 200

* inputs and trim code
Vp   inp 0 {COMMON_MODE}
Vn   inn 0 {COMMON_MODE}
{trims}

* slicer and deserialiser input load
X1   inp inn clk{ports} q qb vdd 0 {cell} {deltas}
Nlqn lq  q  0   0   nmos_lvt {load}
Nlqp lq  q  vdd vdd pmos_lvt {load}
Nlbn lb  qb 0   0   nmos_lvt {load}
Nlbp lb  qb vdd vdd pmos_lvt {load}
"""


def set_code(vdd):
    """Control lines that apply the signed code held in vector `code`."""
    lines = ["let magnitude = abs(code)"]
    for k in range(6):
        lines.append(f"let bit = floor(magnitude / {2**k}) - 2 * floor(magnitude / {2**(k + 1)})")
        lines.append(f"let level = bit * {vdd}")
        lines.append(f"alter vt{k} dc = $&level")
    lines.append(f"let level = (code gt 0) * {vdd}")
    lines.append("alter vt6 dc = $&level")
    return "\n".join(lines)


def decide(vdd):
    """One decision at the present inputs and code, result in vector `high`."""
    return f"""tran 1p {STOP}
meas tran vop find v(x1.op) at={READ}
meas tran von find v(x1.on) at={READ}
if vecmax(abs(vdd#branch)) > 0.01
  echo "FAIL supply current"
end
if vop gt {UNDECIDED * vdd:.4f}
  if von gt {UNDECIDED * vdd:.4f}
    echo "FAIL no decision"
  end
end
let const.high = vop gt von
setplot const
destroy all"""


def threshold(tag, low, high, steps, vdd):
    """Bisect the differential input at which the decision flips."""
    return f"""let lo = {low}
let hi = {high}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  let vplus = {COMMON_MODE} + mid / 2
  let vminus = {COMMON_MODE} - mid / 2
  alter vp dc = $&vplus
  alter vn dc = $&vminus
{indent(decide(vdd))}
  if high > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let result = (lo + hi) / 2 * 1000
echo "RESULT {tag} $&result"
"""


def trim_search(tag, vdd):
    """Successive approximation over signed codes with the inputs shorted.

    The result is the lowest code whose decision is 0, clamped to the range.
    """
    return f"""alter vp dc = {COMMON_MODE}
alter vn dc = {COMMON_MODE}
{code_search(tag, vdd)}"""


def code_search(tag, vdd, apply=None):
    """Lowest signed code whose decision is 0 at the present inputs, reported
    before the clamp, so -63 or 64 mean that the decision never flipped.
    apply sets the code held in `code`, the slicer's own trim by default."""
    apply = apply or set_code(vdd)
    return f"""let lo = -{CODES + 1}
let hi = {CODES + 1}
while hi - lo > 1
  let code = floor((lo + hi) / 2)
{indent(apply)}
{indent(decide(vdd))}
  if high > 0
    let lo = code
  else
    let hi = code
  end
end
let code = hi
echo "RESULT {tag} $&code"
if code > {CODES}
  let code = {CODES}
end
{apply}
"""


def offset_search(tag, base, low, high, steps, vdd, wide=None, known=(False, False)):
    """Bisect the offset from `base` on inp at which the decision flips, and
    again over `wide` (low, high, steps) when an end of the first bracket was
    never confirmed by a decision. `known` marks ends whose decision is known
    beforehand. Leaves the final cell in lo and hi (V); the result is in mV."""
    def term(value):
        return f"{value:.7f}" if isinstance(value, float) else value

    def loop(low, high, steps):
        low, high = term(low), term(high)
        return f"""let lo = {low}
let hi = {high}
let count = {steps}
let step = 0
while step < count
  let mid = (lo + hi) / 2
  let level = base + mid
  alter vp dc = $&level
{indent(decide(vdd))}
  if high > 0
    let hi = mid
    let seen_hi = 1
  else
    let lo = mid
    let seen_lo = 1
  end
  let step = step + 1
end"""
    text = f"""let base = {base}
let seen_lo = {int(known[0])}
let seen_hi = {int(known[1])}
{loop(low, high, steps)}
"""
    if wide:
        text += f"""if (seen_lo < 1) or (seen_hi < 1)
{indent(loop(*wide))}
end
"""
    return text + f"""let result = (lo + hi) / 2 * 1000
echo "RESULT {tag} $&result"
"""


def cell_steps(width):
    """Control lines that leave in `cells` the bisection steps that split
    `width` (V) into cells of RESIDUAL_CELL or less."""
    return f"""let span = {width}
let cells = 0
while span > {RESIDUAL_CELL}
  let span = span / 2
  let cells = cells + 1
end"""


def gallop_search(tag, vdd, apply, start):
    """Lowest signed code whose decision is 0, searched outwards from the code
    in `start` by doubling steps and then by bisection. The answer is the
    plain binary search's, and so is the report: -CODES or CODES + 1 mean that
    the decision never flipped."""
    top = CODES
    return f"""let lo = -{top + 1}
let hi = {top + 1}
let code = {start}
if code > {top}
  let code = {top}
end
if code < -{top}
  let code = -{top}
end
{apply}
{decide(vdd)}
if high > 0
  let lo = code
else
  let hi = code
end
let width = 1
let going = 1
while going > 0
  let going = 0
  if (hi > {top}) and (lo < {top})
    let code = lo + width
    if code > {top}
      let code = {top}
    end
    let going = 1
  end
  if (lo < -{top}) and (hi > -{top})
    let code = hi - width
    if code < -{top}
      let code = -{top}
    end
    let going = 1
  end
  if going > 0
{indent(indent(apply))}
{indent(indent(decide(vdd)))}
    if high > 0
      let lo = code
    else
      let hi = code
    end
    let width = width * 2
  end
end
while hi - lo > 1
  let code = floor((lo + hi) / 2)
{indent(apply)}
{indent(decide(vdd))}
  if high > 0
    let lo = code
  else
    let hi = code
  end
end
let flip = hi
echo "RESULT {tag} $&flip"
"""


def nearer_code(vdd, apply, base, step):
    """Residual at the flip code and at the code below it, and the nearer of
    the two as the final code, as the logic takes it. `step` is a control
    expression for the trim step (V) at `flip`. A search that never flipped
    keeps its clamped code and a wide bisection."""
    wide = (-WIDE_SPAN, WIDE_SPAN, WIDE_STEPS)
    return f"""if (flip > -{CODES}) and (flip < {CODES + 1})
  let width = {step}
  if width < {STEP_FLOOR}
    let width = {STEP_FLOOR}
  end
  let width = {STEP_FACTOR} * width + {STEP_MARGIN}
{indent(cell_steps("width"))}
  let code = flip
{indent(apply)}
{indent(offset_search("upper", base, 0, "width", "cells", vdd, wide, known=(True, False)))}
  let upper = result
  let code = flip - 1
{indent(apply)}
{indent(offset_search("lower", base, "-width", 0, "cells", vdd, wide, known=(False, True)))}
  let lower = result
  let code = flip
  let residual = upper
  if abs(lower) < abs(upper)
    let code = flip - 1
    let residual = lower
  end
else
  let code = flip
  if code > {CODES}
    let code = {CODES}
  end
{indent(apply)}
{indent(offset_search("outside", base, -WIDE_SPAN, WIDE_SPAN, WIDE_STEPS, vdd))}
  let residual = result
end
{apply}
echo "RESULT code $&code"
echo "RESULT residual $&residual"
"""


def reference_flip(reference, vdd, predicted):
    """Raw offset of a data slicer at trim zero from ref at code 0, about its
    prediction (V), then the lowest reference code at which it decides 1.

    reference holds ref at codes -REF_CODES..REF_CODES. A code's decision is
    known from the raw offset's final cell unless its level falls inside
    it, and only then is it simulated.
    """
    wide = (-WIDE_SPAN, WIDE_SPAN, WIDE_STEPS)
    return f"""{composed("table", reference)}
{offset_search("raw", f"table[{REF_CODES}]", predicted - PREDICTED_SPAN, predicted + PREDICTED_SPAN,
               PREDICTED_STEPS, vdd, wide)}let flip = {REF_CODES + 1}
let found = 0
let rcode = -{REF_CODES}
while (rcode < {REF_CODES + 1}) and (found < 1)
  let level = table[rcode + {REF_CODES}]
  let gap = level - table[{REF_CODES}]
  if gap ge hi
    let flip = rcode
    let found = 1
  else
    if gap gt lo
      alter vp dc = $&level
{indent(indent(indent(decide(vdd))))}
      if high > 0
        let flip = rcode
        let found = 1
      end
    end
  end
  let rcode = rcode + 1
end
echo "RESULT flip $&flip"
"""


def reference_code(vdd):
    """Control lines that apply the signed reference code held in `code`."""
    lines = ["let magnitude = abs(code)"]
    for k in range(5):
        lines.append(f"let bit = floor(magnitude / {2**k}) - 2 * floor(magnitude / {2**(k + 1)})")
        lines.append(f"let level = bit * {vdd}")
        lines.append(f"alter vr{k} dc = $&level")
    lines.append(f"let level = (code gt 0) * {vdd}")
    lines.append("alter vr5 dc = $&level")
    return "\n".join(lines)


def front_end_deck(header, netlists, vdd, copies, codes=None):
    """rx_term, rx_amp and rx_refgen, one copy per entry of `copies`.

    With `codes` every copy sits at its own reference code for one operating
    point. Without, all copies share the reference lines and every code from
    -REF_CODES to REF_CODES is swept. ref and the idle amplifier output are
    printed after each operating point.
    """
    includes = "\n".join(f".include {path}" for path in netlists)
    # Each operating point goes straight to gmin stepping, which the refgen's
    # logic needs from a cold start anyway, and many copies solve under KLU.
    options = "rshunt=1e10 noopiter" + (" klu" if codes is not None and len(copies) > 1 else "")
    lines = ["rx_amp and rx_refgen on the idle line", f".include {header}", includes,
             f".option {options}", "", "Vdd  vdd 0 {vdd}"]
    if codes is None:
        lines += [f"Vr{k}  rtrim{k} 0 0" for k in range(6)]
    for index, (amp, ref) in enumerate(copies):
        amp_dvt = " ".join(f"dvt_{name}={value:.6e}" for name, value in amp.items())
        ref_dvt = " ".join(f"dvt_{name}={value:.6e}" for name, value in ref.items())
        if codes is None:
            trims = " ".join(f"rtrim{k}" for k in range(6))
        else:
            trims = " ".join(f"rtrim{k}_{index}" for k in range(6))
            lines += [f"Vr{k}_{index} rtrim{k}_{index} 0 {level:.4f}"
                      for k, level in enumerate(reference_levels(codes[index], vdd))]
        lines += ["",
                  f"Xterm{index} pad{index} vdd 0 rx_term",
                  f"Xamp{index} pad{index} amp{index} vdd 0 rx_amp {amp_dvt}",
                  f"Xref{index} {trims} ref{index} vdd 0 rx_refgen {ref_dvt}"]
    prints = "\n".join(f"print v(amp{index}) v(ref{index})" for index in range(len(copies)))
    if codes is None:
        body = f"""let code = -{REF_CODES}
while code < {REF_CODES + 1}
{indent(reference_code(vdd))}
  echo "CODE $&code"
  op
{indent(prints)}
  setplot const
  destroy all
  let code = code + 1
end"""
    else:
        body = f"echo \"CODE 0\"\nop\n{prints}"
    return "\n".join(lines) + "\n" + control(body)


def reference_levels(code, vdd):
    """Levels (V) of rtrim0..rtrim5 for a signed reference code."""
    if code != int(code) or abs(code) > REF_CODES:
        raise ValueError(f"reference code {code} is outside -{REF_CODES}..{REF_CODES}")
    magnitude = abs(int(code))
    return [vdd * ((magnitude >> k) & 1) for k in range(5)] + [vdd * (code > 0)]


def composed(name, values, digits=7):
    """A compose line for a vector. Every value is bracketed, because
    compose reads "-1.5 -2.5" as one difference."""
    return f"compose {name} values " + " ".join(f"({value:.{digits}f})" for value in values)


def indent(text):
    return "\n".join("  " + line for line in text.splitlines())


def control(body):
    return f".control\nset noaskquit\nlet high = 0\n{body}\n.endc\n.end\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return run(deck, folder)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None


def simulate(folder, name, text, tags):
    log = run_deck(folder, name, text)
    try:
        return read_results(log, tags)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None


def draw(generator, devices):
    return {name: generator.normal(0.0, SIGMA_2FIN * np.sqrt(2.0 / fins))
            for name, fins in devices.items()}


def lane_draw(seed):
    """Threshold offsets (V) of every matched device of one seeded lane, drawn
    in a fixed order: amplifier, replica, four data slicers, monitor."""
    generator = np.random.default_rng(seed)
    return {
        "amp":     draw(generator, FRONT_END["rx_amp"]),
        "ref":     draw(generator, FRONT_END["rx_refgen"]),
        "slicers": [draw(generator, MATCHED["rx_slicer"]) for _ in range(DATA_SLICERS)],
        "monitor": draw(generator, MATCHED["mon_slicer"]),
    }


def probe_copies():
    """Nominal front end, then one copy per matched device shifted by PROBE."""
    copies = [({}, {})]
    for part, cell in (("amp", "rx_amp"), ("ref", "rx_refgen")):
        for name in FRONT_END[cell]:
            shifted = {name: PROBE}
            copies.append((shifted, {}) if part == "amp" else ({}, shifted))
    return copies


def front_end_run(folder, header, netlists, vdd, name, copies, codes=None):
    """Idle amplifier output and ref (V) of every copy, at one code each or swept.

    Copies at their own codes are solved one deck each, because gmin stepping
    over 35 copies together took 2.5 times their CPU time alone.
    """
    if codes is None:
        log = run_deck(folder, name, front_end_deck(header, netlists, vdd, copies))
        try:
            return parse_front_end(log, len(copies), list(range(-REF_CODES, REF_CODES + 1)))
        except SimulationError as error:
            raise SimulationError(f"{name}: {error}") from None
    if len(codes) != len(copies):
        raise ValueError(f"{len(codes)} reference codes for {len(copies)} copies")
    amp = np.full((1, len(copies)), np.nan)
    ref = np.full((1, len(copies)), np.nan)
    for index, (copy, code) in enumerate(zip(copies, codes)):
        part = f"{name}_{index:02d}"
        log = run_deck(folder, part, front_end_deck(header, netlists, vdd, [copy], [code]))
        try:
            amp[:, index], ref[:, index] = (values[:, 0] for values in parse_front_end(log, 1, [0]))
        except SimulationError as error:
            raise SimulationError(f"{part}: {error}") from None
    return amp, ref


def reference_tables(nominal, shifted, base):
    """ref at every reference code for each seeded lane (V): the nominal sweep moved by
    the lane's own shift at code 0. A seeded sweep costs 63 operating points a lane,
    so this table serves the flip search only, and ref at the final code is an
    operating point of the seeded copy."""
    nominal = np.asarray(nominal, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    if nominal.shape != (2 * REF_CODES + 1,) or not np.all(np.isfinite(nominal)):
        raise ValueError(f"the nominal sweep needs {2 * REF_CODES + 1} finite values")
    if not (np.all(np.isfinite(shifted)) and math.isfinite(base)):
        raise ValueError("a shift is not finite")
    return nominal[None, :] + (shifted - base)[:, None]


def sequence_text(header, netlists, cell, vdd, mismatch, body):
    text = testbench(header, netlists, cell, vdd, mismatch) + control(body)
    return text.replace("tran 1p", f"tran {SEQUENCE_STEP}")


def dac_code(levels):
    """Control lines that put inn at the DAC level of the monitor trim held in
    `code`, from the levels at code 64 of every trim code, -CODES first."""
    return f"""{composed("table", levels)}
{DAC_LEVEL}"""


DAC_LEVEL = f"""let level = table[code + {CODES}]
alter vn dc = $&level"""


def monitor_body(amp, levels, predicted, vdd):
    """Raw idle-line offset at trim 0 about its prediction (V), trim at DAC code
    64 from the code that the raw offset gives, and the nearer code's residual.
    The trim moves mon_dac's string, so inn steps through the DAC levels."""
    return f"""{composed("table", levels)}
let code = 0
{DAC_LEVEL}
{offset_search("raw", f"{amp:.7f}", predicted - PREDICTED_SPAN, predicted + PREDICTED_SPAN,
               MONITOR_PREDICTED_STEPS, vdd, (-MONITOR_SPAN, MONITOR_SPAN, MONITOR_STEPS))}let start = {CODES}
let found = 0
let search = -{CODES}
while (search < {CODES + 1}) and (found < 1)
  if table[search + {CODES}] - table[{CODES}] ge -result / 1000
    let start = search
    let found = 1
  end
  let search = search + 1
end
alter vp dc = {amp:.7f}
{gallop_search("flip", vdd, DAC_LEVEL, "start")}{nearer_code(vdd, DAC_LEVEL, f"{amp:.7f}",
                                                           f"table[flip + {CODES}] - table[flip + {CODES - 1}]")}"""


def monitor_run(folder, header, netlists, vdd, seed, mismatch, amp, levels, predicted):
    """Monitor trim on the idle line at DAC code 64."""
    text = sequence_text(header, netlists, "mon_slicer", vdd, mismatch,
                         monitor_body(amp, levels, predicted, vdd))
    return simulate(folder, f"seed{seed:02d}_mon", text, ("raw", "flip", "code", "residual"))


def reference_run(folder, header, netlists, vdd, name, mismatch, amp, reference, predicted):
    """Raw offset of a data slicer at trim zero and its flip over the reference sweep."""
    body = f"alter vn dc = {amp:.7f}\nlet code = 0\n" + set_code(vdd) + "\n"
    body += reference_flip(reference, vdd, predicted)
    text = sequence_text(header, netlists, "rx_slicer", vdd, mismatch, body)
    return simulate(folder, name, text, ("raw", "flip"))


def data_trim_body(amp, ref, shift, start, vdd):
    """Trim of a data slicer from a start code with ref at its final level, and
    the nearer code's residual. shift is the nominal trim table (mV) that sets
    the residual brackets."""
    step = f"(nominal[flip + {CODES}] - nominal[flip + {CODES - 1}]) / 1000"
    return f"""{composed("nominal", shift, 4)}
alter vn dc = {amp:.7f}
alter vp dc = {ref:.7f}
let start = {int(start)}
{gallop_search("flip", vdd, set_code(vdd), "start")}{nearer_code(vdd, set_code(vdd), f"{ref:.7f}", step)}"""


def data_trim_run(folder, header, netlists, vdd, name, mismatch, amp, ref, shift, start):
    """Trim of a data slicer with ref at its final code, then its residual."""
    text = sequence_text(header, netlists, "rx_slicer", vdd, mismatch,
                         data_trim_body(amp, ref, shift, start, vdd))
    return simulate(folder, name, text, ("flip", "code", "residual"))


def start_code(shift, raw_mv, moved_mv):
    """Trim code at which a data slicer is expected to flip once ref has moved
    by `moved_mv` from code 0: the lowest code whose nominal shift covers the
    move less the raw offset. shift holds codes -CODES..CODES in mV."""
    shift = np.asarray(shift, dtype=float)
    if shift.shape != (2 * CODES + 1,) or not np.all(np.isfinite(shift)):
        raise ValueError(f"the trim table needs {2 * CODES + 1} finite shifts")
    if not (math.isfinite(raw_mv) and math.isfinite(moved_mv)):
        raise ValueError("the raw offset and the move of ref must be finite")
    reached = np.flatnonzero(shift >= moved_mv - raw_mv)
    return int(reached[0]) - CODES if reached.size else CODES


def lane_search(folder, header, netlists, vdd, seed, lane, amp, ref, reference, levels, models):
    """Monitor trim on the idle line at DAC code 64, then the flip of every data
    slicer at trim zero over the reference sweep, and the reference code midway
    between the lowest and highest flips. ref is the lane's own ref at code 0."""
    expected = predicted(models["mon_slicer"], lane["monitor"]) + levels[CODES] - amp
    monitor = monitor_run(folder, header, netlists, vdd, seed, lane["monitor"], amp, levels, expected)
    flips = []
    for k in range(DATA_SLICERS):
        expected = predicted(models["rx_slicer"], lane["slicers"][k]) + amp - ref
        flips.append(reference_run(folder, header, netlists, vdd, f"seed{seed:02d}_ref{k}",
                                   lane["slicers"][k], amp, reference, expected))
    return {"monitor": {key: (int(monitor[key]) if key in ("flip", "code") else monitor[key])
                        for key in ("raw", "flip", "code", "residual")},
            "reference_code": reference_midpoint([int(flip["flip"]) for flip in flips]),
            "slicers": [{"flip": int(flip["flip"]), "raw": flip["raw"]} for flip in flips]}


def lane_trim(folder, header, netlists, vdd, seed, lane, amp, ref, settled, shift, search):
    """Trim of every data slicer on its own flip with ref at its final level
    (`settled`), each search starting where its raw offset puts it."""
    for k, slicer in enumerate(search["slicers"]):
        start = start_code(shift, slicer["raw"], (settled - ref) * 1e3)
        trim = data_trim_run(folder, header, netlists, vdd, f"seed{seed:02d}_slc{k}",
                             lane["slicers"][k], amp, settled, shift, start)
        slicer.update(start=start, trim_flip=int(trim["flip"]), code=int(trim["code"]),
                      residual=trim["residual"])
    return search


def probe_run(folder, header, netlists, vdd, cell, common, name, mismatch):
    """Threshold (V) of a cell at trim 0 with inn at `common`."""
    body = f"alter vn dc = {common:.7f}\nlet code = 0\n" + set_code(vdd) + "\n"
    body += offset_search("threshold", f"{common:.7f}", -PROBE_SPAN, PROBE_SPAN, PROBE_STEPS, vdd)
    text = sequence_text(header, netlists, cell, vdd, mismatch, body)
    found = simulate(folder, name, text, ("threshold",))["threshold"]
    if at_bracket_edge(found, PROBE_SPAN, PROBE_STEPS):
        raise SimulationError(f"{name}: the threshold {found:.3f} mV is at the probe bracket's edge")
    return found * 1e-3


def offset_model(folder, header, netlists, vdd, cell, common):
    """Threshold of the nominal cell and its slope against every matched
    device's threshold shift, from one probe a device."""
    nominal = probe_run(folder, header, netlists, vdd, cell, common, f"{cell}_nominal", {})
    slope = {}
    for device in MATCHED[cell]:
        shifted = probe_run(folder, header, netlists, vdd, cell, common, f"{cell}_{device}",
                            {device: OFFSET_PROBE})
        slope[device] = (shifted - nominal) / OFFSET_PROBE
    return {"threshold": nominal, "slope": slope}


def predicted(model, mismatch):
    """Threshold (V) of a seeded cell from its linear offset model."""
    unknown = sorted(set(mismatch) - set(model["slope"]))
    if unknown:
        raise ValueError(f"no slope for {', '.join(unknown)}")
    values = [model["threshold"], *model["slope"].values(), *mismatch.values()]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("the offset model or a draw is not finite")
    return model["threshold"] + sum(model["slope"][name] * shift for name, shift in mismatch.items())


def table_step(tag, vdd, cell):
    """Threshold at the present code from `previous`, the last code's threshold:
    first over one step's reach above it, then over TABLE_BRACKET when an end
    of that was never confirmed, as at a reversal or a longer step."""
    def loop(low, high, steps):
        return f"""let lo = {low}
let hi = {high}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  let vplus = {COMMON_MODE} + mid / 2
  let vminus = {COMMON_MODE} - mid / 2
  alter vp dc = $&vplus
  alter vn dc = $&vminus
{indent(decide(vdd))}
  if high > 0
    let hi = mid
    let seen_hi = 1
  else
    let lo = mid
    let seen_lo = 1
  end
  let step = step + 1
end"""
    below, above = TABLE_BRACKET[cell]
    return f"""let seen_lo = 0
let seen_hi = 0
{loop("previous", f"previous + {TABLE_REACH}", TABLE_REACH_STEPS)}
if (seen_lo < 1) or (seen_hi < 1)
{indent(loop(f"previous - {below}", f"previous + {above}", TABLE_STEPS))}
end
let result = (lo + hi) / 2 * 1000
echo "RESULT {tag} $&result"
let previous = result / 1000
"""


def table_run(folder, header, netlists, vdd, cell="rx_slicer"):
    """Threshold of the nominal cell at every non-negative code and at -63.

    Each bisection starts from the previous code's threshold, because the
    shift grows by a few millivolts a step.
    """
    body = "let code = 0\n" + set_code(vdd) + "\n"
    body += threshold("t0", -0.008, 0.008, 7, vdd)
    body += "let previous = result / 1000\n"
    for code in range(1, CODES + 1):
        body += f"let code = {code}\n" + set_code(vdd) + "\n" + table_step(f"t{code}", vdd, cell)
    body += f"let code = -{CODES}\n" + set_code(vdd) + "\n"
    body += "let below = -previous - 0.004\nlet above = -previous + 0.004\n"
    body += threshold("tneg", "below", "above", 6, vdd)
    text = sequence_text(header, netlists, cell, vdd, {}, body)
    tags = [f"t{code}" for code in range(CODES + 1)]
    result = simulate(folder, f"table_{cell}", text, tags + ["tneg"])
    positive = np.array([result[tag] for tag in tags])
    return positive, result["tneg"]


def timing_run(folder, header, netlists, vdd):
    """Clock to q of the nominal cell for +5 mV then -5 mV at code 0."""
    half = 0.0025
    text = testbench(header, netlists, "rx_slicer", vdd, {})
    text = text.replace(f"Vp   inp 0 {COMMON_MODE}",
                        f"Vp   inp 0 pwl(0 {COMMON_MODE + half} 190p {COMMON_MODE + half} 210p {COMMON_MODE - half})")
    text = text.replace(f"Vn   inn 0 {COMMON_MODE}",
                        f"Vn   inn 0 pwl(0 {COMMON_MODE - half} 190p {COMMON_MODE - half} 210p {COMMON_MODE + half})")
    body = f"""tran 1p 400p
meas tran edge1 when v(clk)={vdd / 2} rise=1
meas tran edge2 when v(clk)={vdd / 2} rise=2
meas tran set when v(q)={vdd / 2} rise=1
meas tran reset when v(q)={vdd / 2} fall=1
let delay = (set - edge1) * 1e12
let other = (reset - edge2) * 1e12
if other gt delay
  let delay = other
end
echo "RESULT delay $&delay"
"""
    return simulate(folder, "timing", text + control(body), ("delay",))["delay"]


def dac_deck_head(header, netlists, vdd, title):
    """mon_dac alone at code 64 and monitor trim 0, up to its control block.

    The unselected branches of the switch tree float and defeat gmin stepping,
    so source stepping alone is used.
    """
    includes = "\n".join(f".include {path}" for path in netlists)
    codes = "\n".join(f"Vc{k}  code{k} 0 {vdd * (k == 6):g}" for k in range(7))
    trims = "\n".join(f"Vt{k}  trim{k} 0 0" for k in range(7))
    return f"""{title}
.include {header}
{includes}

Vdd  vdd 0 {{vdd}}
{codes}
{trims}
Xdac code0 code1 code2 code3 code4 code5 code6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 level vdd 0 mon_dac
Cw_level level 0 {{cwire}}
.options klu gminsteps=0 noopiter rshunt=1e10
"""


def dac_trim_deck(header, netlists, vdd):
    """mon_dac at code 64 over every signed monitor trim code."""
    head = dac_deck_head(header, netlists, vdd, "mon_dac level at code 64 over the monitor trim")
    return head + f""".control
set noaskquit
let code = -{CODES}
while code < {CODES + 1}
{indent(set_code(vdd))}
  op
  let index = code + {CODES}
  let value = v(level)
  echo "RESULT level_$&index $&value"
  destroy all
  let code = code + 1
end
.endc
.end
"""


def dac_string_deck(header, netlists, vdd, code, segments):
    """mon_dac at code 64 at one monitor trim code, with the string and trim
    stack nodes of its operating point.

    The operating point starts from the nodes of an ideal string at that trim
    and converges in a few Newton steps. From scratch, source stepping failed
    at ss and -40 C for trims -32 and 0, and its transient fallback did not end.
    """
    head = dac_deck_head(header, netlists, vdd, f"mon_dac string at code 64, monitor trim {code}")
    solver = ".options klu gminsteps=0 noopiter rshunt=1e10"
    if solver not in head:
        raise SimulationError("the mon_dac deck head no longer holds its solver options")
    head = head.replace(solver, ".options klu gminsteps=0 rshunt=1e10")
    try:
        guess = string_guess(code, vdd, segments)
    except MeasureError as error:
        raise SimulationError(f"mon_dac: {error}") from None
    starts = "\n".join(f".nodeset v({name})={value:.6f}" for name, value in guess.items())
    prints = " ".join(f"v({name})" for name in string_nodes())
    return head + f"""{starts}

.control
set noaskquit
set numdgt=10
let code = {code}
{set_code(vdd)}
op
echo "TRIM {code}"
print {prints}
.endc
.end
"""


def read_string_points(log, codes):
    """Node voltages of every operating point of a string deck, by trim code."""
    solved = {}
    current = None
    for line in log.splitlines():
        found = re.match(r"^TRIM (-?\d+)$", line.strip())
        if found:
            current = int(found.group(1))
            if current in solved:
                raise SimulationError(f"trim {current} is solved twice")
            solved[current] = {}
            continue
        found = re.match(r"^v\(([\w.]+)\) = (\S+)$", line.strip())
        if found and current is not None:
            try:
                value = float(found.group(2))
            except ValueError:
                raise SimulationError(f"{found.group(1)} at trim {current} is '{found.group(2)}'") from None
            if not math.isfinite(value):
                raise SimulationError(f"{found.group(1)} at trim {current} is {found.group(2)}")
            solved[current][found.group(1).lower()] = value
    for code in codes:
        missing = [name for name in string_nodes() if name not in solved.get(code, {})]
        if missing:
            raise SimulationError(f"the string at trim {code} lacks {', '.join(missing[:4])}")
    return solved


def netlist_segments(netlists):
    """Trim segments of mon_dac from whichever netlist holds it."""
    text = "\n".join(Path(path).read_text() for path in netlists)
    try:
        return string_resistors(text)
    except MeasureError as error:
        raise SimulationError(f"mon_dac: {error}") from None


def dac_string_run(folder, header, netlists, vdd):
    """DAC level (V) at code 64 for every signed monitor trim code, -CODES first,
    from the operating points at the anchors, and the model's error (V) at the
    check code."""
    segments = netlist_segments(netlists)
    solved = {}
    for code in (*TRIM_ANCHORS, TRIM_CHECK):
        name = f"dac_string_{code + CODES:03d}"
        log = run_deck(folder, name, dac_string_deck(header, netlists, vdd, code, segments))
        try:
            solved.update(read_string_points(log, [code]))
        except SimulationError as error:
            raise SimulationError(f"{name}: {error}") from None
    try:
        return trim_levels(solved, segments, vdd)
    except MeasureError as error:
        raise SimulationError(f"dac_string: {error}") from None


def dac_trim_run(folder, header, netlists, vdd):
    """DAC level (V) at code 64 for every signed monitor trim code, -CODES first."""
    return dac_string_run(folder, header, netlists, vdd)[0]


def dac_table_check(folder, header, netlists, vdd):
    """Largest difference (V) between the string model's table and the one
    solved at every trim code, and its code."""
    levels = dac_trim_run(folder, header, netlists, vdd)
    tags = [f"level_{index}" for index in range(2 * CODES + 1)]
    found = simulate(folder, "dac_trim", dac_trim_deck(header, netlists, vdd), tags)
    solved = np.array([found[tag] for tag in tags])
    worst = int(np.argmax(np.abs(levels - solved)))
    return float(levels[worst] - solved[worst]), worst - CODES


def case_run(folder, header, netlists, vdd):
    """Trim codes of both nominal slicers. The monitor is searched on mon_dac's
    levels at code 64 with inp at the level of trim 0."""
    codes = {}
    text = testbench(header, netlists, "rx_slicer", vdd, {}) + control(trim_search("code", vdd))
    codes["rx_slicer"] = int(simulate(folder, "case_rx_slicer", text, ("code",))["code"])
    levels = dac_trim_run(folder, header, netlists, vdd)
    body = f"alter vp dc = {levels[CODES]:.7f}\n" + code_search("code", vdd, dac_code(levels))
    text = testbench(header, netlists, "mon_slicer", vdd, {}) + control(body)
    codes["mon_slicer"] = int(simulate(folder, "case_mon_slicer", text, ("code",))["code"])
    return codes


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_results(log, tags):
    """RESULT values of a control run, refusing a failed decision and a missing or garbled value."""
    failed = [line.strip() for line in log.splitlines() if "FAIL" in line]
    if failed:
        raise SimulationError(failed[0])
    found = dict(re.findall(r"^RESULT (\w+) (\S+)$", log, re.MULTILINE))
    values = {}
    for tag in tags:
        if tag not in found:
            raise SimulationError(f"no result {tag} in the log")
        try:
            values[tag] = float(found[tag])
        except ValueError:
            raise SimulationError(f"result {tag} is '{found[tag]}', not a number") from None
        if not math.isfinite(values[tag]):
            raise SimulationError(f"result {tag} is {found[tag]}")
    return values


def at_bracket_edge(result_mv, span, steps):
    """True when a bisection over -span to +span volts ends within two steps of either end."""
    return outside_bracket(result_mv, -span, span, steps)


def outside_bracket(result_mv, low, high, steps):
    """True when a bisection over low to high volts ends within two steps of either end."""
    step_mv = (high - low) * 1e3 / 2**steps
    return result_mv < low * 1e3 + 2 * step_mv or result_mv > high * 1e3 - 2 * step_mv


def in_range(code, magnitude):
    """A search for the lowest code of a flip over -magnitude..magnitude saw the flip
    only when the result lies above -magnitude and at most magnitude."""
    if code != int(code):
        raise ValueError(f"code {code} is not an integer")
    return -magnitude < code <= magnitude


def reference_midpoint(flips):
    """Reference code midway between the lowest and highest flip inside the range.

    A flip outside the range leaves its slicer failed and does not move ref.
    """
    if len(flips) == 0:
        raise ValueError("no flip codes")
    inside = [flip for flip in flips if in_range(flip, REF_CODES)]
    if not inside:
        return 0
    return int(math.floor((min(inside) + max(inside)) / 2 + 0.5))


def parse_front_end(log, copies, rows):
    """Idle amplifier output and ref (V), each shaped [code, copy], for the reference
    codes in `rows`, from a front-end log."""
    amp = np.full((len(rows), copies), np.nan)
    ref = np.full((len(rows), copies), np.nan)
    row = None
    for line in log.splitlines():
        found = re.match(r"^CODE (-?\d+)$", line.strip())
        if found:
            code = int(found.group(1))
            if code not in rows:
                raise SimulationError(f"reference code {code} was not asked for")
            row = rows.index(code)
            continue
        found = re.match(r"^v\((amp|ref)(\d+)\) = (\S+)$", line.strip())
        if found and row is not None:
            index = int(found.group(2))
            if index >= copies:
                raise SimulationError(f"copy {index} of {copies}")
            try:
                value = float(found.group(3))
            except ValueError:
                raise SimulationError(f"{found.group(1)}{index} is '{found.group(3)}'") from None
            (amp if found.group(1) == "amp" else ref)[row, index] = value
    if not (np.all(np.isfinite(amp)) and np.all(np.isfinite(ref))):
        raise SimulationError("the front-end log lacks a value")
    return amp, ref


def reference_figures(reference):
    """Reach each way from code 0 (the smaller), largest step and reversals of ref, in mV."""
    reference = np.asarray(reference, dtype=float) * 1e3
    if reference.shape != (2 * REF_CODES + 1,) or not np.all(np.isfinite(reference)):
        raise ValueError(f"ref at {2 * REF_CODES + 1} codes is needed")
    steps = np.diff(reference)
    return {
        "range_mv":  float(min(reference[-1] - reference[REF_CODES],
                               reference[REF_CODES] - reference[0])),
        "step_mv":   float(np.max(np.abs(steps))),
        "reversals": int(np.sum(steps < 0)),
    }


def linear_sigma(sensitivity, fins):
    """Sigma (mV) of a sum of device shifts, each sensitivity in mV per mV of threshold."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    fins = np.asarray(fins, dtype=float)
    if sensitivity.shape != fins.shape or sensitivity.size == 0:
        raise ValueError("one sensitivity per device is needed")
    if not np.all(np.isfinite(sensitivity)) or np.any(fins < 1):
        raise ValueError("a sensitivity is not finite or a fin count is below 1")
    sigma = SIGMA_2FIN * 1e3 * np.sqrt(2.0 / fins)
    return float(np.sqrt(np.sum((sensitivity * sigma) ** 2)))


def cover_sigma(range_mv, systematic_mv, sigma_mv):
    """Sigmas of random offset that a trim reach covers after the systematic offset."""
    if not all(math.isfinite(value) for value in (range_mv, systematic_mv, sigma_mv)):
        raise ValueError("a figure is not finite")
    if sigma_mv <= 0:
        raise ValueError(f"sigma {sigma_mv} mV is not positive")
    return (range_mv - abs(systematic_mv)) / sigma_mv


def front_end_figures(amp, difference, sweep):
    """Reference trim, replica-against-amplifier sigma at the slicer input and the
    amplifier's idle-output sigma.

    amp and difference (ref - amp) are in V for the nominal copy and the probed
    copies that follow it (amplifier pull-down, pull-up, replica pull-down,
    pull-up); sweep is the nominal ref at every reference code.
    """
    amp = np.asarray(amp, dtype=float) * 1e3
    difference = np.asarray(difference, dtype=float) * 1e3
    fins = [FRONT_END["rx_amp"]["pd"], FRONT_END["rx_amp"]["pu"],
            FRONT_END["rx_refgen"]["pd"], FRONT_END["rx_refgen"]["pu"]]
    if amp.shape != (5,) or difference.shape != (5,):
        raise ValueError("the nominal copy and four probed copies are needed")
    probe = PROBE * 1e3
    figures = reference_figures(sweep)
    figures["offset_sigma_mv"] = linear_sigma((difference[1:] - difference[0]) / probe, fins)
    figures["amp_sigma_mv"] = linear_sigma((amp[1:3] - amp[0]) / probe, fins[:2])
    figures["systematic_mv"] = float(difference[0])
    return figures


def offset_figures(raw, residual):
    """Worst raw and trimmed offset and the raw spread over the seeds, in mV."""
    raw, residual = np.asarray(raw, dtype=float), np.asarray(residual, dtype=float)
    if raw.size < 2 or raw.shape != residual.shape:
        raise ValueError("raw and trimmed offsets of the same two or more seeds are needed")
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(residual))):
        raise ValueError("an offset is not finite")
    return {
        "offset_raw_mv":     float(np.max(np.abs(raw))),
        "offset_trimmed_mv": float(np.max(np.abs(residual))),
        "raw_sigma_mv":      float(np.std(raw, ddof=1)),
    }


def trim_table(positive, negative_end):
    """Offset shift of every code from -CODES to CODES, and the range, step and reversal figures.

    positive holds the thresholds at codes 0 to CODES and negative_end the
    threshold at -CODES, all in mV.
    """
    positive = np.asarray(positive, dtype=float)
    if positive.shape != (CODES + 1,):
        raise ValueError(f"{positive.size} thresholds, {CODES + 1} codes")
    if not (np.all(np.isfinite(positive)) and math.isfinite(negative_end)):
        raise ValueError("a threshold is not finite")
    shift = positive - positive[0]

    # the nominal cell is mirror-symmetric, so the negative half is the
    # positive half negated; the measured end point checks that
    table = np.concatenate([-shift[:0:-1], shift])
    steps = np.diff(table)
    negative_range = positive[0] - negative_end
    return table, {
        "trim_range_mv":     float(min(shift[-1], negative_range)),
        "trim_range_neg_mv": float(negative_range),
        "trim_step_mv":      float(np.max(np.abs(steps))),
        "trim_reversals":    int(np.sum(steps < 0)),
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def case_files(folder):
    """Header and cells for the typical corner when signoff is not running."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    models = Path(root) / "asap7/models/ngspice/7nm_TT.pm"
    osdi = Path(root) / "asap7/models/osdi/bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    settings = CASE_CORNER
    header = folder / "header.sp"
    header.write_text(
        f".include {models}\n"
        f".temp {settings['temp']}\n"
        f".param vdd={settings['vdd']} rscale={settings['rscale']} "
        f"cscale={settings['cscale']} cwire={settings['cwire']}\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    base = Path(__file__).resolve().parents[1]
    return header, [base / f"circuits/{cell}.sp" for cell in ("rx_slicer", "mon_slicer", "mon_dac")], settings


def write_case():
    folder = workdir("slicer/case").resolve()
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = signoff_files()
        settings = corner()
        netlists = [netlist]
        for cell in ("mon_slicer", "mon_dac"):
            if f".subckt {cell} " not in netlist.read_text():
                netlists.append(Path(__file__).resolve().parents[1] / f"circuits/{cell}.sp")
    else:
        header, netlists, settings = case_files(folder)
    if settings["corner"] != CASE_CORNER["corner"]:
        raise SimulationError(f"the trim case is written at {CASE_CORNER['corner']} only")
    codes = case_run(folder, header, netlists, settings["vdd"])
    CASE_FILE.parent.mkdir(parents=True, exist_ok=True)
    CASE_FILE.write_text(
        "# written by benches/slicer.py --write-case at tt_0p70v_25c with nominal devices\n"
        "# rx_slicer: trim search with both inputs at 0.35 V, signed code (trim6 set for positive codes)\n"
        "# mon_slicer: trim search on mon_dac's levels at code 64, inp at the level of trim 0\n"
        f"rx_slicer  {codes['rx_slicer']}\n"
        f"mon_slicer {codes['mon_slicer']}\n")
    print(f"rx_slicer_code = {codes['rx_slicer']}")
    print(f"mon_slicer_code = {codes['mon_slicer']}")


def check_table():
    """The string model's table against mon_dac solved at every trim code."""
    header, netlist = signoff_files()
    settings = corner()
    folder = workdir("slicer").resolve()
    difference, code = dac_table_check(folder, header, [netlist], settings["vdd"])
    print(f"mon_table_worst_mv = {difference * 1e3:.4f}")
    print(f"mon_table_worst_code = {code}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def bench():
    header, netlist = signoff_files()
    settings = corner()
    folder = workdir("slicer").resolve()
    vdd = settings["vdd"]
    netlists = [netlist]
    spent = {}
    mark = cpu_seconds()

    # monitor trim as mon_dac levels at code 64
    levels, check = dac_string_run(folder, header, netlists, vdd)
    monitor_table, monitor_trim = trim_shift(levels)
    spent["dac_table"], mark = cpu_seconds() - mark, cpu_seconds()

    # seeded front ends at reference code 0 and the nominal reference sweep
    lanes = [lane_draw(seed) for seed in SEEDS]
    count = len(lanes)
    copies = [(lane["amp"], lane["ref"]) for lane in lanes] + probe_copies()
    amp, ref = front_end_run(folder, header, netlists, vdd, "front_end", copies,
                             [0] * len(copies))
    amp, ref = amp[0], ref[0]
    _, sweep = front_end_run(folder, header, netlists, vdd, "reference_sweep", [({}, {})])
    sweep = sweep[:, 0]
    front = front_end_figures(amp[count:], ref[count:] - amp[count:], sweep)
    reference = reference_tables(sweep, ref[:count], sweep[REF_CODES])
    spent["front_end"], mark = cpu_seconds() - mark, cpu_seconds()

    # nominal cells: trim table, offset models about their working inputs, timing
    table, trim = trim_table(*table_run(folder, header, netlists, vdd, "rx_slicer"))
    models = {"rx_slicer":  offset_model(folder, header, netlists, vdd, "rx_slicer", amp[count]),
              "mon_slicer": offset_model(folder, header, netlists, vdd, "mon_slicer", levels[CODES])}
    delay = timing_run(folder, header, netlists, vdd)
    spent["nominal"], mark = cpu_seconds() - mark, cpu_seconds()

    # trim sequence of every lane, ref at each final code from its own operating point
    results = [lane_search(folder, header, netlists, vdd, seed, lane, amp[index], ref[index],
                           reference[index], levels, models)
               for index, (seed, lane) in enumerate(zip(SEEDS, lanes))]
    final = [result["reference_code"] for result in results]
    _, settled = front_end_run(folder, header, netlists, vdd, "front_end_final",
                               copies[:count], final)
    for index, (seed, lane, result) in enumerate(zip(SEEDS, lanes, results)):
        result["ref_v"] = float(settled[0, index])
        lane_trim(folder, header, netlists, vdd, seed, lane, amp[index], ref[index],
                  result["ref_v"], table, result)
    spent["lanes"] = cpu_seconds() - mark

    # offsets and ranges
    data = [slicer for result in results for slicer in result["slicers"]]
    monitors = [result["monitor"] for result in results]
    failed = sum(not (in_range(slicer["flip"], REF_CODES) and in_range(slicer["trim_flip"], CODES))
                 for slicer in data)
    failed += sum(not in_range(monitor["flip"], CODES) for monitor in monitors)
    offset = offset_figures([slicer["raw"] for slicer in data + monitors],
                            [slicer["residual"] for slicer in data + monitors])
    data_offset = offset_figures([slicer["raw"] for slicer in data],
                                 [slicer["residual"] for slicer in data])
    monitor_offset = offset_figures([monitor["raw"] for monitor in monitors],
                                    [monitor["residual"] for monitor in monitors])

    # monitor idle-line offset: its own offset plus the amplifier's idle output against code 64
    level_mv = levels[CODES] * 1e3
    own = np.array([monitor["raw"] for monitor in monitors]) + amp[:count] * 1e3 - level_mv
    monitor_sigma = float(np.hypot(front["amp_sigma_mv"], np.std(own, ddof=1)))
    monitor_systematic = level_mv - amp[count] * 1e3

    with open(folder / "trim_table.csv", "w") as handle:
        handle.write("code,rx_slicer_shift_mv,mon_slicer_shift_mv\n")
        for code, value, other in zip(range(-CODES, CODES + 1), table, monitor_table):
            handle.write(f"{code},{value:.3f},{other:.3f}\n")
    with open(folder / "reference_table.csv", "w") as handle:
        handle.write("code,ref_v\n")
        for code, value in zip(range(-REF_CODES, REF_CODES + 1), sweep):
            handle.write(f"{code},{value:.6f}\n")
    with open(folder / "seeds.csv", "w") as handle:
        handle.write("seed,slicer,amp_v,reference_code,flip,raw_mv,start,trim_flip,code,residual_mv\n")
        for seed, level, result in zip(SEEDS, amp[:count], results):
            monitor = result["monitor"]
            handle.write(f"{seed},mon,{level:.6f},,,{monitor['raw']:.3f},,{monitor['flip']},"
                         f"{monitor['code']},{monitor['residual']:.3f}\n")
            for k, slicer in enumerate(result["slicers"]):
                handle.write(f"{seed},{k},{level:.6f},{result['reference_code']},{slicer['flip']},"
                             f"{slicer['raw']:.3f},{slicer['start']},{slicer['trim_flip']},"
                             f"{slicer['code']},{slicer['residual']:.3f}\n")

    figures = {
        "offset_raw_mv":          offset["offset_raw_mv"],
        "offset_trimmed_mv":      offset["offset_trimmed_mv"],
        "data_offset_raw_mv":     data_offset["offset_raw_mv"],
        "data_offset_trimmed_mv": data_offset["offset_trimmed_mv"],
        "raw_sigma_mv":           data_offset["raw_sigma_mv"],
        "mon_offset_raw_mv":      monitor_offset["offset_raw_mv"],
        "mon_offset_trimmed_mv":  monitor_offset["offset_trimmed_mv"],
        "slicers_out_of_range":   failed,
        "trim_range_mv":          trim["trim_range_mv"],
        "trim_range_neg_mv":      trim["trim_range_neg_mv"],
        "trim_step_mv":           trim["trim_step_mv"],
        "trim_reversals":         trim["trim_reversals"],
        "ref_trim_range_mv":      front["range_mv"],
        "ref_trim_step_mv":       front["step_mv"],
        "ref_trim_reversals":     front["reversals"],
        "ref_offset_sigma_mv":    front["offset_sigma_mv"],
        "ref_systematic_mv":      front["systematic_mv"],
        "ref_trim_cover_sigma":   cover_sigma(front["range_mv"], front["systematic_mv"],
                                              front["offset_sigma_mv"]),
        "mon_trim_range_mv":      monitor_trim["trim_range_mv"],
        "mon_trim_step_mv":       monitor_trim["trim_step_mv"],
        "mon_trim_reversals":     monitor_trim["trim_reversals"],
        "mon_table_check_mv":     check * 1e3,
        "mon_idle_offset_mv":     monitor_systematic,
        "mon_idle_sigma_mv":      monitor_sigma,
        "mon_trim_cover_sigma":   cover_sigma(monitor_trim["trim_range_mv"], monitor_systematic,
                                              monitor_sigma),
        "clk_to_q_ps":            delay,
        **{f"cpu_{part}_s": value for part, value in spent.items()},
        "cpu_s":                  cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def main():
    parser = argparse.ArgumentParser(description="seeded front end and slicer trim bench")
    parser.add_argument("--write-case", action="store_true",
                        help="write the nominal trim codes of both slicers at tt")
    parser.add_argument("--check-table", action="store_true",
                        help="compare the monitor trim table with mon_dac solved at every trim code")
    arguments = parser.parse_args()
    try:
        if arguments.write_case:
            write_case()
        elif arguments.check_table:
            check_table()
        else:
            bench()
    except (SimulationError, ValueError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
