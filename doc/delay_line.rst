Delay cell, tap buffer and matched row
======================================

The delay line is a row of identical differential delay cells on the local supply VDDL. Each cell is a pair of inverters (in_p to out_n, in_n to out_p) with a weak cross-coupled latch between its outputs, so the two rails switch together. out_p of each cell drives in_p of the next, so each physical chain of inverters passes through the two halves of the cells in turn. A row locks to half a reference period when VDDL is set so that the delay from tap t0 to tap t16 is T/2, which is the method of the reference design (Fully digital multimode transmitter with baseband and RF PWM, section III-B).

Every cell is drawn by a Magic Tcl procedure that takes a dict of parameters. Transistors come from the kit's Magic device generators, and all wiring is painted. Each procedure checks every parameter against its range before it draws anything, and an unknown key, a value out of range or a key without a kit default stops it with a message that names the parameter. The kit file gives every layer, contact stack, routing layer, frame rule and default size, so the cell procedures name no kit.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - delay_cell
     - switching inverters, the latch and a trim gate on out_p, on VDDL
     - in_p, in_n, out_p, out_n, vddl, vss
   * - level_converter
     - the input cell of the row: each input nmos sits on an nmos whose gate is held at VDDL, then a latch of a share of the switching pair
     - as delay_cell
   * - lead_cell
     - the leading dummy, a delay cell whose latch is half its switching pair
     - as delay_cell
   * - tap_buffer
     - one minimal inverter a rail (in_p to out_n, in_n to out_p), on VDDL
     - in_p, in_n, out_p, out_n, vddl, vss
   * - buffer_pair_live
     - the tap buffer and the detector buffer of one cell, drawn as one piece of the row
     - in_p, in_n, b_p, b_n, d_p, d_n, vddl, vss
   * - buffer_pair
     - the tap buffer of one cell and the input devices of its detector buffer, whose drains sit on their own rails
     - in_p, in_n, b_p, b_n, vddl, vss
   * - delay_row
     - level converter, leading dummy, input cell, tapped cells t0 to t16 and an end dummy, with a buffer pair under every cell but the converter, in a p+ ring
     - ref_p, ref_n, b0_p to b16_n, d0, d9 and d16 of both rails, vddl, vss

The reference swings to VDD while the row runs on VDDL. A plain inverter pair as converter would have its nmos overdriven by VDD - VDDL, so its output falls faster than it rises by an amount that changes from corner to corner (from nearly nothing at ss_hot, where VDD is close to VDDL, to tens of picoseconds at ff_cold). The skew that the converter hands to the two rails then decays only slowly along the row, because the latch is weak, and shows as an alternation of the tap spacings. The converter therefore stacks each input nmos on an nmos whose gate is held at VDDL, which limits the pull-down to about a cell's own drive at every corner. The leading dummy, with a latch of half its switching pair, pulls the rest of the skew out before the input cell. Pre-layout runs of the converter, the leading dummies and 17 cells at a fixed VDDL at five corners, made while the row was sized and not kept, found this pair within 0.07 LSB of tap error on SG13G2. A plain converter with a third of the switching nmos and one leading dummy gave 0.50 LSB at ss_hot, one with half of it 0.23 LSB, and two leading dummies brought the plain converter to 0.07 LSB at the cost of one more cell's power.

Sizes are given in um. A width is the total over all fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - SKY130 nmos / pmos
     - SG13G2 nmos / pmos
   * - delay_cell switching pair
     - 1.2 / 2.4, one finger, L 0.15
     - 2.4 / 4.6, two fingers, L 0.13
   * - delay_cell latch
     - 0.42 / 0.42
     - 0.24 / 0.24
   * - delay_cell trim gate (nmos, diffusions on vss)
     - 0.42
     - 0.15
   * - level_converter input and held nmos, pmos
     - 1.2 each / 2.4
     - 2.4 each / 3.7, two fingers
   * - level_converter latch
     - 0.6 / 1.2
     - 0.72 / 1.11
   * - lead_cell latch
     - 0.6 / 1.2
     - 1.2 / 2.3
   * - tap_buffer
     - 0.42 / 0.42
     - 0.15 / 0.15

Layout
------

Every cell is a column layout in one frame: the vss rail with its substrate ties at the bottom, nmos devices hanging from a common upper edge, three horizontal tracks, then pmos devices standing on a common lower edge, and the vddl rail with its well ties at the top. Each column is one inverter. Its gates are joined by a vertical strap and its drains by a strap on the layer above that crosses only the tracks. The frame is fitted to the row's tallest fingers (procedure fit_frame), so no room is kept for a larger cell. A short finger stands further from its rail, because its drain contact metal is stretched away from the gates to the kit's minimum area, and on SG13G2 the well is kept at least 2.4 um tall: Magic reads a smaller n-well back from GDS as the island of a vertical pnp and loses the pmos in it.

.. list-table::
   :header-rows: 1

   * - Frame
     - SKY130
     - SG13G2
   * - gate strap, drain strap, tracks, drops
     - li, metal1, metal2, metal3
     - metal1, metal2, metal3, metal4
   * - drain contact along the fingers
     - li, one contact to metal1 at the strap
     - metal1, one via to metal2 at the strap
   * - cell row height, cell pitch, buffer row height
     - 7.60, 6.65, 3.92
     - 7.60, 7.78, 3.92

The columns are a (in_p to out_n), b (in_n to out_p), c (latch, out_n to out_p), d (latch, out_p to out_n) and the trim gate. Track 1 carries out_n inside the cell and jogs at the right edge to track 2, which carries in_n at the left and out_n into the next cell. Track 3 carries in_p at the left and out_p to the next cell. Three tracks are the fewest for this order, because a cell's input must reach its gate before its output leaves on the same track, which holds on one rail only.

out_n therefore carries a jog and about two columns more track than out_p. A rail whose load differs from the other's turns each cell's difference between rise and fall delay into a row duty error, which adds up over the 16 cells. On the first drawing the two outputs differed by 1.0 fF (SKY130) and 1.2 fF (SG13G2) and the duty error reached 0.33 LSB at ff_cold and 0.19 LSB at fs. out_p now drops to its buffers from the far track, its track starts as far left as in_p allows, and it carries the gate of a small nmos whose diffusions sit on vss. This brought the duty error below 0.1 LSB at every corner on both kits. The trim width was chosen by extracted row runs at the corners (SG13G2 0.15 against none, which gave 0.124 LSB at fs).

The row places the cells at their pitch with the buffer row mirrored below them, sharing the vss rail. Under each cell the buffer pair holds four minimal inverters in the order tap in_n, detector in_n, tap in_p, detector in_p, so each rail's input joins two neighbouring columns on one track and the two inputs are drawn alike. Each cell output drops straight onto the middle of its buffers' track: out_n between the switching columns, out_p between the latch columns. The detector buffers of t0, t9 and t16 are live and have pins. The row's parameter unread sets the others. With inputs, the kit default on SKY130, the detector's two columns hold the same devices with their drains on their own rails (cell buffer_pair), so the node carries nearly the same gates and nothing switches. With live, the kit default on SG13G2, every detector buffer is live (cell buffer_pair_live). Input devices alone saved 0.03 mW on SG13G2 at ff_cold, but in the extracted row the three read taps then came out up to 0.24 LSB early, while the schematic row showed no such step (Tap buffers with the trees' load). In the extracted row a read detector's outputs couple 0.07 to 0.13 fF into its node and its tap buffer's output, where an unread detector's columns present static metal instead. That is a likely cause, which no run has yet confirmed.

Extracted wiring of each cell output (capacitance to every other net, from the netlist that signoff's pex check writes for the row, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Net
     - SKY130 (fF)
     - SG13G2 (fF)
   * - t_k_p, every tap
     - 6.03
     - 7.31
   * - t_k_n, every tap
     - 6.33
     - 7.74
   * - in, lead (p / n)
     - 6.03 / 6.33, 6.21 / 6.51
     - 7.31 / 7.74, 7.90 / 8.34
   * - end dummy (p / n)
     - 5.32 / 5.19
     - 6.12 / 5.88
   * - tap buffer output b_k
     - 0.59
     - 0.72 to 0.75

The first drawing of the row carried 10.8 fF (SKY130) and 12.3 fF (SG13G2) on every cell output. About a quarter of what remains couples to each supply, mostly as area capacitance of the straps over the substrate and the well, and 1.6 to 1.7 fF couples out_p to out_n, most of it through the latch columns, whose gate and drain straps run side by side across the tracks.

Benches
-------

Every deck uses {vdd} and {tref}, so one deck serves both kits. Each configuration includes benches/kit/KIT.spice, which holds the kit's sharpener input (csharp), one drawn interpolator resistor (rinterp, 25.1 kOhm on SKY130 and 24.1 kOhm on SG13G2), the typical VDDL at lock (vlock) the tap buffers' ramp times for the interpolator bench, and the trees' first stage as a tap buffer sees it, and benches/tree_load.spice, which puts two such inputs and 1.5 fF of wiring on a tap buffer output. The input is a gated inverter held deselected, its enable pmos off on the drain side of the input pmos and its hold nmos on, at the sizes planned for the trees (SKY130 0.42/0.42 um, SG13G2 0.3/0.3 um). The wiring is an estimate until the trees are drawn. Every tap buffer carries this load, bin and bend included, so every tap sees the same. The detector outputs carry csharp, a minimal inverter's input, 1.47 fF on SKY130 and 0.86 fF on SG13G2 by the charge it draws at tt, plus its wiring, rounded up to 2 fF and 1.5 fF, which stands for the arbiter's input until the detector is drawn. Each deck sets its step limit as T over its parameter stepdiv and the number of periods it runs before the measured one as settle, and the comparisons that chose them are under Step limits and periods.

.. list-table::
   :header-rows: 1

   * - Bench
     - Holds
     - Figures
   * - delay_cell
     - three cells in a chain and a fourth as load, with a tap buffer and the detector's input devices on each output and the trees' load on each tap buffer rail
     - cell_delay_full (the later of rise and fall at VDDL = vdd - 0.01), cell delay at vdd - 0.01, 0.8 vdd and 0.65 vdd, and the rise and fall difference of one cell
   * - delay_row
     - the row, driven by a VDD-swing reference, with the trees' load on all 38 tap outputs (b0 to b16, bin and bend on both rails) and csharp on the six detector outputs
     - row_tap_error, row_duty_error, the trimmed VDDL, the first spacing and row_power_mw, VDD times the mean VDDL current over the last two periods
   * - row_mismatch
     - the row as in delay_row, at VDDL = vlock, with the kit's mismatch models
     - rail_skew, the p rail's row delay t(b16_p) - t(b0_p) less the n rail's, in LSB, the row delay over T/2, and detector_offset, (t(d16_p) - t(b16_p)) - (t(d0_n) - t(b0_n)) in LSB, the detector buffers' offset against the tap buffers, because the loop locks d16_p to d0_n while the trees see b16_p and b0_n

The delay_row deck trims VDDL with a secant search from vlock until t16 - t0 is within 0.02 LSB of T/2, measured on the second rising edge of b0_p and the next one of b16_p. The benches/trim_vddl.ctl control script holds the search, and the phase-core decks source it too. It prints no figure when the search has not converged in 12 steps, so the rows then fail. The delay_cell bench runs on netlists with wire resistance. The row's netlist with wire resistance takes minutes a transient, so delay_row and row_mismatch run with capacitance only. Their figures are differences between equal cells.

Results
-------

Figures of the CI run of commit dbdaa62 (``.ci/run`` on a fresh clone, signoff run on both configurations) on the extracted layouts, with every tap buffer carrying the trees' load. SKY130 draws the unread detector buffers as their input devices and SG13G2 keeps them live. Power is in mW from VDD.

.. list-table:: SKY130
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - row_power (mW)
   * - tt
     - 78.2
     - 0.052
     - 0.012
     - 0.653
   * - ss_hot
     - 100.5
     - 0.069
     - 0.014
     - 0.620
   * - ff_cold
     - 62.6
     - 0.051
     - 0.034
     - 0.701
   * - sf
     - 83.9
     - 0.061
     - 0.031
     - 0.690
   * - fs
     - 73.8
     - 0.052
     - 0.021
     - 0.638

.. list-table:: SG13G2
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - row_power (mW)
   * - tt
     - 33.2
     - 0.030
     - 0.050
     - 0.768
   * - ss_hot
     - 51.7
     - 0.089
     - 0.044
     - 0.749
   * - ff_cold
     - 21.2
     - 0.041
     - 0.093
     - 0.789
   * - sf
     - 32.7
     - 0.031
     - 0.060
     - 0.766
   * - fs
     - 36.2
     - 0.036
     - 0.031
     - 0.775

The limits are 106.25 ps on SKY130 and 53.125 ps on SG13G2 for cell_delay_full (0.85 T/32), 0.1 LSB for both uniformity rows, and 0.58 mW (SKY130) and 0.78 mW (SG13G2) for row_power. Both kits meet the delay and uniformity rows. SKY130 misses row_power by 0.12 mW at ff_cold, and SG13G2 by 9 uW at ff_cold.

Over 40 samples at tt, as mean less and plus three sigma, rail_skew is -1.25 to 1.09 LSB on SKY130 (sigma 0.39) and -2.27 to 2.11 LSB on SG13G2 (sigma 0.73), against -1.0 to 1.0. detector_offset has a sigma of 0.21 LSB on SKY130 and 0.47 LSB on SG13G2 (means 0.05 and 0.22 LSB). It matters because the loop locks d16_p to d0_n while the trees read b16_p and b0_n.

On the row of commit fc54c8b, with the interpolator load, the row power was compared at tt with a hand calculation from the extracted netlist (``tclsh analysis/row_power.tcl NETLIST KIT VDD VDDL FREQ --interp 37 --csharp F`` at the trimmed VDDL of the same run, where 37 counts the 34 inner tap outputs at two sharpener inputs each and the four end outputs at one and a half): the switched capacitance of every signal net, wiring plus gate and junction capacitance from constants measured by analysis/cap_constants.tcl, times VDD, VDDL and f. It gives 0.567 mW against the bench's 0.698 mW on SKY130 (19 % lower) and 0.753 mW against 0.761 mW on SG13G2 (1 % lower), both within the 25 % that catches a factor of two or a wrong supply. The rest on SKY130 is current that flows while the latch fights the switching inverters and while both devices of an inverter conduct, which a charge count cannot hold; at 1.35 V on SKY130 that window is wider than at 0.92 V on SG13G2.

Sizing attempts
---------------

Each attempt was drawn, passed drc and lvs, and was run with ``signoff sim CONFIG delay_cell delay_row`` (and row_mismatch where named) on a copy of the project holding its sizes. Figures are the worst over the corners run.

.. list-table:: SKY130
   :header-rows: 1

   * - Attempt
     - Change
     - cell_delay_full at ss_hot (ps)
     - row_power (mW)
     - row_duty_error (LSB)
   * - 1
     - compact frame, switching pair 1.2 / 2.4, latch 0.42 / 0.84, buffers 0.42 / 0.84, drain metal along the fingers
     - 110.4
     - 0.74 to 0.80
     - 0.33
   * - 2
     - drains in li with one contact, tracks reordered, buffer pmos 0.42, trim gate on out_p
     - 107.2
     - 0.70 to 0.77
     - 0.07
   * - 3
     - latch pmos 0.42 (the drawing on main)
     - 104.9
     - 0.66 to 0.74
     - 0.03

Side runs with other sizes gave no lower power. On a drawing between attempts 1 and 2 (drains and sources in li, buffer pmos 0.42, no trim gate) with a latch of 0.42 / 0.42, switching pairs of 1.0 / 2.0 and 0.84 / 1.68 um and a pmos of 1.5 times the nmos came to 0.66 to 0.67 mW at tt, the same as 1.2 / 2.4, because a smaller cell needs a higher VDDL to lock, and 1.4 / 2.8 with a latch of 0.49 / 0.98 came to 0.74 mW. On attempt 3, a pmos of 2.5 and 3 times the nmos met cell_delay_full (105.5 and 103.5 ps) but drew 0.78 and 0.79 mW at ff_cold. Of the row's switched capacitance at tt (0.93 pF in the hand calculation), the wiring is a third, the interpolator load 15 % and the gates and junctions of the cells and buffers the rest, so the 0.58 mW line is out of reach for this row without a lighter interpolator load or fewer buffers. The block's own limit is 1 mW, and the SKY130 power table's other lines come to 0.19 mW, so the block keeps about 7 % margin at ff_cold with this row.

rail_skew on SKY130 at the lock VDDL (1.35 V, 40 samples, sigma): 0.41 LSB with the drawn cell, 0.42 with a latch pmos of 0.84, 0.48 with a latch of 0.6 / 1.2 (at a row delay 1.09 times T/2), 0.40 and 0.43 with tap buffers of 0.42 / 0.84 and 0.84 / 0.84, and 0.29 with a switching pair of 1.6 / 3.2 (at a row delay 0.83 times T/2, about 0.35 LSB at lock). The spread comes from the switching devices, so meeting the row asks for a cell of about 2.4 / 4.8, which would take row_power further from its line.

.. list-table:: SG13G2
   :header-rows: 1

   * - Attempt
     - Change
     - cell_delay_full at ss_hot (ps)
     - row_power (mW)
     - row_duty_error (LSB)
   * - 1
     - compact frame, switching pair 2.4 / 3.6, latch 0.24 / 0.36, buffers 0.15 / 0.3
     - 59.9
     - 0.70 to 0.73
     - 0.19
   * - 2
     - one via to each drain, tracks reordered, trim gate on out_p
     - 61.3
     - 0.73 to 0.76
     - 0.07
   * - 3
     - pmos 4.8
     - 53.15
     - 0.78 to 0.82
     - 0.06
   * - 4
     - pmos 4.6, latch 0.24 / 0.24, buffers 0.15 / 0.15 (the drawing on main)
     - 53.06
     - 0.74 to 0.78
     - 0.09

rail_skew on SG13G2 at tt (40 samples, sigma): 0.74 LSB with the drawn row, 0.77 with a latch of 0.48 / 0.48, and 0.43 with tap buffers of 0.3 / 0.3, which then drew 0.80 mW at ff_cold and gave 53.5 ps and a duty error of 0.12 LSB at fs. On SG13G2 the minimal tap buffers carry most of the spread, and the rail_skew row cannot be met together with row_power and cell_delay_full in this row. The next step the plan names for SG13G2's power, moving the interpolator behind the multiplexer, would free the tap buffers' load and leave room for larger buffers.

Tap buffers with the trees' load
--------------------------------

Behind the multiplexer every tap buffer drives two inputs of the trees' first stage instead of four interpolator resistors, and the plan gave the tap and detector buffers two stages, a minimal input stage on the row node and the drive in a second stage, so that a small device's offset acts on the row's fast edge. The two-stage buffers were drawn as a second row of columns under the buffer row (the input row on the cells' vss rail, the drive row mirrored below it on a shared vddl rail), because six columns do not fit a cell's pitch on either kit. Each input stage's drain is carried on the drop layer from track 3 of the input row to track 3 of the drive row. Every attempt passed drc and lvs and was run with ``signoff sim CONFIG delay_cell delay_row row_mismatch`` on its own drawing. The last two-stage drawing is commit aa05c7d of the branch buffers, which was not merged. The single-stage rows are the drawing of commit efdfe6a with the benches above (unread live) and that of commit 561b7e4 (unread inputs), both on main.

.. list-table:: SKY130 (cell_delay_full at ss_hot in ps, the other figures the worst over the corners, rail_skew and detector_offset as sigma over 40 samples in LSB)
   :header-rows: 1

   * - Row
     - cell_delay_full
     - row_tap_error
     - row_power (mW)
     - rail_skew
     - detector_offset
   * - two stages, input 0.42/0.42, drive 0.84/0.84, the drive columns crossed under each other's input
     - 101.0
     - 0.19
     - 0.82 to 0.92
     - not run
     - not run
   * - two stages, input 0.42/0.42, drive 0.42/0.42, each drive column under its input
     - 101.1
     - 0.080
     - 0.75 to 0.85
     - 0.70
     - 0.50
   * - two stages, input 0.84/0.84, drive 0.42/0.42, the unread detectors' lines and drive columns held at vss
     - 113.1
     - 0.046
     - 0.88 to 0.97
     - 0.45
     - 0.26
   * - two stages, input 0.42/0.42, drive 0.42/0.42, the unread detectors' lines alone held at vss
     - 101.1
     - 0.041
     - 0.75 to 0.85
     - 0.70
     - 0.50
   * - one stage 0.42/0.42, every detector buffer live (unread live)
     - 101.1
     - 0.031
     - 0.65 to 0.74
     - 0.40
     - 0.21
   * - one stage 0.42/0.42, the unread detectors as input devices (unread inputs, the drawing on main)
     - 100.5
     - 0.069
     - 0.62 to 0.70
     - 0.39
     - 0.21

.. list-table:: SG13G2 (as for SKY130)
   :header-rows: 1

   * - Row
     - cell_delay_full
     - row_tap_error
     - row_power (mW)
     - rail_skew
     - detector_offset
   * - two stages, input 0.15/0.15, drive 0.3/0.3, the drive columns crossed under each other's input
     - 51.6
     - 0.82
     - 0.85 to 0.90
     - not run
     - not run
   * - two stages, input 0.15/0.15, drive 0.3/0.3, each drive column under its input
     - 51.6
     - 0.30
     - 0.83 to 0.88
     - 0.90
     - 0.70
   * - two stages, input 0.22/0.22, drive 0.3/0.3, the unread detectors' lines and drive columns held at vss
     - 52.4
     - 0.115
     - 0.85 to 0.90
     - 0.76
     - 0.78
   * - two stages, input 0.22/0.22, drive 0.3/0.3, the unread detectors' lines alone held at vss
     - 52.4
     - 0.133
     - 0.85 to 0.90
     - 0.89
     - 0.72
   * - one stage 0.15/0.15, every detector buffer live (unread live, the drawing on main)
     - 51.7
     - 0.089
     - 0.75 to 0.79
     - 0.73
     - 0.47
   * - one stage 0.15/0.15, the unread detectors as input devices (unread inputs)
     - 51.5
     - 0.24
     - 0.72 to 0.76
     - 0.73
     - 0.47

The two-stage buffers lost on every figure. The line from an input stage's drain to the drive stage's gate carried 1.9 to 3.1 fF of extracted wiring on SG13G2, and an inner node switched about 3.7 fF in all on SKY130 (analysis/row_power.tcl on the extracted row), on a node that a minimal device drives, so the drive stage's offset acts on a slow edge. A pre-layout Monte Carlo of one SG13G2 tap buffer on a row node (30 samples at tt, two trees' inputs of 0.45 um and 2 fF of wiring, made while the attempts were drawn and not kept) gave 9.6 ps of sigma for two stages of 0.15/0.15 and 0.3/0.3 um, 4.7 ps of it in the input stage, against 10.2 ps for the single minimal stage into the old resistor load, so the second stage bought nothing even before layout. Where the drive columns crossed, the tap buffers' inner nodes coupled into the detectors' lines and the read taps came out late by up to 0.8 LSB. Unread detectors whose lines were held at vss overshot the other way. The rows on main therefore keep one minimal stage, and rail_skew stays unmet on both kits with its fourth attempt recorded. SG13G2 keeps every detector buffer live, because its input devices alone would have traded row_tap_error, and with it the catch of the mis-sized cell fault, for 0.03 mW. Its row_power is then unmet at ff_cold by 1.1 % with the trees' load.

Step limits and periods
-----------------------

Each row deck was run at its step limit and at a tenth of it (``--at stepdiv=N``), and with one period more of settling (``--at settle=N``), on the drawing of commit d1e44b8. The figures at the deck's own step and settle come from the CI run of that commit. The delay_row bench on SKY130 moved to T/200 (20 ps): at T/100 its row_power at ss_hot was 1.1 % above the run at a tenth of the step. SG13G2 keeps T/400 (5 ps), because its row_power sits within 1 % of the 0.78 mW line at ff_cold.

.. list-table:: delay_row on SKY130, row_tap_error and row_duty_error in LSB, row_power in mW
   :header-rows: 1

   * - Corner and run
     - row_tap_error
     - row_duty_error
     - row_power
   * - tt, 20 ps
     - 0.0069
     - 0.0049
     - 0.6997
   * - tt, 2 ps
     - 0.0066
     - 0.0067
     - 0.6980
   * - tt, 20 ps, two periods of settling
     - 0.0069
     - 0.0048
     - 0.6997
   * - ss_hot, 20 ps
     - 0.0316
     - 0.0078
     - 0.6645
   * - ss_hot, 2 ps
     - 0.0302
     - 0.0080
     - 0.6623
   * - ss_hot, 20 ps, two periods of settling
     - 0.0316
     - 0.0077
     - 0.6645

On SG13G2 two periods of settling gave the same three figures as one to the last printed digit at tt (0.0328, 0.0681 LSB and 0.7613 mW) and at ff_cold (0.0431, 0.0953 LSB and 0.7802 mW), so the delay_row deck settles one period on both kits.

.. list-table:: rail_skew (LSB) of the first two mismatch samples
   :header-rows: 1

   * - Kit and run
     - Sample 1
     - Sample 2
   * - SKY130, T/100 (40 ps)
     - 0.0756
     - -0.4493
   * - SKY130, T/1000
     - 0.0701
     - -0.4143
   * - SKY130, T/100, one period of settling
     - 0.0756
     - -0.4492
   * - SG13G2, T/100 (20 ps)
     - -1.7884
     - -0.1101
   * - SG13G2, T/1000
     - -1.7873
     - -0.1177
   * - SG13G2, T/100, one period of settling
     - -1.7884
     - -0.1101

The row_mismatch deck therefore takes its edges in the first period and ends at 1.65 T, once b16_n has risen.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - delay_cell_missized (both kits)
     - tapped cell t8 drawn and netlisted with switching devices of two thirds of their width, inside the normal frame
     - row_tap_error (0.43 to 0.78 LSB on SKY130, 0.65 to 0.91 LSB on SG13G2 over the corners, in signoff's faults check)
   * - delay_cell_missized_layout (both kits)
     - the same in the layout only
     - lvs
