# ---------------------------------------------------------------------------
# deser.py  1:4 and 4:8 retiming over the deskew range
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from laceye.measure import MeasureError, crossings, sample_bits  # noqa: E402
from laceye.prbs import prbs7  # noqa: E402
from laceye.pwl import bits_to_points, clock_points, points_to_source  # noqa: E402
from laceye.spice import cpu_seconds  # noqa: E402
from laceye.waves import WaveformError, read_wrdata  # noqa: E402

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
PERIOD       = 250e-12
PHASE_STEP   = 31.25e-12
EDGE         = 15e-12
START        = 100e-12
SLICER_DELAY = 40e-12
CKW_DELAY    = 20e-12
SOURCE_OHMS  = 100
GROUPS       = 20
SETTLE       = 1.2e-9
DELAYS_PS    = list(range(40, 161, 10))
OUTPUT_LOAD  = "1f"
TIME_STEP    = "1p"
MAX_STEP     = "4p"
STOP         = START + (GROUPS + 2) * PERIOD


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"deser: {name} is not set")
    return value


def phase_rise(index, delay=0.0):
    return START + index * PHASE_STEP + delay


def instance(tag, delay, bits, vdd):
    lines = [f"* deskew {delay * 1e12:.0f} ps"]
    for k in range(4):
        points = clock_points(PERIOD, 0.0, vdd, EDGE, phase_rise(2 * k, delay), STOP)
        lines.append(points_to_source(f"dk{k}_{tag}", f"dk{k}_{tag}", "0", points, SOURCE_OHMS,
                                      breakpoints=False))
        slice_bits = bits[k::4][:GROUPS]
        points = bits_to_points(slice_bits, PERIOD, 0.0, vdd, EDGE,
                                phase_rise(2 * k, delay) + SLICER_DELAY)
        lines.append(points_to_source(f"q{k}_{tag}", f"q{k}_{tag}", "0", points, SOURCE_OHMS,
                                      breakpoints=False))
    q = " ".join(f"q{k}_{tag}" for k in range(4))
    dk = " ".join(f"dk{k}_{tag}" for k in range(4))
    w = " ".join(f"w{k}_{tag}" for k in range(4))
    d = " ".join(f"d{k}_{tag}" for k in range(8))
    lines.append(f"Xa{tag} {q} {dk} {w} vdd vss rx_deser1to4")
    lines.append(f"Xb{tag} {w} ph0 ckw_rx {d} vdd vss rx_deser4to8")
    for k in range(8):
        lines.append(f"Cl{k}_{tag} d{k}_{tag} vss {{{OUTPUT_LOAD}*cscale}}")
    return lines


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def probes(tag):
    names = [f"q{k}_{tag}" for k in range(4)] + [f"w{k}_{tag}" for k in range(4)]
    names += [f"d{k}_{tag}" for k in range(8)]
    names += [f"xa{tag}.{net}" for net in ("ck0", "ck2", "ck3", "early0", "early1", "early2")]
    names += [f"xb{tag}.{net}" for net in ("cka", "ckb")]
    return names


def build_deck(workdir, header, netlist, vdd, bits, index, delay):
    lines = [f"deser bench: deskew {delay:.0f} ps", f".include {header}", f".include {netlist}", "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines.append(points_to_source("ph0", "ph0", "0",
                                  clock_points(PERIOD, 0.0, vdd, EDGE, phase_rise(0), STOP), SOURCE_OHMS,
                                  breakpoints=False))
    lines.append(points_to_source("ckw", "ckw_rx", "0",
                                  clock_points(2 * PERIOD, 0.0, vdd, EDGE, phase_rise(0) + CKW_DELAY, STOP),
                                  SOURCE_OHMS, breakpoints=False))
    lines += instance(str(index), delay * 1e-12, bits, vdd)
    vectors = " ".join(f"v({name})" for name in ["ph0", "ckw_rx"] + probes(str(index)))
    # The TSPC flops leave nodes with no DC path, and at the cold fast corner the
    # operating point is singular, so the run starts from zero node voltages.
    lines += ["", f".save {vectors}", f".tran {TIME_STEP} {STOP:.4e} 0 {MAX_STEP} uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", "run",
              f"wrdata {workdir}/deser_{index}.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(workdir, deck_text, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    for sign in ("error", "aborted", "timestep too small", "singular matrix"):
        if sign in text:
            sys.exit(f"deser: ngspice reported '{sign}', see {log}")
    if result.returncode != 0:
        sys.exit(f"deser: ngspice exited with {result.returncode}, see {log}")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def transitions(time, wave, level):
    """Rising and falling crossings of level, in time order."""
    return np.sort(np.concatenate([crossings(time, wave, level, "rise"),
                                   crossings(time, wave, level, "fall")]))


def margins(clock_edges, data_edges):
    """Worst time from a data edge to each clock edge (setup) and back (hold)."""
    setup, hold = np.inf, np.inf
    data_edges = np.sort(data_edges)
    for edge in clock_edges:
        before = data_edges[data_edges < edge]
        after = data_edges[data_edges >= edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise MeasureError("no data edge on one side of the clock edges")
    return setup, hold


def load(path, tag):
    names = [f"v({name})" for name in ["ph0", "ckw_rx"] + probes(tag)]
    try:
        return read_wrdata(path, names)
    except (OSError, WaveformError) as error:
        sys.exit(f"deser: {error}")


def check_instance(time, waves, tag, vdd):
    half = vdd / 2

    def rises(name):
        found = crossings(time, waves[f"v({name})"], half, "rise")
        return found[found > SETTLE]

    groups = {
        "1to4": [(["q0", "q1"], f"xa{tag}.ck3"), (["q2"], f"xa{tag}.ck0"),
                 (["early0", "early1", "early2", "q3"], f"xa{tag}.ck2")],
        "4to8": [([f"w{k}" for k in range(4)], f"xb{tag}.cka"),
                 ([f"w{k}" for k in range(4)], f"xb{tag}.ckb")],
        "out": [([f"d{k}" for k in range(8)], "ckw_rx")],
    }
    figures = {}
    for group, pairs in groups.items():
        setup, hold = np.inf, np.inf
        for data, clock in pairs:
            names = [f"xa{tag}.{net}" if net.startswith("early") else f"{net}_{tag}" for net in data]
            data_edges = np.concatenate([transitions(time, waves[f"v({name})"], half) for name in names])
            s, h = margins(rises(clock), data_edges)
            setup, hold = min(setup, s), min(hold, h)
        figures[group] = (setup, hold)

    # words are read at the ckw_rx edge, before the outputs change
    outputs = [waves[f"v(d{k}_{tag})"] for k in range(8)]
    words = sample_bits(time, outputs, rises("ckw_rx"), 0.0, half).reshape(-1, 8)
    return figures, words


def alignment_errors(words, bits):
    """Errors of each instance at the one bit offset that fits all of them best."""
    count = words[0].shape[0]
    best = None
    for offset in range(0, bits.size - 8 * count + 1):
        expected = np.array([bits[offset + 8 * e: offset + 8 * e + 8] for e in range(count)])
        errors = [int(np.sum(w != expected)) for w in words]
        if best is None or sum(errors) < sum(best[1]):
            best = (offset, errors)
    if best is None:
        raise MeasureError(f"an instance holds {8 * count} bits, but only {bits.size} were sent")
    return best


def worst_margins(figures):
    """Least setup and hold of each group over every instance, and of all groups."""
    worst = {}
    for group in figures[0]:
        worst[f"setup_{group}_ps"] = min(found[group][0] for found in figures) * 1e12
        worst[f"hold_{group}_ps"] = min(found[group][1] for found in figures) * 1e12
    worst["min_setup_ps"] = min(value for name, value in worst.items() if name.startswith("setup_"))
    worst["min_hold_ps"] = min(value for name, value in worst.items() if name.startswith("hold_"))
    return worst


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def main():
    workdir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)

    bits = prbs7(4 * GROUPS, seed=1)
    for index, delay in enumerate(DELAYS_PS):
        simulate(workdir, build_deck(workdir, header, netlist, vdd, bits, index, delay), f"deser_{index}")

    figures, words = [], []
    try:
        for index in range(len(DELAYS_PS)):
            path = workdir / f"deser_{index}.txt"
            if not path.exists():
                sys.exit(f"deser: {path.name} missing, see deser_{index}.log")
            found, sampled = check_instance(*load(path, str(index)), str(index), vdd)
            figures.append(found)
            words.append(sampled)
        if min(w.shape[0] for w in words) < 8:
            sys.exit("deser: fewer than 8 words sampled")
        count = min(w.shape[0] for w in words)
        words = [w[:count] for w in words]
        offset, errors = alignment_errors(words, bits)
    except MeasureError as error:
        sys.exit(f"deser: {error}")

    for index, delay in enumerate(DELAYS_PS):
        parts = "  ".join(f"{group} {s * 1e12:6.1f}/{h * 1e12:6.1f}" for group, (s, h) in figures[index].items())
        print(f"deskew {delay:4d} ps  setup/hold ps  {parts}  errors {errors[index]}")
    for name, value in worst_margins(figures).items():
        print(f"{name} = {value:.1f}")
    print(f"bits_checked = {sum(w.size for w in words)}")
    print(f"bit_errors = {sum(errors)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
