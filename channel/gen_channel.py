#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_channel.py  coupled package microstrip ladder generator
# ---------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import spsolve

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Line targets
# ---------------------------------------------------------------------------
LENGTH_MM           = 20.0
DELAY_PS_MM         = 5.3                 # microstrip on build-up, eps_eff 2.5
IMPEDANCE           = 50.0
IMPEDANCE_BAND      = (0.1e9, 16e9)
RDC_OHM_MM          = 0.15                # 15 x 8 um copper
TAN_DELTA           = 0.01
K_MUTUAL            = 0.10
CM_FRACTION         = 0.05
TARGET_DB           = -5.0
TARGET_HZ           = 8.0e9
PORT_OHM            = 50.0
SECTIONS            = 40
MIN_SECTIONS        = 40

# A skin-effect fit down to 0.3 GHz leaves the branches about 600 pH/mm at DC,
# which lifts sqrt(L/C) to 66 ohm at 0.1 GHz. Their DC inductance is held to
# SKIN_L_DC instead, at the cost of some loss below 2 GHz. Note that every
# 20 pH/mm less opens the eye of the linear pulse by about 4 %.
SKIN_BAND           = (1e9, 40e9)
SKIN_BRANCHES       = 2
SKIN_L_DC           = 190e-12             # H/mm
SKIN_PASSES         = 4
DIELECTRIC_BAND     = (0.3e9, 40e9)
DIELECTRIC_BRANCHES = 2

LINES               = ("a", "v", "b")
NEIGHBOURS          = (("a", "v"), ("v", "b"))
PORTS               = ("a_in", "a_out", "v_in", "v_out", "b_in", "b_out", "vdd", "vss")


# ---------------------------------------------------------------------------
# Loss branch shapes
# ---------------------------------------------------------------------------
def fit_branches(band, count, kind, inductance=None):
    """Corner frequencies and weights of `count` first-order branches.

    kind "skin": sum w (jf/fc) / (1 + jf/fc) fits (1 + j) sqrt(f / 1 GHz).
    kind "dielectric": sum w (jf/fc) / (1 + jf/fc), real part, fits f / 1 GHz.
    inductance: upper bound of sum w / (2 pi fc), the branches' inductance at DC.
    """
    freq = np.logspace(math.log10(band[0]), math.log10(band[1]), 240)
    if kind == "skin":
        target = np.sqrt(freq / 1e9) * (1 + 1j)
    elif kind == "dielectric":
        target = freq / 1e9 + 0j
    else:
        raise ValueError(f"unknown branch kind {kind!r}")

    def response(params):
        corner, weight = 10 ** params[:count], 10 ** params[count:]
        ratio = 1j * freq[:, None] / corner
        return (ratio / (1 + ratio)) @ weight

    def residual(params):
        error = (response(params) - target) / np.abs(target)
        if kind == "dielectric":
            return error.real
        excess = []
        if inductance is not None:
            corner, weight = 10 ** params[:count], 10 ** params[count:]
            excess = [100 * max(0.0, np.sum(weight / (2 * math.pi * corner)) / inductance - 1)]
        return np.concatenate([error.real, error.imag, excess])

    start = np.logspace(math.log10(2 * band[0]), math.log10(1.5 * band[1]), count)
    guess = np.concatenate([np.log10(start), np.log10(start / 1e9) / (2 if kind == "skin" else 1)])
    solution = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    order = np.argsort(solution.x[:count])
    return 10 ** solution.x[:count][order], 10 ** solution.x[count:][order]


def branch_response(freq, corners, weights):
    ratio = 1j * np.asarray(freq, dtype=float)[..., None] / corners
    return (ratio / (1 + ratio)) @ weights


# ---------------------------------------------------------------------------
# Per-millimetre line
# ---------------------------------------------------------------------------
class Line:
    """RLGC per millimetre for a given skin coefficient (ohm/mm at 1 GHz)."""

    def __init__(self, skin_ohm, skin_shape, dielectric_shape):
        self.skin_ohm = skin_ohm
        self.skin_shape = skin_shape
        self.dielectric_shape = dielectric_shape
        delay = DELAY_PS_MM * 1e-12

        # The skin branches add inductance and the dielectric branches add
        # capacitance, both falling with frequency. l_ext and c_self hold the
        # delay at 8 GHz and swing sqrt(L/C) evenly about 50 ohm over the band.
        freq = np.logspace(math.log10(IMPEDANCE_BAND[0]), math.log10(IMPEDANCE_BAND[1]), 81)
        internal = self.internal_inductance(freq)
        internal_target = self.internal_inductance(TARGET_HZ)
        growth = self.capacitance_growth(freq)
        growth_target = self.capacitance_growth(TARGET_HZ)

        def spread(l_ext):
            c_self = delay ** 2 / ((l_ext + internal_target) * growth_target)
            impedance = np.sqrt((l_ext + internal) / (c_self * growth))
            return math.sqrt(impedance.max() * impedance.min()) - IMPEDANCE

        self.l_ext = brentq(spread, 1e-15, 2e-9, xtol=1e-18)
        self.c_self = delay ** 2 / ((self.l_ext + internal_target) * growth_target)

    def internal_inductance(self, freq):
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        return self.skin_ohm * branch_response(freq, *self.skin_shape).imag / omega

    def capacitance_growth(self, freq):
        freq = np.asarray(freq, dtype=float)
        return 1 + TAN_DELTA * 1e9 * branch_response(freq, *self.dielectric_shape).imag / freq

    def series(self, freq):
        omega = 2 * math.pi * freq
        return RDC_OHM_MM + 1j * omega * self.l_ext + self.skin_ohm * branch_response(freq, *self.skin_shape)

    def shunt(self, freq):
        omega = 2 * math.pi * freq
        scale = TAN_DELTA * 2 * math.pi * 1e9 * self.c_self
        return 1j * omega * self.c_self + scale * branch_response(freq, *self.dielectric_shape)

    def impedance(self, freq):
        return np.sqrt(self.series(freq) / self.shunt(freq))

    def delay(self, freq):
        gamma = np.sqrt(self.series(freq) * self.shunt(freq))
        return gamma.imag / (2 * math.pi * freq) * LENGTH_MM


# ---------------------------------------------------------------------------
# Ladder netlist
# ---------------------------------------------------------------------------
def node(line, index, sections):
    if index == 0:
        return f"{line}_in"
    if index == sections:
        return f"{line}_out"
    return f"{line}{index}"


def build_ladder(line, sections):
    """Element list (kind, name, plus, minus, value) and K list."""
    step = LENGTH_MM / sections
    skin_corners, skin_weights = line.skin_shape
    dielectric_corners, dielectric_weights = line.dielectric_shape
    elements, couplings = [], []

    # series arms
    for name in LINES:
        for index in range(1, sections + 1):
            left, right = node(name, index - 1, sections), node(name, index, sections)
            tag = f"{name}{index}"
            elements.append(("R", f"R{tag}", left, f"{tag}r", RDC_OHM_MM * step))
            elements.append(("L", f"L{tag}", f"{tag}r", f"{tag}s0", line.l_ext * step))
            for branch, (corner, weight) in enumerate(zip(skin_corners, skin_weights)):
                head = f"{tag}s{branch}"
                tail = right if branch == len(skin_corners) - 1 else f"{tag}s{branch + 1}"
                resistance = line.skin_ohm * weight * step
                elements.append(("R", f"R{tag}s{branch}", head, tail, resistance))
                elements.append(("L", f"L{tag}s{branch}", head, tail, resistance / (2 * math.pi * corner)))

    # shunt arms, halved at both ends
    neighbours = {name: sum(name in pair for pair in NEIGHBOURS) for name in LINES}
    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0
        c_self = line.c_self * step * share
        for name in LINES:
            here, tag = node(name, index, sections), f"{name}{index}"
            elements.append(("C", f"C{tag}", here, "vss", c_self * (1 - CM_FRACTION * neighbours[name])))
            scale = TAN_DELTA * 2 * math.pi * 1e9 * c_self
            for branch, (corner, weight) in enumerate(zip(dielectric_corners, dielectric_weights)):
                conductance = scale * weight
                elements.append(("R", f"R{tag}d{branch}", here, f"{tag}d{branch}", 1 / conductance))
                elements.append(("C", f"C{tag}d{branch}", f"{tag}d{branch}", "vss",
                                 conductance / (2 * math.pi * corner)))
        for first, second in NEIGHBOURS:
            elements.append(("C", f"C{first}{second}{index}", node(first, index, sections),
                             node(second, index, sections), c_self * CM_FRACTION))

    # mutual inductance between matching sections
    for index in range(1, sections + 1):
        for first, second in NEIGHBOURS:
            couplings.append((f"K{first}{second}{index}", f"L{first}{index}", f"L{second}{index}", K_MUTUAL))
    return elements, couplings


def spice_value(value):
    for exponent, suffix in ((-15, "f"), (-12, "p"), (-9, "n"), (-6, "u"), (-3, "m"), (0, ""), (3, "k")):
        if abs(value) < 10 ** (exponent + 3):
            return f"{value / 10 ** exponent:.5g}{suffix}"
    return f"{value / 1e6:.5g}meg"


def write_netlist(path, line, sections, elements, couplings):
    skin_corners, skin_weights = line.skin_shape
    dielectric_corners, dielectric_weights = line.dielectric_shape
    count = len(elements) + len(couplings)
    labels = {f"R{name}1": f"series arm {name}" for name in LINES}
    labels[f"C{LINES[0]}0"] = "shunt arms, halved at both ends"
    rule = "* " + "-" * 75
    text = [
        rule,
        "* pkg_channel.sp  three coupled 20 mm package microstrips",
        rule,
        "* Generated by channel/gen_channel.py. Do not edit, run the generator.",
        "*",
        f"* sections           {sections} per line, {LENGTH_MM / sections:g} mm each, {count} elements",
        f"* l_ext              {line.l_ext * 1e12:.2f} pH/mm",
        f"* c_self             {line.c_self * 1e15:.2f} fF/mm",
        f"* rdc                {RDC_OHM_MM:.3f} ohm/mm",
        f"* skin               {line.skin_ohm:.4f} ohm/mm at 1 GHz, "
        f"{line.internal_inductance(1e3) * 1e12:.1f} pH/mm at DC",
        f"* tan_delta          {TAN_DELTA:.3f}",
        f"* k, cm/c_self       {K_MUTUAL:.2f}, {CM_FRACTION:.2f} to each neighbour",
        "* skin corners       " + "  ".join(f"{corner / 1e9:.4g}" for corner in skin_corners) + " GHz",
        "* skin weights       " + "  ".join(f"{weight:.4g}" for weight in skin_weights),
        "* dielectric corners " + "  ".join(f"{corner / 1e9:.4g}" for corner in dielectric_corners) + " GHz",
        "* dielectric weights " + "  ".join(f"{weight:.4g}" for weight in dielectric_weights),
        "",
        f".subckt pkg_channel {' '.join(PORTS)}",
        "* vdd is not connected, vss is the return of all three lines",
    ]
    for kind, name, plus, minus, value in elements:
        if name in labels:
            text += ["", f"* {labels[name]}"]
        text.append(f"{name:<12} {plus:<10} {minus:<10} {spice_value(value)}")
    text += ["", "* mutual inductance"]
    for name, first, second, value in couplings:
        text.append(f"{name:<12} {first:<10} {second:<10} {value:g}")
    text += [".ends pkg_channel", ""]
    pathlib.Path(path).write_text("\n".join(text))


# ---------------------------------------------------------------------------
# Nodal AC solution
# ---------------------------------------------------------------------------
def solve_ports(elements, couplings, freq, driven):
    """Port voltages with every port behind PORT_OHM and 1 V open-circuit on `driven`."""
    names = {}
    for _, _, plus, minus, _ in elements:
        for net in (plus, minus):
            if net != "vss" and net not in names:
                names[net] = len(names)
    inductors = {}
    for kind, name, *_ in elements:
        if kind == "L":
            inductors[name] = len(inductors)
    size = len(names) + len(inductors)
    omega = 2 * math.pi * freq
    rows, cols, vals = [], [], []

    def stamp(row, col, value):
        rows.append(row)
        cols.append(col)
        vals.append(value)

    def admittance(plus, minus, value):
        first, second = names.get(plus), names.get(minus)
        if first is not None:
            stamp(first, first, value)
        if second is not None:
            stamp(second, second, value)
        if first is not None and second is not None:
            stamp(first, second, -value)
            stamp(second, first, -value)

    inductance = {}
    for kind, name, plus, minus, value in elements:
        if kind == "R":
            admittance(plus, minus, 1 / value)
        elif kind == "C":
            admittance(plus, minus, 1j * omega * value)
        else:
            branch = len(names) + inductors[name]
            inductance[name] = value
            for net, sign in ((plus, 1), (minus, -1)):
                if net in names:
                    stamp(names[net], branch, sign)
                    stamp(branch, names[net], sign)
            stamp(branch, branch, -1j * omega * value)
    for _, first, second, k in couplings:
        mutual = -1j * omega * k * math.sqrt(inductance[first] * inductance[second])
        one, two = len(names) + inductors[first], len(names) + inductors[second]
        stamp(one, two, mutual)
        stamp(two, one, mutual)

    for port in PORTS[:6]:
        admittance(port, "vss", 1 / PORT_OHM)
    matrix = csc_matrix((vals, (rows, cols)), shape=(size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)
    source[names[driven]] = 1 / PORT_OHM
    solution = spsolve(matrix, source)
    return {port: solution[names[port]] for port in PORTS[:6]}


def victim_s21(elements, couplings, freq):
    return 2 * solve_ports(elements, couplings, freq, "v_in")["v_out"]


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def fit_channel(sections):
    dielectric_shape = fit_branches(DIELECTRIC_BAND, DIELECTRIC_BRANCHES, "dielectric")

    # The branch shape is normalised to the skin coefficient, so its bound on
    # the DC inductance follows the coefficient that the loss target sets.
    skin_ohm = 1.0
    for _ in range(SKIN_PASSES):
        skin_shape = fit_branches(SKIN_BAND, SKIN_BRANCHES, "skin", SKIN_L_DC / skin_ohm)

        def loss_error(skin_ohm):
            line = Line(skin_ohm, skin_shape, dielectric_shape)
            elements, couplings = build_ladder(line, sections)
            s21 = victim_s21(elements, couplings, TARGET_HZ)
            return 20 * math.log10(abs(s21)) - TARGET_DB

        skin_ohm = brentq(loss_error, 0.3, 3.0, xtol=1e-6)

    line = Line(skin_ohm, skin_shape, dielectric_shape)
    return line, *build_ladder(line, sections)


def summary(line, elements, couplings, sections):
    s21 = victim_s21(elements, couplings, TARGET_HZ)
    below = victim_s21(elements, couplings, TARGET_HZ - 0.1e9)
    above = victim_s21(elements, couplings, TARGET_HZ + 0.1e9)
    group = -(np.angle(above / below)) / (2 * math.pi * 0.2e9)
    phase = -np.unwrap([0.0] + [np.angle(victim_s21(elements, couplings, f))
                                for f in np.arange(0.25e9, TARGET_HZ + 1e6, 0.25e9)])[-1]
    band = np.logspace(math.log10(IMPEDANCE_BAND[0]), math.log10(IMPEDANCE_BAND[1]), 81)
    omega = 2 * math.pi * band
    reactive = np.sqrt((line.series(band).imag / omega) / (line.shunt(band).imag / omega))
    lines = [
        f"sections               {sections}",
        f"elements               {len(elements) + len(couplings)}",
        f"skin_ohm_mm_1ghz       {line.skin_ohm:.4f}",
        f"skin_l_dc_ph_mm        {line.internal_inductance(1e3) * 1e12:.1f}",
        f"rdc_ohm_mm             {RDC_OHM_MM:.3f}",
        f"tan_delta              {TAN_DELTA:.3f}",
        f"l_ext_ph_mm            {line.l_ext * 1e12:.2f}",
        f"c_self_ff_mm           {line.c_self * 1e15:.2f}",
        f"s21_db_8ghz            {20 * math.log10(abs(s21)):.3f}",
    ]
    for freq in (1e9, 2e9, 4e9, 16e9):
        label = f"s21_db_{freq / 1e9:g}ghz"
        lines.append(f"{label:<22} {20 * math.log10(abs(victim_s21(elements, couplings, freq))):.3f}")
    lines += [
        f"phase_delay_ps_8ghz    {phase / (2 * math.pi * TARGET_HZ) * 1e12:.1f}",
        f"group_delay_ps_8ghz    {group * 1e12:.1f}",
        f"line_delay_ps_mm_8ghz  {line.delay(TARGET_HZ) / LENGTH_MM * 1e12:.3f}",
        f"sqrt_l_c_ohm           {reactive.min():.1f} to {reactive.max():.1f} "
        f"over {IMPEDANCE_BAND[0] / 1e9:g} to {IMPEDANCE_BAND[1] / 1e9:g} GHz",
    ]
    for freq in (0.1e9, 0.3e9, 1e9, 8e9, 16e9):
        zc = line.impedance(freq)
        label = f"z0_ohm_{freq / 1e9:g}ghz"
        lines.append(f"{label:<22} {abs(zc):.1f} at {math.degrees(np.angle(zc)):.1f} deg")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plot from ngspice
# ---------------------------------------------------------------------------
def run_ngspice_ac(netlist, start, stop, points):
    """Six port voltages for each driven line, from one ngspice .ac run."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")
    deck = ["* pkg_channel crosstalk", f".include {pathlib.Path(netlist).resolve()}"]
    for driven in LINES:
        for port in PORTS[:6]:
            net = f"{driven}{port}"
            if port == f"{driven}_in":
                deck.append(f"V{net} {net}_s 0 dc 0 ac 1")
                deck.append(f"R{net} {net}_s {net} {PORT_OHM:g}")
            else:
                deck.append(f"R{net} {net} 0 {PORT_OHM:g}")
        deck.append(f"X{driven} " + " ".join(f"{driven}{port}" for port in PORTS[:6]) + " vdd 0 pkg_channel")
    vectors = " ".join(f"v({driven}{port})" for driven in LINES for port in PORTS[:6])
    deck += [
        "Vdd vdd 0 0.7",
        f".ac lin {points} {start:g} {stop:g}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata ports.txt {vectors}",
        ".endc",
        ".end",
    ]
    with tempfile.TemporaryDirectory() as work:
        pathlib.Path(work, ".spiceinit").write_text("set num_threads=1\n")
        pathlib.Path(work, "ports.sp").write_text("\n".join(deck) + "\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=work)
        result = subprocess.run([ngspice, "-b", "ports.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower() or not pathlib.Path(work, "ports.txt").exists():
            raise RuntimeError("ngspice .ac failed:\n" + log[-2000:])
        data = np.loadtxt(pathlib.Path(work, "ports.txt"))
    freq = data[:, 0]
    values = data[:, 1::2] + 1j * data[:, 2::2]
    ports = {}
    for column, (driven, port) in enumerate((d, p) for d in LINES for p in PORTS[:6]):
        ports[driven, port] = 2 * values[:, column]
    return freq, ports


def plot(netlist, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, ports = run_ngspice_ac(netlist, 0.0, 20e9, 401)
    decibel = lambda value: 20 * np.log10(np.maximum(np.abs(value), 1e-12))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freq / 1e9, decibel(ports["v", "v_out"]), color="black", label="victim S21")
    for driven, style in (("a", "-"), ("b", "--")):
        axis.plot(freq / 1e9, decibel(ports[driven, "v_in"]), style, color="tab:blue",
                  label=f"NEXT from {driven}")
        axis.plot(freq / 1e9, decibel(ports[driven, "v_out"]), style, color="tab:red",
                  label=f"FEXT from {driven}")
    axis.axvline(TARGET_HZ / 1e9, color="grey", linewidth=0.6)
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title("pkg_channel, 20 mm, 50 ohm ports", fontsize=10)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def sections_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}")
    if value < MIN_SECTIONS:
        raise argparse.ArgumentTypeError(f"at least {MIN_SECTIONS} sections are needed, got {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pkg_channel ladder or plot its loss.")
    parser.add_argument("--output", default=str(ROOT / "circuits" / "pkg_channel.sp"),
                        help="netlist to write (default circuits/pkg_channel.sp)")
    parser.add_argument("--sections", type=sections_argument, default=SECTIONS)
    parser.add_argument("--report", action="store_true", help="print the fitted parameters")
    parser.add_argument("--plot", metavar="PNG",
                        help="plot S21 and crosstalk of the netlist at --output instead of writing it")
    args = parser.parse_args(argv)

    if args.plot:
        if not pathlib.Path(args.output).is_file():
            parser.error(f"no netlist at {args.output}")
        plot(args.output, args.plot)
        return 0

    line, elements, couplings = fit_channel(args.sections)
    write_netlist(args.output, line, args.sections, elements, couplings)
    if args.report:
        print(summary(line, elements, couplings, args.sections))
    return 0


if __name__ == "__main__":
    sys.exit(main())
