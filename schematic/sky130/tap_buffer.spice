* tap buffer: one minimal inverter a rail, on vddl
.subckt tap_buffer in_p in_n out_p out_n vddl vss
xmna out_n in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpa out_n in_p vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmnb out_p in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpb out_p in_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
