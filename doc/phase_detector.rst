Phase detector
==============

The phase detector holds two equal arbiters. The first compares the rising edges of b_p and b_n, the last-but-one stage outputs of the two rails' trees B, and sets early when b_p rose first. The second compares a_p and a_n, the last-but-one stage outputs of the trees A, and serves as the guard's sampler: it takes a_p on the rising edge of a_n, and slow is the inverse of that sample, so slow is set when a_n rose first. An arbiter with a latch behind it samples with no setup time of its own, so data and clock of the guard pass exactly the same circuit, and its threshold sits where the arbiter's does.

Circuit
-------

Each input drives one inverter of the input size (x), the only load that the detector puts on a tree. Two inverters behind it (y and z) split the edge between the mutex and the latch, so that the latch's state never loads the mutex's inputs. In a pre-layout version with the stacks on y, the latch's previous state changed the load on y and moved the threshold towards the last decision.

The mutex is a pair of cross-coupled nands (h1 of y1 and h2, h2 of y2 and h1) on vdd. Both h rest high while the inputs are low, and the first y to rise pulls its own h low, which holds the other h high. The grant inverters (g1, g2) turn the low h into a high grant. With the nands on vddl, pre-layout runs of the SG13G2 arbiter resolved inputs 0.1 LSB apart markedly slower, because the mutex's metastable point at half of 0.91 V sits barely above the devices' threshold. On vdd it sits at half of 1.2 V. The y high level (VDDL) leaves the nand's pmos at a gate-source voltage of VDDL - VDD, which is off on SKY130 (-0.45 V) and weak on SG13G2 (-0.29 V).

The latch is a pair of cross-coupled inverters on vdd (ob and o), set by an nmos stack from ob to vss (gates g1 and z2) and reset by one from o (gates g2 and z1). A stack conducts only while its side holds the grant and the other input is high as well. When the winner falls first, the grant passes to the other input, whose stack then finds the winner's z low, so the decision stays. The latch therefore keeps each decision from shortly after the later rising edge until the next pair of rising edges, for the whole period and across the rising reference edge on which the state machine samples, and it shifts the decision to vdd without a separate shifter. The output inverter drives early from ob in the first arbiter and slow from o in the second, and a dummy of its input loads the latch's other node.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - b_p, b_n
     - in
     - VDDL
     - last-but-one stage outputs of rail p's and rail n's trees B (b16_p and b0_n in the lock mode)
   * - a_p, a_n
     - in
     - VDDL
     - last-but-one stage outputs of rail p's and rail n's trees A (b9_p and b0_n in the lock mode)
   * - early
     - out
     - VDD
     - high when b_p rose before b_n
   * - slow
     - out
     - VDD
     - high when a_n rose before a_p
   * - vddl, vdd, vss
     - supply
     -
     - the input inverters and the y and z inverters run on vddl, the rest on vdd

Every input presents the same load: one input inverter and its gate tap, wired alike on all four inputs. A tree carries the same inverter as a dummy on every last-but-one stage output that the detector does not read, so its size is the kit entry's input_wn, input_wp and input_l, shared with the trees.

.. list-table:: Parameters (um) and kit defaults
   :header-rows: 1

   * - Parameter
     - Devices
     - SKY130
     - SG13G2
   * - input_wn, input_wp, input_l
     - the input inverter
     - 0.84, 0.84, 0.3
     - 0.6, 0.3, 0.26
   * - second_wn, second_wp
     - the y and z inverters
     - 0.42, 0.84
     - 0.3, 0.6
   * - mutex_wn, mutex_wp
     - each nand of the mutex
     - 0.84, 0.42
     - 2.0, 0.6
   * - grant_wn, grant_wp
     - the grant inverters
     - 0.42, 0.84
     - 0.3, 0.6
   * - stack_wn
     - each nmos of the set and reset stacks
     - 0.84
     - 2.0
   * - latch_wn, latch_wp
     - the latch inverters
     - 0.42, 0.42
     - 0.15, 0.3
   * - out_wn, out_wp
     - the output inverter and its dummy
     - 0.42, 0.84
     - 0.6, 1.2
   * - guard_width, guard_space
     - the p+ ring and its space from the rows
     - 0.41, 1.0
     - 0.41, 1.0

All other lengths are the kit's least. The input inverter's entry changed from 0.84/0.84 um at 0.15 um (SKY130) and 0.6/0.6 um at 0.13 um (SG13G2). The SG13G2 pmos was halved, because with equal widths the inverter's threshold sat well above mid-swing and x switched late on the slow rising input. On both kits the length was then doubled for the offset (see Results). The trees' dummies must follow this entry.

Layout
------

The cell has two rows of columns in the library's frame. The vddl row holds the six inverters of each arbiter, with its vddl rail on top. The vdd row (the cell phase_detector_vdd) is mirrored below the shared vss rail, with its vdd rail and n-well at the bottom, and holds each arbiter's fourteen columns: h1a, h1b, g1 and the reset stack for the first input, the same five for the second, then the two latch inverters, the output inverter and its dummy. The y and z nets drop from the vddl row to the gate taps in the vdd row on the drop layer (metal3 on SKY130, metal4 on SG13G2). The nand and stack columns join their stack's middle on the contact layer across the middle of the lower device's fingers.

The second input's columns are the first's moved by five columns in both rows, so x, y and z of the two inputs are wired alike and no net of one input shares a track with the other's. The cross-coupled nets (h1 and h2, ob and o) cannot be laid out alike on tracks, and their extracted wiring differs (see Results). A p+ ring of the kit's guard_ring (phase_detector_ring) encloses both rows guard_space outside them, and the vss rail runs out to it.

Testbench
---------

benches/phase_detector.sp drives the four inputs with ramps and loads each output with 5 fF, taken for a state machine input and its wiring. VDDL is held at vlock at every corner. The ramps' 10 to 90 % times (detector_rise and detector_fall in benches/kit) come from a pre-layout run at tt and vlock of one enabled tree_input stage driven by another and loading the next stage's input, tree_wire and the detector's input inverter. They are 675 ps and 148 ps on SKY130 and 511 ps and 183 ps on SG13G2 with the kit's input inverter, and they must be replaced by the drawn trees' edges. The rise is slow because tree_input's pmos stack is of the least width.

Each run does three things.

1. The offsets. Both pairs are searched together by bisection of their lead (how much earlier the p input rises) over 2 LSB either side of zero, fourteen transients of half a period each, from the operating point. Mismatch stays fixed across alterparam and reset, so one run gives one sample's detector_offset_lsb and guard_offset_lsb.
2. The decisions 0.1 LSB either side of the threshold, in two transients of three periods each. The first edges set the opposite decision (a lead of T/16), the second ones change it and the third repeat it. early_correct and slow_correct are 1 when both outputs hold the right level from half a period after the second edges to the end, falling edges and the third decision included. decision_time_ps is the largest time from the later input's mid-swing to the output's in the second period. An output that never turns counts as turning at the end of the run.
3. The input capacitance and the power, in the same transients. input_cap_ff is the charge that each input source delivers over its second rising edge (T/8 either side) over VDDL, the largest of the four, and input_cap_spread_ff the spread between them. detector_power_uw is VDD times the sum of the mean vdd and vddl currents over the last two periods.

Results
-------

Figures of ``signoff sim signoff/dorlay_KIT.toml phase_detector -j 2`` at commit 259a276, on the extracted netlists with wiring capacitance (the detector's wiring resistance is left out, as for the row, because with it a run took ten times as long). Offsets are in LSB (T/64), as the lead of b_p (a_p) over b_n (a_n) at which early (the guard's sample) changes. The 40 mismatch samples run at tt. The SKY130 figures below were taken at a vlock of 1.35 V. The row without detector buffers locks at 1.30 V, to which vlock then moved, and in the CI run of commit bb8e5aa the SKY130 offset came to -0.84 to 0.76 LSB at three sigma and the decision time to 914 to 1492 ps over the corners. The SG13G2 figures are unchanged there.

.. list-table:: SKY130
   :header-rows: 1

   * - Corner
     - detector_offset_lsb
     - guard_offset_lsb
     - early_correct, slow_correct
     - decision_time_ps
     - input_cap_ff
     - detector_power_uw
   * - tt
     - 0.026
     - -0.034
     - 1, 1
     - 1074
     - 4.28
     - 93.7
   * - ss_hot
     - 0.026
     - -0.031
     - 1, 1
     - 1409
     - 4.39
     - 82.5
   * - ff_cold
     - 0.033
     - -0.023
     - 1, 1
     - 842
     - 4.23
     - 108.0
   * - sf
     - 0.053
     - -0.017
     - 1, 1
     - 1046
     - 4.25
     - 90.1
   * - fs
     - 0.006
     - -0.048
     - 1, 1
     - 1207
     - 4.31
     - 99.3
   * - tt, 40 samples
     - mean -0.033, sigma 0.242
     - mean -0.011, sigma 0.278
     -
     -
     -
     -

.. list-table:: SG13G2
   :header-rows: 1

   * - Corner
     - detector_offset_lsb
     - guard_offset_lsb
     - early_correct, slow_correct
     - decision_time_ps
     - input_cap_ff
     - detector_power_uw
   * - tt
     - -0.024
     - -0.114
     - 1, 0
     - 838
     - 2.83
     - 112.8
   * - ss_hot
     - 0.010
     - -0.166
     - 0, 0
     - 1129
     - 2.63
     - 97.9
   * - ff_cold
     - -0.054
     - -0.098
     - 1, 0
     - 627
     - 3.01
     - 143.5
   * - sf
     - -0.046
     - -0.127
     - 1, 0
     - 857
     - 2.75
     - 114.6
   * - fs
     - 0.004
     - -0.111
     - 1, 0
     - 830
     - 2.87
     - 111.5
   * - tt, 40 samples
     - mean -0.006, sigma 0.320
     - mean -0.053, sigma 0.396
     -
     -
     -
     -

The project row detector_offset_3sigma (at most 0.1 LSB at three sigma about the mean) is missed on both kits, at -0.76 to 0.69 LSB on SKY130 and -0.97 to 0.95 LSB on SG13G2. The mismatch of the input inverter and of the y inverter behind it, seen through the slow rising input (about 1.6 mV/ps at mid-swing on SKY130), sets most of it. A larger input inverter loads the gated stage and slows its edge, which takes back part of what its area buys. The records in doc/attempts (KIT_detector_offset_1 to 3) took the same bench with the edges of a fresh pre-layout run for each size. Doubling the input length cut the sigma from 0.39 to 0.24 LSB (SKY130) and from 0.50 to 0.32 LSB (SG13G2), and smaller devices raised it by half or more, so the longer devices are kept. The row needs edges several times faster at the detector's inputs, which the trees' last-but-one stages must give.

Each output turns once and holds its level 0.1 LSB either side of zero lead at every SKY130 corner. On SG13G2 the guard's threshold lies 0.10 to 0.17 LSB (3 to 5 ps) from zero lead, so slow fails at every corner and early at ss_hot. The extracted wiring of the cross-coupled nets is not alike on the two sides, as the table below shows, and it moves the threshold by a few picoseconds, which on SG13G2 is more than 0.1 LSB. The schematic alone puts both thresholds within 0.005 LSB of zero on both kits.

.. list-table:: Extracted wiring capacitance of the first arbiter's node pairs (fF, signoff run signoff/dorlay_KIT.toml --only drc,lvs,pex at commit aa495d3)
   :header-rows: 1

   * - Nodes
     - SKY130
     - SG13G2
   * - x1, x2
     - 2.76, 2.78
     - 2.91, 2.96
   * - y1, y2
     - 2.38, 2.65
     - 2.41, 2.81
   * - h1, h2
     - 4.17, 4.82
     - 5.21, 6.16
   * - ob, o
     - 2.91, 4.70
     - 3.33, 5.44

The decision time misses a quarter period at every corner but ff_cold on SKY130 (842 ps against 1000 ps) and at every corner on SG13G2 (627 to 1129 ps against 500 ps). Much of it is the input inverter's own delay on the slow input and the mutex's time to resolve inputs 0.1 LSB apart. The schematic alone took 562 ps (SKY130) and 661 ps (SG13G2) at tt (``signoff sim signoff/dorlay_KIT.toml phase_detector --corner tt --schematic --samples 0``), so the wiring capacitance adds 91 % (SKY130) and 27 % (SG13G2) there. A decision time t_d still reaches the next rising reference edge if the lock mode's path from the reference to the detector's inputs takes less than T/2 - t_d.

The input capacitance is the same on all four inputs within 0.01 fF on SKY130 and 0.07 fF on SG13G2. The schematic alone, in the second run above, gave 3.21 fF (SKY130) and 2.27 fF (SG13G2), and the extracted wiring of each input net is 0.84 fF and 0.94 fF. Their sums, 4.05 fF and 3.21 fF, differ by 6 % and 13 % from the 4.28 fF and 2.83 fF measured on the extracted cell, so the charge method and the extraction agree to that extent only.

The power from vdd is 83 to 108 uW on SKY130 and 98 to 144 uW on SG13G2, both arbiters switching every period, with ff_cold the highest. The schematic alone drew 40 uW and 76 uW at tt. The power table allows 0.07 mW (SKY130) and 0.05 mW (SG13G2) for the detector, its inputs and dummies on the trees, the DAC and the regulator together, so the detector alone is over that share on both kits. The slow input edges draw crossbar current in the four input inverters, and the wiring adds to every switched node.

Cost
----

A run takes 14 transients of half a period at a 2 ps step limit and 2 of three periods at T/200. The same deck at a tenth of both steps gave the same figures at tt within 0.0003 LSB, 0.3 ps, 0.005 fF and 0.2 % of the power on both kits (``signoff sim signoff/dorlay_KIT.toml phase_detector --corner tt --samples 0`` with the two step lines changed, at commit 89b0b0f), and took 76 s (SKY130) and 86 s (SG13G2) against about 10 s. The whole bench (five corners and 40 samples) took 7.7 core-minutes on SKY130 and 10.1 on SG13G2 at commit 259a276 (the sum of the runs' cpu_time lines), against 15 and 30 core-minutes for all primitives' benches together. The offset search is the mismatch samples' only use, and the corners' runs repeat it because signoff runs one deck for both.

Open points
-----------

- detector_offset_3sigma is missed on both kits after three recorded attempts. early_correct, slow_correct and decision_time_ps are printed rows (stretch rows in the configurations, because the specification holds no such rows), and their misses (the decision time on both kits, early at ss_hot and slow at every corner on SG13G2) are listed as miss:detector rows of the pending list.
- The input edges are those of an unsized tree_input stage and must be replaced by the drawn trees' edges.
- VDDL is held at vlock at every corner. The row's lock moves VDDL with the corner, and the nand's pmos on SG13G2 with y at VDDL conducts more as VDD - VDDL grows.
- The wiring of h1 and h2 and of ob and o is not alike on the two sides.
- The 5 fF output load stands for a state machine input, which is not drawn yet.
