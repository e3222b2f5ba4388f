* sg13g2 values shared by the benches, as for sky130 (rhigh, 0.5 by 7.35 um)
.param csharp=1.5f rinterp=24.1k vlock=0.91
* tap buffer edges as for sky130 (10 to 90 % in 204 ps and 115 ps)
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
* the detector buffer where no detector reads it: live, as in the row
.subckt detector_load in_p in_n vddl vss
xmna out_n in_p vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa out_n in_p vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmnb out_p in_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpb out_p in_n vddl vddl sg13_lv_pmos w=0.15u l=0.13u
.ends
* the phase detector's input inverter on a tree output that it reads (kit entry
* phase_detector, input_wn, input_wp and input_l)
.subckt detector_input in vddl vss
xmn out in vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp out in vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends
