Interpolator
============

The interpolator places one rail's output edge on a tap or midway between two adjacent taps. It sits behind the rail's two multiplexer trees. The last stages of trees A and B drive in_a and in_b, and each input feeds one of two equal poly resistors into a single node. For an even code both trees carry the same tap, so the node crosses mid-supply on that tap. For an odd code they carry two neighbours T/32 apart, and because both ramps are still moving while the node crosses, the node crosses midway between them. Two inverters behind the node (the sharpener) turn its slow edge into out, which rises with the node. Every code of a rail passes the same node and sharpener, so the sharpener's threshold offset moves every code of that rail alike and adds no INL. The phase core places two interpolators, one a rail.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in_a
     - in
     - last-stage output of the rail's tree A
   * - in_b
     - in
     - last-stage output of the rail's tree B
   * - out
     - out
     - sharpened node, rising with in_a and in_b
   * - vddl, vss
     - supply
     - local supply and ground, vss also on the guard ring

The node carries the label node and the first inverter's output is x, so a bench reaches both in the extracted netlist (xint.node).

.. list-table:: Parameters and kit defaults (um)
   :header-rows: 1

   * - Parameter
     - Meaning
     - SKY130
     - SG13G2
   * - rwidth, length
     - resistor body
     - 0.35, 2.0
     - 0.5, 1.5
   * - resistor_pitch
     - centre to centre of the two resistors, at least their drawn width and the kit's res_gap
     - 1.66
     - 1.94
   * - input_wn, input_wp
     - first inverter
     - 2.0, 0.84
     - 2.0, 0.3
   * - output_wn, output_wp
     - second inverter
     - 0.42, 0.84
     - 0.15, 0.3
   * - l
     - every transistor's length
     - 0.15
     - 0.13
   * - guard_width, guard_space
     - p+ ring width and its distance from the drawing
     - 0.41, 1.0
     - 0.41, 1.0

Resistors
---------

The resistors are the kits' high-resistance poly from their own generators, res_xhigh_po_0p35 on SKY130 and rhigh on SG13G2. One drawn resistor with its heads measures 14.5 kOhm on SKY130 and 5.18 kOhm on SG13G2, from an ngspice operating point of the kit model with the interpolator bench's tt header and half of vlock across it.

The resistors are shorter than the 33-node interpolator's (25.1 kOhm and 24.1 kOhm) because the node's time constant sets the odd-code error. With ramps of full length t_r spaced by Δ = T/32, the odd and even node edges have the same shape only within (t_r - Δ)/2 of the crossing, which is 125 ps on SKY130 and 62.5 ps on SG13G2 with the ramps below. Outside that window the odd code's node moves at half the slope. The sharpener's output still depends on its node for about its own delay after the crossing, and the node's lag of R/2 times its capacitance adds to that, so a slow node lets the odd code's flatter top reach the output late. Halving the resistance halves the lag. The resistance cannot fall much further, because the trees' last stages drive it and must keep their on-resistance well below it.

In an odd code the two inputs differ while one ramp leads the other, and a current of their difference over 2R flows from one tree's last stage through both resistors into the other. Over each edge the difference has the area V Δ, so the trees' last stages draw V Δ / R from VDDL a period, twice that of one edge, whatever the ramp's length. On SKY130 at tt (V = 1.30 V, Δ = 125 ps, R = 14.5 kOhm) this is 11.2 fC, or 5.04 uW from VDD at 250 MHz. The bench measures 5.81 uW (resistor_power_uw below), which also holds the node's charge where it flows in through both resistors.

Sharpener
---------

The first inverter's nmos is two to seven times wider than its pmos, so its switching point lies below mid-supply and it switches while both ramps of an odd code still move. Its output x carries only the second inverter, whose nmos is the kit's minimum and whose pmos twice that, because every femtofarad on x lengthens the time in which the node's shape reaches the output. The small second inverter rises slowly into the next stage's input, which is common to every code. The weak first pmos makes the falling edge of out slow. No figure of the specification is taken on the falling edge, but the swap stage and the outphasing combination that follow will see it.

Layout
------

The two inverters stand in one row of the kit's column frame, with the node's landing to their left. The resistors stand upright above the row, res_gap above its vddl rail, mirrored about the landing. Their lower heads are joined by the node bar on the track layer, which drops to the first inverter's gate on the drop layer at the mirror line, so both resistors reach the node through the same wiring. in_a and in_b are pads on the track layer over the upper heads. A p+ ring on vss surrounds the cell at guard_space, and the row's vss rail runs out onto its sides.

The cell is extracted with wire resistance (the configurations' default, parasitics rc).

.. list-table:: Area and wiring (signoff run --only drc,lvs,pex on commit edd9285)
   :header-rows: 1

   * - Kit
     - Area (um²)
     - Extracted wiring (fF)
   * - SKY130
     - 117.9
     - 6.75
   * - SG13G2
     - 93.9
     - 4.50

Both layouts are clean in DRC and LVS and pass the structure check (``make structure``). On SG13G2, lib/rhigh_implants.py adds the nSD and EXTBlock layers that Magic leaves out of an rhigh resistor.

Bench
-----

The interpolator bench (benches/interpolator.sp) drives in_a and in_b with linear ramps whose 10 to 90 % time is tree_ramp (300 ps on SKY130, 150 ps on SG13G2, about 2.4 tap spacings), at VDDL = vlock. These ramps stand for the trees' last stages until the drawn trees' extracted output is measured, and the figures below must be taken again on that shape. Each interpolator drives interp_load (3 fF), which stands for the swap stage's input.

One transient holds six interpolators, three edge placements at each of two separations d of tree B's edge from tree A's. The even codes have both ramps at t1 (tree B's d later) and both at t2 = t1 + T/32, and the odd code has tree A's ramp at t1 and tree B's at t2 + d. Tree B's paths pass one stage more than tree A's, and the odd-code error grows with the separation. The parameter skew sets d (default 0), and every run places the edges again at skew + 0.1 T/32, the match within which the trees' path delays are sized at tt.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - interp_skew_ps
     - d of the placements whose figures follow
   * - interp_shift_lsb
     - out of the odd code less the mean of the two even codes' out, in LSB (T/64), positive when the odd code is late
   * - interp_error_lsb
     - its magnitude, held by the interp_error row at every corner and both separations
   * - node_shift_lsb
     - the same shift taken at the node
   * - interp_delay_ps
     - first even code at d = 0, from the inputs' mid-supply crossing to out's
   * - sharpener_delay_ps
     - the same code from the node's mid-supply crossing to out's
   * - interp_power_uw
     - VDD times the interpolator's own VDDL charge over one period of the odd code at d = 0, over T
   * - resistor_power_uw
     - VDD times the charge that the two inputs deliver into the resistors while they drive current out, over the same period, which the trees' last stages draw from VDDL

The interp_error row runs on VDDL alone, held at the typical lock value, so VDD sets nothing in it but the power's scale.

Step limit and periods
----------------------

The ramps start T/16 into the transient, which starts from the low state, and the run ends one period later, so the first edges are measured and the power window (from T/64 before t1, one period long) holds both edges of every input. The deck's step limit is T/200 (20 ps on SKY130, 10 ps on SG13G2). At T/100 the figures moved by up to 0.088 LSB against a run at T/1000, and at T/200 by at most 0.015 LSB against T/2000, with the power within 0.1 % (``signoff sim signoff/dorlay_KIT.toml interpolator --corner C --at stepdiv=N`` on commit a10c08a).

.. list-table:: interp_error_lsb at d = 0 and d = 0.1 T/32 by step limit
   :header-rows: 1

   * - Kit and corner
     - T/100
     - T/1000
     - T/200
     - T/2000
   * - SKY130, tt
     - 0.012, 0.066
     - 0.016, 0.026
     - 0.025, 0.031
     - 0.016, 0.026
   * - SKY130, fs
     - 0.136, 0.139
     - 0.047, 0.065
     - 0.061, 0.078
     - 0.047, 0.065
   * - SG13G2, tt
     - 0.083, 0.119
     - 0.040, 0.056
     - 0.048, 0.065
     - 0.040, 0.056
   * - SG13G2, sf
     - 0.144, 0.161
     - 0.071, 0.094
     - 0.084, 0.108
     - 0.071, 0.094

At T/200 the error reads about 0.01 LSB high. A run takes 0.3 s of processor time on SKY130 and 0.4 s on SG13G2, so the five corners cost about 0.03 core-minutes a kit.

Results
-------

Extracted layouts of commit edd9285, ``signoff sim signoff/dorlay_KIT.toml interpolator -j 2``, five corners.

.. list-table:: SKY130 (LSB 62.5 ps)
   :header-rows: 1

   * - Corner
     - interp_shift_lsb, d = 0 / 12.5 ps
     - interp_delay_ps
     - sharpener_delay_ps
     - interp_power_uw
     - resistor_power_uw
   * - tt
     - 0.025 / 0.031
     - 233.6
     - 196.4
     - 6.15
     - 5.81
   * - ss_hot
     - 0.032 / 0.045
     - 240.4
     - 196.3
     - 5.74
     - 4.78
   * - ff_cold
     - 0.003 / 0.015
     - 219.9
     - 189.1
     - 6.58
     - 7.20
   * - sf
     - -0.001 / 0.003
     - 241.7
     - 204.0
     - 5.99
     - 5.80
   * - fs
     - 0.061 / 0.078
     - 233.6
     - 196.5
     - 6.29
     - 5.82

.. list-table:: SG13G2 (LSB 31.25 ps)
   :header-rows: 1

   * - Corner
     - interp_shift_lsb, d = 0 / 6.25 ps
     - interp_delay_ps
     - sharpener_delay_ps
     - interp_power_uw
     - resistor_power_uw
   * - tt
     - 0.048 / 0.065
     - 177.5
     - 167.6
     - 5.06
     - 7.06
   * - ss_hot
     - 0.059 / 0.078
     - 208.4
     - 198.7
     - 4.61
     - 6.46
   * - ff_cold
     - 0.018 / 0.030
     - 143.0
     - 133.7
     - 5.50
     - 8.54
   * - sf
     - 0.084 / 0.108
     - 167.3
     - 157.8
     - 5.07
     - 7.08
   * - fs
     - 0.023 / 0.034
     - 190.2
     - 179.7
     - 5.05
     - 7.03

interp_error holds at every corner on both kits. The worst cases are 0.078 LSB on SKY130 (fs) and 0.108 LSB on SG13G2 (sf), both at the larger separation. The odd code is late at every corner but SKY130 sf, and 0.1 T/32 of separation adds 0.005 to 0.024 LSB. The node itself crosses within 0.007 LSB of the midpoint (node_shift_lsb, -0.0060 to -0.0005 over both kits and separations), so nearly all of the error is the sharpener's. One interpolator at one code draws 5 to 7 uW itself, and its resistors take another 5 to 9 uW from the trees' last stages in an odd code.

With in_b's resistor removed in layout and schematics (tests/faults/interpolator_resistor_open.patch), the node follows in_a alone, so the odd code comes out with the first even code, and the bench printed interp_shift_lsb between -1.003 and -0.9997 at every corner of both kits, against the expected -1. The layout-only patch fails LVS on both kits (one resistor in the layout, two in the schematic). Both were run on patched copies of commit a10c08a (``signoff sim signoff/dorlay_KIT.toml interpolator -j 2`` and ``signoff run signoff/dorlay_KIT.toml --only lvs``).

First phase core
----------------

The first phase core placed a 33-node interpolator on each rail in front of the multiplexer, with a gated sharpener on every node, and was the library's first assembly. It missed inl_3sigma by far on both kits, so the interpolator moved behind the trees. The 33-node interpolator, the gated sharpener cell, the first phase core, their benches (mismatch, mismatch_trimmed, core_power, core_nodes), analysis/inl.py and the study configurations were removed from the library together, and the enable_error row was removed with the gated sharpener that it held. Their figures follow as the study behind the change.

Every phase node was fed by two equal resistors, node 2k from b_k twice and node 2k+1 from b_k and b_k+1, drawn as SKY130 res_xhigh_po of 0.35 by 3.43 um (25.1 kOhm) and SG13G2 rhigh of 0.5 by 7.35 um (24.1 kOhm). The input cell's and the end dummy's tap buffers fed dummy nodes, so that every tap buffer drove four resistors. Each sharpener was a gated inverter and an inverter of the kit's minimum size (SKY130 nmos 0.42, pmos 0.84 um, SG13G2 0.15 and 0.3 um), whose enable pmos sat on the drain side and whose enable nmos held x low when disabled.

.. list-table:: Area (signoff, drawn layouts)
   :header-rows: 1

   * - Cell
     - SKY130 (um²)
     - SG13G2 (um²)
   * - sharpener
     - 22.0
     - 24.0
   * - 33-node interpolator
     - 5926
     - 6931
   * - phase_core
     - 9219
     - 10762

The interpolator bench of that cell drove all 38 tap inputs with ramps of the tap buffers' edges, T/32 apart, once with every sharpener enabled and once with every one disabled. It printed interp_error (every odd node against its even neighbours, limit 0.15 LSB) and enable_error (the change of a node's delay between the two runs, limit 0.02 LSB). Figures of the ``make check`` run started at 06:01 UTC on 2026-12-21 on the layouts of commit fc54c8b, SKY130 from ``signoff sim signoff/dorlay_sky130.toml interpolator`` on the same layout:

.. list-table:: 33-node interpolator (LSB)
   :header-rows: 1

   * - Corner
     - SKY130 interp_error
     - SKY130 enable_error
     - SG13G2 interp_error
     - SG13G2 enable_error
   * - tt
     - 0.022
     - 0.004
     - 0.022
     - 0.007
   * - ss_hot
     - 0.028
     - 0.006
     - 0.022
     - 0.007
   * - ff_cold
     - 0.017
     - 0.007
     - 0.021
     - 0.006
   * - sf
     - 0.023
     - 0.008
     - 0.022
     - 0.007
   * - fs
     - 0.022
     - 0.004
     - 0.023
     - 0.007

The mismatch bench ran the phase core with every sharpener enabled at VDDL = vlock - 10 mV and vlock + 10 mV, and analysis/inl.py took the 64 phases of both rails on one grid at the VDDL where b16_p met b0_n. Over 40 samples at tt (same run):

.. list-table:: inl_3sigma of the first phase core
   :header-rows: 1

   * - Kit
     - mean (LSB)
     - sigma (LSB)
     - least / largest sample (LSB)
     - mean + 3 sigma (LSB)
   * - SKY130
     - 2.40
     - 0.47
     - 1.66 / 3.55
     - 3.81
   * - SG13G2
     - 3.18
     - 0.54
     - 2.21 / 4.50
     - 4.81

The CI run of commit d1e44b8 gave 3.75 LSB on SKY130 and 4.77 LSB on SG13G2. On SG13G2 two samples of a fully trimmed run agreed with the two-VDDL composition within 0.003 LSB.

The sharpeners carried most of the error. The core_nodes bench (``signoff sim signoff/study_KIT.toml core_nodes --corner tt --samples 2`` of that time) probed each p rail node and its sharpened output:

.. list-table:: core_nodes at tt and the typical lock VDDL (ps)
   :header-rows: 1

   * - Run
     - sharpener delay, mean over 33 nodes
     - its sigma over the nodes
     - tap buffer to even node, mean / sigma
   * - SKY130, samples 1 and 2
     - 351 / 356
     - 41.8 / 53.1
     - 51.0 / 1.6, 50.1 / 1.6
   * - SG13G2, samples 1 and 2
     - 342.8 / 341.5
     - 35.8 / 34.5
     - 38.9 / 0.85, 38.9 / 0.63
   * - SG13G2, no mismatch
     - 340.8
     - 4.9
     - 38.0 / 0.06

A minimal sharpener took about 340 ps from its node's mid-point to its output, and each one's threshold mismatch, multiplied by its node's shallow slope, moved its phase by 35 to 53 ps in sigma, while a tap buffer to its node varied by less than 2 ps. Wider sharpeners would have loaded every one of the 66 nodes that switch every period.

.. list-table:: Phase core power at tt from VDD, against row_power of the same run (mW)
   :header-rows: 1

   * - Kit
     - row_power
     - one sharpener enabled
     - all 66 enabled
   * - SKY130
     - 0.698
     - 0.866
     - 1.190
   * - SG13G2
     - 0.761
     - 0.903
     - 1.102

With one sharpener enabled the phase core drew 0.17 mW (SKY130) and 0.14 mW (SG13G2) more than the row bench, for the nodes' wiring, the sharpeners' inputs, the resistors' own capacitance and the crowbar between neighbouring taps, which left about 0.1 mW for the rest of the block.
