# laceye

laceye is a die-to-die PHY slice in the style of UCIe for chiplets on a standard
organic package. It carries 16 single-ended NRZ lanes at 16 Gb/s with a forwarded
4 GHz quarter-rate clock over 20 mm of package, on ASAP7 at 0.7 V ±5% from -40 to
125 °C. A fifth, monitor slicer in every lane, with a 7-bit resistor-string DAC, its
own input mux and a copy of the deskew delay, trims every slicer and scans the eye,
so the lane trains itself. It is a pre-layout design on predictive models: the
circuits are hand-written SPICE for ngspice and the logic will be SystemVerilog.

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

The table gives every row of the specification with its figure. Every figure is
schematic (transistor-level ngspice on the ASAP7 predictive models, no layout)
and comes from `signoff run signoff/lane.toml` on this tree, unless the row says
otherwise. The lane run compares 147 to 149 PRBS7 bits after 24 settling bits
with both neighbours switching, on the codes in tests/cases/lane_codes_tt.txt at
every corner. A short run proves no low error rate. Rows not met are marked
unmet; signoff/pending gives each reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| prbs_errors_tt (lane) | 0 bits | 0 of 147 | | | met |
| prbs_bits_tt (lane) | ≥ 127 bits | 147 | | | met |
| prbs_errors (lane) | 0 bits, every corner | 0 | 20 of 149 | 0 | unmet at ss |
| prbs_bits (lane) | ≥ 127 bits, every corner | 147 | 149 | 148 | met |
| eye_height (lane, slicer input) | ≥ 60 mV at ss | 427.8 | 199.4 | 534.5 | met |
| eye_width (lane, slicer input) | ≥ 0.40 UI at ss | 0.763 | 0.628 | 0.813 | met |
| energy (lane, DLL and clock lane over 16) | ≤ 1.2 pJ/bit at tt | 0.336 | 0.264 | 0.439 | met |
| slicer_offset_trimmed (30 seeds) | ≤ 12 mV | 2.88 | 2.88 | 3.63 | met |
| slicer_offset_raw (30 seeds) | printed | 41.75 | 42.25 | 41.25 | stretch |
| deskew_step | ≤ 4 ps at ss | | 3.36 | 5.03 | met |
| deskew_range | ≥ 70 ps at ff | | 94.8 | 98.8 | met |
| deskew_monotonic | 0 reversals at ss and ff | | 0 | 0 | met |
| dac_span_below, dac_span_above, dac_step, dac_monotonic | ±180 mV, ≤ 4 mV, 0 | | | | unmet: dac bench not built |
| model_eye_agreement | ≤ 20 % | | | | unmet: model not built |
| training_time (model) | ≤ 40 µs | | | | unmet: model not built |
| margin_1e12 (model, stretch) | ≥ 0.25 UI | | | | not built |
| eye_width_wire2x, eye_height_wire2x (stretch) | ≥ 0.35 UI at ss | | no value | | not measured: the ss lane with doubled wire loads finds no PRBS alignment |
| logic_failures, logic_unknown_outputs | 0 | | | | unmet: logic not built |
| flow slack and violations | ≥ 0 ns, 0 | | | | unmet: logic not built |

The lane at ss runs on the codes swept at tt, and its clock-lane lock run of
12 ns ends 5.7 ps short of lock, so its phases drift during the run. The lane
rows at ss and ff close with the codes that the logic trains on the model.

![Eye at the data slicer input, tt](doc/plots/eye_tt.png)

The eye above is the tt lane run of `signoff run` (127 bits folded at the data
slicer input, ref minus amplifier output). The deskew code of the lane was
chosen by `make lane-codes`, which runs the transistor lane at tt over the
deskew codes and takes the centre of the widest error-free run.

![Deskew sweep at tt](doc/plots/deskew_sweep_tt.png)


## 3 Use

Two commands do all the set-up on a fresh machine and run everything.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints bits compared, bit errors and the eye; writes doc/plots/eye_tt.png |
| `make test` | runs pytest, then `signoff run signoff/lane.toml`, and prints signoff/pending |

`make bench-NAME CORNER=...` runs one bench of signoff/lane.toml at one corner,
for example `make bench-dll CORNER=ss_0p665v_125c`. The benches are lane, tx_driver,
tx_path, rx_amp, mon_dac, slicer, mon_slicer, dll, clk_rxbuf, deskew, deser,
mon_phsel and clk_dist. `make channel` writes circuits/pkg_channel.sp from
channel/gen_channel.py and `make plots` draws doc/plots/channel_loss.png.
`make trim-case` and `make lane-codes` rewrite the committed codes of the lane run
in tests/cases/.

The project needs these tools on the machine: ngspice 45 with the BSIM-CMG OSDI
model, the ASAP7 kit under $PDK_ROOT, Python 3 with venv, GNU make, and `signoff`,
the sign-off command. `signoff run` judges every row of the specification and ends
in one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every unmet row and every part
not built yet.

## 4 Continuous integration

`.ci/run` builds the Python environment under build/ and calls `make test`.
On a fresh clone of this tree on 8 cores, with an empty HOME, it took 16 min 51 s
(1,011 s) and ended SIGNOFF OPEN, with 241 pytest cases passed. An earlier clean
run of the same benches took 20 min 45 s. Seven tests of laceye/spice.py were
added after that run; `pytest tests` passes with all 248 in the work tree, but
.ci/run was not run again. The
lane benches at the three corners and the slow corner with doubled wire loads
run in parallel, each locking its clock lane from reset (12 ns) and then
simulating the lane for about 13.3 ns at about 4 CPU seconds a UI.

## 5 Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | the lane's figures by corner and their runs |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/failures.rst | design failures met, each with its cause and fix |
| signoff/pending | every row, block and fault not met or not built yet |
