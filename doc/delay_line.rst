Delay cell, tap buffer and matched row
======================================

The delay line is a row of identical differential delay cells on the local supply VDDL. Each cell is a pair of inverters (in_p to out_n, in_n to out_p) with a weak cross-coupled latch between its outputs, so the two rails switch together. A row locks to half a reference period when VDDL is set so that the delay from tap t0 to tap t16 is T/2, which is the method of the reference design (Fully digital multimode transmitter with baseband and RF PWM, section III-B).

Every cell is drawn by a Magic Tcl procedure that takes a dict of parameters. Transistors come from the kit's Magic device generators, and all wiring is painted. Each procedure checks every parameter against its range before it draws anything, and an unknown key, a value out of range or a key without a kit default stops it with a message that names the parameter.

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
   * - delay_row
     - level converter, leading dummy, input cell, tapped cells t0 to t16, end dummy, with a tap buffer and a detector buffer on every cell output, in a p+ ring
     - ref_p, ref_n, b0_p to b16_n, d0, d8 and d16 of both rails, vddl, vss

SKY130 sizes are given in um. All lengths are 0.15 um.

.. list-table::
   :header-rows: 1

   * - Device
     - nmos W
     - pmos W
   * - delay_cell switching pair
     - 2.0
     - 4.0
   * - delay_cell latch
     - 0.84
     - 1.68
   * - tap_buffer
     - 0.42
     - 0.84

The latch is 0.42 of the switching strength on SKY130. A weaker latch (0.21) left the rails skewed for several cells after the row's input, and the first tap spacing missed the 0.1 LSB row.

Layout
------

Every cell is a column layout in one frame of 14.0 um: the vss rail with its substrate ties at the bottom, nmos devices hanging from a common upper edge, four metal2 tracks, then pmos devices standing on a common lower edge, and the vddl rail with its well ties at the top. Each column is one inverter. Its gates are joined in local interconnect and its drains by a metal1 strap. Tracks 1 and 2 carry the p side and tracks 3 and 4 the n side, and a wide gap between tracks 2 and 3 keeps the two outputs apart. Their coupling was the largest single term of the first drawing's wiring load.

The delay cell takes its inputs on tracks 1 and 4 at its left edge and hands its outputs out at its right edge on the opposite tracks (out_n on track 1, out_p on track 4). Abutted cells therefore twist the rails at every boundary. Any difference between the p and n wiring then alternates from cell to cell and cancels in pairs instead of adding up along the row. The row's schematic follows the twist, and the rising side of each tap is labelled on the buffer output that carries it.

The row places the cells at a pitch of 6.0 um with the buffer row mirrored below them, sharing the vss rail. Two buffers fill one cell pitch. The cell outputs drop to the buffer inputs on metal3. Detector buffers sit on every cell output, and those of t0, t8 and t16 have pins. The others carry no load of their own, so every tap sees the same buffer inputs. The level converter is a delay cell on VDDL fed by the VDD-swing reference. It brings the reference to VDDL swing before the leading dummy and the input cell, so the rails have settled by t0.

Benches
-------

Both decks use {vdd} and {tref}. The step limit is T/400, which is 10 ps on SKY130.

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

The delay_cell bench runs on netlists with wire resistance. The row's netlist with wire resistance holds over 9,000 resistors and takes minutes a transient, so delay_row is extracted with capacitance only. Its figures are differences between equal cells.

Results
-------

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
     - 0.027
     - 0.016
     - 1.342
     - 0.80
   * - ss_hot
     - 104.1
     - 0.030
     - 0.018
     - 1.393
     - 0.89
   * - ff_cold
     - 63.5
     - 0.018
     - 0.013
     - 1.300
     - 0.75
   * - sf
     - 85.0
     - 0.018
     - 0.008
     - 1.385
     - 0.87
   * - fs
     - 77.2
     - 0.031
     - 0.033
     - 1.319
     - 0.77

The limits are 106.25 ps (0.85 T/32) for cell_delay_full and 0.1 LSB (6.25 ps) for both row figures. cell_delay_full keeps only 2 % of margin at ss_hot, where the netlist with wire resistance is 12 ps slower than one with capacitance only.

The row power is VDDL times the mean VDDL current over the run, with all tap buffers loaded. It is well above the architecture's budget of 0.34 mW for the row and the tap buffers on SKY130, and it will be higher again at VDD once the regulator's drop is counted. Most of the switched capacitance is the wiring of the column frame (683 fF for the row) and the switching pair's gates. The cell is resized and the frame made more compact before the block's active_power row is run.

Step size
---------

The delay_row bench was run at tt once at the 10 ps step limit and once at 1 ps (``signoff sim signoff/dorlay_sky130.toml delay_row --corner tt --at stepdiv=4000``). The 1 ps run took 7 min 50 s against about 70 s.

.. list-table::
   :header-rows: 1

   * - Step limit
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - trimmed VDDL (V)
   * - 10 ps
     - 0.02651
     - 0.01576
     - 1.34195
   * - 1 ps
     - 0.02667
     - 0.01592
     - 1.34160

Both figures agree within 0.0002 LSB, far inside the 0.05 LSB allowed, so the 10 ps limit stands for SKY130.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - delay_cell_missized
     - tapped cell t8 drawn and netlisted 1.5 times wider
     - row_tap_error (0.244 LSB at tt in ``signoff sim`` of the delay_row bench on a patched copy)
   * - delay_cell_missized_layout
     - the same in the layout only
     - lvs
