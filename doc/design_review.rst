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
     - Open, built with lock_fsm and supply_dac. A state machine test places
       the detector's threshold 0.95 of a step above a code, and the
       supply_dac bench prints the largest step inside each corner's lock
       window.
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
     - Open, built with lock_fsm and supply_dac. Icarus tests run a
       behavioural row and a first-order regulator at the slowest measured
       time constant, with the lock point swept over plus and minus 50 codes
       around each multiple of 128. The lock bench runs at tt and ss_hot.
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
     - Open, built with the interpolator. The interp_error row must be at
       most 0.15 LSB at five corners on the extracted interpolator.
   * - R9
     - The layout structure check as first worded either rejects the correct
       row, whose near end is the input cell, or passes both layout faults. A
       ring removed inside the ring of phase_core goes unseen.
     - medium
     - A dummy is recognised by its connections and the leading cells by
       name. Each sub-block needs an innermost ring of its own, and both
       faults are planted on the bare cells and on the block.
     - Open, built with the layout structure check. The correct row must
       pass, and a row without its end dummy, a removed ring and a ring
       removed inside an outer ring must each fail.
   * - R10
     - The mismatch bench named 33 nodes where the interpolator had 32, and
       its figure left out the multiplexer, swap and level-shifter paths and
       the detector offset.
     - low
     - 33 nodes with node 32 as the endpoint, and 40-sample rows for the
       tap_mux path skew and the detector offset (each at most 0.1 LSB at
       3 sigma). The datasheet gives the output's 3-sigma INL as the sum of
       the three.
     - Open, built with the mismatch, tap_mux and phase_detector benches and
       their three 40-sample rows.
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
     - Built. SG13G2 meets its row line, SKY130 misses it (0.742 mW at
       ff_cold against 0.58 mW) and is listed.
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
     - Built, unmet on both kits and listed: three sigma about 1.2 LSB on
       SKY130 and 2.1 LSB on SG13G2.
     - rail_skew is a 40-sample row of the row_mismatch bench.
