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

A leaf keeps the tap's two devices at the rails, as the tree_input load of the row bench has them, with the enables of g and l in series on the nmos side and their pmos in parallel on x. The later stages have one enable on each side and wider input devices, because their inputs are not tap buffer loads. The second-stage nodes nb2_0 and nb2_1 carry a pmos hold, gated by gm0 and g4, for the codes under which none of their inputs is enabled.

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

The layout of both kits is clean in DRC, LVS and extraction at commit d5d8720 (``signoff run signoff/dorlay_KIT.toml --only drc,lvs,pex -j 1``), and the structure check passes (``make structure``).

Every stage of the drawn trees now switches within the period on SKY130 at tt. A probe of the extracted netlists of commit ea275f6 over three periods at code 31, driven as in the bench, gave these delays at mid-VDDL from the tap buffer's output:

.. list-table:: SKY130 at tt, code 31, commit ea275f6 (ps)
   :header-rows: 1

   * - Tree A
     - Delay
     - Tree B
     - Delay
   * - b15 to xa15 (leaf)
     - 354
     - b16 to xb16 (leaf)
     - 344
   * - xa15 to a1_3 (driver)
     - 352
     - xb16 to b1_4 (driver)
     - 281
   * - a1_3 to na2
     - 367
     - b1_4 to nb2_1, then det_b
     - 344, 348
   * - na2 to out_a
     - 831
     - det_b to nb3, then out_b
     - 308, 250
   * - path
     - 1904
     - path
     - 1875

The bench's figures still carry no meaning, because the decoding settles too late. After a code change the select lines take 1.3 to 3.5 ns on SKY130 to settle (la3 falling to gb0 rising, in the same probe of commit d5d8720) and 3.0 to 4.4 ns on SG13G2 (la3 and ga3 at ea275f6), while the bench changes the code at the start of a period and the lowest tap rises one spacing later. The select lines carry 20 to 66 fF of extracted wiring each (la0 46 fF, ga3 20 fF, s 33 fF, testb 66 fF on SKY130 at d5d8720), and the rising ones are slowest, because a 1.26 um pmos pulls each of them up at 1.30 V behind up to nine gates of decoding. At d5d8720 the paths at code 31 take 1.78 ns (tree A) and 1.85 ns (tree B).

.. list-table:: Printed by the deck at tt (``signoff sim signoff/dorlay_KIT.toml tap_mux --corner tt -j 1``); signoff takes none of them as measured, because some measures found no edge
   :header-rows: 1

   * - Kit and commit
     - tree_skew (LSB)
     - select_error (LSB)
     - tree_power (mW)
     - B less A (spacings)
     - ramp (spacings)
     - composed against stepped (LSB)
     - measures without an edge
   * - SKY130, ea275f6
     - 57.3
     - 0.093
     - 0.136
     - 7.7
     - 4.5
     - 129
     - 2
   * - SKY130, d5d8720
     - 57.1
     - 0.161
     - 0.135
     - 7.1
     - 4.6
     - 85
     - 3
   * - SG13G2, ea275f6
     - 400
     - 0.088
     - 0.088
     - 41
     - 93
     - 427
     - 37
   * - SG13G2, d5d8720
     - 388
     - 0.067
     - 0.108
     - 25
     - 39
     - 405
     - 19

On SG13G2 the first stage switches (270 ps to x and 313 ps to a1_3 at ea275f6), but a mux output falls through its driver's nmos pair about 700 ps after x rises into up to 38 fF of wiring, so it stays low for only about 460 ps a period and the tristate input of the second stage cannot pull na2 back up through its pmos pair at 0.91 V. Commit d5d8720 widened the SG13G2 decoding gates to 0.6/0.9 um and the leaf and driver nmos to 0.9 um, which halved the measures without an edge.

.. list-table:: Extracted wiring (fF)
   :header-rows: 1

   * - Nets
     - SKY130, ea275f6
     - SG13G2, ea275f6
   * - tap lines b0 to b16 (tree_wire is 1.5)
     - 3.9 to 5.9, mean 4.3
     - 3.0 to 5.3, mean 3.8
   * - leaf nodes xa, xb
     - 3.8 to 4.8
     - 3.6 to 5.5
   * - mux outputs a1_j, b1_j
     - 18.6 to 30.8
     - 20.5 to 38.0
   * - na2, nb2_0, nb2_1
     - 12.7, 16.2, 15.6
     - 12.0, 14.9, 14.7
   * - nb3, out_a, out_b
     - 7.1, 8.4, 6.0
     - 6.5, 7.5, 7.0

On SKY130 the tap lines carry 3.0 to 4.6 fF at d5d8720. The first drawing and its figures are recorded as attempt 1 in doc/attempts/sky130_tree_skew_1.txt and doc/attempts/sg13g2_tree_skew_1.txt, and the redrawing as attempts 2 and 3.

tree_power stays at 0.09 to 0.14 mW. At the lock VDDL, 0.02 mW from VDD on SKY130 pays for about 34 fF switched once up and once down a period, while the two selected paths run through about 120 fF of extracted wiring before any device capacitance. The row cannot be met by sizing while the paths span the row.

Cost
----

A run of the deck at tt takes 683 to 727 s of processor time (cpu_time of the runs above, on a machine shared with a CI run). About 500 time points a period are taken at the T/100 step limit, because the 34 tap buffer inputs put 68 breakpoints in every period. The deck's step was not compared with a run at a tenth of it, because its figures are not yet valid. Its cost in the CI run is in the cost table (Simulation cost, Measured cost).

Open points
-----------

- The decoding must settle within a spacing of a code change, or the code must be retimed so that it changes while no selected edge is in flight, before any figure of the bench can stand. The select lines run across the row with 20 to 66 fF each, so their drivers need to be larger, or the decoding nearer its leaves.
- On SG13G2 the mux outputs must come down from 20 to 38 fF, or their drivers must be stronger on the nmos side, and the second stage's inputs need a pull-up without a pmos pair at 0.91 V.
- tree_power is five to seven times its row with every path node switching cleanly, so the floorplan, not the sizes, sets it.
- The tap lines carry 3.0 to 5.9 fF of drawn wiring against the row's 1.5 fF. Each line drops from the top edge through tree A's row, whose select lines and leaf nodes it crosses, to tree B's row.
- Tree A's last stage has not been sized against tree B (out_la equals out_l), and tree B's path runs 7.1 spacings behind tree A's in the stepped codes at d5d8720. With the code held from the start, tree B's output still lags tree A's, so odd codes come out late.
- The test settings carry only the first and the last input of a 4:1 stage, so the inner inputs' delays cannot be measured and the composed figure takes them on a line.
- The bench gives each code one period, which holds only while a path is well under half a period, and its cost must come down.
- The n rail's cell (rail n) is drawn by the same procedure but is not in any configuration yet.
