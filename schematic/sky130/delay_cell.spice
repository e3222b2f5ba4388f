* differential delay cell: a switching inverter a rail (in_p to out_n, in_n to out_p)
* and a weak cross-coupled latch, all on vddl
.subckt delay_cell in_p in_n out_p out_n vddl vss
xmna out_n in_p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
xmpa out_n in_p vddl vddl sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
xmnb out_p in_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
xmpb out_p in_n vddl vddl sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
xmnc out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpc out_p out_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmnd out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpd out_n out_p vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmt vss out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
