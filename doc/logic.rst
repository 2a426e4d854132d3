.. ---------------------------------------------------------------------------
.. logic.rst  training logic, registers and testbench
.. ---------------------------------------------------------------------------

=====================
laceye training logic
=====================

1 Design
========

The logic of the slice is synthesisable SystemVerilog under rtl/, one module
a file. It runs on 32-bit words at 500 MHz and trains the 16 lanes in
parallel: offset trim of the monitor, the reference and the four data
slicers, deskew, framing and word alignment, and then the margin scan of each
lane. Every result is read through the APB registers of section 4.

The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Module
     - Function
   * - prbs_gen
     - PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a cycle,
       bit 0 first on the line, free-running from a seed per lane
   * - prbs_check
     - self-synchronising checker of either sequence, which needs no seed,
       locks after 7 (31) bits and counts error flags (one line error gives
       three)
   * - gear_tx
     - 32 bits on the TX core clock to 8 bits on ckw, bits 0..7 first
   * - gear_rx
     - 8 bits on ckw_rx to 32 bits on the core clock, bit-slip 0..31 and a
       one-word delay
   * - lane_train
     - the sequencer of one lane (section 3)
   * - phy_regs
     - APB register block on the core clock (section 4)
   * - phy_top
     - 16 lanes, the clock dividers and resets, the shared word alignment,
       the TX pattern mux and the registers

2 Clocks and resets
===================

The core clock is ckw_rx divided by 4 and the TX core clock is ckw divided by
4, each from one 2-bit counter that also sequences its gearboxes. The
gearboxes move a word at count 3, two word-clock cycles away from either core
edge, so both crossings are synchronous with two cycles of margin. Codes to
the analog side are registered on the core clock and change only between
measurements. The lane's pattern select and the global pattern select enter
the TX core domain through two flip-flops, and the marker request through a
toggle and three flip-flops, so every lane sends the marker in the same TX
core cycle. The monitor decision is synchronised by two flip-flops on the
core clock.

rst_n resets every flip-flop asynchronously and is released through two
flip-flops in each of the four clock domains. The core clock and tx_clk are
brought out for the APB master and the core data.

3 Training sequence
===================

3.1 Start and time
------------------

Writing CTRL.start begins the lock wait (LOCK_WAIT core cycles, 100 by
default, 200 ns). At its end every enabled lane starts, and TRAIN_CYCLES
counts core cycles until every enabled lane is trained or failed. A lane
whose phase time-out passes fails with cause timeout, and TIMEOUT_TOTAL fails
every lane not yet trained. training.py reports training_us as TRAIN_CYCLES
times 2 ns, or as TIMEOUT_TOTAL times 2 ns when a lane has failed (50 µs by
default, above the specification's 40 µs).

Every measurement writes its codes, discards SETTLE core cycles (16 by
default) and then counts. The settling count covers the decision latency
(1:4, 4:8, the gearbox and the monitor synchroniser, 3 and 4 cycles on the
nominal lane) and the settling of ref after one step of the reference sweep.
After the sweep ref jumps by up to half its range to the midpoint, so the
first data trim measurement discards REF_SETTLE cycles instead (64 by
default, 12.8 time constants of the nominal 10 ns).

3.2 Steps of a lane
-------------------

The table gives the steps of one lane in order, with the state number read in
the lane's STATUS register.

.. list-table::
   :header-rows: 1
   :widths: 6 14 60

   * - State
     - Name
     - Action
   * - 1
     - mon_trim
     - Idle line (oe low), monitor on the amp output at DAC code 64. Binary
       search of trim_mon for the lowest code at which the monitor decides 0
       on the majority of TRIM_SAMPLES cycles. No flip inside the range fails
       the lane (trim).
   * - 2
     - ref_sweep
     - Data slicers at trim zero. rtrim swept from -31 to +31, one majority
       decision of every slicer a code. The first slicer to decide 1 gives the
       lowest flip and the last the highest, and rtrim is set midway between
       them. A slicer that never flips, or decides 1 already at -31, fails the
       lane (trim).
   * - 3
     - data_trim
     - Binary search of each data slicer's trim, slicers 0 to 3 in turn, for
       the lowest code at which it decides 0. The others stay at their code.
       No flip inside the range fails the lane (trim).
   * - 4
     - deskew
     - PRBS7 from the lane's own seed. Deskew codes 0 to 63, each passing when
       the checker flags no error over DESKEW_CYCLES cycles. A passing run
       shorter than HALF_UI/2 codes with failing codes on both sides counts
       as failing, because a code at the edge of a crossing can pass one
       count by chance. The code is the centre of the earliest passing run
       with failing codes on both sides. Where there is none, it is the
       centre of the failing run moved by HALF_UI codes, earlier where that
       stays in range. No passing code fails the lane (deskew).
   * - 5
     - framing
     - 0x0000FFFF at the final deskew code. Bit-slip 0 to 31, each passing
       when FRAME_CYCLES received words equal the framing word. No match fails
       the lane (framing).
   * - 6
     - align
     - When every enabled lane is framed or failed, the marker 0xA55AC33C is
       sent once on every lane. Lanes that see it in the first cycle of
       arrival, while others see it one cycle later, get the one-word delay.
       A lane that sees it in neither cycle fails (align). The lane is then
       trained.
   * - 7
     - pad_trim
     - Idle line, monitor on the pad at DAC 64, trim_mon searched again. This
       trim is kept for the level reads.
   * - 8
     - levels
     - Binary search of the DAC code at which the monitor flips on the pad,
       with the monitor at the scan start position (section 3.3): idle
       line, then 0x0000FFFF, 0xFFFF0000, 0x00FFFF00 and 0xFF0000FF
       (ones is the highest and zeros the lowest of the four, so one read
       falls at least 8 bits into a run), then 0xAAAAAAAA and 0x55555555
       (alt is the higher). Levels are stored as code differences from the
       idle pad.
   * - 9, 12, 13, 10, 11
     - eye scan
     - Monitor back on the amp output with its first trim, PRBS7. The
       count at DAC 64 (9), the width up and down (12, 13), then the height
       up and down (10, 11) at the middle of the width (section 3.3).
   * - 14
     - mission
     - The pattern of CTRL.pattern (PRBS7, PRBS31 or tx_data), errors counted
       after one settling count.
   * - 15
     - failed
     - Idle line. STATUS holds the cause and the state that failed.

With the default settings one nominal lane spends about 250 core cycles on
the monitor trim, 2,200 on the reference sweep, 1,030 on the data trims,
1,730 on deskew, 210 on framing and 70 on alignment, 11.0 µs in all, and 16
seeded lanes end within 11.3 µs (section 6). Trim takes 7 µs of this, against
4 µs in the plan, because the reference sweep visits all 63 codes. The margin
scan takes about 6,500 cycles more.

3.3 Eye scan rule
-----------------

The monitor samples one bit every 32 UI, and 127 and 32 share no factor, so
127 cycles of PRBS7 put every bit of the sequence before the monitor once.
While the DAC code lies inside the eye, the count of monitor ones over
SCAN_SAMPLES = 127 cycles is exactly the count of zeros in the sequence (63),
because the amplifier inverts. Outside the eye it moves away from 63, and the
count falls as the code rises.

The monitor clock passes mon_phsel, so at the data slicers' phase and deskew
code the monitor samples later than data slicer 0 by the mon_phsel delay plus
the difference of the two slicers' sample delays. This lead is 65 ps at the
typical corner but 90 ps at the slow corner, where it puts the monitor 0.43 UI
from the bit centre. SCAN_SHIFT (signed deskew codes) moves the monitor back
onto a bit centre. training.py sets it from the parameter file to the lead
modulo one UI, taken the nearer way, so it stays within half a UI.

A monitor position stands for phase(mon_phase) + deskew(mon_deskew), and one
phase step (31.25 ps) equals HALF_UI deskew codes. The scan starts at the data
deskew code plus SCAN_SHIFT. The table gives the phase that carries it, so
that HALF_UI codes remain each way where the deskew range allows. The start
position is fixed when the lane is trained, and the level reads use it too.

.. list-table::
   :header-rows: 1

   * - Data code plus SCAN_SHIFT (p)
     - mon_phase
     - mon_deskew
   * - p < 0
     - 6
     - p + 2 HALF_UI
   * - 0 <= p < HALF_UI
     - 7
     - p + HALF_UI
   * - HALF_UI <= p <= 63 - HALF_UI
     - 0
     - p
   * - 63 - HALF_UI < p <= 63
     - 1
     - p - HALF_UI
   * - p > 63
     - 2
     - p - 2 HALF_UI

mon_deskew is clamped to 0..63. The rule is mirrored by scan_start() in
laceye/training.py.

The eye width is the run of monitor positions where the count stays at
EYE_TARGET (63) at both DAC 64 less EYE_FLOOR/2 and DAC 64 plus EYE_FLOOR/2
(8 codes by default), found by binary searches up and down from the start
position. The width is given in deskew codes, at most 2 HALF_UI + 1.

The eye height is then read at the middle of the open positions. It is the
run of codes around code 64 with a count of 63, found by two binary searches
for the first code above with fewer ones and the lowest code with no more.
The eye centre is the middle of that run. A count other than 63 at the start
position gives a height and width of zero. A height of 128 codes means that
the eye reaches both ends of the DAC, so it is a lower bound (the DAC spans
485 mV at the fast corner, where the model's eye is 540 mV).

The monitor copy (m0 or m1) is taken from bit {mon_phase, mon_deskew[5:4]}
of MON_COPY (1 selects m1). training.py fills it from the parameter file:
each bin of 16 deskew codes takes the copy whose capture edge (ph0 rising for
m0, falling for m1) stays farthest from the decision instant phase(p) +
mon_phsel delay + deskew(code) + clk_to_q over the whole bin.

3.4 Neighbouring lanes
----------------------

Lane i starts its PRBS7 8 i + 7 bits into the sequence of state 1, and its
PRBS31 from its own seed. The generators run from reset, so adjacent lanes are
8 bits apart during the deskew sweep and the eye scan and never share a
phase of the sequence.

4 Registers
===========

The registers are 32 bits wide on APB (paddr[11:0], no wait states, pslverr
low). The global registers are given below, with their reset values.

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 50

   * - Address
     - Name
     - Reset
     - Fields
   * - 0x000
     - CTRL
     - 0
     - [0] start (write 1), [1] clear error counts (write 1), [2] skip the
       margin scan (lanes go to mission after alignment, margin scan done is
       set and the margin registers stay zero), [5:4] pattern (0 PRBS7,
       1 PRBS31, 2 tx_data)
   * - 0x004
     - STATUS (read)
     - 0
     - [0] busy, [1] training ended, [2] margin scan ended, [3] a lane
       failed, [31:16] failed lanes
   * - 0x008
     - LANE_ENABLE
     - 0xFFFF
     - [15:0] lanes that train
   * - 0x00C
     - LOCK_WAIT
     - 100
     - [15:0] core cycles after start before training
   * - 0x010
     - SETTLE
     - 16, 64
     - [7:0] SETTLE, decisions discarded after every code write, [15:8]
       REF_SETTLE, the same after ref is set to the midpoint
   * - 0x014
     - COUNTS
     - 0x04087F10
     - [7:0] TRIM_SAMPLES (16), [15:8] SCAN_SAMPLES (127), [23:16]
       DESKEW_CYCLES (8), [31:24] FRAME_CYCLES (4)
   * - 0x018
     - SCAN
     - 0x003F0815
     - [5:0] HALF_UI in deskew codes (21), [15:8] EYE_FLOOR in DAC codes
       (8), [23:16] EYE_TARGET (63), [30:24] SCAN_SHIFT in deskew codes,
       two's complement (0)
   * - 0x01C
     - MON_COPY
     - 0
     - [31:0] monitor copy table, bit {mon_phase, mon_deskew[5:4]}
   * - 0x020
     - TIMEOUT_0
     - 4000, 4000
     - [15:0] trim, [31:16] deskew (core cycles a phase)
   * - 0x024
     - TIMEOUT_1
     - 2000, 4000
     - [15:0] framing, [31:16] alignment
   * - 0x028
     - TIMEOUT_2
     - 30000, 25000
     - [15:0] margin scan, [31:16] TIMEOUT_TOTAL of training
   * - 0x02C
     - TRAIN_CYCLES (read)
     - 0
     - [19:0] core cycles from the end of the lock wait to the end of
       training

Each lane has eight read-only words at 0x200 + 0x20 lane, given below.
Trim codes are sign-magnitude as they go to the slicers (bit 6 set for a
positive code, rtrim bit 5), and levels are signed 8-bit DAC code
differences from the idle pad.

.. list-table::
   :header-rows: 1
   :widths: 8 14 60

   * - Offset
     - Name
     - Fields
   * - 0x00
     - STATUS
     - [0] trained, [1] failed, [2] margin scan done, [3] margin scan
       failed, [6:4] cause, [10:8] margin cause, [20:16] state, [28:24]
       state that failed. Causes: 0 none, 1 trim, 2 deskew, 3 framing,
       4 align, 5 timeout, 6 level out of the DAC range.
   * - 0x04
     - TRIM
     - [6:0] trim0, [14:8] trim1, [22:16] trim2, [30:24] trim3
   * - 0x08
     - MONITOR
     - [6:0] trim_mon on the amp, [14:8] trim_mon on the pad, [21:16] rtrim
   * - 0x0C
     - DESKEW
     - [5:0] deskew, [12:8] bit-slip, [16] word delay, [22:20] mon_phase and
       [29:24] mon_deskew where the eye height was read
   * - 0x10
     - LEVELS
     - [6:0] idle pad code, [15:8] ones, [23:16] zeros, [31:24] alt
   * - 0x14
     - EYE
     - [7:0] height in DAC codes, [15:8] width in deskew codes, [22:16]
       centre code
   * - 0x18
     - ERRORS
     - [23:0] checker error count (saturating), [31] checker locked
   * - 0x1C
     - FLIPS
     - [5:0] lowest and [13:8] highest slicer flip of the reference sweep
       (rtrim -31 is 0)

5 Lane interface
================

phy_top carries every lane's signals on flat buses, lane i in bits
[i w +: w] for a signal of width w. The table gives one lane.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 50

   * - Signal
     - Direction
     - Width
     - Meaning
   * - tx_word
     - out, ckw
     - 8
     - word to tx_ser8to4, bit 0 first on the line
   * - oe
     - out
     - 1
     - driver enable (low: idle line)
   * - rx_word
     - in, ckw_rx
     - 8
     - word from rx_deser4to8, bit i from data slicer i mod 4
   * - trim
     - out
     - 4 x 7
     - trim0 in [6:0] to trim3 in [27:21], bit 6 the sign
   * - trim_mon
     - out
     - 7
     - monitor trim, bit 6 the sign
   * - rtrim
     - out
     - 6
     - reference trim, bit 5 the sign
   * - deskew, mon_deskew
     - out
     - 6 each
     - data and monitor deskew codes
   * - mon_phase, dac, mon_sel
     - out
     - 3, 7, 1
     - monitor phase, DAC code, input (0 amp, 1 pad)
   * - m0, m1
     - in
     - 1 each
     - monitor decision captured on the rising and falling edge of ph0
   * - tx_data, rx_data
     - in on tx_clk, out on core_clk
     - 32 each
     - core data in mission mode (CTRL.pattern 2)

6 Testbench
===========

benches/logic.py builds phy_top once in Icarus and runs the cocotb cases of
benches/logic/test_logic.py in one simulation. The shim
benches/logic/logic_shim.sv makes ckw and ckw_rx (2 GHz, ckw_rx 180 ps
later) and moves one 32-bit word a lane a core cycle between cocotb and the
8-bit ports, so Python runs once a core cycle. There it steps the lane model
(laceye/model/link.py), which applies every code after its measured latency.
All cases run on the hand-set nominal lane of laceye/model/nominal.py, not on
a corner's parameters. The R5 cases with a complete failing run use the same
lane with a 1.1 ps deskew step (70 ps of range, as at the fast corner). The
scan case uses the nominal lane with a 90 ps mon_phsel delay, which puts the
monitor 1.44 UI behind data slicer 0 (1.43 UI at the slow corner).
The bench prints one line a case, failures = N and unknown_outputs = N, and
exits non-zero when it could not run.

The cases are listed below with what each checks.

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - Case
     - Check
   * - reset
     - no output of phy_top is x or z during reset or 200 words after it
   * - nominal: 16 lanes train
     - 16 seeded lanes trained, cause none
   * - nominal: trim residuals
     - every data, monitor and pad trim within 4 mV of its flip on the model
       (the model applies codes after 3 and 4 cycles of latency)
   * - nominal: reference midway
     - rtrim is the midpoint of the lowest and highest flips on every lane
   * - nominal: level reads
     - runs of 16 within 3 codes of the pad levels, idle within 3 codes of 64,
       0 < alt < ones
   * - nominal: eye
     - scan width within 0.15 UI and height within 30 % of the model's eye
   * - nominal: PRBS7 and PRBS31
     - no checker error in 400 cycles of either pattern after training
   * - nominal: word alignment
     - a count sent on tx_data arrives on all 16 lanes in the same core cycle
   * - S4
     - adjacent lanes send PRBS7 at different phases in the deskew sweep and
       the eye scan
   * - nominal: training time
     - training_us below 40
   * - trim range
     - a +200 mV slicer offset on lane 5 fails that lane with cause trim, the
       other 15 train, training_us is the time-out
   * - R5 pass-fail-pass, fail-pass-fail
     - lanes skewed 0 to 60 ps on the 70 ps range, and every lane whose sweep
       shows the pattern takes the code of the rule within 1
   * - R5 eye cut at either end
     - the same on the nominal range
   * - H4
     - lanes whose reset deskew code (32) sits on a crossing train and deliver
       aligned data
   * - R6, S2
     - lanes 1 to 3 UI and 24 to 33 UI apart all deliver the same count in the
       same core cycle, with early lanes on the word delay
   * - H2
     - offsets of -46, -40, -35 and +86 mV (and their negatives) train with
       ref midway and residuals within 4 mV
   * - H5
     - with 8 more cycles of latency every trim is still within 4 mV
   * - scan: monitor lead
     - with the monitor 1.44 UI behind data slicer 0, 4 lanes end the margin
       scan within 0.2 UI of the model's best phase, with a height within 10 %
       of the model's eye at the scanned phase

The reference deskew maps of the R5 and H4 cases come from a sweep of a fresh
model in Python at the trained trims, and the expected code from the rule in
laceye/training.py.

A run of benches/logic.py on this tree gave failures = 0 and
unknown_outputs = 0, with every case above passing, training_us of 11.3 on
the 16 nominal lanes, and 465 CPU seconds for the whole bench. One training of
16 lanes with the margin scan through laceye/training.py takes about 85 CPU
seconds, most of it in the RTL simulation.

The planted fault tests/faults/trim_step.patch inverts the step of the flip
search. On a copy of the tree with the patch applied the bench gave
failures = 20 in 76 CPU seconds. Every lane fails trim, and only the reset
case passes.

7 Synthesis
===========

The logic was synthesised once with the command below (Yosys 0.69 with its
built-in read_slang, generic gates, no liberty).

.. code-block:: sh

   mkdir -p build/logic/synth && cd build/logic/synth && TMPDIR=/tmp yosys \
     -l synth.log -p "read_slang ../../../rtl/*.sv --top phy_top; synth -top phy_top; tee -o stat.txt stat"

The result is 82,845 generic cells, of which 11,355 are flip-flops. Separate
runs of the modules give about 3,200 cells for lane_train, 1,300 for the
gearboxes, generator and checker of one lane, and 10,300 for phy_regs, most
of it the read mux of the 16 lanes' words. This is about three times the
25,000 cells that the plan allowed, and the lane sequencer is where a cut
must come from (for instance by sharing its search arithmetic between lanes,
which the per-state time-outs allow).
