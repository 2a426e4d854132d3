.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ---------------------------------------------------------------------------

=====================
Design review of laceye
=====================

1 Findings
==========

The plan was read by reviewers who had no part in it, working concrete cases
through it by hand. Each finding was fixed in the plan before design. The table
below gives each failing case in short, its severity, the fix, and the run or
test that covers it now. A finding whose cover is not built yet says so, and
the missing part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Four stages locked to a full period give four phases, because the
       complement of stage k switches with the true output of stage k+2.
     - misses the eight phases
     - Lock the line to half a period against ckn (31.25 ps a stage).
     - ``make bench-dll`` (benches/dll.py): eight phases and their spacing.
       At tt, ss and ff the line locks at 125.8, 126.4 and 124.6 ps with steps of 28.8 to 35.5 ps (schematic, dll bench of the clean CI run of README section 4, rows dll_lock_delay and dll_phase_step_min/max in signoff/lane.toml; the largest step at ff misses its 34.25 ps row, signoff/pending). Covered.
   * - R2
     - Gating until both inputs have an edge pairs the first reference edge
       with the first feedback edge, which reads late forever and rails vctrl.
     - blocks the lane
     - dll_pd ignores the first reference edge after reset.
     - benches/dll.py from reset and from the maximum-delay end. From reset the line locks within 3.9, 7.4 and 2.1 ns (runs of 10, 12 and 7 ns), and from vctrl = 0 at 126.8, 126.0 and 124.6 ps at tt, ss and ff (schematic, dll bench, 5.5 ns run; row dll_lock_delay_maxstart). Covered.
   * - R3
     - A 53 % duty cycle from clk_rxbuf spreads the even phases by 11 ps,
       which one shared deskew code cannot remove.
     - misses margin
     - clk_rxbuf duty cycle held to 50 ± 1 %.
     - ``make bench-clk_rxbuf``. ckp duty 49.63, 50.51 and 49.37 % and ckn 50.27, 49.59 and 50.53 % at tt, ss and ff (schematic, clk_rxbuf bench, rows clk_rxbuf_duty and clk_rxbuf_duty_n). Covered.
   * - R4
     - Deskew from kit inverters and ideal loads would span 155 to 230 ps at
       slow, so the 4:8 slack and the monitor capture fail there.
     - blocks the lane at slow
     - Deskew stages are dll_stage replicas under the DLL's vctrl with
       switched MOS-gate loads.
     - ``make bench-deskew CORNER=...`` at slow and fast, and
       ``make bench-deser``. The deskew (four starved inverters under
       vctrl) spans 66.7 to 155.7 ps at ss and 44.0 to 135.8 ps at ff with
       largest steps of 2.15 and 2.74 ps and one reversal at code 32 (deskew
       bench, design review C3). The
       deser bench at ss sweeps the deskewed phases with ideal stand-ins
       from 40 to 160 ps in steps of 10 ps and checks every word (13 runs):
       the 4:8 retiming keeps
       56.7 ps of setup and 62.2 ps of hold with 0 errors in 832 bits
       (schematic, rows deser_setup_margin, deser_hold_margin and
       deser_errors at ss in signoff/lane.toml, at least 50 ps each). The
       logic picks the rx_monret copy from the phase select and the monitor
       deskew code with a table made from the block runs, and no pair leaves
       the picked copy within 30 ps of its capture edge at any corner
       (model); rx_monret itself over every phase and code pair is not run
       on transistors (signoff/pending, review_r4).
   * - R5
     - Midway centring between failing edges lands on the crossing when the
       sweep cuts the eye or holds two eyes.
     - blocks the lane
     - Centre of a passing run with failing codes on both sides, else the
       failing run moved by half a UI.
     - Logic bench (benches/logic.py, the model's hand-set lane): cases R5
       pass-fail-pass, fail-pass-fail and an eye cut at the low and at the
       high end of the deskew range. Each lane is centred within one code of
       the rule's answer. Covered.
   * - R6
     - PRBS7 gives no word mark, so bit-slip cannot align words.
     - blocks the lane as a data path
     - Framing word 0x0000FFFF before PRBS7.
     - Logic bench case R6: lanes 1 to 3 UI apart take bit-slips 9 to 12
       against 8 and deliver aligned data on all 16 lanes. After H4 the
       framing word is sent after the deskew sweep, at the final code.
       Covered.
   * - R7
     - Level reads of runs of 16 at the amplifier output fall beyond the DAC
       reach and the amplifier clips.
     - misses the level reads
     - Levels are read at the pad through mon_inmux.
     - Logic bench case on the model's hand-set lane: levels of runs of 16
       read at the pad as +48 and -49 codes against ±48.6 expected on all 16
       lanes. The model bench reads them on every seeded lane at every corner
       as part of training but holds no figure to them. On transistors at
       typical ``make level-read`` (benches/level_read.py, outside CI) trims
       the monitor again on the idle pad and reads the pad at the end of runs
       of 16 ones and zeros and in 1010 through the transistor transmitter
       and channel, each decision from a reset of the circuit: idle at code 63
       after a trim at 64, runs of 16 ones at +54 and zeros at -54 codes
       from it against about ±56 expected (datasheet, section 4.7). The
       earlier 16-code offset came from the bench, which started each later
       decision from the previous one's channel state. The 1 of 1010 reads
       at -4 codes against about +28, not explained, so the cover stands in
       signoff/pending (review_r7).
   * - R8
     - An NMOS-input StrongARM cannot decide near 0.15 V at slow within its
       125 ps half period.
     - misses a DAC span row at slow
     - mon_slicer with complementary NMOS and PMOS input pairs.
     - ``make bench-mon_slicer`` at 0.15 V and 0.55 V. Right decisions within 92.0 ps at 0.15 V and 79.9 ps at 0.55 V at ss, 78.9 and 69.4 ps at tt, 62.7 and 52.5 ps at ff, and 93.3 ps at 0.15 V at ss and -40 °C (schematic, rows mon_decision_low/high and mon_right_low/high). The monitor's trim is in mon_dac, so its decision no longer depends on the trim code. Covered.
   * - R9
     - Five magnitude bits cannot hold a 4 mV step and ±75 mV range over the
       corners' 2.0 to 2.6 times spread of trim gain.
     - degrades margin
     - Six magnitude bits and a sign.
     - ``make bench-slicer``: trim range and largest step. Range 98.7, 117.3 and 81.9 mV and largest step 3.4, 3.6 and 3.6 mV at tt, ss and ff (schematic). The monitor's trim, a uniform shift of mon_dac's string, reaches 144.3, 137.3 and 151.6 mV with steps of 5.1, 4.6 and 5.2 mV (L2). Covered.
   * - R10
     - The DAC reach depends on where ref sits against vdd/2.
     - thin margin on the DAC span rows
     - The span is taken about the monitor's trimmed zero at code 64.
     - The dac bench (benches/dac.py) at every corner, the monitor trimmed
       at code 64 on the idle line first: spans 201.1 and 199.3 mV about the
       trimmed zero at tt, 191.0 and 185.1 mV at ss and 209.9 and 210.8 mV at
       ff, largest step 3.19, 3.00 and 3.39 mV, no reversals, every flip
       found (schematic, rows dac_span_below, dac_span_above, dac_step,
       dac_monotonic and dac_flips_found). The monitor's trim moves the
       whole string, so it does not bend with common mode (doc/failures.rst,
       sections 19 and 21). The planted dac_unit fault fails dac_step.
       Covered.
   * - R11
     - A linear pulse response through rx_amp overstates run levels by up to
       1.6 times because the amplifier limits.
     - risk to model agreement
     - The model applies the amplifier's static transfer curve.
     - The model applies rx_amp's static curve after its linear response
       (laceye/model/amplifier.py), held by model_eye_agreement in the lane
       bench at every corner. The model's monitor-scan eye is 2.1, 35.5 and
       17.7 % from the transistor eye at tt, ss and ff (lane bench of the
       clean CI run, 127 bits): unmet at ss, where the transmitter itself is
       not linear, and listed in signoff/pending. At tt and ff the scan
       passes at every DAC code, so the model eye there is the DAC's reach.
   * - R12
     - The planted trim capacitor fault could not move training_time, and CI
       was over its aim.
     - fault uncaught
     - training_us prints the time-out for a failed lane, and CI is budgeted.
     - The trim_unit fault (tests/faults/trim_unit.patch) makes seeded
       lanes fail trim, and the model bench then prints the time-out of
       50 us for training_us at every corner. It stays on the model bench,
       the shortest bench that prints the training_time it must move. The
       CI time is in
       the README (75.9 CPU minutes, section 4). Covered.
   * - R13
     - Pull-up and pull-down impedances of 55 and 45 ohm move the data mean
       9 mV from the idle level that trim nulls.
     - degrades margin
     - Pull-up and pull-down within 3 % at every corner.
     - tx_driver bench, row tx_driver_imbalance (at most 3 %) in
       signoff/lane.toml: 0.33, 2.04 and 1.76 % at tt, ss and ff
       (schematic). Covered.
   * - R14
     - The clock lane's own crosstalk is in no budget (about ±7 ps).
     - degrades margin
     - Budget of 7 ps peak, taken into the model.
     - The lane bench prints clock_edge_spread_ps with both aggressors
       switching, held by the row clock_edge_spread (at most 7 ps) in
       signoff/lane.toml at every corner: 3.38, 5.80 and 2.43 ps at tt, ss and ff
       (schematic) with the 50 ps high-pass clk_rxbuf (doc/failures.rst,
       section 15). Covered. Its duty is set open loop, so the DLL's longest
       phase step at ff is 35.5 ps (R1, signoff/pending).

2 Second review
===============

A second reading of the plan and the specification found the cases below.
Nothing was simulated for them, so each was checked against the design as it
stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Framing before the deskew sweep can leave the final sampling point in
       the next bit, so every word is rotated by one bit while a
       self-synchronising checker passes.
     - blocks the lane as a data path
     - Framing runs again at the final deskew code, and the lane is marked
       trained only when the framing word is received there.
     - Logic bench case H4: lanes whose reset deskew code samples a
       crossing train, because framing runs only at the final code and the
       lane is marked trained only when the framing word is received there.
       Covered.
   * - S2
     - A framing word that repeats every 32 UI aligns lanes only modulo one
       word, so lanes can deliver data from different core cycles.
     - blocks the lane as a data path
     - A single marker word on all lanes in one core cycle after framing, and
       early lanes delayed by one word.
     - Logic bench case S2: ten lanes take a word delay of 1 and six of 0,
       and all 16 deliver data from the same core cycle. Covered.
   * - S3
     - Sixteen per-lane TX word-clock dividers can leave reset in opposite
       phases.
     - corrupts data on some resets
     - One clk_div2 for all lanes on each side (ck0 to ckw, ph0 to ckw_rx),
       with its reset release retimed on its input clock. tx_ser8to4 takes
       ckw as an input.
     - Built. The lane deck runs both common dividers, and the transmitter
       bench checks the words against the ckw phase after the reset
       release. Fixed.
   * - S4
     - Identical PRBS generators leaving reset together make neighbours
       switch with the victim, so training centres on late edges.
     - degrades margin
     - Adjacent lanes use different seeds or separated offsets during deskew
       and margin scans.
     - Logic bench case S4: the patterns of all 30 adjacent pairs differ
       during the deskew sweep and the margin scans. The lane deck drives its
       neighbours with other seeds. Covered.
   * - S5
     - Mismatch between the four sampling phases is neither budgeted nor
       simulated, and one shared deskew code cannot correct it.
     - degrades margin
     - Fixed mismatch seeds on the clock buffer, DLL, distribution and the
       four deskew lines, with the phase errors carried into the budget and
       the model.
     - The clock_path bench (benches/clock_path.py) at every corner: three
       fixed seeds on every matched device of clk_rxbuf, the DLL, the pump,
       the routes and the deskew lines, the DLL relocked per seed. Far-lane
       steps 20.5 to 37.6 ps at tt, 15.4 to 38.5 ps at ss and 21.8 to 39.0 ps
       at ff, data clock spacing 54.1 to 69.6, 51.7 to 72.5 and 50.6 to
       71.0 ps (schematic, rows clock_path_*, in signoff/pending after three
       recorded attempts, doc/failures.rst, section 22). clk_rxbuf's idle
       clamp gives every seed the same rest state, so the bench runs. The deskew lines'
       own errors enter the model's seeded lanes. Not met.

3 Found during design
=====================

The block designs brought up the cases below, which neither reading of the
plan had found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - ck0 and ph0 dividers had no home among the leaf blocks, and ckw_rx
       must be common to all lanes.
     - blocks the lane
     - clk_div2 is a leaf block, one on each side (S3).
     - Built and in the lane deck.
   * - D2
     - rx_amp and its replica in rx_refgen are not matched by trim: ref
       moves by about 2.4 mV per mV of threshold shift, which gives about
       50 mV sigma of ref against the idle amplifier output with the 1/5
       scale replica. The data slicer trim (±98 mV at tt) must absorb it as
       well as the slicer's own offset.
     - degrades margin, can fail trim
     - Fixed with L1: a 3/5-scale replica with its own reference trim,
       trained before the data slicers.
     - Slicer bench (benches/slicer.py), 30 seeds over rx_amp, rx_refgen and
       the five slicers together: ref against the idle amplifier output
       has 32.7, 25.8 and 38.0 mV sigma at the slicer at tt, ss and ff, and
       the reference trim covers 4.88, 4.09 and 4.84 sigma (schematic).
       Covered.
   * - D3
     - The SST driver cannot hold 50 ohm ±15 % over corners, because the
       ideal resistors alone spread ±20 % and the transistors move the same
       way (62 ohm at ss, 38 ohm at ff).
     - degrades margin
     - Not fixed. A segmented driver with an impedance code would be needed;
       pull-up and pull-down still match within 3 % (R13).
     - tx_driver bench at every corner. Listed in signoff/pending.
   * - D4
     - After 400 um of repeated distribution the eight phases at the far
       lane are 29.5 to 35.8 ps apart at tt, against 28.9 to 33.6 ps at the
       DLL, so one sampling phase is about 4.5 ps from its place.
     - degrades margin
     - Not fixed. The complementary stage outputs arrive early after the
       repeaters; matched loads on both outputs of every stage, or a duty
       and phase correction in the route, are the candidates.
     - The clock_path bench prints the far-lane steps with and without
       mismatch (rows clock_path_phase_step_min and _max), and the lane
       bench prints them at every corner. Not met, in signoff/pending.
   * - D5
     - A deskew line of pseudo-differential dll_stage replicas needed about
       twice the devices and a longer code-0 delay than the retiming window
       allows, and one loaded stage adds at most 30 to 40 ps at 4 GHz.
     - blocks the lane
     - Four single-ended starved inverters under the DLL's vctrl, each one
       side of dll_stage, with loads split over odd and even nodes to hold
       the duty cycle. The step still follows the locked stage delay.
     - deskew bench at ss and ff (step 2.15 ps at ss, range 91.9 ps at ff;
       the reversal at code 32 is C3). Covered.
   * - D6
     - tx_ser8to4 had no word register, so words launched by one register
       on ckw broke every lane (33 errors in 120 bits at tt).
     - blocks the lane
     - Word retimed on the lane's own word clock.
     - tx_path row tx_word_errors, both taps.

4 Review of the first lane
==========================

The first lane, with every block as transistors and closed at the typical
corner, was read again as a design review: netlists, benches, the lane deck
and its figures. The table gives each finding and what now covers it. Figures
marked as estimates are hand calculations from the netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The fifth-scale replica in rx_refgen against rx_amp gives about
       54 mV sigma of ref against the idle amplifier output at the slicer at
       typical (estimate), so roughly one lane in eight would fail its data
       slicer trim. The slicer bench seeded only rx_slicer.
     - fails lanes
     - rx_refgen has its own reference trim (rtrim, sign and five magnitude
       bits) and decoupling to both rails. The reference is trimmed before
       the data slicers, midway between the lowest and highest slicer flips.
     - Slicer bench at every corner, 30 seeds over rx_amp, rx_refgen and all
       five slicers, trimmed in the logic's order: worst residual 3.5, 3.5
       and 3.5 mV at tt, ss and ff, raw 84.5, 57.5 and 128.5 mV, no slicer
       out of range; reference trim step 5.8, 4.2 and 7.4 mV at the slicer
       (rows ref_trim_step, ref_trim_cover, slicer_out_of_range). The model
       lanes are seeded the same way (laceye/model/mismatch.py). Covered.
   * - L2
     - The monitor, trimmed on the idle line against DAC code 64, must also
       absorb the amplifier's idle output against vdd/2, about ±65 mV at fast
       (estimate), so about 3 % of lanes would fail its trim.
     - fails lanes
     - The monitor trim range covers 4 sigma of its whole idle-line offset at
       the weakest corner.
     - Slicer bench rows mon_trim_cover: the monitor's trim reaches 144.3,
       137.3 and 151.6 mV against an idle-line offset of 7.6 ± 21.8,
       -26.7 ± 19.1 and 41.6 ± 24.7 mV at tt, ss and ff, 6.29, 5.80 and 4.46
       sigma (schematic). The dac bench runs nominal devices; the seeded run
       of amplifier and monitor is the slicer bench's. Covered by the slicer
       bench.
   * - L3
     - The TX word clock reaches the other 15 lanes as a lumped capacitor, so
       a far lane misses the half-word select of tx_ser8to4.
     - blocks far lanes
     - The TX phases and ckw are distributed to every lane on matched
       repeated routes, and the lane deck's data lane is the far lane.
     - tx_dist.sp carries the four TX phases and ckw to every lane on
       matched routes, and the lane deck's data lane is the far lane on both
       sides. The tx_path bench runs the far lane: ckw setup 69.0, 45.9 and
       83.8 ps at tx_ser8to4 and 0 errors at tt, ss and ff (schematic, rows
       tx_far_lane_errors and ckw_window_margin). Covered.
   * - L4
     - The error-free deskew window at typical was 0.2 to 0.43 UI against a
       0.763 UI folded eye, because the four deskewed data clocks were up to
       ±3.7 ps from their places, the received clock carried 4.2 ps of
       crosstalk jitter and the slicer has an aperture.
     - misses margin at slow
     - Data phases within ±1.5 ps at the deskew outputs, less clock jitter at
       the receiver, and the aperture measured and held.
     - Partly. The lane bench prints each data slicer's errors and the spacing
       of the four deskewed data clocks at every corner (lane bench: 0 errors
       on every slicer at every corner; dk0 to dk3 spaced 61.0 to 64.0 ps at
       ss, 59.9 to 65.7 ps at tt and 59.3 to 66.8 ps at ff, schematic, 127
       bits). The clock_path bench holds the spacing without mismatch to
       62.5 ± 1.5 ps (60.5 to 64.6 ps at tt, 61.7 to 63.4 at ss, 59.7 to
       65.6 at ff, see S5), the aperture bench
       holds the aperture to a quarter UI (16.3, 21.3 and 11.8 ps at tt, ss
       and ff), and the clock jitter is cut by the high-pass clk_rxbuf (R14);
       all but the jitter stand in signoff/pending. ``make lane-codes`` now writes each
       data slicer's window beside the model's, but was not rerun on the
       present circuits (review_l4_sweep).
   * - L5
     - TX and RX share one ideal supply, so a TX/RX supply skew and supply
       noise through ref were never seen.
     - degrades margin
     - TX and RX supplies of their own in the lane deck, with crossed-corner
       runs.
     - The lane deck has vdd_tx and vdd_rx. A run with the TX at 0.735 V and
       the RX at 0.665 V made 10 errors in 135 bits on codes trained at
       0.70 V, and a -35 mV RX step mid-run made none (datasheet, section
       8); the skewed case stands in signoff/pending (crossed_supply_lane).
   * - L6
     - The clock path carries no mismatch, and the far-lane phase steps at
       slow were 21.0 to 34.8 ps.
     - degrades margin
     - delvtrand on every matched device of the clock path, and a fixed-seed
       run of it held to 31.25 ± 3 ps at the far lane.
     - delvtrand on clk_rxbuf, the DLL stages, pump mirrors, routes and
       deskew lines, and the clock_path bench (S5). Not met, in
       signoff/pending.
   * - L7
     - The lane bench locked the clock lane for 12 ns and carried on 5.7 ps
       off lock at slow.
     - blocks the slow lane
     - The locked vctrl comes from open-loop runs of the delay line and a
       secant, and runs of the clock lane with vctrl held confirm it; the
       lane deck is the closed loop. A lock outside 125 ± 3 ps fails the
       bench.
     - laceye/lock.py in the lane and model benches: a secant lock outside
       125 ± 3 ps fails the bench, and the lane bench fails a lock outside
       125 ± 3 ps over its compared bits. The lane bench prints the lock
       figures at every corner: 124.58, 124.58 and 124.72 ps from the block
       runs and 125.21, 125.93 and 124.64 ps over the compared bits at tt,
       ss and ff (schematic, lane bench of the clean CI run). Covered.
   * - L8
     - The covers of R13 and R14 named DLL figures, R14 was called covered
       while pending, several device comments disagreed with their sizes and
       two benches kept a stale stand-in comment.
     - misleads a reader
     - Covers and comments corrected.
     - Read against this table and the device lines: the R13 and R14 covers
       now name their own benches, R14 is listed as pending where it
       misses, and the comments of dll_stage, clk_rxbuf, mon_phsel, dll_cp
       and the bench decks were corrected to the sizes. Covered.
   * - L9
     - The channel's delay of 6.7 ps/mm is a stripline's, and the skin
       branches raise the impedance to about 90 ohm below 0.3 GHz.
     - model fidelity
     - A microstrip's delay of about 5.3 ps/mm and an impedance near 50 ohm
       from 0.1 to 16 GHz.
     - 5.31 ps/mm at 8 GHz and sqrt(L/C) of 44.2 to 56.4 ohm from 0.1 to
       16 GHz with 190 pH/mm of skin inductance at DC (tests/test_channel.py,
       test_delay_per_mm and test_impedance_from_0p1_to_16ghz). Covered,
       within ±15 % rather than closer, because 5 dB at 8 GHz needs at least
       100 pH/mm of skin inductance at DC (doc/failures.rst, section 13).

5 Review of the revised plan
============================

The plan as revised after the first lane was read once more. The table gives
each finding and its cover. Figures are hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H1
     - A DLL lock from reset in every bench that needs vctrl costs about
       13 CPU minutes a run, about 100 CPU minutes over the CI budget.
     - misses the CI aim
     - The lane and model benches find the locked vctrl by a secant over
       open-loop runs and confirm it in a short closed-loop run. The lock
       from reset stays in the DLL bench.
     - laceye/lock.py: two open-loop runs of the delay line and a secant,
       then at most three runs of the whole clock lane held at the found
       vctrl on a bench capacitor, which give the far-lane phases (about
       35 CPU s a corner alone at tt instead of 13 CPU minutes). The lane deck itself
       is the closed-loop run, and the lane bench fails a lock outside
       125 ± 3 ps over the compared bits. The CI time is in the README.
       Covered.
   * - H2
     - A reference trim set where the mean decision flips lands on the median
       slicer, so an outlying slicer leaves its range (1.6 % of lanes at
       fast in a Monte Carlo of offsets).
     - fails lanes
     - ref midway between the lowest and highest flips, in steps of 8 mV or
       less.
     - Logic bench case H2 (offsets spread as -40, -35, -30 and +75 mV
       scaled to the hand-set trim range): ref midway, every slicer trimmed
       within 1.5 mV. The model bench trains 16 seeded lanes at every corner
       and the slicer bench trims 30 seeded lanes the same way. Covered.
   * - H3
     - The monitor trimmed on the amplifier output is off by the amplifier's
       idle offset on the pad, which can clip a level read.
     - misses the level reads
     - The monitor is trimmed again on the idle pad before the level reads.
     - Logic bench level reads with the monitor trimmed again on the idle pad
       (trim_mon_pad register). The transistor level read at typical is not
       built yet (signoff/pending, review_r7).
   * - H4
     - Framing before deskew can time out a good lane whose untrained code
       samples a crossing, because both transitions of 0x0000FFFF fall on
       one slicer.
     - fails lanes
     - Deskew first with the self-synchronising PRBS7 checker, framing at the
       final code. This changes the order given for R6 and closes S1.
     - Logic bench case H4: ten lanes whose reset code samples a crossing
       all train. Covered.
   * - H5
     - A model that applies codes at once hides a logic that counts too
       early.
     - degrades margin, uncaught
     - The model applies each code after the measured latency and ref
       settling, and the logic discards a settling count of decisions after
       every write.
     - The model applies each code after latency.decision_cycles and ref
       after its measured time constant (tests/test_model_link.py). Logic
       bench case H5: with both latencies raised by 8 core cycles every
       slicer still trims within 1.9 mV. Covered.

6 Review of the corners
=======================

The design after the corners part was read as a design review, with one
clean sign-off run and one short run of clk_rxbuf at ss and -40 °C. C
findings are circuits, G the logic and M the model and benches. The circuit
findings and M2 to M4 are fixed in a later part of the design, and each
stands in signoff/pending under its own key until then. The table gives each
finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - The four data clocks carry clk_rxbuf's duty error and the DLL's and
       deskew lines' mismatch, and the four slicers of a lane share one
       deskew code. The last interval takes 3/2 of any duty error, and over
       three seeds the spacing is 51 to 73 ps.
     - misses margin with mismatch
     - A closed-loop duty corrector in clk_rxbuf, one deskew code per
       slicer with training on each slicer's own errors, and the clock
       path's phase errors in the model.
     - Not built yet (signoff/pending, review_c1). The clock_path bench
       prints the spacing with mismatch at every corner today and misses
       its rows (clock_path_dk_spacing_min and _max).
   * - C2
     - rx_amp's gain gm·Rfb - 1 follows the resistor spread: 1.85 at ss
       with passives low and 7.2 at ff with passives high.
     - fails lanes at crossed corners
     - A bias whose gm tracks 1/R of the feedback resistor, so the gain
       stays within ±25 % over every crossing.
     - Not built yet (signoff/pending, review_c2 and crossed_amp_gain).
   * - C3
     - The deskew line's weights are tuned by hand for the slow corner on
       different stages, so they move with vctrl: a reversal at code 32 at
       ss and -40 °C and a step of 8.03 ps at ff, 125 °C and 0.665 V.
     - traps the deskew search at crossings
     - Every weight built from identical unit loads on the same node pair.
     - Deskew bench at the clock lane's lock, ss and ff (row
       deskew_step_min): one reversal at code 32 at both. Unit cells were
       built and withdrawn (signoff/pending, review_c3; doc/failures.rst,
       section 32).
   * - C4
     - Every offset is trimmed on the undriven line at the receiver's own
       vdd/2, but data arrive centred on the mean of both dies' levels: TX
       at 0.735 V and RX at 0.665 V gave 10 errors in 135 bits.
     - fails lanes between dies on different supplies
     - The data zero: after the idle trims, the reference trim moves to the
       midpoint of the monitor's reads of runs of 16 ones and 16 zeros.
     - Not built yet (signoff/pending, review_c4 and crossed_supply_lane).
   * - C5
     - The DLL pump current is a fixed multiple of the reference while the
       loop capacitor spreads, so the lock from the maximum-delay end does
       not settle within 5.5 ns at ff with passives high.
     - lock time at a crossing
     - A self-biased pump whose current follows the stage current, and
       vctrl to the deskew lines through a buffer.
     - Not built yet (signoff/pending, review_c5 and crossed_clock).
   * - G1
     - phy_top was 82,845 generic cells against 25,000 planned: sixteen full
       sequencers, a 4,096-bit AND-OR read tree and a 32-bit population
       count in every checker. The stock flow took 145 CPU minutes before
       detailed routing on it.
     - blocks the flow in CI
     - One sequencer for every lane with a small datapath a lane, a result
       ring read through one indexed lane mux, a checker that counts
       failing words, one shared PRBS stream and TX pattern word.
     - The logic bench prints the flat Yosys count of phy_top (cells =
       23,455, doc/logic.rst, section 7). The flow's run time is measured
       in the next part of the design (signoff/pending, flow_script).
   * - G2
     - core_clk and tx_clk came straight off divider registers, and the
       gearbox crossings had no constraint, so the flow's tree builder lost
       the generated clocks and timed the crossings at 500 ps.
     - blocks the flow
     - A clock buffer cell of the kit (BUFx4_ASAP7_75t_R) after each
       divider, at u_core_clock/u_cell and u_tx_clock/u_cell, where the
       generated clocks are defined; the constraints file with the flow.
     - The buffer cells are in the RTL (rtl/clock_buffer.sv). The
       constraints and the flow bench at slow and fast are not built yet
       (signoff/pending, flow_script and the flow rows).
   * - G3
     - The monitor trim, reference sweep and data trims shared one time-out
       of 4,000 cycles against about 3,480 of work, so a settling count
       raised by 8 failed every lane with cause timeout.
     - fails every lane on a setting change
     - The reference by two binary searches, and a time-out per state
       derived from its own counts that records the state's own cause.
     - Logic bench case G3: SETTLE raised to 64, the trim states take 4,930
       cycles (more than the old 4,000) and every lane trains; the trim
       range and G5 cases assert the failed state and cause. Covered.
   * - G4
     - prbs_check locked on an all-zero stream and counted no errors, and
       the pattern mux defaulted to zero, so a dead lane or a wrong pattern
       code read as error-free.
     - a dead lane reads as good
     - The checker locks only on words holding both ones and zeros and
       counts an all-zero word as failing.
     - Logic bench cases G4 stuck lane (a lane's words forced to zero is
       flagged and never locks) and G4 wrong pattern (every lane counts
       failing words); the PRBS cases check that the received stream
       toggles. Covered.
   * - G5
     - The reference trim was compared with flips read from the RTL's own
       registers, training_us above 40 was set by the bench on any failed
       lane, and the trim-range case passed by about 4 %.
     - faults go unseen
     - Compare with flips from the model's offsets, check training_us
       against the bench's own cycle count, assert the failed lane's state
       and cause, and add a case beyond the reference's reach.
     - Logic bench cases nominal reference midway, nominal training time,
       trim range and G5 reference reach (60 mV beyond the reference trim's
       reach fails the lane in ref_sweep with cause trim). Covered.
   * - G6
     - The flip search took the lowest code at which a slicer decides 0, so
       every residual lay between zero and a whole step above the input; a
       seeded slicer was left at 4.22 mV at tt.
     - degrades the residual offset
     - Each trim takes the nearer of the two codes around its flip, from
       the fraction of decisions at both.
     - Logic bench cases G6 tt, ss and ff on the trim tables of each corner
       (8 seeded lanes each): worst data residual 1.62, 2.01 and 1.98 mV
       (model). The slicer bench trims the same way on transistors (worst
       residual 1.475, 1.572 and 1.572 mV over 30 seeds at tt, ss and ff,
       against 3.5 mV before). The trim steps near code zero are not made
       smaller than the mean step.
   * - M1
     - The model and lane benches shared block runs through a cache that
       left out the simulator, the device models and .spiceinit, and the
       lane bench made runs its model lane never used. CI took 268 CPU
       minutes.
     - breaks sign-off honesty, CI over budget
     - No cache. Each bench makes the block runs it needs; the lane bench
       has no mismatch probes and no closed-loop lock check, and the
       monitor trim table comes from a string model of nine operating
       points.
     - laceye/blockcache.py is removed, and each of the lane and model
       benches runs laceye/characterise.py in its own folder. The README
       gives each bench's CPU time at every corner and the total of the
       clean CI run: 75.9 CPU minutes and 12 min 34 s on 8 cores (README,
       section 4). At the CPU rate of the machine of the earlier runs the
       clock_path and dac benches would stay above their budgets
       (signoff/pending, bench_cpu). Covered.
   * - M2
     - The single-bit pulse is cut at 20 UI with up to 3 % of its peak
       left, the one-level is read before the step settles, and the pattern
       tables were fitted and scored on the same PRBS7 period.
     - the model's eye is unreliable
     - A settled linear response of 64 to 127 UI, rising against falling
       steps, and any pattern term scored on another pattern.
     - Not built yet (signoff/pending, review_m2).
   * - M3
     - The amplifier model is a static curve behind a small-signal linear
       block, 16 mV low at lone ones after a run of zeros.
     - the model's eye and training at ss
     - Fit the amplifier's dynamics on the large-signal waveform of the
       transmitter run.
     - Not built yet (signoff/pending, review_m3).
   * - M4
     - The 1e-12 margin assumes 0.3 ps rms jitter and 1.5 mV rms noise
       with nothing behind them, and no supply-induced jitter.
     - the stretch margin may be optimistic
     - Jitter and noise from .noise of each stage, and a bounded
       supply-induced term.
     - Not built yet (signoff/pending, review_m4). The model bench prints
       the assumed figures.
   * - M5
     - The model eye fell back to the folded eye when no scan ran, and it
       converted codes with the mean DAC step.
     - a figure from the wrong source
     - No fallback, and the eye from the DAC table at the scan's codes.
     - benches/lane.py fails a lane with no scan or a failed scan, and
       takes the eye from the DAC table between the scan's lower and upper
       codes (tests/test_lane_bench.py). Covered.
