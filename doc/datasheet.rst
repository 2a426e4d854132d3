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
run that made each figure is named with it; a figure given as of ``signoff
run signoff/lane.toml`` is from the clean-clone run of .ci/run on commit
1fc15a3 (README, section 4, which also gives each bench's CPU time at every
corner).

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
through 50 ohm. The lane bench (benches/lane.py) first makes, at its own
corner, the block runs that its model lane uses, with no mismatch probes.
The locked vctrl comes from two open-loop runs of the delay line, a secant
through them, and runs of the whole clock lane with vctrl held on a 1 nF
bench capacitor, moved along the secant's slope until the line delay is
within 1 ps of 125 ps (laceye/lock.py). A lock outside 125 ± 3 ps ends the
bench. The RTL then trains three model lanes with no mismatch on those
parameters, and the middle lane's codes (data and monitor trims, reference
trim, deskew) drive the transistor lane deck, which is the closed loop. The
deck starts the clock lane from its own operating point at the locked vctrl,
sends PRBS7 words at 2 GHz from a register of eight kit DFFHQNx1 flops on ckw
at the clock input and compares the RX deserialiser's words on ckw_rx
with the bits sent, 127 bits after 24 settling bits, with a largest time
step of 3 ps. It prints the lock that it holds over the compared bits and
fails outside 125 ± 3 ps. The table gives the lane bench of ``signoff run
signoff/lane.toml`` (schematic, model eye marked), which ran the lane at
tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c and not at the crossings of
section 7, with the four TX phases (ck0, ck90, ck180, ck270) from ideal
sources with 15 ps edges through 150 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bits compared
     - 127
     - 127
     - 127
   * - Bit errors, each data slicer
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
   * - Eye height at the slicer input (mV)
     - 390.7
     - 188.8
     - 510.8
   * - Eye width at the slicer input (UI)
     - 0.747
     - 0.586
     - 0.789
   * - Model monitor-scan eye height (mV, model)
     - 399.0 (DAC reach)
     - 255.7
     - 420.2 (DAC reach)
   * - Model eye error (%)
     - 2.1
     - 35.5
     - 17.7
   * - Energy (pJ/bit)
     - 0.451
     - 0.366
     - 0.577
   * - DLL line delay of the block runs (ps)
     - 124.58
     - 124.58
     - 124.72
   * - DLL line delay over the compared bits (ps)
     - 125.21
     - 125.93
     - 124.67
   * - Phase step at the far lane, min and max (ps)
     - 28.8, 36.0
     - 29.6, 33.4
     - 28.9, 36.8
   * - Deskewed data clocks, dk0 to dk1, dk2, dk3, dk0 (ps)
     - 61.0, 63.4, 59.9, 65.7
     - 61.0, 64.0, 61.9, 63.1
     - 61.0, 62.9, 59.3, 66.8
   * - Received clock edge spread (ps peak to peak)
     - 3.38
     - 5.80
     - 2.48
   * - Trained trims, monitor trim, rtrim, deskew
     - 64 64 0 0; 3; 32; 37
     - 64 64 64 64; 75; 32; 23
     - 0 0 0 1; 17; 32; 40

With every wire load doubled at ss the lane trains on the model with doubled
wire loads and runs on those codes with 3 errors in 127 bits (one on slicer
0, two on slicer 1), an eye of 64.7 mV and 0.399 UI, and a model eye 37.8 %
above it (schematic, the stretch rows eye_width_wire2x and
eye_height_wire2x).

Energy is the integral of the lane's TX and RX supply current over the
compared bits plus one sixteenth of the clock lane's, the DLL's and both
distributions', divided by the bits. The energy rose by about 7 % at tt with the fourfold
bias currents of the DLL stages and the deskew lines (section 4.6). The
model's eye is the RTL's monitor scan, from the DAC table's levels at its
lower and upper codes. At tt and ff the scan passes at every code from 0 to
127, so the model's eye there is the DAC's reach, a lower bound of the model
eye. At ss the model's eye is 35.5 % above the transistor eye, against the 20 %
of the specification, because a lone 1 after four or more zeros reaches far
less at the pad than the model's single-bit pulse gives (doc/failures.rst,
sections 9, 18 and 23). The monitor trim codes are sign and magnitude
with bit 6 high for a raised threshold, so 3 is -3, 75 is +11, and 0 and 64
are both zero. The reference trim of every trained lane sits at zero (code
32) since the idle level of the model is read from a run of its own
(doc/failures.rst, section 14).

.. image:: plots/eye_tt.png

4 Blocks
========

4.1 Transmitter
---------------

The transmitter takes 8-bit words from the logic on the common ckw (ck0
divided by two in one clk_div2 for all lanes). Each lane first takes the whole
word into a register on its own word clock, which is buffered from the
half-word select of tx_ser8to4 (ckw retimed on the lane's ck180) and rises
about 2.8 UI after the lane's ck0 edge that raises ckw. The upper half is
taken again half a word later, so each half changes about 2 UI clear of the
quarter-rate flops that sample it. Those flops form four 4 Gb/s streams,
which are serialised with one-UI pulse-gated tri-state inverters, restored
to full swing by a resistive-feedback inverter and driven onto the pad
through an SST stage with 39 ohm series resistors. A word launched on a ckw
edge at the clock input leaves the pad one word after that edge, plus the
route and pad delays. The table gives the tx_driver and tx_path benches
(``make bench-tx_driver``, ``make bench-tx_path``), with the TX power of the
far lane.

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
     - 527.0, 173.1
     - 0
     - 1.32
   * - ss
     - 62.2
     - 61.0
     - 2.04
     - 494.4, 167.8
     - 0
     - 1.01
   * - ff
     - 38.0
     - 38.7
     - 1.76
     - 555.9, 180.7
     - 0
     - 1.75

The output impedance misses 50 ohm ±15 % at ss and ff (design review D3).

The bench gives the four TX phases at the slice's clock input. One clk_div2
there makes ckw, and circuits/levels/tx_dist.sp carries ck0, ck90, ck180,
ck270 and ckw to every lane on five matched repeated routes of 400 um, each
tap loaded by one lane's serialiser inputs. At the clock input ck0 also
drives the clock lane's clk_div2 and tx_driver, so it carries more load than
the other three phases and lags them by an amount set by the source that
drives the phases. The one-UI pulses of the far lane's serialiser follow, so
the eye at ss narrows when the phases come from a weaker source than the
lane bench's. The clock lane's own driver sits at the clock input, so a
lane's data leaves its pad one TX route delay after the forwarded clock, and
its sampling phases arrive one RX route delay after the DLL, and the two
cancel to within 10 to 17 ps. The tx_path bench runs
the lane at the first tap and the far lane on the same words, launched by
eight kit DFFHQNx1 flops on ckw at the clock input, as phy_top launches
them. The word setup and hold run from the edges of those words at the lane
inputs to the rising edge of each lane's word clock. The table gives the
bench (schematic, 60 bits a lane, ``signoff run signoff/lane.toml``, rows
tx_far_lane_errors, tx_word_errors and ckw_window_margin).

.. list-table::
   :header-rows: 1

   * - Corner
     - Route to the first tap, far lane (ps)
     - ckw setup, hold at the far lane's select (ps)
     - Word setup, hold, first tap (ps)
     - Word setup, hold, far lane (ps)
     - Errors, first tap and far lane
   * - tt
     - 21.5, 168.7
     - 69.0, 160.9
     - 113.5, 383.7
     - 259.6, 237.3
     - 0, 0
   * - ss
     - 28.2, 235.8
     - 45.9, 175.8
     - 107.5, 387.2
     - 314.2, 180.3
     - 0, 0
   * - ff
     - 16.9, 123.4
     - 83.8, 149.3
     - 115.1, 383.3
     - 220.3, 277.9
     - 0, 0

The logic's own words may therefore arrive up to about 107 ps later or 180
ps earlier than those of the bench's register at ss, less the setup and
hold time of the lane's flops, and the constraints of the logic must hold
its launch of tx_word inside that window.

4.2 Channel
-----------

circuits/pkg_channel.sp is written by channel/gen_channel.py: three coupled
20 mm microstrips as 40 RLGC sections with two skin-effect and two
dielectric branches, 10 % mutual inductance and 5 % mutual capacitance to
each neighbour. The victim's \|S21\| is -5.00 dB at 8 GHz between 50 ohm
ports and its phase delay 5.31 ps/mm at 8 GHz (106 ps). The skin branches
carry 190 pH/mm at DC, so sqrt(L/C) stays between 44 and 56 ohm from 0.1 to
16 GHz and \|Z0\| between 44.5 and 55.5 ohm from 1 to 16 GHz. Below 1 GHz the
DC resistance raises \|Z0\| to 61.5 ohm at 0.1 GHz. tests/test_channel.py
checks the loss, the delay, the impedance and the pulse against the inverse
FFT of S21 (schematic, ngspice .ac and .tran).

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
line at DAC code 64 (its trim moves mon_dac's string, section 4.7), then the
reference midway between the lowest and highest data-slicer flips, then each
data slicer, each trim at the nearer of the two codes around its flip
(design review G6). Offsets are at the slicer input and include the amplifier
against its replica. The mon_slicer bench decides
±10 mV at both ends of the monitor's input range. The table gives both benches
of ``signoff run signoff/lane.toml`` (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Raw offset, worst over all five slicers (mV)
     - 84.6
     - 57.7
     - 127.6
   * - Trimmed offset, worst over all five slicers (mV)
     - 1.48
     - 1.57
     - 1.57
   * - Data slicers raw, trimmed (mV)
     - 62.5, 1.48
     - 55.2, 1.57
     - 69.2, 1.57
   * - Data slicer trim range, largest step (mV)
     - 98.7, 3.4
     - 117.3, 3.6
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
     - 144.3, 5.1
     - 137.3, 4.6
     - 151.6, 5.2
   * - Monitor idle-line offset, mean and sigma (mV); trim reach (sigma)
     - 7.6, 21.8; 6.3
     - -26.7, 19.0; 5.8
     - 41.6, 24.6; 4.5
   * - Slicers out of range over 30 seeds
     - 0
     - 0
     - 0
   * - Monitor decision at 0.15, 0.55 V (ps)
     - 78.9, 69.4
     - 92.0, 79.9
     - 62.7, 52.5

4.5 Clocking
------------

The dll bench runs clk_rxbuf and the DLL from reset (for 10 ns at tt, 12 ns
at ss and 7 ns at ff), and again for 5.5 ns from the maximum-delay end, with
the charge pump whose sink follows a replica of
both pump paths. The table gives the dll bench of ``signoff run
signoff/lane.toml`` (schematic); the row with doubled wire loads is a run of
``signoff sim signoff/lane.toml dll --corner ss_0p665v_125c --at
cwire=0.36e-15`` on the same circuits, which CI does not repeat.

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
     - 28.8, 33.9
     - 126.8
     - 49.7
     - 3.9
   * - ss
     - 126.4
     - 29.7, 33.1
     - 126.0
     - 50.5
     - 7.4
   * - ff
     - 124.6
     - 29.2, 35.5 (missed)
     - 124.6
     - 49.4
     - 2.1
   * - ss, every wire load doubled
     - 126.4
     - 29.3, 33.4
     - 126.4
     - 50.3
     - 8.2

The DLL, deskew and clock-path benches feed clk_rxbuf from the received
clock: a transistor tx_driver through pkg_channel, rx_term, pad_esd and
rx_amp. clk_rxbuf couples the amplifier output through 10 fF into 5 kohm, a
50 ps high-pass that gives each edge a spike crossing the trip point early
and removes the pattern's baseline wander, and takes ckp after an even
number of inversions. An idle clamp defines the rest state: with no clock a
1-fin pmos holds the first stage's output high, so ckp rests low whatever
the mismatch, and a small charge pump driven from the coupled input holds
the clamp off from the first rising edge on. The clamp delays that first
edge by about 12 ps at tt and 19 ps at ss. The
duty is set open loop and moves with the corner, so the longest phase step
at ff is 35.5 ps against 34.25 ps (signoff/pending, doc/failures.rst,
sections 20 and 22). The stage has drivers of 8/16 fins, keepers of 4/8, a
foot of 9 and a head of 18 fins, so the fixed wire loads matter less, and a
bias replica of 8/16 fins against its mismatch.

Each deskew line is four starved inverters under vctrl with switched
gate-capacitor loads, binary in the lower bits and unary in the upper ones,
and a bias pair of 32/64 fins against its mismatch. The binary bits and the
first unary segment load stages 1 and 2, the other two segments stages 3
and 4.

The deskew bench finds the vctrl at which the whole clock lane, held there,
locks at the corner, and then steps all 64 codes on a line wired as lane_rx
wires Xdsk0. Its input comes from a kit BUFx4 over a phase_route, dk0 carries
a rx_slicer, the input inverter of rx_deser1to4 and its wire, and vctrl
arrives over the clock lane's vctrl route. The delay runs from the route
output to the rising edge of dk0. The table gives the deskew bench of
``signoff run signoff/lane.toml`` (schematic), which runs at ss and ff, the
corners of its rows. The line steps back from code 31 to 32 at both corners,
so deskew_monotonic and deskew_step_min are missed (signoff/pending, design
review C3). The block runs of the model measure the lumped line at every
corner at their own locked vctrl, with a 2 ps step.

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - Code 0 delay (ps)
     - Range (ps)
     - Largest step (ps)
     - Smallest step (ps)
     - Reversals
   * - ss
     - 0.3812
     - 66.66
     - 89.08
     - 2.15
     - -0.71
     - 1
   * - ff
     - 0.3208
     - 43.95
     - 91.87
     - 2.74
     - -2.54
     - 1

The deser bench sweeps the deskewed phases from 40 to 160 ps in steps of 10
ps with ideal stand-ins and checks the words on ckw_rx. At ss, the corner of
its rows, the 4:8 retiming keeps 56.7 ps of setup and 62.2 ps of hold with 0
errors in 832 bits (rows deser_setup_margin, deser_hold_margin and
deser_errors). The 8:1 monitor phase mux spreads by 0.87, 1.00 and 0.74 ps
at tt, ss and ff, and one phase crosses the 400 um distribution in 148, 208
and 107 ps with slews of 14.5, 22.4 and 9.5 ps.

4.6 Clock-path mismatch
-----------------------

The clock_path bench (benches/clock_path.py) runs clk_rxbuf, the DLL, the
eight phase routes and the far lane's four data deskew lines at code 32,
with the DLL relocked for each of three fixed mismatch seeds (18 mV x
sqrt(2/nfin) on every matched device of the clock path) and once without
mismatch. Each closed run starts from the seed's relocked vctrl with the
levels of the ckp-low rest state held as initial conditions and vctrl held
by a bench switch for its first 0.7 ns, lasts 2.75 ns at tt and ff and 3.5
ns at ss with a largest time step of 3 ps, and is measured over its last
0.75 ns; at ss vctrl still moves about 1 mV over that window. The table gives the bench of ``signoff run
signoff/lane.toml`` (schematic). Every row is missed (signoff/pending,
design review S5, L4, L6, D4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Far-lane phase steps over three seeds, min and max (ps)
     - 20.5, 37.6
     - 15.4, 38.5
     - 21.8, 39.0
   * - Deskewed data clock spacing over the seeds, min and max (ps)
     - 54.1, 69.6
     - 51.7, 72.5
     - 50.6, 71.0
   * - Spacing without mismatch, min and max (ps)
     - 60.5, 64.6
     - 61.7, 63.4
     - 59.7, 65.6

The phase steps follow the DLL stages' mismatch, which leaves alternating
long and short steps, and the seeds' clk_rxbuf duty, which moves by up to
1.5 % at tt and 2.5 % at ss and which the last step (ph7 to ph0) takes 7/4
times. The spacing follows the four deskew lines' own mismatch, 2.1 ps sigma
a line at code 32. Larger bias replicas in dll_stage (8/16 fins) and deskew
(32/64 fins) narrowed the spread at tt from 19.3 to 40.7 ps and from 51.1 to
72.2 ps. A duty-correction loop in clk_rxbuf is the next step
(doc/failures.rst, section 22).

The per-lane part of these errors, the four deskew lines' own mismatch,
enters the model's seeded lanes through per-device sensitivities that the
block runs measure. The DLL, clk_rxbuf and route errors are common to the
lanes and are not yet in the model.

4.7 Monitor DAC, slicer aperture and level reads
------------------------------------------------

mon_dac is a 128-tap resistor string from 0.215 to 0.785 of vdd at the
centre trim, so its step is 3.15 mV at tt, 2.98 mV at ss and 3.32 mV at ff.
The monitor's offset trim is a uniform shift of the whole string. Seven
binary trim segments sit at each end, each in series with one switch and
bypassed by an equal one, and a bit that puts its bottom segment in bypasses
its top twin, so the string current and the step do not move with the trim
and every tap moves by the same amount at every common mode. The 7-bit
sign-magnitude trim code of the logic (trim6 the sign, high raising the
threshold) gives ±(m + 1/2) units of 2.26 mV at tt, with a reach of 144, 137
and 152 mV at tt, ss and ff. The ends sit at 0.215 rather than 0.17 of vdd
because a uniform shift cannot reach further than the resistance below tap
0, and 4 sigma of the monitor's idle-line offset needs about 145 mV at ff.
An always-on copy of mon_inmux's pass gate joins the DAC's reservoir to its
output, so both monitor inputs see the same source during the StrongARM's
kick. mon_slicer has no trim of its own (doc/failures.rst, sections 19 and
21).

The dac bench (benches/dac.py) trims the monitor at DAC code 64 on the idle
line as the logic does, finds the trimmed monitor's flip at the slicer input
by transient at codes 0, 16 to 112 and 127, and takes every other code as its
DAC level, the string's tap in one operating point at the trim found, plus
the monitor's offset interpolated in common mode. Flips within 25 mV of the ends of the
amplifier's swing are driven through mon_inmux's pad path. The table gives
the dac and aperture benches of ``signoff run signoff/lane.toml``
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Span below, above the trimmed zero (mV)
     - 201.1, 199.3
     - 191.0, 185.1
     - 209.9, 210.8
   * - Largest step (mV), reversals
     - 3.19, 0
     - 3.00, 0
     - 3.39, 0
   * - Monitor offset against the DAC, codes 0 to 127 (mV)
     - -1.1 to 0.9
     - -2.3 to 0.4
     - -1.6 to 0.7
   * - Monitor trim code at the idle line
     - -3
     - 12
     - -16
   * - Data slicer aperture (ps)
     - 16.3
     - 21.3
     - 11.8

The aperture bench drives rx_slicer from rx_amp's output resistance with a
short pulse of fixed area and takes the full width at half maximum of the
decision's sensitivity against the pulse's time. The aperture misses its
quarter UI at tt and ss (signoff/pending).

The level read (``make level-read``, benches/level_read.py, outside CI)
trims the monitor again on the idle pad and reads the pad at the end of runs
of 16 ones and 16 zeros and in 1010 through the transistor transmitter and
channel at tt. Each decision starts from a reset of the circuit, because a
transient that began from the previous decision's channel state left the
idle pad about 230 mV low and read it 16 codes off. With the monitor trimmed
on the idle pad (trim code +1), the idle pad reads at code 63, runs of 16
ones at +54 codes (170 mV) and runs of 16 zeros at -54 codes, against about
±56 codes (177 mV) expected at tt (schematic, 2280 CPU s). The 1 of 1010
reads at -4 codes against about +28 expected, which is not explained yet
(signoff/pending, review_r7).

5 Logic
=======

The logic (rtl/, SystemVerilog) holds one training sequencer that steps all
16 lanes together, a small datapath a lane (its codes, one decision count,
one search register, a deskew run tracker and its status), one lane-serial
circuit for the arithmetic with a result ring, a shared PRBS7 and PRBS31
generator and a shared word for the fixed TX patterns, the checkers, the
32:8 and 8:32 gearboxes with bit-slip and a one-word delay, the shared word
alignment, a clock buffer cell after each divider (core_clk and tx_clk) and
an APB register block read through one indexed mux. Resets are synchronous.
Its design, training sequence, registers and lane interface are given in
doc/logic.rst. Yosys synthesises phy_top to 23,455 generic cells
(``make synth-logic``: ``read_liberty -lib`` of the kit's buffer cell from
$FLOW_HOME, ``read_slang rtl/*.sv --top phy_top; synth -top phy_top;
stat``), below the 25,000 cells of design review G1.

The logic bench (benches/logic.py) runs phy_top in Icarus under cocotb with
16 lanes of the model's hand-set nominal lane and closes every loop. The table
gives its result in ``signoff run signoff/lane.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Failed checks (28 cases, the failed-lane cases included)
     - 0
   * - Unknown outputs after reset
     - 0
   * - training_us of 16 nominal lanes (model)
     - 10.08
   * - Worst trim residual on the trim tables of tt, ss and ff (mV, model)
     - 1.62, 2.01, 1.98
   * - Generic Yosys cells of phy_top
     - 23,455

6 Model
=======

The model (laceye/model/) computes every UI of 16 lanes from the pulse,
transition and crosstalk responses of the transistor transmitter through pads
and channel, the amplifier's step response and static curve, the trim, DAC,
reference and deskew tables, the DLL phases at the far lane and the latencies,
all from block runs at the corner (laceye/characterise.py). Each bench makes
the block runs that it needs at its own corner and reads nothing that another
bench or an earlier run wrote (design review M1): the model bench's, with the
device probes of its seeded lanes, took 175 to 192 CPU s a corner in
the run below, against the 3 CPU minutes of architecture section 10
(signoff/pending, block_runs_cpu). The four data clocks of each seeded lane
carry the delay errors of its own deskew lines, from per-device
sensitivities that the block runs measure. The monitor's trim table is the
shift of mon_dac's string over the trim codes, from one operating point of
the string at each of 9 trim codes and its resistor model between them. The
model eye is the RTL's monitor scan at the DAC table's levels of its scan
codes; a lane with no monitor scan fails the bench (design review M5). Each
lane draws its offsets from a fixed seed, 18 mV x sqrt(2/nfin) on every
matched device. The model bench trains 16 seeded lanes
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
     - 10.27
     - 10.27
     - 10.08
   * - Timing margin at 1e-12, worst lane (UI, estimate)
     - 0.496
     - 0.313
     - 0.477

The margin is optimistic, because the lone-pulse pad gives a flat-topped
eye about 0.07 UI wider than the transistor eye at tt (doc/failures.rst,
section 23).

7 Crossed corners
=================

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow: (a) ss at -40 °C, (b) ff at 125 °C and
0.665 V, and (c) passives at the other extreme from the transistors, ss
with rscale and cscale 0.8 and cwire 0.12 fF (css) and ff with 1.2 and
0.18 fF (cff). Command benches took the crossing as ``--at`` values of
``signoff sim`` (one ``--at`` a parameter, since a comma makes a sweep);
deck benches at (c) were run by hand from signoff's run.sp with the .param
lines changed and judged by hand. The clk_rxbuf, dll, deskew, clock_path,
tx_path and dac rows, the mon_slicer cell at a and the slicer cells at a,
css and cff were run on the circuits of this datasheet. The other cells are
from the circuits before the monitor trim moved into mon_dac and before the
idle clamp and the larger clock bias replicas, which the tx_driver, rx_amp
and deser benches do not contain. The table gives the verdict of
each bench (schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - a: ss, -40 °C
     - b: ff, 125 °C, 0.665 V
     - css
     - cff
   * - tx_driver
     - met (57.8 ohm)
     - met (40.8 ohm)
     - met, imbalance 2.80 % of 3
     - met
   * - tx_path, first tap and far lane
     - 0 errors, ckw margin 55.4 ps, word setup 110.9 ps
     - 0 errors, ckw margin 73.0 ps, word setup 109.9 ps
     - 0 errors, ckw margin 52.0 ps, word setup 102.5 ps
     - 0 errors, ckw margin 80.5 ps, word setup 121.2 ps
   * - rx_amp (no row)
     - gain 3.49
     - gain 3.23
     - gain 1.85, below its 2.5 budget
     - gain 7.17
   * - slicer
     - six rows met: trimmed 2.11 mV, ref_trim_step 4.74 mV, ref_trim_cover 4.64 sigma, mon_trim_cover 6.30 sigma (present circuits, 258 CPU s)
     - six rows met (earlier monitor)
     - ref_trim_cover 3.65 sigma, missed; mon_trim_cover 7.64 sigma
     - stops: seed 13 has no decision
   * - mon_slicer
     - four rows met (93.3 ps at 0.15 V)
     - four rows met (earlier monitor)
     - four rows met (earlier monitor)
     - four rows met (earlier monitor)
   * - deser (no row)
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
   * - clk_rxbuf
     - missed (48.68, 51.07 %)
     - met (50.33, 49.70 %)
     - met by hand (49.28, 50.81 %)
     - met by hand (49.28, 50.62 %)
   * - dll
     - largest step 36.31 ps, missed; lock 124.62 ps
     - four rows met, steps 29.40 to 32.50 ps
     - stops: locks at 121.8 ps
     - stops: the lock from the maximum-delay end does not settle in 5.5 ns
   * - deskew
     - stops: the held clock lane finds no operating point (ck0)
     - 0 reversals (0.07 ps at code 32); step 2.86, range 97.23 ps
     - one reversal at code 32 (-0.57 ps); step 2.14, range 90.43 ps
     - one reversal at code 32 (-3.75 ps); step 3.75, range 85.71 ps
   * - clock_path
     - six rows missed: steps 23.3 to 38.0, spacing 56.0 to 72.2 ps
     - four rows missed: steps 14.7 to 38.1, spacing 48.7 to 73.1 ps
     - not run
     - not run
   * - dac
     - five rows met: spans 190.6, 190.0 mV, step 3.05 mV
     - five rows met: spans 190.4, 184.4 mV, step 3.00 mV
     - five rows met: spans 184.7, 182.3 mV, step 2.94 mV
     - five rows met: spans 210.7, 212.9 mV, step 3.43 mV

The causes found are as follows. rx_amp's gain is about gm Rfb - 1 with Rfb
following the resistor spread, so it is 1.85 with low passives at ss and 7.2
with high passives at ff, where an amplified seeded offset leaves rx_slicer's
inputs near 0.2 V. clk_rxbuf sets its duty cycle open loop, which misses its
rows at a and, with the front dummies, makes the DLL lock at 121.8 ps at
css. The DLL's pump current does not follow the loop capacitor's spread, so
the loop is too slow at cff. The deskew line's weights follow vctrl, which
gives the reversal at code 32 at css and cff, and the deskew bench takes
vctrl from the clock lane held at its lock, whose operating point fails at
a, so the line has no run there. The monitor, with its trim now in
mon_dac, decides within its half period at a at every trim code, and the
dac bench meets its rows at every crossing. At cff the amplifier's clipped
output creeps up by microvolts at the end of the drive sweep, so the dac
bench now takes the amplifier's transfer over its falling part. At a the
slicer bench's table of the monitor's DAC trim, once 127 operating points
found by source stepping, ran past the bench's 20-minute limit; it now comes
from the string model of nine operating points (doc/failures.rst, section
25), and the bench meets its rows there. The open cases stand in
signoff/pending (crossed_amp_gain, crossed_clock).

8 TX and RX supplies
====================

The lane deck has separate TX and RX supplies (vdd_tx and vdd_rx, both at the
corner's vdd unless set). The table gives two runs of the lane bench at tt
with the skew or step on the transistor deck alone, the block runs and the
training at 0.70 V (schematic, 135 bits, on the lane deck before its sources
lost their breakpoints; not rerun on the present deck).

.. list-table::
   :header-rows: 1

   * - Case
     - Bit errors
     - Eye (mV, UI)
     - Data mean shift at the pad (mV)
   * - TX 0.735 V, RX 0.665 V
     - 10
     - 379, 0.735
     - 16.7 (expected 17.5)
   * - RX steps by -35 mV with a 100 ps edge mid-run
     - 0
     - 366, 0.734
     - 8.3 after the step (expected 8.75)

The skewed run fails because the TX route is 6.8 ps faster and the RX route
7.7 ps slower while the DLL starts at the vctrl locked at 0.70 V, so sampling
moves about 20 ps late. Training and lock at the skewed supplies were not
run; the case stands in signoff/pending (crossed_supply_lane).

