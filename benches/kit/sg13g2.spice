* sg13g2 values shared by the benches: the typical vddl at lock
.param vlock=0.91
* the trees' last-stage output ramp and the swap stage input, as for sky130
.param tree_ramp=150p interp_load=3f
* full ramp times of a row node's rising and falling edges on the extracted row with the
* detector buffers at tt, which drive the tap buffers of the tap_mux bench
.param buffer_rise=255p buffer_fall=143.75p
* step limit of the row bench, T/400, kept because row_power sits within 1 % of its line
* at ff_cold
.param row_stepdiv=400
* the trees' first stage and its wiring, as for sky130
.param tree_wn=0.3u tree_wp=0.3u tree_wire=1.5f
.subckt tree_input tap vddl vss
xmn x tap vss vss sg13_lv_nmos w={tree_wn} l=0.13u
xmp m tap vddl vddl sg13_lv_pmos w={tree_wp} l=0.13u
xme x vddl m vddl sg13_lv_pmos w={tree_wp} l=0.13u
xmh x vddl vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
* detector input edges as for sky130
.param detector_rise=511p detector_fall=183p
* the phase detector's input inverter on a tree output that it reads (kit entry
* phase_detector, input_wn, input_wp and input_l)
.subckt detector_input in vddl vss
xmn out in vss vss sg13_lv_nmos w=0.6u l=0.26u
xmp out in vddl vddl sg13_lv_pmos w=0.3u l=0.26u
.ends
* the row's trimmed vddl at ff, vdd 1.32 V and 125 C with the drawn trees' tap wiring
* (2.9 to 5.3 fF a tap line), where the detector's latches are hardest to turn
.param vddl_hot=0.783
