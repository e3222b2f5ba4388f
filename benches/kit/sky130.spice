* sky130 values shared by the benches: the sharpener input that each interpolator
* node carries (a minimal inverter's gate and its node wiring), one drawn interpolator
* resistor with its heads at tt (res_xhigh_po, 0.35 by 3.43 um), and the typical vddl
* at lock
.param csharp=2f rinterp=25.1k vlock=1.35
* full ramp times of a tap buffer's rising and falling edges on the extracted row at tt
* (10 to 90 % in 266 ps and 103 ps)
.param buffer_rise=332.5p buffer_fall=128.75p
* step limit of the row bench, T/200
.param row_stepdiv=200
* the trees' first stage as a tap buffer output sees each of its two inputs: a gated
* inverter held deselected (its enable pmos off on the drain side, its hold nmos on), and
* the wiring from the buffer's drain to both inputs, taken until the trees are drawn
.param tree_wn=0.42 tree_wp=0.42 tree_wire=1.5f
.subckt tree_input tap vddl vss
xmn x tap vss vss sky130_fd_pr__nfet_01v8 w={tree_wn} l=0.15
xmp m tap vddl vddl sky130_fd_pr__pfet_01v8 w={tree_wp} l=0.15
xme x vddl m vddl sky130_fd_pr__pfet_01v8 w={tree_wp} l=0.15
xmh x vddl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* the detector buffer where no detector reads it: its input devices alone, as in the row
.subckt detector_load in_p in_n vddl vss
xmna vss in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpa vddl in_p vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmnb vss in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpb vddl in_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
* the phase detector's input inverter on a tree output that it reads (kit entry
* phase_detector, input_wn, input_wp and input_l)
.subckt detector_input in vddl vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
