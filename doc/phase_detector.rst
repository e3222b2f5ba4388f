Phase detector
==============

The phase detector holds two equal arbiters. The first compares the rising edges of b_p and b_n, the last-but-one stage outputs of the two rails' trees B, and sets early when b_p rose first. The second compares a_p and a_n, the last-but-one stage outputs of the trees A, and serves as the guard's sampler: it takes a_p on the rising edge of a_n, and slow is the inverse of that sample, so slow is set when a_n rose first. An arbiter with a latch behind it samples with no setup time of its own, so data and clock of the guard pass exactly the same circuit, and its threshold sits where the arbiter's does.

Circuit
-------

Each input drives one inverter of the input size (x), the only load that the detector puts on a tree. Two inverters behind it (y and z) split the edge between the mutex and the latch, so that the latch's state never loads the mutex's inputs. In a pre-layout version with the stacks on y, the latch's previous state changed the load on y and moved the threshold towards the last decision.

The mutex is a pair of cross-coupled nands (h1 of y1 and h2, h2 of y2 and h1) on vdd. Both h rest high while the inputs are low, and the first y to rise pulls its own h low, which holds the other h high. The grant inverters (g1, g2) turn the low h into a high grant. With the nands on vddl, pre-layout runs of the SG13G2 arbiter resolved inputs 0.1 LSB apart markedly slower, because the mutex's metastable point at half of 0.91 V sits barely above the devices' threshold. On vdd it sits at half of 1.2 V. The y high level (VDDL) leaves the nand's pmos at a gate-source voltage of VDDL - VDD, so it conducts while its nmos pair holds h low. At tt and vlock that is -0.50 V (SKY130) and -0.29 V (SG13G2), and the pmos passes about 0.05 uA. At ff with VDD 10 % high and 125 C, where the row locks at 1.146 V (SKY130) and 0.783 V (SG13G2), it is -0.83 V and -0.54 V, the pmos passes 15.8 uA and 16.3 uA, and h stays at 52 mV and 18 mV. These currents are the vdd current of the schematic's operating point with y1 at VDDL and h1 low, less that with y1 low, with both latches set by .nodeset (commit 1b09825).

The latch is a pair of cross-coupled inverters on vdd (ob and o), set by an nmos stack from ob to vss (gates g1 and z2) and reset by one from o (gates g2 and z1). A stack conducts only while its side holds the grant and the other input is high as well. When the winner falls first, the grant passes to the other input, whose stack then finds the winner's z low, so the decision stays. The latch therefore keeps each decision from shortly after the later rising edge until the next pair of rising edges, for the whole period and across the rising reference edge on which the state machine samples, and it shifts the decision to vdd without a separate shifter. The output inverter drives early from ob in the first arbiter and slow from o in the second, and a dummy of its input loads the latch's other node. The stacks are sized against the latch's pmos at the highest VDD and the lowest VDDL that a lock search visits, where the upper device's gate has the least drive. On SKY130 the 2.1 um stacks turn the extracted latches at ff, 1.98 V and 125 C down to 0.95 V of VDDL, the lowest code's level in the range rule (dorlay architecture, Budgets, Delay range and resolution), and not at 0.90 V (the phase_detector_hot deck with vddl_hot set to each, commit 1b09825).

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
     - 2.1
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

benches/phase_detector_hot.sp runs where the latches are hardest to turn. It runs at ff_cold with the temperature raised to 125 C, where VDD is 10 % high and the row locks at its lowest VDDL. VDDL is vddl_hot in benches/kit, the extracted row's trimmed VDDL at that condition with every tap line carrying the drawn tap_mux wiring of that line: 1.146 V on SKY130 and 0.783 V on SG13G2 (the delay_row deck at ff_cold and 125 C with each tap's extracted tap_mux capacitance added, commit bb65b95). The inputs are linear ramps of 300 ps (10 to 90 %) to VDDL, a period apart, and both latches start opposite to the decision that the inputs ask for (.ic on ob and o). One transient of three periods has b_p 4 LSB ahead of b_n and a_n 14 LSB ahead of a_p, and the other has both leads reversed, a_p's 14 LSB being its lead at lock in the lock mode. hot_early_correct and hot_slow_correct are 1 when each output sits at the opposite level an eighth of a period before the first edges, and holds the asked level from half a period after them to the end of both runs. Without the .ic lines, or with the 0.84 um SKY130 stacks, both are 0.

Results
-------

Figures of ``signoff sim signoff/dorlay_KIT.toml phase_detector -j 6`` at commit 1b09825, on the extracted netlists with wiring capacitance (the detector's wiring resistance is left out, as for the row, because with it a run took ten times as long). Offsets are in LSB (T/64), as the lead of b_p (a_p) over b_n (a_n) at which early (the guard's sample) changes. The 40 mismatch samples run at tt. VDDL is vlock, 1.30 V on SKY130 and 0.91 V on SG13G2.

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
     - 0.036
     - -0.032
     - 1, 1
     - 1075
     - 4.22
     - 99.4
   * - ss_hot
     - 0.032
     - -0.034
     - 1, 1
     - 1392
     - 4.34
     - 87.5
   * - ff_cold
     - 0.050
     - -0.018
     - 1, 1
     - 854
     - 4.17
     - 114.9
   * - sf
     - 0.058
     - -0.024
     - 1, 1
     - 1096
     - 4.21
     - 96.6
   * - fs
     - 0.019
     - -0.040
     - 1, 1
     - 1098
     - 4.25
     - 103.1
   * - tt, 40 samples
     - mean 0.104, sigma 0.301
     - mean 0.031, sigma 0.243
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

The project row detector_offset_3sigma (at most 0.1 LSB at three sigma about the mean) is missed on both kits, at -0.80 to 1.01 LSB on SKY130 and -0.97 to 0.95 LSB on SG13G2. The extracted netlist lists the devices in the layout's order, which decides the mismatch value that each device draws, so a redrawn cell gets a fresh draw of its 40 samples. The schematic keeps its order, and its 40 SKY130 samples give -0.67 to 0.67 LSB (``signoff sim signoff/dorlay_sky130.toml phase_detector --corner tt --schematic`` at commit 1b09825). The mismatch of the input inverter and of the y inverter behind it, seen through the slow rising input (about 1.6 mV/ps at mid-swing on SKY130), sets most of it. A larger input inverter loads the gated stage and slows its edge, which takes back part of what its area buys. The records in doc/attempts (KIT_detector_offset_1 to 3) took the same bench with the edges of a fresh pre-layout run for each size. Doubling the input length cut the sigma from 0.39 to 0.24 LSB (SKY130) and from 0.50 to 0.32 LSB (SG13G2), and smaller devices raised it by half or more, so the longer devices are kept. The row needs edges several times faster at the detector's inputs, which the trees' last-but-one stages must give.

Each output turns once and holds its level 0.1 LSB either side of zero lead at every SKY130 corner. On SG13G2 the guard's threshold lies 0.10 to 0.17 LSB (3 to 5 ps) from zero lead, so slow fails at every corner and early at ss_hot. The extracted wiring of the cross-coupled nets is not alike on the two sides, as the table below shows, and it moves the threshold by a few picoseconds, which on SG13G2 is more than 0.1 LSB. The schematic alone puts both thresholds within 0.005 LSB of zero on both kits.

.. list-table:: Extracted wiring capacitance of the first arbiter's node pairs (fF, ``signoff extract signoff/dorlay_KIT.toml phase_detector`` at commit 1b09825, each net's capacitors summed)
   :header-rows: 1

   * - Nodes
     - SKY130
     - SG13G2
   * - x1, x2
     - 2.76, 2.78
     - 2.91, 2.96
   * - y1, y2
     - 2.49, 2.80
     - 2.41, 2.81
   * - h1, h2
     - 4.15, 4.80
     - 5.21, 6.16
   * - ob, o
     - 3.08, 4.88
     - 3.33, 5.44

The decision time misses a quarter period at every corner but ff_cold on SKY130 (854 ps against 1000 ps) and at every corner on SG13G2 (627 to 1129 ps against 500 ps). Much of it is the input inverter's own delay on the slow input and the mutex's time to resolve inputs 0.1 LSB apart. The schematic alone took 592 ps (SKY130) and 661 ps (SG13G2) at tt (``signoff sim signoff/dorlay_KIT.toml phase_detector --corner tt --schematic --samples 0`` at commit 1b09825), so the wiring capacitance adds 82 % (SKY130) and 27 % (SG13G2) there. A decision time t_d still reaches the next rising reference edge if the lock mode's path from the reference to the detector's inputs takes less than T/2 - t_d.

The input capacitance is the same on all four inputs within 0.02 fF on SKY130 and 0.07 fF on SG13G2. The schematic alone, in the second run above, gave 3.15 fF (SKY130) and 2.27 fF (SG13G2) at tt, and the extracted wiring of each input net is 0.84 fF and 0.94 fF. Their sums, 3.99 fF and 3.21 fF, differ by 5 % and 13 % from the 4.22 fF and 2.83 fF measured on the extracted cell, so the charge method and the extraction agree to that extent only.

The power from vdd is 88 to 115 uW on SKY130 and 98 to 144 uW on SG13G2, both arbiters switching every period, with ff_cold the highest. The schematic alone drew 46 uW and 76 uW at tt. The power table allows 0.07 mW (SKY130) and 0.05 mW (SG13G2) for the detector, its inputs and dummies on the trees, the DAC and the regulator together, so the detector alone is over that share on both kits. The slow input edges draw crossbar current in the four input inverters, and the wiring adds to every switched node.

On the phase_detector_hot bench both latches turn from the wrong state and hold on both kits, so hot_early_correct and hot_slow_correct are 1 (``signoff sim signoff/dorlay_KIT.toml phase_detector_hot`` at commit 1b09825). On SKY130 the extracted latches turn down to 0.95 V of VDDL there, against the lock at 1.146 V, and the SG13G2 schematic's down to 0.65 V, against 0.783 V (the deck with vddl_hot changed).

Cost
----

A run takes 14 transients of half a period at a 2 ps step limit and 2 of three periods at T/200. The same deck at a tenth of both steps gave the same figures at tt within 0.0003 LSB, 0.3 ps, 0.005 fF and 0.2 % of the power on both kits (``signoff sim signoff/dorlay_KIT.toml phase_detector --corner tt --samples 0`` with the two step lines changed, at commit 89b0b0f), and took 76 s (SKY130) and 86 s (SG13G2) against about 10 s. The whole bench (five corners and 40 samples) took 7.9 core-minutes on SKY130 and 11.4 on SG13G2 at commit 1b09825 (the sum of the runs' cpu_time lines, six runs at a time), against 15 and 30 core-minutes for all primitives' benches together. The offset search is the mismatch samples' only use, and the corners' runs repeat it because signoff runs one deck for both.

The phase_detector_hot deck takes 2 transients of three periods at T/200, 1.3 s (SKY130) and 2.1 s (SG13G2) of processor time. At a tenth of the step both rows gave the same results, 1 on the extracted cells of commit 1b09825 on both kits and 0 on the SKY130 schematic with 0.84 um stacks.

Open points
-----------

- detector_offset_3sigma is missed on both kits after three recorded attempts. early_correct, slow_correct and decision_time_ps are printed rows (stretch rows in the configurations, because the specification holds no such rows), and their misses (the decision time on both kits, early at ss_hot and slow at every corner on SG13G2) are listed as miss:detector rows of the pending list.
- The input edges are those of an unsized tree_input stage and must be replaced by the drawn trees' edges.
- The phase_detector bench holds VDDL at vlock at every corner, while the row's lock moves VDDL with the corner and the temperature. Only the latches' turn is run at the row's lowest lock VDDL (phase_detector_hot). The offsets and decision time there, with the nand's pmos conducting about 16 uA, are not measured.
- The wiring of h1 and h2 and of ob and o is not alike on the two sides.
- The 5 fF output load stands for a state machine input, which is not drawn yet.
