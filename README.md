# laceye

laceye is a die-to-die PHY slice in the style of UCIe for chiplets on a standard
organic package. It carries 16 single-ended NRZ lanes at 16 Gb/s with a forwarded
4 GHz quarter-rate clock over 20 mm of package, on ASAP7 at 0.7 V ±5% from -40 to
125 °C. A fifth, monitor slicer in every lane, with a 7-bit resistor-string DAC, its
own input mux and a copy of the deskew delay, trims every slicer and scans the eye,
so the lane trains itself. It is a pre-layout design on predictive models: the
circuits are hand-written SPICE for ngspice, the logic is SystemVerilog, and the
model of 16 lanes is Python.

## 1 Block diagram

One data lane and the clock lane are shown below. Every block is one leaf
subcircuit in circuits/; the levels that join them are in circuits/levels/.

```
 bench 8b@2GHz   ck0/90/180/270 (4 GHz, bench)        ckw = ck0/2 (clk_div2, one for all lanes)
      |                 |
 tx_ser8to4 -> tx_ser4to1 -> tx_load -> tx_driver -> pad_esd ~~ pkg_channel ~~ pad_esd
                                                      (PRBS neighbours on both sides)   |
                                                                   rx_term -+- rx_amp -+-> rx_slicer x4 -> rx_deser1to4 -> rx_deser4to8 -> 8b@2GHz
                                                                  rx_refgen (ref) -----+        ^ dk0..dk3 (deskew x4)        ^ ckw_rx = ph0/2 (clk_div2)
                                                    amp or pad -> mon_inmux -> mon_slicer (against mon_dac) -> rx_monret
                                                                                  ^ mon_phsel -> deskew copy
 clock lane: ck0 -> tx_driver ~~ pkg_channel ~~ rx_term -> rx_amp -> clk_rxbuf
             -> DLL (4 x dll_stage, dll_pd, dll_cp) -> ph0..ph7, vctrl -> clk_dist -> every lane
```

## 2 Results

The table gives every row of the specification with its figure. Figures marked
schematic are transistor-level ngspice runs on the ASAP7 predictive models with
no layout; figures marked model come from the bit-by-bit model of 16 lanes,
whose parameters come from block runs at the same corner. All come from
`signoff run signoff/lane.toml` on this tree (the clean-clone run of section
4). The lane run sends words launched by a register of eight kit flops on
ckw at the clock input, as the logic launches them, and compares 127 PRBS7
bits after 24 settling bits with both neighbours switching, on the codes
that the RTL trained on the model at the same corner. A short run proves no low
error rate. Rows not met are marked unmet, and signoff/pending gives each
reason.

| Row | Limit | tt | ss | ff | Kind | Status |
|---|---|---|---|---|---|---|
| prbs_errors_tt, prbs_bits_tt (lane) | 0 errors in ≥ 127 bits at tt | 0 of 127 | | | schematic | met |
| prbs_errors, prbs_bits (lane) | 0 errors in ≥ 127 bits, every corner | 0 of 127 | 0 of 127 | 0 of 127 | schematic | met at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c; the lane was not run at the crossings of datasheet section 7 (signoff/pending, lane_crossings) |
| eye_height (slicer input, TX phases from ideal sources with 15 ps edges through 150 ohm) | ≥ 60 mV at ss | 390.7 | 188.8 | 510.8 | schematic | met |
| eye_width (slicer input, TX phases from ideal sources with 15 ps edges through 150 ohm) | ≥ 0.40 UI at ss | 0.747 | 0.586 | 0.789 | schematic | met |
| energy (DLL, clock lane and both distributions over 16) | ≤ 1.2 pJ/bit at tt | 0.451 | 0.366 | 0.577 | schematic | met |
| slicer_offset_trimmed (30 seeds) | ≤ 12 mV | 1.475 | 1.572 | 1.572 | schematic | met |
| slicer_offset_raw (30 seeds) | printed | 84.6 | 57.7 | 127.6 | schematic | stretch |
| deskew_step | ≤ 4 ps at ss | | 2.15 | 2.74 (not held) | schematic | met |
| deskew_range | ≥ 70 ps at ff | | 89.1 | 91.9 | schematic | met |
| deskew_monotonic, deskew_step_min | 0 reversals and smallest step ≥ 0 ps at ss and ff | | 1, -0.71 | 1, -2.54 | schematic | unmet: the binary and unary weights load different stages, so the step at code 32 turns negative at the clock lane's lock |
| dac_span_below, dac_span_above | ≥ 180 mV each way | 201.1, 199.3 | 191.0, 185.1 | 209.9, 210.8 | schematic | met |
| dac_step, dac_monotonic | ≤ 4 mV, 0 reversals | 3.19, 0 | 3.00, 0 | 3.39, 0 | schematic | met |
| model_eye_agreement | ≤ 20 % | 2.1 | 35.5 | 17.7 | model against schematic | unmet at ss: the transmitter is not linear at ss; at tt and ff the scan reaches both ends of the DAC |
| training_time | ≤ 40 µs | 10.27 | 10.27 | 10.08 | model | met |
| margin_1e12 (stretch) | ≥ 0.25 UI | 0.496 | 0.313 | 0.477 | model estimate | met |
| eye_width_wire2x, eye_height_wire2x (stretch, TX phases as for eye_height) | ≥ 0.35 UI at ss | | 0.399 UI, 64.7 mV (3 errors in 127 bits) | | schematic | measured, width met |
| logic_failures, logic_unknown_outputs | 0, 0 | 0, 0 | | | RTL on the model | met |
| flow slack and violations | ≥ 0 ns, 0 | | | | | unmet: flow script not built |

The margin at 1e-12 is an estimate from the model's bathtub at the trained
codes of the worst of 16 seeded lanes, whose four data clocks carry the
deskew lines' own mismatch. It assumes 0.3 ps rms random jitter and 1.5 mV
rms noise at the slicer input, because ngspice's devices are silent in a
transient, and it is optimistic, because the model's lone-pulse pad gives a
wider eye than the transistors (doc/failures.rst, section 23). The model's
eye is the eye height of the RTL's monitor scan on a model lane with no
mismatch, from the DAC table's levels at the scan's lower and upper codes.
At ss the model's eye is well above the transistor eye, because a lone 1
after four or more zeros reaches far less at the pad than the model's
single-bit pulse gives (doc/failures.rst, sections 9, 18 and 23). At tt and
ff the scan passes at every code from 0 to 127, so the model's eye there is
the DAC's reach (399.0 and 420.2 mV), a lower bound of the model eye
(signoff/pending, model_eye_agreement).

The project's own configuration adds rows for the findings of the design
review that short block benches cover (DLL, clk_rxbuf, mon_slicer,
tx_driver, slicer, tx_path, clock_path, dac, aperture, deser and the lane's
clock edge spread). The DLL's largest phase step at ff, the clock path with
mismatch and the slicer aperture miss, and signoff/pending gives each
reason. The crossed corners (datasheet, section 7) are run outside CI.

![Eye at the data slicer input, tt](doc/plots/eye_tt.png)

The eye above is the tt lane run of `signoff run signoff/lane.toml`, which
`make lane` repeats (127 bits folded at the data slicer input, ref minus
amplifier output, on trained codes).

## 3 Use

Two commands do all the set-up on a fresh machine and run everything.

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment, then runs the lane bench at the typical corner alone (block runs, training on the RTL, the transistor lane deck on the trained codes), prints its figures and the path of the eye, writes doc/plots/eye_tt.png, and exits non-zero with signoff's reason when a run or a row fails |
| `make test` | runs pytest, then `signoff run signoff/lane.toml`, and prints signoff/pending |

`make bench-NAME CORNER=...` runs one bench of signoff/lane.toml at one corner,
for example `make bench-dll CORNER=ss_0p665v_125c`. The benches are lane, model,
logic, tx_driver, tx_path, rx_amp, mon_dac, dac, level_read, slicer,
mon_slicer, aperture, dll, clk_rxbuf, deskew, clock_path, deser, mon_phsel and
clk_dist; each command bench prints its own CPU seconds as cpu_s. `make logic`
runs the cocotb cases of the logic on the model, and `make synth-logic`
synthesises phy_top with Yosys and prints its generic cell count (it reads the
kit's buffer cell from $FLOW_HOME): 23,455 cells in the run of section 4,
below the 25,000 of design review G1, with every loop closed in the 28 cocotb
cases. `make trim-tables` rewrites the trim
tables of every corner that the logic bench reads from tests/cases/, from the
block runs of laceye/characterise.py. `make channel` writes circuits/pkg_channel.sp from
channel/gen_channel.py and `make plots` draws doc/plots/channel_loss.png.
`make lane-codes` sweeps the deskew code on the transistor lane at tt (eight
lane decks in parallel) and rewrites tests/cases/lane_codes_tt.txt with each
data slicer's error-free window beside the model's; it no longer feeds the
lane bench. `make level-read` reads the pad levels with the monitor on
transistors at tt (about 38 CPU minutes).

The project needs these tools on the machine: ngspice 45 with the BSIM-CMG OSDI
model, the ASAP7 kit under $PDK_ROOT, Icarus Verilog (iverilog and vvp), Yosys
with read_slang for `make synth-logic`, Python 3 with venv (numpy, scipy,
pytest, matplotlib and cocotb are installed into build/venv), GNU make, and
`signoff`, the sign-off command. `signoff run` judges every row of the
specification and ends in one line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which lists
every unmet row and every part not built yet.

## 4 Continuous integration

`.ci/run` installs make, rsync and Icarus Verilog from Debian's packages where
they are missing, builds the Python environment under build/, calls `make
test` and prints its wall time and the CPU time of every process it waited
for. On a fresh clone of commit 708f39f on 8 cores, with an empty HOME, it
took 22 min 8 s (1,328 s) of wall time and 136.5 CPU minutes (135.6 user,
0.9 system), against the 135 CPU minutes that architecture section 10 keeps
before the flow, and ended SIGNOFF OPEN with 1,146 pytest cases passed and
the three planted faults caught. The lane and model figures were the same
as in the clean-clone run of f728d1c (12 min 36 s, 75.7 CPU minutes).
This run's machine took about twice the CPU time of that one for the same
bench (dll at tt 95.2 against 39.5 CPU s, the lane bench's block runs at tt
233 against 111), and about 1.3 to 1.5 times that of the machine of the
earlier runs (dll at tt 65 CPU s, block runs at tt 181). The CPU time of one
bench moves by 10 to 25 % with what runs beside it (doc/failures.rst,
section 30). On 2 busy cores of this kind the whole run would take about 70
minutes (estimate). Clean-clone runs of 0350afa and 758d4cd, whose deskew
decks are those of 708f39f byte for byte and whose other changes are to
documents and tests, gave the lane, model and deskew figures the same in
21 min 50 s and 135.0 CPU minutes, and in 19 min 24 s and 120.7 CPU
minutes, SIGNOFF OPEN with the three faults caught; after the second only
this paragraph changed.

The deskew bench locks the whole clock lane and sweeps all 64 codes on a
line wired as the lane wires it, which took 157 and 175 CPU s at ss and ff,
against 46 and 35 on the machine of f728d1c for the bench of that commit,
which took vctrl from the DLL bench.

The table gives the CPU seconds that each command bench printed (cpu_s) in
the run of 708f39f, and the budget of architecture section 10 over all its
corners. The lane bench's figures are block runs, training and deck; the
model bench's block runs and training. The deck benches (tx_driver,
clk_rxbuf, mon_slicer) print no CPU time; with the Python environment,
pytest and signoff itself they took the remaining 2.3 CPU minutes.

| Bench | tt | ss | ff | Other | Total (CPU min) | Budget (CPU min) |
|---|---|---|---|---|---|---|
| lane | 800 (233, 32, 533) | 748 (205, 32, 509) | 864 (244, 35, 583) | ss, doubled wires: 757 (214, 38, 502) | 52.8 | 52 |
| model | 296 (242, 51) | 273 (223, 48) | 294 (238, 53) | | 14.4 | 16 |
| slicer | 197 | 190 | 204 | | 9.9 | 9 |
| clock_path | 203 | 232 | 250 | | 11.4 | 9 |
| dac | 88 | 93 | 107 | | 4.8 | 5 |
| dll | 95 | 86 | 82 | | 4.4 | |
| deskew | | 157 | 175 | | 5.5 | |
| tx_path | 120 | 93 | 118 | | 5.5 | |
| deser | | 105 | | | 1.8 | |
| aperture | 14 | 12 | 11 | | 0.6 | |
| dll, deskew, tx_path, deser and aperture | | | | | 17.8 | 14 with the deck benches |
| logic | | | | 289 (no corner) | 4.8 | 6 |
| fault trim_unit (model bench) | 260 | 249 | 235 | | 12.4 | |
| fault dac_unit (dac bench) | 88 | 94 | 107 | | 4.8 | |
| fault trim_step (logic bench) | | | | 69 | 1.2 | |
| planted faults | | | | | 18.4 | 22 |
| deck benches, Python environment, pytest, signoff | | | | | 2.3 | 2 for the build and pytest |
| total | | | | | 136.5 | 135 before the flow |

On this machine the lane, slicer and clock_path benches, the short block
benches and the whole run are over their budgets (signoff/pending, bench_cpu
and block_runs_cpu).

## 5 Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | the lane's figures by corner and their runs |
| doc/logic.rst | the logic: training sequence, registers, lane interface and its bench |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/failures.rst | design failures met, each with its cause and fix |
| signoff/pending | every row, block and fault not met or not built yet |
