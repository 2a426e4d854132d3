.. ---------------------------------------------------------------------------
.. logic.rst  training logic, registers and testbench
.. ---------------------------------------------------------------------------

=====================
laceye training logic
=====================

1 Design
========

The logic of the slice is synthesisable SystemVerilog under rtl/, one module
a file. It runs on 32-bit words at 500 MHz. One training sequencer steps all
16 lanes together through offset trim, deskew, framing, word alignment and
the margin scan, and each lane has a small datapath of its own: its codes,
one count of decisions, one search register, a deskew run tracker and its
status. Everything that needs arithmetic once a state, and every code and
result that is read back, is formed by one lane-serial circuit and kept in
a result ring, which turns by one lane a cycle. A lane that fails stops its
own datapath and parks its driver, and the others go on. Every result is
read through the APB registers of section 4.

The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Module
     - Function
   * - prbs_gen
     - one PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) byte stream on
       ckw, bit 0 first on the line; lane i takes it delayed by i bytes
   * - prbs_check
     - self-synchronising checker of either sequence on the even bits, with
       a failing-word flag and a lock flag
   * - gear_tx
     - 32 bits of tx_data on the TX core clock to 8 bits on ckw, bits 0..7
       first, and the choice of tx_data, PRBS or fixed-pattern byte
   * - gear_rx
     - 8 bits on ckw_rx to 32 bits on the core clock, bit-slip 0..31 on the
       byte stream and a one-word delay
   * - lane_train
     - the sequencer of section 3, the lane-serial circuit and result ring
       of section 3.5, the ring of error counts, and the 16 lane datapaths
   * - lane_datapath
     - codes, count, search register, run tracker, failing words not yet
       counted, and the status of one lane
   * - phy_regs
     - APB register block on the core clock (section 4)
   * - clock_buffer
     - the kit's BUFx4_ASAP7_75t_R under the fixed instance name u_cell
   * - phy_top
     - the clock dividers and resets, the shared word alignment, the TX
       pattern and fixed words, and the lanes' gearboxes and checkers

A lane has one data deskew code, which moves its four data slicers
together. The four deskew lines of the lane carry it alike. One code per
slicer (design review C1) is built in a later part.

2 Clocks and resets
===================

The core clock is ckw_rx divided by 4 and the TX core clock is ckw divided
by 4, each from one 2-bit counter that also sequences its gearboxes. Each
divided clock leaves its counter through clock_buffer (u_core_clock/u_cell
and u_tx_clock/u_cell), where the constraints define the generated clocks.

Every transfer between a core domain and its word clock happens at count
3, two word-clock cycles away from either core edge, so both crossings are
synchronous with two cycles (1 ns) of margin on each side. On the TX side
the tx_data word, the fixed-pattern word and the pattern selects are taken
at count 3. The PRBS stream and the pattern mux run on ckw, and each
lane's output byte is registered after the mux. On the RX side the
assembled word changes at count 3 and is taken by the core clock at the
edge after count 1, directly from register to register, so the bit-slip
chain of section 2.1 leaves the margin of the crossing unchanged. The
pattern code, the pattern select and the marker request enter the TX core
domain through two and three flip-flops, so every lane sends the marker in
the same TX core cycle. The monitor decision is synchronised by two
flip-flops on the core clock. The bit-slip code crosses into the ckw_rx
domain as a quasi-static code, which changes only between framing
measurements.

The dividers carry no reset, so both core clocks run while rst_n is low and
every core register takes its synchronous reset from a two-stage
synchroniser. Any start state of a divider works, because each gearbox reads
the count of its own divider. Icarus starts both counters at zero (define
LACEYE_SIM), since a register without a reset has no value in four-state
simulation. The two reset synchronisers are set asynchronously, because
their clocks come from the received and TX clocks, which may not run while
rst_n is low. The lanes' oe registers are reset asynchronously too, so the
drivers are parked whether or not a clock runs. The TX core reset also
seeds the state of the PRBS generator on ckw, which needs a false path from
the reset like every other reset. The gearbox and PRBS history registers
carry data alone and have no reset.

2.1 Gearboxes
-------------

gear_tx keeps the upper three bytes of the tx_data word and shifts them
down a byte a ckw cycle, so each byte passes one 2:1 mux. The PRBS bytes
come from one shared history of 16 bytes on ckw, lane i taking the byte i
cycles old, and the fixed-pattern bytes from one shared register, so only
tx_data needs a register in each lane. The generator runs at all times, so
every lane starts on a clean sequence, and it puts a one into the PRBS7
state where a change from PRBS31 leaves seven zeros behind.

gear_rx moves the byte stream by bitslip[2:0] bits with a 3-level shifter,
then delays it by bitslip[4:3] bytes. The slipped byte enters a 3-byte
chain at the stage that leaves the wanted delay, so no 4:1 mux is needed.
Four bytes are assembled into a word at count 3 on ckw_rx. The core clock
registers the word (aligned) and keeps the word before it (previous),
which the checker and the one-word delay use.

3 Training sequence
===================

3.1 Start and time
------------------

Writing CTRL.start begins the lock wait (LOCK_WAIT core cycles, 100 by
default, 200 ns). At its end every enabled lane starts, and TRAIN_CYCLES
counts core cycles until every enabled lane is trained or failed.
training.py reports training_us as TRAIN_CYCLES times 2 ns, or as
TIMEOUT_TOTAL times 2 ns when a lane has failed (50 µs by default, above the
specification's 40 µs). A lane not trained when TIMEOUT_TOTAL passes fails
with cause timeout.

Every measurement writes its codes, discards SETTLE core cycles (16 by
default) and then counts. The settling count covers the decision latency
(1:4, 4:8, the gearbox and the monitor synchroniser, 3 and 4 cycles on the
nominal lane). In the reference searches, and in the first data trim
measurement after ref moves to its midpoint, REF_SETTLE cycles (64 by
default) are discarded instead.

3.2 Searches
------------

Every search is a successive approximation over its code, one trial bit
after another from the top, with one measurement a trial. The lane's count
is preloaded so that its sign gives the majority decision over the samples,
or its zero the eye's flat count. A trim code is sign and magnitude, so the
first trial (code +0) finds the side of the flip and the six magnitude bits
find the last code before it. Two more measurements then count the
decisions at that code and one step further out into one sum, and the trim
takes the further code when the sum says that the flip lies nearer to it
(design review G6). The residual is then within half a step plus noise,
where the lowest code deciding 0 left up to a whole step. The lane-serial
circuit forms the step out before the second measurement and the step back
after it (section 3.5), so no lane carries an adder for it.

3.3 Steps
---------

The table gives the steps in order, with the state number read in each
lane's STATUS register.

.. list-table::
   :header-rows: 1
   :widths: 6 14 60

   * - State
     - Name
     - Action
   * - 1
     - mon_trim
     - Idle line (oe low), monitor on the amp output at DAC code 64. Search
       of trim_mon (9 measurements of TRIM_SAMPLES). No flip inside the
       range fails the lane (trim).
   * - 2
     - ref_sweep
     - Data slicers at trim zero. Two searches of rtrim: the first code at
       which a majority of samples has any slicer reading 1, and the first
       at which all four do. ref is set midway between them. A slicer that
       reads 1 at -31 or never reads 1 at +31 fails the lane (trim).
   * - 3
     - data_trim
     - The four data slicers' trims searched one after another, as
       mon_trim. No flip inside the range fails the lane (trim).
   * - 4
     - deskew
     - PRBS7. Deskew codes 0 to 63, each passing when the checker flags no
       error over DESKEW_CYCLES cycles, into the lane's run tracker. The
       centring rule (section 3.5) sets the code. No passing code fails the
       lane (deskew).
   * - 5
     - framing
     - 0x0000FFFF at the final deskew code. Bit-slip 0 to 31 until
       FRAME_CYCLES received words equal the framing word, all lanes in
       step. No match fails the lane (framing).
   * - 6
     - align
     - When every enabled lane is framed or failed, the marker 0xA55AC33C is
       sent once on every lane, and a lane knows it by its upper half, which
       lies eight bits from the framing word's. Lanes that see it in the
       first cycle of arrival, while others see it one cycle later, get the
       one-word delay. A lane that sees it in neither cycle fails (align).
       The lane is then trained.
   * - 7
     - pad_trim
     - Idle line, monitor on the pad at DAC 64, trim_mon searched again and
       kept for the level reads.
   * - 8
     - levels
     - Search of the highest DAC code at which the monitor on the pad still
       decides 1, at the scan start: on the idle line, then with a trial
       taken as high when any of 0x0000FFFF, 0xFFFF0000, 0x00FFFF00 and
       0xFF0000FF reads high (ones, the highest), when all do (zeros, the
       lowest), and when either of 0xAAAAAAAA and 0x55555555 does (alt).
       A level at DAC 0 or 127 sets the margin cause level.
   * - 9, 12, 13, 10, 11
     - eye scan
     - Monitor back on the amp output with its first trim, PRBS7. The count
       at DAC 64 (9), the width up and down (12, 13), then the height up
       and down (10, 11) at the middle of the width (section 3.4).
   * - 14
     - mission
     - The pattern of CTRL.pattern (PRBS7, PRBS31 or tx_data), failing
       words counted after one settling count.
   * - 15
     - failed
     - Idle line. STATUS holds the cause and the state that failed.

With the default settings 16 nominal lanes train in 10.1 µs (5,039 core
cycles), of which the 14 lane-serial passes take 224. A run of 16 lanes
through training.py with the margin scan took 14,620 core cycles from reset
to the end of the scan.

3.4 Eye scan rule
-----------------

The monitor samples one bit every 32 UI, and 127 and 32 share no factor, so
127 cycles of PRBS7 put every bit of the sequence before the monitor once.
While the DAC code lies inside the eye, the count of monitor ones over
SCAN_SAMPLES = 127 cycles is exactly the count of zeros in the sequence
(63), because the amplifier inverts. Outside the eye it moves away from 63,
and the count falls as the code rises.

The monitor clock passes mon_phsel, so at the data slicers' phase and deskew
code the monitor samples later than data slicer 0 by the mon_phsel delay plus
the difference of the two slicers' sample delays. SCAN_SHIFT (signed deskew
codes) moves the monitor back onto a bit centre. training.py sets it from
the parameter file to the lead modulo one UI, taken the nearer way.

A monitor position stands for phase(mon_phase) + deskew(mon_deskew), and one
phase step (31.25 ps) equals HALF_UI deskew codes. The scan starts at the data
deskew code plus SCAN_SHIFT. The table gives the phase that carries it, so
that HALF_UI codes remain each way where the deskew range allows. The scan
start is set when the lane is trained, and the pad trim and level reads use
it too.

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

The eye's width is searched over the monitor deskew code at the scan phase.
A position is open when the count stays at EYE_TARGET (63) at both DAC 64
less EYE_FLOOR/2 and DAC 64 plus EYE_FLOOR/2 (8 codes by default), and every
position on the near side of the scan start counts as open, so the two
searches find the highest and lowest open positions. The width is the
number of positions from one to the other, in deskew codes. The search
covers the whole deskew range, so the width is no longer capped at
2 HALF_UI + 1.

The height is then read at the middle of the open positions. The upper code
is the first code above the flat count of 63 and the lower code the lowest
code on it, so the height in DAC codes is their difference and the eye's
edges lie half a step inside both. A count other than 63 at the scan start
gives a width and height of zero. An upper code of 127 or a lower code of 0
means that the eye reaches the end of the DAC, so the height is a lower
bound (the DAC spans 485 mV at the fast corner, where the model's eye is
540 mV).

The monitor copy (m0 or m1) is taken from bit {mon_phase, mon_deskew[5:4]}
of MON_COPY (1 selects m1). Each lane keeps the four bits of its own phase,
taken when the scan start is set. training.py fills the table from the
parameter file: each bin of 16 deskew codes takes the copy whose capture
edge (ph0 rising for m0, falling for m1) stays farthest from the decision
instant phase(p) + mon_phsel delay + deskew(code) + clk_to_q over the whole
bin.

3.5 Lane-serial results and time-outs
-------------------------------------

One circuit in lane_train serves the lane at head, one lane a cycle, in a
pass of 16 cycles that visits every lane in turn. It reads the lane's live
state through one indexed mux (the lane view) and the lane's entry of the
result ring, which turns by one lane each cycle of the pass, writes the
new codes back into the lane, and puts the entry back into the ring with
its new results. The table gives the passes, which run after the search
or state named. A pass writes nothing for a lane that has failed.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - After
     - Work of the pass
   * - first measurement of a trim refinement
     - search one step further out
   * - mon_trim, each data trim, pad_trim
     - search one step back where the flip lies nearer the code before it;
       the trim into the ring
   * - each reference search
     - the flip into the ring; after the second, rtrim midway between the
       two flips, into the lane and the ring
   * - deskew
     - the deskew code from the run tracker, into the lane and the ring; a
       lane with no passing code fails (deskew)
   * - align
     - the scan start: mon_phase, mon_deskew and the monitor copy bits
   * - each level read
     - the level into the ring; after the last, the amp trim back into the
       monitor
   * - width up, width down
     - the upper open position; then the width and its middle, where the
       height is read
   * - eye up, eye down
     - the upper and lower codes of the eye

The ring keeps every code and result that is only read back: the trims as
trained, rtrim, the data deskew code, the scan start, the levels, the eye,
the width and the reference flips. A lane's analog codes stay in its own
registers, which the ring copies, and the four data trims of a lane that
fails read as trained up to its failure.

The deskew rule follows the runs of the sweep as they come. Every lane
sweeps the same code in step, so a lane keeps only whether the last code
passed, the start of the present passing run (in its search register), and
one code (mark): the first failing code, until the first passing run with
failing codes on both sides ends, when mark takes the code after it. A
passing run shorter than HALF_UI/2 codes with failing codes on both sides
counts as failing, because a code at the edge of a crossing can pass one
count by chance. The code is the centre of the earliest passing run with
failing codes on both sides. Where there is none, it is the centre of the
failing run, from mark to the code before the passing run that ends the
sweep (or to code 63), moved by HALF_UI codes, earlier where that stays in
range. A sweep with no
failing code takes code 32. The rule is mirrored by deskew_centre() in
laceye/training.py.

Every state has its own time-out, derived from its own counts: the cycles of
one measurement (its settling count, its sample count and 6 cycles) times
the power of two at or above twice its measurements, plus 2,048 cycles for
the lane-serial work. The table gives the factor of each state.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30

   * - State
     - Factor
     - Cause when it passes
   * - mon_trim, ref_sweep, pad_trim, width up and down
     - 32
     - trim (pad trim: margin trim), width: eye
   * - data_trim, deskew
     - 128
     - trim, deskew
   * - framing
     - 64
     - framing
   * - levels
     - 256
     - level
   * - eye up and down
     - 16
     - eye
   * - eye centre
     - 2
     - eye
   * - align
     - 256 cycles
     - align

A time-out before a lane is trained fails the lane with the state's cause
and ends training. One in the margin scan sets the margin cause and ends the
scan. STATE_TIMEOUT reads the time-out of the present state.

3.6 Neighbouring lanes
----------------------

Lane i sends the shared PRBS7 or PRBS31 stream delayed by 8 i bits, so
adjacent lanes are 8 bits apart during the deskew sweep and the eye scan and
never share a phase of either sequence. The fixed patterns are one word
shared by every lane.

4 Registers
===========

The registers are 32 bits wide on APB (paddr[11:0], pslverr low). Writes
and global reads take no wait states. A lane word is read when its lane is
at the head of the result ring: pready stays low while the ring turns to
the lane, one cycle a lane in one direction (up to 15 cycles), and while a
lane-serial pass runs (16 cycles). Reading the words of a lane in turn
therefore waits only for the first. The global registers are given below,
with their reset values.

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
       margin scan, [5:4] pattern (0 PRBS7, 1 PRBS31, 2 tx_data; 3 sends
       zeros)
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
     - [7:0] SETTLE, [15:8] REF_SETTLE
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
     - TIMEOUT
     - 25000
     - [15:0] TIMEOUT_TOTAL of training, core cycles
   * - 0x024
     - STATE_TIMEOUT (read)
     - 6912
     - [17:0] time-out of the present state, [27:24] the state
   * - 0x02C
     - TRAIN_CYCLES (read)
     - 0
     - [19:0] core cycles from the end of the lock wait to the end of
       training

Each lane has eight read-only words at 0x200 + 0x20 lane, given below.
Trim codes are sign-magnitude as they go to the slicers (bit 6 set for a
positive code, rtrim bit 5), and levels are signed 8-bit DAC code
differences from the idle pad. Codes and results read as the lane-serial
circuit put them into the result ring (section 3.5), and keep their reset
values until then.

.. list-table::
   :header-rows: 1
   :widths: 8 14 60

   * - Offset
     - Name
     - Fields
   * - 0x00
     - STATUS
     - [0] trained, [1] failed, [2] margin scan done, [3] margin scan
       failed, [6:4] cause, [10:8] margin cause, [20:16] state, [27:24]
       state that failed. Causes: 0 none, 1 trim, 2 deskew, 3 framing,
       4 align, 5 timeout, 6 level out of the DAC range, 7 eye scan.
   * - 0x04
     - TRIM
     - [6:0] trim0, [14:8] trim1, [22:16] trim2, [30:24] trim3
   * - 0x08
     - MONITOR
     - [6:0] trim_mon on the amp, [14:8] trim_mon on the pad (0x40 until
       the margin scan trims it), [21:16] rtrim
   * - 0x0C
     - DESKEW
     - [5:0] data deskew, [12:8] bit-slip, [16] word delay, [22:20]
       mon_phase and [29:24] mon_deskew where the eye height was read
   * - 0x10
     - LEVELS
     - [6:0] idle pad code (the first that decides 0), [15:8] ones,
       [23:16] zeros, [31:24] alt
   * - 0x14
     - EYE
     - [7:0] height in DAC codes, [15:8] width in deskew codes, [22:16]
       upper code, [30:24] lower code
   * - 0x18
     - ERRORS
     - [15:0] failing words while the mission pattern is checked (the count
       stops at 65,535), [31] checker locked. The counts are kept in a ring
       of their own, which turns every cycle while errors are counted and
       otherwise on a read, so a read of ERRORS waits up to 15 cycles for
       its lane. Each lane holds
       the failing words of the last 16 cycles, which the read adds.
   * - 0x1C
     - FLIPS
     - [5:0] lowest and [13:8] highest slicer flip of the reference
       searches (rtrim -31 is 0), [22:16] eye centre code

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
benches/logic/test_logic.py in one simulation, while Yosys counts the
generic cells (section 7). The shim benches/logic/logic_shim.sv makes ckw and
ckw_rx (2 GHz, ckw_rx 180 ps later) and moves one 32-bit word a lane a core
cycle between cocotb and the 8-bit ports, and benches/logic/asap7_cells.sv
gives Icarus a model of the kit's buffer cell. cocotb steps the lane model
(laceye/model/link.py) once a core cycle, and the model applies every code
after its measured latency.

Most cases run on the hand-set nominal lane of laceye/model/nominal.py. The
R5 cases with a complete failing run use the same lane with a 1.1 ps deskew
step (70 ps of range, as at the fast corner), and the scan case a 90 ps
mon_phsel delay. The G6 cases put the trim tables and offset sensitivities of
a corner into the nominal lane. Those tables are test inputs in
tests/cases/trim_tables_CORNER.json, generated once by ``make trim-tables``
(benches/logic/trim_tables.py, which calls the block runs of
laceye/characterise.py at each corner, about 100 to 120 CPU seconds a
corner) and committed, with a first line that names their generator.

Cases that need the same register settings and decision latency share one
run, each on its own lanes with its own model, seed and offsets: G6 at ff
with H2 and G5, and G6 at tt with G6 at ss. A lane then sees what it would
see in a run of its own case. H5 runs alone, because its added latency
would put its lanes whole words behind the others at word alignment, and
so does G4, which changes the pattern after training.

The bench prints one line a case, the worst residual of each corner,
cells = N with the Yosys command, cpu_s = N, failures = N and
unknown_outputs = N, and exits non-zero when it could not run. The cases are
listed below with what each checks. Every case passed in the run of
section 6.1.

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
   * - nominal: reference midway
     - the flips within one code of those of the model's offsets, and
       rtrim within one code of their midpoint (G5)
   * - nominal: level reads
     - runs of 16 within 3 codes of the pad levels, idle within 3 codes of 64,
       0 < alt < ones
   * - nominal: eye
     - height equal to upper less lower code, scan width within 0.15 UI and
       height within 30 % of the model's eye
   * - nominal: PRBS7 and PRBS31
     - no failing word in 400 cycles of either pattern, checker locked and
       received stream toggling
   * - nominal: word alignment
     - a count sent on tx_data arrives on all 16 lanes in the same core cycle
   * - S4
     - adjacent lanes send PRBS7 at different phases in the deskew sweep and
       the eye scan
   * - nominal: training time
     - training_us below 40, and TRAIN_CYCLES within 4 cycles of the
       bench's own count from the lanes' start to their end (G5)
   * - trim range
     - a +200 mV slicer offset on lane 5 fails that lane in data_trim with
       cause trim, the other 15 train, training_us is the time-out and
       TRAIN_CYCLES agrees with the bench's count (G5)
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
   * - G3
     - SETTLE raised to 64: the trim states take more than the old shared
       time-out of 4,000 cycles, and 4 lanes still train within 4 mV
   * - G4 stuck lane
     - lane 2's received words forced to zero after training: its checker
       counts failing words and does not lock, the others stay clean
   * - G4 wrong pattern
     - CTRL.pattern 3: every lane's checker counts failing words and none
       locks
   * - G5 reference reach
     - a ref offset 60 mV beyond the reference trim's reach fails lane 1 in
       ref_sweep with cause trim, the others train
   * - G6 tt, ss, ff
     - 8 seeded lanes on each corner's trim tables train, and every data
       trim lies within half its local step plus 3 mV (twice the noise) of
       the flip from the model's offsets

The reference deskew maps of the R5 and H4 cases come from a sweep of a fresh
model in Python at the trained trims, and the expected code from the rule in
laceye/training.py.

6.1 Figures
-----------

The figures below are from one run of benches/logic.py on this tree, on
the model (no transistor corner bears on them), with the RTL built in
Icarus 13.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - failures, unknown_outputs
     - 0, 0
   * - training_us of 16 nominal lanes
     - 10.08 (TRAIN_CYCLES 5,039, the bench's own count 5,038)
   * - worst trim residual of the 16 nominal lanes (data, monitor, pad)
     - 1.59, 1.13 and 1.56 mV
   * - worst data trim residual on the trim tables, 8 seeded lanes each
     - tt 1.62 mV, ss 2.01 mV, ff 1.98 mV
   * - G3 trim states at SETTLE 64, 4 lanes
     - 4,930 cycles against the old 4,000, every lane trained, worst residual
       0.93 mV
   * - cpu_s of the whole bench, Yosys included
     - 296 (255 s of wall time with Yosys beside Icarus, load average 4 to 6
       on 8 cores); 259 in the clean-clone CI run of README section 4, with
       every other figure of this table the same

The CPU time of the bench varies by about a quarter with the load of the
machine: two runs of the same cases on the logic before its last two
changes (the vector checker flags and one timer while the bench polls
STATUS) gave 357 and 322 CPU seconds. Yosys takes about 40 of them. In a
profile of the nominal case, Icarus took about 60 % of the time, the lane
model 24 % and the cocotb loop around it the rest.

One training of 16 seeded nominal lanes with the margin scan through
laceye/training.py took 60.5 CPU seconds (14,620 core cycles), against 79
for the logic before this part measured the same way on the same machine.

The planted fault tests/faults/trim_step.patch inverts the step of the
successive approximation search. On a copy of the tree with the patch
applied the bench gave failures = 27 in 96 CPU seconds. Every lane fails
trim in mon_trim, and only the reset case passes.

7 Synthesis
===========

The bench synthesises phy_top with the command below (Yosys 0.69 with its
built-in read_slang, generic gates, the kit's buffer cell read from its
Liberty as a black box), which ``make synth-logic`` runs alone.

.. code-block:: sh

   yosys -p "read_liberty -lib $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz;
             read_slang rtl/*.sv --top phy_top; synth -top phy_top; stat"

The result is 23,455 generic cells (flattened, as the command above runs),
below the 25,000 cells that design review G1 set. The logic before this
part had 30,876 and the logic with sixteen sequencers 82,845. The table
gives a run of the same command with --keep-hierarchy added to read_slang,
which keeps the modules apart and gives 24,505 cells in all, because
nothing is shared across module boundaries.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 16

   * - Module
     - Copies
     - Cells each
     - Before this part
   * - lane_datapath (in lane_train)
     - 16
     - 569
     - 768
   * - lane_train (sequencer, lane view, lane-serial circuit, result and error rings)
     - 1
     - 5,827
     - 3,199
   * - phy_regs
     - 1
     - 1,336
     - 5,119
   * - gear_rx
     - 16
     - 243
     - 276
   * - prbs_check
     - 16
     - 136
     - 181
   * - gear_tx (with the pattern mux)
     - 16
     - 74
     - 92
   * - prbs_gen
     - 1
     - 163
     - 290
   * - phy_top (TX fixed word and selects, alignment, control)
     - 1
     - 825
     - 2,789

About a third of the cells are flip-flops (7,700): the two rings hold
2,224, the lane datapaths about 120 a lane, and the gearboxes and checkers
about 190 a lane. A 16-way mux costs Yosys about 30 generic cells a bit, so
only the 36 bits of live lane state that the lane-serial circuit and the
registers must see pass the lane view, and every code and result that is
only read back is kept in the result ring, where it costs one flip-flop a
bit and a lane.
