Guard ring and layout structure check
=====================================

Every analog sub-block sits inside a guard ring of its own, which holds the substrate (a p+ ring on vss) or a well (an n+ ring on a named supply) under the block while the block's junctions push current into it. The ring is a primitive of the library (procedure guard_ring), and the delay row places one around itself. The project's structure check then requires that every row ends in a dummy and that every listed sub-block has its innermost closed ring.

Guard ring
----------

The ring is drawn around a box from 0,0 to width,height, outside it. It is a band of tap diffusion with its tap contacts at the kit's pitch along every side, metal1 over the whole band (on SKY130 with the li strip and an mcon on every contact), and a pin of its net on metal1 at its lower left corner. An n ring also gets an n-well band under it. The corners carry no contact, because the tap strip's outer edges meet there and cannot enclose one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - SKY130 default
     - SG13G2 default
   * - width, height
     - the box inside the ring, in um
     - 10, 10
     - 10, 10
   * - ring
     - width of the metal1 band
     - 0.41
     - 0.41
   * - pitch
     - contact pitch along the ring
     - 0.58
     - 0.4
   * - tap
     - p (substrate taps) or n (well taps)
     - p
     - p
   * - net
     - the label of the ring's net
     - vss
     - vss

The delay row draws its ring as the cell delay_row_ring, with the box guard_space (1 um) outside the rails' ends and the buffer row.

Ring resistance
---------------

The ring's job fixes its limit. One delay cell output carries about 3 fF of drain junction to the substrate and switches VDDL (1.4 V on SKY130 in about 50 ps, 0.95 V on SG13G2 in about 25 ps), so it pushes 84 uA (SKY130) or 114 uA (SG13G2) into the substrate, which the ring collects along the 5 um of ring that the cell faces. A bounce of 10 mV at the ring shifts a threshold by well under 1 mV through the body effect, so the largest resistance from the vss label to a current spread evenly over any 5 um of the ring's tap may be 119 ohm on SKY130 and 87.7 ohm on SG13G2.

The ring bench (analysis/ring_resistance.py, run by signoff as a command bench on the drawn guard_ring cell) builds this figure from the layout, because Magic's resistance extraction returns no network for a cell without devices. It follows the ring's middle line and joins a chain of sections on each layer (tap diffusion, li on SKY130, metal1) by every contact that lands on both of its layers. Sheets and contacts take the kits' high-end values, so one figure stands for every corner: on SKY130 228 ohm/sq for the p+ tap, 17 ohm/sq for li, 0.145 ohm/sq for metal1, 840 ohm a tap contact and 23 ohm an mcon (the Magic tech file's hrhc extraction style), on SG13G2 89 ohm/sq for unsalicided p+ Activ (the process specification's bound), 0.135 ohm/sq for Metal1 and 22 ohm a contact. A section missing on a layer is an open, and a tap that no path joins to the label fails the bench. It also prints ring_point_ohm, the largest resistance to a single point of the tap.

.. list-table:: Figures of analysis/ring_resistance.py on the default 10 by 10 um ring and on the test cases of tests/cases/guard_ring (ohm)
   :header-rows: 1

   * - Ring
     - SKY130 spread
     - SKY130 point
     - SG13G2 spread
     - SG13G2 point
   * - intact (the drawn cell)
     - 103.0
     - 371.9
     - 5.5
     - 68.7
   * - cut on one side
     - 127.0
     - 638.9
     - 9.6
     - 116.5
   * - every other contact removed
     - 212.1
     - 592.7
     - 6.8
     - 72.9
   * - limit
     - 119
     - 
     - 87.7
     - 

On SKY130 the row sees both a cut and a ring with half its contacts. On SG13G2 the contacts and the tap are so cheap that a cut ring still does the job, so the ring_resistance row cannot see the cut there, and the guard_ring_cut fault on SG13G2 is caught by the structure check on the row, which takes a band with a gap for no ring. A single point of the tap sees far more than the spread figure on SKY130 (372 ohm at the uncontacted corner), which is why the figure spreads the injected current over the width of a cell.

Signoff's lvs check refuses a cell whose schematic holds no device, and a guard ring has none, so the ring stands in signoff/pending with a 'tool:' row and the structure check and the ring bench stand in for it. drc and pex pass on both kits.

Structure check
---------------

checks/structure.py is the project's rule deck for what DRC and LVS do not see. It reads a GDS with KLayout and requires two things.

Every delay row ends in a dummy at the active pitch. A row is a cell that holds delay_cell instances in a line with a row_buffer (the cell's tap buffer) under each. The near end is accepted by name (level_converter, then lead_cell instances, then the input cell). The far end is recognised by its connections, extracted with KLayout's LayoutToNetlist from the kit's contact, metal and via layers and their labels: it must sit one pitch from its neighbour, its outputs must reach only its own tap buffer, and neither they nor the tap buffer's outputs may be a pin of the row, except that the tap buffer's outputs may be pins named bend_ (bend_p and bend_n), which carry the dummy's load into the trees. With the end dummy removed, the last tapped cell's outputs also reach only its own buffer, but that drives the row's b16 pins, so the row fails.

Every listed analog sub-block (delay_row, interpolator, phase_core, tap_mux, phase_detector, supply_dac, row_regulator) has an innermost closed ring of its own. A ring is a band of tap diffusion under metal1 that merges into a shape with a hole, with every part within 2 um of a stacked tap contact and a label on its metal1. A ring serves the one outermost block it encloses and no other, so a ring removed inside an outer ring is still caught.

    $PYTHON_EXE checks/structure.py GDS TOPCELL KIT

It prints one line for each violation with the cell and place and exits with 1, exits with 2 on input it cannot read (a missing file, a garbled GDS, a missing top cell, an unknown kit, an absent layer, or nothing to check), and on a pass prints how many rows and rings it checked.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - row_dummy_removed (both kits)
     - the end dummy left out of the row's layout and schematic
     - the structure check: "the row at y=0.00 ends in t16 ..., which drives pins (b16_n, b16_p, d16_n, d16_p), not in a dummy"
   * - guard_ring_removed (both kits)
     - the row's ring left out
     - the structure check: "no closed tap ring of its own encloses it"
   * - guard_ring_cut (both kits)
     - the ring cut across its right side, 1 um, in the layout only
     - ring_resistance on SKY130, the structure check on the row on SG13G2
