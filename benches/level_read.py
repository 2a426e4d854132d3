# ---------------------------------------------------------------------------
# level_read.py  monitor level reads at the pad on transistors
# ---------------------------------------------------------------------------
import resource
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import slicer                                                  # noqa: E402
from laceye import dac                                         # noqa: E402
from laceye.spice import SimulationError, corner, signoff_files, simulate, workdir  # noqa: E402
from laceye.tx_stimulus import UI, transmitter_sources         # noqa: E402
from laceye.waves import WaveformError, read_wrdata            # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "circuits" / "levels"

FIRST_CK0    = 100e-12
LEAD         = [1, 0] * 2
PATTERNS     = {"ones": [1] * 16, "zeros": [0] * 16, "alt": [1, 0] * 8 + [1]}
NEIGHBOUR_OHMS = 50
TIME_STEP    = "2p"

# The monitor decides once: its clock rises at the read time and the
# StrongARM outputs are read 111 ps later, as in the trim decisions.
CLOCK_EDGE = 18.75e-12
READ_AFTER = 111e-12
STOP_AFTER = 113e-12

# Trim decisions on the idle pad, with the clock edge early in the run. The
# edge's ramp must start after time zero, because a clock breakpoint before
# zero leaves the pwl source with times out of order.
IDLE_EDGE = 15e-12


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def testbench(header, netlists, settings, bits, edge, enabled):
    """Transistor transmitter through the package to the receive pad, and the
    monitor on the pad through mon_inmux against the DAC."""
    vdd = settings["vdd"]
    includes = "\n".join(f".include {path}" for path in netlists)
    stop = edge + STOP_AFTER
    tx = transmitter_sources(bits, FIRST_CK0, max(stop, FIRST_CK0 + 1e-9), vdd,
                             process=settings["process"], supply="vtx")
    full = CLOCK_EDGE / 0.8
    clock = f"pwl(0 0 {edge - full / 2:.5e} 0 {edge + full / 2:.5e} {vdd:g})"
    gate = "l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07"
    load = "l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07"
    trims = "\n".join(f"Vt{k}  trim{k} 0 0" for k in range(7))
    codes = "\n".join(f"Vdac{k} dac{k} 0 0" for k in range(7))
    text = f"""monitor level read at the pad
.include {header}
{includes}
.include {LEVELS / 'lane_tx.sp'}
.option rshunt=1e10

* supplies: transmitter, receiver front end, monitor and DAC
Vtx   vtx  0 {{vdd}}
Vss   vss  0 0
Vfe   vfe  0 {{vdd}}
Vdd   vdd  0 {{vdd}}

{tx.text}
* transmitter, word clock from its own divider
Xdiv  ck0 rstb ckw vtx vss clk_div2
Voe   oe   0 {vdd if enabled else 0:g}
Xtx   d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 ckw oe pad_tx vtx vss lane_tx

* package with quiet neighbours
Vqa   qa   0 {{vdd/2}}
Vqb   qb   0 {{vdd/2}}
Rqa   qa   a_in {NEIGHBOUR_OHMS}
Rqb   qb   b_in {NEIGHBOUR_OHMS}
Xpa   a_in  vfe 0 pad_esd
Xpb   b_in  vfe 0 pad_esd
Xch   a_in a_out pad_tx pad b_in b_out vfe 0 pkg_channel
Xfa   a_out vfe 0 pad_esd
Xfb   b_out vfe 0 pad_esd
Xta   a_out vfe 0 rx_term
Xtb   b_out vfe 0 rx_term

* receive front end and the data slicer inputs on the amplifier
Xterm pad vfe 0 rx_term
Xesd  pad vfe 0 pad_esd
Xamp  pad amp vfe 0 rx_amp
Nsl0 0 amp 0 0 nmos_slvt {gate}
Nsl1 0 amp 0 0 nmos_slvt {gate}
Nsl2 0 amp 0 0 nmos_slvt {gate}
Nsl3 0 amp 0 0 nmos_slvt {gate}

* monitor on the pad against the DAC
Vsel  sel  0 {{vdd}}
Xmux  amp pad sel mon vfe 0 mon_inmux
Xdac  dac0 dac1 dac2 dac3 dac4 dac5 dac6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 level vdd 0 mon_dac
Vck   ckr  0 {clock}
Rck   ckr  clk 200
X1    mon level clk q qb vdd 0 mon_slicer
{codes}
{trims}
Nlqn  lq  q  0   0   nmos_lvt {load}
Nlqp  lq  q  vdd vdd pmos_lvt {load}
Nlbn  lb  qb 0   0   nmos_lvt {load}
Nlbp  lb  qb vdd vdd pmos_lvt {load}
"""
    return text, tx


def decide_at(vdd, edge):
    """One monitor decision with its clock edge at `edge`."""
    stop = f"{(edge + STOP_AFTER) * 1e12:.2f}p"
    read = f"{(edge + READ_AFTER) * 1e12:.2f}p"
    text = slicer.decide(vdd)
    text = text.replace(f"tran 1p {slicer.STOP}", f"tran {TIME_STEP} {stop} 0 {TIME_STEP}")
    return text.replace(f"at={slicer.READ}", f"at={read}")


def restart(vdd):
    """Control lines that reload the circuit and apply the monitor trim held in
    `code` and the DAC code held in `dcode`.

    Every decision starts with reset, because a second transient in one run
    began from a channel state that is not its operating point (pad_tx at
    -0.22 V at tt with the driver off), and the idle pad then fell about
    230 mV during the decision. reset also undoes every alter, so the codes
    are applied again after it.
    """
    return "reset\n" + slicer.set_code(vdd) + "\n" + dac.code_control(vdd, source="vdac")


def dac_search(tag, vdd, edge):
    """Lowest DAC code whose decision is 0 (the pad below the DAC), in seven
    decisions. 1 or 128 mean that the decision never flipped inside the codes."""
    return f"""let lo = 0
let hi = {dac.CODES}
while hi - lo > 1
  let dcode = floor((lo + hi) / 2)
{slicer.indent(restart(vdd))}
{slicer.indent(decide_at(vdd, edge))}
  if high > 0
    let lo = dcode
  else
    let hi = dcode
  end
end
let dcode = hi
echo "RESULT {tag} $&dcode"
if dcode > {dac.CODES - 1}
  let dcode = {dac.CODES - 1}
end
{dac.code_control(vdd, source="vdac")}
"""


def waveform_body(data_file):
    return f"""tran {TIME_STEP} {{stop}} 0 {TIME_STEP}
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(pad) v(mon)
"""


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def bench():
    header, netlist = signoff_files()
    settings = corner()
    vdd = settings["vdd"]
    folder = workdir("level_read").resolve()
    netlists = [netlist]

    # pad and monitor input on the 1010 sequence, for the bit timing
    bits = LEAD + PATTERNS["alt"]
    _, tx = testbench(header, netlists, settings, bits, 1e-9, True)
    stop = tx.pad_bit0_time + (len(bits) + 4) * UI
    text, _ = testbench(header, netlists, settings, bits, stop, True)
    text += slicer.control(waveform_body("wave.txt").replace("{stop}", f"{stop:.5e}"))
    simulate(folder, "wave", text)
    try:
        time, columns = read_wrdata(folder / "wave.txt", ["v(pad)", "v(mon)"])
    except (OSError, WaveformError) as error:
        raise SimulationError(f"wave: {error}") from None
    last = len(bits) - 1
    peak = dac.bit_peak(time, columns["v(mon)"], tx.pad_bit0_time + last * UI, UI, high=True)
    delay = peak - (tx.pad_bit0_time + last * UI)

    # trim on the idle pad at code 64, then the idle pad's code
    body = f"let dcode = {dac.ZERO_CODE}\n" + dac.code_control(vdd, source="vdac") + "\n"
    body += slicer.code_search("trim", vdd, restart(vdd)).replace("tran 1p", f"tran {TIME_STEP}")
    text, _ = testbench(header, netlists, settings, bits, IDLE_EDGE, False)
    log = simulate(folder, "trim", text + slicer.control(body))
    trim = int(slicer.read_results(log, ("trim",))["trim"])
    prefix = f"let code = {trim}\n" + slicer.set_code(vdd) + "\n"
    log = simulate(folder, "idle", text + slicer.control(prefix + dac_search("idle", vdd, IDLE_EDGE)))
    idle = int(slicer.read_results(log, ("idle",))["idle"])

    # each read at the last bit of its pattern, at the monitor's own peak
    reads = {}
    for name, pattern in PATTERNS.items():
        bits = LEAD + pattern
        edge = tx.pad_bit0_time + (len(bits) - 1) * UI + delay
        text, _ = testbench(header, netlists, settings, bits, edge, True)
        log = simulate(folder, name, text + slicer.control(prefix + dac_search(name, vdd, edge)))
        reads[name] = int(slicer.read_results(log, (name,))[name])

    figures = dac.level_codes(idle, reads)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "idle_code":     idle,
        "ones_codes":    figures["ones"],
        "zeros_codes":   figures["zeros"],
        "alt_codes":     figures["alt"],
        "mon_trim_code": trim,
        "read_delay_ps": delay * 1e12,
        "bench_cpu_s":   usage.ru_utime + usage.ru_stime,
    }
    for name, value in report.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def main():
    try:
        bench()
    except (SimulationError, ValueError) as error:
        print(f"level_read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
