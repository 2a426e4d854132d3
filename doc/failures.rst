.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
Design failures of laceye
===========================

Each entry is a failure seen in a simulation or test of this project, its cause
and the fix that was made. Figures are schematic unless marked otherwise.

1 Channel and package
=====================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - A .tran of the three coupled lines took about 22 s for 12.5 ns.
     - The first ladder had 50 sections and three dielectric branches
       (2,773 elements).
     - 40 sections and two dielectric branches (1,977 elements, about 15 s).
   * - The pulse check against the inverse FFT of S21 failed by 5 ps.
     - Peak times were compared on the 5 ps grid of the FFT.
     - The spectrum is padded to a 0.625 ps grid and the half-peak edge
       time is compared instead.

2 Receiver front end and monitor DAC
====================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - rx_amp bandwidth fell to 8.7 GHz at ss_0p665v_125c.
     - The mon_inmux gates and the monitor load on the amplifier output.
     - Amplifier grown from 12/16 to 15/20 fins with the feedback resistor
       lowered to 2.7 kohm, and the mux gates cut from 3/4 to 2/3 fins.
   * - The first rx_refgen replica drew 0.9 to 1.2 mA.
     - Its termination was scaled by only 4.
     - The replica is scaled by 5 in width with its resistors raised by 5.
   * - The mon_dac operating point failed at ff_0p735v_m40c (code 79,
       timestep too small).
     - Unselected tree nodes float at lvt leakage at -40 °C.
     - The tree switches are slvt, which costs about 0.16 mV of step at
       125 °C.
   * - The mean monitor reference moved with code by up to 3.6 mV at slow.
     - Monitor slicer kickback into the high-impedance tree.
     - 20 fF on the DAC output, so a full-scale code jump takes about 20 ns
       to settle at slow.

3 Slicers
=========

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The small trim capacitors acted on the inactive side.
     - One floating sign node was shared by the whole trim bank.
     - Every bit has its own PMOS switch gated by the sign, returning to its
       trim line.
   * - Trim steps were not binary (about 9 mV at code 31 to 32).
     - The 0.15 fF wire load on each switch node is larger than the least
       significant capacitor.
     - Capacitors sized for a binary effective load, then adjusted bit by bit.
   * - The operating point was singular.
     - Trim switch nodes were left floating.
     - 1 Gohm from each switch node to vss.
   * - Repeated alter and tran in one session reached a false DC solution
       (7.4 V on trim6b).
     - The operating point iteration wandered between trim searches.
     - The slicer bench uses ``.option rshunt=1e10 noopiter`` and checks the
       supply current at every decision.
   * - Bisection points near the threshold at slow were still resolving
       when read.
     - Metastable decisions at sub-millivolt inputs.
     - Only the sign counts, and a run fails only if the latch never
       evaluates.

4 Receive clock, DLL and deskew
===============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The clk_rxbuf operating point did not converge.
     - The AC-coupled chain sat exactly at its trip point.
     - A 10 Mohm tilt resistor puts the input 2 mV below the trip point.
   * - The DLL locked 10 ps short of half a period.
     - Charge sharing in a 6 uA pump.
     - Pump raised to about 20 uA with stacked mirrors (8 ps left).
   * - A further 6 ps lock offset remained.
     - The detector's flops timed the slow feedback edge late.
     - Mid-rail input buffers with matched loads on both detector inputs, and
       a 1.2 fF skew capacitor on the reference buffer.
   * - Lock took 30 ns or more.
     - Pump current small against the loop capacitor.
     - Ratio raised; lock takes 9.3 ns at tt.
   * - The eight phases were spaced 11.3 to 42.2 ps apart at tt (R1).
     - The first stage was driven by the sharp clk_rxbuf edges while the
       others saw slow starved edges.
     - Two dummy dll_stage cells under the same vctrl drive the line (one
       left a 5 ps crossing skew), a trailing dummy loads the last stage, and
       the detector reference is the second dummy's complementary output.
   * - The lock was 128.7 ps.
     - A ckp duty cycle of 50.9 % turned into lock error.
     - The clk_rxbuf tilt resistor now pulls to vdd through 3 Mohm.
   * - A 14 to 16 ps detector offset with the new reference pairing.
     - The 1.2 fF skew capacitor and a 2-fin up switch in the pump.
     - Skew capacitor near zero and a 5-fin up switch.
   * - Minimum stage delay at ss rose to 27.9 ps and the maximum line delay
       passed one period.
     - The real 6n/12p repeater load on every phase.
     - Stage upsized (foot 6, head 12 fins) with a 12 kohm floor resistor.
   * - The start from the maximum-delay end was not settled at 4.5 ns at ss.
     - Slow lock at the slow corner.
     - The run is 5.5 ns.
   * - The ``.ic`` on the pump nets was ignored.
     - A port net takes the parent's name.
     - up and dn are set on the level's nets.
   * - A deskew of a third of a stage lost swing and stuck at code 52 or
       above.
     - Too much delay added in one stage at 4 GHz.
     - Half-size replica stages.
   * - The deskew range was 38 ps at tt against about 100 ps.
     - One loaded replica stage adds at most 30 to 40 ps before its swing
       collapses at 4 GHz.
     - Four starved inverters under vctrl with switched loads split over
       odd and even nodes.
   * - The deskew code-0 delay was too long.
     - Gate-capacitor loads with switched source and drain add about as much
       capacitance off as on.
     - Each load capacitor sits behind a series switch.
   * - The deskew operating point failed.
     - Capacitor nodes floated with their switch off.
     - A 1-fin PMOS keeper on every load.
   * - The deskew reversed at codes 60 to 62 at ss.
     - The last stages lost swing at high codes.
     - Drivers raised from 2n/4p to 3n/6p fins, 6-fin unary switches.
   * - The deskew bench showed false steps above 125 ps of delay.
     - A code change landed on an edge still in flight.
     - Codes change 1.1 periods before each measured edge.
   * - The DLL in the lane settled at another vctrl than on its bench and
       took 20 ns or more.
     - The 80 deskew lines put about 230 fF of gate load on vctrl, and the
       reference node carried less load than the feedback node.
     - Pump current and loop capacitor scaled by four, every stage output
       carries the other route's load, and the lane bench locks the clock
       lane itself from reset before the lane run.
   * - The DLL was reset for the first 0.85 ns of the lane run and kicked
       vctrl to 0.57 V.
     - The DLL and the RX word-clock divider shared one reset.
     - The DLL has its own reset (rstb_dll).

5 Transmitter
=============

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The transmitter operating point failed with dynamic C2MOS flops.
     - A floating slave node drove the tri-state enabled at t = 0.
     - Static flops.
   * - The operating point still failed at ff with keeper-type C2MOS flops.
     - Weakly held nodes.
     - Pass-gate flops in which every node is always driven.
   * - A lumped MOS load on ckw gave a singular matrix.
     - Gate-only devices with no DC path.
     - The 15 other lanes on ckw are a capacitor.
   * - One bit error at tt in the transmitter bench.
     - With a 3 kohm feedback resistor in tx_load, ser swung only 0.26 to
       0.48 V.
     - The feedback resistor is 12 kohm.

6 Deserialisers and distribution
================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - All deskew delays in one deck took 12 minutes for 1.8 ns.
     - PWL breakpoints of many delays cut the time step.
     - One deck per delay with a 4 ps maximum step.
   * - The operating point failed at ff with "timestep too small".
     - TSPC and tri-state stack nodes have no DC path under the OSDI models.
     - The benches start with uic.
   * - 4:8 hold was 43 ps at a 40 ps deskew delay.
     - The w outputs changed too early for the 4:8 flops.
     - Two inverters on the w outputs.
   * - mon_phsel paths spread by 2.48 ps at ss.
     - Complement pairs at the first mux level.
     - Complement pairing at the last level (1.00 ps).
   * - clk_dist duty was 58 to 61 % with a 33 ps slew at ss.
     - Repeaters of 3/6 and 8/16 fins against 50 um of M6.
     - Repeaters of 6/12 and 20/40 fins.

7 Lane
======

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The lane deck's operating point failed (gmin and source stepping),
       also with rshunt.
     - Dynamic nodes of the TSPC flops and tri-state stacks have no DC path,
       and the five deskew lines and the DLL together defeat stepping.
     - The lane starts from zero with the supplies ramped over 100 ps
       (uic). The DLL control, the detector state and the slicer reference
       are set by .ic from the DLL run and a refgen operating point at the
       same corner.
   * - The lane ran at about 7 CPU seconds per UI with a 1 ps step.
     - About 1,900 BSIM-CMG devices, and the step held at 1 ps.
     - A 2 ps step: clock edges move by less than 1 ps against the 1 ps run
       (4 ps with a 4 ps step), and KLU.
   * - The lane run counted up to six settling bits among its 147 to 149
       compared bits.
     - Counting started at a fixed time, not at sent bit 24.
     - Bits are placed by PRBS alignment, and only sent bits 24 to 158 count
       (135 bits).
   * - The lane deck started off lock: the line ran at 89 ps and was back to
       only 117 ps when the compared bits began, while the run's mean
       (124 ps) hid it.
     - uic with ramped supplies and an armed detector from .ic values kicked
       vctrl to about 0.5 V. The whole lane has no operating point that
       ngspice finds.
     - The clock lane starts from its own operating point (a transient
       operating point of the closed-loop lock deck), supplies and code
       lines are held, and rstb_dll is pulsed low for 15 ps at t = 0.
   * - ref started up to 0.35 V high and settled through the compared bits.
     - The supply ramp couples through rx_refgen's decoupling to vdd.
     - rx_refgen's nodes start at their operating point and the supplies are
       held.
   * - A missing deskew output edge passed the deskew figures, reading
       250 ps too long.
     - The next period's edge was taken.
     - The output edge must fall within one period of its input edge.
   * - With every wire load doubled at ss the lane bench stops in its block
       runs.
     - The DLL line is 135.2 ps long even at its fastest control, so it
       cannot lock to 125 ps.
     - Not fixed. The stretch rows of the doubled wire loads have no figure.

8 Logic
=======

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Slicer 0 was trimmed 6 mV off on the model.
     - ref jumps by up to half its range to the midpoint of the reference
       sweep and settles with a 10 ns time constant, longer than the
       settling count.
     - A longer settling count (REF_SETTLE, 64 core cycles) before the first
       data-slicer measurement after the jump.
   * - One nominal lane ended with 422 PRBS errors, and one R5 case missed.
     - A deskew code on the edge of a crossing passed by chance and was taken
       as a complete eye.
     - An interior passing run shorter than a quarter UI counts as failing,
       in lane_train and in the bench's reference rule.
   * - The monitor scan read an eye of about 200 mV against the model's
       300 mV.
     - The monitor clock passes the phase mux, so at equal codes it does not
       sample where the data slicers do, and the height was read off the
       eye's centre.
     - The width is scanned first and the height is read at its middle.
   * - The first synthesis gave 92,000 cells.
     - Four data-slicer searches in parallel, a stored flip code per slicer
       and a wide read shifter in the register block.
     - Data slicers trimmed one after another, the lowest and highest flips
       tracked during the sweep, and the read mux simplified (79,572 cells,
       82,845 after the scan-start shift below).
   * - The margin scan read an eye height of 0 codes at ss_0p665v_125c, and
       the level reads were about half the pad levels.
     - The monitor clock passes mon_phsel, so at the data slicers' phase and
       deskew code it samples later than data slicer 0: 1.04 UI at tt, which
       lands on a bit centre by chance, but 1.43 UI at ss, on the crossing.
     - SCAN_SHIFT (SCAN[30:24]), set from the parameter file as the lag
       modulo one UI, moves the scan start when the lane is trained, and
       the level reads use that position too. The bench case "scan: monitor
       lead of 1.44 UI" fails on the old RTL.

9 Model
=======

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - One step of 16 lanes took 1.3 ms.
     - The pulse taps were summed lane by lane.
     - One matrix product a step (0.4 to 0.55 ms).
   * - A skew test of 40 UI read as 9 bits.
     - PRBS7 repeats every 127 bits, so the skew aliased.
     - The skew tests of the model run on PRBS31.
   * - A triangular test pulse showed 1.4 mV of ISI that it does not have.
     - Its corners fell between the 1 ps samples.
     - The test pulse is sampled on a 0.5 ps grid.
   * - The model's eye is about 40 % above the transistor lane at
       ss_0p665v_125c (270.2 mV in the model's own eye against 197.5 mV).
     - The transmitter through the channel is not linear at the slow corner.
       A lone 1 reaches 186 mV at the pad, while the step into a run of ones
       reaches 209 mV after one UI and 297 mV later, so single-bit pulses
       summed over a run miss the long-run levels by 30 to 90 mV, and the
       amplifier's curve carries that into the eye. The amplifier model, its
       slicer load and ref agreed with the transistor waveforms within
       3.5 %.
     - Not fixed. A transition response added at every bit change (taken
       from the lone 1 and the step of the same transmitter run) brought
       the model's eye within 1 % of the transistor lane at ss, but it put
       the PRBS mean at the amplifier output 46 mV from the idle level,
       against 17 mV in the transistor lane, so three of 16 seeded lanes
       failed their deskew sweep. It was withdrawn, and model_eye_agreement
       at ss stands in signoff/pending.

10 Reference and monitor trim
=============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The rx_refgen operating point failed from a cold start at
       ff_0p735v_m40c (every node NaN).
     - Stack nodes of the trim logic had no DC path.
     - 1 Gohm bleeders on those nodes.
   * - The reference step from code 0 to +1 was 15 mV at ff against about
       6 mV elsewhere.
     - NAND and NOR gates drove the trim legs, and their on-resistance
       depended on the sign input.
     - Output inverters sized with the legs they drive.
   * - With a 2/5-scale replica the reference reach at ff was about 170 mV
       against 4 sigma of 174 mV under the 8 mV step limit.
     - The replica's own mismatch grows as it shrinks.
     - A 3/5-scale replica (9/12 fins), about 1 mW more a lane.
   * - The monitor trim table at four times the capacitance had 24 reversals
       at ff.
     - The small switches could not charge their capacitors within the
       decision.
     - Exactly binary capacitors (0.825 fF x 2^k) with switches scaled with
       them (2 to 40 fins).
   * - With 80 switch fins the monitor decided wrongly at 0.15 V at tt and
       ff.
     - The 1/2-fin trim6b inverter could not hold its node against the
       switches' gate overlap.
     - A 10/20-fin trim6b inverter.
   * - A seeded reference sweep in the slicer bench took about 10 s an
       operating point.
     - An operating point of the seeded front end at every code.
     - The flip search runs on the nominal sweep shifted by each seed's own
       code-0 offset, with an exact operating point at the final code.
   * - The slicer bench failed decisions as undecided at ss near the flip.
     - With the monitor's larger trim load both outputs still sat near
       0.75 vdd at the read.
     - A run is failed as undecided only when both outputs are above
       0.9 vdd.

11 Block runs and lock
======================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The closed-loop lock run kicked vctrl by +0.19 V at tt.
     - It started from zero with ramped supplies while the detector was
       armed.
     - The run starts from the operating point with DC supplies.
   * - up was asserted at t = 0 of the lock run.
     - At the operating point d0n is high and p4 low, so an armed detector
       sees a late feedback edge.
     - The detector starts in the state that a cleared reference edge
       leaves.
   * - The first clock cycles had a 160 ps high time and kicked vctrl by 16
       to 24 mV.
     - clk_rxbuf's AC coupling (20 fF, 50 kohm) started away from its
       operating point.
     - The amplifier output is held at its idle level while the operating
       point is found.
   * - The lock ended at 128.8 ps (still drifting) at ss and 119.5 ps at ff.
     - The first charge pump's up and down currents did not match at the
       locked vctrl.
     - A replica-biased pump in dll_cp (section 4).
   * - The zero level of the transmitter run moved by 15 mV across the
       windows.
     - The operating point picked an arbitrary flop state, and the channel's
       slow tail carried it.
     - The serialiser outputs start at zeros by .ic.
   * - Operating points failed at ff with source stepping alone, and the
       reference settling run aborted with trapezoidal integration.
     - Stiff nodes at -40 °C.
     - rshunt with KLU and one retry with gmin stepping; gear integration
       for the settling run.
   * - The trim tables grew by the bisection bracket at ss.
     - Monitor steps of 8.25 mV exceeded the 7.5 mV the first bracket could
       read.
     - An end-bucket check that widens the bracket, and a 16 mV bracket for
       the monitor.
   * - The received clock's edge spread read 0.25 ps.
     - The aggressors started switching only at 1.56 ns of a 2 ns run.
     - The aggressors switch from t = 0 on the lane deck's bit grid.
   * - The DAC operating points took 186 s.
     - The monitor slicer load was solved at every code.
     - The load, which draws no DC current, is left out of that run.

12 Clock lane lock at slow
==========================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The closed-loop clock lane at ss_0p665v_125c drifted from 125.2 to
       128.8 ps in 2.3 ns and never held lock (the first lane's 12 ns run
       ended at 130.7 ps). The DLL bench, with lighter loads, locked at
       0.357 V and never showed it.
     - At the clock lane's locked vctrl of 0.516 V the pump's up source has
       only 0.15 V of headroom and sourced 79 uA against the fixed sink's
       127 uA, so every 45 to 50 ps reset overlap of the detector left net
       down charge.
     - The sink gate comes from an error amplifier that holds a quarter-size
       replica of both pump paths at vctrl, so the down current follows the
       up current. 200 fF holds the up source's gate against switching
       kicks. The clock lane now holds 124.0, 125.1 and 123.9 ps at tt, ss
       and ff (2.5 ns closed-loop runs).
   * - The DLL bench from reset at ss ended at 107.5 ps after 7 ns.
     - The matched pump pulls vctrl from its preset more slowly than the
       mismatched one did, and lock from reset at ss takes 9.1 ns.
     - The bench runs 12 ns from reset. The 200 ns lock wait of the logic
       still covers three times the slowest lock.

13 Channel delay and impedance
==============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The package line had 6.7 ps/mm of delay and its impedance rose to
       about 90 ohm below 0.3 GHz.
     - The plan asked for a stripline's delay, and the skin branches left
       845 pH/mm of internal inductance at DC.
     - 5.3 ps/mm and skin branches capped at 190 pH/mm at DC. An R-L
       branch gives at most pi f L of resistance for its DC inductance, so
       the 2.6 ohm/mm that 5 dB at 8 GHz needs costs at least 100 pH/mm,
       and sqrt(L/C) stays within 44 to 56 ohm from 0.1 to 16 GHz rather
       than closer to 50 ohm.

14 Idle level of the model
==========================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Two of three model lanes at ss with doubled wire loads failed their
       deskew sweep, and the reference trim of every trained lane sat 20 to
       30 codes from zero.
     - The block runs read the idle pad from an operating point computed
       after the pulse transient in the same ngspice session. That
       operating point left the channel's near end above vdd (0.869 V) and
       gave an idle pad 6 to 31 mV low (0.3016 V at ss against 0.3331 V
       from a fresh run), so the model trimmed ref to a level that the data
       never reaches.
     - The idle pad is read from a transient of its own with the driver
       parked from the start (the last 0.3 ns of 1.5 ns). The three lanes
       then trained with the reference trim at zero.

15 Clock receiver
=================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - A second-order low-pass at 3 to 5 GHz ahead of clk_rxbuf raised the
       received clock's edge spread at ss from 11.8 to 17 and 22 ps.
     - It took slew from the clock edge, while the crosstalk that arrives
       after the mid crossing stayed.
     - Withdrawn. A 50 ps high-pass coupling (10 fF into 5 kohm) slices
       earlier in the edge and removes the pattern's baseline wander.
   * - A first stage of 2 and 4 times the width left the spread at 10.7 and
       10.9 ps.
     - The crosstalk reaches the input 6 to 25 ps after the clock's mid
       crossing, while the first stage is still deciding.
     - Withdrawn, as above.
   * - With the 50 ps coupling and ckp after an odd number of inversions,
       clk_rxbuf had no operating point at some control voltages.
     - The tilt that sets the ss half period points the other way for that
       polarity, so ckp would rest high.
     - ckp is taken after an even number of inversions, and the input rests
       6.4 mV below the trip point.
   * - On the ideal 0.3 V square of the DLL bench the new clk_rxbuf gave
       48.0 to 48.5 % duty and the DLL locked at 121.3 ps at ss.
     - The square has none of the received clock's edge asymmetry, for
       which the tilt is set.
     - The DLL, deskew and clock-path benches are fed by the received clock
       (transistor driver, package line, termination, pad and amplifier).

16 DLL reach and clock-path mismatch
====================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - With every wire load doubled at ss the delay line was 135.2 ps at its
       fastest, so the lane bench stopped in its block runs.
     - The stage's nets were dominated by the fixed wire loads.
     - Drivers 8/16, keepers 4/8, foot 9, head 18 fins, bias 2/4 and a
       6.5 kohm floor. The open line is 98.9 ps at the fastest control
       with doubled wires at ss.
   * - With fixed mismatch seeds the far-lane phase steps span 20 to 50 ps
       against 31.25 ± 3 ps.
     - The true and complement edges of the pseudo-differential line travel
       as two interleaved chains, so an offset early in the line persists
       as alternating long and short steps. The starving devices run near
       threshold at lock, where a threshold offset moves the current most.
     - Not fixed. Keepers at 1.5 times the driver cut the line's own worst
       step error at tt from 18.8 to 8.5 ps in a trial, and keepers equal
       to the driver lost the ff operating point. A shared replica bias and
       starving devices of several times the area are needed (estimate).
   * - The ss deskew step reached 6.35 ps at code 32 and a reversal
       appeared at code 8 after the resize.
     - The switched-load weights depend on the lock vctrl, which moved.
     - Unary loads of 52, 35 and 44 fins and bit 3 at 23 fins.
   * - A seeded clk_rxbuf can rest with ckp high, so two of three seeds of
       the clock-path bench find no operating point.
     - The 6 mV tilt that sets the rest state is smaller than the
       trip-point offset (about 19 mV sigma).
     - Not fixed. An idle clamp that conducts only when the clock stops is
       proposed.

17 TX distribution and supplies
===============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The tx_path bench had no operating point at ff once the 40 route
       repeaters were added.
     - Gmin and source stepping failed on the clock nets.
     - 10 Gohm from every node to ground in the bench deck.
   * - The lane with the TX die at 0.735 V and the RX die at 0.665 V made 10
       errors in 135 bits on codes trained at 0.70 V.
     - The TX route is 6.8 ps faster and the RX route 7.7 ps slower, and the
       DLL starts at the vctrl locked at 0.70 V, so sampling moves 20 to 25
       ps late against a ±23 ps window.
     - Not fixed. Training and lock at the skewed supplies were not run.

18 Model eye at slow, offline comparison
========================================

The stored ss lane run of the last clean sign-off run (schematic, 135 bits)
was compared with model waveforms on the same bits, with the same
aggressors, and with the transistor's own eye measurement. The transistor
eye is 198.5 mV, and its lowest 1 is a lone 1 after four or more zeros
(82 mV at the slicer input). The amplifier model applied to the transistor
pad of a PRBS7 transmitter run agrees within 9.3 mV rms and within 7 mV at
those lone ones, so the error lies in the pad model. The table gives the eye
of each candidate pad model, fitted by least squares to a PRBS7 transmitter
run at ss over a 20 UI window.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Pad model
     - Fit residual (mV rms)
     - Eye of the model waveform (mV)
   * - Lone pulse (the model as built)
     - not fitted
     - 279
   * - Best linear fit
     - 13.7
     - 279
   * - Linear fit and transition terms (8 lags)
     - 6.8
     - 264
   * - Linear fit and run-length classes
     - 6.2
     - 247
   * - Linear fit and a 6-bit pattern table
     - 2.1
     - 222
   * - Linear fit and a 7-bit pattern table
     - 0.9
     - 208

None of these is built into the model yet. A pattern table needs the tap
engine of the model to look up each decision's history, and a linear fit
alone gives no better eye than the lone pulse.

19 Monitor DAC span and step
============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The dac bench finds every flip only at tt (span 262.2 and 247.8 mV,
       step 4.27 mV). At ss and ff flips at the end codes leave the
       amplifier's reach or the DAC range.
     - The monitor's capacitive trim shifts its threshold two to six times
       more at 0.15 and 0.55 V than at 0.35 V (8 codes: 190, 60, 30, 60 and
       76 mV at ff from 0.15 to 0.55 V), and the trim must absorb the
       amplifier's idle output against code 64 (-44 mV at ff, +24 mV at ss).
     - The bench drives the flips near the ends through mon_inmux's pad
       path, so the amplifier's swing no longer limits it. The trim moved
       into mon_dac (section 21), which met every row.
   * - The flip offset tilted 40 to 60 mV over the span at trim 0, so the
       step was 12 to 15 % above the string's.
     - The StrongARM's kick reached the amplifier side through 5 kohm of
       mux, while the DAC side sat on its reservoir capacitor.
     - A matched always-on output switch in mon_dac and 4/6-fin mux gates
       held the offset within ±4 mV at trim 0, but the level read at tt then
       moved about 40 mV with no cause found, and the tt step became 4.73
       mV with the trim at -1. Withdrawn.
   * - Trim capacitors on the p pair's folding nodes, and 12-fin folding
       devices.
     - Equal capacitors on fp and fn moved the threshold 266 mV at 0.15 V
       for 8 codes. The wider folding devices cut the 0.15 V shift to 69 mV
       but the 0.35 V shift by a third, which would take mon_trim_cover at
       ff below 4 sigma.
     - Withdrawn. An input-referred trim that does not depend on common
       mode was needed, and is built in section 21.

20 DLL half period on the received clock
========================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - With the redesigned clk_rxbuf and the received clock, the DLL bench
       missed dll_phase_step_max at tt (34.62 ps) and ff (36.23 ps).
     - dll_pd locks p4 to d0n's rise, so the line delay follows ckp's high
       time H, and the last step (ph7 to ph0) is 250 - 7H/4 ps, about 4.4 ps
       for 1 % of duty. ckp's duty was 49.5 % at tt and 49.2 % at ff.
     - Rtilt 400 kohm, which splits the duty error (50.6, 49.7 and 49.4 % at
       ss, tt and ff). tt passes, ff stays at 35.4 ps (signoff/pending).
   * - Keepers at 1.5 times the driver in dll_stage.
     - They cut the ff step to 35.2 ps, but they fight the drivers on the
       same starved rails, so the stage at maximum control at ss became
       34.3 ps against 25 ps (design review R1).
     - Withdrawn.
   * - Every duty knob of clk_rxbuf (tilt, chain widths, output pair, bias
       resistor) moves ss 2.2 to 2.5 times as much as ff.
     - The received edges are most asymmetric at ss, and the front dummies
       stretch d0p's duty by 4.0, 2.2 and 0.7 ps at ss, tt and ff.
     - No static setting centres every corner. A duty loop or a detector
       that compares both edges is needed.
   * - The earlier clk_rxbuf on the received clock through the present
       channel locked the lane's DLL at 121.45 ps over the compared bits at
       ss, outside 125 ± 3 ps, so the lane bench stopped.
     - Its duty on the received clock is about 48.6 % at ss. Halving its
       tilt moved the duty by 0.2 %, and a wider second-stage pull-up moved
       it the wrong way.
     - The redesigned clk_rxbuf, whose lane locks at 125.1 ps at ss.

21 Monitor trim in the DAC string
=================================

The third attempt at the rows of section 19 moves the monitor's offset trim
out of mon_slicer into mon_dac. Binary trim segments sit at both ends of the
string, each in series with one switch and bypassed by an equal one, and a
bit that puts its segment into the bottom stack bypasses its twin in the top
one. Every tap then moves by the same amount at every common mode while the
string current and the step stay put. The ends grow from 0.17 to 0.215 vdd,
because a uniform shift can reach no further than the resistance below tap
0, and 0.17 vdd (125 mV at ff) is less than the 145 mV that 4 sigma of the
monitor's idle-line offset needs at ff. The trim then reaches 144, 137 and
152 mV at tt, ss and ff, and the step is 2.98 to 3.32 mV. The dac bench met
every one of its rows at tt, ss and ff with this mon_dac (schematic).

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Without the trim capacitors the monitor's idle-line sigma rose from
       25.4 to 27.2 mV at ff, so mon_trim_cover fell to 4.04 sigma.
     - The n pair alone decided at 0.35 V before the p pair's folded current
       reached xp and xn, and the latch devices added to the offset (own
       sigma 11.8 mV at ff from device sensitivities).
     - 10 fF on xp and xn, so both pairs integrate before the latch fires
       (own sigma 8.7 mV). The idle-line sigma is then 21.8, 19.1 and
       24.7 mV and mon_trim_cover 6.29, 5.80 and 4.46 sigma at tt, ss and
       ff, and the decision at 0.15 V takes 92.0 ps at ss.
   * - The flip offset tilted 40 to 60 mV over the span at trim 0.
     - The kick reached the amplifier side through mon_inmux's gate, while
       the DAC side sat on its reservoir capacitor.
     - An always-on copy of mon_inmux's gate between the reservoir and
       mon_dac's output. The offset stays within ±1.9 mV from code 0 to 127
       at every corner, and the largest step is 3.19, 3.00 and 3.39 mV at
       tt, ss and ff against string steps of 3.15, 2.98 and 3.32 mV.
   * - The transistor level read at tt read the idle pad at code 48 (40
       with this mon_dac) after trimming the monitor on it at code 64.
     - Every decision after the first in one ngspice run began its
       transient from a channel state that was not its operating point
       (pad_tx at -0.22 V with the driver off), so the idle pad fell about
       230 mV during the decision. The first decision of each search was
       right.
     - reset before every decision in benches/level_read.py, with the codes
       applied again after it. The idle pad then reads at code 63 (64 with
       the earlier circuits).

22 Clock receiver rest state and clock-path mismatch
====================================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The clock_path bench stopped at every corner on the first seeded
       line run: source stepping failed and the transient found no
       operating point (singular matrix at clk_rxbuf's vm).
     - clk_rxbuf had no defined rest state. Its input rests 4 mV below the
       replica trip point, but the first stage's trip point sits about
       19 mV (one sigma) from the replica, so seed 2 rests with ckp high at
       tt and seed 3 at ss. Source stepping from nodesets also failed on a
       seeded line whose rest state was consistent.
     - An idle clamp in clk_rxbuf: a charge pump driven from gin holds a
       node above vdd while the clock runs, and with no clock a 1-fin pmos
       holds the first stage output high, so ckp rests low for any seed.
       The bench holds the line, route and data clock levels of that state
       with .ic instead of .nodeset.
   * - With the clamp, the first closed-loop runs of the clock_path bench
       ended 10 to 14 ps off lock at tt.
     - The clamp fights the first stage for the first rising edge, which
       comes about 12 ps late and kicks vctrl by about 8 mV. At ss the
       loop settles by 0.2 a cycle, and even without the clamp the ss run
       was still 3 ps off lock after 2 ns.
     - Closed-loop runs of 3.5 ns, measured over the last 0.75 ns. At ss
       vctrl still drifts 1 to 1.5 mV over the window.
   * - Far-lane phase steps of 19.3 to 40.7 ps and data clock spacing of
       51.1 to 72.2 ps over three seeds at tt, against 28.25 to 34.25 and
       59.5 to 65.5 ps.
     - The steps follow the DLL stages, whose 2/4-fin bias replica gave
       about half of a stage's delay variance, and clk_rxbuf's duty, which
       the seeds move by up to 1.5 % at tt and 2.5 % at ss. The spacing
       follows the four deskew lines, whose 8/16-fin bias pair gave 56 % of
       a line's variance (2.77 ps sigma at code 32).
     - Bias replica of 8/16 fins in dll_stage and 32/64 fins in deskew,
       with the head currents kept: 20.6 to 37.5 ps and 54.3 to 69.8 ps at
       tt. Not met. A 4/8-fin trip-point replica in clk_rxbuf cut one
       seed's duty error by a third but raised the ss duty to 50.95 %
       without mismatch, so it was withdrawn.
   * - The clock lane lock check at ss ended at 121.99 ps, outside
       125 ± 3 ps.
     - The clamp's late first ckp rise (about 19 ps at ss) kicks vctrl by
       about 12 mV, and the slow ss loop under the full vctrl load had not
       recovered by the 1 to 2 ns window.
     - The lock check runs 3 ns (124.33 ps at ss, 124.57 at tt, 124.24 at
       ff). A clamp with 10 or 20 kohm in series halved the delay but lost
       the rest state for a 60 mV first-stage offset.
   * - At ss and -40 °C one seeded buffer never passed its first rising
       edge, so the clock_path open runs had one line delay left.
     - The clamp holds node a against the first stage for that edge, and
       the cold slow first stage loses.
     - Open runs of 1.4 ns, as in the lock search of the lane.

23 Model pad pattern term (withdrawn)
=====================================

The third attempt at model_eye_agreement added a pattern term to the model's
pad: a correction looked up by the seven bits of history at 32 phases a UI,
fitted from one PRBS7 period that the transmitter run of the block runs
sent after its run of ones, with the all-zero history taking a run of zeros
to the zero level. On the 135 bits of the lane runs it brought the model pad
within 7.8, 8.6 and 7.0 mV rms of the transistor pad at tt, ss and ff,
against 32.5, 37.1 and 34.9 mV for the lone-pulse pad. The table gives the
lane bench before (the last clean sign-off run) and with the term (runs on a
branch of this tree before the monitor and clock-path changes, schematic,
model eye marked). Every run had 0 errors in 135 bits.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Eye height at the slicer input (mV)
     - 397.1, 396.7
     - 197.8, 196.6
     - 509.6, 509.8
   * - Model monitor-scan eye height (mV, model)
     - 425.6, 385.6
     - 255.6, 172.7
     - 473.6, 462.1
   * - Model eye error (%)
     - 7.2, 2.8
     - 29.2, 12.1
     - 7.1, 9.3

The term met model_eye_agreement at every corner, but the model bench then
missed rows that it met before, so it was withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - 10 of the 16 seeded model lanes at ss failed training (6 in the
       deskew sweep, 2 in framing, 2 in word alignment), so training_time
       read its 50 us time-out (11.15 us before). Without mismatch 2 of 16
       failed.
     - The trims are set on the idle line, and the model's eye centre at ss
       lay 33 mV below that threshold at the slicer input (14 mV on
       transistors). The model's weakest 1 (a 1 after six zeros) was
       21.6 mV below the transistor's on the same bits, 5.3 mV of it at the
       pad and the rest in the amplifier model, which the term exposed.
     - Withdrawn. The amplifier model at lone ones must follow the
       transistor amplifier before the term can return.
   * - The worst-lane margin at 1e-12 fell from 0.438 to 0.189 UI at tt and
       from 0.417 to 0.216 UI at ff (model).
     - The lone-pulse model gives a flat-topped eye, 0.814 UI wide at tt
       against 0.741 UI on transistors. With the term the eye was 0.708 UI
       wide and peaked.
     - The margin figures of the present model are therefore optimistic
       (datasheet, section 6).
   * - The transmitter run of the block runs took 1.8 to 2.9 times as long.
     - One PRBS7 period is 127 UI on top of about 95 UI of the run.
     - None found. The period cannot be shorter.

24 Monitor DAC tables and sweeps
================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The DAC table of the block runs took 620 s at ff with the trimmed
       string (25 s before), and the dac bench 5 minutes a corner.
     - One operating point per code by source stepping, each starting from
       nothing, through a switch tree of transmission gates.
     - The levels are the string's taps in one operating point, with the
       output at code 64 checked against its tap (0.08 mV apart at cff).
       The table takes about 1 s.
   * - The dac bench stopped at ff with high passives: the amplifier output
       did not fall along the drive sweep.
     - At a gain of 7.2 the clipped output creeps up by microvolts above
       0.706 V of drive.
     - The bench takes the transfer over its longest falling stretch.
   * - The slicer bench at ss and -40 °C does not finish within 20 minutes.
     - Its monitor trim table, 127 operating points of mon_dac by source
       stepping, is slow when cold.
     - The monitor trim table comes from the string model of nine
       operating points (section 25), and the bench now finishes at ss and
       -40 °C in 258 CPU s.

25 Monitor string model and the slicer bench
============================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - A trim table from one operating point, taken as a uniform shift of
       the string, was 2.3 mV off at tt and 2.1 mV at ss.
     - The stack switches of the trim segments run 45 to 114 ohm at tt
       (about 200 ohm at ss) with their distance from the rail, and the open
       switches leak 25 to 110 nA at 125 °C.
     - Each trim stage is modelled from eight anchor operating points
       (-63, -32, -31, 0, 1, 31, 32, 63) and the string solved for all 127
       words. A ninth point at code -47 checks the model to 0.1 mV, and
       each segment's current is checked against its bit.
   * - Operating points of mon_dac from nothing failed at ss and -40 °C
       (source stepping failed at trims -32 and 0 and the transient
       fallback did not end).
     - The switch tree has no unique easy path from zero bias.
     - Nodesets from an ideal string at the point's own trim. Every point
       converges in five Newton steps at every corner.
   * - The nominal trim table of negative codes was corrupted without an
       error, and the residual brackets fell back to wide.
     - ngspice's compose reads "-1.5 -2.5" as one difference.
     - Every value is bracketed, and a test checks the round trip.
   * - rx_slicer at code 55, solved directly without noopiter, drew more
       than 10 mA in its first decision and failed the supply check.
     - The operating point lands on a state that the latch leaves by force.
     - noopiter is kept for every decision.
   * - One operating point over the 35 front-end copies with gmin stepping
       cost 2.5 times the copies solved one by one.
     - One large matrix and gmin stepping over all of it.
     - One deck a copy.
   * - At ff, seed 4 data slicer 1 decides 1, 0, 1, 0, 1 in 0.2 mV steps
       over 2.6 mV near its flip, so its reference flip depends on the
       search path (code 6 before, 7 now).
     - Not found. The decisions are resolved to the rails and the same with
       a 1 ps step and a direct operating point.
     - None. The slicer rows stay met (offset_trimmed 1.57 mV at ff).

26 Block runs without a shared cache
====================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The transmitter's idle level from a plain operating point failed at
       ss.
     - gmin and source stepping find no unique DC state of the serialiser's
       flops without their .ic values.
     - The first point of a 2 ps transient, whose operating point holds the
       .ic nodes (3.3 to 6.5 CPU s against 18 to 21 for the 1.5 ns run).
       The level is unchanged (0.34985 V at tt, 0.333111 V at ss).
   * - The clock lane with vctrl on an ideal source stopped with "timestep
       too small" at the source's branch, and with the DLL held in reset at
       rstb_dll.
     - The pump's current pulses into an ideal source.
     - vctrl is held on a 1 nF bench capacitor with the loop running. It
       drifts 3 µV over 2.5 ns.
   * - Phases read over a time window mixed clock cycles: ph2 to ph4 were up
       to 4.5 ps off at ss and margin_1e12 fell to 0.257 UI.
     - The later phases took an earlier cycle, which had not settled.
     - All eight far-lane phases are read on the same two complete cycles at
       the end of the 2.25 ns held run.
   * - A transmitter failure at ss was reported as the other path's "not
       run, another block run failed".
     - The second of the two parallel paths raised first.
     - The first failure is raised.
   * - The model eye at tt is the DAC's reach, not the eye: the scan spans
       all 128 codes, so 402.2 mV is the span and the 1.8 % agreement holds
       by the span.
     - The eye at the slicer input at tt is wider than the DAC reaches.
     - Not fixed. The bench prints model_eye_at_dac_end, and the case stands
       in signoff/pending (model_eye_tt_clipped).

27 Block benches within their CPU budget
========================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The dac bench's trim search spent most of its time in gmin stepping.
     - The trim changed inside one deck whose nodesets held trim 0's
       decoder nets.
     - One run a decision, with that trim's decoder levels as nodesets.
   * - The dac taps came out 30 µV off.
     - The reseed operating point from good nodesets stopped within the
       default reltol.
     - reltol 1e-5 for that operating point alone.
   * - Every pad-path decision of the dac bench fell back to gmin stepping
       (40 s at ss).
     - No nodesets for the pad path.
     - One pad-path operating point, used as nodesets.
   * - The dac flips sat up to ten grid steps from the bracket's centre.
     - The bisection grid is uniform in drive while the amplifier bends
       towards its rails.
     - The search starts at the grid point of the expected drive and gallops
       outward.
   * - Two equivalent dac runs landed one grid step apart at ff, code 127.
     - A decision within microvolts of the flip depends on the operating
       point's Newton history.
     - None. The figure is good to one step (0.12 to 0.19 mV).
   * - The clock_path closed runs did not settle in 3.5 ns.
     - The idle clamp shortens the first ckp pulse, so the first comparison
       kicks vctrl by about 17 mV (23 ps late at ss), and the lanes' vctrl
       copy (390 fF behind 4.7 kohm) drains for several nanoseconds.
     - vctrl and its lane copy are held at their start values by a bench
       switch through the first detector comparison (0.7 ns, before any
       measured edge). The slow mode of the lane copy remains; the vctrl
       buffer of design review C5 is the fix (signoff/pending, review_c5).
   * - The DLL and deskew benches lock to vctrl 1 mV apart at ss (0.3201
       against 0.3191 V).
     - Neither has settled by 12 ns, since the loop closes 0.2 of the error
       a cycle there.
     - None yet. The self-biased pump of design review C5.

28 Lane deck time points
========================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The lane deck took about 7.5 CPU s a UI, and 42 % of its time points
       in steady state were restarts at 0.2 to 1.6 ps.
     - ngspice makes every corner of a PWL source a breakpoint and restarts
       its step at a tenth of the last one after each, and the bench's
       clock, data and neighbour corners fall a few ps apart.
     - The bench sources are B sources of pwl(time) with the same corners,
       held flat after the last one (laceye/pwl.py). At the same 2 ps step
       the figures moved by at most 0.05 mV, 0.001 UI and 0.1 ps. The block
       runs and block benches use the same writer (time points 8 to 48 %
       fewer, CPU 0 to 30 % less).
   * - Once the breakpoints were gone nearly every step was the largest one.
     - The local truncation error almost never limited the step, and
       Newton took about four iterations a point at any tolerance.
     - A largest step of 3 ps. Against the 2 ps deck it moves the eye at tt
       by -4.5 mV and at ss by -3.6 mV and its edges 0.7 to 1.3 ps later;
       the 2 ps deck is itself 2.7 mV below a 1 ps run at tt. Gear
       integration was worse (-10.7 mV at 3 ps).
   * - The run went on 1.09 ns past the last compared word at tt.
     - A fixed 1.2 ns tail after the last margin bit, against a word
       latency of 0.56 to 0.64 ns.
     - A 0.8 ns tail, which leaves at least 0.17 ns when the last compared
       word holds seven margin bits.

29 Logic cut to the flow's size
===============================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The code bus went unknown right after training started.
     - A target code register loaded the search register in the cycle in
       which the search register itself was loaded.
     - No target loads from the search register in a search-load cycle, and
       the search register is reset.
   * - The first single-sequencer logic was still 30,876 cells, and 44,929
       of an earlier try were one-off arithmetic built in every lane.
     - Arithmetic used once a state (scan start, deskew centring, midpoint,
       eye middle), a 64-bit pass map and full result registers in every
       lane.
     - One lane-serial circuit for the arithmetic, a run tracker in place
       of the pass map, and a result ring read at its head (23,455 cells).
   * - Indexed part-selects cost more than staged multiplexers (258 against
       186 cells for one slip).
     - Yosys maps stream[s +: 32] to a wide shifter.
     - The bit-slip moved onto the byte stream, with explicit stages.
   * - The deskew pick was wrong on most lanes.
     - The refinement flag stayed set into the deskew state, and its step
       back corrupted the run start held in the search register.
     - Entering a state clears the flag.
   * - The S4 case failed on lanes 14 and 15 (not PRBS7).
     - The shared generator fed ones while idle, so the high lanes saw ones
       bytes after PRBS started.
     - The generator always runs from reset, with a guard against the
       PRBS7 state of zero.
   * - The H5 case failed when it shared a run with G4.
     - Eight more cycles of latency put its lanes whole words behind the
       others at word alignment.
     - H5 runs alone.
   * - The logic bench took 490 CPU s.
     - The result ring turned in mission mode, so every lane read waited
       16 cycles.
     - The error counts have a ring and head of their own, and the result
       ring stands still while errors are counted.
   * - Icarus rejected a signal named inside, named assignment patterns and
       part-selects of struct members.
     - inside is a SystemVerilog keyword, and Icarus 13 lacks the others.
     - The signal was renamed, and the result entry is a flat vector with
       offsets.

30 CPU time of the block runs and of CI
=======================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - .ci/run exited 2 after a passing signoff run, so CI failed.
     - Its CPU sum named an awk variable system, which is an awk builtin,
       and set -e ended the script on awk's syntax error.
     - The variable is called sys; the sum was checked on a times line of
       known minutes and seconds.
   * - A closed run of the clock path took 76.7 CPU s.
     - ngspice kept every node and branch of the clock lane and the far lane
       at every time point, while the bench writes a dozen vectors.
     - Each long transient of the block runs and benches saves only the
       vectors that it writes (.save or save before the run): 57.5 CPU s,
       the same output. Over a whole clean CI run the change was within the
       spread from run to run (140.4 CPU minutes before it, 141.5 after).
   * - The lane bench then stopped: the clock lane operating point gave no
       vctrl_lane.
     - The operating-point deck is the closed deck cut at its .tran line, so
       it kept the closed deck's .save and wrote only the saved vectors.
     - The operating-point deck drops the .save lines of the closed deck.
   * - CI took 141.5 CPU minutes on a clean clone, about 25 % more than its
       benches one at a time (dll at tt 94 CPU s in CI, 73 alone).
     - Runs beside memory-bound ones take more CPU time: the dll bench took
       69 CPU s beside seven other ngspice processes and 83 beside fifteen,
       and signoff runs a bench a core while a command bench runs up to two
       ngspice processes.
     - Half as many benches as cores (``signoff run -j 4``) was tried and
       withdrawn: 142.5 CPU minutes and 36 min 11 s of wall time, with the
       clock_path bench 20 % dearer beside the lane decks. The work itself
       was cut instead: the clock lane runs at a 3 ps largest step (next
       row) and the trim_unit fault on the slicer bench.
   * - The clock lane and line runs took most of the clock_path bench and a
       fifth of the block runs.
     - Without breakpoints nearly every step of these runs is the largest
       one, 2 ps.
     - A largest step of 3 ps for the clock_path bench's closed and line
       runs, the lock's line and held runs and the deskew probe. Against
       2 ps it moved every phase step, spacing and duty of a seeded closed
       run by at most 0.05 ps at tt and 0.17 ps at ff (2 ps is itself 0.12
       ps from 1 ps at ff), the held run's line delay at tt by 0.05 ps and
       its phases against ck0 by 1.4 ps (later, as in the lane deck), and
       the probe's sensitivities by 0.02 ps, for 17 to 28 % less CPU time
       one deck alone. tx_path went to 3 ps as well (pad sampling offset 1
       ps, route delay 0.7 ps, 15 % less CPU time). The DLL bench stays at
       2 ps: at ff its largest phase step was 35.73, 35.53 and 35.09 ps at
       1, 2 and 3 ps with no CPU time saved. The transmitter run and the
       deskew sweep gained nothing at 3 ps, because the truncation error
       sets their steps, and stay at 2 ps.

31 Word timing of the transmitter
=================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - With every word launched by one register of kit flops on ckw at the
       clock input, as phy_top launches it, the tx_path bench's first-tap
       and far lanes sent 33, 32 and 33 wrong bits in 120 at tt, ss and ff.
       Every bench had passed before.
     - tx_ser8to4 had no word register. Its flops sampled the eight bits of
       a word on eight edges over 7 UI, so a word could change only in a gap
       of about 1 UI tied to each lane's routed phases, while the routes
       take 17 to 28 ps to the first tap and 124 to 236 ps to the far lane.
       The benches' source writer changed d0..d3 and d4..d7 at two times of
       its own for each corner, which no register on ckw makes.
     - The source writer launches every word from eight DFFHQNx1 on ckw at
       the clock input, and tx_path runs the first-tap lane beside the far
       lane (row tx_word_errors). tx_ser8to4 takes the whole word on a word
       clock buffered from its half-word select (ckw retimed on the lane's
       ck180) and the upper half again half a word later, so each half
       changes about 2 UI clear of the edges that sample it: 0 errors at
       both lanes at every corner and crossing.
   * - The lane bench stopped at ff in its transmitter block run: the idle
       deck's operating point failed (timestep too small at the initial
       point), and tx_path's failed the same way at ss and -40 °C.
     - The twelve new flops of tx_ser8to4 are bistable, and neither gmin
       nor source stepping settled them there.
     - Both decks start the word ranks at zero by .ic, as the transmitter
       run already started the serialiser's outputs. In tx_path the .ic on
       the rank outputs met a singular matrix in the first op step at ff,
       125 °C and 0.665 V, which the bench counts as a failure, so tx_path
       sets the ranks' slave nodes high instead: it then runs at every
       corner and crossing.

32 Deskew carry at the clock lane's lock
========================================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The deskew line steps back from code 31 to 32 at the vctrl where
       the clock lane locks: -0.71 ps at ss (0.3812 V) and -2.54 ps at ff
       (0.3208 V), the line loaded as in the lane. The deskew bench had
       printed no reversal.
     - The bench took vctrl from the DLL bench, whose line carries lumped
       repeater loads and locks 62 mV lower at ss and 26 mV lower at ff,
       where the carry step is still positive. The binary bits and unary
       segment a load stages 1 and 2 and segments b and c stages 3 and 4,
       with fins tuned by hand at ss, so the segments' worth against the
       binary bits moves with vctrl.
     - The bench locks the whole clock lane and runs the line wired as
       lane_rx wires Xdsk0 (row deskew_step_min). The line is not mended
       (signoff/pending, deskew_monotonic and deskew_step_min).
   * - Unit cells (1-fin switch, keeper and gate cap, each on its own
       node) all on stages 1 and 2, as 31 and 32 cells, gave 20 reversals,
       a range of 37.8 ps and a low time of 67.6 ps at ss (lumped deck).
     - Two stages cannot carry the whole range within a 125 ps half
       period, so they saturate near the top codes.
     - Withdrawn.
   * - The same cells spread over all four stages (bit 0 on stage 2, bit 1
       on stages 1 and 4, bit 2 and up equal on every stage) with 2- and
       3-fin gate caps reversed at the top codes at ss (lumped deck). With
       1-fin caps the deskew rows held at ss and ff (step 2.07 ps at ss,
       range 79.7 ps at ff, smallest step 0.65 and 0.82 ps) and at the
       crossings that ran, but in the clean CI run model_eye_agreement went
       from 35.5 to 40.9 % at ss and from 2.1 to 72.9 % at tt.
     - Each cell adds its own switch perimeter while off, which raised the
       code 0 delay by 18 ps at ss and 13 ps at ff and moved the trained
       codes. At tt one model lane's scan start fell at monitor position
       45 of phase 7. Its width search, a bisection over all 64 codes, ended
       at codes 0 and 63, a width of 64 that its 6-bit field holds as 0,
       and the height was read at code 31, near the eye's edge. One UI is
       46 codes at tt, so the codes below the start also hold the previous
       bit's eye. The line also reached 179 ps at ss,
       where the 4:8 retiming keeps 36.2 ps of setup (deser bench swept to
       180 ps), and with every wire load doubled at ss it saturated above
       code 52.
     - Withdrawn, because it worsened a listed miss by over a tenth. A
       width search that walks out from the scan start, and unit cells
       that share their switch drains, are the next step.
   * - rvt switches in the spread cells cut the ff range to 65.9 ps
       (lumped deck).
     - The weaker switch passes less of each cell's load.
     - Withdrawn.
