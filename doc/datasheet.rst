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
through 50 ohm. The lane bench first locks the clock lane and its DLL from
reset for 12 ns, then starts the lane with vctrl at the value found, sends
PRBS7 words at 2 GHz and compares the RX deserialiser's words on ckw_rx with
the bits sent, after 24 settling bits. The codes are those of
tests/cases/lane_codes_tt.txt (trim code +1 on every slicer, deskew code 7).
The table gives the lane bench of ``signoff run signoff/lane.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bits compared
     - 147
     - 149
     - 148
   * - Bit errors
     - 0
     - 20
     - 0
   * - Eye height at the slicer input (mV)
     - 427.8
     - 199.4
     - 534.5
   * - Eye width at the slicer input (UI)
     - 0.763
     - 0.628
     - 0.813
   * - Energy (pJ/bit)
     - 0.336
     - 0.264
     - 0.439
   * - Lane power (mW)
     - 4.93
     - 3.85
     - 6.49
   * - Clock lane and DLL power (mW, all of it)
     - 6.91
     - 5.92
     - 8.42
   * - Received clock edge spread (ps peak to peak)
     - 4.18
     - 8.47
     - 2.78
   * - DLL line delay after the lock run (ps)
     - 124.5
     - 130.7
     - 126.1
   * - Phase step at the far lane, min and max (ps)
     - 29.5, 35.8
     - 21.0, 34.8
     - 29.9, 33.7

Energy is the lane's supply energy over the compared bits plus one sixteenth
of the clock lane's and the DLL's, divided by the bits. At ss the 12 ns lock
run ends 5.7 ps off, and the lane uses the codes swept at tt, which gives the
20 errors. With every wire load doubled at ss the lock run ends 22 ps off and
the lane finds no alignment, so the stretch rows have no figure.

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

The table gives the rx_amp and mon_dac benches.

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

The slicer bench draws 30 fixed mismatch seeds (18 mV x sqrt(2/nfin) on the
input pair and latch devices), finds each raw offset and runs the trim search
as the logic will. The mon_slicer bench decides ±10 mV at both ends of the
monitor's input range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw worst (mV)
     - Raw sigma (mV)
     - Trimmed worst (mV)
     - Trim range (mV)
     - Trim step (mV)
     - Monitor decision at 0.15, 0.55 V (ps)
   * - tt
     - 41.8
     - 13.7
     - 2.9
     - 98.4
     - 3.4
     - 60.9, 47.8
   * - ss
     - 42.3
     - 14.4
     - 2.9
     - 117.2
     - 3.6
     - 81.6, 66.4
   * - ff
     - 41.3
     - 13.5
     - 3.6
     - 81.9
     - 3.6
     - 47.2, 35.5

4.5 Clocking
------------

The dll bench runs clk_rxbuf and the DLL from reset, and again from the
maximum-delay end (``make bench-dll``, after the pump was scaled for the
lanes' vctrl load).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock (ps)
     - Phase step min, max (ps)
     - Lock from maximum delay (ps)
     - ckp duty (%)
     - Lock time (ns)
   * - tt
     - 124.5
     - 28.9, 33.6
     - 124.6
     - 50.2
     - 2.4
   * - ss
     - 124.4
     - 29.6, 33.3
     - 124.4
     - 49.9
     - 4.1
   * - ff
     - 125.7
     - 29.6, 33.2
     - 125.7
     - 50.3
     - 1.4

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 delay (ps)
     - Range (ps)
     - Largest step (ps)
     - Reversals
   * - tt
     - 50.8
     - 93.3
     - 3.62
     - 0
   * - ss
     - 63.4
     - 94.8
     - 3.27
     - 0
   * - ff
     - 43.1
     - 98.7
     - 5.03
     - 0

The deskew figures above come from the deskew bench (``make bench-deskew``),
which locks the DLL at the corner first and then steps all 64 codes. Each
line is four starved inverters under the DLL's vctrl with switched
gate-capacitor loads, binary in the lower bits and unary in the upper ones.

The deser bench sweeps the deskewed phases from 40 to 160 ps with ideal
stand-ins and checks the words on ckw_rx. The 4:8 retiming keeps 50 ps of
setup and hold over 34 to 177 ps (tt), 28 to 167 ps (ss) and 39 to 183 ps (ff)
of deskew delay. The 8:1 monitor phase mux spreads by 0.87, 1.00 and 0.74 ps
at tt, ss and ff, and one phase crosses the 400 um distribution in 148, 208
and 107 ps with slews of 14.5, 22.4 and 9.5 ps.
