Multiplexer trees
=================

One tap_mux cell holds one rail's two gated multiplexer trees and their decoding. Tree A selects b_k with k = floor(c/2) from b0 to b15, and tree B selects b_k with k = floor((c+1)/2) from b0 to b16, where c is the rail's 5-bit code. Even codes give both trees the same tap and odd codes two neighbours. Each tree output drives the rail's interpolator node through one resistor. phase_core will place two cells under the row, one a rail, and the parameter rail chooses the lock mode of each.

Trees
-----

A first-stage input is a NAND of its tap and its two selects, the mux's select g and the input's select l, drawn under the tap. Its output x is a node of a few fF of its own, which is held high whenever the input is deselected. A driver behind it pulls the mux output down through two nmos in series, the first gated by x and the second by l, and pulls it up through two pmos side by side gated by x. The driver's pmos side needs no enable, because a deselected input holds x high. Exactly one l of a tree is high, so every mux output is driven at all times: it follows the tap of its selected input when its g is high and stays low otherwise. A first stage therefore does not invert, and only the selected leaf and its mux output switch.

The later stages are sets of tristate inputs on a shared node and an inverter behind the node, so a later stage does not invert either, and both trees deliver the tap's rising edge as a rising edge.

.. list-table::
   :header-rows: 1

   * - Tree
     - First stage
     - Second stage
     - Third stage
     - Stages a path
   * - A
     - four 4:1 muxes (b0 to b15)
     - one 4:1
     -
     - 2
   * - B
     - four 4:1 muxes (b0 to b15) and a 4:1 mux with b16 on its last input
     - a 4:1 of the first four muxes, and a 4:1 with the b16 mux on its last input
     - one 2:1
     - 3

The b16 mux has b16's leaf and driver on its last place. Its other three places are drivers with their input tied high, one of them enabled by sn so that b1_4 is held low while s is low, and two never enabled, so that b1_4 carries four drivers as every other mux output does. The other three inputs of the b16 mux's second-stage mux are tied low. b16 sits on tree B's last leaf, so that the last-input test setting reaches it. Every tap buffer drives exactly two tree inputs. b16's place in tree A is a dummy input (the input devices with their drains on their own rails), which loads b16 as a deselected input loads every other tap.

A leaf keeps the tap's two devices at the rails, as the tree_input load of the row bench has them, with the enables of g and l in series on the nmos side and their pmos in parallel on x. The later stages have one enable on each side and wider input devices, because their inputs are not tap buffer loads. The nodes of the second stages and of the 2:1 stage carry a pmos hold gated by their own enable line where no input may be enabled (nb2_0, nb2_1).

Decoding
--------

The decoding is static logic of inverters, NAND and NOR gates in the same cell, on VDDL.

.. list-table::
   :header-rows: 1

   * - Signals
     - Function
   * - a3 to a0
     - tree A's tap, c4 to c1, forced to the lock tap while locked is low, to 0 by test_first and to 15 by test_last
   * - bk4 to bk0
     - tree B's code, c4 to c0, forced to code 31 (rail p) or 0 (rail n) while locked is low, to 0 by test_first and to 30 by test_last
   * - la, ha, ga
     - tree A's one-hot lines of a1 a0 and a3 a2, each a NAND and an inverter, so that an inverter drives every line across the row; ga_j is ha_j or either test setting, so that every first-stage mux is enabled under a test setting
   * - lb, hb
     - tree B's one-hot lines of floor((c+1)/2), formed from the one-hot lines of bk2 bk1 and bk4 bk3 turned on by one where bk0 or bk0 to bk2 carry
   * - s
     - tree B on b16 (code 31 or the lock mode of rail p) or test_last; it enables the b16 mux, its second-stage mux and the 2:1 stage's second input
   * - gb, g4, gm0
     - the mux selects of tree B's first-stage muxes, of the b16 mux and of the second-stage mux of b0 to b15

Lock mode and test settings
---------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Effect
   * - c0 to c4
     - VDDL
     - the rail's code
   * - locked
     - VDDL
     - low: rail p's tree A on b9 and tree B on b16, rail n's trees both on b0, whatever the code
   * - test_first
     - VDDL
     - high: every stage of both trees on its first input
   * - test_last
     - VDDL
     - high: every stage on its last input; tree A carries b15 and tree B b16

The test settings override the lock mode. Under either setting every mux of the first stage is enabled, so every stage switches and its delay can be taken at its output (a1_0 to a1_3 and b1_0 to b1_4 after the first stages, b2_0 and the read pin after tree B's second stage). Only the first and the last input of a 4:1 stage are carried by a setting, so the composition in the bench takes an inner input's delay on the line between them.

Detector loads
--------------

The phase detector reads the last-but-one stage outputs, a1_j of tree A and b2_0 and b2_1 of tree B. In the lock mode it reads rail p's tree A at b9 (a1_2) and tree B at b16 (b2_1), and rail n's trees at b0 (a1_0 and b2_0). These outputs are brought out as pins (det_a and det_b) and the detector cell holds its input inverter. Every other last-but-one output carries a live copy of that inverter, sized by the kit entry phase_detector (input_wn, input_wp, input_l), with its output left open. The bench loads both pins with the same inverter.

Layout
------

The cell is drawn by lib/tap_mux.tcl in rows of gates from lib/gate_rows.tcl. A gate is a list of columns of one nmos and one pmos in the kit's column frame, wired by tracks between the device rows. A stack is joined in the contact layer from one column to the next, and only right-hand terminals and gates reach the tracks. Tracks are assigned per row, the lowest free track first, with the nmos's net of a column below its pmos's net wherever the two reach different nets on the same layer. Nets that more than one row takes, and the pins, run on the drop layer. Each row has a frame of its own height, and rows are mirrored in turn onto their neighbour's rail.

Tree A's first-stage inputs form the top row, tree B's the row below. Leaf k stands at x = tap_x + k pitch, so that the tap's line drops straight onto both of its inputs, and its driver takes the two columns after it, so a pitch holds exactly a leaf and its driver. The b16 mux stands at the end of tree B's row. Every later stage, with tree A's last stage, the detector dummies and tree B's second and 2:1 stages, stands together in a third row from under b5, so that the second-stage nodes stay short and the mux outputs carry the distance from their muxes instead. The decoding fills the rows below at the same width. The taps, out_a, out_b, det_a and det_b come out at the top edge, the code, locked and both test pins at the bottom. The p+ ring encloses the whole cell, and the structure check finds it as tap_mux's own ring.

The procedure refuses a tree whose tapped inputs lie at different depths, or whose inputs are not exactly b0 to b15 (tree A) or b0 to b16 (tree B), and a pitch narrower than a leaf and its driver (five of the kit's narrow columns).

Device sizes
------------

.. list-table:: Kit defaults (um; W, and L where it is not the kit's minimum)
   :header-rows: 1

   * - Device
     - SKY130
     - SG13G2
   * - leaf tap devices (the tree_input sizes)
     - 0.42 / 0.42, L 0.15
     - 0.3 / 0.3, L 0.13
   * - leaf enables, nmos / pmos (hold_w)
     - 0.84 / 0.42
     - 0.6 / 0.15
   * - leaf driver, nmos in series / each of two pmos side by side
     - 0.84 / 1.26
     - 0.6 / 0.9
   * - later-stage input devices
     - 0.84 / 1.26
     - 0.6 / 0.9
   * - stage inverter
     - 0.42 / 0.84
     - 0.3 / 0.6
   * - last stages (out_a, out_b)
     - 0.42 / 0.42
     - 0.3 / 0.6
   * - later-stage node hold (pmos)
     - 0.42
     - 0.15
   * - decoding gates
     - 0.84 / 1.26
     - 0.3 / 0.6
   * - detector dummy
     - 0.84 / 0.84, L 0.3
     - 0.6 / 0.3, L 0.26

Testbench
---------

benches/tap_mux.sp holds one extracted tap_mux (rail p) and 17 extracted tap buffers, one on each input, whose other outputs carry the n rail's load (tree_load). The buffers' inputs are driven by ramps of the buffers' own edge times (buffer_rise, buffer_fall) spaced T/32, the first one spacing into the period, so the tree inputs see real tap buffer edges. Each tree output drives the interpolator node through rinterp, and the node carries csharp. det_a and det_b each carry the detector's input inverter (detector_input in benches/kit). The trees and their decoding have their own VDDL source, and the tap buffers another, both at vlock.

The deck runs once a corner for 37 periods. The first period settles at code 31 and the second gives the power and the output ramps there. Codes 0 to 31 follow one a period, then a period under test_first, one under test_last and one in the lock mode. Times are taken at mid-VDDL on rising edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row and limit
   * - tree_skew_lsb
     - the largest deviation of a code's mean path time (tree A's and tree B's, each from its tap buffer's output to its tree's output) from the mean over the 32 codes
     - tree_skew, at most 0.1 LSB
   * - select_error_lsb
     - the largest change of a tap buffer's output edge between code 2k (both of its inputs selected) and code 2k - 8 (neither), and for b16 between codes 31 and 0
     - select_error, at most 0.02 LSB
   * - tree_power_mw
     - VDD times the mean current of the trees' VDDL source over the second period (code 31)
     - tree_power, at most 0.02 mW (SKY130) and 0.025 mW (SG13G2)
   * - ab_difference_spacings
     - the mean over the codes of tree B's path less tree A's, in tap spacings
     - printed; the two trees must match within 0.1 spacing at tt
   * - ramp_spacings
     - the shorter 10 to 90 % rise of out_a and out_b at code 31, in tap spacings
     - printed; at least about 2.5
   * - test_compose_lsb
     - the largest difference between a code's mean path time composed from the stage delays of the two test periods and the stepped one
     - printed at tt; must agree within 0.05 LSB
   * - lock_read_shift_lsb, lock_path_shift_lsb
     - the lock mode's path from b16 to det_b and to out_b, against code 31's
     - printed

Where the cell follows the architecture over its issue
------------------------------------------------------

The issue that asked for the trees was written before the lock through the trees. The cell follows the architecture where the two differ:

- One cell holds one rail's two trees with their decoding, and the parameter rail sets its lock mode.
- The input locked puts rail p's trees on b9 and b16 and rail n's on b0 while it is low. The test settings override it.
- Every last-but-one stage output carries the detector's input inverter, as a pin where the detector reads it in the lock mode and as a live dummy elsewhere. The bench loads the pins with the same inverter.
- The bench prints the difference of tree A's and tree B's paths. A stage of tree A is to be sized to match them (out_la, the length of tree A's last stage), which has not been done yet (see Open points).
- Every input of the bench is driven by an extracted tap buffer rather than by an ideal edge, so that select_error is the change at the buffer's output.
- tree_power counts the decoding and the detector dummies, which run from the trees' VDDL source. The power table books the dummies on the detector's line.

Results
-------

The layout of both kits is clean in DRC, LVS and extraction (``signoff run signoff/dorlay_KIT.toml --only drc,lvs,pex``). The extracted cell holds 687 devices on both kits, with 6603 (SKY130) and 6576 (SG13G2) wiring capacitors, and covers 9750 um² (SKY130) and 12481 um² (SG13G2).

The drawn wiring that a tap buffer output sees into its two inputs, the extracted capacitance of its net in the cell, is 3.9 to 6.5 fF (mean 5.3 fF) on SKY130 and 3.7 to 6.6 fF (mean 5.0 fF) on SG13G2, against the 1.5 fF of tree_wire that the row is sized for. The tap lines cross every select line of the first two rows on their way down.

The trees do not work at speed. Every node of the trees carries far more wiring than the stages were sized for:

.. list-table:: Extracted wiring of the nodes on the paths of code 31 (fF)
   :header-rows: 1

   * - Node
     - SKY130
     - SG13G2
   * - na1_3 (tree A, first-stage mux of b12 to b15)
     - 14.0
     - 16.5
   * - a1_3 (its output)
     - 7.5
     - 7.2
   * - na2 (tree A, second stage)
     - 29.4
     - 40.0
   * - nb1_4, b1_4 (tree B, mux of b16)
     - 12.9, 10.6
     - 14.3, 12.9
   * - nb2_1, det_b (tree B, second stage)
     - 11.3, 8.4
     - 11.9, 5.3
   * - nb2_0 (tree B, second stage of b0 to b15)
     - 35.5
     - 49.4
   * - nb3, out_b (tree B, last stage)
     - 4.8, 6.8
     - 5.0, 6.1

A first-stage node is pulled down through the 0.42 um input nmos and pulled back up through the 0.42 um input pmos, whose threshold leaves little overdrive at 1.35 V. On SKY130 at tt (a probe of the extracted cell of commit a435761 under test_first, driven as in the bench) the node na1_0 falls in about 0.5 ns after b0 rises but takes about 2 ns to come back up, so a1_0 is low for about a quarter of the period and the second stage, with its 30 fF node, cannot follow. On SG13G2 at tt (the same probe at code 30, commit a435761) na1_3 swings only between 0.32 and 0.83 V of its 0.91 V, and a1_3 never leaves the low rail. The bench therefore finds no edge of out_a in most periods, and the figures that rest on the trees' outputs carry no meaning:

.. list-table:: SKY130, printed by the deck at commit 4d88bf6 (``signoff sim signoff/dorlay_sky130.toml tap_mux -j 2``); signoff takes none of them as measured, because measures of the test and lock periods found no edge
   :header-rows: 1

   * - Corner
     - tree_skew (LSB)
     - select_error (LSB)
     - tree_power (mW)
     - A to B (spacings)
     - ramp (spacings)
     - composed against stepped (LSB)
   * - tt
     - 289
     - 0.096
     - 0.108
     - 42
     - -44
     - 292
   * - ss_hot
     - 244
     - 0.244
     - 0.103
     - 67
     - -45
     - 281
   * - ff_cold
     - 261
     - 0.189
     - 0.115
     - 38
     - 2.46
     - 259
   * - sf
     - 240
     - 0.235
     - 0.068
     - 64
     - -35
     - 283
   * - fs
     - 146
     - 0.108
     - 0.115
     - 39
     - 2.61
     - 148

.. list-table:: SG13G2, printed by the deck at commit 4d88bf6 (``signoff sim signoff/dorlay_sg13g2.toml tap_mux -j 2``); signoff takes none of them as measured
   :header-rows: 1

   * - Corner
     - tree_skew (LSB)
     - select_error (LSB)
     - tree_power (mW)
     - measures that found no edge
   * - tt
     - 848
     - 0.65
     - 0.020
     - 53
   * - ss_hot
     - none found
     - 0.41
     - 0.009
     - 100
   * - ff_cold
     - 423
     - 0.21
     - 0.096
     - 16
   * - sf
     - 152
     - 0.18
     - 0.019
     - 63
   * - fs
     - 847
     - 0.52
     - 0.020
     - 57

On SG13G2 tree_power is low wherever the nodes barely move (0.009 to 0.020 mW) and 0.096 mW at ff_cold, where they swing.

Only select_error is taken where the trees need not follow: it compares the tap buffers' own output edges, and every input keeps its devices at the rails whether it is selected or not. At 0.1 to 0.24 LSB it is five to twelve times its row, which is more than the Miller charge of one gated input would explain, so part of it is the slow nodes of the selected paths coupling back into the tap lines. tree_power counts the full swing of the selected paths' nodes with their wiring (0.068 to 0.115 mW against 0.02 mW), and would not come below its row even with every node moving cleanly. The other figures rest on output edges that the bench did not find within their periods.

Cost
----

Each run of the deck takes 485 to 508 s of processor time on SKY130 (cpu_time of the five runs above, 41.1 core-minutes in all) and 345 to 409 s on SG13G2 (31.6 core-minutes for its five runs), against the few core-minutes a kit that the primitives' budget leaves. About 500 time points a period are taken at the T/100 step limit, because the 34 tap buffer inputs put 68 breakpoints in every period, and each point costs about 13 ms on the 687 devices and 6600 wiring capacitors of the extracted cell. The deck's step was not compared with a run at a tenth of it, because its figures are not yet valid. The cost table in doc/cost.rst does not list this bench yet.

Open points
-----------

- The trees must be drawn again with short nodes. Each first-stage mux spans four tap pitches under its taps and every select line of its tree runs beside it, and the second stages span the whole row. A first stage of 2:1 muxes under two adjacent taps, or the four inputs of a mux drawn together with the taps carried to them, would keep a first-stage node near 5 fF. The second-stage nodes need the same.
- The tap lines cross the select lines. The drawn wiring of 3.7 to 6.6 fF a tap must come down to the row's 1.5 fF, or the row bench's tree_wire must follow the drawing.
- Tree A's last stage has not been sized against tree B (out_la equals out_l).
- The test settings carry only the first and the last input of a 4:1 stage, so the inner inputs' delays cannot be measured and the composed figure takes them on a line. The composition of the mismatch bench, which takes every stage's delay as measured, needs every input measured, for example by a third and a fourth setting or by 2:1 stages.
- The bench gives each code one period, which holds only while a path is well under half a period, and its cost must come down, for example with tap buffers on the selected taps and ideal edges elsewhere.
- The n rail's cell (rail n) is drawn by the same procedure but is not in any configuration yet.
