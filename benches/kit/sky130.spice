* sky130 values shared by the benches: the typical vddl at lock
.param vlock=1.30
* the trees' last-stage output ramp, 10 to 90 %, about 2.5 tap spacings, and the swap
* stage input on the interpolator's output; both stand for the drawn trees and swap
* stage until their extracted outputs are measured
.param tree_ramp=300p interp_load=3f
* full ramp times of a row node's rising and falling edges on the extracted row with the
* detector buffers at tt, which drive the tap buffers of the tap_mux bench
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
* 10 to 90 % times of a gated stage's output at the typical lock, from a pre-layout run of
* one enabled tree_input stage driven by another and loading the next stage's input, the
* wiring and the detector's input inverter; until the trees are drawn
.param detector_rise=675p detector_fall=148p
* the phase detector's input inverter on a tree output that it reads (kit entry
* phase_detector, input_wn, input_wp and input_l)
.subckt detector_input in vddl vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xmp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
.ends
* the row's trimmed vddl at ff, vdd 1.98 V and 125 C with the drawn trees' tap wiring
* (3.0 to 4.6 fF a tap line), where the detector's latches are hardest to turn
.param vddl_hot=1.146
