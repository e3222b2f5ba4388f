# dorlay

dorlay is a library of parameterised analog layout primitives for tapped differential delay lines, written as Magic Tcl procedures for the open SKY130 and IHP SG13G2 process kits. Its users characterise digitally driven RF modulators that build phase and pulse width from such lines. The library holds a differential delay cell, a tap buffer, a level converter, a leading dummy, a guard ring, a dummy-terminated matched row, a one-node poly-resistor interpolator with its sharpener, the phase detector and the gated multiplexer trees on both kits, and grows towards a 16-tap differential phase modulator with 2x resistive interpolation, locked to half a reference period (250 MHz on SKY130 at 1.8 V, 500 MHz on SG13G2 at 1.2 V).

Every cell is drawn by one procedure that takes a dict of parameters, checks each of them and draws the transistors with the kit's own Magic device generators. Each cell has a SPICE schematic written apart from its layout and an ngspice testbench that serves both kits.

## Set-up

The project runs on a machine with Magic, Netgen, ngspice, KLayout and both kits under `$PDK_ROOT`. Two commands build and check everything:

    make          # every layout (GDS and a PNG under build/) for both kits
    make check    # the unit tests (Tcl and Python), the layout structure check, then signoff run on both configurations

The Python tests and scripts run under `$PYTHON_EXE`, a Python with the klayout and numpy modules. On SG13G2 every layout also passes through lib/rhigh_implants.py after Magic, because Magic's GDS leaves the nSD and EXTBlock layers out of an rhigh resistor, and the build stops if that step fails.

`signoff` is a tool that this project needs: it is the project's sign-off and is installed with the machine, not with this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which `.ci/run` prints.

## Layout

| Folder | Contents |
|---|---|
| lib/ | the Magic Tcl library, one file a cell, with lib/kit/ for each kit's layers, rules, generators and default sizes |
| schematic/sky130/, schematic/sg13g2/ | SPICE schematics, one a cell |
| benches/ | ngspice testbenches, shared by both kits, with each kit's bench parameters in benches/kit/ |
| analysis/ | the project's own measurement scripts (row power estimate, ring resistance, the tap fit, the composition of the code times, the benches' processor time) |
| checks/ | the layout structure check |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | Tcl and Python unit tests, with cases/ for the scripts that build test inputs and faults/ for the planted bugs |
| doc/ | design notes and figures of the delay line (delay_line.rst), of the guard ring and structure check (guard_ring.rst), of the interpolator and the study of the first phase core (interpolator.rst), of the phase detector (phase_detector.rst), of the multiplexer trees (tap_mux.rst), of the benches' step limits and cost (cost.rst), and the table of the design review (design_review.rst) |

A single cell is rebuilt with `make build/KIT/gds/CELL.gds` (or `make KIT-CELL`).
