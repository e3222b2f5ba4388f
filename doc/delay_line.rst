Delay cell, tap buffer and matched row
======================================

The delay line is a row of identical differential delay cells on the local supply VDDL. Each cell is a pair of inverters (in_p to out_n, in_n to out_p) with a weak cross-coupled latch between its outputs, so the two rails switch together. A row locks to half a reference period when VDDL is set so that the delay from tap t0 to tap t16 is T/2, which is the method of the reference design (Fully digital multimode transmitter with baseband and RF PWM, section III-B).

Every cell is drawn by a Magic Tcl procedure that takes a dict of parameters. Transistors come from the kit's Magic device generators, and all wiring is painted. Each procedure checks every parameter against its range before it draws anything, and an unknown key, a value out of range or a key without a kit default stops it with a message that names the parameter. The kit file gives every layer, contact stack, routing layer, frame dimension and default size, so the cell procedures name no kit.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - delay_cell
     - switching inverters and the latch, on VDDL
     - in_p, in_n, out_p, out_n, vddl, vss
   * - tap_buffer
     - one inverter a rail (in_p to out_n, in_n to out_p), on VDDL
     - in_p, in_n, out_p, out_n, vddl, vss
   * - level_converter
     - a delay cell with its own nmos width (parameter wn) and a latch of a fraction of its switching pair (parameter latch)
     - as delay_cell
   * - lead_cell
     - the leading dummy on kits whose delay cell has a weak latch, drawn like level_converter
     - as delay_cell
   * - delay_row
     - level converter, leading dummy, input cell, tapped cells t0 to t16, end dummy, with a tap buffer and a detector buffer on every cell output, in a p+ ring
     - ref_p, ref_n, b0_p to b16_n, d0, d8 and d16 of both rails, vddl, vss

Sizes are given in um. A width is the total over all fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - SKY130 nmos / pmos
     - SG13G2 nmos / pmos
   * - delay_cell switching pair
     - 2.0 / 4.0, one finger, L 0.15
     - 3.6 / 7.2, two fingers, L 0.13
   * - delay_cell latch
     - 0.84 / 1.68, one finger
     - 0.36 / 0.72, one finger
   * - tap_buffer
     - 0.42 / 0.84
     - 0.15 / 0.3
   * - level_converter switching pair
     - 2.0 / 4.0
     - 1.2 / 7.2, two fingers
   * - level_converter latch
     - 1.0 / 2.0
     - 0.6 / 3.6, two fingers
   * - lead_cell latch (SG13G2 only)
     - the leading dummy is a delay_cell
     - 1.8 / 3.6, two fingers

Layout
------

Every cell is a column layout in one frame: the vss rail with its substrate ties at the bottom, nmos devices hanging from a common upper edge, four horizontal tracks, then pmos devices standing on a common lower edge, and the vddl rail with its well ties at the top. Each column is one inverter. Its gates are joined by a vertical strap and its drains by a second one on the layer above. Tracks 1 and 2 carry the p side and tracks 3 and 4 the n side, and a wide gap between tracks 2 and 3 keeps the two outputs apart. Their coupling was the largest single term of the first drawing's wiring load.

.. list-table::
   :header-rows: 1

   * - Frame
     - SKY130
     - SG13G2
   * - height
     - 14.0
     - 10.3
   * - gate strap, drain strap, tracks, drops
     - li, metal1, metal2, metal3
     - metal1, metal2, metal3, metal4
   * - cell pitch, buffer width
     - 6.0, 3.0
     - 7.4, 3.7
   * - largest finger, nmos / pmos
     - 3.0 / 6.0
     - 1.8 / 3.6

The frames hold devices 1.5 times the default size, which the mis-sized cell fault needs.

The delay cell takes its inputs on tracks 1 and 4 at its left edge and hands its outputs out at its right edge on the opposite tracks (out_n on track 1, out_p on track 4). Abutted cells therefore twist the rails at every boundary. Any difference between the p and n wiring then alternates from cell to cell and cancels in pairs instead of adding up along the row. The row's schematic follows the twist, and the rising side of each tap is labelled on the buffer output that carries it.

The row places the cells at their pitch with the buffer row mirrored below them, sharing the vss rail. Two buffers fill one cell pitch. The cell outputs drop to the buffer inputs on the layer above the tracks. Detector buffers sit on every cell output, and those of t0, t8 and t16 have pins. The others carry no load of their own, so every tap sees the same buffer inputs. The level converter takes the VDD-swing reference on VDDL, and its stronger latch and its nmos, sized for the overdrive of a VDD-swing input, hand both rails over nearly together to the leading dummy and the input cell. On SG13G2 the leading dummy is a lead_cell with a strong latch as well.

Benches
-------

Both decks use {vdd} and {tref}, so they serve both kits. The step limit is T/400 (10 ps on SKY130, 5 ps on SG13G2), set by the deck parameter stepdiv.

.. list-table::
   :header-rows: 1

   * - Bench
     - Holds
     - Figures
   * - delay_cell
     - three cells in a chain and a fourth as load, with a tap buffer and a detector buffer on each output and four interpolator resistors (20 kOhm) into 2 fF sharpener inputs on each tap buffer rail
     - cell_delay_full (the later of rise and fall at VDDL = vdd - 0.01), cell delay at vdd - 0.01, 0.8 vdd and 0.65 vdd, and the rise and fall difference of one cell
   * - delay_row
     - the row, driven by a VDD-swing reference, with the same interpolator load on all 34 tap outputs
     - row_tap_error, row_duty_error, the trimmed VDDL, the first spacing and the row's VDDL power

The delay_row deck trims VDDL with a secant search until t16 - t0 is within 0.02 LSB of T/2, measured on the third rising edge of b0_p and the next one of b16_p. It prints no figure when the search has not converged in 12 steps, so the rows then fail.

The delay_cell bench runs on netlists with wire resistance. The row's netlist with wire resistance holds over 9,000 resistors on SKY130 and takes minutes a transient, so delay_row is extracted with capacitance only. Its figures are differences between equal cells.

SKY130 results
--------------

Figures from ``signoff run signoff/dorlay_sky130.toml`` of 2026-12-20 on the extracted layouts.

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - trimmed VDDL (V)
     - row power (mW)
   * - tt
     - 80.6
     - 0.026
     - 0.015
     - 1.342
     - 0.89
   * - ss_hot
     - 104.1
     - 0.031
     - 0.017
     - 1.393
     - 0.99
   * - ff_cold
     - 63.5
     - 0.018
     - 0.012
     - 1.300
     - 0.82
   * - sf
     - 85.0
     - 0.018
     - 0.008
     - 1.385
     - 0.96
   * - fs
     - 77.2
     - 0.031
     - 0.032
     - 1.319
     - 0.85

The limits are 106.25 ps (0.85 T/32) for cell_delay_full and 0.1 LSB (6.25 ps) for both row figures. cell_delay_full keeps only 2 % of margin at ss_hot, where the netlist with wire resistance is 12 ps slower than one with capacitance only. The latch is 0.42 of the switching strength. A weaker latch (0.21) left the rails skewed for several cells after the input, and the first tap spacing missed the 0.1 LSB row.

The row power is VDDL times the mean VDDL current over the last two periods of the run, with all tap buffers loaded. It is well above the architecture's budget of 0.34 mW for the row and the tap buffers on SKY130, and it will be higher again at VDD once the regulator's drop is counted. Most of the switched capacitance is the wiring of the column frame (683 fF for the row) and the switching pair's gates. The cell is resized and the frame made more compact before the block's active_power row is run.

SG13G2 results
--------------

The SG13G2 cell was sized for the slow corner (125 C, VDDL = vdd - 0.01 = 1.07 V, tap buffers carrying their interpolator load, extracted wiring with resistance). Three sizes of the switching pair were drawn with the minimal latch (0.15/0.3 um) and minimal tap buffers, then two latches were tried on the last of them. Each figure comes from ``signoff sim signoff/dorlay_sg13g2.toml delay_cell --corner ss_hot`` or ``delay_row --corner tt`` on that drawing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - switching pair (um)
     - latch (um)
     - frame (um)
     - cell_delay_full at ss_hot (ps)
     - row at tt
   * - 1
     - 1.6 / 3.2
     - 0.15 / 0.3
     - 8.5
     - 68.3
     - not run
   * - 2
     - 2.4 / 4.8
     - 0.15 / 0.3
     - 8.5
     - 57.0
     - not run
   * - 3
     - 3.6 / 7.2
     - 0.15 / 0.3
     - 10.3
     - 49.5
     - VDDL 0.906 V, tap error 0.78 LSB, duty error 0.63 LSB
   * - 4
     - 3.6 / 7.2
     - 0.6 / 1.2
     - 10.3
     - 53.8
     - VDDL 0.932 V, tap error 0.33 LSB, duty error 0.25 LSB
   * - 5
     - 3.6 / 7.2
     - 0.36 / 0.72
     - 10.3
     - 51.3
     - VDDL 0.921 V, tap error 0.16 LSB, duty error 0.22 LSB

The limit is 53.125 ps (0.85 T/32). Without wiring the cell of attempt 2 takes 47.0 ps at ss_hot, so the column frame's wiring adds about 10 ps there.

With a latch of a twenty-fourth of the switching strength (attempt 3) the two rails are nearly independent chains. The skew that the rails carry out of the converter then decays by only about 6 % a cell, and the tap spacings alternate between 38 and 86 ps at t0 and still between 53 and 74 ps at t16. The skew out of the converter depends on how much its nmos is overdriven by the VDD-swing reference, which changes with VDD and VDDL from corner to corner. Attempt 5 is the drawing on main and answers this three ways: a latch of a tenth of the switching strength, which the architecture allows, a converter with a third of the switching nmos (1.2 um) and a latch of half its own pair, and a leading dummy whose latch is half its switching pair (lead_cell), which pulls the rails together before the input cell. In a pre-layout chain these three kept every spacing after the input cell within 1.2 ps of the mean at tt, ss, ff, sf and fs.

The extracted row of attempt 5 still misses both row figures. Its spacings now alternate by about 5 ps from t0 to t16 and grow slightly along the row, which is the difference between the drawn p and n paths that the twist turns into an alternation. The same row without wiring reaches 0.145 LSB, and its alternation decays from 4.4 ps to 0.3 ps along the row. Drawing the p and n wiring to equal lengths (equal input and inner output tracks, drops that cross to the buffer track on the far side, equal buffer output tracks) made the alternation larger on SG13G2 (8 to 9 ps) and raised the SKY130 tap error from 0.026 to 0.069 LSB in ``signoff sim`` at tt, so those drawings were not kept.

Figures of attempt 5 on the extracted layouts, cell_delay_full from ``signoff run signoff/dorlay_sg13g2.toml`` and the row figures from ``signoff sim signoff/dorlay_sg13g2.toml delay_row``, both of 2026-12-20:

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - trimmed VDDL (V)
     - row power (mW)
   * - tt
     - 32.8
     - 0.163
     - 0.224
     - 0.921
     - 0.94
   * - ss_hot
     - 51.3
     - 0.370
     - 0.566
     - 1.008
     - 1.13
   * - ff_cold
     - 21.2
     - 0.125
     - 0.002
     - 0.848
     - 0.80
   * - sf
     - 32.7
     - 0.144
     - 0.175
     - 0.919
     - 0.93
   * - fs
     - 35.7
     - 0.182
     - 0.245
     - 0.928
     - 0.95

The row also draws 0.94 mW from VDDL at tt, about 1.22 mW from VDD, against a row budget of 0.72 mW. This is the case that the architecture foresaw for SG13G2: the extracted row does not meet the slow-corner rule, the uniformity rows and the power budget together, so its control scheme is reopened before anything else is built on SG13G2. The SG13G2 configuration holds cell_delay_full as its only row for now, and the row's failures are listed in signoff/pending.

Step size
---------

The delay_row bench was run at tt with the step limit of its kit and at 1 ps (``--at stepdiv=...``). SG13G2 was also run at 10 ps, the limit that the plan allowed to be kept if it agreed. The SG13G2 runs were made on the drawing of attempt 3, and all of them before the bench found t16 through t8 and averaged the power over the last two periods, which moves neither row figure.

.. list-table::
   :header-rows: 1

   * - Kit and step limit
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - trimmed VDDL (V)
   * - SKY130, 10 ps
     - 0.02598
     - 0.01482
     - 1.34196
   * - SKY130, 1 ps
     - 0.02648
     - 0.01546
     - 1.34160
   * - SG13G2, 10 ps
     - 0.77380
     - 0.62246
     - 0.90675
   * - SG13G2, 5 ps
     - 0.77642
     - 0.62509
     - 0.90638
   * - SG13G2, 1 ps
     - 0.77710
     - 0.62326
     - 0.90627

SKY130 keeps its 10 ps limit. On SG13G2 the 10 ps run agrees with the 1 ps run within 0.004 LSB, so the plan's test would allow 10 ps. The architecture bounds the step at LSB/6 (5.2 ps on SG13G2), so every SG13G2 bench keeps T/400 = 5 ps. The SKY130 1 ps run took 7 min 50 s against about 70 s.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - delay_cell_missized (SKY130)
     - tapped cell t8 drawn and netlisted 1.5 times wider
     - row_tap_error (0.244 LSB at tt in ``signoff sim`` of the delay_row bench on a patched copy)
   * - delay_cell_missized_layout (SKY130)
     - the same in the layout only
     - lvs

On SG13G2 neither fault is planted yet. The row_tap_error row that would catch the first does not hold there, and a cell 1.5 times the drawn switching pair (5.4/10.8 um) does not fit its frame.
