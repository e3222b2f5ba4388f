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
     - one inverter a rail (in_p to out_n, in_n to out_p), on VDDL
     - in_p, in_n, out_p, out_n, vddl, vss
   * - row_buffer
     - the tap buffer of one cell as the row places it, each input column under the cell output that drives it
     - in_p, in_n, b_p, b_n, vddl, vss
   * - delay_row
     - level converter, leading dummy, input cell, tapped cells t0 to t16 and an end dummy, with a tap buffer under every cell but the converter, in a p+ ring
     - ref_p, ref_n, b0_p to b16_n, bin and bend of both rails, vddl, vss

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
     - 0.45 / 0.7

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

The row places the cells at their pitch with the buffer row mirrored below them, sharing the vss rail. Under each cell the row_buffer holds the cell's tap buffer as two inverter columns, in_n under out_n and in_p under out_p, so each cell output drops straight onto its own buffer's gate and the two inputs are drawn alike. Every cell output, the leading dummy, the input cell and the end dummy included, carries exactly one tap buffer and nothing else, so every tap sees the same load. The row has no detector buffers, because the phase detector reads the trees in the lock mode (Tap buffers without detector buffers).

Extracted wiring of each cell output (capacitance to every other net, summed from the netlist that signoff's pex check writes for the row of commit c5143fa, ``signoff run CONFIG --only drc,lvs,pex``):

.. list-table::
   :header-rows: 1

   * - Net
     - SKY130 (fF)
     - SG13G2 (fF)
   * - t_k_p, every tap
     - 5.41
     - 6.61
   * - t_k_n, every tap
     - 5.76
     - 7.12
   * - in, lead (p / n)
     - 5.41 / 5.76, 5.59 / 5.94
     - 6.61 / 7.12, 7.20 / 7.73
   * - end dummy (p / n)
     - 4.71 / 4.62
     - 5.42 / 5.27
   * - tap buffer output b_k
     - 0.48 to 0.49
     - 0.61

The row with detector buffers carried 6.03 / 6.33 fF (SKY130) and 7.31 / 7.74 fF (SG13G2) on each tap, and the first drawing of the row 10.8 fF and 12.3 fF. About a quarter of what remains couples to each supply, mostly as area capacitance of the straps over the substrate and the well, and 1.6 to 1.7 fF couples out_p to out_n, most of it through the latch columns, whose gate and drain straps run side by side across the tracks.

Benches
-------

Every deck uses {vdd} and {tref}, so one deck serves both kits. Each configuration includes benches/kit/KIT.spice, which holds the typical VDDL at lock (vlock), the row bench's step limit and the trees' first stage as a tap buffer sees it, and benches/tree_load.spice, which puts two such inputs and 1.5 fF of wiring on a tap buffer output. The input is a gated inverter held deselected, its enable pmos off on the drain side of the input pmos and its hold nmos on, at the sizes planned for the trees (SKY130 0.42/0.42 um, SG13G2 0.3/0.3 um). The wiring is an estimate until the trees are drawn. Every tap buffer carries this load, bin and bend included, so every tap sees the same. Each deck sets its step limit as T over its parameter stepdiv and the number of periods it runs before the measured one as settle, and the comparisons that chose them are under Step limits and periods.

.. list-table::
   :header-rows: 1

   * - Bench
     - Holds
     - Figures
   * - delay_cell
     - three cells in a chain and a fourth as load, with a tap buffer on each output and the trees' load on each tap buffer rail
     - cell_delay_full (the later of rise and fall at VDDL = vdd - 0.01), cell delay at vdd - 0.01, 0.8 vdd and 0.65 vdd, and the rise and fall difference of one cell
   * - delay_row
     - the row, driven by a VDD-swing reference, with the trees' load on all 38 tap outputs (b0 to b16, bin and bend on both rails)
     - row_tap_error, row_duty_error, the trimmed VDDL, the first spacing and row_power_mw, VDD times the mean VDDL current over the last two periods
   * - row_mismatch
     - the row as in delay_row, at VDDL = vlock, with the kit's mismatch models
     - rail_skew, the p rail's row delay t(b16_p) - t(b0_p) less the n rail's, in LSB, the row delay over T/2, every tap's rising edge from its rail's reference edge (tap_p0 to tap_n16, in LSB), and the delay of the middle tap buffers from their cell outputs (tap_buffer_p, b8_p from t8_n, and tap_buffer_n), whose sigma over 40 samples is the row tap_buffer_sigma

The delay_row deck trims VDDL with a secant search from vlock until t16 - t0 is within 0.02 LSB of T/2, measured on the second rising edge of b0_p and the next one of b16_p. The benches/trim_vddl.ctl control script holds the search, and the phase-core decks source it too. It prints no figure when the search has not converged in 12 steps, so the rows then fail. The delay_cell bench runs on netlists with wire resistance. The row's netlist with wire resistance takes minutes a transient, so delay_row and row_mismatch run with capacitance only. Their figures are differences between equal cells.

Results
-------

Figures of the row without detector buffers, with every tap buffer carrying the trees' load, from ``signoff sim signoff/dorlay_KIT.toml delay_cell delay_row row_mismatch`` on the drawing of commit c5143fa (SG13G2 tap buffers 0.45/0.7 um), and on SKY130 the row_mismatch figures of commit fb67fb2, which moved vlock to 1.30 V. Power is in mW from VDD.

.. list-table:: SKY130
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - row_power (mW)
     - trimmed VDDL (V)
   * - tt
     - 74.1
     - 0.005
     - 0.003
     - 0.573
     - 1.300
   * - ss_hot
     - 95.3
     - 0.032
     - 0.006
     - 0.541
     - 1.335
   * - ff_cold
     - 59.1
     - 0.006
     - 0.012
     - 0.620
     - 1.273
   * - sf
     - 79.5
     - 0.010
     - 0.014
     - 0.609
     - 1.350
   * - fs
     - 69.9
     - 0.020
     - 0.012
     - 0.560
     - 1.281

.. list-table:: SG13G2
   :header-rows: 1

   * - Corner
     - cell_delay_full (ps)
     - row_tap_error (LSB)
     - row_duty_error (LSB)
     - row_power (mW)
     - trimmed VDDL (V)
   * - tt
     - 33.7
     - 0.040
     - 0.042
     - 0.746
     - 0.913
   * - ss_hot
     - 52.4
     - 0.085
     - 0.041
     - 0.725
     - 0.993
   * - ff_cold
     - 21.5
     - 0.049
     - 0.070
     - 0.768
     - 0.843
   * - sf
     - 33.2
     - 0.045
     - 0.045
     - 0.745
     - 0.912
   * - fs
     - 36.7
     - 0.036
     - 0.033
     - 0.753
     - 0.920

The limits are 106.25 ps on SKY130 and 53.125 ps on SG13G2 for cell_delay_full (0.85 T/32), 0.1 LSB for both uniformity rows, and 0.58 mW (SKY130) and 0.78 mW (SG13G2) for row_power. SG13G2 meets every row, with 0.7 ps of margin on cell_delay_full at ss_hot and 12 uW on row_power at ff_cold. SKY130 meets the delay and uniformity rows and misses row_power at sf (0.609 mW) and ff_cold (0.620 mW). These figures hold with the 1.5 fF tree_wire estimate on every tap. With the drawn tap_mux's wiring on each tap line (3.0 to 4.6 fF, unequal from line to line) row_tap_error fails at every corner, at 0.44 (tt), 0.42 (ss_hot), 0.43 (ff_cold), 0.64 (sf) and 0.32 LSB (fs), and row_power rises to 0.59 to 0.67 mW (the delay_row deck with each tap's extracted tap_mux capacitance added, commit 92808b5).

The row_mismatch bench runs at the kit's typical lock VDDL (vlock in benches/kit: 1.30 V on SKY130, the row's trimmed VDDL at tt without detector buffers, and 0.91 V on SG13G2). Over 40 samples at tt:

.. list-table::
   :header-rows: 1

   * - Figure (LSB)
     - SKY130
     - SG13G2
   * - rail_skew, mean less and plus three sigma (limit -1.0 to 1.0)
     - -1.32 to 1.32 (sigma 0.44)
     - -0.90 to 0.85 (sigma 0.29)
   * - tap_buffer_sigma, sigma of b8_p's buffer delay (limit 0.26), with the 1.5 fF tree_wire estimate on every tap
     - 0.137
     - 0.081
   * - sigma of b8_n's buffer delay
     - 0.142
     - 0.065
   * - tap buffer sigma fitted to all 34 taps (analysis/tap_fit.tcl)
     - 0.168
     - 0.102
   * - cell sigma fitted to all 34 taps
     - 0.051
     - 0.036
   * - row delay over T/2 at vlock, mean
     - 1.007
     - 1.018

The fit (``tclsh analysis/tap_fit.tcl RUN_FOLDER``) takes every sample's tap edges from its own t0. Over the samples their variance at tap k is k times a cell's variance plus twice a buffer's, because the cells' delays add along the row and a buffer's does not, so a straight line through the 16 variances (both rails pooled) gives both sigmas. Its tests hold it to a synthetic table built with known sigmas (exact to 1e-6), to tables with only cell or only buffer spread (which catch the two terms swapped), and to a 600-sample Monte Carlo row (within 8 %). On the drawn rows the fitted buffer sigma is 1.2 to 1.4 times the one measured directly from the cell output to the buffer output, because the fit's intercept also holds what varies at each tap without adding along the row, such as the tap node's own edge. The direct figure binds the tap_buffer_sigma row, and the fit is printed by ``make check`` after signoff as a second estimate.

With the detector buffers gone, the row_mismatch bench's detector_offset figure has left too. The phase detector now reads the trees, and its own offset is a row of the phase_detector bench.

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

Behind the multiplexer every tap buffer drives two inputs of the trees' first stage instead of four interpolator resistors, and the plan gave the tap and detector buffers two stages, a minimal input stage on the row node and the drive in a second stage, so that a small device's offset acts on the row's fast edge. The two-stage buffers were drawn as a second row of columns under the buffer row (the input row on the cells' vss rail, the drive row mirrored below it on a shared vddl rail), because six columns do not fit a cell's pitch on either kit. Each input stage's drain is carried on the drop layer from track 3 of the input row to track 3 of the drive row. Every attempt passed drc and lvs and was run with ``signoff sim CONFIG delay_cell delay_row row_mismatch`` on its own drawing. The last two-stage drawing is commit aa05c7d of the branch buffers, which was not merged. The single-stage rows are the drawing of commit efdfe6a (unread live) and that of commit 561b7e4 (unread inputs).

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
   * - one stage 0.42/0.42, the unread detectors as input devices (unread inputs)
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
   * - one stage 0.15/0.15, every detector buffer live (unread live)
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

The two-stage buffers lost on every figure. The line from an input stage's drain to the drive stage's gate carried 1.9 to 3.1 fF of extracted wiring on SG13G2, and an inner node switched about 3.7 fF in all on SKY130 (analysis/row_power.tcl on the extracted row), on a node that a minimal device drives, so the drive stage's offset acts on a slow edge. A pre-layout Monte Carlo of one SG13G2 tap buffer on a row node (30 samples at tt, two trees' inputs of 0.45 um and 2 fF of wiring, made while the attempts were drawn and not kept) gave 9.6 ps of sigma for two stages of 0.15/0.15 and 0.3/0.3 um, 4.7 ps of it in the input stage, against 10.2 ps for the single minimal stage into the old resistor load, so the second stage bought nothing even before layout. Where the drive columns crossed, the tap buffers' inner nodes coupled into the detectors' lines and the read taps came out late by up to 0.8 LSB. Unread detectors whose lines were held at vss overshot the other way. The rows therefore kept one stage, and rail_skew stayed unmet on both kits with its fourth attempt recorded. SG13G2 kept every detector buffer live, because its input devices alone would have traded row_tap_error, and with it the catch of the mis-sized cell fault, for 0.03 mW, and its row_power was then unmet at ff_cold by 1.1 % with the trees' load. Both rows changed again when the detector buffers left the row (Tap buffers without detector buffers).

Tap buffers without detector buffers
------------------------------------

The plan's lock through the trees (the phase detector reads the trees' last-but-one stage outputs in the lock mode) took the detector buffers out of the row on both kits, together with their pins, their schematic instances and the benches' loads on them. Each cell output then carries its own tap buffer alone, and the node capacitance that the detector buffers took went to the SG13G2 tap buffers, which the 40-sample fit of the row with detector buffers had shown to carry almost all of that row's spread (0.33 to 0.42 LSB a buffer). The plan asks for at most 0.26 LSB a buffer, which the tap_buffer_sigma row holds on both kits. The trees' first stage and its wiring stay as the load of every tap buffer (benches/tree_load.spice), so the trees are drawn against the load sized here.

Each SG13G2 attempt was drawn, passed drc and lvs, and was run with ``signoff sim signoff/dorlay_sg13g2.toml delay_cell delay_row row_mismatch`` on a copy of the project holding its sizes (the drawing of commit ba0b95e, with the kit's tap_buffer entry and the tap_buffer schematic changed). cell_delay_full is at ss_hot, row_power at ff_cold, rail_skew as mean less and plus three sigma over 40 samples, and tap_buffer_sigma as the sigma of b8_p's buffer delay.

.. list-table:: SG13G2 tap buffers on the row without detector buffers
   :header-rows: 1

   * - Tap buffer nmos / pmos (um)
     - cell_delay_full (ps)
     - row_duty_error, worst (LSB)
     - row_power (mW)
     - rail_skew (LSB)
     - tap_buffer_sigma (LSB)
   * - 0.15 / 0.15
     - 50.6
     - 0.103 (ff_cold)
     - 0.713
     - -2.37 to 2.06
     - 0.382
   * - 0.3 / 0.45
     - 51.5
     - 0.088 (ff_cold)
     - 0.741
     - -1.09 to 0.90
     - 0.113
   * - 0.45 / 0.7 (the drawing on main)
     - 52.4
     - 0.070 (ff_cold)
     - 0.768
     - -0.90 to 0.85
     - 0.081

A buffer's delay spread fell much faster than the square root of its area, because a wider buffer also drives the trees' inputs faster: the mean delay of b8_p's buffer from its cell output fell from 4.72 LSB (147 ps) to 2.46 LSB (77 ps). The minimal buffer also left row_duty_error at 0.103 LSB at ff_cold, because without the detector buffers the two rails' loads no longer matched the trim gate on out_p, and a stronger pmos brought it back. The widest of the three meets every row of the row on SG13G2, so the SG13G2 row keeps it.

On SKY130 the row without detector buffers met tap_buffer_sigma with the 0.42/0.42 um buffers. One more attempt was run for rail_skew, in the same way.

.. list-table:: SKY130 tap buffers on the row without detector buffers
   :header-rows: 1

   * - Tap buffer nmos / pmos (um)
     - cell_delay_full (ps)
     - row_power over the corners (mW)
     - rail_skew (LSB)
     - tap_buffer_sigma (LSB)
   * - 0.42 / 0.42 (the drawing on main)
     - 95.3
     - 0.541 to 0.620
     - -1.32 to 1.32
     - 0.137
   * - 0.6 / 0.84
     - 99.5
     - 0.585 to 0.662
     - -1.01 to 1.14
     - 0.055

Both rail_skew figures are at 1.30 V. At 1.35 V, where the row is 0.91 T/2 long, the two sizes gave -1.11 to 1.09 and -0.86 to 0.96 LSB, so the row's spread grows with its delay. The wider buffers still miss rail_skew and miss row_power at every corner, while the drawn ones miss row_power at sf and ff_cold only. SKY130 keeps the 0.42/0.42 um buffers, because the composed INL of the phase core takes the same tap errors directly and is the figure that binds. Both rows stay unmet on SKY130, each with its fifth attempt recorded.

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
