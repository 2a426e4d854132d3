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

RESULTS_TABLE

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

## 4 Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | the lane's figures by corner and their runs |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/failures.rst | design failures met, each with its cause and fix |
| signoff/pending | every row, block and fault not met or not built yet |
