# ---------------------------------------------------------------------------
# slicer.py  rx_slicer offset, trim search and trim table
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye.spice import SimulationError, corner, run, signoff_files, workdir

SEEDS = range(1, 31)
COMMON_MODE = 0.35
SIGMA_2FIN = 18e-3
CODES = 63

# bisection brackets (half span in V) and step counts
RAW_SPAN       = 0.128
RAW_STEPS      = 9
RESIDUAL_SPAN  = 0.016
RESIDUAL_STEPS = 7
WIDE_SPAN      = 0.256
WIDE_STEPS     = 11

# matched devices and their fin counts
MATCHED = {
    "rx_slicer":  {"m1": 10, "m2": 10, "m3": 4, "m4": 4, "m5": 4, "m6": 4},
    "mon_slicer": {"m1": 10, "m2": 10, "m3": 4, "m4": 4, "m5": 4, "m6": 4,
                   "m12": 10, "m13": 10, "m16": 4, "m17": 4},
}

# One decision a run: clk rises at 5 ps from the precharged operating point
# and the StrongARM outputs are read 110 ps later, before clk falls. Near the
# flip point the latch can still be resolving, so only the sign counts.
STOP = "118p"
READ = "116p"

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
X1   inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd 0 {cell} {deltas}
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
if vop gt {0.75 * vdd:.4f}
  if von gt {0.75 * vdd:.4f}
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
let lo = -{CODES + 1}
let hi = {CODES + 1}
while hi - lo > 1
  let code = floor((lo + hi) / 2)
{indent(set_code(vdd))}
{indent(decide(vdd))}
  if high > 0
    let lo = code
  else
    let hi = code
  end
end
let code = hi
if code > {CODES}
  let code = {CODES}
end
echo "RESULT {tag} $&code"
"""


def indent(text):
    return "\n".join("  " + line for line in text.splitlines())


def control(body):
    return f".control\nset noaskquit\nlet high = 0\n{body}\n.endc\n.end\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(folder, name, text, tags):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return read_results(run(deck, folder), tags)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None


def mismatch_draw(seed, cell):
    generator = np.random.default_rng(seed)
    return {name: generator.normal(0.0, SIGMA_2FIN * np.sqrt(2.0 / fins))
            for name, fins in MATCHED[cell].items()}


def seed_run(folder, header, netlists, vdd, seed):
    body = "let code = 0\n" + set_code(vdd) + "\n"
    body += threshold("raw", -RAW_SPAN, RAW_SPAN, RAW_STEPS, vdd)
    body += trim_search("code", vdd)
    body += set_code(vdd) + "\n"
    body += threshold("residual", -RESIDUAL_SPAN, RESIDUAL_SPAN, RESIDUAL_STEPS, vdd)
    text = testbench(header, netlists, "rx_slicer", vdd, mismatch_draw(seed, "rx_slicer")) + control(body)
    result = simulate(folder, f"seed{seed:02d}", text, ("raw", "code", "residual"))

    # a residual at the bracket edge means the code did not flip inside the range
    if at_bracket_edge(result["residual"], RESIDUAL_SPAN, RESIDUAL_STEPS):
        body = f"let code = {int(result['code'])}\n" + set_code(vdd) + "\n"
        body += threshold("residual", -WIDE_SPAN, WIDE_SPAN, WIDE_STEPS, vdd)
        text = testbench(header, netlists, "rx_slicer", vdd, mismatch_draw(seed, "rx_slicer")) + control(body)
        result["residual"] = simulate(folder, f"seed{seed:02d}_wide", text, ("residual",))["residual"]
    return result


def table_run(folder, header, netlists, vdd):
    """Threshold of the nominal cell at every non-negative code and at -63.

    Each bisection starts from the previous code's threshold, because the
    shift grows by a few millivolts a step.
    """
    body = "let code = 0\n" + set_code(vdd) + "\n"
    body += threshold("t0", -0.008, 0.008, 7, vdd)
    body += "let previous = result / 1000\n"
    for code in range(1, CODES + 1):
        body += f"let code = {code}\n" + set_code(vdd) + "\n"
        body += "let below = previous - 0.001\nlet above = previous + 0.007\n"
        body += threshold(f"t{code}", "below", "above", 5, vdd)
        body += "let previous = result / 1000\n"
    body += f"let code = -{CODES}\n" + set_code(vdd) + "\n"
    body += "let below = -previous - 0.004\nlet above = -previous + 0.004\n"
    body += threshold("tneg", "below", "above", 6, vdd)
    text = testbench(header, netlists, "rx_slicer", vdd, {}) + control(body)
    tags = [f"t{code}" for code in range(CODES + 1)]
    result = simulate(folder, "table", text, tags + ["tneg"])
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


def case_run(folder, header, netlists, vdd):
    codes = {}
    for cell in ("rx_slicer", "mon_slicer"):
        text = testbench(header, netlists, cell, vdd, {}) + control(trim_search("code", vdd))
        codes[cell] = int(simulate(folder, f"case_{cell}", text, ("code",))["code"])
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
    step_mv = 2 * span * 1e3 / 2**steps
    return abs(result_mv) > span * 1e3 - 2 * step_mv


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
    settings = CASE_CORNER
    header = folder / "header.sp"
    header.write_text(
        ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n"
        f".temp {settings['temp']}\n"
        f".param vdd={settings['vdd']} rscale={settings['rscale']} "
        f"cscale={settings['cscale']} cwire={settings['cwire']}\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    root = Path(__file__).resolve().parents[1]
    return header, [root / "circuits/rx_slicer.sp", root / "circuits/mon_slicer.sp"], settings


def write_case():
    folder = workdir("slicer/case").resolve()
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = signoff_files()
        settings = corner()
        netlists = [netlist]
        if "mon_slicer" not in netlist.read_text():
            netlists.append(Path(__file__).resolve().parents[1] / "circuits/mon_slicer.sp")
    else:
        header, netlists, settings = case_files(folder)
    if settings["corner"] != CASE_CORNER["corner"]:
        raise SimulationError(f"the trim case is written at {CASE_CORNER['corner']} only")
    codes = case_run(folder, header, netlists, settings["vdd"])
    CASE_FILE.parent.mkdir(parents=True, exist_ok=True)
    CASE_FILE.write_text(
        "# written by benches/slicer.py --write-case at tt_0p70v_25c with nominal devices\n"
        "# trim search with both inputs at 0.35 V, signed code (trim6 set for positive codes)\n"
        f"rx_slicer  {codes['rx_slicer']}\n"
        f"mon_slicer {codes['mon_slicer']}\n")
    print(f"rx_slicer_code = {codes['rx_slicer']}")
    print(f"mon_slicer_code = {codes['mon_slicer']}")


def bench():
    header, netlist = signoff_files()
    settings = corner()
    folder = workdir("slicer").resolve()
    vdd = settings["vdd"]

    raw, residual, codes = [], [], []
    for seed in SEEDS:
        result = seed_run(folder, header, [netlist], vdd, seed)
        raw.append(result["raw"])
        residual.append(result["residual"])
        codes.append(int(result["code"]))
    raw = np.array(raw)
    residual = np.array(residual)

    positive, negative_end = table_run(folder, header, [netlist], vdd)
    delay = timing_run(folder, header, [netlist], vdd)
    table, trim = trim_table(positive, negative_end)
    offset = offset_figures(raw, residual)

    with open(folder / "trim_table.csv", "w") as handle:
        handle.write("code,offset_shift_mv\n")
        for code, value in zip(range(-CODES, CODES + 1), table):
            handle.write(f"{code},{value:.3f}\n")
    with open(folder / "seeds.csv", "w") as handle:
        handle.write("seed,raw_mv,code,residual_mv\n")
        for seed, a, c, b in zip(SEEDS, raw, codes, residual):
            handle.write(f"{seed},{a:.3f},{c},{b:.3f}\n")

    print(f"offset_raw_mv = {offset['offset_raw_mv']:.3f}")
    print(f"offset_trimmed_mv = {offset['offset_trimmed_mv']:.3f}")
    print(f"raw_sigma_mv = {offset['raw_sigma_mv']:.3f}")
    print(f"trim_range_mv = {trim['trim_range_mv']:.3f}")
    print(f"trim_range_neg_mv = {trim['trim_range_neg_mv']:.3f}")
    print(f"trim_step_mv = {trim['trim_step_mv']:.3f}")
    print(f"trim_reversals = {trim['trim_reversals']}")
    print(f"clk_to_q_ps = {delay:.1f}")

def main():
    parser = argparse.ArgumentParser(description="rx_slicer offset and trim bench")
    parser.add_argument("--write-case", action="store_true",
                        help="write the nominal trim codes of both slicers at tt")
    arguments = parser.parse_args()
    try:
        write_case() if arguments.write_case else bench()
    except (SimulationError, ValueError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
