Interpolator, sharpener and phase core
======================================

The interpolator doubles the row's 16 taps to 32 phases on each rail. Every phase node is fed by two equal poly resistors: node 2k from b_k twice, node 2k+1 from b_k and b_k+1. The two ramps of a tap pair overlap, so the odd node crosses mid-supply halfway between its neighbours, and the sharpener behind each node turns the slow node edge back into a steep one. Node 32 (b16 twice) is the measured endpoint and is not selected later. The input cell's and the end dummy's buffers (bin, bend) feed a dummy node beside b0 and b16 and one dummy node of their own, so that every tap buffer from b0 to b16 drives exactly four resistors and sees the same neighbours. The dummy nodes' sharpeners are held disabled.

The phase core is the delay row above the interpolator, each in its own guard ring, inside a third ring. It brings out every sharpened node of both rails (s0 to s32) and every enable, and it is the first assembly of the library.

Resistor
--------

Both kits use their high-resistance poly with the kit's own generator: SKY130 res_xhigh_po of 0.35 by 3.43 um, SG13G2 rhigh of 0.5 by 7.35 um. One drawn resistor with its heads measures 25.1 kOhm on SKY130 and 24.1 kOhm on SG13G2 at tt (ngspice operating point of the kit model). R is chosen between two limits.

The lower limit is power. While b_k has risen and b_k+1 has not, the odd node's pair carries the difference of the two taps through 2R. With ramps of duration t_r spaced by Δ = T/32, that difference is a trapezoid of height V Δ/t_r, so one edge of one pair costs (V Δ/t_r)² (t_r - Δ/3) / (2R). On SKY130 (V = 1.35 V, Δ = 125 ps, ramps of 332 ps rising and 129 ps falling, R = 25.1 kOhm) this is 1.5 fJ for a rising and 3.0 fJ for a falling edge. With 18 pairs a rail and two rails, the crowbar costs 0.16 pJ a period, 40 uW from VDDL or 54 uW from VDD at 250 MHz, about a tenth of the row's line in the power table. On SG13G2 (V = 0.91 V, Δ = 62.5 ps, ramps of 255 ps and 144 ps, R = 24.1 kOhm) the edges overlap far more, and it is 0.24 fJ and 0.40 fJ an edge, 15 uW from VDD at 500 MHz. The crowbar scales as 1/R, so halving R would double it.

The upper limit is the node's time constant. A node sees R/2 (12.5 kOhm) into its sharpener's input and its own wiring, about 2 fF on SKY130 and 1.5 fF on SG13G2 (csharp of the bench parameters), so it lags its ramps by about 25 ps and 18 ps. Every node lags alike, so this lag is no error, but every femtofarad that differs between two nodes moves one of them by R/2 times that charge. The sharpener's enable changes its input charge (see below), so enable_error grows in proportion to R, and at R = 25 kOhm the gated sharpener's 0.5 ps leaves the 0.02 LSB row (1.25 ps on SKY130, 0.63 ps on SG13G2) a margin of about two. The midpoint error itself stays small at any R here, because both ramps of an odd node are still on their linear part when the node crosses mid-supply, which holds while Δ is shorter than the ramp.

The row bench loads every tap buffer with this R and csharp (benches/interp_load.spice), but it splits each odd node into two halves, so the crowbar between neighbouring taps is not in row_power. The phase core's power, measured on the whole assembly, holds it (see Results).

Sharpener
---------

A sharpener is a gated inverter from the node into x, then an inverter to out. Its pmos stack has the node's pmos at the rail and the enb pmos next to x, and the enb nmos pulls x low beside the node's nmos. An enabled sharpener (enb low) follows its node. A disabled one cuts the crowbar path through the stack, holds x low and out high, and draws only leakage.

Only the selected sharpener switches in the block, so the node's load must not change with its enable. The node's two devices keep the same source biases in both states, and only their drain side differs: the disabled stack's middle stays at VDDL instead of following x. The first drawing gated at the rail (a NOR with the enb pmos at VDDL), which left the node's pmos without a channel when disabled. A pre-layout comparison of four gatings (the decks gating_sky130.sp and gating_sg13g2.sp of the study branch, one node driven through 10 kOhm from a ramp of the buffer's edge at tt) gave these delay changes between enabled and disabled:

.. list-table::
   :header-rows: 1

   * - Gating
     - SKY130 rise / fall (ps)
     - SG13G2 rise / fall (ps)
   * - NOR, enb pmos at the rail
     - 4.4 / 1.8
     - 1.4 / 0.4
   * - enb pmos and nmos both on the drain side
     - 0.8 / 0.8
     - 0.26 / 0.03
   * - enb nmos on the drain side, pmos holding x high
     - 0.13 / 0.59
     - 0.005 / 0.27
   * - enb pmos on the drain side, nmos holding x low (drawn)
     - 0.04 / 0.51
     - 0.11 / 0.11

All devices are at the kit's minimum (SKY130 nmos 0.42, pmos 0.84 um; SG13G2 nmos 0.15, pmos 0.3 um). The enabled sharpener draws about 1.2 uA from VDDL on SKY130 with the node's edges, and a disabled one 15 nA of leakage, so the 66 ungated sharpeners' 0.2 mW falls to the one selected.

Layout
------

Each rail is one block: a row of resistor groups at the cell pitch above two rows of sharpeners that share a vss rail, the even nodes' sharpeners above it and the odd and dummy nodes' mirrored below. The p rail's block sits above the n rail's. Group k lies straight under the cell that drives tap k and holds four resistors in the order c, a, b, d across the pitch: a and b go to the even node 2k, c to the odd node 2k - 1 and d to 2k + 1, so the even node's pair is centred on the group and each odd node's pair is spread evenly about the group boundary. Groups -1 and 17 (bin, bend) hold c and d only. The tops of a group's resistors are joined by a tap bar, and their bottoms by node bars that run to the neighbouring group. Offsets within a group are put on the kit's grid once, so every group is drawn exactly alike.

The parameter order chooses the resistors' order within a group. The kits' default, centroid, is the order above. interleaved places them as a, c, b, d, so the two resistors of every node, even or odd, lie half a pitch apart and alternate with the other node's. The even node's bar then crosses c and takes a second track one track pitch below, reached from a and b by their terminal metal, and the interpolator grows by that track (6057 against 5926 um² on SKY130, 7099 against 6931 um² on SG13G2). Both orders are clean in DRC and LVS on both kits. On the extracted interpolator at tt (signoff sim of the interpolator bench with order set to interleaved in the kit file), interleaved gave interp_error 0.045 LSB on SKY130 and 0.066 LSB on SG13G2 against 0.022 LSB for the centroid order, and enable_error 0.004 and 0.007 LSB, because its even_stub is the one tuned for the centroid order.

The even node's bar is drawn as long as an odd node's, and its line drops to its sharpener over the a resistor and runs on below it, because the odd nodes' sharpeners sit in the lower row and their lines are longer. The parameter even_stub sets that run as a fraction of the odd line's extra length; 0.6 on both kits brings the odd phases to within 1.4 ps (SKY130) and 0.7 ps (SG13G2) of the midpoint at tt, where the full length made them 1 to 4 ps early. The n rail's input lines pass over the p block near the middle of each group on the long layer. With the even lines at the middle of the group, each p even node coupled 0.22 fF into the n rail's inputs, which fall as the p nodes rise, and the p rail's odd phases came out 5 ps early on SG13G2 (0.16 LSB, signoff sim of the interpolator bench at tt). Over the a resistor, the coupling falls to 0.09 fF on SG13G2 and 0.16 fF on SKY130.

Every integer node carries a label n0_p to n32_n on its bar, so the benches reach it in the extracted netlist. The dummy nodes' enables are strapped to the vddl rail of their sharpener row. A p+ ring on vss surrounds the whole interpolator, guard_space (1 um) from its drawing and from the top edge where the tap lines come in.

In the phase core, every tap buffer's drain is taken out over the middle of its pmos finger and carried down to the interpolator's input straight below: the p rail's taps on the drop layer, the n rail's on a higher layer that passes over the p block (SKY130 metal3 and metal4, SG13G2 metal4 and metal5). The procedure stops if an input lies more than 5 nm from its buffer's drain. The row's and the interpolator's rings are joined on metal1 at both ends, and the row's vddl strap runs down into the gap to the interpolator's.

On SG13G2 Magic writes an rhigh resistor without its nSD and EXTBlock layers, which the kit's rule deck and device recognition need, so lib/rhigh_implants.py copies each rhigh cell's pSD onto both layers after the GDS is written. It stops on an rhigh cell without poly resistor marking, a pSD that does not cover it, or layers already present.

.. list-table:: Area (signoff, drawn layout)
   :header-rows: 1

   * - Cell
     - SKY130 (um²)
     - SG13G2 (um²)
   * - sharpener
     - 22.0
     - 24.0
   * - interpolator
     - 5926
     - 6931
   * - phase_core
     - 9219
     - 10762

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Holds
     - Figures
   * - interpolator
     - the interpolator driven at all 38 tap inputs by ramps T/32 apart, with the tap buffers' full ramp times (benches/kit), run once with every sharpener enabled and once with every one disabled
     - interp_error_lsb, the largest midpoint error of an odd node against its even neighbours with every sharpener enabled, and enable_error_lsb, the largest change of a node's delay between the two runs, both at the node and in LSB (T/64)
   * - mismatch
     - the phase core with every sharpener enabled and the kit's mismatch models, run at VDDL = vlock - 10 mV and vlock + 10 mV
     - every node's rising edge for analysis/inl.py, which prints inl_max_lsb
   * - core_power
     - the phase core, VDDL trimmed until b16_p rises with b0_n (the row's tap buffers, since the row has no detector buffers)
     - VDD times the mean VDDL current over the last two periods, with every sharpener enabled (core_power_all_mw) and with only node 15 of the p rail enabled (core_power_one_mw)

analysis/inl.py takes the 64 phases of both rails on one grid: nodes 0 to 31 of the p rail are phases 0 to 31 and those of the n rail, half a period later, 32 to 63. It finds the VDDL at which b16_p meets b0_n by a straight line through the two runs, interpolates every edge to it, removes the mean offset from the ideal T/64 grid and prints the largest remaining offset in LSB. No separate fit per rail is made, so the difference between the rails' row delays stays in the figure. It refuses a log with a missing or repeated edge, an edge that is not a finite number, runs at one VDDL, a lock more than half the runs' spacing outside them, or edges out of order by more than an LSB.

Both phase-core decks start their transients from zero (uic). SKY130's res_xhigh_po model lowers its body resistance with the voltage across it, and the operating point of the whole core settled on a solution volts beyond the rails, from which the transient could not start.

Step limits and periods
-----------------------

Each deck was run at its step limit and at a tenth of it (``--at stepdiv=N``), and with one period more of settling (``--at settle=N``), on the drawing of commit d1e44b8. The figures at the deck's own step and settle come from the CI run of that commit. The interpolator deck runs at T/50 (80 ps on SKY130, 40 ps on SG13G2). Its ideal ramps put a time point at every corner of every edge, so the step limit matters less there than in the row benches (49 to 58 s of processor time a run at T/50 against 71 to 104 s at T/500). Its figures sit closest to their limits at sf, where enable_error is largest. The mismatch deck runs at T/100; at T/50 sample 2 of SKY130 moved by 0.052 LSB against a run at T/500. The core_power deck runs at T/100.

.. list-table:: interp_error and enable_error (LSB)
   :header-rows: 1

   * - Kit, corner and run
     - interp_error
     - enable_error
   * - SKY130, tt, T/50
     - 0.0227
     - 0.0044
   * - SKY130, tt, T/500
     - 0.0223
     - 0.0045
   * - SKY130, tt, T/50, one period of settling
     - 0.0222
     - 0.0044
   * - SKY130, sf, T/50
     - 0.0236
     - 0.0083
   * - SKY130, sf, T/500
     - 0.0226
     - 0.0081
   * - SG13G2, tt, T/50
     - 0.0225
     - 0.0072
   * - SG13G2, tt, T/500
     - 0.0223
     - 0.0074
   * - SG13G2, tt, T/50, one period of settling
     - 0.0228
     - 0.0072
   * - SG13G2, sf, T/50
     - 0.0222
     - 0.0071
   * - SG13G2, sf, T/500
     - 0.0220
     - 0.0071

.. list-table:: inl_max_lsb of the first two mismatch samples
   :header-rows: 1

   * - Kit and run
     - Sample 1
     - Sample 2
   * - SKY130, T/100 (40 ps)
     - 2.1038
     - 1.8607
   * - SKY130, T/1000
     - 2.1364
     - 1.8837
   * - SKY130, T/100, one period of settling
     - 2.1036
     - 1.8606
   * - SG13G2, T/100 (20 ps)
     - 3.7775
     - 3.1085
   * - SG13G2, T/1000
     - 3.8103
     - 3.1422
   * - SG13G2, T/100, one period of settling
     - 3.7834
     - 3.1125

The mismatch deck therefore takes the edges of the first period after its start from zero and ends at 2 T, 1.75 T after the reference edge at T/4. The SG13G2 n rail's last nodes rise up to about 1.5 T after that edge (node 32 of sample 1 at 1.51 T), and a run that ended 1.4 T after it lost them.

.. list-table:: core_power at tt (mW from VDD)
   :header-rows: 1

   * - Kit and run
     - core_power_all_mw
     - core_power_one_mw
   * - SKY130, T/100 (40 ps)
     - 1.1957
     - 0.8704
   * - SKY130, T/1000
     - 1.1896
     - 0.8653
   * - SG13G2, T/100 (20 ps)
     - 1.1071
     - 0.9074
   * - SG13G2, T/1000
     - 1.1020
     - 0.9027

The two steps differ by 0.46 to 0.59 %. The core_power deck keeps one period of settling in each run, because the power of the first period after the start from zero holds the charge of every node.

Results
-------

Figures of the ``make check`` run started at 06:01 UTC on 2026-12-21 (signoff run on both configurations, layouts of commit fc54c8b, which the later resistor order parameter leaves unchanged in its default) on the extracted layouts, unless a row names another run.

.. list-table:: interp_error and enable_error (LSB, every odd node and every node of both rails; SKY130 from ``signoff sim signoff/dorlay_sky130.toml interpolator`` on the same layout, because the run above stopped these two rows on a missing reason)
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

The limits are 0.15 LSB and 0.02 LSB. Both sit far inside them once the even nodes carry the odd nodes' wiring and the p rail's even lines drop clear of the n rail's inputs (see Layout). The ramps of this bench are straight, so the bench holds the interpolator alone. In the phase core the tap buffers' edges bend towards the end, and the odd nodes there came out 8 to 9 ps late on SG13G2 before the even nodes were loaded alike (mismatch bench without mismatch at tt, on the first drawing).

inl_3sigma over 40 samples at tt, with each sample's largest INL over the 64 phases of both rails:

.. list-table::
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

The CI run of commit d1e44b8, at the step limits and periods above, gave 3.75 LSB on SKY130 (mean 2.36, sigma 0.47, samples from 1.63 to 3.49) and 4.77 LSB on SG13G2 (mean 3.15, sigma 0.54, samples from 2.18 to 4.46).

Both kits miss the 1.5 LSB row by far. The core_nodes bench (``signoff sim signoff/study_KIT.toml core_nodes --corner tt --samples 2``, the first two samples, and ``--samples 0`` for the nominal run) probes each p rail node and its sharpened output. The sharpeners carry most of the error:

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

A minimal sharpener takes about 340 ps, five to eleven LSB, from its node's mid-point to its output. The node's edge comes from a weak tap buffer through the resistors and approaches VDDL slowly, and on SG13G2 the first stage's 0.15 um nmos pulls x down only once the node is at about 80 % of VDDL, where the node's slope is less than half its slope at mid-supply (a probe of node 4 and its sharpener in SG13G2 sample 1: x crosses mid-supply 250 ps after its node). Each sharpener's threshold mismatch is therefore multiplied by a shallow slope, and its delay varies by 35 to 53 ps between nodes, against LSBs of 62.5 ps and 31.25 ps, while the delay from a tap buffer to its even node varies by less than 2 ps. Wider sharpener input devices and a first stage that switches at mid-supply are the next step. They add to the nodes' load, which the row's tap buffers and the row_power line pay for, and to enable_error, which scales with the input devices.

One sample was compared with a fully trimmed run (``signoff sim signoff/study_sg13g2.toml mismatch_trimmed --corner tt --samples 2``), which searches VDDL until d16_p meets d0_n and takes the INL of that run in ngspice itself. On SG13G2, sample 1 gave 3.8149 LSB trimmed (VDDL 0.9121 V) against 3.8147 LSB from the two runs of the mismatch bench, and sample 2 gave 3.1477 against 3.1452 LSB, both well within 0.05 LSB.

The phase core's power at tt from VDD, against the row bench's row_power of the same run:

.. list-table::
   :header-rows: 1

   * - Kit
     - row_power (mW)
     - phase core, one sharpener enabled (mW)
     - phase core, all 66 enabled (mW)
   * - SKY130
     - 0.698
     - 0.866
     - 1.190
   * - SG13G2
     - 0.761
     - 0.903
     - 1.102

With one sharpener enabled, the phase core draws 0.17 mW (24 %) more than the row bench on SKY130 and 0.14 mW (19 %) on SG13G2. The row bench's load gives each node csharp (2 fF, 1.5 fF) and splits the odd nodes, while the extracted interpolator carries 2.1 to 3.2 fF of wiring on each node besides the sharpener's input, the resistors' own capacitance and the tap lines from the row, and the crowbar between neighbouring taps (54 uW from VDD estimated above on SKY130). The row_power figures therefore understate what the row draws with this interpolator. The 65 further sharpeners add 0.32 mW on SKY130 and 0.20 mW on SG13G2, about 5 uW and 3 uW each, which is why only the selected one may switch.
