Design review
=============

This page is the project's table of the design review of the architecture.
Each row is one finding against the plan. The case column gives the failing
case with the figures found for it. Severity ranks its effect on the block as
high, medium or low. The fix column gives the change adopted in the
architecture plan, or the reason why none was made. The coverage column names
the test or signoff row that holds the fix. A finding whose part does not exist
yet is marked open, together with the part that will build its test.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Case
     - Severity
     - Fix
     - Coverage
   * - R1
     - On SG13G2 at ss_hot, with 125 C, VDDL 40 mV below 1.08 V, a latch of a
       third of the switching strength, tap buffers on VDDL and 2 to 3 fF of
       wiring a node, the cell takes 63 to 71 ps. Locking needs 62.5 ps and
       the range rule allows 53.1 ps, so the search stops at the top code
       with 2.9 to 4.4 LSB of endpoint error.
     - high
     - Dropout of at most 10 mV, a latch of at most a tenth of the switching
       strength, switching devices in two fingers, minimal tap buffers and at
       most 2 fF of wiring a node. The design review's pre-layout runs of such
       a cell gave 49.7 to 53.3 ps. If the extracted row still misses, the
       control scheme is reopened before the block is laid out.
     - Fixed on the compact row. The extracted SG13G2 cell (switching pair
       2.4/4.6 um in two fingers, latch 0.24/0.24 um, minimal buffers)
       takes 53.06 ps at ss_hot against 53.125 ps, and its row meets
       row_tap_error, row_duty_error and row_power at all five corners. The
       sizing attempts are on the delay line page.
   * - R2
     - The search ends on the last code on one side of the lock point, so the
       residual can be a whole code step. With 0.3 LSB a step and 0.1 LSB of
       detector offset, the step from code 31 to 32 is 0.39 LSB off and the
       DNL budget adds up to 0.69 LSB.
     - high
     - The row delay changes by at most 0.15 LSB a code step at every code
       that can be a lock point at any corner.
     - Partly built. make rtl runs the state machine with the detector's
       threshold 0.95 and 0.05 of a step above a code (threshold_0p95,
       threshold_0p05). The supply_dac bench, which prints the largest step
       inside each corner's lock window, is open.
   * - R3
     - Trials are decided before VDDL has settled. On SKY130 at tt, with the
       lock point near code 282, trial 256 is judged while VDDL is still
       16 mV high and the search ends at 255, 1.5 LSB off. On SG13G2 at tt it
       ends at 768 instead of 745 (0.47 LSB). Letting each trial settle with a
       time constant of 4.7 cycles costs about 177 cycles, which exceeds the
       200-cycle limit once the votes are added.
     - high
     - A regulator time constant of at most 1.5 cycles, settling stated in
       codes, each bit's wait scaled to its step, a sub-binary search and a
       DAC width chosen per kit (10 bits on SKY130, 8 or 9 on SG13G2). The
       lock budgets are 60, 20 and 80 cycles.
     - Partly built. The Icarus sweep (tests/rtl/tb_sweep.v) runs a
       behavioural row and a first-order regulator of 1.5 cycles, with the
       lock point swept over plus and minus 50 codes around each multiple of
       128 and near every seventh code, at N = 8, 9 and 10. The regulator's
       measured time constant and the lock bench at tt and ss_hot are open.
   * - R4
     - CI runs over its time. One SG13G2 period of the block costs about
       11.4 s rather than 3 s, and the lock bench as first planned needs
       about 200 periods, which brings the benches to 200 to 390
       core-minutes.
     - high
     - The budget is built from measured costs. Both rails are swept in 32
       periods, the search is short, the SG13G2 step is set by the step
       cross-check and the tap_mux mismatch takes 2 periods a sample. The
       two-core case remains at about 140 core-minutes and is not closed by
       the plan.
     - Partly. Every bench has a run limit and .ci/run prints the time of
       each step. The two-core figure is tracked at each review: .ci/run on
       a fresh clone, pinned with ``taskset -c 0,1`` on 2026-12-20, took
       702 s, of which signoff took 680 s, with the delay line cells only.
       With the first phase core and each bench's step limit chosen against
       a run at a tenth of it, .ci/run on a fresh clone of d1e44b8 took
       1087 s on eight cores and 3327 s pinned to two (Simulation cost).
   * - R5
     - Only b0_n and b16_p carry the detector's input, route and sampler
       clock, so the loop aligns b16_p with a loaded b0_n. This costs about
       48 ps (1.5 LSB) of endpoint error on SG13G2 at tt. In addition, b16
       drives one resistor where the inner taps drive four, which makes it
       25 ps early.
     - high
     - A detector buffer on every cell output (live at t0, t8 and t16),
       matched detector routes, live dummy resistors so that each tap buffer
       drives four resistors, and node 32 as the measured endpoint.
     - Superseded by the lock through the trees (Q1 to Q5). The row has no
       detector buffers, and every cell output, the dummies included,
       carries exactly one tap buffer with the trees' load, so every tap sees
       the same load. The phase detector reads the trees' last-but-one stage
       outputs in the lock mode, with the same input or its dummy on every
       such output. The lock bench's endpoint error at tt must be at most
       0.25 LSB.
   * - R6
     - A VDD-swing reference driving a single input cell leaves the two rails
       skewed, and the latches take out only half a stage of it. The spacing
       from t0 to t1 is 151 to 154 ps against 124 ps on SKY130 (0.21 LSB of
       DNL), and the error is 0.17 LSB on SG13G2.
     - medium
     - A level converter, drawn as a delay cell on VDDL whose latch is half its
       switching pair, brings the reference to VDDL swing, and a leading dummy
       is placed before the input cell.
     - Fixed on both kits. The converter stacks each input nmos on an nmos
       held at VDDL, and the leading dummy has a latch of half its switching
       pair. The row_tap_error row of the delay_row bench (at most 0.1 LSB,
       first spacings included) runs with the VDD-swing reference and with
       VDDL trimmed in the deck until t16 - t0 = T/2.
   * - R7
     - Power does not close on SG13G2. The fast cell draws 0.68 mW for the
       row, an ungated multiplexer tree switches all 31 gates of each rail in
       each period (0.29 mW), and the total at ff_cold is 1.23 mW. SKY130
       comes to 0.92 mW.
     - high
     - A gated tree in which only the selected path switches, and a
       rebalanced power table (0.90 mW on SG13G2 and 0.67 mW on SKY130 at the
       worst corner).
     - Open, built with the gated tap_mux and the block. The active_power row
       runs at three corners on both kits, and a bench feeds each part from a
       separate VDDL branch to check each line of the power table.
   * - R8
     - The odd phases are late by 0.16 to 0.23 LSB (SKY130, R = 21 kOhm, five
       corners), above the 0.15 LSB line. A larger R saves no power, because
       the slower edges at the sharpeners draw it back.
     - medium
     - The odd/even offset becomes a design parameter, trimmed by the load of
       the even nodes or the size of the odd sharpeners.
     - Built with the one-node interpolator behind the trees, whose
       resistors were made small enough for the node to follow both ramps.
       interp_error holds at five corners on the extracted interpolator
       (Interpolator and sharpener), on ideal ramps until the trees'
       extracted output is measured.
   * - R9
     - The layout structure check as first worded either rejects the correct
       row, whose near end is the input cell, or passes both layout faults. A
       ring removed inside the ring of phase_core goes unseen.
     - medium
     - A dummy is recognised by its connections and the leading cells by
       name. Each sub-block needs an innermost ring of its own, and both
       faults are planted on the bare cells and on the block.
     - Built. The structure check's cases pass the correct row and catch a
       row without its end dummy, a removed ring and a ring removed inside an
       outer ring (tests/python/test_structure.py).
   * - R10
     - The mismatch bench named 33 nodes where the interpolator had 32, and
       its figure left out the multiplexer, swap and level-shifter paths and
       the detector offset.
     - low
     - 33 nodes with node 32 as the endpoint, and 40-sample rows for the
       tap_mux path skew and the detector offset (each at most 0.1 LSB at
       3 sigma). The datasheet gives the output's 3-sigma INL as the sum of
       the three.
     - Superseded by the phase selection revision (P1, P7). The tap_mux and
       phase_detector 40-sample rows come with those cells, the composed
       mismatch bench with the phase core behind the trees.
   * - R11
     - At low VDDL on SKY130, ff_cold is the slowest corner (309 ps a cell at
       1.0 V against 254 ps at tt), and the row stalls below about 0.9 V.
     - low
     - The lowest code keeps VDDL at or above about 0.95 V on SKY130.
     - Open, built with supply_dac. Its range and the row delay at the lowest
       code are checked at ff_cold.

Second review of the plan
-------------------------

The cases below came from a later reading of the architecture plan and the
specification, and nothing was simulated for them. The first four concern
parts that do not exist yet, so each is listed in signoff/pending, and the
rule given here applies to the part that will build it. The fifth concerns
the SG13G2 row, whose power was measured when it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Id
     - Case
     - Status
     - Rule
   * - C1
     - No rule states when phase[5:0] may change. A jump of several codes
       (0 to 8 on SG13G2, where the LSB is 31.25 ps) just after the selected
       node has risen can pull out_p low and raise it again, which gives two
       rising edges in one period. The one-code sweep and the settled
       outphasing study cannot see this.
     - Not built yet, pending with tap_mux and the block.
     - The update edge of the code is defined, and the selection is retimed
       so that it switches only while the old and the new phase are at the
       same level. A tap_mux test with large code jumps requires exactly one
       rising edge a period.
   * - C2
     - The guard and the arbiter both change over at D = T. With
       D = 2.006 ns on SG13G2 (T = 2 ns), early is 1 and d8_p rises only
       3 ps after d0_n. A sampler or buffer offset of 5 ps then reads slow as
       0, the search lowers VDDL, and the loop can lock 32 LSB off near
       D = 2.01 ns.
     - Not built yet, pending with phase_detector and lock_fsm.
     - The guard must trip well before D = T, for example by sampling d9_p,
       which trips near 0.89 T, with D kept below 1.78 T at the lowest code.
       The Icarus row model carries detector offsets of both signs.
   * - C3
     - The mismatch INL is fitted on each rail separately. With a cell sigma
       of 8 %, the row delays of the two rails differ by about 0.9 LSB at one
       sigma (2.7 LSB at 3 sigma). The loop corrects only the p rail (d16_p
       against d0_n), so the error of the n rail appears as a jump from code
       63 to 0, and the fit to each rail's endpoints removes it.
     - Not built yet, pending with phase_core and the mismatch bench.
     - INL is taken over the 64 phases of both rails together on one T/64
       grid, with a single scale set by the lock condition of the loop
       (d16_p meets d0_n).
   * - C4
     - The 32-period sweep of the lock bench takes codes 32 to 63 from out_n,
       so a block with phase[5] tied low would still pass the dnl and inl
       rows.
     - Not built yet, pending with the block and the lock bench.
     - The lock bench steps all 64 codes and takes each t(c) from out_p, as
       the definition of t(c) requires. The 32 added periods are carried in
       the CI budget.
   * - C5
     - The SG13G2 power table understates the row. The 0.68 mW figure was
       for 19 cells, and 20 cells draw 0.72 mW. With 0.28 mW from the other
       lines, the sum is 0.996 mW against the 1 mW limit before extraction.
     - Superseded by the row_power row of the delay_row bench (0.78 mW on
       SG13G2, 0.58 mW on SKY130, from VDD). The compact SG13G2 row meets it
       at all five corners (0.738 to 0.775 mW). The SKY130 row draws 0.656 to
       0.742 mW and stands in signoff/pending with its attempts.
     - The row's power is held to its line of the revised power table by a
       binding row at five corners.

Review of the row and power revision
------------------------------------

The second revision of the plan came from studies of the row's power floor and
of the SG13G2 control scheme, and from one more reading of the plan. Its
findings that bear on the row were built with the compact row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Id
     - Case
     - Status
     - Rule
   * - S1
     - The first drawn rows drew 1.19 mW (SKY130) and 1.22 mW (SG13G2) from
       VDD at tt, each over the block's 1 mW, and the frame held a cell 1.5
       times wider so that the mis-sized fault fitted.
     - Built. SG13G2 meets its row line (0.768 mW at ff_cold), SKY130
       misses it (0.620 mW at ff_cold against 0.58 mW) and is listed.
     - The frame is fitted to the drawn devices, the fault is a cell of two
       thirds of the width, and row_power binds at five corners.
   * - S2
     - The row fed out_n into in_p, so each chain stayed on one half of every
       cell and a difference between the halves added up along the row.
     - Built.
     - out_p drives in_p of the next cell. The outputs' wiring is kept alike
       by the track order and a trim gate on out_p, because a load difference
       between the rails becomes a duty error over the 16 cells.
   * - S3
     - The SG13G2 row line has to count every leading dummy.
     - Built.
     - The row holds a cascode converter and one leading dummy, and
       row_power counts both.
   * - S6
     - The random rail difference of the row was not budgeted.
     - Built. Met on SG13G2 (-0.90 to 0.85 LSB) once its tap buffers were
       sized for matching, unmet on SKY130 (-1.32 to 1.32 LSB) and listed.
     - rail_skew is a 40-sample row of the row_mismatch bench.

Review of the phase selection revision
--------------------------------------

The first phase core missed the 3-sigma INL row by far and left almost no power
for the rest of the block, so the plan moved the interpolator behind two gated
multiplexer trees on each rail and set a cost for every bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Case
     - Severity
     - Fix
     - Coverage
   * - P1
     - The extracted 33-node phase core gave 3.81 LSB (SKY130) and 4.81 LSB
       (SG13G2) of 3-sigma INL against 1.5, because each minimal sharpener's
       340 ps delay from its slow node varied by 35 to 53 ps, and drew 0.87
       and 0.90 mW at tt.
     - high
     - The interpolator sits behind two gated trees on each rail, with one
       node and one sharpener a rail.
     - Open, built with the trees and the rebuilt phase core: inl_3sigma and
       inl_3sigma_core on the composed mismatch bench, tree_power and
       row_power.
   * - P2
     - CI took 113 minutes on eight cores against 60.
     - high
     - A cost in core-minutes for every bench, the largest step that agrees
       with a tenth of it, runs that belong together in one ngspice run, both
       configurations side by side.
     - Built: the cost section (Simulation cost) and .ci/run's step times.
   * - P3
     - A step of one code across the half-period boundary wraps both rails'
       codes, and tree B moves from b16 to b0, which are complementary at
       lock, so the rule that a tree changes only while both taps are low
       never fires.
     - high
     - The boundary is sequenced through the swap, and a rail's trees also
       change while its output drives no pin or is held low.
     - Open, built with the swap stage and the code retiming: steps of one
       code at 31/32 and 63/0 on the tap_mux bench.
   * - P4
     - Two trees a rail switch about nine stages a period, 0.085 mW on
       SG13G2 at ff_cold against the 0.04 mW line.
     - high
     - Gated 4:1 stages preferred and the trees line restated from the stage
       count (0.06 mW on SG13G2).
     - tree_power at five corners on the tap_mux bench.
   * - P5
     - SG13G2 rail_skew was set by the minimal tap buffers (sigma 0.74 LSB).
     - high
     - Two-stage buffers were tried and lost on every figure. The row then
       lost its detector buffers and the SG13G2 tap buffers took their node
       load (Q-rows below).
     - Built: tap_buffer_sigma and rail_skew on the row_mismatch bench, with
       cell_delay_full and row_power on the same SG13G2 row.
   * - P6
     - The composed Monte Carlo's two test settings put both of a tap's tree
       inputs in one state, while an odd code has one of each, and b16 on
       leaf 16 of a 32-leaf tree B would not be reached by the all-last
       setting.
     - medium
     - An input presents the same load selected or not (select_error), and
       b16 sits on tree B's last leaf.
     - select_error on the tap_mux bench; the composed figure against
       stepped codes on two samples a kit.
   * - P7
     - inl_3sigma gates the phase core's figure alone, while the datasheet
       states the output's figure as that plus the output chains' and the
       detector's rows.
     - medium
     - The project's own row inl_3sigma_core holds the phase core's figure at
       1.3 LSB.
     - Open, on the composed mismatch bench.

Review of the lock through the trees
------------------------------------

The two-stage buffers lost, and the detector buffers' offset against the tap
buffers had a sigma of 0.21 LSB (SKY130) and 0.47 LSB (SG13G2), so the plan
removed the detector buffers from the row and let the phase detector read the
trees in a lock mode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Case
     - Severity
     - Fix
     - Coverage
   * - Q1
     - An arbiter on the trees' slow last-stage outputs needs 12 to 30 fF
       inputs on SG13G2 for its offset row, which the power table cannot
       carry on four nodes.
     - high
     - The arbiter and the guard's sampler read the last-but-one stage
       outputs, and every such output carries the same detector input or its
       dummy.
     - detector_offset_3sigma on the phase_detector bench; tree_power with
       the detector loads.
   * - Q2
     - In the lock mode tree A's b9 lifts the interpolator node and so tree
       B's last-stage output, and b16 arrives about 0.19 LSB early, which both
       half-period steps take as DNL.
     - high
     - The detector reads before the last stage, which the node cannot
       reach.
     - Open: the lock-mode path against code 31's at tt, with the
       interpolator on the tap_mux bench, and dnl on the block's lock bench.
   * - Q3
     - Tree B's paths pass one stage more than tree A's, so even and odd
       codes interpolate edges a stage delay apart, and the interpolator
       bench with ramps T/32 apart cannot see it.
     - medium
     - A stage of tree A is sized to match the two trees' path delays within
       0.1 tap spacing at tt, and the interpolator bench places its ramps at
       the measured difference too.
     - The A and B path difference on the tap_mux bench; interp_error at
       both separations (open, with the new interpolator).
   * - Q4
     - With the guard's data and clock on paths of different depth the guard
       trips above T once their difference passes one cell delay, which
       leaves a false lock point.
     - medium
     - The guard samples rail p's tree A last-but-one output on rail n's, so
       both pass the same stages.
     - The phase_detector bench's guard cases; the block's cold lock from the
       lowest code at every corner (open).
   * - Q5
     - The SKY130 block was stated to close at about 0.82 mW, which is the
       best corner's row plus the rest.
     - low
     - Restated as about 0.9 mW at ff_cold.
     - active_power on the block's lock bench (open). The row without
       detector buffers now draws 0.620 mW at ff_cold on SKY130.

Findings from the built parts
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Case
     - Severity
     - Fix
     - Coverage
   * - B1
     - SKY130 detector latches could not turn at ff, 1.98 V, 125 C, where
       the row locks at 1.146 V.
     - high
     - Set and reset stacks widened from 0.84 to 2.1 um.
     - hot_early_correct and hot_slow_correct on both kits.
   * - B2
     - Built parts already fail: drawn tap wiring breaks row_tap_error, held
       codes show odd codes late, and the lock path delays decisions a period.
     - high
     - Stated as failing in the notes and pending rows.
     - Open, with the block's lock bench.
