.. ---------------------------------------------------------------------------
.. datasheet.rst  laceye D2D PHY slice figures
.. ---------------------------------------------------------------------------

==========================
laceye D2D PHY slice
==========================

1 Description
=============

laceye carries 16 single-ended NRZ lanes at 16 Gb/s and a forwarded 4 GHz
quarter-rate clock over 20 mm of organic package, on ASAP7 at 0.70 V. Each
lane has four quarter-rate StrongARM data slicers with capacitive offset
trim, and a fifth, monitor slicer with complementary input pairs, a 7-bit
resistor-string DAC, an input mux to the amplifier or the pad, and its own
copy of the deskew delay. The forwarded clock feeds a DLL of four
pseudo-differential stages that gives eight phases 31.25 ps apart, and every
lane deskews its four even phases with one 6-bit code.

Every figure below is from a transistor-level schematic simulation in ngspice
(ASAP7 BSIM-CMG, ideal resistors and capacitors with the corner's spread, a
wire load on every net), unless it is marked as model. No layout exists. The
run that made each figure is named with it.

2 Corners
=========

The corners are those of signoff/lane.limits.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - rscale, cscale
     - cwire (fF)
   * - tt_0p70v_25c
     - tt
     - 0.700
     - 25
     - 1.0
     - 0.15
   * - ss_0p665v_125c
     - ss
     - 0.665
     - 125
     - 1.2
     - 0.18
   * - ff_0p735v_m40c
     - ff
     - 0.735
     - -40
     - 0.8
     - 0.12

3 Lane
======

One data lane and the clock lane run as transistors over two coupled package
channels, each with both neighbours driven by PRBS7 sources of other seeds
through 50 ohm. The lane bench (benches/lane.py) first runs the block runs of
the model at the corner, which find the locked vctrl by a secant over
open-loop runs of the delay line and confirm it in a closed-loop run of the
clock lane under the full vctrl load. A lock outside 125 ± 3 ps ends the
bench. The RTL then trains three model lanes with no mismatch on those
parameters, and the middle lane's codes (data and monitor trims, reference
trim, deskew) drive the transistor lane deck. The deck starts the clock lane
from its own operating point at the locked vctrl, sends PRBS7 words at 2 GHz
and compares the RX deserialiser's words on ckw_rx with the bits sent, 135
bits after 24 settling bits. The table gives the lane bench of
``signoff run signoff/lane.toml`` (schematic, model eye marked).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bits compared
     - 135
     - 135
     - 135
   * - Bit errors, each data slicer
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
   * - Eye height at the slicer input (mV)
     - 422.2
     - 198.7
     - 536.7
   * - Eye width at the slicer input (UI)
     - 0.763
     - 0.633
     - 0.812
   * - Model monitor-scan eye height (mV, model)
     - 436.5
     - 272.9
     - 488.9
   * - Model eye error (%)
     - 3.4
     - 37.3
     - 8.9
   * - Energy (pJ/bit)
     - 0.399
     - 0.317
     - 0.527
   * - Lock of the block runs (ps)
     - 124.50
     - 124.91
     - 124.03
   * - DLL line delay over the compared bits (ps)
     - 124.39
     - 124.06
     - 125.06
   * - Phase step at the far lane, min and max (ps)
     - 29.2, 35.6
     - 27.1, 38.5
     - 29.3, 34.2
   * - Deskewed data clocks, dk0 to dk1, dk2, dk3, dk0 (ps)
     - 60.2, 63.5, 60.8, 65.5
     - 59.9, 63.4, 57.6, 69.1
     - 60.8, 63.5, 61.2, 64.5
   * - Received clock edge spread (ps peak to peak)
     - 4.18
     - 8.47
     - 2.78
   * - Trained trims, monitor trim, rtrim, deskew
     - 65 65 64 65; 67; 36; 9
     - 65 65 65 65; 71; 37; 33
     - 68 67 67 68; 5; 36; 4

Energy is the integral of the lane's supply current over the compared bits
plus one sixteenth of the clock lane's and the DLL's, divided by the bits. The
model's eye is the RTL's monitor scan in DAC codes times the mean DAC step; at
ff the eye is wider than the DAC's reach and the scan gives a lower bound. At
ss the model's eye is 37.3 % above the transistor eye, against the 20 % of the
specification, because the transmitter through the channel is not linear
there while the model sums single-bit pulses (doc/failures.rst, section 9). The
edge spread at ss misses the 7 ps budget of design review R14, and the
deskewed data clocks are spaced up to ±5.8 ps from 62.5 ps at ss (design
review L4), because the complementary DLL outputs lead the true ones. Neither
costs a bit on the trained codes. With every wire load doubled at ss the DLL
line is 135.2 ps long even at its fastest, so it cannot lock and the stretch
rows of the doubled wire loads have no figure.

.. image:: plots/eye_tt.png

4 Blocks
========

4.1 Transmitter
---------------

The transmitter takes 8-bit words on the common ckw (ck0 divided by two in one
clk_div2 for all lanes), retimes them into four 4 Gb/s streams, serialises
them with one-UI pulse-gated tri-state inverters, restores the swing with a
resistive-feedback inverter, and drives the pad through an SST stage with
39 ohm series resistors. The table gives the tx_driver and tx_path benches
(``make bench-tx_driver``, ``make bench-tx_path``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Imbalance (%)
     - Pad high, low (mV)
     - Errors in 60 bits
     - TX power (mW)
   * - tt
     - 48.8
     - 48.9
     - 0.33
     - 526.9, 173.1
     - 0
     - 1.19
   * - ss
     - 62.2
     - 61.0
     - 2.04
     - 492.1, 167.9
     - 0
     - 0.87
   * - ff
     - 38.0
     - 38.7
     - 1.76
     - 555.9, 180.7
     - 0
     - 1.65

The output impedance misses 50 ohm ±15 % at ss and ff (design review D3).

4.2 Channel
-----------

circuits/pkg_channel.sp is written by channel/gen_channel.py: three coupled
20 mm microstrips as 40 RLGC sections with skin-effect and dielectric
branches, 10 % mutual inductance and 5 % mutual capacitance to each
neighbour. The victim's \|S21\| is -5.00 dB at 8 GHz between 50 ohm ports
and its phase delay 134 ps (tests/test_channel.py checks the loss and the
pulse). Its characteristic impedance is 58.0 ohm at 1 GHz, 50.3 ohm at 8 GHz
and 48.9 ohm at 20 GHz. These three come from the RLGC values of the line, as
``channel/gen_channel.py --report`` prints them, and are not simulated. The
low-frequency rise is the internal inductance of the skin branches (design
review L9).

.. image:: plots/channel_loss.png

4.3 Receiver front end
----------------------

The table gives the rx_amp and mon_dac benches. Neither has a row, so
signoff does not rerun them, and both were last run before rx_refgen got its
reference trim and 3/5-scale replica. The ref column is therefore of the
earlier fifth-scale replica; section 4.4 gives the reference against the idle
amplifier as it is now.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx_amp gain
     - Bandwidth (GHz)
     - ref - idle output (mV)
     - DAC low, high (V)
     - DAC step (mV)
   * - tt
     - 4.09
     - 12.1
     - 0.30
     - 0.119, 0.581
     - 3.64
   * - ss
     - 2.98
     - 10.7
     - -0.74
     - 0.113, 0.552
     - 3.47
   * - ff
     - 5.03
     - 14.8
     - 1.60
     - 0.125, 0.610
     - 3.82

4.4 Slicers
-----------

The slicer bench draws 30 fixed mismatch seeds (18 mV x sqrt(2/nfin) on every
matched device of rx_amp, rx_refgen, the four data slicers and the monitor)
and trims each seeded lane as the logic does: the monitor first on the idle
line at DAC code 64, then the reference midway between the lowest and highest
data-slicer flips, then each data slicer. Offsets are at the slicer input and
include the amplifier against its replica. The mon_slicer bench decides
±10 mV at both ends of the monitor's input range. The table gives both benches
of ``signoff run signoff/lane.toml`` (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Raw offset, worst over all five slicers (mV)
     - 86.5
     - 55.2
     - 131.5
   * - Trimmed offset, worst over all five slicers (mV)
     - 5.5
     - 6.5
     - 4.5
   * - Data slicers raw, trimmed (mV)
     - 62.6, 3.5
     - 55.2, 3.5
     - 69.6, 3.5
   * - Data slicer trim range, largest step (mV)
     - 98.4, 3.4
     - 117.2, 3.6
     - 81.9, 3.6
   * - Reference trim range, largest step (mV)
     - 160.1, 5.8
     - 105.3, 4.2
     - 185.2, 7.4
   * - Reference against the idle amplifier, sigma (mV); trim reach (sigma)
     - 32.7; 4.88
     - 25.8; 4.09
     - 38.0; 4.84
   * - Monitor trim range, largest step (mV)
     - 173.6, 5.7
     - 207.7, 8.0
     - 153.9, 4.7
   * - Monitor idle-line offset, mean and sigma (mV); trim reach (sigma)
     - 10.1, 22.0; 7.4
     - -24.2, 18.6; 9.8
     - 43.8, 25.4; 4.3
   * - Slicers out of range over 30 seeds
     - 0
     - 0
     - 0
   * - Monitor decision at 0.15, 0.55 V (ps)
     - 68.5, 54.6
     - 89.7, 74.7
     - 55.0, 40.7

4.5 Clocking
------------

The dll bench runs clk_rxbuf and the DLL from reset for 12 ns, and again from
the maximum-delay end, with the charge pump whose sink follows a replica of
both pump paths. The table gives the dll bench of ``signoff run
signoff/lane.toml`` (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock (ps)
     - Phase step min, max (ps)
     - Lock from maximum delay (ps)
     - ckp duty (%)
     - Lock time (ns)
   * - tt
     - 125.8
     - 29.1, 33.1
     - 126.6
     - 50.2
     - 3.9
   * - ss
     - 123.9
     - 29.5, 33.7
     - 125.1
     - 49.9
     - 9.1
   * - ff
     - 125.3
     - 29.6, 33.1
     - 125.3
     - 50.3
     - 2.1

The deskew bench locks the DLL at the corner first (12 ns from mid-supply) and
then steps all 64 codes. Each line is four starved inverters under the DLL's
vctrl with switched gate-capacitor loads, binary in the lower bits and unary
in the upper ones. The table gives the deskew bench of ``signoff run
signoff/lane.toml`` (schematic), which runs at ss and ff, the corners of its
rows. The block runs of the model measure the same table at every corner at
their own locked vctrl, with a 2 ps step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 delay (ps)
     - Range (ps)
     - Largest step (ps)
     - Reversals
   * - ss
     - 63.6
     - 94.9
     - 3.40
     - 0
   * - ff
     - 43.0
     - 98.7
     - 5.03
     - 0

The deser bench sweeps the deskewed phases from 40 to 160 ps with ideal
stand-ins and checks the words on ckw_rx. The 4:8 retiming keeps 50 ps of
setup and hold over 34 to 177 ps (tt), 28 to 167 ps (ss) and 39 to 183 ps (ff)
of deskew delay. The 8:1 monitor phase mux spreads by 0.87, 1.00 and 0.74 ps
at tt, ss and ff, and one phase crosses the 400 um distribution in 148, 208
and 107 ps with slews of 14.5, 22.4 and 9.5 ps.

5 Logic
=======

The logic (rtl/, SystemVerilog) holds 16 lane sequencers with PRBS7 and
PRBS31 generators and checkers, the 32:8 and 8:32 gearboxes with bit-slip and
a one-word delay, the shared word alignment and an APB register block. Its
design, training sequence, registers and lane interface are given in
doc/logic.rst. Yosys synthesises phy_top to 82,845 generic cells
(``make synth-logic``: ``read_slang rtl/*.sv --top phy_top; synth -top
phy_top; stat``), about three times the 25,000 cells planned for the flow, so
the area is listed in signoff/pending.

The logic bench (benches/logic.py) runs phy_top in Icarus under cocotb with
16 lanes of the model's hand-set nominal lane and closes every loop. The table
gives its result in ``signoff run signoff/lane.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Failed checks (21 cases, the failed-lane case included)
     - 0
   * - Unknown outputs after reset
     - 0
   * - training_us of 16 nominal lanes (model)
     - 11.3

6 Model
=======

The model (laceye/model/) computes every UI of 16 lanes from the pulse,
transition and crosstalk responses of the transistor transmitter through pads
and channel, the amplifier's step response and static curve, the trim, DAC,
reference and deskew tables, the DLL phases at the far lane and the latencies,
all from block runs at the corner (laceye/characterise.py, under 5 CPU
minutes a corner). Each lane draws its offsets from a fixed seed, 18 mV x
sqrt(2/nfin) on every matched device. The model bench trains 16 seeded lanes
on the RTL and takes the timing margin at an estimated 1e-12 error rate from
the model's bathtub at the trained codes, assuming 0.3 ps rms random jitter
and 1.5 mV rms noise at the slicer input. The table gives the model bench of
``signoff run signoff/lane.toml`` (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lanes trained of 16
     - 16
     - 16
     - 16
   * - training_us (from the end of the lock wait)
     - 10.97
     - 11.06
     - 11.01
   * - Timing margin at 1e-12, worst lane (UI, estimate)
     - 0.534
     - 0.407
     - 0.583
